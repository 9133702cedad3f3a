# xor2_1: X = A ^ B = !((A & B) | N), N = !(A | B)
cell xor2_1 -pins {A B X} -columns {
    {A {n MN0 VGND N 550}  {p MP0 VPWR p1 840}}
    {B {n MN1 N VGND 550}  {p MP1 p1 N 840}}
    {A {n MN2 X m 550}     {p MP2 p2 VPWR 840}}
    {B {n MN3 m VGND 550}  {p MP3 VPWR p2 840}}
    {N {n MN4 VGND X 550}  {p MP4 p2 X 840}}
}
