"""The stick router and its self-check (mestick/stick.py)."""
import dataclasses

import pytest

from mestick import euler, netlist, stick
from conftest import CASES


def routed(tmpl, name="aoi31_x2"):
    c = netlist.parse_cdl((CASES / f"{name}.cdl").read_text())
    return c, euler.place(c, tmpl).stick


def test_json_round_trip_and_reports(tmpl):
    c, st = routed(tmpl)
    back = stick.Stick.from_json(st.to_json())
    assert back == st
    txt, svg = st.to_text(), st.to_svg()
    assert st.cell in txt and "P order" in txt and "pin access points" in txt
    assert svg.startswith("<svg") and svg.rstrip().endswith("</svg>")


def test_width_in_sites(tmpl):
    # (ncols + 1) gate pitches of 0.51 on the 0.48 site grid
    assert [stick.width_sites(n, tmpl) for n in (1, 2, 4, 8)] == [3, 4, 6, 10]


def test_self_check_catches_metal1_one_slot_from_another_net(tmpl):
    c, st = routed(tmpl)
    pin = "A0"
    j, t = st.pins[pin][0]
    bad = dataclasses.replace(st, wires=st.wires + [stick.Wire("ZN", "Metal1", j + 1, t, j + 1, t)])
    with pytest.raises(stick.StickCheckError):
        stick.check(bad)


def test_blocked_pin_fails_the_pin_access_check(tmpl):
    """The fault: another net's Metal2 laid over every access point of input B0 (top to
    bottom).  The self-check must refuse the stick, naming the pin; and the router's own
    access test finds no point."""
    c, st = routed(tmpl)
    pin = "B0"
    m2 = [stick.Wire("ZN", "Metal2", j, 1, j, st.tracks - 1) for j, _ in st.pins[pin]]
    bad = dataclasses.replace(st, wires=st.wires + m2, m2_reasons={**st.m2_reasons, "ZN": "fault"})
    with pytest.raises(stick.StickCheckError, match=f"pin {pin}"):
        stick.check(bad)
    r = stick._Router(st.placement, tmpl, [pin])
    occ2 = bad.metal2()
    S = {"pads": {(gc.slot, gc.t): gc.net for gc in bad.gate_contacts}}
    assert r.pin_access(pin, bad.metal1(), occ2, S) == [] or all(
        p not in st.pins[pin] for p in r.pin_access(pin, bad.metal1(), occ2, S))


def test_self_check_catches_a_broken_net(tmpl):
    c, st = routed(tmpl)
    m1 = [w for w in st.wires if w.layer == "Metal1" and w.net == "ZN"]
    bad = dataclasses.replace(st, wires=[w for w in st.wires if w not in m1[:1]],
                              vias=[v for v in st.vias if v.net != "ZN"],
                              m2_reasons={k: v for k, v in st.m2_reasons.items() if k != "ZN"})
    bad = dataclasses.replace(bad, wires=[w for w in bad.wires if not (w.layer == "Metal2" and w.net == "ZN")])
    with pytest.raises(stick.StickCheckError, match="ZN"):
        stick.check(bad)


def test_split_poly_is_rejected_with_a_reason(tmpl):
    c = netlist.parse_cdl((CASES / "mxt2.cdl").read_text())
    pl = euler.placement_from_orders(c, "S0,A,S0,ns0,B,0,0,ny".split(","), "S0,A,ns0,S0,B,0,0,ny".split(","))
    with pytest.raises(stick.RouteError, match="MXT2: column 2 has split poly"):
        stick.route(pl, tmpl, c)
