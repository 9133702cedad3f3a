#!/bin/bash
# No tracked file names a process kit that is not on this machine (issue 30).  Every name
# of a kit in a tracked text file (scripts, tests, docs, reports) must be a kit under
# $PDK_ROOT, or the made-up name `nokit` that the wrong-kit tests use.  Names looked for: a
# sky130 variant (sky130 and one capital letter), every value given to PDK (`PDK=<name>`,
# `--pdk <name>`) and every folder named under PDK_ROOT (`$PDK_ROOT/<name>`).  This file
# names no other kit, so it cannot list other kits by name: they are caught where a script
# would use them, as a PDK value or a folder of PDK_ROOT.
#   hygiene.kitnames  the tree (must=pass); damaged copies: a file naming a sky130 variant
#                     that is not under $PDK_ROOT, one setting PDK to such a name, one
#                     reading such a folder of PDK_ROOT (must=fail: the check must refuse
#                     them); a file naming sky130A and PDK=nokit (must=pass).  The variant is
#                     found at run time (the first capital letter whose sky130 variant is not
#                     installed), so that this file names none.
# Prints one line per case:  gate <gate-id> <case-id> must=<fail|pass> got=<fail|pass> <detail>
# and a last line "kitnames: N cases as they must be, M not"; exit 1 if any is not.
set -u
TOP_DIR=$(cd "$(dirname "$0")/.." && pwd)
"$TOP_DIR/.ci/kitcheck.sh" || exit 1
W=$(mktemp -d "${TMPDIR:-/tmp}/thickhop-kitnames.XXXXXX"); trap 'rm -rf "$W"' EXIT
RE='sky130[A-Z]([^A-Za-z0-9_]|$)|PDK=[A-Za-z][A-Za-z0-9_-]*|--pdk[ =][A-Za-z][A-Za-z0-9_-]*|PDK_ROOT\)?/[A-Za-z][A-Za-z0-9_-]*'
# the kit names a tracked tree holds that are not on this machine: "file: name" per line
foreign() { # DIR
    git -C "$1" ls-files -z | (cd "$1" && xargs -0 -r grep -IoE "$RE" /dev/null) | while IFS=: read -r f name; do
        name=$(printf '%s' "$name" | sed -E 's/^(PDK=|--pdk[ =]|PDK_ROOT\)?\/)//; s/[^A-Za-z0-9_-]+$//')
        [ "$name" = nokit ] || [ -d "$PDK_ROOT/$name" ] || echo "$f: $name"
    done | sort -u
}
line() { printf 'gate %s %s must=%s got=%s %s\n' "$@"; }
good=0; bad=0
judge() { # case must found
    local got=pass; [ -z "$3" ] || got=fail
    local d=${3:-no foreign kit name}; line hygiene.kitnames "$1" "$2" $got "${d:0:200}"
    [ "$2" = $got ] && good=$((good + 1)) || bad=$((bad + 1))
}
# a sky130 variant that is not installed here
for l in {B..Z}; do k=sky130$l; [ -d "$PDK_ROOT/$k" ] || { v=$k; break; }; done
plant() { # name text
    mkdir -p "$W/$1"; git -C "$W/$1" init -q; printf '%s\n' "$2" >"$W/$1/notes.txt"; git -C "$W/$1" add notes.txt
    # the finding by its file only: a report of this test must name no foreign kit either
    local n; n=$(foreign "$W/$1" | wc -l); [ "$n" = 0 ] || echo "$n foreign kit name(s) in notes.txt"
}
judge tree pass "$(foreign "$TOP_DIR" | tr '\n' ' ')"
judge variant fail "$(plant variant "the wrong kit: $v")"
judge pdk-variant fail "$(plant pdkvariant "PDK=$v make")"
judge pdk-root-variant fail "$(plant rootvariant "ls \$PDK_ROOT/$v/libs.tech")"
judge nokit-and-installed pass "$(plant ok "PDK=nokit make; PDK=sky130A make; the sky130A kit at \$PDK_ROOT/sky130A")"
echo "kitnames: $good cases as they must be, $bad not"
[ $bad = 0 ]
