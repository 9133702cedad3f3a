* incdec_1: S = A ^ CI, CO = CI & (A ^ DN)  (hand-written)
.SUBCKT thickhop_src__incdec_1 A CI DN S CO VGND VNB VPB VPWR
* S = xor(A, CI) = aoi21(A, CI, nor(A, CI))
XMN0 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN1 N1 CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP1 N1 CI p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN2 S A m1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN3 m1 CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN4 S N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP2 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP3 p2 CI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP4 S N1 p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* T = xor(A, DN)
XMN5 N2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN6 N2 DN VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP5 p3 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP6 N2 DN p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN7 T A m2 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN8 m2 DN VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN9 T N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP7 p4 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP8 p4 DN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP9 T N2 p4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* CO = and(CI, T)
XMN10 n3 CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN11 CB T n3 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP10 CB CI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP11 CB T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN12 CO CB VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP12 CO CB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
