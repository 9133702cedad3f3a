# Low-domain devices (-oxide thin, a level shifter's input stage) keep thin oxide; a
# p-channel one sits in an n-well island of its own (lvwell_*: Magic nwell.8 asks 2.0 um
# from any HV n-well, 0.885 um from mv diffusion: HVI grows 0.185 um from it and
# stays 0.7 um from LV n-well, hvi.5; diff/tap asks 0.825).  Across the ground edge the
# mirrored row below is any row: its n diff starts 0.38 um from the edge, its HVI at the
# edge; an island starts lvwell_edge_s = 0.70 um above the edge: 0.7 um from that HVI
# (hvi.5), 1.08 um from that n diff (hvi.5 + nsd/psd.5 asks 0.825), 1.4 um from a
# mirrored island below.  With the island 1.04 um tall it ends at 1.74 um, the limit the
# row above sets (2.0 um from its n-well): no height to spare.  A tap of the row below
# (its p-tap reaches the edge) must not sit under an island: 0.70 < 0.825 um.  Moving the
# p-tap 0.135 um off the edge satisfies that, but the HVI Magic draws around it then
# leaves 0.055 um hvi.2a slivers against nor2_1 and conb_1; a 0.6 um p-tap fixes those and
# breaks hvntm.1 / diff/tap.15b.  Open until the engine draws HVI to cell edges.
# Thick row template: 3.3 V (5 V later), g5v0d10v5 devices, 11 met1 tracks.  Lengths in nm.
# lchoices: gate lengths the sizing bench may pick, for the n and the p devices of a cell
# separately (issue 31).  Every cell marks its whole area thick-oxide (HVI), so cells of
# different L abut in any order.  stacks: the stacking the sizing bench may pick (none;
# n or p: every thick device of that kind as two in series, thickhop::stack_columns).
# wmax_n/wmax_p: the widest device the row holds (measured with the engine: n 1.45 um
# and p 1.45 um are refused, at L 0.5 and 2.0 alike: W runs across the row, L along it);
# the sizing bench offers nothing wider.  col_grid: column centres sit on multiples of
# it from the first site centre (half a site: a longer gate wastes less than on site
# centres; L = 0.5 um columns land on site centres all the same).  A longer L widens
# the cell: one wider than tap_span is refused (reports/lfit.txt, make lfit).
return [dict create \
    name        thick \
    library     thickhop \
    prefix      thickhop__ \
    site_name   thickhop_site \
    voltage     3.3 \
    row_h       4070 \
    site_w      480 \
    col_grid    240 \
    rail_m1_w   480 \
    rail_li_w   170 \
    track_y0    185 \
    track_pitch 370 \
    pin_layer   li \
    devices     {nfet sky130_fd_pr__nfet_g5v0d10v5 pfet sky130_fd_pr__pfet_g5v0d10v5} \
    lmin        500 \
    thin_devices {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8_hvt} \
    thin_lmin   150 \
    lvwell_pdiff_enc 180 \
    lvwell_ntap_enc  180 \
    lvwell_hvwell_s 2000 \
    lvwell_mvdiff_s  885 \
    lvwell_tap_s     270 \
    lvwell_edge_s    700 \
    ptap_edge_s      215 \
    hvi_lv_s         700 \
    hvi_lvdiff_s     300 \
    hvi_w            600 \
    lvwell_tap_layers {nsubdiff nsubdiffcont} \
    lchoices    {500 600 750 1000 1500 2000} \
    stacks      {none n p} \
    wmin        420 \
    wmax_n      1400 \
    wmax_p      1400 \
    width_rule  {w_thick = max(wmin, s * w_src), l from lchoices: scripts/size.tcl} \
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
