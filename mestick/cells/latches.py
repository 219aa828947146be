"""Transparent latches: DLATP (D,G -> Q, open while G = 1), DLATN (D,GN -> Q,
open while GN = 0), DLATRN (D,G,RN -> Q, RN = 0 forces Q = 0 at once).

All share one transmission-gate latch, written out once below:

            +--|>o-- gn      (clock inverter: gn = ~G; the TG and the keeper need both phases)
      G ----+
                      en=G
      D --|>o-- db --[ TG ]-- m --|>o-- Q            m = ~D while open
                     enb=gn   |         |
                              +--[C2MOS]+            keeper: m = ~Q while shut
                               en=gn enb=G            (weak: 0.30 um fingers)

The input inverter isolates D from the storage node (no back-driving through
the TG), and Q is driven by a full inverter, never by the storage node itself.
"""
from ..netlist import cell, inverter, nmos, pmos, tgate

KEEPER_W = 0.30   # um: weak keeper fingers, on the 5 nm grid, so the TG wins every write


def clocked_inverter(m, a, y, en, enb, tag, w=None):
    """C2MOS inverter a -> y, driving only while en = 1 (enb = 0).

        VDD -[P g=a]- tag_p -[P g=enb]- y -[N g=en]- tag_n -[N g=a]- VSS
    """
    pmos(m, d=f"{tag}_p", g=a, s="VDD", w=w)
    pmos(m, d=y, g=enb, s=f"{tag}_p", w=w)
    nmos(m, d=y, g=en, s=f"{tag}_n", w=w)
    nmos(m, d=f"{tag}_n", g=a, s="VSS", w=w)


def tg_latch(m, d, q, en, enb, out=1, q_stage=None):
    """D -> Q latch, open while en = 1. `q_stage(m, a, y)` replaces the output inverter (reset)."""
    inverter(m, a=d, y="db")                               # input buffer
    tgate(m, a="db", y="m", en=en, enb=enb)                # the pass gate
    if q_stage is None:
        inverter(m, a="m", y=q, n=out, p=out)              # output driver: Q = ~m
    else:
        q_stage(m, a="m", y=q)
    clocked_inverter(m, a=q, y="m", en=enb, enb=en, tag="kp", w=KEEPER_W)   # keeper: m = ~Q while shut


def DLATP(drive: int):
    m = cell(f"DLATP_{drive}", inputs=["D", "G"], outputs=["Q"])
    inverter(m, a="G", y="gn")                             # gn = ~G
    tg_latch(m, d="D", q="Q", en="G", enb="gn", out=drive)
    return m


def DLATN(drive: int):
    m = cell(f"DLATN_{drive}", inputs=["D", "GN"], outputs=["Q"])
    inverter(m, a="GN", y="g")                             # g = ~GN: open while GN = 0
    tg_latch(m, d="D", q="Q", en="g", enb="GN", out=drive)
    return m


def DLATRN(drive: int):
    """Q = NOR(m, r) with r = ~RN: while RN = 0, Q = 0 whatever m is; the keeper
    then writes m = 1, so the latch still holds 0 after RN rises with G = 0.

        m ---+---\\
             |NOR )o-- Q          NOR: P(m)-P(r) in series to VDD, N(m) || N(r) to VSS
        r ---+---/
    """
    m = cell(f"DLATRN_{drive}", inputs=["D", "G", "RN"], outputs=["Q"])
    inverter(m, a="G", y="gn")
    inverter(m, a="RN", y="r")                             # r = ~RN

    def nor_q(m, a, y):
        pmos(m, d="nor_p", g="r", s="VDD", fingers=drive)
        pmos(m, d=y, g=a, s="nor_p", fingers=drive)
        nmos(m, d=y, g=a, s="VSS", fingers=drive)
        nmos(m, d=y, g="r", s="VSS", fingers=drive)

    tg_latch(m, d="D", q="Q", en="G", enb="gn", q_stage=nor_q)
    return m


CELLS = {
    "DLATP_1": (DLATP, 1),
    "DLATP_2": (DLATP, 2),
    "DLATN_1": (DLATN, 1),
    "DLATRN_1": (DLATRN, 1),
}
