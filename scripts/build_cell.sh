#!/bin/bash
# Build one cell at one template: build_cell.sh TEMPLATE CELL
# Gencells are shared files of the library directory, so builds of one
# library take a lock; checks run in parallel.
set -u
. "$(dirname "$0")/lib.sh"
t=$1; c=$2; lib=$(lib_of $t); out=$TOP_DIR/build/$lib
mkdir -p $out
echo "build  $t $c"
( flock 9
  TH_CELL=$TOP_DIR/cells/$c.tcl TH_TEMPLATE=$t TH_OUT=$out magic_run "$TOP_DIR/scripts/build.tcl" >$out/$c.build.log 2>&1
) 9>$out/.lock
rc=$?
grep -h '^thickhop:' $out/$c.build.log >&2
[ $rc = 0 ] && [ -f $out/$(prefix_of $t)$c.mag ] || { echo "build of $c at $t failed (see $out/$c.build.log)" >&2; exit 1; }
