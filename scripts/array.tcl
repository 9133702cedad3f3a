# Abutment arrays: two rows of TH_CELLS between taps, the second mirrored (shared VPWR),
# and the same with a third row upright on the second (shared VGND).
# env: TH_DIR TH_PREFIX TH_CELLS TH_WORK.  Writes WORK/array.drc, array.gds (with taps);
# array_rails.spice/.ext (the same rows without taps) for the rail check.
source [file join [file dirname [file normalize [info script]]] assemble.tcl]
set p $env(TH_PREFIX)
# a tap cell wherever the next cell would carry the row past TH_TAP_PITCH (nm)
# since the last tap, as a placer's tap insertion does
proc width_nm {c} {
    load $c
    lassign [property FIXED_BBOX] x0 y0 x1 y1
    return [expr {($x1 - $x0) * 5}]
}
addpath $env(TH_DIR)
foreach d [glob -nocomplain -type d [file join $env(TH_DIR) gen_*]] { addpath $d }
set row [list ${p}tap]
set run 0
foreach c $env(TH_CELLS) {
    set w [width_nm $p$c]
    if {$run + $w > $env(TH_TAP_PITCH)} { lappend row ${p}tap; set run 0 }
    lappend row $p$c
    incr run $w
}
lappend row ${p}tap
set work $env(TH_WORK)
file mkdir $work
cd $work
# rails: an array without taps, so that only metal (not the substrate under
# the p-taps) can join rail pieces; extracted before any DRC run
set bare [lrange $row 1 end-1]
thickhop_assemble array_rails [list $bare $bare] $env(TH_DIR)
extract path $work
extract all
ext2spice lvs
ext2spice -o $work/array_rails.spice
# A third row shares the ground rail with the second (row 2 upright over the mirrored
# row 1): every cell then abuts a row at both rails.  In it the first copy of each
# cell with an n-well island (TH_ISLAND_CELLS) is replaced by fills with a tap right
# under its island, the second copy stays, so islands face a tap and an island across
# the rail.
set row3 $row
foreach ic [expr {[info exists env(TH_ISLAND_CELLS)] ? $env(TH_ISLAND_CELLS) : ""}] {
    set i [lsearch -exact $row3 $p$ic]
    if {$i < 0} continue
    set f [open [file join $env(TH_DIR) $p$ic.mag]]; set t [read $f]; close $f
    regexp {<< nwell >>\n((?:rect [^\n]*\n)+)} $t -> rects
    # the island: the n-well rectangle that starts lowest
    set best ""
    foreach {- x0 y0 x1 y1} [regexp -all -inline {rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $rects] {
        if {$best eq "" || $y0 < [lindex $best 1]} { set best [list $x0 $y0 $x1 $y1] }
    }
    set w [width_nm $p$ic]
    set fw [width_nm ${p}fill_1]
    set tw [width_nm ${p}tap]
    set nlead [expr {int([lindex $best 0] * 5 / $fw)}]
    set rest [expr {($w - $nlead * $fw - $tw) / $fw}]
    set sub [concat [lrepeat $nlead ${p}fill_1] [list ${p}tap] [lrepeat $rest ${p}fill_1]]
    set row3 [lreplace $row3 $i $i {*}$sub]
}
# Magic drc(full) on both arrays; each is written as GDS for the KLayout deck: the
# two-row array as it is (hierarchical), the three-row array both hierarchical
# (array3_hier.gds) and flattened by Magic (array3.gds).  Every GDS write first puts
# each cell's thick-oxide marking back (thickhop::hints).
set f [open $work/array.drc w]
set total 0
foreach {name rows} [list array [list $row $row] array3 [list $row $row $row3]] {
    thickhop_assemble $name $rows $env(TH_DIR)
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    if {$n eq ""} { set n 0 }
    incr total $n
    select top cell
    foreach {why boxes} [drc listall why] { puts $f "  $name: [llength $boxes] $why" }
    if {$name eq "array"} {
        thickhop::hints array
        gds write $work/array.gds
    } else {
        thickhop::hints array3
        gds write $work/array3_hier.gds
        flatten array3_flat
        load array3_flat
        thickhop::hints array3_flat
        gds write $work/array3.gds
    }
}
puts $f "magic_drc $total"
close $f
quit -noprompt
