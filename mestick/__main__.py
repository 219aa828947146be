"""Command line: python -m mestick <stage> [cells...]   (see README)."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from . import BUILD, MestickError, write_atomic  # noqa: F401  (write_atomic: the stages below write with it)


def cmd_netlist(args):
    from . import cells, netlist, template
    t = template.load(args.template)
    names = args.cells or cells.names(t)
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
    names = args.cells or cells.names(t)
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
    names = args.cells or cells.names(t)
    for n in names:
        if n not in cells.REGISTRY:
            raise cells.UnknownCell(f"unknown cell {n!r}; known cells: {', '.join(cells.REGISTRY)}")
    corners = args.corners.split(",")
    netdir = Path(args.netlist_dir or BUILD / t.name / "netlists").resolve()   # ngspice runs in the work folder
    work = Path(args.out or BUILD / t.name / ("functional" if not args.netlist_dir else "functional_" + netdir.name))
    jobs = args.jobs or int(os.environ.get("JOBS") or os.cpu_count() or 1)
    t0 = time.time()
    res = functional.run(names, corners, args.template, netdir, work, jobs)
    dt = time.time() - t0
    title = (f"Post-layout functional check (netlists in {netdir})" if args.netlist_dir
             else "Pre-layout functional check")
    text = functional.report(res, corners, dt, title)
    write_atomic(work / "report.md", text)
    print(text)
    bad = [f"{r.cell}/{r.corner}" for r in res if not r.ok]
    if bad:
        raise functional.FunctionalError("functional check failed: " + ", ".join(bad))


def _stick_one(job):
    """One cell: search, route, render (runs in a worker process)."""
    name, tpath = job
    from . import cells, euler, template
    t = template.load(tpath)
    c = cells.circuit(name, t)
    if not c.devices:
        return name, None, "no devices: drawn by the layout stage"
    try:
        r = euler.place(c, t)
    except MestickError as e:
        return name, None, str(e)
    return name, (r.stick.to_text(), r.stick.to_svg(), r.stick.to_json(), r.ncols, r.stick.width_sites,
                  r.routed, r.orders, r.exhaustive, r.seconds, sorted(r.stick.m2_reasons), r.strict), None


def cmd_stick(args):
    """Euler search + stick router: reports/sticks/<CELL>.{txt,svg} and build/<t>/sticks/<CELL>.json."""
    from multiprocessing import Pool
    from . import ROOT, cells, template
    t = template.load(args.template)
    names = args.cells or cells.names(t)
    for n in names:
        if n not in cells.REGISTRY:
            raise cells.UnknownCell(f"unknown cell {n!r}; known cells: {', '.join(cells.REGISTRY)}")
    rep = Path(args.reports or ROOT / "reports" / "sticks" / t.name)
    out = Path(args.out or BUILD / t.name / "sticks")
    jobs = args.jobs or int(os.environ.get("JOBS") or os.cpu_count() or 1)
    # the cells this template does not offer are placed too: each must still fail, with its reason
    not_offered = dict(t.not_offered) if not args.cells else {}
    errors, rows, refused = [], [], {}
    todo = names + list(not_offered)
    with Pool(min(jobs, len(todo)) or 1) as pool:
        for i, (name, res, err) in enumerate(pool.imap(_stick_one, [(n, str(t.path)) for n in todo]), 1):
            if name in not_offered:
                if res is not None:
                    errors.append(f"{name} places on {t.name} now: take it off [library] not_offered in {t.path.name}")
                else:
                    refused[name] = err
                    print(f"[{i}/{len(todo)}] {name}: not offered on {t.name} ({not_offered[name]}); "
                          f"the generator still says: {err}", flush=True)
                continue
            if res is None:
                print(f"[{i}/{len(todo)}] {name}: {err}", flush=True)
                if not err.startswith("no devices"):
                    errors.append(err)
                continue
            txt, svg, js, ncols, sites, routed, orders, exh, sec, m2, strict = res
            if not strict:
                txt += ("note: no placement keeps every pin access point clear of other nets' gate pads; "
                        "this one uses the plain Metal1 access rule\n")
            write_atomic(rep / f"{name}.txt", txt)
            write_atomic(rep / f"{name}.svg", svg)
            write_atomic(out / f"{name}.json", js)
            rows.append((name, ncols, sites, orders, routed, exh, sec, m2))
            print(f"[{i}/{len(todo)}] {name}: {ncols} columns, {sites} sites, {routed} candidates scored "
                  f"({orders} orders{'' if exh else ', bounded'}), {sec:.2f} s"
                  + (f", Metal2: {', '.join(m2)}" if m2 else "")
                  + ("" if strict else ", pin access: plain Metal1 rule (no gate-pad clearance)"), flush=True)
    if errors:
        raise MestickError(f"{len(errors)} cell(s) could not be placed: " + "; ".join(errors))
    if not args.cells:
        lines = [f"# Stick diagrams ({t.name})", "",
                 "Written by `make sticks` (mestick/euler.py, mestick/stick.py). Width = (columns + 1) gate "
                 f"pitches ({t.gate_pitch} um) on the {t.site_width} um site grid.", "",
                 "| cell | columns | sites | width um | Metal2 nets (reasons in CELL.txt) |", "|---|---:|---:|---:|---|"]
        for name, ncols, sites, orders, routed, exh, sec, m2 in rows:
            lines.append(f"| {name} | {ncols} | {sites} | {sites * t.site_width:.2f} | {', '.join(m2) or '-'} |")
        if refused:
            lines += ["", f"Not offered on {t.name} ([library] not_offered in {t.path.name}); the generator's "
                      "own words from this run:", ""]
            lines += [f"* {n}: {not_offered[n]} -- `{refused[n]}`" for n in sorted(refused)]
        write_atomic(rep / "README.md", "\n".join(lines) + "\n")


# ---- characterize / liberty / clockquality (mestick/characterize.py, liberty.py, clockquality.py)
def _corners(args):
    from .characterize import CORNERS
    return list(CORNERS) if args.corner == ["all"] else (args.corner or ["typ_1p20V_25C"])


def cmd_characterize(args):
    from . import cells, characterize, template
    t = template.load(args.template)
    names = args.cells or cells.names(t)
    nl = Path(args.netlists or BUILD / t.name / "netlists")
    out = Path(args.out or BUILD / t.name / "char")
    lef = BUILD / t.name / "lef"
    minutes = characterize.characterize(names, nl, _corners(args), out, jobs=args.jobs,
                                        site=t.site_width, height=t.height, lef_dir=lef if lef.is_dir() else None,
                                        force=args.force)
    print(f"characterized {len(names)} cells x {len(_corners(args))} corner(s) in {minutes:.2f} min")
    from . import pinpower
    minutes = pinpower.characterize(names, nl, _corners(args), out, jobs=args.jobs, force=args.force)
    print(f"input-pin power of {len(names)} cells x {len(_corners(args))} corner(s) in {minutes:.2f} min")


def cmd_liberty(args):
    from . import cells, liberty, template
    t = template.load(args.template)
    names = args.cells or cells.names(t)
    for c in _corners(args):
        p = liberty.write_liberty(Path(args.char or BUILD / t.name / "char"), Path(args.out or BUILD / t.name / "lib"),
                                  c, names, t.name)
        print(f"wrote {p}")


def cmd_datasheet(args):
    from . import datasheet, template
    t = template.load(args.template)
    out = Path(args.out or f"datasheets/{t.name}")
    paths = datasheet.write_datasheets(Path(args.lib), Path(args.lef or f"lef/mestick_{t.name}.lef"),
                                       Path(args.clock_quality), out, t.name, args.cells or None)
    print(f"wrote {sum(p.suffix == '.md' for p in paths)} datasheet(s) into {out}")


def cmd_clockquality(args):
    from . import clockquality, template
    t = template.load(args.template)
    nl = Path(args.netlists or BUILD / t.name / "netlists")
    clockquality.main(nl, Path(args.out), cells=args.cells or None, jobs=args.jobs,
                      extracted=Path(args.extracted) if args.extracted else None,
                      kit_pex=Path(args.kit_pex) if args.kit_pex else None)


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
    p.add_argument("--jobs", type=int, help="parallel simulations (default: $JOBS or nproc)")
    p.add_argument("--out")
    p.set_defaults(fn=cmd_functional)
    p = sub.add_parser("stick", help="Euler search and stick router: stick diagrams of cells")
    p.add_argument("cells", nargs="*")
    p.add_argument("--jobs", type=int, help="parallel cells (default: $JOBS or nproc)")
    p.add_argument("--reports", help="folder of the committed .txt/.svg (default reports/sticks/<template name>)")
    p.add_argument("--out", help="folder of the .json the layout stage reads (default build/<t>/sticks)")
    p.set_defaults(fn=cmd_stick)
    p = sub.add_parser("characterize", help="ngspice characterization of cells (JSON per cell and corner)")
    p.add_argument("cells", nargs="*")
    p.add_argument("--corner", action="append", help="typ_1p20V_25C (default), slow_1p08V_125C, fast_1p32V_m40C or all")
    p.add_argument("--netlists", help="folder of the netlists (default: the pre-layout build/<t>/netlists)")
    p.add_argument("--out")
    p.add_argument("--jobs", type=int)
    p.add_argument("--force", action="store_true", help="simulate again even where the inputs did not change")
    p.set_defaults(fn=cmd_characterize)
    p = sub.add_parser("liberty", help="write the Liberty files from the characterization results")
    p.add_argument("cells", nargs="*")
    p.add_argument("--corner", action="append")
    p.add_argument("--char")
    p.add_argument("--out")
    p.set_defaults(fn=cmd_liberty)
    p = sub.add_parser("datasheet", help="one Markdown page (and SVG plot) per cell from the committed views")
    p.add_argument("cells", nargs="*")
    p.add_argument("--lib", default="lib", help="folder of the Liberty files (default lib/)")
    p.add_argument("--lef", help="the library LEF (default lef/mestick_<t>.lef)")
    p.add_argument("--clock-quality", default="reports/clock_quality.md")
    p.add_argument("--out", help="folder of the pages (default datasheets/<t>)")
    p.set_defaults(fn=cmd_datasheet)
    p = sub.add_parser("clockquality", help="clock-quality figures of our cells beside the kit's cells")
    p.add_argument("cells", nargs="*")
    p.add_argument("--netlists")
    p.add_argument("--out", default="reports/clock_quality.md")
    p.add_argument("--extracted", help="folder of extracted netlists measured on the same bench too "
                   "(and their clock power beside the kit peers' extracted netlists)")
    p.add_argument("--kit-pex", help="folder of the kit peers' extracted netlists (default build/kit/pex; "
                   "mestick.kitpeer.extract_peer makes those missing)")
    p.add_argument("--jobs", type=int)
    p.set_defaults(fn=cmd_clockquality)
    args = ap.parse_args(argv)
    try:
        args.fn(args)
    except MestickError as e:
        print(f"mestick: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
