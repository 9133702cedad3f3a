# Sizing exploration of the level up-shifter lsup_1 (informative, not part of make test).
# usage: tclsh lsup_size.tcl MAPPED.cdl WORKDIR    (env LSUP_JOBS=n: n ngspice sessions at once)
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
