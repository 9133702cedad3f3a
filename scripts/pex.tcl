# Extraction with parasitic capacitance for simulation.
# env: TH_DIR (library dir), TH_TOP, TH_WORK -> WORK/<top>.pex.spice
#      TH_GDS instead of TH_DIR: TH_TOP read from that GDS, in place (kitcompare extracts
#      the kit's anchor cells the same way as ours)
set work $env(TH_WORK)
file mkdir $work
cd $work
if {[info exists env(TH_GDS)]} {
    gds read $env(TH_GDS)
    if {[lsearch [cellname list allcells] $env(TH_TOP)] < 0} {
        puts "pex: no cell $env(TH_TOP) in $env(TH_GDS)"
        quit -noprompt
    }
} else {
    addpath $env(TH_DIR)
}
load $env(TH_TOP)
extract path $work
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice hierarchy on
ext2spice -o $work/$env(TH_TOP).pex.spice
quit -noprompt
