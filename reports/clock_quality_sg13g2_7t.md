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
| DLATN_1 | GN->Q | 193.9 / 200.2 | sg13g2_dllrq_1 | 291.0 / 232.1 | 3.2 | 22.5 | – | – | 7.4 | 7.8 |
| DLATRN_1 | G->Q | 301.0 / 186.5 | sg13g2_dlhrq_1 | 254.7 / 241.3 | 47.0 | 5.4 | – | – | 7.7 | 7.9 |
| ICGP_1 | CLK->GCLK | 141.0 / 112.3 | sg13g2_lgcp_1 | 159.8 / 139.1 | 22.7 | 13.9 | – | – | 7.2 | 7.2 |
| ICGP_2 | CLK->GCLK | 133.2 / 112.5 | sg13g2_lgcp_1 | 159.8 / 139.1 | 16.8 | 13.9 | – | – | 7.0 | 7.2 |
| ICGN_1 | CLK->GCLK | 144.5 / 175.1 | sg13g2_lgcp_1 | 158.3 / 139.1 | 19.1 | 12.9 | – | – | 7.4 | 7.2 |

Our extracted cells (klayout-pex 2.5D, build/<t>/pex) on the same bench: what the Liberty in lib/ is characterized from. The kit's delays are from its SPICE netlist only, so the table above stays the like-for-like comparison of delays (the clock-power table below has both sides extracted).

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
| DLATN_1 | GN->Q | 213.0 / 226.2 | 6.0 | – | 7.5 |
| DLATRN_1 | G->Q | 329.9 / 212.1 | 43.5 | – | 7.7 |
| ICGP_1 | CLK->GCLK | 148.8 / 119.1 | 22.2 | – | 7.1 |
| ICGP_2 | CLK->GCLK | 146.4 / 123.4 | 17.1 | – | 7.2 |
| ICGN_1 | CLK->GCLK | 148.2 / 180.6 | 19.7 | – | 7.4 |

Clock power: our extracted netlist (klayout-pex 2.5D, build/<t>/pex) beside the kit cell's extracted netlist: mestick/kitpeer.py cuts the kit cell out of the kit's GDS and extracts it with the same kpex 2.5D (CC) run as ours (measurement only, its geometry is never reused), so both sides carry wiring. The bench above (mos_tt, 25 C, 1.20 V, the clock arc's 96.6 ps ramp and 23.4 fF load, side inputs held), in a simulation of its own (mestick/clockquality.py, not the sizing's bench).

- cin: the charge the clock pin's source delivers over each half period of the clock (from 5 ps before an edge's ramp starts to 5 ps before the next one's), |Q| averaged over the rising and falling edges of the window, / 1.20 V;
- energy per cycle: drawn from VDD's source and every input source (clock, D, held inputs; -integral of v * i) over one clock period of 4 ns from 5 ps before the clock's first ramp (the output rises and falls once); latches (DLAT*): two enable periods of 8 ns with D toggling once in each while the latch is shut (Q rises, then falls), halved: per enable period with D toggling every period. Both sides include the load's C * VDD^2 (33.7 fJ per output rise) and the leakage over the window; the ideal ramp takes back on its falling edge what it gave the pin on the rising one, so the clock net's driver spends cin * VDD^2 a cycle on top;
- ratio: ours / kit.

| cell | clock pin | kit cell | cin fF ours | kit | ratio | energy fJ/cycle ours | kit | ratio |
|---|---|---|---|---|---|---|---|---|
| CKINV_1 | I | sg13g2_inv_1 | 3.776 | 4.097 | 0.922 | 38.90 | 39.34 | 0.989 |
| CKINV_2 | I | sg13g2_inv_2 | 9.425 | 8.066 | 1.169 | 44.78 | 43.22 | 1.036 |
| CKINV_4 | I | sg13g2_inv_4 | 22.375 | 16.204 | 1.381 | 57.32 | 51.54 | 1.112 |
| CKINV_8 | I | sg13g2_inv_8 | 42.767 | 32.072 | 1.333 | 75.43 | 66.21 | 1.139 |
| CKBUF_1 | I | sg13g2_buf_1 | 5.607 | 3.303 | 1.697 | 49.04 | 48.35 | 1.014 |
| CKBUF_2 | I | sg13g2_buf_2 | 3.918 | 3.856 | 1.016 | 56.10 | 58.20 | 0.964 |
| CKBUF_4 | I | sg13g2_buf_4 | 8.425 | 5.420 | 1.554 | 78.25 | 76.29 | 1.026 |
| CKBUF_8 | I | sg13g2_buf_8 | 11.277 | 12.303 | 0.917 | 115.36 | 118.69 | 0.972 |
| CKNAND2_1 | A1 | sg13g2_nand2_1 | 7.669 | 4.237 | 1.810 | 45.25 | 40.75 | 1.110 |
| CKMUX2_1 | I0 | sg13g2_mux2_1 | 3.995 | 3.971 | 1.006 | 57.01 | 54.34 | 1.049 |
| CKMUX2_2 | I0 | sg13g2_mux2_2 | 3.990 | 3.939 | 1.013 | 64.66 | 62.46 | 1.035 |
| DLATP_1 | G | sg13g2_dlhq_1 | 3.887 | 3.659 | 1.062 | 49.87 | 58.76 | 0.849 |
| DLATP_2 | G | sg13g2_dlhq_1 | 4.149 | 3.659 | 1.134 | 54.23 | 58.76 | 0.923 |
| DLATN_1 | GN | sg13g2_dllrq_1 | 3.886 | 3.658 | 1.062 | 50.22 | 56.22 | 0.893 |
| DLATRN_1 | G | sg13g2_dlhrq_1 | 4.214 | 3.701 | 1.139 | 52.26 | 57.70 | 0.906 |
| ICGP_1 | CLK | sg13g2_lgcp_1 | 14.649 | 6.766 | 2.165 | 61.93 | 69.60 | 0.890 |
| ICGP_2 | CLK | sg13g2_lgcp_1 | 10.929 | 6.766 | 1.615 | 66.17 | 69.60 | 0.951 |
| ICGN_1 | CLK | sg13g2_lgcp_1 | 10.751 | 6.736 | 1.596 | 58.62 | 69.34 | 0.845 |

Run time: 1.5 min.
