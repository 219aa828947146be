"""Row templates: one committed TOML file per row height (templates/*.toml).

Reading a template validates it against the kit rules it names; a value that
breaks one is a TemplateError naming the value and the rule.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, MestickError

GRID = 0.005  # manufacturing grid (offgrid table)

# Kit rule values (um), from libs.tech/klayout/tech/drc/docs/{main,extra}_rules.md
RULES = {
    "Act.a": 0.15, "Act.b": 0.21, "Gat.a": 0.13, "Gat.b": 0.18, "Gat.c": 0.18,
    "Cnt.a": 0.16, "Cnt.c": 0.07, "Cnt.e": 0.14, "Cnt.f": 0.11, "M1.a": 0.16, "M1.b": 0.18,
    "M1.e": 0.22, "M1.e_width": 0.30, "NW.c": 0.31, "NW.d": 0.31,
    "pSD.i": 0.30, "pSD.j": 0.30, "LU.a": 20.0,
}


class TemplateError(MestickError):
    pass


@dataclass(frozen=True)
class Template:
    path: Path
    name: str
    tracks: int
    m1_pitch: float
    height: float
    m1_track_offset: float
    site_width: float
    site_name: str
    rail_width: float
    tap_diffusion: bool
    nwell_edge: float
    nwell_top_extension: float
    l: float
    n_active_bottom: float
    n_active_top: float
    p_active_bottom: float
    p_active_top: float
    n_finger_w: float
    p_finger_w: float
    gate_pitch: float
    diffusion_break: float
    poly_contact_y: float
    poly_contact_track: int
    n_tracks: list
    p_tracks: list
    latchup_distance: float
    tap_max_spacing: float
    pin_layer: str
    tracks_openroad: dict
    not_offered: tuple = ()     # ((cell, reason), ...): cells this height does not offer ([library])
    # [sizing]: the sizing searches a network's finger width on width_grid, from width_min to the band
    # (mestick/sizing.py, rule R4); a template without the table offers the full band alone
    width_search: bool = False
    width_grid: float = GRID    # the search's width step
    width_min: float = 0.30     # the narrowest finger the generator draws: Cnt.a 0.16 + 2 x Cnt.c 0.07
    clock_input_w: tuple = ()   # (N, P) finger width of a clock input's inverter before a pass gate

    def band(self, kind: str) -> float:
        """The full band: the widest finger of an `kind` ('n'/'p') network."""
        return self.n_finger_w if kind == "n" else self.p_finger_w

    def clock_input(self, kind: str) -> float:
        """The finger width of a clock input's inverter before a pass gate (CKMUX2's I0, I1): the
        template's [sizing] clock_input_wn/wp, else the full band."""
        return (self.clock_input_w[0 if kind == "n" else 1] if self.clock_input_w else self.band(kind))

    def track_y(self, k: int) -> float:
        return round(self.m1_track_offset + k * self.m1_pitch, 3)

    @property
    def free_tracks(self) -> list[int]:
        """Interior Metal1 tracks (the rails sit on 0 and `tracks`)."""
        return list(range(1, self.tracks))


def _flat(d: dict) -> dict:
    r, w, dv, t = d["row"], d["rails"], d["devices"], d["tap"]
    return dict(
        name=r["name"], tracks=r["tracks"], m1_pitch=r["m1_pitch"], height=r["height"],
        m1_track_offset=r["m1_track_offset"], site_width=r["site_width"], site_name=r["site_name"],
        rail_width=w["width"], tap_diffusion=w["tap_diffusion"],
        nwell_edge=d["wells"]["nwell_edge"], nwell_top_extension=d["wells"]["nwell_top_extension"],
        l=dv["l"], n_active_bottom=dv["n_active_bottom"], n_active_top=dv["n_active_top"],
        p_active_bottom=dv["p_active_bottom"], p_active_top=dv["p_active_top"],
        n_finger_w=dv["n_finger_w"], p_finger_w=dv["p_finger_w"], gate_pitch=dv["gate_pitch"],
        diffusion_break=dv["diffusion_break"], poly_contact_y=dv["poly_contact_y"], poly_contact_track=dv["poly_contact_track"],
        n_tracks=dv["n_tracks"], p_tracks=dv["p_tracks"],
        latchup_distance=t["latchup_distance"], tap_max_spacing=t["max_spacing"],
        pin_layer=d["pins"]["layer"], tracks_openroad=d["openroad"],
        not_offered=tuple(sorted(d.get("library", {}).get("not_offered", {}).items())),
        **_sizing(d.get("sizing")),
    )


def _sizing(sz) -> dict:
    if sz is None:
        return {}
    return dict(width_search=True, width_grid=sz["width_grid"], width_min=sz["width_min"],
                clock_input_w=(sz["clock_input_wn"], sz["clock_input_wp"]))


def validate(t: Template) -> None:
    """Raise TemplateError for the first value that breaks the kit rule it names."""
    R = RULES

    def need(ok: bool, value: str, rule: str, why: str):
        if not ok:
            raise TemplateError(f"{t.path.name}: {value} breaks {rule}: {why}")

    for k, v in vars(t).items():
        if isinstance(v, float) and k not in ("latchup_distance",):
            need(abs(v / GRID - round(v / GRID)) < 1e-6, f"{k} = {v}", "offgrid", "not on the 5 nm grid")
    need(abs(t.height - t.tracks * t.m1_pitch) < 1e-9, f"row.height = {t.height}", "template",
         f"must equal tracks * m1_pitch = {t.tracks * t.m1_pitch:.3f}")
    need(t.rail_width >= R["M1.a"], f"rails.width = {t.rail_width}", "M1.a", "Metal1 narrower than 0.16")
    space = R["M1.e"] if t.rail_width >= R["M1.e_width"] else R["M1.b"]
    gap = round(t.m1_pitch - t.rail_width / 2 - R["M1.a"] / 2, 3)
    need(gap >= space, f"rails.width = {t.rail_width}", "M1.e" if space == R["M1.e"] else "M1.b",
         f"leaves {gap} um to a line on track 1, needs {space}: the rail takes the first free track")
    need(t.n_active_bottom - R["Gat.c"] >= R["Gat.b"] / 2, f"devices.n_active_bottom = {t.n_active_bottom}",
         "Gat.c/Gat.b", "poly endcap comes closer than Gat.b/2 to the row edge")
    need(t.height - t.p_active_top - R["Gat.c"] >= R["Gat.b"] / 2 - 1e-9,
         f"devices.p_active_top = {t.p_active_top}", "Gat.c/Gat.b", "poly endcap comes closer than Gat.b/2 to the row edge")
    need(round(t.nwell_edge - t.n_active_top, 3) >= R["NW.d"], f"wells.nwell_edge = {t.nwell_edge}", "NW.d",
         "NWell closer than 0.31 to the NMOS Activ")
    need(round(t.p_active_bottom - t.nwell_edge, 3) >= R["NW.c"], f"wells.nwell_edge = {t.nwell_edge}", "NW.c",
         "NWell encloses the PMOS Activ by less than 0.31")
    need(round(t.nwell_edge - t.n_active_top, 3) >= R["pSD.j"], f"wells.nwell_edge = {t.nwell_edge}", "pSD.j",
         "pSD (at the NWell edge) closer than 0.30 to an NFET gate")
    need(round(t.height - t.p_active_top, 3) >= R["pSD.i"], f"devices.p_active_top = {t.p_active_top}", "pSD.i",
         "pSD (ending at the row edge) encloses the PFET gates by less than 0.30")
    for side, w, lo, hi in (("n", t.n_finger_w, t.n_active_bottom, t.n_active_top),
                            ("p", t.p_finger_w, t.p_active_bottom, t.p_active_top)):
        need(w >= R["Act.a"], f"devices.{side}_finger_w = {w}", "Act.a", "finger narrower than 0.15")
        need(w <= round(hi - lo, 3) + 1e-9, f"devices.{side}_finger_w = {w}", "template",
             f"does not fit the {side.upper()} band {lo}..{hi}")
    if t.width_search:
        need(t.width_grid > 0 and abs(t.width_grid / GRID - round(t.width_grid / GRID)) < 1e-6,
             f"sizing.width_grid = {t.width_grid}", "offgrid", "not a whole number of 5 nm grid steps")
        # a finger must hold a diffusion contact: Cnt.a 0.16 with Cnt.c 0.07 of Activ either side
        need(t.width_min >= R["Cnt.a"] + 2 * R["Cnt.c"] - 1e-9, f"sizing.width_min = {t.width_min}", "Cnt.c",
             "narrower than a contact with its Activ enclosure (0.30)")
        need(t.width_min <= min(t.n_finger_w, t.p_finger_w), f"sizing.width_min = {t.width_min}", "template",
             "wider than a band")
        for side, w in zip("np", t.clock_input_w):
            need(t.width_min - 1e-9 <= w <= t.band(side) + 1e-9 and abs(w / t.width_grid - round(w / t.width_grid)) < 1e-6,
                 f"sizing.clock_input_w{side} = {w}", "template",
                 f"not on the width grid between width_min and the {side.upper()} band")
    need(t.gate_pitch >= R["Gat.a"] + 2 * R["Cnt.f"] + R["Cnt.a"] - 1e-9, f"devices.gate_pitch = {t.gate_pitch}",
         "Cnt.f", "no room for a diffusion contact between two gates")
    half = round(R["Cnt.a"] / 2 + R["Cnt.e"], 3)
    need(round(t.poly_contact_y - t.n_active_top, 3) >= half and round(t.p_active_bottom - t.poly_contact_y, 3) >= half,
         f"devices.poly_contact_y = {t.poly_contact_y}", "Cnt.e", "poly contact closer than 0.14 to an Activ band")
    need(abs(t.track_y(t.poly_contact_track) - t.poly_contact_y) < 1e-9, f"devices.poly_contact_track = {t.poly_contact_track}",
         "template", "the poly contact row must sit on that Metal1 track")
    need(t.tap_max_spacing <= 2 * R["LU.a"], f"tap.max_spacing = {t.tap_max_spacing}", "LU.a",
         "P+Activ would sit more than 20 um from an NWell tie")
    need(abs(t.tap_max_spacing / t.site_width - round(t.tap_max_spacing / t.site_width)) < 1e-6,
         f"tap.max_spacing = {t.tap_max_spacing}", "template", "not a whole number of sites")


def load(path: str | Path = "templates/sg13g2_8t.toml") -> Template:
    p = Path(path)
    if not p.is_absolute() and not p.exists():
        p = ROOT / p
    if not p.exists():
        raise TemplateError(f"template file not found: {path}")
    try:
        raw = tomllib.loads(p.read_text())
        t = Template(path=p, **_flat(raw))
    except (KeyError, TypeError, tomllib.TOMLDecodeError) as e:
        raise TemplateError(f"{p.name}: malformed template ({e})") from None
    validate(t)
    return t
