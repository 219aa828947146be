"""The committed library views and their checks against what the flow regenerates.

    python -m mestick.views lef         committed lef/ equals the regenerated LEF, byte for byte
    python -m mestick.views liberty     committed lib/ agrees with regenerated results (the cells given)
    python -m mestick.views sources     every result was simulated from the extracted netlist
    python -m mestick.views datasheets  committed datasheets/<t>/ equal the pages regenerated from lib/ and lef/
    python -m mestick.views clockquality --regenerated F --committed R
                                        every row of a regenerated clock-quality report (a subset of cells)
                                        agrees with the same row of the committed report R (delays, and
                                        the clock-power table's capacitances and energies: CQ_* below)

`make views` writes lef/, lib/ and datasheets/ (after extract, characterize at the
three corners from the extracted netlists, liberty); `make test` runs these checks.

Liberty agreement. CI cannot re-characterize the whole library at three corners,
so it regenerates a subset at the typical corner and compares it, number by
number, with the committed Liberty. Every number must agree within the
simulator's own repeatability for its kind (REPEATABILITY, measured, below) plus
half a unit of the last digit the Liberty prints (%.6g) on each side. Everything
that is not a number (names, functions, structure) must be equal.

Measured repeatability (2026-12-16, 8-core Xeon, ngspice-45 with KLU, machine
loaded by other simulations):
  * the same deck: CKNAND2_1, CKMUX2_1 and DLATRN_1 (typical corner, extracted)
    characterized with 1, 2 and 3 parallel jobs, and DLATRN_1 from a second
    extraction that only renamed nets: every number bit-identical
    (bench/bench_repeatability.py repeats it);
  * an equivalent deck: kpex writes one layout's netlist with its internal nets
    numbered differently from run to run, its capacitors in another order and,
    now and then (ICGP_1: once in 24 extractions), its devices in another order.
    mestick.extract.number_nets makes names and capacitor order canonical, not
    the device order. All 26 cells x 3 corners characterized from the raw and
    from the canonical netlists (one reordering each) differed by at most:
    cell_rise/cell_fall 0.0001 ns, rise/fall_transition 0.0003 ns (the 0.1 ps
    steps of the measurement), rise/fall_power 0.000398 pJ (3.8 % of a small
    energy), leakage 5.2e-7 relative; constraints, capacitances, areas and
    limits not at all.
CI extracts afresh, so its decks are equivalent, not always the same:
REPEATABILITY is the equivalent-deck spread, by kind, no wider.
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

from . import MestickError

# run-to-run spread of an equivalent deck, by the Liberty attribute or table a number is in
# (measured, see above): (absolute, relative); kinds not listed: (0, 0)
REPEATABILITY = {
    "cell_rise": (0.0001, 0.0), "cell_fall": (0.0001, 0.0),                 # ns
    "rise_transition": (0.0003, 0.0), "fall_transition": (0.0003, 0.0),     # ns
    "rise_power": (0.0004, 0.0), "fall_power": (0.0004, 0.0),               # pJ
    "value": (0.0, 1e-6), "cell_leakage_power": (0.0, 1e-6),                # pW (leakage)
}
PRINT_DIGITS = 6               # the Liberty prints numbers with %.6g (mestick.liberty._num)
_NUM = re.compile(r"(?<![\w.])([-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?)(?![\w.])")


class ViewsError(MestickError):
    pass


def _tol(a: float, b: float, kind: str = "") -> float:
    """Allowed |a - b| for a number of `kind`: the repeatability of that kind plus half a unit in the
    6th significant digit of each value (both went through %.6g once)."""
    def half_ulp(x):
        if x == 0:
            return 0.0
        e = int(f"{abs(x):.{PRINT_DIGITS - 1}e}".split("e")[1])
        return 0.5 * 10.0 ** (e - PRINT_DIGITS + 1)
    ab, rel = REPEATABILITY.get(kind, (0.0, 0.0))
    return ab + rel * max(abs(a), abs(b)) + half_ulp(a) + half_ulp(b)


_GROUP = re.compile(r"\s*(\w+)\s*\(.*\{\s*$")
_ATTR = re.compile(r"\s*(\w+)\s*:")


def compare_text(committed: str, regenerated: str, where: str) -> list[str]:
    """Differences between two texts of the same writer: words equal, numbers within _tol of their kind
    (the attribute on the line, else the group the line is in: a table's rows)."""
    ca, ra = committed.splitlines(), regenerated.splitlines()
    if len(ca) != len(ra):
        return [f"{where}: {len(ca)} lines committed, {len(ra)} regenerated"]
    out, group = [], ""
    for n, (x, y) in enumerate(zip(ca, ra), 1):
        m = _GROUP.match(x)
        if m:
            group = m.group(1)
        if x == y:
            continue
        m = _ATTR.match(x)
        kind = m.group(1) if m else group
        xs, ys = _NUM.split(x), _NUM.split(y)
        if len(xs) != len(ys) or any(xs[k] != ys[k] for k in range(0, len(xs), 2)):
            out.append(f"{where} line {n}: committed '{x.strip()}' regenerated '{y.strip()}'")
            continue
        for k in range(1, len(xs), 2):
            a, b = float(xs[k]), float(ys[k])
            if abs(a - b) > _tol(a, b, kind):
                out.append(f"{where} line {n} ({kind}): committed {xs[k]} regenerated {ys[k]} "
                           f"({(b / a - 1) * 100 if a else float('inf'):+.4f} %): '{x.strip()}'")
                break
    return out


def cell_texts(lib_path: Path) -> tuple[str, dict[str, str]]:
    """The library's own attributes and templates (text before the first cell) and each cell's group text."""
    from .liberty import read_liberty
    lib = read_liberty(lib_path)
    cells = {str(c.args[0]).strip('"'): str(c) for c in lib.get_groups("cell")}
    head = lib.__class__(lib.group_name, args=lib.args, attributes=lib.attributes,
                         groups=[g for g in lib.groups if g.group_name != "cell"])
    return str(head), cells


def compare_liberty(committed: Path, regenerated: Path, cells: list[str] | None = None) -> list[str]:
    """Every cell of `regenerated` (or only `cells`) against the same cell of `committed`."""
    if not Path(committed).is_file():
        return [f"no committed Liberty {committed} (make views)"]
    ch, cc = cell_texts(committed)
    rh, rc = cell_texts(regenerated)
    out = compare_text(ch, rh, f"{Path(committed).name} header")
    for n in cells or sorted(rc):
        if n not in rc:
            out.append(f"{n}: not in the regenerated {Path(regenerated).name}")
        elif n not in cc:
            out.append(f"{n}: not in the committed {Path(committed).name}")
        else:
            out += compare_text(cc[n], rc[n], f"{Path(committed).name} {n}")
    return out


def compare_bytes(committed: Path, regenerated: Path) -> list[str]:
    if not Path(committed).is_file():
        return [f"no committed {committed} (make views)"]
    if not Path(regenerated).is_file():
        return [f"no regenerated {regenerated}"]
    a, b = Path(committed).read_bytes(), Path(regenerated).read_bytes()
    if a == b:
        return []
    al, bl = a.decode().splitlines(), b.decode().splitlines()
    n = next((i for i, (x, y) in enumerate(zip(al, bl)) if x != y), min(len(al), len(bl)))
    x = al[n] if n < len(al) else "<end>"
    y = bl[n] if n < len(bl) else "<end>"
    return [f"{committed} differs from the regenerated {regenerated} at line {n + 1}: "
            f"committed '{x.strip()}', regenerated '{y.strip()}'"]


def check_sources(char_dir: Path, pex_dir: Path, corners: list[str], names: list[str]) -> list[str]:
    """Every result of a cell with transistors (arcs and the rest; input-pin power) must come from its
    extracted netlist in `pex_dir`."""
    from . import pinpower
    from .characterize import result_path
    bad = []
    for c in corners:
        for n, p in [(n, f(char_dir, c, n)) for n in names for f in (result_path, pinpower.result_path)]:
            if not p.is_file():
                bad.append(f"{c} {n}: no characterization result ({p})")
                continue
            r = json.loads(p.read_text())
            src = Path(r["netlist"])
            if re.search(r"sg13_lv_", src.read_text() if src.is_file() else "x sg13_lv_") and \
                    src.resolve().parent != Path(pex_dir).resolve():
                bad.append(f"{c} {n}: characterized from {src}, not from the extracted netlist in {pex_dir}")
    return bad


CQ_DELAY_TOL = 2 * REPEATABILITY["cell_rise"][0] * 1000 + 0.1   # ps: two delays' spread + 0.05 rounding each
CQ_PCT_ROUND = 0.1                                                  # two figures printed to 0.1 %
# The clock-power table (mestick.clockquality.POWER_COLUMNS): clock-pin capacitance (fF) and energy per
# cycle (fJ), ours and the kit peer's, both extracted. Measured repeatability (2026-12-17, ngspice-45,
# bench/bench_clockpower_repeatability.py): every cell with a kit peer (19 of ours, 8-track template, the
# sizing of commit 165c4ee; 15 kit peers) on 13 equivalent decks each (the extracted netlist as written
# and 12 copies with their device lines in another order, seeded shuffles, seed 20261217: the one
# freedom extract.number_nets leaves): the widest spread (max - min) relative to the figure was 2.3e-4
# for cin (CKINV_2's kit peer; at most 0.0043 fF, CKINV_8's) and 9.8e-5 for the energy (0.0065 fJ,
# CKINV_8's kit peer); the same deck repeats bit for bit.
# Allowed: twice that spread, rounded up, relative to the larger figure (as CQ_DELAY_TOL takes two
# delays' spread), plus half a unit of the last printed digit of each figure. A ratio (ours / kit) may
# move by what its two figures may, relatively, plus its own rounding.
CQ_CIN_REL = 5e-4
CQ_ENERGY_REL = 2e-4
CQ_REL = {"cin": CQ_CIN_REL, "energy": CQ_ENERGY_REL}


def _cq_rows(text: str) -> dict:
    """{(table index, cell): [cells of the row]} of a clock-quality report's tables."""
    rows, table = {}, -1
    for line in text.splitlines():
        if line.startswith("| cell |"):
            table += 1
        elif line.startswith("| ") and not line.startswith("|---") and table >= 0:
            cols = [c.strip() for c in line.strip().strip("|").split("|")]
            rows[(table, cols[0])] = cols
    return rows


def _cq_heads(text: str) -> list[list[str]]:
    """The header row of each table of a clock-quality report, in file order."""
    return [[c.strip() for c in ln.strip().strip("|").split("|")] for ln in text.splitlines()
            if ln.startswith("| cell |")]


def _half_unit(printed: str) -> float:
    """Half a unit of the last digit of a printed decimal number."""
    d = len(printed.split(".")[1]) if "." in printed else 0
    return 0.5 * 10.0 ** -d


def cq_power_tol(kind: str, a: str, b: str) -> float:
    """Allowed |a - b| of two printed figures of a clock-power column of `kind` (cin, energy)."""
    return CQ_REL[kind] * max(abs(float(a)), abs(float(b))) + _half_unit(a) + _half_unit(b)


def _compare_power_row(cell: str, table: int, old: list[str], new: list[str]) -> list[str]:
    """One clock-power row against the committed one, column by column (clockquality.POWER_COLUMNS)."""
    from .clockquality import POWER_COLUMNS
    if len(old) != len(POWER_COLUMNS) or len(new) != len(POWER_COLUMNS):
        return [f"{cell} table {table + 1}: committed '{' | '.join(old)}' regenerated '{' | '.join(new)}'"]
    out = []
    for n, ((head, kind), a, b) in enumerate(zip(POWER_COLUMNS, old, new)):
        where = f"{cell} table {table + 1} column {n + 1} ({head}{'' if kind is None else ', ' + kind})"
        if kind is None:
            if a != b:
                out.append(f"{where}: committed '{a}' regenerated '{b}'")
            continue
        try:
            x, y = float(a), float(b)
        except ValueError:
            out.append(f"{where}: committed '{a}' regenerated '{b}' (not a number)")
            continue
        if kind.endswith("_ratio"):
            fig = kind[:-len("_ratio")]
            try:                                 # the two figures the ratio is made of: the columns before it
                (o1, o2), (k1, k2) = (old[n - 2], new[n - 2]), (old[n - 1], new[n - 1])
                rel = (cq_power_tol(fig, o1, o2) / min(float(o1), float(o2))
                       + cq_power_tol(fig, k1, k2) / min(float(k1), float(k2)))
            except (ValueError, ZeroDivisionError):
                out.append(f"{where}: the figures of the ratio are not numbers")
                continue
            tol = max(abs(x), abs(y)) * rel + _half_unit(a) + _half_unit(b)
        else:
            tol = cq_power_tol(kind, a, b)
        if abs(x - y) > tol + 1e-12:
            out.append(f"{where}: committed {a} regenerated {b} (allowed {tol:.4g})")
    return out


def compare_clockquality(committed: Path, regenerated: Path) -> list[str]:
    """Every row of `regenerated` against the committed row of the same cell and table. Delays (ps)
    within the measured delay repeatability of both delays plus the 0.1 ps print rounding; figures in %
    (derived from delays of at least the row's smallest delay d) within 100 * CQ_DELAY_TOL / d plus
    their print rounding; every word equal."""
    if not Path(committed).is_file():
        return [f"no committed {committed} (make views)"]
    ctext, rtext = Path(committed).read_text(), Path(regenerated).read_text()
    com, reg = _cq_rows(ctext), _cq_rows(rtext)
    if not reg:
        return [f"{regenerated} has no rows"]
    from .clockquality import POWER_COLUMNS
    power_head = [h for h, _ in POWER_COLUMNS]
    cheads, rheads = _cq_heads(ctext), _cq_heads(rtext)
    out = []
    for n, h in enumerate(rheads):
        if n < len(cheads) and cheads[n] != h:
            out.append(f"table {n + 1}: committed header '{' | '.join(cheads[n])}', regenerated '{' | '.join(h)}'")
    for key, cols in reg.items():
        if key not in com:
            out.append(f"{key[1]}: no row in table {key[0] + 1} of the committed {committed}")
            continue
        old = com[key]
        if rheads[key[0]] == power_head or (key[0] < len(cheads) and cheads[key[0]] == power_head):
            out += _compare_power_row(key[1], key[0], old, cols)
            continue
        delays = [float(x) for c in cols for x in re.findall(r"\d+\.\d+", c) if " / " in c]
        dmin = min(delays) if delays else 1.0
        for n, (a, b) in enumerate(zip(old, cols)):
            pair = " / " in a
            xa, xb = _NUM.split(a), _NUM.split(b)
            if len(old) != len(cols) or len(xa) != len(xb) or any(xa[k] != xb[k] for k in range(0, len(xa), 2)):
                out.append(f"{key[1]} table {key[0] + 1}: committed '{a}' regenerated '{b}'")
                continue
            tol = CQ_DELAY_TOL if pair else 100 * CQ_DELAY_TOL / dmin + CQ_PCT_ROUND
            for k in range(1, len(xa), 2):
                if n > 0 and abs(float(xa[k]) - float(xb[k])) > tol:
                    out.append(f"{key[1]} table {key[0] + 1} column {n + 1}: committed {a} regenerated {b} "
                               f"(allowed {tol:.2f})")
                    break
    return out


def main(argv=None) -> int:
    import argparse

    from . import BUILD, template
    ap = argparse.ArgumentParser(prog="mestick.views")
    ap.add_argument("what", choices=("lef", "liberty", "sources", "datasheets", "clockquality"))
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--template", default="templates/sg13g2_8t.toml")
    ap.add_argument("--corner", action="append")
    ap.add_argument("--regenerated", help="folder of the regenerated Liberty (liberty) or pages (datasheets); "
                    "the regenerated report (clockquality)")
    ap.add_argument("--committed", help="clockquality: the committed report")
    a = ap.parse_args(argv)
    try:
        t = template.load(a.template)
        b = BUILD / t.name
        corners = a.corner or ["typ_1p20V_25C"]
        if a.what == "lef":
            name = f"mestick_{t.name}.lef"
            bad = compare_bytes(Path("lef") / name, b / "lef" / name)
            ok = "committed LEF equals the regenerated one byte for byte"
        elif a.what == "liberty":
            from .liberty import library_name
            bad = []
            for c in corners:
                name = f"{library_name(t.name, c)}.lib"
                reg = Path(a.regenerated or b / "lib") / name
                if not reg.is_file():
                    raise ViewsError(f"no regenerated Liberty {reg}")
                bad += compare_liberty(Path("lib") / name, reg, a.cells or None)
            ok = (f"committed Liberty agrees with the regenerated {', '.join(a.cells) or 'cells'} at "
                  f"{', '.join(corners)} (within the measured repeatability + %.{PRINT_DIGITS}g rounding)")
        elif a.what == "clockquality":
            if not (a.regenerated and a.committed):
                raise ViewsError("clockquality needs --regenerated and --committed")
            bad = compare_clockquality(Path(a.committed), Path(a.regenerated))
            ok = (f"the committed {a.committed} agrees with the regenerated rows of {a.regenerated} "
                  f"(delays within {CQ_DELAY_TOL:.1f} ps; clock-pin capacitance within {CQ_CIN_REL:.2%}, "
                  f"energy per cycle within {CQ_ENERGY_REL:.2%}, each + print rounding)")
        elif a.what == "sources":
            from . import cells
            bad = check_sources(b / "char", b / "pex", corners, a.cells or cells.names(t))
            ok = f"every result at {', '.join(corners)} comes from the extracted netlists"
        else:
            reg = Path(a.regenerated or b / "datasheets")
            bad = []
            committed = sorted((Path("datasheets") / t.name).glob("*"))
            if not committed:
                bad.append("no committed datasheets/ (make views)")
            names = {p.name for p in committed} | {p.name for p in reg.glob("*")}
            for n in sorted(names):
                bad += compare_bytes(Path("datasheets") / t.name / n, reg / n)
            ok = f"committed datasheets equal the {len(names)} regenerated files"
        for x in bad:
            print(f"views: {x}")
        print(f"views {a.what}: " + (ok if not bad else f"{len(bad)} difference(s); `make views` refreshes them"))
        return 1 if bad else 0
    except MestickError as e:
        print(f"mestick.views: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
