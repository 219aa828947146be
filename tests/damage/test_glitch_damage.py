"""The glitch bench's damage case (the `clkswitch` stage runs this file): a plain CKMUX2_1, extracted,
in place of the clock switch must fail the bench on its first toggles already (a simulation error does
not count)."""
from faults import height
from mestick import BUILD, damage, glitch


def test_a_plain_mux_in_place_of_the_switch_fails(tmp_path):
    t = height()
    mux = BUILD / t.name / "pex" / "CKMUX2_1.spice"
    assert mux.is_file(), f"no extracted {mux}: run `python -m mestick.extract CKMUX2_1`"
    (r,), _runs = glitch.bench([(mux, "tt", tmp_path / "damage_CKMUX2_1_tt", 1, glitch.DAMAGE_TOGGLES)], jobs=1)
    caught = not r["ok"] and not any(p.startswith("error:") for p in r["problems"])
    damage.record("CKMUX2_1 in place of CLKSWITCH", "glitch bench", caught, t.name, "; ".join(r["problems"][:2]))
    assert caught, f"a plain CKMUX2_1 passed the glitch bench: {r}"
