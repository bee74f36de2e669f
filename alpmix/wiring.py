"""Wiring of an extracted cell"""

import math
import os
import re

import numpy as np

from alpmix.measure import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    result = float(match.group(1)) * SCALES.get(match.group(2), 1.0)
    if not math.isfinite(result):
        raise MeasureError(f"{text!r} is not finite")
    return result


def net(node):
    """The net that a node of an RC extraction belongs to: its name before the first '__'."""
    return node.split("__")[0]


class Cell:
    """One subcircuit: its ports, MOS devices, wiring resistors and other lines."""

    def __init__(self, name, ports, devices, wires, others):
        self.name = name
        self.ports = ports
        self.devices = devices
        self.wires = wires
        self.others = others


def read_cell(path, name):
    """Read one subcircuit of a netlist; fail on any line that is not understood."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such netlist")
    with open(path) as handle:
        text = handle.read()
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    body, inside = None, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            body, ports, inside = [], words[2:], True
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(words)
    if body is None:
        raise MeasureError(f"{path}: no subcircuit {name}")
    if inside:
        raise MeasureError(f"{path}: subcircuit {name} has no .ends")

    devices, wires, others = [], [], []
    for words in body:
        kind = words[0][0].lower()
        if kind == "x":
            params = [word for word in words[1:] if "=" in word]
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5 or "=" in " ".join(words[1:6]):
                raise MeasureError(f"{path}: device line {' '.join(words)!r} has no drain, gate, source, body and model")
            devices.append({"name": words[0], "nodes": nodes[:4], "model": nodes[4], "params": params})
        elif kind == "r":
            if len(words) != 4:
                raise MeasureError(f"{path}: resistor line {' '.join(words)!r} is not 'name a b value'")
            resistance = value(words[3])
            if not resistance > 0:
                raise MeasureError(f"{path}: resistor {words[0]} is not positive")
            wires.append((words[0], words[1], words[2], resistance))
        elif kind == "c":
            if len(words) != 4:
                raise MeasureError(f"{path}: capacitor line {' '.join(words)!r} is not 'name a b value'")
            value(words[3])
            others.append(words)
        else:
            raise MeasureError(f"{path}: unexpected line {' '.join(words)!r} in {name}")
    return Cell(name, ports, devices, wires, others)


def groups(cell):
    """Map every node to the node that stands for its wired net, a port where there is one."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for _, a, b, _ in cell.wires:
        if net(a) != net(b):
            raise MeasureError(f"resistor between {a} and {b} joins two nets")
        parent[find(a)] = find(b)
    for port in cell.ports:
        root = find(port)
        parent[root] = port
        parent[port] = port
    return find


def copy(cell, name, kept=(), probe=None):
    """The cell with the wiring of every net but kept shorted, and a probe node brought out as the last port.

    Capacitors stay, joined to the shorted nets, as long as some wiring is kept.
    """
    find = groups(cell)
    kept = set(kept)

    def node(name):
        return name if net(name) in kept else find(name)

    ports = list(cell.ports)
    if probe is not None:
        if net(probe) not in kept or probe not in {n for _, a, b, _ in cell.wires for n in (a, b)}:
            raise MeasureError(f"no wired node {probe} in {cell.name}")
        ports.append(probe)
    lines = [f".subckt {name} {' '.join(ports)}"]
    for device in cell.devices:
        nodes = " ".join(node(n) for n in device["nodes"])
        lines.append(f"{device['name']} {nodes} {device['model']} {' '.join(device['params'])}")
    for wire, a, b, resistance in cell.wires:
        if net(a) in kept:
            lines.append(f"{wire} {a} {b} {resistance!r}")
    if kept:
        for words in cell.others:
            a, b = node(words[1]), node(words[2])
            if a != b:
                lines.append(f"{words[0]} {a} {b} {words[3]}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def resistances(cell, port, nodes):
    """Resistance from a port to each of nodes through the port's wiring, every other node left open."""
    pieces = [(a, b, r) for _, a, b, r in cell.wires if net(a) == port]
    names = sorted({n for a, b, _ in pieces for n in (a, b)} | {port})
    index = {name: number for number, name in enumerate(names)}
    for node in nodes:
        if net(node) != port:
            raise MeasureError(f"{node} is not on {port}")
    conductance = np.zeros((len(names), len(names)))
    for a, b, r in pieces:
        i, j = index[a], index[b]
        conductance[i, i] += 1 / r
        conductance[j, j] += 1 / r
        conductance[i, j] -= 1 / r
        conductance[j, i] -= 1 / r

    # Ground the port and solve for the rest; a node cut off from the port makes the matrix singular
    keep = [number for number in range(len(names)) if number != index[port]]
    reduced = conductance[np.ix_(keep, keep)]
    result = {}
    for node in nodes:
        if node == port:
            result[node] = 0.0
            continue
        if node not in index:
            raise MeasureError(f"{node} has no wiring to {port}")
        unit = np.zeros(len(keep))
        unit[keep.index(index[node])] = 1.0
        try:
            solution = np.linalg.solve(reduced, unit)
        except np.linalg.LinAlgError:
            raise MeasureError(f"part of the wiring of {port} is cut off from it") from None
        ohms = float(solution[keep.index(index[node])])
        if not (math.isfinite(ohms) and ohms >= 0) or ohms > 1e9:
            raise MeasureError(f"{node} is cut off from {port}")
        result[node] = ohms
    return result


def main_gates(cell, phase, channel_nets):
    """Gate nodes of the devices driven by a phase whose channel joins two of channel_nets."""
    found = []
    for device in cell.devices:
        drain, gate, source, _ = device["nodes"]
        if net(gate) == phase and net(drain) in channel_nets and net(source) in channel_nets and net(drain) != net(source):
            found.append(gate)
    if not found:
        raise MeasureError(f"no main switch is driven by {phase}")
    return found


def farthest_gate(cell, phase, channel_nets):
    """The main-switch gate node with the largest wiring resistance from the phase pin, and that resistance."""
    ohms = resistances(cell, phase, sorted(set(main_gates(cell, phase, channel_nets))))
    node = max(sorted(ohms), key=lambda name: ohms[name])
    return node, ohms[node]


def log_figures(text, names):
    """The last value printed as 'name = number' for each of names; a missing or garbled one fails."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not values:
            raise MeasureError(f"the log prints no {name}")
        if not re.fullmatch(NUMBER, values[-1]):
            raise MeasureError(f"{name} = {values[-1]} is not a number")
        number = float(values[-1])
        if not math.isfinite(number):
            raise MeasureError(f"{name} is not finite")
        found[name] = number
    return found
