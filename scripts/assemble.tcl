# Abut cells into rows: thickhop::assemble TOP {{cellA cellB ..} {row2 ..}} DIR
# Row 0 is upright; row 1 is mirrored about the shared rail (VPWR), row 2 upright
# sharing VGND with row 1, and so on.  Cells are read from DIR.
proc thickhop_assemble {top rows dir} {
    addpath $dir
    cellname create $top
    load $top
    snap internal
    set r 0
    set y 0
    set H 0
    foreach row $rows {
        set x 0
        foreach c $row {
            load $c
            set bb [property FIXED_BBOX]
            load $top
            lassign $bb x0 y0 x1 y1
            set w [expr {$x1 - $x0}]
            set H [expr {$y1 - $y0}]
            box values $x 0 $x 0
            getcell $c child 0 0
            if {$r % 2} {
                upsidedown
                move to $x [expr {2 * $H * (($r + 1) / 2)}]
                # a mirrored cell's lower-left is its old upper-left
                box values $x [expr {2 * $H * (($r + 1) / 2) - $H}] $x [expr {2 * $H * (($r + 1) / 2) - $H}]
            } else {
                move to $x [expr {$H * $r}]
            }
            set x [expr {$x + $w}]
        }
        incr r
    }
    select clear
    return $top
}
