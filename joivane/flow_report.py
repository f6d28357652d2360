import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
LINE = re.compile(r"flow (\w+)((?: \S+)*)")


class FlowError(ValueError):
    """A report that is missing, cut short or unreadable."""


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text} is not finite")
    return value


def read_report(text):
    """The tagged lines that flow/report.tcl prints, as slacks by corner and counts."""
    found = {"setup": {}, "hold": {}}
    done = False
    for line in text.splitlines():
        match = LINE.fullmatch(line.strip())
        if not line.startswith("flow ") or not match:
            continue
        key, values = match[1], match[2].split()
        if key in ("setup", "hold"):
            if len(values) != 2 or values[0] not in CORNERS:
                raise FlowError(f"unreadable slack line: '{line.strip()}'")
            found[key][values[0]] = _number(values[1], f"{key} slack at {values[0]}")
        elif key in ("period", "electrical", "antenna"):
            if len(values) != 1:
                raise FlowError(f"unreadable line: '{line.strip()}'")
            found[key] = _number(values[0], key)
        elif key == "cells":
            if len(values) != 2:
                raise FlowError(f"unreadable line: '{line.strip()}'")
            found[key] = tuple(int(_number(value, key)) for value in values)
        elif key == "done":
            done = True
    if not done:
        raise FlowError("the timing report did not finish")
    for key in ("setup", "hold"):
        missing = [corner for corner in CORNERS if corner not in found[key]]
        if missing:
            raise FlowError(f"no {key} slack at {', '.join(missing)}")
    for key in ("period", "electrical", "antenna", "cells"):
        if key not in found:
            raise FlowError(f"the timing report printed no {key} line")
    return found


def count_drc(text):
    """Violations in a DRC report of the detailed router, which is empty when the layout is clean."""
    count = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if count == 0 and text.strip():
        raise FlowError("the DRC report holds text but no violation record")
    return count


def figures(report_text, drc_text):
    found = read_report(report_text)
    drc = count_drc(drc_text)
    setup_corner = min(CORNERS, key=lambda corner: found["setup"][corner])
    hold_corner = min(CORNERS, key=lambda corner: found["hold"][corner])
    return {
        "setup_slack_ns": found["setup"][setup_corner],
        "setup_corner": setup_corner,
        "hold_slack_ns": found["hold"][hold_corner],
        "hold_corner": hold_corner,
        "violations": drc + int(found["antenna"]),
        "drc": drc,
        "antenna": int(found["antenna"]),
        "electrical": int(found["electrical"]),
        "period_ns": found["period"],
        "cells": found["cells"],
        "corners": found,
    }


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m joivane.flow_report REPORT.log DRC.rpt")
    report, drc = (Path(name) for name in argv)
    try:
        result = figures(report.read_text(), drc.read_text())
    except (OSError, FlowError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    print(f"period_ns = {result['period_ns']:.4f}")
    print(f"electrical_violations = {result['electrical']}")
    slacks = ", ".join(f"{corner} {result['corners']['setup'][corner]:.3f} / {result['corners']['hold'][corner]:.3f}"
                       for corner in CORNERS)
    print(f"note: setup / hold slack in ns, {slacks}, with the 5 % derate and extracted wiring")
    print(f"note: {result['drc']} routing and {result['antenna']} antenna violations, "
          f"{result['electrical']} slew and capacitance violations")
    print(f"note: {result['cells'][0]} logic cells and {result['cells'][1]} tap and fill cells in the routed block")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
