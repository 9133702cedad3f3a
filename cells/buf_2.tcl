# buf_2: X = A (inverter into a two-finger inverter)
cell buf_2 -pins {A X} -columns {
    {A  {n MN0 VGND AB 550} {p MP0 VPWR AB 840}}
    {AB {n MN1 VGND X 550}  {p MP1 VPWR X 840}}
    {AB {n MN2 X VGND 550}  {p MP2 X VPWR 840}}
}
