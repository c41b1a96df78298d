from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# terminal names in the order of each kit device's subcircuit
TERMINALS = {
    "sky130_fd_pr__nfet_01v8": ("d", "g", "s", "b"),
    "sky130_fd_pr__res_generic_po": ("r1", "r2"),
    "sky130_fd_pr__res_high_po_5p73": ("r1", "r2", "b"),
}


class NetlistError(ValueError):
    pass


@dataclass
class Netlist:
    name: str
    pins: list
    devices: dict = field(default_factory=dict)  # device name: list of (terminal, node)
    resistors: list = field(default_factory=list)  # (node, node, ohms)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any element")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no extracted netlist; run signoff extract first")
    lines = logical_lines(path.read_text())
    if not lines or not lines[0].lower().startswith(".subckt"):
        raise NetlistError(f"{path}: does not open with .subckt")
    header = lines[0].split()
    if len(header) < 3:
        raise NetlistError(f"{path}: .subckt has no pins")
    netlist = Netlist(header[1], header[2:])
    ended = False
    for line in lines[1:]:
        words = line.split()
        kind = words[0][0].upper()
        if words[0].lower() == ".ends":
            ended = True
            break
        if kind == "X":
            model = next((word for word in words[1:] if word in TERMINALS), None)
            if model is None:
                raise NetlistError(f"{path}: device of no known model: {line}")
            nodes = words[1:words.index(model)]
            if len(nodes) != len(TERMINALS[model]):
                raise NetlistError(f"{path}: {model} with {len(nodes)} nodes: {line}")
            netlist.devices[words[0]] = list(zip(TERMINALS[model], nodes))
        elif kind == "R" and words[0].startswith("Rw"):
            if len(words) != 4:
                raise NetlistError(f"{path}: garbled resistor: {line}")
            try:
                ohms = float(words[3])
            except ValueError:
                raise NetlistError(f"{path}: garbled resistor value: {line}") from None
            if not ohms > 0:
                raise NetlistError(f"{path}: resistor of {ohms} ohm: {line}")
            netlist.resistors.append((words[1], words[2], ohms))
        elif kind not in "RC":
            raise NetlistError(f"{path}: unexpected line: {line}")
    if not ended:
        raise NetlistError(f"{path}: no .ends; the netlist is cut short")
    if not netlist.devices:
        raise NetlistError(f"{path}: no devices")
    if not netlist.resistors:
        raise NetlistError(f"{path}: no wiring resistors; extract with parasitics = \"rc\"")
    return netlist


# NODAL SOLVE
def groups(resistors):
    """Nodes joined by wiring resistors, as a map from node to its group's number."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, _ in resistors:
        parent[root(a)] = root(b)
    return {node: root(node) for node in parent}


def two_point(resistors, source, sink):
    """Resistance between two nodes of one resistor network, other nodes left floating."""
    if source == sink:
        return 0.0
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)})
    index = {node: k for k, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohms
        conductance[j, j] += 1 / ohms
        conductance[i, j] -= 1 / ohms
        conductance[j, i] -= 1 / ohms
    keep = [k for k in range(len(nodes)) if k != index[sink]]
    current = np.zeros(len(keep))
    current[keep.index(index[source])] = 1.0
    voltage = np.linalg.solve(conductance[np.ix_(keep, keep)], current)
    return float(voltage[keep.index(index[source])])


def pin_resistances(netlist):
    """Resistance from each pin to each device terminal on its network.

    A network with no pin, such as the tap between two resistor bodies, is given from its
    first device terminal to each of the others, under the name of that first terminal.
    """
    group = groups(netlist.resistors)
    found = {}
    terminals = [(f"{device}.{role}", node) for device, pairs in netlist.devices.items() for role, node in pairs]
    for pin in netlist.pins:
        fed = [(name, node) for name, node in terminals if node == pin or group.get(node, node) == group.get(pin)]
        for name, node in fed:
            members = [r for r in netlist.resistors if group[r[0]] == group.get(pin)]
            found[(pin, name)] = two_point(members, pin, node) if node != pin else 0.0
    touched = {group.get(pin) for pin in netlist.pins}
    inner = {}
    for name, node in terminals:
        if node in group and group[node] not in touched:
            inner.setdefault(group[node], []).append((name, node))
    for root, fed in inner.items():
        members = [r for r in netlist.resistors if group[r[0]] == root]
        first, start = fed[0]
        for name, node in fed[1:]:
            found[(first, name)] = two_point(members, start, node)
    return found
