"""The ICG glitch bench's damage case (the `icg-glitch` stage runs this file): a copy of the extracted
ICGP_1 whose enable latch is always open (faults.latch_always_open: the input stage's clock devices always
on, the keeper's always off, as while CLK = 0) lets E through while GCLK is on, and must fail the bench on
its pulse, gated-cycle or function criteria (a simulation error does not count). The undamaged netlist, on
the same toggles, must pass: the failure is the damage's."""
from faults import height, latch_always_open
from mestick import BUILD, damage, icg_glitch
from mestick.icg_glitch import Case, Toggle

# E rises, then falls, in the middle of CLK's active phase (the latch shut, far from the setup/hold window)
TOGGLES = (Toggle("E", True, icg_glitch.PERIOD / 4), Toggle("E", False, icg_glitch.PERIOD / 4))


def test_an_always_open_latch_fails_the_icg_glitch_bench(tmp_path):
    t = height()
    src = BUILD / t.name / "pex" / "ICGP_1.spice"
    assert src.is_file(), f"no extracted {src}: run `make extract`"
    bad = tmp_path / "ICGP_1.spice"
    text, changed = latch_always_open(src.read_text())
    assert len(changed) >= 4, changed               # the input stage's and the keeper's clock NMOS and PMOS
    bad.write_text(text)
    good, r = icg_glitch.bench([Case("ICGP_1", src, "tt", tmp_path / "undamaged", t.name, TOGGLES),
                                Case("ICGP_1", bad, "tt", tmp_path / "damaged", t.name, TOGGLES)], jobs=2)
    assert good["ok"], f"the undamaged ICGP_1 fails the damage case's toggles: {good['problems']}"
    caught = not r["ok"] and r["failed"] > 0 and not any(p.startswith("error:") for p in r["problems"])
    damage.record("ICGP_1 latch open while GCLK is on", "ICG glitch bench", caught, t.name,
                  "; ".join(r["problems"][:2]))
    assert caught, f"an always-open latch passed the ICG glitch bench: {r['problems']}"
