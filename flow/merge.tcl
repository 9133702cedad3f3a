# Magic: merge a routed DEF with our cell layouts into a flat block; write .mag and GDS.
# env: BLOCK OUT (block dir) CELLS (run-time copy of build/thickhop .mag + gen_*), TLEF
# Writes OUT/<block>.mag (flat), OUT/<block>_hier.mag, OUT/<block>.gds.
# DRC and extraction run in a fresh session (flow/signoff.tcl): extracted in this
# session (with the hierarchical cells and their renamed gencells still in memory)
# the flat block lost every nfet_g5v0d10v5 (measured: 0 of 233).
set block $env(BLOCK)
set out [file normalize $env(OUT)]
set cells [file normalize $env(CELLS)]
addpath $cells
# our cell layouts first, so `def read` places them and not LEF abstracts
foreach m [lsort [glob -directory $cells thickhop__*.mag]] {
    set c [file rootname [file tail $m]]
    load $c -silent
    # the cell's thick-oxide marking over its whole area (Magic drops mask hints
    # when it reads a .mag; the engine keeps them in THICKHOP_HVI)
    set r [property THICKHOP_HVI]
    if {$r ne ""} { property MASKHINTS_HVI $r }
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
# the hierarchical GDS, as a user merging our cell GDS would have it: each cell's HVI
# covers the cell, so abutting cells' HVI meet (KLayout checks this one as well)
gds write $out/${block}_hier.gds
# The sign-off layout for extraction and LVS is flat; the hierarchical GDS above is
# checked by KLayout too.  (Before the cells carried HVI over their whole area, the
# hierarchical GDS showed hvi.2a gaps of 0.055-0.47 um next to decap_4, tap and fills.)
# Top-level labels (the block's pins) are kept, cell labels are not.
flatten -dotoplabels $block
load $block
select top cell
set nuse [llength [cellname list children $block]]
puts "MERGE-STEP flattened: $nuse child cells left"
save $block
gds write $out/$block.gds
puts "MERGE-STEP flat gds written"

puts "MERGE-STEP done"
quit -noprompt
