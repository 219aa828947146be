# CLKSWITCH: glitch-free clock switch macro (issue 9, part 3)

Measured 2026-12-16 on the shared 8-core machine (load ~17), `make clkswitch` at JOBS=2.

## The macro

`mestick/macros/clkswitch.py`: the cross-coupled switch, each side's enable taken through two
falling-edge flip-flops (DLATP_1 + DLATN_1) of its own clock, gated by CKNAND2_1, Z = CKNAND2_1 of
the two gated clocks, then CKBUF_4. 19 cells (4 DLATP_1, 4 DLATN_1, 5 CKNAND2_1, 5 CKINV_1,
1 CKBUF_4), no reset (with S held it runs on the selected clock after two falling edges of each clock).

| quantity | value |
|---|---|
| size | 47.04 x 26.88 um (4 rows of 33.6 um in a Metal1/Metal2 power ring) |
| cells placed (with taps and fill) | 19 logic + 9 TAP + 44 FILL |
| kit DRC (run_drc.py, full deck, --no_density) | 0 errors |
| kit LVS (run_lvs.py, flat, the block's verdict check) | match |
| abstract LEF / timing model regenerated = committed | yes (`lef/CLKSWITCH.lef`, `lib/CLKSWITCH_typ_1p20V_25C.lib`) |
| kpex extraction (LVS-matched) | 147 devices, 656 coupling/ground capacitors |
| Icarus: behavioural model = schematic (our cells' models) | 39125 samples, 0 differ; a model on the rising edge differs (test) |
| ORFS flow | 1.9 min (unloaded) to 4.2 min (loaded) |

## Glitch bench (`mestick/glitch.py`, metric stated there)

I0 1.0 ns, I1 1.618034 ns (golden ratio), 50 % duty, 40 ps ramps, Z 10 fF, mos_tt 1.2 V 25 C,
reltol 1e-4; S toggled 32 times: every 1/16 of the old clock's period per direction, 16 of 16
phase bins of the new clock hit. The metric: every pulse of Z at VDD/2 (high and low) at least the
shortest pulse Z has while S is held and the switch is done (the reference); every pulse swings fully;
a 0.2/0.8 VDD Schmitt reading sees the same edges as the VDD/2 reading.

| netlist | result | reference (ps) | shortest pulse (ps) | shortest at a switch high/low (ps) | switch latency (ns) | runts | sim |
|---|---|---|---|---|---|---|---|
| CLKSWITCH extracted | **FAIL** (2 of 508 pulses short by 0.24 and 0.50 ps) | 497.93 | 497.43 (high, 203.2 ns) | 497.43 / 500.87 | 4.05..6.56 | 0 | 384 s |
| damage: CKMUX2_1 extracted | fails as it must (21 short pulses, 2 runts) | 491.76 | 61.89 | 61.89 / 64.33 | - | 2 | 142 s |

The switch itself does what it should: no runt, no pulse that is part of a phase, the low pulse at a
switch is at least a whole low phase of the new clock (500.87 ps shortest). The two short pulses
are whole high phases of I0 shortened while an edge of S is in flight: S toggles at phase 0.03
(during the Z rise) and 0.53 (during the Z fall) of I0.

Not numerical: the first 16 ns re-simulated at reltol 1e-6 with a 1 ps step give the pulse at
11.2 ns 497.67 ps with the S edge and 498.40 ps without it (the same deck with S held); the pulses
before the S edge agree to 0.01 ps between the two decks. The aggressor, from kpex's netlist mapped to schematic nets through
its LVS cross-reference: the S route couples 0.269 fF into g0n (the I0 gate's output, driven by a
CKNAND2_1); also I1 couples 0.264 fF into Z and s1b_m 0.265 fF into zi, which is why the steady
pulses of I0 scatter by ~1 ps with the phase of I1 (that scatter is inside the reference).

## What is missing

- The bench fails by 0.5 ps: the fix is in the layout, not the metric. Keep S and its nets away from
  g0n/g1n/zi (routing spacing or a shield for the S net, or the S inverter placed at the pin), or
  drive the gate outputs harder, then rerun. Not done before the deadline.
- The ss corner (`make clkswitch CLKSWITCH_CORNERS=tt,ss`) has not been run.
- CPU: the `clkswitch` stage took 15.2 min wall, 17.4 CPU-min on the loaded machine (flow 4.2,
  DRC 1.9, extraction 2.2, glitch bench ~6.4 + damage 2.4 CPU-min; the layout stage also re-ran because
  mestick/*.py changed). That is well over the 6 CPU-min aim; the bench's 400 ns at reltol 1e-4 is the
  largest part.
