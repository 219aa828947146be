"""One datasheet page per cell, from the committed views.

    python -m mestick datasheet [CELLS...]  ->  datasheets/<t>/<CELL>.md and <CELL>.svg

Everything on a page is read from files the repository commits, so a page is a
pure function of them (and `make test` regenerates the pages and compares):
  * the Liberty of the three corners (lib/mestick_<t>_<corner>.lib): function,
    delays, output slews, constraints, pin capacitances, input-pin internal power, leakage, area, limits;
  * the LEF (lef/mestick_<t>.lef): width and height;
  * reports/clock_quality.md: the cell's clock-quality row beside its kit cell, and its clock-power row
    (clock-pin capacitance and energy per cycle, ours beside the kit cell's, both extracted).
Figures are quoted at one stated table point (REF_SLEW, REF_LOAD, the second
index entries) and the plot is the delay of the cell's main arc against the
load at that input slew, rise and fall, at the three corners.
"""
from __future__ import annotations

import re
from pathlib import Path

from . import MestickError
from .characterize import (CONSTRAINT_LOAD, CORNERS, INDEX_CONSTRAINT, INDEX_LOAD, INDEX_SLEW, evaluate,
                           spec)
from .liberty import library_name, read_liberty

REF_I, REF_J = 1, 1                        # the table point quoted: input slew 96.6 ps, load 23.4 fF
REF_SLEW, REF_LOAD = INDEX_SLEW[REF_I], INDEX_LOAD[REF_J]
CREF = 0                                   # constraint point quoted: both slews INDEX_CONSTRAINT[0]
CORNER_ORDER = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
SHORT = {"typ_1p20V_25C": "typ", "slow_1p08V_125C": "slow", "fast_1p32V_m40C": "fast"}
DESCRIPTION = {
    "CKINV": "clock inverter", "CKBUF": "clock buffer", "CKNAND2": "2-input clock NAND",
    "CKMUX2": "2-input clock multiplexer", "DLATP": "latch, transparent while G = 1",
    "DLATN": "latch, transparent while GN = 0", "DLATRN": "latch, transparent while G = 1, active-low clear RN",
    "ICGP": "integrated clock gate, positive edge (GCLK = CLK & latched E; latch open while CLK = 0)",
    "ICGPT": "integrated clock gate, positive edge, with test enable (GCLK = CLK & latched (E | TE))",
    "ICGN": "integrated clock gate, negative edge (GCLK = CLK | !latched E; latch open while CLK = 1)",
    "TIEHI": "tie to logic 1", "TIELO": "tie to logic 0", "TAP": "well tap", "FILL": "filler",
    "DECAP": "decoupling capacitor",
}


class DatasheetError(MestickError):
    pass


# ---------------------------------------------------------------- the views, read back as plain data
def _s(v) -> str:
    return str(getattr(v, "value", v)).strip('"')


def _rows(g, key="values") -> list[list[float]]:
    return [[float(x) for x in _s(r).split(",")] for r in g[key]]


def read_cells(lib_path: Path) -> dict[str, dict]:
    """{cell: {area, leakage, leakages, pins{name: attrs}, timing[...]}} of one Liberty file."""
    lib = read_liberty(lib_path)
    out = {}
    for c in lib.get_groups("cell"):
        d = {"area": float(c["area"]), "leakage": float(c["cell_leakage_power"] or 0.0),
             "leakages": [(_s(g["when"]) if g["when"] is not None else "", float(g["value"]))
                          for g in c.get_groups("leakage_power")],
             "pins": {}, "timing": []}
        for p in c.get_groups("pin"):
            name = _s(p.args[0])
            d["pins"][name] = {a.name: (a.value if isinstance(a.value, (int, float)) else _s(a.value))
                               for a in p.attributes}
            for t in p.get_groups("timing"):
                tr = {"pin": name, "related": _s(t["related_pin"]), "type": _s(t["timing_type"]),
                      "when": _s(t["when"]) if t["when"] is not None else "", "tables": {}}
                for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                          "rise_constraint", "fall_constraint"):
                    g = t.get_groups(k)
                    if g:
                        tr["tables"][k] = _rows(g[0])
                d["timing"].append(tr)
            if d["pins"][name].get("direction") == "input":
                for g in p.get_groups("internal_power"):      # input-pin internal power (1-D tables)
                    d.setdefault("pin_power", []).append(
                        {"pin": name, "when": _s(g["when"]) if g["when"] is not None else "",
                         **{k: _rows(g.get_groups(k)[0])[0] for k in ("rise_power", "fall_power")
                            if g.get_groups(k)}})
        out[_s(c.args[0])] = d
    return out


def read_lef_sizes(lef_path: Path) -> dict[str, tuple[float, float]]:
    text = Path(lef_path).read_text()
    return {m.group(1): (float(m.group(2)), float(m.group(3)))
            for m in re.finditer(r"MACRO\s+(\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)}


def read_clock_quality(report: Path) -> list[tuple[list[str], dict[str, list[str]]]]:
    """The tables of reports/clock_quality.md: [(header, {cell: row})] in file order."""
    tables = []
    if not Path(report).is_file():
        return tables
    for ln in Path(report).read_text().splitlines():
        if not ln.startswith("|") or ln.startswith("|---"):
            continue
        cols = [c.strip() for c in ln.strip("|").split("|")]
        if cols[0] == "cell":
            tables.append((cols, {}))
        elif tables:
            tables[-1][1][cols[0]] = cols
    return tables


# ---------------------------------------------------------------- pieces of a page
def truth_table(name: str, ports: list[str]) -> list[str]:
    sp = spec(name, ports)
    if sp.kind in ("comb", "tie"):
        lines = []
        for o, fn in sp.functions.items():
            lines.append(f"Function: `{o} = {fn}`")
        if sp.kind == "comb":
            ins = sp.inputs
            lines += ["", "| " + " | ".join(ins + sp.outputs) + " |", "|" + "---|" * (len(ins) + len(sp.outputs))]
            for k in range(2 ** len(ins)):
                v = {p: (k >> (len(ins) - 1 - i)) & 1 for i, p in enumerate(ins)}
                outs = [str(evaluate(sp.functions[o], v)) for o in sp.outputs]
                lines.append("| " + " | ".join([str(v[p]) for p in ins] + outs) + " |")
        return lines
    if sp.kind == "latch":
        en = sp.enable
        op, cl = ("1", "0") if sp.open_level else ("0", "1")
        head = ([sp.clear] if sp.clear else []) + [en, sp.data, "Q"]
        rows = []
        if sp.clear:
            rows.append(["0", "x", "x", "0 (cleared)"])
        pre = ["1"] if sp.clear else []
        rows += [pre + [op, "0", "0"], pre + [op, "1", "1"], pre + [cl, "x", "Q (holds)"]]
        return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + \
               ["| " + " | ".join(r) + " |" for r in rows]
    if sp.kind == "icg":
        en = " \\| ".join(sp.enables)
        if sp.open_level == 0:
            rows = [["0", "x", "0", "enable latch open"], ["rising", "1 at the edge", "1 (clock passes)", ""],
                    ["rising", "0 at the edge", "0 (held low)", ""]]
        else:
            rows = [["1", "x", "1", "enable latch open"], ["falling", "1 at the edge", "0 (clock passes)", ""],
                    ["falling", "0 at the edge", "1 (held high)", ""]]
        return [f"| CLK | {en} | GCLK | note |", "|---|---|---|---|"] + ["| " + " | ".join(r) + " |" for r in rows]
    return ["No logic function (physical cell)."]


def _ps(ns: float) -> str:
    return f"{ns * 1000:.1f}"


def _arc_name(t: dict) -> str:
    w = f" when {t['when']}" if t["when"] else ""
    return f"{t['related']} -> {t['pin']}{w}"


def main_arc(cell: dict) -> dict | None:
    arcs = [t for t in cell["timing"] if "cell_rise" in t["tables"] or "cell_fall" in t["tables"]]
    return arcs[0] if arcs else None


def _same_arc(a: dict, b: dict) -> bool:
    return all(a[k] == b[k] for k in ("pin", "related", "type", "when"))


def svg_plot(name: str, per_corner: dict[str, dict]) -> str | None:
    """Delay of the main arc against the load at input slew REF_SLEW: rise and fall, three corners."""
    typ = per_corner.get(CORNER_ORDER[0])
    arc = main_arc(typ) if typ else None
    if arc is None:
        return None
    series = []
    colors = {"typ": "#1f5fa8", "slow": "#b2362b", "fast": "#2e8b3e"}
    for cn in CORNER_ORDER:
        cell = per_corner.get(cn)
        if not cell:
            continue
        a = next((t for t in cell["timing"] if _same_arc(t, arc)), None)
        if a is None:
            continue
        for key, dash in (("cell_rise", ""), ("cell_fall", "5,3")):
            if key in a["tables"]:
                series.append((f"{SHORT[cn]} {key.split('_')[1]}", colors[SHORT[cn]], dash,
                               [v * 1000 for v in a["tables"][key][REF_I]]))
    W, H, L, R, T, B = 420, 250, 52, 100, 26, 40
    xs = [c * 1000 for c in INDEX_LOAD]
    ymax = max(max(s[3]) for s in series)
    step = next(s for s in (10, 20, 25, 50, 100, 200, 250, 500, 1000, 2000, 5000) if ymax / s <= 6)
    ytop = step * (int(ymax / step) + 1)

    def px(x):
        return L + (W - L - R) * x / xs[-1]

    def py(y):
        return H - B - (H - T - B) * y / ytop

    o = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" viewBox="0 0 {W} {H}" '
         'font-family="sans-serif" font-size="10">',
         f'<rect width="{W}" height="{H}" fill="white"/>',
         f'<text x="{L}" y="14" font-size="11">{name}: {arc["related"]} -&gt; {arc["pin"]} delay, '
         f'input slew {REF_SLEW * 1000:g} ps</text>']
    for k in range(int(ytop / step) + 1):
        y = py(k * step)
        o.append(f'<line x1="{L}" y1="{y:.1f}" x2="{W - R}" y2="{y:.1f}" stroke="#ddd"/>')
        o.append(f'<text x="{L - 4}" y="{y + 3:.1f}" text-anchor="end">{k * step:g}</text>')
    for x in (0, 50, 100, 150, 200, 250, 300):
        o.append(f'<line x1="{px(x):.1f}" y1="{T}" x2="{px(x):.1f}" y2="{H - B}" stroke="#eee"/>')
        o.append(f'<text x="{px(x):.1f}" y="{H - B + 13}" text-anchor="middle">{x}</text>')
    o.append(f'<rect x="{L}" y="{T}" width="{W - L - R}" height="{H - T - B}" fill="none" stroke="#444"/>')
    o.append(f'<text x="{(L + W - R) / 2:.0f}" y="{H - 8}" text-anchor="middle">load (fF)</text>')
    o.append(f'<text x="12" y="{(T + H - B) / 2:.0f}" text-anchor="middle" '
             f'transform="rotate(-90 12 {(T + H - B) / 2:.0f})">delay (ps)</text>')
    for n, (label, color, dash, ys) in enumerate(series):
        pts = " ".join(f"{px(x):.1f},{py(y):.1f}" for x, y in zip(xs, ys))
        da = f' stroke-dasharray="{dash}"' if dash else ""
        o.append(f'<polyline points="{pts}" fill="none" stroke="{color}" stroke-width="1.5"{da}/>')
        ly = T + 8 + 14 * n
        o.append(f'<line x1="{W - R + 8}" y1="{ly}" x2="{W - R + 28}" y2="{ly}" stroke="{color}" '
                 f'stroke-width="1.5"{da}/>')
        o.append(f'<text x="{W - R + 32}" y="{ly + 3}">{label}</text>')
    o.append("</svg>")
    return "\n".join(o) + "\n"


def page(name: str, per_corner: dict[str, dict], size: tuple[float, float] | None,
         cq: list[tuple[list[str], dict[str, list[str]]]], has_plot: bool) -> str:
    typ = per_corner[CORNER_ORDER[0]]
    corners = [c for c in CORNER_ORDER if c in per_corner]
    ports = list(typ["pins"]) + ["VDD", "VSS"]
    sp = spec(name, ports)
    fam = sp.family
    desc = DESCRIPTION.get(fam) or DESCRIPTION.get(re.sub(r"\d+$", "", fam), "")
    o = [f"# {name}", "", f"{desc}. Generated by `make views` (mestick/datasheet.py) from the committed "
         "Liberty (lib/), LEF (lef/) and reports/clock_quality.md; characterized from the extracted netlist.", ""]
    w, h = size if size else (None, None)
    area = f"{typ['area']:g} um^2" + (f" ({w:g} x {h:g} um, {round(w / 0.48)} sites)" if w else "")
    o += [f"Area: {area}.", ""]
    o += ["## Function", "", *truth_table(name, ports), ""]
    o += ["## Operating range", "", "| corner | models | VDD (V) | T (C) |", "|---|---|---|---|"]
    for c in corners:
        k = CORNERS[c]
        o.append(f"| {c} | {k.section} | {k.vdd:g} | {k.temp:g} |")
    o += ["", "Supply 1.08 .. 1.32 V, -40 .. 125 C (the three characterized corners).", ""]

    ins = [p for p, a in typ["pins"].items() if a.get("direction") == "input"]
    outs = [p for p, a in typ["pins"].items() if a.get("direction") == "output"]
    if ins or outs:
        o += ["## Pins", "", "| pin | direction | " + " | ".join(f"C {SHORT[c]} (fF)" for c in corners)
              + " | max transition (ps) | max load (fF) |", "|---" * (4 + len(corners)) + "|"]
        for p in ins + outs:
            a = typ["pins"][p]
            caps = [f"{per_corner[c]['pins'][p]['capacitance'] * 1000:.2f}" if "capacitance" in
                    per_corner[c]["pins"][p] else "-" for c in corners]
            ml = f"{a['max_capacitance'] * 1000:g}" if "max_capacitance" in a else "-"
            clk = " (clock)" if a.get("clock") == "true" else ""
            o.append(f"| {p} | {a['direction']}{clk} | " + " | ".join(caps)
                     + f" | {a.get('max_transition', 0) * 1000:g} | {ml} |")
        o.append("")

    arcs = [t for t in typ["timing"] if "cell_rise" in t["tables"] or "cell_fall" in t["tables"]]
    if arcs:
        o += ["## Delays and output slews", "",
              f"At input slew {REF_SLEW * 1000:g} ps (10-90 %) and load {REF_LOAD * 1000:g} fF; delays 50-50 %, "
              "slews 10-90 %; ps, rise / fall of the output.", "",
              "| arc | type | " + " | ".join(f"delay {SHORT[c]}" for c in corners) + " | "
              + " | ".join(f"slew {SHORT[c]}" for c in corners) + " |", "|---" * (2 + 2 * len(corners)) + "|"]
        for t in arcs:
            d, s = [], []
            for c in corners:
                a = next((x for x in per_corner[c]["timing"] if _same_arc(x, t)), None)
                tb = a["tables"] if a else {}

                def two(k1, k2):
                    return " / ".join(_ps(tb[k][REF_I][REF_J]) if k in tb else "-" for k in (k1, k2))
                d.append(two("cell_rise", "cell_fall"))
                s.append(two("rise_transition", "fall_transition"))
            o.append(f"| {_arc_name(t)} | {t['type']} | " + " | ".join(d) + " | " + " | ".join(s) + " |")
        o.append("")
    cons = [t for t in typ["timing"] if "rise_constraint" in t["tables"] or "fall_constraint" in t["tables"]]
    if cons:
        o += ["## Constraints", "",
              f"Both slews {INDEX_CONSTRAINT[CREF] * 1000:g} ps, output load {CONSTRAINT_LOAD * 1000:g} fF; ps, "
              "rise / fall of the constrained pin (min pulse width: the pulse on the pin).", "",
              "| pin | related | type | " + " | ".join(SHORT[c] for c in corners) + " |",
              "|---" * (3 + len(corners)) + "|"]
        for t in cons:
            vals = []
            for c in corners:
                a = next((x for x in per_corner[c]["timing"] if _same_arc(x, t)), None)
                tb = a["tables"] if a else {}

                def pt(k):
                    if k not in tb:
                        return "-"
                    r = tb[k][CREF]
                    return _ps(r[CREF] if isinstance(r, list) else r)
                vals.append(f"{pt('rise_constraint')} / {pt('fall_constraint')}")
            o.append(f"| {t['pin']} | {t['related']} | {t['type']} | " + " | ".join(vals) + " |")
        o.append("")
    pp = typ.get("pin_power", [])
    if pp:
        o += ["## Input-pin internal power", "",
              f"Energy per edge of the input while no output switches (in the state the `when` names; "
              f"mestick/pinpower.py), at input slew {REF_SLEW * 1000:g} ps; fJ, rise / fall of the input. "
              "OpenSTA counts it on every toggle of the pin in that state, weighted by the state's probability.", "",
              "| pin | when | " + " | ".join(SHORT[c] for c in corners) + " |", "|---" * (2 + len(corners)) + "|"]
        for g in pp:
            vals = []
            for c in corners:
                a = next((x for x in per_corner[c].get("pin_power", [])
                          if x["pin"] == g["pin"] and x["when"] == g["when"]), None)
                vals.append(" / ".join(f"{a[k][REF_I] * 1000:.2f}" if a and k in a else "-"
                                       for k in ("rise_power", "fall_power")))
            o.append(f"| {g['pin']} | {g['when'] or 'any'} | " + " | ".join(vals) + " |")
        o.append("")
    o += ["## Leakage", "", "| " + " | ".join(f"{SHORT[c]} mean (pW)" for c in corners) + " | typ states (pW) |",
          "|---" * (len(corners) + 1) + "|",
          "| " + " | ".join(f"{per_corner[c]['leakage']:.1f}" for c in corners) + " | "
          + (", ".join(f"{w or 'any'}: {v:.1f}" for w, v in typ["leakages"]) or "-") + " |", ""]
    from .clockquality import POWER_COLUMNS
    power_head = [h for h, _ in POWER_COLUMNS]
    mine = [(head, rows[name]) for head, rows in cq if name in rows and head != power_head]
    if mine:
        o += ["## Clock quality", "", "Same ngspice bench for every row (reports/clock_quality.md): the pre-layout "
              "netlist beside the nearest kit cell's SPICE netlist, then the extracted netlist.", ""]
        for head, row in mine:
            o += ["| " + " | ".join(head[1:]) + " |", "|---" * (len(head) - 1) + "|",
                  "| " + " | ".join(row[1:]) + " |", ""]
    power = [(head, rows[name]) for head, rows in cq if name in rows and head == power_head]
    if power:
        o += ["## Clock power", "", "Clock-pin capacitance and energy per clock cycle on the clock-quality bench "
              "(reports/clock_quality.md states it: typical corner, 1.2 V; latches per enable period with D "
              "toggling): our extracted netlist beside the nearest kit cell's extracted netlist, both from the "
              "same kpex 2.5D run, so both carry wiring; ratio = ours / kit.", ""]
        for head, row in power:
            o += ["| " + " | ".join(head[1:]) + " |", "|---" * (len(head) - 1) + "|",
                  "| " + " | ".join(row[1:]) + " |", ""]
    if has_plot:
        o += ["## Delay against load", "", f"![{name} delay against load]({name}.svg)", ""]
    return "\n".join(o)


def write_datasheets(lib_dir: Path, lef_path: Path, cq_report: Path, out_dir: Path, template_name: str,
                     cells: list[str] | None = None) -> list[Path]:
    from . import write_atomic
    per = {}
    for c in CORNER_ORDER:
        p = Path(lib_dir) / f"{library_name(template_name, c)}.lib"
        if p.is_file():
            per[c] = read_cells(p)
    if CORNER_ORDER[0] not in per:
        raise DatasheetError(f"no typical Liberty in {lib_dir} (make views)")
    sizes = read_lef_sizes(lef_path) if Path(lef_path).is_file() else {}
    cq = read_clock_quality(cq_report)
    names = cells or sorted(per[CORNER_ORDER[0]])
    written = []
    for n in names:
        if n not in per[CORNER_ORDER[0]]:
            raise DatasheetError(f"{n}: not in the typical Liberty")
        pc = {c: per[c][n] for c in per if n in per[c]}
        svg = svg_plot(n, pc)
        if svg:
            write_atomic(Path(out_dir) / f"{n}.svg", svg)
            written.append(Path(out_dir) / f"{n}.svg")
        write_atomic(Path(out_dir) / f"{n}.md", page(n, pc, sizes.get(n), cq, svg is not None))
        written.append(Path(out_dir) / f"{n}.md")
    return written
