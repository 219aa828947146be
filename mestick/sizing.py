"""Finger sizing: enumerate the finger counts, search the finger widths, build, extract, simulate, keep
the most balanced row in specification.

A network's size is a finger count and one finger width: the full band (n_finger_w / p_finger_w), or,
on a template with a [sizing] table, any width on its width grid from its width_min to the band, found by
the width search (rule R4, below). A *stage* is a channel-connected component of the flat netlist (devices joined
through source/drain, supplies excluded); its *N network* and *P network* are its NMOS and PMOS
devices. Sizing a stage to Size(n, p, wn, wp) gives every device of its N network n fingers of width
wn and every device of its P network p fingers of width wp (None: the full band): devices in series
share diffusion, so neighbours always get equal width.

Enumeration (the pruning rules, all of them):
  R1  Only the output stage (the stage that drives an output port) and, when
      it is a plain inverter (one NMOS + one PMOS on one gate), the stage that
      drives its gate, if that one is a simple static gate (at most two inputs;
      only its output joins N and P devices: an inverter, NAND2 or NOR2, not a
      pass-gate node) are enumerated. Every other stage drives only internal
      nodes and keeps the size its cell file gives (latch keepers stay weak).
  R2  Output stage of a cell named _D, with s_n and s_p the series depths of its
      N and P networks (1 for an inverter, 2 for the NAND2 pull-down): n in
      [D s_n, (D + floor(D/4)) s_n] N fingers per device (the name promises D
      units of one full NMOS finger; a quarter more is the most a _D may carry
      before it is the next size), and p in [p0 - k, p0 + k], p >= 1, with
      p0 = n s_p / s_n and k = max(1, ceil(p0/4)): one PMOS finger (1.40 um)
      carries about the current of one NMOS finger (0.74 um) in this process
      (295 vs 290 uA at tt), so balance lies near equal network currents and k
      fingers either side brackets it.
  R2s On a template that searches widths (R4), a series stack (s_n > 1) may also take D
      fingers per device, below the range of R2: half a unit of pull-down per device, the kit's own
      choice for its nand2_1 (0.74 um in series), which its clock-pin budget (below) may need.
  R1c When R1 gives no driver stage, the one inverter whose input is the clock pin (a latch's first
      clock-phase inverter; ICGN's ckb inverter, which drives its output NAND) keeps its cell-file finger
      counts and its widths are searched (R4; where the template has the full band alone it is not a
      sized stage): it loads the clock net.
  R3  An enumerated driver stage (buffers, the NAND2/NOR2 of clock gates): with
      lo = max(1, round(D/4)) (stage effort ~4 into the output stage), n in
      {lo s_n, (lo + 1) s_n} and p in {lo s_p, (lo + 1) s_p}, s_n and s_p its
      series depths: one unit up or down for balance.
  R3s On a template that searches widths (R4), a series network of the driver (the clock gate's NAND2
      pull-down, its NOR2 pull-up) may also take lo fingers per device, half a unit, as R2s: the
      driver's input is the clock pin, and its budget may need it.

  R4  Widths: every finger-count combination the rules above give is one row of the table, at the
      widths the search finds for it (`search`: at most SEARCH_EVALS evaluations, every one kept in
      the cell's trace, sizing/<template>/trace/<CELL>.csv).

Per evaluated point: the netlist with those finger counts and widths (`cells.build(name, t,
sizing=...)`), its layout, kpex 2.5D (CC) extraction, and one ngspice bench per
CI corner (tt, ss; as the functional check) measuring, on the cell's clock arc
(ARCS): rise and fall delay (50 %-50 %), rise and fall slew (20 %-80 %, as the
kit's Liberty), input capacitance (charge into the input over its rising edge /
VDD), leakage (mean supply power of the two static states), output stage
pull-up/pull-down current (output held at the opposite rail), and area.

Latches (rule L, LATCH_DATA): the arc is the clock arc G->Q (GN->Q on DLATN), the
enable opening onto a data value set while the latch was shut, not D->Q with the
latch held open: a clock latch is timed from its enable, and D->Q balance said
nothing of it (reports/latch_balance.md).

Conditions of the balance metric: input ramp 20 %-80 % = SLEW_2080 (96.6 ps,
a point of the kit's Liberty index), load LOAD_FF[D] (points of the kit's
index too). imbalance = |tplh - tphl| / mean(tplh, tphl).

Choice rule: among rows in specification (below: the drive promise, DRIVE_MARGIN, and the budgets), the
row with the smallest *worst-corner* imbalance max(imb_tt, imb_ss); ties go to the smaller area, then the
smaller tt energy per cycle. Because the worst corner is minimized, no row in specification is more
balanced at both corners than the chosen one (`check_table` refuses a table where one is). The search
(R4) minimizes the same worst-corner imbalance within each finger combination, so the chosen row is meant
to be the most balanced row of its whole table too; where a row out of specification is more balanced,
reports/unmet.md lists both (mestick/unmet.py).

A combination the layout generator cannot lay out is kept in the table with
its reason in the `layout` column and is never chosen (drive_ok = no); so is a
searched point whose output does not reach the rails on the bench ("no figures").

Drive promise: a _D cell's pull-up and pull-down currents (tt) are each at
least DRIVE_MARGIN * D times those of the chosen _1 of its family.

Tables: sizing/<template>/<CELL>.csv (committed), one row per finger combination at its searched widths,
chosen row marked, and sizing/<template>/trace/<CELL>.csv, every point the search evaluated (committed;
`check_trace` refuses a table whose rows are not its trace's best points). `cells.build(name, t)` uses the
chosen row of that table.

    python -m mestick.sizing [CELL ...] [--jobs N] [--prelayout]     # whole enumeration and search, writes tables
    python -m mestick.sizing --check [CELL ...]                        # tables consistent + CI rerun
"""
from __future__ import annotations

import argparse
import csv
import io
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from itertools import product
from pathlib import Path
from typing import NamedTuple

from . import BUILD, ROOT, MestickError, spice_run_dir

TABLES = ROOT / "sizing"

CORNERS = {                      # the CI corners (same as mestick/functional.py)
    "tt": dict(lib="mos_tt", vdd=1.2, temp=25),
    "ss": dict(lib="mos_ss", vdd=1.08, temp=125),
}
SLEW_2080 = 96.6                 # ps, input ramp 20 %-80 % (kit Liberty index_1 point 0.0966 ns)
LOAD_FF = {1: 23.4, 2: 39.0, 4: 64.8, 8: 108.0}    # fF per drive (kit Liberty index_2 points)
DRIVE_MARGIN = 0.9               # "X2 drives at least ~2x X1": >= 0.9 * D * I(X1)


def p_spread(n: int) -> int:
    """Rule R2: PMOS fingers enumerated n - k .. n + k around the N count."""
    return max(1, math.ceil(n / 4))


# the clock arc of each cell family: input toggled, output measured, inverting?, static side inputs
ARCS = {
    "CKINV": ("I", "ZN", True, {}),
    "CKBUF": ("I", "Z", False, {}),
    "CKNAND2": ("A1", "ZN", True, {"A2": 1}),
    "CKMUX2": ("I0", "Z", False, {"I1": 0, "S": 0}),
    "DLATP": ("G", "Q", False, {}),
    "DLATN": ("GN", "Q", False, {}),
    "DLATRN": ("G", "Q", False, {"RN": 1}),
    "ICGP": ("CLK", "GCLK", False, {"E": 1}),
    "ICGPT": ("CLK", "GCLK", False, {"E": 1, "TE": 0}),
    "ICGN": ("CLK", "GCLK", False, {"E": 1}),
}
# Latches are balanced on their clock arc, not on D->Q (rule L): a clock latch's timing-critical
# path is the enable opening (G->Q; GN->Q on DLATN), and a latch balanced with the latch held open
# can still be 20 % off there (reports/latch_balance.md). The bench of a latch family opens the latch
# with D already set: the enable opens at T, 3T, 5T (shuts 0.6 T later); the data pin changes only
# while the latch is shut (rises at 2.5T, falls at 4.5T), so Q rises on the opening at 3T and falls
# on the opening at 5T, and both delays are measured from that enable edge.
# family -> (data pin, the enable level that opens the latch)
LATCH_DATA = {"DLATP": ("D", 1), "DLATN": ("D", 0), "DLATRN": ("D", 1)}
# the kit's nearest cell and its arc, for the closing comparison (read from its Liberty)
KIT_NEAREST = {
    "CKINV": ("sg13g2_inv_{d}", "A", "Y"), "CKBUF": ("sg13g2_buf_{d}", "A", "X"),
    "CKNAND2": ("sg13g2_nand2_{d}", "A", "Y"), "CKMUX2": ("sg13g2_mux2_{d}", "A0", "X"),
    "DLATP": ("sg13g2_dlhq_1", "GATE", "Q"), "DLATN": ("sg13g2_dllrq_1", "GATE_N", "Q"),
    "DLATRN": ("sg13g2_dlhrq_1", "GATE", "Q"), "ICGP": ("sg13g2_lgcp_1", "CLK", "GCLK"),
    "ICGPT": ("sg13g2_lgcp_1", "CLK", "GCLK"), "ICGN": ("sg13g2_lgcp_1", "CLK", "GCLK"),
}

T_EDGE = 1.0                     # ns between input edges; the second cycle (edges at 4 and 6 T) is measured
SUPPLY = ("VDD", "VSS")
SUBSTRATE = {"VSUBS", "SUB", "SUB!", "VSUB", "SUBSTRATE"}


class SizingError(MestickError):
    pass


class LayoutFailed(SizingError):
    """The layout generator found no layout for a combination: recorded in the table, never chosen."""


class RailToRail(SizingError):
    """A sized cell's output does not reach the rails on the bench: recorded, never chosen."""


# ---------------------------------------------------------------- stages
@dataclass(frozen=True)
class Stage:
    name: str                    # its output net (the output port for the output stage)
    n: tuple[str, ...]           # device names of its N network
    p: tuple[str, ...]           # device names of its P network
    nets: frozenset              # its source/drain nets (supplies excluded)

    @property
    def is_inverter(self) -> bool:
        return len(self.n) == 1 and len(self.p) == 1


def stages(c) -> list[Stage]:
    """Channel-connected components of a netlist.Circuit, each named by the net it drives."""
    parent = {}

    def find(x):
        while parent.setdefault(x, x) != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    for dv in c.devices:
        ends = [x for x in (dv.d, dv.s) if x not in SUPPLY]
        find(dv.name)
        for x in ends:
            parent[find("net:" + x)] = find(dv.name)
    groups = {}
    for dv in c.devices:
        groups.setdefault(find(dv.name), []).append(dv)
    gates = {}
    for dv in c.devices:
        gates.setdefault(dv.g, set()).add(dv.name)
    out = []
    for devs in groups.values():
        names = {d.name for d in devs}
        nets = frozenset(x for d in devs for x in (d.d, d.s) if x not in SUPPLY)
        driven = sorted(x for x in nets if x in c.outputs or gates.get(x, set()) - names)
        name = "+".join(driven) or "+".join(sorted(nets))
        out.append(Stage(name, tuple(d.name for d in devs if d.kind == "n"),
                         tuple(d.name for d in devs if d.kind == "p"), nets))
    return out


def output_stage(c) -> Stage:
    outs = [s for s in stages(c) if any(o in s.nets for o in c.outputs)]
    if len(outs) != 1:
        raise SizingError(f"{c.name}: expected one output stage, found {len(outs)}")
    return outs[0]


def sized_stages(c) -> list[Stage]:
    """The stages the enumeration varies (rules R1, R1c): the output stage, its driver if the output
    stage is an inverter and the driver a simple gate, else the clock pin's inverter (clock_stage)."""
    o = output_stage(c)
    chosen = [o]
    if o.is_inverter:
        g = next(d for d in c.devices if d.name == o.n[0]).g
        drv = [s for s in stages(c) if g in s.nets and s.name != o.name]
        if len(drv) == 1 and is_simple_gate(c, drv[0], g):
            chosen.append(drv[0])
    if len(chosen) == 1:
        ck = clock_stage(c)
        if ck is not None and ck.name != o.name:
            chosen.append(ck)
    return chosen


def clock_stage(c) -> Stage | None:
    """Rule R1c: the one inverter whose input is the cell's clock pin (ARCS), e.g. a latch's first
    clock-phase inverter; None when there is no such single inverter."""
    fam = family(c.name)
    if fam not in ARCS:
        return None
    pin = ARCS[fam][0]
    dev = {d.name: d for d in c.devices}
    inv = [s for s in stages(c) if s.is_inverter and dev[s.n[0]].g == pin and dev[s.p[0]].g == pin]
    return inv[0] if len(inv) == 1 else None


def is_simple_gate(c, st: Stage, out: str) -> bool:
    """A static CMOS gate of at most two inputs: only `out` joins N and P devices, and every input
    drives one NMOS and one PMOS of the stage."""
    dev = {d.name: d for d in c.devices}
    if len(st.n) != len(st.p) or len(st.n) > 2:
        return False
    for net in st.nets - {out}:
        kinds = {dev[x].kind for x in st.n + st.p if net in (dev[x].d, dev[x].s)}
        if len(kinds) > 1:
            return False
    ins = {}
    for x in st.n + st.p:
        ins.setdefault(dev[x].g, []).append(dev[x].kind)
    return all(sorted(k) == ["n", "p"] for k in ins.values())


def series_depth(c, st: Stage, kind: str) -> int:
    """Devices in series from the stage's output to its supply through its `kind` network (fewest)."""
    supply = "VSS" if kind == "n" else "VDD"
    devs = [d for d in c.devices if d.name in (st.n if kind == "n" else st.p)]
    start = [o for o in c.outputs if o in st.nets] or [st.name.split("+")[0]]
    seen, frontier, k = set(start), set(start), 0
    while frontier:
        k += 1
        nxt = set()
        for d in devs:
            for a, b in ((d.d, d.s), (d.s, d.d)):
                if a in frontier:
                    if b == supply:
                        return k
                    if b not in seen:
                        nxt.add(b)
        seen |= nxt
        frontier = nxt
    raise SizingError(f"{c.name}: stage {st.name} has no {kind.upper()} path to {supply}")


def fingers_of(c, st: Stage) -> tuple[int, int]:
    nf = {d.name: d.nf for d in c.devices}
    return max(nf[x] for x in st.n), max(nf[x] for x in st.p)


class Size(NamedTuple):
    """One stage's size: finger counts of its N and P networks and, when not the cell file's
    (the full band), the finger width of each network (um; every finger of a network alike)."""
    n: int
    p: int
    wn: float | None = None
    wp: float | None = None


def as_size(v) -> Size:
    return v if isinstance(v, Size) else Size(*v)


def resize(m, sizing: dict) -> None:
    """Give the stages named in `sizing` ({stage: Size or (n, p[, wn, wp])}) their finger counts and
    widths, in the Hdl21 module `m`. A width of None keeps the device's own finger width."""
    from ihp_hdl21 import IhpMosParams
    from ihp_hdl21.primitives import LV_NMOS, LV_PMOS
    from hdl21.prefix import n as NANO
    from . import netlist
    c = netlist.to_circuit(m)
    by_name = {s.name: s for s in stages(c)}
    for st_name, size in sizing.items():
        n, p, wn, wp = as_size(size)
        st = by_name.get(st_name)
        if st is None:
            raise SizingError(f"{m.name}: no stage {st_name!r} to size; stages: {', '.join(by_name)}")
        for count, width, devs in ((n, wn, st.n), (p, wp, st.p)):
            if int(count) != count or count < 1:
                raise SizingError(f"{m.name}: stage {st_name}: finger count {count} is not a positive integer")
            if width is not None and not (0 < width and abs(width / 0.005 - round(width / 0.005)) < 1e-6):
                raise SizingError(f"{m.name}: stage {st_name}: finger width {width} is not on the 5 nm grid")
            if width is not None:
                t = netlist.row_template()
                band = t.n_finger_w if devs is st.n else t.p_finger_w
                if not t.width_min - 1e-9 <= width <= band + 1e-9:
                    raise SizingError(f"{m.name}: stage {st_name}: finger width {width} is outside {t.width_min:.2f} (a "
                                      f"contact and its Activ enclosure, Cnt.c) .. {band} (the template's band)")
            for dn in devs:
                inst = m.instances[dn]
                pr = inst.of.params
                fw_nm = round(float(pr.w) * 1e9 / int(pr.ng)) if width is None else round(width * 1000)
                prim = LV_NMOS if dn in st.n else LV_PMOS
                inst.of = prim(IhpMosParams(w=fw_nm * int(count) * NANO, l=pr.l, ng=int(count), m=1))


# ---------------------------------------------------------------- enumeration
def drive_of(name: str) -> int:
    m = re.search(r"_(\d+)$", name)
    if not m:
        raise SizingError(f"{name}: no drive suffix _N in the name")
    return int(m.group(1))


def family(name: str) -> str:
    return re.sub(r"_\d+$", "", name)


def combinations(name: str, c, t=None) -> list[dict]:
    """Every finger-count combination the rules R1-R3 allow, as {stage: Size(n, p)} (output stage first).
    On a template that searches widths (Template.width_search), the R1c clock inverter is a stage of every
    combination at its cell-file counts (its widths are searched), and R2s applies; the widths themselves
    are the search's (rule R4, `search`)."""
    from . import netlist
    t = t or netlist.row_template()
    d = drive_of(name)
    st = sized_stages(c)
    o = st[0]
    sn, sp = series_depth(c, o, "n"), series_depth(c, o, "p")
    counts = list(range(d * sn, (d + d // 4) * sn + 1, sn))
    if sn > 1 and t.width_search:
        counts.insert(0, d)              # R2s: a series stack of D fingers per device (the kit's nand2_1)
    out_opts = []
    for n in counts:
        p0 = max(1, round(n * sp / sn))
        out_opts += [Size(n, p) for p in range(max(1, p0 - p_spread(p0)), p0 + p_spread(p0) + 1)]
    opts = [(o, out_opts)]
    for s_ in st[1:]:
        if not _is_driver(c, o, s_):
            # R1c: the clock pin's inverter keeps its cell-file finger counts; only its widths are searched
            if t.width_search:
                opts.append((s_, [Size(*fingers_of(c, s_))]))
            continue
        lo = max(1, round(d / 4))
        dn, dp = series_depth(c, s_, "n"), series_depth(c, s_, "p")
        ns, ps = [n * dn for n in (lo, lo + 1)], [p * dp for p in (lo, lo + 1)]
        if t.width_search:               # R3s: a series network may also take lo fingers per device
            ns, ps = ([lo] if dn > 1 else []) + ns, ([lo] if dp > 1 else []) + ps
        opts.append((s_, [Size(n, p) for n in ns for p in ps]))
    return [{s_.name: v for (s_, _), v in zip(opts, combo)} for combo in product(*(o_ for _, o_ in opts))]


def _is_driver(c, o: Stage, s_: Stage) -> bool:
    """`s_` is rule R1's driver (it drives the gate of an output inverter), as opposed to R1c's clock
    inverter (which may drive one input of an output gate, as in ICGN)."""
    dev = {d.name: d for d in c.devices}
    return o.is_inverter and dev[o.n[0]].g in s_.nets


def _w(w) -> str:
    if w is None:
        return ""
    txt = f"{w:.3f}"
    return (txt[:-1] if txt.endswith("0") else txt) + "w"      # 0.55w, 0.675w


def fingers_key(key: str) -> str:
    """A sizing key with its widths dropped: the finger-count combination it belongs to."""
    return re.sub(r"\d+\.\d+w", "", key)


def size_columns(combo: dict, t) -> dict:
    """The table columns of a combination: per stage its N and P finger counts and widths (um)."""
    out = {}
    for st, v in combo.items():
        v = as_size(v)
        out[f"{st}.n"], out[f"{st}.p"] = v.n, v.p
        out[f"{st}.wn"], out[f"{st}.wp"] = v.wn or t.n_finger_w, v.wp or t.p_finger_w
    return out


def normal(combo: dict, t) -> dict:
    """The combination with every full-band width written as None (the key names a width only where it
    is narrower than the band)."""
    out = {}
    for k, v in combo.items():
        v = as_size(v)
        out[k] = Size(v.n, v.p, None if v.wn is None or abs(v.wn - t.n_finger_w) < 1e-9 else round(v.wn, 4),
                      None if v.wp is None or abs(v.wp - t.p_finger_w) < 1e-9 else round(v.wp, 4))
    return out


def combo_key(combo: dict) -> str:
    """`stage=<n>n[<wn>w]<p>p[<wp>w];...`: counts, and a width only where it is not the full band."""
    return ";".join(f"{k}={v.n}n{_w(v.wn)}{v.p}p{_w(v.wp)}" for k, v in ((k, as_size(v)) for k, v in combo.items()))


_KEY = re.compile(r"(\d+)n(?:(\d+\.\d+)w)?(\d+)p(?:(\d+\.\d+)w)?")


def parse_key(key: str) -> dict:
    out = {}
    for part in key.split(";"):
        k, v = part.split("=")
        m = _KEY.fullmatch(v)
        if not m:
            raise SizingError(f"bad sizing key {key!r}")
        out[k] = Size(int(m.group(1)), int(m.group(3)), float(m.group(2)) if m.group(2) else None,
                      float(m.group(4)) if m.group(4) else None)
    return out


# ---------------------------------------------------------------- the bench
def pdk_root() -> Path:
    p = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not p.is_dir():
        raise SizingError(f"no ihp-sg13g2 under PDK_ROOT ({p.parent})")
    return p


def _ports(text: str, cell: str) -> list[str]:
    from .extract import subckt_ports
    return subckt_ports(text, cell)


def _conn(ports, cell, inp, out, side, vdd_net, in_net, out_net, rename=None, tie=None):
    """The DUT's connections, port by port. `rename` maps a netlist port to our pin name (a kit
    peer's A -> I, ...); `tie` holds the netlist ports that are not ours at a level (s_tie_<port>)."""
    conn = []
    for p in ports:
        q = (rename or {}).get(p, p)
        up = q.upper()
        if up == "VDD":
            conn.append(vdd_net)
        elif up == "VSS" or up in SUBSTRATE:
            conn.append("0")
        elif q == inp:
            conn.append(in_net)
        elif q == out:
            conn.append(out_net)
        elif q in side:
            conn.append(f"s_{q}")
        elif p in (tie or {}):
            conn.append(f"s_tie_{p}")
        else:
            raise SizingError(f"{cell}: port {p} has no connection in the sizing bench")
    return " ".join(conn)


def drive_lines(c, vdd: float) -> list[str]:
    """The output stage's two networks on their own, each fully on with the output held at the
    opposite rail: sources VSN (pull-down current) and VSP (pull-up current). Taken from the
    schematic: CC extraction adds no resistance, so these DC currents are the layout's too."""
    from .netlist import _fmt
    st = output_stage(c)
    out = next(o for o in c.outputs if o in st.nets)
    dev = {d.name: d for d in c.devices}
    L = [f"VSN sn_out 0 {vdd}", f"VSNG sn_g 0 {vdd}", "VSP sp_out 0 0", f"VSPV sp_vdd 0 {vdd}"]
    for kind, names, pre in (("n", st.n, "sn"), ("p", st.p, "sp")):
        def net(x):
            if x == out:
                return f"{pre}_out"
            if x in ("VSS", "VDD"):
                return "0" if x == "VSS" else "sp_vdd"
            return f"{pre}_i_{x}"
        for dn in names:
            d = dev[dn]
            g = "sn_g" if kind == "n" else "0"
            b = "0" if kind == "n" else "sp_vdd"
            L.append(f"X{pre}_{dn} {net(d.d)} {g} {net(d.s)} {b} {d.model} w={_fmt(d.w)} l={_fmt(d.l)} ng={d.nf} m=1")
    return L


def deck(cell: str, netlist: Path, corner: str, load_ff: float, circuit, subckt: str | None = None,
         pins: dict | None = None, tie: dict | None = None) -> str:
    """The measurement deck of one cell at one corner (ports read from the netlist's .subckt line).
    A kit peer runs on the bench of our `cell`: `subckt` its name, `pins` our pin -> its pin, `tie`
    its pins we lack held at a level (0/1); with no `circuit`, the drive currents are not measured."""
    inp, out, inverting, side = ARCS[family(cell)]
    subckt = subckt or cell
    latch = LATCH_DATA.get(family(cell))
    cn = CORNERS[corner]
    vdd = cn["vdd"]
    ports = _ports(Path(netlist).read_text(), subckt)
    rename = {v: k for k, v in (pins or {}).items()}
    ramp = SLEW_2080 / 0.6 * 1e-3          # ns, 0-100 % of a linear ramp
    T = T_EDGE * 1.0
    h = vdd / 2

    def pwl(edges, start):
        """A PWL source starting at level `start` (0/1) and toggling at the times `edges` (ns)."""
        pts, lv = [f"0 {start * vdd}"], start
        for e in edges:
            pts += [f"{e:.4f}n {lv * vdd}", f"{e + ramp:.4f}n {(1 - lv) * vdd}"]
            lv = 1 - lv
        return "PWL(" + " ".join(pts) + ")"

    extra = []
    if latch is None:
        # rise at T, fall at 2T, rise at 3T (measured), fall at 4T (measured)
        vin = pwl([k * T for k in range(1, 5)], 0)
        rise_win, fall_win = 3 * T - 0.05, 4 * T - 0.05      # windows that open just before the measured edges
        # windows of settled output states, within the measured cycle
        hi_state, lo_state = (4 * T - 0.3, 4 * T - 0.05), (5 * T - 0.3, 5 * T - 0.05)
        if inverting:
            hi_state, lo_state = lo_state, hi_state
        # measured edges: input rises at 3T, falls at 4T; an inverting arc answers the other way
        up_win = fall_win if inverting else rise_win       # window of the output's rise
        dn_win = rise_win if inverting else fall_win       # window of the output's fall
        up_in = "fall" if inverting else "rise"            # the input edge that makes the output rise
        dn_in = "rise" if inverting else "fall"
        q_win, tstop = rise_win, 5 * T
        e_win, cycles = (3 * T - 0.05, 5 * T - 0.05), 1          # one input period: a rise and a fall
    else:
        # rule L (ARCS note): the enable opens at T, 3T, 5T for 0.6 T, D set while shut; Q rises at 3T, falls at 5T
        data, open_lv = latch
        vin = pwl([e * T for k in (1, 3, 5) for e in (k, k + 0.6)], 1 - open_lv)
        extra.append(f"VD_{data} s_{data} 0 {pwl([2.5 * T, 4.5 * T], 0)}")
        side = {**side, data: None}
        up_win, dn_win = 3 * T - 0.05, 5 * T - 0.05
        up_in = dn_in = "rise" if open_lv else "fall"      # the opening edge of the enable
        # settled states, the latch shut (0.6 ns after the enable shut, D steady): Q high, then Q low
        hi_state, lo_state = (4.5 * T - 0.3, 4.5 * T - 0.05), (6.5 * T - 0.3, 6.5 * T - 0.05)
        q_win, tstop = up_win, 7 * T
        e_win, cycles = (2.5 * T - 0.05, 6.5 * T - 0.05), 2      # two enable periods: D and Q up, then down
    L = [f"* mestick sizing bench {cell} ({corner}: {cn['lib']}, {vdd} V, {cn['temp']} C)",
         f".lib cornerMOSlv.lib {cn['lib']}", f".include {Path(netlist).resolve()}", f".temp {cn['temp']}",
         f"VDDM vddm 0 {vdd}", f"VIN in 0 {vin}", *extra]
    for p, v in side.items():
        if v is not None:
            L.append(f"VS_{p} s_{p} 0 {v * vdd}")
    for p, v in (tie or {}).items():
        L.append(f"VT_{p} s_tie_{p} 0 {v * vdd}")
    # energy per cycle drawn from the supply and from every input source (the cell's own; the drive
    # networks' sources below are not the cell): power of each source, integrated over e_win
    sources = [("VDDM", "vddm"), ("VIN", "in")] + ([(f"VD_{latch[0]}", f"s_{latch[0]}")] if latch else []) \
        + [(f"VS_{p}", f"s_{p}") for p, v in side.items() if v is not None] \
        + [(f"VT_{p}", f"s_tie_{p}") for p in (tie or {})]
    L.append("BPWR pwr 0 V=" + " + ".join(f"(-v({n}) * i({v}))" for v, n in sources))
    L += [f"XDUT {_conn(ports, cell, inp, out, side, 'vddm', 'in', 'out', rename, tie)} {subckt}",
          f"CL out 0 {load_ff}f",
          *(drive_lines(circuit, vdd) if circuit is not None else []),
          f".tran 5p {tstop:.3f}n"]        # max step 5 ps: delays agree with 1 ps steps within 0.02 ps
    L += [f".meas tran tplh trig v(in) val={h} {up_in}=1 td={up_win}n targ v(out) val={h} rise=1 td={up_win}n",
          f".meas tran tphl trig v(in) val={h} {dn_in}=1 td={dn_win}n targ v(out) val={h} fall=1 td={dn_win}n",
          f".meas tran tr trig v(out) val={0.2 * vdd} rise=1 td={up_win}n targ v(out) val={0.8 * vdd} rise=1 td={up_win}n",
          f".meas tran tf trig v(out) val={0.8 * vdd} fall=1 td={dn_win}n targ v(out) val={0.2 * vdd} fall=1 td={dn_win}n",
          f".meas tran qin integ i(VIN) from={q_win}n to={q_win + 0.6}n",
          f".meas tran ihi avg i(VDDM) from={hi_state[0]}n to={hi_state[1]}n",
          f".meas tran ilo avg i(VDDM) from={lo_state[0]}n to={lo_state[1]}n",
          f".meas tran epc integ v(pwr) from={e_win[0]}n to={e_win[1]}n",
          *([f".meas tran ipu avg i(VSP) from={hi_state[0]}n to={hi_state[1]}n",
             f".meas tran ipd avg i(VSN) from={lo_state[0]}n to={lo_state[1]}n"] if circuit is not None else []),
          f".meas tran vhi avg v(out) from={hi_state[0]}n to={hi_state[1]}n",
          f".meas tran vlo avg v(out) from={lo_state[0]}n to={lo_state[1]}n",
          ".end"]
    return "\n".join(L) + "\n"


_MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)
NAMES = ("tplh", "tphl", "tr", "tf", "qin", "ihi", "ilo", "epc", "vhi", "vlo")


def cycles(cell: str) -> int:
    """Clock periods in the bench's energy window (deck: e_win)."""
    return 2 if family(cell) in LATCH_DATA else 1


def simulate(cell: str, netlist: Path, corner: str, load_ff: float, rundir: Path, circuit, **peer) -> dict:
    """Run the bench; returns the figures in ps, fF, fJ, nW, uA (raises SizingError if a measure failed).
    `peer`: a kit cell on our cell's bench (deck's subckt, pins, tie)."""
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    rundir.mkdir(parents=True, exist_ok=True)
    spice_run_dir(rundir)           # the kit .spiceinit + one ngspice thread (reports/sizing_speed.md)
    (rundir / "bench.sp").write_text(deck(cell, netlist, corner, load_ff, circuit, **peer))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    # no wall-clock limit: ngspice ends by its own iteration counts (ITL4, "timestep too small")
    p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=rundir, env=env, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (rundir / "ngspice.log").write_text(log)
    got = {k.lower(): float(v) for k, v in _MEAS.findall(p.stdout)}
    missing = [k for k in NAMES + (("ipu", "ipd") if circuit is not None else ()) if k not in got]
    if p.returncode != 0 or missing:
        raise SizingError(f"{cell} {corner}: ngspice bench failed (no {', '.join(missing) or 'exit 0'}), "
                          f"see {rundir / 'ngspice.log'}")
    vdd = CORNERS[corner]["vdd"]
    if not (got["vhi"] > 0.9 * vdd and got["vlo"] < 0.1 * vdd):
        raise RailToRail(f"{cell} {corner}: the output does not switch rail to rail on the arc "
                          f"(high {got['vhi']:.3f} V, low {got['vlo']:.3f} V)")
    r = dict(tplh=got["tplh"] * 1e12, tphl=got["tphl"] * 1e12, tr=got["tr"] * 1e12, tf=got["tf"] * 1e12,
             cin=abs(got["qin"]) / vdd * 1e15,
             leak=vdd * (abs(got["ihi"]) + abs(got["ilo"])) / 2 * 1e9,
             energy=got["epc"] / cycles(cell) * 1e15)
    if circuit is not None:
        r.update(ipu=abs(got["ipu"]) * 1e6, ipd=abs(got["ipd"]) * 1e6)
    r["imb"] = abs(r["tplh"] - r["tphl"]) / ((r["tplh"] + r["tphl"]) / 2)
    return r


# ---------------------------------------------------------------- one combination
def build_views(name: str, t, combo: dict, work: Path, layout: bool):
    """Netlist (CDL, SPICE) and, if `layout`, the GDS of `name` sized as `combo`. Returns (circuit, files)."""
    from . import cells, netlist
    from . import write_atomic
    m = cells.build(name, t, sizing=combo)
    c = netlist.to_circuit(m)
    files = {"cdl": work / f"{name}.cdl", "spice": work / f"{name}.spice"}
    write_atomic(files["cdl"], netlist.to_cdl(c))
    write_atomic(files["spice"], netlist.to_spice(m))
    if layout:
        try:
            files["gds"], files["area"] = draw_layout(name, t, c, work)
        except LayoutFailed:
            raise
        except MestickError as e:
            raise LayoutFailed(str(e)) from None
    else:
        files["area"] = prelayout_area(t, c)
    return c, files


def draw_layout(name: str, t, c, work: Path):
    """The cell's layout from the project's generator (Euler placement, stick route, klayout.db);
    returns (gds, area um2)."""
    try:
        from . import euler, layout
    except ImportError as e:
        raise SizingError(f"no layout generator yet ({e}); use --prelayout") from None
    res = euler.place(c, t)
    ly = layout.build_stick(res.stick, t, c)
    gds = work / f"{name}.gds"
    layout.write_gds(ly, gds)
    area = layout.cell_width(ly, name) / 1000 * t.height
    return gds, round(area, 4)


def prelayout_area(t, c) -> float:
    """Pre-layout estimate: the wider band's finger count times the gate pitch, times the row height."""
    nf = sum(d.nf for d in c.devices if d.kind == "n")
    pf = sum(d.nf for d in c.devices if d.kind == "p")
    cols = max(nf, pf) + 1
    return round(math.ceil(cols * t.gate_pitch / t.site_width) * t.site_width * t.height, 4)


def same_layout(a: Path, b: Path, cell: str) -> bool:
    """The two GDS files hold the same geometry under `cell` (KLayout's LayoutDiff: every layer, shape
    and instance; text and properties too)."""
    import klayout.db as kdb
    la, lb = kdb.Layout(), kdb.Layout()
    la.read(str(a))
    lb.read(str(b))
    ca, cb = la.cell(cell), lb.cell(cell)
    if ca is None or cb is None:
        return False
    return kdb.LayoutDiff().compare(ca, cb, kdb.LayoutDiff.SmartCellMapping)


def evaluate(name: str, template_path: str, key: str, work: str, layout: bool = True,
             library: Path | None = None) -> dict:
    """Everything for one combination: netlist, layout, extraction, both corners. Returns a table row.
    `library`: the build folder of this template's library (build/<t>); when the combination's layout
    is the library cell's own (same geometry as <library>/gds/<name>.gds) and the same CDL, the
    extracted netlist the extract stage made of it (<library>/pex/<name>.spice) is simulated instead
    of extracting the same layout again; the row says which (extracted: library)."""
    from . import template
    t0 = time.time()
    t = template.load(template_path)
    combo = parse_key(key)
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    c, files = build_views(name, t, combo, work, layout)
    nl = files["spice"]
    reused = False
    if layout and library is not None:
        from . import cells, netlist as _netlist
        lib_gds, lib_pex = Path(library) / "gds" / f"{name}.gds", Path(library) / "pex" / f"{name}.spice"
        reused = (lib_gds.is_file() and lib_pex.is_file()
                  and files["cdl"].read_text() == _netlist.to_cdl(cells.circuit(name, t))
                  and same_layout(files["gds"], lib_gds, name))
        if reused:
            nl = work / "pex" / f"{name}.spice"
            nl.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(lib_pex, nl)
    if layout and not reused:
        from . import extract
        nl = extract.extract(name, files["gds"], files["cdl"], work / "pex" / f"{name}.spice",
                             port_order=c.port_names, frame=None if t.tap_diffusion else t)
    t_build = time.time() - t0
    row = {"cell": name, "sizing": key, **size_columns(combo, t)}
    row["area_um2"] = files["area"]
    load = LOAD_FF.get(drive_of(name)) or LOAD_FF[1] * drive_of(name)
    for corner in CORNERS:
        r = simulate(name, nl, corner, load, work / corner, c)
        for k in ("tplh", "tphl", "tr", "tf"):
            row[f"{corner}_{k}_ps"] = round(r[k], 2)
        row[f"{corner}_imb"] = round(r["imb"], 4)
        row[f"{corner}_cin_ff"] = round(r["cin"], 3)
        row[f"{corner}_energy_fj"] = round(r["energy"], 3)
        row[f"{corner}_leak_nw"] = round(r["leak"], 4)
        row[f"{corner}_ipu_ua"] = round(r["ipu"], 1)
        row[f"{corner}_ipd_ua"] = round(r["ipd"], 1)
    row["extracted"] = "yes" if layout else "no"
    if reused:
        row["pex"] = "library"           # only in sizing-check's rows, never in a committed table
    row["layout"] = "ok"
    row["seconds"] = round(time.time() - t0, 1)
    row["seconds_build"] = round(t_build, 1)
    return row


# ---------------------------------------------------------------- choice and check
def worst(row) -> float:
    return max(float(row[f"{c}_imb"]) for c in CORNERS)


def drive_ok(row, ref) -> bool:
    """The drive promise against the family's chosen _1 row `ref` (None: this is the _1 itself)."""
    if (row.get("layout") or "ok") != "ok":
        return False
    if ref is None:
        return True
    d = drive_of(row["cell"])
    return all(float(row[f"tt_{k}_ua"]) >= DRIVE_MARGIN * d * float(ref[f"tt_{k}_ua"]) for k in ("ipu", "ipd"))


def _rank(row):
    """Among rows alike in specification: the most balanced (worst corner), then the smaller area, then
    the smaller tt energy per cycle (tables from before the energy column: tt leakage)."""
    third = row.get("tt_energy_fj") or row.get("tt_leak_nw")
    return (worst(row), float(row["area_um2"]), float(third))


# ---------------------------------------------------------------- the specification
# A row is in specification when it keeps the drive promise (drive_ok) AND, at every sizing corner,
# its clock-pin capacitance is at most its kit peer's and its slower edge (max of tplh, tphl) is no
# slower than the kit peer's slower edge, both measured on this very bench (mestick/kitpeer.py:
# sizing/<t>/KIT.csv; the peer is the nearest kit cell, clockquality.PEERS). A clock cell that loads
# the clock net more than the kit's loses however balanced it is; the delay bound keeps the budget
# from being met by a cell too small to drive its load. The chosen row is the most balanced
# in-specification row (then area, then energy: _rank). A cell with no row in specification keeps the
# row NEAREST to it: among drive-keeping rows, those within the balance target first (below), then the
# smallest worst excess over the budgets (max over corners and figures of ours / kit - 1), then _rank;
# it is listed in reports/unmet.md.
SPEC_FIGURES = ("cin_ff", "delay_ps")
# The balance targets (worst-corner imbalance): the clock inverters, buffers, muxes, NAND and latches at most
# IMB_CLOCK whatever the kit's; the clock gates at most IMB_LIMIT, or at most the kit peer's. reports/unmet.md
# lists a chosen row over its target. A NEAREST row is taken among the rows within the target first: a clock
# gate out of balance cuts its gated clock's pulse (the glitch bench's 90 % of the clock's active phase,
# mestick/icg_glitch.py), which no closeness to the budgets makes up for.
IMB_LIMIT = 0.05
IMB_CLOCK = 0.03
CLOCK_FAMILIES = ("CKINV", "CKBUF", "CKMUX2", "CKNAND2", "DLATP", "DLATN", "DLATRN")


def balance_target(name: str) -> float:
    return IMB_CLOCK if family(name) in CLOCK_FAMILIES else IMB_LIMIT


def budgets(t) -> dict:
    """{cell: KIT.csv row}: the budgets of the specification on template `t`. A template that offers the
    full band alone (the 7-track today) has none: no finger width there can reach the kit's input
    capacitance, so its rows are in specification by the drive promise alone, and the choice is the most
    balanced drive-keeping row, as before the widths (the 7-track offers the full band alone)."""
    from . import kitpeer
    if not t.width_search:
        return {}
    return kitpeer.read(t)


def _figure(row, corner, fig) -> float:
    if fig == "delay_ps":
        return max(float(row[f"{corner}_tplh_ps"]), float(row[f"{corner}_tphl_ps"]))
    return float(row[f"{corner}_{fig}"])


def excess(row, kit) -> float:
    """The worst ratio over the budgets less 1 (<= 0: every figure within its budget)."""
    return max(_figure(row, c, f) / _figure(kit, c, f) - 1 for c in CORNERS for f in SPEC_FIGURES)


def spec(row, ref, kit) -> tuple[bool, str]:
    """(in specification, why not) of a row; `kit` the cell's KIT.csv row (None: drive promise only)."""
    if (row.get("layout") or "ok") != "ok":
        return False, "no layout"
    if not drive_ok(row, ref):
        return False, "drive promise"
    if kit is None:
        return True, ""
    why = []
    for c in CORNERS:
        for f in SPEC_FIGURES:
            a, b = _figure(row, c, f), _figure(kit, c, f)
            if a > b:
                why.append(f"{c} {f.split('_')[0]} {a:g} > {b:g}")
    return not why, " ".join(why)


def choose(rows: list[dict], ref=None, kit=None) -> dict:
    """Mark each row's drive_ok and in_spec (with its reason) and the chosen row (rule above)."""
    for r in rows:
        r["drive_ok"] = "yes" if drive_ok(r, ref) else "no"
        ok, why = spec(r, ref, kit)
        r["in_spec"], r["spec_reason"] = ("yes" if ok else "no"), why
        r["chosen"] = ""
    best = _pick(rows, kit)
    best["chosen"] = "*"
    return best


def _pick(rows, kit) -> dict:
    """The chosen row: the search's own order (_rank_point) over the table."""
    if not any(r["drive_ok"] == "yes" for r in rows):
        raise SizingError(f"{rows[0]['cell'] if rows else '?'}: no combination keeps the drive promise")
    return min(rows, key=lambda r: _rank_point(r, kit))


def nearest_only(rows) -> bool:
    """The table has no row in specification: its chosen row is the nearest one."""
    return not any(r.get("in_spec") == "yes" for r in rows)


# ---------------------------------------------------------------- the width search (rule R4)
# Rule R4: on a template that searches widths ([sizing] in its file), every finger of a network has one
# width, on the template's width grid, between its width_min and the band. For each finger-count
# combination the widths are found by a search of at most SEARCH_EVALS evaluations (each: layout,
# extraction, both corners), deterministic, in three phases:
#   start  every sized stage at the full band;
#   cin    (at most CIN_STEPS) the stages that carry the clock pin (cin_stages), when the clock-pin
#          capacitance is over the kit peer's at a corner, are scaled together, each at its N:P ratio,
#          towards CIN_AIM of the budget: first in proportion to their share of the pin's gate area
#          (pin_share; where even width_min would not reach the budget, they are not scaled), then by
#          the secant through the two last points;
#   split  the output stage's N:P ratio (at most SPLIT_STEPS), then the driver's (what is left), each by
#          a secant search on x = ln(P:N current-path width ratio) for g = s_tt + s_ss = 0, s = (tplh -
#          tphl) / mean signed: rise and fall delays move the same way at both corners, so where g = 0,
#          |s_tt| = |s_ss| and the worst-corner imbalance max(|s_tt|, |s_ss|) is least. A stage that carries
#          the clock pin keeps its gate width (the cin phase's); any other stage keeps its wider network
#          at the band. Where the grid maps a step onto a point already evaluated, the next point is one
#          grid step of one network from the most balanced point, towards the root (_finer). A phase
#          ends when the worst-corner imbalance is below DONE_IMB, when no such point is left, or when
#          its count is spent.
# The combination's row is its best evaluated point by the choice rule (in specification first, then
# the most balanced; else the nearest to the specification). Every evaluated point is written to the
# cell's trace, sizing/<template>/trace/<CELL>.csv.
SEARCH_EVALS = 8
CIN_STEPS = 2
SPLIT_STEPS = 4
CIN_AIM = 0.99         # the clock-pin stage is scaled to 99 % of the budget: the split moves cin a little
DONE_IMB = 0.005
FIRST_SLOPE = 1.2      # |dg/dx| of the first split step (an inverter alone: about 2; a stage of two: less)
MAX_STEP = 0.7         # at most a factor 2 in the ratio per step


def cin_stages(c, stage_names) -> list[str]:
    """The sized stages with a device gated by the cell's clock pin (ARCS), in stage order."""
    pin = ARCS[family(c.name)][0]
    dev = {d.name: d for d in c.devices}
    return [st.name for st in stages(c)
            if st.name in stage_names and any(dev[x].g == pin for x in st.n + st.p)]


def pin_share(c, stage_names) -> float:
    """The share of the clock pin's gate area (W L of the devices it gates) in the stages `stage_names`."""
    pin = ARCS[family(c.name)][0]
    mine = {x for s_ in stages(c) if s_.name in set(stage_names) for x in s_.n + s_.p}
    on = [d for d in c.devices if d.g == pin]
    return sum(d.w * d.l for d in on if d.name in mine) / sum(d.w * d.l for d in on)


def signed(row, corner) -> float:
    a, b = float(row[f"{corner}_tplh_ps"]), float(row[f"{corner}_tphl_ps"])
    return (a - b) / ((a + b) / 2)


class _Geom(NamedTuple):
    sn: int
    sp: int
    bn: float
    bp: float
    lo: float
    grid: float


def _snap(w, g: _Geom, band) -> float:
    w = min(band, max(g.lo, w))
    return round(round(w / g.grid) * g.grid, 4)


def _ratio(v: Size, g: _Geom) -> float:
    """P:N current-path width ratio: P width per series device over N width per series device."""
    return (v.p * v.wp / g.sp) / (v.n * v.wn / g.sn)


def _at(v: Size, g: _Geom, x: float, total: float | None) -> Size:
    """The stage `v` at ln-ratio x: at the gate width `total` (n wn + p wp), or with its wider network
    at the band (total None)."""
    q = math.exp(x)
    k = q * v.n * g.sp / (g.sn * v.p)           # wp = k * wn
    if total is None:
        wn = g.bn
        if k * wn > g.bp:
            wn = g.bp / k
    else:
        wn = total / (v.n + v.p * k)
    wn = _snap(wn, g, g.bn)                   # a network at a limit keeps the ratio, not the gate width
    return Size(v.n, v.p, wn, _snap(k * wn, g, g.bp))


def _finer(v: Size, g: _Geom, d: int) -> list[Size]:
    """The points one grid step of one network from `v` that move its P:N ratio up (d = 1) or down
    (d = -1): the P width a step wider (narrower), then the N width a step narrower (wider)."""
    out = []
    wp = round(v.wp + d * g.grid, 4)
    if g.lo - 1e-9 <= wp <= g.bp + 1e-9:
        out.append(Size(v.n, v.p, v.wn, wp))
    wn = round(v.wn - d * g.grid, 4)
    if g.lo - 1e-9 <= wn <= g.bn + 1e-9:
        out.append(Size(v.n, v.p, wn, v.wp))
    return out


def _scaled(v: Size, g: _Geom, total: float) -> Size:
    f = total / (v.n * v.wn + v.p * v.wp)
    return Size(v.n, v.p, _snap(v.wn * f, g, g.bn), _snap(v.wp * f, g, g.bp))


def search(name: str, template_path: str, counts: dict, work: str, layout: bool = True, ref=None, kit=None,
           log=None) -> tuple[dict, list[dict]]:
    """Rule R4 for one finger-count combination `counts` ({stage: Size(n, p)}): returns (its table row,
    every evaluated point in order). A template that does not search widths evaluates the full band
    alone. `ref`: the family _1's chosen row (drive promise); `kit`: the cell's KIT.csv row (budgets)."""
    from . import cells, netlist, template
    t = template.load(template_path)
    netlist.use_template(t)
    c = cells.circuit(name, t, sizing={k: Size(v.n, v.p) for k, v in counts.items()})
    geo = {k: _Geom(series_depth(c, st, "n"), series_depth(c, st, "p"), t.n_finger_w, t.p_finger_w,
                    t.width_min, t.width_grid) for st in stages(c) for k in [st.name] if k in counts}
    cur = {k: Size(v.n, v.p, t.n_finger_w, t.p_finger_w) for k, v in counts.items()}
    trace, seen = [], {}
    fkey = combo_key(counts)

    def ev(point, phase):
        key = combo_key(normal(point, t))
        if key in seen:
            return seen[key], False
        row = _point(name, template_path, key, Path(work) / key.replace(";", "_"), layout)
        row.update(fingers=fkey, step=len(trace) + 1, phase=phase)
        mark(row)
        trace.append(row)
        seen[key] = row
        return row, True

    def ok(row):
        return (row.get("layout") or "ok") == "ok"

    def mark(row):
        if ok(row):
            row["drive_ok"] = "yes" if drive_ok(row, ref) else "no"
            sp_ok, why = spec(row, ref, kit)
            row["in_spec"], row["spec_reason"] = ("yes" if sp_ok else "no"), why
        else:
            row["drive_ok"], row["in_spec"], row["spec_reason"] = "no", "no", "no layout"

    row, _ = ev(cur, "start")
    if t.width_search and ok(row):
        order = [k for k in counts]                     # output stage first, then the driver / clock stage
        cs = cin_stages(c, set(counts)) if kit is not None else []
        # cin: scale the clock-pin stages together towards the budget
        if cs:
            pts, share = [], pin_share(c, cs)
            for _ in range(CIN_STEPS):
                over = max(float(row[f"{cn}_cin_ff"]) / float(kit[f"{cn}_cin_ff"]) for cn in CORNERS)
                gw = sum(cur[k].n * cur[k].wn + cur[k].p * cur[k].wp for k in cs)
                pts.append((gw, over))
                if over <= 1 or len(trace) >= SEARCH_EVALS:
                    break
                if len(pts) == 1:
                    # the stages hold `share` of the pin's gate area: the rest does not scale with them
                    f = (CIN_AIM / over - (1 - share)) / share
                    if f * gw < sum(cur[k].n * geo[k].lo + cur[k].p * geo[k].lo for k in cs):
                        break                  # out of these stages' reach: their widths stay for balance
                    new_gw = gw * f
                else:
                    (g0, f0), (g1, f1) = pts[-2], pts[-1]
                    new_gw = g1 + (CIN_AIM - f1) * (g1 - g0) / (f1 - f0) if abs(f1 - f0) > 1e-9 else g1 * CIN_AIM / f1
                f = max(new_gw, 1e-3) / gw
                nxt = {**cur, **{k: _scaled(cur[k], geo[k], f * (cur[k].n * cur[k].wn + cur[k].p * cur[k].wp))
                                 for k in cs}}
                r2, fresh = ev(nxt, "cin")
                if not fresh or not ok(r2):
                    break
                cur, row = nxt, r2
        # split: the output stage, then the driver (the clock inverter's split is its cell file's ratio)
        for k in order:
            if k != order[0] and not _is_driver(c, output_stage(c), next(s_ for s_ in stages(c) if s_.name == k)):
                continue
            if worst(row) < DONE_IMB or len(trace) >= SEARCH_EVALS:
                break
            sign = -1.0 if k == order[0] else 1.0          # more P: the output rises sooner (s falls)
            g_ = geo[k]
            total = (cur[k].n * cur[k].wn + cur[k].p * cur[k].wp) if k in cs else None
            pts = [(math.log(_ratio(cur[k], g_)), signed(row, "tt") + signed(row, "ss"))]
            steps = SPLIT_STEPS if k == order[0] else SEARCH_EVALS
            for _ in range(steps):
                if len(trace) >= SEARCH_EVALS or worst(row) < DONE_IMB:
                    break
                x1, f1 = pts[-1]
                below = [p_ for p_ in pts if p_[1] * sign > 0]      # g has the sign of the slope: x too high
                above = [p_ for p_ in pts if p_[1] * sign < 0]
                if below and above:                              # bracketed: false position between the nearest
                    (xa, fa), (xb, fb) = min(below, key=lambda p_: abs(p_[1])), min(above, key=lambda p_: abs(p_[1]))
                    x = xa - fa * (xb - xa) / (fb - fa)
                elif len(pts) > 1 and (pts[-1][1] - pts[-2][1]) * (pts[-1][0] - pts[-2][0]) * sign > 0:
                    (x0, f0) = pts[-2]
                    x = x1 - f1 * (x1 - x0) / (f1 - f0)
                else:
                    x = x1 - f1 / (sign * FIRST_SLOPE)
                x = min(x1 + MAX_STEP, max(x1 - MAX_STEP, x))
                nxt = {**cur, k: _at(cur[k], g_, x, total)}
                if combo_key(normal(nxt, t)) in seen:
                    # the grid maps the step onto a point already evaluated: one grid step of one
                    # network from the most balanced point, towards the root
                    xb, gb = math.log(_ratio(cur[k], g_)), signed(row, "tt") + signed(row, "ss")
                    d = 1 if x > xb + 1e-12 else -1 if x < xb - 1e-12 else (-1 if gb * sign > 0 else 1)
                    nxt = next(({**cur, k: v} for v in _finer(cur[k], g_, d)
                                if combo_key(normal({**cur, k: v}, t)) not in seen), None)
                    if nxt is None:
                        break
                r2, fresh = ev(nxt, f"split {k}")
                if not fresh or not ok(r2):
                    break
                pts.append((math.log(_ratio(nxt[k], g_)), signed(r2, "tt") + signed(r2, "ss")))
                if worst(r2) < worst(row):             # the search goes on from its most balanced point
                    cur, row = nxt, r2
    best = _best(trace, kit)
    out = {k: v for k, v in best.items() if k not in ("fingers", "step", "phase")}
    out["evaluated"] = len(trace)
    return out, trace


def _rank_point(row, kit):
    """The order of the search's points: in specification first (then the choice rule's _rank), else by
    the excess over the budgets; a point without layout last."""
    if (row.get("layout") or "ok") != "ok":
        return (3, 0, 0.0, ())
    if row.get("in_spec") == "yes":
        return (0, 0, 0.0, _rank(row))
    if row.get("drive_ok") == "yes" and kit is not None:
        return (1, *near_key(row, kit))
    return (2, 0, 0.0, _rank(row))


def near_key(row, kit) -> tuple:
    """The order of drive-keeping rows out of specification: within the balance target first, then the
    smaller worst excess over the budgets, then _rank."""
    return int(worst(row) > balance_target(row["cell"])), excess(row, kit), _rank(row)


def _best(points, kit) -> dict:
    return min(points, key=lambda r: _rank_point(r, kit))


def point_inputs(name, template_path, key) -> str:
    """A digest of what a point's row depends on: its CDL, the template file and the library's sources
    (a cached row is reused only by the same inputs: an edited cell file or generator evaluates again)."""
    import hashlib
    from . import cells, netlist, template
    t = template.load(template_path)
    h = hashlib.sha256(netlist.to_cdl(cells.circuit(name, t, sizing=parse_key(key))).encode())
    h.update(Path(template_path).read_bytes())
    for f in sorted(Path(__file__).parent.rglob("*.py")):
        h.update(f.read_bytes())
    return h.hexdigest()


def _point(name, template_path, key, work: Path, layout, library=None) -> dict:
    """One evaluated point (cached in <work>/row.json with the digest of its inputs in <work>/inputs: an
    interrupted run takes up where it stopped). `library`: as evaluate's."""
    import json
    done, stamp = work / "row.json", work / "inputs"
    digest = point_inputs(name, template_path, key)
    if done.is_file() and stamp.is_file() and stamp.read_text() == digest:
        row = json.loads(done.read_text())
        if row.get("extracted") == ("yes" if layout else "no"):
            return row
    try:
        row = evaluate(name, template_path, key, str(work), layout, library)
    except (LayoutFailed, RailToRail) as e:
        # no layout, or a point whose output does not reach the rails on the bench (a search may
        # propose one): kept with its reason, never chosen
        from . import template
        row = {"cell": name, "sizing": key, **size_columns(parse_key(key), template.load(template_path))}
        row["extracted"] = "yes" if layout else "no"
        what = "none: " if isinstance(e, LayoutFailed) else "no figures: "
        row["layout"] = what + re.sub(r"\s+", " ", str(e))[:160].replace(",", ";")
        work.mkdir(parents=True, exist_ok=True)
    done.write_text(json.dumps(row))
    stamp.write_text(digest)
    return row


TRACE_COLS = ("cell", "fingers", "step", "phase", "sizing", "layout", "area_um2", "tt_tplh_ps", "tt_tphl_ps",
              "ss_tplh_ps", "ss_tphl_ps", "tt_imb", "ss_imb", "tt_cin_ff", "ss_cin_ff", "tt_energy_fj", "tt_ipu_ua",
              "tt_ipd_ua", "drive_ok", "in_spec", "seconds")


def trace_path(name: str) -> Path:
    return tables_dir() / "trace" / f"{name}.csv"


def write_trace(name: str, points: list[dict]) -> None:
    from . import write_atomic
    buf = io.StringIO()
    buf.write(f"# mestick width search trace of {name}: every point evaluated, per finger combination in the "
              f"order evaluated (rule R4, at most {SEARCH_EVALS} per combination; see mestick/sizing.py)\n")
    w = csv.DictWriter(buf, fieldnames=TRACE_COLS, extrasaction="ignore", lineterminator="\n")
    w.writeheader()
    for r in sorted(points, key=lambda r: (r["fingers"], int(r["step"]))):
        w.writerow(r)
    write_atomic(trace_path(name), buf.getvalue())


def read_trace(name: str) -> list[dict]:
    return read_table(trace_path(name))


def check_trace(rows: list[dict], trace: list[dict], ref=None, kit=None) -> None:
    """Refuse a table whose rows are not its trace's: one row per finger combination of the trace, each
    its combination's best traced point by the search's own order (flags recomputed from the traced
    figures), and no combination over its count."""
    cell = rows[0]["cell"] if rows else "?"
    by = {}
    for p_ in trace:
        p_ = dict(p_)
        if (p_.get("layout") or "ok") == "ok":
            p_["drive_ok"] = "yes" if drive_ok(p_, ref) else "no"
            p_["in_spec"] = "yes" if spec(p_, ref, kit)[0] else "no"
        by.setdefault(p_["fingers"], []).append(p_)
    for r in rows:
        fk = fingers_key(r["sizing"])
        pts = by.get(fk)
        if not pts:
            raise TableError(f"{cell}: row {r['sizing']} has no points in its search trace")
        if len(pts) > SEARCH_EVALS:
            raise TableError(f"{cell}: {fk}: {len(pts)} traced points, more than the search's {SEARCH_EVALS}")
        best = _best(pts, kit)
        if best["sizing"] != r["sizing"]:
            raise TableError(f"{cell}: row {r['sizing']} is not its combination's best traced point {best['sizing']}")
    if set(by) != {fingers_key(r["sizing"]) for r in rows}:
        raise TableError(f"{cell}: the trace's finger combinations are not the table's")


class TableError(SizingError):
    pass


def check_table(rows: list[dict], ref=None, kit=None) -> dict:
    """Refuse a table whose drive_ok or in_spec flags do not match its rows' own figures, or whose
    chosen row is not the most balanced in-specification row (the nearest row when none is), or is
    beaten at both corners by another in-specification row. Returns the chosen row."""
    if not rows:
        raise TableError("empty sizing table")
    cell = rows[0]["cell"]
    marked = [r for r in rows if r.get("chosen") == "*"]
    if len(marked) != 1:
        raise TableError(f"{cell}: {len(marked)} chosen rows, expected exactly one")
    ch = marked[0]
    for r in rows:
        if r.get("drive_ok") != ("yes" if drive_ok(r, ref) else "no"):
            raise TableError(f"{cell}: row {r['sizing']}: drive_ok does not match its currents")
        ok, why = spec(r, ref, kit)
        if r.get("in_spec") != ("yes" if ok else "no"):
            raise TableError(f"{cell}: row {r['sizing']}: in_spec {r.get('in_spec')!r} does not match its figures "
                             f"against the budgets ({why or 'all within'})")
    if ch["drive_ok"] != "yes":
        raise TableError(f"{cell}: chosen row {ch['sizing']} does not keep the drive promise")
    want = _pick(rows, kit)
    if want is not ch:
        if want["in_spec"] == "yes":
            raise TableError(f"{cell}: chosen row {ch['sizing']} (worst-corner imbalance {worst(ch):.4f}, in_spec "
                             f"{ch['in_spec']}) is not the most balanced in-specification row: {want['sizing']} "
                             f"has {worst(want):.4f}")
        raise TableError(f"{cell}: no row is in specification and the chosen row {ch['sizing']} is not the nearest "
                         f"to it: {want['sizing']} (worst-corner imbalance {worst(want):.4f}) exceeds its budgets by "
                         f"{excess(want, kit):.1%}")
    for r in rows:
        if r is ch or r.get("in_spec") != "yes":
            continue
        if all(float(r[f"{c}_imb"]) < float(ch[f"{c}_imb"]) for c in CORNERS):
            raise TableError(f"{cell}: {r['sizing']} is in specification and more balanced than the chosen row "
                             f"at every corner")
    return ch


def neighbour(rows: list[dict], chosen: dict, t=None) -> dict | None:
    """The best in-specification (else drive-keeping) row one finger from the chosen one (one finger more
    or fewer in one network of one stage), at its own searched widths."""
    a = parse_key(chosen["sizing"])

    def dist(r):
        b = parse_key(r["sizing"])
        return sum(abs(a[k].n - b.get(k, a[k]).n) + abs(a[k].p - b.get(k, a[k]).p) for k in a)
    near = [r for r in rows if r is not chosen and dist(r) == 1 and r["drive_ok"] == "yes"]
    spec = [r for r in near if r.get("in_spec") == "yes"]
    return min(spec or near, key=_rank) if near else None


# ---------------------------------------------------------------- tables
def header_comment(kit=None) -> list[str]:
    corners = ", ".join("{}={} {}V {}C".format(k, v["lib"], v["vdd"], v["temp"]) for k, v in CORNERS.items())
    L = [f"# mestick sizing table: input ramp 20-80 {SLEW_2080} ps, load {LOAD_FF} fF by drive, corners {corners}",
         "# imb = |tplh - tphl| / mean; energy per clock cycle from VDD and the inputs; in_spec = drive_ok and, "
         "at every corner, clock-pin cin <= the kit peer's and max(tplh, tphl) <= the kit peer's (same bench); "
         "chosen (*) = min worst-corner imb among in_spec rows (then area, then tt energy), or, with no row "
         "in_spec, the drive_ok row nearest to it (within the balance target first, then the smallest worst ratio "
         "over the budgets); layout != ok: the "
         "generator found no layout (none), or the output does not reach the rails on the bench (no figures): "
         "never chosen; see mestick/sizing.py"]
    if kit is None:
        L.append("# no budgets on this template (it offers the full finger band alone: sizing.budgets); "
                 "in_spec = drive_ok")
    else:
        L.append(f"# one row per finger combination at the widths its search found (rule R4: at most {SEARCH_EVALS} "
                 f"evaluations, `evaluated` of them here; every point in trace/<CELL>.csv)")
        L.append(f"# budgets from sizing/KIT.csv, kit peer {kit['kit']}: " + "; ".join(
            f"{c} cin <= {kit[f'{c}_cin_ff']} fF, max(tplh, tphl) <= {_figure(kit, c, 'delay_ps'):g} ps"
            for c in CORNERS))
    return L


def write_table(path: Path, rows: list[dict], kit=None) -> None:
    from . import write_atomic
    cols = list(rows[0])
    for r in rows:
        cols += [k for k in r if k not in cols]
    buf = io.StringIO()
    buf.write("\n".join(header_comment(kit)) + "\n")
    w = csv.DictWriter(buf, fieldnames=cols, lineterminator="\n")
    w.writeheader()
    for r in rows:
        w.writerow(r)
    write_atomic(path, buf.getvalue())


def read_table(path: Path) -> list[dict]:
    if not Path(path).is_file():
        raise SizingError(f"no sizing table {path}: run `make sizing`")
    lines = [ln for ln in Path(path).read_text().splitlines() if not ln.startswith("#")]
    return list(csv.DictReader(lines))


def tables_dir() -> Path:
    """sizing/<template name>/: the tables of the row template in use (netlist.use_template)."""
    from . import netlist
    if netlist._TEMPLATE is None:
        raise SizingError("no row template loaded (call netlist.use_template first)")
    return TABLES / netlist._TEMPLATE.name


def table_path(name: str) -> Path:
    return tables_dir() / f"{name}.csv"


def chosen(name: str) -> dict | None:
    """The chosen sizing {stage: (n, p)} from the committed table, or None when the cell has none."""
    p = table_path(name)
    if not p.is_file():
        return None
    rows = [r for r in read_table(p) if r.get("chosen") == "*"]
    if len(rows) != 1:
        raise SizingError(f"{p}: {len(rows)} chosen rows, expected exactly one")
    return parse_key(rows[0]["sizing"])


def family_ref(name: str, tables: dict) -> dict | None:
    """The chosen row of the family's _1 (None for a _1 cell, or when the family has no _1)."""
    if drive_of(name) == 1:
        return None
    one = f"{family(name)}_1"
    rows = tables.get(one)
    if rows is None and table_path(one).is_file():
        rows = read_table(table_path(one))
    if rows is None:
        return None
    return next(r for r in rows if r.get("chosen") == "*")


# ---------------------------------------------------------------- runs
def logic_cells(t=None, log=None) -> list[str]:
    """The cells with a clock arc (ARCS); with a template `t`, less the cells it does not offer
    (each named with the template's reason through `log`)."""
    from . import cells
    if t is not None and log is not None:
        for n, why in t.not_offered:
            if family(n) in ARCS:
                log(f"sizing: {n} skipped: {t.name} does not offer it ({why})", flush=True)
    return [n for n in cells.names(t) if family(n) in ARCS]


def _job(args):
    name, tp, key, work, layout, *library = args
    try:
        return name, key, _point(name, tp, key, Path(work), layout, library[0] if library else None), None
    except MestickError as e:
        return name, key, None, str(e)


def run_rows(jobs_list, jobs: int, log=print, on_row=None) -> tuple[dict, list[str]]:
    """Evaluate (name, key) pairs in parallel processes; returns ({name: [rows]}, errors).
    `on_row(name, rows_so_far)` is called after each finished combination."""
    out, errors = {}, []
    t0 = time.time()
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = [ex.submit(_job, a) for a in jobs_list]
        for i, f in enumerate(as_completed(futs), 1):
            name, key, row, err = f.result()
            if err:
                errors.append(f"{name} {key}: {err}")
                log(f"[{i}/{len(futs)}] {name} {key}: FAILED {err}", flush=True)
                continue
            out.setdefault(name, []).append(row)
            if (row.get("layout") or "ok") != "ok":
                log(f"[{i}/{len(futs)}] {name} {key}: NO LAYOUT ({row['layout']})", flush=True)
                if on_row:
                    on_row(name, out)
                continue
            log(f"[{i}/{len(futs)}] {name} {key}: imb tt {row['tt_imb']:.3f} ss {row['ss_imb']:.3f} "
                f"({row['seconds']:.1f} s; {time.time() - t0:.0f} s total)", flush=True)
            if on_row:
                on_row(name, out)
    return out, errors


def _search_job(args):
    name, tp, fkey, work, layout, ref, kit = args
    try:
        row, trace = search(name, tp, parse_key(fkey), work, layout, ref, kit)
    except MestickError as e:
        return name, fkey, None, None, str(e)
    return name, fkey, row, trace, None


def enumerate_cells(names: list[str], template_path: str, jobs: int, layout: bool = True,
                    work: Path | None = None, log=print) -> dict:
    """The whole enumeration of `names`, each finger combination's widths by the search (R4); writes
    sizing/<template>/<CELL>.csv and its trace as soon as a cell is complete. A _D cell's searches start
    when its family's _1 table is written (its chosen row is the drive reference); evaluated points of an
    interrupted run are reused. Returns {name: rows}."""
    from concurrent.futures import FIRST_COMPLETED, wait
    from . import cells, netlist, template
    t = template.load(template_path)
    netlist.use_template(t)
    kit = budgets(t)                         # the budgets: `python -m mestick.kitpeer` (make sizing runs it first)
    work = Path(work or BUILD / t.name / "sizing")
    order = sorted(names, key=lambda n: (drive_of(n), n))      # the _1 of every family first
    combos = {n: [combo_key(cb) for cb in combinations(n, cells.circuit(n, t, sizing={}))] for n in order}
    total = sum(len(v) for v in combos.values())
    log(f"sizing: {total} finger combinations of {len(names)} cells on {jobs} jobs, at most {SEARCH_EVALS} "
        f"evaluations each", flush=True)
    t0 = time.time()
    written, failed, got, traces = {}, [], {}, {}
    submitted, done_n, points = set(), 0, 0

    def waits_for(n):
        one = f"{family(n)}_1"
        return one if drive_of(n) != 1 and one in combos else None

    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = set()

        def submit_ready():
            for n in order:
                if n in submitted:
                    continue
                one = waits_for(n)
                if one is not None and one not in written:
                    continue
                submitted.add(n)
                if one is not None and written[one] is None:
                    written[n] = None
                    failed.append(f"{n}: no table for {one}, the drive reference")
                    continue
                ref = family_ref(n, {k: v for k, v in written.items() if v})
                for fk in combos[n]:
                    futs.add(ex.submit(_search_job, (n, str(template_path), fk, str(work / n / fk.replace(";", "_")),
                                                     layout, ref, kit.get(n))))

        submit_ready()
        while futs:
            fin, futs = wait(futs, return_when=FIRST_COMPLETED)
            for f in fin:
                n, fk, row, trace, err = f.result()
                done_n += 1
                if err:
                    failed.append(f"{n} {fk}: {err}")
                    log(f"[{done_n}/{total}] {n} {fk}: FAILED {err}", flush=True)
                    got.setdefault(n, []).append(None)
                else:
                    points += len(trace)
                    got.setdefault(n, []).append(row)
                    traces.setdefault(n, []).extend(trace)
                    what = (f"NO LAYOUT ({row['layout']})" if (row.get("layout") or "ok") != "ok" else
                            f"{row['sizing']} imb tt {float(row['tt_imb']):.3f} ss {float(row['ss_imb']):.3f} "
                            f"in_spec {row.get('in_spec')}")
                    log(f"[{done_n}/{total}] {n} {fk}: {len(trace)} points, {what} "
                        f"({points} points, {time.time() - t0:.0f} s total)", flush=True)
                if len(got[n]) == len(combos[n]):
                    written[n] = _finish(n, got[n], traces.get(n, []), kit, written, failed, log)
            submit_ready()
    if failed:
        raise SizingError(f"{len(failed)} combinations or cells failed; first: {failed[0]}")
    dt = time.time() - t0
    log(f"sizing: {total} combinations, {points} points in {dt / 60:.1f} min "
        f"({dt * jobs / max(1, points):.1f} s per point per job)", flush=True)
    return {k: v for k, v in written.items() if v is not None}


def _finish(n, rows, trace, kit, written, failed, log):
    """Choose and write one cell's table and trace; None when it has none."""
    if any(r is None for r in rows):
        return None
    rows = sorted(rows, key=lambda r: r["sizing"])
    try:
        ch = choose(rows, family_ref(n, {k: v for k, v in written.items() if v}), kit.get(n))
    except SizingError as e:
        failed.append(str(e))
        log(f"sizing: {n}: NO TABLE: {e}", flush=True)
        return None
    write_table(table_path(n), rows, kit.get(n))
    write_trace(n, trace)
    log(f"sizing: {n}: {len(rows)} combinations ({len(trace)} points), chosen {ch['sizing']} "
        f"({'no budgets' if not kit else 'in specification' if ch['in_spec'] == 'yes' else 'NEAREST, none in specification'}; "
        f"imb tt {float(ch['tt_imb']):.3f}, ss {float(ch['ss_imb']):.3f}; cin tt {ch['tt_cin_ff']} fF) -> {table_path(n)}",
        flush=True)
    return rows


def check(names: list[str], template_path: str, jobs: int, rerun: bool = True, log=print) -> None:
    """CI: every table is today's enumeration and consistent with the budgets of sizing/KIT.csv
    (check_table); rerun the chosen row and one neighbour per cell and refuse if the chosen row's
    specification flag no longer holds or the neighbour now beats it (in specification and more
    balanced; or, with none in specification, nearer to it); and the library cell must be the chosen
    row (same CDL), whose extracted netlist `make postlayout` checks at both corners."""
    from . import kitpeer, netlist, template
    t = template.load(template_path)
    netlist.use_template(t)
    tables = {n: read_table(table_path(n)) for n in names}
    from . import cells
    for n in names:
        want = {combo_key(c) for c in combinations(n, cells.circuit(n, t, sizing={}))}
        have = [fingers_key(r["sizing"]) for r in tables[n]]
        if len(set(have)) != len(have):
            raise TableError(f"{n}: two rows of one finger combination: rerun `make sizing`")
        have = set(have)
        if want != have:
            raise TableError(f"{n}: the table is not the enumeration the rules give now "
                             f"({len(have - want)} extra, {len(want - have)} missing rows): rerun `make sizing`")
    kit = budgets(t)
    picks = {}
    for n in sorted(names, key=lambda n: (family(n), drive_of(n))):
        ch = check_table(tables[n], family_ref(n, tables), kit.get(n))
        if t.width_search:
            check_trace(tables[n], read_trace(n), family_ref(n, tables), kit.get(n))
        picks[n] = [ch] + [r for r in [neighbour(tables[n], ch)] if r]
        log(f"{n}: table ok, chosen {ch['sizing']} ({'in specification' if ch['in_spec'] == 'yes' else 'nearest'}) "
            f"worst-corner imbalance {worst(ch):.4f}", flush=True)
    if not rerun:
        return
    layout = all(r.get("extracted") == "yes" for rows in picks.values() for r in rows)
    work = BUILD / t.name / "sizing_check"
    shutil.rmtree(work, ignore_errors=True)          # a real rerun: no finished rows are reused
    # the chosen row is the library cell: when its layout is the layout stage's, the extract stage's
    # netlist of it is simulated (evaluate(library=...)); the neighbour is laid out and extracted afresh
    todo = [(n, str(template_path), r["sizing"], str(work / n / r["sizing"].replace(";", "_")), layout,
             str(BUILD / t.name) if i == 0 else None)
            for n, rows in picks.items() for i, r in enumerate(rows)]
    got, errors = run_rows(todo, jobs, log)
    if errors:
        raise SizingError(f"{len(errors)} reruns failed; first: {errors[0]}")
    bad = []
    for n, rows in picks.items():
        fresh = {r["sizing"]: r for r in got.get(n, [])}
        lost = [k for k, r in fresh.items() if (r.get("layout") or "ok") != "ok"]
        if lost:
            bad += [f"{n}: the layout generator no longer lays out {k} ({fresh[k]['layout']})" for k in lost]
            continue
        ch = fresh[rows[0]["sizing"]]
        ref = family_ref(n, tables)
        ch_ok = spec(ch, ref, kit.get(n))[0]
        if ch_ok != (rows[0]["in_spec"] == "yes"):
            bad.append(f"{n}: the chosen {ch['sizing']} is {'now' if ch_ok else 'no longer'} in specification "
                       f"when rerun ({spec(ch, ref, kit.get(n))[1] or 'all within'}): rerun `make sizing`")
        for nb in rows[1:]:
            r = fresh[nb["sizing"]]
            nb_ok = spec(r, ref, kit.get(n))[0]
            if ((nb_ok and not ch_ok) or (nb_ok and ch_ok and worst(r) < worst(ch))
                    or (not nb_ok and not ch_ok and kit.get(n) and near_key(r, kit[n]) < near_key(ch, kit[n]))):
                bad.append(f"{n}: neighbour {nb['sizing']} ({worst(r):.4f}, in_spec {nb_ok}) now beats the chosen "
                           f"{ch['sizing']} ({worst(ch):.4f}, in_spec {ch_ok}): rerun `make sizing`")
        log(f"{n}: rerun chosen {ch['sizing']} imb tt {ch['tt_imb']:.4f} ss {ch['ss_imb']:.4f}"
            + (" (the library cell's layout: its extracted netlist simulated)" if ch.get("pex") == "library" else ""),
            flush=True)
    # the library is built from the chosen rows: the chosen row's netlist, as this rerun laid it out,
    # must be the library cell's own (cells.build without a sizing takes the chosen row). The
    # post-layout functional check of those very netlists, at both CI corners, is `make postlayout`
    # (a stage before this one), so it is not simulated a second time here.
    from . import netlist as _netlist
    for n, rows in picks.items():
        cdl = work / n / rows[0]["sizing"].replace(";", "_") / f"{n}.cdl"
        if not cdl.is_file() or cdl.read_text() != _netlist.to_cdl(cells.circuit(n, t)):
            bad.append(f"{n}: the library cell is not built from its chosen row {rows[0]['sizing']} "
                       f"(its CDL differs from the rerun's {cdl})")
    if bad:
        raise SizingError("; ".join(bad))


def summary(names: list[str], not_offered=()) -> str:
    """The closing table: per cell, combinations tried, the chosen one and whether it is in
    specification, beside its kit peer on the same bench (sizing/KIT.csv)."""
    from . import kitpeer, netlist
    kit = kitpeer.read()
    applied = bool(budgets(netlist.row_template()))
    L = ["# Sizing summary", "",
         f"Post-extraction (kpex 2.5D CC), input ramp 20-80 {SLEW_2080} ps, load {LOAD_FF} fF by drive, corners " +
         ", ".join("{} ({} {} V {} C)".format(k, v["lib"], v["vdd"], v["temp"]) for k, v in CORNERS.items()) +
         ". imb = |tplh - tphl| / mean; delay = max(tplh, tphl); cin = clock-pin capacitance; energy per clock "
         "cycle from VDD and the inputs. The kit peer is the nearest sg13g2_stdcell cell, extracted by the same "
         "kpex run from the kit's GDS and simulated on the same bench (mestick/kitpeer.py, sizing/KIT.csv). "
         "spec: in = the most balanced row within the budgets (cin and delay at most the kit peer's at both "
         "corners, and the drive promise); nearest = no row is within them, the row nearest to them "
         "(reports/unmet.md lists it); no budgets = this template offers the full finger band alone, so the "
         "budgets are not applied (sizing.budgets): the most balanced drive-keeping row. Where the template "
         "searches widths, each finger combination is one row at the widths its search found (rule R4, at most "
         f"{SEARCH_EVALS} points each, all in trace/<CELL>.csv); points: the evaluations in the cell's trace.", "",
         "| cell | finger combinations | chosen | spec | imb tt / ss | kit imb tt / ss | delay tt ps ours / kit "
         "| cin tt fF ours / kit | energy tt fJ ours / kit | area um2 ours / kit | kit cell |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    secs = []
    for n in names:
        p = table_path(n)
        if not p.is_file():
            L.append(f"| {n} | no table yet | | | | | | | | | |")
            continue
        rows = read_table(p)
        pts = read_trace(n) if trace_path(n).is_file() else rows
        secs += [float(r["seconds"]) for r in pts if r.get("seconds")]
        nolay = sum((r.get("layout") or "ok") != "ok" for r in rows)
        ch = next(r for r in rows if r.get("chosen") == "*")
        k = kit[n]
        tried = f"{len(rows)}" + (f" ({len(pts)} points)" if pts is not rows else "") + \
            (f" ({nolay} without layout)" if nolay else "")
        spec_col = ('in' if ch.get('in_spec') == 'yes' else 'nearest') if applied else 'no budgets'
        L.append(f"| {n} | {tried} | {ch['sizing']} | {spec_col} "
                 f"| {float(ch['tt_imb']):.3f} / {float(ch['ss_imb']):.3f} "
                 f"| {float(k['tt_imb']):.3f} / {float(k['ss_imb']):.3f} "
                 f"| {_figure(ch, 'tt', 'delay_ps'):.1f} / {_figure(k, 'tt', 'delay_ps'):.1f} "
                 f"| {float(ch['tt_cin_ff']):.2f} / {float(k['tt_cin_ff']):.2f} "
                 f"| {float(ch['tt_energy_fj']):.1f} / {float(k['tt_energy_fj']):.1f} "
                 f"| {float(ch['area_um2']):.2f} / {float(k['area_um2']):.2f} | {k['kit']} |")
    for n, why in not_offered:
        if family(n) in ARCS:
            L.append(f"| {n} | not offered on this template: {why} | | | | | | | | | |")
    if secs:
        L += ["", f"{len(secs)} points evaluated; {sum(secs) / len(secs):.1f} s per point on one job "
                  f"(layout + extraction + two corners), {sum(secs) / 60:.1f} CPU-minutes in all."]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m mestick.sizing", description="discrete finger sizing")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--template", default=str(ROOT / "templates" / "sg13g2_8t.toml"))
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS") or os.cpu_count() or 1))
    ap.add_argument("--prelayout", action="store_true", help="simulate schematic netlists (no layout/extraction)")
    ap.add_argument("--check", action="store_true", help="check the committed tables and rerun chosen + neighbour")
    ap.add_argument("--no-rerun", action="store_true", help="with --check: tables only")
    ap.add_argument("--strict", action="store_true", help="with --check: a logic cell without a table fails")
    ap.add_argument("--summary", action="store_true", help="write sizing/<template>/SUMMARY.md from the tables")
    args = ap.parse_args(argv)
    try:
        from . import netlist
        from .template import load
        t = load(args.template)
        netlist.use_template(t)          # the tables live in sizing/<template name>/
        names = args.cells or logic_cells(t, print)
        off = {n: why for n, why in t.not_offered}
        for n in names:
            if n in off:
                raise SizingError(f"{n}: {t.name} does not offer it ({off[n]})")
        for n in names:
            if family(n) not in ARCS:
                raise SizingError(f"{n}: no clock arc known for sizing (families: {', '.join(ARCS)})")
        if args.summary:
            from . import write_atomic
            text = summary(names, () if args.cells else t.not_offered)
            write_atomic(tables_dir() / "SUMMARY.md", text)
            print(text)
        elif args.check:
            missing = [n for n in names if not table_path(n).is_file()]
            if missing and (args.strict or args.cells):
                raise SizingError(f"no sizing table for {', '.join(missing)}: run `make sizing`")
            if missing:
                print(f"sizing: NO TABLE YET for {len(missing)} of {len(names)} logic cells: {', '.join(missing)}",
                      flush=True)
            names = [n for n in names if n not in missing]
            if not names:
                raise SizingError("no sizing tables to check: run `make sizing`")
            check(names, args.template, args.jobs, rerun=not args.no_rerun)
        else:
            enumerate_cells(names, args.template, args.jobs, layout=not args.prelayout)
    except MestickError as e:
        print(f"mestick: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
