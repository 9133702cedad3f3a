# Layer rules shared by both templates (sky130 li1/met1/mcon/licon), in nm.
return [dict create \
    li_w 170  li_s 170  li_area 56100 \
    m1_w 140  m1_s 140  m1_area 83000 \
    cut 170   mcon_s 190 \
    m1_pad_x 290  m1_pad_y 230 \
    poly_pad_x 330 poly_pad_y 270 poly_s 210 \
    li_pad_x 330 \
    via1_w 260  via1_m1_x 320  via1_m1_y 260 \
    m2_pin_w 300  m2_end 300 \
]
