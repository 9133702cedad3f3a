# What is not done

Derived, never typed: `make unmet` writes this file from the last `make test` (issue 30).
One row for every item of the brief (`brief.tcl`) whose proving result is missing or failed
(figure ends in `(brief: <id>)`), then one row per figure that misses its target (rows marked
`(kitcompare)`, from `make kitcompare`: ours / kit, both extracted by Magic and run through our
own benches). `make test` fails when this file differs from what the run derives;
`.ci/run` prints the list; `make release` is refused while it holds a row. The brief's status,
item by item, is `build/reports/brief.txt` (copy in `reports/brief.txt`).

| figure | target | measured | measured in | issue |
|---|---|---|---|---|
| lsup_1: thin-oxide devices under 1.98 V at every corner with the fastest edge the 1.8 V domain makes (20 ps), and a defined power-up (brief: lsup.stress_fastest_edge) | proven | missing: build/thickhop/chk/lsup_1.stress.result | `make test`: build/thickhop/chk/lsup_1.stress.result | 32 |
| next release: the dual-edge explicit-pulsed level-converting flip-flop (first reference, chapter 5) (brief: next.detep) | proven | missing: build/thickhop/chk/thickhop__lsdetp_1.result | `make test`: build/thickhop/chk/thickhop__lsdetp_1.result | 24 |
| next release: the 5 V corners by make target (make corner5v: tt_025C_5v00, ss_100C_4v50, ff_n40C_5v50) (brief: next.corner5v) | proven | missing: build/thickhop/chk/corner5v.result | `make test`: build/thickhop/chk/corner5v.result | 25 |
| inv_1 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.1 | 0.114 (0.675 / 5.92 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| inv_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.33 (4.0 / 3.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| inv_2 FO4 delay, ours / kit (kitcompare) | <= 1.5 | 1.55 (0.292 / 0.188 ns) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| inv_2 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.8 (9.0 / 5.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| inv_4 FO4 delay, ours / kit (kitcompare) | <= 1.5 | 1.52 (0.293 / 0.192 ns) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| inv_4 area in sites, ours / kit (kitcompare) | <= 1.0 | 2.12 (17.0 / 8.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| buf_2 worst delay at 20 fF, ours / kit (kitcompare) | <= 1.5 | 1.55 (0.597 / 0.386 ns) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| buf_2 FO4 delay, ours / kit (kitcompare) | <= 1.5 | 1.81 (0.503 / 0.278 ns) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| buf_2 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.71 (12.0 / 7.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| buf_4 worst delay at 20 fF, ours / kit (kitcompare) | <= 1.5 | 1.57 (0.534 / 0.340 ns) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| buf_4 FO4 delay, ours / kit (kitcompare) | <= 1.5 | 1.96 (0.524 / 0.267 ns) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| buf_4 area in sites, ours / kit (kitcompare) | <= 1.0 | 2.6 (26.0 / 10.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| nand2_1 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.315 (221 / 702 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| nand2_1 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.1 | 0.151 (0.867 / 5.75 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| nand2_1 FO4 delay, ours / kit (kitcompare) | <= 1.5 | 1.53 (0.354 / 0.231 ns) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| nand2_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.6 (8.0 / 5.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| nor2_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.8 (9.0 / 5.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| xor2_1 worst delay at 20 fF, ours / kit (kitcompare) | <= 1.5 | 1.54 (0.770 / 0.502 ns) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| xor2_1 FO4 delay, ours / kit (kitcompare) | <= 1.5 | 1.65 (1.230 / 0.744 ns) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| xor2_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 2 (22.0 / 11.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 20 |
| mux2_1 worst delay at 20 fF, ours / kit (kitcompare) | <= 1.5 | 1.52 (1.156 / 0.760 ns) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| mux2_1 FO4 delay, ours / kit (kitcompare) | <= 1.5 | 1.95 (1.413 / 0.726 ns) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| mux2_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 2.36 (26.0 / 11.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 20 |
| dfrtp_1 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.265 (1209 / 4568 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| dfrtp_1 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.1 | 0.109 (4.98 / 45.8 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| dfrtp_1 worst delay at 20 fF, ours / kit (kitcompare) | <= 1.5 | 1.98 (1.580 / 0.799 ns) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| dfrtp_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.78 (57.0 / 32.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 20 |
| conb_1 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.913 (37.9 / 41.5 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| conb_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.2 (6.0 / 5.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| decap_4 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.799 (29.9 / 37.4 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| fill_1 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.715 (17.9 / 25.1 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| fill_2 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.751 (21.9 / 29.2 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| fill_4 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.799 (29.9 / 37.4 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| lsup_1 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.231 (2209 / 9552 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| lsup_1 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.1 | 0.221 (16.5 / 74.8 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| lsup_1 worst delay at 20 fF, ours / kit (kitcompare) | <= 1.5 | 4.47 (7.217 / 1.613 ns) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| lsup_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.18 (52.0 / 44.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 20 |
