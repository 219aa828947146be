"""Clock multiplexer CKMUX2 (I0,I1,S -> Z): Z = S ? I1 : I0.

Transmission-gate mux between buffered inputs, then an output inverter, so
both paths I0->Z and I1->Z see the same stages (matched clock delay):

      I0 --|>o-- i0b --[ TG en=sb enb=S ]--+
                                           +-- x --|>o-- Z
      I1 --|>o-- i1b --[ TG en=S enb=sb ]--+
      S  --|>o-- sb

I0 and I1 are clock pins: their input inverters take the row template's clock-input finger widths
(Template.clock_input: [sizing] clock_input_wn/wp; the full band where it states none), so each clock input
loads its net no more than the kit's mux does; the output stage, sized by the sizing, drives Z.
"""
from ..netlist import cell, inverter, row_template, tgate


def clock_input(m, a, y):
    """An input inverter on a clock pin, at the template's clock-input finger widths."""
    t = row_template()
    inverter(m, a=a, y=y, wn=t.clock_input("n"), wp=t.clock_input("p"))


def CKMUX2(drive: int):
    m = cell(f"CKMUX2_{drive}", inputs=["I0", "I1", "S"], outputs=["Z"])
    inverter(m, a="S", y="sb")
    clock_input(m, "I0", "i0b")
    clock_input(m, "I1", "i1b")
    tgate(m, a="i0b", y="x", en="sb", enb="S")
    tgate(m, a="i1b", y="x", en="S", enb="sb")
    inverter(m, a="x", y="Z", n=drive, p=drive)
    return m


CELLS = {"CKMUX2_1": (CKMUX2, 1), "CKMUX2_2": (CKMUX2, 2)}
