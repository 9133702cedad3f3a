# Liberty characterisation of one thick cell at one corner, on its Magic-extracted
# netlist (parasitic capacitance), in one ngspice session that loads the models once.
# usage: tclsh char.tcl CELL CORNER PEX.spice WORKDIR OUT.lib
#   OUT.lib: the cell's Liberty group (merged into lib/ by scripts/liberty.tcl)
# Measures, for every timing arc, over SLEWS x LOADS: 50 % delay, 20-80 % output
# transition and internal energy; input pin capacitance; leakage per input state.
# dfrtp_1 (a sequential model): CLK->Q, RESET_B->Q, and setup/hold/recovery/removal
# by bisection.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root thickhop bench.tcl]
lassign $argv cell corner pex work out
file mkdir $work
set T [source [file join $root templates thick.tcl]]
set C [dict get [source [file join $root templates corners.tcl]] thick_lib $corner]
lassign $C proc temp vdd vlow
set top [dict get $T prefix]$cell
# TH_TOP: another subckt in PEX with the function of CELL's model (kitcompare runs
# these benches on the kit's cells); TH_CELLW: its width (nm)
if {[info exists ::env(TH_TOP)]} { set top $::env(TH_TOP) }
# a level shifter's inputs swing to its low supply (LVPWR), its outputs to VPWR
set sup [bench::supplies $cell]
set vin [expr {[llength $sup] ? $vlow : $vdd}]
set vhi [expr {$vin / 2.0}]
# table axes: input transition 20-80 % (ns), output load (pF)
set SLEWS {0.06 0.12 0.25 0.5 1.0 2.0 4.0}
set LOADS {0.0005 0.002 0.005 0.01 0.02 0.04 0.08}
# TH_ARC="slew load": re-simulate only the first arc at that one point (used by
# scripts/arccheck.tcl); prints "ARC <cell_rise> <cell_fall>" in ns and writes no Liberty
set arconly [info exists ::env(TH_ARC)]
if {$arconly} { lassign $::env(TH_ARC) s0 l0; set SLEWS [list $s0]; set LOADS [list $l0] }
# TH_AXES="{slews} {loads}": other table axes (kitcompare); the Liberty keeps the above
if {[info exists ::env(TH_AXES)]} { lassign $::env(TH_AXES) SLEWS LOADS }
# input capacitance is read at one table point: (0.5 ns, 10 fF), or the nearest the axes hold
set CPS [expr {min(3, [llength $SLEWS] - 1)}]; set CPL [expr {min(3, [llength $LOADS] - 1)}]
set vh [expr {$vdd / 2.0}]; set v20 [expr {0.2 * $vdd}]; set v80 [expr {0.8 * $vdd}]

lassign [bench::model_io $cell] ins outs seq
set clean [bench::clean_pex $pex [file join $work $top.pex.clean.spice]]
set ports [bench::ports $clean $top]
set deck [file join $work $cell.$corner.char.spice]
set log  [file join $work $cell.$corner.char.log]

proc vec {name vals} {
    # one spare element: a vector of length 1 is a scalar ngspice will not index
    set s "let $name = vector([expr {[llength $vals] + 1}])\n"
    set i 0
    foreach v $vals { append s "let ${name}\[$i\] = $v\n"; incr i }
    return $s
}
proc dc_pulse {v} { return "\[ $v $v 0 1n 1n 1 2 \]" }
proc dc_pwl {v} { return "\[ 0 $v 400n $v \]" }
proc num {log key} {
    if {![regexp -line "^$key\\s+(\\S+)" $log -> v]} { error "char: no result '$key'" }
    return $v
}
# cell width (nm) from the built layout's FIXED_BBOX
proc cell_w {cell} {
    global root top
    if {[info exists ::env(TH_CELLW)]} { return $::env(TH_CELLW) }
    set f [open [file join $root build thickhop $top.mag]]; set t [read $f]; close $f
    if {![regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $t -> x0 - x1 -]} { error "char: $top has no FIXED_BBOX" }
    return [expr {($x1 - $x0) * 5}]
}
proc pg_pins {} {
    global ports
    set s ""
    global sup
    foreach {p t} [concat {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {*}[lmap x $sup {list $x primary_power}]] {
        if {$p ni $ports} continue
        append s "    pg_pin ($p) {\n      pg_type : $t;\n      voltage_name : $p;\n    }\n"
    }
    return $s
}
# the supply ranges of the library's corners: low (LVPWR) and high (VPWR)
proc lowrange {} {
    global root
    set v [lmap {k c} [dict get [source [file join $root templates corners.tcl]] thick_lib] {lindex $c 3}]
    return [list [tcl::mathfunc::min {*}$v] [tcl::mathfunc::max {*}$v]]
}
proc highrange {} {
    global root
    set v [lmap {k c} [dict get [source [file join $root templates corners.tcl]] thick_lib] {lindex $c 2}]
    return [list [tcl::mathfunc::min {*}$v] [tcl::mathfunc::max {*}$v]]
}
# Deck lines: the charge (as a current from VPWR, coulomb) the supplies deliver from T0
# to T1 into the vector NAME: VPWR and VPB (the n-well tie), the supplies leakage
# counts, and a level shifter's low supply at its own voltage.  The energy is -NAME x vdd.
proc charge {ind name t0 t1} {
    global sup vin vdd
    set s "${ind}meas tran m_sa integ i(VVPWR) from=$t0 to=$t1\n${ind}meas tran m_sb integ i(VVPB) from=$t0 to=$t1\n${ind}let $name = m_sa + m_sb"
    foreach p $sup { append s "\n${ind}meas tran m_sc integ i(V$p) from=$t0 to=$t1\n${ind}let $name = $name + m_sc * $vin / $vdd" }
    return $s
}
# ... over the first edge's window (T0 .. t2) into m_q1 and the second's (t2 .. ts) into m_q2
proc supply_charge {ind {t0 0.5n}} {
    return "[charge $ind m_q1 $t0 {$&t2}]\n[charge $ind m_q2 {$&t2} {$&ts}]"
}
# a 1-D table over input transition (input-pin energy)
proc tbl1 {name vals {indent "        "}} {
    return "$indent$name (thickhop_ipower_7) {\n$indent  values (\"[fmt $vals]\");\n$indent}\n"
}
proc fmt {vals} { return [join [lmap v $vals {format %.5g $v}] ", "] }

set f [open $deck w]
puts $f "* characterisation of $top, corner $corner ($proc, $temp C, $vdd V)"
puts -nonewline $f [bench::deck_head $proc $temp $vdd [list $clean]]
# tolerances of the characterisation decks (TH_CHAROPT: others, for the accuracy test):
# truncation error held tight (trtol 1, reltol 3e-5) lets the step grow where nothing
# moves instead of a maximum step fixed by the fastest edge.  fa_1 tt, 3 slews x 2 loads
# (15 arcs) against a 5 ps step with ngspice's default tolerances: delays within 0.7 %,
# transitions 1.7 %, energies 2.1 fJ (3.2 % of max(|E|, 2 fJ)), 13 s; the default
# tolerances with a step of 1/8 of the output transition: 0.1 %, 1 %, 0.9 fJ, 63 s
set CHAROPT [expr {[info exists ::env(TH_CHAROPT)] ? $::env(TH_CHAROPT) : "trtol=1 reltol=3e-5"}]
if {$CHAROPT ne ""} { puts $f ".option $CHAROPT" }
puts $f "VVPWR VPWR 0 $vdd\nVVPB VPB 0 $vdd\nVVGND VGND 0 0\nVVNB VNB 0 0"
foreach p $sup { puts $f "V$p $p 0 $vin" }
foreach p $ins { puts $f [expr {$seq ? "V$p $p 0 PWL(0 0 1n 0)" : "V$p $p 0 PULSE(0 0 0 1n 1n 1 2)"}] }
foreach o $outs { puts $f "C$o $o 0 5f" }
puts $f "X1 $ports $top"
puts $f ".control"
# loop variables live in the const plot: a vector first made after a tran would
# belong to that tran's plot and vanish at the next one
puts $f [join [lmap v {si li tr t1 t2 cl k_lo k_hi k_x it te te2 a1 a2 a3 a4 pw ts tz tm tm0 ok} {format "let %s = 0" $v}] \n]
puts -nonewline $f [vec slews [lmap s $SLEWS {expr {$s * 1e-9}}]]
puts -nonewline $f [vec loads [lmap l $LOADS {expr {$l * 1e-12}}]]

# energy window (tests/audit/CONVENTIONS.md): each edge's window ends W after its input
# ramp ends, W = WE0 + WEK x load (+ WELS for a level shifter); the output must then sit
# within 2 % of its rail, else the cell breaks the convention and no Liberty is written.
# TMIN: the smallest maximum time step
set WE0 5e-9
set WEK 250e-9
set WELS 35e-9
set TMIN 5e-12
# the maximum step is the previous point's faster output transition / TMDIV
# (TH_TMDIV: another divisor, for the accuracy test against a fine reference)
set TMDIV [expr {[info exists ::env(TH_TMDIV)] ? $::env(TH_TMDIV) : 8}]
# ... unless TARC > 0: then every arc point's maximum step is TARC (TH_TARC: another)
set TARC [expr {[info exists ::env(TH_TARC)] ? $::env(TH_TARC) : 0.5e-9}]
# the load every output carries while it is not the output of the table
set CHOLD 5e-15
# input edges that switch no output come QPW apart (start to start)
set QPW 15e-9
# ... simulated with this maximum step (TH_QTM: another, for the accuracy test)
set QTM [expr {[info exists ::env(TH_QTM)] ? $::env(TH_QTM) : 100e-12}]
if {!$seq} {
    set arcs [expr {[llength $ins] ? [bench::arcs $cell $work] : {}}]
    set ai 0
    foreach a $arcs {
        lassign $a in o sense side
        foreach {p v} $side { puts $f "alter @V$p\[pulse\] = [dc_pulse [expr {$v * $vin}]]" }
        # every other output holds its 5 fF whatever the previous arc left on it
        foreach o2 $outs { puts $f "alter C$o2 $CHOLD" }
        set oe1 [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
        set oe2 [expr {$sense eq "positive_unate" ? "fall" : "rise"}]
        # The input rises at 1 ns from the DC point and falls W after its ramp ended; the
        # first edge's window runs from 0.5 ns to the start of the fall (t2), the second's
        # to W after the fall's ramp (ts).  The maximum step is TARC, or (TARC 0) 1/TMDIV
        # of the previous point's faster output transition, TMIN at least.
        set f1 [expr {$oe1 eq "rise" ? $vdd : 0}]; set f2 [expr {$vdd - $f1}]
        set wls [expr {[llength $sup] ? $WELS : 0}]
        # (a row's first point starts from the step of the row before's first point)
        puts $f "let tm0 = [expr {$TARC > 0 ? $TARC : $TMIN}]\nlet si = 0\nwhile si < [llength $SLEWS]\n let tr = slews\[si\] / 0.6\n let tm = tm0"
        puts $f " let li = 0\n while li < [llength $LOADS]\n  let cl = loads\[li\]\n  alter C$o \$&cl"
        puts $f "  let pw = $WE0 + $WEK * cl * 1e12 + $wls"
        puts $f "  let t2 = 1n + tr + pw\n  let ts = t2 + tr + pw\n  let tz = ts + 0.1n"
        puts $f "  alter @V$in\[pulse\] = \[ 0 $vin 1n \$&tr \$&tr \$&pw 400n \]"
        # (run a little past ts: a measure at ts must fall inside the run)
        puts $f "  tran 5p \$&tz 0 \$&tm"
        # every output's voltage at the end of each window: the switching one must have
        # settled; a rising one's charge (C x v) is not internal energy
        set k 0; set vends ""
        foreach o2 $outs {
            puts $f "  meas tran m_v1_$k find v($o2) at=\$&t2\n  meas tran m_v2_$k find v($o2) at=\$&ts"
            append vends " \$&m_v1_$k \$&m_v2_$k"
            if {$o2 eq $o} { set ko $k }
            incr k
        }
        puts $f "  if abs(m_v1_$ko - $f1) > [expr {0.02 * $vdd}] | abs(m_v2_$ko - $f2) > [expr {0.02 * $vdd}]\n   echo \"UNSETTLED $ai \$&si \$&li \$&m_v1_$ko \$&m_v2_$ko\"\n   quit\n  end"
        puts $f "  meas tran m_d1 trig v($in) val=$vhi rise=1 targ v($o) val=$vh $oe1=1"
        puts $f "  meas tran m_d2 trig v($in) val=$vhi fall=1 targ v($o) val=$vh $oe2=1"
        puts $f "  meas tran m_tr1 trig v($o) val=[expr {$oe1 eq "rise" ? $v20 : $v80}] $oe1=1 targ v($o) val=[expr {$oe1 eq "rise" ? $v80 : $v20}] $oe1=1"
        puts $f "  meas tran m_tr2 trig v($o) val=[expr {$oe2 eq "rise" ? $v20 : $v80}] $oe2=1 targ v($o) val=[expr {$oe2 eq "rise" ? $v80 : $v20}] $oe2=1"
        puts $f [supply_charge "  "]
        puts $f "  meas tran m_c1 integ i(V$in) from=0.5n to=\$&t2"
        puts $f "  meas tran m_c2 integ i(V$in) from=\$&t2 to=\$&ts"
        puts $f "  echo \"R $ai \$&si \$&li \$&m_d1 \$&m_d2 \$&m_tr1 \$&m_tr2 \$&m_q1 \$&m_q2 \$&m_c1 \$&m_c2$vends\""
        if {$TARC > 0} {
            puts $f "  let tm = $TARC\n  let tm0 = $TARC"
        } else {
            puts $f "  let tm = m_tr1 / $TMDIV\n  if m_tr2 < m_tr1\n   let tm = m_tr2 / $TMDIV\n  end\n  if tm < $TMIN\n   let tm = $TMIN\n  end\n  if li < 0.5\n   let tm0 = tm\n  end"
        }
        # (each run's plot is dropped once read: ngspice keeps every plot, and a deck of
        # hundreds of runs slowed down: fa_1 tt 550 s, 149 s with this at the same steps)
        puts $f "  destroy all\n  let li = li + 1\n end\n let si = si + 1\nend"
        # leave the input low for the next arc
        puts $f "alter @V$in\[pulse\] = [dc_pulse 0]"
        incr ai
        if {$arconly} break
    }
    # input-pin energy: an edge of an input in a side state where it switches no output
    # (one 1-D table over input transition per state); every output holds 5 fF
    set quiet {}
    set qi 0
    foreach in [expr {$arconly ? {} : $ins}] {
        foreach side [bench::quiet_states $cell $in $work] {
            lappend quiet [list $in $side]
            foreach {p v} $side { puts $f "alter @V$p\[pulse\] = [dc_pulse [expr {$v * $vin}]]" }
            foreach o2 $outs { puts $f "alter C$o2 $CHOLD" }
            # the input falls at 1 ns (it starts high), rises 15 ns later and falls again
            # 15 ns after that: each measured edge follows the opposite one by QPW
            puts $f "let si = 0\nwhile si < [llength $SLEWS]\n let tr = slews\[si\] / 0.6\n let pw = $QPW - tr"
            puts $f " let t1 = [expr {1e-9 + $QPW - 0.5e-9}]\n let t2 = [expr {1e-9 + 2 * $QPW - 0.5e-9}]\n let ts = [expr {1e-9 + 3 * $QPW - 0.5e-9}]"
            # a fixed step QTM: internal nodes switch much faster than a slow input
            # (tr / 8 at 0.5 ns read mux2_1 S 10.9 fJ for 8.7 fJ, with ngspice's default
            # tolerances); with CHAROPT's, against a 2.5 ps step without them: mux2_1 tt
            # within 0.64 fJ (3 % of the smallest), the cell's run 12 s instead of 57 s
            puts $f " let tm = $QTM"
            puts $f " alter @V$in\[pulse\] = \[ $vin 0 1n \$&tr \$&tr \$&pw [expr {2 * $QPW}] \]"
            puts $f " tran 5p \$&ts 0 \$&tm"
            puts $f [supply_charge " " "\$&t1"]
            puts $f " echo \"Q $qi \$&si \$&m_q1 \$&m_q2\"\n destroy all\n let si = si + 1\nend"
            puts $f "alter @V$in\[pulse\] = [dc_pulse 0]"
            incr qi
        }
    }
    # leakage per input state
    set n [llength $ins]
    for {set v 0} {$v < (1 << $n)} {incr v} {
        foreach p $ins b [bench::bits $v $n] { puts $f "alter @V$p\[pulse\] = [dc_pulse [expr {$b * $vin}]]" }
        # leakage as a current from VPWR (power / vdd): a low supply's share scaled by vin / vdd
        puts $f "op\nlet m_il = -(i(VVPWR) + i(VVPB)[join [lmap p $sup {format " + i(V%s) * %s / %s" $p $vin $vdd}] {}])\necho \"L $v \$&m_il\"\ndestroy all"
    }
} else {
    source [file join $root scripts char_seq.tcl]
}
puts $f "quit\n.endc\n.end"
close $f

set t0 [clock milliseconds]
set lg [bench::spice $deck $log]
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
if {$arconly} {
    if {![regexp -line {^R 0 0 0 (\S+) (\S+)} $lg -> d1 d2] || ![string is double -strict $d1] || ![string is double -strict $d2]} {
        error "char: $cell: arc re-simulation failed (see $log)"
    }
    # R gives the delays after the input's rising and falling edge
    if {$seq || [lindex $arcs 0 2] eq "positive_unate"} { puts "ARC [expr {$d1 * 1e9}] [expr {$d2 * 1e9}]" } else { puts "ARC [expr {$d2 * 1e9}] [expr {$d1 * 1e9}]" }
    exit 0
}

# ---------------------------------------------------------------- Liberty group
proc tbl {name vals {tmpl thickhop_delay_7x7} {indent "        "}} {
    global SLEWS LOADS
    set rows {}
    for {set s 0} {$s < [llength $SLEWS]} {incr s} {
        lappend rows "\"[fmt [lrange $vals [expr {$s * [llength $LOADS]}] [expr {($s + 1) * [llength $LOADS] - 1}]]]\""
    }
    return "$indent$name ($tmpl) {\n$indent  values ([join $rows ", \\\n$indent          "]);\n$indent}\n"
}

set L ""
if {!$seq} {
    if {[regexp -line {^UNSETTLED (\d+) (\d+) (\d+) (\S+) (\S+)} $lg -> ai si li v1 v2]} {
        error "char: $cell $corner: arc $ai ([lrange [lindex $arcs $ai] 0 1]) at slew [lindex $SLEWS $si] ns, load [lindex $LOADS $li] pF: the output is not within 2 % of its rail at the end of the energy window (at [format %.3f $v1] V and [format %.3f $v2] V): the window of tests/audit/CONVENTIONS.md is too short for this cell"
    }
    # parse the arc results
    array set res {}
    foreach {- ai si li rest} [regexp -all -line -inline {^R (\d+) (\d+) (\d+) (.*)$} $lg] {
        set vals [regexp -all -inline {\S+} $rest]
        if {[llength $vals] != 8 + 2 * [llength $outs]} { error "char: $cell $corner: arc $ai point $si,$li: a measurement failed: $rest" }
        set res($ai,$si,$li) $vals
    }
    set ns [llength $SLEWS]; set nl [llength $LOADS]
    if {[array size res] != [llength $arcs] * $ns * $nl} {
        error "char: $cell $corner: [array size res] of [expr {[llength $arcs] * $ns * $nl}] table points measured (see $log)"
    }
    # input capacitance: the charge into the pin over its rising (falling) edge / its
    # swing at the table point (CPS, CPL), the largest over the pin's arcs
    set crise {}; set cfall {}
    set ai 0
    foreach a $arcs {
        lassign $res($ai,$CPS,$CPL) - - - - - - c1 c2
        set p [lindex $a 0]
        if {![dict exists $crise $p]} { dict set crise $p 0.0; dict set cfall $p 0.0 }
        dict set crise $p [expr {max([dict get $crise $p], abs($c1) / $vin * 1e12)}]
        dict set cfall $p [expr {max([dict get $cfall $p], abs($c2) / $vin * 1e12)}]
        incr ai
    }
    # input-pin energies of edges that switch no output (pJ), per quiet state
    set qres {}
    foreach {- qi si q1 q2} [regexp -all -line -inline {^Q (\d+) (\d+) (\S+) (\S+)$} $lg] {
        dict set qres $qi,$si [list [expr {-$q1 * $vdd * 1e12}] [expr {-$q2 * $vdd * 1e12}]]
    }
    if {[dict size $qres] != [llength $quiet] * $ns} { error "char: $cell $corner: [dict size $qres] of [expr {[llength $quiet] * $ns}] input-pin energy points measured (see $log)" }
    # leakage per state
    set n [llength $ins]
    set leak {}
    for {set v 0} {$v < (1 << $n)} {incr v} { lappend leak [bench::leak_pw [num $lg "L $v"] $vdd] }  ;# pW
    append L "  cell ($top) {\n"
    append L "    area : [format %.4f [expr {[cell_w $cell] * [dict get $T row_h] / 1e6}]];\n"
    if {[llength $sup]} {
        # a level shifter, low (input) to high (output) supply
        append L "    is_level_shifter : true;\n    level_shifter_type : LH;\n"
        append L "    input_voltage_range ([join [lmap v [lowrange] {format %.2f $v}] {, }]);\n"
        append L "    output_voltage_range ([join [lmap v [highrange] {format %.2f $v}] {, }]);\n"
    }
    append L "    cell_leakage_power : [format %.5g [expr {[tcl::mathop::+ {*}$leak] / [llength $leak]}]];\n"
    for {set v 0} {$v < (1 << $n) && $n > 0} {incr v} {
        set when [join [lmap p $ins b [bench::bits $v $n] {expr {$b ? $p : "!$p"}}] &]
        append L "    leakage_power () {\n      when : \"$when\";\n      value : [format %.5g [lindex $leak $v]];\n    }\n"
    }
    append L [pg_pins]
    foreach p $ins {
        set cr [dict get $crise $p]; set cf [dict get $cfall $p]
        append L "    pin ($p) {\n      direction : input;\n      related_power_pin : [expr {[llength $sup] ? [lindex $sup 0] : "VPWR"}];\n      related_ground_pin : VGND;\n"
        if {[llength $sup]} { append L "      level_shifter_data_pin : true;\n" }
        append L "      capacitance : [format %.5f [expr {($cr + $cf) / 2}]];\n      rise_capacitance : [format %.5f $cr];\n      fall_capacitance : [format %.5f $cf];\n"
        set qi 0
        foreach q $quiet {
            lassign $q qin side
            if {$qin eq $p} {
                set when [join [lmap {pp v} $side {expr {$v ? $pp : "!$pp"}}] &]
                set rp {}; set fp {}
                for {set si 0} {$si < $ns} {incr si} { lassign [dict get $qres $qi,$si] e1 e2; lappend rp $e1; lappend fp $e2 }
                append L "      internal_power () {\n        when : \"$when\";\n" [tbl1 rise_power $rp] [tbl1 fall_power $fp] "      }\n"
            }
            incr qi
        }
        append L "    }\n"
    }
    foreach o $outs {
        append L "    pin ($o) {\n      direction : output;\n      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n"
        append L "      function : \"[bench::function $cell $o $work]\";\n      max_capacitance : [lindex $LOADS end];\n"
        set ai 0
        foreach a $arcs {
            lassign $a in oo sense side nsense moves
            if {$oo ne $o} { incr ai; continue }
            set when [join [lmap {p v} $side {expr {$v ? $p : "!$p"}}] &]
            set d1 {}; set d2 {}; set t1 {}; set t2 {}; set e1 {}; set e2 {}
            for {set s 0} {$s < $ns} {incr s} {
                for {set l 0} {$l < $nl} {incr l} {
                    lassign $res($ai,$s,$l) a1 a2 b1 b2 q1 q2
                    set vend [lrange $res($ai,$s,$l) 8 end]
                    set cl [expr {[lindex $LOADS $l] * 1e-12}]
                    lappend d1 [expr {$a1 * 1e9}]; lappend d2 [expr {$a2 * 1e9}]
                    lappend t1 [expr {$b1 * 1e9}]; lappend t2 [expr {$b2 * 1e9}]
                    # internal energy (pJ): supply energy less what charges the load
                    # (every output that rises with the edge: its own load, 5 fF on the
                    # others; C x VPWR x its voltage at the window's end)
                    set eq1 [expr {-$q1 * $vdd}]; set eq2 [expr {-$q2 * $vdd}]
                    dict for {o2 mv} $moves {
                        set c2 [expr {$o2 eq $o ? $cl : $CHOLD}]
                        set k2 [lsearch -exact $outs $o2]
                        lassign [lrange $vend [expr {2 * $k2}] [expr {2 * $k2 + 1}]] ve1 ve2
                        lassign $mv lo hi
                        if {!$lo && $hi} { set eq1 [expr {$eq1 - $c2 * $vdd * $ve1}] }
                        if {$lo && !$hi} { set eq2 [expr {$eq2 - $c2 * $vdd * $ve2}] }
                    }
                    lappend e1 [expr {$eq1 * 1e12}]; lappend e2 [expr {$eq2 * 1e12}]
                }
            }
            # out1 = output edge caused by the input's rising edge
            if {$sense eq "positive_unate"} {
                set cr $d1; set cf $d2; set rt $t1; set ft $t2; set rp $e1; set fp $e2
            } else {
                set cr $d2; set cf $d1; set rt $t2; set ft $t1; set rp $e2; set fp $e1
            }
            append L "      timing () {\n        related_pin : \"$in\";\n        timing_sense : $sense;\n"
            if {$nsense > 1 && $when ne ""} { append L "        when : \"$when\";\n        sdf_cond : \"$when\";\n" }
            append L [tbl cell_rise $cr] [tbl rise_transition $rt] [tbl cell_fall $cf] [tbl fall_transition $ft]
            append L "      }\n"
            append L "      internal_power () {\n        related_pin : \"$in\";\n"
            if {$nsense > 1 && $when ne ""} { append L "        when : \"$when\";\n" }
            append L [tbl rise_power $rp thickhop_power_7x7] [tbl fall_power $fp thickhop_power_7x7] "      }\n"
            incr ai
        }
        append L "    }\n"
    }
    append L "  }\n"
} else {
    set L [seq_liberty $lg]
}
set f [open $out.tmp w]; puts -nonewline $f $L; close $f
file rename -force $out.tmp $out
puts "char $cell $corner: [llength [regexp -all -line -inline {^R } $lg]] points, ngspice [format %.1f $secs] s"
