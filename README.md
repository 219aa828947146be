# mestick

Clock cells for IHP SG13G2 on a denser row template (8 Metal1 tracks, 3.36 um,
site 0.48 um) than the kit's 3.78 um rows. Cells are Hdl21 modules on ihp-hdl21's
`sg13_lv_nmos`/`sg13_lv_pmos`; a generalized-Euler-path search places them, a
stick router and klayout.db draw them, and our own ngspice runs characterize them.

## The two commands

On a fresh machine (the `chip` image):

```
make          # installs what is missing (the Python 3.11 venv .venv with Hdl21) and builds the library into build/
make test     # builds, then runs every check and prints a table of stages with minutes
```

`.ci/run` calls exactly `make test`. Its stage table gives wall and CPU minutes per stage; a stage
`target@sg13g2_7t` is the same target on the 7-track template. Each stage header says the minutes
since the start, and a SIGTERM (a CI time limit) prints the table so far before the run ends.
After it comes the damage table: each damaged copy that `mestick/damage.py` asks of the stages (spacing cut, inner node
cut, ICGP_1 feedback contact, TAP ties, swapped pins on DLATP_1 and CKMUX2_1, a stick order onto a
blocked pin, a moved LEF pin, a halved Liberty delay, CKMUX2_1 in place of the clock switch, a
damaged CLKSWITCH model, an ICGP_1 whose latch stays open while GCLK is on) with the check that caught it, per height. Every damage check writes its
verdict to a ledger (`mestick/damage.py`, `build/damage.jsonl`); a case not caught, or not run, fails
`make test`.

CI time: `reports/ci_time.md` (`python -m mestick.citime`) sets the stage tables of two `make test` runs
side by side, one before the CI-time work and one after it, on the same machine one after the other
(`CI=true JOBS=2 taskset -c 6,7 bash .ci/run` on clean clones with an empty HOME; the machine in
`reports/ci_time/machine.txt`); `bench/bench_ci.py` runs the heaviest stages and prints their CPU
minutes.
Measured 2026-12-17 on an 8-core Xeon VM (nproc 8), cores 6,7: before (commit 28c45a5) 44.2 min
wall / 77.6 CPU-min, after 39.8 min / 65.9 CPU-min (0.85x), every stage ok and 23 of 23 damage cases
caught in both; the host ran 14 % slower during the after run (the stages no change touched: 40.3 ->
46.0 CPU-min), so at equal speed about 57.7 CPU-min (0.74x). The stages changed (8-track, 7-track):
drc 6.0 -> 0.9 and 4.5 -> 1.1, postlayout 3.1 -> 0.65 and 2.6 -> 0.67, block 4.8 -> 2.9 and 6.1 -> 3.3.
The characterizer is the one stage that keeps its decks: the whole 8-track library at three corners
(78 cell-corners from the extracted netlists, JOBS=2 on 2 of 8 cores, 2026-12-17, the machine shared with
two other jobs) took 104.2 CPU-min, 1.34 CPU-min per cell-corner (per corner: ICGPT_1 6.7-7.1, DLATRN_1 5.4-5.8, the
other latches and clock gates 2.6-3.6, CKMUX2 1.0-1.2, inverters, buffers and CKNAND2_1 0.03-0.42), and regenerated `lib/mestick_sg13g2_8t_*.lib` byte for byte; it is the same before and after.
Its bisection lanes share ngspice's time steps, so a deck regrouped moves constraint entries:
`bench/bench_deck_grouping.py` (DLATRN_1 and ICGPT_1, typical) gives 12.8 CPU-min and 0 numbers off
the committed Liberty with the library's 64 lanes per deck, 9.0 CPU-min and 63 setup/hold/recovery/
removal entries one bisection step (7.8 ps) off with 8 lanes. The CI subset of it (liberty-ci, both
heights) is therefore most of what CI still spends; `reports/unmet.md` carries the CPU target.
What it took to fit, none of it a
skipped check:
- every ngspice runs one thread (`mestick.spice_run_dir`: the kit's `.spiceinit` plus
  `set num_threads=1`). ngspice otherwise loads devices on two OpenMP threads whatever
  OMP_NUM_THREADS says, and their spin-waits collapse when JOBS simulations share JOBS cores: a
  latch bench took 1.0 s alone and 216 s as one of eight on two cores (`bench/bench_ngspice_threads.py`).
  Waves are bit for bit the same.
- every kit DRC deck runs one KLayout thread (`--density_thr=1`): KLayout 0.30.8 with 8 threads per
  deck died with signal 11 on 2-3 of the 17 array blocks of a CI run. A deck still running after 30 min,
  or one that leaves no complete report (run_drc.py's merged `*_full.lyrdb`), is rerun (at most twice),
  said on the console, then it is an error.
- `make drc` is ONE kit DRC run per height (`signoff drc-suite`): every framed cell, the abutment
  array's blocks and the two damaged copies (each a cell of its own name) beside their undamaged
  controls stand 30 um apart in one GDS (past LU.a/LU.b, the deck's longest reach on our layers), and
  each marker goes to every frame or block that holds the cell it is reported in. The deck's fixed
  start (10-13 CPU-s) was paid 20 times a height; now once: drc 4.84 -> 1.15 CPU-min (8-track),
  4.80 -> 0.93 (7-track) on 2 cores, every verdict and damage line the same. Two runs, one per core,
  would cost more CPU (78 s against 53 s). LVS stays a run per cell: run_lvs.py extracts flat, so one
  top holding every frame has one circuit and no per-cell verdict, and in its deep mode a frame under
  a top loses its pins and the strict port check (flag_missing_ports) sees the top only.
- the characterizer starts the longest cells first; `make pytest` runs on JOBS workers (pytest-xdist)
  and leaves `tests/test_characterize.py` to liberty-ci, which runs it on each height's lib/;
  sizing-check simulates the extract stage's netlist of the chosen row when the rerun's layout is the
  library cell's geometry (KLayout LayoutDiff; the neighbour is still laid out and extracted);
  block-damage stops at the check `mestick/damage.py` names for it (LEF-vs-layout): `make block-damage-routed`
  also routes the damaged block and shows the router or LVS catch it (3-5 min a height, not in CI).
- the block's and the macro's kit DRC (`mestick.block.drc`) is run_drc.py's one-process path
  (`--mp=1`): the main deck with all 37 tables in one KLayout run, then the extra rules; the same 862
  rules as its per-table runs (`--mp=N`, 38 KLayout start-ups), and a KLayout that dies is an error
  (with `--mp=N` it is only logged and the exit is 0; `tests/test_block.py` kills one). In their ORFS
  flows detailed_route takes global_route's pin access (`-no_pin_access`, ORFS's other arguments kept),
  CTS, which builds nothing there, characterizes one buffer, and ABC_CLOCK_PERIOD_IN_PS is the kit's
  command evaluated once: the routed blocks (both heights) and the macro came out the same DEF for DEF,
  GDS, SPEF and clock report; `block block-damage clkswitch` on both heights went from 17.7 to
  11.3 CPU-min on 2 cores (JOBS=2, 2026-12-17, shared machine; the glitch bench's 3.7 and the macro's
  kpex 1.0 unchanged, every clock figure, view and glitch deck as before).

## Layout of the repository

| path | what |
|---|---|
| `templates/sg13g2_8t.toml` | the 8-track row template (first release), each value with the kit rule it comes from |
| `templates/sg13g2_7t.toml` | the 7-track row template (2.94 um): the same sources build it (`make <target> TEMPLATE=templates/sg13g2_7t.toml`); cells it does not offer are listed in its `[library]` table with the reason, and `make sticks` checks they still do not place |
| `mestick/template.py` | reads and validates a template |
| `mestick/netlist.py` | cell-building helpers (Hdl21), flat `Circuit`, SPICE and CDL export |
| `mestick/cells/*.py` | the cells, one file per family (the clock gates, `clockgates.py`: on 8 tracks the enable latch is a C2MOS latch clocked from ckb and ckbb = ~ckb, so CLK drives the ckb inverter and the output gate's clock input alone, and ICGN's output is a NAND of ckb and q; on 7 tracks the pass-gate latch clocked from CLK and ckb, which the 3 PMOS tracks route) |
| `mestick/verilog.py` | Verilog models of the cells (`specify`: path delays, `$setup`/`$hold` on latches and clock gates) |
| `mestick/functional.py` | pre-layout functional check: one bench, ngspice vs Icarus, tt and ss (its damage cases: tests/damage/) |
| `mestick/extract.py` | parasitic extraction: klayout-pex 2.5D in its own Python 3.12 venv (`make kpex-venv`), tapless cells framed between TAPs, LVS-matched only (`make extract`, once per layout: a stamp `build/.extract-<t>.stamp` after the layout's, so `make postlayout`, `sizing-check`, `liberty-ci` and the clock-quality bench read one extraction) |
| `mestick/sizing.py`, `sizing/` | finger sizing: every stated finger-count combination (rules R1-R3, with R2s and R3s: a series stack may take half a unit), and on the 8-track, for each, a search of its finger widths on the template's 5 nm width grid between `width_min` (0.30) and the band (rule R4: at most 8 evaluations per combination: the clock-pin stage scaled to the clock-pin budget, then the N:P split of the output stage and of its driver, for the least worst-corner imbalance; every point in `sizing/<template>/trace/<CELL>.csv`); every point laid out, extracted and simulated at tt and ss (delay, slew, imbalance, clock-pin capacitance, energy per clock cycle from VDD and the inputs, leakage, drive currents, area); one committed table per cell (`sizing/<template>/<CELL>.csv`, one row per finger combination at its searched widths, with its `in_spec` flag and reason, chosen row marked `*`; `check_trace` refuses a row that is not its combination's best traced point), `sizing/<template>/SUMMARY.md`. The specification: the drive promise, and clock-pin capacitance and slower-edge delay at most the kit peer's at both corners; the chosen row is the most balanced in-specification row (then area, then energy), or, when none is, the nearest (listed in `reports/unmet.md`). `make sizing` (budgets, then the whole enumeration), `make sizing-check` (CI: budgets measured again, chosen row + one neighbour rerun, the library cell must be the chosen row; `make postlayout` checks its extracted netlist); a template's not-offered cells are skipped with the reason; ngspice runs on one thread (`set num_threads=1`: same figures, a third less CPU); timing `bench/bench_sizing.py` (wall and CPU per phase) and `bench/bench_width_search.py` (rows, points and minutes per cell, from the traces), figures in `reports/sizing_speed.md` |
| `mestick/kitpeer.py`, `sizing/KIT.csv` | the sizing's budgets: each cell's nearest kit cell (`clockquality.PEERS`) cut from the kit's GDS, extracted by the same kpex run as ours (measurement only, never reused as geometry) and simulated on our cell's sizing bench at tt and ss (`python -m mestick.kitpeer [--check]`) |
| `mestick/citime.py`, `reports/ci_time.md`, `bench/bench_ci.py` | CI's own minutes: the stage tables of two `make test` runs (before and after a change, same machine) committed in `reports/ci_time/`, compared per stage in `reports/ci_time.md` (`python -m mestick.citime --before LOG --after LOG`); CI's targets there are rows of `reports/unmet.md` while unmet; `bench/bench_ci.py` runs the heaviest stages and prints their CPU minutes |
| `mestick/unmet.py`, `reports/unmet.md` | the one list of figures not yet met (figure, goal and where it is stated, measured value, command), written from the committed tables, `sizing/KIT.csv` and `reports/block_compare.md`; `make test` prints it last; a stale copy fails `tests/test_unmet.py`; no release while it has a row |
| `mestick/placement.py` | the placement the Euler search hands to the stick router |
| `mestick/stages.py` | runs the sign-off stages and prints their times |
| `lef/`, `lib/`, `datasheets/<t>/` | the committed views: library LEF, Liberty at three corners, one datasheet per cell (`make views`; `mestick/views.py` checks them) |
| `mestick/characterize.py`, `mestick/liberty.py`, `mestick/datasheet.py` | our ngspice characterizer (constraints by bisection, each passing margin simulated again at full accuracy and moved up a step while it fails there), the Liberty writer (liberty-parser; setup, hold, recovery and removal published one bisection step later than the passing margin: `liberty.CONSTRAINT_GUARD`), the datasheet pages |
| `mestick/lef.py` | LEF from the cells' GDS and the template (SITE, MACROs, Metal1.pin pins, OBS) and the LEF-vs-layout check |
| `mestick/platform.py` | an OpenROAD-flow-scripts platform generated into `build/<t>/platform/` from a copy of the kit's ihp-sg13g2 |
| `mestick/block.py`, `block/` | the clock-bank block (every first-release cell): flow, kit DRC and LVS, clock skew report |
| `mestick/macros/*.py`, `macros/<M>/` | macros tiled from our cells, one file per family (`clkswitch.py`: CLKSWITCH, the glitch-free clock switch); committed schematic Verilog, behavioural model, SDC |
| `mestick/macro.py` | a macro's place and route (the block's flow and sign-off), abstract LEF and timing model (`lef/<M>.lef`, `lib/<M>_typ_1p20V_25C.lib`), kpex extraction, Icarus model check |
| `mestick/glitch.py` | the clock-switch glitch bench on the extracted macro (`make clkswitch`; `reports/clock_switch.md`) |
| `mestick/icg_glitch.py` | the clock gates' glitch bench on their extracted netlists (`make icg-glitch`, both heights; `build/<t>/icg_glitch/summary.json`) |
| `tests/cases/` | inputs the project writes; `tests/fixtures/`: files taken from elsewhere |
| `bench/` | benchmark scripts that print figures |
| `build/` | everything generated (ignored: GDS, extraction, waveforms, routed results) |

Run one stage by hand: `.venv/bin/python -m mestick netlist CKINV_1` writes
`build/sg13g2_8t/netlists/CKINV_1.{cdl,spice}`.

Verilog models: `.venv/bin/python -m mestick verilog` writes `build/sg13g2_8t/verilog/<CELL>.v`
and the library `mestick_sg13g2_8t.v`.

Functional check (`make functional`, part of `make test`):
`.venv/bin/python -m mestick functional [cells] [--corners tt,ss] [--netlist-dir DIR]`
drives the same vectors (every single-input change from every input state; latches
and clock gates start open or in reset) through ngspice on `<CELL>.spice` and
through Icarus on the model, compares the sampled outputs and counts glitches, at
mos_tt 1.2 V 25 C and mos_ss 1.08 V 125 C. TIE/TAP/FILL/DECAP get a DC test. `make functional`
then runs its two damage cases, tests that swap two nets in a copy of a built netlist (DLATP_1 D<->G,
CKMUX2_1 S<->I1, tests/damage/): both must fail. The port
order is read from each `.subckt` line, so `--netlist-dir` runs it on extracted
netlists. Report: `build/sg13g2_8t/functional/report.md`.

LEF and block (`make lef`, `make block`): `.venv/bin/python -m mestick.lef` writes
`build/sg13g2_8t/lef/mestick_sg13g2_8t.lef` from `build/sg13g2_8t/gds/*.gds` and checks it
against the layout (`--check FILE` checks a given LEF). `.venv/bin/python -m mestick.block`
generates the platform (our SITE, tracks from the template's `[openroad]` table, Metal1
follow-pins of our rails at 6.72, TAP every `tap.max_spacing`, our FILL cells, the kit's
cells dont_use), runs `make -f $FLOW_HOME/Makefile` on `block/clock_bank.v` into
`build/sg13g2_8t/block/`, then the kit's `run_drc.py --no_density` and `run_lvs.py` (flat: the cells are tapless) on the merged GDS, and prints OpenSTA's insertion delay and skew of each
gated clock beside the committed `reports/block_clock.md`. LVS reads the merged GDS with the
cells' own pin labels left out (the block's port labels stay): flat, they would name the block's
nets after cell pins and fail the kit's strict port check; a match needs the kit's verdict.

The 7-track block (`make block TEMPLATE=templates/sg13g2_7t.toml`): the same flow, die and core on the
7-track platform (`build/sg13g2_7t/block/`), timed with the committed `lib/mestick_sg13g2_7t_typ_*.lib`;
a cell the template does not offer is replaced as `mestick.block.SUBSTITUTES` says (ICGPT_1 -> ICGP_1: its
TE is tied low in the block), the design written to `block/clock_bank_sg13g2_7t.v`, the report to
`reports/block_clock_sg13g2_7t.md`. Its clock-quality report is `reports/clock_quality_sg13g2_7t.md`.

The block three ways (`make compare`, `mestick/compare.py`): the design mapped onto the nearest
sg13g2_stdcell cells (`block/clock_bank_kit.v`, mapping and its compromises in `compare.KIT_MAP`,
`KIT_NOTES`) routed on the kit's own ORFS platform, unmodified, with the same die, core, SDC and
settings (`build/kit/block/`); then OpenSTA on each routed block (cell area, core area, utilization,
detailed-route wirelength, insertion delay and skew per gated clock, `report_power` at a stated
activity) into `reports/block_compare.md`. It routes the two mestick blocks first if `make block`
has not. Not in `make test`. Measured 2026-12-16 (shared machine, load ~25 on 8 cores, JOBS=2): the 7t block
flow 12.1 min wall, kit DRC 0, LVS match; the kit-cell flow 12.8 min wall / 7.9 CPU min, its DRC + LVS
12.9 min wall / 6.4 CPU min (DRC 0, LVS match). The committed 7t views hold the three corners, like the 8t ones.
The power rows count the input pins' internal power of both libraries; how each is counted by OpenSTA
(and why ours weighs a latch enable by 0.5, the kit's by 1.25) is said under the table.

Pin access for the block router: the stick router keeps every pin access point clear of other
nets' gate pads on the next track (a Via1 landing there is 0.165 from the pad; ICGPT_1 has no
such placement and keeps the plain rule, said in its stick report), and a pin whose every access
point has another net's Metal2 two slots away gets a Metal2 stub (Via1 + 0.2 x 1.13 vertical
Metal2 inside the row; the LEF pin then has Metal2): the slots are 0.255 apart, the block's
Metal2 tracks 0.48, and OpenROAD's pin access finds no Via1 off its track grid there. `make block-damage`
(a test, tests/damage/test_block_lef.py) moves a LEF pin one site off its shape in a copy of the built LEF
and shows what catches it. `--placeholder` runs on stand-ins for
views not built yet (never in `make test`). Figures: `.venv/bin/python bench/bench_block.py [--last]`.

Clock switch (`make clkswitch`, a stage of `make test`): CLKSWITCH (I0, I1, S -> Z, pins as CKMUX2)
is the classic cross-coupled switch, each side's enable taken through two falling-edge flip-flops
(DLATP + DLATN) of its own clock, gated by a CKNAND2, Z = NAND of the two gated clocks through a CKBUF_4
(schematic in `mestick/macros/clkswitch.py`). `python -m mestick.macro CLKSWITCH` places and routes it
with ORFS on our platform (4 rows inside a Metal1/Metal2 power ring, which is its VDD/VSS pins; S pinned
on the left edge away from the clock path, Z on the right, and an OpenROAD non-default rule giving the
S-derived and clock nets twice the spacing), runs the
kit's DRC and LVS as the block does, compares ORFS's abstract LEF and OpenSTA timing model with the
committed `lef/CLKSWITCH.lef` and `lib/CLKSWITCH_typ_1p20V_25C.lib` (`--write-views` refreshes them) and
extracts it with kpex (all skipped when its inputs are unchanged since the last passing run);
`--model-check` runs the behavioural model against the schematic in Icarus.
`python -m mestick.glitch [--corners tt,ss] [--jobs N]` runs the transistor bench as independent ngspice
runs of 16 toggles each, in parallel; its metric is
stated at the top of `mestick/glitch.py`, its figures in `reports/clock_switch.md`.

Clock-gate glitch bench (`make icg-glitch`, a stage of `make test` on both heights):
`python -m mestick.icg_glitch [--corners tt,ss] [--jobs N] [--netlists DIR] [CELL ...]` runs every clock
gate the height offers, extracted, on a 2 ns clock, E (and TE) toggled at 24 phases of the period and
around the capturing and opening edges, in both directions, as independent ngspice runs in parallel.
Every toggle outside the setup/hold window of the committed lib/ must give whole GCLK pulses (at least
90 % of CLK's active phase) in exactly the cycles whose captured enable is 1, and a GCLK within 10 % of
VDD of its idle level in the others; the metric is stated at the top of `mestick/icg_glitch.py`. Its
damage case is a test (`tests/damage/test_icg_glitch_damage.py`): a copy of the extracted ICGP_1 with
its latch always open must fail the bench.

Characterization and Liberty (`make characterize`, `make liberty`, `make liberty-all`):
`.venv/bin/python -m mestick characterize [cells] [--corner C ...|all] [--netlists DIR]` runs our own
ngspice characterizer (`mestick/characterize.py`: 7x7 slew x load NLDM delay, transition and
internal-energy tables, leakage per state, pin capacitance, latch and clock-gate setup/hold,
recovery/removal and min pulse width by bisection, max_capacitance/max_transition) into
`build/sg13g2_8t/char/<corner>/<CELL>.json`, cells in parallel (`--jobs`, `JOBS`); then the input pins'
internal power (`mestick/pinpower.py`: the energy of an input toggling while no output switches, e.g. a
latch enable with D = Q, a gate's CLK with E low; one `internal_power` group per such state on the input
pin, named in a `when`, a 1-D table against the pin's transition) into `<CELL>.pinpower.json`, cached on its own. The make targets
characterize the extracted netlists (`build/sg13g2_8t/pex`, `make extract`), and the pre-layout ones
only for cells without devices (TAP, FILL); `--netlists` takes any folder, or several joined by `:`
searched in order (ports matched by name).
`.venv/bin/python -m mestick liberty [--corner C]` writes
`mestick_sg13g2_8t_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib` through liberty-parser.
A result is kept while its inputs (netlist less comments, characterizer source, corner, area) are unchanged; `--force` simulates again.

Committed views (`make views`, one command after any netlist or layout change): extraction, the
LEF, all cells at the three corners from the extracted netlists (unchanged results kept), then
`lef/mestick_sg13g2_8t.lef`, `lib/mestick_sg13g2_8t_<corner>.lib` and `datasheets/sg13g2_8t/<CELL>.md`
(+ `<CELL>.svg`, delay against load; `mestick/datasheet.py`, from the committed lib/, lef/ and
`reports/clock_quality.md`). Commit what it changes. `make test` checks them (`mestick/views.py`):
`make lef` fails unless the committed LEF equals the regenerated one byte for byte; `make liberty-ci`
characterizes `CI_CELLS` (one cell of every arc kind) at the typical corner and compares them number
by number with lib/ (tolerance: the simulator's measured repeatability plus the Liberty's %.6g
rounding, stated in `mestick/views.py`), checks that the datasheets equal the pages regenerated from
lib/, then has OpenSTA read every committed Liberty and time a small circuit of our cells,
re-simulates one arc per cell and corner within 10 % (seed printed; `MESTICK_SEED` repeats it) and
shows that a halved delay is caught. The block flow times with the committed typical Liberty.
Clock quality beside the kit's cells: `make clockquality` -> `reports/clock_quality.md` (all cells, part of `make views`); CI runs `make clockquality-ci`: the bench on the CI cells with a kit peer (pre-layout, extracted, kit), every row compared with the committed report (delays within the measured repeatability, `mestick/views.py`). Its clock-power table (and each datasheet's `Clock power` row): clock-pin capacitance and energy per clock cycle of our extracted cell beside the kit peer's extracted netlist (`mestick/kitpeer.py`: the kit cell through the same kpex run, measurement only), on the same bench, definitions in `mestick/clockquality.py`; compared within twice the spread measured on equivalent decks (cin 0.05 %, energy 0.02 %, plus print rounding; `bench/bench_clockpower_repeatability.py`).
Figures of the characterizer itself: `.venv/bin/python bench/bench_characterize.py [cells]`;
its run-to-run repeatability: `.venv/bin/python bench/bench_repeatability.py [cells]`.
Extracted netlists are written in a canonical form (`extract.number_nets`: nets renumbered,
capacitors sorted), so a re-extraction of an unchanged layout is (nearly always) not re-characterized.
Measured 2026-12-16 (8-core machine shared with two other sessions): all 26 cells x 3 corners from the
extracted netlists in 27.0 min wall at JOBS=3 (typ 24.4, slow 30.8, fast 23.2 CPU-min); the CI subset
at typical 10.4 CPU-min (ICGPT_1 alone 6 min), so about 6 min on 2 cores; the Liberty checks on the
committed lib/ (78 re-simulated arcs, OpenSTA) 25 s; `make clockquality` 0.6 min.
Input-pin internal power (`mestick/pinpower.py`): with ngspice on one thread, the CI subset at typical
takes 1.6 min on 2 cores (ICGPT_1 80 s, DLATRN_1 55 s: 13 and 11 quiet states of 7 slews each); eight
7t cells x 3 corners 0.34 min on 6 cores. (The figures measured before that fix, on a loaded machine:
8t all cells x 3 corners 25.2 min wall; 7t slow and fast corners of every cell 77 min wall, 111 CPU-min.)
Latch G->Q rise/fall mismatch, its cause and the fix (two-phase local clock; sizing rule L balances latches on G->Q): `reports/latch_balance.md`.
