"""Known answers for the spur bench's measurement, and waveforms that must fail."""

import math

import numpy as np
import pytest

from pennant import spurbench
from pennant.spurbench import FREF, TREF, SpurError

VLOCK = 0.35


def grid(stop, step=2e-12, seed=3):
    """Uneven sample times from 0 to stop, as a simulator's accepted points."""
    steps = np.random.default_rng(seed).uniform(0.5 * step, 1.5 * step, int(2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def ripple(t, tones=(), drift=0.0):
    """VCTRL at the lock voltage with tones [(harmonic, peak V, phase rad)] and a drift (V/s)."""
    v = VLOCK + drift * t
    for harmonic, peak, phase in tones:
        v = v + peak * np.cos(2 * np.pi * harmonic * FREF * t + phase)
    return v


# ---- tones of known level
def test_known_tones():
    t = grid(12 * TREF)
    v = ripple(t, [(1, 1e-3, 0.3), (3, 0.25e-3, -1.1)])
    found = spurbench.tones(t, v, FREF, 2 * TREF, 8)
    assert found[0] == pytest.approx(1e-3, rel=1e-3)
    assert found[1] < 1e-6
    assert found[2] == pytest.approx(0.25e-3, rel=1e-3)


def test_tone_at_the_wrong_harmonic_shows():
    t = grid(12 * TREF)
    found = spurbench.tones(t, ripple(t, [(2, 1e-3, 0.0)]), FREF, 2 * TREF, 8)
    assert found[0] < 1e-6 and found[2] < 1e-6
    assert found[1] == pytest.approx(1e-3, rel=1e-3)


def test_window_off_the_edges_still_whole_periods():
    # a window that starts between samples, a third of a period in
    t = grid(12 * TREF)
    found = spurbench.tones(t, ripple(t, [(1, 2e-3, 1.0)]), FREF, 2.33 * TREF, 6)
    assert found[0] == pytest.approx(2e-3, rel=1e-3)


def test_drift_is_taken_out():
    # 1 mV a period of ramp would read as 0.32 mV at the fundamental if it were left in
    t = grid(12 * TREF)
    found = spurbench.tones(t, ripple(t, [(1, 0.1e-3, 0.0)], drift=1e-3 / TREF), FREF, 2 * TREF, 8)
    assert found[0] == pytest.approx(0.1e-3, rel=1e-2)


def test_pulse_train_harmonics():
    # a train of 40 ps rectangles of 1 mV: each harmonic 2 A d sinc(k d)
    t = grid(12 * TREF, step=1e-12)
    width = 40e-12
    v = VLOCK + 1e-3 * (np.mod(t, TREF) < width)
    found = spurbench.tones(t, v, FREF, 2 * TREF, 8)
    duty = width / TREF
    for k, amplitude in zip(spurbench.HARMONICS, found):
        assert amplitude == pytest.approx(2e-3 * duty * abs(np.sinc(k * duty)), rel=0.03)


# ---- the sideband by narrowband FM
def test_known_sideband():
    # 1 mV at 250 MHz with 3 GHz/V: beta 0.012, sideband -44.437 dBc
    assert spurbench.sideband_dbc(1e-3, 3e9, 1) == pytest.approx(20 * math.log10(0.006), abs=1e-9)
    assert spurbench.sideband_dbc(1e-3, 3e9, 1) == pytest.approx(-44.437, abs=0.001)


def test_sideband_scales():
    base = spurbench.sideband_dbc(1e-3, 3e9, 1)
    assert spurbench.sideband_dbc(2e-3, 3e9, 1) - base == pytest.approx(6.0206, abs=1e-3)
    assert spurbench.sideband_dbc(1e-3, 6e9, 1) - base == pytest.approx(6.0206, abs=1e-3)
    assert spurbench.sideband_dbc(1e-3, 3e9, 2) - base == pytest.approx(-6.0206, abs=1e-3)


def test_waveform_to_sideband():
    t = grid(12 * TREF)
    found = spurbench.tones(t, ripple(t, [(1, 1e-3, 0.0), (2, 1e-3, 0.0)]), FREF, 2 * TREF, 8)
    first, second = (spurbench.sideband_dbc(a, 3e9, k) for k, a in zip((1, 2), found[:2]))
    assert first == pytest.approx(-44.437, abs=0.01)
    assert second == pytest.approx(-44.437 - 6.0206, abs=0.01)


@pytest.mark.parametrize("amplitude, kvco, harmonic", [
    (0.0, 3e9, 1), (-1e-3, 3e9, 1), (1e-3, -3e9, 1), (1e-3, 3e9, 0), (1e-3, 3e9, 1.5),
    (float("nan"), 3e9, 1), (1e-3, float("inf"), 1), (None, 3e9, 1), (1.0, 3e9, 1)])
def test_sideband_refuses(amplitude, kvco, harmonic):
    with pytest.raises(SpurError):
        spurbench.sideband_dbc(amplitude, kvco, harmonic)


# ---- truncated, garbled and missing waveforms
def test_window_longer_than_the_waveform_fails():
    t = grid(9.5 * TREF)
    with pytest.raises(SpurError, match="truncated"):
        spurbench.tones(t, ripple(t), FREF, 2 * TREF, 8)


def test_window_before_the_waveform_fails():
    t = grid(12 * TREF)
    t, v = t[t > 3 * TREF], ripple(t)[t > 3 * TREF]
    with pytest.raises(SpurError, match="truncated"):
        spurbench.tones(t, v, FREF, 2 * TREF, 8)


@pytest.mark.parametrize("cycles", [7.5, 0, 1, -4, True])
def test_not_whole_periods_fail(cycles):
    t = grid(12 * TREF)
    with pytest.raises(SpurError, match="whole number"):
        spurbench.tones(t, ripple(t), FREF, 2 * TREF, cycles)


def test_garbled_waveforms_fail():
    t = grid(12 * TREF)
    v = ripple(t)
    bad = v.copy()
    bad[100] = np.nan
    backwards = t.copy()
    backwards[50], backwards[51] = backwards[51], backwards[50]
    for args in [(t, bad), (t, v[:-1]), (backwards, v), ([], []), (t[:1], v[:1]), (np.vstack([t, t]), np.vstack([v, v]))]:
        with pytest.raises(SpurError):
            spurbench.tones(*args, FREF, 2 * TREF, 8)


# ---- settledness
def edges(count, offset):
    ref = START + TREF * np.arange(count)
    return ref, ref + offset


START = 1e-9


def test_half_figures_known():
    t = grid(12 * TREF)
    v = ripple(t, [(1, 1e-3, 0.0)], drift=0.0) + np.where(t >= START + 4 * TREF, 0.2e-3, 0.0)
    ref, fb = edges(12, 3e-12)
    fb[4:] += 1e-12
    (offset_a, mean_a), (offset_b, mean_b) = spurbench.half_figures(t, v, ref, fb, START, 8)
    assert offset_a == pytest.approx(3e-12, abs=1e-16)
    assert offset_b == pytest.approx(4e-12, abs=1e-16)
    assert mean_a == pytest.approx(VLOCK, abs=1e-7)
    assert mean_b == pytest.approx(VLOCK + 0.2e-3, abs=1e-7)


@pytest.mark.parametrize("early, late", [((0.0, 0.35), (1e-12, 0.35)), ((1e-12, 0.35), (0.0, 0.35)),
                                         ((0.0, 0.35), (0.0, 0.3502)), ((0.0, 0.3502), (0.0, 0.35))])
def test_unsettled_halves_fail_in_either_order(early, late):
    with pytest.raises(SpurError, match="not settled"):
        spurbench.check_settled([early, late])


def test_settled_halves_pass():
    spurbench.check_settled([(2e-12, 0.35), (2.3e-12, 0.35005)])


def test_undecided_halves_fail():
    with pytest.raises(SpurError):
        spurbench.check_settled([(float("nan"), 0.35), (0.0, 0.35)])


def test_half_figures_need_the_edges():
    t = grid(12 * TREF)
    ref, fb = edges(12, 2e-12)
    with pytest.raises(SpurError, match="REF edges"):
        spurbench.half_figures(t, ripple(t), ref[:6], fb, START, 8)
    with pytest.raises(SpurError):
        spurbench.half_figures(t, ripple(t), ref, fb[:3], START, 8)
    with pytest.raises(SpurError, match="halves"):
        spurbench.half_figures(t, ripple(t), ref, fb, START, 7)
    with pytest.raises(SpurError, match="truncated"):
        spurbench.half_figures(t[t < 7 * TREF], ripple(t)[t < 7 * TREF], ref, fb, START, 8)


# ---- the pump's current inside the reset pulse
def test_pulse_current_known():
    t = np.arange(0, 2e-9, 1e-12)
    up = np.where((t > 0.5e-9) & (t < 0.6e-9), 0.7, 0.0) + np.where((t > 1.5e-9) & (t < 1.58e-9), 0.7, 0.0)
    dn = np.where((t > 0.57e-9) & (t < 0.6e-9), 0.7, 0.0) + np.where((t > 1.55e-9) & (t < 1.58e-9), 0.7, 0.0)
    current = np.where(up > 0.35, 20e-6, 1e-6)
    current[(t > 1.55e-9) & (t < 1.58e-9)] = 15e-6
    pulses = spurbench.reset_pulses(t, up, dn, 0.35, 0, 2e-9)
    assert len(pulses) == 2
    assert pulses[0][1] - pulses[0][0] == pytest.approx(29e-12, abs=1.5e-12)
    # the second pulse is the weaker: 15 uA at its peak; 50 ps at 20 uA, 30 ps at 15 uA and 70 ps
    # at 1 uA within 60 ps either side of it (1.52 fC), against 1.86 fC for the first
    for order in (pulses, pulses[::-1]):
        peak, charge = spurbench.pulse_current(t, current, order)
        assert peak == pytest.approx(15e-6)
        assert charge == pytest.approx(1.52e-15, rel=0.03)


def test_pulse_current_needs_samples():
    t = np.arange(0, 2e-9, 10e-12)
    with pytest.raises(SpurError, match="no current sample"):
        spurbench.pulse_current(t, np.ones_like(t), [(0.501e-9, 0.505e-9)])
    with pytest.raises(SpurError, match="truncated"):
        spurbench.pulse_current(t, np.ones_like(t), [(1.97e-9, 1.985e-9)])


def test_no_reset_pulse_fails():
    t = np.arange(0, 2e-9, 1e-12)
    up = np.where((t > 0.5e-9) & (t < 0.6e-9), 0.7, 0.0)
    with pytest.raises(SpurError, match="no reset pulse"):
        spurbench.reset_pulses(t, up, np.zeros_like(t), 0.35, 0, 2e-9)


# ---- the oscillator's lock point
def test_lock_point_known():
    levels = [0.25, 0.35, 0.45]
    freqs = [4.0e9 + 3e9 * (v - 0.35) + 2e9 * (v - 0.35) ** 2 for v in levels]
    vlock, kvco = spurbench.lock_point(levels, freqs, 4.15e9)
    dv = vlock - 0.35
    assert 4.0e9 + 3e9 * dv + 2e9 * dv ** 2 == pytest.approx(4.15e9, rel=1e-9)
    assert kvco == pytest.approx(3e9 + 4e9 * dv, rel=1e-9)


def test_lock_point_cubic():
    levels = [0.2, 0.3, 0.4, 0.5]

    def f(v):
        return 4.0e9 + 3e9 * (v - 0.35) + 2e9 * (v - 0.35) ** 2 - 8e9 * (v - 0.35) ** 3

    vlock, kvco = spurbench.lock_point(levels, [f(v) for v in levels], 4.2e9)
    dv = vlock - 0.35
    assert f(vlock) == pytest.approx(4.2e9, rel=1e-9)
    assert kvco == pytest.approx(3e9 + 4e9 * dv - 24e9 * dv ** 2, rel=1e-6)


def test_lock_point_outside_fails():
    with pytest.raises(SpurError, match="outside"):
        spurbench.lock_point([0.25, 0.35, 0.45], [3.7e9, 4.0e9, 4.3e9], 4.5e9)
    with pytest.raises(SpurError):
        spurbench.lock_point([0.25, 0.35, 0.45], [4.3e9, 4.0e9, 3.7e9], 4.0e9)


# ---- FB's edges inside the step marks
def test_marked_edges_pass():
    ref, fb = edges(12, -8e-12)
    spurbench.check_marked(ref, fb)


@pytest.mark.parametrize("offset", [-45e-12, 25e-12])
def test_edges_outside_the_marks_fail(offset):
    ref, fb = edges(12, -8e-12)
    fb[5] = ref[5] + offset
    with pytest.raises(SpurError, match="outside the step marks"):
        spurbench.check_marked(ref, fb)


def test_marks_cover_each_ref_edge():
    points = [float(word) for word in spurbench.marks(3 * TREF + START).split()]
    times = np.array(points[0::2])
    assert np.all(np.diff(times) > 0)
    for k in range(6):
        edge = START + k * TREF / 2
        inside = times[(times >= edge - spurbench.MARK_EARLY - 1e-15) & (times <= edge + spurbench.MARK_LATE + 1e-15)]
        assert inside[0] == pytest.approx(edge - spurbench.MARK_EARLY)
        assert inside[-1] == pytest.approx(edge + spurbench.MARK_LATE)
        assert np.max(np.diff(inside)) <= spurbench.MARK_STEP * (1 + 1e-9)


# ---- the oscillator's rate over a window
def square(freq, stop, step=1e-12, change_at=None, factor=1.0):
    t = np.arange(0, stop, step)
    phase = freq * t if change_at is None else np.where(t < change_at, freq * t, freq * change_at + factor * freq * (t - change_at))
    return t, 0.35 * (1 + np.tanh(20 * np.sin(2 * np.pi * phase)))


def test_rate_known():
    t, v = square(4e9, 5e-9)
    assert spurbench.rate(t, v, 0.35, 1e-9, 4e-9) == pytest.approx(4e9, rel=1e-4)


@pytest.mark.parametrize("factor", [1.02, 0.98])
def test_rate_unsettled_fails(factor):
    t, v = square(4e9, 5e-9, change_at=2.5e-9, factor=factor)
    with pytest.raises(SpurError, match="not settled"):
        spurbench.rate(t, v, 0.35, 1e-9, 4e-9)


def test_rate_short_window_is_a_measure_error():
    t, v = square(4e9, 5e-9)
    with pytest.raises(spurbench.measure.MeasureError):
        spurbench.rate(t, v, 0.35, 1e-9, 1.5e-9)
