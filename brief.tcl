# The brief of thick-hop as data (issue 30): every item the brief asks for, each with the
# result of `make test` that proves it.  scripts/unmet.tcl reads this file; `make unmet`
# writes UNMET.md from it: one row for every item whose proof is missing or failed in the
# last `make test`, then the figure rows of kitcompare.  No row of UNMET.md is typed by
# hand, and `make test` fails when UNMET.md differs from what the last run derives.
#
#   cells  {CELL KIND TEMPLATES ...}   the first release; KIND: logic (function, arcs,
#                                      sized by the delay bound), flop and shifter (function,
#                                      arcs, sized by a bench of their own), tie (function,
#                                      no arc), decap, phys (no function)
#   corners {CORNER ...}               the Liberty corners of the first release
#   item ID ISSUE TEXT PROOF           one item; ID and TEXT may hold %c% (cell), %t%
#                                      (template), %lib%, %top% (the cell's name in its
#                                      library), %corner%: the item is then one per cell,
#                                      (template,) (corner) of the kinds in ID's -kinds
#   each KINDS ?TEMPLATES? ?CORNERS?   before items: which cells the next items expand over
#
# A PROOF is a list of conditions, every one of which must hold (paths from the root):
#   pass FILE            FILE exists and its last line ends in " pass" (the check's verdict)
#   has FILE RE ...      FILE exists and every RE (a Tcl regexp, line by line) matches in it
#   hasnot FILE RE       FILE exists and RE matches nowhere in it
#   newer FILE THAN      FILE is not older than THAN (the check ran on the current artefact)
#   figure FILE KEY OP N FILE holds KEY=VALUE and VALUE OP N (OP: <= >= ==)
# A "pass" alone proves nothing: each item also names what the check writes while it runs
# (its report, log or damaged copy), so a result planted without its check is a row.
# ISSUE is the issue that is to deliver the item (- for what the first release has).

cells {
    tap      phys  {src thick}
    inv_1    logic {src thick}
    inv_2    logic {src thick}
    inv_4    logic {src thick}
    buf_2    logic {src thick}
    buf_4    logic {src thick}
    nand2_1  logic {src thick}
    nor2_1   logic {src thick}
    xor2_1   logic {src thick}
    mux2_1   logic {src thick}
    ha_1     logic {src thick}
    fa_1     logic {src thick}
    incdec_1 logic {src thick}
    pri_1    logic {src thick}
    dfrtp_1  flop  {src thick}
    conb_1   tie   {src thick}
    decap_4  decap {src thick}
    fill_1   phys  {src thick}
    fill_2   phys  {src thick}
    fill_4   phys  {src thick}
    lsup_1   shifter {thick}
}
corners {tt_025C_3v30 ss_100C_3v00 ff_n40C_3v60 tt_125C_3v30}

# ---- each cell of the first release, at each of its templates: layout and sign-off
each {logic flop shifter tie decap phys} {src thick}
item cell.%c%.%t% - {%c% at the %t% template: layout (.mag)} {
    has    build/%lib%/%top%.mag {^<< end >>$} {^string FIXED_BBOX }
    pass   build/%lib%/chk/%top%.result
}
item drc_magic.%c%.%t% - {%c% (%t%): Magic drc(full) clean between two taps} {
    pass   build/%lib%/chk/%top%.result
    has    build/%lib%/chk/%top%.result { magic=0 }
    has    build/%lib%/chk/%top%.drc {^magic_drc 0$}
    newer  build/%lib%/chk/%top%.drc build/%lib%/%top%.mag
}
item drc_klayout.%c%.%t% - {%c% (%t%): KLayout kit deck (feol, beol, offgrid) clean} {
    pass   build/%lib%/chk/%top%.result
    has    build/%lib%/chk/%top%.result { klayout=0 }
    has    build/%lib%/chk/%top%.lyrdb {<categories>}
    hasnot build/%lib%/chk/%top%.lyrdb {<item>}
    newer  build/%lib%/chk/%top%.lyrdb build/%lib%/%top%.mag
}
item lvs.%c%.%t% - {%c% (%t%): LVS (netgen) against its CDL, device count kept} {
    pass   build/%lib%/chk/%top%.result
    has    build/%lib%/chk/%top%.result { lvs=(match|ports) } { devices=([0-9]+)/\1 }
    has    build/%lib%/chk/%top%.lvs {Circuits match uniquely|Cell pin lists are equivalent}
    hasnot build/%lib%/chk/%top%.lvs {Property errors were found}
    newer  build/%lib%/chk/%top%.lvs build/%lib%/%top%.mag
}
item pins.%c%.%t% - {%c% (%t%): pins and their order kept, on tracks} {
    pass   build/%lib%/chk/%top%.result
    has    build/%lib%/chk/%top%.result { pins=ok }
    has    build/%lib%/chk/%top%.pins {^ok$}
    newer  build/%lib%/chk/%top%.pins build/%lib%/%top%.mag
}
item array.%c%.%t% - {%c% (%t%): abutted in the 2- and 3-row arrays, DRC clean, rails continuous} {
    pass   build/%lib%/chk/array.result
    has    build/%lib%/chk/array/array.list {^%top%$}
    newer  build/%lib%/chk/array/array.drc build/%lib%/%top%.mag
}
each {logic flop shifter tie} {src thick}
item func.%c%.%t% - {%c% (%t%): function on the extracted netlist at tt and ss} {
    pass   build/%lib%/chk/%top%.result
    has    build/%lib%/chk/%top%.result { func=tt:ok,ss:ok }
    has    build/%lib%/chk/%top%.func.tt {^tt ok}
    has    build/%lib%/chk/%top%.func.ss {^ss ok}
    newer  build/%lib%/chk/%top%.func.tt build/%lib%/%top%.mag
}
each {decap} {src thick}
item decap.%c%.%t% - {%c% (%t%): capacitance and leakage of the decap on its extraction} {
    pass   build/%lib%/chk/%top%.result
    has    build/%lib%/chk/%top%.result { func=decap:C=[0-9.]+fF,I=[-0-9.e]+pA,ok }
}

# ---- each view of each cell of the thick library
each {logic flop shifter tie decap phys} {thick}
item lef.%c% - {%c%: LEF macro, every pin on its layout shape} {
    pass   build/thickhop/chk/lef.result
    has    build/thickhop/thickhop.lef {^MACRO %top%$}
    has    build/thickhop/chk/lef/lefcheck.txt {^%top% ok$}
}
item verilog.%c% - {%c%: Verilog model (Icarus: compiles, matches the hand-written model)} {
    pass   build/thickhop/chk/verilog.result
    has    build/thickhop/thickhop.v {^module %top% }
    has    build/thickhop/chk/verilog.log {^%c% PASS }
}
item datasheet.%c% - {%c%: datasheet (figures re-measured by the independent audit)} {
    has    build/thickhop/datasheets/%c%.md {%c%}
    pass   build/thickhop/chk/audit.result
}
item leakage.%c% - {%c%: leakage report, source against target, at 25 C and 125 C} {
    has    build/thickhop/reports/leakage.txt {^%c% +[0-9]+ +[-0-9.e+]+ +[0-9.e+]+ +\S+ +[-0-9.e+]+ +[0-9.e+]+ }
    has    build/thickhop/leak/%c%.txt {^STATE 25 [0-9]+ } {^STATE 125 [0-9]+ }
    pass   build/thickhop/chk/audit.result
}
each {logic flop shifter tie decap phys} {thick} {tt_025C_3v30 ss_100C_3v00 ff_n40C_3v60 tt_125C_3v30}
item liberty.%c%.%corner% - {%c%: Liberty at %corner% (ngspice benches on the extraction)} {
    pass   build/thickhop/chk/liberty.result
    has    build/thickhop/chk/liberty.result {^liberty %corner% .* OpenSTA read ok, lib/ current=yes$}
    has    build/thickhop/lib/thickhop__%corner%.lib {^  cell \(%top%\) \{$}
    has    build/thickhop/char/%corner%/%c%.lib {^  cell \(%top%\) \{$}
}
each {logic flop shifter} {thick}
item verilog_specify.%c% - {%c%: Verilog specify paths equal the model's arcs (the flop's timing checks)} {
    pass   build/thickhop/chk/verilog.result
    has    build/thickhop/chk/verilog.log {^%c% PASS [0-9]+ (vectors, arcs match|steps)$}
}
item arc.%c% - {%c%: one arc re-simulated between table points within 10 % of the Liberty (tt)} {
    pass   build/thickhop/chk/liberty.result
    has    build/thickhop/chk/libchk/arc_%c%.txt {^arc .* pass$}
}
each {logic} {thick}
item sizing.%c% - {%c%: widths and L chosen for least leakage under the stated delay bound} {
    has    build/thickhop/reports/sizing.txt {^%c% +bound }
    pass   build/thickhop/chk/audit.result
    pass   build/thickhop/chk/size/%c%.result
}
each {flop shifter} {thick}
item sizing.%c% 31 {%c%: widths and L chosen for least leakage under a delay bound of its own} {
    has    build/thickhop/reports/sizing.txt {^%c% +bound }
    pass   build/thickhop/chk/audit.result
}

# ---- least leakage for real (issue 31)
item l31.lengths 31 {thick template: n and p gate lengths 0.5 to 2.0 um; cells of different L abut in every order, flipped and mirrored, DRC clean (Magic and KLayout)} {
    pass   build/thickhop/chk/labut.result
    has    templates/thick.tcl {lchoices +\{500 600 750 1000 1500 2000\}}
}
item l31.stacks 31 {thick template: two-device stacks of the n or p devices, DRC and LVS clean against the mapped CDL} {
    pass   build/thickhop/chk/stacks.result
    has    templates/thick.tcl {stacks +\{none n p\}}
}
item l31.sizing 31 {sizing searches Wn, Ln, Wp, Lp and stacking for least leakage at tt 125 C (25 C second) under 20 fF and FO4 delay bounds of 1.5x the kit's cell, Pareto front, floor and what sets it} {
    has    build/thickhop/reports/sizing.txt {^inv_1 +bound [0-9.]+ ns at 20 fF, [0-9.]+ ns FO4} {^  floor } {^  chosen, made of: 125 C: channel }
    pass   build/thickhop/chk/audit.result
    pass   build/thickhop/chk/sizing.result
}
item l31.flopaudit 31 {dfrtp_1's sizing block (CLK->Q and leakage of its Pareto rows) re-simulated by the independent audit} {
    has    build/audit/figaudit.txt {^flop sizing dfrtp_1 audited}
}
item l31.well 31 {every cell's n-well / p-substrate diode (the kit's ps2nw model) in its extraction, hence in every leakage bench, kitcompare and the Liberty, within 1 % of KLayout's well} {
    pass   build/thickhop/chk/well.result
}
item l31.kitcross 31 {independent re-simulation of inv_1 and nand2_1, ours and the kit's, well diode included, leakage within 2 %} {
    pass   build/thickhop/chk/kitcompare.result
    has    build/kitcompare/kitcross.txt {^kitcross: }
}
item l31.blockleak 31 {the proof block's leakage with its inputs held at 25 C and 125 C, before and after} {
    pass   build/blocks/chk/blockleak.result
    has    build/reports/blockleak.txt {^TOTAL before } {^TOTAL now }
}

# ---- lsup_1, the up-shifter of the first reference (section 4.2)
item lsup.benches - {lsup_1: swing, delay, lowest LVPWR, hold with LVPWR off, Monte Carlo, thin-oxide stress <= 1.98 V (100 ps edges)} {
    pass   build/thickhop/chk/lsup_1.bench.result
    has    build/thickhop/reports/lsup_1.txt {stress}
}
item lsup.stress_fastest_edge 32 {lsup_1: thin-oxide devices under 1.98 V at every corner with the fastest edge the 1.8 V domain makes (20 ps), and a defined power-up} {
    pass   build/thickhop/chk/lsup_1.stress.result
}

# ---- the planted faults the brief names (damage stage, build/damage/summary.txt)
item fault.incdec_swap - {planted fault: DN and A swapped in incdec_1, caught by LVS and the function check} {
    has    build/damage/summary.txt {^DN and A swapped \(incdec_1, thick\) .* caught$}
    has    build/damage/incdec_1_swap_dn_a/chk/thickhop__incdec_1.result { lvs=FAIL .*func=tt:FAIL,ss:FAIL}
}
item fault.mux_swap - {planted fault: S and A0 swapped in mux2_1, caught by LVS and the function check} {
    has    build/damage/summary.txt {^S and A0 swapped \(mux2_1, thick\) .* caught$}
    has    build/damage/mux2_1_swap_s_a0/chk/thickhop__mux2_1.result { lvs=FAIL .*func=tt:FAIL,ss:FAIL}
}
item fault.fa_carry_cut - {planted fault: the fa_1 carry node cut, caught by LVS and the function check} {
    has    build/damage/summary.txt {^carry node COB cut \(fa_1, thick\) .* caught$}
    has    build/damage/fa_1_cut_carry/chk/thickhop__fa_1.result { lvs=FAIL .*func=tt:FAIL,ss:FAIL}
}
item fault.thick_l015 - {planted fault: a thick gate at L 0.15 um, refused by the retargeter and caught when drawn} {
    has    build/damage/summary.txt {^thick gate L=0.15 um \(retarget\) .* caught$} {^thick gate L=0.15 um \(forced layout\) .* caught$}
    has    build/damage/refuse/log {L = 0.150 um is below}
    has    build/damage/short_l/chk/thickhop__nand2_1.result {magic=[1-9]|lvs=FAIL}
}
item fault.lsup_swing - {planted fault: an lsup_1 output short of full swing, caught by the swing check} {
    has    build/damage/summary.txt {^lsup_1 output stage on LVPWR .* caught$}
    has    build/damage/lsup_swing/bench.log {swing check failed}
}

# ---- the damaged copies CI makes
each {} {src thick}
item damage.spacing.%t% - {damaged copy (%t%): a spacing below the rule, caught by Magic and KLayout} {
    has    build/damage/summary.txt {^met1 spacing 0.10 um \(%t% nand2_1\) .* caught$}
    hasnot build/damage/spacing_%t%/chk/%lib%__nand2_1.drc {^magic_drc 0$}
    has    build/damage/spacing_%t%/chk/%lib%__nand2_1.lyrdb {<item>}
}
item damage.contact.%t% - {damaged copy (%t%): a node's only contact removed, caught by LVS} {
    has    build/damage/summary.txt {^gate contact of A removed \(%t% nand2_1\) .* caught$}
    hasnot build/damage/contact_%t%/chk/%lib%__nand2_1.lvs {Circuits match uniquely}
}
each {}
item damage.inputs_swapped - {damaged copy: two inputs swapped (mux2_1 S/A0, incdec_1 DN/A), caught} {
    has    build/damage/summary.txt {^S and A0 swapped \(mux2_1, thick\) .* caught$} {^DN and A swapped \(incdec_1, thick\) .* caught$}
    has    build/damage/mux2_1_swap_s_a0/chk/thickhop__mux2_1.lvs {.}
    hasnot build/damage/mux2_1_swap_s_a0/chk/thickhop__mux2_1.lvs {Circuits match uniquely}
}
item damage.node_cut - {damaged copy: an inner node cut (fa_1 carry), caught} {
    has    build/damage/summary.txt {^carry node COB cut \(fa_1, thick\) .* caught$}
    has    build/damage/fa_1_cut_carry/chk/thickhop__fa_1.lvs {.}
    hasnot build/damage/fa_1_cut_carry/chk/thickhop__fa_1.lvs {Circuits match uniquely}
}
item damage.lef_pin - {damaged copy: a LEF pin moved off its shape, caught by the LEF check} {
    has    build/damage/summary.txt {^LEF pin A moved 0.5 um off its shape \(thick\) .* caught$}
    has    build/damage_lef/moved/lefcheck.txt {FAIL pin A}
}
item damage.lib_delay - {damaged copy: a Liberty delay halved, caught by the arc re-simulation and the committed-copy comparison} {
    has    build/damage/summary.txt {^Liberty delay halved \(nand2_1 cell_rise\) .* caught$} {^Liberty delay halved, against committed copy .* caught$}
    has    build/damage/libdelay/bad.txt {FAIL}
}

# ---- the proof block: the locking-code logic of the second reference
item block.lockcode - {proof block lockcode: routed, DRC and LVS clean, timing met at every spec corner} {
    pass   build/blocks/chk/lockcode.result
    has    build/blocks/chk/lockcode.result { timing=pass magic=0 klayout=0/0 lvs=match sim=ok route_drc=0 }
}
item block.lockcode_lsup - {proof block: lsup_1 on every 1.8 V input (EN, DN), on the routed netlist} {
    pass   build/blocks/chk/lockcode.result
    has    build/blocks/lockcode/lockcode.route.v {^\s*thickhop__lsup_1 \S+ \(\.A\(EN\)} {^\s*thickhop__lsup_1 \S+ \(\.A\(DN\)}
    hasnot build/blocks/lockcode/lockcode.route.v {^(?!\s*thickhop__lsup_1 ).*\((EN|DN)\)}
}
item block.lockcode_sim - {proof block: exhaustive Icarus run of the routed netlist against the Python model (every count, every EN, DN)} {
    pass   build/blocks/chk/lockcode.result
    has    build/blocks/lockcode/sim_route.out {^SIM PASS [0-9]+ vectors}
    has    build/blocks/lockcode/sim_syn.out {^SIM PASS [0-9]+ vectors}
}

# ---- CI rules
item ci.lef_current - {CI: committed LEF equals the regenerated one} {
    pass   build/thickhop/chk/lef.result
    has    build/thickhop/chk/lef.result {lib/thickhop.lef current=yes}
}
each {} {} {tt_025C_3v30 ss_100C_3v00 ff_n40C_3v60 tt_125C_3v30}
item ci.lib_current.%corner% - {CI: committed Liberty at %corner% equals the regenerated one} {
    pass   build/thickhop/chk/liberty.result
    has    build/thickhop/chk/liberty.result {^liberty %corner% .* lib/ current=yes$}
    has    build/thickhop/chk/libchk/%corner%.cmp {^same$}
}
each {}
item ci.verilog_current - {CI: committed Verilog equals the regenerated one} {
    pass   build/thickhop/chk/verilog.result
    has    build/thickhop/chk/verilog.result {lib/thickhop.v current=yes}
}
item ci.arcs - {CI: one arc per cell re-simulated within 10 % of its table} {
    pass   build/thickhop/chk/liberty.result
    has    build/thickhop/chk/liberty.result {^liberty arcs .* \(limit 10 %\) pass$}
}
item ci.kitxor - {CI: no cell equal to a kit cell (XOR against every hd and hvl cell)} {
    pass   build/thickhop/chk/kitxor.result
    has    build/thickhop/chk/kitxor/report.txt {^equal pairs: 0$}
}
item ci.time 17 {CI within 60 minutes on 2 cores (the last clean-clone run, reports/ci.txt)} {
    figure reports/ci.txt cores <= 2
    figure reports/ci.txt seconds <= 3600
    figure reports/ci.txt exit == 0
}
item ci.gates - {every gate of make test just past and just inside its limit} {
    pass   build/chk/gates.result
    has    build/reports/gates.txt {^gate }
}
item ci.audit - {every Liberty entry type and reported figure re-measured by an independent simulation} {
    pass   build/thickhop/chk/audit.result
}
item ci.gmin - {leakage is device current: gmin far below it, every deck audited} {
    pass   build/thickhop/chk/gmin.result
    has    build/thickhop/chk/gmin/measure.txt {worst move}
}
item ci.well 31 {leakage counts the n-well diode: every extracted cell carries one per n-well (KLayout within 1 %), the model calibrated on the issue's well} {
    pass   build/thickhop/chk/well.result
    has    build/thickhop/chk/well/compare.txt {^wells: .* 0 disagree pass$}
    has    build/thickhop/chk/well/calibrate.txt {^calibration .* ok$}
}
item ci.nokit - {without the kit every entry point stops at once with one nokit: line} {
    pass   build/chk/nokit.result
    has    build/chk/nokit.txt {^gate nokit\.}
}

# ---- the next release
item next.detep 24 {next release: the dual-edge explicit-pulsed level-converting flip-flop (first reference, chapter 5)} {
    pass   build/thickhop/chk/thickhop__lsdetp_1.result
    has    build/thickhop/chk/thickhop__lsdetp_1.lvs {Circuits match uniquely}
}
item next.corner5v 25 {next release: the 5 V corners by make target (make corner5v: tt_025C_5v00, ss_100C_4v50, ff_n40C_5v50)} {
    pass   build/thickhop/chk/corner5v.result
    has    build/thickhop/lib/thickhop__tt_025C_5v00.lib {^library}
}
