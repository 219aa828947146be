"""Committed views: the comparisons `make test` relies on, and the datasheet writer, on made-up inputs."""
import copy

import pytest

from damage.faults import move_pin   # the damage tests' own pin move (tests/damage/faults.py)
from mestick import ROOT, datasheet, views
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
    committed.write_text(move_pin(LEF, "DLATP_1", "D", 0.48))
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


def _cq_report(tmp_path, name, power=True, **change):
    """A clock-quality report written by clockquality.report from made-up figures (two cells); `change`:
    {cell: {figure: value}} of the clock-power figures."""
    from mestick import clockquality as Q

    def side(r, f, cin, energy, clock):
        return {"arcs": {"x": {"r": r, "f": f}}, "rise_fall_pct": 1.0, "supply_pct_per_50mV": 6.0,
                **({"power": {"cin_ff": cin, "energy_fj": energy, "clock": clock}} if power else {})}
    rows = []
    for cell, clock, o, k in (("ICGP_1", "CLK", (17.183, 66.54), (6.766, 69.60)),
                              ("CKBUF_8", "I", (13.698, 131.56), (12.303, 118.69))):
        ours = side(120.0, 110.0, *o, clock)
        ours["power"] = {**ours.get("power", {}), **change.get(cell, {})}
        ours["extracted"] = side(125.0, 115.0, 0, 0, clock)
        rows.append((cell, ours, side(150.0, 140.0, *k, clock)))
    if not power:
        for _, ours, _ in rows:
            ours.pop("power")
    p = tmp_path / name
    p.write_text(Q.report(rows, 0.1))
    return p


def test_clockquality_power_rows_within_the_measured_repeatability(tmp_path):
    """The clock-power table (clock-pin capacitance, energy per cycle, ours and the kit's): a figure just
    inside the tolerance (views.CQ_CIN_REL / CQ_ENERGY_REL plus print rounding) passes, one print unit
    further is refused, so is a doubled figure, a damaged ratio and a missing table."""
    from mestick.views import compare_clockquality, cq_power_tol
    reg = _cq_report(tmp_path, "reg.md")
    text = reg.read_text()
    assert "| cell | clock pin | kit cell | cin fF ours | kit | ratio | energy fJ/cycle ours | kit | ratio |" in text
    assert "| ICGP_1 | CLK | sg13g2_lgcp_1 | 17.183 | 6.766 | 2.540 | 66.54 | 69.60 | 0.956 |" in text
    assert "same kpex 2.5D (CC) run as ours" in text and "both sides carry wiring" in text
    assert compare_clockquality(reg, reg) == []
    # the tolerance: 5e-4 of the cin, 2e-4 of the energy, + half a printed unit of each figure
    assert cq_power_tol("cin", "17.183", "17.174") == pytest.approx(5e-4 * 17.183 + 0.001)
    assert cq_power_tol("energy", "131.56", "131.53") == pytest.approx(2e-4 * 131.56 + 0.01)

    def committed(name, cell, fig, value):
        c = tmp_path / name
        c.write_text(_cq_report(tmp_path, "tmp.md", **{cell: {fig: value}}).read_text())
        return compare_clockquality(c, reg)
    # cin 17.183: allowed 0.0096 fF; energy 131.56: allowed 0.0363 fJ (the ratio moves within its own)
    assert committed("c1.md", "ICGP_1", "cin_ff", 17.174) == []                 # 0.009 fF: inside
    bad = committed("c2.md", "ICGP_1", "cin_ff", 17.173)                        # 0.010 fF: just past
    assert len(bad) == 1 and "ICGP_1 table 3 column 4 (cin fF ours, cin)" in bad[0], bad
    assert committed("c3.md", "CKBUF_8", "energy_fj", 131.53) == []             # 0.03 fJ: inside
    bad = committed("c4.md", "CKBUF_8", "energy_fj", 131.52)                    # 0.04 fJ: just past
    assert len(bad) == 1 and "CKBUF_8 table 3 column 7 (energy fJ/cycle ours, energy)" in bad[0], bad
    bad = committed("c5.md", "CKBUF_8", "energy_fj", 2 * 131.56)                # doubled: figure and ratio
    assert any("column 7" in b for b in bad) and any("column 9" in b for b in bad), bad
    bad = committed("c6.md", "ICGP_1", "cin_ff", 2 * 17.183)
    assert any("column 4" in b for b in bad) and any("column 6" in b for b in bad), bad
    # a ratio damaged alone (its figures unchanged): refused
    row = next(ln for ln in text.splitlines() if ln.startswith("| ICGP_1 | CLK |"))
    dam = tmp_path / "ratio.md"
    dam.write_text(text.replace(row, row.replace("| 2.540 |", "| 2.545 |")))
    bad = compare_clockquality(dam, reg)
    assert len(bad) == 1 and "column 6 (ratio, cin_ratio)" in bad[0], bad
    # a kit cell changed; the committed report without the clock-power table
    dam.write_text(text.replace("| ICGP_1 | CLK | sg13g2_lgcp_1 |", "| ICGP_1 | CLK | sg13g2_dlhq_1 |"))
    assert any("sg13g2_dlhq_1" in b for b in compare_clockquality(dam, reg))
    old = _cq_report(tmp_path, "old.md", power=False)
    assert "clock pin" not in old.read_text()
    bad = compare_clockquality(old, reg)
    assert sorted(bad) == sorted(f"{c}: no row in table 3 of the committed {old}" for c in ("ICGP_1", "CKBUF_8"))


def test_datasheet_has_a_clock_power_section_only_with_the_table(tmp_path):
    (tmp_path / f"mestick_{TNAME}_typ_1p20V_25C.lib").write_text(_lib_text(_fake_result()))
    lef = tmp_path / "x.lef"
    lef.write_text("MACRO CKINV_1\n  SIZE 1.44 BY 3.36 ;\nEND CKINV_1\n")
    from mestick import clockquality as Q
    cq = tmp_path / "cq.md"
    rows = [("CKINV_1", {"arcs": {"I->ZN": {"r": 92.8, "f": 94.5}}, "rise_fall_pct": 1.8, "supply_pct_per_50mV": 5.9,
                         "extracted": {"arcs": {"I->ZN": {"r": 93.0, "f": 95.0}}, "rise_fall_pct": 2.1,
                                       "supply_pct_per_50mV": 5.9},
                         "power": {"cin_ff": 4.576, "energy_fj": 39.93, "clock": "I"}},
             {"arcs": {"A->Y": {"r": 105.5, "f": 92.6}}, "rise_fall_pct": 13.0, "supply_pct_per_50mV": 6.0,
              "power": {"cin_ff": 4.097, "energy_fj": 39.34, "clock": "I"}})]
    cq.write_text(Q.report(rows, 0.1))
    datasheet.write_datasheets(tmp_path, lef, cq, tmp_path / "ds", TNAME)
    md = (tmp_path / "ds" / "CKINV_1.md").read_text()
    assert "## Clock quality" in md and "## Clock power" in md
    assert "| I | sg13g2_inv_1 | 4.576 | 4.097 | 1.117 | 39.93 | 39.34 | 1.015 |" in md
    assert md.index("## Clock quality") < md.index("## Clock power") < md.index("## Delay against load")
    for _, ours, kit in rows:
        ours.pop("power"), kit.pop("power")
    cq.write_text(Q.report(rows, 0.1))
    datasheet.write_datasheets(tmp_path, lef, cq, tmp_path / "ds2", TNAME)
    md2 = (tmp_path / "ds2" / "CKINV_1.md").read_text()
    assert "## Clock quality" in md2 and "Clock power" not in md2
