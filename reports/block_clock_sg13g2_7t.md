# clock_bank on sg13g2_7t: clock skew and insertion delay (OpenSTA on the routed block)

Written by `python -m mestick.block --write-report`; `make block` prints a new run beside it.

ICGPT_1 is not offered on sg13g2_7t: the block uses ICGP_1 (TE is tied low in the block, so ICGP_1 (CLK, E) gives the same gated clock; the TIELO stays, kept, its output unloaded).

| quantity | value |
|---|---|
| g0 insertion delay (ns) | 1.081..1.216 |
| g0 skew (ns) | 0.087 |
| g1 insertion delay (ns) | 1.029..1.137 |
| g1 skew (ns) | 0.095 |
| g2 insertion delay (ns) | 1.009..1.154 |
| g2 skew (ns) | 0.092 |
| g3 insertion delay (ns) | 1.013..1.174 |
| g3 skew (ns) | 0.087 |
| g4 insertion delay (ns) | 0.950..1.373 |
| g4 skew (ns) | 0.423 |
| g5 insertion delay (ns) | 1.564..1.746 |
| g5 skew (ns) | 0.088 |
| g0 setup skew (ns) | -0.051 |
| g1 setup skew (ns) | -0.057 |
| g2 setup skew (ns) | -0.053 |
| g3 setup skew (ns) | -0.050 |
| g4 setup skew (ns) | -0.053 |
| g5 setup skew (ns) | -0.050 |
| cells (with taps and fill) | 1573 |
| design area (um^2) | 4358 |
| utilization (%) | 43 |
| DRC errors | 0 |
| LVS | match |
| flow minutes | 4.1 |
| cells timed by stand-in Liberty | 0 |
