"""Generalized Euler path search (mestick/euler.py) on netlists the project writes (tests/cases)."""
import pytest

from mestick import cells, damage, euler, netlist, stick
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


MXT2_PAPER = "S0,A,S0,ns0,B,0,0,ny".split(",")
# The paper's order as our transmission-gate netlist can lay it out: A between the S0 columns
# of the select inverter and the transmission gates, the two breaks moved in between.
MXT2_P = "S0,A,0,S0,ns0,0,B,ny".split(",")
MXT2_N = "S0,A,ns0,S0,0,B,0,ny".split(",")
PIN_A_BLOCKED = "MXT2: pin A has no free Metal1 access point"


def test_mxt2_paper_order_cannot_be_laid_out_as_printed(tmpl):
    """ASAP7 paper Fig. 5(b): (S0,A,S0,ns0,B,0,0,ny) on both rows.  In a transmission-gate
    MXT2 the N and P devices of a gate are complementary, so that consistent N order does not
    share diffusion (EulerError names the row); the same order with the N transmission gates
    swapped puts ns0 under S0 (split poly), which this template refuses (one poly contact per
    column)."""
    c = case("mxt2")
    with pytest.raises(euler.EulerError, match=r"MXT2: the N order \(S0,A,S0,ns0,B,0,0,ny\) cannot be laid out"):
        euler.placement_from_orders(c, MXT2_PAPER, MXT2_PAPER)
    pl = euler.placement_from_orders(c, MXT2_PAPER, "S0,A,ns0,S0,B,0,0,ny".split(","))
    with pytest.raises(stick.RouteError, match="MXT2: column 2 has split poly"):
        stick.route(pl, tmpl, c)


def _route_without(pl, tmpl, c, drop):
    """Route a placement as if the pins in `drop` were internal nets (no access point asked)."""
    ports = [p for p in c.port_names if p not in stick.SUPPLIES and p not in drop]
    return stick._Router(pl, tmpl, ports, 1, {d.name: d.finger_w for d in c.devices}, True).run()


def test_mxt2_order_with_blocked_input_a_is_rejected_for_pin_access(tmpl):
    """The paper's Fig. 5(b) case on this template: input A sits between the S0 columns, S0 and
    ns0 run over it on Metal1 and na's P and N straps are joined beside it, so no point of A's
    Metal1 is free.  Of the four finger orientations of that order, two are rejected for pin
    access naming A, and they route once A asks for no access point (so A's access is the whole
    reason); the other two cannot be routed even with A internal (a RouteError naming a net is
    the true reason there, not pin access)."""
    c = case("mxt2")
    mine = [pl for pl in euler.orders(c, 8) if (pl.order("p"), pl.order("n")) in
            ((tuple(MXT2_P), tuple(MXT2_N)), (tuple(MXT2_P[::-1]), tuple(MXT2_N[::-1])))]
    assert len(mine) == 4
    kinds = []
    for pl in mine:
        with pytest.raises((stick.PinAccessError, stick.RouteError)) as e:
            stick.route(pl, tmpl, c)
        if isinstance(e.value, stick.PinAccessError):
            assert e.value.pin == "A" and e.value.reason == "pin access"
            assert str(e.value).startswith(PIN_A_BLOCKED)
            _route_without(pl, tmpl, c, ["A"])          # A's access point is what fails
            kinds.append("A")
        else:
            with pytest.raises(stick.RouteError):
                _route_without(pl, tmpl, c, ["A"])      # fails without A's access point too
            kinds.append("route")
    assert sorted(kinds) == ["A", "A", "route", "route"]
    # the orientation with B's N finger [nb|VSS] and ny's [VSS|Y]: the pure pin-access reason
    pl = next(pl for pl in mine if pl.n_diff == ("ns0", "VSS", "na", "ny", "nb", "nb", "VSS", "VSS", "Y"))
    with pytest.raises(stick.PinAccessError) as e:
        stick.route(pl, tmpl, c)
    assert e.value.pin == "A"
    damage.record("MXT2 order with pin A blocked", "pin access", e.value.pin == "A", tmpl.name, str(e.value)[:120])


def test_mxt2_search_returns_a_pin_accessible_order(tmpl):
    """The search rejects placements whose pin has no free access point (it says which) and
    returns one where every pin has one: checked again here on the returned stick's metal."""
    c = case("mxt2")
    r = euler.place(c, tmpl)
    st = r.stick
    stick.check(st)
    assert r.ncols == r.min_ncols == 7 < len(MXT2_PAPER)
    assert r.rejected["pin access"] >= 1 and r.pin_rejections
    for p_order, n_order, pin in r.pin_rejections:
        assert pin in ("A", "B")
        with pytest.raises(stick.PinAccessError) as e:
            stick.route(euler.placement_from_orders(c, p_order, n_order), tmpl, c)
        assert e.value.pin == pin
    assert set(st.pins) == {"Y", "A", "B", "S0"}
    router = stick._Router(st.placement, tmpl, list(st.pins))
    m1, m2 = st.metal1(), st.metal2()
    S = {"pads": {(gc.slot, gc.t): gc.net for gc in st.gate_contacts}}
    for pin, pts in st.pins.items():
        assert pts and set(pts) <= set(router.pin_access(pin, m1, m2, S)), pin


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
# the cells with devices to place: TAP and FILL* have none (the layout stage draws them, and its DRC, LVS
# and abutment array sign them off), so they are not collected here rather than skipped
PLACED = [n for n in RELEASE if cells.circuit(n, _tmpl()).devices]


@pytest.mark.parametrize("name", PLACED)
def test_release_cell_placed(name, tmpl):
    """Every first-release cell: an order is found, every pin is accessible, and where the
    search is exhaustive no order with fewer columns routes."""
    c = cells.circuit(name, tmpl)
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
