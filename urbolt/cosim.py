"""Port vectors of the register's d_cosim wrappers, which the bridge takes at most 32 bits wide."""

import argparse
import re
import sys
from pathlib import Path

WRAPPERS = "benches/sar_logic_cosim.sv"
BRIDGE_BITS = 32

COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.DOTALL)
MODULE = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", re.DOTALL)
PORT = re.compile(r"^(?:(input|output|inout)\s+)?(?:(?:logic|wire|reg)\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(\w+)$")


class PortError(ValueError):
    """A wrapper file whose ports cannot be read."""


def wrapper_ports(text):
    """Direction and width of each port, by module, from ANSI port lists.

    A port without a direction takes the direction and width of the one before it.
    """
    text = COMMENT.sub(" ", text)
    modules = {}
    for match in MODULE.finditer(text):
        name, header = match.group(1), match.group(2)
        if name in modules:
            raise PortError(f"module {name} is defined twice")
        ports = []
        direction, width = None, None
        for entry in header.split(","):
            found = PORT.match(" ".join(entry.split()))
            if not found:
                raise PortError(f"module {name}: cannot read port '{entry.strip()}'")
            if found.group(1):
                direction = found.group(1)
                width = abs(int(found.group(2)) - int(found.group(3))) + 1 if found.group(2) else 1
            elif found.group(2):
                raise PortError(f"module {name}: port '{entry.strip()}' has a width but no direction")
            if direction is None:
                raise PortError(f"module {name}: port {found.group(4)} has no direction in the header")
            ports.append((direction, found.group(4), width))
        modules[name] = ports

    declared = re.findall(r"\bmodule\b", text)
    if len(declared) != len(modules) or len(re.findall(r"\bendmodule\b", text)) != len(modules):
        raise PortError(f"{len(declared)} module keywords, {len(modules)} modules read")
    if not modules:
        raise PortError("no module found")
    return modules


def bridge_problems(modules, limit=BRIDGE_BITS):
    """What keeps each wrapper off the bridge: a vector wider than `limit`, or other than one input and one output."""
    problems = []
    for name, ports in modules.items():
        for direction, port, width in ports:
            if width > limit:
                problems.append(f"{name}.{port}: {direction} of {width} bits, wider than {limit}")
        directions = sorted(direction for direction, _, _ in ports)
        if directions != ["input", "output"]:
            problems.append(f"{name}: ports {', '.join(directions)}, not one input vector and one output vector")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path", nargs="?", default=WRAPPERS)
    args = parser.parse_args(argv)
    try:
        modules = wrapper_ports(Path(args.path).read_text())
    except (PortError, OSError) as error:
        print(f"{args.path}: {error}", file=sys.stderr)
        return 1

    for name, ports in modules.items():
        print(f"{name}: " + ", ".join(f"{direction} {port} {width}" for direction, port, width in ports))
    problems = bridge_problems(modules)
    for problem in problems:
        print(f"{args.path}: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
