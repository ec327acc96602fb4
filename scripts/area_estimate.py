#!/usr/bin/env python3
"""Estimate each block's area from its device areas."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Drawn area over device area, for blocks with guard rings, taps, matching
# dummies and routing. The drawn generator core is 134,700 um2 for 17,950 um2
# of devices.
LAYOUT_FACTOR = 7.5

KIT_DEVICE = re.compile(r"^sky130_fd_pr__(?P<name>\w+)$", re.IGNORECASE)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
KINDS = (("mos", re.compile(r"^[np]fet_")), ("resistor", re.compile(r"^res_")), ("mim", re.compile(r"^cap_mim_")))


class NetlistError(ValueError):
    """A circuit file that the estimate cannot read."""


@dataclass
class Block:
    name: str
    source: str
    areas: dict = field(default_factory=lambda: {"mos": 0.0, "resistor": 0.0, "mim": 0.0})
    children: list = field(default_factory=list)
    behavioural: set = field(default_factory=set)


def logical_lines(text):
    """Lines with continuations joined and comments dropped, with their line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def parameters(words, where):
    values = {}
    for word in words:
        if "=" not in word:
            continue
        key, value = word.split("=", 1)
        key = key.lower()
        if key in ("w", "l", "m", "mult"):
            if not NUMBER.match(value):
                raise NetlistError(f"{where}: {key}={value} is not a number")
            values[key] = float(value)
    return values


def units(values):
    """Copies of a device: m, or mult where m is absent.

    A kit device given both carries mult only to scale its mismatch to the sum
    of its m units, so the two are one count, not a product.
    """
    return values.get("m", values.get("mult", 1.0))


def device_area(kind, values, where):
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{where}: the device has no {key}=")
    area = values["w"] * values["l"] * units(values)
    if area <= 0:
        raise NetlistError(f"{where}: the device has no area")
    return area


def parse(text, source):
    """The subcircuits of one circuit file, each with its device areas and children."""
    blocks = {}
    current = None
    for number, line in logical_lines(text):
        where = f"{source}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            current = Block(words[1].lower(), source)
            continue
        if head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            blocks[current.name] = current
            current = None
            continue
        if current is not None and head.startswith("a"):
            current.behavioural.add(f"{words[-1].lower()} (XSPICE)")
            continue
        if current is None or not head.startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if not positional:
            raise NetlistError(f"{where}: instance without a subcircuit name")
        model = positional[-1].lower()
        values = parameters(words[1:], where)
        match = KIT_DEVICE.match(model)
        if match:
            kind = next((kind for kind, pattern in KINDS if pattern.match(match.group("name"))), None)
            if kind is None:
                raise NetlistError(f"{where}: no area rule for {model}")
            current.areas[kind] += device_area(kind, values, where)
        else:
            count = units(values)
            current.children.append((model, count))
    if current is not None:
        raise NetlistError(f"{source}: {current.name} has no .ends")
    return blocks


def read_circuits(paths):
    blocks = {}
    for path in paths:
        for name, block in parse(Path(path).read_text(), str(path)).items():
            if name in blocks:
                raise NetlistError(f"{name} is defined in {blocks[name].source} and {path}")
            blocks[name] = block
    return blocks


def totals(blocks, name, trail=()):
    """Device areas of a block and everything below it, and the cells not counted."""
    if name in trail:
        raise NetlistError(f"{name} instantiates itself through {' '.join(trail)}")
    block = blocks[name]
    areas = dict(block.areas)
    uncounted = set(block.behavioural)
    for child, count in block.children:
        if child not in blocks:
            uncounted.add(child)
            continue
        child_areas, child_uncounted = totals(blocks, child, trail + (name,))
        for kind in areas:
            areas[kind] += count * child_areas[kind]
        uncounted |= child_uncounted
    return areas, uncounted


def depth(blocks, name):
    below = [depth(blocks, child) for child, _ in blocks[name].children if child in blocks]
    return 1 + max(below, default=0)


def table(blocks, factor=LAYOUT_FACTOR):
    rows = ["| Block | MOS (um2) | Resistors (um2) | MIM (um2) | Devices (um2) | Estimated drawn (um2) |",
            "|---|---|---|---|---|---|"]
    notes = []
    leaves = sorted(name for name, block in blocks.items() if not any(child in blocks for child, _ in block.children))
    parents = [name for name in blocks if name not in leaves]
    parents.sort(key=lambda name: (sum(totals(blocks, name)[0].values()), depth(blocks, name)))
    for name in leaves + parents:
        areas, uncounted = totals(blocks, name)
        device = sum(areas.values())
        label = name if name in leaves else f"{name} (all below it)"
        rows.append(f"| {label} | {areas['mos']:,.0f} | {areas['resistor']:,.0f} | {areas['mim']:,.0f} "
                    f"| {device:,.0f} | {device * factor:,.0f} |")
        if uncounted:
            notes.append(f"{name} also holds {', '.join(sorted(uncounted))}, which are not counted.")
    return rows, notes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("circuits", nargs="*", help="circuit files (default: circuits/*.sp)")
    parser.add_argument("--factor", type=float, default=LAYOUT_FACTOR, help="drawn area over device area")
    args = parser.parse_args()

    paths = args.circuits or sorted(Path(__file__).resolve().parent.parent.glob("circuits/*.sp"))
    if not paths:
        raise NetlistError("no circuit files found")
    print(f"reading {len(paths)} circuit files", file=sys.stderr)
    blocks = read_circuits(paths)
    if not blocks:
        raise NetlistError("no subcircuits found")

    rows, notes = table(blocks, args.factor)
    print("These areas are estimates from device areas: MOS W x L x m, resistor and MIM W x L. "
          f"The drawn area is estimated as {args.factor:g} times the device area, the ratio of the drawn generator core.")
    print()
    print("\n".join(rows))
    for note in notes:
        print()
        print(note)


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        print(f"area_estimate: {error}", file=sys.stderr)
        sys.exit(1)
