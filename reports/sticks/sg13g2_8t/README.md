# Stick diagrams (sg13g2_8t)

Written by `make sticks` (mestick/euler.py, mestick/stick.py). Width = (columns + 1) gate pitches (0.51 um) on the 0.48 um site grid.

| cell | columns | sites | width um | Metal2 nets (reasons in CELL.txt) |
|---|---:|---:|---:|---|
| CKINV_1 | 1 | 3 | 1.44 | - |
| CKINV_2 | 2 | 4 | 1.92 | - |
| CKINV_4 | 5 | 7 | 3.36 | - |
| CKINV_8 | 10 | 12 | 5.76 | - |
| CKBUF_1 | 3 | 5 | 2.40 | I, n1 |
| CKBUF_2 | 4 | 6 | 2.88 | I, Z |
| CKBUF_4 | 6 | 8 | 3.84 | Z |
| CKBUF_8 | 12 | 14 | 6.72 | - |
| DLATP_1 | 9 | 11 | 5.28 | D, Q, db, gb, m |
| DLATP_2 | 9 | 11 | 5.28 | D, G, Q, db, gb, gn |
| DLATN_1 | 7 | 9 | 4.32 | D, GN, Q, db, g |
| DLATRN_1 | 13 | 15 | 7.20 | D, G, Q, RN, db, gn, m |
| ICGP_1 | 13 | 15 | 7.20 | E, GCLK, ckb, db, m, nand_n, q |
| ICGP_2 | 13 | 15 | 7.20 | CLK, E, GCLK, db, m, nand_n, q |
| ICGPT_1 | 13 | 15 | 7.20 | E, GCLK, TE, ckb, db, m, nb, q |
| ICGN_1 | 13 | 15 | 7.20 | CLK, E, GCLK, ckb, db, m, nb, q |
| CKMUX2_1 | 7 | 9 | 4.32 | I0, I1, S, Z, i0b, i1b, sb, x |
| CKMUX2_2 | 8 | 10 | 4.80 | I0, I1, i0b, i1b, sb, x |
| CKNAND2_1 | 4 | 6 | 2.88 | A1, ZN |
| TIEHI | 1 | 3 | 1.44 | - |
| TIELO | 1 | 3 | 1.44 | - |
| DECAP4 | 6 | 8 | 3.84 | - |
