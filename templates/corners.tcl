# Simulation corners per template: name {process temperature_C supply_V}.
#   src, thick: function after extraction (tt and ss); a thick corner's fourth value
#               is the low supply (LVPWR) that drives a level shifter's input
#   thick_lib:  Liberty characterisation corners of the thick library (fourth value:
#               LVPWR, the low supply of level shifters; voltage_map LVPWR)
#   leak:       leakage report corners per template (25 C and 125 C, tt)
return [dict create \
    src   [dict create tt {tt 25 1.80} ss {ss 100 1.60}] \
    thick [dict create tt {tt 25 3.30 1.80} ss {ss 100 3.00 1.60}] \
    thick_lib [dict create \
        tt_025C_3v30 {tt 25 3.30 1.80} \
        ss_100C_3v00 {ss 100 3.00 1.60} \
        ff_n40C_3v60 {ff -40 3.60 1.95} \
        tt_125C_3v30 {tt 125 3.30 1.80}] \
    leak  [dict create src {tt 1.80} thick {tt 3.30 1.80}] \
]
