source [file join [file dirname [file dirname [file normalize [info script]]]] thickhop hints.tcl]
# Abut cells into rows: thickhop_assemble TOP {{cellA cellB ..} {row2 ..}} DIR
# Row 0 is upright.  Each next row is mirrored about the rail it shares with the
# row below (row 1 shares VPWR with row 0, row 2 shares VGND with row 1, ...).
# Cells are read from DIR; a cell's extent is its FIXED_BBOX.  A row entry {CELL h}
# places that cell flipped left to right (a placer's FN / FS orientation).
proc thickhop_assemble {top rows dir} {
    addpath $dir
    cellname create $top
    load $top
    snap internal
    set r 0
    foreach row $rows {
        set x 0
        foreach e $row {
            lassign $e c fx
            load $c
            lassign [property FIXED_BBOX] x0 y0 x1 y1
            load $top
            set H [expr {$y1 - $y0}]
            if {$fx eq "h"} {
                # flipped left to right: child point (0,0) goes to the cell's right end
                set xr [expr {$x + $x1 - $x0}]
                if {$r % 2} {
                    getcell $c 180 child 0 0 parent $xr [expr {$H * ($r + 1)}]
                } else {
                    getcell $c h child 0 0 parent $xr [expr {$H * $r}]
                }
            } elseif {$r % 2} {
                # flip top to bottom: child point (0,0) goes to the row's top edge
                box values $x 0 $x 0
                getcell $c v child 0 0 parent $x [expr {$H * ($r + 1)}]
            } else {
                getcell $c child 0 0 parent $x [expr {$H * $r}]
            }
            set x [expr {$x + $x1 - $x0}]
        }
        incr r
    }
    select clear
    return $top
}
