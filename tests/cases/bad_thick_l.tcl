# Planted fault: nand2_1 with one gate asked at L = 0.15 um.  The retargeter
# must refuse it for the thick template; drawn anyway (forced), DRC or LVS must catch it.
cell nand2_1 -pins {A B Y} -columns {
    {A {n MN0 VGND n1 550 150} {p MP0 VPWR Y 840}}
    {B {n MN1 n1 Y 550}        {p MP1 Y VPWR 840}}
}
