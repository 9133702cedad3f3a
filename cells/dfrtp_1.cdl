* dfrtp_1: rising-edge D flip-flop, asynchronous active-low reset  (hand-written)
.SUBCKT thickhop_src__dfrtp_1 D CLK RESET_B Q VGND VNB VPB VPWR
* clock and data inverters
XMN0 CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1 CK CKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 CK CKB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 DB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master input: a = !DB while CLK = 0
XMN3 t2 DB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 a CKB t2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 t1 DB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 a CK t1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master keeper: a = !b while CLK = 1
XMN6 t4 b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 a CK t4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 t3 b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP5 a CKB t3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* b = nand(a, RESET_B)
XMN7 n1 a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 b RESET_B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 b a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP8 b RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave input: c = !b while CLK = 1
XMN9 t6 b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 c CK t6 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 t5 b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP10 c CKB t5 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave keeper: c = !e while CLK = 0
XMN12 t8 e VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 c CKB t8 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP12 t7 e VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP11 c CK t7 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* e = nand(c, RESET_B); Q = !e
XMN13 n2 c VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN14 e RESET_B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP13 e c VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP14 e RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN15 Q e VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP15 Q e VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
