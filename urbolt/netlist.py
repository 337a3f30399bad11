"""Devices of a SPICE subcircuit, read from a hand-written netlist."""

import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")

# nodes of each primitive element that the cells use
ELEMENTS = {"r": 2, "c": 2, "l": 2, "d": 2, "m": 4}


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)
    line: int = 0


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: dict


def spice_value(text):
    """A number with its SPICE scale suffix, or the text itself when it is an expression."""
    match = NUMBER.match(text.lower())
    if not match:
        return text
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2)]
    return value


def logical_lines(text, source):
    """(line number, text) of each statement, with comments dropped and continuations joined."""
    statements = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0]
        line = re.split(r"\s\$\s", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise ValueError(f"{source}:{number}: continuation with nothing before it")
            statements[-1][1] += " " + line[1:].strip()
            continue
        statements.append([number, line])
    return [(number, line.lower()) for number, line in statements]


def parse_device(number, line, source):
    tokens = line.split()
    name = tokens[0]
    positional = []
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value or "=" in value:
                raise ValueError(f"{source}:{number}: garbled parameter {token!r}")
            if key in params:
                raise ValueError(f"{source}:{number}: parameter {key} given twice")
            params[key] = spice_value(value)
        elif params:
            raise ValueError(f"{source}:{number}: {token!r} after the parameters")
        else:
            positional.append(token)

    letter = name[0]
    if letter == "x":
        if len(positional) < 2:
            raise ValueError(f"{source}:{number}: instance {name} needs nodes and a subcircuit")
        nodes, model = positional[:-1], positional[-1]
    elif letter in ELEMENTS:
        count = ELEMENTS[letter]
        if len(positional) != count + 1:
            raise ValueError(f"{source}:{number}: {name} needs {count} nodes and one model or value")
        nodes, model = positional[:count], positional[count]
    else:
        raise ValueError(f"{source}:{number}: unknown element {name!r}")
    return Device(name, nodes, model, params, number)


def read_subcircuit(path, name):
    """The ports and devices of subcircuit `name` in the netlist at `path`."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such netlist")
    name = name.lower()
    found = None
    inside = None
    for number, line in logical_lines(path.read_text(), path):
        keyword = line.split()[0]
        if keyword == ".subckt":
            if inside is not None:
                raise ValueError(f"{path}:{number}: .subckt inside {inside.name}")
            tokens = line.split()
            if len(tokens) < 2:
                raise ValueError(f"{path}:{number}: .subckt without a name")
            inside = Subcircuit(tokens[1], tokens[2:], {})
        elif keyword == ".ends":
            if inside is None:
                raise ValueError(f"{path}:{number}: .ends outside a subcircuit")
            if inside.name == name:
                if found is not None:
                    raise ValueError(f"{path}: subcircuit {name} defined twice")
                found = inside
            inside = None
        elif inside is not None:
            if keyword.startswith("."):
                raise ValueError(f"{path}:{number}: {keyword} inside subcircuit {inside.name}")
            device = parse_device(number, line, path)
            if device.name in inside.devices:
                raise ValueError(f"{path}:{number}: device {device.name} defined twice")
            inside.devices[device.name] = device
    if inside is not None:
        raise ValueError(f"{path}: subcircuit {inside.name} has no .ends")
    if found is None:
        raise ValueError(f"{path}: no subcircuit {name}")
    if not found.devices:
        raise ValueError(f"{path}: subcircuit {name} holds no devices")
    return found
