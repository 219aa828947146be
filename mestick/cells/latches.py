"""Transparent latches: DLATP (D,G -> Q, open while G = 1), DLATN (D,GN -> Q,
open while GN = 0), DLATRN (D,G,RN -> Q, RN = 0 forces Q = 0 at once).

All share one transmission-gate latch, written out once below:

      G --|>o-- gn --|>o-- gb      two-phase clock, both phases made here: gn = ~G, gb = ~gn
                      en=gb
      D --|>o-- db --[ TG ]-- m --|>o-- Q            m = ~D while open
                     enb=gn   |         |
                              +--[C2MOS]+            keeper: m = ~Q while shut
                               en=gn enb=gb           (weak: 0.30 um fingers)

The input inverter isolates D from the storage node (no back-driving through
the TG), and Q is driven by a full inverter, never by the storage node itself.

Why two local phases (reports/latch_balance.md): with G itself on the TG's
NMOS and the keeper's PMOS and only gn one inverter later, the pass gate and
the keeper switch one inverter apart, and G->Q fall (m rising through the
NMOS alone, against the keeper's NMOS still on) came one inverter late: 22-26 %
rise/fall mismatch. From gb and gn, the TG and keeper see a complementary pair
made by the cell, a single inverter apart, as in the kit's latches.
DLATN makes its pair the same way (g = ~GN, gnb = ~g): with GN itself on the
pass PMOS and the keeper, its clock pin loaded three gates (7.8 fF in the
8-track Liberty against the kit's ~3.7 fF) and the leaf buffers of a gated
clock that drive it spread apart (reports/block_compare.md); now GN drives
one inverter, sized like the others' (sizing rule R1c).
"""
from ..netlist import cell, inverter, nmos, pmos, row_template, tgate

KEEPER_W = 0.30   # um: weak keeper fingers, on the 5 nm grid, so the TG wins every write


def clocked_inverter(m, a, y, en, enb, tag, w=None, clock_at_rails=False, wn=None, wp=None):
    """C2MOS inverter a -> y, driving only while en = 1 (enb = 0); finger widths w (both networks), or
    wn and wp.

        VDD -[P g=a]- tag_p -[P g=enb]- y -[N g=en]- tag_n -[N g=a]- VSS
    clock_at_rails swaps each stack (the same function; clock devices at VDD/VSS):
        VDD -[P g=enb]- tag_p -[P g=a]- y -[N g=a]- tag_n -[N g=en]- VSS
    """
    wn, wp = wn or w, wp or w
    pa, pc = (enb, a) if clock_at_rails else (a, enb)
    nc, na = (a, en) if clock_at_rails else (en, a)
    pmos(m, d=f"{tag}_p", g=pa, s="VDD", w=wp)
    pmos(m, d=y, g=pc, s=f"{tag}_p", w=wp)
    nmos(m, d=y, g=nc, s=f"{tag}_n", w=wn)
    nmos(m, d=f"{tag}_n", g=na, s="VSS", w=wn)


def tg_latch(m, d, q, en, enb, out=1, q_stage=None, keeper_clock_at_rails=False):
    """D -> Q latch, open while en = 1. `q_stage(m, a, y)` replaces the output inverter (reset)."""
    inverter(m, a=d, y="db")                               # input buffer
    tgate(m, a="db", y="m", en=en, enb=enb)                # the pass gate
    if q_stage is None:
        inverter(m, a="m", y=q, n=out, p=out)              # output driver: Q = ~m
    else:
        q_stage(m, a="m", y=q)
    clocked_inverter(m, a=q, y="m", en=enb, enb=en, tag="kp", w=KEEPER_W,  # keeper: m = ~Q while shut
                     clock_at_rails=keeper_clock_at_rails)


def clock_phases(m, g):
    """The latch's two clock phases from the enable `g`: gn = ~g, gb = ~gn (gb follows g)."""
    inverter(m, a=g, y="gn")
    inverter(m, a="gn", y="gb")


def DLATP(drive: int):
    m = cell(f"DLATP_{drive}", inputs=["D", "G"], outputs=["Q"])
    clock_phases(m, "G")                                   # gn = ~G, gb = G
    tg_latch(m, d="D", q="Q", en="gb", enb="gn", out=drive)
    return m


def DLATN(drive: int):
    m = cell(f"DLATN_{drive}", inputs=["D", "GN"], outputs=["Q"])
    inverter(m, a="GN", y="g")                             # g = ~GN: open while GN = 0
    inverter(m, a="g", y="gnb")                            # gnb = GN, made here: GN drives one inverter only
    tg_latch(m, d="D", q="Q", en="g", enb="gnb", out=drive)
    return m


# DLATRN's keeper stack order per row template: the two orders are the same C2MOS inverter, and
# with the two-phase clock the stick router completes each row in only one of them (8 tracks: the
# clock devices at the rails, the sized NOR pull-up 2p included; 7 tracks: the clock devices at m)
DLATRN_KEEPER_AT_RAILS = {"sg13g2_8t": True, "sg13g2_7t": False}


def DLATRN(drive: int):
    """Q = NOR(m, r) with r = ~RN: while RN = 0, Q = 0 whatever m is; the keeper
    then writes m = 1, so the latch still holds 0 after RN rises with G = 0.

        m ---+---\\
             |NOR )o-- Q          NOR: VDD-P(m)-P(r)-Q in series, N(m) || N(r) to VSS
        r ---+---/
    """
    m = cell(f"DLATRN_{drive}", inputs=["D", "G", "RN"], outputs=["Q"])
    clock_phases(m, "G")                                   # gn = ~G, gb = G
    inverter(m, a="RN", y="r")                             # r = ~RN

    def nor_q(m, a, y):
        pmos(m, d="nor_p", g=a, s="VDD", fingers=drive)    # m at the rail, r at Q: with the keeper
        pmos(m, d=y, g="r", s="nor_p", fingers=drive)      # below, the order the stick router completes
        nmos(m, d=y, g=a, s="VSS", fingers=drive)
        nmos(m, d=y, g="r", s="VSS", fingers=drive)

    tg_latch(m, d="D", q="Q", en="gb", enb="gn", q_stage=nor_q,
             keeper_clock_at_rails=DLATRN_KEEPER_AT_RAILS.get(row_template().name, False))
    return m


CELLS = {
    "DLATP_1": (DLATP, 1),
    "DLATP_2": (DLATP, 2),
    "DLATN_1": (DLATN, 1),
    "DLATRN_1": (DLATRN, 1),
}
