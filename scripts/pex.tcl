# Extraction with parasitic capacitance for simulation.
# env: TH_DIR (library dir), TH_TOP, TH_WORK -> WORK/<top>.pex.spice
#      TH_GDS instead of TH_DIR: TH_TOP read from that GDS, in place (kitcompare extracts
#      the kit's anchor cells the same way as ours)
# The n-well / p-substrate junction is in neither the FET models nor Magic's extraction:
# after ext2spice, every n-well node of the top cell gets one diode of the kit's
# ps2nw_noresistor model from the substrate node to it, inserted before the top
# subcircuit's .ends (area in um2 and pj in um, plain numbers; a cell without n-well gets
# no diode: a zero area would not remove the junction).  Also written to
# WORK/<top>.wells: one line "well <node> <area_um2> <perimeter_um> <substrate>" per well.
# LVS does not read this netlist (scripts/check_cell.tcl extracts on its own).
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

# ---- the n-well diodes
set well_model sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor
# Which resist class of the .ext is the n-well: the order of the `resist` lines of the
# tech's extract section that apply to the extract style's variant (ngspice() -> "()"),
# checked against the `resistclasses` line the .ext carries.
proc pex_well_class {extstyle resistclasses} {
    set tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    set f [open $tech]; set t [read $f]; close $f
    regexp {\(([^)]*)\)} $extstyle -> want
    set want "($want)"
    set in 0; set vars {*}; set k 0; set cls -1; set val ""
    foreach l [split $t \n] {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w] || [string match #* [lindex $w 0]]} continue
        if {[lindex $w 0] eq "extract" && [llength $w] == 1} { set in 1; continue }
        if {!$in} continue
        if {[lindex $w 0] eq "end"} break
        if {[lindex $w 0] eq "style"} { set vars * }
        if {[lindex $w 0] eq "variants"} { set vars [split [lindex $w 1] ,] }
        if {[lindex $w 0] eq "resist" && ($vars eq "*" || $want in $vars)} {
            # the first style of the section is the one in use (ngspice, variant ())
            if {[lindex $w 1] eq "(nwell)/well" && $cls < 0} { set cls $k; set val [lindex $w 2] }
            incr k
        }
        if {[lindex $w 0] eq "style" && $k > 0} break
    }
    if {$cls < 0} { error "pex: no resist (nwell)/well line for $extstyle in $tech" }
    if {[lindex $resistclasses $cls] != $val} {
        error "pex: resist class $cls is [lindex $resistclasses $cls] in the .ext, $val (nwell) in $tech"
    }
    return $cls
}
# Every node of the cell and of its subcells (path "use-id/.../name"), their n-well
# area and perimeter (internal units), and the merges: a node split over the hierarchy
# is one union of nodes; its area is the sum of theirs plus the merge lines' corrections
# (negative where parent and subcell paint overlap), as Magic's own flattening adds them.
proc pex_ext_read {cell prefix cls} {
    global pexN pexUp pexScale pexClasses pexSub pexStyle
    set f [open [file join $::work $cell.ext]]; set t [read $f]; close $f
    foreach l [split $t \n] {
        set w [regexp -all -inline {\S+} $l]
        set kw [lindex $w 0]
        switch -- $kw {
            scale { if {$prefix eq ""} { set pexScale [lindex $w 3] } }
            style { if {$prefix eq ""} { set pexStyle [lindex $w 1] } }
            resistclasses { if {$prefix eq ""} { set pexClasses [lrange $w 1 end] } }
            use {
                if {$cls < 0} { continue }
                set id [lindex $w 2]
                if {[regexp {\[} $id]} { error "pex: arrayed use $id in $cell.ext: not handled" }
                pex_ext_read [lindex $w 1] $prefix$id/ $cls
            }
            node - substrate {
                if {$cls < 0} { continue }
                set n $prefix[string trim [lindex $w 1] \"]
                set a [lindex $w [expr {7 + 2 * $cls}]]; set p [lindex $w [expr {8 + 2 * $cls}]]
                if {![info exists pexN($n)]} { set pexN($n) {0 0}; set pexUp($n) $n }
                lassign $pexN($n) a0 p0
                set pexN($n) [list [expr {$a0 + $a}] [expr {$p0 + $p}]]
                if {$kw eq "substrate" && $prefix eq ""} { set pexSub [string trim [lindex $w 1] \"] }
            }
            merge - equiv {
                if {$cls < 0} { continue }
                set a $prefix[string trim [lindex $w 1] \"]; set b $prefix[string trim [lindex $w 2] \"]
                foreach n [list $a $b] { if {![info exists pexN($n)]} { set pexN($n) {0 0}; set pexUp($n) $n } }
                # the correction (if any) is carried by the first node of the merge
                if {$kw eq "merge" && [llength $w] > 5 + 2 * $cls} {
                    lassign $pexN($a) a0 p0
                    set pexN($a) [list [expr {$a0 + [lindex $w [expr {4 + 2 * $cls}]]}] [expr {$p0 + [lindex $w [expr {5 + 2 * $cls}]]}]]
                }
                set ra [pex_root $a]; set rb [pex_root $b]
                if {$ra ne $rb} { set pexUp($ra) $rb }
            }
        }
    }
}
proc pex_root {n} {
    global pexUp
    while {$pexUp($n) ne $n} { set n $pexUp($n) }
    return $n
}
proc pex_wells {top spice} {
    global pexN pexUp pexScale pexClasses pexSub pexStyle
    array unset pexN; array unset pexUp
    set pexSub ""
    # first pass: the extract style, resist classes and scale of the top cell
    pex_ext_read $top "" -1
    set cls [pex_well_class $pexStyle $pexClasses]
    # one internal unit, um: the .ext's length scale (lscale, 1e8 per um: the tech's
    # `lambda 1E6` for its 0.01 um lambda), checked against Magic's own output scale
    set unit [expr {$pexScale * 1e-8}]
    set magic_unit [cif scale out]
    if {abs($unit - $magic_unit) > 1e-6 * $magic_unit} { error "pex: .ext scale $pexScale gives $unit um, Magic's unit is $magic_unit um" }
    array unset pexN; array unset pexUp
    pex_ext_read $top "" $cls
    if {$pexSub eq ""} { error "pex: no substrate line in $top.ext" }
    # the top subcircuit of the netlist, its ports and body
    set f [open $spice]; set t [read $f]; close $f
    set lines [split $t \n]
    set s [lsearch -regexp $lines "^\\.subckt\\s+$top\\s"]
    if {$s < 0} { error "pex: no .subckt $top in $spice" }
    set e [lsearch -start $s -regexp $lines {^\.ends}]
    set head [lindex $lines $s]
    for {set i [expr {$s + 1}]} {[string match "+*" [lindex $lines $i]]} {incr i} { append head " " [string range [lindex $lines $i] 1 end] }
    set ports [lrange [regexp -all -inline {\S+} $head] 2 end]
    set body [regexp -all -inline {\S+} [join [lrange $lines $s $e] " "]]
    if {$pexSub ni $ports} { error "pex: the substrate node $pexSub is not a port of $top" }
    # sum the unions; name each by its node of the top cell (a port where there is one)
    foreach n [array names pexN] {
        set r [pex_root $n]
        lassign $pexN($n) a p
        if {![info exists sum($r)]} { set sum($r) {0 0}; set names($r) {} }
        lassign $sum($r) a0 p0
        set sum($r) [list [expr {$a0 + $a}] [expr {$p0 + $p}]]
        if {[string first / $n] < 0} { lappend names($r) $n }
    }
    set wells {}
    foreach r [lsort [array names sum]] {
        lassign $sum($r) a p
        if {$a == 0 && $p == 0} continue
        if {$a <= 0 || $p <= 0} { error "pex: n-well of [join $names($r) /] has area $a, perimeter $p (internal units)" }
        set name ""
        foreach n [lsort $names($r)] { if {$n in $ports} { set name $n; break } }
        if {$name eq ""} { foreach n [lsort $names($r)] { if {$n in $body} { set name $n; break } } }
        if {$name eq ""} { error "pex: an n-well (node $r) has no node in the top cell's netlist" }
        if {$name eq $pexSub} { error "pex: an n-well is the substrate node $name" }
        lappend wells [list $name [expr {$a * $unit * $unit}] [expr {$p * $unit}]]
    }
    # the diodes, before the top subcircuit's .ends
    set d {}; set used {}
    foreach w $wells {
        lassign $w name a p
        set dn D[regsub -all {[^A-Za-z0-9_]} $name _]
        while {$dn in $used} { append dn _ }
        lappend used $dn
        lappend d [format "%s %s %s %s area=%.6g pj=%.6g" $dn $pexSub $name $::well_model $a $p]
    }
    set f [open $spice w]
    puts -nonewline $f [join [concat [lrange $lines 0 [expr {$e - 1}]] $d [lrange $lines $e end]] \n]
    close $f
    set f [open [file join $::work $top.wells] w]
    foreach w $wells { puts $f [format "well %s %.6g %.6g %s" {*}$w $pexSub] }
    close $f
    return $wells
}
if {[catch {pex_wells $env(TH_TOP) $work/$env(TH_TOP).pex.spice} err]} {
    puts "pex: $err"
    file delete $work/$env(TH_TOP).pex.spice
    quit -noprompt
}
foreach w $err { puts "pex: n-well [lindex $w 0]: [format {%.4f um2, %.4f um} {*}[lrange $w 1 2]]" }
quit -noprompt
