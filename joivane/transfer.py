import argparse
import json
import sys
from pathlib import Path

import numpy as np

from joivane import ngspice, residue
from joivane.conversion import EDGE, PERIOD, STEP_DELAY, Progress, corner, transient_counts
from joivane.measure import RecordError, worst_residue_error_mv

ROOT = Path(__file__).resolve().parent.parent
POINTS = 64
SETTLING_PERIODS = 2
FULL_SCALE = 0.5       # differential peak, V


def levels(points=POINTS):
    """Differential inputs at the centres of equal steps over the whole range.

    With a multiple of 16 points every stage-1 threshold falls midway between two levels."""
    return -FULL_SCALE + (np.arange(points) + 0.5) * 2 * FULL_SCALE / points


def points_of(values, vcm, sign):
    """PWL points of one input pin: each level from STEP_DELAY after its period's CLK rise, with 1 ns edges."""
    points = [(0.0, vcm + sign * values[0] / 2)]
    for period, value in enumerate(values[1:], 1):
        start = period * PERIOD + STEP_DELAY
        points += [(start, points[-1][1]), (start + EDGE, vcm + sign * value / 2)]
    return "\n+ ".join(" ".join(f"{time:.4e} {level:.6f}" for time, level in points[i:i + 8])
                       for i in range(0, len(points), 8))


def deck(values, c):
    stop = len(values) * PERIOD + 6e-9
    columns = " ".join(f"v({name})" if not name.startswith(("phi", "out")) else f"v(xadc.{name})"
                       for name in residue.COLUMNS)
    return f"""Joivane stage-1 residue transfer
.include {c['header']}
.include {c['netlist']}
.include {ROOT}/spice/flash_slice.spice
.include {ROOT}/benches/joivane_fixture.spice
.option klu method=gear

* SUPPLIES AND REFERENCES
vvdda vdda 0 {{vdd}}
vsrc_vrefp src_vrefp 0 {{vrefp}}
vsrc_vrefn src_vrefn 0 {{vrefn}}
vsrc_vcm src_vcm 0 {{vcm}}
iibias 0 ibias 10u
ribias ibias 0 10meg
vclk src_clk 0 pulse(0 {{vdd}} 0 0.5n 0.5n 31.5n 64n)

* HELD INPUT
vsrc_inp src_inp 0 pwl({points_of(values, c['vcm'], 1)})
vsrc_inn src_inn 0 pwl({points_of(values, c['vcm'], -1)})

.tran 0.5n {stop:.4e} 0 2n
.control
set num_threads=1
set wr_singlescale
save {columns}
run
wrdata residue.txt {columns}
rusage tranpoints traniter
.endc
.end
"""


def fit(vin, d, res):
    """Least-squares gain, DAC step and offset of residue = gain Vin - D step + offset, and the worst misfit."""
    vin, d, res = (np.asarray(x, dtype=float) for x in (vin, d, res))
    if not vin.size == d.size == res.size or vin.size < 4:
        raise RecordError("fit: needs at least 4 residues, with Vin, D and residue of one length")
    if np.unique(d).size < 2:
        raise RecordError("fit: every residue has the same D, so the DAC step is not defined")
    design = np.column_stack([vin, -d, np.ones(vin.size)])
    (gain, step, offset), *_ = np.linalg.lstsq(design, res, rcond=None)
    misfit = res - design @ np.array([gain, step, offset])
    return gain, step, offset, float(np.abs(misfit).max())


def figures(at, first_period, points):
    """The transfer from the judged residues of the deck, one row per level, and the figures printed for it."""
    keep = residue.period_of(at["time"]) >= first_period
    if np.count_nonzero(keep) != points:
        raise RecordError(f"{np.count_nonzero(keep)} residues were judged where {points} levels were applied")
    vin, d, res, vref = (at[name][keep] for name in ("vin", "d", "residue", "vref"))
    ideal_d = np.searchsorted(residue.THRESHOLDS, vin) - 3
    errors = np.array([worst_residue_error_mv([r], [v], [k], ref)[0] for r, v, k, ref in zip(res, vin, d, vref)])
    gain, step, offset, misfit = fit(vin, d, res)
    rows = np.column_stack([vin * 1e3, d, res * 1e3, (4 * vin - d * vref) * 1e3, errors])
    printed = {"points": points, "error_mv": errors.max(), "d_errors": int(np.count_nonzero(d != ideal_d)),
               "residue_min_mv": res.min() * 1e3, "residue_max_mv": res.max() * 1e3,
               "gain": gain, "dac_step_mv": step * 1e3, "offset_mv": offset * 1e3, "misfit_mv": misfit * 1e3,
               "vref_mv": vref.mean() * 1e3}
    return rows, printed, vin[int(np.argmax(errors))]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m joivane.transfer")
    parser.add_argument("--points", type=int, default=POINTS)
    arguments = parser.parse_args(argv)
    if arguments.points < 16 or arguments.points % 16:
        parser.error("--points must be a multiple of 16, so that no level lies on a stage-1 threshold")

    c = corner()
    values = np.concatenate([np.full(SETTLING_PERIODS, levels(arguments.points)[0]), levels(arguments.points)])
    periods = len(values) + 1
    text = ngspice.run(deck(values, c), c["folder"], "transfer", Progress("transfer", periods))
    time, wave = residue.load(c["folder"] / "residue.txt")
    at = residue.judged(time, wave, c["vdd"])
    rows, printed, worst_vin = figures(at, SETTLING_PERIODS, arguments.points)
    np.savetxt(c["folder"] / "transfer.csv", rows, fmt="%.4f", delimiter=",",
               header="vin_mv,d,residue_mv,ideal_mv,error_mv", comments="")
    (c["folder"] / "transfer.json").write_text(json.dumps({"corner": c["name"], "points": arguments.points}) + "\n")
    for name, value in printed.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"note: worst error at Vin = {worst_vin * 1e3:.1f} mV, {periods} periods, {transient_counts(text)['timepoints']} timepoints")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ngspice.SimulationError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        sys.exit(1)
