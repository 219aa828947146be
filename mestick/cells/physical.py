"""Cells with no logic: TAP (the substrate and NWell ties; the ties are layout,
not devices), FILL1/2/4 (empty), DECAP4 (MOS capacitors between the rails).

  DECAP4:  [N g=VDD, d=s=VSS] x3     [P g=VSS, d=s=VDD] x3
           (gate oxide between the rails; no channel path VDD -> VSS)
"""
from ..netlist import cell, nmos, pmos

DECAP_FINGERS = 3   # gates that fit in 4 sites (1.92 um) at the 0.51 um gate pitch


def empty(name):
    return cell(name)


def DECAP(sites: int):
    m = cell(f"DECAP{sites}")
    nmos(m, d="VSS", g="VDD", s="VSS", fingers=DECAP_FINGERS)
    pmos(m, d="VDD", g="VSS", s="VDD", fingers=DECAP_FINGERS)
    return m


CELLS = {"TAP": (empty, "TAP"), "FILL1": (empty, "FILL1"), "FILL2": (empty, "FILL2"),
         "FILL4": (empty, "FILL4"), "DECAP4": (DECAP, 4)}
