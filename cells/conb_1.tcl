# conb_1: tie cell.  HI through a p-channel device whose gate is LO, LO through
# an n-channel device whose gate is HI (no gate sits directly on a rail).
cell conb_1 -pins {HI LO} -columns {
    {LO {p MP0 VPWR HI 840}}
    {HI {n MN0 LO VGND 550}}
}
