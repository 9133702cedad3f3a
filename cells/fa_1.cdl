* fa_1: COUT = maj(A, B, CIN), SUM = A ^ B ^ CIN  (hand-written)
.SUBCKT thickhop_src__fa_1 A B CIN COUT SUM VGND VNB VPB VPWR
* carry: COB = !(A.B + CIN.(A+B)), COUT = !COB
XMN0 COB A x1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN1 x1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN2 COB CIN x2 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN3 x2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN4 x2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP0 y1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP1 COB B y1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP2 COB CIN y2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP3 y2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP4 y2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN5 COUT COB VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP5 COUT COB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* P = xor(A, B) = aoi21(A, B, nor(A, B))
XMN6 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN7 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP6 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP7 N1 B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN8 P A m1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN9 m1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN10 P N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP8 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP9 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP10 P N1 p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* SUM = xor(P, CIN)
XMN11 N2 P VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN12 N2 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP11 p3 P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP12 N2 CIN p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN13 SUM P m2 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN14 m2 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN15 SUM N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP13 p4 P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP14 p4 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP15 SUM N2 p4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
