"""The row template: the committed file loads, and a rule-breaking value is refused."""
import re

import pytest

from mestick import template
from conftest import ROOT


def test_committed_template_loads(tmpl):
    assert tmpl.height == pytest.approx(tmpl.tracks * tmpl.m1_pitch) == pytest.approx(3.36)
    assert tmpl.site_width == 0.48
    assert tmpl.free_tracks == list(range(1, 8))


def test_seven_track_template_loads():
    t7 = template.load(ROOT / "templates" / "sg13g2_7t.toml")
    assert t7.height == pytest.approx(2.94) and t7.free_tracks == list(range(1, 7))
    assert t7.site_width == 0.48 and t7.p_tracks == [4, 5, 6]


BAD = [
    # (toml line to replace, replacement, rule the error must name)
    ("width = 0.28 ", "width = 0.40 ", "M1.e"),            # a rail that takes track 1
    ("width = 0.28 ", "width = 0.34 ", "M1.e"),
    ("nwell_edge = 1.35", "nwell_edge = 1.30", "NW.d"),   # NWell too near the NMOS
    ("nwell_edge = 1.35", "nwell_edge = 1.40", "NW.c"),   # PMOS not enclosed
    ("height = 3.36", "height = 3.40", "template"),
    ("gate_pitch = 0.51", "gate_pitch = 0.46", "Cnt.f"),
    ("max_spacing = 38.4", "max_spacing = 48.0", "LU.a"),
    ("n_finger_w = 0.74", "n_finger_w = 0.80", "template"),
    ("l = 0.13 ", "l = 0.133 ", "offgrid"),
    ("p_active_top = 3.06", "p_active_top = 3.08", "pSD.i"),   # PFET gates 0.28 from the pSD edge
    # the sizing's finger widths: a contact with its Activ enclosure needs 0.30 (just past: 0.295)
    ("p_finger_widths = [1.40, 1.12, 0.84]", "p_finger_widths = [1.40, 1.12, 0.295]", "Cnt.c"),
    ("n_finger_widths = [0.74, 0.55]", "n_finger_widths = [0.74, 0.553]", "offgrid"),
    ("n_finger_widths = [0.74, 0.55]", "n_finger_widths = [0.55, 0.74]", "template"),   # the full band first
    ("p_finger_widths = [1.40, 1.12, 0.84]", "p_finger_widths = [1.40, 0.84, 1.12]", "template"),
]


def test_finger_width_at_the_contact_limit_is_accepted(tmp_path):
    """0.30, the contact and its enclosure exactly, is the narrowest width a template may offer."""
    text = (ROOT / "templates" / "sg13g2_8t.toml").read_text()
    p = tmp_path / "t.toml"
    p.write_text(text.replace("p_finger_widths = [1.40, 1.12, 0.84]", "p_finger_widths = [1.40, 1.12, 0.30]"))
    assert template.load(p).finger_widths("p") == (1.40, 1.12, 0.30)
    t7 = template.load(ROOT / "templates" / "sg13g2_7t.toml")           # no list: the full band alone
    assert t7.finger_widths("n") == (t7.n_finger_w,) and t7.finger_widths("p") == (t7.p_finger_w,)


@pytest.mark.parametrize("old,new,rule", BAD)
def test_rule_breaking_value_is_refused(tmp_path, old, new, rule):
    text = (ROOT / "templates" / "sg13g2_8t.toml").read_text()
    assert old in text
    p = tmp_path / "bad.toml"
    p.write_text(text.replace(old, new, 1))
    with pytest.raises(template.TemplateError, match=re.escape(rule)):
        template.load(p)


def test_missing_and_malformed(tmp_path):
    with pytest.raises(template.TemplateError, match="not found"):
        template.load(tmp_path / "nope.toml")
    p = tmp_path / "m.toml"
    p.write_text("[row]\nname='x'\n")
    with pytest.raises(template.TemplateError, match="malformed"):
        template.load(p)
