"""klayout-pex extraction (mestick/extract.py) on a tiny inverter drawn by tests/cases/draw_inv.py."""
import sys

import pytest

from conftest import CASES
from mestick import extract

sys.path.insert(0, str(CASES))
import draw_inv  # noqa: E402


@pytest.fixture(scope="module")
def tinv(tmp_path_factory):
    d = tmp_path_factory.mktemp("tinv")
    cdl = draw_inv.draw(d / "TINV.gds")
    (d / "TINV.cdl").write_text(cdl)
    return d


def test_extract_reorders_ports_and_keeps_devices(tinv):
    out = extract.extract("TINV", tinv / "TINV.gds", tinv / "TINV.cdl", tinv / "pex" / "TINV.spice",
                          port_order=["Y", "A", "VDD", "VSS"])
    text = out.read_text()
    assert extract.subckt_ports(text, "TINV") == ["Y", "A", "VDD", "VSS"]
    body = text.splitlines()
    assert sum("sg13_lv_nmos" in ln for ln in body) == 1
    assert sum("sg13_lv_pmos" in ln for ln in body) == 1
    caps = [ln for ln in body if ln.startswith("C")]
    assert caps, "2.5D extraction gave no capacitors"
    assert not list((tinv / "pex").glob(".*part")), "temporary file left behind"


def test_lvs_mismatch_is_refused(tinv):
    bad = tinv / "TINV_bad.cdl"
    bad.write_text((tinv / "TINV.cdl").read_text().replace("w=660n", "w=700n"))
    out = tinv / "pex" / "TINV_bad.spice"
    with pytest.raises(extract.ExtractError, match="LVS does not match"):
        extract.extract("TINV", tinv / "TINV.gds", bad, out)
    assert not out.exists()


def test_missing_kpex_is_a_clear_error(tinv, monkeypatch):
    monkeypatch.setenv("MESTICK_KPEX", str(tinv / "no" / "kpex"))
    with pytest.raises(extract.ExtractError, match="make kpex-venv"):
        extract.extract("TINV", tinv / "TINV.gds", tinv / "TINV.cdl", tinv / "x.spice")


def test_port_order_must_be_the_same_set():
    text = ".SUBCKT X VDD A\n+ Y VSS\nC1 A Y 1f\n.ENDS X\n"
    assert extract.subckt_ports(text) == ["VDD", "A", "Y", "VSS"]
    assert extract.reorder_ports(text, "X", ["Y", "A", "VDD", "VSS"]).splitlines()[0] == ".SUBCKT X Y A VDD VSS"
    with pytest.raises(extract.ExtractError, match="not the cell's ports"):
        extract.reorder_ports(text, "X", ["Z", "A", "VDD", "VSS"])


def test_number_nets_gives_one_text_for_two_numberings_of_one_circuit():
    from mestick.extract import number_nets
    a = ("*** Date: 1\n.SUBCKT C Z A VDD VSS\nX$1 Z \\$7 VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07\n"
         "X$2 \\$7 A VSS VSS sg13_lv_nmos w=1e-06\n+ l=1.3e-07\nCext_1 \\$7 A 0.1f\nCext_2 \\$7 Z 0.2f\n"
         "Cext_3 A Z 0.3f\n.ENDS C\n")
    b = ("*** Date: 2\n.SUBCKT C Z A VDD VSS\nX$1 Z \\$12 VSS VSS sg13_lv_nmos w=1e-06\n+ l=1.3e-07\n"
         "X$2 \\$12 A VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07\nCext_1 A Z 0.3f\nCext_2 Z \\$12 0.2f\n"
         "Cext_3 A \\$12 0.1f\n.ENDS C\n")
    na, nb = number_nets(a), number_nets(b)
    assert na.split("\n")[1:] == nb.split("\n")[1:]
    assert "Cext_1 \\$1 A 0.1f" in na and "\\$7" not in na
