# Stick diagrams (sg13g2_8t)

Written by `make sticks` (mestick/euler.py, mestick/stick.py). Width = (columns + 1) gate pitches (0.51 um) on the 0.48 um site grid.

| cell | columns | sites | width um | Metal2 nets (reasons in CELL.txt) |
|---|---:|---:|---:|---|
| CKINV_1 | 1 | 3 | 1.44 | - |
| CKINV_2 | 2 | 4 | 1.92 | - |
| CKINV_4 | 4 | 6 | 2.88 | - |
| CKINV_8 | 8 | 10 | 4.80 | - |
| CKBUF_1 | 2 | 4 | 1.92 | Z |
| CKBUF_2 | 3 | 5 | 2.40 | Z |
| CKBUF_4 | 6 | 8 | 3.84 | - |
| CKBUF_8 | 11 | 13 | 6.24 | - |
| DLATP_1 | 9 | 11 | 5.28 | D, Q, db, gb, m |
| DLATP_2 | 9 | 11 | 5.28 | D, G, Q, db, gb, gn, m |
| DLATN_1 | 9 | 11 | 5.28 | D, Q, db, gnb, m |
| DLATRN_1 | 12 | 14 | 6.72 | D, Q, RN, db, gb, r |
| ICGP_1 | 12 | 14 | 6.72 | CLK, E, GCLK, ckb, m, nb, q |
| ICGP_2 | 15 | 17 | 8.16 | CLK, E, GCLK, ckb, ckbb, m, nb, q |
| ICGPT_1 | 14 | 16 | 7.68 | CLK, GCLK, ckb, ckbb, m, nb, q |
| ICGN_1 | 13 | 15 | 7.20 | E, GCLK, ckb, ckbb, m, q |
| CKMUX2_1 | 8 | 10 | 4.80 | I0, I1, S, Z, i0b, i1b, sb, x |
| CKMUX2_2 | 8 | 10 | 4.80 | I0, I1, S, Z, i0b, i1b, sb, x |
| CKNAND2_1 | 2 | 4 | 1.92 | - |
| TIEHI | 1 | 3 | 1.44 | - |
| TIELO | 1 | 3 | 1.44 | - |
| DECAP4 | 6 | 8 | 3.84 | - |
