# The spec test (issue 15, item 3): compares with blocks/spec.tcl, by value,
#   - the spec itself: every corner's RC is the one its process pairs with
#     (rc_for_process), its rules file is the kit's <rc>.<family> file and exists, its
#     Liberty exists; no block limit is looser than the Liberty's;
#   - every block SDC (read by value: flow/spec_util.tcl sdc_values);
#   - every corner run's set-up record (build/blocks/<block>/sta_<corner>.setup: what
#     OpenSTA had, the Liberty it read, the RC rules file and its checksum) and the rules
#     file OpenRCX says it read in that run's log (sta_<corner>.log, RCX-0435);
#   - lib/thickhop__*.lib: default_max_transition and every output pin's max_capacitance,
#     and that both are the last index of the tables (the characterised range).
# Prints one line per comparison ("ok" or "MISMATCH"), then one last line ending in pass or
# FAIL; exits 1 on any mismatch, 2 if it could not run.
#   tclsh tests/spec_check.tcl [-spec FILE] [-sdc BLOCK=FILE]... [-records DIR]
#                              [-libs "FILE..."]
# -records DIR: the set-up records and logs are DIR/<block>/sta_<corner>.{setup,log}
# (default build/blocks).  The options point the test at copies (tests/gates/block.sh).
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/flow/spec_util.tcl

set specf $root/blocks/spec.tcl
set sdcs [dict create]
set records $root/build/blocks
set libs {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]; set x [lindex $argv [incr i]]
    switch -- $a {
        -spec    { set specf $x }
        -sdc     { lassign [split $x =] b f; dict set sdcs $b $f }
        -records { set records $x }
        -libs    { set libs $x }
        default  { puts stderr "spec_check: unknown option $a"; exit 2 }
    }
}
if {[catch {spec_load $specf} spec]} { puts "spec_check: $spec FAIL"; exit 2 }
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { puts "spec_check: PDK_ROOT is not set FAIL"; exit 2 }

set n 0; set bad 0
array set tally {}
# one comparison: AREA (tally group) WHAT GOT WANT
proc cmp {area what got want} {
    global n bad tally
    incr n
    if {![info exists tally($area)]} { set tally($area) {0 0} }
    lassign $tally($area) tn tb
    incr tn
    if {[value_eq $got $want]} {
        puts "$area $what spec=$want got=$got ok"
    } else {
        incr bad; incr tb
        puts "$area $what spec=$want got=$got MISMATCH"
    }
    set tally($area) [list $tn $tb]
}
proc get {r k} { expr {[dict exists $r $k] ? [dict get $r $k] : "(absent)"} }
proc fileval {path} { set f [open $path]; set t [read $f]; close $f; return $t }
set pdk $::env(PDK_ROOT)

# ---------------------------------------------------------------- the spec itself
set rcmap [dict get $spec rc_for_process]
set fam [dict get $spec rc family]
dict for {corner c} [dict get $spec corners] {
    set proc [lindex [split $corner _] 0]
    cmp spec "$corner rc (pairs with process $proc)" [dict get $c rc] \
        [expr {[dict exists $rcmap $proc] ? [dict get $rcmap $proc] : "no pairing for $proc"}]
    cmp spec "$corner rules file" [dict get $c rules] "rules.openrcx.sky130A.[dict get $c rc].$fam"
    cmp spec "$corner rules file exists" [file exists $pdk/[dict get $spec rc dir]/[dict get $c rules]] 1
    cmp spec "$corner liberty" [dict get $c liberty] "lib/thickhop__$corner.lib"
    cmp spec "$corner liberty exists" [file exists $root/[dict get $c liberty]] 1
}
set lim [dict create max_transition [dict get $spec liberty default_max_transition] \
                     max_capacitance [dict get $spec liberty output_max_capacitance]]
dict for {block b} [dict get $spec blocks] {
    dict for {k l} $lim {
        cmp spec "$block $k <= liberty's $l" [expr {[dict get $b $k] <= $l}] 1
    }
}

# ---------------------------------------------------------------- SDCs, by value
dict for {block b} [dict get $spec blocks] {
    set f [expr {[dict exists $sdcs $block] ? [dict get $sdcs $block] : "$root/[dict get $b sdc]"}]
    lassign [spec_ports $spec $block] ins outs
    set want [spec_expected $spec $block]
    if {[catch {sdc_values [fileval $f] $ins $outs} got]} {
        cmp sdc "$block [file tail $f] readable" [lindex [split $got \n] 0] readable
        continue
    }
    foreach k [lsort -unique [concat [dict keys $want] [dict keys $got]]] {
        cmp sdc "$block $k" [expr {[dict exists $got $k] ? [dict get $got $k] : "(absent)"}] \
            [expr {[dict exists $want $k] ? [dict get $want $k] : "(absent)"}]
    }
}

# ---------------------------------------------------------------- set-up records
set fixed {block corner liberty liberty.name rc.corner rc.rules rc.rules_md5 rc.spef
           rc.unannotated_loaded sdc ports.inputs ports.outputs sta.clock.period
           sta.clock.propagated sta.limit.max_slew sta.limit.max_capacitance sta.limit.max_fanout}
dict for {block b} [dict get $spec blocks] {
    lassign [spec_ports $spec $block] ins outs
    set want [spec_expected $spec $block]
    dict for {corner c} [dict get $spec corners] {
        set a "setup"
        set rf $records/$block/sta_$corner.setup
        if {![file exists $rf]} { cmp $a "$block $corner record exists" 0 1; continue }
        set r [record_read $rf]
        set rules [file normalize $pdk/[dict get $spec rc dir]/[dict get $c rules]]
        cmp $a "$block $corner block" [get $r block] $block
        cmp $a "$block $corner corner" [get $r corner] $corner
        cmp $a "$block $corner liberty read" [get $r liberty] [file normalize $root/[dict get $c liberty]]
        cmp $a "$block $corner liberty name" [get $r liberty.name] thickhop__$corner
        cmp $a "$block $corner rc corner" [get $r rc.corner] [dict get $c rc]
        cmp $a "$block $corner rc rules" [get $r rc.rules] $rules
        set md5 [expr {[file exists $rules] ? [lindex [exec md5sum $rules] 0] : "(no file)"}]
        cmp $a "$block $corner rc rules md5" [get $r rc.rules_md5] $md5
        cmp $a "$block $corner nets without RC" [get $r rc.unannotated_loaded] 0
        cmp $a "$block $corner sdc read" [get $r sdc] [file normalize $root/[dict get $b sdc]]
        cmp $a "$block $corner input ports" [lsort [get $r ports.inputs]] [lsort $ins]
        cmp $a "$block $corner output ports" [lsort [get $r ports.outputs]] [lsort $outs]
        cmp $a "$block $corner sta clock period" [get $r sta.clock.period] [dict get $b clock period]
        cmp $a "$block $corner sta clock propagated" [get $r sta.clock.propagated] [dict get $b clock propagated]
        foreach {k s} {max_slew max_transition max_capacitance max_capacitance max_fanout max_fanout} {
            cmp $a "$block $corner sta limit $k" [get $r sta.limit.$k] [dict get $b $s]
        }
        set keys [dict keys $want]
        foreach k [dict keys $r] { if {$k ni $fixed} { lappend keys $k } }
        set keys [lsort -unique $keys]
        foreach k $keys {
            cmp $a "$block $corner $k" [get $r $k] [expr {[dict exists $want $k] ? [dict get $want $k] : "(absent)"}]
        }
        # the rules file OpenRCX itself says it read in this run
        set lf $records/$block/sta_$corner.log
        set read "(no log)"
        if {[file exists $lf]} {
            set read "(no RCX-0435 line)"
            regexp {RCX-0435\] Reading extraction model file (\S+) } [fileval $lf] -> read
            set read [file normalize $read]
        }
        cmp rc "$block $corner OpenRCX read" $read $rules
    }
}

# ---------------------------------------------------------------- Liberty limits
if {$libs eq ""} { set libs [lsort [glob -nocomplain $root/[dict get $spec liberty files]]] }
if {$libs eq ""} { cmp lib "liberty files [dict get $spec liberty files] exist" 0 1 }
set mt [dict get $spec liberty default_max_transition]
set mc [dict get $spec liberty output_max_capacitance]
foreach lf $libs {
    set t [fileval $lf]
    set name [file tail $lf]
    set dmt "(absent)"
    regexp {\n\s*default_max_transition\s*:\s*([^;\s]+)\s*;} $t -> dmt
    cmp lib "$name default_max_transition" $dmt $mt
    # table templates: the last transition / load index must be the limit
    foreach {- tname body} [regexp -all -inline {(?:lu_table_template|power_lut_template)\s*\(\s*(\w+)\s*\)\s*\{([^\}]*)\}} $t] {
        foreach {vi idx} {variable_1 index_1 variable_2 index_2} {
            if {![regexp "$vi\\s*:\\s*(\\w+)" $body -> var]} continue
            if {![regexp "$idx\\s*\\(\\s*\"(\[^\"\]*)\"" $body -> vals]} continue
            set last [lindex [split $vals ", "] end]
            if {$var in {input_net_transition input_transition_time}} {
                cmp lib "$name $tname $idx ($var) last" $last $mt
            } elseif {$var eq "total_output_net_capacitance"} {
                cmp lib "$name $tname $idx ($var) last" $last $mc
            }
        }
    }
    # every output pin: max_capacitance (walk the groups by brace depth)
    set depth 0; set cell ""; set pin ""; set pdepth -1; set dir ""; set cap "(absent)"; set nout 0
    foreach line [split $t \n] {
        if {[regexp {^\s*cell\s*\(\s*"?([^\s")]+)"?\s*\)\s*\{} $line -> c]} { set cell $c }
        if {[regexp {^\s*pin\s*\(\s*"?([^\s")]+)"?\s*\)\s*\{} $line -> p]} {
            set pin $p; set pdepth $depth; set dir ""; set cap "(absent)"
        }
        if {$pin ne "" && $depth == $pdepth + 1} {
            regexp {^\s*direction\s*:\s*(\w+)\s*;} $line -> dir
            regexp {^\s*max_capacitance\s*:\s*([^;\s]+)\s*;} $line -> cap
        }
        incr depth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
        if {$pin ne "" && $depth == $pdepth} {
            if {$dir eq "output"} { cmp lib "$name $cell/$pin max_capacitance" $cap $mc; incr nout }
            set pin ""; set pdepth -1
        }
    }
    cmp lib "$name output pins checked (of 'direction : output')" $nout [regexp -all {direction\s*:\s*output\s*;} $t]
}

# ---------------------------------------------------------------- verdict
set parts {}
foreach a {spec sdc setup rc lib} {
    if {[info exists tally($a)]} { lassign $tally($a) tn tb; lappend parts "$a=[expr {$tn - $tb}]/$tn" }
}
set verdict [expr {$bad == 0 && $n > 0 ? "pass" : "FAIL"}]
puts "spec [join $parts { }] compared=$n mismatched=$bad $verdict"
exit [expr {$verdict ne "pass"}]
