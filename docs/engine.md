# Templates and engine

The row templates, the cell sources, the layout engine and router, the retargeting rule with leakage-minimal sizing, and the cells of the first release.

## What the engine does

A standard-cell retargeter for SKY130, written in Tcl that runs inside Magic 8.3.
Each cell is described once (`cells/<cell>.tcl`: devices, nets, column order) beside a
hand-written CDL schematic (`cells/<cell>.cdl`). One layout engine draws it on either row
template; the retargeter moves it from the 1.8 V source template to the thick-oxide template.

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
| devices | nfet_01v8, pfet_01v8_hvt, L = 0.15 um | nfet_g5v0d10v5, pfet_g5v0d10v5, L = 0.50-2.0 um (`lchoices`, n and p apart) |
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
`pfet_01v8_hvt -> pfet_g5v0d10v5`). Each thick cell is drawn at its sizing, a dict
`{sn S sp S ln NM lp NM stack none|n|p}` (`thickhop::sizing`; `scripts/build.tcl` reads it
from env `TH_SIZE`, the Makefile from `build/thickhop/size/<cell>.scale`, taken from the
committed `sizing/<cell>.cert`): a width scale
and a gate length for the n and for the p devices separately.
`w = max(wmin, s * w_src)` (10 nm grid, wmin = 0.42 um; s = 0 puts every device at wmin),
never wider than the row holds (`wmax_n`/`wmax_p` = 1.4 um: the row's height sets it, not
L; 1.45 um is refused at L 0.5 and 2.0 alike). L is one of the template's `lchoices`
(0.5, 0.6, 0.75, 1.0, 1.5, 2.0 um); a device asked below the template's minimum L is
refused with an error naming the cell and device. With `stack n` (or `p`) every thick
device of that kind outside an n-well island becomes two in series on the same gate, same
W and L (`thickhop::stack_columns`): the second half, `<NAME>S`, gets a column of its own
right after the first, holding only that device, placed at the gencell's contact pitch, so
the two halves share one diffusion and one contact on the inner node `st_<NAME>` (no
route; the orientation pass always puts that node between them). The other kind's devices
of the neighbouring columns keep their own diffusions, a diffusion spacing apart. The thick
CDL is the hand-written source CDL with every device mapped by the same procedure (never
extracted from layout): a stacked device as `X<NAME>` (drain side to `st_<NAME>`) and
`X<NAME>S`, the pairs listed in a comment line `* stacked: XMN0/XMN0S ...` (the cell
check expects one device more per pair than the source CDL has).

**Sizing** (`scripts/size.tcl`, issue 31) chooses the dict before the thick layout is
drawn: width scale s out of `0 1 1.5 2 3` for each kind, L out of `lchoices` for each kind,
and stacking (`none`, or `n` / `p` at the kind's longest L only: a stack of two at L is
about one device at 2L, and one long device leaks less than a stack of the same total
length).

- **Cost:** leakage summed over all input states at **tt 125 C** (the second key: tt 25 C)
  of the candidate's mapped CDL, with source/drain geometry as Magic extracts the gencell
  (ad = w x 0.29 um: without it the kit's model puts a fixed 1e-14 A on each junction)
  and the cell's **n-well / p-substrate diode** (the kit's `ps2nw_noresistor`) on a well
  estimated from the lengths (each column L + 0.94 um on the column grid, 2.365 um tall).
- **Bound 1:** the worst 50 % delay over every arc and edge with **20 fF** on the output at
  most **1.5x the kit cell's** (`sky130_fd_sc_hvl`, its Magic extraction, in the same deck).
- **Bound 2:** **FO4** (the cell driven by one copy of itself and driving four, the arc's
  input pin of each; ours in a chain of ours, the kit's in a chain of its own) at most
  **1.5x the kit cell's**. It makes the input capacitance of a long gate cost.
- Both at tt 25 C, 3.3 V, input slew 0.25 ns (20-80 %). The candidates are schematics
  without wiring, so both bounds are met with a margin of 0.90 (1.35x); kitcompare checks
  1.5x on the extracted cells. A cell without a kit twin (`ha_1`, `fa_1`, `incdec_1`,
  `pri_1`) is held to 1.5x of our own cell at the kit's sizing (source widths, L 0.5 um).
  `dfrtp_1`: a CLK->Q bound of its own against the kit's flop (`scripts/size_seq.tcl`);
  `lsup_1`: its own benches ([lsup_1.md](lsup_1.md)). The flop's candidates carry the
  same source/drain geometry as the others (`sd_geometry`); until the independent audit
  re-simulated the flop's block (issue 31, `figaudit.py` `job_flop`) they had none, so
  the kit's model put a fixed 1e-14 A on each junction and no junction capacitance:
  CLK->Q read 9 % fast and 25 C leakage up to 20 % off. The search with the geometry
  chose n s0 L 0.75 um, p s1.5 L 0.5 um (CLK->Q 1.053 ns against the bound 1.086 ns;
  14845 pW at 125 C summed over 12 states) where it had chosen p s2 L 0.6 um (1.081 ns
  then, 1.177 ns with the geometry: a miss).
- **Search:** the leakage of every candidate first; then the delays of the widest candidate
  of every group of equal lengths and stacking (a miss at 20 fF prunes the group and every
  candidate of longer lengths no wider), then the least leaky candidates in batches. Each
  batch is simulated at 20 fF first (one copy per candidate) and at FO4 (six copies per
  input -> output pair) only where the 20 fF bound is met. The choice meets both bounds,
  and every candidate that leaks less was simulated and missed or was skipped as slower
  than a miss. A choice near the tap span is built by the engine before it is taken.
- **Committed, then checked.** The search is a design step (`make size`, about 15 minutes
  on 8 cores for all cells); `make update-size` keeps its result in `sizing/`: per cell the
  report (`CELL.txt`) and a **certificate** (`CELL.cert`): the choice, the **witnesses**
  (candidates that missed, each with the bound, arc and edge it missed) that every less
  leaky candidate is slower than by the skip rules, and the sizings the engine refused.
  `make` builds the library from `sizing/`; `make test` checks every certificate
  (`size.tcl -check`, `build/thickhop/chk/sizing.result`): the leakage of every candidate
  again, the choice's delays on every arc, one arc of each witness, each refused sizing
  built again, and the cover. On 8 cores the whole search took 9.5 min (22 CPU-min; fa_1 alone about 9 min), the 20 checks 3.7 CPU-min (inv_1 6 s against its search's 9 s).
  The flop has no witness shortcut: its check runs its search again and compares the
  choice. Gate `size.cert` (`tests/gates/size_cert.sh`) damages inv_1's certificate.
- **Report** (`build/thickhop/reports/sizing.txt`, copy in `reports/sizing.txt`): per cell
  the bounds and reference, the search counts, the Pareto front of the candidates
  simulated, the next less leaky candidate and the bound it missed, the **floor** (the
  least leaky candidate of all, any delay) and what the chosen cell's and the floor's
  leakage are made of (channel, junctions, well).
- Decks: one model library per deck holding only the bins its devices use
  (`bench::deck_head_bins`: 56 bins per nfet instance otherwise), leakage decks of 24
  copies (an op of 96 xor2_1 copies at gmin 1e-20 fell back to stepping for 11 minutes),
  delay decks with a 1e12 ohm shunt on every node (no leakage is read there).

**Gate length and abutment.** Every thick cell marks its whole area thick-oxide (HVI,
75/20), less a rectangle around each thin-oxide part (0.7 um around an n-well island,
`hvi_lv_s`; 0.3 um around a thin diffusion, `hvi_lvdiff_s`, which sits 0.9 um above the
ground edge so that a 0.6 um HVI strip runs under it), so cells of any L abut in any order
(before, a cell at L > 0.5 um ended the HVI Magic grows from mv diffusion 0.35 um inside its
edge and failed KLayout hvi.2a beside an L = 0.5 um one). Magic writes it as a mask hint
(`MASKHINTS_HVI`) at `gds write`. Magic 8.3.629 writes a hint's value empty into the .mag,
and a hint set while cells are still being loaded came out scaled or not at all, so the
rectangles are kept in the cell property `THICKHOP_HVI` and `thickhop::hints`
(`thickhop/hints.tcl`) sets the hint on every cell of ours right before each `gds write`
(cell build, cell checks, arrays, blocks). Sourcing it also turns Magic's file locking off:
a cell locked by a parallel check is read-only and silently drops properties (the tap,
first of all). `labut.result` proves the abutment: inv_1 at each of the six lengths (n and
p alike) and stacked n and p at 2.0 um, in rows where every ordered pair of the eight sits
side by side (a cell beside itself too) and every pair also right edge to right edge and
left edge to left edge (one of them flipped left to right): 136 pairs in 21 rows between taps,
each row mirrored about the rail it shares with the row below; Magic `drc(full)` and the
KLayout deck count 0 (see [checks.md](checks.md)). `stacks.result` checks inv_1, nand2_1
and nor2_1 stacked n and stacked p at L 2.0 um like every cell (DRC, LVS against the mapped
CDL with the pairs, function).

**What fits the row.** A longer gate widens every column: columns sit on half-site
positions (`col_grid` 0.24 um, where the router's half-site grid runs, instead of site
centres: every cell at L = 0.5 um keeps its layout, `lsup_1`, whose thin devices are
narrower, is one site narrower, 51 sites), a column is about L + 0.88 um wide, a stacked
half adds L + 0.29 um. No cell may be wider than the tap span (29 um): the engine
refuses it with an error naming the cell and its width, and the sizing must not offer it.
Refused (width scale 1; the widths of all cells at every L and stack:
[reports/lfit.txt](../reports/lfit.txt), `make lfit`): `fa_1` and `dfrtp_1` at L >= 1.0 um
or stacked, `incdec_1` at L >= 1.5 um or stacked, `ha_1` stacked at L >= 1.5 um, `buf_4`,
`mux2_1` and `pri_1` stacked at 2.0 um. Every other cell, length and stack is drawn, and
was checked clean (issue 31 survey: 352 builds of the 16 sized cells at every L with stack
none, n and p, n and p at different L, width scales 0 to 2; Magic `drc(full)` and the
KLayout deck between taps, LVS against the mapped CDL).

No candidate meeting the bounds stops the build with an error naming the cell. Cells
without a combinational arc (tap, fills, decap, `conb_1`) keep `w_src` and L = 0.5 um.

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
and, for logic, a Verilog functional model `cells/<cell>.v` (the views issue reuses it, see [views.md](views.md)).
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
  reserved met1 pad for the router's via and enough li1 to meet the minimum area. Where two
  shapes across such a gap overlap by less than a wire width, offset (a Z), the fill would
  attach to each over less than a wire width: one of them grows along the gap instead until
  they overlap by a wire width (`thickhop::neck`, `neck_patches`; it met ha_1 and pri_1
  stacked p, and xor2_1 at wmin and L 2.0 um).
- A terminal's own centre column stays in the router's grid even when another terminal's
  centre lies less than a wire width away: the n and p devices of a column at different
  gate lengths (say 0.75 and 0.6 um) have terminals that far apart, and both need a column.
  li1 over a terminal of its own net lines up with it or spans it (a partial overlap leaves
  corners less than a wire width apart), and a via keeps its spacing to the vias earlier on
  its own path as well as to those already laid.

These router rules leave every layout at L = 0.5 um, and every source layout, as it was
(compared cell by cell, `.mag` for `.mag`); they act only at the new sizings (longer L, n
and p at different L, stacks).

