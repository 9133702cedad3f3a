# thick-hop: the thick-oxide marking of our cells at gds write (sourced inside Magic).
namespace eval thickhop {}
# Parallel checks read the same cells (the tap above all): with file locking on, a cell
# locked by another process is read-only here and drops properties without a word.
# Sourcing this file turns locking off before any cell is loaded.
locking disable
# Magic's mask hints (MASKHINTS_HVI: HVI written at gds write) are not kept in a .mag
# by Magic 8.3.629 (the value is written empty), and a hint set while cells are still
# being loaded came out scaled or not at all.  So the rectangles live in THICKHOP_HVI
# (internal units, `snap internal`), and this sets the hint on every cell of ours in
# memory right before a gds write of TOP (loaded again at the end).  Every Magic script
# that writes GDS calls it.
proc thickhop::hints {top} {
    locking disable
    snap internal
    foreach c [cellname list allcells] {
        if {![string match thickhop* $c]} continue
        load $c -silent
        set r [property THICKHOP_HVI]
        if {$r ne ""} { property MASKHINTS_HVI $r }
    }
    load $top -silent
}
