# fill_4: rails and wells only, 4 site(s)
cell fill_4 -sites 4
