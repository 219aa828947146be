"""The one list of figures not yet met (reports/unmet.md): regenerated from the committed sources it
equals the committed list; a stale copy is refused; a target met drops its row, one just missed keeps it."""
import pytest

from mestick import unmet


def test_committed_list_is_current():
    assert unmet.OUT.read_text() == unmet.generate(), "reports/unmet.md is stale: run python -m mestick.unmet"


def test_a_stale_list_is_refused(tmp_path, monkeypatch):
    stale = tmp_path / "unmet.md"
    stale.write_text(unmet.generate().replace("| ", "|  ", 1))
    monkeypatch.setattr(unmet, "OUT", stale)
    monkeypatch.setattr(unmet, "ROOT", tmp_path)
    assert unmet.main(["--check"]) == 2


def _block(tmp_path, ours, kit, skew_ours="0.028", skew_kit="0.029"):
    rows = ["| quantity | a | b | c |", "|---|---:|---:|---:|", f"| power clock (mW) | {ours} | 0.5 | {kit} |"]
    rows += [f"| {g} skew (ns) | {skew_ours} | 0.09 | {skew_kit} |" for g in ("g0", "g1", "g2", "g3", "g5")]
    p = tmp_path / "block_compare.md"
    p.write_text("\n".join(rows) + "\n")
    return p


@pytest.mark.parametrize("ours, kit, listed", [("0.3386", "0.3386", False), ("0.3387", "0.3386", True),
                                               ("0.3385", "0.3386", False)])
def test_block_clock_power_row_at_its_limit(tmp_path, ours, kit, listed):
    got = unmet.block_rows(_block(tmp_path, ours, kit))
    assert any("clock-network power" in r[0] for r in got) == listed


@pytest.mark.parametrize("ours, listed", [("0.029", False), ("0.030", True)])
def test_block_skew_row_at_its_limit(tmp_path, ours, listed):
    got = unmet.block_rows(_block(tmp_path, "0.1", "0.3", skew_ours=ours))
    assert any("skew" in r[0] for r in got) == listed


def test_missing_block_report_is_a_clear_error(tmp_path):
    with pytest.raises(unmet.UnmetError, match="make compare"):
        unmet.block_rows(tmp_path / "nope.md")


def _pair(**ours):
    from mestick import sizing
    base = {"area_um2": "5.0", "sizing": "ZN=1n1p", "in_spec": "yes"}
    for c in sizing.CORNERS:
        base.update({f"{c}_cin_ff": "4.0", f"{c}_tplh_ps": "100", f"{c}_tphl_ps": "100", f"{c}_energy_fj": "40",
                     f"{c}_imb": "0.04"})
    kit = dict(base, kit="sg13g2_inv_1")
    return dict(base, **ours), kit


@pytest.mark.parametrize("field, value, listed", [
    ("tt_cin_ff", "4.0", False), ("tt_cin_ff", "4.001", True), ("ss_cin_ff", "4.001", True),
    ("tt_energy_fj", "40.01", True), ("ss_tphl_ps", "100.01", True), ("area_um2", "5.001", True),
    ("area_um2", "4.999", False), ("ss_imb", "0.03", False), ("ss_imb", "0.0301", True),
    ("tt_imb", "0.0301", True)])
def test_cell_target_at_its_limit(field, value, listed):
    """Each cell target, at its limit (met: no row) and just past it (a row), on each corner."""
    ch, kit = _pair(**{field: value}, tt_imb="0.02", ss_imb="0.02") if "imb" not in field else _pair(**{field: value})
    if "imb" in field:
        ch["tt_imb" if field == "ss_imb" else "ss_imb"] = "0.02"
    rows, _ = unmet.cell_targets("CKINV_1", ch, kit)
    assert bool(rows) == listed


@pytest.mark.parametrize("imb, listed", [("0.05", False), ("0.0501", True)])
def test_clock_gate_imbalance_at_its_limit(imb, listed):
    """A clock gate: at most 5 % or the kit peer's (0.04 here)."""
    ch, kit = _pair(tt_imb="0.02", ss_imb=imb)
    assert bool(unmet.cell_targets("ICGP_1", ch, kit)[0]) == listed


def test_imbalance_within_the_kits_own_is_met_for_a_clock_gate_only():
    """The kit's own imbalance excuses a clock gate's, never a clock inverter's (3 % flat)."""
    ch, kit = _pair(ss_imb="0.08")
    kit["ss_imb"] = "0.09"
    assert unmet.cell_targets("ICGP_1", ch, kit)[0] == []
    assert [r[0] for r in unmet.cell_targets("CKINV_1", ch, kit)[0]] == ["CKINV_1: worst-corner imbalance"]


def _table(imbs, chosen):
    """Rows of worst-corner imbalance `imbs` (tt; ss a little less), row `chosen` marked."""
    rows = []
    for i, x in enumerate(imbs):
        r, _ = _pair(sizing=f"ZN=1n{i + 1}p", tt_imb=str(x), ss_imb=str(x * 0.9), in_spec="yes" if i == chosen else "no",
                     spec_reason="" if i == chosen else "tt cin 4.2 > 4", drive_ok="yes", chosen="*" if i == chosen else "")
        rows.append(r)
    return rows


@pytest.mark.parametrize("imbs, chosen, listed, named", [
    ([0.010, 0.020, 0.030], 0, False, None),        # the chosen row is the most balanced
    ([0.030, 0.020, 0.010], 2, False, None),        # the same, other order
    ([0.020, 0.010, 0.030], 0, True, "ZN=1n2p"),    # a more balanced row out of specification
    ([0.030, 0.010, 0.020], 2, True, "ZN=1n2p"),    # the same, other order: the most balanced is named
    ([0.020, 0.020, 0.030], 0, False, None),        # equal: not more balanced
    ([0.020, 0.0199, 0.030], 0, True, "ZN=1n2p")])  # just past
def test_chosen_row_most_balanced_of_its_table(imbs, chosen, listed, named):
    got = unmet.balance_rows("CKINV_1", _table(imbs, chosen))
    assert bool(got) == listed
    if listed:
        assert f"more balanced {named} " in got[0][2] and "tt cin 4.2 > 4" in got[0][2]


def test_a_row_without_layout_is_not_a_more_balanced_row():
    rows = _table([0.02, 0.01], 0)
    rows[1]["layout"] = "none: no routable placement"
    assert unmet.balance_rows("CKINV_1", rows) == []


def test_no_row_in_spec_is_listed():
    ch, kit = _pair(in_spec="no", spec_reason="tt cin 5 > 4")
    rows, _ = unmet.cell_targets("CKINV_1", ch, kit)
    assert any("in specification" in r[0] and "nearest ZN=1n1p" in r[2] for r in rows)


@pytest.mark.parametrize("cin, energy, listed", [("4.097", "39.34", 0), ("4.098", "39.34", 1), ("4.096", "39.35", 1),
                                                 ("4.098", "39.35", 2)])
def test_clock_power_rows_at_their_limit(tmp_path, cin, energy, listed):
    """The clock-quality bench's clock-power table: ours above the kit peer's by one printed digit is a row."""
    p = tmp_path / "clock_quality.md"
    p.write_text("| cell | clock pin | kit cell | cin fF ours | kit | ratio | energy fJ/cycle ours | kit | ratio |\n"
                 "|---|---|---|---|---|---|---|---|---|\n"
                 f"| CKINV_1 | I | sg13g2_inv_1 | {cin} | 4.097 | 1.000 | {energy} | 39.34 | 1.000 |\n\nRun time: 0.1 min.\n")
    assert len(unmet.power_rows(p)) == listed


def test_a_report_without_the_clock_power_table_is_refused(tmp_path):
    p = tmp_path / "clock_quality.md"
    p.write_text("# Clock quality\n\n| cell | arc |\n|---|---|\n")
    with pytest.raises(unmet.UnmetError, match="no clock-power table"):
        unmet.power_rows(p)


def test_every_table_keeps_the_rule_or_is_listed():
    """The library's sizing rule, literally, on every committed 8-track table: the chosen row is the most
    balanced (worst corner) row of its whole table, or reports/unmet.md says which row is more balanced
    and why it was not chosen."""
    from mestick import netlist, sizing, template
    t = template.load(unmet.TEMPLATE)
    netlist.use_template(t)
    listed = unmet.OUT.read_text()
    for n in sizing.logic_cells(t):
        rows = sizing.read_table(sizing.table_path(n))
        ch = next(r for r in rows if r["chosen"] == "*")
        laid = [r for r in rows if (r.get("layout") or "ok") == "ok"]
        most = min(laid, key=sizing.worst)
        if sizing.worst(most) < sizing.worst(ch):
            assert f"| {n}: the chosen row is the most balanced of its table |" in listed, n
            assert f"more balanced {most['sizing']} " in listed, n
        else:
            assert f"| {n}: the chosen row is the most balanced of its table |" not in listed, n


# ---------------------------------------------------------------- the clock gates' enable setup
IDX = [0.0186, 0.51636, 1.263, 2.5074]


def _tables(rise, fall):
    return {"rise_constraint": (IDX, IDX, rise), "fall_constraint": (IDX, IDX, fall)}


def _grid(v, at=None, to=None):
    g = [[v] * 4 for _ in range(4)]
    if at:
        g[at[0]][at[1]] = to
    return g


@pytest.mark.parametrize("ours,listed", [(0.1000, False), (0.1001, True), (0.0999, False)])
def test_enable_setup_at_its_limit(ours, listed):
    """One point of one table just past the kit's value is over; at it, or just under, is not."""
    kit = _tables(_grid(0.1), _grid(0.1))
    d, where = unmet.setup_excess(_tables(_grid(0.05, (2, 1), ours), _grid(0.05)), kit)
    assert (d > 1e-12) == listed and "rise" in where and "enable slew 1.263" in where and "CLK slew 0.51636" in where


@pytest.mark.parametrize("first", ["rise", "fall"])
def test_enable_setup_worst_is_the_greatest_excess(first):
    """Unequal excesses in both tables, either order: the greatest one is reported, not the least."""
    kit = _tables(_grid(0.1), _grid(0.1))
    big, small = _grid(0.1, (3, 3), 0.4), _grid(0.1, (0, 0), 0.15)
    ours = _tables(big, small) if first == "rise" else _tables(small, big)
    d, where = unmet.setup_excess(ours, kit)
    assert abs(d - 0.3) < 1e-12 and where.startswith(first) and "enable slew 2.5074" in where


def test_enable_setup_tables_of_another_index_are_refused():
    kit = {"rise_constraint": ([0.1] + IDX[1:], IDX, _grid(0.1)), "fall_constraint": (IDX, IDX, _grid(0.1))}
    with pytest.raises(unmet.UnmetError, match="slew indices"):
        unmet.setup_excess(_tables(_grid(0.1), _grid(0.1)), kit)


def test_enable_setup_read_from_liberty_text():
    """The setup group, not the hold group beside it, and a cell without one is an error."""
    def group(kind, v):
        rows = ", ".join(f'"{", ".join([str(v)] * 4)}"' for _ in range(4))
        idx = ", ".join(map(str, IDX))
        tab = f'index_1 ("{idx}"); index_2 ("{idx}"); values ({rows});'
        return (f'timing () {{ related_pin : "CLK"; timing_type : {kind}; '
                f'rise_constraint (c4) {{ {tab} }} fall_constraint (c4) {{ {tab} }} }}')
    text = f'library (x) {{\n  cell (ICGP_1) {{ pin (E) {{ {group("hold_rising", -0.2)} {group("setup_rising", 0.3)} }} }}\n}}'
    t = unmet.setup_tables(text, "ICGP_1", "E")
    assert t["rise_constraint"][2][1][2] == 0.3 and t["fall_constraint"][2][0][0] == 0.3
    assert abs(unmet.setup_at(t, 0.0966) - 0.3) < 1e-12
    with pytest.raises(unmet.UnmetError, match="no setup"):
        unmet.setup_tables(text.replace("setup_rising", "hold_falling"), "ICGP_1", "E")
    with pytest.raises(unmet.UnmetError, match="no cell"):
        unmet.setup_tables(text, "ICGN_1", "E")
