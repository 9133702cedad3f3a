# gmin check: leakage is device current, not the simulator's gmin.
#   tclsh gmincheck.tcl measure WORK      re-measure the leakage states of a few cells
#       (scripts/leak.tcl on their extractions) with the benches' gmin G (thickhop/bench.tcl,
#       or TH_GMIN) and with G / 1000; fails if any state moves by more than 1 %.
#   tclsh gmincheck.tcl audit DIR...      every ngspice deck under DIR (a file with a
#       `.lib "..."` line) sets `gmin=G` in its .option line; fails otherwise.
#   tclsh gmincheck.tcl selftest          the 1 % gate just inside and just past its limit
# Last line: a summary; exit 1 on a failure.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root thickhop bench.tcl]
set G $bench::gmin
set LIMIT 0.01
# template cell: a thick inverter and NAND (a state of 65 fW at 25 C), the flop (states
# read from a 3 ms transient), the level shifter (LVPWR counted), and two source cells
set CELLS {thick inv_1 thick nand2_1 thick dfrtp_1 thick lsup_1 src inv_1 src nand2_1}

# relative move of b against a; a state is bad when it moves by more than LIMIT
proc moved {a b} {
    if {$a == 0 && $b == 0} { return 0.0 }
    return [expr {abs($b - $a) / max(abs($a), abs($b))}]
}

proc states {tname cell g work} {
    global root
    set lib [expr {$tname eq "src" ? "thickhop_src" : "thickhop"}]
    set pex [file join $root build $lib pex ${lib}__$cell.pex.spice]
    if {![file exists $pex]} { error "gmincheck: no extraction $pex (run make first)" }
    set out [exec env TH_GMIN=$g tclsh [file join $root scripts leak.tcl] $tname $cell $pex $work]
    set s {}
    foreach {- t k v} [regexp -all -line -inline {^STATE (\S+) (\S+) (\S+)} $out] { dict set s "$t C state $k" $v }
    if {![dict size $s]} { error "gmincheck: $tname $cell: no state measured" }
    return $s
}

proc cmd_measure {work} {
    global CELLS G LIMIT
    set g2 [expr {$G / 1000.0}]
    puts [format "gmin %g S against %g S: leakage per state (pW)" $G $g2]
    puts [format "%-6s %-8s %-14s %12s %12s %8s" templ cell state "gmin" "gmin/1000" move]
    set bad 0; set n 0; set worst 0.0; set smallest ""
    foreach {t c} $CELLS {
        set a [states $t $c $G [file join $work $t.$c.g1]]
        set b [states $t $c $g2 [file join $work $t.$c.g2]]
        dict for {k v} $a {
            set w [dict get $b $k]
            set m [moved $v $w]
            incr n
            set worst [expr {max($worst, $m)}]
            if {$smallest eq "" || abs($v) < $smallest} { set smallest [expr {abs($v)}] }
            set ok [expr {$m <= $LIMIT}]
            if {!$ok} { incr bad }
            puts [format "%-6s %-8s %-14s %12.5g %12.5g %7.3f%% %s" $t $c $k $v $w [expr {$m * 100}] [expr {$ok ? "" : "FAIL"}]]
        }
    }
    puts [format "%d states, worst move %.3f %% (limit %.0f %%), smallest %.3g pW; %s" $n [expr {$worst * 100}] [expr {$LIMIT * 100}] $smallest [expr {$bad ? "$bad FAIL" : "pass"}]]
    exit [expr {$bad ? 1 : 0}]
}

proc cmd_audit {dirs} {
    global G
    set n 0; set bad {}
    set todo $dirs
    while {[llength $todo]} {
        set todo [lassign $todo d]
        foreach x [glob -nocomplain -directory $d *] {
            if {[file isdirectory $x]} { lappend todo $x; continue }
            if {![string match *.spice $x] || [file size $x] > 2000000} continue
            set f [open $x]; set t [read $f]; close $f
            if {![regexp -line {^\.lib\s+"} $t]} continue
            incr n
            set g ""
            regexp -nocase -line {^\.option.*\mgmin=(\S+)} $t -> g
            if {$g eq "" || ![string is double -strict $g] || $g != $G} { lappend bad "[file tail $x] (gmin=[expr {$g eq "" ? "default" : $g}])" }
        }
    }
    if {!$n} { puts "audit: no ngspice deck found under [join $dirs { }] FAIL"; exit 1 }
    puts "audit: $n decks, [llength $bad] without gmin=$G[expr {[llength $bad] ? ": [join [lrange $bad 0 4] {, }] FAIL" : ""}]"
    exit [expr {[llength $bad] ? 1 : 0}]
}

proc cmd_selftest {} {
    global LIMIT
    set bad {}
    foreach {b want} [list [expr {1 + 0.95 * $LIMIT}] 1 [expr {1 - 0.95 * $LIMIT}] 1 \
                           [expr {1 / (1 - 1.05 * $LIMIT)}] 0 [expr {1 - 1.05 * $LIMIT}] 0] {
        set ok [expr {[moved 1.0 $b] <= $LIMIT}]
        if {$ok != $want} { lappend bad "a state moving to $b of itself [expr {$ok ? "passed" : "failed"}]" }
    }
    if {[llength $bad]} { puts "selftest FAIL: [join $bad {; }]"; exit 1 }
    puts "selftest ok"
}

set argv [lassign $argv mode]
switch -- $mode {
    measure  { cmd_measure [lindex $argv 0] }
    audit    { cmd_audit $argv }
    selftest { cmd_selftest }
    default  { puts "usage: gmincheck.tcl measure WORK | audit DIR... | selftest"; exit 2 }
}
