"""The damage suite's ledger: every damaged copy that a check must refuse says what caught it.

A damage case calls `record(case, check, caught, template, detail)` where its verdict is made: the
line `damage <case> [<template>]: caught by <check>` (or `NOT caught`) goes to the console and, when
$MESTICK_DAMAGE_LOG names a file, one JSON line is appended to it (a single O_APPEND write, so the
workers of a pool or of pytest-xdist do not interleave). `python -m mestick.stages` empties that file
at its start and, after the stage table, prints the damage table: every case that EXPECTED asks of
the stages it ran, with its check and verdict. A case that was not caught, or never reported (its
stage did not run it), fails the run.
"""
from __future__ import annotations

import json
import os
from pathlib import Path

LEDGER_ENV = "MESTICK_DAMAGE_LOG"
DEFAULT = "sg13g2_8t"      # the template of a stage without @name (the Makefile's TEMPLATE)

# make target -> the damage cases (case, the check that must catch it) its stage must report caught,
# on each height it runs on
EXPECTED: dict[str, tuple[tuple[str, str], ...]] = {
    "pytest": (("MXT2 order with pin A blocked", "pin access"),
               ("CLKSWITCH model posedge I0", "Icarus model check")),
    "functional": (("DLATP_1 D<->G", "Verilog compare"),
                   ("CKMUX2_1 S<->I1", "simulation")),
    "drc": (("m1_spacing", "DRC"), ("poly_spacing", "DRC")),
    "lvs": (("inner_cut", "LVS"), ("feedback_contact", "LVS"),
            ("tap_no_ntap", "LVS"), ("tap_no_ptap", "LVS")),
    "liberty-ci": (("Liberty delay halved", "re-simulation"),),
    "block-damage": (("LEF pin moved", "LEF-vs-layout check"),),
    "clkswitch": (("CKMUX2_1 in place of CLKSWITCH", "glitch bench"),),
    "icg-glitch": (("ICGP_1 latch open while GCLK is on", "ICG glitch bench"),),
}


def record(case: str, check: str, caught: bool, template: str = "", detail: str = "") -> None:
    """Say on the console what caught (or missed) a damage case, and append it to the ledger."""
    where = f" [{template}]" if template else ""
    print(f"damage {case}{where}: {'caught by ' + check if caught else 'NOT caught by ' + check}"
          + (f" ({detail})" if detail else ""), flush=True)
    path = os.environ.get(LEDGER_ENV)
    if not path:
        return
    line = json.dumps({"case": case, "check": check, "caught": bool(caught), "template": template,
                       "detail": detail[:300]}) + "\n"
    fd = os.open(path, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
    try:
        os.write(fd, line.encode())
    finally:
        os.close(fd)


def read(path: Path) -> list[dict]:
    if not Path(path).is_file():
        return []
    return [json.loads(x) for x in Path(path).read_text().splitlines() if x.strip()]


def verdicts(stages: list[tuple[str, str, str]], records: list[dict]) -> list[tuple[str, str, str, str]]:
    """[(stage, case, check, result)] for every case EXPECTED of the stages run, given as (stage, make
    target, template name); result is 'caught', 'NOT caught' or 'not reported'. A case recorded more
    than once (a corner each) counts as caught only if every record of it is."""
    rows = []
    for stage, target, tname in stages:
        for case, check in EXPECTED.get(target, ()):
            got = [r for r in records if r["case"] == case and r["template"] == tname]
            res = ("not reported" if not got else
                   "caught" if all(r["caught"] and r["check"] == check for r in got) else "NOT caught")
            rows.append((stage, case, check, res))
    return rows


def table(rows: list[tuple[str, str, str, str]]) -> str:
    out = ["", "==== damage cases ====", f"{'stage':<24}{'case':<36}{'caught by':<22}result"]
    out += [f"{s:<24}{c:<36}{k:<22}{r}" for s, c, k, r in rows]
    n = sum(r[3] == "caught" for r in rows)
    out.append(f"{n} of {len(rows)} damage cases caught")
    return "\n".join(out)
