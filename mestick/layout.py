"""Layout from sticks: a Stick plus the row template -> klayout.db geometry.

Everything is computed from the grid contract in mestick/stick.py and the
template; no cell has hand-placed coordinates.  Units inside are database
units of 1 nm (the kit's 0.001 um), so every coordinate is an integer and
every rule value below is a multiple of the 5 nm manufacturing grid.

Vertical cross-section of a cell (8-track template, um):

    3.36+ext NWell top (NWell continues into the flipped row above)
    3.22..3.50 VDD rail (Metal1, 0.28)          pSD top 3.36
    1.66..3.06 PMOS Activ  strap 1.59..3.04      tracks 4-7
    1.26       poly contact row (pad 0.30 x 0.30) track 3
    1.35       NWell / pSD bottom edge
    0.30..1.04 NMOS Activ  strap 0.32..0.93      tracks 1-2
   -0.14..0.14 VSS rail

Cells are tapless; the TAP cell (tap_cell below) carries the ties.  pSD runs
0.08 past the left/right cell edges (pSD.c: 0.18 around P+ Activ that sits
0.105 from the edge) and NWell 0.24 (NW.c), so any neighbour, including a
TAP, sees a continuous implant and well.
"""
from __future__ import annotations

import math
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import BUILD, MestickError
from typing import TYPE_CHECKING

if TYPE_CHECKING:  # the stick classes are read by attribute only
    from .stick import Stick
from .template import Template

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "prBoundary": (189, 4),
}

# kit rule values in nm (libs.tech/klayout/tech/drc/docs)
CNT = 160            # Cnt.a
CNT_SPACE = 180      # Cnt.b
CNT_ACT = 70         # Cnt.c  Activ enclosure of Cont
CNT_POLY = 70        # Cnt.d  GatPoly enclosure of Cont
M1_W = 160           # M1.a
M1_SPACE = 180       # M1.b
M1_END = 50          # M1.c1  Metal1 endcap past Cont
GAT_END = 180        # Gat.c  poly endcap over Activ
POLY_W = 130         # Gat.a (= L)
ACT_STEP = 120       # Activ past a slot centre towards a neighbour's gate: 0.255 - 0.065 - Gat.d 0.07
ACT_END = 150        # Activ past a diffusion-slot centre: Cont/2 + Cnt.c
V1 = 190             # V1.a
V1_M1_SIDE, V1_M1_END = 10, 50     # V1.c / V1.c1
M2_W = 200           # M2.a
V1_M2_SIDE, V1_M2_END = 5, 50      # M2.c / M2.c1
PSD_EDGE_EXT = 80    # pSD past the left/right edge (pSD.c 0.18 - Activ edge gap 0.105, rounded up)
NWELL_EDGE_EXT = 240 # NWell past the left/right edge (NW.c 0.31 - 0.105 = 0.205; kit uses 0.24)
PSD_AREA = 250_000    # pSD.k 0.25 um2, in nm2
PAD_TRIM = 20        # gate pad Metal1 step-back beside a pin stub via: 0.07 - 0.02 = Cont M1.c1 0.05
GATE_PAD = 300       # compact gate pad, poly and Metal1: Cont 0.16 + 2 x 0.07 (Cnt.d; M1.d area 0.09)
STRAP_VIA_END = CNT // 2 + M1_END   # 0.13: a strap end next to another net's via (contract)
STRAP_EXT = M1_W // 2 + 80   # a strap may run 0.16 past its outer track: 0.42 - 0.16 - 0.08 = M1.b to the next track


class LayoutError(MestickError):
    pass


class SideCapError(LayoutError):
    """A strap end contact has no room for its side end-caps; `strap` is its (row, slot)."""
    strap = None


def nm(v: float) -> int:
    n = int(round(v * 1000))
    if n % 5:
        raise LayoutError(f"{v} um is off the 5 nm grid")
    return n


@dataclass
class Frame:
    """Template numbers in nm, plus the slot/track grid."""
    t: Template

    def __post_init__(self):
        t = self.t
        self.H = nm(t.height)
        self.pitch = nm(t.gate_pitch)
        self.site = nm(t.site_width)
        self.rail_half = nm(t.rail_width) // 2
        self.nwell_edge = nm(t.nwell_edge)
        self.nwell_top = self.H + nm(t.nwell_top_extension)
        self.band = {"n": (nm(t.n_active_bottom), nm(t.n_active_top)),
                     "p": (nm(t.p_active_bottom), nm(t.p_active_top))}
        self.band_tracks = {"n": list(t.n_tracks), "p": list(t.p_tracks)}
        self.pc_track = t.poly_contact_track

    def _edge_on(self, k: int, upper: bool) -> int:
        """The Metal1 edge that something on track k may have towards a neighbour track."""
        if k <= 0:
            return self.rail_half if upper else -self.rail_half
        if k >= self.t.tracks:
            return self.H - self.rail_half if not upper else self.H + self.rail_half
        half = GATE_PAD // 2 if k == self.pc_track else M1_W // 2
        return self.ty(k) + (half if upper else -half)

    def strap_tracks(self, row: str, net: str, t0, t1) -> tuple[int, int]:
        band = self.band_tracks[row]
        t0 = min(band) if t0 is None else t0
        t1 = max(band) if t1 is None else t1
        if net == "VSS" and row == "n":
            t0 = 0
        if net == "VDD" and row == "p":
            t1 = self.t.tracks
        return t0, t1

    def strap_span(self, row: str, net: str, t0, t1) -> tuple[int, int]:
        """y extent of a diffusion strap over tracks t0..t1: past the track lines as far as M1.b
        allows towards the next track (a wire there, the rail, or a gate pad on the contact row),
        so the contacts fit with their M1.c1 endcaps; a supply strap runs into its rail."""
        t0, t1 = self.strap_tracks(row, net, t0, t1)
        lo = 0 if t0 <= 0 else max(self.ty(t0) - STRAP_EXT, self._edge_on(t0 - 1, True) + M1_SPACE)
        hi = self.H if t1 >= self.t.tracks else min(self.ty(t1) + STRAP_EXT, self._edge_on(t1 + 1, False) - M1_SPACE)
        return lo, hi

    def x(self, j: int) -> int:
        return (j + 1) * self.pitch // 2

    def ty(self, k: int) -> int:
        return nm(self.t.track_y(k))


def _box(x0, y0, x1, y1) -> db.Box:
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def contact_row(lo: int, hi: int, n_max: int = 99) -> list[int]:
    """Bottom edges of as many contacts as fit in [lo, hi], centred."""
    n = min(n_max, (hi - lo + CNT_SPACE) // (CNT + CNT_SPACE))
    if n < 1:
        return []
    used = n * CNT + (n - 1) * CNT_SPACE
    start = lo + (hi - lo - used) // 2
    start -= start % 5
    return [start + i * (CNT + CNT_SPACE) for i in range(n)]


class CellLayout:
    """Collects shapes by layer and by net while a cell is drawn."""

    def __init__(self, ly: db.Layout, name: str):
        self.ly = ly
        self.cell = ly.create_cell(name)
        self.li = {k: ly.layer(*v) for k, v in LAYERS.items()}
        self.conductors: list[tuple[str, str, db.Box]] = []   # (net, layer, box)

    def add(self, layer: str, box: db.Box, net: str | None = None):
        self.cell.shapes(self.li[layer]).insert(box)
        if net is not None:
            self.conductors.append((net, layer, box))

    def label(self, layer: str, text: str, x: int, y: int):
        self.cell.shapes(self.li[layer]).insert(db.Text(text, db.Trans(x, y)))


# ------------------------------------------------------------------ common parts
def draw_frame(cl: CellLayout, f: Frame, width: int, implant: bool = True):
    """Rails, NWell, pSD band, prBoundary, rail labels and pins: every cell has these."""
    rh = f.rail_half
    for net, y in (("VSS", 0), ("VDD", f.H)):
        b = _box(0, y - rh, width, y + rh)
        cl.add("Metal1", b, net)
        cl.add("Metal1.pin", b)
        cl.label("Metal1.text", net, width // 2, y)
    cl.add("NWell", _box(-NWELL_EDGE_EXT, f.nwell_edge, width + NWELL_EDGE_EXT, f.nwell_top))
    if implant:
        cl.add("pSD", _box(-PSD_EDGE_EXT, f.nwell_edge, width + PSD_EDGE_EXT, f.H))
    cl.add("prBoundary", _box(0, 0, width, f.H))


# ------------------------------------------------------------------ stick cells
def _finger_widths(stick: Stick, f: Frame, circuit) -> dict[tuple[str, int], int]:
    """Activ height of each finger: the netlist device's finger width (default: the full band)."""
    devs = {d.name: d for d in circuit.devices} if circuit is not None else {}
    out = {}
    pl = stick.placement
    for row, gates, names in (("n", pl.n_gates, pl.n_devs), ("p", pl.p_gates, pl.p_devs)):
        lo, hi = f.band[row]
        for i, g in enumerate(gates):
            if g is None:
                continue
            d = devs.get(names[i]) if names[i] else None
            w = nm(d.finger_w) if d is not None else hi - lo
            if w > hi - lo:
                raise LayoutError(f"{stick.cell}: device {names[i]} finger width {w / 1000} um does not fit the "
                                  f"{row.upper()} band ({(hi - lo) / 1000} um)")
            if w < CNT + 2 * CNT_ACT:
                # every finger's diffusion is contacted on a side, and the straps' contacts sit inside
                # the Activ of every finger on their slot (the template's finger widths obey the same)
                raise LayoutError(f"{stick.cell}: device {names[i]} finger width {w / 1000} um is narrower than a "
                                  f"diffusion contact with its Activ enclosure ({(CNT + 2 * CNT_ACT) / 1000} um: "
                                  f"Cnt.a 0.16 + 2 x Cnt.c 0.07)")
            out[row, i] = w
    return out


def strap_extent(stick: Stick, f: Frame, dc) -> tuple[int, int]:
    """y extent of a diffusion strap: Frame.strap_span, and by the contract a strap ends 0.13
    past its end track where another net's Via1 sits on the next track at its slot or the
    slots beside it (0.185 from that via's 0.21 tall landing)."""
    s_lo, s_hi = f.strap_span(dc.row, dc.net, dc.t0, dc.t1)
    t0, t1 = f.strap_tracks(dc.row, dc.net, dc.t0, dc.t1)
    near = {v.t for v in stick.vias if v.net != dc.net and abs(v.j - 2 * dc.k) <= 1}
    if t1 + 1 in near and t1 < f.t.tracks:
        s_hi = min(s_hi, f.ty(t1) + STRAP_VIA_END)
    if t0 - 1 in near and t0 > 0:
        s_lo = max(s_lo, f.ty(t0) - STRAP_VIA_END)
    return s_lo, s_hi


def widen_straps_for_narrow(stick: Stick, f: Frame, fw: dict) -> Stick:
    """Straps run on over free grid points where the drawn metal needs it.

    A finger narrower than its band (a keeper's 0.30) has room for contacts on one track
    only, so the straps of its two slots must share a track.  Where the router gave them
    disjoint spans, one strap runs on towards the other over grid points that are free by
    the contract (no other net on the point, nor within one slot on its track)."""
    import dataclasses
    try:
        occ = stick.metal1()
    except Exception:                      # a stick that shorts is refused later, by the check
        return stick
    dcs = {(dc.row, dc.k): dc for dc in stick.diff_contacts}
    changed = False

    def span(dc):
        s_lo, s_hi = f.strap_span(dc.row, dc.net, dc.t0, dc.t1)
        band = f.band_tracks[dc.row]
        t0 = min(band) if dc.t0 is None else dc.t0
        t1 = max(band) if dc.t1 is None else dc.t1
        return max(t0, min(band)), min(t1, max(band))

    def free(net, j, t):
        return all(occ.get((jj, t), net) == net for jj in (j - 1, j, j + 1))

    for (row, i), w in sorted(fw.items()):
        lo, hi = f.band[row]
        if w == hi - lo or (row, i) not in dcs or (row, i + 1) not in dcs:
            continue
        a, b = dcs[row, i], dcs[row, i + 1]
        (a0, a1), (b0, b1) = span(a), span(b)
        if a0 <= b1 and b0 <= a1:
            continue                                   # they share a track already
        for mover, other in ((b, a), (a, b)):
            m0, m1 = span(mover)
            o0, o1 = span(other)
            target = range(m0 - 1, o1 - 1, -1) if o1 < m0 else range(m1 + 1, o0 + 1)
            pts = list(target)
            if all(free(mover.net, 2 * mover.k, t) for t in pts):
                for t in pts:
                    occ[2 * mover.k, t] = mover.net
                lo_t = min([mover.t0 if mover.t0 is not None else m0] + pts)
                hi_t = max([mover.t1 if mover.t1 is not None else m1] + pts)
                dcs[row, mover.k] = dataclasses.replace(mover, t0=lo_t, t1=hi_t)
                changed = True
                break
    # M1.d 0.09: a strap over one track whose net has no other Metal1 next to it (a pin or a via
    # landing on it) is 0.16 x 0.26 = 0.04; it runs on over the band where the grid is free
    for key, dc in list(dcs.items()):
        if dc.net in ("VDD", "VSS"):
            continue
        t0, t1 = span(dc)
        j = 2 * dc.k
        pts = {(j, t) for t in range(t0, t1 + 1)}
        nbrs = {(jj, tt) for jj, tt in pts for jj, tt in ((jj - 1, tt), (jj + 1, tt))}
        if t1 > t0 or any(occ.get(p) == dc.net for p in nbrs):
            continue
        for t in sorted(f.band_tracks[dc.row], key=lambda tt: abs(tt - t0)):
            if t == t0:
                continue
            path = range(min(t, t0), max(t, t0) + 1)
            if all(free(dc.net, j, tt) for tt in path):
                for tt in path:
                    occ[j, tt] = dc.net
                dcs[key] = dataclasses.replace(dc, t0=min(path), t1=max(path))
                changed = True
                break
    if not changed:
        return stick
    return dataclasses.replace(stick, diff_contacts=[dcs.get((dc.row, dc.k), dc) for dc in stick.diff_contacts])


def _finger_ys(stick: Stick, f: Frame, fw: dict) -> dict[tuple[str, int], tuple[int, int]]:
    """Activ y extent of each finger.  A full-band finger fills its band; a narrower one slides
    (5 nm steps) in its band.  Contacts on a slot sit where both its fingers have Activ and its
    strap's window allows, so the fingers of a diffusion run are placed together, by a dynamic
    programme along the run: first the largest number of contacts that every contacted slot can
    hold (the bottleneck), then, every slot holding at least that many, the most contacts in all,
    then the fingers nearest their rail."""
    windows = {}
    for dc in stick.diff_contacts:
        s_lo, s_hi = strap_extent(stick, f, dc)
        windows[dc.row, dc.k] = (s_lo + M1_END, s_hi - M1_END)
    out = {}
    for row in ("n", "p"):
        lo, hi = f.band[row]
        idx = sorted(i for (r, i) in fw if r == row)
        runs, run = [], []
        for i in idx:                                   # fingers on consecutive gate columns share slots
            if run and i != run[-1] + 1:
                runs.append(run)
                run = []
            run.append(i)
        if run:
            runs.append(run)
        for run in runs:
            out.update(_place_run(row, run, fw, windows, lo, hi))
    return out


def _count(lo: int, hi: int) -> int:
    """Contacts (Cnt.a 0.16 at Cnt.b 0.18) that fit in [lo, hi]: contact_row's number."""
    return max(0, (hi - lo + CNT_SPACE) // (CNT + CNT_SPACE))


def _place_run(row, run, fw, windows, lo, hi) -> dict:
    """y extents of the fingers `run` (consecutive columns of one row), see _finger_ys."""
    cands = [[(lo, hi)] if fw[row, i] == hi - lo else [(y, y + fw[row, i]) for y in range(lo, hi - fw[row, i] + 1, 5)]
             for i in run]
    rail = [[(y0 - lo if row == "n" else hi - y1) for y0, y1 in c] for c in cands]

    def slot(k, a, b):
        """Contacts on slot k between extents a (left finger) and b (right finger; None at a run's end)."""
        if (row, k) not in windows:
            return None
        w0, w1 = windows[row, k]
        ext = [e for e in (a, b) if e is not None]
        return _count(max([w0] + [e[0] + CNT_ACT for e in ext]), min([w1] + [e[1] - CNT_ACT for e in ext]))

    n = len(run)
    first = run[0]

    def ends(j, e):
        left = slot(first, None, e) if j == 0 else None
        right = slot(run[-1] + 1, e, None) if j == n - 1 else None
        return [x for x in (left, right) if x is not None]

    # pass 1: the bottleneck (largest least count over the contacted slots)
    big = 10 ** 6
    best = [min(ends(0, e) or [big]) for e in cands[0]]
    for j in range(1, n):
        k = run[j]
        nxt = []
        for e in cands[j]:
            m = -1
            for bi, b in enumerate(cands[j - 1]):
                c = slot(k, b, e)
                m = max(m, min(best[bi], big if c is None else c))
            nxt.append(min([m] + ends(j, e)))
        best = nxt
    need = max(best)
    need = 0 if need >= big else need
    # pass 2: every contacted slot holds at least `need`; most contacts in all, then nearest the rails
    NEG = (-1, 0)
    val = []
    for ei, e in enumerate(cands[0]):
        cs = ends(0, e)
        val.append((sum(cs), -rail[0][ei]) if all(c >= need for c in cs) else NEG)
    back = []
    for j in range(1, n):
        k = run[j]
        nv, nb = [], []
        for ei, e in enumerate(cands[j]):
            cs = ends(j, e)
            if any(c < need for c in cs):
                nv.append(NEG)
                nb.append(0)
                continue
            top, arg = NEG, 0
            for bi, b in enumerate(cands[j - 1]):
                if val[bi] == NEG:
                    continue
                c = slot(k, b, e)
                if c is not None and c < need:
                    continue
                v = (val[bi][0] + (c or 0) + sum(cs), val[bi][1] - rail[j][ei])
                if v > top:
                    top, arg = v, bi
            nv.append(top)
            nb.append(arg)
        val = nv
        back.append(nb)
    ei = max(range(len(val)), key=lambda q: val[q])
    pick = [ei]
    for nb in reversed(back):
        pick.append(nb[pick[-1]])
    pick.reverse()
    return {(row, i): cands[j][pick[j]] for j, i in enumerate(run)}


def draw_stick(cl: CellLayout, stick: Stick, f: Frame, circuit=None, check: bool = True, omit_cont=(),
               plain_ends=frozenset()) -> None:
    """Draw a stick.  check=False and omit_cont (contact objects drawn without their Cont)
    exist only to build the damaged copies the sign-off tests must catch."""
    pl = stick.placement
    W = stick.width_sites * f.site
    if (pl.ncols + 1) * f.pitch > W:
        raise LayoutError(f"{stick.cell}: {pl.ncols} gate columns do not fit {stick.width_sites} sites")
    draw_frame(cl, f, W)
    cl.frame = f
    fw = _finger_widths(stick, f, circuit)
    stick = widen_straps_for_narrow(stick, f, fw)
    fy = _finger_ys(stick, f, fw)
    x = f.x

    # Activ and gate poly of every finger
    for row, gates in (("n", pl.n_gates), ("p", pl.p_gates)):
        for i, g in enumerate(gates):
            if g is None:
                continue
            y0, y1 = fy[row, i]
            # beside a finger of another width the Activ stops short of that finger's gate
            # (Gat.d 0.07) unless the neighbour's Activ covers it anyway
            ends = []
            for nb, xs, sign in ((i - 1, x(2 * i), -1), (i + 1, x(2 * i + 2), 1)):
                ny = fy.get((row, nb)) if 0 <= nb < len(gates) and gates[nb] is not None else None
                inside = ny is not None and ny[0] <= y0 and y1 <= ny[1]
                ends.append(xs + sign * (ACT_END if ny is None or inside else ACT_STEP))
            cl.add("Activ", _box(ends[0], y0, ends[1], y1))
            # a shared slot between two fingers at different heights: a bar joins their diffusion
            # (0.12 either side of the slot: Gat.d 0.07 to both gates; Act.a 0.15 < 0.24)
            ny = fy.get((row, i + 1)) if i + 1 < len(gates) and gates[i + 1] is not None else None
            if ny is not None and ny != (y0, y1):
                xs = x(2 * i + 2)
                cl.add("Activ", _box(xs - ACT_STEP, min(y0, ny[0]), xs + ACT_STEP, max(y1, ny[1])))
            xc = x(2 * i + 1)
            cl.add("GatPoly", _box(xc - POLY_W // 2, y0 - GAT_END, xc + POLY_W // 2, y1 + GAT_END), g)

    # diffusion contacts and their Metal1 straps
    side_caps = []
    for dc in stick.diff_contacts:
        gates = pl.n_gates if dc.row == "n" else pl.p_gates
        diff = pl.n_diff if dc.row == "n" else pl.p_diff
        if not 0 <= dc.k < len(diff) or diff[dc.k] is None:
            raise LayoutError(f"{stick.cell}: net {dc.net}: diffusion contact on {dc.row}-slot {dc.k}, which has no diffusion")
        if diff[dc.k] != dc.net:
            raise LayoutError(f"{stick.cell}: net {dc.net}: {dc.row}-slot {dc.k} carries {diff[dc.k]}")
        near = [i for i in (dc.k - 1, dc.k) if 0 <= i < len(gates) and gates[i] is not None]
        ys = [fy[dc.row, i] for i in near]
        # contacts where every finger on the slot has Activ (a wider finger steps back, above)
        a_lo, a_hi = max(y[0] for y in ys), min(y[1] for y in ys)
        s_lo, s_hi = strap_extent(stick, f, dc)
        xc = x(2 * dc.k)
        rows = contact_row(max(a_lo + CNT_ACT, s_lo + M1_END), min(a_hi - CNT_ACT, s_hi - M1_END))
        if not rows and (dc.row, dc.k) in plain_ends:
            s_lo, s_hi = f.strap_span(dc.row, dc.net, dc.t0, dc.t1)
            rows = contact_row(max(a_lo + CNT_ACT, s_lo + M1_END), min(a_hi - CNT_ACT, s_hi - M1_END))
        if not rows:
            # the 0.13 end beside a via leaves no contact inside the Activ with its endcap below
            # or above (Cnt.c, M1.c1): the strap ends flush with the end contact, and a 0.26 wide
            # piece gives that contact its 0.05 endcaps left and right instead (drawn, and
            # checked against the other nets, once the wires and vias are in: side_caps)
            rows = contact_row(max(a_lo + CNT_ACT, s_lo), min(a_hi - CNT_ACT, s_hi))
            if rows:
                if rows[0] < s_lo + M1_END:
                    s_lo = rows[0]
                    side_caps.append(((dc.row, dc.k), dc.net, _box(xc - CNT // 2 - M1_END, rows[0], xc + CNT // 2 + M1_END, rows[0] + CNT)))
                if rows[-1] + CNT > s_hi - M1_END:
                    s_hi = rows[-1] + CNT
                    side_caps.append(((dc.row, dc.k), dc.net, _box(xc - CNT // 2 - M1_END, rows[-1], xc + CNT // 2 + M1_END, rows[-1] + CNT)))
        if not rows:
            raise LayoutError(f"{stick.cell}: net {dc.net}: no room for a contact on {dc.row}-slot {dc.k}")
        for yb in rows:
            if dc not in omit_cont:
                cl.add("Cont", _box(xc - CNT // 2, yb, xc + CNT // 2, yb + CNT))
        cl.add("Metal1", _box(xc - M1_W // 2, s_lo, xc + M1_W // 2, s_hi), dc.net)

    # gate contacts: compact pads (poly and Metal1 0.30 x 0.30) on (j, t), poly link down/up to the fingers
    for gc in stick.gate_contacts:
        xg = x(2 * gc.i + 1)
        jc = 2 * gc.i + 1 if gc.j is None else gc.j
        xc, yc = x(jc), f.ty(gc.t)
        pad = CNT // 2 + CNT_POLY
        cl.add("GatPoly", _box(xc - pad, yc - pad, xc + pad, yc + pad), gc.net)
        if gc not in omit_cont:
            cl.add("Cont", _box(xc - CNT // 2, yc - CNT // 2, xc + CNT // 2, yc + CNT // 2))
        # a pin's Metal2-stub Via1 on the track above or below (one slot either side): the pad's
        # Metal1 steps back PAD_TRIM on that side (Cont keeps its 0.05 M1.c1 endcap) so the
        # via's 0.21 landing keeps M1.b 0.18
        lo_y, hi_y = yc - pad, yc + pad
        for v in stick.vias:
            if v.net != gc.net and abs(v.j - jc) <= 1 and stick.m2_reasons.get(v.net, "").startswith("pin access"):
                if v.t == gc.t - 1:
                    lo_y += PAD_TRIM
                elif v.t == gc.t + 1:
                    hi_y -= PAD_TRIM
        cl.add("Metal1", _box(xc - pad, lo_y, xc + pad, hi_y), gc.net)
        if abs(jc - (2 * gc.i + 1)) == 1:
            # pad on the slot next to its own gate: fill the 0.04 notch between pad and gate (Gat.b)
            cl.add("GatPoly", _box(xc, yc - pad, xg, yc + pad), gc.net)

    # wires on the grid
    for w in stick.wires:
        half = {"Metal1": M1_W // 2, "Metal2": M2_W // 2, "GatPoly": POLY_W // 2}.get(w.layer)
        if half is None:
            raise LayoutError(f"{stick.cell}: net {w.net}: wire on unknown layer {w.layer}")
        if w.layer == "Metal2" and w.net not in stick.m2_reasons:
            raise LayoutError(f"{stick.cell}: net {w.net}: Metal2 without a recorded reason")
        ext = half if w.layer != "Metal2" else V1 // 2 + V1_M2_END
        x0, x1 = sorted((x(w.j0), x(w.j1)))
        y0, y1 = sorted((f.ty(w.t0), f.ty(w.t1)))
        if y0 == y1:
            b = _box(x0 - ext, y0 - half, x1 + ext, y0 + half)
        elif x0 == x1:
            b = _box(x0 - half, y0 - ext, x0 + half, y1 + ext)
        else:
            raise LayoutError(f"{stick.cell}: net {w.net}: wire ({w.j0},{w.t0})-({w.j1},{w.t1}) is not straight")
        cl.add(w.layer, b, w.net)

    # poly links: every finger's gate runs on to the poly of its net (pad or wire) that crosses
    # its column between the bands
    gap_lo, gap_hi = f.band["n"][1], f.band["p"][0]
    polys = [(n, b) for n, lay, b in cl.conductors if lay == "GatPoly"]
    for row, gates in (("n", pl.n_gates), ("p", pl.p_gates)):
        for i, g in enumerate(gates):
            if g is None:
                continue
            xg = x(2 * i + 1)
            y0, y1 = fy[row, i]
            ye = y1 if row == "n" else y0
            for n, b in polys:
                if n == g and b.left <= xg <= b.right and b.bottom >= gap_lo and b.top <= gap_hi:
                    yc = b.center().y
                    cl.add("GatPoly", _box(xg - POLY_W // 2, yc, xg + POLY_W // 2, ye), g)

    # two Via1 of one net on neighbouring slots of a track would be 0.065 apart (V1.b 0.22): the
    # second is left out and a Metal2 bridge joins its Metal2 to the first one's
    drawn = set()
    for v in stick.vias:
        twin = next(((j, v.t) for j in (v.j - 1, v.j + 1) if (v.net, j, v.t) in drawn), None)
        if twin is not None:
            y = f.ty(v.t)
            cl.add("Metal2", _box(min(x(v.j), x(twin[0])) - M2_W // 2, y - M2_W // 2,
                                  max(x(v.j), x(twin[0])) + M2_W // 2, y + M2_W // 2), v.net)
            continue
        place_via(cl, v, x(v.j), f.ty(v.t), stick)
        drawn.add((v.net, v.j, v.t))
    for strap, net, b in side_caps:
        near = [o for n, lay, o in cl.conductors if lay == "Metal1" and n != net and _gap(b, o) < M1_SPACE]
        if near:
            e = SideCapError(f"{stick.cell}: net {net}: the end contact of its strap at x {b.center().x / 1000:.3f} "
                             f"has no room for its side endcaps (M1.b to {len(near)} shape(s) of other nets)")
            e.strap = strap
            raise e
        cl.add("Metal1", b, net)

    fill_notches(cl)

    # pins: label on each access point; pin shapes = the net's Metal1 (inside Metal1 by construction)
    for pin, points in stick.pins.items():
        if not points:
            raise LayoutError(f"{stick.cell}: pin {pin} has no access point")
        for j, t in points:
            cl.label("Metal1.text", pin, x(j), f.ty(t))
        region = db.Region([b for n, lay, b in cl.conductors if n == pin and lay == "Metal1"])
        if region.is_empty():
            raise LayoutError(f"{stick.cell}: pin {pin} has no Metal1")
        cl.cell.shapes(cl.li["Metal1.pin"]).insert(region.merged())
        # a piece of the pin's Metal1 joined to the rest only through its Metal2 carries its own label
        for poly in region.merged().each():
            if not any(poly.inside(db.Point(x(j), f.ty(t))) for j, t in points):
                box = next(db.Region(poly).decompose_trapezoids_to_region().each()).bbox()
                cl.label("Metal1.text", pin, box.center().x, box.center().y)
    if check:
        check_connected(stick, cl)


def _gap(a: db.Box, b: db.Box) -> float:
    dx = max(0, max(a.left, b.left) - min(a.right, b.right))
    dy = max(0, max(a.bottom, b.bottom) - min(a.top, b.top))
    if dx and dy:
        return (dx * dx + dy * dy) ** 0.5
    return max(dx, dy) if (dx or dy) else 0


M1_AREA = 90_000     # M1.d 0.09 um2, in nm2
M2_SPACE = 210       # M2.b
V1_SPACE = 220       # V1.b
VIA_SHIFTS = (0, 5, -5, 10, -10, 15, -15, 20, -20, 25, -25, 30, -30, 40, -40, 50, -50)
GROW_STEP = 10


def _shift_order():
    """(dx, dy) shifts of a via off its grid point, nearest first (5 nm steps, at most 0.05)."""
    return sorted(((dx, dy) for dx in VIA_SHIFTS for dy in VIA_SHIFTS), key=lambda s: (abs(s[0]) + abs(s[1]), abs(s[1])))


def place_via(cl: CellLayout, v, xc: int, yc: int, stick) -> None:
    """Via1 with its Metal1 landing (V1.c 0.01 on two sides, V1.c1 0.05 on the other two) and
    Metal2 pad.  Tried in turn: the two orientations of the 0.29 x 0.21 landing, then shifts of
    the via of up to 0.05 off its grid point (nearest first).  A placement must keep M1.b 0.18
    from every other net's Metal1 (and from the room kept for the vias still to come, and half
    of it from the cell's left and right edges) and M2.b 0.21 from other nets' Metal2; its
    landing then grows side by side, 0.01 at a time, until the net's Metal1 there meets M1.d
    0.09 um2.  A via no placement clears is refused here, naming the cell and the net, so no
    layout with a known violation is written."""
    h = V1 // 2
    W = stick.width_sites * cl.frame.site
    others = [b for n, lay, b in cl.conductors if lay == "Metal1" and n != v.net]
    others += [_box(xo - h - V1_M1_END, yo - h - V1_M1_SIDE, xo + h + V1_M1_END, yo + h + V1_M1_SIDE)
               for xo, yo in ((cl.frame.x(o.j), cl.frame.ty(o.t)) for o in stick.vias if o.net != v.net)
               if (xo, yo) != (xc, yc)]
    others_m2 = [b for n, lay, b in cl.conductors if lay == "Metal2" and n != v.net]
    mine = [b for n, lay, b in cl.conductors if lay == "Metal1" and n == v.net]
    half_edge = M1_SPACE // 2

    cuts = [(n, b) for n, lay, b in cl.conductors if lay == "Via1"]
    if any(n == v.net and _gap(_box(xc - h, yc - h, xc + h, yc + h), b) < V1_SPACE for n, b in cuts):
        return          # a Via1 of the net is already there (a stick may name a point twice or its neighbour)

    def clear(land):
        if land.left < half_edge or land.right > W - half_edge:
            return False
        return all(_gap(land, o) >= M1_SPACE for o in others)

    def area(land):
        piece = db.Region(mine + [land]).merged().interacting(db.Region(land))
        return max((p.area() for p in piece.each()), default=0)

    fallback = None
    for dx, dy in _shift_order():
        cx, cy = xc + dx, yc + dy
        pad = _box(cx - M2_W // 2, cy - h - V1_M2_END, cx + M2_W // 2, cy + h + V1_M2_END)
        if any(_gap(pad, o) < M2_SPACE for o in others_m2) or \
                any(_gap(_box(cx - h, cy - h, cx + h, cy + h), b) < V1_SPACE for _, b in cuts):
            continue
        for orient in (True, False):
            ex, ey = (V1_M1_END, V1_M1_SIDE) if orient else (V1_M1_SIDE, V1_M1_END)
            land = _box(cx - h - ex, cy - h - ey, cx + h + ex, cy + h + ey)
            if not land.contains(db.Point(xc, yc)) or not clear(land):
                continue
            grown = True
            while area(land) < M1_AREA and grown:
                grown = False
                for d in ((-GROW_STEP, 0, 0, 0), (0, 0, GROW_STEP, 0), (0, -GROW_STEP, 0, 0), (0, 0, 0, GROW_STEP)):
                    trial = db.Box(land.left + d[0], land.bottom + d[1], land.right + d[2], land.top + d[3])
                    if clear(trial):
                        land, grown = trial, True
                        if area(land) >= M1_AREA:
                            break
            if area(land) >= M1_AREA:
                cl.add("Via1", _box(cx - h, cy - h, cx + h, cy + h), v.net)
                cl.add("Metal1", land, v.net)
                cl.add("Metal2", pad, v.net)
                return
            fallback = fallback or (dx, dy)
    why = "its landing cannot reach M1.d 0.09 um2" if fallback else "no landing keeps M1.b 0.18 / M2.b 0.21 to the other nets"
    raise LayoutError(f"{stick.cell}: net {v.net}: Via1 at slot {v.j} track {v.t}: {why}")


NOTCH = {"Metal1": M1_SPACE, "GatPoly": 180, "Metal2": 210}   # M1.b, Gat.b, M2.b


def fill_notches(cl: CellLayout) -> None:
    """Close the gaps a net leaves inside its own shapes (a pad one slot from its own wire,
    a jog around a strap end): per net and layer, a closing (grow, merge, shrink) by half
    the spacing rule fills every notch and slot narrower than the rule.  Only area between
    shapes of the same net is added, so no other net comes closer."""
    nets = sorted({(n, lay) for n, lay, _ in cl.conductors if lay in NOTCH})
    for net, lay in nets:
        boxes = [b for n, l_, b in cl.conductors if n == net and l_ == lay]
        if len(boxes) < 2:
            continue
        r = db.Region(boxes).merged()
        d = NOTCH[lay] // 2
        closed = r.sized(d, d, 2).merged().sized(-d, -d, 2).merged()
        extra = closed - r
        for poly in extra.each():
            for b in db.Region(poly).decompose_trapezoids_to_region().each() if not poly.is_box() else [poly]:
                cl.add(lay, b.bbox(), net)
        if lay in CORNER_RULES:
            _bridge_corners(cl, net, lay)


CORNER_RULES = {"Metal1": (M1_W, M1_SPACE), "Metal2": (M2_W, M2_SPACE)}   # (wire width, M1.b / M2.b)


def _bridge_corners(cl: CellLayout, net: str, lay: str = "Metal1") -> None:
    """Two shapes of one net on one layer that face each other only across a corner, nearer than
    the spacing rule (a via landing diagonally next to its own net's strap end on Metal1; a
    horizontal Metal2 piece ending diagonally next to its own net's vertical Metal2): the closing
    leaves that gap, so a bridge one wire wide (0.16 Metal1, 0.20 Metal2) joins them where it keeps
    M1.b / M2.b to every other net."""
    width, space = CORNER_RULES[lay]
    parts = [b for n, la, b in cl.conductors if n == net and la == lay]
    region = db.Region(parts).merged()
    others = [b for n, la, b in cl.conductors if la == lay and n != net]
    for i, a in enumerate(parts):
        for b in parts[i + 1:]:
            dx = max(a.left, b.left) - min(a.right, b.right)
            dy = max(a.bottom, b.bottom) - min(a.top, b.top)
            if not (0 < dx and 0 < dy and _gap(a, b) < space):
                continue
            xl, xr = min(a.right, b.right), max(a.left, b.left)
            yb, yt = min(a.top, b.top), max(a.bottom, b.bottom)
            grow = -(-max(0, width - (xr - xl)) // 10) * 5     # half the shortfall, up to the 5 nm grid
            # it overlaps both shapes by a wire width, so the joins are no narrower than the wire
            lower, upper = (a, b) if a.top <= b.bottom else (b, a)
            bridge = _box(xl - grow, max(lower.bottom, yb - width), xr + grow, min(upper.top, yt + width))
            if not (db.Region(bridge) - region).is_empty() and all(_gap(bridge, o) >= space for o in others):
                cl.add(lay, bridge, net)
                region = (region + db.Region(bridge)).merged()


# ------------------------------------------------------------------ connectivity
_JOINS = {("Metal1", "Metal2"): "Via1"}


def check_connected(stick: Stick, cl: CellLayout) -> None:
    """Every net's drawn conductors form one piece; a stick the router left open is refused here.

    Diffusion contacts join a strap to the diffusion; poly pads join Metal1 and poly
    through their contact, so the per-net graph joins Metal1 with GatPoly where a
    contact sits in both.  A net with one piece only is complete.
    """
    conts = [s.bbox() for s in cl.cell.shapes(cl.li["Cont"]).each()]
    by_net: dict[str, list[tuple[str, db.Box]]] = {}
    for net, layer, b in cl.conductors:
        by_net.setdefault(net, []).append((layer, b))
    pl = stick.placement
    for net, items in by_net.items():
        parent = list(range(len(items)))

        def find(a):
            while parent[a] != a:
                parent[a] = parent[parent[a]]
                a = parent[a]
            return a

        for a in range(len(items)):
            la, ba = items[a]
            for b in range(a + 1, len(items)):
                lb, bb = items[b]
                joined = False
                if la == lb or {la, lb} <= {"Metal1", "Metal2", "Via1"} and "Via1" in (la, lb):
                    joined = ba.touches(bb) if la == lb else ba.overlaps(bb) or ba.inside(bb) or bb.inside(ba)
                elif {la, lb} == {"Metal1", "GatPoly"}:
                    joined = any(c.inside(ba) and c.inside(bb) for c in conts)
                if joined:
                    parent[find(a)] = find(b)
        # the rails join through the row (abutment): count a rail and its straps as one piece
        roots = {find(i) for i in range(len(items)) if items[i][0] != "Via1"}
        if len(roots) > 1:
            raise LayoutError(f"{stick.cell}: net {net} is not connected ({len(roots)} separate pieces)")
    # every gate finger must be reached by a contact of its net
    for row, gates in (("n", pl.n_gates), ("p", pl.p_gates)):
        for i, g in enumerate(gates):
            if g is None:
                continue
            polys = [b for n, lay, b in cl.conductors if n == g and lay == "GatPoly"]
            if not any(c.inside(p) for p in polys for c in conts):
                raise LayoutError(f"{stick.cell}: net {g}: gate of column {i} ({row}) has no contact")
    # every diffusion slot that is not an internal series node must be contacted
    for row, diff in (("n", pl.n_diff), ("p", pl.p_diff)):
        for k, net in enumerate(diff):
            if net is None:
                continue
            others = [(r, kk) for r, d in (("n", pl.n_diff), ("p", pl.p_diff)) for kk, nn in enumerate(d)
                      if nn == net and (r, kk) != (row, k)]
            is_pin = net in stick.pins or net in ("VDD", "VSS")
            if (others or is_pin) and not any(dc.row == row and dc.k == k for dc in stick.diff_contacts):
                raise LayoutError(f"{stick.cell}: net {net}: {row}-slot {k} is not contacted")


# ------------------------------------------------------------------ physical-only cells
def tap_cell(cl: CellLayout, f: Frame, sites: int = 3) -> None:
    """TAP: ptap (Activ in pSD) under VSS, ntap (Activ in NWell, no pSD) under VDD.

    The ptap and its pSD stay inside the row, the pSD 0.155 from its edge (pSD.b 0.31 to the
    ptap pSD of a flipped row's TAP), so a flipped row keeps pSD.j 0.30 to its NFET gates.  The P band
    carries pSD like every cell (a neighbour's P+ Activ 0.105 from the edge needs pSD.c
    0.18 around it), with a closed hole over the ntap (pSD.d1 0.03): the pSD around the hole
    is 0.31 wide on every side (pSD.a), so TAPs may end a row and need not line up with
    those of the flipped rows.  Hence 3 sites: 0.31 + 0.03 + ntap 0.76 + 0.03 + 0.31.
    """
    W = sites * f.site
    draw_frame(cl, f, W, implant=False)
    act_h = CNT + 2 * CNT_ACT                 # 0.30: one contact row with Cnt.c
    # the ptap's pSD stays 0.16 in from each edge, so two TAPs side by side leave pSD.b 0.31
    # between their pSD (0.32), and a neighbour's N+ Activ (0.105 in) sees pSD.d 0.18 (0.265)
    psd_inset = 160
    side = 310                                # pSD.a: the band pSD beside the ntap hole
    # the ptap's pSD starts pSD.b/2 = 0.155 above the row edge: the ptap pSD of a flipped row's
    # TAP across VSS, lined up or staggered, is then 0.31 away, never a narrow neck (pSD.a)
    psd_bottom = 155
    # the ntap sits 0.34 below the row edge: the pSD between it and the edge is 0.31 (pSD.a),
    # whatever a flipped row puts above the shared rail
    ties = (("VSS", psd_bottom + 30, True, psd_inset + 30), ("VDD", f.H - side - 30 - act_h, False, side + 30))
    for net, y0, ptap, inset in ties:
        act = _box(inset, y0, W - inset, y0 + act_h)
        cl.add("Activ", act)
        if ptap:
            # pSD.c1 0.03 around the ptap, Cnt.g 0.09 around its contacts
            # pSD.k: at least 0.25 um2
            pw = W - 2 * (inset - 30)
            ph = max(y0 + act_h + 30, -(-PSD_AREA // pw))
            ph = max(ph, psd_bottom + -(-PSD_AREA // pw))
            cl.add("pSD", _box(inset - 30, psd_bottom, W - inset + 30, ph + (-ph) % 5))
        else:
            band = db.Region(_box(0, f.nwell_edge, W, f.H)) - db.Region(act.enlarged(30, 30))
            for poly in band.merged().each():
                for b in db.Region(poly).decompose_trapezoids_to_region().each():
                    cl.add("pSD", b.bbox())
        xs = contact_row(inset + CNT_ACT, W - inset - CNT_ACT)
        yb = y0 + CNT_ACT
        for xb in xs:
            cl.add("Cont", _box(xb, yb, xb + CNT, yb + CNT))
        # the rail widens over the contacts (M1.c1 0.05 all round), inside the cell
        m = _box(xs[0] - M1_END, yb - M1_END, xs[-1] + CNT + M1_END, yb + CNT + M1_END)
        rail_y = 0 if ptap else f.H
        cl.add("Metal1", m + _box(m.left, rail_y, m.right, rail_y), net)


def fill_cell(cl: CellLayout, f: Frame, sites: int) -> None:
    """FILLn: rails, NWell and pSD only, so the row's wells and implants run on."""
    draw_frame(cl, f, sites * f.site)


# ------------------------------------------------------------------ files
def write_gds(ly: db.Layout, path: Path) -> Path:
    """Write atomically: a temporary file in the same folder, then rename."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.stem}.", suffix=".gds")
    os.close(fd)
    try:
        ly.write(tmp)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path


def new_layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


PHYSICAL = {"TAP": ("tap", 3), "FILL1": ("fill", 1), "FILL2": ("fill", 2), "FILL4": ("fill", 4)}


def build_physical(name: str, t: Template, ly: db.Layout | None = None) -> db.Layout:
    ly = ly or new_layout()
    kind, sites = PHYSICAL[name]
    cl = CellLayout(ly, name)
    f = Frame(t)
    if kind == "tap":
        tap_cell(cl, f, sites)
    else:
        fill_cell(cl, f, sites)
    return ly


def build_stick(stick: Stick, t: Template, circuit=None, ly: db.Layout | None = None, **damage) -> db.Layout:
    ly = ly or new_layout()
    plain = set()
    while True:
        cl = CellLayout(ly, stick.cell)
        try:
            draw_stick(cl, stick, Frame(t), circuit, plain_ends=frozenset(plain), **damage)
            return ly
        except SideCapError as e:
            # that strap keeps its ordinary end instead; the via beside it then has to move away
            # (place_via), or is refused there
            ly.delete_cell(cl.cell.cell_index())
            if e.strap in plain:
                raise
            plain.add(e.strap)


def gds_dir(t: Template) -> Path:
    return BUILD / t.name / "gds"


def cell_width(ly: db.Layout, name: str) -> int:
    """Width of a cell in nm, from its prBoundary."""
    c = ly.cell(name)
    li = ly.find_layer(*LAYERS["prBoundary"])
    return c.bbox_per_layer(li).width()


# ------------------------------------------------------------------ the layout stage
def stick_matches(st, circuit) -> bool:
    """A saved stick fits the netlist: every device has as many fingers in the placement as in
    the netlist (a stick routed before a sizing change is stale)."""
    from collections import Counter
    pl = st.placement
    have = Counter(d for d in pl.p_devs + pl.n_devs if d is not None)
    return have == Counter({d.name: d.nf for d in circuit.devices})


def stick_for(name: str, t: Template, circuit, cached: bool = False):
    """The cell's stick: build/<t>/sticks/<CELL>.json when the sticks stage wrote one; with
    cached=True the copy the layout stage kept beside the GDS; else placed and routed here.
    A saved stick that no longer fits the netlist is not used."""
    from . import euler
    from .stick import Stick as _Stick
    for p in (BUILD / t.name / "sticks" / f"{name}.json", gds_dir(t) / f"{name}.stick.json"):
        if p.exists() and (cached or p.parent.name == "sticks"):
            st = _Stick.from_json(p.read_text())
            if stick_matches(st, circuit):
                return st
    return euler.place(circuit, t).stick


def build_cell(name: str, t: Template, ly: db.Layout | None = None, keep_stick: bool = False) -> db.Layout:
    """One library cell into `ly`: TAP/FILL drawn here, every other cell from its stick
    (kept as gds/<CELL>.stick.json beside the GDS when keep_stick, for the damage tests)."""
    from . import cells
    if name in PHYSICAL:
        return build_physical(name, t, ly)
    c = cells.circuit(name, t)
    st = stick_for(name, t, c)
    ly = build_stick(st, t, c, ly)
    if keep_stick:
        from . import write_atomic
        write_atomic(gds_dir(t) / f"{name}.stick.json", st.to_json())
    return ly


def write_stick(stick: Stick, t: Template, circuit, out_dir: Path) -> Path:
    """Lay out a stick and write <out_dir>/<CELL>.gds; a stick that fails writes nothing."""
    ly = build_stick(stick, t, circuit)
    return write_gds(ly, Path(out_dir) / f"{stick.cell}.gds")


def write_cell(name: str, template_path: str, out_dir: str | None = None) -> tuple[str, int, float]:
    """Build one cell and write <out>/<CELL>.gds atomically; returns (name, width nm, seconds)."""
    import time
    from . import template as T
    t0 = time.time()
    t = T.load(template_path)
    out = Path(out_dir) if out_dir else gds_dir(t)
    try:
        ly = build_cell(name, t, keep_stick=out_dir is None)
    except BaseException:
        # a cell that no longer lays out leaves no older layout behind for later stages to sign off
        for old in (out / f"{name}.gds", out / f"{name}.stick.json"):
            old.unlink(missing_ok=True)
        raise
    write_gds(ly, out / f"{name}.gds")
    return name, cell_width(ly, name), time.time() - t0


def read_library(names, t: Template, ly: db.Layout | None = None) -> db.Layout:
    """Read the cells' GDS files from build/<t>/gds into one layout."""
    ly = ly or new_layout()
    for n in names:
        p = gds_dir(t) / f"{n}.gds"
        if not p.exists():
            raise LayoutError(f"{n}: no layout {p} (run make layout)")
        if ly.has_cell(n):
            continue
        ly.read(str(p))
    return ly


def main(argv=None) -> int:
    import argparse
    import concurrent.futures as cf
    import sys
    import time
    from . import cells, template as T
    ap = argparse.ArgumentParser(prog="python -m mestick.layout", description="write every cell's GDS into build/<t>/gds")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--template", default="templates/sg13g2_8t.toml")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS") or os.cpu_count() or 1))
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    try:
        t = T.load(a.template)
        names = a.cells or cells.names(t)
        for n in names:
            if n not in cells.REGISTRY and n not in PHYSICAL:
                raise cells.UnknownCell(f"unknown cell {n!r}")
        t0 = time.time()
        bad = []
        with cf.ProcessPoolExecutor(max(1, a.jobs)) as ex:
            futs = {ex.submit(write_cell, n, str(t.path), a.out): n for n in names}
            for i, fu in enumerate(cf.as_completed(futs), 1):
                n = futs[fu]
                try:
                    _, w, dt = fu.result()
                    print(f"[{i}/{len(names)}] {n}: {w / 1000:.2f} um ({w // nm(t.site_width)} sites), {dt:.2f} s", flush=True)
                except MestickError as e:
                    bad.append(str(e))
                    print(f"[{i}/{len(names)}] {n}: error: {e}", flush=True)
        print(f"layout: {len(names) - len(bad)}/{len(names)} cells in {time.time() - t0:.1f} s -> {a.out or gds_dir(t)}")
        if bad:
            print("mestick: error: " + bad[0], file=sys.stderr)
            return 2
    except MestickError as e:
        print(f"mestick: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
