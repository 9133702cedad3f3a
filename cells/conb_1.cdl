* conb_1: HI = 1, LO = 0  (hand-written)
.SUBCKT thickhop_src__conb_1 HI LO VGND VNB VPB VPWR
XMP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ENDS
