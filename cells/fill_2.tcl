# fill_2: rails and wells only, 2 site(s)
cell fill_2 -sites 2
