* lsup_1: 1.8 V -> thick-supply level up-shifter (hand-written), after section 4.2 of
* the first reference: inner inverter on the low supply (thin oxide, own n-well on
* LVPWR), input pull-downs MN1/MN2, stacked pull-downs MN3-MN5 / MN4-MN6 whose lower
* devices are gated from the outputs, cross-coupled PMOS MP1/MP2 each in series with a
* diode-connected PMOS MP3/MP4, NMOS keepers MNK1/MNK2 (hold the state
* while LVPWR is off), and an output inverter on the thick supply.  X = A.
.SUBCKT thickhop_src__lsup_1 A X LVPWR VGND VNB VPB VPWR
* inner inverter, low domain: AB = !A on LVPWR
XMNI AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI AB A LVPWR LVPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* gate capacitor on AB: holds the inner inverter's output against the input edge's
* kick through its gate-drain capacitance (thin-oxide stress)
XMC0 VGND AB VGND VNB sky130_fd_pr__nfet_01v8 w=1.4 l=4.0
* input pull-downs
XMN1 OUTB A VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XMN2 OUT AB VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
* stacked pull-downs: upper gated by the input, lower fed back from the outputs
XMN3 OUTB A s1 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XMN5 s1 OUT VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMN4 OUT AB s2 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XMN6 s2 OUTB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* diode-connected PMOS in series with the cross-coupled pull-ups
XMP3 d1 d1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
XMP1 OUTB OUT d1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
XMP4 d2 d2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
XMP2 OUT OUTB d2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
* keepers: with LVPWR = 0 (A = AB = 0) the input stage is off; they hold the latch's
* low node, so X keeps its last value instead of drifting
XMNK1 OUTB OUT VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMNK2 OUT OUTB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* output inverter on the thick supply: X = !OUTB
XMNO X OUTB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMPO X OUTB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5
.ENDS
