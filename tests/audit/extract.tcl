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
if {$xtop ne $top} {
    set f [open $out/$top.spice]; set t [read $f]; close $f
    set t [string map [list "$xtop.ext" "$top.ext (flattened)" $xtop $top] $t]
    set f [open $out/$top.spice w]; puts -nonewline $f $t; close $f
}
quit -noprompt
