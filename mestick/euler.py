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
3. Bound: depth-first branch-and-bound.  The lower
   bound of a partial order is columns so far + the larger of
     - max over rows of (fingers left + trails needed to cover them - 1 (+1 if
       the row's open end cannot continue any of them)); the trail count comes
       from the odd-degree nodes of each component of the remaining diffusion
       graph (Euler's theorem);
     - the joint bound: a column carries one gate net, so the sum over gate
       nets of max(P fingers left, N fingers left) with that gate.
   A state (column, fingers left, open ends) that cannot complete is
   remembered as dead; one that can remembers which of its children complete,
   so a second visit walks only those (the DFS order of the orders found is
   unchanged).  The search first finds the fewest columns C, then enumerates
   every order with C columns (C+1, ... if none of them routes).  It is
   exhaustive unless it visits NODE_LIMIT nodes in one column count or finds
   ORDER_LIMIT distinct orders; then it stops there and the result says
   `exhaustive=False`.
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
HARDEST_LIMIT = 2         # ... and then with the router's widest search (effort 3)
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
    memo: dict = field(default_factory=dict)    # caches the search keeps between column counts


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


def _enumerate(P: _Row, N: _Row, ncols: int, stats: dict, keys: list | None = None):
    """All orders with exactly ncols columns: lists of (p_move, n_move) per column.
    If `keys` is given, the _key of every order is appended to it (same index)."""
    found, seen = [], set()
    nodes = 0
    pgate = [ft.gate for ft in P.types]
    ngate = [ft.gate for ft in N.types]
    # (rem, end) -> the row's lower bound / its moves, None (a break) last: they do not
    # depend on ncols, so they live on the rows between column counts
    pbound, nbound = P.memo.setdefault("bound", {}), N.memo.setdefault("bound", {})
    pmoves, nmoves = P.memo.setdefault("moves", {}), N.memo.setdefault("moves", {})
    dead = set()     # states from which no order completes in ncols columns
    viable = {}      # state -> its children from which an order completes (once expanded)
    succ = P.memo.setdefault("succ", {})    # (rem, type index) -> rem after the move (either row)

    def after(rem, m):
        key = (rem, m[0])
        r = succ.get(key)
        if r is None:
            r = list(rem)
            r[m[0]] -= 1
            r = succ[key] = tuple(r)
        return r

    pzero, nzero = tuple(0 for _ in P.counts), tuple(0 for _ in N.counts)
    # joint bound: a column carries one gate net, so every gate net needs as many columns as
    # it has fingers left on the row that has more of them
    gates = sorted(set(pgate) | set(ngate))
    gi = {g: k for k, g in enumerate(gates)}
    pg_idx, ng_idx = [gi[g] for g in pgate], [gi[g] for g in ngate]
    pvec, nvec, joint = (P.memo.setdefault(k, {}) for k in ("pvec", "nvec", "joint"))   # P and N come as a pair

    def per_gate(rem, idx, cache):
        v = cache.get(rem)
        if v is None:
            v = [0] * len(gates)
            for ti, n in enumerate(rem):
                v[idx[ti]] += n
            v = cache[rem] = v
        return v

    def joint_bound(prem, nrem):
        key = (prem, nrem)
        jb = joint.get(key)
        if jb is None:
            a, b = per_gate(prem, pg_idx, pvec), per_gate(nrem, ng_idx, nvec)
            jb = joint[key] = sum(x if x > y else y for x, y in zip(a, b))
        return jb
    bounded = False

    def visit(col, prem, nrem, pend, nend, seq):
        """One DFS node: 1 if an order completes below it, 0 if none, None once bounded.
        The checks that end a node at once are made here, before any call below."""
        nonlocal nodes, bounded
        nodes += 1
        if nodes > NODE_LIMIT or len(found) >= ORDER_LIMIT:
            stats["bounded"] = bounded = True
            return 0
        if prem == pzero and nrem == nzero:
            if col == ncols:
                key = _key(P, N, seq)
                if key not in seen:
                    seen.add(key)
                    seen.add(_mirror_key(key))
                    found.append(list(seq))
                    if keys is not None:
                        keys.append(key)
                return 1
            return 0
        state = (col, prem, nrem, pend, nend)
        if state in dead:
            return 0
        kids = viable.get(state)
        if kids is not None:          # expanded before: only the children that complete
            for a, b, prem2, nrem2, pend2, nend2 in kids:
                seq.append((a, b))
                visit(col + 1, prem2, nrem2, pend2, nend2, seq)
                seq.pop()
                if bounded:
                    break
            return 1
        pk, nk = (prem, pend), (nrem, nend)
        bp = pbound.get(pk)
        if bp is None:
            bp = pbound[pk] = _row_bound(P.types, prem, pend)
        bn = nbound.get(nk)
        if bn is None:
            bn = nbound[nk] = _row_bound(N.types, nrem, nend)
        if col + (bp if bp > bn else bn) > ncols or col + joint_bound(prem, nrem) > ncols:
            dead.add(state)
            return 0
        pm = pmoves.get(pk)
        if pm is None:
            pm = pmoves[pk] = _moves(P, prem, pend) + [None]
        nm = nmoves.get(nk)
        if nm is None:
            nm = nmoves[nk] = _moves(N, nrem, nend) + [None]
        any_ok = 0
        col1 = col + 1
        kids = []
        for a in pm:
            if a is not None:
                ga, prem2, pend2 = pgate[a[0]], after(prem, a), a[2]
            else:
                ga, prem2, pend2 = None, prem, None
            for b in nm:
                if b is None:
                    if a is None:
                        continue        # a column empty on both rows buys nothing
                    nrem2, nend2 = nrem, None
                else:
                    if a is not None and ga != ngate[b[0]]:
                        continue        # split poly: no room for two gate contacts in a column
                    nrem2, nend2 = after(nrem, b), b[2]
                # a child that ends at once (dead, or over the bound) costs a node, not a call
                if prem2 != pzero or nrem2 != nzero:
                    child = (col1, prem2, nrem2, pend2, nend2)
                    if child in dead:
                        stop = True
                    else:
                        bp = pbound.get((prem2, pend2))
                        if bp is None:
                            bp = pbound[(prem2, pend2)] = _row_bound(P.types, prem2, pend2)
                        bn = nbound.get((nrem2, nend2))
                        if bn is None:
                            bn = nbound[(nrem2, nend2)] = _row_bound(N.types, nrem2, nend2)
                        stop = (col1 + (bp if bp > bn else bn) > ncols
                                or col1 + joint_bound(prem2, nrem2) > ncols)
                    if stop:
                        nodes += 1
                        if nodes > NODE_LIMIT or len(found) >= ORDER_LIMIT:
                            stats["bounded"] = bounded = True
                            return any_ok
                        dead.add(child)
                        continue
                seq.append((a, b))
                ok = visit(col1, prem2, nrem2, pend2, nend2, seq)
                seq.pop()
                if bounded:
                    return any_ok | ok
                if ok:
                    any_ok = 1
                    kids.append((a, b, prem2, nrem2, pend2, nend2))
        if any_ok:
            viable[state] = kids
        else:
            dead.add(state)
        return any_ok

    visit(0, P.counts, N.counts, None, None, [])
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
    pin_rejections: list = field(default_factory=list)   # (P order, N order, pin) rejected for pin access
    strict: bool = True             # access points clear of other nets' gate pads (see place)

    @property
    def candidates(self) -> int:
        return self.routed


def _estimate(pl: Placement) -> tuple:
    """Cheap pre-score: span of every net in columns, then breaks."""
    return _estimate_key((pl.p_gates, pl.n_gates, pl.p_diff, pl.n_diff))


def _estimate_key(key) -> tuple:
    """_estimate of an order given as its _key (gates and diffusion per row): no Placement built."""
    pg, ng, pd, nd = key
    where = {}
    for gates, diff in ((pg, pd), (ng, nd)):
        for i, g in enumerate(gates):
            if g:
                where.setdefault(g, []).append(2 * i + 1)
        for k, d in enumerate(diff):
            if d and d not in SUPPLIES:
                where.setdefault(d, []).append(2 * k)
    span = sum(max(v) - min(v) for v in where.values())
    breaks = sum(g is None for g in pg) + sum(g is None for g in ng)
    # pads: one per run of adjacent columns with one gate net; each blocks track 3 for crossings
    cols = [p or n for p, n in zip(pg, ng)]
    pads = sum(1 for i, g in enumerate(cols) if g and (i == 0 or cols[i - 1] != g))
    order = lambda gates: tuple(x if x is not None else "0" for x in gates)  # noqa: E731
    return (span + 6 * pads, breaks, order(pg), order(ng), tuple(x or "" for x in pd + nd))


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
    rejected, first_err, pin_rej = Counter(), {}, []
    n_orders = n_routed = 0
    exhaustive = True
    min_n = None
    for n in range(lo, hi + 1):
        stats = {}
        keys = []
        seqs = _enumerate(P, N, n, stats, keys)
        if stats.get("bounded"):
            exhaustive = False
        if not seqs:
            continue
        if min_n is None:
            min_n = n
        n_orders += len(seqs)
        # sort by the estimate; only the orders that will be routed become Placements
        ranked = sorted(range(len(seqs)), key=lambda x: _estimate_key(keys[x]))
        n_ranked = len(ranked)
        pls = [_placement(c.name, P, N, seqs[x]) for x in ranked[:max(ROUTE_LIMIT, HARD_LIMIT)]]
        if n_ranked > ROUTE_LIMIT:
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
                if isinstance(e, PinAccessError):
                    pin_rej.append((pl.order("p"), pl.order("n"), e.pin))
                continue
            score = (pin_metal_area(st, c), len(st.m2_reasons), wire_length(st))
            if best is None or score < best[0]:
                best = (score, st)
            accepted += 1
            if accepted >= ACCEPT_LIMIT:
                if n_ranked > n_tried:
                    exhaustive = False
                break
        # nothing routed at this width: the best-estimated few, harder (effort 2), then the
        # best-estimated of all with the router's widest search (effort 3)
        hard = [(pl, 2) for pl in pls[:HARD_LIMIT]] + [(pl, 3) for pl in pls[:HARDEST_LIMIT]]
        if best is None:
            for pl, effort in hard:
                n_routed += 1
                try:
                    st = route(pl, template, c, effort=effort)
                except (PinAccessError, RouteError) as e:
                    rejected[getattr(e, "reason", type(e).__name__)] += 1
                    if isinstance(e, PinAccessError):
                        pin_rej.append((pl.order("p"), pl.order("n"), e.pin))
                    continue
                best = ((pin_metal_area(st, c), len(st.m2_reasons), wire_length(st)), st)
                exhaustive = False
                break
        if progress:
            progress(c.name, n, n_ranked, best is not None)
        if best is not None:
            return Result(c.name, best[1], n, min_n, n_orders, n_routed, rejected, exhaustive,
                          time.time() - t0, pin_rej)
        if min_n is not None and n >= min_n + EXTRA_COLUMNS:
            break
    err = first_err.get("PinAccessError") or first_err.get("RouteError")
    why = f": {err}" if err else ""
    raise EulerError(f"{c.name}: no routable placement in {n_routed} candidates{why}")
