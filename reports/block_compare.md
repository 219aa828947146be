# clock_bank three ways: 8-track, 7-track and the kit's cells

Written by `make compare` (`python -m mestick.compare`) from the routed blocks of `make block` on each template and of the kit-cell version on the kit's own ihp-sg13g2 ORFS platform (unmodified). Same design (block/clock_bank.v), die 147.84 um square, core box 100.8 um square (core area below: the rows the floorplan fits in it, 2.94, 3.36 or 3.78 um high), SDC and flow settings; OpenSTA on the routed SPEF with each library's typical Liberty.

| quantity | mestick sg13g2_8t | mestick sg13g2_7t | kit sg13g2_stdcell |
|---|---:|---:|---:|
| instances (no filler) | 381 | 391 | 302 |
| cell area (um^2) | 4840 | 4176 | 7704 |
| cell area vs kit | 0.63 | 0.54 | 1.00 |
| core area (um^2) | 10161 | 10076 | 9526 |
| utilization (%) | 47.6 | 41.4 | 80.9 |
| wirelength (um) | 4215 | 4030 | 6267 |
| g0 insertion delay (ns) | 1.185..1.290 | 1.188..1.280 | 0.924..0.996 |
| g0 skew (ns) | 0.079 | 0.092 | 0.029 |
| g1 insertion delay (ns) | 1.090..1.196 | 1.069..1.174 | 0.951..1.025 |
| g1 skew (ns) | 0.082 | 0.106 | 0.029 |
| g2 insertion delay (ns) | 1.010..1.105 | 1.007..1.122 | 0.876..0.933 |
| g2 skew (ns) | 0.074 | 0.100 | 0.028 |
| g3 insertion delay (ns) | 1.040..1.147 | 1.001..1.173 | 0.810..1.186 |
| g3 skew (ns) | 0.080 | 0.100 | 0.325 |
| g4 insertion delay (ns) | 0.966..1.295 | 1.007..1.435 | 0.816..1.382 |
| g4 skew (ns) | 0.326 | 0.428 | 0.567 |
| g5 insertion delay (ns) | 1.707..1.810 | 1.637..1.756 | 1.317..1.364 |
| g5 skew (ns) | 0.076 | 0.096 | 0.029 |
| power clock (mW) | 0.6532 | 0.5228 | 0.3386 |
| power sequential (mW) | 0.1154 | 0.0956 | 1.1716 |
| power internal (mW) | 0.2721 | 0.2098 | 1.2924 |
| power switching (mW) | 0.4987 | 0.4106 | 0.2278 |
| power leakage (mW) | 0.000076 | 0.000059 | 0.000187 |
| power total (mW) | 0.7709 | 0.6205 | 1.5204 |
| kit DRC errors (merged GDS) | 0 | 0 | 0 |
| kit LVS | match | match | match |

Power activity: clk_a at 250 MHz (2 transitions per 4 ns period) through the root mux (clk_sel = 0); every data, enable and reset input 0.1 transitions per clk_a period; OpenSTA propagates activity through latches and gates; typical corner (1.2 V, 25 C), routed SPEF. OpenSTA's groups: clock = the clock-network cells (buffers, inverters, gates, mux), sequential = the latches.

Insertion delay: min..max over the gated clock's sinks (rise and fall), from clk_a; skew: the largest of report_clock_latency's. g0..g3 are the clock-gate cells, g4 the discrete latch+NAND gate, g5 the mux of g0/g1.

Power caveat: clock-pin internal power (energy drawn when a latch enable or a gate's CLK toggles without the output switching) is in the Liberty of mestick sg13g2_8t: 0 of 8 cells with a latch-enable or clock pin, mestick sg13g2_7t: 0 of 7 cells with a latch-enable or clock pin, kit sg13g2_stdcell: 16 of 16 cells with a latch-enable or clock pin. Where it is missing, report_power counts only output-switching energy for those cells, so the sequential (and clock-gate) power of that column is low by an unknown amount: compare totals with care.

Substitutions:

- sg13g2_7t does not offer ICGPT_1: ICGP_1 instead (TE is tied low in the block, so ICGP_1 (CLK, E) gives the same gated clock; the TIELO stays, kept, its output unloaded).
- kit: DLATP_2 and ICGP_2 map to the kit's _1 cells (sg13g2_dlhq_1, sg13g2_lgcp_1): the kit has no stronger ones.
- kit: DLATN_1 maps to sg13g2_dllrq_1 with RESET_B tied high (the kit has no low-enable latch without reset).
- kit: ICGN_1 (GCLK = CLK | !E) has no kit cell: sg13g2_dlhq_1 (E latched while CLK is high) + sg13g2_nand2b_1 (GCLK = !(!CLK & Q)).
- the timing and power come from two characterizations: ours (our ngspice characterizer on the extracted cells) and the kit's own Liberty; the figures compare libraries as shipped.

This run (`make compare`, shared machine): kit-cell flow 12.8 min wall, 7.9 CPU min; kit DRC + LVS 12.9 min wall, 6.4 CPU min.
