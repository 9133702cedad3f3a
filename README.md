# thick-hop

A standard-cell retargeter for SKY130, written in Tcl that runs inside Magic 8.3.
Each cell is described once (`cells/<cell>.tcl`: devices, nets, column order) beside a
hand-written CDL schematic (`cells/<cell>.cdl`). One layout engine draws it on either row
template; the retargeter moves it from the 1.8 V source template to the thick-oxide template.

## Two commands

    make        # build every cell at both templates into build/ (git-ignored)
    make test   # sign-off: DRC (Magic and KLayout), LVS, pins, abutment arrays, views, blocks,
                # planted faults, and every gate at its limit

On a fresh machine of this kind, `bash .ci/run` does the set-up and then runs `make test`:
it checks the kit first, installs what `.ci/packages` names and the machine lacks (below),
runs `make test`, and prints `UNMET.md`. Figures not yet met are listed in `UNMET.md` (one
row each: figure, target, measured, where it is measured, issue); `make release` is refused
while it holds a row.

Both run in parallel on all cores (`-j$(nproc)` is set in the Makefile); `make test` runs
its stages in order (hygiene, layouts, cell checks, views, view checks, blocks, planted
faults, gates) and prints the time of each (`scripts/stages.sh`). Measured from a clean clone
beside the project on 2026-12-16, on 2 cores (`taskset -c 0,1 bash .ci/run`, empty HOME),
issue 15, the landed commit: **53.3 min** (3196 s; 119 passed, 0 failed). Stages: hygiene
29 s, layouts 96 s, cell checks 229 s, views 2407 s, view checks 196 s (the independent
audit, kitcompare, gmin test and kitcross included), blocks 56 s, planted faults 135 s,
gates 46 s. Two earlier runs of the same work on this machine took 48.5 min (views
2017 s) and 59.2 min (views 2580 s): the machine's speed varies by a third from run to
run, and the views stage ends with `fa_1` and `incdec_1` of the last corner, one core idle
for part of it; the session
before issue 15 measured 32.7 min on another machine (views 1363 s). Characterisation is
the views stage: about 4000-5000 s of CPU here, `fa_1` 4 x 380-590 s, `incdec_1`
4 x 250-415 s and `dfrtp_1` 4 x 115-190 s of it (280, 205 and 130 s on the earlier
machine); issue 17 is to cut it. Every ngspice deck sets
`.option num_threads=1`: ngspice 45 defaults to two OpenMP threads, and two benches that
each spin two threads on two cores ran 15 times slower (94 s instead of 5.5 s, measured).
Every bench loads the kit's own model library through
`thickhop/models.tcl`: `build/models/sky130.lib.spice` is the kit's `combined/sky130.lib.spice`
(every corner section, its parameter and global includes, verbatim) with the FET models cut
down to the five devices we use, written once per build. It loads in 0.9 s instead of 8.5 s,
and the results are bit-identical (fa_1's 49-point arc table and the leakage of nand2_1 and
lsup_1 compared); nothing of the kit is committed. The sign-off table is printed and kept in
`build/reports/foundation.txt` (a copy of the last landed run is in `reports/`), with a
KLayout picture of each abutment array in `build/reports/array_<template>.png`.

**Kit, set-up and hygiene.** Every entry point needs the sky130A kit at `$PDK_ROOT`. If
`PDK_ROOT` is unset or empty, `$PDK_ROOT/sky130A` or one of the kit files the project reads
is missing, or `PDK` is set to anything but `sky130A` (unset counts as `sky130A`), then
`make`, `make test`, `make -f flow/blocks.mk`, `.ci/run`, every check script (through
`scripts/lib.sh`) and `tests/audit/run.sh` print one line, `nokit: <what is missing>`, and
exit 1 within about 0.1 s, before anything is built or installed. The check is
`.ci/kitcheck.sh`; the Makefiles include `.ci/kitguard.mk`, which puts make in question mode
so that GNU make adds no `***` line of its own. `tests/nokit.sh` runs each entry point in a
temporary copy with the kit missing in four ways, each of which must be refused, and with
the kit, which must get past the guard; it also plants four damaged guards, which it must
catch. `.ci/run` then runs `.ci/setup`, which installs what `.ci/packages` names once and
the machine lacks (`apt-get update` once, then `apt-get install -y`; pip for python3) and
says so in one line when nothing is missing. Today the list is make, tcl, python3, bc and
git: the EDA tools come with the machine, every Python file imports only the standard
library, and KLayout brings its own Python. `make quick` builds and checks inv_1 and nand2_1
at both templates and runs the hygiene checks, in under a minute; `tests/home.sh` runs it in
a copy of the tracked files with HOME an empty folder. `.gitignore` hides `*.spef`, `*.def`
and `*.log`. `tests/tracked.sh` fails when a file under `tests/cases/` or `tests/fixtures/`
is not tracked (ignored files count too; add such a fixture with `git add -f`), or when a
tracked script names a path there that is not tracked. These three checks form the first
stage of `make test`, `hygiene`, about 30 s on 2 cores, and need no build. Nothing in the
suite is skipped: a cell with signal pins and devices but no Verilog model fails its
function check, every cell with a delay table has its arc re-simulated, every planted
fault group must report all its rows, and the gmin audit reports a deck without the kit's
model library instead of passing over it.

## Layout

    thickhop/engine.tcl    placement: gencells, gate poly and contacts, rails, wells
    thickhop/router.tcl    maze router on li1 + met1 (grid: half-site columns, terminals, tracks)
    thickhop/retarget.tcl  device mapping and the mapped CDL
    thickhop/thickhop.tcl  build one cell: paint, place, label ports, write .mag/.gds
    templates/src.tcl      source row: 2.72 um, 0.46 um site, nfet_01v8 / pfet_01v8_hvt, 1.8 V
    templates/thick.tcl    thick row: 4.07 um, 0.48 um site (SITE thickhop_site), g5v0d10v5, 3.3 V
    templates/rules.tcl    li1 / met1 / mcon / licon rules shared by both rows
    cells/                 <cell>.tcl + hand-written <cell>.cdl
    scripts/               Magic, KLayout, netgen and shell steps of the checks
    tests/cases/           planted faults and bad inputs the project writes itself

Templates are data (Tcl dicts, lengths in nm); the engine reads every number from them.
A cell source says nothing about coordinates.

### Row templates

| | source (`thickhop_src`) | thick (`thickhop`) |
|---|---|---|
| row height | 2.72 um | 4.07 um |
| site | 0.46 um (`thickhop_src_site`) | 0.48 um (`thickhop_site`) |
| rails | met1 0.48 um over li1 0.17 um, mcon every site | same |
| devices | nfet_01v8, pfet_01v8_hvt, L = 0.15 um | nfet_g5v0d10v5, pfet_g5v0d10v5, L = 0.50 um |
| n-well edge | 1.27 um | 2.035 um |
| horizontal met1 tracks | y = 0.17 + k x 0.34 um | y = 0.185 + k x 0.37 um (11 tracks) |
| vertical track positions | site centres, x = 0.23 + k x 0.46 um | site centres, x = 0.24 + k x 0.48 um |
| taps | separate `tap` cell, 2 sites | separate `tap` cell, 2 sites |

**Pin grid.** Every signal pin is a li1 shape that covers at least one routing-track
position: a site centre (x) on a horizontal met1 track (y), with room around it for an
mcon and its met1 pad, so a router reaches the pin with one via. `scripts/pincheck.tcl`
checks this and that pin names and order equal the source CDL's
(signal pins in the cell's order, then VGND VNB VPB VPWR).

### Cell sources

    cell nand2_1 -pins {A B Y} -columns {
        {A {n MN0 VGND n1 550} {p MP0 VPWR Y 840}}
        {B {n MN1 n1 Y 550}    {p MP1 Y VPWR 840}}
    }

A column is a gate net with its n and/or p device; a device is
`{n|p NAME LEFT_NET RIGHT_NET W_nm ?L_nm? ?-oxide thin? ?-well NET?}`. The CDL names each
device `X<NAME>`. Options for cells that span two supply domains (the level shifter):

- `-oxide thin`: a device of the low (1.8 V) domain. It keeps the template's thin-oxide
  model (`thin_devices`, `thin_lmin` in `templates/thick.tcl`) and is never retargeted.
- `-well NET`: a p-channel device in an n-well island of its own, tied to `NET` by an n-tap
  inside the island. The engine places it in the low band of the row, the only place where
  the island clears every HV n-well by 2.0 um (Magic `nwell.8`): its own row's, the mirrored
  row's above, and the neighbours' at both cell edges. It keeps the island 0.885 um from mv
  diffusion (HVI grows 0.185 um and must stay 0.7 um from LV n-well, `hvi.5`) and stops
  the row's n-well 2.0 um away. A device whose island would not fit stops the build
  with an error naming the cell and device.
- `cell ... -supplies {LVPWR}`: an extra supply pin. It is routed like a signal to an
  access point on a track, then brought out on met2: an mcon, a via1 and a vertical met2
  strip 0.30 um wide over the row height (0.30 um inset at both ends). That strip is the
  port (USE POWER in the LEF). It is never on a shared rail.

### Retargeting rule and leakage-minimal sizing

Device kinds map by the template (`nfet_01v8 -> nfet_g5v0d10v5`,
`pfet_01v8_hvt -> pfet_g5v0d10v5`) and L is the template's minimum, 0.50 um. A device asked
below the template's minimum L is refused with an error naming the cell and device. The
thick CDL is the hand-written source CDL with every device mapped by the same procedure
(never extracted from layout).

Widths and gate length are chosen by `scripts/size.tcl` before the thick layout is drawn:
every device gets `w = max(wmin, s * w_src)` (10 nm grid, wmin = 0.42 um) for one scale `s`
per cell out of `0, 0.75, 1, 1.5, 2, 3` (s = 0: every device at wmin; no device wider
than the row holds, `wmax_n`/`wmax_p` = 1.4 um), and one gate length `L` out of the
template's `lchoices`. One ngspice session simulates all candidates side by side on their
mapped CDL and keeps the one with the **least leakage summed over all input states at
125 C** (where an always-on cell leaks most; the 25 C sum is reported too) that meets the
**delay bound**:

> at tt, 25 C, 3.3 V, input transition 0.5 ns (20-80 %), load 5 fF per unit of drive
> (`_1` 5 fF, `_2` 10 fF, `_4` 20 fF), every arc's 50 % delay (rise and fall) is at most
> **0.30 ns per logic stage** on the cell's path (1 for inverters/nand/nor, 2 for buffers,
> xor, ha, pri, 3 for mux, fa, incdec).

**Gate length, measured but not yet used.** With `lchoices` 0.5/0.75/1.0 um the bench
cut leakage at 125 C five- to tenfold (inv_1 1067 -> 248 pW, xor2_1 6185 -> 1175 pW,
incdec_1 31.3 -> 6.1 nW, all within the bound; measured before the benches set gmin, which
moves 125 C sums by 1-3 %), and every cell passes alone, but in the
abutment array a cell at L > 0.5 um ends its thick-oxide implant (hvi, grown 0.185 um
from mv diffusion by the kit's Magic rules) 0.35 um inside its edge while an L = 0.5 um
neighbour's crosses the edge: KLayout hvi.2a (0.7 um) fails. The template therefore offers
L = 0.5 um only until the engine aligned hvi at cell edges. It now does (longer L is not
yet enabled): every thick cell marks its whole area thick-oxide (HVI, 75/20), less a
rectangle around each thin-oxide part (0.7 um around an n-well island, `hvi_lv_s`; 0.3 um
around a thin diffusion, `hvi_lvdiff_s`, which sits 0.9 um above the ground edge so that
a 0.6 um HVI strip runs under it). Magic writes it as a mask hint (`MASKHINTS_HVI`) at
`gds write`. Magic 8.3.629 writes a hint's value empty into the .mag, and a hint set while
cells are still being loaded came out scaled or not at all, so the rectangles are kept in
the cell property `THICKHOP_HVI` and `thickhop::hints` (`thickhop/hints.tcl`) sets the hint
on every cell of ours right before each `gds write` (cell build, cell checks, arrays,
blocks). Sourcing it also turns Magic's file locking off: a cell locked by a parallel
check is read-only and silently drops properties (the tap, first of all). Fills, taps and
`decap_4`, whose HVI used to stop inside their edges (or was missing), now meet their
neighbours' in any abutment, so hierarchical GDS is clean too.

No candidate meeting the bound stops the build with an error naming the cell. Cells without
a combinational arc (tap, fills, decap, `conb_1`, `dfrtp_1`) keep `w_src` and L = 0.5 um
(the flop has no delay bound of its own yet; it is the largest leaker, see the report). The trade-off per cell (leakage at 25/125 C and worst delay of every
candidate, the choice marked) is `build/thickhop/reports/sizing.txt`; a copy of the last
landed run is in `reports/sizing.txt`.

## Cells (first release)

| cell | pins (in order) | function |
|---|---|---|
| `inv_1`, `inv_2`, `inv_4` | A, Y | Y = !A (1, 2, 4 fingers) |
| `buf_2`, `buf_4` | A, X | X = A |
| `nand2_1`, `nor2_1` | A, B, Y | Y = !(A.B), !(A+B) |
| `xor2_1` | A, B, X | X = A ^ B (nor2 into aoi21) |
| `mux2_1` | A0, A1, S, X | X = S ? A1 : A0 (aoi22 + inverters) |
| `ha_1` | A, B, COUT, SUM | COUT = A.B, SUM = A ^ B |
| `fa_1` | A, B, CIN, COUT, SUM | mirror carry, SUM = (A ^ B) ^ CIN |
| `incdec_1` | A, CI, DN, S, CO | S = A ^ CI, CO = CI.(A ^ DN) |
| `pri_1` | REQ, GI, GNT, GO | GNT = REQ.GI, GO = GI.!REQ |
| `dfrtp_1` | D, CLK, RESET_B, Q | rising edge, asynchronous active-low reset (clocked inverters, NAND keepers) |
| `conb_1` | HI, LO | tie cell (no gate on a rail) |
| `decap_4`, `fill_1/2/4`, `tap` | - | decoupling, filler, well/substrate ties |
| `lsup_1` (thick only) | A, X, LVPWR | level up-shifter, X = A: A in the LVPWR (1.8 V) domain, X on VPWR |

Every cell has `cells/<cell>.tcl` (devices, nets, columns), a hand-written `cells/<cell>.cdl`
and, for logic, a Verilog functional model `cells/<cell>.v` (the views issue reuses it).
Cell widths in sites are printed at the end of the report.

**`fa_1` in the source row.** In the 2.72 um row `fa_1` routes with one extra site per gap
only in a column order that keeps each XOR's NOR and AOI halves together and puts the
carry last (`cells/fa_1.tcl`: XOR A^B, XOR P^CIN, then the mirror carry): 55 sites
(25.3 um, inside the 29 um tap span) at the source template and 48 at the thick one.
Sixteen orders were tried; the former (carry first) needed 1.5 sites per gap, 32.2 um.

### Engine notes

- Devices are separate gencells in columns (n low, p high); a column's devices share a gate
  net or name two (`{N_GATE P_GATE}`) for clocked inverters. Each device may be flipped; a
  Viterbi pass per device kind chooses the flips that put shared nets side by side.
- Gate contacts sit low in the channel; li1 pads lie along the row.
- The router is an A* maze router on li1 and met1 over a non-uniform grid (site columns,
  terminal columns, track rows and half-track rows). Grid columns that would run a wire
  partly over a device terminal are dropped (a partial overlap next to a diffusion contact
  leaves li1 narrower than 0.17 um). A net that fails moves to the front and all nets are
  routed again (up to 12 orders); then the columns move apart in half-site steps on
  average (one extra site every second gap, then every gap, ... up to 2 sites per gap).
- Same-net gaps below the spacing rule are filled; every pin gets a track position with a
  reserved met1 pad for the router's via and enough li1 to meet the minimum area.

## Level up-shifter `lsup_1`

The level converter of section 4.2 of the first reference, re-sized for SKY130. It is a
row cell of the thick library only: single height, 4.07 um, 52 sites (24.96 um). 17 devices:

| devices | role | SKY130 device, W x L (um) |
|---|---|---|
| MNI, MPI | inner inverter on LVPWR (AB = !A), the differential input | nfet_01v8 0.42 x 0.15; pfet_01v8_hvt 0.42 x 0.15 in an n-well island on LVPWR |
| MN1, MN2 | input pull-downs of OUTB (gate A) and OUT (gate AB) | nfet_g5v0d10v5 1.4 x 0.5 |
| MN3-MN5, MN4-MN6 | stacked pull-downs: upper gate A / AB, lower gate fed back from OUT / OUTB | nfet_g5v0d10v5 0.42 x 0.5 |
| MP1, MP2 | cross-coupled pull-ups (gates OUT / OUTB) | pfet_g5v0d10v5 0.42 x 1.0 |
| MP3, MP4 | diode-connected PMOS in series with them (current limiters) | pfet_g5v0d10v5 0.42 x 0.5 |
| MNK1, MNK2 | keepers of the latch's low node (gates OUT / OUTB) | nfet_g5v0d10v5 0.42 x 0.5 |
| MC0 | gate capacitor on AB | nfet_g5v0d10v5 1.4 x 4.0 |
| MNO, MPO | output inverter on VPWR, X = !OUTB | nfet_g5v0d10v5 0.42 x 0.5; pfet_g5v0d10v5 0.84 x 0.5 |

**Mixed thresholds.** The low-threshold thin-oxide pair sits where the input lives (only
nodes that stay at or below LVPWR). Every device whose node can reach VPWR is thick oxide
with its higher threshold: the pull-ups play the reference's HVT role, made weaker still by
L = 1 um on MP1/MP2. **Native NMOS:** `scripts/lsup_size.tcl` measured
`sky130_fd_pr__nfet_05v0_nvt` (L >= 0.9 um) as MN3/MN4. It lowered the worst-case lowest
LVPWR by 25 mV at the recommended widths, and by nothing at the first widths, and it added
1-8 % leakage. It is not used; the cell has the four device types, plus the thick gate
capacitor.

**What was added to the reference, and why (measured on the extraction):**

- *Keepers MNK1/MNK2.* With LVPWR = 0, A and AB are both 0 and the input stage is off.
  Without keepers the latch's low node floated up to 1.16 V at -40 C. X sagged to 3.12 V and
  the output stage drew 14 uA.
- *Gate capacitor MC0 on AB.* At LVPWR = 1.95 V a 100 ps input edge kicked AB 54 mV above
  LVPWR through the inner inverter's gate-drain capacitance, and the thin NMOS saw 2.00 V.
  With MC0 the worst is 1.966 V.

**LVPWR and height.** LVPWR enters on a met2 strip of its own, 0.30 um wide, on a site
column (x = 7.29-7.59 um in the cell), from 0.30 um to 3.77 um. A router or power grid reaches it
from a met3 stripe with a via2 anywhere along it, or on met2. VPWR/VGND stay on the shared
met1 rails. The thin p-device's island is tied to LVPWR; its body is never on VPB.
The island starts 0.70 um above the ground edge (`lvwell_edge_s`): 0.7 um from the HVI and
1.08 um from the n diffusion of a row abutting at the VGND rail, 1.4 um from a mirrored
island (the first blocks found it reaching 0.035 um past the edge, a fault the two-row
array could not show). With the island 1.04 um tall (the thin gencell's own n-well) it ends
at 1.74 um, the limit the row above sets: the row has no height to spare. The thick tap's
p-tap starts 0.215 um above its ground edge (`ptap_edge_s`): 0.915 um from an island over
it (Magic hvi.5 + psd.5 asks 0.825), 0.43 um from the mirrored tap below, and the HVI Magic
draws around it stays inside the tap cell.

**Benches** (`scripts/lsup_bench.tcl` on the Magic extraction, report
`build/thickhop/reports/lsup_1.txt`, copy in `reports/lsup_1.txt`; about 2.5 min on one core):

- *Input.* A comes from a source that swings 0 .. LVPWR with 100 ps linear edges (60 ps 20-80 %,
  the fastest slew of the Liberty tables). 5 fF on X. VPWR = 3.3 V.
- *Working.* After each input edge, X must be within 5 % of the rail 30 ns later. Both 50 %
  delays (A at LVPWR/2 to X at VPWR/2) must be **below 20 ns**, a bound that still lets the
  always-on counter run at 25 MHz.
- *Lowest working LVPWR*: scanned down a 25 mV grid from 1.80 V to the first point that
  fails, so every grid point above the figure works. (A bisection reported 0.925 V at ff
  -40 C, where 0.950 V fails and 0.925 V passed only because the input pull-down held
  OUTB low while the latch never flipped; the independent audit found it.)

  | corner | -40 C | 25 C | 125 C |
  |---|---|---|---|
  | tt | 1.075 | 1.000 | 0.875 |
  | ss | 1.200 | 1.100 | 0.975 |
  | ff | 0.975 | 0.900 | 0.825 |
  | sf | 1.225 | 1.100 | 0.925 |
  | fs | 1.125 | 1.075 | 1.000 |

  The worst case is 1.225 V at sf -40 C. **Stated lowest input supply: 1.325 V.** Monte
  Carlo (kit `sf_mm`, MC_MM_SWITCH = 1, 200 samples at -40 C) fails 41/200 at 1.225 V
  and 0/200 at 1.325 V.
- *tt 25 C against LVPWR.* At 1.8 V, X swings -0.04 to 3.33 V. The delay is 0.29 ns rising
  and 6.0 ns falling. Energy per transition is 0.22 pJ (rise) and 0.44 pJ (fall) from VPWR,
  plus 16-80 fJ from LVPWR and the input. At 1.0 V the delays are 2.0 and 17.1 ns.
- *Leakage at tt, LVPWR at 1.8 V* (VPWR + VPB + LVPWR, gmin 1e-20 S). A = 0: 108 pW at
  25 C, 12.1 nW at 125 C. A = 1: 39 pW at 25 C, 3.6 nW at 125 C. In state 0, OUTB sits a
  diode drop below VPWR, so the output PMOS is not fully off. (With ngspice's default gmin
  the 25 C figures read 264 and 93 pW: 60 % of them was the simulator.)
- *Leakage with LVPWR = 0* (the 1.8 V domain asleep, A = 0). **X holds the value it had when
  LVPWR went down**, within 5 % of its rail over 100 ms at every corner (tt/ss/ff/sf/fs,
  -40/25/125 C). Holding 0: 108 pW at 25 C, 12.0 nW at 125 C. Holding 1: 33 pW and 3.6 nW.
  LVPWR itself draws nothing.
- *Power-up.* When VPWR comes up with LVPWR already at 0, the state of X is not defined:
  the benches saw both 0 and 1. X is defined from the first conversion after LVPWR is up.
- *Thin-oxide stress.* In every transient of the run (all corners, holds, power-ups and
  Monte Carlo), the largest voltage between any two terminals of MNI and MPI is
  **1.978 V** (limit 1.98 V; MPI drain-source at LVPWR = 1.95 V, tt 25 C, bench 2; MNI's
  worst is 1.967 V). The margin is 2 mV.
- *Fail conditions.* The script exits 1 on a swing failure, on a corner with no working
  LVPWR up to 1.8 V, on stress above 1.98 V, or on a hold with LVPWR off that dips out of
  the 5 % band, ends undefined, loses its value or was not measured (before issue 15 the
  hold verdict was printed only). Each judgement is one procedure of the bench's "gates"
  section, tested just past and just inside its limit (`tests/gates/bench_lsup.tcl`).

**Views.** The Liberty cell has `is_level_shifter`, `level_shifter_type : LH`,
`input_voltage_range (1.60, 1.95)` and `output_voltage_range (3.00, 3.60)`. A has
`related_power_pin : LVPWR` and `level_shifter_data_pin`, and there is a `pg_pin (LVPWR)`.
Each corner gives LVPWR in `templates/corners.tcl` and in `voltage_map`: 1.80, 1.60, 1.95
and 1.80 V. The LEF has LVPWR USE POWER on met2, and the Verilog view has LVPWR among the
power pins. The datasheet appends the bench report.

## Views of the thick library (`lib/`)

`make` regenerates every view under `build/thickhop/`; `make update-lib` copies LEF, Liberty
and Verilog into `lib/` (committed); `make test` fails when the committed copy differs.
`make release` does the same and is refused while `UNMET.md` holds a row (no release, no
tag, while a figure is not met).

- **Liberty** `lib/thickhop__<corner>.lib`, corners `tt_025C_3v30`, `ss_100C_3v00`,
  `ff_n40C_3v60`, `tt_125C_3v30` (`templates/corners.tcl`). `scripts/char.tcl` simulates the
  Magic extraction (parasitic capacitance) of each cell in one ngspice session per cell and
  corner (models loaded once, all points swept in `.control` loops). Each table point
  runs a pulse whose settling window after each edge starts at 5 ns and doubles until the
  output is within 1 % of its rail half-way through the window (a point that needs more
  than 400 ns stops the build with the cell, arc and point); the maximum time step is 1/8
  of the previous point's output transition, at least 5 ps (20 ps before issue 14). Against a 2 ps-step, 40 ns
  window reference (fa_1 A->COUT, 49 points) delays agree within 0.3 %, transitions
  within 3.5 %, energies within 1 %; the former fixed 40 ns windows at 50 ps steps were
  off by up to 17 % on fast transitions and took 2x the time. NLDM tables 7 slews
  (0.06-4 ns, 20-80 %) x 7 loads (0.5-80 fF): 50 % delay, 20-80 % transition and internal
  energy for every arc; arcs and unateness come from the Verilog model's truth table (a
  non-unate pair gets one timing group per side state that sensitises it, each with its
  `when` and `sdf_cond`: `fa_1`'s SUM has 12). What each entry means, exactly, is
  `tests/audit/CONVENTIONS.md`; in short:
  - *Energy* is drawn from VPWR and VPB, the supplies leakage counts (plus LVPWR at its
    voltage), from before the input edge until every node has settled. An output's
    `rise_power`/`fall_power` is the energy of the edge that makes it rise/fall, less
    C V^2 of **every** output that rises in that event: its own table load, and 5 fF on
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
    mean (see "Leakage" below for what is counted); `pg_pin` groups.
  - `dfrtp_1`: `ff` group, CLK->Q (`rising_edge`), RESET_B->Q (`clear`), and setup/hold
    (D) and recovery/removal (RESET_B) by bisection (11 steps, 0.25 ns slews, 5 fF, Q
    right 18 ns after the edge). CLK->Q energy is the CLK rise that switches Q, alone
    (0.5 ns before the edge to 40 ns; it once held the CLK fall and a D edge as well),
    and RESET_B->Q has its `fall_power`. The pins' own energy, in a bench of 16 edges
    15 ns apart at each slew: **CLK** `when` `D&Q` and `!D&!Q` (clock edges that leave Q
    unchanged: the main dynamic power of an always-on counter), **D** in its four
    (CLK, Q) states, **RESET_B** release and assert with Q = 0. The CLK->Q table's
    maximum time step is 1/8 of the previous point's output transition, at least
    10 ps (the first point of each row at 10 ps: at 50 ps the fastest transitions read
    12-16 % high against a 2 ps step; at 10 ps within 1 %). Its leakage states hold Q at
    0 and 1 and are read 2 ms after the last edge (nodes between two off devices settle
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
  fall delay at ff -40 C by 57 %.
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
  corners; every figure of `leakage.txt` (source and thick), of `sizing.txt` (every
  candidate's worst delay over every sensitising side state, and its leakage sums, on
  netlists built from the CDL) and of `lsup_1.txt` (lowest working LVPWR per corner and
  temperature, delays, energies, leakage currents). An entry type the Liberty holds and
  the audit did not sample fails the audit, as does a table type it does not know.
- *Gates*: delay and transition 15 % (delays near zero at 1.5-4 ns slews: against at least
  0.1 ns, i.e. 15 ps), capacitance 15 %, energy 25 % (against at least 2 fJ, and for an
  output's table at least 5 % of its load's C V^2: a tool adds C V^2 / 2 per transition on
  top, and between grid points a curve that swings from -7 to +15 fJ between two loads is
  interpolated 1 fJ off), leakage 25 % (floor 1 fW, the reported resolution),
  constraints max(15 %, 50 ps), timing_sense exact; the lowest working LVPWR equal on the
  25 mV grid. `libaudit.py selftest` and `figaudit.py selftest` put every gate just past
  its limit on both sides (15.5 % fails, 14.5 % passes; 51 ps fails where 50 ps governs,
  and so on, the floors included).
- *Planted faults* (damage stage, judged against the last measurements): a Liberty table
  x2, rise and fall tables swapped, a timing_sense flipped, setup and hold exchanged,
  `cell_leakage_power` set to the largest state, an energy table swapped; a leakage sum
  x2, a sizing delay halved, lsup_1's delays swapped, an lsup_1 energy x2, a lowest LVPWR
  25 mV low.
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

## Blocks: the proof block and the every-cell block (`flow/`, `blocks/`)

`make test` runs both blocks after the view checks (stage `blocks`; alone:
`make -f flow/blocks.mk blocks`). Details, platform and measured numbers are in
`flow/README-blocks.md`. In short:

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

## Leakage: what is counted, gmin, and the kit's cells as the yardstick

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
cells). Every miss is a row of **`UNMET.md`** (figure, target, measured, issue);
`make unmet` rewrites those rows from the last measurement and `make test` fails when they
differ from it (a miss without its row, a row whose target is met, a ratio more than 5 %
off). `.ci/run` prints `UNMET.md` after the test.

**An independent re-simulation** (`tests/kitcross.py`: Python, its own testbenches around the
same extractions, `.meas` in batch mode, one `.op` deck per state) re-measures all 40
figures of `inv_1` and `nand2_1`, ours and the kit's, and fails on a difference above 2 %
(leakage), 3 % (delay), 8 % (energy, input capacitance; its windows differ), 0.1 % (sites),
each plus 0.5 % for the report's three digits. Measured: every figure within 1.1 %. It found
the first report's kit `nand2_1` leakage at 25 C 13 % low (a sum of states divided as
integers). Planted: inv_1's rise and fall delays at 20 fF swapped, and nand2_1's kit leakage
at 125 C doubled; UNMET.md with a missed target's row removed, and with a ratio 10 % off.

## What `make test` checks

Per cell and template: Magic `drc(full)` and the kit's KLayout deck (`sky130A_mr.drc`,
feol/beol/offgrid on) with the cell placed between two tap cells; netgen LVS of the Magic
extraction against the hand-written CDL (source) or the mapped CDL (thick), a pass being a
unique match with no property errors; thick device count equal to the source's; pins on
tracks; function after extraction: ngspice runs the Magic extraction with parasitic
capacitance over every input vector (both orders, so each edge is seen both ways; for
`dfrtp_1` the sequence in `cells/dfrtp_1.steps`: capture of 0 and 1, hold, reset asserted and
released with the clock high and low), at tt (25 C, 1.8 / 3.3 V) and ss (100 C, 1.6 / 3.0 V),
one ngspice session per cell and corner; each output sampled 0.5 ns before the next step
must be within 10 % of a rail and equal the Verilog model run by Icarus over the same steps.
`lsup_1` is checked the same way with A driven from LVPWR (1.8 V at tt, 1.6 V at ss), and
its benches run on the extraction (`scripts/lsup_bench.tcl`, above).
`conb_1` is checked the same way (tie levels); `decap_4` by its capacitance between the rails
(AC at 1 MHz, at least 0.5 fF) and DC leakage (at most 1 nA) at tt; fills and taps by having
no device in their extraction. Per template: abutment arrays (tap, all cells, tap; two rows, the second mirrored
about the shared VPWR rail, and the same with a third row: it sits upright on the second's VGND rail, so every cell abuts rows at both
rails; in the third row the first `lsup_1` is replaced by
fills with a tap right under the island of the `lsup_1` below, the second faces another
`lsup_1`)
clean in Magic `drc(full)` and in the KLayout deck (the two-row array as written, the
three-row array both hierarchical and flattened by Magic). An extraction of the two rows
without taps (so the substrate cannot join rail pieces) finds one VPWR and one VGND net per
row. The array holds every cell; a tap cell is inserted wherever the row would run past the
template's tap span since the last tap, as a placer's tap insertion does. Planted faults (`tests/damage.sh`), each must be caught: S and A0 swapped in `mux2_1`,
DN and A swapped in `incdec_1`, the carry node of `fa_1` cut (each by LVS and by the function
check at both corners), met1 spacing 0.10 um (Magic
and KLayout), the only gate contact of A removed (LVS), a thick gate at L = 0.15 um
(refused by the retargeter; drawn anyway, caught by Magic DRC and LVS), a pin moved off its
track, pin order swapped, `lsup_1` with its output stage on LVPWR (the benches' swing
check), a mapped CDL that lost a device, a rail cut at a cell edge, and
bad inputs (malformed source, unknown device kind, a device the row cannot hold, an n-well island the row cannot hold), which
stop with an error naming the cell and leave no view behind.
Leakage and the kit as yardstick (view checks, above under "Leakage"): the gmin test and
deck audit (`scripts/gmincheck.tcl`), kitcompare with its UNMET.md check and the independent
re-simulation (`tests/kitcross.py`); their planted faults run in the damage stage (benches at
the default gmin, a deck without gmin, a kitcompare report with swapped delays or a doubled
leakage, UNMET.md with a row removed or a ratio 10 % off).

## Gates at their limits

Every gate of `make test` has cases just past its limit, on each side and of each kind,
which must fail, and cases just inside, which must pass (`tests/gates/`, stage `gates`,
after the planted faults). Each case script (`cell.sh`, `view.sh`, `bench.sh`,
`limits.sh`, `block.sh`, `setup.sh`, `planted.sh`) runs the check's own code on a case input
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
| `cell.devices` | devices in the mapped CDL against the source CDL | equal | two-sided | `minus1`, `plus1` | `equal` |
| `pins.track` | every signal pin's li1 label covers a track position (x on a site centre, y on a met1 track) | on the position, to the 5 nm grid | two-sided, x and y | `x+1step-src`, `x-1step-src`, `y+1step-src`, `y-1step-src`, `x+1step-thick`, `x-1step-thick`, `y+1step-thick`, `y-1step-thick` | `on-track-src`, `on-track-thick` |
| `pins.order` | pin names and order against the source CDL | equal | exact | `swapped` | `same` |
| `func.level` | each settled output after extraction, against the Verilog model, at tt and ss | a 1 is >= 0.9 VPWR, a 0 is <= 0.1 VPWR | two-sided (one bound per rail) | `high0.895-tt`, `high0.895-ss`, `low0.105-tt`, `low0.105-ss` | `high0.905-tt`, `high0.905-ss`, `low0.095-tt`, `low0.095-ss` |
| `func.logic` | function after extraction of cells with a logic fault drawn in | every step equal to the model | exact | `planted` | `built` |
| `decap.cap` | `decap_4` capacitance VPWR-VGND (AC, 1 MHz, tt 25 C) | >= 0.5 fF | one-sided | `cap0.495fF` | `cap0.505fF` |
| `decap.leak` | `decap_4` DC current from VPWR | <= 1 nA | one-sided | `leak1.01nA` | `leak0.99nA` |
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
| `size.bound` | sizing candidates' worst 50 % delay over every arc, rise and fall (choice among candidates) | <= 0.30 ns x logic stages (0.30 / 0.60 / 0.90 ns), every arc delay > 0, fits the row | one-sided (plus delay > 0) | `inv_1.past0.5pct`, `inv_1.arc.riseonly.past0.5pct`, `inv_1.arc.fallonly.past0.5pct`, `xor2_1.past0.5pct`, `xor2_1.arc.riseonly.past0.5pct`, `xor2_1.arc.fallonly.past0.5pct`, `mux2_1.past0.5pct`, `mux2_1.arc.riseonly.past0.5pct`, `mux2_1.arc.fallonly.past0.5pct`, `inv_1.arc.zero`, `inv_1.arc.negative`, `inv_1.arc.unmeasured`, `inv_1.toowide`, `mux2_1.none.past0.5pct`, `inv_1.none.past0.5pct` | `inv_1.atbound`, `inv_1.inside0.5pct`, `inv_1.arc.both.inside0.5pct`, `xor2_1.atbound`, `xor2_1.inside0.5pct`, `xor2_1.arc.both.inside0.5pct`, `mux2_1.atbound`, `mux2_1.inside0.5pct`, `mux2_1.arc.both.inside0.5pct` |
| `gmin.move` | leakage per state at gmin against gmin / 1000 | moves <= 1 % (of the larger) | two-sided | `1.0.up1.05pct`, `1.0.down1.05pct`, `1.0.sign`, `1.0.tozero`, `1.0.fromzero`, `0.0128.up1.05pct`, `0.0128.down1.05pct`, `0.0128.sign`, `0.0128.tozero`, `0.0128.fromzero` | `1.0.up0.95pct`, `1.0.down0.95pct`, `0.0128.up0.95pct`, `0.0128.down0.95pct`, `bothzero`, `limit` |
| `gmin.audit` | `.option gmin=` of every ngspice deck under build/ | equals the benches' gmin (1e-20 S) | exact (two-sided) | `high1000x`, `low1000x`, `high1.1x`, `low0.9x`, `default`, `commented`, `notanumber` | `set`, `set.otherspelling`, `limit` |
| `kitcompare.target` | ratio ours / kit per target (leak125, leak25, delay20, sites) | <= 0.2, 0.5, 1.5, 1.0 | one-sided | `leak125.past0.1pct`, `leak125.past0.5pct`, `leak125.kitzero`, `leak25.past0.1pct`, `leak25.past0.5pct`, `leak25.kitzero`, `delay20.past0.1pct`, `delay20.past0.5pct`, `delay20.kitzero`, `sites.past0.1pct`, `sites.past0.5pct`, `sites.kitzero` | `leak125.inside0.5pct`, `leak125.at`, `leak125.bothzero`, `leak25.inside0.5pct`, `leak25.at`, `leak25.bothzero`, `delay20.inside0.5pct`, `delay20.at`, `delay20.bothzero`, `sites.inside0.5pct`, `sites.at`, `sites.bothzero`, `limit` |
| `kitcompare.ratio` | UNMET.md row's ratio against today's measured ratio | within 5 % (of the larger); inf equals only inf | two-sided | `0.800.high5.25pct`, `0.800.low5.25pct`, `0.800.inf`, `0.800.Inf`, `0.800.nan`, `0.800.word`, `4.13.high5.25pct`, `4.13.low5.25pct`, `4.13.inf`, `4.13.Inf`, `4.13.nan`, `4.13.word`, `inf.number` | `0.800.high4.75pct`, `0.800.low4.75pct`, `0.800.equal`, `4.13.high4.75pct`, `4.13.low4.75pct`, `4.13.equal`, `inf.equal`, `inf.Inf`, `limit` |
| `kitcompare.rows` | UNMET.md kitcompare rows against the targets missed today | same rows, same targets | exact | `missing`, `stale`, `target` | `same` |
| `kitcross.leak` | kitcompare report leakage against the independent re-simulation | 2 % + 0.5 % (3-digit rounding) | two-sided | `leak25.high2.625pct`, `leak25.low2.625pct`, `leak25.x2`, `leak25.x0.5`, `leak125.high2.625pct`, `leak125.low2.625pct`, `leak125.x2`, `leak125.x0.5` | `leak25.high2.375pct`, `leak25.low2.375pct`, `leak25.equal`, `leak125.high2.375pct`, `leak125.low2.375pct`, `leak125.equal`, `limit` |
| `kitcross.delay` | kitcompare report delays against the independent re-simulation | 3 % + 0.5 % | two-sided | `d5r.high3.675pct`, `d5r.low3.675pct`, `d5r.x2`, `d5r.x0.5`, `d5f.high3.675pct`, `d5f.low3.675pct`, `d5f.x2`, `d5f.x0.5`, `d20r.high3.675pct`, `d20r.low3.675pct`, `d20r.x2`, `d20r.x0.5`, `d20f.high3.675pct`, `d20f.low3.675pct`, `d20f.x2`, `d20f.x0.5` | `d5r.high3.325pct`, `d5r.low3.325pct`, `d5r.equal`, `d5f.high3.325pct`, `d5f.low3.325pct`, `d5f.equal`, `d20r.high3.325pct`, `d20r.low3.325pct`, `d20r.equal`, `d20f.high3.325pct`, `d20f.low3.325pct`, `d20f.equal`, `limit` |
| `kitcross.energy` | kitcompare report energies against the independent re-simulation | 8 % + 0.5 % | two-sided | `e5.high8.925pct`, `e5.low8.925pct`, `e5.x2`, `e5.x0.5`, `e20.high8.925pct`, `e20.low8.925pct`, `e20.x2`, `e20.x0.5` | `e5.high8.075pct`, `e5.low8.075pct`, `e5.equal`, `e20.high8.075pct`, `e20.low8.075pct`, `e20.equal`, `limit` |
| `kitcross.cin` | kitcompare report input capacitance against the independent re-simulation | 8 % + 0.5 % | two-sided | `cin.high8.925pct`, `cin.low8.925pct`, `cin.x2`, `cin.x0.5` | `cin.high8.075pct`, `cin.low8.075pct`, `cin.equal`, `limit` |
| `kitcross.sites` | kitcompare report sites against the LEFs | 0.1 % + 0.5 % | two-sided | `sites.high0.63pct`, `sites.low0.63pct`, `sites.x2`, `sites.x0.5` | `sites.high0.57pct`, `sites.low0.57pct`, `sites.equal`, `limit` |
| `audit.lib.delay` | Liberty / datasheet delay against the audit's measurement | 15 % of max(abs(sim), 0.1 ns) | two-sided | `high15.5pct`, `low15.5pct`, `floor.at0.02ns.high15.5ps`, `floor.at0.02ns.low15.5ps`, `floor.at-0.03ns.high15.5ps`, `floor.at-0.03ns.low15.5ps`, `x2`, `x0.5` | `high14.5pct`, `low14.5pct`, `floor.at0.02ns.high14.5ps`, `floor.at0.02ns.low14.5ps`, `floor.at-0.03ns.high14.5ps`, `floor.at-0.03ns.low14.5ps`, `limit` |
| `audit.lib.transition` | Liberty transition against the audit's measurement | 15 % | two-sided | `high15.5pct`, `low15.5pct`, `high16pct.at0.05ns` | `high14.5pct`, `low14.5pct`, `limit` |
| `audit.lib.capacitance` | Liberty pin capacitance against the audit's measurement | 15 % | two-sided | `high15.5pct`, `low15.5pct` | `high14.5pct`, `low14.5pct`, `limit` |
| `audit.lib.energy` | Liberty / pin energy against the audit's measurement | 25 % of max(abs(sim), 2 fJ, 5 % of the load's C V^2 for an output table) | two-sided | `high25.5pct`, `low25.5pct`, `belowfloor.high25.5pct`, `belowfloor.low25.5pct`, `signflipped`, `outputfloor.at0.08pF.high25.5pct`, `outputfloor.at0.08pF.low25.5pct`, `outputfloor.at0.0005pF.high25.5pct`, `outputfloor.at0.0005pF.low25.5pct` | `high24.5pct`, `low24.5pct`, `belowfloor.high24.5pct`, `belowfloor.low24.5pct`, `outputfloor.at0.08pF.high24.5pct`, `outputfloor.at0.08pF.low24.5pct`, `outputfloor.at0.0005pF.high24.5pct`, `outputfloor.at0.0005pF.low24.5pct`, `limit` |
| `audit.lib.leakage` | Liberty leakage per state against the audit's measurement | 25 % of max(abs(sim), 1 fW) | two-sided | `high25.5pct`, `low25.5pct`, `belowfloor.high25.5pct`, `belowfloor.low25.5pct`, `signflipped` | `high24.5pct`, `low24.5pct`, `belowfloor.high24.5pct`, `belowfloor.low24.5pct`, `limit` |
| `audit.lib.constraint` | setup / hold / recovery / removal against the audit's bisection | max(15 % of abs(sim), 50 ps) | two-sided | `at0.1ns.high51ps`, `at0.1ns.low51ps`, `at-0.2ns.high51ps`, `at-0.2ns.low51ps`, `at1ns.high15.5pct`, `at1ns.low15.5pct`, `at-0.8ns.high15.5pct`, `at-0.8ns.low15.5pct` | `at0.1ns.high49ps`, `at0.1ns.low49ps`, `at-0.2ns.high49ps`, `at-0.2ns.low49ps`, `at1ns.high14.5pct`, `at1ns.low14.5pct`, `at-0.8ns.high14.5pct`, `at-0.8ns.low14.5pct`, `limit` |
| `audit.lib.sense` | Liberty / datasheet timing_sense against the edges the audit saw | exact | exact | `positive.seennegative`, `positive.seenboth`, `negative.seennone`, `nonunate.seenpositive` | `positive.seenpositive`, `negative.seennegative`, `nonunate.seenboth` |
| `audit.fig.delay` | report delays (sizing.txt, lsup_1.txt) against the audit | 15 % + half the printed last digit | two-sided | `at1.2345.high15.5pct`, `at1.2345.low15.5pct`, `at0.0731.high15.5pct`, `at0.0731.low15.5pct`, `at-2.43.high15.5pct`, `at-2.43.low15.5pct`, `at5700.high15.5pct`, `at5700.low15.5pct`, `rounded0.30.reportlow.past`, `rounded0.30.reporthigh.past`, `notanumber`, `unmeasured` | `at1.2345.high14.5pct`, `at1.2345.low14.5pct`, `at0.0731.high14.5pct`, `at0.0731.low14.5pct`, `at-2.43.high14.5pct`, `at-2.43.low14.5pct`, `at5700.high14.5pct`, `at5700.low14.5pct`, `rounded0.30.reportlow.inside`, `rounded0.30.reporthigh.inside`, `limit` |
| `audit.fig.energy` | report energies (lsup_1.txt) against the audit | 25 % + half the printed last digit | two-sided | `at1.2345.high25.5pct`, `at1.2345.low25.5pct`, `at0.0731.high25.5pct`, `at0.0731.low25.5pct`, `at-2.43.high25.5pct`, `at-2.43.low25.5pct`, `at5700.high25.5pct`, `at5700.low25.5pct`, `rounded0.30.reportlow.past`, `rounded0.30.reporthigh.past`, `notanumber`, `unmeasured` | `at1.2345.high24.5pct`, `at1.2345.low24.5pct`, `at0.0731.high24.5pct`, `at0.0731.low24.5pct`, `at-2.43.high24.5pct`, `at-2.43.low24.5pct`, `at5700.high24.5pct`, `at5700.low24.5pct`, `rounded0.30.reportlow.inside`, `rounded0.30.reporthigh.inside`, `limit` |
| `audit.fig.leakage` | report leakage (leakage.txt, sizing.txt, lsup_1.txt) against the audit | 25 % + half the printed last digit; a bare 0 exact | two-sided | `at1.2345.high25.5pct`, `at1.2345.low25.5pct`, `at0.0731.high25.5pct`, `at0.0731.low25.5pct`, `at-2.43.high25.5pct`, `at-2.43.low25.5pct`, `at5700.high25.5pct`, `at5700.low25.5pct`, `rounded0.30.reportlow.past`, `rounded0.30.reporthigh.past`, `zero.bare.high1e-3`, `zero.bare.low1e-9`, `zero.0.00.high.past`, `zero.0.00.low.past`, `notanumber`, `unmeasured` | `at1.2345.high24.5pct`, `at1.2345.low24.5pct`, `at0.0731.high24.5pct`, `at0.0731.low24.5pct`, `at-2.43.high24.5pct`, `at-2.43.low24.5pct`, `at5700.high24.5pct`, `at5700.low24.5pct`, `rounded0.30.reportlow.inside`, `rounded0.30.reporthigh.inside`, `zero.exact`, `zero.0.00.high.inside`, `zero.0.00.low.inside`, `limit` |
| `audit.fig.lowest` | lsup_1.txt lowest working LVPWR against the audit's scan | the same 25 mV grid point (0.5 mV) | two-sided | `gridstep.low`, `gridstep.high`, `high0.6mV`, `low0.6mV`, `auditnone` | `equal`, `high0.4mV`, `low0.4mV` |
| `nokit.make` | `make` without the kit (exit status, whole output, files created, time); with the kit, its first line | refused: exit != 0, exactly one line `nokit: ...` naming what is missing, nothing created, <= 3 s; with the kit: not refused | exact (time one-sided) | `no-pdk-root`, `empty-pdk-root`, `partial-kit`, `pdk-sky130B` | `kit` |
| `nokit.make_test` | `make test`, the same | the same | exact (time one-sided) | `no-pdk-root`, `empty-pdk-root`, `partial-kit`, `pdk-sky130B` | `kit` |
| `nokit.ci` | `bash .ci/run` before installing anything, the same | the same | exact (time one-sided) | `no-pdk-root`, `empty-pdk-root`, `partial-kit`, `pdk-sky130B` | `kit` |
| `nokit.blocks_mk` | `make -f flow/blocks.mk`, the same | the same | exact (time one-sided) | `no-pdk-root`, `empty-pdk-root`, `partial-kit`, `pdk-sky130B` | `kit` |
| `nokit.lib_sh` | a script sourcing `scripts/lib.sh` (every check script), the same | the same | exact (time one-sided) | `no-pdk-root`, `empty-pdk-root`, `partial-kit`, `pdk-sky130B` | `kit` |
| `nokit.audit` | `tests/audit/run.sh`, the same | the same | exact (time one-sided) | `no-pdk-root`, `empty-pdk-root`, `partial-kit`, `pdk-sky130B` | `kit` |
| `nokit.selftest` | `tests/nokit.sh` on copies with one guard removed or weakened | each damage shows as a wrong case | exact | `makefile-unguarded`, `ci-unguarded`, `lib-unguarded`, `kitcheck-any-pdk` | `intact` |
| `hygiene.tracked` | files under `tests/cases/` and `tests/fixtures/`, and the paths there named by tracked files, against git's index | all tracked | exact | `untracked-case`, `ignored-fixture`, `missing-ref` | `tree`, `clean-copy` |
