# Function after extraction: ngspice simulates the Magic-extracted netlist (with
# parasitic capacitance) over a sequence of input steps, and every settled output
# must equal the cell's Verilog model (run by Icarus over the same steps).
# usage: tclsh func.tcl TEMPLATE CELL CORNER PEX.spice WORKDIR  -> last line: summary
# Steps: every input vector (combinational cells) or cells/<cell>.steps (one line
# per step: input values in the model's input order).  One ngspice session per
# cell and corner loads the models once and runs the whole sequence.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root thickhop bench.tcl]
lassign $argv tname cell corner pex work
file mkdir $work
set T [source [file join $root templates $tname.tcl]]
set corners [dict get [source [file join $root templates corners.tcl]] $tname]
lassign [dict get $corners $corner] proc temp vdd
set top [dict get $T prefix]$cell

# ---- the Verilog model's ports
set f [open [file join $root cells $cell.v]]; set vtxt [read $f]; close $f
set ins {}; set outs {}
foreach {- d names} [regexp -all -inline {(input|output)\s+([^;]+);} $vtxt] {
    set names [lmap n [split $names ,] {string trim $n}]
    if {$d eq "input"} { lappend ins {*}$names } else { lappend outs {*}$names }
}
# ---- steps
set stepsf [file join $root cells $cell.steps]
set steps {}
if {[file exists $stepsf]} {
    set f [open $stepsf]
    foreach l [split [read $f] \n] {
        set l [string trim [regsub {#.*} $l ""]]
        if {$l ne ""} { lappend steps $l }
    }
    close $f
} else {
    set n [llength $ins]
    # every vector, then every vector again in reverse order (both directions of each edge)
    for {set v 0} {$v < (1 << $n)} {incr v} { lappend steps [lmap i [lsort -integer -decreasing [lrange {0 1 2 3 4 5 6 7} 0 $n-1]] {expr {($v >> $i) & 1}}] }
    foreach s [lreverse $steps] { lappend steps $s }
}
foreach s $steps { if {[llength $s] != [llength $ins]} { puts "step '$s' does not give [llength $ins] inputs"; exit 1 } }

# ---- expected outputs from the model (Icarus)
set tb [file join $work ${cell}_tb.v]
set f [open $tb w]
puts $f "`timescale 1ns/1ps\nmodule tb;"
if {[llength $ins]} { puts $f "  reg [join $ins {, }];" }
puts $f "  wire [join $outs {, }];"
puts $f "  $cell dut ([join [lmap p [concat $ins $outs] {format .%s(%s) $p $p}] {, }]);"
puts $f "  initial begin"
foreach s $steps {
    puts $f "    [join [lmap p $ins v $s {format {%s = 1'b%s;} $p $v}] { }] #10;"
    puts $f "    \$display(\"STEP [join [lmap o $outs {format %%b}] { }]\", [join $outs {, }]);"
}
puts $f "    \$finish;\n  end\nendmodule"
close $f
exec iverilog -o [file join $work ${cell}_tb.vvp] $tb [file join $root cells $cell.v]
set expect {}
foreach l [split [exec vvp -n [file join $work ${cell}_tb.vvp]] \n] {
    if {[regexp {^STEP (.*)$} $l -> v]} { lappend expect $v }
}

# ---- ngspice bench
set period 20
set tr 0.2
set f [open $pex]; set ptxt [read $f]; close $f
regexp -line "^\\.subckt $top (.*)$" $ptxt -> ports
# Magic marks caps to a node without DC path with a trailing comment ngspice rejects
set clean [file join $work $top.pex.clean.spice]
set f [open $clean w]; puts $f [regsub -all {\s+\*\*FLOATING} $ptxt ""]; close $f
set pex $clean
set deck [file join $work $cell.$corner.spice]
set f [open $deck w]
puts $f "* function of $top after extraction, corner $corner ($proc, $temp C, $vdd V)"
puts $f ".lib \"[models::lib]\" $proc"
puts $f ".include \"$pex\""
puts $f ".temp $temp"
# one thread: ngspice defaults to 2 OpenMP threads, and parallel benches that
# each spin two threads on two cores run 15x slower (measured)
puts $f ".option noinit num_threads=1 gmin=$bench::gmin"
puts $f "VVPWR VPWR 0 $vdd\nVVPB VPB 0 $vdd\nVVGND VGND 0 0\nVVNB VNB 0 0"
# a level shifter (a cell with extra supplies, -supplies in its source): its
# inputs swing to the low supply LVPWR, the corner's fourth value
set f2 [open [file join $root cells $cell.tcl]]; set ctxt [read $f2]; close $f2
set vin $vdd
if {[regexp {\-supplies\s+\{([^\}]*)\}} $ctxt -> sup] && [llength $sup]} {
    lassign [dict get $corners $corner] - - - vin
    if {$vin eq ""} { puts "$corner FAIL: corner $corner of $tname gives no low supply for $cell"; exit 1 }
    foreach s $sup { puts $f "V$s $s 0 $vin" }
}
foreach p $ins {
    set k [lsearch $ins $p]
    set pwl {}
    set prev [lindex $steps 0 $k]
    lappend pwl 0 [expr {$prev * $vin}]
    set i 0
    foreach s $steps {
        set v [lindex $s $k]
        if {$v != $prev} {
            lappend pwl [format %gn [expr {$i * $period}]] [expr {$prev * $vin}] [format %gn [expr {$i * $period + $tr}]] [expr {$v * $vin}]
            set prev $v
        }
        incr i
    }
    puts $f "V$p $p 0 PWL([join $pwl { }])"
}
foreach o $outs { puts $f "C$o $o 0 5f" }
puts $f "X1 $ports $top"
set i 0
foreach s $steps {
    foreach o $outs { puts $f ".meas tran s${i}_$o find v($o) at=[format %gn [expr {($i + 1) * $period - 0.5}]]" }
    incr i
}
# settled levels only: steps of at most 0.25 ns (the 0.2 ns input edges are
# breakpoints, so the solver still resolves them)
puts $f ".tran 0.02n [expr {[llength $steps] * $period}]n 0 0.25n\n.end"
close $f
set log [file join $work $cell.$corner.log]
catch {exec ngspice -b $deck >& $log}
set f [open $log]; set ltxt [read $f]; close $f
set bad 0
set i 0
set first ""
foreach s $steps e $expect {
    set got {}
    foreach o $outs {
        if {![regexp -line "^s${i}_[string tolower $o]\\s+=\\s+(\\S+)" $ltxt -> v]} { set v nan }
        if {![string is double -strict $v]} { lappend got ? } elseif {$v >= 0.9 * $vdd} { lappend got 1 } elseif {$v <= 0.1 * $vdd} { lappend got 0 } else { lappend got ? }
    }
    if {$got ne $e} {
        incr bad
        if {$first eq ""} { set first "step $i in=($s) out=($got) model=($e)" }
    }
    incr i
}
if {$bad} { puts "$corner FAIL $bad/[llength $steps] steps; first: $first"; exit 1 }
puts "$corner ok [llength $steps] steps"
