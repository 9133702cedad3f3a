# Decap test on the extracted netlist: capacitance between VPWR and VGND (AC at
# 1 MHz, C = Im(I) / (2 pi f V)) and DC leakage from VPWR, tt at 25 C.
# usage: tclsh decap.tcl TEMPLATE CELL PEX.spice WORKDIR -> "C=.. fF I=.. pA ok|FAIL"
# Pass: C >= 0.5 fF and leakage <= 1 nA.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root thickhop bench.tcl]
lassign $argv tname cell pex work
file mkdir $work
set T [source [file join $root templates $tname.tcl]]
lassign [dict get [dict get [source [file join $root templates corners.tcl]] $tname] tt] proc temp vdd
set top [dict get $T prefix]$cell
set f [open $pex]; set ptxt [read $f]; close $f
regexp -line "^\\.subckt $top (.*)$" $ptxt -> ports
set clean [file join $work $top.pex.clean.spice]
set f [open $clean w]; puts $f [regsub -all {\s+\*\*FLOATING} $ptxt ""]; close $f
set deck [file join $work $cell.decap.spice]
set f [open $deck w]
puts $f "* decap $top: capacitance and leakage, $proc $temp C $vdd V"
puts $f ".lib \"[models::lib]\" $proc"
puts $f ".include \"$clean\"\n.temp $temp\n.option num_threads=1 gmin=$bench::gmin"
puts $f "VVPWR VPWR 0 DC $vdd AC 1\nVVPB VPB VPWR 0\nVVGND VGND 0 0\nVVNB VNB 0 0"
puts $f "X1 $ports $top"
puts $f ".control\nop\nlet ileak = -i(VVPWR)\necho \"ILEAK \$&ileak\"\nac lin 1 1meg 1meg\nlet c = imag(-i(VVPWR)) / (2 * 3.14159265 * 1e6)\necho \"CAP \$&c\"\n.endc\n.end"
close $f
catch {exec ngspice -b $deck >& [file join $work $cell.decap.log]}
set f [open [file join $work $cell.decap.log]]; set l [read $f]; close $f
if {![regexp {ILEAK\s+(\S+)} $l -> i] || ![regexp {CAP\s+(\S+)} $l -> c]} { puts "decap: no result FAIL"; exit 1 }
set cf [expr {$c * 1e15}]; set ip [expr {abs($i) * 1e12}]
set ok [expr {$cf >= 0.5 && $ip <= 1000 ? "ok" : "FAIL"}]
puts [format "C=%.4gfF I=%.4gpA %s" $cf $ip $ok]
