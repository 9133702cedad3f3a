# ngspice benches of the level up-shifter lsup_1 (schematic or Magic extraction).
# usage: tclsh lsup_bench.tcl NETLIST WORKDIR REPORT.txt
#   NETLIST  the mapped CDL (build/tmp/thickhop__lsup_1.cdl) or the extraction
#            (build/thickhop/pex/thickhop__lsup_1.pex.spice); ports are read from
#            its .subckt line, " **FLOATING" marks are stripped
# Benches (one ngspice session per process corner, models loaded once, sweeps in
# .control loops; one more session for the mismatch Monte Carlo):
#   1 lowest working LVPWR at VPWR = 3.3 V: tt ss ff sf fs x -40 25 125 C, scanned
#     down a 25 mV grid from 1.80 V to the first failure (grid 0.40 .. 1.80 V)
#   2 tt 25 C: swing, delays, energy per transition against LVPWR
#   3 tt 25/125 C: leakage; state held with LVPWR = 0; VPWR power-up with LVPWR = 0
#   4 mismatch Monte Carlo (the kit's <corner>_mm section, MC_MM_SWITCH = 1) at the
#     worst corner/temperature of bench 1
#   5 thin-oxide stress: after EVERY transient, max over time of |V(ti)-V(tj)| over
#     all terminal pairs of every *_01v8* device (found through the subckt hierarchy)
# Working (bench 1, 2, 4), for one A pulse (0 -> LVPWR at 1 ns, back at 31 ns, linear
# 100 ps edges 0-100 %), 5 fF on X:
#   X >= 0.95 VPWR at 31 ns and X <= 0.05 VPWR at 61 ns (30 ns after each edge), and
#   both 50 % delays (A at LVPWR/2 -> X at VPWR/2) below DMAX = 20 ns.
# Exit 1 (last line "FAIL: ...") when the swing check fails (bench 2: X misses 5 % of
# a rail at any LVPWR from the lowest working one to 1.95 V, or nothing works at all),
# when a corner has no working LVPWR up to 1.80 V, when X does not hold within 5 % of
# its rail over a 100 ms hold with LVPWR off, or when thin-oxide stress > 1.98 V.
# Every judgement is one procedure of the "gates" section below; tests/gates/bench.sh
# sources this file with ::lsup_gates_only set (it stops after that section) and runs
# each of them just past and just inside its limits.
set t00 [clock milliseconds]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root thickhop bench.tcl]

# ---------------------------------------------------------------- parameters
set VPWR 3.3
set DMAX 20e-9          ;# delay bound (s) for "working"
set TRF [expr {[info exists ::env(LSUP_TRF)] ? $::env(LSUP_TRF) : 0.1e-9}]   ;# input edge (s), 0-100 %
set CL 5f
set STRESS_MAX 1.98
set CORNERS {tt ss ff sf fs}
set TEMPS {-40 25 125}
set GRID0 0.40; set GRIDSTEP 0.025; set GRIDN 56   ;# LVPWR grid 0.40 .. 1.80 V
set B2_FIXED {1.0 1.2 1.4 1.6 1.8 1.95}            ;# bench 2 points (plus the lowest ones)
set MC_N [expr {[info exists ::env(LSUP_MC_N)] ? $::env(LSUP_MC_N) : 200}]
set MC_OFFS {0 0.1 0.2}                           ;# MC supplies: worst lowest LVPWR + these
set MC_EXTRA 0                                    ;# and this one when > 0 (e.g. 1.62)
set VH [expr {$VPWR / 2.0}]

# ---------------------------------------------------------------- gates
# Working (ngspice, after each pulse: vectors tdr tdf xh xl -> ok): both 50 % delays
# positive (a failed measurement leaves -1) and below DMAX ...
proc delay_expr {tdr tdf} {
    global DMAX
    return "($tdr gt 0) and ($tdr lt $DMAX) and ($tdf gt 0) and ($tdf lt $DMAX)"
}
# ... and X within 5 % of the rail 30 ns after each edge
proc swing_expr {xh xl} {
    global VPWR
    return "($xh ge [expr {0.95*$VPWR}]) and ($xl le [expr {0.05*$VPWR}])"
}
proc ok_expr {} { return "[delay_expr tdr tdf] and [swing_expr xh xl]" }
# the same swing gate in Tcl, on the values the bench printed (bench 2's swing check)
proc swing_ok {xh xl} {
    global VPWR
    return [expr {$xh >= 0.95*$VPWR && $xl <= 0.05*$VPWR}]
}
# hold with LVPWR off: the verdict on X (at 100 ms, min and max from 1.1 us to 100 ms)
# after holding state st; it holds when X stayed within 5 % of its rail throughout
proc hold_verdict {st x100m xmin xmax} {
    global VPWR
    if {$x100m >= 0.95*$VPWR} { set lvl 1 } elseif {$x100m <= 0.05*$VPWR} { set lvl 0 } else { set lvl ? }
    set stable [expr {$xmin >= 0.95*$VPWR || $xmax <= 0.05*$VPWR}]
    if {$lvl eq "?"} { return UNDEFINED } elseif {$lvl != $st} { return "LOST (-> $lvl)" } elseif {$stable} { return "holds $st" }
    return "holds $st (dips)"
}
proc hold_ok {st x100m xmin xmax} { return [expr {[hold_verdict $st $x100m $xmin $xmax] eq "holds $st"}] }
# lowest working LVPWR of a corner as the scan printed it (-1: 1.80 V fails, 0: every
# point down to the grid's bottom works): a corner with no working LVPWR fails
proc lowest_ok {v} { return [expr {$v >= 0}] }
# thin-oxide stress: ngspice expression of the worst |V| between two nodes over a
# transient, and the bound on the worst of them
proc vnode {n} { expr {$n eq "0" ? "0" : "v($n)"} }
proc stress_expr {a b} { return "vecmax(abs([vnode $a]-[vnode $b]))" }
proc stress_ok {v} {
    global STRESS_MAX
    return [expr {$v <= $STRESS_MAX}]
}
# stress pairs {label n1 n2} of thin devices {path d g s b}: every two terminals on
# different nets (once per device and node pair)
proc stress_pairs {thin} {
    set pairs {}
    foreach d $thin {
        lassign $d path dn gn sn bn
        set tn [list d $dn g $gn s $sn b $bn]
        for {set i 0} {$i < 8} {incr i 2} {
            for {set j [expr {$i + 2}]} {$j < 8} {incr j 2} {
                set ni [lindex $tn $i+1]; set nj [lindex $tn $j+1]
                if {$ni eq $nj} continue
                lappend pairs [list "$path:[lindex $tn $i][lindex $tn $j]" $ni $nj]
            }
        }
    }
    set seen {}; set p2 {}
    foreach p $pairs { lassign $p l a b; set k "[lindex [split $l :] 0] [lsort [list $a $b]]"; if {$k ni $seen} { lappend seen $k; lappend p2 $p } }
    return $p2
}
# control lines after a transient: stress of every pair, one echo line "S tag ..."
proc stress_lines {tag} {
    global pairs
    set s ""; set e "echo \"S $tag"
    set k 0
    foreach p $pairs {
        lassign $p l a b
        append s "let st_$k = [stress_expr $a $b]\n"
        append e " \$&st_$k"
        incr k
    }
    return "$s$e\"\n"
}
# stress bookkeeping: the worst pair and the worst per pair and per bench group
proc take_stress {log where} {
    global pairs worst worstat pairmax
    foreach l [split $log \n] {
        if {![regexp {^S (\S+) (.*)$} $l -> tag vals]} continue
        foreach p $pairs v $vals {
            set lab [lindex $p 0]
            if {![string is double -strict $v]} continue
            if {![info exists pairmax($lab)] || $v > $pairmax($lab)} { set pairmax($lab) $v }
            if {$v > $worst} { set worst $v; set worstat "$lab ([lindex $p 1] - [lindex $p 2]) in $where $tag" }
            # groups: bench 1 per session, bench 2 per LVPWR, hold, power-up, MC per LVPWR
            if {[string match b2@* $tag] || [string match mc@* $tag]} { set grp "$where $tag"
            } elseif {[string match b* $tag]} { set grp "$where bench 1 (LVPWR 0.40..1.80)"
            } elseif {[string match h* $tag]} { set grp "$where hold (LVPWR off)"
            } elseif {[string match u* $tag]} { set grp "$where power-up"
            } else { set grp "$where $tag" }
            if {![info exists ::grpmax($grp)] || $v > [lindex $::grpmax($grp) 0]} { set ::grpmax($grp) [list $v $lab] }
        }
    }
}
# the lowest working LVPWR on the grid: a scan down from the top, 25 mV a step, that
# stops at the first point that fails, so that every grid point from the one printed
# up to the top works (a bisection once reported 0.925 V at ff -40 C, where 0.950 V
# fails and 0.925 V only passes because the latch never flips: tests/audit found it).
# Prints "M temp lvmin|-1|0" (-1: the top fails; 0: every point down to GRID0 works).
# PROBE: the proc that writes one point's lines, setting vector ok at LVPWR $lv
proc lowest_scan {temp {probe pulse}} {
    global GRID0 GRIDSTEP GRIDN
    set tag b$temp
    set s "option temp=$temp\n"
    append s "let im = $GRIDN\nlet lvmin = -1\nlet go = 1\nwhile go > 0\n"
    append s "let tmp = $GRID0 + $GRIDSTEP*im\nset lv = \"\$&tmp\"\n"
    append s [$probe $tag]
    append s "if ok\nlet lvmin = tmp\nif im < 0.5\nlet lvmin = 0\nlet go = 0\nend\nlet im = im - 1\nelse\nlet go = 0\nend\nend\n"
    append s "set lmin_[string map {- m} $temp] = \"\$&lvmin\"\necho \"M $temp \$&lvmin\"\n"
    return $s
}
if {[info exists ::lsup_gates_only]} return

if {[llength $argv] != 3} { puts "usage: tclsh lsup_bench.tcl NETLIST WORKDIR REPORT.txt"; exit 2 }
lassign $argv netlist work report
set netlist [file normalize $netlist]; set work [file normalize $work]; set report [file normalize $report]
file mkdir $work
# ngspice writes bsim4v5.out into its working directory: keep it in WORKDIR
cd $work

# ---------------------------------------------------------------- netlist
# statements (continuation lines joined, comments dropped), **FLOATING stripped
proc read_netlist {path} {
    set f [open $path]; set t [read $f]; close $f
    set t [regsub -all {\s+\*\*FLOATING} $t ""]
    set stm {}
    foreach l [split $t \n] {
        set l [string trimright $l]
        if {[regexp {^\s*\*} $l] || [string trim $l] eq ""} continue
        if {[string index $l 0] eq "+" && [llength $stm]} {
            lset stm end "[lindex $stm end] [string range $l 1 end]"
        } else { lappend stm $l }
    }
    return [list $t $stm]
}
lassign [read_netlist $netlist] ntext stmts
# subckts: name(lowercase) -> {ports body}
set subs [dict create]
set cur ""
foreach s $stmts {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $s -> nm rest]} {
        set ports {}
        foreach p $rest { if {[string first = $p] < 0} { lappend ports $p } }
        set cur [string tolower $nm]; dict set subs $cur [list $nm $ports {}]
    } elseif {[regexp -nocase {^\.ends} $s]} { set cur ""
    } elseif {$cur ne ""} {
        lassign [dict get $subs $cur] nm ports body
        lappend body $s
        dict set subs $cur [list $nm $ports $body]
    }
}
set top ""
foreach k [dict keys $subs] { if {[regexp {(^|__)lsup_1$} $k]} { set top $k } }
if {$top eq ""} { puts "FAIL: no lsup_1 subckt in $netlist"; exit 2 }
lassign [dict get $subs $top] TOP TOPPORTS
# thin-oxide devices through the hierarchy: {path d g s b} with ngspice node names
set thin {}
set inner {}   ;# internal nets of the top subckt (lowercase)
proc walk {sub map prefix} {
    global subs thin
    foreach s [lindex [dict get $subs $sub] 2] {
        set tok [split [regsub -all {\s+} [string trim $s] " "] " "]
        set c [string tolower [string index [lindex $tok 0] 0]]
        if {$c ni {x m}} continue
        set name [string tolower [lindex $tok 0]]
        set i [lsearch -glob [lrange $tok 1 end] *=*]
        set pos [expr {$i < 0 ? [llength $tok] - 1 : $i}]
        set model [string tolower [lindex $tok $pos]]
        set nets [lrange $tok 1 [expr {$pos - 1}]]
        set rn [lmap n $nets {
            set n [string tolower $n]
            if {[dict exists $map $n]} { dict get $map $n } elseif {$n in {0 gnd}} { string cat 0 } else { string cat $prefix $n }
        }]
        if {$c eq "x" && [dict exists $subs $model]} {
            set m2 [dict create]
            foreach p [lindex [dict get $subs $model] 1] n $rn { dict set m2 [string tolower $p] $n }
            walk $model $m2 "$prefix$name."
        } elseif {[string match *_01v8* $model] && [llength $rn] == 4} {
            lappend thin [list [string trimright "$prefix$name" .] {*}$rn]
        }
    }
}
set topmap [dict create]
set known {a x lvpwr vgnd vnb vpb vpwr}
set extra {}
foreach p $TOPPORTS {
    set lp [string tolower $p]
    if {$lp in $known} { dict set topmap $lp $lp } else { dict set topmap $lp vgnd; lappend extra $p }
}
walk $top $topmap x1.
foreach s [lindex [dict get $subs $top] 2] {
    foreach n [lrange [split [regsub -all {\s+} $s " "] " "] 1 end] {
        set n [string tolower $n]
        if {[string first = $n] >= 0} break
        if {![dict exists $topmap $n]} { dict set inner $n 1 }
    }
}
if {![llength $thin]} { puts "FAIL: no thin-oxide (_01v8) device found in $TOP"; exit 2 }
# stress pairs: {label n1 n2}
set pairs [stress_pairs $thin]
# the cleaned netlist for ngspice
set clean [file join $work [file rootname [file tail $netlist]].clean.spice]
set f [open $clean w]; puts $f [regsub -all {\s+\*\*FLOATING} $ntext ""]; close $f

# ---------------------------------------------------------------- deck pieces
# all sources are 6-point PWL (alter keeps the length)
proc pwl {args} {
    set pts $args
    set tpad 1
    while {[llength $pts] < 12} { lappend pts $tpad [lindex $pts end]; incr tpad }
    return "\[ [join $pts { }] \]"
}
proc head {lib temp} {
    global clean TOP TOPPORTS topmap CL VPWR
    set h "* lsup_1 bench ($lib, $temp C)\n"
    append h ".lib \"[models::lib]\" $lib\n"
    append h ".include \"$clean\"\n.temp $temp\n"
    # one OpenMP thread (parallel benches crawl otherwise); gear as in thickhop/bench.tcl
    append h ".option noinit num_threads=1 method=gear gmin=$bench::gmin\n"
    # A: the low domain's levels exactly (0 .. LVPWR), 100 ps edges 0-100 % (60 ps 20-80 %,
    # the fastest slew of the Liberty tables); VSA senses the pin current
    foreach {v n val} [list VVPWR vpwr $VPWR VVPB vpb $VPWR VVGND vgnd 0 VVNB vnb 0 VLV lvpwr 1.8 VLVD lvd 1.8 VA ad 0] {
        append h "$v $n 0 PWL([string trim [pwl 0 $val] {[] }])\n"
    }
    append h "VSA ad a 0\n"
    append h "CX x 0 $CL\n"
    append h "X1 [join [lmap p $TOPPORTS {dict get $topmap [string tolower $p]}] { }] $TOP\n"
    return $h
}
# one A pulse at LVPWR = vector lv: prints "P tag lv ok tdr tdf xh xl xmin xmax [energies]"
proc pulse {tag {energy 0}} {
    global TRF DMAX VH VPWR
    set s "alter @VLV\[pwl\] = [pwl 0 {$lv}]\nalter @VLVD\[pwl\] = [pwl 0 {$lv}]\n"
    append s "alter @VA\[pwl\] = [pwl 0 0 1n 0 [expr {1e-9 + $TRF}] {$lv} 31n {$lv} [expr {31e-9 + $TRF}] 0]\n"
    append s "tran 0.1n 61n\n"
    append s [stress_lines "$tag@\$lv"]
    append s "let ah = \$lv/2\nlet tdr = -1\nlet tdf = -1\n"
    append s "meas tran tdr trig v(a) val=\$&ah rise=1 targ v(x) val=$VH rise=1\n"
    append s "meas tran tdf trig v(a) val=\$&ah fall=1 targ v(x) val=$VH fall=1\n"
    append s "meas tran xh find v(x) at=31n\nmeas tran xl find v(x) at=61n\n"
    append s "let xmin = vecmin(v(x))\nlet xmax = vecmax(v(x))\n"
    append s "let ok = [ok_expr]\n"
    set e "echo \"P $tag \$lv \$&ok \$&tdr \$&tdf \$&xh \$&xl \$&xmin \$&xmax"
    if {$energy} {
        append s "let ipw = -(i(vvpwr)+i(vvpb))\nlet ilv = -i(vlv)\nlet pa = i(vsa)*v(a)\n"
        foreach {k a b} {r 0.9n 30.9n f 30.9n 61n} {
            append s "meas tran qv$k integ ipw from=$a to=$b\nmeas tran ql$k integ ilv from=$a to=$b\nmeas tran ea$k integ pa from=$a to=$b\n"
            append s "let ev$k = qv$k*$VPWR\nlet el$k = ql$k*\$lv\n"
            append e " \$&ev$k \$&el$k \$&ea$k"
        }
    }
    return "$s$e\"\n"
}

# ---------------------------------------------------------------- running
set okerr {^(Error: measure|.*meas.* failed!)}
proc run {deck log} {
    global okerr
    set t0 [clock milliseconds]
    catch {exec ngspice -b $deck >& $log}
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set f [open $log]; set t [read $f]; close $f
    foreach l [split $t \n] {
        if {[regexp {^Error} $l] && ![regexp {^Error: measure} $l]} { puts "FAIL: ngspice: $l (see $log)"; exit 2 }
    }
    if {![regexp -line {^END$} $t]} { puts "FAIL: ngspice stopped early (see $log)"; exit 2 }
    return [list $t $dt]
}
proc write_deck {name body} {
    global work
    set deck [file join $work $name.spice]
    set f [open $deck w]; puts $f $body; close $f
    return $deck
}
# stress bookkeeping (take_stress)
set worst 0.0; set worstat ""
array set pairmax {}
array set grpmax {}
proc plines {log} {
    set r {}
    foreach l [split $log \n] { if {[regexp {^P (.*)$} $l -> x]} { lappend r $x } }
    return $r
}
proc ns {v} { expr {$v < 0 ? "   --  " : [format %7.3f [expr {$v * 1e9}]]} }
proc fj {v} { format %8.2f [expr {$v * 1e15}] }
set out {}
proc rep {s} { global out; lappend out $s }
set fails {}
set nowork {}

rep "lsup_1 benches: $netlist"
rep "subckt $TOP, ports: $TOPPORTS[expr {[llength $extra] ? "  (ports $extra tied to VGND)" : ""}]"
rep "thin-oxide devices: [join [lmap d $thin {lindex $d 0}] {, }]"
rep "VPWR = VPB = $VPWR V, VGND = VNB = 0, X load $CL, A from a source 0 .. LVPWR with [expr {$TRF*1e12}] ps linear edges 0-100 %"
rep "working: X >= 0.95 VPWR 30 ns after A rises, X <= 0.05 VPWR 30 ns after A falls,"
rep "         both 50 % delays (A at LVPWR/2 -> X at VPWR/2) < [expr {$DMAX*1e9}] ns"
rep ""

# ---------------------------------------------------------------- bench 2 / 3 control text (tt)
proc bench2 {} {
    global B2_FIXED
    set s "option temp=25\n"
    # the lowest working LVPWR at tt 25 C, +25 mV, +50 mV, then the fixed points above
    foreach d {0 0.025 0.05} {
        append s "if \$lmin_25 gt 0\nlet tmp = \$lmin_25 + $d\nset lv = \"\$&tmp\"\n[pulse b2 1]end\n"
    }
    foreach v $B2_FIXED {
        append s "set lv = $v\nif (\$lmin_25 le 0) or (\$lv gt \$lmin_25 + 0.06)\n[pulse b2 1]end\n"
    }
    return $s
}
# OUT/OUTB (schematic names) are reported when the netlist has them
proc innerv {} {
    global inner
    set nodes {}
    foreach n {out outb} { if {[dict exists $inner $n]} { lappend nodes $n } }
    set nv [join [lmap n $nodes {format " \$&v_%s" $n}] ""]
    set nl [join [lmap n $nodes {format "meas tran v_%s find v(x1.%s) at=\$&tend\n" $n $n}] ""]
    return [list $nv $nl]
}
# hold: state st set at LVPWR = 1.8, then LVPWR and A ramp to 0 (50 ns .. 1.05 us),
# wait to 100 ms (gear, steps up to 1 ms): "H corner temp st x(1.1u) x(1m) x(10m) x(100m) xmin xmax ipw ilv ia [out outb]"
proc hold {corner temp st} {
    lassign [innerv] nv nl
    set av [expr {$st * 1.8}]
    set s "alter @VLV\[pwl\] = [pwl 0 1.8 50n 1.8 1.05u 0]\nalter @VLVD\[pwl\] = [pwl 0 1.8 50n 1.8 1.05u 0]\nalter @VA\[pwl\] = [pwl 0 $av 50n $av 1.05u 0]\n"
    append s "tran 1n 100m 0 1m\n[stress_lines h${temp}_$st]let tend = 100m\n"
    foreach {k t} {1u1 1.1u 1m 1m 10m 10m 100m 100m} { append s "meas tran x$k find v(x) at=$t\n" }
    append s "meas tran xmin min v(x) from=1.1u to=100m\nmeas tran xmax max v(x) from=1.1u to=100m\n"
    append s "let ipwv = -(i(vvpwr)+i(vvpb))\nmeas tran ipw find ipwv at=100m\n"
    append s "let ilvv = -i(vlv)\nlet iav = i(vsa)\nmeas tran ilv find ilvv at=100m\nmeas tran ia find iav at=100m\n$nl"
    append s "echo \"H $corner $temp $st \$&x1u1 \$&x1m \$&x10m \$&x100m \$&xmin \$&xmax \$&ipw \$&ilv \$&ia$nv\"\n"
    return $s
}
# power-up of VPWR (and VPB) from an all-zero start (uic) with LVPWR = 0, A = 0:
# "U corner temp ramp x(end) xmax ipw [out outb]"
proc powerup {corner temp ramp tstop tmax} {
    global VPWR
    lassign [innerv] nv nl
    set s "alter @VLV\[pwl\] = [pwl 0 0]\nalter @VLVD\[pwl\] = [pwl 0 0]\nalter @VA\[pwl\] = [pwl 0 0]\n"
    append s "alter @VVPWR\[pwl\] = [pwl 0 0 $ramp $VPWR]\nalter @VVPB\[pwl\] = [pwl 0 0 $ramp $VPWR]\n"
    append s "tran 1n $tstop 0 $tmax uic\n[stress_lines u${temp}_$ramp]let tend = $tstop\n"
    append s "meas tran xe find v(x) at=$tstop\nmeas tran xmax max v(x) from=0 to=$tstop\n"
    append s "let ipwv = -(i(vvpwr)+i(vvpb))\nmeas tran ipw find ipwv at=$tstop\n$nl"
    append s "echo \"U $corner $temp $ramp \$&xe \$&xmax \$&ipw$nv\"\n"
    append s "alter @VVPWR\[pwl\] = [pwl 0 $VPWR]\nalter @VVPB\[pwl\] = [pwl 0 $VPWR]\n"
    return $s
}
proc bench3 {temp} {
    set s "option temp=$temp\n"
    # leakage with LVPWR = 1.8 V, A = 0 and 1 (DC)
    foreach a {0 1} {
        append s "alter @VLV\[pwl\] = [pwl 0 1.8]\nalter @VLVD\[pwl\] = [pwl 0 1.8]\nalter @VA\[pwl\] = [pwl 0 [expr {$a*1.8}]]\nop\n"
        append s "let ipw = -(i(vvpwr)+i(vvpb))\nlet ilv = -i(vlv)\nlet ia = i(vsa)\nlet vx = v(x)\n"
        append s "echo \"L $temp $a \$&ipw \$&ilv \$&ia \$&vx\"\n"
    }
    append s [hold tt $temp 0] [hold tt $temp 1] [powerup tt $temp 1u 1m 10u] [powerup tt $temp 1m 5m 50u]
    return $s
}
# the same hold / power-up checks at the other corners and temperatures
proc holdall {corner} {
    global TEMPS
    set s ""
    foreach T $TEMPS {
        if {$corner eq "tt" && $T != -40} continue
        append s "option temp=$T\n" [hold $corner $T 0] [hold $corner $T 1] [powerup $corner $T 1u 1m 10u]
    }
    return $s
}

# ---------------------------------------------------------------- bench 1 sessions (tt: + 2, 3)
array set lmin {}
array set atmin {}
set sessions {}
set ttlog ""
set holdlog ""
foreach c $CORNERS {
    set body [head $c 25]
    append body ".control\n"
    foreach T $TEMPS { append body [lowest_scan $T] }
    if {$c eq "tt"} { append body [bench2] [bench3 25] [bench3 125] }
    append body [holdall $c]
    append body "echo END\n.endc\n.end\n"
    set deck [write_deck lsup_$c $body]
    lassign [run $deck [file join $work lsup_$c.log]] log dt
    lappend sessions "$c session (bench 1[expr {$c eq "tt" ? ", 2, 3" : ""}])" $dt
    take_stress $log "$c"
    foreach l [split $log \n] { if {[regexp {^M (\S+) (\S+)} $l -> T v]} { set lmin($c,$T) [expr {double($v)}] } }
    foreach p [plines $log] {
        lassign $p tag lv
        if {[string match b* $tag] && $tag ne "b2"} { set atmin($c,[string range $tag 1 end],[format %.3f $lv]) $p }
    }
    puts "bench 1 $c: lowest working LVPWR [join [lmap T $TEMPS {format "%s C: %s V" $T $lmin($c,$T)}] {, }]  ([format %.1f $dt] s)"
    if {$c eq "tt"} { set ttlog $log }
    append holdlog $log
}
proc lvtxt {v} {
    if {$v < 0} { return "none<=1.80" } elseif {$v == 0} { return "<=0.40" } else { return [format %.3f $v] }
}
rep "1. Lowest working LVPWR (V) at VPWR = $VPWR V: every 25 mV grid point from it up to 1.80 V works"
rep [format "   %-6s %10s %10s %10s" corner {*}[lmap T $TEMPS {format "%s C" $T}]]
set wv -2; set wc ""; set wT ""; set wd 0
foreach c $CORNERS {
    rep [format "   %-6s %10s %10s %10s" $c {*}[lmap T $TEMPS {lvtxt $lmin($c,$T)}]]
    foreach T $TEMPS {
        set v $lmin($c,$T)
        if {![lowest_ok $v]} { lappend nowork "$c/$T" ; set v 99 }
        set k $c,$T,[format %.3f $v]
        set d [expr {[info exists atmin($k)] ? max([lindex $atmin($k) 3], [lindex $atmin($k) 4]) : 0}]
        if {$v > $wv || ($v == $wv && $d > $wd)} { set wv $v; set wc $c; set wT $T; set wd $d }
    }
}
if {[llength $nowork]} { lappend fails "no working LVPWR up to 1.80 V at [llength $nowork] of 15 corner/temperature points ([join $nowork { }])" }
rep "   delays at the lowest working LVPWR (ns, rise / fall):"
foreach c $CORNERS {
    set row [format "   %-6s" $c]
    foreach T $TEMPS {
        set k $c,$T,[format %.3f $lmin($c,$T)]
        if {[info exists atmin($k)]} { append row [format " %9s" "[string trim [ns [lindex $atmin($k) 3]]]/[string trim [ns [lindex $atmin($k) 4]]]"] } else { append row [format " %9s" --] }
    }
    rep $row
}
if {$wv > 90} { rep "   worst case: $wc $wT C: no working LVPWR up to 1.80 V" } else {
    rep "   worst case: [lvtxt $wv] V at $wc $wT C (the MC corner below)" }
rep ""

# ---------------------------------------------------------------- bench 2 report
set swing_bad {}
rep "2. tt 25 C against LVPWR (energy per transition from the start of the input edge, 30 ns"
rep "   window, leakage included; A = energy drawn from the input source)"
rep [format "   %6s %4s %8s %8s %7s %7s %8s %8s %8s %8s %8s %8s" LVPWR ok Xmin Xmax "tdr ns" "tdf ns" "Er VPWR" "Er LVPW" "Er A" "Ef VPWR" "Ef LVPW" "Ef A"]
rep [format "   %6s %4s %8s %8s %7s %7s %8s %8s %8s %8s %8s %8s" V "" V V "" "" fJ fJ fJ fJ fJ fJ]
set nb2 0
foreach p [plines $ttlog] {
    lassign $p tag lv ok tdr tdf xh xl xmin xmax evr elr ear evf elf eaf
    if {$tag ne "b2"} continue
    incr nb2
    rep [format "   %6.3f %4s %8.4f %8.4f %7s %7s %s %s %s %s %s %s" $lv [expr {$ok ? "yes" : "NO"}] $xmin $xmax [ns $tdr] [ns $tdf] [fj $evr] [fj $elr] [fj $ear] [fj $evf] [fj $elf] [fj $eaf]]
    if {![swing_ok $xh $xl]} { lappend swing_bad [format "LVPWR %.3f: X %.3f V after rise, %.3f V after fall" $lv $xh $xl] }
}
if {$nb2 == 0} { lappend swing_bad "no bench 2 point ran" }
if {[llength $swing_bad]} {
    rep "   SWING CHECK FAILED (X must reach >= [expr {0.95*$VPWR}] V and <= [format %.3f [expr {0.05*$VPWR}]] V):"
    foreach b $swing_bad { rep "     $b" }
    set fails [linsert $fails 0 "swing check failed: [lindex $swing_bad end]"]
} else { rep "   swing check: pass (X within 5 % of both rails at every point)" }
rep ""
puts "bench 2: [expr {[llength $swing_bad] ? "swing FAIL" : "swing ok"}], $nb2 LVPWR points at tt 25 C"

# ---------------------------------------------------------------- bench 3 report
proc pA {v} { format %10.2f [expr {$v * 1e12}] }
array set hold {}; array set up {}
foreach l [split $holdlog \n] {
    if {[regexp {^H (.*)$} $l -> h]} { set hold([lindex $h 0],[lindex $h 1],[lindex $h 2]) $h }
    if {[regexp {^U (.*)$} $l -> h]} { set up([lindex $h 0],[lindex $h 1],[lindex $h 2]) $h }
}
rep "3. Leakage, tt (currents drawn from each source, pA; power in pW)"
rep [format "   %5s %-28s %10s %10s %10s %10s %8s" T state "I(VPWR)" "I(LVPWR)" "I(A)" "P total" "X (V)"]
foreach l [split $ttlog \n] {
    if {[regexp {^L (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $l -> T a ipw ilv ia vx]} {
        rep [format "   %5s %-28s %s %s %s %10.2f %8.4f" $T "LVPWR 1.8, A=$a (DC op)" [pA $ipw] [pA $ilv] [pA $ia] [expr {($ipw*$VPWR + $ilv*1.8 + $ia*1.8*$a)*1e12}] $vx]
    }
}
foreach T {25 125} {
    foreach st {0 1} {
        if {![info exists hold(tt,$T,$st)]} continue
        lassign $hold(tt,$T,$st) - - - x1 x1m x10m x100m xmin xmax ipw ilv ia
        rep [format "   %5s %-28s %s %s %s %10.2f %8.4f" $T "LVPWR 0, A=0, holding $st" [pA $ipw] [pA $ilv] [pA $ia] [expr {$ipw*$VPWR*1e12}] $x100m]
    }
}
rep "   (LVPWR = 0 rows: the state-hold transients below, currents at 100 ms)"
rep ""
rep "   State hold with LVPWR off: A set at LVPWR = 1.8 V, then LVPWR and A ramp to 0 V between"
rep "   50 ns and 1.05 us; gear, steps up to 1 ms, to 100 ms.  X (V) at:"
set innerhdr [expr {[dict exists $inner outb] ? "  OUT/OUTB" : ""}]
rep [format "   %-3s %5s %4s %8s %8s %8s %8s %8s %8s %11s  %-16s%s" "" T prev 1.1us 1ms 10ms 100ms "min" "max" "I(VPWR) pA" verdict $innerhdr]
set holdbad {}
foreach c $CORNERS {
    foreach T $TEMPS {
        foreach st {0 1} {
            if {![info exists hold($c,$T,$st)]} { lappend holdbad "$c $T C prev $st: not measured"; continue }
            set h $hold($c,$T,$st)
            lassign $h - - - x1 x1m x10m x100m xmin xmax ipw
            set vin [lrange $h 12 end]
            set v [hold_verdict $st $x100m $xmin $xmax]
            if {![hold_ok $st $x100m $xmin $xmax]} { lappend holdbad "$c $T C prev $st: $v" }
            rep [format "   %-3s %5s %4s %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f %11s  %-16s%s" $c $T $st $x1 $x1m $x10m $x100m $xmin $xmax [string trim [pA $ipw]] $v [expr {[llength $vin] ? "  [join [lmap x $vin {format %.3f $x}] /]" : ""}]]
        }
    }
}
rep "   (verdict: X within 5 % of the rail it had, over the whole hold; OUT/OUTB at 100 ms)"
rep ""
rep "   VPWR (and VPB) power-up from an all-zero start (uic), LVPWR = 0, A = 0:"
rep [format "   %-3s %5s %6s %10s %10s %12s%s" "" T ramp "X end (V)" "X max (V)" "I(VPWR) pA" $innerhdr]
set upx {}
foreach c $CORNERS {
    foreach T $TEMPS {
        foreach r {1u 1m} {
            if {![info exists up($c,$T,$r)]} continue
            set h $up($c,$T,$r)
            lassign $h - - - xe xmax ipw
            set vin [lrange $h 6 end]
            rep [format "   %-3s %5s %6s %10.4f %10.4f %12s%s" $c $T $r $xe $xmax [string trim [pA $ipw]] [expr {[llength $vin] ? "  [join [lmap x $vin {format %.3f $x}] /]" : ""}]]
            dict set upx [expr {$xe >= 0.95*$VPWR ? 1 : ($xe <= 0.05*$VPWR ? 0 : "undefined")}] 1
        }
    }
}
rep "   (end of run: 1 ms after a 1 us ramp, 5 ms after a 1 ms ramp)"
rep "   power-up state of X: [join [dict keys $upx] { / }]"
rep ""
if {[llength $holdbad]} { lappend fails "X does not hold within 5 % of its rail with LVPWR off: [join $holdbad {; }]" }
puts "bench 3: leakage at 25/125 C; hold with LVPWR off: [expr {[llength $holdbad] ? "NOT reliable: [join $holdbad {; }]" : "state held at every corner"}]; power-up X = [join [dict keys $upx] /]"

# ---------------------------------------------------------------- bench 4: mismatch MC
if {$wv > 0 && $wv < 90} {
    set mcs {}
    foreach d $MC_OFFS { lappend mcs [format %.3f [expr {$wv + $d}]] }
    if {$MC_EXTRA > 0 && $MC_EXTRA > [lindex $mcs end] + 1e-6} { lappend mcs $MC_EXTRA }
    set body [head ${wc}_mm $wT]
    append body ".control\nsetseed 1\nset k = 0\nwhile \$k lt $MC_N\nreset\n"
    foreach v $mcs { append body "set lv = $v\n[pulse mc]" }
    append body "destroy all\nlet kk = \$k + 1\nset k = \"\$&kk\"\nend\necho END\n.endc\n.end\n"
    set deck [write_deck lsup_mc $body]
    lassign [run $deck [file join $work lsup_mc.log]] log dt
    lappend sessions "mismatch MC ($MC_N samples x [llength $mcs] supplies)" $dt
    take_stress $log "mc ${wc}_mm $wT C"
    array set nf {}; array set nn {}; array set dmx {}; array set dsum {}; array set dnum {}
    foreach v $mcs { set nf($v) 0; set nn($v) 0; set dmx($v) 0; set dsum($v) 0.0; set dnum($v) 0 }
    foreach p [plines $log] {
        lassign $p tag lv ok tdr tdf xh xl
        if {$tag ne "mc"} continue
        set v [format %.3f $lv]
        if {![info exists nn($v)]} { set v $MC_EXTRA }
        incr nn($v)
        if {!$ok} { incr nf($v) } else {
            set d [expr {max($tdr, $tdf)}]
            if {$d > $dmx($v)} { set dmx($v) $d }
            set dsum($v) [expr {$dsum($v) + $d}]; incr dnum($v)
        }
    }
    rep "4. Mismatch Monte Carlo: ${wc}_mm (MC_MM_SWITCH=1: per-device AGAUSS Vth shift / sqrt(W L)),"
    rep "   $wT C, $MC_N samples (setseed 1; 'reset' re-expands the netlist and draws new"
    rep "   AGAUSS values in the same session), [format %.1f $dt] s for the session"
    rep [format "   %8s %8s %9s %9s %14s %14s" "LVPWR V" samples failing fraction "mean slow ns" "max slow ns"]
    foreach v $mcs {
        rep [format "   %8s %8d %9d %8.1f%% %14s %14s" $v $nn($v) $nf($v) [expr {$nn($v) ? 100.0*$nf($v)/$nn($v) : 0}] [expr {$dnum($v) ? [ns [expr {$dsum($v)/$dnum($v)}]] : "--"}] [ns $dmx($v)]]
    }
    rep "   (slow = the larger of the two delays of a working sample)"
    rep ""
    puts "bench 4: MC ${wc}_mm $wT C, $MC_N samples at [join $mcs {, }] V: failing [join [lmap v $mcs {format %d/%d $nf($v) $nn($v)}] {, }]  ([format %.1f $dt] s)"
} else {
    rep "4. Mismatch Monte Carlo: skipped (no working LVPWR at the worst corner)"
    rep ""
    puts "bench 4: skipped, nothing works at $wc $wT C"
}

# ---------------------------------------------------------------- bench 5: stress
rep "5. Thin-oxide stress: max over time of |V(ti)-V(tj)| in every transient of this run"
foreach p $pairs {
    set lab [lindex $p 0]
    rep [format "   %-22s %-28s %7s V" $lab "[lindex $p 1] - [lindex $p 2]" [expr {[info exists pairmax($lab)] ? [format %.4f $pairmax($lab)] : "--"}]]
}
rep "   worst per bench (V, device:terminals):"
foreach g [lsort -dictionary [array names grpmax]] {
    lassign $grpmax($g) v lab
    rep [format "     %-44s %7.4f  %s%s" $g $v $lab [expr {[stress_ok $v] ? "" : "  > $STRESS_MAX"}]]
}
rep [format "   worst: %.4f V, %s  (limit %.2f V)" $worst $worstat $STRESS_MAX]
if {![stress_ok $worst]} { lappend fails [format "thin-oxide stress %.4f V > %.2f V: %s" $worst $STRESS_MAX $worstat] }
rep ""
puts [format "bench 5: thin-oxide stress worst %.4f V (%s)" $worst $worstat]

rep "Run times:"
foreach {n d} $sessions { rep [format "   %-50s %7.1f s" $n $d] }
rep [format "   %-50s %7.1f s" total [expr {([clock milliseconds] - $t00)/1000.0}]]
rep ""
if {[llength $fails]} { rep "RESULT: FAIL"; foreach f $fails { rep "   $f" } } else { rep "RESULT: pass" }
set f [open $report w]; puts $f [join $out \n]; close $f
if {[llength $fails]} { puts "FAIL: [join $fails {; }] (report $report)"; exit 1 }
puts [format "PASS: lowest LVPWR %s V (%s %s C), MC %s at %s V, stress %.3f V, swing ok" [lvtxt $wv] $wc $wT \
    [expr {[info exists mcs] && [llength $mcs] > 1 ? [format %d/%d $nf([lindex $mcs 1]) $nn([lindex $mcs 1])] : "-"}] \
    [expr {[info exists mcs] && [llength $mcs] > 1 ? [lindex $mcs 1] : "-"}] $worst]
