# tap: substrate and n-well ties, placed between cells of a row
cell tap -tap 1
