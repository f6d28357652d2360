import argparse
import sys

import numpy as np

from joivane import blocks, ngspice
from joivane.measure import RecordError, dnl_lsb, sndr_db, spur_dbfs
from joivane.model import ParameterError, convert, draw_mismatch, interleave, ramp, settle, settled_residue, tone

DRAWS = 200
SAMPLES = 4096
TONE_BIN = 655       # 2.4986 MHz at 15.625 MS/s
YIELD_SHARE = 90     # % of draws that reach the SNDR figure
SEED = 1
CHUNK = 20           # draws converted at once, to bound the memory of the flash noise
PAIR_SEED = 2        # instance B of each pair, drawn apart from A's own draws


def in_chunks(vin, parameters, mismatch, rng):
    rows = []
    for first in range(0, mismatch.stage1.shape[0], CHUNK):
        part = type(mismatch)(*(getattr(mismatch, name)[first:first + CHUNK] for name in ("stage1", "units", "flash")))
        rows.append(convert(vin, parameters, part, rng))
    return np.vstack(rows)


def figures(parameters, draws=DRAWS, seed=SEED):
    """SNDR of every draw on the tone, and whether each draw misses a code on the slow ramp."""
    rng = np.random.default_rng(seed)
    mismatch = draw_mismatch(parameters, draws, rng)
    codes = in_chunks(tone(SAMPLES, TONE_BIN), parameters, mismatch, rng)
    sndr = np.array([sndr_db(row, TONE_BIN) for row in codes])
    ramp_codes = in_chunks(ramp(), parameters, mismatch, rng)
    missing = [dnl_lsb(row)[1] for row in ramp_codes]
    return sndr, missing, codes


def pair_figures(parameters, codes_a, seed=PAIR_SEED):
    """Spurs at fs/2 and fs/2 - fin and the SNDR of the 31.25 MS/s stream of each draw of A with a B of its own.

    The stream's tone has twice the samples at the same bin, so A's even samples are the record that A converted
    alone, and B converts the odd ones."""
    rng = np.random.default_rng(seed)
    mismatch = draw_mismatch(parameters, codes_a.shape[0], rng)
    codes_b = in_chunks(tone(2 * SAMPLES, TONE_BIN)[1::2], parameters, mismatch, rng)
    stream = interleave(codes_a, codes_b)
    nyquist = np.array([spur_dbfs(row, SAMPLES) for row in stream])
    image = np.array([spur_dbfs(row, SAMPLES - TONE_BIN) for row in stream])
    sndr = np.array([sndr_db(row, TONE_BIN) for row in stream])
    return nyquist, image, sndr


def model_checks(parameters, mdac_found):
    """Model residue at the flash decision against the MDAC run's own, for each of its amplify phases, in mV."""
    units = np.zeros((1, 4))
    differences = []
    for vin, d, simulated in mdac_found["checks"]:
        n1 = np.array([[d + 3]])
        modelled = settle(settled_residue(np.array([[vin]]), n1, parameters, units), parameters)
        differences.append(1e3 * abs(float(modelled[0, 0]) - simulated))
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m joivane.model_bench")
    parser.parse_args(argv)
    c = blocks.corner()
    parameters, found = blocks.extract(c, c["folder"], mismatch=True)

    sndr, missing, codes = figures(parameters)
    reached = np.percentile(sndr, 100 - YIELD_SHARE, method="lower")
    clean = sum(1 for found in missing if not found)
    print(f"sndr_db = {reached:.4f}")
    print(f"no_missing_code_pct = {100 * clean / len(missing):.2f}")
    print(f"sndr_median_db = {np.median(sndr):.4f}")
    print(f"sndr_worst_db = {sndr.min():.4f}")

    # INTERLEAVED PAIRS
    nyquist, image, pair_sndr = pair_figures(parameters, codes)
    print(f"spur_nyquist_dbfs = {np.percentile(nyquist, YIELD_SHARE, method='higher'):.4f}")
    print(f"spur_image_dbfs = {np.percentile(image, YIELD_SHARE, method='higher'):.4f}")
    print(f"sndr_pair_db = {np.percentile(pair_sndr, 100 - YIELD_SHARE, method='lower'):.4f}")
    print(f"sndr_pair_loss_db = {np.percentile(sndr - pair_sndr, YIELD_SHARE, method='higher'):.4f}")

    for name, value in parameters.as_dict().items():
        shown = " ".join(f"{item:.6g}" for item in value) if isinstance(value, list) else f"{value:.6g}"
        print(f"note: parameter {name} {shown}")
    worst = max(model_checks(parameters, found["mdac"]))
    print(f"note: model residue against the MDAC run at its {len(found['mdac']['checks'])} decisions: worst {worst:.3f} mV")
    print(f"note: {DRAWS} draws of {SAMPLES} samples at bin {TONE_BIN}, -1 dBFS; sndr_db is reached by {YIELD_SHARE} % of them")
    print(f"note: mismatch from one process per block, with the kit's fixed seed: {blocks.CAP_UNITS} capacitor units; "
          f"the stage-1 comparators from {blocks.STAGE1_RUNS} runs of the comparator_stage1 bench's deck, seeds 1 to "
          f"{blocks.STAGE1_RUNS}, each searching t0, t2 and t4, and their systematic offsets from one more run without "
          "mismatch, with t5, t3 and t1 taking those of t0, t2 and t4 with the sign turned; the flash slices from "
          f"{blocks.FLASH_RUNS} processes of the "
          f"slices {', '.join(map(str, blocks.FLASH_SLICES))}, seeds 1 to {blocks.FLASH_RUNS}, give the flash sigma; their "
          "trip shifts come from one more run without mismatch, and the other slices' shifts are interpolated by threshold")
    print("note: each flash slice decides in the second period of its run, on a residue that rises from zero when phi2 "
          "rises with the slew rate and time constant of this corner's MDAC run, and its trip point is the residue "
          "at its own cmp2 rise")
    print(f"note: each draw is paired with a second instance of its own draw (seed {PAIR_SEED}), which converts the odd "
          f"samples of {2 * SAMPLES} at bin {TONE_BIN} at 31.25 MS/s; the spurs at fs/2 (bin {SAMPLES}) and fs/2 - fin "
          f"(bin {SAMPLES - TONE_BIN}) are the levels that {YIELD_SHARE} % of the pairs stay under, and the model "
          "holds no timing skew between the instances")
    print("note: noise is an estimate from .noise (OTA and flash preamplifier) and kT/C; the stage-1 comparators are "
          "given the flash slice's noise, which is not simulated for them")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ParameterError, ngspice.SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
