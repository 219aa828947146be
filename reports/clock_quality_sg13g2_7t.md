# Clock quality: mestick cells beside the nearest sg13g2_stdcell cell

Written by `python -m mestick clockquality` (mestick/clockquality.py). One bench for both cells: our pre-layout SPICE netlist and the kit's own SPICE netlist (libs.ref/sg13g2_stdcell/spice), ngspice, mos_tt, 25 C, ideal linear input ramp 96.6 ps (10-90 %), 23.4 fF load, delays 50-50 %.

- rise/fall: |t_rise - t_fall| / mean of the clock arc (delays in ps: rise / fall);
- paths: CKMUX2 I0->Z versus I1->Z, |d(I0) - d(I1)| / mean (d = mean of rise and fall);
- supply: delay change per 50 mV step around 1.20 V, (d(1.15 V) - d(1.25 V)) / 2 / d(1.20 V).

Our cells are pre-layout (no wiring parasitics) and the kit's SPICE netlists are schematic-level too, so the comparison is like for like.

| cell | arc | ours r/f ps | kit cell | kit r/f ps | rise/fall % ours | kit | paths % ours | kit | supply %/50 mV ours | kit |
|---|---|---|---|---|---|---|---|---|---|---|
| CKINV_1 | I->ZN | 115.2 / 92.1 | sg13g2_inv_1 | 105.5 / 92.6 | 22.3 | 13.0 | – | – | 6.1 | 6.0 |
| CKINV_2 | I->ZN | 62.9 / 66.2 | sg13g2_inv_2 | 71.3 / 65.3 | 5.1 | 8.8 | – | – | 5.1 | 5.2 |
| CKINV_4 | I->ZN | 45.5 / 47.5 | sg13g2_inv_4 | 53.7 / 50.4 | 4.3 | 6.5 | – | – | 6.2 | 5.7 |
| CKINV_8 | I->ZN | 36.9 / 37.9 | sg13g2_inv_8 | 41.8 / 39.9 | 2.9 | 4.6 | – | – | 7.2 | 6.8 |
| CKBUF_1 | I->Z | 122.8 / 124.8 | sg13g2_buf_1 | 133.0 / 126.2 | 1.6 | 5.2 | – | – | 7.1 | 6.8 |
| CKBUF_2 | I->Z | 106.4 / 107.9 | sg13g2_buf_2 | 107.4 / 109.4 | 1.5 | 1.8 | – | – | 6.5 | 6.5 |
| CKBUF_4 | I->Z | 83.7 / 88.7 | sg13g2_buf_4 | 104.7 / 95.3 | 5.9 | 9.5 | – | – | 6.4 | 6.4 |
| CKBUF_8 | I->Z | 80.8 / 87.6 | sg13g2_buf_8 | 79.4 / 86.0 | 8.1 | 8.0 | – | – | 6.2 | 6.2 |
| CKNAND2_1 | A1->ZN | 78.5 / 90.1 | sg13g2_nand2_1 | 108.3 / 142.8 | 13.9 | 27.5 | – | – | 6.3 | 7.0 |
| CKMUX2_1 | I0->Z | 174.3 / 176.4 | sg13g2_mux2_1 | 165.0 / 186.0 | 1.2 | 12.0 | 0.2 | 0.1 | 7.4 | 7.4 |
| CKMUX2_2 | I0->Z | 148.6 / 165.4 | sg13g2_mux2_2 | 146.2 / 178.0 | 10.7 | 19.6 | 0.2 | 0.1 | 7.6 | 7.6 |
| DLATP_1 | G->Q | 196.3 / 181.3 | sg13g2_dlhq_1 | 233.2 / 228.5 | 8.0 | 2.0 | – | – | 7.5 | 7.8 |
| DLATP_2 | G->Q | 168.3 / 173.6 | sg13g2_dlhq_1 | 233.2 / 228.5 | 3.1 | 2.0 | – | – | 7.7 | 7.8 |
| DLATN_1 | GN->Q | 168.8 / 148.9 | sg13g2_dllrq_1 | 291.0 / 232.1 | 12.6 | 22.5 | – | – | 7.3 | 7.8 |
| DLATRN_1 | G->Q | 301.0 / 186.5 | sg13g2_dlhrq_1 | 254.7 / 241.3 | 47.0 | 5.4 | – | – | 7.7 | 7.9 |
| ICGP_1 | CLK->GCLK | 141.0 / 112.3 | sg13g2_lgcp_1 | 159.8 / 139.1 | 22.7 | 13.9 | – | – | 7.2 | 7.2 |
| ICGP_2 | CLK->GCLK | 133.2 / 112.5 | sg13g2_lgcp_1 | 159.8 / 139.1 | 16.8 | 13.9 | – | – | 7.0 | 7.2 |

Our extracted cells (klayout-pex 2.5D, build/<t>/pex) on the same bench: what the Liberty in lib/ is characterized from. The kit has no extracted netlists, so the table above stays the like-for-like comparison.

| cell | arc | extracted r/f ps | rise/fall % | paths % | supply %/50 mV |
|---|---|---|---|---|---|
| CKINV_1 | I->ZN | 116.3 / 92.9 | 22.4 | – | 6.1 |
| CKINV_2 | I->ZN | 64.5 / 68.0 | 5.2 | – | 5.2 |
| CKINV_4 | I->ZN | 48.0 / 49.9 | 3.9 | – | 6.1 |
| CKINV_8 | I->ZN | 40.1 / 41.0 | 2.1 | – | 7.0 |
| CKBUF_1 | I->Z | 127.3 / 131.3 | 3.1 | – | 7.1 |
| CKBUF_2 | I->Z | 114.7 / 118.5 | 3.2 | – | 6.6 |
| CKBUF_4 | I->Z | 96.1 / 104.2 | 8.0 | – | 6.5 |
| CKBUF_8 | I->Z | 92.4 / 101.8 | 9.7 | – | 6.5 |
| CKNAND2_1 | A1->ZN | 81.0 / 93.4 | 14.2 | – | 6.4 |
| CKMUX2_1 | I0->Z | 187.0 / 192.5 | 2.9 | 1.1 | 7.6 |
| CKMUX2_2 | I0->Z | 165.7 / 187.4 | 12.3 | 0.8 | 7.9 |
| DLATP_1 | G->Q | 219.7 / 199.7 | 9.6 | – | 7.6 |
| DLATP_2 | G->Q | 195.9 / 202.7 | 3.4 | – | 7.8 |
| DLATN_1 | GN->Q | 186.4 / 160.3 | 15.1 | – | 7.3 |
| DLATRN_1 | G->Q | 329.9 / 212.1 | 43.5 | – | 7.7 |
| ICGP_1 | CLK->GCLK | 148.8 / 119.1 | 22.2 | – | 7.1 |
| ICGP_2 | CLK->GCLK | 146.4 / 123.4 | 17.1 | – | 7.2 |

Run time: 0.2 min.
