#!/bin/bash
# The audit's own extraction of every cell of both libraries (tests/audit/extract.tcl),
# in parallel: build/audit/pex/<lib>/<top>.spice, and the same from each cell's paint
# flattened first (AUDIT_FLATTEN=1, correct junction areas) in OUT + "flat"
# (build/audit/pexflat/).
# The kit's cell of the same name as each cell the sizing report sizes (its references;
# figaudit.py refs), from the kit's GDS, flattened: build/audit/pexkit/sky130_fd_sc_hvl__<cell>.spice.
# usage: tests/audit/extract.sh [OUT [FLATOUT]]
#        tests/audit/extract.sh kit        only the kit's cells
set -u
cd "$(dirname "$0")/../.."
# kit cells: one extraction each, AUDIT_GDS instead of a library folder
kit() {
    local K=build/audit/pexkit n=0
    mkdir -p $K
    local refs
    refs=$(python3 tests/audit/figaudit.py refs) || { echo "audit extract: figaudit.py refs failed" >&2; return 1; }
    while read -r c g; do
        [ -n "$c" ] || continue
        top=sky130_fd_sc_hvl__$c; d=$K/$top
        rm -rf "$d"; mkdir -p "$d"
        AUDIT_FLATTEN=1 AUDIT_GDS=$g AUDIT_TOP=$top AUDIT_OUT=$PWD/$d scripts/magic.sh tests/audit/extract.tcl >"$d.log" 2>&1
        if [ -s "$d/$top.spice" ]; then mv "$d/$top.spice" "$K/$top.spice"; rm -rf "$d"; n=$((n + 1))
        else echo "audit extract: kit $top failed (see $d.log)" >&2; return 1; fi
    done <<<"$refs"
    echo "audit extract: $n kit cells in $K"
}
if [ "${1:-}" = kit ]; then kit; exit $?; fi
OUT=${1:-build/audit/pex}
FLATOUT=${2:-${OUT%/}flat}
one() { # out flatten lib top
    local d=$1/$3/$4
    rm -rf "$d"; mkdir -p "$d"
    AUDIT_FLATTEN=$2 AUDIT_DIR=$PWD/build/$3 AUDIT_TOP=$4 AUDIT_OUT=$PWD/$d scripts/magic.sh tests/audit/extract.tcl >"$d.log" 2>&1
    if [ -s "$d/$4.spice" ]; then mv "$d/$4.spice" "$1/$3/$4.spice"; rm -rf "$d"; else echo "audit extract: $1 $3/$4 failed (see $d.log)" >&2; return 1; fi
}
export -f one
for lib in thickhop thickhop_src; do
    ls build/$lib/*.mag 2>/dev/null | sed -n "s#.*/\(${lib}__[a-z0-9_]*\)\.mag#$lib \1#p"
done | while read lib top; do echo "$OUT 0 $lib $top"; echo "$FLATOUT 1 $lib $top"; done \
  | xargs -P "$(nproc)" -n 4 bash -c 'one "$0" "$1" "$2" "$3"' || exit 1
echo "audit extract: $(ls $OUT/thickhop/*.spice | wc -l) thick, $(ls $OUT/thickhop_src/*.spice | wc -l) source netlists in $OUT (flattened first: $(ls $FLATOUT/thickhop/*.spice | wc -l) + $(ls $FLATOUT/thickhop_src/*.spice | wc -l) in $FLATOUT)"
kit || exit 1
