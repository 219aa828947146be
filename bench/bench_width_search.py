"""Width-search benchmark: rows and minutes per cell, from the committed tables and search traces.

    .venv/bin/python bench/bench_width_search.py [--template T] [--jobs N] [--log FILE]

Per cell: finger combinations (table rows), points the search evaluated (trace rows; each is a layout,
a kpex extraction and both corners), points per combination (at most sizing.SEARCH_EVALS), the CPU
minutes of those points (their `seconds`, one job each), and those minutes spread over N jobs. With
--log (the output of `make sizing`), also the whole run's wall minutes as it printed them. It reads
files only: it runs nothing.
"""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mestick import netlist, sizing, template  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--template", default=str(ROOT / "templates" / "sg13g2_8t.toml"))
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS") or 8))
    ap.add_argument("--log", help="the output of `make sizing`, for its wall minutes")
    a = ap.parse_args()
    t = template.load(a.template)
    netlist.use_template(t)
    print(f"{'cell':<12}{'rows':>6}{'points':>8}{'per row':>9}{'most':>6}{'CPU min':>9}{f'min on {a.jobs}':>10}")
    R = P = S = 0
    for n in sizing.logic_cells(t):
        if not sizing.table_path(n).is_file() or not sizing.trace_path(n).is_file():
            print(f"{n:<12}  no table or trace: run `make sizing`")
            continue
        rows, pts = sizing.read_table(sizing.table_path(n)), sizing.read_trace(n)
        per = {}
        for p in pts:
            per[p["fingers"]] = per.get(p["fingers"], 0) + 1
        secs = sum(float(p["seconds"]) for p in pts if p.get("seconds"))
        R, P, S = R + len(rows), P + len(pts), S + secs
        print(f"{n:<12}{len(rows):>6}{len(pts):>8}{len(pts) / len(rows):>9.1f}{max(per.values()):>6}"
              f"{secs / 60:>9.1f}{secs / 60 / a.jobs:>10.1f}")
    print(f"{'all':<12}{R:>6}{P:>8}{P / max(1, R):>9.1f}{sizing.SEARCH_EVALS:>6}{S / 60:>9.1f}{S / 60 / a.jobs:>10.1f}"
          f"   ({S / max(1, P):.1f} CPU-s per point; 'most' of the last row: the search's bound)")
    if a.log:
        m = re.findall(r"sizing: (\d+) combinations, (\d+) points in ([\d.]+) min", Path(a.log).read_text())
        if not m:
            print(f"{a.log}: no finished run in it")
        for c, p, mins in m:
            print(f"run log: {c} combinations, {p} points in {mins} min (wall)")


if __name__ == "__main__":
    main()
