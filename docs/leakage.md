# Leakage: what is counted, gmin, and the kit's cells as the yardstick

Which supplies every leakage figure counts, how gmin is set and tested, and kitcompare: our cells against the kit's hvl cells through the same benches.

**Supplies.** Every leakage figure (Liberty `leakage_power` and `cell_leakage_power`, the
sizing bench, `reports/leakage.txt`, datasheets, the `lsup_1` benches, kitcompare) is the
power drawn from **VPWR and VPB together** (the n-well tie; current x supply), at the DC
operating point of each input state; a level shifter's LVPWR power is added at its own
voltage. VGND and VNB return current and are not counted again. Internal energy in the
Liberty counts the same supplies (VPWR + VPB, plus LVPWR), less C V^2 of the load on a
rising output. The Liberty header says so.

**gmin.** ngspice puts `gmin` across every junction; its default, 1e-12 S, draws 3.3 pA per
node at 3.3 V. With it, `thickhop__inv_1` read 16.8 pW at tt 25 C (mean of its two states)
instead of 5.92 pW, and `lsup_1` 264 pW instead of 108 pW. Every deck the benches write
sets `gmin=1e-20` (`thickhop/bench.tcl`, `bench::gmin`; `TH_GMIN` overrides it for the
test). The smallest state we report, 12.8 fW (source `nand2_1`, A = B = 0, 25 C, 7 fA at
1.8 V), is 4 x 10^5 times the current gmin draws at a node at the supply (1.8e-20 A).
Below 1 fW a supply current is the solver's rounding (seen: +-5e-5 pW on cells with no
leakage path, `conb_1` and `decap_4`) and is reported as 0 (`bench::leak_floor`).
`scripts/gmincheck.tcl` (in `make test`) re-measures 52 states of six cells (thick `inv_1`,
`nand2_1`, `dfrtp_1` from its 21 ms transients, `lsup_1` with LVPWR, source `inv_1` and
`nand2_1`) with gmin 1e-23 S and fails if any moves by more than 1 % (worst: 0.061 %, the
12.8 fW state). It also audits every ngspice deck written under `build/` (about 200: Liberty,
sizing, leakage, function, decap, level-shifter and kitcompare benches) for `gmin=1e-20`.
Planted: the benches at the default gmin (the same test sees states move by up to 99.6 %),
and a deck stripped of its gmin option (the audit). The 1 % gate is tested at 0.95 % and
1.05 % both ways.

**The n-well diode (issue 31).** The n-well / p-substrate junction of every cell is in
neither the FET models nor Magic's extraction (ours or the kit's). The kit models it as
`sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor`
(`libs.tech/ngspice/parasitics/`), and every leakage figure now counts it:
- **Model library.** `thickhop/models.tcl` gives each corner section of
  `build/models/sky130.lib.spice` the two ps2nw parameters of its corner
  (`..._ps2nw__ajunction_mult`, `..._pjunction_mult`, read from the kit's
  `ngspice/corners/<corner>/nonfet.spice`: tt 0.98286 / 0.98954) and an `.include` of the
  diode's model file. tt, ss, ff, sf, fs carry their own; a section without a
  `nonfet.spice` of its name (`tt_mm`, `ll`, ...) takes the corner whose
  `corners/<corner>.spice` it includes; `mc` has none.
- **Units.** `area=` in um2 and `pj=` in um, as plain numbers (the kit's
  `models_global.spice` sets `.option scale=1.0u`). The issue's well, 7.96 um2 and
  11.3 um (the kit's `nand2_1`), leaks 41.49 pW at tt 125 C, 3.3 V, and 1.3e-4 pW at 25 C;
  four fifths of it through the perimeter (33.3 pW with pj alone). Written in m2 and m it
  reads 0 (3e-5 pW). A zero area does not remove a junction (a fixed current remains): a
  cell without n-well gets no diode line.
- **What Magic extracts.** A `node` line of the `.ext` carries area and perimeter per
  resist class; the n-well is class 2 (`resist (nwell)/well 950000` of the tech's
  extract section, the third value of the `resistclasses` line). The `scale` line's
  length scale 500000 is 0.005 um per internal unit (= Magic's `cif scale out`):
  `nand2_1`'s VPB reads `272448 2098`, 6.8112 um2 and 10.49 um, its n-well rectangle of
  576 x 473 units (2.88 x 2.365 um). The pfet gencells draw n-well of their own (1.8 um2
  each), inside the cell's; the `.ext`'s `merge` lines take the overlap off again
  (`-144000 -2152` for `nand2_1`'s two), and `scripts/pex.tcl` sums a node over the
  hierarchy with those corrections, as Magic's own flattening does.
- **The netlists.** After `ext2spice`, `scripts/pex.tcl` puts one diode per n-well node
  into the top subcircuit, from the substrate node (the `.ext`'s `substrate` line, VNB)
  to the well: `DVPB VNB VPB sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor
  area=6.8112 pj=10.49`. That holds for our cells and the kit's (`TH_GDS`), and `lsup_1`
  gets two (VPB, and its LV island on LVPWR, 1.716 um2, 5.38 um). The tap ties its well to
  VPWR and the substrate to VGND: its diode runs VGND to VPWR. Every bench that reads the
  extraction (leakage, Liberty, kitcompare, function, decap, the level-shifter benches)
  sees it; LVS does not (`scripts/check_cell.tcl` extracts on its own, `ext2spice lvs`).
  The sizing bench (`scripts/size.tcl`) simulates the mapped CDL, without it (open: a
  candidate that needs more sites has a larger well, which its choice does not count).
- **Checks.** `build/thickhop/chk/well.result` (stage `cellchecks`): every thick cell's
  netlist has a diode for each n-well KLayout finds in its GDS (`scripts/wells.py`, merged
  nwell polygons), area and perimeter within 1 % (measured: 22 wells of 21 cells, 0.00 %;
  the kit's 16 twins, run by hand, 0.00 % too). A node may join separate wells: each well
  goes to one diode, each diode gets at least one (the kit's `lsbuflv2hv_1` has one VPB
  diode of 22.83 um2 for two wells, 17.90 + 4.94 um2). And the issue's well through our
  model library leaks 41.5 pW +- 2 % at tt 125 C (41.49 pW). Gates `well.diode`,
  `well.calibration` and `kitcross.diode` ([gates.md](gates.md)). kitcross (below) drops
  the extraction's diode and puts in its own, sized by its own KLayout measurement of the
  GDS; the audit's flat extraction (`tests/audit/extract.tcl`) reads its own `.ext` and
  writes its own diodes: its leakage of every thick cell agrees with the benches' within
  0.05 % at 25 and 125 C.

Measured (tt, 3.3 V; diode alone, and the cell's leakage at 125 C, mean over states, before
and after the diode; `lsup_1`'s LV island at LVPWR = 1.8 V):

| cell | well area um2 | perimeter um | diode 25 C pW | diode 125 C pW | leakage 125 C pW, before / after |
|---|---|---|---|---|---|
| inv_1 | 3.406 | 7.61 | 7.6e-5 | 25.9 | 528.5 / 554.5 (+4.9 %) |
| nand2_1 | 6.811 | 10.49 | 1.2e-4 | 37.9 | 535.8 / 573.5 (+7.0 %) |
| nor2_1 | 6.811 | 10.49 | 1.2e-4 | 37.9 | 686.4 / 724.3 (+5.5 %) |
| dfrtp_1 | 54.49 | 50.81 | 7.1e-4 | 205.9 | 3806.5 / 4012.4 (+5.4 %) |
| lsup_1 | 36.36 + 1.716 | 35.48 + 5.38 | 4.8e-4 + 2.7e-5 | 142.0 + 9.6 | 7850.7 / 8002.4 (+1.9 %) |
| kit inv_1 | 5.460 | 9.40 | 1.0e-4 | 33.3 | 654.5 / 688.0 (+5.1 %) |
| kit nand2_1 | 7.956 | 11.32 | 1.3e-4 | 41.5 | 660.5 / 702.0 (+6.3 %) |

At 25 C the diode is 1e-5 of a cell's leakage; at 125 C it adds 5-7 % (`lsup_1` 1.9 %, beside
its 7.85 nW of device leakage). The cells without a leakage path of their own (`conb_1`,
`decap_4`, the fills, `tap`) now leak through their well at 125 C (18-38 pW ours, 25-42 pW
the kit's); at 25 C they stay below the 1 fW floor.

**The kit's cells, re-simulated by our benches (`make kitcompare`, in `make test`).** The
kit's hvl Liberty does not match today's models (hvl `inv_1` lists 115.6 pW at tt 25 C; its
own layout simulated today leaks 5.92 pW), so our cells are compared with the kit's cells
run through our own benches, never with its Liberty. `scripts/pex.tcl` (given `TH_GDS`) extracts each hvl
anchor cell that shares a function with ours (inv_1/2/4, buf_2/4, nand2_1, nor2_1, xor2_1,
mux2_1, dfrtp_1, conb_1, decap_4, and lsbuflv2hv_1 against `lsup_1`) from its GDS, read in
place, into `build/kitcompare/` with the same Magic extraction as ours (parasitic
capacitance). Both sides then go through `scripts/char.tcl` at tt_025C_3v30 on the axes
0.25 ns x {5, 20} fF (delay, energy, input capacitance) and `scripts/leak.tcl` (all input
states, tt 25 C and 125 C). `scripts/kitcompare.tcl` writes `build/reports/kitcompare.txt`
(copy in `reports/kitcompare.txt`): one row per cell, ours, kit and ours / kit for area
(sites; the double-height lsbuflv2hv_1 counts as its area, 44 sites), leakage at 25 and
125 C, worst delay rise and fall at 5 and 20 fF, energy and the largest input capacitance,
and a last line counting the cells that meet each target. kitcompare needs the hvl anchors
beside the clone (`../shared/anchors`); without them it fails, it is never skipped.
The hvl conb_1 ties through poly resistors, so the model library carries the kit's
`sky130_fd_pr__res_generic_po` (and its parameters) as well.

Measured (tt, 3.3 V; ratio ours / kit; leakage is the mean over input states):

| cell | sites | leak 25 C pW | ratio | leak 125 C pW | ratio | worst delay 20 fF ns | ratio |
|---|---|---|---|---|---|---|---|
| inv_1 | 3 / 3 | 5.92 / 5.92 | 1.00 | 554 / 688 | 0.81 | 0.477 / 0.264 | 1.81 |
| inv_2 | 6 / 5 | 11.8 / 11.8 | 1.00 | 1095 / 1339 | 0.82 | 0.298 / 0.184 | 1.62 |
| inv_4 | 12 / 8 | 23.7 / 23.7 | 1.00 | 2176 / 2648 | 0.82 | 0.214 / 0.138 | 1.55 |
| buf_2 | 9 / 7 | 17.8 / 17.8 | 1.00 | 1626 / 1876 | 0.87 | 0.462 / 0.386 | 1.20 |
| buf_4 | 18 / 10 | 35.5 / 29.6 | 1.20 | 3237 / 3311 | 0.98 | 0.375 / 0.340 | 1.10 |
| nand2_1 | 6 / 5 | 5.70 / 5.75 | 0.99 | 574 / 702 | 0.82 | 0.507 / 0.316 | 1.60 |
| nor2_1 | 6 / 5 | 6.06 / 5.92 | 1.02 | 724 / 690 | 1.05 | 0.498 / 0.422 | 1.18 |
| xor2_1 | 15 / 11 | 17.2 / 17.2 | 1.00 | 1599 / 1943 | 0.82 | 1.364 / 0.502 | 2.72 |
| mux2_1 | 18 / 11 | 20.5 / 20.5 | 1.00 | 1939 / 2029 | 0.96 | 1.034 / 0.761 | 1.36 |
| dfrtp_1 | 48 / 32 | 40.8 / 45.8 | 0.89 | 4012 / 4568 | 0.88 | 1.356 / 0.807 | 1.68 |
| conb_1 | 6 / 5 | 0 / 0 | - | 37.9 / 41.5 | 0.91 | - | - |
| decap_4 | 4 / 4 | 0 / 0 | - | 29.9 / 37.4 | 0.80 | - | - |
| lsup_1 | 52 / 44 | 73.5 / 74.8 | 0.98 | 8002 / 9552 | 0.84 | 6.665 / 1.613 | 4.13 |

**Targets** (issue 13), ratio ours / kit: leakage at tt 125 C <= 0.2 (5x less), at tt 25 C
<= 0.5 (2x less), worst delay at 20 fF <= 1.5, area <= 1. Met today: leakage 125 C 0 of 16
(conb_1, decap_4 and the fills leak only through their n-well, and only at 125 C, since
issue 31), leakage 25 C 0 of 11 (those five are below the 1 fW floor in both libraries at
25 C and are not counted), delay 4 of 11 (buf_2, buf_4, nor2_1, mux2_1), area 5 of 16
(inv_1, decap_4, the fills).
With the same L = 0.5 um and similar widths, our cells leak what the kit's leak (before
issue 31).

**Issue 31: lengths chosen for least leakage.** Every combinational cell is sized by the
search of [engine.md](engine.md) (`sizing/`), the flop by its own, lsup_1 by its benches.
No cell took a stack or L 2.0 um: the delay bounds stop the n devices at L 0.75-1.0 um
and the p devices at 0.5-0.6 um. Measured after extraction (kitcompare, mean over states,
ours / kit): 125 C 0.12-0.32, 25 C 0.05-0.15; 8 of 16 cells meet 5x at 125 C and 7 of 11
meet 10x at 25 C (dfrtp_1 at 0.109 since its sizing counts its junctions: the search had
left the candidates' source/drain geometry out, see [engine.md](engine.md)). The layouts are slower than the schematic search assumed (its 0.90
margin for wiring is too small for the wider long-L cells: buf_4's FO4 0.324 ns on the
schematic, 0.524 ns extracted), so delays at 20 fF meet 1.5x in 5 of 11 cells and FO4 in 2
of 9; each miss is a row of UNMET.md. At 125 C the n-well diode is 60-78 % of the floor
(the least leaky candidate of a cell, `sizing/*.txt`): longer gates alone cannot reach 5x
for nand2_1 (0.315). In the proof block (`build/reports/blockleak.txt`, inputs held)
483 fill_4 cells carry 14.5 of its 37.4 nW at 125 C: their n-well diode (before issue 31:
872.5 pW at 25 C, 84.4 nW at 125 C; now 101 pW and 37.4 nW). Every miss is a row of **[`UNMET.md`](../UNMET.md)** (figure, target, measured, issue);
`make unmet` writes those rows from the last measurement, after the brief's rows (see
[checks.md](checks.md)), and `make test` fails when they differ from it (a miss without its
row, a row whose target is met, a ratio more than 5 % off). `.ci/run` prints the list after
the test.

**Every cell, twin or not (issue 30).** kitcompare measures every cell of the thick
library with the same benches; a cell the kit has no twin of (`tap`, `ha_1`, `fa_1`,
`incdec_1`, `pri_1`) is listed with `-` for the kit and has no target. The fills are
compared with the kit's fills. From the report kitcompare also writes the README's cell
table (`build/kitcompare/cells.md`: sites, leakage at 25 and 125 C, worst delay at 20 fF,
ours / kit); `make readme` puts it into the README and `make test` fails when the README's
table differs from it by a word or by more than 1 % in a number.

**An independent re-simulation** (`tests/kitcross.py`: Python, its own testbenches around the
same extractions, `.meas` in batch mode, one `.op` deck per state) re-measures all 40
figures of `inv_1` and `nand2_1`, ours and the kit's, and fails on a difference above 2 %
(leakage), 3 % (delay), 8 % (energy, input capacitance; its windows differ), 0.1 % (sites),
each plus 0.5 % for the report's three digits. It counts the n-well diode with its own
well (KLayout, from the GDS) and its own diode line. Measured: every figure within 0.8 %,
leakage within 0.1 %. It found
the first report's kit `nand2_1` leakage at 25 C 13 % low (a sum of states divided as
integers). Planted: inv_1's rise and fall delays at 20 fF swapped, and nand2_1's kit leakage
at 125 C doubled; UNMET.md with a missed target's row removed, and with a ratio 10 % off.

