# Latch G->Q rise/fall imbalance: why, and the fix (made 2026-12-16)

A record of that change, with the figures of its day. Since 2026-12-17 (the clock-power issue) DLATN_1
makes its two phases locally too (its GN pin drove the pass PMOS, the keeper and an inverter: the
largest latch-enable load of the library), and the 8-track latches are sized within the kit's
clock-pin budget: today's figures are in sizing/<t>/SUMMARY.md and reports/clock_quality.md.

Issue 6 follow-up. reports/clock_quality.md showed DLATP_1 and DLATRN_1 with a
G->Q rise/fall mismatch of about 20 % where the kit's dlhq_1 has 2 %.

## The fix and its measured figures

mestick/cells/latches.py now makes both clock phases locally, as the kit's
latches do: gn = ~G, gb = ~gn; the pass gate is on (gb, gn), the keeper on
(gn, gb) (DLATP_1, DLATP_2, DLATRN_1; DLATN_1 unchanged, it was balanced).
Two transistors more per latch: DLATP_1 4.32 -> 5.28 um, DLATP_2 4.80 -> 5.28 um,
DLATRN_1 6.24 -> 7.20 um on 8 tracks (7 tracks: 4.32 / 4.80 / 5.76 -> 5.28 / 5.28 / 6.24).
DLATRN_1 changes two series orders, same function: its NOR pull-up has m at the
rail and r at Q, and its keeper has its clock devices at the rails on 8 tracks
(at m on 7 tracks): the only orders the stick router completes with the extra
inverter (latches.DLATRN_KEEPER_AT_RAILS).

Sizing now balances latches on the clock arc (mestick/sizing.py rule L, LATCH_DATA):
the bench opens the enable onto a D set while shut, delays from the opening edge.
Post-extraction (kpex 2.5D CC), input ramp 96.6 ps 20-80, load 23.4 / 39.0 fF,
sizing/sg13g2_8t/*.csv; chosen rows unchanged (Q=1n1p, 2n2p, 1n1p, 1n2p):

| cell | chosen | G->Q imb tt | ss | other rows (worst corner) | kit cell, Liberty tt / ss |
|---|---|---|---|---|---|
| DLATP_1 | Q=1n1p | 1.4 % | 1.9 % | 1n2p 23.0 % | dlhq_1 0.2 % / 1.9 % |
| DLATP_2 | Q=2n2p | 5.3 % | 5.1 % | 2n1p 21.4 %, 2n3p 17.5 % | dlhq_1 2.8 % / 0.6 % |
| DLATN_1 | Q=1n1p | 2.2 % | 1.5 % | 1n2p 28.1 % | dllrq_1 22.5 % / 22.5 % |
| DLATRN_1 | Q=1n2p | 8.6 % | 9.0 % | 1n1p 25.7 %, 1n3p no layout | dlhrq_1 3.3 % / 1.9 % |

Pre-layout clockquality bench (typ, ramp 96.6 ps 10-90, 23.4 fF):
DLATP_1 178.0 / 183.9 ps (3.2 %), DLATP_2 162.9 / 174.2 (6.7 %), DLATN_1 143.1 / 144.4 (0.9 %),
DLATRN_1 206.2 / 220.8 (6.9 %); kit dlhq_1 233.2 / 228.5 (2.0 %), dlhrq_1 254.7 / 241.3 (5.4 %).
The same bench on the extracted netlists (reports/clock_quality.md, `make clockquality`; before the fix
22.7 / 25.4 / 2.2 / 25.9 %): DLATP_1 197.8 / 201.0 ps (1.6 %), DLATP_2 189.4 / 200.4 (5.7 %),
DLATN_1 157.9 / 154.5 (2.2 %), DLATRN_1 237.0 / 259.4 (9.0 %). Still faster than the kit's latches.

Sign-off of the change: 8t and 7t make drc (cells, array, damage), lvs, xor clean;
functional pass (tt, ss) on both, pre-layout and on the extracted netlists (7t: make postlayout; 8t: the four latches);
the sizing tables pass `sizing --check --no-rerun`.

## Before the fix (history)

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
