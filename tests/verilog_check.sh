#!/bin/bash
# verilog_check.sh: check lib/thickhop.v (the thick library's Verilog view).
#   (a) it compiles with Icarus (-gspecify -Wall), with and without -DUSE_POWER_PINS;
#   (b) every logic cell matches its hand-written model cells/<cell>.v (combinational: every
#       input vector; dfrtp_1: cells/dfrtp_1.steps) and its specify paths equal the model's
#       arcs, in both power-pin modes (tests/verilog_check.tcl, one line per cell);
#   (c) planted faults in damaged copies must each be caught: "<fault> <check> caught|FAIL".
# Exit 1 on any failure. Usage: tests/verilog_check.sh [LIB.v]   (default lib/thickhop.v)
set -u
cd "$(dirname "$0")/.."
LIB=${1:-lib/thickhop.v}
CHECK="tclsh tests/verilog_check.tcl"
fail=0
[ -f "$LIB" ] || { echo "verilog_check: no $LIB"; exit 1; }

tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT

# (a) the file alone, both modes: no error, no warning but Icarus' "Timing checks are not supported"
for mode in "" -DUSE_POWER_PINS; do
    if iverilog -gspecify -Wall $mode -o "$tmp/lib.vvp" "$LIB" > "$tmp/compile.log" 2>&1 &&
       ! grep -v 'Timing checks are not supported' "$tmp/compile.log" | grep -q .; then
        echo "compile ${mode:-(no power pins)} PASS"
    else
        echo "compile ${mode:-(no power pins)} FAIL"; sed 's/^/  /' "$tmp/compile.log" | head -20; fail=1
    fi
done
# the committed view equals a fresh generation (only when checking lib/thickhop.v itself)
if [ "$LIB" = lib/thickhop.v ]; then
    if tclsh scripts/verilog.tcl "$tmp/regen.v" > /dev/null && cmp -s "$tmp/regen.v" "$LIB"; then
        echo "regenerate PASS lib/thickhop.v is current"
    else
        echo "regenerate FAIL lib/thickhop.v differs from scripts/verilog.tcl's output (run: tclsh scripts/verilog.tcl)"; fail=1
    fi
fi

# (b) function and arcs per cell, both modes
for mode in "" -DUSE_POWER_PINS; do
    echo "== $LIB ${mode:-(no power pins)}"
    $CHECK "$LIB" $mode || fail=1
done

# plant FAULT CHECK MODE SED_SCRIPT: apply the sed script to a copy of $LIB; the check must fail
plant() {
    local fault=$1 check=$2 mode=$3 script=$4 copy="$tmp/$1.v"
    sed -e "$script" "$LIB" > "$copy"
    if cmp -s "$copy" "$LIB"; then
        echo "$fault $check FAIL (fault not planted)"; fail=1; return
    fi
    if $CHECK "$copy" $mode > "$tmp/$fault.log" 2>&1; then
        echo "$fault $check FAIL (not caught)"; fail=1
    else
        echo "$fault $check caught ($(grep -m1 -E 'FAIL' "$tmp/$fault.log" | cut -c1-100))"
    fi
}
echo "== planted faults"
plant nand2_1_as_and   function "" \
    '/^module thickhop__nand2_1 /,/^endmodule/s/assign Y = ~(A & B);/assign Y = (A \& B);/'
plant mux2_1_ports_swapped ports "" \
    '/^module thickhop__mux2_1 /,/^);/{s/^    A0,$/    @@A1,/;s/^    A1,$/    A0,/;s/@@//}'
plant dfrtp_1_sync_reset function "" \
    '/^module thickhop__dfrtp_1 /,/^endmodule/s/always @(posedge CLK or negedge RESET_B)/always @(posedge CLK)/'
plant dfrtp_1_no_hold function -DUSE_POWER_PINS \
    '/^module thickhop__dfrtp_1 /,/^endmodule/s/always @(posedge CLK or negedge RESET_B)/always @(CLK or negedge RESET_B)/'
plant nand2_1_arc_sense specify "" \
    '/^module thickhop__nand2_1 /,/^endmodule/s/(A -=> Y)/(A +=> Y)/'
plant nor2_1_arc_missing specify -DUSE_POWER_PINS \
    '/^module thickhop__nor2_1 /,/^endmodule/{/(B -=> Y)/d}'
plant inv_1_power_unguarded compile "" \
    '/^module thickhop__inv_1 /,/^);/{/^`ifdef USE_POWER_PINS$/d;/^`endif$/d}'
plant fa_1_missing compile -DUSE_POWER_PINS \
    's/^module thickhop__fa_1 /module thickhop__fa_1x /'

[ $fail = 0 ] && echo "verilog_check: PASS" || echo "verilog_check: FAIL"
exit $fail
