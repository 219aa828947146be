# Sizing enumeration: where the time goes, and the 7-track tables

## 2026-12-17: the width search (rule R4)

The 8-track no longer enumerates a list of finger widths: each of its 215 finger-count combinations is
one table row, at the widths a search of at most 8 points found for it (mestick/sizing.py, rule R4;
every point in sizing/sg13g2_8t/trace/). `make sizing JOBS=8` on a fresh clone of the final tables'
commit: **22.8 min wall** (kit peers 0.4 min, the search 22.4 min), 1078 points of which 25 lay out no
cell, 174 CPU-minutes (user + system), 10.0 s per point per job. Every field of every table and trace
came out equal to the committed ones (29566 fields; the `seconds` columns aside). Before, the
enumeration of the width list took 31.7 min for 1608 rows (a rerun that reused 984 finished rows).
`bench/bench_width_search.py` prints rows, points and minutes per cell from the traces.


## 2026-12-17: the finger-width list (before the width search)

With the 8-track template's narrower finger widths (N 0.74 / 0.55, P 1.40 / 1.12 / 0.84; sizing rules
R1c, R2s, R4) the 8-track enumeration grew from 213 to 1608 combinations. Measured on this machine
(8 cores shared with other runs of the session): a first pass of 984 combinations (the output stage's
P narrower only at two fingers or fewer) took 55.4 min wall on 5 jobs (16.9 s per combination per
job, the latch and clock-gate layouts the slowest); the final rule added 624 combinations, and the
second `make sizing JOBS=7`, reusing every finished combination, took 31.7 min. 217 CPU-minutes over
the 1412 combinations that lay out (9.2 s each on one job: layout, kpex, two corners); a combination
without layout costs the whole layout search (160 candidates), 20-60 s for a clock gate, and since
2026-12-17 is kept in its run folder too, so a rerun does not search it again. CI still reruns only
the chosen row and one neighbour per cell (`make sizing-check`), plus the kit peers (13 extractions).

The 7-track tables were rerun on the same bench (205 combinations, 2 jobs beside the 8-track run):
every chosen row the same.

## Before the widths (2026-12-16)

Measured 2026-12-16 on the shared 8-core machine (cores 5-7, JOBS=3; load average 12-40 from the
other sessions), `bench/bench_sizing.py --jobs 3 --sample 2` (2 combinations of each of the 19 cells,
extrapolated to the 213 combinations of the 8t enumeration). The bench now prints CPU seconds per
phase (the process and its finished children: kpex, KLayout's LVS, ngspice) beside wall seconds.

## Where the time went

One combination = netlist + layout (Euler search, stick route, klayout.db), kpex 2.5D extraction
(its own Python, then the kit's LVS in KLayout, then the 2.5D engine) and two ngspice benches (tt, ss).

Uncontended, one ngspice bench needs 0.4-1.0 CPU-s (1032 timepoints; netlist loading 0.2-0.6 s).
On the loaded machine the same deck took 5-15 CPU-s, with the same iterations and timepoints, and
~5600 voluntary context switches instead of 1-2: ngspice loads devices on `num_threads` OpenMP
threads, 2 unless set (whatever OMP_NUM_THREADS says), and when the second thread is descheduled the
first waits at each iteration's barrier. The old figure "58.7 s per combination" was mostly that.

Change (commit d83a62e): `sizing.simulate` writes the kit's `.spiceinit` into each bench folder and
appends `set num_threads=1`. Nothing else changed: same deck, same extractor and settings, same
timestep. Checks that the figures stay the same:
- 72 bench decks (36 combinations x 2 corners) run again with one thread: all eleven `.meas`
  values equal to every printed digit (7 significant digits);
- A/B of the whole bench (fresh layout and extraction each time): the 72 benches of the old run and
  the new run give identical `.meas` values;
- 7t `make sizing-check`: the rerun chosen rows (one thread) repeat the table rows (partly made with
  two threads) to the 4 printed digits of imbalance.

## Bench, before and after (same machine, same hour, load ~12-13)

| | job-min (wall, summed) | 3 jobs | CPU-min | CPU-s / combination | sim CPU-s / combination | on 8 free cores |
|---|---|---|---|---|---|---|
| before (ngspice default threads) | 79.5 | 26.5 min | 71.8 | 20.2 | 2.7-23.6 | 9.0 min |
| after (`set num_threads=1`) | 44.8 | 14.9 min | 44.1 | 12.4 | 0.4-1.6 | 5.5 min |

The first "before" run (14:12, load ~40): 173.5 job-minutes, ~57.8 min on 3 jobs. After the change
the CPU goes to extraction (7-16 CPU-s, most of it the kit's LVS deck that kpex runs: ~4 s KLayout
start and deck load + ~6 s run for a small cell) and, for clock gates and latches, to the layout
search (2-16 CPU-s; a combination without layout costs the whole 160-candidate search).
Extrapolated whole enumeration: 44 CPU-min, about 5.5 min on 8 free cores (the target then was 15).

## Whole enumerations measured

- 7t (`make sizing TEMPLATE=templates/sg13g2_7t.toml JOBS=3`): 205 combinations of 18 cells. First
  26 in 9 min with the old ngspice setting, then (restarted with the change, 19 finished rows reused)
  the rest in 16.1 min wall, 47.4 CPU-min. `seconds` in the 7t tables: the first rows' figures are
  wall seconds under the old setting.
- 8t (`make sizing JOBS=3`, after the change): 213 combinations in 18.9 min wall, 54.1 CPU-min
  (15.2 CPU-s per combination: about 6.8 min on 8 free cores). Every chosen row is the one committed
  before; the figures moved because the committed tables predate the current layout generator (e.g.
  CKMUX2_1 Z=1n1p area 17.74 -> 14.52 um2, tt tplh 183.39 -> 177.67 ps), and the old ngspice setting
  gives the very same new values on today's layouts (A/B above). `make sizing-check` (8t) on the new
  tables: passes, 2.7 min wall, 7.5 CPU-min.
- 7t `make sizing-check`: passes (ICGP_2, ICGN_1 reported without table), 2.2 min wall, 5.9 CPU-min.

- 8t on 8 cores (2026-12-16 17:23, `make sizing JOBS=8` on a clean clone, the machine otherwise
  running a 4-job sign-off subset for part of the time): 213 combinations in **5.5 min wall**
  (6.2 min with the venvs' check), 32.0 CPU-min, 12.3 s per combination per job. The target then
  is 15 min on 8 cores. Every measured column of all 19 tables (delays, slews, imbalance, input
  capacitance, leakage, drive currents, area) came out equal to the committed tables, digit for
  digit; only the `seconds` columns differ, and every chosen row is the same.

## The 7-track tables (sizing/sg13g2_7t/)

ICGPT_1 is not offered on 7t (skipped, reason printed and in SUMMARY.md). ICGP_2 (12 combinations)
and ICGN_1 (8) have no table: the layout generator lays out none of their combinations on 3 PMOS
tracks, so none can be chosen; those two cells keep their cell file's sizing. The 7t PMOS finger is
0.98 um (1.40 on 8t), so rule R2's "one PMOS finger carries about one NMOS finger's current" does
not hold there: CKINV_1 lies between 1n1p (0.198) and 1n2p (0.204), DLATRN_1 keeps 0.42 (its other two
rows do not lay out). The rules are unchanged here; a 7t-specific P range is not yet a rule of the sizing.
