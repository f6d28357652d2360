import os
import sys
from pathlib import Path

import numpy as np

from joivane import ngspice
from joivane.measure import RecordError, worst_residue_error_mv

PERIOD = 64e-9
THRESHOLDS = np.array([-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125])
JUDGE_DELAY = 28e-9    # after phi2 rises
COLUMNS = ["phi2", "phi1e", "outp", "outn", "t0", "t1", "t2", "t3", "t4", "t5", "vinp", "vinn", "vrefp", "vrefn"]


def load(path):
    data = ngspice.read_columns(path, len(COLUMNS))
    return data[:, 0], {name: data[:, 1 + index] for index, name in enumerate(COLUMNS)}


def crossings(time, level, threshold, rising):
    above = level > threshold
    found = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    t0, t1, v0, v1 = time[found], time[found + 1], level[found], level[found + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def judged(time, wave, vdd, after=0.0):
    """Each amplify phase's judging instant with the residue, D and Vref there, and Vin as sampled.

    Vin is read where phi1e falls, which freezes the sampled charge. A phase whose phi2 has fallen by the
    judging instant fails the run, since its residue is no longer amplified. Amplify phases that begin before
    `after` (a supply ramp) are not judged."""
    rises = crossings(time, wave["phi2"], vdd / 2, True)
    frozen = crossings(time, wave["phi1e"], vdd / 2, False)
    if rises.size == 0 or frozen.size == 0:
        raise RecordError("phi2 never rises or phi1e never falls")
    instants = np.array([when + JUDGE_DELAY for when in rises
                         if when + JUDGE_DELAY <= time[-1] and when > frozen[0] and when >= after])
    if instants.size == 0:
        raise RecordError("no amplify phase ends within the run")
    sampled = np.array([frozen[frozen < when][-1] for when in instants])
    at = {name: np.interp(instants, time, values) for name, values in wave.items()}
    at["vinp"], at["vinn"] = np.interp(sampled, time, wave["vinp"]), np.interp(sampled, time, wave["vinn"])
    if np.any(at["phi2"] < vdd / 2):
        late = instants[at["phi2"] < vdd / 2][0]
        raise RecordError(f"phi2 has fallen by the judging instant {late * 1e9:.2f} ns")
    ones = sum((at[f"t{bit}"] > vdd / 2).astype(int) for bit in range(6))
    return {"time": instants, "residue": at["outp"] - at["outn"], "d": ones - 3,
            "vin": at["vinp"] - at["vinn"], "vref": at["vrefp"] - at["vrefn"]}


def period_of(instants):
    """The clock period in which each judged residue was sampled (its CLK fall)."""
    return np.floor((instants - JUDGE_DELAY - PERIOD / 2) / PERIOD).astype(int)


def settling(folder, vdd, first_period):
    time, wave = load(folder / "residue.txt")
    at = judged(time, wave, vdd)
    keep = period_of(at["time"]) >= first_period
    if not keep.any():
        raise RecordError("no residue was judged")
    errors = [worst_residue_error_mv([residue], [vin], [d], vref)[0]
              for residue, vin, d, vref in zip(*(at[name][keep] for name in ("residue", "vin", "d", "vref")))]
    worst = int(np.argmax(errors))
    print(f"error_mv = {errors[worst]:.4f}")
    print(f"vref_mv = {1000 * at['vref'][keep].mean():.3f}")
    print(f"note: worst at Vin = {1000 * at['vin'][keep][worst]:.1f} mV, D = {at['d'][keep][worst]:+d}")


def timing(folder, vdd, first_period):
    """Residue error and stage-1 decisions when the input is held only from setup before to hold after CLK fall.

    The deck's levels lie at least 62 mV from every stage-1 threshold, so any D other than the ideal one means the
    decision was taken on the level that followed."""
    at = judged(*load(folder / "residue.txt"), vdd)
    keep = period_of(at["time"]) >= first_period
    if not keep.any():
        raise RecordError("no residue was judged")
    vin, d, res, vref = (at[name][keep] for name in ("vin", "d", "residue", "vref"))
    errors = [worst_residue_error_mv([r], [v], [k], ref)[0] for r, v, k, ref in zip(res, vin, d, vref)]
    ideal = np.searchsorted(THRESHOLDS, vin) - 3
    print(f"error_mv = {max(errors):.4f}")
    print(f"d_errors = {int(np.count_nonzero(d != ideal))}")
    print(f"samples = {vin.size}")


def memory(folder, vdd, first_period):
    """Mid-scale residues of the alternating train against the same periods of the constant train.

    The constant train may end earlier, once settled; its last residue then stands for the periods after it."""
    alternating = judged(*load(folder / "alternating.txt"), vdd)
    constant = judged(*load(folder / "constant.txt"), vdd)
    periods_a, periods_c = period_of(alternating["time"]), period_of(constant["time"])
    if periods_c.max() < first_period:
        raise RecordError(f"the constant train ends before period {first_period}")
    shifts = []
    for index, period in enumerate(periods_a):
        if period < first_period or abs(alternating["vin"][index]) > 0.01:
            continue
        match = np.flatnonzero(periods_c == min(period, periods_c.max()))
        if match.size != 1:
            raise RecordError(f"the constant train has no residue for period {period}")
        shifts.append(1000 * abs(alternating["residue"][index] - constant["residue"][match[0]]))
    if len(shifts) < 3:
        raise RecordError(f"only {len(shifts)} mid-scale residues follow a full-scale one")
    print(f"error_mv = {max(shifts):.4f}")
    print(f"mid_samples = {len(shifts)}")


def startup(folder, vdd, ramp_end, tolerance=0.004, tail=3, settled_limit_mv=8.0):
    """Clock cycles after the ramp until the residue stays within tolerance of its final value.

    The final value must itself lie within the settling limit of 4 Vin - D Vref, so a converter stuck at a wrong
    residue does not count as started."""
    at = judged(*load(folder / "residue.txt"), vdd, after=ramp_end)
    residues = at["residue"]
    if residues.size < tail + 4:
        raise RecordError(f"only {residues.size} residues after the ramp")
    final = residues[-tail:].mean()
    wrong, _ = worst_residue_error_mv(residues[-tail:], at["vin"][-tail:], at["d"][-tail:], at["vref"][-tail:].mean())
    if wrong > settled_limit_mv:
        raise RecordError(f"the residue ends {wrong:.1f} mV from 4 Vin - D Vref")
    outside = np.flatnonzero(np.abs(residues - final) > tolerance)
    if outside.size and outside[-1] >= residues.size - tail:
        raise RecordError("the residue has not settled by the end of the run")
    print(f"cycles = {0 if outside.size == 0 else outside[-1] + 1}")
    print(f"final_mv = {1000 * final:.3f}")


def main(argv):
    if len(argv) < 2 or argv[1] not in ("settling", "memory", "startup", "timing"):
        raise SystemExit("usage: python3 -m joivane.residue settling|memory|startup|timing [argument]")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    if argv[1] == "settling":
        settling(folder, vdd, int(argv[2]) if len(argv) > 2 else 2)
    elif argv[1] == "timing":
        timing(folder, vdd, int(argv[2]) if len(argv) > 2 else 2)
    elif argv[1] == "memory":
        memory(folder, vdd, int(argv[2]) if len(argv) > 2 else 2)
    else:
        startup(folder, vdd, float(argv[2]) if len(argv) > 2 else 1e-6)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RecordError, ngspice.SimulationError, KeyError) as error:
        print(f"residue: {error}", file=sys.stderr)
        sys.exit(1)
