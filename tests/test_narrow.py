"""Finger widths on the grid (sizing.Size wn/wp; the width search of the 8-track's [sizing] table, rule R4):
on both row templates the generator draws every finger at the width its device asks for, any width on the
5 nm grid from 0.30 to the band, and the cells, framed between TAPs, pass the kit's full DRC deck (0 errors,
one batch per template) and its LVS (match). The sample holds each limit (0.30; the band, N and P), odd
widths, and neighbours of unequal width (a driver stage beside its output stage, narrow fingers beside a
latch keeper's 0.30 ones). Just past each limit, a finger narrower than a diffusion contact with its Activ
enclosure (0.295), wider than the band (by 5 nm, N and P), or off the 5 nm grid is refused with an error
that says so."""
import klayout.db as db
import pytest

from conftest import ROOT
from mestick import MestickError, cells, euler, layout as L, signoff, sizing, template

T8, T7 = "sg13g2_8t", "sg13g2_7t"

# (cell, sizing key): the kinds of size the search lays out, one cell of a name per template (the cells
# share one layout and one DRC run). 8t: odd widths (0.675 / 1.185), a driver stage beside its output stage
# at unequal widths, a narrow series stack, a latch's clock inverter beside its keeper's 0.30 fingers, both
# networks at 0.30, and one stage at both limits (N 0.30, P the band 1.40) beside an output stage at the N
# band written out (0.74). 7t (no width search; its P band is 0.98): N 0.55 / P 0.84 fit it, and 0.30.
NARROW = {
    T8: [("CKINV_1", "ZN=1n0.675w1p1.185w"), ("CKBUF_1", "Z=1n1p1.345w;n1=1n0.47w1p0.885w"),
         ("CKNAND2_1", "ZN=2n0.415w1p0.805w"), ("DLATP_1", "Q=1n1p1.12w;gn=1n0.465w1p0.885w"),
         ("CKINV_2", "ZN=2n0.30w2p0.30w"), ("CKBUF_2", "Z=2n0.74w2p1.005w;n1=1n0.30w1p1.40w"),
         # narrow fingers of unequal width side by side on one diffusion run, whose shared slots hold a
         # contact only where the run's fingers are placed together (layout._place_run)
         ("DLATRN_1", "Q=1n2p;gn=1n0.525w1p0.995w"), ("ICGP_1", "GCLK=1n0.35w1p;nb=1n0.35w2p0.665w"),
         ("DLATN_1", "Q=1n0.30w2p0.39w;g=1n0.64w1p0.31w")],
    T7: [("CKINV_1", "ZN=1n0.55w1p0.84w"), ("CKBUF_1", "Z=1n1p0.84w;n1=1n0.55w1p0.84w"),
         ("CKNAND2_1", "ZN=2n0.55w1p0.84w"), ("DLATP_1", "Q=1n1p0.84w"), ("CKINV_2", "ZN=2n0.30w2p0.30w")],
}


def load(tname):
    return template.load(ROOT / "templates" / f"{tname}.toml")


def channel_widths(ly, cell, t):
    """{'n'|'p': sorted channel widths (um)} of the drawn gates: Activ under GatPoly, by band."""
    act = db.Region(cell.begin_shapes_rec(ly.find_layer(*L.LAYERS["Activ"]))).merged()
    poly = db.Region(cell.begin_shapes_rec(ly.find_layer(*L.LAYERS["GatPoly"]))).merged()
    out = {"n": [], "p": []}
    for ch in (act & poly).merged().each():
        b = ch.bbox()
        out["n" if b.top <= L.nm(t.nwell_edge) else "p"].append(round(b.height() / 1000, 3))
    return {k: sorted(v) for k, v in out.items()}


@pytest.mark.parametrize("tname", [T8, T7])
def test_narrow_fingers_pass_kit_drc_and_lvs(tname, tmp_path):
    t = load(tname)
    ly = L.build_physical("TAP", t)
    drawn = {}
    for name, key in NARROW[tname]:
        c = cells.circuit(name, t, sizing=sizing.parse_key(key))
        st = euler.place(c, t).stick
        L.build_stick(st, t, c, ly)
        # every finger is drawn at its device's finger width (not the full band)
        want = {k: sorted(d.finger_w for d in c.devices if d.kind == k for _ in range(d.nf)) for k in "np"}
        assert channel_widths(ly, ly.cell(name), t) == want, (name, key)
        drawn[name] = (st, c)
    names = list(drawn)
    res = {r.name: r for r in signoff.drc_batch(names, str(t.path), str(tmp_path / "drc"), ly=ly)}
    assert set(res) == set(names), res.keys()               # no marker outside the frames
    assert all(res[n].errors == 0 for n in names), {n: res[n].rules for n in names if res[n].errors}

    def alone(name, st, c):
        def build(t_):
            one = L.build_physical("TAP", t_)
            L.build_stick(st, t_, c, one)
            return one
        return build

    for name, (st, c) in drawn.items():
        r = signoff.lvs_one(name, str(t.path), str(tmp_path / "lvs" / name), ly_builder=alone(name, st, c), circuit=c)
        assert r.match, (name, r.detail)
    # LVS sees the width: the narrow inverter against the full-band schematic is a mismatch
    st, c = drawn["CKINV_1"]
    full = cells.circuit("CKINV_1", t, sizing={"ZN": sizing.Size(1, 1)})
    r = signoff.lvs_one("CKINV_1", str(t.path), str(tmp_path / "lvs_full"), ly_builder=alone("CKINV_1", st, c),
                        circuit=full)
    assert not r.match


def draw(name, t, combo):
    """Lay out `name` at `combo`. The widths are set on the flat circuit itself, past sizing.resize (which
    refuses them first, tested in tests/test_sizing.py), so the generator's own refusal is what is tested."""
    import dataclasses
    counts = {k: sizing.Size(v.n, v.p) for k, v in combo.items()}
    c = cells.circuit(name, t, sizing=counts)
    stage = {d: k for k, st in ((s_.name, s_) for s_ in sizing.stages(c)) for d in st.n + st.p}
    devs = []
    for d in c.devices:
        v = combo.get(stage.get(d.name))
        w = v and (v.wn if d.kind == "n" else v.wp)
        devs.append(dataclasses.replace(d, w=round(w * d.nf, 4)) if w else d)
    c = dataclasses.replace(c, devices=devs)
    return L.build_stick(euler.place(c, t).stick, t, c)


@pytest.mark.parametrize("tname", [T8, T7])
def test_finger_width_off_the_grid_is_refused(tname):
    with pytest.raises(sizing.SizingError, match=r"0\.553 is not on the 5 nm grid"):
        cells.build("CKINV_1", load(tname), sizing={"ZN": sizing.Size(1, 1, 0.553, None)})


@pytest.mark.parametrize("tname", [T8, T7])
@pytest.mark.parametrize("side", ["n", "p"])
def test_finger_narrower_than_a_contact_is_refused(tname, side):
    """0.295, on the grid but 5 nm short of Cnt.a 0.16 + 2 x Cnt.c 0.07: no layout is written for it."""
    t = load(tname)
    size = sizing.Size(1, 1, 0.295, None) if side == "n" else sizing.Size(1, 1, None, 0.295)
    with pytest.raises(MestickError, match=r"0\.295 um is narrower than a diffusion contact.*Cnt\.c"):
        draw("CKINV_1", t, {"ZN": size})


def test_finger_wider_than_the_seven_track_band_is_refused():
    """The 8t template's P width 1.12 does not fit the 7t P band (0.98)."""
    with pytest.raises(MestickError, match=r"finger width 1\.12 um does not fit the P band \(0\.98 um\)"):
        draw("CKINV_1", load(T7), {"ZN": sizing.Size(1, 1, None, 1.12)})


@pytest.mark.parametrize("side, width, band", [("n", 0.745, "0.74"), ("p", 1.405, "1.4")])
def test_finger_just_wider_than_the_band_is_refused(side, width, band):
    """5 nm past the 8t band, N and P: the sizing refuses it, and so does the generator on its own."""
    t = load(T8)
    size = sizing.Size(1, 1, width, None) if side == "n" else sizing.Size(1, 1, None, width)
    with pytest.raises(sizing.SizingError, match=r"outside 0\.30 .*the template's band"):
        cells.build("CKINV_1", t, sizing={"ZN": size})
    with pytest.raises(MestickError, match=rf"finger width {width} um does not fit the {side.upper()} band \({band} um\)"):
        draw("CKINV_1", t, {"ZN": size})
