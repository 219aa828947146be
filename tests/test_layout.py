"""Layout from sticks: geometry invariants, bad input, the abutment sequence, the XOR check,
and one framed cell through the kit's DRC and LVS decks (hand-written sticks, no router)."""
import re
import sys

import klayout.db as db
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(CASES))
import hand_sticks  # noqa: E402

from mestick import cells, layout as L, netlist, signoff  # noqa: E402
from mestick.stick import Wire  # noqa: E402


def region(ly, cell, name):
    li = ly.find_layer(*L.LAYERS[name])
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))


def texts(ly, cell):
    li = ly.find_layer(*L.LAYERS["Metal1.text"])
    return {s.text_string: s.text_pos for s in cell.shapes(li).each() if s.is_text()}


@pytest.fixture(scope="module")
def hand(tmpl):
    out = {}
    for name, fn in hand_sticks.STICKS.items():
        c = cells.circuit(name, tmpl)
        out[name] = (L.build_stick(fn(), tmpl, c), c)
    return out


@pytest.mark.parametrize("name", list(hand_sticks.STICKS))
def test_cell_geometry(hand, tmpl, name):
    ly, c = hand[name]
    cell = ly.cell(name)
    W = hand_sticks.STICKS[name]().width_sites * 480
    assert cell.bbox_per_layer(ly.find_layer(189, 4)) == db.Box(0, 0, W, 3360)
    for ln in L.LAYERS:
        for p in region(ly, cell, ln).each():
            assert all(pt.x % 5 == 0 and pt.y % 5 == 0 for pt in p.each_point_hull()), (ln, p)
    labels = texts(ly, cell)
    assert set(labels) == set(c.port_names)                        # every pin and both rails
    m1, pins = region(ly, cell, "Metal1"), region(ly, cell, "Metal1.pin")
    assert (pins - m1).is_empty()                                   # Metal1.pin inside Metal1
    for n, pt in labels.items():
        assert m1.interacting(db.Region(db.Box(pt, pt).enlarged(1, 1))).count() > 0, n
    # rails run edge to edge; every other Metal1 keeps the 0.09 half-space from the cell edge
    inner = m1 - db.Region(db.Box(0, -140, W, 140)) - db.Region(db.Box(0, 3220, W, 3500))
    assert inner.bbox().left >= 90 and inner.bbox().right <= W - 90
    act = region(ly, cell, "Activ")
    assert act.bbox().left >= 105 and act.bbox().right <= W - 105
    assert region(ly, cell, "Metal2").is_empty() == (name != "CKBUF_2")


def test_tap_ties(tmpl):
    ly = L.build_physical("TAP", tmpl)
    cell = ly.cell("TAP")
    act, psd, nw = (region(ly, cell, n) for n in ("Activ", "pSD", "NWell"))
    ptap, ntap = act & psd, (act & nw) - psd
    assert ptap.bbox().bottom >= 0 and ptap.bbox().top < 1350            # under VSS, inside the row
    assert ntap.bbox().bottom > 1350 and ntap.bbox().top <= 3360         # under VDD, in NWell
    assert {"VDD", "VSS"} == set(texts(ly, cell))


def test_open_stick_is_refused_and_writes_nothing(tmpl, tmp_path):
    import dataclasses
    st = hand_sticks.ckinv_1()
    broken = dataclasses.replace(st, wires=[w for w in st.wires if w.net != "ZN"])
    with pytest.raises(L.LayoutError, match=r"CKINV_1: net ZN"):
        L.write_stick(broken, tmpl, cells.circuit("CKINV_1", tmpl), tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_metal2_needs_a_reason(tmpl):
    import dataclasses
    st = dataclasses.replace(hand_sticks.ckbuf_2(), m2_reasons={})
    with pytest.raises(L.LayoutError, match="CKBUF_2: net n1: Metal2 without a recorded reason"):
        L.build_stick(st, tmpl, cells.circuit("CKBUF_2", tmpl))


def test_pair_sequence_and_array_rows(tmpl):
    names = ["A", "B", "C"]
    seq = signoff.pair_sequence(names)
    assert {(a, b) for a, b in zip(seq, seq[1:])} == {(a, b) for a in names for b in names}
    ly = L.new_layout()
    for n in ("TAP", "FILL1", "FILL4"):
        L.build_physical(n, tmpl, ly)
    for n in ("CKINV_1", "CKINV_2"):
        L.build_stick(hand_sticks.STICKS[n](), tmpl, cells.circuit(n, tmpl), ly)
    lib = ["CKINV_1", "CKINV_2", "FILL4", "TAP"]
    rows = signoff.array_rows(lib, ly, tmpl)
    pairs = {(a, b) for r in rows for a, b in zip(r, r[1:])}
    assert {(a, b) for a in lib for b in lib} <= pairs
    pitch = round(tmpl.tap_max_spacing * 1000)
    for r in rows:
        x, taps = 0, []
        for c in r:
            if c == "TAP":
                taps.append(x)
            x += L.cell_width(ly, c)
        assert r[0] == r[-1] == "TAP"
        # the row's own TAPs stand exactly at the maximum spacing (TAPs of the sequence come in between)
        assert {k * pitch for k in range(x // pitch + 1)} <= set(taps)
        assert all(b - a <= pitch for a, b in zip(taps, taps[1:]))


def test_xor_finds_an_equal_cell(tmpl, tmp_path, monkeypatch):
    """The check itself: against a 'kit' that holds our own CKINV_1 it must report equality."""
    ly = L.build_stick(hand_sticks.ckinv_1(), tmpl, cells.circuit("CKINV_1", tmpl))
    kit = tmp_path / "kit.gds"
    ly.cell("CKINV_1").name = "sg13g2_same"
    ly.write(str(kit))
    gds = tmp_path / "gds"
    L.write_gds(L.build_stick(hand_sticks.ckinv_1(), tmpl, cells.circuit("CKINV_1", tmpl)), gds / "CKINV_1.gds")
    monkeypatch.setattr(L, "gds_dir", lambda t: gds)
    res = signoff.xor_check(["CKINV_1"], tmpl, kit_gds=kit, progress=lambda *a, **k: None)
    assert res == [("CKINV_1", 1, "sg13g2_same")]


def test_framed_cdl():
    cdl = ".SUBCKT CKINV_1 ZN I VDD VSS\n*.PININFO ZN:O I:I VDD:B VSS:B\nMN0 ZN I VSS VSS sg13_lv_nmos\n.ENDS\n"
    assert signoff.framed_cdl(cdl, "CKINV_1").startswith(".SUBCKT FRAME_CKINV_1 ZN I VDD VSS")


def test_kit_drc_and_lvs_on_a_framed_hand_cell(tmpl, tmp_path):
    """CKINV_2 (two fingers) between TAPs: the kit's full DRC deck finds 0 errors, LVS matches."""
    name = "CKINV_2"
    c = cells.circuit(name, tmpl)
    ly = L.build_physical("TAP", tmpl)
    L.build_stick(hand_sticks.STICKS[name](), tmpl, c, ly)
    fr = signoff.frame(ly, name)
    gds = L.write_gds(ly, tmp_path / "f.gds")
    cdl = tmp_path / "f.cdl"
    cdl.write_text(signoff.framed_cdl(netlist.to_cdl(c), name))
    d = signoff.run_drc(gds, fr.name, tmp_path / "drc")
    assert d.errors == 0, d.rules
    r = signoff.run_lvs(gds, fr.name, cdl, tmp_path / "lvs")
    assert r.match, r.detail
    # and a wrong schematic is a mismatch, although run_lvs.py exits 0
    cdl.write_text(signoff.framed_cdl(re.sub(r"sg13_lv_pmos m=1 w=\S+", "sg13_lv_pmos m=1 w=2.4u", netlist.to_cdl(c)), name))
    r = signoff.run_lvs(gds, fr.name, cdl, tmp_path / "lvs2")
    assert not r.match
