"""Integrated clock gates, latch-based, glitch-free by construction.

ICGP (CLK,E -> GCLK): GCLK = CLK & q, q = E latched while CLK is low.
ICGPT (CLK,E,TE -> GCLK): the same with enable = E | TE (scan test enable).
ICGN (CLK,E -> GCLK): negative-edge gate, GCLK idles high:
    GCLK = CLK | ~q, q = E latched while CLK is high.

ICGP schematic (ICGN swaps the latch phases and NAND/INV for NOR/INV):

                        en=ckb
      E --|>o-- db --[ TG ]-- m --|>o-- q --+
                     enb=CLK  |         |   |   NAND       INV
                              +--[C2MOS]+   +--(    )o-- nb --|>o-- GCLK
                               en=CLK enb=ckb   CLK --(    )
      CLK --|>o-- ckb

q can change only while the latch is open, i.e. while the gating input of the
NAND (CLK) holds the output at its idle value: no glitch on GCLK.
"""
from ..netlist import cell, inverter, nmos, pmos, tgate
from .latches import KEEPER_W, clocked_inverter


def _latch(m, d_stage, en, enb):
    """The enable latch: d_stage(m) drives `db` (= ~enable); q = latched enable."""
    d_stage(m)
    tgate(m, a="db", y="m", en=en, enb=enb)                 # m = ~enable while open
    inverter(m, a="m", y="q")                               # q = enable
    clocked_inverter(m, a="q", y="m", en=enb, enb=en, tag="kp", w=KEEPER_W)


def _nand2(m, a, b, y):
    pmos(m, d=y, g=a, s="VDD")
    pmos(m, d=y, g=b, s="VDD")
    nmos(m, d=y, g=a, s="nand_n")
    nmos(m, d="nand_n", g=b, s="VSS")


def _nor2(m, a, b, y):
    pmos(m, d="nor_p", g=a, s="VDD")
    pmos(m, d=y, g=b, s="nor_p")
    nmos(m, d=y, g=a, s="VSS")
    nmos(m, d=y, g=b, s="VSS")


def ICGP(drive: int, test: bool = False):
    name = f"ICGPT_{drive}" if test else f"ICGP_{drive}"
    m = cell(name, inputs=["CLK", "E", "TE"] if test else ["CLK", "E"], outputs=["GCLK"])
    inverter(m, a="CLK", y="ckb")
    if test:
        _latch(m, lambda m: _nor2(m, "E", "TE", "db"), en="ckb", enb="CLK")   # db = ~(E | TE)
    else:
        _latch(m, lambda m: inverter(m, a="E", y="db"), en="ckb", enb="CLK")  # open while CLK = 0
    _nand2(m, "CLK", "q", "nb")                             # nb = ~(CLK & q)
    inverter(m, a="nb", y="GCLK", n=drive, p=drive)
    return m


def ICGN(drive: int):
    m = cell(f"ICGN_{drive}", inputs=["CLK", "E"], outputs=["GCLK"])
    inverter(m, a="CLK", y="ckb")
    _latch(m, lambda m: inverter(m, a="E", y="db"), en="CLK", enb="ckb")      # open while CLK = 1
    _nor2(m, "CLK", "m", "nb")                              # nb = ~(CLK | ~q), m = ~q
    inverter(m, a="nb", y="GCLK", n=drive, p=drive)         # GCLK = CLK | ~q
    return m


CELLS = {
    "ICGP_1": (ICGP, 1),
    "ICGP_2": (ICGP, 2),
    "ICGPT_1": (ICGP, 1, True),
    "ICGN_1": (ICGN, 1),
}
