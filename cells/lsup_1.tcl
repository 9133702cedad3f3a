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
cell lsup_1 -pins {A X} -supplies {LVPWR} -columns {
    {OUT  {n MN5 VGND s1 420}}
    {A    {n MN3 s1 OUTB 420}}
    {A    {n MN1 OUTB VGND 1400}}
    {A    {n MNI VGND AB 420 150 -oxide thin}}
    {A    {p MPI AB LVPWR 420 150 -oxide thin -well LVPWR}}
    {AB   {n MC0 VGND VGND 1400 4000}}
    {AB   {n MN2 VGND OUT 1400}}
    {AB   {n MN4 OUT s2 420}}
    {{OUTB d1}  {n MN6 s2 VGND 420}  {p MP3 d1 VPWR 420}}
    {OUT  {n MNK1 OUTB VGND 420} {p MP1 OUTB d1 420 1000}}
    {OUTB {n MNK2 OUT VGND 420}  {p MP2 OUT d2 420 1000}}
    {d2   {p MP4 VPWR d2 420}}
    {OUTB {n MNO VGND X 420}   {p MPO X VPWR 840}}
}
