import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from joivane.model import correct, interleave

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/joivane_logic.sv"
LOGIC_BENCH = ROOT / "benches/logic_tb.sv"
RESET_BENCH = ROOT / "benches/reset_tb.sv"
RTL2X = ROOT / "rtl/joivane2x_logic.sv"
LOGIC2X_BENCH = ROOT / "benches/logic2x_tb.sv"
RESET2X_BENCH = ROOT / "benches/reset2x_tb.sv"
STAGE1_BITS = 6
FLASH_BITS = 31
CODE_BITS = 7
CODES = 2 ** CODE_BITS
LATENCY = 3          # clk2 periods from a sampling edge to its code in the stream
JUNK = 85            # what the behavioural instances of the reset test give for a sample they could not convert
RESET2X_CASES = 48
RESET2X_CODES = 16   # stream codes checked from the first valid one on, after each release
CODE_LINE = re.compile(r"code (\d+) (\d+)")
DONE_LINE = re.compile(r"done (\d+)")
CHECK_LINE = re.compile(r"check (reset|release|run) (\d+\.\d+) ([01xzXZ]+)")
CASE_LINE = re.compile(r"case (\d+) (\d+\.\d+) (\d+) (\d+)")
FIRST_LINE = re.compile(r"first (\d+) (\d+)")
STREAM_LINE = re.compile(r"stream (\d+) (\d+) ([01xzXZ]{7})")


class BenchError(RuntimeError):
    """A simulator failed, or printed what the bench can't read."""


def thermometer(ones, width):
    """Thermometer bits, most significant first, with the lowest threshold in bit 0."""
    if not 0 <= ones <= width:
        raise ValueError(f"{ones} ones do not fit in {width} bits")
    return "0" * (width - ones) + "1" * ones


def code_pairs():
    """Every (N1, N2) pair once, in an order where N1 and N2 both change at every sample.

    7 and 32 are coprime, so sample i carries (i mod 7, i mod 32) and the 224 samples cover every pair. A
    register on the wrong edge then pairs the stage-1 count of one sample with the flash count of another,
    which differs at every step."""
    stage1_codes, flash_codes = STAGE1_BITS + 1, FLASH_BITS + 1
    return [(sample % stage1_codes, sample % flash_codes) for sample in range(stage1_codes * flash_codes)]


def stimulus_text(pairs):
    return "".join(thermometer(n1, STAGE1_BITS) + thermometer(n2, FLASH_BITS) + "\n" for n1, n2 in pairs)


def read_codes(text, samples):
    """The code read for each sample, from the lines that the Verilator bench prints."""
    codes, done = {}, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("code"):
            found = CODE_LINE.fullmatch(line)
            if not found:
                raise BenchError(f"unreadable line from the logic bench: '{line}'")
            sample, value = int(found[1]), int(found[2])
            if sample in codes:
                raise BenchError(f"the logic bench read sample {sample} twice")
            codes[sample] = value
        elif line.startswith("done"):
            found = DONE_LINE.fullmatch(line)
            if not found:
                raise BenchError(f"unreadable line from the logic bench: '{line}'")
            done = int(found[1])
    if done != samples:
        raise BenchError(f"the logic bench did not finish its {samples} samples (done: {done})")
    missing = sorted(set(range(samples)) - set(codes))
    if missing or len(codes) != samples:
        raise BenchError(f"the logic bench read {len(codes)} codes for {samples} samples, missing {missing[:8]}")
    return codes


def compare(pairs, codes):
    """Failed pairs and the number of distinct pairs checked, each code against the model's correction."""
    failures, checked = [], set()
    for sample, (n1, n2) in enumerate(pairs):
        expected = correct(n1, n2)
        if codes[sample] != expected:
            failures.append((n1, n2, expected, codes[sample]))
        checked.add((n1, n2))
    return failures, len(checked)


def read_checks(text):
    """Unknown and checked output bits from the reset bench's check lines.

    A bit is unknown if it reads X or Z at any check, and checked if every check read it. The checks must
    cover the time in reset, the release and the clocked run after it."""
    checks = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("check"):
            found = CHECK_LINE.fullmatch(line)
            if not found or len(found[3]) != CODE_BITS:
                raise BenchError(f"unreadable line from the reset bench: '{line}'")
            checks.append((found[1], found[3].lower()))
    if "done" not in (line.strip() for line in text.splitlines()):
        raise BenchError("the reset bench did not finish")
    phases = {phase for phase, _ in checks}
    if phases != {"reset", "release", "run"}:
        raise BenchError(f"the reset bench checked only {sorted(phases)}")
    unknown = {bit for _, bits in checks for bit, level in enumerate(reversed(bits)) if level in "xz"}
    return len(unknown), CODE_BITS, len(checks)


def instance_codes():
    """Codes of A's and B's samples: each instance gives every code once, and no two neighbours in the stream agree.

    Steps of 5 and 69 are odd, so each sequence covers all 128 codes. A's code less B's of the same sample steps by
    64 from an odd start, and B's less A's next one by 64 from an even start that is neither 0 nor 64."""
    samples = range(CODES)
    return [(5 * sample + 3) % CODES for sample in samples], [(69 * sample + 100) % CODES for sample in samples]


def codes_text(codes):
    return "".join(f"{code:07b}\n" for code in codes)


def compare_stream(expected, codes):
    """Stream positions whose code differs from the model's interleaving, with both codes."""
    return [(position, int(want), codes[position]) for position, want in enumerate(expected) if codes[position] != want]


def read_releases(text):
    """First valid sampling edge and stream bits at each clk2 rise, for each release of the reset test."""
    releases = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("case"):
            found = CASE_LINE.fullmatch(line)
            if not found:
                raise BenchError(f"unreadable line from the reset test: '{line}'")
            number = int(found[1])
            if number in releases:
                raise BenchError(f"the reset test ran release {number} twice")
            releases[number] = {"first": None, "stream": {}}
        elif line.startswith(("first", "stream")):
            found = (FIRST_LINE if line.startswith("first") else STREAM_LINE).fullmatch(line)
            if not found or int(found[1]) not in releases:
                raise BenchError(f"unreadable line from the reset test: '{line}'")
            release = releases[int(found[1])]
            if line.startswith("first"):
                release["first"] = int(found[2])
            else:
                release["stream"][int(found[2])] = found[3].lower()
    if sorted(releases) != list(range(RESET2X_CASES)):
        raise BenchError(f"the reset test ran {len(releases)} of its {RESET2X_CASES} releases")
    return releases


def order_failures(releases, codes_a, codes_b):
    """Releases after which the stream breaks the order or the latency of the model, each with its reason.

    The first valid sample must be A's. Its code must reach the stream exactly LATENCY rises later, each of at least
    RESET2X_CODES rises from there on must carry the next sample in the model's interleaving, and before it the
    stream may hold only 0 or the code that an instance gives for a sample it could not convert."""
    expected = interleave(codes_a, codes_b)
    failures = []
    for number, release in sorted(releases.items()):
        first, stream = release["first"], release["stream"]
        if first is None:
            failures.append((number, "no valid code"))
            continue
        if first % 2:
            failures.append((number, f"B's sample at edge {first} is the first valid one"))
            continue
        start = first + LATENCY
        if sorted(stream) != list(range(len(stream))) or len(stream) < start + RESET2X_CODES:
            failures.append((number, f"the stream ends before edge {start + RESET2X_CODES - 1} or misses an edge"))
            continue
        for edge in sorted(stream):
            bits = stream[edge]
            value = int(bits, 2) if set(bits) <= {"0", "1"} else None
            if edge < start and value not in (0, JUNK):
                failures.append((number, f"edge {edge} carries {bits} before the first valid code"))
                break
            if edge >= start and value != expected[edge - LATENCY]:
                failures.append((number, f"edge {edge} carries {bits}, the model {expected[edge - LATENCY]:07b}"))
                break
    return failures


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / log).write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exit {result.returncode}; see {folder / log}")
    return result.stdout


def run_folder():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise SystemExit("logic_bench: SIGNOFF_DIR is not set; run this bench through signoff") from None
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def logic(folder):
    pairs = code_pairs()
    (folder / "stimulus.txt").write_text(stimulus_text(pairs))

    # Verilator stops on any lint warning of the RTL or the bench
    run(["verilator", "--binary", "--timing", "-Wall", "--top-module", "logic_tb", "-Mdir", "verilator",
         "-o", "logic_tb", "--build-jobs", "2", str(LOGIC_BENCH), str(RTL)], folder, "verilator.log")
    text = run(["./verilator/logic_tb", "+verilator+quiet", "+stimulus=stimulus.txt", f"+samples={len(pairs)}"],
               folder, "logic_tb.log")

    failures, checked = compare(pairs, read_codes(text, len(pairs)))
    print(f"failures = {len(failures)}")
    print(f"pairs = {checked}")
    for n1, n2, expected, got in failures[:16]:
        print(f"note: N1 = {n1}, N2 = {n2} gave code {got}, the model {expected}")
    print(f"note: {len(pairs)} samples, stage-1 bits 0.5 ns after CLK fall, flash bits 1 ns after CLK rise, "
          "each code read one period after its CLK fall")


def reset(folder):
    run(["iverilog", "-g2012", "-o", "reset_tb.vvp", str(RESET_BENCH), str(RTL)], folder, "iverilog.log")
    text = run(["vvp", "-n", "reset_tb.vvp"], folder, "reset_tb.log")
    unknown, checked, checks = read_checks(text)
    print(f"unknown_bits = {unknown}")
    print(f"checked_bits = {checked}")
    print(f"note: {checks} checks of the code in reset, at the release and after each CLK edge of the run")


def write_instance_codes(folder):
    codes_a, codes_b = instance_codes()
    (folder / "codes_a.txt").write_text(codes_text(codes_a))
    (folder / "codes_b.txt").write_text(codes_text(codes_b))
    return codes_a, codes_b, ["+codes_a=codes_a.txt", "+codes_b=codes_b.txt", f"+samples={len(codes_a)}"]


def logic2x(folder):
    codes_a, codes_b, plusargs = write_instance_codes(folder)
    run(["verilator", "--binary", "--timing", "-Wall", "--top-module", "logic2x_tb", "-Mdir", "verilator",
         "-o", "logic2x_tb", "--build-jobs", "2", str(LOGIC2X_BENCH), str(RTL2X)], folder, "verilator.log")
    text = run(["./verilator/logic2x_tb", "+verilator+quiet"] + plusargs, folder, "logic2x_tb.log")

    expected = interleave(codes_a, codes_b)
    failures = compare_stream(expected, read_codes(text, len(expected)))
    print(f"failures = {len(failures)}")
    print(f"codes = {len(expected)}")
    for position, want, got in failures[:16]:
        print(f"note: stream code {position} ({'AB'[position % 2]}'s sample {position // 2}) read {got}, the model {want}")
    print(f"note: {len(codes_a)} samples of each instance; each code changes 3 ns after its sampling edge and reads "
          f"as its complement from 2 ns before that edge; each stream code read {LATENCY} clk2 periods after its "
          "sampling edge")


def reset2x(folder):
    codes_a, codes_b, plusargs = write_instance_codes(folder)
    run(["iverilog", "-g2012", "-o", "reset2x_tb.vvp", str(RESET2X_BENCH), str(RTL2X)], folder, "iverilog.log")
    text = run(["vvp", "-n", "reset2x_tb.vvp"] + plusargs + [f"+junk={JUNK}"], folder, "reset2x_tb.log")
    unknown, checked, checks = read_checks(text)
    failures = order_failures(read_releases(text), codes_a, codes_b)
    print(f"unknown_bits = {unknown}")
    print(f"checked_bits = {checked}")
    print(f"order_failures = {len(failures)}")
    for number, reason in failures[:16]:
        print(f"note: release {number}: {reason}")
    print(f"note: {RESET2X_CASES} releases of rst_n at 8 points of the clk2 period, with A's logic released before "
          f"or after its first sample and the interleaving logic 0 to 2 clk2 periods after B's; {checks} checks of the "
          "stream for unknown bits")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m joivane.logic_bench")
    parser.add_argument("bench", choices=["logic", "reset", "logic2x", "reset2x"])
    arguments = parser.parse_args(argv)
    folder = run_folder()
    {"logic": logic, "reset": reset, "logic2x": logic2x, "reset2x": reset2x}[arguments.bench](folder)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FileNotFoundError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
