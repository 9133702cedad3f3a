# What `make test` checks

How the suite runs (stages, timings, kit guard, set-up, hygiene) and what each check of `make test` compares.

## Running the suite

    make        # build every cell at both templates into build/ (git-ignored)
    make test   # sign-off: DRC (Magic and KLayout), LVS, pins, abutment arrays, views, blocks,
                # planted faults, and every gate at its limit

On a fresh machine of this kind, `bash .ci/run` does the set-up and then runs `make test`:
it checks the kit first, installs what `.ci/packages` names and the machine lacks (below),
runs `make test`, writes the record of the run (`build/reports/ci.txt`: commit, cores,
seconds, exit status) and prints the list of what is not done that the run derived
(`build/reports/unmet.md`), pass or fail.

**What is not done (issue 30).** `brief.tcl` is the brief as data: every cell of the first
release, every view of each cell (`.mag`, LEF, Verilog with specify, Liberty at each
corner, datasheet), every sign-off check of each cell (Magic DRC, KLayout DRC, LVS,
function at tt and ss, abutment arrays, pins on tracks), the planted faults and damaged
copies the brief names, the proof block, the leakage report, the CI rules and the next
release (the DETEP flop, the 5 V corners), each with the result of `make test` that proves
it. A proof is a passed result **and** the evidence its check writes while it runs (its
netgen report, DRC count, KLayout report, function log, pin-check output, the damaged
copy's own result), not older than the layout it judged: a "pass" planted without its check
is not a proof. `scripts/unmet.tcl` derives one row for every item not proven;
`make unmet` writes those rows and kitcompare's figure rows to `UNMET.md` (no row is typed
by hand); the last step of `make test` (`build/chk/unmet.result`) derives them again and
fails when `UNMET.md`'s brief rows differ. The status of every item, with the result that
proves it, is `build/reports/brief.txt` (copy in `reports/brief.txt`). The item "CI within
60 minutes on 2 cores" reads `reports/ci.txt`, the committed record of the last clean-clone
run on 2 cores (copy `build/reports/ci.txt` of such a run there). `make release` is refused
while `UNMET.md` holds a row.

Both run in parallel on all cores (`-j$(nproc)` is set in the Makefile); `make test` runs
its stages in order (hygiene, layouts, cell checks, views, view checks, blocks, planted
faults, gates) and prints the time of each (`scripts/stages.sh`). The last clean-clone run
on 2 cores is recorded in `reports/ci.txt` (issue 30's: 2410 s, 40.2 min, 122 passed;
hygiene 21 s, layouts 61 s, cell checks 206 s, views 1618 s, view checks 214 s, blocks 44 s,
planted faults 145 s, gates 50 s; the sign-off table of that run is `reports/foundation.txt`). Measured from a clean clone
beside the project on 2026-12-16, on 2 cores (`taskset -c 0,1 bash .ci/run`, empty HOME),
issue 15, the landed commit: **53.3 min** (3196 s; 119 passed, 0 failed). Stages: hygiene
29 s, layouts 96 s, cell checks 229 s, views 2407 s, view checks 196 s (the independent
audit, kitcompare, gmin test and kitcross included), blocks 56 s, planted faults 135 s,
gates 46 s. Two earlier runs of the same work on this machine took 48.5 min (views
2017 s) and 59.2 min (views 2580 s): the machine's speed varies by a third from run to
run, and the views stage ends with `fa_1` and `incdec_1` of the last corner, one core idle
for part of it; the session
before issue 15 measured 32.7 min on another machine (views 1363 s). Issue 31's library (longer gates, committed sizing checked by certificates) on 2 cores,
a clean clone of 0591ded (not green: the audit's one miss stopped it after viewchecks):
hygiene 38 s, layouts 74 s, cell checks 612 s, views 2714 s, view checks 330 s; fa_1 takes
about 400 s and incdec_1 about 350 s per corner, and the views stage now starts the
longest characterisations first. Issue 31's close, a clean clone of 9636bbc on 2 cores (`taskset -c 6,7`, empty HOME):
**1861 s** (31.0 min): hygiene 28 s, layouts 60 s, cell checks 358 s, views 584 s, view
checks 317 s, blocks 31 s, planted faults 205 s, gates 144 s; 157 passed, 2 failed: the
regenerated ff Liberty differed from lib/ in the fifth digit of fA leakages (Magic writes
a subckt's elements, and a capacitor's two nodes, in an order that varies from run to run;
`bench::clean_pex` now puts both in one order: the 21 extractions of two builds are then
equal line for line but for element names). With the elements sorted, a clean clone of 0ac00e4 on 2 cores took **2130 s** (35.5 min),
159 passed, 0 failed (hygiene 25 s, layouts 49 s, cell checks 402 s, views 694 s, view
checks 373 s, blocks 42 s, planted faults 254 s, gates 142 s), but the next commit's clone
read dfrtp_1's ff leakage 0.3 % off: the capacitors' nodes. With those in one order too,
16469cc: **2009 s** (33.5 min), 159 passed, 0 failed (hygiene 30 s, layouts 59 s, cell
checks 416 s, views 582 s, view checks 350 s, blocks 41 s, planted faults 232 s, gates
146 s; `reports/ci.txt`). The views stage went from 2714 s to 582-694 s: every characterisation deck drops each
run's plot (ngspice kept them all and slowed down about ninefold over a session), holds
the truncation error tight instead of the time step (`scripts/char.tcl`, CHAROPT), and
the energy window is fixed (no reruns). Before that, characterisation was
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
its benches run on the extraction (`scripts/lsup_bench.tcl`, see [lsup_1.md](lsup_1.md)).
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
template's tap span since the last tap, as a placer's tap insertion does. Cells of different gate length (issue 31, `labut.result`,
`scripts/labut.sh`): inv_1 built at each L the thick template offers (`lchoices`, n and p
alike) and stacked n and stacked p at the longest, each into a folder of its own, abutted in
rows between taps so that every ordered pair of these eight sits side by side (a cell beside
itself too) and every pair also right edge to right edge and left edge to left edge (one of
the two flipped left to right, as a placer flips cells): 136 pairs, read back from the rows
as placed (`labut.pairs`), in 21 rows (168 cells), each mirrored about the rail it shares
with the row below; Magic `drc(full)` and the KLayout deck on the block count 0. On one core
(`taskset`) it took 17 s (eight builds of inv_1, one Magic run, one KLayout run of 13 s);
`stacks.result` took 100 s for its six cells, most of it the function check (pex and two
ngspice runs per cell). Stacked cells
(`stacks.result`, `scripts/stack_check.sh`): inv_1, nand2_1 and nor2_1 with every n, then
every p device as two in series at L = 2.0 um, built into folders of their own and checked
as every cell (DRC both ways, LVS against the mapped CDL whose pairs are two series
devices, device count of source plus pairs, pins, function at tt and ss); the mapped CDL
must list one pair per source device of that kind. Planted faults (`tests/damage.sh`), each must be caught: S and A0 swapped in `mux2_1`,
DN and A swapped in `incdec_1`, the carry node of `fa_1` cut (each by LVS and by the function
check at both corners), met1 spacing 0.10 um (Magic
and KLayout), the only gate contact of A removed (LVS), a thick gate at L = 0.15 um
(refused by the retargeter; drawn anyway, caught by Magic DRC and LVS), a pin moved off its
track, pin order swapped, `lsup_1` with its output stage on LVPWR (the benches' swing
check), a mapped CDL that lost a device, a stacked cell's mapped CDL that lost one half of a pair
(device count and LVS), inv_1 at the longest L with its HVI 0.2 um short of its right edge
beside inv_1 at the shortest (the abutment rows' KLayout deck), a rail cut at a cell edge, and
bad inputs (malformed source, unknown device kind, a device the row cannot hold, an n-well island the row cannot hold), which
stop with an error naming the cell and leave no view behind.
The n-well diode (issue 31, cell checks, see [leakage.md](leakage.md)): every thick cell's
extraction carries one diode per n-well, area and perimeter within 1 % of KLayout's merged
nwell polygons of its GDS, and the model library's diode leaks the issue's 41.5 pW (+-2 %)
for its well at tt 125 C (`scripts/wells.py`, `scripts/wellcheck.tcl`).
Leakage and the kit as yardstick (view checks, see [leakage.md](leakage.md)): the gmin test and
deck audit (`scripts/gmincheck.tcl`), kitcompare with its UNMET.md check and the independent
re-simulation (`tests/kitcross.py`); their planted faults run in the damage stage (benches at
the default gmin, a deck without gmin, a kitcompare report with swapped delays or a doubled
leakage, UNMET.md with a row removed or a ratio 10 % off). The README's cell table equals
kitcompare's (`scripts/readme.tcl check`, every number within 1 %; `make readme` writes it).
No tracked file names a kit that is not under `$PDK_ROOT` (`tests/kitnames.sh`, hygiene
stage: the wrong-kit tests use the made-up name `nokit`).

