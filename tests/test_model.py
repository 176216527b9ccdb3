"""The sampled loop model against answers worked out independently."""

import numpy as np
import pytest

from pennant import model

TREF = 4e-9


def loop(**changes):
    values = dict(r1=6.8e3, c1=64e-12, c2=3.2e-12, iup=22.5e-6, idn=22.5e-6, f0=4.0e9, v0=0.35,
                  kvco=0.6 * 4.0e9, n=16, tref=TREF)
    return model.Loop(**(values | changes))


def test_no_error_stays_no_error():
    errors = loop().run(40, 0.0)
    assert np.max(np.abs(errors)) < 1e-15


def test_first_cycle_matches_a_direct_integration():
    """One UP pulse of e0, then the phase moved over the next cycle, by fine Euler steps."""
    e0 = 0.1 * TREF
    m = loop()
    got = m.run(2, e0)
    dt, v1, v2, phase, t = 1e-14, 0.35, 0.35, 0.0, 0.0
    # From the REF edge at 0 to the next FB edge: the pump is on until the FB edge at e0.
    while True:
        current = m.iup if t < e0 else 0.0
        v2 += (current - (v2 - v1) / m.r1) / m.c2 * dt
        v1 += (v2 - v1) / m.r1 / m.c1 * dt
        t += dt
        if t >= e0:
            break
    while phase < m.n:  # cycles counted from the FB edge at e0; the next REF edge sets UP again
        f = m.f0 + m.kvco * (v2 - m.v0)
        phase += f * dt
        current = m.iup if t >= TREF else 0.0
        v2 += (current - (v2 - v1) / m.r1) / m.c2 * dt
        v1 += (v2 - v1) / m.r1 / m.c1 * dt
        t += dt
    expected = t - TREF
    assert got[0] == pytest.approx(e0, rel=1e-9)
    assert got[1] == pytest.approx(expected, abs=0.02e-12)
    assert got[1] < e0  # the UP pulse sped the oscillator: FB lags less


def test_phase_step_settles_with_the_right_sign_either_way():
    for sign in (1, -1):
        errors = loop().run(75, sign * 0.1 * TREF)
        assert np.sign(errors[1]) == sign
        assert abs(errors[-1]) < 0.02 * TREF
        assert abs(errors[10]) < abs(errors[0])


def test_a_frequency_offset_is_removed_by_the_type_two_loop():
    errors = loop(f0=4.0e9 * 1.002).run(600, 0.0)
    assert errors[5] < 0  # a fast oscillator makes FB lead
    assert abs(errors[-1]) < 0.05 * np.max(np.abs(errors))


def test_twice_the_pump_current_moves_the_first_correction_twice_as_far():
    e0 = 0.05 * TREF
    one = loop().run(2, e0)
    two = loop(iup=45e-6, idn=45e-6).run(2, e0)
    assert (e0 - two[1]) == pytest.approx(2 * (e0 - one[1]), rel=0.02)


def test_bandwidth_of_the_plan_values():
    bw, peaking = model.bandwidth(loop())
    assert 4.0e6 < bw < 7.0e6
    assert 0 < peaking < 1.5


def test_start_outside_half_a_period_is_refused():
    with pytest.raises(ValueError):
        loop().run(10, 0.6 * TREF)
