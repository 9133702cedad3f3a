# Leakage of a block with its inputs held: every instance of the gate-level netlist in the
# state that the held inputs put it in (Icarus on the cells' Verilog models), summed from
# each cell's leakage per state (scripts/leak.tcl's STATE lines, tt 25 C and 125 C).
# usage: tclsh blockleak.tcl NETLIST.v TOP "PIN=V ..." LABEL=LEAKDIR ...
#   PIN=V: the inputs' held values after a reset pulse on RESET_B (if the block has one);
#   LEAKDIR: a folder of <cell>.txt leakage files (e.g. build/thickhop/leak, or a copy of
#   an earlier library's).  Prints one line per instance kind and a total per LABEL:
#   "TOTAL <label> <pW at 25 C> <pW at 125 C> <instances>".
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root thickhop bench.tcl]
set argv [lassign $argv net top held]
set work [file join $root build blockleak $top]
file mkdir $work
set f [open $net]; set t [read $f]; close $f
# instances: thickhop__<cell> <name> ( .PIN(net), ... );
set insts {}
foreach {- cell name body} [regexp -all -inline {thickhop__(\w+)\s+(\\\S+\s|\w+)\s*\(([^;]*)\)\s*;} $t] {
    lappend insts [list $cell [string trim $name] $body]
}
if {![llength $insts]} { puts stderr "blockleak: no thickhop instance in $net"; exit 1 }
# a testbench printing every instance's input pins after the inputs settle
set tb [file join $work tb.v]
set f [open $tb w]
puts $f "`timescale 1ns/1ps\nmodule tb;"
set ports {}
foreach {- d w p} [regexp -all -inline {(input|output)\s+(?:wire\s+)?(\[[^\]]+\]\s*)?(\w+)} [lindex [regexp -inline {module\s+\w+\s*\((.*?)\);} $t] 1]] {
    lappend ports $d $p [string trim $w]
}
set hv {}
foreach h $held { lassign [split $h =] p v; dict set hv $p $v }
foreach {d p w} $ports { puts $f "  [expr {$d eq "input" ? "reg" : "wire"}] $w $p;" }
puts $f "  $top dut ([join [lmap {d p w} $ports {format .%s(%s) $p $p}] {, }]);"
puts $f "  initial begin"
foreach {d p w} $ports {
    if {$d ne "input"} continue
    set v [expr {[dict exists $hv $p] ? [dict get $hv $p] : 0}]
    if {$p eq "RESET_B"} { puts $f "    $p = 0;" } else { puts $f "    $p = $v;" }
}
puts $f "    #20;"
if {[dict exists $hv RESET_B]} { puts $f "    RESET_B = [dict get $hv RESET_B];" }
puts $f "    #100;"
set i 0
foreach it $insts {
    lassign $it cell name body
    lassign [bench::model_io $cell] ins outs seq
    set pins [expr {$seq ? [concat $ins [lindex $outs 0]] : $ins}]
    # an escaped identifier (\g_cnt[0].u_ff) ends at a space
    set ref [expr {[string index $name 0] eq "\\" ? "dut.$name " : "dut.$name"}]
    if {[llength $pins]} {
        puts $f "    \$display(\"I $i [join [lmap p $pins {format %%b}] { }]\", [join [lmap p $pins {format %s.%s $ref $p}] {, }]);"
    } else {
        puts $f "    \$display(\"I $i\");"
    }
    incr i
}
puts $f "    \$finish;\n  end\nendmodule"
close $f
if {[catch {exec iverilog -g2012 -o $tb.vvp [file join $root lib thickhop.v] $net $tb} e]} { puts stderr "blockleak: iverilog: $e"; exit 1 }
set sim [exec vvp -n $tb.vvp]
set vals {}
foreach {- i v} [regexp -all -line -inline {^I (\d+) ?(.*)$} $sim] { dict set vals $i $v }
if {[dict size $vals] != [llength $insts]} { puts stderr "blockleak: [dict size $vals] of [llength $insts] instances simulated"; exit 1 }
# the state index of an instance: combinational cells, the inputs as bits (first input most
# significant); the flop, its position in bench::seq_states {D CLK RESET_B Q}
proc state_of {cell v} {
    lassign [bench::model_io $cell] ins outs seq
    if {[regexp {[xz]} $v]} { error "blockleak: an instance of $cell sees '$v' (an input not held)" }
    if {$seq} {
        set k [lsearch -exact [bench::seq_states] $v]
        if {$k < 0} { error "blockleak: $cell state {$v} is not a leakage state" }
        return $k
    }
    set k 0
    foreach b $v { set k [expr {2 * $k + $b}] }
    return $k
}
foreach lab $argv {
    lassign [split $lab =] label dir
    set tot(25) 0.0; set tot(125) 0.0
    set per {}
    set i 0
    foreach it $insts {
        set cell [lindex $it 0]
        set file [file join $dir $cell.txt]
        if {![file exists $file]} { puts stderr "blockleak: $label: no leakage file $file"; exit 1 }
        set lt [read [set ch [open $file]]]; close $ch
        set k [state_of $cell [dict get $vals $i]]
        foreach tc {25 125} {
            if {![regexp -line "^STATE $tc $k (\\S+)" $lt -> p]} { puts stderr "blockleak: $label: $cell has no state $k at $tc C in $file"; exit 1 }
            set tot($tc) [expr {$tot($tc) + $p}]
            dict set per $cell $tc [expr {([dict exists $per $cell $tc] ? [dict get $per $cell $tc] : 0.0) + $p}]
        }
        dict incr cnt $cell
        incr i
    }
    dict for {c d} $per { puts [format "CELL %s %s %d %.4g %.4g" $label $c [dict get $cnt $c] [dict get $d 25] [dict get $d 125]] }
    puts [format "TOTAL %s %.4g %.4g %d" $label $tot(25) $tot(125) [llength $insts]]
    unset cnt
}
