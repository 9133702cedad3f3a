# Cells of different gate length abut in every order (issue 31): rows of sizing
# variants of one cell, each row between two taps, stacked as the arrays are (each next
# row mirrored about the rail it shares with the row below).  The order of the cells is
# a walk that puts every required pair side by side at least once:
#   every ordered pair of variants (A right of B and B right of A, a variant beside
#   itself), both upright; with flips, every unordered pair also right edge to right edge
#   (A upright, B flipped left to right) and left edge to left edge (A flipped, B upright).
# A row ends before it would run past the template's tap span since its tap; the next
# row starts again with the last cell, so no pair is lost at a row's end.
# env: TH_VARIANTS "TAG DIR ..." (DIR holds <prefix><cell>.mag built at that sizing),
#      TH_TAPDIR (holds <prefix>tap.mag), TH_CELL, TH_PREFIX, TH_TAP_PITCH (nm), TH_FLIP (1: flips too), TH_WORK;
#      TH_LABUT_DROP "A oa B ob" (gate case only): that pair is left out of the walk.
# Writes WORK/labut.drc (Magic drc(full) count and rule texts), WORK/labut.gds (for the
# KLayout deck), WORK/labut.rows (the rows as placed) and WORK/labut.pairs (each required
# pair and the row it sits in, or "missing").
source [file join [file dirname [file normalize [info script]]] assemble.tcl]
set p $env(TH_PREFIX)
set cell $env(TH_CELL)
set work $env(TH_WORK)
set flip [expr {[info exists env(TH_FLIP)] && $env(TH_FLIP)}]
file mkdir $work
cd $work
# ---- the variants: the same cell built at each sizing, loaded from its folder and
# renamed <prefix><cell>__<TAG>, so that they sit side by side in one layout
set tags {}
set tapdir $env(TH_TAPDIR)
foreach {tag dir} $env(TH_VARIANTS) {
    addpath $dir
    foreach d [glob -nocomplain -type d [file join $dir gen_*]] { addpath $d }
    load [file join $dir $p$cell] -silent
    cellname rename $p$cell $p${cell}__$tag
    lappend tags $tag
}
load [file join $tapdir ${p}tap] -silent
proc width_nm {c} {
    load $c -silent
    lassign [property FIXED_BBOX] x0 y0 x1 y1
    return [expr {($x1 - $x0) * 5}]
}
# ---- the pairs to cover: {A oa B ob}, oa/ob "" (upright) or h (flipped)
set need {}
foreach a $tags { foreach b $tags { lappend need [list $a "" $b ""] } }
if {$flip} {
    set n [llength $tags]
    for {set i 0} {$i < $n} {incr i} {
        for {set j $i} {$j < $n} {incr j} {
            lappend need [list [lindex $tags $i] "" [lindex $tags $j] h]
            lappend need [list [lindex $tags $i] h [lindex $tags $j] ""]
        }
    }
}
# ---- a walk over the nodes {TAG o}: from the current node take a pair still needed
# that starts there, else jump to the start of the first pair still needed
set todo $need
# a gate case (tests/gates/labut.sh) leaves one pair out of the walk: the check must see it missing
if {[info exists env(TH_LABUT_DROP)]} { set todo [lsearch -all -inline -not -exact $todo $env(TH_LABUT_DROP)] }
set cur [lrange [lindex $todo 0] 0 1]
set walk [list $cur]
while {[llength $todo]} {
    set k -1
    set i 0
    foreach e $todo {
        if {[lrange $e 0 1] eq $cur} { set k $i; break }
        incr i
    }
    if {$k < 0} {
        set k 0
        set cur [lrange [lindex $todo 0] 0 1]
        lappend walk $cur
    }
    set cur [lrange [lindex $todo $k] 2 3]
    lappend walk $cur
    set todo [lreplace $todo $k $k]
}
# ---- rows between taps: each row at most TH_TAP_PITCH of cells; the next row starts
# with the last cell of the row before
set rows {}
set row {}
set run 0
foreach nd $walk {
    lassign $nd t o
    set w [width_nm $p${cell}__$t]
    if {$w > $env(TH_TAP_PITCH)} { error "labut: $p${cell}__$t is wider than the tap span" }
    if {[llength $row] && $run + $w > $env(TH_TAP_PITCH)} {
        lappend rows $row
        set last [lindex $row end]
        set row [list $last]
        set run [width_nm [lindex $last 0]]
    }
    lappend row [list $p${cell}__$t $o]
    incr run $w
}
if {[llength $row] > 1 || ![llength $rows]} { lappend rows $row }
set placed {}
foreach r $rows { lappend placed [concat [list ${p}tap] $r [list ${p}tap]] }
# ---- which required pair sits where (read back from the rows as assembled)
set f [open $work/labut.rows w]
set ri 0
foreach r $placed { puts $f "row $ri: [lmap e $r {string trim [join $e /] /}]"; incr ri }
close $f
set f [open $work/labut.pairs w]
set found 0
foreach e $need {
    lassign $e a oa b ob
    set want [list [list $p${cell}__$a $oa] [list $p${cell}__$b $ob]]
    set at missing
    set ri 0
    foreach r $placed {
        for {set i 0} {$i < [llength $r] - 1} {incr i} {
            set x [list [lindex $r $i] [lindex $r [expr {$i + 1}]]]
            # a plain entry is upright
            set x [lmap c $x {expr {[llength $c] == 1 ? [list $c ""] : $c}}]
            if {$x eq $want} { set at "row $ri"; break }
        }
        if {$at ne "missing"} break
        incr ri
    }
    if {$at ne "missing"} { incr found }
    puts $f "[string trim "$a$oa"] [string trim "$b$ob"] $at"
}
puts $f "pairs $found/[llength $need] rows [llength $placed] cells [llength $walk]"
close $f
# ---- Magic drc(full) on the whole block, then GDS (each cell's HVI put back first)
thickhop_assemble labut $placed $tapdir
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
if {$n eq ""} { set n 0 }
set f [open $work/labut.drc w]
select top cell
foreach {why boxes} [drc listall why] { puts $f "  [llength $boxes] $why" }
puts $f "magic_drc $n"
close $f
thickhop::hints labut
gds write $work/labut.gds
quit -noprompt
