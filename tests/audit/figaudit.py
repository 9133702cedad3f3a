#!/usr/bin/env python3
"""Independent re-measurement of the figures the project reports outside the Liberty
(issue 14): build/thickhop/reports/{leakage,sizing,lsup_1}.txt.

    figaudit.py measure [--jobs N] [--only sizing [--cells a,b]]   -> build/audit/figmeas.json
    figaudit.py compare [--meas F] [--reports DIR] [--only sizing]
    figaudit.py plant [--only sizing]          damaged report copies must be caught
    figaudit.py selftest                       the gates just past their limits
    figaudit.py refs                           sized cells with a kit twin (extract.sh kit)

Own netlists, own decks, own measurement code (waveforms are written by ngspice's wrdata
and measured here: crossings, integrals, interpolation).  Nothing of scripts/ or
thickhop/ is imported, called or read at run time.
- leakage.txt and lsup_1.txt: the audit's Magic extraction of each cell's flattened paint
  (build/audit/pexflat, tests/audit/extract.sh; the unflattened build/audit/pex gives
  some nodes too much junction area, see extract.tcl).  Leakage: one instance per cell,
  capacitors dropped, one op per input state; dfrtp_1: one transient through its 12
  states, each set by edges and read 20 ms after its last edge.
- sizing.txt (issue 31): measure reads which candidates the report names (its Pareto
  rows, the next less leaky, the floor, the chosen; their widths, lengths, stacking and
  well) and simulates them from netlists written here from cells/<cell>.cdl (see "sizing
  jobs" for the definitions), with the reference: the kit's cell of the same name (the
  audit's own extraction of the kit's GDS, build/audit/pexkit) or ours at sn 1 sp 1 ln 500
  lp 500.  Leakage: one op per input state at 125 and 25 C; d20 and FO4: one transient
  per deck, every arc's cell switching at once (the rows at the first sensitising side
  state of each (input, output), the chosen and the reference at every one).  The kit's
  FET models are cut per width by the audit (sz_models) for ngspice's set-up time.
- sizing.txt, the flop's block (dfrtp_1, scripts/size_seq.tcl): every printed sizing as
  a candidate from cells/dfrtp_1.cdl (as above): leakage summed over the 12 clocked
  states (each read 20 ms after its last edge), CLK->Q at 20 fF (D set
  up 2 ns, 0.25 ns slews), the bound's reference (the kit's dfrtp_1, same bench), each
  row's verdict and the choice (job_flop, cmp_flop).  It found size_seq.tcl's candidates
  without source/drain geometry: CLK->Q 9 % fast, 25 C leakage 20 % off.
- lsup_1.txt: one pulse per LVPWR (100 ps edges, 5 fF, 30 ns windows), every 0.1 V and
  then every 25 mV around the edge of function, per corner and temperature.
Benches: one thread per ngspice, one folder per job under build/audit/figwork, gmin 1e-20,
limits by count; nothing is random (no seed needed).

Tolerances (issue 14): delay and transition 15 %, energy and leakage 25 % (the sizing
report's leakage sums 5 %: both sides simulate the same netlist definition), relative to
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
TOL = {"delay": 0.15, "energy": 0.25, "leakage": 0.25, "sizeleak": 0.05}
LEAK_FLOOR = 1e-15          # W: a state below 1 fW counts as 0 (README, "Leakage")
RAILS = ("VPWR", "VPB", "VGND", "VNB")

# ---- stimulus of the benches (README; each report states its own, compare checks it)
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
DFF_READ = 20e-3            # flop leakage read 20 ms after its last edge (CONVENTIONS.md)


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


def dff_drive(vdd):
    """PWL points of D, CLK and RESET_B taking dfrtp_1 through dff_states(), one segment
    of DFF_READ + 0.1 ms per state (see job_dff), the read time of each state and the end
    time: (dd, ck, rb, reads, tstop)"""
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
    return dd, ck, rb, reads, len(states) * seg


def job_dff(lib, folder):
    """dfrtp_1's 12 states in one transient, one segment of DFF_SEG per state: at its
    start RESET_B falls (Q = 0), CLK goes low and D takes the wanted Q; reset released at
    4 ns; the clock edge at 10 ns captures Q; clock low at 20 ns, to its final value at
    30 ns (a rising edge captures the same D); D to its final value at 40 ns; RESET_B to
    its final value at 50 ns.  Supply current (VPWR + VPB) read DFF_READ after that last
    edge (nodes between two off devices settle through leakage alone)."""
    proc, vdd, _ = leak_supplies()[lib]
    cell = "dfrtp_1"
    ins, outs, seq = model_io(cell)
    if not seq or ins != ["D", "CLK", "RESET_B"] or outs != ["Q"]:
        raise RuntimeError("figaudit: dfrtp_1's model is not D CLK RESET_B -> Q")
    path, ports = netlist(lib, lib + "__" + cell)
    states = dff_states()
    dd, ck, rb, reads, tstop = dff_drive(vdd)
    where = {"D": "d", "CLK": "c", "RESET_B": "r", "Q": "q", "VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0"}
    deck = C.head("figaudit flop leakage %s" % lib, proc, 25, [path])
    deck += ["VD d 0 %s" % pwl(dd), "VC c 0 %s" % pwl(ck), "VR r 0 %s" % pwl(rb), "VP vp 0 %g" % vdd,
             "X1 %s %s__%s" % (portmap(ports, where), lib, cell), "CQ q 0 5f",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for tc in (25, 125):
        deck += ["option temp=%d" % tc, "tran 1n %g 0 %g" % (tstop, DFF_READ / 100),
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
# The sizing report (issue 31) is audited row by row: every candidate of each cell's Pareto
# table, the chosen one and the reference are re-simulated here.  Definitions (docs and
# the report's own header; none of the bench's code is read):
# - a candidate: cells/<cell>.cdl with nfet_01v8 -> nfet_g5v0d10v5 and pfet_01v8_hvt ->
#   pfet_g5v0d10v5, W = max(wmin, s x W_src) on a 10 nm grid (s = sn for n devices, sp for
#   p), L = ln / lp; "stack n" (p): each device of that kind as two in series, same gate,
#   W and L; ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29 um); an n-well / p-substrate
#   diode (the kit's ps2nw model, area um2 and pj um as plain numbers) from VNB to VPB on a
#   well of the row's `well` width and the template's well height (row height - n-well
#   edge + extension)
# - leakage: VPWR + VPB power at the DC point of every input state, summed, tt 125 / 25 C
# - d20: worst 50 % delay, every arc (input, output, side state that sensitises it), both
#   edges, 20 fF on every output, input 0.25 ns 20-80 % linear, tt 25 C 3.3 V
# - FO4: per arc, the cell driven at the arc's input by a copy of itself (whose input gets
#   the ramp) and driving four copies (their arc input; their other inputs and the
#   driver's at the same side state); driver output 50 % to cell output 50 %, worst
# - the reference: the kit's cell of the same name (the audit's own extraction of the
#   kit's GDS, build/audit/pexkit) in chains of its own, else ours at SZ_REFSIZE
# - bounds: reference x SZ_RATIO x SZ_MARGIN on a 1 ps grid
# Every side state of every arc is simulated (not only the first that sensitises it).
SZ_PROC, SZ_TEMP, SZ_VDD = "tt", 25, 3.3
SZ_SLEW = 0.25e-9           # 20-80 %: a linear ramp of SZ_SLEW / 0.6
SZ_CL = 20e-15              # on every output for d20
SZ_FANOUT = 4
SZ_RATIO, SZ_MARGIN = 1.5, 0.90
SZ_SD_UM = 0.29             # source/drain length of the candidates' junction geometry
SZ_REFSIZE = {"sn": 1.0, "sp": 1.0, "ln": 500, "lp": 500, "stack": "none"}
SZ_WIN = (3e-9, 200e-9)     # window per edge: 4 x the report's slowest figure of a deck's
SZ_WIN_RETRY = (4, 16)      # variants within these; x 4, x 16 when an output did not settle
SZ_LEAK_FETS = 64           # FETs per leakage deck (sz_leak)
SZ_DELAY_FETS = 1000        # FETs per delay deck
SZ_JOB_FETS = 8000          # delay-deck FETs per job (a cell's candidates over workers)
SZ_ROW_MODE = "all"         # every side state that sensitises an arc (the report's ha_1
                            # reference: 1.069 ns, ours at A=1 1.060 ns, at A=0 only 0.712)
SZ_MAXSTEP = 200e-12        # the transient's largest step; win / 50 in longer windows
SZ_DIODE = "sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor"
SZ_MAP = {"sky130_fd_pr__nfet_01v8": ("n", "sky130_fd_pr__nfet_g5v0d10v5"),
          "sky130_fd_pr__pfet_01v8_hvt": ("p", "sky130_fd_pr__pfet_g5v0d10v5")}


def template(name):
    """templates/<name>.tcl: a dict of plain words -> {key: word}"""
    with open(os.path.join(C.ROOT, "templates", name + ".tcl")) as f:
        text = re.sub(r"#[^\n]*", "", f.read())
    out = {}
    for m in re.finditer(r"^\s*(\w+)\s+([-\w.]+)\s*\\?\s*$", text, re.M):
        out[m.group(1)] = m.group(2)
    return out


def well_height_um():
    """the n-well's height in a thick row: row height - n-well edge + extension (um)"""
    t = template("thick")
    return (int(t["row_h"]) - int(t["nwell_y"]) + int(t["nwell_ext"])) / 1000.0


def sizing_cells():
    """combinational cells with inputs, a source CDL of 1.8 V devices, no extra supply"""
    out = []
    for f in sorted(os.listdir(CELLS)):
        if not f.endswith(".v"):
            continue
        cell = f[:-2]
        ins, outs, seq = model_io(cell)
        if seq or not ins or not outs or not os.path.exists(os.path.join(CELLS, cell + ".cdl")):
            continue
        sub, ports, devs = read_cdl(cell)
        if any(p.upper() not in RAILS and p not in ins and p not in outs for p in ports):
            continue
        if any(d[5] not in SZ_MAP for d in devs):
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


def sz_key(sz):
    """one canonical text per sizing dict"""
    return "sn=%g sp=%g ln=%d lp=%d stack=%s" % (sz["sn"], sz["sp"], sz["ln"], sz["lp"], sz["stack"])


def sz_width_nm(w_src_nm, s, wmin_nm):
    """max(wmin, s x w_src) on a 10 nm grid (half a step rounds away from zero)"""
    return max(wmin_nm, int(math.floor(s * w_src_nm / 10.0 + 0.5 + 1e-9)) * 10)


def cand_subckt(cell, sz, well_um, name):
    """the candidate SZ of CELL as a subckt NAME (text, ports); well_um None: no diode"""
    wmin = int(template("thick")["wmin"])
    sub, ports, devs = read_cdl(cell)
    out = [".subckt %s %s" % (name, " ".join(ports))]
    for dn, d, g, s, b, model, params in devs:
        kind, thick = SZ_MAP[model]
        w = sz_width_nm(int(math.floor(float(params["w"]) * 1000 + 0.5)), sz["s" + kind], wmin) / 1000.0
        l = sz["l" + kind] / 1000.0
        geo = "w=%.3f l=%.3f ad=%.6g as=%.6g pd=%.6g ps=%.6g" % (
            w, l, w * SZ_SD_UM, w * SZ_SD_UM, 2 * (w + SZ_SD_UM), 2 * (w + SZ_SD_UM))
        if sz["stack"] == kind:
            mid = "%s_mid" % dn
            out.append("%sa %s %s %s %s %s %s" % (dn, d, g, mid, b, thick, geo))
            out.append("%sb %s %s %s %s %s %s" % (dn, mid, g, s, b, thick, geo))
        else:
            out.append("%s %s %s %s %s %s %s" % (dn, d, g, s, b, thick, geo))
    if well_um is not None:
        h = well_height_um()
        byname = {p.upper(): p for p in ports}
        out.append("Dwell %s %s %s area=%.6g pj=%.6g" % (byname["VNB"], byname["VPB"], SZ_DIODE,
                                                         well_um * h, 2 * (well_um + h)))
    out.append(".ends")
    return "\n".join(out) + "\n", ports


def diode_lines():
    """the well diode's model and the two parameters it reads (the kit's tt values)"""
    ng = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "ngspice")
    with open(os.path.join(ng, "corners", "tt", "nonfet.spice")) as f:
        text = f.read()
    out = []
    for p in ("ajunction_mult", "pjunction_mult"):
        name = "sky130_fd_pr__model__parasitic__diode_ps2nw__" + p
        m = re.search(r"%s\s*=\s*([-+.\deE]+)" % re.escape(name), text)
        if not m:
            raise RuntimeError("figaudit: %s not in the kit's tt nonfet.spice" % name)
        out.append(".param %s = %s" % (name, m.group(1)))
    out.append('.include "%s"' % os.path.join(ng, "parasitics", SZ_DIODE + ".model.spice"))
    return out


def sz_head(title, files):
    """deck head: the audit's model cut and netlists (sz_models), temperature, one thread"""
    h = ["* " + title] + ['.include "%s"' % n for n in files]
    # bypass: ngspice skips re-evaluating a FET whose voltages did not move (crossings
    # move < 1 ps on fa_1, 25 % less time); klu: the sparse solver for these larger
    # matrices (the same crossings, 22 % less time on fa_1)
    return h + [".temp %g" % SZ_TEMP, ".option num_threads=1 gmin=%g method=gear bypass=1 klu" % C.GMIN]


def sz_tag(sz, well):
    """a candidate's key in figmeas.json: its sizing and its well"""
    return "%s well=%.3f" % (sz_key(sz), well)


def sz_arcs(cell, tab):
    """[(input index, state with that input 0, [outputs that change])]: every arc, each
    side state that sensitises it"""
    ins, outs, _ = model_io(cell)
    n = len(ins)
    res = []
    for i in range(n):
        for v0 in range(1 << n):
            if bits(v0, n)[i]:
                continue
            v1 = v0 | (1 << (n - 1 - i))
            ch = [o for o in outs if tab[v0][o] != tab[v1][o]]
            if ch:
                res.append((i, v0, ch))
    return res


def first_sides(cell, tab):
    """{(input, output): side state} the first state (inputs in model order, the first the
    most significant bit) that sensitises each pair"""
    ins = model_io(cell)[0]
    first = {}
    for i, v0, ch in sz_arcs(cell, tab):
        for o in ch:
            first.setdefault((ins[i], o), v0)
    return first


def side_label(ins, i, v0):
    return ",".join("%s=%d" % (p, x) for j, (p, x) in enumerate(zip(ins, bits(v0, len(ins)))) if j != i) or "-"


def sz_delay_run(cell, tab, variants, win):
    """one transient for every variant: per arc a cell with SZ_CL on each output (d20) and
    a chain driver -> cell -> load per arc output (FO4), the load's input current mirrored
    SZ_FANOUT - 1 more times onto the cell's output (SZ_FANOUT identical loads at one node
    draw SZ_FANOUT times one load's current: exact); one input pulse for all (rise at T1,
    fall a window later).  variants: [(tag, subckt, ports, mode)]; mode "all": every side
    state that sensitises each (input, output), "first": the first such state only, "d20":
    every state, no FO4 chain.
    -> (netlist lines, vectors to save, probes, times)"""
    ins, outs, _ = model_io(cell)
    n = len(ins)
    vdd = SZ_VDD
    tr = SZ_SLEW / 0.6
    t1 = 1e-9
    t2 = t1 + win
    tend = t2 + win
    arcs = sz_arcs(cell, tab)
    first = first_sides(cell, tab)
    lines = ["VDD vdd 0 %g" % vdd, "VIN pin 0 %s" % pwl([(0, 0), (t1, 0), (t1 + tr, vdd), (t2, vdd), (t2 + tr, 0)])]
    probes = []     # (tag, what, pin, out, side, first?, input node, output node, [expected out per window])
    save = ["v(pin)"]

    def inst(name, sub, ports, pinmap):
        where = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
        where.update(pinmap)
        lines.append("%s %s %s" % (name, portmap(ports, where), sub))

    for k, (tag, sub, ports, mode) in enumerate(variants):
        for a, (i, v0, ch) in enumerate(arcs):
            ch = [o for o in ch if mode == "all" or first[(ins[i], o)] == v0]
            if not ch:
                continue
            side = side_label(ins, i, v0)
            bit = 1 << (n - 1 - i)
            v1 = v0 | bit
            dc = {p.upper(): ("vdd" if x else "0") for j, (p, x) in enumerate(zip(ins, bits(v0, n))) if j != i}
            # d20: every output loaded
            pm = dict(dc)
            pm[ins[i].upper()] = "pin"
            for o in outs:
                node = "d%d_%d_%s" % (k, a, o.lower())
                pm[o.upper()] = node
                lines.append("C%s %s 0 %g" % (node, node, SZ_CL))
            inst("XD%d_%d" % (k, a), sub, ports, pm)
            for o in ch:
                node = "d%d_%d_%s" % (k, a, o.lower())
                save.append("v(%s)" % node)
                probes.append((tag, "d20", ins[i], o, side, first[(ins[i], o)] == v0, "pin", node, [tab[v1][o], tab[v0][o]]))
            # FO4: a chain per output the arc moves (mode "d20": none)
            for o in (ch if mode != "d20" else []):
                base = "f%d_%d_%s" % (k, a, o.lower())
                n1, n2 = base + "_1", base + "_2"
                for stage, (src, dst) in enumerate((("pin", n1), (n1, n2), (base + "_3", base + "_4"))):
                    pm = dict(dc)
                    pm[ins[i].upper()] = src
                    for o2 in outs:
                        pm[o2.upper()] = dst if o2 == o else "%s_x%d_%s" % (base, stage, o2.lower())
                    inst("XF%d_%d_%s_%d" % (k, a, o.lower(), stage), sub, ports, pm)
                lines += ["VM%s %s %s_3 0" % (base, n2, base),
                          "FM%s %s 0 VM%s %d" % (base, n2, base, SZ_FANOUT - 1)]
                save += ["v(%s)" % n1, "v(%s)" % n2]
                # the cell's input follows the driver's output o: tab at v1, then at v0
                y = [tab[v1 if tab[u][o] else v0][o] for u in (v1, v0)]
                probes.append((tag, "fo4", ins[i], o, side, first[(ins[i], o)] == v0, n1, n2, y))
    return lines, save, probes, (t1, t2, tend)


def sz_delays(cell, tab, variants, nets, folder, name, hint):
    """run sz_delay_run's deck, its window 4 x HINT (s: the report's slowest figure of
    these variants) within SZ_WIN; a variant with an output not settled at a window's end
    is run again alone with its windows SZ_WIN_RETRY times longer (its last run stands)
    -> ({tag: {"d20": [[pin, out, side, first?, edge, s or None]], "fo4": [...]}}, longest window)"""
    w0 = min(max(4 * hint, SZ_WIN[0]), SZ_WIN[1]) if hint else 10e-9
    res, todo, used = {}, list(variants), w0
    for j, win in enumerate([w0] + [w0 * x for x in SZ_WIN_RETRY]):
        if not todo:
            break
        used = win
        lines, save, probes, (t1, t2, tend) = sz_delay_run(cell, tab, todo, win)
        deck = sz_head("figaudit sizing delays %s" % cell, nets) + lines
        run = "%s_w%d" % (name, j)
        deck += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                 "save %s" % " ".join(save),
                 "tran 10p %g 0 %g" % (tend, max(SZ_MAXSTEP, win / 50)),
                 "wrdata %s.txt %s" % (run, " ".join(save)),
                 "quit", ".endc", ".end"]
        C.run("\n".join(deck), folder, run)
        w = read_wrdata(os.path.join(folder, run + ".txt"))
        t = w["time"]
        got, unsettled = {}, set()
        for tag, what, pin, o, side, isfirst, nin, nout, want in probes:
            r = got.setdefault(tag, {"d20": [], "fo4": []})
            vi, vo = w["v(%s)" % nin], w["v(%s)" % nout]
            for (a, b), y in zip(((t1, t2), (t2, tend)), want):
                cs = crossings(t, vi, SZ_VDD / 2, a, b)
                ti = cs[-1][0] if cs else None
                to = last_cross(t, vo, SZ_VDD / 2, a, b, 1 if y else -1)
                end = value_at(t, vo, b - 10e-12)
                ok = abs(end - y * SZ_VDD) < 0.1 * SZ_VDD
                if not ok:
                    unsettled.add(tag)
                d = (to - ti) if (ok and ti is not None and to is not None) else None
                r[what].append([pin, o, side, isfirst, "rise" if y else "fall", d])
        res.update(got)
        todo = [v for v in todo if v[0] in unsettled]
    return res, used


def sz_chunks(items, weight, budget):
    """ITEMS in consecutive groups of at most BUDGET total WEIGHT (an item alone may
    exceed it)"""
    out, cur, w = [], [], 0
    for it in items:
        x = weight(it)
        if cur and w + x > budget:
            out.append(cur)
            cur, w = [], 0
        cur.append(it)
        w += x
    return out + ([cur] if cur else [])


def sz_leak(cell, cands, nets, folder, name):
    """candidates side by side (own supply each, shared inputs), one op per input state
    at 125 and 25 C -> {tag: {"leak125": W, "leak25": W, "well125": W, "well25": W}}
    (states summed; wellT: the well diode's current x VPWR).  Few per deck
    (sz_chunks): where Newton fails at gmin 1e-20 ngspice steps gmin for the whole
    circuit, and 20 fa_1 candidates in one deck took 96 s where one by one took 5 s"""
    ins, outs, _ = model_io(cell)
    n = len(ins)
    lines = ["VL_%s l_%s 0 DC 0" % (p, p) for p in ins]
    for k, (tag, sub, ports) in enumerate(cands):
        where = {"VPWR": "vp%d" % k, "VPB": "vp%d" % k, "VGND": "0", "VNB": "0"}
        where.update({p.upper(): "l_%s" % p for p in ins})
        where.update({o.upper(): "lo%d_%s" % (k, o) for o in outs})
        lines += ["VP%d vp%d 0 %g" % (k, k, SZ_VDD), "XL%d %s %s" % (k, portmap(ports, where), sub)]
    deck = sz_head("figaudit sizing leakage %s" % cell, nets) + lines + [".control"]
    for tc in (125, 25):
        deck.append("option temp=%d" % tc)
        for v in range(1 << n):
            deck += ["alter VL_%s dc=%g" % (p, b * SZ_VDD) for p, b in zip(ins, bits(v, n))]
            deck.append("op")
            for k in range(len(cands)):
                deck += ["let ip%d = -i(VP%d)" % (k, k), "let iw%d = -@d.xl%d.dwell[id]" % (k, k)]
            deck.append('echo "SL %d %d %s"' % (tc, v, " ".join("$&ip%d" % k for k in range(len(cands)))))
            deck.append('echo "SW %d %d %s"' % (tc, v, " ".join("$&iw%d" % k for k in range(len(cands)))))
    deck += ["quit", ".endc", ".end"]
    log = C.run("\n".join(deck), folder, name)
    got = {(int(r[0]), int(r[1])): r[2:] for r in C.values(log, "SL")}
    well = {(int(r[0]), int(r[1])): r[2:] for r in C.values(log, "SW")}
    res = {}
    for k, (tag, sub, ports) in enumerate(cands):
        r = {}
        for tc in (125, 25):
            tot = tw = 0.0
            for v in range(1 << n):
                if any((tc, v) not in x or len(x[(tc, v)]) != len(cands) for x in (got, well)):
                    raise RuntimeError("figaudit: sizing %s: leakage state %d at %d C not measured" % (cell, v, tc))
                tot += got[(tc, v)][k] * SZ_VDD
                tw += well[(tc, v)][k] * SZ_VDD
            r["leak%d" % tc] = tot
            r["well%d" % tc] = tw       # the well diode's part of it
        res[tag] = r
    return res


def sz_worst(arcs, only_first=False):
    """(worst s or None, where) over ARCS ([pin, out, side, first?, edge, s or None]);
    ONLY_FIRST: over the first sensitising side state of each (input, output) only"""
    worst, where = 0.0, None
    for pin, o, side, isfirst, edge, d in arcs:
        if only_first and not isfirst:
            continue
        if d is None:
            return None, "%s -> %s (%s) %s: did not switch" % (pin, o, side, edge)
        if d > worst:
            worst, where = d, "%s -> %s (%s) %s" % (pin, o, side, edge)
    return (worst, where) if where else (None, "no arc")


def job_size(cell, folder, tab, todo):
    """TODO (sz_todo): {"cands": [[sizing dict, well um, mode]], "ref": the kit's subckt or
    None (ours at SZ_REFSIZE), "with_ref": this job measures the reference, "hints": {tag:
    the report's slowest figure, s}}: the candidates' leakage, d20 and FO4 (mode "leak":
    leakage only; "d20": no FO4), the reference's d20 and FO4"""
    ins, outs, _ = model_io(cell)
    os.makedirs(folder, exist_ok=True)
    netf = os.path.join(folder, cell + ".cands.spice")
    text, cands = "", []
    for k, (sz, well, mode) in enumerate(todo["cands"]):
        t, ports = cand_subckt(cell, sz, well, "fa_%s_c%d" % (cell, k))
        text += t
        cands.append((sz_tag(sz, well), "fa_%s_c%d" % (cell, k), ports, mode))
    nets = [netf]
    refs = []           # the reference, in the job that carries it (todo "with_ref")
    if todo.get("with_ref", True) and todo["ref"]:
        path, ports = kit_netlist(todo["ref"])
        nets.append(path)
        refs = [("ref", todo["ref"], ports, "all")]
    elif todo.get("with_ref", True):
        t, ports = cand_subckt(cell, SZ_REFSIZE, None, "fa_%s_ref" % cell)
        text += t
        refs = [("ref", "fa_%s_ref" % cell, ports, "all")]
    with open(netf, "w") as f:
        f.write("\n".join(diode_lines()) + "\n" + text)
    t0 = time.time()
    lib, copies = sz_models(nets, folder)
    nets = [lib] + [copies[n] for n in nets]
    nfet = len(read_cdl(cell)[2])
    leak = {}
    for j, part in enumerate(sz_chunks([c[:3] for c in cands], lambda c: nfet, SZ_LEAK_FETS)):
        leak.update(sz_leak(cell, part, nets[:2], folder, "leak%d" % j))
    t1 = time.time()
    dl, win = {}, 0
    hints = todo.get("hints", {})
    timed = sorted([c for c in cands if c[3] != "leak"] + refs, key=lambda v: hints.get(v[0], 1.0))
    for j, part in enumerate(sz_chunks(timed, lambda v: sz_weight(cell, tab, v[3]), SZ_DELAY_FETS)):
        hint = max(hints.get(v[0], 0) for v in part)
        r, w = sz_delays(cell, tab, part, nets, folder, "delays%d" % j, hint if all(v[0] in hints for v in part) else None)
        dl.update(r)
        win = max(win, w)
    t2 = time.time()
    res = {"inputs": ins, "outputs": outs, "ref_top": todo["ref"], "window_s": win,
           "t_leak_s": round(t1 - t0, 2), "t_delay_s": round(t2 - t1, 2), "cands": {}}
    for tag, sub, ports, mode in cands + refs:
        r = dict(leak.get(tag, {}))
        r["mode"] = mode
        if tag in dl:
            for what in (("d20", "fo4") if mode != "d20" else ("d20",)):
                r[what], r[what + "_at"] = sz_worst(dl[tag][what])
                r[what + "_first"], r[what + "_first_at"] = sz_worst(dl[tag][what], True)
                r[what + "_arcs"] = dl[tag][what]
        if tag == "ref":
            res["ref"] = r
        else:
            res["cands"][tag] = r
    return res


def sz_weight(cell, tab, mode):
    """FETs a variant of MODE puts in a delay deck (a cell per arc's d20, 3 per FO4 chain)"""
    ins = model_io(cell)[0]
    nfet = len(read_cdl(cell)[2])
    first = first_sides(cell, tab)
    if mode == "leak":
        return 0
    tot = 0
    for i, v0, ch in sz_arcs(cell, tab):
        ch = [o for o in ch if mode != "first" or first[(ins[i], o)] == v0]
        if ch:
            tot += nfet * (1 + (3 * len(ch) if mode != "d20" else 0))
    return tot


def kit_netlist(top):
    """(path, ports) of the audit's extraction of the kit's cell TOP"""
    path = os.path.join(C.PEXKIT, top + ".spice")
    if not os.path.exists(path):
        raise RuntimeError("figaudit: no extraction %s (run tests/audit/extract.sh kit)" % path)
    with open(path) as f:
        m = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(top), f.read(), re.M | re.I)
    if not m:
        raise RuntimeError("figaudit: no subckt %s in %s" % (top, path))
    return path, m.group(1).split()


# ---- the audit's own cut of the kit's FET models for the sizing decks.  The kit defines
# each FET as a subckt that carries every length/width bin's .model card (50-60 of them),
# so ngspice copies all of them for every instance: 18 ms per FET, and more in big decks.
# Within those cards only the sheet resistance depends on the instance (on w, through
# swx_nrds, nf = 1 here), so the cards are written once per width at the top level (only
# the bins whose length and width ranges, closed, hold a device of the deck; ngspice picks
# among them by its own rule) and each width gets a small subckt of its own with the kit's
# instance line unchanged.  Same equations, same numbers, a fraction of the set-up time.
KIT_COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
SZ_FETS = {"sky130_fd_pr__nfet_g5v0d10v5": "n", "sky130_fd_pr__pfet_g5v0d10v5": "p"}


def kit_fet_subckts():
    """{kit fet name: (header lines up to the instance, instance line, [model cards])} from
    the kit's combined models (continuation lines joined)"""
    with open(os.path.join(KIT_COMBINED, "continuous", "models_fet.spice")) as f:
        raw = f.read().splitlines()
    out = {}
    cur, body = None, []
    for l in raw:
        w = l.split()
        if w and w[0].lower() == ".subckt" and len(w) > 1 and w[1] in SZ_FETS:
            cur, body = w[1], []
            continue
        if cur is None:
            continue
        if w and w[0].lower() == ".ends":
            stmts = []
            for b in body:
                s = b.strip()
                if not s or s.startswith("*"):
                    continue
                if s.startswith("+"):
                    if stmts:       # (a "+" right after .subckt continues its header)
                        stmts[-1] += " " + s[1:].strip()
                else:
                    stmts.append(s)
            head = [s for s in stmts if s.lower().startswith(".param")]
            inst = [s for s in stmts if s[:1] in "Mm"]
            cards = [s for s in stmts if s.lower().startswith(".model")]
            if len(head) != 1 or len(inst) != 1 or not cards or len(head) + len(inst) + len(cards) != len(stmts):
                raise RuntimeError("figaudit: the kit's %s is not shaped as expected" % cur)
            out[cur] = (head[0], inst[0], cards)
            cur = None
            continue
        body.append(l)
    if set(out) != set(SZ_FETS):
        raise RuntimeError("figaudit: kit FETs %s not all found in %s" % (sorted(SZ_FETS), KIT_COMBINED))
    return out


def card_range(card):
    """(lmin, lmax, wmin, wmax) in m of a .model card"""
    got = {}
    for k in ("lmin", "lmax", "wmin", "wmax"):
        m = re.search(r"\b%s\s*=\s*([-+.\deE]+)" % k, card)
        got[k] = float(m.group(1))
    return got["lmin"], got["lmax"], got["wmin"], got["wmax"]


def sz_models(netlists, folder):
    """the audit's model library for decks of NETLISTS (their FET lines at w, l in um):
    -> (lib path, {netlist: rewritten copy in FOLDER})"""
    kit = kit_fet_subckts()
    used = {}           # (fet, w text) -> set of l
    texts = {}
    pat = re.compile(r"^(X\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+)(%s)(\s.*)$" % "|".join(SZ_FETS), re.I)
    for path in netlists:
        with open(path) as f:
            lines = f.read().splitlines()
        out = []
        for l in lines:
            m = pat.match(l)
            if m:
                p = dict(x.lower().split("=", 1) for x in m.group(3).split() if "=" in x)
                if "nf" in p or "mult" in p or "m" in p:
                    raise RuntimeError("figaudit: %s: a FET with nf/mult (%s)" % (path, l))
                w, L = float(p["w"]), float(p["l"])
                key = (m.group(2), "%.6g" % w)
                used.setdefault(key, set()).add(L)
                l = m.group(1) + "fa_%s_w%s" % (SZ_FETS[m.group(2)], key[1].replace(".", "p")) + m.group(3)
            out.append(l)
        texts[path] = "\n".join(out) + "\n"
    with open(os.path.join(KIT_COMBINED, "sky130.lib.spice")) as f:
        lib = f.read()
    sec = re.search(r"^\.lib\s+%s\s*$(.*?)^\.endl" % SZ_PROC, lib, re.M | re.S).group(1)
    lines = ["* figaudit: the kit's %s FET models, cut per width (see sz_models)" % SZ_PROC]
    for l in sec.splitlines():
        w = l.split()
        if w and w[0].lower() == ".param":
            lines.append(l)
        elif w and w[0].lower() == ".include" and re.search(r"continuous/(parameters_\w+|models_global)\.spice", w[1]):
            lines.append('.include "%s"' % os.path.join(KIT_COMBINED, w[1]))
    for (fet, wt), ls in sorted(used.items()):
        head, inst, cards = kit[fet]
        w = float(wt)
        name = "fa_%s_w%s" % (SZ_FETS[fet], wt.replace(".", "p"))
        m = re.search(r"\bswx_nrds\s*=\s*\{([^}]*)\}", head)
        nrds = re.sub(r"\bnf\b", "(1)", re.sub(r"\bw\b", "(%s)" % wt, m.group(1)))
        base = inst.split()[5]
        keep = []
        for c in cards:
            lmin, lmax, wmin, wmax = card_range(c)
            if any(lmin * (1 - 1e-9) <= L * 1e-6 <= lmax * (1 + 1e-9) for L in ls) and wmin * (1 - 1e-9) <= w * 1e-6 <= wmax * (1 + 1e-9):
                cw = c.split()
                if not cw[1].startswith(base + "."):
                    raise RuntimeError("figaudit: %s: card %s not of %s" % (fet, cw[1], base))
                keep.append(" ".join([cw[0], name + "_m" + cw[1][len(base):]] + cw[2:]).replace("{swx_nrds}", "{%s}" % nrds))
        if not keep:
            raise RuntimeError("figaudit: no bin of %s holds w %s l %s" % (fet, wt, sorted(ls)))
        lines += keep
        iw = inst.split()
        iw[0], iw[5] = "M" + name, name + "_m"
        lines += [".subckt %s d g s b mult=1" % name, head, " ".join(iw), ".ends"]
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "models.lib.spice")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    copies = {}
    for p, t in texts.items():
        q = os.path.join(folder, "fa_" + os.path.basename(p))
        with open(q, "w") as f:
            f.write(t)
        copies[p] = q
    return path, copies


# ---- the sizing report, read (measure takes the candidates from it; compare the figures)
SZ_SIZING = r"n s(\S+)\s+L(\d+)\s+p s(\S+)\s+L(\d+)\s+(-|stack [np])"
SZ_NUM = r"(-?[\d.]+(?:[eE][-+]?\d+)?|\S+)"


def sz_parse_sizing(m, k=0):
    """a sizing dict from the 5 groups of SZ_SIZING starting at group k + 1"""
    sn, ln, sp, lp, st = m.group(k + 1, k + 2, k + 3, k + 4, k + 5)
    return {"sn": float(sn), "sp": float(sp), "ln": int(ln), "lp": int(lp),
            "stack": "none" if st == "-" else st.split()[1]}


def read_sizing_report(text):
    """-> ({cell: block}, [lines not understood inside a block]); a block: head (dict of
    tokens), rows [{sz, label, leak125, leak25, d20, fo4, well, verdict}], next, floor,
    chosen, noarc"""
    blocks, odd = {}, []
    cell = None
    flop = None
    for line in text.splitlines():
        if not line.strip():
            continue
        m = re.match(r"^(\w+)\s+no combinational timing arc: (.*)$", line)
        if m:
            blocks[m.group(1)] = {"noarc": m.group(2)}
            cell = None
            continue
        # the level shifter's lines (its own benches: lsup_1.txt, audited by cmp_lsup)
        m = re.match(r"^(\w+)\s+(bound its own benches|chosen by scripts/lsup_size\.tcl) ", line)
        if m:
            cell = None
            blocks.setdefault(m.group(1), {"shifter": []})["shifter"].append(line)
            continue
        # the flop's block (scripts/size_seq.tcl: CLK->Q bound) to its chosen line
        m = re.match(r"^(\w+)\s+bound (\S+) ns CLK->Q at ", line)
        if m:
            cell = None
            flop = m.group(1)
            blocks[flop] = {"flop": [line]}
            continue
        if flop is not None:
            blocks[flop]["flop"].append(line)
            if re.match(r"^%s\s+chosen " % flop, line):
                flop = None
            continue
        m = re.match(r"^(\w+)\s+bound (\S+) ns at (\S+) fF, (\S+) ns FO4 \((\S+) x (.*): (\S+) / (\S+) ns, "
                     r"x (\S+) for the layout's wiring; tt (\S+) C (\S+) V, slew (\S+) ns\)$", line)
        if m:
            cell = m.group(1)
            blocks[cell] = {"head": dict(zip(("b20", "load", "bfo4", "ratio", "ref", "ref20", "reffo4", "margin",
                                               "temp", "vdd", "slew"), m.groups()[1:])),
                            "rows": [], "next": None, "floor": None, "chosen": None, "madeof": None}
            continue
        m = re.match(r"^(\w+)\s+chosen %s: %s pW at 125 C, %s pW at 25 C \(states summed\), %s ns at 20 fF, %s ns FO4$"
                     % (SZ_SIZING, SZ_NUM, SZ_NUM, SZ_NUM, SZ_NUM), line)
        if m:
            b = blocks.get(m.group(1))
            if b is None or "rows" not in b:
                odd.append(line)
                continue
            b["chosen"] = {"sz": sz_parse_sizing(m, 1), "label": sz_label(m.group(0)),
                           "leak125": m.group(7), "leak25": m.group(8), "d20": m.group(9), "fo4": m.group(10)}
            cell = None
            continue
        if cell is None:
            odd.append(line)
            continue
        b = blocks[cell]
        m = re.match(r"^\s+%s\s+%s\s+%s\s+%s\s+%s\s+%s\s*(.*)$" % (SZ_SIZING, SZ_NUM, SZ_NUM, SZ_NUM, SZ_NUM, SZ_NUM), line)
        if m:
            b["rows"].append({"sz": sz_parse_sizing(m), "label": sz_label(line), "leak125": m.group(6),
                              "leak25": m.group(7), "d20": m.group(8), "fo4": m.group(9), "well": m.group(10),
                              "verdict": m.group(11).strip()})
            continue
        m = re.match(r"^\s+next less leaky simulated: %s at %s pW misses (.*) \(%s ns at 20 fF, %s ns FO4(?:; well (\S+) um)?\)$"
                     % (SZ_SIZING, SZ_NUM, SZ_NUM, SZ_NUM), line)
        if m:
            b["next"] = {"sz": sz_parse_sizing(m), "label": sz_label(line), "leak125": m.group(6),
                         "what": m.group(7), "d20": m.group(8), "fo4": m.group(9), "well": m.group(10)}
            continue
        m = re.match(r"^\s+floor \(the least leaky of all candidates, any delay\): %s, %s pW at 125 C, %s pW at 25 C(?:, well (\S+) um)?; (.*)$"
                     % (SZ_SIZING, SZ_NUM, SZ_NUM), line)
        if m:
            b["floor"] = {"sz": sz_parse_sizing(m), "label": sz_label(line), "leak125": m.group(6),
                          "leak25": m.group(7), "well": m.group(8), "parts": m.group(9)}
            continue
        if re.match(r"^\s+refused by the engine \(built before taken\): ", line):
            continue
        m = re.match(r"^\s+chosen, made of: (.*)$", line)
        if m:
            b["madeof"] = m.group(1)
            continue
        if re.match(r"^\s+(search: |sizing\s+leak125pW)", line):
            continue
        odd.append(line)
    return blocks, odd


def sz_label(text):
    """the sizing as the report prints it, spaces squeezed ('n s1.5 L1000 p s1 L500 -')"""
    m = re.search(SZ_SIZING, text)
    return " ".join(m.group(0).split())


def sz_well_of(block, sz):
    """the well (um token) of a candidate: its own row's, else a row of the same lengths
    and stacking (the well is estimated from them); None when no row has them"""
    for r in block["rows"]:
        if sz_key(r["sz"]) == sz_key(sz):
            return r["well"]
    # the next less leaky and the floor lines print their own
    for x in (block.get("next"), block.get("floor")):
        if x and x.get("well") and sz_key(x["sz"]) == sz_key(sz):
            return x["well"]
    for r in block["rows"]:
        if all(r["sz"][k] == sz[k] for k in ("ln", "lp", "stack")):
            return r["well"]
    return None


def sz_todo(blocks, cells, fo4_rows=None):
    """what measure simulates per cell: every sizing the report names with its well and
    what is measured of it (rows and the next less leaky: SZ_ROW_MODE; the chosen: every
    side state; the floor: leakage only; FO4_ROWS a number: the FO4 of that many rows per
    cell only, the others' d20 and leakage), and the reference"""
    todo = {}
    rank = {"leak": 0, "d20": 1, "first": 2, "all": 3}
    for cell in cells:
        b = blocks.get(cell)
        if not b or "rows" not in b:
            continue
        modes, order = {}, []
        # FO4 of every row, or of fo4_rows of them (a fixed choice per cell and row)
        rows = b["rows"]
        if fo4_rows is not None:
            keep = {r["label"] for r in sorted(rows, key=lambda r: C.seed(cell, r["label"]))[:fo4_rows]}
        named = [(r["sz"], SZ_ROW_MODE if fo4_rows is None or r["label"] in keep else "d20") for r in rows]
        named += [(x["sz"], m) for x, m in ((b["next"], SZ_ROW_MODE), (b["floor"], "leak"), (b["chosen"], "all")) if x]
        for sz, mode in named:
            well = sz_well_of(b, sz)
            try:
                wv = float(well)
            except (TypeError, ValueError):
                continue
            tag = sz_tag(sz, wv)
            if tag not in modes:
                order.append((tag, sz, wv))
                modes[tag] = mode
            elif rank[mode] > rank[modes[tag]]:
                modes[tag] = mode
        twin = C.kit_twin(cell)
        # the report's slowest figure of each (s): only to size the simulation window
        hints = {}
        for x in b["rows"] + [x for x in (b["next"], b["chosen"]) if x]:
            try:
                h = max(float(x["d20"]), float(x["fo4"])) * 1e-9
            except ValueError:
                continue
            for tag, sz, wv in order:
                if sz_key(sz) == sz_key(x["sz"]):
                    hints[tag] = max(hints.get(tag, 0), h)
        try:
            hints["ref"] = max(float(b["head"]["ref20"]), float(b["head"]["reffo4"])) * 1e-9
        except ValueError:
            pass
        todo[cell] = {"cands": [(sz, wv, modes[tag]) for tag, sz, wv in order],
                      "ref": C.KIT_PREFIX + cell if twin else None, "hints": hints}
    return todo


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
# ---- the flop's sizing block (scripts/size_seq.tcl; brief item l31.flopaudit).  What the
# report's header states, simulated with the audit's own decks: every printed sizing of
# dfrtp_1 as a candidate (cand_subckt: the source CDL mapped to thick devices, its well's
# diode), tt, 3.3 V, 20 fF on Q:
# - leakage: VPWR + VPB power summed over the 12 (D, CLK, RESET_B, Q) states of
#   dff_states(), each reached by clocked operation and read DFF_READ after its last edge
#   (dff_drive, as job_dff: at 25 C the nodes between off devices of an L = 0.75 um flop
#   settle through sub-pA currents; at 2 ms the chosen flop read 8 % low), at 125 and 25 C;
# - CLK->Q: RESET_B released, D (0.25 ns slew) set up FL_SETUP before a CLK rise (0.25 ns
#   slew): CLK 50 % -> Q 50 %, rise (D = 1, Q was 0) then fall (D = 0, Q was 1), 25 C;
#   the figure is the larger;
# - the bound's reference: the kit's dfrtp_1 (the audit's extraction, build/audit/pexkit)
#   in the same CLK->Q bench.
FL_CELL = "dfrtp_1"
FL_SETUP = 2.0e-9
FL_CHUNK = 4                # candidates per deck (each its own supply, shared inputs)
FL_KITRULE = {"sn": 1.0, "sp": 1.0, "ln": 500, "lp": 500, "stack": "none"}


def fl_rows(block):
    """the flop block's lines -> {"bound": (bound, ratio, ref ns, margin), "rows": [(sz,
    well, leak125, leak25, clkq, rise, fall, verdict)], "next": (sz, leak125, clkq text, well),
    "kitrule": (leak125, leak25, clkq, well), "chosen": (sz, leak125, leak25, clkq, rise, fall)}"""
    out = {"rows": [], "next": None, "kitrule": None, "chosen": None, "bound": None, "odd": []}
    for line in block:
        m = re.match(r"^\w+\s+bound (\S+) ns CLK->Q at 20 fF \((\S+) x kit \S+ \(extracted\): (\S+) ns, x (\S+) for the layout's wiring; tt 25 C 3\.3 V, slew 0\.25 ns, D set up 2\.0 ns, RESET_B = 1\)$", line)
        if m:
            out["bound"] = m.groups()
            continue
        m = re.match(r"^\s+" + SZ_SIZING + r"\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", line)
        if m:
            out["rows"].append((sz_parse_sizing(m),) + m.group(11, 6, 7, 8, 9, 10, 12))
            continue
        m = re.match(r"^\s+next less leaky simulated: " + SZ_SIZING + r" at (\S+) pW \(well (\S+) um\) misses the bound \((\S+) ns\)$", line)
        if m:
            out["next"] = (sz_parse_sizing(m), m.group(6), m.group(8), m.group(7))
            continue
        m = re.match(r"^\s+s=1 L=500 flop \(the kit's sizing rule\): (\S+) pW at 125 C, (\S+) pW at 25 C \(well (\S+) um\), CLK->Q (\S+) ns$", line)
        if m:
            out["kitrule"] = m.group(1, 2, 4, 3)
            continue
        m = re.match(r"^\w+\s+chosen " + SZ_SIZING + r": (\S+) pW at 125 C, (\S+) pW at 25 C \(states summed\), CLK->Q (\S+) ns \(rise (\S+), fall (\S+) ns\)$", line)
        if m:
            out["chosen"] = (sz_parse_sizing(m),) + m.group(6, 7, 8, 9, 10)
            continue
        if re.match(r"^\s+(search: |sizing\s+leak125pW)", line):
            continue
        out["odd"].append(line)
    return out


def fl_todo(block):
    """the candidates of the flop block: [(sizing dict, well um)] (each line names its
    well: the table's column, the next's and the kit rule's own)"""
    r = fl_rows(block)
    todo = []
    for row in r["rows"]:
        todo.append((row[0], float(row[1])))
    wells = {sz_key(row[0]): float(row[1]) for row in r["rows"]}
    if r["next"] is not None:
        todo.append((r["next"][0], float(r["next"][3])))
    if r["chosen"] is not None:
        todo.append((r["chosen"][0], wells.get(sz_key(r["chosen"][0]))))
    if r["kitrule"] is not None:
        todo.append((FL_KITRULE, float(r["kitrule"][3])))
    seen, out = set(), []
    for sz, w in todo:
        k = (sz_key(sz), w)
        if k not in seen:
            seen.add(k)
            out.append((sz, w))
    return out


def fl_deck_leak(subs, nets, folder, name):
    """leakage of the candidates SUBS ([(tag, sub, ports)]) -> {tag: {"leak125": W,
    "leak25": W}} (states summed; dff_drive's sequence, each state read DFF_READ after its
    last edge)"""
    states = dff_states()
    dd, ck, rb, reads, tstop = dff_drive(SZ_VDD)
    lines = ["VD d 0 %s" % pwl(dd), "VC c 0 %s" % pwl(ck), "VR r 0 %s" % pwl(rb)]
    for k, (tag, sub, ports) in enumerate(subs):
        where = {"D": "d", "CLK": "c", "RESET_B": "r", "Q": "q%d" % k, "VPWR": "vp%d" % k, "VPB": "vp%d" % k, "VGND": "0", "VNB": "0"}
        lines += ["VP%d vp%d 0 %g" % (k, k, SZ_VDD), "X%d %s %s" % (k, portmap(ports, where), sub), "CQ%d q%d 0 5f" % (k, k)]
    vecs = " ".join(["i(VP%d) v(q%d)" % (k, k) for k in range(len(subs))])
    # abstol 1e-18 A: the default 1e-12 A ends Newton on the sub-pA currents that settle
    # the nodes between off devices of a long-L flop
    deck = sz_head("figaudit flop sizing leakage", nets) + [".option abstol=1e-18"] + lines + [
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for tc in (125, 25):
        deck += ["option temp=%d" % tc, "tran 1n %g 0 %g" % (tstop, DFF_READ / 100),
                 "wrdata %s_%d.txt %s" % (name, tc, vecs), "destroy all"]
    deck += ["quit", ".endc", ".end"]
    C.run("\n".join(deck), folder, name)
    res = {}
    for tc in (125, 25):
        w = read_wrdata(os.path.join(folder, "%s_%d.txt" % (name, tc)))
        t = w["time"]
        for k, (tag, sub, ports) in enumerate(subs):
            tot = 0.0
            for j, (d, c, r, q) in enumerate(states):
                qv = value_at(t, w["v(q%d)" % k], reads[j])
                if abs(qv - (q if r else 0) * SZ_VDD) > 0.1 * SZ_VDD:
                    raise RuntimeError("figaudit: flop sizing %s: state D=%d CLK=%d RESET_B=%d Q=%d: Q reads %.3f V at %d C"
                                       % (tag, d, c, r, q, qv, tc))
                tot += leak_w(-value_at(t, w["i(vp%d)" % k], reads[j]) * SZ_VDD)
            res.setdefault(tag, {})["leak%d" % tc] = tot
    return res


def fl_deck_clkq(subs, nets, folder, name):
    """CLK->Q of SUBS at 20 fF -> {tag: {"rise": s or None, "fall": s or None}}"""
    ramp = SZ_SLEW / 0.6
    V = SZ_VDD
    t_c1, t_c2 = 6e-9, 20e-9           # the capturing CLK rises
    d1, d2 = t_c1 - FL_SETUP, t_c2 - FL_SETUP
    rb = [(0, 0), (1e-9, 0), (1e-9 + ramp, V)]
    dd = [(0, 0), (d1, 0), (d1 + ramp, V), (d2, V), (d2 + ramp, 0)]
    ck = [(0, 0), (t_c1, 0), (t_c1 + ramp, V), (t_c1 + 6e-9, V), (t_c1 + 6e-9 + ramp, 0), (t_c2, 0), (t_c2 + ramp, V)]
    lines = ["VD d 0 %s" % pwl(dd), "VC c 0 %s" % pwl(ck), "VR r 0 %s" % pwl(rb)]
    for k, (tag, sub, ports) in enumerate(subs):
        where = {"D": "d", "CLK": "c", "RESET_B": "r", "Q": "q%d" % k, "VPWR": "vp%d" % k, "VPB": "vp%d" % k, "VGND": "0", "VNB": "0"}
        lines += ["VP%d vp%d 0 %g" % (k, k, V), "X%d %s %s" % (k, portmap(ports, where), sub), "CQ%d q%d 0 %g" % (k, k, SZ_CL)]
    vecs = " ".join(["v(q%d)" % k for k in range(len(subs))])
    deck = sz_head("figaudit flop sizing CLK->Q", nets) + lines + [
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "tran 1p 34n 0 %g" % (SZ_MAXSTEP / 10), "wrdata %s.txt v(c) %s" % (name, vecs), "quit", ".endc", ".end"]
    C.run("\n".join(deck), folder, name)
    w = read_wrdata(os.path.join(folder, name + ".txt"))
    t = w["time"]
    res = {}
    for k, (tag, sub, ports) in enumerate(subs):
        q = w["v(q%d)" % k]
        r = {}
        for what, t0, sense in (("rise", t_c1, 1), ("fall", t_c2, -1)):
            tc = first_cross(t, w["v(c)"], V / 2, t0, t0 + ramp + 1e-12, 1)
            tq = first_cross(t, q, V / 2, t0, t0 + 12e-9, sense)
            r[what] = (tq - tc) if tc is not None and tq is not None else None
        res[tag] = r
    return res


def job_flop(folder, block):
    """the flop block's candidates (fl_todo) and the kit's flop: leakage and CLK->Q"""
    os.makedirs(folder, exist_ok=True)
    cands = fl_todo(block)
    netf = os.path.join(folder, FL_CELL + ".cands.spice")
    text, subs = "", []
    for k, (sz, well) in enumerate(cands):
        t, ports = cand_subckt(FL_CELL, sz, well, "fa_fl_c%d" % k)
        text += t
        subs.append(("%s well=%s" % (sz_key(sz), "-" if well is None else "%.3f" % well), "fa_fl_c%d" % k, ports))
    with open(netf, "w") as f:
        f.write("\n".join(diode_lines()) + "\n" + text)
    nets = [netf]
    kit = C.kit_twin(FL_CELL)
    if kit:
        kpath, kports = kit_netlist("sky130_fd_sc_hvl__" + FL_CELL)
        nets.append(kpath)
    lib, copies = sz_models(nets, folder)
    nets = [lib] + [copies[n] for n in nets]
    res = {"cands": {}, "ref": None}
    for j in range(0, len(subs), FL_CHUNK):
        part = subs[j:j + FL_CHUNK]
        lk = fl_deck_leak(part, nets[:2], folder, "leak%d" % j)
        cq = fl_deck_clkq(part, nets[:2], folder, "clkq%d" % j)
        for tag, sub, ports in part:
            res["cands"][tag] = dict(lk[tag], **cq[tag])
    if kit:
        res["ref"] = fl_deck_clkq([("ref", "sky130_fd_sc_hvl__" + FL_CELL, kports)], nets, folder, "clkqref")["ref"]
    return res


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
        r = job_size(arg.split("-")[0], folder, *extra)
    elif kind == "lsup":
        r = job_lsup(arg, folder)
    elif kind == "flop":
        r = job_flop(folder, extra)
    else:
        raise RuntimeError(kind)
    return kind, arg, r, time.time() - t0


def measure(jobs_n, only=None, report=None, cells=None, fo4_rows=None):
    """every job (ONLY "sizing": the sizing report's jobs alone, merged into an existing
    figmeas.json); the sizing jobs simulate what REPORT (sizing.txt) names"""
    if only is None:
        for lib in LIBS:
            if not os.path.isdir(os.path.join(C.PEXFLAT, lib)) or not cells_in(lib):
                raise SystemExit("figaudit: no extraction of %s (run tests/audit/extract.sh)" % lib)
    t0 = time.time()
    os.makedirs(WORK, exist_ok=True)
    scells = sizing_cells()
    report = report or os.path.join(REPORTS, "sizing.txt")
    blocks = {}
    if os.path.exists(report):
        with open(report) as f:
            blocks = read_sizing_report(f.read())[0]
    todo = sz_todo(blocks, [c for c in scells if cells is None or c in cells], fo4_rows)
    tabs = truth_tables(scells, os.path.join(WORK, "truth")) if scells else {}
    # longest first (measured on 2 cores): the lsup_1 corners, the flops, the big cells
    jobs = []
    if only is None:
        jobs += [("lsup", c, None) for c in LS_CORNERS]
        jobs += [("dff", lib, None) for lib in LIBS]
    # a cell's candidates in jobs of at most SZ_JOB_FETS delay-deck FETs (fa_1 would
    # otherwise be one worker's alone), the biggest first
    sjobs = []
    for c in todo:
        parts = sz_chunks(todo[c]["cands"], lambda x: sz_weight(c, tabs[c], x[2]), SZ_JOB_FETS)
        for k, part in enumerate(parts or [[]]):
            sub = dict(todo[c], cands=part, with_ref=(k == 0))
            w = sum(sz_weight(c, tabs[c], x[2]) for x in part) + (sz_weight(c, tabs[c], "all") if k == 0 else 0)
            sjobs.append((w, ("size", "%s-%d" % (c, k), (tabs[c], sub))))
    # the flop's sizing block (job_flop), early: one worker's for a while
    fl = blocks.get(FL_CELL, {}).get("flop") if cells is None or FL_CELL in cells else None
    if fl:
        jobs.append(("flop", FL_CELL, fl))
    jobs += [j for w, j in sorted(sjobs, key=lambda x: -x[0])]
    if only is None:
        jobs += [("leak", lib, None) for lib in LIBS]
    meta = {"tol": TOL, "gmin": C.GMIN, "models": C.MODELS, "pex": C.PEXFLAT,
            "size": {"slew_s": SZ_SLEW, "cl_F": SZ_CL, "temp": SZ_TEMP, "vdd": SZ_VDD, "proc": SZ_PROC,
                     "ratio": SZ_RATIO, "margin": SZ_MARGIN, "fanout": SZ_FANOUT, "refsize": SZ_REFSIZE,
                     "report": report, "cells": scells, "fo4_rows": fo4_rows},
            "lsup": {"edge_s": LS_EDGE, "cl_F": LS_CL, "vpwr": LS_VPWR, "window_s": LS_WIN,
                     "dmax_s": LS_DMAX},
            "leak": {lib: list(leak_supplies()[lib]) for lib in LIBS}, "times": {}}
    out = {"meta": meta, "leakage": {lib: {} for lib in LIBS}, "sizing": {}, "lsup": {}}
    if only is not None and os.path.exists(MEAS):
        with open(MEAS) as f:
            out = json.load(f)
        out["meta"]["size"] = meta["size"]
        out["meta"].setdefault("times", {})
        out["sizing"] = {} if cells is None else out.get("sizing", {})
    with ProcessPoolExecutor(max_workers=jobs_n) as ex:
        for kind, arg, r, dt in ex.map(run_job, jobs):
            out["meta"]["times"]["%s %s" % (kind, arg)] = round(dt, 2)
            print("  %-5s %-14s %6.1f s" % (kind, arg, dt), file=sys.stderr)
            if kind in ("leak", "dff"):
                out["leakage"][arg].update(r)
            elif kind == "flop":
                out["flop"] = r
            elif kind == "size":
                c = arg.split("-")[0]
                have = out["sizing"].setdefault(c, dict(r, cands={}, t_leak_s=0, t_delay_s=0, window_s=0))
                have["cands"].update(r["cands"])
                for k in ("t_leak_s", "t_delay_s"):
                    have[k] = round(have[k] + r[k], 2)
                have["window_s"] = max(have["window_s"], r["window_s"])
                if "ref" in r:
                    have["ref"] = r["ref"]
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


# the verdict words of the sizing report: (20 fF bound met?, FO4 bound met?); None: not said
SZ_VERDICTS = {"meets": (True, True), "<- chosen": (True, True), "misses 20 fF": (False, None),
               "misses FO4": (True, False), "both bounds": (False, False),
               "bound 1 (20 fF)": (False, True), "bound 2 (FO4)": (True, False),
               "meets, refused by the engine": (True, True), "the 20 fF bound": (False, None)}
# a FO4 figure the search did not measure (the 20 fF bound missed first): "-"
SZ_NOT_MEASURED = "-"


def sz_bound_ok(btok, reftok):
    """a bound as printed (ns) against SZ_RATIO x SZ_MARGIN x its reference as printed,
    on the 1 ps grid: some reference within the printed one's half digit gives it"""
    try:
        b, r = float(btok), float(reftok)
    except ValueError:
        return False
    h = half_ulp(reftok)
    f = SZ_RATIO * SZ_MARGIN
    lo, hi = round(f * (r - h) * 1000) / 1000.0, round(f * (r + h) * 1000) / 1000.0
    on_grid = abs(b * 1000 - round(b * 1000)) < 1e-6
    return on_grid and lo - 1e-9 <= b <= hi + 1e-9


def sz_verdict(word, rep, mine, bounds):
    """a row's verdict WORD against the report's own figures REP (d20, fo4 ns, strings) and
    the audit's MINE (ns, None: not measured) at BOUNDS (ns): -> (ok, why).  The report's
    figures must give the verdict; the audit's figure contradicts it only where it is
    more than TOL["delay"] (of the audit's figure) past the bound."""
    claim = SZ_VERDICTS.get(word)
    if claim is None:
        return False, "verdict '%s' is not one of %s" % (word, ", ".join(sorted(SZ_VERDICTS)))
    tol = TOL["delay"]
    for name, c, r, x, b in zip(("20 fF", "FO4"), claim, rep, mine, bounds):
        if c is None:
            continue
        try:
            rv = float(r)
        except ValueError:
            return False, "report figure '%s' is not a number" % r
        if (rv <= b) != c:
            return False, "'%s', but the report's own %s figure %s ns %s the %.3f ns bound" % (
                word, name, r, "meets" if rv <= b else "misses", b)
        if x is None:
            continue
        if c and x * (1 - tol) > b:
            return False, "'%s', but the audit's %s figure %.4g ns misses the %.3f ns bound by more than %g %%" % (
                word, name, x, b, 100 * tol)
        if not c and x * (1 + tol) < b:
            return False, "'%s', but the audit's %s figure %.4g ns meets the %.3f ns bound by more than %g %%" % (
                word, name, x, b, 100 * tol)
    return True, ""


def sz_fig(m, what):
    """the audit's figure of WHAT (d20/fo4, s) under the report's definition: the worst
    over every arc at every side state that sensitises it (SZ_ROW_MODE "all"), or at the
    first of them ("first")"""
    if m is None:
        return None
    return m.get(what + "_first") if SZ_ROW_MODE == "first" else m.get(what)


def sz_parts(book, rep, where, parts, x):
    """'125 C: channel a %, junctions b %, well c %; 25 C: ...' (a leakage's make-up): the
    three sum to 100 (each rounded), and the well's share is the audit's (5 % of it, plus
    half the printed percent); channel and junctions are not separated by the audit"""
    got = dict((int(t), (float(a), float(b), float(c))) for t, a, b, c in re.findall(
        r"(\d+) C: channel ([\d.]+) %, junctions ([\d.]+) %, well ([\d.]+) %", parts))
    book.check(rep, "parts", where, sorted(got) == [25, 125], "make-up '%s' not read at 125 and 25 C" % parts)
    for tc, (a, b, c) in sorted(got.items()):
        book.check(rep, "parts", "%s %d C sum" % (where, tc), abs(a + b + c - 100) <= 1.5,
                   "channel + junctions + well = %g %%" % (a + b + c))
        if x is None or not x.get("leak%d" % tc):
            continue
        mine = 100 * x["well%d" % tc] / x["leak%d" % tc]
        book.check(rep, "parts", "%s %d C well" % (where, tc), abs(c - mine) <= 0.5 + TOL["sizeleak"] * mine,
                   "report well %g %%, audit %.2f %%" % (c, mine))


def read_scale(path):
    """build/thickhop/size/<cell>.scale: the chosen sizing dict -> sizing dict or None"""
    with open(path) as f:
        w = f.read().split()
    try:
        d = dict(zip(w[::2], w[1::2]))
        return {"sn": float(d["sn"]), "sp": float(d["sp"]), "ln": int(d["ln"]), "lp": int(d["lp"]), "stack": d["stack"]}
    except (KeyError, ValueError):
        return None


def fl_clkq(x):
    """a flop's CLK->Q figure: the larger of its rise and fall (None when neither)"""
    return max(x.get("rise") or 0, x.get("fall") or 0) or None


def cmp_flop(book, rep, c, block, m):
    """the flop's sizing block (fl_rows) against job_flop's measurements M: every row's
    leakage (kind sizeleak) and CLK->Q (delay), the bound from the kit's flop, each row's
    verdict and the choice (the least leaky row of the table that meets the bound, the
    audit's figures agreeing within the delay tolerance)"""
    if c != FL_CELL:
        book.cover(rep, c, "a flop block the audit has no bench for")
        return
    if not m:
        book.cover(rep, c, "the flop's block not measured (figaudit.py measure)")
        return
    n0 = len(book.fails)
    r = fl_rows(block)
    for l in r["odd"]:
        book.check(rep, "format", l.strip()[:40], False, "flop block line not understood: %s" % l.strip())
    M = m["cands"]

    def get(sz, well):
        return M.get("%s well=%s" % (sz_key(sz), "-" if well is None else "%.3f" % well))
    wells = {sz_key(row[0]): float(row[1]) for row in r["rows"]}
    bound = None
    if r["bound"] is None:
        book.check(rep, "format", c + " bound", False, "no bound line")
    else:
        btok, ratio, reftok, margin = r["bound"]
        bound = float(btok)
        ref = m.get("ref") or {}
        refq = fl_clkq(ref)
        book.add(rep, "delay", "%s bound's reference (kit CLK->Q)" % c, reftok, refq, 1e9)
        book.check(rep, "bound", c, abs(bound - float(reftok) * float(ratio) * float(margin)) <= 0.0015,
                   "bound %s is not %s x %s x %s" % (btok, reftok, ratio, margin))
    meets = []
    for sz, well, l125, l25, clkq, rise, fall, verdict in r["rows"]:
        x = get(sz, float(well))
        where = "%s %s" % (c, sz_key(sz))
        if x is None:
            book.cover(rep, where, "row not measured")
            continue
        q = fl_clkq(x)
        book.add(rep, "sizeleak", where + " 125 C", l125, x["leak125"], 1e12)
        book.add(rep, "sizeleak", where + " 25 C", l25, x["leak25"], 1e12)
        book.add(rep, "delay", where + " CLK->Q", clkq, q, 1e9)
        book.add(rep, "delay", where + " rise", rise, x["rise"], 1e9)
        book.add(rep, "delay", where + " fall", fall, x["fall"], 1e9)
        if bound is not None and q is not None:
            qa = q * 1e9
            says = "meets" if verdict.startswith(("meets", "<- chosen")) else "misses"
            clear = qa <= bound * (1 - TOL["delay"]) or qa > bound * (1 + TOL["delay"])
            book.check(rep, "verdict", where, not clear or (says == "meets") == (qa <= bound),
                       "report '%s', audit CLK->Q %.3f ns against the bound %.3f ns" % (verdict, qa, bound))
            if says == "meets":
                meets.append((float(l125), sz_key(sz)))
    if r["next"] is not None:
        sz, l125, q, well = r["next"]
        x = get(sz, float(well))
        if x is None:
            book.cover(rep, c + " next", "not measured")
        else:
            qa = fl_clkq(x)
            book.add(rep, "sizeleak", "%s next %s 125 C" % (c, sz_key(sz)), l125, x["leak125"], 1e12)
            book.add(rep, "delay", "%s next %s CLK->Q" % (c, sz_key(sz)), q, qa, 1e9)
            if bound is not None and qa is not None:
                book.check(rep, "verdict", c + " next", qa * 1e9 > bound * (1 - TOL["delay"]),
                           "report: misses the bound; audit %.3f ns, bound %.3f ns" % (qa * 1e9, bound))
    if r["kitrule"] is not None:
        l125, l25, q, well = r["kitrule"]
        x = get(FL_KITRULE, float(well))
        if x is None:
            book.cover(rep, c + " kit rule", "not measured")
        else:
            book.add(rep, "sizeleak", c + " s=1 L=500 125 C", l125, x["leak125"], 1e12)
            book.add(rep, "sizeleak", c + " s=1 L=500 25 C", l25, x["leak25"], 1e12)
            book.add(rep, "delay", c + " s=1 L=500 CLK->Q", q, fl_clkq(x), 1e9)
    if r["chosen"] is None:
        book.check(rep, "format", c + " chosen", False, "no chosen line")
    else:
        sz, l125, l25, q, rise, fall = r["chosen"]
        x = get(sz, wells.get(sz_key(sz)))
        if x is None:
            book.cover(rep, c + " chosen", "not measured")
        else:
            qa = fl_clkq(x)
            book.add(rep, "sizeleak", c + " chosen 125 C", l125, x["leak125"], 1e12)
            book.add(rep, "sizeleak", c + " chosen 25 C", l25, x["leak25"], 1e12)
            book.add(rep, "delay", c + " chosen CLK->Q", q, qa, 1e9)
            book.check(rep, "choice", c, bool(meets) and min(meets)[1] == sz_key(sz),
                       "chosen %s; the least leaky row that meets: %s" % (sz_key(sz), min(meets)[1] if meets else "none"))
            if bound is not None and qa is not None:
                book.check(rep, "verdict", c + " chosen", qa * 1e9 <= bound * (1 + TOL["delay"]),
                           "audit CLK->Q %.3f ns past the bound %.3f ns" % (qa * 1e9, bound))
    book.notes.append("sizing.txt: %s: flop sizing %d rows re-simulated (leakage of 12 clocked states, CLK->Q at 20 fF)" % (c, len(r["rows"])))
    # the line brief item l31.flopaudit looks for: only when every figure of the block agreed
    bad = len(book.fails) - n0
    print("flop sizing %s %s: %d rows, next, kit rule, chosen, bound's reference" % (
        c, "audited" if bad == 0 else "FAILED (%d)" % bad, len(r["rows"])), file=sys.stderr)


def cmp_sizing(book, meas, path):
    rep = "sizing.txt"
    text = report_text(book, rep, path)
    if text is None:
        return
    blocks, odd = read_sizing_report(text)
    for l in odd:
        book.check(rep, "format", l.strip()[:40], False, "line not understood: %s" % l.strip())
    S = meas["sizing"]
    ms = meas["meta"]["size"]
    for c in sorted(set(ms["cells"]) | set(blocks)):
        b = blocks.get(c)
        if b is not None and "shifter" in b:
            book.notes.append("sizing.txt: %s: sized by its own benches; their figures are lsup_1.txt's (audited there)" % c)
            continue
        if b is not None and "flop" in b:
            cmp_flop(book, rep, c, b["flop"], meas.get("flop"))
            continue
        if b is not None and "noarc" in b:
            book.check(rep, "coverage", c, c not in ms["cells"], "report: no combinational arc; the audit sizes it")
            continue
        if c not in ms["cells"]:
            book.cover(rep, c, "in the report, not a combinational cell to the audit")
            continue
        if b is None:
            book.cover(rep, c, "combinational cell with no block in the report")
            continue
        if c not in S:
            book.cover(rep, c, "not measured by the audit (figaudit.py measure)")
            continue
        m = S[c]
        h = b["head"]
        # the bench as the header states it
        st = []
        for key, want in (("load", SZ_CL * 1e15), ("ratio", SZ_RATIO), ("margin", SZ_MARGIN), ("temp", SZ_TEMP),
                          ("vdd", SZ_VDD), ("slew", SZ_SLEW * 1e9)):
            try:
                if abs(float(h[key]) - want) > 1e-9:
                    st.append("%s %s (audit %g)" % (key, h[key], want))
            except ValueError:
                st.append("%s '%s'" % (key, h[key]))
        book.check(rep, "stimulus", c, not st, "header: " + ", ".join(st))
        # the reference: the kit's cell of the same name, else ours at SZ_REFSIZE
        if m["ref_top"]:
            want = "kit %s (extracted)" % m["ref_top"]
            ok = h["ref"] == want
        else:
            want = "ours at %s (no kit twin)" % " ".join("%s %s" % (k, SZ_REFSIZE[k] if k == "stack" else "%g" % SZ_REFSIZE[k])
                                                      for k in ("sn", "sp", "ln", "lp", "stack"))
            ok = h["ref"] == want
        book.check(rep, "reference", c, ok, "report '%s', the audit's '%s'" % (h["ref"], want))
        for what, tok in (("d20", h["ref20"]), ("fo4", h["reffo4"])):
            x = sz_fig(m["ref"], what)
            book.add(rep, "delay", "%s reference %s" % (c, what), tok, x, 1e9,
                     "" if x is not None else " (%s)" % m["ref"].get(what + "_first_at"))
            xa = m["ref"].get(what)
            if x is not None and xa is not None and xa > x * (1 + TOL["delay"]):
                book.notes.append("sizing.txt: %s reference %s: %.4g ns at the first sensitising side states, %.4g ns at %s" % (
                    c, what, x * 1e9, xa * 1e9, m["ref"][what + "_at"]))
        for bt, rt, what in ((h["b20"], h["ref20"], "20 fF"), (h["bfo4"], h["reffo4"], "FO4")):
            book.check(rep, "bound", "%s %s" % (c, what), sz_bound_ok(bt, rt),
                       "bound %s ns, reference %s ns: not %g x %g x it on the 1 ps grid" % (bt, rt, SZ_RATIO, SZ_MARGIN))
        try:
            bounds = (float(h["b20"]), float(h["bfo4"]))
        except ValueError:
            book.check(rep, "bound", c, False, "bounds '%s' / '%s' not numbers" % (h["b20"], h["bfo4"]))
            continue
        # the table
        wells = {}
        chosen = [r for r in b["rows"] if r["verdict"] == "<- chosen"]
        book.check(rep, "choice", "%s chosen row" % c, len(chosen) == 1, "%d rows marked chosen" % len(chosen))
        if not b["rows"]:
            book.cover(rep, "%s table" % c, "no row")
        unsampled = 0
        for r in b["rows"]:
            where = "%s %s" % (c, r["label"])
            lk = (r["sz"]["ln"], r["sz"]["lp"], r["sz"]["stack"])
            wells.setdefault(lk, set()).add(r["well"])
            try:
                x = m["cands"].get(sz_tag(r["sz"], float(r["well"])))
            except ValueError:
                x = None
            if x is None:
                book.cover(rep, where, "not measured by the audit (well '%s')" % r["well"])
                continue
            book.add(rep, "sizeleak", where + " leak125", r["leak125"], x["leak125"], 1e12)
            book.add(rep, "sizeleak", where + " leak25", r["leak25"], x["leak25"], 1e12)
            mine = [sz_fig(x, "d20"), sz_fig(x, "fo4")]
            for what, tok, v in (("d20", r["d20"], mine[0]), ("fo4", r["fo4"], mine[1])):
                if what == "fo4" and x.get("mode") == "d20":
                    unsampled += 1          # measure --fo4-rows: not this row's FO4
                    continue
                if what == "fo4" and tok == SZ_NOT_MEASURED:
                    # not measured by the search: only a 20 fF miss may leave it out
                    book.check(rep, "verdict", where + " fo4", SZ_VERDICTS.get(r["verdict"], (None, None))[0] is False,
                               "FO4 not measured, verdict '%s'" % r["verdict"])
                    continue
                book.add(rep, "delay", "%s %s" % (where, what), tok, v, 1e9,
                         "" if v is not None else " (%s)" % x.get(what + "_at"))
            ok, why = sz_verdict(r["verdict"], (r["d20"], r["fo4"]), [v * 1e9 if v is not None else None for v in mine], bounds)
            book.check(rep, "verdict", where, ok, why)
        if unsampled:
            book.notes.append("sizing.txt: %s: FO4 of %d of %d rows not measured (measure --fo4-rows %s)" % (
                c, unsampled, len(b["rows"]), ms.get("fo4_rows")))
        for lk, ws in sorted(wells.items()):
            book.check(rep, "well", "%s L %d/%d stack %s" % ((c,) + lk), len(ws) == 1,
                       "rows of the same lengths and stacking give wells %s um" % ", ".join(sorted(ws)))
        # the chosen line: the chosen row's sizing, figures, both bounds met at every side
        # state (the report's definition takes one state per arc: beyond it, a note)
        ch = b["chosen"]
        if ch is None:
            book.cover(rep, "%s chosen line" % c, "missing")
        else:
            where = "%s chosen %s" % (c, ch["label"])
            same = chosen and sz_key(chosen[0]["sz"]) == sz_key(ch["sz"])
            book.check(rep, "choice", where, bool(same), "the chosen line names %s, the table's chosen row %s" % (
                ch["label"], chosen[0]["label"] if chosen else "none"))
            well = sz_well_of(b, ch["sz"])
            try:
                x = m["cands"].get(sz_tag(ch["sz"], float(well)))
            except (TypeError, ValueError):
                x = None
            if x is None:
                book.cover(rep, where, "not measured by the audit")
            else:
                book.add(rep, "sizeleak", where + " leak125", ch["leak125"], x["leak125"], 1e12)
                book.add(rep, "sizeleak", where + " leak25", ch["leak25"], x["leak25"], 1e12)
                mine = [sz_fig(x, "d20"), sz_fig(x, "fo4")]
                book.add(rep, "delay", where + " d20", ch["d20"], mine[0], 1e9)
                book.add(rep, "delay", where + " fo4", ch["fo4"], mine[1], 1e9)
                ok, why = sz_verdict("<- chosen", (ch["d20"], ch["fo4"]), [v * 1e9 if v is not None else None for v in mine], bounds)
                book.check(rep, "verdict", where, ok, why)
                for what, bd in (("d20", bounds[0]), ("fo4", bounds[1])):
                    xa = x.get(what)
                    if SZ_ROW_MODE == "first" and xa is not None and xa * 1e9 * (1 - TOL["delay"]) > bd:
                        book.notes.append("sizing.txt: %s: %s %.4g ns at %s, past the %.3f ns bound at a side state the "
                                          "report's definition (one state per arc) leaves out" % (where, what, xa * 1e9, x[what + "_at"], bd))
            if b["madeof"] is None:
                book.cover(rep, "%s chosen make-up" % c, "missing")
            else:
                sz_parts(book, rep, where + " make-up", b["madeof"], x)
            scale = os.path.join(C.BUILD, "thickhop", "size", c + ".scale")
            if os.path.exists(scale):
                sd = read_scale(scale)
                book.check(rep, "choice", "%s .scale" % c, sd is not None and sz_key(sd) == sz_key(ch["sz"]),
                           "%s holds %s, the report chose %s" % (scale, sz_key(sd) if sd else "no sizing dict", sz_key(ch["sz"])))
            # nothing that meets both bounds leaks less than the choice (the report's figures)
            try:
                c125 = float(ch["leak125"])
                cheaper = [r["label"] for r in b["rows"] if r["verdict"] == "meets" and float(r["leak125"]) < c125]
            except ValueError:
                cheaper = ["(figures not numbers)"]
            book.check(rep, "choice", "%s least leaky" % c, not cheaper, "rows that meet both bounds and leak less: %s" % ", ".join(cheaper))
        # the next less leaky candidate simulated, and the floor
        nx = b["next"]
        if nx is not None:
            where = "%s next %s" % (c, nx["label"])
            well = sz_well_of(b, nx["sz"])
            x = m["cands"].get(sz_tag(nx["sz"], float(well))) if well is not None else None
            if x is None:
                book.cover(rep, where, "not measured by the audit (no row of its lengths gives its well)")
            else:
                book.add(rep, "sizeleak", where + " leak125", nx["leak125"], x["leak125"], 1e12)
                mine = [sz_fig(x, "d20"), sz_fig(x, "fo4")]
                book.add(rep, "delay", where + " d20", nx["d20"], mine[0], 1e9)
                if nx["fo4"] != SZ_NOT_MEASURED:
                    book.add(rep, "delay", where + " fo4", nx["fo4"], mine[1], 1e9)
                else:
                    book.check(rep, "verdict", where + " fo4", SZ_VERDICTS.get(nx["what"], (None, None))[0] is False,
                               "FO4 not measured, verdict '%s'" % nx["what"])
                ok, why = sz_verdict(nx["what"], (nx["d20"], nx["fo4"]), [v * 1e9 if v is not None else None for v in mine], bounds)
                book.check(rep, "verdict", where, ok, why)
            if ch is not None:
                try:
                    ok = float(nx["leak125"]) <= float(ch["leak125"])
                except ValueError:
                    ok = False
                book.check(rep, "choice", where + " less leaky", ok, "%s pW, the chosen %s pW" % (nx["leak125"], ch["leak125"]))
        fl = b["floor"]
        if fl is None:
            book.cover(rep, "%s floor" % c, "missing")
        else:
            where = "%s floor %s" % (c, fl["label"])
            well = sz_well_of(b, fl["sz"])
            x = m["cands"].get(sz_tag(fl["sz"], float(well))) if well is not None else None
            if x is None:
                book.cover(rep, where, "not measured by the audit (no row of its lengths gives its well)")
            else:
                book.add(rep, "sizeleak", where + " leak125", fl["leak125"], x["leak125"], 1e12)
                book.add(rep, "sizeleak", where + " leak25", fl["leak25"], x["leak25"], 1e12)
            sz_parts(book, rep, where + " make-up", fl["parts"], x)
            try:
                low = [r["label"] for r in b["rows"] if float(r["leak125"]) < float(fl["leak125"])]
            except ValueError:
                low = ["(figures not numbers)"]
            book.check(rep, "choice", where + " least", not low, "rows below the floor: %s" % ", ".join(low))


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


def compare(meas_path, rep_dir, quiet=False, only=None):
    """-> Book; prints the tables unless quiet; ONLY "sizing": sizing.txt alone"""
    with open(meas_path) as f:
        meas = json.load(f)
    book = Book()
    reports = ("sizing.txt",) if only == "sizing" else ("leakage.txt", "sizing.txt", "lsup_1.txt")
    if only is None:
        cmp_leakage(book, meas, os.path.join(rep_dir, "leakage.txt"))
    cmp_sizing(book, meas, os.path.join(rep_dir, "sizing.txt"))
    if only is None:
        cmp_lsup(book, meas, os.path.join(rep_dir, "lsup_1.txt"))
    if not quiet:
        print("figaudit compare: %s against %s" % (rep_dir, meas_path))
        for report in reports:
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
def plant(meas_path, only=None):
    """damaged copies of the reports (ONLY "sizing": sizing.txt's plants alone), each
    judged by compare against the last measurements: every damage must be caught"""
    src = REPORTS
    plants = []

    def copy(name):
        d = os.path.join(PLANTED, name)
        shutil.rmtree(d, ignore_errors=True)
        os.makedirs(d)
        for f in ("leakage.txt", "sizing.txt", "lsup_1.txt"):
            if os.path.exists(os.path.join(src, f)) or only is None:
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

    if only is None:
        # a leakage sum x 2: the first thick row with a non-zero 25 C sum
        d = copy("leak_x2")

        def f1(l):
            w = l.split()
            if len(w) == 8 and w[0] != "cell" and w[3] not in ("-", "0"):
                return tok_sub(l, 3, "%.4g" % (2 * float(w[3]))), "%s thick 25C sum" % w[0]
        plants.append(("leakage sum x2", d, "leakage.txt", edit(d, "leakage.txt", f1)))
    # sizing.txt: the chosen row of the first table, one figure damaged (token index from
    # the row's own layout: a stacked sizing takes two tokens)
    state = {"cell": None}

    def chosen_row(l, what, fn):
        m = re.match(r"^(\w+)\s+bound", l)
        if m:
            state["cell"] = m.group(1)
        if l.rstrip().endswith("<- chosen") and state["cell"]:
            m = re.match(r"^\s+" + SZ_SIZING, l)
            if not m:
                return None
            k = len(m.group(0).split())
            col = {"leak125": k, "d20": k + 2, "fo4": k + 3}[what]
            w = l.split()
            return tok_sub(l, col, fn(w[col])), "%s %s %s" % (state["cell"], sz_label(l), what)

    for name, dname, what, fn in (("sizing delay /2", "size_delay_half", "d20", lambda t: "%.3f" % (float(t) / 2)),
                                  ("sizing FO4 x2", "size_fo4_x2", "fo4", lambda t: "%.3f" % (float(t) * 2)),
                                  ("sizing leak125 x2", "size_leak125_x2", "leak125", lambda t: "%.1f" % (float(t) * 2))):
        d = copy(dname)
        state["cell"] = None
        plants.append((name, d, "sizing.txt", edit(d, "sizing.txt", lambda l: chosen_row(l, what, fn))))
    # the flop's block (cmp_flop): its chosen row's CLK->Q x 0.8 and 25 C leakage x 2
    fstate = {"in": False}

    def flop_row(l, col_of, fn, what):
        if re.match(r"^%s\s+bound " % FL_CELL, l):
            fstate["in"] = True
        if fstate["in"] and l.rstrip().endswith("<- chosen"):
            m = re.match(r"^\s+" + SZ_SIZING, l)
            if not m:
                return None
            k = len(m.group(0).split())
            w = l.split()
            return tok_sub(l, k + col_of, fn(w[k + col_of])), "%s %s %s" % (FL_CELL, sz_key(sz_parse_sizing(m)), what)

    for name, dname, col, fn, what in (("flop sizing CLK->Q x0.8", "flop_clkq_x0.8", 2, lambda t: "%.3f" % (float(t) * 0.8), "CLK->Q"),
                                       ("flop sizing leak25 x2", "flop_leak25_x2", 1, lambda t: "%.2f" % (float(t) * 2), "25 C")):
        d = copy(dname)
        fstate["in"] = False
        plants.append((name, d, "sizing.txt", edit(d, "sizing.txt", lambda l: flop_row(l, col, fn, what))))
    if only is None:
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
        book = compare(meas_path, d, quiet=True, only=only)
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
    # sizing bounds: 1.35 x the reference as printed (3 digits), on the 1 ps grid
    for cid, b, r, want in (("ref0.264.bound0.356", "0.356", "0.264", True), ("ref0.264.bound0.357", "0.357", "0.264", True),
                            ("ref0.264.bound0.355", "0.355", "0.264", False), ("ref0.264.bound0.358", "0.358", "0.264", False),
                            ("ref0.264.ratio1.5nomargin", "0.396", "0.264", False), ("ref0.264.offgrid0.3565", "0.3565", "0.264", False),
                            ("ref0.501.bound0.676", "0.676", "0.501", True), ("ref0.501.bound0.677", "0.677", "0.501", True),
                            ("ref0.501.bound0.675", "0.675", "0.501", False), ("ref0.501.bound0.678", "0.678", "0.501", False),
                            ("notanumber", "--", "0.264", False)):
        case("audit.fig.bound", cid, want, sz_bound_ok(b, r), "bound %s ns, reference %s ns" % (b, r))
    # sizing verdicts at bounds 0.400 / 0.300 ns: the report's own figures must give the
    # word; the audit's figure overrules it only more than 15 % (of itself) past a bound
    B = (0.400, 0.300)
    for cid, word, rep, mine, want in (
            ("meets.audit20over15.5pct", "meets", ("0.399", "0.299"), (0.400 * 1.005 / 0.85, 0.2), False),
            ("meets.audit20over14.5pct", "meets", ("0.399", "0.299"), (0.400 * 0.995 / 0.85, 0.2), True),
            ("chosen.auditfo4over15.5pct", "<- chosen", ("0.399", "0.299"), (0.3, 0.300 * 1.005 / 0.85), False),
            ("chosen.auditfo4over14.5pct", "<- chosen", ("0.399", "0.299"), (0.3, 0.300 * 0.995 / 0.85), True),
            ("misses20.audit20under15.5pct", "misses 20 fF", ("0.401", "0.2"), (0.400 * 0.995 / 1.15, 0.2), False),
            ("misses20.audit20under14.5pct", "misses 20 fF", ("0.401", "0.2"), (0.400 * 1.005 / 1.15, 0.2), True),
            ("missesFO4.auditfo4under15.5pct", "misses FO4", ("0.3", "0.301"), (0.3, 0.300 * 0.995 / 1.15), False),
            ("missesFO4.auditfo4under14.5pct", "misses FO4", ("0.3", "0.301"), (0.3, 0.300 * 1.005 / 1.15), True),
            ("both.audit20under15.5pct", "both bounds", ("0.401", "0.301"), (0.400 * 0.995 / 1.15, 0.4), False),
            ("both.audit20under14.5pct", "both bounds", ("0.401", "0.301"), (0.400 * 1.005 / 1.15, 0.4), True),
            ("meets.report20over1ps", "meets", ("0.401", "0.299"), (0.401, 0.299), False),
            ("meets.report20atbound", "meets", ("0.400", "0.300"), (0.400, 0.300), True),
            ("misses20.report20atbound", "misses 20 fF", ("0.400", "0.2"), (0.400, 0.2), False),
            ("missesFO4.report20over1ps", "misses FO4", ("0.401", "0.301"), (0.401, 0.301), False),
            ("bound1.reportfo4over1ps", "bound 1 (20 fF)", ("0.401", "0.301"), (0.401, 0.301), False),
            ("bound2.report20atbound", "bound 2 (FO4)", ("0.400", "0.301"), (0.400, 0.301), True),
            ("unknownword", "fine", ("0.3", "0.2"), (0.3, 0.2), False),
            ("meets.auditnone", "meets", ("0.399", "0.299"), (None, None), True)):
        ok, why = sz_verdict(word, rep, mine, B)
        case("audit.fig.verdict", cid, want, ok, "'%s' report %s/%s ns, audit %s ns, bounds 0.400/0.300 ns%s" % (
            word, rep[0], rep[1], "/".join("%.4g" % x if x is not None else "none" for x in mine), ": " + why if why else ""))
    # a leakage's make-up: the parts sum to 100 (1.5 for rounding), the well's share within
    # 5 % of the audit's plus half a printed percent (audit 28.0 %: 1.9 points)
    X = {"leak125": 100.0, "well125": 28.0, "leak25": 1.0, "well25": 0.0002}
    for cid, parts, want in (("well28.report+2.0", "125 C: channel 50 %, junctions 20 %, well 30 %; 25 C: channel 100 %, junctions 0 %, well 0 %", False),
                             ("well28.report+1.8", "125 C: channel 50.2 %, junctions 20 %, well 29.8 %; 25 C: channel 100 %, junctions 0 %, well 0 %", True),
                             ("well28.report-2.0", "125 C: channel 54 %, junctions 20 %, well 26 %; 25 C: channel 100 %, junctions 0 %, well 0 %", False),
                             ("well28.report-1.8", "125 C: channel 53.8 %, junctions 20 %, well 26.2 %; 25 C: channel 100 %, junctions 0 %, well 0 %", True),
                             ("well0.02.report1", "125 C: channel 52 %, junctions 20 %, well 28 %; 25 C: channel 99 %, junctions 0 %, well 1 %", False),
                             ("sum98", "125 C: channel 50 %, junctions 20 %, well 28 %; 25 C: channel 100 %, junctions 0 %, well 0 %", False),
                             ("sum101", "125 C: channel 52 %, junctions 21 %, well 28 %; 25 C: channel 100 %, junctions 0 %, well 0 %", True),
                             ("missing25C", "125 C: channel 52 %, junctions 20 %, well 28 %", False)):
        bk = Book()
        sz_parts(bk, "selftest", "case", parts, X)
        case("audit.fig.parts", cid, want, not bk.fails, "'%s'%s" % (parts, ": " + bk.fails[0] if bk.fails else ""))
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
    # the sizing report's reader on a block of every line kind (a stacked row, no kit twin)
    blk = "\n".join([
        "ha_1       bound 1.444 ns at 20 fF, 0.959 ns FO4 (1.5 x ours at sn 1 sp 1 ln 500 lp 500 stack none (no kit twin): "
        "1.069 / 0.710 ns, x 0.90 for the layout's wiring; tt 25 C 3.3 V, slew 0.25 ns)",
        "  search: 576 candidates (624 more too wide for the row) in 48 groups of equal lengths and stacking, 3 expanded; "
        "leakage of 126, delays of 80 in 5 batches, 451 skipped as slower than a miss",
        "  sizing                             leak125pW  leak25pW    d20ns    fo4ns   well ",
        "  n s0    L2000 p s1    L2000 stack n      91.3      0.10    2.500    3.100   6.24 misses 20 fF",
        "  n s1.5  L750  p s1.5  L500  -          884.6      3.47    0.404    0.289   3.84 <- chosen",
        "  next less leaky simulated: n s1.5  L750  p s0    L500  - at 883.4 pW misses both bounds (0.721 ns at 20 fF, 0.429 ns FO4)",
        "  floor (the least leaky of all candidates, any delay): n s0    L2000 p s0    L2000 stack p, 87.0 pW at 125 C, 0.07 pW "
        "at 25 C; 125 C: channel 15 %, junctions 17 %, well 68 %; 25 C: channel 99 %, junctions 0 %, well 0 %",
        "  chosen, made of: 125 C: channel 66 %, junctions 14 %, well 21 %; 25 C: channel 100 %, junctions 0 %, well 0 %",
        "ha_1       chosen n s1.5  L750  p s1.5  L500  -: 884.6 pW at 125 C, 3.47 pW at 25 C (states summed), 0.404 ns at 20 fF, 0.289 ns FO4",
        "tap        no combinational timing arc: widths and L kept (sn 1 sp 1 ln 500 lp 500 stack none)"])
    got, odd = read_sizing_report(blk)
    g = got.get("ha_1", {})
    if (odd or set(got) != {"ha_1", "tap"} or g["head"]["ref"] != "ours at sn 1 sp 1 ln 500 lp 500 stack none (no kit twin)"
            or g["head"]["reffo4"] != "0.710" or len(g["rows"]) != 2 or g["rows"][0]["sz"]["stack"] != "n"
            or g["rows"][0]["label"] != "n s0 L2000 p s1 L2000 stack n" or g["rows"][0]["verdict"] != "misses 20 fF"
            or g["rows"][0]["well"] != "6.24" or g["floor"]["sz"]["stack"] != "p" or g["next"]["what"] != "both bounds"
            or g["chosen"]["fo4"] != "0.289" or g["madeof"] is None or sz_well_of(g, g["next"]["sz"]) != "3.84"):
        bad.append("sizing report reader")
    if sz_width_nm(550, 0.75, 420) != 420 or sz_width_nm(840, 1.5, 420) != 1260 or sz_width_nm(550, 1.5, 420) != 830:
        bad.append("width grid")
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
    m.add_argument("--only", choices=("sizing",), help="only the sizing report's jobs (merged into figmeas.json)")
    m.add_argument("--cells", help="with --only sizing: these cells (comma-separated) only")
    m.add_argument("--fo4-rows", type=int, help="sizing: the FO4 of this many Pareto rows per cell only "
                   "(a fixed choice; every row's leakage and d20, the chosen's, the next less leaky's and "
                   "the reference's FO4 still measured)")
    c = sub.add_parser("compare")
    c.add_argument("--meas", default=MEAS)
    c.add_argument("--reports", default=REPORTS)
    c.add_argument("--only", choices=("sizing",), help="only sizing.txt")
    p = sub.add_parser("plant")
    p.add_argument("--only", choices=("sizing",), help="only sizing.txt's planted faults")
    sub.add_parser("selftest")
    sub.add_parser("refs", help="the sizing cells with a kit twin: 'cell gds' per line (extract.sh kit)")
    a = ap.parse_args()
    if C.nokit():
        print(C.nokit())
        return 1
    if a.cmd == "measure":
        if a.cells and not a.only:
            ap.error("--cells needs --only sizing")
        return measure(max(1, a.jobs), a.only, cells=a.cells.split(",") if a.cells else None, fo4_rows=a.fo4_rows)
    if a.cmd == "compare":
        if not os.path.exists(a.meas):
            print("figaudit: no measurements %s (run measure)" % a.meas)
            return 1
        return 1 if compare(a.meas, a.reports, only=a.only).fails else 0
    if a.cmd == "refs":
        for cell in sizing_cells() + [FL_CELL]:
            if C.kit_twin(cell):
                print(cell, C.kit_twin(cell))
        return 0
    if a.cmd == "plant":
        if not os.path.exists(MEAS):
            print("figaudit: no measurements %s (run measure)" % MEAS)
            return 1
        return plant(MEAS, only=a.only)
    return selftest()


if __name__ == "__main__":
    sys.exit(main())
