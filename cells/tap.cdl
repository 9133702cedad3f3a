* tap: well and substrate ties; no devices  (hand-written)
.SUBCKT thickhop_src__tap VGND VPWR
.ENDS
