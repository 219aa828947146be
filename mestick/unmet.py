"""The one list of figures not yet met: reports/unmet.md.

Every target the library sets itself that it does not reach yet is a row here: the figure, its goal and
where the goal is stated, the value measured, and the command that measures it. The list is
written from committed sources only (the sizing tables sizing/<t>/<CELL>.csv and their budgets
sizing/KIT.csv, reports/block_compare.md, and CI's own minutes: the stage tables of reports/ci_time/,
mestick/citime.py), so CI regenerates it and refuses a committed list that
differs (`python -m mestick.unmet --check`); `make test` prints it at the end of every run.

    python -m mestick.unmet [--check]
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import ROOT, MestickError

OUT = ROOT / "reports" / "unmet.md"
TEMPLATE = ROOT / "templates" / "sg13g2_8t.toml"     # the clock-power targets are the 8-track's
ENERGY_GOAL = 0.8          # the library's goal: energy per cycle at most 0.8x the kit peer's
from .sizing import CLOCK_FAMILIES, IMB_CLOCK, IMB_LIMIT       # the balance targets (mestick/sizing.py)
GOAL = "clock-power targets: sizing.spec, mestick/unmet.py"
SIZING_CMD = "make sizing (tables), make sizing-check (reruns the chosen row)"
BLOCK_CMD = "make compare"


class UnmetError(MestickError):
    pass


def cell_targets(n: str, ch: dict, k: dict) -> tuple[list, float]:
    """The unmet rows of one cell's chosen sizing row `ch` against its kit peer's row `k` (KIT.csv), and
    its worst-corner energy ratio (for the library's goal)."""
    from . import sizing
    out, peer = [], k["kit"]
    if ch.get("in_spec") != "yes":
        out.append((f"{n}: a sizing row in specification", f"cin and delay <= {peer}'s, drive promise ({GOAL})",
                    f"none; nearest {ch['sizing']} ({ch.get('spec_reason', '')})", SIZING_CMD))
    ratio = {}
    for fig, label in (("cin_ff", "clock-pin capacitance (fF)"), ("delay_ps", "delay max(tplh, tphl) (ps)"),
                       ("energy_fj", "energy per cycle (fJ)")):
        worst = max(sizing.CORNERS, key=lambda c: sizing._figure(ch, c, fig) / sizing._figure(k, c, fig))
        a, b = sizing._figure(ch, worst, fig), sizing._figure(k, worst, fig)
        ratio[fig] = a / b
        if a > b:
            out.append((f"{n}: {label}, {worst}", f"<= {peer}'s ({GOAL})", f"{a:g} vs {b:g} ({a / b:.2f}x)",
                        SIZING_CMD))
    area, karea = float(ch["area_um2"]), float(k["area_um2"])
    if area > karea:
        out.append((f"{n}: area (um2)", f"<= {peer}'s ({GOAL})", f"{area:g} vs {karea:g} ({area / karea:.2f}x)",
                    SIZING_CMD))
    imb, kimb = sizing.worst(ch), max(float(k[f"{c}_imb"]) for c in sizing.CORNERS)
    if sizing.family(n) in CLOCK_FAMILIES:
        if imb > IMB_CLOCK:
            out.append((f"{n}: worst-corner imbalance", f"<= {IMB_CLOCK:.0%} ({GOAL})", f"{imb:.4f}", SIZING_CMD))
    elif imb > IMB_LIMIT and imb > kimb:
        out.append((f"{n}: worst-corner imbalance", f"<= {IMB_LIMIT:.0%} or <= {peer}'s {kimb:.3f} ({GOAL})",
                    f"{imb:.3f}", SIZING_CMD))
    return out, ratio["energy_fj"]


def balance_rows(n: str, rows: list[dict]) -> list[tuple]:
    """The library's sizing rule, literally: the chosen row is the most balanced (worst corner) row of its
    whole table. A laid-out row more balanced than the chosen one (out of specification, or the choice
    would have taken it) is a row here, with both rows' figures and the reason it was not chosen."""
    from . import sizing
    ch = next(r for r in rows if r.get("chosen") == "*")
    laid = [r for r in rows if (r.get("layout") or "ok") == "ok" and r is not ch]
    if not laid:
        return []
    best = min(laid, key=sizing.worst)
    if sizing.worst(best) >= sizing.worst(ch):
        return []

    def figs(r):
        return (f"{r['sizing']} {sizing.worst(r):.4f}, cin tt {float(r['tt_cin_ff']):g} fF, delay tt "
                f"{sizing._figure(r, 'tt', 'delay_ps'):g} ps")
    why = r_ if (r_ := best.get("spec_reason")) else ("drive promise" if best.get("drive_ok") != "yes" else "")
    return [(f"{n}: the chosen row is the most balanced of its table",
             f"the most balanced (worst-corner) row of its whole table, in specification ({GOAL})",
             f"chosen {figs(ch)}; more balanced {figs(best)} ({why or 'in specification'})", SIZING_CMD)]


def cell_rows(t) -> list[tuple[str, str, str, str]]:
    """(figure, goal, measured, command) for every clock-power target of a cell not met."""
    from . import kitpeer, netlist, sizing
    netlist.use_template(t)
    kit = kitpeer.read(t)
    out, energy = [], []
    for n in sizing.logic_cells(t):
        p = sizing.table_path(n)
        if not p.is_file():
            out.append((f"{n}: sizing table", "a table on the spec rule", "none", SIZING_CMD))
            continue
        table = sizing.read_table(p)
        ch = next(r for r in table if r.get("chosen") == "*")
        rows, e = cell_targets(n, ch, kit[n])
        out += rows + balance_rows(n, table)
        energy.append((n, e))
    miss = [(n, r) for n, r in energy if r > ENERGY_GOAL]
    if miss:
        worst_n, worst_r = max(miss, key=lambda x: x[1])
        out.append((f"energy per cycle at most {ENERGY_GOAL}x the kit peer's (the library's goal)",
                    f"every clock cell ({GOAL})",
                    f"{len(energy) - len(miss)} of {len(energy)} cells; worst {worst_n} {worst_r:.2f}x",
                    SIZING_CMD))
    return out


def block_figures(text: str) -> dict:
    """{quantity: [8t, 7t, kit]} of reports/block_compare.md's table."""
    rows = {}
    for ln in text.splitlines():
        m = re.match(r"^\| ([^|]+?) \| ([^|]*) \| ([^|]*) \| ([^|]*) \|$", ln)
        if m and not m.group(1).startswith("---") and m.group(1) != "quantity":
            rows[m.group(1)] = [m.group(k).strip() for k in (2, 3, 4)]
    return rows


def block_rows(path: Path) -> list[tuple[str, str, str, str]]:
    """The block targets: the 8-track block's clock-network power and gated-clock skew at most the
    kit-cell block's (the cell-gated clocks g0-g3 and g5; g4 is a discrete gate in all three)."""
    if not path.is_file():
        raise UnmetError(f"no {path}: run `make compare`")
    f = block_figures(path.read_text())
    out = []
    try:
        ours, kit = float(f["power clock (mW)"][0]), float(f["power clock (mW)"][2])
        if ours > kit:
            out.append(("8-track block: clock-network power (mW)", f"<= the kit-cell block's ({GOAL})",
                        f"{ours:g} vs {kit:g} ({ours / kit:.2f}x)", BLOCK_CMD))
        over = []
        for g in ("g0", "g1", "g2", "g3", "g5"):
            a, b = float(f[f"{g} skew (ns)"][0]), float(f[f"{g} skew (ns)"][2])
            if a > b:
                over.append(f"{g} {a:g} vs {b:g}")
        if over:
            out.append(("8-track block: gated-clock skew per gated clock (ns)", f"<= the kit-cell block's ({GOAL})",
                        "; ".join(over), BLOCK_CMD))
    except (KeyError, ValueError) as e:
        raise UnmetError(f"{path}: no figure {e} in its table") from None
    return out


def power_rows(path: Path) -> list[tuple[str, str, str, str]]:
    """The clock-power table of reports/clock_quality.md (the clock-quality bench, ramp 10-90 % 96.6 ps,
    23.4 fF, both sides extracted; independent of the sizing's bench): a clock pin loading its net more
    than the kit peer's, or a cycle drawing more energy, is a row here too."""
    if not path.is_file():
        raise UnmetError(f"no {path}: run `make clockquality`")
    out, hdr = [], None
    for ln in path.read_text().splitlines():
        cols = [c.strip() for c in ln.strip().strip("|").split("|")]
        if cols[:3] == ["cell", "clock pin", "kit cell"]:
            hdr = cols
            continue
        if hdr is None or len(cols) != len(hdr) or set(cols[0]) <= set("-"):
            if hdr is not None and not ln.startswith("|"):
                break
            continue
        r = dict(zip(hdr, cols))
        for fig, label, ratio_col in (("cin fF ours", "clock-pin capacitance (fF)", 5),
                                      ("energy fJ/cycle ours", "energy per cycle (fJ)", 8)):
            i = hdr.index(fig)
            ours, kit, ratio = float(cols[i]), float(cols[i + 1]), float(cols[ratio_col])
            if ours > kit:
                out.append((f"{r['cell']}: {label} on the clock-quality bench", f"<= {r['kit cell']}'s ({GOAL})",
                            f"{ours:g} vs {kit:g} ({ratio:.3f}x)", "make clockquality"))
    if hdr is None:
        raise UnmetError(f"{path}: no clock-power table (cell | clock pin | kit cell | ...)")
    return out


# the clock gates' enable setup against the kit peer's (sizing.KIT_NEAREST), at every slew point of the
# kit's table, rise and fall constraint, at each corner both libraries have
SETUP_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
KIT_ENABLE = "GATE"        # the kit clock gate's enable pin
SETUP_FAMILIES = {"ICGP": ("E",), "ICGPT": ("E", "TE"), "ICGN": ("E",)}


def setup_tables(text: str, cell: str, pin: str) -> dict[str, tuple]:
    """{rise_constraint|fall_constraint: (index_1, index_2, values)} of the setup group (setup_rising or
    setup_falling) of `cell`/`pin` related to CLK, from a Liberty text; a missing group is an error."""
    from .compare import LibertyTables
    pieces = [x for x in re.split(r"\n\s*cell\s*\(", text)[1:] if re.match(rf'\s*"?{re.escape(cell)}"?\s*\)', x)]
    if not pieces:
        raise UnmetError(f"no cell {cell} in the Liberty")
    pins = LibertyTables._group(pieces[0], rf'\bpin\s*\(\s*"?{re.escape(pin)}"?\s*\)')
    if not pins:
        raise UnmetError(f"{cell}: no pin {pin} in the Liberty")
    out = {}
    for t in LibertyTables._group(pins[0], r"\btiming\s*\(\s*\)"):
        if re.search(r'related_pin\s*:\s*"?CLK"?\s*;', t) and re.search(r"timing_type\s*:\s*setup_(rising|falling)", t):
            for key in ("rise_constraint", "fall_constraint"):
                g = LibertyTables._group(t, rf"\b{key}\s*\([^)]*\)")
                if g:
                    def nums(name, body=g[0]):
                        m = re.search(rf"\b{name}\s*\((.*?)\)\s*;", body, re.S)
                        return [[float(x) for x in re.findall(r"[-\d.eE+]+", row)]
                                for row in re.findall(r'"([^"]*)"', m.group(1))]
                    out[key] = (nums("index_1")[0], nums("index_2")[0], nums("values"))
    if set(out) != {"rise_constraint", "fall_constraint"}:
        raise UnmetError(f"{cell}/{pin}: no setup rise and fall constraint tables related to CLK in the Liberty")
    return out


def setup_excess(ours: dict, kit: dict) -> tuple[float, str]:
    """The greatest (ours - kit) setup over every point of both tables (ns), and where it is; the tables
    must share their slew indices (the kit's 4 x 4 constraint template)."""
    worst, where = -math.inf, ""
    for key in ("rise_constraint", "fall_constraint"):
        (x, y, v), (kx, ky, kv) = ours[key], kit[key]
        if [round(a, 6) for a in x] != [round(a, 6) for a in kx] or [round(a, 6) for a in y] != [round(a, 6) for a in ky]:
            raise UnmetError(f"setup {key}: our slew indices {x} x {y} are not the kit's {kx} x {ky}")
        for i, row in enumerate(v):
            for j, a in enumerate(row):
                if a - kv[i][j] > worst:
                    worst, where = a - kv[i][j], f"{key.split('_')[0]}, enable slew {x[i]:g} ns, CLK slew {y[j]:g} ns"
    return worst, where


def setup_at(tables: dict, slew: float) -> float:
    """The greater of the rise and fall setup (ns) at enable slew = CLK slew = `slew` (ns), bilinear."""
    from .compare import _bilinear
    return max(_bilinear(x, y, v, slew, slew) for x, y, v in tables.values())


def setup_rows(t, lib_dir: Path, kit_dir: Path) -> list[tuple[str, str, str, str]]:
    """A clock gate's enable setup over the kit peer's at any slew point, rise or fall, at any corner."""
    from . import sizing
    out = []
    texts = {}
    for n in sizing.logic_cells(t):
        fam = sizing.family(n)
        if fam not in SETUP_FAMILIES:
            continue
        peer = sizing.KIT_NEAREST[fam][0].format(d=sizing.drive_of(n))
        over = []
        for corner in SETUP_CORNERS:
            for key, path in (("ours", lib_dir / f"mestick_{t.name}_{corner}.lib"),
                              ("kit", kit_dir / f"sg13g2_stdcell_{corner}.lib")):
                if (key, corner) not in texts:
                    if not path.is_file():
                        raise UnmetError(f"no Liberty {path}")
                    texts[key, corner] = path.read_text()
            kit = setup_tables(texts["kit", corner], peer, KIT_ENABLE)
            for pin in SETUP_FAMILIES[fam]:
                d, where = setup_excess(setup_tables(texts["ours", corner], n, pin), kit)
                if d > 0:
                    over.append((d, f"{pin} {corner} +{d * 1000:.1f} ps ({where})"))
        if over:
            # beside the worst point, the typical corner at the sizing bench's slews (sizing.SLEW_2080)
            typ = SETUP_CORNERS[0]
            at = [setup_at(setup_tables(texts["ours", typ], n, pin), sizing.SLEW_2080 / 1000)
                  for pin in SETUP_FAMILIES[fam]]
            k_at = setup_at(setup_tables(texts["kit", typ], peer, KIT_ENABLE), sizing.SLEW_2080 / 1000)
            out.append((f"{n}: enable setup (ns) at the kit's slew points", f"<= {peer}'s at the same slews ({GOAL})",
                        "worst " + max(over)[1] + f"; over at {len(over)} of "
                        f"{len(SETUP_CORNERS) * len(SETUP_FAMILIES[fam])} pin-corners; {typ} at "
                        f"{sizing.SLEW_2080:g} ps slews {max(at) * 1000:.1f} vs {k_at * 1000:.1f} ps", "make views"))
    return out


def render(rows) -> str:
    L = ["# Figures not yet met", "",
         "The one list of targets the library does not reach yet (mestick/unmet.py writes it from the "
         "committed sizing tables, sizing/KIT.csv, the committed Liberty beside the kit's, reports/clock_quality.md, reports/block_compare.md and "
         "the stage tables of reports/ci_time/; "
         "`make test` prints it at the "
         "end of every run and CI refuses a stale copy). No release is cut while it has a row.", ""]
    if not rows:
        return "\n".join(L + ["None."]) + "\n"
    L += ["| figure | goal (stated in) | measured | measured by |", "|---|---|---|---|"]
    L += [f"| {a} | {b} | {c} | {d} |" for a, b, c, d in rows]
    return "\n".join(L) + "\n"


def generate() -> str:
    from . import template
    t = template.load(TEMPLATE)
    from . import citime
    before, after, _machine = citime.committed()
    kit_lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    return render(cell_rows(t) + setup_rows(t, ROOT / "lib", kit_lib) + power_rows(ROOT / "reports" / "clock_quality.md")
                  + block_rows(ROOT / "reports" / "block_compare.md") + citime.targets(before, after))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m mestick.unmet", description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="refuse a committed list that differs from a fresh one")
    ap.add_argument("--print", action="store_true", help="print the committed list")
    args = ap.parse_args(argv)
    try:
        if args.print:
            print(f"\n==== figures not yet met ({OUT.relative_to(ROOT)}) ====")
            print(OUT.read_text() if OUT.is_file() else "(no list: run `python -m mestick.unmet`)")
            return 0
        from . import write_or_check
        text = generate()
        write_or_check(OUT, text, args.check, "python -m mestick.unmet", UnmetError)
        print(f"{OUT.relative_to(ROOT)}: up to date ({text.count(chr(10) + '| ') - 1} rows)" if args.check else text)
    except MestickError as e:
        print(f"mestick: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
