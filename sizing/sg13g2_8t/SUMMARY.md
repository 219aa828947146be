# Sizing summary

Balance metric |tplh - tphl| / mean at input ramp 20-80 96.6 ps and load {1: 23.4, 2: 39.0, 4: 64.8, 8: 108.0} fF (by drive); post-extraction (kpex 2.5D CC); corners tt (mos_tt 1.2 V 25 C), ss (mos_ss 1.08 V 125 C). Kit cell imbalance from its Liberty (typ 1.20 V 25 C / slow 1.08 V 125 C), same slew and load (the kit's tables were made with an active input driver, ours with a linear ramp).

| cell | combinations | chosen | imb tt | imb ss | area um2 | kit cell | kit imb tt | kit imb ss |
|---|---|---|---|---|---|---|---|---|
| CKINV_1 | 2 | ZN=1n1p | 0.021 | 0.051 | 4.84 | sg13g2_inv_1 | 0.078 | 0.060 |
| CKINV_2 | 3 | ZN=2n2p | 0.023 | 0.050 | 6.45 | sg13g2_inv_2 | 0.073 | 0.056 |
| CKINV_4 | 8 | ZN=5n5p | 0.030 | 0.048 | 11.29 | sg13g2_inv_4 | 0.064 | 0.051 |
| CKINV_8 | 19 | ZN=10n9p | 0.016 | 0.009 | 19.35 | sg13g2_inv_8 | 0.058 | 0.048 |
| CKBUF_1 | 8 | Z=1n1p;n1=2n2p | 0.002 | 0.035 | 8.06 | sg13g2_buf_1 | 0.049 | 0.046 |
| CKBUF_2 | 12 | Z=2n2p;n1=2n2p | 0.011 | 0.037 | 9.68 | sg13g2_buf_2 | 0.021 | 0.022 |
| CKBUF_4 | 32 | Z=5n4p;n1=1n1p | 0.018 | 0.029 | 12.90 | sg13g2_buf_4 | 0.133 | 0.139 |
| CKBUF_8 | 76 | Z=9n8p;n1=3n3p | 0.000 | 0.001 | 22.58 | sg13g2_buf_8 | 0.017 | 0.012 |
| DLATP_1 | 2 | Q=1n1p | 0.014 | 0.019 | 17.74 | sg13g2_dlhq_1 | 0.002 | 0.019 |
| DLATP_2 | 3 | Q=2n2p | 0.053 | 0.051 | 17.74 | sg13g2_dlhq_1 | 0.028 | 0.006 |
| DLATN_1 | 2 | Q=1n1p | 0.022 | 0.015 | 14.52 | sg13g2_dllrq_1 | 0.225 | 0.225 |
| DLATRN_1 | 3 (1 without layout) | Q=1n2p | 0.086 | 0.090 | 24.19 | sg13g2_dlhrq_1 | 0.033 | 0.019 |
| ICGP_1 | 8 (5 without layout) | GCLK=1n1p;nb=2n2p | 0.130 | 0.106 | 24.19 | sg13g2_lgcp_1 | 0.123 | 0.132 |
| ICGP_2 | 12 (7 without layout) | GCLK=2n2p;nb=2n1p | 0.081 | 0.082 | 24.19 | sg13g2_lgcp_1 | 0.141 | 0.137 |
| ICGPT_1 | 8 (5 without layout) | GCLK=1n1p;nb=2n1p | 0.066 | 0.072 | 24.19 | sg13g2_lgcp_1 | 0.123 | 0.132 |
| ICGN_1 | 8 (5 without layout) | GCLK=1n1p;nb=1n2p | 0.006 | 0.042 | 24.19 | sg13g2_lgcp_1 | 0.123 | 0.132 |
| CKMUX2_1 | 2 | Z=1n1p | 0.037 | 0.045 | 14.52 | sg13g2_mux2_1 | 0.112 | 0.118 |
| CKMUX2_2 | 3 | Z=2n2p | 0.054 | 0.053 | 16.13 | sg13g2_mux2_2 | 0.151 | 0.155 |
| CKNAND2_1 | 2 | ZN=2n1p | 0.075 | 0.046 | 9.68 | sg13g2_nand2_1 | 0.245 | 0.316 |

190 combinations; 11.2 s per combination on one job (layout + extraction + two corners), 35.3 CPU-minutes in all.
