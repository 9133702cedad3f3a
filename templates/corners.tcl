# Simulation corners per template: name {process temperature_C supply_V}.
return [dict create \
    src   [dict create tt {tt 25 1.80} ss {ss 100 1.60}] \
    thick [dict create tt {tt 25 3.30} ss {ss 100 3.00}] \
]
