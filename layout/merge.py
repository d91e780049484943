#!/usr/bin/env python3
"""Extracted finger merge"""

import re
import sys
from collections import Counter
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUPPLIES = {"vdd", "vss"}
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
NAME = re.compile(r"[A-Za-z0-9_#$.:\[\]<>/-]+$")


class MergeError(Exception):
    pass


def value(text):
    """A SPICE number with its scale suffix, in SI units."""
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"'{text}' is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def number(figure):
    return f"{figure:.8g}"


class Instance:
    """One element line: name, nodes, model or value, and its parameters in order."""

    def __init__(self, line, number_of_line):
        self.line = line
        words = line.split()
        first_parameter = next((index for index, word in enumerate(words) if "=" in word), len(words))
        positional, assignments = words[:first_parameter], words[first_parameter:]
        self.parameters = {}
        for word in assignments:
            key, _, text = word.partition("=")
            if not key or not text or "=" in text or key.lower() in self.parameters:
                raise MergeError(f"line {number_of_line}: bad parameter '{word}' in '{line}'")
            self.parameters[key.lower()] = text
        for word in positional:
            if not NAME.match(word):
                raise MergeError(f"line {number_of_line}: bad name '{word}' in '{line}'")
        self.name = positional[0]
        self.kind = self.name[0].upper()
        if self.kind == "X":
            if len(positional) < 3 or NUMBER.match(positional[-1]):
                raise MergeError(f"line {number_of_line}: subcircuit line without nodes or model: '{line}'")
            self.nodes, self.model = positional[1:-1], positional[-1]
        elif self.kind in "CR":
            if len(positional) != 4 or not NUMBER.match(positional[3]):
                raise MergeError(f"line {number_of_line}: expected two nodes and a value: '{line}'")
            self.nodes, self.model = positional[1:3], None
            self.value = value(positional[3])
        else:
            raise MergeError(f"line {number_of_line}: unexpected element '{line}'")
        self.numbers = {key: value(text) for key, text in self.parameters.items() if NUMBER.match(text)}
        self.is_mos = self.kind == "X" and self.model in MOS_MODELS
        if self.is_mos:
            if len(self.nodes) != 4:
                raise MergeError(f"line {number_of_line}: a transistor needs four nodes: '{line}'")
            missing = [key for key in ("w", "l", *JUNCTION_KEYS) if key not in self.numbers]
            if missing:
                raise MergeError(f"line {number_of_line}: transistor without {', '.join(missing)}: '{line}'")
            self.count = self.numbers.get("m", 1.0)
            if self.count != round(self.count) or self.count < 1:
                raise MergeError(f"line {number_of_line}: m={self.parameters['m']} is no whole count")


def read(path):
    """Header, .subckt line, element instances and .ends line of a flat extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise MergeError("no such file")
    # join continuation lines
    lines = []
    for number_of_line, text in enumerate(path.read_text().split("\n"), 1):
        if text.startswith("+"):
            if not lines:
                raise MergeError(f"line {number_of_line} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((number_of_line, text.strip()))

    # split header, subcircuit line, elements and .ends
    header, subckt, elements, ends = [], None, [], None
    for number_of_line, text in lines:
        lower = text.lower()
        if subckt is None and (not text or text.startswith("*")):
            header.append(text)
        elif not text:
            continue
        elif lower.startswith(".subckt "):
            if subckt is not None:
                raise MergeError(f"line {number_of_line}: a second .subckt in a flat netlist")
            if len(text.split()) < 3:
                raise MergeError(f"line {number_of_line}: .subckt without ports")
            subckt = text
        elif subckt is None:
            raise MergeError(f"line {number_of_line}: '{text}' before .subckt")
        elif ends is not None:
            if lower != ".end" and not text.startswith("*"):
                raise MergeError(f"line {number_of_line}: '{text}' after .ends")
        elif lower == ".ends" or lower.startswith(".ends "):
            ends = text
        elif text.startswith("*"):
            elements.append(text)
        else:
            elements.append(Instance(text, number_of_line))
    if subckt is None or ends is None:
        raise MergeError("no complete .subckt ... .ends")
    while header and not header[-1]:
        header.pop()
    return header, subckt, elements, ends


def load(device):
    """What a dropped shorted device loads: nothing, the supplies, or the signal nodes it names."""
    drain, gate, _, bulk = device.nodes
    if gate == drain and bulk == drain:
        return f"all terminals on {drain}", []
    signals = sorted({drain, gate, bulk} - {node for node in device.nodes if node.lower() in SUPPLIES})
    return f"drain and source on {drain}, gate on {gate}, bulk on {bulk}", signals


def group_key(device):
    drain, gate, source, bulk = device.nodes
    others = tuple(sorted((key, device.numbers.get(key, text)) for key, text in device.parameters.items()
                          if key not in (*JUNCTION_KEYS, "m", "w", "l")))
    return (device.model, gate, bulk, frozenset((drain, source)), device.numbers["w"], device.numbers["l"], others)


def merged_line(fingers):
    """One device line for a finger group, with each node's junction area and perimeter kept on it."""
    first = fingers[0]
    drain, gate, source, bulk = first.nodes
    count = sum(finger.count for finger in fingers)
    computed = [finger.numbers["as"] <= 1e-50 for finger in fingers]
    # The kit computes both junctions of a device whose as is zero, so such fingers only merge among themselves.
    if any(computed) and not all(computed):
        names = ", ".join(finger.name for finger in fingers)
        raise MergeError(f"fingers {names} mix given and computed junctions (as=0)")

    # sum each node's junctions over the group
    area = {drain: 0.0, source: 0.0}
    perimeter = {drain: 0.0, source: 0.0}
    for finger in fingers:
        finger_drain, _, finger_source, _ = finger.nodes
        area[finger_drain] += finger.count * finger.numbers["ad"]
        area[finger_source] += finger.count * finger.numbers["as"]
        perimeter[finger_drain] += finger.count * finger.numbers["pd"]
        perimeter[finger_source] += finger.count * finger.numbers["ps"]

    # share them out evenly over the merged fingers
    junctions = {"ad": area[drain] / count, "pd": perimeter[drain] / count,
                 "as": area[source] / count, "ps": perimeter[source] / count}
    if all(computed):
        junctions = dict.fromkeys(junctions, 0.0)
    words = [first.name, drain, gate, source, bulk, first.model]
    for key, text in first.parameters.items():
        if key == "m":
            continue
        words.append(f"{key}={number(junctions[key])}" if key in junctions else f"{key}={text}")
    words.append(f"m={round(count)}")
    return " ".join(words), count


def unit_line(units):
    """Identical parallel units of a subcircuit as one line with m."""
    if len(units) == 1:
        return units[0].line
    return f"{units[0].line} m={len(units)}"


def merge(header, subckt, elements, ends):
    """Merged netlist text and a summary of what was merged, dropped and kept."""
    # sort fingers into groups, dummies and everything else
    groups, units, kept, dropped = {}, {}, [], []
    fingers = 0
    for element in elements:
        if isinstance(element, str):
            kept.append(element)
        elif element.is_mos:
            fingers += element.count
            if element.nodes[0] == element.nodes[2]:
                dropped.append(element)
            else:
                groups.setdefault(group_key(element), []).append(element)
        # Identical units (the MIM array) pool into one line with m, which the layout match accepts.
        elif element.kind == "X" and "m" not in element.parameters:
            key = (element.model, tuple(element.nodes), tuple(sorted(element.parameters.items())))
            if key not in units:
                kept.append(key)
            units.setdefault(key, []).append(element)
        else:
            kept.append(element)
    if not groups:
        raise MergeError("no transistor is left to write")

    # write one line for each group and keep the rest in order
    devices = [merged_line(fingers_of_group) for fingers_of_group in groups.values()]
    lines = [*header, "* parallel fingers merged and shorted dummies dropped by layout/merge.py", subckt]
    lines += [line for line, _ in devices]
    for element in kept:
        if isinstance(element, tuple):
            element = unit_line(units[element])
        lines.append(element if isinstance(element, str) else element.line)
    lines.append(ends)
    summary = {
        "fingers": round(fingers),
        "devices": len(devices),
        "dropped": [(device, *load(device)) for device in dropped],
        "capacitors": sum(1 for element in kept if isinstance(element, Instance) and element.kind == "C"),
        "units": sum(len(same) for same in units.values()),
        "unit_lines": len(units),
    }
    return "\n".join(lines) + "\n", summary


def main(argv):
    if len(argv) != 3:
        print("usage: merge.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        header, subckt, elements, ends = read(source)
        cell = subckt.split()[1]
        text, summary = merge(header, subckt, elements, ends)
    except MergeError as error:
        print(f"merge: {source}: {error}", file=sys.stderr)
        return 1

    # report counts and dropped dummies
    print(f"merge: {cell}: {summary['fingers']} fingers in, {summary['devices']} devices out, "
          f"{len(summary['dropped'])} shorted dummies dropped, {summary['capacitors']} wiring capacitors kept")
    if summary["units"]:
        print(f"merge: {cell}: {summary['units']} subcircuit units written as {summary['unit_lines']} lines")
    for connection, count in Counter(connection for _, connection, _ in summary["dropped"]).items():
        print(f"merge: {cell}: dropped {count} with {connection}")

    # Name each dropped device that loaded a signal node, because its load is lost with it.
    for device, connection, signals in summary["dropped"]:
        if signals:
            print(f"merge: {cell}: warning: dropped {device.name} loaded {', '.join(signals)}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"merge: {cell}: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
