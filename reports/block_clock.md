# clock_bank: clock skew and insertion delay (OpenSTA on the routed block)

Written by `python -m mestick.block --write-report`; `make block` prints a new run beside it.

| quantity | value |
|---|---|
| g0 insertion delay (ns) | 0.984..1.077 |
| g0 skew (ns) | 0.072 |
| g1 insertion delay (ns) | 0.903..0.999 |
| g1 skew (ns) | 0.074 |
| g2 insertion delay (ns) | 0.844..0.927 |
| g2 skew (ns) | 0.067 |
| g3 insertion delay (ns) | 0.871..0.976 |
| g3 skew (ns) | 0.073 |
| g4 insertion delay (ns) | 0.800..1.084 |
| g4 skew (ns) | 0.274 |
| g5 insertion delay (ns) | 1.443..1.533 |
| g5 skew (ns) | 0.069 |
| g0 setup skew (ns) | 0.046 |
| g1 setup skew (ns) | -0.054 |
| g2 setup skew (ns) | 0.045 |
| g3 setup skew (ns) | 0.045 |
| g4 setup skew (ns) | -0.055 |
| g5 setup skew (ns) | 0.047 |
| cells (with taps and fill) | 1388 |
| design area (um^2) | 4737 |
| utilization (%) | 47 |
| DRC errors | 0 |
| LVS | match |
| flow minutes | 2.5 |
| cells timed by stand-in Liberty | 0 |
