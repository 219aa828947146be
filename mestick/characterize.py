"""Our own ngspice characterizer: NLDM tables, constraints, power, pin capacitance.

    python -m mestick characterize [CELLS...] [--corner typ_1p20V_25C] [--netlists DIR]

The netlist source is a parameter: the pre-layout SPICE of `mestick netlist`
(build/<t>/netlists, the default) or a folder of extracted netlists; each cell
is found by its `.subckt` line and its ports are matched by name (extractors
write ports in their own order).

One ngspice run simulates many points at once: a deck holds one instance of the
cell per table point ("lane"), each with its own stimulus, load and VDD source,
so a 7x7 table is one transient. Constraints (setup/hold, recovery/removal, min
pulse width) are found by bisection on all lanes of a table at once: one
ngspice run per bisection step.

Conventions (also written into the Liberty):
  * delays 50 % -> 50 %; transitions (slews) 10 % -> 90 %, on inputs and outputs;
  * inputs are ideal linear ramps (0 -> 100 % in slew / 0.8);
  * units: ns, pF, pJ (internal energy per transition), pW (leakage);
  * internal energy = energy drawn from the cell's VDD during the event, less
    C_load * VDD^2 for a rising output (what the load takes; the tool adds the
    switching power itself) and less the leakage over the same window.

Failure criterion of every constraint (setup, hold, recovery, removal):
  * where the output must change (a value is captured, or a gated clock pulse
    must pass), it must cross 50 % no later than 1.1 x the delay measured with
    a very large margin (from the same reference edge), and sit on the new
    value (past 90 % / 10 %) at the end of the window;
  * where the output must not change, it must never move more than 10 % of
    VDD away from its old value (no glitch, no wrong value).
Min pulse width: the shortest enable pulse (50 %-50 %) that still writes a new
value into the latch (the output ends past 90 % / 10 % of the new value).
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from . import MestickError, spice_run_dir

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"


class CharacterizeError(MestickError):
    pass


# ---------------------------------------------------------------- the index (stated here, used everywhere)
# Input slew, ns, 10-90: the kit's own index_1 values (which the kit reads 20-80),
# so our range covers the kit's: 18.6 ps .. 2.5 ns.
INDEX_SLEW = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
# Output load, pF: the kit's index_2 (1 fF .. 300 fF).
INDEX_LOAD = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
# Constraint tables (setup/hold, recovery/removal): 4 x 4, constrained pin slew x related pin slew.
INDEX_CONSTRAINT = (0.0186, 0.51636, 1.263, 2.5074)
# Load on the output while constraints are measured, pF (a fanout of about 4).
CONSTRAINT_LOAD = 0.0234
SLEW_LOW, SLEW_HIGH = 0.1, 0.9          # slew thresholds (fractions of VDD)
PUSHOUT = 1.10                          # constraint criterion: delay may grow by 10 %
GLITCH = 0.10                           # constraint criterion: a hold-still output moves < 10 % VDD
MAX_TRANSITION = INDEX_SLEW[-1]         # on every pin: the top of the slew index


@dataclass(frozen=True)
class Corner:
    name: str        # as the kit's Liberty file names: typ_1p20V_25C
    section: str     # cornerMOSlv.lib section
    vdd: float
    temp: float
    process: float   # nom_process as the kit writes it


CORNERS = {c.name: c for c in (
    Corner("typ_1p20V_25C", "mos_tt", 1.20, 25.0, 1.0),
    Corner("slow_1p08V_125C", "mos_ss", 1.08, 125.0, 1.0),
    Corner("fast_1p32V_m40C", "mos_ff", 1.32, -40.0, 1.0),
)}


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise CharacterizeError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}")
    return CORNERS[name]


# ---------------------------------------------------------------- what each cell is
# Boolean functions in Liberty syntax (!, &, |), per family (the name before "_<drive>").
FUNCTIONS = {
    "CKINV": {"ZN": "!I"},
    "CKBUF": {"Z": "I"},
    "CKNAND2": {"ZN": "!(A1&A2)"},
    "CKMUX2": {"Z": "(I0&!S)|(I1&S)"},
    "TIEHI": {"Z": "1"},
    "TIELO": {"Z": "0"},
}
PHYSICAL = ("TAP", "FILL", "DECAP")


@dataclass
class Spec:
    """What the characterizer needs to know about a cell beyond its netlist."""
    name: str
    kind: str                       # comb | tie | latch | icg | physical
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, str] = field(default_factory=dict)   # comb / tie
    # latch: data pin, enable pin and its open level, active-low clear pin
    data: str | None = None
    enable: str | None = None
    open_level: int = 1
    clear: str | None = None
    # icg: clock pin, enable pins, the clock level at which the enable latch is open
    clock: str | None = None
    enables: list[str] = field(default_factory=list)

    @property
    def family(self) -> str:
        return family(self.name)


def family(name: str) -> str:
    return re.sub(r"_\d+$", "", name)


def spec(name: str, ports: list[str]) -> Spec:
    """The Spec of a cell from its name and its .subckt ports."""
    fam = family(name)
    outs = [p for p in ports if p in ("ZN", "Z", "Q", "GCLK")]
    ins = [p for p in ports if p not in outs and p not in ("VDD", "VSS")]

    def need(*pins):
        miss = [p for p in pins if p not in ports]
        if miss:
            raise CharacterizeError(f"{name}: netlist has no port {', '.join(miss)} (ports: {' '.join(ports)})")

    if fam in FUNCTIONS:
        fn = FUNCTIONS[fam]
        need(*fn)
        return Spec(name, "tie" if fam.startswith("TIE") else "comb", ins, outs, functions=dict(fn))
    if fam in ("DLATP", "DLATN", "DLATRN"):
        en = "GN" if fam == "DLATN" else "G"
        need("D", en, "Q", *(["RN"] if fam == "DLATRN" else []))
        return Spec(name, "latch", ins, ["Q"], data="D", enable=en, open_level=0 if fam == "DLATN" else 1,
                    clear="RN" if fam == "DLATRN" else None)
    if fam in ("ICGP", "ICGPT", "ICGN"):
        ens = ["E", "TE"] if fam == "ICGPT" else ["E"]
        need("CLK", "GCLK", *ens)
        # ICGP: enable latch open while CLK = 0, captures at the rising edge; ICGN the reverse
        return Spec(name, "icg", ins, ["GCLK"], clock="CLK", enables=ens, open_level=1 if fam == "ICGN" else 0)
    if fam.startswith(PHYSICAL):
        return Spec(name, "physical", ins, outs)
    raise CharacterizeError(f"{name}: no characterization recipe for family {fam!r}")


def evaluate(expr: str, values: dict[str, int]) -> int:
    """Evaluate a Liberty boolean expression (!, &, |, parentheses, 0/1)."""
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    py = re.sub(r"\b([A-Za-z_]\w*)\b",
                lambda m: m.group(1) if m.group(1) in ("not", "and", "or") else str(values[m.group(1)]), py)
    return int(bool(eval(py, {"__builtins__": {}})))  # noqa: S307 - our own, validated expression


# ---------------------------------------------------------------- netlists
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)((?:\s+[^\s=]+)*)", re.I)


def find_netlist(folder: Path, name: str) -> tuple[Path, list[str]]:
    """The netlist file of a cell in `folder` and its ports, read from the .subckt line.
    `folder` may list several folders separated by os.pathsep, searched in order (the extracted
    netlists first, then the pre-layout ones for the cells an extractor has nothing to extract from)."""
    folders = [Path(d) for d in str(folder).split(os.pathsep) if d]
    cands = []
    for d in folders:
        cands += [d / f"{name}{ext}" for ext in (".spice", ".sp", ".cir", ".spi")]
        cands += sorted(d.glob(f"{name}*.spice")) + sorted(d.glob(f"{name}*.cir"))
    for f in cands:
        if f.is_file():
            ports = subckt_ports(f, name)
            if ports is not None:
                return f, ports
    raise CharacterizeError(f"no netlist with '.subckt {name}' in {folder} (run 'mestick netlist' first?)")


def subckt_ports(path: Path, name: str) -> list[str] | None:
    lines, cur = [], None
    for ln in Path(path).read_text().splitlines():
        if ln.startswith("+") and cur is not None:
            cur += " " + ln[1:]
            continue
        if cur is not None:
            lines.append(cur)
        cur = ln
    if cur is not None:
        lines.append(cur)
    for ln in lines:
        m = _SUBCKT.match(ln)
        if m and m.group(1).upper() == name.upper():
            return [p.upper() for p in m.group(2).split()]
    return None


# ---------------------------------------------------------------- one ngspice deck, many lanes
@dataclass
class Wave:
    """A pin stimulus: an initial level (0/1) and edges (t50 in ns, slew 10-90 in ns)."""
    init: int
    edges: list[tuple[float, float]] = field(default_factory=list)

    def level_after(self) -> int:
        return self.init ^ (len(self.edges) % 2)

    def value(self, t: float) -> float:
        """The level (0..1) at time t: the initial level plus every linear ramp so far."""
        v, lv = float(self.init), self.init
        for t50, slew in sorted(self.edges):
            ramp = slew / (SLEW_HIGH - SLEW_LOW)
            x = min(1.0, max(0.0, (t - (t50 - ramp / 2)) / ramp))
            v += x if lv == 0 else -x
            lv = 1 - lv
        return v

    def pwl(self, vdd: float) -> str:
        """PWL source; overlapping ramps (a pulse narrower than its edges) add up exactly."""
        if not self.edges:
            return f"DC {vdd * self.init:g}"
        ts = {0.0}
        for t50, slew in self.edges:
            ramp = slew / (SLEW_HIGH - SLEW_LOW)
            ts |= {max(0.0, t50 - ramp / 2), t50 + ramp / 2}
        pts = [(t, self.value(t)) for t in sorted(ts)]
        return "PWL(" + " ".join(f"{t:.6g}n {vdd * lv:.6g}" for t, lv in pts) + ")"


def ramp(slew: float) -> float:
    """0-100 % time of a linear ramp with the given 10-90 slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


@dataclass
class Lane:
    """One instance of the cell in a deck: its pin waves, its load and what to measure."""
    waves: dict[str, Wave]
    load: float = 0.0                                 # pF on every output
    meas: dict[str, str] = field(default_factory=dict)   # key -> measurement (our mini-syntax, see Deck)


class Deck:
    """A transient deck of `lanes` instances of one cell; run() returns each lane's measurements.

    Measurement mini-syntax (node names are the cell's pin names, times in ns):
        "cross PIN FRAC rise|fall AFTER"   time of the first crossing of FRAC*VDD after AFTER (ns)
        "at PIN T"                         v(PIN)/VDD at time T
        "max PIN A B" / "min PIN A B"      extreme of v(PIN)/VDD in [A, B]
        "charge VDD A B" / "charge PIN A B"  charge into the cell from VDD / from an input source (C)
        "avgi VDD A B"                     average current from VDD (A)
    """

    def __init__(self, netlist: Path, cell: str, ports: list[str], corner: Corner, vdd: float | None = None,
                 options: str | None = None):
        self.netlist, self.cell, self.ports, self.corner = Path(netlist), cell, ports, corner
        self.options = SPICE_OPTIONS if options is None else options
        self.vdd = corner.vdd if vdd is None else vdd
        self.lanes: list[Lane] = []

    def add(self, lane: Lane) -> int:
        self.lanes.append(lane)
        return len(self.lanes) - 1

    def text(self, tstop: float, tstep: float) -> tuple[str, dict]:
        v = self.vdd
        out = [f"* mestick characterization deck: {self.cell}, {self.corner.name}, VDD {v} V",
               f".lib cornerMOSlv.lib {self.corner.section}",
               f".include {self.netlist.resolve()}",
               f".temp {self.corner.temp:g}",
               f".options nopage noacct {self.options}",
               "VSS vss 0 0"]
        keys = {}
        for k, lane in enumerate(self.lanes):
            node = {p: f"k{k}_{p.lower()}" for p in self.ports}
            node["VSS"] = "vss"
            out.append(f"VDD{k} {node['VDD']} 0 {v:g}")
            conns = []
            for p in self.ports:
                if p in ("VDD", "VSS"):
                    conns.append(node[p])
                elif p in lane.waves:
                    out.append(f"VI{k}_{p.lower()} {node[p]} 0 {lane.waves[p].pwl(v)}")
                    conns.append(node[p])
                else:                              # an output (or an unused pin): load it
                    conns.append(node[p])
                    if lane.load > 0:
                        out.append(f"CL{k}_{p.lower()} {node[p]} 0 {lane.load:g}p")
            out.append(f"X{k} {' '.join(conns)} {self.cell}")
            for key, m in lane.meas.items():
                name = f"m{k}_{len(keys)}"
                keys[name] = (k, key)
                out.append(self._meas(name, m, node, k))
        out.append(f".tran {tstep:g}n {tstop:g}n")
        out.append(".end")
        return "\n".join(out) + "\n", keys

    def _meas(self, name, m, node, k):
        t = m.split()
        v = self.vdd
        if t[0] == "cross":
            pin, frac, d, after = t[1], float(t[2]), t[3], float(t[4])
            return f".meas tran {name} when v({node[pin]})={frac * v:.6g} {d}=1 td={after:.6g}n"
        if t[0] == "at":
            return f".meas tran {name} find v({node[t[1]]}) at={float(t[2]):.6g}n"
        if t[0] in ("max", "min"):
            return f".meas tran {name} {t[0]} v({node[t[1]]}) from={float(t[2]):.6g}n to={float(t[3]):.6g}n"
        if t[0] in ("charge", "avgi"):
            src = f"VDD{k}" if t[1] == "VDD" else f"VI{k}_{t[1].lower()}"
            op = "integ" if t[0] == "charge" else "avg"
            return f".meas tran {name} {op} i({src}) from={float(t[2]):.6g}n to={float(t[3]):.6g}n"
        raise CharacterizeError(f"bad measurement {m!r}")

    def run(self, tstop: float, tstep: float = 0.002) -> list[dict]:
        deck, keys = self.text(tstop, tstep)
        with tempfile.TemporaryDirectory(prefix="mestick_ng_") as d:
            spice_run_dir(Path(d))
            (Path(d) / "deck.sp").write_text(deck)
            env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
            p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=env, capture_output=True, text=True)
            if p.returncode != 0 or "simulation interrupted" in p.stdout.lower():
                tail = (p.stdout + p.stderr).strip().splitlines()[-5:]
                raise CharacterizeError(f"ngspice failed on {self.cell} ({self.corner.name}): {' | '.join(tail)}")
        res = [dict() for _ in self.lanes]
        for ln in p.stdout.splitlines():
            mm = re.match(r"^\s*(m\d+_\d+)\s*=\s*([-+0-9.eE]+)", ln)
            if mm and mm.group(1) in keys:
                k, key = keys[mm.group(1)]
                val = float(mm.group(2))
                m = self.lanes[k].meas[key].split()[0]
                if m == "cross":
                    val *= 1e9                         # s -> ns
                elif m in ("at", "max", "min"):
                    val /= self.vdd                    # V -> fraction of VDD
                res[k][key] = val
        return res


# ---------------------------------------------------------------- the cell being characterized
# ngspice accuracy: the print step caps the solver's step; tighter truncation error control
# (trtol 0.5, reltol 3e-5) keeps fast edges accurate with a coarse cap. Measured on CKINV_1 against
# a 1 ps step: delays within 0.25 %, 10-90 transitions within 1.4 % (2 ps), 15x faster.
TSTEP = 0.05          # ns
SPICE_OPTIONS = "trtol=0.5 reltol=3e-5"
SETTLE = 8.0          # ns: time allowed after an edge for the slowest output (300 fF, slow corner)


@dataclass
class Context:
    spec: Spec
    netlist: Path
    ports: list[str]
    corner: Corner
    vdd: float
    slews: tuple = INDEX_SLEW       # the table points to simulate (a re-check simulates one)
    loads: tuple = INDEX_LOAD

    def deck(self, options: str | None = None) -> Deck:
        return Deck(self.netlist, self.spec.name, self.ports, self.corner, self.vdd, options)

    def dc(self, values: dict[str, int]) -> dict[str, Wave]:
        return {p: Wave(int(v)) for p, v in values.items()}


def _out_dir(init_out: int) -> str:
    return "fall" if init_out else "rise"


def edge_tables(ctx: Context, waves_for, events, tstop):
    """7x7 tables for events of one stimulus sequence.

    waves_for(slew) -> {pin: Wave}: the whole sequence with the measured edges at `slew`.
    events: [(name, t50, out_pin, out_dir, window_end)]: a measured input edge at t50 (ns)
    and the output edge it causes; its energy is integrated up to window_end.
    Returns {name: {"delay", "transition", "energy"}} of 7x7 lists (ns, ns, pJ).
    """
    d = ctx.deck()
    rmax = ramp(max(INDEX_SLEW))
    for s in ctx.slews:
        for c in ctx.loads:
            meas = {}
            for name, t50, out, od, wend in events:
                start = t50 - ramp(s) / 2 - 0.005
                lo, hi = (SLEW_LOW, SLEW_HIGH) if od == "rise" else (SLEW_HIGH, SLEW_LOW)
                meas[f"{name}.d"] = f"cross {out} 0.5 {od} {start}"
                meas[f"{name}.t1"] = f"cross {out} {lo} {od} {start}"
                meas[f"{name}.t2"] = f"cross {out} {hi} {od} {start}"
                meas[f"{name}.q"] = f"charge VDD {start} {wend}"
                meas[f"{name}.leak"] = f"avgi VDD {wend - 0.4} {wend}"
                meas[f"{name}.end"] = f"at {out} {wend}"
            d.add(Lane(waves_for(s), c, meas))
    res = d.run(tstop, TSTEP)
    out = {}
    for name, t50, o, od, wend in events:
        tab = {"delay": [], "transition": [], "energy": []}
        for i, s in enumerate(ctx.slews):
            row_d, row_t, row_e = [], [], []
            for j, c in enumerate(ctx.loads):
                r = res[i * len(ctx.loads) + j]
                need = [f"{name}.{k}" for k in ("d", "t1", "t2", "q", "leak", "end")]
                if any(k not in r for k in need):
                    raise CharacterizeError(f"{ctx.spec.name} {ctx.corner.name}: {name} at slew {s} ns, "
                                            f"load {c} pF: the output did not switch")
                settled = r[f"{name}.end"] > SLEW_HIGH if od == "rise" else r[f"{name}.end"] < SLEW_LOW
                if not settled:
                    raise CharacterizeError(f"{ctx.spec.name} {ctx.corner.name}: {name} at slew {s} ns, "
                                            f"load {c} pF: the output did not settle within {SETTLE} ns")
                start = t50 - ramp(s) / 2 - 0.005
                e = -r[f"{name}.q"] * ctx.vdd + r[f"{name}.leak"] * ctx.vdd * (wend - start) * 1e-9
                if od == "rise":
                    e -= c * 1e-12 * ctx.vdd ** 2
                row_d.append(r[f"{name}.d"] - t50)
                row_t.append(r[f"{name}.t2"] - r[f"{name}.t1"])
                row_e.append(e * 1e12)
            tab["delay"].append(row_d)
            tab["transition"].append(row_t)
            tab["energy"].append(row_e)
        out[name] = tab
    return out


def _arc(pin, related, typ, sense, when, tables, rise_event, fall_event):
    a = {"pin": pin, "related": related, "type": typ, "sense": sense, "when": when}
    if rise_event:
        t = tables[rise_event]
        a |= {"cell_rise": t["delay"], "rise_transition": t["transition"], "rise_power": t["energy"]}
    if fall_event:
        t = tables[fall_event]
        a |= {"cell_fall": t["delay"], "fall_transition": t["transition"], "fall_power": t["energy"]}
    return a


def toggle_arc(ctx: Context, pin: str, out: str, side: dict[str, int], out_init: int, pin_init: int = 0):
    """Tables of pin -> out while the other inputs sit at `side`: pin toggles at T1 and back at T2
    (rises first unless pin_init = 1); events "in_rise" and "in_fall" name the input edge."""
    rmax = ramp(max(INDEX_SLEW))
    t1 = 0.1 + rmax / 2
    t2 = t1 + rmax + SETTLE
    tstop = t2 + rmax / 2 + SETTLE
    od1, od2 = _out_dir(out_init), _out_dir(1 - out_init)

    def waves(s):
        w = ctx.dc(side)
        w[pin] = Wave(pin_init, [(t1, s), (t2, s)])
        return w
    first, second = ("in_fall", "in_rise") if pin_init else ("in_rise", "in_fall")
    ev = [(first, t1, out, od1, t2 - rmax / 2 - 0.01), (second, t2, out, od2, tstop - 0.01)]
    return edge_tables(ctx, waves, ev, tstop)


# ---------------------------------------------------------------- combinational cells
def sensitizations(fn: str, pin: str, inputs: list[str]):
    """{sense: side vector} for the first side vector of each unateness that makes `pin` matter."""
    others = [p for p in inputs if p != pin]
    found = {}
    for vec in product((0, 1), repeat=len(others)):
        side = dict(zip(others, vec))
        lo, hi = evaluate(fn, side | {pin: 0}), evaluate(fn, side | {pin: 1})
        if lo != hi:
            found.setdefault("positive_unate" if hi else "negative_unate", side)
    return found


def when_of(values: dict[str, int]) -> str:
    return "&".join(p if v else f"!{p}" for p, v in values.items())


def comb_arcs(ctx: Context):
    sp, arcs = ctx.spec, []
    for out, fn in sp.functions.items():
        for pin in sp.inputs:
            sens = sensitizations(fn, pin, sp.inputs)
            for sense, side in sens.items():
                tabs = toggle_arc(ctx, pin, out, side, out_init=evaluate(fn, side | {pin: 0}))
                when = when_of(side) if len(sens) > 1 and side else None
                pos = sense == "positive_unate"
                arcs.append(_arc(out, pin, "combinational", sense, when, tabs,
                                 "in_rise" if pos else "in_fall", "in_fall" if pos else "in_rise"))
    return arcs


# ---------------------------------------------------------------- latches
def _level(spec: Spec, open_: bool) -> int:
    """The enable (latch) or clock (icg) level at which the latch is open / shut."""
    return spec.open_level if open_ else 1 - spec.open_level


def latch_arcs(ctx: Context):
    sp, arcs = ctx.spec, []
    en, d, q = sp.enable, sp.data, "Q"
    side = {en: _level(sp, True)} | ({sp.clear: 1} if sp.clear else {})
    tabs = toggle_arc(ctx, d, q, side, out_init=0)                       # D -> Q while open
    arcs.append(_arc(q, d, "combinational", "positive_unate", None, tabs, "in_rise", "in_fall"))

    # enable -> Q: shut, change D, open (Q rises); shut, change D back, open (Q falls)
    rmax = ramp(max(INDEX_SLEW))
    gap = rmax + 0.3
    t_shut1, t_d1, t_open1 = 0.1 + rmax / 2, 0.1 + rmax / 2 + gap, 0.1 + rmax / 2 + 2 * gap
    t_shut2 = t_open1 + rmax / 2 + SETTLE
    t_d2, t_open2 = t_shut2 + gap, t_shut2 + 2 * gap
    tstop = t_open2 + rmax / 2 + SETTLE
    o = _level(sp, True)

    def waves(s):
        w = ctx.dc({sp.clear: 1} if sp.clear else {})
        w[en] = Wave(o, [(t_shut1, s), (t_open1, s), (t_shut2, s), (t_open2, s)])
        w[d] = Wave(0, [(t_d1, 0.05), (t_d2, 0.05)])
        return w
    ev = [("open_rise", t_open1, q, "rise", t_shut2 - rmax / 2 - 0.01),
          ("open_fall", t_open2, q, "fall", tstop - 0.01)]
    tabs = edge_tables(ctx, waves, ev, tstop)
    arcs.append(_arc(q, en, "rising_edge" if o == 1 else "falling_edge", "non_unate", None, tabs,
                     "open_rise", "open_fall"))

    if sp.clear:                                  # RN falls while shut with Q = 1: Q falls
        t_shut, t_clr = 0.1 + rmax / 2, 0.1 + rmax / 2 + gap
        tstop = t_clr + rmax / 2 + SETTLE

        def waves_c(s):
            w = ctx.dc({d: 1})
            w[en] = Wave(o, [(t_shut, 0.05)])
            w[sp.clear] = Wave(1, [(t_clr, s)])
            return w
        tabs = edge_tables(ctx, waves_c, [("clear", t_clr, q, "fall", tstop - 0.01)], tstop)
        arcs.append(_arc(q, sp.clear, "clear", "positive_unate", None, tabs, None, "clear"))
    return arcs


# ---------------------------------------------------------------- clock gates
def icg_arcs(ctx: Context):
    sp = ctx.spec
    side = {e: int(e == "E") for e in sp.enables}
    # the clock starts at the level where the enable latch is open, so the DC point latches E = 1
    o = _level(sp, True)
    tabs = toggle_arc(ctx, sp.clock, "GCLK", side, out_init=o, pin_init=o)
    return [_arc("GCLK", sp.clock, "combinational", "positive_unate", None, tabs, "in_rise", "in_fall")]


# ---------------------------------------------------------------- constraints by bisection
T_EDGE = 5.0          # ns: the 50 % point of the closing edge in every constraint lane
WINDOW = 6.0          # ns: how long after the closing edge the output is watched
MARGIN_RANGE = (-1.5, 2.5)   # ns: the bisection range of setup/hold/recovery/removal
BISECT_STEPS = 9             # 4 ns / 2^9 = 8 ps resolution; the passing end is reported (pessimistic)


@dataclass
class Probe:
    """One constraint lane: what it stimulates and how it passes."""
    key: tuple
    waves_at: object          # margin (ns) -> {pin: Wave}
    out: str
    goes: bool                # the output must change (else it must hold still)
    out_old: int              # the output level before
    ref_at: object = None     # margin -> time (ns) of the reference edge for the delay


def _probe_meas(p: Probe, m: float, tstop: float) -> dict:
    if p.goes:
        d = _out_dir(p.out_old)
        return {"t": f"cross {p.out} 0.5 {d} 0.2", "end": f"at {p.out} {T_EDGE + WINDOW}"}
    return {"max": f"max {p.out} 0.2 {tstop - 0.01}", "min": f"min {p.out} 0.2 {tstop - 0.01}"}


def _passes(p: Probe, m: float, r: dict, ref: float | None) -> tuple[bool, float | None]:
    if p.goes:
        if "t" not in r or "end" not in r:
            return False, None
        delay = r["t"] - p.ref_at(m)
        on_new = r["end"] < SLEW_LOW if p.out_old else r["end"] > SLEW_HIGH
        ok = on_new and (ref is None or delay <= PUSHOUT * ref)
        return ok, delay
    dev = (1 - r["min"]) if p.out_old else r["max"]
    return dev < GLITCH, None


# Constraint decks: measured on DLATP_1, 32 lanes in one deck cost about 2x the time of 8, so all the
# lanes of a bisection step share one deck (chunks only bound the deck size). A constraint is a pass/fail
# at a 10 % delay push-out, so these decks use ngspice's default accuracy (2.3x faster than
# SPICE_OPTIONS; the output crossing moved by 0.2 ps).
LANES_PER_DECK = 64
CONSTRAINT_SPICE_OPTIONS = ""


# The reported margin is then simulated once more at SPICE_OPTIONS: near a latch's capture flip the
# default-accuracy decks place the flip up to 6 ps off (an ICG's enable setup at ss, against a 1 ps-step,
# reltol 1e-6 reference; SPICE_OPTIONS within 0.5 ps), so a margin that fails there is moved up one
# bisection step at a time, at most VERIFY_STEPS times: every reported constraint passes at full accuracy.
VERIFY_STEPS = 4


def run_chunked(ctx: Context, lanes: list, margins: list, tstop: float, options: str = CONSTRAINT_SPICE_OPTIONS
                ) -> list[dict]:
    order = sorted(range(len(lanes)), key=lambda i: margins[i])
    res = [None] * len(lanes)
    for k in range(0, len(order), LANES_PER_DECK):
        idx = order[k:k + LANES_PER_DECK]
        d = ctx.deck(options)
        for i in idx:
            d.add(Lane(lanes[i][0], CONSTRAINT_LOAD, lanes[i][1]))
        for i, r in zip(idx, d.run(tstop, TSTEP)):
            res[i] = r
    return res


def bisect(ctx: Context, probes: list[Probe], lo: float, hi: float, steps: int = BISECT_STEPS) -> dict:
    """Smallest passing margin per probe (pass is monotonic in the margin; `hi` must pass)."""
    tstop = T_EDGE + WINDOW + 2.0

    def run(ms, options=CONSTRAINT_SPICE_OPTIONS):
        return run_chunked(ctx, [(p.waves_at(m), _probe_meas(p, m, tstop)) for p, m in zip(probes, ms)],
                           ms, tstop, options)

    res = run([hi] * len(probes))
    refs = []
    for p, r in zip(probes, res):
        ok, delay = _passes(p, hi, r, None)
        if not ok:
            raise CharacterizeError(f"{ctx.spec.name} {ctx.corner.name}: constraint lane {p.key} fails even "
                                    f"with a {hi} ns margin (the cell does not work as specified)")
        refs.append(delay)
    los, his = [lo] * len(probes), [hi] * len(probes)
    res = run(los)
    for i, (p, r) in enumerate(zip(probes, res)):
        if _passes(p, lo, r, refs[i])[0]:
            his[i] = lo                      # passes across the whole range: clamp at its bottom
    for _ in range(steps):
        mids = [(a + b) / 2 for a, b in zip(los, his)]
        res = run(mids)
        for i, (p, r) in enumerate(zip(probes, res)):
            if his[i] == lo:
                continue
            if _passes(p, mids[i], r, refs[i])[0]:
                his[i] = mids[i]
            else:
                los[i] = mids[i]
    return {p.key: round(h, 5) for p, h in zip(probes, verified(probes, his, refs, (hi - lo) / 2 ** steps,
                                                                    run, ctx))}


def verified(probes, his, refs, step, run, ctx) -> list[float]:
    """The bisection's passing margins, each simulated at SPICE_OPTIONS and moved up a step while it fails
    there (at most VERIFY_STEPS steps; then the cell is refused)."""
    his = list(his)
    for _ in range(VERIFY_STEPS + 1):
        res = run(his, SPICE_OPTIONS)
        fails = [i for i, (p, r) in enumerate(zip(probes, res)) if not _passes(p, his[i], r, refs[i])[0]]
        if not fails:
            return his
        for i in fails:
            his[i] += step
    raise CharacterizeError(f"{ctx.spec.name} {ctx.corner.name}: constraint lanes "
                            f"{', '.join(str(probes[i].key) for i in fails[:3])} fail at full accuracy even "
                            f"{VERIFY_STEPS} bisection steps past their margin")


def _constraint_tables(ctx, probes, result, kinds):
    """{kind: {"rise_constraint": 4x4, "fall_constraint": 4x4}} from bisection results."""
    out = {}
    for kind in kinds:
        t = {}
        for d in ("rise", "fall"):
            if any((kind, d, 0, 0) == p.key for p in probes):
                t[f"{d}_constraint"] = [[result[(kind, d, i, j)] for j in range(len(INDEX_CONSTRAINT))]
                                        for i in range(len(INDEX_CONSTRAINT))]
        out[kind] = t
    return out


def latching_probes(ctx: Context, pin: str, clock: str, kinds=("setup", "hold"), dirs=("rise", "fall")):
    """Probes of `pin` against the closing edge of `clock` (latch enable or icg clock)."""
    sp = ctx.spec
    probes = []
    for kind, dr, i, j in product(kinds, dirs, range(4), range(4)):
        ds, cs = INDEX_CONSTRAINT[i], INDEX_CONSTRAINT[j]
        new = 1 if dr == "rise" else 0
        old = 1 - new
        shut = _level(sp, False)
        captured = new if kind in ("setup", "recovery") else old

        def waves_at(m, kind=kind, old=old, ds=ds, cs=cs):
            t = T_EDGE - m if kind in ("setup", "recovery") else T_EDGE + m
            w = {}
            if sp.kind == "latch":
                w = ctx.dc({sp.data: 1} if pin == sp.clear else ({sp.clear: 1} if sp.clear else {}))
                w[clock] = Wave(1 - shut, [(T_EDGE, cs)])
            else:
                w = ctx.dc({e: 0 for e in sp.enables})
                w[clock] = Wave(1 - shut, [(T_EDGE, cs), (T_EDGE + WINDOW + 0.5, 0.05)])
            w[pin] = Wave(old, [(t, ds)])
            return w
        if sp.kind == "latch":
            out, out_old = "Q", old if pin == sp.data else 0
            goes = captured != out_old
            ref_at = (lambda m, kind=kind: T_EDGE - m if kind in ("setup", "recovery") else T_EDGE + m)
        else:
            out, out_old = "GCLK", sp.open_level          # idle level of the gated clock
            goes = captured == 1                          # a captured enable lets the clock edge through
            ref_at = (lambda m: T_EDGE)
        probes.append(Probe((kind, dr, i, j), waves_at, out, goes, out_old, ref_at))
    return probes


def latch_constraints(ctx: Context):
    sp = ctx.spec
    closing = "falling" if sp.open_level == 1 else "rising"
    cons = []
    probes = latching_probes(ctx, sp.data, sp.enable)
    res = bisect(ctx, probes, *MARGIN_RANGE)
    for kind, t in _constraint_tables(ctx, probes, res, ("setup", "hold")).items():
        cons.append({"pin": sp.data, "related": sp.enable, "type": f"{kind}_{closing}"} | t)
    if sp.clear:
        probes = latching_probes(ctx, sp.clear, sp.enable, kinds=("recovery", "removal"), dirs=("rise",))
        res = bisect(ctx, probes, *MARGIN_RANGE)
        for kind, t in _constraint_tables(ctx, probes, res, ("recovery", "removal")).items():
            cons.append({"pin": sp.clear, "related": sp.enable, "type": f"{kind}_{closing}"} | t)
    return cons


def icg_constraints(ctx: Context):
    sp = ctx.spec
    closing = "rising" if sp.open_level == 0 else "falling"
    cons = []
    for e in sp.enables:
        probes = latching_probes(ctx, e, sp.clock)
        res = bisect(ctx, probes, *MARGIN_RANGE)
        for kind, t in _constraint_tables(ctx, probes, res, ("setup", "hold")).items():
            cons.append({"pin": e, "related": sp.clock, "type": f"{kind}_{closing}"} | t)
    return cons


def latch_min_pulse_width(ctx: Context):
    """Shortest open pulse of the enable that writes a new value, per enable slew (both data values)."""
    sp = ctx.spec
    probes = []
    t_open = 3.0
    for dr, i in product(("rise", "fall"), range(4)):
        s = INDEX_CONSTRAINT[i]
        new = 1 if dr == "rise" else 0

        def waves_at(w, s=s, new=new):
            # open (the DC point holds D = old), shut at 0.3 ns, D -> new at 1 ns, then the pulse
            wv = ctx.dc({sp.clear: 1} if sp.clear else {})
            wv[sp.enable] = Wave(_level(sp, True), [(0.3, 0.05), (t_open, s), (t_open + max(w, 0.0), s)])
            wv[sp.data] = Wave(1 - new, [(1.0, 0.05)])
            return wv
        probes.append(Probe(("mpw", dr, i, 0), waves_at, "Q", True, 1 - new))
    # pass = the output ends on the new value (no delay criterion: the pulse is what is measured)
    tstop = T_EDGE + WINDOW + 2.0
    res = bisect_plain(ctx, probes, 0.0, 3.0, tstop)
    rows = {}
    for dr in ("rise", "fall"):
        rows[dr] = [res[("mpw", dr, i, 0)] for i in range(4)]
    worst = [max(a, b) for a, b in zip(rows["rise"], rows["fall"])]
    key = "rise_constraint" if sp.open_level == 1 else "fall_constraint"
    return [{"pin": sp.enable, "related": sp.enable, "type": "min_pulse_width", key: worst}]


def bisect_plain(ctx, probes, lo, hi, tstop, steps=BISECT_STEPS):
    """Bisection where a lane passes when its output ends on the new value (min pulse width)."""
    def run(ms):
        return run_chunked(ctx, [(p.waves_at(m), {"end": f"at {p.out} {tstop - 0.05}"}) for p, m in zip(probes, ms)],
                           ms, tstop)

    def ok(p, r):
        return "end" in r and (r["end"] < SLEW_LOW if p.out_old else r["end"] > SLEW_HIGH)
    for p, r in zip(probes, run([hi] * len(probes))):
        if not ok(p, r):
            raise CharacterizeError(f"{ctx.spec.name} {ctx.corner.name}: lane {p.key} fails even at {hi} ns")
    los, his = [lo] * len(probes), [hi] * len(probes)
    for _ in range(steps):
        mids = [(a + b) / 2 for a, b in zip(los, his)]
        for i, (p, r) in enumerate(zip(probes, run(mids))):
            if ok(p, r):
                his[i] = mids[i]
            else:
                los[i] = mids[i]
    return {p.key: round(h, 5) for p, h in zip(probes, his)}


# ---------------------------------------------------------------- pin capacitance and leakage
def _cap_state(sp: Spec, pin: str) -> dict[str, int]:
    """Where the other inputs sit while `pin` toggles for its capacitance (the output switches if it can)."""
    if sp.kind in ("comb", "tie"):
        for fn in sp.functions.values():
            sens = sensitizations(fn, pin, sp.inputs)
            if sens:
                return next(iter(sens.values()))
        return {p: 0 for p in sp.inputs if p != pin}
    if sp.kind == "latch":
        st = {sp.data: 1, sp.enable: _level(sp, True)} | ({sp.clear: 1} if sp.clear else {})
    elif sp.kind == "icg":
        st = {e: 0 for e in sp.enables} | {"E": 1, sp.clock: _level(sp, True)}
    else:
        st = {p: 0 for p in sp.inputs}
    st.pop(pin, None)
    return st


def pin_capacitance(ctx: Context) -> dict:
    """Input capacitance (pF): charge drawn from the input's source over a rise and a fall, / VDD."""
    sp = ctx.spec
    if not sp.inputs:
        return {}
    s = INDEX_SLEW[1]
    t1, t2, tstop = 0.5, 3.0, 5.5
    d = ctx.deck()
    for pin in sp.inputs:
        w = ctx.dc(_cap_state(sp, pin))
        w[pin] = Wave(0, [(t1, s), (t2, s)])
        d.add(Lane(w, CONSTRAINT_LOAD, {"r": f"charge {pin} {t1 - ramp(s)} {t2 - ramp(s)}",
                                        "f": f"charge {pin} {t2 - ramp(s)} {tstop - 0.01}"}))
    res = d.run(tstop, TSTEP)
    caps = {}
    for pin, r in zip(sp.inputs, res):
        cr, cf = abs(r["r"]) / ctx.vdd * 1e12, abs(r["f"]) / ctx.vdd * 1e12
        caps[pin] = {"rise_capacitance": cr, "fall_capacitance": cf, "capacitance": (cr + cf) / 2}
    return caps


def leakage_states(sp: Spec):
    """[(final input vector, preset vector, {output: level}, label)] for every state the cell can hold."""
    states = []
    for vec in product((0, 1), repeat=len(sp.inputs)):
        v = dict(zip(sp.inputs, vec))
        if sp.kind in ("comb", "tie", "physical"):
            states.append((v, v, {o: evaluate(f, v) for o, f in sp.functions.items()}))
        elif sp.kind == "latch":
            is_open = v[sp.enable] == _level(sp, True)
            if sp.clear and v[sp.clear] == 0:
                states.append((v, v, {"Q": 0}))
            elif is_open:
                states.append((v, v, {"Q": v[sp.data]}))
            else:
                for q in (0, 1):
                    pre = dict(v) | {sp.enable: _level(sp, True), sp.data: q}
                    states.append((v, pre, {"Q": q}))
        elif sp.kind == "icg":
            is_open = v[sp.clock] == _level(sp, True)
            qs = [int(any(v[e] for e in sp.enables))] if is_open else [0, 1]
            for q in qs:
                pre = {e: 0 for e in sp.enables} | {"E": q, sp.clock: _level(sp, True)}
                g = (v[sp.clock] & q) if sp.open_level == 0 else (v[sp.clock] | (1 - q))
                states.append((v, pre, {"GCLK": g}))
    return states


# Leakage is averaged over 4-5 us after the state is set at 0.5 ns: stacked internal nodes of the
# latches (keeper, NAND) settle on leakage currents with time constants of hundreds of ns; 3 ns after
# the edge they still carry tens of nA of charging current (measured on ICGP_1: 25 nA at 3 ns, 0.3 nA at 5 us).
LEAK_FROM, LEAK_TO, LEAK_STEP = 4000.0, 5000.0, 10.0     # ns


def leakage(ctx: Context) -> list[dict]:
    """Leakage power (pW) per state, with the kit's `when` (inputs and outputs)."""
    sp = ctx.spec
    states = leakage_states(sp)
    d = ctx.deck()
    for v, pre, outs in states:
        w = {p: Wave(pre[p], [(0.5, 0.05)] if pre[p] != v[p] else []) for p in sp.inputs}
        meas = {"i": f"avgi VDD {LEAK_FROM} {LEAK_TO}"} | {o: f"at {o} {LEAK_TO}" for o in outs}
        d.add(Lane(w, CONSTRAINT_LOAD, meas))
    res = d.run(LEAK_TO, LEAK_STEP)
    merged = {}
    for (v, pre, outs), r in zip(states, res):
        for o, want in outs.items():
            got = r.get(o)
            if got is None or (got > 0.5) != bool(want):
                raise CharacterizeError(f"{sp.name} {ctx.corner.name}: in state {when_of(v)} output {o} "
                                        f"is {got} VDD, expected {want} (the cell does not work as specified)")
        when = when_of(v | outs)
        merged.setdefault(when, []).append(-r["i"] * ctx.vdd * 1e12)
    return [{"when": w, "value": sum(x) / len(x)} for w, x in merged.items()]


# ---------------------------------------------------------------- area
def area(netlist: Path, name: str, site: float, height: float, lef_dir: Path | None = None) -> tuple[float, str]:
    """Cell area (um^2): the LEF SIZE when a LEF exists, else a pre-layout estimate.

    Estimate: one site per gate finger of the larger device row, plus one.
    """
    if lef_dir is not None:
        for f in sorted(Path(lef_dir).glob("*.lef")):
            m = re.search(rf"MACRO\s+{re.escape(name)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", f.read_text(), re.S)
            if m:
                return round(float(m.group(1)) * float(m.group(2)), 4), "lef"
    ng = {"n": 0, "p": 0}
    inside = False
    for ln in Path(netlist).read_text().splitlines():
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            inside = t[1].upper() == name.upper()
        elif inside and t and t[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            for kind in ("n", "p"):
                if f"sg13_lv_{kind}mos" in ln:
                    mm = re.search(r"\bng=(\d+)", ln)
                    ng[kind] += int(mm.group(1)) if mm else 1
    fam = family(name)
    m = re.match(r"(FILL|DECAP)(\d+)$", name)
    sites = int(m.group(2)) if m else (1 if fam == "TAP" else max(ng.values()) + 1)
    return round(sites * site * height, 4), "estimate"


# ---------------------------------------------------------------- one cell, many cells
def refresh_leakage(r: dict, netlists: Path) -> dict:
    """Re-measure only the leakage of an existing result (the rest of the result is kept)."""
    cn = corner(r["corner"])
    f, ports = find_netlist(netlists, r["cell"])
    sp = spec(r["cell"], ports)
    if sp.kind != "physical" or re.search(r"sg13_lv_", f.read_text()):
        r["leakage"] = leakage(Context(sp, f, ports, cn, cn.vdd))
    return r


def characterize_cell(name: str, netlists: Path, corner_name: str, site: float = 0.48, height: float = 3.36,
                      lef_dir: Path | None = None) -> dict:
    t0 = time.time()
    cn = corner(corner_name)
    f, ports = find_netlist(netlists, name)
    sp = spec(name, ports)
    ctx = Context(sp, f, ports, cn, cn.vdd)
    a, a_src = area(f, name, site, height, lef_dir)
    r = {"cell": name, "corner": cn.name, "kind": sp.kind, "ports": ports, "netlist": str(f),
         "area": a, "area_source": a_src, "vdd": cn.vdd, "temp": cn.temp,
         "functions": sp.functions, "arcs": [], "constraints": []}
    if sp.kind != "physical" or re.search(r"sg13_lv_", f.read_text()):
        r["leakage"] = leakage(ctx)
    else:
        r["leakage"] = [{"when": "", "value": 0.0}]
    r["pins"] = pin_capacitance(ctx)
    if sp.kind == "comb":
        r["arcs"] = comb_arcs(ctx)
    elif sp.kind == "latch":
        r["arcs"] = latch_arcs(ctx)
        r["constraints"] = latch_constraints(ctx) + latch_min_pulse_width(ctx)
    elif sp.kind == "icg":
        r["arcs"] = icg_arcs(ctx)
        r["constraints"] = icg_constraints(ctx)
    r["max_capacitance"] = max_capacitance(r)
    r["max_transition"] = MAX_TRANSITION
    r["seconds"] = round(time.time() - t0, 1)
    return r


def max_capacitance(r: dict) -> dict:
    """Per output: the largest index load whose output transition (any input slew, rise and fall)
    stays within MAX_TRANSITION; the top of the index when every load does."""
    out = {}
    for a in r["arcs"]:
        for key in ("rise_transition", "fall_transition"):
            if key not in a:
                continue
            ok = [c for j, c in enumerate(INDEX_LOAD) if all(row[j] <= MAX_TRANSITION for row in a[key])]
            lim = max(ok) if ok else INDEX_LOAD[0]
            out[a["pin"]] = min(out.get(a["pin"], lim), lim)
    for o in r.get("functions", {}):
        out.setdefault(o, INDEX_LOAD[-1])
    return out


def result_path(out_dir: Path, corner_name: str, name: str) -> Path:
    return Path(out_dir) / corner_name / f"{name}.json"


def inputs_key(name: str, netlists: Path, corner_name: str, site: float, height: float,
               lef_dir: Path | None) -> str:
    """What a result depends on: the netlist (less comments), this characterizer's source, the corner, the area.
    A result whose key matches is up to date and is not simulated again."""
    import hashlib
    h = hashlib.sha256()
    f, _ = find_netlist(netlists, name)
    # the netlist without its comment lines: an extractor stamps the date into its header
    h.update("\n".join(ln for ln in f.read_text().splitlines() if not ln.startswith("*")).encode())
    h.update(Path(__file__).read_bytes())
    h.update(f"{corner_name} {site} {height}".encode())
    h.update(str(area(f, name, site, height, lef_dir)).encode())
    return h.hexdigest()[:16]


def up_to_date(out_dir: Path, corner_name: str, name: str, key: str) -> bool:
    p = result_path(out_dir, corner_name, name)
    try:
        return json.loads(p.read_text()).get("inputs") == key
    except (OSError, ValueError):
        return False


def _work(job):
    name, netlists, corner_name, out_dir, site, height, lef_dir = job
    try:
        r = characterize_cell(name, netlists, corner_name, site, height, lef_dir)
    except MestickError as e:
        return name, corner_name, None, str(e)
    r["inputs"] = inputs_key(name, netlists, corner_name, site, height, lef_dir)
    write_result(result_path(out_dir, corner_name, name), r)
    return name, corner_name, r["seconds"], None


def write_result(p: Path, r: dict) -> None:
    """Write a result JSON atomically (a temporary file beside it, then rename): never half a file."""
    p.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=p.parent, prefix=f".{p.name}.")
    with os.fdopen(fd, "w") as fh:
        json.dump(r, fh, indent=1)
    os.replace(tmp, p)


def _weight(name: str, netlists: Path) -> int:
    """A cost guess for scheduling: transistors, times 10 for cells with constraints to bisect."""
    f, ports = find_netlist(netlists, name)
    devices = len(re.findall(r"sg13_lv_[np]mos", f.read_text()))
    return devices * (10 if spec(name, ports).kind in ("latch", "icg") else 1)


def characterize(names: list[str], netlists: Path, corners: list[str], out_dir: Path, jobs: int | None = None,
                 site: float = 0.48, height: float = 3.36, lef_dir: Path | None = None, log=print,
                 force: bool = False) -> float:
    """Characterize cells x corners in parallel (JOBS processes); returns wall minutes.
    Results whose inputs (inputs_key) did not change are kept unless `force`."""
    import multiprocessing as mp
    for c in corners:
        corner(c)
    if not shutil.which("ngspice"):
        raise CharacterizeError("ngspice is not on PATH")
    jobs = jobs or int(os.environ.get("JOBS", os.cpu_count() or 1))
    for n in names:                       # fail early on a missing netlist, before any worker starts
        find_netlist(netlists, n)
    work = []
    for c in corners:
        for n in names:
            if not force and up_to_date(out_dir, c, n, inputs_key(n, Path(netlists), c, site, height, lef_dir)):
                log(f"{c} {n}: up to date", flush=True)
                continue
            work.append((n, Path(netlists), c, Path(out_dir), site, height, lef_dir))
    if not work:
        return 0.0
    # longest first (a sequential cell's constraint bisection takes 10-50x a gate's tables): the pool
    # then ends within about one short cell of the busiest worker, not a latch started last
    work.sort(key=lambda w: -_weight(w[0], w[1]))
    t0, done, errors = time.time(), 0, []
    with mp.get_context("fork").Pool(min(jobs, len(work)) or 1) as pool:
        for name, cn, secs, err in pool.imap_unordered(_work, work):
            done += 1
            state = f"{secs:.1f} s" if err is None else "FAILED"
            log(f"[{done}/{len(work)}] {cn} {name}: {state}  ({(time.time() - t0) / 60:.1f} min)", flush=True)
            if err:
                errors.append(err)
    if errors:
        raise CharacterizeError(f"{len(errors)} cell(s) failed; first: {errors[0]}")
    return (time.time() - t0) / 60


def resimulate(netlists: Path, cell: str, corner_name: str, pin: str, related: str, when: str | None,
               key: str, slew: float, load: float) -> float:
    """One table point of one arc simulated again on its own (one lane, same bench)."""
    cn = corner(corner_name)
    f, ports = find_netlist(netlists, cell)
    sp = spec(cell, ports)
    ctx = Context(sp, f, ports, cn, cn.vdd, slews=(slew,), loads=(load,))
    arcs = {"comb": comb_arcs, "latch": latch_arcs, "icg": icg_arcs}[sp.kind](ctx)
    for a in arcs:
        if a["pin"] == pin and a["related"] == related and (a["when"] or None) == (when or None) and key in a:
            return a[key][0][0]
    raise CharacterizeError(f"{cell}: no arc {related} -> {pin} ({key}) to re-simulate")
