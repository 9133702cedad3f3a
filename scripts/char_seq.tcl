# Sequential part of char.tcl (sourced by it): benches for a rising-edge flop with
# an active-low asynchronous reset (pins D CLK RESET_B -> Q), and its Liberty group.
# Writes into the open deck $f; uses SLEWS LOADS vdd vh v20 v80 from char.tcl.
lassign $ins pD pCK pR
set pQ [lindex $outs 0]
if {[llength $ins] != 3 || [llength $outs] != 1} { error "char: $cell: sequential benches need D CLK RESET_B -> Q" }
set TS 0.25e-9    ;# slew of the pins a constraint is not measured against (20-80 %)
set CLD 0.005e-12 ;# load during constraint and leakage benches
# maximum time step of the table benches: 1/8 of the previous point's output
# transition (loads grow along a row; a row's first point: the row before's first
# point's), never below TSEQ
set TSEQ 10e-12
proc seq_step {trs} {
    global TSEQ TARC
    # char.tcl's TARC > 0: a fixed maximum step (the decks' tolerances hold the error)
    if {$TARC > 0} { return "  let tm = $TARC\n  let tm0 = $TARC" }
    set s "  let tm = [lindex $trs 0] / 8\n"
    foreach t [lrange $trs 1 end] { append s "  if $t / 8 < tm\n   let tm = $t / 8\n  end\n" }
    # the next row's first point starts from this row's first point's step
    return "$s  if tm < $TSEQ\n   let tm = $TSEQ\n  end\n  if li < 0.5\n   let tm0 = tm\n  end"
}

# ---- CLK -> Q: capture 1 at the edge at 20 ns, 0 at the edge at 80 ns
# reset first (0-5 ns): a DC start leaves the flop in either state.  Energy of each
# Q event from 0.5 ns before its CLK edge to 40 ns / 100 ns, before anything else
# moves (the CLK fall at 40 ns and the D fall at 52 ns belong to the pins' own energy)
puts $f "alter @V$pR\[pwl\] = \[ 0 0 5n 0 5.2n $vdd 400n $vdd \]"
puts $f "alter @V$pD\[pwl\] = \[ 0 0 2n 0 2.1n $vdd 52n $vdd 52.1n 0 200n 0 \]"
puts $f "let tm0 = [expr {$TARC > 0 ? $TARC : $TSEQ}]\nlet si = 0\nwhile si < [llength $SLEWS]\n let tr = slews\[si\] / 0.6\n let tm = tm0"
puts $f " let a1 = 20n + tr\n let a2 = 40n + tr\n let a3 = 80n + tr\n let a4 = 100n + tr"
puts $f " alter @V$pCK\[pwl\] = \[ 0 0 20n 0 \$&a1 $vdd 40n $vdd \$&a2 0 80n 0 \$&a3 $vdd 100n $vdd \$&a4 0 200n 0 \]"
puts $f " let li = 0\n while li < [llength $LOADS]\n  let cl = loads\[li\]\n  alter C$pQ \$&cl"
puts $f "  tran 5p 100n 0 \$&tm"
puts $f "  meas tran m_d1 trig v($pCK) val=$vh rise=1 targ v($pQ) val=$vh rise=1"
puts $f "  meas tran m_d2 trig v($pCK) val=$vh rise=2 targ v($pQ) val=$vh fall=1"
puts $f "  meas tran m_tr1 trig v($pQ) val=$v20 rise=1 targ v($pQ) val=$v80 rise=1"
puts $f "  meas tran m_tr2 trig v($pQ) val=$v80 fall=1 targ v($pQ) val=$v20 fall=1"
puts $f [charge "  " m_q1 19.5n 40n]
puts $f [charge "  " m_q2 79.5n 100n]
puts $f "  echo \"R 0 \$&si \$&li \$&m_d1 \$&m_d2 \$&m_tr1 \$&m_tr2 \$&m_q1 \$&m_q2\""
puts $f [seq_step {m_tr1 m_tr2}]
puts $f "  destroy all\n  let li = li + 1\n end\n let si = si + 1\nend"

if {$arconly} return
# ---- the pins' own energy: edges of D, CLK and RESET_B that leave Q unchanged, one
# every 15 ns, every ramp at the row's slew, Q loaded with CLD.  PEVENTS: time (ns),
# pin, new value, and the state the edge happens in ("" for an edge that only sets up
# the next one).  Every measured edge comes 15 ns after the same pin's opposite edge in
# the same state: that edge decides what an internal node that floats afterwards holds
# (tests/audit/CONVENTIONS.md).  Energy and the pin's charge from 0.5 ns before the
# edge to 14.5 ns after it.
set PEVENTS {
    5   R 1 {}          20  R 0 {!CLK&!Q}   35  R 1 {!CLK&!Q}
    50  D 1 {}          65  D 0 {!CLK&!Q}   80  D 1 {!CLK&!Q}   95  D 0 {}
    110 C 1 {}          125 C 0 {!D&!Q}     140 C 1 {!D&!Q}
    155 D 1 {}          170 D 0 {CLK&!Q}    185 D 1 {CLK&!Q}    200 D 0 {}
    215 R 0 {}          230 R 1 {CLK&!Q}    245 R 0 {CLK&!Q}    260 R 1 {}
    275 C 0 {}          290 D 1 {}          305 C 1 {}
    320 C 0 {}          335 C 1 {D&Q}       350 C 0 {D&Q}
    365 D 0 {}          380 D 1 {!CLK&Q}    395 D 0 {!CLK&Q}    410 D 1 {}
    425 C 1 {}          440 D 0 {}          455 D 1 {CLK&Q}     470 D 0 {CLK&Q}
}
set PEND 485
# (the input-pin energy step: char.tcl's QTM, as for a combinational cell's)
set TPIN $QTM
array set pname [list D $pD C $pCK R $pR]
# one PWL per pin: 0 until its first edge, then ramps of tr at each of its events
puts $f "alter C$pQ $CLD"
# a fixed step for every slew: internal nodes switch fast whatever the input's ramp
# (tr / 8 read some events 9 % off at 0.5 ns; with ngspice's default tolerances 20 ps
# was within 0.2 % of 2 ps; with CHAROPT's, TPIN 100 ps: dfrtp_1 tt within 0.2 fJ of it)
puts $f "let si = 0\nwhile si < [llength $SLEWS]\n let tr = slews\[si\] / 0.6\n let tm = $TPIN"
set k 0
foreach {t p v st} $PEVENTS { puts $f " let pe$k = ${t}n + tr"; incr k }
foreach p {D C R} {
    set pwl "0 0"; set cur 0; set k 0
    foreach {t pp v st} $PEVENTS {
        if {$pp eq $p} { append pwl " ${t}n [expr {$cur * $vdd}] \$&pe$k [expr {$v * $vdd}]"; set cur $v }
        incr k
    }
    puts $f " alter @V$pname($p)\[pwl\] = \[ $pwl [expr {$PEND + 100}]n [expr {$cur * $vdd}] \]"
}
puts $f " tran 5p ${PEND}n 0 \$&tm"
set k 0
foreach {t p v st} $PEVENTS {
    if {$st ne ""} {
        puts $f [charge " " m_pq [expr {$t - 0.5}]n [expr {$t + 14.5}]n]
        puts $f " meas tran m_pc integ i(V$pname($p)) from=[expr {$t - 0.5}]n to=[expr {$t + 14.5}]n"
        puts $f " echo \"P \$&si $k \$&m_pq \$&m_pc\""
    }
    incr k
}
puts $f " meas tran m_qv find v($pQ) at=${PEND}n\n echo \"PQ \$&si \$&m_qv\""
puts $f " destroy all\n let si = si + 1\nend"

# ---- RESET_B -> Q (clear): capture 1 at 20 ns, D back to 0 at 35 ns, reset falls at
# 50 ns (the state tests/audit/CONVENTIONS.md names: CLK = 0, D = 0, Q = 1)
set trs [expr {$TS / 0.6}]
puts $f "alter @V$pD\[pwl\] = \[ 0 $vdd 35n $vdd 35.1n 0 200n 0 \]"
puts $f "alter @V$pCK\[pwl\] = \[ 0 0 20n 0 [expr {20e-9 + $trs}] $vdd 30n $vdd [expr {30e-9 + $trs}] 0 200n 0 \]"
puts $f "let tm0 = [expr {$TARC > 0 ? $TARC : $TSEQ}]\nlet si = 0\nwhile si < [llength $SLEWS]\n let tr = slews\[si\] / 0.6\n let tm = tm0\n let a1 = 50n + tr"
puts $f " alter @V$pR\[pwl\] = \[ 0 $vdd 50n $vdd \$&a1 0 200n 0 \]"
puts $f " let li = 0\n while li < [llength $LOADS]\n  let cl = loads\[li\]\n  alter C$pQ \$&cl"
puts $f "  tran 5p 78n 0 \$&tm"
puts $f "  meas tran m_d1 trig v($pR) val=$vh fall=1 targ v($pQ) val=$vh fall=1"
puts $f "  meas tran m_tr1 trig v($pQ) val=$v80 fall=1 targ v($pQ) val=$v20 fall=1"
puts $f [charge "  " m_q1 45n 78n]
puts $f "  echo \"S \$&si \$&li \$&m_d1 \$&m_tr1 \$&m_q1\""
puts $f [seq_step {m_tr1}]
puts $f "  destroy all\n  let li = li + 1\n end\n let si = si + 1\nend"

# ---- constraints by bisection: pre-edge at 20 ns sets Q0, main edge at 60 ns,
# Q read at 78 ns.  Each test: which source moves, and the pass condition.
puts $f "alter C$pQ $CLD"
puts $f "alter @V$pCK\[pwl\] = \[ 0 0 20n 0 [expr {20e-9 + $trs}] $vdd 40n $vdd [expr {40e-9 + $trs}] 0 [expr {60e-9 - $trs / 2}] 0 [expr {60e-9 + $trs / 2}] $vdd 200n $vdd \]"
set T0 60e-9
# the constraint benches' maximum step (TH_TCON: another, for the accuracy test): with
# char.tcl's CHAROPT, 200 ps gave dfrtp_1 tt the 50 ps step's constraints within one
# bisection step (4.4 ps), the cell's run 53 s instead of 183 s
set TCON [expr {[info exists ::env(TH_TCON)] ? $::env(TH_TCON) : 200e-12}]
set tests {
    setup_rise  {q0 0 sig D dir before v0 0 v1 1 pass 1}
    setup_fall  {q0 1 sig D dir before v0 1 v1 0 pass 0}
    hold_rise   {q0 1 sig D dir after  v0 0 v1 1 pass 0}
    hold_fall   {q0 0 sig D dir after  v0 1 v1 0 pass 1}
    recovery    {q0 0 sig R dir before v0 0 v1 1 pass 1}
    removal     {q0 0 sig R dir after  v0 0 v1 1 pass 0}
}
foreach {name t} $tests {
    dict with t {}
    set pass [dict get $t pass]
    puts $f "let k_lo = -3n\nlet k_hi = 6n\nlet it = 0\nwhile it < 11"
    puts $f " let k_x = (k_lo + k_hi) / 2"
    # the moving edge crosses 50 % at T0 -+ x
    puts $f " let te = [expr {$T0}] [expr {$dir eq "before" ? "-" : "+"}] k_x - [expr {$trs / 2}]\n let te2 = te + $trs"
    if {[dict get $t sig] eq "D"} {
        # D: Q0 for the pre-edge, then v0, switching to v1 at te
        puts $f " alter @V$pR\[pwl\] = [dc_pwl $vdd]"
        puts $f " alter @V$pD\[pwl\] = \[ 0 [expr {$q0 * $vdd}] 30n [expr {$q0 * $vdd}] 30.2n [expr {$v0 * $vdd}] \$&te [expr {$v0 * $vdd}] \$&te2 [expr {$v1 * $vdd}] 100n [expr {$v1 * $vdd}] \]"
    } else {
        # RESET_B: asserted from 30 ns (Q = 0), released at te; D = 1
        puts $f " alter @V$pD\[pwl\] = \[ 0 $vdd 100n $vdd \]"
        puts $f " alter @V$pR\[pwl\] = \[ 0 $vdd 30n $vdd 30.2n 0 \$&te 0 \$&te2 $vdd 100n $vdd \]"
    }
    puts $f " tran 5p 78n 0 $TCON"
    puts $f " meas tran m_qf find v($pQ) at=78n"
    set ok [expr {$pass ? "m_qf > $vh" : "m_qf < $vh"}]
    puts $f " if $ok\n  let k_hi = k_x\n else\n  let k_lo = k_x\n end\n destroy all\n let it = it + 1\nend"
    puts $f "echo \"K $name \$&k_hi\""
}

# ---- leakage per state (bench::seq_leak: Q set, current read 1 ms after the last edge)
set states [bench::seq_states]
puts -nonewline $f [bench::seq_leak $pD $pCK $pR $pQ $vdd ""]

proc seq_liberty {lg} {
    global cell top T vdd vh SLEWS LOADS states pD pCK pR pQ CPS PEVENTS
    set ns [llength $SLEWS]; set nl [llength $LOADS]
    foreach {- si li rest} [regexp -all -line -inline {^R 0 (\d+) (\d+) (.*)$} $lg] { set R($si,$li) [regexp -all -inline {\S+} $rest] }
    foreach {- si li rest} [regexp -all -line -inline {^S (\d+) (\d+) (.*)$} $lg] { set S($si,$li) [regexp -all -inline {\S+} $rest] }
    foreach {- si k rest} [regexp -all -line -inline {^P (\d+) (\d+) (.*)$} $lg] { set P($si,$k) [regexp -all -inline {\S+} $rest] }
    if {[array size R] != $ns * $nl || [array size S] != $ns * $nl} { error "char: $cell: CLK->Q [array size R] / RESET_B->Q [array size S] of [expr {$ns * $nl}] points measured" }
    foreach k [array names R] { if {[llength $R($k)] != 6} { error "char: $cell: CLK->Q point $k failed: $R($k)" } }
    foreach k [array names S] { if {[llength $S($k)] != 3} { error "char: $cell: RESET_B->Q point $k failed: $S($k)" } }
    set nev [llength [lmap {t p v st} $PEVENTS {if {$st eq ""} continue; set t}]]
    if {[array size P] != $ns * $nev} { error "char: $cell: pin energy [array size P] of [expr {$ns * $nev}] points measured" }
    foreach k [array names P] { if {[llength $P($k)] != 2} { error "char: $cell: pin energy point $k failed: $P($k)" } }
    foreach {- si qv} [regexp -all -line -inline {^PQ (\d+) (\S+)$} $lg] {
        if {$qv < $vh} { error "char: $cell: the pin-energy bench did not capture Q = 1 (slew index $si)" }
    }
    foreach n {setup_rise setup_fall hold_rise hold_fall recovery removal} {
        set K($n) [expr {[num $lg "K $n"] * 1e9}]
        if {$K($n) > 5.9} { error "char: $cell: $n did not converge (no passing time up to 6 ns)" }
    }
    set leak {}
    set li 0
    foreach s $states {
        lassign $s d c r q
        if {![regexp -line "^L $li (\\S+) (\\S+)" $lg -> il qv]} { error "char: $cell: leakage state $s not measured" }
        if {($qv > $vh) != $q} { error "char: $cell: leakage state D=$d CLK=$c RESET_B=$r did not hold Q=$q" }
        lappend leak [bench::leak_pw $il $vdd]
        incr li
    }
    set d1 {}; set d2 {}; set t1 {}; set t2 {}; set e1 {}; set e2 {}; set cd {}; set ct {}; set ce {}
    for {set s 0} {$s < $ns} {incr s} {
        for {set l 0} {$l < $nl} {incr l} {
            lassign $R($s,$l) a1 a2 b1 b2 q1 q2
            set cl [expr {[lindex $LOADS $l] * 1e-12}]
            lappend d1 [expr {$a1 * 1e9}]; lappend d2 [expr {$a2 * 1e9}]
            lappend t1 [expr {$b1 * 1e9}]; lappend t2 [expr {$b2 * 1e9}]
            lappend e1 [expr {(-$q1 * $vdd - $cl * $vdd * $vdd) * 1e12}]; lappend e2 [expr {-$q2 * $vdd * 1e12}]
            lassign $S($s,$l) a1 b1 q1
            lappend cd [expr {$a1 * 1e9}]; lappend ct [expr {$b1 * 1e9}]; lappend ce [expr {-$q1 * $vdd * 1e12}]
        }
    }
    # the pins' own energy (pJ) per pin, state and edge over the slews, and their
    # capacitance (pF) from the charge at slew index CPS in the states CONVENTIONS names
    array set pn [list D $pD C $pCK R $pR]
    set capstate [dict create D {!CLK&!Q} C {!D&!Q} R {!CLK&!Q}]
    set pst {}; set pc {}
    set k 0
    foreach {t p v st} $PEVENTS {
        if {$st ne ""} {
            set edge [expr {$v ? "rise" : "fall"}]
            if {![info exists PE($p,$st,$edge)]} { set PE($p,$st,$edge) {} }
            for {set s 0} {$s < $ns} {incr s} { lappend PE($p,$st,$edge) [expr {-[lindex $P($s,$k) 0] * $vdd * 1e12}] }
            if {[lsearch -exact [dict keys $pst] $p] < 0 || [lsearch -exact [dict get $pst $p] $st] < 0} { dict lappend pst $p $st }
            if {$st eq [dict get $capstate $p]} { dict set pc $p $edge [expr {abs([lindex $P($CPS,$k) 1]) / $vdd * 1e12}] }
        }
        incr k
    }
    set L "  cell ($top) {\n"
    append L "    area : [format %.4f [expr {[cell_w $cell] * [dict get $T row_h] / 1e6}]];\n"
    append L "    cell_leakage_power : [format %.5g [expr {[tcl::mathop::+ {*}$leak] / [llength $leak]}]];\n"
    foreach s $states l $leak {
        lassign $s d c r q
        set when [join [lmap p [list $pD $pCK $pR $pQ] b $s {expr {$b ? $p : "!$p"}}] &]
        append L "    leakage_power () {\n      when : \"$when\";\n      value : [format %.5g $l];\n    }\n"
    }
    append L [pg_pins]
    append L "    ff (IQ, IQN) {\n      next_state : \"$pD\";\n      clocked_on : \"$pCK\";\n      clear : \"!$pR\";\n    }\n"
    set sc "(scalar)"
    foreach x {D C R} {
        set p $pn($x)
        set cr [dict get $pc $x rise]; set cf [dict get $pc $x fall]
        append L "    pin ($p) {\n      direction : input;\n"
        if {$p eq $pCK} { append L "      clock : true;\n" }
        append L "      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n"
        append L "      capacitance : [format %.5f [expr {($cr + $cf) / 2}]];\n      rise_capacitance : [format %.5f $cr];\n      fall_capacitance : [format %.5f $cf];\n"
        if {$p eq $pD} {
            foreach {tt a b} {setup_rising setup_rise setup_fall hold_rising hold_rise hold_fall} {
                append L "      timing () {\n        related_pin : \"$pCK\";\n        timing_type : $tt;\n"
                append L "        rise_constraint $sc {\n          values (\"[format %.5g $K($a)]\");\n        }\n"
                append L "        fall_constraint $sc {\n          values (\"[format %.5g $K($b)]\");\n        }\n      }\n"
            }
        }
        if {$p eq $pR} {
            foreach {tt a} {recovery_rising recovery removal_rising removal} {
                append L "      timing () {\n        related_pin : \"$pCK\";\n        timing_type : $tt;\n"
                append L "        rise_constraint $sc {\n          values (\"[format %.5g $K($a)]\");\n        }\n      }\n"
            }
        }
        # the pin's own energy, one group per state (the pin's name spelt out in `when`)
        foreach st [dict get $pst $x] {
            append L "      internal_power () {\n        when : \"$st\";\n"
            foreach edge {rise fall} { if {[info exists PE($x,$st,$edge)]} { append L [tbl1 ${edge}_power $PE($x,$st,$edge)] } }
            append L "      }\n"
        }
        append L "    }\n"
    }
    append L "    pin ($pQ) {\n      direction : output;\n      function : \"IQ\";\n      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n      max_capacitance : [lindex $LOADS end];\n"
    append L "      timing () {\n        related_pin : \"$pCK\";\n        timing_type : rising_edge;\n        timing_sense : non_unate;\n"
    append L [tbl cell_rise $d1] [tbl rise_transition $t1] [tbl cell_fall $d2] [tbl fall_transition $t2] "      }\n"
    append L "      timing () {\n        related_pin : \"$pR\";\n        timing_type : clear;\n        timing_sense : positive_unate;\n"
    append L [tbl cell_fall $cd] [tbl fall_transition $ct] "      }\n"
    append L "      internal_power () {\n        related_pin : \"$pCK\";\n" [tbl rise_power $e1 thickhop_power_7x7] [tbl fall_power $e2 thickhop_power_7x7] "      }\n"
    append L "      internal_power () {\n        related_pin : \"$pR\";\n" [tbl fall_power $ce thickhop_power_7x7] "      }\n"
    append L "    }\n  }\n"
    return $L
}
