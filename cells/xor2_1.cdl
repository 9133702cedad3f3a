* xor2_1: X = A ^ B  (hand-written)
* N = nor(A, B); X = aoi21(A, B, N) = !(A.B + N)
.SUBCKT thickhop_src__xor2_1 A B X VGND VNB VPB VPWR
XMN0 N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN1 N B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP1 N B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN2 X A m VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN3 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN4 X N VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP2 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP3 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP4 X N p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
