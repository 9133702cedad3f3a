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
| dfrtp_1: widths and L chosen for least leakage under a delay bound of its own (brief: sizing.dfrtp_1) | proven | no evidence: build/thickhop/reports/sizing.txt has no line /^dfrtp_1 +bound / (the check did not run or failed) | `make test`: build/thickhop/reports/sizing.txt | 31 |
| lsup_1: widths and L chosen for least leakage under a delay bound of its own (brief: sizing.lsup_1) | proven | no evidence: build/thickhop/reports/sizing.txt has no line /^lsup_1 +bound / (the check did not run or failed) | `make test`: build/thickhop/reports/sizing.txt | 31 |
| lsup_1: thin-oxide devices under 1.98 V at every corner with the fastest edge the 1.8 V domain makes (20 ps), and a defined power-up (brief: lsup.stress_fastest_edge) | proven | missing: build/thickhop/chk/lsup_1.stress.result | `make test`: build/thickhop/chk/lsup_1.stress.result | 32 |
| next release: the dual-edge explicit-pulsed level-converting flip-flop (first reference, chapter 5) (brief: next.detep) | proven | missing: build/thickhop/chk/thickhop__lsdetp_1.result | `make test`: build/thickhop/chk/thickhop__lsdetp_1.result | 24 |
| next release: the 5 V corners by make target (make corner5v: tt_025C_5v00, ss_100C_4v50, ff_n40C_5v50) (brief: next.corner5v) | proven | missing: build/thickhop/chk/corner5v.result | `make test`: build/thickhop/chk/corner5v.result | 25 |
| inv_1 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.806 (554 / 688 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| inv_1 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 0.999 (5.92 / 5.92 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| inv_1 worst delay at 20 fF, ours / kit (kitcompare) | <= 1.5 | 1.8 (0.477 / 0.264 ns) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| inv_2 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.818 (1095 / 1339 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| inv_2 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 0.999 (11.8 / 11.8 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| inv_2 worst delay at 20 fF, ours / kit (kitcompare) | <= 1.5 | 1.62 (0.298 / 0.184 ns) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| inv_2 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.2 (6.0 / 5.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| inv_4 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.822 (2176 / 2648 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| inv_4 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 0.999 (23.7 / 23.7 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| inv_4 worst delay at 20 fF, ours / kit (kitcompare) | <= 1.5 | 1.55 (0.214 / 0.138 ns) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| inv_4 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.5 (12.0 / 8.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| buf_2 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.866 (1626 / 1876 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| buf_2 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 0.999 (17.8 / 17.8 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| buf_2 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.29 (9.0 / 7.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| buf_4 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.978 (3237 / 3311 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| buf_4 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 1.2 (35.5 / 29.6 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| buf_4 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.8 (18.0 / 10.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| nand2_1 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.817 (574 / 702 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| nand2_1 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 0.991 (5.7 / 5.75 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| nand2_1 worst delay at 20 fF, ours / kit (kitcompare) | <= 1.5 | 1.6 (0.507 / 0.316 ns) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| nand2_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.2 (6.0 / 5.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| nor2_1 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 1.05 (724 / 690 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| nor2_1 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 1.02 (6.06 / 5.92 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| nor2_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.2 (6.0 / 5.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| xor2_1 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.823 (1599 / 1943 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| xor2_1 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 0.998 (17.2 / 17.2 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| xor2_1 worst delay at 20 fF, ours / kit (kitcompare) | <= 1.5 | 2.72 (1.364 / 0.501 ns) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| xor2_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.36 (15.0 / 11.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 20 |
| mux2_1 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.956 (1939 / 2029 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| mux2_1 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 1 (20.5 / 20.5 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| mux2_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.64 (18.0 / 11.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 20 |
| dfrtp_1 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.878 (4012 / 4568 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| dfrtp_1 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 0.889 (40.8 / 45.8 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| dfrtp_1 worst delay at 20 fF, ours / kit (kitcompare) | <= 1.5 | 1.7 (1.354 / 0.799 ns) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| dfrtp_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.5 (48.0 / 32.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 20 |
| conb_1 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.913 (37.9 / 41.5 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| conb_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.2 (6.0 / 5.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 19 |
| decap_4 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.799 (29.9 / 37.4 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| fill_1 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.715 (17.9 / 25.1 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| fill_2 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.751 (21.9 / 29.2 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| fill_4 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.799 (29.9 / 37.4 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| lsup_1 leakage at tt 125 C, ours / kit (kitcompare) | <= 0.2 | 0.838 (8002 / 9552 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| lsup_1 leakage at tt 25 C, ours / kit (kitcompare) | <= 0.5 | 0.982 (73.5 / 74.8 pW) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| lsup_1 worst delay at 20 fF, ours / kit (kitcompare) | <= 1.5 | 4.13 (6.665 / 1.613 ns) | `make kitcompare`: build/reports/kitcompare.txt | 31 |
| lsup_1 area in sites, ours / kit (kitcompare) | <= 1.0 | 1.18 (52.0 / 44.0 sites) | `make kitcompare`: build/reports/kitcompare.txt | 20 |
