# What each Liberty entry means (the characteriser and the audit both follow this)

`scripts/char.tcl` writes the thick Liberty; `tests/audit/` re-measures it with its own
extraction, decks and measurement code. Both follow these definitions; neither reads the
other's code. Corners: `templates/corners.tcl` (`thick_lib`: process, temperature, VPWR,
LVPWR).

## Stimulus and loads
- Supplies: VPWR = VPB = the corner's supply, VGND = VNB = 0; `lsup_1` also LVPWR = the
  corner's low supply. Inputs swing 0 .. VPWR (`lsup_1`'s A: 0 .. LVPWR).
- An input transition index is the 20-80 % time of a linear ramp: the ramp lasts slew / 0.6.
- The load index is a capacitor on the switching output. Every other output of the cell
  carries 5 fF, always.
- Side inputs (the other inputs of an arc) are held at DC at the arc's side state.

## Timing groups
- Delay: input at 50 % of its swing to output at 50 % of VPWR. Transition: 20 % to 80 %
  of VPWR (rise) or 80 % to 20 % (fall) on the output.
- Combinational arcs come from the Verilog model's truth table. A unate pair (the output
  moves one way for every side state) has one timing group without `when`, measured at
  the first side state (inputs in model order, first input the most significant bit)
  that sensitises it. A non-unate pair has one timing group **per side state that
  sensitises it**, each with `when` (and `sdf_cond`) naming that state and the sense
  that state gives.
- `timing_sense`: positive_unate when the output moves the way the input does.
- `dfrtp_1`: CLK -> Q `rising_edge` (non_unate; cell_rise with D = 1, Q was 0; cell_fall
  with D = 0, Q was 1; RESET_B = 1); RESET_B -> Q `clear` (positive_unate, cell_fall and
  fall_transition: RESET_B falls with Q = 1, CLK = 0).

## Energy (`internal_power`, pJ)
Energy is drawn from **VPWR and VPB together** (and LVPWR, at its voltage, for `lsup_1`),
the same supplies that leakage counts: the integral of (supply current x supply voltage)
over the edge's **window** (below; it ends before any other stimulus moves).
- Output pin, `related_pin` IN (and its `when`): `rise_power` is the energy of the IN edge
  that makes this output rise, `fall_power` of the one that makes it fall, **less
  C x VPWR x v for every output that rises in that event**, v its voltage at the window's
  end (its own load index for the output of the table, 5 fF for any other output).
  7 x 7 over (input transition, load).
- **Window and history of a combinational edge.** The window ends **W after the input's
  ramp ends**, W = 5 ns + 250 ns/pF x the load index (a level shifter, a cell with LVPWR:
  35 ns more). The edge on which IN **rises** starts from the DC point (IN low, the other
  inputs at the arc's side state); its window starts there. The edge on which IN
  **falls** follows such a rising edge: IN rose from that DC point and stayed high until
  W after its ramp ended; the falling edge's window starts where its ramp starts. The
  switching output must be within 2 % of its rail at the window's end; a cell for which
  it is not breaks this convention (no Liberty, no audit figure), it is not given a
  longer window.
  **Why fixed:** the long-L cells' internal nodes settle on a logarithmic time scale
  through subthreshold current. xor2_1 X<-A (B = 1) at (1.23 ns, 1.6 fF), tt: -2.34,
  -2.17, -2.01, -1.86, -1.72 fJ for windows of 2.5, 5, 10, 20 and 40 ns after the ramp.
  "Until every node has settled" has no end, and two benches that each stopped where
  they judged it settled disagreed by 0.3 fJ; at the same window they agree to 0.01 fJ.
- Input pin, no `related_pin`, with `when`: the energy of an edge of this input that
  switches **no** output (`rise_power`: the input rises), in the state that `when` names;
  one group per such state. 7 values over input transition (`thickhop_ipower_7`).
  **History:** every such edge comes 15 ns (start to start) after the same pin's opposite
  edge in the same state, and its window runs from 0.5 ns before it to 14.5 ns after.
  An internal node that floats (between two off devices) keeps what the last edge left
  on it, and the energy of the next edge depends on that: without a stated history two
  benches read `nor2_1` B (A = 1) at 6.5 and 12.8 fJ, `dfrtp_1` RESET_B release at -32
  and -24 fJ.
- `dfrtp_1` (RESET_B = 1 unless named):
  - Q, related CLK: `rise_power` = CLK rise with D = 1 and Q was 0 (Q rises) less the load's
    C V^2; `fall_power` = CLK rise with D = 0 and Q was 1. The CLK fall that follows is not
    in it.
  - Q, related RESET_B: `fall_power` = RESET_B falls with Q = 1, CLK = 0, D = 0 (clear;
    D falls to 0 after Q captured 1, before the window).
  - CLK, `when : "D&Q"` and `when : "!D&!Q"`: `rise_power` = a CLK rise that leaves Q
    unchanged, `fall_power` = a CLK fall (Q unchanged), Q load 5 fF; the 15 ns pairing
    above holds for these and for D and RESET_B.
  - D, `when` each of `!CLK&!Q`, `!CLK&Q`, `CLK&!Q`, `CLK&Q`: D rising and falling.
  - RESET_B, `when` `!CLK&!Q` and `CLK&!Q` (D = 0): `rise_power` = release, `fall_power` =
    assert with Q already 0.

## Capacitance (pF)
- Charge drawn from the input's source over the whole event of its rising edge (falling
  edge), divided by the input's swing, at input transition 0.5 ns and load 10 fF.
- Combinational: `rise_capacitance` is the **largest** of the rising-edge values over the
  pin's timing groups (each at its side state), `fall_capacitance` likewise;
  `capacitance` = (rise_capacitance + fall_capacitance) / 2.
- `dfrtp_1` (Q load 5 fF, the input-pin energy bench): D with CLK = 0, Q = 0; CLK with
  D = 0, Q = 0 (Q unchanged); RESET_B with D = 0, CLK = 0, Q = 0 (release and assert).
  `capacitance` = the mean of rise and fall.

## Leakage (pW)
- Power from VPWR + VPB (+ LVPWR at its voltage) at the DC operating point of each input
  state (`leakage_power` with `when`); `cell_leakage_power` = the **mean** over the states.
  Below 1 fW a state is reported as 0. ngspice gmin 1e-20 S.
- `dfrtp_1`: states D, CLK, RESET_B, Q (Q = 1 only with RESET_B = 1), Q set by a clock
  or reset edge, the current read 20 ms after the last edge (nodes between two off
  devices settle through leakage alone: at 25 C the sized flop, L 0.75 um, read 8 %
  low at 2 ms against its DC point, within 0.1 % at 20 ms).

## Constraints (`dfrtp_1`, ns; CLK, D and RESET_B slews 0.25 ns, Q load 5 fF)
Times between 50 % crossings; the flop passes when Q is right 18 ns after the clock edge.
The state before the tested edge (Q0 below) is set by a clock edge, not by a reset: Q = 0
left by a reset makes setup_rising's rise_constraint 24-47 ps smaller (tests/audit).
- `setup_rising` on D: the least time from D's change to the CLK edge for which the edge
  still captures the new D (`rise_constraint`: D rises, Q was 0; `fall_constraint`: D
  falls, Q was 1).
- `hold_rising` on D: the least time from the CLK edge to D's change for which the edge
  still captures the old D (`rise_constraint`: D rises after the edge, Q was 1 so that
  capturing the old 0 shows; `fall_constraint`: D falls, Q was 0). Negative values mean
  the change may come before the edge.
- `recovery_rising` on RESET_B: the least time from the release to the CLK edge for which
  the edge captures D = 1. `removal_rising`: the least time from the CLK edge to the
  release for which the edge does not capture (Q stays 0).
