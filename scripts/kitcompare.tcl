# kitcompare: our thick cells against the kit's sky130_fd_sc_hvl cells of the same
# function, both extracted by Magic and run through the same benches of ours
# (scripts/char.tcl at tt_025C_3v30 on the axes slew 0.25 ns x loads 5 and 20 fF,
# scripts/leak.tcl at tt 25 C and 125 C).  The kit is read in place; nothing of it is
# written outside build/.
#
# usage:
#   tclsh kitcompare.tcl report KCDIR LEFDIR OUT.txt ROWS.md PAIR...   (PAIR = ours:kit,
#       or ours:- for a cell of ours the kit has no twin of)
#       KCDIR/{ours,kit}/<ours>.lib and .leak -> the report OUT.txt, the rows that miss a
#       target, as UNMET.md table rows, in ROWS.md, and the README's cell table (every
#       cell: sites, leakage at 25 and 125 C, worst delay at 20 fF, ours / kit) in
#       KCDIR/cells.md (scripts/readme.tcl puts it into README.md and checks it there)
#   tclsh kitcompare.tcl check ROWS.md UNMET.md     -> "current" or what differs (exit 1)
#   tclsh kitcompare.tcl selftest ?cases?           -> the target and check gates at their limits
#       ("cases": one line per case first, "gate <gate-id> <case-id> must=.. got=.. <detail>")
#
# Targets (issue 31; area: issue 13), ratio = ours / kit:
#   leakage at tt 125 C <= 0.2 (5x less), at tt 25 C <= 0.1 (10x less), worst 50 % delay
#   at 20 fF <= 1.5, FO4 delay <= 1.5 (scripts/fo4.tcl: the cell driven by a copy of itself
#   and driving four, each side in a chain of its own), area in sites <= 1.  Every
#   compared cell with the figure; decap_4 and conb_1 have no delay.  Also reported,
#   without a target: leakage at ss and ff 125 C, input capacitance.
set root [file dirname [file dirname [file normalize [info script]]]]
set TARGETS {
    leak125 {le 0.2  "leakage at tt 125 C, ours / kit" 31}
    leak25  {le 0.1  "leakage at tt 25 C, ours / kit"  31}
    delay20 {le 1.5  "worst delay at 20 fF, ours / kit" 31}
    fo4     {le 1.5  "FO4 delay, ours / kit"            31}
    sites   {le 1.0  "area in sites, ours / kit"        19}
}
# area targets of the multi-stage cells belong to the second density issue
set DENSE2 {xor2_1 mux2_1 dfrtp_1 lsup_1}
# a ratio recorded in UNMET.md may differ from today's measurement by this much
set RTOL 0.05

# ---------------------------------------------------------------- Liberty group parser
# -> nested list {name arg attrs children}; attrs a flat key/value list, `values` as
# a list of numbers (one table row after another)
proc lib_parse {text} {
    set text [regsub -all {\\\n\s*} $text ""]
    set stack [list [list root "" {} {}]]
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "" || [string match /\** $l]} continue
        if {[regexp {^(\w+)\s*\(([^)]*)\)\s*\{$} $l -> n a]} {
            lappend stack [list $n [string trim $a {" }] {} {}]
        } elseif {$l eq "\}"} {
            if {[llength $stack] < 2} { error "kitcompare: unbalanced Liberty group" }
            set g [lindex $stack end]; set stack [lrange $stack 0 end-1]
            set p [lindex $stack end]; lset p 3 [concat [lindex $p 3] [list $g]]; lset stack end $p
        } elseif {[regexp {^values\s*\((.*)\);$} $l -> v]} {
            set p [lindex $stack end]
            lset p 2 [concat [lindex $p 2] [list values [regexp -all -inline {[-+]?[0-9.]+(?:[eE][-+]?\d+)?} $v]]]
            lset stack end $p
        } elseif {[regexp {^(\w+)\s*:\s*(.*);$} $l -> k v]} {
            set p [lindex $stack end]; lset p 2 [concat [lindex $p 2] [list $k [string trim $v {" }]]]; lset stack end $p
        }
    }
    if {[llength $stack] != 1} { error "kitcompare: unbalanced Liberty group" }
    return [lindex $stack 0 3]
}
proc kids {g name} { return [lsearch -all -inline -index 0 [lindex $g 3] $name] }
proc attr {g key {def ""}} { set a [lindex $g 2]; return [expr {[dict exists $a $key] ? [dict get $a $key] : $def}] }

# figures of one side from its Liberty group (axes: 1 slew x loads {5 fF, 20 fF})
proc lib_figures {file} {
    set f [open $file]; set t [read $f]; close $f
    set cells [lib_parse $t]
    if {[llength $cells] != 1} { error "kitcompare: $file holds [llength $cells] cell groups" }
    set c [lindex $cells 0]
    set r [dict create cin {} d5r {} d5f {} d20r {} d20f {} e5 {} e20 {}]
    foreach p [kids $c pin] {
        if {[attr $p direction] eq "input"} {
            dict set r cin [expr {max([expr {[dict get $r cin] eq "" ? 0 : [dict get $r cin]}], [attr $p capacitance] * 1e3)}]
            continue
        }
        foreach tg [kids $p timing] {
            foreach {tbl k} {cell_rise r cell_fall f} {
                foreach g [kids $tg $tbl] {
                    set v [attr $g values]
                    if {[llength $v] != 2} { error "kitcompare: $file: $tbl of [attr $tg related_pin] has [llength $v] values, not 2" }
                    foreach ld {5 20} x $v { dict set r d$ld$k [maxof [dict get $r d$ld$k] $x] }
                }
            }
        }
        foreach ip [kids $p internal_power] {
            set rp [attr [lindex [kids $ip rise_power] 0] values]; set fp [attr [lindex [kids $ip fall_power] 0] values]
            # an arc that moves its output one way only (a flop's clear) has no per-transition mean
            if {![llength $rp] || ![llength $fp]} continue
            if {[llength $rp] != 2 || [llength $fp] != 2} { error "kitcompare: $file: internal power of [attr $ip related_pin] incomplete" }
            # energy per output transition, mean of the rising and the falling one (fJ)
            foreach ld {5 20} a $rp b $fp { dict set r e$ld [maxof [dict get $r e$ld] [expr {($a + $b) / 2 * 1e3}]] }
        }
    }
    return $r
}
# FO4 and the delay at 20 fF of scripts/fo4.tcl ("DELAY d20 fo4", ns; "-" without an arc)
proc fo4_figures {file} {
    set f [open $file]; set t [read $f]; close $f
    if {![regexp -line {^DELAY (\S+) (\S+)$} $t -> a b]} { error "kitcompare: no DELAY line in $file" }
    return [dict create fo4 [expr {$b eq "-" ? "" : $b}]]
}
proc maxof {a b} { return [expr {$a eq "" ? $b : max($a, $b)}] }
proc leak_figures {file} {
    set f [open $file]; set t [read $f]; close $f
    # the mean of the states as leak.tcl printed them (6 digits; its LEAK sums have 4)
    set r [dict create leak25 0.0 leak125 0.0]
    set n [dict create 25 0 125 0]
    foreach {- tc k p} [regexp -all -line -inline {^STATE (\d+) (\d+) (\S+)} $t] {
        dict set r leak$tc [expr {[dict get $r leak$tc] + double($p)}]
        dict incr n $tc
    }
    if {[dict get $n 25] < 1 || [dict get $n 25] != [dict get $n 125]} { error "kitcompare: no leakage states in $file" }
    foreach tc {25 125} { dict set r leak$tc [expr {[dict get $r leak$tc] / [dict get $n $tc]}] }
    # the slow and fast process at 125 C
    foreach pc {ss ff} {
        set v [lmap {- x} [regexp -all -line -inline "^CSTATE $pc 125 \\d+ (\\S+)" $t] {set x}]
        if {[llength $v] != [dict get $n 125]} { error "kitcompare: $file: [llength $v] $pc states at 125 C, not [dict get $n 125]" }
        dict set r leak${pc}125 [expr {[tcl::mathop::+ 0.0 {*}$v] / double([llength $v])}]
    }
    dict set r states [dict get $n 25]
    return $r
}
# sites (0.48 x 4.07 um each): ours from the layout's FIXED_BBOX, the kit's from its LEF
proc our_sites {cell} {
    global root
    set f [open [file join $root build thickhop thickhop__$cell.mag]]; set t [read $f]; close $f
    if {![regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $t -> x0 y0 x1 y1]} { error "kitcompare: thickhop__$cell has no FIXED_BBOX" }
    return [expr {($x1 - $x0) * 5 / 480.0}]
}
proc kit_sites {lefdir kcell} {
    set f [open [file join $lefdir sky130_fd_sc_hvl__$kcell.lef]]; set t [read $f]; close $f
    if {![regexp {MACRO\s+\S+.*?SIZE\s+(\S+)\s+BY\s+(\S+)} $t -> w h]} { error "kitcompare: no SIZE in the kit's $kcell LEF" }
    # a double-height cell (unithvdbl) counts as the single-row sites of its area
    return [expr {$w * $h / (0.48 * 4.07)}]
}

# ---------------------------------------------------------------- targets
# ratio r against target {le limit ...}: 1 if met.  A kit figure of 0 gives r = Inf.
# Both 0 (no leakage path in either: below the benches' 1 fW floor) gives "" and meets.
proc ratio {ours kit} {
    if {$kit == 0} { return [expr {$ours == 0 ? "" : "Inf"}] }
    return [expr {double($ours) / $kit}]
}
proc meets {r t} {
    lassign $t op lim
    if {$r eq "Inf"} { return 0 }
    if {$r eq ""} { return 1 }
    return [expr {$op eq "le" ? $r <= $lim : $r >= $lim}]
}
proc fmtr {r} { return [expr {$r eq "Inf" ? "inf" : ($r eq "" ? "0/0" : [format %.3g $r])}] }
proc fmtv {v {f %.3g}} {
    if {$v eq ""} { return - }
    # pW, fJ, fF of 100 and more as whole numbers
    if {$f eq "%.3g" && abs($v) >= 100} { return [format %.0f $v] }
    return [format $f $v]
}

# ---------------------------------------------------------------- UNMET.md rows
# a kitcompare row: | <cell> <what> (kitcompare) | <= lim | ratio (ours / kit unit) | where | issue |
proc rows_of {file} {
    set rows {}
    if {![file exists $file]} { return $rows }
    set f [open $file]; set t [read $f]; close $f
    foreach l [split $t \n] {
        if {![regexp {^\|\s*([^|]*\(kitcompare\))\s*\|([^|]*)\|([^|]*)\|[^|]*\|([^|]*)\|\s*$} $l -> fig tgt meas iss]} continue
        dict set rows [string trim $fig] [list [string trim $tgt] [string trim $meas] [string trim $iss] $l]
    }
    return $rows
}
# -> list of differences between the measured rows and UNMET.md's kitcompare rows
proc differ {want have} {
    global RTOL
    set d {}
    dict for {k w} $want {
        if {![dict exists $have $k]} { lappend d "missing in UNMET.md: $k"; continue }
        lassign $w wt wm; lassign [dict get $have $k] ht hm
        if {$wt ne $ht} { lappend d "$k: target '$ht', should be '$wt'"; continue }
        set a [lindex $wm 0]; set b [lindex $hm 0]
        # a ratio that is not a finite number (inf: a kit figure of 0) equals only itself,
        # however it is spelled (Tcl reads "Inf" as a number)
        set fin [expr {[string is double -strict $a] && [string is double -strict $b] && ![string match -nocase *inf* $a$b] && ![string match -nocase *nan* $a$b]}]
        if {!$fin} {
            if {[string tolower $a] ne [string tolower $b]} { lappend d "$k: measured $a, UNMET.md says $b" }
        } elseif {abs($a - $b) > $RTOL * max(abs($a), abs($b))} {
            lappend d "$k: measured $a, UNMET.md says $b"
        }
    }
    dict for {k h} $have { if {![dict exists $want $k]} { lappend d "met now, still in UNMET.md: $k" } }
    return $d
}

# a ratio cell of the tables: "-" where one side has no figure
proc fmtq {x y} { return [expr {$x eq "" || $y eq "" ? "-" : [fmtr [ratio $x $y]]}] }
# the worst 50 % delay at 20 fF (rise or fall), "" without a delay
proc d20 {fig} {
    if {[dict get $fig d20r] eq "" && [dict get $fig d20f] eq ""} { return "" }
    return [expr {max([maxof [dict get $fig d20r] 0], [maxof [dict get $fig d20f] 0])}]
}
proc cmd_report {kc lefdir out rowsfile pairs} {
    global TARGETS DENSE2
    set gmin ""
    set data {}
    set none [dict create cin {} d5r {} d5f {} d20r {} d20f {} e5 {} e20 {} leak25 {} leak125 {} leakss125 {} leakff125 {} fo4 {} sites {}]
    foreach p $pairs {
        lassign [split $p :] o k
        foreach side {ours kit} {
            if {$side eq "kit" && $k eq "-"} { dict set data $o kit $none; continue }
            set fig [dict merge [lib_figures [file join $kc $side $o.lib]] [leak_figures [file join $kc $side $o.leak]] [fo4_figures [file join $kc $side $o.fo4]]]
            dict set fig sites [expr {$side eq "ours" ? [our_sites $o] : [kit_sites $lefdir $k]}]
            dict set data $o $side $fig
        }
        dict set data $o kit_name $k
    }
    set f [open [file join $kc gmin]]; set gmin [string trim [read $f]]; close $f
    set L {}
    lappend L "kitcompare: our thick cells (thickhop__*) against the kit's sky130_fd_sc_hvl cells of the same function,"
    lappend L "both extracted by Magic and simulated by the same benches of ours (tt, 3.3 V, LVPWR 1.8 V; gmin $gmin S)."
    lappend L "Ratio = ours / kit.  Leakage: mean over all input states of the power drawn from VPWR and VPB (and LVPWR"
    lappend L "for the level shifter).  Delay: 50 %, input slew 0.25 ns (20-80 %), worst arc.  Energy: internal energy per"
    lappend L "output transition (mean of rise and fall, supply VPWR + VPB less the load's C V^2), worst arc.  Cin: largest"
    lappend L "input pin capacitance.  Sites: 0.48 x 4.07 um; a double-height kit cell counts as its area in sites."
    lappend L ""
    lappend L [format "%-9s %-13s %6s %6s %6s | %9s %9s %6s | %9s %9s %6s" cell kit sites "" ratio "leak25 pW" "" ratio "leak125pW" "" ratio]
    lappend L [format "%-9s %-13s %6s %6s %6s | %9s %9s %6s | %9s %9s %6s" "" "" ours kit "" ours kit "" ours kit ""]
    dict for {o d} $data {
        set a [dict get $d ours]; set b [dict get $d kit]
        lappend L [format "%-9s %-13s %6s %6s %6s | %9s %9s %6s | %9s %9s %6s" $o [dict get $d kit_name] \
            [fmtv [dict get $a sites] %.1f] [fmtv [dict get $b sites] %.1f] [fmtq [dict get $a sites] [dict get $b sites]] \
            [fmtv [dict get $a leak25]] [fmtv [dict get $b leak25]] [fmtq [dict get $a leak25] [dict get $b leak25]] \
            [fmtv [dict get $a leak125]] [fmtv [dict get $b leak125]] [fmtq [dict get $a leak125] [dict get $b leak125]]]
    }
    lappend L ""
    lappend L "leakage at 125 C, slow and fast process (pW, mean over states; no target), and FO4 (ns, worst arc, tt 25 C, slew 0.25 ns)"
    lappend L [format "%-9s | %-23s | %-23s | %-23s" cell "ss 125 C ours kit ratio" "ff 125 C ours kit ratio" "FO4 ours kit ratio"]
    dict for {o d} $data {
        set a [dict get $d ours]; set b [dict get $d kit]
        set row [format "%-9s" $o]
        foreach k {leakss125 leakff125 fo4} {
            set x [dict get $a $k]; set y [dict get $b $k]
            set fm [expr {$k eq "fo4" ? "%.3f" : "%.3g"}]
            append row [format " | %-23s" [expr {$x eq "" && $y eq "" ? "-" : "[fmtv $x $fm] [fmtv $y $fm] [fmtq $x $y]"}]]
        }
        lappend L $row
    }
    lappend L ""
    lappend L "tt 25 C 3.3 V, slew 0.25 ns: worst delay (ns, rise / fall), energy (fJ), Cin (fF); ours, kit, ratio"
    lappend L [format "%-9s | %-23s | %-23s | %-23s | %-23s | %-17s | %-17s | %-17s" cell "delay rise 5 fF" "delay fall 5 fF" "delay rise 20 fF" "delay fall 20 fF" "energy 5 fF" "energy 20 fF" "Cin"]
    dict for {o d} $data {
        set a [dict get $d ours]; set b [dict get $d kit]
        set row [format "%-9s" $o]
        foreach {k w} {d5r 23 d5f 23 d20r 23 d20f 23 e5 17 e20 17 cin 17} {
            set x [dict get $a $k]; set y [dict get $b $k]
            set fm [expr {[string match d* $k] ? "%.3f" : "%.3g"}]
            set cell [expr {$x eq "" && $y eq "" ? "-" : "[fmtv $x $fm] [fmtv $y $fm] [expr {$x eq "" || $y eq "" ? "-" : [fmtr [ratio $x $y]]}]"}]
            append row [format " | %-${w}s" $cell]
        }
        lappend L $row
    }
    # targets
    set rows {}
    set count {}
    dict for {o d} $data {
        set a [dict get $d ours]; set b [dict get $d kit]
        # no kit twin: nothing to compare against
        if {[dict get $d kit_name] eq "-"} continue
        foreach {key t} $TARGETS {
            lassign $t op lim what iss
            if {$key eq "delay20"} {
                set x [d20 $a]; set y [d20 $b]
                if {$x eq ""} continue
                set y [maxof $y 0]
                set unit ns; set fm %.3f
            } elseif {$key eq "fo4"} {
                set x [dict get $a fo4]; set y [dict get $b fo4]
                if {$x eq ""} continue
                set unit ns; set fm %.3f
            } else {
                set x [dict get $a $key]; set y [dict get $b $key]
                set unit [expr {$key eq "sites" ? "sites" : "pW"}]; set fm [expr {$key eq "sites" ? "%.1f" : "%.3g"}]
            }
            set r [ratio $x $y]
            # neither cell has a path for this figure (0 / 0): not counted
            if {$r eq ""} continue
            dict incr count $key,n
            if {[meets $r $t]} { dict incr count $key,met; continue }
            if {$key eq "sites" && $o in $DENSE2} { set iss 20 }
            set meas "[fmtr $r] ([fmtv $x $fm] / [fmtv $y $fm] $unit)"
            dict set rows "$o $what (kitcompare)" [list "<= $lim" $meas $iss]
        }
    }
    lappend L ""
    set tl {}
    foreach {key t} $TARGETS {
        lassign $t op lim what
        lappend tl "$key <= ${lim}x [expr {[dict exists $count $key,met] ? [dict get $count $key,met] : 0}]/[dict get $count $key,n]"
    }
    lappend L "cells meeting each target: [join $tl {, }] (0/0, no leakage path in either cell, not counted)"
    set fo [open $out.tmp w]; puts $fo [join $L \n]; close $fo
    file rename -force $out.tmp $out
    # the README's cell table: every cell, ours / kit (ratio)
    set T {}
    lappend T "| cell | kit cell | sites, ours / kit | leakage 25 C, pW | leakage 125 C, pW | worst delay at 20 fF, ns | FO4, ns |"
    lappend T "|---|---|---|---|---|---|---|"
    dict for {o d} $data {
        set a [dict get $d ours]; set b [dict get $d kit]
        set row "| `$o` | [expr {[dict get $d kit_name] eq "-" ? "-" : "`[dict get $d kit_name]`"}]"
        foreach {x y fm} [list [dict get $a sites] [dict get $b sites] %.0f [dict get $a leak25] [dict get $b leak25] %.3g \
                               [dict get $a leak125] [dict get $b leak125] %.3g [d20 $a] [d20 $b] %.3f [dict get $a fo4] [dict get $b fo4] %.3f] {
            if {$x eq ""} { append row " | -"; continue }
            append row " | [fmtv $x $fm] / [fmtv $y $fm] ([fmtq $x $y])"
        }
        lappend T "$row |"
    }
    set fo [open [file join $kc cells.md].tmp w]; puts $fo [join $T \n]; close $fo
    file rename -force [file join $kc cells.md].tmp [file join $kc cells.md]
    set fo [open $rowsfile.tmp w]
    dict for {k r} $rows { lassign $r tg ms is; puts $fo "| $k | $tg | $ms | `make kitcompare`: build/reports/kitcompare.txt | $is |" }
    close $fo
    file rename -force $rowsfile.tmp $rowsfile
    puts [join $L \n]
}

proc cmd_check {rowsfile unmet} {
    set d [differ [rows_of $rowsfile] [rows_of $unmet]]
    if {[llength $d]} { puts "UNMET.md not current: [join $d {; }]"; exit 1 }
    puts "current"
}
# each gate just inside and just past its limit, on each side
proc cmd_selftest {{cases 0}} {
    global TARGETS RTOL
    set lines {}
    # kitcompare.target: ratio ours / kit against each target (<= limit): 0.5 % and
    # 0.1 % past fail, at the limit and 0.5 % inside pass; a kit figure of 0 (ratio Inf)
    # fails, both 0 (no leakage path in either) passes
    foreach {key t} $TARGETS {
        lassign $t op lim
        foreach {id r must} [list inside0.5pct [expr {$lim * 0.995}] 1 at [expr {double($lim)}] 1 \
                                  past0.1pct [expr {$lim * 1.001}] 0 past0.5pct [expr {$lim * 1.005}] 0 \
                                  kitzero [ratio 1 0] 0 bothzero [ratio 0 0] 1] {
            lappend lines [list kitcompare.target $key.$id $must [meets $r $t] "ratio [expr {[string is double -strict $r] ? [format %.6g $r] : [fmtr $r]}] against <= $lim"]
        }
    }
    # kitcompare.ratio: an UNMET.md row whose ratio is off the measured one by 4.75 %
    # (0.95 x RTOL) is current, by 5.25 % (1.05 x RTOL) it is not, UNMET.md high and
    # low ("x %" of the larger, as differ measures it); an inf ratio equals only inf
    set k "x (kitcompare)"
    foreach {a unit} {0.800 pW 4.13 ns} {
        set w [dict create $k [list "<= 0.2" "$a (8 / 10 $unit)" 18]]
        foreach {id b must} [list high4.75pct [expr {$a / (1 - 0.95 * $RTOL)}] 1 low4.75pct [expr {$a * (1 - 0.95 * $RTOL)}] 1 \
                                  high5.25pct [expr {$a / (1 - 1.05 * $RTOL)}] 0 low5.25pct [expr {$a * (1 - 1.05 * $RTOL)}] 0 \
                                  equal $a 1 inf inf 0 Inf Inf 0 nan nan 0 word x 0] {
            if {[string is double -strict $b] && ![string match -nocase *inf* $b] && ![string match -nocase *nan* $b]} { set b [format %.6g $b] }
            set h [dict create $k [list "<= 0.2" "$b (8 / 10 $unit)" 18]]
            set d [differ $w $h]
            lappend lines [list kitcompare.ratio $a.$id $must [expr {![llength $d]}] "measured $a, UNMET.md [lindex [dict get $h $k] 1 0][expr {[llength $d] ? ": [lindex $d 0]" : ""}]"]
        }
    }
    set w [dict create $k [list "<= 0.2" "inf (8 / 0 pW)" 18]]
    foreach {id b must} {inf.equal inf 1 inf.Inf Inf 1 inf.number 0.8 0} {
        set d [differ $w [dict create $k [list "<= 0.2" "$b (8 / 0 pW)" 18]]]
        lappend lines [list kitcompare.ratio $id $must [expr {![llength $d]}] "measured inf, UNMET.md $b"]
    }
    # kitcompare.rows: a missed target without its row, a row whose target is met, a
    # row with another target
    set w [dict create $k [list "<= 0.2" "0.800 (8 / 10 pW)" 18]]
    foreach {id want have must} [list same $w $w 1 missing $w {} 0 stale {} $w 0 \
                                      target $w [dict create $k [list "<= 0.5" "0.800 (8 / 10 pW)" 18]] 0] {
        set d [differ $want $have]
        lappend lines [list kitcompare.rows $id $must [expr {![llength $d]}] [expr {[llength $d] ? [lindex $d 0] : "current"}]]
    }
    set bad {}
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
    report   { cmd_report {*}[lrange $argv 0 3] [lrange $argv 4 end] }
    check    { cmd_check {*}$argv }
    selftest { cmd_selftest [expr {[lindex $argv 0] eq "cases"}] }
    default  { puts "usage: kitcompare.tcl report|check|selftest ..."; exit 2 }
}
