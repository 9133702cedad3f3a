#!/bin/bash
# Leakage report: summed over all input states at 25 C and 125 C (tt), source cell
# (1.8 V, thin oxide) against thick cell (3.3 V, g5v0d10v5), from scripts/leak.tcl
# on each cell's extracted netlist.  usage: leak_report.sh OUT CELL...
set -u
TOP_DIR=$(cd "$(dirname "$0")/.." && pwd)
out=$1; shift
val() { [ -f "$1" ] && awk -v k=$2 '/^LEAK / {print $k}' "$1" || echo -; }
ratio() { awk -v a="$1" -v b="$2" 'BEGIN { if (a == "-" || b == "-" || a + 0 < 0.001 || b + 0 < 0.001) print "-"; else printf "%.3g", b / a }'; }
{
  echo "leakage summed over all input states, tt, pW (source 1.8 V thin oxide / thick 3.3 V g5v0d10v5)"
  printf '%-10s %6s %12s %12s %8s %12s %12s %8s\n' cell states src_25C thick_25C ratio src_125C thick_125C ratio
  for c in "$@"; do
      s=$TOP_DIR/build/thickhop_src/leak/$c.txt; t=$TOP_DIR/build/thickhop/leak/$c.txt
      s25=$(val $s 2); s125=$(val $s 3); t25=$(val $t 2); t125=$(val $t 3); n=$(val $t 4)
      printf '%-10s %6s %12s %12s %8s %12s %12s %8s\n' $c $n $s25 $t25 $(ratio $s25 $t25) $s125 $t125 $(ratio $s125 $t125)
  done
} >$out
cat $out
