"""Functional check: the same vectors through ngspice (on a SPICE netlist) and
through Icarus Verilog (on the cell's model), sampled outputs compared.

One bench generator (`vectors`) makes the stimulus of every logic cell:
  * combinational cells: the full truth table, walked so that every
    single-input change from every input state happens (an Euler circuit of
    the input hypercube), which also catches glitches and TG contention;
  * latches and clock gates: a start vector that opens the latch (or resets
    it), then the same Euler circuit walked forwards and backwards. That makes
    every input change in every input state, twice, with the stored bit at
    different values: transparency (D moves while open), hold (D moves while
    shut), reset (RN falls in each phase), and enable changes while the clock
    is high and while it is low.
Each vector is held for STEP ns; inputs ramp in EDGE ns; outputs are sampled
at SAMPLE of the step. An analog sample is 1 above 80 % VDD, 0 below 20 %, X
in between (an X never matches). The SPICE waveform must also cross mid-rail
exactly as often in a step as the model's sampled output changes: a glitch is
a failure too.

Cells with no logic get a stated DC test instead:
  TIEHI: Z within 1 % of VDD; TIELO: Z within 1 % of VDD from VSS;
  TAP, FILL*, DECAP*: no DC path (supply current below NO_DC_PATH);
  DECAP*: capacitance between the rails reported (AC at 1 MHz).

The bench reads the port order from the netlist's .subckt line, so it runs
unchanged on extracted netlists (pass `netlist_dir` / --netlist-dir).
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import MestickError, spice_run_dir
from .verilog import function_of, model

STEP = 1.0          # ns per vector
EDGE = 0.05         # ns input ramp
SAMPLE = 0.9        # fraction of the step where outputs are sampled
CLOAD = 5e-15       # F on every output
NO_DC_PATH = 1e-6   # A: supply current above this is a DC path
TIE_TOL = 0.01      # TIEHI/TIELO: within 1 % of the rail

CORNERS = {
    "tt": dict(lib="mos_tt", vdd=1.2, temp=25),
    "ss": dict(lib="mos_ss", vdd=1.08, temp=125),
}
SUBSTRATE = {"VSUBS", "SUB", "SUB!", "VSUB", "SUBSTRATE"}   # extractor bulk names, tied to VSS


class FunctionalError(MestickError):
    pass


@dataclass
class Result:
    cell: str
    corner: str
    ok: bool
    kind: str
    detail: str = ""
    seconds: float = 0.0
    figures: dict = field(default_factory=dict)


# ---------------------------------------------------------------- tools
def need_tools(*tools):
    for t in tools:
        if shutil.which(t) is None:
            raise FunctionalError(f"required tool '{t}' is not on PATH")


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not (root / "libs.tech" / "ngspice" / ".spiceinit").exists():
        raise FunctionalError(f"no ihp-sg13g2 ngspice setup under PDK_ROOT ({root.parent})")
    return root


# ---------------------------------------------------------------- stimulus
def euler_walk(n: int, start: int) -> list[int]:
    """States of an Euler circuit of the n-cube from `start`: every single-bit flip from every state once."""
    if n == 0:
        return [start]
    unused = {v: [v ^ (1 << b) for b in reversed(range(n))] for v in range(1 << n)}
    stack, walk = [start], []
    while stack:
        v = stack[-1]
        if unused[v]:
            stack.append(unused[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def vectors(inputs: list[str], init: dict, sequential: bool) -> list[dict]:
    """The shared stimulus: a list of {input: 0/1}, one per step, starting at `init`."""
    n = len(inputs)
    start = sum(int(init.get(p, 0)) << i for i, p in enumerate(inputs))
    walk = euler_walk(n, start)
    seq = walk + walk[::-1][1:] if sequential else walk
    return [{p: (v >> i) & 1 for i, p in enumerate(inputs)} for v in seq]


# ---------------------------------------------------------------- netlist reading
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)((?:\s+[^\s=]+)*)", re.I)


def subckt_ports(text: str, cell: str) -> tuple[str, list[str]]:
    """(subckt name, port list) of `cell` in a SPICE text: by name, or the only subckt there."""
    found = []
    joined = re.sub(r"\n\+", " ", text)
    for ln in joined.splitlines():
        m = _SUBCKT.match(ln)
        if m:
            found.append((m.group(1), m.group(2).split()))
    for name, ports in found:
        if name.upper() == cell.upper():
            return name, ports
    if len(found) == 1:
        return found[0]
    raise FunctionalError(f"{cell}: no .subckt {cell} in the netlist (found: {', '.join(n for n, _ in found) or 'none'})")


# ---------------------------------------------------------------- ngspice
def _deck_head(netlist: Path, corner: str) -> list[str]:
    c = CORNERS[corner]
    return [f"* mestick functional bench ({corner}: {c['lib']}, {c['vdd']} V, {c['temp']} C)",
            f".lib cornerMOSlv.lib {c['lib']}",
            f".include {netlist}",
            f".temp {c['temp']}",
            f"VDD VDD 0 {c['vdd']}",
            "VSS VSS 0 0"]


def _instance(name: str, ports: list[str], pins: set[str], cell: str) -> str:
    conn = []
    for p in ports:
        up = p.upper()
        if up in ("VDD", "VSS") or p in pins:
            conn.append(up if up in ("VDD", "VSS") else p)
        elif up in {q.upper() for q in pins}:
            conn.append(next(q for q in pins if q.upper() == up))
        elif up in SUBSTRATE:
            conn.append("VSS")
        else:
            raise FunctionalError(f"{cell}: netlist port {p!r} is not a pin of the cell")
    return f"XDUT {' '.join(conn)} {name}"


def _pwl(values: list[int], vdd: float) -> str:
    pts, prev = [], values[0]
    pts.append(f"0 {prev * vdd:g}")
    for k, v in enumerate(values[1:], 1):
        if v != prev:
            t0 = k * STEP
            pts.append(f"{t0:g}n {prev * vdd:g}")
            pts.append(f"{t0 + EDGE:g}n {v * vdd:g}")
            prev = v
    return "PWL(" + " ".join(pts) + ")"


def _run_ngspice(deck: str, rundir: Path) -> str:
    """Run a deck. No wall-clock limit: ngspice ends a run by counts of its own (ITL4 iterations per
    time point, then "timestep too small"), so a loaded machine never changes a result."""
    rundir.mkdir(parents=True, exist_ok=True)
    spice_run_dir(rundir)
    (rundir / "bench.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")   # parallel by cell, not by thread
    p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=rundir, env=env, capture_output=True, text=True)
    (rundir / "ngspice.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or re.search(r"^(Error|.*fatal)", p.stdout + p.stderr, re.M | re.I):
        tail = " | ".join((p.stdout + p.stderr).strip().splitlines()[-3:])
        raise FunctionalError(f"ngspice failed in {rundir}: {tail}")
    return p.stdout


def spice_transient(cell, netlist: Path, ports, inputs, outputs, vecs, corner, rundir):
    vdd = CORNERS[corner]["vdd"]
    name, sub_ports = ports
    lines = _deck_head(netlist, corner)
    for p in inputs:
        lines.append(f"V_{p} {p} 0 {_pwl([v[p] for v in vecs], vdd)}")
    for o in outputs:
        lines.append(f"C_{o} {o} 0 {CLOAD:g}")
    lines.append(_instance(name, sub_ports, set(inputs) | set(outputs), cell))
    tend = len(vecs) * STEP
    lines += [".control", f"tran 5p {tend:g}n", "set wr_singlescale", "set wr_vecnames",
              f"wrdata wave.txt {' '.join(f'v({o})' for o in outputs)}", ".endc", ".end"]
    _run_ngspice("\n".join(lines) + "\n", rundir)
    data = (rundir / "wave.txt").read_text().split("\n")
    t, cols = [], {o: [] for o in outputs}
    for ln in data[1:]:
        f = ln.split()
        if len(f) < 1 + len(outputs):
            continue
        t.append(float(f[0]) * 1e9)
        for i, o in enumerate(outputs):
            cols[o].append(float(f[1 + i]))
    return t, cols


def _sample(t, v, at):
    # linear interpolation at time `at` (ns)
    import bisect
    i = bisect.bisect_left(t, at)
    if i <= 0:
        return v[0]
    if i >= len(t):
        return v[-1]
    t0, t1 = t[i - 1], t[i]
    return v[i - 1] + (v[i] - v[i - 1]) * (at - t0) / (t1 - t0 or 1)


def _digital(x, vdd):
    return "1" if x > 0.8 * vdd else "0" if x < 0.2 * vdd else "X"


def _crossings(t, v, lo, hi, mid):
    n, prev = 0, None
    for tt, vv in zip(t, v):
        if tt < lo or tt > hi:
            continue
        s = vv > mid
        if prev is not None and s != prev:
            n += 1
        prev = s
    return n


# ---------------------------------------------------------------- Icarus
def verilog_samples(cell, circuit, vecs, rundir: Path) -> dict[str, str]:
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "model.v").write_text(model(circuit))
    ins, outs = circuit.inputs, circuit.outputs
    tb = ["`timescale 1ns/1ps", "module tb;"]
    tb += [f"  reg {p};" for p in ins] + [f"  wire {o};" for o in outs]
    tb.append(f"  {cell} dut ({', '.join(f'.{p}({p})' for p in outs + ins)});")
    tb.append("  initial begin")
    for k, v in enumerate(vecs):
        tb.append("    " + " ".join(f"{p} = 1'b{v[p]};" for p in ins))
        tb.append(f"    #{SAMPLE * STEP:g} $display(\"S {' '.join('%b' for _ in outs)}\", {', '.join(outs)});")
        tb.append(f"    #{(1 - SAMPLE) * STEP:g};")
    tb += ["    $finish;", "  end", "endmodule", ""]
    (rundir / "tb.v").write_text("\n".join(tb))
    p = subprocess.run(["iverilog", "-gspecify", "-o", "sim", "tb.v", "model.v"], cwd=rundir,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise FunctionalError(f"{cell}: iverilog failed: {p.stderr.strip().splitlines()[-1:]}")
    p = subprocess.run(["vvp", "-n", "sim"], cwd=rundir, capture_output=True, text=True)
    if p.returncode != 0:
        raise FunctionalError(f"{cell}: vvp failed: {p.stderr.strip()[-200:]}")
    rows = [ln.split()[1:] for ln in p.stdout.splitlines() if ln.startswith("S ")]
    if len(rows) != len(vecs):
        raise FunctionalError(f"{cell}: Icarus gave {len(rows)} samples for {len(vecs)} vectors")
    return {o: "".join(r[i].upper() for r in rows) for i, o in enumerate(outs)}


# ---------------------------------------------------------------- the checks
def check_logic(circuit, netlist: Path, corner: str, rundir: Path) -> Result:
    cell = circuit.name
    f = function_of(cell)
    ins, outs = circuit.inputs, circuit.outputs
    vecs = vectors(ins, f.init, f.kind in ("latch", "icg"))
    want = verilog_samples(cell, circuit, vecs, rundir / "verilog")
    ports = subckt_ports(netlist.read_text(), cell)
    t, wave = spice_transient(cell, netlist, ports, ins, outs, vecs, corner, rundir / "spice")
    vdd = CORNERS[corner]["vdd"]
    problems = []
    for o in outs:
        got = "".join(_digital(_sample(t, wave[o], (k + SAMPLE) * STEP), vdd) for k in range(len(vecs)))
        for k, (g, w) in enumerate(zip(got, want[o])):
            if g != w:
                vec = " ".join(f"{p}={vecs[k][p]}" for p in ins)
                problems.append(f"step {k} ({vec}): {o} spice {g} model {w}")
        # glitches: the analog output may cross mid-rail only where the model's output changes
        for k in range(1, len(vecs)):
            changes = int(want[o][k] != want[o][k - 1])
            n = _crossings(t, wave[o], k * STEP, (k + SAMPLE) * STEP, vdd / 2)
            if n > changes and want[o][k] in "01":
                problems.append(f"step {k}: {o} crosses mid-rail {n} times, model changes {changes} (glitch)")
    ok = not problems
    detail = f"{len(vecs)} vectors" if ok else f"{len(problems)} mismatches; first: {problems[0]}"
    return Result(cell, corner, ok, "logic", detail)


def check_dc(circuit, netlist: Path, corner: str, rundir: Path) -> Result:
    cell = circuit.name
    c = CORNERS[corner]
    vdd = c["vdd"]
    outs = circuit.outputs
    name, ports = subckt_ports(netlist.read_text(), cell)
    lines = _deck_head(netlist, corner)
    lines.append(_instance(name, ports, set(outs), cell))
    # DC: operating point; AC: 1 V AC on VDD, its current's imaginary part is the rail capacitance
    lines[4] = f"VDD VDD 0 DC {vdd} AC 1"
    lines += [".control", "op", "print i(VDD)" + "".join(f" v({o})" for o in outs),
              "ac lin 1 1meg 1meg", "print imag(i(VDD))", ".endc", ".end"]
    out = _run_ngspice("\n".join(lines) + "\n", rundir)
    vals = dict(re.findall(r"^(\S+)\s*=\s*([-+0-9.eE]+)", out, re.M))

    def val(key):
        for k, v in vals.items():
            if k.lower() == key.lower():
                return float(v)
        raise FunctionalError(f"{cell}: ngspice printed no {key} (see {rundir}/ngspice.log)")

    idd = abs(val("i(vdd)"))
    cap = abs(val("imag(i(vdd))")) / (2 * math.pi * 1e6)
    figs = {"idd_A": idd, "c_F": cap}
    problems = []
    if idd > NO_DC_PATH:
        problems.append(f"DC path: supply current {idd:.3g} A > {NO_DC_PATH:g} A")
    kind = "dc"
    base = cell
    if base == "TIEHI":
        z = val("v(z)")
        figs["z_V"] = z
        if abs(z - vdd) > TIE_TOL * vdd:
            problems.append(f"Z = {z:.4f} V, not within 1 % of VDD {vdd} V")
        detail = f"Z = {z:.4f} V ({(z - vdd) / vdd * 100:+.3f} % of VDD), Idd {idd:.2e} A"
    elif base == "TIELO":
        z = val("v(z)")
        figs["z_V"] = z
        if abs(z) > TIE_TOL * vdd:
            problems.append(f"Z = {z:.4f} V, not within 1 % of VDD from VSS")
        detail = f"Z = {z:.4f} V ({z / vdd * 100:+.3f} % of VDD), Idd {idd:.2e} A"
    else:
        detail = f"C(VDD-VSS) = {cap * 1e15:.2f} fF, Idd {idd:.2e} A"
    ok = not problems
    if not ok:
        detail = "; ".join(problems)
    return Result(cell, corner, ok, kind, detail, figures=figs)


def check(circuit, netlist: Path, corner: str, rundir: Path) -> Result:
    """Run one cell at one corner; a Result (never raises for a functional failure)."""
    if corner not in CORNERS:
        raise FunctionalError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    if not netlist.exists():
        raise FunctionalError(f"{circuit.name}: netlist {netlist} does not exist (run `python -m mestick netlist`)")
    t0 = time.time()
    if rundir.exists():
        shutil.rmtree(rundir)
    kind = function_of(circuit.name).kind
    r = (check_logic if kind in ("comb", "latch", "icg") else check_dc)(circuit, netlist, corner, rundir)
    r.seconds = time.time() - t0
    return r


# ---------------------------------------------------------------- running many
def _job(args):
    name, corner, template_path, netlist, rundir = args
    from . import cells, template
    t = template.load(template_path)
    try:
        return check(cells.circuit(name, t), Path(netlist), corner, Path(rundir))
    except MestickError as e:
        return Result(name, corner, False, "error", str(e))


def run(names, corners, template_path, netlist_dir: Path, workdir: Path, jobs: int, log=print):
    """Check cells x corners in parallel; returns the results. (The damage cases this check must catch
    are tests that damage a copy of a netlist: tests/damage/test_functional_faults.py.)"""
    import multiprocessing as mp
    need_tools("ngspice", "iverilog", "vvp")
    pdk_root()
    for c in corners:
        if c not in CORNERS:
            raise FunctionalError(f"unknown corner {c!r}; known: {', '.join(CORNERS)}")
    todo = []
    for name in names:
        nl = netlist_dir / f"{name}.spice"
        if not nl.exists():
            raise FunctionalError(f"{name}: no netlist {nl} (run `python -m mestick netlist` first)")
        for c in corners:
            todo.append((name, c, str(template_path), str(nl), str(workdir / c / name)))
    results = []
    with mp.Pool(max(1, jobs)) as pool:
        for i, r in enumerate(pool.imap_unordered(_job, todo), 1):
            results.append(r)
            log(f"[{i}/{len(todo)}] {r.cell} {r.corner}: {'pass' if r.ok else 'FAIL'} ({r.seconds:.1f} s) {r.detail}")
    order = {n: i for i, n in enumerate(names)}
    results.sort(key=lambda r: (order.get(r.cell, 0), r.corner))
    return results


def caught(r: Result) -> bool:
    """A damage case counts as caught only by a comparison mismatch, not by a tool error."""
    return r.kind == "logic" and not r.ok


def report(results, corners, seconds, title="Pre-layout functional check") -> str:
    by = {(r.cell, r.corner): r for r in results}
    cells_ = list(dict.fromkeys(r.cell for r in results))
    out = [f"# {title}", "",
           f"Corners: " + ", ".join(f"{c} ({CORNERS[c]['lib']}, {CORNERS[c]['vdd']} V, {CORNERS[c]['temp']} C)"
                                   for c in corners), "",
           "| cell | " + " | ".join(corners) + " | check |",
           "|---|" + "---|" * len(corners) + "---|"]
    for n in cells_:
        rs = [by[(n, c)] for c in corners if (n, c) in by]
        details = list(dict.fromkeys(f"{r.corner}: {r.detail}" if r.kind == "dc" or not r.ok else r.detail
                                     for r in rs))
        out.append(f"| {n} | " + " | ".join("pass" if r.ok else "FAIL" for r in rs) + f" | {'; '.join(details)} |")
    out += ["", f"Wall time: {seconds:.1f} s", ""]
    return "\n".join(out)
