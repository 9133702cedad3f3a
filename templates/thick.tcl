# Thick row template: 3.3 V (5 V later), g5v0d10v5 devices, 11 met1 tracks.  Lengths in nm.
return [dict create \
    name        thick \
    library     thickhop \
    prefix      thickhop__ \
    site_name   thickhop_site \
    voltage     3.3 \
    row_h       4070 \
    site_w      480 \
    rail_m1_w   480 \
    rail_li_w   170 \
    track_y0    185 \
    track_pitch 370 \
    pin_layer   li \
    devices     {nfet sky130_fd_pr__nfet_g5v0d10v5 pfet sky130_fd_pr__pfet_g5v0d10v5} \
    lmin        500 \
    wmin        420 \
    width_rule  {w_thick = max(wmin, w_src); l = lmin} \
    diff_s      300 \
    nwell_pdiff_enc 330 \
    nwell_ndiff_s   340 \
    nwell_ext   330 \
    nwell_y     2035 \
    licon_diff_s 235 \
    tap_layers  {ptap mvpsubdiff ptapc mvpsubdiffcont ntap mvnsubdiff ntapc mvnsubdiffcont} \
    tap_sites   2 \
    tap_enc     120 \
    tap_w       290 \
    tap_span    29000 \
]
