"""Integrated clock gates, latch-based, glitch-free by construction.

ICGP (CLK,E -> GCLK): GCLK = CLK & q, q = E latched while CLK is low.
ICGPT (CLK,E,TE -> GCLK): the same with enable = E | TE (scan test enable).
ICGN (CLK,E -> GCLK): negative-edge gate, GCLK idles high:
    GCLK = CLK | ~q, q = E latched while CLK is high.

ICGP schematic, 8 tracks (ICGPT's input stage is a clocked NOR of E and TE; ICGN below):

      CLK --|>o-- ckb --|>o-- ckbb            the latch's two phases, made from CLK by two inverters
                    en=ckb enb=ckbb
      E --[C2MOS]-- m --|>o-- q ----+
                    |         |     |   NAND       INV
                    +-[C2MOS]-+     +--(    )o-- nb --|>o-- GCLK
                  en=ckbb enb=ckb  CLK --(    )

ICGN, 8 tracks: the latch open while CLK = 1 (input stage en=ckbb enb=ckb, keeper en=ckb enb=ckbb), and
the output a NAND of the clock inverter's ckb and q: GCLK = ~(~CLK & q) = CLK | ~q, so CLK drives the
ckb inverter alone (sized by rule R1c) and the clock arc is two stages, CLK -> ckb -> GCLK.

In ICGP the clock pin drives two gates only: the ckb inverter (narrow, PHASE_W: it drives the latch
alone) and the NAND's clock input (sized by rule R3). The latch is clocked from ckb and ckbb, never from
CLK itself, so its input stage, its keeper and the phase inverter load the cell's own ckb net, not the
clock tree. The input stage is a clocked inverter (clock devices at the rails), not an inverter
and a pass gate: one net fewer, and series stacks that share diffusion (the stick router completes
most sizings of it on 8 tracks, where the pass-gate latch left two thirds of them without layout).

7 tracks: the stick router completes no placement of this latch on the row's three PMOS tracks (the
ckbb net), so there the latch is the pass-gate latch clocked from CLK and ckb:

      E --|>o-- db --[ TG en=ckb enb=CLK ]-- m ...    keeper en=CLK enb=ckb

and CLK drives the pass gate's PMOS and the keeper too (LOCAL_PHASES; reports/unmet.md lists the
7-track clock-pin capacitance).

Glitch-free by construction: the latch is open only while CLK = 0, and while CLK = 0 the NAND holds
nb = 1 and GCLK = 0 whatever q does. CLK rising closes the latch within two inverter delays (ckb
falling shuts the input stage's NMOS, ckbb rising its PMOS): an E edge inside that window is the hold
time the Liberty states; an E edge that meets setup and hold reaches q only while CLK = 0, so GCLK is a
whole CLK pulse or none. ICGN is the same with the levels swapped: open while CLK = 1, when ckb = 0
holds GCLK = 1 (on 7 tracks the NOR of CLK and m does).

The latch's internal widths are the cell's own (they load ckb, ckbb and E, and the clock devices toggle
every cycle): the phase inverters at PHASE_W, the input stage at INPUT_W, the keeper weak at KEEPER_W.
"""
from ..netlist import cell, inverter, nmos, pmos, row_template, tgate
from .latches import KEEPER_W, clocked_inverter

PHASE_W = (0.42, 0.64)   # um, N and P fingers of the phase inverters that drive the latch alone (ckbb; ICGP's ckb)
INPUT_W = (0.42, 0.64)   # um, the input stage's N and P fingers: above KEEPER_W, so the input wins every write
# the latch's clock phases per row template: from ckb and ckbb (True), or from CLK and ckb (False)
LOCAL_PHASES = {"sg13g2_8t": True, "sg13g2_7t": False}


def local_phases() -> bool:
    return LOCAL_PHASES.get(row_template().name, True)


def _clocked_nor(m, a, b, y, en, enb):
    """y = ~(a | b) while en = 1 (enb = 0); clock devices at the rails.
        VDD -[P g=enb]- in_p -[P g=a]- in_q -[P g=b]- y;  y -[N g=a]- in_n, y -[N g=b]- in_n -[N g=en]- VSS"""
    pmos(m, d="in_p", g=enb, s="VDD", w=INPUT_W[1])
    pmos(m, d="in_q", g=a, s="in_p", w=INPUT_W[1])
    pmos(m, d=y, g=b, s="in_q", w=INPUT_W[1])
    nmos(m, d=y, g=a, s="in_n", w=INPUT_W[0])
    nmos(m, d=y, g=b, s="in_n", w=INPUT_W[0])
    nmos(m, d="in_n", g=en, s="VSS", w=INPUT_W[0])


def _nor2(m, a, b, y):
    pmos(m, d="nor_p", g=a, s="VDD")
    pmos(m, d=y, g=b, s="nor_p")
    nmos(m, d=y, g=a, s="VSS")
    nmos(m, d=y, g=b, s="VSS")


def _nand2(m, a, b, y, n=1, p=1):
    pmos(m, d=y, g=a, s="VDD", fingers=p)
    pmos(m, d=y, g=b, s="VDD", fingers=p)
    nmos(m, d=y, g=a, s="nand_n", fingers=n)
    nmos(m, d="nand_n", g=b, s="VSS", fingers=n)


def _latch(m, enables, open_high: bool, ckb_w=(None, None)):
    """The enable latch: m = ~enable while open, q = ~m; open while CLK = 0 (open_high False) or 1.
    ckb_w: the ckb inverter's finger widths (None: the full band)."""
    inverter(m, a="CLK", y="ckb", wn=ckb_w[0], wp=ckb_w[1])      # the one inverter on the clock pin
    if local_phases():
        inverter(m, a="ckb", y="ckbb", wn=PHASE_W[0], wp=PHASE_W[1])
        en, enb = ("ckbb", "ckb") if open_high else ("ckb", "ckbb")
        if len(enables) == 2:
            _clocked_nor(m, *enables, y="m", en=en, enb=enb)     # m = ~(E | TE) while open
        else:
            clocked_inverter(m, a=enables[0], y="m", en=en, enb=enb, tag="in", clock_at_rails=True,
                             wn=INPUT_W[0], wp=INPUT_W[1])       # m = ~E while open
    else:
        en, enb = ("CLK", "ckb") if open_high else ("ckb", "CLK")
        if len(enables) == 2:
            _nor2(m, *enables, y="db")                            # db = ~(E | TE)
        else:
            inverter(m, a=enables[0], y="db")                     # db = ~E
        tgate(m, a="db", y="m", en=en, enb=enb)                   # m = db while open
    inverter(m, a="m", y="q")                                     # q = enable
    clocked_inverter(m, a="q", y="m", en=enb, enb=en, tag="kp", w=KEEPER_W)   # keeper: m = ~q while shut


def ICGP(drive: int, test: bool = False):
    name = f"ICGPT_{drive}" if test else f"ICGP_{drive}"
    m = cell(name, inputs=["CLK", "E", "TE"] if test else ["CLK", "E"], outputs=["GCLK"])
    _latch(m, ["E", "TE"] if test else ["E"], open_high=False,   # open while CLK = 0
           ckb_w=PHASE_W if local_phases() else (None, None))     # ckb drives the latch alone
    _nand2(m, "CLK", "q", "nb")                                   # nb = ~(CLK & q)
    inverter(m, a="nb", y="GCLK", n=drive, p=drive)               # GCLK = CLK & q
    return m


def ICGN(drive: int):
    m = cell(f"ICGN_{drive}", inputs=["CLK", "E"], outputs=["GCLK"])
    _latch(m, ["E"], open_high=True)                              # open while CLK = 1
    if local_phases():
        _nand2(m, "ckb", "q", "GCLK", n=2 * drive, p=drive)       # GCLK = ~(ckb & q) = CLK | ~q
    else:
        _nor2(m, "CLK", "m", "nb")                                # nb = ~(CLK | ~q), m = ~q
        inverter(m, a="nb", y="GCLK", n=drive, p=drive)           # GCLK = CLK | ~q
    return m


CELLS = {
    "ICGP_1": (ICGP, 1),
    "ICGP_2": (ICGP, 2),
    "ICGPT_1": (ICGP, 1, True),
    "ICGN_1": (ICGN, 1),
}
