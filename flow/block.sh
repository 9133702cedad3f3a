#!/bin/bash
# The block flow of issue 6 for one block: flow/block.sh BLOCK   (from the repository root;
# make -f flow/blocks.mk build/blocks/chk/BLOCK.result).  Inputs: blocks/BLOCK.v (RTL),
# blocks/BLOCK.sdc, blocks/spec.tcl, blocks/BLOCK_model.py (writes the vectors), blocks/BLOCK_tb.v, and
# blocks/BLOCK.require (cells the routed block must contain; mandatory).
# Steps: synth (Yosys) -> gate sim -> P&R (OpenROAD) -> STA at the spec's corners with
# OpenRCX parasitics (blocks/spec.tcl) -> timing verdict -> merge (Magic, flat
# GDS) -> Magic drc(full) + extraction -> KLayout deck -> LVS (netgen) -> routed sim.
# Writes build/blocks/BLOCK/ (all outputs, summary.txt) and build/blocks/chk/BLOCK.result;
# exits 1 if any check fails.
# env knobs: UTIL (placement utilisation target, %), SKIP_PNR=1 (reuse the routed DEF),
# NETLIST_OVERRIDE / MODEL_ARGS / LVS_SCHEM_OVERRIDE / LVS_VERILOG (for trying a fault by
# hand; a result made with any knob but UTIL fails: it is not a sign-off).
set -u
B=$1
cd "$(dirname "$0")/.."
.ci/kitcheck.sh || exit 1
ROOT=$(pwd)
D=$ROOT/build/blocks/$B
mkdir -p $D $ROOT/build/blocks/chk
LIB_TT=$ROOT/lib/thickhop__tt_025C_3v30.lib
TLEF=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
[ -f $ROOT/build/blocks/platform/stamp ] || bash $ROOT/flow/platform.sh || exit 1
: >$D/steps.txt
T_ALL=$(date +%s.%N)
ok=1

# step NAME CMD...: run, time, log to $D/NAME.log; returns the command's status
step() {
    local name=$1; shift
    local t0=$(date +%s.%N)
    "$@" >$D/$name.log 2>&1
    local rc=$?
    local dt=$(echo "$(date +%s.%N) - $t0" | bc)
    printf '%-12s %6.1f s  rc=%d\n' $name $dt $rc >>$D/steps.txt
    printf 'BLOCKS-STEP %-10s %-12s %6.1f s %s\n' $B $name $dt "$( [ $rc = 0 ] && echo ok || echo "FAILED (rc=$rc, $D/$name.log)")"
    return $rc
}
fail() { ok=0; echo "BLOCKS-FAIL $B: $*"; echo "FAIL: $*" >>$D/failures.txt; }
: >$D/failures.txt

# ---------------------------------------------------------------- synthesis
step synth env BLOCK=$B RTL=$ROOT/blocks/$B.v LIB=$LIB_TT OUT=$D yosys -q -l $D/yosys.log -c $ROOT/flow/synth.tcl \
    || fail synth
NET_SYN=${NETLIST_OVERRIDE:-$D/$B.syn.v}
# only our cells in the netlist
cellcheck() {   # file: every instantiated module is thickhop__*, no kit cell name anywhere
    local bad
    bad=$(grep -oE '^\s*[A-Za-z_\\][^ ]*\s+[^ ]+\s*\(' $1 | awk '{print $1}' | grep -v '^thickhop__' | grep -v '^module$' | sort -u)
    if [ -n "$bad" ] || grep -q 'sky130_fd_sc' $1; then echo "cells not of thickhop in $1: $bad"; return 1; fi
    return 0
}
step cellcheck cellcheck $NET_SYN || fail "netlist has a cell not of thickhop"

# ---------------------------------------------------------------- vectors + gate sim
step model python3 $ROOT/blocks/${B}_model.py $D/vectors.txt ${MODEL_ARGS:-} || fail model
simrun() {   # netlist tag
    iverilog -g2012 -o $D/sim_$2.vvp $ROOT/lib/thickhop.v $1 $ROOT/blocks/${B}_tb.v || return 2
    vvp -n $D/sim_$2.vvp +VEC=$D/vectors.txt >$D/sim_$2.out 2>&1; local rc=$?
    cat $D/sim_$2.out
    [ $rc = 0 ] && grep -q '^SIM PASS' $D/sim_$2.out
}
step sim_syn simrun $NET_SYN syn || fail "gate-level simulation (synthesized netlist)"

# ---------------------------------------------------------------- P&R
if [ "${SKIP_PNR:-0}" != 1 ]; then
    ( cd $D && step pnr env BLOCK=$B OUT=$D LIB_TT=$LIB_TT THICK_LEF=$ROOT/build/blocks/platform/thickhop_cuts.lef \
        UTIL=${UTIL:-40} openroad -exit $ROOT/flow/pnr.tcl ) || fail "place and route"
    grep 'PNR-STEP' $D/pnr.log | sed "s/^/    /"
fi
route_drc=$(awk '$1=="route_drc"{print $2}' $D/$B.pnr.rpt 2>/dev/null); route_drc=${route_drc:-NA}
[ "$route_drc" = 0 ] || fail "detailed route DRC $route_drc"
tapgap=$(awk '$1=="tap_gap_um"{print $2}' $D/$B.pnr.rpt 2>/dev/null)
awk -v g=${tapgap:-99} 'BEGIN{exit !(g <= 29.0)}' || fail "tap gap ${tapgap:-?} um > 29 um"
step cellcheck2 cellcheck $D/$B.route.v || fail "routed netlist has a cell not of thickhop"
if awk '/^COMPONENTS/,/^END COMPONENTS/' $D/$B.def | grep -E '^\s+- ' | awk '{print $3}' | grep -v '^thickhop__' | grep -q .; then
    fail "DEF has a component not of thickhop"
fi

# ---------------------------------------------------------------- STA
# every corner of blocks/spec.tcl, each with its Liberty and the kit's OpenRCX rules of its
# RC corner (flow/sta.tcl); the verdict is flow/spec_util.tcl's block_verdict (setup and
# hold slack >= 0, no max-slew/capacitance/fanout violator, every loaded net extracted)
CORNERS=$(tclsh $ROOT/flow/spec_util.tcl corners) || fail "blocks/spec.tcl unreadable"
for c in $CORNERS; do
    ( cd $D && step sta_$c env BLOCK=$B OUT=$D CORNER=$c SDC=$ROOT/blocks/$B.sdc \
        openroad -exit $ROOT/flow/sta.tcl ) || fail "STA $c"
done
step timing tclsh $ROOT/flow/spec_util.tcl verdict $B $D || fail "timing: $(grep -h 'FAIL$' $D/timing.log | tr '\n' ';')"
stav() { awk -v k=$2 '$1==k{print $2}' $D/sta_$1.txt 2>/dev/null; }
timing=$(tail -1 $D/timing.log | awk '{print $NF}')

# ---------------------------------------------------------------- merge, Magic DRC, extraction
step merge env BLOCK=$B OUT=$D CELLS=$ROOT/build/blocks/cells TLEF=$TLEF $MAGIC $ROOT/flow/merge.tcl </dev/null || fail "merge"
step signoff env BLOCK=$B OUT=$D $MAGIC $ROOT/flow/signoff.tcl </dev/null || fail "magic signoff"
magic_drc=$(awk '$1=="magic_drc"{print $2}' $D/$B.magic_drc 2>/dev/null); magic_drc=${magic_drc:-NA}
[ "$magic_drc" = 0 ] || fail "Magic DRC $magic_drc"

# ---------------------------------------------------------------- KLayout
rm -f $D/$B.lyrdb
step klayout klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=$D/$B.gds -rd top_cell=$B \
    -rd report=$D/$B.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 || fail klayout
klayout_drc=NA
[ -s $D/$B.lyrdb ] && klayout_drc=$(grep -c '<item>' $D/$B.lyrdb)
[ "$klayout_drc" = 0 ] || fail "KLayout DRC $klayout_drc"
# the hierarchical GDS (cells as structures, as a user merges our cell GDS)
step klayout_hier klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=$D/${B}_hier.gds -rd top_cell=${B}_hier \
    -rd report=$D/${B}_hier.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 || fail klayout_hier
klayout_hier=NA
[ -s $D/${B}_hier.lyrdb ] && klayout_hier=$(grep -c '<item>' $D/${B}_hier.lyrdb)
[ "$klayout_hier" = 0 ] || fail "KLayout DRC of the hierarchical GDS $klayout_hier"
klayout_drc=$klayout_drc/$klayout_hier

# ---------------------------------------------------------------- LVS
lvsrun() {
    python3 $ROOT/flow/v2spice.py ${LVS_VERILOG:-$D/$B.route.pwr.v} $B $D/$B.lvs_schem.spice $ROOT/build/blocks/cells/thickhop__*.cdl || return 2
    [ -n "${LVS_SCHEM_OVERRIDE:-}" ] && cp $LVS_SCHEM_OVERRIDE $D/$B.lvs_schem.spice
    rm -f $D/$B.lvs.out
    netgen -batch lvs "$D/ext/$B.spice $B" "$D/$B.lvs_schem.spice $B" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl $D/$B.lvs.out
    python3 $ROOT/flow/lvs_result.py $D/$B.lvs.out
}
step lvs lvsrun; lvs_rc=$?
lvs=$(tail -1 $D/lvs.log | awk '{print $NF}')
[ $lvs_rc = 0 ] && [ "$lvs" = match ] || { lvs=${lvs:-fail}; [ "$lvs" = match ] && lvs=fail; fail "LVS ($lvs)"; }

# ---------------------------------------------------------------- routed netlist sim
step sim_route simrun $D/$B.route.v route || fail "gate-level simulation (routed netlist)"
sim=ok
grep -q '^SIM PASS' $D/sim_syn.out 2>/dev/null && grep -q '^SIM PASS' $D/sim_route.out 2>/dev/null || sim=FAIL

# ---------------------------------------------------------------- required cells
# blocks/<block>.require is mandatory: without it a block's content would go unchecked
if [ -s $ROOT/blocks/$B.require ]; then
    for c in $(grep -v '^#' $ROOT/blocks/$B.require); do
        grep -qE "^\s+- \S+ thickhop__$c " $D/$B.def || fail "cell thickhop__$c missing from the routed block"
    done
else
    fail "blocks/$B.require is missing or empty"
fi
# a result made with one of the test knobs is not a sign-off (make test unexports them)
knobs=""
for k in SKIP_PNR NETLIST_OVERRIDE MODEL_ARGS LVS_SCHEM_OVERRIDE LVS_VERILOG; do [ -n "${!k:-}" ] && knobs="$knobs $k=${!k}"; done
[ -z "$knobs" ] || fail "run with knobs:$knobs (not a sign-off)"

# ---------------------------------------------------------------- summary
rv() { awk -v k=$1 '$1==k{print $2}' $D/$B.pnr.rpt 2>/dev/null; }
ncell=$(awk '$1=="cell" && $2!~/__(tap|fill_[124]|decap_4)$/{n+=$3} END{print n+0}' $D/$B.pnr.rpt 2>/dev/null)
nall=$(awk '$1=="cell"{n+=$3} END{print n+0}' $D/$B.pnr.rpt 2>/dev/null)
util=$(rv util_pct); area=$(rv logic_area_um2); core=$(rv core_area_um2); die=$(awk '$1=="die_um"{print $2" x "$3}' $D/$B.pnr.rpt)
wall=$(echo "$(date +%s.%N) - $T_ALL" | bc)
verdict=pass; [ $ok = 1 ] || verdict=FAIL
{
    echo "block $B  ($(date -u +%Y-%m-%dT%H:%MZ), $(nproc) cores)"
    printf '%-28s %s\n' "logic cells" "$ncell (all instances incl. tap/decap/fill: $nall)"
    printf '%-28s %s\n' "logic cell area" "$area um2"
    printf '%-28s %s\n' "die / core" "$die um / $core um2"
    printf '%-28s %s\n' "utilisation" "$util % (logic cells / core)"
    for c in $CORNERS; do
        printf '%-28s %s\n' "$c slack / Fmax" "setup $(stav $c wns_ns) ns, hold $(stav $c whs_ns) ns / $(stav $c fmax_mhz) MHz ($(stav $c fmax_r2r_mhz) MHz reg-to-reg), RC $(awk '$1=="rc.corner"{print $2}' $D/sta_$c.setup 2>/dev/null)"
        printf '%-28s %s\n' "" "max slew / cap / fanout: worst $(stav $c worst_max_slew) ns / $(stav $c worst_max_capacitance) pF / $(stav $c worst_max_fanout), violators $(stav $c viol_max_slew)/$(stav $c viol_max_capacitance)/$(stav $c viol_max_fanout)"
    done
    printf '%-28s %s\n' "timing verdict" "$timing (flow/spec_util.tcl block_verdict)"
    printf '%-28s %s\n' "route DRC (TritonRoute)" "$route_drc"
    printf '%-28s %s\n' "taps" "widest gap between taps $(rv tap_gap_um) um (<= 29), row end to tap $(rv tap_end_gap_um) um"
    printf '%-28s %s\n' "Magic drc(full)" "$magic_drc"
    printf '%-28s %s\n' "KLayout sky130A_mr" "$klayout_drc"
    printf '%-28s %s\n' "LVS (netgen)" "$lvs"
    printf '%-28s %s\n' "simulation" "synthesized: $(grep -o 'SIM [A-Z]*.*' $D/sim_syn.out 2>/dev/null | head -1), routed: $(grep -o 'SIM [A-Z]*.*' $D/sim_route.out 2>/dev/null | head -1)"
    echo "cells:"
    awk '$1=="cell"{printf "    %-22s %s\n", $2, $3}' $D/$B.pnr.rpt 2>/dev/null
    echo "wall time per step:"
    sed 's/^/    /' $D/steps.txt
    printf '    %-12s %6.1f s\n' total $wall
    [ -s $D/failures.txt ] && { echo "failures:"; sed 's/^/    /' $D/failures.txt; }
    echo "verdict $verdict"
} >$D/summary.txt
r3() { [ -n "$1" ] && printf '%.3f' "$1" 2>/dev/null || echo NA; }
setup=; hold=
for c in $CORNERS; do setup="$setup,${c%%_*}:$(r3 $(stav $c wns_ns))"; hold="$hold,${c%%_*}:$(r3 $(stav $c whs_ns))"; done
line="$B cells=$ncell util=${util}% setup_ns=${setup#,} hold_ns=${hold#,} fmax_tt=$(stav tt_025C_3v30 fmax_mhz) fmax_ss=$(stav ss_100C_3v00 fmax_mhz) timing=${timing:-NA} magic=$magic_drc klayout=$klayout_drc lvs=$lvs sim=$sim route_drc=$route_drc $verdict"
echo "$line" >$ROOT/build/blocks/chk/$B.result
echo "$line"
[ $ok = 1 ]
