# Stick diagrams (sg13g2_7t)

Written by `make sticks` (mestick/euler.py, mestick/stick.py). Width = (columns + 1) gate pitches (0.51 um) on the 0.48 um site grid.

| cell | columns | sites | width um | Metal2 nets (reasons in CELL.txt) |
|---|---:|---:|---:|---|
| CKINV_1 | 1 | 3 | 1.44 | - |
| CKINV_2 | 3 | 5 | 2.40 | - |
| CKINV_4 | 7 | 9 | 4.32 | - |
| CKINV_8 | 13 | 15 | 7.20 | - |
| CKBUF_1 | 3 | 5 | 2.40 | Z |
| CKBUF_2 | 3 | 5 | 2.40 | Z |
| CKBUF_4 | 6 | 8 | 3.84 | I, Z, n1 |
| CKBUF_8 | 12 | 14 | 6.72 | - |
| DLATP_1 | 9 | 11 | 5.28 | D, Q, db, gb, m |
| DLATP_2 | 9 | 11 | 5.28 | D, G, Q, db, gb, gn, m |
| DLATN_1 | 9 | 11 | 5.28 | D, Q, db, gnb, m |
| DLATRN_1 | 11 | 13 | 6.24 | D, G, Q, RN, db, gb, gn, m |
| ICGP_1 | 14 | 16 | 7.68 | GCLK, ckb, db, m, nand_n, q |
| ICGP_2 | 13 | 15 | 7.20 | CLK, ckb, db, kp_p, m, nb, q |
| ICGN_1 | 11 | 13 | 6.24 | CLK, E, GCLK, ckb, db, m |
| CKMUX2_1 | 9 | 11 | 5.28 | I0, I1, Z, i0b, i1b, sb |
| CKMUX2_2 | 10 | 12 | 5.76 | I0, I1, S, Z, i0b, i1b, x |
| CKNAND2_1 | 4 | 6 | 2.88 | A1, ZN |
| TIEHI | 1 | 3 | 1.44 | - |
| TIELO | 1 | 3 | 1.44 | - |
| DECAP4 | 6 | 8 | 3.84 | - |

Not offered on sg13g2_7t ([library] not_offered in sg13g2_7t.toml); the generator's own words from this run:

* ICGPT_1: the test-enable clock gate (15 columns) does not route on 3 PMOS tracks -- `ICGPT_1: no routable placement in 160 candidates: ICGPT_1: net CLK cannot be completed on the grid (tried 4 gate contact sets x 3 net orders)`
