#!/bin/bash
# The kit guard of every entry point (issue 15, item 4).  Each entry point runs in a
# temporary copy of this tree's tracked files (never in this tree, never on its build/):
#   nokit.make        make                        nokit.make_test   make test
#   nokit.ci          bash .ci/run                nokit.blocks_mk   make -f flow/blocks.mk
#   nokit.lib_sh      a script sourcing scripts/lib.sh (every check script does)
#   nokit.audit       tests/audit/run.sh
# with the environment of each case:
#   no-pdk-root     PDK_ROOT unset                 empty-pdk-root  PDK_ROOT an empty folder
#   partial-kit     PDK_ROOT/sky130A an empty folder
#   pdk-nokit       PDK=nokit, a made-up kit name (PDK_ROOT the real kit)
#   kit             the real kit ($PDK_ROOT, $PDK as given; PDK unset counts as sky130A)
# The entry point is the gate.  got=fail: it refused, exactly as it must without the kit:
# exit status non-zero, its whole output (stdout and stderr) one line that starts with
# "nokit:" and names what is missing, nothing created in the copy (no build/, git status
# clean), within LIMIT s.  got=pass: anything else (it ran on).  The kit case must pass:
# its first output line, or LIMIT s without output, is not nokit.  There the make entry
# points run with -n (past the guard, nothing built; make test would run this test again),
# .ci/run with a stand-in make on PATH (its kit check and set-up run for real), and the
# others are stopped at their first line (never while .ci/setup installs a package).
#   nokit.selftest  this test on damaged copies: the Makefile's guard removed, .ci/run's
#                   guard removed, scripts/lib.sh's guard removed, a kit check that takes
#                   PDK=nokit; each must make a case above come out wrong (must=fail: this
#                   test must fail the damaged copy); intact (must=pass): every case above
#                   as it must be.
# Prints one line per case:  gate <gate-id> <case-id> must=<fail|pass> got=<fail|pass> <detail>
# and a last line "nokit: N cases as they must be, M not"; exit 1 if any is not.
set -u
TOP_DIR=$(cd "$(dirname "$0")/.." && pwd)
"$TOP_DIR/.ci/kitcheck.sh" || exit 1   # no kit: one line "nokit: ..." (the kit cases need it)
LIMIT=3      # seconds: the guard answers in about 0.05 s
STOP=$((LIMIT + 1))   # seconds: an entry point still running then has failed; it is stopped
W=$(mktemp -d "${TMPDIR:-/tmp}/thickhop-nokit.XXXXXX"); trap 'rm -rf "$W"' EXIT
line() { printf 'gate %s %s must=%s got=%s %s\n' "$@"; }
# the tracked files as they are in the work tree, with a git repository of their own
copy_tracked() { "$TOP_DIR/tests/tracked.sh" copy "$1"; }
copy_tracked $W/tree || { echo "nokit: cannot copy the tracked files"; exit 1; }
[ -f $W/tree/Makefile ] && [ -x $W/tree/.ci/kitcheck.sh ] || { echo "nokit: the copy has no Makefile or .ci/kitcheck.sh"; exit 1; }
mkdir -p $W/emptykit $W/partial/sky130A
RUNS=0

declare -A CMD=(
    [make]="make"
    [make_test]="make test"
    [ci]="bash .ci/run"
    [blocks_mk]="make -f flow/blocks.mk"
    [lib_sh]="bash -c 'set -u; . scripts/lib.sh && echo \"lib.sh: kit at \$PDKT\"'"
    [audit]="tests/audit/run.sh"
)
# the kit case runs the make entry points with -n (they must get past the guard, and nothing
# more: make test would run this test again inside the copy) and .ci/run with a stand-in
# make on PATH that only says it was called (the set-up runs for real)
declare -A KITCMD=(
    [make]="make -n"
    [make_test]="make -n test"
    [ci]="PATH=$W/stub:\$PATH bash .ci/run"
    [blocks_mk]="make -n -f flow/blocks.mk"
    [lib_sh]="${CMD[lib_sh]}"
    [audit]="${CMD[audit]}"
)
mkdir -p $W/stub $W/tmp
printf '#!/bin/sh\necho "make $*: the stand-in make of tests/nokit.sh"\n' >$W/stub/make; chmod +x $W/stub/make
ENTRIES="make make_test ci blocks_mk lib_sh audit"
CASES="no-pdk-root empty-pdk-root partial-kit pdk-nokit kit"
# case -> environment (env arguments) and the words the nokit line must name
case_env() {
    case $1 in
        no-pdk-root)    echo "-u PDK_ROOT" ;;
        empty-pdk-root) echo "PDK_ROOT=$W/emptykit" ;;
        partial-kit)    echo "PDK_ROOT=$W/partial" ;;
        pdk-nokit)    echo "PDK=nokit" ;;
        kit)            echo "" ;;
    esac
}
case_names() {
    case $1 in
        no-pdk-root)    echo "PDK_ROOT" ;;
        empty-pdk-root) echo "$W/emptykit/sky130A" ;;
        partial-kit)    echo "$W/partial/sky130A/libs.tech/magic/sky130A.magicrc" ;;
        pdk-nokit)    echo "nokit" ;;
    esac
}

# run TREE CASE CMD: run CMD in TREE (the kit case: in a fresh copy of it, which it may
# fill), in its own process group, stdin /dev/null, TMPDIR inside the work folder; sets RC,
# SECS, OUT (output file) and DIR (where it ran).  In the kit case the run is stopped at its
# first line of output or after LIMIT s; else after STOP s.
run() {
    local tree=$1 cs=$2 cmd=$3 stop=$STOP
    RUNS=$((RUNS + 1)); DIR=$tree; OUT=$W/out$RUNS
    [ $cs = kit ] && { stop=$LIMIT; DIR=$W/kit$RUNS; cp -a $tree $DIR; }
    local t0=$(date +%s%N)
    # as typed at a terminal: no make of ours around it (run from a recipe, MAKELEVEL would
    # make make print "Entering directory" lines)
    (cd $DIR && exec setsid env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEFILES $(case_env $cs) TMPDIR=$W/tmp bash -c "$cmd" </dev/null >$OUT 2>&1) &
    local pid=$! n=0
    RC=running
    while kill -0 $pid 2>/dev/null; do
        if [ $cs = kit ]; then
            # stopped at its first line, but never while .ci/setup installs a package (an
            # apt-get stopped half-way could leave dpkg broken): then at the next line
            grep -qvE '^(setup: (apt-get install|python3 -m pip install) .*)?$' $OUT && break
            grep -qE '^setup: (apt-get install|python3 -m pip install) ' $OUT && stop=900
        fi
        [ $(( ($(date +%s%N) - t0) / 1000000 )) -ge $((stop * 1000)) ] && break
        sleep 0.05
    done
    if kill -0 $pid 2>/dev/null; then
        kill -TERM -- -$pid 2>/dev/null; sleep 0.5; kill -KILL -- -$pid 2>/dev/null; wait $pid 2>/dev/null
    else
        wait $pid; RC=$?
    fi
    SECS=$(awk -v n=$(( $(date +%s%N) - t0 )) 'BEGIN {printf "%.2f", n / 1e9}')
}
# judge CASE: got=fail (refused as it must be without the kit) or pass; sets GOT, WHY
judge() {
    local cs=$1 nl first created
    nl=$(wc -l <$OUT); first=$(head -1 $OUT)
    if [ $cs = kit ]; then
        if [[ "$first" == nokit:* ]]; then GOT=fail; WHY="refused with the kit: '$first'"
        elif [ -n "$first" ]; then GOT=pass; WHY="past the guard: first line '${first:0:70}' after $SECS s"
        else GOT=pass; WHY="past the guard: no output in $LIMIT s"; fi
        return
    fi
    created=$(cd $DIR && { [ -e build ] && echo build/; git status --porcelain --ignored 2>/dev/null | head -3 | tr '\n' ' '; })
    local name=$(case_names $cs)
    GOT=pass
    if [ "$RC" = running ]; then WHY="still running after $STOP s (stopped)"
    elif [ "$RC" = 0 ]; then WHY="exit 0"
    elif [ "$nl" != 1 ]; then WHY="exit $RC, $nl lines of output, first '${first:0:60}'"
    elif [[ "$first" != nokit:* ]]; then WHY="exit $RC, not a nokit line: '${first:0:70}'"
    elif [[ "$first" != *"$name"* ]]; then WHY="exit $RC, the nokit line does not name $name: '$first'"
    elif [ -n "$created" ]; then WHY="exit $RC, created: $created"
    elif awk -v s=$SECS -v l=$LIMIT 'BEGIN {exit !(s > l)}'; then WHY="exit $RC, $SECS s (limit $LIMIT s)"
    else GOT=fail; WHY="exit $RC in $SECS s: $first"; fi
}
bad=0; n=0
for e in $ENTRIES; do
    for cs in $CASES; do
        if [ $cs = kit ]; then run $W/tree $cs "${KITCMD[$e]}"; else run $W/tree $cs "${CMD[$e]}"; fi; judge $cs
        must=fail; [ $cs = kit ] && must=pass
        line nokit.$e $cs $must $GOT "$WHY"
        # a run that left anything in the shared copy: a fresh one for the next
        [ $cs = kit ] || [ -z "$(git -C $W/tree status --porcelain --ignored)" ] || { mv $W/tree $W/dirty$RUNS; copy_tracked $W/tree; }
        n=$((n + 1)); [ $GOT = $must ] || bad=$((bad + 1))
    done
done
intact=$bad

# ---- the test itself on damaged copies: each damage must make one case come out wrong
damage() { # case-id entry env-case description sed-file sed-script
    local id=$1 e=$2 cs=$3 what=$4 f=$5 script=$6
    cp -a $W/tree $W/$id; sed -i "$script" $W/$id/$f
    if cmp -s $W/tree/$f $W/$id/$f; then
        line nokit.selftest $id fail pass "$what: could not be planted in $f"; n=$((n + 1)); bad=$((bad + 1)); return
    fi
    run $W/$id $cs "${CMD[$e]}"; judge $cs
    local got=pass; [ $GOT = pass ] && got=fail     # the entry point ran on: this test fails it
    line nokit.selftest $id fail $got "$what; nokit.$e $cs: got=$GOT ($WHY)"
    n=$((n + 1)); [ $got = fail ] || bad=$((bad + 1))
}
damage makefile-unguarded make no-pdk-root "Makefile without 'include .ci/kitguard.mk'" Makefile '/^include \.ci\/kitguard\.mk$/d'
damage ci-unguarded ci empty-pdk-root ".ci/run without its kit check" .ci/run '/^\.ci\/kitcheck\.sh || exit 1$/d'
damage lib-unguarded lib_sh no-pdk-root "scripts/lib.sh without its kit check" scripts/lib.sh '/kitcheck\.sh" || exit 1$/d'
damage kitcheck-any-pdk lib_sh pdk-nokit ".ci/kitcheck.sh taking any PDK" .ci/kitcheck.sh 's/^    sky130A) ;;$/    *) ;;/'
line nokit.selftest intact pass $([ $intact = 0 ] && echo pass || echo fail) "the entry points' cases above: $intact not as they must be"
n=$((n + 1)); [ $intact = 0 ] || bad=$((bad + 1))
echo "nokit: $((n - bad)) cases as they must be, $bad not"
[ $bad = 0 ]
