# One timing arc per cell re-simulated between table points must agree with the
# Liberty table's bilinear interpolation within 10 %.
# usage: tclsh arccheck.tcl LIB CORNER PEXDIR WORK CELL... -> one line per cell, exit 1 on a miss
# The arc is the first timing group with delay tables (char.tcl's first arc); the
# point is SLEW_NS / LOAD_PF below, between the table's index values.
set root [file dirname [file dirname [file normalize [info script]]]]
set argv [lassign $argv lib corner pexdir work]
set SLEW 0.35
set LOAD 0.007
set TOL 0.10
set f [open $lib]; set L [read $f]; close $f
regexp {index_1 \("([^"]*)"\)} $L -> i1
regexp {index_2 \("([^"]*)"\)} $L -> i2
set i1 [split [string map {" " ""} $i1] ,]; set i2 [split [string map {" " ""} $i2] ,]

# the cell's group text
proc cell_group {L top} {
    set i [string first "cell ($top) \{" $L]
    if {$i < 0} { return "" }
    set j [string first "\n  cell (" $L [expr {$i + 1}]]
    if {$j < 0} { set j [string length $L] }
    return [string range $L $i $j]
}
proc table {g name} {
    if {![regexp "$name \\(\\w+\\) \\x7b\\s*values \\((\[^;\]*)\\);" $g -> v]} { return "" }
    set rows {}
    foreach {- r} [regexp -all -inline {"([^"]*)"} $v] { lappend rows [split [string map {" " ""} $r] ,] }
    return $rows
}
proc interp {rows i1 i2 x y} {
    set a [bracket $i1 $x]; set b [bracket $i2 $y]
    lassign $a ia fa; lassign $b ib fb
    set v00 [lindex $rows $ia $ib]; set v01 [lindex $rows $ia [expr {$ib + 1}]]
    set v10 [lindex $rows [expr {$ia + 1}] $ib]; set v11 [lindex $rows [expr {$ia + 1}] [expr {$ib + 1}]]
    return [expr {(1 - $fa) * ((1 - $fb) * $v00 + $fb * $v01) + $fa * ((1 - $fb) * $v10 + $fb * $v11)}]
}
proc bracket {idx x} {
    for {set k 0} {$k < [llength $idx] - 1} {incr k} {
        set lo [lindex $idx $k]; set hi [lindex $idx [expr {$k + 1}]]
        if {$x >= $lo && $x <= $hi} { return [list $k [expr {($x - $lo) / double($hi - $lo)}]] }
    }
    error "arccheck: $x outside the table"
}

set bad 0
foreach cell $argv {
    set top thickhop__$cell
    set g [cell_group $L $top]
    if {$g eq ""} { puts "arc $cell: not in $lib FAIL"; incr bad; continue }
    # first timing group with delay tables
    set ti [string first "cell_rise (" $g]
    if {$ti < 0} { puts "arc $cell: no delay table (no combinational arc) none"; continue }
    set g [string range $g [string last "timing () \{" $g $ti] end]
    regexp {related_pin : "([^"]*)"} $g -> rp
    set cr [interp [table $g cell_rise] $i1 $i2 $SLEW $LOAD]
    set cf [interp [table $g cell_fall] $i1 $i2 $SLEW $LOAD]
    set out [exec env TH_ARC=[list $SLEW $LOAD] tclsh [file join $root scripts char.tcl] $cell $corner \
        [file join $pexdir $top.pex.spice] [file join $work $cell] [file join $work $cell.unused]]
    if {![regexp -line {^ARC (\S+) (\S+)} $out -> sr sf]} { puts "arc $cell: no re-simulation FAIL"; incr bad; continue }
    set er [expr {abs($sr - $cr) / abs($sr)}]; set ef [expr {abs($sf - $cf) / abs($sf)}]
    set ok [expr {$er <= $TOL && $ef <= $TOL ? "pass" : "FAIL"}]
    if {$ok ne "pass"} { incr bad }
    puts [format "arc %-9s %-3s->  at %.2f ns/%.3f pF: rise sim %.6g table %.6g (%.2f%%), fall sim %.6g table %.6g (%.2f%%) %s" \
        $cell $rp $SLEW $LOAD $sr $cr [expr {100 * $er}] $sf $cf [expr {100 * $ef}] $ok]
}
exit [expr {$bad > 0}]
