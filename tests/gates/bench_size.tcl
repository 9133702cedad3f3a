# The sizing delay bound of scripts/size.tcl at its limits (issue 15 item 2).
# usage: tclsh tests/gates/bench_size.tcl
# Sources size.tcl with ::size_gates_only set (its parameters and its choice
# procedures only, nothing simulated) and feeds its own procedures synthetic candidate
# rows {{s L} leak125 worst fit leak25} at the bound of 1, 2 and 3 logic stages
# (0.30 ns per stage).  One line per case:
#   gate size.bound <case-id> must=<fail|pass> got=<fail|pass> <detail>
# "pass" = the candidate just inside / past the bound was chosen; for a cell with no
# candidate meeting the bound "pass" = a choice was made, "fail" = it stopped with an
# error naming the cell.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set ::size_gates_only 1
source [file join $root scripts size.tcl]

proc line {id must got detail} {
    puts [format "gate size.bound %s must=%s got=%s %s" $id [expr {$must ? "pass" : "fail"}] [expr {$got ? "pass" : "fail"}] $detail]
}

foreach cell {inv_1 xor2_1 mux2_1} {
    set b [bound_of $cell]
    set nst [stages_of $cell]
    if {abs($b - 0.30 * $nst) > 1e-12} { line $cell.bound 1 0 "bound_of gave $b ns for $nst stage(s)" }
    # a worst delay of exactly the bound (at most 0.30 ns per stage) meets it
    set w [worst_delay [list [expr {$nst * 3e-10}] [expr {$nst * 1e-10}]]]
    set rows [list [list {0 500} 100.0 $w 1 10.0] [list {1 500} 200.0 [expr {$b * 0.5}] 1 20.0]]
    set c [choose $cell $rows $b]
    line $cell.atbound 1 [expr {[lindex $c 0] eq {0 500}}] "arc delay [expr {$nst * 3e-10}] s: worst $w ns against [format %.2f $b] ns, chosen s L = [lindex $c 0]"
    # a candidate past the bound leaks least; the next one is just inside and leaks more
    foreach {id f must} {past0.5pct 1.005 0 inside0.5pct 0.995 1} {
        set w [expr {$b * $f}]
        set rows [list [list {0 500} 100.0 $w 1 10.0] [list {1 500} 200.0 [expr {$b * 0.5}] 1 20.0]]
        set c [choose $cell $rows $b]
        set got [expr {[lindex $c 0] eq {0 500}}]
        line $cell.$id $must $got "bound [format %.2f $b] ns ($nst stage(s)): least-leaking candidate at [format %.5f $w] ns, chosen s L = [lindex $c 0]"
    }
    # the worst delay from per-arc delays (s): an arc 0.5 % past the bound on the fall
    # side only, or on the rise side only, among arcs well inside
    foreach {id a b2 must} [list riseonly.past0.5pct [expr {$b * 1.005e-9}] [expr {$b * 0.5e-9}] 0 \
                                  fallonly.past0.5pct [expr {$b * 0.5e-9}] [expr {$b * 1.005e-9}] 0 \
                                  both.inside0.5pct [expr {$b * 0.995e-9}] [expr {$b * 0.995e-9}] 1] {
        set w [worst_delay [list [expr {$b * 0.2e-9}] [expr {$b * 0.3e-9}] $a $b2]]
        set rows [list [list {0 500} 100.0 $w 1 10.0] [list {1 500} 200.0 [expr {$b * 0.5}] 1 20.0]]
        set c [choose $cell $rows $b]
        line $cell.arc.$id $must [expr {[lindex $c 0] eq {0 500}}] "second arc rise [format %.4g $a] s, fall [format %.4g $b2] s: worst [format %.5f $w] ns against [format %.2f $b] ns, chosen s L = [lindex $c 0]"
    }
}
# an arc whose delay is not positive or not measured never meets the bound
set b [bound_of inv_1]
foreach {id ds} {arc.zero {1e-10 0} arc.negative {-2e-11 1e-10} arc.unmeasured {1e-10 failed}} {
    set w [worst_delay $ds]
    set rows [list [list {0 500} 100.0 $w 1 10.0] [list {1 500} 200.0 0.1 1 20.0]]
    set c [choose inv_1 $rows $b]
    line inv_1.$id 0 [expr {[lindex $c 0] eq {0 500}}] "arc delays {$ds} s: worst $w ns, chosen s L = [lindex $c 0]"
}
# inside the bound but wider than the row: never chosen
set rows [list [list {0 500} 100.0 0.1 0 10.0] [list {1 500} 200.0 0.2 1 20.0]]
set c [choose inv_1 $rows $b]
line inv_1.toowide 0 [expr {[lindex $c 0] eq {0 500}}] "least-leaking candidate at 0.1 ns does not fit the row: chosen s L = [lindex $c 0]"
# no candidate meets the bound: an error naming the cell (fail), or a choice (pass)
foreach {cell f} {mux2_1 1.005 inv_1 1.005} {
    set b [bound_of $cell]
    set rows [list [list {0 500} 100.0 [expr {$b * $f}] 1 10.0] [list {3 500} 300.0 [expr {$b * $f}] 1 30.0] [list {3 750} 50.0 0.01 0 5.0]]
    if {[catch {choose $cell $rows $b} msg]} {
        set named [string match "*cell '$cell'*" $msg]
        line $cell.none.past0.5pct 0 [expr {!$named}] "every fitting candidate at [format %.5f [expr {$b * $f}]] ns: [expr {$named ? "" : "(ERROR DOES NOT NAME THE CELL) "}]$msg"
    } else {
        line $cell.none.past0.5pct 0 1 "every fitting candidate past the bound, yet chose s L = [lindex $msg 0]"
    }
}
