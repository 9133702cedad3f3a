# nor2_1: Y = !(A | B)
cell nor2_1 -pins {A B Y} -columns {
    {A {n MN0 VGND Y 550} {p MP0 VPWR n1 840}}
    {B {n MN1 Y VGND 550} {p MP1 n1 Y 840}}
}
