# clock_bank: clock skew and insertion delay (OpenSTA on the routed block)

Written by `python -m mestick.block --write-report`; `make block` prints a new run beside it.

| quantity | value |
|---|---|
| g0 insertion delay (ns) | 1.071..1.197 |
| g0 skew (ns) | 0.038 |
| g1 insertion delay (ns) | 1.032..1.166 |
| g1 skew (ns) | 0.038 |
| g2 insertion delay (ns) | 1.090..1.125 |
| g2 skew (ns) | 0.035 |
| g3 insertion delay (ns) | 1.015..1.103 |
| g3 skew (ns) | 0.034 |
| g4 insertion delay (ns) | 1.018..1.395 |
| g4 skew (ns) | 0.376 |
| g5 insertion delay (ns) | 1.520..1.648 |
| g5 skew (ns) | 0.037 |
| g0 setup skew (ns) | 0.023 |
| g1 setup skew (ns) | 0.028 |
| g2 setup skew (ns) | 0.026 |
| g3 setup skew (ns) | -0.026 |
| g4 setup skew (ns) | -0.024 |
| g5 setup skew (ns) | 0.026 |
| cells (with taps and fill) | 1257 |
| design area (um^2) | 5480 |
| utilization (%) | 54 |
| DRC errors | 0 |
| LVS | match |
| flow minutes | 3.2 |
| cells timed by stand-in Liberty | 0 |
