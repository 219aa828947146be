"""Run `make` targets as named stages and print a table of minutes per stage.

    python -m mestick.stages pytest drc lvs ... drc@sg13g2_7t ...
A stage `target@name` runs the target on templates/<name>.toml (TEMPLATE=...).
Every stage runs even if an earlier one failed (so the table is whole);
the exit code is non-zero if any failed.
"""
from __future__ import annotations

import os
import resource
import subprocess
import sys
import time


def _cpu() -> float:
    """CPU seconds (user + system) of every finished child process so far."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main(stages: list[str]) -> int:
    rows, bad = [], 0
    cores = len(os.sched_getaffinity(0))      # the cores this run may use (nproc), not the machine's
    jobs = os.environ.get("JOBS", str(cores))
    for st in stages:
        print(f"==== stage {st} ====", flush=True)
        t0, c0 = time.time(), _cpu()
        target, _, tmpl = st.partition("@")
        extra = [f"TEMPLATE=templates/{tmpl}.toml"] if tmpl else []
        rc = subprocess.call(["make", "--no-print-directory", target, f"JOBS={jobs}"] + extra)
        dt = time.time() - t0
        rows.append((st, dt, rc, _cpu() - c0))
        bad += rc != 0
    print("\n==== stage times ====")
    print(f"{'stage':<24}{'minutes':>9}{'CPU min':>9}  result")
    for st, dt, rc, cpu in rows:
        print(f"{st:<24}{dt / 60:>9.2f}{cpu / 60:>9.2f}  {'ok' if rc == 0 else 'FAILED'}")
    print(f"{'total':<24}{sum(r[1] for r in rows) / 60:>9.2f}{sum(r[3] for r in rows) / 60:>9.2f}  "
          f"({jobs} jobs, {cores} of {os.cpu_count()} cores)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
