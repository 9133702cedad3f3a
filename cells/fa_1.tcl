# fa_1: COB = !(A.B + CIN.(A+B)) (mirror carry), COUT = !COB;
#       P = A ^ B, SUM = P ^ CIN (each xor: N = !(x|y), out = !(x.y + N))
cell fa_1 -pins {A B CIN COUT SUM} -columns {
    {A   {n MN6 VGND N1 550}  {p MP6 VPWR p1 840}}
    {B   {n MN7 N1 VGND 550}  {p MP7 p1 N1 840}}
    {N1  {n MN10 VGND P 550}  {p MP10 p2 P 840}}
    {A   {n MN8 P m1 550}     {p MP8 p2 VPWR 840}}
    {B   {n MN9 m1 VGND 550}  {p MP9 VPWR p2 840}}
    {P   {n MN11 VGND N2 550} {p MP11 VPWR p3 840}}
    {CIN {n MN12 N2 VGND 550} {p MP12 p3 N2 840}}
    {N2  {n MN15 VGND SUM 550} {p MP15 p4 SUM 840}}
    {P   {n MN13 SUM m2 550}  {p MP13 p4 VPWR 840}}
    {CIN {n MN14 m2 VGND 550} {p MP14 VPWR p4 840}}
    {A   {n MN3 x2 VGND 550}  {p MP3 VPWR y2 840}}
    {B   {n MN4 VGND x2 550}  {p MP4 y2 VPWR 840}}
    {CIN {n MN2 COB x2 550}   {p MP2 y2 COB 840}}
    {A   {n MN0 COB x1 550}   {p MP0 VPWR y1 840}}
    {B   {n MN1 x1 VGND 550}  {p MP1 y1 COB 840}}
    {COB {n MN5 VGND COUT 550} {p MP5 VPWR COUT 840}}
}
