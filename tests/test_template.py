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
    # the width search's limits: a contact with its Activ enclosure needs 0.30 (just past: 0.295); the grid
    # is whole 5 nm steps (just past: 0.0075); the clock-input widths lie on it, within width_min .. band
    ("width_min = 0.30 ", "width_min = 0.295 ", "Cnt.c"),
    ("width_min = 0.30 ", "width_min = 0.745 ", "template"),          # wider than the N band
    ("width_grid = 0.005 ", "width_grid = 0.0075 ", "offgrid"),
    ("clock_input_wn = 0.60 ", "clock_input_wn = 0.745 ", "template"),   # past the N band
    ("clock_input_wp = 0.92 ", "clock_input_wp = 0.295 ", "template"),   # under width_min
]


@pytest.mark.parametrize("edits", [
    [("width_min = 0.30 ", "width_min = 0.74 "), ("clock_input_wn = 0.60 ", "clock_input_wn = 0.74 "),
     ("clock_input_wp = 0.92 ", "clock_input_wp = 0.74 ")],     # width_min at the N band (inputs moved along)
    [("clock_input_wn = 0.60 ", "clock_input_wn = 0.74 ")],
    [("clock_input_wp = 0.92 ", "clock_input_wp = 0.30 ")],
    [("width_grid = 0.005 ", "width_grid = 0.010 ")]])
def test_width_search_limits_are_accepted_at_the_limit(tmp_path, edits):
    """Each width-search value at its limit loads (the refusals just past it are in BAD)."""
    text = (ROOT / "templates" / "sg13g2_8t.toml").read_text()
    for line, at_limit in edits:
        assert line in text
        text = text.replace(line, at_limit, 1)
    p = tmp_path / "t.toml"
    p.write_text(text)
    assert template.load(p).width_search


def test_width_search_is_the_templates_own():
    t8 = template.load(ROOT / "templates" / "sg13g2_8t.toml")
    assert t8.width_search and (t8.width_grid, t8.width_min) == (0.005, 0.30) and t8.clock_input_w == (0.60, 0.92)
    t7 = template.load(ROOT / "templates" / "sg13g2_7t.toml")           # no [sizing]: the full band alone
    assert not t7.width_search and (t7.clock_input("n"), t7.clock_input("p")) == (t7.n_finger_w, t7.p_finger_w)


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
