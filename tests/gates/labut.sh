#!/bin/bash
# Gate cases of the abutment rows of cells of different gate length (issue 31,
# scripts/labut.sh and scripts/labut.tcl), on inv_1 at the shortest and the longest L
# the thick template offers, upright only (the check's own code, a smaller walk).
# Prints   gate <gate-id> <case-id> must=<fail|pass> got=<fail|pass> <detail>
# Work folder build/gates/labut/.  Builds its two variants itself.
#   labut.hvi_edge  the thick-oxide marking (HVI) of the long-L variant one grid step
#                   (5 nm) short of its right or its left edge: the KLayout deck's hvi
#                   spacing against the neighbour's (must fail); flush with both edges,
#                   as built (must pass).  got=pass when Magic and KLayout both count 0.
#   labut.pairs     the walk with one required pair (long L left of short L) left out:
#                   the coverage check must see it missing (must fail); every pair
#                   (must pass).  got=pass when the pairs field is full (n/n).
set -u
. "$(dirname "$0")/../../scripts/lib.sh"   # TOP_DIR, magic_run, field, ...
W=$TOP_DIR/build/gates/labut; rm -rf $W; mkdir -p $W
line() { printf 'gate %s %s must=%s got=%s %s\n' "$1" "$2" "$3" "$4" "$5"; }
ls=$(tclsh <(echo "puts [lsort -integer [dict get [source $TOP_DIR/templates/thick.tcl] lchoices]]"))
lo=L${ls%% *}; hi=L${ls##* }
export LABUT_ONLY="$lo $hi" LABUT_FLIP=0
# the two variants, built once, checked as built
$TOP_DIR/scripts/labut.sh $W/flush >/dev/null 2>&1
[ -f $W/flush/$hi/thickhop__inv_1.mag ] || { echo "labut gates: the variants were not built (see $W/flush)" >&2; exit 2; }
drc() { # case -> got, detail
    local m k; m=$(field magic $W/$1.result); k=$(field klayout $W/$1.result)
    echo "$([ "$m" = 0 ] && [ "$k" = 0 ] && echo pass || echo fail) Magic drc(full) $m, KLayout $k ($(field pairs $W/$1.result) pairs)"
}
pairs() { # case -> got, detail
    local p; p=$(field pairs $W/$1.result)
    echo "$([ -n "$p" ] && [ "${p%/*}" = "${p#*/}" ] && echo pass || echo fail) pairs $p, missing: $(grep -c ' missing$' $W/$1/labut.pairs)"
}
# the damaged copies, checked in parallel
for side in right left; do
    ( cp -r $W/flush $W/$side-short5nm; rm -f $W/$side-short5nm.result
      TH_DIR=$W/$side-short5nm/$hi TH_TOP=thickhop__inv_1 TH_FAULT=hvi TH_HVI_CUT="$side 5" magic_run $TOP_DIR/tests/cases/damage.tcl >$W/$side.damage.log 2>&1
      LABUT_REUSE=1 $TOP_DIR/scripts/labut.sh $W/$side-short5nm >/dev/null 2>&1 ) &
done
( cp -r $W/flush $W/one-pair-missing; rm -f $W/one-pair-missing.result
  TH_LABUT_DROP="$hi {} $lo {}" LABUT_REUSE=1 $TOP_DIR/scripts/labut.sh $W/one-pair-missing >/dev/null 2>&1 ) &
wait
r=$(drc flush); line labut.hvi_edge flush pass ${r%% *} "${r#* }"
for side in right left; do
    hv=$(grep -m1 '^string THICKHOP_HVI' $W/$side-short5nm/$hi/thickhop__inv_1.mag | cut -d' ' -f3-)
    r=$(drc $side-short5nm); line labut.hvi_edge $side-short5nm fail ${r%% *} "${r#* }; HVI of $hi: $hv"
done
r=$(pairs flush); line labut.pairs all-pairs pass ${r%% *} "${r#* }"
r=$(pairs one-pair-missing); line labut.pairs one-pair-missing fail ${r%% *} "${r#* }"
exit 0
