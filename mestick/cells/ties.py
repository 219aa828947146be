"""Tie cells: TIEHI (Z = 1), TIELO (Z = 0). No gate of the cell touches a rail
directly (ESD): the output device's gate is held by a diode-connected device.

  TIEHI:  n1 -[N g=n1]- VSS  (diode pulls n1 low)   VDD -[P g=n1]- Z
  TIELO:  n1 -[P g=n1]- VDD  (diode pulls n1 high)  Z -[N g=n1]- VSS
"""
from ..netlist import cell, nmos, pmos

DIODE_W = 0.30   # um: the diode device only holds a gate


def TIEHI():
    m = cell("TIEHI", outputs=["Z"])
    nmos(m, d="n1", g="n1", s="VSS", w=DIODE_W)
    pmos(m, d="Z", g="n1", s="VDD")
    return m


def TIELO():
    m = cell("TIELO", outputs=["Z"])
    pmos(m, d="n1", g="n1", s="VDD", w=DIODE_W)
    nmos(m, d="Z", g="n1", s="VSS")
    return m


CELLS = {"TIEHI": (TIEHI,), "TIELO": (TIELO,)}
