# Sizing summary

Balance metric |tplh - tphl| / mean at input ramp 20-80 96.6 ps and load {1: 23.4, 2: 39.0, 4: 64.8, 8: 108.0} fF (by drive); post-extraction (kpex 2.5D CC); corners tt (mos_tt 1.2 V 25 C), ss (mos_ss 1.08 V 125 C). Kit cell imbalance from its Liberty (typ 1.20 V 25 C / slow 1.08 V 125 C), same slew and load (the kit's tables were made with an active input driver, ours with a linear ramp).

| cell | combinations | chosen | imb tt | imb ss | area um2 | kit cell | kit imb tt | kit imb ss |
|---|---|---|---|---|---|---|---|---|
| CKINV_1 | 2 | ZN=1n1p | 0.198 | 0.198 | 4.23 | sg13g2_inv_1 | 0.078 | 0.060 |
| CKINV_2 | 3 | ZN=2n3p | 0.050 | 0.085 | 7.06 | sg13g2_inv_2 | 0.073 | 0.056 |
| CKINV_4 | 8 | ZN=5n7p | 0.020 | 0.040 | 12.70 | sg13g2_inv_4 | 0.064 | 0.051 |
| CKINV_8 | 19 | ZN=10n13p | 0.011 | 0.000 | 21.17 | sg13g2_inv_8 | 0.058 | 0.048 |
| CKBUF_1 | 8 | Z=1n1p;n1=2n1p | 0.057 | 0.038 | 7.06 | sg13g2_buf_1 | 0.049 | 0.046 |
| CKBUF_2 | 12 | Z=2n2p;n1=1n1p | 0.018 | 0.013 | 7.06 | sg13g2_buf_2 | 0.021 | 0.022 |
| CKBUF_4 | 32 | Z=4n4p;n1=2n2p | 0.003 | 0.006 | 11.29 | sg13g2_buf_4 | 0.133 | 0.139 |
| CKBUF_8 | 76 | Z=9n8p;n1=3n3p | 0.007 | 0.006 | 19.76 | sg13g2_buf_8 | 0.017 | 0.012 |
| DLATP_1 | 2 | Q=1n1p | 0.093 | 0.089 | 15.52 | sg13g2_dlhq_1 | 0.002 | 0.019 |
| DLATP_2 | 3 (1 without layout) | Q=2n2p | 0.010 | 0.010 | 15.52 | sg13g2_dlhq_1 | 0.028 | 0.006 |
| DLATN_1 | 2 | Q=1n1p | 0.148 | 0.140 | 12.70 | sg13g2_dllrq_1 | 0.225 | 0.225 |
| DLATRN_1 | 3 (2 without layout) | Q=1n1p | 0.421 | 0.425 | 18.35 | sg13g2_dlhrq_1 | 0.033 | 0.019 |
| ICGP_1 | 8 (7 without layout) | GCLK=1n1p;nb=2n2p | 0.208 | 0.205 | 22.58 | sg13g2_lgcp_1 | 0.123 | 0.132 |
| ICGP_2 | no table yet | | | | | | | |
| ICGN_1 | no table yet | | | | | | | |
| CKMUX2_1 | 2 (1 without layout) | Z=1n1p | 0.029 | 0.035 | 15.52 | sg13g2_mux2_1 | 0.112 | 0.118 |
| CKMUX2_2 | 3 (2 without layout) | Z=2n2p | 0.086 | 0.090 | 16.93 | sg13g2_mux2_2 | 0.151 | 0.155 |
| CKNAND2_1 | 2 | ZN=2n2p | 0.118 | 0.184 | 8.47 | sg13g2_nand2_1 | 0.245 | 0.316 |
| ICGPT_1 | not offered on this template: the test-enable clock gate (15 columns) does not route on 3 PMOS tracks | | | | | | | |

172 combinations; 14.6 s per combination on one job (layout + extraction + two corners), 42.0 CPU-minutes in all.
