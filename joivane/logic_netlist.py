import json
import re
import sys
from pathlib import Path

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def kit_ports(path):
    # Yosys writes instance pins by name, and the kit's subcircuits list their ports in their own order,
    # so each instance line follows the order of its cell's .subckt line.
    return {name: ports.split() for name, ports in re.findall(r"(?m)^\.subckt (sky130_fd_sc_hd__\w+) (.*)$", Path(path).read_text())}


def net_names(module):
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int):
                names.setdefault(bit, f"{name}_{index}" if len(net["bits"]) > 1 else name)
    return {bit: re.sub(r"[^\w]", "_", name) for bit, name in names.items()}


def netlist(synthesised, cells_spice, top="joivane_logic"):
    module = json.loads(Path(synthesised).read_text())["modules"][top]
    ports, names, lines = kit_ports(cells_spice), net_names(module), []
    for bit in (0, 1):
        names[str(bit)] = "vss" if bit == 0 else "vdd"
    pins = [f"{name}_{index}" if len(port["bits"]) > 1 else name
            for name, port in module["ports"].items() for index in range(len(port["bits"]))]
    lines.append(f".subckt {top}_cells {' '.join(pins)} vdd vss")
    for number, (name, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        if kind not in ports:
            raise SystemExit(f"logic_netlist: {kind} is not a subcircuit of {cells_spice}")
        nodes = []
        for port in ports[kind]:
            if port in SUPPLY:
                nodes.append(SUPPLY[port])
            elif port in cell["connections"]:
                (bit,) = cell["connections"][port]
                nodes.append(names[bit])
            else:
                raise SystemExit(f"logic_netlist: {name} ({kind}) leaves {port} unconnected")
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}_cells")
    return "\n".join(["* Written by joivane/logic_netlist.py from the Yosys netlist; do not edit", *lines, ""])


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 -m joivane.logic_netlist SYNTHESISED.json CELLS.spice OUT.spice")
    Path(sys.argv[3]).write_text(netlist(sys.argv[1], sys.argv[2]))
