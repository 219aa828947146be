"""Parasitic extraction with klayout-pex (kpex, 2.5D engine) for the kit's ihp_sg13g2.

klayout-pex lives in its own Python 3.12 venv (.venv-kpex, `make kpex-venv`):
it pins its own klayout wheel and needs a newer Python than the project venv.

    python -m mestick.extract [CELL ...] [--mode CC|RC] [--jobs N]

reads build/<t>/gds/<CELL>.gds (or, while the layout stage has not written it,
draws it with the same generator into build/<t>/pex/in/), writes the cell's CDL
beside it and the extracted netlist build/<t>/pex/<CELL>.spice (build output,
never committed). Tapless cells are extracted between two TAP cells, as sign-off
frames them, so their bulks are tied; the subckt keeps the cell's name.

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
from concurrent.futures import as_completed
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


def number_nets(text: str) -> str:
    """A canonical form of a kpex netlist: internal nets renumbered, coupling capacitors sorted.

    kpex numbers internal nets (\\$N) differently from run to run and writes its
    capacitors sorted by those numbers, so two extractions of one layout differ
    in names and line order while the circuit is the same; the characterizer's
    cache (characterize.inputs_key) would take each as a new netlist. Here the
    nets are numbered in the order they first appear (the device lines come in
    a stable order; continuation lines are joined, as kpex wraps lines by the
    length of the names), then the Cext lines are sorted by their two nets (each
    line with its nets in order) and value, and renumbered."""
    names: dict[str, str] = {}

    def sub(m):
        return names.setdefault(m.group(0), f"\\${len(names) + 1}")
    text = re.sub(r"\n\+\s*", " ", text)          # continuation lines joined (kpex wraps by name length)
    lines = re.sub(r"\\\$\d+", sub, text).split("\n")

    def key(net):
        m = re.fullmatch(r"\\\$(\d+)", net)
        return (0, int(m.group(1)), "") if m else (1, 0, net)
    caps = [i for i, ln in enumerate(lines) if re.match(r"Cext_\d+\s", ln)]
    if caps:
        rows = []
        for i in caps:
            _, a, b, *rest = lines[i].split()
            a, b = sorted((a, b), key=key)
            rows.append((key(a), key(b), rest, a, b))
        rows.sort(key=lambda r: (r[0], r[1], r[2]))
        for k, (i, (_, _, rest, a, b)) in enumerate(zip(caps, rows), 1):
            lines[i] = " ".join([f"Cext_{k}", a, b, *rest])
    return "\n".join(lines)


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
        text = number_nets(text)
        part = out.with_name(f".{out.name}.part")
        part.write_text(text)
        os.replace(part, out)
    return out


def library_cell(name: str, template_path: str, mode: str = "CC") -> Path:
    """Extract one library cell (the sizing the library uses) into build/<t>/pex/<name>.spice.

    The layout is build/<t>/gds/<name>.gds when the layout stage wrote one, else drawn here by
    the same generator (Euler placement, stick route, klayout.db) into build/<t>/pex/in/.
    """
    from . import cells, netlist, template
    from . import write_atomic
    t = template.load(template_path)
    pex = BUILD / t.name / "pex"
    c = cells.circuit(name, t)
    cdl = pex / "in" / f"{name}.cdl"
    write_atomic(cdl, netlist.to_cdl(c))
    gds = BUILD / t.name / "gds" / f"{name}.gds"
    if not gds.is_file():
        from .sizing import draw_layout
        gds, _area = draw_layout(name, t, c, pex / "in")
    return extract(name, gds, cdl, pex / f"{name}.spice", mode, c.port_names,
                   frame=None if t.tap_diffusion else t)


def _library_job(args):
    name, tp, mode = args
    t0 = time.time()
    try:
        return name, library_cell(name, tp, mode), None, time.time() - t0
    except MestickError as e:
        return name, None, str(e), time.time() - t0


def main(argv=None) -> int:
    from concurrent.futures import ProcessPoolExecutor
    from . import cells, template
    ap = argparse.ArgumentParser(prog="python -m mestick.extract", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--template", default=str(ROOT / "templates" / "sg13g2_8t.toml"))
    ap.add_argument("--mode", default="CC", choices=MODES)
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS") or os.cpu_count() or 1))
    args = ap.parse_args(argv)
    try:
        t = template.load(args.template)
        kpex_exe()
        for n in args.cells:
            if n not in cells.REGISTRY:
                raise cells.UnknownCell(f"unknown cell {n!r}; known cells: {', '.join(cells.REGISTRY)}")
        names = args.cells or [n for n in cells.names(t) if cells.circuit(n, t).devices]
        errors, t0 = [], time.time()
        with ProcessPoolExecutor(max(1, args.jobs)) as ex:
            futs = [ex.submit(_library_job, (n, str(args.template), args.mode)) for n in names]
            for i, f in enumerate(as_completed(futs), 1):
                n, out, err, dt = f.result()
                if err:
                    errors.append((n, err))
                print(f"[{i}/{len(names)}] {n}: {'FAILED ' + err if err else 'extracted'} ({dt:.1f} s; "
                      f"{time.time() - t0:.0f} s total)", flush=True)
        if errors:
            raise ExtractError(f"{len(errors)} of {len(names)} cells not extracted; first: {errors[0]}")
    except MestickError as e:
        print(f"mestick: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
