#!/bin/bash
# Check one built cell: Magic drc(full) and KLayout deck between two taps, LVS
# against its CDL, device count against the source CDL, pins on tracks.
# usage: check_cell.sh TEMPLATE CELL [LIBDIR [CDL]] -> LIBDIR/chk/<top>.result (one line)
#   LIBDIR defaults to build/<lib>; a damaged copy lives in a directory of its own.
set -u
. "$(dirname "$0")/lib.sh"
t=$1; c=$2
lib=$(lib_of $t); p=$(prefix_of $t); top=$p$c
dir=${3:-$TOP_DIR/build/$lib}; work=$dir/chk; mkdir -p $work
rm -f $work/$top.result $work/$top.pins
TH_DIR=$dir TH_TOP=$top TH_TAP=${p}tap TH_WORK=$work magic_run "$TOP_DIR/scripts/check_cell.tcl" >$work/$top.magic.log 2>&1
mdrc=$(awk '/^magic_drc/ {print $2}' $work/$top.drc 2>/dev/null); mdrc=${mdrc:-ERR}
kdrc=$(klayout_drc $work/${top}_wrap.gds ${top}_wrap $work/$top.lyrdb)
if [ $t = src ]; then cdl=$TOP_DIR/cells/$c.cdl; else cdl=$TOP_DIR/build/$lib/$top.cdl; fi
cdl=${4:-$cdl}
lvs=$(lvs_run $work/$top.spice $top $cdl $top $work/$top.lvs)
ndev=$(grep -ci '^X' $cdl); nsrc=$(grep -ci '^X' $TOP_DIR/cells/$c.cdl)
# a stacked sizing draws a source device as two in series: the mapped CDL lists the pairs
# ("* stacked: XMN0/XMN0S ..."), and each pair is one device more than the source has
nexp=$((nsrc + $(sed -n 's/^\* stacked: //p' $cdl | wc -w)))
# a cell without devices (tap): netgen has nothing to match; the ports must agree
# and the extraction must find no device either
if [ "$nsrc" = 0 ] && [ "$lvs" = FAIL ] && grep -q 'has no elements' $work/$top.lvs \
   && grep -q 'Cell pin lists are equivalent' $work/$top.lvs && ! grep -qi '^X' $work/$top.spice; then
    lvs=ports
fi
# the pin check's own output is kept as the evidence that it ran (brief.tcl)
tclsh "$TOP_DIR/scripts/pincheck.tcl" $t $dir/$top.mag $TOP_DIR/cells/$c.cdl >$work/$top.pins 2>&1
pins=$(tail -1 $work/$top.pins)
# function after extraction (cells with a Verilog model): tt and ss.  A cell with signal
# pins and devices must have a model: without one its function would go unchecked.
func=n/a
nsig=$(awk 'tolower($1) == ".subckt" { n = 0; for (i = 3; i <= NF; i++) if ($i !~ /^(VGND|VNB|VPB|VPWR|LVPWR)$/) n++; print n; exit }' $TOP_DIR/cells/$c.cdl)
if [ ! -f $TOP_DIR/cells/$c.v ] && [ "${nsig:-0}" != 0 ] && [ "$nsrc" != 0 ]; then func="FAIL(no model cells/$c.v)"; fi
if [ -f $TOP_DIR/cells/$c.v ]; then
    TH_DIR=$dir TH_TOP=$top TH_WORK=$work/pex_$top magic_run "$TOP_DIR/scripts/pex.tcl" >$work/$top.pex.log 2>&1
    func=""
    for corner in tt ss; do
        r=$(tclsh "$TOP_DIR/scripts/func.tcl" $t $c $corner $work/pex_$top/$top.pex.spice $work/func 2>&1 | tail -1)
        echo "$r" >$work/$top.func.$corner
        case "$r" in "$corner ok"*) func="$func$corner:ok," ;; *) func="$func$corner:FAIL," ;; esac
    done
    func=${func%,}
fi
# a decap: its capacitance and leakage (no function to check)
if [[ $c == decap_* ]]; then
    TH_DIR=$dir TH_TOP=$top TH_WORK=$work/pex_$top magic_run "$TOP_DIR/scripts/pex.tcl" >$work/$top.pex.log 2>&1
    r=$(tclsh "$TOP_DIR/scripts/decap.tcl" $t $c $work/pex_$top/$top.pex.spice $work/decap_$top 2>&1 | tail -1)
    func="decap:${r// /,}"
    [[ "$r" == *ok ]] || func="$func,FAIL"
fi
ok=pass
[ "$mdrc" = 0 ] && [ "$kdrc" = 0 ] && { [ "$lvs" = match ] || [ "$lvs" = ports ]; } && [ "$ndev" = "$nexp" ] && [ "$pins" = ok ] && [[ "$func" != *FAIL* ]] || ok=FAIL
printf '%-10s %-6s magic=%s klayout=%s lvs=%s devices=%s/%s pins=%s func=%s %s\n' $c $t "$mdrc" "$kdrc" $lvs $ndev $nexp "$pins" "$func" $ok >$work/$top.result
cat $work/$top.result
