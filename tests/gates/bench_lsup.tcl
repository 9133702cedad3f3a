# The gates of scripts/lsup_bench.tcl at their limits (issue 15 item 2).
# usage: tclsh tests/gates/bench_lsup.tcl WORK
# Sources the bench with ::lsup_gates_only set: only its parameters and its gate
# procedures are defined, nothing is simulated.  The ngspice expressions the bench
# writes (delay, swing, stress, the lowest-LVPWR scan) run in one small ngspice deck on
# synthetic vectors and voltage sources (no models); the Tcl verdicts (bench 2's swing
# check, the hold verdict, the stress bound, the lowest-LVPWR verdict) run on the
# values that deck printed, or on numbers.  One line per case:
#   gate <gate-id> <case-id> must=<fail|pass> got=<fail|pass> <detail>
# Exit 0 when it ran; 2 when ngspice could not run the deck.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
if {[llength $argv] != 1} { puts "usage: tclsh bench_lsup.tcl WORK"; exit 2 }
set work [file normalize [lindex $argv 0]]
file mkdir $work
set ::lsup_gates_only 1
source [file join $root scripts lsup_bench.tcl]

proc line {gate id must got detail} {
    puts [format "gate %s %s must=%s got=%s %s" $gate $id [expr {$must ? "pass" : "fail"}] [expr {$got ? "pass" : "fail"}] $detail]
}

# ---------------------------------------------------------------- the deck
set deck "* lsup_bench gates at their limits (no models)\n"
# stress: one pretend thin device per case {d g s b}: the pair under test differs by
# VAL at the top of a 1 ns plateau, every other terminal sits half way (|VAL|/2 < 1.98 V)
set skinds {dg ds db gs gb sb}
set svals {pos1.99V 1.99 neg1.99V -1.99 pos1.97V 1.97 neg1.97V -1.97 pos1.981V 1.981 pos1.979V 1.979}
set scases {}
set k 0
foreach kind $skinds {
    foreach {sid val} $svals {
        set dev [list m$k]
        foreach t {d g s b} { lappend dev n${k}$t }
        set ti [string index $kind 0]; set tj [string index $kind 1]
        foreach t {d g s b} {
            if {$t eq $ti} { set top [expr {1.0 + $val}] } elseif {$t eq $tj} { set top 1.0 } else { set top [expr {1.0 + $val / 2.0}] }
            append deck "V${k}$t n${k}$t 0 PWL(0 1.0 1n 1.0 2n $top 3n $top 4n 1.0)\n"
        }
        lappend scases [list $kind.$sid $val $dev m$k:$kind]
        incr k
    }
}
# a terminal on ground (node 0, vnode's other branch): gate to source
foreach {sid val} {pos1.99V 1.99 pos1.97V 1.97} {
    set dev [list m$k n${k}d n${k}g 0 n${k}b]
    append deck "V${k}d n${k}d 0 PWL(0 1.0 1n 1.0 2n [expr {$val / 2.0}] 3n [expr {$val / 2.0}] 4n 1.0)\n"
    append deck "V${k}g n${k}g 0 PWL(0 0 1n 0 2n $val 3n $val 4n 0)\n"
    append deck "V${k}b n${k}b 0 PWL(0 1.0 1n 1.0 2n [expr {$val / 2.0}] 3n [expr {$val / 2.0}] 4n 1.0)\n"
    lappend scases [list gs.gnd.$sid $val $dev m$k:gs]
    incr k
}
append deck ".option num_threads=1\n.control\ntran 0.05n 5n\n"
foreach c $scases {
    lassign $c id val dev
    set pairs [stress_pairs [list $dev]]
    append deck [stress_lines $id]
}

# working: delay and swing through the bench's own ok expression; inside values
# tdr = tdf = 1 ns, xh = VPWR, xl = 0, one changed per case
set wcases {
    lsup.swing high0.945 xh 0.945 0    lsup.swing high0.955 xh 0.955 1
    lsup.swing low0.055  xl 0.055 0    lsup.swing low0.045  xl 0.045 1
    lsup.delay rise20.1ns tdr 20.1e-9 0  lsup.delay rise19.9ns tdr 19.9e-9 1
    lsup.delay fall20.1ns tdf 20.1e-9 0  lsup.delay fall19.9ns tdf 19.9e-9 1
    lsup.delay rise0ns tdr 0 0           lsup.delay fall0ns tdf 0 0
    lsup.delay rise-0.1ns tdr -0.1e-9 0  lsup.delay fall-0.1ns tdf -0.1e-9 0
    lsup.delay rise-unmeasured tdr -1 0  lsup.delay fall-unmeasured tdf -1 0
    lsup.delay both1ns tdr 1e-9 1
}
foreach {gate id vec val must} $wcases {
    set v [dict create tdr 1e-9 tdf 1e-9 xh $VPWR xl 0]
    # swing values are fractions of VPWR ("at the level's own meaning")
    dict set v $vec [expr {$vec in {xh xl} ? $val * $VPWR : $val}]
    dict for {n x} $v { append deck "let $n = $x\n" }
    append deck "let ok = [ok_expr]\necho \"W $id \$&ok \$&tdr \$&tdf \$&xh \$&xl\"\n"
}

# the lowest-LVPWR scan with a pretend pulse: a grid point works when
# thr <= LVPWR <= top (delays 1 ns, X at the rails), else X stops at 0.90 VPWR
proc synth {tag} {
    global VPWR
    set s "let okp = (tmp gt thr - 1e-6) and (tmp lt top + 1e-6)\n"
    append s "let tdr = 1e-9\nlet tdf = 1e-9\nlet xl = 0\nlet xh = $VPWR*okp + [expr {0.90 * $VPWR}]*(1 - okp)\n"
    append s "let ok = [ok_expr]\n"
    return $s
}
set lcases {
    top1.800works      1.800 9     1 1.8
    top1.800fails      1.825 9     0 -1
    top1.800fails.below 0.400 1.775 0 -1
    all                0     9     1 0
    mid1.225           1.225 9     1 1.225
}
set li 0
foreach {id thr top must want} $lcases {
    append deck "let thr = $thr\nlet top = $top\n"
    # the scan's temperature is its tag: one per case
    append deck [lowest_scan [expr {-40 + $li} ] synth]
    incr li
}
append deck "echo END\n.endc\n.end\n"
set f [open [file join $work gates.spice] w]; puts $f $deck; close $f
catch {exec ngspice -b [file join $work gates.spice] >& [file join $work gates.log]}
set f [open [file join $work gates.log]]; set log [read $f]; close $f
if {![regexp -line {^END$} $log] || [regexp -line {^Error} $log]} { puts "bench_lsup: ngspice could not run [file join $work gates.spice] (see gates.log)"; exit 2 }

# ---------------------------------------------------------------- verdicts
# working (ngspice ok) and bench 2's swing check (Tcl, on the printed values)
foreach {gate id vec val must} $wcases {
    if {![regexp -line "^W [string map {. \\.} $id] (\\S+) (\\S+) (\\S+) (\\S+) (\\S+)\$" $log -> ok tdr tdf xh xl]} { puts "bench_lsup: case $id not in the log"; exit 2 }
    line $gate spice.$id $must [expr {$ok != 0}] "ngspice ok = $ok (tdr $tdr tdf $tdf xh $xh xl $xl)"
    if {$gate eq "lsup.swing"} {
        set got [swing_ok $xh $xl]
        line $gate tcl.$id $must $got "bench 2 swing check: X $xh V after rise, $xl V after fall"
    }
}
# stress: the bench's bookkeeping on the printed line, then the bound
foreach c $scases {
    lassign $c id val dev lab
    set pairs [stress_pairs [list $dev]]
    set worst 0.0; set worstat ""
    array unset pairmax; array unset grpmax
    if {![regexp -line "^S [string map {. \\.} $id] .*\$" $log sl]} { puts "bench_lsup: case $id not in the log"; exit 2 }
    take_stress $sl gates
    set got [stress_ok $worst]
    set must [expr {abs($val) <= 1.98}]   ;# the spec's bound, written here, not read from the bench
    # the worst must be the pair under test, at |VAL|
    set right [expr {[string match "$lab *" $worstat] && abs($worst - abs($val)) < 1e-4}]
    line lsup.stress $id $must [expr {$right ? $got : !$must}] "V = $val V between [string range $lab end-1 end]: worst [format %.4f $worst] V at [lindex $worstat 0][expr {$right ? "" : " (WRONG PAIR OR VALUE)"}]"
}
# hold with LVPWR off (st x100m xmin xmax, as fractions of VPWR)
set hcases {
    hold1.min0.955 1 1 0.955 1 1     hold1.min0.945 1 1 0.945 1 0
    hold1.end0.945 1 0.945 0.945 1 0  hold1.lost 1 0 0 1 0
    hold0.max0.045 0 0 0 0.045 1     hold0.max0.055 0 0 0 0.055 0
    hold0.end0.055 0 0.055 0 0.055 0  hold0.lost 0 1 0 1 0
}
foreach {id st e mn mx must} $hcases {
    set a [lmap x [list $e $mn $mx] {expr {$x * $VPWR}}]
    set got [hold_ok $st {*}$a]
    line lsup.hold $id $must $got "holding $st: X [format %.4f [lindex $a 0]] V at 100 ms, min [format %.4f [lindex $a 1]], max [format %.4f [lindex $a 2]]: [hold_verdict $st {*}$a]"
}
# lowest working LVPWR: the scan's printed value, then the verdict
set li 0
foreach {id thr top must want} $lcases {
    set T [expr {-40 + $li}]
    incr li
    if {![regexp -line "^M $T (\\S+)\$" $log -> v]} { puts "bench_lsup: scan $id not in the log"; exit 2 }
    set got [lowest_ok $v]
    set right [expr {abs($v - $want) < 1e-6}]
    line lsup.lowest $id $must [expr {$right ? $got : !$must}] "grid points working from $thr V[expr {$top < 9 ? " to $top V" : ""}]: scan printed $v (want $want)[expr {$right ? "" : " WRONG"}]"
}
