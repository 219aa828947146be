# Sizing summary

Post-extraction (kpex 2.5D CC), input ramp 20-80 96.6 ps, load {1: 23.4, 2: 39.0, 4: 64.8, 8: 108.0} fF by drive, corners tt (mos_tt 1.2 V 25 C), ss (mos_ss 1.08 V 125 C). imb = |tplh - tphl| / mean; delay = max(tplh, tphl); cin = clock-pin capacitance; energy per clock cycle from VDD and the inputs. The kit peer is the nearest sg13g2_stdcell cell, extracted by the same kpex run from the kit's GDS and simulated on the same bench (mestick/kitpeer.py, sizing/KIT.csv). spec: in = the most balanced row within the budgets (cin and delay at most the kit peer's at both corners, and the drive promise); nearest = no row is within them, the row nearest to them (reports/unmet.md lists it); no budgets = this template offers the full finger band alone, so the budgets are not applied (sizing.budgets): the most balanced drive-keeping row. Where the template searches widths, each finger combination is one row at the widths its search found (rule R4, at most 8 points each, all in trace/<CELL>.csv); points: the evaluations in the cell's trace.

| cell | finger combinations | chosen | spec | imb tt / ss | kit imb tt / ss | delay tt ps ours / kit | cin tt fF ours / kit | energy tt fJ ours / kit | area um2 ours / kit | kit cell |
|---|---|---|---|---|---|---|---|---|---|---|
| CKINV_1 | 2 | ZN=1n1p | no budgets | 0.198 / 0.198 | 0.114 / 0.102 | 126.7 / 117.1 | 3.78 / 4.10 | 38.8 / 39.2 | 4.23 / 5.44 | sg13g2_inv_1 |
| CKINV_2 | 3 | ZN=2n3p | no budgets | 0.050 / 0.085 | 0.102 / 0.095 | 96.3 / 105.2 | 9.42 / 8.06 | 67.5 / 65.9 | 7.06 / 7.26 | sg13g2_inv_2 |
| CKINV_4 | 8 | ZN=5n7p | no budgets | 0.020 / 0.040 | 0.091 / 0.088 | 81.2 / 96.2 | 22.36 / 16.20 | 118.9 / 112.7 | 12.70 / 10.89 | sg13g2_inv_4 |
| CKINV_8 | 19 | ZN=10n13p | no budgets | 0.011 / 0.000 | 0.080 / 0.080 | 76.5 / 88.5 | 42.77 / 32.07 | 203.2 / 192.9 | 21.17 / 18.14 | sg13g2_inv_8 |
| CKBUF_1 | 8 | Z=1n1p;n1=2n1p | no budgets | 0.057 / 0.038 | 0.040 / 0.030 | 141.1 / 149.5 | 5.61 / 3.31 | 48.8 / 48.1 | 7.06 / 7.26 | sg13g2_buf_1 |
| CKBUF_2 | 12 | Z=2n2p;n1=1n1p | no budgets | 0.018 / 0.013 | 0.000 / 0.006 | 149.7 / 151.6 | 3.92 / 3.85 | 78.6 / 80.8 | 7.06 / 9.07 | sg13g2_buf_2 |
| CKBUF_4 | 32 | Z=4n4p;n1=2n2p | no budgets | 0.003 / 0.006 | 0.108 / 0.119 | 140.3 / 161.6 | 8.43 / 5.42 | 138.6 / 137.0 | 11.29 / 14.52 | sg13g2_buf_4 |
| CKBUF_8 | 76 | Z=9n8p;n1=3n3p | no budgets | 0.007 / 0.006 | 0.041 / 0.046 | 139.8 / 139.8 | 11.27 / 12.30 | 240.4 / 243.9 | 19.76 / 23.59 | sg13g2_buf_8 |
| DLATP_1 | 2 | Q=1n1p | no budgets | 0.093 / 0.089 | 0.008 / 0.021 | 229.6 / 275.7 | 3.89 / 3.76 | 49.4 / 58.2 | 15.52 / 30.84 | sg13g2_dlhq_1 |
| DLATP_2 | 3 (1 without layout) | Q=2n2p | no budgets | 0.010 / 0.010 | 0.021 / 0.003 | 234.1 / 316.9 | 4.12 / 3.76 | 65.2 / 69.5 | 15.52 / 30.84 | sg13g2_dlhq_1 |
| DLATN_1 | 2 | Q=1n1p | no budgets | 0.058 / 0.074 | 0.236 / 0.235 | 236.3 / 339.6 | 3.88 / 3.66 | 49.8 / 55.8 | 15.52 / 29.03 | sg13g2_dllrq_1 |
| DLATRN_1 | 3 (2 without layout) | Q=1n1p | no budgets | 0.421 / 0.425 | 0.004 / 0.009 | 340.3 / 290.1 | 4.21 / 3.70 | 51.8 / 57.2 | 18.35 / 27.22 | sg13g2_dlhrq_1 |
| ICGP_1 | 8 (7 without layout) | GCLK=1n1p;nb=2n2p | no budgets | 0.208 / 0.205 | 0.112 / 0.138 | 156.9 / 169.9 | 14.64 / 6.73 | 61.0 / 68.9 | 22.58 / 27.22 | sg13g2_lgcp_1 |
| ICGP_2 | no table yet | | | | | | | | | |
| ICGN_1 | no table yet | | | | | | | | | |
| CKMUX2_1 | 2 (1 without layout) | Z=1n1p | no budgets | 0.029 / 0.035 | 0.118 / 0.131 | 202.4 / 206.7 | 4.00 / 3.97 | 56.8 / 54.1 | 15.52 / 18.14 | sg13g2_mux2_1 |
| CKMUX2_2 | 3 (2 without layout) | Z=2n2p | no budgets | 0.086 / 0.090 | 0.172 / 0.178 | 220.1 / 229.3 | 4.00 / 3.94 | 87.3 / 85.0 | 16.93 / 19.96 | sg13g2_mux2_2 |
| CKNAND2_1 | 2 | ZN=2n2p | no budgets | 0.118 / 0.184 | 0.248 / 0.327 | 102.8 / 153.8 | 7.67 / 4.23 | 44.9 / 40.6 | 8.47 / 7.26 | sg13g2_nand2_1 |
| ICGPT_1 | not offered on this template: the test-enable clock gate (15 columns) does not route on 3 PMOS tracks | | | | | | | | | |

172 points evaluated; 7.7 s per point on one job (layout + extraction + two corners), 22.2 CPU-minutes in all.
