"""Discrete finger sizing (mestick/sizing.py): stages, resizing, the enumeration rules, the choice and
the check that refuses a chosen row that is not the most balanced."""
import copy
from pathlib import Path

import pytest

from mestick import ONE_THREAD, cells, kitpeer, netlist, sizing


def test_stages_of_a_buffer_and_a_latch(tmpl):
    buf = cells.circuit("CKBUF_4", tmpl, sizing={})
    assert [s.name for s in sizing.sized_stages(buf)] == ["Z", "n1"]
    lat = cells.circuit("DLATP_1", tmpl, sizing={})
    # the output inverter, and the clock pin's inverter (rule R1c): the keeper and the pass gate keep
    # the cell file's sizes (rule R1)
    assert [s.name for s in sizing.sized_stages(lat)] == ["Q", "gn"]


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
    # R3 with the NAND's series pull-down: two fingers per unit, and R3s's half unit on a searching template
    assert {c["nb"][0] for c in sizing.combinations("ICGP_1", icg)} == {1, 2, 4}
    assert {c["nb"][1] for c in sizing.combinations("ICGP_1", icg)} == {1, 2}
    # the clock pin loads the narrow ckb inverter and the NAND: the cin phase scales the NAND, its share
    assert sizing.cin_stages(icg, {"GCLK", "nb"}) == ["nb"]
    assert 0.5 < sizing.pin_share(icg, ["nb"]) < 1
    # ICGN: an output NAND of ckb and q (no R1 driver), so R1c sizes the ckb inverter, the pin's only load
    icgn = cells.circuit("ICGN_1", tmpl, sizing={})
    assert [s.name for s in sizing.sized_stages(icgn)] == ["GCLK", "ckb"]
    assert {sizing.combo_key(c) for c in sizing.combinations("ICGN_1", icgn)} == {
        f"GCLK={n}n{p}p;ckb=1n1p" for n in (1, 2) for p in (1, 2)}          # R2 and R2s on the series pull-down
    assert sizing.cin_stages(icgn, {"GCLK", "ckb"}) == ["ckb"] and sizing.pin_share(icgn, ["ckb"]) == 1.0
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
    # a NAND2_1 pull-down is two devices in series: two fingers each make one unit of drive; with the
    # 8-track's width search, one finger each too (R2s: the kit's nand2_1)
    assert {c["ZN"][0] for c in sizing.combinations("CKNAND2_1", nand)} == {1, 2}
    nor = cells.circuit("DLATRN_1", tmpl, sizing={})
    assert sizing.series_depth(nor, sizing.output_stage(nor), "p") == 2


def test_resize_refuses_bad_input(tmpl):
    with pytest.raises(sizing.SizingError, match="no stage 'nope'"):
        cells.build("CKINV_1", tmpl, sizing={"nope": (1, 1)})
    with pytest.raises(sizing.SizingError, match="not a positive integer"):
        cells.build("CKINV_1", tmpl, sizing={"ZN": (0, 1)})


def test_enumeration_rules(tmpl):
    """R2 and R3 give finger counts only; the widths are the search's (R4): no key of the enumeration names
    a width, and the 8-track's R1c clock inverter is a stage of every combination at its cell-file counts."""
    for name in ("CKINV_1", "CKINV_8", "CKBUF_8"):
        d = sizing.drive_of(name)
        combos = sizing.combinations(name, cells.circuit(name, tmpl, sizing={}))
        assert len({sizing.combo_key(c) for c in combos}) == len(combos)
        out = next(iter(combos[0]))
        for c in combos:
            n, p, wn, wp = c[out]
            assert d <= n <= d + d // 4                                      # R2 (inverters: depth 1)
            assert max(1, n - sizing.p_spread(n)) <= p <= n + sizing.p_spread(n)
            assert all(v.wn is None and v.wp is None for v in c.values())
            assert sizing.parse_key(sizing.combo_key(c)) == c
    assert [sizing.combo_key(c) for c in sizing.combinations("CKINV_1", cells.circuit("CKINV_1", tmpl, sizing={}))] \
        == ["ZN=1n1p", "ZN=1n2p"]
    lat = sizing.combinations("DLATP_1", cells.circuit("DLATP_1", tmpl, sizing={}))
    assert [sizing.combo_key(c) for c in lat] == ["Q=1n1p;gn=1n1p", "Q=1n2p;gn=1n1p"]


def test_a_template_with_the_full_band_alone_enumerates_counts_only():
    """The 7-track template offers no narrower width: its enumeration is R1-R3's alone (no width in a key,
    no R1c clock stage, no R2s stack)."""
    from mestick import template
    t7 = template.load(str(sizing.ROOT / "templates" / "sg13g2_7t.toml"))
    netlist.use_template(t7)
    try:
        for name in ("CKINV_1", "DLATP_1", "CKNAND2_1", "CKBUF_1"):
            keys = [sizing.combo_key(c) for c in sizing.combinations(name, cells.circuit(name, t7, sizing={}), t7)]
            assert keys and not any("w" in k for k in keys)
        assert {sizing.combo_key(c) for c in sizing.combinations(
            "DLATP_1", cells.circuit("DLATP_1", t7, sizing={}), t7)} == {"Q=1n1p", "Q=1n2p"}
        assert {c["ZN"][0] for c in sizing.combinations(
            "CKNAND2_1", cells.circuit("CKNAND2_1", t7, sizing={}), t7)} == {2}
    finally:
        netlist.use_template(template.load(str(sizing.ROOT / "templates" / "sg13g2_8t.toml")))


def test_budgets_apply_where_the_template_searches_widths(tmpl):
    from mestick import template
    assert sizing.budgets(tmpl)["CKINV_1"]["kit"] == "sg13g2_inv_1"
    assert sizing.budgets(template.load(str(sizing.ROOT / "templates" / "sg13g2_7t.toml"))) == {}


def test_latch_clock_inverter_takes_searched_widths(tmpl):
    """R1c: with no driver stage, the clock pin's inverter keeps its counts; a width on the grid sets it."""
    c = cells.circuit("DLATP_1", tmpl, sizing={})
    assert [s.name for s in sizing.sized_stages(c)] == ["Q", "gn"]
    assert sizing.cin_stages(c, {"Q", "gn"}) == ["gn"]
    built = cells.circuit("DLATP_1", tmpl, sizing={"Q": sizing.Size(1, 1), "gn": sizing.Size(1, 1, 0.465, 0.885)})
    dv = {(d.g, d.kind): d for d in built.devices if d.g == "G"}
    assert dv["G", "n"].finger_w == 0.465 and dv["G", "p"].finger_w == 0.885


def test_resize_sets_narrow_widths_and_refuses_off_grid(tmpl):
    c = cells.circuit("CKBUF_1", tmpl, sizing=sizing.parse_key("Z=1n1p1.12w;n1=1n0.55w1p0.84w"))
    dv = {(d.g, d.kind): d for d in c.devices}
    assert (dv["I", "n"].finger_w, dv["I", "p"].finger_w) == (0.55, 0.84)
    assert (dv["n1", "n"].finger_w, dv["n1", "p"].finger_w) == (tmpl.n_finger_w, 1.12)
    with pytest.raises(sizing.SizingError, match="5 nm grid"):
        cells.build("CKINV_1", tmpl, sizing={"ZN": sizing.Size(1, 1, 0.553, None)})
    with pytest.raises(sizing.SizingError, match="bad sizing key"):
        sizing.parse_key("ZN=1n.5w1p")
    # the width limits, just past each: a contact and its enclosure (0.30), the band (N 0.74, P 1.40)
    for wn, wp, ok in ((0.30, None, True), (0.295, None, False), (None, 1.40, True), (None, 1.405, False),
                       (0.74, None, True), (0.745, None, False)):
        if ok:
            cells.build("CKINV_1", tmpl, sizing={"ZN": sizing.Size(1, 1, wn, wp)})
        else:
            with pytest.raises(sizing.SizingError, match="outside 0.30"):
                cells.build("CKINV_1", tmpl, sizing={"ZN": sizing.Size(1, 1, wn, wp)})


def _row(key, tt, ss, area=5.0, ipu=300.0, ipd=300.0, cell="CKINV_1", cin=4.0, delay=100.0, energy=40.0):
    r = {"cell": cell, "sizing": key, "area_um2": area, "tt_imb": tt, "ss_imb": ss, "tt_leak_nw": 0.1,
         "tt_ipu_ua": ipu, "tt_ipd_ua": ipd, "tt_energy_fj": energy}
    for c in sizing.CORNERS:
        r.update({f"{c}_cin_ff": cin, f"{c}_tplh_ps": delay, f"{c}_tphl_ps": delay * 0.95})
    return r


KIT = {"cell": "CKINV_1", "kit": "sg13g2_inv_1", **{f"{c}_{k}": v for c in sizing.CORNERS
                                                    for k, v in (("cin_ff", 4.0), ("tplh_ps", 100.0), ("tphl_ps", 90.0))}}


def test_spec_takes_the_most_balanced_row_within_the_budgets():
    rows = [_row("ZN=1n1p", 0.01, 0.01, cin=4.5),                 # the most balanced, but loads the clock more
            _row("ZN=1n1p1.12w", 0.10, 0.10, cin=3.9),
            _row("ZN=1n0.55w1p0.84w", 0.05, 0.05, cin=3.0, delay=130.0)]   # light, but slower than the kit
    ch = sizing.choose(rows, None, KIT)
    assert ch["sizing"] == "ZN=1n1p1.12w"
    assert [r["in_spec"] for r in rows] == ["no", "yes", "no"]
    assert "cin 4.5 > 4" in rows[0]["spec_reason"] and "delay 130 > 100" in rows[2]["spec_reason"]
    assert sizing.check_table(rows, None, KIT) is ch
    bad = copy.deepcopy(rows)                                      # the balanced row chosen over the budget
    bad[0]["chosen"], bad[1]["chosen"] = "*", ""
    with pytest.raises(sizing.TableError, match="not the most balanced in-specification row"):
        sizing.check_table(bad, None, KIT)


@pytest.mark.parametrize("cin, inside", [(4.0, True), (4.001, False), (3.999, True)])
def test_spec_capacitance_budget_edge(cin, inside):
    """A row at the budget is in specification, one just past it is not, on each side of the flag: a table
    that flags a row over the budget in_spec, or one within it not in_spec, is refused."""
    rows = [_row("ZN=1n1p", 0.01, 0.01, cin=cin), _row("ZN=1n1p1.12w", 0.10, 0.10, cin=3.5)]
    sizing.choose(rows, None, KIT)
    assert rows[0]["in_spec"] == ("yes" if inside else "no")
    assert rows[0]["chosen"] == ("*" if inside else "")
    lie = copy.deepcopy(rows)
    lie[0]["in_spec"] = "no" if inside else "yes"
    with pytest.raises(sizing.TableError, match="in_spec .* does not match its figures"):
        sizing.check_table(lie, None, KIT)


@pytest.mark.parametrize("delay, inside", [(100.0, True), (100.01, False)])
def test_spec_delay_budget_edge(delay, inside):
    rows = [_row("ZN=1n1p", 0.01, 0.01, delay=delay)]
    sizing.choose(rows, None, KIT)
    assert rows[0]["in_spec"] == ("yes" if inside else "no")


def test_no_row_in_spec_keeps_the_nearest():
    rows = [_row("ZN=1n1p", 0.01, 0.01, cin=6.0),               # 50 % over
            _row("ZN=1n1p1.12w", 0.02, 0.02, cin=4.4),          # 10 % over: the nearest
            _row("ZN=1n2p", 0.02, 0.02, cin=4.2, delay=125.0)]  # 25 % over on delay
    ch = sizing.choose(rows, None, KIT)
    assert ch["sizing"] == "ZN=1n1p1.12w" and sizing.nearest_only(rows)
    assert sizing.excess(ch, KIT) == pytest.approx(0.1)
    bad = copy.deepcopy(rows)
    bad[0]["chosen"], bad[1]["chosen"] = "*", ""
    with pytest.raises(sizing.TableError, match="not the nearest"):
        sizing.check_table(bad, None, KIT)


@pytest.mark.parametrize("imb,nearest", [(sizing.IMB_CLOCK, "ZN=1n1p1.12w"), (sizing.IMB_CLOCK + 1e-4, "ZN=1n2p")])
def test_the_nearest_row_is_taken_within_the_balance_target_first(imb, nearest):
    """Among rows out of specification, one within the balance target (CKINV: IMB_CLOCK) beats one nearer to
    the budgets but out of balance: at the target it is within, just past it it is not."""
    rows = [_row("ZN=1n1p1.12w", imb, imb, cin=4.4),            # 10 % over
            _row("ZN=1n2p", 0.02, 0.02, cin=4.2, delay=125.0)]  # 25 % over, balanced
    assert sizing.choose(rows, None, KIT)["sizing"] == nearest
    # both orders of the rows give the same choice
    assert sizing.choose(list(reversed(copy.deepcopy(rows))), None, KIT)["sizing"] == nearest


def test_energy_per_cycle_grows_by_the_load_charge(tmp_path, tmpl):
    """The bench's energy per cycle: one more load C adds C * VDD^2 per cycle (charged once from VDD)."""
    m = cells.build("CKINV_1", tmpl, sizing={})
    nl = tmp_path / "CKINV_1.spice"
    nl.write_text(netlist.to_spice(m))
    c = netlist.to_circuit(m)
    a = sizing.simulate("CKINV_1", nl, "tt", 23.4, tmp_path / "a", c)
    b = sizing.simulate("CKINV_1", nl, "tt", 46.8, tmp_path / "b", c)
    vdd = sizing.CORNERS["tt"]["vdd"]
    assert b["energy"] - a["energy"] == pytest.approx(23.4 * vdd ** 2, rel=0.03)
    assert a["energy"] > 23.4 * vdd ** 2                 # the load's own share is a part of it


def test_kit_budgets_compare_within_the_tolerance():
    """sizing-check measures the kit peers again: a figure just inside KIT_TOL passes, just past it (either
    way) and a halved one fail."""
    row = {"cell": "CKINV_1", "kit": "sg13g2_inv_1", "area_um2": "5.4432"}
    for c in sizing.CORNERS:
        row.update({f"{c}_{k}": "100.0" for k in kitpeer.FIGURES})
    base = {"CKINV_1": row}

    def moved(k, f):
        r = dict(row)
        r[k] = str(float(r[k]) * f)
        return {"CKINV_1": r}
    tol = kitpeer.KIT_TOL
    assert kitpeer.compare(base, moved("tt_cin_ff", 1 + 0.9 * tol)) == []
    assert kitpeer.compare(base, moved("tt_cin_ff", 1 + 1.1 * tol))
    assert kitpeer.compare(base, moved("ss_energy_fj", 1 - 1.1 * tol))
    assert kitpeer.compare(base, moved("tt_tphl_ps", 0.5))
    assert kitpeer.compare(base, {"CKINV_1": dict(row, kit="sg13g2_inv_2")})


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


def test_neighbour_is_one_finger_away(tmpl):
    """One finger more or fewer in one network, whatever the widths its search found; the better of those."""
    rows = [_row("ZN=1n0.675w1p1.19w", 0.02, 0.03), _row("ZN=1n2p0.57w", 0.05, 0.06),
            _row("ZN=2n3p", 0.01, 0.01), _row("ZN=2n0.7w1p", 0.08, 0.08)]
    ch = sizing.choose(rows[:2])
    for r in rows[2:]:
        r["drive_ok"], r["in_spec"] = "yes", "yes"
    assert sizing.neighbour(rows, ch, tmpl)["sizing"] == "ZN=1n2p0.57w"
    assert sizing.neighbour(rows[:1] + rows[3:], ch, tmpl)["sizing"] == "ZN=2n0.7w1p"
    assert sizing.neighbour(rows[:1] + rows[2:3], ch, tmpl) is None          # two fingers away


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
        assert {sizing.fingers_key(r["sizing"]) for r in tables[name]} == want, f"{name}: stale table, rerun make sizing"
        ref, kit = sizing.family_ref(name, tables), sizing.budgets(tmpl).get(name)
        sizing.check_table(tables[name], ref, kit)
        sizing.check_trace(tables[name], sizing.read_trace(name), ref, kit)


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


@pytest.mark.parametrize("tname", ["sg13g2_8t", "sg13g2_7t"])
def test_committed_summary_is_current(tname):
    """sizing/<t>/SUMMARY.md is what `python -m mestick.sizing --summary` writes from the committed tables
    and sizing/KIT.csv (a stale figure in it fails here)."""
    from mestick import template
    t = template.load(str(sizing.ROOT / "templates" / f"{tname}.toml"))
    netlist.use_template(t)
    try:
        fresh = sizing.summary(sizing.logic_cells(t), t.not_offered)
        assert (sizing.tables_dir() / "SUMMARY.md").read_text() == fresh, f"rerun: python -m mestick.sizing --summary --template templates/{tname}.toml"
    finally:
        netlist.use_template(template.load(str(sizing.ROOT / "templates" / "sg13g2_8t.toml")))


def test_a_stale_summary_is_seen(tmp_path, monkeypatch, tmpl):
    """One figure of a chosen row moved by one and a half of its last printed digit: the summary differs."""
    import shutil
    shutil.copytree(sizing.TABLES, tmp_path / "sizing")
    monkeypatch.setattr(sizing, "TABLES", tmp_path / "sizing")
    netlist.use_template(tmpl)
    p = sizing.tables_dir() / "CKINV_1.csv"
    rows = sizing.read_table(p)
    ch = next(r for r in rows if r["chosen"] == "*")
    ch["tt_cin_ff"] = f"{float(ch['tt_cin_ff']) + 0.015:.3f}"
    sizing.write_table(p, rows, sizing.budgets(tmpl).get("CKINV_1"))
    assert sizing.summary(sizing.logic_cells(tmpl), tmpl.not_offered) != (sizing.ROOT / "sizing" / "sg13g2_8t" / "SUMMARY.md").read_text()


# ---------------------------------------------------------------- the width search (rule R4)
def _model(skew=0.02, cin_per_um=2.2):
    """A stand-in for one evaluated point of CKINV_1: delays inverse to each network's width (the rise
    3 % slower per 1 % of `skew` at tt, faster at ss), cin in proportion to the gate width."""
    def point(name, tp, key, work, layout):
        v = sizing.parse_key(key)["ZN"]
        wn, wp = v.n * (v.wn or 0.74), v.p * (v.wp or 1.40)
        r = {"cell": name, "sizing": key, "area_um2": 4.84, "layout": "ok", "extracted": "yes", "seconds": 1.0}
        for c, k, e in (("tt", 70.0, skew), ("ss", 100.0, -skew)):
            tplh, tphl = 20 + k * 1.9 / wp * (1 + e), 20 + k / wn
            r.update({f"{c}_tplh_ps": round(tplh, 2), f"{c}_tphl_ps": round(tphl, 2),
                      f"{c}_imb": round(abs(tplh - tphl) / ((tplh + tphl) / 2), 4),
                      f"{c}_cin_ff": round(cin_per_um * (wn + wp), 3), f"{c}_energy_fj": 40.0,
                      f"{c}_ipu_ua": round(200 * wp, 1), f"{c}_ipd_ua": round(400 * wn, 1)})
        return r
    return point


KIT_INV = {"cell": "CKINV_1", "kit": "sg13g2_inv_1", "tt_cin_ff": 4.1, "ss_cin_ff": 4.1, "tt_tplh_ps": 140.0,
           "tt_tphl_ps": 140.0, "ss_tplh_ps": 200.0, "ss_tphl_ps": 200.0}


def test_search_balances_within_the_budget_on_the_grid(monkeypatch, tmpl, tmp_path):
    monkeypatch.setattr(sizing, "_point", _model())
    tp = str(sizing.ROOT / "templates" / "sg13g2_8t.toml")
    row, trace = sizing.search("CKINV_1", tp, {"ZN": sizing.Size(1, 1)}, str(tmp_path), True, None, KIT_INV)
    assert 2 < len(trace) <= sizing.SEARCH_EVALS and row["evaluated"] == len(trace)
    assert [p["phase"] for p in trace[:2]] == ["start", "cin"]
    assert row["in_spec"] == "yes" and float(row["tt_cin_ff"]) <= 4.1
    assert sizing.worst(row) < 0.03                            # the skew allows 0.02 at best
    assert sizing.worst(row) < sizing.worst(trace[1])          # the split search balanced it
    for p in trace:                                             # every point on the grid, within the limits
        v = sizing.parse_key(p["sizing"])["ZN"]
        for w, band in ((v.wn, 0.74), (v.wp, 1.40)):
            if w is not None:
                assert 0.30 <= w <= band and abs(w / 0.005 - round(w / 0.005)) < 1e-6
    sizing.check_trace([row], trace, None, KIT_INV)
    # the table row must be its combination's best traced point
    other = next(p for p in trace if p["sizing"] != row["sizing"])
    with pytest.raises(sizing.TableError, match="not its combination's best traced point"):
        sizing.check_trace([dict(row, sizing=other["sizing"])], trace, None, KIT_INV)
    # a trace over the search's count
    extra = [dict(trace[-1], step=str(len(trace) + i + 1)) for i in range(sizing.SEARCH_EVALS - len(trace) + 1)]
    with pytest.raises(sizing.TableError, match="more than the search's"):
        sizing.check_trace([row], trace + extra, None, KIT_INV)
    # a row whose combination has no traced point
    with pytest.raises(sizing.TableError, match="no points in its search trace"):
        sizing.check_trace([row, dict(row, sizing="ZN=1n2p0.6w")], trace, None, KIT_INV)


def test_search_stops_at_its_count(monkeypatch, tmpl, tmp_path):
    """A rise that no width balances (P barely matters): the search ends at SEARCH_EVALS points or at the
    band, never past either."""
    def point(*a):
        r = _model(skew=0.9)(*a)
        return r
    monkeypatch.setattr(sizing, "_point", point)
    tp = str(sizing.ROOT / "templates" / "sg13g2_8t.toml")
    row, trace = sizing.search("CKINV_1", tp, {"ZN": sizing.Size(1, 2)}, str(tmp_path), True, None, KIT_INV)
    assert len(trace) <= sizing.SEARCH_EVALS
    assert len({p["sizing"] for p in trace}) == len(trace)     # no point evaluated twice


def test_search_picks_in_spec_before_balance(monkeypatch, tmpl, tmp_path):
    """A budget so tight that only the scaled point is within it: the row is in specification even
    though a more balanced point exists (the more balanced one stays in the trace)."""
    monkeypatch.setattr(sizing, "_point", _model())
    kit = dict(KIT_INV, tt_tplh_ps=104.0, tt_tphl_ps=104.0)
    tp = str(sizing.ROOT / "templates" / "sg13g2_8t.toml")
    row, trace = sizing.search("CKINV_1", tp, {"ZN": sizing.Size(1, 1)}, str(tmp_path), True, None, kit)
    ok = [p for p in trace if p["in_spec"] == "yes"]
    if ok:
        assert row["in_spec"] == "yes" and sizing.worst(row) == min(sizing.worst(p) for p in ok)
    else:
        assert row["in_spec"] == "no"
    sizing.check_trace([row], trace, None, kit)


def test_a_template_without_width_search_evaluates_the_full_band_alone(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing, "_point", _model())
    t7 = str(sizing.ROOT / "templates" / "sg13g2_7t.toml")
    try:
        row, trace = sizing.search("CKINV_1", t7, {"ZN": sizing.Size(1, 1)}, str(tmp_path), True, None, None)
        assert len(trace) == 1 and row["sizing"] == "ZN=1n1p"
    finally:
        from mestick import template
        netlist.use_template(template.load(str(sizing.ROOT / "templates" / "sg13g2_8t.toml")))


def test_width_keys_round_trip():
    for key in ("ZN=1n0.675w1p1.19w", "Z=1n1p1.345w;n1=1n0.47w1p0.885w", "ZN=2n0.3w1p"):
        assert sizing.combo_key(sizing.parse_key(key)) == key.replace("0.3w", "0.30w")
    assert sizing.fingers_key("Z=1n1p1.345w;n1=1n0.47w1p0.885w") == "Z=1n1p;n1=1n1p"


def test_a_cached_point_is_reused_only_by_the_same_inputs(tmp_path, monkeypatch):
    """_point's cache (an interrupted run takes up where it stopped) holds the digest of the point's CDL,
    template and sources: a row cached by other inputs (an edited cell file) is evaluated again."""
    calls = []

    def fake(name, template_path, key, work, layout, library=None):
        calls.append(key)
        Path(work).mkdir(parents=True, exist_ok=True)
        return {"cell": name, "sizing": key, "extracted": "yes", "n": len(calls)}
    monkeypatch.setattr(sizing, "evaluate", fake)
    tp = str(sizing.ROOT / "templates" / "sg13g2_8t.toml")
    w = tmp_path / "pt"
    assert sizing._point("CKINV_1", tp, "ZN=1n1p", w, True)["n"] == 1
    assert sizing._point("CKINV_1", tp, "ZN=1n1p", w, True)["n"] == 1        # reused
    (w / "inputs").write_text("0" * 64)                                     # cached by other inputs
    assert sizing._point("CKINV_1", tp, "ZN=1n1p", w, True)["n"] == 2
    monkeypatch.setattr(sizing, "point_inputs", lambda *a: "edited")        # the CDL (or a source) changed
    assert sizing._point("CKINV_1", tp, "ZN=1n1p", w, True)["n"] == 3
