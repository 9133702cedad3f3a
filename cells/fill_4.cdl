* fill_4: no devices  (hand-written)
.SUBCKT thickhop_src__fill_4 VGND VNB VPB VPWR
.ENDS
