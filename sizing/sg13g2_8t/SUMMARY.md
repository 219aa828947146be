# Sizing summary

Post-extraction (kpex 2.5D CC), input ramp 20-80 96.6 ps, load {1: 23.4, 2: 39.0, 4: 64.8, 8: 108.0} fF by drive, corners tt (mos_tt 1.2 V 25 C), ss (mos_ss 1.08 V 125 C). imb = |tplh - tphl| / mean; delay = max(tplh, tphl); cin = clock-pin capacitance; energy per clock cycle from VDD and the inputs. The kit peer is the nearest sg13g2_stdcell cell, extracted by the same kpex run from the kit's GDS and simulated on the same bench (mestick/kitpeer.py, sizing/KIT.csv). spec: in = the most balanced row within the budgets (cin and delay at most the kit peer's at both corners, and the drive promise); nearest = no row is within them, the row nearest to them (reports/unmet.md lists it); no budgets = this template offers the full finger band alone, so the budgets are not applied (sizing.budgets): the most balanced drive-keeping row. Where the template searches widths, each finger combination is one row at the widths its search found (rule R4, at most 8 points each, all in trace/<CELL>.csv); points: the evaluations in the cell's trace.

| cell | finger combinations | chosen | spec | imb tt / ss | kit imb tt / ss | delay tt ps ours / kit | cin tt fF ours / kit | energy tt fJ ours / kit | area um2 ours / kit | kit cell |
|---|---|---|---|---|---|---|---|---|---|---|
| CKINV_1 | 2 (14 points) | ZN=1n0.675w1p1.195w | in | 0.015 / 0.014 | 0.114 / 0.102 | 112.4 / 117.1 | 4.08 / 4.10 | 39.2 / 39.2 | 4.84 / 5.44 | sg13g2_inv_1 |
| CKINV_2 | 3 (19 points) | ZN=2n0.675w2p1.19w | in | 0.013 / 0.012 | 0.102 / 0.095 | 101.4 / 105.2 | 8.00 / 8.06 | 65.7 / 65.9 | 6.45 / 7.26 | sg13g2_inv_2 |
| CKINV_4 | 8 (50 points) | ZN=4n0.685w4p1.205w | in | 0.009 / 0.011 | 0.091 / 0.088 | 92.2 / 96.2 | 16.11 / 16.20 | 112.2 / 112.7 | 9.68 / 10.89 | sg13g2_inv_4 |
| CKINV_8 | 19 (122 points) | ZN=8n0.685w7p1.37w | in | 0.007 / 0.008 | 0.080 / 0.080 | 85.5 / 88.5 | 31.91 / 32.07 | 192.7 / 192.9 | 16.13 / 18.14 | sg13g2_inv_8 |
| CKBUF_1 | 8 (52 points) | Z=1n1p1.345w;n1=1n0.47w1p0.885w | in | 0.007 / 0.007 | 0.040 / 0.030 | 145.5 / 149.5 | 3.27 / 3.31 | 48.9 / 48.1 | 6.45 / 7.26 | sg13g2_buf_1 |
| CKBUF_2 | 12 (76 points) | Z=2n2p1.31w;n1=1n0.575w1p1.09w | in | 0.002 / 0.003 | 0.000 / 0.006 | 149.0 / 151.6 | 3.82 / 3.85 | 81.4 / 80.8 | 8.06 / 9.07 | sg13g2_buf_2 |
| CKBUF_4 | 32 (199 points) | Z=4n5p0.985w;n1=1n1p | in | 0.002 / 0.000 | 0.108 / 0.119 | 159.1 / 161.6 | 4.75 / 5.42 | 138.5 / 137.0 | 12.90 / 14.52 | sg13g2_buf_4 |
| CKBUF_8 | 76 (346 points) | Z=8n0.71w7p;n1=3n0.645w3p1.23w | in | 0.001 / 0.001 | 0.041 / 0.046 | 138.5 / 139.8 | 12.18 / 12.30 | 245.9 / 243.9 | 20.97 / 23.59 | sg13g2_buf_8 |
| DLATP_1 | 2 (11 points) | Q=1n2p0.64w;gn=1n0.54w1p1.015w | in | 0.003 / 0.002 | 0.008 / 0.021 | 226.4 / 275.7 | 3.55 / 3.76 | 53.3 / 58.2 | 17.74 / 30.84 | sg13g2_dlhq_1 |
| DLATP_2 | 3 (18 points) | Q=2n2p1.225w;gn=1n0.50w1p0.945w | in | 0.002 / 0.002 | 0.021 / 0.003 | 241.9 / 316.9 | 3.72 / 3.76 | 69.8 / 69.5 | 17.74 / 30.84 | sg13g2_dlhq_1 |
| DLATN_1 | 2 (14 points) | Q=1n2p0.455w;g=1n0.56w1p1.055w | in | 0.002 / 0.007 | 0.236 / 0.235 | 231.7 / 339.6 | 3.63 / 3.66 | 53.4 / 55.8 | 17.74 / 29.03 | sg13g2_dllrq_1 |
| DLATRN_1 | 3 (11 points) (1 without layout) | Q=1n2p1.225w;gn=1n0.525w1p0.995w | in | 0.004 / 0.002 | 0.004 / 0.009 | 259.8 / 290.1 | 3.50 / 3.70 | 59.1 / 57.2 | 22.58 / 27.22 | sg13g2_dlhrq_1 |
| ICGP_1 | 12 (75 points) (3 without layout) | GCLK=1n0.545w1p;nb=1n0.565w1p1.06w | in | 0.005 / 0.005 | 0.112 / 0.138 | 167.1 / 169.9 | 6.61 / 6.73 | 65.3 / 68.9 | 22.58 / 27.22 | sg13g2_lgcp_1 |
| ICGP_2 | 18 (91 points) (6 without layout) | GCLK=2n2p;nb=1n0.645w2p0.37w | nearest | 0.005 / 0.010 | 0.133 / 0.144 | 181.8 / 213.3 | 6.76 / 6.73 | 100.3 / 91.6 | 27.42 / 27.22 | sg13g2_lgcp_1 |
| ICGPT_1 | 12 (25 points) (10 without layout) | GCLK=1n0.735w2p;nb=1n0.51w1p0.97w | in | 0.011 / 0.011 | 0.112 / 0.138 | 168.8 / 169.9 | 6.60 / 6.73 | 74.4 / 68.9 | 25.80 / 27.22 | sg13g2_lgcp_1 |
| ICGN_1 | 4 (19 points) | GCLK=2n2p0.76w;ckb=1n1p | in | 0.003 / 0.004 | 0.112 / 0.138 | 161.5 / 169.9 | 4.70 / 6.73 | 70.2 / 68.9 | 24.19 / 27.22 | sg13g2_lgcp_1 |
| CKMUX2_1 | 2 (8 points) | Z=1n2p0.53w | in | 0.001 / 0.001 | 0.118 / 0.131 | 202.5 / 206.7 | 3.77 / 3.97 | 57.4 / 54.1 | 16.13 / 18.14 | sg13g2_mux2_1 |
| CKMUX2_2 | 3 (13 points) | Z=2n2p0.965w | in | 0.003 / 0.003 | 0.172 / 0.178 | 214.9 / 229.3 | 3.79 / 3.94 | 87.3 / 85.0 | 16.13 / 19.96 | sg13g2_mux2_2 |
| CKNAND2_1 | 4 (27 points) | ZN=1n1p0.755w | in | 0.021 / 0.028 | 0.248 / 0.327 | 153.3 / 153.8 | 3.50 / 4.23 | 39.4 / 40.6 | 6.45 / 7.26 | sg13g2_nand2_1 |

1161 points evaluated; 12.0 s per point on one job (layout + extraction + two corners), 231.4 CPU-minutes in all.
