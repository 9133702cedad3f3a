# Views of the thick library (`lib/`)

Liberty, LEF, Verilog, datasheets and the leakage report; the view checks; the independent audit; the check that no cell equals a kit cell.

`make` regenerates every view under `build/thickhop/`; `make update-lib` copies LEF, Liberty
and Verilog into `lib/` (committed); `make test` fails when the committed copy differs.
`make release` does the same and is refused while `UNMET.md` holds a row (no release, no
tag, while a figure is not met).

- **Liberty** `lib/thickhop__<corner>.lib`, corners `tt_025C_3v30`, `ss_100C_3v00`,
  `ff_n40C_3v60`, `tt_125C_3v30` (`templates/corners.tcl`). `scripts/char.tcl` simulates the
  Magic extraction (parasitic capacitance) of each cell in one ngspice session per cell and
  corner (models loaded once, all points swept in `.control` loops). Each table point
  runs one pulse: the input rises at 1 ns from the DC point and falls W after its ramp
  ended, and the second window ends W after the fall's ramp, W = 5 ns + 250 ns/pF x the
  load (35 ns more for a level shifter): the energy window of `tests/audit/CONVENTIONS.md`,
  which the audit follows too. The switching output must be within 2 % of its rail at
  each window's end, else the build stops naming the cell, arc and point (gate
  `char.window`). Until issue 31 the window adapted (5 ns, doubled until the output had
  settled): the long-L cells' internal nodes settle on a logarithmic time scale
  (xor2_1 X<-A (B = 1) at 1.23 ns, 1.6 fF: -2.34, -2.17, -2.01, -1.86, -1.72 fJ for
  windows of 2.5 to 40 ns), and the audit, stopping elsewhere, read 0.3 fJ apart; with
  the same window they agree to 0.01 fJ. Each run's plot is dropped once read (ngspice
  keeps every plot, and a session of hundreds of runs slowed down about ninefold: fa_1
  tt 550 s before, 149 s with it). The decks hold ngspice's truncation error tight
  (`trtol=1 reltol=3e-5`) with a 0.5 ns maximum step instead of a step of 1/8 of the
  output transition: fa_1 tt on 3 slews x 2 loads against a 5 ps step with the default
  tolerances: delays within 0.7 %, transitions 1.7 %, energies 2.1 fJ at 80 fF (3.2 % of
  max(|E|, 2 fJ)), 13 s; the former step rule 0.1 %, 1 %, 0.9 fJ in 63 s. Issue 17 is to
  prove the accuracy on every table. NLDM tables 7 slews
  (0.06-4 ns, 20-80 %) x 7 loads (0.5-80 fF): 50 % delay, 20-80 % transition and internal
  energy for every arc; arcs and unateness come from the Verilog model's truth table (a
  non-unate pair gets one timing group per side state that sensitises it, each with its
  `when` and `sdf_cond`: `fa_1`'s SUM has 12). What each entry means, exactly, is
  `tests/audit/CONVENTIONS.md`; in short:
  - *Energy* is drawn from VPWR and VPB, the supplies leakage counts (plus LVPWR at its
    voltage), over the edge's window (above). An output's
    `rise_power`/`fall_power` is the energy of the edge that makes it rise/fall, less
    C x VPWR x v(end) of **every** output that rises in that event: its own table load, and 5 fF on
    each other output, which holds that load throughout (the first release counted
    `fa_1` COUT's 80 fF, left on it by the previous arc, in SUM's `fall_power`).
  - *Input pins* carry `internal_power` groups (1-D over input transition, template
    `thickhop_ipower_7`) for edges that switch no output, one per such state with its
    `when` (`mux2_1` S with A0 = A1, `nand2_1` A with B = 0, ...).
  - *Capacitance*: the charge an input edge draws over its whole event / its swing, at
    0.5 ns and 10 fF; `rise_capacitance` (`fall_capacitance`) is the largest over the
    pin's timing groups, `capacitance` their mean (it used to be a mean over arcs that
    could fall outside the two).
  - Leakage per input state (`when`) by DC operating point, `cell_leakage_power` their
    mean (see [leakage.md](leakage.md) for what is counted); `pg_pin` groups.
  - `dfrtp_1`: `ff` group, CLK->Q (`rising_edge`), RESET_B->Q (`clear`), and setup/hold
    (D) and recovery/removal (RESET_B) by bisection (11 steps, 0.25 ns slews, 5 fF, Q
    right 18 ns after the edge). CLK->Q energy is the CLK rise that switches Q, alone
    (0.5 ns before the edge to 40 ns; it once held the CLK fall and a D edge as well),
    and RESET_B->Q has its `fall_power`. The pins' own energy, in a bench of 16 edges
    15 ns apart at each slew: **CLK** `when` `D&Q` and `!D&!Q` (clock edges that leave Q
    unchanged: the main dynamic power of an always-on counter), **D** in its four
    (CLK, Q) states, **RESET_B** release and assert with Q = 0. The CLK->Q table's
    maximum time step is 0.5 ns with the tight tolerances above (before: 1/8 of the
    previous point's output transition, at least 10 ps; with the default tolerances a
    50 ps step read the fastest transitions 12-16 % high); the pins' own energy runs at
    100 ps and the constraint bisections at 200 ps (within one 4.4 ps bisection step of
    50 ps). Its leakage states hold Q at
    0 and 1 and are read 20 ms after the last edge (nodes between two off devices settle
    through leakage alone; gear integration).
  - OpenSTA reads every file with no error or warning.
- **LEF** `lib/thickhop.lef`: the SITE `thickhop_site` (0.48 x 4.07 um, from the template) and
  one macro per cell written by Magic's `lef write` (`scripts/lef.tcl`: CLASS CORE, CORE
  WELLTAP for `tap`, CORE SPACER for fills and decap; SYMMETRY X Y; pins are each port's
  shapes on their real layers, with directions from the layout: a pin on a source/drain is
  an output, a pin reaching only gates an input; VPWR/VPB USE POWER, VGND/VNB USE GROUND;
  obstructions as Magic writes them). Each macro is checked to have ORIGIN 0 0 and SIZE
  equal to the cell's FIXED_BBOX; it loads into OpenROAD after the kit's tech LEF.
- **Verilog** `lib/thickhop.v` (`scripts/verilog.tcl`): one module per cell, ports in CDL
  order, power pins only under `USE_POWER_PINS`, the body of the hand-written model, a
  `specify` block with one zero-delay path per arc (sense from the truth table; the flop's
  edge paths, `$setuphold` and `$recrem`); tap/fill/decap are modules with power ports only.
- **Datasheets** `build/thickhop/datasheets/<cell>.md` (+ KLayout PNG): function, pins and
  capacitance, size, sizing choice, delays at slew 0.25 ns / 5 fF at all corners,
  leakage per input state at 25 and 125 C (what is counted, and gmin), corners.
- **Leakage report** `build/thickhop/reports/leakage.txt` (copy in `reports/leakage.txt`):
  per cell, leakage summed over all input states at 25 C and 125 C (tt) for the source cell
  (1.8 V) and the thick cell (3.3 V), with the ratio; `scripts/leak.tcl` on each extraction.

View checks in `make test`: committed LEF and Verilog equal the regenerated ones byte for
byte, and the committed Liberty equals the regenerated one token for token with every
number within 0.1 % of the larger, plus 1e-6 of the Liberty's unit for numbers at zero
(`scripts/libcmp.tcl`: two ngspice runs of the same deck on this machine differed in the
fifth significant digit, 816.84 against 816.85 pW; a full rebuild against `lib/` differed
by at most 2.1e-4 of a number. Until issue 15 the floor was 1e-3 absolute, a third of a
2-5 fF pin capacitance); every
LEF PORT RECT lies on the layout shape of its net on its layer (`scripts/lefcheck.tcl`); one
arc per cell re-simulated at slew 0.35 ns / 7 fF (between table points) is within 10 % of
the table's bilinear interpolation (`scripts/arccheck.tcl`, rise and fall); Icarus compiles
`lib/thickhop.v` with and without `USE_POWER_PINS`, matches every model over every vector and
its specify paths equal the model's arcs (`tests/verilog_check.sh`). Planted view faults: a
LEF pin moved 0.5 um off its shape (`tests/damage_lef.sh`), a Liberty delay table halved
(arc check), plus the Verilog checker's own damaged copies.

**The independent audit (`tests/audit/`, issue 14; in `make test`, view checks).** A
second bench, written apart from the characteriser and sharing only the layout, the kit's
models and the definitions in `tests/audit/CONVENTIONS.md`, re-measures what the library
states. `tests/audit/run.sh` runs it; the tables go to `build/audit/libaudit.txt` and
`build/audit/figaudit.txt` (copies of the last landed run in `reports/audit_lib.txt` and
`reports/audit_figs.txt`).

- *Its own netlists*: `tests/audit/extract.tcl` flattens each cell's paint and extracts it
  flat with every coupling capacitance (Magic; `scripts/pex.tcl` extracts hierarchically).
  Extracting without flattening (`ext2spice hierarchy off`) gave shared source/drain
  nodes 1.5-3x their junction area: it doubled some leakage states and moved lsup_1's
  fall delay at ff -40 C by 57 %. The n-well diodes (issue 31) come from its own reading
  of the flat cell's `.ext` (the n-well column found by the tech's nwell sheet
  resistance), one per n-well node, not from `scripts/pex.tcl`.
- *Its own decks and measurements* (Python: `libaudit.py` for the Liberty and the
  datasheets, `figaudit.py` for the reports, `common.py` for the plumbing): nothing of
  `scripts/` or `thickhop/` is read or run; the Liberty gives only its structure (groups,
  `when`, indices) and the numbers being judged.
- *What is sampled*: every table of every thick cell at tt_025C_3v30 and ss_100C_3v00 at
  the datasheet point (0.25 ns, 5 fF), one more grid point and one point between grid
  points (seeded per cell, group and table; between points are judged against the table's
  bilinear interpolation, as STA reads it); pin capacitances, leakage per `when` and
  `cell_leakage_power` (also at tt_125C_3v30), setup/hold/recovery/removal, the
  `timing_sense` seen in the runs, the input-pin and clock-pin energy groups; the Liberty's
  shape against CONVENTIONS (a timing group per sensitising state of a non-unate pair, an
  input-pin group per quiet state, `capacitance` the mean of rise and fall,
  `cell_leakage_power` the mean of the states); every datasheet figure at all four
  corners; every figure of `leakage.txt` (source and thick), of `sizing.txt` (per cell
  the reference's 20 fF and FO4 delays, the kit's cell from the audit's own extraction of
  the kit's GDS, or ours at `sn 1 sp 1 ln 500 lp 500`; the bounds, 1.5 x 0.90 x the
  reference on the 1 ps grid; every Pareto row's, the next less leaky's, the floor's and
  the chosen's leakage sums at 125 and 25 C and their d20 and FO4 on netlists built from
  the CDL with the row's widths, lengths, stacking, junction geometry and well diode; each
  verdict against the report's own figures and, more than 15 % past a bound, the audit's;
  the choice against the table and `<cell>.scale`; the well diode's share of the
  chosen's and the floor's leakage; d20 and FO4 are the worst over every side state that
  sensitises an arc, as the report's are) and of
  `lsup_1.txt` (lowest working LVPWR per corner and
  temperature, delays, energies, leakage currents). An entry type the Liberty holds and
  the audit did not sample fails the audit, as does a table type it does not know.
- *Gates*: delay and transition 15 % (delays near zero at 1.5-4 ns slews: against at least
  0.1 ns, i.e. 15 ps), capacitance 15 %, energy 25 % (against at least 2 fJ, and for an
  output's table at least 5 % of its load's C V^2: a tool adds C V^2 / 2 per transition on
  top, and between grid points a curve that swings from -7 to +15 fJ between two loads is
  interpolated 1 fJ off), leakage 25 % (floor 1 fW, the reported resolution; the sizing
  report's leakage sums 5 %: the same netlist definition on both sides),
  constraints max(15 %, 50 ps), timing_sense exact; the lowest working LVPWR equal on the
  25 mV grid. `libaudit.py selftest` and `figaudit.py selftest` put every gate just past
  its limit on both sides (15.5 % fails, 14.5 % passes; 51 ps fails where 50 ps governs,
  and so on, the floors included).
- *Planted faults* (damage stage, judged against the last measurements): a Liberty table
  x2, rise and fall tables swapped, a timing_sense flipped, setup and hold exchanged,
  `cell_leakage_power` set to the largest state, an energy table swapped; a leakage sum
  x2, the chosen sizing's 20 fF delay halved, its FO4 delay x2, its 125 C leakage x2,
  lsup_1's delays swapped, an lsup_1 energy x2, a lowest LVPWR 25 mV low.
- *Measured* (clean clone, 2 cores, 124-161 s with extraction and self-tests; worst error
  per entry type, all within their gates; 7103 Liberty and datasheet samples, 442 report
  figures):

  | entry type | samples | worst | where |
  |---|---|---|---|
  | cell_rise / cell_fall | 910 / 922 | -7.5 % / -13.2 % | fa_1 SUM<-CIN at 3.3 / 2.8 ns slew, 1-4 fF (between points, 15 ps floor) |
  | rise_transition / fall_transition | 910 / 922 | -2.7 % / -3.1 % | inv_1 ss; inv_4 tt at the fastest point |
  | rise_power / fall_power | 910 / 922 | -8.0 % / +21.1 % | xor2_1 ss (the latter 0.4 fJ off a 2 fJ floor) |
  | input-pin rise_power / fall_power | 76 / 76 | +10.3 % / +3.5 % | mux2_1 S, nor2_1 B |
  | clock pin rise_power / fall_power | 8 / 8 | +0.4 % / +0.2 % | dfrtp_1 CLK |
  | capacitance / rise_ / fall_ | 56 each | +0.7 % / -0.3 % / +1.6 % | lsup_1 A, mux2_1 A0 |
  | leakage_power / cell_leakage_power | 204 / 63 | -14.4 % / 0.0 % | nor2_1 A&B (2.6 fW) |
  | setup / hold / recovery / removal | 8 / 8 / 4 / 4 | 12 / 9 / 4 / 3 ps | dfrtp_1 |
  | timing_sense | 232 | exact | |
  | datasheets: delays, constraints, capacitance, leakage | 460 / 24 / 28 / 178 | -3.1 % / 12 ps / -0.4 % / -14.4 % | all four corners |
  | leakage.txt / sizing.txt / lsup_1.txt | 82 / 234 / 143 | -0.1 % / -2.7 % / -2.1 % | lowest LVPWR: 15 of 15 equal |

- *What it found* (all fixed): fa_1 SUM `fall_power` held COUT's 80 fF (0.89 pJ for
  0.11 pJ), ha_1 SUM's delay likewise (1.86 ns for 0.72 ns), incdec_1 CO energies 3-12x
  high; dfrtp_1 CLK->Q energy held a CLK fall and a D edge (0.42 pJ for 0.18 pJ) and the
  clock edges that leave Q unchanged had no group; `capacitance` outside its rise/fall
  values; half the side states of non-unate arcs without a group; input-pin energies
  that depended on the bench's history (hence the pairing rule in CONVENTIONS) and on a
  step 1/8 of the input ramp (mux2_1 S 10.9 fJ for 8.7 fJ); dfrtp_1's fastest
  transitions 12-16 % high at 50 ps steps; lsup_1's lowest working LVPWR at ff -40 C
  (0.925 V by bisection, 0.975 V with every grid point above it working).

**No cell equal to a kit cell (in `make test`; `make kitxor` by hand).** `scripts/kitxor.py`
(KLayout batch) flattens every cell of both libraries and every cell of the kit's
`sky130_fd_sc_hd` GDS and of `sky130_fd_sc_hvl` (`../shared/anchors/sky130_fd_sc_hvl/gds`),
merges diffusion (65/20 with tap 65/44), poly (66/20) and met1 (68/20), and XORs each layer
for all 8 orientations, aligned at the origins and at the lower-left corners. Only pairs
that agree in merged area, polygon count and bounding-box size per layer are XORed (all
invariant under rotation and mirroring, so the result equals the exhaustive XOR,
`-rd exhaustive=1`); about 18,000 pairs take under 2 s. `tests/damage_kitxor.sh` plants the
copies of our own `inv_1` (one as a reference cell added to the kit set, two as ours: as is, and mirrored, rotated and moved; no kit cell is copied) under `build/` and must see exactly
those reported (in the damage stage). Every cell of both libraries (39 plus `lsup_1`)
differs from every kit cell. The source-row fills, which once held only the rails and so
equalled `sky130_fd_sc_hd__fill_1/2/4` on these layers, now carry one dummy poly stripe per
site (template key `spacer_poly`, drawn by the engine for any cell without devices: poly
density in the row). The hvl anchors are read from `../shared/anchors` beside the clone
(or `/work/shared/anchors`); without them the check fails, it is never skipped.

