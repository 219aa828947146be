"""Sign-off with the kit's own decks: KLayout DRC (full deck, --no_density) and LVS.

    python -m mestick.signoff drc [cells]      each cell framed between TAP cells
    python -m mestick.signoff lvs [cells]      each cell framed, against a framed schematic
    python -m mestick.signoff array            the abutment array (every pair, both orders, flipped rows)
    python -m mestick.signoff xor              no cell equals a kit cell (Activ, GatPoly, Metal1)

Rules kept here, never bent:
  * run_drc.py always runs the full deck (main + the "extra" rules): --disable_extra_rules is
    never passed, and --no_density only because a lone cell cannot meet the density rules.
  * DRC errors are counted from the .lyrdb (klayout.rdb), not from the exit code.
  * run_lvs.py exits 0 on a mismatch, so the result is read from the .lvsdb cross-reference
    and the log; both must say "match".
Cells run as parallel processes (JOBS); one progress line per finished job.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import BUILD, MestickError
from . import layout as L

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
RUN_DRC = KIT / "libs.tech/klayout/tech/drc/run_drc.py"
RUN_LVS = KIT / "libs.tech/klayout/tech/lvs/run_lvs.py"
KIT_GDS = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


class SignoffError(MestickError):
    pass


def kit_python() -> str:
    exe = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if not Path(exe).exists():
        raise SignoffError(f"PYTHON_EXE ({exe}) is missing: the kit's decks need it")
    for f in (RUN_DRC, RUN_LVS):
        if not f.exists():
            raise SignoffError(f"kit deck not found: {f} (PDK_ROOT={PDK_ROOT})")
    return exe


def jobs() -> int:
    return int(os.environ.get("JOBS") or os.cpu_count() or 1)


# ------------------------------------------------------------------ framing
def frame(ly: db.Layout, cell: str, tap: str = "TAP", name: str | None = None) -> db.Cell:
    """TAP | cell | TAP in one row: a tapless cell's bulks are tied as they will be in a design."""
    top = ly.create_cell(name or f"FRAME_{cell}")
    x = 0
    for c in (tap, cell, tap):
        top.insert(db.CellInstArray(ly.cell(c).cell_index(), db.Trans(x, 0)))
        x += L.cell_width(ly, c)
    return top


def framed_cdl(cdl_text: str, cell: str, name: str | None = None) -> str:
    """The cell's CDL with its subcircuit renamed to the frame: TAP cells add no devices."""
    name = name or f"FRAME_{cell}"
    out, n = re.subn(rf"^\.SUBCKT\s+{re.escape(cell)}\b", f".SUBCKT {name}", cdl_text, flags=re.M | re.I)
    if n != 1:
        raise SignoffError(f"{cell}: no .SUBCKT {cell} in its CDL")
    return out


# ------------------------------------------------------------------ DRC
@dataclass
class DrcResult:
    name: str
    errors: int = -1
    rules: dict[str, int] = field(default_factory=dict)
    seconds: float = 0.0
    report: str = ""
    markers: list = field(default_factory=list)   # (rule, db.DBox) for placing errors on cells

    @property
    def clean(self) -> bool:
        return self.errors == 0


def count_lyrdb(path: Path) -> tuple[int, dict[str, int], list]:
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("")
    r.load(str(path))
    rules: dict[str, int] = {}
    markers = []
    for it in r.each_item():
        name = r.category_by_id(it.category_id()).name().strip("'")
        rules[name] = rules.get(name, 0) + 1
        box = db.DBox()
        for v in it.each_value():
            for kind in ("box", "edge_pair", "polygon", "edge"):
                if getattr(v, f"is_{kind}")():
                    box += getattr(v, kind)().bbox()
                    break
        markers.append((name, box))
    return sum(rules.values()), rules, markers


def run_drc(gds: Path, topcell: str, run_dir: Path) -> DrcResult:
    """The kit's full DRC deck on one top cell; errors counted from the .lyrdb."""
    exe = kit_python()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    t0 = time.time()
    cmd = [exe, str(RUN_DRC), f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}", "--no_density"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    (run_dir / "run_drc.stdout").write_text(p.stdout + p.stderr)
    res = DrcResult(topcell, seconds=time.time() - t0)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise SignoffError(f"{topcell}: run_drc.py wrote no .lyrdb (exit {p.returncode}); see {run_dir}/run_drc.stdout")
    total, rules, markers = 0, {}, []
    for f in dbs:
        n, r, m = count_lyrdb(f)
        total += n
        markers += m
        for k, v in r.items():
            rules[k] = rules.get(k, 0) + v
    res.errors, res.rules, res.markers, res.report = total, rules, markers, str(dbs[-1])
    if total == 0 and p.returncode != 0:
        raise SignoffError(f"{topcell}: run_drc.py exited {p.returncode} with an empty report; see {run_dir}/run_drc.stdout")
    return res


# ------------------------------------------------------------------ LVS
@dataclass
class LvsResult:
    name: str
    match: bool = False
    seconds: float = 0.0
    detail: str = ""


def _name(x) -> str:
    if x is None:
        return "?"
    for a in ("expanded_name", "name"):
        v = getattr(x, a, None)
        if v is not None:
            v = v() if callable(v) else v
            if v:
                return str(v)
    return "?"


def lvsdb_match(path: Path) -> tuple[bool, str]:
    """True only if every circuit pair and every net, device and pin pair in the cross-reference matches."""
    lvs = db.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    if xref is None:
        return False, "no cross-reference in the .lvsdb"
    bad = []
    pairs = 0
    for cp in xref.each_circuit_pair():
        pairs += 1
        a, b = cp.first(), cp.second()
        nm_ = _name(a or b)
        if cp.status() != db.NetlistCrossReference.Match:
            bad.append(f"circuit {nm_}: {cp.status()}")
        for kind, it in (("net", xref.each_net_pair(cp)), ("device", xref.each_device_pair(cp)),
                         ("pin", xref.each_pin_pair(cp))):
            for pp in it:
                if pp.status() not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning):
                    bad.append(f"{kind} {_name(pp.first() or pp.second())}: {pp.status()}")
    if pairs == 0:
        return False, "no circuits compared"
    return not bad, "; ".join(bad[:6])


def run_lvs(gds: Path, topcell: str, cdl: Path, run_dir: Path) -> LvsResult:
    exe = kit_python()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    t0 = time.time()
    cmd = [exe, str(RUN_LVS), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={topcell}", f"--run_dir={run_dir}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    (run_dir / "run_lvs.stdout").write_text(p.stdout + p.stderr)
    res = LvsResult(topcell, seconds=time.time() - t0)
    lvsdbs = sorted(run_dir.glob("*.lvsdb"))
    logs = [f for f in run_dir.glob("*.log") if not f.name.startswith("lvs_run")]
    log_ok = any("Congratulations! Netlists match" in f.read_text(errors="replace") for f in logs)
    if not lvsdbs:
        res.detail = f"no .lvsdb written (exit {p.returncode}); see {run_dir}"
        return res
    ok, why = lvsdb_match(lvsdbs[0])
    res.match = ok and log_ok
    res.detail = why if not ok else ("" if log_ok else "the log does not say the netlists match")
    return res
