import argparse
import sys
from pathlib import Path

import numpy as np

from joivane import ngspice
from joivane.conversion import AMPLITUDE_DBFS, FULL_SCALE, PERIOD, Progress, corner, transient_counts
from joivane.blocks import CORE_SOURCES
from joivane.measure import RecordError
from joivane.transfer import points_of

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/stage1.spice", "spice/flash_slice.spice", "spice/flash.spice", "spice/joivane.spice"]
SETTLING_PERIODS = 2
SAMPLES = 16
TONE_BIN = 3

# Block of each leaf instance, by the subcircuit that holds it and the cell it is
BLOCKS = {
    ("joivane_core", "clockgen"): "clockgen",
    ("joivane_core", "ladder"): "ladder",
    ("stage1", "bootstrap"): "bootstrap",
    ("stage1", "mdac_core"): "mdac_core",
    ("stage1", "comparator"): "stage1_comparators",
    ("stage1", "dac_driver"): "dac_driver",
    ("flash_slice", "flash_input"): "flash_input",
    ("flash_slice", "comparator"): "flash_comparators",
}
PINS = ["vdd", "vrefp", "vrefn", "vcm"]
SUPPLY_NAMES = {"vdd", "vdda"}


def joined(text):
    """SPICE lines with their continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def cell_of(words):
    """The subcircuit that an instance line calls: its last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise RecordError(f"instance '{' '.join(words)}' names no subcircuit")
    return names[-1], len(names) - 1


def split_supplies(text):
    """The subcircuits of text with each tracked instance's supply and reference pins on a net of its own block.

    Returns the rewritten text and, for every block, the pins that were moved. A tracked block that is never
    found fails, so a renamed instance or cell can't drop out of the split unseen."""
    out, moved, parent = [], {}, None
    for line in joined(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            parent = words[1]
        elif keyword == ".ends":
            parent = None
        elif keyword.startswith("x") and parent is not None:
            cell, count = cell_of(words)
            block = BLOCKS.get((parent, cell))
            if block:
                for index in range(1, count + 1):
                    pin = "vdd" if words[index] in SUPPLY_NAMES else words[index]
                    if pin in PINS:
                        words[index] = f"{pin}_{block}"
                        moved.setdefault(block, set()).add(pin)
                line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n", moved


def split_levels(folder):
    """Write the rewritten levels into folder and return their paths and the moved pins of every block."""
    moved, paths = {}, []
    for level in LEVELS:
        text, found = split_supplies((ROOT / level).read_text())
        for block, pins in found.items():
            moved.setdefault(block, set()).update(pins)
        path = Path(folder) / f"split_{Path(level).name}"
        path.write_text(text)
        paths.append(path)
    missing = sorted(set(BLOCKS.values()) - set(moved))
    if missing:
        raise RecordError(f"no instance of {', '.join(missing)} was found in {', '.join(LEVELS)}")
    return paths, {block: sorted(pins, key=PINS.index) for block, pins in moved.items()}


def held_inputs(samples=SAMPLES, tone_bin=TONE_BIN):
    amplitude = FULL_SCALE * 10 ** (AMPLITUDE_DBFS / 20)
    index = np.arange(-SETTLING_PERIODS, samples)
    return amplitude * np.sin(2 * np.pi * tone_bin * index / samples + 0.3)


def pin_source(pin):
    return "vdda" if pin == "vdd" else pin


def deck(values, c, levels, moved):
    stop = (len(values) + 1) * PERIOD
    first, last = SETTLING_PERIODS * PERIOD, len(values) * PERIOD
    nets = [f"{pin}_{block}" for block, pins in moved.items() for pin in pins]
    sensors = "\n".join(f"vsense_{net} {pin_source(net.split('_')[0])} {net} 0" for net in nets)
    powers = "\n".join(f"let p_{net} = v({pin_source(net.split('_')[0])}) * i(vsense_{net})\n"
                       f"meas tran power_{net} avg p_{net} from={first:.4e} to={last:.4e}" for net in nets)
    logic_loads = "\n".join([f"cw_t{bit} t{bit} 0 10f" for bit in range(6)] + [f"cw_d{bit} d{bit} 0 5f" for bit in range(1, 32)])
    flash_bits = " ".join(f"d{bit}" for bit in range(1, 32))
    includes = "\n".join(f".include {path.name}" for path in levels)
    saved = " ".join(f"i(vsense_{net})" for net in nets)
    return f"""Joivane power of each block
.include {c['header']}
.include {c['netlist']}
{includes}
.global {' '.join(nets)}
.option klu method=gear

* SUPPLIES AND REFERENCES
{CORE_SOURCES}
* AMMETERS
* The copies of the levels put each block's pins on global nets of their own, so the product netlists keep theirs
{sensors}

* HELD INPUT
vsrc_inp src_inp 0 pwl({points_of(values, c['vcm'], 1)})
vsrc_inn src_inn 0 pwl({points_of(values, c['vcm'], -1)})
rinp src_inp vinp 100
rinn src_inn vinn 100

xadc vinp vinn vrefp vrefn vcm ibias clk t0 t1 t2 t3 t4 t5 {flash_bits} vdda 0 joivane_core
{logic_loads}

.save v(vdda) v(vrefp) v(vrefn) v(vcm) v(ibias) i(vvdda) i(vsrc_vrefp) i(vsrc_vrefn) i(vsrc_vcm) {saved}
.tran 0.5n {stop:.4e} 0 2n
.control
set num_threads=1
run
rusage tranpoints traniter
{powers}
let p_vdda = -v(vdda) * i(vvdda)
let p_vrefp = -v(vrefp) * i(vsrc_vrefp)
let p_vrefn = -v(vrefn) * i(vsrc_vrefn)
let p_vcm = -v(vcm) * i(vsrc_vcm)
let p_ibias = v(ibias) * 10u
meas tran power_vdda avg p_vdda from={first:.4e} to={last:.4e}
meas tran power_vrefp avg p_vrefp from={first:.4e} to={last:.4e}
meas tran power_vrefn avg p_vrefn from={first:.4e} to={last:.4e}
meas tran power_vcm avg p_vcm from={first:.4e} to={last:.4e}
meas tran power_ibias avg p_ibias from={first:.4e} to={last:.4e}
.endc
.end
"""


def tally(found, moved):
    """Power of each block, in W, and the part of each pin's power that no block drew (decoupling, wire loads)."""
    blocks = {}
    for block, pins in moved.items():
        names = [f"power_{pin}_{block}" for pin in pins]
        absent = [name for name in names if name not in found]
        if absent:
            raise RecordError(f"ngspice printed no {', '.join(absent)}")
        blocks[block] = sum(found[name] for name in names)
    rest = {}
    for pin in PINS:
        source = "power_vdda" if pin == "vdd" else f"power_{pin}"
        if source not in found:
            raise RecordError(f"ngspice printed no {source}")
        rest[pin] = found[source] - sum(found[f"power_{pin}_{block}"] for block, pins in moved.items() if pin in pins)
    return blocks, rest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m joivane.block_power")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    arguments = parser.parse_args(argv)
    if arguments.samples < 4:
        parser.error("--samples must be at least 4")

    c = corner()
    levels, moved = split_levels(c["folder"])
    values = held_inputs(arguments.samples)
    periods = len(values) + 1
    text = ngspice.run(deck(values, c, levels, moved), c["folder"], "block_power", Progress("block_power", periods))
    found = ngspice.measures(text)
    blocks, rest = tally(found, moved)
    for block, power in blocks.items():
        print(f"{block}_mw = {power * 1e3:.4f}")
    print(f"ibias_mw = {found['power_ibias'] * 1e3:.4f}")
    print(f"unassigned_mw = {sum(rest.values()) * 1e3:.4f}")
    pins = sum(found[f"power_{name}"] for name in ("vdda", "vrefp", "vrefn", "vcm", "ibias"))
    print(f"power_analog_mw = {pins * 1e3:.4f}")
    print(f"note: averaged over {arguments.samples} periods of a -1 dBFS tone at bin {TONE_BIN}, after {SETTLING_PERIODS}; "
          f"{periods} periods, {transient_counts(text)['timepoints']} timepoints")
    print("note: the correction logic is not in this deck; the conversion bench gives its power")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, ngspice.SimulationError) as error:
        print(f"block_power: {error}", file=sys.stderr)
        sys.exit(1)
