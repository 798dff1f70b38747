#!/usr/bin/env python3
"""Worst supply drop inside the core, from the operating point that benches/rails.sp writes."""

import argparse
import math
import sys

CORE = "xdut.xcore"
SUPPLY = "vdd"


class RawError(Exception):
    """A raw file that gives no operating point of the core's supply sub-nodes."""


def node_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_raw(path):
    """Return {node: volts} from an ascii ngspice raw file of one real point."""
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            text = f.read()
    except OSError as e:
        raise RawError(f"cannot read {path}: {e.strerror}")
    lines = text.splitlines()

    # header
    header = {}
    number = 0
    while number < len(lines) and lines[number].strip() != "Variables:":
        key, colon, value = lines[number].partition(":")
        if not colon:
            raise RawError(f"{path}:{number + 1}: '{lines[number]}' is no header line of a raw file")
        header[key.strip()] = value.strip()
        number += 1
    if number == len(lines):
        raise RawError(f"{path}: no 'Variables:' line, not an ngspice raw file")
    if "Binary" in header:
        raise RawError(f"{path}: a binary raw file, written without filetype=ascii")
    try:
        count = int(header.get("No. Variables", ""))
        points = int(header.get("No. Points", ""))
    except ValueError:
        raise RawError(f"{path}: no readable 'No. Variables' and 'No. Points' lines")
    if header.get("Flags", "").lower() != "real" or points != 1:
        raise RawError(f"{path}: {points} points, flags '{header.get('Flags', '')}', not one real operating point")

    # variables
    names = []
    for index in range(count):
        number += 1
        words = lines[number].split() if number < len(lines) else []
        if len(words) < 3 or words[0] != str(index):
            raise RawError(f"{path}:{number + 1}: variable {index} of {count} is missing or garbled")
        names.append((node_name(words[1]), words[2]))
    number += 1
    if number >= len(lines) or lines[number].strip() != "Values:":
        raise RawError(f"{path}:{number + 1}: no 'Values:' line after {count} variables")

    # the one point: its index, then a value for each variable
    words = " ".join(lines[number + 1:]).split()
    if len(words) != count + 1 or words[0] != "0":
        raise RawError(f"{path}: {len(words) - 1} values for {count} variables, truncated or garbled")

    # a file cut inside its last number still parses, so the last line must be whole
    if not text.endswith("\n"):
        raise RawError(f"{path}: ends inside its last line, truncated")
    values = {}
    for (name, kind), word in zip(names, words[1:]):
        try:
            value = float(word)
        except ValueError:
            raise RawError(f"{path}: value '{word}' of {name} is not a number")
        if not math.isfinite(value):
            raise RawError(f"{path}: {name} is {word}")
        if kind == "voltage":
            values[name] = value
    return values


def worst_drop(values, core=CORE, supply=SUPPLY):
    """Return (VSS rise, its node, VDD fall, its node, VSS count, VDD count), volts."""
    prefix = core.lower() + "."
    ground = {name: value for name, value in values.items() if name.startswith(prefix + "vss__")}
    power = {name: value for name, value in values.items() if name.startswith(prefix + "vdd__")}
    if not ground or not power:
        missing = " and ".join(pin for pin, nodes in (("VSS", ground), ("VDD", power)) if not nodes)
        raise RawError(f"no {missing} sub-node of {core}, so no resistive extraction of the core")
    if supply not in values:
        raise RawError(f"no node {supply}, the supply that feeds the core")
    rise = max(ground, key=ground.get)
    fall = min(power, key=power.get)
    return ground[rise], rise, values[supply] - power[fall], fall, len(ground), len(power)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="ascii raw file of the operating point")
    parser.add_argument("--core", default=CORE, help=f"instance path of the core (default {CORE})")
    parser.add_argument("--supply", default=SUPPLY, help=f"node of the VDD pin (default {SUPPLY})")
    args = parser.parse_args()

    try:
        values = read_raw(args.raw)
    except RawError as e:
        print(f"rails.py: {e}", file=sys.stderr)
        return 1
    try:
        rise, rise_node, fall, fall_node, ground_count, power_count = worst_drop(values, args.core, args.supply)
    except RawError as e:
        print(f"rails.py: {args.raw}: {e}", file=sys.stderr)
        return 1

    print(f"vss_rise_mv = {1000 * rise:.4f}")
    print(f"vss_rise_node: {rise_node} of {ground_count} VSS sub-nodes")
    print(f"vdd_fall_mv = {1000 * fall:.4f}")
    print(f"vdd_fall_node: {fall_node} of {power_count} VDD sub-nodes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
