# Extraction of one kit (hvl anchor) cell for kitcompare, read in place from its GDS;
# the same extraction as scripts/pex.tcl gives our cells (parasitic capacitance, flat).
# env: TH_GDS (the anchor GDS), TH_TOP (its cell), TH_WORK -> WORK/<top>.pex.spice
set work $env(TH_WORK)
file mkdir $work
cd $work
gds read $env(TH_GDS)
if {[lsearch [cellname list allcells] $env(TH_TOP)] < 0} {
    puts "kitpex: no cell $env(TH_TOP) in $env(TH_GDS)"
    quit -noprompt
}
load $env(TH_TOP)
extract path $work
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice hierarchy on
ext2spice -o $work/$env(TH_TOP).pex.spice
quit -noprompt
