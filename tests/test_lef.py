"""LEF writer: a small cell drawn here with klayout.db, abstracted, and checked against its layout."""
from pathlib import Path

import klayout.db as db
import pytest

from mestick import lef
from conftest import ROOT

H = 3.36


def draw(path: Path, name="CKINV_1", pins=None, label_missing=False, pin_off_metal=False):
    """A 1.44 x 3.36 cell: rails, an I pad, a ZN strap, an internal Metal1 bit, a Metal2 bit."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    L = {k: ly.layer(*v) for k, v in dict(m1=lef.METAL1, pin=lef.METAL1_PIN, txt=lef.METAL1_TEXT,
                                          m2=lef.METAL2, bnd=lef.PR_BOUNDARY).items()}

    def box(layer, x0, y0, x1, y1):
        c.shapes(L[layer]).insert(db.DBox(x0, y0, x1, y1))

    box("bnd", 0, 0, 1.44, H)
    shapes = pins or {
        "VSS": (0, -0.14, 1.44, 0.14), "VDD": (0, H - 0.14, 1.44, H + 0.14),
        "I": (0.2, 1.18, 0.71, 1.34), "ZN": (0.9, 0.34, 1.06, 2.86),
    }
    for p, (x0, y0, x1, y1) in shapes.items():
        box("m1", x0, y0, x1, y1)
        box("pin", x0, y0, x1, y1)
        if not (label_missing and p == "I"):
            c.shapes(L["txt"]).insert(db.DText(p, db.DTrans(db.DVector((x0 + x1) / 2, (y0 + y1) / 2))))
    if pin_off_metal:
        box("pin", 1.2, 1.6, 1.3, 1.9)
        c.shapes(L["txt"]).insert(db.DText("X", db.DTrans(db.DVector(1.25, 1.7))))
    box("m1", 0.2, 2.0, 0.6, 2.16)        # internal net: an obstruction
    box("m2", 0.4, 1.0, 0.6, 2.5)         # Metal2 inside the cell: an obstruction
    ly.write(str(path))
    return path


def test_macro_from_layout(tmp_path, tmpl):
    g = draw(tmp_path / "CKINV_1.gds")
    text = lef.write_lef([g], tmpl, progress=None)
    assert f"SITE {tmpl.site_name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.480 BY 3.360 ;" in text
    assert "MACRO CKINV_1\n  CLASS CORE ;" in text
    assert "SIZE 1.440 BY 3.360 ;" in text
    m = text.split("MACRO CKINV_1")[1]
    assert "PIN I\n    DIRECTION INPUT ;\n    USE SIGNAL ;" in m
    assert "PIN ZN\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;" in m
    assert "PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;" in m
    assert "PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;" in m
    assert "RECT 0.200 1.180 0.710 1.340 ;" in m
    obs = m.split("  OBS\n")[1]
    assert "LAYER Metal1 ;\n      RECT 0.200 2.000 0.600 2.160 ;" in obs
    assert "LAYER Metal2 ;\n      RECT 0.400 1.000 0.600 2.500 ;" in obs
    # deterministic: the same layout gives the same bytes
    assert lef.write_lef([g], tmpl, progress=None) == text
    assert lef.check(text, tmp_path) == []


def test_classes_and_clock_pins():
    assert lef.macro_class("TAP") == "CORE WELLTAP"
    assert lef.macro_class("FILL4") == "CORE SPACER"
    assert lef.macro_class("DECAP4") == "CORE SPACER"
    assert lef.macro_class("TIEHI") == "CORE TIEHIGH"
    assert lef.macro_class("TIELO") == "CORE TIELOW"
    assert lef.macro_class("DLATP_1") == "CORE"
    assert lef.is_clock_pin("ICGP_1", "CLK") and not lef.is_clock_pin("ICGP_1", "GCLK")
    assert not lef.is_clock_pin("ICGP_1", "E")
    assert not lef.is_clock_pin("CKBUF_8", "Z") and not lef.is_clock_pin("CKMUX2_1", "S")
    assert lef.is_clock_pin("DLATP_1", "G") and lef.is_clock_pin("DLATRN_1", "G")
    assert lef.is_clock_pin("DLATN_1", "GN") and not lef.is_clock_pin("DLATN_1", "D")


def test_moved_pin_is_caught(tmp_path, tmpl):
    """Damage: a LEF pin moved off its shape (0.48 right) must be reported."""
    g = draw(tmp_path / "CKINV_1.gds")
    text = lef.write_lef([g], tmpl, progress=None)
    bad = text.replace("RECT 0.200 1.180 0.710 1.340 ;", "RECT 0.680 1.180 1.190 1.340 ;")
    assert bad != text
    problems = lef.check(bad, tmp_path)
    assert any("LEF pin I differs" in p for p in problems), problems
    assert any("LEF pin I lies off Metal1" in p for p in problems), problems


def test_size_mismatch_is_caught(tmp_path, tmpl):
    g = draw(tmp_path / "CKINV_1.gds")
    text = lef.write_lef([g], tmpl, progress=None).replace("SIZE 1.440 BY", "SIZE 1.920 BY")
    assert any("SIZE" in p for p in lef.check(text, tmp_path))


def test_unlabelled_pin_is_an_error(tmp_path, tmpl):
    g = draw(tmp_path / "CKINV_1.gds", label_missing=True)
    with pytest.raises(lef.LefError, match="no Metal1.text label"):
        lef.write_lef([g], tmpl, progress=None)


def test_pin_off_metal_is_an_error(tmp_path, tmpl):
    g = draw(tmp_path / "CKINV_1.gds", pin_off_metal=True)
    with pytest.raises(lef.LefError, match="not on Metal1 drawing"):
        lef.write_lef([g], tmpl, progress=None)


def test_wrong_height_is_an_error(tmp_path, tmpl):
    ly = db.Layout()
    c = ly.create_cell("FILL1")
    c.shapes(ly.layer(*lef.PR_BOUNDARY)).insert(db.DBox(0, 0, 0.48, 3.78))
    ly.write(str(tmp_path / "FILL1.gds"))
    with pytest.raises(lef.LefError, match="not the row height"):
        lef.write_lef([tmp_path / "FILL1.gds"], tmpl, progress=None)


def test_netlist_port_without_pin_is_an_error(tmp_path, tmpl):
    pins = {"VSS": (0, -0.14, 1.44, 0.14), "VDD": (0, H - 0.14, 1.44, H + 0.14), "I": (0.2, 1.18, 0.71, 1.34)}
    g = draw(tmp_path / "CKINV_1.gds", pins=pins)
    with pytest.raises(lef.LefError, match="ZN have no Metal1.pin"):
        lef.write_lef([g], tmpl, progress=None)


def test_committed_lef_is_regenerated_byte_for_byte(tmpl):
    committed = ROOT / "lef" / f"mestick_{tmpl.name}.lef"
    gds = sorted((ROOT / "build" / tmpl.name / "gds").glob("*.gds"))
    if not committed.exists() or not gds:
        pytest.fail(f"no committed {committed.relative_to(ROOT)} or no cell GDS in build/ (run `make lef` first)")
    assert lef.write_lef(gds, tmpl, progress=None) == committed.read_text()
    assert lef.check(committed.read_text(), gds[0].parent) == []


def test_metal2_of_a_pin_net_is_part_of_the_pin(tmp_path, tmpl):
    """Metal2 joined by a Via1 to a pin's Metal1 goes into the PIN, the rest of Metal2 into OBS."""
    g = draw(tmp_path / "CKINV_1.gds")
    ly = db.Layout()
    ly.read(str(g))
    c = ly.cell("CKINV_1")
    c.shapes(ly.layer(*lef.VIA1)).insert(db.DBox(0.885, 2.5, 1.075, 2.69))     # on ZN (0.9..1.06 wide: a via pad)
    c.shapes(ly.layer(*lef.METAL2)).insert(db.DBox(0.88, 2.4, 1.08, 3.0))
    ly.write(str(g))
    text = lef.write_lef([g], tmpl, progress=None)
    zn = text.split("PIN ZN")[1].split("END ZN")[0]
    assert "LAYER Metal2 ;\n        RECT 0.880 2.400 1.080 3.000 ;" in zn
    obs = text.split("  OBS\n")[1]
    assert "0.880 2.400" not in obs and "RECT 0.400 1.000 0.600 2.500 ;" in obs
    assert "LAYER Via1 ;\n      RECT 0.885 2.500 1.075 2.690 ;" in obs
    assert lef.check(text, tmp_path) == []
    bad = text.replace("RECT 0.880 2.400 1.080 3.000 ;", "RECT 0.880 2.400 1.080 2.800 ;")
    assert any("Metal2 differs" in p for p in lef.check(bad, tmp_path))


def test_pin_access(tmp_path):
    """The test cell's Metal2 (0.4..0.6) runs over pin I: no Via1 fits there; ZN stays reachable."""
    v = lef.read_cell(draw(tmp_path / "CKINV_1.gds"))
    problems = lef.pin_access(v)
    assert len(problems) == 1 and "pin I has no Via1 access point" in problems[0]
    v.metal2 = v.metal2.moved(0, -10000)       # Metal2 out of the way: every pin reachable
    assert lef.pin_access(v) == []
