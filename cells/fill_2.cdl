* fill_2: no devices  (hand-written)
.SUBCKT thickhop_src__fill_2 VGND VNB VPB VPWR
.ENDS
