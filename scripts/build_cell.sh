#!/bin/bash
# Build one cell at one template: build_cell.sh TEMPLATE CELL [OUTDIR]
# Each cell keeps its gencells in OUTDIR/gen_<cell>/, so cells build in parallel.
# OUTDIR defaults to build/<lib>; a scratch build (another sizing, env TH_SIZE) gets its own.
set -u
. "$(dirname "$0")/lib.sh"
t=$1; c=$2; lib=$(lib_of $t); out=${3:-$TOP_DIR/build/$lib}
mkdir -p $out
echo "build  $t $c${3:+ ($(basename $out))}"
TH_CELL=$TOP_DIR/cells/$c.tcl TH_TEMPLATE=$t TH_OUT=$out magic_run "$TOP_DIR/scripts/build.tcl" >$out/$c.build.log 2>&1
rc=$?
grep -h '^thickhop:' $out/$c.build.log >&2
[ $rc = 0 ] && [ -f $out/$(prefix_of $t)$c.mag ] || { echo "build of $c at $t failed (see $out/$c.build.log)" >&2; exit 1; }
