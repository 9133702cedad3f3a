#!/usr/bin/env python3
"""Independent re-simulation of the kitcompare report (issue 13).

Different code from the benches (Python, its own testbench netlists written around the
same Magic extractions, its own measurements with .meas in batch mode), for inv_1 and
nand2_1, ours and the kit's.  Every figure of theirs in the report (leakage at 25 and
125 C, delay rise and fall at 5 and 20 fF, energy at 5 and 20 fF, Cin, sites) must agree
within the tolerance below, tight enough to catch a factor of 2, swapped rise and fall,
and a best arc reported for the worst.

The n-well / p-substrate diode (issue 31): the extractions carry one diode per n-well
(scripts/pex.tcl); kitcross takes them out and puts its own into its testbench, from VNB
to VPB (the cells' n-well pin), sized by its own measurement of the cell's GDS (KLayout:
merged nwell polygons, area and perimeter), with the kit's ps2nw_noresistor model from
the model library (area in um2, pj in um: the kit's models set .option scale=1.0u).

usage: kitcross.py REPORT.txt [--selftest [--cases]]  (run from the project root, after make kitcompare)
       kitcross.py --leak CELL SIDE TEMP VALUE   one leakage figure (mean over states, pW)
                   against its re-simulation: "kitcross leak ... pass|FAIL", exit 1 on FAIL
Last line: a summary; exit 1 on any disagreement.  --selftest --cases prints one line per
gate case first: "gate kitcross.<kind> <case-id> must=<fail|pass> got=<fail|pass> <detail>".
"""
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD, VLOW = 3.3, 1.8
SLEW = 0.25e-9 / 0.6              # 20-80 % of 0.25 ns -> 0-100 % ramp
GMIN = 1e-20
# relative tolerance per figure: leakage and delay tight, energy and Cin looser (their
# windows and integration limits differ from the benches')
TOL = {"leak": 0.02, "delay": 0.03, "energy": 0.08, "cin": 0.08, "sites": 0.001}
# cell -> (inputs, output, {input: other inputs' values that sensitise it})
CELLS = {
    "inv_1": (["A"], "Y", {"A": {}}),
    "nand2_1": (["A", "B"], "Y", {"A": {"B": 1}, "B": {"A": 1}}),
}
WELL_MODEL = "sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor"
# a klayout -b script: the merged nwell (64/20) polygons of the GDS's cell, one line each
WELL_KLAYOUT = """
import pya
ly = pya.Layout(); ly.read(gds)
top = ly.cell(cell) or ly.top_cell()
r = pya.Region(top.begin_shapes_rec(ly.layer(64, 20))); r.merge()
with open(out, "w") as f:
    for p in r.each():
        f.write("%.6f %.6f\\n" % (p.area() * ly.dbu ** 2, p.perimeter() * ly.dbu))
"""


def netlists(cell):
    ours = os.path.join(ROOT, "build/thickhop/pex/thickhop__%s.pex.spice" % cell)
    kit = os.path.join(ROOT, "build/kitcompare/kit/%s.pex.spice" % cell)
    return {"ours": (ours, "thickhop__" + cell), "kit": (kit, "sky130_fd_sc_hvl__" + cell)}


def anchors(kind, name):
    """a file of the kit's hvl anchors beside the project (../shared/anchors)"""
    p = os.path.join(ROOT, "..", "shared/anchors/sky130_fd_sc_hvl/%s/%s" % (kind, name))
    return p if os.path.exists(p) else "/work/shared/anchors/sky130_fd_sc_hvl/%s/%s" % (kind, name)


def gds(cell, side):
    if side == "ours":
        return os.path.join(ROOT, "build/thickhop/thickhop__%s.gds" % cell), "thickhop__" + cell
    return anchors("gds", "sky130_fd_sc_hvl__%s.gds" % cell), "sky130_fd_sc_hvl__" + cell


_wells = {}


def well(work, cell, side):
    """(area um2, perimeter um) of the cell's one n-well, measured in its GDS by KLayout"""
    if (cell, side) not in _wells:
        path, top = gds(cell, side)
        script = os.path.join(work, "well.py")
        out = os.path.join(work, "well_%s_%s.txt" % (side, cell))
        with open(script, "w") as f:
            f.write(WELL_KLAYOUT)
        r = subprocess.run(["klayout", "-b", "-r", script, "-rd", "gds=" + path, "-rd", "cell=" + top,
                            "-rd", "out=" + out], capture_output=True, text=True)
        try:
            with open(out) as f:
                polys = [tuple(float(x) for x in l.split()) for l in f if l.strip()]
        except OSError:
            raise SystemExit("kitcross: KLayout measured no n-well in %s\n%s" % (path, r.stdout + r.stderr))
        if len(polys) != 1:
            raise SystemExit("kitcross: %s has %d n-wells (one, on VPB, expected)" % (path, len(polys)))
        _wells[(cell, side)] = polys[0]
    return _wells[(cell, side)]


def subckt_ports(path, top):
    """the netlist's text without the extraction's own n-well diodes (kitcross puts its
    own into the testbench), and the ports of TOP"""
    with open(path) as f:
        text = f.read()
    m = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(top), text, re.M | re.I)
    if not m:
        raise SystemExit("kitcross: no subckt %s in %s" % (top, path))
    text = re.sub(r"(?im)^d\S*\s.*\b%s\b.*\n" % WELL_MODEL, "", text)
    return text.replace("**FLOATING", ""), m.group(1).split()


def run(deck, work, name):
    path = os.path.join(work, name + ".cir")
    with open(path, "w") as f:
        f.write(deck)
    out = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=work)
    return out.stdout + out.stderr


def head(work, cell, side, temp):
    path, top = netlists(cell)[side]
    text, ports = subckt_ports(path, top)
    local = os.path.join(work, "%s_%s.sp" % (side, cell))
    with open(local, "w") as f:
        f.write(text)
    lib = os.path.join(ROOT, "build/models/sky130.lib.spice")
    h = ['* kitcross %s %s' % (side, cell), '.lib "%s" tt' % lib, '.include "%s"' % local,
         '.temp %g' % temp, '.option num_threads=1 gmin=%g method=gear' % GMIN,
         'vpwr VPWR 0 %g' % VDD, 'vpb VPB 0 %g' % VDD, 'vgnd VGND 0 0', 'vnb VNB 0 0',
         'xdut %s %s' % (" ".join(ports), top)]
    if "VPB" not in ports or "VNB" not in ports:
        raise SystemExit("kitcross: %s has no VPB or VNB port for its n-well diode" % top)
    h.append("dwell VNB VPB %s area=%.6g pj=%.6g" % ((WELL_MODEL,) + well(work, cell, side)))
    return h


def leakage(work, cell, side, temp):
    """mean over input states of (I(VPWR) + I(VPB)) x VDD, in pW (one .op deck per state)"""
    ins = CELLS[cell][0]
    total = 0.0
    for v in range(1 << len(ins)):
        h = head(work, cell, side, temp)
        for i, p in enumerate(ins):
            h.append("v%s %s 0 %g" % (p, p, VDD * ((v >> (len(ins) - 1 - i)) & 1)))
        h += [".control", "op", "print i(vpwr)", "print i(vpb)", ".endc", ".end"]
        log = run("\n".join(h) + "\n", work, "leak_%s_%s_%d_%d" % (side, cell, temp, v))
        vals = re.findall(r"^i\(vp\w+\)\s*=\s*(\S+)", log, re.M)
        if len(vals) != 2:
            raise SystemExit("kitcross: %s %s leakage state %d: no result\n%s" % (side, cell, v, log[-400:]))
        p = -(float(vals[0]) + float(vals[1])) * VDD * 1e12
        total += 0.0 if abs(p) < 1e-3 else p
    return total / (1 << len(ins))


def dynamic(work, cell, side, cl):
    """per input: 50 % delays of the output fall (input rise) and rise (input fall), energy
    per output transition (mean of both, load's C V^2 taken off the rising one), and Cin"""
    ins, out, sens = CELLS[cell]
    res = {}
    t1, t2, tend = 2e-9, 12e-9, 22e-9
    for p in ins:
        h = head(work, cell, side, 25)
        for q in ins:
            if q != p:
                h.append("v%s %s 0 %g" % (q, q, VDD * sens[p][q]))
        h.append("vin %s_s 0 PWL(0 0 %g 0 %g %g %g %g %g 0)" % (p, t1, t1 + SLEW, VDD, t2, VDD, t2 + SLEW))
        h.append("vsense %s_s %s 0" % (p, p))
        h.append("cload %s 0 %g" % (out, cl))
        h.append(".tran 2p %g" % tend)
        half = VDD / 2
        h.append(".meas tran tpf TRIG v(%s) VAL=%g RISE=1 TARG v(%s) VAL=%g FALL=1" % (p, half, out, half))
        h.append(".meas tran tpr TRIG v(%s) VAL=%g FALL=1 TARG v(%s) VAL=%g RISE=1" % (p, half, out, half))
        for tag, a, b in (("1", 1e-9, t2 - 0.5e-9), ("2", t2 - 0.5e-9, tend)):
            h.append(".meas tran qp%s INTEG i(vpwr) FROM=%g TO=%g" % (tag, a, b))
            h.append(".meas tran qb%s INTEG i(vpb) FROM=%g TO=%g" % (tag, a, b))
        h.append(".meas tran qin INTEG i(vsense) FROM=1e-9 TO=%g" % (t2 - 0.5e-9))
        h.append(".end")
        log = run("\n".join(h) + "\n", work, "dyn_%s_%s_%s_%g" % (side, cell, p, cl * 1e15))
        m = dict((k.lower(), float(v)) for k, v in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M))
        need = ["tpf", "tpr", "qp1", "qb1", "qp2", "qb2", "qin"]
        if any(k not in m for k in need):
            raise SystemExit("kitcross: %s %s %s: measurement missing\n%s" % (side, cell, p, log[-600:]))
        # output falls in window 1 (input rise), rises in window 2 (input fall)
        e_fall = -(m["qp1"] + m["qb1"]) * VDD
        e_rise = -(m["qp2"] + m["qb2"]) * VDD - cl * VDD * VDD
        res[p] = {"fall": m["tpf"] * 1e9, "rise": m["tpr"] * 1e9,
                  "energy": (e_fall + e_rise) / 2 * 1e15, "cin": abs(m["qin"]) / VDD * 1e15}
    return res


def figures(work, cell, side):
    f = {"leak25": leakage(work, cell, side, 25), "leak125": leakage(work, cell, side, 125)}
    for ld, cl in (("5", 5e-15), ("20", 20e-15)):
        d = dynamic(work, cell, side, cl)
        f["d%sr" % ld] = max(x["rise"] for x in d.values())
        f["d%sf" % ld] = max(x["fall"] for x in d.values())
        f["e%s" % ld] = max(x["energy"] for x in d.values())
        if ld == "20":
            f["cin"] = max(x["cin"] for x in d.values())
    f["sites"] = sites(cell, side)
    return f


def sites(cell, side):
    """from the LEFs: ours lib/thickhop.lef, the kit's anchor LEF; 0.48 x 4.07 um sites"""
    if side == "ours":
        with open(os.path.join(ROOT, "lib/thickhop.lef")) as f:
            t = f.read()
        m = re.search(r"MACRO thickhop__%s\b.*?SIZE\s+(\S+)\s+BY\s+(\S+)" % cell, t, re.S)
    else:
        lef = anchors("lef", "sky130_fd_sc_hvl__%s.lef" % cell)
        with open(lef) as f:
            t = f.read()
        m = re.search(r"MACRO.*?SIZE\s+(\S+)\s+BY\s+(\S+)", t, re.S)
    return float(m.group(1)) * float(m.group(2)) / (0.48 * 4.07)


def report_figures(path):
    """the report's figures of each cell: {cell: {side: {figure: value}}}"""
    with open(path) as f:
        lines = f.read().splitlines()
    rep = {}
    for line in lines:
        m = re.match(r"^(\w+)\s+(\w+)\s+([\d.]+)\s+([\d.]+)\s+\S+\s+\|\s+(\S+)\s+(\S+)\s+\S+\s+\|\s+(\S+)\s+(\S+)\s+\S+\s*$", line)
        if m:
            c = m.group(1)
            rep.setdefault(c, {"ours": {}, "kit": {}})
            for side, k in (("ours", 0), ("kit", 1)):
                rep[c][side]["sites"] = float(m.group(3 + k))
                rep[c][side]["leak25"] = float(m.group(5 + k))
                rep[c][side]["leak125"] = float(m.group(7 + k))
            continue
        parts = [x.strip() for x in line.split("|")]
        if len(parts) == 8 and parts[0] in rep:
            for key, cell in zip(["d5r", "d5f", "d20r", "d20f", "e5", "e20", "cin"], parts[1:]):
                v = cell.split()
                if len(v) == 3:
                    rep[parts[0]]["ours"][key] = float(v[0])
                    rep[parts[0]]["kit"][key] = float(v[1])
    return rep


def kind(key):
    return {"l": "leak", "d": "delay", "e": "energy", "c": "cin", "s": "sites"}[key[0]]


def agree(a, b, tol):
    return abs(a - b) <= tol * max(abs(a), abs(b)) + 1e-9


def limit(key):
    """the gate of a figure: its tolerance plus the report's 3-digit rounding (0.5 %)"""
    return TOL[kind(key)] + 0.005


def selftest(cases=False):
    """every figure's gate just past and just inside its limit (tolerance + 0.5 %), the
    re-simulated figure high and low ("x %" of the larger, as agree measures it), at a
    magnitude of the report's; a factor of 2 either way fails"""
    bad = []
    typical = {"leak25": 5.92, "leak125": 528.0, "d5r": 0.215, "d5f": 0.161, "d20r": 0.477, "d20f": 0.35,
               "e5": 21.3, "e20": 22.9, "cin": 2.05, "sites": 3.0}
    for key in ("leak25", "leak125", "d5r", "d5f", "d20r", "d20f", "e5", "e20", "cin", "sites"):
        t = limit(key)
        a = typical[key]
        for cid, b, want in (("high%.4gpct" % (95 * t), a / (1 - 0.95 * t), True),
                             ("low%.4gpct" % (95 * t), a * (1 - 0.95 * t), True),
                             ("high%.4gpct" % (105 * t), a / (1 - 1.05 * t), False),
                             ("low%.4gpct" % (105 * t), a * (1 - 1.05 * t), False),
                             ("x2", 2 * a, False), ("x0.5", 0.5 * a, False), ("equal", a, True)):
            got = agree(a, b, t)
            if got != want:
                bad.append("%s %s" % (key, cid))
            if cases:
                print("gate kitcross.%s %s.%s must=%s got=%s report %.6g, kitcross %.6g: %.3f %% of the larger, limit %.2f %%" % (
                    kind(key), key, cid, "pass" if want else "fail", "pass" if got else "fail", a, b,
                    100 * abs(a - b) / max(abs(a), abs(b)), 100 * t))
    print("selftest " + ("ok" if not bad else "FAIL: " + ", ".join(bad)))
    return not bad


def one_leak(cell, side, temp, value):
    """one report figure (mean leakage over states, pW) against the re-simulation"""
    work = tempfile.mkdtemp(prefix="kitcross.", dir=os.path.join(ROOT, "build"))
    got = leakage(work, cell, side, temp)
    ok = agree(value, got, limit("leak125"))
    a, b = well(work, cell, side)
    print("kitcross leak %s %s %g C: report %.6g, kitcross %.6g (well %g um2 %g um): %.3f %% of the larger, limit %.2f %% %s" % (
        cell, side, temp, value, got, a, b, 100 * abs(value - got) / max(abs(value), abs(got), 1e-30),
        100 * limit("leak125"), "pass" if ok else "FAIL"))
    return ok


def main():
    if "--selftest" in sys.argv:
        sys.exit(0 if selftest("--cases" in sys.argv) else 1)
    if sys.argv[1:2] == ["--leak"]:
        cell, side, temp, value = sys.argv[2:6]
        sys.exit(0 if one_leak(cell, side, float(temp), float(value)) else 1)
    rep = report_figures(sys.argv[1])
    work = tempfile.mkdtemp(prefix="kitcross.", dir=os.path.join(ROOT, "build"))
    bad = 0
    n = 0
    print("%-8s %-5s %-8s %12s %12s %7s" % ("cell", "side", "figure", "report", "kitcross", "diff"))
    for cell in CELLS:
        if cell not in rep:
            print("kitcross: %s not in the report FAIL" % cell)
            sys.exit(1)
        for side in ("ours", "kit"):
            got = figures(work, cell, side)
            for key, val in sorted(got.items()):
                if key not in rep[cell][side]:
                    print("%-8s %-5s %-8s missing in the report FAIL" % (cell, side, key))
                    bad += 1
                    continue
                r = rep[cell][side][key]
                # the report prints 3 significant digits: allow that rounding as well
                ok = agree(r, val, limit(key))
                n += 1
                bad += 0 if ok else 1
                print("%-8s %-5s %-8s %12.4g %12.4g %6.1f%% %s" % (cell, side, key, r, val, 100 * abs(r - val) / max(abs(r), abs(val), 1e-30), "" if ok else "FAIL"))
    print("kitcross: %d figures of inv_1 and nand2_1 (ours and kit) re-simulated, %d disagree %s" % (n, bad, "pass" if not bad else "FAIL"))
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
