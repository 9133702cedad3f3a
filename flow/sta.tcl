# Static timing of a routed thickhop block at one corner (issue 6).
# openroad -exit flow/sta.tcl   env: BLOCK OUT LIB (corner Liberty) CORNER SDC
# Wire parasitics: estimated from the placement (Steiner trees, the kit tech LEF's
# met2 resistance/capacitance per unit length, set_wire_rc), not extracted.
set block $::env(BLOCK)
set out $::env(OUT)
read_db $out/$block.odb
read_liberty $::env(LIB)
read_sdc $::env(SDC)
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met2
estimate_parasitics -placement
set period [get_property [get_clocks clk] period]
proc worst {kind args} {
    set w 1e30
    foreach p [find_timing_paths -path_delay $kind -group_path_count 1000 {*}$args] {
        set s [get_property $p slack]
        if {$s < $w} { set w $s }
    }
    return $w
}
set wns [worst max]
set whs [worst min]
# register-to-register only
set r2r $wns
set paths [find_timing_paths -from [all_registers -clock_pins] -to [all_registers -data_pins] -path_delay max]
if {[llength $paths] > 0} { set r2r [get_property [lindex $paths 0] slack] }
set fmax [expr {1000.0 / ($period - $wns)}]
set fmax_r2r [expr {1000.0 / ($period - $r2r)}]
report_checks -path_delay max -format full_clock_expanded -digits 3 > $out/sta_$::env(CORNER).rpt
report_checks -path_delay min -digits 3 >> $out/sta_$::env(CORNER).rpt
report_check_types -max_slew -max_capacitance -violators >> $out/sta_$::env(CORNER).rpt
set f [open $out/sta_$::env(CORNER).txt w]
puts $f [format "corner %s period_ns %.3f wns_ns %.3f whs_ns %.3f fmax_mhz %.1f r2r_slack_ns %.3f fmax_r2r_mhz %.1f" \
    $::env(CORNER) $period $wns $whs $fmax $r2r $fmax_r2r]
close $f
puts "STA $::env(CORNER): period $period ns, worst setup slack [format %.3f $wns] ns, hold [format %.3f $whs] ns, Fmax [format %.1f $fmax] MHz (reg-to-reg [format %.1f $fmax_r2r] MHz)"
