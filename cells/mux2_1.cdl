* mux2_1: X = S ? A1 : A0  (hand-written)
* SB = !S; Y = aoi22(A0, SB, A1, S); X = !Y
.SUBCKT thickhop_src__mux2_1 A0 A1 S X VGND VNB VPB VPWR
XMN0 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP0 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN1 Y A0 n1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN2 n1 SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN3 n2 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN4 Y A1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP1 q A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP2 q SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP3 Y S q VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP4 Y A1 q VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN5 X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP5 X Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
