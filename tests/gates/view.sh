#!/bin/bash
# Gate cases of the view checks, each just past its limit (must fail) and just inside
# (must pass).  Prints
#     gate <gate-id> <case-id> must=<fail|pass> got=<fail|pass> <detail>
# Work folder build/gates/view/.  Needs the built views (make).
#   arc.delay     scripts/arccheck.tcl: inv_1's cell_rise (cell_fall) table set to the
#                 re-simulated delay x 1.105 / 0.895 fails, x 1.095 / 0.905 passes (10 %)
#   libcmp.number scripts/libcmp.tcl: one Liberty number x 1.00105 / 0.99895 fails,
#                 x 1.00095 / 0.99905 passes (0.1 %); one word changed fails
#   lef.pin       scripts/lefcheck.tcl: a PORT RECT of nand2_1's Y grown by 1 dbu
#                 (0.001 um) on any side fails; as written, and shrunk by 1 dbu, passes;
#                 a layout port without its PIN fails
#   sta.read      scripts/staread.sh: a Liberty with one timing group related to a pin that
#                 does not exist (OpenSTA warns) fails
#   kitxor.equal  scripts/kitxor.py: a cell equal to a reference cell fails; the same
#                 cell with one met1 shape 5 nm (one grid step) wider passes
set -u
. "$(dirname "$0")/../../scripts/lib.sh"   # TOP_DIR, magic_run, lvs_run, ...
W=$TOP_DIR/build/gates/view; rm -rf $W; mkdir -p $W
T=$TOP_DIR/build/thickhop
line() { printf 'gate %s %s must=%s got=%s %s\n' "$1" "$2" "$3" "$4" "$5"; }
LIB=$T/lib/thickhop__tt_025C_3v30.lib
for f in $LIB $T/thickhop.lef $T/pex/thickhop__inv_1.pex.spice $T/thickhop__inv_1.gds $T/thickhop__nand2_1.mag; do
    [ -f $f ] || { echo "view gates: $f is not built (run make)" >&2; exit 2; }
done

# ---- arc re-simulation, 10 %: first the re-simulated delays of inv_1's arc, then a
# Liberty whose table is that delay times a factor everywhere (so the interpolation is it)
mkdir -p $W/arc
tclsh $TOP_DIR/scripts/arccheck.tcl $LIB tt_025C_3v30 $T/pex $W/arc/base inv_1 >$W/arc/base.txt 2>&1
read -r sr sf < <(sed -n 's/.*rise sim \([0-9.e-]*\) .*fall sim \([0-9.e-]*\) .*/\1 \2/p' $W/arc/base.txt)
[ -n "${sr:-}" ] || { echo "view gates: arccheck gave no re-simulation: $(head -c 200 $W/arc/base.txt)" >&2; exit 2; }
settable() { # lib cell table value -> lib with that cell's first <table> all equal to value
    python3 - "$@" <<'PY'
import re, sys
lib, cell, table, value, out = sys.argv[1:6]
t = open(lib).read()
i = t.index("  cell (thickhop__%s) {" % cell)
j = t.index("%s (" % table, i)
k = t.index("values (", j); e = t.index(");", k)
body = re.sub(r"-?[0-9.]+(e-?[0-9]+)?", value, t[k + 8:e])
open(out, "w").write(t[:k + 8] + body + t[e:])
PY
}
for c in rise:cell_rise:1.105:fail rise:cell_rise:0.895:fail rise:cell_rise:1.095:pass rise:cell_rise:0.905:pass \
         fall:cell_fall:1.105:fail fall:cell_fall:0.895:fail fall:cell_fall:1.095:pass fall:cell_fall:0.905:pass; do
    IFS=: read -r e tab f must <<<"$c"
    ( s=$([ $e = rise ] && echo $sr || echo $sf); v=$(awk -v s=$s -v f=$f 'BEGIN {printf "%.7g", s * f}')
      settable $LIB inv_1 $tab $v $W/arc/$e$f.lib
      r=$(tclsh $TOP_DIR/scripts/arccheck.tcl $W/arc/$e$f.lib tt_025C_3v30 $T/pex $W/arc/$e$f inv_1 2>&1)
      line arc.delay $e$f $must $([ $? = 0 ] && [[ "$r" == *" pass" ]] && echo pass || echo fail) \
           "$tab = $v ns: $(echo "$r" | grep -o "$e sim [^)]*)")" >$W/arc/$e$f.out ) &
done
wait
cat $W/arc/*.out

# ---- Liberty against the committed copy, 0.1 %: nand2_1's first cell_rise number
mkdir -p $W/libcmp
num=$(python3 - $LIB <<'PY'
import sys
t = open(sys.argv[1]).read()
i = t.index("  cell (thickhop__nand2_1) {"); k = t.index("values (", t.index("cell_rise (", i))
print(t[k + 8:].split('"')[1].split(",")[0].strip())
PY
)
for c in 1.00105:fail 0.99895:fail 1.00095:pass 0.99905:pass; do
    f=${c%:*}; must=${c#*:}
    v=$(awk -v s=$num -v f=$f 'BEGIN {printf "%.9g", s * f}')
    python3 - $LIB $W/libcmp/x$f.lib "$num" "$v" <<'PY'
import sys
lib, out, old, new = sys.argv[1:5]
t = open(lib).read()
i = t.index("  cell (thickhop__nand2_1) {"); k = t.index("values (", t.index("cell_rise (", i))
j = t.index(old, k)
open(out, "w").write(t[:j] + new + t[j + len(old):])
PY
    r=$(tclsh $TOP_DIR/scripts/libcmp.tcl $W/libcmp/x$f.lib $LIB)
    line libcmp.number x$f $must $([ "$r" = same ] && echo pass || echo fail) "$num -> $v: $r"
done
sed '0,/function : "A";/s//function : "!A";/' $LIB >$W/libcmp/word.lib
r=$(tclsh $TOP_DIR/scripts/libcmp.tcl $W/libcmp/word.lib $LIB)
line libcmp.number word $(cmp -s $W/libcmp/word.lib $LIB && echo could-not-plant || echo fail) $([ "$r" = same ] && echo pass || echo fail) "the first function A -> !A: $r"
r=$(tclsh $TOP_DIR/scripts/libcmp.tcl $LIB $LIB)
line libcmp.number same pass $([ "$r" = same ] && echo pass || echo fail) "$r"

# ---- LEF pin on its shape, to 1 dbu: nand2_1's macro alone, a PORT RECT of Y
mkdir -p $W/lef
awk '/^MACRO thickhop__nand2_1$/ {m = 1} m {print} m && /^END thickhop__nand2_1$/ {m = 0}' $T/thickhop.lef >$W/lef/macro.txt
{ sed -n '1,/^SITE /{/^SITE /!p}' $T/thickhop.lef; cat $W/lef/macro.txt; echo "END LIBRARY"; } >$W/lef/base.lef
for c in exact:0:0:0:0:pass shrink1dbu:1:1:-1:-1:pass grow1dbu-left:-1:0:0:0:fail grow1dbu-right:0:0:1:0:fail \
         grow1dbu-bottom:0:-1:0:0:fail grow1dbu-top:0:0:0:1:fail; do
    IFS=: read -r name a b cc dd must <<<"$c"; d=$W/lef/$name; mkdir -p $d
    # the PORT RECT of Y that reaches furthest to the side grown (its edge there is the
    # net's edge), the first one for the cases that grow no side
    python3 - $W/lef/base.lef $d/x.lef $a $b $cc $dd >$d/rect.txt <<'PY'
import sys
src, out, a, b, c, d = sys.argv[1], sys.argv[2], *map(int, sys.argv[3:7])
lines = open(src).read().split("\n")
pin = False; rects = []
for i, l in enumerate(lines):
    t = l.split()
    if t[:2] == ["PIN", "Y"]: pin = True
    elif t[:2] == ["END", "Y"]: pin = False
    elif pin and t[:1] == ["RECT"]: rects.append((i, [float(x) for x in t[1:5]]))
key = {(-1, 0, 0, 0): lambda r: -r[0], (0, 0, 1, 0): lambda r: r[2], (0, -1, 0, 0): lambda r: -r[1], (0, 0, 0, 1): lambda r: r[3]}
i, r = max(rects, key=lambda t: key[(a, b, c, d)](t[1])) if (a, b, c, d) in key else rects[0]
r = [r[0] + a / 1000, r[1] + b / 1000, r[2] + c / 1000, r[3] + d / 1000]
lines[i] = lines[i][:len(lines[i]) - len(lines[i].lstrip())] + "RECT %.3f %.3f %.3f %.3f ;" % tuple(r)
open(out, "w").write("\n".join(lines))
print(lines[i].strip())
PY
    ( TH_LEF=$d/x.lef TH_DIR=$T TH_WORK=$d magic_run $TOP_DIR/scripts/lefcheck.tcl >$d/magic.log 2>&1; rc=$?
      got=$([ $rc = 0 ] && grep -q '^thickhop__nand2_1 ok$' $d/lefcheck.txt && echo pass || echo fail); [ -s $d/rect.txt ] || got=not-planted
      line lef.pin $name $must $got \
           "$(sed 's/^ *//' $d/rect.txt): $(cut -c1-80 $d/lefcheck.txt 2>/dev/null)" >$d/out ) &
done
wait
for n in exact shrink1dbu grow1dbu-left grow1dbu-right grow1dbu-bottom grow1dbu-top; do cat $W/lef/$n/out; done
# ... and a port of the layout (A) that the LEF does not have
d=$W/lef/pin-missing; mkdir -p $d
awk '/^  PIN A$/ {skip = 1} !skip {print} skip && /^  END A$/ {skip = 0}' $W/lef/base.lef >$d/x.lef
TH_LEF=$d/x.lef TH_DIR=$T TH_WORK=$d magic_run $TOP_DIR/scripts/lefcheck.tcl >$d/magic.log 2>&1; rc=$?
got=$([ $rc = 0 ] && grep -q '^thickhop__nand2_1 ok$' $d/lefcheck.txt && echo pass || echo fail); cmp -s $d/x.lef $W/lef/base.lef && got=not-planted
line lef.pin pin-missing fail $got "PIN A removed: $(cut -c1-70 $d/lefcheck.txt 2>/dev/null)"

# ---- OpenSTA reads the Liberty with no error or warning
mkdir -p $W/sta
# the first timing group related to a pin the cell does not have (OpenSTA: "port Q not found")
sed '0,/related_pin : "A";/s//related_pin : "Q";/' $LIB >$W/sta/warn.lib
for c in clean:$LIB:pass warning:$W/sta/warn.lib:fail; do
    IFS=: read -r name f must <<<"$c"
    r=$($TOP_DIR/scripts/staread.sh $f $W/sta/$name.log)
    line sta.read $name $must $([ "$r" = ok ] && echo pass || echo fail) "$r: $(grep -im1 'warning\|error' $W/sta/$name.log | cut -c1-60)"
done

# ---- no cell equal to a kit cell: our inv_1 as the reference, planted as is and with
# one met1 shape one grid step (5 nm) wider
mkdir -p $W/kitxor
cat >$W/kitxor/plant.py <<'PY'
import klayout.db as db
src = db.Layout(); src.read(own)
for name, grow in (("reference__inv_1", 0), ("thickhop__copy", 0), ("thickhop__step", 5)):
    out = db.Layout(); out.dbu = src.dbu
    top = out.create_cell(name)
    top.copy_tree(src.top_cell()); top.flatten(True)
    if grow:
        li = out.layer(68, 20)
        shapes = sorted(top.shapes(li).each(), key=lambda s: (s.bbox().left, s.bbox().bottom))
        s = shapes[0]; b = s.bbox()
        top.shapes(li).insert(db.Box(b.right, b.bottom, b.right + grow, b.top))
    out.write("%s/%s.gds" % (d, name))
PY
klayout -b -r $W/kitxor/plant.py -rd own=$T/thickhop__inv_1.gds -rd d=$W/kitxor >$W/kitxor/plant.log 2>&1
klayout -b -r $TOP_DIR/scripts/kitxor.py -rd ours="$W/kitxor/thickhop__copy.gds $W/kitxor/thickhop__step.gds" \
    -rd kit="$W/kitxor/reference__inv_1.gds" -rd report=$W/kitxor/report.txt >$W/kitxor/log 2>&1
for c in copy:fail step:pass; do
    n=${c%:*}; must=${c#*:}
    e=$(grep -c "^EQUAL thickhop__$n = " $W/kitxor/report.txt 2>/dev/null)
    [ -f $W/kitxor/thickhop__$n.gds ] || e=missing
    line kitxor.equal $([ $n = copy ] && echo copy || echo one-step-off) $must $([ "$e" = 0 ] && echo pass || echo fail) "thickhop__$n: $e EQUAL line(s)"
done
# ---- the committed views: LEF and Verilog byte for byte (as the Makefile's rules compare)
mkdir -p $W/current
for v in lef:$T/thickhop.lef:$TOP_DIR/lib/thickhop.lef verilog:$T/thickhop.v:$TOP_DIR/lib/thickhop.v; do
    IFS=: read -r name new old <<<"$v"
    # one character of the regenerated view changed (the first digit after the header)
    awk '!done && NR > 5 && match($0, /[0-9]/) { $0 = substr($0, 1, RSTART - 1) (substr($0, RSTART, 1) == "1" ? "2" : "1") substr($0, RSTART + 1); done = 1 } {print}' $new >$W/current/$name
    cmp -s $new $W/current/$name && { echo "view gates: could not change $new" >&2; exit 2; }
    line views.current $name.one-char fail $(cmp -s $W/current/$name $old && echo pass || echo fail) "one digit of the regenerated $name changed"
    line views.current $name.same pass $(cmp -s $new $old && echo pass || echo fail) "regenerated $name against lib/"
done

# ---- no release while UNMET.md holds a row (make release; the row count the Makefile uses)
mkdir -p $W/release
awk '!/^\|/ || /^\|[- |]*$/ || /^\| figure /' $TOP_DIR/UNMET.md >$W/release/none.md
{ cat $W/release/none.md; echo "| x figure | <= 1 | 2 | 15 |"; } >$W/release/one.md
make -s -C $TOP_DIR --no-print-directory release UNMET=$W/release/one.md >$W/release/one.log 2>&1; rc=$?
line release.unmet one-row fail $([ $rc != 0 ] && grep -q 'release refused' $W/release/one.log && echo fail || echo pass) "$(head -c 70 $W/release/one.log)"
n0=$(make -s -C $TOP_DIR --no-print-directory unmet-count UNMET=$W/release/none.md 2>&1)
line release.unmet no-row pass $([ "$n0" = 0 ] && echo pass || echo fail) "rows counted in a copy without rows: $n0 (the release would go on)"
exit 0
