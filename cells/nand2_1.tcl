# nand2_1: Y = !(A & B)
cell nand2_1 -pins {A B Y} -columns {
    {A {n MN0 VGND n1 550} {p MP0 VPWR Y 840}}
    {B {n MN1 n1 Y 550}    {p MP1 Y VPWR 840}}
}
