"""Glitch bench of a clock switch: ngspice on its extracted netlist, two unrelated clocks, the
select toggled at many relative phases; every output pulse measured.

    python -m mestick.glitch [--corners tt,ss] [--netlist FILE]

Stimulus: I0 of period 1.0 ns, I1 of 1.618034 ns (ratio the golden ratio, so their relative
phase never repeats), 50 % duty at VDD/2, 40 ps ramps; Z loaded with 10 fF. S starts at 0 and
toggles 2 x PHASES times, every SWITCH_NS nanoseconds: toggle k leaves the clock it selected at
phase (k//2 + 0.5)/PHASES of that clock's period after its rising edge (every 1/PHASES of the
old clock, for each direction); the phase of the new clock then falls where the ratio puts it,
and the bench reports how many of PHASES bins of it were hit. The toggles are cut into runs of
CHUNK, each an ngspice run of its own from power-up (SETTLE_NS before its first toggle, S starting
at 0): the runs are independent and go in parallel (--jobs); the metric is taken over all of them.

The metric, exactly: the output Z is cut at VDD/2 into pulses (the time between two crossings,
linear interpolation); from ANALYSE_FROM_NS on (the circuit has no reset) every pulse, high and
low, is at least the reference, the shortest pulse Z has while S is held: the pulses that lie
wholly in the last STEADY_NS before each toggle (Z then runs on one clock; that is the shorter
input half-period as the macro's own rise/fall delays reproduce it). No margin is subtracted.
Further, each pulse swings fully (a high pulse reaches 0.9 VDD, a low one 0.1 VDD) and a
Schmitt reading of Z (0.2/0.8 VDD) sees as many edges as the VDD/2 reading (a runt or a dip
across VDD/2 breaks either). Function: in every steady window Z runs at the period of the
clock S selects (within 1 %).

The damage case is a test (tests/damage/test_glitch_damage.py, run by `make clkswitch`): the same
bench on a plain CKMUX2_1 (extracted) in place of the switch, on its first DAMAGE_TOGGLES toggles
only, must fail.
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
from pathlib import Path

from . import BUILD, MestickError
from .functional import CORNERS, SUBSTRATE, _run_ngspice

PERIODS = (1.0, 1.618034)       # I0, I1 (ns): 1 GHz and 1 GHz / golden ratio
I1_DELAY = 0.185                # ns: I1 starts later than I0
RAMP = 0.04                     # ns, 0-100 %
CLOAD = 10e-15
RELTOL = 1e-5                   # ngspice's default 1e-3 leaves ~1.5 ps of scatter in equal pulses; 1e-4 left
#                                 ~0.02 ps: a pulse at a switch and the shortest held pulse came out 0.01 ps apart
#                                 (2026-12-17), which 1e-5 resolves (the reference then 489.49, the switch 489.52)
TSTEP = 10                      # ps: ngspice print step
TMAX = 10                       # ps: largest time step (edges are resolved finer by the step control)
PHASES = 16                     # per direction
SWITCH_NS = 12.0                # between toggles
SETTLE_NS = 12.0                # before the first toggle
STEADY_NS = 4.0                 # the reference window before each toggle
ANALYSE_FROM_NS = 6.0          # the circuit has no reset: its first cycles are not measured
CHUNK = 16                      # toggles per ngspice run; the runs are independent (JOBS in parallel)
DAMAGE_TOGGLES = 8              # the damage case runs the first toggles only: it must fail there already


class GlitchError(MestickError):
    pass


def toggle_times(chunk: int | None = None, count: int | None = None) -> list[float]:
    """S edge times (50 % point): toggle k leaves clock k % 2 at phase (k//2 + 0.5)/PHASES.
    chunk=None: all 2 x PHASES toggles in one stimulus (the Icarus model check); chunk=c: toggles
    c*CHUNK .. (c+1)*CHUNK-1 on a stimulus of their own (S starts at 0, as CHUNK is even);
    count: only the first `count` of them (the damage case)."""
    ks = range(2 * PHASES) if chunk is None else range(chunk * CHUNK, (chunk + 1) * CHUNK)
    ks = ks[:count] if count else ks
    out = []
    for j, k in enumerate(ks):
        old = k % 2
        per, off = PERIODS[old], (0.0 if old == 0 else I1_DELAY) + RAMP / 2
        nominal = SETTLE_NS + j * SWITCH_NS
        n = math.floor((nominal - off) / per)
        out.append(off + n * per + (k // 2 + 0.5) / PHASES * per)
    return out


def chunks() -> int:
    return 2 * PHASES // CHUNK


def phase(t: float, clock: int) -> float:
    per, off = PERIODS[clock], (0.0 if clock == 0 else I1_DELAY) + RAMP / 2
    return ((t - off) / per) % 1.0


def deck(netlist: Path, subckt: str, ports: list[str], corner: str, tend: float, toggles: list[float]) -> str:
    c = CORNERS[corner]
    vdd = c["vdd"]
    lines = [f"* mestick glitch bench ({corner}: {c['lib']}, {vdd} V, {c['temp']} C)",
             f".lib cornerMOSlv.lib {c['lib']}", f".include {netlist}", f".temp {c['temp']}",
             f"VDD VDD 0 {vdd}", "VSS VSS 0 0",
             f".options reltol={RELTOL:g}"]
    for i, (per, td) in enumerate(zip(PERIODS, (0.0, I1_DELAY))):
        pw = per / 2 - RAMP          # 50 % duty at VDD/2
        lines.append(f"V_I{i} I{i} 0 PULSE(0 {vdd} {td}n {RAMP}n {RAMP}n {pw:.6f}n {per}n)")
    pts, lvl = ["0 0"], 0
    for t in toggles:
        pts += [f"{t - RAMP / 2:.6f}n {lvl * vdd}", f"{t + RAMP / 2:.6f}n {(1 - lvl) * vdd}"]
        lvl = 1 - lvl
    lines.append(f"V_S S 0 PWL({' '.join(pts)})")
    lines.append(f"C_Z Z 0 {CLOAD:g}")
    conn = []
    for p in ports:
        u = p.upper()
        conn.append(u if u in ("VDD", "VSS") else "VSS" if u in SUBSTRATE else p)
        if conn[-1] not in ("VDD", "VSS", "Z", "I0", "I1", "S"):
            raise GlitchError(f"{subckt}: port {p} is not one of Z I0 I1 S VDD VSS")
    lines.append(f"XDUT {' '.join(conn)} {subckt}")
    lines += [".control", f"tran {TSTEP}p {tend:g}n 0 {TMAX}p", "set wr_singlescale", "set wr_vecnames",
              "wrdata wave.txt v(Z) v(S)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(t: list[float], v: list[float], level: float) -> list[tuple[float, int]]:
    """(time, new state) at every crossing of `level`, linear interpolation."""
    out, prev = [], v[0] > level
    for i in range(1, len(t)):
        s = v[i] > level
        if s != prev:
            a, b = v[i - 1], v[i]
            out.append((t[i - 1] + (t[i] - t[i - 1]) * (level - a) / (b - a), int(s)))
            prev = s
    return out


def schmitt_edges(t, v, lo, hi) -> int:
    n, state = 0, v[0] > (lo + hi) / 2
    for x in v:
        if state and x < lo:
            state, n = False, n + 1
        elif not state and x > hi:
            state, n = True, n + 1
    return n


def rest_window(t: list[float], z: list[float], vdd: float, tag: str = "") -> tuple[list[float], list[float]]:
    """t, z from ANALYSE_FROM_NS on, both ends moved to samples where Z rests at a rail (< 0.1 or > 0.9 VDD)."""
    rail = [i for i, x in enumerate(t) if x >= ANALYSE_FROM_NS and (z[i] < 0.1 * vdd or z[i] > 0.9 * vdd)]
    if not rail:
        raise GlitchError(f"{tag}Z never rests at a rail")
    return t[rail[0]:rail[-1] + 1], z[rail[0]:rail[-1] + 1]


def analyse(segments: list[tuple[list[float], list[float], list[float]]], vdd: float) -> dict:
    """segments: (time ns, v(Z), S toggle times) of each independent run. The reference is the
    shortest steady pulse over all runs; every pulse of every run is checked against it."""
    pulses, problems = [], []                  # (start, end, level, run)
    steady = {0: [], 1: []}
    latency, sw_high, sw_low, bins_new = [], [], [], set()
    runts = sch_total = half_total = 0
    for run, (t, z, toggles) in enumerate(segments):
        tag = f"run {run}: " if len(segments) > 1 else ""
        # from ANALYSE_FROM_NS to the end of the run, both ends moved to where Z rests at a rail, so an
        # edge cut by the end of the run is not read as a runt (edges inside are all read)
        t, z = rest_window(t, z, vdd, tag)
        xs = crossings(t, z, vdd / 2)
        mine = [(a, b, s, run) for (a, s), (b, _) in zip(xs, xs[1:])]
        pulses += mine
        # each switch: done at the first rise of Z after which rises come at the new clock's period
        ends = toggles[1:] + [t[-1]]
        settled = [None] * len(toggles)          # time from which Z runs steadily on the new clock
        for k, tk in enumerate(toggles):
            new = 1 - k % 2
            bins_new.add((new, int(phase(tk, new) * PHASES)))
            rises = [p[0] for p in mine if p[2] == 1 and tk < p[0] < ends[k]]
            first = next((rises[i] for i in range(len(rises) - 1)
                          if abs(rises[i + 1] - rises[i] - PERIODS[new]) < 0.05 * PERIODS[new]), None)
            if first is None:
                problems.append(f"{tag}toggle {k} at {tk:.2f} ns: Z never settles on I{new}")
                continue
            latency.append(first - tk)
            settled[k] = first + PERIODS[new]
            sw = [p for p in mine if p[1] > tk - PERIODS[1 - new] and p[0] < settled[k]]
            sw_high += [p[1] - p[0] for p in sw if p[2] == 1]
            sw_low += [p[1] - p[0] for p in sw if p[2] == 0]
        # the reference: every pulse while S is held and the switch is done (and the last STEADY_NS
        # before the first toggle): Z then runs on one clock, through the macro
        windows = [(0, toggles[0] - STEADY_NS, toggles[0])]
        windows += [(1 - k % 2, settled[k], ends[k]) for k in range(len(toggles)) if settled[k] is not None]
        for sel, w0, w1 in windows:
            inside = [p for p in mine if p[0] >= w0 and p[1] <= w1]
            steady[sel] += [p[1] - p[0] for p in inside]
            rises = [p[0] for p in inside if p[2] == 1]
            if w1 - w0 >= STEADY_NS and len(rises) >= 2:
                per = (rises[-1] - rises[0]) / (len(rises) - 1)
                if abs(per - PERIODS[sel]) > 0.01 * PERIODS[sel]:
                    problems.append(f"{tag}{w0:.2f}..{w1:.2f} ns: Z period {per:.4f} ns, the selected clock "
                                    f"I{sel} has {PERIODS[sel]} ns")
            elif w1 - w0 >= STEADY_NS:
                problems.append(f"{tag}{w0:.2f}..{w1:.2f} ns: Z does not run (S={sel})")
        # full swing of every pulse
        j = 0
        for a, b, s, _ in mine:
            while j < len(t) and t[j] < a:
                j += 1
            k, ext = j, None
            while k < len(t) and t[k] <= b:
                ext = z[k] if ext is None else (max(ext, z[k]) if s else min(ext, z[k]))
                k += 1
            if ext is None or (s and ext < 0.9 * vdd) or (not s and ext > 0.1 * vdd):
                runts += 1
                if runts <= 3:
                    problems.append(f"{tag}{'high' if s else 'low'} pulse at {a:.3f} ns does not swing fully "
                                    f"(reaches {ext if ext is not None else float('nan'):.3f} V)")
        sch = schmitt_edges(t, z, 0.2 * vdd, 0.8 * vdd)
        if sch != len(xs):
            problems.append(f"{tag}a Schmitt reading of Z (0.2/0.8 VDD) sees {sch} edges, the VDD/2 reading "
                            f"{len(xs)}: a runt or a dip")
        sch_total += sch
        half_total += len(xs)
    if not steady[0] or not steady[1]:
        raise GlitchError("no steady pulses to take the reference from")
    ref = min(min(steady[0]), min(steady[1]))
    widths = [p[1] - p[0] for p in pulses]
    worst = min(range(len(pulses)), key=lambda i: widths[i])
    short = [p for p, w in zip(pulses, widths) if w < ref]
    multi = len(segments) > 1
    for a, b, s, run in short[:5]:
        problems.append(f"{f'run {run}: ' if multi else ''}{'high' if s else 'low'} pulse of {1000 * (b - a):.2f} ps "
                        f"at {a:.3f} ns (reference {1000 * ref:.2f} ps)")
    if len(short) > 5:
        problems.append(f"... {len(short)} pulses shorter than the reference in all")
    spread = {f"I{c}": round(1000 * (max(v) - min(v)), 2) for c, v in steady.items()}
    hit = {c: sum(1 for n, _ in bins_new if n == c) for c in (0, 1)}
    return dict(
        runs=len(segments), toggles=sum(len(g[2]) for g in segments), pulses=len(pulses),
        steady_pulses=sum(map(len, steady.values())),
        reference_ps=round(1000 * ref, 2),
        steady_min_ps={f"I{c}": round(1000 * min(v), 2) for c, v in steady.items()},
        steady_spread_ps=spread,
        min_pulse_ps=round(1000 * widths[worst], 2), min_pulse_at_ns=round(pulses[worst][0], 3),
        min_pulse_run=pulses[worst][3], min_pulse_level="high" if pulses[worst][2] else "low",
        min_margin_ps=round(1000 * (widths[worst] - ref), 2),
        switch_min_high_ps=round(1000 * min(sw_high), 2) if sw_high else None,
        switch_min_low_ps=round(1000 * min(sw_low), 2) if sw_low else None,
        switch_latency_ns=[round(min(latency), 3), round(max(latency), 3)] if latency else None,
        new_clock_phase_bins_hit=f"I1 {hit[1]}/{PHASES}, I0 {hit[0]}/{PHASES}",
        short_pulses=len(short), runts=runts, schmitt_edges=sch_total, half_edges=half_total,
        problems=problems, ok=not problems)


def simulate(netlist: Path, corner: str, rundir: Path, toggles: list[float]) -> tuple[list[float], list[float], float]:
    """One ngspice run of the bench with these S toggles: (time ns, v(Z), cpu seconds)."""
    from .extract import subckt_ports
    import re
    text = netlist.read_text()
    m = re.search(r"^\.subckt\s+(\S+)", text, re.I | re.M)
    if not m:
        raise GlitchError(f"{netlist}: no .SUBCKT")
    name = m.group(1)
    ports = subckt_ports(text, name)
    tend = toggles[-1] + SWITCH_NS
    c0 = time.process_time() + _children_cpu()
    _run_ngspice(deck(netlist.resolve(), name, ports, corner, tend, toggles), rundir)
    cpu = time.process_time() + _children_cpu() - c0
    rows = [ln.split() for ln in (rundir / "wave.txt").read_text().splitlines()[1:]]
    t = [float(r[0]) * 1e9 for r in rows if len(r) >= 3]
    z = [float(r[1]) for r in rows if len(r) >= 3]
    return t, z, cpu


def _children_cpu() -> float:
    r = os.times()
    return r.children_user + r.children_system


def _sim_job(args):
    netlist, corner, rundir, chunk, count = args
    try:
        t, z, cpu = simulate(Path(netlist), corner, Path(rundir), toggle_times(chunk, count))
        return dict(ok=True, t=t, z=z, cpu=cpu, chunk=chunk, count=count)
    except MestickError as e:
        return dict(ok=False, error=str(e), chunk=chunk)


def evaluate(netlist: Path, corner: str, runs: list[dict]) -> dict:
    """The metric over the independent runs of one netlist and corner."""
    import re
    m = re.search(r"^\.subckt\s+(\S+)", netlist.read_text(), re.I | re.M)
    base = dict(netlist=str(netlist), subckt=m.group(1) if m else netlist.stem, corner=corner)
    bad = [r for r in runs if not r["ok"]]
    if bad:
        return dict(base, ok=False, problems=[f"error: run {r['chunk']}: {r['error']}" for r in bad])
    try:
        res = analyse([(r["t"], r["z"], toggle_times(r["chunk"], r["count"])) for r in runs], CORNERS[corner]["vdd"])
    except GlitchError as e:
        return dict(base, ok=False, problems=[f"error: {e}"])
    res.update(base, cpu_seconds=round(sum(r["cpu"] for r in runs), 1))
    return res


def report_text(results: list[dict], cpu_min: float = 0.0) -> str:
    L = ["# CLKSWITCH: glitch bench on the extracted macro", "",
         "Written by `make clkswitch` (`python -m mestick.glitch`) into build/<t>/glitch/report.md. The metric is stated in",
         "`mestick/glitch.py`: every pulse of Z at VDD/2 (high and low) after the first "
         f"{ANALYSE_FROM_NS:g} ns is at least the",
         "shortest pulse Z has while S is held (the shorter input half-period as the macro reproduces it);",
         "no margin subtracted; every pulse swings fully; a 0.2/0.8 VDD Schmitt reading sees the same edges.", "",
         f"Stimulus: I0 {PERIODS[0]} ns, I1 {PERIODS[1]} ns (golden ratio), 50 % duty, {RAMP * 1000:.0f} ps ramps, "
         f"Z {CLOAD * 1e15:.0f} fF; S toggled {2 * PHASES} times ({PHASES} phases of the old clock per direction), "
         f"{CHUNK} toggles per independent ngspice run after {SETTLE_NS:g} ns of settling. All runs: "
         f"{cpu_min:.2f} CPU-min.", "",
         "| corner | netlist | result | reference (ps) | shortest pulse (ps) | shortest at a switch, high/low (ps) | "
         "margin (ps) | switch latency (ns) | new-clock phase bins | sim CPU s |", "|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        L.append(f"| {r['corner']} | {r.get('subckt', Path(r['netlist']).stem)} | "
                 f"{'pass' if r['ok'] else 'FAIL'} | {r.get('reference_ps', '-')} | {r.get('min_pulse_ps', '-')} "
                 f"({r.get('min_pulse_level', '-')}) | {r.get('switch_min_high_ps', '-')}/{r.get('switch_min_low_ps', '-')} | "
                 f"{r.get('min_margin_ps', '-')} | {r.get('switch_latency_ns', '-')} | {r.get('new_clock_phase_bins_hit', '-')} | "
                 f"{r.get('cpu_seconds', '-')} |")
    return "\n".join(L) + "\n"


def bench(benches, jobs: int) -> tuple[list[dict], list[dict]]:
    """Run (netlist, corner, folder, runs, toggles or None) benches, each cut into its independent
    ngspice runs, `jobs` at a time; returns (each bench's metric, every run)."""
    todo = [(str(n), c, str(d / f"run{k}"), k, cnt) for n, c, d, nk, cnt in benches for k in range(nk)]
    with ProcessPoolExecutor(max(1, jobs)) as ex:
        runs = list(ex.map(_sim_job, todo))
    out, i = [], 0
    for n, c, _d, nk, _ in benches:
        out.append(evaluate(Path(n), c, runs[i:i + nk]))
        i += nk
    return out, runs


def main(argv=None) -> int:
    from . import template
    ap = argparse.ArgumentParser(prog="python -m mestick.glitch")
    ap.add_argument("--template", default="templates/sg13g2_8t.toml")
    ap.add_argument("--corners", default="tt")
    ap.add_argument("--netlist", help="default: build/<t>/macro/CLKSWITCH/CLKSWITCH.spice")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS") or 2))
    a = ap.parse_args(argv)
    try:
        t = template.load(a.template)
        corners = a.corners.split(",")
        for c in corners:
            if c not in CORNERS:
                raise GlitchError(f"unknown corner {c!r}; known: {', '.join(CORNERS)}")
        net = Path(a.netlist) if a.netlist else BUILD / t.name / "macro" / "CLKSWITCH" / "CLKSWITCH.spice"
        if not net.is_file():
            raise GlitchError(f"no extracted netlist {net}: run `python -m mestick.macro CLKSWITCH` first")
        gdir = BUILD / t.name / "glitch"
        shutil.rmtree(gdir, ignore_errors=True)
        t0 = time.time()
        results, runs = bench([(net, c, gdir / f"{net.stem}_{c}", chunks(), None) for c in corners], a.jobs)
        wall = time.time() - t0
        cpu = sum(r.get("cpu", 0.0) for r in runs)
        print(f"glitch: {len(runs)} ngspice runs, {wall / 60:.2f} min wall, {cpu / 60:.2f} CPU-min")
        rc = 0
        for r in results:
            print(json.dumps(r, indent=1))
            print(f"glitch {r['corner']}: {'pass' if r['ok'] else 'FAIL'}")
            rc |= not r["ok"]
        gdir.mkdir(parents=True, exist_ok=True)
        (gdir / "result.json").write_text(json.dumps(results, indent=1))
        rep = gdir / "report.md"
        rep.write_text(report_text(results, cpu / 60))
        print(f"wrote {rep} (the table of reports/clock_switch.md)")
        return 1 if rc else 0
    except MestickError as e:
        print(f"mestick: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
