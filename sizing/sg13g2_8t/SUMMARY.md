# Sizing summary

Post-extraction (kpex 2.5D CC), input ramp 20-80 96.6 ps, load {1: 23.4, 2: 39.0, 4: 64.8, 8: 108.0} fF by drive, corners tt (mos_tt 1.2 V 25 C), ss (mos_ss 1.08 V 125 C). imb = |tplh - tphl| / mean; delay = max(tplh, tphl); cin = clock-pin capacitance; energy per clock cycle from VDD and the inputs. The kit peer is the nearest sg13g2_stdcell cell, extracted by the same kpex run from the kit's GDS and simulated on the same bench (mestick/kitpeer.py, sizing/KIT.csv). spec: in = the most balanced row within the budgets (cin and delay at most the kit peer's at both corners, and the drive promise); nearest = no row is within them, the row nearest to them (reports/unmet.md lists it); no budgets = this template offers the full finger band alone, so the budgets are not applied (sizing.budgets): the most balanced drive-keeping row.

| cell | combinations | chosen | spec | imb tt / ss | kit imb tt / ss | delay tt ps ours / kit | cin tt fF ours / kit | energy tt fJ ours / kit | area um2 ours / kit | kit cell |
|---|---|---|---|---|---|---|---|---|---|---|
| CKINV_1 | 7 | ZN=1n1p1.12w | in | 0.114 / 0.102 | 0.114 / 0.102 | 117.0 / 117.1 | 4.08 / 4.10 | 39.2 / 39.2 | 4.84 / 5.44 | sg13g2_inv_1 |
| CKINV_2 | 11 | ZN=2n2p1.12w | in | 0.102 / 0.095 | 0.102 / 0.095 | 105.0 / 105.2 | 8.03 / 8.06 | 65.7 / 65.9 | 6.45 / 7.26 | sg13g2_inv_2 |
| CKINV_4 | 26 | ZN=4n4p1.12w | in | 0.091 / 0.087 | 0.091 / 0.088 | 95.9 / 96.2 | 15.97 / 16.20 | 112.1 / 112.7 | 9.68 / 10.89 | sg13g2_inv_4 |
| CKINV_8 | 58 | ZN=8n8p1.12w | in | 0.080 / 0.080 | 0.080 / 0.080 | 88.4 / 88.5 | 31.86 / 32.07 | 192.3 / 192.9 | 16.13 / 18.14 | sg13g2_inv_8 |
| CKBUF_1 | 77 | Z=1n1p;n1=1n0.55w1p0.84w | nearest | 0.071 / 0.089 | 0.040 / 0.030 | 147.9 / 149.5 | 3.36 / 3.31 | 49.2 / 48.1 | 6.45 / 7.26 | sg13g2_buf_1 |
| CKBUF_2 | 121 | Z=2n2p;n1=1n0.55w1p1.12w | in | 0.002 / 0.001 | 0.000 / 0.006 | 149.5 / 151.6 | 3.82 / 3.85 | 82.2 / 80.8 | 8.06 / 9.07 | sg13g2_buf_2 |
| CKBUF_4 | 286 | Z=4n4p;n1=1n2p0.84w | in | 0.034 / 0.042 | 0.108 / 0.119 | 157.3 / 161.6 | 5.41 / 5.42 | 141.6 / 137.0 | 12.90 / 14.52 | sg13g2_buf_4 |
| CKBUF_8 | 464 | Z=8n9p1.12w;n1=2n2p | nearest | 0.012 / 0.009 | 0.041 / 0.046 | 150.5 / 139.8 | 9.19 / 12.30 | 243.7 / 243.9 | 20.97 / 23.59 | sg13g2_buf_8 |
| DLATP_1 | 35 | Q=1n1p;gn=1n1p0.84w | in | 0.014 / 0.020 | 0.008 / 0.021 | 208.7 / 275.7 | 3.69 / 3.76 | 53.4 / 58.2 | 17.74 / 30.84 | sg13g2_dlhq_1 |
| DLATP_2 | 55 | Q=2n3p0.84w;gn=1n1p0.84w | in | 0.028 / 0.026 | 0.021 / 0.003 | 224.3 / 316.9 | 3.71 / 3.76 | 70.3 / 69.5 | 20.97 / 30.84 | sg13g2_dlhq_1 |
| DLATN_1 | 35 | Q=1n1p0.84w;g=1n0.55w1p0.84w | in | 0.045 / 0.034 | 0.236 / 0.235 | 247.5 / 339.6 | 3.28 / 3.66 | 52.3 / 55.8 | 17.74 / 29.03 | sg13g2_dllrq_1 |
| DLATRN_1 | 55 (20 without layout) | Q=1n2p1.12w;gn=1n0.55w1p0.84w | in | 0.040 / 0.040 | 0.004 / 0.009 | 261.8 / 290.1 | 3.27 / 3.70 | 58.3 / 57.2 | 22.58 / 27.22 | sg13g2_dlhrq_1 |
| ICGP_1 | 77 (53 without layout) | GCLK=1n2p0.84w;nb=2n0.55w1p0.84w | nearest | 0.209 / 0.220 | 0.112 / 0.138 | 160.9 / 169.9 | 12.14 / 6.73 | 60.6 / 68.9 | 24.19 / 27.22 | sg13g2_lgcp_1 |
| ICGP_2 | 121 (52 without layout) | GCLK=2n3p1.12w;nb=2n0.55w1p0.84w | nearest | 0.233 / 0.234 | 0.133 / 0.144 | 185.2 / 213.3 | 12.88 / 6.73 | 97.5 / 91.6 | 27.42 / 27.22 | sg13g2_lgcp_1 |
| ICGPT_1 | 77 (29 without layout) | GCLK=1n0.55w1p0.84w;nb=2n0.55w1p0.84w | nearest | 0.001 / 0.006 | 0.112 / 0.138 | 167.4 / 169.9 | 12.38 / 6.73 | 56.7 / 68.9 | 24.19 / 27.22 | sg13g2_lgcp_1 |
| ICGN_1 | 77 (42 without layout) | GCLK=1n1p;nb=1n0.55w2p0.84w | nearest | 0.063 / 0.102 | 0.112 / 0.138 | 167.0 / 169.9 | 12.99 / 6.73 | 63.9 / 68.9 | 24.19 / 27.22 | sg13g2_lgcp_1 |
| CKMUX2_1 | 7 | Z=1n1p1.12w | nearest | 0.027 / 0.026 | 0.118 / 0.131 | 208.3 / 206.7 | 3.53 / 3.97 | 57.4 / 54.1 | 14.52 / 18.14 | sg13g2_mux2_1 |
| CKMUX2_2 | 11 | Z=2n2p1.12w | in | 0.061 / 0.054 | 0.172 / 0.178 | 226.9 / 229.3 | 3.53 / 3.94 | 88.2 / 85.0 | 16.13 / 19.96 | sg13g2_mux2_2 |
| CKNAND2_1 | 8 | ZN=1n1p0.84w | in | 0.055 / 0.113 | 0.248 / 0.327 | 150.9 / 153.8 | 3.66 / 4.23 | 39.6 / 40.6 | 6.45 / 7.26 | sg13g2_nand2_1 |

1412 combinations; 9.2 s per combination on one job (layout + extraction + two corners), 217.1 CPU-minutes in all.
