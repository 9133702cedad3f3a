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
`nand2_1`, `dfrtp_1` from its 3 ms transients, `lsup_1` with LVPWR, source `inv_1` and
`nand2_1`) with gmin 1e-23 S and fails if any moves by more than 1 % (worst: 0.061 %, the
12.8 fW state). It also audits every ngspice deck written under `build/` (about 200: Liberty,
sizing, leakage, function, decap, level-shifter and kitcompare benches) for `gmin=1e-20`.
Planted: the benches at the default gmin (the same test sees states move by up to 99.6 %),
and a deck stripped of its gmin option (the audit). The 1 % gate is tested at 0.95 % and
1.05 % both ways.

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
| inv_1 | 3 / 3 | 5.92 / 5.92 | 1.00 | 528 / 655 | 0.81 | 0.477 / 0.264 | 1.81 |
| inv_2 | 6 / 5 | 11.8 / 11.8 | 1.00 | 1057 / 1297 | 0.82 | 0.298 / 0.184 | 1.62 |
| inv_4 | 12 / 8 | 23.7 / 23.7 | 1.00 | 2114 / 2594 | 0.82 | 0.214 / 0.138 | 1.55 |
| buf_2 | 9 / 7 | 17.8 / 17.8 | 1.00 | 1576 / 1827 | 0.86 | 0.462 / 0.386 | 1.20 |
| buf_4 | 18 / 10 | 35.5 / 29.6 | 1.20 | 3151 / 3249 | 0.97 | 0.375 / 0.340 | 1.10 |
| nand2_1 | 6 / 5 | 5.70 / 5.75 | 0.99 | 536 / 661 | 0.81 | 0.507 / 0.316 | 1.60 |
| nor2_1 | 6 / 5 | 6.06 / 5.92 | 1.02 | 686 / 649 | 1.06 | 0.498 / 0.422 | 1.18 |
| xor2_1 | 15 / 11 | 17.2 / 17.2 | 1.00 | 1525 / 1877 | 0.81 | 1.364 / 0.502 | 2.72 |
| mux2_1 | 18 / 11 | 20.5 / 20.5 | 1.00 | 1854 / 1962 | 0.94 | 1.034 / 0.761 | 1.36 |
| dfrtp_1 | 48 / 32 | 40.8 / 45.8 | 0.89 | 3806 / 4416 | 0.86 | 1.356 / 0.807 | 1.68 |
| conb_1 | 6 / 5 | 0 / 0 | - | 0 / 0 | - | - | - |
| decap_4 | 4 / 4 | 0 / 0 | - | 0 / 0 | - | - | - |
| lsup_1 | 52 / 44 | 73.5 / 74.8 | 0.98 | 7851 / 9429 | 0.83 | 6.665 / 1.613 | 4.13 |

**Targets** (issue 13), ratio ours / kit: leakage at tt 125 C <= 0.2 (5x less), at tt 25 C
<= 0.5 (2x less), worst delay at 20 fF <= 1.5, area <= 1. Met today: leakage 125 C 0 of 11,
leakage 25 C 0 of 11 (conb_1 and decap_4 have no leakage path in either library and are
not counted), delay 4 of 11 (buf_2, buf_4, nor2_1, mux2_1), area 2 of 13 (inv_1, decap_4).
With the same L = 0.5 um and similar widths, our cells leak what the kit's leak: the
claimed advantage does not exist yet (the next issues: gate length and stacking, dense
cells). Every miss is a row of **[`UNMET.md`](../UNMET.md)** (figure, target, measured, issue);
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
each plus 0.5 % for the report's three digits. Measured: every figure within 1.1 %. It found
the first report's kit `nand2_1` leakage at 25 C 13 % low (a sum of states divided as
integers). Planted: inv_1's rise and fall delays at 20 fF swapped, and nand2_1's kit leakage
at 125 C doubled; UNMET.md with a missed target's row removed, and with a ratio 10 % off.

