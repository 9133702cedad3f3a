# Bad input: a rule the template cannot meet (an n-channel device taller than the row allows).
cell inv_1 -pins {A Y} -columns {
    {A {n MN0 VGND Y 2500} {p MP0 VPWR Y 840}}
}
