#!/bin/bash
# Hygiene (issue 15, item 6): every input that a test reads from tests/cases/ or
# tests/fixtures/ is tracked by git, so that a fresh clone runs the same tests.  The check
# fails when
#   - a file under tests/cases/ or tests/fixtures/ is not tracked (ignored files included:
#     .gitignore hides *.def, *.spef, *.log, *.gds, ...; such a fixture is added with git add -f), or
#   - a path tests/cases/X or tests/fixtures/X named in a tracked file (Makefile, *.mk,
#     .ci/, scripts/, tests/, flow/, thickhop/, templates/, cells/, blocks/) is not a tracked
#     file or a folder of tracked files (the bare folder names are not paths of inputs).  A path with a shell or Tcl variable in it
#     (tests/cases/$f.tcl) must match at least one tracked file with the variable as *.
#     (This script's own planted paths are not read.)
#   tests/tracked.sh             the gate's cases (one line each) and this tree
#   tests/tracked.sh check DIR   the check alone on the git work tree DIR (exit 1 on a finding)
#   tests/tracked.sh copy DEST   copy this tree's tracked files, as they are in the work tree,
#                                to DEST with a git repository of their own (for tests that
#                                must not touch this tree: tests/nokit.sh, tests/home.sh)
# Cases (gate hygiene.tracked), each on such a copy but `tree`:
#   tree (must pass)             this tree as it is
#   clean-copy (must pass)       the copy as made
#   untracked-case (must fail)   an untracked file dropped into tests/cases/
#   ignored-fixture (must fail)  tests/fixtures/planted.def, hidden by .gitignore
#   missing-ref (must fail)      a tracked script names tests/cases/planted_missing.tcl
# Prints  gate hygiene.tracked <case-id> must=<fail|pass> got=<fail|pass> <detail>
# and a last line "tracked: N cases as they must be, M not"; exit 1 if any is not.
set -u
TOP_DIR=$(cd "$(dirname "$0")/.." && pwd)
DIRS="tests/cases tests/fixtures"

copy_tracked() { # SRC DEST
    mkdir -p "$2" || return 1
    (cd "$1" && git ls-files -z | tar --null -T - --ignore-failed-read -cf - 2>/dev/null) | tar -xf - -C "$2" || return 1
    git -C "$2" init -q && git -C "$2" add -A -f \
        && git -C "$2" -c user.name=thickhop -c user.email=thickhop@localhost commit -qm "tracked files" --no-verify
}

# check DIR: prints the findings (one per line) and a summary; exit 1 on a finding
check() {
    local d=$1 tracked refs f r pat n=0 nref=0 bad=0
    git -C "$d" rev-parse --is-inside-work-tree >/dev/null 2>&1 || { echo "$d is not a git work tree"; return 1; }
    tracked=$(git -C "$d" ls-files)
    # untracked files under the folders, ignored ones too
    while IFS= read -r f; do
        [ -n "$f" ] || continue
        echo "untracked: $f"; bad=$((bad + 1))
    done < <(git -C "$d" ls-files --others -- $DIRS)
    n=$(printf '%s\n' "$tracked" | grep -cE "^($(echo $DIRS | tr ' ' '|'))/")
    # paths named in tracked files
    refs=$(cd "$d" && printf '%s\n' "$tracked" \
        | grep -E '^(Makefile|[^/]*\.mk|\.ci/|scripts/|tests/|flow/|thickhop/|templates/|cells/|blocks/)' | grep -vx tests/tracked.sh \
        | while IFS= read -r f; do [ -f "$f" ] && grep -IoE 'tests/(cases|fixtures)(/[][A-Za-z0-9_.${}()*-]+)+' "$f" | sed "s|^|$f:|"; done | sort -u)
    while IFS= read -r r; do
        [ -n "$r" ] || continue
        local src=${r%%:*} p=${r#*:}
        p=$(echo "$p" | sed -E 's/[.)]+$//; s|/+$||')
        [[ "$p" == tests/*/* ]] || continue     # "tests/cases/..." in prose: the folder only
        nref=$((nref + 1))
        if [[ "$p" == *'$'* || "$p" == *'*'* || "$p" == *'['* ]]; then
            # a variable part: at least one tracked file must match it as a glob
            pat=$(echo "$p" | sed -E 's/\$\{[^}]*\}|\$\([^)]*\)|\$[A-Za-z0-9_]+|\[[^]]*\]/*/g')
            local hit=0
            while IFS= read -r f; do [[ "$f" == $pat || "$f" == $pat/* ]] && { hit=1; break; }; done <<<"$tracked"
            [ $hit = 1 ] || { echo "named in $src, no tracked file matches: $p"; bad=$((bad + 1)); }
        elif ! printf '%s\n' "$tracked" | grep -qxF "$p" && ! printf '%s\n' "$tracked" | grep -qF "$p/"; then
            echo "named in $src, not tracked: $p"; bad=$((bad + 1))
        fi
    done <<<"$refs"
    echo "$n tracked files under $DIRS, $nref paths named in tracked files, $bad finding(s)"
    [ $bad = 0 ]
}

case "${1:-}" in
    check) check "$2"; exit ;;
    copy)  copy_tracked "$TOP_DIR" "$2"; exit ;;
    "")    ;;
    *)     echo "usage: tests/tracked.sh [check DIR | copy DEST]"; exit 2 ;;
esac

W=$(mktemp -d "${TMPDIR:-/tmp}/thickhop-tracked.XXXXXX"); trap 'rm -rf "$W"' EXIT
line() { printf 'gate hygiene.tracked %s must=%s got=%s %s\n' "$@"; }
n=0; bad=0
# gate CASE MUST DIR: run the check on DIR, print the case's line
gate() {
    local out got
    out=$(check "$3" 2>&1) && got=pass || got=fail
    local first=$(echo "$out" | grep -v ' finding(s)$' | head -1)
    line $1 $2 $got "$(echo "$out" | tail -1)${first:+; first: $first}"
    n=$((n + 1)); [ $got = $2 ] || bad=$((bad + 1))
}
gate tree pass "$TOP_DIR"
copy_tracked "$TOP_DIR" $W/clean || { echo "tracked: cannot copy the tracked files"; exit 1; }
gate clean-copy pass $W/clean
cp -a $W/clean $W/untracked; mkdir -p $W/untracked/tests/cases; echo "set x 1" >$W/untracked/tests/cases/planted.tcl
gate untracked-case fail $W/untracked
cp -a $W/clean $W/ignored; mkdir -p $W/ignored/tests/fixtures; echo "DESIGN planted ;" >$W/ignored/tests/fixtures/planted.def
if [ -n "$(git -C $W/ignored status --porcelain -- tests/fixtures)" ]; then
    line ignored-fixture fail pass "could not be planted: tests/fixtures/planted.def is not hidden by .gitignore"; n=$((n + 1)); bad=$((bad + 1))
else gate ignored-fixture fail $W/ignored; fi
cp -a $W/clean $W/missing; echo "# reads tests/cases/planted_missing.tcl" >>$W/missing/tests/damage.sh
gate missing-ref fail $W/missing
echo "tracked: $((n - bad)) cases as they must be, $bad not"
[ $bad = 0 ]
