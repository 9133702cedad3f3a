#!/bin/bash
# Empty HOME (issue 15, item 5): `make quick` in a temporary copy of this tree's tracked
# files (its own build/, its own git repository: tests/tracked.sh copy), with HOME set to a
# fresh empty folder, as on a new machine or in CI: nothing of a user's home (tool rc files,
# ~/.klayout, ~/.gitconfig, caches) is there.  Passes when make quick passes.  What the tools
# wrote into HOME (KLayout: ~/.klayout) is listed.
# Prints make quick's closing line, what HOME holds afterwards, the time, and a last line
# "home: make quick with an empty HOME ... pass|FAIL"; exit 1 on FAIL.
# Work folder: a temporary folder (removed at the end; kept on FAIL as named).
set -u
TOP_DIR=$(cd "$(dirname "$0")/.." && pwd)
"$TOP_DIR/.ci/kitcheck.sh" || exit 1   # no kit: one line "nokit: ..."
W=$(mktemp -d "${TMPDIR:-/tmp}/thickhop-home.XXXXXX")
"$TOP_DIR/tests/tracked.sh" copy $W/tree || { echo "home: cannot copy the tracked files FAIL"; exit 1; }
mkdir $W/home
t0=$(date +%s)
(cd $W/tree && env HOME=$W/home make quick) </dev/null >$W/quick.log 2>&1; rc=$?
dt=$(( $(date +%s) - t0 ))
closing=$(grep -E '^quick: [0-9]+ passed, [0-9]+ failed$' $W/quick.log | tail -1)
wrote=$(cd $W/home && find . -mindepth 1 -maxdepth 2 | sed 's|^\./||' | sort | tr '\n' ' ')
echo "${closing:-make quick printed no closing line (see $W/quick.log)}"
echo "HOME afterwards: ${wrote:-empty}"
if [ $rc = 0 ] && [[ "$closing" == *" 0 failed" ]] && [[ "$closing" != "quick: 0 passed"* ]]; then
    echo "home: make quick with an empty HOME: ${closing#quick: } in $dt s pass"
    rm -rf $W
else
    grep -E 'FAIL$|Error|error' $W/quick.log | head -5
    echo "home: make quick with an empty HOME: exit $rc, ${closing:-no closing line} in $dt s (kept: $W) FAIL"
    exit 1
fi
