"""The clock-power figures of mestick/clockquality.py (clock-pin capacitance, energy per cycle) against an
independent ngspice deck written here by hand (its own sources, windows and .meas lines, no code of
mestick's bench), on kit cells' SPICE netlists: a combinational cell and a latch (two enable periods,
halved)."""
import os
import re
import subprocess

import pytest

from mestick import spice_run_dir
from mestick import clockquality as Q
from mestick.characterize import KIT, subckt_ports

KIT_SPICE = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
VDD = 1.2
R = 0.0966 / 0.8               # ns: 0-100 % of the 96.6 ps (10-90 %) clock ramp
RD = 0.05 / 0.8                # ns: D's ramp in the latch bench
AGREE = 1e-3                   # relative: two decks of one circuit, different node names and element order


def _pwl(init, edges):
    """edges: [(t50, 0-100 ramp)] ns, alternating from `init` (0/1)."""
    pts, lv = [(0.0, init)], init
    for t50, r in edges:
        pts += [(t50 - r / 2, lv), (t50 + r / 2, 1 - lv)]
        lv = 1 - lv
    return "PWL(" + " ".join(f"{t:.6f}n {v * VDD:g}" for t, v in pts) + ")"


def _by_hand(tmp_path, subckt, conn, sources, load_node, halves, window, tstop, periods):
    """conn: the instance's nodes in port order; sources: {node: pwl or level}. Returns (cin fF, energy fJ)."""
    lines = ["* clock power by hand", ".lib cornerMOSlv.lib mos_tt", f".include {KIT_SPICE}", ".temp 25",
             ".options nopage noacct trtol=0.5 reltol=3e-5", f"Vsup vdd 0 {VDD}", "Vgnd vss 0 0",
             f"Xdut {' '.join(conn)} {subckt}", f"Cload {load_node} 0 23.4f"]
    for node, src in sources.items():
        lines.append(f"Vsrc_{node} {node} 0 {src}")
    a, b = window
    lines += ["Bp_sup p_sup 0 V=-v(vdd)*i(Vsup)", f".meas tran e_sup integ v(p_sup) from={a}n to={b}n"]
    for node in sources:
        lines += [f"Bp_{node} p_{node} 0 V=-v({node})*i(Vsrc_{node})",
                  f".meas tran e_{node} integ v(p_{node}) from={a}n to={b}n"]
    clk = next(iter(sources))
    for n, (x, y) in enumerate(halves):
        lines.append(f".meas tran q{n} integ i(Vsrc_{clk}) from={x}n to={y}n")
    lines += [f".tran 0.005n {tstop}n", ".end"]
    run = spice_run_dir(tmp_path / "hand")
    (run / "deck.sp").write_text("\n".join(lines) + "\n")
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True,
                       env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    got = {k: float(v) for k, v in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)}
    assert p.returncode == 0 and "e_sup" in got, p.stdout[-2000:] + p.stderr[-2000:]
    cin = sum(abs(got[f"q{n}"]) for n in range(len(halves))) / len(halves) / VDD * 1e15
    energy = (got["e_sup"] + sum(got[f"e_{n}"] for n in sources)) / periods * 1e15
    return cin, energy


def test_clock_power_of_an_inverter_agrees_with_a_deck_written_by_hand(tmp_path):
    p = Q.PEERS["CKINV_1"]
    ours = Q.clock_power(KIT_SPICE, p.kit, subckt_ports(KIT_SPICE, p.kit), p.pins, p.tie, "CKINV_1")
    t0 = 1.0 - R / 2 - 0.005                          # clock rises at 1.0, falls at 3.0 ns: one 4 ns period
    cin, energy = _by_hand(tmp_path, p.kit, ["y", "a", "vdd", "vss"],   # sg13g2_inv_1 Y A VDD VSS
                           {"a": _pwl(0, [(1.0, R), (3.0, R)])}, "y",
                           [(t0, t0 + 2), (t0 + 2, t0 + 4)], (t0, t0 + 4), 5.0, 1)
    assert ours["cin_ff"] == pytest.approx(cin, rel=AGREE)
    assert ours["energy_fj"] == pytest.approx(energy, rel=AGREE)
    # the load's C VDD^2 (33.7 fJ) and the inverter's own share: an energy of the right size
    assert 33.7 < ours["energy_fj"] < 60 and 1 < ours["cin_ff"] < 10


def test_clock_power_of_a_latch_agrees_with_a_deck_written_by_hand(tmp_path):
    p = Q.PEERS["DLATP_1"]
    ours = Q.clock_power(KIT_SPICE, p.kit, subckt_ports(KIT_SPICE, p.kit), p.pins, p.tie, "DLATP_1")
    t0 = 2.0 - R / 2 - 0.005                          # the enable opens at 2.0 and 6.0, shuts at 4.0 and 8.0
    gate = _pwl(1, [(0.5, R), (2.0, R), (4.0, R), (6.0, R), (8.0, R)])
    d = _pwl(0, [(1.2, RD), (4.8, RD), (9.2, RD)])
    cin, energy = _by_hand(tmp_path, p.kit, ["q", "d", "gate", "vdd", "vss"],   # sg13g2_dlhq_1 Q D GATE VDD VSS
                           {"gate": gate, "d": d}, "q",
                           [(t0 + 2 * k, t0 + 2 * k + 2) for k in range(4)], (t0, t0 + 8), 10.0, 2)
    assert ours["cin_ff"] == pytest.approx(cin, rel=AGREE)
    assert ours["energy_fj"] == pytest.approx(energy, rel=AGREE)


def test_power_bench_windows_are_whole_periods():
    clk, w, (t0, t1), cycles, events, tstop = Q.power_bench("DLATN_1")
    assert clk == "GN" and cycles == 2 and t1 - t0 == pytest.approx(8.0) and t1 <= tstop
    assert w["GN"].level_after() == w["GN"].init ^ 1 and len(w["D"].edges) == 3
    clk, w, (t0, t1), cycles, events, tstop = Q.power_bench("ICGN_1")    # the second clock period
    assert clk == "CLK" and cycles == 1 and t0 > 4.0 and t1 - t0 == pytest.approx(4.0) and t1 <= tstop
    for cell in ("CKINV_1", "CKBUF_2", "CKNAND2_1", "CKMUX2_1", "ICGP_1", "ICGPT_1"):
        clk, w, (t0, t1), cycles, events, tstop = Q.power_bench(cell)
        assert cycles == 1 and t1 - t0 == pytest.approx(4.0) and t1 <= tstop, cell
        assert all(t0 < t50 < t1 for _, t50, _, _ in events), cell


def test_power_deck_measures_a_source_energy_through_a_behavioural_source(tmp_path):
    d = Q.PowerDeck(KIT_SPICE, "sg13g2_inv_1", ["Y", "A", "VDD", "VSS"], Q.CORNERS["typ_1p20V_25C"])
    d.add(Q.Lane({"A": Q.Wave(0, [(1.0, 0.1)])}, 0.01, {"e": "energy VDD 0.5 2", "ea": "energy A 0.5 2",
                                                         "q": "charge A 0.5 2"}))
    text, keys = d.text(3.0, 0.01)
    assert re.search(r"^Bm0_0 pm0_0 0 V=-v\(k0_vdd\)\*i\(VDD0\)$", text, re.M)
    assert re.search(r"^\.meas tran m0_0 integ v\(pm0_0\) from=0\.5n to=2n$", text, re.M)
    assert re.search(r"^Bm0_1 pm0_1 0 V=-v\(k0_a\)\*i\(VI0_a\)$", text, re.M)
    assert ".meas tran m0_2 integ i(VI0_a)" in text
