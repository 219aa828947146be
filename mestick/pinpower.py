"""Input-pin internal power: the energy a cell draws when an input toggles and no output switches.

    python -m mestick characterize ...   runs it after the arcs (same cells, corners, netlists, jobs)

The arcs of mestick/characterize.py carry the energy of every event that switches an
output. An input can also toggle without any output switching: a latch enable opening
and shutting while D equals Q, a clock gate's CLK running while the gate is off, a mux
select while both data inputs are equal. That energy (the clock pins' above all: they
toggle every cycle) is written on the input pin as `internal_power` (rise_power and
fall_power against the pin's transition, a 1-D table), one group per state in which the
pin is quiet, the state named in a `when`:

  * which states: every state a cell can hold (characterize.leakage_states: the input
    vector plus, for latches and gates, the stored value) in which toggling the pin up
    and back leaves every output where it is (the cell's logic says which, the
    simulation checks it: an output that moves more than GLITCH of VDD is an error);
  * `when`: the other inputs, and for a latch its Q (the stored value); a clock gate's
    stored enable is not a pin, so the states that differ only in it are averaged (the
    energy of one `when` is the mean of its states'). Combinational cells name inputs
    only: OpenSTA weighs a `when` that names an output whose function holds the pin
    by the pin's sensitization, not by the state's probability. The groups of one pin
    have disjoint `when`s and none without one, so OpenSTA (which adds every group,
    each weighted by the probability of its `when`) counts each toggle once and never
    together with an arc's energy (an arc's event switches the output);
  * the measurement, with the rules of the arcs (characterize.edge_tables): the cell
    is set into the state (a stored value written through the open latch, which is
    then shut, at 0.3 ns; the slowest ramp starts 2 ns later), the pin toggles at t1 and back at t2 (ramps of each index
    slew), each edge's energy is the charge from VDD from the start of its ramp to the
    end of its window, times VDD, less the leakage over that window (the average VDD
    current over the window's last 0.4 ns); nothing is taken off for a load (no
    output switches). The outputs carry CONSTRAINT_LOAD. Energies in pJ per edge.

A result is kept while its inputs (the netlist less comments, this module's and the
characterizer's source, the corner) are unchanged: build/<t>/char/<corner>/<CELL>.pinpower.json.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import time
from pathlib import Path

from . import MestickError
from . import characterize as C
from .characterize import (CONSTRAINT_LOAD, GLITCH, INDEX_SLEW, SETTLE, TSTEP, Context, Lane, Wave,
                           CharacterizeError, corner, evaluate, find_netlist, leakage_states, ramp, spec)

T_PRESET = 0.3        # ns: the state is set by then (a stored value written through the open latch)
LANES_PER_DECK = 49   # as a 7x7 arc table
SETTLE_PRESET = 2.0   # ns from the preset to the start of the slowest first ramp (a gate's GCLK may move at the preset)


def _step(sp, v: dict, held: int) -> tuple[dict, int]:
    """Outputs and the stored value after the inputs become `v` (held: Q of a latch, IQ of a gate)."""
    if sp.kind in ("comb", "tie", "physical"):
        return {o: evaluate(f, v) for o, f in sp.functions.items()}, 0
    if sp.kind == "latch":
        if sp.clear and v[sp.clear] == 0:
            q = 0
        elif v[sp.enable] == C._level(sp, True):
            q = v[sp.data]
        else:
            q = held
        return {"Q": q}, q
    iq = int(any(v[e] for e in sp.enables)) if v[sp.clock] == C._level(sp, True) else held
    g = (v[sp.clock] & iq) if sp.open_level == 0 else (v[sp.clock] | (1 - iq))
    return {"GCLK": g}, iq


def _held(sp, pre: dict, outs: dict) -> int:
    if sp.kind == "latch":
        return outs["Q"]
    if sp.kind == "icg":
        return int(any(pre[e] for e in sp.enables))       # the preset opens the gate's latch
    return 0


def quiet_states(sp) -> dict[str, list[tuple[str, dict, dict, dict]]]:
    """{pin: [(when, v, pre, outs)]}: the states in which the pin toggles (up and back) with no output
    switching, one per distinct (other inputs, outputs); `when` as written in the Liberty."""
    found: dict[str, list] = {}
    for pin in sp.inputs:
        seen = set()
        for v, pre, outs in leakage_states(sp):
            held = _held(sp, pre, outs)
            now, quiet = held, True
            for step in ({pin: 1 - v[pin]}, {pin: v[pin]}):
                o, now = _step(sp, v | step, now)
                quiet &= o == outs
            if not quiet:
                continue
            others = {p: v[p] for p in sp.inputs if p != pin}
            key = (tuple(sorted(others.items())), tuple(sorted(outs.items())))   # the stored value shows on an output
            if key in seen:
                continue
            seen.add(key)
            named = others | (outs if sp.kind == "latch" else {})
            found.setdefault(pin, []).append((C.when_of(named), v, pre, outs))
    return found


def measure(ctx: Context) -> list[dict]:
    """[{"pin", "when", "rise_power": [per INDEX_SLEW], "fall_power": [...]}] (pJ per edge)."""
    sp = ctx.spec
    states = quiet_states(sp)
    rmax = ramp(max(INDEX_SLEW))
    t1 = T_PRESET + SETTLE_PRESET + rmax / 2
    t2 = t1 + rmax + SETTLE
    tstop = t2 + rmax / 2 + SETTLE
    w1, w2 = t2 - rmax / 2 - 0.01, tstop - 0.01        # the two windows' ends
    lanes, where = [], []
    for pin, sts in states.items():
        for when, v, pre, outs in sts:
            for i, s in enumerate(ctx.slews):
                w = {p: Wave(pre[p], [(T_PRESET, 0.05)] if pre[p] != v[p] else []) for p in sp.inputs if p != pin}
                if pre[pin] != v[pin]:
                    w[pin] = Wave(pre[pin], [(T_PRESET, 0.05), (t1, s), (t2, s)])
                else:
                    w[pin] = Wave(v[pin], [(t1, s), (t2, s)])
                start1, start2 = t1 - ramp(s) / 2 - 0.005, t2 - ramp(s) / 2 - 0.005
                meas = {"q1": f"charge VDD {start1} {w1}", "l1": f"avgi VDD {w1 - 0.4} {w1}",
                        "q2": f"charge VDD {start2} {w2}", "l2": f"avgi VDD {w2 - 0.4} {w2}"}
                for o in outs:
                    meas[f"max.{o}"] = f"max {o} {start1} {tstop - 0.01}"
                    meas[f"min.{o}"] = f"min {o} {start1} {tstop - 0.01}"
                lanes.append(Lane(w, CONSTRAINT_LOAD, meas))
                where.append((pin, when, v[pin], outs, i, start1, start2))
    res = []
    for k in range(0, len(lanes), LANES_PER_DECK):
        d = ctx.deck()
        for lane in lanes[k:k + LANES_PER_DECK]:
            d.add(lane)
        res += d.run(tstop, TSTEP)
    acc: dict[tuple, dict] = {}
    for (pin, when, first, outs, i, start1, start2), r in zip(where, res):
        need = ["q1", "l1", "q2", "l2"] + [f"{m}.{o}" for o in outs for m in ("max", "min")]
        if any(k not in r for k in need):
            raise CharacterizeError(f"{sp.name} {ctx.corner.name}: pin {pin} ({when}) at slew {ctx.slews[i]} ns: "
                                    f"a measurement failed")
        for o, want in outs.items():
            dev = (1 - r[f"min.{o}"]) if want else r[f"max.{o}"]
            if dev >= GLITCH:
                raise CharacterizeError(f"{sp.name} {ctx.corner.name}: {o} moved {dev:.2f} VDD while {pin} toggled "
                                        f"in state {when or '(none)'} (expected it to hold {want})")
        e1 = (-r["q1"] * ctx.vdd + r["l1"] * ctx.vdd * (w1 - start1) * 1e-9) * 1e12
        e2 = (-r["q2"] * ctx.vdd + r["l2"] * ctx.vdd * (w2 - start2) * 1e-9) * 1e12
        rise, fall = (e2, e1) if first else (e1, e2)
        a = acc.setdefault((pin, when), {"rise": [[] for _ in ctx.slews], "fall": [[] for _ in ctx.slews]})
        a["rise"][i].append(rise)
        a["fall"][i].append(fall)
    out = []
    for (pin, when), a in acc.items():
        out.append({"pin": pin, "when": when,
                    "rise_power": [sum(x) / len(x) for x in a["rise"]],
                    "fall_power": [sum(x) / len(x) for x in a["fall"]],
                    "states": len(a["rise"][0])})
    return out


# ---------------------------------------------------------------- results and their cache
def result_path(out_dir: Path, corner_name: str, name: str) -> Path:
    return Path(out_dir) / corner_name / f"{name}.pinpower.json"


def inputs_key(name: str, netlists: Path, corner_name: str) -> str:
    """What a result depends on: the netlist (less comments), this module's and the characterizer's source
    (its benches and measurement rules), the corner."""
    h = hashlib.sha256()
    f, _ = find_netlist(netlists, name)
    h.update("\n".join(ln for ln in f.read_text().splitlines() if not ln.startswith("*")).encode())
    h.update(Path(__file__).read_bytes())
    h.update(Path(C.__file__).read_bytes())
    h.update(corner_name.encode())
    return h.hexdigest()[:16]


def characterize_cell(name: str, netlists: Path, corner_name: str) -> dict:
    t0 = time.time()
    cn = corner(corner_name)
    f, ports = find_netlist(netlists, name)
    sp = spec(name, ports)
    r = {"cell": name, "corner": cn.name, "netlist": str(f), "pins": []}
    if sp.kind not in ("physical", "tie") and re.search(r"sg13_lv_", f.read_text()):
        r["pins"] = measure(Context(sp, f, ports, cn, cn.vdd))
    r["seconds"] = round(time.time() - t0, 1)
    return r


def _work(job):
    name, netlists, corner_name, out_dir = job
    try:
        r = characterize_cell(name, netlists, corner_name)
    except MestickError as e:
        return name, corner_name, None, str(e)
    r["inputs"] = inputs_key(name, netlists, corner_name)
    C.write_result(result_path(out_dir, corner_name, name), r)
    return name, corner_name, r["seconds"], None


def characterize(names: list[str], netlists: Path, corners: list[str], out_dir: Path, jobs: int | None = None,
                 log=print, force: bool = False) -> float:
    """Input-pin power of cells x corners in parallel; results whose inputs did not change are kept."""
    import multiprocessing as mp
    jobs = jobs or int(os.environ.get("JOBS", os.cpu_count() or 1))
    work = []
    for c in corners:
        corner(c)
        for n in names:
            p = result_path(out_dir, c, n)
            key = inputs_key(n, Path(netlists), c)
            try:
                fresh = json.loads(p.read_text()).get("inputs") == key
            except (OSError, ValueError):
                fresh = False
            if fresh and not force:
                log(f"{c} {n}: input-pin power up to date", flush=True)
                continue
            work.append((n, Path(netlists), c, Path(out_dir)))
    if not work:
        return 0.0
    t0, done, errors = time.time(), 0, []
    with mp.get_context("fork").Pool(min(jobs, len(work)) or 1) as pool:
        for name, cn, secs, err in pool.imap_unordered(_work, work):
            done += 1
            state = f"{secs:.1f} s" if err is None else "FAILED"
            log(f"[{done}/{len(work)}] {cn} {name} input-pin power: {state}  ({(time.time() - t0) / 60:.1f} min)",
                flush=True)
            if err:
                errors.append(err)
    if errors:
        raise CharacterizeError(f"{len(errors)} cell(s) failed (input-pin power); first: {errors[0]}")
    return (time.time() - t0) / 60


def load(char_dir: Path, corner_name: str, name: str) -> dict:
    p = result_path(char_dir, corner_name, name)
    if not p.is_file():
        raise CharacterizeError(f"no input-pin power of {name} at {corner_name} ({p}); "
                                f"run 'mestick characterize' first")
    return json.loads(p.read_text())
