"""Generalized Euler path search (mestick/euler.py) on netlists the project writes (tests/cases)."""
import pytest

from mestick import cells, euler, netlist, stick
from conftest import CASES


def case(name):
    return netlist.parse_cdl((CASES / f"{name}.cdl").read_text())


def test_diffusion_graphs_have_a_finger_per_edge():
    c = case("aoi31_x2")
    n, p = euler.diffusion_graph(c, "n"), euler.diffusion_graph(c, "p")
    assert set(n.nodes) == {"ZN", "n1", "n2", "VSS"} and set(p.nodes) == {"VDD", "p1", "ZN"}
    assert n.number_of_edges() == p.number_of_edges() == 8            # 4 devices x 2 fingers
    assert n.number_of_edges("ZN", "VSS") == 2                        # B0's fingers: parallel edges


def test_aoi31_consistent_break_free_path():
    """ASAP7 paper Fig. 4: (A0,B0,B0,A0,A1,A2,A2,A1) is a consistent Euler path of AOI31 X2."""
    c = case("aoi31_x2")
    assert euler.min_columns(c) == 8
    found = euler.orders(c)
    want = ("A0", "B0", "B0", "A0", "A1", "A2", "A2", "A1")
    assert any(pl.order("p") in (want, want[::-1]) and pl.order("n") == pl.order("p") for pl in found)
    assert all(pl.ncols == 8 for pl in found)
    pl = euler.placement_from_orders(c, want, want)
    assert pl.consistent and pl.p_diff[2] == "ZN" and pl.n_diff[1] == pl.n_diff[3] == "ZN"
    # the stage returns a routed, pin-accessible placement (columns as few as the router manages)
    r = euler.place(c, _tmpl())
    stick.check(r.stick)
    assert r.ncols >= 8 and set(r.stick.pins) == {"ZN", "A0", "A1", "A2", "B0"}


def test_mxt2_paper_order_rejected_and_a_pin_accessible_order_returned(tmpl):
    """ASAP7 paper Fig. 5.  With our transmission-gate MXT2, the paper's order cannot be
    consistent: the N order it forces puts ns0 under S0 (split poly), which this template
    (one poly contact per column) rejects.  The search then returns an order whose every
    pin has a free access point."""
    c = case("mxt2")
    paper = "S0,A,S0,ns0,B,0,0,ny".split(",")
    with pytest.raises(euler.EulerError, match="N order"):
        euler.placement_from_orders(c, paper, paper)
    pl = euler.placement_from_orders(c, paper, "S0,A,ns0,S0,B,0,0,ny".split(","))
    with pytest.raises(stick.RouteError, match="split poly"):
        stick.route(pl, tmpl, c)
    r = euler.place(c, tmpl)
    assert set(r.stick.pins) == {"Y", "A", "B", "S0"} and all(r.stick.pins.values())
    stick.check(r.stick)


def test_unplaceable_netlist_names_cell_and_pin(tmpl):
    c = case("unplaceable")
    with pytest.raises(euler.EulerError) as e:
        euler.place(c, tmpl)
    msg = str(e.value)
    assert "BADPIN" in msg and "pin EN" in msg and "\n" not in msg


def _tmpl():
    from mestick import template
    return template.load()


RELEASE = [n for n in cells.names()]


@pytest.mark.parametrize("name", RELEASE)
def test_release_cell_placed(name, tmpl):
    """Every first-release cell: an order is found, every pin is accessible, and where the
    search is exhaustive no order with fewer columns routes."""
    c = cells.circuit(name, tmpl)
    if not c.devices:
        pytest.skip(f"{name} has no devices: the layout stage draws it")      # TAP, FILL*: nothing to place
    r = euler.place(c, tmpl)
    st = r.stick
    stick.check(st)
    assert set(st.pins) == set(c.inputs) | set(c.outputs)
    assert all(st.pins.values())
    assert r.ncols >= r.min_ncols == euler.min_columns(c)
    if r.exhaustive:
        for n in range(r.min_ncols, r.ncols):
            for pl in euler.orders(c, n):
                with pytest.raises((stick.RouteError, stick.PinAccessError)):
                    stick.route(pl, tmpl, c)
