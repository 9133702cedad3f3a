# Extraction with parasitic capacitance for simulation.
# env: TH_DIR (library dir), TH_TOP, TH_WORK -> WORK/<top>.pex.spice
set work $env(TH_WORK)
file mkdir $work
cd $work
addpath $env(TH_DIR)
load $env(TH_TOP)
extract path $work
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice hierarchy on
ext2spice -o $work/$env(TH_TOP).pex.spice
quit -noprompt
