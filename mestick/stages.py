"""Run `make` targets as named stages and print a table of minutes per stage.

    python -m mestick.stages pytest drc lvs ...
Every stage runs even if an earlier one failed (so the table is whole);
the exit code is non-zero if any failed.
"""
from __future__ import annotations

import os
import subprocess
import sys
import time


def main(stages: list[str]) -> int:
    rows, bad = [], 0
    jobs = os.environ.get("JOBS", str(os.cpu_count() or 1))
    for st in stages:
        print(f"==== stage {st} ====", flush=True)
        t0 = time.time()
        rc = subprocess.call(["make", "--no-print-directory", st, f"JOBS={jobs}"])
        dt = time.time() - t0
        rows.append((st, dt, rc))
        bad += rc != 0
    print("\n==== stage times ====")
    print(f"{'stage':<24}{'minutes':>9}  result")
    for st, dt, rc in rows:
        print(f"{st:<24}{dt / 60:>9.2f}  {'ok' if rc == 0 else 'FAILED'}")
    print(f"{'total':<24}{sum(r[1] for r in rows) / 60:>9.2f}  ({jobs} jobs)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
