"""The functional check's damage cases (the `functional` stage runs this file on each height): a copy
of a cell's built netlist with two nets swapped must be refused by the ngspice-vs-Verilog comparison
(a tool error does not count: functional.caught)."""
import pytest

from faults import height, swap_nets
from mestick import BUILD, cells, damage, functional

# (cell, net a, net b, the check mestick/damage.py names for it)
FAULTS = [("DLATP_1", "D", "G", "Verilog compare"), ("CKMUX2_1", "S", "I1", "simulation")]


@pytest.mark.parametrize("cell, a, b, check", FAULTS, ids=lambda v: str(v))
def test_swapped_nets_are_caught(cell, a, b, check, tmp_path):
    t = height()
    good = BUILD / t.name / "netlists" / f"{cell}.spice"
    assert good.is_file(), f"no {good}: run `make netlists TEMPLATE=templates/{t.name}.toml`"
    bad = tmp_path / f"{cell}.spice"
    bad.write_text(swap_nets(good.read_text(), a, b))
    assert functional.subckt_ports(bad.read_text(), cell)[1] != functional.subckt_ports(good.read_text(), cell)[1]
    r = functional.check(cells.circuit(cell, t), bad, "tt", tmp_path / "run")
    damage.record(f"{cell} {a}<->{b}", check, functional.caught(r), t.name, r.detail)
    assert functional.caught(r), f"{cell} with {a} and {b} swapped passed the functional check"
    assert "model" in r.detail          # caught by the comparison with the Verilog model
