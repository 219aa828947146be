"""The block's per-height design and its kit-cell version (mestick.block, mestick.compare): no flow run."""
import re

import pytest

from mestick import MestickError, block, compare, platform, template


def _cells(text):
    return block.cells_in_verilog(text)


def test_7t_design_replaces_only_what_the_height_lacks():
    t = template.load("templates/sg13g2_7t.toml")
    assert block.not_offered(t) == ["ICGPT_1"]
    v = block.clock_bank_verilog(missing=block.not_offered(t))
    full = _cells(block.clock_bank_verilog())
    got = _cells(v)
    assert "ICGPT_1" not in got and got["ICGP_1"] == full["ICGP_1"] + 1
    assert got["TIELO"] == 1 and "(* keep *) TIELO" in v          # kept, though now unloaded
    assert set(got) <= set(block.block_cells(t))
    assert "ICGPT_1" not in platform.offered(t)
    assert block.design_file(t).name == "clock_bank_sg13g2_7t.v"
    assert block.design_file(template.load("templates/sg13g2_8t.toml")).name == "clock_bank.v"


def test_committed_designs_equal_the_generated_ones():
    t = template.load("templates/sg13g2_7t.toml")
    assert block.design_file(t).read_text() == block.clock_bank_verilog(missing=block.not_offered(t))
    assert compare.KIT_DESIGN.read_text() == compare.kit_verilog((block.BLOCK_DIR / "clock_bank.v").read_text())


def test_kit_version_maps_every_instance_onto_kit_cells():
    src = (block.BLOCK_DIR / "clock_bank.v").read_text()
    kit = compare.kit_verilog(src)
    ours, theirs = _cells(src), _cells(kit)
    assert all(c.startswith("sg13g2_") for c in theirs)
    # one kit cell per ours, ICGN_1 two (latch + nand2b)
    assert sum(theirs.values()) == sum(ours.values()) + ours["ICGN_1"]
    # every gated-clock source pin the report names exists in the kit netlist
    for g, pin in compare.KIT_GATED_CLOCKS.items():
        inst, p = pin.split("/")
        assert re.search(rf"\b{inst} \(.*\.{p}\(gclk{g[1]}\)", kit), pin


def test_unknown_cell_is_one_clear_error():
    with pytest.raises(MestickError, match="no kit cell for XOR9_1"):
        compare.kit_verilog("module m (a);\n  XOR9_1 u_x (.A(a));\nendmodule\n")


# ---------------------------------------------------------------- where the skew comes from (mestick.compare)
from pathlib import Path  # noqa: E402

from mestick import unmet  # noqa: E402

FIX = Path(__file__).resolve().parent / "fixtures" / "kit_block_sta_g0.txt"
KIT_LIB = platform.flow_home() / "platforms" / platform.KIT_NAME / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def _kit_trees():
    return compare.parse_breakdown(FIX.read_text())


def test_breakdown_parses_the_five_leaf_branches_of_g0():
    tr = _kit_trees()["g0"]
    assert tr.source.pin == "u_icg0/GCLK" and tr.source.cell == "sg13g2_lgcp_1"
    assert tr.edge_time["^"] == 0.0 and abs(tr.edge_time["v"] - 2.0) < 1e-6
    assert tr.other == ["u_gmux5/A0"]                       # the mux of g5: not a leaf branch of g0
    assert [b.name for b in tr.branches] == [f"u_leaf0_{k}" for k in (0, 1, 2)] + ["u_leaf0_3_a", "u_leaf0_4"]
    assert [b.cells for b in tr.branches] == ["sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4", "2x sg13g2_inv_1",
                                              "sg13g2_buf_1"]
    pair = tr.branches[3]
    assert [s.inp.pin for s in pair.stages] == ["u_leaf0_3_a/A", "u_leaf0_3_b/A"]
    assert [s.out.at("^")[0] for s in pair.stages] == ["f", "r"]      # the clock's rise is a fall in between
    for b in tr.branches:
        assert len(b.sinks) == 8 and all(s.kind == "sink" for s in b.sinks)
        assert b.stages[-1].net.loads == 8 and b.stages[-1].net.wire_pf > 0
    # u_leaf0_0 drives u_lat0_0..7: the captured arrival of its first sink, less the clock edge's time
    s0 = tr.branches[0].sinks[0]
    assert s0.pin == "u_lat0_0/GATE"
    assert tr.lat(s0, "^") == (0.57965, 0.58096)


def test_breakdown_times_report_clock_latencys_sinks():
    text = FIX.read_text()
    trees = compare.parse_breakdown(text)
    lat = compare.latency_skews(text)
    assert lat["g0"]["rise"] == (0.4136, 0.4149, 0.0289)
    assert compare.check_breakdown(trees, lat) == []
    # one sink arriving 3 ps later is a disagreement, not rounding
    trees["g0"].branches[2].sinks[5].arr["^"]["r"] = (0.5, 0.58396)
    assert compare.check_breakdown(trees, lat) and "g0 rise" in compare.check_breakdown(trees, lat)[0]


def test_skew_splits_exactly_into_leaf_input_driver_and_wire():
    tr = _kit_trees()["g0"]
    lib = compare.LibertyTables([KIT_LIB])
    for e in compare.EDGES:
        s = compare.summarize(tr, e, lib, (tr, lib))
        assert abs(s.d_in + s.d_cell + s.d_wire - s.skew) < 1e-9
        assert len(s.branches) == 5
    s = compare.worst_edge(tr, lib, (tr, lib))
    assert s.edge == "^" and round(s.skew, 4) == 0.0276
    assert (s.late, s.early) == ("u_leaf0_0", "u_leaf0_1")       # buf_1 the slowest, buf_2 the fastest
    assert round(s.d_cell, 4) == 0.0270 and abs(s.d_in) < 0.001 and abs(s.d_wire) < 0.001
    # the Liberty tables at the measured slews and loads give OpenSTA's leaf delays back (SPEF: within 1.5 ps)
    for b in s.branches:
        assert abs(b.model - b.cell[1]) < 0.0015, b.name
    # against itself, the kit's load and the kit's latch capacitance change nothing
    assert s.model_alt_spread == pytest.approx(s.model_spread) == pytest.approx(s.model_pins_spread)
    assert round(1e3 * s.pin_pf, 1) == 20.6      # 4 x GATE rise 2.58 fF + 4 x GATE_N 2.57 fF
    g = {b.name: b for b in s.branches}["u_leaf0_0"]
    assert g.sinks == 8 and round(g.t_in[1], 4) == 0.4155 and round(g.cell[1], 4) == 0.1643


def test_liberty_tables_read_both_quotings_and_interpolate_as_opensta(tmp_path):
    lib = tmp_path / "nokit.lib"
    lib.write_text('library (nokit) {\n  cell ("BUFX") {\n    pin ("A") { direction : input; capacitance : 0.002; '
                   'rise_capacitance : 0.0021; fall_capacitance : 0.0019; }\n'
                   '    pin (Z) { direction : output;\n      timing () { related_pin : "A";\n'
                   '        cell_rise (t) { index_1 ("0.01, 0.11"); index_2 ("0.001, 0.011");\n'
                   '          values ("0.10, 0.20", \\\n "0.30, 0.40"); }\n'
                   '        cell_fall (t) { index_1 ("0.01, 0.11"); index_2 ("0.001, 0.011"); values ("1, 2", "3, 4"); }\n'
                   '      }\n    }\n  }\n  cell (LAT) {\n    pin (G) { capacitance : 0.005; }\n  }\n}\n')
    t = compare.LibertyTables([lib])
    assert t.pin_cap("BUFX", "A", "r") == 0.0021 and t.pin_cap("BUFX", "A", "f") == 0.0019
    assert t.pin_cap("LAT", "G", "r") == 0.005                       # no rise_capacitance: capacitance
    assert t.delay("BUFX", "A", "Z", "r", 0.01, 0.001) == pytest.approx(0.10)
    assert t.delay("BUFX", "A", "Z", "r", 0.06, 0.006) == pytest.approx(0.25)     # the middle
    assert t.delay("BUFX", "A", "Z", "r", 0.01, 0.021) == pytest.approx(0.30)     # extrapolated in load
    assert t.delay("BUFX", "A", "Z", "f", 0.11, 0.011) == pytest.approx(4.0)
    with pytest.raises(MestickError, match="no cell NOPE"):
        t.pin_cap("NOPE", "A", "r")
    with pytest.raises(MestickError, match="no cell_rise table B -> Z"):
        t.delay("BUFX", "B", "Z", "r", 0.01, 0.001)


def test_skew_section_renders_and_leaves_the_quantity_rows_alone():
    trees = _kit_trees()
    ours = compare.Figures("mestick nokit", trees=trees, libs=[KIT_LIB])
    kit = compare.Figures("kit sg13g2_stdcell", trees=trees, libs=[KIT_LIB])
    text = "\n".join(compare.skew_section([ours, kit]))
    assert "## Where the skew comes from" in text
    assert "| g0 | mestick nokit | rise | 0.0276 | u_leaf0_0 (sg13g2_buf_1) / u_leaf0_1 (sg13g2_buf_2) |" in text
    assert "Verdict: no larger skew than the kit's to explain (+0.0000 ns)" in text
    # unmet reads the report's four-column `| quantity | 8t | 7t | kit |` rows: the section adds none
    assert unmet.block_figures(text) == {}
    assert text.count("| kit sg13g2_stdcell | g0 | u_leaf0_") == 5


def test_breakdown_tcl_walks_every_gated_clock():
    tcl = compare.breakdown_tcl(compare.KIT_GATED_CLOCKS)
    for g, pin in compare.KIT_GATED_CLOCKS.items():
        assert f"mestick_branches {g} {pin}" in tcl
    assert tcl.rstrip().endswith('puts "MESTICK_BREAKDOWN_END"')
