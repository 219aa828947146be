"""The LEF-vs-layout check's damage case (the `block-damage` stage runs this file on each height):
DLATP_1's D pin moved one site right in a copy of the built LEF only must be refused. The control is
the undamaged block of `make block` on the same views: it must have routed clean, or a failure here
would prove nothing."""
import json

import pytest

from faults import height, move_pin
from mestick import BUILD, damage, lef, platform

CELL, PIN = "DLATP_1", "D"


def control(t):
    """The views of the last clean undamaged block run."""
    v = platform.views(t)
    assert v is not None, "our views are not built yet: " + ", ".join(platform.missing_views(t))
    res = BUILD / t.name / "block" / "result.json"
    assert res.is_file(), f"no undamaged block run ({res}): run `make block` first"
    c = json.loads(res.read_text())
    assert not c.get("placeholder") and c.get("lvs_match") and not c.get("drc_errors") and not c.get("problems"), \
        f"the undamaged block is not clean ({res}): the damage case would prove nothing"
    return v


def test_lef_pin_moved_is_caught(tmp_path):
    t = height()
    v = control(t)
    bad = tmp_path / v.lef.name
    bad.write_text(move_pin(v.lef.read_text(), CELL, PIN, t.site_width))
    caught = [p for p in lef.check(bad.read_text(), v.gds[0].parent) if p.startswith(f"{CELL}: LEF pin {PIN}")]
    damage.record("LEF pin moved", "LEF-vs-layout check", bool(caught), t.name, f"{CELL}/{PIN} one site right in the LEF only")
    assert caught, f"{CELL}/{PIN} moved one site off its shape passed the LEF-vs-layout check"


def test_move_pin():
    lef_text = """MACRO DLATP_1
  PIN D
    PORT
      LAYER Metal1 ;
        RECT 0.105 1.110 0.405 1.410 ;
    END
  END D
  PIN G
    PORT
      LAYER Metal1 ;
        RECT 0.600 1.110 0.900 1.410 ;
    END
  END G
END DLATP_1
"""
    out = move_pin(lef_text, "DLATP_1", "D", 0.48)
    assert "RECT 0.585 1.110 0.885 1.410 ;" in out
    assert "RECT 0.600 1.110 0.900 1.410 ;" in out      # G untouched
    with pytest.raises(ValueError):
        move_pin(lef_text, "DLATP_1", "Q", 0.48)
