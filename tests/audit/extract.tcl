# The audit's own extraction (tests/audit): flat, every coupling capacitance, written
# in ngspice format.  Independent of scripts/pex.tcl (which extracts hierarchically for
# the characteriser); only Magic and the layout are shared.
# env: AUDIT_DIR (library folder with the .mag), AUDIT_TOP (cell), AUDIT_OUT (folder)
#      AUDIT_GDS (optional, instead of AUDIT_DIR): a GDS file holding AUDIT_TOP (the kit's
#      cells, the sizing report's references), read read-only into a scratch library
#      AUDIT_FLATTEN=1 (optional): flatten the cell's paint into one scratch cell first
#      and extract that.  Without it, Magic 8.3.629's "ext2spice hierarchy off" assigns
#      the whole diffusion area of a node spread over several device subcells to one
#      device and still leaves some of the others their own area (seen on lsup_1: OUTB
#      1.177 um2 instead of 0.771, its 1.4 um pull-down counted twice), so nodes with
#      several devices get too much junction capacitance.  The subckt keeps AUDIT_TOP's name.
#      The n-well / p-substrate junction (issue 31) is in neither the FET models nor the
#      extraction: with AUDIT_FLATTEN=1 the audit reads the flat cell's own .ext and puts
#      one diode of the kit's ps2nw_noresistor model (area um2, pj um) per node with
#      n-well area, from the substrate node to it, into the subckt (its own reading, not
#      scripts/pex.tcl's; the figures the audit measures use this extraction).  The
#      extraction without flattening, whose .ext holds only the top cell's own paint,
#      gets no diode.
# -> AUDIT_OUT/AUDIT_TOP.spice, one flat .subckt AUDIT_TOP with the cell's ports
set out $env(AUDIT_OUT)
set top $env(AUDIT_TOP)
file mkdir $out
cd $out
if {[info exists env(AUDIT_GDS)] && $env(AUDIT_GDS) ne ""} {
    gds readonly true
    gds rescale false
    gds read $env(AUDIT_GDS)
} else {
    addpath $env(AUDIT_DIR)
}
load $top
set xtop $top
if {[info exists env(AUDIT_FLATTEN)] && $env(AUDIT_FLATTEN) eq "1"} {
    set xtop ${top}__auditflat
    flatten $xtop
    load $xtop
}
select top cell
extract path $out
extract all
ext2spice format ngspice
ext2spice hierarchy off
ext2spice scale off
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice subcircuit top on
ext2spice -o $out/$top.spice
# the n-wells of the flat cell: the .ext column of the n-well resist class is the one
# whose sheet resistance in the .ext's resistclasses line is the tech's nwell value;
# lengths in Magic's own unit (cif scale out, um per internal unit)
proc audit_wells {ext} {
    set tf [open [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]; set tt [read $tf]; close $tf
    set f [open $ext]; set t [read $f]; close $f
    if {![regexp -line {^\s*resist\s+\(nwell\)/well\s+(\d+)} $tt -> rho]} { error "audit: no nwell resist line in the tech" }
    if {![regexp -line {^resistclasses\s+(.*)$} $t -> rc]} { error "audit: no resistclasses in $ext" }
    set col [lsearch -all -exact $rc $rho]
    if {[llength $col] != 1} { error "audit: nwell sheet resistance $rho found [llength $col] times in $ext" }
    set u [cif scale out]
    set sub ""; set wells {}
    foreach l [split $t \n] {
        if {[regexp {^substrate\s+"([^"]+)"} $l -> sub]} continue
        if {![regexp {^node\s+"([^"]+)"\s+(.*)$} $l -> name rest]} continue
        # after the name: R C x y type, then area and perimeter per resist class
        set v [lrange $rest 5 end]
        set a [lindex $v [expr {2 * $col}]]; set p [lindex $v [expr {2 * $col + 1}]]
        if {$a > 0} { lappend wells [list $name [expr {$a * $u * $u}] [expr {$p * $u}]] }
    }
    if {[llength $wells] && $sub eq ""} { error "audit: n-well but no substrate node in $ext" }
    return [list $sub $wells]
}
if {$xtop ne $top} {
    lassign [audit_wells $out/$xtop.ext] sub wells
    set f [open $out/$top.spice]; set t [read $f]; close $f
    set t [string map [list "$xtop.ext" "$top.ext (flattened)" $xtop $top] $t]
    set d ""
    set k 0
    foreach w $wells {
        lassign $w name a p
        append d [format "Daudit_nw%d %s %s sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=%.6g pj=%.6g\n" $k $sub $name $a $p]
        incr k
    }
    if {$d ne "" && ![regsub -line {^\.ends} $t "$d.ends" t]} { error "audit: no .ends in $out/$top.spice" }
    set f [open $out/$top.spice w]; puts -nonewline $f $t; close $f
}
quit -noprompt
