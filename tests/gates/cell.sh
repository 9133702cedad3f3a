#!/bin/bash
# Gate cases of the cell checks (scripts/check_cell.sh and what it calls), each just
# past its limit (must fail) and just inside (must pass).  Prints
#     gate <gate-id> <case-id> must=<fail|pass> got=<fail|pass> <detail>
# Work folder build/gates/cell/.  Needs the built libraries (make).
#   drc.magic, drc.klayout  a met1 bar 5 nm (one grid step) closer to the VPWR rail than
#                           met1 spacing (0.14 um) allows, or 5 nm narrower than met1 width
#                           (0.14 um), in a copy of fill_4 at both templates; at 0.14 um clean
#   lvs.property            one device's W or L in the mapped CDL 1.5 % off (the kit's
#                           netgen tolerance is 1 %) fails, 0.5 % off matches
#   cell.devices            one device fewer / more in the mapped CDL than in the source's;
#                           a stacked cell's CDL without one half of a pair, or without its
#                           list of pairs (stacked nand2_1, make stacks)
#   pins.track              a pin label that covers exactly one track position passes; moved
#                           5 nm in x or y it covers none
#   pins.order              two pins swapped in the CDL
#   func.level              an output settling at 0.895 / 0.105 x VPWR is no logic level,
#                           0.905 / 0.095 is (10 % of the rails), at tt and ss
#   decap.cap, decap.leak   0.495 fF fails and 0.505 fF passes (>= 0.5 fF); 1.01 nA
#                           fails and 0.99 nA passes (<= 1 nA)
set -u
. "$(dirname "$0")/../../scripts/lib.sh"   # TOP_DIR, magic_run, lvs_run, ...
W=$TOP_DIR/build/gates/cell; rm -rf $W; mkdir -p $W
line() { printf 'gate %s %s must=%s got=%s %s\n' "$1" "$2" "$3" "$4" "$5"; }
tdict() { tclsh <(echo "puts [dict get [source $TOP_DIR/templates/$1.tcl] $2]"); }
for f in $TOP_DIR/build/thickhop/thickhop__nand2_1.mag $TOP_DIR/build/thickhop_src/thickhop_src__fill_4.mag \
         $TOP_DIR/build/thickhop/chk/thickhop__nand2_1.spice $TOP_DIR/build/thickhop/thickhop__nand2_1.cdl \
         $TOP_DIR/build/thickhop/stack/nand2_1.n/thickhop__nand2_1.cdl; do
    [ -f $f ] || { echo "cell gates: $f is not built (run make)" >&2; exit 2; }
done

# ---- DRC: met1 bars one grid step inside and outside the rules, both checkers
drc_case() { # template case x0 y0 x1 y1 must
    local t=$1 c=$2 must=$7; local d; d=$(copylib $t $W/drc_${c}_$t); local top=$(prefix_of $t)fill_4
    TH_DIR=$d TH_TOP=$top TH_FAULT=bar TH_BAR="$3 $4 $5 $6" magic_run $TOP_DIR/tests/cases/damage.tcl >$d/damage.log 2>&1
    $TOP_DIR/scripts/check_cell.sh $t fill_4 $d >/dev/null 2>&1
    local m k; m=$(field magic $d/chk/$top.result); k=$(field klayout $d/chk/$top.result)
    echo "drc.magic $c-$t $must $([ "$m" = 0 ] && echo pass || echo fail) Magic drc(full) count $m, bar $3 $4 $5 $6 nm"
    echo "drc.klayout $c-$t $must $([ "$k" = 0 ] && echo pass || echo fail) KLayout kit deck items $k"
}
{
for t in src thick; do
    H=$(tdict $t row_h); R=$(tdict $t rail_m1_w); S=$(tdict $t site_w)
    rb=$((H - R / 2)); xc=$((2 * S))
    for g in 135:fail 140:pass; do
        drc_case $t met1-space${g%:*}nm $((xc - 150)) $((rb - ${g%:*} - 600)) $((xc + 150)) $((rb - ${g%:*})) ${g#*:} &
        drc_case $t met1-width${g%:*}nm $((xc - 70)) $((H / 2 - 500)) $((xc - 70 + ${g%:*})) $((H / 2 + 500)) ${g#*:} &
    done
done
wait
} >$W/drc.out
while read -r id c must got detail; do line $id $c $must $got "$detail"; done <$W/drc.out

# ---- LVS properties: the kit's netgen set-up, as it ships (W and L within 1 %)
cdl=$TOP_DIR/build/thickhop/thickhop__nand2_1.cdl; sp=$TOP_DIR/build/thickhop/chk/thickhop__nand2_1.spice
for p in w l; do
    for k in 1.015:fail 0.985:fail 1.005:pass 0.995:pass; do
        f=${k%:*}; must=${k#*:}; d=$W/lvs_$p$f; mkdir -p $d
        awk -v p=$p -v f=$f '/^XMN0 / { for (i = 1; i <= NF; i++) if ($i ~ "^" p "=") { split($i, a, "="); $i = p "=" sprintf("%.6f", a[2] * f) } } {print}' $cdl >$d/x.cdl
        r=$(lvs_run $sp thickhop__nand2_1 $d/x.cdl thickhop__nand2_1 $d/lvs.out)
        line lvs.property $p$f $must $([ "$r" = match ] && echo pass || echo fail) "nand2_1 XMN0 $(grep -o "^XMN0 .*" $d/x.cdl | grep -o "$p=[0-9.]*"): netgen $r"
    done
done
# ... and the unchanged pair is a unique match with no property error (just inside)
r=$(lvs_run $sp thickhop__nand2_1 $cdl thickhop__nand2_1 $W/lvs_same.out)
line lvs.property unchanged pass $([ "$r" = match ] && echo pass || echo fail) "nand2_1 as mapped: netgen $r"

# ---- LVS topology: the gates of the series pair swapped in the CDL (A below B becomes
# B below A: same devices, same sizes, one connection each moved)
mkdir -p $W/lvs_swap
awk '/^XMN0 / {$3 = "B"} /^XMN1 / {$3 = "A"} {print}' $cdl >$W/lvs_swap/x.cdl
r=$(lvs_run $sp thickhop__nand2_1 $W/lvs_swap/x.cdl thickhop__nand2_1 $W/lvs_swap/lvs.out)
line lvs.match series-gates-swapped $(cmp -s $cdl $W/lvs_swap/x.cdl && echo could-not-plant || echo fail) $([ "$r" = match ] && echo pass || echo fail) "nand2_1 XMN0 gate B, XMN1 gate A: netgen $r"
line lvs.match unchanged pass $(grep -q 'Circuits match uniquely' $W/lvs_same.out && echo pass || echo fail) "nand2_1 as mapped: unique match"

# ---- device count: the mapped CDL one device short / one over (check_cell.sh itself)
devcase() { # case must cdl-filter
    local d; d=$(copylib thick $W/dev_$1)
    eval "$3" <$cdl >$d/x.cdl
    $TOP_DIR/scripts/check_cell.sh thick nand2_1 $d $d/x.cdl >/dev/null 2>&1
    local n; n=$(field devices $d/chk/thickhop__nand2_1.result)
    local a=${n%/*} b=${n#*/}
    echo "cell.devices $1 $2 $([ -n "$n" ] && [ "$a" = "$b" ] && echo pass || echo fail) devices $n (mapped/source), lvs=$(field lvs $d/chk/thickhop__nand2_1.result)"
}
# ... and of a stacked cell (nand2_1, every n device two in series: build/thickhop/stack/,
# make stacks): the mapped CDL lists its pairs, each one device more than the source has;
# a pair that lost its second half, or a CDL whose list of pairs is gone, is off by one
devcase_st() { # case must cdl-filter
    local s=$TOP_DIR/build/thickhop/stack/nand2_1.n d=$W/dev_$1; mkdir -p $d
    cp -r $s/*.mag $s/gen_* $d/
    eval "$3" <$s/thickhop__nand2_1.cdl >$d/x.cdl
    $TOP_DIR/scripts/check_cell.sh thick nand2_1 $d $d/x.cdl >/dev/null 2>&1
    local n; n=$(field devices $d/chk/thickhop__nand2_1.result)
    local a=${n%/*} b=${n#*/}
    echo "cell.devices $1 $2 $([ -n "$n" ] && [ "$a" = "$b" ] && echo pass || echo fail) devices $n (mapped/source+pairs), lvs=$(field lvs $d/chk/thickhop__nand2_1.result)"
}
{ devcase minus1 fail "grep -v '^XMN1 '" & devcase plus1 fail "sed '/^XMN1 /{p;s/^XMN1 /XMN9 /}'" & devcase equal pass cat &
  devcase_st stacked-minus1 fail "grep -v '^XMN1S '" & devcase_st stacked-unlisted fail "grep -v '^\* stacked: '" & devcase_st stacked-equal pass cat & wait; } >$W/dev.out
while read -r id c must got detail; do line $id $c $must $got "$detail"; done <$W/dev.out

# ---- pins: a label covering exactly one track position, and moved one grid step (5 nm)
for t in src thick; do
    top=$(prefix_of $t)nand2_1; mag=$TOP_DIR/build/$(lib_of $t)/$top.mag
    S=$(tdict $t site_w); Y0=$(tdict $t track_y0); P=$(tdict $t track_pitch)
    # the first track position the label of Y covers (nm; the .mag is in 5 nm units)
    read -r lx ly < <(awk -v S=$S -v Y0=$Y0 -v P=$P '/^rlabel (locali|viali) .* Y$/ { x0 = $3 * 5; y0 = $4 * 5; x1 = $5 * 5; y1 = $6 * 5
            for (x = S / 2; x <= x1; x += S) for (y = Y0; y <= y1; y += P) if (x >= x0 && y >= y0) { print x, y; exit } }' $mag)
    [ -n "${lx:-}" ] || { echo "cell gates: no track position under pin Y of $top" >&2; exit 2; }
    for c in on-track:0:0:pass x+1step:5:0:fail x-1step:-5:0:fail y+1step:0:5:fail y-1step:0:-5:fail; do
        IFS=: read -r name dx dy must <<<"$c"; d=$W/pins_$t; mkdir -p $d
        awk -v x=$(( (lx + dx) / 5 )) -v y=$(( (ly + dy) / 5 )) '/^rlabel (locali|viali) .* Y$/ {$3 = x; $4 = y; $5 = x; $6 = y} {print}' $mag >$d/$top.mag
        r=$(tclsh $TOP_DIR/scripts/pincheck.tcl $t $d/$top.mag $TOP_DIR/cells/nand2_1.cdl 2>&1 | tail -1)
        line pins.track $name-$t $must $([ "$r" = ok ] && echo pass || echo fail) "Y at ($((lx + dx)), $((ly + dy))) nm: $r"
    done
done
mkdir -p $W/order; sed 's/^\(\.SUBCKT \S*\) A B /\1 B A /' $TOP_DIR/cells/nand2_1.cdl >$W/order/swapped.cdl
for c in swapped:$W/order/swapped.cdl:fail same:$TOP_DIR/cells/nand2_1.cdl:pass; do
    IFS=: read -r name f must <<<"$c"
    r=$(tclsh $TOP_DIR/scripts/pincheck.tcl thick $TOP_DIR/build/thickhop/thickhop__nand2_1.mag $f 2>&1 | tail -1)
    line pins.order $name $must $([ "$r" = ok ] && echo pass || echo fail) "${r:0:60}"
done

# ---- function: output levels 10 % of the rails (scripts/func.tcl on a stand-in netlist)
for c in high0.895:0.895:0.0:fail high0.905:0.905:0.0:pass low0.105:1.0:0.105:fail low0.095:1.0:0.095:pass; do
    IFS=: read -r name hi lo must <<<"$c"
    for corner in tt ss; do
        d=$W/func_${name}_$corner; mkdir -p $d
        sed "s/@TOP@/thickhop__inv_1/; s/@HI@/$hi/; s/@LO@/$lo/" $TOP_DIR/tests/cases/gates/func_inv_1.spice.in >$d/inv_1.spice
        ( r=$(tclsh $TOP_DIR/scripts/func.tcl thick inv_1 $corner $d/inv_1.spice $d/work 2>&1 | tail -1)
          line func.level $name-$corner $must $([[ "$r" == "$corner ok"* ]] && echo pass || echo fail) "${r:0:70}" >$d/out ) &
    done
done
wait
cat $W/func_*/out

# ---- decap: capacitance >= 0.5 fF, leakage <= 1 nA (scripts/decap.tcl on a stand-in)
for c in cap0.495fF:decap.cap:0.495f:1e15:fail cap0.505fF:decap.cap:0.505f:1e15:pass \
         leak1.01nA:decap.leak:1f:$(awk "BEGIN {printf \"%.6g\", 3.3 / 1.01e-9}"):fail leak0.99nA:decap.leak:1f:$(awk "BEGIN {printf \"%.6g\", 3.3 / 0.99e-9}"):pass; do
    IFS=: read -r name id cap res must <<<"$c"; d=$W/decap_$name; mkdir -p $d
    sed "s/@TOP@/thickhop__decap_4/; s/@C@/$cap/; s/@R@/$res/" $TOP_DIR/tests/cases/gates/decap_4.spice.in >$d/decap_4.spice
    r=$(tclsh $TOP_DIR/scripts/decap.tcl thick decap_4 $d/decap_4.spice $d/work 2>&1 | tail -1)
    line $id $name $must $([[ "$r" == *" ok" ]] && echo pass || echo fail) "$r"
done
exit 0
