#!/bin/bash
# Liberty sign-off: per corner, the regenerated library equals the committed lib/ copy
# (tokens equal, numbers within 0.1 %)
# and OpenSTA reads it with no error or warning; at tt one arc per cell re-simulated
# between table points is within 10 % of the table (scripts/arccheck.tcl).
# usage: libcheck.sh CORNER... -> one line per corner and per cell; last line pass|FAIL
set -u
. "$(dirname "$0")/lib.sh"
T=$TOP_DIR/build/thickhop; W=$T/chk/libchk; rm -rf $W; mkdir -p $W
ok=pass
for c in "$@"; do
    new=$T/lib/thickhop__$c.lib; old=$TOP_DIR/lib/thickhop__$c.lib
    # numbers within 0.1 % (scripts/libcmp.tcl): ngspice reruns differ in the fifth digit
    tclsh $TOP_DIR/scripts/libcmp.tcl $new $old >$W/$c.cmp 2>&1 && same=yes || { same="no ($(head -c 60 $W/$c.cmp))"; ok=FAIL; }
    sta_ok=$($TOP_DIR/scripts/staread.sh $new $W/$c.sta.log); [ "$sta_ok" = ok ] || ok=FAIL
    cells=$(grep -c '^  cell (' $new)
    printf '%-24s %-6s %s cells, OpenSTA read %s, lib/ current=%s\n' "liberty $c" thick $cells $sta_ok $same
done
cells=$(sed -n 's/^  cell (thickhop__\(.*\)) {/\1/p' $T/lib/thickhop__tt_025C_3v30.lib)
printf '%s\n' $cells | xargs -P $(nproc) -I{} sh -c "tclsh $TOP_DIR/scripts/arccheck.tcl $T/lib/thickhop__tt_025C_3v30.lib tt_025C_3v30 $T/pex $W {} >$W/arc_{}.txt 2>&1 || echo FAIL >>$W/arc_{}.txt"
# every cell with a delay table has its arc re-simulated (none skipped, none silent)
want=$(awk '/^  cell \(/ {c = $2} /cell_rise \(/ && c != "" {n[c] = 1} END {print length(n)}' $T/lib/thickhop__tt_025C_3v30.lib)
narc=0
for x in $cells; do
    if grep -q FAIL $W/arc_$x.txt; then ok=FAIL; sed 's/^/  /' $W/arc_$x.txt | head -3; fi
    grep -q '^arc .* pass$' $W/arc_$x.txt && narc=$((narc + 1))
    grep -q '^arc ' $W/arc_$x.txt || { ok=FAIL; echo "  arc $x: no line from arccheck"; }
done
[ "$want" -gt 0 ] && [ "$narc" = "$want" ] || { ok=FAIL; echo "  $narc arcs passed of $want cells with a delay table"; }
worst=$(cat $W/arc_*.txt | grep -o '([0-9.]*%)' | tr -d '()%' | sort -g | tail -1)
printf '%-24s %-6s %s arcs re-simulated at 0.35 ns / 7 fF, worst error %s%% (limit 10 %%) %s\n' "liberty arcs" thick $narc "${worst:-?}" $ok
