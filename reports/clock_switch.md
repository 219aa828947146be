# CLKSWITCH: glitch-free clock switch macro

Measured 2026-12-16 on the shared 8-core machine (load ~17), `make clkswitch` at JOBS=2; rebuilt
2026-12-17 on the cells of the clock-power sizing, and again the same day on the cells of the width
search (8-track, rule R4) with two buffers added (below; figures where they changed are that run's).

## The macro

`mestick/macros/clkswitch.py`: the cross-coupled switch, each side's enable taken through two
falling-edge flip-flops (DLATP_1 + DLATN_1) of its own clock, gated by CKNAND2_1 (the enable on the
output-side NMOS A1, the clock on the rail-side NMOS A2), each gated clock through a CKBUF_1, Z =
CKNAND2_1 of the two, then CKBUF_4. 21 cells (4 DLATP_1, 4 DLATN_1, 5 CKNAND2_1, 5 CKINV_1, 2 CKBUF_1,
1 CKBUF_4), no reset (with S held it runs on the selected clock after two falling edges of each clock).

| quantity | value |
|---|---|
| size | 47.04 x 26.88 um (4 rows of 33.6 um in a Metal1/Metal2 power ring) |
| cells placed (with taps and fill) | 21 logic + 9 TAP + 45 FILL |
| kit DRC (run_drc.py, full deck, --no_density) | 0 errors |
| kit LVS (run_lvs.py, flat, the block's verdict check) | match |
| abstract LEF / timing model regenerated = committed | yes (`lef/CLKSWITCH.lef`, `lib/CLKSWITCH_typ_1p20V_25C.lib`) |
| kpex extraction (LVS-matched) | 169 devices, 760 coupling/ground capacitors (2026-12-17: the width search's cells and the two buffers) |
| Icarus: behavioural model = schematic (our cells' models) | 39125 samples, 0 differ; a model on the rising edge differs (test) |
| ORFS flow | 0.9 min (2026-12-17) to 4.2 min (loaded) |

## Keeping S off the clock path (the fix of the first layout's failure)

The first layout put the S pin on the bottom edge beside the I0 gate (u_g0); the S route ran past
u_g0 and u_or and an S edge shortened an I0 high phase by 0.5 ps (0.27 fF from S into g0n, see the
git history of this file). Now (`mestick/macros/clkswitch.py`, IO_CONSTRAINTS and ROUTE_TCL):
S is pinned on the left edge (its logic, u_sinv/u_d0nand, is placed there), I0 on the top, I1 on the
bottom, Z on the right; an OpenROAD non-default rule (`create_ndr -spacing *2`, `assign_ndr`) routes
S, sn, d0n, d1n and g0n, g1n, zi, Z at twice the minimum spacing. Coupling in the kpex netlist,
the clock-path nets found from the devices (Z's driver, its input, the NAND on zi):

| aggressor -> victim | first layout | now |
|---|---|---|
| S -> g0n / zi | 0.27 / 0.17 fF | < 0.005 fF (none extracted) |
| sn -> g0n, g1n, zi, Z | - | < 0.005 fF (none extracted) |
| remaining on the clock path | | en0 -> g0n 0.12 fF, en1 -> g1n 0.12 fF (change only while their gate's clock is low) |

Same macro size, cells and netlist; kit DRC 0, LVS match, views regenerated (LEF pins moved).

## The idle clock's edge (2026-12-17, cells of the width search)

On the cells of the width search the macro as it was (gates NAND(A1 = clock, A2 = enable), Z = NAND of
the two gate outputs) failed the bench by 0.61 ps: high pulses of 495.95-496.12 ps at the switches
against a shortest held pulse of 496.55 ps. A probe of the extracted netlist (`wrdata` of the gate
outputs beside Z) showed the cause: an edge of the idle clock (I1 while I0 is selected) couples through
its gate's clock devices (gate-drain overlap) into that gate's output g1n, which only the enable's
PMOS holds; g1n rose to 1.245-1.256 V, strengthened the output NAND's pull-down and brought zi's fall
0.5 ps early (Z 1.1 ps early) whenever the idle edge came 15-50 ps before it. It is not wiring coupling:
with every net-to-net capacitor of the extracted netlist replaced by the same capacitance to ground the
bench still failed by 0.33 ps. Which held pulses the bench samples decides whether a switch pulse with
a closer idle edge falls below the reference, so the old pass (by 0.03 ps) was not a margin either.
Two changes in the macro's schematic, nothing in the bench:

| macro | reference (ps) | shortest pulse (ps) | margin (ps) |
|---|---|---|---|
| as before | 496.55 | 495.95 (at a switch) | -0.61 |
| the gates' clock on the rail-side NMOS (A2), the enable on A1 | 496.82 | 496.73 (at a switch) | -0.08 |
| the same, the output NAND's inputs swapped | 493.62 | 492.24 | -1.38 (not kept) |
| gates' clock on A2, and a CKBUF_1 after each gate (kept) | 498.20 | 498.20 (a held pulse) | 0.00; at the switches +0.05 (low) / +2.75 (high) |

A buffer's input overshoot does not pass its first inverter, so the idle clock no longer reaches the
output NAND; the steady I0 pulse is now 498.2 ps (1.8 ps under the half period).

## Glitch bench (`mestick/glitch.py`, metric stated there, unchanged)

I0 1.0 ns, I1 1.618034 ns (golden ratio), 50 % duty, 40 ps ramps, Z 10 fF, mos_tt 1.2 V 25 C,
reltol 1e-5 (largest step 10 ps); S toggled 32 times, every 1/16 of the old clock's period per
direction. The 32 toggles are two independent ngspice runs of 16 (each from power-up, 12 ns settle),
run in parallel; the reference is taken over both. Measured 2026-12-17 on the cells of the
width search, with the two buffers:

| netlist | result | reference (ps) | shortest pulse (ps) | shortest at a switch high/low (ps) | switch latency (ns) | runts | sim CPU s |
|---|---|---|---|---|---|---|---|
| CLKSWITCH extracted | **pass** (no pulse short) | 498.20 | 498.20 (a steady pulse) | 500.95 / 498.25 | 4.14..6.65 | 0 | 254 |
| damage (a test, tests/damage/test_glitch_damage.py): CKMUX2_1 extracted, first 8 toggles | fails as it must (short pulses) | 490.20 | 238.61 | 238.61 / 384.10 | - | - | 3 |

At reltol 1e-4, as before, the same macro failed by 0.01 ps: a high pulse at a switch of 489.50 ps
against a shortest held pulse of 489.51 ps. A larger reference window (5.5 ns instead of 4.0, all
the held time after the slowest switch) gave the same 489.51. At reltol 1e-5 the held pulses reach
489.49 ps and the pulse at the switch is 489.52 ps: the two are the same pulse to within the
simulator's scatter at 1e-4, and the bench now resolves them (190 s of CPU instead of 128).
The margin at the switches is thin by construction: a glitch-free switch's first pulse on the new
clock is a full pulse of that clock, and the held pulses themselves scatter (about 21 ps on the cells
of the clock-power sizing; 3.6 ps for I0 and 2.0 ps for I1, high and low together, with the width
search's cells and the two buffers); the shortest of them is the reference.
New-clock phase bins are counted per direction (I1: 10 of 16, I0: 11 of 16); the old-clock
coverage is exact (16 phases per direction).

Not used: a larger ngspice step limit (40 ps) cut the CPU by only 9 % and moved pulse widths by up to
1.3 ps: kept at 10 ps.

## CPU of `make clkswitch`

| run | wall | CPU |
|---|---|---|
| before (one 396 ns run + 400 ns damage run, macro rebuilt every time) | 15.2 min | 17.4 CPU-min |
| now, macro inputs unchanged (flow/DRC/LVS/extraction skipped: digest in build/.../result.json) | 2.45 min | 6.4 CPU-min (bench 6.2, damage 0.1) |
| now, macro rebuilt (measured separately: flow 1.8 min, DRC 2.2, LVS 0.1, extraction 2.2) | ~9 min | ~13 CPU-min |

The layout stamp no longer depends on mestick/macro.py and mestick/glitch.py, so editing them does
not re-run the cells' layout.

## What is missing

- 6.4 CPU-min against the 6 aimed for: the bench simulates 408 ns of a 147-device extracted netlist
  at reltol 1e-4 (1e-5 since 2026-12-17: the bench CPU 128 -> 191 s); what is left to cut would cut
  coverage or accuracy.
- The ss corner (`make clkswitch CLKSWITCH_CORNERS=tt,ss`) has not been run.
- The switch margin is 0.05 ps on a low pulse (2026-12-17, with the two buffers; 0.03 ps on the cells of
  the clock-power sizing, 0.22 ps before): the bench's reference is the shortest held pulse it samples,
  so the margin says how close the switches come to the held pulses, not a guard band.
