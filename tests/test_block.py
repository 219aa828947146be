"""The clock-bank block: sources, netlist conversion and report parsing (the flow itself runs in `make block`)."""
import os
import re
from pathlib import Path

import pytest

from mestick import block, platform
from conftest import ROOT


def test_committed_sources_are_generated():
    assert (ROOT / "block" / "clock_bank.v").read_text() == block.clock_bank_verilog()
    assert (ROOT / "block" / "constraint.sdc").read_text() == block.CONSTRAINT_SDC
    assert (ROOT / "block" / "dont_touch.tcl").read_text() == block.DONT_TOUCH_TCL


def test_every_first_release_cell_is_in_the_design():
    counts = block.cells_in_verilog(block.clock_bank_verilog())
    placed_by_flow = {"TAP", "FILL1", "FILL2", "FILL4"}
    assert set(block.FIRST_RELEASE) - placed_by_flow <= set(counts)
    assert set(counts) <= set(block.FIRST_RELEASE)
    assert 200 <= sum(counts.values()) <= 3000


def test_pins_match_the_netlists(tmpl):
    from mestick import cells
    text = block.clock_bank_verilog()
    for cell, pins in re.findall(r"^  (\w+) \w+ \((.*)\);$", text, re.M):
        ports = set(cells.circuit(cell, tmpl).port_names) - {"VDD", "VSS"}
        assert set(re.findall(r"\.(\w+)\(", pins)) == ports, cell


def test_verilog_to_cdl_top():
    v = """module top (a, y, b);
  input a;
  input [1:0] b;
  output y;
  wire n1;
  CKINV_1 u1 (.I(a), .ZN(n1));
  CKNAND2_1 \\u2 (.A1(n1), .A2(b[1]), .ZN(y));
  DECAP4 u3 ();
endmodule
"""
    cdl = block.verilog_to_cdl_top(v, {"CKINV_1": ["ZN", "I", "VDD", "VSS"], "CKNAND2_1": ["ZN", "A1", "A2", "VDD", "VSS"],
                                       "DECAP4": ["VDD", "VSS"]})
    assert cdl.splitlines()[0] == ".SUBCKT top a b[0] b[1] y VDD VSS"
    assert "Xu1 n1 a VDD VSS CKINV_1" in cdl
    assert "Xu2 y n1 b[1] VDD VSS CKNAND2_1" in cdl
    assert "Xu3 VDD VSS DECAP4" in cdl


def test_foreign_cell_in_routed_netlist_is_refused():
    v = "module top (a);\n  input a;\n  sg13g2_buf_1 u1 (.A(a), .X());\nendmodule\n"
    with pytest.raises(block.BlockError, match="not a mestick cell"):
        block.verilog_to_cdl_top(v, {})


def test_tap_gaps():
    d = """UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 mestick8tSite 25000 25000 N DO 200 BY 1 STEP 480 0 ;
- TAP_1 TAP + SOURCE DIST + FIXED ( 25000 25000 ) N ;
- TAP_2 TAP + PLACED ( 63400 25000 ) N ;
- TAP_3 TAP + PLACED ( 101800 25000 ) N ;
"""
    assert block.tap_gaps(d) == pytest.approx(38.4)


def test_report_round_trip():
    r = block.Result(placeholder=False, flow_minutes=2.5, cells={"A": 3}, area_um2=100, utilization=50,
                     drc_errors=0, lvs_match=True, clock={"clk_a setup skew (ns)": "0.0123"})
    text = block.report_text(r)
    p = block.parse_report(text)
    assert p["clk_a setup skew (ns)"] == "0.0123" and p["LVS"] == "match"
    assert "0.0123" in block.side_by_side({}, p)


def test_platform_files(tmpl):
    kit_pdn = "add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \\\n"
    pdn = platform.pdn_tcl(tmpl, kit_pdn)
    assert "-width {0.280} -pitch {6.720}" in pdn and "7.56" not in pdn.split("\n", 2)[2]
    tr = platform.make_tracks_tcl(tmpl, "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n")
    assert "make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42" in tr
    assert "make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48" in tr and "TopMetal1" in tr
    assert "-tapcell_master TAP" in platform.tapcell_tcl(tmpl)
    with pytest.raises(platform.PlatformError):
        platform.pdn_tcl(tmpl, "nothing to replace")


def _fake_klayout(tmp_path, monkeypatch, deck: str):
    """A `klayout` first on PATH that dies by SIGSEGV when it is given `deck`, else runs the real one."""
    import shutil
    real = shutil.which("klayout")
    assert real, "klayout is not on PATH"
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "klayout"
    fake.write_text(f'#!/bin/sh\ncase "$*" in *{deck}*) kill -SEGV $$ ;; esac\nexec {real} "$@"\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")


def _clean_gds(path):
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("T")
    top.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))      # one Metal1 square: no rule broken
    ly.write(str(path))
    return path


@pytest.mark.parametrize("deck", ["sg13g2_maximal.drc", "ihp-sg13g2.drc"])
def test_block_drc_a_deck_that_dies_is_an_error(tmp_path, monkeypatch, deck):
    """The block's DRC (the macro's too): KLayout dying on the extra rules after a clean main deck, or
    on the main deck, is an error, never 0 errors (with run_drc.py --mp=N such a run is only logged)."""
    gds = _clean_gds(tmp_path / "t.gds")
    _fake_klayout(tmp_path, monkeypatch, deck)
    with pytest.raises(block.BlockError):
        block.drc(gds, tmp_path / "drc", 2, design="T")


def test_detailed_route_args_are_orfs_defaults_plus_no_pin_access(tmpl, tmp_path):
    """DETAILED_ROUTE_ARGS replaces what scripts/detail_route.tcl would pass: every argument it builds
    (append_env_var ... additional_args, -verbose 1, -drc_report_iter_step 5) is in ours, plus -no_pin_access."""
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    tcl = (flow_home / "scripts" / "detail_route.tcl").read_text()
    cfg = block.config_mk(tmpl, tmp_path / "platform", tmp_path)
    line = next(ln for ln in cfg.splitlines() if ln.startswith("export DETAILED_ROUTE_ARGS = "))
    wanted = re.findall(r"^append_env_var additional_args (\S+) (\S+) ([01])$", tcl, re.M)
    assert len(wanted) >= 8, "detail_route.tcl no longer builds its arguments as read here"
    for var, flag, has_arg in wanted:
        want = f"{flag} $({var})" if has_arg == "1" else f"$(filter 1,$({var})),{flag})"
        assert want in line, f"detail_route.tcl passes {flag} from {var}; DETAILED_ROUTE_ARGS does not"
    assert 'append additional_args " -verbose 1"' in tcl and "-verbose 1" in line
    assert "{-drc_report_iter_step 5}" in tcl and "-drc_report_iter_step 5" in line
    assert line.endswith(" -no_pin_access")
    # and a flag ORFS passes that ours leaves out is seen
    cut = line.replace("$(if $(OR_K),-or_k $(OR_K)) ", "")
    assert any(f"{flag} $({var})" not in cut for var, flag, h in wanted if h == "1")


def test_cts_built_nothing():
    skipped = ('[WARNING CTS-0041] Net "clk_a" has 1 sinks. Skipping...\n'
               "[INFO CTS-0008] TritonCTS found 0 clock nets.\n")
    assert block.cts_built_nothing(skipped)
    assert not block.cts_built_nothing("[INFO CTS-0008] TritonCTS found 1 clock nets.\n")
    assert not block.cts_built_nothing("")


def test_abc_clock_period_is_the_kits_command_evaluated_once(tmpl, tmp_path):
    """config_mk sets ABC_CLOCK_PERIOD_IN_PS with the kit platform's own command (so the value is the
    kit's), as an immediate variable: the kit's recursive one runs its sed at every expansion."""
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    kit = (flow_home / "platforms" / "ihp-sg13g2" / "config.mk").read_text()
    m = re.search(r"^\s*export ABC_CLOCK_PERIOD_IN_PS \?= (\$\(shell .*\))\s*$", kit, re.M)
    assert m, "the kit's platform config no longer sets ABC_CLOCK_PERIOD_IN_PS as read here"
    assert "ifeq ($(origin ABC_CLOCK_PERIOD_IN_PS), undefined)" in kit
    cfg = block.config_mk(tmpl, tmp_path / "platform", tmp_path)
    assert f"export ABC_CLOCK_PERIOD_IN_PS := {m.group(1)}\n" in cfg
