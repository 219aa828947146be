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
