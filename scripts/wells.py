# KLayout batch: the n-well of each cell from its GDS, measured apart from Magic.
#   klayout -b -r scripts/wells.py -rd gds="a.gds b.gds ..." -rd out=OUT.txt
# Each GDS holds one cell named by the file stem (or its single top cell).  The nwell
# drawing layer (64/20) of the flattened cell is merged; every merged polygon is one
# well, its area and perimeter in um.  OUT: per GDS a line "cell <name> <n>", then n lines
# "well <area_um2> <perimeter_um>" (largest first).  scripts/wellcheck.tcl compares them
# with the diodes scripts/pex.tcl wrote into each cell's netlist.
import os
import pya

gds = gds.split()  # noqa: F821  (set by -rd)
out = out  # noqa: F821

lines = []
for path in gds:
    ly = pya.Layout()
    ly.read(path)
    name = os.path.splitext(os.path.basename(path))[0]
    top = ly.cell(name) if ly.cell(name) is not None else ly.top_cell()
    wells = []
    li = ly.find_layer(64, 20)
    if li is not None:
        r = pya.Region(top.begin_shapes_rec(li))
        r.merge()
        dbu = ly.dbu
        for p in r.each():
            wells.append((p.area() * dbu * dbu, p.perimeter() * dbu))
    wells.sort(reverse=True)
    lines.append("cell %s %d" % (top.name, len(wells)))
    lines += ["well %.6f %.6f" % w for w in wells]
with open(out, "w") as f:
    f.write("\n".join(lines) + "\n")
