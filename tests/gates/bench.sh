#!/bin/bash
# Gates of the benches at their limits (issue 15 item 2): for each gate a case just past
# its limit on each side and of each kind (must fail) and one just inside (must pass),
# run through the very procedure or ngspice expression the bench judges with.
#   lsup.*           scripts/lsup_bench.tcl  (tests/gates/bench_lsup.tcl: its gate procs
#                    and generated ngspice expressions, one small deck without models)
#   size.*           scripts/size.tcl        (tests/gates/bench_size.tcl: its choice procs
#                    on synthetic candidate rows)
#   size_seq.*       scripts/size_seq.tcl    (tests/gates/bench_size_seq.tcl: the flop's
#                    capture, bound, held-state, proof and model-bin decisions)
#   gmin.*           scripts/gmincheck.tcl selftest cases
#   kitcompare.*     scripts/kitcompare.tcl selftest cases
#   kitcross.*       tests/kitcross.py --selftest --cases
#   audit.lib.*      tests/audit/libaudit.py selftest
#   audit.fig.*      tests/audit/figaudit.py selftest
# stdout: one line per case, nothing else:
#   gate <gate-id> <case-id> must=<fail|pass> got=<fail|pass> <detail>
# ("got=fail": the gate refused the value).  Works in build/gates/bench/ (recreated).
# Exit 0 when every part ran (even if a case came out wrong: compare must with got);
# non-zero, with the reason on stderr, when a part could not run.
set -u
cd "$(dirname "$0")/../.." || exit 2
W=build/gates/bench
rm -rf "$W" && mkdir -p "$W" || { echo "bench.sh: cannot create $W" >&2; exit 2; }
broken=0
# part NAME SUMMARY-REGEX COMMAND...: runs COMMAND into $W/NAME.out; it ran when it printed
# at least one case line and (when SUMMARY-REGEX is set) its last line matches it
part() {
    local name=$1 summary=$2; shift 2
    "$@" >"$W/$name.out" 2>"$W/$name.err"
    local rc=$? n
    n=$(grep -c '^gate ' "$W/$name.out")
    if [ "$n" = 0 ]; then
        echo "bench.sh: $name did not run (exit $rc, no case; see $W/$name.out and .err)" >&2; broken=1; return
    fi
    if [ -n "$summary" ] && ! tail -1 "$W/$name.out" | grep -Eq "$summary"; then
        echo "bench.sh: $name stopped early (exit $rc, last line: $(tail -1 "$W/$name.out"))" >&2; broken=1
    elif [ -z "$summary" ] && [ $rc != 0 ]; then
        echo "bench.sh: $name stopped (exit $rc; see $W/$name.err)" >&2; broken=1
    fi
    grep '^gate ' "$W/$name.out"
}
part lsup "" tclsh tests/gates/bench_lsup.tcl "$W/lsup"
part size "" tclsh tests/gates/bench_size.tcl
part size_seq "" tclsh tests/gates/bench_size_seq.tcl
part gmincheck '^selftest (ok|FAIL)' tclsh scripts/gmincheck.tcl selftest cases
part kitcompare '^selftest (ok|FAIL)' tclsh scripts/kitcompare.tcl selftest cases
part kitcross '^selftest (ok|FAIL)' python3 tests/kitcross.py --selftest --cases
part libaudit '^selftest (ok|FAIL)' python3 tests/audit/libaudit.py selftest
part figaudit '^selftest (ok|FAILED)' python3 tests/audit/figaudit.py selftest
exit $broken
