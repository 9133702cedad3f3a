# dfrtp_1: rising-edge D flip-flop, asynchronous active-low reset (Q = 0).
#   CKB = !CLK, CK = !CKB, DB = !D
#   master: a = !DB while CLK=0 (clocked inverter), b = !(a & RESET_B),
#           a = !b while CLK=1 (keeper)
#   slave:  c = !b while CLK=1, e = !(c & RESET_B), c = !e while CLK=0; Q = !e
cell dfrtp_1 -pins {D CLK RESET_B Q} -columns {
    {CLK       {n MN0 VGND CKB 420} {p MP0 VPWR CKB 420}}
    {CKB       {n MN1 CK VGND 420}  {p MP1 CK VPWR 420}}
    {D         {n MN2 VGND DB 420}  {p MP2 VPWR DB 420}}
    {DB        {n MN3 t2 VGND 420}  {p MP3 t1 VPWR 420}}
    {{CKB CK}  {n MN4 a t2 420}     {p MP4 a t1 420}}
    {{CK CKB}  {n MN5 t4 a 420}     {p MP5 t3 a 420}}
    {b         {n MN6 VGND t4 420}  {p MP6 VPWR t3 420}}
    {a         {n MN7 n1 VGND 420}  {p MP7 b VPWR 420}}
    {RESET_B   {n MN8 b n1 420}     {p MP8 VPWR b 420}}
    {b         {n MN9 VGND t6 420}  {p MP9 VPWR t5 420}}
    {{CK CKB}  {n MN10 t6 c 420}    {p MP10 t5 c 420}}
    {{CKB CK}  {n MN11 c t8 420}    {p MP11 c t7 420}}
    {e         {n MN12 t8 VGND 420} {p MP12 t7 VPWR 420}}
    {c         {n MN13 VGND n2 420} {p MP13 VPWR e 420}}
    {RESET_B   {n MN14 n2 e 420}    {p MP14 e VPWR 420}}
    {e         {n MN15 Q VGND 420}  {p MP15 Q VPWR 420}}
}
