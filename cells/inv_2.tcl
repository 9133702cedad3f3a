# inv_2: Y = !A, two fingers
cell inv_2 -pins {A Y} -columns {
    {A {n MN0 VGND Y 550} {p MP0 VPWR Y 840}}
    {A {n MN1 Y VGND 550} {p MP1 Y VPWR 840}}
}
