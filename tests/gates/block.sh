#!/bin/bash
# Gate cases at the limit (issue 15, item 3): the block timing verdict
# (flow/spec_util.tcl block_verdict, the one flow/block.sh uses) on the routed lockcode
# re-timed by flow/sta.tcl with one number of a copy of its SDC moved, and the spec test
# (tests/spec_check.tcl) on damaged copies of an SDC, a set-up record, the spec and a
# Liberty.  Nothing outside build/gates/block/ is written.
#   bash tests/gates/block.sh      (from anywhere; needs build/blocks/lockcode and
#                                   build/blocks/everycell built by flow/block.sh)
# Prints one line per case:
#   gate <gate-id> <case-id> must=<fail|pass> got=<fail|pass> <detail>
# Exits 0 when every case ran (the runner judges must against got), 2 if it could not run.
set -u
cd "$(dirname "$0")/../.."
ROOT=$(pwd)
# no kit: the kit check's one line "nokit: ..." and exit 2 (the cases did not run)
if [ -x .ci/kitcheck.sh ]; then .ci/kitcheck.sh || exit 2; fi
G=$ROOT/build/gates/block
B=lockcode
S=$ROOT/build/blocks/$B
rm -rf $G && mkdir -p $G || { echo "gates/block: cannot make $G" >&2; exit 2; }
CORNERS=$(tclsh flow/spec_util.tcl corners) || { echo "gates/block: blocks/spec.tcl unreadable" >&2; exit 2; }
for f in $S/$B.odb blocks/$B.sdc; do
    [ -s $f ] || { echo "gates/block: $f missing (make -f flow/blocks.mk blocks)" >&2; exit 2; }
done
for b in lockcode everycell; do for c in $CORNERS; do
    [ -s build/blocks/$b/sta_$c.setup ] || { echo "gates/block: build/blocks/$b/sta_$c.setup missing (make -f flow/blocks.mk blocks)" >&2; exit 2; }
done; done
errors=0

line() { echo "gate $1 $2 must=$3 got=$4 $5"; }

# sta DIR SDC: flow/sta.tcl of the routed lockcode at every spec corner into DIR
sta() {
    mkdir -p $1
    for c in $CORNERS; do
        ( cd $1 && env BLOCK=$B OUT=$1 ODB=$S/$B.odb CORNER=$c SDC=$2 openroad -exit $ROOT/flow/sta.tcl >$1/sta_$c.log 2>&1 ) \
            || { echo "gates/block: STA $c in $1 failed" >&2; return 1; }
    done
}
# verdict DIR -> pass|fail (the block verdict function); anything else is an error
verdict() {
    tclsh flow/spec_util.tcl verdict $B $1 >$1/verdict.log 2>&1
    case $? in 0) echo pass ;; 1) echo fail ;; *) echo error ;; esac
}
# val DIR KEY FIELD: a number of DIR/sta_<corner>.txt for every corner, one a line
vals() { for c in $CORNERS; do awk -v k=$2 -v n=$3 -v c=$c '$1==k{print $n, c}' $1/sta_$c.txt; done; }
# sdc_with SED-EXPR OUT: a copy of the block SDC with one number moved (checked to change)
sdc_with() {
    sed -E "$1" blocks/$B.sdc >$2
    ! cmp -s blocks/$B.sdc $2 || { echo "gates/block: '$1' changed nothing" >&2; return 1; }
}
# outcome DIR: the worst setup/hold slack (ps, corner) and the violators per corner
outcome() {
    local c s=x h=x v=
    s=$(vals $1 wns_ns 2 | sort -g | head -1 | awk '{printf "%.3f ps at %s", $1 * 1000, $2}')
    h=$(vals $1 whs_ns 2 | sort -g | head -1 | awk '{printf "%.3f ps at %s", $1 * 1000, $2}')
    for c in $CORNERS; do
        v="$v ${c%%_*}:$(awk '$1=="viol_max_slew"{a=$2} $1=="viol_max_capacitance"{b=$2} $1=="viol_max_fanout"{f=$2} END{print a "/" b "/" f}' $1/sta_$c.txt)"
    done
    echo "worst setup $s, worst hold $h, violators slew/cap/fanout$v"
}
# case_sta GATE CASE MUST SED-EXPR DETAIL: time a copy of the SDC with one number moved
case_sta() {
    local d=$G/$1.$2
    mkdir -p $d
    if sdc_with "$4" $d/$B.sdc && sta $d $d/$B.sdc; then
        local got=$(verdict $d)
        [ $got = error ] && { errors=1; got=fail; }
        line $1 $2 $3 $got "$5; $(outcome $d)"
    else
        errors=1; line $1 $2 $3 fail "ERROR: the case did not run"
    fi
}

# ---------------------------------------------------------------- base: the routed block
sta $G/base $ROOT/blocks/$B.sdc || exit 2
[ "$(verdict $G/base)" = pass ] || { echo "gates/block: the unchanged lockcode fails its verdict: $(cat $G/base/verdict.log)" >&2; exit 2; }
P=$(tclsh flow/spec_util.tcl get blocks $B clock period)
UH=$(tclsh flow/spec_util.tcl get blocks $B uncertainty hold)
read W WC < <(vals $G/base wns_ns 2 | sort -g | head -1)
read H HC < <(vals $G/base whs_ns 2 | sort -g | head -1)

# ---------------------------------------------------------------- block.setup_slack
# every setup (and recovery) slack moves with the period one for one
for s in -1 +1; do
    p=$(awk -v p=$P -v w=$W -v s=$s 'BEGIN{printf "%.6f", p - w + s / 1000}')
    case_sta block.setup_slack slack${s}ps $([ $s = -1 ] && echo fail || echo pass) \
        "/create_clock/s/-period [0-9.]+/-period $p/" \
        "period $P -> $p ns (base worst setup slack $W ns at $WC)"
done
# ---------------------------------------------------------------- block.hold_slack
# every hold (and removal) slack moves against the hold uncertainty one for one
for s in -1 +1; do
    u=$(awk -v u=$UH -v h=$H -v s=$s 'BEGIN{printf "%.6f", u + h - s / 1000}')
    case_sta block.hold_slack slack${s}ps $([ $s = -1 ] && echo fail || echo pass) \
        "s/set_clock_uncertainty -hold [0-9.]+/set_clock_uncertainty -hold $u/" \
        "hold uncertainty $UH -> $u ns (base worst hold slack $H ns at $HC)"
done

# ---------------------------------------------------------------- design-rule limits
# the limit one step below the worst pin (or half-way to the next lower value) fails: the
# worst pin violates, and every pin that shares its value (the pins of one net show one
# slew); the limit one step above the worst (0 violators) passes.  The pins of every
# corner come from the base run (sta_<corner>.drv: report_check_types, every pin).
worstpins() {   # KIND ("slew" "capacitance" "fanout"): "value pin corner", worst first
    for c in $CORNERS; do
        awk -v k="max $1" -v c=$c '$0==k{on=1; next} /^max /{on=0} on && /\((MET|VIOLATED)\)/{print $3, $1, c}' $G/base/sta_$c.drv
    done | sort -g -r -k1,1
}
for kv in "slew slew max_transition 0.001 max_slew" "capacitance cap max_capacitance 0.0001 max_capacitance" \
          "fanout fanout max_fanout 1 max_fanout"; do
    set -- $kv; kind=$1; tag=$2; cmd=$3; step=$4; key=$5
    read wv wp wc < <(worstpins $kind | head -1)
    nv=$(worstpins $kind | awk -v w=$wv '$1 < w {print $1; exit}')
    # just below the worst: one step, or half-way to the next pin if that is closer
    lo=$(awk -v w=$wv -v n=${nv:-0} -v s=$step 'BEGIN{d = (w - n) / 2; if (d > s) d = s; printf "%.6f", w - d}')
    hi=$(awk -v w=$wv -v s=$step 'BEGIN{printf "%.6f", w + s}')
    # fanout is a count: one below the worst fails, the worst itself (slack 0) passes
    [ $kind = fanout ] && { lo=$(awk -v w=$wv 'BEGIN{print w - 1}'); hi=$wv; }
    case_sta block.$key ${tag}-over-limit fail "s/set_$cmd [0-9.]+/set_$cmd $lo/" \
        "set_$cmd $lo (worst $wv at $wp, $wc; next ${nv:-none})"
    case_sta block.$key ${tag}-at-limit pass "s/set_$cmd [0-9.]+/set_$cmd $hi/" \
        "set_$cmd $hi (worst $wv at $wp, $wc)"
done

# ---------------------------------------------------------------- the spec test
# spec_case GATE CASE MUST ARGS...: tests/spec_check.tcl on the copies named by ARGS
R=$G/spec/records
mkdir -p $R $G/spec/lib
for b in lockcode everycell; do mkdir -p $R/$b; cp build/blocks/$b/sta_*.setup build/blocks/$b/sta_*.log $R/$b/; done
cp lib/thickhop__*.lib $G/spec/lib/
spec_case() {
    local gate=$1 cs=$2 must=$3; shift 3
    local out=$G/spec/$gate.$cs.out
    tclsh tests/spec_check.tcl -records $R "$@" >$out 2>&1
    local rc=$? got
    case $rc in 0) got=pass ;; 1) got=fail ;; *) got=fail; errors=1 ;; esac
    local first=$(grep -m1 'MISMATCH$' $out | cut -c1-200)
    line $gate $cs $must $got "$(tail -1 $out)${first:+; first: $first}$([ $rc -gt 1 ] && echo ' ERROR: spec_check could not run')"
}
libs_all="$(ls $G/spec/lib/thickhop__*.lib | tr '\n' ' ')"

# spec.sdc: the block SDC by value
cp blocks/$B.sdc $G/spec/unchanged.sdc
spec_case spec.sdc unchanged pass -sdc $B=$G/spec/unchanged.sdc
# the same values written otherwise (by value, not text)
{
    echo "create_clock -period 40 -name clk -waveform {0 20.000} [get_ports {CLK}]"
    echo "set_propagated_clock [all_clocks]"
    echo "set_clock_uncertainty 0.250 clk"
    for p in D\[5\] D\[4\] D\[3\] D\[2\] D\[1\] D\[0\]; do echo "set_output_delay -max 1 -clock [get_clocks clk] [get_ports {$p}]"; echo "set_output_delay -min 1.000 -clock clk [get_ports {$p}]"; done
    echo "set_input_delay 1e0 -clock clk [get_ports {RESET_B}]"
    echo "set_input_delay 1.0 -clock clk [get_ports {EN DN}]"
    echo "set_load -pin_load 5e-3 [get_ports {D[*]}]"
    echo "set_input_transition 0.50 [get_ports {CLK EN DN RESET_B}]"
    echo "set_timing_derate -late 1.050"
    echo "set_timing_derate -early 0.950"
    echo "set_max_fanout 10.0 [current_design]"
    echo "set_max_capacitance 80e-3 [current_design]"
    echo "set_max_transition 4 [current_design]"
} >$G/spec/rewritten.sdc
spec_case spec.sdc same-values-rewritten pass -sdc $B=$G/spec/rewritten.sdc
sed -E '/create_clock/s/-period 40.0/-period 40.001/' blocks/$B.sdc >$G/spec/period+1ps.sdc
spec_case spec.sdc period+1ps fail -sdc $B=$G/spec/period+1ps.sdc
sed -E '/create_clock/s/-period 40.0/-period 39.999/' blocks/$B.sdc >$G/spec/period-1ps.sdc
spec_case spec.sdc period-1ps fail -sdc $B=$G/spec/period-1ps.sdc
{ sed '/set_input_delay/d' blocks/$B.sdc
  echo "set_input_delay 1.0 -clock clk [get_ports {DN RESET_B}]"
  echo "set_input_delay 1.001 -clock clk [get_ports {EN}]"; } >$G/spec/indelay+1ps.sdc
spec_case spec.sdc input-delay+1ps fail -sdc $B=$G/spec/indelay+1ps.sdc
{ cat blocks/$B.sdc; echo "set_false_path -from [get_ports RESET_B]"; } >$G/spec/extra.sdc
spec_case spec.sdc extra-constraint fail -sdc $B=$G/spec/extra.sdc

# spec.derate: in an SDC and in a set-up record
spec_case spec.derate unchanged pass -sdc $B=$G/spec/unchanged.sdc
sed -E 's/set_timing_derate -late 1.05/set_timing_derate -late 1.051/' blocks/$B.sdc >$G/spec/late.sdc
spec_case spec.derate sdc-late+0.001 fail -sdc $B=$G/spec/late.sdc
R2=$G/spec/records_early; cp -r $R $R2
sed -i -E 's/^derate.early 0.95$/derate.early 0.949/' $R2/$B/sta_ss_100C_3v00.setup
cmp -s $R/$B/sta_ss_100C_3v00.setup $R2/$B/sta_ss_100C_3v00.setup && { echo "gates/block: record derate not found" >&2; errors=1; }
spec_case spec.derate setup-early-0.001 fail -records $R2

# spec.rc_pair: the RC of a corner run, and the spec's own pairing
spec_case spec.rc_pair unchanged pass
R3=$G/spec/records_swap; cp -r $R $R3
for k in rc.corner rc.rules rc.rules_md5; do
    a=$(grep "^$k " $R/$B/sta_tt_025C_3v30.setup); z=$(grep "^$k " $R/$B/sta_ss_100C_3v00.setup)
    sed -i "s|^$k .*|$z|" $R3/$B/sta_tt_025C_3v30.setup; sed -i "s|^$k .*|$a|" $R3/$B/sta_ss_100C_3v00.setup
done
spec_case spec.rc_pair record-swap-tt-ss fail -records $R3
sed -E '/^ *tt_025C_3v30 \{/s/rc nom rules rules.openrcx.sky130A.nom/rc max rules rules.openrcx.sky130A.max/;
        /^ *ss_100C_3v00 \{/s/rc max rules rules.openrcx.sky130A.max/rc nom rules rules.openrcx.sky130A.nom/' blocks/spec.tcl >$G/spec/spec_swap.tcl
cmp -s blocks/spec.tcl $G/spec/spec_swap.tcl && { echo "gates/block: spec pairing not found" >&2; errors=1; }
spec_case spec.rc_pair spec-swap-tt-ss fail -spec $G/spec/spec_swap.tcl

# spec.lib_limits: the Liberty's limits
spec_case spec.lib_limits unchanged pass -libs "$libs_all"
mkdir -p $G/spec/lib_mt $G/spec/lib_mc
cp $G/spec/lib/*.lib $G/spec/lib_mt/; cp $G/spec/lib/*.lib $G/spec/lib_mc/
sed -i -E 's/default_max_transition : 4.0;/default_max_transition : 4.001;/' $G/spec/lib_mt/thickhop__tt_025C_3v30.lib
spec_case spec.lib_limits default-max-transition+1ps fail -libs "$(ls $G/spec/lib_mt/*.lib | tr '\n' ' ')"
# one output pin (the first: buf_2 X) at 0.0801 pF
awk '!done && /max_capacitance : 0.08;/ {sub(/0.08;/, "0.0801;"); done=1} {print}' $G/spec/lib/thickhop__ss_100C_3v00.lib >$G/spec/lib_mc/thickhop__ss_100C_3v00.lib
spec_case spec.lib_limits pin-max-capacitance+0.1fF fail -libs "$(ls $G/spec/lib_mc/*.lib | tr '\n' ' ')"

exit $((errors ? 2 : 0))
