# No cell of ours equals a kit cell: flattened diffusion (65/20 + 65/44), poly (66/20) and
# met1 (68/20) XORed against every kit cell, 8 orientations, two alignments (each cell's
# origin, and the lower-left corners of the bounding boxes of the compared layers).
#
#   klayout -b -r scripts/kitxor.py -rd ours="a.gds b.gds ..." -rd kit="k.gds dir/ ..." \
#           [-rd report=out.txt] [-rd exhaustive=1]
#
# ours: GDS files of our cells (one cell per file: its single top cell, flattened, named by
# the file stem). kit: GDS files or directories of them; every cell in them is compared.
# A pair is EQUAL when all three XORs are empty at some orientation and alignment.
# Pruning is exact: a pair can be EQUAL only when, layer by layer, the merged area, the
# number of merged polygons and the bounding-box size (as {w,h}, so rotations are kept)
# agree, since all three are invariant under the 8 orientations and translation; only
# those pairs are XORed. exhaustive=1 XORs every pair (to prove the pruning loses nothing).
# Exit status: 0 no pair equal, 1 some pair equal, 2 bad input.
import glob
import os
import sys
import time

import klayout.db as db

T0 = time.time()
LAYERS = (("diff", ((65, 20), (65, 44))), ("poly", ((66, 20),)), ("met1", ((68, 20),)))
ORIENT = ["R0", "R90", "R180", "R270", "M0", "M45", "M90", "M135"]  # db.Trans codes 0..7


def arg(name, default=None):
    v = globals().get(name)
    return v if v is not None else default


def gds_files(spec):
    out = []
    for p in spec.split():
        if os.path.isdir(p):
            out += sorted(glob.glob(os.path.join(p, "*.gds")))
        else:
            out.append(p)
    return out


def regions(layout, cell):
    """merged flattened region per compared layer, in 1 nm units"""
    scale = layout.dbu / 0.001
    out = []
    for _, lds in LAYERS:
        r = db.Region()
        for ld in lds:
            li = layout.find_layer(ld[0], ld[1])
            if li is not None:
                r.insert(cell.begin_shapes_rec(li))
        if abs(scale - 1.0) > 1e-9:
            r = r.transformed(db.ICplxTrans(scale))
        r.merge()
        out.append(r)
    return out


def signature(regs):
    sig = []
    for r in regs:
        b = r.bbox()
        dims = tuple(sorted((b.width(), b.height()))) if not b.empty() else (0, 0)
        sig.append((r.area(), r.count(), dims))
    return tuple(sig)


def load(path, every_cell):
    layout = db.Layout()
    layout.read(path)
    stem = os.path.splitext(os.path.basename(path))[0]
    if every_cell:
        return [(c.name, regions(layout, c)) for c in layout.each_cell()]
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise SystemExit("kitxor: %s has %d top cells" % (path, len(tops)))
    return [(stem, regions(layout, tops[0]))]


def union_bbox(regs):
    b = db.Box()
    for r in regs:
        b += r.bbox()
    return b


def equal_at(a, k):
    """(orientation, alignment) at which all three XORs are empty, else None"""
    kb = union_bbox(k)
    for code in range(8):
        t = db.Trans(code, False, 0, 0)
        at = [r.transformed(t) for r in a]
        shifts = [("origin", db.Vector(0, 0))]
        ab = union_bbox(at)
        if not ab.empty() and not kb.empty():
            shifts.append(("bbox-ll", kb.p1 - ab.p1))
        for how, v in shifts:
            if all((ra.moved(v) ^ rk).is_empty() for ra, rk in zip(at, k)):
                return ORIENT[code], how
    return None


ours_spec = arg("ours", "")
kit_spec = arg("kit", "")
report = arg("report")
exhaustive = arg("exhaustive", "0") == "1"
ours_files, kit_files = gds_files(ours_spec), gds_files(kit_spec)
missing = [f for f in ours_files + kit_files if not os.path.isfile(f)]
if not ours_files or not kit_files or missing:
    sys.stderr.write("kitxor: need -rd ours=... and -rd kit=...; missing: %s\n" % " ".join(missing))
    sys.exit(2)

ours = [c for f in ours_files for c in load(f, False)]
kit = []
for f in kit_files:
    kit += [(os.path.basename(f), n, r) for n, r in load(f, True)]
t_load = time.time() - T0

by_sig = {}
for src, name, regs in kit:
    by_sig.setdefault(signature(regs), []).append((src, name, regs))

pairs = len(ours) * len(kit)
xored = 0
equal = []
for oname, oregs in ours:
    cands = kit if exhaustive else by_sig.get(signature(oregs), [])
    for src, kname, kregs in cands:
        xored += 1
        hit = equal_at(oregs, kregs)
        if hit:
            equal.append((oname, kname, src, hit[0], hit[1]))

lines = [
    "kitxor: layers diff(65/20+65/44) poly(66/20) met1(68/20); 8 orientations x {origin, bbox-ll}",
    "ours: %d cells from %d files; kit: %d cells from %d files" % (len(ours), len(ours_files), len(kit), len(kit_files)),
    "pairs compared: %d; pairs XORed%s: %d" % (pairs, " (exhaustive)" if exhaustive else " after pruning", xored),
    "equal pairs: %d" % len(equal),
]
for o, k, src, orient, how in equal:
    lines.append("EQUAL %s = %s (%s) at %s, %s" % (o, k, src, orient, how))
lines.append("runtime: %.1f s (load+flatten %.1f s)" % (time.time() - T0, t_load))
text = "\n".join(lines) + "\n"
sys.stdout.write(text)
if report:
    with open(report, "w") as fh:
        fh.write(text)
sys.exit(1 if equal else 0)
