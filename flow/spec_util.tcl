# The block timing spec's readers and the block timing verdict (issue 15, item 3).
# Plain Tcl 8.6: sourced by flow/sta.tcl (OpenROAD) and tests/spec_check.tcl (tclsh), and
# run from the shell:
#     tclsh flow/spec_util.tcl verdict BLOCK DIR [SPEC]   # THE block timing verdict
#     tclsh flow/spec_util.tcl corners [SPEC]             # the spec's corner names
#     tclsh flow/spec_util.tcl get KEY... [-spec SPEC]    # one value of the spec
#
#   spec_load PATH              blocks/spec.tcl as a dict (comment lines dropped)
#   sdc_values TEXT INS OUTS    the constraints an SDC states, by value (flat dict)
#   spec_expected SPEC BLOCK    the same keys as the spec asks them
#   record_read PATH            a key/value file (sta_<corner>.setup / .txt) as a dict
#   block_verdict SPEC BLOCK DIR   {pass|FAIL lines}: slack and design-rule verdict

proc spec_load {path} {
    set f [open $path]; set text [read $f]; close $f
    set keep {}
    foreach line [split $text \n] {
        if {![regexp {^\s*#} $line]} { lappend keep $line }
    }
    set d [join $keep \n]
    if {[catch {dict size $d} err]} { error "spec $path is not one Tcl dict: $err" }
    foreach k {liberty rc corners blocks} {
        if {![dict exists $d $k]} { error "spec $path has no '$k'" }
    }
    return $d
}

# ---------------------------------------------------------------- SDC by value
# The SDC is run in a safe interpreter that knows only the commands the blocks' SDCs (and
# OpenSTA's write_sdc of them) use; every command records what it sets.  Anything else
# (an unknown command, option or object) is an error naming it: the check fails rather
# than skip a constraint it cannot read.  Keys (all values are numbers or names):
#   clock.count clock.name clock.port clock.period clock.waveform clock.propagated
#   input_delay.<port>.max/.min/.clock   output_delay.<port>.max/.min/.clock
#   input_transition.<port>   output_load.<port>
#   uncertainty.setup uncertainty.hold   derate.early derate.late
#   max_transition max_capacitance max_fanout
namespace eval sdcv {
    variable v
    variable ins
    variable outs
    variable clocks
}
proc sdcv::num {cmd x} {
    if {![string is double -strict $x]} { error "$cmd: '$x' is not a number" }
    return [expr {double($x)}]
}
# objects: {port NAME} {clock NAME} {design}
proc sdcv::get_ports {args} {
    variable ins; variable outs
    set pats [lindex $args end]
    if {[llength $args] != 1} { error "get_ports: unsupported options [lrange $args 0 end-1]" }
    set r {}
    foreach p $pats {
        # OpenSTA's patterns: * and ? are wildcards, brackets are bus indices
        set pp [string map {\\ \\\\ [ \\[ ] \\]} $p]
        set hit 0
        foreach n [concat $ins $outs] {
            if {[string match $pp $n]} { lappend r [list port $n]; set hit 1 }
        }
        if {!$hit} { error "get_ports: no port matches '$p'" }
    }
    return $r
}
proc sdcv::get_clocks {args} {
    variable clocks
    if {[llength $args] != 1} { error "get_clocks: unsupported options [lrange $args 0 end-1]" }
    set r {}
    foreach p [lindex $args 0] {
        set hit 0
        foreach n $clocks { if {[string match $p $n]} { lappend r [list clock $n]; set hit 1 } }
        if {!$hit} { error "get_clocks: no clock matches '$p'" }
    }
    return $r
}
proc sdcv::all_clocks {} { variable clocks; set r {}; foreach n $clocks { lappend r [list clock $n] }; return $r }
proc sdcv::all_inputs {} { variable ins; set r {}; foreach n $ins { lappend r [list port $n] }; return $r }
proc sdcv::all_outputs {} { variable outs; set r {}; foreach n $outs { lappend r [list port $n] }; return $r }
proc sdcv::current_design {args} { return [list [list design]] }
# a clock argument: a bare name (write_sdc) or clock objects
proc sdcv::clock_names {cmd objs} {
    variable clocks
    set r {}
    foreach o $objs {
        if {[llength $o] == 2 && [lindex $o 0] eq "clock"} { lappend r [lindex $o 1]
        } elseif {[llength $o] == 1 && $o in $clocks} { lappend r $o
        } else { error "$cmd: '$o' is not a clock" }
    }
    return $r
}
proc sdcv::ports_of {cmd objs} {
    set r {}
    foreach o $objs {
        if {[lindex $o 0] ne "port"} { error "$cmd: '$o' is not a port" }
        lappend r [lindex $o 1]
    }
    return $r
}
proc sdcv::design_only {cmd objs} {
    if {$objs ne [list [list design]]} { error "$cmd: only \[current_design\] is supported, not '$objs'" }
}
# split args into -flags (with the given value-taking options) and positionals
proc sdcv::opts {cmd args_ valopts flagopts} {
    set o [dict create]; set pos {}
    for {set i 0} {$i < [llength $args_]} {incr i} {
        set a [lindex $args_ $i]
        if {[string index $a 0] eq "-" && ![string is double -strict $a]} {
            if {$a in $valopts} { dict set o $a [lindex $args_ [incr i]]
            } elseif {$a in $flagopts} { dict set o $a 1
            } else { error "$cmd: unsupported option $a" }
        } else { lappend pos $a }
    }
    return [list $o $pos]
}
proc sdcv::create_clock {args} {
    variable v; variable clocks
    lassign [opts create_clock $args {-name -period -waveform} {-add}] o pos
    if {![dict exists $o -period]} { error "create_clock: no -period" }
    set ports [ports_of create_clock [join $pos]]
    set name [expr {[dict exists $o -name] ? [dict get $o -name] : [lindex $ports 0]}]
    lappend clocks $name
    dict incr v clock.count
    dict set v clock.name $name
    dict set v clock.port [join $ports]
    set p [num create_clock [dict get $o -period]]
    dict set v clock.period $p
    set w [expr {[dict exists $o -waveform] ? [dict get $o -waveform] : [list 0 [expr {$p / 2.0}]]}]
    dict set v clock.waveform [lmap x $w {num create_clock $x}]
    dict set v clock.propagated 0
}
proc sdcv::set_propagated_clock {objs} {
    variable v
    foreach c [clock_names set_propagated_clock $objs] { dict set v clock.propagated 1 }
}
proc sdcv::set_clock_uncertainty {args} {
    variable v
    lassign [opts set_clock_uncertainty $args {} {-setup -hold}] o pos
    lassign $pos u objs
    clock_names set_clock_uncertainty $objs
    set u [num set_clock_uncertainty $u]
    set both [expr {![dict exists $o -setup] && ![dict exists $o -hold]}]
    if {$both || [dict exists $o -setup]} { dict set v uncertainty.setup $u }
    if {$both || [dict exists $o -hold]} { dict set v uncertainty.hold $u }
}
proc sdcv::io_delay {kind cmd args_} {
    variable v
    lassign [opts $cmd $args_ {-clock} {-max -min -add_delay}] o pos
    lassign $pos d objs
    if {![dict exists $o -clock]} { error "$cmd: no -clock" }
    set clk [clock_names $cmd [dict get $o -clock]]
    set d [num $cmd $d]
    set both [expr {![dict exists $o -max] && ![dict exists $o -min]}]
    foreach p [ports_of $cmd $objs] {
        if {$both || [dict exists $o -max]} { dict set v $kind.$p.max $d }
        if {$both || [dict exists $o -min]} { dict set v $kind.$p.min $d }
        dict set v $kind.$p.clock $clk
    }
}
proc sdcv::set_input_delay {args} { io_delay input_delay set_input_delay $args }
proc sdcv::set_output_delay {args} { io_delay output_delay set_output_delay $args }
proc sdcv::set_input_transition {args} {
    variable v
    lassign [opts set_input_transition $args {} {}] o pos
    lassign $pos t objs
    set t [num set_input_transition $t]
    foreach p [ports_of set_input_transition $objs] { dict set v input_transition.$p $t }
}
proc sdcv::set_load {args} {
    variable v
    lassign [opts set_load $args {} {-pin_load}] o pos
    lassign $pos c objs
    set c [num set_load $c]
    foreach p [ports_of set_load $objs] { dict set v output_load.$p $c }
}
proc sdcv::set_timing_derate {args} {
    variable v
    lassign [opts set_timing_derate $args {} {-early -late}] o pos
    if {[llength $pos] != 1} { error "set_timing_derate: only a global derate is supported ($args)" }
    set d [num set_timing_derate [lindex $pos 0]]
    if {[dict exists $o -early] == [dict exists $o -late]} { error "set_timing_derate: give -early or -late" }
    dict set v derate.[expr {[dict exists $o -early] ? "early" : "late"}] $d
}
foreach {cmd key} {set_max_transition max_transition set_max_capacitance max_capacitance set_max_fanout max_fanout} {
    proc sdcv::$cmd {args} [string map [list @C $cmd @K $key] {
        variable v
        lassign [opts @C $args {} {}] o pos
        lassign $pos x objs
        design_only @C $objs
        dict set v @K [num @C $x]
    }]
}

# sdc_values TEXT INPUTS OUTPUTS -> dict (errors carry the offending command)
proc sdc_values {text ins outs} {
    set sdcv::v [dict create]
    set sdcv::ins $ins
    set sdcv::outs $outs
    set sdcv::clocks {}
    set i [interp create -safe]
    try {
        foreach c [$i eval {info commands}] {
            if {$c ni {set expr list lindex llength string if foreach incr}} { $i hide $c }
        }
        foreach c {create_clock set_propagated_clock set_clock_uncertainty set_input_delay
                   set_output_delay set_input_transition set_load set_timing_derate
                   set_max_transition set_max_capacitance set_max_fanout
                   get_ports get_clocks all_clocks all_inputs all_outputs current_design} {
            $i alias $c sdcv::$c
        }
        $i eval $text
    } finally {
        interp delete $i
    }
    return $sdcv::v
}

# the keys sdc_values gives, as the spec asks them for BLOCK
proc spec_expected {spec block} {
    set b [dict get $spec blocks $block]
    set e [dict create]
    set ck [dict get $b clock]
    dict set e clock.count 1
    dict set e clock.name [dict get $ck name]
    dict set e clock.port [dict get $ck port]
    set p [expr {double([dict get $ck period])}]
    dict set e clock.period $p
    dict set e clock.waveform [list 0.0 [expr {$p / 2.0}]]
    dict set e clock.propagated [dict get $ck propagated]
    foreach kind {input_delay output_delay} {
        dict for {port d} [dict get $b $kind] {
            dict set e $kind.$port.max $d
            dict set e $kind.$port.min $d
            dict set e $kind.$port.clock [dict get $ck name]
        }
    }
    foreach port [concat [dict get $ck port] [dict keys [dict get $b input_delay]]] {
        dict set e input_transition.$port [dict get $b input_transition]
    }
    foreach port [dict keys [dict get $b output_delay]] {
        dict set e output_load.$port [dict get $b output_load]
    }
    foreach k {setup hold} { dict set e uncertainty.$k [dict get $b uncertainty $k] }
    foreach k {early late} { dict set e derate.$k [dict get $b derate $k] }
    foreach k {max_transition max_capacitance max_fanout} { dict set e $k [dict get $b $k] }
    return $e
}
# the block's ports as the spec names them: {inputs outputs} (the clock port first)
proc spec_ports {spec block} {
    set b [dict get $spec blocks $block]
    list [concat [dict get $b clock port] [dict keys [dict get $b input_delay]]] \
         [dict keys [dict get $b output_delay]]
}

# equal by value: numbers (and lists of numbers) within 1e-9 relative, names exactly
proc value_eq {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b {
        if {[string is double -strict $x] && [string is double -strict $y]} {
            if {abs($x - $y) > 1e-9 * max(1.0, abs($x), abs($y))} { return 0 }
        } elseif {$x ne $y} { return 0 }
    }
    return 1
}

# a record: one "key value..." per line, '#' comments
proc record_read {path} {
    set f [open $path]; set t [read $f]; close $f
    set d [dict create]
    foreach line [split $t \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        regexp {^\s*(\S+)\s*(.*?)\s*$} $line -> k val
        dict set d $k $val
    }
    return $d
}

# ---------------------------------------------------------------- the block verdict
# THE verdict on a block's timing (flow/block.sh and tests/gates/block.sh call it):
# for every corner of the spec, DIR/sta_<corner>.txt (flow/sta.tcl) must exist and show
#   worst setup slack >= 0 and worst hold slack >= 0 (ns, OpenSTA, all path groups),
#   0 max-slew, 0 max-capacitance and 0 max-fanout violators (report_check_types),
#   0 loaded nets without extracted RC.
# Returns {pass|FAIL LINES}: one line per corner.
proc block_verdict {spec block dir} {
    set ok 1
    set lines {}
    foreach corner [dict keys [dict get $spec corners]] {
        set f $dir/sta_$corner.txt
        if {![file exists $f]} {
            set ok 0; lappend lines "$block $corner: no STA result ($f) FAIL"; continue
        }
        set r [record_read $f]
        set bad {}
        foreach {k cmp} {wns_ns {>= 0} whs_ns {>= 0} viol_max_slew {== 0} viol_max_capacitance {== 0}
                         viol_max_fanout {== 0} rc_unannotated_loaded {== 0}} {
            if {![dict exists $r $k] || ![string is double -strict [dict get $r $k]]} {
                lappend bad "$k missing"; continue
            }
            if {![expr "[dict get $r $k] $cmp"]} { lappend bad "$k=[dict get $r $k] (must be $cmp)" }
        }
        set s [format "setup %s ns, hold %s ns, violators slew/cap/fanout %s/%s/%s" \
            [getor $r wns_ns] [getor $r whs_ns] [getor $r viol_max_slew] \
            [getor $r viol_max_capacitance] [getor $r viol_max_fanout]]
        if {$bad eq ""} {
            lappend lines "$block $corner: $s pass"
        } else {
            set ok 0; lappend lines "$block $corner: $s: [join $bad {, }] FAIL"
        }
    }
    list [expr {$ok ? "pass" : "FAIL"}] $lines
}
proc getor {d k} { if {[dict exists $d $k]} { dict get $d $k } else { return ? } }

# ---------------------------------------------------------------- command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set args $::argv
    set specf $root/blocks/spec.tcl
    if {[set i [lsearch $args -spec]] >= 0} {
        set specf [lindex $args $i+1]; set args [lreplace $args $i $i+1]
    }
    switch -- [lindex $args 0] {
        verdict {
            lassign $args - block dir
            if {[llength $args] > 3} { set specf [lindex $args 3] }
            lassign [block_verdict [spec_load $specf] $block $dir] verdict lines
            foreach l $lines { puts $l }
            puts "$block timing $verdict"
            exit [expr {$verdict ne "pass"}]
        }
        corners {
            if {[llength $args] > 1} { set specf [lindex $args 1] }
            puts [dict keys [dict get [spec_load $specf] corners]]
        }
        get {
            puts [dict get [spec_load $specf] {*}[lrange $args 1 end]]
        }
        default {
            puts stderr "usage: tclsh flow/spec_util.tcl verdict BLOCK DIR \[SPEC\] | corners \[SPEC\] | get KEY... \[-spec SPEC\]"
            exit 2
        }
    }
}
