# gmin check: leakage is device current, not the simulator's gmin.
#   tclsh gmincheck.tcl measure WORK      re-measure the leakage states of a few cells
#       (scripts/leak.tcl on their extractions) with the benches' gmin G (thickhop/bench.tcl,
#       or TH_GMIN) and with G / 1000; fails if any state moves by more than 1 %.
#   tclsh gmincheck.tcl audit DIR...      every ngspice deck under DIR (a file with a
#       `.lib "..."` line) sets `gmin=G` in its .option line; fails otherwise.
#   tclsh gmincheck.tcl selftest ?cases?  the 1 % gate and the deck audit just inside and
#       just past their limits; with "cases", one line per case first:
#       gate <gate-id> <case-id> must=<fail|pass> got=<fail|pass> <detail>
# Last line: a summary; exit 1 on a failure.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root thickhop bench.tcl]
set G $bench::gmin
set LIMIT 0.01
# template cell: a thick inverter and NAND (a state of 65 fW at 25 C), the flop (states
# read from a 21 ms transient), the level shifter (LVPWR counted), and two source cells
set CELLS {thick inv_1 thick nand2_1 thick dfrtp_1 thick lsup_1 src inv_1 src nand2_1}

# relative move of b against a; a state is bad when it moves by more than LIMIT
proc moved {a b} {
    if {$a == 0 && $b == 0} { return 0.0 }
    return [expr {abs($b - $a) / max(abs($a), abs($b))}]
}
proc steady {a b} {
    global LIMIT
    return [expr {[moved $a $b] <= $LIMIT}]
}
# the gmin an ngspice deck's text sets ("" when none), and whether it is the benches'
proc deck_gmin {t} {
    set g ""
    regexp -nocase -line {^\.option.*\mgmin=(\S+)} $t -> g
    return $g
}
proc gmin_ok {g} {
    global G
    return [expr {$g ne "" && [string is double -strict $g] && $g == $G}]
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
            set ok [steady $v $w]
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
            if {![string match *.spice $x]} continue
            set f [open $x]; set t [read $f]; close $f
            # a deck is a file that runs an analysis; netlists it includes are not decks.
            # Every deck loads the kit's models by .lib (one without is reported, not skipped)
            if {![regexp -line -nocase {^\s*(\.(tran|op|dc|ac|control)\M|op$|tran\s)} $t]} continue
            incr n
            if {![regexp -line {^\.lib\s+"} $t]} { lappend bad "[file tail $x] (no .lib of the kit's models)"; continue }
            set g [deck_gmin $t]
            if {![gmin_ok $g]} { lappend bad "[file tail $x] (gmin=[expr {$g eq "" ? "default" : $g}])" }
        }
    }
    if {!$n} { puts "audit: no ngspice deck found under [join $dirs { }] FAIL"; exit 1 }
    puts "audit: $n decks, [llength $bad] without gmin=$G[expr {[llength $bad] ? ": [join [lrange $bad 0 4] {, }] FAIL" : ""}]"
    exit [expr {[llength $bad] ? 1 : 0}]
}

proc cmd_selftest {{cases 0}} {
    global LIMIT G
    set bad {}
    set lines {}
    # gmin.move: a state moving by 0.95 % (up and down) is steady, by 1.05 % it is not;
    # "up x %" is x % of the larger figure, as moved measures it; at 1 pW and at 12.8 fW
    # (the smallest state reported)
    foreach a {1.0 0.0128} {
        foreach {id b must} [list up0.95pct [expr {$a / (1 - 0.95 * $LIMIT)}] 1 down0.95pct [expr {$a * (1 - 0.95 * $LIMIT)}] 1 \
                                   up1.05pct [expr {$a / (1 - 1.05 * $LIMIT)}] 0 down1.05pct [expr {$a * (1 - 1.05 * $LIMIT)}] 0 \
                                   sign [expr {-$a}] 0 tozero 0.0 0 fromzero0 $a 0] {
            set x $a
            if {$id eq "fromzero0"} { set x 0.0; set id fromzero }
            set got [steady $x $b]
            lappend lines [list gmin.move $a.$id $must $got [format "%.6g pW at gmin, %.6g pW at gmin/1000: moved %.4f %%" $x $b [expr {[moved $x $b] * 100}]]]
        }
    }
    lappend lines [list gmin.move bothzero 1 [steady 0.0 0.0] "0 and 0 (no leakage path): moved 0 %"]
    # gmin.audit: the deck's .option gmin equals the benches' exactly
    foreach {id t must} [list set ".option noinit num_threads=1 gmin=$G" 1 \
                              set.otherspelling ".option gmin=[format %.1e $G] method=gear" 1 \
                              high1000x ".option gmin=[format %.3g [expr {$G * 1000}]]" 0 low1000x ".option gmin=[format %.3g [expr {$G / 1000}]]" 0 \
                              high1.1x ".option gmin=[format %.3g [expr {$G * 1.1}]]" 0 low0.9x ".option gmin=[format %.3g [expr {$G * 0.9}]]" 0 \
                              default ".option noinit num_threads=1" 0 commented "* .option gmin=$G" 0 \
                              notanumber ".option gmin=small" 0] {
        set g [deck_gmin "* deck\n.lib \"x\" tt\n$t\n.end"]
        lappend lines [list gmin.audit $id $must [gmin_ok $g] "deck line '$t': gmin [expr {$g eq "" ? "default" : $g}]"]
    }
    foreach l $lines {
        lassign $l gate id must got detail
        if {$must != $got} { lappend bad "$gate $id: [expr {$got ? "passed" : "failed"}] ($detail)" }
        if {$cases} { puts [format "gate %s %s must=%s got=%s %s" $gate $id [expr {$must ? "pass" : "fail"}] [expr {$got ? "pass" : "fail"}] $detail] }
    }
    if {[llength $bad]} { puts "selftest FAIL: [join $bad {; }]"; exit 1 }
    puts "selftest ok"
}

set argv [lassign $argv mode]
switch -- $mode {
    measure  { cmd_measure [lindex $argv 0] }
    audit    { cmd_audit $argv }
    selftest { cmd_selftest [expr {[lindex $argv 0] eq "cases"}] }
    default  { puts "usage: gmincheck.tcl measure WORK | audit DIR... | selftest ?cases?"; exit 2 }
}
