"""Command line: python -m mestick <stage> [cells...]   (see README)."""
from __future__ import annotations

import argparse
import os
import sys
import tempfile
from pathlib import Path

from . import BUILD, MestickError


def write_atomic(path: Path, text: str) -> None:
    """Write via a temporary file in the same folder, so nothing half-written is left behind."""
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise


def cmd_netlist(args):
    from . import cells, netlist, template
    t = template.load(args.template)
    names = args.cells or cells.names()
    out = Path(args.out or BUILD / t.name / "netlists")
    for i, name in enumerate(names, 1):
        m = cells.build(name, t)
        c = netlist.to_circuit(m)
        write_atomic(out / f"{name}.cdl", netlist.to_cdl(c))
        write_atomic(out / f"{name}.spice", netlist.to_spice(m))
        print(f"[{i}/{len(names)}] {name}: {len(c.devices)} devices", flush=True)


def cmd_verilog(args):
    from . import cells, template, verilog
    t = template.load(args.template)
    names = args.cells or cells.names()
    out = Path(args.out or BUILD / t.name / "verilog")
    circuits = []
    for i, name in enumerate(names, 1):
        c = cells.circuit(name, t)
        circuits.append(c)
        write_atomic(out / f"{name}.v", verilog.model(c))
        print(f"[{i}/{len(names)}] {name}.v", flush=True)
    write_atomic(out / f"mestick_{t.name}.v", verilog.library(circuits))
    print(f"library: {out / f'mestick_{t.name}.v'}")


def cmd_functional(args):
    import time
    from . import cells, functional, template
    t = template.load(args.template)
    names = args.cells or cells.names()
    for n in names:
        if n not in cells.REGISTRY:
            raise cells.UnknownCell(f"unknown cell {n!r}; known cells: {', '.join(cells.REGISTRY)}")
    corners = args.corners.split(",")
    netdir = Path(args.netlist_dir or BUILD / t.name / "netlists")
    work = Path(args.out or BUILD / t.name / ("functional" if not args.netlist_dir else "functional_" + netdir.name))
    jobs = args.jobs or int(os.environ.get("JOBS") or os.cpu_count() or 1)
    t0 = time.time()
    res, faults = functional.run(names, corners, args.template, netdir, work, jobs, faults=not args.no_faults)
    dt = time.time() - t0
    text = functional.report(res, faults, corners, dt)
    write_atomic(work / "report.md", text)
    print(text)
    bad = [f"{r.cell}/{r.corner}" for r in res if not r.ok]
    missed = [r.cell for r in faults if not functional.caught(r)]
    if bad or missed:
        raise functional.FunctionalError(
            "functional check failed: " + ", ".join(bad + [f"damage case {m} not caught" for m in missed]))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="mestick")
    ap.add_argument("--template", default="templates/sg13g2_8t.toml")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("netlist", help="write CDL and SPICE of cells")
    p.add_argument("cells", nargs="*")
    p.add_argument("--out")
    p.set_defaults(fn=cmd_netlist)
    p = sub.add_parser("verilog", help="write the Verilog models (specify blocks) and the library file")
    p.add_argument("cells", nargs="*")
    p.add_argument("--out")
    p.set_defaults(fn=cmd_verilog)
    p = sub.add_parser("functional", help="pre-layout functional check: ngspice vs Icarus on the same vectors")
    p.add_argument("cells", nargs="*")
    p.add_argument("--corners", default="tt,ss", help="comma list of tt,ss")
    p.add_argument("--netlist-dir", help="folder of <CELL>.spice to check instead of the exported netlists "
                                         "(e.g. extracted ones; port order is read from each .subckt)")
    p.add_argument("--no-faults", action="store_true", help="skip the two damage cases")
    p.add_argument("--jobs", type=int, help="parallel simulations (default: $JOBS or nproc)")
    p.add_argument("--out")
    p.set_defaults(fn=cmd_functional)
    args = ap.parse_args(argv)
    try:
        args.fn(args)
    except MestickError as e:
        print(f"mestick: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
