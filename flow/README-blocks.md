# Block flow (issue 6): synthesis to sign-off from the thickhop cells only

    make -f flow/blocks.mk blocks          # both blocks; or include flow/blocks.mk from the Makefile
    make -f flow/blocks.mk build/blocks/chk/lockcode.result
    make -f flow/blocks.mk blocks-damage   # planted faults, tests/blocks_damage.sh

`flow/block.sh BLOCK` runs one block. It prints one `BLOCKS-STEP` line per step and writes
everything to `build/blocks/BLOCK/`: `summary.txt` and the one-line verdict
`build/blocks/chk/BLOCK.result`. The verdict ends in `pass` or `FAIL`. A FAIL result file is
back-dated, so the next `make` runs that block again. The flow needs the cell layouts that
`make` builds (`build/thickhop/thickhop__<cell>.mag/.gds/.cdl`).

## Blocks

- `blocks/lockcode.v` is the locking-code logic of reference 001, section III.B. It holds a
  6-bit up/down counter `count` built structurally from 6 x `incdec_1` (CI0 = EN) and
  6 x `dfrtp_1`, with an asynchronous active-low reset. It wraps at both ends (63+1 -> 0,
  0-1 -> 63). The decoder is `D = max((count >> 2) - 2, 0)`. It is behavioural, mapped by
  Yosys/ABC, and **combinational** from the registered count. EN and DN each pass through
  a `lsup_1`. D[5:4] are always 0 and come from a `conb_1` LO (hilomap) plus a `buf_2`.
  The model is `blocks/lockcode_model.py` and the testbench is `blocks/lockcode_tb.v`.
  The 949 vectors reach every count and apply every (count, EN, DN). They also assert
  reset in mid-count with each input pair, wrap at both ends, and end with a random tail.
  D is checked on every cycle, and also while reset is held.
- `blocks/everycell.v` is a 4-bit registered datapath that instantiates all 16 row cells.
  The flow then adds tap, decap_4 and fill_1/2/4. `blocks/everycell.require` lists all 21
  cells, and the flow checks each against the routed DEF. The model
  (`blocks/everycell_model.py`) gives 10001 vectors and covers all 16 states x 8 input
  combinations.

Both testbenches read the vectors with `$readmemb`. They print `SIM PASS` or `SIM FAIL`
and `$fatal` on any mismatch. They run on the synthesized netlist and on the routed one
(OpenROAD `write_verilog`).

## Platform (what comes from where)

- **Kit, read in place:** `sky130_fd_sc_hd__nom.tlef` supplies layers, vias and RC (its site
  `unithd` is not used). The flow also reads the Magic rc/tech, the KLayout deck
  `sky130A_mr.drc` and the netgen setup. Nothing of `$FLOW_HOME` is used, and no kit
  standard cell appears anywhere. Every DEF component and netlist cell is checked to be
  `thickhop__*`.
- **Ours:** `lib/thickhop.lef` and the Liberty files are read unchanged.
  `flow/platform.sh` copies the cell layouts (.mag + gen_* device cells, .gds, mapped
  .cdl) and `lib/thickhop.lef` to `build/blocks/` at run time. The library LEF lists every
  cell's mcon cuts as OBS (`scripts/lef_cuts.py`, run by the Makefile when it merges the
  LEF). Magic's `lef write` leaves cuts out: in the first merged block, TritonRoute put a
  pin-access mcon 0.015 um from an nand2_1 internal mcon, which Magic flagged as mcon.2.
- **Site and tracks:** `thickhop_site` is 0.48 x 4.07 um and rows alternate R0/MX.
  - met1 is horizontal: y = 0.185 + k x 0.37, 11 per row. These are the cells' pin tracks
    (templates/thick.tcl `track_y0`/`track_pitch`). Rows are 11 pitches tall, so one grid
    fits both mirrored and unmirrored rows.
  - li1, met1-x and met2 tracks lie on site centres: x = 0.24 + k x 0.48.
  - met3 has a 0.74 pitch, met4 0.96 and met5 3.4.
  - The die margins are 10 sites (x) and one row (y), so all grids stay aligned.
  - Signals route on met1-met4.
- **Taps:** every row gets a `thickhop__tap` at its start, every 58 sites and at its end,
  fixed. The row width is 58k + 2 sites, so the widest gap between taps is 26.88 um
  (the template's span is 29 um). This is the rule of scripts/array.tcl.
  `tapcell -distance 14` was tried and not used. It places taps checkerboard-style, one
  every 28 um in alternate rows and none at row ends: the start of row 2 was 27.8 um
  from its row's nearest tap. The achieved gaps are written to the summary.
- **Power:** met1 followpin rails (0.48 um) for VPWR/VGND. There is one VPWR/VGND pair of
  met4 straps (1.6 um) per tap span, connected to met1 by via stacks. The straps extend
  to the die edge and act as the block pins.
- **LVPWR:** LVPWR is a special net of its own, never on a shared rail. All
  `lsup_1` instances are fixed in one column, right after the first tap, one per row from row 0 (R0 and MX
  rows alike). Both orientations keep the LVPWR met2 strip at x = 7.29-7.59 um. One met2
  stripe (0.30 um, on a site-centre track) runs over those strips from the block pin
  `LVPWR` (met2, bottom edge) to the top of the last shifter's strip. The script stops
  if a power-grid shape comes within 1 um of that column.
- **Placement:** global and detailed placement, with one `decap_4` per row placed as a
  logic cell. Then `filler_placement` adds fill_4/2/1. `optimize_mirroring` is not used:
  each mirrored orientation costs another pin-access pattern (incdec_1: about 19 s
  each). **CTS is skipped.** There is one clock with 6 (lockcode) or 4 (everycell)
  flops, routed as a signal. STA propagates the clock over its extracted wire.
- **Route:** FastRoute, then TritonRoute (`detailed_route`). The violation count must be 0.
- **STA** (`flow/sta.tcl`, OpenROAD's OpenSTA) runs on the routed database at every corner
  of the timing spec `blocks/spec.tcl`: tt_025C_3v30, ss_100C_3v00 and ff_n40C_3v60, each
  with its Liberty and the routed wires extracted by OpenRCX with the kit's rules of its RC
  corner (`libs.tech/openlane/rules.openrcx.sky130A.{nom,max,min}.calibre`).
  - `blocks/<block>.sdc` states what the spec holds: a 40 ns clock (25 MHz, the level
    shifter's design point), propagated; inputs and outputs 1 ns from the edge; 0.25 ns
    clock uncertainty; derates 0.95 / 1.05; max transition, capacitance and fanout.
  - Each run writes `sta_<corner>.txt` and a set-up record `sta_<corner>.setup`;
    `flow/spec_util.tcl verdict` judges them (slack >= 0, no design-rule violator, every
    loaded net extracted) and `tests/spec_check.tcl` compares them with the spec.
  - Fmax = 1 / (period - worst setup slack) over all paths. The input paths include
    the level shifter (12.6 ns at ss on DN). The reg-to-reg Fmax is reported separately.
- **Merge:** Magic loads our cell .mag files, the kit tech LEF (for via definitions) and
  the DEF, saves `<block>_hier.mag`, and writes a **flat** `<block>.mag` and
  `<block>.gds` (`flow/merge.tcl`) for extraction, LVS and DRC, and a hierarchical
  `<block>_hier.gds` that the KLayout deck checks as well. (Before the cells carried HVI
  to their edges, the hierarchical GDS of lockcode had 11 `hvi.2a` errors at
  decap_4|decap_4, decap_4|dfrtp_1 and dfrtp_1|tap; now 0.)
- **Sign-off:** `flow/signoff.tcl` runs in a fresh Magic session.
  - It extracts first (`extract all; ext2spice lvs`), then runs `drc(full)`. Measured: after
    `drc style drc(full)` in the same session, the extraction found no
    `nfet_g5v0d10v5` at all (0 of 233). Extracting in the merge session lost them as well.
  - The KLayout deck runs with feol, beol and offgrid, and its `<item>`s are counted.
  - LVS uses netgen. The extraction is compared with the routed power netlist
    (`write_verilog -include_pwr_gnd`), converted by `flow/v2spice.py` and expanded with
    the mapped CDL.
  - A pass is "Circuits match uniquely." after "Final result" with no property errors
    (`flow/lvs_result.py`).
  - v2spice renames a net that differs from a port only in case (SPICE is
    case-insensitive). everycell's wire `i1` had merged with port `I1`.

## Measured (2026-12-16, `taskset -c 0,1 make -j2 -f flow/blocks.mk blocks`, clean build/blocks; timing re-measured with the spec of issue 15)

| | lockcode | everycell |
|---|---|---|
| logic cells (all instances) | 27 (365) | 19 (290) |
| logic cell area | 1363.6 um2 | 916.2 um2 |
| die / core | 66.24 x 73.26 um / 3688 um2 | 66.24 x 56.98 um / 2766 um2 |
| utilisation (logic / core) | 37.0 % | 33.1 % |
| tt setup slack / Fmax (reg-to-reg), extracted RC nom | 26.34 ns / 73.2 MHz (178.2) | 29.97 ns / 99.7 MHz (249.1) |
| ss setup slack / Fmax (reg-to-reg), RC max | 19.29 ns / 48.3 MHz (119.4) | 24.82 ns / 65.9 MHz (167.2) |
| ff setup slack / Fmax (reg-to-reg), RC min | 30.65 ns / 106.9 MHz (254.7) | 33.11 ns / 145.2 MHz (351.9) |
| hold slack tt / ss / ff (0.25 ns uncertainty) | 0.344 / 0.164 / 0.450 ns | 0.344 / 0.164 / 0.450 ns |
| route DRC / Magic drc(full) / KLayout | 0 / 0 / 0 | 0 / 0 / 0 |
| LVS | match | match |
| sim synthesized / routed | 949 vectors pass / pass | 10001 vectors pass / pass |
| wall time | 59 s (P&R 47 s, KLayout 7 s) | 78 s (P&R 68 s) |

Both blocks run in parallel on 2 cores in 1 min 22 s. Almost all of that is TritonRoute
pin access. `blocks-damage` takes 8 s.

Planted faults (`tests/blocks_damage.sh`), all caught:

- **Simulation:**
  - lockcode synthesized netlist with D[0]/D[1] swapped;
  - lockcode model at count/4-1;
  - routed lockcode netlist with A/DN of one incdec_1 swapped;
  - everycell with mux A0/A1 swapped;
  - everycell model with nand2 computed as or.
- **LVS:**
  - lockcode schematic with D[0]/D[1] swapped;
  - a CLK wire cut from a copy of the routed DEF, then merged and extracted again;
  - everycell schematic with mux A0/A1 swapped;
  - lsup_1 LVPWR tied to VPWR.

## Cell findings (reported, not changed)

- **lsup_1** (fixed): its LVPWR n-well island reached 0.035 um past the cell's VGND edge, so
  a row abutting there failed Magic hvi.5. The engine now starts the island 0.70 um above
  the edge and the thick taps' p-tap 0.185 um above it; the library's abutment array has
  a third row on the shared VGND rail (a tap and another island under each island).
  The flow stacks shifters one per row in the LVPWR column.
- **decap_4, tap** (fixed): their HVI stopped short of their edges and left hvi.2a slivers in
  a hierarchical GDS. Every thick cell now carries HVI to its edges (`thickhop/hints.tcl`);
  the flow writes `<block>_hier.gds` and checks it with the KLayout deck as well
  (`klayout=flat/hier` in the result line).
  The flat GDS is clean.
