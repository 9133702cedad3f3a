# The n-well diodes of the extracted netlists (issue 31), two checks:
#   compare WELLS.txt PEX TOP [PEX TOP ...]
#       every n-well that KLayout measured in a cell's GDS (WELLS.txt, scripts/wells.py:
#       merged nwell polygons) has its diode of the ps2nw model in the cell's top subckt
#       of PEX (written by scripts/pex.tcl from Magic's .ext), and no diode is without a
#       well: every well goes to one diode, every diode gets at least one well (a node may
#       join separate wells: the kit's lsbuflv2hv_1 has two on VPB), and each diode's
#       area= (um2) and pj= (um) are within LIMIT (of the larger) of the sums of its
#       wells' areas and perimeters.  One line per cell, then "wells: ..."; exit 1 on any
#       disagreement.
#   calibrate WORK [AREA PJ | none]
#       the model library's diode (thickhop/models.tcl) at tt 125 C 3.3 V with a well of
#       AREA um2 and PJ um (default: the issue's well, 7.96 um2 and 11.3 um; "none": no
#       diode) must leak CAL_PW pW within CAL_TOL (measured by the issue with the kit's own
#       model and the tt ps2nw parameters: 41.49 pW).  One line; exit 1 when outside.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root thickhop bench.tcl]
set LIMIT 0.01
set CAL_PW 41.5
set CAL_TOL 0.02
set CAL_WELL {7.96 11.3}

# within LIMIT of the larger
proc agree {a b} {
    global LIMIT
    return [expr {abs($a - $b) <= $LIMIT * max(abs($a), abs($b))}]
}
proc pct {a b} { expr {max(abs($a), abs($b)) > 0 ? 100.0 * abs($a - $b) / max(abs($a), abs($b)) : 0.0} }

# diodes of the ps2nw model in TOP's subckt: list of {area pj node}, largest area first
proc diodes {pex top} {
    set f [open $pex]; set t [read $f]; close $f
    set model $models::well_diode
    set in 0; set out {}
    foreach l [split $t \n] {
        if {[regexp -nocase "^\\.subckt\\s+$top\\s" $l]} { set in 1; continue }
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $l]} break
        set w [regexp -all -inline {\S+} $l]
        if {[string match -nocase d* [lindex $w 0]] && [lindex $w 3] eq $model} {
            set a 0; set p 0
            regexp {\marea=(\S+)} $l -> a
            regexp {\mpj=(\S+)} $l -> p
            lappend out [list $a $p [lindex $w 2]]
        }
    }
    if {!$in} { error "no .subckt $top in $pex" }
    return [lsort -real -decreasing -index 0 $out]
}

# an assignment of every well (ks: {area perimeter}) to a diode (ds: {area pj node}),
# each diode getting at least one well, all sums within LIMIT: list of diode indices per
# well, or "" when there is none (wells tried in order; sums past the limit pruned)
proc assign {ds ks {got {}}} {
    global LIMIT
    set i [llength $got]
    if {$i == [llength $ks]} {
        foreach d $ds j [lsearch -all [lrepeat [llength $ds] x] x] {
            set a 0.0; set p 0.0; set n 0
            foreach k $ks g $got { if {$g == $j} { set a [expr {$a + [lindex $k 0]}]; set p [expr {$p + [lindex $k 1]}]; incr n } }
            if {!$n || ![agree [lindex $d 0] $a] || ![agree [lindex $d 1] $p]} { return "" }
        }
        return [list $got]
    }
    foreach d $ds j [lsearch -all [lrepeat [llength $ds] x] x] {
        set a [lindex $ks $i 0]; set p [lindex $ks $i 1]
        foreach k [lrange $ks 0 [expr {$i - 1}]] g $got { if {$g == $j} { set a [expr {$a + [lindex $k 0]}]; set p [expr {$p + [lindex $k 1]}] } }
        if {$a > (1 + $LIMIT) * [lindex $d 0] || $p > (1 + $LIMIT) * [lindex $d 1]} continue
        set r [assign $ds $ks [concat $got $j]]
        if {$r ne ""} { return $r }
    }
    return ""
}

proc compare {wellfile pairs} {
    set f [open $wellfile]; set t [read $f]; close $f
    set cur ""
    foreach l [split $t \n] {
        if {[regexp {^cell (\S+)} $l -> cur]} { set K($cur) {} }
        if {[regexp {^well (\S+) (\S+)} $l -> a p]} { lappend K($cur) [list $a $p] }
    }
    set bad 0; set n 0; set nw 0; set worst_a 0.0; set worst_p 0.0
    foreach {pex top} $pairs {
        incr n
        if {![info exists K($top)]} { puts "$top: no KLayout measurement FAIL"; incr bad; continue }
        if {[catch {diodes $pex $top} ds]} { puts "$top: $ds FAIL"; incr bad; continue }
        set ks [lsort -real -decreasing -index 0 $K($top)]
        set txt {}
        set r [expr {[llength $ks] > 12 ? "" : [lindex [assign $ds $ks] 0]}]
        set ok [expr {[llength $ks] == 0 && [llength $ds] == 0 || $r ne ""}]
        if {$ok} {
            foreach d $ds j [lsearch -all [lrepeat [llength $ds] x] x] {
                lassign $d da dp node
                set ka 0.0; set kp 0.0; set kn 0
                foreach k $ks g $r { if {$g == $j} { set ka [expr {$ka + [lindex $k 0]}]; set kp [expr {$kp + [lindex $k 1]}]; incr kn } }
                set ea [pct $da $ka]; set ep [pct $dp $kp]
                set worst_a [expr {max($worst_a, $ea)}]; set worst_p [expr {max($worst_p, $ep)}]
                lappend txt [format "%s %g/%g um2 (%.2f %%) %g/%g um (%.2f %%)%s" $node $da $ka $ea $dp $kp $ep [expr {$kn > 1 ? " of $kn wells" : ""}]]
                incr nw
            }
        } else {
            lappend txt "no assignment within [expr {100 * $::LIMIT}] %: diodes [join [lmap d $ds {format {%s %g um2 %g um} [lindex $d 2] [lindex $d 0] [lindex $d 1]}] {, }]; wells [join [lmap k $ks {format {%g um2 %g um} {*}$k}] {, }]"
        }
        puts [format "%-24s diodes %d, KLayout wells %d: %s%s" $top [llength $ds] [llength $ks] [join $txt {; }] [expr {$ok ? "" : " FAIL"}]]
        if {!$ok} { incr bad }
    }
    puts [format "wells: %d cells, %d diodes against KLayout, worst area %.2f %%, perimeter %.2f %% (limit %g %%), %d disagree %s" \
        $n $nw $worst_a $worst_p [expr {100 * $::LIMIT}] $bad [expr {$bad ? "FAIL" : "pass"}]]
    return [expr {$bad == 0}]
}

proc calibrate {work args} {
    global CAL_PW CAL_TOL CAL_WELL
    file mkdir $work
    set vdd 3.3
    set geo [expr {[llength $args] ? $args : $CAL_WELL}]
    set deck [file join $work calibrate.spice]
    set f [open $deck w]
    puts $f "* the n-well diode of the model library: tt 125 C $vdd V, well $geo"
    puts -nonewline $f [bench::deck_head tt 125 $vdd {}]
    puts $f "VNW nw 0 $vdd"
    if {$geo ne "none"} {
        lassign $geo a p
        puts $f "D1 0 nw $models::well_diode area=$a pj=$p"
    }
    puts $f ".control\nop\nlet m_i = -i(VNW)\necho \"CAL \$&m_i\"\nquit\n.endc\n.end"
    close $f
    set lg [bench::spice $deck [file join $work calibrate.log]]
    if {![regexp -line {^CAL (\S+)} $lg -> i]} { error "wellcheck: no result (see $work/calibrate.log)" }
    set pw [bench::leak_pw $i $vdd]
    set ok [expr {abs($pw - $CAL_PW) <= $CAL_TOL * $CAL_PW}]
    puts [format "calibration %.4g pW at tt 125 C %g V, well %s (%g pW +- %g %%) %s" $pw $vdd \
        [expr {$geo eq "none" ? "without diode" : [format "%g um2 %g um" {*}$geo]}] $CAL_PW [expr {100 * $CAL_TOL}] [expr {$ok ? "ok" : "FAIL"}]]
    return $ok
}

set argv [lassign $argv mode]
switch -- $mode {
    compare { exit [expr {![compare [lindex $argv 0] [lrange $argv 1 end]]}] }
    calibrate { exit [expr {![calibrate {*}$argv]}] }
    default { puts stderr "usage: wellcheck.tcl compare WELLS.txt PEX TOP ... | calibrate WORK \[AREA PJ | none\]"; exit 2 }
}
