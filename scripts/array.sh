#!/bin/bash
# Abutment array of a library: array.sh TEMPLATE CELL... -> <libdir>/chk/array.result
# env TH_LIBDIR overrides the library directory (for a damaged copy).
set -u
. "$(dirname "$0")/lib.sh"
t=$1; shift
lib=$(lib_of $t); p=$(prefix_of $t); dir=${TH_LIBDIR:-$TOP_DIR/build/$lib}; work=$dir/chk/array
mkdir -p $work; rm -f $dir/chk/array.result
TH_DIR=$dir TH_PREFIX=$p TH_TAP_PITCH=$(tap_pitch $t) TH_CELLS="$*" TH_ISLAND_CELLS="${TH_ISLAND_CELLS:-}" TH_WORK=$work magic_run "$TOP_DIR/scripts/array.tcl" >$work/magic.log 2>&1
mdrc=$(awk '/^magic_drc/ {print $2}' $work/array.drc 2>/dev/null); mdrc=${mdrc:-ERR}
kdrc=$(klayout_drc $work/array.gds array $work/array.lyrdb)
k3=$(klayout_drc $work/array3.gds array3_flat $work/array3.lyrdb)
k3h=$(klayout_drc $work/array3_hier.gds array3 $work/array3_hier.lyrdb)
# the cells the array holds, read back from its GDS (the evidence per cell, brief.tcl)
grep -ao "${p}[A-Za-z0-9_]*" $work/array.gds 2>/dev/null | sort -u >$work/array.list
rails=$(tclsh "$TOP_DIR/scripts/rails.tcl" $work/array_rails.spice $work/array_rails.ext 2>&1 | tail -1)
ok=pass
[ "$mdrc" = 0 ] && [ "$kdrc" = 0 ] && [ "$k3" = 0 ] && [ "$k3h" = 0 ] && [ "${rails##* }" = ok ] || ok=FAIL
printf '%-24s %-6s magic=%s klayout=%s 3rows:flat=%s,hier=%s rails: %s %s\n' "array(2+3 rows)" $t "$mdrc" "$kdrc" "$k3" "$k3h" "$rails" $ok >$dir/chk/array.result
cat $dir/chk/array.result
mkdir -p $TOP_DIR/build/reports
[ -z "${TH_LIBDIR:-}" ] && klayout -zz -r $TOP_DIR/scripts/render.py -rd gds=$work/array.gds -rd png=$TOP_DIR/build/reports/array_$t.png >/dev/null 2>&1
true
