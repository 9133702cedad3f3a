* pri_1: GNT = REQ & GI, GO = GI & !REQ  (hand-written)
.SUBCKT thickhop_src__pri_1 REQ GI GNT GO VGND VNB VPB VPWR
XMN0 n1 REQ VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN1 GB GI n1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP0 GB REQ VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP1 GB GI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN2 GNT GB VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP2 GNT GB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN3 GIB GI VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP3 GIB GI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN4 GO GIB VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN5 GO REQ VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP4 p1 GIB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP5 GO REQ p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
