* ha_1: COUT = A & B, SUM = A ^ B  (hand-written)
* CB = nand(A, B); COUT = !CB; N = nor(A, B); SUM = nor(N, COUT)
.SUBCKT thickhop_src__ha_1 A B COUT SUM VGND VNB VPB VPWR
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN1 CB B n1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP0 CB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP1 CB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN2 COUT CB VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP2 COUT CB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN3 N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN4 N B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP3 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP4 N B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN5 SUM N VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN6 SUM COUT VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP5 p2 N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP6 SUM COUT p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
