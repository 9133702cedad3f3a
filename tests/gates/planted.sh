#!/bin/bash
# Gates whose limit is "no difference at all" (a net, a connection, a logic function, a
# block's netlist, a Liberty entry's meaning): the smallest fault that crosses them is
# planted by tests/damage.sh (its rows in build/damage/summary.txt); the case just inside
# is the built library, which the same check passes.  Prints
#     gate <gate-id> <case-id> must=<fail|pass> got=<fail|pass> <detail>
# got=fail for "planted" when every planted row of that gate was caught (the gate refused
# each fault); got=pass for "built" when the gate's result on the real build is a pass.
# Needs the damage stage (tests/damage.sh) and the results of make test.
set -u
TOP_DIR=$(cd "$(dirname "$0")/../.." && pwd)
S=$TOP_DIR/build/damage/summary.txt
[ -s $S ] || { echo "planted gates: $S missing (run tests/damage.sh)" >&2; exit 2; }
line() { printf 'gate %s %s must=%s got=%s %s\n' "$1" "$2" "$3" "$4" "$5"; }
planted() { # gate-id regex minimum
    local n c; n=$(grep -cE "$2" $S); c=$(grep -E "$2" $S | grep -c ' caught$')
    line $1 planted fail $([ "$n" -ge "$3" ] && [ "$c" = "$n" ] && echo fail || echo pass) "$c of $n planted fault(s) caught (at least $3 planted; tests/damage.sh)"
}
built() { # gate-id description result-file...
    local id=$1 what=$2 bad=0 n=0 f; shift 2
    for f in "$@"; do n=$((n+1)); [ -f "$f" ] && grep -q ' pass$' "$f" || bad=$((bad+1)); done
    line $id built pass $([ $n -gt 0 ] && [ $bad = 0 ] && echo pass || echo fail) "$what: $((n-bad)) of $n result(s) pass"
}
C=$TOP_DIR/build/thickhop/chk; CS=$TOP_DIR/build/thickhop_src/chk
planted array.rails '^VPWR rail cut' 1
built   array.rails "abutment arrays, one VPWR and one VGND net per row" $C/array.result $CS/array.result
planted lvs.cut '^gate contact of A removed' 2
built   lvs.cut "nand2_1 at both templates" $C/thickhop__nand2_1.result $CS/thickhop_src__nand2_1.result
planted func.logic '^(S and A0 swapped|DN and A swapped|carry node COB cut)' 3
built   func.logic "mux2_1, incdec_1, fa_1 function after extraction" $C/thickhop__mux2_1.result $C/thickhop__incdec_1.result $C/thickhop__fa_1.result
planted build.input '^bad input ' 8
built   build.input "every cell of both templates built" $(ls $C/thickhop__*.result $CS/thickhop_src__*.result 2>/dev/null)
planted verilog.model '^Verilog view: ' 8
built   verilog.model "lib/thickhop.v against the models" $C/verilog.result
planted block.flow '^block: ' 9
built   block.flow "the blocks" $(ls $TOP_DIR/build/blocks/chk/{lockcode,everycell}.result 2>/dev/null)
planted audit.planted '^(Liberty|report): ' 11
built   audit.planted "the independent audit on the built views" $C/audit.result
exit 0
