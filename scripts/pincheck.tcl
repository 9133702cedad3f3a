# Pin check of a built cell (.mag): pin names and order equal the source CDL's,
# and every signal pin covers a routing-track position of the template:
# x on a site centre (the vertical li1/met2 grid), y on a horizontal met1 track.
# usage: tclsh pincheck.tcl TEMPLATE CELL.mag SOURCE.cdl   -> last line "ok" or a reason
set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv tname mag cdl
set T [source [file join $root templates $tname.tcl]]
set f [open $mag]; set txt [read $f]; close $f
set scale [expr {[regexp {magscale 1 2} $txt] ? 5 : 10}]
set ports {}
set lines [split $txt \n]
for {set i 0} {$i < [llength $lines]} {incr i} {
    set l [lindex $lines $i]
    if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $l -> layer a b c d name] &&
        [regexp {^port (\d+) \S+ (\S+)} [lindex $lines [expr {$i+1}]] -> idx use]} {
        lappend ports [list $idx $name $layer [expr {$a*$scale}] [expr {$b*$scale}] [expr {$c*$scale}] [expr {$d*$scale}] $use]
    }
}
set ports [lsort -integer -index 0 $ports]
set f [open $cdl]; set ctxt [read $f]; close $f
regexp -nocase -line {^\.subckt\s+\S+\s+(.*)$} $ctxt -> cpins
set cpins [string trim $cpins]
set mpins [lmap p $ports {lindex $p 1}]
if {$mpins ne $cpins} { puts "pin order [join $mpins ,] differs from the source CDL's [join $cpins ,]"; exit 1 }
set S [dict get $T site_w]
set tracks {}
for {set y [dict get $T track_y0]} {$y < [dict get $T row_h]} {incr y [dict get $T track_pitch]} { lappend tracks $y }
foreach p $ports {
    lassign $p idx name layer x0 y0 x1 y1 use
    if {$use ne "signal"} continue
    # an mcon (viali) is li1 too: a pin may sit where the cell drops a via
    if {$layer ni {locali viali}} { puts "pin $name is on $layer, not li1"; exit 1 }
    set hit 0
    for {set x [expr {$S/2}]} {$x < $x1 + $S} {incr x $S} {
        foreach y $tracks { if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} { set hit 1 } }
    }
    if {!$hit} { puts "pin $name ($x0 $y0 $x1 $y1 nm) covers no track position"; exit 1 }
}
puts ok
