#!/bin/bash
# What fits the thick row at each gate length (issue 31): every sized cell built at every
# L the template offers (lchoices, n and p alike, width scale 1) with stack none, n and p,
# into build/thickhop/lfit/<tag>/; the table of widths in sites ("wide" where the engine
# refuses the cell: wider than the tap span; "error" for any other refusal).
#   lfit.sh [OUT] [JOBS]   -> OUT (default build/thickhop/reports/lfit.txt), JOBS builds at
#                             once (default 2).  `make lfit`; reports/lfit.txt is a copy.
# Builds only (about 290 builds, 2-4 s each); the cells' checks at these sizings are the
# survey of issue 31 (DRC, LVS), the abutment rows (labut.result) and stacks.result.
set -u
. "$(dirname "$0")/lib.sh"
out=${1:-$TOP_DIR/build/thickhop/reports/lfit.txt}; jobs=${2:-2}
W=$TOP_DIR/build/thickhop/lfit; rm -rf $W; mkdir -p $W $(dirname $out)
tv() { tclsh <(echo "puts [dict get [source $TOP_DIR/templates/thick.tcl] $1]"); }
ls=$(tv lchoices); st=$(tv stacks)
# the sized cells: the Makefile's CELLS but the tap and the fills
cells=$(sed -n 's/^CELLS *:= *//p' $TOP_DIR/Makefile | tr ' ' '\n' | grep -v '^tap$\|^fill_' | tr '\n' ' ')
for c in $cells; do for s in $st; do for l in $ls; do echo "$c $l $s"; done; done; done |
    xargs -P $jobs -L1 bash -c 'd='$W'/$1.$2.$0; mkdir -p $d
        if TH_SIZE="sn 1 sp 1 ln $1 lp $1 stack $2" '$TOP_DIR'/scripts/build_cell.sh thick $0 $d >/dev/null 2>$d/err; then
            echo "$0 $1 $2 $(awk "/FIXED_BBOX/ {print \$5 * 5 / 480}" $d/thickhop__$0.mag)"
        elif grep -q "more than the .* a row may run between tap cells" $d/err; then echo "$0 $1 $2 wide"
        else echo "$0 $1 $2 error"; fi' >$W/all.txt
{
    echo "cell widths in sites at the thick template, width scale 1, n and p at the same L (scripts/lfit.sh)"
    echo "wide: refused, wider than the tap span ($(tv tap_span) nm); error: refused otherwise"
    printf '%-10s' cell; for s in $st; do for l in $ls; do printf ' %7s' "$l${s/none/}"; done; done; echo
    for c in $cells; do
        printf '%-10s' $c
        for s in $st; do for l in $ls; do printf ' %7s' "$(awk -v c=$c -v l=$l -v s=$s '$1 == c && $2 == l && $3 == s {print $4}' $W/all.txt)"; done; done; echo
    done
    echo "column headings: L in nm, then n or p for every device of that kind stacked (two in series)"
} >$out
cat $out
