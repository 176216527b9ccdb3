"""Known answers for the loop's measurements, and inputs that must fail."""

import numpy as np
import pytest

from pennant import measure

TREF = 4e-9


def clock(t, period, delay, vdd=0.7, edge=15e-12):
    """A trapezoid clock with finite edges: rising edges (at vdd/2) at delay + k*period."""
    phase = np.mod(t - delay + edge / 2, period)
    high = period / 2
    return vdd * np.clip(np.minimum(phase / edge, (high + edge - phase) / edge), 0, 1)


def waveforms(errors, dt=1e-12):
    """REF at k*Tref + 1 ns, FB lagging it by errors[k]; both sampled every dt."""
    t = np.arange(0, len(errors) * TREF + 1.5e-9, dt)
    ref = clock(t, TREF, 1e-9)
    fb = np.zeros_like(t)
    for k, error in enumerate(errors):
        window = (t >= 1e-9 + k * TREF - TREF / 2) & (t < 1e-9 + (k + 1) * TREF - TREF / 2)
        fb[window] = clock(t[window], TREF, 1e-9 + error)
    return t, ref, fb


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25) == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, rising=False) == pytest.approx([2.75])


def test_known_phase_error_and_its_sign():
    errors = np.full(30, 0.05 * TREF)  # FB lags REF by 5 % of Tref
    t, ref, fb = waveforms(errors)
    found = measure.phase_errors(measure.crossings(t, ref, 0.35), measure.crossings(t, fb, 0.35), TREF, t[-1])
    assert found == pytest.approx(errors, abs=0.5e-12)
    assert measure.settled_error_pct(found, TREF) == pytest.approx(5.0, abs=0.02)
    # The same error with FB leading comes out negative.
    t, ref, fb = waveforms(-errors)
    found = measure.phase_errors(measure.crossings(t, ref, 0.35), measure.crossings(t, fb, 0.35), TREF, t[-1])
    assert np.all(found < 0) and found == pytest.approx(-errors, abs=0.5e-12)


def test_settled_error_takes_the_peak_of_the_last_cycles_in_either_order():
    tail = np.zeros(40)
    tail[-3], tail[-10] = 0.01 * TREF, -0.03 * TREF
    assert measure.settled_error_pct(tail, TREF) == pytest.approx(3.0)
    swapped = tail.copy()  # the same two unequal errors in the other order
    swapped[-3], swapped[-10] = -0.03 * TREF, 0.01 * TREF
    assert measure.settled_error_pct(swapped, TREF) == pytest.approx(3.0)
    early = np.zeros(40)
    early[5] = 0.5 * TREF  # outside the last 20 cycles: not judged
    assert measure.settled_error_pct(early, TREF) == 0.0


def test_truncated_or_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.settled_error_pct(np.zeros(50), TREF, expected_cycles=75)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.txt", ["ref", "fb"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 0\n1e-12 0.1 1e-12 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(garbled, ["ref", "fb"])
    short = tmp_path / "short.txt"
    short.write_text("0 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(short, ["ref", "fb"])
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([], [1e-9], TREF)


def test_a_slipped_cycle_fails_rather_than_reads_small():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([0, TREF, 2 * TREF], [0.6 * TREF, 1.6 * TREF, 2.6 * TREF], TREF)
    with pytest.raises(measure.MeasureError):  # FB lost an edge: two REF edges pair with one FB edge
        measure.phase_errors([0, TREF, 2 * TREF], [0.1e-9, 1.49 * TREF], TREF)


def test_average_power_known_answer_and_sign():
    t = np.linspace(0, 10e-9, 1001)
    i = -1e-3 * (1 + np.sin(2 * np.pi * 1e9 * t))  # the source delivers 1 mA on average
    assert measure.average_power(t, i, 0.7, 0, 10e-9) == pytest.approx(0.7e-3, rel=1e-3)
    assert measure.average_power(t, -i, 0.7, 0, 10e-9) == pytest.approx(-0.7e-3, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, i, 0.7, 0, 20e-9)


def test_agreement_is_the_largest_gap_over_the_step():
    measured = np.array([0.4e-9, 0.3e-9, 0.1e-9])
    modelled = np.array([0.4e-9, 0.2e-9, 0.1e-9])
    assert measure.agreement_pct(measured, modelled, 0.4e-9) == pytest.approx(25.0)
    assert measure.agreement_pct(modelled, measured, 0.4e-9) == pytest.approx(25.0)
    with pytest.raises(measure.MeasureError):
        measure.agreement_pct(measured, modelled[:2], 0.4e-9)


def test_frequency_of_a_known_clock_and_a_dead_one():
    t = np.arange(0, 10e-9, 0.5e-12)
    v = clock(t, 1 / 4.1e9, 0.1e-9)
    assert measure.frequency(t, v, 0.35, 2e-9) == pytest.approx(4.1e9, rel=1e-4)
    assert measure.frequency(t, clock(t, 1 / 2.05e9, 0.1e-9), 0.35, 2e-9) == pytest.approx(2.05e9, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, np.full_like(t, 0.7), 0.35, 2e-9)
