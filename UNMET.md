# Figures not yet met

One row per figure that misses its target: what, target, measured, where it is measured,
and the issue that is to close it. `.ci/run` prints this file after `make test`; `make release` refuses to run
while it holds a row. Rows marked `(kitcompare)` come from `make kitcompare`
(`build/reports/kitcompare.txt`, copy in `reports/kitcompare.txt`): our thick cells against
the kit's `sky130_fd_sc_hvl` cells of the same function, both extracted by Magic and run
through our own benches. `make unmet` rewrites them from the last measurement; `make test`
fails when they differ from it (a missed target without its row, a row whose target is met,
or a ratio more than 5 % off). Ratios are ours / kit.

| figure | target | measured | measured in | issue |
|---|---|---|---|---|
| inv_1 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.807 (528 / 655 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| inv_1 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 0.999 (5.92 / 5.92 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| inv_1 worst delay at 20 fF, ours / kit (kitcompare) | <= 1.5 | 1.8 (0.477 / 0.264 ns) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| inv_2 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.815 (1057 / 1297 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| inv_2 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 0.999 (11.8 / 11.8 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| inv_2 worst delay at 20 fF, ours / kit (kitcompare) | <= 1.5 | 1.62 (0.298 / 0.184 ns) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| inv_2 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.2 (6.0 / 5.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| inv_4 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.815 (2114 / 2594 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| inv_4 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 0.999 (23.7 / 23.7 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| inv_4 worst delay at 20 fF, ours / kit (kitcompare) | <= 1.5 | 1.55 (0.214 / 0.138 ns) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| inv_4 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.5 (12.0 / 8.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| buf_2 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.863 (1576 / 1827 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| buf_2 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 0.999 (17.8 / 17.8 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| buf_2 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.29 (9.0 / 7.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| buf_4 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.97 (3151 / 3249 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| buf_4 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 1.2 (35.5 / 29.6 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| buf_4 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.8 (18.0 / 10.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| nand2_1 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.811 (536 / 661 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| nand2_1 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 0.991 (5.7 / 5.75 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| nand2_1 worst delay at 20 fF, ours / kit (kitcompare) | <= 1.5 | 1.6 (0.507 / 0.316 ns) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| nand2_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.2 (6.0 / 5.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| nor2_1 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 1.06 (686 / 649 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| nor2_1 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 1.02 (6.06 / 5.92 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| nor2_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.2 (6.0 / 5.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| xor2_1 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.813 (1525 / 1877 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| xor2_1 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 0.998 (17.2 / 17.2 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| xor2_1 worst delay at 20 fF, ours / kit (kitcompare) | <= 1.5 | 2.72 (1.364 / 0.502 ns) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| xor2_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.36 (15.0 / 11.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 20 |
| mux2_1 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.945 (1854 / 1962 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| mux2_1 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 1 (20.5 / 20.5 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| mux2_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.64 (18.0 / 11.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 20 |
| dfrtp_1 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.862 (3806 / 4416 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| dfrtp_1 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 0.889 (40.8 / 45.8 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| dfrtp_1 worst delay at 20 fF, ours / kit (kitcompare) | <= 1.5 | 1.68 (1.356 / 0.807 ns) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| dfrtp_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.5 (48.0 / 32.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 20 |
| conb_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.2 (6.0 / 5.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| lsup_1 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.833 (7851 / 9429 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| lsup_1 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 0.982 (73.5 / 74.8 pW) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| lsup_1 worst delay at 20 fF, ours / kit (kitcompare) | <= 1.5 | 4.13 (6.665 / 1.613 ns) | `make kitcompare`: build/reports/kitcompare.txt | 18 |
| lsup_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.18 (52.0 / 44.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 20 |
