"""Parallel fingers of an extracted cell merged into one instance each.

Magic writes every finger of a drawn device as its own instance, so the drawn
ring's 42 devices came out as 102 transistors and 45 plates, and the loop deck
would simulate each of them. Fingers that share every terminal, model, width
and length are one device with m fingers: they are written once with m, with
their junction areas and perimeters averaged on the side that each net takes.
Every resistor of the extraction stays as it is, and so does every capacitor,
except that a coupling under a given size can be moved to ground at both of
its ends, which keeps each node's total.
"""

import argparse
import re
import sys
from pathlib import Path

from lowland.deck import FET

MIM = re.compile(r"sky130_fd_pr__cap_mim_m\d_\d$", re.I)
SIDES = {"drain": ("ad", "pd"), "source": ("as", "ps")}


def parse_params(words, line):
    params = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise ValueError(f"unreadable parameter {word!r} in: {line}")
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise ValueError(f"unreadable value {word!r} in: {line}") from None
    return params


def number(value):
    return f"{value:.6g}"


class Device:
    def __init__(self, line):
        words = line.split()
        split = next((i for i, word in enumerate(words) if "=" in word), len(words))
        self.name, *self.nodes = words[:split]
        self.params = parse_params(words[split:], line)
        if not self.nodes:
            raise ValueError(f"instance with no nodes: {line}")
        self.model = self.nodes.pop()
        self.line = line
        self.fingers = self.params.pop("m", 1.0)

    def key(self):
        if not (FET.match(self.model) or MIM.match(self.model)):
            return None
        for key in ("w", "l"):
            if key not in self.params:
                raise ValueError(f"instance {self.name} has no {key}: {self.line}")
        size = (round(self.params["w"], 6), round(self.params["l"], 6))
        if FET.match(self.model):
            if len(self.nodes) != 4:
                raise ValueError(f"transistor {self.name} has {len(self.nodes)} nodes: {self.line}")
            drain, gate, source, bulk = self.nodes
            return (self.model.lower(), size, gate, bulk, frozenset((drain, source)))
        if len(self.nodes) != 2:
            raise ValueError(f"capacitor {self.name} has {len(self.nodes)} nodes: {self.line}")
        return (self.model.lower(), size, tuple(self.nodes))


def merge_group(devices):
    """One instance for parallel fingers; junctions averaged side by side."""
    first = devices[0]
    fingers = sum(device.fingers for device in devices)
    params = {key: value for key, value in first.params.items() if key not in ("ad", "as", "pd", "ps")}
    if FET.match(first.model):
        drain = first.nodes[0]
        for side, node in (("drain", drain), ("source", first.nodes[2])):
            for index, key in enumerate(SIDES[side]):
                total = 0.0
                for device in devices:
                    own = "drain" if device.nodes[0] == node else "source"
                    name = SIDES[own][index]
                    if name not in device.params:
                        raise ValueError(f"transistor {device.name} has no {name}: {device.line}")
                    total += device.params[name] * device.fingers
                params[key] = total / fingers
    order = ["ad", "pd", "as", "ps", "w", "l"]
    keys = [key for key in order if key in params] + [key for key in params if key not in order]
    text = " ".join([first.name, *first.nodes, first.model] + [f"{key}={number(params[key])}" for key in keys])
    if fingers != 1:
        text += f" m={number(fingers)}"
    return text


def merge(text, ground=None, coupling_min=0.0):
    """The netlist with the fingers of each device merged, and couplings under coupling_min
    moved to ground; raises on anything unreadable."""
    lines, body, cell, done = [], [], None, False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            raise ValueError(f"continuation lines are not read: {raw}")
        head = line.split()[0].lower() if line else ""
        if head == ".subckt":
            if cell is not None or done:
                raise ValueError("more than one subcircuit in the extracted netlist")
            cell = line.split()[1]
            cell_line = line
            lines.append(line)
        elif head == ".ends":
            if cell is None:
                raise ValueError(".ends without .subckt")
            if ground is not None and ground not in line_nodes(cell_line):
                raise ValueError(f"the ground {ground} is not a port of {cell}")
            lines.extend(merged_body(body, ground, coupling_min))
            lines.append(line)
            cell, done = None, True
        elif cell is None:
            if line and not line.startswith("*") and head != ".end":
                raise ValueError(f"line outside the subcircuit: {raw}")
            lines.append(line)
        else:
            body.append(line)
    if cell is not None:
        raise ValueError(f"subcircuit {cell} has no .ends")
    if not done:
        raise ValueError("no subcircuit in the extracted netlist")
    return "\n".join(lines) + "\n"


def line_nodes(line):
    return [word for word in line.split()[2:] if "=" not in word]


def capacitor(line, ground, coupling_min):
    words = line.split()
    if len(words) != 4:
        raise ValueError(f"unreadable capacitor: {line}")
    name, first, second, value = words
    try:
        farads = float(value)
    except ValueError:
        raise ValueError(f"unreadable capacitor: {line}") from None
    if not farads > 0:
        raise ValueError(f"capacitor of no size: {line}")
    if ground is None or farads >= coupling_min or ground in (first, second):
        return [line]
    return [f"{name}a {first} {ground} {value}", f"{name}b {second} {ground} {value}"]


def merged_body(body, ground=None, coupling_min=0.0):
    groups, order, out = {}, [], []
    for line in body:
        if not line or line.startswith("*"):
            out.append(line)
            continue
        kind = line[0].lower()
        if kind == "c":
            out.extend(capacitor(line, ground, coupling_min))
        elif kind == "x":
            device = Device(line)
            key = device.key()
            if key is None:
                out.append(line)
                continue
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(device)
        else:
            raise ValueError(f"unexpected element in the extracted netlist: {line}")
    return [merge_group(groups[key]) for key in order] + out


def main():
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted cell")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--ground", help="the port that takes the small couplings")
    parser.add_argument("--coupling-min", type=float, default=0.0, help="farads")
    args = parser.parse_args()
    if (args.ground is None) != (args.coupling_min == 0.0):
        sys.exit("--ground and --coupling-min go together")
    try:
        text = merge(args.source.read_text(), args.ground, args.coupling_min)
    except (OSError, ValueError) as error:
        sys.exit(f"{args.source}: {error}")
    args.target.parent.mkdir(parents=True, exist_ok=True)
    note = f"* parallel fingers merged by lowland/extracted.py from {args.source}\n"
    if args.ground is not None:
        note += f"* couplings under {args.coupling_min:g} F moved to {args.ground} at both ends\n"
    args.target.write_text(note + text)


if __name__ == "__main__":
    main()
