# Leakage of one cell summed over all its input states, at 25 C and 125 C (tt, the
# template's supply), on its Magic-extracted netlist; one ngspice session.
# usage: tclsh leak.tcl TEMPLATE CELL PEX.spice WORKDIR -> "LEAK <sum25_pW> <sum125_pW> <states>",
#   then one line "STATE <temp_C> <state> <pW>" per input state; then for the ss and the ff
#   process at 125 C "LEAKC <proc> 125 <sum_pW> <states>" and "CSTATE <proc> 125 <state> <pW>"
# A reset flop: the states of bench::seq_states (Q held at 0 and 1).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root thickhop bench.tcl]
lassign $argv tname cell pex work
file mkdir $work
set T [source [file join $root templates $tname.tcl]]
lassign [dict get [source [file join $root templates corners.tcl]] leak $tname] proc vdd vlow
# a level shifter: inputs on its low supply (LVPWR), whose power counts as well
set sup [bench::supplies $cell]
set vin [expr {[llength $sup] ? $vlow : $vdd}]
set top [dict get $T prefix]$cell
# TH_TOP: another subckt in PEX with the function of CELL's model (kitcompare)
if {[info exists ::env(TH_TOP)]} { set top $::env(TH_TOP) }
lassign [bench::model_io $cell] ins outs seq
set clean [bench::clean_pex $pex [file join $work $top.pex.clean.spice]]
set ports [bench::ports $clean $top]
set deck [file join $work $cell.leak.spice]
set f [open $deck w]
puts $f "* leakage of $top over all input states, $proc, $vdd V, 25 C and 125 C"
puts -nonewline $f [bench::deck_head $proc 25 $vdd [list $clean]]
puts $f "VVPWR VPWR 0 $vdd\nVVPB VPB 0 $vdd\nVVGND VGND 0 0\nVVNB VNB 0 0"
foreach p $sup { puts $f "V$p $p 0 $vin" }
foreach p $ins { puts $f "V$p $p 0 PWL(0 0 1n 0)" }
foreach o $outs { puts $f "C$o $o 0 5f" }
puts $f "X1 $ports $top"
puts $f ".control"
set n [llength $ins]
foreach tc {25 125} {
    puts $f "option temp=$tc abstol=1e-16"
    if {$seq} {
        puts -nonewline $f [bench::seq_leak {*}$ins [lindex $outs 0] $vdd $tc]
    } else {
        for {set v 0} {$v < (1 << $n)} {incr v} {
            foreach p $ins b [bench::bits $v $n] { puts $f "alter @V$p\[pwl\] = \[ 0 [expr {$b * $vin}] 1n [expr {$b * $vin}] \]" }
            # as a current from VPWR: a low supply's power divided by vdd
            puts $f "op\nlet m_ilk = -(i(VVPWR) + i(VVPB)[join [lmap p $sup {format " + i(V%s) * %s / %s" $p $vin $vdd}] {}])\necho \"L$tc $v \$&m_ilk\""
        }
    }
}
puts $f "quit\n.endc\n.end"
close $f
set lg [bench::spice $deck [file join $work $cell.leak.log]]
set res {}
foreach tc {25 125} {
    set got [regexp -all -line -inline "^L$tc \\d+ (\\S+)" $lg]
    set want [expr {$seq ? [llength [bench::seq_states]] : (1 << $n)}]
    if {[llength $got] != 2 * $want} { error "leak: $cell at $tc C: [expr {[llength $got] / 2}] of $want states measured (see $work/$cell.leak.log)" }
    set sum 0.0
    set k 0
    foreach {- i} $got {
        set p [bench::leak_pw $i $vdd]
        set sum [expr {$sum + $p}]
        lappend states [format "STATE %d %d %.6g" $tc $k $p]
        incr k
    }
    lappend res $sum
}
puts [format "LEAK %.4g %.4g %d" {*}$res $want]
puts [join $states \n]
# the slow and the fast process at 125 C (one ngspice session per process corner)
foreach pc {ss ff} {
    set d2 [file join $work $cell.leak.$pc.spice]
    set t [read [set f [open $deck]]]; close $f
    regsub -line {^\.lib (\S+) tt$} $t ".lib \\1 $pc" t
    regsub {option temp=25[^\n]*\n.*?(option temp=125)} $t {\1} t
    set f [open $d2 w]; puts -nonewline $f $t; close $f
    set lg [bench::spice $d2 [file join $work $cell.leak.$pc.log]]
    set got [regexp -all -line -inline "^L125 \\d+ (\\S+)" $lg]
    if {[llength $got] != 2 * $want} { error "leak: $cell at $pc 125 C: [expr {[llength $got] / 2}] of $want states measured (see $work/$cell.leak.$pc.log)" }
    set sum 0.0
    set k 0
    set cs {}
    foreach {- i} $got {
        set p [bench::leak_pw $i $vdd]
        set sum [expr {$sum + $p}]
        lappend cs [format "CSTATE %s 125 %d %.6g" $pc $k $p]
        incr k
    }
    puts [format "LEAKC %s 125 %.4g %d" $pc $sum $want]
    puts [join $cs \n]
}
