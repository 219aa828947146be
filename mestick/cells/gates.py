"""Clock NAND: CKNAND2 (A1,A2 -> ZN), ZN = ~(A1 & A2).

      VDD -[P g=A1]- ZN      VDD -[P g=A2]- ZN          (parallel pull-up)
      ZN -[N g=A1]- n1 -[N g=A2]- VSS                  (series pull-down)
"""
from ..netlist import cell, nmos, pmos


def CKNAND2(drive: int):
    m = cell(f"CKNAND2_{drive}", inputs=["A1", "A2"], outputs=["ZN"])
    pmos(m, d="ZN", g="A1", s="VDD", fingers=drive)
    pmos(m, d="ZN", g="A2", s="VDD", fingers=drive)
    nmos(m, d="ZN", g="A1", s="n1", fingers=drive)
    nmos(m, d="n1", g="A2", s="VSS", fingers=drive)
    return m


CELLS = {"CKNAND2_1": (CKNAND2, 1)}
