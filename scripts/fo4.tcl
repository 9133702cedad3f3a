# Delay at 20 fF and FO4 of one cell's netlist (kitcompare: ours and the kit's, both
# extracted), by the sizing bench's own deck (bench::delays): tt 25 C at the thick
# supply, input slew 0.25 ns.  FO4: the cell driven by a copy of itself, driving four.
# usage: tclsh fo4.tcl CELL PEX.spice TOP WORKDIR
#   -> one line per arc "ARC <in> <out> <d20 rise> <d20 fall> <fo4 rise> <fo4 fall>" (ns),
#      then "DELAY <worst d20 ns> <worst fo4 ns>"
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root thickhop bench.tcl]
lassign $argv cell pex top work
file mkdir $work
lassign [dict get [source [file join $root templates corners.tcl]] thick tt] proc temp vdd
# a cell without a Verilog model (decap, fills) has no arc
if {![file exists [file join $root cells $cell.v]]} { puts "DELAY - -"; exit 0 }
lassign [bench::model_io $cell] ins outs seq
set arcs [expr {$seq ? {} : [bench::arcs $cell $work]}]
if {![llength $arcs]} { puts "DELAY - -"; exit 0 }
set clean [bench::clean_pex $pex [file join $work $top.clean.spice]]
# a cell with a second supply (a level shifter: its input on LVPWR) has no FO4: a copy of
# it cannot drive its own input (the input stage is thin oxide on the low supply); its
# delays are its own benches' (scripts/lsup_bench.tcl)
foreach p [bench::ports $clean $top] {
    if {$p ni [concat $ins $outs {VGND VNB VPB VPWR}]} { puts "DELAY - -"; exit 0 }
}
set r [bench::delays $cell [file join $work $cell.fo4] [list $clean] [list [list x $top [bench::ports $clean $top]]] \
    $arcs $ins $outs [list $proc $temp $vdd] 0.25e-9 20e-15 10]
set d [dict get $r x]
set w20 0; set wf 0
foreach arc $arcs {a b} [dict get $d d20] {c e} [dict get $d fo4] {
    foreach x [list $a $b $c $e] { if {![string is double -strict $x] || $x <= 0} { error "fo4: $cell: arc [lrange $arc 0 1] not measured" } }
    puts [format "ARC %s %s %.4f %.4f %.4f %.4f" {*}[lrange $arc 0 1] [expr {$a * 1e9}] [expr {$b * 1e9}] [expr {$c * 1e9}] [expr {$e * 1e9}]]
    set w20 [expr {max($w20, $a, $b)}]; set wf [expr {max($wf, $c, $e)}]
}
puts [format "DELAY %.4f %.4f" [expr {$w20 * 1e9}] [expr {$wf * 1e9}]]
