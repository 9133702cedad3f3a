# Planted layout faults on a copy of a built cell, in Magic.
# env: TH_DIR (copy of the library), TH_TOP, TH_FAULT (spacing | contact | rail | bar | hvi)
addpath $env(TH_DIR)
load $env(TH_TOP)
cellname writeable $env(TH_TOP) true
snap internal
lassign [property FIXED_BBOX] x0 y0 x1 y1
switch $env(TH_FAULT) {
    spacing {
        # a met1 bar 0.10 um below the VPWR rail (met1 spacing is 0.14 um)
        set top [expr {$y1 - 48 - 20}]
        box values [expr {$x1/2 - 30}] [expr {$top - 60}] [expr {$x1/2 + 30}] $top
        paint metal1
    }
    rail {
        # cut the VPWR rail (met1 and the li1 under it) at the cell's left edge
        box values 0 [expr {$y1 - 60}] 40 [expr {$y1 + 60}]
        erase metal1
        erase locali
        erase mcon
    }
    bar {
        # a met1 bar at TH_BAR = "x0 y0 x1 y1" (nm, cell origin): the gate cases of
        # tests/gates/cell.sh put it one grid step inside and outside a rule
        box values {*}[lmap v $env(TH_BAR) {expr {$v / 5}}]
        paint metal1
    }
    hvi {
        # the thick-oxide marking (THICKHOP_HVI, written as HVI at gds write) stops
        # TH_HVI_CUT = "left|right NM" short of the cell's left or right edge
        lassign $env(TH_HVI_CUT) side nm
        set k [expr {$nm / 5}]
        set r {}
        foreach {a b c d} [property THICKHOP_HVI] {
            if {$side eq "right"} { set c [expr {min($c, $x1 - $k)}] } else { set a [expr {max($a, $x0 + $k)}] }
            if {$c > $a} { lappend r $a $b $c $d }
        }
        property THICKHOP_HVI $r
    }
    contact {
        # remove the gate contact of the first column: the only contact of input A
        box values 0 0 [expr {$x1/2}] $y1
        erase polycont
    }
}
save [file join $env(TH_DIR) $env(TH_TOP)]
quit -noprompt
