# clock_bank: clock skew and insertion delay (OpenSTA on the routed block)

Written by `python -m mestick.block --write-report`; `make block` prints a new run beside it.

| quantity | value |
|---|---|
| g0 insertion delay (ns) | 1.182..1.272 |
| g0 skew (ns) | 0.067 |
| g1 insertion delay (ns) | 1.074..1.168 |
| g1 skew (ns) | 0.062 |
| g2 insertion delay (ns) | 0.990..1.081 |
| g2 skew (ns) | 0.063 |
| g3 insertion delay (ns) | 1.022..1.123 |
| g3 skew (ns) | 0.066 |
| g4 insertion delay (ns) | 0.961..1.284 |
| g4 skew (ns) | 0.316 |
| g5 insertion delay (ns) | 1.728..1.816 |
| g5 skew (ns) | 0.062 |
| g0 setup skew (ns) | 0.041 |
| g1 setup skew (ns) | 0.046 |
| g2 setup skew (ns) | 0.048 |
| g3 setup skew (ns) | 0.043 |
| g4 setup skew (ns) | 0.055 |
| g5 setup skew (ns) | 0.044 |
| cells (with taps and fill) | 1322 |
| design area (um^2) | 5059 |
| utilization (%) | 50 |
| DRC errors | 0 |
| LVS | match |
| flow minutes | 2.6 |
| cells timed by stand-in Liberty | 0 |
