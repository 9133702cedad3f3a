# Level up-shifter `lsup_1`

The thick library's level up-shifter: devices, what was added to the reference and why, LVPWR and height, benches and their figures, views.

The level converter of section 4.2 of the first reference, re-sized for SKY130. It is a
row cell of the thick library only: single height, 4.07 um, 52 sites (24.96 um). 17 devices:

| devices | role | SKY130 device, W x L (um) |
|---|---|---|
| MNI, MPI | inner inverter on LVPWR (AB = !A), the differential input | nfet_01v8 0.42 x 0.15; pfet_01v8_hvt 0.42 x 0.15 in an n-well island on LVPWR |
| MN1, MN2 | input pull-downs of OUTB (gate A) and OUT (gate AB) | nfet_g5v0d10v5 1.4 x 0.5 |
| MN3-MN5, MN4-MN6 | stacked pull-downs: upper gate A / AB, lower gate fed back from OUT / OUTB | nfet_g5v0d10v5 0.42 x 0.5 |
| MP1, MP2 | cross-coupled pull-ups (gates OUT / OUTB) | pfet_g5v0d10v5 0.42 x 1.0 |
| MP3, MP4 | diode-connected PMOS in series with them (current limiters) | pfet_g5v0d10v5 0.60 x 0.5 (MP3), 0.42 x 0.5 (MP4) |
| MNK1, MNK2 | keepers of the latch's low node (gates OUT / OUTB) | nfet_g5v0d10v5 0.42 x 0.75 |
| MC0 | gate capacitor on AB | nfet_g5v0d10v5 1.4 x 4.0 |
| MNO, MPO | output inverter on VPWR, X = !OUTB | nfet_g5v0d10v5 0.42 x 1.0; pfet_g5v0d10v5 0.42 x 1.0 |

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
  OUTB low while the latch never flipped; the independent audit found it, see [views.md](views.md).)

  | corner | -40 C | 25 C | 125 C |
  |---|---|---|---|
  | tt | 1.075 | 1.000 | 0.875 |
  | ss | 1.200 | 1.100 | 0.975 |
  | ff | 0.975 | 0.900 | 0.825 |
  | sf | 1.225 | 1.100 | 0.925 |
  | fs | 1.125 | 1.075 | 1.000 |

  The worst case is 1.225 V at sf -40 C. **Stated lowest input supply: 1.325 V.** Monte
  Carlo (kit `sf_mm`, MC_MM_SWITCH = 1, 200 samples at -40 C) fails 36/200 at 1.225 V
  and 0/200 at 1.325 V.
- *tt 25 C against LVPWR.* At 1.8 V, X swings -0.12 to 3.32 V. The delay is 0.60 ns rising
  and 6.0 ns falling. Energy per transition is 0.23 pJ (rise) and 0.19 pJ (fall) from VPWR,
  plus 16-80 fJ from LVPWR and the input. At 1.0 V the delays are 3.0 and 17.2 ns.
- *Leakage at tt, LVPWR at 1.8 V* (VPWR + VPB + LVPWR, gmin 1e-20 S). A = 0: 15 pW at
  25 C, 2.3 nW at 125 C. A = 1: 18 pW at 25 C, 2.1 nW at 125 C. In state 0, OUTB sits a
  diode drop below VPWR, so the output PMOS is not fully off: at 0.84 x 0.5 um it carried
  78 % of 12.2 nW at 125 C. The lengths of MPO, MNO and the keepers and the wider MP3
  (issue 31, [reports/lsup_len.txt](../reports/lsup_len.txt)) cut both states together
  from 16.0 to 4.4 nW at 125 C with the lowest working LVPWR unchanged at all 15 points;
  what is left is mostly the off input pull-down MN1 (MN2), whose length the LVPWR race sets.
  (With ngspice's default gmin the first sizing's 25 C figures read 264 and 93 pW instead
  of 108 and 39: 60 % of them was the simulator.)
- *Leakage with LVPWR = 0* (the 1.8 V domain asleep, A = 0). **X holds the value it had when
  LVPWR went down**, within 5 % of its rail over 100 ms at every corner (tt/ss/ff/sf/fs,
  -40/25/125 C). Holding 0: 15 pW at 25 C, 2.3 nW at 125 C. Holding 1: 12 pW and 2.1 nW.
  LVPWR itself draws nothing.
- *Power-up.* When VPWR comes up with LVPWR already at 0, the state of X is not defined:
  the benches saw both 0 and 1. X is defined from the first conversion after LVPWR is up.
- *Thin-oxide stress.* In every transient of the run (all corners, holds, power-ups and
  Monte Carlo), the largest voltage between any two terminals of MNI and MPI is
  **1.975 V** (limit 1.98 V; MPI drain-source at LVPWR = 1.95 V, tt 25 C, bench 2; MNI's
  worst is 1.972 V, gate-drain). The margin is 5 mV.
- *Fail conditions.* The script exits 1 on a swing failure, on a corner with no working
  LVPWR up to 1.8 V, on stress above 1.98 V, or on a hold with LVPWR off that dips out of
  the 5 % band, ends undefined, loses its value or was not measured (before issue 15 the
  hold verdict was printed only). Each judgement is one procedure of the bench's "gates"
  section, tested just past and just inside its limit (`tests/gates/bench_lsup.tcl`, see [gates.md](gates.md)).

**Views.** The Liberty cell has `is_level_shifter`, `level_shifter_type : LH`,
`input_voltage_range (1.60, 1.95)` and `output_voltage_range (3.00, 3.60)`. A has
`related_power_pin : LVPWR` and `level_shifter_data_pin`, and there is a `pg_pin (LVPWR)`.
Each corner gives LVPWR in `templates/corners.tcl` and in `voltage_map`: 1.80, 1.60, 1.95
and 1.80 V. The LEF has LVPWR USE POWER on met2, and the Verilog view has LVPWR among the
power pins. The datasheet appends the bench report.

