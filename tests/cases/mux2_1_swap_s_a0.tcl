# Planted fault: mux2_1 with S and A0 swapped throughout the layout.
# mux2_1: X = S ? A1 : A0 = !Y, Y = !((A0 & SB) | (A1 & S)), SB = !S
cell mux2_1 -pins {A0 A1 S X} -columns {
    {A0  {n MN0 VGND SB 550} {p MP0 VPWR SB 840}}
    {S {n MN1 Y n1 550}    {p MP1 VPWR q 840}}
    {SB {n MN2 n1 VGND 550} {p MP2 q VPWR 840}}
    {A0  {n MN3 VGND n2 550} {p MP3 q Y 840}}
    {A1 {n MN4 n2 Y 550}    {p MP4 Y q 840}}
    {Y  {n MN5 VGND X 550}  {p MP5 VPWR X 840}}
}
