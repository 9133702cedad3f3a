#!/usr/bin/env python3
"""Independent re-measurement of the figures the project reports outside the Liberty
(issue 14): build/thickhop/reports/{leakage,sizing,lsup_1}.txt.

    figaudit.py measure [--jobs N]            -> build/audit/figmeas.json
    figaudit.py compare [--meas F] [--reports DIR]
    figaudit.py plant                          damaged report copies must be caught
    figaudit.py selftest                       the gates just past their limits

Own netlists, own decks, own measurement code (waveforms are written by ngspice's wrdata
and measured here: crossings, integrals, interpolation).  Nothing of scripts/ or
thickhop/ is imported, called or read at run time.
- leakage.txt and lsup_1.txt: the audit's Magic extraction of each cell's flattened paint
  (build/audit/pexflat, tests/audit/extract.sh; the unflattened build/audit/pex gives
  some nodes too much junction area, see extract.tcl).  Leakage: one instance per cell,
  capacitors dropped, one op per input state; dfrtp_1: one transient through its 12
  states, each set by edges and read 2 ms after its last edge.
- sizing.txt: the candidates' netlists written here from cells/<cell>.cdl (model mapped,
  L = 0.5 um, W = max(0.42 um, s x W_src) on a 10 nm grid); delays from one transient
  per cell that toggles every input in every side state both ways (an Euler walk of the
  input cube), the worst over every input -> output change.
- lsup_1.txt: one pulse per LVPWR (100 ps edges, 5 fF, 30 ns windows), every 0.1 V and
  then every 25 mV around the edge of function, per corner and temperature.
Benches: one thread per ngspice, one folder per job under build/audit/figwork, gmin 1e-20,
limits by count; nothing is random (no seed needed).

Tolerances (issue 14): delay and transition 15 %, energy and leakage 25 %, relative to
the audit's value, plus half a unit of the report's last printed digit (a figure printed
as 0.00 cannot be checked to better than 0.005).
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common as C  # noqa: E402

CELLS = os.path.join(C.ROOT, "cells")
WORK = os.path.join(C.AUDIT, "figwork")
MEAS = os.path.join(C.AUDIT, "figmeas.json")
REPORTS = os.path.join(C.BUILD, "thickhop", "reports")
PLANTED = os.path.join(C.AUDIT, "planted-figs")
LIBS = ("thickhop", "thickhop_src")
TOL = {"delay": 0.15, "energy": 0.25, "leakage": 0.25}
LEAK_FLOOR = 1e-15          # W: a state below 1 fW counts as 0 (README, "Leakage")
RAILS = ("VPWR", "VPB", "VGND", "VNB")

# ---- stimulus of the benches (README; each report states its own, compare checks it)
SIZE_SLEW = 0.5e-9          # 20-80 %: a linear ramp of SIZE_SLEW / 0.6
SIZE_CL = 5e-15             # per unit of drive (_N)
SIZE_SCALES = (0, 0.75, 1, 1.5, 2, 3)
SIZE_WMIN_NM = 420
SIZE_L = 0.5
SIZE_MAP = {"sky130_fd_pr__nfet_01v8": "sky130_fd_pr__nfet_g5v0d10v5",
            "sky130_fd_pr__pfet_01v8_hvt": "sky130_fd_pr__pfet_g5v0d10v5"}
SIZE_WIN = 5e-9             # window per input toggle of the walk
LS_EDGE = 100e-12           # lsup_1: A's linear edges, 0-100 %
LS_CL = 5e-15
LS_VPWR = 3.3
LS_WIN = 30e-9              # energy window and the swing check, after each edge start
LS_T0 = 2e-9                # A rises at LS_T0, falls at LS_T0 + LS_WIN
LS_DMAX = 20e-9
LS_GRID = [round(0.4 + 0.025 * k, 3) for k in range(57)]   # 0.40 .. 1.80 V
LS_COARSE = LS_GRID[::4]    # 0.40, 0.50 .. 1.80 V: first run; then the 25 mV grid at the edge
LS_EXTRA = [1.95]           # section 2's top point (above the grid)
LS_TEMPS = (-40, 25, 125)
LS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
DFF_READ = 2e-3             # flop leakage read 2 ms after its last edge


# =====================================================================  small tools
def leak_supplies():
    """templates/corners.tcl 'leak' entry: lib -> (process, vdd, vlow or None)"""
    with open(os.path.join(C.ROOT, "templates", "corners.tcl")) as f:
        text = f.read()
    m = re.search(r"leak\s+\[dict create(.*?)\]", text, re.S)
    out = {}
    for name, body in re.findall(r"(\w+) \{([^}]*)\}", m.group(1)):
        w = body.split()
        lib = {"src": "thickhop_src", "thick": "thickhop"}[name]
        out[lib] = (w[0], float(w[1]), float(w[2]) if len(w) > 2 else None)
    return out


def model_io(cell):
    """(inputs, outputs, sequential) of cells/<cell>.v; no model: ([], [], False)"""
    path = os.path.join(CELLS, cell + ".v")
    if not os.path.exists(path):
        return [], [], False
    with open(path) as f:
        text = re.sub(r"//[^\n]*", "", f.read())
    ins, outs = [], []
    for kind, names in re.findall(r"\b(input|output)\s+([^;]+);", text):
        names = [n.strip() for n in names.split(",") if n.strip()]
        (ins if kind == "input" else outs).extend(names)
    return ins, outs, bool(re.search(r"posedge|negedge", text))


def truth_tables(cells, folder):
    """cell -> {vector: {out: 0/1}} by Icarus over every input vector (first input is
    the most significant bit); one compile for all cells"""
    os.makedirs(folder, exist_ok=True)
    tb = ["`timescale 1ns/1ps", "module figaudit_tb;"]
    body = []
    for k, cell in enumerate(cells):
        ins, outs, _ = model_io(cell)
        tb.append("  reg [%d:0] v%d;" % (len(ins) - 1, k))
        tb.append("  wire %s;" % ", ".join("o%d_%s" % (k, o) for o in outs))
        conn = [".%s(v%d[%d])" % (p, k, len(ins) - 1 - i) for i, p in enumerate(ins)]
        conn += [".%s(o%d_%s)" % (o, k, o) for o in outs]
        tb.append("  %s u%d (%s);" % (cell, k, ", ".join(conn)))
        for v in range(1 << len(ins)):
            body.append("    v%d = %d; #1 $display(\"TT %s %d%s\"%s);" % (
                k, v, cell, v, " %b" * len(outs), "".join(", o%d_%s" % (k, o) for o in outs)))
    tb += ["  initial begin"] + body + ["    $finish;", "  end", "endmodule"]
    src = os.path.join(folder, "truth_tb.v")
    with open(src, "w") as f:
        f.write("\n".join(tb) + "\n")
    vvp = os.path.join(folder, "truth.vvp")
    models = sorted({os.path.join(CELLS, c + ".v") for c in cells})
    subprocess.run(["iverilog", "-o", vvp, src] + models, check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", vvp], check=True, capture_output=True, text=True).stdout
    tabs = {c: {} for c in cells}
    for line in out.splitlines():
        w = line.split()
        if w and w[0] == "TT":
            outs = model_io(w[1])[1]
            if any(b not in "01" for b in w[3:]):
                raise SystemExit("figaudit: %s: output x/z at vector %s" % (w[1], w[2]))
            tabs[w[1]][int(w[2])] = dict(zip(outs, (int(b) for b in w[3:])))
    for c in cells:
        if len(tabs[c]) != 1 << len(model_io(c)[0]):
            raise SystemExit("figaudit: truth table of %s incomplete" % c)
    return tabs


def bits(v, n):
    return [(v >> (n - 1 - i)) & 1 for i in range(n)]


def read_wrdata(path):
    """ngspice wrdata with wr_singlescale and wr_vecnames: {name: [values]}"""
    with open(path) as f:
        names = f.readline().split()
        cols = [[] for _ in names]
        for line in f:
            w = line.split()
            if len(w) != len(names):
                continue
            for c, x in zip(cols, w):
                c.append(float(x))
    return {n.lower(): c for n, c in zip(names, cols)}


def crossings(t, v, level, t0, t1):
    """[(time, +1 rising / -1 falling)] of v through level inside [t0, t1]
    (linear interpolation between the simulator's own time points)"""
    out = []
    for i in range(1, len(t)):
        if t[i] < t0 or t[i - 1] > t1:
            continue
        a, b = v[i - 1] - level, v[i] - level
        if (a < 0 <= b) or (a > 0 >= b):
            if a == b:
                continue
            tc = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a)
            if t0 <= tc <= t1:
                out.append((tc, 1 if b > a else -1))
    return out


def last_cross(t, v, level, t0, t1, sense):
    c = [tc for tc, s in crossings(t, v, level, t0, t1) if s == sense]
    return c[-1] if c else None


def first_cross(t, v, level, t0, t1, sense):
    c = [tc for tc, s in crossings(t, v, level, t0, t1) if s == sense]
    return c[0] if c else None


def value_at(t, v, tx):
    """linear interpolation of v at tx"""
    if tx <= t[0]:
        return v[0]
    for i in range(1, len(t)):
        if t[i] >= tx:
            if t[i] == t[i - 1]:
                return v[i]
            return v[i - 1] + (v[i] - v[i - 1]) * (tx - t[i - 1]) / (t[i] - t[i - 1])
    return v[-1]


def integral(t, y, t0, t1):
    """trapezoidal integral of y over [t0, t1] (the simulator's time points, ends
    interpolated)"""
    pts = [(t0, value_at(t, y, t0))]
    pts += [(a, b) for a, b in zip(t, y) if t0 < a < t1]
    pts.append((t1, value_at(t, y, t1)))
    return sum((pts[i][0] - pts[i - 1][0]) * (pts[i][1] + pts[i - 1][1]) / 2 for i in range(1, len(pts)))


def pwl(points):
    return "PWL(%s)" % " ".join("%.12g %.6g" % p for p in points)


def pwl_vec(points, n=6):
    """an alter vector of exactly n points (padded at the end with the last value)"""
    pts = list(points)
    while len(pts) < n:
        pts.append((pts[-1][0] + 1.0, pts[-1][1]))
    return "[ %s ]" % " ".join("%.12g %.6g" % p for p in pts)


def portmap(ports, where):
    """a callable: port name -> node, from a dict of upper-case names; unknown: error"""
    def node(p):
        key = p.upper()
        if key not in where:
            raise RuntimeError("figaudit: port %s has no connection (%s)" % (p, sorted(where)))
        return where[key]
    return " ".join(node(p) for p in ports)


def netlist(lib, top):
    """the audit's extraction from the flattened paint (correct junction areas)"""
    return C.netlist(lib, top, C.PEXFLAT)


def cells_in(lib):
    d = os.path.join(C.PEXFLAT, lib)
    pre = lib + "__"
    return sorted(f[len(pre):-6] for f in os.listdir(d) if f.startswith(pre) and f.endswith(".spice"))


def dc_copy(path, folder):
    """a copy of an extraction without its capacitors, for DC: a node that only
    capacitors reach (metal of a fill cell) leaves the DC matrix singular at gmin 1e-20,
    and it made ngspice settle a whole multi-cell operating point loosely (a source
    nand2_1 state read 3.5 pA instead of 0.059 pA, measured)"""
    out = os.path.join(folder, os.path.basename(path))
    with open(path) as f:
        lines = [l for l in f if not (l[:1] in "Cc" and not l.lower().startswith(".c"))]
    with open(out, "w") as f:
        f.writelines(lines)
    return out


def leak_w(amps_times_volts):
    return 0.0 if abs(amps_times_volts) < LEAK_FLOOR else amps_times_volts


# =====================================================================  leakage jobs
def job_leak(lib, folder):
    """every combinational / tie / passive cell of LIB (and lsup_1): one instance per
    cell with its own supply source (VPWR and VPB) and input sources, one op per input
    state index at each temperature (cells with fewer states repeat theirs).
    -> {cell: {states, sum25, sum125, per: {state: [p25, p125]}}}"""
    proc, vdd, vlow = leak_supplies()[lib]
    cells = []          # (k, cell, ins, has_lv)
    lines, nets = [], []
    for cell in cells_in(lib):
        ins, outs, seq = model_io(cell)
        if seq:
            continue
        path, ports = netlist(lib, lib + "__" + cell)
        nets.append(dc_copy(path, folder))
        extra = [p for p in ports if p.upper() not in RAILS and p not in ins and p not in outs]
        if extra and [p.upper() for p in extra] != ["LVPWR"]:
            raise RuntimeError("figaudit: %s/%s: unknown ports %s" % (lib, cell, extra))
        lv = bool(extra)
        if lv and vlow is None:
            raise RuntimeError("figaudit: %s has no low supply for %s" % (lib, cell))
        k = len(cells)
        where = {"VPWR": "vp%d" % k, "VPB": "vp%d" % k, "VGND": "0", "VNB": "0"}
        for p in ins:
            where[p.upper()] = "i%d_%s" % (k, p)
            lines.append("VI%d_%s i%d_%s 0 DC 0" % (k, p, k, p))
        for o in outs:
            where[o.upper()] = "o%d_%s" % (k, o)
        if lv:
            where["LVPWR"] = "lv%d" % k
            lines.append("VL%d lv%d 0 %g" % (k, k, vlow))
        lines.append("VP%d vp%d 0 %g" % (k, k, vdd))
        lines.append("X%d %s %s__%s" % (k, portmap(ports, where), lib, cell))
        cells.append((k, cell, ins, lv))
    nmax = max(len(c[2]) for c in cells)
    deck = C.head("figaudit leakage %s" % lib, proc, 25, nets) + lines + [".control"]
    for tc in (25, 125):
        deck.append("option temp=%d" % tc)
        for j in range(1 << nmax):
            for k, cell, ins, lv in cells:
                if not ins:
                    continue
                for p, x in zip(ins, bits(j % (1 << len(ins)), len(ins))):
                    deck.append("alter VI%d_%s dc=%g" % (k, p, x * (vlow if lv else vdd)))
            deck.append("op")
            for k, cell, ins, lv in cells:
                if j >= 1 << len(ins):
                    continue
                deck.append("let ip%d = -i(VP%d)" % (k, k))
                if lv:
                    deck.append("let il%d = -i(VL%d)" % (k, k))
                deck.append('echo "LK %d %d %d $&ip%d %s"' % (tc, j, k, k, "$&il%d" % k if lv else "0"))
    deck += ["quit", ".endc", ".end"]
    log = C.run("\n".join(deck), folder, "leak_" + lib)
    got = {}
    for tc, j, k, ip, il in C.values(log, "LK"):
        got[(int(tc), int(j), int(k))] = (ip, il)
    res = {}
    for k, cell, ins, lv in cells:
        r = res.setdefault(cell, {"states": 1 << len(ins), "sum25": 0.0, "sum125": 0.0, "per": {}})
        for j in range(1 << len(ins)):
            label = ",".join("%s=%d" % (p, x) for p, x in zip(ins, bits(j, len(ins)))) or "-"
            pair = []
            for tc in (25, 125):
                if (tc, j, k) not in got:
                    raise RuntimeError("figaudit: leakage of %s %s state %s at %d C not measured" % (lib, cell, label, tc))
                ip, il = got[(tc, j, k)]
                p = leak_w(ip * vdd + il * (vlow if lv else 0.0))
                r["sum%d" % tc] += p
                pair.append(p)
            r["per"][label] = pair
    return res


def dff_states():
    """(D, CLK, RESET_B, Q) with Q = 1 only if RESET_B = 1: 12 states"""
    out = []
    for r in (0, 1):
        for q in ((0, 1) if r else (0,)):
            for d in (0, 1):
                for c in (0, 1):
                    out.append((d, c, r, q))
    return out


def job_dff(lib, folder):
    """dfrtp_1's 12 states in one transient, one segment of DFF_SEG per state: at its
    start RESET_B falls (Q = 0), CLK goes low and D takes the wanted Q; reset released at
    4 ns; the clock edge at 10 ns captures Q; clock low at 20 ns, to its final value at
    30 ns (a rising edge captures the same D); D to its final value at 40 ns; RESET_B to
    its final value at 50 ns.  Supply current (VPWR + VPB) read 2 ms after that last
    edge (nodes between two off devices settle through leakage alone)."""
    proc, vdd, _ = leak_supplies()[lib]
    cell = "dfrtp_1"
    ins, outs, seq = model_io(cell)
    if not seq or ins != ["D", "CLK", "RESET_B"] or outs != ["Q"]:
        raise RuntimeError("figaudit: dfrtp_1's model is not D CLK RESET_B -> Q")
    path, ports = netlist(lib, lib + "__" + cell)
    e = 0.1e-9
    seg = DFF_READ + 0.1e-3
    states = dff_states()
    rb, ck, dd = [(0, 0)], [(0, 0)], [(0, states[0][3] * vdd)]
    reads = []
    for k, (d, c, r, q) in enumerate(states):
        T = k * seg
        if k:
            rb += [(T, rb[-1][1]), (T + e, 0)]
            ck += [(T, ck[-1][1]), (T + e, 0)]
            dd += [(T, dd[-1][1]), (T + e, q * vdd)]
        rb += [(T + 4e-9, 0), (T + 4e-9 + e, vdd), (T + 50e-9, vdd), (T + 50e-9 + e, r * vdd)]
        ck += [(T + 10e-9, 0), (T + 10e-9 + e, vdd), (T + 20e-9, vdd), (T + 20e-9 + e, 0), (T + 30e-9, 0), (T + 30e-9 + e, c * vdd)]
        dd += [(T + 40e-9, q * vdd), (T + 40e-9 + e, d * vdd)]
        reads.append(T + 50e-9 + e + DFF_READ)
    where = {"D": "d", "CLK": "c", "RESET_B": "r", "Q": "q", "VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0"}
    deck = C.head("figaudit flop leakage %s" % lib, proc, 25, [path])
    deck += ["VD d 0 %s" % pwl(dd), "VC c 0 %s" % pwl(ck), "VR r 0 %s" % pwl(rb), "VP vp 0 %g" % vdd,
             "X1 %s %s__%s" % (portmap(ports, where), lib, cell), "CQ q 0 5f",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for tc in (25, 125):
        deck += ["option temp=%d" % tc, "tran 1n %g 0 20u" % (len(states) * seg),
                 "wrdata dff%d.txt i(VP) v(q)" % tc]
    deck += ["quit", ".endc", ".end"]
    C.run("\n".join(deck), folder, "dff_" + lib)
    res = {"states": len(states), "sum25": 0.0, "sum125": 0.0, "per": {}}
    for tc in (25, 125):
        w = read_wrdata(os.path.join(folder, "dff%d.txt" % tc))
        t = w["time"]
        for k, (d, c, r, q) in enumerate(states):
            qv = value_at(t, w["v(q)"], reads[k])
            want = q if r else 0
            if abs(qv - want * vdd) > 0.1 * vdd:
                raise RuntimeError("figaudit: %s dfrtp_1 state D=%d CLK=%d RESET_B=%d Q=%d: Q reads %.3f V at %d C"
                                   % (lib, d, c, r, q, qv, tc))
            p = leak_w(-value_at(t, w["i(vp)"], reads[k]) * vdd)
            res["sum%d" % tc] += p
            res["per"].setdefault("D=%d,CLK=%d,RESET_B=%d,Q=%d" % (d, c, r, q), []).append(p)
    return {cell: res}


# =====================================================================  sizing jobs
def sizing_cells():
    """combinational cells with inputs, a source CDL of 1.8 V devices, no extra supply"""
    out = []
    for f in sorted(os.listdir(CELLS)):
        if not f.endswith(".v"):
            continue
        cell = f[:-2]
        ins, outs, seq = model_io(cell)
        if seq or not ins or not os.path.exists(os.path.join(CELLS, cell + ".cdl")):
            continue
        sub, ports, devs = read_cdl(cell)
        if any(p.upper() not in RAILS and p not in ins and p not in outs for p in ports):
            continue
        if any(d[5] not in SIZE_MAP for d in devs):
            continue
        out.append(cell)
    return out


def read_cdl(cell):
    """(subckt name, ports, [(name, d, g, s, b, model, params)]) of cells/<cell>.cdl"""
    with open(os.path.join(CELLS, cell + ".cdl")) as f:
        raw = f.read().splitlines()
    lines = []
    for l in raw:
        if l.startswith("+") and lines:
            lines[-1] += " " + l[1:]
        elif l.strip() and not l.lstrip().startswith("*"):
            lines.append(l)
    sub, ports, devs = None, [], []
    for l in lines:
        w = l.split()
        if w[0].upper() == ".SUBCKT":
            sub, ports = w[1], w[2:]
        elif w[0][0] in "Xx" and sub:
            params = dict(x.lower().split("=") for x in w[6:] if "=" in x)
            devs.append((w[0], w[1], w[2], w[3], w[4], w[5], params))
    return sub, ports, devs


def mapped_cdl(cell, s, name):
    """the thick candidate at scale s: model mapped, L = 0.5 um, W = max(0.42 um,
    s * W_src) on a 10 nm grid (round half away from zero: Tcl's round)"""
    sub, ports, devs = read_cdl(cell)
    out = [".subckt %s %s" % (name, " ".join(ports))]
    widths = []
    for dn, d, g, sr, b, model, params in devs:
        wsrc = int(math.floor(float(params["w"]) * 1000 + 0.5))
        w = int(math.floor(wsrc * s / 10.0 + 0.5)) * 10
        w = max(w, SIZE_WMIN_NM)
        widths.append(w)
        out.append("%s %s %s %s %s %s w=%.3f l=%.3f" % (dn, d, g, sr, b, SIZE_MAP[model], w / 1000.0, SIZE_L))
    out.append(".ends")
    return "\n".join(out) + "\n", ports, widths


def euler_walk(n):
    """a closed walk over the n-cube that toggles every input in every state once in
    each direction: [(input index, state before)] (Hierholzer on the directed cube)"""
    unused = {v: [i for i in range(n)] for v in range(1 << n)}
    stack, path = [(0, None)], []
    while stack:
        v, via = stack[-1]
        if unused[v]:
            i = unused[v].pop(0)
            stack.append((v ^ (1 << (n - 1 - i)), (i, v)))
        else:
            stack.pop()
            if via is not None:
                path.append(via)
    path.reverse()
    return path


def job_size(cell, folder, tab):
    """all six candidates of CELL side by side (shared inputs, own supply and outputs);
    delays: one transient walking every input toggle in every side state, both ways;
    leakage: one op per input state at 25 C and 125 C"""
    proc = "tt"
    vdd = leak_supplies()["thickhop"][1]
    ins, outs, _ = model_io(cell)
    n = len(ins)
    m = re.search(r"_(\d+)$", cell)
    drive = int(m.group(1))
    cl = SIZE_CL * drive
    tr = SIZE_SLEW / 0.6
    walk = euler_walk(n)
    os.makedirs(folder, exist_ok=True)
    netf = os.path.join(folder, cell + ".cand.spice")
    text, widths = "", {}
    ports = None
    for i, s in enumerate(SIZE_SCALES):
        t, ports, w = mapped_cdl(cell, s, "fa_%s_s%d" % (cell, i))
        text += t
        widths[str(s)] = w
    with open(netf, "w") as f:
        f.write(text)
    # input waveforms
    t0 = 2e-9
    pts = {p: [(0.0, 0.0)] for p in ins}
    times = []
    for k, (i, v) in enumerate(walk):
        tk = t0 + k * SIZE_WIN
        times.append(tk)
        old = bits(v, n)[i]
        pts[ins[i]] += [(tk, old * vdd), (tk + tr, (1 - old) * vdd)]
    tend = t0 + len(walk) * SIZE_WIN
    deck = C.head("figaudit sizing candidates of %s" % cell, proc, 25, [netf])
    for p in ins:
        deck.append("VI_%s in_%s 0 DC 0 %s" % (p, p, pwl(pts[p])))
    for i, s in enumerate(SIZE_SCALES):
        where = {"VPWR": "vp%d" % i, "VPB": "vp%d" % i, "VGND": "0", "VNB": "0"}
        for p in ins:
            where[p.upper()] = "in_%s" % p
        for o in outs:
            where[o.upper()] = "o%d_%s" % (i, o)
        deck.append("X%d %s fa_%s_s%d" % (i, portmap(ports, where), cell, i))
        deck.append("VP%d vp%d 0 %g" % (i, i, vdd))
        for o in outs:
            deck.append("CL%d_%s o%d_%s 0 %g" % (i, o, i, o, cl))
    deck += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             "tran 5p %g 0 20p" % tend,
             "wrdata walk.txt %s %s" % (" ".join("v(in_%s)" % p for p in ins),
                                        " ".join("v(o%d_%s)" % (i, o) for i in range(len(SIZE_SCALES)) for o in outs))]
    for tc in (25, 125):
        deck.append("option temp=%d" % tc)
        for v in range(1 << n):
            for p, b in zip(ins, bits(v, n)):
                deck.append("alter VI_%s dc=%g" % (p, b * vdd))
            deck.append("op")
            for i in range(len(SIZE_SCALES)):
                deck.append("let ip%d = -i(VP%d)" % (i, i))
            deck.append('echo "SL %d %d %s"' % (tc, v, " ".join("$&ip%d" % i for i in range(len(SIZE_SCALES)))))
    deck += ["quit", ".endc", ".end"]
    log = C.run("\n".join(deck), folder, "size_" + cell)
    w = read_wrdata(os.path.join(folder, "walk.txt"))
    t = w["time"]
    res = {"drive": drive, "load_F": cl, "slew_s": SIZE_SLEW, "inputs": ins, "outputs": outs, "cands": {}}
    leaks = {}
    for row in C.values(log, "SL"):
        leaks[(int(row[0]), int(row[1]))] = row[2:]
    for i, s in enumerate(SIZE_SCALES):
        cand = {"w_nm": widths[str(s)], "l_um": SIZE_L, "trans": []}
        for tc in (25, 125):
            tot = 0.0
            for v in range(1 << n):
                if (tc, v) not in leaks:
                    raise RuntimeError("figaudit: sizing %s: leakage state %d at %d C not measured" % (cell, v, tc))
                tot += leaks[(tc, v)][i] * vdd
            cand["leak%d" % tc] = tot
        worst, where = 0.0, None
        for k, (ii, v) in enumerate(walk):
            tk = times[k]
            pin = ins[ii]
            b = bits(v, n)
            old = b[ii]
            v2 = v ^ (1 << (n - 1 - ii))
            tin = last_cross(t, w[("v(in_%s)" % pin).lower()], vdd / 2, tk, tk + SIZE_WIN, -1 if old else 1)
            side = ",".join("%s=%d" % (p, x) for j, (p, x) in enumerate(zip(ins, b)) if j != ii) or "-"
            for o in outs:
                y0, y1 = tab[v][o], tab[v2][o]
                if y0 == y1:
                    continue
                yv = w[("v(o%d_%s)" % (i, o)).lower()]
                tout = last_cross(t, yv, vdd / 2, tk, tk + SIZE_WIN, 1 if y1 else -1)
                yend = value_at(t, yv, tk + SIZE_WIN - 10e-12)
                settled = abs(yend - y1 * vdd) < 0.1 * vdd
                d = (tout - tin) if (tout is not None and tin is not None and settled) else None
                cand["trans"].append([pin, o, side, "rise" if not old else "fall", d])
                if d is None:
                    worst, where = float("inf"), "%s %s -> %s (%s) did not switch" % (pin, "rise" if not old else "fall", o, side)
                elif d > worst and worst != float("inf"):
                    worst, where = d, "%s %s -> %s (%s)" % (pin, "rise" if not old else "fall", o, side)
        cand["worst"] = worst if worst != float("inf") else None
        cand["worst_at"] = where
        # the first sensitising side state per (input, output, sense), both edges: what
        # a bench that sweeps no side state measures (for the diagnosis of a finding)
        first = {}
        for v in range(1 << n):
            for ii, pin in enumerate(ins):
                if bits(v, n)[ii]:
                    continue
                v2 = v | (1 << (n - 1 - ii))
                for o in outs:
                    if tab[v][o] == tab[v2][o]:
                        continue
                    key = (pin, o, tab[v2][o])
                    if key not in first:
                        first[key] = ",".join("%s=%d" % (p, x) for j, (p, x) in enumerate(zip(ins, bits(v, n))) if j != ii) or "-"
        fw = 0.0
        for pin, o, side, edge, d in cand["trans"]:
            for (p2, o2, sense), s2 in first.items():
                if p2 == pin and o2 == o and s2 == side and d is not None:
                    fw = max(fw, d)
        cand["worst_first_side"] = fw
        res["cands"][str(s)] = cand
    return res


# =====================================================================  lsup_1 jobs
def ls_deck_head(corner, folder):
    path, ports = netlist("thickhop", "thickhop__lsup_1")
    where = {"A": "a", "X": "x", "LVPWR": "lvpwr", "VGND": "0", "VNB": "0", "VPB": "vpb", "VPWR": "vpwr"}
    deck = C.head("figaudit lsup_1 %s" % corner, corner, 25, [path])
    deck += ["VP vpwr 0 %g" % LS_VPWR, "VB vpb 0 %g" % LS_VPWR,
             "VL lvpwr 0 DC 1.8 %s" % pwl([(0, 1.8), (1, 1.8)]),
             "VA a 0 DC 0 %s" % pwl([(0, 0), (1, 0)]),
             "CX x 0 %g" % LS_CL,
             "X1 %s thickhop__lsup_1" % portmap(ports, where),
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    return deck


def ls_pulse_lines(lv, fname):
    a = [(0, 0), (LS_T0, 0), (LS_T0 + LS_EDGE, lv), (LS_T0 + LS_WIN, lv), (LS_T0 + LS_WIN + LS_EDGE, 0), (1, 0)]
    return ["alter @VL[pwl] = %s" % pwl_vec([(0, lv), (1, lv)]),
            "alter @VA[pwl] = %s" % pwl_vec(a),
            "tran 0.1n %g 0 0.1n" % (LS_T0 + 2 * LS_WIN),
            "wrdata %s v(a) v(x) i(VP) i(VB) i(VL) i(VA)" % fname]


def ls_pulse_measure(path, lv):
    """[lv, ok, tdr, tdf, xh, xl, xmin, xmax, Er VPWR, Er LVPWR, Er A, Ef VPWR, Ef LVPWR,
    Ef A] (s, V, J); a delay is None when X did not end its window past VPWR/2"""
    w = read_wrdata(path)
    t, a, x = w["time"], w["v(a)"], w["v(x)"]
    tr0, tf0, tend = LS_T0, LS_T0 + LS_WIN, LS_T0 + 2 * LS_WIN
    ar = last_cross(t, a, lv / 2, tr0, tf0, 1)
    af = last_cross(t, a, lv / 2, tf0, tend, -1)
    xr = last_cross(t, x, LS_VPWR / 2, tr0, tf0, 1)
    xf = last_cross(t, x, LS_VPWR / 2, tf0, tend, -1)
    xh = value_at(t, x, tf0)
    xl = value_at(t, x, tend)
    tdr = xr - ar if xr is not None and xh > LS_VPWR / 2 else None
    tdf = xf - af if xf is not None and xl < LS_VPWR / 2 else None
    ok = (tdr is not None and tdf is not None and 0 < tdr < LS_DMAX and 0 < tdf < LS_DMAX
          and xh >= 0.95 * LS_VPWR and xl <= 0.05 * LS_VPWR)
    ipw = [-(p + b) * LS_VPWR for p, b in zip(w["i(vp)"], w["i(vb)"])]
    ilv = [-i * lv for i in w["i(vl)"]]
    pa = [-i * va for i, va in zip(w["i(va)"], a)]
    e = []
    for t0, t1 in ((tr0, tf0), (tf0, tend)):
        e += [integral(t, ipw, t0, t1), integral(t, ilv, t0, t1), integral(t, pa, t0, t1)]
    return [lv, ok, tdr, tdf, xh, xl, min(x), max(x)] + e


def same_lowest(mine, lv):
    """the gate on a lowest working LVPWR: the report's LV (V) and the audit's MINE name
    the same point of the 25 mV grid (MINE None: the audit found none up to 1.80 V)"""
    return mine is not None and abs(mine - lv) <= 5e-4


def lowest_working(points):
    """the lowest grid LVPWR from which every grid point up to 1.80 V works (None: 1.80 V
    fails)"""
    pts = sorted((p for p in points if p[0] <= 1.8 + 1e-9), key=lambda p: p[0])
    if not pts or not pts[-1][1]:
        return None
    low = pts[-1][0]
    for p in reversed(pts):
        if not p[1]:
            break
        low = p[0]
    return low


def job_lsup(corner, folder):
    """section 1 at every corner, -40/25/125 C: a pulse at every 0.1 V of LVPWR from
    0.40 to 1.80 V, then (second run) every 25 mV step from the highest failing coarse
    point below the working range to 0.1 V above its lowest working one; at tt 25 C
    also section 2's top point 1.95 V; at tt the DC states and LVPWR = 0 holds of
    section 3"""
    files = []
    deck = ls_deck_head(corner, folder)
    for T in LS_TEMPS:
        deck.append("option temp=%d" % T)
        for lv in LS_COARSE + (LS_EXTRA if corner == "tt" and T == 25 else []):
            fn = "p_%s_%d_%.3f.txt" % (corner, T, lv)
            deck += ls_pulse_lines(lv, fn)
            files.append((T, lv, fn))
    dc_tags = []
    if corner == "tt":
        for T in (25, 125):
            deck.append("option temp=%d" % T)
            for st in (0, 1):
                deck += ["alter VL dc=1.8", "alter VA dc=%g" % (1.8 * st), "op",
                         "let ipw = -(i(VP) + i(VB))", "let ilv = -i(VL)", "let ia = -i(VA)", "let vx = v(x)",
                         'echo "LSDC %d %d $&ipw $&ilv $&ia $&vx"' % (T, st)]
            for st in (0, 1):
                av = 1.8 * st
                deck += ["alter @VL[pwl] = %s" % pwl_vec([(0, 1.8), (20e-9, 1.8), (1.02e-6, 0), (1, 0)]),
                         "alter @VA[pwl] = %s" % pwl_vec([(0, av), (20e-9, av), (1.02e-6, 0), (1, 0)]),
                         "tran 1n 100m 0 0.5m",
                         "wrdata h_%d_%d.txt v(x) i(VP) i(VB) i(VL) i(VA)" % (T, st)]
                dc_tags.append((T, st))
    deck += ["quit", ".endc", ".end"]
    log = C.run("\n".join(deck), folder, "lsup_%s_1" % corner)
    res = {"scan": {}, "lowest": {}}
    for T, lv, fn in files:
        res["scan"].setdefault(str(T), []).append(ls_pulse_measure(os.path.join(folder, fn), lv))
    # second run: the 25 mV grid around each temperature's edge
    fine = []
    for T in LS_TEMPS:
        pts = res["scan"][str(T)]
        low = lowest_working(pts)
        if low is None:
            continue
        lo = max(LS_GRID[0], low - 0.1)
        have = {round(p[0], 3) for p in pts}
        for g in LS_GRID:
            if lo - 1e-9 <= g <= low + 0.1 + 1e-9 and round(g, 3) not in have:
                fine.append((T, g))
    if fine:
        deck = ls_deck_head(corner, folder)
        for T in LS_TEMPS:
            deck.append("option temp=%d" % T)
            for T2, lv in fine:
                if T2 == T:
                    fn = "p_%s_%d_%.3f.txt" % (corner, T, lv)
                    deck += ls_pulse_lines(lv, fn)
                    files.append((T, lv, fn))
                    res["scan"][str(T)].append(None)
        deck += ["quit", ".endc", ".end"]
        C.run("\n".join(deck), folder, "lsup_%s_2" % corner)
        for T in LS_TEMPS:
            res["scan"][str(T)] = [p for p in res["scan"][str(T)] if p is not None]
        for T, lv in fine:
            res["scan"][str(T)].append(ls_pulse_measure(os.path.join(folder, "p_%s_%d_%.3f.txt" % (corner, T, lv)), lv))
    for T in LS_TEMPS:
        res["scan"][str(T)].sort(key=lambda p: p[0])
        res["lowest"][str(T)] = lowest_working(res["scan"][str(T)])
    if corner == "tt":
        res["dc"] = {}
        for T, st, ipw, ilv, ia, vx in C.values(log, "LSDC"):
            res["dc"]["%d,%d" % (T, st)] = {"ivpwr": ipw, "ilv": ilv, "ia": ia, "x": vx,
                                           "p": ipw * LS_VPWR + ilv * 1.8 + ia * 1.8 * st}
        if len(res["dc"]) != 4:
            raise RuntimeError("figaudit: lsup_1 DC states not all measured")
        res["hold"] = {}
        for T, st in dc_tags:
            w = read_wrdata(os.path.join(folder, "h_%d_%d.txt" % (T, st)))
            x = w["v(x)"][-1]
            if abs(x - st * LS_VPWR) > 0.05 * LS_VPWR:
                raise RuntimeError("figaudit: lsup_1 did not hold %d at %d C (X = %.3f V)" % (st, T, x))
            ipw = -(w["i(vp)"][-1] + w["i(vb)"][-1])
            ilv, ia = -w["i(vl)"][-1], -w["i(va)"][-1]
            res["hold"]["%d,%d" % (T, st)] = {"t": w["time"][-1], "ivpwr": ipw, "ilv": ilv, "ia": ia, "x": x,
                                              "p": ipw * LS_VPWR}
    return res


# =====================================================================  measure
def run_job(job):
    kind, arg, extra = job
    folder = os.path.join(WORK, "%s_%s" % (kind, arg))
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    t0 = time.time()
    if kind == "leak":
        r = job_leak(arg, folder)
    elif kind == "dff":
        r = job_dff(arg, folder)
    elif kind == "size":
        r = job_size(arg, folder, extra)
    elif kind == "lsup":
        r = job_lsup(arg, folder)
    else:
        raise RuntimeError(kind)
    return kind, arg, r, time.time() - t0


def measure(jobs_n):
    for lib in LIBS:
        if not os.path.isdir(os.path.join(C.PEXFLAT, lib)) or not cells_in(lib):
            raise SystemExit("figaudit: no extraction of %s (run tests/audit/extract.sh)" % lib)
    t0 = time.time()
    os.makedirs(WORK, exist_ok=True)
    scells = sizing_cells()
    tabs = truth_tables(scells, os.path.join(WORK, "truth"))
    # longest first (measured on 2 cores): the lsup_1 corners, the flops, the big cells
    jobs = [("lsup", c, None) for c in LS_CORNERS]
    jobs += [("dff", lib, None) for lib in LIBS]
    big = sorted(scells, key=lambda c: -(len(model_io(c)[0]) * 100 + len(read_cdl(c)[2])))
    jobs += [("size", c, tabs[c]) for c in big]
    jobs += [("leak", lib, None) for lib in LIBS]
    out = {"meta": {"tol": TOL, "gmin": C.GMIN, "models": C.MODELS, "pex": C.PEXFLAT,
                    "size": {"slew_s": SIZE_SLEW, "cl_per_drive_F": SIZE_CL, "scales": list(SIZE_SCALES),
                             "temp": 25, "vdd": leak_supplies()["thickhop"][1], "wmin_nm": SIZE_WMIN_NM, "l_um": SIZE_L},
                    "lsup": {"edge_s": LS_EDGE, "cl_F": LS_CL, "vpwr": LS_VPWR, "window_s": LS_WIN,
                             "dmax_s": LS_DMAX},
                    "leak": {lib: list(leak_supplies()[lib]) for lib in LIBS}, "times": {}},
           "leakage": {lib: {} for lib in LIBS}, "sizing": {}, "lsup": {}}
    with ProcessPoolExecutor(max_workers=jobs_n) as ex:
        for kind, arg, r, dt in ex.map(run_job, jobs):
            out["meta"]["times"]["%s %s" % (kind, arg)] = round(dt, 2)
            print("  %-5s %-14s %6.1f s" % (kind, arg, dt), file=sys.stderr)
            if kind in ("leak", "dff"):
                out["leakage"][arg].update(r)
            elif kind == "size":
                out["sizing"][arg] = r
            else:
                out["lsup"][arg] = r
    out["meta"]["wall_s"] = round(time.time() - t0, 1)
    with open(MEAS + ".tmp", "w") as f:
        json.dump(out, f, indent=1, sort_keys=True)
    os.replace(MEAS + ".tmp", MEAS)
    print("figaudit measure: %d jobs on %d workers, %.1f s -> %s" % (len(jobs), jobs_n, time.time() - t0, MEAS))
    return 0


# =====================================================================  gates
def half_ulp(tok):
    """half a unit of the last printed digit of a report token ('1.483e+04' -> 5)"""
    m = re.fullmatch(r"[-+]?(\d*)(?:\.(\d*))?(?:[eE]([-+]?\d+))?", tok.strip())
    if not m:
        raise ValueError(tok)
    dec = len(m.group(2) or "")
    ex = int(m.group(3) or 0)
    if float(tok) == 0 and dec == 0 and not m.group(3):
        return 0.0          # a bare 0 is an exact zero (the reports' floor)
    return 0.5 * 10 ** (ex - dec)


def gate(kind, tok, meas, scale=1.0):
    """report token TOK (in units where meas * scale is comparable) against MEAS:
    -> (relative error or None, pass)"""
    rep = float(tok)
    m = meas * scale
    allow = half_ulp(tok)
    if m == 0:
        return (0.0 if abs(rep) <= allow else float("inf")), abs(rep) <= allow
    err = (rep - m) / abs(m)
    return err, abs(rep - m) <= TOL[kind] * abs(m) + allow


class Book:
    """figures compared per report and kind, their worst error, every failure"""
    def __init__(self):
        self.rows = {}
        self.fails = []
        self.notes = []

    def add(self, report, kind, where, tok, meas, scale=1.0, why=""):
        r = self.rows.setdefault((report, kind), {"n": 0, "worst": 0.0, "at": "", "fail": 0})
        r["n"] += 1
        try:
            float(tok)
        except ValueError:
            r["fail"] += 1
            self.fails.append("%s: %s %s: report '%s' is not a number" % (report, kind, where, tok))
            return False
        if meas is None:
            r["fail"] += 1
            self.fails.append("%s: %s %s: report %s, audit could not measure it%s" % (report, kind, where, tok, why))
            return False
        err, ok = gate(kind, tok, meas, scale)
        # a figure printed with too few digits to resolve the tolerance (0.00 against
        # 0.0012) is gated with its half digit but left out of the worst error shown
        allow = half_ulp(tok)
        if allow and abs(meas * scale) < 20 * allow:
            r["lowres"] = r.get("lowres", 0) + 1
        elif err is not None and abs(err) >= abs(r["worst"]):
            r["worst"], r["at"] = err, "%s (report %s, audit %.4g)" % (where, tok, meas * scale)
        if not ok:
            r["fail"] += 1
            self.fails.append("%s: %s %s: report %s, audit %.4g (%+.1f %%, limit %g %%)%s" % (
                report, kind, where, tok, meas * scale, 100 * err, 100 * TOL[kind], why))
        return ok

    def cover(self, report, where, why):
        r = self.rows.setdefault((report, "coverage"), {"n": 0, "worst": 0.0, "at": "", "fail": 0})
        r["n"] += 1
        r["fail"] += 1
        self.fails.append("%s: coverage %s: %s" % (report, where, why))

    def check(self, report, kind, where, ok, why):
        r = self.rows.setdefault((report, kind), {"n": 0, "worst": 0.0, "at": "", "fail": 0})
        r["n"] += 1
        if not ok:
            r["fail"] += 1
            self.fails.append("%s: %s %s: %s" % (report, kind, where, why))


# =====================================================================  compare
def report_text(book, rep, path):
    """the text of a report, or None (and a coverage failure) when it is missing"""
    if not os.path.exists(path):
        book.cover(rep, "file", "missing: %s" % path)
        return None
    with open(path) as f:
        return f.read()


def cmp_leakage(book, meas, path):
    rep = "leakage.txt"
    text = report_text(book, rep, path)
    if text is None:
        return
    lines = text.splitlines()
    seen = set()
    for line in lines:
        w = line.split()
        if len(w) != 8 or w[0] == "cell":
            continue
        cell, n, s25, t25, r25, s125, t125, r125 = w
        seen.add(cell)
        for lib, toks in (("thickhop_src", (s25, s125)), ("thickhop", (t25, t125))):
            m = meas["leakage"][lib].get(cell)
            tag = "src" if lib == "thickhop_src" else "thick"
            if m is None:
                if any(t != "-" for t in toks):
                    book.cover(rep, "%s %s" % (cell, tag), "in the report, not measured by the audit")
                continue
            if lib == "thickhop":
                book.check(rep, "states", cell, n != "-" and int(n) == m["states"],
                           "report %s states, audit %d" % (n, m["states"]))
            for tc, tok in zip((25, 125), toks):
                if tok == "-":
                    book.cover(rep, "%s %s %dC" % (cell, tag, tc), "report gives no figure, audit measured %.4g pW" % (m["sum%d" % tc] * 1e12))
                    continue
                book.add(rep, "leakage", "%s %s %dC sum" % (cell, tag, tc), tok, m["sum%d" % tc], 1e12)
        # ratio columns: thick / src of the report's own sums (3 digits)
        for s, t, r, tc in ((s25, t25, r25, 25), (s125, t125, r125, 125)):
            if "-" in (s, t):
                book.check(rep, "ratio", "%s %dC" % (cell, tc), r == "-", "ratio %s without both sums" % r)
                continue
            if float(s) < 0.001 or float(t) < 0.001:
                book.check(rep, "ratio", "%s %dC" % (cell, tc), r == "-", "ratio %s of a zero sum" % r)
                continue
            want = float(t) / float(s)
            ok = r != "-" and abs(float(r) - want) <= 0.005 * want + half_ulp(r) + want * (half_ulp(s) / float(s) + half_ulp(t) / float(t))
            book.check(rep, "ratio", "%s %dC" % (cell, tc), ok, "report ratio %s, its sums give %.4g" % (r, want))
    for lib in LIBS:
        for cell in meas["leakage"][lib]:
            if cell not in seen:
                book.cover(rep, "%s %s" % (lib, cell), "measured by the audit, no row in the report")


def cmp_sizing(book, meas, path):
    rep = "sizing.txt"
    text = report_text(book, rep, path)
    if text is None:
        return
    lines = text.splitlines()
    cell, hdr, rows, noarc = None, {}, {}, set()
    for line in lines:
        m = re.match(r"^(\w+)\s+no combinational timing arc", line)
        if m:
            noarc.add(m.group(1))
            continue
        m = re.match(r"^(\w+)\s+bound ([\d.]+) ns \((\d+) stage\(s\), load ([\d.]+) fF, slew ([\d.]+) ns, tt (\d+) C ([\d.]+) V\)", line)
        if m:
            cell = m.group(1)
            hdr[cell] = {"bound": float(m.group(2)), "load": float(m.group(4)), "slew": float(m.group(5)),
                         "temp": float(m.group(6)), "vdd": float(m.group(7))}
            rows[cell] = []
            continue
        m = re.match(r"^\s+([\d.]+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", line)
        if m and cell:
            rows[cell].append(m.groups())
    S = meas["sizing"]
    for c in sorted(set(S) | set(rows) | noarc):
        if c in noarc:
            book.check(rep, "coverage", "%s" % c, c not in S, "report: no combinational arc; the audit measured arcs")
            continue
        if c not in S:
            book.cover(rep, c, "in the report, not a combinational cell to the audit")
            continue
        if c not in rows:
            book.cover(rep, c, "combinational cell with no table in the report")
            continue
        m = S[c]
        h = hdr[c]
        book.check(rep, "stimulus", c, abs(h["load"] - m["load_F"] * 1e15) < 1e-6 and abs(h["slew"] - m["slew_s"] * 1e9) < 1e-9
                   and h["temp"] == meas["meta"]["size"]["temp"] and abs(h["vdd"] - meas["meta"]["size"]["vdd"]) < 1e-9,
                   "report bench load %g fF slew %g ns %g C %g V, audit %g fF %g ns" % (
                       h["load"], h["slew"], h["temp"], h["vdd"], m["load_F"] * 1e15, m["slew_s"] * 1e9))
        done = set()
        for s, L, l25, l125, d, verdict in rows[c]:
            key = None
            for k in m["cands"]:
                if abs(float(k) - float(s)) < 1e-9:
                    key = k
            if key is None or int(L) != round(m["cands"][key]["l_um"] * 1000):
                book.cover(rep, "%s s=%s L=%s" % (c, s, L), "no such candidate in the audit")
                continue
            done.add(key)
            cd = m["cands"][key]
            where = "%s s=%s" % (c, s)
            book.add(rep, "leakage", where + " leak 25C sum", l25, cd["leak25"], 1e12)
            book.add(rep, "leakage", where + " leak 125C sum", l125, cd["leak125"], 1e12)
            if cd["worst"] is None:
                book.add(rep, "delay", where + " worst delay", d, None, why=" (%s)" % cd["worst_at"])
                continue
            why = ""
            if float(d) < cd["worst"] * (1 - TOL["delay"]):
                why = " at %s; worst over the first sensitising side state only: %.4g ns" % (cd["worst_at"], cd["worst_first_side"] * 1e9)
                if abs(float(d) - cd["worst_first_side"] * 1e9) <= TOL["delay"] * cd["worst_first_side"] * 1e9:
                    why += " (the report's figure: a side state it did not simulate is slower)"
            book.add(rep, "delay", where + " worst delay", d, cd["worst"], 1e9, why)
            mine = "meets" if cd["worst"] * 1e9 <= h["bound"] else "misses"
            theirs = "misses" if verdict.startswith("misses") else "meets"
            if not verdict.startswith("too wide") and mine != theirs:
                book.notes.append("sizing.txt: %s: report says %s the %.2f ns bound, the audit's worst delay %.3f ns %s it"
                                  % (where, theirs, h["bound"], cd["worst"] * 1e9, mine))
        for k in m["cands"]:
            if k not in done:
                book.cover(rep, "%s s=%s" % (c, k), "candidate measured by the audit, no row in the report")


def lsup_point(meas, corner, T, lv):
    for p in meas["lsup"][corner]["scan"][str(T)]:
        if abs(p[0] - lv) < 5e-4:
            return p
    return None


def cmp_lsup(book, meas, path):
    rep = "lsup_1.txt"
    text = report_text(book, rep, path)
    if text is None:
        return
    lines = text.splitlines()
    ms = meas["meta"]["lsup"]
    # stimulus as the header states it
    m = re.search(r"VPWR = VPB = ([\d.]+) V, VGND = VNB = 0, X load (\d+(?:\.\d+)?)f, A from a source 0 \.\. LVPWR with ([\d.]+) ps linear edges 0-100 %", text)
    book.check(rep, "stimulus", "header", bool(m) and abs(float(m.group(1)) - ms["vpwr"]) < 1e-9
               and abs(float(m.group(2)) * 1e-15 - ms["cl_F"]) < 1e-18 and abs(float(m.group(3)) * 1e-12 - ms["edge_s"]) < 1e-15,
               "header stimulus %s, audit VPWR %g V, X %g fF, edges %g ps" % (m.groups() if m else "unreadable", ms["vpwr"], ms["cl_F"] * 1e15, ms["edge_s"] * 1e12))
    m = re.search(r"(\d+) ns\s+window", text)
    book.check(rep, "stimulus", "energy window", bool(m) and abs(float(m.group(1)) * 1e-9 - ms["window_s"]) < 1e-12,
               "report window %s ns, audit %g ns" % (m.group(1) if m else "?", ms["window_s"] * 1e9))
    # ---- section 1
    i1 = next((i for i, l in enumerate(lines) if l.startswith("1. Lowest working LVPWR")), None)
    if i1 is None:
        book.cover(rep, "section 1", "not found")
    else:
        temps = [int(x) for x in re.findall(r"(-?\d+) C", lines[i1 + 1])]
        low = {}
        j = i1 + 2
        while j < len(lines) and re.match(r"^\s+(tt|ss|ff|sf|fs)\s", lines[j]):
            w = lines[j].split()
            low[w[0]] = w[1:]
            j += 1
        if not lines[j].strip().startswith("delays at the lowest"):
            book.cover(rep, "section 1 delays", "not found")
        j += 1
        ndel = 0
        while j < len(lines) and re.match(r"^\s+(tt|ss|ff|sf|fs)\s", lines[j]):
            w = lines[j].split()
            c = w[0]
            for T, cellv, lvtok in zip(temps, w[1:], low.get(c, [])):
                ndel += 1
                mine_low = meas["lsup"][c]["lowest"][str(T)]
                try:
                    lv = float(lvtok)
                except ValueError:
                    book.cover(rep, "section 1 %s %d C" % (c, T), "lowest LVPWR '%s' not a number" % lvtok)
                    continue
                same = same_lowest(mine_low, lv)
                if same:
                    book.check(rep, "lowest LVPWR", "section 1 %s %d C" % (c, T), True, "")
                else:
                    pts = meas["lsup"][c]["scan"][str(T)]
                    bad = ["%.3f V (%s)" % (p[0], "tdr %s tdf %s ns, X %.2f/%.2f V" % (
                        "%.2f" % (p[2] * 1e9) if p[2] is not None else "--", "%.2f" % (p[3] * 1e9) if p[3] is not None else "--", p[4], p[5]))
                           for p in pts if p[0] > lv + 1e-6 and p[0] <= 1.8 + 1e-9 and not p[1]]
                    at = lsup_point(meas, c, T, lv)
                    # gated: both sides name a point of the same 25 mV grid from which
                    # every grid point up to 1.80 V works (once a note, when the report's
                    # bisection gave 0.925 V at ff -40 C for the audit's 0.975 V)
                    book.check(rep, "lowest LVPWR", "section 1 %s %d C" % (c, T), False, "report %.3f V, audit %s; the audit's %.3f V point %s%s" % (
                        lv, "none up to 1.80 V" if mine_low is None else "%.3f V" % mine_low, lv,
                        "works" if at and at[1] else "does not work" if at else "was not simulated",
                        ", but above it fails: " + ", ".join(bad) if bad else ""))
                p = lsup_point(meas, c, T, lv)
                if p is None:
                    book.cover(rep, "section 1 %s %d C" % (c, T), "the audit has no point at LVPWR %.3f V" % lv)
                    continue
                for tok, val, edge in zip(cellv.split("/"), (p[2], p[3]), ("rise", "fall")):
                    where = "section 1 %s %d C LVPWR %.3f %s delay" % (c, T, lv, edge)
                    if tok == "--":
                        book.cover(rep, where, "report gives no figure")
                        continue
                    book.add(rep, "delay", where, tok, val, 1e9,
                             "" if p[1] else " (the audit's point does not work there: tdr %s, tdf %s ns)" % tuple(
                                 "%.3f" % (x * 1e9) if x is not None else "--" for x in (p[2], p[3])))
            j += 1
        if ndel != 15:
            book.cover(rep, "section 1 delays", "%d of 15 corner/temperature delay pairs read" % ndel)
    # ---- section 2
    i2 = next((i for i, l in enumerate(lines) if l.startswith("2. tt 25 C against LVPWR")), None)
    n2 = 0
    if i2 is None:
        book.cover(rep, "section 2", "not found")
    else:
        for l in lines[i2:]:
            if l.startswith("3."):
                break
            w = l.split()
            if len(w) == 12 and re.fullmatch(r"[\d.]+", w[0]) and w[1] in ("yes", "NO"):
                n2 += 1
                lv = float(w[0])
                p = lsup_point(meas, "tt", 25, lv)
                if p is None:
                    book.cover(rep, "section 2 LVPWR %s" % w[0], "the audit has no point there")
                    continue
                book.add(rep, "delay", "section 2 LVPWR %s tdr" % w[0], w[4], p[2], 1e9)
                book.add(rep, "delay", "section 2 LVPWR %s tdf" % w[0], w[5], p[3], 1e9)
                for tok, val, name in zip(w[6:12], p[8:14], ("Er VPWR", "Er LVPWR", "Er A", "Ef VPWR", "Ef LVPWR", "Ef A")):
                    book.add(rep, "energy", "section 2 LVPWR %s %s" % (w[0], name), tok, val, 1e15)
        if n2 == 0:
            book.cover(rep, "section 2", "no row read")
    # ---- section 3
    i3 = next((i for i, l in enumerate(lines) if l.startswith("3. Leakage, tt")), None)
    n3 = 0
    if i3 is None:
        book.cover(rep, "section 3", "not found")
    else:
        for l in lines[i3:i3 + 14]:
            m = re.match(r"^\s+(\d+) LVPWR 1\.8, A=(\d) \(DC op\)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", l)
            src = "dc"
            if not m:
                m = re.match(r"^\s+(\d+) LVPWR 0, A=0, holding (\d)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", l)
                src = "hold"
            if not m:
                continue
            n3 += 1
            T, st = m.group(1), m.group(2)
            d = meas["lsup"]["tt"][src].get("%s,%s" % (T, st))
            label = "section 3 %s C %s %s" % (T, "LVPWR 1.8 A=" if src == "dc" else "LVPWR 0 holding", st)
            if d is None:
                book.cover(rep, label, "not measured by the audit")
                continue
            book.add(rep, "leakage", label + " I(VPWR)", m.group(3), d["ivpwr"], 1e12)
            book.add(rep, "leakage", label + " I(LVPWR)", m.group(4), d["ilv"], 1e12)
            book.add(rep, "leakage", label + " I(A)", m.group(5), d["ia"], 1e12)
            book.add(rep, "leakage", label + " P total", m.group(6), d["p"], 1e12)
        if n3 != 8:
            book.cover(rep, "section 3", "%d of 8 leakage rows read" % n3)


def compare(meas_path, rep_dir, quiet=False):
    """-> Book; prints the tables unless quiet"""
    with open(meas_path) as f:
        meas = json.load(f)
    book = Book()
    cmp_leakage(book, meas, os.path.join(rep_dir, "leakage.txt"))
    cmp_sizing(book, meas, os.path.join(rep_dir, "sizing.txt"))
    cmp_lsup(book, meas, os.path.join(rep_dir, "lsup_1.txt"))
    if not quiet:
        print("figaudit compare: %s against %s" % (rep_dir, meas_path))
        for report in ("leakage.txt", "sizing.txt", "lsup_1.txt"):
            print("\n%s" % report)
            print("  %-9s %5s %9s %7s %-7s %s" % ("kind", "n", "worst", "limit", "result", "where"))
            for (r, kind), row in sorted(book.rows.items()):
                if r != report:
                    continue
                lim = "%g %%" % (100 * TOL[kind]) if kind in TOL else "-"
                worst = "%+.1f %%" % (100 * row["worst"]) if kind in TOL and math.isfinite(row["worst"]) else ("inf" if kind in TOL else "-")
                print("  %-9s %5d %9s %7s %-7s %s%s" % (kind, row["n"], worst, lim, "pass" if not row["fail"] else "FAIL(%d)" % row["fail"],
                                                       row["at"] if kind in TOL else "",
                                                       "; %d more at print resolution" % row["lowres"] if row.get("lowres") else ""))
        if book.notes:
            print("\nnotes (not gated):")
            for n in book.notes:
                print("  " + n)
        if book.fails:
            print("\nfailures (%d):" % len(book.fails))
            for f_ in book.fails:
                print("  " + f_)
        print("\nfigaudit compare: %s" % ("FAIL" if book.fails else "pass"))
    return book


# =====================================================================  plant
def plant(meas_path):
    src = REPORTS
    plants = []

    def copy(name):
        d = os.path.join(PLANTED, name)
        shutil.rmtree(d, ignore_errors=True)
        os.makedirs(d)
        for f in ("leakage.txt", "sizing.txt", "lsup_1.txt"):
            shutil.copy(os.path.join(src, f), d)
        return d

    def edit(d, f, fn):
        p = os.path.join(d, f)
        with open(p) as h:
            lines = h.read().splitlines()
        key = None
        for i, l in enumerate(lines):
            r = fn(l)
            if r:
                lines[i], key = r
                break
        with open(p, "w") as h:
            h.write("\n".join(lines) + "\n")
        return key

    def tok_sub(line, idx, new):
        """replace the idx-th whitespace token of line, keep the columns"""
        spans = [m.span() for m in re.finditer(r"\S+", line)]
        a, b = spans[idx]
        old = line[a:b]
        new = new.rjust(len(old)) if len(new) <= len(old) else new
        return line[:a] + new + line[b:]

    # a leakage sum x 2: the first thick row with a non-zero 25 C sum
    d = copy("leak_x2")

    def f1(l):
        w = l.split()
        if len(w) == 8 and w[0] != "cell" and w[3] not in ("-", "0"):
            return tok_sub(l, 3, "%.4g" % (2 * float(w[3]))), "%s thick 25C sum" % w[0]
    plants.append(("leakage sum x2", d, "leakage.txt", edit(d, "leakage.txt", f1)))
    # a sizing delay / 2: the chosen candidate of the first table
    d = copy("size_delay_half")
    state = {"cell": None}

    def f2(l):
        m = re.match(r"^(\w+)\s+bound", l)
        if m:
            state["cell"] = m.group(1)
        if "<- chosen" in l and state["cell"]:
            w = l.split()
            return tok_sub(l, 4, "%.3g" % (float(w[4]) / 2)), "%s s=%s worst delay" % (state["cell"], w[0])
    plants.append(("sizing delay /2", d, "sizing.txt", edit(d, "sizing.txt", f2)))
    # lsup_1: rise and fall delays swapped (section 2, LVPWR 1.8 V)
    d = copy("lsup_swap")

    def f3(l):
        w = l.split()
        if len(w) == 12 and w[0] == "1.800":
            return tok_sub(tok_sub(l, 4, w[5]), 5, w[4]), "section 2 LVPWR 1.800 td"
    plants.append(("lsup_1 tdr/tdf swapped", d, "lsup_1.txt", edit(d, "lsup_1.txt", f3)))
    # lsup_1: an energy x 2 (section 2, LVPWR 1.8 V, Ef VPWR)
    d = copy("lsup_energy_x2")

    def f4(l):
        w = l.split()
        if len(w) == 12 and w[0] == "1.800":
            return tok_sub(l, 9, "%.2f" % (2 * float(w[9]))), "section 2 LVPWR 1.800 Ef VPWR"
    plants.append(("lsup_1 energy x2", d, "lsup_1.txt", edit(d, "lsup_1.txt", f4)))
    # lsup_1: a lowest working LVPWR 25 mV low (section 1, the first corner's -40 C)
    d = copy("lsup_lowest_25mV")

    def f5(l):
        w = l.split()
        if len(w) == 4 and w[0] in ("tt", "ss", "ff", "sf", "fs") and re.match(r"^\d\.\d{3}$", w[1]):
            return tok_sub(l, 1, "%.3f" % (float(w[1]) - 0.025)), "section 1 %s -40 C" % w[0]
    plants.append(("lsup_1 lowest LVPWR -25 mV", d, "lsup_1.txt", edit(d, "lsup_1.txt", f5)))
    bad = 0
    for name, d, rep, key in plants:
        if key is None:
            print("plant %-24s NOT PLANTED (no target line)" % name)
            bad += 1
            continue
        book = compare(meas_path, d, quiet=True)
        hit = [f for f in book.fails if f.startswith(rep) and key in f]
        print("plant %-28s  %-44s  %s" % (name, "%s: %s" % (rep, key), "caught" if hit else "NOT CAUGHT"))
        if hit:
            print("    " + hit[0])
        else:
            bad += 1
    print("figaudit plant: %s" % ("every damage caught" if not bad else "%d not caught" % bad))
    return 1 if bad else 0


# =====================================================================  selftest
def selftest():
    """every gate just past and just inside its limit, on both sides, through Book.add
    (what compare judges with); one line per case ("gate audit.fig.<kind> <case>
    must=.. got=.. <detail>"), then the summary line"""
    bad = []
    lines = []

    def case(gid, cid, want, got, detail):
        lines.append((gid, cid, want, got, detail))

    def judged(kind, tok, meas):
        return Book().add("selftest", kind, "case", tok, meas)

    for kind, lim in TOL.items():
        for meas in (1.2345, 0.0731, -2.43, 5.7e3):
            for side in (1, -1):
                for d, want in ((lim + 0.005, False), (lim - 0.005, True)):
                    rep = meas + side * d * abs(meas)
                    tok = "%.6g" % rep
                    case("audit.fig." + kind, "at%g.%s%.1fpct" % (meas, "high" if side > 0 else "low", 100 * d), want,
                         judged(kind, tok, meas), "report %s, audit %g: %+.1f %%, limit %g %%" % (tok, meas, 100 * side * d, 100 * lim))
        # a token printed with few digits: the tolerance plus half its last digit ("0.30":
        # 5 mV); the audit's figure just past and just inside that, above and below it
        lo, hi = (0.30 - 0.005) / (1 + lim), (0.30 + 0.005) / (1 - lim)
        for cid, m, want in (("rounded0.30.reportlow.past", hi * 1.005, False), ("rounded0.30.reportlow.inside", hi * 0.995, True),
                             ("rounded0.30.reporthigh.past", lo * 0.995, False), ("rounded0.30.reporthigh.inside", lo * 1.005, True)):
            case("audit.fig." + kind, cid, want, judged(kind, "0.30", m), "report 0.30, audit %.6g (limits %.6g .. %.6g)" % (m, lo, hi))
    # zeros: a bare 0 is exact; a printed 0.00 allows half a digit plus the tolerance
    zl = 0.005 / (1 - TOL["leakage"])
    for tok, meas, want, cid in (("0", 0.0, True, "zero.exact"), ("0", 1e-3, False, "zero.bare.high1e-3"),
                                 ("0", -1e-9, False, "zero.bare.low1e-9"),
                                 ("0.00", zl * 0.995, True, "zero.0.00.high.inside"), ("0.00", zl * 1.005, False, "zero.0.00.high.past"),
                                 ("0.00", -zl * 0.995, True, "zero.0.00.low.inside"), ("0.00", -zl * 1.005, False, "zero.0.00.low.past")):
        case("audit.fig.leakage", cid, want, judged("leakage", tok, meas), "report %s, audit %.6g" % (tok, meas))
    # a report figure that is not a number, or that the audit could not measure
    for kind in TOL:
        case("audit.fig." + kind, "notanumber", False, judged(kind, "--", 1.0), "report '--', audit 1")
        case("audit.fig." + kind, "unmeasured", False, judged(kind, "1.0", None), "report 1.0, audit could not measure")
    # lowest working LVPWR: the same 25 mV grid point (0.5 mV for rounding)
    for cid, rep, mine, want in (("equal", 1.225, 1.225, True), ("gridstep.low", 1.200, 1.225, False),
                                 ("gridstep.high", 1.250, 1.225, False), ("high0.6mV", 1.2256, 1.225, False),
                                 ("low0.6mV", 1.2244, 1.225, False), ("high0.4mV", 1.2254, 1.225, True),
                                 ("low0.4mV", 1.2246, 1.225, True), ("auditnone", 1.800, None, False)):
        case("audit.fig.lowest", cid, want, same_lowest(mine, rep), "report %.4f V, audit %s" % (rep, "none up to 1.80 V" if mine is None else "%.4f V" % mine))
    for gid, cid, want, got, detail in lines:
        print("gate %s %s must=%s got=%s %s" % (gid, cid, "pass" if want else "fail", "pass" if got else "fail", detail))
        if got != want:
            bad.append("%s %s: %s" % (gid, cid, detail))
    # crossings and integrals of the measuring code on a known ramp
    t = [0, 1, 2, 3]
    v = [0, 0, 2, 2]
    if abs(last_cross(t, v, 1.0, 0, 3, 1) - 1.5) > 1e-12 or last_cross(t, v, 1.0, 0, 3, -1) is not None:
        bad.append("crossing")
    if abs(integral(t, v, 0.5, 3) - 3.0) > 1e-12:
        bad.append("integral")
    walk = euler_walk(3)
    if len(walk) != 24 or len({(i, v) for i, v in walk}) != 24:
        bad.append("walk")
    for b in bad:
        print("selftest: " + b)
    if bad:
        print("selftest FAILED")
        return 1
    print("selftest ok")
    return 0


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    m = sub.add_parser("measure")
    m.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    c = sub.add_parser("compare")
    c.add_argument("--meas", default=MEAS)
    c.add_argument("--reports", default=REPORTS)
    sub.add_parser("plant")
    sub.add_parser("selftest")
    a = ap.parse_args()
    if C.nokit():
        print(C.nokit())
        return 1
    if a.cmd == "measure":
        return measure(max(1, a.jobs))
    if a.cmd == "compare":
        if not os.path.exists(a.meas):
            print("figaudit: no measurements %s (run measure)" % a.meas)
            return 1
        return 1 if compare(a.meas, a.reports).fails else 0
    if a.cmd == "plant":
        if not os.path.exists(MEAS):
            print("figaudit: no measurements %s (run measure)" % MEAS)
            return 1
        return plant(MEAS)
    return selftest()


if __name__ == "__main__":
    sys.exit(main())
