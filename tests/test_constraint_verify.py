"""The characterizer's constraint margins: every reported margin passes at full accuracy (SPICE_OPTIONS);
a margin the default-accuracy bisection placed a little inside the flip is moved up, step by step, and a
lane that never passes refuses the cell (mestick/characterize.py, VERIFY_STEPS)."""
from types import SimpleNamespace

import pytest

from mestick import characterize as ch

STEP = 4.0 / 2 ** ch.BISECT_STEPS


def _probes(n):
    return [ch.Probe(key=("setup", "rise", i, 0), waves_at=None, out="GCLK", goes=False, out_old=0) for i in range(n)]


def _run(flips, calls):
    """A fake full-accuracy run: lane i holds still (passes) at margins >= flips[i]."""
    def run(ms, options):
        calls.append((list(ms), options))
        return [{"max": 0.0 if m >= f - 1e-12 else 1.0, "min": 0.0} for m, f in zip(ms, flips)]
    return run


CTX = SimpleNamespace(spec=SimpleNamespace(name="ICGP_1"), corner=SimpleNamespace(name="slow_1p08V_125C"))


def test_margins_that_pass_at_full_accuracy_are_kept():
    calls = []
    got = ch.verified(_probes(3), [0.1, 0.2, 0.3], [None] * 3, STEP, _run([0.1, 0.2, 0.3], calls), CTX)
    assert got == [0.1, 0.2, 0.3] and len(calls) == 1 and calls[0][1] == ch.SPICE_OPTIONS


@pytest.mark.parametrize("k", [1, ch.VERIFY_STEPS])
def test_one_lane_inside_the_flip_moves_up_alone(k):
    """One lane of three fails at full accuracy k steps short of its flip: it alone moves up k steps."""
    calls = []
    flips = [0.1, 0.2 + k * STEP - 1e-6, 0.3]
    got = ch.verified(_probes(3), [0.1, 0.2, 0.3], [None] * 3, STEP, _run(flips, calls), CTX)
    assert got[0] == 0.1 and got[2] == 0.3 and abs(got[1] - (0.2 + k * STEP)) < 1e-9 and len(calls) == k + 1


def test_a_lane_past_the_verify_steps_refuses_the_cell():
    flips = [0.1, 0.2 + (ch.VERIFY_STEPS + 1) * STEP - 1e-6]
    with pytest.raises(ch.CharacterizeError, match="full accuracy"):
        ch.verified(_probes(2), [0.1, 0.2], [None] * 2, STEP, _run(flips, []), CTX)


def test_published_constraints_are_guarded_later_by_one_bisection_step():
    """mestick/liberty.py: setup, hold, recovery and removal one bisection step later (the conservative
    side); min pulse width and anything else as characterized."""
    from mestick import liberty
    vals = [[0.1, -0.05], [0.0, 0.2]]
    assert abs(liberty.CONSTRAINT_GUARD - STEP) < 1e-12
    for kind in ("setup_rising", "hold_falling", "recovery_rising", "removal_rising"):
        got = liberty.published(kind, vals)
        assert all(abs(g - (v + STEP)) < 1e-6 for gr, vr in zip(got, vals) for g, v in zip(gr, vr))
    assert liberty.published("min_pulse_width", vals) == vals
