import numpy as np
import pytest

from joivane.logic_bench import (JUNK, LATENCY, RESET2X_CASES, BenchError, code_pairs, compare, compare_stream,
                                 instance_codes, order_failures, read_checks, read_codes, read_releases, stimulus_text,
                                 thermometer)
from joivane.model import correct, interleave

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

# INTERLEAVED STREAM

def test_each_instance_gives_every_code_and_stream_neighbours_differ():
    codes_a, codes_b = instance_codes()
    assert sorted(codes_a) == list(range(128)) and sorted(codes_b) == list(range(128))
    stream = list(interleave(codes_a, codes_b))
    assert all(first != second for first, second in zip(stream, stream[1:]))


def test_stream_in_model_order_passes():
    codes_a, codes_b = instance_codes()
    expected = interleave(codes_a, codes_b)
    codes = read_codes(bench_text(list(expected)), len(expected))
    assert compare_stream(expected, codes) == []


def test_swapped_or_late_stream_fails_everywhere():
    codes_a, codes_b = instance_codes()
    expected = interleave(codes_a, codes_b)
    swapped = interleave(codes_b, codes_a)
    assert len(compare_stream(expected, read_codes(bench_text(list(swapped)), 256))) == 256
    late = [0] + list(expected[:-1])
    assert len(compare_stream(expected, read_codes(bench_text(late), 256))) == 256


def test_one_wrong_stream_code_names_its_position():
    codes_a, codes_b = instance_codes()
    expected = interleave(codes_a, codes_b)
    values = list(expected)
    values[77] ^= 1
    assert compare_stream(expected, read_codes(bench_text(values), 256)) == [(77, expected[77], values[77])]

# INTERLEAVED RESET

def reset2x_text(first=0, latency=LATENCY, edges=24, before=None, change=None):
    """What the reset test prints for every release, with the stream that the model expects unless changed."""
    codes_a, codes_b = instance_codes()
    expected = interleave(codes_a, codes_b)
    lines = []
    for number in range(RESET2X_CASES):
        lines += [f"case {number} {4.0 * (number % 8):.1f} 0 0", f"first {number} {first}"]
        for edge in range(edges):
            value = expected[edge - latency] if edge >= first + latency else (before if before is not None else JUNK)
            bits = f"{value:07b}" if isinstance(value, (int, np.integer)) else value
            if change and edge == change[0]:
                bits = change[1]
            lines.append(f"stream {number} {edge} {bits}")
    return "\n".join(lines + ["done"])


def order(text):
    return order_failures(read_releases(text), *instance_codes())


def test_model_order_after_every_release_passes():
    assert order(reset2x_text()) == []
    assert order(reset2x_text(first=2)) == []
    assert order(reset2x_text(before=0)) == []


def test_b_first_fails_every_release():
    failures = order(reset2x_text(first=1))
    assert len(failures) == RESET2X_CASES and "B's sample" in failures[0][1]


@pytest.mark.parametrize("latency", [2, 4])
def test_wrong_latency_fails(latency):
    assert len(order(reset2x_text(latency=latency))) == RESET2X_CASES


@pytest.mark.parametrize("change", [(1, "0000011"), (9, "0000000"), (12, "x000000"), (2, "zzzzzzz")])
def test_early_wrong_or_unknown_code_fails(change):
    assert len(order(reset2x_text(change=change))) == RESET2X_CASES


def test_stream_that_ends_before_the_first_code_fails():
    failures = order(reset2x_text(first=10))
    assert len(failures) == RESET2X_CASES and "ends before" in failures[0][1]
    gap = "\n".join(line for line in reset2x_text().splitlines() if not line.startswith("stream 4 9 "))
    assert [number for number, _ in order(gap)] == [4]


@pytest.mark.parametrize("text", [
    reset2x_text().replace("case 5 20.0 0 0", "case 5"),
    reset2x_text().replace("stream 3 4 ", "stream 3 four "),
    reset2x_text().replace("first 7 0", "first 7"),
    reset2x_text().replace("case 47 28.0 0 0", "case 46 28.0 0 0"),
    "\n".join(line for line in reset2x_text().splitlines() if not line.startswith("case 12 ")),
    "",
])
def test_garbled_or_short_reset2x_output_fails(text):
    with pytest.raises(BenchError):
        read_releases(text)
