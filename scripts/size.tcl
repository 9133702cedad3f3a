# Leakage-minimal sizing of one thick cell under the library's delay bound.
# usage: tclsh size.tcl CELL WORKDIR OUT.scale
# Candidates: every device at w = max(wmin, s * w_src) for s in SCALES, and at every
# gate length L of the template's lchoices (a device whose source gives L keeps it).
# One ngspice session (models loaded once) simulates all candidates side by side on
# their mapped CDL: leakage summed over all input states at 25 C and 125 C, and the worst
# 50 % delay of every arc (both edges) at the bound point.  The candidate with the
# least leakage summed over all input states at 125 C (where an always-on cell leaks
# most; 25 C is reported too) that meets the bound is chosen; OUT.scale holds s, OUT.scale.txt the
# trade-off table ("s L_nm").  No candidate meeting the bound stops with an error.
#
# The bound (README): at tt, 25 C, 3.3 V, input transition 0.5 ns (20-80 %) and a
# load of 5 fF per unit of drive (cell name suffix _N), every arc's delay <= BOUND_NS
# per logic stage on its path (STAGES below, counted from the source netlist).
set root [file dirname [file dirname [file normalize [info script]]]]
set SCALES {0 0.75 1 1.5 2 3}
set BOUND_NS 0.30
set SLEW 0.5e-9
set CL_UNIT 5e-15
# logic stages from input to output (inverting stages on the longest path)
set STAGES {inv_1 1 inv_2 1 inv_4 1 buf_2 2 buf_4 2 nand2_1 1 nor2_1 1 xor2_1 2
            mux2_1 3 ha_1 2 fa_1 3 incdec_1 3 pri_1 2 conb_1 1 dfrtp_1 3}

# ---- the choice (tests/gates/bench.sh sources this file with ::size_gates_only set,
# which stops after these procedures, and runs them at their limits)
# logic stages of a cell and its delay bound (ns): BOUND_NS per stage
proc stages_of {cell} {
    global STAGES
    return [expr {[dict exists $STAGES $cell] ? [dict get $STAGES $cell] : 1}]
}
# (on a 1 ps grid: 0.30 x 3 is 0.8999999999999999 in floating point, and a delay of
# exactly 0.900 ns meets a bound of 0.90 ns)
proc bound_of {cell} {
    global BOUND_NS
    return [expr {round($BOUND_NS * 1000) * [stages_of $cell] / 1000.0}]
}
# worst 50 % delay (ns) of a candidate from its arcs' {rise fall} delays (s); an arc
# not measured (not a number) or not positive gives 1e9 ns (it never meets a bound)
proc worst_delay {ds} {
    set worst 0.0
    foreach {a b} $ds {
        if {![string is double -strict $a] || ![string is double -strict $b] || $a <= 0 || $b <= 0} { return 1e9 }
        set worst [expr {max($worst, $a * 1e9, $b * 1e9)}]
    }
    return $worst
}
# a candidate meets the bound: worst delay at most the bound, no device wider than the row
proc meets {worst bound fit} { return [expr {$worst <= $bound && $fit}] }
# rows {{s L} leak125 worst fit leak25}: the one with the least leakage at 125 C among
# those meeting the bound (the first of equals); none stops with an error naming the cell
proc choose {cell rows bound} {
    global SCALES
    foreach r [lsort -real -index 1 $rows] {
        if {[meets [lindex $r 2] $bound [lindex $r 3]]} { return $r }
    }
    set fast ""
    foreach r $rows { if {[lindex $r 3] && ($fast eq "" || [lindex $r 2] < $fast)} { set fast [lindex $r 2] } }
    error "size: cell '$cell': no candidate (scale up to [lindex $SCALES end], any L) meets the delay bound [format %.2f $bound] ns ([expr {$fast eq "" ? "none fits the row" : "the fastest that fits the row: [format %.3f $fast] ns"}])"
}
if {[info exists ::size_gates_only]} return

source [file join $root thickhop bench.tcl]
source [file join $root thickhop engine.tcl]
source [file join $root thickhop retarget.tcl]
lassign $argv cell work out
file mkdir $work

set T [thickhop::load_template thick]
set CANDS {}
foreach L [dict get $T lchoices] { foreach sc $SCALES { lappend CANDS [list $sc $L] } }
lassign [dict get [source [file join $root templates corners.tcl]] thick tt] proc temp vdd
set srccdl [file join $root cells $cell.cdl]
set top [dict get $T prefix]$cell

# ---- candidate netlists
set nets {}
set fits {}
set i 0
foreach s $CANDS {
    thickhop::read_cell [file join $root cells $cell.tcl]
    lassign $s sc L
    set thickhop::sizing [dict create sn $sc sp $sc ln $L lp $L stack none]
    # a candidate with a device wider than the row holds is simulated but never chosen
    set fit 1
    foreach d [thickhop::map_devices] {
        if {[dict get $d w] > [dict get $T wmax_[dict get $d kind]]} { set fit 0 }
    }
    lappend fits $fit
    set cdl [file join $work $cell.s$i.cdl]
    thickhop::map_cdl $srccdl $cdl
    # rename the subckt per candidate
    set f [open $cdl]; set t [read $f]; close $f
    set f [open $cdl w]; puts $f [regsub -nocase -line "^(\\.SUBCKT\\s+)$top\\M" $t "\\1${top}_s$i"]; close $f
    lappend nets $cdl
    incr i
}
set ports [bench::ports [lindex $nets 0] ${top}_s0]

set has_model [file exists [file join $root cells $cell.v]]
if {$has_model} { lassign [bench::model_io $cell] ins outs seq } else { set ins {}; set outs {}; set seq 0 }
# a cell with no combinational arc (tap, fills, decap, conb_1, the flop) has no delay
# to trade: its widths stay w_src (s = 1)
if {!$has_model || $seq || ![llength [bench::arcs $cell $work]]} {
    set keep [list 1 [dict get $T lmin]]
    set keepd [dict create sn 1 sp 1 ln [dict get $T lmin] lp [dict get $T lmin] stack none]
    set f [open $out.txt w]
    puts $f [format "%-10s no combinational timing arc: widths and L kept (s = 1, L = %s nm)" $cell [lindex $keep 1]]
    close $f
    set f [open $out w]; puts $f $keepd; close $f
    puts "size $cell: s = 1, L = [lindex $keep 1] nm (no combinational arc)"
    exit 0
}
if {![regexp {_(\d+)$} $cell -> drive]} { error "size: cell '$cell': no drive suffix _N in its name" }
set CL [expr {$CL_UNIT * $drive}]
set nst [stages_of $cell]
set bound [bound_of $cell]

set deck [file join $work $cell.size.spice]
set f [open $deck w]
puts $f "* sizing candidates of $top, tt 25 C $vdd V"
puts -nonewline $f [bench::deck_head $proc $temp $vdd $nets]
puts $f "VVGND VGND 0 0\nVVNB VNB 0 0"
foreach p $ins { puts $f "V$p $p 0 PULSE(0 0 0 1n 1n 1 2)" }
set i 0
foreach s $CANDS {
    # own supply per candidate (its leakage), own outputs
    puts $f "VVPWR$i VPWR$i 0 $vdd"
    set conn [lmap p $ports {
        if {$p in {VPWR VPB}} { set _ VPWR$i } elseif {$p in $outs} { set _ ${p}_$i } else { set _ $p }
    }]
    puts $f "X$i [join $conn] ${top}_s$i"
    foreach o $outs { puts $f "C${o}_$i ${o}_$i 0 $CL" }
    incr i
}
set nc [llength $CANDS]
set vh [expr {$vdd / 2.0}]
puts $f ".control"
set arcs {}
if {$has_model && !$seq} {
    set arcs [bench::arcs $cell $work]
    set ai 0
    foreach a $arcs {
        lassign $a in o sense side
        foreach p $ins { if {$p ne $in} { puts $f "alter @V$p\[pulse\] = \[ [set v [expr {[dict get $side $p] * $vdd}]] $v 0 1n 1n 1 2 \]" } }
        set tr [expr {$SLEW / 0.6}]
        puts $f "alter @V$in\[pulse\] = \[ 0 $vdd 1n $tr $tr 30n 100n \]"
        puts $f "tran 5p 70n 0 50p"
        set e1 [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
        set e2 [expr {$sense eq "positive_unate" ? "fall" : "rise"}]
        for {set i 0} {$i < $nc} {incr i} {
            puts $f "meas tran m_a${i} trig v($in) val=$vh rise=1 targ v(${o}_$i) val=$vh $e1=1"
            puts $f "meas tran m_b${i} trig v($in) val=$vh fall=1 targ v(${o}_$i) val=$vh $e2=1"
            puts $f "echo \"D $ai $i \$&m_a${i} \$&m_b${i}\""
        }
        puts $f "alter @V$in\[pulse\] = \[ 0 0 0 1n 1n 1 2 \]"
        incr ai
    }
}
# leakage per input state, every candidate, at 25 C and 125 C (a flop: inputs at 0)
set nin [expr {$seq ? 0 : [llength $ins]}]
foreach tc {25 125} {
    puts $f "option temp=$tc"
    for {set v 0} {$v < (1 << $nin)} {incr v} {
        foreach p [lrange $ins 0 [expr {$nin - 1}]] b [bench::bits $v $nin] {
            puts $f "alter @V$p\[pulse\] = \[ [set x [expr {$b * $vdd}]] $x 0 1n 1n 1 2 \]"
        }
        puts $f "op"
        for {set i 0} {$i < $nc} {incr i} { puts $f "let m_l$i = -i(VVPWR$i)\necho \"L $tc $v $i \$&m_l$i\"" }
    }
}
puts $f "quit\n.endc\n.end"
close $f
set lg [bench::spice $deck [file join $work $cell.size.log]]

# ---- choose
set rows {}
for {set i 0} {$i < $nc} {incr i} {
    foreach tc {25 125} {
        set lk($tc) 0.0
        set got [regexp -all -line -inline "^L $tc \\d+ $i (\\S+)" $lg]
        if {[llength $got] != 2 * (1 << $nin)} { error "size: $cell: leakage of candidate $i at $tc C not measured (see $work/$cell.size.log)" }
        foreach {- x} $got { set lk($tc) [expr {$lk($tc) + $x * $vdd * 1e12}] }
    }
    set leak $lk(125)
    set ds {}
    foreach {- ai a b} [regexp -all -line -inline "^D (\\d+) $i (\\S+) (\\S+)" $lg] { lappend ds $a $b }
    set worst [worst_delay $ds]
    if {[llength $arcs] && [llength [regexp -all -line -inline "^D \\d+ $i " $lg]] != [llength $arcs]} { error "size: $cell: delays of candidate $i not measured" }
    lappend rows [list [lindex $CANDS $i] $leak $worst [lindex $fits $i] $lk(25)]
}
# least leakage among those meeting the bound
set choice [choose $cell $rows $bound]
set f [open $out.txt.tmp w]
puts $f [format "%-10s bound %.2f ns (%d stage(s), load %.0f fF, slew 0.5 ns, tt 25 C %.1f V)" $cell $bound $nst [expr {$CL * 1e15}] $vdd]
puts $f [format "  %-5s %5s %16s %17s %10s %s" scale L(nm) "leak_25C_sum(pW)" "leak_125C_sum(pW)" "delay(ns)" ""]
foreach r $rows {
    lassign $r s l d fit l25
    set ok [meets $d $bound $fit]
    puts $f [format "  %-5s %5s %16.2f %17.1f %10s %s%s" {*}$s $l25 $l [expr {[llength $arcs] ? [format %.3f $d] : "-"}] [expr {$ok ? "meets" : ($d <= $bound ? "too wide for the row" : "misses")}] [expr {$r eq $choice ? "  <- chosen" : ""}]]
}
close $f
file rename -force $out.txt.tmp $out.txt
lassign [lindex $choice 0] sc L
set f [open $out.tmp w]; puts $f [dict create sn $sc sp $sc ln $L lp $L stack none]; close $f
file rename -force $out.tmp $out
puts "size $cell: s L = [lindex $choice 0] (leakage summed over states [format %.1f [lindex $choice 4]] pW at 25 C, [format %.1f [lindex $choice 1]] pW at 125 C, delay [format %.3f [lindex $choice 2]] ns <= [format %.2f $bound] ns)"
