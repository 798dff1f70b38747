#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit."""

import argparse
import json
import os
import re
import sys

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PROJECT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
RAILS = {"0": "VSS", "1": "VDD"}
# only these output pins of the kit's cells may be left open
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK", "Z"}


class ConvertError(Exception):
    pass


def read_cell_ports(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            text = f.read()
    except OSError as e:
        raise ConvertError(f"cannot read cell file {path}: {e.strerror}")
    cells = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise ConvertError(f"{path}: .subckt line without a name")
            cells[words[1]] = [w for w in words[2:] if "=" not in w]
    if not cells:
        raise ConvertError(f"{path}: no .subckt found")
    return cells


def read_netlist(path):
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise ConvertError(f"cannot read {path}: {e}")
    try:
        return json.loads(text)
    except json.JSONDecodeError as e:
        if e.pos >= len(text.rstrip()) or e.msg.startswith("Unterminated string"):
            raise ConvertError(f"{path}: file ends before the JSON is complete")
        raise ConvertError(f"{path}:{e.lineno}: not valid JSON ({e.msg})")


def field(entry, key, kind, where):
    value = entry.get(key) if isinstance(entry, dict) else None
    if not isinstance(value, kind):
        raise ConvertError(f"{where}: not a Yosys JSON netlist (no valid {key!r})")
    return value


def attribute(entry, name):
    attributes = entry.get("attributes") if isinstance(entry, dict) else None
    return attributes.get(name) if isinstance(attributes, dict) else None


def is_set(entry, name):
    return str(attribute(entry, name) or "").strip("0") != ""


def indexed_bits(entry, where):
    """(HDL index, bit) pairs, LSB first; the index is None for a scalar."""
    bits = field(entry, "bits", list, where)
    offset = entry.get("offset", 0)
    if len(bits) == 1 and offset == 0:
        return [(None, bits[0])]
    if entry.get("upto"):
        return [(offset + len(bits) - 1 - i, bit) for i, bit in enumerate(bits)]
    return [(offset + i, bit) for i, bit in enumerate(bits)]


def spice_safe(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def pick_top(netlist, src, top):
    modules = field(netlist, "modules", dict, src)
    if top is None:
        designs = [name for name, m in modules.items() if not is_set(m, "blackbox")]
        marked = [name for name in designs if is_set(modules[name], "top")]
        if len(marked) == 1:
            top = marked[0]
        elif len(designs) == 1:
            top = designs[0]
        elif not designs:
            raise ConvertError(f"{src}: no module in the netlist")
        else:
            raise ConvertError(f"{src}: {len(designs)} modules; name the top with --top")
    if top not in modules:
        raise ConvertError(f"{src}: no module {top}")
    return top, modules[top]


def convert(netlist, cells, src, top=None):
    name, module = pick_top(netlist, src, top)
    context = f"{src}: module {name}"
    ports = field(module, "ports", dict, context)
    instances = field(module, "cells", dict, context)
    netnames = field(module, "netnames", dict, context)

    used = {"VDD": "supply", "VSS": "supply"}

    def claim(node, owner):
        key = node.upper()
        if key in used:
            raise ConvertError(f"{src}: node name {node} of {owner} clashes with {used[key]}")
        used[key] = owner

    # subckt pins, one a port bit
    pins, nodes, ties = [], {}, []
    for port, entry in ports.items():
        for index, bit in sorted(indexed_bits(entry, f"{context}: port {port}")):
            pin = port.upper() if index is None else f"{port.upper()}{index}"
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", pin):
                raise ConvertError(f"{src}: port {port} does not make a SPICE pin name")
            claim(pin, f"port {port}")
            pins.append(pin)
            if isinstance(bit, str) and bit in RAILS:
                ties.append((pin, RAILS[bit]))
            elif not isinstance(bit, int):
                raise ConvertError(f"{src}: port bit {pin} is {bit!r}")
            elif bit in nodes:
                ties.append((pin, nodes[bit]))
            else:
                nodes[bit] = pin

    # internal nets take a public name where they have one
    labels = {}
    for net, entry in netnames.items():
        for index, bit in indexed_bits(entry, f"{context}: net {net}"):
            label = (bool(entry.get("hide_name")), net if index is None else f"{net}_{index}")
            if isinstance(bit, int):
                labels[bit] = min(labels.get(bit, label), label)

    def node(bit):
        if bit not in nodes:
            base = spice_safe(labels.get(bit, (True, f"n{bit}"))[1])
            candidate, n = base, 1
            while candidate.upper() in used:
                candidate, n = f"{base}_{n}", n + 1
            claim(candidate, f"net {base}")
            nodes[bit] = candidate
        return nodes[bit]

    lines = []
    for inst, cell in instances.items():
        where = f"{src}: instance {inst}"
        kind = field(cell, "type", str, where)
        if attribute(cell, "src"):
            where += f" ({attribute(cell, 'src')})"
        if kind.startswith("$"):
            raise ConvertError(f"{where}: Yosys cell {kind} is not mapped to a kit cell")
        if kind not in cells:
            raise ConvertError(f"{where}: unknown cell {kind} (not in the kit file)")
        if cell.get("parameters"):
            raise ConvertError(f"{where}: parameters on {kind} are not supported")
        connections = field(cell, "connections", dict, where)
        for pin, bits in connections.items():
            if not isinstance(bits, list):
                raise ConvertError(f"{where}: not a Yosys JSON netlist (pin {pin})")
            if pin not in cells[kind]:
                raise ConvertError(f"{where}: cell {kind} has no pin {pin}")
            if pin in SUPPLY_PINS:
                raise ConvertError(f"{where}: supply pin {pin} is connected in the netlist")
        inst_name = "X" + spice_safe(inst)
        claim(inst_name, f"instance {inst}")

        row = []
        for pin in cells[kind]:
            bits = connections.get(pin, [])
            bit = bits[0] if len(bits) == 1 else None
            if pin in SUPPLY_PINS:
                row.append(SUPPLY_PINS[pin])
            elif not bits:
                if pin not in OUTPUT_PINS:
                    raise ConvertError(f"{where}: input pin {pin} of {kind} is not connected")
                open_node = spice_safe(f"nc_{inst}_{pin}")
                claim(open_node, f"open pin {inst}.{pin}")
                row.append(open_node)
            elif len(bits) != 1:
                raise ConvertError(f"{where}: pin {pin} gets {len(bits)} bits")
            elif isinstance(bit, str) and bit in RAILS:
                row.append(RAILS[bit])
            elif isinstance(bit, int):
                row.append(node(bit))
            else:
                raise ConvertError(f"{where}: pin {pin} is tied to {bit!r}")
        lines.append(f"{inst_name} {' '.join(row)} {kind}")

    lines += [f"Vtie{k} {a} {b} 0" for k, (a, b) in enumerate(ties)]
    return pins, lines, name


def render(pins, lines, name, source):
    generator = os.path.relpath(os.path.abspath(__file__), PROJECT)
    out = [f"* Generated by {generator} from {source}; do not edit.",
           "* Instantiates sky130_fd_sc_hd cells by name: include the kit's",
           "* sky130_fd_sc_hd.spice before this file.",
           f".subckt {name} {' '.join(pins)} VDD VSS"]
    out += lines
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", help="kit SPICE file with the cell subckts "
                        "(default: $PDK_ROOT/" + KIT_CELLS + ")")
    parser.add_argument("--top", help="module to convert (default: the top or the only one)")
    parser.add_argument("netlist", help="mapped netlist from write_json")
    parser.add_argument("spice", help="SPICE file to write")
    args = parser.parse_args(argv)
    prog = "netlist_spice.py"
    temporary = args.spice + ".tmp"
    try:
        cells_path = args.cells
        if cells_path is None:
            if not os.environ.get("PDK_ROOT"):
                raise ConvertError("PDK_ROOT is not set and --cells is not given")
            cells_path = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)
        cells = read_cell_ports(cells_path)
        pins, lines, name = convert(read_netlist(args.netlist), cells, args.netlist, args.top)
        with open(temporary, "w", encoding="utf-8") as f:
            f.write(render(pins, lines, name, args.netlist))
        os.replace(temporary, args.spice)
    except (ConvertError, OSError) as e:
        if os.path.exists(temporary):
            os.remove(temporary)
        print(f"{prog}: error: {e}", file=sys.stderr)
        return 1
    print(f"{prog}: wrote {args.spice} ({len(lines)} instances)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
