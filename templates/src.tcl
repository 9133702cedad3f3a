# Source row template: 1.8 V, thin oxide, pins on li1.  All lengths in nm.
# One rule lives in one place; the engine reads every number from here.
return [dict create \
    name        src \
    library     thickhop_src \
    prefix      thickhop_src__ \
    site_name   thickhop_src_site \
    voltage     1.8 \
    row_h       2720 \
    site_w      460 \
    rail_m1_w   480 \
    rail_li_w   170 \
    track_y0    170 \
    track_pitch 340 \
    pin_layer   li \
    devices     {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8_hvt} \
    lmin        150 \
    wmin        420 \
    width_rule  {} \
    diff_s      270 \
    nwell_pdiff_enc 180 \
    nwell_ndiff_s   340 \
    nwell_ext   240 \
    nwell_y     1270 \
    licon_diff_s 235 \
    tap_layers  {ptap psubdiff ptapc psubdiffcont ntap nsubdiff ntapc nsubdiffcont} \
    tap_sites   2 \
    tap_enc     120 \
    tap_w       290 \
    tap_span    29000 \
    spacer_poly {150 500 2220} \
]
