"""Clock multiplexer CKMUX2 (I0,I1,S -> Z): Z = S ? I1 : I0.

Transmission-gate mux between buffered inputs, then an output inverter, so
both paths I0->Z and I1->Z see the same stages (matched clock delay):

      I0 --|>o-- i0b --[ TG en=sb enb=S ]--+
                                           +-- x --|>o-- Z
      I1 --|>o-- i1b --[ TG en=S enb=sb ]--+
      S  --|>o-- sb
"""
from ..netlist import cell, inverter, tgate


def CKMUX2(drive: int):
    m = cell(f"CKMUX2_{drive}", inputs=["I0", "I1", "S"], outputs=["Z"])
    inverter(m, a="S", y="sb")
    inverter(m, a="I0", y="i0b")
    inverter(m, a="I1", y="i1b")
    tgate(m, a="i0b", y="x", en="sb", enb="S")
    tgate(m, a="i1b", y="x", en="S", enb="sb")
    inverter(m, a="x", y="Z", n=drive, p=drive)
    return m


CELLS = {"CKMUX2_1": (CKMUX2, 1), "CKMUX2_2": (CKMUX2, 2)}
