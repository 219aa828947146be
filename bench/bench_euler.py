"""Benchmark of the Euler search + stick router: per cell, candidates scored and seconds,
on one core (no worker pool).  Target: the whole first release under 10 s.

    .venv/bin/python bench/bench_euler.py [cells...]
"""
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mestick import MestickError, cells, euler, template  # noqa: E402


def main(names):
    t = template.load()
    names = names or cells.names()
    print(f"{'cell':<12}{'cols':>5}{'min':>5}{'sites':>6}{'orders':>8}{'scored':>8}{'exh':>5}{'s':>8}  Metal2")
    t0 = time.time()
    bad = 0
    for name in names:
        c = cells.circuit(name, t)
        if not c.devices:
            print(f"{name:<12}   (no devices)")
            continue
        s = time.time()
        try:
            r = euler.place(c, t)
        except MestickError as e:
            bad += 1
            print(f"{name:<12}  FAILED after {time.time() - s:.2f} s: {e}")
            continue
        print(f"{name:<12}{r.ncols:>5}{r.min_ncols:>5}{r.stick.width_sites:>6}{r.orders:>8}{r.routed:>8}"
              f"{'yes' if r.exhaustive else 'no':>5}{time.time() - s:>8.2f}  {','.join(sorted(r.stick.m2_reasons)) or '-'}",
              flush=True)
    total = time.time() - t0
    print(f"total {total:.2f} s for {len(names)} cells (target < 10 s){'' if total < 10 else '  OVER TARGET'}"
          + (f", {bad} FAILED" if bad else ""))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
