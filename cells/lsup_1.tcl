# lsup_1: 1.8 V -> thick-supply level up-shifter (section 4.2 of the first reference).
# Thick cell only.  The inner inverter lives in the low domain: thin oxide, its
# p-channel device in an n-well island of its own on LVPWR (-well).  Every other
# device can see the thick supply and is retargeted to thick oxide.
#   AB = !A (LVPWR);  OUTB pulled down by A (MN1, and MN3 over MN5 gated by OUT),
#   OUT pulled down by AB (MN2, and MN4 over MN6 gated by OUTB);
#   pull-ups: VPWR - diode MP3 - d1 - MP1(OUT) - OUTB,  VPWR - diode MP4 - d2 - MP2(OUTB) - OUT;
#   MC0: a thick gate capacitor on AB (1.4 x 4 um): a fast input edge kicks AB through
#   the inner inverter's gate-drain capacitance; without it AB passed LVPWR = 1.95 V by
#   54 mV, and the thin NMOS saw 2.00 V (limit 1.98 V)
#   keepers MNK1 (OUTB, gate OUT) and MNK2 (OUT, gate OUTB) hold the low side of the
#   latch when the input stage is off (LVPWR = 0): X keeps its last value;
#   X = !OUTB on VPWR.  LVPWR is a supply pin on met2 (-supplies).
# Lengths for least leakage (issue 31; reports/lsup_len.txt, scripts/lsup_size.tcl -lengths).
#   In state A=0 OUTB sits a diode drop (MP3) below VPWR; at tt 125 C the output PMOS MPO
#   (0.84 x 0.5) carried 2.86 of the 3.69 nA from VPWR, the OUTB node's off NMOS
#   (MN1 0.42, MNK1 0.27, MN3-MN5 0.05 nA) the 0.77 nA through MP3/MP1; A=1 mirrors it on OUT
#   (MP4/MP2 0.77 nA) plus MNO 0.30 nA.  Now: MPO 0.42 x 1.0 (narrower as well: same gate
#   area on OUTB, and the weaker pull-up lets MNO pull X down sooner); MNO 0.42 x 1.0;
#   keepers MNK1/MNK2 0.42 x 0.75; MP3 0.60 x 0.5 (wider: a smaller drop on OUTB, and it
#   gives back the OUTB rise the longer loads take, fs -40 C).  Not longer: MN1/MN2 (any
#   longer L raises the lowest LVPWR at 11 to 15 of the 15 points), MP1/MP2 (the pull-up
#   race), MP3/MP4 (a longer diode drops more and MPO leaks up to 16x more); MN3/MN4 at
#   L 1 saved another 5 % for two more sites; keepers at L 1 raise fs -40 C by 25 mV on
#   the drawn cell.
#   Measured on the extraction (scripts/lsup_bench.tcl), before -> after:
#     leakage tt, LVPWR 1.8 V (pW)   A=0 25 C 108.5 -> 14.9, 125 C 12211 -> 2294
#                                    A=1 25 C  38.6 -> 18.1, 125 C  3786 -> 2123
#     ss 125 C, LVPWR off, I(VPWR)   holding 0 1738 -> 344 pA, holding 1 478 -> 306 pA
#     lowest working LVPWR: the same at all 15 corner/temperature points (worst 1.225 V,
#       sf -40 C); the latch flips at each of them too
#     delays at LVPWR 1.8 V tt 25 C 0.29 / 5.98 -> 0.60 / 6.04 ns (rise / fall); slowest at
#       the lowest working points 19.74 -> 19.81 ns (fs -40 C, bound 20 ns)
#     thin-oxide stress 1.9781 -> 1.9745 V (limit 1.98); mismatch MC sf_mm -40 C fails
#       41 -> 36 of 200 at 1.225 V, 0 of 200 at 1.325 V; 51 -> 52 sites (MPO's column)
cell lsup_1 -pins {A X} -supplies {LVPWR} -columns {
    {OUT  {n MN5 VGND s1 420}}
    {A    {n MN3 s1 OUTB 420}}
    {A    {n MN1 OUTB VGND 1400}}
    {A    {n MNI VGND AB 420 150 -oxide thin}}
    {A    {p MPI AB LVPWR 420 150 -oxide thin -well LVPWR}}
    {AB   {n MC0 VGND VGND 1400 4000}}
    {AB   {n MN2 VGND OUT 1400}}
    {AB   {n MN4 OUT s2 420}}
    {{OUTB d1}  {n MN6 s2 VGND 420}  {p MP3 d1 VPWR 600}}
    {OUT  {n MNK1 OUTB VGND 420 750} {p MP1 OUTB d1 420 1000}}
    {OUTB {n MNK2 OUT VGND 420 750}  {p MP2 OUT d2 420 1000}}
    {d2   {p MP4 VPWR d2 420}}
    {OUTB {n MNO VGND X 420 1000}   {p MPO X VPWR 420 1000}}
}
