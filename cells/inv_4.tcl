# inv_4: Y = !A, four fingers
cell inv_4 -pins {A Y} -columns {
    {A {n MN0 VGND Y 550} {p MP0 VPWR Y 840}}
    {A {n MN1 Y VGND 550} {p MP1 Y VPWR 840}}
    {A {n MN2 VGND Y 550} {p MP2 VPWR Y 840}}
    {A {n MN3 Y VGND 550} {p MP3 Y VPWR 840}}
}
