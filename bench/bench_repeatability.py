"""Run-to-run repeatability of the characterizer (the figure mestick/views.py states).

    .venv/bin/python bench/bench_repeatability.py [CELLS...] [--corner typ_1p20V_25C] [--jobs 1 3]
        [--netlists DIR[:DIR...]] [--other DIR[:DIR...]]

Characterizes the cells once per --jobs value (and once from --other netlists, e.g. a
fresh extraction) into temporary folders, then prints, per cell, how many numbers of
the results differ between the runs and the largest relative difference.
"""
from __future__ import annotations

import argparse
import json
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mestick import characterize as C  # noqa: E402

SKIP = ("seconds", "netlist", "inputs")


def diffs(a, b, path="", out=None):
    out = [] if out is None else out
    if isinstance(a, dict):
        for k in a:
            if k not in SKIP:
                diffs(a[k], b.get(k) if isinstance(b, dict) else None, f"{path}.{k}", out)
    elif isinstance(a, list):
        if not isinstance(b, list) or len(a) != len(b):
            out.append((path, float("inf")))
        else:
            for i, (x, y) in enumerate(zip(a, b)):
                diffs(x, y, f"{path}[{i}]", out)
    elif isinstance(a, float) and isinstance(b, float):
        if a != b:
            out.append((path, abs(a - b) / max(abs(a), abs(b))))
    elif a != b:
        out.append((path, float("inf")))
    return out


def main(argv=None):
    pex = ROOT / "build" / "sg13g2_8t"
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*", default=["CKNAND2_1", "CKMUX2_1"])
    ap.add_argument("--corner", default="typ_1p20V_25C")
    ap.add_argument("--jobs", type=int, nargs="+", default=[1, 3])
    ap.add_argument("--netlists", default=f"{pex / 'pex'}:{pex / 'netlists'}")
    ap.add_argument("--other", help="a second netlist source (e.g. a fresh extraction)")
    a = ap.parse_args(argv)
    with tempfile.TemporaryDirectory() as tmp:
        runs = []
        for j in a.jobs:
            d = Path(tmp) / f"jobs{j}"
            C.characterize(a.cells, a.netlists, [a.corner], d, jobs=j, force=True, log=lambda *x, **k: None)
            runs.append((f"jobs {j}", d))
        if a.other:
            d = Path(tmp) / "other"
            C.characterize(a.cells, a.other, [a.corner], d, jobs=max(a.jobs), force=True, log=lambda *x, **k: None)
            runs.append(("other netlists", d))
        ref_name, ref = runs[0]
        for name, d in runs[1:]:
            for c in a.cells:
                x = json.loads(C.result_path(ref, a.corner, c).read_text())
                y = json.loads(C.result_path(d, a.corner, c).read_text())
                dd = diffs(x, y, c)
                worst = max((r for _, r in dd), default=0.0)
                print(f"{c} {a.corner}: {ref_name} vs {name}: {len(dd)} numbers differ, largest relative "
                      f"difference {worst:.3g}")


if __name__ == "__main__":
    main()
