#!/bin/bash
# Planted fault for scripts/kitxor.py, built from our own cell only (no kit cell is copied):
# our thick inv_1 stands in as a reference cell (reference__inv_1, added to the kit set) and
# is planted twice among our cells, once as is (thickhop__fake_inv) and once mirrored,
# rotated and moved (thickhop__fake_inv_m45), next to two real cells. kitxor must report
# exactly those two planted cells EQUAL to the reference and exit non-zero; then "caught".
# Everything lives under build/damage_kitxor/ (git-ignored).
set -u
TOP_DIR=$(cd "$(dirname "$0")/.." && pwd)
"$TOP_DIR/.ci/kitcheck.sh" || exit 1   # no kit: one line "nokit: ..."
D=$TOP_DIR/build/damage_kitxor; rm -rf "$D"; mkdir -p "$D"
HD=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
HVL=${KITXOR_HVL:-$(cd "$TOP_DIR/.." && pwd)/shared/anchors/sky130_fd_sc_hvl/gds}
KIT=reference__inv_1
OWN=$TOP_DIR/build/thickhop/thickhop__inv_1.gds
fault="reference cell planted as ours (R0, M45+move)"
row() { printf '%-44s %-40s %s\n' "$fault" "$1" "$2"; }

cat >"$D/plant.py" <<'EOF'
import klayout.db as db
src = db.Layout(); src.read(own)
srctop = src.top_cell()
for name, code, dx, dy in ((kit, 0, 0, 0), ("thickhop__fake_inv", 0, 0, 0), ("thickhop__fake_inv_m45", 5, 3450, -1270)):
    out = db.Layout(); out.dbu = src.dbu
    kc = out.create_cell(name + "_dev")
    kc.copy_tree(srctop)
    top = out.create_cell(name)
    top.insert(db.CellInstArray(kc.cell_index(), db.Trans(code, False, dx, dy)))
    top.flatten(True)
    out.write("%s/%s.gds" % (d, name))
EOF
klayout -b -r "$D/plant.py" -rd own="$OWN" -rd kit=$KIT -rd d="$D" >"$D/plant.log" 2>&1
ours="$D/thickhop__fake_inv.gds $D/thickhop__fake_inv_m45.gds $TOP_DIR/build/thickhop/thickhop__nor2_1.gds $TOP_DIR/build/thickhop_src/thickhop_src__nand2_1.gds"
for f in $ours; do [ -f "$f" ] || { row "missing $(basename $f)" FAIL; exit 1; }; done
klayout -b -r "$TOP_DIR/scripts/kitxor.py" -rd ours="$ours" -rd kit="$D/$KIT.gds $HD $HVL" -rd report="$D/kitxor.txt" >"$D/kitxor.log" 2>&1
rc=$?
got=$(sed -n 's/^EQUAL \([^ ]*\) = \([^ ]*\) .*/\1=\2/p' "$D/kitxor.txt" 2>/dev/null | sort | tr '\n' ' ')
want="thickhop__fake_inv=$KIT thickhop__fake_inv_m45=$KIT "
n=$(grep -c '^EQUAL ' "$D/kitxor.txt" 2>/dev/null)
if [ $rc = 1 ] && [ "$got" = "$want" ]; then
    row "kitxor: $n equal, only the planted cells" caught; exit 0
else
    row "kitxor rc=$rc equal: ${got:-none}" FAIL; exit 1
fi
