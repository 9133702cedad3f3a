#!/bin/bash
# A stacked cell (issue 31): stack_check.sh CELL KIND L
# CELL built at the thick template with every thick device of KIND (n or p) drawn as two
# in series (sizing "stack KIND", n and p at gate length L nm, width scale 1) into
# build/thickhop/stack/CELL.KIND/, then checked as every cell is (scripts/check_cell.sh:
# Magic drc(full) and the KLayout deck between two taps, LVS against the mapped CDL
# with the stacked pairs, device count, pins on tracks, function at tt and ss).  The
# mapped CDL must list one stacked pair per source device of that kind.
# -> build/thickhop/chk/stack/CELL.KIND.result (one line)
set -u
. "$(dirname "$0")/lib.sh"
c=$1; k=$2; l=$3; t=thick; p=$(prefix_of $t); lib=$(lib_of $t)
d=$TOP_DIR/build/$lib/stack/$c.$k
res=$TOP_DIR/build/$lib/chk/stack/$c.$k.result
rm -rf $d $res; mkdir -p $d $(dirname $res)
ok=pass
$TOP_DIR/scripts/build_cell.sh $t tap $d >/dev/null 2>$d/build.err || ok=FAIL
TH_SIZE="sn 1 sp 1 ln $l lp $l stack $k" $TOP_DIR/scripts/build_cell.sh $t $c $d >/dev/null 2>>$d/build.err || ok=FAIL
if [ $ok = pass ]; then
    r=$($TOP_DIR/scripts/check_cell.sh $t $c $d $d/$p$c.cdl | tail -1)
else
    r="build failed: $(head -1 $d/build.err | cut -c1-100) FAIL"
fi
# every source device of that kind became a pair (the source CDL's models: nfet_* / pfet_*)
want=$(awk -v k=$k 'toupper(substr($1, 1, 1)) == "X" && $6 ~ ("^sky130_fd_pr__" k "fet_")' $TOP_DIR/cells/$c.cdl | wc -l)
got=$(sed -n 's/^\* stacked: //p' $d/$p$c.cdl 2>/dev/null | wc -w)
[ "$want" -gt 0 ] && [ "$got" = "$want" ] && [[ "$r" == *" pass" ]] || ok=FAIL
r=${r% pass}; r=${r% FAIL}
printf '%-10s %-6s stack=%s L=%s pairs=%s/%s %s %s\n' $c $t $k $l $got $want "$(echo "$r" | sed "s/^$c *$t *//")" $ok >$res
cat $res
