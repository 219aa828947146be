"""Stick diagrams: a placement plus routing on the template's grid.

THE GRID (shared contract between the stick router and the layout generator)

x: slots j = 0 .. 2*ncols.  x(j) = (j + 1) * gate_pitch / 2 from the cell's
   left edge.  Even j = diffusion slot k = j/2; odd j = gate column i = (j-1)/2.
   Cell width = ceil((ncols + 1) * gate_pitch / site_width) sites.
y: Metal1 tracks t = 0 .. template.tracks at y = t * m1_pitch.  t = 0 is the
   VSS rail, t = tracks the VDD rail.  On the 8-track template:
     tracks 1-2  lie over the NMOS band,
     track  3    is the poly-contact row (gate contacts sit on it),
     tracks 4-7  lie over the PMOS band.
   (template.poly_contact_track, n_tracks, p_tracks give these.)

Metal1 spacing on the grid: two Metal1 points of different nets on the same
track must be at least 2 slots apart (slots are 0.255 apart; a 0.16 line
needs 0.18 space).  Points on adjacent tracks never conflict (0.42 pitch).
A vertical wire occupies every track it spans; a horizontal one every slot.

Objects:
  DiffContact(row, k, net, t0, t1)
                             contacts on diffusion slot k of row "n"/"p", with
                             a vertical Metal1 strap at slot 2k over tracks
                             t0..t1 (a Cont on each of those tracks that lies
                             over the band).  t0/t1 None = the whole band
                             (N: 1-2, P: 4-7).  A strap of VDD/VSS runs on
                             into its rail (the router gives t0..t1 with the
                             rail track included: VSS 0..1, VDD 6..8).  The
                             router shortens signal straps on P to 5..6 so
                             tracks 4 and 7 stay free for horizontal wires.
  GateContact(i, net, t, j)  poly contact of gate column i on track t, with
                             the Cont on slot j (None = 2i+1, over the gate
                             itself).  When j != 2i+1 the poly runs on along
                             track t to slot j: the stick lists that as a
                             GatPoly Wire (track t lies in the gap between the
                             bands, no Activ under it).  The Metal1 pad is
                             compact, 0.30 x 0.30 centred on (j, t) (M1.d
                             area 0.09; Cont 0.16 enclosed 0.07 all round):
                             on the grid it occupies only the point (j, t),
                             so two pads 2 slots apart are legal (0.51 - 0.30
                             = 0.21 >= M1.b 0.18) and a pad keeps other nets'
                             Metal1 off slots j-1 .. j+1 on track t.  Poly on
                             track t follows the same 2-slot rule (poly pad
                             0.30 wide, Gat.b 0.18).
  Wire(net, layer, j0, t0, j1, t1)
                             a centreline on the grid, horizontal (t0 == t1)
                             or vertical (j0 == j1); layer Metal1, Metal2 or
                             GatPoly.
  Via1(net, j, t)            Metal1-Metal2 via.
  pins: pin -> [(j, t)]      Metal1 access points of every input/output pin:
                             a point no other net's Metal1 uses, on a track.
  m2_reasons: net -> why     every Metal2 use carries its reason.
  A Via1 sits on a Metal1 point of its net.  Its Metal1 landing is 0.29 wide
  x 0.21 tall (V1.c1 endcaps left and right): a 0.29 tall one comes within
  0.15 of a strap end on the next slot and track.  On the tracks next to the
  rails (1 and tracks-1) via and landing move 5 nm off the track, away from
  the rail (0.18 from the 0.28 rail, M1.b).  Neither a Via1 nor a strap end
  sits on the track right above or below a gate pad of another net, on the
  pad's slot or the slots beside it (0.30 pad: 0.14-0.17 apart).
  A strap ends 0.13 past its end track (Cont 0.16 + M1.c1 0.05) wherever
  another net's Via1 sits on the next track at its slot or the slots beside
  it: then the 0.21 tall, 0.29 wide landing is 0.185 from it (M1.b 0.18);
  a strap may run further only where nothing of another net is that near.
  A Via1 on a one-contact strap with no other Metal1 of its net there needs
  its landing grown to M1.d (0.09 um2) by the layout.
  Metal2 runs vertically (the kit's Metal2 direction); only when vertical
  Metal2 cannot complete a placement does the router use a horizontal Metal2
  piece (its reason says so).  Different nets' Metal2 keep 1 slot and 1 track
  clear all round (0.20 wide, M2.b 0.21, 0.29 Via1 landings); Via1 joins it to
  a Metal1 point of its own net.

A pin access point (j, t) is a Metal1 point of the pin's net on tracks
1..tracks-1 with no other net's Metal1 within 1 slot on track t and no
intra-cell Metal2 of another net within 1 slot of slot j on every track from
t up to the top, or from t down to the bottom (a Metal2 from above or below
can land a Via1 on it).

THE ROUTER (route()): a strap on every diffusion slot whose net goes anywhere
beyond its two neighbouring fingers; adjacent columns with the same gate net
share one poly along track 3; each poly group gets one pad, on one of its own
columns or on the free diffusion slot just outside it; then nets are routed
one at a time by a shortest-path maze router on the Metal1 grid (the spacing
rule is the blockage), with Metal2 (reason recorded) only when Metal1 cannot
complete a net.  A few pad sets and net orders are tried; the first complete
one wins.  check() is the self-check the layout stage relies on: spacing on
Metal1, Metal2 and poly, and connectivity of every net.
"""
from __future__ import annotations

import heapq
import random
import json
import math
from dataclasses import asdict, dataclass, field

from . import MestickError
from .placement import Placement

SUPPLIES = ("VDD", "VSS")
PAD_TRIES = 4          # gate contact sets tried per placement
NET_ORDERS = 1         # fixed net orders (by span); the last pass adds seeded shuffles
RIPUP_ROUNDS = 3       # move-to-front rounds per net order
SHUFFLES = 2           # extra net orders (seeded shuffles) for the Metal2 pass
M1_PADS = 1            # gate contact sets tried in the Metal1-first pass


class PinAccessError(MestickError):
    """A pin of a placement has no free Metal1 access point."""
    reason = "pin access"
    pin = None


class RouteError(MestickError):
    """The router could not complete a net."""
    reason = "route"
    net = None


class StickCheckError(MestickError):
    """A Stick breaks the grid contract (spacing or connectivity)."""


@dataclass(frozen=True)
class DiffContact:
    row: str      # "n" | "p"
    k: int        # diffusion slot
    net: str
    t0: int | None = None   # strap tracks (None: the whole band; supplies include their rail)
    t1: int | None = None


@dataclass(frozen=True)
class GateContact:
    i: int        # gate column
    net: str
    t: int        # track
    j: int | None = None    # slot of the Cont (None: 2i+1, on the gate)

    @property
    def slot(self) -> int:
        return 2 * self.i + 1 if self.j is None else self.j


@dataclass(frozen=True)
class Wire:
    net: str
    layer: str    # "Metal1" | "Metal2" | "GatPoly"
    j0: int
    t0: int
    j1: int
    t1: int

    def points(self):
        if self.t0 == self.t1:
            a, b = sorted((self.j0, self.j1))
            return [(j, self.t0) for j in range(a, b + 1)]
        a, b = sorted((self.t0, self.t1))
        return [(self.j0, t) for t in range(a, b + 1)]


@dataclass(frozen=True)
class Via1:
    net: str
    j: int
    t: int


@dataclass
class Stick:
    placement: Placement
    width_sites: int
    diff_contacts: list[DiffContact] = field(default_factory=list)
    gate_contacts: list[GateContact] = field(default_factory=list)
    wires: list[Wire] = field(default_factory=list)
    vias: list[Via1] = field(default_factory=list)
    pins: dict[str, list[tuple[int, int]]] = field(default_factory=dict)
    m2_reasons: dict[str, str] = field(default_factory=dict)
    template: str = ""
    tracks: int = 8
    poly_track: int = 3
    n_tracks: tuple = (1, 2)
    p_tracks: tuple = (4, 5, 6, 7)

    @property
    def cell(self) -> str:
        return self.placement.cell

    @property
    def ncols(self) -> int:
        return self.placement.ncols

    # ---------------------------------------------------------- derived views
    def strap_points(self, dc: DiffContact):
        t0, t1 = strap_span(dc, self)
        return [(2 * dc.k, t) for t in range(t0, t1 + 1)]

    def metal1(self) -> dict:
        """(j, t) -> net of every Metal1 grid point off the rails; a short raises StickCheckError."""
        occ = {}

        def put(j, t, net):
            if 0 < t < self.tracks:
                if occ.get((j, t), net) != net:
                    raise StickCheckError(f"{self.cell}: Metal1 short at slot {j} track {t}: {occ[(j, t)]} and {net}")
                occ[(j, t)] = net
        for dc in self.diff_contacts:
            for j, t in self.strap_points(dc):
                put(j, t, dc.net)
        for gc in self.gate_contacts:
            put(gc.slot, gc.t, gc.net)
        for w in self.wires:
            if w.layer == "Metal1":
                for j, t in w.points():
                    put(j, t, w.net)
        return occ

    def metal2(self) -> dict:
        occ = {}
        for w in self.wires:
            if w.layer == "Metal2":
                for p in w.points():
                    if occ.get(p, w.net) != w.net:
                        raise StickCheckError(f"{self.cell}: Metal2 short at slot {p[0]} track {p[1]}")
                    occ[p] = w.net
        return occ

    def poly(self) -> dict:
        """slot -> net of poly on the contact track (gate columns and GatPoly wires)."""
        occ = {}
        for i in range(self.ncols):
            g = self.placement.p_gates[i] or self.placement.n_gates[i]
            if g:
                occ[2 * i + 1] = g
        for w in self.wires:
            if w.layer == "GatPoly":
                for j, _ in w.points():
                    if occ.get(j, w.net) != w.net:
                        raise StickCheckError(f"{self.cell}: poly short at slot {j}")
                    occ[j] = w.net
        return occ

    # ---------------------------------------------------------- files
    def to_json(self) -> str:
        d = asdict(self)
        d["pins"] = {k: [list(p) for p in v] for k, v in self.pins.items()}
        return json.dumps(d, indent=1, sort_keys=True) + "\n"

    @classmethod
    def from_json(cls, text: str) -> "Stick":
        d = json.loads(text)
        pl = Placement(**{k: tuple(v) if isinstance(v, list) else v for k, v in d.pop("placement").items()})
        return cls(placement=pl, width_sites=d["width_sites"],
                   diff_contacts=[DiffContact(**x) for x in d["diff_contacts"]],
                   gate_contacts=[GateContact(**x) for x in d["gate_contacts"]],
                   wires=[Wire(**x) for x in d["wires"]], vias=[Via1(**x) for x in d["vias"]],
                   pins={k: [tuple(p) for p in v] for k, v in d["pins"].items()},
                   m2_reasons=d["m2_reasons"], template=d.get("template", ""), tracks=d.get("tracks", 8),
                   poly_track=d.get("poly_track", 3), n_tracks=tuple(d.get("n_tracks", (1, 2))),
                   p_tracks=tuple(d.get("p_tracks", (4, 5, 6, 7))))

    def to_text(self) -> str:
        return render_text(self)

    def to_svg(self) -> str:
        return render_svg(self)


def strap_span(dc: DiffContact, st) -> tuple[int, int]:
    """Tracks a diffusion strap covers (rail included for VDD/VSS)."""
    if dc.t0 is not None:
        return dc.t0, dc.t1
    band = st.n_tracks if dc.row == "n" else st.p_tracks
    lo, hi = min(band), max(band)
    if dc.net == "VSS":
        lo = 0
    if dc.net == "VDD":
        hi = st.tracks
    return lo, hi


# ================================================================ the router
def width_sites(ncols: int, template) -> int:
    return math.ceil(round((ncols + 1) * template.gate_pitch / template.site_width, 6))


def needs_contact(pl: Placement, row: str, k: int, ports=()) -> bool:
    """A diffusion slot is contacted when its net goes anywhere beyond its two neighbouring fingers."""
    diff = pl.p_diff if row == "p" else pl.n_diff
    net = diff[k]
    if net is None:
        return False
    if net in SUPPLIES or net in ports:
        return True
    other = pl.n_diff if row == "p" else pl.p_diff
    if net in other or net in pl.p_gates or net in pl.n_gates:
        return True
    return any(d == net for kk, d in enumerate(diff) if kk != k)


def strap_policy(row, k, net, tmpl, narrow=False) -> DiffContact:
    """Where a strap starts: one contact, N signal on the lowest N track (VSS: that track and the
    rail), P signal on the second P track (VDD: the top track and the rail).  Horizontal wires
    then have tracks 2, 4, 6 (and 7 between VDD straps) free; after routing every strap grows
    over the free band tracks of its slot (more contacts), see _Router.grow()."""
    T = tmpl.tracks
    if row == "n":
        lo = min(tmpl.n_tracks)         # N straps share track 1 anyway (VSS too)
        t0, t1 = (0, lo) if net == "VSS" else (lo, lo)
    else:
        p = sorted(tmpl.p_tracks)
        if narrow:
            t0, t1 = (p[-2], T) if net == "VDD" else (p[-2], p[-2])
        else:
            t0, t1 = (p[-1], T) if net == "VDD" else (p[1], p[1])
    return DiffContact(row, k, net, t0, t1)


class _Router:
    def __init__(self, pl: Placement, tmpl, ports: list[str], effort: int = 1, widths=None, strict: bool = True):
        self.pl, self.tm, self.ports, self.effort = pl, tmpl, list(ports), effort
        self.strict = strict                # access points keep a Via1 landing's room from gate pads
        self.widths = widths or {}          # device -> finger width (um)
        self.n = pl.ncols
        self.J = 2 * self.n
        self.T = tmpl.tracks
        self.PC = tmpl.poly_contact_track
        self.cell = pl.cell

    # ---------------------------------------------------------- fixed parts
    def columns(self):
        gates = []
        for i in range(self.n):
            p, q = self.pl.p_gates[i], self.pl.n_gates[i]
            if p and q and p != q:
                e = RouteError(f"{self.cell}: column {i} has split poly (P gate {p}, N gate {q}): "
                               f"track {self.PC} has room for one poly contact per column")
                e.reason = "split poly"
                raise e
            gates.append(p or q)
        return gates

    def straps(self):
        out = []
        for row, diff, devs in (("n", self.pl.n_diff, self.pl.n_devs), ("p", self.pl.p_diff, self.pl.p_devs)):
            full = self.tm.n_finger_w if row == "n" else self.tm.p_finger_w
            narrow = {i for i, d in enumerate(devs) if d and self.widths.get(d, full) < full - 1e-6}
            for k, net in enumerate(diff):
                if net and needs_contact(self.pl, row, k, self.ports):
                    out.append(strap_policy(row, k, net, self.tm, narrow=bool({k - 1, k} & narrow)))
        return out

    def groups(self, gates):
        """Runs of adjacent columns with one gate net: (net, first column, last column)."""
        out, i = [], 0
        while i < self.n:
            if gates[i] is None:
                i += 1
                continue
            j = i
            while j + 1 < self.n and gates[j + 1] == gates[i]:
                j += 1
            out.append((gates[i], i, j))
            i = j + 1
        return out

    def pad_options(self, grp, gates, crossing):
        net, a, b = grp
        opts = [(2 * i + 1, 0.0) for i in range(a, b + 1)]
        if a == 0 or gates[a - 1] is None:
            opts.append((2 * a, 0.5))
        if b == self.n - 1 or gates[b + 1] is None:
            opts.append((2 * b + 2, 0.5))
        scored = []
        for j, c in opts:
            for jj in (j - 1, j, j + 1):
                c += crossing.get(jj, {}).get("w", 0) if net not in crossing.get(jj, {}).get("nets", ()) else 0
            scored.append((c, j))
        scored.sort()
        return [j for _, j in scored]

    def crossing(self, straps):
        """Diffusion slots where a signal net has straps on both rows: it will want to cross track 3 there."""
        rows = {}
        for dc in straps:
            if dc.net not in SUPPLIES:
                rows.setdefault((dc.k, dc.net), set()).add(dc.row)
        out = {}
        for (k, net), r in rows.items():
            c = out.setdefault(2 * k, {"w": 0.0, "nets": set()})
            c["w"] += 3.0 if len(r) == 2 else 1.0
            c["nets"].add(net)
        return out

    def pad_assignments(self, groups, gates, straps):
        crossing = self.crossing(straps)
        options = [self.pad_options(g, gates, crossing) for g in groups]
        found = []

        def ok(choice, idx, j):
            net = groups[idx][0]
            for k, jj in enumerate(choice):
                if groups[k][0] != net and abs(jj - j) < 2:
                    return False
            for i, g in enumerate(gates):      # a pad off its column extends the poly
                if g and g != net and abs(2 * i + 1 - j) < 2:
                    return False
            return True

        def dfs(idx, choice):
            if len(found) >= PAD_TRIES * (2 if self.effort > 2 else 1):
                return
            if idx == len(groups):
                found.append(list(choice))
                return
            for j in options[idx]:
                if ok(choice, idx, j):
                    choice.append(j)
                    dfs(idx + 1, choice)
                    choice.pop()

        dfs(0, [])
        return found

    # ---------------------------------------------------------- routing
    def legal_m1(self, occ, net, j, t):
        if not (0 <= j <= self.J and 1 <= t <= self.T - 1):
            return (t == 0 and net == "VSS") or (t == self.T and net == "VDD") if 0 <= j <= self.J else False
        for dj in (-1, 0, 1):
            o = occ.get((j + dj, t))
            if o is not None and o != net:
                return False
        return True

    @staticmethod
    def legal_m2(occ2, net, j, t):
        """Metal2 lines end in 0.29 tall Via1 pads: other nets keep 1 slot and 1 track clear all round."""
        for dj in (-1, 0, 1):
            for dt in (-1, 0, 1):
                o = occ2.get((j + dj, t + dt))
                if o is not None and o != net:
                    return False
        return True

    def via_ok(self, S, net, j, t):
        """A Via1 landing (0.29 tall) or a strap end (Cont + 0.05) right under or over another
        net's gate pad (0.30 tall) would be 0.14-0.17 from it: keep them apart.  No Via1 on the
        tracks next to the rails unless drawn as the contract says (see the module docstring)."""
        return all(S["pads"].get((jj, tt), net) == net for jj in (j - 1, j, j + 1) for tt in (t - 1, t + 1))

    def search(self, occ, net, sources, targets=None):
        """Shortest paths over legal Metal1 points from `sources`: the path to the nearest
        target, or (if no targets are given) the (dist, parent) maps of everything reachable."""
        if targets is not None:
            return self._search_to(occ, net, sources, targets)
        dist, parent = {}, {}
        heap = []
        for p in sorted(sources):
            dist[p] = 0.0
            heap.append((0.0, p))
        heapq.heapify(heap)
        while heap:
            d, p = heapq.heappop(heap)
            if d > dist.get(p, 1e9):
                continue
            if targets is not None and p in targets:
                path = [p]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return path
            j, t = p
            vc = 1.0 if j % 2 == 0 else 1.6      # vertical runs prefer diffusion slots
            for q, c in (((j - 1, t), 1.0), ((j + 1, t), 1.0), ((j, t - 1), vc), ((j, t + 1), vc)):
                if not self.legal_m1(occ, net, *q):
                    continue
                nd = d + c + self.exit_cost(net, q)
                if nd < dist.get(q, 1e9):
                    dist[q] = nd
                    parent[q] = p
                    heapq.heappush(heap, (nd, q))
        if targets is not None:
            return None
        return dist, parent

    def _search_to(self, occ, net, sources, targets):
        """search() with targets, on integer points (j + 1) * 16 + t (the same order as the
        (j, t) tuples, so the same ties and the same path) with a legality array."""
        T, J = self.T, self.J
        size = (J + 3) * 16
        ok = bytearray(size)
        for j in range(J + 1):
            b = (j + 1) * 16
            ok[b + 1:b + T] = b"\x01" * (T - 1)
            if net == "VSS":
                ok[b] = 1
            if net == "VDD":
                ok[b + T] = 1
        for (j, t), o in occ.items():
            if o != net and 0 < t < T:
                i = (j + 1) * 16 + t
                ok[i - 16] = ok[i] = ok[i + 16] = 0
        for j in range(J + 1):              # the rails stay legal for their own net
            if net == "VSS":
                ok[(j + 1) * 16] = 1
            if net == "VDD":
                ok[(j + 1) * 16 + T] = 1
        done = self._done
        pen = {(qj + 1) * 16 + qt for (qj, qt), o in self._exits.items() if o != net and o not in done}
        ec = self.EXIT_COST
        tgt = {(j + 1) * 16 + t for j, t in targets}
        dist = [1e9] * size
        parent = {}
        heap = []
        for (j, t) in sorted(sources):
            n = (j + 1) * 16 + t
            dist[n] = 0.0
            heap.append((0.0, n))
        heapq.heapify(heap)
        heappop, heappush = heapq.heappop, heapq.heappush
        while heap:
            d, n = heappop(heap)
            if d > dist[n]:
                continue
            if n in tgt:
                path = [n]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return [((x >> 4) - 1, x & 15) for x in path]
            vc = 1.0 if (n >> 4) & 1 else 1.6      # vertical runs prefer diffusion slots (j even)
            for q, c in ((n - 16, 1.0), (n + 16, 1.0), (n - 1, vc), (n + 1, vc)):
                if ok[q]:
                    nd = d + c + (ec if q in pen else 0.0)
                    if nd < dist[q]:
                        dist[q] = nd
                        parent[q] = n
                        heappush(heap, (nd, q))
        return None

    EXIT_COST = 1.0

    def exit_cost(self, net, q):
        """Stepping on the way out of another net's strap or pad (the points right above and
        below it) costs extra: that net may need it to get out."""
        o = self._exits.get(q)
        return self.EXIT_COST if o is not None and o != net and o not in self._done else 0.0

    def route_net(self, net, terms, S):
        tree = set(terms[0])
        rest = [set(x) for x in terms[1:]]
        while True:
            rest = [r for r in rest if not (r & tree)]
            if not rest:
                return True
            path = None if S.get("m2_free") else self.search(S["occ"], net, tree, set().union(*rest))
            if path is not None:
                self.commit(net, path, S, tree)
            elif not self.metal2(net, tree, rest, S):
                return False

    @staticmethod
    def commit(net, path, S, tree):
        for a, b in zip(path, path[1:]):
            if a[0] == b[0]:
                S["vedges"].add((net, a[0], min(a[1], b[1])))
        for p in path:
            S["occ"][p] = net
            tree.add(p)

    def metal2(self, net, tree, rest, S):
        """Metal1 cannot join the tree to the rest: search again on Metal1 plus vertical Metal2
        (Via1 where the layer changes; a via costs 5 steps, so Metal2 is used as little as it can)."""
        occ, occ2 = S["occ"], S["occ2"]
        via = 2.0 if S.get("m2_free") else 5.0
        targets = set().union(*rest)
        T, J, m2h = self.T, self.J, S.get("m2_h")
        # Node (j, t, L) is the integer ((j + 1) * 16 + t) * 2 + L - 1: the same order as the
        # tuples (so the heap breaks ties as before), with a border of unusable points.
        # Legality does not change during one search: which points each layer (and a via)
        # may use comes from the other nets' Metal1 (1 slot), Metal2 (1 slot, 1 track) and
        # gate pads (see via_ok); which points cost an exit step from exit_cost.
        size = (J + 3) * 32
        base = self.__dict__.get("_m2_base")
        if base is None:                    # bit 0: Metal1 legal, bit 1: Metal2 legal
            base = bytearray(size)
            for j in range(J + 1):
                for t in range(1, T):
                    base[(j + 1) * 32 + 2 * t] = 1
                    base[(j + 1) * 32 + 2 * t + 1] = 2
            self._m2_base = bytes(base)
        ok = bytearray(base)
        for i in [(j + 1) * 32 + 2 * t for (j, t), o in occ.items() if o != net]:
            ok[i - 32] = ok[i] = ok[i + 32] = 0
        for (j, t), o in occ2.items():
            if o != net:
                i = (j + 1) * 32 + 2 * t + 1
                ok[i - 34] = ok[i - 32] = ok[i - 30] = ok[i - 2] = ok[i] = ok[i + 2] = 0
                ok[i + 30] = ok[i + 32] = ok[i + 34] = 0
        # pads and exits are fixed for one attempt and the finished nets only grow: cache
        done = self._done
        key = (S["pads"], self._exits, net, len(done))        # the objects themselves, kept alive
        got = self.__dict__.get("_m2_fixed")
        if got is not None and got[0][0] is key[0] and got[0][1] is key[1] and got[0][2:] == key[2:]:
            novia, pen = got[1], got[2]
        else:
            novia = {(j + dj + 1) * 32 + 2 * (t + dt) for (j, t), o in S["pads"].items() if o != net
                     for dj in (-1, 0, 1) for dt in (-1, 1)}
            pen = {((qj + 1) * 32 + 2 * qt) for (qj, qt), o in self._exits.items()
                   if o != net and o not in done}
            self._m2_fixed = (key, novia, pen)
        ec = self.EXIT_COST
        tgt = {(j + 1) * 32 + 2 * t for j, t in targets}
        dist = [1e9] * size
        parent = {}
        heap = []
        for (j, t) in sorted(tree):
            n = (j + 1) * 32 + 2 * t
            dist[n] = 0.0
            heap.append((0.0, n))
        heapq.heapify(heap)
        heappop, heappush = heapq.heappop, heapq.heappush
        end = None
        while heap:
            d, n = heappop(heap)
            if d > dist[n]:
                continue
            if not n & 1:                   # Metal1
                if n in tgt:
                    end = n
                    break
                vc = 1.0 if (n >> 5) & 1 else 1.6          # j even <=> j + 1 odd
                q = n - 32
                if ok[q] & 1:
                    nd = d + 1.0 + (ec if q in pen else 0.0)
                    if nd < dist[q]:
                        dist[q] = nd
                        parent[q] = n
                        heappush(heap, (nd, q))
                q = n + 32
                if ok[q] & 1:
                    nd = d + 1.0 + (ec if q in pen else 0.0)
                    if nd < dist[q]:
                        dist[q] = nd
                        parent[q] = n
                        heappush(heap, (nd, q))
                q = n - 2
                if ok[q] & 1:
                    nd = d + vc + (ec if q in pen else 0.0)
                    if nd < dist[q]:
                        dist[q] = nd
                        parent[q] = n
                        heappush(heap, (nd, q))
                q = n + 2
                if ok[q] & 1:
                    nd = d + vc + (ec if q in pen else 0.0)
                    if nd < dist[q]:
                        dist[q] = nd
                        parent[q] = n
                        heappush(heap, (nd, q))
                if ok[n] & 1 and ok[n + 1] & 2 and n not in novia:
                    nd = d + via
                    q = n + 1
                    if nd < dist[q]:
                        dist[q] = nd
                        parent[q] = n
                        heappush(heap, (nd, q))
            else:                           # Metal2
                q = n - 2
                if ok[q] & 2:
                    nd = d + 1.2
                    if nd < dist[q]:
                        dist[q] = nd
                        parent[q] = n
                        heappush(heap, (nd, q))
                q = n + 2
                if ok[q] & 2:
                    nd = d + 1.2
                    if nd < dist[q]:
                        dist[q] = nd
                        parent[q] = n
                        heappush(heap, (nd, q))
                if m2h:       # last resort: horizontal Metal2 (dear)
                    for q in (n - 32, n + 32):
                        if ok[q] & 2:
                            nd = d + 2.5
                            if nd < dist[q]:
                                dist[q] = nd
                                parent[q] = n
                                heappush(heap, (nd, q))
                q = n - 1
                if ok[q] & 1 and q not in novia:
                    nd = d + via + (ec if q in pen else 0.0)
                    if nd < dist[q]:
                        dist[q] = nd
                        parent[q] = n
                        heappush(heap, (nd, q))
        if end is None:
            return False
        path = [end]
        while path[-1] in parent:
            path.append(parent[path[-1]])
        path = [((n >> 5) - 1, (n & 31) >> 1, (n & 1) + 1) for n in path]
        path.reverse()
        m1 = [(j, t) for j, t, L in path if L == 1]
        for a, b in zip(path, path[1:]):
            if a[2] == b[2] == 1 and a[0] == b[0]:
                S["vedges"].add((net, a[0], min(a[1], b[1])))
            if a[2] != b[2]:
                S["vias"].append(Via1(net, a[0], a[1]))
        for p in m1:
            occ[p] = net
            tree.add(p)
        runs, cur = [], []
        for p in path:
            if p[2] == 2:
                cur.append(p[:2])
            elif cur:
                runs.append(cur)
                cur = []
        for run in runs:
            for seg in _straight(run):
                (j0, t0), (j1, t1) = seg[0], seg[-1]
                if j0 == j1:
                    lo, hi = sorted((t0, t1))
                    if hi == lo + 1:        # M2.d area: a one-pitch Metal2 is too small, make it two
                        if hi + 1 <= self.T - 1 and self.legal_m2(occ2, net, j0, hi + 1):
                            hi += 1
                        elif lo - 1 >= 1 and self.legal_m2(occ2, net, j0, lo - 1):
                            lo -= 1
                    t0, t1 = lo, hi
                w = Wire(net, "Metal2", j0, t0, j1, t1)
                for q in w.points():
                    occ2[q] = net
                S["m2"].append(w)
                kind = "vertical" if j0 == j1 else "horizontal"
                S["reasons"].setdefault(net, (S.get("m2_free") or f"Metal1 cannot complete {net} on the grid")
                                        + f": {kind} Metal2 from slot {j0} track {t0} to slot {j1} track {t1}")
        return True

    def cross(self, S, straps, terms):
        """A net with straps on both rows of one slot, next to another net's gate pad on the
        contact row, cannot cross that row in Metal1 there (the pad keeps it 1 slot away): join
        the two straps at once with a vertical Metal2 (Via1 on each strap), leaving Metal1
        tracks 2-4 free for horizontal wires."""
        by = {}
        for dc in straps:
            if dc.net not in SUPPLIES:
                by.setdefault((dc.k, dc.net), {})[dc.row] = dc
        pads = S["pads"]
        for (k, net), rows in sorted(by.items()):
            if len(rows) < 2:
                continue
            j = 2 * k
            if all(pads.get((jj, self.PC), net) == net for jj in (j - 1, j + 1)):
                continue          # Metal1 can go straight through the contact row here
            lo, hi = rows["n"].t1, rows["p"].t0
            if not all(self.legal_m2(S["occ2"], net, j, t) for t in range(lo, hi + 1)):
                continue
            for t in range(lo, hi + 1):
                S["occ2"][(j, t)] = net
            S["m2"].append(Wire(net, "Metal2", j, lo, j, hi))
            S["vias"].extend([Via1(net, j, lo), Via1(net, j, hi)])
            S["reasons"].setdefault(net, f"slot {j}: the gate pad of "
                                         f"{pads.get((j - 1, self.PC)) or pads.get((j + 1, self.PC))} "
                                         f"next to it on the contact row blocks a Metal1 crossing: "
                                         f"P and N straps of {net} joined by vertical Metal2")
            a = [(j, t) for t in range(rows["n"].t0, rows["n"].t1 + 1)]
            b = [(j, t) for t in range(rows["p"].t0, rows["p"].t1 + 1)]
            tl = terms[net]
            ia = next(i for i, x in enumerate(tl) if set(x) & set(a))
            ib = next(i for i, x in enumerate(tl) if set(x) & set(b))
            if ia != ib:
                merged = tl[ia] + tl[ib]
                terms[net] = [x for i, x in enumerate(tl) if i not in (ia, ib)] + [merged]

    def extend_pin(self, S, pin):
        """Give a pin without an access point one, by running its Metal1 on to a free point."""
        occ = S["occ"]
        src = {p for p, n in occ.items() if n == pin and 1 <= p[1] <= self.T - 1}
        dist, parent = self.search(occ, pin, src)
        for q in sorted(dist, key=lambda q: (dist[q], q)):
            if q in src:
                continue
            occ[q] = pin
            ok = bool(self.pin_access_at(pin, q, occ, S["occ2"], S))
            del occ[q]
            if ok:
                path = [q]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                self.commit(pin, path, S, set())
                return True
        return False

    def pin_access_at(self, pin, q, occ, occ2, S=None):
        j, t = q
        if any(occ.get((j + dj, t), pin) != pin for dj in (-1, 1)):
            return False
        if self.strict and S is not None and not self.via_ok(S, pin, j, t):   # the router's Via1 lands here like ours
            return False
        up = all(self.legal_m2(occ2, pin, j, tt) for tt in range(t, self.T + 1))
        down = all(self.legal_m2(occ2, pin, j, tt) for tt in range(0, t + 1))
        return up or down

    def pin_access(self, pin, occ, occ2, S=None):
        pts = []
        for (j, t), net in sorted(occ.items()):
            if net != pin or not (1 <= t <= self.T - 1):
                continue
            if any(occ.get((j + dj, t), pin) != pin for dj in (-1, 1)):
                continue
            if self.strict and S is not None and not self.via_ok(S, pin, j, t):   # the router's Via1 lands here like ours
                continue
            up = all(self.legal_m2(occ2, pin, j, tt) for tt in range(t, self.T + 1))
            down = all(self.legal_m2(occ2, pin, j, tt) for tt in range(0, t + 1))
            if up or down:
                pts.append((j, t))
        return pts

    def attempt(self, straps, groups, pads, order, m2_free=None, m2_h=False, early=()):
        S = {"m2_free": m2_free, "m2_h": m2_h, "occ": {}, "occ2": {}, "vedges": set(), "m2": [], "vias": [], "reasons": {}, "pads": {}}
        occ = S["occ"]
        for dc in straps:
            for t in range(dc.t0, dc.t1 + 1):
                if 1 <= t <= self.T - 1:
                    occ[(2 * dc.k, t)] = dc.net
        gcs, poly = [], []
        terms = {}
        for dc in straps:
            if dc.net not in SUPPLIES:
                terms.setdefault(dc.net, []).append([(2 * dc.k, t) for t in range(dc.t0, dc.t1 + 1)])
        for (net, a, b), j in zip(groups, pads):
            occ[(j, self.PC)] = net
            S["pads"][(j, self.PC)] = net
            i = min(max((j - 1) // 2, a), b)
            gcs.append(GateContact(i, net, self.PC, None if j == 2 * i + 1 else j))
            lo, hi = min(2 * a + 1, j), max(2 * b + 1, j)
            if hi > lo:
                poly.append(Wire(net, "GatPoly", lo, self.PC, hi, self.PC))
            terms.setdefault(net, []).append([(j, self.PC)])
        if m2_free:
            self.cross(S, straps, terms)
        self._exits, self._done = {}, set()
        for net, tl in terms.items():
            for pts in tl:
                for j, t in pts:
                    for q in ((j, t - 1), (j, t + 1)):
                        if q not in occ:
                            self._exits.setdefault(q, net)
        for net in SUPPLIES:       # a gate on a supply reaches its rail
            if net in terms:
                t = 0 if net == "VSS" else self.T
                terms[net].insert(0, [(j, t) for j in range(self.J + 1)])
        # pins that had no access point last time run on to a free point before the nets are routed
        # (and keep other nets' Metal2 off the column above or below it: occ2 marks it as the pin's)
        for p in early:
            if not any(v == p for v in occ.values()):
                continue
            pts = self.pin_access(p, occ, S["occ2"], S)
            if not pts and self.extend_pin(S, p):
                pts = self.pin_access(p, occ, S["occ2"], S)
            if pts:
                j, t = pts[0]
                up = all(self.legal_m2(S["occ2"], p, j, tt) for tt in range(t, self.T + 1))
                for tt in (range(t, self.T + 1) if up else range(0, t + 1)):
                    S["occ2"].setdefault((j, tt), p)
        for net in order:
            if net in terms and not self.route_net(net, terms[net], S):
                return None, net
            self._done.add(net)
        occ = S["occ"]
        pins = {}
        for p in self.ports:
            if not any(v == p for v in occ.values()):
                e = PinAccessError(f"{self.cell}: pin {p} has no Metal1: it reaches no contacted "
                                   f"diffusion or gate of the cell")
                e.pin = p
                raise e
            pts = self.pin_access(p, occ, S["occ2"], S)
            if not pts and self.extend_pin(S, p):
                pts = self.pin_access(p, occ, S["occ2"], S)
            if not pts:
                return None, ("pin", p)
            pins[p] = pts
        S.update(gcs=gcs, poly=poly, pins=pins)
        self.pin_stubs(S)
        return S, None

    def pin_stubs(self, S):
        """A pin whose every access point has another net's Metal2 two slots away gets a Metal2
        stub: the Metal2 tracks of a block are 0.48 apart, the slots 0.255, so a block router's
        Via1 there fits only on the slot itself, off its track grid, and routers do not find it.
        The stub (Via1 on the access point, vertical Metal2 over two tracks: 0.2 x 1.13, M2.d)
        runs where the column is free, inside the row (tracks 1..tracks-1: the flipped row's
        stubs are its mirror), and the router reaches the pin on Metal2."""
        occ2 = S["occ2"]
        for p, pts in list(S["pins"].items()):
            if any(w.net == p for w in S["m2"]):
                continue                        # its Metal2 is part of the pin already
            def near(j, t):
                return any(occ2.get((j + dj, tt)) not in (None, p)
                           for dj in (-2, 2) for tt in range(max(0, t - 2), min(self.T, t + 2) + 1))
            if not all(near(j, t) for j, t in pts):
                continue
            for j, t in pts:
                runs = []
                if t + 2 <= self.T - 1 and all(self.legal_m2(occ2, p, j, tt) for tt in range(t, t + 3)):
                    runs.append((t, t + 2))
                if t - 2 >= 1 and all(self.legal_m2(occ2, p, j, tt) for tt in range(t - 2, t + 1)):
                    runs.append((t - 2, t))
                if 1 <= t - 1 and t + 1 <= self.T - 1 and all(self.legal_m2(occ2, p, j, tt) for tt in range(t - 1, t + 2)):
                    runs.append((t - 1, t + 1))
                done = False
                for lo, hi in runs:
                    new = [(j, tt) for tt in range(lo, hi + 1) if occ2.get((j, tt)) != p]
                    for q in new:
                        occ2[q] = p
                    others = {q: self.pin_access(q, S["occ"], occ2, S) for q in S["pins"] if q != p}
                    if all(others.values()):   # every other pin keeps an access point
                        S["pins"].update(others)
                        S["m2"].append(Wire(p, "Metal2", j, lo, j, hi))
                        S["vias"].append(Via1(p, j, t))
                        S["reasons"][p] = (f"pin access: slot {j}: another net's Metal2 two slots from every "
                                           f"access point leaves a block router's Via1 off its track grid; "
                                           f"Metal2 stub from track {lo} to {hi}")
                        done = True
                        break
                    for q in new:
                        del occ2[q]
                if done:
                    break

    def run(self) -> Stick:
        gates = self.columns()
        straps = self.straps()
        groups = self.groups(gates)
        assignments = self.pad_assignments(groups, gates, straps)
        if groups and not assignments:
            e = RouteError(f"{self.cell}: no legal set of gate contacts on track {self.PC}")
            e.reason = "gate contacts"
            raise e
        nets = sorted({dc.net for dc in straps if dc.net not in SUPPLIES} | {g for g, _, _ in groups})
        span = {}
        for dc in straps:
            span.setdefault(dc.net, []).append(2 * dc.k)
        for (net, a, b) in groups:
            span.setdefault(net, []).extend([2 * a + 1, 2 * b + 1])
        width = {n: max(span[n]) - min(span[n]) for n in nets}
        orders = [sorted(nets, key=lambda x: (width[x], x)),
                  sorted(nets, key=lambda x: (-width[x], x)),
                  sorted(nets, key=lambda x: (x in self.ports, width[x], x))][:NET_ORDERS]
        rng = random.Random(self.cell)          # deterministic: seeded by the cell name
        for _ in range(SHUFFLES * {1: 1, 2: 4}.get(self.effort, 8)):
            o = list(orders[0])
            rng.shuffle(o)
            orders.append(o)
        # passes: Metal1 first (Metal2 only where Metal1 cannot complete a net); then, if that
        # fails, Metal2 crossings of the contact row up front; then horizontal Metal2 pieces too
        failed, why = [], None
        failed_before = _failed_attempts(self)
        pads_all = assignments or [[]]
        wide = self.effort > 1
        for mode, pad_sets, net_orders in (("m1", pads_all[:M1_PADS], orders[:1]),
                                           ("m2", pads_all[:1], orders[:1]),
                                           ("m2h", pads_all if wide else pads_all[:1], orders)):
            for pads in pad_sets:
                for order in net_orders:
                    tried, early = set(), []
                    for _ in range(RIPUP_ROUNDS):   # rip-up: the net that failed goes first next round
                        tried.add(tuple(order))
                        key = (tuple(pads), tuple(order), why, mode == "m2h", tuple(early))
                        if key in failed_before:        # the same attempt failed before: again
                            S, bad = None, failed_before[key]
                        else:
                            S, bad = self.attempt(straps, groups, pads, order, m2_free=why, m2_h=(mode == "m2h"),
                                                  early=early)
                            if S is None:
                                failed_before[key] = bad
                        if S is not None:
                            return self.build(S, straps)
                        failed.append(bad)
                        if isinstance(bad, tuple):
                            if bad[1] in early:
                                break
                            early.append(bad[1])    # next round: its access point first
                            continue
                        order = [bad] + [x for x in order if x != bad]
                        if tuple(order) in tried:
                            break
            if why is None:
                m1_fail = next((b for b in failed if not isinstance(b, tuple)), None)
                if m1_fail is None:
                    break           # only pin access failed: Metal2 would only cover more pins
                why = f"Metal1-first routing of this placement fails (net {m1_fail} blocked)"
        pin_fail = [b[1] for b in failed if isinstance(b, tuple)]
        if pin_fail and len(pin_fail) == len(failed):
            p = max(sorted(set(pin_fail)), key=pin_fail.count)
            e = PinAccessError(f"{self.cell}: pin {p} has no free Metal1 access point (every point of "
                               f"its Metal1 has another net within one slot, or intra-cell Metal2 "
                               f"above and below)")
            e.pin = p
            raise e
        names = [b[1] if isinstance(b, tuple) else b for b in failed]
        net = max(sorted(set(names)), key=names.count)
        if net in pin_fail:
            # the pin had no free access point; run out to one first, its own net could not be
            # completed any more: the pin is what the placement cannot serve
            e = PinAccessError(f"{self.cell}: pin {net} has no free Metal1 access point its net can "
                               f"still reach (its Metal1 is boxed in by other nets; running it out "
                               f"to a free point leaves net {net} unroutable)")
            e.pin = net
            raise e
        e = RouteError(f"{self.cell}: net {net} cannot be completed on the grid "
                       f"(tried {len(assignments)} gate contact sets x {len(orders)} net orders)")
        e.net = net
        raise e

    def grow(self, S, straps):
        """Extend every strap over the free band tracks of its slot: more contacts, same routing."""
        occ, out = S["occ"], []
        for dc in straps:
            band = self.tm.n_tracks if dc.row == "n" else self.tm.p_tracks
            lo, hi = dc.t0, dc.t1
            while lo - 1 in band and self.legal_m1(occ, dc.net, 2 * dc.k, lo - 1) \
                    and self.via_ok(S, dc.net, 2 * dc.k, lo - 1):
                lo -= 1
                occ[(2 * dc.k, lo)] = dc.net
            while hi + 1 in band and self.legal_m1(occ, dc.net, 2 * dc.k, hi + 1) \
                    and self.via_ok(S, dc.net, 2 * dc.k, hi + 1):
                hi += 1
                occ[(2 * dc.k, hi)] = dc.net
            out.append(DiffContact(dc.row, dc.k, dc.net, lo, hi))
        return out

    def build(self, S, straps) -> Stick:
        straps = self.grow(S, straps)
        occ = S["occ"]
        wires = list(S["poly"])
        by_net = {}
        for (j, t), net in occ.items():
            by_net.setdefault(net, set()).add((j, t))
        for net in sorted(by_net):
            pts = by_net[net]
            for t in range(1, self.T):
                for run in _runs(sorted(j for j, tt in pts if tt == t)):
                    if len(run) > 1:        # same-net points one slot apart are always joined (no notch)
                        wires.append(Wire(net, "Metal1", run[0], t, run[-1], t))
        vcol = {}
        for net, j, t in S["vedges"]:
            vcol.setdefault((net, j), []).append(t)
        for (net, j), ts in sorted(vcol.items()):
            for run in _runs(sorted(ts)):
                wires.append(Wire(net, "Metal1", j, run[0], j, run[-1] + 1))
        wires.extend(S["m2"])
        st = Stick(self.pl, width_sites(self.n, self.tm), list(straps), S["gcs"], wires, S["vias"],
                   S["pins"], S["reasons"], template=self.tm.name, tracks=self.T, poly_track=self.PC,
                   n_tracks=tuple(self.tm.n_tracks), p_tracks=tuple(self.tm.p_tracks))
        check(st, self.ports)
        return st


def _straight(pts):
    """Split a path of grid points into straight pieces (a corner belongs to both)."""
    segs, cur = [], [pts[0]]
    for p in pts[1:]:
        if len(cur) >= 2 and (cur[0][0] == cur[-1][0]) != (cur[-1][0] == p[0]):
            segs.append(cur)
            cur = [cur[-1]]
        cur.append(p)
    segs.append(cur)
    return [c for c in segs if len(c) >= 2] or [[pts[0], pts[0]]]


def _runs(xs):
    run = []
    for x in xs:
        if run and x != run[-1] + 1:
            yield run
            run = []
        run.append(x)
    if run:
        yield run


_FAILED = {}          # (placement, ports, widths, template id) -> (template, {attempt key: failing net or ("pin", p)})
_FAILED_KEEP = 64     # placements remembered (effort 2 re-runs effort 1's attempts of the same one)


def _failed_attempts(r: "_Router") -> dict:
    """Attempts are deterministic: the failed ones of a placement are remembered (a few
    placements back), so a second route() of it at more effort does not repeat them."""
    key = (r.pl, tuple(r.ports), tuple(sorted(r.widths.items())), id(r.tm), r.strict)
    got = _FAILED.get(key)
    if got is None or got[0] is not r.tm:      # the template is kept alive with its entry
        if len(_FAILED) >= _FAILED_KEEP:
            del _FAILED[next(iter(_FAILED))]
        got = _FAILED[key] = (r.tm, {})
    return got[1]


def route(placement: Placement, template, circuit, effort: int = 1, strict: bool = True) -> Stick:
    """Route a placement on the template's grid (effort 2: more gate contact sets and net
    orders in the last pass; effort 3: twice as many again of both).  strict=False lets an access point sit beside another net's gate
    pad on the next track (a block router's Via1 there needs an off-grid landing, often none).
    Raises PinAccessError / RouteError naming the cell and the pin or net."""
    ports = [p for p in circuit.port_names if p not in SUPPLIES]
    widths = {d.name: d.finger_w for d in circuit.devices}
    return _Router(placement, template, ports, effort, widths, strict).run()


# ================================================================ self-check
def check(st: Stick, ports=None) -> None:
    """Verify a Stick: no two nets' shapes closer than the grid rule on Metal1, Metal2 and
    poly; every pad on its own poly; every Via1 on its net; every slot that needs a contact
    strapped; every pin access point free; every net connected.  Raises StickCheckError."""
    cell, T, PC = st.cell, st.tracks, st.poly_track
    m1, m2, poly = st.metal1(), st.metal2(), st.poly()
    for name, occ in (("Metal1", m1), ("Metal2", m2)):
        for (j, t), net in occ.items():
            o = occ.get((j + 1, t))
            if o is not None and o != net:
                raise StickCheckError(f"{cell}: {name} of {net} and {o} one slot apart at slot {j} track {t}")
    for (j, t), net in m2.items():
        for dj, dt in ((0, 1), (1, 1), (1, -1)):
            o = m2.get((j + dj, t + dt))
            if o is not None and o != net:
                raise StickCheckError(f"{cell}: Metal2 of {net} and {o} diagonal or end to end at slot {j} track {t}")
    pads = {(gc.slot, gc.t): gc.net for gc in st.gate_contacts}
    # a pin's Metal2 stub via may sit beside a gate pad: the layout trims that pad's Metal1 (PAD_TRIM)
    ends = [(v.j, v.t, v.net, "Via1") for v in st.vias
            if not st.m2_reasons.get(v.net, "").startswith("pin access")]
    for dc in st.diff_contacts:
        t0, t1 = strap_span(dc, st)
        ends += [(2 * dc.k, t0, dc.net, "strap"), (2 * dc.k, t1, dc.net, "strap")]
    for j, t, net, what in ends:
        for jj in (j - 1, j, j + 1):
            for tt in (t - 1, t + 1):
                if pads.get((jj, tt), net) != net and not (what == "strap" and t in (0, T)):
                    raise StickCheckError(f"{cell}: {what} of {net} at slot {j} track {t} is next to the gate "
                                          f"pad of {pads[(jj, tt)]} at slot {jj} track {tt}")
    for j, net in poly.items():
        o = poly.get(j + 1)
        if o is not None and o != net:
            raise StickCheckError(f"{cell}: poly of {net} and {o} one slot apart at slot {j}")
    for gc in st.gate_contacts:
        if gc.t != PC or poly.get(gc.slot) != gc.net:
            raise StickCheckError(f"{cell}: gate contact of {gc.net} at slot {gc.slot} is not on {gc.net} poly")
    for w in st.wires:
        if w.layer == "Metal1" and any((t == 0 and w.net != "VSS") or (t == T and w.net != "VDD")
                                       for _, t in w.points()):
            raise StickCheckError(f"{cell}: Metal1 wire of {w.net} runs on a rail track")
    for v in st.vias:
        if not 0 < v.t < T:
            raise StickCheckError(f"{cell}: Via1 of {v.net} at slot {v.j} on a rail track")
        if m1.get((v.j, v.t)) != v.net or m2.get((v.j, v.t)) != v.net:
            raise StickCheckError(f"{cell}: Via1 of {v.net} at slot {v.j} track {v.t} lands on no {v.net} metal")
    for net in {w.net for w in st.wires if w.layer == "Metal2"}:
        if net not in st.m2_reasons:
            raise StickCheckError(f"{cell}: Metal2 of {net} has no recorded reason")
    pl = st.placement
    ports = list(st.pins) if ports is None else list(ports)
    have = {(dc.row, dc.k) for dc in st.diff_contacts}
    for row in ("n", "p"):
        for k in range(st.ncols + 1):
            if needs_contact(pl, row, k, ports) and (row, k) not in have:
                raise StickCheckError(f"{cell}: diffusion slot {k} ({row.upper()}) of "
                                      f"{(pl.n_diff if row == 'n' else pl.p_diff)[k]} needs a contact")
    for p in ports:
        pts = st.pins.get(p)
        if not pts:
            raise StickCheckError(f"{cell}: pin {p} has no access point")
        for j, t in pts:
            if m1.get((j, t)) != p or not (0 < t < T):
                raise StickCheckError(f"{cell}: access point ({j}, {t}) of pin {p} is not on {p} Metal1")
            if any(m1.get((j + dj, t), p) != p for dj in (-1, 1)):
                raise StickCheckError(f"{cell}: access point ({j}, {t}) of pin {p} has another net's "
                                      f"Metal1 within one slot")
            free = [all(m2.get((j + dj, tt), p) == p for dj in (-1, 0, 1) for tt in rng)
                    for rng in (range(t - 1, T + 1), range(0, t + 2))]
            if not any(free):
                raise StickCheckError(f"{cell}: access point ({j}, {t}) of pin {p} is covered by "
                                      f"intra-cell Metal2 above and below")
    # connectivity: union-find over (layer, j, t)
    parent = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    def join(a, b):
        parent[find(a)] = find(b)

    for dc in st.diff_contacts:
        pts = st.strap_points(dc)
        for a, b in zip(pts, pts[1:]):
            join(("M1",) + a, ("M1",) + b)
        for j, t in pts:
            if t in (0, T):
                join(("M1", j, t), ("rail", t))
    for w in st.wires:
        lay = {"Metal1": "M1", "Metal2": "M2", "GatPoly": "PO"}[w.layer]
        pts = w.points()
        for a, b in zip(pts, pts[1:]):
            join((lay,) + a, (lay,) + b)
        for j, t in pts:
            if lay == "M1" and t in (0, T):
                join(("M1", j, t), ("rail", t))
    for gc in st.gate_contacts:
        join(("M1", gc.slot, gc.t), ("PO", gc.slot, PC))
    for v in st.vias:
        join(("M1", v.j, v.t), ("M2", v.j, v.t))
    nodes = {}
    for dc in st.diff_contacts:
        nodes.setdefault(dc.net, []).append(("M1",) + st.strap_points(dc)[0])
    for i in range(st.ncols):
        g = pl.p_gates[i] or pl.n_gates[i]
        if g:
            nodes.setdefault(g, []).append(("PO", 2 * i + 1, PC))
    for p, pts in st.pins.items():
        for j, t in pts:
            nodes.setdefault(p, []).append(("M1", j, t))
    for net, ns in sorted(nodes.items()):
        if len({find(x) for x in ns}) > 1:
            raise StickCheckError(f"{cell}: net {net} is not connected "
                                  f"({len({find(x) for x in ns})} separate pieces)")


# ================================================================ scores
SLOT, PITCH, LINE = 0.255, 0.42, 0.16


def pin_metal_area(st: Stick, circuit=None) -> float:
    """Metal1 area (um2) of the pin nets' shapes: lines 0.16 wide, pads 0.09, straps."""
    pins = set(st.pins)
    a = 0.0
    for w in st.wires:
        if w.layer == "Metal1" and w.net in pins:
            a += LINE * (abs(w.j1 - w.j0) * SLOT + abs(w.t1 - w.t0) * PITCH)
    a += 0.09 * sum(gc.net in pins for gc in st.gate_contacts)
    for dc in st.diff_contacts:
        if dc.net in pins:
            t0, t1 = strap_span(dc, st)
            a += LINE * ((t1 - t0) * PITCH + LINE)
    return round(a, 4)


def wire_length(st: Stick) -> float:
    """Centreline length (um) of Metal1 and Metal2 wires."""
    return round(sum(abs(w.j1 - w.j0) * SLOT + abs(w.t1 - w.t0) * PITCH for w in st.wires
                     if w.layer != "GatPoly"), 3)


# ================================================================ reports
def _codes(st: Stick) -> dict:
    """Short labels for nets: pins and supplies keep their names (to 3 characters), others a, b, c..."""
    nets = set()
    for d in (st.placement.p_diff, st.placement.n_diff, st.placement.p_gates, st.placement.n_gates):
        nets |= {x for x in d if x}
    nets |= {w.net for w in st.wires} | {dc.net for dc in st.diff_contacts}
    codes, n = {}, 0
    for net in sorted(nets, key=lambda x: (x not in st.pins and x not in SUPPLIES, x)):
        if net in st.pins or net in SUPPLIES:
            codes[net] = net[:3]
        else:
            codes[net] = chr(ord("a") + n % 26) + (str(n // 26) if n >= 26 else "")
            n += 1
    return codes


def render_text(st: Stick) -> str:
    pl, T, PC = st.placement, st.tracks, st.poly_track
    codes = _codes(st)
    m1, m2, poly = st.metal1(), st.metal2(), st.poly()
    straps = {}
    for dc in st.diff_contacts:
        for p in st.strap_points(dc):
            straps[p] = dc.net
    pads = {(gc.slot, gc.t) for gc in st.gate_contacts}
    access = {p for pts in st.pins.values() for p in pts}
    W = 4
    out = [f"{st.cell}  template {st.template}  {st.ncols} columns  {st.width_sites} sites",
           f"P order: ({','.join(pl.order('p'))})",
           f"N order: ({','.join(pl.order('n'))})",
           f"consistent: {'yes' if pl.consistent else 'no (breaks differ between the rows)'}",
           "",
           "grid: one column per slot j (even = diffusion, odd = gate), one line per Metal1 track t",
           "  NET  Metal1 of NET     [NE] strap     (NE) gate pad     *NE access point of pin NE",
           "  |NE  Metal2 of NE (no Metal1)  ==== rail",
           ""]
    out.append("   t " + "".join(f"{j:>{W}}" for j in range(2 * st.ncols + 1)))
    for t in range(T, -1, -1):
        row = []
        for j in range(2 * st.ncols + 1):
            if t in (0, T):
                row.append(" " + ("VDD" if t == T else "VSS")[:W - 1])
                continue
            net = m1.get((j, t))
            if net is None:
                c = ("|" + codes[m2[(j, t)]]) if (j, t) in m2 else (" ~~" if (t == PC and j in poly) else "  .")
            else:
                lab = codes[net][:2] if ((j, t) in straps or (j, t) in pads or (j, t) in access) else codes[net][:3]
                if (j, t) in access:
                    c = "*" + lab
                elif (j, t) in straps:
                    c = "[" + lab + "]"
                elif (j, t) in pads:
                    c = "(" + lab + ")"
                else:
                    c = lab
            row.append(f"{c:>{W}}")
        tag = {T: " VDD rail", 0: " VSS rail", PC: " poly contacts"}.get(t, "")
        if t in st.p_tracks:
            tag = " P band"
        if t in st.n_tracks:
            tag = " N band"
        out.append(f"{t:>4} " + "".join(row) + tag)
    out.append("")
    out.append("columns:")
    out.append("   i  P gate        N gate        P diff right  N diff right")
    for i in range(st.ncols):
        out.append(f"{i:>4}  {str(pl.p_gates[i] or '0'):<13} {str(pl.n_gates[i] or '0'):<13} "
                   f"{str(pl.p_diff[i + 1] or '-'):<13} {str(pl.n_diff[i + 1] or '-')}")
    out.append(f"left edge diffusion: P {pl.p_diff[0] or '-'}, N {pl.n_diff[0] or '-'}")
    out.append("")
    out.append("nets: " + ", ".join(f"{c}={n}" for n, c in sorted(codes.items(), key=lambda x: x[1]) if c != n[:3]))
    used = {}
    for (j, t), net in m1.items():
        used.setdefault(net, set()).add(t)
    out.append("tracks used by intra-cell Metal1:")
    for net in sorted(used):
        out.append(f"  {net:<10} tracks {','.join(str(t) for t in sorted(used[net]))}")
    out.append("pin access points (slot, track):")
    for p, pts in sorted(st.pins.items()):
        out.append(f"  {p:<10} {' '.join(f'({j},{t})' for j, t in pts)}")
    out.append("gate contacts: " + ", ".join(f"{gc.net}@col{gc.i}" + (f"->slot{gc.j}" if gc.j is not None else "")
                                          for gc in st.gate_contacts))
    if st.m2_reasons:
        out.append("Metal2:")
        for net, why in sorted(st.m2_reasons.items()):
            out.append(f"  {net}: {why}")
    else:
        out.append("Metal2: none")
    return "\n".join(out) + "\n"


def render_svg(st: Stick) -> str:
    pl, T, PC = st.placement, st.tracks, st.poly_track
    sx, sy, mx, my = 30, 40, 60, 30
    ncol = 2 * st.ncols + 1
    Wd, Ht = mx * 2 + sx * (ncol - 1) + 120, my * 2 + sy * T + 40

    def X(j):
        return round(mx + j * sx, 1)

    def Y(t):
        return round(my + (T - t) * sy, 1)

    s = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{Wd}" height="{Ht}" font-family="monospace" font-size="10">',
         f'<title>{st.cell} stick diagram</title>', f'<rect width="{Wd}" height="{Ht}" fill="white"/>']
    for t in (0, T):
        s.append(f'<rect x="{X(-0.6)}" y="{Y(t) - 5}" width="{round(sx * (ncol - 1 + 1.2), 1)}" height="10" fill="#4477cc" opacity="0.6"/>')
        s.append(f'<text x="{X(ncol - 1) + 25}" y="{Y(t) + 4}">{"VDD" if t == T else "VSS"}</text>')
    for row, gates, diff, band in (("p", pl.p_gates, pl.p_diff, st.p_tracks), ("n", pl.n_gates, pl.n_diff, st.n_tracks)):
        lo, hi = min(band) - 0.4, max(band) + 0.4
        for i, g in enumerate(gates):
            if g:
                s.append(f'<rect x="{X(2 * i) - 8}" y="{Y(hi)}" width="{sx * 2 + 16}" height="{round((hi - lo) * sy, 1)}" '
                         f'fill="{"#e8c860" if row == "p" else "#78c878"}" opacity="0.6"/>')
        for k, d in enumerate(diff):
            if d:
                s.append(f'<text x="{X(2 * k) - 8}" y="{Y(hi) - 3 if row == "p" else Y(lo) + 11}" fill="#333">{d}</text>')
    poly = st.poly()
    for i in range(st.ncols):
        p, q = pl.p_gates[i], pl.n_gates[i]
        top = max(st.p_tracks) + 0.6 if p else PC
        bot = min(st.n_tracks) - 0.6 if q else PC
        if p or q:
            s.append(f'<line x1="{X(2 * i + 1)}" y1="{Y(top)}" x2="{X(2 * i + 1)}" y2="{Y(bot)}" stroke="#cc3333" stroke-width="4"/>')
            s.append(f'<text x="{X(2 * i + 1) - 6}" y="{Y(top) - 3}" fill="#cc3333">{p or q}</text>')
    for w in st.wires:
        if w.layer == "GatPoly":
            s.append(f'<line x1="{X(w.j0)}" y1="{Y(w.t0)}" x2="{X(w.j1)}" y2="{Y(w.t1)}" stroke="#cc3333" stroke-width="4"/>')
    for dc in st.diff_contacts:
        pts = st.strap_points(dc)
        s.append(f'<line x1="{X(pts[0][0])}" y1="{Y(pts[0][1])}" x2="{X(pts[-1][0])}" y2="{Y(pts[-1][1])}" '
                 f'stroke="#3355ee" stroke-width="6" opacity="0.7"><title>{dc.net} strap</title></line>')
        for j, t in pts:
            if 0 < t < T:
                s.append(f'<rect x="{X(j) - 3}" y="{Y(t) - 3}" width="6" height="6" fill="black"/>')
    for w in st.wires:
        if w.layer == "Metal1":
            s.append(f'<line x1="{X(w.j0)}" y1="{Y(w.t0)}" x2="{X(w.j1)}" y2="{Y(w.t1)}" stroke="#3355ee" '
                     f'stroke-width="6" opacity="0.7"><title>{w.net}</title></line>')
        elif w.layer == "Metal2":
            s.append(f'<line x1="{X(w.j0) + 3}" y1="{Y(w.t0)}" x2="{X(w.j1) + 3}" y2="{Y(w.t1)}" stroke="#aa33aa" '
                     f'stroke-width="4" stroke-dasharray="4 2"><title>{w.net} Metal2</title></line>')
    for gc in st.gate_contacts:
        s.append(f'<rect x="{X(gc.slot) - 6}" y="{Y(gc.t) - 6}" width="12" height="12" fill="#3355ee" stroke="black">'
                 f'<title>{gc.net} gate contact</title></rect>')
    for v in st.vias:
        s.append(f'<circle cx="{X(v.j) + 3}" cy="{Y(v.t)}" r="4" fill="#aa33aa"/>')
    for p, pts in st.pins.items():
        for j, t in pts:
            s.append(f'<circle cx="{X(j)}" cy="{Y(t)}" r="7" fill="none" stroke="#009900" stroke-width="2">'
                     f'<title>pin {p}</title></circle>')
        j, t = pts[0]
        s.append(f'<text x="{X(j) + 8}" y="{Y(t) - 8}" fill="#009900" font-weight="bold">{p}</text>')
    for j in range(ncol):
        s.append(f'<text x="{X(j) - 4}" y="{Ht - 12}" fill="#888">{j}</text>')
    for t in range(T + 1):
        s.append(f'<text x="8" y="{Y(t) + 4}" fill="#888">t{t}</text>')
    s.append(f'<text x="{mx}" y="{Ht - 28}">{st.cell}: P ({",".join(pl.order("p"))})  N ({",".join(pl.order("n"))})  '
             f'{st.ncols} columns, {st.width_sites} sites</text>')
    s.append("</svg>")
    return "\n".join(s) + "\n"
