"""Stick diagrams: a placement plus routing on the template's grid.

THE GRID (shared contract between the stick router and the layout generator)

x: slots j = 0 .. 2*ncols.  x(j) = (j + 1) * gate_pitch / 2 from the cell's
   left edge.  Even j = diffusion slot k = j/2; odd j = gate column i = (j-1)/2.
   Cell width = ceil((ncols + 1) * gate_pitch / site_width) sites.
y: Metal1 tracks t = 0 .. template.tracks at y = t * m1_pitch.  t = 0 is the
   VSS rail, t = tracks the VDD rail.  On the 8-track template:
     tracks 1-2  lie over the NMOS band,
     track  3    is the poly-contact row (gate contacts sit on it),
     tracks 4-7  lie over the PMOS band.
   (template.poly_contact_track, n_tracks, p_tracks give these.)

Metal1 spacing on the grid: two Metal1 points of different nets on the same
track must be at least 2 slots apart (slots are 0.255 apart; a 0.16 line
needs 0.18 space).  Points on adjacent tracks never conflict (0.42 pitch).
A vertical wire occupies every track it spans; a horizontal one every slot.

Objects:
  DiffContact(row, k, net)   contacts on diffusion slot k of row "n"/"p", with
                             a Metal1 strap over the band (it occupies the
                             band's tracks at slot 2k).  A strap of VDD/VSS
                             runs on into its rail.
  GateContact(i, net, t)     poly contact of gate column i on track t
                             (a Metal1 pad spanning slots 2i .. 2i+2).
  Wire(net, layer, j0, t0, j1, t1)
                             a centreline on the grid, horizontal (t0 == t1)
                             or vertical (j0 == j1); layer Metal1, Metal2 or
                             GatPoly.
  Via1(net, j, t)            Metal1-Metal2 via.
  pins: pin -> [(j, t)]      Metal1 access points of every input/output pin:
                             a point no other net's Metal1 uses, on a track.
  m2_reasons: net -> why     every Metal2 use carries its reason.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from . import MestickError
from .placement import Placement


class PinAccessError(MestickError):
    """A pin of a placement has no free Metal1 access point."""


class RouteError(MestickError):
    """The router could not complete a net."""


@dataclass(frozen=True)
class DiffContact:
    row: str      # "n" | "p"
    k: int        # diffusion slot
    net: str


@dataclass(frozen=True)
class GateContact:
    i: int        # gate column
    net: str
    t: int        # track


@dataclass(frozen=True)
class Wire:
    net: str
    layer: str    # "Metal1" | "Metal2" | "GatPoly"
    j0: int
    t0: int
    j1: int
    t1: int


@dataclass(frozen=True)
class Via1:
    net: str
    j: int
    t: int


@dataclass
class Stick:
    placement: Placement
    width_sites: int
    diff_contacts: list[DiffContact] = field(default_factory=list)
    gate_contacts: list[GateContact] = field(default_factory=list)
    wires: list[Wire] = field(default_factory=list)
    vias: list[Via1] = field(default_factory=list)
    pins: dict[str, list[tuple[int, int]]] = field(default_factory=dict)
    m2_reasons: dict[str, str] = field(default_factory=dict)

    @property
    def cell(self) -> str:
        return self.placement.cell

    @property
    def ncols(self) -> int:
        return self.placement.ncols
