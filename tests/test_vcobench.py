"""Known answers for the vco bench's measurements, and inputs that must fail."""

import math

import numpy as np
import pytest

from pennant import blocks, measure, vcobench


def sine(freq, stop, dt=2e-12, vdd=0.7, delay=0.0):
    t = np.arange(0.0, stop, dt)
    return t, vdd / 2 * (1 + np.sin(2 * math.pi * freq * (t - delay)))


def chirp(f_start, f_end, stop, dt=2e-12, vdd=0.7):
    t = np.arange(0.0, stop, dt)
    phase = 2 * math.pi * (f_start * t + (f_end - f_start) * t ** 2 / (2 * stop))
    return t, vdd / 2 * (1 + np.sin(phase))


def table(centres, tuning=0.2):
    """Bands with the given centres (Hz), each spanning +-tuning/2 around its centre."""
    return {band: [f * (1 - tuning / 2), f, f * (1 + tuning / 2)] for band, f in enumerate(centres)}


# ---- frequency from crossings
def test_frequency_known_answer():
    t, v = sine(3.7e9, 4e-9)
    assert blocks.window_frequency(t, v, 0.35, 1e-9, 4e-9) == pytest.approx(3.7e9, rel=1e-4)


def test_frequency_is_not_half_or_double():
    t, v = sine(1.5e9, 6e-9)
    found = measure.frequency(t, v, 0.35, 0.0)
    assert found == pytest.approx(1.5e9, rel=1e-4)
    assert abs(found / 3.0e9 - 1) > 0.4 and abs(found / 0.75e9 - 1) > 0.4


def test_frequency_of_a_run_cut_short_fails():
    t, v = sine(3.0e9, 0.8e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, v, 0.35, 0.0)


def test_frequency_of_a_flat_line_fails():
    t = np.arange(0.0, 3e-9, 2e-12)
    with pytest.raises(measure.MeasureError):
        blocks.window_frequency(t, np.full_like(t, 0.7), 0.35, 0.0, 3e-9)


def test_unsettled_window_fails():
    t, v = chirp(3.0e9, 3.6e9, 3e-9)
    with pytest.raises(blocks.BlockError):
        blocks.window_frequency(t, v, 0.35, 0.0, 3e-9)


# ---- band table
def test_overlap_known_answer():
    assert vcobench.overlap_pct([4.0e9, 4.4e9, 4.8e9], [3.6e9, 4.0e9, 4.4e9]) == pytest.approx(100.0)


def test_gap_between_bands_is_negative():
    assert vcobench.overlap_pct([4.0e9, 4.4e9, 4.8e9], [3.5e9, 3.7e9, 3.9e9]) == pytest.approx(-100 * 0.1 / 0.7)


def test_overlap_with_bands_swapped_fails():
    with pytest.raises(vcobench.TableError):
        vcobench.overlap_pct([3.6e9, 4.0e9, 4.4e9], [4.0e9, 4.4e9, 4.8e9])


def test_table_with_a_missing_band_fails():
    found = table([5e9, 4.5e9, 4e9, 3.6e9, 3.2e9, 2.9e9, 2.6e9, 2.3e9])
    del found[5]
    with pytest.raises(vcobench.TableError):
        vcobench.band_table(found)


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -3e9])
def test_table_with_a_garbled_frequency_fails(bad):
    found = table([5e9, 4.5e9, 4e9, 3.6e9, 3.2e9, 2.9e9, 2.6e9, 2.3e9])
    found[3][1] = bad
    with pytest.raises(vcobench.TableError):
        vcobench.band_table(found)


def test_table_with_a_short_row_fails():
    found = table([5e9, 4.5e9, 4e9, 3.6e9, 3.2e9, 2.9e9, 2.6e9, 2.3e9])
    found[2] = found[2][:2]
    with pytest.raises(vcobench.TableError):
        vcobench.band_table(found)


def test_table_out_of_band_order_fails():
    found = table([5e9, 4.5e9, 3.6e9, 4e9, 3.2e9, 2.9e9, 2.6e9, 2.3e9])
    with pytest.raises(vcobench.TableError):
        vcobench.band_table(found)


# ---- Kvco/f, drift, the drift band
def test_kvco_over_f_known_answer():
    assert vcobench.kvco_over_f([4e9, 4e9 * math.exp(0.09), 4e9 * math.exp(0.18)]) == pytest.approx(0.6)


def test_kvco_over_f_sign():
    assert vcobench.kvco_over_f([4.4e9, 4.2e9, 4.0e9]) < 0


def test_drift_known_answer_and_sign():
    assert vcobench.drift_pct(4.0e9, 4.1e9) == pytest.approx(2.5)
    assert vcobench.drift_pct(4.1e9, 4.0e9) == pytest.approx(-100 * 0.1 / 4.1)


def test_drift_of_a_missing_frequency_fails():
    with pytest.raises(vcobench.TableError):
        vcobench.drift_pct(0.0, 4.0e9)


def test_nearest_band_either_order():
    assert vcobench.nearest_band(table([4.3e9, 3.9e9])) == 1
    assert vcobench.nearest_band(table([3.9e9, 3.5e9])) == 0
    assert vcobench.nearest_band(table([4.5e9, 4.1e9, 3.7e9])) == 1
