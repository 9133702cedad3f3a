* fill_1: no devices  (hand-written)
.SUBCKT thickhop_src__fill_1 VGND VNB VPB VPWR
.ENDS
