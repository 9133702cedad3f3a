# Bad input: an unbalanced brace in a column list.
cell inv_1 -pins {A Y} -columns {
    {A {n MN0 VGND Y 550} {p MP0 VPWR Y 840}
