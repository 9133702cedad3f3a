# Leakage-minimal sizing of one thick cell under two delay bounds against a reference.
# usage: tclsh size.tcl CELL WORKDIR OUT.scale ?REF.fo4 REF_TOP?            (the search)
#        tclsh size.tcl -check CELL WORKDIR CERT RESULT ?REF.fo4 REF_TOP?   (its certificate)
#   REF: the kit's cell of the same function: its delays at 20 fF and FO4 measured by
#   scripts/fo4.tcl on its Magic extraction (kitcompare's, the same bench::delays deck);
#   without it the reference is our own cell sized as the kit sizes its cells (every
#   device at its source width, L = 0.5 um: REFSIZE below), simulated here.
# The search takes minutes to an hour a cell; `make size` runs it, `make update-size` keeps
# its choice and certificate in sizing/ (the library is built from those), and make test
# checks each certificate (-check, minutes): see "the certificate" below.
# OUT.scale gets the chosen sizing dict {sn sp ln lp stack} (thickhop::sizing);
# OUT.scale.txt the report: bounds, the choice, its Pareto front and the search counts;
# OUT.scale.cert the certificate.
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
# measured by the same deck (bench::delays):
#   1. worst 50 % delay (every arc, both edges) at 20 fF      <= RATIO x the reference's
#   2. FO4: the cell driven by one copy of itself and driving four (the arc's input pin
#      of each), ours in a chain of ours, the reference in a chain of its own  <= RATIO x
# The candidate schematic has no wiring: both bounds are met with LAYOUT_MARGIN to spare,
# so that the extracted cell meets them too (kitcompare checks that).
#
# Search: every candidate's leakage (one ngspice session, every state, 25 and 125 C),
# then delays in batches, least leakage first (20 fF first, FO4 only where the 20 fF bound
# is met); a candidate is the choice when it meets both bounds, and every candidate that
# leaks less at 125 C has been simulated and missed, or skipped, or refused by the engine.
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
set BATCH 12
# well estimate (thick row, measured on the L = 0.5 um library: 3 sites per column): a
# column is its longest gate plus COLPITCH0 wide, on whole sites; the n-well spans the
# cell's width from nwell_y - nwell_ext to the row's top.  A cell wider than the row's
# tap span is not a candidate.
set COLPITCH0 940
set SD_LEN 290
set REFSIZE {sn 1 sp 1 ln 500 lp 500 stack none}

# ---- the choice (tests/gates/bench.sh sources this file with ::size_gates_only set,
# which stops after these procedures, and runs them at their limits)
# the worst of {rise fall ..per arc} (s) over ARCIDX -> {ns arc edge}; no arc, or a delay
# not measured or not positive, is 1e9 ns (it never meets a bound).  The search decides
# with it; worst_delay is its figure over every arc (the gates and size_seq.tcl use that).
proc worst_arc {ds arcidx} {
    if {![llength $arcidx]} { return [list 1e9 "" 0] }
    set w [list 0.0 [lindex $arcidx 0] 0]
    foreach a $arcidx {x y} $ds {
        foreach v [list $x $y] e {0 1} {
            if {![string is double -strict $v] || $v <= 0} { return [list 1e9 $a $e] }
            if {$v * 1e9 > [lindex $w 0]} { set w [list [expr {$v * 1e9}] $a $e] }
        }
    }
    return $w
}
proc worst_delay {ds} {
    set n [expr {[llength $ds] / 2}]
    if {[llength $ds] % 2} { return 1e9 }
    set idx {}
    for {set i 0} {$i < $n} {incr i} { lappend idx $i }
    return [lindex [worst_arc $ds $idx] 0]
}
# each edge's window (ns): a candidate that meets its bounds has settled long before
# WIN_BOUNDS x the larger bound (one slower misses whatever is measured), at least WIN_MIN;
# the reference (ours at REFSIZE), before any bound is known, WIN_REF: its delays must come
# out below WIN_REF / WIN_BOUNDS, else the run stops (the window was too short to trust)
set WIN_BOUNDS 4
set WIN_MIN 4
set WIN_REF 6
proc window {b20 bfo4} {
    global WIN_BOUNDS WIN_MIN
    return [expr {max($WIN_MIN, int(ceil($WIN_BOUNDS * max($b20, $bfo4))))}]
}
# a bound on a 1 ps grid: the reference's delay x ratio x margin
proc bound_of {ref ratio margin} { return [expr {round($ref * $ratio * $margin * 1000) / 1000.0}] }
proc meets {worst bound} { return [expr {$worst <= $bound}] }
# rows: dicts {id leak125 leak25 d20 fo4} (d20/fo4 "" = not simulated); the one with the
# least leakage at 125 C (then 25 C) meeting both bounds, provided every row that leaks
# less was simulated (else "" : the search must go on); none at all stops with an error
proc choose {cell rows b20 bfo4 {final 0}} {
    foreach r [lsort -command cmp_leak $rows] {
        # refused by the engine (it cannot draw it): never the choice
        if {[dict exists $r refused]} continue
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
# the cell's (and its n-well's) estimated width (nm): each column its longest gate length
# plus COLPITCH0, on the template's column grid (col_grid: half a site), the cell on sites
# (scripts/size_seq.tcl uses it too; reports/lfit.txt has the widths the engine draws)
proc well_width {devs} {
    global COLPITCH0 T
    set cols {}
    foreach d $devs { dict set cols [dict get $d col] [expr {max([dict get $d l], [expr {[dict exists $cols [dict get $d col]] ? [dict get $cols [dict get $d col]] : 0}])}] }
    set s [dict get $T site_w]
    set g [expr {[dict exists $T col_grid] ? [dict get $T col_grid] : $s}]
    set w 0
    dict for {c l} $cols { incr w [expr {int(ceil(($l + $COLPITCH0) / double($g))) * $g}] }
    return [expr {int(ceil($w / double($s))) * $s}]
}
# The engine's own verdict on a sizing: the cell built into a scratch folder.  Returns ""
# when the engine draws it, else the reason it refused (wider than the tap span; a net it
# cannot route: n and p of very different L put their terminals apart, e.g. inv_1 at n L
# 1.0 um, p L 0.5 um); any other refusal is an error.  Candidates estimated beyond
# SPAN_OUT x the span are dropped unbuilt; every choice is built before it is taken.
set SPAN_OUT 1.2
set SPAN_CHECK 0
proc engine_refuses {cell sizing dir} {
    global root
    file delete -force $dir
    file mkdir $dir
    if {![catch {exec env TH_SIZE=$sizing [file join $root scripts build_cell.sh] thick $cell $dir >& [file join $dir fit.log]}]} { return "" }
    set t [read [set f [open [file join $dir fit.log]]]]; close $f
    if {[regexp {a row may run between tap cells} $t]} { return "wider than the tap span" }
    if {[regexp {cannot route net (\S+)} $t -> net]} { return "cannot route net $net" }
    error "size: $cell at {$sizing}: the engine refused it: [string trim $t]"
}
proc engine_fits {cell sizing dir} { return [expr {[engine_refuses $cell $sizing $dir] eq ""}] }
# (also size_seq.tcl's: it sources this file up to the return below)
# Source and drain of every device, as Magic extracts the gencell: SD_LEN long (a 0.17 um
# contact and 0.06 um of diffusion each side), ad = as = w x SD_LEN, pd = ps = 2 (w + SD_LEN).
# Without them the kit's model puts a fixed 1e-14 A on each junction, at every temperature.
proc sd_geometry {text} {
    global SD_LEN
    set out {}
    foreach l [split $text \n] {
        if {[regexp {^(X\S+\s.*\sw=(\S+)\s+l=\S+)\s*$} $l -> all w]} {
            set a [format %.4f [expr {$w * $SD_LEN / 1000.0}]]; set pp [format %.4f [expr {2 * ($w + $SD_LEN / 1000.0)}]]
            set l "$all ad=$a as=$a pd=$pp ps=$pp"
        }
        lappend out $l
    }
    return [join $out \n]
}
if {[info exists ::size_gates_only]} return

source [file join $root thickhop bench.tcl]
source [file join $root thickhop engine.tcl]
source [file join $root thickhop retarget.tcl]
# the two usages above
set mode search
if {[lindex $argv 0] eq "-check"} {
    set mode check
    lassign [lrange $argv 1 end] cell work cert out reffo4file reftop
} else {
    lassign $argv cell work out reffo4file reftop
}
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
set LS [dict get $T lchoices]
set cands {}
set sigs {}
set unfit 0
set unspan 0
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
            # no wider than the row's tap span (the engine refuses a wider cell)
            if {$fit && [well_width $devs] > $SPAN_OUT * [dict get $T tap_span]} { set fit 0; incr unspan }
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
    if {$mode eq "check"} {
        set f [open $cert]; set c [read $f]; close $f
        set ok [expr {[dict exists $c chosen] && [dict get $c chosen] eq $keepd}]
        set line [format "%-24s %-6s %s (no combinational arc: widths and L kept) %s" "size($cell)" thick [expr {[dict exists $c chosen] ? [dict get $c chosen] : "none"}] [expr {$ok ? "pass" : "FAIL"}]]
        set f [open $out w]; puts $f $line; close $f
        puts $line
        exit [expr {!$ok}]
    }
    set f [open $out.cert w]; puts $f "cell $cell\nchosen {$keepd}\nbounds {}\nwitnesses {}\nrefused {}"; close $f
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
    set cnet($i) [sd_geometry [regsub -nocase -line "^(\\.SUBCKT\\s+)$top\\M" $t "\\1${top}_c$i"]]
    puts $fa $cnet($i)
    incr i
}
# the reference: the kit's twin (its delays from scripts/fo4.tcl, REF.fo4), else ours at
# REFSIZE, simulated here
if {$reffo4file ne ""} {
    set refname "kit $reftop (extracted)"
    set refsub ""
    set rports ""
} else {
    cand_devs $cell $REFSIZE
    thickhop::map_cdl $srccdl [file join $work $cell.tmp.cdl]
    set f [open [file join $work $cell.tmp.cdl]]; set t [read $f]; close $f
    set cnet(ref) [sd_geometry [regsub -nocase -line "^(\\.SUBCKT\\s+)$top\\M" $t "\\1${top}_ref"]]
    puts $fa $cnet(ref)
    set refsub ${top}_ref
    set refname "ours at $REFSIZE (no kit twin)"
}
close $fa
# a deck's own netlist: only the candidates it instantiates (so that its model library
# holds only their bins: bench::deck_head_bins)
proc deck_net {file ids} {
    global cnet
    set f [open $file w]
    foreach i $ids { puts $f $cnet($i) }
    close $f
    return $file
}
set ports [bench::ports $all ${top}_c0]
if {$refsub ne ""} { set rports [bench::ports $all $refsub] }
set nc [llength $cands]
set diode sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor


# ---- delays of a batch of candidates (ids; "ref" = the reference) at 20 fF and/or FO4
# (KINDS) per arc (bench::delays; ARCIDX: the indices into $arcs simulated, all by
# default) -> dict id -> {d20 {worst arc edge} fo4 {worst arc edge}}: the worst 50 % delay
# (ns) over the arcs and edges simulated, and where it lies (arc index, edge 0 = the
# input's rise, 1 = its fall); a kind not simulated is absent
proc delays {ids tag win kinds {arcidx ""}} {
    global cell work top all ports rports refsub arcs outs ins vdd proc temp SLEW CL cnet
    if {$arcidx eq ""} { set arcidx [lsearch -all $arcs *] }
    set items [lmap id $ids {list $id [expr {$id eq "ref" ? $refsub : "${top}_c$id"}] [expr {$id eq "ref" ? $rports : $ports}]}]
    set net [deck_net [file join $work $cell.delay$tag.net.spice] $ids]
    set sel [lmap a $arcidx {lindex $arcs $a}]
    set raw [bench::delays $cell [file join $work $cell.delay$tag] [list $net] $items $sel $ins $outs [list $proc $temp $vdd] $SLEW $CL $win $kinds]
    set res {}
    dict for {id r} $raw {
        foreach k $kinds { dict set res $id $k [worst_arc [dict get $r $k] $arcidx] }
    }
    return $res
}

# ---- leakage of candidates (ids): every input state, 25 and 125 C; decks of LCHUNK
# (ngspice's time grows faster than the instance count: 960 inverters in one deck took
# 170 s, in five 30 s; and an op of 96 xor2_1 copies at gmin 1e-20 fell back to gmin and
# source stepping and a transient op, 11 minutes, 24 copies needed none) -> sets leak125 /
# leak25 (pW, states summed)
set LCHUNK 24
set n [llength $ins]
set nleak 0
set ndeck 0
proc leak_of {ids} {
    global LCHUNK n cell work top all ports outs ins vdd proc temp nwh diode cands byid nleak ndeck cnet
    for {set c0 0} {$c0 < [llength $ids]} {incr c0 $LCHUNK} {
        set part [lrange $ids $c0 [expr {$c0 + $LCHUNK - 1}]]
        set deck [file join $work $cell.leak[incr ndeck].spice]
        set f [open $deck w]
        puts $f "* sizing candidates of $top: leakage"
        set net [deck_net $deck.net.spice $part]
        puts -nonewline $f [bench::deck_head_bins $proc $temp $vdd [list $net] $work leak$ndeck]
        puts $f "VVGND VGND 0 0\nVVNB VNB 0 0"
        foreach p $ins { puts $f "V$p $p 0 0" }
        foreach i $part {
            set c [lindex $cands $i]
            puts $f "VVPWR$i VPWR$i 0 $vdd"
            puts $f [bench::inst X$i ${top}_c$i $ports [dict create VPWR VPWR$i VPB VPWR$i {*}[concat {*}[lmap o $outs {list $o ${o}_$i}]]]]
            # the n-well diode (area um2, perimeter um)
            set ww [expr {[dict get $c well] / 1000.0}]; set wh [expr {$nwh / 1000.0}]
            puts $f "DW$i VNB VPWR$i $diode area=[format %.4f [expr {$ww * $wh}]] pj=[format %.4f [expr {2 * ($ww + $wh)}]]"
        }
        puts $f ".control"
        foreach tc {125 25} {
            puts $f "option temp=$tc abstol=1e-16"
            for {set v 0} {$v < (1 << $n)} {incr v} {
                foreach p $ins b [bench::bits $v $n] { puts $f "alter V$p dc = [expr {$b * $vdd}]" }
                puts $f "op"
                foreach i $part { puts $f "echo \"L $tc $v $i \$&i(VVPWR$i)\"" }
            }
        }
        puts $f "quit\n.endc\n.end"
        close $f
        set lg [bench::spice_out $deck [file join $work $cell.leak$ndeck.log]]
        foreach i $part { set lk($i,25) 0.0; set lk($i,125) 0.0; set cnt($i) 0 }
        foreach {- tc v i x} [regexp -all -line -inline {^L (\d+) (\d+) (\d+) (\S+)} $lg] {
            set lk($i,$tc) [expr {$lk($i,$tc) - $x * $vdd * 1e12}]
            incr cnt($i)
        }
        foreach i $part {
            if {$cnt($i) != 2 * (1 << $n)} { error "size: $cell: leakage of candidate $i: $cnt($i) of [expr {2 * (1 << $n)}] states measured (see $deck)" }
            set r [dict get $byid $i]
            dict set r leak125 $lk($i,125); dict set r leak25 $lk($i,25)
            dict set byid $i $r
        }
        incr nleak [llength $part]
    }
}

# ---- the search
#  1. the leakage of every candidate (decks of 24: cheap with each deck's own model bins)
#  2. the delays of the widest candidate of every group of equal lengths and stacking (the
#     probes): one that misses bound 1 (20 fF) prunes every candidate of its group and of
#     longer lengths no wider (the skip rule)
#  3. least leakage first, in batches, until a candidate meets both bounds and every
#     candidate that leaks less was simulated and missed or was skipped.
# (A branch and bound taking a group's narrowest candidate as its leakage floor failed:
# nor2_1 at n L 2.0 um leaked 1.7 % less wider than narrow.)
set byid {}
set i 0
foreach c $cands { dict set byid $i [dict merge $c [dict create id $i leak125 "" leak25 "" d20 "" fo4 ""]]; incr i }
set groups {}
dict for {id r} $byid { dict lappend groups [list [dict get $r ln] [dict get $r lp] [dict get $r stack]] $id }
set narrow {}; set wide {}
dict for {g ids} $groups {
    set lo [lindex $ids 0]; set hi [lindex $ids 0]
    foreach id $ids {
        set r [dict get $byid $id]
        if {[dict get $r wn] < [dict get $byid $lo wn] || [dict get $r wn] == [dict get $byid $lo wn] && [dict get $r wp] < [dict get $byid $lo wp]} { set lo $id }
        if {[dict get $r wn] > [dict get $byid $hi wn] || [dict get $r wn] == [dict get $byid $hi wn] && [dict get $r wp] > [dict get $byid $hi wp]} { set hi $id }
    }
    dict set narrow $g $lo; dict set wide $g $hi
}
puts "size $cell: $nc candidates ($unfit too wide for the row) in [dict size $groups] groups, leakage over [expr {1 << $n}] states"
leak_of [dict keys $byid]

# ---- the certificate of a choice (OUT.cert, written by the search; sizing/CELL.cert in
# the repository): the choice, the candidates that missed a bound and stand for every
# candidate that leaks less (witnesses: each by the bound, arc and edge it missed), and the
# sizings the engine refused.  Checking it (-check) costs the leakage of every candidate,
# the choice's delays and one arc of each witness, not the search:
#   1. every candidate's leakage; the ones below the choice's (125 C, then 25 C) are LESS
#   2. the choice meets both bounds, every arc and edge (20 fF and FO4)
#   3. each witness misses its bound on its arc (the search's window, the same deck)
#   4. each refused sizing is refused by the engine again (built into a scratch folder)
#   5. every candidate of LESS is refused, or a witness, or slower than a witness (the
#      search's skip rules: slower for a 20 fF miss, slower_fo4 for an FO4 miss)
proc sizing_id {sz} {
    global byid
    dict for {id r} $byid {
        set s [dict get $r sizing]
        set same 1
        foreach k {sn sp ln lp stack} { if {![dict exists $sz $k] || [dict get $s $k] ne [dict get $sz $k]} { set same 0; break } }
        if {$same} { return $id }
    }
    return ""
}
proc check_cert {} {
    global cell cert out byid b20 bfo4 win work arcs
    set f [open $cert]; set c [read $f]; close $f
    foreach k {cell chosen witnesses refused} {
        if {[catch {dict exists $c $k} e] || !$e} { error "size: $cert: not a certificate (no '$k')" }
    }
    if {[dict get $c cell] ne $cell} { error "size: $cert: a certificate of '[dict get $c cell]', not of '$cell'" }
    set bad {}
    set cid [sizing_id [dict get $c chosen]]
    if {$cid eq ""} { error "size: $cert: the chosen sizing {[dict get $c chosen]} is not a candidate" }
    set ch [dict get $byid $cid]
    # 1. LESS
    set less {}
    dict for {id r} $byid { if {[cmp_leak $r $ch] < 0} { lappend less $id } }
    # 2. the choice, every arc
    set r [delays $cid chk $win {d20 fo4}]
    lassign [dict get $r $cid d20] c20; lassign [dict get $r $cid fo4] cfo
    if {![meets $c20 $b20]} { lappend bad [format "the choice misses the 20 fF bound: %.3f > %.3f ns" $c20 $b20] }
    if {![meets $cfo $bfo4]} { lappend bad [format "the choice misses the FO4 bound: %.3f > %.3f ns" $cfo $bfo4] }
    # 3. the witnesses, grouped by bound and arc (one deck each)
    set wit {}
    set groups {}
    foreach w [dict get $c witnesses] {
        set id [sizing_id [dict get $w sizing]]
        if {$id eq ""} { lappend bad "witness {[dict get $w sizing]} is not a candidate"; continue }
        set k [dict get $w kind]; set a [dict get $w arc]
        if {$k ni {d20 fo4} || ![string is integer -strict $a] || $a < 0 || $a >= [llength $arcs]} { lappend bad "witness {[dict get $w sizing]}: bad kind or arc '$k $a'"; continue }
        dict lappend groups [list $k $a] $id
        lappend wit [list $id $k]
    }
    set nw 0
    dict for {ka ids} $groups {
        lassign $ka k a
        set r [delays [lsort -unique $ids] w[incr nw] $win $k [list $a]]
        foreach id [lsort -unique $ids] {
            set d [lindex [dict get $r $id $k] 0]
            if {[meets $d [expr {$k eq "d20" ? $b20 : $bfo4}]]} {
                lappend bad [format "witness {%s} meets the %s bound on arc %d (%.3f ns): it is no miss" [dict get $byid $id sizing] $k $a $d]
            }
        }
    }
    # 4. refused sizings
    set refused {}
    foreach rf [dict get $c refused] {
        set id [sizing_id [dict get $rf sizing]]
        if {$id eq ""} { lappend bad "refused {[dict get $rf sizing]} is not a candidate"; continue }
        set why [engine_refuses $cell [dict get $rf sizing] [file join $work fit]]
        if {$why eq ""} { lappend bad "refused {[dict get $rf sizing]}: the engine draws it" } else { lappend refused $id }
    }
    # 5. cover
    set unc {}
    foreach id $less {
        if {$id in $refused} continue
        set r [dict get $byid $id]
        set ok 0
        foreach w $wit {
            lassign $w wid k
            if {$k eq "d20" ? [slower $r [dict get $byid $wid]] : [slower_fo4 $r [dict get $byid $wid]]} { set ok 1; break }
        }
        if {!$ok} { lappend unc $id }
    }
    if {[llength $unc]} {
        set r [dict get $byid [lindex $unc 0]]
        lappend bad [format "%d candidate(s) leak less than the choice with no witness, e.g. {%s} at %.1f pW" [llength $unc] [dict get $r sizing] [dict get $r leak125]]
    }
    set verdict [expr {[llength $bad] ? "FAIL" : "pass"}]
    set line [format "%-24s %-6s %s: %.1f pW at 125 C; %.3f/%.3f ns vs %.3f/%.3f; %d less leaky of %d: %d refused, the rest behind %d witnesses %s" \
        "size($cell)" thick [dict get $c chosen] [dict get $ch leak125] $c20 $cfo $b20 $bfo4 [llength $less] [dict size $byid] [llength $refused] [llength $wit] $verdict]
    set f [open $out.tmp w]
    foreach b $bad { puts $f "  $b" }
    puts $f $line
    close $f
    file rename -force $out.tmp $out
    foreach b $bad { puts $b }
    puts $line
    if {[llength $bad]} { exit 1 }
}
if {$reffo4file ne ""} {
    # the kit's twin: its delays by scripts/fo4.tcl (kitcompare's, the same bench::delays
    # deck on its extraction): "DELAY <worst d20 ns> <worst fo4 ns>"
    set f [open $reffo4file]; set t [read $f]; close $f
    if {![regexp -line {^DELAY (\S+) (\S+)$} $t -> ref20 reffo4] || ![string is double -strict $ref20] || ![string is double -strict $reffo4]} {
        error "size: $cell: no DELAY line in $reffo4file"
    }
} else {
    set rr [delays ref ref $WIN_REF {d20 fo4}]
    set ref20 [lindex [dict get $rr ref d20] 0]; set reffo4 [lindex [dict get $rr ref fo4] 0]
    if {max($ref20, $reffo4) < 1e9 && max($ref20, $reffo4) > $WIN_REF / double($WIN_BOUNDS)} {
        error "size: $cell: the reference's delay [format %.3f [expr {max($ref20, $reffo4)}]] ns is past WIN_REF / WIN_BOUNDS ($WIN_REF / $WIN_BOUNDS ns): raise WIN_REF"
    }
}
if {$ref20 >= 1e9 || $reffo4 >= 1e9} { error "size: $cell: the reference ($refname) was not measured" }
set b20 [bound_of $ref20 $RATIO $LAYOUT_MARGIN]
set bfo4 [bound_of $reffo4 $RATIO $LAYOUT_MARGIN]
set win [window $b20 $bfo4]
puts [format "size %s: reference %s: %.3f ns at 20 fF, FO4 %.3f ns; bounds %.3f / %.3f ns" $cell $refname $ref20 $reffo4 $b20 $bfo4]
if {$mode eq "check"} { check_cert; exit 0 }
set missed {}
set missedf {}
set nsim 0
set nsimf 0
set nskip 0
set batch 0
set choice ""
# a batch: 20 fF first, FO4 only for the candidates that meet the 20 fF bound (a miss at
# 20 fF decides; its FO4 is not measured: fo4 = 1e9)
proc simulate {ids} {
    global byid batch nsim nsimf win missed missedf b20 bfo4 BATCH
    foreach c0 [lsearch -all $ids *] {
        if {$c0 % $BATCH} continue
        set part [lrange $ids $c0 [expr {$c0 + $BATCH - 1}]]
        set res [delays $part [incr batch] $win d20]
        incr nsim [dict size $res]
        set ok {}
        dict for {id dd} $res {
            set r [dict get $byid $id]
            lassign [dict get $dd d20] d a e
            dict set r d20 $d; dict set r w20 [list $a $e]
            if {![meets $d $b20]} { dict set r fo4 1e9; lappend missed $r } else { lappend ok $id }
            dict set byid $id $r
        }
        if {![llength $ok]} continue
        set res [delays $ok ${batch}f $win fo4]
        incr nsimf [dict size $res]
        dict for {id dd} $res {
            set r [dict get $byid $id]
            lassign [dict get $dd fo4] d a e
            dict set r fo4 $d; dict set r wfo4 [list $a $e]
            if {![meets $d $bfo4]} { lappend missedf $r }
            dict set byid $id $r
        }
    }
}
# the skip rule on every known candidate not simulated
proc skips {} {
    global byid missed missedf nskip
    dict for {id r} $byid {
        if {[dict get $r d20] ne "" || [dict exists $r skip]} continue
        set sk 0
        foreach m $missed { if {[slower $r $m]} { set sk 1; break } }
        foreach m $missedf { if {!$sk && [slower_fo4 $r $m]} { set sk 1; break } }
        if {$sk} { dict set r skip 1; dict set byid $id $r; incr nskip }
    }
}
simulate [lsort -integer -unique [dict values $wide]]
set expanded [dict keys $groups]
set nonmono {}
set refused {}
set refwhy {}
while {1} {
    skips
    # groups not expanded whose widest did not miss bound 1: their bound (narrowest's leakage)
    set open {}
    dict for {g lo} $narrow {
        if {$g in $expanded || [dict exists [dict get $byid [dict get $wide $g]] skip]} continue
        if {![meets [dict get $byid [dict get $wide $g] d20] $b20]} continue
        lappend open [list $g [dict get $byid $lo leak125] [dict get $byid $lo leak25]]
    }
    set open [lsort -real -index 1 $open]
    # the known candidates not simulated nor skipped, least leakage first
    set known {}
    dict for {id r} $byid { if {[dict get $r leak125] ne "" && [dict get $r d20] eq "" && ![dict exists $r skip]} { lappend known $r } }
    set known [lsort -command cmp_leak $known]
    # the choice, if every group still closed is bounded above it
    set rows [dict values [dict filter $byid script {id r} {expr {[dict get $r leak125] ne ""}}]]
    foreach o $open { lappend rows [dict create id g[lindex $o 0] leak125 [lindex $o 1] leak25 [lindex $o 2] d20 "" fo4 ""] }
    set choice [choose $cell $rows $b20 $bfo4]
    if {$choice ne "" && [dict get $choice well] > $SPAN_CHECK * [dict get $T tap_span]} {
        set why [engine_refuses $cell [dict get $choice sizing] [file join $work fit]]
        if {$why ne ""} {
            set r [dict get $byid [dict get $choice id]]
            dict set r skip 1; dict set r refused 1
            dict set byid [dict get $choice id] $r
            dict set refwhy [dict get $choice id] $why
            lappend refused "{[dict get $choice sizing]}: $why"
            puts "size $cell: {[dict get $choice sizing]} refused by the engine: $why"
            continue
        }
    }
    if {$choice ne ""} break
    if {![llength $open] && ![llength $known]} break
    set gl [expr {[llength $open] ? [lindex $open 0 1] : 1e99}]
    if {[llength $known] && [dict get [lindex $known 0] leak125] < $gl} {
        set ids {}
        foreach r $known { if {[dict get $r leak125] < $gl && [llength $ids] < $BATCH} { lappend ids [dict get $r id] } }
        simulate $ids
    } else {
        # expand the groups whose bound is below the least leaky known candidate (up to 4)
        set kl [expr {[llength $known] ? [dict get [lindex $known 0] leak125] : 1e99}]
        set todo {}
        foreach o $open { if {[lindex $o 1] <= $kl && [llength $todo] < 4} { lappend todo [lindex $o 0] } }
        set ids {}
        foreach g $todo {
            lappend expanded $g
            foreach id [dict get $groups $g] { if {[dict get $byid $id leak125] eq ""} { lappend ids $id } }
        }
        leak_of $ids
        foreach g $todo {
            set lo [dict get $byid [dict get $narrow $g] leak125]
            foreach id [dict get $groups $g] {
                if {[dict get $byid $id leak125] < 0.99 * $lo} { lappend nonmono "$g: candidate $id [format %.1f [dict get $byid $id leak125]] pW below the narrowest's [format %.1f $lo] pW" }
            }
        }
        if {[llength $nonmono]} { error "size: $cell: leakage falls as a device widens, the search's bound does not hold: [join $nonmono {; }]" }
    }
    puts "size $cell: $nleak leakages, $nsim delays simulated, $nskip skipped"
}
if {$choice eq ""} { set choice [choose $cell [dict values [dict filter $byid script {id r} {expr {[dict get $r leak125] ne ""}}]] $b20 $bfo4 1] }
# the Pareto front: simulated candidates, leakage at 125 C against the larger of the two
# delays relative to its bound (<= 1 meets both)
set pts {}
dict for {id r} $byid {
    # not simulated, or refused by the engine (not drawable: listed apart)
    if {[dict get $r d20] eq "" || [dict exists $r refused]} continue
    # a 20 fF miss has no FO4 (not measured): its 20 fF ratio
    lappend pts [list [dict get $r leak125] [expr {[dict get $r fo4] >= 1e9 ? [dict get $r d20] / $b20 : max([dict get $r d20] / $b20, [dict get $r fo4] / $bfo4)}] $id]
}
set front [pareto $pts]

# ---- what the leakage is made of, for the choice and the floor (the least leaky candidate
# of all, any delay): at 125 C and 25 C summed over the states, the FETs' junctions
# (|ibd| + |ibs| of every device), the n-well diode, and the channel (the rest: the off
# devices' drain current)
set floor [lindex [lsort -command cmp_leak [dict values [dict filter $byid script {id r} {expr {[dict get $r leak125] ne ""}}]]] 0]
proc parts {ids} {
    global cell work top all ports outs ins vdd proc temp nwh diode cands cnet
    set deck [file join $work $cell.parts.spice]
    set f [open $deck w]
    puts $f "* leakage parts"
    set net [deck_net $deck.net.spice $ids]
    puts -nonewline $f [bench::deck_head_bins $proc $temp $vdd [list $net] $work parts]
    puts $f "VVGND VGND 0 0\nVVNB VNB 0 0"
    foreach p $ins { puts $f "V$p $p 0 0" }
    foreach i $ids {
        set c [lindex $cands $i]
        puts $f "VVPWR$i VPWR$i 0 $vdd"
        puts $f [bench::inst X$i ${top}_c$i $ports [dict create VPWR VPWR$i VPB VPWR$i {*}[concat {*}[lmap o $outs {list $o ${o}_$i}]]]]
        set ww [expr {[dict get $c well] / 1000.0}]; set wh [expr {$nwh / 1000.0}]
        puts $f "DW$i VNB VPWR$i $diode area=[format %.4f [expr {$ww * $wh}]] pj=[format %.4f [expr {2 * ($ww + $wh)}]]"
    }
    puts $f ".control"
    set n [llength $ins]
    foreach tc {125 25} {
        puts $f "option temp=$tc abstol=1e-16"
        for {set v 0} {$v < (1 << $n)} {incr v} {
            foreach p $ins b [bench::bits $v $n] { puts $f "alter V$p dc = [expr {$b * $vdd}]" }
            puts $f "op"
            foreach i $ids {
                set j {}
                foreach d [cand_devs $cell [dict get [lindex $cands $i] sizing]] {
                    set m "@m.x$i.x[string tolower [dict get $d name]].m[dict get $d model]"
                    lappend j "abs($m\[ibd\]) + abs($m\[ibs\])"
                }
                puts $f "let pj = [join $j { + }]\nlet pw = abs(@dw$i\[id\])\nlet pt = -i(VVPWR$i)"
                puts $f "echo \"P $tc $v $i \$&pt \$&pj \$&pw\""
            }
        }
    }
    puts $f "quit\n.endc\n.end"
    close $f
    set lg [bench::spice_out $deck [file join $work $cell.parts.log]]
    set res {}
    foreach i $ids {
        foreach tc {125 25} {
            set t 0.0; set j 0.0; set w 0.0
            foreach {- a b c} [regexp -all -line -inline "^P $tc \\d+ $i (\\S+) (\\S+) (\\S+)" $lg] {
                set t [expr {$t + $a}]; set j [expr {$j + $b}]; set w [expr {$w + $c}]
            }
            if {$t <= 0} { error "size: $cell: leakage parts of candidate $i not measured (see $work/$cell.parts.log)" }
            dict set res $i $tc [list [expr {($t - $j - $w) / $t}] [expr {$j / $t}] [expr {$w / $t}]]
        }
    }
    return $res
}
set pt [parts [lsort -unique [list [dict get $choice id] [dict get $floor id]]]]
proc partstr {pt id} {
    set o {}
    foreach tc {125 25} {
        lassign [dict get $pt $id $tc] ch ju we
        lappend o [format "%d C: channel %.0f %%, junctions %.0f %%, well %.0f %%" $tc [expr {100 * $ch}] [expr {100 * $ju}] [expr {100 * $we}]]
    }
    return [join $o "; "]
}

# ---- the certificate: every candidate that leaks less than the choice is refused, or
# stands behind a witness (a miss it is slower than, by the skip rules); the witnesses are
# picked greedily, the one that covers the most first
set lessc {}
set certref {}
dict for {id r} $byid {
    if {[dict get $r leak125] eq "" || [cmp_leak $r $choice] >= 0} continue
    if {[dict exists $r refused]} { lappend certref "sizing {[dict get $r sizing]} why {[dict get $refwhy $id]}"; continue }
    lappend lessc $id
}
set cover {}
foreach m $missed {
    set ids {}
    foreach id $lessc { if {[slower [dict get $byid $id] $m]} { lappend ids $id } }
    dict set cover [dict get $m id] [list d20 $ids]
}
foreach m $missedf {
    set ids {}
    foreach id $lessc { if {[slower_fo4 [dict get $byid $id] $m]} { lappend ids $id } }
    dict set cover [dict get $m id] [list fo4 $ids]
}
set todo $lessc
set witnesses {}
while {[llength $todo]} {
    set best ""; set bn 0
    dict for {w kc} $cover {
        set n 0
        foreach id [lindex $kc 1] { if {$id in $todo} { incr n } }
        if {$n > $bn} { set best $w; set bn $n }
    }
    if {$best eq ""} { error "size: $cell: [llength $todo] less leaky candidates have no witness (the search's choice does not hold)" }
    lassign [dict get $cover $best] k ids
    set r [dict get $byid $best]
    lassign [dict get $r [expr {$k eq "d20" ? "w20" : "wfo4"}]] a e
    lappend witnesses [format "sizing {%s} kind %s arc %d edge %d ns %.3f" [dict get $r sizing] $k $a $e [dict get $r $k]]
    set rest {}
    foreach id $todo { if {$id ni $ids} { lappend rest $id } }
    set todo $rest
    dict unset cover $best
}

# ---- report
proc dns {x} { return [expr {$x >= 1e9 ? "-" : [format %.3f $x]}] }
# against bound B: a figure within half a ps of its bound gets six decimals, so that the
# printed figure decides its verdict as the search did (0.3612 misses 0.361, 0.361 would not)
proc dnsb {x b} {
    if {$x >= 1e9} { return "-" }
    if {abs($x - $b) < 0.0005} { return [format %.6f $x] }
    return [format %.3f $x]
}
proc szs {r} {
    set s [dict get $r sizing]
    return [format "n s%-4s L%-4s p s%-4s L%-4s %s" [dict get $s sn] [dict get $s ln] [dict get $s sp] [dict get $s lp] [expr {[dict get $s stack] eq "none" ? "-" : "stack [dict get $s stack]"}]]
}
set L {}
lappend L [format "%-10s bound %.3f ns at 20 fF, %.3f ns FO4 (%.1f x %s: %.3f / %.3f ns, x %.2f for the layout's wiring; tt 25 C %.1f V, slew 0.25 ns)" \
    $cell $b20 $bfo4 $RATIO $refname $ref20 $reffo4 $LAYOUT_MARGIN $vdd]
if {[llength $refused]} { lappend L "  refused by the engine (built before taken): [join $refused {; }]" }
lappend L [format "  search: %d candidates (%d more too wide for the row, %d of them estimated wider than 1.2 tap spans) in %d groups of equal lengths and stacking; leakage of %d, 20 fF delays of %d (FO4 of the %d that met it) in %d batches, %d skipped as slower than a miss; certificate: %d witnesses, %d refused" \
    $nc $unfit $unspan [dict size $groups] $nleak $nsim $nsimf $batch $nskip [llength $witnesses] [llength $certref]]
lappend L [format "  %-34s %9s %9s %8s %8s %6s %s" sizing "leak125pW" "leak25pW" "d20ns" "fo4ns" "well" ""]
foreach p $front {
    set r [dict get $byid [lindex $p 2]]
    lappend L [format "  %-34s %9.1f %9.2f %8s %8s %6.2f %s" [szs $r] [dict get $r leak125] [dict get $r leak25] [dnsb [dict get $r d20] $b20] [dnsb [dict get $r fo4] $bfo4] \
        [expr {[dict get $r well] / 1000.0}] [expr {[dict get $r id] == [dict get $choice id] ? "<- chosen" : ([lindex $p 1] <= 1 ? ([dict exists $r refused] ? "meets, refused by the engine" : "meets") : "misses [expr {[dict get $r d20] > $b20 ? "20 fF" : "FO4"}]")}]]
}
# what sets the choice: the next less leaky candidate simulated, and which bound it missed
set next ""
foreach r [lsort -command cmp_leak [dict values [dict filter $byid script {id r} {expr {[dict get $r leak125] ne ""}}]]] {
    if {[dict get $r id] == [dict get $choice id]} break
    if {[dict get $r d20] ne "" && ![dict exists $r refused]} { set next $r }
}
if {$next ne ""} {
    lappend L [format "  next less leaky simulated: %s at %.1f pW misses %s (%s ns at 20 fF, %s ns FO4; well %.2f um)" [szs $next] [dict get $next leak125] \
        [expr {[dict get $next d20] > $b20 ? ([dict get $next fo4] >= 1e9 ? "the 20 fF bound" : ([dict get $next fo4] > $bfo4 ? "both bounds" : "bound 1 (20 fF)")) : "bound 2 (FO4)"}] [dnsb [dict get $next d20] $b20] [dnsb [dict get $next fo4] $bfo4] [expr {[dict get $next well] / 1000.0}]]
} else {
    lappend L "  the least leaky candidate of all meets both bounds"
}
lappend L [format "  floor (the least leaky of all candidates, any delay): %s, %.1f pW at 125 C, %.2f pW at 25 C, well %.2f um; %s" [szs $floor] \
    [dict get $floor leak125] [dict get $floor leak25] [expr {[dict get $floor well] / 1000.0}] [partstr $pt [dict get $floor id]]]
lappend L "  chosen, made of: [partstr $pt [dict get $choice id]]"
lappend L [format "%-10s chosen %s: %.1f pW at 125 C, %.2f pW at 25 C (states summed), %.3f ns at 20 fF, %.3f ns FO4" $cell [szs $choice] \
    [dict get $choice leak125] [dict get $choice leak25] [dict get $choice d20] [dict get $choice fo4]]
set f [open $out.cert.tmp w]
puts $f "cell $cell"
puts $f "chosen {[dict get $choice sizing]}"
puts $f [format "bounds {%.3f %.3f}" $b20 $bfo4]
puts $f "witnesses {"
foreach w $witnesses { puts $f "    {$w}" }
puts $f "}"
puts $f "refused {"
foreach w $certref { puts $f "    {$w}" }
puts $f "}"
close $f
file rename -force $out.cert.tmp $out.cert
set f [open $out.txt.tmp w]; puts $f [join $L \n]; close $f
file rename -force $out.txt.tmp $out.txt
set f [open $out.tmp w]; puts $f [dict get $choice sizing]; close $f
file rename -force $out.tmp $out
puts [lindex $L end]
