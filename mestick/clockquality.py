"""Clock-quality figures of our cells beside the nearest sg13g2_stdcell cell, one bench for both.

    python -m mestick clockquality [CELLS...] [--extracted DIR]  ->  reports/clock_quality.md

With --extracted, our extracted netlists are measured on the same bench too (a second table), and
the clock power of each beside the kit peer's extracted netlist (a third table; below).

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

Clock power (with --extracted; a third table): our EXTRACTED netlist beside the kit peer's EXTRACTED
netlist (mestick.kitpeer.extract_peer: the kit cell cut out of the kit's GDS and extracted by the same
kpex 2.5D (CC) run as ours, measurement only, its geometry never reused), so both sides carry wiring.
Same bench (1.20 V, the clock arc of benches(): ramp SLEW, load LOAD, side inputs held), one lane of
its own (power_bench), so the delay figures above are not touched:
  * clock-pin capacitance cin = the charge the clock pin's source delivers over each half period of the
    clock (from 5 ps before an edge's ramp starts to 5 ps before the next edge's ramp starts), |Q|
    averaged over every edge of the window (rising and falling), / VDD;
  * energy per cycle = the energy drawn from VDD's source and from every input source (the clock, D,
    the held side inputs: -integral of v * i of each) over one clock period, the window opening 5 ps
    before the first measured clock ramp starts: gates, buffers, muxes and clock gates one clock period
    of 4 ns (one rise and one fall of the output); latches two enable periods of 8 ns with D toggling
    once in each while the latch is shut (Q rises in the first, falls in the second), halved: the
    energy per enable period with D toggling every period. It includes the load's C * VDD^2 per output
    rise and the leakage over the window, on both sides alike. The ideal ramp takes back on its falling
    edge the energy it gave the pin on the rising one: the clock net's driver spends cin * VDD^2 a
    cycle on top, which cin states.
"""
from __future__ import annotations

import os
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from . import MestickError
from .characterize import (CORNERS, INDEX_LOAD, INDEX_SLEW, KIT, CharacterizeError, Deck, Lane, Wave,
                           find_netlist, ramp, subckt_ports)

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
    if fam in ("ICGP", "ICGPT"):
        w = {"CLK": Wave(0, [(1.0, s), (3.0, s)]), "E": Wave(1)} | ({"TE": Wave(0)} if fam == "ICGPT" else {})
        return [("CLK->GCLK", w, [("r", 1.0, "GCLK", "rise"), ("f", 3.0, "GCLK", "fall")], 5.0)]
    if fam == "ICGN":
        # the enable latch opens while CLK = 1: E is first taken at the first CLK rise (GCLK stays high
        # through it), so the second clock period is measured (the kit peer, a positive gate, passes both)
        w = {"CLK": Wave(0, [(1.0, s), (3.0, s), (5.0, s), (7.0, s)]), "E": Wave(1)}
        return [("CLK->GCLK", w, [("r", 5.0, "GCLK", "rise"), ("f", 7.0, "GCLK", "fall")], 9.0)]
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


LATCHES = ("DLATP", "DLATN", "DLATRN")
EARLY = 0.005            # ns: a window opens this long before an edge's ramp starts


class PowerDeck(Deck):
    """characterize.Deck with one more measurement, "energy PIN A B": the energy (J) a source delivers into
    the cell over [A, B] (ns), -integral of v * i of VDD's source (PIN = VDD) or of an input's source. A
    behavioural source per measurement carries -v * i on a node of its own (connected to nothing else);
    every other measurement is Deck's."""

    def _meas(self, name, m, node, k):
        t = m.split()
        if t[0] != "energy":
            return super()._meas(name, m, node, k)
        src = f"VDD{k}" if t[1] == "VDD" else f"VI{k}_{t[1].lower()}"
        return (f"B{name} p{name} 0 V=-v({node[t[1]]})*i({src})\n"
                f".meas tran {name} integ v(p{name}) from={float(t[2]):.6g}n to={float(t[3]):.6g}n")


def power_bench(cell: str):
    """The clock-power stimulus of `cell`: (clock pin, waves in OUR pin names, (t0, t1) window in ns,
    clock periods in the window, output events, tstop). The clock arc of benches() (first arc: CKMUX2's
    I0->Z), the window opening EARLY before the first measured clock ramp starts and lasting whole periods
    of the stimulus, so the cell ends it in the state it started it in."""
    label, waves, events, tstop = benches(cell)[0]
    clk = label.split("->")[0]
    w = {p: Wave(v.init, list(v.edges)) for p, v in waves.items()}
    t0 = min(t50 for _, t50, _, _ in events) - ramp(SLEW) / 2 - EARLY
    if cell.rsplit("_", 1)[0] in LATCHES:
        # benches(): the enable opens at 2.0 and 6.0 ns (shuts at 4.0), D rises at 1.2 and falls at 4.8 ns
        # while the latch is shut. One more shut edge (8.0) and D's next rise (9.2 = 1.2 + 8) complete two
        # enable periods from 2.0 to 10.0 ns: D toggles once in each, Q rises at 2.0 and falls at 6.0 ns.
        w[clk].edges.append((8.0, SLEW))
        w["D"].edges.append((9.2, w["D"].edges[0][1]))
        return clk, w, (t0, t0 + 8.0), 2, events, 10.0
    # the measured clock edges rise, then fall 2 ns later: one period is 4 ns (the output rises and falls once)
    return clk, w, (t0, t0 + 4.0), 1, events, tstop


def clock_power(netlist: Path, subckt: str, ports: list[str], pinmap: dict, tie: dict, cell: str) -> dict:
    """{"cin_ff", "energy_fj", "energy_vdd_fj", "energy_in_fj"} of `subckt` on the clock-power bench of our
    `cell` (module docstring), mos_tt 25 C VDD_NOM."""
    clk, waves, (t0, t1), cycles, events, tstop = power_bench(cell)
    w = {pinmap.get(p, p): wv for p, wv in waves.items()} | {p: Wave(v) for p, v in tie.items()}
    w = {p: wv for p, wv in w.items() if p in ports}     # a pin of ours the kit cell lacks (TE) has no source
    kclk = pinmap.get(clk, clk)
    meas = {}
    edges = sorted(t50 for t50, _ in waves[clk].edges if t0 <= t50 - ramp(SLEW) / 2 - EARLY < t1)
    starts = [t50 - ramp(SLEW) / 2 - EARLY for t50 in edges] + [t1]
    for n, (a, b) in enumerate(zip(starts, starts[1:])):
        meas[f"q{n}"] = f"charge {kclk} {a:.6g} {b:.6g}"
    for p in ["VDD", *w]:
        meas[f"e.{p}"] = f"energy {p} {t0:.6g} {t1:.6g}"
    for ev, t50, out, d in events:
        meas[f"x.{ev}"] = f"cross {pinmap.get(out, out)} 0.5 {d} {t50 - 0.1}"
    outs = sorted({pinmap.get(o, o) for _, _, o, _ in events})
    for o in outs:
        meas[f"o0.{o}"], meas[f"o1.{o}"] = f"at {o} {t0:.6g}", f"at {o} {t1:.6g}"
    deck = PowerDeck(netlist, subckt, ports, CORNERS["typ_1p20V_25C"], vdd=VDD_NOM)
    deck.add(Lane(w, LOAD, meas))
    r = deck.run(tstop, 0.005)[0]
    missing = [k for k in meas if k not in r]
    if missing:
        raise ClockQualityError(f"{subckt}: clock-power bench lacks {', '.join(missing)}")
    for ev, t50, out, d in events:
        if not t0 < r[f"x.{ev}"] < t1:
            raise ClockQualityError(f"{subckt}: the output did not switch ({ev}) inside the clock-power window")
    for o in outs:
        if abs(r[f"o1.{o}"] - r[f"o0.{o}"]) > 0.1:
            raise ClockQualityError(f"{subckt}: {o} ends the clock-power window at {r[f'o1.{o}']:.2f} VDD, "
                                    f"began it at {r[f'o0.{o}']:.2f} VDD: not one whole period")
    e_vdd = r["e.VDD"] / cycles * 1e15
    e_in = sum(r[f"e.{p}"] for p in w) / cycles * 1e15
    return {"cin_ff": sum(abs(r[f"q{n}"]) for n in range(len(edges))) / len(edges) / VDD_NOM * 1e15,
            "energy_fj": e_vdd + e_in, "energy_vdd_fj": e_vdd, "energy_in_fj": e_in, "clock": clk}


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


def kit_extracted(kit: str, kit_pex: Path | None = None) -> Path:
    """The kit cell's extracted netlist (mestick.kitpeer.extract_peer: made once, into `kit_pex` or
    build/kit/pex)."""
    from .kitpeer import extract_peer
    return extract_peer(kit, kit_pex)


def cell_figures(job):
    cell, netlists, extracted, kit_pex = job
    try:
        f, ports = find_netlist(netlists, cell)
        ours = figures(f, cell, ports, {}, {}, cell)
        peer = PEERS[cell]
        kports = subckt_ports(KIT_SPICE, peer.kit)
        kit = figures(KIT_SPICE, peer.kit, kports, peer.pins, peer.tie, cell)
        if extracted is not None:
            fx, xports = find_netlist(extracted, cell)
            ours["extracted"] = figures(fx, cell, xports, {}, {}, cell)
            ours["power"] = clock_power(fx, cell, xports, {}, {}, cell)
            kx = kit_extracted(peer.kit, kit_pex)
            kit["power"] = clock_power(kx, peer.kit, subckt_ports(kx, peer.kit), peer.pins, peer.tie, cell)
    except MestickError as e:
        return cell, None, None, str(e)
    return cell, ours, kit, None


def _pct(x):
    return "–" if x is None else f"{x:.1f}"


# the clock-power table: (header, kind) per column; mestick.views compares each column by its kind
POWER_COLUMNS = (("cell", None), ("clock pin", None), ("kit cell", None),
                 ("cin fF ours", "cin"), ("kit", "cin"), ("ratio", "cin_ratio"),
                 ("energy fJ/cycle ours", "energy"), ("kit", "energy"), ("ratio", "energy_ratio"))
CIN_DIGITS, ENERGY_DIGITS, RATIO_DIGITS = 3, 2, 3      # decimals printed: fF, fJ, ours / kit


def power_row(cell: str, ours: dict, kit: dict) -> str:
    o, k = ours["power"], kit["power"]
    return (f"| {cell} | {o['clock']} | {PEERS[cell].kit} "
            f"| {o['cin_ff']:.{CIN_DIGITS}f} | {k['cin_ff']:.{CIN_DIGITS}f} | {o['cin_ff'] / k['cin_ff']:.{RATIO_DIGITS}f} "
            f"| {o['energy_fj']:.{ENERGY_DIGITS}f} | {k['energy_fj']:.{ENERGY_DIGITS}f} "
            f"| {o['energy_fj'] / k['energy_fj']:.{RATIO_DIGITS}f} |")


def power_text(rows) -> list[str]:
    """The clock-power table and what it measures."""
    return ["", "Clock power: our extracted netlist (klayout-pex 2.5D, build/<t>/pex) beside the kit cell's "
            "extracted netlist: mestick/kitpeer.py cuts the kit cell out of the kit's GDS and extracts it with the "
            "same kpex 2.5D (CC) run as ours (measurement only, its geometry is never reused), so both sides "
            "carry wiring. The bench above (mos_tt, 25 C, "
            f"{VDD_NOM:.2f} V, the clock arc's {SLEW * 1000:.1f} ps ramp and {LOAD * 1000:.1f} fF load, side inputs "
            "held), in a simulation of its own (mestick/clockquality.py, not the sizing's bench).", "",
            "- cin: the charge the clock pin's source delivers over each half period of the clock (from 5 ps before "
            "an edge's ramp starts to 5 ps before the next one's), |Q| averaged over the rising and falling edges "
            f"of the window, / {VDD_NOM:.2f} V;",
            "- energy per cycle: drawn from VDD's source and every input source (clock, D, held inputs; "
            "-integral of v * i) over one clock period of 4 ns from 5 ps before the clock's first ramp (the output "
            "rises and falls once); latches (DLAT*): two enable periods of 8 ns with D toggling once in each "
            "while the latch is shut (Q rises, then falls), halved: per enable period with D toggling every "
            f"period. Both sides include the load's C * VDD^2 ({LOAD * 1e3 * VDD_NOM ** 2:.1f} fJ per output rise) "
            "and the leakage over the window; the ideal ramp takes back on its falling edge what it gave the pin "
            "on the rising one, so the clock net's driver spends cin * VDD^2 a cycle on top;",
            "- ratio: ours / kit.", "",
            "| " + " | ".join(h for h, _ in POWER_COLUMNS) + " |", "|---" * len(POWER_COLUMNS) + "|",
            *(power_row(cell, ours, kit) for cell, ours, kit in rows)]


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
                "in lib/ is characterized from. The kit's delays are from its SPICE netlist only, so the table "
                "above stays the like-for-like comparison of delays (the clock-power table below has both sides "
                "extracted).", "",
                "| cell | arc | extracted r/f ps | rise/fall % | paths % | supply %/50 mV |", "|---|---|---|---|---|---|"]
        for cell, ours, kit in rows:
            x = ours["extracted"]
            arc = next(iter(x["arcs"]))
            o = x["arcs"][arc]
            out.append(f"| {cell} | {arc} | {o['r']:.1f} / {o['f']:.1f} | {_pct(x['rise_fall_pct'])} "
                       f"| {_pct(x.get('path_pct'))} | {_pct(x['supply_pct_per_50mV'])} |")
    if all("power" in ours for _, ours, _ in rows) and rows:
        out += power_text(rows)
    out += ["", f"Run time: {minutes:.1f} min."]
    return "\n".join(out) + "\n"


def _extract_kit(job):
    kit, kit_pex = job
    try:
        kit_extracted(kit, kit_pex)
        return kit, None
    except MestickError as e:
        return kit, str(e)


def main(netlists: Path, out: Path, cells=None, jobs=None, log=print, extracted: Path | None = None,
         kit_pex: Path | None = None):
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
        if extracted is not None:          # each kit peer extracted once, before the benches (peers are shared)
            for kit, err in pool.imap_unordered(_extract_kit, [(k, kit_pex) for k in sorted({PEERS[c].kit for c in names})]):
                if err:
                    raise ClockQualityError(f"kit peer {kit} not extracted: {err}")
        for i, (cell, ours, kit, err) in enumerate(pool.imap_unordered(
                cell_figures, [(c, netlists, extracted, kit_pex) for c in names]), 1):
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
