# Clock quality: mestick cells beside the nearest sg13g2_stdcell cell

Written by `python -m mestick clockquality` (mestick/clockquality.py). One bench for both cells: our pre-layout SPICE netlist and the kit's own SPICE netlist (libs.ref/sg13g2_stdcell/spice), ngspice, mos_tt, 25 C, ideal linear input ramp 96.6 ps (10-90 %), 23.4 fF load, delays 50-50 %.

- rise/fall: |t_rise - t_fall| / mean of the clock arc (delays in ps: rise / fall);
- paths: CKMUX2 I0->Z versus I1->Z, |d(I0) - d(I1)| / mean (d = mean of rise and fall);
- supply: delay change per 50 mV step around 1.20 V, (d(1.15 V) - d(1.25 V)) / 2 / d(1.20 V).

Our cells are pre-layout (no wiring parasitics) and the kit's SPICE netlists are schematic-level too, so the comparison is like for like.

| cell | arc | ours r/f ps | kit cell | kit r/f ps | rise/fall % ours | kit | paths % ours | kit | supply %/50 mV ours | kit |
|---|---|---|---|---|---|---|---|---|---|---|
| CKINV_1 | I->ZN | 105.5 / 92.6 | sg13g2_inv_1 | 105.5 / 92.6 | 13.0 | 13.0 | – | – | 6.0 | 6.0 |
| CKINV_2 | I->ZN | 71.3 / 65.3 | sg13g2_inv_2 | 71.3 / 65.3 | 8.8 | 8.8 | – | – | 5.2 | 5.2 |
| CKINV_4 | I->ZN | 53.7 / 50.4 | sg13g2_inv_4 | 53.7 / 50.4 | 6.5 | 6.5 | – | – | 5.7 | 5.7 |
| CKINV_8 | I->ZN | 41.8 / 39.9 | sg13g2_inv_8 | 41.8 / 39.9 | 4.6 | 4.6 | – | – | 6.8 | 6.8 |
| CKBUF_1 | I->Z | 121.7 / 130.7 | sg13g2_buf_1 | 133.0 / 126.2 | 7.1 | 5.2 | – | – | 6.7 | 6.8 |
| CKBUF_2 | I->Z | 110.0 / 110.1 | sg13g2_buf_2 | 107.4 / 109.4 | 0.1 | 1.8 | – | – | 6.5 | 6.5 |
| CKBUF_4 | I->Z | 105.1 / 101.2 | sg13g2_buf_4 | 104.7 / 95.3 | 3.7 | 9.5 | – | – | 6.5 | 6.4 |
| CKBUF_8 | I->Z | 92.4 / 94.7 | sg13g2_buf_8 | 79.4 / 86.0 | 2.4 | 8.0 | – | – | 6.3 | 6.2 |
| CKNAND2_1 | A1->ZN | 131.1 / 140.0 | sg13g2_nand2_1 | 108.3 / 142.8 | 6.6 | 27.5 | – | – | 7.1 | 7.0 |
| CKMUX2_1 | I0->Z | 184.6 / 189.6 | sg13g2_mux2_1 | 165.0 / 186.0 | 2.7 | 12.0 | 0.1 | 0.1 | 7.5 | 7.4 |
| CKMUX2_2 | I0->Z | 165.5 / 178.7 | sg13g2_mux2_2 | 146.2 / 178.0 | 7.7 | 19.6 | 0.1 | 0.1 | 7.7 | 7.6 |
| DLATP_1 | G->Q | 175.6 / 181.4 | sg13g2_dlhq_1 | 233.2 / 228.5 | 3.3 | 2.0 | – | – | 7.5 | 7.8 |
| DLATP_2 | G->Q | 161.5 / 167.5 | sg13g2_dlhq_1 | 233.2 / 228.5 | 3.6 | 2.0 | – | – | 7.6 | 7.8 |
| DLATN_1 | GN->Q | 214.5 / 199.2 | sg13g2_dllrq_1 | 291.0 / 232.1 | 7.4 | 22.5 | – | – | 7.4 | 7.8 |
| DLATRN_1 | G->Q | 224.2 / 218.6 | sg13g2_dlhrq_1 | 254.7 / 241.3 | 2.5 | 5.4 | – | – | 7.6 | 7.9 |
| ICGP_1 | CLK->GCLK | 113.3 / 139.8 | sg13g2_lgcp_1 | 159.8 / 139.1 | 20.9 | 13.9 | – | – | 7.0 | 7.2 |
| ICGP_2 | CLK->GCLK | 105.7 / 134.2 | sg13g2_lgcp_1 | 159.8 / 139.1 | 23.8 | 13.9 | – | – | 7.0 | 7.2 |
| ICGPT_1 | CLK->GCLK | 151.3 / 147.8 | sg13g2_lgcp_1 | 159.8 / 139.1 | 2.3 | 13.9 | – | – | 7.2 | 7.2 |
| ICGN_1 | CLK->GCLK | 138.7 / 152.7 | sg13g2_lgcp_1 | 158.3 / 139.1 | 9.6 | 12.9 | – | – | 7.3 | 7.2 |

Our extracted cells (klayout-pex 2.5D, build/<t>/pex) on the same bench: what the Liberty in lib/ is characterized from. The kit's delays are from its SPICE netlist only, so the table above stays the like-for-like comparison of delays (the clock-power table below has both sides extracted).

| cell | arc | extracted r/f ps | rise/fall % | paths % | supply %/50 mV |
|---|---|---|---|---|---|
| CKINV_1 | I->ZN | 106.6 / 93.5 | 13.1 | – | 6.0 |
| CKINV_2 | I->ZN | 72.9 / 66.6 | 9.0 | – | 5.3 |
| CKINV_4 | I->ZN | 56.0 / 52.4 | 6.6 | – | 5.7 |
| CKINV_8 | I->ZN | 44.8 / 42.6 | 5.1 | – | 6.6 |
| CKBUF_1 | I->Z | 127.9 / 138.1 | 7.7 | – | 6.7 |
| CKBUF_2 | I->Z | 120.5 / 120.6 | 0.1 | – | 6.7 |
| CKBUF_4 | I->Z | 119.9 / 114.9 | 4.3 | – | 6.8 |
| CKBUF_8 | I->Z | 106.7 / 109.5 | 2.6 | – | 6.7 |
| CKNAND2_1 | A1->ZN | 132.4 / 141.4 | 6.6 | – | 7.1 |
| CKMUX2_1 | I0->Z | 192.4 / 198.2 | 3.0 | 0.6 | 7.5 |
| CKMUX2_2 | I0->Z | 178.7 / 194.0 | 8.2 | 0.2 | 7.8 |
| DLATP_1 | G->Q | 195.4 / 198.7 | 1.6 | – | 7.5 |
| DLATP_2 | G->Q | 187.0 / 193.7 | 3.5 | – | 7.8 |
| DLATN_1 | GN->Q | 237.2 / 226.2 | 4.8 | – | 7.5 |
| DLATRN_1 | G->Q | 251.0 / 240.8 | 4.1 | – | 7.7 |
| ICGP_1 | CLK->GCLK | 121.7 / 150.7 | 21.2 | – | 7.0 |
| ICGP_2 | CLK->GCLK | 121.2 / 155.1 | 24.5 | – | 7.3 |
| ICGPT_1 | CLK->GCLK | 159.5 / 157.3 | 1.4 | – | 7.1 |
| ICGN_1 | CLK->GCLK | 146.0 / 159.7 | 9.0 | – | 7.2 |

Clock power: our extracted netlist (klayout-pex 2.5D, build/<t>/pex) beside the kit cell's extracted netlist: mestick/kitpeer.py cuts the kit cell out of the kit's GDS and extracts it with the same kpex 2.5D (CC) run as ours (measurement only, its geometry is never reused), so both sides carry wiring. The bench above (mos_tt, 25 C, 1.20 V, the clock arc's 96.6 ps ramp and 23.4 fF load, side inputs held), in a simulation of its own (mestick/clockquality.py, not the sizing's bench).

- cin: the charge the clock pin's source delivers over each half period of the clock (from 5 ps before an edge's ramp starts to 5 ps before the next one's), |Q| averaged over the rising and falling edges of the window, / 1.20 V;
- energy per cycle: drawn from VDD's source and every input source (clock, D, held inputs; -integral of v * i) over one clock period of 4 ns from 5 ps before the clock's first ramp (the output rises and falls once); latches (DLAT*): two enable periods of 8 ns with D toggling once in each while the latch is shut (Q rises, then falls), halved: per enable period with D toggling every period. Both sides include the load's C * VDD^2 (33.7 fJ per output rise) and the leakage over the window; the ideal ramp takes back on its falling edge what it gave the pin on the rising one, so the clock net's driver spends cin * VDD^2 a cycle on top;
- ratio: ours / kit.

| cell | clock pin | kit cell | cin fF ours | kit | ratio | energy fJ/cycle ours | kit | ratio |
|---|---|---|---|---|---|---|---|---|
| CKINV_1 | I | sg13g2_inv_1 | 4.081 | 4.097 | 0.996 | 39.29 | 39.34 | 0.999 |
| CKINV_2 | I | sg13g2_inv_2 | 8.029 | 8.066 | 0.995 | 43.00 | 43.22 | 0.995 |
| CKINV_4 | I | sg13g2_inv_4 | 15.968 | 16.204 | 0.985 | 50.92 | 51.54 | 0.988 |
| CKINV_8 | I | sg13g2_inv_8 | 31.876 | 32.072 | 0.994 | 65.65 | 66.21 | 0.992 |
| CKBUF_1 | I | sg13g2_buf_1 | 3.358 | 3.303 | 1.017 | 49.45 | 48.35 | 1.023 |
| CKBUF_2 | I | sg13g2_buf_2 | 3.817 | 3.856 | 0.990 | 59.57 | 58.20 | 1.024 |
| CKBUF_4 | I | sg13g2_buf_4 | 5.410 | 5.420 | 0.998 | 80.68 | 76.29 | 1.058 |
| CKBUF_8 | I | sg13g2_buf_8 | 9.188 | 12.303 | 0.747 | 118.31 | 118.69 | 0.997 |
| CKNAND2_1 | A1 | sg13g2_nand2_1 | 3.661 | 4.237 | 0.864 | 39.73 | 40.75 | 0.975 |
| CKMUX2_1 | I0 | sg13g2_mux2_1 | 3.526 | 3.971 | 0.888 | 57.57 | 54.34 | 1.059 |
| CKMUX2_2 | I0 | sg13g2_mux2_2 | 3.532 | 3.939 | 0.897 | 65.56 | 62.46 | 1.050 |
| DLATP_1 | G | sg13g2_dlhq_1 | 3.691 | 3.659 | 1.009 | 53.92 | 58.76 | 0.918 |
| DLATP_2 | G | sg13g2_dlhq_1 | 3.714 | 3.659 | 1.015 | 59.41 | 58.76 | 1.011 |
| DLATN_1 | GN | sg13g2_dllrq_1 | 3.278 | 3.658 | 0.896 | 52.80 | 56.22 | 0.939 |
| DLATRN_1 | G | sg13g2_dlhrq_1 | 3.273 | 3.701 | 0.884 | 58.84 | 57.70 | 1.020 |
| ICGP_1 | CLK | sg13g2_lgcp_1 | 12.139 | 6.766 | 1.794 | 61.48 | 69.60 | 0.883 |
| ICGP_2 | CLK | sg13g2_lgcp_1 | 12.874 | 6.766 | 1.903 | 75.33 | 69.60 | 1.082 |
| ICGPT_1 | CLK | sg13g2_lgcp_1 | 12.373 | 6.766 | 1.829 | 57.33 | 69.60 | 0.824 |
| ICGN_1 | CLK | sg13g2_lgcp_1 | 13.022 | 6.736 | 1.933 | 64.46 | 69.34 | 0.930 |

Run time: 0.2 min.
