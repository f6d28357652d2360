import argparse
import json
import resource
import sys
from pathlib import Path

import numpy as np

from joivane import conversion, ngspice, residue
from joivane.measure import RecordError, sndr_db

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 32e-9           # clk2
SAMPLES = 64             # codes of the stream, 32 from each instance
TONE_BIN = 5             # 2.44 MHz at 31.25 MS/s
RESET_PERIODS = 1        # rst_n leaves reset 1 ns into the run, then two clk2 falls in the synchroniser
SETTLING_SAMPLES = 4     # each instance's first code is lost to its logic's reset
LATENCY = 3              # clk2 periods from a sample's edge to its code on the pins
TAIL_PERIODS = LATENCY + 1
STEP_DELAY = 3e-9        # the source steps this long after each clk2 rise, the end of the hold window
EDGE = 1e-9
AMPLITUDE_DBFS = -1.0
FULL_SCALE = 0.5
SEED = 1
CROSSTALK_PAIRS = 4      # A alternates +FS and -FS, with B at mid-scale after each
HOLD_MARGIN = 0.02       # V either side of a stage-1 threshold


def first_sample_time():
    """A's first sampling edge: the clk2 rise after rst_n has passed the two flip-flops on clk2 fall."""
    return (RESET_PERIODS + 1) * PERIOD


def held_inputs(noise_v, samples=SAMPLES, tone_bin=TONE_BIN):
    """Differential held input of every sample of the stream: settling samples, then the coherent record."""
    amplitude = FULL_SCALE * 10 ** (AMPLITUDE_DBFS / 20)
    index = np.arange(-SETTLING_SAMPLES, samples)
    tone = amplitude * np.sin(2 * np.pi * tone_bin * index / samples + 0.3)
    noise = np.random.default_rng(SEED).normal(0.0, noise_v, tone.size) if noise_v > 0 else np.zeros(tone.size)
    return tone + noise


def pwl(values, vcm, sign):
    """Each value is held from STEP_DELAY after the clk2 rise before its sampling edge until STEP_DELAY after it."""
    first = first_sample_time()
    points = [(0.0, vcm + sign * values[0] / 2)]
    for sample, value in enumerate(values[1:], 1):
        start = first + (sample - 1) * PERIOD + STEP_DELAY
        points += [(start, points[-1][1]), (start + EDGE, vcm + sign * value / 2)]
    return " ".join(f"{time:.4e} {level:.6f}" for time, level in points)


def sources(values, c):
    """References, bias pins, clk2, rst_n and the held input, each through its source resistance."""
    return f"""vsrc_vrefp src_vrefp 0 {{vrefp}}
vsrc_vrefn src_vrefn 0 {{vrefn}}
vsrc_vcm src_vcm 0 {{vcm}}
rvrefp src_vrefp vrefp 10
rvrefn src_vrefn vrefn 10
rvcm src_vcm vcm 10
iibiasa 0 ibiasa 10u
ribiasa ibiasa 0 10meg
iibiasb 0 ibiasb 10u
ribiasb ibiasb 0 10meg

* CLOCK AND RESET
vclk src_clk2 0 pulse(0 {{vdd}} 0 0.5n 0.5n {PERIOD / 2 - 0.5e-9:.4e} {PERIOD:.4e})
rclk src_clk2 clk2 50
vrst src_rst 0 pwl(0 0 1n 0 1.5n {{vdd}})
rrst src_rst rst_n 50

* HELD INPUT
vsrc_inp src_inp 0 pwl({pwl(values, c['vcm'], 1)})
vsrc_inn src_inn 0 pwl({pwl(values, c['vcm'], -1)})
rinp src_inp vinp 100
rinn src_inn vinn 100"""


def deck(values, c, vvp, record):
    first = first_sample_time()
    stop = first + (len(values) + TAIL_PERIODS) * PERIOD
    codes = " ".join(f"v(code{bit})" for bit in range(7))
    start, end = (first + index * PERIOD for index in record)
    return f"""Joivane interleaved conversion
.include {c['header']}
.include {c['netlist']}
.include {ROOT}/spice/stage1.spice
.include {ROOT}/spice/flash_slice.spice
.include {ROOT}/spice/flash.spice
.include {ROOT}/spice/joivane.spice
.include {ROOT}/spice/joivane2x.spice
.model joivane2x_digital_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"]
.option klu method=gear xtrtol=7

* SUPPLIES AND REFERENCES
vvdda vdda 0 {{vdd}}
vvddd vddd 0 {{vdd}}
vvssa vssa 0 0
vvssd vssd 0 0
{sources(values, c)}

xadc vinp vinn vrefp vrefn vcm ibiasa ibiasb clk2 rst_n code6 code5 code4 code3 code2 code1 code0
+ vdda vssa vddd vssd joivane2x
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
ccode5 code5 0 10f
ccode6 code6 0 10f

.save {codes} v(clk2) v(xadc.clka) v(vdda) v(vrefp) v(vrefn) v(vcm) v(ibiasa) v(ibiasb) i(vvdda) i(vsrc_vrefp) i(vsrc_vrefn) i(vsrc_vcm)
.tran 0.5n {stop:.4e} 0 2n
.control
set num_threads=1
set wr_singlescale
run
wrdata codes.txt {codes} v(clk2) v(xadc.clka)
rusage tranpoints traniter

* POWER OVER THE RECORD
let p_vdda = -v(vdda) * i(vvdda)
let p_vrefp = -v(vrefp) * i(vsrc_vrefp)
let p_vrefn = -v(vrefn) * i(vsrc_vrefn)
let p_vcm = -v(vcm) * i(vsrc_vcm)
let p_ibias = (v(ibiasa) + v(ibiasb)) * 10u
meas tran power_vdda avg p_vdda from={start:.4e} to={end:.4e}
meas tran power_vrefp avg p_vrefp from={start:.4e} to={end:.4e}
meas tran power_vrefn avg p_vrefn from={start:.4e} to={end:.4e}
meas tran power_vcm avg p_vcm from={start:.4e} to={end:.4e}
meas tran power_ibias avg p_ibias from={start:.4e} to={end:.4e}
.endc
.end
"""


def link_logic(c):
    """The digital side compiled into the run folder, since d_cosim can host one Icarus model per process."""
    vvp = c["folder"] / "joivane2x_digital.vvp"
    built = ROOT / "build/rtl/joivane2x_digital.vvp"
    if not built.exists():
        raise SystemExit(f"interleaved: {built} is missing; run make first")
    vvp.unlink(missing_ok=True)
    vvp.symlink_to(built)
    return vvp.name


def read_times(count):
    """When each sample's code is read: its sampling edge plus the latency and half a clk2 period."""
    return first_sample_time() + (np.arange(count) + LATENCY + 0.5) * PERIOD


def spur_dbc(record, tone_bin, spur_bin):
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    return 10 * np.log10(max(power[spur_bin], 1e-30) / power[tone_bin])


def first_edge_check(data, vdd):
    """A's clock must fall first after reset, at the clk2 rise that the deck takes as sample 0."""
    time, clka = data[:, 0], data[:, 9]
    falls = time[1:][(clka[:-1] > vdd / 2) & (clka[1:] <= vdd / 2)]
    if falls.size == 0:
        raise RecordError("clka never falls")
    late = falls[0] - first_sample_time()
    if not 0 <= late < 3e-9:
        raise RecordError(f"clka first falls at {falls[0] * 1e9:.2f} ns, not just after the clk2 rise at "
                          f"{first_sample_time() * 1e9:.2f} ns")
    return late


def tone(c, samples, tone_bin):
    vvp = link_logic(c)
    noise_v = conversion.input_noise(c)
    values = held_inputs(noise_v, samples, tone_bin)
    periods = len(values) + TAIL_PERIODS + RESET_PERIODS + 1
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    text = ngspice.run(deck(values, c, vvp, (SETTLING_SAMPLES, SETTLING_SAMPLES + samples)), c["folder"], "interleaved",
                       conversion.Progress("interleaved", periods // 2))
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    found = ngspice.measures(text) | conversion.transient_counts(text)

    data = ngspice.read_columns(c["folder"] / "codes.txt", 9)
    delay = first_edge_check(data, c["vdd"])
    codes = conversion.codes_at(data[:, :8], read_times(len(values)), c["vdd"])
    record = codes[SETTLING_SAMPLES:SETTLING_SAMPLES + samples]
    (c["folder"] / "codes.csv").write_text("\n".join(map(str, codes)) + "\n")
    (c["folder"] / "record.json").write_text(json.dumps({"settling": SETTLING_SAMPLES, "samples": samples,
                                                         "bin": tone_bin, "corner": c["name"]}) + "\n")

    power = sum(found[name] for name in ("power_vdda", "power_vrefp", "power_vrefn", "power_vcm", "power_ibias"))
    print(f"sndr_db = {sndr_db(record, tone_bin):.4f}")
    print(f"sndr_a_db = {sndr_db(record[0::2], tone_bin):.4f}")
    print(f"sndr_b_db = {sndr_db(record[1::2], tone_bin):.4f}")
    print(f"spur_half_dbc = {spur_dbc(record, tone_bin, samples // 2):.2f}")
    print(f"spur_image_dbc = {spur_dbc(record, tone_bin, samples // 2 - tone_bin):.2f}")
    print(f"power_pair_mw = {power * 1e3:.4f}")
    print(f"input_noise_mv = {noise_v * 1e3:.4f}")
    print(f"note: {samples} codes of the stream at bin {tone_bin}, {SETTLING_SAMPLES} settling samples, "
          f"A's first edge {delay * 1e9:.2f} ns after clk2, {found['timepoints']} timepoints, "
          f"{found['iterations']} iterations, {seconds:.0f} s CPU")
    print("note: power_pair_mw holds the analog pins of both instances and the clock divider; the logic's own "
          "power is not in it")
    print("note: sndr_a_db and sndr_b_db are each instance's 32 codes alone, on the same bin of a 32-sample record")


# RESIDUE DECKS
# Both analog cores without the logic, with the flash input stages alone, as the single converter's residue decks

def core_deck(values, c, stop):
    columns = {inst: " ".join(f"v(xadc.x{inst}.{name})" for name in ("phi2", "phi1e", "outp", "outn")) + " "
               + " ".join(f"v(t{inst}{bit})" for bit in range(6)) + " v(vinp) v(vinn) v(vrefp) v(vrefn)" for inst in "ab"}
    outputs = " ".join(f"t{inst}{bit}" for inst in "a" for bit in range(6)) + "\n+ " + \
        " ".join(f"da{index}" for index in range(1, 32)) + "\n+ " + \
        " ".join(f"tb{bit}" for bit in range(6)) + "\n+ " + " ".join(f"db{index}" for index in range(1, 32))
    return f"""Joivane interleaved residues
.include {c['header']}
.include {c['netlist']}
.include {ROOT}/spice/stage1.spice
.include {ROOT}/benches/flash_slice_unlatched.spice
.include {ROOT}/spice/flash.spice
.include {ROOT}/spice/joivane.spice
.include {ROOT}/spice/joivane2x.spice
.option klu method=gear

* SUPPLIES AND REFERENCES
vvdda vdda 0 {{vdd}}
{sources(values, c)}

xadc vinp vinn vrefp vrefn vcm ibiasa ibiasb clk2 rst_n clka clkb rsta_n rstb_n
+ {outputs}
+ vdda 0 joivane2x_core

.tran 0.5n {stop:.4e} 0 2n
.control
set num_threads=1
set wr_singlescale
save {columns['a']} {columns['b']}
run
wrdata a.txt {columns['a']}
wrdata b.txt {columns['b']}
rusage tranpoints traniter
.endc
.end
"""


def run_core(c, values, name):
    """Both cores on the held values, each instance's judged residues up to the last held value."""
    stop = first_sample_time() + (len(values) + 0.75) * PERIOD
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    text = ngspice.run(core_deck(values, c, stop), c["folder"], name, conversion.Progress(name, int(stop / 64e-9)))
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    judged = {}
    for inst in "ab":
        found = residue.judged(*residue.load(c["folder"] / f"{inst}.txt"), c["vdd"])
        keep = found["time"] < first_sample_time() + (len(values) + 0.5) * PERIOD
        judged[inst] = {name: value[keep] for name, value in found.items()}
    return judged, conversion.transient_counts(text), seconds


def record_start():
    """Judged residues after this instant belong to the record. A residue is judged just under one clk2 period after
    its sampling edge, so the last settling sample's falls before it."""
    return first_sample_time() + (SETTLING_SAMPLES + 0.5) * PERIOD


def previous_a(judged, index):
    """A's judged sample that was converted just before B's sample at index."""
    earlier = np.flatnonzero(judged["a"]["time"] < judged["b"]["time"][index])
    if earlier.size == 0:
        raise RecordError(f"no A residue precedes B's residue at {judged['b']['time'][index] * 1e9:.1f} ns")
    return earlier[-1]


def crosstalk(c, pairs=CROSSTALK_PAIRS):
    """B's mid-scale residue after A converted +FS against after A converted -FS, in one train."""
    full = 0.98 * FULL_SCALE
    a_values = [0.0] * (SETTLING_SAMPLES // 2) + [full if pair % 2 == 0 else -full for pair in range(pairs)]
    values = np.ravel(np.column_stack([a_values, np.zeros(len(a_values))]))
    judged, counts, seconds = run_core(c, values, "crosstalk")
    after = {+1: [], -1: []}
    for index in range(judged["b"]["time"].size):
        if judged["b"]["time"][index] < record_start():
            continue
        if abs(judged["b"]["vin"][index]) > 0.01:
            raise RecordError(f"B sampled {judged['b']['vin'][index] * 1e3:.1f} mV where mid-scale was held")
        a_vin = judged["a"]["vin"][previous_a(judged, index)]
        if abs(abs(a_vin) - full) > 0.02:
            raise RecordError(f"A sampled {a_vin * 1e3:.1f} mV before B where a full-scale input was held")
        after[int(np.sign(a_vin))].append(judged["b"]["residue"][index])
    if min(len(after[+1]), len(after[-1])) < 2:
        raise RecordError(f"only {len(after[+1])} and {len(after[-1])} B residues follow A's +FS and -FS")
    shift = max(abs(plus - minus) for plus in after[+1] for minus in after[-1])
    print(f"error_mv = {1000 * shift:.4f}")
    print(f"b_samples = {len(after[+1]) + len(after[-1])}")
    print(f"note: B's residues after A's +FS {' '.join(f'{1e3 * r:.2f}' for r in after[+1])} mV, after -FS "
          f"{' '.join(f'{1e3 * r:.2f}' for r in after[-1])} mV; {counts['timepoints']} timepoints, "
          f"{counts['iterations']} iterations, {seconds:.0f} s CPU")


def hold(c, margin=HOLD_MARGIN):
    """B's stage-1 decisions at inputs on both sides of each threshold, while A's bottom plates return to the input."""
    full = 0.98 * FULL_SCALE
    b_values = [level + side * margin for level in residue.THRESHOLDS for side in (-1, 1)]
    a_values = [full if index % 2 == 0 else -full for index in range(len(b_values))]
    values = np.concatenate([np.zeros(SETTLING_SAMPLES), np.ravel(np.column_stack([a_values, b_values]))])
    judged, counts, seconds = run_core(c, values, "hold")
    b = judged["b"]
    keep = b["time"] > record_start()
    vin, d = b["vin"][keep], b["d"][keep]
    if vin.size != len(b_values):
        raise RecordError(f"{vin.size} B decisions judged for {len(b_values)} held inputs")
    if np.max(np.abs(vin - np.array(b_values))) > 0.005:
        raise RecordError("B sampled another level than the one held")
    ideal = np.searchsorted(residue.THRESHOLDS, vin) - 3
    wrong = np.flatnonzero(d != ideal)
    print(f"d_errors = {wrong.size}")
    print(f"samples = {vin.size}")
    for index in wrong:
        print(f"note: B held {vin[index] * 1e3:.1f} mV and decided D = {d[index]:+d} instead of {ideal[index]:+d}")
    print(f"note: inputs {margin * 1e3:.0f} mV either side of each stage-1 threshold; {counts['timepoints']} timepoints, "
          f"{counts['iterations']} iterations, {seconds:.0f} s CPU")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m joivane.interleaved")
    parser.add_argument("mode", choices=["tone", "crosstalk", "hold"])
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--bin", type=int, default=TONE_BIN)
    arguments = parser.parse_args(argv)
    if arguments.samples < 16 or arguments.samples % 2 or np.gcd(arguments.samples // 2, arguments.bin) != 1:
        parser.error("--samples must be even, at least 16, and its half coprime with --bin")
    c = conversion.corner()
    if arguments.mode == "tone":
        tone(c, arguments.samples, arguments.bin)
    elif arguments.mode == "crosstalk":
        crosstalk(c)
    else:
        hold(c)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ValueError, ngspice.SimulationError) as error:
        print(f"interleaved: {error}", file=sys.stderr)
        sys.exit(1)
