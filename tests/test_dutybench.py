"""Known answers for the duty bench's measurement, and waveforms that must fail."""

import numpy as np
import pytest

from pennant import dutybench

VDD = 0.7
HALF = VDD / 2


def clock(freq, duty, stop, dt=0.5e-12, edge=10e-12, skew=0.0):
    """A trapezoid clock from 0 to VDD: rising ramps centred on k/freq, falling ramps centred
    duty/freq later, plus skew (s) on every falling edge."""
    t = np.arange(0.0, stop + dt / 2, dt)
    period = 1 / freq
    phase = np.mod(t, period)
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    rise_wrap = np.clip((phase - period + edge / 2) / edge, 0, 1)
    fall = np.clip((phase - duty * period - skew + edge / 2) / edge, 0, 1)
    return t, VDD * np.clip(rise - fall + rise_wrap, 0, 1)


def settling(freq, start, final, tau, stop, dt=0.5e-12, edge=10e-12):
    """A clock whose duty moves from start to final (0..1) with time constant tau (s)."""
    period = 1 / freq
    corners_t, corners_v = [0.0], [0.0]
    for k in range(1, int(stop / period) + 1):
        duty = final + (start - final) * np.exp(-k * period / tau)
        rise, fall = k * period, k * period + duty * period
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    t = np.arange(0.0, stop + dt / 2, dt)
    return t, np.interp(t, corners_t, corners_v)


def ringing(freq, final, amplitude, ring, tau, stop, dt=0.5e-12, edge=10e-12):
    """A clock whose duty rings about final (0..1): amplitude * exp(-t/tau) * cos(2 pi t/ring)."""
    period = 1 / freq
    corners_t, corners_v = [0.0], [0.0]
    for k in range(1, int(stop / period) + 1):
        time = k * period
        duty = final + amplitude * np.exp(-time / tau) * np.cos(2 * np.pi * time / ring)
        rise, fall = time, time + duty * period
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    t = np.arange(0.0, stop + dt / 2, dt)
    return t, np.interp(t, corners_t, corners_v)


# ---- known duty and skew
@pytest.mark.parametrize("duty", [0.40, 0.60])
def test_known_duty(duty):
    t, v = clock(4.5e9, duty, 20e-9)
    assert dutybench.duty_pct(t, v, HALF, 2e-9, 20e-9) == pytest.approx(100 * duty, abs=0.05)


def test_known_skew_between_edges():
    # 5 ps later falling edges at 4 GHz: 2 % more duty
    t, v = clock(4e9, 0.5, 20e-9, skew=5e-12)
    assert dutybench.duty_pct(t, v, HALF, 2e-9, 20e-9) == pytest.approx(52.0, abs=0.05)
    t, v = clock(4e9, 0.5, 20e-9, skew=-5e-12)
    assert dutybench.duty_pct(t, v, HALF, 2e-9, 20e-9) == pytest.approx(48.0, abs=0.05)


def test_swapped_edges_show():
    # the inverted clock has its rising and falling edges swapped: 40 % reads 60 %, never 40
    t, v = clock(3e9, 0.40, 20e-9)
    assert dutybench.duty_pct(t, VDD - v, HALF, 2e-9, 20e-9) == pytest.approx(60.0, abs=0.05)


def test_duty_is_not_the_period_ratio_of_half_the_rate():
    # a clock at half the rate with the same high time: 20 %, not 40 %
    t, v = clock(1.5e9, 0.20, 40e-9)
    assert dutybench.duty_pct(t, v, HALF, 2e-9, 40e-9) == pytest.approx(20.0, abs=0.05)


def test_each_cycle():
    t, v = clock(3e9, 0.45, 10e-9, skew=1e-12)
    starts, duties, periods = dutybench.cycles(t, v, HALF)
    assert np.allclose(periods, 1 / 3e9, rtol=1e-4)
    assert np.allclose(duties, 45.3, atol=0.05)
    assert np.allclose(np.diff(starts), 1 / 3e9, rtol=1e-4)


# ---- settling
@pytest.mark.parametrize("start", [0.40, 0.60])
def test_settled_duty_from_either_side(start):
    # duty moves from 40 (or 60) % to 50 % with 20 ns: within 0.5 % from 20 ns x ln(10/0.5) = 60 ns
    t, v = settling(4e9, start, 0.50, 20e-9, 200e-9)
    duty, settle = dutybench.settled_duty(t, v, HALF, 200e-9)
    assert duty == pytest.approx(50.0, abs=0.05)
    assert 55e-9 < settle < 65e-9


def test_power_up_cycle_counts_as_unsettled():
    # a first cycle 1.4 periods long, then 50 %: settled at the second cycle
    t, v = clock(4e9, 0.5, 100e-9)
    period = 1 / 4e9
    v = np.where(t < 1.3 * period, np.where(t < 0.6 * period, 0.0, VDD), v)
    duty, settle = dutybench.settled_duty(t, v, HALF, 100e-9)
    assert duty == pytest.approx(50.0, abs=0.05)
    assert settle == pytest.approx(2 * period, rel=0.02)
    with pytest.raises(dutybench.DutyError):
        dutybench.cycles(t, v, HALF)


def test_settle_time_picks_the_last_cycle_off_in_both_orders():
    starts = np.arange(10) * 1e-9
    assert dutybench.settle_time(starts, [60, 50, 50, 50, 49, 50, 50, 50, 50, 50], 50.0) == pytest.approx(5e-9)
    assert dutybench.settle_time(starts, [50, 50, 50, 50, 49, 50, 50, 50, 50, 60][::-1], 50.0) == pytest.approx(6e-9)


def test_settled_from_the_first_cycle():
    assert dutybench.settle_time([0.0, 1e-9, 2e-9], [50.1, 49.9, 50.0], 50.0) == 0.0


@pytest.mark.parametrize("amplitude", [0.01, -0.01])
def test_ringing_duty_settles_at_the_last_swing_out(amplitude):
    # 1 % ringing, 40 ns period, 40 ns decay: the swing near 20 ns still reaches 0.5 % until
    # about 23 ns, and by 200 ns the mean lies within 0.01 % of 50
    t, v = ringing(4e9, 0.50, amplitude, 40e-9, 40e-9, 200e-9)
    duty, settle = dutybench.settled_duty(t, v, HALF, 200e-9)
    assert duty == pytest.approx(50.0, abs=0.01)
    assert settle == pytest.approx(23e-9, abs=0.5e-9)


@pytest.mark.parametrize("amplitude", [0.01, -0.01])
def test_ringing_inside_the_window_fails(amplitude):
    # the same ringing cut at 100 ns: the window's halves differ by about 0.12 %
    t, v = ringing(4e9, 0.50, amplitude, 40e-9, 40e-9, 100e-9)
    with pytest.raises(dutybench.DutyError, match="not settled"):
        dutybench.settled_duty(t, v, HALF, 100e-9)


def test_unsettled_duty_fails():
    # still moving in the last 30 ns
    t, v = settling(4e9, 0.40, 0.50, 80e-9, 150e-9)
    with pytest.raises(dutybench.DutyError):
        dutybench.settled_duty(t, v, HALF, 150e-9)


def test_last_cycle_off_fails():
    with pytest.raises(dutybench.DutyError):
        dutybench.settle_time([0.0, 1e-9, 2e-9], [50.0, 50.0, 52.0], 50.0)


# ---- missing or garbled input
def test_truncated_waveform_fails():
    t, v = clock(4e9, 0.5, 12e-9)
    with pytest.raises(dutybench.DutyError, match="truncated"):
        dutybench.duty_pct(t, v, HALF, 2e-9, 20e-9)
    with pytest.raises(dutybench.DutyError, match="truncated"):
        dutybench.settled_duty(t, v, HALF, 20e-9)


def test_too_few_cycles_fail():
    t, v = clock(4e9, 0.5, 20e-9)
    with pytest.raises(dutybench.DutyError):
        dutybench.duty_pct(t, v, HALF, 2e-9, 5e-9)


def test_stuck_clock_fails():
    t = np.arange(0.0, 20e-9, 1e-12)
    with pytest.raises(dutybench.DutyError):
        dutybench.duty_pct(t, np.full_like(t, VDD), HALF, 2e-9, 20e-9)


def test_missing_edge_fails():
    t, v = clock(4e9, 0.5, 20e-9)
    period = 1 / 4e9
    hole = (t > 10 * period + 0.3 * period) & (t < 11 * period + 0.3 * period)
    v = v.copy()
    v[hole] = VDD  # high through one falling and one rising edge
    with pytest.raises(dutybench.DutyError, match="missing or extra"):
        dutybench.cycles(t, v, HALF)


def test_extra_edge_fails():
    t, v = clock(4e9, 0.5, 20e-9)
    period = 1 / 4e9
    glitch = (t > 10 * period + 0.2 * period) & (t < 10 * period + 0.25 * period)
    v = v.copy()
    v[glitch] = 0.0  # a glitch inside a high time
    with pytest.raises(dutybench.DutyError, match="missing or extra"):
        dutybench.cycles(t, v, HALF)


def test_mismatched_settle_input_fails():
    with pytest.raises(dutybench.DutyError):
        dutybench.settle_time([0.0, 1e-9, 2e-9], [50.0, 50.0], 50.0)


# ---- the source
def test_source_crossings_are_dutyin_apart():
    # PULSE's mid-level crossings: rising at edge/2, falling at edge + width + edge/2
    line = dutybench.source("inp", 4e9, 0.4).split("\n")[0]
    words = line.split("PULSE(")[1].rstrip(")").split()
    edge, width, period = float(words[3]), float(words[5]), float(words[6])
    assert (edge + width) / period == pytest.approx(0.4, rel=1e-6)
    assert period == pytest.approx(0.25e-9)


def test_source_without_room_fails():
    with pytest.raises(dutybench.BlockError):
        dutybench.source("inp", 4e9, 0.15)
