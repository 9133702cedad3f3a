# Leakage-minimal sizing of the reset flip-flop (pins D CLK RESET_B -> Q) under a CLK->Q
# bound against a reference: scripts/size.tcl's candidates, search and report, with the
# flop's own cost and bound (issue 31).
# usage: tclsh size_seq.tcl CELL WORKDIR OUT.scale REF.pex.spice REF_TOP
#        tclsh size_seq.tcl proof CELL WORKDIR OUT.txt SIZING ...   (the leakage method
#        against bench::seq_leak's, candidate by candidate: see "proof" below)
# OUT.scale gets the chosen sizing dict {sn sp ln lp stack}; OUT.scale.txt the report in
# size.tcl's format (bound, search, Pareto front, next less leaky, chosen).
#
# Candidates: size.tcl's (its SCALES per kind, the template's lchoices per kind, stacks at
# the kind's longest L, deduplicated, no device wider than the row holds), the same n-well
# estimate; and no cell wider than the template's tap span (the engine refuses it).  The
# engine puts every column on site centres, so a column takes whole sites: cell_sites
# counts ceil((L + COLPITCH0) / site) per column.  The flop's 16 columns are 48 sites
# (23.04 um) at L = 0.5 um, the estimate and the engine alike; at L = 0.6 - 1.0 um the
# engine draws 65 sites (31.2 um; measured with the tap span lifted), the estimate 64 to
# 80, at 2.0 um 97 and 112: past the 29 um span either way.  (size.tcl's well estimate
# rounds the sum, not each column: 52 - 65 sites at 0.6 - 1.0 um.)
#
# Cost: leakage summed over the states of bench::seq_states (Q held at 0 and 1, RESET_B
# asserted) at tt 125 C (key 1; 25 C key 2), VPWR and VPB, plus the n-well diode of each
# state (the ps2nw model on the estimated well, as size.tcl).  Measured as the DC
# operating point of each state, not by bench::seq_leak's 21 ms transient per state:
#   - a state holds a latch, and an operating point alone may land in either of its two
#     solutions.  The latch that holds Q in the state (STORE: the master's node `a` while
#     CLK = 1, the slave's node `c` while CLK = 0; both equal Q) is pulled towards Q by a
#     conductance G_STEER (1 mS, a B source) that a DC sweep then takes to 0 in STEER_STEP
#     steps: the first point has one solution, each next one starts from the last, and the
#     current is read at 0 S, where the circuit is the cell alone.  Q is read with it:
#     a state that did not hold Q (0.9 / 0.1 VPWR, `held`) is swept again in finer steps
#     (STEER_STEP2); if it still does not hold, the run stops naming candidate and state.
#   - abstol 1e-18 A: ngspice's default 1e-12 A ends Newton on sub-pA device currents
#     before the nodes between off devices have settled: a L = 1.5 um flop read 0.66 pA
#     instead of 0.90 pA in one 25 C state.
#   - one candidate per deck: ngspice iterates all devices of a deck until the slowest
#     candidate has converged (4 candidates side by side took 1.7x the time of the four
#     alone), and its subcircuit expansion grows faster than the device count.  Each
#     deck reads only the model bins its devices use (bins_lib below: the kit's model
#     text, the other bins of the same devices left out; a bin outside the kept set stops
#     ngspice, it is never silently replaced), which made loading 20x faster.
#   - the well diode does not depend on the state: one deck for every distinct well.
#   - 25 C only where it is needed: candidates whose 125 C sums tie, and the rows the
#     report prints.
# `proof` compares this with bench::seq_leak's transient (the kit's full model library) on
# the candidates named (reports/size_seq.txt keeps the last comparison).
#
# Bound (tt 25 C 3.3 V, slew 0.25 ns 20-80 %, 20 fF on Q, RESET_B = 1): CLK->Q 50 % delay,
# Q rising with D = 1 and falling with D = 0, D set up SETUP (2 ns) before the CLK edge,
# <= RATIO x the reference's in the same deck x LAYOUT_MARGIN.  A candidate that does not
# capture D = 1, then D = 0, then D = 1 (Q held through each CLK fall), or whose RESET_B
# does not clear Q, misses (levels 0.9 / 0.1 VPWR, `flop_delay`).
#
# Search: size.tcl's: probes (the widest candidate of each (ln, lp, stack)) first, then
# least leakage first in batches; a candidate no wider and no shorter than one that missed
# (same stack) is skipped as slower.  The probes are simulated before any leakage, and
# leakage is measured only for candidates not already skipped: a skipped candidate is
# never chosen, so its leakage would not change the choice.
set root [file dirname [file dirname [file normalize [info script]]]]
# size.tcl's parameters (RATIO LAYOUT_MARGIN SLEW CL SCALES BATCH COLPITCH0 REFSIZE) and its
# choice procedures (worst_delay bound_of meets cmp_leak slower pareto)
set ::size_gates_only 1
source [file join $root scripts size.tcl]
unset ::size_gates_only
set SETUP 2e-9
# the flop's storage nodes (cells/dfrtp_1.cdl): node, the CLK level at which it holds Q
set STORE {a 1 c 0}
set G_STEER 1e-3
set STEER_STEP 0.25
set STEER_STEP2 0.05
set ABSTOL 1e-18
# delay batches: candidates side by side in one transient (their edges coincide)
set DBATCH 12
# a logic level: >= LEVEL_HI x VPWR is 1, <= LEVEL_LO x VPWR is 0 (func.level's)
set LEVEL_HI 0.9
set LEVEL_LO 0.1
# proof: the DC sums agree with bench::seq_leak's within PROOF_TOL of the larger
set PROOF_TOL 0.02

# ---- decisions (tests/gates/bench_size_seq.tcl sources this file with
# ::size_seq_gates_only set and runs them at their limits)
# a value v (V) at supply vdd is the logic level want (1 / 0)
proc level_is {v want vdd} {
    global LEVEL_HI LEVEL_LO
    if {![string is double -strict $v]} { return 0 }
    return [expr {$want ? $v >= $LEVEL_HI * $vdd : $v <= $LEVEL_LO * $vdd}]
}
# CLK->Q of a candidate (ns): the worse of Q's rise and fall (s), provided Q read
# `levels` {1 0 1 0} at the checks (captured 1, 0, 1, then cleared by RESET_B); else 1e9
proc flop_delay {rise fall levels vdd} {
    if {[llength $levels] != 4} { return 1e9 }
    foreach v $levels want {1 0 1 0} { if {![level_is $v $want $vdd]} { return 1e9 } }
    return [worst_delay [list $rise $fall]]
}
# a leakage state held its Q (v: Q's DC value)
proc held {q v vdd} { return [level_is $v $q $vdd] }
# size.tcl's choice with the one bound: rows {id leak125 leak25 d} (d "" = not simulated)
proc choose_seq {cell rows bound {final 0}} {
    foreach r [lsort -command cmp_leak $rows] {
        if {[dict get $r d] eq ""} {
            if {[dict exists $r skip] || $final} continue
            return ""
        }
        if {[meets [dict get $r d] $bound]} { return $r }
    }
    if {!$final} { return "" }
    error "size_seq: cell '$cell': no candidate meets the CLK->Q bound [format %.3f $bound] ns"
}
# two leakage figures agree within tol (fraction of the larger)
proc agree {a b tol} { return [expr {abs($a - $b) <= $tol * max(abs($a), abs($b))}] }
# a cell of estimated width w (nm) fits between two taps (the engine refuses it beyond)
proc fits_span {w span} { return [expr {$w <= $span}] }
# the cell's width (nm): size.tcl's well_width
proc cell_sites {devs} { return [well_width $devs] }
# a model bin (its lmin lmax wmin wmax, m) may hold a device of L and W (m): the closed
# ranges, to 1e-9 of the edge (a device on an edge keeps both bins that meet there)
proc bin_keeps {lmin lmax wmin wmax L W} {
    return [expr {$L >= $lmin * (1 - 1e-9) && $L <= $lmax * (1 + 1e-9) && $W >= $wmin * (1 - 1e-9) && $W <= $wmax * (1 + 1e-9)}]
}
if {[info exists ::size_seq_gates_only]} return

source [file join $root thickhop bench.tcl]
source [file join $root thickhop engine.tcl]
source [file join $root thickhop retarget.tcl]
set mode run
if {[lindex $argv 0] eq "proof"} { set mode proof; set argv [lrange $argv 1 end] }
lassign $argv cell work out refpex reftop
# -check CELL WORKDIR CERT RESULT REF.pex REF_TOP: the search run again (minutes: the flop
# has no witness shortcut, its leakage is the search's cost) and its choice compared with
# the committed certificate's (sizing/CELL.cert)
set cert ""
if {$cell eq "-check"} {
    lassign $argv - cell work cert result refpex reftop
    set out [file join $work search.scale]
}
file mkdir $work
set t0 [clock milliseconds]
set T [thickhop::load_template thick]
lassign [dict get [source [file join $root templates corners.tcl]] thick tt] proc temp vdd
set srccdl [file join $root cells $cell.cdl]
set top [dict get $T prefix]$cell
set nwh [expr {[dict get $T row_h] - [dict get $T nwell_y] + [dict get $T nwell_ext]}]
lassign [bench::model_io $cell] ins outs seq
if {!$seq || [llength $ins] != 3 || [llength $outs] != 1} { error "size_seq: $cell: a flop with pins D CLK RESET_B -> Q expected" }
lassign $ins pD pCK pR
set pQ [lindex $outs 0]
set vh [expr {$vdd / 2.0}]
set diode sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor

# ---- candidates: size.tcl's loop (same SCALES, lchoices, stacks, dedupe, row fit)
proc cand_devs {cell sizing} {
    global root
    thickhop::read_cell [file join $root cells $cell.tcl]
    set thickhop::sizing $sizing
    return [thickhop::map_devices]
}
proc candidates {cell} {
    global T SCALES SPAN_OUT
    set LS [dict get $T lchoices]
    set cands {}; set sigs {}; set unfit 0; set wide 0
    foreach stack [dict get $T stacks] {
        foreach ln $LS { foreach lp $LS {
            if {$stack eq "n" && $ln != [lindex $LS end]} continue
            if {$stack eq "p" && $lp != [lindex $LS end]} continue
            foreach sn $SCALES { foreach sp $SCALES {
                set sz [dict create sn $sn sp $sp ln $ln lp $lp stack $stack]
                set devs [cand_devs $cell $sz]
                set fit 1
                set wn 0; set wp 0
                foreach d $devs {
                    if {[dict get $d w] > [dict get $T wmax_[dict get $d kind]]} { set fit 0 }
                    if {[dict get $d oxide] eq "thick"} { set w[dict get $d kind] [expr {max([set w[dict get $d kind]], [dict get $d w])}] }
                }
                set sig [lmap d $devs {list [dict get $d name] [dict get $d w] [dict get $d l]}]
                if {$sig in $sigs} continue
                lappend sigs $sig
                if {!$fit} { incr unfit; continue }
                set well [well_width $devs]
                if {![fits_span [cell_sites $devs] [expr {$SPAN_OUT * [dict get $T tap_span]}]]} { incr wide; continue }
                lappend cands [dict create sizing $sz stack $stack wn $wn wp $wp ln $ln lp $lp well $well sig $sig]
            } }
        } }
    }
    return [list $cands $unfit $wide]
}
# the mapped CDL of a sizing as subckt NAME (text)
proc cand_cdl {sizing name} {
    global cell srccdl work top
    cand_devs $cell $sizing
    set cdl [file join $work $cell.tmp.cdl]
    thickhop::map_cdl $srccdl $cdl
    set f [open $cdl]; set t [read $f]; close $f
    # each device's source and drain as Magic extracts them (size.tcl's sd_geometry):
    # without them the kit's model puts a fixed 1e-14 A on each junction and no junction
    # capacitance (the audit's re-simulation found CLK->Q 9 % and 25 C leakage 20 % off)
    return [sd_geometry [regsub -nocase -line "^(\\.SUBCKT\\s+)$top\\M" $t "\\1$name"]]
}

# ---- model library of a deck: the kit's (models::lib), each thick device subckt with only
# the bins that can hold the devices of the deck's netlists (closed ranges: a device on a
# bin edge keeps both bins, in the kit's order, so that ngspice picks as with every bin).
# A netlist with any other device model gets the whole library.
proc bins_parse {} {
    global BINS
    if {[info exists BINS]} return
    set dir [file dirname [models::lib]]
    set f [open [file join $dir models_fet.spice]]; set t [read $f]; close $f
    set BINS [dict create]
    set sub ""; set part ""; set blocks {}; set mod ""
    foreach l [split $t \n] {
        if {[regexp {^\.subckt\s+(\S+)} $l -> n]} { set sub $n; set blocks {}; set part ""; set mod "" }
        if {$sub eq ""} continue
        if {[regexp {^\.model\s} $l]} {
            if {$mod ne ""} { lappend blocks [list model $mod] } elseif {$part ne ""} { lappend blocks [list text $part] }
            set part ""; set mod "$l\n"; continue
        }
        if {$mod ne "" && [string match +* $l]} { append mod $l \n; continue }
        if {$mod ne ""} { lappend blocks [list model $mod]; set mod "" }
        append part $l \n
        if {[regexp {^\.ends} $l]} {
            lappend blocks [list text $part]
            dict set BINS $sub $blocks
            set sub ""; set part ""
        }
    }
}
proc bins_lib {netlists tag} {
    global BINS proc work
    bins_parse
    set use {}
    foreach n $netlists {
        set f [open $n]; set t [read $f]; close $f
        foreach l [split $t \n] {
            if {![regexp -nocase {^\s*X\S*\s.*\s(sky130_fd_pr__\S+)\s(.*)$} $l -> model params]} continue
            if {![dict exists $BINS $model] || ![string match *g5v0d10v5 $model]} { return [models::lib] }
            if {![regexp -nocase {\mw=(\S+)} $params -> w] || ![regexp -nocase {\ml=(\S+)} $params -> l]} { return [models::lib] }
            dict lappend use $model [list [expr {$l * 1e-6}] [expr {$w * 1e-6}]]
        }
    }
    set o ""
    dict for {model pts} $use {
        set pts [lsort -unique $pts]
        foreach b [dict get $BINS $model] {
            lassign $b kind txt
            if {$kind eq "text"} { append o $txt; continue }
            foreach k {lmin lmax wmin wmax} { regexp "$k\\s*=\\s*(\\S+)" $txt -> $k }
            foreach p $pts {
                lassign $p L W
                if {[bin_keeps $lmin $lmax $wmin $wmax $L $W]} { append o $txt; break }
            }
        }
    }
    set lib [models::lib]
    set dir [file dirname $lib]
    set f [open $lib]; set lt [read $f]; close $f
    if {![regexp "\\.lib $proc\\n.*?\\.endl $proc\\n" $lt sec]} { error "size_seq: no section $proc in $lib" }
    file mkdir [file join $work lib]
    set fet [file join $work lib $tag.fet.spice]
    set f [open $fet w]; puts -nonewline $f $o; close $f
    set out [file join $work lib $tag.lib.spice]
    set f [open $out w]; puts $f [string map [list [file join $dir models_fet.spice] $fet] $sec]; close $f
    return $out
}
# deck head: bench::deck_head with the deck's own library
proc head {netlists tag tc} {
    global proc vdd
    set h [bench::deck_head $proc $tc $vdd $netlists]
    set lib [bins_lib $netlists $tag]
    return [regsub {^\.lib "[^"]*"} $h ".lib \"$lib\""]
}
proc inst {name sub ports map} {
    return "$name [join [lmap p $ports {expr {[dict exists $map $p] ? [dict get $map $p] : $p}}]] $sub"
}
proc run_spice {deck log {tolerate {}}} {
    catch {exec ngspice -b $deck >& $log}
    set f [open $log]; set lg [read $f]; close $f
    foreach l [regexp -all -line -inline {^Error.*$} $lg] {
        if {$tolerate eq "" || ![regexp $tolerate $l]} { error "size_seq: ngspice: $l (see $log)" }
    }
    return $lg
}

# ---- leakage of one candidate at the temperatures TCS: {tc {sum_pW states}} with states
# the list of per-state pW (FET leakage, VPWR + VPB; the diode is added by the caller)
proc leak_of {id sizing tcs {step ""}} {
    global cell work top STORE G_STEER STEER_STEP STEER_STEP2 ABSTOL vdd pD pCK pR pQ
    if {$step eq ""} { set step $STEER_STEP }
    set net [file join $work leak $cell.c$id.spice]
    file mkdir [file dirname $net]
    set t [cand_cdl $sizing ${top}_c$id]
    foreach {node -} $STORE { if {![regexp "\\s$node\\s" $t]} { error "size_seq: $cell: storage node '$node' is not in the cell's netlist" } }
    set t [regsub -nocase -line "^(\\.SUBCKT\\s+${top}_c$id\\M.*)$" $t "\\1 SG ST EA EC"]
    set steer ""
    foreach {node clk} $STORE e {EA EC} { append steer "BS$node $node VGND I = $G_STEER * v(SG) * v($e) * (v($node) - v(ST))\n" }
    set t [regsub -nocase -line {^\.ENDS.*$} $t "$steer.ENDS"]
    set f [open $net w]; puts $f $t; close $f
    set ports [bench::ports $net ${top}_c$id]
    set deck [file join $work leak $cell.c$id.[join $tcs _].deck]
    set f [open $deck w]
    puts $f "* $top candidate $id: leakage per state, DC, the holding latch steered then released"
    puts -nonewline $f [head [list $net] c$id [lindex $tcs 0]]
    puts $f ".option abstol=$ABSTOL"
    puts $f "VVP P 0 $vdd\nVVGND VGND 0 0\nVVNB VNB 0 0\nVSG SG 0 0\nVST ST 0 0\nVEA EA 0 0\nVEC EC 0 0"
    foreach p [list $pD $pCK $pR] { puts $f "V$p $p 0 0" }
    puts $f [inst X1 ${top}_c$id $ports [dict create VPWR P VPB P]]
    puts $f ".control"
    set states [bench::seq_states]
    foreach tc $tcs {
        puts $f "option temp=$tc"
        set k 0
        foreach st $states {
            lassign $st d c r q
            foreach p [list $pD $pCK $pR] b [list $d $c $r] { puts $f "alter V$p dc = [expr {$b * $vdd}]" }
            # the node that holds Q at this CLK level, pulled to Q
            foreach {node clk} $STORE e {VEA VEC} { puts $f "alter $e dc = [expr {$c == $clk ? 1 : 0}]" }
            puts $f "alter VST dc = [expr {$q * $vdd}]"
            puts $f "dc VSG 1 0 -$step"
            puts $f "let m_i = -1\nlet m_q = -1"
            puts $f "meas dc m_i find i(VVP) at=0\nmeas dc m_q find v($pQ) at=0"
            puts $f "echo \"L $tc $k \$&m_i \$&m_q\""
            incr k
        }
    }
    puts $f "quit\n.endc\n.end"
    close $f
    set lg [run_spice $deck $deck.log]
    set res {}
    foreach tc $tcs {
        set sum 0.0; set per {}; set bad {}
        set k 0
        foreach st $states {
            if {![regexp -line "^L $tc $k (\\S+) (\\S+)" $lg -> i qv] || ![string is double -strict $i]} {
                error "size_seq: $cell: leakage of candidate $id, state $k at $tc C not measured (see $deck.log)"
            }
            if {![held [lindex $st 3] $qv $vdd]} { lappend bad $k }
            set p [expr {-$i * $vdd * 1e12}]
            lappend per $p
            set sum [expr {$sum + $p}]
            incr k
        }
        if {[llength $bad]} {
            if {$step != $STEER_STEP2} { return [leak_of $id $sizing $tcs $STEER_STEP2] }
            error "size_seq: $cell: candidate $id ($sizing) did not hold Q in state(s) [join [lmap k $bad {lindex $states $k}] {, }] at $tc C (D CLK RESET_B Q; see $deck.log)"
        }
        dict set res $tc [list $sum $per]
    }
    return $res
}
# the n-well diode's current (pW) per well width (nm) at each temperature: one deck
proc diode_model {} {
    global proc
    set t [read [set f [open [models::lib]]]]; close $f
    if {[string match *diode_ps2nw_noresistor* $t]} { return "" }
    set k [file join $::env(PDK_ROOT) sky130A libs.tech ngspice]
    set p [read [set f [open [file join $k corners $proc nonfet.spice]]]]; close $f
    set o ""
    foreach x {ajunction_mult pjunction_mult} {
        regexp "sky130_fd_pr__model__parasitic__diode_ps2nw__$x = (\\S+)" $p -> v
        append o ".param sky130_fd_pr__model__parasitic__diode_ps2nw__$x = $v\n"
    }
    append o ".include \"[file join $k parasitics sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor.model.spice]\"\n"
    return $o
}
proc well_leak {wells} {
    global work cell proc vdd nwh diode
    set deck [file join $work $cell.well.deck]
    set f [open $deck w]
    puts $f "* n-well / p-substrate diodes of the candidates' wells"
    puts -nonewline $f [bench::deck_head $proc 25 $vdd {}]
    puts -nonewline $f [diode_model]
    puts $f "VVNB VNB 0 0"
    set i 0
    foreach w $wells {
        set ww [expr {$w / 1000.0}]; set wh [expr {$nwh / 1000.0}]
        puts $f "VW$i W$i 0 $vdd\nDW$i VNB W$i $diode area=[format %.4f [expr {$ww * $wh}]] pj=[format %.4f [expr {2 * ($ww + $wh)}]]"
        incr i
    }
    puts $f ".control"
    foreach tc {125 25} {
        puts $f "option temp=$tc\nop"
        for {set i 0} {$i < [llength $wells]} {incr i} { puts $f "echo \"W $tc $i \$&i(VW$i)\"" }
    }
    puts $f "quit\n.endc\n.end"
    close $f
    set lg [run_spice $deck $deck.log]
    set res {}
    foreach tc {125 25} {
        set i 0
        foreach w $wells {
            if {![regexp -line "^W $tc $i (\\S+)" $lg -> x]} { error "size_seq: $cell: well diode $w nm at $tc C not measured (see $deck.log)" }
            dict set res $w $tc [expr {-$x * $vdd * 1e12}]
            incr i
        }
    }
    return $res
}

# ---- proof: this leakage method against bench::seq_leak's transient, per candidate
if {$mode eq "proof"} {
    # argv: CELL WORKDIR OUT.txt SIZING...
    set sizings [lrange $argv 3 end]
    set L {}
    set i 0
    foreach sz $sizings {
        set tA [clock milliseconds]
        set mine [leak_of p$i $sz {125 25}]
        set tB [clock milliseconds]
        # bench::seq_leak as scripts/leak.tcl runs it: the kit's model library, one
        # supply pair, a 5 fF load on Q, 21 ms per state (read at 20 ms)
        set net [file join $work leak $cell.p$i.seq.spice]
        set f [open $net w]; puts $f [cand_cdl $sz ${top}_p$i]; close $f
        set ports [bench::ports $net ${top}_p$i]
        set deck [file join $work leak $cell.p$i.seq.deck]
        set f [open $deck w]
        puts $f "* $top: bench::seq_leak"
        puts -nonewline $f [bench::deck_head $proc 25 $vdd [list $net]]
        puts $f "VVPWR VPWR 0 $vdd\nVVPB VPB 0 $vdd\nVVGND VGND 0 0\nVVNB VNB 0 0"
        foreach p $ins { puts $f "V$p $p 0 PWL(0 0 1n 0)" }
        puts $f "C$pQ $pQ 0 5f\nX1 $ports ${top}_p$i\n.control"
        foreach tc {125 25} { puts $f "option temp=$tc"; puts -nonewline $f [bench::seq_leak $pD $pCK $pR $pQ $vdd $tc] }
        puts $f "quit\n.endc\n.end"
        close $f
        set lg [bench::spice $deck $deck.log]
        set tC [clock milliseconds]
        foreach tc {125 25} {
            lassign [dict get $mine $tc] sum per
            set ssum 0.0; set worst 0.0; set k 0
            foreach st [bench::seq_states] {
                if {![regexp -line "^L$tc $k (\\S+) (\\S+)" $lg -> il qv]} { error "size_seq: proof: seq_leak state $k at $tc C not measured (see $deck.log)" }
                if {![held [lindex $st 3] $qv $vdd]} { error "size_seq: proof: seq_leak did not hold Q in state $st at $tc C" }
                set p [expr {$il * $vdd * 1e12}]
                set ssum [expr {$ssum + $p}]
                set dv [expr {abs($p - [lindex $per $k]) / max(abs($p), 1e-30)}]
                if {$dv > $worst} { set worst $dv; set wk $k }
                incr k
            }
            lappend L [format "proof %-44s %3d C: DC %10.4f pW, seq_leak %10.4f pW, %+6.2f %% (%s); worst state %d %+.2f %%; %.1f s vs %.1f s" \
                $sz $tc $sum $ssum [expr {($sum - $ssum) / $ssum * 100}] [expr {[agree $sum $ssum $PROOF_TOL] ? "within [expr {$PROOF_TOL * 100}] %" : "NOT within [expr {$PROOF_TOL * 100}] %"}] \
                $wk [expr {$worst * 100}] [expr {($tB - $tA) / 1000.0}] [expr {($tC - $tB) / 1000.0}]]
            puts [lindex $L end]
        }
        incr i
    }
    set f [open $out w]; puts $f [join $L \n]; close $f
    exit 0
}

# ---- candidates and the reference
lassign [candidates $cell] cands unfit wide
set nc [llength $cands]
set byid {}
set i 0
foreach c $cands { dict set byid $i [dict merge $c [dict create id $i leak125 "" leak25 "" d ""]]; incr i }
puts "size_seq $cell: $nc candidates ($unfit too wide for the row, $wide wider than the tap span)"
set refnet [bench::clean_pex $refpex [file join $work ref.pex.spice]]
set rports [bench::ports $refnet $reftop]
set refname "kit $reftop (extracted)"

# ---- CLK->Q of a batch (ids; "ref" = the reference) -> dict id -> {d rise fall levels}
# D rises SETUP before the CLK edge at T1 (Q rises), falls SETUP before the edge at T1 + P
# (Q falls), rises SETUP before T1 + 2P (Q rises); CLK falls half a period after each edge;
# RESET_B (released at 1 ns) falls at T1 + 3P.  Q is read just before each D move (it
# held through the CLK fall) and half a period after RESET_B.
proc delays {ids tag win} {
    global cell work top refnet rports reftop vdd vh SLEW CL SETUP proc temp pD pCK pR pQ
    set P [expr {2 * $win * 1e-9}]
    set tr [expr {$SLEW / 0.6}]
    set T1 6e-9
    set net [file join $work delay $cell.d$tag.spice]
    file mkdir [file dirname $net]
    set f [open $net w]
    foreach id $ids {
        if {$id eq "ref"} {
            set rf [open $refnet]; puts $f [read $rf]; close $rf
        } else {
            puts $f [cand_cdl [dict get [dict get $::byid $id] sizing] ${top}_c$id]
        }
    }
    close $f
    # a ramp centred on t: from t - tr/2 to t + tr/2
    set e0 [expr {$tr / 2}]
    set pwl(D) "0 0"; set pwl(C) "0 0"
    foreach k {0 1 2} v {1 0 1} {
        set tc [expr {$T1 + $k * $P}]
        set td [expr {$tc - $SETUP}]
        append pwl(D) " [expr {$td - $e0}] [expr {(1 - $v) * $vdd}] [expr {$td + $e0}] [expr {$v * $vdd}]"
        append pwl(C) " [expr {$tc - $e0}] 0 [expr {$tc + $e0}] $vdd [expr {$tc + $P / 2 - $e0}] $vdd [expr {$tc + $P / 2 + $e0}] 0"
    }
    set tres [expr {$T1 + 3 * $P}]
    set pwl(R) "0 0 [expr {1e-9 - $e0}] 0 [expr {1e-9 + $e0}] $vdd [expr {$tres - $e0}] $vdd [expr {$tres + $e0}] 0"
    set checks [list [expr {$T1 + $P - $SETUP - 0.5e-9}] [expr {$T1 + 2 * $P - $SETUP - 0.5e-9}] [expr {$T1 + 3 * $P - 0.5e-9}] [expr {$tres + $P / 2}]]
    set tend [expr {$tres + $P / 2 + 0.1e-9}]
    set deck [file join $work delay $cell.d$tag.deck]
    set f [open $deck w]
    puts $f "* $top: CLK->Q at [expr {$CL * 1e15}] fF, batch $tag"
    puts -nonewline $f [head [list $net] d$tag $temp]
    puts $f "VVPWR VPWR 0 $vdd\nVVGND VGND 0 0\nVVNB VNB 0 0\nVVPB VPB 0 $vdd"
    puts $f "V$pD $pD 0 PWL($pwl(D))\nV$pCK $pCK 0 PWL($pwl(C))\nV$pR $pR 0 PWL($pwl(R))"
    foreach id $ids {
        if {$id eq "ref"} { set sub $reftop; set pp $rports } else { set sub ${top}_c$id; set pp [bench::ports $net ${top}_c$id] }
        puts $f [inst X$id $sub $pp [dict create $pQ Q$id]]
        puts $f "CL$id Q$id 0 $CL"
    }
    puts $f ".control"
    puts $f "tran 10p $tend 0 40p"
    foreach id $ids {
        puts $f "let m_r = -1\nlet m_f = -1"
        puts $f "meas tran m_r trig v($pCK) val=$vh rise=1 targ v(Q$id) val=$vh rise=1"
        puts $f "meas tran m_f trig v($pCK) val=$vh rise=2 targ v(Q$id) val=$vh fall=1"
        set k 0
        foreach t $checks { puts $f "let m_l$k = -1\nmeas tran m_l$k find v(Q$id) at=$t"; incr k }
        puts $f "echo \"D $id \$&m_r \$&m_f \$&m_l0 \$&m_l1 \$&m_l2 \$&m_l3\""
    }
    puts $f "quit\n.endc\n.end"
    close $f
    # a measurement that finds no crossing (a candidate that does not capture or is too
    # slow for the window) is a miss, not a failed bench
    set lg [run_spice $deck $deck.log {^Error: measure\s+m_[rfl]\d?\s}]
    set res {}
    foreach id $ids {
        if {![regexp -line "^D $id (\\S+) (\\S+) (\\S+) (\\S+) (\\S+) (\\S+)$" $lg -> r fa l0 l1 l2 l3]} { error "size_seq: $cell: CLK->Q of candidate $id not measured (see $deck.log)" }
        set lv [list $l0 $l1 $l2 $l3]
        dict set res $id [list [flop_delay $r $fa $lv $vdd] $r $fa $lv]
    }
    return $res
}

# ---- the reference, its bound
lassign [dict get [delays ref ref 20] ref] ref20 refr reff reflv
if {$ref20 >= 1e9} { error "size_seq: $cell: the reference ($refname) was not measured or did not capture (rise $refr fall $reff, Q levels $reflv)" }
set bound [bound_of $ref20 $RATIO $LAYOUT_MARGIN]
set win [expr {max(4, int(ceil(8 * $bound)))}]
puts [format "size_seq %s: reference %s: CLK->Q %.3f ns (rise %.3f, fall %.3f) at 20 fF; bound %.3f ns" $cell $refname $ref20 [expr {$refr * 1e9}] [expr {$reff * 1e9}] $bound]

set nsim 0
set nskip 0
set batch 0
set missed {}
proc simulate {ids} {
    global byid batch nsim missed bound win
    set res [delays $ids [incr batch] $win]
    incr nsim [llength $ids]
    dict for {id dd} $res {
        set r [dict get $byid $id]
        lassign $dd d rise fall lv
        dict set r d $d; dict set r rise $rise; dict set r fall $fall; dict set r levels $lv
        dict set byid $id $r
        if {![meets $d $bound]} { lappend missed $r }
    }
}
proc skipped {r} {
    global missed
    foreach m $missed { if {[slower $r $m]} { return 1 } }
    return 0
}
# ---- probes: the widest candidate of each (ln, lp, stack), first
set probes {}
dict for {id r} $byid {
    set k [list [dict get $r ln] [dict get $r lp] [dict get $r stack]]
    if {![dict exists $probes $k] || [dict get $r wn] + [dict get $r wp] > [dict get [dict get $byid [dict get $probes $k]] wn] + [dict get [dict get $byid [dict get $probes $k]] wp]} {
        dict set probes $k $id
    }
}
set pids [dict values $probes]
for {set k 0} {$k < [llength $pids]} {incr k $DBATCH} { simulate [lrange $pids $k [expr {$k + $DBATCH - 1}]] }
puts "size_seq $cell: [llength $pids] probes simulated, [llength $missed] missed"

# ---- leakage at 125 C of every candidate not skipped, the wells' diodes
set wells [lsort -unique -integer [lmap c $cands {dict get $c well}]]
set WL [well_leak $wells]
set nst [llength [bench::seq_states]]
proc add_leak {id tcs} {
    global byid WL nst
    set r [dict get $byid $id]
    set res [leak_of $id [dict get $r sizing] $tcs]
    foreach tc $tcs {
        lassign [dict get $res $tc] sum per
        dict set r leak$tc [expr {$sum + $nst * [dict get $WL [dict get $r well] $tc]}]
        dict set r fet$tc $sum
    }
    dict set byid $id $r
}
dict for {id r} $byid {
    if {[dict get $r d] eq "" && [skipped $r]} { dict set r skip 1; dict set byid $id $r; incr nskip; continue }
    add_leak $id 125
}
puts "size_seq $cell: leakage of [llength [lmap r [dict values $byid] {if {[dict get $r leak125] eq ""} continue; set r}]] candidates at 125 C ($nskip skipped as slower than a missed probe)"
# 25 C where two 125 C sums tie (the second key)
set seen {}
dict for {id r} $byid {
    if {[dict exists $r skip]} continue
    dict lappend seen [dict get $r leak125] $id
}
dict for {v ids} $seen { if {[llength $ids] > 1} { foreach id $ids { add_leak $id 25 } } }

# ---- search: least leakage first, batches, skips
set choice ""
while {1} {
    set rows [lmap r [dict values $byid] {if {[dict exists $r skip]} continue; set r}]
    set ids {}
    foreach r [lsort -command cmp_leak $rows] {
        set id [dict get $r id]
        if {[dict get $r d] ne ""} continue
        if {[skipped $r]} { dict set r skip 1; dict set byid $id $r; incr nskip; continue }
        lappend ids $id
        if {[llength $ids] >= $DBATCH} break
    }
    set rows [lmap r [dict values $byid] {if {[dict exists $r skip]} continue; set r}]
    set choice [choose_seq $cell $rows $bound]
    # a choice near the tap span is built before it is taken (size.tcl's engine_fits)
    if {$choice ne "" && [dict get $choice well] > $SPAN_CHECK * [dict get $T tap_span]} {
        if {![engine_fits $cell [dict get $choice sizing] [file join $work fit]]} {
            set r [dict get $byid [dict get $choice id]]
            dict set r skip 1
            dict set byid [dict get $choice id] $r
            puts "size_seq $cell: {[dict get $choice sizing]} refused by the engine"
            continue
        }
    }
    if {$choice ne "" || ![llength $ids]} break
    simulate $ids
    puts "size_seq $cell: batch $batch, $nsim simulated, $nskip skipped"
}
set rows [lmap r [dict values $byid] {if {[dict exists $r skip]} continue; set r}]
if {$choice eq ""} { set choice [choose_seq $cell $rows $bound 1] }
# the Pareto front: simulated candidates with leakage, leakage at 125 C against CLK->Q / bound
set pts {}
foreach r $rows {
    if {[dict get $r d] eq ""} continue
    lappend pts [list [dict get $r leak125] [expr {[dict get $r d] / $bound}] [dict get $r id]]
}
set front [pareto $pts]
# what sets the choice: the next less leaky candidate simulated
set next ""
foreach r [lsort -command cmp_leak $rows] {
    if {[dict get $r id] == [dict get $choice id]} break
    if {[dict get $r d] ne ""} { set next $r }
}
# 25 C of the rows printed; the s = 1, L = 0.5 um flop (the kit's sizing rule) for comparison
set refid ""
cand_devs $cell $REFSIZE
set rsig [lmap d [thickhop::map_devices] {list [dict get $d name] [dict get $d w] [dict get $d l]}]
dict for {id r} $byid { if {[dict get $r sig] eq $rsig} { set refid $id } }
set printed [concat [lmap p $front {lindex $p 2}] [dict get $choice id] [expr {$next ne "" ? [dict get $next id] : ""}] $refid]
foreach id [lsort -unique $printed] {
    if {$id eq ""} continue
    set r [dict get $byid $id]
    if {[dict get $r leak125] eq ""} { add_leak $id {125 25} } elseif {[dict get $r leak25] eq ""} { add_leak $id 25 }
}
# the s = 1, L = 0.5 um flop's CLK->Q for the report (not part of the search)
if {$refid ne "" && [dict get [dict get $byid $refid] d] eq ""} {
    lassign [dict get [delays [list $refid] s1 $win] $refid] d rise fall lv
    set r [dict get $byid $refid]; dict set r d $d; dict set r rise $rise; dict set r fall $fall; dict set byid $refid $r
}
set choice [dict get $byid [dict get $choice id]]
if {$next ne ""} { set next [dict get $byid [dict get $next id]] }

# ---- report
proc szs {r} {
    set s [dict get $r sizing]
    return [format "n s%-4s L%-4s p s%-4s L%-4s %s" [dict get $s sn] [dict get $s ln] [dict get $s sp] [dict get $s lp] [expr {[dict get $s stack] eq "none" ? "-" : "stack [dict get $s stack]"}]]
}
proc dns {x} {
    if {[string is double -strict $x] && $x > 0} { return [format %.3f [expr {$x * 1e9}]] }
    return "-"
}
proc dcell {d} {
    if {$d >= 1e9} { return "fails" }
    return [format %.3f $d]
}
set L {}
lappend L [format "%-10s bound %.3f ns CLK->Q at 20 fF (%.1f x %s: %.3f ns, x %.2f for the layout's wiring; tt 25 C %.1f V, slew 0.25 ns, D set up %.1f ns, RESET_B = 1)" \
    $cell $bound $RATIO $refname $ref20 $LAYOUT_MARGIN $vdd [expr {$SETUP * 1e9}]]
set nleak [llength [lmap r [dict values $byid] {if {[dict get $r leak125] eq ""} continue; set r}]]
lappend L [format "  search: %d candidates (%d more too wide for the row, %d more wider than the %.1f um tap span), %d simulated in %d batches, %d skipped as slower than a miss, leakage of %d; %.0f s" \
    $nc $unfit $wide [expr {[dict get $T tap_span] / 1000.0}] $nsim $batch $nskip $nleak [expr {([clock milliseconds] - $t0) / 1000.0}]]
lappend L [format "  %-34s %9s %9s %8s %8s %8s %6s %s" sizing "leak125pW" "leak25pW" "clkq_ns" "rise_ns" "fall_ns" "well" ""]
foreach p $front {
    set r [dict get $byid [lindex $p 2]]
    lappend L [format "  %-34s %9.1f %9.2f %8s %8s %8s %6.2f %s" [szs $r] [dict get $r leak125] [dict get $r leak25] \
        [dcell [dict get $r d]] [dns [dict get $r rise]] [dns [dict get $r fall]] \
        [expr {[dict get $r well] / 1000.0}] [expr {[dict get $r id] == [dict get $choice id] ? "<- chosen" : ([lindex $p 1] <= 1 ? "meets" : ([dict get $r d] >= 1e9 ? "misses (capture)" : "misses"))}]]
}
if {$next ne ""} {
    lappend L [format "  next less leaky simulated: %s at %.1f pW (well %.2f um) misses the bound (%s)" [szs $next] [dict get $next leak125] \
        [expr {[dict get $next well] / 1000.0}] \
        [expr {[dict get $next d] >= 1e9 ? "does not capture or clear: Q levels [join [lmap v [dict get $next levels] {format %.2f $v}] { }] V" : [format "%.3f ns" [dict get $next d]]}]]
} else {
    lappend L "  the least leaky candidate of all meets the bound"
}
if {$refid ne ""} {
    set rr [dict get $byid $refid]
    lappend L [format "  s=1 L=500 flop (the kit's sizing rule): %.1f pW at 125 C, %.2f pW at 25 C (well %.2f um)%s" [dict get $rr leak125] [dict get $rr leak25] \
        [expr {[dict get $rr well] / 1000.0}] \
        [expr {[dict get $rr d] ne "" ? ", CLK->Q [dcell [dict get $rr d]] ns" : ""}]]
}
lappend L [format "%-10s chosen %s: %.1f pW at 125 C, %.2f pW at 25 C (states summed), CLK->Q %.3f ns (rise %s, fall %s ns)" $cell [szs $choice] \
    [dict get $choice leak125] [dict get $choice leak25] [dict get $choice d] [dns [dict get $choice rise]] [dns [dict get $choice fall]]]
set f [open $out.txt.tmp w]; puts $f [join $L \n]; close $f
file rename -force $out.txt.tmp $out.txt
set f [open $out.tmp w]; puts $f [dict get $choice sizing]; close $f
file rename -force $out.tmp $out
set f [open $out.cert.tmp w]
puts $f "cell $cell\nchosen {[dict get $choice sizing]}\nbound [format %.3f $bound]\nwitnesses {}\nrefused {}"
close $f
file rename -force $out.cert.tmp $out.cert
puts [lindex $L end]
if {$cert ne ""} {
    set f [open $cert]; set c [read $f]; close $f
    if {[catch {dict get $c chosen} want]} { error "size_seq: $cert: not a certificate (no 'chosen')" }
    set ok [expr {[dict get $c cell] eq $cell && [dict get $choice sizing] eq $want}]
    set line [format "%-24s %-6s %s: the search again chose %s: %.1f pW at 125 C, CLK->Q %.3f ns vs %.3f %s" "size($cell)" thick $want \
        [dict get $choice sizing] [dict get $choice leak125] [dict get $choice d] $bound [expr {$ok ? "pass" : "FAIL"}]]
    set f [open $result w]; puts $f $line; close $f
    puts $line
    exit [expr {!$ok}]
}
