import argparse
import itertools
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HOLD_TIME = 1e-9
GRID_STEP = 1e-11           # resampling step for the held figure, a hundredth of the hold time
KIT_DEVICE = "sky130_fd_pr__"
GROUND = {"0", "gnd"}
MOS_TERMINALS = ("d", "g", "s", "b")
PAIR_CHUNK = 256


class StressError(RuntimeError):
    """The deck or the raw file can't be read, or they don't fit together."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    nodes: tuple

    def terminals(self):
        if len(self.nodes) == 4 and "fet" in self.kind:
            return MOS_TERMINALS
        return tuple(f"t{index + 1}" for index in range(len(self.nodes)))


# NETLIST

def _logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case, outside .control blocks."""
    lines = []
    control = False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s\$\s|\s*;", line)[0].strip()
        lower = line.lower()
        if lower.startswith(".control"):
            control = True
            continue
        if lower.startswith(".endc"):
            control = False
            continue
        if control:
            continue
        if lower.startswith("+"):
            if not lines:
                raise StressError("a continuation line opens the deck")
            lines[-1] += " " + lower[1:].strip()
        else:
            lines.append(lower)
    return lines


def _words(line):
    """Split on blanks, keeping quoted and braced expressions whole and 'name = value' as one word."""
    line = re.sub(r"\s*=\s*", "=", line)
    words, current, depth, quote = [], "", 0, False
    for char in line:
        if char == "'":
            quote = not quote
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        if char.isspace() and not quote and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if current:
        words.append(current)
    return words


def _is_kit_file(path):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = str(path)
    return "libs.tech" in text or "libs.ref" in text or text.startswith(root + "/")


def read_deck(path, seen=None):
    """Logical lines of a deck and of every file it includes, except the kit's model files."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except OSError as error:
        raise StressError(f"{path}: {error.strerror}") from None
    lines = []
    for line in _logical_lines(text):
        if line.startswith((".include", ".inc ")):
            target = line.split(None, 1)[1].strip().strip("'\"")
            target = Path(os.path.expandvars(target))
            if not target.is_absolute():
                target = path.parent / target
            if not _is_kit_file(target):
                lines += read_deck(target, seen)
        elif line.startswith(".lib"):
            continue
        else:
            lines.append(line)
    return lines


def _split_subcircuits(lines):
    subcircuits, top, globals_ = {}, [], set(GROUND)
    current = None
    for line in lines:
        words = _words(line)
        if words[0] == ".subckt":
            if current is not None:
                raise StressError(f"nested .subckt {words[1]} inside {current[0]}")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise StressError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif words[0] == ".global":
            globals_.update(words[1:])
        elif current is not None:
            current[2].append(words)
        else:
            top.append(words)
    if current is not None:
        raise StressError(f".subckt {current[0]} has no .ends")
    return subcircuits, top, globals_


def _instance(words):
    """Nodes and subcircuit name of an X line."""
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise StressError(f"instance {words[0]} names no subcircuit")
    return plain[:-1], plain[-1]


def flatten(lines):
    """Every kit device of the deck, with its nodes named as ngspice names them in a raw file."""
    subcircuits, top, globals_ = _split_subcircuits(lines)
    devices = []

    def expand(body, prefix, mapping):
        def node(name):
            if name in globals_:
                return "0" if name in GROUND else name
            return mapping.get(name, prefix + name)

        for words in body:
            first = words[0]
            if first[0] == "x":
                nodes, kind = _instance(words)
                path = prefix + first
                if kind.startswith(KIT_DEVICE):
                    devices.append(Device(path, kind, tuple(node(name) for name in nodes)))
                    continue
                if kind not in subcircuits:
                    raise StressError(f"instance {path} of {kind}, which the deck doesn't define")
                ports, inner = subcircuits[kind]
                if len(ports) != len(nodes):
                    raise StressError(f"instance {path} has {len(nodes)} nodes, {kind} has {len(ports)} ports")
                expand(inner, path + ".", {port: node(name) for port, name in zip(ports, nodes)})
            elif first[0] == "m":
                nodes = [word for word in words[1:] if "=" not in word][:4]
                devices.append(Device(prefix + first, "mos", tuple(node(name) for name in nodes)))

    expand(top, "", {})
    return devices


# RAW FILE

def read_raw(path):
    """Time and node voltages of a transient raw file, binary or ascii, by lower-case node name."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise StressError(f"{path}: {error.strerror}") from None
    marker = re.search(rb"\n(Binary|Values):\s*\n", data)
    if not marker:
        raise StressError(f"{path}: no Binary or Values section")
    header = data[:marker.start()].decode(errors="replace")
    found = {key: re.search(rf"(?m)^{key}:\s*(\d+)", header) for key in ("No. Variables", "No. Points")}
    if not all(found.values()):
        raise StressError(f"{path}: no variable or point count in the header")
    count, points = int(found["No. Variables"][1]), int(found["No. Points"][1])
    if re.search(r"(?m)^Flags:.*complex", header):
        raise StressError(f"{path}: complex data, not a transient")
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", re.split(r"(?m)^Variables:", header, maxsplit=1)[-1])
    if len(names) != count:
        raise StressError(f"{path}: {len(names)} variable names for {count} variables")
    body = data[marker.end():]
    if marker[1] == b"Binary":
        if len(body) < 8 * count * points:
            raise StressError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
        values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    else:
        numbers = re.findall(rb"[-+0-9.eE]+(?:,[-+0-9.eE]+)?", body)
        numbers = [word for index, word in enumerate(numbers) if index % (count + 1) != 0]
        if len(numbers) != count * points:
            raise StressError(f"{path}: {len(numbers)} values for {points} points of {count} variables")
        values = np.array([float(word) for word in numbers]).reshape(points, count)
    if names[0].lower() != "time":
        raise StressError(f"{path}: the first variable is {names[0]}, not time")
    time = values[:, 0].copy()
    nodes = {}
    for index, name in enumerate(names[1:], 1):
        match = re.fullmatch(r"v\((.+)\)", name.lower())
        if match:
            nodes[match[1]] = values[:, index]
        elif "(" not in name:
            nodes[name.lower()] = values[:, index]
    return time, nodes


# FIGURES

def _sliding_minimum(rows, width):
    """Minimum of each row over every window of width samples (van Herk and Gil-Werman)."""
    count = rows.shape[1]
    if count < width:
        return np.empty((rows.shape[0], 0))
    blocks = -(-count // width)
    padded = np.full((rows.shape[0], blocks * width), np.inf)
    padded[:, :count] = rows
    shaped = padded.reshape(rows.shape[0], blocks, width)
    forward = np.minimum.accumulate(shaped, axis=2).reshape(rows.shape[0], -1)
    backward = np.minimum.accumulate(shaped[:, :, ::-1], axis=2)[:, :, ::-1].reshape(rows.shape[0], -1)
    return np.minimum(backward[:, :count - width + 1], forward[:, width - 1:count])


@dataclass
class Pair:
    device: Device
    first: int
    second: int

    def label(self):
        terminals = self.device.terminals()
        return f"{self.device.name} ({terminals[self.first]}-{terminals[self.second]})"


def scan(devices, time, nodes, start=0.0, stop=None, hold=HOLD_TIME, step=GRID_STEP):
    """Peak and held voltage over every terminal pair of every device, with the worst pairs of each.

    Returns (peak_v, held_v, worst_peaks, worst_helds); the worst lists hold (volts, time, label)."""
    if not devices:
        raise StressError("no kit device to scan")
    stop = time[-1] if stop is None else stop
    window = (time >= start) & (time <= stop)
    if window.sum() < 2 or stop - start < hold:
        raise StressError(f"the raw file holds no {hold * 1e9:g} ns between {start:g} and {stop:g} s")
    time = time[window]

    missing = sorted({name for device in devices for name in device.nodes if name not in GROUND and name not in nodes})
    if missing:
        raise StressError(f"{len(missing)} device nodes are not in the raw file, first {missing[0]}")
    names = sorted({name for device in devices for name in device.nodes})
    index = {name: position for position, name in enumerate(names)}
    waves = np.array([np.zeros(time.size) if name in GROUND else nodes[name][window] for name in names])

    # one entry per node pair, kept with the first device that has it
    pairs = {}
    for device in devices:
        for first, second in itertools.combinations(range(len(device.nodes)), 2):
            a, b = index[device.nodes[first]], index[device.nodes[second]]
            if a != b:
                pairs.setdefault((min(a, b), max(a, b)), Pair(device, first, second))
    if not pairs:
        return 0.0, 0.0, [], []
    keys = list(pairs)
    left = np.array([key[0] for key in keys])
    right = np.array([key[1] for key in keys])

    peaks = np.empty(len(keys))
    peak_times = np.empty(len(keys))
    for begin in range(0, len(keys), PAIR_CHUNK):
        part = np.abs(waves[left[begin:begin + PAIR_CHUNK]] - waves[right[begin:begin + PAIR_CHUNK]])
        peaks[begin:begin + PAIR_CHUNK] = part.max(axis=1)
        peak_times[begin:begin + PAIR_CHUNK] = time[part.argmax(axis=1)]

    # held: only pairs whose peak can beat the best held value so far
    grid = np.arange(time[0], time[-1] + step / 2, step)
    width = int(round(hold / step)) + 1
    order = np.argsort(-peaks)
    helds = {}
    best = -np.inf
    for begin in range(0, len(order), PAIR_CHUNK):
        chosen = order[begin:begin + PAIR_CHUNK]
        if peaks[chosen[0]] <= best:
            break
        rows = np.array([np.interp(grid, time, np.abs(waves[left[k]] - waves[right[k]])) for k in chosen])
        minimum = _sliding_minimum(rows, width)
        for row, k in enumerate(chosen):
            at = int(minimum[row].argmax())
            helds[k] = (float(minimum[row, at]), float(grid[at]))
        best = max(best, max(value for value, _ in helds.values()))

    def worst(values, count=5):
        seen, found = set(), []
        for k, (volts, at) in sorted(values.items(), key=lambda item: -item[1][0]):
            if pairs[keys[k]].device.name in seen:
                continue
            seen.add(pairs[keys[k]].device.name)
            found.append((volts, at, pairs[keys[k]].label()))
            if len(found) == count:
                break
        return found

    peak_values = {k: (float(peaks[k]), float(peak_times[k])) for k in order[:PAIR_CHUNK]}
    return float(peaks.max()), float(best), worst(peak_values), worst(helds)


def block_of(name, depth):
    """The instance path of a device cut to depth levels, with the index of a repeated instance made a wildcard."""
    path = name.split(".")[:-1][:depth]
    if not path:
        return "(top)"
    path[-1] = re.sub(r"\d+$", "*", path[-1])
    return ".".join(path)


def report(deck, raw, start=0.0, stop=None, within=None, depth=None):
    devices = flatten(read_deck(deck))
    if within:
        prefix = within.lower().rstrip(".") + "."
        devices = [device for device in devices if device.name.startswith(prefix)]
        if not devices:
            raise StressError(f"no kit device under {within}")
    time, nodes = read_raw(raw)
    peak, held, worst_peaks, worst_helds = scan(devices, time, nodes, start, stop)
    lines = [f"devices_scanned = {len(devices)}", f"peak_v = {peak:.4f}", f"held_v = {held:.4f}"]
    lines += [f"  worst peak: {volts:.4f} V at {at * 1e9:.2f} ns, {label}" for volts, at, label in worst_peaks]
    lines += [f"  worst held: {volts:.4f} V for 1 ns from {at * 1e9:.2f} ns, {label}" for volts, at, label in worst_helds]
    if depth:
        blocks = {}
        for device in devices:
            blocks.setdefault(block_of(device.name, depth), []).append(device)
        for block, members in sorted(blocks.items()):
            block_peak, block_held, peaks, helds = scan(members, time, nodes, start, stop)
            lines.append(f"  block {block}: {len(members)} devices, peak {block_peak:.4f} V ({peaks[0][2]} at "
                         f"{peaks[0][1] * 1e9:.2f} ns), held {block_held:.4f} V ({helds[0][2]} from {helds[0][1] * 1e9:.2f} ns)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m joivane.stress", description="Voltage across the terminals of every kit device of a deck, from an ngspice raw file.")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--deck", default=folder / "run.sp", type=Path, help="deck as it ran (default: run.sp of the run)")
    parser.add_argument("--raw", default=folder / "stress.raw", type=Path, help="raw file that the deck wrote")
    parser.add_argument("--from", dest="start", default=0.0, type=float, help="start of the scan, s")
    parser.add_argument("--to", dest="stop", default=None, type=float, help="end of the scan, s")
    parser.add_argument("--within", help="scan only the devices under this instance, for example xdut")
    parser.add_argument("--blocks", type=int, help="also give the worst of each block, instance paths cut to this depth")
    arguments = parser.parse_args(argv)
    try:
        print(report(arguments.deck, arguments.raw, arguments.start, arguments.stop, arguments.within, arguments.blocks))
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
