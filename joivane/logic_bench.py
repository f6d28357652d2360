import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from joivane.model import correct

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/joivane_logic.sv"
LOGIC_BENCH = ROOT / "benches/logic_tb.sv"
RESET_BENCH = ROOT / "benches/reset_tb.sv"
STAGE1_BITS = 6
FLASH_BITS = 31
CODE_BITS = 7
CODE_LINE = re.compile(r"code (\d+) (\d+)")
DONE_LINE = re.compile(r"done (\d+)")
CHECK_LINE = re.compile(r"check (reset|release|run) (\d+\.\d+) ([01xzXZ]+)")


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m joivane.logic_bench")
    parser.add_argument("bench", choices=["logic", "reset"])
    arguments = parser.parse_args(argv)
    folder = run_folder()
    if arguments.bench == "logic":
        logic(folder)
    else:
        reset(folder)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FileNotFoundError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
