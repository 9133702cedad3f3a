# Merge the per-cell Liberty groups of one corner into a library file.
# usage: tclsh liberty.tcl CORNER OUT.lib CELLGROUP.lib ...
# Deterministic (no dates, no paths): the committed lib/ copy must equal it.
set root [file dirname [file dirname [file normalize [info script]]]]
set argv [lassign $argv corner out]
lassign [dict get [source [file join $root templates corners.tcl]] thick_lib $corner] proc temp vdd vlow
# the table axes are char.tcl's: read them from there, one definition
set f [open [file join $root scripts char.tcl]]; set ct [read $f]; close $f
regexp -line {^set SLEWS \{([^\}]*)\}} $ct -> slews
regexp -line {^set LOADS \{([^\}]*)\}} $ct -> loads
source [file join $root thickhop bench.tcl]
set name thickhop__$corner
set h "/* thick-hop thick-oxide library (g5v0d10v5, 3.3 V), corner $corner:\n"
append h "   process $proc, $temp C, $vdd V.  Characterised by ngspice on the Magic-extracted\n"
append h "   layout of each cell (scripts/char.tcl).\n"
append h "   Supplies counted: leakage_power and cell_leakage_power are the power drawn from\n"
append h "   VPWR and VPB (the n-well tie) together, and for a level shifter from LVPWR too, at\n"
append h "   the DC operating point of each input state (a flop: 20 ms after its last edge);\n"
append h "   cell_leakage_power is the mean over the states.  Internal energy counts the same\n"
append h "   supplies, from before the input edge until every node has settled.  An output's\n"
append h "   rise_power / fall_power (related_pin, when) is the energy of the edge that makes\n"
append h "   it rise / fall, less C x VPWR^2 of every output that rises in that event (the\n"
append h "   table's load on this output; every other output carries 5 fF throughout).  An\n"
append h "   input pin's internal_power (no related_pin) is the energy of its edges that\n"
append h "   switch no output, in the state its `when` names; dfrtp_1's CLK groups hold the\n"
append h "   clock edges that leave Q unchanged, and its CLK->Q energy is the CLK rise that\n"
append h "   switches Q alone.  rise/fall_capacitance: the charge an input edge draws / its\n"
append h "   swing at 0.5 ns, 10 fF, the largest over the pin's arcs; capacitance their mean.\n"
append h "   A non-unate pin pair has one timing group per side state, each with its `when`.\n"
append h "   Setup/hold/recovery/removal: bisection (11 steps) for the least time at which Q\n"
append h "   is right 18 ns after the clock edge (0.25 ns slews, 5 fF).  tests/audit/\n"
append h "   CONVENTIONS.md defines every entry; tests/audit re-measures them independently.\n"
append h "   ngspice gmin = $bench::gmin S (its default, 1e-12 S, adds 3.3 pA per node at 3.3 V).\n"
append h "   Generated: do not edit. */\n"
append h "library ($name) {\n"
append h "  delay_model : table_lookup;\n  technology (cmos);\n  revision : 1.0;\n"
append h "  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  current_unit : \"1mA\";\n"
append h "  pulling_resistance_unit : \"1kohm\";\n  leakage_power_unit : \"1pW\";\n  capacitive_load_unit (1, pf);\n"
append h "  nom_process : 1.0;\n  nom_temperature : $temp;\n  nom_voltage : $vdd;\n"
append h "  operating_conditions ($corner) {\n    process : 1.0;\n    temperature : $temp;\n    voltage : $vdd;\n  }\n"
append h "  default_operating_conditions : $corner;\n"
foreach {p v} [list VPWR $vdd VGND 0 VPB $vdd VNB 0 LVPWR $vlow] { append h "  voltage_map ($p, $v);\n" }
foreach e {rise fall} {
    append h "  input_threshold_pct_$e : 50;\n  output_threshold_pct_$e : 50;\n"
    append h "  slew_lower_threshold_pct_$e : 20;\n  slew_upper_threshold_pct_$e : 80;\n"
}
append h "  slew_derate_from_library : 1.0;\n"
append h "  default_cell_leakage_power : 0;\n  default_fanout_load : 1;\n  default_inout_pin_cap : 0.002;\n"
append h "  default_input_pin_cap : 0.002;\n  default_output_pin_cap : 0;\n  default_leakage_power_density : 0;\n"
append h "  default_max_transition : [lindex $slews end];\n"
append h "  lu_table_template (thickhop_delay_7x7) {\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
append h "    index_1 (\"[join $slews {, }]\");\n    index_2 (\"[join $loads {, }]\");\n  }\n"
append h "  power_lut_template (thickhop_power_7x7) {\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n"
append h "    index_1 (\"[join $slews {, }]\");\n    index_2 (\"[join $loads {, }]\");\n  }\n"
append h "  power_lut_template (thickhop_ipower_7) {\n    variable_1 : input_transition_time;\n"
append h "    index_1 (\"[join $slews {, }]\");\n  }\n"
set body ""
foreach g [lsort $argv] {
    if {![file exists $g]} { error "liberty: missing cell group $g" }
    set f [open $g]; append body [read $f]; close $f
}
set f [open $out.tmp w]
puts -nonewline $f "$h$body}\n"
close $f
file rename -force $out.tmp $out
