"""The layers behind the LEF check (`make block-damage-routed`, 3-5 min per height on 2 cores, not in
CI): a small bank routed on a copy of the LEF with DLATP_1's D pin moved one site off its shape must be
stopped by the router or by the block's LVS."""
from faults import height, move_pin
from mestick import block, platform
from test_block_lef import CELL, PIN, control


def test_routed_block_on_a_moved_pin_is_caught(tmp_path):
    t = height()
    v = control(t)
    bad = tmp_path / v.lef.name
    bad.write_text(move_pin(v.lef.read_text(), CELL, PIN, t.site_width))
    src = tmp_path / "clock_bank_small.v"
    src.write_text(block.clock_bank_verilog(per_group=4, missing=block.not_offered(t)))
    pdir = platform.generate(t, platform.Views(bad, v.libs, v.gds, False), out=tmp_path / "platform" / platform.KIT_NAME)
    try:
        block.flow(t, pdir, tmp_path, 2, verilog=src)
    except block.BlockError as e:
        print(f"caught by the router: {str(e).splitlines()[0]}")
        return
    res = block.results_dir(tmp_path)
    cdl = block.cdl_netlist(t, res / "6_final.v", res / "6_final.def", tmp_path / f"{block.DESIGN}.cdl")
    assert not block.lvs(res / "6_final.gds", cdl, tmp_path / "lvs"), \
        f"{CELL}/{PIN} moved off its shape in the LEF routed and passed LVS"
