# Leakage-minimal sizing of one thick cell under two delay bounds against a reference.
# usage: tclsh size.tcl CELL WORKDIR OUT.scale ?REF.pex.spice REF_TOP?
#   REF: the kit's cell of the same function (its Magic extraction, kitcompare's); without
#   it the reference is our own cell sized as the kit sizes its cells (every device at its
#   source width, L = 0.5 um: REFSIZE below).
# OUT.scale gets the chosen sizing dict {sn sp ln lp stack} (thickhop::sizing);
# OUT.scale.txt the report: bounds, the choice, its Pareto front and the search counts.
#
# Candidates: n and p devices separately, width scale s (w = max(wmin, s * w_src), no
# device wider than the row holds: wmax_n / wmax_p) and gate length L out of the
# template's lchoices, no stack, or a stack of every thick n (or p) device (two in series)
# where a stack can pay: at the kind's longest length (a stack of two at L is about one
# device at 2L, and one long device leaks less than a stack of the same total length,
# so a stack pays, if at all, only beyond the longest single device).
#
# Cost: leakage summed over all input states at tt 125 C (25 C the second key) of the
# mapped CDL, plus the cell's n-well / p-substrate diode (the kit's ps2nw model) on a well
# estimated from the candidate's gate lengths (WELL below; scripts/wellcheck.tcl compares
# the estimate with the extraction of the cell built).
# Bounds (tt 25 C 3.3 V, input slew 0.25 ns 20-80 %), each a ratio to the reference
# measured by this bench in the same deck:
#   1. worst 50 % delay (every arc, both edges) at 20 fF      <= RATIO x the reference's
#   2. FO4: the cell driven by one copy of itself and driving four (the arc's input pin
#      of each), ours in a chain of ours, the reference in a chain of its own  <= RATIO x
# The candidate schematic has no wiring: both bounds are met with LAYOUT_MARGIN to spare,
# so that the extracted cell meets them too (kitcompare checks that).
#
# Search: every candidate's leakage (one ngspice session, every state, 25 and 125 C),
# then delays in batches, least leakage first; a candidate is the choice when it meets
# both bounds, and every candidate that leaks less at 125 C has been simulated and missed.
# Skipped without simulation: a candidate whose every device is no wider and no shorter
# than one of a candidate that missed bound 1 (same stack) - slower at a fixed load; and one
# of the same widths, no shorter, than a candidate that missed bound 2.  The widest
# candidate of every (ln, lp, stack) is simulated first (probes): it prunes the most.
set root [file dirname [file dirname [file normalize [info script]]]]
set RATIO 1.5
set LAYOUT_MARGIN 0.90
set SLEW 0.25e-9
set CL 20e-15
set SCALES {0 1 1.5 2 3}
set BATCH 24
# well estimate (thick row, measured on the L = 0.5 um library: 3 sites per column): a
# column is its longest gate plus COLPITCH0 wide, the cell that sum on the site grid; the
# n-well spans the cell's width from nwell_y - nwell_ext to the row's top
set COLPITCH0 940
set REFSIZE {sn 1 sp 1 ln 500 lp 500 stack none}

# ---- the choice (tests/gates/bench.sh sources this file with ::size_gates_only set,
# which stops after these procedures, and runs them at their limits)
# worst 50 % delay (ns) of a candidate from its arcs' {rise fall} delays (s); an arc
# not measured (not a number) or not positive gives 1e9 ns (it never meets a bound)
proc worst_delay {ds} {
    set worst 0.0
    if {![llength $ds]} { return 1e9 }
    foreach {a b} $ds {
        if {![string is double -strict $a] || ![string is double -strict $b] || $a <= 0 || $b <= 0} { return 1e9 }
        set worst [expr {max($worst, $a * 1e9, $b * 1e9)}]
    }
    return $worst
}
# a bound on a 1 ps grid: the reference's delay x ratio x margin
proc bound_of {ref ratio margin} { return [expr {round($ref * $ratio * $margin * 1000) / 1000.0}] }
proc meets {worst bound} { return [expr {$worst <= $bound}] }
# rows: dicts {id leak125 leak25 d20 fo4} (d20/fo4 "" = not simulated); the one with the
# least leakage at 125 C (then 25 C) meeting both bounds, provided every row that leaks
# less was simulated (else "" : the search must go on); none at all stops with an error
proc choose {cell rows b20 bfo4 {final 0}} {
    foreach r [lsort -command cmp_leak $rows] {
        if {[dict get $r d20] eq "" || [dict get $r fo4] eq ""} {
            if {[dict exists $r skip]} continue
            if {$final} continue
            return ""
        }
        if {[meets [dict get $r d20] $b20] && [meets [dict get $r fo4] $bfo4]} { return $r }
    }
    if {!$final} { return "" }
    error "size: cell '$cell': no candidate meets the delay bounds [format %.3f $b20] ns at 20 fF and [format %.3f $bfo4] ns FO4"
}
proc cmp_leak {a b} {
    foreach k {leak125 leak25} {
        set x [dict get $a $k]; set y [dict get $b $k]
        if {$x < $y} { return -1 }
        if {$x > $y} { return 1 }
    }
    return 0
}
# candidate a is no faster than b at a fixed load: same stack, every width <=, every L >=
proc slower {a b} {
    if {[dict get $a stack] ne [dict get $b stack]} { return 0 }
    foreach k {n p} {
        if {[dict get $a w$k] > [dict get $b w$k] || [dict get $a l$k] < [dict get $b l$k]} { return 0 }
    }
    return 1
}
# FO4 (the loads scale with the cell) is slower at longer L: same stack and widths, every L >=
proc slower_fo4 {a b} {
    if {[dict get $a stack] ne [dict get $b stack]} { return 0 }
    foreach k {n p} {
        if {[dict get $a w$k] != [dict get $b w$k] || [dict get $a l$k] < [dict get $b l$k]} { return 0 }
    }
    return 1
}
# Pareto front of {leak delay} rows (both lower is better): the rows no other row beats in both
proc pareto {rows} {
    set front {}
    foreach r [lsort -real -index 0 $rows] {
        if {![llength $front] || [lindex $r 1] < [lindex $front end 1]} { lappend front $r }
    }
    return $front
}
if {[info exists ::size_gates_only]} return

source [file join $root thickhop bench.tcl]
source [file join $root thickhop engine.tcl]
source [file join $root thickhop retarget.tcl]
lassign $argv cell work out refpex reftop
file mkdir $work
set t0 [clock milliseconds]
set T [thickhop::load_template thick]
lassign [dict get [source [file join $root templates corners.tcl]] thick tt] proc temp vdd
set srccdl [file join $root cells $cell.cdl]
set top [dict get $T prefix]$cell
set nwh [expr {[dict get $T row_h] - [dict get $T nwell_y] + [dict get $T nwell_ext]}]

# ---- candidates: every distinct mapped device list that fits the row
proc cand_devs {cell sizing} {
    global root
    thickhop::read_cell [file join $root cells $cell.tcl]
    set thickhop::sizing $sizing
    return [thickhop::map_devices]
}
# the n-well's estimated width (nm): the columns' gate lengths plus COLPITCH0 each, on sites
proc well_width {devs} {
    global COLPITCH0 T
    set cols {}
    foreach d $devs { dict set cols [dict get $d col] [expr {max([dict get $d l], [expr {[dict exists $cols [dict get $d col]] ? [dict get $cols [dict get $d col]] : 0}])}] }
    set w 0
    dict for {c l} $cols { incr w [expr {$l + $COLPITCH0}] }
    set s [dict get $T site_w]
    return [expr {int(ceil($w / double($s))) * $s}]
}
set LS [dict get $T lchoices]
set cands {}
set sigs {}
set unfit 0
set nstack 0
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
            # the widest device of each kind stands for the candidate's widths in `slower`
            lappend cands [dict create sizing $sz stack $stack wn $wn wp $wp ln $ln lp $lp well [well_width $devs]]
        } }
    } }
}
# the reference: the kit's extracted cell, else ours at REFSIZE
set has_model [file exists [file join $root cells $cell.v]]
if {$has_model} { lassign [bench::model_io $cell] ins outs seq } else { set ins {}; set outs {}; set seq 0 }
set arcs [expr {$has_model && !$seq ? [bench::arcs $cell $work] : {}}]
# a cell with no combinational arc (tap, fills, decap, conb_1; the flop: scripts/size_seq.tcl)
# has no delay to trade: its widths stay w_src, L = lmin
if {![llength $arcs]} {
    set keepd [dict create sn 1 sp 1 ln [dict get $T lmin] lp [dict get $T lmin] stack none]
    set f [open $out.txt w]
    puts $f [format "%-10s no combinational timing arc: widths and L kept (%s)" $cell $keepd]
    close $f
    set f [open $out w]; puts $f $keepd; close $f
    puts "size $cell: $keepd (no combinational arc)"
    exit 0
}

# ---- netlists: one file with every candidate (subckt ${top}_c<i>) and the reference
set all [file join $work $cell.cands.spice]
set fa [open $all w]
set i 0
foreach c $cands {
    cand_devs $cell [dict get $c sizing]
    set cdl [file join $work $cell.tmp.cdl]
    thickhop::map_cdl $srccdl $cdl
    set f [open $cdl]; set t [read $f]; close $f
    puts $fa [regsub -nocase -line "^(\\.SUBCKT\\s+)$top\\M" $t "\\1${top}_c$i"]
    incr i
}
set refsz $REFSIZE
if {$refpex ne ""} {
    set clean [bench::clean_pex $refpex [file join $work ref.pex.spice]]
    set f [open $clean]; puts $fa [read $f]; close $f
    set refsub $reftop
    set refname "kit $reftop (extracted)"
} else {
    cand_devs $cell $REFSIZE
    thickhop::map_cdl $srccdl [file join $work $cell.tmp.cdl]
    set f [open [file join $work $cell.tmp.cdl]]; set t [read $f]; close $f
    puts $fa [regsub -nocase -line "^(\\.SUBCKT\\s+)$top\\M" $t "\\1${top}_ref"]
    set refsub ${top}_ref
    set refname "ours at $REFSIZE (no kit twin)"
}
close $fa
set ports [bench::ports $all ${top}_c0]
set rports [bench::ports $all $refsub]
set nc [llength $cands]
set diode sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor

# the diode model, unless the model library carries it (TEMPORARY until models.tcl does)
proc diode_model {proc} {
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
# an instance line of subckt SUB with ports PORTS: pin -> net by MAP (dict), else the pin
proc inst {name sub ports map} {
    return "$name [join [lmap p $ports {expr {[dict exists $map $p] ? [dict get $map $p] : $p}}]] $sub"
}

# ---- leakage of every candidate: every input state, 25 and 125 C; decks of LCHUNK
# candidates (ngspice's time grows faster than the instance count: 960 inverters in one
# deck took 170 s, in five 30 s)
set LCHUNK 160
set n [llength $ins]
puts "size $cell: $nc candidates ($unfit too wide for the row), leakage over [expr {1 << $n}] states"
set lg ""
for {set c0 0} {$c0 < $nc} {incr c0 $LCHUNK} {
    set c1 [expr {min($nc, $c0 + $LCHUNK) - 1}]
    set deck [file join $work $cell.leak$c0.spice]
    set f [open $deck w]
    puts $f "* sizing candidates $c0 .. $c1 of $top: leakage"
    puts -nonewline $f [bench::deck_head $proc $temp $vdd [list $all]]
    puts -nonewline $f [diode_model $proc]
    puts $f "VVGND VGND 0 0\nVVNB VNB 0 0"
    foreach p $ins { puts $f "V$p $p 0 0" }
    for {set i $c0} {$i <= $c1} {incr i} {
        set c [lindex $cands $i]
        puts $f "VVPWR$i VPWR$i 0 $vdd"
        puts $f [inst X$i ${top}_c$i $ports [dict create VPWR VPWR$i VPB VPWR$i {*}[concat {*}[lmap o $outs {list $o ${o}_$i}]]]]
        # the n-well diode (area um2, perimeter um)
        set ww [expr {[dict get $c well] / 1000.0}]; set wh [expr {$nwh / 1000.0}]
        puts $f "DW$i VNB VPWR$i $diode area=[format %.4f [expr {$ww * $wh}]] pj=[format %.4f [expr {2 * ($ww + $wh)}]]"
    }
    puts $f ".control"
    foreach tc {125 25} {
        puts $f "option temp=$tc"
        for {set v 0} {$v < (1 << $n)} {incr v} {
            foreach p $ins b [bench::bits $v $n] { puts $f "alter V$p dc = [expr {$b * $vdd}]" }
            puts $f "op"
            for {set i $c0} {$i <= $c1} {incr i} { puts $f "echo \"L $tc $v $i \$&i(VVPWR$i)\"" }
        }
    }
    puts $f "quit\n.endc\n.end"
    close $f
    append lg [bench::spice $deck [file join $work $cell.leak$c0.log]]
}
set rows {}
for {set i 0} {$i < $nc} {incr i} { set lk($i,25) 0.0; set lk($i,125) 0.0; set cnt($i) 0 }
foreach {- tc v i x} [regexp -all -line -inline {^L (\d+) (\d+) (\d+) (\S+)} $lg] {
    set lk($i,$tc) [expr {$lk($i,$tc) - $x * $vdd * 1e12}]
    incr cnt($i)
}
for {set i 0} {$i < $nc} {incr i} {
    if {$cnt($i) != 2 * (1 << $n)} { error "size: $cell: leakage of candidate $i: $cnt($i) of [expr {2 * (1 << $n)}] states measured (see $work/$cell.leak.log)" }
    lappend rows [dict merge [lindex $cands $i] [dict create id $i leak125 $lk($i,125) leak25 $lk($i,25) d20 "" fo4 ""]]
}

# ---- delays of a batch of candidates (ids; "ref" = the reference): 20 fF and FO4 per arc
# -> dict id -> {d20 fo4} (worst over arcs and edges, ns)
proc delays {ids tag {win 15}} {
    global cell work top all ports rports refsub arcs outs ins vdd proc temp SLEW CL
    set deck [file join $work $cell.delay$tag.spice]
    set f [open $deck w]
    puts $f "* sizing candidates of $top: delays, batch $tag"
    puts -nonewline $f [bench::deck_head $proc $temp $vdd [list $all]]
    puts $f "VVPWR VPWR 0 $vdd\nVVGND VGND 0 0\nVVNB VNB 0 0\nVVPB VPB 0 $vdd"
    foreach p $ins { puts $f "V$p $p 0 0" }
    set vh [expr {$vdd / 2.0}]
    set tr [expr {$SLEW / 0.6}]
    set ai 0
    set nets {}
    foreach id $ids {
        set sub [expr {$id eq "ref" ? $refsub : "${top}_c$id"}]
        set pp [expr {$id eq "ref" ? $rports : $ports}]
        # 20 fF: the cell alone, inputs from the sources
        puts $f [inst XL$id $sub $pp [dict create {*}[concat {*}[lmap o $outs {list $o L${id}_$o}]]]]
        foreach o $outs { puts $f "CL${id}_$o L${id}_$o 0 $CL" }
        # FO4 per arc: driver -> cell -> 4 copies, the side inputs from the sources
        set a 0
        foreach arc $arcs {
            lassign $arc in o
            set m [dict create {*}[concat {*}[lmap x $outs {list $x D${id}_${a}_$x}]]]
            puts $f [inst XD${id}_$a $sub $pp $m]
            set m [dict create $in D${id}_${a}_$o {*}[concat {*}[lmap x $outs {list $x F${id}_${a}_$x}]]]
            puts $f [inst XF${id}_$a $sub $pp $m]
            for {set k 0} {$k < 4} {incr k} {
                set m [dict create $in F${id}_${a}_$o {*}[concat {*}[lmap x $outs {list $x G${id}_${a}_${k}_$x}]]]
                puts $f [inst XG${id}_${a}_$k $sub $pp $m]
            }
            incr a
        }
    }
    puts $f ".control"
    set a 0
    foreach arc $arcs {
        lassign $arc in o sense side
        foreach p $ins { if {$p ne $in} { puts $f "alter @V$p\[pulse\] = \[ [set v [expr {[dict get $side $p] * $vdd}]] $v 0 1n 1n 1 2 \]" } }
        puts $f "alter @V$in\[pulse\] = \[ 0 $vdd 1n $tr $tr ${win}n [expr {3 * $win}]n \]"
        puts $f "tran 10p [expr {2 * $win + 2}]n 0 40p"
        foreach id $ids {
            # 20 fF: input 50 % to output 50 %, the input's rise, then its fall
            puts $f "meas tran m_a trig v($in) val=$vh rise=1 targ v(L${id}_$o) val=$vh cross=1"
            puts $f "meas tran m_b trig v($in) val=$vh fall=1 targ v(L${id}_$o) val=$vh cross=2"
            # FO4: the cell's input (the driver's output) to its output, both edges
            puts $f "meas tran m_c trig v(D${id}_${a}_$o) val=$vh cross=1 targ v(F${id}_${a}_$o) val=$vh cross=1"
            puts $f "meas tran m_d trig v(D${id}_${a}_$o) val=$vh cross=2 targ v(F${id}_${a}_$o) val=$vh cross=2"
            puts $f "echo \"D $id $a \$&m_a \$&m_b \$&m_c \$&m_d\""
        }
        puts $f "alter @V$in\[pulse\] = \[ 0 0 0 1n 1n 1 2 \]"
        foreach p $ins { if {$p ne $in} { puts $f "alter @V$p\[pulse\] = \[ 0 0 0 1n 1n 1 2 \]" } }
        incr a
    }
    puts $f "quit\n.endc\n.end"
    close $f
    # inputs as pulse sources for the transients
    set t [read [set f [open $deck]]]; close $f
    foreach p $ins { regsub -line "^V$p $p 0 0$" $t "V$p $p 0 PULSE(0 0 0 1n 1n 1 2)" t }
    set f [open $deck w]; puts -nonewline $f $t; close $f
    # a measurement that finds no crossing in the window (a candidate too slow) is a miss,
    # not a failed bench: only other errors stop
    set log [file join $work $cell.delay$tag.log]
    catch {exec ngspice -b $deck >& $log}
    set lg [read [set f [open $log]]]; close $f
    foreach l [regexp -all -line -inline {^Error.*$} $lg] {
        if {![regexp {^Error: measure\s+m_[abcd]\s} $l]} { error "size: $cell: ngspice: $l (see $log)" }
    }
    set res {}
    foreach id $ids {
        set got [regexp -all -line -inline "^D $id \\d+ (\\S+) (\\S+) (\\S+) (\\S+)" $lg]
        if {[llength $got] != 5 * [llength $arcs]} { error "size: $cell: delays of candidate $id not measured (see $work/$cell.delay$tag.log)" }
        set d20 {}; set fo4 {}
        foreach {- a b c d} $got { lappend d20 $a $b; lappend fo4 $c $d }
        dict set res $id [list [worst_delay $d20] [worst_delay $fo4]]
    }
    return $res
}

# ---- the reference, then batches least leakage first
lassign [dict get [delays ref ref] ref] ref20 reffo4
if {$ref20 >= 1e9 || $reffo4 >= 1e9} { error "size: $cell: the reference ($refname) was not measured" }
set b20 [bound_of $ref20 $RATIO $LAYOUT_MARGIN]
set bfo4 [bound_of $reffo4 $RATIO $LAYOUT_MARGIN]
# each edge's window: 8 bounds (a candidate slower than that misses anyway), at least 4 ns
set win [expr {max(4, int(ceil(8 * max($b20, $bfo4))))}]
puts [format "size %s: reference %s: %.3f ns at 20 fF, FO4 %.3f ns; bounds %.3f / %.3f ns" $cell $refname $ref20 $reffo4 $b20 $bfo4]
set byid {}
foreach r $rows { dict set byid [dict get $r id] $r }
set order [lmap r [lsort -command cmp_leak $rows] {dict get $r id}]
set missed {}
set nsim 0
set nskip 0
set batch 0
set choice ""
# probes first: the widest candidate of every (ln, lp, stack): if it misses bound 1, so does
# every other of its lengths (narrower) and of longer lengths no wider
set probes {}
foreach r [lsort -command cmp_leak $rows] {
    set k [list [dict get $r ln] [dict get $r lp] [dict get $r stack]]
    if {![dict exists $probes $k] || [dict get $r wn] + [dict get $r wp] > [dict get [dict get $byid [dict get $probes $k]] wn] + [dict get [dict get $byid [dict get $probes $k]] wp]} {
        dict set probes $k [dict get $r id]
    }
}
set order {}
foreach id [concat [dict values $probes] [lmap r [lsort -command cmp_leak $rows] {dict get $r id}]] {
    if {![info exists in_order($id)]} { set in_order($id) 1; lappend order $id }
}
set missedf {}
while {1} {
    # the next candidates in leakage order not yet simulated nor skipped
    set ids {}
    foreach id $order {
        set r [dict get $byid $id]
        if {[dict get $r d20] ne "" || [dict exists $r skip]} continue
        set sk 0
        foreach m $missed { if {[slower $r $m]} { set sk 1; break } }
        foreach m $missedf { if {!$sk && [slower_fo4 $r $m]} { set sk 1; break } }
        if {$sk} { dict set r skip 1; dict set byid $id $r; incr nskip; continue }
        lappend ids $id
        if {[llength $ids] >= $BATCH} break
    }
    if {![llength $ids]} break
    set res [delays $ids [incr batch] $win]
    incr nsim [llength $ids]
    dict for {id dd} $res {
        set r [dict get $byid $id]
        dict set r d20 [lindex $dd 0]; dict set r fo4 [lindex $dd 1]
        dict set byid $id $r
        if {![meets [lindex $dd 0] $b20]} { lappend missed $r } elseif {![meets [lindex $dd 1] $bfo4]} { lappend missedf $r }
    }
    set choice [choose $cell [dict values $byid] $b20 $bfo4]
    if {$choice ne ""} break
    puts "size $cell: batch $batch, $nsim simulated, $nskip skipped"
}
if {$choice eq ""} { set choice [choose $cell [dict values $byid] $b20 $bfo4 1] }
# the Pareto front: simulated candidates, leakage at 125 C against the larger of the two
# delays relative to its bound (<= 1 meets both)
set pts {}
dict for {id r} $byid {
    if {[dict get $r d20] eq ""} continue
    lappend pts [list [dict get $r leak125] [expr {max([dict get $r d20] / $b20, [dict get $r fo4] / $bfo4)}] $id]
}
set front [pareto $pts]

# ---- report
proc szs {r} {
    set s [dict get $r sizing]
    return [format "n s%-4s L%-4s p s%-4s L%-4s %s" [dict get $s sn] [dict get $s ln] [dict get $s sp] [dict get $s lp] [expr {[dict get $s stack] eq "none" ? "-" : "stack [dict get $s stack]"}]]
}
set L {}
lappend L [format "%-10s bound %.3f ns at 20 fF, %.3f ns FO4 (%.1f x %s: %.3f / %.3f ns, x %.2f for the layout's wiring; tt 25 C %.1f V, slew 0.25 ns)" \
    $cell $b20 $bfo4 $RATIO $refname $ref20 $reffo4 $LAYOUT_MARGIN $vdd]
lappend L [format "  search: %d candidates (%d more too wide for the row), %d simulated in %d batches, %d skipped as slower than a miss; %.0f s" \
    $nc $unfit $nsim $batch $nskip [expr {([clock milliseconds] - $t0) / 1000.0}]]
lappend L [format "  %-34s %9s %9s %8s %8s %6s %s" sizing "leak125pW" "leak25pW" "d20ns" "fo4ns" "well" ""]
foreach p $front {
    set r [dict get $byid [lindex $p 2]]
    lappend L [format "  %-34s %9.1f %9.2f %8.3f %8.3f %6.2f %s" [szs $r] [dict get $r leak125] [dict get $r leak25] [dict get $r d20] [dict get $r fo4] \
        [expr {[dict get $r well] / 1000.0}] [expr {[dict get $r id] == [dict get $choice id] ? "<- chosen" : ([lindex $p 1] <= 1 ? "meets" : "misses [expr {[dict get $r d20] > $b20 ? "20 fF" : "FO4"}]")}]]
}
# what sets the choice: the next less leaky candidate simulated, and which bound it missed
set next ""
foreach r [lsort -command cmp_leak [dict values $byid]] {
    if {[dict get $r id] == [dict get $choice id]} break
    if {[dict get $r d20] ne ""} { set next $r }
}
if {$next ne ""} {
    lappend L [format "  next less leaky simulated: %s at %.1f pW misses %s (%.3f ns at 20 fF, %.3f ns FO4)" [szs $next] [dict get $next leak125] \
        [expr {[dict get $next d20] > $b20 ? ([dict get $next fo4] > $bfo4 ? "both bounds" : "bound 1 (20 fF)") : "bound 2 (FO4)"}] [dict get $next d20] [dict get $next fo4]]
} else {
    lappend L "  the least leaky candidate of all meets both bounds"
}
lappend L [format "%-10s chosen %s: %.1f pW at 125 C, %.2f pW at 25 C (states summed), %.3f ns at 20 fF, %.3f ns FO4" $cell [szs $choice] \
    [dict get $choice leak125] [dict get $choice leak25] [dict get $choice d20] [dict get $choice fo4]]
set f [open $out.txt.tmp w]; puts $f [join $L \n]; close $f
file rename -force $out.txt.tmp $out.txt
set f [open $out.tmp w]; puts $f [dict get $choice sizing]; close $f
file rename -force $out.tmp $out
puts [lindex $L end]
