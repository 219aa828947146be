"""Benchmark: the clock-bank block's cell count, area, utilization, clock skew and flow minutes.

    .venv/bin/python bench/bench_block.py            # runs the block (flow, DRC, LVS, STA) and prints the figures
    .venv/bin/python bench/bench_block.py --last     # prints the figures of the last run in build/
"""
import argparse
import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mestick import BUILD, MestickError, block, template  # noqa: E402


def show(r: dict, wall: float | None) -> None:
    cells = r["cells"]
    ours = sorted(c for c in cells if c in block.FIRST_RELEASE)
    print(f"cells            {sum(cells.values())} instances, {len(ours)}/{len(block.FIRST_RELEASE)} first-release cells used")
    print(f"design area      {r['area_um2']:.0f} um^2")
    print(f"utilization      {r['utilization']:.0f} %")
    for k, v in r["clock"].items():
        print(f"{k:<16} {v}")
    print(f"flow minutes     {r['flow_minutes']:.2f}")
    print(f"DRC errors       {r['drc_errors']}")
    print(f"LVS              {'match' if r['lvs_match'] else 'MISMATCH'}")
    if wall is not None:
        print(f"total minutes    {wall / 60:.2f} (flow + DRC + LVS + STA)")
    if r.get("timing_standins"):
        print(f"NOTE: {len(r['timing_standins'])} cells timed by stand-in Liberty: clock figures are not the library's")
    if r["placeholder"]:
        print("NOTE: placeholder views (our layouts/Liberty not built): figures are not the library's")


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--last", action="store_true")
    ap.add_argument("--placeholder", action="store_true")
    a = ap.parse_args()
    t = template.load()
    f = BUILD / t.name / "block" / "result.json"
    if a.last:
        if not f.exists():
            print(f"no block run in {f.parent}", file=sys.stderr)
            return 2
        show(json.loads(f.read_text()), None)
        return 0
    t0 = time.time()
    try:
        block.write_sources()
        block.run(t, placeholder=a.placeholder)
    except MestickError as e:
        print(f"mestick: error: {e}", file=sys.stderr)
        return 2
    show(json.loads(f.read_text()), time.time() - t0)
    return 0


if __name__ == "__main__":
    sys.exit(main())
