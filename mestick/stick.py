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
  DiffContact(row, k, net, t0, t1)
                             contacts on diffusion slot k of row "n"/"p", with
                             a vertical Metal1 strap at slot 2k over tracks
                             t0..t1 (a Cont on each of those tracks that lies
                             over the band).  t0/t1 None = the whole band
                             (N: 1-2, P: 4-7).  A strap of VDD/VSS runs on
                             into its rail (the router gives t0..t1 with the
                             rail track included: VSS 0..1, VDD 6..8).  The
                             router shortens signal straps on P to 5..6 so
                             tracks 4 and 7 stay free for horizontal wires.
  GateContact(i, net, t, j)  poly contact of gate column i on track t, with
                             the Cont on slot j (None = 2i+1, over the gate
                             itself).  When j != 2i+1 the poly runs on along
                             track t to slot j: the stick lists that as a
                             GatPoly Wire (track t lies in the gap between the
                             bands, no Activ under it).  The Metal1 pad is
                             compact, 0.30 x 0.30 centred on (j, t) (M1.d
                             area 0.09; Cont 0.16 enclosed 0.07 all round):
                             on the grid it occupies only the point (j, t),
                             so two pads 2 slots apart are legal (0.51 - 0.30
                             = 0.21 >= M1.b 0.18) and a pad keeps other nets'
                             Metal1 off slots j-1 .. j+1 on track t.  Poly on
                             track t follows the same 2-slot rule (poly pad
                             0.30 wide, Gat.b 0.18).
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
    t0: int | None = None   # strap tracks (None: the whole band; supplies include their rail)
    t1: int | None = None


@dataclass(frozen=True)
class GateContact:
    i: int        # gate column
    net: str
    t: int        # track
    j: int | None = None    # slot of the Cont (None: 2i+1, on the gate)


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
