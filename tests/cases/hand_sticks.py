"""Sticks written by hand on the grid contract (mestick/stick.py), so the layout
generator and the sign-off can be tested without the router.

    CKINV_1   one column; the I pad sits on slot 0 (poly on track 3), ZN crosses track 3 on slot 2
    CKINV_2   two fingers sharing the ZN drain; one poly on track 3 joins both gates
    CKBUF_2   I -> n1 (one finger), n1 -> Z (two fingers); n1 crosses the output stage on
              Metal2 (the reason is recorded in the stick)
"""
from mestick.placement import Placement
from mestick.stick import DiffContact as D, GateContact as G, Stick, Via1, Wire as W


def ckinv_1() -> Stick:
    pl = Placement("CKINV_1", p_gates=("I",), n_gates=("I",), p_devs=("MP0",), n_devs=("MN0",),
                   p_diff=("VDD", "ZN"), n_diff=("VSS", "ZN"))
    return Stick(pl, width_sites=3,
                 diff_contacts=[D("n", 0, "VSS"), D("n", 1, "ZN"), D("p", 0, "VDD"), D("p", 1, "ZN")],
                 gate_contacts=[G(0, "I", 3, 0)],
                 wires=[W("I", "GatPoly", 0, 3, 1, 3), W("ZN", "Metal1", 2, 2, 2, 4)],
                 pins={"I": [(0, 3)], "ZN": [(2, 3)]})


def ckinv_2() -> Stick:
    pl = Placement("CKINV_2", p_gates=("I", "I"), n_gates=("I", "I"), p_devs=("MP0", "MP0"), n_devs=("MN0", "MN0"),
                   p_diff=("VDD", "ZN", "VDD"), n_diff=("VSS", "ZN", "VSS"))
    return Stick(pl, width_sites=4,
                 diff_contacts=[D("n", 0, "VSS"), D("n", 1, "ZN"), D("n", 2, "VSS"),
                                D("p", 0, "VDD"), D("p", 1, "ZN"), D("p", 2, "VDD")],
                 gate_contacts=[G(0, "I", 3, 0)],
                 wires=[W("I", "GatPoly", 0, 3, 3, 3), W("ZN", "Metal1", 2, 2, 2, 4)],
                 pins={"I": [(0, 3)], "ZN": [(2, 3)]})


def ckbuf_2() -> Stick:
    # columns: n1 | n1 | I ; slots VDD Z VDD n1 (P) and VSS Z VSS n1 (N)
    pl = Placement("CKBUF_2", p_gates=("n1", "n1", "I"), n_gates=("n1", "n1", "I"),
                   p_devs=("MP1", "MP1", "MP0"), n_devs=("MN1", "MN1", "MN0"),
                   p_diff=("VDD", "Z", "VDD", "n1"), n_diff=("VSS", "Z", "VSS", "n1"))
    return Stick(pl, width_sites=6,
                 diff_contacts=[D("n", 0, "VSS"), D("n", 1, "Z"), D("n", 2, "VSS"), D("n", 3, "n1"),
                                D("p", 0, "VDD"), D("p", 1, "Z"), D("p", 2, "VDD"), D("p", 3, "n1")],
                 gate_contacts=[G(0, "n1", 3, 0), G(2, "I", 3)],
                 wires=[W("n1", "GatPoly", 0, 3, 3, 3),
                        W("Z", "Metal1", 2, 2, 2, 4),
                        # n1's drains meet on slot 8 (the I pad holds track 3 on slots 4..6)
                        W("n1", "Metal1", 6, 2, 8, 2), W("n1", "Metal1", 8, 2, 8, 4), W("n1", "Metal1", 6, 4, 8, 4),
                        W("n1", "Metal2", 0, 3, 8, 3)],
                 vias=[Via1("n1", 0, 3), Via1("n1", 8, 3)],
                 pins={"I": [(5, 3)], "Z": [(2, 3)]},
                 m2_reasons={"n1": "the Z drain (slot 2) and the I pad (slot 5) hold track 3 between "
                                   "n1's drains and its gate pad"})


STICKS = {"CKINV_1": ckinv_1, "CKINV_2": ckinv_2, "CKBUF_2": ckbuf_2}
