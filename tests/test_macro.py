"""Macros of our cells (CLKSWITCH): sources, netlist flattening, the Icarus model check and the
glitch bench's measurement (the flow, sign-off and the transistor bench run in `make clkswitch`)."""
import re

import pytest

from mestick import damage, glitch, macro
from mestick.macros import clkswitch, get
from conftest import ROOT


def test_committed_sources_are_generated():
    assert macro.check_sources(clkswitch) == []


def test_unknown_macro_is_named():
    with pytest.raises(Exception, match="unknown macro 'NOPE'"):
        get("NOPE")


def test_instances_use_first_release_cells_and_their_pins(tmpl):
    from mestick import block, cells
    for cell, inst, pins in clkswitch.INSTANCES:
        assert cell in block.FIRST_RELEASE and cell != "CKMUX2_1", inst
        assert set(pins) == set(cells.circuit(cell, tmpl).port_names) - {"VDD", "VSS"}, inst


def test_every_net_has_one_driver_and_a_load():
    drivers, loads = {}, {}
    for cell, inst, pins in clkswitch.INSTANCES:
        for p, n in pins.items():
            (drivers if p in ("Z", "ZN", "Q") else loads).setdefault(n, []).append(inst)
    for n in clkswitch.wires() + clkswitch.OUTPUTS:
        assert len(drivers.get(n, [])) == 1, n
    for n in clkswitch.wires() + clkswitch.INPUTS:
        assert loads.get(n), n


def test_flat_cdl_expands_cells(tmpl):
    hier = """.SUBCKT INV ZN I VDD VSS
M0 ZN I VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
M1 ZN I VDD VDD sg13_lv_pmos m=1 w=1u l=0.13u ng=1
.ENDS
.SUBCKT top y a VDD VSS
Xu1 n a VDD VSS INV
Xu2 y n VDD VSS INV
.ENDS
"""
    flat = macro.flat_cdl(tmpl, hier, "top")
    assert flat.splitlines()[0] == ".SUBCKT top y a VDD VSS"
    assert "M0_u1 n a VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1" in flat
    assert "M1_u2 y n VDD VDD sg13_lv_pmos m=1 w=1u l=0.13u ng=1" in flat
    with pytest.raises(macro.MacroError, match="unknown cell"):
        macro.flat_cdl(tmpl, hier.replace("Xu2 y n VDD VSS INV", "Xu2 y n VDD VSS NAND"), "top")


def test_toggles_cover_every_phase_of_the_old_clock():
    tg = glitch.toggle_times()
    assert len(tg) == 2 * glitch.PHASES
    for k, t in enumerate(tg):
        assert glitch.phase(t, k % 2) == pytest.approx((k // 2 + 0.5) / glitch.PHASES, abs=1e-9)
    assert all(b - a > glitch.STEADY_NS for a, b in zip(tg, tg[1:]))


def test_runs_split_the_toggles_and_cover_every_phase():
    runs = [glitch.toggle_times(c) for c in range(glitch.chunks())]
    assert sum(map(len, runs)) == 2 * glitch.PHASES and glitch.CHUNK % 2 == 0
    for c, tg in enumerate(runs):
        for j, t in enumerate(tg):
            k = c * glitch.CHUNK + j
            assert glitch.phase(t, k % 2) == pytest.approx((k // 2 + 0.5) / glitch.PHASES, abs=1e-9)
        assert tg[0] - glitch.STEADY_NS >= glitch.ANALYSE_FROM_NS
    assert len(glitch.toggle_times(0, glitch.DAMAGE_TOGGLES)) == glitch.DAMAGE_TOGGLES


def _square(tend, per, cut_at=None, dip_at=None):
    """Z as a 0/1.2 V square wave of period per (ns), 10 ps samples, 40 ps edges."""
    t, z = [], []
    for i in range(int(tend * 100) + 1):
        x = i / 100
        ph = (x % per) / per
        v = 1.2 if 0.02 < ph < 0.5 else 0.0
        if dip_at is not None and abs(x - dip_at) < 0.015:
            v = 0.5                       # a dip across VDD/2 that a Schmitt reading does not see
        t.append(x)
        z.append(v)
    if cut_at is not None:                # the run ends in the middle of an edge
        t.append(t[-1] + 0.005)
        z.append(0.55)
    return t, z


def test_an_edge_cut_by_the_end_of_a_run_is_no_runt_but_a_dip_inside_is():
    t, z = _square(30.0, glitch.PERIODS[0], cut_at=True)
    t, z = glitch.rest_window(t, z, 1.2)
    assert t[0] >= glitch.ANALYSE_FROM_NS and z[-1] < 0.12
    assert glitch.schmitt_edges(t, z, 0.24, 0.96) == len(glitch.crossings(t, z, 0.6))
    t, z = glitch.rest_window(*_square(30.0, glitch.PERIODS[0], dip_at=20.25), 1.2)
    assert glitch.schmitt_edges(t, z, 0.24, 0.96) != len(glitch.crossings(t, z, 0.6))


def test_crossings_and_schmitt():
    t = [0, 1, 2, 3, 4, 5, 6]
    v = [0, 1.2, 1.2, 0.5, 0.7, 0, 0]        # a dip below VDD/2 and back: 4 crossings, 2 Schmitt edges
    assert [round(x, 3) for x, _ in glitch.crossings(t, v, 0.6)] == [0.5, 2.857, 3.5, 4.143]
    assert glitch.schmitt_edges(t, v, 0.24, 0.96) == 2


def test_model_equals_schematic_and_a_damaged_model_is_caught(tmpl, tmp_path):
    n, bad = macro.model_check(tmpl, clkswitch, tmp_path / "ok")
    assert n > 10000 and bad == 0
    damaged = clkswitch.model_verilog().replace("negedge I0", "posedge I0")
    n, bad = macro.model_check(tmpl, clkswitch, tmp_path / "bad", model=damaged)
    damage.record("CLKSWITCH model posedge I0", "Icarus model check", bad > 0, tmpl.name,
                  f"{bad} of {n} samples differ from the schematic")
    assert bad > 0
