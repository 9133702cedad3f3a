# ha_1: COUT = A & B, SUM = A ^ B
#   CB = !(A & B), COUT = !CB, N = !(A | B), SUM = !(N | COUT)
cell ha_1 -pins {A B COUT SUM} -columns {
    {A    {n MN0 VGND n1 550}  {p MP0 VPWR CB 840}}
    {B    {n MN1 n1 CB 550}    {p MP1 CB VPWR 840}}
    {CB   {n MN2 VGND COUT 550} {p MP2 VPWR COUT 840}}
    {A    {n MN3 VGND N 550}   {p MP3 VPWR p1 840}}
    {B    {n MN4 N VGND 550}   {p MP4 p1 N 840}}
    {N    {n MN5 VGND SUM 550} {p MP5 VPWR p2 840}}
    {COUT {n MN6 SUM VGND 550} {p MP6 p2 SUM 840}}
}
