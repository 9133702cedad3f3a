#!/bin/bash
# Print the sign-off table from the result files and keep it as a text report.
# Fails if any result is missing or empty, if a result's last line does not end in its
# verdict " pass" (a line without a verdict is a failure, not a silent skip), and unless
# the planted faults were run with at least one caught and none missed.
set -u
TOP_DIR=$(cd "$(dirname "$0")/.." && pwd)
out=$TOP_DIR/build/reports/foundation.txt
mkdir -p $(dirname $out)
{
  echo "thick-hop foundation sign-off ($(date -u +%Y-%m-%dT%H:%MZ))"
  printf '%-24s %-6s %s\n' cell templ "checks"
  for r in "$@"; do
      if [ ! -s "$r" ]; then echo "MISSING $r FAIL"; continue; fi
      cat "$r"
      case "$(tail -1 "$r")" in *" pass"|*" FAIL") ;; *) echo "NO VERDICT in $r FAIL" ;; esac
  done
  [ -f $TOP_DIR/build/damage/summary.txt ] && cat $TOP_DIR/build/damage/summary.txt
  echo "cell widths in sites (source 0.46 um / thick 0.48 um):"
  for m in $TOP_DIR/build/thickhop/thickhop__*.mag; do
      c=$(basename $m .mag); c=${c#thickhop__}; s=$TOP_DIR/build/thickhop_src/thickhop_src__$c.mag
      ws=-; [ -f $s ] && ws=$(awk '/FIXED_BBOX/ {print $5*5/460}' $s)
      printf '  %-10s %4s %4s\n' $c $ws $(awk '/FIXED_BBOX/ {print $5*5/480}' $m)
  done
  L=$TOP_DIR/build/thickhop/reports
  if [ -f $L/sizing.txt ]; then
      echo "sizing (thick): width scale s and L chosen, leakage summed over states at 125 C, worst delay vs bound"
      awk '/ bound / {c = $1; b = $3} /<- chosen/ {printf "  %-10s s=%-5s L=%4s nm leak125=%9.1f pW  delay=%s ns <= %s ns\n", c, $1, $2, $4, $5, b}
           /no combinational timing arc/ {printf "  %-10s s=1     L= 500 nm (no combinational arc)\n", $1}' $L/sizing.txt
  fi
  [ -f $L/leakage.txt ] && cat $L/leakage.txt
  [ -f $TOP_DIR/build/reports/stages.txt ] && { echo "stage times ($(nproc) cores):"; cat $TOP_DIR/build/reports/stages.txt; }
} | tee $out
fails=$(grep -c 'FAIL$' $out)
grep -qE '^planted faults: [1-9][0-9]* caught, 0 missed$' $out || { echo "planted faults: not run, none caught, or some missed FAIL" | tee -a $out; fails=$((fails+1)); }
np=$(grep -cE ' (pass|caught)$' $out)
echo "$np passed, $fails failed" | tee -a $out
echo "report: $out"
[ "$fails" = 0 ] || { echo "$fails line(s) failed"; exit 1; }
