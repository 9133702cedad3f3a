# Magic sign-off of a merged flat block in a fresh session: drc(full) count and rule
# texts, extraction for LVS.   env: BLOCK OUT
# Writes OUT/<block>.magic_drc, OUT/ext/<block>.spice
set block $env(BLOCK)
set out [file normalize $env(OUT)]
addpath $out
load $block
# ---- extraction for LVS (first: after `drc style drc(full)` in the same session the
# extraction found no nfet_g5v0d10v5 at all, measured)
file mkdir $out/ext
cd $out/ext
extract path $out/ext
extract all
ext2spice lvs
ext2spice -o $out/ext/$block.spice
puts "MERGE-STEP extracted"

# ---- DRC
cd $out
load $block
select top cell
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
if {$n eq ""} { set n 0 }
set f [open $out/$block.magic_drc w]
puts $f "magic_drc $n"
foreach {why boxes} [drc listall why] { puts $f "  [llength $boxes] $why" ; foreach b [lrange $boxes 0 4] { puts $f "      $b" } }
close $f
puts "MERGE-STEP magic drc $n"

quit -noprompt
