"""Committed views: the comparisons `make test` relies on, and the datasheet writer, on made-up inputs."""
import copy

import pytest

from mestick import ROOT, block, datasheet, views
from mestick import liberty as L

from test_characterize import TNAME, _fake_result


def _lib_text(r):
    return L.to_text(L.build_library([r], "typ_1p20V_25C", TNAME))


def test_liberty_compare_passes_rounding_and_catches_a_changed_delay(tmp_path):
    r = _fake_result()
    a, b = tmp_path / "a.lib", tmp_path / "b.lib"
    a.write_text(_lib_text(r))
    r2 = copy.deepcopy(r)
    r2["arcs"][0]["cell_rise"][2][3] *= 1 + 1e-9          # below the printed digits: the same file
    b.write_text(_lib_text(r2))
    assert views.compare_liberty(a, b) == []
    r2["arcs"][0]["cell_rise"][2][3] += 0.00005            # 0.05 ps: within the delay's repeatability
    b.write_text(_lib_text(r2))
    assert views.compare_liberty(a, b) == []
    r2["arcs"][0]["cell_rise"][2][3] = 0.33 * 1.01         # 1 %: a different simulation
    b.write_text(_lib_text(r2))
    bad = views.compare_liberty(a, b)
    assert bad and all("CKINV_1" in x and "regenerated 0.3333" in x for x in bad), bad


def test_liberty_compare_catches_a_changed_word_and_a_missing_cell(tmp_path):
    r = _fake_result()
    a, b = tmp_path / "a.lib", tmp_path / "b.lib"
    a.write_text(_lib_text(r))
    b.write_text(_lib_text(r))
    assert any("not in the regenerated" in x for x in views.compare_liberty(a, b, ["CKINV_2"]))
    b.write_text(_lib_text(r).replace("negative_unate", "positive_unate"))
    assert views.compare_liberty(a, b), "a changed timing_sense passed"


def test_tolerance_is_the_measured_repeatability_of_the_kind_plus_rounding():
    assert views._tol(0.123456, 0.123457) == pytest.approx(1e-6)           # a kind that repeats exactly
    assert views._tol(1234.56, 1234.57, "capacitance") == pytest.approx(0.01)
    assert views._tol(0.0, 0.0) == 0.0
    assert views._tol(0.1, 0.1, "cell_rise") == pytest.approx(0.0001 + 1e-6)
    assert views._tol(0.1, 0.1, "rise_constraint") == pytest.approx(1e-6)   # constraints repeat exactly


def test_compare_text_takes_the_kind_from_the_table_group():
    head = "cell_rise (t) {\n  values ( \\\n"
    a = head + '    "0.1000, 0.2000" \\\n  );\n}\n'
    b = head + '    "0.1001, 0.2000" \\\n  );\n}\n'
    assert views.compare_text(a, b, "x") == []
    assert views.compare_text(a.replace("cell_rise", "rise_constraint"), b.replace("cell_rise", "rise_constraint"), "x")


LEF = """MACRO DLATP_1
  CLASS CORE ;
  SIZE 4.8 BY 3.36 ;
  PIN D
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.5 1.0 0.7 2.0 ;
    END
  END D
END DLATP_1
"""


def test_a_committed_lef_with_a_moved_pin_is_caught(tmp_path):
    built = tmp_path / "built.lef"
    built.write_text(LEF)
    committed = tmp_path / "committed.lef"
    committed.write_text(LEF)
    assert views.compare_bytes(committed, built) == []
    committed.write_text(block.move_pin(LEF, "DLATP_1", "D", 0.48))
    bad = views.compare_bytes(committed, built)
    assert len(bad) == 1 and "RECT" in bad[0], bad


def test_datasheet_page_and_plot_from_a_liberty(tmp_path):
    (tmp_path / f"mestick_{TNAME}_typ_1p20V_25C.lib").write_text(_lib_text(_fake_result()))
    lef = tmp_path / "x.lef"
    lef.write_text("MACRO CKINV_1\n  SIZE 1.44 BY 3.36 ;\nEND CKINV_1\n")
    out = tmp_path / "ds"
    paths = datasheet.write_datasheets(tmp_path, lef, tmp_path / "none.md", out, TNAME)
    assert sorted(p.name for p in paths) == ["CKINV_1.md", "CKINV_1.svg"]
    md = (out / "CKINV_1.md").read_text()
    assert "`ZN = !I`" in md and "| 1 | 0 |" in md and "3 sites" in md
    assert "| I -> ZN | combinational | 120.0 / 120.0 | 120.0 / 120.0 |" in md   # fake table [1][1] = 0.12 ns
    import xml.dom.minidom
    xml.dom.minidom.parseString((out / "CKINV_1.svg").read_text())
    again = tmp_path / "ds2"
    datasheet.write_datasheets(tmp_path, lef, tmp_path / "none.md", again, TNAME)
    assert (again / "CKINV_1.md").read_text() == md, "datasheets are not deterministic"


def test_datasheet_refuses_a_missing_typical_liberty(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no typical Liberty"):
        datasheet.write_datasheets(tmp_path, tmp_path / "x.lef", tmp_path / "x.md", tmp_path / "o", TNAME)


def test_clockquality_rows_compared_with_the_committed_report(tmp_path):
    """make clockquality-ci: a regenerated subset agrees with the committed report; a delay moved by
    more than the measured repeatability, or a changed kit cell, is caught."""
    from mestick.views import compare_clockquality
    committed = ROOT / "reports" / "clock_quality.md"
    text = committed.read_text()
    keep = [l for l in text.splitlines() if not l.startswith("| CKINV_") or l.startswith("| CKINV_1 ")]
    sub = tmp_path / "sub.md"
    sub.write_text("\n".join(keep) + "\n")
    assert compare_clockquality(committed, sub) == []
    row = next(l for l in keep if l.startswith("| CKINV_1 "))
    cols = row.split("|")
    r, f = (float(x) for x in cols[3].split("/"))
    moved = tmp_path / "moved.md"
    moved.write_text(sub.read_text().replace(row, row.replace(cols[3], f" {r:.1f} / {f + 0.5:.1f} "), 1))
    bad = compare_clockquality(committed, moved)
    assert bad and "CKINV_1 table 1 column 3" in bad[0]
    other = tmp_path / "kit.md"
    other.write_text(sub.read_text().replace("| sg13g2_inv_1 |", "| sg13g2_inv_2 |", 1))
    assert any("sg13g2_inv_2" in b for b in compare_clockquality(committed, other))
