"""Netlist flattening and device voltages."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .waveform import MeasureError

MOS_PREFIXES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
KIT_PREFIX = "sky130_fd_pr__"
GROUND = ("0", "gnd")
STRESS_KINDS = ("vgs", "vgd", "vgb", "vds")


@dataclass
class Instance:
    name: str
    nodes: list
    subcircuit: str
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Netlist:
    subcircuits: dict
    instances: list


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str


@dataclass
class Stress:
    device: str
    volts: float
    kind: str
    index: int
    nodes: tuple = ()


def _tokens(text):
    """Split a card on blanks outside braces, parentheses and quotes."""
    text = re.sub(r"\s*=\s*", "=", text)
    tokens = []
    current = ""
    depth = 0
    quote = None
    for char in text:
        if quote:
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
        elif char in "({":
            depth += 1
        elif char in ")}":
            depth -= 1
        elif char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
            continue
        current += char
    if current:
        tokens.append(current)
    return tokens


def _physical_lines(path, top):
    if not path.is_file():
        raise MeasureError(f"missing netlist {path}")
    lines = path.read_text(errors="replace").splitlines()

    # The first line of a deck is its title
    start = 1 if top else 0
    for number in range(start, len(lines)):
        yield path, number + 1, lines[number]


def _cards(path, top=True, stack=()):
    """Logical lines with continuations joined and includes read in place."""
    if path.resolve() in stack:
        raise MeasureError(f"{path.name} includes itself")
    stack = stack + (path.resolve(),)
    card = None
    where = None
    for source, number, line in _physical_lines(path, top):
        line = re.sub(r"(^|\s)\$.*", "", line).rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if card is None:
                raise MeasureError(f"{source.name}:{number}: continuation line without a card")
            card += " " + stripped[1:]
            continue
        if card is not None:
            yield where, card
        card = stripped
        where = f"{source.name}:{number}"

        # Included netlists
        words = card.split()
        if words[0].lower() in (".include", ".inc"):
            if len(words) != 2:
                raise MeasureError(f"{where}: cannot read include line {card!r}")
            target = Path(words[1].strip("'\""))

            # Read only relative includes, since the kit libraries come by absolute path and hold no project cells
            if not target.is_absolute():
                yield from _cards(path.parent / target, False, stack)
            card = None
    if card is not None:
        yield where, card


def read_netlist(deck):
    """Subcircuits and top-level X instances of a deck and its relative includes."""
    deck = Path(deck)
    subcircuits = {}
    top = []
    current = None
    in_control = False
    for where, card in _cards(deck):
        tokens = [token.lower() for token in _tokens(card)]
        keyword = tokens[0]

        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
        elif keyword == ".end":
            break
        elif keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"{where}: .subckt inside .subckt {current.name} is not supported")
            if len(tokens) < 2:
                raise MeasureError(f"{where}: .subckt without a name")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            current = Subcircuit(tokens[1], ports)
            if current.name in subcircuits:
                raise MeasureError(f"{where}: subcircuit {current.name} is defined twice")
            subcircuits[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(f"{where}: .ends without .subckt")
            current = None
        elif keyword.startswith("x"):
            words = []
            for token in tokens[1:]:
                if "=" in token or token == "params:":
                    break
                words.append(token)
            if len(words) < 2:
                raise MeasureError(f"{where}: instance {keyword} has no nodes or no subcircuit")
            instance = Instance(keyword, words[:-1], words[-1], where)
            (current.instances if current is not None else top).append(instance)
    if current is not None:
        raise MeasureError(f"subcircuit {current.name} has no .ends")
    return Netlist(subcircuits, top)


def mos_devices(netlist):
    """Flatten from the top-level instances and list the 1.8 V MOS devices."""
    devices = []

    def expand(instances, prefix, mapping, parents):
        for instance in instances:
            nodes = []
            for node in instance.nodes:
                if node in GROUND:
                    nodes.append("0")
                elif node in mapping:
                    nodes.append(mapping[node])
                else:
                    nodes.append(prefix + node)
            path = prefix + instance.name
            name = instance.subcircuit

            if name.startswith(MOS_PREFIXES):
                if len(nodes) != 4:
                    raise MeasureError(f"{instance.where}: MOS device {path} has {len(nodes)} nodes, expected 4")
                devices.append(Device(path, *nodes))
            elif name in netlist.subcircuits:
                if name in parents:
                    raise MeasureError(f"{instance.where}: subcircuit {name} instantiates itself")
                subcircuit = netlist.subcircuits[name]
                if len(nodes) != len(subcircuit.ports):
                    raise MeasureError(
                        f"{instance.where}: {path} has {len(nodes)} nodes, {name} has {len(subcircuit.ports)} ports"
                    )
                expand(subcircuit.instances, path + ".", dict(zip(subcircuit.ports, nodes)), parents | {name})
            elif not name.startswith(KIT_PREFIX):
                raise MeasureError(f"{instance.where}: {path} calls undefined subcircuit {name}")

    expand(netlist.instances, "", {}, frozenset())
    if not devices:
        raise MeasureError("no 1.8 V MOS device found in the netlist")
    return devices


def device_stress(devices, record):
    """Largest of |vgs|, |vgd|, |vgb| and |vds| of each device over the record."""

    def voltage(device, node):
        if node == "0":
            return np.zeros(record.size)
        column = f"v({node})"
        if column not in record:
            raise MeasureError(f"{record.name} has no voltage {column} for a node of device {device.name}")
        return record[column]

    stresses = []
    for device in devices:
        nodes = (device.drain, device.gate, device.source, device.body)
        drain, gate, source, body = (voltage(device, node) for node in nodes)
        values = np.abs(np.vstack((gate - source, gate - drain, gate - body, drain - source)))
        kind, index = np.unravel_index(np.argmax(values), values.shape)
        stresses.append(Stress(device.name, float(values[kind, index]), STRESS_KINDS[kind], int(index), nodes))
    return stresses


def worst_stress(deck, record):
    """Device, kind and time index of the largest 1.8 V device voltage."""
    stresses = device_stress(mos_devices(read_netlist(deck)), record)
    return max(stresses, key=lambda stress: stress.volts)
