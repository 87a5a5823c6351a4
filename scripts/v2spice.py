#!/usr/bin/env python3
"""Convert a Yosys structural netlist of kit standard cells into one SPICE subcircuit.

Yosys's own write_spice does not serve (run on build/logic/pga_ctrl_mapped.v, Yosys 0.69): it writes each
cell's pins in the Liberty's order (A before X/Y, where sg13g2_stdcell.spice has X/Y A VDD VSS), leaves out
the cells' VDD/VSS pins and the subcircuit's supply ports (with stubs in the kit's order they become open
_NC nets, tied only by a connect -port per instance), names bus bits trim.0, turns an open pin into a silent
_NC net and an alias into a 0 V source (-buf DC). This script reads each cell's port order from the kit
file, ties VDD/VSS to vdd/vss and stops on each of those cases.

Input: the flat gate-level Verilog that `write_verilog -noattr -noexpr` writes after
mapping to the IHP SG13G2 standard cells (one module, non-ANSI port list, `input`,
`output` and `wire` declarations, kit-cell instances with named single-bit connections,
and `assign` statements that only alias nets or tie a net to a constant).

Output: `.subckt <module> <ports...> vdd vss`, ports in the module's order with each bus
expanded by ascending index (trim[0] -> trim0), one X line per cell whose nodes follow
the port order of that cell's .subckt in the kit's sg13g2_stdcell.spice (read from the
file, not assumed). The cells' VDD/VSS pins go to vdd/vss. A 1'b0/1'b1 constant is
driven by one sg13g2_tielo/sg13g2_tiehi instance. The kit file is not .included: the
deck that uses the subcircuit supplies the kit cells.

Anything else exits non-zero with a message: an unknown cell, a pin the cell does not
have or a cell pin left open, an assign that is not a plain alias, an x/z constant or a
constant on an input port, two ports shorted together (a SPICE subcircuit cannot
alias two pins: map with `insbuf`), an output port driven by nothing, net names that
clash once flattened (SPICE is case-insensitive), a missing or garbled file.
"""

import argparse
import os
import re
import sys

POWER = {"VDD": "vdd", "VSS": "vss"}
TIE = {0: "sg13g2_tielo", 1: "sg13g2_tiehi"}
CONST = None  # net-name slot of a constant bit: no net is named None
KIT_REL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class ConvertError(Exception):
    pass


# ----------------------------------------------------------------------------- kit file

def read_kit_ports(path):
    """Map cell name -> list of port names, in the order of the kit file's .subckt lines."""
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise ConvertError(f"cannot read kit cell file {path}: {e.strerror}")
    # join continuation lines
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells = {}
    for line in lines:
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt":
            ports = [t for t in tok[2:] if "=" not in t]
            cells[tok[1]] = ports
    if not cells:
        raise ConvertError(f"no .subckt found in kit cell file {path}")
    return cells


# ----------------------------------------------------------------------------- Verilog

TOKEN = re.compile(r"""
    (?P<ws>\s+)
  | (?P<esc>\\\S+)
  | (?P<const>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+)
  | (?P<num>\d+)
  | (?P<id>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{}.,;:=#])
  | (?P<op>[~!&|^?+\-*/%<>])
  | (?P<other>.)
""", re.X | re.S)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    out = []
    for m in TOKEN.finditer(text):
        kind = m.lastgroup
        if kind == "ws":
            continue
        val = m.group()
        if kind == "esc":
            kind, val = "id", val[1:]
        elif kind == "other":
            raise ConvertError(f"unexpected character {val!r} in netlist")
        out.append((kind, val))
    return out


def const_bits(tok):
    """'1'h0' -> [0]; width-first list LSB first; x/z bits give None."""
    m = re.fullmatch(r"(\d*)'[sS]?([bBhHdDoO])([0-9a-fA-FxXzZ_?]+)", tok)
    if not m:
        raise ConvertError(f"bad constant {tok!r}")
    width = int(m.group(1)) if m.group(1) else 32
    base = m.group(2).lower()
    digits = m.group(3).replace("_", "").lower()
    per = {"b": 1, "o": 3, "h": 4}.get(base)
    bits = []  # MSB first
    if per is None:  # decimal
        if not digits.isdigit():
            raise ConvertError(f"constant {tok!r} has x/z bits: cannot tie it")
        v = int(digits)
        bits = [(v >> i) & 1 for i in reversed(range(width))]
    else:
        for ch in digits:
            if ch in "xz?":
                bits += [None] * per
            else:
                v = int(ch, 16 if base == "h" else 8 if base == "o" else 2)
                bits += [(v >> i) & 1 for i in reversed(range(per))]
        if len(bits) < width:
            bits = [0] * (width - len(bits)) + bits
        bits = bits[len(bits) - width:]
    return list(reversed(bits))


class Parser:
    def __init__(self, tokens):
        self.t = tokens
        self.i = 0

    def peek(self, k=0):
        j = self.i + k
        return self.t[j] if j < len(self.t) else ("eof", "")

    def next(self):
        tok = self.peek()
        if tok[0] == "eof":
            raise ConvertError("netlist ends early (garbled or truncated file)")
        self.i += 1
        return tok

    def expect(self, val):
        tok = self.next()
        if tok[1] != val:
            raise ConvertError(f"expected {val!r}, found {tok[1]!r}")
        return tok

    def ident(self):
        kind, val = self.next()
        if kind != "id":
            raise ConvertError(f"expected a name, found {val!r}")
        return val

    def number(self):
        kind, val = self.next()
        if kind != "num":
            raise ConvertError(f"expected a number, found {val!r}")
        return int(val)


class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []       # names in header order
        self.dirs = {}             # port name -> input/output
        self.nets = {}             # net name -> (msb, lsb) or None for scalar
        self.net_order = []
        self.cells = []            # (type, inst, [(pin, bit or None)])
        self.assigns = []          # (lhs bits, rhs bits)


def parse_range(p):
    if p.peek()[1] != "[":
        return None
    p.expect("[")
    msb = p.number()
    p.expect(":")
    lsb = p.number()
    p.expect("]")
    return (msb, lsb)


def bits_of(mod, name):
    if name not in mod.nets:
        raise ConvertError(f"net {name!r} is used but not declared")
    rng = mod.nets[name]
    if rng is None:
        return [(name, None)]
    lo, hi = min(rng), max(rng)
    return [(name, i) for i in range(lo, hi + 1)]


def parse_primary(p, mod):
    """A net, a bit of a net, a constant or a concatenation -> list of bits, LSB first.
    A bit is (net name, index or None) or (CONST, 0/1/None)."""
    kind, val = p.peek()
    if kind == "const":
        p.next()
        return [(CONST, b) for b in const_bits(val)]
    if kind == "num":
        p.next()
        raise ConvertError(f"unsized constant {val!r} in netlist")
    if val == "{":
        p.next()
        parts = [parse_primary(p, mod)]
        while p.peek()[1] == ",":
            p.next()
            parts.append(parse_primary(p, mod))
        p.expect("}")
        bits = []
        for part in reversed(parts):  # the last item is the LSB end
            bits += part
        return bits
    if kind == "id":
        name = p.ident()
        if p.peek()[1] == "[":
            p.expect("[")
            idx = p.number()
            if p.peek()[1] == ":":
                raise ConvertError(f"part-select of {name!r} is not supported")
            p.expect("]")
            rng = mod.nets.get(name)
            if name not in mod.nets:
                raise ConvertError(f"net {name!r} is used but not declared")
            if rng is None or not (min(rng) <= idx <= max(rng)):
                raise ConvertError(f"bit {name}[{idx}] is outside its declaration")
            return [(name, idx)]
        return bits_of(mod, name)
    raise ConvertError(f"expected a net or constant, found {val!r}")


def parse_module(text):
    p = Parser(tokenize(text))
    if p.peek()[0] == "eof":
        raise ConvertError("netlist is empty")
    if p.peek()[1] != "module":
        raise ConvertError(f"expected 'module', found {p.peek()[1]!r}")
    p.next()
    mod = Module(p.ident())
    p.expect("(")
    if p.peek()[1] != ")":
        while True:
            kind, val = p.next()
            if kind != "id" or val in ("input", "output", "inout", "wire", "logic"):
                raise ConvertError("only a non-ANSI port list (names only) is supported")
            mod.port_order.append(val)
            if p.peek()[1] == ",":
                p.next()
                continue
            break
    p.expect(")")
    p.expect(";")
    while True:
        kind, val = p.next()
        if val == "endmodule":
            break
        if val in ("input", "output", "wire"):
            rng = parse_range(p)
            names = [p.ident()]
            while p.peek()[1] == ",":
                p.next()
                names.append(p.ident())
            p.expect(";")
            for n in names:
                if n in mod.nets and mod.nets[n] != rng:
                    raise ConvertError(f"net {n!r} declared twice with different widths")
                if n not in mod.nets:
                    mod.nets[n] = rng
                    mod.net_order.append(n)
                if val != "wire":
                    if n not in mod.port_order:
                        raise ConvertError(f"{val} {n!r} is not in the module's port list")
                    mod.dirs[n] = val
            continue
        if val == "assign":
            lhs = parse_primary(p, mod)
            p.expect("=")
            if p.peek()[0] == "op":
                raise ConvertError(f"assign to {lhs[0][0]} is not a plain alias "
                                   f"(operator {p.peek()[1]!r})")
            rhs = parse_primary(p, mod)
            if p.peek()[1] != ";":
                raise ConvertError(f"assign to {lhs[0][0]} is not a plain alias "
                                   f"(found {p.peek()[1]!r})")
            p.expect(";")
            if any(b[0] is CONST for b in lhs):
                raise ConvertError("assign to a constant")
            if len(lhs) != len(rhs):
                raise ConvertError(f"assign to {lhs[0][0]}: widths differ "
                                   f"({len(lhs)} vs {len(rhs)})")
            mod.assigns.append((lhs, rhs))
            continue
        if kind == "id" and val in ("inout", "reg", "always", "initial", "parameter",
                                     "localparam", "function", "task", "generate",
                                     "supply0", "supply1", "tri", "logic", "module"):
            raise ConvertError(f"construct {val!r} is not supported in a cell netlist")
        if kind == "id":
            ctype = val
            if p.peek()[1] == "#":
                raise ConvertError(f"cell {ctype}: parameter overrides are not supported")
            inst = p.ident()
            p.expect("(")
            conns = []
            if p.peek()[1] != ")":
                while True:
                    if p.peek()[0] == "eof":
                        raise ConvertError("netlist ends early (garbled or truncated file)")
                    if p.peek()[1] != ".":
                        raise ConvertError(f"cell {inst}: only named connections are supported")
                    p.expect(".")
                    pin = p.ident()
                    p.expect("(")
                    if p.peek()[1] == ")":
                        raise ConvertError(f"cell {inst} ({ctype}): pin {pin} is left open")
                    bits = parse_primary(p, mod)
                    p.expect(")")
                    if len(bits) != 1:
                        raise ConvertError(f"cell {inst} ({ctype}): pin {pin} connects "
                                           f"{len(bits)} bits, kit pins are single bits")
                    if any(c[0] == pin for c in conns):
                        raise ConvertError(f"cell {inst}: pin {pin} connected twice")
                    conns.append((pin, bits[0]))
                    if p.peek()[1] == ",":
                        p.next()
                        continue
                    break
            p.expect(")")
            p.expect(";")
            mod.cells.append((ctype, inst, conns))
            continue
        raise ConvertError(f"unexpected {val!r} in module {mod.name}")
    if p.peek()[0] != "eof":
        raise ConvertError(f"more than one module (found {p.peek()[1]!r} after endmodule): "
                           "flatten the design first")
    for n in mod.port_order:
        if n not in mod.dirs:
            raise ConvertError(f"port {n!r} has no input/output declaration")
        if mod.dirs[n] not in ("input", "output"):
            raise ConvertError(f"port {n!r}: only input and output ports are supported")
    return mod


# ----------------------------------------------------------------------------- nets

def flat_name(bit):
    name, idx = bit
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not re.match(r"[A-Za-z_]", base):
        base = "n" + base
    return base if idx is None else f"{base}{idx}"


def convert(vtext, kit_ports, source="rtl/pga_ctrl.sv", expect_ports=None, notes=()):
    mod = parse_module(vtext)

    # union-find over net bits and constants
    parent = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    def union(a, b):
        ra, rb = find(a), find(b)
        if ra != rb:
            parent[rb] = ra

    all_bits = []
    for n in mod.net_order:
        for b in bits_of(mod, n):
            all_bits.append(b)
            find(b)
    for lhs, rhs in mod.assigns:
        for a, b in zip(lhs, rhs):
            if b == (CONST, None):
                raise ConvertError(f"assign {a[0]}: x/z constant cannot be tied")
            union(a, b)

    port_bits = []
    for n in mod.port_order:
        port_bits += bits_of(mod, n)
    is_port = {b: mod.dirs[b[0]] for b in port_bits}

    classes = {}
    for b in all_bits + [(CONST, 0), (CONST, 1)]:
        classes.setdefault(find(b), []).append(b)

    used_consts = set()
    name_of_class = {}
    for root, members in classes.items():
        ports = [m for m in members if m in is_port]
        consts = sorted({m[1] for m in members if m[0] is CONST})
        if len(ports) > 1:
            raise ConvertError("ports " + " and ".join(f"{p[0]}" + ("" if p[1] is None else f"[{p[1]}]")
                                                        for p in ports)
                               + " are shorted together: a subcircuit cannot alias two pins "
                               "(map with insbuf)")
        if len(consts) > 1:
            raise ConvertError("a net is tied to both 0 and 1")
        if consts and ports and is_port[ports[0]] == "input":
            raise ConvertError(f"input port {ports[0][0]} is tied to a constant")
        if ports:
            name_of_class[root] = flat_name(ports[0])
        elif consts:
            name_of_class[root] = "tie_lo" if consts[0] == 0 else "tie_hi"
        else:
            name_of_class[root] = flat_name(members[0])
        if consts and len(members) > 1:
            used_consts.add(consts[0])

    def node(bit):
        if bit[0] is CONST:
            if bit[1] is None:
                raise ConvertError("x/z constant on a cell pin cannot be tied")
            used_consts.add(bit[1])
        return name_of_class[find(bit)]

    # cells
    lines = []
    counts = {}
    touched = set()
    inst_names = set()
    for ctype, inst, conns in mod.cells:
        if ctype not in kit_ports:
            raise ConvertError(f"cell {inst}: {ctype} is not a kit cell "
                               "(not in the kit's sg13g2_stdcell.spice)")
        order = kit_ports[ctype]
        cmap = dict(conns)
        for pin in cmap:
            if pin not in order:
                raise ConvertError(f"cell {inst}: {ctype} has no pin {pin} "
                                   f"(kit pins: {' '.join(order)})")
            if pin in POWER:
                raise ConvertError(f"cell {inst}: power pin {pin} must not be connected "
                                   "in the netlist (it goes to vdd/vss)")
        nodes = []
        for pin in order:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pin in cmap:
                nd = node(cmap[pin])
                touched.add(find(cmap[pin]))
                nodes.append(nd)
            else:
                raise ConvertError(f"cell {inst}: pin {pin} of {ctype} is not connected")
        xname = "X" + re.sub(r"[^A-Za-z0-9_]", "_", inst)
        if xname.lower() in inst_names:
            raise ConvertError(f"instance name {xname} clashes after flattening")
        inst_names.add(xname.lower())
        lines.append(f"{xname} {' '.join(nodes)} {ctype}")
        counts[ctype] = counts.get(ctype, 0) + 1

    # tie cells for constants in use
    for v in sorted(used_consts):
        ctype = TIE[v]
        if ctype not in kit_ports:
            raise ConvertError(f"constant {v} needs {ctype}, which the kit file lacks")
        outs = [pn for pn in kit_ports[ctype] if pn not in POWER]
        if len(outs) != 1:
            raise ConvertError(f"{ctype} in the kit file has pins {kit_ports[ctype]}: "
                               "expected one output and VDD VSS")
        nodes = [POWER[pn] if pn in POWER else name_of_class[find((CONST, v))]
                 for pn in kit_ports[ctype]]
        xname = "Xtie_lo" if v == 0 else "Xtie_hi"
        lines.append(f"{xname} {' '.join(nodes)} {ctype}")
        counts[ctype] = counts.get(ctype, 0) + 1
        touched.add(find((CONST, v)))

    # every output port must be driven by something
    for b in port_bits:
        if is_port[b] == "output" and find(b) not in touched:
            raise ConvertError(f"output port {flat_name(b)} is connected to no cell")

    # node names must be unique once flattened (SPICE is case-insensitive)
    seen = {}
    for root, nm in name_of_class.items():
        key = nm.lower()
        if key in ("vdd", "vss", "0", "gnd"):
            raise ConvertError(f"net {nm} clashes with a supply or ground node")
        if key in seen and seen[key] != root:
            raise ConvertError(f"nets clash once flattened: {nm}")
        seen[key] = root

    pins = [flat_name(b) for b in port_bits] + ["vdd", "vss"]
    if expect_ports is not None and pins != list(expect_ports):
        raise ConvertError("subcircuit pins differ from the expected list:\n  got      "
                           + " ".join(pins) + "\n  expected " + " ".join(expect_ports))

    head = [
        f"* {mod.name}: generated by `make logic` from {source} by scripts/v2spice.py.",
        "* Do not edit by hand: change the RTL or mk/logic.mk and run `make logic`.",
        "* Kit cells (sg13g2_stdcell.spice) are not included here: the deck supplies them.",
        "* Cells: " + ", ".join(f"{counts[c]} {c}" for c in sorted(counts)) + ".",
    ]
    head += [f"* {n}" for n in notes]
    body = [f".subckt {mod.name} {' '.join(pins)}"] + lines + [f".ends {mod.name}"]
    return "\n".join(head + body) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist", nargs="?", default="build/logic/pga_ctrl_mapped.v",
                    help="Yosys structural Verilog (default: %(default)s)")
    ap.add_argument("-o", "--output", default="cells/pga_ctrl.spice",
                    help="SPICE file to write (default: %(default)s)")
    ap.add_argument("--kit-spice", default=None,
                    help="kit standard-cell SPICE file (default: $PDK_ROOT/" + KIT_REL + ")")
    ap.add_argument("--source", default="rtl/pga_ctrl.sv",
                    help="RTL named in the header (default: %(default)s)")
    ap.add_argument("--expect-ports", default=None,
                    help="space-separated subcircuit pins the result must have")
    ap.add_argument("--note", action="append", default=[],
                    help="comment line for the header (repeatable)")
    a = ap.parse_args(argv)
    try:
        kit = a.kit_spice
        if kit is None:
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise ConvertError("PDK_ROOT is not set and --kit-spice is not given")
            kit = os.path.join(root, KIT_REL)
        kit_ports = read_kit_ports(kit)
        try:
            with open(a.netlist, encoding="utf-8") as f:
                vtext = f.read()
        except (OSError, UnicodeDecodeError) as e:
            raise ConvertError(f"cannot read netlist {a.netlist}: {e}")
        expect = a.expect_ports.split() if a.expect_ports else None
        out = convert(vtext, kit_ports, a.source, expect, a.note)
    except ConvertError as e:
        print(f"v2spice: error: {e}", file=sys.stderr)
        return 1
    tmp = a.output + ".tmp"
    with open(tmp, "w", encoding="utf-8") as f:
        f.write(out)
    os.replace(tmp, a.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
