# Magic: merge a routed DEF with our cell layouts into a flat block; write .mag and GDS.
# env: BLOCK OUT (block dir) CELLS (run-time copy of build/thickhop .mag + gen_*), TLEF
# Writes OUT/<block>.mag (flat), OUT/<block>_hier.mag, OUT/<block>.gds.
# DRC and extraction run in a fresh session (flow/signoff.tcl): extracted in this
# session (with the hierarchical cells and their renamed gencells still in memory)
# the flat block lost every nfet_g5v0d10v5 (measured: 0 of 233).
source [file join [file dirname [file dirname [file normalize [info script]]]] thickhop hints.tcl]
set block $env(BLOCK)
set out [file normalize $env(OUT)]
set cells [file normalize $env(CELLS)]
addpath $cells
# a read-only (locked) cell drops properties silently
locking disable
# our cell layouts first, so `def read` places them and not LEF abstracts
foreach m [lsort [glob -directory $cells thickhop__*.mag]] {
    set c [file rootname [file tail $m]]
    load $c -silent
}
# the kit tech LEF: via definitions (L1M1_PR ...) the DEF refers to
lef read $env(TLEF)
# a fresh top cell (an older .mag on the path would be loaded under it)
file delete -force $out/$block.mag $out/${block}_hier.mag $out/$block.gds
load ${block}_scratch -silent
def read $out/$block.def
# def read names the cell after the DEF's DESIGN
load $block
cellname rename $block ${block}_hier
select top cell
set bb [box values]
puts "MERGE-STEP $block read, bbox $bb"
cd $out
save ${block}_hier
# the hierarchical GDS, as a user merging our cell GDS has it (KLayout checks it too):
# each cell carries its thick-oxide marking to its edges (thickhop::hints)
thickhop::hints ${block}_hier
gds write $out/${block}_hier.gds
# The layout for extraction and LVS is flat (extraction of the flat block is what the
# LVS compares); Magic draws HVI over the merged mv layers there as well.
# Top-level labels (the block's pins) are kept, cell labels are not.
flatten -dotoplabels $block
load $block
select top cell
set nuse [llength [cellname list children $block]]
puts "MERGE-STEP flattened: $nuse child cells left"
save $block
thickhop::hints $block
gds write $out/$block.gds
puts "MERGE-STEP flat gds written"

puts "MERGE-STEP done"
quit -noprompt
