"""Clock-quality figures of our cells beside the nearest sg13g2_stdcell cell, one bench for both.

    python -m mestick clockquality [CELLS...] [--extracted DIR]  ->  reports/clock_quality.md

With --extracted, our extracted netlists are measured on the same bench too (a second table).

The kit cell is simulated from the kit's own SPICE netlist
(libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice) through the same ngspice
deck builder as ours (mestick.characterize.Deck), not read from its Liberty.

Bench: mos_tt, 25 C; the clock input driven by an ideal linear ramp of 96.6 ps
(10-90 %), the output loaded with 23.4 fF (INDEX_SLEW[1], INDEX_LOAD[1]); delays 50-50 %.
Figures:
  * rise/fall mismatch = |t_rise - t_fall| / mean(t_rise, t_fall) of the clock arc;
  * on CKMUX2: I0->Z versus I1->Z mismatch = |d(I0) - d(I1)| / mean, d = mean of rise and fall;
  * supply sensitivity = delay change per 50 mV supply step around 1.20 V:
    (d(1.15 V) - d(1.25 V)) / 2 / d(1.20 V), d = mean of rise and fall.
"""
from __future__ import annotations

import os
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from . import MestickError
from .characterize import (CORNERS, INDEX_LOAD, INDEX_SLEW, KIT, CharacterizeError, Deck, Lane, Wave,
                           find_netlist, subckt_ports)

KIT_SPICE = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SLEW, LOAD = INDEX_SLEW[1], INDEX_LOAD[1]
VDD_NOM, VDD_STEP = 1.20, 0.05


class ClockQualityError(MestickError):
    pass


@dataclass(frozen=True)
class Peer:
    kit: str              # kit cell
    pins: dict            # our pin -> kit pin
    tie: dict             # kit pins we do not have, held at a level


def _p(kit, pins, **tie):
    return Peer(kit, pins, tie)


INV, BUF = {"I": "A", "ZN": "Y"}, {"I": "A", "Z": "X"}
PEERS = {
    **{f"CKINV_{d}": _p(f"sg13g2_inv_{d}", INV) for d in (1, 2, 4, 8)},
    **{f"CKBUF_{d}": _p(f"sg13g2_buf_{d}", BUF) for d in (1, 2, 4, 8)},
    "CKNAND2_1": _p("sg13g2_nand2_1", {"A1": "A", "A2": "B", "ZN": "Y"}),
    "CKMUX2_1": _p("sg13g2_mux2_1", {"I0": "A0", "I1": "A1", "S": "S", "Z": "X"}),
    "CKMUX2_2": _p("sg13g2_mux2_2", {"I0": "A0", "I1": "A1", "S": "S", "Z": "X"}),
    "DLATP_1": _p("sg13g2_dlhq_1", {"D": "D", "G": "GATE", "Q": "Q"}),
    "DLATP_2": _p("sg13g2_dlhq_1", {"D": "D", "G": "GATE", "Q": "Q"}),
    "DLATN_1": _p("sg13g2_dllrq_1", {"D": "D", "GN": "GATE_N", "Q": "Q"}, RESET_B=1),
    "DLATRN_1": _p("sg13g2_dlhrq_1", {"D": "D", "G": "GATE", "RN": "RESET_B", "Q": "Q"}),
    "ICGP_1": _p("sg13g2_lgcp_1", {"CLK": "CLK", "E": "GATE", "GCLK": "GCLK"}),
    "ICGP_2": _p("sg13g2_lgcp_1", {"CLK": "CLK", "E": "GATE", "GCLK": "GCLK"}),
    "ICGPT_1": _p("sg13g2_lgcp_1", {"CLK": "CLK", "E": "GATE", "GCLK": "GCLK"}),
    # the kit has no negative-edge gate: its one clock gate is the nearest (CLK->GCLK with E = 1)
    "ICGN_1": _p("sg13g2_lgcp_1", {"CLK": "CLK", "E": "GATE", "GCLK": "GCLK"}),
}


def benches(cell: str):
    """[(arc label, waves in OUR pin names, [(event, t50, out pin, out dir)], tstop)] of the clock arcs."""
    fam = cell.rsplit("_", 1)[0]
    s = SLEW
    if fam in ("CKINV", "CKBUF", "CKNAND2"):
        inp, out = {"CKINV": ("I", "ZN"), "CKBUF": ("I", "Z"), "CKNAND2": ("A1", "ZN")}[fam]
        inv = fam != "CKBUF"
        w = {inp: Wave(0, [(1.0, s), (3.0, s)])} | ({"A2": Wave(1)} if fam == "CKNAND2" else {})
        return [(f"{inp}->{out}", w, [("r" if not inv else "f", 1.0, out, "fall" if inv else "rise"),
                                      ("f" if not inv else "r", 3.0, out, "rise" if inv else "fall")], 5.0)]
    if fam == "CKMUX2":
        out = []
        for pin, sel, other in (("I0", 0, "I1"), ("I1", 1, "I0")):
            w = {pin: Wave(0, [(1.0, s), (3.0, s)]), "S": Wave(sel), other: Wave(0)}
            out.append((f"{pin}->Z", w, [("r", 1.0, "Z", "rise"), ("f", 3.0, "Z", "fall")], 5.0))
        return out
    if fam in ("DLATP", "DLATN", "DLATRN"):
        en, o = ("GN", 0) if fam == "DLATN" else ("G", 1)
        w = {en: Wave(o, [(0.5, s), (2.0, s), (4.0, s), (6.0, s)]), "D": Wave(0, [(1.2, 0.05), (4.8, 0.05)])}
        if fam == "DLATRN":
            w["RN"] = Wave(1)
        return [(f"{en}->Q", w, [("r", 2.0, "Q", "rise"), ("f", 6.0, "Q", "fall")], 8.0)]
    if fam in ("ICGP", "ICGPT", "ICGN"):
        w = {"CLK": Wave(0, [(1.0, s), (3.0, s)]), "E": Wave(1)} | ({"TE": Wave(0)} if fam == "ICGPT" else {})
        return [("CLK->GCLK", w, [("r", 1.0, "GCLK", "rise"), ("f", 3.0, "GCLK", "fall")], 5.0)]
    raise ClockQualityError(f"{cell}: no clock-quality bench for family {fam}")


def measure(netlist: Path, subckt: str, ports: list[str], pinmap: dict, tie: dict, cell: str, vdd: float):
    """{arc: {"r": rise delay ps, "f": fall delay ps}} of `subckt` on the bench of our `cell`."""
    deck = Deck(netlist, subckt, ports, CORNERS["typ_1p20V_25C"], vdd=vdd)
    arcs = benches(cell)
    for label, waves, events, tstop in arcs:
        w = {pinmap.get(p, p): wv for p, wv in waves.items()} | {p: Wave(v) for p, v in tie.items()}
        meas = {ev: f"cross {pinmap.get(out, out)} 0.5 {d} {t50 - 0.1}" for ev, t50, out, d in events}
        deck.add(Lane(w, LOAD, meas))
    res = deck.run(max(a[3] for a in arcs), 0.005)
    out = {}
    for (label, waves, events, tstop), r in zip(arcs, res):
        d = {}
        for ev, t50, o, dr in events:
            if ev not in r:
                raise ClockQualityError(f"{subckt}: {label} output did not switch at {vdd} V")
            d[ev] = (r[ev] - t50) * 1000
        out[label] = d
    return out


def figures(netlist: Path, subckt: str, ports, pinmap, tie, cell):
    by_v = {v: measure(netlist, subckt, ports, pinmap, tie, cell, v)
            for v in (VDD_NOM - VDD_STEP, VDD_NOM, VDD_NOM + VDD_STEP)}
    nom = by_v[VDD_NOM]
    f = {"arcs": nom}
    first = next(iter(nom))
    r, fl = nom[first]["r"], nom[first]["f"]
    f["rise_fall_pct"] = abs(r - fl) / ((r + fl) / 2) * 100

    def mean(v, a):
        return (by_v[v][a]["r"] + by_v[v][a]["f"]) / 2
    f["supply_pct_per_50mV"] = (mean(VDD_NOM - VDD_STEP, first) - mean(VDD_NOM + VDD_STEP, first)) / 2 \
        / mean(VDD_NOM, first) * 100
    if len(nom) == 2:
        a, b = list(nom)
        da, db = mean(VDD_NOM, a), mean(VDD_NOM, b)
        f["path_pct"] = abs(da - db) / ((da + db) / 2) * 100
    return f


def cell_figures(job):
    cell, netlists, extracted = job
    try:
        f, ports = find_netlist(netlists, cell)
        ours = figures(f, cell, ports, {}, {}, cell)
        if extracted is not None:
            fx, xports = find_netlist(extracted, cell)
            ours["extracted"] = figures(fx, cell, xports, {}, {}, cell)
        peer = PEERS[cell]
        kports = subckt_ports(KIT_SPICE, peer.kit)
        kit = figures(KIT_SPICE, peer.kit, kports, peer.pins, peer.tie, cell)
    except MestickError as e:
        return cell, None, None, str(e)
    return cell, ours, kit, None


def _pct(x):
    return "–" if x is None else f"{x:.1f}"


def report(rows, minutes: float) -> str:
    out = ["# Clock quality: mestick cells beside the nearest sg13g2_stdcell cell", "",
           "Written by `python -m mestick clockquality` (mestick/clockquality.py). "
           "One bench for both cells: our pre-layout SPICE netlist and the kit's own SPICE netlist "
           "(libs.ref/sg13g2_stdcell/spice), ngspice, mos_tt, 25 C, ideal linear input ramp "
           f"{SLEW * 1000:.1f} ps (10-90 %), {LOAD * 1000:.1f} fF load, delays 50-50 %.", "",
           "- rise/fall: |t_rise - t_fall| / mean of the clock arc (delays in ps: rise / fall);",
           "- paths: CKMUX2 I0->Z versus I1->Z, |d(I0) - d(I1)| / mean (d = mean of rise and fall);",
           f"- supply: delay change per {VDD_STEP * 1000:.0f} mV step around {VDD_NOM:.2f} V, "
           f"(d({VDD_NOM - VDD_STEP:.2f} V) - d({VDD_NOM + VDD_STEP:.2f} V)) / 2 / d({VDD_NOM:.2f} V).", "",
           "Our cells are pre-layout (no wiring parasitics) and the kit's SPICE netlists are schematic-level too, "
           "so the comparison is like for like.", "",
           "| cell | arc | ours r/f ps | kit cell | kit r/f ps | rise/fall % ours | kit | paths % ours | kit "
           "| supply %/50 mV ours | kit |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell, ours, kit in rows:
        arc = next(iter(ours["arcs"]))
        o, k = ours["arcs"][arc], kit["arcs"][next(iter(kit["arcs"]))]
        out.append(f"| {cell} | {arc} | {o['r']:.1f} / {o['f']:.1f} | {PEERS[cell].kit} | {k['r']:.1f} / {k['f']:.1f} "
                   f"| {_pct(ours['rise_fall_pct'])} | {_pct(kit['rise_fall_pct'])} "
                   f"| {_pct(ours.get('path_pct'))} | {_pct(kit.get('path_pct'))} "
                   f"| {_pct(ours['supply_pct_per_50mV'])} | {_pct(kit['supply_pct_per_50mV'])} |")
    if all("extracted" in ours for _, ours, _ in rows) and rows:
        out += ["", "Our extracted cells (klayout-pex 2.5D, build/<t>/pex) on the same bench: what the Liberty "
                "in lib/ is characterized from. The kit has no extracted netlists, so the table above stays "
                "the like-for-like comparison.", "",
                "| cell | arc | extracted r/f ps | rise/fall % | paths % | supply %/50 mV |", "|---|---|---|---|---|---|"]
        for cell, ours, kit in rows:
            x = ours["extracted"]
            arc = next(iter(x["arcs"]))
            o = x["arcs"][arc]
            out.append(f"| {cell} | {arc} | {o['r']:.1f} / {o['f']:.1f} | {_pct(x['rise_fall_pct'])} "
                       f"| {_pct(x.get('path_pct'))} | {_pct(x['supply_pct_per_50mV'])} |")
    out += ["", f"Run time: {minutes:.1f} min."]
    return "\n".join(out) + "\n"


def main(netlists: Path, out: Path, cells=None, jobs=None, log=print, extracted: Path | None = None):
    import multiprocessing as mp
    names = [c for c in (cells or PEERS) if c in PEERS]
    missing = [c for c in (cells or []) if c not in PEERS]
    if missing:
        raise ClockQualityError(f"no kit peer for {', '.join(missing)}; cells with one: {', '.join(PEERS)}")
    names = [c for c in names if (Path(netlists) / f"{c}.spice").exists() or cells]
    if not names:
        raise ClockQualityError(f"no netlists of cells with a kit peer in {netlists}")
    t0 = time.time()
    jobs = jobs or int(os.environ.get("JOBS", os.cpu_count() or 1))
    rows, errors = {}, []
    with mp.get_context("fork").Pool(min(jobs, len(names))) as pool:
        for i, (cell, ours, kit, err) in enumerate(pool.imap_unordered(cell_figures, [(c, netlists, extracted) for c in names]), 1):
            log(f"[{i}/{len(names)}] {cell}: {'ok' if err is None else 'FAILED: ' + err}", flush=True)
            if err:
                errors.append(err)
            else:
                rows[cell] = (cell, ours, kit)
    if errors:
        raise ClockQualityError(f"{len(errors)} cell(s) failed; first: {errors[0]}")
    text = report([rows[c] for c in names], (time.time() - t0) / 60)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.")
    with os.fdopen(fd, "w") as fh:
        fh.write(text)
    os.replace(tmp, out)
    log(f"wrote {out}")
    return rows
