# fill_1: rails and wells only, 1 site(s)
cell fill_1 -sites 1
