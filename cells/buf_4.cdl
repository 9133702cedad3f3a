* buf_4: X = A  (hand-written)
.SUBCKT thickhop_src__buf_4 A X VGND VNB VPB VPWR
XMN0 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN1 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP0 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP1 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN2 X AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN3 X AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN4 X AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN5 X AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP2 X AB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP3 X AB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP4 X AB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP5 X AB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
