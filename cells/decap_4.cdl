* decap_4: MOS capacitors between the rails  (hand-written)
.SUBCKT thickhop_src__decap_4 VGND VNB VPB VPWR
XMN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
