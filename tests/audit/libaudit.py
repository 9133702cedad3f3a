#!/usr/bin/env python3
"""Independent audit of the thick Liberty (issue 14): thickhop__<corner>.lib against the
audit's own simulation.

What is independent of what:
- Netlists: the audit's own flat Magic extraction of each cell's paint flattened first
  (tests/audit/extract.sh -> build/audit/pexflat), not the characteriser's hierarchical
  one.  Only the layout and the kit's models are shared.
- Decks and measurement code: written here from tests/audit/CONVENTIONS.md and the
  Verilog models (cells/<cell>.v); no procedure of scripts/char*.tcl or thickhop/*.tcl is
  read or imported.  The Liberty is only read for its structure (which groups exist,
  their `when`, the table indices) and for the numbers being judged.
- The Liberty parser is generic (nested groups, simple and complex attributes); which
  groups are sampled follows the file, not a list of arcs written here.

What is sampled: every table of every thick cell at tt_025C_3v30 and ss_100C_3v00 at the
datasheet point (0.25 ns, 5 fF; 7 x 7 tables), one more grid point and one point between
grid points (seeded by common.seed(cell, group, table)); pin capacitances, leakage per
state and the cell's mean (also at tt_125C_3v30), setup/hold/recovery/removal, the
timing_sense seen in the runs; at ff_n40C_3v60 and tt_125C_3v30 also the datasheet point
of every arc and the constraints.  One ngspice session per cell and process corner
(tt_125C shares tt's: the temperature is switched inside), cut in parts for the workers.

Benches (CONVENTIONS.md, and where it is silent the audit's own choice, stated here):
- a combinational edge on which the input rises starts from the DC point of the side
  state, one on which it falls follows such a rising edge (CONVENTIONS.md); a flop's state is
  reached by clocked operation (Q captured by a clock edge; a reset asserted last), the
  Q = 0 a reset leaves being a different starting point (setup_rising rise_constraint
  24-47 ps smaller after a reset);
- a combinational edge's energy window and history are CONVENTIONS.md's (a fixed W after
  the ramp; the falling input edge follows a rising one); a flop's windows end when the
  output is within 2 % of its rail and the supply current, less the rising loads'
  C dv/dt, is below 0.3 uA (else the run is repeated, longer); the rising loads' missing
  charge C (V - v) is added, their C V^2 taken off;
- input-pin energies: each edge 4 ns after the same pin's opposite edge (CONVENTIONS
  pairs them 15 ns apart; same result within 0.15 fJ), the opposite edge leaving any
  floating node as a toggling input does;
- constraints by bisection over +-2 ns, 9 halvings (8 ps), Q judged 18 ns after CLK.

Subcommands (python3 tests/audit/libaudit.py ...):
  measure [--jobs N]        simulate the sample points -> build/audit/meas.json
  compare LIBDIR [--meas F] [--report F] [--datasheets DIR]
                            judge a Liberty folder (and the datasheets) against meas.json;
                            exit 1 on a failure, on an entry type not sampled, on a group
                            without measurements (re-run measure), on a table type the
                            audit does not know, on a shape that CONVENTIONS rules out
  datasheets [DIR] [--meas F]  judge only the datasheet figures
  plant [--meas F]          planted faults on copies of the Liberty; each must be caught
  selftest                  every gate just inside and just outside its limit

Tolerances: delay max(15 %, 15 ps) (a 0.1 ns floor), transition and capacitance 15 %;
energy 25 % with a 2 fJ floor, leakage 25 % with a 1 fW floor; constraints max(15 %,
50 ps); timing_sense exact.  No PDK (common.nokit()): every subcommand prints the one line nokit: <what is missing>, exit 1.
"""
import argparse
import concurrent.futures
import json
import math
import os
import random
import re
import shutil
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402

LIB = "thickhop"
LIBDIR = os.path.join(common.BUILD, LIB, "lib")
DSDIR = os.path.join(common.BUILD, LIB, "datasheets")
MEAS = os.path.join(common.AUDIT, "meas.json")
WORK = os.path.join(common.AUDIT, "work")
PLANTED = os.path.join(common.AUDIT, "planted")
CELLS = os.path.join(common.ROOT, "cells")

MAIN = ["tt_025C_3v30", "ss_100C_3v00"]      # every entry sampled
LEAK_ONLY = ["tt_125C_3v30"]                  # leakage also here
DS_ONLY = ["ff_n40C_3v60", "tt_125C_3v30"]    # datasheet points (one per arc edge)
DS_SLEW, DS_LOAD = 0.25, 0.005                # the datasheet point (ns, pF)
CAP_SLEW, CAP_LOAD = 0.5, 0.010               # capacitance bench point
OTHER_LOAD = 0.005                            # every other output, always

# gates
TOL = {"delay": 0.15, "transition": 0.15, "capacitance": 0.15,
       "energy": 0.25, "leakage": 0.25}
# Energy floor: internal energy can be near zero or negative (an input edge couples into
# the supplies at fast slews), so its error is |lib - sim| / max(|sim|, ENERGY_FLOOR).
# 2 fJ: well under the 5.4 fJ (C V^2) of the smallest load, 0.5 fF, at 3.3 V, and about
# the resolution of the figure itself: internal energy is the supply integral less C V^2,
# up to 0.87 pJ at 80 fF, so 0.2 % of the integral is 1.7 fJ.  A factor of 2 or a swapped
# table is still seen wherever the energy is worth a number.
ENERGY_FLOOR = 0.002        # pJ
# ... and for an output's energy table, never below 5 % of the switching energy C V^2 of
# the load at the point: a tool adds C V^2 / 2 per output transition on top of the table,
# so an error below that is below 10 % of what the event costs.  Between grid points a
# curve that swings from -7 to +15 fJ between two loads (inv_4 fall_power at ss) is
# interpolated 1 fJ off; a factor of 2 or a swapped table is still caught wherever the
# internal energy is a tenth of C V^2 or more.
SWITCH_FRAC = 0.05
# Leakage floor: CONVENTIONS reports a state below 1 fW as 0, so 1 fW is the resolution
# of the figure itself.
LEAK_FLOOR = 0.001          # pW
# Delay floor: at input slews of 1.5-4 ns (ramps of 2.5-6.7 ns) the output switches
# within the input ramp and the 50 %-50 % delay is a small difference of two late
# crossings, near zero or negative; between grid points the table's linear interpolation
# of that curve is off by up to ~13 ps there.  The delay error is |lib - sim| /
# max(|sim|, 0.1 ns), i.e. max(15 %, 15 ps), the constraints' max(15 %, 50 ps) made 3x
# tighter.  Delays at the datasheet point are 0.1-2 ns, so a factor of 2, a swapped edge
# or min for max is still caught on every table.
DELAY_FLOOR = 0.1           # ns
CON_REL, CON_ABS = 0.15, 0.050   # constraints: max(15 %, 50 ps)

KIND = {"cell_rise": "delay", "cell_fall": "delay",
        "rise_transition": "transition", "fall_transition": "transition",
        "rise_power": "energy", "fall_power": "energy",
        "capacitance": "capacitance", "rise_capacitance": "capacitance",
        "fall_capacitance": "capacitance",
        "leakage_power": "leakage", "cell_leakage_power": "leakage",
        "timing_sense": "sense"}
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising")


def kind_of(entry):
    if "." in entry:            # setup_rising.rise_constraint ...
        return "constraint"
    return KIND[entry]


# ---------------------------------------------------------------------------------
# Liberty: a generic parser and writer
# ---------------------------------------------------------------------------------
class Group:
    """a Liberty group: TYPE (ARGS) { items }; items are ['attr', name, raw value],
    ['complex', name, [raw args]] or ['group', Group]; raw tokens keep their quotes"""

    def __init__(self, gtype, args):
        self.type, self.args, self.items = gtype, args, []

    def groups(self, gtype=None):
        return [it[1] for it in self.items
                if it[0] == "group" and (gtype is None or it[1].type == gtype)]

    def attr(self, name, default=None):
        for it in self.items:
            if it[0] == "attr" and it[1] == name:
                return unquote(it[2])
        return default

    def set_attr(self, name, value):
        for it in self.items:
            if it[0] == "attr" and it[1] == name:
                it[2] = value
                return
        self.items.insert(0, ["attr", name, value])

    def cplx(self, name):
        for it in self.items:
            if it[0] == "complex" and it[1] == name:
                return [unquote(a) for a in it[2]]
        return None

    def set_cplx(self, name, args):
        for it in self.items:
            if it[0] == "complex" and it[1] == name:
                it[2] = args
                return
        self.items.append(["complex", name, args])

    def name(self):
        return unquote(self.args[0]) if self.args else ""


def unquote(tok):
    return tok[1:-1] if len(tok) >= 2 and tok[0] == '"' and tok[-1] == '"' else tok


TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\s*\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+',
                   re.S)


def tokenize(text):
    out = []
    for m in TOKEN.finditer(text):
        t = m.group(0)
        if t[0].isspace() or t.startswith("/*") or t.startswith("//") or t[0] == "\\":
            continue
        out.append(t)
    return out


def parse_liberty(text):
    """the top group (library) of a Liberty text"""
    toks = tokenize(text)
    pos = [0]

    def peek(k=0):
        return toks[pos[0] + k] if pos[0] + k < len(toks) else None

    def take(expect=None):
        t = toks[pos[0]]
        if expect is not None and t != expect:
            raise ValueError("liberty: expected %r, got %r near token %d" % (expect, t, pos[0]))
        pos[0] += 1
        return t

    def statement(parent):
        name = take()
        if peek() == ":":
            take(":")
            val = take()
            while peek() not in (";", "}", None) and toks[pos[0] + 1:pos[0] + 2] != [":"]:
                # a value of several words (rare): keep them joined
                if peek() in ("(", "{"):
                    break
                val += " " + take()
            if peek() == ";":
                take(";")
            parent.items.append(["attr", name, val])
            return
        take("(")
        args = []
        while peek() != ")":
            if peek() == ",":
                take(",")
                continue
            args.append(take())
        take(")")
        if peek() == "{":
            take("{")
            g = Group(name, args)
            while peek() != "}":
                statement(g)
            take("}")
            parent.items.append(["group", g])
        else:
            if peek() == ";":
                take(";")
            parent.items.append(["complex", name, args])

    root = Group("<root>", [])
    while pos[0] < len(toks):
        statement(root)
    return root.groups()[0]


def write_liberty(group, indent=0):
    """the text of a group (the inverse of parse_liberty, formatting aside)"""
    pad = "  " * indent
    lines = ["%s%s (%s) {" % (pad, group.type, ", ".join(group.args))]
    for it in group.items:
        if it[0] == "attr":
            lines.append("%s  %s : %s;" % (pad, it[1], it[2]))
        elif it[0] == "complex":
            if len(it[2]) > 1:
                sep = ", \\\n%s    " % pad
                lines.append("%s  %s (%s);" % (pad, it[1], sep.join(it[2])))
            else:
                lines.append("%s  %s (%s);" % (pad, it[1], ", ".join(it[2])))
        else:
            lines.append(write_liberty(it[1], indent + 1))
    lines.append(pad + "}")
    return "\n".join(lines)


def read_lib(path):
    with open(path) as f:
        return parse_liberty(f.read())


def lib_path(libdir, corner):
    return os.path.join(libdir, "%s__%s.lib" % (LIB, corner))


def floats(s):
    return [float(x) for x in s.replace(",", " ").split()]


class Table:
    """a lookup table: values (rows over index_1, columns over index_2), indices"""

    def __init__(self, lib, g):
        self.group = g
        tmpl = None
        for tt in ("lu_table_template", "power_lut_template"):
            for t in lib.groups(tt):
                if t.name() == g.name():
                    tmpl = t
        rows = [floats(r) for r in (g.cplx("values") or [])]
        self.idx = []
        for k in ("index_1", "index_2"):
            v = g.cplx(k) or (tmpl.cplx(k) if tmpl is not None else None)
            if v:
                self.idx.append(floats(v[0]))
        self.vars = [tmpl.attr("variable_%d" % k) for k in (1, 2, 3)] if tmpl is not None else []
        if len(self.idx) == 2:
            self.values = rows
        elif len(self.idx) == 1:
            self.values = [[x] for x in rows[0]] if len(rows) == 1 else [[r[0]] for r in rows]
        else:
            self.values = [[rows[0][0]]]
        if len(self.idx) == 2 and self.vars and self.vars[0] and "capacitance" in self.vars[0]:
            raise SystemExit("audit: table %s has load as variable_1 (not handled)" % g.name())

    def scalar(self):
        return self.values[0][0]

    def at(self, slew, load=None):
        """bilinear interpolation on the grid (exact on grid points); no extrapolation"""
        if not self.idx:
            return self.scalar()
        i, u = locate(self.idx[0], slew)
        i1 = min(i + 1, len(self.idx[0]) - 1)
        if len(self.idx) == 1:
            return self.values[i][0] * (1 - u) + self.values[i1][0] * u
        j, v = locate(self.idx[1], load)
        j1 = min(j + 1, len(self.idx[1]) - 1)
        val = self.values
        return ((1 - u) * (1 - v) * val[i][j] + u * (1 - v) * val[i1][j] +
                (1 - u) * v * val[i][j1] + u * v * val[i1][j1])

    def on_grid(self, slew, load=None):
        ok = any(abs(slew - s) < 1e-9 for s in self.idx[0]) if self.idx else True
        if len(self.idx) == 2:
            ok = ok and any(abs(load - c) < 1e-12 for c in self.idx[1])
        return ok


def locate(index, x):
    """(i, u): x = index[i] + u * (index[i+1] - index[i]), 0 <= u <= 1"""
    if x < index[0] - 1e-12 or x > index[-1] + 1e-12:
        raise ValueError("point %g outside the index %s" % (x, index))
    if len(index) == 1:
        return 0, 0.0
    for i in range(len(index) - 1):
        if x <= index[i + 1] + 1e-12:
            u = (x - index[i]) / (index[i + 1] - index[i])
            return i, min(max(u, 0.0), 1.0)
    return len(index) - 2, 1.0


def cells_of(lib):
    return {c.name()[len(LIB) + 2:]: c for c in lib.groups("cell") if c.name().startswith(LIB + "__")}


def parse_when(w):
    """'!B&CIN' -> {'B': 0, 'CIN': 1}; None -> {}"""
    if not w:
        return {}
    out = {}
    for lit in w.replace(" ", "").replace("(", "").replace(")", "").split("&"):
        if not re.fullmatch(r"!?\w+", lit):
            raise SystemExit("audit: `when` %r is not a conjunction of literals" % w)
        out[lit.lstrip("!")] = 0 if lit.startswith("!") else 1
    return out


def when_text(state, order):
    return "&".join(("" if state[p] else "!") + p for p in order if p in state)


class Entry:
    """one judged Liberty entry: where it is, and how to read it"""

    def __init__(self, cell, pin, related, when, gtype, entry, table=None, value=None):
        self.cell, self.pin, self.related, self.when = cell, pin, related, when
        self.gtype, self.entry, self.table, self.value = gtype, entry, table, value

    def key(self):
        return key_of(self.cell, self.pin, self.related, self.when, self.entry)

    def where(self):
        s = self.cell
        if self.pin:
            s += " " + self.pin
        if self.related:
            s += "<-" + self.related
        if self.when:
            s += " [%s]" % self.when
        return s


def key_of(cell, pin, related, when, entry):
    return "|".join([cell, pin or "", related or "", when or "", entry])


def entries_of(lib, cell, cg):
    """every judged entry of one cell group, in file order"""
    out = []
    if cg.attr("cell_leakage_power") is not None:
        out.append(Entry(cell, "", "", "", "cell", "cell_leakage_power",
                         value=float(cg.attr("cell_leakage_power"))))
    for lg in cg.groups("leakage_power"):
        out.append(Entry(cell, "", "", lg.attr("when", ""), "leakage_power", "leakage_power",
                         value=float(lg.attr("value"))))
    for pg in cg.groups("pin"):
        pin = pg.name()
        for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if pg.attr(a) is not None and pg.attr("direction") == "input":
                out.append(Entry(cell, pin, "", "", "pin", a, value=float(pg.attr(a))))
        for tg in pg.groups("timing"):
            rel, when = tg.attr("related_pin", ""), tg.attr("when", "")
            ttype = tg.attr("timing_type", "combinational")
            if ttype in CONSTRAINT_TYPES:
                for sub in tg.groups():
                    if sub.type in ("rise_constraint", "fall_constraint"):
                        out.append(Entry(cell, pin, rel, when, ttype, ttype + "." + sub.type,
                                         table=Table(lib, sub)))
                continue
            if tg.attr("timing_sense") is not None:
                out.append(Entry(cell, pin, rel, when, ttype, "timing_sense",
                                 value=tg.attr("timing_sense")))
            for sub in tg.groups():
                if sub.type in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    out.append(Entry(cell, pin, rel, when, ttype, sub.type, table=Table(lib, sub)))
        for ig in pg.groups("internal_power"):
            rel, when = ig.attr("related_pin", ""), ig.attr("when", "")
            gt = "internal_power" if rel else "input_power"
            for sub in ig.groups():
                if sub.type in ("rise_power", "fall_power"):
                    out.append(Entry(cell, pin, rel, when, gt, sub.type, table=Table(lib, sub)))
    return out


def report_type(e, cg):
    """the row of the report an entry belongs to"""
    if e.gtype == "input_power":
        for pg in cg.groups("pin"):
            if pg.name() == e.pin and pg.attr("clock") == "true":
                return "clock pin power (%s)" % e.entry
        return "%s (input pin)" % e.entry
    if "." in e.entry:
        return e.entry.replace(".", " ")
    return e.entry


# ---------------------------------------------------------------------------------
# Cell functions, from the Verilog models (cells/<cell>.v)
# ---------------------------------------------------------------------------------
EXPR_TOKEN = re.compile(r"\s*(1'b[01]|\w+|[~&|^?:()])")


def parse_expr(text):
    """a Verilog expression of ~ & ^ | ?: -> function(env) -> 0/1
    (precedence: ~, &, ^, |, ?:)"""
    toks = EXPR_TOKEN.findall(text)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take(t=None):
        tok = toks[pos[0]]
        if t and tok != t:
            raise SystemExit("audit: verilog: expected %s in %r" % (t, text))
        pos[0] += 1
        return tok

    def ternary():
        c = bor()
        if peek() == "?":
            take("?")
            a = ternary()
            take(":")
            b = ternary()
            return lambda e: a(e) if c(e) else b(e)
        return c

    def binary(sub, op, fn):
        def parse():
            x = sub()
            while peek() == op:
                take(op)
                y = sub()
                x = (lambda p, q: lambda e: fn(p(e), q(e)))(x, y)
            return x
        return parse

    def unary():
        t = take()
        if t == "~":
            x = unary()
            return lambda e: 1 - x(e)
        if t == "(":
            x = ternary()
            take(")")
            return x
        if t.startswith("1'b"):
            v = int(t[-1])
            return lambda e: v
        return lambda e: e[t]

    band = binary(unary, "&", lambda a, b: a & b)
    bxor = binary(band, "^", lambda a, b: a ^ b)
    bor = binary(bxor, "|", lambda a, b: a | b)
    f = ternary()
    if pos[0] != len(toks):
        raise SystemExit("audit: verilog: cannot parse %r" % text)
    return f


class Model:
    """inputs and outputs in model order; comb(state) -> outputs; or a D flop"""

    def __init__(self, cell):
        self.cell = cell
        self.inputs, self.outputs, self.funcs = [], [], {}
        self.flop = None
        path = os.path.join(CELLS, cell + ".v")
        if not os.path.exists(path):        # fill, tap, decap: no function
            return
        with open(path) as f:
            text = re.sub(r"//[^\n]*", "", f.read())
        for kind, names in re.findall(r"\b(input|output)\s+(?:reg\s+)?([^;]+);", text):
            for n in names.split(","):
                (self.inputs if kind == "input" else self.outputs).append(n.strip())
        for out, expr in re.findall(r"\bassign\s+(\w+)\s*=\s*([^;]+);", text):
            self.funcs[out] = parse_expr(expr)
        m = re.search(r"always\s*@\s*\(\s*posedge\s+(\w+)\s+or\s+negedge\s+(\w+)\s*\)", text)
        if m:
            clk, rst = m.group(1), m.group(2)
            data = [p for p in self.inputs if p not in (clk, rst)]
            self.flop = {"clk": clk, "rst": rst, "d": data[0], "q": self.outputs[0]}

    def comb(self, state):
        return {o: self.funcs[o](state) for o in self.outputs}

    def side_states(self, pin):
        """every state of the other inputs, model order, first input the MSB"""
        side = [p for p in self.inputs if p != pin]
        for k in range(2 ** len(side)):
            yield {p: (k >> (len(side) - 1 - n)) & 1 for n, p in enumerate(side)}

    def sense(self, out, pin, side):
        """'positive_unate' / 'negative_unate' / None (not sensitised) at a side state"""
        lo = self.funcs[out](dict(side, **{pin: 0}))
        hi = self.funcs[out](dict(side, **{pin: 1}))
        if lo == hi:
            return None
        return "positive_unate" if hi else "negative_unate"

    def sensitising(self, out, pin):
        return [(s, self.sense(out, pin, s)) for s in self.side_states(pin)
                if self.sense(out, pin, s)]

    def flop_next(self, pre, pin, new):
        """Q after input PIN of the flop goes to NEW from state PRE (dict incl. Q)"""
        f = self.flop
        st = dict(pre)
        st[pin] = new
        if not st[f["rst"]]:
            return 0
        if pin == f["clk"] and new == 1 and pre[pin] == 0:
            return pre[f["d"]]
        return pre[f["q"]]


def norm_when(w, model):
    """a `when` in model order (inputs, then outputs), so that keys match"""
    st = parse_when(w) if isinstance(w, str) else w
    order = model.inputs + model.outputs
    extra = [p for p in st if p not in order]
    if extra:
        raise SystemExit("audit: %s: `when` names unknown pins %s" % (model.cell, extra))
    return when_text(st, order)


# ---------------------------------------------------------------------------------
# Benches: one ngspice session per job (cell, corner, part); the Python side writes
# every analysis of the session into one .control block and decodes the echoed lines
# ---------------------------------------------------------------------------------
NS = 1e-9
TD = 0.1            # ns: a combinational edge starts here (the bench starts from the DC point)
T_EDGE = 11.0       # ns: a flop's measured edge starts here (the state is set by 8.5 ns);
                    # with Q loads up to 20 fF the whole sequence runs 0.6 times as long


def flop_scale(load):
    return 1.0 if load > 0.02 else 0.6
PREP_RAMP = 0.25 / 0.6   # ns: edges that set a flop's state (slew 0.25 ns)


def settle(load, cell):
    """ns after an input ramp for the event to settle (checked: the output must sit within
    2 % of its rail at the end, else the run is repeated with a 3 times longer window;
    lsup_1's slow falling edge, 6-10 ns, gets more)"""
    return 3.0 + 150.0 * load + (15.0 if cell == "lsup_1" else 0.0)


def tmax_of(ramp, load):
    """largest time step (ns): a sixth of the faster of the input ramp and the fastest
    output transition at this load (the strongest cell, buf_4: about 0.05 + 4 ns/pF).
    Against a 2 ps step on buf_4, inv_1, fa_1, lsup_1 and dfrtp_1 from (0.06 ns, 0.5 fF)
    to (4 ns, 80 fF): delay and energy within 0.1 %, transition within 1.7 %."""
    return max(0.005, min(ramp, 0.05 + 4.0 * load) / 6.0)


class Bench:
    """one cell at the corners of one process (the temperature and supplies switched
    inside the session): transient runs, DC points and bisections in one deck"""

    def __init__(self, cell, corner):
        self.cell = cell
        self.first = corner
        self.proc, self.temp, self.V, self.VL = common.corners()[corner]
        self.corner = corner
        # the extraction of the cell's paint flattened first: Magic's flattening of the
        # device subcells ("ext2spice hierarchy off") gives shared nodes too much
        # junction area (common.PEXFLAT)
        self.netlist, self.ports = common.netlist(LIB, "%s__%s" % (LIB, cell), pex=common.PEXFLAT)
        self.model = Model(cell)
        self.inputs = [p for p in self.model.inputs]
        self.outputs = [p for p in self.model.outputs]
        for p in self.inputs + self.outputs:
            if p not in self.ports:
                raise SystemExit("audit: %s: pin %s not in the netlist" % (cell, p))
        self.lv = "LVPWR" in self.ports
        self.lines = []
        self.decoders = []          # (corner, decode)

    def use(self, corner):
        """the following analyses run at CORNER (same process: temperature and supplies
        are set inside the session)"""
        if corner == self.corner:
            return
        proc, temp, V, VL = common.corners()[corner]
        if proc != self.proc:
            raise SystemExit("audit: one session per process corner (%s, %s)" % (self.first, corner))
        self.lines.append("option temp=%g" % temp)
        if V != self.V:
            self.lines.append("alter vdd dc = %g" % V)
        if self.lv and VL != self.VL:
            self.lines.append("alter vlv dc = %g" % VL)
        self.corner, self.temp, self.V, self.VL = corner, temp, V, VL

    def _decoder(self, decode):
        self.decoders.append((self.corner, decode))

    def swing(self, pin):
        return self.VL if self.lv and pin in self.inputs else self.V

    def deck(self):
        node = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "LVPWR": "vlv"}
        proc, temp, V, VL = common.corners()[self.first]
        h = common.head("audit %s %s" % (self.cell, self.first), proc, temp, [self.netlist])
        h.append("X1 %s %s__%s" % (" ".join(node.get(p, "n_" + p.lower()) for p in self.ports),
                                     LIB, self.cell))
        h.append("vdd vdd 0 %g" % V)
        if self.lv:
            h.append("vlv vlv 0 %g" % VL)
        for p in self.inputs:
            h.append("v_%s n_%s 0 pwl(0 0)" % (p.lower(), p.lower()))
        for p in self.outputs:
            h.append("c_%s n_%s 0 %gf" % (p.lower(), p.lower(), OTHER_LOAD * 1e3))
        return "\n".join(h + [".control"] + self.lines + [".endc", ".end"])

    # --- pieces of the control block
    def _set(self, pwl, loads):
        out = []
        for p in self.inputs:
            pts = pwl[p]
            out.append("alter @v_%s[pwl] = [ %s ]" % (
                p.lower(), " ".join("%.10gn %.6g" % (t, v) for t, v in pts)))
        for p in self.outputs:
            out.append("alter @c_%s[capacitance] = %.6gf" % (p.lower(), loads.get(p, OTHER_LOAD) * 1e3))
        return out

    def tran(self, pwl, loads, tstop, tmax, meas, decode, retry=None):
        """one transient; MEAS: ngspice meas texts (after 'meas tran mK'), or a function
        of the end time giving them; DECODE(values) -> records.  RETRY: (condition on
        the m vectors, longer end time): when the condition holds after the run (not
        settled), the run is repeated once to the longer end time."""
        sid = len(self.decoders)
        self.lines += self._set(pwl, loads)
        tmax = round(tmax, 3)
        mk = meas if callable(meas) else (lambda t: meas)

        def one(t):
            # run a little past T (the measurements 'at=T' must fall inside), to a round
            # end time: an end time of many digits left ngspice a last step of 1e-23 s
            # ("timestep too small") now and then
            tend = math.ceil((t + 0.01) * 10.0) / 10.0
            out = ["tran %.10gn %.10gn 0 %.10gn" % (tmax, tend, tmax)]
            for k, m in enumerate(mk(t)):
                out += ["let m%d = -1e99" % k, "meas tran m%d %s" % (k, m)]
            return out
        self.lines += one(tstop)
        if retry:
            cond, t2 = retry
            self.lines += ["if %s" % cond, "echo RETRY %d" % sid] + one(t2) + ["end"]
        n = len(mk(tstop))
        self.lines.append("echo R %d %s" % (sid, " ".join("$&m%d" % k for k in range(n))))
        self.lines.append("destroy all")
        self._decoder(decode)

    def dc(self, state, decode):
        """the DC operating point at a constant input state; DECODE(power pW)"""
        sid = len(self.decoders)
        self.lines += self._set({p: [(0, state[p] * self.swing(p))] for p in self.inputs}, {})
        self.lines += ["op", "let m0 = vdd#branch", "let m1 = %s" % ("vlv#branch" if self.lv else "0"),
                       "echo R %d $&m0 $&m1" % sid, "destroy all"]
        self._decoder(lambda v, V=self.V, VL=self.VL: decode(-(v[0] * V + v[1] * VL) * 1e12))

    def bisect(self, pwl, vary, tstop, tcheck, expect_high, lo, hi, iters, decode):
        """least x in [lo, hi] (ns) for which v(Q) at TCHECK is as expected, by bisection
        (ITERS halvings: 4 ns / 2^9 = 8 ps, after checking that HI passes and LO fails). PWL: fixed inputs;
        VARY: (pin, [(a, b, v)]) -> the pin's points t = a + b*x."""
        sid = len(self.decoders)
        pin, pts = vary
        q = "n_" + self.model.flop["q"].lower()
        pwl = dict(pwl)
        pwl[pin] = [(0, pts[0][2])]
        self.lines += self._set(pwl, {})
        n = 2 * len(pts)
        # every vector the loop keeps is made before the first tran (in the const plot,
        # which 'destroy all' keeps; an assignment to an existing vector updates it)
        self.lines += ["destroy all", "let lo = %g" % lo, "let hi = %g" % hi,
                       "let pv = vector(%d)" % n, "let qhi = 0", "let qlo = 0", "let qm = 0",
                       "let xx = 0", "let mid = 0", "let k = 0"]
        cmp = ">" if expect_high else "<"

        def one(xname, result):
            out = []
            for k, (a, b, v) in enumerate(pts):
                out.append("let pv[%d] = (%g + %g * %s) * 1e-9" % (2 * k, a, b, xname))
                out.append("let pv[%d] = %g" % (2 * k + 1, v))
            out += ["alter @v_%s[pwl] = pv" % pin.lower(),
                    "tran %.10gn %.10gn 0 %.10gn" % (0.1, math.ceil(tstop * 10.0) / 10.0, 0.1),
                    "let qv = -1e99", "meas tran qv find v(%s) at=%.10gn" % (q, tcheck),
                    "let %s = qv" % result, "destroy all"]
            return out
        self.lines += ["let xx = hi"] + one("xx", "qhi") + ["let xx = lo"] + one("xx", "qlo")
        self.lines += ["while k < %d" % iters, "let mid = (lo + hi) / 2"]
        self.lines += one("mid", "qm")
        self.lines += ["if qm %s %g" % (cmp, self.V / 2), "let hi = mid", "else", "let lo = mid",
                       "end", "let k = k + 1", "end",
                       "echo R %d $&hi $&lo $&qhi $&qlo" % sid]
        V = self.V

        def dec(v):
            hi_ok = v[2] > V / 2 if expect_high else 0 <= v[2] < V / 2
            lo_ok = not (v[3] > V / 2 if expect_high else 0 <= v[3] < V / 2)
            return decode(v[0] if hi_ok and lo_ok else None,
                          "" if hi_ok and lo_ok else "bisection ends do not bracket (Q %g at hi, %g at lo)" % (v[2], v[3]))
        self._decoder(dec)

    def run(self, folder):
        if not self.decoders:
            return []
        log = common.run(self.deck(), folder, "%s_%s" % (self.cell, self.proc),
                         allow=("Error: measure",))
        self.retries = len(common.values(log, "RETRY"))
        recs = []
        got = set()
        for v in common.values(log, "R"):
            sid = int(v[0])
            got.add(sid)
            corner, decode = self.decoders[sid]
            # decoders read the corner's supplies and name the corner: restore it
            self.corner = corner
            _, self.temp, self.V, self.VL = common.corners()[corner]
            recs += decode(v[1:])
        if len(got) != len(self.decoders):
            raise RuntimeError("audit: %s %s: %d of %d analyses reported (see %s)" % (
                self.cell, self.proc, len(got), len(self.decoders), folder))
        return recs


def edge(v0, v1, t0, ramp):
    return [(0, v0), (t0, v0), (t0 + ramp, v1)] if v0 != v1 else [(0, v0)]


def rec(b, pin, related, when, entry, point, value, note=""):
    return {"cell": b.cell, "corner": b.corner, "pin": pin, "related": related or "",
            "when": when or "", "entry": entry, "point": point, "value": value, "note": note}


def bad(x):
    return x is None or x <= -1e98


# ---------------------------------------------------------------------------------
# Measurement kinds (one function each)
# ---------------------------------------------------------------------------------
def flip(d):
    return "fall" if d == "rise" else "rise"


I_SETTLE = 0.3e-6      # A: supply current left at the end of an energy window, beyond
                       # the charging of a rising load (its missing charge is added);
                       # a tail of 0.3 uA decaying over ~1 ns is ~1 fJ
DT_SLOPE = 0.2         # ns: the load's dv/dt at the end of the window, over this interval


def output_edge(b, pwl, loads, rel, in_dir, out, out_dir, t_from, tstop, tmax, rising, tag,
                fixed=False):
    """one transient in which input REL moves IN_DIR and output OUT moves OUT_DIR:
    delay, transition and energy of the edge, and the direction seen (for the sense).
    RISING: every output that rises in the event: its C V^2 is not internal energy; the
    charge still missing on it at the end of the window, C (V - v), is drawn from VPWR
    after it and is added (C V (V - v)): what is taken off is C V v at the window's end.
    FIXED: the window T_FROM .. TSTOP is the convention's (CONVENTIONS.md, a combinational
    arc): the output must be within 2 % of its rail at its end, else the point fails.
    Otherwise (a flop's edge) settled means the output within 2 % of its rail and the
    supply current, less the switching output's own charging current C dv/dt, below
    I_SETTLE; else the run is repeated once with a window 3 times as long (and settle()
    more)."""
    V, vs = b.V, b.swing(rel)
    r, o = "n_" + rel.lower(), "n_" + out.lower()
    lo, hi = (0.2 * V, 0.8 * V) if out_dir == "rise" else (0.8 * V, 0.2 * V)

    def meas(t):
        return (["trig v(%s) val=%g %s=1 td=%.10gn targ v(%s) val=%g %s=LAST" % (
                    r, vs / 2, in_dir, t_from, o, V / 2, out_dir),
                 "trig v(%s) val=%g %s=LAST targ v(%s) val=%g %s=LAST" % (o, lo, out_dir, o, hi, out_dir),
                 "integ i(vdd) from=%.10gn to=%.10gn" % (t_from, t),
                 ("integ i(vlv) from=%.10gn to=%.10gn" % (t_from, t)) if b.lv else "find v(vdd) at=0",
                 "find v(%s) at=%.10gn" % (o, t_from), "find v(%s) at=%.10gn" % (o, t),
                 "find i(vdd) at=%.10gn" % t, "find v(%s) at=%.10gn" % (o, t - DT_SLOPE),
                 ("find i(vlv) at=%.10gn" % t) if b.lv else "find v(vdd) at=0"] +
                sum((["find v(n_%s) at=%.10gn" % (p.lower(), t),
                      "find v(n_%s) at=%.10gn" % (p.lower(), t - DT_SLOPE)] for p in rising), []))
    cv2 = sum(loads.get(p, OTHER_LOAD) for p in rising) * V * V      # pF V^2 = pJ
    pin, related, when, point = tag
    # the charging current of every rising output at the end: C dv/dt
    slopes = [(loads.get(p, OTHER_LOAD) * 1e-12 / (DT_SLOPE * 1e-9), 9 + 2 * j, 10 + 2 * j)
              for j, p in enumerate(rising)]
    i_int = "abs(m6)%s%s" % ("".join(" - %g * abs(m%d - m%d)" % x for x in slopes),
                             " + abs(m8)" if b.lv else "")
    cond = "(m5 %s) | (%s > %g)" % (("< %g" % (0.98 * V)) if out_dir == "rise" else ("> %g" % (0.02 * V)),
                                    i_int, I_SETTLE)

    def decode(v):
        missing = sum(loads.get(p, OTHER_LOAD) * V * (V - v[9 + 2 * j]) for j, p in enumerate(rising))
        energy = -(v[2] * V + (v[3] * b.VL if b.lv else 0.0)) * 1e12 + missing - cv2
        v0, v1 = v[4], v[5]
        seen = "rise" if v0 < V / 2 < v1 else "fall" if v1 < V / 2 < v0 else "none"
        target = V if out_dir == "rise" else 0.0
        note = ""
        if abs(v1 - target) > 0.02 * V or abs(v0 - (V - target)) > 0.02 * V:
            note = "output not settled: %.3f V at the start, %.3f V at the end" % (v0, v1)
        inner = abs(v[6]) - sum(k * abs(v[a] - v[c]) for k, a, c in slopes) + (abs(v[8]) if b.lv else 0.0)
        if inner > I_SETTLE and not fixed:
            note = "supply current not settled: %.3g A at the end" % inner
        elif note and fixed:
            note += " (the energy window of CONVENTIONS.md is too short)"
        val = (lambda x, s: None if note or bad(x) else x * s)
        out_recs = [rec(b, pin, related, when, "cell_" + out_dir, point, val(v[0], 1e9), note),
                    rec(b, pin, related, when, out_dir + "_transition", point, val(v[1], 1e9), note),
                    rec(b, pin, related, when, out_dir + "_power", point,
                        None if note or bad(v[2]) else energy, note),
                    rec(b, pin, related, when, "timing_sense", point,
                        "none" if seen == "none" else
                        "positive" if seen == in_dir else "negative", note)]
        return out_recs
    b.tran(pwl, loads, tstop, tmax, meas, decode,
           retry=None if fixed else (cond, t_from + 3.0 * (tstop - t_from) + settle(loads[out], b.cell)))


def window(t_edge, ramp, load, cell, hint):
    """end of an output edge's window: HINT (the Liberty's delay + 3 x transition at the
    point, ns) when there is one, else settle(); only the run time depends on it: an
    output not settled at the end makes the run repeat with a longer window"""
    if hint is None:
        return t_edge + ramp + settle(load, cell)
    return t_edge + ramp / 2 + max(hint, 0.0) + 1.0


# the energy window of a combinational edge (CONVENTIONS.md): it ends W after the input's
# ramp ends, W = WIN0 + WINK x load, WINLS more for a level shifter (a cell with LVPWR)
WIN0, WINK, WINLS = 5.0, 250.0, 35.0     # ns, ns/pF, ns


def energy_window(load, lv):
    return WIN0 + WINK * load + (WINLS if lv else 0.0)


def comb_arc(b, out, rel, when, state, out_dir, slew, load, hint=None):
    """a combinational arc edge at (slew, load): side inputs at STATE, REL ramps; the
    window is the convention's (HINT, the Liberty's figures, is not used)"""
    m = b.model
    sense = m.sense(out, rel, state)
    tag = (out, rel, when, [slew, load])
    if sense is None:
        return [rec(b, out, rel, when, e, [slew, load], None, "arc not sensitised at %s" %
                    when_text(state, m.inputs))
                for e in ("cell_" + out_dir, out_dir + "_transition", out_dir + "_power")]
    in_dir = out_dir if sense == "positive_unate" else flip(out_dir)
    pre = dict(state, **{rel: 0 if in_dir == "rise" else 1})
    post = dict(pre, **{rel: 1 - pre[rel]})
    o0, o1 = m.comb(pre), m.comb(post)
    rising = [p for p in m.outputs if o0[p] == 0 and o1[p] == 1]
    ramp = slew / 0.6
    pwl = {p: [(0, pre[p] * b.swing(p))] for p in m.inputs}
    # the convention's history: a rising input edge starts from the DC point (input low);
    # a falling one follows a rising edge from there, W after that ramp ended
    w = energy_window(load, b.lv)
    vs = b.swing(rel)
    if in_dir == "rise":
        pwl[rel] = edge(0.0, vs, TD, ramp)
        t_from = 0.0
    else:
        t_from = TD + ramp + w
        pwl[rel] = [(0, 0.0), (TD, 0.0), (TD + ramp, vs), (t_from, vs), (t_from + ramp, 0.0)]
    loads = {out: load}
    output_edge(b, pwl, loads, rel, in_dir, out, out_dir, t_from, t_from + ramp + w,
                tmax_of(ramp, load), rising, tag, fixed=True)
    return []


def flop_prep(b, st, k=1.0):
    """PWL of the flop's inputs that reaches state ST (D, CLK, RESET_B, Q) with edges of
    slew 0.25 ns, all done by 8.5 ns (times K); and the time of the last edge's end"""
    f = b.model.flop
    d, c, r, q = f["d"], f["clk"], f["rst"], f["q"]
    ev = {d: [], c: [], r: []}
    if st[q] and not st[r]:
        raise SystemExit("audit: flop state with Q = 1 and reset asserted")
    if st[r]:
        # normal operation: Q is set by a clock edge that captures it (a Q = 0 left by a
        # reset instead gave a setup_rising rise_constraint 24 ps (tt) to 47 ps (ss)
        # smaller: the history matters, and the clocked one is the common and safe case)
        init = {d: st[q], c: 0, r: 0}
        ev[r].append((0.5, 1))
        ev[c].append((1.5, 1))          # captures D = Q (Q settles by about 7 ns at 80 fF, ss)
        if not st[c]:
            ev[c].append((6.0, 0))
        if st[d] != st[q]:
            ev[d].append((8.0, st[d]))
    else:
        # reset asserted during operation: Q = 0 clocked in, CLK to its state, then the
        # reset (a reset held from the start with CLK rising under it left internal
        # nodes elsewhere: RESET_B's release with CLK = 1 then drew -24 fJ, not -32 fJ)
        init = {d: 0, c: 0, r: 0}
        ev[r] += [(0.5, 1), (7.0, 0)]
        ev[c].append((1.5, 1))          # captures D = 0
        if not st[c]:
            ev[c].append((6.0, 0))
        if st[d]:
            ev[d].append((8.0, 1))
    pwl, last = {}, 0.0
    for p in (d, c, r):
        pts, v = [(0, init[p] * b.swing(p))], init[p]
        for t, nv in ev[p]:
            pts += [(t * k, v * b.swing(p)), (t * k + PREP_RAMP, nv * b.swing(p))]
            v = nv
            last = max(last, t * k + PREP_RAMP)
        pwl[p] = pts
    return pwl, last


def flop_edge_pwl(b, st, pin, slew, k):
    """inputs for: state ST, then PIN moves (to 1 - ST[pin]) at T_EDGE * K with SLEW"""
    pwl, _ = flop_prep(b, st, k)
    v0, v1 = st[pin] * b.swing(pin), (1 - st[pin]) * b.swing(pin)
    pwl[pin] = pwl[pin] + [(T_EDGE * k, v0), (T_EDGE * k + slew / 0.6, v1)]
    return pwl


def flop_state(b, when, base):
    """the flop's full state: defaults (CLK 0, RESET_B 1, D 0, Q 0), then BASE, then WHEN"""
    f = b.model.flop
    st = {f["d"]: 0, f["clk"]: 0, f["rst"]: 1, f["q"]: 0}
    st.update(base)
    st.update(parse_when(when))
    return st


def flop_arc(b, out, rel, when, out_dir, slew, load, hint=None):
    """a flop output edge (CONVENTIONS): CLK rise with D = 1, Q was 0 (Q rises) or D = 0,
    Q was 1 (Q falls); RESET_B falls with Q = 1, CLK = 0, D = 0 (Q falls)"""
    f = b.model.flop
    tag = (out, rel, when, [slew, load])
    if rel == f["clk"]:
        base = {f["d"]: 1 if out_dir == "rise" else 0, f["q"]: 0 if out_dir == "rise" else 1}
    elif rel == f["rst"] and out_dir == "fall":
        base = {f["q"]: 1, f["d"]: 0}
    else:
        return [rec(b, out, rel, when, e, [slew, load], None, "no such flop edge")
                for e in ("cell_" + out_dir, out_dir + "_transition", out_dir + "_power")]
    st = flop_state(b, when, base)
    in_dir = "rise" if st[rel] == 0 else "fall"
    qn = b.model.flop_next(st, rel, 1 - st[rel])
    if qn == st[f["q"]] or (qn == 1) != (out_dir == "rise"):
        return [rec(b, out, rel, when, e, [slew, load], None, "the edge does not move Q that way")
                for e in ("cell_" + out_dir, out_dir + "_transition", out_dir + "_power")]
    ramp = slew / 0.6
    k = flop_scale(load)
    pwl = flop_edge_pwl(b, st, rel, slew, k)
    tstop = window(T_EDGE * k, ramp, load, b.cell, hint)
    output_edge(b, pwl, {out: load}, rel, in_dir, out, out_dir, T_EDGE * k - 0.05, tstop,
                tmax_of(ramp, load), [out] if out_dir == "rise" else [], tag)
    return []


PAIR = 15.0        # ns: an input-pin energy edge starts this long after the same pin's
                   # opposite edge in the same state (CONVENTIONS, "History")
PAIR_AFTER = 14.5  # ns: its window ends this long after the edge starts (and begins 0.5 before)
PAIR_RUN = 4.0     # ns: the audit's spacing after the opposite edge's ramp (see input_power)


def input_power(b, pin, when, in_dir, slew):
    """energy of an edge of input PIN that switches no output, in state WHEN (5 fF on
    every output).  History (CONVENTIONS): the edge starts PAIR ns after the same pin's
    opposite edge (same slew) in the same state; the window runs from 0.5 ns before it
    to PAIR_AFTER ns after.  A node between two off devices keeps what the last edge left
    on it: from the DC point instead, nor2_1's B falling (A = 1) drew 12.7 fJ, not 6.6."""
    m = b.model
    entry = in_dir + "_power"
    ramp = slew / 0.6
    if m.flop:
        st = flop_state(b, when, {})
        st[pin] = 0 if in_dir == "rise" else 1          # before the measured edge
        post = dict(st, **{pin: 1 - st[pin]})
        q = m.flop["q"]
        if m.flop_next(st, pin, post[pin]) != st[q] or m.flop_next(post, pin, st[pin]) != st[q]:
            return [rec(b, pin, "", when, entry, [slew], None, "these edges switch Q")]
        k = flop_scale(OTHER_LOAD)
        pwl, _ = flop_prep(b, post, k)                 # the state with the pin after the edge
        t0 = T_EDGE * k                                 # the opposite edge, then the edge
    else:
        st = {p: 0 for p in m.inputs}
        st.update(parse_when(when))
        st[pin] = 0 if in_dir == "rise" else 1
        post = dict(st, **{pin: 1 - st[pin]})
        if m.comb(st) != m.comb(post):
            return [rec(b, pin, "", when, entry, [slew], None, "this edge switches an output")]
        pwl = {p: [(0, post[p] * b.swing(p))] for p in m.inputs}
        t0 = TD
    v0, v1 = st[pin] * b.swing(pin), post[pin] * b.swing(pin)
    # the opposite edge's event settles in a few ns; what it leaves on a floating node
    # then changes only by leakage (fA over ns): PAIR_RUN reads the same as the 15 ns of
    # CONVENTIONS (checked: nor2_1 B, mux2_1 S, dfrtp_1 CLK/D/RESET_B within 0.15 fJ)
    # at a third of the run time; the supply current must have settled before the edge
    t1 = t0 + (PAIR if PAIR_RUN is None else min(PAIR, ramp + PAIR_RUN))
    pwl[pin] = pwl[pin] + [(t0, v1), (t0 + ramp, v0), (t1, v0), (t1 + ramp, v1)]
    # the window ends PAIR_AFTER ns after the edge; the run stops once the supply current
    # has settled (below I_SETTLE: the rest of the window adds well under 1 fJ), and
    # runs on to PAIR_AFTER when it has not
    t_from, tstop = t1 - 0.5, min(t1 + ramp + settle(OTHER_LOAD, b.cell), t1 + PAIR_AFTER)
    V = b.V

    def meas(t):
        return ["integ i(vdd) from=%.10gn to=%.10gn" % (t_from, t),
                ("integ i(vlv) from=%.10gn to=%.10gn" % (t_from, t)) if b.lv else "find v(vdd) at=0",
                "find i(vdd) at=%.10gn" % t,
                ("find i(vlv) at=%.10gn" % t) if b.lv else "find v(vdd) at=0",
                "find i(vdd) at=%.10gn" % t_from]

    def decode(v):
        e = -(v[0] * V + (v[1] * b.VL if b.lv else 0.0)) * 1e12
        inner = abs(v[2]) + (abs(v[3]) if b.lv else 0.0)
        note = "supply current not settled: %.3g A at the end" % inner if inner > I_SETTLE else ""
        if abs(v[4]) > I_SETTLE:
            note = "supply current not settled before the edge: %.3g A" % abs(v[4])
        return [rec(b, pin, "", when, entry, [slew], None if bad(v[0]) or note else e, note)]
    i_end = "abs(m2)%s" % (" + abs(m3)" if b.lv else "")
    # an energy alone needs no crossing times: steps up to 20 ps (against the crossing
    # benches' step: within 0.3 fJ on mux2_1, nand2_1, nor2_1 and dfrtp_1, 30 % faster)
    b.tran(pwl, {}, tstop, max(0.02, tmax_of(ramp, OTHER_LOAD)), meas, decode,
           retry=("%s > %g" % (i_end, I_SETTLE), t1 + PAIR_AFTER))
    return []


def capacitance(b, pin, cases):
    """input capacitance of PIN: charge from its source over the event of each edge /
    its swing, slew 0.5 ns; CASES: [(label, state, switching output or None)], the
    switching output carries 10 fF.  Records per case; the Liberty figures (largest
    over the cases, mean of rise and fall) are formed in aggregate()"""
    m = b.model
    ramp = CAP_SLEW / 0.6
    for label, state, out in cases:
        for in_dir in ("rise", "fall"):
            st = dict(state, **{pin: 0 if in_dir == "rise" else 1})
            # the switching output carries 10 fF; the flop's Q 5 fF (its input-pin bench)
            loads = {out or m.outputs[0]: CAP_LOAD if out else OTHER_LOAD}
            if m.flop:
                k = flop_scale(OTHER_LOAD)
                pwl = flop_edge_pwl(b, st, pin, CAP_SLEW, k)
                t_from, tstop = T_EDGE * k - 0.05, T_EDGE * k + ramp + settle(CAP_LOAD, b.cell)
            else:
                pwl = {p: [(0, st[p] * b.swing(p))] for p in m.inputs}
                pwl[pin] = edge(st[pin] * b.swing(pin), (1 - st[pin]) * b.swing(pin), TD, ramp)
                t_from, tstop = 0.0, TD + ramp + settle(CAP_LOAD, b.cell)
            sw = b.swing(pin)
            meas = ["integ i(v_%s) from=%.10gn to=%.10gn" % (pin.lower(), t_from, tstop)]

            def decode(v, in_dir=in_dir, label=label, sw=sw, loads=loads):
                q = v[0] * 1e12          # pC; a source delivering charge has negative current
                c = (-q if in_dir == "rise" else q) / sw
                return [rec(b, pin, "", label, "cap_" + in_dir, [CAP_SLEW, max(loads.values())],
                            None if bad(v[0]) else c)]
            b.tran(pwl, loads, tstop, tmax_of(ramp, CAP_LOAD), meas, decode)
    return []


def leakage(b, states):
    """power from VPWR + VPB (+ LVPWR) at each input state; a flop's state is set by its
    edges and read 20 ms after the last one (CONVENTIONS.md)"""
    m = b.model
    for st in states:
        when = norm_when(st, m) if st else ""
        if m.flop:
            pwl, last = flop_prep(b, st)
            t_read = last + 2e7            # ns: 20 ms after the last edge
            meas = ["find i(vdd) at=%.10gn" % t_read,
                    ("find i(vlv) at=%.10gn" % t_read) if b.lv else "find v(vdd) at=0"]

            def decode(v, when=when):
                p = -(v[0] * b.V + (v[1] * b.VL if b.lv else 0.0)) * 1e12
                return [rec(b, "", "", when, "leakage_power", [], None if bad(v[0]) else p)]
            b.tran(pwl, {}, t_read, 2e5, meas, decode)
        else:
            full = {p: st.get(p, 0) for p in m.inputs}
            b.dc(full, lambda p, when=when: [rec(b, "", "", when, "leakage_power", [], p)])
    return []


def constraint(b, ttype, cdir):
    """setup/hold/recovery/removal of the flop (CONVENTIONS), by bisection; the CLK edge's
    50 % point at T, the data or reset edge's 50 % point at T - x (setup, recovery) or
    T + x (hold, removal); the least passing x, Q judged 18 ns after the clock edge"""
    f = b.model.flop
    d, c, r, q = f["d"], f["clk"], f["rst"], f["q"]
    ramp = 0.25 / 0.6
    T = 12.0          # ns: the state is set by 8.5 ns; the varied edge (T +- 2 ns) after it
    entry = "%s.%s_constraint" % (ttype, cdir)
    if ttype == "setup_rising":          # D changes before the edge and must be captured
        st = {d: 0, q: 0} if cdir == "rise" else {d: 1, q: 1}
        pin, sign, expect_high = d, -1, cdir == "rise"
    elif ttype == "hold_rising":         # D changes after the edge; the old D must be captured
        st = {d: 0, q: 1} if cdir == "rise" else {d: 1, q: 0}
        pin, sign, expect_high = d, +1, cdir == "fall"
    elif ttype == "recovery_rising" and cdir == "rise":   # release before the edge: captures 1
        st = {d: 1, q: 0, r: 0}
        pin, sign, expect_high = r, -1, True
    elif ttype == "removal_rising" and cdir == "rise":    # release after the edge: no capture
        st = {d: 1, q: 0, r: 0}
        pin, sign, expect_high = r, +1, False
    else:
        return [rec(b, pin_of_constraint(f, ttype), c, "", entry, [], None, "not defined")]
    st = flop_state(b, "", st)
    pwl, _ = flop_prep(b, st)
    pwl[c] = pwl[c] + [(T - ramp / 2, 0.0), (T + ramp / 2, b.V)]
    v0, v1 = st[pin] * b.V, (1 - st[pin]) * b.V
    # the varied pin: its own prep edges, then its edge with 50 % at T + sign * x
    fixed = [(t, 0.0, v) for t, v in pwl[pin]]
    vary = fixed + [(T + -ramp / 2, sign, v0), (T + ramp / 2, sign, v1)]
    tcheck = T + 18.0

    def decode(x, note):
        return [rec(b, pin, c, "", entry, [], x, note)]
    b.bisect(pwl, (pin, vary), tcheck + 0.1, tcheck, expect_high, -2.0, 2.0, 9, decode)
    return []


def pin_of_constraint(f, ttype):
    return f["rst"] if ttype in ("recovery_rising", "removal_rising") else f["d"]


# ---------------------------------------------------------------------------------
# What to measure: driven by the Liberty's own groups
# ---------------------------------------------------------------------------------
def table_points(cell, gid, tname, table):
    """sample points of one table: the datasheet point (7 x 7 tables), one more grid
    point and one point between grid points, chosen by a fixed seed"""
    rng = random.Random(common.seed(cell, gid, tname))
    idx = table.idx
    if len(idx) == 2:
        s, c = idx
        pts = []
        if len(s) == 7 and len(c) == 7 and DS_SLEW in s and DS_LOAD in c:
            pts.append((DS_SLEW, DS_LOAD))
        while True:
            p = (s[rng.randrange(len(s))], c[rng.randrange(len(c))])
            if p not in pts:
                break
        pts.append(p)
        i, j = rng.randrange(len(s) - 1), rng.randrange(len(c) - 1)
        u, v = rng.uniform(0.2, 0.8), rng.uniform(0.2, 0.8)
        pts.append((round(s[i] + u * (s[i + 1] - s[i]), 5), round(c[j] + v * (c[j + 1] - c[j]), 6)))
        return pts
    if len(idx) == 1:
        s = idx[0]
        i = rng.randrange(len(s) - 1)
        return [(s[rng.randrange(len(s))],),
                (round(s[i] + rng.uniform(0.2, 0.8) * (s[i + 1] - s[i]), 5),)]
    return [()]


def arcs_of(lib, cell, cg, model):
    """output arcs: (out, related, when) -> {'ttype', 'tables': {entry: Table}}"""
    arcs = {}
    for pg in cg.groups("pin"):
        for g in pg.groups("timing") + pg.groups("internal_power"):
            rel = g.attr("related_pin", "")
            ttype = g.attr("timing_type", "combinational")
            if not rel or ttype in CONSTRAINT_TYPES:
                continue
            key = (pg.name(), rel, norm_when(g.attr("when", ""), model))
            a = arcs.setdefault(key, {"ttype": None, "tables": {}})
            if g.type == "timing":
                a["ttype"] = ttype
            for sub in g.groups():
                if sub.type in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                "rise_power", "fall_power"):
                    a["tables"][sub.type] = Table(lib, sub)
    return arcs


def cap_cases(model, pin):
    """the states at which PIN's capacitance is measured (CONVENTIONS): the pin's timing
    groups as the truth table defines them, or the flop's fixed states"""
    if model.flop:
        f = model.flop
        base = {f["d"]: {f["clk"]: 0, f["q"]: 0},
                f["clk"]: {f["d"]: 0, f["q"]: 0},
                f["rst"]: {f["d"]: 0, f["clk"]: 0, f["q"]: 0}}[pin]
        st = {f["d"]: 0, f["clk"]: 0, f["rst"]: 1, f["q"]: 0}
        st.update(base)
        return [("flop", st, None)]
    cases = []
    for out in model.outputs:
        sens = model.sensitising(out, pin)
        if not sens:
            continue
        if len(set(x for _, x in sens)) == 1:
            sens = sens[:1]
        for st, _ in sens:
            cases.append(("%s:%s" % (out, when_text(st, model.inputs)), st, out))
    return cases


def leak_states(model):
    if model.flop:
        f = model.flop
        out = []
        for q in (0, 1):
            for r in (1, 0):
                if q and not r:
                    continue
                for d in (0, 1):
                    for c in (0, 1):
                        out.append({f["d"]: d, f["clk"]: c, f["rst"]: r, f["q"]: q})
        return out
    n = len(model.inputs)
    return [{p: (k >> (n - 1 - i)) & 1 for i, p in enumerate(model.inputs)} for k in range(2 ** n)]


def gid_of(pin, rel, when):
    return "%s<-%s[%s]" % (pin, rel, when) if rel else "%s[%s]" % (pin, when)


def plan(cell, corner, lib, cg, mode):
    """tasks of one cell at one corner: [(label, cost, fn(bench) -> records)].
    MODE: 'full' (every entry), 'leak+ds' (leakage, datasheet points, constraints),
    'ds' (datasheet points, constraints)"""
    m = Model(cell)
    tasks = []
    arc_fn = flop_arc if m.flop else comb_arc
    # cost estimates (for cutting and ordering the jobs): a flop run (state set first,
    # 30 devices) costs about 3 combinational ones, lsup_1's slow edges 2
    w = 3.0 if m.flop else 2.0 if cell == "lsup_1" else 1.0
    for (out, rel, when), a in sorted(arcs_of(lib, cell, cg, m).items()):
        state = None
        if not m.flop:
            side = [p for p in m.inputs if p != rel]
            if when:            # the state the group names (unnamed side inputs at 0)
                state = dict({p: 0 for p in side}, **parse_when(when))
            else:               # a unate pair: the first state that sensitises it
                sens = m.sensitising(out, rel)
                state = sens[0][0] if sens else {p: 0 for p in side}
        for d in ("rise", "fall"):
            names = ["cell_" + d, d + "_transition", d + "_power"]
            present = [n for n in names if n in a["tables"]]
            if not present:
                continue
            if mode == "full":
                pts = []
                for n in present:
                    for p in table_points(cell, gid_of(out, rel, when), n, a["tables"][n]):
                        if p not in pts:
                            pts.append(p)
            elif "cell_" + d in present:
                pts = [(DS_SLEW, DS_LOAD)]
            else:
                pts = []
            for slew, load in pts:
                hint = None     # the simulation window's length (run time only)
                if "cell_" + d in a["tables"] and d + "_transition" in a["tables"]:
                    try:
                        hint = a["tables"]["cell_" + d].at(slew, load) + \
                            3.0 * a["tables"][d + "_transition"].at(slew, load)
                    except ValueError:
                        hint = None
                if m.flop:
                    fn = (lambda bb, out=out, rel=rel, when=when, d=d, slew=slew, load=load, h=hint:
                          arc_fn(bb, out, rel, when, d, slew, load, h))
                else:
                    fn = (lambda bb, out=out, rel=rel, when=when, st=state, d=d, slew=slew, load=load, h=hint:
                          arc_fn(bb, out, rel, when, st, d, slew, load, h))
                tasks.append(("arc %s<-%s[%s] %s" % (out, rel, when, d), w * (1 + slew / 2 + load * 25), fn))
    for pg in cg.groups("pin"):
        pin = pg.name()
        if mode == "full":
            for ig in pg.groups("internal_power"):
                if ig.attr("related_pin"):
                    continue
                when = norm_when(ig.attr("when", ""), m)
                for sub in ig.groups():
                    if sub.type not in ("rise_power", "fall_power"):
                        continue
                    for p in table_points(cell, gid_of(pin, "", when), sub.type, Table(lib, sub)):
                        slew = p[0] if p else DS_SLEW
                        tasks.append(("power %s[%s]" % (pin, when), w * (1.5 + slew / 4),
                                      lambda bb, pin=pin, when=when, d=sub.type[:4], slew=slew:
                                      input_power(bb, pin, when, d, slew)))
            if pg.attr("direction") == "input" and pin in m.inputs:
                cases = cap_cases(m, pin)
                tasks.append(("cap %s" % pin, 2 * len(cases),
                              lambda bb, pin=pin, cases=cases: capacitance(bb, pin, cases)))
        for tg in pg.groups("timing"):
            ttype = tg.attr("timing_type", "")
            if ttype in CONSTRAINT_TYPES and m.flop:
                for sub in tg.groups():
                    if sub.type in ("rise_constraint", "fall_constraint"):
                        tasks.append(("%s %s" % (ttype, sub.type), 12 * 3,
                                      lambda bb, t=ttype, d=sub.type[:4]: constraint(bb, t, d)))
    if mode in ("full", "leak+ds"):
        states = leak_states(m) if m.inputs else [{}]
        tasks.append(("leakage", len(states) * (3 if m.flop else 0.1),
                      lambda bb, states=states: leakage(bb, states)))
    return tasks


# ---------------------------------------------------------------------------------
# measure
# ---------------------------------------------------------------------------------
def jobs_of(libdir, max_cost):
    """(cell, process, part, tasks) of every job: one ngspice session per cell and
    process corner (tt_025C and tt_125C share one: the temperature is switched inside);
    heavy cells are cut into parts of at most MAX_COST (estimated) so that the workers
    stay busy.  A task: (label, cost, fn, corner)."""
    modes = [(c, "full") for c in MAIN] + [(c, "leak+ds") for c in LEAK_ONLY] + \
            [(c, "ds") for c in DS_ONLY if c not in LEAK_ONLY]
    base = read_lib(lib_path(libdir, MAIN[0]))
    cn = common.corners()
    per = {}
    for corner, mode in modes:
        path = lib_path(libdir, corner)
        lib = read_lib(path) if os.path.exists(path) else base
        for cell, cg in sorted(cells_of(lib).items()):
            for label, cost, fn in plan(cell, corner, lib, cg, mode):
                per.setdefault((cell, cn[corner][0]), []).append((label, cost, fn, corner))
    jobs = []
    for (cell, proc), tasks in sorted(per.items()):
        parts, cur, cost = [], [], 0.0
        for t in tasks:
            if cur and cost + t[1] > max_cost:
                parts.append(cur)
                cur, cost = [], 0.0
            cur.append(t)
            cost += t[1]
        parts.append(cur)
        for k, p in enumerate(parts):
            jobs.append((cell, proc, k, p))
    return jobs


def run_job(job):
    cell, proc, part, tasks = job
    t0 = time.time()
    b = Bench(cell, tasks[0][3])
    recs = []
    for label, cost, fn, corner in tasks:
        b.use(corner)
        recs += fn(b)
    folder = os.path.join(WORK, "%s__%s__%d" % (cell, proc, part))
    shutil.rmtree(folder, ignore_errors=True)
    recs += b.run(folder)
    return job, recs, time.time() - t0


def aggregate(recs):
    """the Liberty's derived figures from the raw records: input capacitances (largest
    over the states, mean of rise and fall), leakage (states below 1 fW read 0, the cell's
    figure the mean of the states)"""
    out = [r for r in recs if not r["entry"].startswith("cap_")]
    caps, leaks = {}, {}
    for r in recs:
        if r["entry"].startswith("cap_"):
            caps.setdefault((r["cell"], r["corner"], r["pin"]), []).append(r)
    for r in out:
        if r["entry"] == "leakage_power":
            if r["value"] is not None and abs(r["value"]) < 1e-3:
                r["value"] = 0.0
            leaks.setdefault((r["cell"], r["corner"]), []).append(r)
    for (cell, corner, pin), rs in sorted(caps.items()):
        got = {}
        for d in ("rise", "fall"):
            vals = [r for r in rs if r["entry"] == "cap_" + d]
            if any(r["value"] is None for r in vals) or not vals:
                got[d] = None
                out.append(dict(rs[0], entry=d + "_capacitance", when="", value=None,
                                note="a capacitance bench failed"))
                continue
            top = max(vals, key=lambda r: r["value"])
            got[d] = top["value"]
            out.append(dict(top, entry=d + "_capacitance", when="",
                            note="largest of %d states, at %s" % (len(vals), top["when"])))
        mean = None if None in got.values() else (got["rise"] + got["fall"]) / 2
        out.append(dict(rs[0], entry="capacitance", when="", value=mean, note="mean of rise and fall"))
    for (cell, corner), rs in sorted(leaks.items()):
        vals = [r["value"] for r in rs]
        mean = None if None in vals else sum(vals) / len(vals)
        out.append(dict(rs[0], entry="cell_leakage_power", when="", value=mean,
                        note="mean of %d states" % len(rs)))
    return out


def measure(args):
    t0 = time.time()
    jobs = jobs_of(args.lib, args.max_cost)
    jobs.sort(key=lambda j: -sum(t[1] for t in j[3]))     # longest first
    shutil.rmtree(WORK, ignore_errors=True)                # one folder per job, fresh
    os.makedirs(WORK)
    recs, times = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as ex:
        for job, r, dt in ex.map(run_job, jobs):
            recs += r
            times.append((dt, "%s %s part %d" % (job[0], job[1], job[2])))
    recs = aggregate(recs)
    libs = {c: os.path.getmtime(lib_path(args.lib, c)) for c in MAIN + LEAK_ONLY + DS_ONLY
            if os.path.exists(lib_path(args.lib, c))}
    data = {"tool": "tests/audit/libaudit.py", "libdir": args.lib, "lib_mtime": libs,
            "energy_floor_pJ": ENERGY_FLOOR, "leak_floor_pW": LEAK_FLOOR,
            "records": recs}
    os.makedirs(os.path.dirname(args.meas), exist_ok=True)
    with open(args.meas, "w") as f:
        json.dump(data, f, indent=0)
    failed = [r for r in recs if r["value"] is None]
    times.sort(reverse=True)
    print("measure: %d jobs on %d workers, %d records (%d failed) in %.1f s -> %s" % (
        len(jobs), args.jobs, len(recs), len(failed), time.time() - t0, args.meas))
    print("  longest jobs: " + ", ".join("%s %.1f s" % (n, dt) for dt, n in times[:4]))
    for r in failed[:20]:
        print("  failed: %s %s %s %s %s: %s" % (r["cell"], r["corner"], gid_of(r["pin"], r["related"], r["when"]),
                                                 r["entry"], r["point"], r["note"]))
    return 0


# ---------------------------------------------------------------------------------
# gates
# ---------------------------------------------------------------------------------
FLOORS = {"energy": ENERGY_FLOOR, "leakage": LEAK_FLOOR, "delay": DELAY_FLOOR}


def gate(kind, lib, sim, floor=None):
    """(error, limit, ok) of a Liberty figure against the measured one.  Relative kinds:
    error = |lib - sim| / |sim| (delay, energy, leakage: over max(|sim|, floor)); constraints:
    error = |lib - sim| in ns against max(15 % of |sim|, 50 ps).  FLOOR overrides the
    kind's floor (an output's energy: SWITCH_FRAC of its load's C V^2)"""
    if kind == "constraint":
        err, lim = abs(lib - sim), max(CON_REL * abs(sim), CON_ABS)
    else:
        floor = FLOORS.get(kind, 0.0) if floor is None else floor
        den = max(abs(sim), floor)
        err = abs(lib - sim) / den if den > 0 else (0.0 if lib == sim else float("inf"))
        lim = TOL[kind]
    return err, lim, err <= lim


def energy_floor(e, pt, vdd):
    """the energy floor of a sample: an output's table (related pin, load index) at load
    C: max(ENERGY_FLOOR, SWITCH_FRAC C V^2); any other energy: ENERGY_FLOOR"""
    if e.related and e.table is not None and len(e.table.idx) == 2:
        return max(ENERGY_FLOOR, SWITCH_FRAC * pt[1] * vdd * vdd)
    return ENERGY_FLOOR


def show_err(kind, lib, sim, floor=None):
    if kind == "constraint":
        return "%+.0f ps" % ((lib - sim) * 1e3)
    floor = FLOORS.get(kind, 0.0) if floor is None else floor
    den = max(abs(sim), floor)
    return "%+.1f %%" % (100.0 * (lib - sim) / den) if den > 0 else "inf"


def show_lim(kind, sim=None):
    if kind == "constraint":
        return "max(15 %%, 50 ps)%s" % ("" if sim is None else
                                         " = %.0f ps" % (1e3 * max(CON_REL * abs(sim), CON_ABS)))
    if kind == "sense":
        return "exact"
    if kind == "structure":
        return "CONVENTIONS"
    return "%d %%" % round(100 * TOL[kind])


# ---------------------------------------------------------------------------------
# compare
# ---------------------------------------------------------------------------------
class Verdicts:
    """every judged sample: row (entry type), kind, where, lib, sim, error, ok"""

    def __init__(self):
        self.items = []
        self.rows = {}          # row -> kind (every entry type present in the Liberty)

    def add(self, row, kind, where, lib, sim, ok, err=None, text="", floor=None):
        self.items.append({"row": row, "kind": kind, "where": where, "lib": lib, "sim": sim,
                           "err": err, "ok": ok, "text": text, "floor": floor})

    def present(self, row, kind):
        self.rows.setdefault(row, kind)


def load_meas(path):
    if not os.path.exists(path):
        raise SystemExit("audit: no measurements %s (run: libaudit.py measure)" % path)
    with open(path) as f:
        data = json.load(f)
    index = {}
    for r in data["records"]:
        index.setdefault((r["corner"],) + tuple(key_of(r["cell"], r["pin"], r["related"], r["when"],
                                                       r["entry"]).split("|")), []).append(r)
    return data, index


def measured(index, corner, cell, pin, rel, when, entry):
    return index.get((corner, cell, pin or "", rel or "", when or "", entry), [])


def sense_of(values):
    vals = set(values)
    if vals == {"positive"}:
        return "positive_unate"
    if vals == {"negative"}:
        return "negative_unate"
    if vals == {"positive", "negative"}:
        return "non_unate"
    return "none"


def sense_gate(stated, observed):
    """(measured sense, ok) of a stated timing_sense against the edges observed: exact"""
    sim = sense_of(observed)
    return sim, sim == stated


def fmt_point(p):
    return "(%s)" % ", ".join("%g" % x for x in p) if p else ""


def judge_lib(v, lib, corner, index, scope):
    """judge every entry of one corner's Liberty. SCOPE: 'full' (every entry must be
    covered: a grid point and a between point per table), 'leak' (leakage must be
    covered), 'ds' (the datasheet point of every delay table and every constraint)"""
    for cell, cg in sorted(cells_of(lib).items()):
        m = Model(cell)
        for e in entries_of(lib, cell, cg):
            kind = kind_of(e.entry)
            row = report_type(e, cg)
            when = norm_when(e.when, m) if e.when else ""
            recs = measured(index, corner, cell, e.pin, e.related, when, e.entry)
            where = "%s %s %s" % (cell, corner, gid_of(e.pin, e.related, when) if e.pin else
                                  "[%s]" % when if when else "")
            need = (scope == "full" or (scope == "leak" and kind == "leakage") or
                    (scope == "ds" and (kind == "constraint" or e.entry in ("cell_rise", "cell_fall"))))
            if need or recs:
                v.present(row, kind)
            if kind == "sense":
                if not recs:
                    if need:
                        v.add(row, kind, where, e.value, None, False, text="not measured")
                    continue
                sim, sok = sense_gate(e.value, [r["value"] for r in recs])
                v.add(row, kind, where, e.value, sim, sok,
                      text="" if sim == e.value else "Liberty %s, measured %s" % (e.value, sim))
                continue
            grid = between = 0
            for r in recs:
                pt = r["point"]
                w = where + (" " + fmt_point(pt) if e.table is not None and e.table.idx else "")
                if r["value"] is None:
                    v.add(row, kind, w, None, None, False, text="measurement failed: " + r["note"])
                    continue
                if e.table is not None:
                    try:
                        lv = e.table.at(*pt[:len(e.table.idx)]) if e.table.idx else e.table.scalar()
                    except ValueError:
                        continue
                    if e.table.idx and e.table.on_grid(*pt[:len(e.table.idx)]):
                        grid += 1
                    else:
                        between += 1
                else:
                    lv = e.value
                    grid += 1
                fl = energy_floor(e, pt, common.corners()[corner][2]) if kind == "energy" else None
                err, lim, ok = gate(kind, lv, r["value"], fl)
                v.add(row, kind, w, lv, r["value"], ok, err / lim,
                      "" if ok else "Liberty %.5g, measured %.5g: %s (limit %s)" % (
                          lv, r["value"], show_err(kind, lv, r["value"], fl), show_lim(kind, r["value"])),
                      floor=fl)
            if not need:
                continue
            if grid + between == 0:
                v.add(row, kind, where, None, None, False, text="not measured (re-run measure?)")
            elif scope == "full" and e.table is not None and e.table.idx and \
                    len(e.table.idx[0]) > 1 and (grid == 0 or between == 0):
                v.add(row, kind, where, None, None, False,
                      text="sampled %d grid and %d between-grid points (need both)" % (grid, between))


AUDITED_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                  "rise_power", "fall_power", "rise_constraint", "fall_constraint")


def unaudited(v, lib, corner):
    """every table of a cell (a group with values) must be of a type the audit samples:
    a new kind of table fails here until the audit measures it"""
    row = "coverage (table types)"
    v.present(row, "structure")

    def walk(g, path):
        for sub in g.groups():
            if sub.cplx("values") is not None and sub.type not in AUDITED_TABLES:
                v.add(row, "structure", "%s %s %s" % (path, corner, sub.type), None, None, False,
                      text="table type %s is not audited" % sub.type)
            walk(sub, path)
    for cell, cg in sorted(cells_of(lib).items()):
        walk(cg, cell)
    v.add(row, "structure", corner, None, None, True)


def structure(v, lib, corner):
    """the Liberty's own shape against CONVENTIONS: the timing groups the truth table
    defines (one per unate pair, one per sensitising state of a non-unate pair), the
    input-pin energy groups (one per state in which an edge switches no output), every
    leakage state, capacitance = mean of rise and fall, cell_leakage_power = the mean"""
    row = "structure (CONVENTIONS)"
    v.present(row, "structure")
    for cell, cg in sorted(cells_of(lib).items()):
        m = Model(cell)
        pins = {pg.name(): pg for pg in cg.groups("pin")}

        def check(what, ok, text):
            v.add(row, "structure", "%s %s %s" % (cell, corner, what), None, None, ok,
                  text="" if ok else text)
        # derived figures
        for name, pg in pins.items():
            c, r, f = (pg.attr(a) for a in ("capacitance", "rise_capacitance", "fall_capacitance"))
            if c is not None and r is not None and f is not None:
                c, r, f = float(c), float(r), float(f)
                mean = (r + f) / 2
                check("%s capacitance" % name, abs(c - mean) <= 1e-5 + 0.005 * mean,
                      "capacitance %.5f is not the mean %.5f of rise %.5f and fall %.5f" % (c, mean, r, f))
        states = [float(g.attr("value")) for g in cg.groups("leakage_power")]
        if states and cg.attr("cell_leakage_power") is not None:
            cl, mean = float(cg.attr("cell_leakage_power")), sum(states) / len(states)
            check("cell_leakage_power", abs(cl - mean) <= 1e-3 + 0.005 * abs(mean),
                  "cell_leakage_power %.5g is not the mean %.5g of its %d states" % (cl, mean, len(states)))
        if not m.inputs:
            continue
        want = set(norm_when(s, m) for s in leak_states(m))
        have = set(norm_when(g.attr("when", ""), m) for g in cg.groups("leakage_power"))
        check("leakage states", want == have, "leakage states missing %s, extra %s" % (
            sorted(want - have), sorted(have - want)))
        # groups
        have_t, have_p, have_i = set(), set(), set()
        for name, pg in pins.items():
            for g in pg.groups("timing"):
                have_t.add((name, g.attr("related_pin", ""), g.attr("timing_type", "combinational"),
                            norm_when(g.attr("when", ""), m)))
            for g in pg.groups("internal_power"):
                rel = g.attr("related_pin", "")
                (have_p if rel else have_i).add((name, rel, norm_when(g.attr("when", ""), m)))
        want_t, want_i = set(), set()
        if m.flop:
            f = m.flop
            d, c, r, q = f["d"], f["clk"], f["rst"], f["q"]
            want_t = {(q, c, "rising_edge", ""), (q, r, "clear", ""),
                      (d, c, "setup_rising", ""), (d, c, "hold_rising", ""),
                      (r, c, "recovery_rising", ""), (r, c, "removal_rising", "")}
            want_p = {(q, c, ""), (q, r, "")}
            want_i = {(c, "", norm_when({d: 1, q: 1}, m)), (c, "", norm_when({d: 0, q: 0}, m))}
            want_i |= {(d, "", norm_when({c: x, q: y}, m)) for x in (0, 1) for y in (0, 1)}
            want_i |= {(r, "", norm_when({c: x, q: 0}, m)) for x in (0, 1)}
        else:
            for out in m.outputs:
                for pin in m.inputs:
                    sens = m.sensitising(out, pin)
                    if not sens:
                        continue
                    if len(set(x for _, x in sens)) == 1:
                        want_t.add((out, pin, "combinational", ""))
                    else:
                        for st, _ in sens:
                            want_t.add((out, pin, "combinational", norm_when(st, m)))
            want_p = set((o, p, w) for o, p, _, w in want_t)
            for pin in m.inputs:
                for st in m.side_states(pin):
                    if m.comb(dict(st, **{pin: 0})) == m.comb(dict(st, **{pin: 1})):
                        want_i.add((pin, "", norm_when(st, m)))
        for name, want, have in (("timing groups", want_t, have_t),
                                 ("output internal_power groups", want_p, have_p),
                                 ("input-pin internal_power groups", want_i, have_i)):
            miss, extra = sorted(want - have), sorted(have - want)
            check(name, not miss and not extra, "%s: missing %s%s" % (
                name, "; ".join(":".join(x for x in t if x) for t in miss) or "none",
                ("; extra " + "; ".join(":".join(x for x in t if x) for t in extra)) if extra else ""))


# ---------------------------------------------------------------------------------
# datasheets
# ---------------------------------------------------------------------------------
def md_tables(text):
    """{section title: [rows as lists of cells]} of a markdown file"""
    out, title = {}, None
    for line in text.splitlines():
        if line.startswith("## "):
            title = line[3:].strip()
            out[title] = []
        elif title and line.startswith("|") and not re.match(r"^\|[-| ]+\|$", line):
            out[title].append([c.strip() for c in line.strip().strip("|").split("|")])
    return out


def num(s):
    try:
        return float(s)
    except ValueError:
        return None


def judge_datasheets(v, dsdir, index, cells):
    """every figure of build/thickhop/datasheets/<cell>.md against the measurements"""
    cn = common.corners()
    missing = []
    for cell in cells:
        path = os.path.join(dsdir, cell + ".md")
        if not os.path.exists(path):
            missing.append(cell)
            continue
        m = Model(cell)
        with open(path) as f:
            tabs = md_tables(f.read())

        def one(row, kind, corner, pin, rel, when, entry, point, lv):
            v.present(row, kind)
            recs = [r for r in measured(index, corner, cell, pin, rel, when, entry)
                    if r["point"] == point or not point]
            where = "%s.md %s %s%s %s" % (cell, corner, gid_of(pin, rel, when) if pin else
                                         "[%s]" % when, "" if not point else " " + fmt_point(point), entry)
            if not recs or recs[0]["value"] is None:
                v.add(row, kind, where, lv, None, False, text="not measured" if not recs else
                      "measurement failed: " + recs[0]["note"])
                return
            sim = recs[0]["value"]
            err, lim, ok = gate(kind, lv, sim)
            v.add(row, kind, where, lv, sim, ok, err / lim, "" if ok else
                  "datasheet %.5g, measured %.5g: %s (limit %s)" % (lv, sim, show_err(kind, lv, sim),
                                                                 show_lim(kind, sim)))
        for title, rows in tabs.items():
            if title.startswith("Pins") and rows:
                for r in rows[1:]:
                    c = num(r[2]) if len(r) > 2 else None
                    if c is not None:
                        one("datasheet capacitance", "capacitance", MAIN[0], r[0], "", "", "capacitance", [], c)
            elif title.startswith("Timing") and rows:
                head = rows[0]
                cols = [(k, h.split()[0]) for k, h in enumerate(head) if h.split()[0] in cn]
                for r in rows[1:]:
                    mm = re.match(r"(\w+)\s*->\s*(\w+)\s*(?:\((.*)\))?$", r[0])
                    if not mm:
                        v.add("datasheet structure", "structure", "%s.md" % cell, None, None, False,
                              text="cannot read arc %r" % r[0])
                        continue
                    rel, pin, when = mm.group(1), mm.group(2), norm_when(mm.group(3) or "", m)
                    ttype = r[1].split()[0]
                    for k, corner in cols:
                        pair = [x.strip() for x in r[k].split("/")]
                        for d, x in zip(("rise", "fall"), pair):
                            val = num(x)
                            if val is None:
                                continue
                            if ttype in CONSTRAINT_TYPES:
                                one("datasheet constraint", "constraint", corner, pin, rel, when,
                                    "%s.%s_constraint" % (ttype, d), [], val)
                            else:
                                one("datasheet cell_" + d, "delay", corner, pin, rel, when,
                                    "cell_" + d, [DS_SLEW, DS_LOAD], val)
                    words = r[1].split()
                    if len(words) > 1 and ttype not in CONSTRAINT_TYPES:
                        recs = measured(index, MAIN[0], cell, pin, rel, when, "timing_sense")
                        sim, sok = sense_gate(words[1], [x["value"] for x in recs])
                        v.present("datasheet timing_sense", "sense")
                        v.add("datasheet timing_sense", "sense", "%s.md %s" % (cell, gid_of(pin, rel, when)),
                              words[1], sim, sok,
                              text="" if sim == words[1] else "datasheet %s, measured %s" % (words[1], sim))
            elif title.startswith("Leakage") and rows:
                head = rows[0]
                cols = []
                for k, h in enumerate(head[1:], 1):
                    mm = re.match(r"(-?\d+)\s*C", h)
                    if mm:
                        t = float(mm.group(1))
                        cs = [c for c in LEAK_ONLY + MAIN if cn[c][0] == "tt" and cn[c][1] == t]
                        if cs:
                            cols.append((k, cs[0]))
                for r in rows[1:]:
                    st = r[0].strip("`")
                    for k, corner in cols:
                        val = num(r[k])
                        if val is None:
                            continue
                        if st.startswith("mean"):
                            one("datasheet leakage", "leakage", corner, "", "", "", "cell_leakage_power", [], val)
                        else:
                            one("datasheet leakage", "leakage", corner, "", "", norm_when(st, m),
                                "leakage_power", [], val)
    if missing:
        v.present("datasheet files", "structure")
        v.add("datasheet files", "structure", dsdir, None, None, False,
              text="no datasheet for %s" % ", ".join(missing))


# ---------------------------------------------------------------------------------
# the report
# ---------------------------------------------------------------------------------
def report(v, title):
    """(text, ok): per entry type the samples, the worst error and where, the limit;
    then every failure"""
    lines = [title,
             "error = |lib - sim| / max(|sim|, floor): delay floor %g ps, energy floor %g fJ "
             "(an output's table: %g %% of its load's C V^2 if more), leakage floor %g fW; "
             "constraints: |lib - sim| <= max(15 %%, 50 ps)" % (
                 DELAY_FLOOR * 1e3, ENERGY_FLOOR * 1e3, SWITCH_FRAC * 100, LEAK_FLOOR * 1e3),
             "",
             "%-36s %7s  %-12s %-10s %-58s %s" % ("entry type", "samples", "worst", "limit", "where", "result")]
    ok_all = True
    for row in sorted(v.rows, key=lambda r: (r.startswith("datasheet"), r.startswith("structure"), r)):
        kind = v.rows[row]
        items = [it for it in v.items if it["row"] == row]
        fails = [it for it in items if not it["ok"]]
        judged = [it for it in items if it["err"] is not None]
        worst = max(judged, key=lambda it: it["err"]) if judged else None
        if not items:
            res = "FAIL (not sampled)"
        else:
            res = "pass" if not fails else "FAIL (%d)" % len(fails)
        ok_all = ok_all and bool(items) and not fails
        if worst is not None:
            w = show_err(kind, worst["lib"], worst["sim"], worst.get("floor"))
            where = worst["where"]
        elif fails:
            w, where = "-", fails[0]["where"]
        else:
            w, where = "-", ""
        lines.append("%-36s %7d  %-12s %-10s %-58s %s" % (row, len(items), w,
                     show_lim(kind).replace("max(15 %, 50 ps)", "15%|50ps"), where, res))
    fails = [it for it in v.items if not it["ok"]]
    if fails:
        lines += ["", "failures (%d):" % len(fails)]
        for it in fails:
            lines.append("  %-34s %s: %s" % (it["row"], it["where"], it["text"]))
    lines += ["", "libaudit: %s" % ("PASS" if ok_all else "FAIL")]
    return "\n".join(lines) + "\n", ok_all


def run_compare(libdir, index, dsdir=None):
    v = Verdicts()
    for corner in MAIN + LEAK_ONLY + [c for c in DS_ONLY if c not in LEAK_ONLY]:
        path = lib_path(libdir, corner)
        if not os.path.exists(path):
            if corner in MAIN + LEAK_ONLY:
                v.present("Liberty files", "structure")
                v.add("Liberty files", "structure", path, None, None, False, text="missing")
            continue
        lib = read_lib(path)
        scope = "full" if corner in MAIN else "leak" if corner in LEAK_ONLY else "ds"
        judge_lib(v, lib, corner, index, scope)
        if corner in MAIN:
            structure(v, lib, corner)
            unaudited(v, lib, corner)
    if dsdir and os.path.isdir(dsdir):
        lib = read_lib(lib_path(libdir, MAIN[0]))
        judge_datasheets(v, dsdir, index, sorted(cells_of(lib)))
    return v


def compare(args):
    data, index = load_meas(args.meas)
    dsdir = args.datasheets
    if dsdir is None:
        dsdir = os.path.join(os.path.dirname(os.path.abspath(args.libdir)), "datasheets")
    v = run_compare(args.libdir, index, dsdir)
    fmt = "new" if any("thickhop_ipower_7" in open(lib_path(args.libdir, c)).read()
                       for c in MAIN if os.path.exists(lib_path(args.libdir, c))) else "old"
    text, ok = report(v, "Liberty audit: %s (%s format) against %s" % (args.libdir, fmt, args.meas))
    rep = args.report or os.path.join(common.AUDIT, "libaudit.txt")
    os.makedirs(os.path.dirname(rep), exist_ok=True)
    with open(rep, "w") as f:
        f.write(text)
    print(text, end="")
    return 0 if ok else 1


def datasheets(args):
    data, index = load_meas(args.meas)
    v = Verdicts()
    lib = read_lib(lib_path(LIBDIR, MAIN[0]))
    judge_datasheets(v, args.dir, index, sorted(cells_of(lib)))
    text, ok = report(v, "Datasheet audit: %s against %s" % (args.dir, args.meas))
    print(text, end="")
    return 0 if ok else 1


# ---------------------------------------------------------------------------------
# planted faults
# ---------------------------------------------------------------------------------
def pin_groups(cg):
    for pg in cg.groups("pin"):
        for g in pg.groups():
            yield pg, g


def swap_tables(lib, b, gtype, a, c):
    """in cell b[1], the GTYPE group of pin b[2] related to b[3] with `when` b[4]: the
    tables A and C change places"""
    for pg, g in pin_groups(cells_of(lib)[b[1]]):
        if g.type == gtype and pg.name() == b[2] and g.attr("related_pin") == b[3] and g.attr("when") == b[4]:
            for it in g.items:
                if it[0] == "group" and it[1].type in (a, c):
                    it[1].type = c if it[1].type == a else a
            return


def plant_faults(lib, index, corner):
    """[(name, expected row, target text, fn(lib) -> None)]: each fault picked where it
    means something (tables that differ, a state well above the mean ...)"""
    faults = []
    cells = cells_of(lib)

    def ds_vals(cell, pg, g, name):
        m = Model(cell)
        when = norm_when(g.attr("when", ""), m)
        recs = measured(index, corner, cell, pg.name(), g.attr("related_pin", ""), when, name)
        return [r["value"] for r in recs if r["value"] is not None]

    # 1. a delay table x 2 (the first combinational timing group of inv_1 ... )
    for cell in ("nand2_1", "inv_1", "buf_2"):
        cg = cells.get(cell)
        if cg is None:
            continue
        for pg, g in pin_groups(cg):
            if g.type == "timing" and any(x.type == "cell_rise" for x in g.groups()):
                t = [x for x in g.groups() if x.type == "cell_rise"][0]

                def x2(lib, cell=cell, pin=pg.name(), rel=g.attr("related_pin"), when=g.attr("when")):
                    for pg2, g2 in pin_groups(cells_of(lib)[cell]):
                        if g2.type == "timing" and pg2.name() == pin and g2.attr("related_pin") == rel \
                                and g2.attr("when") == when:
                            tt = [x for x in g2.groups() if x.type == "cell_rise"][0]
                            rows = [floats(r) for r in tt.cplx("values")]
                            tt.set_cplx("values", ['"%s"' % ", ".join("%.5g" % (2 * x) for x in r) for r in rows])
                            return
                faults.append(("table_x2", "cell_rise", "%s %s<-%s cell_rise x 2" % (cell, pg.name(), g.attr("related_pin")), x2))
                break
        if faults:
            break

    # 2. cell_rise <-> cell_fall of the arc whose tables differ most
    best = None
    for cell, cg in sorted(cells.items()):
        for pg, g in pin_groups(cg):
            if g.type != "timing":
                continue
            subs = {x.type: x for x in g.groups()}
            if "cell_rise" in subs and "cell_fall" in subs:
                r, f = Table(lib, subs["cell_rise"]), Table(lib, subs["cell_fall"])
                if r.idx and f.idx:
                    ratio = max(r.at(DS_SLEW, DS_LOAD), f.at(DS_SLEW, DS_LOAD)) / \
                        max(1e-6, min(r.at(DS_SLEW, DS_LOAD), f.at(DS_SLEW, DS_LOAD)))
                    if best is None or ratio > best[0]:
                        best = (ratio, cell, pg.name(), g.attr("related_pin"), g.attr("when"))
    if best:
        def swap_rf(lib, b=best):
            swap_tables(lib, b, "timing", "cell_rise", "cell_fall")
        faults.append(("rise_fall_swapped", "cell_rise", "%s %s<-%s cell_rise <-> cell_fall (%.1fx apart)" % (
            best[1], best[2], best[3], best[0]), swap_rf))

    # 3. timing_sense flipped (a unate arc)
    for cell in ("inv_1", "nand2_1", "buf_2"):
        if cell in cells:
            def flip_sense(lib, cell=cell):
                for pg2, g2 in pin_groups(cells_of(lib)[cell]):
                    s = g2.attr("timing_sense") if g2.type == "timing" else None
                    if s in ("positive_unate", "negative_unate"):
                        g2.set_attr("timing_sense", "negative_unate" if s == "positive_unate" else "positive_unate")
                        return
            faults.append(("sense_flipped", "timing_sense", "%s first timing group: timing_sense flipped" % cell, flip_sense))
            break

    # 4. setup and hold exchanged (the flop)
    for cell, cg in sorted(cells.items()):
        types = [g.attr("timing_type") for pg, g in pin_groups(cg) if g.type == "timing"]
        if "setup_rising" in types and "hold_rising" in types:
            def swap_sh(lib, cell=cell):
                for pg2, g2 in pin_groups(cells_of(lib)[cell]):
                    if g2.type == "timing" and g2.attr("timing_type") in ("setup_rising", "hold_rising"):
                        g2.set_attr("timing_type", "hold_rising" if g2.attr("timing_type") == "setup_rising"
                                    else "setup_rising")
            faults.append(("setup_hold_exchanged", "setup_rising rise_constraint",
                           "%s setup_rising <-> hold_rising" % cell, swap_sh))
            break

    # 5. cell_leakage_power set to its largest state (the cell where that is furthest off)
    best = None
    for cell, cg in sorted(cells.items()):
        st = [float(g.attr("value")) for g in cg.groups("leakage_power")]
        if st and cg.attr("cell_leakage_power") is not None:
            mean = float(cg.attr("cell_leakage_power"))
            if mean > 0 and (best is None or max(st) / mean > best[0]):
                best = (max(st) / mean, cell, max(st))
    if best:
        def leak_max(lib, b=best):
            cells_of(lib)[b[1]].set_attr("cell_leakage_power", "%.5g" % b[2])
        faults.append(("leakage_max", "cell_leakage_power", "%s cell_leakage_power = its largest state %.5g (%.2fx the mean)" % (
            best[1], best[2], best[0]), leak_max))

    # 6. rise_power <-> fall_power of the output energy group whose tables differ most
    best = None
    for cell, cg in sorted(cells.items()):
        for pg, g in pin_groups(cg):
            if g.type != "internal_power" or not g.attr("related_pin"):
                continue
            subs = {x.type: Table(lib, x) for x in g.groups()}
            if "rise_power" in subs and "fall_power" in subs and subs["rise_power"].idx:
                r, f = subs["rise_power"].at(DS_SLEW, DS_LOAD), subs["fall_power"].at(DS_SLEW, DS_LOAD)
                diff = abs(r - f) / max(abs(r), abs(f), ENERGY_FLOOR)
                if best is None or diff > best[0]:
                    best = (diff, cell, pg.name(), g.attr("related_pin"), g.attr("when"), r, f)
    if best:
        def swap_e(lib, b=best):
            swap_tables(lib, b, "internal_power", "rise_power", "fall_power")
        faults.append(("energy_swapped", "rise_power", "%s %s<-%s%s rise_power <-> fall_power (%.4g / %.4g pJ at the datasheet point)" % (
            best[1], best[2], best[3], " [%s]" % best[4] if best[4] else "", best[5], best[6]), swap_e))
    return faults


def plant(args):
    data, index = load_meas(args.meas)
    corner = MAIN[0]
    base = run_compare(LIBDIR, index)
    base_fail = set((it["row"], it["where"]) for it in base.items if not it["ok"])
    lib0 = read_lib(lib_path(LIBDIR, corner))
    faults = plant_faults(lib0, index, corner)
    names = ["table_x2", "rise_fall_swapped", "sense_flipped", "setup_hold_exchanged",
             "leakage_max", "energy_swapped"]
    lines = ["Planted faults on copies of %s (%s), judged against %s" % (LIBDIR, corner, args.meas),
             "%-22s %-70s %s" % ("fault", "target", "caught by (new failures)")]
    ok_all = True
    got = {f[0] for f in faults}
    for n in names:
        if n not in got:
            lines.append("%-22s %-70s %s" % (n, "(no target in this Liberty)", "NOT PLANTED"))
            ok_all = False
    for name, want_row, target, fn in faults:
        folder = os.path.join(PLANTED, name)
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)
        for c in MAIN + LEAK_ONLY + DS_ONLY:
            if os.path.exists(lib_path(LIBDIR, c)):
                shutil.copy(lib_path(LIBDIR, c), lib_path(folder, c))
        lib = read_lib(lib_path(LIBDIR, corner))
        fn(lib)
        with open(lib_path(folder, corner), "w") as f:
            f.write(write_liberty(lib) + "\n")
        v = run_compare(folder, index)
        new = [it for it in v.items if not it["ok"] and (it["row"], it["where"]) not in base_fail]
        rows = {}
        for it in new:
            rows[it["row"]] = rows.get(it["row"], 0) + 1
        caught = want_row in rows
        ok_all = ok_all and caught
        worst = max((it for it in new if it["row"] == want_row and it["err"] is not None),
                    key=lambda it: it["err"], default=None)
        by = ", ".join("%s (%d)" % (r, n) for r, n in sorted(rows.items())) or "nothing"
        lines.append("%-22s %-70s | %s%s" % (name, target, by, "" if caught else "  <- NOT CAUGHT as " + want_row))
        if worst is not None:
            lines.append("%-22s %-70s worst: %s" % ("", "", worst["text"] or worst["where"]))
    lines.append("plant: %s" % ("all faults caught" if ok_all else "FAIL"))
    print("\n".join(lines))
    return 0 if ok_all else 1


# ---------------------------------------------------------------------------------
# selftest: every gate at its limit
# ---------------------------------------------------------------------------------
def selftest(args):
    """every gate just past and just inside its limit, on both sides and for every kind;
    one line per case ("gate audit.lib.<kind> <case> must=.. got=.. <detail>"), then
    the summary line"""
    cases = []          # (case id, kind, lib, sim, expect_ok[, floor])
    for kind in ("delay", "transition", "capacitance"):
        sim = 0.4 if kind != "capacitance" else 0.003
        for pct, ok in ((15.5, False), (-15.5, False), (14.5, True), (-14.5, True)):
            cases.append(("%s%.1fpct" % ("high" if pct > 0 else "low", abs(pct)), kind, sim * (1 + pct / 100), sim, ok))
    for sim in (0.02, -0.03):     # near-zero delays: 15 ps (15 % of the 0.1 ns floor)
        for off, ok in ((0.0155, False), (-0.0155, False), (0.0145, True), (-0.0145, True)):
            cases.append(("floor.at%gns.%s%.1fps" % (sim, "high" if off > 0 else "low", abs(off) * 1e3), "delay", sim + off, sim, ok))
    cases.append(("x2", "delay", 0.6, 0.3, False))
    cases.append(("x0.5", "delay", 0.15, 0.3, False))
    cases.append(("high16pct.at0.05ns", "transition", 0.058, 0.05, False))
    for kind, floor, sim in (("energy", ENERGY_FLOOR, 0.05), ("leakage", LEAK_FLOOR, 12.0)):
        for pct, ok in ((25.5, False), (-25.5, False), (24.5, True), (-24.5, True)):
            cases.append(("%s%.1fpct" % ("high" if pct > 0 else "low", abs(pct)), kind, sim * (1 + pct / 100), sim, ok))
        small = floor / 3          # below the floor: the floor is the denominator
        for pct, ok in ((25.5, False), (-25.5, False), (24.5, True), (-24.5, True)):
            cases.append(("belowfloor.%s%.1fpct" % ("high" if pct > 0 else "low", abs(pct)), kind,
                          small + floor * pct / 100, small, ok))
        cases.append(("signflipped", kind, -sim, sim, False))
    # constraints: 50 ps governs below 333 ps, 15 % above
    for sim in (0.1, -0.2):
        for off, ok in ((0.051, False), (-0.051, False), (0.049, True), (-0.049, True)):
            cases.append(("at%gns.%s%dps" % (sim, "high" if off > 0 else "low", round(abs(off) * 1e3)), "constraint", sim + off, sim, ok))
    for sim in (1.0, -0.8):
        lim = 0.15 * abs(sim)
        for f, ok in ((1.033, False), (-1.033, False), (0.967, True), (-0.967, True)):
            cases.append(("at%gns.%s%.1fpct" % (sim, "high" if f > 0 else "low", 15 * abs(f)), "constraint", sim + lim * f, sim, ok))
    # an output's energy table: the floor is SWITCH_FRAC of C V^2 at the point's load
    # (80 fF at 3.3 V: 43.6 fJ) when that is above ENERGY_FLOOR, ENERGY_FLOOR below
    class _E:
        related = "A"
        table = type("T", (), {"idx": [[0.06], [0.0005]]})()
    for load, vdd in ((0.08, 3.3), (0.0005, 3.0)):
        fl = energy_floor(_E, (0.25, load), vdd)
        want_fl = max(ENERGY_FLOOR, SWITCH_FRAC * load * vdd * vdd)
        if abs(fl - want_fl) > 1e-15:
            cases.append(("outputfloor.at%gpF" % load, "energy", 1.0, 0.0, True))  # fails below
        small = fl / 3
        for pct, ok in ((25.5, False), (-25.5, False), (24.5, True), (-24.5, True)):
            cases.append(("outputfloor.at%gpF.%s%.1fpct" % (load, "high" if pct > 0 else "low", abs(pct)), "energy",
                          small + fl * pct / 100, small, ok, fl))
    lines = []
    for cid, kind, lib, sim, want, *fl in cases:
        err, lim, ok = gate(kind, lib, sim, *fl)
        lines.append(("audit.lib." + kind, cid, want, ok, "Liberty %.6g, measured %.6g: error %s, limit %s" % (
            lib, sim, show_err(kind, lib, sim, *fl), "%.6g ns" % lim if kind == "constraint" else "%g %%" % (100 * lim))))
    # timing_sense: exact
    for cid, stated, seen, want in (("positive.seenpositive", "positive_unate", ["positive", "positive"], True),
                                    ("positive.seennegative", "positive_unate", ["negative"], False),
                                    ("positive.seenboth", "positive_unate", ["positive", "negative"], False),
                                    ("negative.seennegative", "negative_unate", ["negative"], True),
                                    ("negative.seennone", "negative_unate", ["none"], False),
                                    ("nonunate.seenboth", "non_unate", ["negative", "positive"], True),
                                    ("nonunate.seenpositive", "non_unate", ["positive"], False)):
        sim, ok = sense_gate(stated, seen)
        lines.append(("audit.lib.sense", cid, want, ok, "Liberty %s, edges seen %s: %s" % (stated, "/".join(seen), sim)))
    bad_cases = []
    for gid, cid, want, ok, detail in lines:
        print("gate %s %s must=%s got=%s %s" % (gid, cid, "pass" if want else "fail", "pass" if ok else "fail", detail))
        if ok != want:
            bad_cases.append("%s %s: %s" % (gid, cid, detail))
    # the interpolation the between-grid points are judged with
    g = Group("t", ["x"])
    g.set_cplx("index_1", ['"0.1, 0.3"'])
    g.set_cplx("index_2", ['"0.001, 0.005"'])
    g.set_cplx("values", ['"1, 2"', '"3, 5"'])
    t = Table(Group("library", ["l"]), g)
    for (s, c), want in (((0.1, 0.001), 1.0), ((0.3, 0.005), 5.0), ((0.2, 0.003), 2.75), ((0.1, 0.003), 1.5)):
        if abs(t.at(s, c) - want) > 1e-12:
            bad_cases.append("interpolation at (%g, %g): %g, want %g" % (s, c, t.at(s, c), want))
    if not t.on_grid(0.3, 0.001) or t.on_grid(0.2, 0.001):
        bad_cases.append("on_grid")
    # the sense of a set of observed edges
    for vals, want in ((["positive"], "positive_unate"), (["negative", "negative"], "negative_unate"),
                       (["positive", "negative"], "non_unate"), (["none"], "none")):
        if sense_of(vals) != want:
            bad_cases.append("sense_of %s" % vals)
    # the parser and writer round trip
    text = 'library (x) {\n  a : 1;\n  cell (c) {\n    values ("1, 2", \\\n "3, 4");\n  }\n}\n'
    lib = parse_liberty(text)
    if write_liberty(parse_liberty(write_liberty(lib))) != write_liberty(lib) or \
            lib.groups("cell")[0].cplx("values") != ["1, 2", "3, 4"]:
        bad_cases.append("liberty parser round trip")
    if bad_cases:
        for b in bad_cases:
            print("selftest FAIL: " + b)
        return 1
    print("selftest ok (%d gate cases, interpolation, sense, parser)" % len(lines))
    return 0


# ---------------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------------
def main(argv=None):
    if common.nokit():
        print(common.nokit())
        return 1
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("measure")
    p.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    p.add_argument("--lib", default=LIBDIR, help="Liberty folder whose structure is sampled")
    p.add_argument("--meas", default=MEAS)
    p.add_argument("--max-cost", type=float, default=150.0, dest="max_cost")
    p = sub.add_parser("compare")
    p.add_argument("libdir")
    p.add_argument("--meas", default=MEAS)
    p.add_argument("--report", default=None)
    p.add_argument("--datasheets", default=None, help="default: LIBDIR/../datasheets")
    p = sub.add_parser("datasheets")
    p.add_argument("dir", nargs="?", default=DSDIR)
    p.add_argument("--meas", default=MEAS)
    p = sub.add_parser("plant")
    p.add_argument("--meas", default=MEAS)
    sub.add_parser("selftest")
    args = ap.parse_args(argv)
    return {"measure": measure, "compare": compare, "datasheets": datasheets,
            "plant": plant, "selftest": selftest}[args.cmd](args)


if __name__ == "__main__":
    sys.exit(main())
