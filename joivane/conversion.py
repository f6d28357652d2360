import argparse
import concurrent.futures
import json
import math
import multiprocessing
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from joivane import blocks, model, ngspice, stress
from joivane.measure import RecordError, sndr_db

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 64e-9
SAMPLES = 64
TONE_BIN = 11
SETTLING_PERIODS = 1    # the reset period; the start-up bench reads 0 cycles
NOISE_LEAD = 4          # periods drawn ahead of the record, so that its noise draw is that of the 4-period deck
EDGE_SETTLING_PERIODS = 1
TAIL_PERIODS = 2       # the last code is read 1.5 periods after its CLK fall
EDGE_CODES = list(range(8)) + list(range(120, 128))
TRTOL_PERIODS = 8
METHOD = "trap"
REFERENCE_RELTOL = 1e-4
STRESS_SETTLING_PERIODS = 2
STRESS_BLOCK_DEPTH = 4   # xadc.xcore.xstage1.xbootp and the like
AMPLITUDE_DBFS = -1.0
STEP_DELAY = 4e-9      # input steps this long after CLK rise
EDGE = 1e-9
SAMPLE_PHASE = 0.5     # CLK falls half a period after its rise
FULL_SCALE = 0.5       # differential peak, V
CODE_DELAY = 1.5       # periods from a sample's CLK fall to the middle of its code's validity
SEED = 1
SAMPLING_CAP = 200e-15   # four 50 fF units per side
BETA = 0.2               # feedback factor of the flip-around unit, Cf over the whole array
LOGIC_INPUTS = ["clk", "rst_n"] + [f"stage1_{bit}" for bit in range(6)] + [f"flash_{bit}" for bit in range(31)]
LOGIC_NODES = ["v(clk)", "v(rst_n)"] + [f"v(xadc.t{bit})" for bit in range(6)] + [f"v(xadc.d{bit + 1})" for bit in range(31)]
LOGIC_PERIODS = 16
TOTAL_POWER_CORNER = "tt"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def corner():
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "vcm": float(os.environ["SIGNOFF_VCM"]), "vrefp": float(os.environ["SIGNOFF_VREFP"]),
                "vrefn": float(os.environ["SIGNOFF_VREFN"]), "header": os.environ["SIGNOFF_HEADER"],
                "netlist": os.environ["SIGNOFF_NETLIST"], "folder": Path(os.environ["SIGNOFF_DIR"])}
    except KeyError as missing:
        raise SystemExit(f"conversion: {missing} is not set; run this bench through signoff") from None


def input_noise_v(density, gbw_hz):
    """Differential input-referred noise of one held sample: sampled kT/C of both sides and the OTA in amplify.

    The OTA's white input density is taken from .noise; in amplify it is integrated over the closed-loop noise
    bandwidth (pi/2) beta GBW and divided by the gain 4 of the stage."""
    boltzmann, temperature = 1.380649e-23, 273.15 + float(os.environ.get("SIGNOFF_TEMP", 27))
    sampled = 2 * boltzmann * temperature / SAMPLING_CAP
    amplify = density ** 2 * (math.pi / 2) * BETA * gbw_hz / (BETA * 4) ** 2
    return math.sqrt(sampled + amplify)


def held_inputs(noise_v, samples=SAMPLES, tone_bin=TONE_BIN):
    """Differential held input of every period: settling, then the coherent record."""
    amplitude = FULL_SCALE * 10 ** (AMPLITUDE_DBFS / 20)
    index = np.arange(-NOISE_LEAD, samples)
    tone = amplitude * np.sin(2 * np.pi * tone_bin * index / samples + 0.3)
    noise = np.random.default_rng(SEED).normal(0.0, noise_v, tone.size) if noise_v > 0 else np.zeros(tone.size)
    return (tone + noise)[NOISE_LEAD - SETTLING_PERIODS:]


def edge_inputs():
    """Differential held input of every period: mid-scale, then the centres of the edge codes."""
    lsb = 2 * FULL_SCALE / 128
    centres = [(code - 63.5) * lsb for code in EDGE_CODES]
    return np.concatenate([np.zeros(EDGE_SETTLING_PERIODS), centres])


def pwl(values, vcm, sign):
    points = [(0.0, vcm + sign * values[0] / 2)]
    for period, value in enumerate(values[1:], 1):
        start = period * PERIOD + STEP_DELAY
        points += [(start, points[-1][1]), (start + EDGE, vcm + sign * value / 2)]
    return " ".join(f"{time:.4e} {level:.6f}" for time, level in points)


def deck(values, c, vvp, record=None, xtrtol=True, method=METHOD, reltol=None):
    """The whole converter on the held values. record, a (first, last) period pair, adds the power over it.

    With the logic in d_cosim ngspice lowers trtol to 1, which doubles the timepoints; xtrtol keeps 7, which
    the trtol comparison (mode trtol) shows leaves the codes as they are. Trapezoidal integration reads the
    codes of a reltol = 1e-4 reference as closely as gear does (mode integration). reltol, if given, overrides
    the one that signoff sets."""
    stop = (len(values) + TAIL_PERIODS) * PERIOD
    codes = " ".join(f"v(code{bit})" for bit in range(7))
    options = f"klu method={method} xtrtol=7" if xtrtol else f"klu method={method}"
    if reltol is not None:
        options += f"\n.options reltol={reltol:g}"
    power = power_lines(*record) if record else ""
    logic = " ".join(LOGIC_NODES)
    return f"""Joivane conversion
.include {c['header']}
.include {c['netlist']}
.include {ROOT}/spice/stage1.spice
.include {ROOT}/spice/flash_slice.spice
.include {ROOT}/spice/flash.spice
.include {ROOT}/spice/joivane.spice
.model joivane_logic_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"]
.option {options}

* SUPPLIES AND REFERENCES
vvdda vdda 0 {{vdd}}
vvddd vddd 0 {{vdd}}
vvssa vssa 0 0
vvssd vssd 0 0
vsrc_vrefp src_vrefp 0 {{vrefp}}
vsrc_vrefn src_vrefn 0 {{vrefn}}
vsrc_vcm src_vcm 0 {{vcm}}
rvrefp src_vrefp vrefp 10
rvrefn src_vrefn vrefn 10
rvcm src_vcm vcm 10
iibias 0 ibias 10u
ribias ibias 0 10meg

* CLOCK AND RESET
vclk src_clk 0 pulse(0 {{vdd}} 0 0.5n 0.5n {PERIOD / 2 - 0.5e-9:.4e} {PERIOD:.4e})
rclk src_clk clk 50
vrst src_rst 0 pwl(0 0 {PERIOD:.4e} 0 {PERIOD + 1e-9:.4e} {{vdd}})
rrst src_rst rst_n 50

* HELD INPUT
* The input is sampled exactly and held, as the micro-beamformer's sample-and-hold gives it; its noise is a seeded draw
vsrc_inp src_inp 0 pwl({pwl(values, c['vcm'], 1)})
vsrc_inn src_inn 0 pwl({pwl(values, c['vcm'], -1)})
rinp src_inp vinp 100
rinn src_inn vinn 100

xadc vinp vinn vrefp vrefn vcm ibias clk rst_n code6 code5 code4 code3 code2 code1 code0 vdda vssa vddd vssd joivane
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
ccode5 code5 0 10f
ccode6 code6 0 10f

.save {codes} {logic} v(vdda) v(vrefp) v(vrefn) v(vcm) v(ibias) i(vvdda) i(vsrc_vrefp) i(vsrc_vrefn) i(vsrc_vcm)
.tran 0.5n {stop:.4e} 0 2n
.control
set num_threads=1
set wr_singlescale
run
wrdata codes.txt {codes}
wrdata logic.txt {logic}

rusage tranpoints traniter
{power}.endc
.end
"""


def power_lines(first, last):
    return f"""* POWER OVER THE RECORD
* Measured here rather than by .meas cards, which in batch mode make ngspice run the transient a second time
let p_vdda = -v(vdda) * i(vvdda)
let p_vrefp = -v(vrefp) * i(vsrc_vrefp)
let p_vrefn = -v(vrefn) * i(vsrc_vrefn)
let p_vcm = -v(vcm) * i(vsrc_vcm)
let p_ibias = v(ibias) * 10u
let vref = v(vrefp) - v(vrefn)
meas tran power_vdda avg p_vdda from={first * PERIOD:.4e} to={last * PERIOD:.4e}
meas tran power_vrefp avg p_vrefp from={first * PERIOD:.4e} to={last * PERIOD:.4e}
meas tran power_vrefn avg p_vrefn from={first * PERIOD:.4e} to={last * PERIOD:.4e}
meas tran power_vcm avg p_vcm from={first * PERIOD:.4e} to={last * PERIOD:.4e}
meas tran power_ibias avg p_ibias from={first * PERIOD:.4e} to={last * PERIOD:.4e}
meas tran vref_chip avg vref from={first * PERIOD:.4e} to={last * PERIOD:.4e}
"""


def codes_at(data, times, vdd):
    """The code on the output pins at each time, from the logic levels of the seven bits."""
    time = data[:, 0]
    if times[-1] > time[-1]:
        raise RecordError(f"the run ends at {time[-1]:.3e} s, before the last code at {times[-1]:.3e} s")
    bits = np.stack([np.interp(times, time, data[:, 1 + bit]) > vdd / 2 for bit in range(7)])
    return (bits * (1 << np.arange(7))[:, None]).sum(axis=0)


def sample_times(count):
    """When each held sample's code is read: its CLK fall plus CODE_DELAY periods."""
    return (np.arange(count) + SAMPLE_PHASE + CODE_DELAY) * PERIOD


def edges(time, level, vdd, start, stop):
    """PWL points of a logic signal rebuilt from its threshold crossings, with 0.2 ns edges, from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise RecordError(f"the logic window {start:.3e} to {stop:.3e} s lies outside the run")
    high = level > vdd / 2
    points = [(0.0, vdd * high[np.searchsorted(time, start)])]
    for index in np.flatnonzero(high[:-1] != high[1:]):
        when = time[index + 1] - start
        if 0 < when < stop - start:
            points += [(when, points[-1][1]), (when + 0.2e-9, vdd * high[index + 1])]
    return " ".join(f"{when:.5e} {value:.4f}" for when, value in points)


def logic_power_deck(c, logic, start, periods=LOGIC_PERIODS):
    """The synthesised logic on kit cells, replaying the bits that the converter gave over some periods."""
    stop = start + periods * PERIOD
    time = logic[:, 0]
    sources = [f"v{name} {name} 0 pwl({edges(time, logic[:, 1 + index], c['vdd'], start, stop)})"
               for index, name in enumerate(LOGIC_INPUTS)]
    outputs = " ".join(f"code_{bit}" for bit in range(7))
    loads = [f"cload{bit} code_{bit} 0 10f" for bit in range(7)]
    return "\n".join([
        "Joivane correction logic power on kit cells",
        f".include {c['header']}",
        f".include {KIT_CELLS}",
        f".include {ROOT}/build/rtl/joivane_logic_cells.spice",
        "vvddl vddl 0 {vdd}",
        *sources,
        f"xlogic {' '.join(LOGIC_INPUTS)} {outputs} vddl 0 joivane_logic_cells",
        *loads,
        f".tran 0.1n {stop - start:.4e} 0 1n",
        ".control", "set num_threads=1", "run", "let p_logic = -v(vddl) * i(vvddl)",
        f"meas tran power_logic avg p_logic from={PERIOD:.4e} to={stop - start:.4e}", ".endc", ".end", ""])


class Progress:
    """One line on stderr each time the transient passes the end of a clock period."""

    def __init__(self, label, periods):
        self.label, self.periods, self.done = label, periods, 0

    def __call__(self, time):
        reached = min(int(time / PERIOD + 1e-6), self.periods)
        if reached > self.done:
            self.done = reached
            print(f"{self.label}: period {reached} of {self.periods}", file=sys.stderr, flush=True)


def link_logic(c):
    c["folder"].mkdir(parents=True, exist_ok=True)
    vvp = c["folder"] / "joivane_logic.vvp"
    built = ROOT / "build/rtl/joivane_logic.vvp"
    if not built.exists():
        raise SystemExit(f"conversion: {built} is missing; run make first")
    vvp.unlink(missing_ok=True)
    vvp.symlink_to(built)
    return vvp.name


def input_noise(c):
    ota = blocks.ota(c, c["folder"])
    return input_noise_v(ota["ota_density"], ota["gbw_hz"])


def convert(c, vvp, values, name, record=None, xtrtol=True, method=METHOD, reltol=None):
    """Simulate the held values and return the code of each, what ngspice measured, and its CPU seconds."""
    periods = len(values) + TAIL_PERIODS
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    text = ngspice.run(deck(values, c, vvp, record, xtrtol, method, reltol), c["folder"], name, Progress(name, periods))
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    data = ngspice.read_columns(c["folder"] / "codes.txt", 7)
    codes = codes_at(data, sample_times(len(values)), c["vdd"])
    (c["folder"] / f"{name}_codes.csv").write_text("\n".join(map(str, codes)) + "\n")
    return codes, ngspice.measures(text) | transient_counts(text), seconds


def transient_counts(text):
    counts = {}
    for key, label in (("timepoints", "Transient timepoints"), ("iterations", "Transient iterations")):
        found = re.search(rf"{label}\s*=\s*(\d+)", text)
        if not found:
            raise RecordError(f"ngspice printed no '{label}'")
        counts[key] = int(found[1])
    return counts


def tone(c, samples, tone_bin):
    vvp = link_logic(c)
    noise_v = input_noise(c)
    values = held_inputs(noise_v, samples, tone_bin)
    codes, found, _ = convert(c, vvp, values, "conversion", record=(SETTLING_PERIODS, SETTLING_PERIODS + samples))
    (c["folder"] / "codes.csv").write_text("\n".join(map(str, codes)) + "\n")
    (c["folder"] / "record.json").write_text(json.dumps({"settling": SETTLING_PERIODS, "samples": samples, "bin": tone_bin,
                                                         "corner": c["name"]}) + "\n")

    analog = sum(found[name] for name in ("power_vdda", "power_vrefp", "power_vrefn", "power_vcm", "power_ibias"))
    record = codes[SETTLING_PERIODS:SETTLING_PERIODS + samples]
    print(f"sndr_db = {sndr_db(record, tone_bin):.4f}")
    print(f"power_analog_mw = {analog * 1e3:.4f}")

    # Total power is specified at the typical corner only, so the logic power deck runs there alone
    if c["name"] == TOTAL_POWER_CORNER:
        logic = ngspice.read_columns(c["folder"] / "logic.txt", len(LOGIC_NODES))
        start = (SETTLING_PERIODS + min(8, samples // 4)) * PERIOD
        logic_text = ngspice.run(logic_power_deck(c, logic, start, min(LOGIC_PERIODS, samples // 2)), c["folder"], "logic_power")
        logic_power = ngspice.measures(logic_text)["power_logic"]
        print(f"power_mw = {(analog + logic_power) * 1e3:.4f}")
        print(f"power_logic_mw = {logic_power * 1e3:.4f}")
    else:
        print(f"note: the logic power and the total are taken at {TOTAL_POWER_CORNER} only")
    print(f"vref_mv = {found['vref_chip'] * 1e3:.3f}")
    print(f"input_noise_mv = {noise_v * 1e3:.4f}")

    # MODEL AGAINST THE TRANSISTORS
    transistors = sndr_db(record, tone_bin)
    modelled = model_sndr_db(values[SETTLING_PERIODS:SETTLING_PERIODS + samples], tone_bin, c["folder"] / "model")
    print(f"model_sndr_db = {modelled:.4f}")
    print(f"agreement_db = {abs(modelled - transistors):.4f}")
    print(f"model_minus_transistors_db = {modelled - transistors:.4f}")
    print("note: the model converts the same held values, noise draw included, with mismatch-free parameters from "
          "its own block runs at this corner and no noise of its own, as the transistor run has none")
    print(f"note: {samples} samples at bin {tone_bin}, {len(values) + TAIL_PERIODS} periods, {found['timepoints']} timepoints")
    print("note: transistor noise is not simulated in transient; the input carries a seeded draw sized from .noise")


def model_sndr_db(values, tone_bin, folder):
    """SNDR of the error-and-noise model on held values, its parameters simulated here without mismatch."""
    parameters, _ = blocks.extract(blocks.corner() | {"folder": str(folder)}, str(folder), mismatch=False)
    codes = model.convert(values, parameters, model.no_mismatch())[0]
    return sndr_db(codes, tone_bin)


def edge(c):
    vvp = link_logic(c)
    values = edge_inputs()
    codes, found, _ = convert(c, vvp, values, "edge")
    misses = [(want, got) for want, got in zip(EDGE_CODES, codes[EDGE_SETTLING_PERIODS:]) if want != got]
    print(f"edge_code_errors = {len(misses)}")
    for want, got in misses:
        print(f"note: held input at the centre of code {want} gave code {got}")
    print(f"note: {len(values) + TAIL_PERIODS} periods, {found['timepoints']} timepoints")


def trtol(c, periods):
    """The first periods of the tone with the trtol that XSPICE forces (1) and with xtrtol = 7."""
    vvp = link_logic(c)
    values = held_inputs(input_noise(c))[:periods]
    runs = {}
    for name, xtrtol in (("trtol1", False), ("xtrtol7", True)):
        runs[name] = convert(c, vvp, values, name, xtrtol=xtrtol, method="gear")
    for name, said in (("trtol1", "Reducing trtol to 1"), ("xtrtol7", "Override trtol to 7")):
        if said not in (c["folder"] / f"{name}.log").read_text():
            raise RecordError(f"the {name} run does not say '{said}'; ngspice did not set trtol as intended")
    differences = int(np.count_nonzero(runs["trtol1"][0] != runs["xtrtol7"][0]))
    for name, (codes, found, seconds) in runs.items():
        print(f"note: {name}: {seconds:.1f} s CPU, {found['timepoints']} timepoints, {found['iterations']} iterations, "
              f"codes {' '.join(map(str, codes))}")
    print(f"trtol_code_differences = {differences}")
    print(f"cpu_ratio = {runs['xtrtol7'][2] / runs['trtol1'][2]:.3f}")


INTEGRATIONS = {"reference": ("gear", REFERENCE_RELTOL), "gear": ("gear", None), "trap": ("trap", None)}


def integration_run(c, values, name):
    """One of the integration runs, in a folder of its own, since every run writes codes.txt."""
    method, reltol = INTEGRATIONS[name]
    own = c | {"folder": c["folder"] / name}
    codes, found, seconds = convert(own, link_logic(own), values, name, method=method, reltol=reltol)
    return name, codes, found, seconds


def integration(c):
    """The held values of the tone in three runs side by side: gear at reltol = 1e-4, and gear and
    trapezoidal at the reltol that signoff sets, each compared code by code with the first."""
    values = held_inputs(input_noise(c))
    with concurrent.futures.ProcessPoolExecutor(len(INTEGRATIONS), mp_context=multiprocessing.get_context("fork")) as pool:
        done = list(pool.map(integration_run, [c] * len(INTEGRATIONS), [values] * len(INTEGRATIONS), INTEGRATIONS))
    runs = {name: (codes, found, seconds) for name, codes, found, seconds in done}
    reference = runs["reference"][0]
    for name, (codes, found, seconds) in runs.items():
        print(f"note: {name}: {seconds:.1f} s CPU, {found['timepoints']} timepoints, {found['iterations']} iterations, "
              f"codes {' '.join(map(str, codes))}")
        if name != "reference":
            apart = np.flatnonzero(codes != reference)
            shown = ", ".join(f"sample {index} {codes[index]} against {reference[index]}" for index in apart) or "none"
            print(f"{name}_code_differences = {apart.size}")
            print(f"note: {name} apart from the reference at: {shown}")
            print(f"{name}_sndr_db = {sndr_db(codes[SETTLING_PERIODS:], TONE_BIN):.4f}")
    print(f"reference_sndr_db = {sndr_db(reference[SETTLING_PERIODS:], TONE_BIN):.4f}")
    print(f"cpu_ratio = {runs['trap'][2] / runs['gear'][2]:.3f}")
    print(f"note: {len(values)} held values, {SETTLING_PERIODS} settling, the tone of the conversion bench; "
          f"three ngspice processes at once")


def stress_inputs():
    """Held inputs that swing the residue and the DAC over their whole range: both full scales, mid-scale and the outer thresholds."""
    full = 0.98 * FULL_SCALE
    pattern = [full, 0.0, -full, full, -full, 0.0, 0.3125, -0.3125]
    return np.concatenate([np.zeros(STRESS_SETTLING_PERIODS), pattern])


def stress_scan(c):
    """Voltage across every device of the converter over a short run that saves every device node."""
    vvp = link_logic(c)
    values = stress_inputs()
    text = deck(values, c, vvp, method="gear")
    text = text.replace("run\n", "run\nwrite stress.raw\n", 1)

    # reltol 1e-4 resolves a node to about 0.2 mV at 2 V, where the rule's 1.98 V sits on the ff_cold rail
    text = re.sub(r"(?m)^(\.option .*)$", lambda found: found[1] + "\n.options reltol=1e-4", text, count=1)
    folder = c["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    probe = folder / "stress_nodes.sp"
    probe.write_text(text)
    devices = stress.flatten(stress.read_deck(probe))
    names = sorted({name for device in devices if device.name.startswith("xadc.") for name in device.nodes} - stress.GROUND)
    saves = "\n".join(".save " + " ".join(f"v({name})" for name in names[begin:begin + 40]) for begin in range(0, len(names), 40))
    text = re.sub(r"(?m)^(\.save .*)$", lambda found: found[1] + "\n" + saves, text, count=1)
    ngspice.run(text, folder, "stress", Progress("stress", len(values) + TAIL_PERIODS))
    print(stress.report(folder / "stress.sp", folder / "stress.raw", start=STRESS_SETTLING_PERIODS * PERIOD, within="xadc",
                        depth=STRESS_BLOCK_DEPTH))
    print(f"note: {len(values) - STRESS_SETTLING_PERIODS} periods scanned after {STRESS_SETTLING_PERIODS} of settling, "
          f"{len(names)} nodes saved")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m joivane.conversion")
    parser.add_argument("mode", choices=["tone", "edge", "trtol", "integration", "stress"])
    parser.add_argument("--samples", type=int, default=SAMPLES, help="tone: coherent record length")
    parser.add_argument("--bin", type=int, default=TONE_BIN, help="tone: FFT bin of the tone")
    parser.add_argument("--periods", type=int, default=TRTOL_PERIODS, help="trtol: periods compared")
    arguments = parser.parse_args(argv)
    if arguments.samples < 8 or math.gcd(arguments.samples, arguments.bin) != 1 or not 0 < arguments.bin < arguments.samples // 2:
        parser.error("--samples must be at least 8 and --bin a bin below Nyquist coprime with it")
    if arguments.periods < 1:
        parser.error("--periods must be at least 1")

    c = corner()
    if arguments.mode == "tone":
        tone(c, arguments.samples, arguments.bin)
    elif arguments.mode == "edge":
        edge(c)
    elif arguments.mode == "stress":
        stress_scan(c)
    elif arguments.mode == "integration":
        integration(c)
    else:
        trtol(c, arguments.periods)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ValueError, ngspice.SimulationError, stress.StressError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
