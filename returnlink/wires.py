# Wire capacitance between the macro's blocks

import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def capacitance(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match or match.group(2)[:1].lower() not in SCALE:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)[:1].lower()]


def subcircuits(path):
    # Read every subcircuit's ports and element lines, continuations joined
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    cells, name = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            cells[name][1].append(words)
    return cells


def node_capacitance(path):
    # Sum every capacitor on each node of one flat extracted cell
    cells = subcircuits(path)
    if len(cells) != 1:
        raise ValueError(f"{path} holds {len(cells)} subcircuits, not one flat cell")
    ports, elements = next(iter(cells.values()))
    total = defaultdict(float)
    for words in elements:
        if words[0][0].upper() == "C":
            value = capacitance(words[3])
            total[words[1]] += value
            total[words[2]] += value
    return ports, total


def leaf_ports(top, cell="mixer", prefix="", nets=None):
    # Map each flat net of the macro to the leaf ports on it
    cells = subcircuits(top)
    ports, elements = cells[cell]
    nets = nets or {port: port for port in ports}
    found = defaultdict(list)
    for words in elements:
        if words[0][0].lower() != "x":
            continue
        child, connected = words[-1], words[1:-1]
        flat = [nets.get(net, prefix + net) for net in connected]
        if child in cells:
            inner = dict(zip(cells[child][0], flat))
            for net, leaves in leaf_ports(top, child, prefix + words[0] + "_", inner).items():
                found[net] += leaves
        else:
            for index, net in enumerate(flat):
                found[net].append((child, index))
    return found


def leaf_cell(folder, circuits, cell):
    # Read one leaf's extraction, whose ports must come in its schematic's order
    ports, total = node_capacitance(Path(folder) / f"{cell}.spice")
    schematic = subcircuits(Path(circuits) / f"{cell}.spice")[cell][0]
    if [port.upper() for port in ports] != [port.upper() for port in schematic]:
        raise ValueError(f"{cell}'s extraction lists ports {ports}, its schematic {schematic}")
    return ports, total


def main(folder, top):
    _, macro = node_capacitance(Path(folder) / "mixer.spice")
    leaves = {}
    table = []
    for net, places in sorted(leaf_ports(top).items()):
        if net in ("VDD", "VSS"):
            continue
        own = 0.0
        for cell, index in places:
            if cell not in leaves:
                leaves[cell] = leaf_cell(folder, Path(top).parent, cell)
            ports, total = leaves[cell]
            own += total[ports[index]]
        if net not in macro:
            raise SystemExit(f"wires: the macro's extraction has no net {net}")
        table.append((net, macro[net], own))
    print(f"{'net':18s} {'macro_ff':>9s} {'leaves_ff':>9s} {'wire_ff':>8s}")
    for net, whole, own in table:
        print(f"{net:18s} {whole * 1e15:9.2f} {own * 1e15:9.2f} {(whole - own) * 1e15:8.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m returnlink.wires EXTRACTED_FOLDER TOP_NETLIST")
    main(*sys.argv[1:])
