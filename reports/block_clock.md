# clock_bank: clock skew and insertion delay (OpenSTA on the routed block)

Written by `python -m mestick.block --write-report`; `make block` prints a new run beside it.

| quantity | value |
|---|---|
| g0 insertion delay (ns) | 1.120..1.170 |
| g0 skew (ns) | 0.026 |
| g1 insertion delay (ns) | 1.029..1.072 |
| g1 skew (ns) | 0.036 |
| g2 insertion delay (ns) | 1.009..1.054 |
| g2 skew (ns) | 0.030 |
| g3 insertion delay (ns) | 1.002..1.079 |
| g3 skew (ns) | 0.033 |
| g4 insertion delay (ns) | 1.011..1.375 |
| g4 skew (ns) | 0.347 |
| g5 insertion delay (ns) | 1.579..1.669 |
| g5 skew (ns) | 0.029 |
| g0 setup skew (ns) | 0.019 |
| g1 setup skew (ns) | -0.029 |
| g2 setup skew (ns) | 0.024 |
| g3 setup skew (ns) | 0.024 |
| g4 setup skew (ns) | -0.024 |
| g5 setup skew (ns) | 0.025 |
| cells (with taps and fill) | 1281 |
| design area (um^2) | 5351 |
| utilization (%) | 53 |
| DRC errors | 0 |
| LVS | match |
| flow minutes | 1.4 |
| cells timed by stand-in Liberty | 0 |
