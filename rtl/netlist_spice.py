#!/usr/bin/env python3
"""Write a Yosys gate-level netlist of sky130_fd_sc_hd cells as a SPICE subcircuit."""

import argparse
import os
import re
import sys

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
# Output pin names of the kit's cells; only these may be left unconnected.
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK", "Z"}
RAILS = ("VDD", "VSS")


class ConvertError(Exception):
    """Input that the converter cannot turn into a netlist."""



def read_cell_ports(path):
    """Map each .subckt name in a SPICE file to its list of pins."""
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            raw = f.read().splitlines()
    except OSError as e:
        raise ConvertError(f"cannot read cell file {path}: {e.strerror}")
    # Join continuation lines ('+' at the start of the next line).
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise ConvertError(f"{path}: .subckt line without a name")
            pins = [w for w in words[2:] if "=" not in w]
            cells[words[1]] = pins
    if not cells:
        raise ConvertError(f"{path}: no .subckt found")
    return cells



TOKEN_RE = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<number>\d+\s*'\s*[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<ident>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{};,.:=#])
""", re.VERBOSE | re.DOTALL)


class Token:
    def __init__(self, kind, text, line):
        self.kind, self.text, self.line = kind, text, line


def tokenize(text, src):
    tokens = []
    pos, line = 0, 1
    while pos < len(text):
        m = TOKEN_RE.match(text, pos)
        if not m:
            bad = text[pos:pos + 20].split("\n")[0]
            raise ConvertError(f"{src}:{line}: cannot parse near {bad!r}")
        kind = m.lastgroup
        value = m.group()
        if kind == "escaped":
            tokens.append(Token("ident", value[1:], line))
        elif kind not in ("space", "comment"):
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        pos = m.end()
    tokens.append(Token("eof", "", line))
    return tokens



class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []          # names in header order
        self.directions = {}     # port name -> input/output/inout
        self.ranges = {}         # net name -> (left, right) or None
        self.assigns = []        # (lhs bits, rhs bits, line)
        self.instances = []      # (cell type, instance name, {pin: bits}, line)


class Parser:
    def __init__(self, tokens, src):
        self.toks, self.i, self.src = tokens, 0, src

    def peek(self):
        return self.toks[self.i]

    def take(self, text=None, kind=None):
        tok = self.toks[self.i]
        if (text is not None and tok.text != text) or \
           (kind is not None and tok.kind != kind):
            want = repr(text) if text is not None else kind
            got = repr(tok.text) if tok.kind != "eof" else "end of file"
            raise ConvertError(f"{self.src}:{tok.line}: expected {want}, got {got}")
        self.i += 1
        return tok

    def error(self, msg, tok=None):
        tok = tok or self.peek()
        return ConvertError(f"{self.src}:{tok.line}: {msg}")

    def parse(self):
        modules = {}
        while self.peek().kind != "eof":
            mod = self.parse_module()
            if mod.name in modules:
                raise self.error(f"module {mod.name} defined twice")
            modules[mod.name] = mod
        if not modules:
            raise self.error("no module found")
        return modules

    def parse_module(self):
        self.take("module")
        mod = Module(self.take(kind="ident").text)
        self.take("(")
        if self.peek().text != ")":
            while True:
                tok = self.take(kind="ident")
                if tok.text in ("input", "output", "inout", "wire"):
                    raise self.error("ANSI-style port declarations are not supported", tok)
                mod.ports.append(tok.text)
                if self.peek().text == ",":
                    self.take(",")
                    continue
                break
        self.take(")")
        self.take(";")
        while True:
            tok = self.peek()
            if tok.kind == "eof":
                raise self.error(f"module {mod.name} has no endmodule")
            if tok.text == "endmodule":
                self.take()
                break
            if tok.text in ("input", "output", "inout", "wire"):
                self.parse_decl(mod)
            elif tok.text == "assign":
                self.parse_assign(mod)
            elif tok.kind == "ident" and tok.text not in ("reg", "always", "initial"):
                self.parse_instance(mod)
            else:
                raise self.error(f"unexpected {tok.text!r}")
        for p in mod.ports:
            if p not in mod.directions:
                raise ConvertError(f"{self.src}: port {p} of {mod.name} has no direction")
        return mod

    def parse_number(self):
        tok = self.take(kind="number")
        if "'" in tok.text:
            raise self.error(f"expected a plain number, got {tok.text!r}", tok)
        return int(tok.text)

    def parse_range(self):
        if self.peek().text != "[":
            return None
        self.take("[")
        left = self.parse_number()
        self.take(":")
        right = self.parse_number()
        self.take("]")
        return (left, right)

    def parse_decl(self, mod):
        kind = self.take().text
        rng = self.parse_range()
        while True:
            tok = self.take(kind="ident")
            name = tok.text
            if kind == "wire":
                if name in mod.ranges and mod.ranges[name] != rng:
                    raise self.error(f"net {name} declared with two widths", tok)
            else:
                if name not in mod.ports:
                    raise self.error(f"{kind} {name} is not in the port list", tok)
                mod.directions[name] = kind
                if name in mod.ranges and mod.ranges[name] != rng:
                    raise self.error(f"net {name} declared with two widths", tok)
            mod.ranges[name] = rng
            if self.peek().text == ",":
                self.take(",")
                continue
            break
        self.take(";")

    def parse_assign(self, mod):
        line = self.take("assign").line
        lhs = self.parse_expr(mod)
        self.take("=")
        rhs = self.parse_expr(mod)
        if self.peek().text != ";":
            raise self.error("assign is not a plain alias or constant tie")
        self.take(";")
        if len(lhs) != len(rhs):
            raise ConvertError(f"{self.src}:{line}: assign widths differ "
                               f"({len(lhs)} vs {len(rhs)} bits)")
        for bit in lhs:
            if bit[0] == "const":
                raise ConvertError(f"{self.src}:{line}: constant on the left of assign")
        mod.assigns.append((lhs, rhs, line))

    def parse_instance(self, mod):
        cell_tok = self.take(kind="ident")
        if self.peek().text == "#":
            raise self.error(f"parameters on instance of {cell_tok.text} are not supported")
        inst = self.take(kind="ident").text
        self.take("(")
        pins = {}
        if self.peek().text != ")":
            while True:
                if self.peek().kind == "eof":
                    raise self.error(f"instance {inst}: file ends inside the pin list")
                if self.peek().text != ".":
                    raise self.error(f"instance {inst}: only named pin connections are supported")
                self.take(".")
                pin = self.take(kind="ident").text
                if pin in pins:
                    raise self.error(f"instance {inst}: pin {pin} connected twice")
                self.take("(")
                pins[pin] = [] if self.peek().text == ")" else self.parse_expr(mod)
                self.take(")")
                if self.peek().text == ",":
                    self.take(",")
                    continue
                break
        self.take(")")
        self.take(";")
        mod.instances.append((cell_tok.text, inst, pins, cell_tok.line))

    def parse_expr(self, mod):
        """Return the bits of an expression, most significant first.

        A bit is ("net", name, index or None) or ("const", "0" or "1")."""
        tok = self.peek()
        if tok.text == "{":
            self.take("{")
            bits = self.parse_expr(mod)
            while self.peek().text == ",":
                self.take(",")
                bits += self.parse_expr(mod)
            self.take("}")
            return bits
        if tok.kind == "number":
            return self.parse_constant()
        if tok.kind != "ident":
            raise self.error(f"unexpected {tok.text!r} in expression")
        self.take()
        name = tok.text
        if name not in mod.ranges:
            raise self.error(f"net {name} is not declared", tok)
        rng = mod.ranges[name]
        if self.peek().text != "[":
            if rng is None:
                return [("net", name, None)]
            step = -1 if rng[0] >= rng[1] else 1
            return [("net", name, i) for i in range(rng[0], rng[1] + step, step)]
        if rng is None:
            raise self.error(f"select on scalar net {name}", tok)
        self.take("[")
        left = self.parse_number()
        right = left
        if self.peek().text == ":":
            self.take(":")
            right = self.parse_number()
        self.take("]")
        lo, hi = min(rng), max(rng)
        for i in (left, right):
            if not lo <= i <= hi:
                raise self.error(f"index {i} outside {name}[{rng[0]}:{rng[1]}]", tok)
        step = -1 if left >= right else 1
        return [("net", name, i) for i in range(left, right + step, step)]

    def parse_constant(self):
        tok = self.take(kind="number")
        m = re.fullmatch(r"(\d+)\s*'\s*([bBoOdDhH])\s*([0-9a-fA-FxXzZ_?]+)", tok.text)
        if not m:
            raise self.error(f"unsized constant {tok.text!r}", tok)
        width = int(m.group(1))
        base = {"b": 2, "o": 8, "d": 10, "h": 16}[m.group(2).lower()]
        digits = m.group(3).replace("_", "")
        if re.search(r"[xXzZ?]", digits):
            raise self.error(f"constant {tok.text} has x or z bits", tok)
        try:
            value = int(digits, base)
        except ValueError:
            raise self.error(f"bad constant {tok.text!r}", tok)
        if width < 1 or value >= (1 << width):
            raise self.error(f"constant {tok.text} does not fit its width", tok)
        return [("const", str((value >> i) & 1)) for i in range(width - 1, -1, -1)]



def spice_safe(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


class Nets:
    """Union-find over net bits; each group holds at most one subckt pin."""

    def __init__(self):
        self.parent = {}
        self.pin = {}        # root -> subckt pin name (port bit or rail)
        self.shorts = []     # pairs of subckt pins joined by a 0 V source

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def fix(self, key, pin):
        self.pin[self.find(key)] = pin

    def union(self, a, b, where):
        ra, rb = self.find(a), self.find(b)
        if ra == rb:
            return
        pa, pb = self.pin.get(ra), self.pin.get(rb)
        if pa and pb:
            if pa in RAILS and pb in RAILS:
                raise ConvertError(f"{where}: ties VDD to VSS")
            self.shorts.append((pa, pb))
            return
        self.parent[rb] = ra
        if pb:
            self.pin[ra] = pb


def bit_key(bit):
    if bit[0] == "const":
        return ("rail", "VDD" if bit[1] == "1" else "VSS")
    return ("net", bit[1], bit[2])


def convert(verilog_text, cells, src="<input>", top=None):
    """Netlist the module `top`: return (subckt pins, element lines, name)."""
    modules = Parser(tokenize(verilog_text, src), src).parse()
    if top is None:
        if len(modules) != 1:
            raise ConvertError(f"{src}: {len(modules)} modules; name the top with --top")
        top = next(iter(modules))
    if top not in modules:
        raise ConvertError(f"{src}: no module {top}")
    mod = modules[top]

    nets = Nets()
    used = {}                       # upper-case node name -> owner, for clashes

    def claim(name, owner):
        key = name.upper()
        if key in used:
            raise ConvertError(f"{src}: node name {name} of {owner} clashes with {used[key]}")
        used[key] = owner

    for rail in RAILS:
        claim(rail, "supply")
        nets.fix(("rail", rail), rail)
    subckt_pins = []
    for port in mod.ports:
        rng = mod.ranges[port]
        if rng is None:
            bits = [(port, None, port.upper())]
        else:
            bits = [(port, i, f"{port.upper()}{i}")
                    for i in range(min(rng), max(rng) + 1)]
        for name, index, pin in bits:
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", pin):
                raise ConvertError(f"{src}: port {name} does not make a SPICE pin name")
            claim(pin, f"port {name}")
            nets.fix(("net", name, index), pin)
            subckt_pins.append(pin)

    for lhs, rhs, line in mod.assigns:
        for a, b in zip(lhs, rhs):
            nets.union(bit_key(a), bit_key(b), f"{src}:{line}")

    node_names = {}                 # root -> node name

    def node(bit):
        root = nets.find(bit_key(bit))
        if root in nets.pin:
            return nets.pin[root]
        if root not in node_names:
            _, name, index = root
            base = spice_safe(name if index is None else f"{name}_{index}")
            cand, n = base, 1
            while cand.upper() in used:
                cand, n = f"{base}_{n}", n + 1
            claim(cand, f"net {name}")
            node_names[root] = cand
        return node_names[root]

    lines = []
    for cell, inst, conns, line in mod.instances:
        where = f"{src}:{line}: instance {inst}"
        if cell not in cells:
            raise ConvertError(f"{where}: unknown cell {cell} (not in the kit file)")
        kit_pins = cells[cell]
        for pin in conns:
            if pin not in kit_pins:
                raise ConvertError(f"{where}: cell {cell} has no pin {pin}")
            if pin in SUPPLY_PINS:
                raise ConvertError(f"{where}: supply pin {pin} is connected in the netlist")
        inst_name = "X" + spice_safe(inst)
        claim(inst_name, f"instance {inst}")
        nodes = []
        for pin in kit_pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = conns.get(pin, [])
            if not bits:
                if pin not in OUTPUT_PINS:
                    raise ConvertError(f"{where}: input pin {pin} of {cell} is not connected")
                dangling = spice_safe(f"nc_{inst}_{pin}")
                claim(dangling, f"unconnected pin {inst}.{pin}")
                nodes.append(dangling)
                continue
            if len(bits) != 1:
                raise ConvertError(f"{where}: pin {pin} gets {len(bits)} bits")
            nodes.append(node(bits[0]))
        lines.append(f"{inst_name} {' '.join(nodes)} {cell}")
    for k, (a, b) in enumerate(nets.shorts):
        lines.append(f"Vtie{k} {a} {b} 0")
    return subckt_pins, lines, mod.name


def render(subckt_pins, lines, name, generator, source):
    out = [f"* Generated by {generator} from {source}; do not edit.",
           "* Instantiates sky130_fd_sc_hd cells by name: include the kit's",
           "* sky130_fd_sc_hd.spice before this file.",
           f".subckt {name} {' '.join(subckt_pins)} VDD VSS"]
    out += lines
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--cells", help="kit SPICE file with the cell subckts "
                    "(default: $PDK_ROOT/" + KIT_CELLS + ")")
    ap.add_argument("--top", help="module to convert (default: the only one)")
    ap.add_argument("verilog", help="mapped netlist from write_verilog -noattr")
    ap.add_argument("spice", help="SPICE file to write")
    args = ap.parse_args(argv)
    prog = "netlist_spice.py"
    try:
        cells_path = args.cells
        if cells_path is None:
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise ConvertError("PDK_ROOT is not set and --cells is not given")
            cells_path = os.path.join(root, KIT_CELLS)
        cells = read_cell_ports(cells_path)
        try:
            with open(args.verilog, encoding="utf-8") as f:
                text = f.read()
        except (OSError, UnicodeDecodeError) as e:
            raise ConvertError(f"cannot read {args.verilog}: {e}")
        pins, lines, name = convert(text, cells, args.verilog, args.top)
        generator = os.path.relpath(os.path.abspath(__file__))
        if generator.startswith(".."):
            generator = os.path.basename(__file__)
        text = render(pins, lines, name, generator, args.verilog)
        tmp = args.spice + ".tmp"
        with open(tmp, "w", encoding="utf-8") as f:
            f.write(text)
        os.replace(tmp, args.spice)
    except ConvertError as e:
        print(f"{prog}: error: {e}", file=sys.stderr)
        return 1
    except OSError as e:
        print(f"{prog}: error: {e}", file=sys.stderr)
        return 1
    print(f"{prog}: wrote {args.spice} ({len(lines)} instances)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
