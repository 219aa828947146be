"""Discrete finger sizing (mestick/sizing.py): stages, resizing, the enumeration rules, the choice and
the check that refuses a chosen row that is not the most balanced."""
import copy

import pytest

from mestick import ONE_THREAD, cells, netlist, sizing


def test_stages_of_a_buffer_and_a_latch(tmpl):
    buf = cells.circuit("CKBUF_4", tmpl, sizing={})
    assert [s.name for s in sizing.sized_stages(buf)] == ["Z", "n1"]
    lat = cells.circuit("DLATP_1", tmpl, sizing={})
    # only the output inverter: the keeper and the pass gate keep the cell file's sizes (rule R1)
    assert [s.name for s in sizing.sized_stages(lat)] == ["Q"]


def test_latches_are_balanced_on_their_clock_arc(tmpl):
    """Rule L: the latch bench opens the enable onto a data value set while shut, and measures from it."""
    from pathlib import Path
    for name, en, edge in (("DLATP_1", "G", "rise"), ("DLATN_1", "GN", "fall")):
        c = cells.circuit(name, tmpl, sizing={})
        text = netlist.to_spice(cells.build(name, tmpl, sizing={}))
        import tempfile
        with tempfile.TemporaryDirectory() as d:
            nl = Path(d) / f"{name}.spice"
            nl.write_text(text)
            deck = sizing.deck(name, nl, "tt", 23.4, c)
        assert sizing.ARCS[sizing.family(name)][0] == en
        assert "VD_D s_D 0 PWL(" in deck                              # the data pin moves, while shut
        assert f"trig v(in) val=0.6 {edge}=1" in deck                  # delays from the opening edge


def test_clock_gate_driver_is_a_simple_gate(tmpl):
    icg = cells.circuit("ICGP_1", tmpl, sizing={})
    st = sizing.sized_stages(icg)
    assert [s.name for s in st] == ["GCLK", "nb"]                       # NAND2 into the output inverter
    # R3 with the NAND's series pull-down: two fingers per unit
    assert {c["nb"][0] for c in sizing.combinations("ICGP_1", icg)} == {2, 4}
    mux = cells.circuit("CKMUX2_1", tmpl, sizing={})
    assert [s.name for s in sizing.sized_stages(mux)] == ["Z"]          # a pass-gate node is not a simple gate


def test_a_stale_table_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "TABLES", tmp_path)
    rows = [_row("ZN=1n1p", 0.02, 0.03), _row("ZN=1n3p", 0.05, 0.06)]   # 1n3p is not in today's enumeration
    for r in rows:
        r["extracted"] = "no"
    sizing.choose(rows)
    (tmp_path / "sg13g2_8t").mkdir()
    sizing.write_table(tmp_path / "sg13g2_8t" / "CKINV_1.csv", rows)
    with pytest.raises(sizing.TableError, match="not the enumeration"):
        sizing.check(["CKINV_1"], str(sizing.ROOT / "templates" / "sg13g2_8t.toml"), 1, rerun=False)


def test_resize_sets_fingers_and_keeps_finger_width(tmpl):
    c = cells.circuit("CKBUF_4", tmpl, sizing={"Z": (5, 6), "n1": (2, 1)})
    dv = {(d.g, d.kind): d for d in c.devices}
    assert (dv["n1", "n"].nf, dv["n1", "p"].nf, dv["I", "n"].nf, dv["I", "p"].nf) == (5, 6, 2, 1)
    assert dv["n1", "n"].finger_w == tmpl.n_finger_w and dv["n1", "p"].finger_w == tmpl.p_finger_w
    # the SPICE view carries the same sizes
    spice = netlist.to_spice(cells.build("CKBUF_4", tmpl, sizing={"Z": (5, 6), "n1": (2, 1)}))
    assert "ng=6" in spice and "ng=5" in spice


def test_series_neighbours_get_equal_fingers(tmpl):
    c = cells.circuit("CKNAND2_1", tmpl, sizing={"ZN": (3, 2)})
    n = [d for d in c.devices if d.kind == "n"]
    assert {d.nf for d in n} == {3} and {d.finger_w for d in n} == {tmpl.n_finger_w}


def test_series_depth_sets_the_finger_range(tmpl):
    nand = cells.circuit("CKNAND2_1", tmpl, sizing={})
    o = sizing.output_stage(nand)
    assert (sizing.series_depth(nand, o, "n"), sizing.series_depth(nand, o, "p")) == (2, 1)
    # a NAND2_1 pull-down is two devices in series: two fingers each make one unit of drive
    assert {c["ZN"][0] for c in sizing.combinations("CKNAND2_1", nand)} == {2}
    nor = cells.circuit("DLATRN_1", tmpl, sizing={})
    assert sizing.series_depth(nor, sizing.output_stage(nor), "p") == 2


def test_resize_refuses_bad_input(tmpl):
    with pytest.raises(sizing.SizingError, match="no stage 'nope'"):
        cells.build("CKINV_1", tmpl, sizing={"nope": (1, 1)})
    with pytest.raises(sizing.SizingError, match="not a positive integer"):
        cells.build("CKINV_1", tmpl, sizing={"ZN": (0, 1)})


def test_enumeration_rules(tmpl):
    for name in ("CKINV_1", "CKINV_8", "CKBUF_8"):
        d = sizing.drive_of(name)
        combos = sizing.combinations(name, cells.circuit(name, tmpl, sizing={}))
        assert len({sizing.combo_key(c) for c in combos}) == len(combos)
        out = next(iter(combos[0]))
        for c in combos:
            n, p = c[out]
            assert d <= n <= d + d // 4                                      # R2 (inverters: depth 1)
            assert max(1, n - sizing.p_spread(n)) <= p <= n + sizing.p_spread(n)
            assert sizing.parse_key(sizing.combo_key(c)) == c
    assert [sizing.combo_key(c) for c in sizing.combinations("CKINV_1", cells.circuit("CKINV_1", tmpl, sizing={}))] \
        == ["ZN=1n1p", "ZN=1n2p"]


def _row(key, tt, ss, area=5.0, ipu=300.0, ipd=300.0, cell="CKINV_1"):
    return {"cell": cell, "sizing": key, "area_um2": area, "tt_imb": tt, "ss_imb": ss, "tt_leak_nw": 0.1,
            "tt_ipu_ua": ipu, "tt_ipd_ua": ipd}


def test_choice_minimizes_the_worst_corner():
    # corners disagree: A is best at tt, B at ss; the rule takes the smaller worst corner (B)
    rows = [_row("ZN=1n1p", 0.01, 0.10), _row("ZN=1n2p", 0.05, 0.05), _row("ZN=2n2p", 0.08, 0.02)]
    assert sizing.choose(rows)["sizing"] == "ZN=1n2p"
    assert sizing.check_table(rows)["sizing"] == "ZN=1n2p"


def test_check_refuses_a_chosen_row_that_is_not_the_most_balanced():
    rows = [_row("ZN=1n1p", 0.02, 0.03), _row("ZN=1n2p", 0.05, 0.06)]
    sizing.choose(rows)
    bad = copy.deepcopy(rows)
    bad[0]["chosen"], bad[1]["chosen"] = "", "*"
    with pytest.raises(sizing.TableError, match="not the most balanced"):
        sizing.check_table(bad)
    two = copy.deepcopy(rows)
    two[1]["chosen"] = "*"
    with pytest.raises(sizing.TableError, match="2 chosen rows"):
        sizing.check_table(two)


def test_drive_promise_against_the_family_x1():
    ref = _row("ZN=1n1p", 0.02, 0.03, ipu=300, ipd=290)
    rows = [_row("ZN=2n2p", 0.03, 0.03, ipu=590, ipd=580, cell="CKINV_2"),
            _row("ZN=2n1p", 0.00, 0.01, ipu=300, ipd=580, cell="CKINV_2")]   # balanced but weak pull-up
    ch = sizing.choose(rows, ref)
    assert ch["sizing"] == "ZN=2n2p" and rows[1]["drive_ok"] == "no"
    lie = copy.deepcopy(rows)
    lie[1]["drive_ok"] = "yes"
    with pytest.raises(sizing.TableError, match="drive_ok does not match"):
        sizing.check_table(lie, ref)


def test_a_row_without_layout_is_never_chosen():
    rows = [_row("ZN=1n1p", 0.30, 0.30), {"cell": "CKINV_1", "sizing": "ZN=1n2p", "layout": "none: no routable placement"}]
    assert sizing.choose(rows)["sizing"] == "ZN=1n1p" and rows[1]["drive_ok"] == "no"
    bad = copy.deepcopy(rows)
    bad[0]["chosen"], bad[1]["chosen"], bad[1]["drive_ok"] = "", "*", "yes"
    with pytest.raises(sizing.TableError):
        sizing.check_table(bad)


def test_neighbour_is_one_finger_away():
    rows = [_row("ZN=1n1p", 0.02, 0.03), _row("ZN=1n2p", 0.05, 0.06), _row("ZN=2n3p", 0.04, 0.04)]
    ch = sizing.choose(rows)
    assert sizing.neighbour(rows, ch)["sizing"] == "ZN=1n2p"


def test_table_round_trip(tmp_path):
    rows = [_row("ZN=1n1p", 0.02, 0.03), _row("ZN=1n2p", 0.05, 0.06)]
    sizing.choose(rows)
    p = tmp_path / "CKINV_1.csv"
    sizing.write_table(p, rows)
    back = sizing.read_table(p)
    assert [r["sizing"] for r in back] == ["ZN=1n1p", "ZN=1n2p"] and back[0]["chosen"] == "*"
    assert sizing.check_table(back)["sizing"] == "ZN=1n1p"


def test_bench_measures_a_prelayout_inverter(tmp_path):
    r = sizing.evaluate("CKINV_1", str(sizing.ROOT / "templates" / "sg13g2_8t.toml"), "ZN=1n1p",
                        str(tmp_path / "w"), layout=False)
    for c in sizing.CORNERS:
        assert 20 < r[f"{c}_tplh_ps"] < 400 and 20 < r[f"{c}_tphl_ps"] < 400
        assert 0 <= r[f"{c}_imb"] < 1 and r[f"{c}_cin_ff"] > 0.5 and r[f"{c}_ipd_ua"] > 50
    assert r["ss_tphl_ps"] > r["tt_tphl_ps"]          # the slow corner is slower
    for c in sizing.CORNERS:                          # ngspice on one thread (the kit's .spiceinit kept)
        init = (tmp_path / "w" / c / ".spiceinit").read_text()
        assert init.rstrip().endswith(ONE_THREAD) and "osdi" in init


def test_a_height_enumerates_only_the_cells_it_offers():
    from mestick import template
    t7 = template.load(str(sizing.ROOT / "templates" / "sg13g2_7t.toml"))
    said = []
    names = sizing.logic_cells(t7, lambda *a, **k: said.append(a[0]))
    assert "ICGPT_1" not in names and "ICGP_1" in names
    assert any("ICGPT_1" in s and "does not offer" in s for s in said)
    assert "ICGPT_1" in sizing.logic_cells()


def test_bench_reads_ports_from_the_subckt_line(tmp_path, tmpl):
    m = cells.build("CKINV_1", tmpl, sizing={})
    text = netlist.to_spice(m)
    a = tmp_path / "a.spice"
    a.write_text(text)
    b = tmp_path / "b.spice"
    b.write_text(text.replace(".SUBCKT CKINV_1 ZN I VDD VSS", ".SUBCKT CKINV_1 VDD I VSS ZN"))
    c = netlist.to_circuit(m)
    ra = sizing.simulate("CKINV_1", a, "tt", 23.4, tmp_path / "ra", c)
    rb = sizing.simulate("CKINV_1", b, "tt", 23.4, tmp_path / "rb", c)
    assert ra["tplh"] == pytest.approx(rb["tplh"], rel=1e-9) and ra["tphl"] == pytest.approx(rb["tphl"], rel=1e-9)


def test_drive_currents_scale_with_fingers(tmp_path, tmpl):
    tp = str(sizing.ROOT / "templates" / "sg13g2_8t.toml")
    one = sizing.evaluate("CKNAND2_1", tp, "ZN=1n1p", str(tmp_path / "a"), layout=False)
    two = sizing.evaluate("CKNAND2_1", tp, "ZN=2n2p", str(tmp_path / "b"), layout=False)
    assert two["tt_ipd_ua"] == pytest.approx(2 * one["tt_ipd_ua"], rel=0.05)
    assert two["tt_ipu_ua"] == pytest.approx(2 * one["tt_ipu_ua"], rel=0.05)
    # the pull-down of a NAND2 is two devices in series: weaker than one inverter finger
    inv = sizing.evaluate("CKINV_1", tp, "ZN=1n1p", str(tmp_path / "c"), layout=False)
    assert one["tt_ipd_ua"] < 0.8 * inv["tt_ipd_ua"]


def test_committed_tables_pass_the_check(tmpl):
    """Acceptance: every committed table is today's enumeration, and its chosen row is the most balanced
    (worst corner) of its table."""
    netlist.use_template(tmpl)
    tables = {p.stem: sizing.read_table(p) for p in sorted(sizing.tables_dir().glob("*.csv"))}
    assert tables
    for name in sorted(tables, key=lambda n: (sizing.family(n), sizing.drive_of(n))):
        want = {sizing.combo_key(c) for c in sizing.combinations(name, cells.circuit(name, tmpl, sizing={}))}
        assert {r["sizing"] for r in tables[name]} == want, f"{name}: stale table, rerun make sizing"
        sizing.check_table(tables[name], sizing.family_ref(name, tables))


def test_same_layout_sees_one_moved_shape(tmp_path):
    """sizing-check simulates the extract stage's netlist of the chosen row only when the rerun's layout
    is the library cell's geometry; one shape moved by 5 nm is another layout."""
    import klayout.db as kdb

    def gds(name, dx):
        ly = kdb.Layout()
        ly.dbu = 0.001
        c = ly.create_cell("CELL")
        c.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 160, 480))
        c.shapes(ly.layer(1, 0)).insert(kdb.Box(dx, 0, dx + 300, 200))
        p = tmp_path / name
        ly.write(str(p))
        return p
    a, b, moved = gds("a.gds", 0), gds("b.gds", 0), gds("m.gds", 5)
    assert sizing.same_layout(a, b, "CELL")
    assert not sizing.same_layout(a, moved, "CELL")
    assert not sizing.same_layout(a, b, "OTHER")
