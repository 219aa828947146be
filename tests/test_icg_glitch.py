"""The clock gates' glitch bench (mestick/icg_glitch.py) on synthetic GCLK waveforms: the pulse and
gated-cycle limits from both sides, one bad toggle among many, the setup/hold exclusion, ICGN's
inverted levels; the Liberty lookup, the stimulus and the deck; a missing netlist is an error.
No ngspice here (`make icg-glitch` runs the bench)."""
import numpy as np
import pytest

from conftest import ROOT
from mestick import icg_glitch as g
from mestick.icg_glitch import Run, Toggle

VDD = 1.2
CS = g.CLK_SLEW
FRAC = 0.8                                    # 10-90 % slews
LIM = {("E", "rise", CS): (0.10, -0.05), ("E", "fall", CS): (0.08, -0.04)}
DELAY = 0.15                                  # ns, CLK edge -> GCLK edge of the synthetic gate
EDGE = 0.02                                   # ns, GCLK ramps (0-100 %)


def toggles(offsets):
    """Rising and falling E alternately, at these offsets from C1."""
    return tuple(Toggle("E", k % 2 == 0, o) for k, o in enumerate(offsets))


def gclk(run: Run, width=1.0, bumps=(), neg=False, lim=LIM):
    """A GCLK (t ns, v V) of an ideal gate for the run: a whole active pulse of `width` x the CLK active
    phase after every capturing edge whose captured enable is 1 (the settle cycles: none); `bumps`:
    (time, height as a fraction of VDD, base width ns) triangles towards the active level."""
    n = len(run.toggles)
    pts = [(0.0, 0.0)]
    for k in range(g.SETTLE + g.SLOT * n):
        c = g.edge(k)
        if k >= g.SETTLE and g.captured(run.toggles, lim, run.clk_slew, c) == 1:
            a, b = c + DELAY, c + DELAY + width * g.PERIOD / 2
            pts += [(a - EDGE / 2, 0.0), (a + EDGE / 2, 1.0), (b - EDGE / 2, 1.0), (b + EDGE / 2, 0.0)]
    for tb, h, w in bumps:
        pts += [(tb - w / 2, 0.0), (tb, h), (tb + w / 2, 0.0)]
    pts.sort()
    tp = np.array([p[0] for p in pts])
    vp = np.array([p[1] for p in pts])
    t = np.union1d(np.arange(0.0, g.run_end(n) + 1e-9, 0.01), tp)
    v = np.interp(t, tp, vp) * VDD
    if neg:
        v = VDD - v
    return list(t), list(v)


def judge(run, t, v, neg=False, lim=LIM):
    return g.judge(t, v, run, lim, FRAC, VDD, neg)


OFFSETS = (-0.9, -0.9, -0.5, -0.5, -0.2, -0.2, 0.1, 0.1, 0.5, 0.5, 0.95, 0.95)


def test_whole_pulses_in_the_enabled_cycles_pass():
    run = Run(CS, True, toggles(OFFSETS))
    res = judge(run, *gclk(run))
    assert len(res) == len(OFFSETS) and all(r["ok"] and not r["excluded"] for r in res), res
    assert all(abs(r["min_pulse"] - 1.0) < 1e-6 for r in res)
    assert all(r["max_excursion"] < 1e-9 for r in res)


@pytest.mark.parametrize("width,ok", [(0.899, False), (0.901, True)])
def test_the_pulse_limit_from_both_sides(width, ok):
    run = Run(CS, True, toggles(OFFSETS[:4]))
    res = judge(run, *gclk(run, width=width))
    assert [r["ok"] for r in res] == [ok] * 4
    assert all(abs(r["min_pulse"] - width) < 1e-6 for r in res)
    if not ok:
        assert "89.9 % of the CLK active phase (< 90 %)" in res[0]["problems"][0]


@pytest.mark.parametrize("height,ok", [(0.101, False), (0.099, True)])
def test_the_gated_excursion_limit_from_both_sides(height, ok):
    run = Run(CS, True, toggles(OFFSETS[:4]))
    c2 = g.slot_edges(1)[2]                     # toggle 1 (E falls at C1 - 0.9): its cycle C2 is gated
    res = judge(run, *gclk(run, bumps=[(c2 + 1.3, height, 0.1)]))
    assert [r["ok"] for r in res] == [True, ok, True, True], res
    assert abs(res[1]["max_excursion"] - height) < 1e-6
    if not ok:
        assert any("rises 10.1 % of VDD" in p for p in res[1]["problems"])


def test_one_bad_toggle_among_many():
    run = Run(CS, True, toggles(OFFSETS))
    c2 = g.slot_edges(5)[2]                     # toggle 5 (E falls at C1 - 0.2): C2 is gated
    res = judge(run, *gclk(run, bumps=[(c2 + 0.5, 1.0, 0.2)]))   # a full-swing glitch of 0.1 ns at VDD/2
    assert [r["ok"] for r in res] == [k != 5 for k in range(len(OFFSETS))]
    p = res[5]["problems"]
    assert any("of the CLK active phase" in x for x in p)            # (a) a short pulse
    assert any("1 GCLK pulses, the enable captured was 0" in x for x in p)   # (c) function
    assert any("rises 100.0 % of VDD" in x for x in p)               # (b) gated cycle
    s = g.summarize(g.Case("ICGP_1", ROOT / "x", "tt", ROOT / "y", "sg13g2_8t"), [dict(ok=True, toggles=res)])
    assert not s["ok"] and s["failed"] == 1 and s["checked"] == len(OFFSETS)
    assert "E fall at C1-0.2000 ns" in s["problems"][0]


def test_a_missed_or_extra_enabled_pulse_fails():
    run = Run(CS, True, toggles(OFFSETS[:4]))
    t, v = gclk(run)
    lim_late = {k: (s, h) for k, (s, h) in LIM.items()}
    # judged as if E rose after C1's hold: C1 expects no pulse, the waveform has one
    lim_late["E", "rise", CS] = (1.0, -0.95)
    res = judge(run, t, v, lim=lim_late)
    assert not res[0]["ok"] and any("1 GCLK pulses, the enable captured was 0" in p for p in res[0]["problems"])


def test_setup_and_hold_exclusion_at_the_window_edges():
    s, h = LIM["E", "rise", CS]
    c1 = g.slot_edges(0)[1]

    def cap(off):
        return g.captured(toggles([off]), LIM, CS, c1)
    assert cap(-s) == 1                          # on the setup edge: setup met, captured
    assert cap(-s + 1e-4) is None                # just inside: excluded
    assert cap(h) == 0                           # on the hold edge: hold met, not captured
    assert cap(h - 1e-4) is None
    run = Run(CS, True, toggles([-s + 1e-4, 0.5, -s, 0.5, h - 1e-4, 0.5, h, 0.5]))
    res = judge(run, *gclk(run, lim={k: (v[0], v[1]) for k, v in LIM.items()}))
    assert [r["excluded"] for r in res] == [True, False, False, False, True, False, False, False]
    assert all(r["ok"] for r in res)
    summ = g.summarize(g.Case("ICGP_1", ROOT / "x", "tt", ROOT / "y", "sg13g2_8t"), [dict(ok=True, toggles=res)])
    assert summ["ok"] and (summ["checked"], summ["excluded"]) == (6, 2)


def test_every_toggle_excluded_is_an_error():
    res = [dict(pin="E", dir="rise", offset_ns=0, clk_slew_ns=CS, t_ns=0, excluded=True, ok=True, problems=[])]
    s = g.summarize(g.Case("ICGP_1", ROOT / "x", "tt", ROOT / "y", "sg13g2_8t"), [dict(ok=True, toggles=res)])
    assert not s["ok"] and s["problems"][0].startswith("error:")


def test_a_failed_run_is_an_error_not_a_pass():
    s = g.summarize(g.Case("ICGP_1", ROOT / "x", "tt", ROOT / "y", "sg13g2_8t"),
                    [dict(ok=False, error="ngspice failed in run0")])
    assert not s["ok"] and s["problems"] == ["error: ngspice failed in run0"]


def test_icgn_levels_are_inverted():
    run = Run(CS, True, toggles(OFFSETS[:4]))
    t, v = gclk(run, neg=True)
    assert v[0] == VDD                           # idles high, active pulses low
    assert all(r["ok"] for r in judge(run, t, v, neg=True))
    # the same waveform read as a positive gate fails: its idle level is a pulse that never ends
    assert not all(r["ok"] for r in judge(run, t, v, neg=False))
    c2 = g.slot_edges(1)[2]
    t, v = gclk(run, neg=True, bumps=[(c2 + 1.3, 0.101, 0.1)])   # GCLK dips to 0.899 VDD in a gated cycle
    res = judge(run, t, v, neg=True)
    assert [r["ok"] for r in res] == [True, False, True, True]
    assert any("falls 10.1 % of VDD" in p for p in res[1]["problems"])
    t, v = gclk(run, neg=True, width=0.899)
    assert not any(r["ok"] for r in judge(run, t, v, neg=True))


def test_the_stimulus_covers_the_period_both_ways_in_its_own_cycles():
    lim = {(p, d, cs): (0.12, -0.06) for p in ("E", "TE") for d in ("rise", "fall") for cs in (g.CLK_SLEW, g.EDGE_CLK_SLEW)}
    rs = g.runs("ICGPT_1", lim)
    for pin in ("E", "TE"):
        mine = [r for r in rs if r.toggles[0].pin == pin]
        assert all(tg.pin == pin for r in mine for tg in r.toggles)
        for d in (True, False):
            full = sorted({tg.offset for r in mine if r.clk_slew == g.CLK_SLEW for tg in r.toggles if tg.rise == d})
            spread = [o for o in full if -g.PERIOD / 2 < o < g.PERIOD / 2]
            bins = {int((o + g.PERIOD / 2) / g.PERIOD * 24) for o in spread}
            assert len(bins) >= 24                               # at least 24 phases across the period
            assert sum(abs(o) <= 0.25 for o in full) >= 8        # clustered around the capturing edge
            assert {round(-0.12 - 0.002, 6), round(-0.06 + 0.002, 6)} <= set(full)   # just outside the window
    for r in rs:
        assert len(r.toggles) <= g.CHUNK and len(r.toggles) % 2 == 0
        assert [tg.rise for tg in r.toggles] == [k % 2 == 0 for k in range(len(r.toggles))]
        for j, tg in enumerate(r.toggles):                       # each edge inside its own slot's cycles
            c0, _, c2 = g.slot_edges(j)
            assert c0 + g.PERIOD / 4 < g.toggle_time(j, tg) < c2 - g.PERIOD / 4
    assert all(r.accurate for r in rs if r.clk_slew == g.EDGE_CLK_SLEW)


def test_the_deck_drives_clk_from_the_open_level_and_ties_the_substrate():
    run = Run(g.EDGE_CLK_SLEW, False, toggles([0.5, 0.5]))
    d = g.deck(ROOT / "x.spice", "ICGN_1", "ICGN_1", ["GCLK", "CLK", "E", "VDD", "VSS", "VSUBS"], "ss", run, FRAC)
    assert "V_CLK CLK 0 PULSE(1.08 0 " in d                      # ICGN: CLK starts high (latch open)
    assert "XDUT GCLK CLK E VDD VSS VSS ICGN_1" in d
    assert "C_GCLK GCLK 0 23.4f" in d and ".lib cornerMOSlv.lib mos_ss" in d
    assert ".options" not in d
    d = g.deck(ROOT / "x.spice", "ICGP_2", "ICGP_2", ["GCLK", "CLK", "E", "VDD", "VSS"], "tt",
               Run(g.CLK_SLEW, True, toggles([0.5, 0.5])), FRAC)
    assert "V_CLK CLK 0 PULSE(0 1.2 " in d and "C_GCLK GCLK 0 39f" in d and f".options {g.OPTIONS}" in d


LIB = """/* test */
library (t) {
  slew_lower_threshold_pct_rise : 10; slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90; slew_upper_threshold_pct_fall : 90;
  cell (ICGN_1) {
    pin (E) {
      direction : input;
      timing () { related_pin : "CLK"; timing_type : setup_falling;
        rise_constraint (c) { index_1 ("0.0186, 0.51636"); index_2 ("0.0186, 0.51636"); values ("0.1, 0.2", "0.3, 0.4"); }
        fall_constraint (c) { index_1 ("0.0186, 0.51636"); index_2 ("0.0186, 0.51636"); values ("0.5, 0.6", "0.7, 0.8"); } }
      timing () { related_pin : "CLK"; timing_type : hold_falling;
        rise_constraint (c) { index_1 ("0.0186, 0.51636"); index_2 ("0.0186, 0.51636"); values ("-0.1, -0.2", "-0.3, -0.4"); }
        fall_constraint (c) { index_1 ("0.0186, 0.51636"); index_2 ("0.0186, 0.51636"); values ("-0.5, -0.6", "-0.7, -0.8"); } }
    }
  }
}
"""


def test_setup_and_hold_are_read_at_the_bench_slews(tmp_path):
    p = tmp_path / "t.lib"
    p.write_text(LIB)
    lim, frac = g.read_limits(p, "ICGN_1", (0.51636, 0.0186))
    assert frac == pytest.approx(0.8)
    assert lim["E", "rise", 0.51636] == (0.2, -0.2)             # row: E slew 0.0186, column: CLK slew
    assert lim["E", "fall", 0.0186] == (0.5, -0.5)
    with pytest.raises(g.IcgGlitchError, match="no point at the bench's slew 0.1"):
        g.read_limits(p, "ICGN_1", (0.1,))
    p.write_text(LIB.replace("falling", "rising"))
    with pytest.raises(g.IcgGlitchError, match="no setup_falling table on E"):
        g.read_limits(p, "ICGN_1", (0.0186,))
    with pytest.raises(g.IcgGlitchError, match="no cell ICGP_1"):
        g.read_limits(p, "ICGP_1", (0.0186,))
    with pytest.raises(g.IcgGlitchError, match="no Liberty"):
        g.read_limits(tmp_path / "none.lib", "ICGN_1", (0.0186,))


def test_the_corners_name_the_committed_liberty_files():
    assert g.lib_path("sg13g2_8t", "tt") == ROOT / "lib" / "mestick_sg13g2_8t_typ_1p20V_25C.lib"
    assert g.lib_path("sg13g2_7t", "ss") == ROOT / "lib" / "mestick_sg13g2_7t_slow_1p08V_125C.lib"


def test_a_missing_extracted_netlist_is_an_error(tmp_path, capsys):
    rc = g.main(["--template", str(ROOT / "templates" / "sg13g2_7t.toml"), "--netlists", str(tmp_path), "ICGP_1"])
    assert rc == 2
    assert "no extracted netlist" in capsys.readouterr().err
    with pytest.raises(g.IcgGlitchError, match="no extracted netlist"):
        g.bench([g.Case("ICGP_1", tmp_path / "ICGP_1.spice", "tt", tmp_path / "run", "sg13g2_7t")], jobs=1)


def test_the_7_track_height_offers_no_test_enable_gate():
    from mestick import template
    assert g.icg_names(template.load(ROOT / "templates" / "sg13g2_7t.toml")) == ["ICGP_1", "ICGP_2", "ICGN_1"]
    assert "ICGPT_1" in g.icg_names(template.load(ROOT / "templates" / "sg13g2_8t.toml"))
    rc = g.main(["--template", str(ROOT / "templates" / "sg13g2_7t.toml"), "ICGPT_1"])
    assert rc == 2
