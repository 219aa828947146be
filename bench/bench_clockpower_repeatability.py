"""Repeatability of the clock-power figures (clock-pin capacitance, energy per cycle) that mestick/views.py
states for the clock-power table of reports/clock_quality.md.

    .venv/bin/python bench/bench_clockpower_repeatability.py [CELLS...] [--extracted DIR] [--kit-pex DIR]
        [--copies 12] [--seed 20261217] [--jobs 2]

kpex writes one layout's netlist with its devices, now and then, in another order (the one freedom
mestick.extract.number_nets leaves), so CI measures an equivalent deck, not always the same one. For each
cell (default: every cell of clockquality.PEERS with a netlist in --extracted) and its kit peer (extracted
into --kit-pex by mestick.kitpeer.extract_peer), the bench is run on the netlist as written and on
--copies copies with the device lines shuffled (random.Random(seed + copy), seed printed), and the
spread (max - min) of each figure is printed, absolute and relative to the smallest value, then the
widest of all.
"""
from __future__ import annotations

import argparse
import os
import random
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mestick import clockquality as Q  # noqa: E402
from mestick.characterize import subckt_ports  # noqa: E402

FIGS = ("cin_ff", "energy_fj")


def shuffled(src: Path, seed: int, out: Path) -> Path:
    """`src` with its device lines (X..., M...) in the order of a seeded shuffle, in their own slots."""
    lines = src.read_text().splitlines()
    dev = [i for i, ln in enumerate(lines) if ln[:1] and ln[0] in "XxMm"]
    order = [lines[i] for i in dev]
    random.Random(seed).shuffle(order)
    for i, ln in zip(dev, order):
        lines[i] = ln
    out.write_text("\n".join(lines) + "\n")
    return out


def job(a):
    cell, side, copy, src, seed, work = a
    p = Q.PEERS[cell]
    sub, pins, tie = (cell, {}, {}) if side == "ours" else (p.kit, p.pins, p.tie)
    f = Path(src) if copy == 0 else shuffled(Path(src), seed + copy, Path(work) / f"{side}_{cell}_{copy}.spice")
    r = Q.clock_power(f, sub, subckt_ports(f, sub), pins, tie, cell)
    return cell, side, copy, {k: r[k] for k in FIGS}


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--extracted", default=str(ROOT / "build" / "sg13g2_8t" / "pex"))
    ap.add_argument("--kit-pex", default=None, help="default build/kit/pex")
    ap.add_argument("--copies", type=int, default=12)
    ap.add_argument("--seed", type=int, default=20261217)
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS") or 2))
    a = ap.parse_args(argv)
    print(f"seed {a.seed}, {a.copies} shuffled copies per netlist", flush=True)
    ext = Path(a.extracted)
    cells = a.cells or [c for c in Q.PEERS if (ext / f"{c}.spice").is_file()]
    kit_pex = Path(a.kit_pex) if a.kit_pex else None
    kits = {k: Q.kit_extracted(k, kit_pex) for k in sorted({Q.PEERS[c].kit for c in cells})}
    res = {}
    with tempfile.TemporaryDirectory(prefix="mestick_cprep_") as work:
        jobs = []
        for c in cells:
            for side, src in (("ours", ext / f"{c}.spice"), ("kit", kits[Q.PEERS[c].kit])):
                jobs += [(c, side, n, str(src), a.seed, work) for n in range(a.copies + 1)]
        with ProcessPoolExecutor(max(1, a.jobs)) as ex:
            for cell, side, n, r in ex.map(job, jobs):
                res.setdefault((cell, side), []).append(r)
    worst = {k: (0.0, 0.0, "") for k in FIGS}
    print(f"{'cell':10} {'side':4} " + " ".join(f"{k + ' spread':>18} {'rel':>9}" for k in FIGS))
    for (cell, side), rs in res.items():
        line = f"{cell:10} {side:4} "
        for k in FIGS:
            v = [r[k] for r in rs]
            sp, rel = max(v) - min(v), (max(v) - min(v)) / min(v)
            line += f"{sp:18.6f} {rel:9.2e} "
            if rel > worst[k][1]:
                worst[k] = (sp, rel, f"{cell} {side}")
        print(line)
    for k, (sp, rel, where) in worst.items():
        print(f"widest {k} spread: {sp:.6f} ({rel:.2e} of the figure), {where}")


if __name__ == "__main__":
    main()
