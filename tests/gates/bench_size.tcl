# The sizing bounds of scripts/size.tcl at their limits (issues 15 and 31).
# usage: tclsh tests/gates/bench_size.tcl
# Sources size.tcl with ::size_gates_only set (its parameters and its choice procedures
# only, nothing simulated) and feeds its own procedures synthetic candidate rows
# {id leak125 leak25 d20 fo4 ...}.  The bounds are 1.5 x the reference's delay x the
# layout margin 0.90 = 1.35 x (typed here as a number, never read from size.tcl), on a
# 1 ps grid, for the delay at 20 fF (size.d20) and FO4 (size.fo4).  One line per case:
#   gate size.<d20|fo4|search> <case-id> must=<fail|pass> got=<fail|pass> <detail>
# "pass" = the candidate just inside / past the bound was chosen; with no candidate
# meeting the bounds "pass" = a choice was made, "fail" = it stopped with an error naming
# the cell.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set ::size_gates_only 1
source [file join $root scripts size.tcl]

proc line {gate id must got detail} {
    puts [format "gate size.%s %s must=%s got=%s %s" $gate $id [expr {$must ? "pass" : "fail"}] [expr {$got ? "pass" : "fail"}] $detail]
}
proc row {id l125 l25 d20 fo4} { return [dict create id $id leak125 $l125 leak25 $l25 d20 $d20 fo4 $fo4] }

# the bound: 1.35 x the reference on a 1 ps grid
foreach {ref want} {0.264 0.356 0.194 0.262 0.501 0.676} {
    set b [bound_of $ref $RATIO $LAYOUT_MARGIN]
    if {abs($b - $want) > 1e-9} { line d20 bound.$ref 1 0 "bound_of $ref gave $b ns, 1.35 x on a 1 ps grid is $want ns" }
}
foreach {ref20 reffo4} {0.264 0.194 0.501 0.330} {
    set b20 [bound_of $ref20 $RATIO $LAYOUT_MARGIN]; set bf [bound_of $reffo4 $RATIO $LAYOUT_MARGIN]
    # bound 1 (20 fF): the least leaky candidate at the bound, 0.5 % inside, 0.5 % past;
    # the next leaks more and is fast
    foreach {gate bb other} [list d20 $b20 $bf fo4 $bf $b20] {
        foreach {id f must} {atbound 1.0 1 inside0.5pct 0.995 1 past0.5pct 1.005 0} {
            set x [expr {$bb * $f}]
            set r0 [expr {$gate eq "d20" ? [row 0 100.0 10.0 $x [expr {$other * 0.5}]] : [row 0 100.0 10.0 [expr {$other * 0.5}] $x]}]
            set rows [list $r0 [row 1 200.0 20.0 [expr {$b20 * 0.5}] [expr {$bf * 0.5}]]]
            set c [choose inv_1 $rows $b20 $bf]
            line $gate ref$ref20.$id $must [expr {[dict get $c id] == 0}] "least leaky candidate at [format %.5f $x] ns against [format %.3f $bb] ns: chose [dict get $c id]"
        }
    }
    # the worst delay from per-arc delays (s): one arc's rise, or its fall, 0.5 % past
    foreach {id a b2 must} [list riseonly.past0.5pct [expr {$b20 * 1.005e-9}] [expr {$b20 * 0.5e-9}] 0 \
                                  fallonly.past0.5pct [expr {$b20 * 0.5e-9}] [expr {$b20 * 1.005e-9}] 0 \
                                  both.inside0.5pct [expr {$b20 * 0.995e-9}] [expr {$b20 * 0.995e-9}] 1] {
        set w [worst_delay [list [expr {$b20 * 0.2e-9}] [expr {$b20 * 0.3e-9}] $a $b2]]
        set c [choose inv_1 [list [row 0 100.0 10.0 $w [expr {$bf * 0.5}]] [row 1 200.0 20.0 0.01 0.01]] $b20 $bf]
        line d20 ref$ref20.arc.$id $must [expr {[dict get $c id] == 0}] "second arc rise [format %.4g $a] s, fall [format %.4g $b2] s: worst [format %.5f $w] ns against [format %.3f $b20] ns"
    }
}
# an arc whose delay is not positive or not measured never meets a bound
foreach {id ds} {arc.zero {1e-10 0} arc.negative {-2e-11 1e-10} arc.unmeasured {1e-10 failed} arc.none {}} {
    set w [worst_delay $ds]
    set c [choose inv_1 [list [row 0 100.0 10.0 $w 0.1] [row 1 200.0 20.0 0.1 0.1]] 0.356 0.262]
    line d20 $id 0 [expr {[dict get $c id] == 0}] "arc delays {$ds} s: worst $w ns"
}
# the search: a candidate leaking less that is not simulated yet keeps the choice open
# (must fail = no choice yet); skipped as slower than a miss it does not (pass)
set rows [list [row 0 100.0 10.0 "" ""] [row 1 200.0 20.0 0.1 0.1]]
set c [choose inv_1 $rows 0.356 0.262]
line search unsimulated.less.leaky 0 [expr {$c ne ""}] "a less leaky candidate not simulated: [expr {$c eq "" ? "no choice yet" : "chose [dict get $c id]"}]"
set r0 [row 0 100.0 10.0 "" ""]; dict set r0 skip 1
set c [choose inv_1 [list $r0 [row 1 200.0 20.0 0.1 0.1]] 0.356 0.262]
line search skipped.less.leaky 1 [expr {$c ne "" && [dict get $c id] == 1}] "the less leaky candidate skipped as slower than a miss: chose [expr {$c eq "" ? "none" : [dict get $c id]}]"
# equal leakage at 125 C: the lower at 25 C first (the second key); 0.5 % lower at 25 C wins
set c [choose inv_1 [list [row 0 100.0 10.05 0.1 0.1] [row 1 100.0 10.0 0.1 0.1]] 0.356 0.262]
line search second.key 1 [expr {[dict get $c id] == 1}] "equal at 125 C, 10.0 pW against 10.05 pW at 25 C: chose [dict get $c id]"
# the skip rule: same stack, every width <=, every L >= is slower; one wider is not
proc cand {wn wp ln lp st} { return [dict create wn $wn wp $wp ln $ln lp $lp stack $st] }
set miss [cand 830 840 1000 500 none]
foreach {id c must} [list narrower.longer [cand 550 840 1500 500 none] 1 same [cand 830 840 1000 500 none] 1 \
                          wider.n [cand 1100 840 1500 500 none] 0 shorter.p [cand 550 840 1000 400 none] 0 other.stack [cand 550 840 1500 500 n] 0] {
    line search slower.$id $must [slower $c $miss] "candidate [dict get $c wn]/[dict get $c wp] nm L [dict get $c ln]/[dict get $c lp] nm [dict get $c stack] against a miss at 830/840 nm L 1000/500 nm none"
}
# no candidate meets the bounds: an error naming the cell (fail), or a choice (pass)
foreach cell {mux2_1 inv_1} {
    set rows [list [row 0 100.0 10.0 [expr {0.356 * 1.005}] 0.1] [row 1 300.0 30.0 0.1 [expr {0.262 * 1.005}]]]
    if {[catch {choose $cell $rows 0.356 0.262 1} msg]} {
        set named [string match "*cell '$cell'*" $msg]
        line search $cell.none.past0.5pct 0 [expr {!$named}] "every candidate 0.5 % past a bound: [expr {$named ? "" : "(ERROR DOES NOT NAME THE CELL) "}]$msg"
    } else {
        line search $cell.none.past0.5pct 0 1 "every candidate past a bound, yet chose [dict get $msg id]"
    }
}
# the Pareto front: a point beaten in both leakage and delay is not on it
set f [pareto {{100 2.0 a} {150 1.0 b} {160 1.5 c} {200 0.5 d}}]
line search pareto.dominated 0 [expr {"c" in [lmap p $f {lindex $p 2}]}] "front [lmap p $f {lindex $p 2}] of a b c d (c: 160 pW, 1.5 beaten by b: 150 pW, 1.0)"
line search pareto.front 1 [expr {[lmap p $f {lindex $p 2}] eq {a b d}}] "front [lmap p $f {lindex $p 2}]"
