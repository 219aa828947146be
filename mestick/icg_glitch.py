"""Glitch bench of the integrated clock gates: ngspice on each ICG's extracted netlist, the enable
toggled at many phases of the clock in both directions; every GCLK pulse and every gated cycle measured.

    python -m mestick.icg_glitch --template T [--corners tt,ss] [--jobs N] [--netlists DIR] [CELL ...]

Default: every clock gate the template offers (ICGP_1, ICGP_2, ICGPT_1, ICGN_1, less its not_offered),
corners tt and ss, the extracted netlists build/<t>/pex/<CELL>.spice (a missing one is an error).

Stimulus. CLK is a square wave of PERIOD ns, 50 % duty at VDD/2. The capturing edge is the edge that
closes the enable latch: CLK rising for ICGP*, falling for ICGN; the CLK active phase is the half
period after it (CLK high for ICGP*, low for ICGN), PERIOD/2 at VDD/2. The toggled pin (E; for ICGPT_1
also TE, each with the other pin held at 0) ramps with the slew PIN_SLEW. Slews are points of the
Liberty's constraint index, read with the Liberty's own thresholds (its slew_lower/upper_threshold_pct,
10-90 % in lib/): an ideal ramp of slew s takes s / (upper - lower) from 0 to 100 %. GCLK is loaded
with the sizing bench's load of the cell's drive (sizing.LOAD_FF: 23.4 fF for _1, 39.0 fF for _2).

Each toggle has SLOT clock cycles of its own: the capturing edges C0, C1, C2 of its slot, the pin edge
(50 % point) at C1 + offset, alternately rising and falling (each run starts with the pin at 0, after
SETTLE cycles from power-up). Offsets, per direction, with CLK ramps of CLK_SLEW: PHASES phases spread
over the whole period (-PERIOD/2 .. +PERIOD/2 around C1), CAPTURE_CLUSTER around the capturing edge,
WINDOW_MARGINS just outside each edge of the Liberty's setup/hold window, OPENING_CLUSTER around the
edge that opens the latch (C1 - PERIOD/2); and with CLK ramps of EDGE_CLK_SLEW, the WINDOW_MARGINS
toggles of that slew's window. The toggles are cut into runs of at most CHUNK, each an ngspice run of
its own from power-up; the runs are independent and go in parallel (--jobs). A run of toggles within
NEAR of a window edge is simulated at the characterizer's accuracy (OPTIONS), the others at ngspice's.

Setup and hold are those of lib/mestick_<t>_<corner>.lib (tt: typ_1p20V_25C, ss: slow_1p08V_125C),
the cell's setup_/hold_rising (ICGN: _falling) tables of the toggled pin related to CLK, looked up at
(PIN_SLEW, the run's CLK slew), both index points. A toggle whose edge t lies strictly inside a window,
C - setup < t < C + hold for a capturing edge C, is excluded (counted, not judged); every other
toggle is judged, and must pass.

The metric, exactly. GCLK is read as its active level (ICGN: VDD - v(GCLK)), cut at VDD/2 into active
pulses (from a crossing into the active level to the next crossing out, linear interpolation). The
toggle's cycle m (m = 0, 1, 2) runs from the start of the CLK ramp of its capturing edge C_m to the start
of the next one; the enable captured at C_m is the pin's level at C_m (an edge before C_m - setup has
happened, one after C_m + hold has not). In each of its cycles:
  (a) every active pulse that starts in the cycle is at least MIN_PULSE of the CLK active phase;
  (b) if the captured enable is 0, GCLK never leaves its idle level by more than MAX_GATED of VDD
      (ICGP*: never above 0.1 VDD; ICGN: never below 0.9 VDD) anywhere in the cycle;
  (c) exactly one active pulse starts in the cycle if the captured enable is 1, none if it is 0.
The summary gives, per cell and corner, the toggles judged and excluded, the shortest active pulse
over the judged cycles as a fraction of the CLK active phase, the largest gated excursion as a
fraction of VDD, and the verdict: pass when every judged toggle passes (and some were judged).

The damage case is a test (tests/damage/test_icg_glitch_damage.py, run by `make icg-glitch`): a copy of
the extracted ICGP_1 with its latch always open must fail the bench.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, ROOT, MestickError
from .characterize import CORNERS as LIB_CORNERS, GLITCH, INDEX_CONSTRAINT, SPICE_OPTIONS
from .functional import CORNERS, _deck_head, _instance, _run_ngspice, subckt_ports
from .glitch import crossings

PERIOD = 2.0                     # ns, CLK period (50 % duty at VDD/2)
CLK_SLEW = INDEX_CONSTRAINT[1]   # ns, CLK of the whole stimulus: a slow edge (0.65 ns ramp, still a flat top at
#                                  this period) holds the output gate's CLK input between the rails while the
#                                  latch's own clock inverters switch, the race a clock gate must win
EDGE_CLK_SLEW = INDEX_CONSTRAINT[0]   # ns, CLK of the window-edge toggles that are repeated at a sharp edge
PIN_SLEW = INDEX_CONSTRAINT[0]   # ns, the toggled enable's slew
SLOT = 3                         # clock cycles per toggle: before it, its own, after it
SETTLE = 2                       # clock cycles from power-up before the first toggle's slot
PHASES = 24                      # offsets spread over the period, per direction
CAPTURE_CLUSTER = (-0.25, -0.15, -0.08, -0.04, 0.0, 0.04, 0.1)   # ns from C1
WINDOW_MARGINS = (0.002, 0.01)   # ns outside each edge of the setup/hold window
OPENING_CLUSTER = (-0.01, -0.003, 0.003, 0.01)   # ns from the opening edge C1 - PERIOD/2
CHUNK = 48                       # toggles per ngspice run at most (even: each run starts with a rising edge)
TSTEP = 10                       # ps, ngspice print step
TMAX = 50                        # ps, largest time step (the flat stretches; edges are resolved by the step control)
# ngspice accuracy near a window edge: the characterizer's delay-table options. A toggle a few ps outside
# the setup/hold window can leave the latch near its balance point, where the capture flips on ps of
# simulator error: with these options the flip sits within 0.5 ps of where a 1 ps step at reltol 1e-6
# puts it (pass-gate ICGP_1 of sg13g2_7t at ss, ICGN_1 of sg13g2_8t at tt and ICGP_1 at ss, both CLK
# slews); ngspice's defaults put it up to 6 ps off, on either side
OPTIONS = SPICE_OPTIONS
# ns: a rise/fall pair with an edge this close to its window runs at OPTIONS, the rest at ngspice's
# defaults (2 to 3 times faster); on ICGP_1, ICGN_1 and ICGPT_1 of sg13g2_8t (tt and ss) every toggle
# had the verdict it has with every run at OPTIONS, pulses within 0.006 of the active phase, gated
# excursions within 0.001 VDD
NEAR = 0.05

# the limits: GCLK clocks the gated domain in CLK's place, so its active pulse may lose at most the
# 10 % of CLK's active phase that the characterizer's push-out criterion (PUSHOUT) grants a clock-path delay
MIN_PULSE = 0.90
# a gated cycle is an output that must hold still: the characterizer's constraint criterion for one
# (characterize.GLITCH, 10 % of VDD), the criterion the Liberty's setup/hold window is measured at
MAX_GATED = GLITCH


class IcgGlitchError(MestickError):
    pass


@dataclass(frozen=True)
class Toggle:
    pin: str            # E or TE
    rise: bool          # the pin's edge: 0 -> 1 (True) or 1 -> 0
    offset: float       # ns, the edge's 50 % point from its slot's capturing edge C1


@dataclass(frozen=True)
class Case:
    """One cell at one corner: its netlist, its run folder and the Liberty it is judged by."""
    cell: str
    netlist: Path
    corner: str
    folder: Path
    tname: str                      # the template's name: lib/mestick_<tname>_<corner>.lib
    toggles: tuple = ()             # given toggles (one run at CLK_SLEW and OPTIONS); () = the whole stimulus


@dataclass(frozen=True)
class Run:
    """The toggles of one ngspice run, at one CLK slew and accuracy."""
    clk_slew: float
    accurate: bool                  # at OPTIONS (else ngspice's defaults)
    toggles: tuple


# ---------------------------------------------------------------- what is a clock gate
def icg_names(t) -> list[str]:
    """The clock gates the template offers."""
    from .cells import clockgates
    skip = dict(t.not_offered)
    return [n for n in clockgates.CELLS if n not in skip]


def negedge(cell: str) -> bool:
    return cell.startswith("ICGN")


def enable_pins(cell: str) -> list[str]:
    return ["E", "TE"] if cell.startswith("ICGPT") else ["E"]


def load_ff(cell: str) -> float:
    from .sizing import LOAD_FF, drive_of
    return LOAD_FF[drive_of(cell)]


# ---------------------------------------------------------------- the Liberty's setup and hold
def lib_corner(corner: str):
    """The characterizer's corner (and Liberty file name) of a bench corner."""
    c = CORNERS[corner]
    for lc in LIB_CORNERS.values():
        if lc.section == c["lib"] and abs(lc.vdd - c["vdd"]) < 1e-9 and lc.temp == c["temp"]:
            return lc
    raise IcgGlitchError(f"no Liberty corner for {corner} ({c['lib']}, {c['vdd']} V, {c['temp']} C)")


def lib_path(tname: str, corner: str) -> Path:
    from .liberty import library_name
    return ROOT / "lib" / f"{library_name(tname, lib_corner(corner).name)}.lib"


def _val(x):
    return str(getattr(x, "value", x)).strip('"')



def _one(group, kind: str, name: str, missing: str):
    """The one `kind` (name) subgroup of a Liberty group; a missing one is an IcgGlitchError(missing)."""
    try:
        g = group.get_group(kind, name)
    except AssertionError:
        g = None
    if g is None:
        raise IcgGlitchError(missing)
    return g

def _index(values, slew: float, what: str, where: str) -> int:
    for i, v in enumerate(values):
        if abs(v - slew) < 1e-9:
            return i
    raise IcgGlitchError(f"{where}: the {what} index ({', '.join(f'{v:g}' for v in values)}) has no point at the "
                         f"bench's slew {slew:g} ns")


def read_limits(path: Path, cell: str, clk_slews) -> tuple[dict, float]:
    """({(pin, 'rise'|'fall', clk slew): (setup, hold)} ns, the Liberty's slew fraction upper - lower)
    of the cell's enable pins, at PIN_SLEW and each CLK slew."""
    from .liberty import read_liberty
    if not path.is_file():
        raise IcgGlitchError(f"no Liberty {path}: the bench judges toggles by its setup and hold")
    lib = read_liberty(path)
    th = {}
    for k in ("lower", "upper"):
        vals = {float(_val(lib.get(f"slew_{k}_threshold_pct_{d}"))) for d in ("rise", "fall")
                if lib.get(f"slew_{k}_threshold_pct_{d}") is not None}
        if len(vals) != 1:
            raise IcgGlitchError(f"{path.name}: slew_{k}_threshold_pct rise and fall missing or unequal")
        th[k] = vals.pop()
    derate = lib.get("slew_derate_from_library")
    if derate is not None and float(_val(derate)) != 1.0:
        raise IcgGlitchError(f"{path.name}: slew_derate_from_library {_val(derate)} (the bench reads slews at 1)")
    c = _one(lib, "cell", cell, f"{path.name}: no cell {cell}")
    edge = "falling" if negedge(cell) else "rising"
    out = {}
    for pin in enable_pins(cell):
        p = _one(c, "pin", pin, f"{path.name}: {cell} has no pin {pin}")
        tabs = {}
        for tg in p.get_groups("timing"):
            if _val(tg["related_pin"]) == "CLK":
                tabs[_val(tg["timing_type"])] = tg
        for kind in ("setup", "hold"):
            if f"{kind}_{edge}" not in tabs:
                raise IcgGlitchError(f"{path.name}: {cell} has no {kind}_{edge} table on {pin} related to CLK")
        for d in ("rise", "fall"):
            for cs in clk_slews:
                sh = []
                for kind in ("setup", "hold"):
                    g = tabs[f"{kind}_{edge}"].get_groups(f"{d}_constraint")
                    if not g:
                        raise IcgGlitchError(f"{path.name}: {cell} {kind}_{edge} {pin} has no {d}_constraint")
                    g = g[0]
                    where = f"{path.name} {cell} {kind}_{edge} {pin} {d}_constraint"
                    i1 = [float(x) for x in _val(g["index_1"][0]).split(",")]
                    i2 = [float(x) for x in _val(g["index_2"][0]).split(",")]
                    rows = [[float(x) for x in _val(r).split(",")] for r in g["values"]]
                    sh.append(rows[_index(i1, PIN_SLEW, "constrained-pin", where)]
                              [_index(i2, cs, "related-pin", where)])
                out[pin, d, cs] = (sh[0], sh[1])
    return out, (th["upper"] - th["lower"]) / 100.0


# ---------------------------------------------------------------- stimulus
def edge(k: int) -> float:
    """ns: the k-th capturing edge of CLK (50 % point)."""
    return PERIOD * (k + 1)


def slot_edges(j: int) -> list[float]:
    return [edge(SETTLE + SLOT * j + m) for m in range(SLOT)]


def toggle_time(j: int, tg: Toggle) -> float:
    return slot_edges(j)[1] + tg.offset


def offsets(setup_hold: tuple[float, float], full: bool) -> list[float]:
    """A direction's offsets (ns from C1): the whole set (full) or the window-edge toggles; as many for
    every direction and corner."""
    s, h = setup_hold
    win = [x for m in WINDOW_MARGINS for x in (-s - m, h + m)]
    if not full:
        return win
    ph = [-PERIOD / 2 + (i + 0.5) * PERIOD / PHASES for i in range(PHASES)]
    opening = [-PERIOD / 2 + x for x in OPENING_CLUSTER]
    return ph + list(CAPTURE_CLUSTER) + win + opening


def near(up: float, down: float, sh_up: tuple, sh_down: tuple) -> bool:
    """A rise/fall pair with an edge within NEAR of its window (the capture is decided by ps there)."""
    return min(abs(up + sh_up[0]), abs(up - sh_up[1]), abs(down + sh_down[0]), abs(down - sh_down[1])) <= NEAR


def runs(cell: str, limits: dict) -> list[Run]:
    """The whole stimulus of a cell: per enable pin and CLK slew, the rising and falling toggles
    alternately, the pairs near a window edge apart from the rest, in runs of at most CHUNK."""
    out = []
    for pin in enable_pins(cell):
        for cs, full in ((CLK_SLEW, True), (EDGE_CLK_SLEW, False)):
            sh_up, sh_down = limits[pin, "rise", cs], limits[pin, "fall", cs]
            pairs = list(zip(offsets(sh_up, full), offsets(sh_down, full)))
            for acc in (True, False):
                seq = [Toggle(pin, r, round(o, 6)) for a, b in pairs if near(a, b, sh_up, sh_down) == acc
                       for r, o in ((True, a), (False, b))]
                size = 2 * math.ceil(len(seq) / (2 * math.ceil(len(seq) / CHUNK))) if seq else 1   # runs of even size
                out += [Run(cs, acc, tuple(seq[i:i + size])) for i in range(0, len(seq), size)]
    return out


def ramp(slew: float, frac: float) -> float:
    """0-100 % time of an ideal ramp whose slew between the Liberty's thresholds (frac of VDD apart) is `slew`."""
    return slew / frac


def run_end(n: int) -> float:
    return edge(SETTLE + SLOT * n)


def deck(netlist: Path, cell: str, subckt: str, ports: list[str], corner: str, rn: Run, frac: float) -> str:
    vdd = CORNERS[corner]["vdd"]
    rc, rp = ramp(rn.clk_slew, frac), ramp(PIN_SLEW, frac)
    v0, v1 = (vdd, 0.0) if negedge(cell) else (0.0, vdd)      # the open level, the active level
    run = rn.toggles
    lines = [f"* mestick ICG glitch bench: {cell}, CLK slew {rn.clk_slew:g} ns, {len(run)} toggles"]
    lines += _deck_head(netlist, corner)[1:] + ([f".options {OPTIONS}"] if rn.accurate else [])
    lines.append(f"V_CLK CLK 0 PULSE({v0:g} {v1:g} {edge(0) - rc / 2:.6f}n {rc:.6f}n {rc:.6f}n "
                 f"{PERIOD / 2 - rc:.6f}n {PERIOD:g}n)")
    pins = enable_pins(cell)
    for p in pins:
        pts, lvl = ["0 0"], 0
        for j, tg in enumerate(run):
            if tg.pin != p:
                continue
            if tg.rise == bool(lvl):
                raise IcgGlitchError(f"{cell}: toggle {j} of {p} goes to the level the pin already has")
            t = toggle_time(j, tg)
            pts += [f"{t - rp / 2:.6f}n {lvl * vdd:g}", f"{t + rp / 2:.6f}n {(1 - lvl) * vdd:g}"]
            lvl = 1 - lvl
        lines.append(f"V_{p} {p} 0 PWL({' '.join(pts)})")
    lines.append(f"C_GCLK GCLK 0 {load_ff(cell):g}f")
    lines.append(_instance(subckt, ports, set(pins) | {"CLK", "GCLK"}, cell))
    lines += [".control", f"tran {TSTEP}p {run_end(len(run)):g}n 0 {TMAX}p", "set wr_singlescale",
              "set wr_vecnames", "wrdata wave.txt v(GCLK)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- the metric
def captured(run, limits: dict, clk_slew: float, c: float) -> int | None:
    """The enable the latch captures at the capturing edge c (None: a pin edge inside the setup/hold window)."""
    lvl = {tg.pin: 0 for tg in run}
    for j, tg in enumerate(run):
        s, h = limits[tg.pin, "rise" if tg.rise else "fall", clk_slew]
        t = toggle_time(j, tg)
        if t <= c - s:
            lvl[tg.pin] = int(tg.rise)
        elif t < c + h:
            return None
    return int(any(lvl.values()))


def active_pulses(t: list[float], x: list[float], vdd: float) -> list[tuple[float, float]]:
    """(start, end) ns of every active pulse of x at VDD/2 (one still open at the end ends there)."""
    out, start = [], None
    for tc, s in crossings(t, x, vdd / 2):
        if s:
            start = tc
        elif start is not None:
            out.append((start, tc))
            start = None
    if start is not None:
        out.append((start, t[-1]))
    return out


def judge(t: list[float], v: list[float], rn: Run, limits: dict, frac: float, vdd: float, neg: bool) -> list[dict]:
    """Every toggle of one run on its GCLK waveform (t ns, v V): the verdict and figures of each."""
    run, clk_slew = rn.toggles, rn.clk_slew
    x = [vdd - y for y in v] if neg else list(v)
    pulses = active_pulses(t, x, vdd)
    phase = PERIOD / 2
    lead = ramp(clk_slew, frac) / 2          # a cycle starts where its capturing CLK ramp starts
    out = []
    i0 = 0
    for j, tg in enumerate(run):
        r = dict(pin=tg.pin, dir="rise" if tg.rise else "fall", offset_ns=tg.offset, clk_slew_ns=clk_slew,
                 accurate=rn.accurate, t_ns=round(toggle_time(j, tg), 4))
        cs = slot_edges(j)
        caps = [captured(run, limits, clk_slew, c) for c in cs]
        if None in caps:
            out.append(dict(r, excluded=True, ok=True, problems=[]))
            continue
        problems, widths, exc = [], [], []
        for c, cap in zip(cs, caps):
            a, b = c - lead, c + PERIOD - lead
            mine = [p for p in pulses if a <= p[0] < b]
            for p0, p1 in mine:
                widths.append((p1 - p0) / phase)
                if widths[-1] < MIN_PULSE:
                    problems.append(f"a GCLK pulse of {1000 * (p1 - p0):.1f} ps at {p0:.3f} ns is "
                                    f"{100 * widths[-1]:.1f} % of the CLK active phase (< {100 * MIN_PULSE:g} %)")
            if len(mine) != cap:
                problems.append(f"cycle at {c:g} ns: {len(mine)} GCLK pulses, the enable captured was {cap}")
            if cap == 0:
                while i0 < len(t) and t[i0] < a:
                    i0 += 1
                i1 = i0
                peak = None
                while i1 < len(t) and t[i1] < b:
                    peak = x[i1] if peak is None or x[i1] > peak else peak
                    i1 += 1
                if peak is None:
                    problems.append(f"cycle at {c:g} ns: no waveform")
                    continue
                exc.append(peak / vdd)
                if exc[-1] > MAX_GATED:
                    problems.append(f"gated cycle at {c:g} ns: GCLK {'falls' if neg else 'rises'} "
                                    f"{100 * exc[-1]:.1f} % of VDD from its idle level (> {100 * MAX_GATED:g} %)")
        out.append(dict(r, excluded=False, ok=not problems, problems=problems,
                        min_pulse=round(min(widths), 4) if widths else None,
                        max_excursion=round(max(exc), 4) if exc else None))
    return out


# ---------------------------------------------------------------- runs
def _job(args):
    cell, netlist, corner, rundir, rn, limits, frac = args
    try:
        text = Path(netlist).read_text()
        subckt, ports = subckt_ports(text, cell)
        _run_ngspice(deck(Path(netlist).resolve(), cell, subckt, ports, corner, rn, frac), Path(rundir))
        rows = [ln.split() for ln in (Path(rundir) / "wave.txt").read_text().splitlines()[1:]]
        rows = [r for r in rows if len(r) >= 2]
        if not rows or float(rows[-1][0]) * 1e9 < run_end(len(rn.toggles)) - 1e-3:
            raise IcgGlitchError(f"{rundir}: the waveform stops before the end of the run")
        t = [float(r[0]) * 1e9 for r in rows]
        v = [float(r[1]) for r in rows]
        res = judge(t, v, rn, limits, frac, CORNERS[corner]["vdd"], negedge(cell))
        return dict(ok=True, toggles=res)
    except MestickError as e:
        return dict(ok=False, error=str(e))


def plan(case: Case) -> tuple[list[tuple], float]:
    """The ngspice runs of a case (the arguments of _job) and the Liberty's slew fraction."""
    if not case.netlist.is_file():
        raise IcgGlitchError(f"{case.cell}: no extracted netlist {case.netlist} (run `make extract`)")
    limits, frac = read_limits(lib_path(case.tname, case.corner), case.cell, (CLK_SLEW, EDGE_CLK_SLEW))
    rs = [Run(CLK_SLEW, True, tuple(case.toggles))] if case.toggles else runs(case.cell, limits)
    return [(case.cell, str(case.netlist), case.corner, str(case.folder / f"run{k}"), r, limits, frac)
            for k, r in enumerate(rs)], frac


def summarize(case: Case, results: list[dict]) -> dict:
    errors = [r["error"] for r in results if not r["ok"]]
    tog = [x for r in results if r["ok"] for x in r["toggles"]]
    judged = [x for x in tog if not x["excluded"]]
    bad = [x for x in judged if not x["ok"]]
    pulses = [x["min_pulse"] for x in judged if x["min_pulse"] is not None]
    exc = [x["max_excursion"] for x in judged if x["max_excursion"] is not None]
    problems = [f"error: {e}" for e in errors]
    if not errors and not judged:
        problems.append("error: no toggle was judged (all inside the setup/hold window)")
    problems += [f"{x['pin']} {x['dir']} at C1{x['offset_ns']:+.4f} ns (t = {x['t_ns']} ns, CLK slew "
                 f"{x['clk_slew_ns']:g} ns): {'; '.join(x['problems'])}" for x in bad]
    return dict(cell=case.cell, corner=case.corner, netlist=str(case.netlist), runs=len(results),
                toggles=len(tog), checked=len(judged), excluded=len(tog) - len(judged), failed=len(bad),
                min_pulse=min(pulses) if pulses else None, max_excursion=max(exc) if exc else None,
                ok=not problems, problems=problems, toggle_results=tog)


def bench(cases: list[Case], jobs: int) -> list[dict]:
    """Every case's runs, `jobs` ngspice at a time; one summary per case."""
    todo, owner = [], []
    for i, c in enumerate(cases):
        shutil.rmtree(c.folder, ignore_errors=True)
        jobs_c, _ = plan(c)
        todo += jobs_c
        owner += [i] * len(jobs_c)
    # the longest runs first (an accurate toggle costs about twice a plain one), so no worker idles at the end
    order = sorted(range(len(todo)), key=lambda k: -len(todo[k][4].toggles) * (2 if todo[k][4].accurate else 1))
    res = [None] * len(todo)
    with ProcessPoolExecutor(max(1, jobs)) as ex:
        for k, r in zip(order, ex.map(_job, [todo[k] for k in order])):
            res[k] = r
    return [summarize(c, [r for r, o in zip(res, owner) if o == i]) for i, c in enumerate(cases)]


def line(tname: str, s: dict) -> str:
    mp = f"{s['min_pulse']:.3f}" if s["min_pulse"] is not None else "-"
    me = f"{s['max_excursion']:.4f}" if s["max_excursion"] is not None else "-"
    return (f"icg-glitch {tname} {s['cell']} {s['corner']}: {s['checked']} toggles checked, {s['excluded']} excluded "
            f"by setup/hold, shortest active pulse {mp} of the CLK active phase, max gated excursion {me} VDD: "
            f"{'pass' if s['ok'] else 'FAIL'}")


def main(argv=None) -> int:
    from . import template
    ap = argparse.ArgumentParser(prog="python -m mestick.icg_glitch")
    ap.add_argument("cells", nargs="*", help="default: every clock gate the template offers")
    ap.add_argument("--template", default="templates/sg13g2_8t.toml")
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--netlists", help="default: build/<t>/pex (the extracted netlists)")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS") or 2))
    a = ap.parse_args(argv)
    try:
        t = template.load(a.template)
        offered = icg_names(t)
        names = a.cells or offered
        for n in names:
            if n not in offered:
                raise IcgGlitchError(f"{n} is not a clock gate {t.name} offers ({', '.join(offered)})")
        corners = a.corners.split(",")
        for c in corners:
            if c not in CORNERS:
                raise IcgGlitchError(f"unknown corner {c!r}; known: {', '.join(CORNERS)}")
        src = Path(a.netlists) if a.netlists else BUILD / t.name / "pex"
        out = BUILD / t.name / "icg_glitch"
        cases = [Case(n, src / f"{n}.spice", c, out / f"{n}_{c}", t.name) for n in names for c in corners]
        for c in cases:
            if not c.netlist.is_file():
                raise IcgGlitchError(f"{c.cell}: no extracted netlist {c.netlist} (run `make extract`)")
        t0 = time.time()
        res = bench(cases, a.jobs)
        wall = time.time() - t0
        out.mkdir(parents=True, exist_ok=True)
        for s in res:
            (out / f"{s['cell']}_{s['corner']}").mkdir(parents=True, exist_ok=True)
            (out / f"{s['cell']}_{s['corner']}" / "toggles.json").write_text(json.dumps(s["toggle_results"], indent=1))
        summary = dict(template=t.name, netlists=str(src), period_ns=PERIOD, clk_slew_ns=CLK_SLEW,
                       edge_clk_slew_ns=EDGE_CLK_SLEW, pin_slew_ns=PIN_SLEW, min_pulse=MIN_PULSE, max_gated=MAX_GATED,
                       options=OPTIONS, wall_s=round(wall, 1),
                       results=[{k: v for k, v in s.items() if k != "toggle_results"} for s in res])
        (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
        for s in res:
            print(line(t.name, s))
        print(f"icg-glitch {t.name}: {sum(s['runs'] for s in res)} ngspice runs, {wall:.1f} s wall, jobs {a.jobs}; "
              f"wrote {out / 'summary.json'}")
        bad = [s for s in res if not s["ok"]]
        if bad:
            msg = [f"ICG glitch bench failed on {t.name}:"]
            for s in bad:
                msg += [f"  {s['cell']} {s['corner']}: {p}" for p in s["problems"][:5]]
                if len(s["problems"]) > 5:
                    msg.append(f"  {s['cell']} {s['corner']}: ... {len(s['problems'])} problems in all")
            print("mestick: error: " + "\n".join(msg), file=sys.stderr)
            return 2
        return 0
    except MestickError as e:
        print(f"mestick: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
