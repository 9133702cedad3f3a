# Gates

Every gate of `make test` at its limit: the cases just past it that must fail and just inside it that must pass. The checks themselves are in [checks.md](checks.md).

## Gates at their limits

Every gate of `make test` has cases just past its limit, on each side and of each kind,
which must fail, and cases just inside, which must pass (`tests/gates/`, stage `gates`,
after the planted faults). Each case script (`cell.sh`, `view.sh`, `bench.sh`,
`limits.sh`, `block.sh`, `setup.sh`, `planted.sh`, `unmet.sh`, `well.sh`) runs the check's own code on a case input
(the project's inputs in `tests/cases/gates/`, the rest derived from the built
library in `build/gates/`) and prints what the gate did with it; `tests/gates/run.sh`
collects them into `build/reports/gates.txt` and fails when a case's outcome is not what
it must be, or when this table and the cases run differ (every case named here must have
run with the outcome its column gives, every case run must be named here, and every gate
has cases on both sides). Numeric limits are written into the cases as numbers (1.105,
0.135 um, 1.99 V), never read from the check's own constant, so a loosened check fails its
case; where a self-test places its cases around the check's constant (gmin, kitcompare,
kitcross, the audit), the case `limit` (`tests/gates/limits.sh`) compares that constant
with the number this table gives. Gates that allow no difference at all (a connection, a function, a block's netlist)
are crossed by the smallest planted fault (`tests/damage.sh`, case `planted`) and
passed by the built library (case `built`).

| gate | what it compares | limit | sides | must fail (just past) | must pass (just inside) |
|---|---|---|---|---|---|
| `drc.magic` | Magic `drc(full)` count of a cell between two taps (the arrays and blocks use the same check) | 0 errors | one-sided | `met1-space135nm-src`, `met1-space135nm-thick`, `met1-width135nm-src`, `met1-width135nm-thick` | `met1-space140nm-src`, `met1-space140nm-thick`, `met1-width140nm-src`, `met1-width140nm-thick` |
| `drc.klayout` | the kit's KLayout deck (`feol`, `beol`, `offgrid` on) on the same GDS | 0 items | one-sided | `met1-space135nm-src`, `met1-space135nm-thick`, `met1-width135nm-src`, `met1-width135nm-thick` | `met1-space140nm-src`, `met1-space140nm-thick`, `met1-width140nm-src`, `met1-width140nm-thick` |
| `lvs.property` | netgen with the kit's set-up: W and L of each device, layout against the mapped CDL | the kit's tolerance, 1 % | two-sided | `w1.015`, `w0.985`, `l1.015`, `l0.985` | `w1.005`, `w0.995`, `l1.005`, `l0.995`, `unchanged` |
| `lvs.match` | netgen: the circuits match uniquely | no connection moved | exact | `series-gates-swapped` | `unchanged` |
| `lvs.cut` | netgen on a layout that lost a contact | no connection lost | exact | `planted` | `built` |
| `cell.devices` | devices in the mapped CDL against the source CDL, plus one per stacked pair the mapped CDL lists (`* stacked:`) | equal | two-sided | `minus1`, `plus1`, `stacked-minus1`, `stacked-unlisted` | `equal`, `stacked-equal` |
| `pins.track` | every signal pin's li1 label covers a track position (x on a site centre, y on a met1 track) | on the position, to the 5 nm grid | two-sided, x and y | `x+1step-src`, `x-1step-src`, `y+1step-src`, `y-1step-src`, `x+1step-thick`, `x-1step-thick`, `y+1step-thick`, `y-1step-thick` | `on-track-src`, `on-track-thick` |
| `pins.order` | pin names and order against the source CDL | equal | exact | `swapped` | `same` |
| `char.window` | the switching output at the end of each energy window of `scripts/char.tcl` (tests/audit/CONVENTIONS.md), inv_1 behind an RC with one edge made fast (`tests/gates/char.sh`) | within 2 % of VPWR of its rail, else no Liberty group | one-sided per window end (falling, rising) | `fall.past2.1pct`, `rise.past2.1pct` | `fall.inside1.8pct`, `rise.inside1.8pct`, `built` |
| `func.level` | each settled output after extraction, against the Verilog model, at tt and ss | a 1 is >= 0.9 VPWR, a 0 is <= 0.1 VPWR | two-sided (one bound per rail) | `high0.895-tt`, `high0.895-ss`, `low0.105-tt`, `low0.105-ss` | `high0.905-tt`, `high0.905-ss`, `low0.095-tt`, `low0.095-ss` |
| `func.logic` | function after extraction of cells with a logic fault drawn in | every step equal to the model | exact | `planted` | `built` |
| `decap.cap` | `decap_4` capacitance VPWR-VGND (AC, 1 MHz, tt 25 C) | >= 0.5 fF | one-sided | `cap0.495fF` | `cap0.505fF` |
| `decap.leak` | `decap_4` DC current from VPWR | <= 1 nA | one-sided | `leak1.01nA` | `leak0.99nA` |
| `labut.hvi_edge` | the rows of cells of different gate length (`scripts/labut.sh`, inv_1 at the shortest and the longest L): Magic `drc(full)` and the KLayout deck with the long-L cell's thick-oxide marking (HVI) moved at one edge | HVI flush with the cell edge (0 errors) | each edge | `right-short5nm`, `left-short5nm` | `flush` |
| `labut.pairs` | the pairs of variants side by side in those rows, read back from the rows as placed | every required pair | exact | `one-pair-missing` | `all-pairs` |
| `array.rails` | one VPWR and one VGND net per row of the abutment arrays | 1 each | exact | `planted` | `built` |
| `build.input` | a malformed source, an unknown device, a row or island the template cannot hold: stopped with the cell and cause, no view left | refused | exact | `planted` | `built` |
| `arc.delay` | one arc per cell re-simulated at 0.35 ns / 7 fF against the table's bilinear interpolation, rise and fall | 10 % of the simulated delay | two-sided | `rise1.105`, `rise0.895`, `fall1.105`, `fall0.895` | `rise1.095`, `rise0.905`, `fall1.095`, `fall0.905` |
| `libcmp.number` | regenerated Liberty against `lib/`, token by token | words equal, numbers within 0.1 % | two-sided | `x1.00105`, `x0.99895`, `word` | `x1.00095`, `x0.99905`, `same` |
| `sta.read` | OpenSTA `read_liberty` of every corner | no error, no warning | one-sided | `warning` | `clean` |
| `lef.pin` | every LEF PORT RECT covered by its net's layout on its layer (nm) | 1 dbu (0.001 um) | each side | `grow1dbu-left`, `grow1dbu-right`, `grow1dbu-bottom`, `grow1dbu-top`, `pin-missing` | `exact`, `shrink1dbu` |
| `views.current` | `lib/thickhop.lef` and `lib/thickhop.v` against the regenerated views | byte for byte | exact | `lef.one-char`, `verilog.one-char` | `lef.same`, `verilog.same` |
| `kitxor.equal` | diffusion, poly and met1 XOR of every cell against every hd and hvl cell, 8 orientations | not equal | exact | `copy` | `one-step-off` |
| `verilog.model` | `lib/thickhop.v`: compiles, matches every model over every vector, specify paths equal the arcs | exact | exact | `planted` | `built` |
| `audit.planted` | the independent audit on a Liberty or report with a planted error | caught | exact | `planted` | `built` |
| `block.flow` | a block's gate simulation, LVS and model with a planted error | caught | exact | `planted` | `built` |
| `release.unmet` | `make release` against the rows of `UNMET.md` | 0 rows | one-sided | `one-row` | `no-row` |
| `block.setup_slack` | worst setup (and recovery) slack of the routed lockcode over every spec corner (OpenSTA, OpenRCX parasitics), period moved | >= 0 ns | one-sided | `slack-1ps` | `slack+1ps` |
| `block.hold_slack` | worst hold (and removal) slack over every spec corner, hold uncertainty moved | >= 0 ns | one-sided | `slack-1ps` | `slack+1ps` |
| `block.max_slew` | pins whose slew is over the max transition (every pin, every corner), the SDC limit moved to the worst pin's slew -/+ 1 ps | 0 pins | one-sided | `slew-over-limit` | `slew-at-limit` |
| `block.max_capacitance` | pins whose load is over the max capacitance, the limit moved to the worst pin's -/+ 0.1 fF | 0 pins | one-sided | `cap-over-limit` | `cap-at-limit` |
| `block.max_fanout` | pins whose fanout is over the max fanout, the limit at the worst fanout - 1 / equal to it | 0 pins | one-sided | `fanout-over-limit` | `fanout-at-limit` |
| `spec.sdc` | every block SDC, read by value, against `blocks/spec.tcl` (clock, delays, transition, load, uncertainty, derates, limits; nothing else) | equal (1e-9 relative) | two-sided | `period+1ps`, `period-1ps`, `input-delay+1ps`, `extra-constraint` | `unchanged`, `same-values-rewritten` |
| `spec.derate` | early / late derate in the SDC and in each corner run's set-up record (OpenSTA's `write_sdc`) | equal | two-sided | `sdc-late+0.001`, `setup-early-0.001` | `unchanged` |
| `spec.rc_pair` | each corner's RC (tt nominal, ss max, ff min) and the kit's rules file: in the spec, in each run's set-up record (path and md5) and in OpenRCX's log | equal | exact | `record-swap-tt-ss`, `spec-swap-tt-ss` | `unchanged` |
| `spec.lib_limits` | `lib/thickhop__*.lib`: `default_max_transition`, every output pin's `max_capacitance`, the last table indices | equal to the spec (4.0 ns, 0.08 pF) | two-sided | `default-max-transition+1ps`, `pin-max-capacitance+0.1fF` | `unchanged` |
| `lsup.swing` | lsup_1 X 30 ns after each A edge, against VPWR (ngspice `ok` of every pulse, and bench 2's swing check in Tcl) | X >= 0.95 VPWR after a rise, X <= 0.05 VPWR after a fall | two-sided (one bound per rail) | `spice.high0.945`, `tcl.high0.945`, `spice.low0.055`, `tcl.low0.055` | `spice.high0.955`, `tcl.high0.955`, `spice.low0.045`, `tcl.low0.045` |
| `lsup.delay` | lsup_1 50 % delays A (LVPWR/2) -> X (VPWR/2), rise and fall (ngspice `ok`) | 0 < delay < 20 ns | two-sided | `spice.rise20.1ns`, `spice.fall20.1ns`, `spice.rise0ns`, `spice.fall0ns`, `spice.rise-0.1ns`, `spice.fall-0.1ns`, `spice.rise-unmeasured`, `spice.fall-unmeasured` | `spice.rise19.9ns`, `spice.fall19.9ns`, `spice.both1ns` |
| `lsup.stress` | lsup_1 worst abs(V) over time between two terminals of a thin-oxide device, per terminal pair (dg ds db gs gb sb, and a terminal on node 0) | <= 1.98 V | two-sided (either polarity) | `dg.pos1.99V`, `dg.neg1.99V`, `dg.pos1.981V`, `ds.pos1.99V`, `ds.neg1.99V`, `ds.pos1.981V`, `db.pos1.99V`, `db.neg1.99V`, `db.pos1.981V`, `gs.pos1.99V`, `gs.neg1.99V`, `gs.pos1.981V`, `gb.pos1.99V`, `gb.neg1.99V`, `gb.pos1.981V`, `sb.pos1.99V`, `sb.neg1.99V`, `sb.pos1.981V`, `gs.gnd.pos1.99V` | `dg.pos1.97V`, `dg.neg1.97V`, `dg.pos1.979V`, `ds.pos1.97V`, `ds.neg1.97V`, `ds.pos1.979V`, `db.pos1.97V`, `db.neg1.97V`, `db.pos1.979V`, `gs.pos1.97V`, `gs.neg1.97V`, `gs.pos1.979V`, `gb.pos1.97V`, `gb.neg1.97V`, `gb.pos1.979V`, `sb.pos1.97V`, `sb.neg1.97V`, `sb.pos1.979V`, `gs.gnd.pos1.97V` |
| `lsup.hold` | lsup_1 X over a 100 ms hold with LVPWR off (at 100 ms, min and max from 1.1 us) | within 5 % of the rail it held (>= 0.95 VPWR or <= 0.05 VPWR throughout) | one-sided per held state | `hold1.min0.945`, `hold1.end0.945`, `hold1.lost`, `hold0.max0.055`, `hold0.end0.055`, `hold0.lost` | `hold1.min0.955`, `hold0.max0.045` |
| `lsup.lowest` | lsup_1 lowest working LVPWR per corner, the 25 mV downward scan from 1.80 V (ngspice) and its verdict | a working grid point at or below 1.80 V | one-sided | `top1.800fails`, `top1.800fails.below` | `top1.800works`, `all`, `mid1.225` |
| `size.d20` | sizing candidates' worst 50 % delay at 20 fF over every arc, rise and fall (choice among candidates) | <= 1.35 x the reference cell's (1.5 x, x 0.90 for the layout's wiring), 1 ps grid; every arc delay > 0 | one-sided (plus delay > 0) | `ref0.264.past0.5pct`, `ref0.264.arc.riseonly.past0.5pct`, `ref0.264.arc.fallonly.past0.5pct`, `ref0.501.past0.5pct`, `ref0.501.arc.riseonly.past0.5pct`, `ref0.501.arc.fallonly.past0.5pct`, `arc.zero`, `arc.negative`, `arc.unmeasured`, `arc.none` | `ref0.264.atbound`, `ref0.264.inside0.5pct`, `ref0.264.arc.both.inside0.5pct`, `ref0.501.atbound`, `ref0.501.inside0.5pct`, `ref0.501.arc.both.inside0.5pct` |
| `size.fo4` | sizing candidates' FO4 delay (the cell driven by a copy of itself, driving four) | <= 1.35 x the reference's FO4, 1 ps grid | one-sided | `ref0.264.past0.5pct`, `ref0.501.past0.5pct` | `ref0.264.atbound`, `ref0.264.inside0.5pct`, `ref0.501.atbound`, `ref0.501.inside0.5pct` |
| `size.search` | the search: least leakage at 125 C first (25 C second), a less leaky candidate not simulated keeps the choice open, the skip rule (slower: same stack, no wider, no shorter), no candidate meeting the bounds stops naming the cell, the Pareto front | exact | exact | `unsimulated.less.leaky`, `slower.wider.n`, `slower.shorter.p`, `slower.other.stack`, `mux2_1.none.past0.5pct`, `inv_1.none.past0.5pct`, `pareto.dominated` | `skipped.less.leaky`, `second.key`, `slower.narrower.longer`, `slower.same`, `pareto.front` |
| `size.cert` | the committed sizing's certificate (`sizing/CELL.cert`, `scripts/size.tcl -check`), on inv_1's: the choice meets both bounds on every arc, each witness misses its bound on its arc, each refused sizing is refused again, every candidate leaking less than the choice is refused or slower than a witness | exact (cover), one-sided (bounds, 1 ps grid) | exact | `witness.dropped`, `witness.meets`, `chosen.moreleaky`, `chosen.misses`, `refused.drawn`, `bound.witness`, `othercell` | `asbuilt`, `bound.past1ps` |
| `size_seq.capture` | the flop's sizing candidates (`scripts/size_seq.tcl`): Q after capturing D = 1, 0, 1 (held through each CLK fall) and after RESET_B clears it; a candidate missing a level misses the bound | a 1 is >= 0.9 VPWR, a 0 is <= 0.1 VPWR | two-sided (one bound per rail) | `capture1.past`, `capture0.past`, `recapture1.past`, `clear.past`, `unmeasured`, `missing` | `capture1.inside`, `capture0.inside`, `recapture1.inside`, `clear.inside` |
| `size_seq.bound` | the flop's CLK->Q at 20 fF, the worse of Q rise and fall, against the kit's flop measured in the same deck (choice among candidates) | <= 1.5 x 0.90 x the reference's (1 ps grid), every delay > 0, every less leaky candidate simulated or skipped | one-sided (plus delay > 0) | `rise.past0.5pct`, `fall.past0.5pct`, `rise.zero`, `fall.negative`, `rise.unmeasured`, `none.past0.5pct`, `unsimulated.less-leaky` | `atbound`, `both.inside0.5pct`, `skipped.less-leaky`, `limit` |
| `size_seq.held` | a leakage state of the flop's steered DC sweep: Q held its value | a 1 is >= 0.9 VPWR, a 0 is <= 0.1 VPWR | two-sided (one bound per rail) | `q1.0.895`, `q0.0.105`, `q1.unmeasured` | `q1.0.905`, `q0.0.095` |
| `size_seq.proof` | the flop's DC leakage sum against `bench::seq_leak`'s transient (`size_seq.tcl proof`) | 2 % of the larger | two-sided | `high2.05pct`, `low2.05pct`, `x2` | `high1.95pct`, `low1.95pct`, `equal` |
| `size_seq.fit` | a flop sizing candidate's estimated cell width (each column its longest L + 0.94 um on half sites) against the row's tap span (`templates/thick.tcl`); beyond 1.2 spans dropped unbuilt, a choice beyond 0.7 spans built before it is taken (the engine refuses a cell wider than the span) | <= 29.0 um (x 1.2 for the estimate) | one-sided | `past29.001um`, `past1site`, `flop.L2000` | `at29.000um`, `inside28.999um`, `flop.L500`, `flop.nL600`, `limit` |
| `size_seq.bins` | a model bin kept in the library of a sizing deck for a device of L and W | the bin's closed L and W ranges (to 1e-9) | two-sided, L and W | `l.below1e-6`, `l.above1e-6`, `w.below1e-6`, `w.above1e-6` | `inside`, `l.at.min`, `l.at.max`, `w.at.min`, `w.at.max` |
| `gmin.move` | leakage per state at gmin against gmin / 1000 | moves <= 1 % (of the larger) | two-sided | `1.0.up1.05pct`, `1.0.down1.05pct`, `1.0.sign`, `1.0.tozero`, `1.0.fromzero`, `0.0128.up1.05pct`, `0.0128.down1.05pct`, `0.0128.sign`, `0.0128.tozero`, `0.0128.fromzero` | `1.0.up0.95pct`, `1.0.down0.95pct`, `0.0128.up0.95pct`, `0.0128.down0.95pct`, `bothzero`, `limit` |
| `gmin.audit` | `.option gmin=` of every ngspice deck under build/ | equals the benches' gmin (1e-20 S) | exact (two-sided) | `high1000x`, `low1000x`, `high1.1x`, `low0.9x`, `default`, `commented`, `notanumber` | `set`, `set.otherspelling`, `limit` |
| `kitcompare.target` | ratio ours / kit per target (leak125, leak25, delay20, fo4, sites; issue 31) | <= 0.2, 0.1, 1.5, 1.5, 1.0 | one-sided | `leak125.past0.1pct`, `leak125.past0.5pct`, `leak125.kitzero`, `leak25.past0.1pct`, `leak25.past0.5pct`, `leak25.kitzero`, `delay20.past0.1pct`, `delay20.past0.5pct`, `delay20.kitzero`, `fo4.past0.1pct`, `fo4.past0.5pct`, `fo4.kitzero`, `sites.past0.1pct`, `sites.past0.5pct`, `sites.kitzero` | `leak125.inside0.5pct`, `leak125.at`, `leak125.bothzero`, `leak25.inside0.5pct`, `leak25.at`, `leak25.bothzero`, `delay20.inside0.5pct`, `delay20.at`, `delay20.bothzero`, `fo4.inside0.5pct`, `fo4.at`, `fo4.bothzero`, `sites.inside0.5pct`, `sites.at`, `sites.bothzero`, `limit` |
| `kitcompare.ratio` | UNMET.md row's ratio against today's measured ratio | within 5 % (of the larger); inf equals only inf | two-sided | `0.800.high5.25pct`, `0.800.low5.25pct`, `0.800.inf`, `0.800.Inf`, `0.800.nan`, `0.800.word`, `4.13.high5.25pct`, `4.13.low5.25pct`, `4.13.inf`, `4.13.Inf`, `4.13.nan`, `4.13.word`, `inf.number` | `0.800.high4.75pct`, `0.800.low4.75pct`, `0.800.equal`, `4.13.high4.75pct`, `4.13.low4.75pct`, `4.13.equal`, `inf.equal`, `inf.Inf`, `limit` |
| `kitcompare.rows` | UNMET.md kitcompare rows against the targets missed today | same rows, same targets | exact | `missing`, `stale`, `target` | `same` |
| `kitcross.leak` | kitcompare report leakage against the independent re-simulation | 2 % + 0.5 % (3-digit rounding) | two-sided | `leak25.high2.625pct`, `leak25.low2.625pct`, `leak25.x2`, `leak25.x0.5`, `leak125.high2.625pct`, `leak125.low2.625pct`, `leak125.x2`, `leak125.x0.5` | `leak25.high2.375pct`, `leak25.low2.375pct`, `leak25.equal`, `leak125.high2.375pct`, `leak125.low2.375pct`, `leak125.equal`, `limit` |
| `kitcross.delay` | kitcompare report delays against the independent re-simulation | 3 % + 0.5 % | two-sided | `d5r.high3.675pct`, `d5r.low3.675pct`, `d5r.x2`, `d5r.x0.5`, `d5f.high3.675pct`, `d5f.low3.675pct`, `d5f.x2`, `d5f.x0.5`, `d20r.high3.675pct`, `d20r.low3.675pct`, `d20r.x2`, `d20r.x0.5`, `d20f.high3.675pct`, `d20f.low3.675pct`, `d20f.x2`, `d20f.x0.5` | `d5r.high3.325pct`, `d5r.low3.325pct`, `d5r.equal`, `d5f.high3.325pct`, `d5f.low3.325pct`, `d5f.equal`, `d20r.high3.325pct`, `d20r.low3.325pct`, `d20r.equal`, `d20f.high3.325pct`, `d20f.low3.325pct`, `d20f.equal`, `limit` |
| `kitcross.energy` | kitcompare report energies against the independent re-simulation | 8 % + 0.5 % | two-sided | `e5.high8.925pct`, `e5.low8.925pct`, `e5.x2`, `e5.x0.5`, `e20.high8.925pct`, `e20.low8.925pct`, `e20.x2`, `e20.x0.5` | `e5.high8.075pct`, `e5.low8.075pct`, `e5.equal`, `e20.high8.075pct`, `e20.low8.075pct`, `e20.equal`, `limit` |
| `kitcross.cin` | kitcompare report input capacitance against the independent re-simulation | 8 % + 0.5 % | two-sided | `cin.high8.925pct`, `cin.low8.925pct`, `cin.x2`, `cin.x0.5` | `cin.high8.075pct`, `cin.low8.075pct`, `cin.equal`, `limit` |
| `kitcross.sites` | kitcompare report sites against the LEFs | 0.1 % + 0.5 % | two-sided | `sites.high0.63pct`, `sites.low0.63pct`, `sites.x2`, `sites.x0.5` | `sites.high0.57pct`, `sites.low0.57pct`, `sites.equal`, `limit` |
| `well.diode` | each thick cell's n-well diodes in its extracted netlist (`scripts/pex.tcl`) against KLayout's merged nwell polygons of its GDS (`scripts/wellcheck.tcl compare`) | every well to one diode, every diode at least one well; area and perimeter within 1 % (of the larger) of its wells' sums | two-sided | `area.high1.05pct`, `area.low1.05pct`, `pj.high1.05pct`, `pj.low1.05pct`, `area.high2pct`, `missing`, `extra`, `lsup_1.LVPWR-missing`, `kit-lsbuflv2hv_1.well-dropped` | `built`, `built.lsup_1`, `built.kit-lsbuflv2hv_1`, `area.high0.95pct`, `area.low0.95pct`, `pj.high0.95pct`, `pj.low0.95pct` |
| `well.calibration` | the model library's n-well diode at tt 125 C 3.3 V for the issue's well (7.96 um2, 11.3 um; `scripts/wellcheck.tcl calibrate`), the well scaled | 41.5 pW +- 2 % | two-sided | `geometry.high2.1pct`, `geometry.low2.1pct`, `no-diode`, `area-m2` | `issue-well`, `geometry.high1.9pct`, `geometry.low1.9pct` |
| `kitcross.diode` | the benches' leakage at 125 C (`scripts/leak.tcl`, mean over states) of inv_1 and nand2_1, ours and the kit's, on a netlist copy, against `tests/kitcross.py --leak` (its own KLayout well and its own diode) | 2 % + 0.5 %: a copy without its diode disagrees, the intact one agrees | one-sided | `dropped.inv_1.ours`, `dropped.nand2_1.ours`, `dropped.inv_1.kit`, `dropped.nand2_1.kit` | `intact.inv_1.ours`, `intact.nand2_1.ours`, `intact.inv_1.kit`, `intact.nand2_1.kit` |
| `audit.lib.delay` | Liberty / datasheet delay against the audit's measurement | 15 % of max(abs(sim), 0.1 ns) | two-sided | `high15.5pct`, `low15.5pct`, `floor.at0.02ns.high15.5ps`, `floor.at0.02ns.low15.5ps`, `floor.at-0.03ns.high15.5ps`, `floor.at-0.03ns.low15.5ps`, `x2`, `x0.5` | `high14.5pct`, `low14.5pct`, `floor.at0.02ns.high14.5ps`, `floor.at0.02ns.low14.5ps`, `floor.at-0.03ns.high14.5ps`, `floor.at-0.03ns.low14.5ps`, `limit` |
| `audit.lib.transition` | Liberty transition against the audit's measurement | 15 % | two-sided | `high15.5pct`, `low15.5pct`, `high16pct.at0.05ns` | `high14.5pct`, `low14.5pct`, `limit` |
| `audit.lib.capacitance` | Liberty pin capacitance against the audit's measurement | 15 % | two-sided | `high15.5pct`, `low15.5pct` | `high14.5pct`, `low14.5pct`, `limit` |
| `audit.lib.energy` | Liberty / pin energy against the audit's measurement | 25 % of max(abs(sim), 2 fJ, 5 % of the load's C V^2 for an output table) | two-sided | `high25.5pct`, `low25.5pct`, `belowfloor.high25.5pct`, `belowfloor.low25.5pct`, `signflipped`, `outputfloor.at0.08pF.high25.5pct`, `outputfloor.at0.08pF.low25.5pct`, `outputfloor.at0.0005pF.high25.5pct`, `outputfloor.at0.0005pF.low25.5pct` | `high24.5pct`, `low24.5pct`, `belowfloor.high24.5pct`, `belowfloor.low24.5pct`, `outputfloor.at0.08pF.high24.5pct`, `outputfloor.at0.08pF.low24.5pct`, `outputfloor.at0.0005pF.high24.5pct`, `outputfloor.at0.0005pF.low24.5pct`, `limit` |
| `audit.lib.leakage` | Liberty leakage per state against the audit's measurement | 25 % of max(abs(sim), 1 fW) | two-sided | `high25.5pct`, `low25.5pct`, `belowfloor.high25.5pct`, `belowfloor.low25.5pct`, `signflipped` | `high24.5pct`, `low24.5pct`, `belowfloor.high24.5pct`, `belowfloor.low24.5pct`, `limit` |
| `audit.lib.constraint` | setup / hold / recovery / removal against the audit's bisection | max(15 % of abs(sim), 50 ps) | two-sided | `at0.1ns.high51ps`, `at0.1ns.low51ps`, `at-0.2ns.high51ps`, `at-0.2ns.low51ps`, `at1ns.high15.5pct`, `at1ns.low15.5pct`, `at-0.8ns.high15.5pct`, `at-0.8ns.low15.5pct` | `at0.1ns.high49ps`, `at0.1ns.low49ps`, `at-0.2ns.high49ps`, `at-0.2ns.low49ps`, `at1ns.high14.5pct`, `at1ns.low14.5pct`, `at-0.8ns.high14.5pct`, `at-0.8ns.low14.5pct`, `limit` |
| `audit.lib.sense` | Liberty / datasheet timing_sense against the edges the audit saw | exact | exact | `positive.seennegative`, `positive.seenboth`, `negative.seennone`, `nonunate.seenpositive` | `positive.seenpositive`, `negative.seennegative`, `nonunate.seenboth` |
| `audit.fig.delay` | report delays (sizing.txt: every Pareto row's, the next less leaky's and the chosen's d20 and FO4, the reference's; lsup_1.txt) against the audit | 15 % + half the printed last digit | two-sided | `at1.2345.high15.5pct`, `at1.2345.low15.5pct`, `at0.0731.high15.5pct`, `at0.0731.low15.5pct`, `at-2.43.high15.5pct`, `at-2.43.low15.5pct`, `at5700.high15.5pct`, `at5700.low15.5pct`, `rounded0.30.reportlow.past`, `rounded0.30.reporthigh.past`, `notanumber`, `unmeasured` | `at1.2345.high14.5pct`, `at1.2345.low14.5pct`, `at0.0731.high14.5pct`, `at0.0731.low14.5pct`, `at-2.43.high14.5pct`, `at-2.43.low14.5pct`, `at5700.high14.5pct`, `at5700.low14.5pct`, `rounded0.30.reportlow.inside`, `rounded0.30.reporthigh.inside`, `limit` |
| `audit.fig.energy` | report energies (lsup_1.txt) against the audit | 25 % + half the printed last digit | two-sided | `at1.2345.high25.5pct`, `at1.2345.low25.5pct`, `at0.0731.high25.5pct`, `at0.0731.low25.5pct`, `at-2.43.high25.5pct`, `at-2.43.low25.5pct`, `at5700.high25.5pct`, `at5700.low25.5pct`, `rounded0.30.reportlow.past`, `rounded0.30.reporthigh.past`, `notanumber`, `unmeasured` | `at1.2345.high24.5pct`, `at1.2345.low24.5pct`, `at0.0731.high24.5pct`, `at0.0731.low24.5pct`, `at-2.43.high24.5pct`, `at-2.43.low24.5pct`, `at5700.high24.5pct`, `at5700.low24.5pct`, `rounded0.30.reportlow.inside`, `rounded0.30.reporthigh.inside`, `limit` |
| `audit.fig.leakage` | report leakage (leakage.txt, lsup_1.txt) against the audit | 25 % + half the printed last digit; a bare 0 exact | two-sided | `at1.2345.high25.5pct`, `at1.2345.low25.5pct`, `at0.0731.high25.5pct`, `at0.0731.low25.5pct`, `at-2.43.high25.5pct`, `at-2.43.low25.5pct`, `at5700.high25.5pct`, `at5700.low25.5pct`, `rounded0.30.reportlow.past`, `rounded0.30.reporthigh.past`, `zero.bare.high1e-3`, `zero.bare.low1e-9`, `zero.0.00.high.past`, `zero.0.00.low.past`, `notanumber`, `unmeasured` | `at1.2345.high24.5pct`, `at1.2345.low24.5pct`, `at0.0731.high24.5pct`, `at0.0731.low24.5pct`, `at-2.43.high24.5pct`, `at-2.43.low24.5pct`, `at5700.high24.5pct`, `at5700.low24.5pct`, `rounded0.30.reportlow.inside`, `rounded0.30.reporthigh.inside`, `zero.exact`, `zero.0.00.high.inside`, `zero.0.00.low.inside`, `limit` |
| `audit.fig.lowest` | lsup_1.txt lowest working LVPWR against the audit's scan | the same 25 mV grid point (0.5 mV) | two-sided | `gridstep.low`, `gridstep.high`, `high0.6mV`, `low0.6mV`, `auditnone` | `equal`, `high0.4mV`, `low0.4mV` |
| `audit.fig.sizeleak` | sizing.txt leakage sums (125 C, 25 C) of every row, the chosen, the next less leaky and the floor against the audit's candidate netlists | 5 % + half the printed last digit | two-sided | `at1.2345.high5.5pct`, `at1.2345.low5.5pct`, `at0.0731.high5.5pct`, `at0.0731.low5.5pct`, `at-2.43.high5.5pct`, `at-2.43.low5.5pct`, `at5700.high5.5pct`, `at5700.low5.5pct`, `rounded0.30.reportlow.past`, `rounded0.30.reporthigh.past`, `notanumber`, `unmeasured` | `at1.2345.high4.5pct`, `at1.2345.low4.5pct`, `at0.0731.high4.5pct`, `at0.0731.low4.5pct`, `at-2.43.high4.5pct`, `at-2.43.low4.5pct`, `at5700.high4.5pct`, `at5700.low4.5pct`, `rounded0.30.reportlow.inside`, `rounded0.30.reporthigh.inside`, `limit` |
| `audit.fig.bound` | sizing.txt bounds against 1.5 x 0.90 x the reference's figure as printed | on the 1 ps grid, from some reference within the printed one's half digit | two-sided | `ref0.264.bound0.355`, `ref0.264.bound0.358`, `ref0.264.ratio1.5nomargin`, `ref0.264.offgrid0.3565`, `ref0.501.bound0.675`, `ref0.501.bound0.678`, `notanumber` | `ref0.264.bound0.356`, `ref0.264.bound0.357`, `ref0.501.bound0.676`, `ref0.501.bound0.677` |
| `audit.fig.verdict` | sizing.txt verdict of a row (meets, misses 20 fF / FO4, chosen; the next less leaky's bound missed) against the report's own figures and the audit's | the report's figures give the verdict exactly; the audit's figure overrules it more than 15 % (of itself) past a bound | two-sided | `meets.audit20over15.5pct`, `chosen.auditfo4over15.5pct`, `misses20.audit20under15.5pct`, `missesFO4.auditfo4under15.5pct`, `both.audit20under15.5pct`, `meets.report20over1ps`, `misses20.report20atbound`, `missesFO4.report20over1ps`, `bound1.reportfo4over1ps`, `unknownword` | `meets.audit20over14.5pct`, `chosen.auditfo4over14.5pct`, `misses20.audit20under14.5pct`, `missesFO4.auditfo4under14.5pct`, `both.audit20under14.5pct`, `meets.report20atbound`, `bound2.report20atbound`, `meets.auditnone` |
| `audit.fig.parts` | sizing.txt make-up of the chosen's and the floor's leakage (channel, junctions, well at 125 and 25 C): the well diode's share against the audit's | the parts sum to 100 within 1.5; well within 5 % of the audit's share plus half a printed percent | two-sided | `well28.report+2.0`, `well28.report-2.0`, `well0.02.report1`, `sum98`, `missing25C` | `well28.report+1.8`, `well28.report-1.8`, `sum101` |
| `nokit.make` | `make` without the kit (exit status, whole output, files created, time); with the kit, its first line | refused: exit != 0, exactly one line `nokit: ...` naming what is missing, nothing created, <= 3 s; with the kit: not refused | exact (time one-sided) | `no-pdk-root`, `empty-pdk-root`, `partial-kit`, `pdk-nokit` | `kit` |
| `nokit.make_test` | `make test`, the same | the same | exact (time one-sided) | `no-pdk-root`, `empty-pdk-root`, `partial-kit`, `pdk-nokit` | `kit` |
| `nokit.ci` | `bash .ci/run` before installing anything, the same | the same | exact (time one-sided) | `no-pdk-root`, `empty-pdk-root`, `partial-kit`, `pdk-nokit` | `kit` |
| `nokit.blocks_mk` | `make -f flow/blocks.mk`, the same | the same | exact (time one-sided) | `no-pdk-root`, `empty-pdk-root`, `partial-kit`, `pdk-nokit` | `kit` |
| `nokit.lib_sh` | a script sourcing `scripts/lib.sh` (every check script), the same | the same | exact (time one-sided) | `no-pdk-root`, `empty-pdk-root`, `partial-kit`, `pdk-nokit` | `kit` |
| `nokit.audit` | `tests/audit/run.sh`, the same | the same | exact (time one-sided) | `no-pdk-root`, `empty-pdk-root`, `partial-kit`, `pdk-nokit` | `kit` |
| `nokit.selftest` | `tests/nokit.sh` on copies with one guard removed or weakened | each damage shows as a wrong case | exact | `makefile-unguarded`, `ci-unguarded`, `lib-unguarded`, `kitcheck-any-pdk` | `intact` |
| `hygiene.tracked` | files under `tests/cases/` and `tests/fixtures/`, and the paths there named by tracked files, against git's index | all tracked | exact | `untracked-case`, `ignored-fixture`, `missing-ref` | `tree`, `clean-copy` |
| `hygiene.kitnames` | every kit named in a tracked file (a sky130 variant, every `PDK=` or `--pdk` value, every folder named under `$PDK_ROOT`), against the kits under `$PDK_ROOT` (`tests/kitnames.sh`) | only kits under `$PDK_ROOT`, or the made-up `nokit` | exact | `variant`, `pdk-variant`, `pdk-root-variant` | `tree`, `nokit-and-installed` |
| `unmet.result` | an item of `brief.tcl` whose proving result is missing (`scripts/unmet.tcl derive` on a copy of the files the brief names) | a row in the derived list | exact | `removed` | `present` |
| `unmet.evidence` | an item whose result says pass but whose check left no evidence (a false pass planted for the next release's flop, nand2_1's netgen report gone) or left it before the layout changed | a row | exact | `false-pass.next-release`, `false-pass.not-run`, `stale` | `evidence-present` |
| `unmet.verdict` | an item whose result ends in FAIL, or passes with a field that says otherwise | a row | exact | `result-FAIL`, `field-magic1` | `result-pass` |
| `unmet.figure` | `reports/ci.txt` (the last clean-clone CI run) against the brief's 60 minutes on 2 cores | seconds <= 3600, cores <= 2, exit 0 | one-sided per figure | `seconds3601`, `cores3`, `exit1` | `seconds3600`, `cores2`, `exit0` |
| `unmet.current` | UNMET.md's brief rows against the rows derived from the last run (`scripts/unmet.tcl check`) | equal, row for row | exact | `row-removed`, `row-changed`, `row-added` | `same` |
| `unmet.brief` | a damaged `brief.tcl` (an unknown condition, an item left open) | the derivation stops with one line naming the file | exact | `unknown-condition`, `malformed` | `valid` |
| `readme.table` | the README's cell table against kitcompare's (`scripts/readme.tcl check`): every word equal, every number within 1 % of the larger | equal within 1 % | two-sided | `high1.1pct`, `low1.1pct`, `x2`, `columns-swapped`, `cell-renamed`, `row-missing`, `row-extra`, `dash-for-number` | `same`, `high0.9pct`, `low0.9pct` |
