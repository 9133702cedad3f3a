#!/bin/bash
# Merge per-cell LEF macros into one library LEF.
# usage: lef_lib.sh TEMPLATE LEFDIR OUT CELL...
#   reads LEFDIR/<prefix><cell>.lef (written by scripts/lef.tcl) for every CELL and
#   writes OUT: header, the template's SITE (name and size read from templates/<t>.tcl),
#   every macro sorted by name (byte order), END LIBRARY.  No dates or paths: a
#   regenerated file compares byte for byte with the committed one.
set -u
. "$(dirname "$0")/lib.sh"
t=$1; dir=$2; out=$3; shift 3
p=$(prefix_of $t)
read -r site w h < <(tclsh <(echo "set T [source $TOP_DIR/templates/$t.tcl]
    puts \"[dict get \$T site_name] [format %.3f [expr {[dict get \$T site_w] / 1000.0}]] [format %.3f [expr {[dict get \$T row_h] / 1000.0}]]\""))
[ -n "$site" ] && [ -n "$h" ] || { echo "lef_lib: cannot read the site of template $t" >&2; exit 1; }
tmp=$(mktemp); trap 'rm -f $tmp' EXIT
{
    printf 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
    printf 'SITE %s\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE %s BY %s ;\nEND %s\n\n' "$site" "$w" "$h" "$site"
    for c in $(printf '%s\n' "$@" | sed "s/^/$p/" | LC_ALL=C sort -u); do
        f=$dir/$c.lef
        [ -f "$f" ] || { echo "lef_lib: $f is missing" >&2; exit 1; }
        n=$(grep -c '^MACRO ' "$f")
        [ "$n" = 1 ] && grep -q "^MACRO $c\$" "$f" && grep -q "^END $c\$" "$f" \
            || { echo "lef_lib: $f does not hold exactly the macro $c" >&2; exit 1; }
        sed -n "/^MACRO $c\$/,/^END $c\$/p" "$f"
        echo
    done
    echo 'END LIBRARY'
} >$tmp || exit 1
mkdir -p "$(dirname "$out")"
chmod 644 $tmp; mv $tmp "$out"; trap - EXIT
