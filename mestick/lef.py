"""LEF abstracts from the cells' GDS: the template's SITE and one MACRO per cell.

Everything comes from the layout and the template, nothing from per-cell code:

  SIZE       the prBoundary (189/4) box; its height must be the row height
  PIN        Metal1.pin (8/2) shapes, named by the Metal1.text (8/25) label inside them
  DIRECTION  from the cell's netlist (mestick.cells) when it has one, else VDD/VSS
             INOUT and the names Z/ZN/Q/QN/GCLK OUTPUT, the rest INPUT
  USE        POWER/GROUND on VDD/VSS, CLOCK on latch/clock-gate clock inputs (is_clock_pin), else SIGNAL
  CLASS      CORE, CORE WELLTAP (TAP*), CORE SPACER (FILL*, DECAP*), CORE TIEHIGH/TIELOW (TIEHI/TIELO)
  PIN Metal2 the Metal2 joined to a pin's Metal1 by a Via1 (the cell's own strap of that net)
  OBS        every Metal1 not covered by a pin shape, every Via1 cut, and every other Metal2

    python -m mestick lef        writes build/<t>/lef/mestick_<t>.lef
`check(lef, gds_dir)` compares a LEF with the layout: every pin rectangle must
be the Metal1.pin shape of the same name and lie on Metal1 drawing, every SIZE
the prBoundary. A pin moved off its shape is reported.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import MestickError
from .template import Template

METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)
METAL2, METAL2_PIN = (10, 0), (10, 2)
VIA1 = (19, 0)
PR_BOUNDARY = (189, 4)
SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}
OUTPUT_NAMES = {"Z", "ZN", "Q", "QN", "GCLK", "L_HI", "L_LO"}
CLOCK_NAMES = {"CLK", "G", "GN"}


class LefError(MestickError):
    pass


@dataclass
class CellView:
    """What the LEF needs of one cell's layout (coordinates in database units)."""
    name: str
    dbu: float
    box: db.Box
    pins: dict[str, db.Region] = field(default_factory=dict)        # Metal1 (the Metal1.pin shapes)
    pins_m2: dict[str, db.Region] = field(default_factory=dict)     # Metal2 joined to them by Via1
    metal1: db.Region = field(default_factory=db.Region)
    metal2: db.Region = field(default_factory=db.Region)
    via1: db.Region = field(default_factory=db.Region)


def macro_class(name: str) -> str:
    if name.startswith("TAP"):
        return "CORE WELLTAP"
    if name.startswith(("FILL", "DECAP")):
        return "CORE SPACER"
    if name.startswith("TIEHI"):
        return "CORE TIEHIGH"
    if name.startswith("TIELO"):
        return "CORE TIELOW"
    return "CORE"


def is_clock_pin(cell: str, pin: str) -> bool:
    """The clock inputs of sequential cells: latch enables G/GN, clock-gate CLK.

    Clock buffers, inverters, muxes and the gates' GCLK stay SIGNAL, as in the
    kit's LEF: OpenROAD's CTS looks for a buffer's SIGNAL output and refuses a
    CLOCK one (CTS-0541).
    """
    return pin in CLOCK_NAMES and not cell.startswith("CK")


def read_cell(gds: Path, name: str | None = None) -> CellView:
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:  # klayout raises RuntimeError with its own text
        raise LefError(f"{gds}: cannot read GDS ({str(e).splitlines()[0]})") from None
    name = name or gds.stem
    top = ly.cell(name)
    if top is None:
        raise LefError(f"{gds}: no cell named {name}")

    def region(ld):
        li = ly.find_layer(*ld)
        return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()

    def texts(ld):
        li = ly.find_layer(*ld)
        return [] if li is None else list(db.Texts(top.begin_shapes_rec(li)).each())

    bnd = region(PR_BOUNDARY)
    if bnd.is_empty():
        raise LefError(f"{name}: no prBoundary (189/4) shape")
    v = CellView(name=name, dbu=ly.dbu, box=bnd.bbox(), metal1=region(METAL1), metal2=region(METAL2))
    pin_polys = list(region(METAL1_PIN).each())
    labels = texts(METAL1_TEXT) + texts(METAL1_PIN)
    named = [None] * len(pin_polys)
    for t in labels:
        p = db.Point(t.x, t.y)
        for i, poly in enumerate(pin_polys):
            if poly.inside(p):  # inside or on the edge
                if named[i] not in (None, t.string):
                    raise LefError(f"{name}: one Metal1.pin shape carries two labels, {named[i]} and {t.string}")
                named[i] = t.string
    for poly, pin in zip(pin_polys, named):
        if pin is None:
            b = poly.bbox()
            raise LefError(f"{name}: Metal1.pin shape at ({b.left * ly.dbu:.3f}, {b.bottom * ly.dbu:.3f}) "
                           f"has no Metal1.text label")
        v.pins.setdefault(pin, db.Region()).insert(poly)
    for pin, r in v.pins.items():
        off = r - v.metal1
        if not off.is_empty():
            b = off.bbox()
            raise LefError(f"{name}: Metal1.pin of {pin} at ({b.left * ly.dbu:.3f}, {b.bottom * ly.dbu:.3f}) "
                           f"is not on Metal1 drawing (Pin.b)")
        r.merge()
    # Metal2 on a pin's net (through a Via1 on its Metal1) belongs to the pin, not to OBS:
    # as an obstruction it would look like a short to the router at every access via
    via1 = region(VIA1)
    v.via1 = via1
    for pin, r in v.pins.items():
        m2 = v.metal2.interacting(via1.interacting(r))
        if not m2.is_empty():
            v.pins_m2[pin] = m2.merged()
    return v


# Via1 as the kit's tech LEF draws it (Via1_XX variants): the Metal1 and Metal2 pads around
# the cut, both orientations; spacings M1.b 0.18 and M2.b 0.21 (Metal2 is the first routing layer)
VIA1_M1_PADS = ((0.145, 0.105), (0.105, 0.145))
VIA1_M2_PADS = ((0.145, 0.100), (0.100, 0.145))
M1_SPACE, M2_SPACE = 0.18, 0.21
VIA1_HALF, V1_SPACE = 0.095, 0.22      # V1.a 0.19 cut, V1.b 0.22 to the cell's own cuts


def pin_access(v: CellView) -> list[str]:
    """Signal pins the router cannot reach: no point of the pin's Metal1 takes a Via1 whose
    Metal1 pad keeps M1.b from other nets' Metal1, whose Metal2 pad keeps M2.b from
    other nets' Metal2 and whose cut keeps V1.b from the cell's cuts (and the pin has no
    Metal2 of its own to land on). An approximation of the router's pin access (it ignores
    neighbours and off-pin pads); the router in `make block` has the last word."""
    d = v.dbu
    problems = []
    for pin, r in sorted(v.pins.items()):
        if pin in SUPPLY_USE or pin in v.pins_m2:
            continue
        other1, other2 = v.metal1 - r, v.metal2
        f3 = v.via1.sized(round((V1_SPACE + VIA1_HALF) / d) - 1)
        ok = False
        for (m1x, m1y) in VIA1_M1_PADS:
            for (m2x, m2y) in VIA1_M2_PADS:
                f1 = other1.sized(round((M1_SPACE + m1x) / d) - 1, round((M1_SPACE + m1y) / d) - 1, 2)
                f2 = other2.sized(round((M2_SPACE + m2x) / d) - 1, round((M2_SPACE + m2y) / d) - 1, 2)
                if not (r - f1 - f2 - f3).is_empty():
                    ok = True
                    break
            if ok:
                break
        if not ok:
            problems.append(f"{v.name}: pin {pin} has no Via1 access point (every Via1 on it comes within "
                            f"M1.b {M1_SPACE} of other Metal1 or M2.b {M2_SPACE} of the cell's Metal2)")
    return problems


def pin_directions(name: str, pins, template: Template | None) -> dict[str, str]:
    """INPUT/OUTPUT/INOUT per pin: from the cell's netlist when mestick has one."""
    dirs = {}
    ports = None
    if template is not None:
        try:
            from . import cells
            if name in cells.names():
                ports = dict(cells.circuit(name, template).ports)
        except ImportError:
            ports = None
    for p in pins:
        if p in SUPPLY_USE:
            dirs[p] = "INOUT"
        elif ports is not None:
            if p not in ports:
                raise LefError(f"{name}: layout pin {p} is not a port of its netlist ({', '.join(ports)})")
            dirs[p] = {"I": "INPUT", "O": "OUTPUT"}.get(ports[p], "INOUT")
        else:
            dirs[p] = "OUTPUT" if p in OUTPUT_NAMES else "INPUT"
    if ports is not None:
        missing = [p for p in ports if p not in pins]
        if missing:
            raise LefError(f"{name}: netlist port(s) {', '.join(missing)} have no Metal1.pin shape in the layout")
    return dirs


def _um(v: int, dbu: float) -> str:
    s = f"{v * dbu:.3f}"
    return "0.000" if s == "-0.000" else s


def _rects(r: db.Region) -> list[db.Box]:
    """A region as rectangles (horizontal slabs), sorted: one result per geometry."""
    out = []
    for poly in r.merged().each():
        if poly.is_box():
            out.append(poly.bbox())
        else:
            for trap in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                out.append(trap.bbox())
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


def _rect_lines(r: db.Region, dbu: float, indent: str) -> list[str]:
    return [f"{indent}RECT {_um(b.left, dbu)} {_um(b.bottom, dbu)} {_um(b.right, dbu)} {_um(b.top, dbu)} ;"
            for b in _rects(r)]


def site_text(t: Template) -> str:
    return (f"SITE {t.site_name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {t.site_width:.3f} BY {t.height:.3f} ;\nEND {t.site_name}\n")


def check_box(v: CellView, t: Template) -> None:
    """The prBoundary must be a whole number of sites wide, one row high, at the origin."""
    d = v.dbu
    w, h = v.box.width() * d, v.box.height() * d
    if abs(h - t.height) > 1e-6:
        raise LefError(f"{v.name}: prBoundary height {h:.3f} is not the row height {t.height:.3f}")
    if v.box.left != 0 or v.box.bottom != 0:
        raise LefError(f"{v.name}: prBoundary does not start at the origin")
    nsites = w / t.site_width
    if abs(nsites - round(nsites)) > 1e-6:
        raise LefError(f"{v.name}: width {w:.3f} is not a whole number of {t.site_width} sites")


def macro_text(v: CellView, t: Template, dirs: dict[str, str]) -> str:
    check_box(v, t)
    d = v.dbu
    w, h = v.box.width() * d, v.box.height() * d
    L = [f"MACRO {v.name}", f"  CLASS {macro_class(v.name)} ;", "  ORIGIN 0 0 ;",
         f"  FOREIGN {v.name} 0 0 ;", f"  SIZE {w:.3f} BY {h:.3f} ;", "  SYMMETRY X Y ;",
         f"  SITE {t.site_name} ;"]
    for p in sorted(v.pins, key=lambda p: (p in SUPPLY_USE, p)):
        use = SUPPLY_USE.get(p) or ("CLOCK" if is_clock_pin(v.name, p) else "SIGNAL")
        L += [f"  PIN {p}", f"    DIRECTION {dirs[p]} ;", f"    USE {use} ;"]
        if p in SUPPLY_USE:
            L.append("    SHAPE ABUTMENT ;")
        L += ["    PORT", "      LAYER Metal1 ;", *_rect_lines(v.pins[p], d, "        ")]
        if p in v.pins_m2:
            L += ["      LAYER Metal2 ;", *_rect_lines(v.pins_m2[p], d, "        ")]
        L += ["    END", f"  END {p}"]
    pin_all, pin_m2 = db.Region(), db.Region()
    for r in v.pins.values():
        pin_all += r
    for r in v.pins_m2.values():
        pin_m2 += r
    obs1 = v.metal1 - pin_all
    obs2 = v.metal2 - pin_m2
    if not obs1.is_empty() or not obs2.is_empty() or not v.via1.is_empty():
        L.append("  OBS")
        if not obs1.is_empty():
            L += ["    LAYER Metal1 ;", *_rect_lines(obs1, d, "      ")]
        if not v.via1.is_empty():
            # the cell's own cuts: a router's Via1 must keep V1.b from them (one merged with
            # a cell cut made a 0.31-long cut, V1.a)
            L += ["    LAYER Via1 ;", *_rect_lines(v.via1, d, "      ")]
        if not obs2.is_empty():
            L += ["    LAYER Metal2 ;", *_rect_lines(obs2, d, "      ")]
        L.append("  END")
    L.append(f"END {v.name}")
    return "\n".join(L) + "\n"


def write_lef(gds_files: list[Path], t: Template, progress=print) -> str:
    """The whole library LEF as text (deterministic: cells sorted by name)."""
    if not gds_files:
        raise LefError("no cell GDS files to abstract")
    parts = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", site_text(t)]
    files = sorted(gds_files, key=lambda p: p.stem)
    for i, g in enumerate(files, 1):
        v = read_cell(g)
        check_box(v, t)
        parts.append(macro_text(v, t, pin_directions(v.name, v.pins, t)))
        if progress:
            progress(f"[{i}/{len(files)}] {v.name}: {len(v.pins)} pins")
    parts.append("END LIBRARY")
    return "\n".join(parts) + "\n"


# ---------------------------------------------------------------- LEF vs layout
@dataclass
class LefMacro:
    name: str
    size: tuple[float, float] | None = None
    pins: dict[str, list[tuple[float, float, float, float]]] = field(default_factory=dict)      # Metal1
    pins_m2: dict[str, list[tuple[float, float, float, float]]] = field(default_factory=dict)   # Metal2


def parse_lef(text: str) -> dict[str, LefMacro]:
    """Macros with SIZE and Metal1 PIN rectangles (the subset this module writes)."""
    macros, cur, pin, layer, in_obs = {}, None, None, None, False
    for ln in text.splitlines():
        tok = ln.split("#", 1)[0].replace(";", " ").split()
        if not tok:
            continue
        k = tok[0]
        if k == "MACRO":
            cur = macros[tok[1]] = LefMacro(tok[1])
        elif cur is None:
            continue
        elif k == "SIZE":
            cur.size = (float(tok[1]), float(tok[3]))
        elif k == "PIN":
            pin = tok[1]
            cur.pins.setdefault(pin, [])
        elif k == "OBS":
            in_obs = True
        elif k == "LAYER":
            layer = tok[1]
        elif k == "RECT" and pin and not in_obs and layer == "Metal1":
            cur.pins[pin].append(tuple(float(x) for x in tok[1:5]))
        elif k == "RECT" and pin and not in_obs and layer == "Metal2":
            cur.pins_m2.setdefault(pin, []).append(tuple(float(x) for x in tok[1:5]))
        elif k == "END" and len(tok) > 1 and tok[1] == pin:
            pin, layer = None, None
        elif k == "END" and len(tok) > 1 and tok[1] == cur.name:
            cur, pin, in_obs = None, None, False
        elif k == "END" and len(tok) == 1 and in_obs:
            in_obs = False
    return macros


def check(lef_text: str, gds_dir: Path) -> list[str]:
    """Problems where a LEF does not describe the layout in gds_dir (empty list: it does)."""
    problems = []
    for name, m in sorted(parse_lef(lef_text).items()):
        g = Path(gds_dir) / f"{name}.gds"
        if not g.exists():
            problems.append(f"{name}: no layout {g}")
            continue
        v = read_cell(g, name)
        d = v.dbu
        size = (round(v.box.width() * d, 3), round(v.box.height() * d, 3))
        if m.size is None or (round(m.size[0], 3), round(m.size[1], 3)) != size:
            problems.append(f"{name}: LEF SIZE {m.size} but prBoundary {size}")
        for p in sorted(set(m.pins) | set(v.pins)):
            if p not in v.pins:
                problems.append(f"{name}: LEF pin {p} has no Metal1.pin shape in the layout")
                continue
            if p not in m.pins:
                problems.append(f"{name}: layout pin {p} is missing from the LEF")
                continue
            lr = db.Region()
            for x0, y0, x1, y1 in m.pins[p]:
                lr.insert(db.Box(round(x0 / d), round(y0 / d), round(x1 / d), round(y1 / d)))
            lr.merge()
            diff = lr ^ v.pins[p]
            if not diff.is_empty():
                b = diff.bbox()
                problems.append(f"{name}: LEF pin {p} differs from its Metal1.pin shape near "
                                f"({b.left * d:.3f}, {b.bottom * d:.3f})..({b.right * d:.3f}, {b.top * d:.3f})")
            off = lr - v.metal1
            if not off.is_empty():
                b = off.bbox()
                problems.append(f"{name}: LEF pin {p} lies off Metal1 near ({b.left * d:.3f}, {b.bottom * d:.3f})")
            l2 = db.Region()
            for x0, y0, x1, y1 in m.pins_m2.get(p, []):
                l2.insert(db.Box(round(x0 / d), round(y0 / d), round(x1 / d), round(y1 / d)))
            diff2 = l2.merged() ^ v.pins_m2.get(p, db.Region())
            if not diff2.is_empty():
                b = diff2.bbox()
                problems.append(f"{name}: LEF pin {p} Metal2 differs from the layout's Metal2 on that net near "
                                f"({b.left * d:.3f}, {b.bottom * d:.3f})")
    return problems


# ---------------------------------------------------------------- command line
def main(argv=None) -> int:
    """python -m mestick.lef [--check LEF] : write build/<t>/lef/mestick_<t>.lef from build/<t>/gds/*.gds."""
    import argparse
    import sys

    from . import BUILD, template
    from . import write_atomic

    ap = argparse.ArgumentParser(prog="mestick.lef")
    ap.add_argument("--template", default="templates/sg13g2_8t.toml")
    ap.add_argument("--gds", help="folder of <CELL>.gds (default build/<t>/gds)")
    ap.add_argument("--out", help="LEF file to write (default build/<t>/lef/mestick_<t>.lef)")
    ap.add_argument("--check", metavar="LEF", help="only compare this LEF with the layout")
    a = ap.parse_args(argv)
    try:
        t = template.load(a.template)
        gds_dir = Path(a.gds or BUILD / t.name / "gds")
        if a.check:
            lp = Path(a.check)
            if not lp.exists():
                raise LefError(f"no LEF file {lp}")
            problems = check(lp.read_text(), gds_dir)
            for p in problems:
                print(f"LEF vs layout: {p}")
            print(f"LEF vs layout: {lp}: {'OK' if not problems else f'{len(problems)} problem(s)'}")
            return 1 if problems else 0
        files = sorted(gds_dir.glob("*.gds"))
        if not files:
            raise LefError(f"no cell GDS in {gds_dir} (build the layouts first)")
        text = write_lef(files, t, progress=lambda s: print(s, flush=True))
        access = [p for g in files for p in pin_access(read_cell(g))]
        for p in access:
            print(f"pin access (approximate; the router in `make block` decides): {p}")
        out = Path(a.out or BUILD / t.name / "lef" / f"mestick_{t.name}.lef")
        write_atomic(out, text)
        problems = check(text, gds_dir)
        for p in problems:
            print(f"LEF vs layout: {p}")
        print(f"wrote {out} ({len(files)} cells){'' if not problems else f', {len(problems)} problem(s)'}"
              f"{'' if not access else f', {len(access)} pin(s) without access'}")
        return 1 if problems else 0
    except MestickError as e:
        print(f"mestick: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    raise SystemExit(main())
