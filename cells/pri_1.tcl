# pri_1: request/grant chain cell.  GNT = REQ & GI, GO = GI & !REQ
#   GB = !(REQ & GI), GNT = !GB, GIB = !GI, GO = !(GIB | REQ)
cell pri_1 -pins {REQ GI GNT GO} -columns {
    {REQ {n MN0 VGND n1 550}  {p MP0 VPWR GB 840}}
    {GI  {n MN1 n1 GB 550}    {p MP1 GB VPWR 840}}
    {GB  {n MN2 VGND GNT 550} {p MP2 VPWR GNT 840}}
    {GI  {n MN3 VGND GIB 550} {p MP3 VPWR GIB 840}}
    {GIB {n MN4 VGND GO 550}  {p MP4 VPWR p1 840}}
    {REQ {n MN5 GO VGND 550}  {p MP5 p1 GO 840}}
}
