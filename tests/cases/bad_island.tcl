# Bad input: a p-channel device in an n-well island (-well) that the row cannot hold.
# Thick row: its island would reach within 2.0 um of the mirrored row's n-well; source
# row: the template has no n-well islands.  Either stops with an error naming the cell.
cell inv_1 -pins {A Y} -supplies {LVPWR} -columns {
    {A {n MN0 VGND Y 420 150 -oxide thin}}
    {A {p MP0 Y LVPWR 1400 150 -oxide thin -well LVPWR}}
}
