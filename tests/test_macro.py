"""Macros of our cells (CLKSWITCH): sources, netlist flattening, the Icarus model check and the
glitch bench's measurement (the flow, sign-off and the transistor bench run in `make clkswitch`)."""
import re
import shutil

import pytest

from mestick import glitch, macro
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


def test_crossings_and_schmitt():
    t = [0, 1, 2, 3, 4, 5, 6]
    v = [0, 1.2, 1.2, 0.5, 0.7, 0, 0]        # a dip below VDD/2 and back: 4 crossings, 2 Schmitt edges
    assert [round(x, 3) for x, _ in glitch.crossings(t, v, 0.6)] == [0.5, 2.857, 3.5, 4.143]
    assert glitch.schmitt_edges(t, v, 0.24, 0.96) == 2


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")
def test_model_equals_schematic_and_a_damaged_model_is_caught(tmpl, tmp_path):
    n, bad = macro.model_check(tmpl, clkswitch, tmp_path / "ok")
    assert n > 10000 and bad == 0
    damaged = clkswitch.model_verilog().replace("negedge I0", "posedge I0")
    n, bad = macro.model_check(tmpl, clkswitch, tmp_path / "bad", model=damaged)
    assert bad > 0
