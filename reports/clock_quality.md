# Clock quality: mestick cells beside the nearest sg13g2_stdcell cell

Written by `python -m mestick clockquality` (mestick/clockquality.py). One bench for both cells: our pre-layout SPICE netlist and the kit's own SPICE netlist (libs.ref/sg13g2_stdcell/spice), ngspice, mos_tt, 25 C, ideal linear input ramp 96.6 ps (10-90 %), 23.4 fF load, delays 50-50 %.

- rise/fall: |t_rise - t_fall| / mean of the clock arc (delays in ps: rise / fall);
- paths: CKMUX2 I0->Z versus I1->Z, |d(I0) - d(I1)| / mean (d = mean of rise and fall);
- supply: delay change per 50 mV step around 1.20 V, (d(1.15 V) - d(1.25 V)) / 2 / d(1.20 V).

Our cells are pre-layout (no wiring parasitics) and the kit's SPICE netlists are schematic-level too, so the comparison is like for like; both will move once extracted netlists are used.

| cell | arc | ours r/f ps | kit cell | kit r/f ps | rise/fall % ours | kit | paths % ours | kit | supply %/50 mV ours | kit |
|---|---|---|---|---|---|---|---|---|---|---|
| CKINV_1 | I->ZN | 91.9 / 93.6 | sg13g2_inv_1 | 105.5 / 92.6 | 1.8 | 13.0 | – | – | 5.9 | 6.0 |
| CKINV_2 | I->ZN | 64.3 / 66.0 | sg13g2_inv_2 | 71.3 / 65.3 | 2.7 | 8.8 | – | – | 5.1 | 5.2 |
| CKINV_4 | I->ZN | 45.1 / 47.7 | sg13g2_inv_4 | 53.7 / 50.4 | 5.6 | 6.5 | – | – | 6.2 | 5.7 |
| CKINV_8 | I->ZN | 38.0 / 41.0 | sg13g2_inv_8 | 41.8 / 39.9 | 7.5 | 4.6 | – | – | 7.0 | 6.8 |
| CKBUF_1 | I->Z | 105.7 / 105.9 | sg13g2_buf_1 | 133.0 / 126.2 | 0.2 | 5.2 | – | – | 7.2 | 6.8 |
| CKBUF_2 | I->Z | 85.0 / 86.4 | sg13g2_buf_2 | 107.4 / 109.4 | 1.6 | 1.8 | – | – | 6.8 | 6.5 |
| CKBUF_4 | I->Z | 109.8 / 109.6 | sg13g2_buf_4 | 104.7 / 95.3 | 0.2 | 9.5 | – | – | 6.6 | 6.4 |
| CKBUF_8 | I->Z | 93.3 / 98.0 | sg13g2_buf_8 | 79.4 / 86.0 | 5.0 | 8.0 | – | – | 6.4 | 6.2 |
| CKNAND2_1 | A1->ZN | 94.6 / 145.6 | sg13g2_nand2_1 | 108.3 / 142.8 | 42.4 | 27.5 | – | – | 7.0 | 7.0 |
| CKMUX2_1 | I0->Z | 161.3 / 168.2 | sg13g2_mux2_1 | 165.0 / 186.0 | 4.2 | 12.0 | 0.1 | 0.1 | 7.4 | 7.4 |
| CKMUX2_2 | I0->Z | 147.6 / 156.4 | sg13g2_mux2_2 | 146.2 / 178.0 | 5.8 | 19.6 | 0.1 | 0.1 | 7.6 | 7.6 |
| DLATP_1 | G->Q | 130.3 / 161.0 | sg13g2_dlhq_1 | 233.2 / 228.5 | 21.1 | 2.0 | – | – | 7.3 | 7.8 |
| DLATP_2 | G->Q | 118.4 / 148.3 | sg13g2_dlhq_1 | 233.2 / 228.5 | 22.5 | 2.0 | – | – | 7.5 | 7.8 |
| DLATN_1 | GN->Q | 143.1 / 144.4 | sg13g2_dllrq_1 | 291.0 / 232.1 | 0.9 | 22.5 | – | – | 7.4 | 7.8 |
| DLATRN_1 | G->Q | 197.4 / 163.5 | sg13g2_dlhrq_1 | 254.7 / 241.3 | 18.8 | 5.4 | – | – | 7.5 | 7.9 |
| ICGP_1 | CLK->GCLK | 143.2 / 124.0 | sg13g2_lgcp_1 | 159.8 / 139.1 | 14.3 | 13.9 | – | – | 7.1 | 7.2 |
| ICGP_2 | CLK->GCLK | 132.6 / 108.5 | sg13g2_lgcp_1 | 159.8 / 139.1 | 20.0 | 13.9 | – | – | 7.1 | 7.2 |
| ICGPT_1 | CLK->GCLK | 143.2 / 124.0 | sg13g2_lgcp_1 | 159.8 / 139.1 | 14.3 | 13.9 | – | – | 7.1 | 7.2 |

Run time: 16.3 min.
