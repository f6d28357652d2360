import json
import math
import os
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from joivane import ngspice
from joivane.measure import RecordError
from joivane.model import Parameters, input_noise, settle
from joivane.residue import crossings

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 64e-9
BOLTZMANN = 1.380649e-23
UNIT_SIZE = 4.85          # MDAC capacitor unit, um square
FLASH_CAP_SIZE = 4.35     # flash sampling capacitor, um square
CAP_UNITS = 64
FLASH_SLICES = [1, 5, 9, 13, 19, 23, 27, 31]    # slices in each flash run, spread over the residue range
FLASH_RUNS = 8            # flash mismatch runs, each with its own seed
STAGE1_BENCH = "benches/comparator_stage1.sp"
STAGE1_RUNS = 8           # seeded runs of the stage-1 comparator bench, three comparators searched in each
SEARCH_STEPS = 9
FLASH_WINDOW = 0.064      # trip-point search either side of the threshold, V at the residue

# MDAC record: held differential input of each period, the largest residue second
MDAC_INPUTS = [0.03, 0.49, -0.17]
FIT_DELAY = 4e-9        # after phi2 rises
MDAC_COLUMNS = ["phi2", "phi1e", "cmp2", "outp", "outn", "sump", "sumn", "t0", "t1", "t2", "t3", "t4", "t5",
                "vinp", "vinn", "vrefp", "vrefn"]


# Supplies, references, bias and clock of the analog core, each through its source impedance
CORE_SOURCES = """vvdda vdda 0 {vdd}
vsrc_vrefp src_vrefp 0 {vrefp}
vsrc_vrefn src_vrefn 0 {vrefn}
vsrc_vcm src_vcm 0 {vcm}
rvrefp src_vrefp vrefp 10
rvrefn src_vrefn vrefn 10
rvcm src_vcm vcm 10
iibias 0 ibias 10u
ribias ibias 0 10meg
vclk src_clk 0 pulse(0 {vdd} 0 0.5n 0.5n 31.5n 64n)
rclk src_clk clk 50
"""


def corner():
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"]), "vcm": float(os.environ["SIGNOFF_VCM"]),
                "vrefp": float(os.environ["SIGNOFF_VREFP"]), "vrefn": float(os.environ["SIGNOFF_VREFN"]),
                "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                "folder": os.environ["SIGNOFF_DIR"]}
    except KeyError as missing:
        raise SystemExit(f"model: {missing} is not set; run this bench through signoff") from None


def head(title, c, mismatch):
    """Title, models and cells. The mismatch switch is set after the header, which leaves it off."""
    switch = ".param MC_MM_SWITCH=1\n" if mismatch else ""
    return f"{title}\n.include {c['header']}\n{switch}.include {c['netlist']}\n"


def need(found, names, run):
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"the {run} run printed no {', '.join(missing)}")
    return found


# OTA

def ota_deck(c):
    return head("Joivane OTA open loop: gain, unity-gain frequency and noise", c, False) + """
vvdd vdd 0 {vdd}
iib 0 ibias 10u
rib ibias 0 10meg
vvcm vcm 0 {vcm}
vip inps vcm dc 0 ac 0.5
vin inns vcm dc 0 ac -0.5
rip inps inp 100
rin inns inn 100
vcmfb cmfb 0 0.75
xota inp inn outp outn cmfb ibias vdd 0 ota
cl1 outp 0 0.55p
cl2 outn 0 0.55p
.control
set num_threads=1

* OUTPUT COMMON MODE AT VCM
let low = 0.4
let high = 1.2
let step = 0
while step < 40
  let level = (low + high) / 2
  alter vcmfb dc = level
  op
  let cm = (v(outp) + v(outn)) / 2
  if cm > v(vcm)
    let low = level
  else
    let high = level
  end
  let step = step + 1
end
destroy all

* GAIN
ac dec 20 10 10g
let gain_db = db(v(outp) - v(outn))
meas ac ota_a0_db find gain_db at=10
meas ac ota_unity when gain_db=0 fall=1
destroy all

* NOISE
* KLU breaks .noise, so this deck leaves the solver at its default
noise v(outp,outn) vip dec 10 1meg 100meg
setplot noise1
let density = mean(inoise_spectrum)
echo "ota_input_density = $&density"
.endc
.end
"""


def ota(c, folder):
    found = need(ngspice.measures(ngspice.run(ota_deck(c), folder, "ota")),
                 ["ota_a0_db", "ota_unity", "ota_input_density"], "OTA")
    return {"a0": 10 ** (found["ota_a0_db"] / 20), "gbw_hz": found["ota_unity"],
            "ota_density": found["ota_input_density"]}


# MDAC IN AMPLIFY

def held_pwl(values, vcm, sign):
    points = [(0.0, vcm + sign * values[0] / 2)]
    for period, value in enumerate(values[1:], 1):
        start = period * PERIOD + 4e-9
        points += [(start, points[-1][1]), (start + 1e-9, vcm + sign * value / 2)]
    return " ".join(f"{time:.4e} {level:.6f}" for time, level in points)


def mdac_deck(c):
    stop = len(MDAC_INPUTS) * PERIOD + 4e-9    # past the last cmp2 rise, 0.6 to 0.9 ns after the last period ends
    nodes = ("v(xadc.phi2) v(xadc.phi1e) v(xadc.cmp2) v(xadc.outp) v(xadc.outn) v(xadc.xstage1.sump) "
             "v(xadc.xstage1.sumn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vinp) v(vinn) v(vrefp) v(vrefn)")
    return head("Joivane MDAC residue in amplify, whole analog core", c, False) + f"""
.include {ROOT}/spice/stage1.spice
.include {ROOT}/spice/flash_slice.spice
.include {ROOT}/spice/flash.spice
.include {ROOT}/spice/joivane.spice
.option klu method=gear

* SUPPLIES AND REFERENCES
{CORE_SOURCES}
* HELD INPUT THROUGH 100 OHM
vsrc_inp src_inp 0 pwl({held_pwl(MDAC_INPUTS, c['vcm'], 1)})
vsrc_inn src_inn 0 pwl({held_pwl(MDAC_INPUTS, c['vcm'], -1)})
rinp src_inp vinp 100
rinn src_inn vinn 100

xadc vinp vinn vrefp vrefn vcm ibias clk t0 t1 t2 t3 t4 t5
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ vdda 0 joivane_core
cw_t0 t0 0 10f
cw_t1 t1 0 10f
cw_t2 t2 0 10f
cw_t3 t3 0 10f
cw_t4 t4 0 10f
cw_t5 t5 0 10f

.tran 0.5n {stop:.4e} 0 0.5n
.control
set num_threads=1
set wr_singlescale
save {nodes}
run
wrdata mdac.txt {nodes}
.endc
.end
"""


def amplify_phases(time, wave, vdd):
    """Each amplify phase that ends in a flash decision: phi2 rise, cmp2 rise, Vin as sampled, D and Vref."""
    rises = crossings(time, wave["phi2"], vdd / 2, True)
    decisions = crossings(time, wave["cmp2"], vdd / 2, True)
    frozen = crossings(time, wave["phi1e"], vdd / 2, False)
    phases = []
    for start in rises:
        later = decisions[decisions > start]
        before = frozen[frozen < start]
        if later.size == 0 or before.size == 0:
            continue
        latched = start + 2e-9
        ones = sum(int(np.interp(latched, time, wave[f"t{bit}"]) > vdd / 2) for bit in range(6))
        vin = np.interp(before[-1], time, wave["vinp"] - wave["vinn"])
        vref = np.interp(later[0], time, wave["vrefp"] - wave["vrefn"])
        phases.append({"start": start, "decision": later[0], "vin": vin, "d": ones - 3, "vref": vref})
    return phases


def mdac_fit(time, wave, vdd):
    """Capacitor ratios, feedback factor, offset, time constant and slew rate from the amplify phases.

    Charge on the summing nodes holds from the moment the DAC connects, so at every instant of amplify
    Vout = r_in Vin - r_dac D Vref + Vx / beta + offset, with Vx the differential summing node. The
    fit runs over the waveform from FIT_DELAY on, so it needs no settled value. Earlier, one side of the OTA's
    input pair is nearly off and its gate capacitance no longer linear, which the fit must not see."""
    phases = amplify_phases(time, wave, vdd)
    if len(phases) < 3:
        raise RecordError(f"the MDAC run has {len(phases)} judged amplify phases, 3 are needed")
    distinct = {(round(phase["vin"], 3), phase["d"]) for phase in phases}
    if len(distinct) < 3:
        raise RecordError("the MDAC run needs three amplify phases of different input and D")
    vout = wave["outp"] - wave["outn"]
    vx = wave["sump"] - wave["sumn"]
    rows, targets = [], []
    for phase in phases:
        window = (time > phase["start"] + FIT_DELAY) & (time < phase["decision"] - 0.5e-9)
        count = int(window.sum())
        if count < 20:
            raise RecordError(f"the amplify phase at {phase['start'] * 1e9:.1f} ns holds only {count} points")
        rows.append(np.column_stack([np.full(count, phase["vin"]), np.full(count, -phase["d"] * phase["vref"]),
                                     vx[window], np.ones(count)]))
        targets.append(vout[window])
    solution, *_ = np.linalg.lstsq(np.vstack(rows), np.concatenate(targets), rcond=None)
    r_in, r_dac, inverse_beta, offset = solution
    if not 2 < r_in < 8 or not 0.5 < r_dac < 2 or not 1 < inverse_beta < 20:
        raise RecordError(f"MDAC fit out of range: r_in {r_in:.3f}, r_dac {r_dac:.3f}, 1/beta {inverse_beta:.3f}")

    # Time constant from the decay of the slope of the largest residue, which needs no settled value
    largest = max(phases, key=lambda phase: abs(np.interp(phase["decision"], time, vout)))
    grid = np.arange(largest["start"] + 0.5e-9, largest["decision"] - 1e-9, 0.25e-9)
    level = np.interp(grid, time, vout)
    slope = np.abs(np.diff(level)) / 0.25e-9
    middle = (grid[1:] + grid[:-1]) / 2
    linear = (middle > largest["start"] + FIT_DELAY) & (slope > 0.02 * slope.max())
    if linear.sum() < 8:
        raise RecordError("the largest residue settles too fast or too little for a time constant to be fitted")
    decay = np.polyfit(middle[linear], np.log(slope[linear]), 1)[0]
    if decay >= 0:
        raise RecordError("the largest residue does not settle in its amplify phase")
    tau = -1 / decay
    slew = float(np.max(np.abs(level[4:] - level[:-4])) / 1e-9)
    return {"r_in": float(r_in), "r_dac": float(r_dac), "beta": float(1 / inverse_beta), "offset": float(offset),
            "tau": float(tau), "slew": slew, "t_amplify": float(np.mean([p["decision"] - p["start"] for p in phases])),
            "vref": float(np.mean([p["vref"] for p in phases])),
            "checks": [[float(p["vin"]), int(p["d"]), float(np.interp(p["decision"], time, vout))] for p in phases]}


def mdac(c, folder):
    ngspice.run(mdac_deck(c), folder, "mdac")
    data = ngspice.read_columns(os.path.join(folder, "mdac.txt"), len(MDAC_COLUMNS))
    wave = {name: data[:, 1 + index] for index, name in enumerate(MDAC_COLUMNS)}
    return mdac_fit(data[:, 0], wave, c["vdd"])


# CAPACITOR UNITS

def caps_deck(c, units, mismatch):
    lines = [head("Joivane capacitor units, one mismatch draw each", c, mismatch), "vdrive top 0 dc 0 ac 1"]
    for unit in range(units):
        lines += [f"xunit{unit} top u{unit} sky130_fd_pr__cap_mim_m3_1 W={UNIT_SIZE} L={UNIT_SIZE} MF=1 m=1",
                  f"vunit{unit} u{unit} 0 0"]
    lines += [f"xflashcap top f0 sky130_fd_pr__cap_mim_m3_1 W={FLASH_CAP_SIZE} L={FLASH_CAP_SIZE} MF=1 m=1",
              "vflashcap f0 0 0", ".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for unit in range(units):
        lines += [f"let c{unit} = mag(i(vunit{unit})) / (2 * pi * 1e6)", f'echo "unit_{unit} = $&c{unit}"']
    lines += ["let cflash = mag(i(vflashcap)) / (2 * pi * 1e6)", 'echo "flash_cap = $&cflash"', ".endc", ".end", ""]
    return "\n".join(lines)


def caps(c, folder, units=CAP_UNITS, mismatch=True):
    """Mean and relative sigma of the MDAC unit, and the flash sampling capacitor."""
    units = units if mismatch else 1
    found = ngspice.measures(ngspice.run(caps_deck(c, units, mismatch), folder, "caps"))
    need(found, [f"unit_{unit}" for unit in range(units)] + ["flash_cap"], "capacitor")
    values = np.array([found[f"unit_{unit}"] for unit in range(units)])
    result = {"unit_cap": float(values.mean()), "flash_cap": found["flash_cap"]}
    if mismatch:
        if np.ptp(values) == 0:
            raise RecordError("every capacitor unit drew the same value, so mismatch is off in the capacitor run")
        result["cap_sigma"] = float(values.std(ddof=1) / values.mean())
    return result


# CLOCKS

# The flash clock rises at 2 ns into track, so the judged decision, late in the amplify phase from 34.5 ns, follows
# one whole period as in the comparator row's bench
FLASH_CLOCK = "vck clk_src 0 pulse(0 {vdd} 2n 0.5n 0.5n 31.5n 64n)"

CLOCK_LINES = """
rck clk_src clk 50
xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b cmp1 cmp2 vdd vss clockgen
cw_cmp2 cmp2 vss 0.4p
cw_phi1 phi1 vss 0.4p
cw_phi1b phi1b vss 0.45p
cw_phi2 phi2 vss 0.4p
cw_phi2b phi2b vss 0.45p
cw_phi1e phi1e vss 0.2p
cw_phi1eb phi1eb vss 0.1p
cw_cmp1 cmp1 vss 0.1p
"""

SUPPLY_LINES = """
vdd vdd 0 {vdd}
vss vss 0 0
vrp vrefp_src 0 {vrefp}
vrn vrefn_src 0 {vrefn}
vcms vcm_src 0 {vcm}
rrp vrefp_src vrefp 10
rrn vrefn_src vrefn 10
rcm vcm_src vcm 10
iib 0 ibias 10u
rib ibias 0 10meg
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* One minimum inverter of the standard-cell library, with 5 fF of routing
.subckt logic_load in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw in vss 5f
.ends logic_load
"""


def ladder_line(group):
    """A ladder of its own for each group, so the devices of one group load their taps as in the converter."""
    taps = " ".join(f"tap{tap}_{group}" for tap in range(1, 32))
    return f"xlad_{group} vrefp vrefn {taps} vss ladder"


def search_lines(names, window, stop, outputs, before=()):
    """Bisect every device's offset parameter at once, one transient per step, and print each trip offset.

    A trip at the edge of its window means the search failed there, so that device prints nothing."""
    lines = [".control", "set num_threads=1", "save " + " ".join(f"v({node})" for pair in outputs for node in pair),
             *before]
    lines += [f"set lo_{name} = {-window}\nset hi_{name} = {window}" for name in names]
    lines += [f"repeat {SEARCH_STEPS}"]
    for name in names:
        lines += [f"  let middle = ($lo_{name} + $hi_{name}) / 2", f'  set mid_{name} = "$&middle"',
                  f"  alterparam off_{name} = $mid_{name}"]
    lines += ["  reset", f"  tran 0.1n {stop}"]
    for name, (positive, negative) in zip(names, outputs):
        lines += [f"  let decision = v({positive})[length(v({positive})) - 1] - v({negative})[length(v({negative})) - 1]",
                  "  if decision gt 0", f"    set hi_{name} = $mid_{name}", "  else", f"    set lo_{name} = $mid_{name}", "  end"]
    lines += ["end"]
    edge = window * (1 - 2 ** -(SEARCH_STEPS - 1))
    for name in names:
        lines += [f"let trip = ($lo_{name} + $hi_{name}) / 2",
                  f"if ($lo_{name} gt {-edge}) * ($hi_{name} lt {edge})", f'  echo "trip_{name} = $&trip"', "end"]
    return lines


def threshold_lines(pairs):
    """Each device's threshold from its ladder's operating point, printed by name."""
    lines = ["op"]
    for name, (positive, negative) in pairs.items():
        lines += [f"let threshold = v({positive}) - v({negative})", f'echo "threshold_{name} = $&threshold"']
    return lines


# FLASH SLICE

FLASH_STOP = 70e-9
PHI2_AFTER = 30e-9        # the judged phi2 rise comes after this
CMP2_AFTER = 50e-9        # and the judged cmp2 rise after this

# Residue points after phi2 rises: fine while it slews and settles, coarse once it has settled
RESIDUE_TIMES = [0.25e-9 * step for step in range(1, 61)] + [1e-9 * step for step in range(16, 41)]


def settled(final, slew, tau, time):
    """The MDAC residue after time in amplify, by the model's own settling law."""
    return settle(final, SimpleNamespace(slew=slew, tau=tau, t_amplify=time))


def residue_source(name, node, sign, level, slew, tau):
    """A residue at vcm in track that rises from zero when phi2 rises, by the MDAC run's slew rate and time constant.

    phi2_at is set in the deck from its own phi2, and the target is the slice's nominal level plus its searched offset."""
    target = f"({level} + off_{name})"
    points = ["0 {vcm}", "{phi2_at} {vcm}"]
    points += [f"{{phi2_at + {time:.4e}}} {{vcm {sign} residue_at({target}, {time:.4e})/2}}" for time in RESIDUE_TIMES]
    return f"v{node}_{name} src_{node}_{name} 0 pwl({' '.join(points)})"


def flash_deck(c, mismatch, mdac_found, seed=None):
    """The slices of FLASH_SLICES, each on its own taps and residue, which moves in amplify as the MDAC's does.

    Slices i and 32 - i take the same two taps, so each such pair has a ladder of its own, as the converter loads
    every tap with two slices. The judged decision is the second of the run, after a whole track phase, as in steady
    operation."""
    title, rest = head("Joivane flash slices, trip points at the residue", c, mismatch).split("\n", 1)

    # A seed of its own per run, so that the runs draw separate samples of the slices. ngspice keeps the first seed
    # it reads, so this one goes ahead of the header's.
    seeded = [f".option seed={seed}"] if seed is not None else []
    slew, tau = mdac_found["slew"], mdac_found["tau"]
    lines = [title, *seeded, rest, ".option klu", SUPPLY_LINES, FLASH_CLOCK, CLOCK_LINES,
             "* MDAC SETTLING", f".param slew = {slew:.6e} tau = {tau:.6e} knee = {slew * tau:.6e}",
             f".param phi2_at = {PHI2_AFTER + 5e-9:.4e}",
             ".func slewing(final) {max(abs(final) - knee, 0) / slew}",
             ".func residue_at(final, time) {sgn(final) * (time < slewing(final) ? slew * time : "
             "abs(final) - min(knee, abs(final)) * exp(-(time - slewing(final)) / tau))}"]
    names, outputs, taps_of = [], [], {}
    for index in FLASH_SLICES:
        name, group = f"f{index}", min(index, 32 - index)
        level = f"{index - 16}/16*(vrefp - vrefn)"
        taps = (f"tap{index}_{group}", f"tap{32 - index}_{group}")
        if index == group:
            lines.append(ladder_line(group))

        # The source stands for the loaded MDAC output, whose settling it already holds, so it drives the line through
        # 100 ohm rather than an impedance that would add its own lag
        lines += [f".param off_{name} = 0",
                  residue_source(name, "p", "+", level, slew, tau), residue_source(name, "n", "-", level, slew, tau),
                  f"rp_{name} src_p_{name} res_p_{name} 100", f"rn_{name} src_n_{name} res_n_{name} 100",
                  f"cwp_{name} res_p_{name} vss 0.5p", f"cwn_{name} res_n_{name} vss 0.5p",
                  f"xin_{name} res_p_{name} res_n_{name} {taps[0]} {taps[1]} pre_p_{name} pre_n_{name} phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input",
                  f"xcmp_{name} pre_p_{name} pre_n_{name} pre_n_{name} pre_p_{name} cmp2 out_p_{name} out_n_{name} vdd vss comparator",
                  f"xlp_{name} out_p_{name} vdd vss logic_load", f"xln_{name} out_n_{name} vdd vss logic_load"]
        names.append(name)
        outputs.append((f"out_p_{name}", f"out_n_{name}"))
        taps_of[name] = taps

    # TIMING OF THE JUDGED PERIOD
    half = c["vdd"] / 2
    timing = ["save v(phi2) v(cmp2)", f"tran 0.1n {FLASH_STOP:.4e}",
              f"meas tran phi2_at when v(phi2)={half:g} rise=1 from={PHI2_AFTER:.4e}",
              f"meas tran cmp2_at when v(cmp2)={half:g} rise=1 from={CMP2_AFTER:.4e}",
              'echo "phi2_at = $&phi2_at"', 'echo "cmp2_at = $&cmp2_at"', 'set phi2_found = "$&phi2_at"',
              "alterparam phi2_at = $phi2_found", "destroy all"]
    lines += search_lines(names, FLASH_WINDOW, f"{FLASH_STOP:.4e}", outputs, timing) + threshold_lines(taps_of)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def trips(found, names, run):
    """Each device's trip point against its own ladder threshold, from the nominal level plus the searched offset."""
    need(found, [f"trip_{name}" for name in names] + [f"threshold_{name}" for name in names], run)
    return np.array([found[f"trip_{name}"] for name in names]), np.array([found[f"threshold_{name}"] for name in names])


def flash_run(c, folder, mdac_found, mismatch, seed, name):
    """The trip shift of each slice of FLASH_SLICES in one run, and the run's phi2 rise to cmp2 rise."""
    names = [f"f{index}" for index in FLASH_SLICES]
    found = ngspice.measures(ngspice.run(flash_deck(c, mismatch, mdac_found, seed), folder, name))
    searched, threshold = trips(found, names, name)
    need(found, ["phi2_at", "cmp2_at"], name)
    window = found["cmp2_at"] - found["phi2_at"]
    if not 20e-9 < window < 32e-9:
        raise RecordError(f"the {name} run's cmp2 rises {window * 1e9:.2f} ns after phi2, not late in amplify")
    level = (np.array(FLASH_SLICES) - 16) / 16 * (c["vrefp"] - c["vrefn"])
    return settled(level + searched, mdac_found["slew"], mdac_found["tau"], window) - threshold, window


def flash(c, folder, mdac_found, mismatch=True, runs=FLASH_RUNS):
    """The trip shift of each slice of FLASH_SLICES against its ladder threshold, and the spread about it.

    Each trip point is the residue at the slice's own cmp2 rise, when the latch decides, and not the level that the
    residue would settle to. The shifts come from a run without mismatch. With mismatch the slices are drawn in
    several more runs of their own seed, because one deck of many slices costs far more than several small ones, and
    the spread is taken about each slice's own mean."""
    if mismatch and runs < 2:
        raise ValueError("the flash mismatch run needs at least two draws of each slice")
    shifts, window = flash_run(c, folder, mdac_found, False, None, "flash")
    result = {"flash_measured": [float(value) for value in shifts], "flash_window": float(window)}
    if mismatch:
        drawn = np.array([flash_run(c, folder, mdac_found, True, run + 1, f"flash{run + 1}")[0] for run in range(runs)])
        spread = drawn - drawn.mean(axis=0)
        result["flash_sigma"] = float(math.sqrt((spread ** 2).sum() / (spread.size - len(FLASH_SLICES))))
        result["flash_draw_mean"] = [float(value) for value in drawn.mean(axis=0)]
    return result


def flash_shifts(measured):
    """The trip shift of every slice 1 to 31, interpolated between the measured slices by their thresholds."""
    return [float(value) for value in np.interp(np.arange(1, 32), FLASH_SLICES, measured)]


# STAGE-1 COMPARATORS

STAGE1_FIGURES = ["offset_mv", "offset_t2_mv", "offset_t4_mv"]    # t0, t2 and t4, as the bench prints


def stage1_deck(c, mismatch, seed=None):
    """The comparator_stage1 bench's own deck under this corner's models and cells.

    A seed of its own per run goes ahead of the header's, because ngspice keeps the first seed it reads."""
    title, body = (Path(ROOT) / STAGE1_BENCH).read_text().split("\n", 1)
    models = head(title, c, mismatch).split("\n", 1)[1]
    seeded = f".option seed={seed}\n" if seed is not None else ""
    return f"{title}\n{seeded}{models}{body}"


def stage1_run(c, folder, mismatch, seed, name):
    """The offsets of t0, t2 and t4 in one run against their tap differences, V at the input."""
    found = need(ngspice.measures(ngspice.run(stage1_deck(c, mismatch, seed), folder, name)), STAGE1_FIGURES, name)
    return np.array([found[figure] for figure in STAGE1_FIGURES]) / 1e3


def stage1(c, folder, mismatch=True, runs=STAGE1_RUNS):
    """Offsets of the stage-1 comparators from the comparator_stage1 bench: each threshold's from a run without
    mismatch, and the spread of several seeded runs about each comparator's own mean.

    The bench searches t0, t2 and t4, and t5, t3 and t1 are their mirror images, with the input and the taps swapped,
    so their systematic offsets are the same with the sign turned."""
    if mismatch and runs < 2:
        raise ValueError("the stage-1 mismatch run needs at least two draws of each comparator")
    t0, t2, t4 = stage1_run(c, folder, False, None, "stage1")
    result = {"stage1_offsets": [float(value) for value in (t0, -t4, t2, -t2, t4, -t0)]}
    if mismatch:
        drawn = np.array([stage1_run(c, folder, True, run + 1, f"stage1_{run + 1}") for run in range(runs)])
        spread = drawn - drawn.mean(axis=0)
        result["stage1_sigma"] = float(math.sqrt((spread ** 2).sum() / (spread.size - len(STAGE1_FIGURES))))
        result["stage1_draw_mean"] = [float(value) for value in drawn.mean(axis=0)]
    return result


# FLASH NOISE

def flash_noise_deck(c):
    """One slice held in amplify at mid-scale. The top plates float in amplify, so 1 GOhm to vcm sets their DC;
    its corner lies near 3 kHz, under the 1 MHz where gain and noise are taken."""
    return head("Joivane flash slice noise in amplify", c, False) + """
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
iib 0 ibias 10u
rib ibias 0 10meg
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vrp resp_src vcm dc 0 ac 0.5
vrn resn_src vcm dc 0 ac -0.5
rrp resp_src resp 2k
rrn resn_src resn 2k
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi1e phi1e 0 0
vphi1eb phi1eb 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0
xin resp resn vcm vcm prep pren phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd 0 flash_input
xcmp prep pren pren prep 0 outp outn vdd 0 comparator
rtop_p xin.topp vcm 1G
rtop_n xin.topn vcm 1G
.control
set num_threads=1
op
ac dec 10 100k 10meg
let attenuation = mag((v(xin.topp) - v(xin.topn)) / (v(resp) - v(resn)))
let preamp = mag((v(prep) - v(pren)) / (v(xin.topp) - v(xin.topn)))
meas ac flash_attenuation find attenuation at=1meg
meas ac flash_preamp_gain find preamp at=1meg
noise v(prep,pren) vrp dec 20 1meg 10g
setplot noise2
let total = onoise_total
echo "flash_output_noise = $&total"
.endc
.end
"""


def flash_noise(c, folder, flash_cap):
    """Residue-referred noise of a slice: the preamplifier over its bandwidth, and the top plates' sampled kT/C."""
    found = need(ngspice.measures(ngspice.run(flash_noise_deck(c), folder, "flash_noise")),
                 ["flash_attenuation", "flash_preamp_gain", "flash_output_noise"], "flash noise")
    attenuation, gain = found["flash_attenuation"], found["flash_preamp_gain"]
    if not 0.1 < attenuation < 1 or gain < 1:
        raise RecordError(f"flash noise run: attenuation {attenuation:.3f} and preamplifier gain {gain:.3f} are not credible")
    thermal = BOLTZMANN * (273.15 + c["temp"])
    preamp = found["flash_output_noise"] / (attenuation * gain)
    sampled = math.sqrt(2 * thermal / (flash_cap * attenuation))
    return {"flash_noise": math.hypot(preamp, sampled), "flash_attenuation": attenuation, "flash_preamp_gain": gain}


# EVERY BLOCK

def extract(c, folder, mismatch=True):
    """The model's parameters from this corner's block runs, and what each run found.

    Without mismatch the runs take one device of each kind and the random terms are zero, for a comparison with
    the transistor conversion, which has no mismatch either."""
    found = {"ota": ota(c, folder), "mdac": mdac(c, folder), "caps": caps(c, folder, mismatch=mismatch)}
    found["flash"] = flash(c, folder, found["mdac"], mismatch)
    found["stage1"] = stage1(c, folder, mismatch)
    found["flash_noise"] = flash_noise(c, folder, found["caps"]["flash_cap"])
    mdac_found = found["mdac"]
    values = {name: mdac_found[name] for name in ("vref", "beta", "r_in", "r_dac", "offset", "tau", "slew", "t_amplify")}
    values |= {"a0": found["ota"]["a0"], "flash_shifts": flash_shifts(found["flash"]["flash_measured"]),
               "stage1_offsets": found["stage1"]["stage1_offsets"],
               "cap_sigma": found["caps"].get("cap_sigma", 0.0), "stage1_sigma": found["stage1"].get("stage1_sigma", 0.0),
               "flash_sigma": found["flash"].get("flash_sigma", 0.0), "flash_noise": found["flash_noise"]["flash_noise"],
               "stage1_noise": found["flash_noise"]["flash_noise"]}
    values["input_noise"] = input_noise(found["caps"]["unit_cap"], found["ota"]["ota_density"], values["tau"],
                                        values["beta"], c["temp"])
    parameters = Parameters.from_dict(values)
    with open(os.path.join(folder, "parameters.json"), "w") as handle:
        json.dump({"corner": c["name"], "mismatch": mismatch, "parameters": parameters.as_dict(), "runs": found},
                  handle, indent=1)
    return parameters, found
