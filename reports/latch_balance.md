# Latch G->Q rise/fall imbalance: why, and what would fix it

Issue 6 follow-up. reports/clock_quality.md shows DLATP_1 and DLATRN_1 with a
G->Q rise/fall mismatch of about 20 % where the kit's dlhq_1 has 2 %.

## Figures (typical corner, input slew 96.6 ps, load 23.4 fF, delays 50-50 %, ps rise / fall)

From the extracted netlists (our characterization, before the layouts of main were merged on 2026-12-16; the refreshed extracted G->Q figures are in reports/clock_quality.md: DLATP_1 22.7 %, DLATP_2 25.4 %, DLATN_1 2.2 %, DLATRN_1 25.9 %; the cause is the same):

| cell | D->Q (sizing arc) | imb | G->Q (clock arc) | imb |
|---|---|---|---|---|
| DLATP_1 | 163.5 / 174.6 | 6.6 % | 141.5 / 177.2 | 22.4 % |
| DLATP_2 | 152.5 / 166.6 | 8.9 % | 133.7 / 166.4 | 21.7 % |
| DLATN_1 | 165.9 / 173.1 | 4.3 % | GN->Q 159.2 / 156.7 | 1.6 % |
| DLATRN_1 | 179.2 / 200.7 | 11.3 % | 154.7 / 197.7 | 24.4 % |

## Why

1. **The sizing balanced the other arc.** mestick/sizing.py (ARCS) sizes the
   latches on D->Q with the latch open (G = 1). On that arc the transmission
   gate is fully on and only the output stage matters, so the chosen rows
   (sizing/DLAT*.csv) are balanced there (6.6 %, 4.3 %, 11.3 %).
2. **G->Q sees a skewed clock pair.** mestick/cells/latches.py makes one phase
   with one inverter (gn = ~G) and drives the pass gate's NMOS and the keeper's
   PMOS straight from G, its PMOS and the keeper's NMOS from gn, one inverter
   later. When G rises, a falling storage node m (Q rising) is pulled through
   the NMOS that opens at once, and the keeper half that held m high is switched
   off by G at once. A rising m (Q falling) must pass a 1 through that NMOS
   (weak above VDD - Vtn) and fights the keeper's NMOS, which stays on until gn
   falls; only then does the PMOS of the pass gate take over. Q fall is late by
   about one inverter delay: 35.7 ps on DLATP_1.
   DLATN_1 uses the mirrored pair (g = ~GN) and comes out balanced on GN->Q.
3. **Output sizing cannot remove it.** The skew is in the clock path, not in the
   output stage. DLATP_1 has two rows (Q=1n1p, Q=1n2p): the second makes Q rise
   faster still, the wrong way. DLATRN_1's rows (NOR pull-up 1p, 2p, 3p) trade
   rise against fall on both arcs together.

## Experiment (pre-layout, the clockquality bench, `python -m mestick clockquality --netlists`)

| netlist | G->Q r / f ps | rise/fall % |
|---|---|---|
| DLATP_1 as built | 130.3 / 161.0 | 21.1 |
| DLATP_1, gn inverter 2 fingers | 130.3 / 156.2 | 18.1 |
| DLATP_1, kit-like two phases (gb = ~gn drives the pass NMOS and keeper PMOS) | 178.0 / 183.9 | 3.2 |
| DLATRN_1 as built (Q=1n2p) | 142.8 / 180.2 | 23.1 |
| DLATRN_1, two phases, NOR pull-up 2p | 188.6 / 205.7 | 8.7 |
| DLATRN_1, two phases, NOR pull-up 1p | 244.4 / 186.2 | 27.1 |
| DLATRN_1, two phases, NOR pull-up 3p | 175.0 / 224.6 | 24.8 |
| kit sg13g2_dlhq_1 / dlhrq_1 | 233.2 / 228.5, 254.7 / 241.3 | 2.0, 5.4 |

The kit-like two-phase clock removes most of the mismatch (DLATP_1 21 % -> 3 %)
at the cost of about 35 ps of G->Q delay (still faster than the kit's latch)
and two transistors (one more gate column).

## What was not changed, and what a fix needs

The cell netlists were not changed: the fix is a topology change (a second
clock inverter), not a re-sizing within sizing.py's rules, so it needs the
latch families in mestick/cells/latches.py changed, the sizing rerun for
DLATP_1, DLATP_2, DLATRN_1 (and DLATN_1 for symmetry) with the clock arc added
to sizing.ARCS, new layouts kept DRC/LVS clean, and `make views`. Another
helper is changing the latches' stick routing today; doing both at once would
collide. Recommended next step: add G->Q (GN->Q) as the balance arc of the
latch families in sizing.ARCS, give tg_latch a two-phase clock, rerun
`make sizing` for the four latches, then `make drc lvs views`.
