# clock_bank: clock skew and insertion delay (OpenSTA on the routed block)

Written by `python -m mestick.block --write-report`; `make block` prints a new run beside it.

| quantity | value |
|---|---|
| g0 insertion delay (ns) | 1.116..1.173 |
| g0 skew (ns) | 0.031 |
| g1 insertion delay (ns) | 1.073..1.115 |
| g1 skew (ns) | 0.034 |
| g2 insertion delay (ns) | 0.984..1.045 |
| g2 skew (ns) | 0.034 |
| g3 insertion delay (ns) | 0.966..1.010 |
| g3 skew (ns) | 0.037 |
| g4 insertion delay (ns) | 0.991..1.360 |
| g4 skew (ns) | 0.352 |
| g5 insertion delay (ns) | 1.597..1.644 |
| g5 skew (ns) | 0.028 |
| g0 setup skew (ns) | 0.021 |
| g1 setup skew (ns) | -0.026 |
| g2 setup skew (ns) | 0.021 |
| g3 setup skew (ns) | 0.026 |
| g4 setup skew (ns) | -0.030 |
| g5 setup skew (ns) | 0.024 |
| cells (with taps and fill) | 1302 |
| design area (um^2) | 5353 |
| utilization (%) | 53 |
| DRC errors | 0 |
| LVS | match |
| flow minutes | 1.9 |
| cells timed by stand-in Liberty | 0 |
