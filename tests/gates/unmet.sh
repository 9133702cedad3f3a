#!/bin/bash
# Gate cases of the brief's derivation (issue 30, scripts/unmet.tcl on brief.tcl): an item
# is proven only by a passed result AND the evidence its check writes while it runs, on
# the current artefact.  Works on a copy of every file the brief names (build/gates/unmet/
# root, times kept), never on build/ itself.  Each case damages the copy, derives the rows
# again and looks for the item's row: got=fail when the item has a row (not proven).
#   unmet.result    a result removed (must=fail), present (must=pass)
#   unmet.evidence  a false "pass" planted for an item whose check did not run: the next
#                   release's flop (no check exists yet) and nand2_1's LVS with its netgen
#                   report gone; an evidence file older than the layout it judged
#                   (must=fail); the evidence as the run left it (must=pass)
#   unmet.verdict   a result ending in FAIL, a "pass" whose field says magic=1 (must=fail);
#                   as the run left it (must=pass)
#   unmet.figure    reports/ci.txt against 60 minutes on 2 cores: 3601 s, 3 cores, exit 1
#                   (must=fail); 3600 s, 2 cores, exit 0 (must=pass)
#   unmet.current   UNMET.md against the derived rows: a brief row removed, one added, one
#                   changed (must=fail); the same rows (must=pass)
#   unmet.brief     a brief with an unknown condition or a malformed item (must=fail: the
#                   derivation stops with one line naming the file); the brief (must=pass)
#   readme.table    the README's cell table against kitcompare's (scripts/readme.tcl
#                   selftest: a number 1.1 % off either way, x2, a row missing or extra,
#                   a cell renamed, columns swapped must fail; 0.9 % off must pass)
set -u
TOP_DIR=$(cd "$(dirname "$0")/../.." && pwd)
"$TOP_DIR/.ci/kitcheck.sh" || exit 1
W=$TOP_DIR/build/gates/unmet; rm -rf $W; mkdir -p $W/root
U="tclsh $TOP_DIR/scripts/unmet.tcl"
line() { printf 'gate %s %s must=%s got=%s %s\n' "$@"; }
# the copy: every file the brief names that the run left, with its time
(cd $TOP_DIR && $U files | while read -r f; do [ -f "$f" ] && cp -p --parents "$f" $W/root/; done)
derive() { $U derive $W/root $W/rows.md $W/status.txt >/dev/null || echo "derive failed" >>$W/rows.md; }
# the item's row in the last derivation: got=fail when it has one
case_row() { # gate case must item
    local r; r=$(grep -F "(brief: $4)" $W/rows.md | head -1)
    if [ -n "$r" ]; then line "$1" "$2" "$3" fail "$4: $(echo "$r" | awk -F'|' '{print $4}' | sed 's/^ *//; s/ *$//' | cut -c1-120)"
    else line "$1" "$2" "$3" pass "$4: proven"; fi
}
derive; cp $W/rows.md $W/rows0.md
# the copy must derive what the tree derives (else the cases below prove nothing)
$U derive $TOP_DIR $W/tree_rows.md $W/tree_status.txt >/dev/null
cmp -s $W/rows0.md $W/tree_rows.md || { echo "unmet gates: the copy derives other rows than the tree (see $W)" >&2; exit 2; }
for id in lvs.inv_1.thick lvs.nand2_1.thick drc_magic.nand2_1.thick drc_magic.inv_2.thick; do
    grep -qF "(brief: $id)" $W/rows0.md && { echo "unmet gates: $id is not proven in the run itself (see $W/rows0.md)" >&2; exit 2; }
done
R=$W/root/build/thickhop/chk

# unmet.result
case_row unmet.result present pass lvs.inv_1.thick
mv $R/thickhop__inv_1.result $W/saved; derive; case_row unmet.result removed fail lvs.inv_1.thick; mv $W/saved $R/thickhop__inv_1.result

# unmet.evidence
case_row unmet.evidence evidence-present pass lvs.nand2_1.thick
echo "lsdetp_1   thick  magic=0 klayout=0 lvs=match devices=28/28 pins=ok func=tt:ok,ss:ok pass" >$R/thickhop__lsdetp_1.result
derive; case_row unmet.evidence false-pass.next-release fail next.detep; rm $R/thickhop__lsdetp_1.result
mv $R/thickhop__nand2_1.lvs $W/saved; derive; case_row unmet.evidence false-pass.not-run fail lvs.nand2_1.thick; mv $W/saved $R/thickhop__nand2_1.lvs
cp -p $W/root/build/thickhop/thickhop__nand2_1.mag $W/saved; touch -d "$(date -R -r $R/thickhop__nand2_1.drc) + 1 second" $W/root/build/thickhop/thickhop__nand2_1.mag
derive; case_row unmet.evidence stale fail drc_magic.nand2_1.thick; cp -p $W/saved $W/root/build/thickhop/thickhop__nand2_1.mag

# unmet.verdict
case_row unmet.verdict result-pass pass drc_magic.inv_2.thick
cp -p $R/thickhop__inv_2.result $W/saved
sed -i 's/ pass$/ FAIL/' $R/thickhop__inv_2.result; touch -r $W/saved $R/thickhop__inv_2.result
derive; case_row unmet.verdict result-FAIL fail drc_magic.inv_2.thick; cp -p $W/saved $R/thickhop__inv_2.result
sed -i 's/ magic=0 / magic=1 /' $R/thickhop__inv_2.result; touch -r $W/saved $R/thickhop__inv_2.result
derive; case_row unmet.verdict field-magic1 fail drc_magic.inv_2.thick; cp -p $W/saved $R/thickhop__inv_2.result

# unmet.figure: the record of a CI run against the brief's 60 minutes on 2 cores
mkdir -p $W/root/reports
for c in "seconds3600 pass 2 3600 0" "seconds3601 fail 2 3601 0" "cores2 pass 2 100 0" "cores3 fail 3 100 0" "exit0 pass 2 100 0" "exit1 fail 2 100 1"; do
    set -- $c
    echo "ci: commit=0000000 cores=$3 seconds=$4 exit=$5 date=2026-01-01T00:00Z" >$W/root/reports/ci.txt
    derive; case_row unmet.figure $1 $2 ci.time
done

# unmet.current: UNMET.md's brief rows against the derivation (the derived rows plus one
# row of a made-up item, so that there is a row to remove or change in any run)
derive; { cat $W/rows.md; echo "| x: an item not proven (brief: x.one) | proven | missing: x | \`make test\`: x | - |"; } >$W/want.md
$U write $W/want.md /dev/null $W/same.md
cur() { # case must file
    local r; r=$($U check $W/want.md $3 2>&1); local rc=$?
    line unmet.current "$1" "$2" $([ $rc = 0 ] && echo pass || echo fail) "${r:0:120}"
}
cur same pass $W/same.md
grep -vF '(brief: x.one)' $W/same.md >$W/removed.md; cur row-removed fail $W/removed.md
sed 's/(brief: x.one) | proven | missing: x/(brief: x.one) | proven | missing: y/' $W/same.md >$W/changed.md; cur row-changed fail $W/changed.md
{ cat $W/same.md; echo "| x: an item proven today (brief: x.two) | proven | missing: x | \`make test\`: x | - |"; } >$W/added.md; cur row-added fail $W/added.md

# unmet.brief: bad briefs stop the derivation with one line naming the file
bad_brief() { # case must text
    printf '%s\n' "$3" >$W/brief_$1.tcl
    local r; r=$(TH_BRIEF=$W/brief_$1.tcl $U derive $W/root $W/b.md $W/b.txt 2>&1); local rc=$?
    local got=pass; [ $rc = 0 ] || got=fail
    [ $rc = 0 ] || { [ $(echo "$r" | wc -l) = 1 ] && [[ "$r" == *brief_$1.tcl* ]] || r="NOT ONE LINE NAMING THE FILE: $r"; }
    line unmet.brief "$1" "$2" $got "${r:0:120}"
}
bad_brief unknown-condition fail 'cells {inv_1 logic {thick}}
each {logic} {thick}
item x.%c% - {x} {
    exists build/x
}'
bad_brief malformed fail 'cells {inv_1 logic {thick}}
item x - {x} {
    pass build/x
'
bad_brief valid pass 'cells {inv_1 logic {thick}}
each {logic} {thick}
item x.%c% - {x} {
    pass build/thickhop/chk/thickhop__%c%.result
}'

# readme.table: the README's cell table against the report (scripts/readme.tcl's cases)
tclsh $TOP_DIR/scripts/readme.tcl selftest cases | grep '^gate '
exit 0
