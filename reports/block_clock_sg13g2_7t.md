# clock_bank on sg13g2_7t: clock skew and insertion delay (OpenSTA on the routed block)

Written by `python -m mestick.block --write-report`; `make block` prints a new run beside it.

ICGPT_1 is not offered on sg13g2_7t: the block uses ICGP_1 (TE is tied low in the block, so ICGP_1 (CLK, E) gives the same gated clock; the TIELO stays, kept, its output unloaded).

| quantity | value |
|---|---|
| g0 insertion delay (ns) | 1.089..1.203 |
| g0 skew (ns) | 0.064 |
| g1 insertion delay (ns) | 1.047..1.129 |
| g1 skew (ns) | 0.064 |
| g2 insertion delay (ns) | 1.010..1.123 |
| g2 skew (ns) | 0.060 |
| g3 insertion delay (ns) | 1.004..1.153 |
| g3 skew (ns) | 0.071 |
| g4 insertion delay (ns) | 0.936..1.393 |
| g4 skew (ns) | 0.454 |
| g5 insertion delay (ns) | 1.572..1.732 |
| g5 skew (ns) | 0.065 |
| g0 setup skew (ns) | -0.036 |
| g1 setup skew (ns) | -0.037 |
| g2 setup skew (ns) | -0.034 |
| g3 setup skew (ns) | -0.039 |
| g4 setup skew (ns) | -0.043 |
| g5 setup skew (ns) | -0.036 |
| cells (with taps and fill) | 1501 |
| design area (um^2) | 4699 |
| utilization (%) | 47 |
| DRC errors | 0 |
| LVS | match |
| flow minutes | 3.0 |
| cells timed by stand-in Liberty | 0 |
