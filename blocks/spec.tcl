# The timing spec of the blocks (issue 15, item 3): data only, one place.
# Lines whose first non-blank character is '#' are comments; everything else is ONE Tcl
# dict (no commands, no substitution).  Read by flow/spec_util.tcl (spec_load), which
# flow/sta.tcl, flow/block.sh and tests/spec_check.tcl use.  Units: ns, pF.
#
# Who must agree with it (tests/spec_check.tcl compares each, by value):
#   blocks/<block>.sdc                 hand-written; states every constraint below
#   build/blocks/<block>/sta_<corner>.setup   what OpenSTA had in each corner run
#   lib/thickhop__*.lib                default_max_transition, output pins' max_capacitance
#   the RC rules file each corner run extracted with
#
# Sources of the numbers:
#   period, delays, transition, load: the blocks' design point (flow/README-blocks.md):
#     40 ns = 25 MHz, the level shifter's design point; 1 ns in/out = an upstream or
#     downstream flop's clock-to-Q; 0.5 ns input transition and 5 fF load = the sizing
#     bench's point (README, "delay bound": 0.5 ns, 5 fF per unit of drive).
#   uncertainty 0.25 ns setup and hold, derate 0.95 / 1.05: OpenLane's default base SDC
#     (CLOCK_UNCERTAINTY 0.25 ns, TIME_DERATING 5 %), the flow the kit's
#     libs.tech/openlane configuration is written for.  The clock is routed as a signal
#     (no CTS) and is propagated over its extracted RC, so the uncertainty is margin, not
#     the skew.
#   max_transition 4.0 ns, max_capacitance 0.08 pF: our Liberty's own limits (the last
#     index of its tables: beyond them OpenSTA would extrapolate).  The blocks take the
#     same limits, not tighter ones.
#   max_fanout 10: the kit's libs.tech/openlane/sky130_fd_sc_{hvl,hd}/config.tcl
#     (MAX_FANOUT_CONSTRAINT 10); our Liberty states no fanout limit.
#   RC: the kit's OpenRCX rules, libs.tech/openlane/rules.openrcx.sky130A.<rc>.calibre,
#     the family the kit's own libs.tech/openlane/config.tcl picks (RCX_RULES,
#     RCX_RULES_MIN, RCX_RULES_MAX: calibre when present, else spef_extractor).
#     tt pairs with nominal RC, ss (setup corner) with max, ff (hold corner) with min.

units {time ns capacitance pF}

liberty {
    files lib/thickhop__*.lib
    default_max_transition 4.0
    output_max_capacitance 0.08
}

rc {
    dir sky130A/libs.tech/openlane
    family calibre
}

# the RC corner each process corner pairs with (checked against every corner below)
rc_for_process {tt nom ss max ff min}

corners {
    tt_025C_3v30 {liberty lib/thickhop__tt_025C_3v30.lib rc nom rules rules.openrcx.sky130A.nom.calibre}
    ss_100C_3v00 {liberty lib/thickhop__ss_100C_3v00.lib rc max rules rules.openrcx.sky130A.max.calibre}
    ff_n40C_3v60 {liberty lib/thickhop__ff_n40C_3v60.lib rc min rules rules.openrcx.sky130A.min.calibre}
}

blocks {
    lockcode {
        sdc blocks/lockcode.sdc
        clock {name clk port CLK period 40.0 propagated 1}
        input_delay {EN 1.0 DN 1.0 RESET_B 1.0}
        output_delay {D[0] 1.0 D[1] 1.0 D[2] 1.0 D[3] 1.0 D[4] 1.0 D[5] 1.0}
        input_transition 0.5
        output_load 0.005
        uncertainty {setup 0.25 hold 0.25}
        derate {early 0.95 late 1.05}
        max_transition 4.0
        max_capacitance 0.08
        max_fanout 10
    }
    everycell {
        sdc blocks/everycell.sdc
        clock {name clk port CLK period 40.0 propagated 1}
        input_delay {RESET_B 1.0 IN_LV 1.0 I0 1.0 I1 1.0}
        output_delay {Q[0] 1.0 Q[1] 1.0 Q[2] 1.0 Q[3] 1.0 Y 1.0 T[0] 1.0 T[1] 1.0}
        input_transition 0.5
        output_load 0.005
        uncertainty {setup 0.25 hold 0.25}
        derate {early 0.95 late 1.05}
        max_transition 4.0
        max_capacitance 0.08
        max_fanout 10
    }
}
