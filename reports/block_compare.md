# clock_bank three ways: 8-track, 7-track and the kit's cells

Written by `make compare` (`python -m mestick.compare`) from the routed blocks of `make block` on each template and of the kit-cell version on the kit's own ihp-sg13g2 ORFS platform (unmodified). Same design (block/clock_bank.v), die 147.84 um square, core box 100.8 um square (core area below: the rows the floorplan fits in it, 2.94, 3.36 or 3.78 um high), SDC and flow settings; OpenSTA on the routed SPEF with each library's typical Liberty.

| quantity | mestick sg13g2_8t | mestick sg13g2_7t | kit sg13g2_stdcell |
|---|---:|---:|---:|
| instances (no filler) | 381 | 391 | 302 |
| cell area (um^2) | 5456 | 4790 | 7704 |
| cell area vs kit | 0.71 | 0.62 | 1.00 |
| core area (um^2) | 10161 | 10076 | 9526 |
| utilization (%) | 53.7 | 47.5 | 80.9 |
| wirelength (um) | 4353 | 4038 | 6267 |
| g0 insertion delay (ns) | 1.116..1.173 | 1.089..1.203 | 0.924..0.996 |
| g0 skew (ns) | 0.031 | 0.064 | 0.029 |
| g1 insertion delay (ns) | 1.073..1.115 | 1.047..1.129 | 0.951..1.025 |
| g1 skew (ns) | 0.034 | 0.064 | 0.029 |
| g2 insertion delay (ns) | 0.984..1.045 | 1.010..1.123 | 0.876..0.933 |
| g2 skew (ns) | 0.034 | 0.060 | 0.028 |
| g3 insertion delay (ns) | 0.966..1.010 | 1.004..1.153 | 0.810..1.186 |
| g3 skew (ns) | 0.037 | 0.071 | 0.325 |
| g4 insertion delay (ns) | 0.991..1.360 | 0.936..1.393 | 0.816..1.382 |
| g4 skew (ns) | 0.352 | 0.454 | 0.567 |
| g5 insertion delay (ns) | 1.597..1.644 | 1.572..1.732 | 1.317..1.364 |
| g5 skew (ns) | 0.028 | 0.065 | 0.029 |
| power clock (mW) | 0.4166 | 0.4425 | 0.3386 |
| power sequential (mW) | 0.5037 | 0.4434 | 1.1716 |
| power internal (mW) | 0.6441 | 0.5767 | 1.2924 |
| power switching (mW) | 0.2785 | 0.3112 | 0.2278 |
| power leakage (mW) | 0.000086 | 0.000075 | 0.000187 |
| power total (mW) | 0.9226 | 0.8880 | 1.5204 |
| power total vs kit | 0.61 | 0.58 | 1.00 |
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

This run (`make compare`, shared machine): kit-cell flow 10.2 min wall, 12.0 CPU min; kit DRC + LVS 4.8 min wall, 3.2 CPU min.

## Where the skew comes from

Measured in the same OpenSTA run as the table above (typical Liberty, routed SPEF). Each gated clock fans out from its gate to five leaf branches, drawn in turn from CKBUF_1, CKBUF_2, CKBUF_4 and two CKINV_1 in series (the kit's buf_1, buf_2, buf_4, inv_1), each driving 8 latch enables. Per branch: the latency (arrival less the clock edge's time) at the leaf driver's input, the driver's delay (both inverters of a pair), the leaf wire's delay and the sinks' latency; skew = the latest sink less the earliest, split exactly into the late and the early branch's difference at the leaf input (the gate's net: the gate itself is common to all branches), in the leaf driver and in the leaf wire. The leaf-driver spread (max - min over the five) is also recomputed from each library's NLDM tables at each branch's measured input slew: at its own load, with the kit's latch-enable capacitance in place of ours, and at the kit's whole load (wire and latches), which separates the cells' own drive spread from the load they drive. Slews are each library's own thresholds (ours 10-90 %, the kit's 20-80 %). report_clock_latency (the skew rows above) adds the gate output's arrival once more as source latency (its network latency of a generated clock already holds it), so its insertion-delay rows exceed the sinks' latency here by that arrival and its skew by that arrival's min/max spread (about 0.001 ns); the run checks both agree to 0.0002 ns.

| gated clock | block | edge | skew (ns) | late / early branch | from leaf input (ns) | from leaf driver (ns) | from leaf wire (ns) | leaf-driver spread (ns) | Liberty: at own load | with the kit's latch-enable cap | at the kit's load | sink pin cap / branch (fF) | leaf wire cap / branch (fF) | gate output slew (ns) |
|---|---|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| g0 | mestick sg13g2_8t | rise | 0.0303 | u_leaf0_0 (CKBUF_1) / u_leaf0_2 (CKBUF_4) | 0.0002 | 0.0300 | 0.0001 | 0.0300 | 0.0298 | 0.0162 | 0.0217 | 29.1 | 4.4 | 0.1679 |
| g0 | mestick sg13g2_7t | rise | 0.0636 | u_leaf0_3_a (2x CKINV_1) / u_leaf0_2 (CKBUF_4) | 0.0000 | 0.0622 | 0.0014 | 0.0622 | 0.0625 | 0.0371 | 0.0377 | 31.8 | 4.3 | 0.2953 |
| g0 | kit sg13g2_stdcell | rise | 0.0276 | u_leaf0_0 (sg13g2_buf_1) / u_leaf0_1 (sg13g2_buf_2) | 0.0006 | 0.0270 | -0.0000 | 0.0270 | 0.0268 | - | - | 20.6 | 5.2 | 0.1146 |
| g1 | mestick sg13g2_8t | rise | 0.0338 | u_leaf1_3 (CKBUF_1) / u_leaf1_1 (CKBUF_4) | -0.0004 | 0.0314 | 0.0028 | 0.0322 | 0.0324 | 0.0192 | 0.0208 | 29.0 | 4.5 | 0.1086 |
| g1 | mestick sg13g2_7t | rise | 0.0638 | u_leaf1_2_a (2x CKINV_1) / u_leaf1_1 (CKBUF_4) | 0.0005 | 0.0640 | -0.0007 | 0.0640 | 0.0633 | 0.0368 | 0.0500 | 31.8 | 4.0 | 0.1665 |
| g1 | kit sg13g2_stdcell | rise | 0.0277 | u_leaf1_3 (sg13g2_buf_1) / u_leaf1_4 (sg13g2_buf_2) | 0.0013 | 0.0246 | 0.0018 | 0.0246 | 0.0250 | - | - | 20.6 | 6.2 | 0.1322 |
| g2 | mestick sg13g2_8t | rise | 0.0332 | u_leaf2_2 (CKBUF_1) / u_leaf2_4 (CKBUF_4) | -0.0003 | 0.0317 | 0.0019 | 0.0317 | 0.0318 | 0.0184 | 0.0316 | 29.1 | 4.2 | 0.1020 |
| g2 | mestick sg13g2_7t | rise | 0.0594 | u_leaf2_1_a (2x CKINV_1) / u_leaf2_4 (CKBUF_4) | -0.0003 | 0.0604 | -0.0006 | 0.0604 | 0.0596 | 0.0332 | 0.0556 | 31.9 | 4.0 | 0.2747 |
| g2 | kit sg13g2_stdcell | rise | 0.0266 | u_leaf2_1_a (2x sg13g2_inv_1) / u_leaf2_3 (sg13g2_buf_2) | 0.0002 | 0.0243 | 0.0021 | 0.0245 | 0.0248 | - | - | 20.6 | 7.1 | 0.1247 |
| g3 | mestick sg13g2_8t | rise | 0.0365 | u_leaf3_0_a (2x CKINV_1) / u_leaf3_3 (CKBUF_4) | 0.0005 | 0.0330 | 0.0029 | 0.0330 | 0.0340 | 0.0184 | 0.0253 | 29.1 | 4.9 | 0.1337 |
| g3 | mestick sg13g2_7t | rise | 0.0703 | u_leaf3_4_a (2x CKINV_1) / u_leaf3_3 (CKBUF_4) | 0.0009 | 0.0681 | 0.0013 | 0.0681 | 0.0684 | 0.0419 | 0.0474 | 31.8 | 4.3 | 0.2265 |
| g3 | kit sg13g2_stdcell | rise | 0.1778 | u_leaf3_1 (sg13g2_buf_1) / u_leaf3_3 (sg13g2_buf_4) | 0.1469 | 0.0299 | 0.0010 | 0.0300 | 0.0297 | - | - | 20.6 | 6.5 | 0.1038 |
| g4 | mestick sg13g2_8t | fall | 0.1918 | u_leaf4_3_a (2x CKINV_1) / u_leaf4_2 (CKBUF_4) | 0.1601 | 0.0303 | 0.0014 | 0.0299 | 0.0300 | 0.0123 | 0.0146 | 28.9 | 4.2 | 0.0770 |
| g4 | mestick sg13g2_7t | rise | 0.2647 | u_leaf4_3_a (2x CKINV_1) / u_leaf4_2 (CKBUF_4) | 0.1892 | 0.0739 | 0.0016 | 0.0739 | 0.0744 | 0.0479 | 0.0556 | 31.8 | 4.0 | 0.0887 |
| g4 | kit sg13g2_stdcell | rise | 0.3002 | u_leaf4_0 (sg13g2_buf_1) / u_leaf4_2 (sg13g2_buf_4) | 0.2665 | 0.0323 | 0.0014 | 0.0322 | 0.0327 | - | - | 20.6 | 6.5 | 0.0499 |
| g5 | mestick sg13g2_8t | rise | 0.0275 | u_leaf5_3 (CKBUF_1) / u_leaf5_1 (CKBUF_4) | -0.0005 | 0.0269 | 0.0010 | 0.0267 | 0.0271 | 0.0137 | 0.0156 | 29.1 | 4.2 | 0.2160 |
| g5 | mestick sg13g2_7t | rise | 0.0650 | u_leaf5_2_a (2x CKINV_1) / u_leaf5_1 (CKBUF_4) | 0.0004 | 0.0645 | 0.0002 | 0.0641 | 0.0639 | 0.0385 | 0.0428 | 31.9 | 4.6 | 0.2466 |
| g5 | kit sg13g2_stdcell | fall | 0.0267 | u_leaf5_3 (sg13g2_buf_1) / u_leaf5_1 (sg13g2_buf_4) | 0.0019 | 0.0241 | 0.0007 | 0.0201 | 0.0206 | - | - | 14.6 | 6.5 | 0.0954 |

g0's branches in each block (rise / fall edge; the other clocks' in `build/<t>/block/skew_breakdown.md`, `build/kit/block/skew_breakdown.md`):

| block | gated clock | leaf branch | leaf driver | sinks | sink pin cap rise / fall (fF) | leaf wire cap (fF) | at leaf input rise / fall (ns) | leaf driver delay rise / fall (ns) | leaf wire delay rise / fall (ns) | sinks, rise edge (ns) | sinks, fall edge (ns) |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| mestick sg13g2_8t | g0 | u_leaf0_0 | CKBUF_1 | 8 | 29.0 / 28.9 | 4.3 | 0.4835 / 0.4942 | 0.1793 / 0.1844 | 0.0016 / 0.0016 | 0.6627..0.6644 | 0.6786..0.6802 |
| mestick sg13g2_8t | g0 | u_leaf0_1 | CKBUF_2 | 8 | 29.2 / 29.1 | 4.3 | 0.4828 / 0.4934 | 0.1543 / 0.1630 | 0.0013 / 0.0013 | 0.6369..0.6383 | 0.6564..0.6577 |
| mestick sg13g2_8t | g0 | u_leaf0_2 | CKBUF_4 | 8 | 29.0 / 28.9 | 4.6 | 0.4835 / 0.4942 | 0.1493 / 0.1609 | 0.0028 / 0.0027 | 0.6341..0.6356 | 0.6565..0.6578 |
| mestick sg13g2_8t | g0 | u_leaf0_3_a | 2x CKINV_1 | 8 | 29.0 / 28.9 | 4.5 | 0.4835 / 0.4942 | 0.1743 / 0.1754 | 0.0033 / 0.0033 | 0.6591..0.6611 | 0.6710..0.6728 |
| mestick sg13g2_8t | g0 | u_leaf0_4 | CKBUF_1 | 8 | 29.2 / 29.1 | 4.2 | 0.4822 / 0.4928 | 0.1790 / 0.1841 | 0.0022 / 0.0022 | 0.6618..0.6634 | 0.6776..0.6791 |
| mestick sg13g2_7t | g0 | u_leaf0_0 | CKBUF_1 | 8 | 31.7 / 31.7 | 4.7 | 0.4923 / 0.4744 | 0.1942 / 0.1858 | 0.0009 / 0.0009 | 0.6865..0.6874 | 0.6605..0.6611 |
| mestick sg13g2_7t | g0 | u_leaf0_1 | CKBUF_2 | 8 | 31.9 / 31.9 | 3.8 | 0.4900 / 0.4722 | 0.1835 / 0.1611 | 0.0013 / 0.0013 | 0.6734..0.6748 | 0.6333..0.6346 |
| mestick sg13g2_7t | g0 | u_leaf0_2 | CKBUF_4 | 8 | 32.0 / 32.0 | 3.7 | 0.4937 / 0.4758 | 0.1555 / 0.1401 | 0.0021 / 0.0021 | 0.6497..0.6513 | 0.6167..0.6181 |
| mestick sg13g2_7t | g0 | u_leaf0_3_a | 2x CKINV_1 | 8 | 31.7 / 31.7 | 4.7 | 0.4934 / 0.4756 | 0.2177 / 0.1758 | 0.0023 / 0.0023 | 0.7115..0.7134 | 0.6520..0.6537 |
| mestick sg13g2_7t | g0 | u_leaf0_4 | CKBUF_1 | 8 | 31.9 / 31.9 | 4.7 | 0.4935 / 0.4757 | 0.1943 / 0.1856 | 0.0021 / 0.0021 | 0.6883..0.6898 | 0.6621..0.6634 |
| kit sg13g2_stdcell | g0 | u_leaf0_0 | sg13g2_buf_1 | 8 | 20.6 / 14.6 | 6.6 | 0.4155 / 0.4105 | 0.1643 / 0.1314 | 0.0011 / 0.0009 | 0.5794..0.5810 | 0.5404..0.5428 |
| kit sg13g2_stdcell | g0 | u_leaf0_1 | sg13g2_buf_2 | 8 | 20.6 / 14.6 | 5.3 | 0.4163 / 0.4112 | 0.1373 / 0.1176 | 0.0015 / 0.0011 | 0.5534..0.5550 | 0.5275..0.5300 |
| kit sg13g2_stdcell | g0 | u_leaf0_2 | sg13g2_buf_4 | 8 | 20.6 / 14.7 | 4.6 | 0.4163 / 0.4113 | 0.1394 / 0.1073 | 0.0008 / 0.0006 | 0.5550..0.5565 | 0.5167..0.5191 |
| kit sg13g2_stdcell | g0 | u_leaf0_3_a | 2x sg13g2_inv_1 | 8 | 20.6 / 14.6 | 5.1 | 0.4163 / 0.4112 | 0.1480 / 0.1162 | 0.0014 / 0.0010 | 0.5636..0.5656 | 0.5256..0.5285 |
| kit sg13g2_stdcell | g0 | u_leaf0_4 | sg13g2_buf_1 | 8 | 20.6 / 14.6 | 4.1 | 0.4163 / 0.4113 | 0.1571 / 0.1250 | 0.0014 / 0.0010 | 0.5733..0.5748 | 0.5349..0.5373 |

- mestick sg13g2_8t against kit sg13g2_stdcell, means over g0, g1, g2, g5 (each at its larger-skew edge): skew 0.0312 ns against 0.0271 ns, +0.0040 ns; of that, +0.0050 ns in the leaf drivers' delay, -0.0012 ns in the leaf inputs (the gate's net), +0.0003 ns in the leaf wires (the three add up to the difference). Most of it is in the leaf drivers' delay. Latest branch CKBUF_1 (4 of 4), earliest CKBUF_4 (4 of 4); the kit's latest sg13g2_buf_1 (3 of 4), earliest sg13g2_buf_2 (3 of 4). Latch-enable capacitance per branch (8 sinks, Liberty, rising) 29.1 fF against the kit's 20.6 fF; leaf wire 4.3 fF against 6.2 fF.
  The leaf drivers' delay spread from the Liberty tables at each branch's measured input slew: ours 0.0303 ns at our loads, 0.0169 ns with the kit's latch-enable capacitance on our wires, 0.0224 ns at the kit's whole load (its wire and latches); the kit's cells 0.0243 ns at their loads and 0.0365 ns at ours. So of our +0.0060 ns more spread, +0.0134 ns is our latches' enable capacitance, -0.0056 ns our leaf wires' capacitance and -0.0019 ns the leaf cells themselves at equal load (the kit's load; at ours the cells make -0.0062 ns). The gate (ICG) is common to all five branches: it adds -0.0012 ns through its net and acts only through its output slew, and with the kit gate's slew (x1.33, 20-80 to 10-90 % of a ramp) at our leaf inputs our spread would be 0.0303 ns (not less).
  Verdict: the difference is in the cells (+0.0115 of +0.0040 ns from the leaf cells' delay spread at equal load and the latch-enable capacitance they drive).
- mestick sg13g2_7t against kit sg13g2_stdcell, means over g0, g1, g2, g5 (each at its larger-skew edge): skew 0.0630 ns against 0.0271 ns, +0.0358 ns; of that, +0.0377 ns in the leaf drivers' delay, -0.0008 ns in the leaf inputs (the gate's net), -0.0011 ns in the leaf wires (the three add up to the difference). Most of it is in the leaf drivers' delay. Latest branch 2x CKINV_1 (4 of 4), earliest CKBUF_4 (4 of 4); the kit's latest sg13g2_buf_1 (3 of 4), earliest sg13g2_buf_2 (3 of 4). Latch-enable capacitance per branch (8 sinks, Liberty, rising) 31.9 fF against the kit's 20.6 fF; leaf wire 4.2 fF against 6.2 fF.
  The leaf drivers' delay spread from the Liberty tables at each branch's measured input slew: ours 0.0623 ns at our loads, 0.0364 ns with the kit's latch-enable capacitance on our wires, 0.0465 ns at the kit's whole load (its wire and latches); the kit's cells 0.0243 ns at their loads and 0.0418 ns at ours. So of our +0.0380 ns more spread, +0.0259 ns is our latches' enable capacitance, -0.0101 ns our leaf wires' capacitance and +0.0222 ns the leaf cells themselves at equal load (the kit's load; at ours the cells make +0.0205 ns). The gate (ICG) is common to all five branches: it adds -0.0008 ns through its net and acts only through its output slew, and with the kit gate's slew (x1.33, 20-80 to 10-90 % of a ramp) at our leaf inputs our spread would be 0.0719 ns (not less).
  Verdict: the difference is in the cells (+0.0482 of +0.0358 ns from the leaf cells' delay spread at equal load and the latch-enable capacitance they drive).
