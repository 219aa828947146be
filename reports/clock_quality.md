# Clock quality: mestick cells beside the nearest sg13g2_stdcell cell

Written by `python -m mestick clockquality` (mestick/clockquality.py). One bench for both cells: our pre-layout SPICE netlist and the kit's own SPICE netlist (libs.ref/sg13g2_stdcell/spice), ngspice, mos_tt, 25 C, ideal linear input ramp 96.6 ps (10-90 %), 23.4 fF load, delays 50-50 %.

- rise/fall: |t_rise - t_fall| / mean of the clock arc (delays in ps: rise / fall);
- paths: CKMUX2 I0->Z versus I1->Z, |d(I0) - d(I1)| / mean (d = mean of rise and fall);
- supply: delay change per 50 mV step around 1.20 V, (d(1.15 V) - d(1.25 V)) / 2 / d(1.20 V).

Our cells are pre-layout (no wiring parasitics) and the kit's SPICE netlists are schematic-level too, so the comparison is like for like.

| cell | arc | ours r/f ps | kit cell | kit r/f ps | rise/fall % ours | kit | paths % ours | kit | supply %/50 mV ours | kit |
|---|---|---|---|---|---|---|---|---|---|---|
| CKINV_1 | I->ZN | 101.0 / 98.8 | sg13g2_inv_1 | 105.5 / 92.6 | 2.2 | 13.0 | – | – | 6.0 | 6.0 |
| CKINV_2 | I->ZN | 69.0 / 68.6 | sg13g2_inv_2 | 71.3 / 65.3 | 0.7 | 8.8 | – | – | 5.3 | 5.2 |
| CKINV_4 | I->ZN | 51.9 / 52.5 | sg13g2_inv_4 | 53.7 / 50.4 | 1.2 | 6.5 | – | – | 5.8 | 5.7 |
| CKINV_8 | I->ZN | 40.4 / 41.8 | sg13g2_inv_8 | 41.8 / 39.9 | 3.4 | 4.6 | – | – | 6.8 | 6.8 |
| CKBUF_1 | I->Z | 128.2 / 127.5 | sg13g2_buf_1 | 133.0 / 126.2 | 0.5 | 5.2 | – | – | 6.7 | 6.8 |
| CKBUF_2 | I->Z | 108.9 / 109.5 | sg13g2_buf_2 | 107.4 / 109.4 | 0.6 | 1.8 | – | – | 6.5 | 6.5 |
| CKBUF_4 | I->Z | 104.8 / 106.5 | sg13g2_buf_4 | 104.7 / 95.3 | 1.5 | 9.5 | – | – | 6.5 | 6.4 |
| CKBUF_8 | I->Z | 84.2 / 85.0 | sg13g2_buf_8 | 79.4 / 86.0 | 1.0 | 8.0 | – | – | 6.2 | 6.2 |
| CKNAND2_1 | A1->ZN | 141.4 / 139.2 | sg13g2_nand2_1 | 108.3 / 142.8 | 1.6 | 27.5 | – | – | 7.1 | 7.0 |
| CKMUX2_1 | I0->Z | 181.8 / 181.2 | sg13g2_mux2_1 | 165.0 / 186.0 | 0.3 | 12.0 | 0.1 | 0.1 | 7.5 | 7.4 |
| CKMUX2_2 | I0->Z | 164.3 / 168.5 | sg13g2_mux2_2 | 146.2 / 178.0 | 2.5 | 19.6 | 0.1 | 0.1 | 7.6 | 7.6 |
| DLATP_1 | G->Q | 188.7 / 189.3 | sg13g2_dlhq_1 | 233.2 / 228.5 | 0.3 | 2.0 | – | – | 7.5 | 7.8 |
| DLATP_2 | G->Q | 176.2 / 182.8 | sg13g2_dlhq_1 | 233.2 / 228.5 | 3.7 | 2.0 | – | – | 7.6 | 7.8 |
| DLATN_1 | GN->Q | 197.7 / 191.2 | sg13g2_dllrq_1 | 291.0 / 232.1 | 3.3 | 22.5 | – | – | 7.5 | 7.8 |
| DLATRN_1 | G->Q | 222.0 / 225.4 | sg13g2_dlhrq_1 | 254.7 / 241.3 | 1.5 | 5.4 | – | – | 7.6 | 7.9 |
| ICGP_1 | CLK->GCLK | 147.7 / 149.7 | sg13g2_lgcp_1 | 159.8 / 139.1 | 1.4 | 13.9 | – | – | 7.2 | 7.2 |
| ICGP_2 | CLK->GCLK | 129.9 / 130.8 | sg13g2_lgcp_1 | 159.8 / 139.1 | 0.7 | 13.9 | – | – | 7.2 | 7.2 |
| ICGPT_1 | CLK->GCLK | 141.6 / 146.8 | sg13g2_lgcp_1 | 159.8 / 139.1 | 3.6 | 13.9 | – | – | 7.3 | 7.2 |
| ICGN_1 | CLK->GCLK | 133.4 / 133.3 | sg13g2_lgcp_1 | 158.3 / 139.1 | 0.1 | 12.9 | – | – | 7.0 | 7.2 |

Our extracted cells (klayout-pex 2.5D, build/<t>/pex) on the same bench: what the Liberty in lib/ is characterized from. The kit's delays are from its SPICE netlist only, so the table above stays the like-for-like comparison of delays (the clock-power table below has both sides extracted).

| cell | arc | extracted r/f ps | rise/fall % | paths % | supply %/50 mV |
|---|---|---|---|---|---|
| CKINV_1 | I->ZN | 102.0 / 99.8 | 2.2 | – | 6.0 |
| CKINV_2 | I->ZN | 70.5 / 70.0 | 0.7 | – | 5.3 |
| CKINV_4 | I->ZN | 54.0 / 54.5 | 0.9 | – | 5.7 |
| CKINV_8 | I->ZN | 43.3 / 44.6 | 2.8 | – | 6.6 |
| CKBUF_1 | I->Z | 135.2 / 134.8 | 0.3 | – | 6.8 |
| CKBUF_2 | I->Z | 119.1 / 120.2 | 0.9 | – | 6.7 |
| CKBUF_4 | I->Z | 118.9 / 121.1 | 1.8 | – | 6.8 |
| CKBUF_8 | I->Z | 97.1 / 98.3 | 1.2 | – | 6.5 |
| CKNAND2_1 | A1->ZN | 142.9 / 140.7 | 1.6 | – | 7.1 |
| CKMUX2_1 | I0->Z | 192.0 / 192.5 | 0.2 | 0.6 | 7.6 |
| CKMUX2_2 | I0->Z | 177.0 / 182.7 | 3.2 | 0.2 | 7.8 |
| DLATP_1 | G->Q | 215.5 / 215.1 | 0.2 | – | 7.6 |
| DLATP_2 | G->Q | 209.0 / 210.6 | 0.8 | – | 7.8 |
| DLATN_1 | GN->Q | 221.7 / 221.3 | 0.2 | – | 7.6 |
| DLATRN_1 | G->Q | 249.0 / 248.3 | 0.3 | – | 7.8 |
| ICGP_1 | CLK->GCLK | 157.7 / 156.8 | 0.6 | – | 7.3 |
| ICGP_2 | CLK->GCLK | 151.4 / 151.4 | 0.0 | – | 7.6 |
| ICGPT_1 | CLK->GCLK | 157.8 / 158.9 | 0.7 | – | 7.5 |
| ICGN_1 | CLK->GCLK | 150.9 / 151.0 | 0.1 | – | 7.1 |

Clock power: our extracted netlist (klayout-pex 2.5D, build/<t>/pex) beside the kit cell's extracted netlist: mestick/kitpeer.py cuts the kit cell out of the kit's GDS and extracts it with the same kpex 2.5D (CC) run as ours (measurement only, its geometry is never reused), so both sides carry wiring. The bench above (mos_tt, 25 C, 1.20 V, the clock arc's 96.6 ps ramp and 23.4 fF load, side inputs held), in a simulation of its own (mestick/clockquality.py, not the sizing's bench).

- cin: the charge the clock pin's source delivers over each half period of the clock (from 5 ps before an edge's ramp starts to 5 ps before the next one's), |Q| averaged over the rising and falling edges of the window, / 1.20 V;
- energy per cycle: drawn from VDD's source and every input source (clock, D, held inputs; -integral of v * i) over one clock period of 4 ns from 5 ps before the clock's first ramp (the output rises and falls once); latches (DLAT*): two enable periods of 8 ns with D toggling once in each while the latch is shut (Q rises, then falls), halved: per enable period with D toggling every period. Both sides include the load's C * VDD^2 (33.7 fJ per output rise) and the leakage over the window; the ideal ramp takes back on its falling edge what it gave the pin on the rising one, so the clock net's driver spends cin * VDD^2 a cycle on top;
- ratio: ours / kit.

| cell | clock pin | kit cell | cin fF ours | kit | ratio | energy fJ/cycle ours | kit | ratio |
|---|---|---|---|---|---|---|---|---|
| CKINV_1 | I | sg13g2_inv_1 | 4.076 | 4.097 | 0.995 | 39.29 | 39.34 | 0.999 |
| CKINV_2 | I | sg13g2_inv_2 | 7.997 | 8.066 | 0.992 | 42.97 | 43.22 | 0.994 |
| CKINV_4 | I | sg13g2_inv_4 | 16.106 | 16.204 | 0.994 | 51.06 | 51.54 | 0.991 |
| CKINV_8 | I | sg13g2_inv_8 | 31.912 | 32.072 | 0.995 | 66.08 | 66.21 | 0.998 |
| CKBUF_1 | I | sg13g2_buf_1 | 3.266 | 3.303 | 0.989 | 49.12 | 48.35 | 1.016 |
| CKBUF_2 | I | sg13g2_buf_2 | 3.816 | 3.856 | 0.990 | 58.85 | 58.20 | 1.011 |
| CKBUF_4 | I | sg13g2_buf_4 | 4.749 | 5.420 | 0.876 | 77.68 | 76.29 | 1.018 |
| CKBUF_8 | I | sg13g2_buf_8 | 12.179 | 12.303 | 0.990 | 120.47 | 118.69 | 1.015 |
| CKNAND2_1 | A1 | sg13g2_nand2_1 | 3.508 | 4.237 | 0.828 | 39.47 | 40.75 | 0.969 |
| CKMUX2_1 | I0 | sg13g2_mux2_1 | 3.768 | 3.971 | 0.949 | 57.57 | 54.34 | 1.059 |
| CKMUX2_2 | I0 | sg13g2_mux2_2 | 3.792 | 3.939 | 0.963 | 64.64 | 62.46 | 1.035 |
| DLATP_1 | G | sg13g2_dlhq_1 | 3.512 | 3.659 | 0.960 | 53.80 | 58.76 | 0.916 |
| DLATP_2 | G | sg13g2_dlhq_1 | 3.679 | 3.659 | 1.006 | 58.85 | 58.76 | 1.002 |
| DLATN_1 | GN | sg13g2_dllrq_1 | 3.667 | 3.658 | 1.002 | 53.93 | 56.22 | 0.959 |
| DLATRN_1 | G | sg13g2_dlhrq_1 | 3.497 | 3.701 | 0.945 | 59.72 | 57.70 | 1.035 |
| ICGP_1 | CLK | sg13g2_lgcp_1 | 6.611 | 6.766 | 0.977 | 65.96 | 69.60 | 0.948 |
| ICGP_2 | CLK | sg13g2_lgcp_1 | 6.764 | 6.766 | 1.000 | 77.94 | 69.60 | 1.120 |
| ICGPT_1 | CLK | sg13g2_lgcp_1 | 6.597 | 6.766 | 0.975 | 75.05 | 69.60 | 1.078 |
| ICGN_1 | CLK | sg13g2_lgcp_1 | 4.704 | 6.736 | 0.698 | 70.62 | 69.34 | 1.018 |

Run time: 0.4 min.
