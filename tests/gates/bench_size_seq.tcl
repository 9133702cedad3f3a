# The decisions of scripts/size_seq.tcl (the reset flop's sizing, issue 31) at their limits.
# usage: tclsh tests/gates/bench_size_seq.tcl
# Sources size_seq.tcl with ::size_seq_gates_only set (its parameters, size.tcl's choice
# procedures and its own decisions; nothing simulated) and feeds them synthetic values.
# The limits are written here as numbers (0.9 / 0.1 VPWR, 1.5 x 0.90, 2 %, a bin's edges),
# never read from the script, so a loosened decision fails its case.  One line per case:
#   gate <gate-id> <case-id> must=<fail|pass> got=<fail|pass> <detail>
#   size_seq.capture  a candidate whose Q misses a level (captured 1, 0, 1, cleared) misses
#                     the bound whatever its delay ("pass" = chosen)
#   size_seq.bound    CLK->Q, the worse of rise and fall, against 1.35 x the reference's
#                     ("pass" = chosen; a cell with no candidate inside: "fail" = stopped
#                     with an error naming the cell)
#   size_seq.held     a leakage state counts only when Q held its value ("pass" = accepted)
#   size_seq.proof    the leakage method against bench::seq_leak's: 2 % of the larger
#   size_seq.fit      a candidate wider than the tap span (estimated, every column on whole
#                     sites) is dropped ("pass" = kept)
#   size_seq.bins     a model bin is kept for a device on or inside its edges, dropped for
#                     one just past them ("pass" = kept)
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set ::size_seq_gates_only 1
source [file join $root scripts size_seq.tcl]

proc line {gate id must got detail} {
    puts [format "gate %s %s must=%s got=%s %s" $gate $id [expr {$must ? "pass" : "fail"}] [expr {$got ? "pass" : "fail"}] $detail]
}
set vdd 3.3
set ref 0.805
# 1.5 x the reference x 0.90 for the layout, on the 1 ps grid
set B [expr {round($ref * 1.35 * 1000) / 1000.0}]
set b [bound_of $ref $RATIO $LAYOUT_MARGIN]
line size_seq.bound limit 1 [expr {abs($b - $B) < 1e-12}] "bound_of gave $b ns for a $ref ns reference; 1.5 x 0.90 on the 1 ps grid is $B ns"
# two rows: the least leaky one under test, a leakier one well inside the bound
proc pick {d} {
    global B
    set rows [list [dict create id 0 leak125 100.0 leak25 1.0 d $d] [dict create id 1 leak125 200.0 leak25 2.0 d [expr {$B * 0.5}]]]
    set c [choose_seq dfrtp_1 $rows $B]
    return [expr {$c ne "" && [dict get $c id] == 0}]
}
set good [list [expr {0.9 * $vdd + 0.1}] 0.0 $vdd 0.0]

# ---- size_seq.capture: every level check at 0.9 / 0.1 VPWR, just past and just inside
foreach {k name want} {0 capture1 1 1 capture0 0 2 recapture1 1 3 clear 0} {
    foreach {id f must} {past 0.005 0 inside -0.005 1} {
        # a 1 at 0.895 / 0.905 VPWR, a 0 at 0.105 / 0.095 VPWR
        set v [expr {$want ? (0.9 - $f) * $vdd : (0.1 + $f) * $vdd}]
        set lv [lreplace $good $k $k $v]
        set d [flop_delay [expr {$B * 0.5e-9}] [expr {$B * 0.5e-9}] $lv $vdd]
        line size_seq.capture $name.$id $must [pick $d] "Q [expr {$want ? "high" : "low"}] check at [format %.4f $v] V ([format %.3f [expr {$v / $vdd}]] VPWR): CLK->Q [format %.6g $d] ns"
    }
}
set d [flop_delay [expr {$B * 0.5e-9}] [expr {$B * 0.5e-9}] [lreplace $good 1 1 failed] $vdd]
line size_seq.capture unmeasured 0 [pick $d] "Q level not measured: CLK->Q $d ns"
set d [flop_delay [expr {$B * 0.5e-9}] [expr {$B * 0.5e-9}] [lrange $good 0 2] $vdd]
line size_seq.capture missing 0 [pick $d] "three Q levels of four: CLK->Q $d ns"

# ---- size_seq.bound: the worse of rise and fall against 1.35 x the reference
foreach {id r f must} [list \
    atbound [expr {$B * 1e-9}] [expr {$B * 0.5e-9}] 1 \
    rise.past0.5pct [expr {$B * 1.005e-9}] [expr {$B * 0.5e-9}] 0 \
    fall.past0.5pct [expr {$B * 0.5e-9}] [expr {$B * 1.005e-9}] 0 \
    both.inside0.5pct [expr {$B * 0.995e-9}] [expr {$B * 0.995e-9}] 1 \
    rise.zero 0 [expr {$B * 0.5e-9}] 0 \
    fall.negative [expr {$B * 0.5e-9}] -1e-11 0 \
    rise.unmeasured -1 [expr {$B * 0.5e-9}] 0] {
    set d [flop_delay $r $f $good $vdd]
    line size_seq.bound $id $must [pick $d] "rise [format %.6g $r] s, fall [format %.6g $f] s: CLK->Q [format %.6g $d] ns against [format %.3f $B] ns"
}
# no candidate inside the bound: an error naming the cell (fail), or a choice (pass)
set rows [list [dict create id 0 leak125 100.0 leak25 1.0 d [expr {$B * 1.005}]] [dict create id 1 leak125 300.0 leak25 3.0 d [expr {$B * 1.005}]]]
if {[catch {choose_seq dfrtp_1 $rows $B 1} msg]} {
    set named [string match "*cell 'dfrtp_1'*" $msg]
    line size_seq.bound none.past0.5pct 0 [expr {!$named}] "[expr {$named ? "" : "(ERROR DOES NOT NAME THE CELL) "}]$msg"
} else {
    line size_seq.bound none.past0.5pct 0 1 "every candidate past the bound, yet chose [dict get $msg id]"
}
# an unsimulated candidate that leaks less and is not skipped: no choice yet
set rows [list [dict create id 0 leak125 100.0 leak25 1.0 d ""] [dict create id 1 leak125 200.0 leak25 2.0 d [expr {$B * 0.5}]]]
set c [choose_seq dfrtp_1 $rows $B]
line size_seq.bound unsimulated.less-leaky 0 [expr {$c ne ""}] "a less leaky candidate not yet simulated: choice '[expr {$c eq "" ? "" : [dict get $c id]}]'"
set rows [list [dict create id 0 leak125 100.0 leak25 1.0 d "" skip 1] [dict create id 1 leak125 200.0 leak25 2.0 d [expr {$B * 0.5}]]]
set c [choose_seq dfrtp_1 $rows $B]
line size_seq.bound skipped.less-leaky 1 [expr {$c ne "" && [dict get $c id] == 1}] "the less leaky candidate skipped as slower than a miss: choice '[expr {$c eq "" ? "" : [dict get $c id]}]'"

# ---- size_seq.held: Q of a leakage state
foreach {q f must id} {1 0.895 0 q1.0.895 1 0.905 1 q1.0.905 0 0.105 0 q0.0.105 0 0.095 1 q0.0.095} {
    set v [expr {$f * $vdd}]
    line size_seq.held $id $must [held $q $v $vdd] "state with Q = $q, Q at [format %.4f $v] V"
}
line size_seq.held q1.unmeasured 0 [held 1 failed $vdd] "state with Q = 1, Q not measured"

# ---- size_seq.proof: 2 % of the larger, either way
foreach {id a b must} {high2.05pct 102.05 100.0 0 low2.05pct 97.95 100.0 0 high1.95pct 101.95 100.0 1 low1.95pct 98.05 100.0 1 equal 44.38 44.38 1 x2 200.0 100.0 0} {
    line size_seq.proof $id $must [agree $a $b $PROOF_TOL] "DC $a pW against seq_leak $b pW"
}

# ---- size_seq.bins: the bin L 1.0-2.0 um x W 0.42-0.75 um of the thick devices
set lmin 1e-6; set lmax 2e-6; set wmin 4.2e-7; set wmax 7.5e-7
foreach {id L W must} [list \
    inside 1.5e-6 0.63e-6 1 \
    l.at.min 1e-6 0.63e-6 1 l.at.max 2e-6 0.63e-6 1 w.at.min 1.5e-6 4.2e-7 1 w.at.max 1.5e-6 7.5e-7 1 \
    l.below1e-6 [expr {1e-6 * (1 - 1e-6)}] 0.63e-6 0 l.above1e-6 [expr {2e-6 * (1 + 1e-6)}] 0.63e-6 0 \
    w.below1e-6 1.5e-6 [expr {4.2e-7 * (1 - 1e-6)}] 0 w.above1e-6 1.5e-6 [expr {7.5e-7 * (1 + 1e-6)}] 0] {
    line size_seq.bins $id $must [bin_keeps $lmin $lmax $wmin $wmax $L $W] "device L [format %.7g $L] W [format %.7g $W] m in bin L 1-2 um W 0.42-0.75 um"
}

# ---- size_seq.fit: a candidate's estimated width against the 29.0 um tap span
foreach {id w must} {at29.000um 29000 1 inside28.999um 28999 1 past29.001um 29001 0 past1site 29480 0} {
    line size_seq.fit $id $must [fits_span $w 29000] "estimated cell width [format %.3f [expr {$w / 1000.0}]] um, tap span 29.0 um"
}
set T [source [file join $root templates thick.tcl]]
line size_seq.fit limit 1 [expr {[dict get $T tap_span] == 29000}] "templates/thick.tcl tap_span [dict get $T tap_span] nm, the table's 29.0 um"
# the flop itself (16 columns, each its longest L + 0.94 um on half sites): at L = 0.5 um
# 48 sites and at n L 0.6 um 56 fit (the engine draws 48 and 57); at L 2.0 um (n and p,
# 44.8 um estimated) it is dropped unbuilt even at 1.2 tap spans
source [file join $root thickhop engine.tcl]
set T [thickhop::load_template thick]
foreach {id ln lp must} {flop.L500 500 500 1 flop.nL600 600 500 1 flop.L2000 2000 2000 0} {
    thickhop::read_cell [file join $root cells dfrtp_1.tcl]
    set thickhop::sizing [dict create sn 3 sp 3 ln $ln lp $lp stack none]
    set w [cell_sites [thickhop::map_devices]]
    line size_seq.fit $id $must [fits_span $w [expr {1.2 * [dict get $T tap_span]}]] "dfrtp_1 at n L $ln p L $lp nm: [expr {$w / 480}] sites, [format %.2f [expr {$w / 1000.0}]] um against 1.2 tap spans"
}
