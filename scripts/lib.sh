# Shared shell helpers for thick-hop checks.  Sourcing it stops the script (one line
# "nokit: ...", exit 1) when the sky130A kit is missing (.ci/kitcheck.sh).
TOP_DIR=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
"$TOP_DIR/.ci/kitcheck.sh" || exit 1
PDKT="$PDK_ROOT/sky130A/libs.tech"
magic_run() { "$TOP_DIR/scripts/magic.sh" "$@"; }
# template name -> library and cell prefix
lib_of()    { [ "$1" = src ] && echo thickhop_src || echo thickhop; }
prefix_of() { [ "$1" = src ] && echo thickhop_src__ || echo thickhop__; }
# KLayout kit deck, all rule groups on; prints the number of items in the report
klayout_drc() { # gds top report
    klayout -b -r "$PDKT/klayout/drc/sky130A_mr.drc" -rd input="$1" -rd top_cell="$2" \
        -rd report="$3" -rd feol=1 -rd beol=1 -rd offgrid=1 >"$3.log" 2>&1 || { echo ERR; return; }
    [ -s "$3" ] || { echo ERR; return; }
    grep -c '<item>' "$3"
}
# netgen LVS; prints "match" only for a unique match without property errors
lvs_run() { # layout.spice top schematic.cdl top out
    netgen -batch lvs "$1 $2" "$3 $4" "$PDKT/netgen/sky130A_setup.tcl" "$5" >"$5.log" 2>&1
    if grep -A1 'Final result' "$5" | grep -q 'Circuits match uniquely' && ! grep -q 'Property errors were found' "$5"; then
        echo match
    else
        echo FAIL
    fi
}
# the template's tap pitch (nm): the widest stretch of a row between two taps
tap_pitch() { tclsh <(echo "puts [dict get [source $TOP_DIR/templates/$1.tcl] tap_span]"); }
# a copy of a template's built library for a damaged or limit case: copylib TEMPLATE DIR -> DIR
copylib() {
    mkdir -p "$2"
    cp -r "$TOP_DIR/build/$(lib_of $1)"/*.mag "$TOP_DIR/build/$(lib_of $1)"/gen_* "$2/"
    echo "$2"
}
# the value of KEY=VALUE in a one-line result file: field KEY FILE
field() { sed -n "s/.* $1=\([^ ]*\).*/\1/p" "$2"; }
