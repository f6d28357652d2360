import pytest

from joivane.logic_bench import (BenchError, code_pairs, compare, read_checks, read_codes, stimulus_text,
                                 thermometer)
from joivane.model import correct

# STIMULUS

def test_thermometer_fills_from_bit_zero():
    assert thermometer(0, 6) == "000000"
    assert thermometer(2, 6) == "000011"
    assert thermometer(31, 31) == "1" * 31


@pytest.mark.parametrize("ones, width", [(-1, 6), (7, 6)])
def test_thermometer_out_of_range(ones, width):
    with pytest.raises(ValueError):
        thermometer(ones, width)


def test_every_pair_once_and_both_counts_step():
    pairs = code_pairs()
    assert len(pairs) == 224
    assert set(pairs) == {(n1, n2) for n1 in range(7) for n2 in range(32)}
    assert all(a[0] != b[0] and a[1] != b[1] for a, b in zip(pairs, pairs[1:]))


def test_stimulus_lines():
    lines = stimulus_text([(1, 2), (6, 31)]).splitlines()
    assert lines == ["000001" + "0" * 29 + "11", "111111" + "1" * 31]

# CODES

def bench_text(codes, samples=None):
    lines = [f"code {sample} {code}" for sample, code in enumerate(codes)]
    return "\n".join(lines + [f"done {len(codes) if samples is None else samples}", "- logic_tb.sv:59: Verilog $finish"])


def test_model_codes_pass():
    pairs = code_pairs()
    codes = read_codes(bench_text([correct(n1, n2) for n1, n2 in pairs]), len(pairs))
    assert compare(pairs, codes) == ([], 224)


def test_one_wrong_code_is_one_failure():
    pairs = code_pairs()
    values = [correct(n1, n2) for n1, n2 in pairs]
    values[37] += 1
    failures, checked = compare(pairs, read_codes(bench_text(values), len(pairs)))
    assert checked == 224
    assert failures == [(pairs[37][0], pairs[37][1], values[37] - 1, values[37])]


def test_wrong_weight_and_wrong_pairing_fail():
    pairs = code_pairs()
    half_weight = [8 * n1 + n2 for n1, n2 in pairs]
    assert len(compare(pairs, read_codes(bench_text(half_weight), 224))[0]) == 192
    shifted = [correct(pairs[sample - 1][0], n2) for sample, (_, n2) in enumerate(pairs)]
    assert len(compare(pairs, read_codes(bench_text(shifted), 224))[0]) == 224


@pytest.mark.parametrize("text", [
    "code 0 17\ncode 1\ndone 2",
    "code 0 17\ncode 1 x\ndone 2",
    "code 0 17\ncode 0 18\ndone 2",
    "code 0 17\ncode 2 18\ndone 2",
    "code 0 17\ncode 1 18",
    "code 0 17\ncode 1 18\ndone 3",
    "",
])
def test_garbled_or_short_output_fails(text):
    with pytest.raises(BenchError):
        read_codes(text, 2)

# RESET

RESET = """check reset 80.0 0000000
check reset 112.0 0000000
check release 208.1 0000000
check run 224.1 0000010
check run 256.1 0110011
done
reset_tb.sv:62: $finish called at 704100 (1ps)
"""


def test_known_levels_pass():
    assert read_checks(RESET) == (0, 7, 5)


def test_unknown_bits_are_counted_once_each():
    text = RESET.replace("check reset 80.0 0000000", "check reset 80.0 x00000z")
    text = text.replace("check run 224.1 0000010", "check run 224.1 x0000x0")
    assert read_checks(text) == (3, 7, 5)


@pytest.mark.parametrize("text", [
    RESET.replace("0110011", "011001"),
    RESET.replace("check run 224.1", "check run later"),
    RESET.replace("done\n", ""),
    "\n".join(line for line in RESET.splitlines() if "release" not in line),
    "\n".join(line for line in RESET.splitlines() if "reset " not in line),
    "",
])
def test_garbled_or_short_reset_output_fails(text):
    with pytest.raises(BenchError):
        read_checks(text)
