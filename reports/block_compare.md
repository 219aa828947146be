# clock_bank three ways: 8-track, 7-track and the kit's cells

Written by `make compare` (`python -m mestick.compare`) from the routed blocks of `make block` on each template and of the kit-cell version on the kit's own ihp-sg13g2 ORFS platform (unmodified). Same design (block/clock_bank.v), die 147.84 um square, core box 100.8 um square (core area below: the rows the floorplan fits in it, 2.94, 3.36 or 3.78 um high), SDC and flow settings; OpenSTA on the routed SPEF with each library's typical Liberty.

| quantity | mestick sg13g2_8t | mestick sg13g2_7t | kit sg13g2_stdcell |
|---|---:|---:|---:|
| instances (no filler) | 381 | 391 | 302 |
| cell area (um^2) | 5163 | 4448 | 7704 |
| cell area vs kit | 0.67 | 0.58 | 1.00 |
| core area (um^2) | 10161 | 10076 | 9526 |
| utilization (%) | 50.8 | 44.1 | 80.9 |
| wirelength (um) | 4328 | 3859 | 6267 |
| g0 insertion delay (ns) | 1.182..1.272 | 1.081..1.216 | 0.924..0.996 |
| g0 skew (ns) | 0.067 | 0.087 | 0.029 |
| g1 insertion delay (ns) | 1.074..1.168 | 1.029..1.137 | 0.951..1.025 |
| g1 skew (ns) | 0.062 | 0.095 | 0.029 |
| g2 insertion delay (ns) | 0.990..1.081 | 1.009..1.154 | 0.876..0.933 |
| g2 skew (ns) | 0.063 | 0.092 | 0.028 |
| g3 insertion delay (ns) | 1.022..1.123 | 1.013..1.174 | 0.810..1.186 |
| g3 skew (ns) | 0.066 | 0.087 | 0.325 |
| g4 insertion delay (ns) | 0.961..1.284 | 0.950..1.373 | 0.816..1.382 |
| g4 skew (ns) | 0.316 | 0.423 | 0.567 |
| g5 insertion delay (ns) | 1.728..1.816 | 1.564..1.746 | 1.317..1.364 |
| g5 skew (ns) | 0.062 | 0.088 | 0.029 |
| power clock (mW) | 0.5989 | 0.4940 | 0.3386 |
| power sequential (mW) | 0.3912 | 0.3358 | 1.1716 |
| power internal (mW) | 0.5551 | 0.4699 | 1.2924 |
| power switching (mW) | 0.4375 | 0.3619 | 0.2278 |
| power leakage (mW) | 0.000086 | 0.000068 | 0.000187 |
| power total (mW) | 0.9926 | 0.8319 | 1.5204 |
| power total vs kit | 0.65 | 0.55 | 1.00 |
| kit DRC errors (merged GDS) | 0 | 0 | 0 |
| kit LVS | match | match | match |

Power activity: clk_a at 250 MHz (2 transitions per 4 ns period) through the root mux (clk_sel = 0); every data, enable and reset input 0.1 transitions per clk_a period; OpenSTA propagates activity through latches and gates; typical corner (1.2 V, 25 C), routed SPEF. OpenSTA's groups: clock = the clock-network cells (buffers, inverters, gates, mux), sequential = the latches.

Insertion delay: min..max over the gated clock's sinks (rise and fall), from clk_a; skew: the largest of report_clock_latency's. g0..g3 are the clock-gate cells, g4 the discrete latch+NAND gate, g5 the mux of g0/g1.

Clock-pin internal power (energy drawn when a latch enable or a gate's CLK toggles without the output switching) is in the Liberty of mestick sg13g2_8t: 8 of 8 cells with a latch-enable or clock pin, mestick sg13g2_7t: 7 of 7 cells with a latch-enable or clock pin, kit sg13g2_stdcell: 16 of 16 cells with a latch-enable or clock pin. Ours (mestick/pinpower.py) is measured while every output holds (latch: the enable toggles with D = Q; clock gate: CLK toggles with E (and TE) low; every other input pin likewise in each state where it cannot switch an output): the energy drawn from VDD over each edge's window less the leakage over it, the arcs' rules; one group per such state, named in a `when`, none without one, so OpenSTA weighs each by the probability of its state and never adds it to an arc's energy. OpenSTA takes that probability with the pins independent: a latch's `D&Q` and `!D&!Q` weigh 0.25 each (duties 0.5), though D equals Q nearly always at this activity, so it counts about half of our latches' enable energy. The kit's clock pins differ: sg13g2_lgcp_1 and sg13g2_slgcp_1 CLK carry one group without a `when` (counted on every clock edge, also on those whose GCLK edge the CLK->GCLK arc already counts), and its latches' GATE a `when` group plus one without a `when` (OpenSTA adds both).

Substitutions:

- sg13g2_7t does not offer ICGPT_1: ICGP_1 instead (TE is tied low in the block, so ICGP_1 (CLK, E) gives the same gated clock; the TIELO stays, kept, its output unloaded).
- kit: DLATP_2 and ICGP_2 map to the kit's _1 cells (sg13g2_dlhq_1, sg13g2_lgcp_1): the kit has no stronger ones.
- kit: DLATN_1 maps to sg13g2_dllrq_1 with RESET_B tied high (the kit has no low-enable latch without reset).
- kit: ICGN_1 (GCLK = CLK | !E) has no kit cell: sg13g2_dlhq_1 (E latched while CLK is high) + sg13g2_nand2b_1 (GCLK = !(!CLK & Q)).
- the timing and power come from two characterizations: ours (our ngspice characterizer on the extracted cells) and the kit's own Liberty; the figures compare libraries as shipped.

This run (`make compare`, shared machine): kit-cell flow 3.2 min wall, 9.5 CPU min; kit DRC + LVS 1.8 min wall, 5.0 CPU min.
