# Bad input: an unknown device kind.
cell inv_1 -pins {A Y} -columns {
    {A {x MN0 VGND Y 550} {p MP0 VPWR Y 840}}
}
