"""Parasitic extraction with klayout-pex (kpex, 2.5D engine) for the kit's ihp_sg13g2.

klayout-pex lives in its own Python 3.12 venv (.venv-kpex, `make kpex-venv`):
it pins its own klayout wheel and needs a newer Python than the project venv.

    python -m mestick.extract [CELL ...] [--mode CC|RC] [--jobs N]

reads build/<t>/gds/<CELL>.gds and the schematic build/<t>/netlists/<CELL>.cdl
and writes build/<t>/pex/<CELL>.spice (build output, never committed).

kpex first runs the kit's LVS; an extraction whose LVS does not match is
refused (its parasitics would sit on the wrong nets).  kpex writes the subckt
ports in its own order (e.g. `VDD A Y VSS`); we rewrite only the .SUBCKT line
into the cell's order (outputs, inputs, VDD, VSS), and benches still read the
.subckt line rather than assume an order (`subckt_ports`).
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import BUILD, ROOT, MestickError

KPEX_VENV = ROOT / ".venv-kpex"
MODES = ("CC", "RC")


class ExtractError(MestickError):
    pass


def kpex_exe() -> Path:
    """The kpex executable: $MESTICK_KPEX, else .venv-kpex/bin/kpex; a missing one is a clear error."""
    env = os.environ.get("MESTICK_KPEX")
    exe = Path(env) if env else KPEX_VENV / "bin" / "kpex"
    if not exe.is_file() or not os.access(exe, os.X_OK):
        raise ExtractError(f"klayout-pex not found at {exe}: run `make kpex-venv`")
    if shutil.which("klayout") is None:
        raise ExtractError("kpex needs the `klayout` binary on PATH for its LVS step; it is not there")
    return exe


_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)


def subckt_ports(text: str, cell: str | None = None) -> list[str]:
    """Ports of the (named or first) .SUBCKT line, continuation lines joined."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        m = _SUBCKT.match(ln.strip())
        if m and (cell is None or m.group(1) == cell):
            ports = m.group(2).split()
            for nxt in lines[i + 1:]:
                if not nxt.startswith("+"):
                    break
                ports += nxt[1:].split()
            return [p for p in ports if "=" not in p]
    raise ExtractError(f"no .SUBCKT {cell or ''} line found".replace("  ", " "))


def reorder_ports(text: str, cell: str, order: list[str]) -> str:
    """Rewrite the .SUBCKT line of `cell` to port order `order` (same set of names, nothing else changes)."""
    have = subckt_ports(text, cell)
    if sorted(have) != sorted(order):
        raise ExtractError(f"{cell}: extracted ports {have} are not the cell's ports {order}")
    out, skip = [], False
    for ln in text.splitlines():
        m = _SUBCKT.match(ln.strip())
        if m and m.group(1) == cell:
            out.append(f".SUBCKT {cell} {' '.join(order)}")
            skip = True
            continue
        if skip and ln.startswith("+"):
            continue
        skip = False
        out.append(ln)
    return "\n".join(out) + "\n"


def lvs_matched(run_dir: Path) -> bool:
    logs = list(run_dir.rglob("*_lvs.log"))
    return any("Congratulations! Netlists match" in p.read_text(errors="replace") for p in logs)


def unfold_fingers(cdl_text: str) -> str:
    """The same schematic with every ng=k device written as k one-finger devices.

    kpex runs the kit's LVS with device combination off, so a layout's k parallel
    fingers only match k schematic devices; the circuit is the same.
    """
    from .netlist import _fmt, _si_um
    out = []
    for ln in cdl_text.splitlines():
        toks = ln.split()
        par = dict(t.split("=", 1) for t in toks[6:] if "=" in t) if toks and toks[0][:1] in "Mm" else {}
        ng = int(float(par.get("ng", 1))) * int(float(par.get("m", 1))) if par else 1
        if ng <= 1:
            out.append(ln)
            continue
        fw = _si_um(par["w"]) / ng
        for k in range(ng):
            new = dict(par, m="1", w=_fmt(round(fw, 4)), ng="1")
            out.append(" ".join([f"{toks[0]}_f{k}"] + toks[1:6] + [f"{a}={b}" for a, b in new.items()]))
    return "\n".join(out) + "\n"


def frame_inputs(cell: str, gds: Path, cdl: Path, template, tmp: Path) -> tuple[str, Path, Path]:
    """TAP | cell | TAP (as sign-off frames a tapless cell, so its bulks are tied as in a design):
    returns (frame name, frame GDS, frame CDL) in `tmp`."""
    import klayout.db as db
    from . import layout, signoff
    ly = layout.new_layout()
    ly.read(str(gds))
    if ly.cell("TAP") is None:
        layout.build_physical("TAP", template, ly)
    name = f"FRAME_{cell}"
    top = signoff.frame(ly, cell, "TAP", name)
    top.flatten(-1, True)          # kpex runs LVS hierarchically: the cell's pin labels must sit in the top cell
    fg, fc = tmp / f"{name}.gds", tmp / f"{name}.cdl"
    opt = db.SaveLayoutOptions()
    opt.add_cell(top.cell_index())
    ly.write(str(fg), opt)
    fc.write_text(signoff.framed_cdl(Path(cdl).read_text(), cell, name))
    return name, fg, fc


def extract(cell: str, gds: Path, cdl: Path, out: Path, mode: str = "CC", port_order: list[str] | None = None,
            threads: int = 1, keep: Path | None = None, frame=None) -> Path:
    """Extract `cell` from `gds` (schematic `cdl` for kpex's LVS) into the netlist file `out`.

    Runs in a temporary folder; only a finished, LVS-matched netlist is moved to `out`.
    `frame`: a template: extract the cell between two TAP cells (tapless cells), the
    subckt renamed back to `cell`. `keep`: a folder to keep kpex's run folder in, for debugging.
    """
    if mode not in MODES:
        raise ExtractError(f"unknown extraction mode {mode!r}; use one of {', '.join(MODES)}")
    gds, cdl = Path(gds), Path(cdl)
    for p, what in ((gds, "layout"), (cdl, "schematic")):
        if not p.is_file():
            raise ExtractError(f"{cell}: no {what} {p}")
    exe = kpex_exe()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"kpex_{cell}_") as tmp:
        tmp = Path(tmp)
        top = cell
        if frame is not None:
            top, gds, cdl = frame_inputs(cell, gds, cdl, frame, tmp)
        flat = tmp / f"{top}_fingers.cdl"
        flat.write_text(unfold_fingers(cdl.read_text()))
        cdl = flat
        cmd = [str(exe), "extract", "--pdk", "ihp_sg13g2", "--gds", str(gds.resolve()),
               "--schematic", str(cdl.resolve()), "--cell", top, "--2.5D", "--mode", mode,
               "--threads", str(threads), "--out-dir", str(tmp / "run")]
        r = subprocess.run(cmd, cwd=tmp, capture_output=True, text=True)
        (tmp / "run").mkdir(exist_ok=True)
        (tmp / "run" / "kpex_stdout.log").write_text(r.stdout + r.stderr)
        if keep is not None:
            shutil.rmtree(keep, ignore_errors=True)
            shutil.copytree(tmp / "run", keep)
        found = list((tmp / "run").glob(f"*/{top}_k25d_pex_netlist.spice"))
        if r.returncode != 0 or not found:
            tail = (r.stdout + r.stderr).strip().splitlines()[-3:]
            raise ExtractError(f"{cell}: kpex failed (exit {r.returncode}): {' | '.join(tail)}")
        if not lvs_matched(tmp / "run"):
            raise ExtractError(f"{cell}: kpex LVS does not match the schematic; no extraction written")
        text = found[0].read_text()
        if top != cell:
            text = re.sub(rf"^(\.(?:SUBCKT|ENDS))\s+{re.escape(top)}\b", rf"\1 {cell}", text, flags=re.M | re.I)
        if port_order:
            text = reorder_ports(text, cell, port_order)
        part = out.with_name(f".{out.name}.part")
        part.write_text(text)
        os.replace(part, out)
    return out


def extract_cells(names: list[str], gds_dir: Path, cdl_dir: Path, out_dir: Path, mode: str = "CC",
                  jobs: int | None = None, port_orders: dict | None = None, log=print, frame=None) -> dict[str, Path]:
    """Extract many cells in parallel (one kpex process per cell). Returns {cell: netlist}."""
    kpex_exe()
    jobs = jobs or os.cpu_count() or 1
    done, errors = {}, []
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(extract, n, Path(gds_dir) / f"{n}.gds", Path(cdl_dir) / f"{n}.cdl",
                          Path(out_dir) / f"{n}.spice", mode, (port_orders or {}).get(n), 1, None, frame): n for n in names}
        for i, f in enumerate(as_completed(futs), 1):
            n = futs[f]
            try:
                done[n] = f.result()
                log(f"[{i}/{len(names)}] {n}: extracted ({mode}) in {time.time() - t0:.0f} s total", flush=True)
            except MestickError as e:
                errors.append(str(e))
                log(f"[{i}/{len(names)}] {n}: FAILED", flush=True)
    if errors:
        raise ExtractError("; ".join(errors))
    return done


def main(argv=None) -> int:
    from . import cells, template
    ap = argparse.ArgumentParser(prog="python -m mestick.extract", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--template", default=str(ROOT / "templates" / "sg13g2_8t.toml"))
    ap.add_argument("--mode", default="CC", choices=MODES)
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    args = ap.parse_args(argv)
    try:
        t = template.load(args.template)
        gds_dir = BUILD / t.name / "gds"
        names = args.cells or [n for n in cells.names() if (gds_dir / f"{n}.gds").is_file()
                               and cells.circuit(n, t).devices]
        if not names:
            raise ExtractError(f"no cell layouts in {gds_dir}: run `make layout` first")
        orders = {n: cells.circuit(n, t).port_names for n in names}
        extract_cells(names, gds_dir, BUILD / t.name / "netlists", BUILD / t.name / "pex", args.mode,
                      args.jobs, orders, frame=None if t.tap_diffusion else t)
    except MestickError as e:
        print(f"mestick: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
