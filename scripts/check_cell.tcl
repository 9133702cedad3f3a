# Magic checks of one built cell.  env: TH_DIR (library build dir), TH_TOP (cell),
# TH_TAP (tap cell), TH_WORK (output dir).
# Writes: WORK/<top>.spice (extracted netlist of the lone cell, for LVS),
#         WORK/<top>.drc (Magic drc(full) count and rule texts, cell between two taps),
#         WORK/<top>_wrap.gds (the same placement, for the KLayout deck).
source [file join [file dirname [file normalize [info script]]] assemble.tcl]
set dir $env(TH_DIR)
set top $env(TH_TOP)
set work $env(TH_WORK)
file mkdir $work
cd $work
addpath $dir
load $top
# each cell extracts into a folder of its own: gencells of the same name are
# shared between cells, and checks run in parallel
file mkdir $work/ext_$top
cd $work/ext_$top
extract path $work/ext_$top
extract all
ext2spice lvs
ext2spice -o $work/$top.spice
set wrap ${top}_wrap
thickhop_assemble $wrap [list [list $env(TH_TAP) $top $env(TH_TAP)]] $dir
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
if {$n eq ""} { set n 0 }
set f [open $work/$top.drc w]
puts $f "magic_drc $n"
select top cell
foreach {why boxes} [drc listall why] { puts $f "  [llength $boxes] $why" }
close $f
thickhop::hints $wrap
gds write $work/$wrap.gds
quit -noprompt
