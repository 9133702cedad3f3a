# Sizing exploration of the level up-shifter lsup_1 (informative, not part of make test).
# usage: tclsh lsup_size.tcl MAPPED.cdl WORKDIR    (env LSUP_JOBS=n: n ngspice sessions at once)
#        tclsh lsup_size.tcl -lengths EXTRACTION WORKDIR [CANDIDATE ...]   (gate lengths, issue 31:
#        the "-lengths mode" section below)
# The mapped CDL is rewritten with parameters: MN1 = MN2 = wa, MN3 = MN4 = wb (um),
# MP1/MP2 (cross-coupled) length lc, MP3/MP4 (diodes) length ld, every PMOS W = 0.42 um;
# a second copy puts the native thick NMOS sky130_fd_pr__nfet_05v0_nvt (L >= 0.9 um in the
# kit's model bins) in MN3/MN4.  One ngspice session per corner and family loads the models
# once; each candidate is 'alterparam' + 'reset' (about 0.1 s).  Per candidate:
#   lowest working LVPWR at -40 C in tt ss ff sf fs (bench-1 criteria of lsup_bench.tcl,
#   25 mV bisection), the worst of them; 50 % delays and VPWR energy at LVPWR = 1.8 V,
#   tt 25 C; leakage at tt 125 C (A = 0 and A = 1, LVPWR = 1.8 V); and the state-1 hold with
#   LVPWR off (X and I(VPWR) after 100 ms) at -40 C and 125 C in every corner.
set t00 [clock milliseconds]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root thickhop bench.tcl]

# ================================================================ -lengths mode (issue 31)
# usage: tclsh lsup_size.tcl -lengths EXTRACTION.pex.spice WORKDIR [CANDIDATE ...]
# Gate lengths (and widths) of the thick devices, measured on the Magic extraction: every
# tunable device's gencell is cloned with w={w_<dev>} l={l_<dev>} (ad/as/pd/ps follow W as
# the extraction writes them, 0.29 um diffusions; the gencell's wiring capacitances stay
# as drawn), so a candidate is 'alterparam' + 'reset' in one session per corner.
# A candidate is a string of DEV:L[:W] words (um), DEV a device (mpo) or a pair (mnk =
# mnk1 mnk2, mp12, mp34, mn12, mn34, mn56); the drawn cell is "base" (alone: only it).  Without candidates
# on the command line: one device (pair) at a time at every L of templates/thick.tcl
# lchoices, plus a few wider output PMOS.  The criteria are the bench's own
# (scripts/lsup_bench.tcl sourced with ::lsup_gates_only): per candidate,
#   lowest working LVPWR in tt ss ff sf fs x -40 25 125 C (the bench's downward scan),
#   X held with LVPWR off (100 ms, both states, every corner and temperature),
#   thin-oxide stress over all those transients and one pulse at LVPWR 1.95 V (tt 25 C),
#   delays at LVPWR 1.8 V tt 25 C, leakage (DC, LVPWR 1.8 V, A = 0 and 1) at 25 and 125 C.
# Also per point: the lowest LVPWR from which up the latch flips too (OUT and OUTB past VPWR/2
# 30 ns after each edge).  Not a bench criterion, but below it X follows A only while MN1
# (MN2) holds the node against the pull-up: a candidate that "works" lower that way has not
# gained anything (a wider MP3 did this at fs).
# Output: WORKDIR/lsup_len.txt, rows sorted by leakage at tt 125 C (A=0 + A=1); "up" and
# "fup" count the points (of 15) above base's.  The wiring of the extraction stays as drawn:
# a candidate that widens columns moves wires (the thin inverter's node AB, the latch), so
# a finalist is drawn, extracted and measured again (the drawn cell alone: CANDIDATE "base").
# env LSUP_JOBS (at most 3), LSUP_CHUNK (candidates per session, 6).  A finished session
# whose deck is unchanged is read again from WORKDIR; a session stopped from outside runs again.
if {[lindex $argv 0] eq "-lengths"} {
    set ::lsup_gates_only 1
    source [file join $root scripts lsup_bench.tcl]
    if {[llength $argv] < 3} { puts "usage: tclsh lsup_size.tcl -lengths EXTRACTION WORKDIR \[CANDIDATE ...\]"; exit 2 }
    set netlist [file normalize [lindex $argv 1]]; set work [file normalize [lindex $argv 2]]
    set ucands [lrange $argv 3 end]
    file mkdir $work
    cd $work
    set JOBS [expr {[info exists ::env(LSUP_JOBS)] ? min(3, $::env(LSUP_JOBS)) : 1}]
    set TUNE {mn1 mn2 mn3 mn4 mn5 mn6 mnk1 mnk2 mno mpo mp1 mp2 mp3 mp4}
    set GROUPS {mnk {mnk1 mnk2} mp12 {mp1 mp2} mp34 {mp3 mp4} mn12 {mn1 mn2} mn34 {mn3 mn4} mn56 {mn5 mn6}}
    # ------------------------------------------------ netlist: one gencell per tunable device
    set f [open $netlist]; set txt [read $f]; close $f
    set txt [regsub -all {\s+\*\*FLOATING} $txt ""]
    set lines {}
    foreach l [split $txt \n] {
        if {[string index $l 0] eq "+" && [llength $lines]} { lset lines end "[lindex $lines end] [string range $l 1 end]" } else { lappend lines $l }
    }
    set subs [dict create]; set cur ""; set top ""; set toplines {}
    foreach l $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $l -> nm ports]} { set cur $nm; dict set subs $nm [list $ports {}]
            if {[regexp {__lsup_1$} $nm]} { set top $nm; set TOPPORTS $ports }
            continue }
        if {[regexp -nocase {^\.ends} $l]} { set cur ""; continue }
        if {$cur eq ""} continue
        if {$cur eq $top} { lappend toplines $l } else { dict set subs $cur [list [lindex [dict get $subs $cur] 0] [concat [lindex [dict get $subs $cur] 1] [list $l]]] }
    }
    if {$top eq ""} { puts "no lsup_1 subckt in $netlist"; exit 2 }
    array set BASE {}; array set TERM {}
    set out "* $top with parameterised thick devices (lsup_size.tcl -lengths)\n"
    set newtop {}
    set thin {}
    foreach l $toplines {
        set tok [regexp -all -inline {\S+} $l]
        set dev [string tolower [string range [lindex $tok 0] 1 end]]
        set sub [lindex $tok end]
        if {[string index [lindex $tok 0] 0] in {X x} && [dict exists $subs $sub]} {
            lassign [dict get $subs $sub] sports sbody
            set m [dict create]; foreach p $sports n [lrange $tok 1 end-1] { dict set m $p $n }
            foreach b $sbody {
                set bt [regexp -all -inline {\S+} $b]
                if {[string match X* [lindex $bt 0]]} {
                    # d g s b as ngspice node names (top ports as they are, inner nets x1.<net>)
                    set dgsb [lmap p [lrange $bt 1 4] {set n [string tolower [dict get $m $p]]; expr {$n in {a x lvpwr vgnd vnb vpb vpwr} ? $n : "x1.$n"}}]
                    set TERM($dev) $dgsb
                    if {[string match *_01v8* [lindex $bt 5]]} { lappend thin [list x1.x$dev.x0 {*}$dgsb] }
                }
            }
            if {$dev in $TUNE} {
                set nb {}
                foreach b $sbody {
                    if {[regexp {^X0 } $b]} {
                        regexp {w=(\S+)} $b -> w0; regexp {l=(\S+)} $b -> l0
                        set BASE($dev) [list $l0 $w0]
                        set b [regsub {ad=\S+} $b "ad={w_$dev*0.29}"]; set b [regsub {as=\S+} $b "as={w_$dev*0.29}"]
                        set b [regsub {pd=\S+} $b "pd={2*(w_$dev+0.29)}"]; set b [regsub {ps=\S+} $b "ps={2*(w_$dev+0.29)}"]
                        set b [regsub {w=\S+} $b "w={w_$dev}"]; set b [regsub {l=\S+} $b "l={l_$dev}"]
                    }
                    lappend nb $b
                }
                append out ".subckt ${sub}_$dev $sports\n[join $nb \n]\n.ends\n"
                set l "[join [lrange $tok 0 end-1] { }] ${sub}_$dev"
            }
        }
        lappend newtop $l
    }
    foreach {s v} $subs { if {$s eq $top} continue; lassign $v sports sbody; append out ".subckt $s $sports\n[join $sbody \n]\n.ends\n" }
    append out ".subckt $top $TOPPORTS\n[join $newtop \n]\n.ends\n"
    set pnet [file join $work lsup_len.spice]
    set f [open $pnet w]; puts $f $out; close $f
    foreach d $TUNE { if {![info exists BASE($d)]} { puts "device $d not found in $netlist"; exit 2 } }
    # the latch nodes: OUT is MP1's gate, OUTB MP2's
    set NOUT [lindex $TERM(mp1) 1]; set NOUTB [lindex $TERM(mp2) 1]
    set pairs [stress_pairs $thin]
    # ------------------------------------------------ candidates
    proc cand_params {spec} {
        global TUNE GROUPS BASE
        array set P {}
        foreach d $TUNE { lassign $BASE($d) P(l,$d) P(w,$d) }
        foreach word $spec {
            lassign [split $word :] g l w
            set devs [expr {[dict exists $GROUPS $g] ? [dict get $GROUPS $g] : [list $g]}]
            foreach d $devs {
                if {$d ni $TUNE} { error "unknown device $d in '$spec'" }
                if {$l ne ""} { set P(l,$d) $l }
                if {$w ne ""} { set P(w,$d) $w }
            }
        }
        set r {}
        foreach d $TUNE { lappend r l_$d $P(l,$d) w_$d $P(w,$d) }
        return $r
    }
    if {[llength $ucands]} { set specs [concat [list base] [lsearch -all -inline -not -exact $ucands base]] } else {
        set LCH {0.5 0.6 0.75 1 1.5 2}
        set specs {base}
        foreach g {mpo mno mnk mp34 mp12 mn12 mn34 mn56} {
            lassign $BASE([expr {[dict exists $GROUPS $g] ? [lindex [dict get $GROUPS $g] 0] : $g}]) l0
            foreach l $LCH { if {$l != $l0} { lappend specs "$g:$l" } }
        }
        foreach l {1 1.5 2} { foreach w {1.0 1.4} { lappend specs "mpo:$l:$w" } }
    }
    set cands {}
    set k 0
    foreach s $specs { if {$s eq "base"} { set s "" }; lappend cands [list c$k $s [cand_params $s]]; incr k }
    # ------------------------------------------------ deck pieces
    proc lpwl {args} {
        set pts $args; set tpad 1
        while {[llength $pts] < 12} { lappend pts $tpad [lindex $pts end]; incr tpad }
        return "\[ [join $pts { }] \]"
    }
    proc lhead {lib} {
        global pnet top TOPPORTS VPWR CL cands
        set h "* lsup_1 lengths ($lib)\n.lib \"[models::lib]\" $lib\n"
        append h ".param [join [lmap {p v} [lindex $cands 0 2] {string cat $p = $v}] { }]\n"
        append h ".include \"$pnet\"\n.temp 25\n.option noinit num_threads=1 method=gear gmin=$bench::gmin\n"
        foreach {v n val} [list VVPWR vpwr $VPWR VVPB vpb $VPWR VVGND vgnd 0 VVNB vnb 0 VLV lvpwr 1.8 VA a 0] {
            append h "$v $n 0 PWL([string trim [lpwl 0 $val] {[] }])\n"
        }
        append h "CX x 0 $CL\nX1 [string tolower $TOPPORTS] $top\n"
        return $h
    }
    # one pulse at LVPWR = $lv, the bench's stimulus and criteria; vector ok
    proc lpulse {tag} {
        global TRF VH NOUT NOUTB
        set s "alter @VLV\[pwl\] = [lpwl 0 {$lv}]\n"
        append s "alter @VA\[pwl\] = [lpwl 0 0 1n 0 [expr {1e-9 + $TRF}] {$lv} 31n {$lv} [expr {31e-9 + $TRF}] 0]\n"
        append s "tran 0.1n 61n\n[stress_lines $tag@\$lv]"
        append s "let ah = \$lv/2\nlet tdr = -1\nlet tdf = -1\n"
        append s "meas tran tdr trig v(a) val=\$&ah rise=1 targ v(x) val=$VH rise=1\n"
        append s "meas tran tdf trig v(a) val=\$&ah fall=1 targ v(x) val=$VH fall=1\n"
        append s "meas tran xh find v(x) at=31n\nmeas tran xl find v(x) at=61n\n"
        # the latch itself (not a bench criterion): OUT and OUTB 30 ns after each edge
        append s "meas tran o31 find v($NOUT) at=31n\nmeas tran ob31 find v($NOUTB) at=31n\n"
        append s "meas tran o61 find v($NOUT) at=61n\nmeas tran ob61 find v($NOUTB) at=61n\n"
        append s "let ok = [ok_expr]\necho \"P $tag \$lv \$&ok \$&tdr \$&tdf \$&xh \$&xl \$&o31 \$&ob31 \$&o61 \$&ob61\"\n"
        return $s
    }
    proc lhold {temp st} {
        set av [expr {$st * 1.8}]
        set s "alter @VLV\[pwl\] = [lpwl 0 1.8 50n 1.8 1.05u 0]\nalter @VA\[pwl\] = [lpwl 0 $av 50n $av 1.05u 0]\n"
        append s "tran 1n 100m 0 1m\n[stress_lines h${temp}_$st]"
        append s "meas tran x100m find v(x) at=100m\nmeas tran xmin min v(x) from=1.1u to=100m\nmeas tran xmax max v(x) from=1.1u to=100m\n"
        append s "echo \"H $temp $st \$&x100m \$&xmin \$&xmax\"\n"
        return $s
    }
    proc lleak {temp} {
        set s "option temp=$temp\n"
        foreach a {0 1} {
            append s "alter @VLV\[pwl\] = [lpwl 0 1.8]\nalter @VA\[pwl\] = [lpwl 0 [expr {$a*1.8}]]\nop\n"
            append s "let ipw = -(i(vvpwr)+i(vvpb))\nlet ilv = -i(vlv)\necho \"L $temp $a \$&ipw \$&ilv \$&v(x)\"\n"
        }
        return $s
    }
    proc lsession {lib clist} {
        global TEMPS
        set s "[lhead $lib].control\n"
        foreach c $clist {
            lassign $c name spec params
            append s "echo \"C $name\"\n"
            foreach {p v} $params { append s "alterparam $p=$v\n" }
            append s "reset\n"
            foreach T $TEMPS { append s [lowest_scan $T lpulse] }
            foreach T $TEMPS { append s "option temp=$T\n" [lhold $T 0] [lhold $T 1] }
            if {$lib eq "tt"} { append s "option temp=25\nset lv = 1.8\n[lpulse d18]set lv = 1.95\n[lpulse d195]" }
            append s [lleak 25] [lleak 125]
            append s "destroy all\n"
        }
        append s "echo END\n.endc\n.end\n"
        return $s
    }
    # ------------------------------------------------ run: jobs = corner x chunk of candidates
    set CH [expr {[info exists ::env(LSUP_CHUNK)] ? $::env(LSUP_CHUNK) : 6}]
    set jobs {}
    foreach c $CORNERS { for {set i 0} {$i < [llength $cands]} {incr i $CH} { lappend jobs [list $c $i] } }
    set running [dict create]; set done {}; set cpu 0.0; array set tries {}
    while {[llength $jobs] || [dict size $running]} {
        while {[llength $jobs] && [dict size $running] < $JOBS} {
            lassign [lindex $jobs 0] c i; set jobs [lrange $jobs 1 end]
            set deck [file join $work len_${c}_$i.spice]; set log [file join $work len_${c}_$i.log]
            set body "[lsession $c [lrange $cands $i [expr {$i+$CH-1}]]]\n"
            # a finished session of the same deck (an earlier run in WORKDIR) is read again
            if {[file exists $deck] && [file exists $log] && [string equal $body [read [set f [open $deck]]][close $f]]} {
                set f [open $log]; set t [read $f]; close $f
                if {[regexp -line {^END$} $t]} { puts "session $c $i: reused"; lappend done [list $c $i]; continue }
            }
            set f [open $deck w]; puts -nonewline $f $body; close $f
            file delete -force $log.done
            exec sh -c "cd '$work' && ngspice -b '$deck' > '$log' 2>&1; touch '$log.done'" &
            dict set running [list $c $i] [list $log [clock milliseconds]]
        }
        after 500
        dict for {job v} $running {
            lassign $v log t0
            if {[file exists $log.done]} {
                dict unset running $job
                set dt [expr {([clock milliseconds] - $t0)/1000.0}]; set cpu [expr {$cpu + $dt}]
                set f [open $log]; set t [read $f]; close $f
                # a session stopped from outside (no END, no ngspice error): run it again, twice at most
                if {![regexp -line {^END$} $t] && ![regexp -line {^Error(?!: measure)} $t] && [incr tries($job)] <= 2} {
                    puts "session [join $job { }]: stopped after [format %.1f $dt] s, again"; lappend jobs $job; continue
                }
                puts "session [join $job { }]: [format %.1f $dt] s"; flush stdout
                lappend done $job
            }
        }
    }
    # ------------------------------------------------ collect
    array set R {}
    foreach job $done {
        lassign $job c i
        set log [file join $work len_${c}_$i.log]
        set f [open $log]; set t [read $f]; close $f
        if {![regexp -line {^END$} $t]} { puts "session $c $i did not finish (see $log)"; exit 2 }
        set cn ""
        foreach l [split $t \n] {
            if {[regexp {^Error} $l] && ![regexp {^Error: measure} $l]} { puts "ngspice: $l ($log)"; exit 2 }
            if {[regexp {^C (\S+)$} $l -> cn]} { set R($cn,st,$c) 0.0; continue }
            if {[regexp {^M (\S+) (\S+)} $l -> T v]} { set R($cn,lmin,$c,$T) [expr {double($v)}] }
            if {[regexp {^P (\S+) (\S+) (\S+) (\S+) (\S+) \S+ \S+ (\S+) (\S+) (\S+) (\S+)} $l -> tag lv ok tdr tdf o31 ob31 o61 ob61]} {
                set fl [expr {$o31 > $VH && $ob31 < $VH && $o61 < $VH && $ob61 > $VH}]
                set R($cn,p,$c,$tag,[format %.3f $lv]) [list $tdr $tdf $ok $fl]
            }
            if {[regexp {^H (\S+) (\S+) (\S+) (\S+) (\S+)} $l -> T st x xmn xmx]} { lappend R($cn,hold,$c) [list $T $st [hold_verdict $st $x $xmn $xmx] [hold_ok $st $x $xmn $xmx]] }
            if {[regexp {^L (\S+) (\S+) (\S+) (\S+)} $l -> T a ipw ilv]} { set R($cn,lk,$c,$T,$a) [expr {($ipw*$VPWR + $ilv*1.8)*1e12}] }
            if {[regexp {^S (\S+) (.*)$} $l -> tag vals]} { foreach v $vals { if {[string is double -strict $v] && $v > $R($cn,st,$c)} { set R($cn,st,$c) $v } } }
        }
    }
    # the lowest LVPWR from which up every grid point works AND flips the latch (9: none)
    proc flip_low {n c T} {
        global R GRID0 GRIDSTEP GRIDN
        set v 9
        for {set im $GRIDN} {$im >= 0} {incr im -1} {
            set k $n,p,$c,b$T,[format %.3f [expr {$GRID0 + $GRIDSTEP*$im}]]
            if {![info exists R($k)] || ![lindex $R($k) 2] || ![lindex $R($k) 3]} break
            set v [expr {$GRID0 + $GRIDSTEP*$im}]
        }
        return $v
    }
    set rows {}
    foreach cd $cands {
        lassign $cd n spec
        set worse {}; set better 0; set fup 0; set wl 0; set wat ""; set dmax 0; set holdbad {}; set st 0
        foreach c $CORNERS {
            foreach T $TEMPS {
                set v $R($n,lmin,$c,$T); set v0 $R(c0,lmin,$c,$T)
                if {![lowest_ok $v]} { set v 9 }
                if {$v > $v0 + 1e-6} { lappend worse "$c/$T [format %.3f $v]" } elseif {$v < $v0 - 1e-6} { incr better }
                if {$v > $wl} { set wl $v; set wat "$c/$T" }
                set R($n,flow,$c,$T) [flip_low $n $c $T]
                if {$R($n,flow,$c,$T) > [flip_low c0 $c $T] + 1e-6} { incr fup }
                set k $n,p,$c,b$T,[format %.3f $v]
                if {[info exists R($k)]} { set dmax [expr {max($dmax, [lindex $R($k) 1], [lindex $R($k) 0])}] }
            }
            foreach h $R($n,hold,$c) { if {![lindex $h 3]} { lappend holdbad "$c/[lindex $h 0]/[lindex $h 1]" } }
            set st [expr {max($st, $R($n,st,$c))}]
        }
        lassign $R($n,p,tt,d18,1.800) tdr tdf
        set lk125 [expr {$R($n,lk,tt,125,0) + $R($n,lk,tt,125,1)}]
        lappend rows [list $n $spec $wl $wat [llength $worse] $better $tdr $tdf $dmax $st $R($n,lk,tt,125,0) $R($n,lk,tt,125,1) $lk125 $R($n,lk,tt,25,0) $R($n,lk,tt,25,1) $R($n,lk,ss,125,0) $R($n,lk,ss,125,1) [llength $holdbad] $worse $fup]
    }
    set o {}
    lappend o "lsup_1 lengths on $netlist (scripts/lsup_size.tcl -lengths)"
    lappend o "base: [join [lmap d $TUNE {format %s=%s/%s $d {*}$BASE($d)}] { }]  (L/W um)"
    lappend o "worst: highest lowest working LVPWR (V) over tt ss ff sf fs x -40 25 125 C; up/down: points (of 15) above/below base;"
    lappend o "tdr/tdf at LVPWR 1.8 V tt 25 C (ns); dlow: slowest delay at the lowest working points (ns); stress: thin-oxide max (V);"
    lappend o "leakage (pW, LVPWR 1.8 V, DC) tt 125 C A=0, A=1, sum; tt 25 C A=0, A=1; ss 125 C A=0, A=1; hold: failing of 30"
    lappend o "fup: points (of 15) where the lowest LVPWR from which up the latch also flips (OUT/OUTB past VPWR/2 30 ns"
    lappend o "after each edge; not a bench criterion: below it X follows A only while MN1/MN2 hold the node) is above base's"
    lappend o [format "%-4s %-26s %6s %-7s %3s %4s %3s %6s %6s %6s %6s | %8s %8s %8s | %7s %7s | %8s %8s | %4s" id candidate worst at up down fup tdr tdf dlow stress "125 A=0" "125 A=1" "125 sum" "25 A=0" "25 A=1" "ss125 0" "ss125 1" hold]
    foreach r [lsort -real -index 12 $rows] {
        lassign $r n spec wl wat nw nb tdr tdf dmax st l0 l1 ls k0 k1 s0 s1 hb worse fup
        lappend o [format "%-4s %-26s %6.3f %-7s %3d %4d %3d %6.3f %6.3f %6.2f %6.4f | %8.1f %8.1f %8.1f | %7.2f %7.2f | %8.1f %8.1f | %4d" $n [expr {$spec eq "" ? "base" : $spec}] $wl $wat $nw $nb $fup [expr {$tdr*1e9}] [expr {$tdf*1e9}] [expr {$dmax*1e9}] $st $l0 $l1 $ls $k0 $k1 $s0 $s1 $hb]
    }
    lappend o ""
    lappend o "lowest working LVPWR per point (tt ss ff sf fs at -40 25 125 C):"
    foreach cd $cands {
        lassign $cd n spec
        lappend o [format "%-4s %-26s %s" $n [expr {$spec eq "" ? "base" : $spec}] [join [lmap c $CORNERS {join [lmap T $TEMPS {format %.3f $R($n,lmin,$c,$T)}] /}] "  "]]
    }
    lappend o ""
    lappend o "lowest LVPWR from which up X works and the latch flips, per point (tt ss ff sf fs at -40 25 125 C):"
    foreach cd $cands {
        lassign $cd n spec
        lappend o [format "%-4s %-26s %s" $n [expr {$spec eq "" ? "base" : $spec}] [join [lmap c $CORNERS {join [lmap T $TEMPS {format %.3f $R($n,flow,$c,$T)}] /}] "  "]]
    }
    lappend o ""
    lappend o [format "%d candidates, %d sessions, %.1f s of sessions, %.1f s wall (LSUP_JOBS=%s)" [llength $cands] [llength $done] $cpu [expr {([clock milliseconds]-$t00)/1000.0}] $JOBS]
    set f [open [file join $work lsup_len.txt] w]; puts $f [join $o \n]; close $f
    puts [join $o \n]
    exit 0
}
if {[llength $argv] != 2} { puts "usage: tclsh lsup_size.tcl MAPPED.cdl WORKDIR"; exit 2 }
lassign $argv netlist work
set netlist [file normalize $netlist]; set work [file normalize $work]
file mkdir $work
set JOBS [expr {[info exists ::env(LSUP_JOBS)] ? $::env(LSUP_JOBS) : 1}]
set VPWR 3.3; set DMAX 20e-9; set VH [expr {$VPWR/2.0}]
set CORNERS {tt ss ff sf fs}
set GRID0 0.40; set GRIDSTEP 0.025; set GRIDN 56

# ---------------------------------------------------------------- candidates
# {name family wa wb lc ld}   family: thick | nvt (MN3/MN4 native, L = ln)
set LN 0.9
set cands {}
foreach wa {0.42 0.7 1.0 1.4} {
    foreach wb {0.42 0.7 1.0 1.4} {
        foreach lp {0.5 1 2} { lappend cands [list t[llength $cands] thick $wa $wb $lp $lp] }
    }
}
foreach {lc ld} {0.5 1 0.5 2 1 0.5 1 2 2 0.5 2 1} { lappend cands [list t[llength $cands] thick 1.0 1.0 $lc $ld] }
foreach wa {0.42 1.0 1.4} {
    foreach wb {0.42 1.0 1.4} {
        foreach lp {0.5 1 2} { lappend cands [list n[llength $cands] nvt $wa $wb $lp $lp] }
    }
}
# round 2: short diodes (they set the output PMOS gate level, hence leakage), longer cross pair
foreach fam {thick nvt} {
    foreach wa {1.0 1.4} {
        foreach wb {0.42 1.0} {
            foreach lc {1 2} { lappend cands [list [string index $fam 0][llength $cands] $fam $wa $wb $lc 0.5] }
        }
    }
}
# drop repeated parameter sets
set seen {}; set c2 {}
foreach c $cands { set k [lrange $c 1 end]; if {$k ni $seen} { lappend seen $k; lappend c2 $c } }
set cands $c2

# ---------------------------------------------------------------- parameterised netlists
set f [open $netlist]; set txt [read $f]; close $f
if {![regexp -line {^\.SUBCKT\s+(\S+)\s+(.*)$} $txt -> TOP ports]} { puts "no subckt in $netlist"; exit 2 }
proc setdev {txt dev w l {model ""}} {
    set out {}
    foreach line [split $txt \n] {
        if {[regexp -nocase "^X$dev\\s" $line]} {
            if {$model ne ""} { regsub {sky130_fd_pr__\S+} $line $model line }
            regsub {w=\S+} $line "w=$w" line
            regsub {l=\S+} $line "l=$l" line
        }
        lappend out $line
    }
    return [join $out \n]
}
foreach fam {thick nvt} {
    set t $txt
    foreach d {MN1 MN2} { set t [setdev $t $d "{wa}" 0.500] }
    foreach d {MN3 MN4} { set t [expr {$fam eq "nvt" ? [setdev $t $d "{wb}" "{lnat}" sky130_fd_pr__nfet_05v0_nvt] : [setdev $t $d "{wb}" 0.500]}] }
    foreach d {MP1 MP2} { set t [setdev $t $d 0.420 "{lc}"] }
    foreach d {MP3 MP4} { set t [setdev $t $d 0.420 "{ld}"] }
    set f [open [file join $work lsup_size_$fam.cdl] w]; puts $f $t; close $f
}

# ---------------------------------------------------------------- deck pieces
proc pwl {args} {
    set pts $args; set tpad 1
    while {[llength $pts] < 12} { lappend pts $tpad [lindex $pts end]; incr tpad }
    return "\[ [join $pts { }] \]"
}
proc head {lib fam} {
    global work TOP ports VPWR LN
    set h "* lsup_1 sizing ($lib, $fam)\n"
    append h ".lib \"[models::lib]\" $lib\n"
    append h ".param wa=1.0 wb=1.0 lc=0.5 ld=0.5 lnat=$LN\n"
    append h ".include \"[file join $work lsup_size_$fam.cdl]\"\n.temp 25\n"
    append h ".option noinit num_threads=1 method=gear gmin=$bench::gmin\n"
    foreach {v n val} [list VVPWR VPWR $VPWR VVPB VPB $VPWR VVGND VGND 0 VVNB VNB 0 VLV LVPWR 1.8 VA A 0] {
        append h "$v $n 0 PWL([string trim [pwl 0 $val] {[] }])\n"
    }
    append h "CX X 0 5f\nX1 $ports $TOP\n"
    return $h
}
proc pulse {tag {energy 0}} {
    global DMAX VH VPWR
    set s "alter @VLV\[pwl\] = [pwl 0 {$lv}]\n"
    append s "alter @VA\[pwl\] = [pwl 0 0 1n 0 1.1n {$lv} 31n {$lv} 31.1n 0]\n"
    append s "tran 0.1n 61n\nlet ah = \$lv/2\nlet tdr = -1\nlet tdf = -1\n"
    append s "meas tran tdr trig v(a) val=\$&ah rise=1 targ v(x) val=$VH rise=1\n"
    append s "meas tran tdf trig v(a) val=\$&ah fall=1 targ v(x) val=$VH fall=1\n"
    append s "meas tran xh find v(x) at=31n\nmeas tran xl find v(x) at=61n\n"
    append s "let ok = (tdr gt 0) and (tdr lt $DMAX) and (tdf gt 0) and (tdf lt $DMAX) and (xh ge [expr {0.95*$VPWR}]) and (xl le [expr {0.05*$VPWR}])\n"
    set e "echo \"P $tag \$lv \$&ok \$&tdr \$&tdf"
    if {$energy} {
        append s "let ipw = -(i(vvpwr)+i(vvpb))\nmeas tran qvr integ ipw from=0.9n to=30.9n\nmeas tran qvf integ ipw from=30.9n to=61n\n"
        append e " \$&qvr \$&qvf"
    }
    return "$s$e\"\n"
}
proc bisect {tag} {
    global GRID0 GRIDSTEP GRIDN
    set s "set lv = [expr {$GRID0 + $GRIDN*$GRIDSTEP}]\n[pulse $tag]set okhi = \"\$&ok\"\n"
    append s "set lv = $GRID0\n[pulse $tag]set oklo = \"\$&ok\"\n"
    append s "set ilo = 0\nset ihi = $GRIDN\n"
    append s "if \$okhi and not \$oklo\nwhile \$ihi - \$ilo gt 1\nlet im = floor((\$ilo + \$ihi)/2)\nset im = \"\$&im\"\nlet tmp = $GRID0 + $GRIDSTEP*\$im\nset lv = \"\$&tmp\"\n"
    append s [pulse $tag]
    append s "if ok\nset ihi = \$im\nelse\nset ilo = \$im\nend\nend\nend\n"
    append s "let lvmin = $GRID0 + $GRIDSTEP*\$ihi\nif not \$okhi\nlet lvmin = -1\nend\nif \$oklo\nlet lvmin = 0\nend\n"
    append s "echo \"M $tag \$&lvmin\"\n"
    return $s
}
proc hold1 {tag} {
    set s "alter @VLV\[pwl\] = [pwl 0 1.8 50n 1.8 1.05u 0]\nalter @VA\[pwl\] = [pwl 0 1.8 50n 1.8 1.05u 0]\n"
    append s "tran 1n 100m 0 1m\nmeas tran xe find v(x) at=100m\nlet ipwv = -(i(vvpwr)+i(vvpb))\nmeas tran ipw find ipwv at=100m\n"
    append s "echo \"H $tag \$&xe \$&ipw\"\n"
    return $s
}
proc session {lib fam} {
    global cands
    set s "[head $lib $fam].control\n"
    foreach c $cands {
        lassign $c name cf wa wb lc ld
        if {$cf ne $fam} continue
        append s "alterparam wa=$wa\nalterparam wb=$wb\nalterparam lc=$lc\nalterparam ld=$ld\nreset\n"
        append s "option temp=-40\n[bisect $name]"
        append s [hold1 ${name}_m40] "option temp=125\n" [hold1 ${name}_125]
        if {$lib eq "tt"} {
            append s "option temp=25\n[bisect ${name}_25]set lv = 1.8\n[pulse ${name}_d 1]"
            append s "option temp=125\n"
            foreach a {0 1} {
                append s "alter @VLV\[pwl\] = [pwl 0 1.8]\nalter @VA\[pwl\] = [pwl 0 [expr {$a*1.8}]]\nop\n"
                append s "let ipw = -(i(vvpwr)+i(vvpb))\nlet ilv = -i(vlv)\necho \"L $name $a \$&ipw \$&ilv\"\n"
            }
        }
        append s "destroy all\n"
    }
    append s "echo END\n.endc\n.end\n"
    return $s
}

# ---------------------------------------------------------------- run (LSUP_JOBS at once)
set jobs {}
foreach fam {thick nvt} { foreach c $CORNERS { lappend jobs [list $c $fam] } }
set running {}; set done {}; set times [dict create]
proc start {job} {
    global work running
    lassign $job c fam
    set deck [file join $work size_${c}_$fam.spice]
    set f [open $deck w]; puts $f [session $c $fam]; close $f
    set log [file join $work size_${c}_$fam.log]
    file delete -force $log.done
    exec sh -c "cd '$work' && ngspice -b '$deck' > '$log' 2>&1; touch '$log.done'" &
    dict set running $job [list $log [clock milliseconds]]
}
while {[llength $jobs] || [dict size $running]} {
    while {[llength $jobs] && [dict size $running] < $JOBS} { start [lindex $jobs 0]; set jobs [lrange $jobs 1 end] }
    after 500
    dict for {job v} $running {
        lassign $v log t0
        if {[file exists $log.done]} {
            dict unset running $job
            set dt [expr {([clock milliseconds] - $t0)/1000.0}]
            dict set times $job $dt
            puts "session [join $job { }]: [format %.1f $dt] s"
            lappend done $job
        }
    }
}

# ---------------------------------------------------------------- collect
array set R {}
foreach job $done {
    lassign $job c fam
    set log [file join $work size_${c}_$fam.log]
    set f [open $log]; set t [read $f]; close $f
    if {![regexp -line {^END$} $t]} { puts "session $c $fam did not finish (see $log)"; exit 2 }
    foreach l [split $t \n] {
        if {[regexp {^Error} $l] && ![regexp {^Error: measure} $l]} { puts "ngspice: $l ($log)"; exit 2 }
        if {[regexp {^M (\S+) (\S+)} $l -> tag v]} {
            if {[regexp {^(\S+)_25$} $tag -> n]} { set R($n,l25) $v } else { set R($tag,lmin,$c) $v }
        }
        if {[regexp {^H (\S+)_(m40|125) (\S+) (\S+)} $l -> n T x i]} { set R($n,hx,$c,$T) $x; set R($n,hi,$c,$T) $i }
        if {[regexp {^P (\S+)_d \S+ (\S+) (\S+) (\S+) (\S+) (\S+)} $l -> n ok tdr tdf qr qf]} { set R($n,d) [list $ok $tdr $tdf $qr $qf] }
        if {[regexp {^L (\S+) (\S+) (\S+) (\S+)} $l -> n a ipw ilv]} { set R($n,lk$a) [expr {$ipw*$VPWR + $ilv*1.8}] }
    }
}
set rows {}
foreach c $cands {
    lassign $c name fam wa wb lc ld
    set w -2; set wc ""
    foreach k $CORNERS {
        set v [expr {double($R($name,lmin,$k))}]
        if {$v < 0} { set v 9 }
        if {$v > $w} { set w $v; set wc $k }
    }
    set hx 9; set hi 0; set hc ""
    foreach k $CORNERS { foreach T {m40 125} {
        if {$R($name,hx,$k,$T) < $hx} { set hx $R($name,hx,$k,$T); set hc "$k/[string map {m -} $T]" }
        if {$R($name,hi,$k,$T) > $hi} { set hi $R($name,hi,$k,$T) }
    } }
    lassign $R($name,d) ok tdr tdf qr qf
    lappend rows [list $name $fam $wa $wb $lc $ld $w $wc $R($name,l25) $tdr $tdf [expr {$qr*$VPWR}] [expr {$qf*$VPWR}] $R($name,lk0) $R($name,lk1) $hx $hc $hi]
}
set out {}
lappend out "lsup_1 sizing exploration on $netlist"
lappend out "MN1=MN2=wa, MN3=MN4=wb (nvt: sky130_fd_pr__nfet_05v0_nvt, L=$LN um), MN5/MN6/MNO/MPO/thin inverter as drawn;"
lappend out "MP1/MP2 L=lc, MP3/MP4 L=ld, all PMOS W=0.42 um.  Lmin: lowest working LVPWR (V) at -40 C, worst of"
lappend out "tt ss ff sf fs (25 mV bisection, bench-1 criteria); tt25: the same at tt 25 C; delays and VPWR energy at"
lappend out "LVPWR 1.8 V tt 25 C; leakage power tt 125 C LVPWR 1.8 V (pW); hold: state 1 with LVPWR off, lowest X"
lappend out "after 100 ms over 5 corners x {-40, 125} C, and the largest I(VPWR) then."
lappend out [format "%-4s %-5s %5s %5s %4s %4s | %6s %-3s %6s | %6s %6s %6s %6s | %9s %9s | %6s %-7s %9s" id fam wa wb lc ld Lmin at tt25 "tdr" "tdf" "Er fJ" "Ef fJ" "leak A=0" "leak A=1" "hold X" at "I nA"]
foreach r [lsort -real -index 6 $rows] {
    lassign $r name fam wa wb lc ld w wc l25 tdr tdf er ef lk0 lk1 hx hc hi
    lappend out [format "%-4s %-5s %5.2f %5.2f %4.1f %4.1f | %6.3f %-3s %6.3f | %6.3f %6.3f %6.1f %6.1f | %9.1f %9.1f | %6.3f %-7s %9.2f" $name $fam $wa $wb $lc $ld $w $wc $l25 [expr {$tdr*1e9}] [expr {$tdf*1e9}] [expr {$er*1e15}] [expr {$ef*1e15}] [expr {$lk0*1e12}] [expr {$lk1*1e12}] $hx $hc [expr {$hi*1e9}]]
}
lappend out ""
foreach {job dt} $times { lappend out [format "session %-12s %7.1f s" [join $job { }] $dt] }
lappend out [format "total %.1f s (LSUP_JOBS=%s)" [expr {([clock milliseconds]-$t00)/1000.0}] $JOBS]
set f [open [file join $work lsup_size.txt] w]; puts $f [join $out \n]; close $f
puts [join $out \n]
