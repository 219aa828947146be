"""Narrow finger widths (sizing.Size wn/wp; the template's n/p_finger_widths): on both row templates the
generator draws every finger at the width its device asks for, and the cells, framed between TAPs, pass
the kit's full DRC deck (0 errors, one batch per template) and its LVS (match). Just past the limit, a
finger narrower than a diffusion contact with its Activ enclosure (0.30) or off the 5 nm grid is refused
with an error that says so, as is one wider than the template's band."""
import klayout.db as db
import pytest

from conftest import ROOT
from mestick import MestickError, cells, euler, layout as L, signoff, sizing, template

T8, T7 = "sg13g2_8t", "sg13g2_7t"

# (cell, sizing key): the kinds of size the enumeration lays out (a narrow N or P network, a narrow driver
# stage beside a full-band output stage, narrow fingers next to a latch keeper's 0.30 ones), each template's
# own widths (8t: the template's list; 7t has none, its P band is 0.98: N 0.55 / P 0.84 fit it), and one
# size at the limit, 0.30 (a contact and its enclosure exactly). One cell of a name per template: the
# cells share one layout and one DRC run.
NARROW = {
    T8: [("CKINV_1", "ZN=1n0.55w1p0.84w"), ("CKBUF_1", "Z=1n1p1.12w;n1=1n0.55w1p0.84w"),
         ("CKNAND2_1", "ZN=2n0.55w1p0.84w"), ("DLATP_1", "Q=1n1p1.12w"), ("CKINV_2", "ZN=2n0.30w2p0.30w")],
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


@pytest.mark.parametrize("tname, line, rule", [
    (T7, "p_finger_w = 0.98", "Cnt.c"),        # a width list on the 7t template, its narrowest 0.295
    (T7, "p_finger_w = 0.98", "offgrid"),
    (T8, "p_finger_widths = [1.40, 1.12, 0.84]", "Cnt.c"),
    (T8, "p_finger_widths = [1.40, 1.12, 0.84]", "offgrid"),
])
def test_template_width_list_past_the_limit_is_refused(tmp_path, tname, line, rule):
    text = (ROOT / "templates" / f"{tname}.toml").read_text()
    assert line in text
    full = "0.98" if tname == T7 else "1.40"
    bad = {"Cnt.c": "0.295", "offgrid": "0.843"}[rule]
    new = f"p_finger_w = 0.98\np_finger_widths = [0.98, {bad}]" if tname == T7 else \
        f"p_finger_widths = [{full}, 1.12, {bad}]"
    p = tmp_path / f"{tname}.toml"
    p.write_text(text.replace(line, new, 1))
    with pytest.raises(template.TemplateError, match=rf"breaks {rule}"):
        template.load(p)
    # the same list at the limit (0.30, on the grid) loads
    p.write_text(text.replace(line, new.replace(bad, "0.30"), 1))
    assert template.load(p).finger_widths("p")[-1] == 0.30
