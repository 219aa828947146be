"""Rerun committed sizing rows and compare them number by number with the table.

    .venv/bin/python bench/bench_sizing_rows.py [--template T] [--jobs N] CELL[=KEY] ...

Each CELL (its chosen row) or CELL=KEY (that row) is evaluated again as `make sizing`
does (layout, kpex extraction, both corners, in a fresh folder) and every figure of the
fresh row is printed beside the committed one with their difference. A speed change of
the sizing flow must leave these equal (delays within the simulator's repeatability).
"""
import argparse
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mestick import netlist, sizing, template  # noqa: E402

SKIP = {"seconds", "seconds_build", "chosen", "drive_ok", "cell", "sizing", "extracted", "layout"}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("rows", nargs="+")
    ap.add_argument("--template", default=str(ROOT / "templates" / "sg13g2_8t.toml"))
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS") or 1))
    a = ap.parse_args()
    t = template.load(a.template)
    netlist.use_template(t)
    want = []
    for spec in a.rows:
        name, _, key = spec.partition("=")
        rows = sizing.read_table(sizing.table_path(name))
        row = next((r for r in rows if (r["sizing"] == key if key else r.get("chosen") == "*")), None)
        if row is None:
            sys.exit(f"no row {spec} in {sizing.table_path(name)}")
        want.append(row)
    with tempfile.TemporaryDirectory(prefix="sizing_rows_") as tmp:
        todo = [(r["cell"], a.template, r["sizing"], str(Path(tmp) / f"{i}"), r.get("extracted") == "yes")
                for i, r in enumerate(want)]
        got, errors = sizing.run_rows(todo, a.jobs, log=lambda *x, **k: None)
    if errors:
        sys.exit("; ".join(errors))
    worst = 0
    for r in want:
        f = next(x for x in got[r["cell"]] if x["sizing"] == r["sizing"])
        diffs = []
        for k, v in r.items():
            if k in SKIP or v in ("", None):
                continue
            d = float(f[k]) - float(v)
            if d:
                diffs.append(f"{k} {v}->{f[k]}")
            if k.endswith("_ps"):
                worst = max(worst, abs(d))
        print(f"{r['cell']} {r['sizing']}: {'identical' if not diffs else '; '.join(diffs)} "
              f"({f['seconds']} s)")
    print(f"largest delay difference {worst:.2f} ps")


if __name__ == "__main__":
    main()
