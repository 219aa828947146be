"""The functional check itself: the shared stimulus and port-order reading. The full 26 cells x 2
corners run is the `functional` make stage; its damage cases are tests/damage/test_functional_faults.py."""
import shutil
from pathlib import Path

import pytest

from conftest import CASES
from mestick import cells, functional, netlist



@pytest.fixture(autouse=True)
def _tools():
    """ngspice and Icarus are required: a missing one fails, named (never a skip; `make tools` names it too)."""
    missing = [t for t in ("ngspice", "iverilog", "vvp") if not shutil.which(t)]
    if missing:
        pytest.fail(f"required tool(s) not on PATH: {', '.join(missing)}")


def test_euler_walk_makes_every_single_input_change():
    for n in (1, 2, 3):
        walk = functional.euler_walk(n, 0)
        steps = list(zip(walk, walk[1:]))
        assert len(steps) == n * 2 ** n == len(set(steps))
        assert all(bin(a ^ b).count("1") == 1 for a, b in steps)


def test_same_vectors_for_both_simulators_start_at_init():
    v = functional.vectors(["D", "G", "RN"], {"G": 1, "RN": 0}, sequential=True)
    assert v[0] == {"D": 0, "G": 1, "RN": 0}
    assert len(v) == 2 * 24 + 1


def _export(name, tmpl, d):
    p = d / f"{name}.spice"
    p.write_text(netlist.to_spice(cells.build(name, tmpl)))
    return p


def test_good_latch_passes_typical(tmpl, tmp_path):
    c = cells.circuit("DLATRN_1", tmpl)
    r = functional.check(c, _export("DLATRN_1", tmpl, tmp_path), "tt", tmp_path / "run")
    assert r.ok, r.detail


def test_port_order_read_from_subckt_line(tmpl, tmp_path):
    """An extracted-style netlist (other port order, a substrate port, caps) runs unchanged."""
    r = functional.check(cells.circuit("CKINV_1", tmpl), CASES / "inv_reordered.spice", "tt", tmp_path / "run")
    assert r.ok, r.detail


def test_unknown_port_is_a_clear_error(tmpl, tmp_path):
    p = tmp_path / "CKINV_1.spice"
    p.write_text(".subckt CKINV_1 ZN A VDD VSS\n.ends\n")
    with pytest.raises(functional.FunctionalError, match="port 'A' is not a pin"):
        functional.check(cells.circuit("CKINV_1", tmpl), p, "tt", tmp_path / "run")


def test_missing_tool_is_named(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(functional.FunctionalError, match="'ngspice' is not on PATH"):
        functional.need_tools("ngspice")


def test_clock_gate_without_latch_is_refused(tmpl, tmp_path):
    """The stimulus moves E while CLK is high: a plain AND gate (no latch) must fail."""
    r = functional.check(cells.circuit("ICGP_1", tmpl), CASES / "icg_no_latch.spice", "tt", tmp_path / "run")
    assert not r.ok and r.kind == "logic"


def test_cli_unknown_cell(capsys):
    from mestick.__main__ import main
    assert main(["functional", "NOPE_1"]) == 2
    assert "unknown cell 'NOPE_1'" in capsys.readouterr().err


def test_spice_run_dir_keeps_the_kit_init_and_one_thread(tmp_path):
    """Every bench runs beside the kit's .spiceinit (its OSDI models) with one ngspice thread."""
    import os
    from mestick import ONE_THREAD, spice_run_dir
    kit = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    text = (spice_run_dir(tmp_path / "run") / ".spiceinit").read_text()
    assert text.startswith(kit.rstrip("\n"))
    assert text.rstrip().endswith(ONE_THREAD)
    assert ONE_THREAD not in (spice_run_dir(tmp_path / "default", one_thread=False) / ".spiceinit").read_text()
