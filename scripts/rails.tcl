# Rails join by abutment: in the extracted array, the VPWR pins of all cells in
# a row are one net and the VGND pins one net.  Rows are told apart by the
# instance's y position in the array's .ext file (row 0 upright, row 1 mirrored).
# usage: tclsh rails.tcl array.spice array.ext ROW_HEIGHT_INTERNAL  -> "ok" or a reason
lassign $argv spice ext H
set f [open $spice]; set txt [read $f]; close $f
set txt [string map {"\n+" " "} $txt]
# subckt port lists
array set ports {}
foreach l [split $txt \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> n ps]} { set ports($n) $ps }
}
# instance -> row, from "use CELL INST a b c d e f" (f = y offset)
set f [open $ext]; set etxt [read $f]; close $f
array set rowof {}
foreach l [split $etxt \n] {
    if {[regexp {^use (\S+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> c i a b cc d e yy]} {
        set rowof($i) [expr {$e < 0 ? 1 : 0}]
    }
}
set bad {}
array set nets {}
set inarray 0
foreach l [split $txt \n] {
    if {[regexp -nocase {^\.subckt\s+array_rails} $l]} { set inarray 1; continue }
    if {!$inarray || ![regexp {^X(\S+)\s+(.*)$} $l -> inst rest]} continue
    set words $rest
    set cell [lindex $words end]
    set conns [lrange $words 0 end-1]
    if {![info exists ports($cell)]} { lappend bad "no subckt $cell"; continue }
    if {![info exists rowof($inst)]} { lappend bad "instance $inst not in .ext"; continue }
    foreach pn $ports($cell) net $conns {
        if {$pn in {VPWR VGND}} { set nets($rowof($inst),$pn,$net) 1 }
    }
}
set out {}
foreach r {0 1} {
    foreach pn {VPWR VGND} {
        set k [llength [array names nets $r,$pn,*]]
        lappend out "row$r:$pn=$k"
        if {$k != 1} { lappend bad "row $r has $k $pn nets" }
    }
}
if {[llength $bad]} { puts "[join $out { }] FAIL [join $bad {; }]"; exit 1 }
puts "[join $out { }] ok"
