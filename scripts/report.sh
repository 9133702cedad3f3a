#!/bin/bash
# Print the sign-off table from the result files and keep it as a text report.
# Fails if any result is missing or not a pass.
set -u
TOP_DIR=$(cd "$(dirname "$0")/.." && pwd)
out=$TOP_DIR/build/reports/foundation.txt
mkdir -p $(dirname $out)
{
  echo "thick-hop foundation sign-off ($(date -u +%Y-%m-%dT%H:%MZ))"
  printf '%-24s %-6s %s\n' cell templ "checks"
  for r in "$@"; do [ -f "$r" ] && cat "$r" || echo "MISSING $r FAIL"; done
  [ -f $TOP_DIR/build/damage/summary.txt ] && cat $TOP_DIR/build/damage/summary.txt
} | tee $out
fails=$(grep -c 'FAIL$' $out)
grep -qE '^planted faults: [0-9]+ caught, 0 missed' $out || fails=$((fails+1))
echo "report: $out"
[ "$fails" = 0 ] || { echo "$fails line(s) failed"; exit 1; }
