# buf_4: X = A (two-finger inverter into a four-finger inverter)
cell buf_4 -pins {A X} -columns {
    {A  {n MN0 VGND AB 550} {p MP0 VPWR AB 840}}
    {A  {n MN1 AB VGND 550} {p MP1 AB VPWR 840}}
    {AB {n MN2 VGND X 550}  {p MP2 VPWR X 840}}
    {AB {n MN3 X VGND 550}  {p MP3 X VPWR 840}}
    {AB {n MN4 VGND X 550}  {p MP4 VPWR X 840}}
    {AB {n MN5 X VGND 550}  {p MP5 X VPWR 840}}
}
