# Figures not yet met

The one list of targets the library does not reach yet (mestick/unmet.py writes it from the committed sizing tables, sizing/KIT.csv, the committed Liberty beside the kit's, reports/clock_quality.md, reports/block_compare.md and the stage tables of reports/ci_time/; `make test` prints it at the end of every run and CI refuses a stale copy). No release is cut while it has a row.

| figure | goal (stated in) | measured | measured by |
|---|---|---|---|
| CKBUF_1: energy per cycle (fJ), tt | <= sg13g2_buf_1's (clock-power targets: sizing.spec, mestick/unmet.py) | 48.883 vs 48.127 (1.02x) | make sizing (tables), make sizing-check (reruns the chosen row) |
| CKBUF_1: the chosen row is the most balanced of its table | the most balanced (worst-corner) row of its whole table, in specification (clock-power targets: sizing.spec, mestick/unmet.py) | chosen Z=1n1p1.345w;n1=1n0.47w1p0.885w 0.0073, cin tt 3.265 fF, delay tt 145.51 ps; more balanced Z=1n1p1.105w;n1=2n0.30w2p0.385w 0.0017, cin tt 3.554 fF, delay tt 145.19 ps (tt cin 3.554 > 3.305 ss cin 3.404 > 3.157) | make sizing (tables), make sizing-check (reruns the chosen row) |
| CKBUF_2: energy per cycle (fJ), tt | <= sg13g2_buf_2's (clock-power targets: sizing.spec, mestick/unmet.py) | 81.441 vs 80.755 (1.01x) | make sizing (tables), make sizing-check (reruns the chosen row) |
| CKBUF_4: energy per cycle (fJ), tt | <= sg13g2_buf_4's (clock-power targets: sizing.spec, mestick/unmet.py) | 138.53 vs 137.04 (1.01x) | make sizing (tables), make sizing-check (reruns the chosen row) |
| CKBUF_4: the chosen row is the most balanced of its table | the most balanced (worst-corner) row of its whole table, in specification (clock-power targets: sizing.spec, mestick/unmet.py) | chosen Z=4n5p0.985w;n1=1n1p 0.0022, cin tt 4.748 fF, delay tt 159.08 ps; more balanced Z=4n0.59w3p;n1=2n0.40w2p0.76w 0.0018, cin tt 5.354 fF, delay tt 156.05 ps (drive promise) | make sizing (tables), make sizing-check (reruns the chosen row) |
| CKBUF_8: energy per cycle (fJ), tt | <= sg13g2_buf_8's (clock-power targets: sizing.spec, mestick/unmet.py) | 245.874 vs 243.873 (1.01x) | make sizing (tables), make sizing-check (reruns the chosen row) |
| DLATP_2: energy per cycle (fJ), tt | <= sg13g2_dlhq_1's (clock-power targets: sizing.spec, mestick/unmet.py) | 69.778 vs 69.465 (1.00x) | make sizing (tables), make sizing-check (reruns the chosen row) |
| DLATRN_1: energy per cycle (fJ), tt | <= sg13g2_dlhrq_1's (clock-power targets: sizing.spec, mestick/unmet.py) | 59.139 vs 57.207 (1.03x) | make sizing (tables), make sizing-check (reruns the chosen row) |
| ICGP_2: a sizing row in specification | cin and delay <= sg13g2_lgcp_1's, drive promise (clock-power targets: sizing.spec, mestick/unmet.py) | none; nearest GCLK=2n2p;nb=1n0.645w2p0.37w (tt cin 6.764 > 6.73 ss cin 6.5 > 6.398) | make sizing (tables), make sizing-check (reruns the chosen row) |
| ICGP_2: clock-pin capacitance (fF), ss | <= sg13g2_lgcp_1's (clock-power targets: sizing.spec, mestick/unmet.py) | 6.5 vs 6.398 (1.02x) | make sizing (tables), make sizing-check (reruns the chosen row) |
| ICGP_2: energy per cycle (fJ), tt | <= sg13g2_lgcp_1's (clock-power targets: sizing.spec, mestick/unmet.py) | 100.265 vs 91.558 (1.10x) | make sizing (tables), make sizing-check (reruns the chosen row) |
| ICGP_2: area (um2) | <= sg13g2_lgcp_1's (clock-power targets: sizing.spec, mestick/unmet.py) | 27.4176 vs 27.216 (1.01x) | make sizing (tables), make sizing-check (reruns the chosen row) |
| ICGP_2: the chosen row is the most balanced of its table | the most balanced (worst-corner) row of its whole table, in specification (clock-power targets: sizing.spec, mestick/unmet.py) | chosen GCLK=2n2p;nb=1n0.645w2p0.37w 0.0096, cin tt 6.764 fF, delay tt 181.81 ps; more balanced GCLK=2n0.46w1p;nb=2n0.30w1p0.525w 0.0036, cin tt 6.676 fF, delay tt 197.88 ps (drive promise) | make sizing (tables), make sizing-check (reruns the chosen row) |
| ICGPT_1: energy per cycle (fJ), ss | <= sg13g2_lgcp_1's (clock-power targets: sizing.spec, mestick/unmet.py) | 60.262 vs 55.83 (1.08x) | make sizing (tables), make sizing-check (reruns the chosen row) |
| ICGN_1: energy per cycle (fJ), tt | <= sg13g2_lgcp_1's (clock-power targets: sizing.spec, mestick/unmet.py) | 70.231 vs 68.936 (1.02x) | make sizing (tables), make sizing-check (reruns the chosen row) |
| CKMUX2_1: energy per cycle (fJ), tt | <= sg13g2_mux2_1's (clock-power targets: sizing.spec, mestick/unmet.py) | 57.361 vs 54.057 (1.06x) | make sizing (tables), make sizing-check (reruns the chosen row) |
| CKMUX2_2: energy per cycle (fJ), ss | <= sg13g2_mux2_2's (clock-power targets: sizing.spec, mestick/unmet.py) | 70.451 vs 68.666 (1.03x) | make sizing (tables), make sizing-check (reruns the chosen row) |
| CKMUX2_2: the chosen row is the most balanced of its table | the most balanced (worst-corner) row of its whole table, in specification (clock-power targets: sizing.spec, mestick/unmet.py) | chosen Z=2n2p0.965w 0.0034, cin tt 3.791 fF, delay tt 214.93 ps; more balanced Z=2n0.495w1p1.395w 0.0028, cin tt 3.753 fF, delay tt 227.44 ps (drive promise) | make sizing (tables), make sizing-check (reruns the chosen row) |
| energy per cycle at most 0.8x the kit peer's (the library's goal) | every clock cell (clock-power targets: sizing.spec, mestick/unmet.py) | 0 of 19 cells; worst ICGP_2 1.10x | make sizing (tables), make sizing-check (reruns the chosen row) |
| ICGP_1: enable setup (ns) at the kit's slew points | <= sg13g2_lgcp_1's at the same slews (clock-power targets: sizing.spec, mestick/unmet.py) | worst E slow_1p08V_125C +109.6 ps (fall, enable slew 2.5074 ns, CLK slew 1.263 ns); over at 3 of 3 pin-corners; typ_1p20V_25C at 96.6 ps slews 135.8 vs 90.1 ps | make views |
| ICGP_2: enable setup (ns) at the kit's slew points | <= sg13g2_lgcp_1's at the same slews (clock-power targets: sizing.spec, mestick/unmet.py) | worst E slow_1p08V_125C +105.7 ps (rise, enable slew 2.5074 ns, CLK slew 0.0186 ns); over at 3 of 3 pin-corners; typ_1p20V_25C at 96.6 ps slews 135.8 vs 90.1 ps | make views |
| ICGPT_1: enable setup (ns) at the kit's slew points | <= sg13g2_lgcp_1's at the same slews (clock-power targets: sizing.spec, mestick/unmet.py) | worst TE slow_1p08V_125C +220.1 ps (fall, enable slew 2.5074 ns, CLK slew 0.51636 ns); over at 6 of 6 pin-corners; typ_1p20V_25C at 96.6 ps slews 151.5 vs 90.1 ps | make views |
| ICGN_1: enable setup (ns) at the kit's slew points | <= sg13g2_lgcp_1's at the same slews (clock-power targets: sizing.spec, mestick/unmet.py) | worst E slow_1p08V_125C +207.1 ps (fall, enable slew 2.5074 ns, CLK slew 2.5074 ns); over at 3 of 3 pin-corners; typ_1p20V_25C at 96.6 ps slews 99.9 vs 90.1 ps | make views |
| CKBUF_1: energy per cycle (fJ) on the clock-quality bench | <= sg13g2_buf_1's (clock-power targets: sizing.spec, mestick/unmet.py) | 49.12 vs 48.35 (1.016x) | make clockquality |
| CKBUF_2: energy per cycle (fJ) on the clock-quality bench | <= sg13g2_buf_2's (clock-power targets: sizing.spec, mestick/unmet.py) | 58.85 vs 58.2 (1.011x) | make clockquality |
| CKBUF_4: energy per cycle (fJ) on the clock-quality bench | <= sg13g2_buf_4's (clock-power targets: sizing.spec, mestick/unmet.py) | 77.68 vs 76.29 (1.018x) | make clockquality |
| CKBUF_8: energy per cycle (fJ) on the clock-quality bench | <= sg13g2_buf_8's (clock-power targets: sizing.spec, mestick/unmet.py) | 120.47 vs 118.69 (1.015x) | make clockquality |
| CKMUX2_1: energy per cycle (fJ) on the clock-quality bench | <= sg13g2_mux2_1's (clock-power targets: sizing.spec, mestick/unmet.py) | 57.57 vs 54.34 (1.059x) | make clockquality |
| CKMUX2_2: energy per cycle (fJ) on the clock-quality bench | <= sg13g2_mux2_2's (clock-power targets: sizing.spec, mestick/unmet.py) | 64.64 vs 62.46 (1.035x) | make clockquality |
| DLATP_2: clock-pin capacitance (fF) on the clock-quality bench | <= sg13g2_dlhq_1's (clock-power targets: sizing.spec, mestick/unmet.py) | 3.679 vs 3.659 (1.006x) | make clockquality |
| DLATP_2: energy per cycle (fJ) on the clock-quality bench | <= sg13g2_dlhq_1's (clock-power targets: sizing.spec, mestick/unmet.py) | 58.85 vs 58.76 (1.002x) | make clockquality |
| DLATN_1: clock-pin capacitance (fF) on the clock-quality bench | <= sg13g2_dllrq_1's (clock-power targets: sizing.spec, mestick/unmet.py) | 3.667 vs 3.658 (1.002x) | make clockquality |
| DLATRN_1: energy per cycle (fJ) on the clock-quality bench | <= sg13g2_dlhrq_1's (clock-power targets: sizing.spec, mestick/unmet.py) | 59.72 vs 57.7 (1.035x) | make clockquality |
| ICGP_2: energy per cycle (fJ) on the clock-quality bench | <= sg13g2_lgcp_1's (clock-power targets: sizing.spec, mestick/unmet.py) | 77.94 vs 69.6 (1.120x) | make clockquality |
| ICGPT_1: energy per cycle (fJ) on the clock-quality bench | <= sg13g2_lgcp_1's (clock-power targets: sizing.spec, mestick/unmet.py) | 75.05 vs 69.6 (1.078x) | make clockquality |
| ICGN_1: energy per cycle (fJ) on the clock-quality bench | <= sg13g2_lgcp_1's (clock-power targets: sizing.spec, mestick/unmet.py) | 70.62 vs 69.34 (1.018x) | make clockquality |
| 8-track block: clock-network power (mW) | <= the kit-cell block's (clock-power targets: sizing.spec, mestick/unmet.py) | 0.4166 vs 0.3386 (1.23x) | make compare |
| 8-track block: gated-clock skew per gated clock (ns) | <= the kit-cell block's (clock-power targets: sizing.spec, mestick/unmet.py) | g0 0.031 vs 0.029; g1 0.034 vs 0.029; g2 0.034 vs 0.028 | make compare |
| CI: total CPU minutes of `make test` | <= 0.5x the run before (CI targets: mestick/citime.py) | 65.9 vs 77.5 (0.85x); of it 26.1 in liberty-ci, whose ngspice decks stay as they are: a regrouped deck moves constraint entries of the committed Liberty by a bisection step (bench/bench_deck_grouping.py) | bench/bench_ci.py; reports/ci_time.md |
