"""Integrated clock gates, latch-based, glitch-free by construction.

ICGP (CLK,E -> GCLK): GCLK = CLK & q, q = E latched while CLK is low.
ICGPT (CLK,E,TE -> GCLK): the same with enable = E | TE (scan test enable).
ICGN (CLK,E -> GCLK): negative-edge gate, GCLK idles high:
    GCLK = CLK | ~q, q = E latched while CLK is high.

ICGP schematic (ICGN swaps the latch phases and NAND/INV for NOR/INV):

      CLK --|>o-- ckb --|>o-- ckbb            the latch's two phases, made from CLK by two inverters
                          en=ckb
      E --|>o-- db --[ TG ]-- m --|>o-- q --+
                     enb=ckbb |         |   |   NAND       INV
                              +--[C2MOS]+   +--(    )o-- nb --|>o-- GCLK
                         en=ckbb enb=ckb   CLK --(    )

The clock pin drives two gates only: the ckb inverter and the NAND's clock input. The latch is
clocked from ckb and ckbb, never from CLK itself, so the pass gate, the keeper and the phase inverter
load the cell's own ckb net, not the clock tree (sizing rule R1c sizes the ckb inverter, R3 the NAND).

Glitch-free by construction: the latch is open only while CLK = 0 (ckb = 1, ckbb = 0), and while
CLK = 0 the NAND holds nb = 1 and GCLK = 0 whatever q does. CLK rising closes the latch one and two
inverters later (ckb shuts the pass NMOS, ckbb the pass PMOS): an E edge inside that window is the
hold time the Liberty states; any E edge that meets setup and hold reaches q only while CLK = 0, so
GCLK is a whole CLK pulse or none. ICGN is the same with the levels swapped (open while CLK = 1, the
NOR holding GCLK = 1).

The latch's internal widths are the cell's own (they load ckb and ckbb, not the clock pin, and toggle
every cycle): the ckbb inverter and the pass gate at PHASE_W and PASS_W, the keeper weak at KEEPER_W.
"""
from ..netlist import cell, inverter, nmos, pmos, tgate
from .latches import KEEPER_W, clocked_inverter

PHASE_W = (0.42, 0.64)   # um, N and P fingers of the ckbb inverter: it drives the pass PMOS and the keeper alone
PASS_W = (0.42, 0.64)    # um, the pass gate's N and P fingers: above KEEPER_W, so the pass gate wins every write


def _latch(m, d_stage, en, enb):
    """The enable latch, open while en = 1 (enb = 0): d_stage(m) drives `db` (= ~enable); q = latched enable."""
    d_stage(m)
    tgate(m, a="db", y="m", en=en, enb=enb, wn=PASS_W[0], wp=PASS_W[1])   # m = ~enable while open
    inverter(m, a="m", y="q")                               # q = enable
    clocked_inverter(m, a="q", y="m", en=enb, enb=en, tag="kp", w=KEEPER_W)


def _phases(m):
    """ckb = ~CLK (the one inverter on the clock pin), ckbb = ~ckb (CLK, one inverter later)."""
    inverter(m, a="CLK", y="ckb")
    inverter(m, a="ckb", y="ckbb", wn=PHASE_W[0], wp=PHASE_W[1])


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
    _phases(m)
    if test:
        _latch(m, lambda m: _nor2(m, "E", "TE", "db"), en="ckb", enb="ckbb")   # db = ~(E | TE)
    else:
        _latch(m, lambda m: inverter(m, a="E", y="db"), en="ckb", enb="ckbb")  # open while CLK = 0
    _nand2(m, "CLK", "q", "nb")                             # nb = ~(CLK & q)
    inverter(m, a="nb", y="GCLK", n=drive, p=drive)
    return m


def ICGN(drive: int):
    m = cell(f"ICGN_{drive}", inputs=["CLK", "E"], outputs=["GCLK"])
    _phases(m)
    _latch(m, lambda m: inverter(m, a="E", y="db"), en="ckbb", enb="ckb")      # open while CLK = 1
    _nor2(m, "CLK", "m", "nb")                              # nb = ~(CLK | ~q), m = ~q
    inverter(m, a="nb", y="GCLK", n=drive, p=drive)         # GCLK = CLK | ~q
    return m


CELLS = {
    "ICGP_1": (ICGP, 1),
    "ICGP_2": (ICGP, 2),
    "ICGPT_1": (ICGP, 1, True),
    "ICGN_1": (ICGN, 1),
}
