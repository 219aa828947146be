"""Why every bench runs ngspice with one thread (mestick.spice_run_dir): N copies of one functional
bench at once on the cores this process may use, with ngspice's default threads and with
`set num_threads=1`; prints wall and CPU seconds per run, and checks the waves are the same.

    .venv/bin/python bench/bench_ngspice_threads.py [CELL] [--copies 8]
    taskset -c 0,1 .venv/bin/python bench/bench_ngspice_threads.py DLATN_1 --copies 8   # a 2-core CI

Seen on 2 cores (KVM, 8 copies of the DLATN_1 bench, 1.0 s alone): 216 s wall and 41 CPU-s per run
with the default threads, 6 s and 1.0 CPU-s with one.
"""
from __future__ import annotations

import argparse
import os
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mestick import cells, functional, spice_run_dir, template  # noqa: E402


def deck(cell: str, tmp: Path) -> str:
    """The functional bench of `cell` (tt), written by mestick.functional on its pre-layout netlist."""
    from mestick import netlist
    t = template.load(str(ROOT / "templates" / "sg13g2_8t.toml"))
    c = cells.circuit(cell, t)
    nl = tmp / f"{cell}.spice"
    nl.write_text(netlist.to_spice(cells.build(cell, t)))
    f = functional.function_of(cell)
    vecs = functional.vectors(c.inputs, f.init, f.kind in ("latch", "icg"))
    ports = functional.subckt_ports(nl.read_text(), cell)
    try:
        functional.spice_transient(cell, nl, ports, c.inputs, c.outputs, vecs, "tt", tmp / "probe")
    except functional.FunctionalError as e:
        sys.exit(f"bench: {e}")
    return (tmp / "probe" / "bench.sp").read_text()


def run_copies(text: str, tmp: Path, copies: int, one_thread: bool) -> list[tuple[float, float, str]]:
    procs = []
    for k in range(copies):
        d = spice_run_dir(tmp / f"{'one' if one_thread else 'default'}{k}", one_thread)
        (d / "bench.sp").write_text(text)
        env = dict(os.environ, PDK="ihp-sg13g2")
        procs.append((d, time.time(), subprocess.Popen(["ngspice", "-b", "bench.sp"], cwd=d, env=env,
                                                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)))
    out = []
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    for d, t0, p in procs:
        p.wait()
        out.append((time.time() - t0, (d / "wave.txt").read_text()))
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (c1.ru_utime + c1.ru_stime - c0.ru_utime - c0.ru_stime) / copies
    return [(w, cpu, wave) for w, wave in out]


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell", nargs="?", default="DLATN_1")
    ap.add_argument("--copies", type=int, default=len(os.sched_getaffinity(0)) * 4)
    a = ap.parse_args()
    with tempfile.TemporaryDirectory(prefix="mestick_thr_") as d:
        tmp = Path(d)
        text = deck(a.cell, tmp)
        print(f"{a.cell}: {a.copies} copies at once on {len(os.sched_getaffinity(0))} cores")
        waves = {}
        for one in (False, True):
            rows = run_copies(text, tmp, a.copies, one)
            waves[one] = {r[2] for r in rows}
            print(f"  {'num_threads=1' if one else 'default threads':<16} wall per run "
                  f"{max(r[0] for r in rows):7.1f} s, CPU per run {rows[0][1]:6.1f} s")
        same = waves[False] == waves[True] and len(waves[True]) == 1
        print(f"  waves {'the same' if same else 'DIFFER'} in all runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
