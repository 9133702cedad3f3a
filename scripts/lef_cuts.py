# KLayout batch: add each cell's mcon cuts to its LEF macro as obstructions.
# klayout -b -r scripts/lef_cuts.py -rd lef_in=IN.lef -rd gds_dir=DIR -rd lef_out=OUT.lef
# Magic's `lef write` leaves cut layers out of a macro's OBS, so a detailed router does
# not see a cell's own mcon and may put its pin-access mcon 0.015 um from one (Magic
# mcon.2 on the first merged block).  Every mcon (GDS 67/44) of the flattened cell is
# listed as OBS LAYER mcon in the library LEF (Makefile: build/thickhop/thickhop.lef).
import os
import re
import pya

lef_in = lef_in  # noqa: F821  (set by -rd)
gds_dir = gds_dir  # noqa: F821
lef_out = lef_out  # noqa: F821

text = open(lef_in).read()
out = []
pos = 0
ncut = 0
for m in re.finditer(r'^MACRO (\S+)\n(.*?)^END \1\n', text, re.M | re.S):
    name, body = m.group(1), m.group(2)
    out.append(text[pos:m.start()])
    pos = m.end()
    gds = os.path.join(gds_dir, name + '.gds')
    rects = []
    if os.path.exists(gds):
        ly = pya.Layout()
        ly.read(gds)
        top = ly.cell(name)
        li = ly.find_layer(67, 44)
        if top is not None and li is not None:
            dbu = ly.dbu
            reg = pya.Region(top.begin_shapes_rec(li))
            for poly in reg.each():
                b = poly.bbox()
                rects.append((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    else:
        raise SystemExit('lef_cuts: no layout %s' % gds)
    ncut += len(rects)
    if rects:
        obs = '      LAYER mcon ;\n' + ''.join(
            '        RECT %.3f %.3f %.3f %.3f ;\n' % r for r in sorted(rects))
        if re.search(r'^  OBS\n', body, re.M):
            body = re.sub(r'^  OBS\n', '  OBS\n' + obs, body, count=1, flags=re.M)
        else:
            body += '  OBS\n' + obs + '  END\n'
    out.append('MACRO %s\n%sEND %s\n' % (name, body, name))
out.append(text[pos:])
open(lef_out, 'w').write(''.join(out))
print('lef_cuts: %d mcon obstructions written to %s' % (ncut, lef_out))
