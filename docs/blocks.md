# Blocks: the proof block and the every-cell block (`flow/`, `blocks/`)

The two blocks built from the thick library, the block flow, its timing spec and its measured slack.

`make test` runs both blocks after the view checks (stage `blocks`; alone:
`make -f flow/blocks.mk blocks`). Details, platform and measured numbers are in
[`flow/README-blocks.md`](../flow/README-blocks.md). In short:

- `lockcode` (`blocks/lockcode.v`): the locking-code logic of the second reference, section
  III.B: a 6-bit up/down counter (6 `incdec_1` + 6 `dfrtp_1`, wrapping at both ends, CLK and
  active-low RESET_B in the thick domain) and the decoder D = max(count/4 - 2, 0) as a 2-bit
  shift. EN and DN come from the 1.8 V side, each through an `lsup_1`.
  `blocks/lockcode_model.py` is the Python model; Icarus runs the synthesized and the
  routed netlist against its 949 vectors (every count, every (EN, DN) in every state,
  reset mid-count, wrap at both ends; D checked every cycle).
- `everycell` (`blocks/everycell.v`): a 4-bit registered datapath using every row cell
  (the flow adds tap, decap_4, fill_1/2/4; `blocks/everycell.require` is checked against
  the routed DEF), 10001 vectors against its Python model.
- Flow: Yosys maps to the thick tt Liberty only (the netlists are checked for
  `thickhop__*` cells only); plain OpenROAD Tcl (`flow/pnr.tcl`) with the kit's tech LEF
  (layers and vias only) and `lib/thickhop.lef` (SITE `thickhop_site`, met1 tracks at
  0.37 um on the cells' pin tracks); taps every 58 sites; met1 rails and met4 straps; LVPWR
  on a met2 stripe of its own over the `lsup_1` column (one shifter per row, stacked);
  no CTS (one small clock, routed as a signal, propagated over its extracted wire in STA);
  TritonRoute. OpenSTA at tt, ss and ff with the routed wires extracted by OpenRCX with the
  kit's rules (tt nominal, ss max, ff min RC), against the timing spec (below). Magic merges
  the DEF with our cell layouts (flat GDS), `drc(full)` and the KLayout deck, extraction,
  netgen LVS against the synthesized netlist expanded with the cells' CDL.
- `tests/blocks_damage.sh` (run in the damage stage): swapped outputs, a changed model
  formula, swapped incdec_1 inputs in the routed netlist, swapped mux inputs, a cut CLK
  wire in the DEF, and `lsup_1`'s LVPWR tied to VPWR, each caught by simulation or LVS.
- **The blocks' timing spec.** `blocks/spec.tcl` is data only: one Tcl dict holding, per
  block, the clock (name, port, 40 ns, propagated), the input and output delays port by port
  (1 ns), input transition (0.5 ns), output load (5 fF), clock uncertainty (0.25 ns setup and
  hold), derates (0.95 / 1.05; both from OpenLane's defaults: the kit ships none) and the
  design-rule limits: 4.0 ns max transition and 0.08 pF max capacitance, the Liberty's own
  table ends (the blocks take no tighter ones; the kit's OpenLane configuration asks
  0.75 ns, which lockcode's `lsup_1` nets at 1.35 / 2.06 / 3.30 ns at ff / tt / ss would
  break), and a max fanout of 10 from the kit's OpenLane configuration. It also holds the
  corners: each Liberty corner names its RC corner and the kit's OpenRCX rules file
  (`libs.tech/openlane/rules.openrcx.sky130A.<rc>.calibre`, the family the kit's own
  configuration picks): tt with nominal, ss with max, ff_n40C_3v60 with min. The
  hand-written SDCs state every one of these numbers. `flow/sta.tcl` extracts the routed
  wires with OpenRCX at each corner (`extract_parasitics -ext_model_file`, written and
  read back as SPEF; no `set_wire_rc` estimate) and writes `sta_<corner>.txt` and a set-up
  record `sta_<corner>.setup`: what OpenSTA holds, read back through `write_sdc`, the
  Liberty it read and the rules file with its md5. `flow/spec_util.tcl verdict` is the one
  timing verdict of `flow/block.sh`: setup and hold slack >= 0 at every corner, no pin that
  OpenSTA marks VIOLATED for max slew, capacitance or fanout (counted from the full
  per-pin listing: `report_check_types -violators` leaves out what lies within 1e-15 SI of
  its limit, a capacitance 0.1 fF over it), and no loaded net without extracted RC.
  `tests/spec_check.tcl` (result `build/blocks/chk/spec.result`, after both blocks)
  compares everything with the spec by value: every SDC, read in a safe interpreter that
  refuses any command it does not know; each corner's set-up record and the rules file
  OpenRCX says it read; the spec's own RC pairing; and every Liberty's
  `default_max_transition`, output-pin `max_capacitance` and last table index.
  `tests/gates/block.sh` moves the period and the hold uncertainty so that the worst slack
  is -1 / +1 ps, moves each design-rule limit one step past and one step inside the worst
  pin, and runs the spec test on damaged copies (an SDC, a set-up record, the spec, a
  Liberty). Measured (extracted RC, this SDC): lockcode setup / hold slack 26.34 / 0.344 ns
  at tt, 19.29 / 0.164 ns at ss, 30.65 / 0.450 ns at ff (Fmax 73.2 / 48.3 / 106.9 MHz);
  everycell 29.97 / 0.344, 24.82 / 0.164, 33.11 / 0.450 ns (99.7 / 65.9 / 145.2 MHz).
  Against the former estimate the extracted RC costs 0.05-0.28 ns of setup slack; the
  uncertainty and derates 0.5-1.2 ns of setup and exactly 0.25 ns of hold.
- The library LEF lists each cell's mcon cuts as OBS (`scripts/lef_cuts.py`): Magic's
  `lef write` leaves them out, and TritonRoute once put a pin-access mcon 0.015 um from a
  cell's own mcon.

