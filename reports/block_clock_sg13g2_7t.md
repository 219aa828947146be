# clock_bank on sg13g2_7t: clock skew and insertion delay (OpenSTA on the routed block)

Written by `python -m mestick.block --write-report`; `make block` prints a new run beside it.

ICGPT_1 is not offered on sg13g2_7t: the block uses ICGP_1 (TE is tied low in the block, so ICGP_1 (CLK, E) gives the same gated clock; the TIELO stays, kept, its output unloaded).

| quantity | value |
|---|---|
| g0 insertion delay (ns) | 1.188..1.280 |
| g0 skew (ns) | 0.092 |
| g1 insertion delay (ns) | 1.069..1.174 |
| g1 skew (ns) | 0.106 |
| g2 insertion delay (ns) | 1.007..1.122 |
| g2 skew (ns) | 0.100 |
| g3 insertion delay (ns) | 1.001..1.173 |
| g3 skew (ns) | 0.100 |
| g4 insertion delay (ns) | 1.007..1.435 |
| g4 skew (ns) | 0.428 |
| g5 insertion delay (ns) | 1.637..1.756 |
| g5 skew (ns) | 0.096 |
| g0 setup skew (ns) | 0.041 |
| g1 setup skew (ns) | 0.046 |
| g2 setup skew (ns) | 0.044 |
| g3 setup skew (ns) | 0.042 |
| g4 setup skew (ns) | 0.039 |
| g5 setup skew (ns) | 0.040 |
| cells (with taps and fill) | 1612 |
| design area (um^2) | 4085 |
| utilization (%) | 41 |
| DRC errors | 0 |
| LVS | match |
| flow minutes | 12.1 |
| cells timed by stand-in Liberty | 0 |
