# Abutment array: two rows of TH_CELLS between taps, the second mirrored (shared VPWR).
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
thickhop_assemble array [list $row $row] $env(TH_DIR)
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
if {$n eq ""} { set n 0 }
set f [open $work/array.drc w]
puts $f "magic_drc $n"
select top cell
foreach {why boxes} [drc listall why] { puts $f "  [llength $boxes] $why" }
close $f
gds write $work/array.gds
quit -noprompt
