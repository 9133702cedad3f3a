# decap_4: supply decoupling, 4 sites.  n gate on VPWR, p gate on VGND.
cell decap_4 -sites 4 -pins {} -columns {
    {{VPWR VGND} {n MN0 VGND VGND 420} {p MP0 VPWR VPWR 420}}
}
