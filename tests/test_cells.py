"""Every first-release cell builds, carries the library's pin names, passes the netlist checks,
and its exports agree; bad netlists and unknown cells are refused with a clear error."""
import pytest

from conftest import CASES, ROOT
from mestick import cells, netlist, verilog

PINS = {  # the library's pin names: (outputs, inputs)
    "CKINV": (["ZN"], ["I"]), "CKBUF": (["Z"], ["I"]),
    "DLATP": (["Q"], ["D", "G"]), "DLATN": (["Q"], ["D", "GN"]), "DLATRN": (["Q"], ["D", "G", "RN"]),
    "ICGP": (["GCLK"], ["CLK", "E"]), "ICGN": (["GCLK"], ["CLK", "E"]), "ICGPT": (["GCLK"], ["CLK", "E", "TE"]),
    "CKMUX2": (["Z"], ["I0", "I1", "S"]), "CKNAND2": (["ZN"], ["A1", "A2"]),
    "TIEHI": (["Z"], []), "TIELO": (["Z"], []),
    "TAP": ([], []), "FILL1": ([], []), "FILL2": ([], []), "FILL4": ([], []), "DECAP4": ([], []),
}
RELEASE = ("CKINV_1 CKINV_2 CKINV_4 CKINV_8 CKBUF_1 CKBUF_2 CKBUF_4 CKBUF_8 DLATP_1 DLATP_2 DLATN_1 "
           "DLATRN_1 ICGP_1 ICGP_2 ICGPT_1 ICGN_1 CKMUX2_1 CKMUX2_2 CKNAND2_1 TIEHI TIELO TAP FILL1 FILL2 "
           "FILL4 DECAP4").split()


def test_all_26_cells_registered():
    assert sorted(cells.names()) == sorted(RELEASE)
    assert len(RELEASE) == 26


@pytest.mark.parametrize("name", RELEASE)
def test_cell_pins_and_exports(name, tmpl):
    c = cells.circuit(name, tmpl)
    base = name.rsplit("_", 1)[0] if name[-1].isdigit() and "_" in name else name
    outs, ins = PINS[base]
    assert c.outputs == outs and c.inputs == ins
    assert c.port_names == outs + ins + ["VDD", "VSS"]          # outputs, inputs, supplies
    # every device fits one finger of the row, on the 5 nm grid
    for d in c.devices:
        limit = tmpl.n_finger_w if d.kind == "n" else tmpl.p_finger_w
        assert d.finger_w <= limit + 1e-9, f"{d.name} finger {d.finger_w} > {limit}"
        assert round(d.w * 1000) % 5 == 0
    # the CDL reads back to the same devices, and the SPICE has X-lines on the same ports
    back = netlist.parse_cdl(netlist.to_cdl(c), name)
    assert back.ports == c.ports and back.devices == c.devices
    spice = netlist.to_spice(cells.build(name, tmpl))
    assert spice.splitlines()[0].split()[2:] == c.port_names
    assert sum(ln.lower().startswith("x") for ln in spice.splitlines()) == len(c.devices)
    assert f"module {name} (" in verilog.model(c)


@pytest.mark.parametrize("name,lo,hi", [("DLATP_1", 10, 14), ("DLATRN_1", 14, 18), ("ICGP_1", 18, 20),
                                        ("ICGPT_1", 20, 22), ("ICGN_1", 16, 18), ("CKMUX2_1", 10, 14)])
def test_transistor_counts_stay_compact(name, lo, hi, tmpl):
    assert lo <= len(cells.circuit(name, tmpl).devices) <= hi


@pytest.mark.parametrize("name,en", [("DLATP_1", "G"), ("DLATP_2", "G"), ("DLATRN_1", "G")])
def test_latch_pass_gate_and_keeper_see_two_local_phases(name, en, tmpl):
    """reports/latch_balance.md: the enable pin drives only the clock inverter; the TG and the
    keeper get gn = ~G and gb = ~gn, one inverter apart."""
    c = cells.circuit(name, tmpl)
    assert {d.kind for d in c.devices if d.g == en} == {"n", "p"} and \
        {d.d for d in c.devices if d.g == en} == {"gn"}
    tg = [d for d in c.devices if {d.d, d.s} == {"db", "m"}]
    assert {(d.kind, d.g) for d in tg} == {("n", "gb"), ("p", "gn")}
    keeper = [d for d in c.devices if {d.d, d.s} & {"kp_p", "kp_n"} and d.g in ("gn", "gb")]
    assert {(d.kind, d.g) for d in keeper} == {("n", "gn"), ("p", "gb")}


@pytest.mark.parametrize("name", ["ICGP_1", "ICGP_2", "ICGPT_1", "ICGN_1"])
def test_clock_gate_clock_pin_drives_two_gates_at_most(name, tmpl):
    """mestick/cells/clockgates.py, 8 tracks: CLK drives the ckb inverter and (ICGP*) the NAND's clock input
    alone; the latch's input stage and keeper are clocked from ckb and ckbb = ~ckb, complementary."""
    c = cells.circuit(name, tmpl)
    on_clk = [d for d in c.devices if d.g == "CLK"]
    assert sorted(d.kind for d in on_clk if d.d == "ckb") == ["n", "p"]
    gate = [d for d in on_clk if d.d != "ckb"]
    assert sorted(d.kind for d in gate) == ([] if name.startswith("ICGN") else ["n", "p"])
    assert all({d.d, d.s} & {"nb", "nand_n"} for d in gate)
    assert [d.d for d in c.devices if d.g == "ckb" and d.s in ("VDD", "VSS") and d.d == "ckbb"] != []
    phased = [d for d in c.devices if d.g in ("ckb", "ckbb") and d.d != "ckbb" and not {d.d, d.s} & {"GCLK", "nand_n"}]
    # input stage and keeper: each has one clocked NMOS and one clocked PMOS, on opposite phases
    inp = {(d.kind, d.g) for d in phased if {d.d, d.s} & {"in_n", "in_p"}}
    kp = {(d.kind, d.g) for d in phased if {d.d, d.s} & {"kp_n", "kp_p"}}
    assert len(phased) == 4 and len(inp) == len(kp) == 2
    assert {g for _, g in inp} == {g for _, g in kp} == {"ckb", "ckbb"}
    assert inp.isdisjoint(kp)
    if name.startswith("ICGN"):        # GCLK = NAND(ckb, q): the clock arc is CLK -> ckb -> GCLK
        assert {d.g for d in c.devices if "GCLK" in (d.d, d.s)} == {"ckb", "q"}


@pytest.mark.parametrize("name", ["ICGP_1", "ICGN_1"])
def test_clock_gate_7_track_latch_is_the_pass_gate_latch(name):
    """7 tracks (clockgates.LOCAL_PHASES): the pass-gate latch clocked from CLK and ckb."""
    from mestick import template
    t7 = template.load(str(ROOT / "templates" / "sg13g2_7t.toml"))
    c = cells.circuit(name, t7)
    tg = [d for d in c.devices if {d.d, d.s} == {"db", "m"}]
    assert {d.g for d in tg} == {"CLK", "ckb"} and "ckbb" not in c.nets


def test_latch_specify_has_setup_and_hold(tmpl):
    for name in ("DLATP_1", "DLATN_1", "DLATRN_1", "ICGP_1", "ICGPT_1", "ICGN_1"):
        v = verilog.model(cells.circuit(name, tmpl))
        assert "specify" in v and "$setup(" in v and "$hold(" in v, name


def test_unknown_cell_is_a_clear_error(tmpl):
    with pytest.raises(cells.UnknownCell, match="unknown cell 'CKINV_3'"):
        cells.build("CKINV_3", tmpl)


def test_floating_gate_refused():
    with pytest.raises(netlist.NetlistError, match="gate of MP1 is floating"):
        netlist.parse_cdl((CASES / "floating_gate.cdl").read_text())


def test_non_lv_device_refused():
    with pytest.raises(netlist.NetlistError, match="sg13_hv_pmos, not sg13_lv"):
        netlist.parse_cdl((CASES / "hv_device.cdl").read_text())
