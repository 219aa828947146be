"""Generalized Euler path search: a cell netlist -> the best routable Placement.

1. Diffusion graphs (networkx MultiGraph, one per row): nets are nodes, every
   finger of every device is an edge (a device with nf fingers gives nf
   parallel edges, which is how multi-finger devices share diffusion).
2. Orders: the search lays out columns left to right.  In each column each
   row either places a finger (its left net must equal the net on the row's
   current right edge, or the row is open after a break) or leaves the column
   empty: a diffusion break on that row ('0' in the paper's notation).  The P
   and N orders may differ ("inconsistent" orders: a break on one row under a
   finger on the other) but a column never carries different gate nets on its
   two rows: the stick router has room for one poly contact per column, so a
   split-poly column is rejected here, up front, and not enumerated.
   Fingers of the same device type (same gate and diffusion nets) are
   interchangeable, so the search branches over distinct finger types, not
   over fingers, and keeps one of each mirrored pair of orders.
3. Bound (stated as the brief asks): depth-first branch-and-bound.  The lower
   bound of a partial order is columns so far + max over rows of (fingers
   left + trails needed to cover them - 1 (+1 if the row's open end cannot
   continue any of them)); the trail count comes from the odd-degree nodes of
   each component of the remaining diffusion graph (Euler's theorem).  The
   search first finds the fewest columns C, then enumerates every order with
   C columns (C+1, ... if none of them routes).  It is exhaustive unless it
   visits NODE_LIMIT nodes in one column count or finds ORDER_LIMIT distinct
   orders; then it stops there and the result says `exhaustive=False`.
4. Score: fewest columns first; then pin access (the stick router runs on
   each candidate; a placement with a pin that has no free access point, or
   a net it cannot complete, is rejected, not scored down); then the Metal1
   area of the pin nets (smaller is better; ties by Metal2 use, then wire
   length).  Candidates are routed in order of a cheap estimate (net spans in
   slots plus 6 per gate pad, then breaks), at most ROUTE_LIMIT per column
   count, stopping once ACCEPT_LIMIT of them route; if none routes, the
   HARD_LIMIT best-estimated ones are routed again with more effort before
   the search moves on to one more column.  The result counts every
   candidate it scored and says whether the search was exhaustive (every
   order enumerated and every order with fewer columns than the result
   routed and rejected).
"""
from __future__ import annotations

import time
from collections import Counter
from dataclasses import dataclass, field

import networkx as nx

from . import MestickError
from .netlist import SUPPLIES, Circuit
from .placement import Placement

NODE_LIMIT = 400_000      # DFS nodes per column count before the search is called bounded
ORDER_LIMIT = 5_000       # distinct orders kept per column count
ROUTE_LIMIT = 30          # candidates routed per column count
ACCEPT_LIMIT = 4          # routable candidates per column count before the scoring stops looking
HARD_LIMIT = 8            # candidates routed again with more effort when none routes
EXTRA_COLUMNS = 3         # how far past the fewest columns the search goes when nothing routes


class EulerError(MestickError):
    """No placement of a cell could be found or routed."""


# ---------------------------------------------------------------- graphs
def diffusion_graph(c: Circuit, kind: str) -> nx.MultiGraph:
    """Pull-up ("p") or pull-down ("n") network: nets as nodes, fingers as edges."""
    g = nx.MultiGraph(cell=c.name, row=kind)
    for dv in c.devices:
        if dv.kind != kind:
            continue
        for f in range(dv.nf):
            g.add_edge(dv.d, dv.s, key=f"{dv.name}.{f}", gate=dv.g, dev=dv.name)
    return g


@dataclass(frozen=True)
class FingerType:
    """Interchangeable fingers: same gate, same pair of diffusion nets."""
    gate: str
    a: str
    b: str


def _finger_types(g: nx.MultiGraph):
    """(types, counts, devices per type) of a diffusion graph."""
    cnt, devs = Counter(), {}
    for u, v, d in sorted(g.edges(data=True), key=lambda e: (e[2]["dev"], e[0], e[1])):
        a, b = sorted((u, v))
        ft = FingerType(d["gate"], a, b)
        cnt[ft] += 1
        devs.setdefault(ft, []).append(d["dev"])
    types = sorted(cnt, key=lambda f: (f.gate, f.a, f.b))
    return types, tuple(cnt[f] for f in types), {f: devs[f] for f in types}


def _row_bound(types, rem, end) -> int:
    """Lower bound on the columns a row still needs (see module docstring)."""
    total = sum(rem)
    if total == 0:
        return 0
    parent, deg = {}, Counter()

    def find(x):
        while parent.setdefault(x, x) != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    for ft, n in zip(types, rem):
        if n:
            parent[find(ft.a)] = find(ft.b)
            if ft.a != ft.b:
                deg[ft.a] += n
                deg[ft.b] += n
    odd = Counter()
    roots = {find(x) for x in parent}
    for x in parent:
        if deg[x] % 2:
            odd[find(x)] += 1
    trails = sum(max(1, odd[r] // 2) for r in roots)
    extra = 1 if (end is not None and end not in parent) else 0
    return total + trails - 1 + extra


# ---------------------------------------------------------------- orders
@dataclass
class _Row:
    types: list
    counts: tuple
    devs: dict


def _moves(row: _Row, rem, end):
    """Fingers a row can place next: (type index, left net, right net)."""
    out = []
    for ti, ft in enumerate(row.types):
        if not rem[ti]:
            continue
        for left, right in ((ft.a, ft.b), (ft.b, ft.a)) if ft.a != ft.b else ((ft.a, ft.b),):
            if end is None or end == left:
                out.append((ti, left, right))
    return out


def _enumerate(P: _Row, N: _Row, ncols: int, stats: dict):
    """All orders with exactly ncols columns: lists of (p_move, n_move) per column."""
    found, seen = [], set()
    nodes = 0

    def dec(rem, ti):
        r = list(rem)
        r[ti] -= 1
        return tuple(r)

    pbound, nbound = {}, {}
    dead = set()     # states from which no order completes in ncols columns

    def dfs(col, prem, nrem, pend, nend, seq):
        nonlocal nodes
        nodes += 1
        if nodes > NODE_LIMIT or len(found) >= ORDER_LIMIT:
            stats["bounded"] = True
            return False
        if not any(prem) and not any(nrem):
            if col == ncols:
                key = _key(P, N, seq)
                if key not in seen:
                    seen.add(key)
                    seen.add(_mirror_key(key))
                    found.append(list(seq))
                return True
            return False
        state = (col, prem, nrem, pend, nend)
        if state in dead:
            return False
        bp = pbound.get((prem, pend))
        if bp is None:
            bp = pbound[(prem, pend)] = _row_bound(P.types, prem, pend)
        bn = nbound.get((nrem, nend))
        if bn is None:
            bn = nbound[(nrem, nend)] = _row_bound(N.types, nrem, nend)
        if col + max(bp, bn) > ncols:
            dead.add(state)
            return False
        any_ok = False
        pm = _moves(P, prem, pend) + [None]
        nm = _moves(N, nrem, nend) + [None]
        for a in pm:
            for b in nm:
                if a is None and b is None:
                    continue        # a column empty on both rows buys nothing
                if a is not None and b is not None and P.types[a[0]].gate != N.types[b[0]].gate:
                    continue        # split poly: no room for two gate contacts in a column
                seq.append((a, b))
                any_ok |= dfs(col + 1,
                              dec(prem, a[0]) if a else prem, dec(nrem, b[0]) if b else nrem,
                              a[2] if a else None, b[2] if b else None, seq)
                seq.pop()
                if stats.get("bounded"):
                    return any_ok
        if not any_ok:
            dead.add(state)
        return any_ok

    dfs(0, P.counts, N.counts, None, None, [])
    stats["nodes"] = stats.get("nodes", 0) + nodes
    return found


def _key(P, N, seq):
    pg, ng, pd, nd = [], [], [], []
    for a, b in seq:
        pg.append(P.types[a[0]].gate if a else None)
        ng.append(N.types[b[0]].gate if b else None)
    return (tuple(pg), tuple(ng), _diff(seq, 0), _diff(seq, 1))


def _mirror_key(key):
    return tuple(tuple(reversed(x)) for x in key)


def _diff(seq, side):
    n = len(seq)
    d = [None] * (n + 1)
    for i, mv in enumerate(seq):
        m = mv[side]
        if m:
            d[i], d[i + 1] = m[1], m[2]
    return tuple(d)


def _placement(cell, P, N, seq) -> Placement:
    """Turn an order into a Placement, naming a device for every finger."""
    pools = {}
    for side, row in (("p", P), ("n", N)):
        for ft, dl in row.devs.items():
            pools[(side, ft)] = list(dl)
    devs = {"p": [], "n": []}
    for a, b in seq:
        for side, row, m in (("p", P, a), ("n", N, b)):
            devs[side].append(pools[(side, row.types[m[0]])].pop(0) if m else None)
    pg, ng, pd, nd = _key(P, N, seq)
    return Placement(cell=cell, p_gates=pg, n_gates=ng, p_devs=tuple(devs["p"]), n_devs=tuple(devs["n"]),
                     p_diff=pd, n_diff=nd)


def _rows(c: Circuit):
    P = _Row(*_finger_types(diffusion_graph(c, "p")))
    N = _Row(*_finger_types(diffusion_graph(c, "n")))
    return P, N


def orders(c: Circuit, ncols: int | None = None, stats: dict | None = None) -> list[Placement]:
    """Every distinct placement of c with ncols columns (default: the fewest possible)."""
    stats = {} if stats is None else stats
    P, N = _rows(c)
    lo = max(_row_bound(P.types, P.counts, None), _row_bound(N.types, N.counts, None))
    if ncols is not None:
        return [_placement(c.name, P, N, s) for s in _enumerate(P, N, ncols, stats)]
    hi = sum(P.counts) + sum(N.counts) + 2
    for n in range(lo, hi + 1):
        found = _enumerate(P, N, n, stats)
        if found:
            stats["ncols"] = n
            return [_placement(c.name, P, N, s) for s in found]
    return []


def min_columns(c: Circuit) -> int:
    """Fewest columns of any order (routable or not)."""
    P, N = _rows(c)
    lo = max(_row_bound(P.types, P.counts, None), _row_bound(N.types, N.counts, None))
    for n in range(lo, sum(P.counts) + sum(N.counts) + 3):
        if _enumerate(P, N, n, {}):
            return n
    raise EulerError(f"{c.name}: no order exists")


def placement_from_orders(c: Circuit, p_order, n_order) -> Placement:
    """A placement forced onto given gate orders (the paper's notation: gate nets, '0' for a break).

    Finger orientation is chosen so neighbouring fingers share diffusion where
    they can.  Raises EulerError if the orders do not use every finger once.
    """
    if len(p_order) != len(n_order):
        raise EulerError(f"{c.name}: P and N orders differ in length ({len(p_order)} vs {len(n_order)})")
    P, N = _rows(c)
    want = [(p if p != "0" else None, q if q != "0" else None) for p, q in zip(p_order, n_order)]
    return _force(c, P, N, want)


def _force(c, P, N, want):
    """Fingers in exactly the given gate order: a small DFS over which finger and which
    orientation fills each column, neighbours sharing diffusion unless a '0' separates them."""
    seqs = {}
    for side, row, idx in (("p", P, 0), ("n", N, 1)):
        gates = [w[idx] for w in want]

        def dfs(i, rem, end, out):
            if i == len(gates):
                return list(out) if not any(rem) else None
            g = gates[i]
            if g is None:
                out.append(None)
                r = dfs(i + 1, rem, None, out)
                out.pop()
                return r
            for m in _moves(row, rem, end):
                if row.types[m[0]].gate != g:
                    continue
                r2 = list(rem)
                r2[m[0]] -= 1
                out.append(m)
                r = dfs(i + 1, tuple(r2), m[2], out)
                out.pop()
                if r is not None:
                    return r
            return None

        got = dfs(0, row.counts, None, [])
        if got is None:
            order = ",".join(x or "0" for x in gates)
            raise EulerError(f"{c.name}: the {side.upper()} order ({order}) cannot be laid out: its fingers "
                             f"do not share diffusion where no break '0' separates them, or it does not "
                             f"use every finger once")
        seqs[side] = got
    return _placement(c.name, P, N, list(zip(seqs["p"], seqs["n"])))


# ---------------------------------------------------------------- the stage
@dataclass
class Result:
    cell: str
    stick: object                   # stick.Stick
    ncols: int
    min_ncols: int                  # fewest columns of any order, routable or not
    orders: int                     # distinct orders enumerated
    routed: int                     # candidates the router scored
    rejected: Counter = field(default_factory=Counter)   # reason -> count
    exhaustive: bool = True
    seconds: float = 0.0
    strict: bool = True             # access points clear of other nets' gate pads (see place)

    @property
    def candidates(self) -> int:
        return self.routed


def _estimate(pl: Placement) -> tuple:
    """Cheap pre-score: span of every net in columns, then breaks."""
    where = {}
    for row in ((pl.p_gates, pl.p_diff), (pl.n_gates, pl.n_diff)):
        for i, g in enumerate(row[0]):
            if g:
                where.setdefault(g, []).append(2 * i + 1)
        for k, d in enumerate(row[1]):
            if d and d not in SUPPLIES:
                where.setdefault(d, []).append(2 * k)
    span = sum(max(v) - min(v) for v in where.values())
    breaks = sum(g is None for g in pl.p_gates) + sum(g is None for g in pl.n_gates)
    # pads: one per run of adjacent columns with one gate net; each blocks track 3 for crossings
    cols = [p or n for p, n in zip(pl.p_gates, pl.n_gates)]
    pads = sum(1 for i, g in enumerate(cols) if g and (i == 0 or cols[i - 1] != g))
    return (span + 6 * pads, breaks, pl.order("p"), pl.order("n"), tuple(x or "" for x in pl.p_diff + pl.n_diff))


def place(c: Circuit, template, progress=None) -> Result:
    """Search, route, score: the best pin-accessible placement of c as a Stick.  Access points
    keep a Via1 landing's room from other nets' gate pads (strict); a cell with no such
    placement falls back to the plain Metal1 access rule (Result.strict False says so)."""
    try:
        return _place(c, template, progress, strict=True)
    except EulerError:
        r = _place(c, template, progress, strict=False)
        r.strict = False
        return r


def _place(c: Circuit, template, progress=None, strict: bool = True) -> Result:
    from .stick import PinAccessError, RouteError, pin_metal_area, wire_length
    from .stick import route as _route

    def route(pl, template, c, effort=1):
        return _route(pl, template, c, effort, strict)
    t0 = time.time()
    if not c.devices:
        raise EulerError(f"{c.name}: no devices, nothing to place (TAP/FILL cells are drawn by the layout stage)")
    P, N = _rows(c)
    lo = max(_row_bound(P.types, P.counts, None), _row_bound(N.types, N.counts, None))
    hi = sum(P.counts) + sum(N.counts) + 2
    rejected, first_err = Counter(), {}
    n_orders = n_routed = 0
    exhaustive = True
    min_n = None
    for n in range(lo, hi + 1):
        stats = {}
        seqs = _enumerate(P, N, n, stats)
        if stats.get("bounded"):
            exhaustive = False
        if not seqs:
            continue
        if min_n is None:
            min_n = n
        n_orders += len(seqs)
        pls = sorted((_placement(c.name, P, N, s) for s in seqs), key=_estimate)
        if len(pls) > ROUTE_LIMIT:
            exhaustive = False
        best, accepted = None, 0
        for n_tried, pl in enumerate(pls[:ROUTE_LIMIT], 1):
            n_routed += 1
            try:
                st = route(pl, template, c)
            except (PinAccessError, RouteError) as e:
                reason = e.reason if hasattr(e, "reason") else type(e).__name__
                rejected[reason] += 1
                first_err.setdefault(type(e).__name__, e)
                continue
            score = (pin_metal_area(st, c), len(st.m2_reasons), wire_length(st))
            if best is None or score < best[0]:
                best = (score, st)
            accepted += 1
            if accepted >= ACCEPT_LIMIT:
                if len(pls) > n_tried:
                    exhaustive = False
                break
        if best is None:        # nothing routed at this width: the best-estimated few, harder
            for pl in pls[:HARD_LIMIT]:
                n_routed += 1
                try:
                    st = route(pl, template, c, effort=2)
                except (PinAccessError, RouteError) as e:
                    rejected[getattr(e, "reason", type(e).__name__)] += 1
                    continue
                best = ((pin_metal_area(st, c), len(st.m2_reasons), wire_length(st)), st)
                exhaustive = False
                break
        if progress:
            progress(c.name, n, len(pls), best is not None)
        if best is not None:
            return Result(c.name, best[1], n, min_n, n_orders, n_routed, rejected, exhaustive, time.time() - t0)
        if min_n is not None and n >= min_n + EXTRA_COLUMNS:
            break
    err = first_err.get("PinAccessError") or first_err.get("RouteError")
    why = f": {err}" if err else ""
    raise EulerError(f"{c.name}: no routable placement in {n_routed} candidates{why}")
