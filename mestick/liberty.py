"""Liberty views from our characterization results, written through liberty-parser.

    python -m mestick liberty [--corner ...]   ->  build/<t>/lib/mestick_<t>_<corner>.lib

The results are the JSON files of `mestick characterize` (build/<t>/char/<corner>/<CELL>.json, and
<CELL>.pinpower.json: the input pins' internal power, mestick/pinpower.py, written on the input pin
with a 1-D table against its transition, one group per `when`).
The Liberty is built as a tree of liberty-parser `Group`/`Attribute` objects and
printed by that library, so the syntax (groups, complex attributes, quoted
tables) is the library's, not string templates of ours. What liberty-parser
cannot express, and how we do it instead:
  * comments: it has no comment node, so the one header comment is prepended as text;
  * numbers in tables: its `set_array` prints fixed "%f" (6 decimals, too coarse for
    fJ-scale energies), so table rows are given to it as quoted strings in "%.6g".
"""
from __future__ import annotations

import json
import os
import tempfile
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from . import MestickError, pinpower
from .characterize import (BISECT_STEPS, CONSTRAINT_LOAD, CORNERS, INDEX_CONSTRAINT, INDEX_LOAD, INDEX_SLEW,
                           MARGIN_RANGE, MAX_TRANSITION, SLEW_HIGH, SLEW_LOW, result_path, spec)

# Setup, hold, recovery and removal are published one bisection step (7.8 ps) later than the characterizer's
# passing margin: the clock gates' glitch bench (mestick/icg_glitch.py), toggling the enable in a running
# clock, finds the capture flip of the 7-track ICGP_1 and ICGP_2 at ss up to 3.5 ps outside the margin the
# characterizer's single-edge lanes pass (at full accuracy too), so an enable 2 ps outside an unguarded
# window could still cut a GCLK pulse. A later constraint is the conservative side for every one of them.
CONSTRAINT_GUARD = (MARGIN_RANGE[1] - MARGIN_RANGE[0]) / 2 ** BISECT_STEPS
GUARDED = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "recovery_rising",
           "recovery_falling", "removal_rising", "removal_falling")


def published(kind: str, values: list[list[float]]) -> list[list[float]]:
    """A constraint table as the Liberty states it: guarded (CONSTRAINT_GUARD) where `kind` is in GUARDED."""
    if kind not in GUARDED:
        return values
    return [[round(v + CONSTRAINT_GUARD, 6) for v in row] for row in values]


class LibertyError(MestickError):
    pass


DELAY_TEMPLATE = "delay_template_7x7"
POWER_TEMPLATE = "energy_template_7x7"
CONSTRAINT_TEMPLATE = "constraint_template_4x4"
MPW_TEMPLATE = "mpw_constraint_template_4"
PIN_POWER_TEMPLATE = "pin_energy_template_7"      # input-pin internal power (mestick/pinpower.py)


def library_name(template_name: str, corner_name: str) -> str:
    return f"mestick_{template_name}_{corner_name}"


def _num(x: float) -> str:
    return f"{x:.6g}"


def _row(xs) -> EscapedString:
    return EscapedString(", ".join(_num(x) for x in xs))


def _q(s: str) -> EscapedString:
    return EscapedString(s)


def _group(name, args=(), attrs=(), groups=()):
    return Group(name, args=list(args), attributes=[Attribute(k, v) for k, v in attrs], groups=list(groups))


def _table(kind: str, template: str, index1, values, index2=None):
    attrs = [("index_1", [_row(index1)])]
    if index2 is not None:
        attrs.append(("index_2", [_row(index2)]))
    rows = values if isinstance(values[0], list) else [values]
    attrs.append(("values", [_row(r) for r in rows]))
    return _group(kind, [template], attrs)


def _header(corner, tname: str) -> list:
    c = CORNERS[corner]
    pct = [("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50),
           ("output_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
           ("slew_lower_threshold_pct_rise", round(SLEW_LOW * 100)),
           ("slew_lower_threshold_pct_fall", round(SLEW_LOW * 100)),
           ("slew_upper_threshold_pct_rise", round(SLEW_HIGH * 100)),
           ("slew_upper_threshold_pct_fall", round(SLEW_HIGH * 100))]
    return [("comment", _q(f"mestick {tname}: own ngspice characterization, {c.section}, {c.vdd} V, {c.temp:g} C")),
            ("delay_model", "table_lookup"),
            ("time_unit", _q("1ns")), ("voltage_unit", _q("1V")), ("current_unit", _q("1uA")),
            ("leakage_power_unit", _q("1pW")), ("pulling_resistance_unit", _q("1kohm")),
            ("capacitive_load_unit", [1, "pf"]),
            ("nom_process", c.process), ("nom_temperature", c.temp), ("nom_voltage", c.vdd),
            *pct,
            ("slew_derate_from_library", 1),
            ("default_max_transition", MAX_TRANSITION),
            ("default_max_capacitance", INDEX_LOAD[-1]),
            ("default_input_pin_cap", 0.005), ("default_output_pin_cap", 0), ("default_inout_pin_cap", 0.005),
            ("default_fanout_load", 1), ("default_cell_leakage_power", 0),
            ("default_leakage_power_density", 0),
            ("default_operating_conditions", library_name(tname, corner)),
            ("voltage_map", ["VDD", c.vdd]), ("voltage_map", ["VSS", 0])]


def _templates(corner, tname):
    c = CORNERS[corner]
    return [
        _group("operating_conditions", [library_name(tname, corner)],
               [("process", c.process), ("temperature", c.temp), ("voltage", c.vdd)]),
        _group("lu_table_template", [DELAY_TEMPLATE],
               [("variable_1", "input_net_transition"), ("variable_2", "total_output_net_capacitance"),
                ("index_1", [_row(INDEX_SLEW)]), ("index_2", [_row(INDEX_LOAD)])]),
        _group("power_lut_template", [POWER_TEMPLATE],
               [("variable_1", "input_transition_time"), ("variable_2", "total_output_net_capacitance"),
                ("index_1", [_row(INDEX_SLEW)]), ("index_2", [_row(INDEX_LOAD)])]),
        _group("lu_table_template", [CONSTRAINT_TEMPLATE],
               [("variable_1", "constrained_pin_transition"), ("variable_2", "related_pin_transition"),
                ("index_1", [_row(INDEX_CONSTRAINT)]), ("index_2", [_row(INDEX_CONSTRAINT)])]),
        _group("lu_table_template", [MPW_TEMPLATE],
               [("variable_1", "constrained_pin_transition"), ("index_1", [_row(INDEX_CONSTRAINT)])]),
        _group("power_lut_template", [PIN_POWER_TEMPLATE],
               [("variable_1", "input_transition_time"), ("index_1", [_row(INDEX_SLEW)])]),
    ]


ICG_KIND = {"ICGP": "latch_posedge", "ICGPT": "latch_posedge_precontrol", "ICGN": "latch_negedge"}


def _statetable(sp):
    """The enable latch of a clock gate: IQ follows the enable while the latch is open, holds otherwise."""
    ins = [sp.clock] + sp.enables
    op, sh = ("H", "L") if sp.open_level else ("L", "H")
    rows = [f"{op} {' '.join('L' for _ in sp.enables)} : - : L"]
    for k in range(len(sp.enables)):
        rows.append(f"{op} {' '.join('H' if i == k else '-' for i in range(len(sp.enables)))} : - : H")
    rows.append(f"{sh} {' '.join('-' for _ in sp.enables)} : - : N")
    return _group("statetable", [_q(" ".join(ins)), _q("IQ")], [("table", _q(", ".join(rows)))])


def cell_group(r: dict) -> Group:
    """One `cell` group from one characterization result."""
    sp = spec(r["cell"], r["ports"])
    attrs = [("area", r["area"])]
    groups = []
    leaks = r.get("leakage", [])
    if leaks:
        attrs.append(("cell_leakage_power", round(sum(x["value"] for x in leaks) / len(leaks), 4)))
    if sp.kind == "physical":
        attrs.append(("dont_touch", "true"))
        attrs.append(("dont_use", "true"))
    if sp.kind == "icg":
        attrs.append(("clock_gating_integrated_cell", _q(ICG_KIND[sp.family])))
    for lk in leaks:
        la = [("value", round(lk["value"], 4))]
        if lk["when"]:
            la.append(("when", _q(lk["when"])))
        groups.append(_group("leakage_power", [], la))
    if sp.kind == "latch":
        la = [("enable", _q(sp.enable if sp.open_level else f"!{sp.enable}")), ("data_in", _q(sp.data))]
        if sp.clear:
            la.append(("clear", _q(f"!{sp.clear}")))
        groups.append(_group("latch", ["IQ", "IQN"], la))
    if sp.kind == "icg":
        groups.append(_statetable(sp))
        groups.append(_group("pin", ["IQ"], [("direction", "internal"), ("internal_node", _q("IQ"))]))

    # outputs
    for o in sp.outputs:
        pa = [("direction", "output"), ("max_capacitance", r["max_capacitance"].get(o, INDEX_LOAD[-1])),
              ("max_transition", r["max_transition"])]
        if sp.kind in ("comb", "tie"):
            pa.append(("function", _q(sp.functions[o])))
        elif sp.kind == "latch":
            pa.append(("function", _q("IQ")))
        elif sp.kind == "icg":
            pa.append(("clock_gate_out_pin", "true"))
            pa.append(("state_function", _q("CLK & IQ" if sp.open_level == 0 else "CLK | !IQ")))
        pg = []
        for a in r["arcs"]:
            if a["pin"] != o:
                continue
            ta = [("related_pin", _q(a["related"])), ("timing_sense", a["sense"]), ("timing_type", a["type"])]
            if a["when"]:
                ta += [("when", _q(a["when"])), ("sdf_cond", _q(a["when"].replace("&", " & ")))]
            tg = []
            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if k in a:
                    tg.append(_table(k, DELAY_TEMPLATE, INDEX_SLEW, a[k], INDEX_LOAD))
            pg.append(_group("timing", [], ta, tg))
        for a in r["arcs"]:
            if a["pin"] != o:
                continue
            ia = [("related_pin", _q(a["related"]))]
            if a["when"]:
                ia.append(("when", _q(a["when"])))
            ig = [_table(k, POWER_TEMPLATE, INDEX_SLEW, a[k], INDEX_LOAD)
                  for k in ("rise_power", "fall_power") if k in a]
            pg.append(_group("internal_power", [], ia, ig))
        groups.append(_group("pin", [o], pa, pg))

    # inputs
    for p in sp.inputs:
        cap = r["pins"].get(p, {})
        pa = [("direction", "input"), ("max_transition", r["max_transition"])]
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if k in cap:
                pa.append((k, round(cap[k], 6)))
        if p in (sp.clock, sp.enable):
            pa.append(("clock", "true"))
        if sp.kind == "icg":
            if p == sp.clock:
                pa.append(("clock_gate_clock_pin", "true"))
            elif p == "TE":
                pa.append(("clock_gate_test_pin", "true"))
            else:
                pa.append(("clock_gate_enable_pin", "true"))
        pg = []
        for c in r["constraints"]:
            if c["pin"] != p:
                continue
            tg = []
            if c["type"] == "min_pulse_width":
                for k in ("rise_constraint", "fall_constraint"):
                    if k in c:
                        tg.append(_table(k, MPW_TEMPLATE, INDEX_CONSTRAINT, c[k]))
            else:
                for k in ("rise_constraint", "fall_constraint"):
                    if k in c:
                        tg.append(_table(k, CONSTRAINT_TEMPLATE, INDEX_CONSTRAINT, published(c["type"], c[k]),
                                         INDEX_CONSTRAINT))
            pg.append(_group("timing", [], [("related_pin", _q(c["related"])), ("timing_type", c["type"])], tg))
        for g in r.get("pin_power", []):          # the pin toggles, no output switches (mestick/pinpower.py)
            if g["pin"] != p:
                continue
            ia = [("when", _q(g["when"]))] if g["when"] else []
            pg.append(_group("internal_power", [], ia,
                             [_table(k, PIN_POWER_TEMPLATE, INDEX_SLEW, g[k]) for k in ("rise_power", "fall_power")]))
        groups.append(_group("pin", [p], pa, pg))
    return _group("cell", [r["cell"]], attrs, groups)


def build_library(results: list[dict], corner: str, template_name: str) -> Group:
    lib = _group("library", [library_name(template_name, corner)], _header(corner, template_name),
                 _templates(corner, template_name))
    for r in sorted(results, key=lambda r: r["cell"]):
        if r["corner"] != corner:
            raise LibertyError(f"{r['cell']}: result is for corner {r['corner']}, not {corner}")
        lib.groups.append(cell_group(r))
    return lib


HEADER = "/* {name}: written by mestick (python -m mestick liberty) from its own ngspice runs.\n" \
         "   Delays 50-50 %, transitions 10-90 %, inputs ideal ramps; constraints at a {load} pF load. */\n"


def to_text(lib: Group) -> str:
    return HEADER.format(name=lib.args[0], load=CONSTRAINT_LOAD) + str(lib) + "\n"


def load_results(char_dir: Path, corner: str, names: list[str]) -> list[dict]:
    out = []
    for n in names:
        p = result_path(char_dir, corner, n)
        if not p.is_file():
            raise LibertyError(f"no characterization of {n} at {corner} ({p}); run 'mestick characterize' first")
        r = json.loads(p.read_text())
        r["pin_power"] = pinpower.load(char_dir, corner, n)["pins"]
        out.append(r)
    return out


def write_liberty(char_dir: Path, out_dir: Path, corner: str, names: list[str], template_name: str) -> Path:
    lib = build_library(load_results(char_dir, corner, names), corner, template_name)
    text = to_text(lib)
    parse_liberty(text.split("*/", 1)[1])          # what we write, liberty-parser must read back
    path = Path(out_dir) / f"{library_name(template_name, corner)}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, path)
    return path


def read_liberty(path: Path) -> Group:
    text = Path(path).read_text()
    if text.lstrip().startswith("/*"):
        text = text.split("*/", 1)[1]
    return parse_liberty(text)


def table(lib: Group, cell: str, pin: str, related: str, key: str, when: str | None = None) -> list[list[float]]:
    """A 2-D table of the library as floats (for checks)."""
    c = lib.get_group("cell", cell)
    p = c.get_group("pin", pin)
    for t in p.get_groups("timing"):
        rp = t.get("related_pin")
        w = t.get("when")
        if str(getattr(rp, "value", rp)) == related and (when is None or str(getattr(w, "value", w)) == when):
            g = t.get_groups(key)
            if g:
                return [[float(x) for x in str(getattr(s, "value", s)).split(",")] for s in g[0]["values"]]
    raise LibertyError(f"{cell}: no {key} table {related} -> {pin}")
