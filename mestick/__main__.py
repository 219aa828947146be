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


def main(argv=None):
    ap = argparse.ArgumentParser(prog="mestick")
    ap.add_argument("--template", default="templates/sg13g2_8t.toml")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("netlist", help="write CDL and SPICE of cells")
    p.add_argument("cells", nargs="*")
    p.add_argument("--out")
    p.set_defaults(fn=cmd_netlist)
    args = ap.parse_args(argv)
    try:
        args.fn(args)
    except MestickError as e:
        print(f"mestick: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
