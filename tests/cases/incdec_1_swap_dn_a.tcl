# Planted fault: incdec_1 with DN and A swapped throughout the layout.
# incdec_1: up/down counter slice.  S = A ^ CI, CO = CI & (A ^ DN)
#   N1 = !(A | CI), S = !(A.CI + N1); N2 = !(A | DN), T = !(A.DN + N2);
#   CB = !(CI & T), CO = !CB
cell incdec_1 -pins {A CI DN S CO} -columns {
    {DN  {n MN0 VGND N1 420} {p MP0 VPWR p1 630}}
    {CI {n MN1 N1 VGND 420} {p MP1 p1 N1 630}}
    {DN  {n MN2 S m1 420}    {p MP2 p2 VPWR 630}}
    {CI {n MN3 m1 VGND 420} {p MP3 VPWR p2 630}}
    {N1 {n MN4 VGND S 420}  {p MP4 p2 S 630}}
    {DN  {n MN5 VGND N2 420} {p MP5 VPWR p3 630}}
    {A {n MN6 N2 VGND 420} {p MP6 p3 N2 630}}
    {DN  {n MN7 T m2 420}    {p MP7 p4 VPWR 630}}
    {A {n MN8 m2 VGND 420} {p MP8 VPWR p4 630}}
    {N2 {n MN9 VGND T 420}  {p MP9 p4 T 630}}
    {CI {n MN10 VGND n3 420} {p MP10 VPWR CB 630}}
    {T  {n MN11 n3 CB 420}   {p MP11 CB VPWR 630}}
    {CB {n MN12 VGND CO 420} {p MP12 VPWR CO 630}}
}
