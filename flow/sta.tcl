# Static timing of a routed thickhop block at one corner of blocks/spec.tcl (issues 6, 15).
# openroad -exit flow/sta.tcl
#   env: BLOCK OUT CORNER (a corner of the spec)  [SDC: default blocks/BLOCK.sdc]
#        [SPEC: default blocks/spec.tcl]  [ODB: default OUT/BLOCK.odb]
# The corner's Liberty and RC rules come from the spec (corners: Liberty corner -> RC
# corner -> the kit's OpenRCX rules file).  Wire parasitics are extracted from the routed
# database by OpenRCX with that rules file (extract_parasitics), written as SPEF and read
# back; the clock is propagated over its extracted RC (the SDC says so).
# Writes OUT/:
#   sta_<corner>.txt    the numbers the verdict reads (flow/spec_util.tcl block_verdict)
#   sta_<corner>.setup  the set-up record: what OpenSTA has (write_sdc read back by value),
#                       the Liberty and RC rules this run read (tests/spec_check.tcl)
#   sta_<corner>.sdc    OpenSTA's write_sdc;  sta_<corner>.rpt  worst paths;
#   sta_<corner>.drv    every pin's max slew / capacitance / fanout check
#   BLOCK_<corner>.spef the extracted parasitics
set root  [file dirname [file dirname [file normalize [info script]]]]
source $root/flow/spec_util.tcl
set block  $::env(BLOCK)
set out    $::env(OUT)
set corner $::env(CORNER)
set sdc    [expr {[info exists ::env(SDC)] ? $::env(SDC) : "$root/blocks/$block.sdc"}]
set specf  [expr {[info exists ::env(SPEC)] ? $::env(SPEC) : "$root/blocks/spec.tcl"}]
set odb    [expr {[info exists ::env(ODB)] ? $::env(ODB) : "$out/$block.odb"}]
set spec   [spec_load $specf]
if {![dict exists $spec corners $corner]} { error "corner $corner is not in $specf" }
set cs     [dict get $spec corners $corner]
set lib    $root/[dict get $cs liberty]
set rc     [dict get $cs rc]
set rules  $::env(PDK_ROOT)/[dict get $spec rc dir]/[dict get $cs rules]
set clk    [dict get $spec blocks $block clock name]
set tag    sta_$corner
# a result of an earlier run must not stand in for this one if this one stops
file delete -force $out/$tag.txt $out/$tag.setup $out/$tag.sdc $out/${block}_$corner.spef

read_db $odb
read_liberty $lib
read_sdc $sdc

# ---------------------------------------------------------------- parasitics (OpenRCX)
set spef $out/${block}_$corner.spef
define_process_corner -ext_model_index 0 $rc
extract_parasitics -ext_model_file $rules
write_spef $spef
read_spef $spef
# drivers OpenSTA finds without parasitics: only dangling outputs (no load, no wire) may be
report_parasitic_annotation -report_unannotated > $out/$tag.annot
set unann {}
set f [open $out/$tag.annot]
foreach line [split [read $f] \n] {
    if {[regexp {^\s+(\S+)\s*$} $line -> pin]} {
        set loads 0
        set p [get_pins -quiet $pin]
        if {$p ne ""} {
            set n [get_nets -quiet -of_objects $p]
        } else {
            # a top-level port: its net has the port's name
            set p [get_ports -quiet $pin]
            set n [expr {$p eq "" ? "" : [get_nets -quiet $pin]}]
        }
        if {$n ne "" && $n ne "NULL"} {   ;# an unconnected pin: get_nets gives "NULL"
            foreach q [get_pins -quiet -of_objects $n] {
                if {[get_property $q direction] eq "input"} { incr loads }
            }
            foreach q [get_ports -quiet -of_objects $n] {
                if {[get_property $q direction] eq "output"} { incr loads }
            }
        }
        if {$p eq "" || $loads > 0} { lappend unann $pin }
    }
}
close $f

# ---------------------------------------------------------------- timing
set period [get_property [get_clocks $clk] period]
set wns [worst_slack -max]
set whs [worst_slack -min]
# register-to-register only
set r2r $wns
set paths [find_timing_paths -from [all_registers -clock_pins] -to [all_registers -data_pins] -path_delay max]
if {[llength $paths] > 0} { set r2r [get_property [lindex $paths 0] slack] }
set fmax [expr {1000.0 / ($period - $wns)}]
set fmax_r2r [expr {1000.0 / ($period - $r2r)}]
report_checks -path_delay max -format full_clock_expanded -digits 4 > $out/$tag.rpt
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $out/$tag.rpt

# design rules: report_check_types lists every pin with its limit, value and slack
# (-max_count: all of them) and marks it VIOLATED when the slack is below 0; the verdict
# counts those.  Its -violators list leaves out slacks within OpenSTA's fuzzy zero
# (1e-15 in SI units: a capacitance 0.1 fF over its limit is not listed, a slew 1 ps over
# is); that count is kept beside it (sta_violators_*).
report_check_types -max_slew -max_capacitance -max_fanout -max_count 1000000 -digits 6 > $out/$tag.drv
report_check_types -max_slew -max_capacitance -max_fanout -violators -max_count 1000000 -digits 6 > $out/$tag.viol
proc sections {file} {
    # {kind {rows}}: kind = max_slew max_fanout max_capacitance; row = {pin limit value slack
    # VIOLATED|MET} in the report's order (worst first); a violated fanout prints no slack
    set d [dict create max_slew {} max_fanout {} max_capacitance {}]
    set kind ""
    set f [open $file]
    foreach line [split [read $f] \n] {
        if {[regexp {^max (slew|fanout|capacitance)\s*$} $line -> k]} { set kind max_$k; continue }
        if {$kind ne "" && [regexp {^(\S+)\s+(\S+)\s+(\S+)\s*(\S*)\s+\((VIOLATED|MET)\)\s*$} $line -> pin l v s st]} {
            dict lappend d $kind [list $pin $l $v $s $st]
        }
    }
    close $f
    return $d
}
set drv [sections $out/$tag.drv]
set viol [sections $out/$tag.viol]
proc nviol {rows} { set n 0; foreach r $rows { if {[lindex $r 4] eq "VIOLATED"} { incr n } }; return $n }

set f [open $out/$tag.txt w]
puts $f "corner $corner"
puts $f "period_ns $period"
puts $f [format "wns_ns %.6f" $wns]
puts $f [format "whs_ns %.6f" $whs]
puts $f [format "fmax_mhz %.1f" $fmax]
puts $f [format "r2r_slack_ns %.6f" $r2r]
puts $f [format "fmax_r2r_mhz %.1f" $fmax_r2r]
foreach k {max_slew max_capacitance max_fanout} {
    puts $f "viol_$k [nviol [dict get $drv $k]]"
    puts $f "sta_violators_$k [llength [dict get $viol $k]]"
    lassign [lindex [dict get $drv $k] 0] pin l v s
    puts $f "worst_$k $v limit $l slack $s pin $pin"
}
puts $f "rc_unannotated_loaded [llength $unann]"
puts $f "rc_unannotated_pins $unann"
close $f

# ---------------------------------------------------------------- set-up record
# OpenSTA's own constraints (write_sdc), read back by value with the spec's reader
write_sdc -no_timestamp -digits 6 $out/$tag.sdc
set ins {}; foreach p [all_inputs] { lappend ins [get_full_name $p] }
set outs {}; foreach p [all_outputs] { lappend outs [get_full_name $p] }
set f [open $out/$tag.sdc]; set sdctext [read $f]; close $f
# a constraint the spec's reader does not know is recorded, not dropped (spec_check fails on it)
if {[catch {sdc_values $sdctext $ins $outs} got]} {
    set got [dict create sdc.unreadable [list [lindex [split $got \n] 0]]]
}
set f [open $out/$tag.setup w]
puts $f "# set-up of the OpenSTA run $tag of $block (flow/sta.tcl); tests/spec_check.tcl compares it with blocks/spec.tcl"
puts $f "block $block"
puts $f "corner $corner"
puts $f "liberty [file normalize $lib]"
puts $f "liberty.name [get_name [get_libs *]]"
puts $f "rc.corner $rc"
puts $f "rc.rules [file normalize $rules]"
puts $f "rc.rules_md5 [lindex [exec md5sum $rules] 0]"
puts $f "rc.spef [file normalize $spef]"
puts $f "rc.unannotated_loaded [llength $unann]"
puts $f "sdc [file normalize $sdc]"
puts $f "ports.inputs $ins"
puts $f "ports.outputs $outs"
# read from OpenSTA's objects directly where it reports them
puts $f "sta.clock.period [get_property [get_clocks $clk] period]"
puts $f "sta.clock.propagated [get_property [get_clocks $clk] is_propagated]"
foreach k {max_slew max_capacitance max_fanout} {
    # the limit OpenSTA applies at the worst pin (its SDC limit and the Liberty's, the lower)
    puts $f "sta.limit.$k [lindex [dict get $drv $k] 0 1]"
}
dict for {k v} $got { puts $f "$k $v" }
close $f

puts "STA $corner (RC $rc, [file tail $rules]): period $period ns, worst setup slack [format %.4f $wns] ns, hold [format %.4f $whs] ns, Fmax [format %.1f $fmax] MHz (reg-to-reg [format %.1f $fmax_r2r] MHz), violators slew/cap/fanout [nviol [dict get $drv max_slew]]/[nviol [dict get $drv max_capacitance]]/[nviol [dict get $drv max_fanout]]"
