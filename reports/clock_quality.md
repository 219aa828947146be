# Clock quality: mestick cells beside the nearest sg13g2_stdcell cell

Written by `python -m mestick clockquality` (mestick/clockquality.py). One bench for both cells: our pre-layout SPICE netlist and the kit's own SPICE netlist (libs.ref/sg13g2_stdcell/spice), ngspice, mos_tt, 25 C, ideal linear input ramp 96.6 ps (10-90 %), 23.4 fF load, delays 50-50 %.

- rise/fall: |t_rise - t_fall| / mean of the clock arc (delays in ps: rise / fall);
- paths: CKMUX2 I0->Z versus I1->Z, |d(I0) - d(I1)| / mean (d = mean of rise and fall);
- supply: delay change per 50 mV step around 1.20 V, (d(1.15 V) - d(1.25 V)) / 2 / d(1.20 V).

Our cells are pre-layout (no wiring parasitics) and the kit's SPICE netlists are schematic-level too, so the comparison is like for like.

| cell | arc | ours r/f ps | kit cell | kit r/f ps | rise/fall % ours | kit | paths % ours | kit | supply %/50 mV ours | kit |
|---|---|---|---|---|---|---|---|---|---|---|
| CKINV_1 | I->ZN | 91.9 / 93.6 | sg13g2_inv_1 | 105.5 / 92.6 | 1.8 | 13.0 | – | – | 5.9 | 6.0 |
| CKINV_2 | I->ZN | 64.3 / 66.0 | sg13g2_inv_2 | 71.3 / 65.3 | 2.7 | 8.8 | – | – | 5.1 | 5.2 |
| CKINV_4 | I->ZN | 45.1 / 47.7 | sg13g2_inv_4 | 53.7 / 50.4 | 5.6 | 6.5 | – | – | 6.2 | 5.7 |
| CKINV_8 | I->ZN | 37.0 / 38.0 | sg13g2_inv_8 | 41.8 / 39.9 | 2.6 | 4.6 | – | – | 7.2 | 6.8 |
| CKBUF_1 | I->Z | 105.7 / 105.9 | sg13g2_buf_1 | 133.0 / 126.2 | 0.2 | 5.2 | – | – | 7.2 | 6.8 |
| CKBUF_2 | I->Z | 85.0 / 86.4 | sg13g2_buf_2 | 107.4 / 109.4 | 1.6 | 1.8 | – | – | 6.8 | 6.5 |
| CKBUF_4 | I->Z | 109.8 / 109.6 | sg13g2_buf_4 | 104.7 / 95.3 | 0.2 | 9.5 | – | – | 6.6 | 6.4 |
| CKBUF_8 | I->Z | 82.5 / 83.6 | sg13g2_buf_8 | 79.4 / 86.0 | 1.3 | 8.0 | – | – | 6.1 | 6.2 |
| CKNAND2_1 | A1->ZN | 96.4 / 89.4 | sg13g2_nand2_1 | 108.3 / 142.8 | 7.4 | 27.5 | – | – | 6.4 | 7.0 |
| CKMUX2_1 | I0->Z | 161.3 / 168.2 | sg13g2_mux2_1 | 165.0 / 186.0 | 4.2 | 12.0 | 0.1 | 0.1 | 7.4 | 7.4 |
| CKMUX2_2 | I0->Z | 147.6 / 156.4 | sg13g2_mux2_2 | 146.2 / 178.0 | 5.8 | 19.6 | 0.1 | 0.1 | 7.6 | 7.6 |
| DLATP_1 | G->Q | 178.0 / 183.9 | sg13g2_dlhq_1 | 233.2 / 228.5 | 3.2 | 2.0 | – | – | 7.4 | 7.8 |
| DLATP_2 | G->Q | 162.9 / 174.2 | sg13g2_dlhq_1 | 233.2 / 228.5 | 6.7 | 2.0 | – | – | 7.6 | 7.8 |
| DLATN_1 | GN->Q | 143.1 / 144.4 | sg13g2_dllrq_1 | 291.0 / 232.1 | 0.9 | 22.5 | – | – | 7.4 | 7.8 |
| DLATRN_1 | G->Q | 206.2 / 220.8 | sg13g2_dlhrq_1 | 254.7 / 241.3 | 6.9 | 5.4 | – | – | 7.6 | 7.9 |
| ICGP_1 | CLK->GCLK | 124.8 / 110.7 | sg13g2_lgcp_1 | 159.8 / 139.1 | 11.9 | 13.9 | – | – | 7.2 | 7.2 |
| ICGP_2 | CLK->GCLK | 101.3 / 110.5 | sg13g2_lgcp_1 | 159.8 / 139.1 | 8.7 | 13.9 | – | – | 6.8 | 7.2 |
| ICGPT_1 | CLK->GCLK | 119.1 / 126.3 | sg13g2_lgcp_1 | 159.8 / 139.1 | 5.9 | 13.9 | – | – | 7.0 | 7.2 |

Our extracted cells (klayout-pex 2.5D, build/<t>/pex) on the same bench: what the Liberty in lib/ is characterized from. The kit has no extracted netlists, so the table above stays the like-for-like comparison.

| cell | arc | extracted r/f ps | rise/fall % | paths % | supply %/50 mV |
|---|---|---|---|---|---|
| CKINV_1 | I->ZN | 92.8 / 94.5 | 1.8 | – | 5.9 |
| CKINV_2 | I->ZN | 65.6 / 67.4 | 2.6 | – | 5.2 |
| CKINV_4 | I->ZN | 47.6 / 50.1 | 5.2 | – | 6.1 |
| CKINV_8 | I->ZN | 40.1 / 40.8 | 1.9 | – | 7.0 |
| CKBUF_1 | I->Z | 111.9 / 112.5 | 0.5 | – | 7.1 |
| CKBUF_2 | I->Z | 94.4 / 96.4 | 2.1 | – | 6.6 |
| CKBUF_4 | I->Z | 125.1 / 125.2 | 0.1 | – | 6.9 |
| CKBUF_8 | I->Z | 94.4 / 96.0 | 1.6 | – | 6.4 |
| CKNAND2_1 | A1->ZN | 98.1 / 90.9 | 7.6 | – | 6.4 |
| CKMUX2_1 | I0->Z | 167.6 / 174.9 | 4.3 | 0.3 | 7.4 |
| CKMUX2_2 | I0->Z | 157.6 / 167.4 | 6.0 | 0.1 | 7.7 |
| DLATP_1 | G->Q | 197.8 / 201.0 | 1.6 | – | 7.5 |
| DLATP_2 | G->Q | 189.4 / 200.4 | 5.7 | – | 7.8 |
| DLATN_1 | GN->Q | 157.9 / 154.5 | 2.2 | – | 7.4 |
| DLATRN_1 | G->Q | 237.0 / 259.4 | 9.0 | – | 7.9 |
| ICGP_1 | CLK->GCLK | 132.2 / 116.4 | 12.7 | – | 7.1 |
| ICGP_2 | CLK->GCLK | 108.2 / 118.2 | 8.9 | – | 6.9 |
| ICGPT_1 | CLK->GCLK | 123.7 / 131.2 | 5.9 | – | 7.0 |

Run time: 24.8 min.
