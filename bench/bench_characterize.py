"""Benchmark of the characterizer: ngspice runs, lanes and seconds per phase, per cell.

    .venv/bin/python bench/bench_characterize.py [CELLS...] [--corner typ_1p20V_25C] [--netlists DIR]

Prints one row per (cell, phase): how many ngspice runs, how many lanes (cell
instances) they held, and the wall seconds; then the cell's total. Phases are
the characterizer's functions (leakage, pin_capacitance, *_arcs, *_constraints,
latch_min_pulse_width). Run it on a quiet machine: other load stretches the times.
"""
from __future__ import annotations

import argparse
import sys
import time
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mestick import characterize as C  # noqa: E402

PHASES = ("leakage", "pin_capacitance", "comb_arcs", "latch_arcs", "icg_arcs", "latch_constraints",
          "icg_constraints", "latch_min_pulse_width")


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*", default=["CKINV_1", "CKBUF_2"])
    ap.add_argument("--corner", default="typ_1p20V_25C")
    ap.add_argument("--netlists", default=str(ROOT / "build/sg13g2_8t/netlists"))
    a = ap.parse_args(argv)

    stats = defaultdict(lambda: [0, 0, 0.0])       # (cell, phase) -> runs, lanes, seconds
    current = {"cell": None, "phase": None}
    run = C.Deck.run

    def counted(self, *args, **kw):
        t0 = time.time()
        r = run(self, *args, **kw)
        s = stats[(current["cell"], current["phase"])]
        s[0] += 1
        s[1] += len(self.lanes)
        s[2] += time.time() - t0
        return r
    C.Deck.run = counted
    for name in PHASES:
        fn = getattr(C, name)

        def wrapped(*args, _fn=fn, _name=name, **kw):
            outer = current["phase"]
            current["phase"] = outer or _name
            try:
                return _fn(*args, **kw)
            finally:
                current["phase"] = outer
        setattr(C, name, wrapped)

    print(f"{'cell':<12}{'phase':<24}{'runs':>6}{'lanes':>7}{'seconds':>9}")
    for cell in a.cells:
        current["cell"] = cell
        t0 = time.time()
        C.characterize_cell(cell, Path(a.netlists), a.corner)
        for (c, ph), (n, lanes, s) in stats.items():
            if c == cell:
                print(f"{cell:<12}{ph:<24}{n:>6}{lanes:>7}{s:>9.1f}")
        print(f"{cell:<12}{'total':<24}{'':>6}{'':>7}{time.time() - t0:>9.1f}", flush=True)


if __name__ == "__main__":
    main()
