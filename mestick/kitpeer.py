"""The kit's nearest cells on our sizing bench: the budgets of the sizing's specification.

Each mestick cell with a clock arc has a kit peer (clockquality.PEERS: the nearest sg13g2_stdcell
cell and its pin map). The peer is cut out of the kit's GDS into a file of its own and extracted by
the same kpex 2.5D (CC) run as our cells (extract.extract; the kit's own LVS must match its CDL):
measurement only, its geometry is never reused. Its extracted netlist then runs on OUR cell's
sizing bench (sizing.deck with the peer's subckt and pins, pins we have not held at a level) at the
sizing corners, so both sides carry wiring and see one input ramp, load and energy window.

Table: sizing/KIT.csv, one row per mestick cell (committed; the same for every row template: the
bench's load and ramp depend on our cell's drive alone; `make sizing` writes it,
`make sizing-check` measures it again and compares, KIT_TOL). Area is the kit cell's LEF SIZE.

    python -m mestick.kitpeer [CELL ...] [--template T] [--jobs N] [--check]
"""
from __future__ import annotations

import argparse
import csv
import io
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import BUILD, ROOT, MestickError

KIT_TOL = 0.005           # relative: a re-measured figure within 0.5 % of the committed one (ngspice
#                           and kpex are deterministic here; the table rounds to 0.01 ps / 0.001 fF)
FIGURES = ("tplh_ps", "tphl_ps", "tr_ps", "tf_ps", "imb", "cin_ff", "energy_fj", "leak_nw")


class KitPeerError(MestickError):
    pass


def kit_dir() -> Path:
    from .sizing import pdk_root
    return pdk_root() / "libs.ref" / "sg13g2_stdcell"


def peer(cell: str):
    from .clockquality import PEERS
    if cell not in PEERS:
        raise KitPeerError(f"{cell}: no kit peer (clockquality.PEERS)")
    return PEERS[cell]


def kit_area(kit: str) -> float:
    """The kit cell's area from its LEF SIZE (um2)."""
    text = (kit_dir() / "lef" / "sg13g2_stdcell.lef").read_text()
    m = re.search(rf"^MACRO {re.escape(kit)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M | re.S)
    if not m:
        raise KitPeerError(f"no MACRO {kit} with a SIZE in the kit's LEF")
    return round(float(m.group(1)) * float(m.group(2)), 4)


def extract_peer(kit: str, work: Path | None = None) -> Path:
    """The kit cell's extracted netlist, build/kit/pex/<kit>.spice (made once; kpex 2.5D CC)."""
    import klayout.db as db
    from . import extract
    work = Path(work or BUILD / "kit" / "pex")
    out = work / f"{kit}.spice"
    if out.is_file():
        return out
    src = work / "in"
    src.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.read(str(kit_dir() / "gds" / "sg13g2_stdcell.gds"))
    c = ly.cell(kit)
    if c is None:
        raise KitPeerError(f"no cell {kit} in the kit's GDS")
    opt = db.SaveLayoutOptions()
    opt.add_cell(c.cell_index())
    gds = src / f"{kit}.gds"
    ly.write(str(gds), opt)
    text = (kit_dir() / "cdl" / "sg13g2_stdcell.cdl").read_text()
    m = re.search(rf"^\.SUBCKT {re.escape(kit)} .*?^\.ENDS", text, re.M | re.S | re.I)
    if not m:
        raise KitPeerError(f"no .SUBCKT {kit} in the kit's CDL")
    cdl = src / f"{kit}.cdl"
    cdl.write_text(m.group(0) + "\n")
    return extract.extract(kit, gds, cdl, out)


def measure(cell: str, work: Path) -> dict:
    """One row: the kit peer of `cell` on `cell`'s sizing bench at every sizing corner."""
    from . import sizing
    pr = peer(cell)
    nl = extract_peer(pr.kit)
    load = sizing.LOAD_FF.get(sizing.drive_of(cell)) or sizing.LOAD_FF[1] * sizing.drive_of(cell)
    row = {"cell": cell, "kit": pr.kit, "area_um2": kit_area(pr.kit)}
    for corner in sizing.CORNERS:
        r = sizing.simulate(cell, nl, corner, load, Path(work) / cell / corner, None,
                            subckt=pr.kit, pins=pr.pins, tie=pr.tie)
        for k in ("tplh", "tphl", "tr", "tf"):
            row[f"{corner}_{k}_ps"] = round(r[k], 2)
        row[f"{corner}_imb"] = round(r["imb"], 4)
        row[f"{corner}_cin_ff"] = round(r["cin"], 3)
        row[f"{corner}_energy_fj"] = round(r["energy"], 3)
        row[f"{corner}_leak_nw"] = round(r["leak"], 4)
    return row


def _extract_job(kit):
    try:
        extract_peer(kit)
        return kit, None
    except MestickError as e:
        return kit, str(e)


def _job(args):
    cell, work = args
    try:
        return cell, measure(cell, Path(work)), None
    except MestickError as e:
        return cell, None, str(e)


def table_path(t=None) -> Path:
    from .sizing import TABLES
    return TABLES / "KIT.csv"


def header() -> list[str]:
    from . import sizing
    return ["# mestick sizing budgets: the kit's nearest cell (clockquality.PEERS), cut from the kit's GDS, "
            "extracted by the same kpex 2.5D run as ours, on our cell's sizing bench (mestick/kitpeer.py)",
            f"# input ramp 20-80 {sizing.SLEW_2080} ps, load by our cell's drive {sizing.LOAD_FF} fF; "
            "energy per clock cycle from VDD and the inputs; area from the kit's LEF"]


def write(t, rows: list[dict], path: Path | None = None) -> Path:
    from . import write_atomic
    path = Path(path or table_path(t))
    buf = io.StringIO()
    buf.write("\n".join(header()) + "\n")
    w = csv.DictWriter(buf, fieldnames=list(rows[0]), lineterminator="\n")
    w.writeheader()
    for r in rows:
        w.writerow(r)
    write_atomic(path, buf.getvalue())
    return path


def read(t=None, path: Path | None = None) -> dict:
    """{cell: row} of the committed budgets (KitPeerError when there is none)."""
    path = Path(path or table_path(t))
    if not path.is_file():
        raise KitPeerError(f"no kit budget table {path}: run `make sizing` (python -m mestick.kitpeer)")
    lines = [ln for ln in path.read_text().splitlines() if not ln.startswith("#")]
    return {r["cell"]: r for r in csv.DictReader(lines)}


def run(names: list[str], t, jobs: int, log=print) -> list[dict]:
    work = BUILD / "kit" / "bench"
    rows, errors = {}, []
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        # each kit cell is extracted once, before the benches (two of our cells can share one peer)
        for kit, err in ex.map(_extract_job, sorted({peer(n).kit for n in names})):
            if err:
                raise KitPeerError(f"{kit}: {err}")
            log(f"kitpeer: {kit} extracted", flush=True)
        for cell, row, err in ex.map(_job, [(n, str(work)) for n in names]):
            if err:
                errors.append(f"{cell}: {err}")
                log(f"kitpeer: {cell}: FAILED {err}", flush=True)
                continue
            rows[cell] = row
            log(f"kitpeer: {cell} ~ {row['kit']}: cin tt {row['tt_cin_ff']} fF, energy tt {row['tt_energy_fj']} fJ, "
                f"delay tt {row['tt_tplh_ps']} / {row['tt_tphl_ps']} ps", flush=True)
    if errors:
        raise KitPeerError(f"{len(errors)} kit peers failed; first: {errors[0]}")
    return [rows[n] for n in names]


def compare(committed: dict, fresh: dict, tol: float = KIT_TOL) -> list[str]:
    """Differences between two {cell: row} tables beyond `tol` (relative), one line each."""
    from .sizing import CORNERS
    bad = []
    for cell, f in fresh.items():
        c = committed.get(cell)
        if c is None:
            bad.append(f"{cell}: not in the committed table")
            continue
        if c["kit"] != f["kit"]:
            bad.append(f"{cell}: peer {c['kit']} committed, {f['kit']} now")
        for k in ["area_um2"] + [f"{corner}_{x}" for corner in CORNERS for x in FIGURES]:
            a, b = float(c[k]), float(f[k])
            scale = max(abs(a), abs(b))
            if k.endswith("_imb") or k.endswith("_leak_nw"):
                scale = max(scale, 0.01)           # small absolute figures: 0.5 % of at least 0.01
            if abs(a - b) > tol * scale:
                bad.append(f"{cell} {k}: committed {a}, measured {b}")
    return bad


def main(argv=None) -> int:
    from . import netlist, sizing, template
    ap = argparse.ArgumentParser(prog="python -m mestick.kitpeer", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--template", default=str(ROOT / "templates" / "sg13g2_8t.toml"))
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS") or os.cpu_count() or 1))
    ap.add_argument("--check", action="store_true", help="measure again and compare with the committed table")
    args = ap.parse_args(argv)
    try:
        t = template.load(args.template)
        netlist.use_template(t)
        names = args.cells or sizing.logic_cells(t)
        rows = run(names, t, args.jobs)
        if args.check:
            bad = compare(read(t), {r["cell"]: r for r in rows})
            if bad:
                raise KitPeerError(f"{len(bad)} kit budget figures differ from {table_path(t)}: " + "; ".join(bad[:5]))
            print(f"kitpeer: {len(rows)} kit peers measured again, every figure within {KIT_TOL:.1%} of {table_path(t)}")
        else:
            if table_path(t).is_file():      # one table for every height: merge into the committed one
                old = read(t)
                old.update({r["cell"]: r for r in rows})
                rows = [old[n] for n in sizing.logic_cells() if n in old]
            print(f"kitpeer: wrote {write(t, rows)}")
    except MestickError as e:
        print(f"mestick: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
