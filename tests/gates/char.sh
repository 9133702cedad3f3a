#!/bin/bash
# Gate of the characteriser at its limit (issue 31): scripts/char.tcl refuses a cell whose
# switching output is not within 2 % of its rail at the end of the energy window
# (tests/audit/CONVENTIONS.md), at either window's end; it then writes no Liberty group.
# Cases: inv_1's extraction behind an RC (R in series with its output, 10 fF on the pin)
# with a diode across R that makes one edge fast, so that only the other edge's window
# end is near the limit; R 120 k leaves about 2.1 % at the slow edge's end (past the
# limit), R 116 k about 1.8 % (inside); and inv_1 as built.  One point (0.06 ns, 0.5 fF)
# at tt_025C_3v30.
# stdout: gate <gate-id> <case-id> must=<fail|pass> got=<fail|pass> <detail>
set -u
cd "$(dirname "$0")/../.." || exit 2
. scripts/lib.sh
W=build/gates/char
rm -rf "$W" && mkdir -p "$W" || { echo "char.sh: cannot create $W" >&2; exit 2; }
PEX=build/thickhop/pex/thickhop__inv_1.pex.spice
[ -s $PEX ] || { echo "char.sh: $PEX missing (make layouts and the extraction first)" >&2; exit 2; }
# case ID MUST R DIODE: DIODE "rise" (anode at the cell's output: the rising edge is fast)
# or "fall"; R "" for inv_1 itself
case_() {
    local id=$1 must=$2 r=$3 d=$4 top=thickhop__inv_1 net=$PEX
    if [ -n "$r" ]; then
        net=$W/$id.spice; top=thickhop__gslow
        cp $PEX $net
        local dn="Yi Y"; [ "$d" = fall ] && dn="Y Yi"
        printf '.subckt thickhop__gslow A Y VGND VNB VPB VPWR\nX1 A Yi VGND VNB VPB VPWR thickhop__inv_1\nR1 Yi Y %s\nC1 Y VGND 10f\nD1 %s dgate\n.model dgate D(is=1e-9 n=0.2)\n.ends\n' "$r" "$dn" >>$net
    fi
    TH_TOP=$top TH_CELLW=1920 TH_AXES="{0.06} {0.0005}" tclsh scripts/char.tcl inv_1 tt_025C_3v30 $net $W/w_$id $W/$id.lib >$W/$id.out 2>&1
    local rc=$? got=pass det
    if [ $rc != 0 ] || [ ! -s $W/$id.lib ]; then got=fail; fi
    if grep -q "not within 2 % of its rail" $W/$id.out; then
        det=$(grep -o 'at [0-9.]* V and [0-9.]* V' $W/$id.out | head -1)
    elif [ $got = fail ]; then
        det="failed otherwise: $(head -1 $W/$id.out | cut -c1-100)"; got=error
    else
        det=$(awk '/^R / {printf "at %.3f V and %.3f V", $(NF-1), $NF}' $W/w_$id/*.char.log)
    fi
    # a refused cell leaves no Liberty group
    [ $got = fail ] && [ -e $W/$id.lib ] && { got=error; det="$det; a Liberty group was written"; }
    echo "gate char.window $id must=$must got=$got $det (VPWR 3.3 V, limit 66 mV from the rail)"
}
case_ fall.past2.1pct   fail 120k rise
case_ rise.past2.1pct   fail 120k fall
case_ fall.inside1.8pct pass 116k rise
case_ rise.inside1.8pct pass 116k fall
case_ built             pass ""   ""
