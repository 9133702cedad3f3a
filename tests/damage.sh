#!/bin/bash
# Planted faults: each damaged copy must be caught, or this test fails.
# Writes build/damage/summary.txt (fault, check that caught it, result).
set -u
. "$(dirname "$0")/../scripts/lib.sh"
D=$TOP_DIR/build/damage; rm -rf $D; mkdir -p $D
sum=$D/summary.txt; : >$sum
row() { printf '%-44s %-40s %s\n' "$1" "$2" "$3" >>$sum; }

# 1. spacing below rule, both templates: Magic and KLayout must both report it
for t in src thick; do
    d=$(copylib $t $D/spacing_$t); top=$(prefix_of $t)nand2_1
    TH_DIR=$d TH_TOP=$top TH_FAULT=spacing magic_run $TOP_DIR/tests/cases/damage.tcl >$d/damage.log 2>&1
    $TOP_DIR/scripts/check_cell.sh $t nand2_1 $d >/dev/null
    m=$(field magic $d/chk/$top.result); k=$(field klayout $d/chk/$top.result)
    if [ "$m" != 0 ] && [ "$m" != ERR ] && [ "$k" != 0 ] && [ "$k" != ERR ]; then
        row "met1 spacing 0.10 um ($t nand2_1)" "Magic drc=$m, KLayout=$k" caught
    else row "met1 spacing 0.10 um ($t nand2_1)" "Magic drc=$m, KLayout=$k" FAIL; fi
done

# 2. the only contact of a node removed: LVS must fail
for t in src thick; do
    d=$(copylib $t $D/contact_$t); top=$(prefix_of $t)nand2_1
    TH_DIR=$d TH_TOP=$top TH_FAULT=contact magic_run $TOP_DIR/tests/cases/damage.tcl >$d/damage.log 2>&1
    $TOP_DIR/scripts/check_cell.sh $t nand2_1 $d >/dev/null
    l=$(field lvs $d/chk/$top.result)
    [ "$l" = FAIL ] && row "gate contact of A removed ($t nand2_1)" "LVS: no unique match" caught \
                    || row "gate contact of A removed ($t nand2_1)" "LVS=$l" FAIL
done

# 3. thick gate at L = 0.15 um: refused by the retargeter ...
d=$D/refuse; mkdir -p $d
if TH_CELL=$TOP_DIR/tests/cases/bad_thick_l.tcl TH_TEMPLATE=thick TH_OUT=$d magic_run $TOP_DIR/scripts/build.tcl >$d/log 2>&1; then
    row "thick gate L=0.15 um (retarget)" "built without complaint" FAIL
elif grep -q "cell 'nand2_1': device MN0: .* L = 0.150 um is below" $d/log && [ -z "$(ls $d/*.mag $d/*.gds $d/*.cdl 2>/dev/null | grep thickhop__)" ]; then
    row "thick gate L=0.15 um (retarget)" "refused: $(grep -o 'device MN0.*minimum' $d/log | head -1 | cut -c1-30)..." caught
else row "thick gate L=0.15 um (retarget)" "wrong error or views left" FAIL; fi
# ... and, drawn anyway, caught by DRC or LVS
d=$(copylib thick $D/short_l); top=thickhop__nand2_1
TH_CELL=$TOP_DIR/tests/cases/bad_thick_l.tcl TH_TEMPLATE=thick TH_OUT=$d TH_FORCE=1 magic_run $TOP_DIR/scripts/build.tcl >$d/build.log 2>&1
$TOP_DIR/scripts/check_cell.sh thick nand2_1 $d >/dev/null
m=$(field magic $d/chk/$top.result); k=$(field klayout $d/chk/$top.result); l=$(field lvs $d/chk/$top.result)
if [ -f $d/$top.mag ] && { [ "$m" != 0 ] || [ "$l" = FAIL ]; }; then
    row "thick gate L=0.15 um (forced layout)" "Magic drc=$m KLayout=$k LVS=$l" caught
else row "thick gate L=0.15 um (forced layout)" "Magic drc=$m KLayout=$k LVS=$l" FAIL; fi

# 4. a signal pin moved off the track grid, and two pins swapped in order: the pin check
d=$(copylib thick $D/pins); top=thickhop__nand2_1
awk '/^rlabel locali .* Y$/ {$3+=24; $5+=24} {print}' $d/$top.mag >$d/x && mv $d/x $d/$top.mag
r=$(tclsh $TOP_DIR/scripts/pincheck.tcl thick $d/$top.mag $TOP_DIR/cells/nand2_1.cdl | tail -1)
[ "$r" != ok ] && row "pin Y moved 0.12 um off its track (thick)" "pin check: ${r:0:34}" caught || row "pin Y moved 0.12 um off its track (thick)" "pin check: $r" FAIL
sed 's/^\(\.SUBCKT \S*\) A B /\1 B A /' $TOP_DIR/cells/nand2_1.cdl >$d/order.cdl
r=$(tclsh $TOP_DIR/scripts/pincheck.tcl thick $TOP_DIR/build/thickhop/$top.mag $d/order.cdl | tail -1)
[ "$r" != ok ] && row "pin order A,B swapped (thick)" "pin check: ${r:0:34}" caught || row "pin order A,B swapped (thick)" "pin check: $r" FAIL

# 5. a mapped CDL that lost a device: device count (and LVS)
d=$(copylib thick $D/count)
grep -v '^XMN1' $TOP_DIR/build/thickhop/$top.cdl >$d/short.cdl
$TOP_DIR/scripts/check_cell.sh thick nand2_1 $d $d/short.cdl >/dev/null
n=$(field devices $d/chk/$top.result)
[ "$n" = 3/4 ] && row "mapped CDL lost a device (thick nand2_1)" "device count $n, LVS=$(field lvs $d/chk/$top.result)" caught \
               || row "mapped CDL lost a device" "device count $n" FAIL

# 5b. a stacked cell's mapped CDL (nand2_1, every n device two in series, make stacks) that
#     lost the second half of a pair: device count (one short of source + pairs) and LVS
s=$TOP_DIR/build/thickhop/stack/nand2_1.n; d=$D/count_stack; mkdir -p $d
[ -f $s/$top.cdl ] || $TOP_DIR/scripts/stack_check.sh nand2_1 n 2000 >/dev/null 2>&1
cp -r $s/*.mag $s/gen_* $d/ 2>/dev/null
grep -v '^XMN0S ' $s/$top.cdl >$d/short.cdl 2>/dev/null
$TOP_DIR/scripts/check_cell.sh thick nand2_1 $d $d/short.cdl >/dev/null 2>&1
n=$(field devices $d/chk/$top.result 2>/dev/null); l=$(field lvs $d/chk/$top.result 2>/dev/null)
[ "$n" = 5/6 ] && [ "$l" = FAIL ] && row "stacked CDL lost a half (nand2_1 stack n)" "device count $n, LVS=$l" caught \
                                  || row "stacked CDL lost a half (nand2_1 stack n)" "device count ${n:-none}, LVS=${l:-none}" FAIL

# 6. a VPWR rail cut at one cell's edge: the array's rail check
d=$(copylib thick $D/rail)
TH_DIR=$d TH_TOP=$top TH_FAULT=rail magic_run $TOP_DIR/tests/cases/damage.tcl >$d/damage.log 2>&1
TH_LIBDIR=$d $TOP_DIR/scripts/array.sh thick inv_1 nand2_1 nor2_1 >/dev/null
r=$(cat $d/chk/array.result)
case "$r" in *"VPWR=2"*FAIL) row "VPWR rail cut at nand2_1's edge (thick)" "rails: row has 2 VPWR nets" caught ;;
             *) row "VPWR rail cut at nand2_1's edge (thick)" "array: ${r:0:60}" FAIL ;; esac

# 7. logic faults drawn into the layout: LVS and the function check must both fail
#    The damaged sources are derived from the cells' own by sed, so they follow every
#    change of the cell (a gate net swapped at the head of each column, or a node cut).
swap_gates() { sed -E "s/^(    \{)$1( +\{)/\1@@\2/; s/^(    \{)$2( +\{)/\1$1\2/; s/^(    \{)@@( +\{)/\1$2\2/" ; }
for f in mux2_1:mux2_1_swap_s_a0:"S and A0 swapped" incdec_1:incdec_1_swap_dn_a:"DN and A swapped" fa_1:fa_1_cut_carry:"carry node COB cut"; do
    c=${f%%:*}; rest=${f#*:}; case=${rest%%:*}; what=${rest#*:}
    d=$(copylib thick $D/$case); top=thickhop__$c
    case $case in
        mux2_1_swap_s_a0)   swap_gates S A0 <$TOP_DIR/cells/$c.tcl >$d/$case.tcl ;;
        incdec_1_swap_dn_a) swap_gates A DN <$TOP_DIR/cells/$c.tcl >$d/$case.tcl ;;
        fa_1_cut_carry)     sed 's/{p MP2 y2 COB /{p MP2 y2 COBcut /' $TOP_DIR/cells/$c.tcl >$d/$case.tcl ;;
    esac
    if cmp -s $TOP_DIR/cells/$c.tcl $d/$case.tcl; then row "$what ($c, thick)" "the fault could not be planted" FAIL; continue; fi
    TH_CELL=$d/$case.tcl TH_TEMPLATE=thick TH_OUT=$d TH_FORCE=1 magic_run $TOP_DIR/scripts/build.tcl >$d/build.log 2>&1
    $TOP_DIR/scripts/check_cell.sh thick $c $d >/dev/null
    l=$(field lvs $d/chk/$top.result); fn=$(field func $d/chk/$top.result)
    if [ -f $d/$top.mag ] && [ "$l" = FAIL ] && [[ "$fn" = *tt:FAIL* ]] && [[ "$fn" = *ss:FAIL* ]]; then
        row "$what ($c, thick)" "LVS=$l, function $fn" caught
    else row "$what ($c, thick)" "LVS=$l, function $fn" FAIL; fi
done

# 7b. lsup_1 whose output stage is supplied from LVPWR: X stops short of full swing, and
#     the level-shifter benches (swing check) must fail on its extraction
d=$(copylib thick $D/lsup_swing); top=thickhop__lsup_1
# the damaged source is derived from the cell's own, so it follows every resize
sed 's/{p MPO X VPWR /{p MPO X LVPWR /' $TOP_DIR/cells/lsup_1.tcl >$d/lsup_1_out_lvpwr.tcl
if cmp -s $TOP_DIR/cells/lsup_1.tcl $d/lsup_1_out_lvpwr.tcl; then row "lsup_1 output stage on LVPWR" "the fault could not be planted (MPO not found)" FAIL; fi
TH_CELL=$d/lsup_1_out_lvpwr.tcl TH_TEMPLATE=thick TH_OUT=$d TH_FORCE=1 magic_run $TOP_DIR/scripts/build.tcl >$d/build.log 2>&1
TH_DIR=$d TH_TOP=$top TH_WORK=$d/pex magic_run $TOP_DIR/scripts/pex.tcl >$d/pex.log 2>&1
if [ ! -f $d/pex/$top.pex.spice ]; then row "lsup_1 output stage on LVPWR" "not built" FAIL
elif tclsh $TOP_DIR/scripts/lsup_bench.tcl $d/pex/$top.pex.spice $d/bench $d/bench.txt >$d/bench.log 2>&1; then
    row "lsup_1 output stage on LVPWR" "benches passed it" FAIL
elif tail -1 $d/bench.log | grep -q 'swing check failed'; then
    row "lsup_1 output stage on LVPWR" "swing: $(tail -1 $d/bench.log | grep -o 'X [0-9.]* V after rise' | head -1)" caught
else row "lsup_1 output stage on LVPWR" "failed, but not by the swing check" FAIL; fi

# 8. bad input stops with a clear error naming the cell, and leaves no view
for c in bad_malformed:"malformed" bad_kind:"unknown kind 'x'" bad_row:"too wide for the row" bad_island:"n-well island"; do
    f=${c%%:*}; want=${c#*:}; d=$D/$f; mkdir -p $d
    for t in src thick; do
        if TH_CELL=$TOP_DIR/tests/cases/$f.tcl TH_TEMPLATE=$t TH_OUT=$d magic_run $TOP_DIR/scripts/build.tcl >$d/$t.log 2>&1; then
            row "bad input $f ($t)" "accepted" FAIL
        elif grep -q "$want" $d/$t.log && grep -q "inv_1\|$f" $d/$t.log && [ -z "$(ls $d/*.mag $d/*.gds $d/*.cdl 2>/dev/null | grep __inv_1)" ]; then
            row "bad input $f ($t)" "stopped: $want" caught
        else row "bad input $f ($t)" "no clear error, or views left" FAIL; fi
    done
done
# 9. views: a LEF pin moved off its shape (lefcheck), a Liberty delay halved (arc re-simulation)
$TOP_DIR/tests/damage_lef.sh >>$sum
d=$D/libdelay; mkdir -p $d; lib=$TOP_DIR/build/thickhop/lib/thickhop__tt_025C_3v30.lib
# every value of nand2_1's first cell_rise table halved
awk '/^  cell \(thickhop__nand2_1\)/ {c = 1} /^  cell \(/ && !/nand2_1/ {c = 0}
     c && !done && /cell_rise \(/ {t = 1}
     t && /values|^ *"/ { line = $0; out = "";
         while (match(line, /-?[0-9]+\.?[0-9]*(e-?[0-9]+)?/)) {
             out = out substr(line, 1, RSTART - 1) sprintf("%.5g", substr(line, RSTART, RLENGTH) / 2); line = substr(line, RSTART + RLENGTH) }
         $0 = out line }
     t && /\);/ {t = 0; done = 1}
     {print}' $lib >$d/halved.lib
if cmp -s $lib $d/halved.lib; then row "Liberty delay halved (nand2_1 cell_rise)" "no table changed" FAIL
elif ! tclsh $TOP_DIR/scripts/arccheck.tcl $lib tt_025C_3v30 $TOP_DIR/build/thickhop/pex $d/good nand2_1 >$d/good.txt 2>&1; then
    row "Liberty delay halved (nand2_1 cell_rise)" "undamaged Liberty fails: $(head -c 40 $d/good.txt)" FAIL
elif tclsh $TOP_DIR/scripts/arccheck.tcl $d/halved.lib tt_025C_3v30 $TOP_DIR/build/thickhop/pex $d/bad nand2_1 >$d/bad.txt 2>&1; then
    row "Liberty delay halved (nand2_1 cell_rise)" "arc check passed it" FAIL
else row "Liberty delay halved (nand2_1 cell_rise)" "arc re-sim: $(grep -o 'rise sim [^)]*)' $d/bad.txt | sed 's/ table / vs /')" caught; fi
# ... and the comparison with the committed copy (numbers within 0.1 %) sees it too
r=$(tclsh $TOP_DIR/scripts/libcmp.tcl $d/halved.lib $lib)
[ "$r" != same ] && row "Liberty delay halved, against committed copy" "libcmp: ${r:0:38}" caught \
                 || row "Liberty delay halved, against committed copy" "libcmp: same" FAIL
# the Verilog view's damaged copies (tests/verilog_check.sh plants and checks them)
$TOP_DIR/tests/verilog_check.sh >$D/verilog.log 2>&1
sed -n '/^== planted faults/,$p' $D/verilog.log | while read -r f chk res rest; do
    case "$res" in caught|FAIL) row "Verilog view: $f" "$chk check" $res ;; esac
done
# every planted Verilog fault reported (an early stop must not pass as fewer faults)
nv=$(grep -c '^Verilog view: ' $sum); [ "$nv" = 8 ] || row "Verilog view faults planted" "$nv of 8 rows" FAIL

# the blocks (issue 6): damaged netlists, models, schematics and a cut routed wire
(cd $TOP_DIR && bash tests/blocks_damage.sh) >$D/blocks.log 2>&1; brc=$?
grep -E ' (caught|MISSED)$' $D/blocks.log | while read -r line; do
    res=${line##* }; name=${line% *}; name=$(echo "$name" | sed 's/ *$//')
    row "block: $name" "tests/blocks_damage.sh" $([ "$res" = caught ] && echo caught || echo FAIL)
done
[ $brc = 0 ] || [ $brc = 1 ] || row "block damage campaign" "did not run (rc=$brc, see $D/blocks.log)" FAIL
nb=$(grep -c '^block: ' $sum); [ "$nb" = 9 ] || row "block faults planted" "$nb of 9 rows (see $D/blocks.log)" FAIL
# a kit cell planted among ours (built from our own inv_1, no kit cell copied): kitxor
n0=$(wc -l <$sum); $TOP_DIR/tests/damage_kitxor.sh >>$sum; krc=$?
[ $krc = 0 ] && [ $(wc -l <$sum) = $((n0 + 1)) ] || row "kit cell planted as ours" "damage_kitxor.sh exit $krc, $(( $(wc -l <$sum) - n0 )) row(s)" FAIL

# 10. leakage benches at ngspice's default gmin (1e-12 S): the gmin test must see the
#     states move when gmin drops 1000x; a deck stripped of its gmin option: the audit
d=$D/gmin; mkdir -p $d
if TH_GMIN=1e-12 tclsh $TOP_DIR/scripts/gmincheck.tcl measure $d/work >$d/measure.txt 2>&1; then
    row "leakage benches at the default gmin 1e-12 S" "gmin test passed them" FAIL
elif grep -q 'FAIL$' $d/measure.txt; then
    row "leakage benches at the default gmin 1e-12 S" "gmin test: $(tail -1 $d/measure.txt | grep -o 'worst move [0-9.]* %')" caught
else row "leakage benches at the default gmin 1e-12 S" "failed, but not on a state ($(tail -1 $d/measure.txt | cut -c1-40))" FAIL; fi
mkdir -p $d/decks; cp $TOP_DIR/build/thickhop/leak/work/inv_1.leak.spice $d/decks/good.spice
sed 's/ gmin=[^ ]*//' $d/decks/good.spice >$d/decks/nogmin.spice
if cmp -s $d/decks/good.spice $d/decks/nogmin.spice; then row "leakage deck without its gmin option" "could not be planted" FAIL
elif ! tclsh $TOP_DIR/scripts/gmincheck.tcl audit $d/decks >$d/audit.txt 2>&1 && grep -q 'nogmin.spice (gmin=default)' $d/audit.txt && ! grep -q 'good.spice' $d/audit.txt; then
    row "leakage deck without its gmin option" "audit: 1 of 2 decks without gmin" caught
else row "leakage deck without its gmin option" "audit: $(tail -1 $d/audit.txt | cut -c1-40)" FAIL; fi

# 12. the kitcompare report damaged: inv_1's rise and fall delays at 20 fF swapped, and
#     nand2_1's kit leakage at 125 C doubled; the independent re-simulation must object
d=$D/kitcross; mkdir -p $d; rep=$TOP_DIR/build/reports/kitcompare.txt
python3 - $rep $d <<'PY'
import re, sys
rep, d = sys.argv[1], sys.argv[2]
lines = open(rep).read().split("\n")
sw, db = list(lines), list(lines)
for i, l in enumerate(lines):
    p = l.split("|")
    if len(p) == 8 and p[0].strip() == "inv_1":       # second table: d5r d5f d20r d20f ...
        p[3], p[4] = " " + p[4].strip().ljust(len(p[3]) - 1), " " + p[3].strip().ljust(len(p[4]) - 1)
        sw[i] = "|".join(p)
    m = re.match(r"^(nand2_1\s.*\|\s+\S+\s+)(\S+)(\s+\S+\s*)$", l)   # first table: kit leak125
    if m and l.count("|") == 2:
        db[i] = m.group(1) + "%.0f" % (2 * float(m.group(2))) + m.group(3)
open(d + "/swapped.txt", "w").write("\n".join(sw))
open(d + "/doubled.txt", "w").write("\n".join(db))
PY
for c in swapped:"inv_1 delay rise/fall at 20 fF swapped" doubled:"nand2_1 kit leakage at 125 C doubled"; do
    f=${c%%:*}; what=${c#*:}
    if cmp -s $rep $d/$f.txt; then row "kitcompare report: $what" "could not be planted" FAIL; continue; fi
    if python3 $TOP_DIR/tests/kitcross.py $d/$f.txt >$d/$f.log 2>&1; then row "kitcompare report: $what" "kitcross passed it" FAIL
    else row "kitcompare report: $what" "kitcross: $(grep -c '%.*FAIL$' $d/$f.log) figure(s) disagree" caught; fi
done

# 13. a release while UNMET.md holds a row: refused (the row count is checked on copies
#     with no row and with one)
d=$D/release; mkdir -p $d
awk '!/^\|/ || /^\|[- |]*$/ || /^\| figure /' $TOP_DIR/UNMET.md >$d/none.md
{ cat $d/none.md; echo "| x figure | <= 1 | 2 | 13 |"; } >$d/one.md
n0=$(make -s -C $TOP_DIR --no-print-directory unmet-count UNMET=$d/none.md); n1=$(make -s -C $TOP_DIR --no-print-directory unmet-count UNMET=$d/one.md)
if [ "$n0" != 0 ] || [ "$n1" != 1 ]; then row "release with a row in UNMET.md" "row count $n0 / $n1, not 0 / 1" FAIL
elif make -s -C $TOP_DIR --no-print-directory release UNMET=$d/one.md >$d/release.log 2>&1; then row "release with a row in UNMET.md" "release ran" FAIL
elif grep -q 'release refused' $d/release.log; then row "release with a row in UNMET.md" "refused (rows counted 0 / 1)" caught
else row "release with a row in UNMET.md" "failed, not refused: $(head -c 40 $d/release.log)" FAIL; fi

# 11. UNMET.md out of date against kitcompare: a missed target's row removed, and a
#     row's ratio 10 % off
d=$D/unmet; mkdir -p $d; rows=$TOP_DIR/build/kitcompare/unmet_rows.md
if [ ! -s $rows ]; then row "UNMET.md row removed / ratio off" "no kitcompare rows to plant on" FAIL
else
    awk '!done && /^\|.*\(kitcompare\)/ {done = 1; next} {print}' $TOP_DIR/UNMET.md >$d/removed.md
    tclsh $TOP_DIR/scripts/kitcompare.tcl check $rows $d/removed.md >$d/removed.txt 2>&1 \
        && row "UNMET.md: a missed target's row removed" "check passed it" FAIL \
        || row "UNMET.md: a missed target's row removed" "check: $(cut -c1-40 $d/removed.txt)" caught
    awk -F'|' '!done && /\(kitcompare\)/ && $4 ~ /^ [0-9.]+ / {split($4, m, " "); sub(m[1], sprintf("%.3g", m[1] * 1.1), $4); done = 1} {print}' OFS='|' $TOP_DIR/UNMET.md >$d/ratio.md
    if cmp -s $TOP_DIR/UNMET.md $d/ratio.md; then row "UNMET.md: a ratio 10 % off" "could not be planted" FAIL
    else tclsh $TOP_DIR/scripts/kitcompare.tcl check $rows $d/ratio.md >$d/ratio.txt 2>&1 \
        && row "UNMET.md: a ratio 10 % off" "check passed it" FAIL \
        || row "UNMET.md: a ratio 10 % off" "check: $(cut -c1-40 $d/ratio.txt)" caught; fi
fi

# 14. the independent audit (issue 14): a Liberty table x2, rise and fall tables swapped,
#     a timing_sense flipped, setup and hold exchanged, cell_leakage_power set to the
#     largest state, an energy table swapped; in the reports a leakage sum x2, the chosen
#     sizing's 20 fF delay halved, its FO4 delay and its 125 C leakage x2, lsup_1's delays
#     swapped, an energy x2, a lowest LVPWR 25 mV low.  Each damaged copy is judged
#     against the audit's last measurements (tests/audit/run.sh)
d=$D/audit; mkdir -p $d
(cd $TOP_DIR && tests/audit/run.sh plant) >$d/plant.txt 2>&1
# libaudit: "NAME TARGET | CAUGHT BY"; figaudit: "plant NAME  REPORT: KEY  caught"
n0=$(grep -cE '^[a-z0-9_]+ .* \| ' $d/plant.txt)
grep -E '^[a-z0-9_]+ .* \| ' $d/plant.txt | while read -r name rest; do
    by=${rest#*| }
    if [[ "$rest" == *"NOT CAUGHT"* ]]; then row "Liberty: $name" "libaudit: ${by:0:38}" FAIL
    else row "Liberty: $name" "libaudit: ${by:0:38}" caught; fi
done
grep -E '^plant ' $d/plant.txt | while read -r _ line; do
    res=caught; [[ "$line" == *"NOT CAUGHT"* || "$line" == *"NOT PLANTED"* ]] && res=FAIL
    name=$(echo "$line" | sed -E 's/ {2,}.*//'); row "report: $name" "figaudit" $res
done
[ "$n0" = 6 ] || row "Liberty faults planted" "$n0 of 6 rows in $d/plant.txt" FAIL
[ "$(grep -c '^plant ' $d/plant.txt)" = 9 ] || row "report faults planted" "$(grep -c '^plant ' $d/plant.txt) of 9 rows in $d/plant.txt" FAIL

# 15. cells of different gate length (issue 31): inv_1 at the longest L the template offers,
#     its thick-oxide marking (HVI) stopping 0.2 um short of its right edge, abutted with
#     inv_1 at the shortest L both ways: the abutment rows' check (scripts/labut.sh; the
#     two variants built afresh and checked undamaged first, which must pass)
d=$D/labut; mkdir -p $d
ls=$(tclsh <(echo "puts [lsort -integer [dict get [source $TOP_DIR/templates/thick.tcl] lchoices]]"))
lo=L${ls%% *}; hi=L${ls##* }
LABUT_ONLY="$lo $hi" LABUT_FLIP=0 $TOP_DIR/scripts/labut.sh $d/rows >$d/good.txt 2>&1
cp $d/rows.result $d/good.result 2>/dev/null
TH_DIR=$d/rows/$hi TH_TOP=thickhop__inv_1 TH_FAULT=hvi TH_HVI_CUT="right 200" magic_run $TOP_DIR/tests/cases/damage.tcl >$d/damage.log 2>&1
LABUT_REUSE=1 LABUT_ONLY="$lo $hi" LABUT_FLIP=0 $TOP_DIR/scripts/labut.sh $d/rows >/dev/null 2>&1
k=$(field klayout $d/rows.result)
if ! grep -q ' pass$' $d/good.result 2>/dev/null; then row "HVI 0.2 um short of inv_1's edge (L mix)" "undamaged rows fail: $(cut -c1-40 $d/good.txt)" FAIL
elif ! grep -q '^string THICKHOP_HVI' $d/rows/$hi/thickhop__inv_1.mag || grep -q ' pass$' $d/rows.result; then
    row "HVI 0.2 um short of inv_1's edge (L mix)" "abutment rows passed it (KLayout=$k)" FAIL
elif [ -n "$k" ] && [ "$k" != 0 ] && [ "$k" != ERR ]; then
    row "HVI 0.2 um short of inv_1's edge (L mix)" "abutment rows: KLayout=$k, Magic=$(field magic $d/rows.result)" caught
else row "HVI 0.2 um short of inv_1's edge (L mix)" "failed, but not by DRC: $(cut -c1-60 $d/rows.result)" FAIL; fi

n=$(grep -c ' caught$' $sum); f=$(grep -c ' FAIL$' $sum)
echo "planted faults: $n caught, $f missed" >>$sum
cat $sum
[ $f = 0 ]
