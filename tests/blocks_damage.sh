#!/bin/bash
# Planted faults of the block flow (issue 6): each must be caught.  Needs the built
# blocks (make -f flow/blocks.mk blocks).  Works on copies in build/blocks/damage/ only.
#   sim  : the gate-level simulation against the Python model must FAIL
#   lvs  : netgen against the layout extraction must not match
# Prints "caught" or "MISSED" per fault; exits 1 if any is missed.
set -u
cd "$(dirname "$0")/.."
.ci/kitcheck.sh || exit 2   # no kit: one line "nokit: ...", and this campaign did not run
ROOT=$(pwd)
W=$ROOT/build/blocks/damage
rm -rf $W; mkdir -p $W
SETUP=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
missed=0
report() {  # name, 0 = caught
    if [ "$2" = 0 ]; then printf '  %-62s caught\n' "$1"; else printf '  %-62s MISSED\n' "$1"; missed=$((missed + 1)); fi
}
for b in lockcode everycell; do
    [ -s build/blocks/$b/$b.syn.v ] && [ -s build/blocks/$b/ext/$b.spice ] || {
        echo "blocks_damage: build/blocks/$b is not built (make -f flow/blocks.mk blocks)"; exit 2; }
done

# sim NETLIST BLOCK VECTORS TAG: 0 if the simulation FAILS (fault caught)
simfails() {
    iverilog -g2012 -o $W/$4.vvp lib/thickhop.v $1 blocks/$2_tb.v >$W/$4.log 2>&1 || return 0
    vvp -n $W/$4.vvp +VEC=$3 >>$W/$4.log 2>&1 && grep -q '^SIM PASS' $W/$4.log && return 1
    return 0
}
# lvs LAYOUT_SPICE SCHEM_SPICE BLOCK TAG: 0 if LVS does NOT match (fault caught)
lvsfails() {
    netgen -batch lvs "$1 $3" "$2 $3" $SETUP $W/$4.lvs >$W/$4.netgen.log 2>&1
    python3 flow/lvs_result.py $W/$4.lvs >/dev/null && return 1
    return 0
}
# swap two pins of one instance: swappins IN OUT INSTANCE PIN1 PIN2 (nets stay where they
# are elsewhere, so the function changes)
swappins() {
    python3 - "$@" <<'PY'
import re, sys
src, dst, inst, p1, p2 = sys.argv[1:6]
t = open(src).read()
m = re.search(r'(thickhop__\w+\s+' + re.escape(inst) + r'\s*\()(.*?)(\)\s*;)', t, re.S)
if not m:
    sys.exit('swappins: no instance %s' % inst)
body = m.group(2)
c1 = re.search(r'\.' + p1 + r'\(([^()]*)\)', body)
c2 = re.search(r'\.' + p2 + r'\(([^()]*)\)', body)
if not (c1 and c2) or c1.group(1) == c2.group(1):
    sys.exit('swappins: pins %s %s of %s not found or on one net' % (p1, p2, inst))
body2 = body.replace(c1.group(0), '.@@1(' + c2.group(1) + ')').replace(c2.group(0), '.' + p2 + '(' + c1.group(1) + ')').replace('.@@1(', '.' + p1 + '(')
open(dst, 'w').write(t[:m.start(2)] + body2 + t[m.end(2):])
PY
}
# swap two net names in a netlist's pin connections: swapnets IN OUT NET1 NET2
swapnets() {
    python3 - "$@" <<'PY'
import re, sys
src, dst, a, b = sys.argv[1:5]
t = open(src).read()
pa, pb = '(' + a + ')', '(' + b + ')'
n = t.count(pa) + t.count(pb)
t = t.replace(pa, '(@@SWAP@@)').replace(pb, pa).replace('(@@SWAP@@)', pb)
open(dst, 'w').write(t)
if n < 2:
    sys.exit('swapnets: %s / %s not found' % (a, b))
PY
}

echo "block flow planted faults:"
# ---------------------------------------------------------------- lockcode
L=build/blocks/lockcode
python3 blocks/lockcode_model.py $W/lockcode.vec >/dev/null
python3 blocks/lockcode_model.py $W/lockcode_bad.vec --damage >/dev/null
# the untouched netlists must pass (else every fault below is "caught" for nothing)
simfails $L/lockcode.syn.v lockcode $W/lockcode.vec lc_ok && { echo "blocks_damage: good lockcode netlist fails its simulation"; exit 2; }
swapnets $L/lockcode.syn.v $W/lockcode_swap.syn.v 'D[0]' 'D[1]' || exit 2
simfails $W/lockcode_swap.syn.v lockcode $W/lockcode.vec lc_swap; report "lockcode: synthesized netlist, D[0] and D[1] swapped (sim)" $?
simfails $L/lockcode.syn.v lockcode $W/lockcode_bad.vec lc_model; report "lockcode: model formula count/4-1 instead of -2 (sim)" $?
swappins $L/lockcode.route.v $W/lockcode_swap.route.v '\g_cnt[2].u_id' A DN || exit 2
simfails $W/lockcode_swap.route.v lockcode $W/lockcode.vec lc_rswap; report "lockcode: routed netlist, A and DN of incdec g_cnt[2] swapped (sim)" $?
# LVS: the good schematic must match, the damaged ones must not
lvsfails $L/ext/lockcode.spice $L/lockcode.lvs_schem.spice lockcode lc_lvs_ok && { echo "blocks_damage: good lockcode LVS does not match"; exit 2; }
swapnets $L/lockcode.route.pwr.v $W/lockcode_swap.pwr.v 'D[0]' 'D[1]' || exit 2
python3 flow/v2spice.py $W/lockcode_swap.pwr.v lockcode $W/lockcode_swap.spice build/blocks/cells/thickhop__*.cdl >/dev/null
lvsfails $L/ext/lockcode.spice $W/lockcode_swap.spice lockcode lc_lvs_swap; report "lockcode: schematic with D[0] and D[1] swapped (LVS)" $?
# the layout: one wire of CLK cut in a copy of the routed DEF, merged and extracted again
mkdir -p $W/lccut
python3 - $L/lockcode.def $W/lccut/lockcode.def <<'PY'
import re, sys
t = open(sys.argv[1]).read()
m = re.search(r'^    - CLK .*?;\n', t[t.index('\nNETS'):], re.S | re.M)
net = m.group(0)
# drop the first plain wire segment after the first one (a trunk piece of the clock tree)
segs = [s for s in re.finditer(r'\n      NEW (met[1-4]) \( \d+ \d+ \) \( [\d*]+ [\d*]+ \)\n', net)]
if len(segs) < 2:
    sys.exit('no CLK segment to cut')
s = segs[1]
cut = net[:s.start()] + '\n' + net[s.end():]
open(sys.argv[2], 'w').write(t.replace(net, cut))
PY
( env BLOCK=lockcode OUT=$W/lccut CELLS=$ROOT/build/blocks/cells TLEF=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef \
    $MAGIC $ROOT/flow/merge.tcl && env BLOCK=lockcode OUT=$W/lccut $MAGIC $ROOT/flow/signoff.tcl ) </dev/null >$W/lccut.log 2>&1
if [ -s $W/lccut/ext/lockcode.spice ]; then
    lvsfails $W/lccut/ext/lockcode.spice $L/lockcode.lvs_schem.spice lockcode lc_lvs_cut; r=$?
else r=1; fi
report "lockcode: layout with a CLK wire cut from the routed DEF (LVS)" $r

# ---------------------------------------------------------------- everycell
E=build/blocks/everycell
python3 blocks/everycell_model.py $W/everycell.vec >/dev/null
python3 blocks/everycell_model.py $W/everycell_bad.vec --damage >/dev/null
simfails $E/everycell.syn.v everycell $W/everycell.vec ec_ok && { echo "blocks_damage: good everycell netlist fails its simulation"; exit 2; }
swappins $E/everycell.syn.v $W/everycell_swap.syn.v u_mux A0 A1 || exit 2
simfails $W/everycell_swap.syn.v everycell $W/everycell.vec ec_swap; report "everycell: synthesized netlist, A0 and A1 of u_mux swapped (sim)" $?
simfails $E/everycell.syn.v everycell $W/everycell_bad.vec ec_model; report "everycell: model with nand2 as or (sim)" $?
lvsfails $E/ext/everycell.spice $E/everycell.lvs_schem.spice everycell ec_lvs_ok && { echo "blocks_damage: good everycell LVS does not match"; exit 2; }
swappins $E/everycell.route.pwr.v $W/everycell_swap.pwr.v u_mux A0 A1 || exit 2
python3 flow/v2spice.py $W/everycell_swap.pwr.v everycell $W/everycell_swap.spice build/blocks/cells/thickhop__*.cdl >/dev/null
lvsfails $E/ext/everycell.spice $W/everycell_swap.spice everycell ec_lvs_swap; report "everycell: schematic with A0 and A1 of u_mux swapped (LVS)" $?
# a schematic whose level shifter's LVPWR is tied to VPWR (a shared rail)
python3 - $E/everycell.lvs_schem.spice $W/everycell_lvpwr.spice <<'PY'
import re, sys
t = open(sys.argv[1]).read()
t2 = re.sub(r'^(Xu_ls \S+ \S+ )LVPWR ', r'\1VPWR ', t, flags=re.M)
if t2 == t:
    sys.exit('no lsup instance line')
open(sys.argv[2], 'w').write(t2)
PY
lvsfails $E/ext/everycell.spice $W/everycell_lvpwr.spice everycell ec_lvs_lvpwr; report "everycell: schematic with lsup_1 LVPWR on VPWR (LVS)" $?

echo "blocks_damage: $missed missed"
[ $missed = 0 ]
