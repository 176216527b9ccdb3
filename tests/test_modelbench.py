"""The model bench's own measurement and table code against answers worked out by hand."""

import numpy as np
import pytest

from pennant import blocks, cosim, measure, model
from pennant import modelbench as mb


def clock(freqs, spans, step=1e-12):
    """A sine clock (0..0.7 V) running at freqs[k] for spans[k] seconds, phase continuous."""
    t = np.arange(0, sum(spans), step)
    edges = np.cumsum([0, *spans])
    f = np.select([(t >= a) & (t < b) for a, b in zip(edges[:-1], edges[1:])], freqs, freqs[-1])
    phase = np.cumsum(f) * step
    return t, 0.35 + 0.35 * np.sin(2 * np.pi * phase)


def test_settled_frequency_known_answer():
    t, v = clock([4.0e9], [6e-9])
    f, drift = mb.settled_frequency(t, v, 0.35, 2e-9, 4e-9)
    assert f == pytest.approx(4.0e9, rel=1e-4)
    assert abs(drift) < 1e-4


def test_settled_frequency_fails_on_a_step_inside_the_window():
    t, v = clock([4.0e9, 4.1e9], [3e-9, 3e-9])
    with pytest.raises(mb.TableError):
        mb.settled_frequency(t, v, 0.35, 2e-9, 4e-9)


def test_settled_frequency_fails_on_a_stopped_or_cut_clock():
    t = np.arange(0, 6e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        mb.settled_frequency(t, np.full_like(t, 0.7), 0.35, 2e-9, 4e-9)
    t, v = clock([4.0e9], [3e-9])
    with pytest.raises(measure.MeasureError):
        mb.settled_frequency(t, v, 0.35, 2e-9, 4e-9)


def test_nearest_band_both_orders():
    bands = [5.4e9, 4.9e9, 4.4e9, 4.0e9, 3.5e9, 3.2e9, 2.9e9, 2.6e9]
    assert mb.nearest_band(bands, 4.05e9) == 3
    assert mb.nearest_band(bands[::-1], 4.05e9) == 4
    assert mb.nearest_band(bands, 3.0e9) == 6
    with pytest.raises(mb.TableError):
        mb.nearest_band(bands[:7], 4e9)


def test_separable_vco_scales_one_curve():
    bands = [8.0, 7.0, 6.0, 5.0, 4.0, 3.0, 2.0, 1.0]
    shape = [0.5, 1.0, 2.0]  # at the reference level 1.0
    table = mb.separable_vco(bands, shape, 1)
    assert table[0] == pytest.approx([4.0, 8.0, 16.0])
    assert table[7] == pytest.approx([0.5, 1.0, 2.0])
    with pytest.raises(mb.TableError):  # a curve that falls with VCTRL (a swapped sign)
        mb.separable_vco(bands, shape[::-1], 1)
    with pytest.raises(mb.TableError):
        mb.separable_vco(bands[:7], shape, 1)


def test_dac_ratio_follows_the_parabola_through_three_points():
    vlb = np.linspace(0.40, 0.30, 128)  # VLB falls as the code's current rises
    f_of_vlb = lambda x: 4e9 * (1 - 2.0 * (x - 0.35) + 3.0 * (x - 0.35) ** 2)
    points = [vlb[0], vlb[64], vlb[127]]
    ratio = mb.dac_ratio(vlb, points, [f_of_vlb(x) for x in points])
    assert ratio[64] == pytest.approx(1.0)
    assert ratio[10] == pytest.approx(f_of_vlb(vlb[10]) / f_of_vlb(vlb[64]), rel=1e-9)
    assert ratio[127] > 1 > ratio[0]


def test_dac_ratio_fails_outside_the_measured_points_or_on_missing_input():
    vlb = np.linspace(0.40, 0.30, 128)
    with pytest.raises(mb.TableError):
        mb.dac_ratio(vlb, [0.39, vlb[64], 0.31], [3.6e9, 4e9, 4.3e9])
    with pytest.raises(mb.TableError):
        mb.dac_ratio(vlb[:60], [vlb[0], vlb[64], vlb[127]], [3.6e9, 4e9, 4.3e9])
    with pytest.raises(mb.TableError):
        mb.dac_ratio(np.where(np.arange(128) == 5, np.nan, vlb), [vlb[0], vlb[64], vlb[127]], [3.6e9, 4e9, 4.3e9])


def test_error_pct_sign():
    assert mb.error_pct(4.0e9, 4.04e9) == pytest.approx(1.0)
    assert mb.error_pct(4.04e9, 4.0e9) == pytest.approx(-0.990099, rel=1e-5)
    with pytest.raises(mb.TableError):
        mb.error_pct(0.0, 4e9)


def test_peak_error_takes_the_largest_magnitude_either_sign():
    tref = 4e-9
    assert mb.peak_error_pct([0.1e-9, -0.3e-9, 0.2e-9], tref) == pytest.approx(7.5)
    assert mb.peak_error_pct([-0.1e-9, 0.3e-9, -0.2e-9], tref) == pytest.approx(7.5)
    with pytest.raises(mb.TableError):
        mb.peak_error_pct([], tref)
    with pytest.raises(mb.TableError):
        mb.peak_error_pct([0.1e-9, float("nan")], tref)


def test_flags_raised_counts_only_the_loss_of_lock_bit():
    words = [cosim.LOCK, cosim.LOCK | cosim.LOL, cosim.LOCK | cosim.TRACKING, cosim.LOL, cosim.CAL_FAIL]
    assert mb.flags_raised(words) == 2
    assert mb.flags_raised(words[::-1]) == 2
    assert mb.flags_raised([cosim.LOCK] * 5) == 0
    with pytest.raises(mb.TableError):
        mb.flags_raised([])


def flat_tables(kvco_over_f=0.6, icp=22.5e-6):
    """Tables with f = 4 GHz x (1 + kvco_over_f (v - 0.35)) in every band, a flat pump."""
    levels = [0.0, 0.35, 0.7]
    curve = [4e9 * (1 + kvco_over_f * (v - 0.35)) for v in levels]
    return model.Tables(vdd_v=0.7, temps_c=[-40.0, 125.0], vco_vctrl_v=levels, vco_hz=[[curve] * 8] * 2,
                        dac_codes=[0, 127], dac_ratio=[[0.9, 1.1]] * 2, pump_vctrl_v=levels,
                        pump_up_a=[[icp] * 3] * 2, pump_dn_a=[[icp] * 3] * 2, r1_ohm=6.8e3, c1_f=64e-12, c2_f=3.2e-12,
                        dac_ref=64)


def test_loop_figures_against_the_linear_view():
    case = {"band": 3, "dac": 64, "icp": 3, "vctrl": 0.35, "temp": 25.0, "n": 16}
    bw, peaking, kvco_f = mb.loop_figures(flat_tables(), case)
    view = model.linear_view(22.5e-6, 6.8e3, 64e-12, 3.2e-12, 0.6 * 4e9, 16, 4e-9)
    assert kvco_f == pytest.approx(0.6, rel=1e-3)
    assert bw == pytest.approx(view["bw_hz"] / 1e6, rel=1e-3)
    assert peaking == pytest.approx(view["peaking_db"], abs=1e-3)
    assert 3 < bw < 9
    # twice the loop gain: a clearly wider loop; ICP code 7 is 12/8 of code 3
    wide, _, _ = mb.loop_figures(flat_tables(kvco_over_f=1.2), case)
    assert wide > 1.4 * bw
    stronger, _, _ = mb.loop_figures(flat_tables(), case | {"icp": 7})
    assert stronger > 1.2 * bw


def test_loop_figures_fail_outside_the_tables():
    case = {"band": 3, "dac": 64, "icp": 3, "vctrl": 0.75, "temp": 25.0, "n": 16}
    with pytest.raises(model.TableRangeError):
        mb.loop_figures(flat_tables(), case)
    with pytest.raises(model.TableRangeError):
        mb.loop_figures(flat_tables(), case | {"vctrl": 0.35, "temp": 130.0})


def divider_edges(ratios, periods, tck=1 / 4.5e9, slip=None):
    """CK edges every tck and FB edges every ratios[k] of them for periods[k] periods; slip
    (period index) drops one CK edge from that FB period's count, as a divider that counts one short."""
    ck, fb, segments, t, start = [], [], [], 0.0, 0.0
    index = 0
    for ratio, count in zip(ratios, periods):
        for _ in range(count):
            length = ratio - (1 if index == slip else 0)
            ck += [t + (k + 1) * tck for k in range(length)]
            t += length * tck
            fb.append(t)
            index += 1
        segments.append((start, t + tck / 2))
        start = t + tck / 2
    return np.array(ck), np.array(fb), segments


def test_divider_counts_known_answer_both_orders():
    ck, fb, segments = divider_edges([12, 18], [3, 3])
    assert mb.divider_counts(ck, fb, segments) == [12, 18]
    ck, fb, segments = divider_edges([18, 12], [3, 3])
    assert mb.divider_counts(ck, fb, segments) == [18, 12]


def test_divider_counts_sees_a_short_last_period():
    ck, fb, segments = divider_edges([12, 18], [3, 3], slip=5)
    assert mb.divider_counts(ck, fb, segments) == [12, 17]


def test_divider_counts_fails_without_a_whole_period():
    ck, fb, segments = divider_edges([12, 18], [3, 3])
    with pytest.raises(mb.TableError):
        mb.divider_counts(ck, fb[:4], segments)
    with pytest.raises(mb.TableError):
        mb.divider_counts(ck, np.array([]), segments)


def test_settled_frequency_fails_on_too_few_edges():
    t, v = clock([2.0e9], [6e-9])
    with pytest.raises(measure.MeasureError):  # rising edges at 2.5, 3.0 and 3.5 ns only
        mb.settled_frequency(t, v, 0.35, 2.1e-9, 3.6e-9)
    f, _ = mb.settled_frequency(t, v, 0.35, 2.1e-9, 4.2e-9)
    assert f == pytest.approx(2.0e9, rel=1e-4)


# ---- table windows sized from the run's own rate
@pytest.mark.parametrize("rate, runs", [(4.0e9, 1), (2.8e9, 2)])
def test_table_windows_planned_for_4ghz(rate, runs):
    """4.5 periods at 4 GHz hold four edges at 4 GHz, and too few at 2.8 GHz until resized."""
    calls = []

    def run(windows, steps, name):
        calls.append(name)
        return clock([rate], [windows[-1][1] + 1e-12], step=2e-12)

    found = blocks.sized_frequencies(run, "vco_t125", [7e-9, 1.3e-9], [mb.PERIODS / 4e9] * 2, ["a", "b"], 0.35,
                                     mb.table_frequency, mb.PERIODS)
    assert found.freqs == pytest.approx([rate] * 2, rel=1e-3) and len(calls) == runs


def test_a_table_point_still_moving_names_itself():
    t, v = clock([4.0e9, 4.1e9], [3e-9, 3e-9])
    with pytest.raises(mb.TableError, match="band 3 at VH"):
        mb.table_frequency(t, v, 0.35, 2e-9, 4e-9, "band 3 at VH")


def test_table_run_reports_its_resized_run(signoff_env, oscillator, monkeypatch):
    bench = mb.Bench()
    monkeypatch.setattr(bench, "reference_state", lambda *args: {})
    temps = []
    monkeypatch.setattr(mb.dacbench, "filter_points",
                        lambda bench, levels, temp: temps.append(temp) or [(0.37, 0.35)] * len(levels))
    made = oscillator(bench, 1.2e9)
    points = [(7, 0.30, 0.35), (7, 0.30, 0.43)]
    assert bench.table_run(points, -40.0, "bands_t-40") == pytest.approx([1.2e9] * 2, rel=1e-3)
    assert temps == [-40.0]  # the filters' start at the table's temperature, not the corner's
    assert [name for name, _ in made.runs] == ["bands_t-40", "bands_t-40_resized"]
    assert bench.report["resized_runs"] == 1


# ---- the detector's reset, the comparators' trips, the preset
def pulses(spans, step=0.5e-12, stop=4e-9):
    """0..0.7 V with a pulse (rise, fall) for each span, 10 ps edges."""
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for rise, fall in spans:
        v = np.maximum(v, np.clip(np.minimum((t - rise) / 10e-12, (fall - t) / 10e-12 + 1), 0, 1) * 0.7)
    return t, v


def test_pulse_width_known_answer():
    t, v = pulses([(1e-9, 1.032e-9), (3e-9, 3.5e-9)])
    assert mb.pulse_width(t, v, 0.35, 0.5e-9, 2e-9) == pytest.approx(32e-12, abs=0.2e-12)
    assert mb.pulse_width(t, v, 0.35, 2.5e-9, 3.9e-9) == pytest.approx(500e-12, abs=0.2e-12)
    with pytest.raises(mb.TableError):  # the pulse does not fall inside the window
        mb.pulse_width(t, v, 0.35, 2.5e-9, 3.2e-9)
    with pytest.raises(mb.TableError):
        mb.pulse_width(t, np.zeros_like(t), 0.35, 0.5e-9, 2e-9)


def test_reset_width_takes_the_shorter_pulse_either_way():
    assert mb.reset_width(82e-12, 32e-12, 50e-12) == pytest.approx(32e-12)
    assert mb.reset_width(33e-12, 83e-12, -50e-12) == pytest.approx(33e-12)
    with pytest.raises(mb.TableError):  # REF led but DN is the longer pulse: a swapped detector
        mb.reset_width(32e-12, 82e-12, 50e-12)
    with pytest.raises(mb.TableError):  # both short: phase-blind
        mb.reset_width(33e-12, 32e-12, 50e-12)
    with pytest.raises(mb.TableError):  # twice the skew
        mb.reset_width(132e-12, 32e-12, 50e-12)


def test_trip_level_known_answer_both_ways():
    up = np.linspace(0.428, 0.442, 15)  # 1 mV a cycle
    assert mb.trip_level(up, (up > 0.4348).astype(int), True) == pytest.approx(0.4345)
    down = up[::-1]
    assert mb.trip_level(down, (down > 0.4302).astype(int), False) == pytest.approx(0.4305)
    with pytest.raises(mb.TableError):  # starts past its trip
        mb.trip_level(up, np.ones(15, int), True)
    with pytest.raises(mb.TableError):  # never changes
        mb.trip_level(up, np.zeros(15, int), True)
    with pytest.raises(mb.TableError):
        mb.trip_level(up, np.zeros(14, int), True)


def test_comparator_figures_known_answer_and_swapped_trips():
    vh, vl, hyst_hi, hyst_lo = mb.comparator_figures(0.435, 0.425, 0.265, 0.275)
    assert (vh, vl) == pytest.approx((0.430, 0.270))
    assert (hyst_hi, hyst_lo) == pytest.approx((0.010, 0.010))
    vh, vl, hyst_hi, hyst_lo = mb.comparator_figures(0.436, 0.428, 0.262, 0.274)
    assert (hyst_hi, hyst_lo) == pytest.approx((0.008, 0.012))
    with pytest.raises(mb.TableError):
        mb.comparator_figures(0.425, 0.435, 0.265, 0.275)
    with pytest.raises(mb.TableError):
        mb.comparator_figures(0.435, 0.425, 0.275, 0.265)


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 200e-9, 20001)
    tau = 10e-9
    v = 0.35 * (1 - np.exp(-t / tau))
    v[-1] = 0.35
    assert mb.settle_time(t, v, 0.02) == pytest.approx(tau * np.log(50), rel=1e-3)
    assert mb.settle_time(t, 0.35 - v, 0.02) == pytest.approx(tau * np.log(50), rel=1e-3)
    with pytest.raises(mb.TableError):
        mb.settle_time(t, np.full_like(t, 0.35), 0.02)
    with pytest.raises(mb.TableError):
        mb.settle_time(t[:2], v[:2], 0.02)


def test_fit_preset_ohm_returns_the_resistance_it_was_made_with():
    settle = mb.preset_model_settle(160.0, 0.35, 6.8e3, 64e-12, 3.2e-12)
    assert 30e-9 < settle < 60e-9  # C1 through Rpre: about 4 time constants of 10 ns
    assert mb.fit_preset_ohm(settle, 0.35, 6.8e3, 64e-12, 3.2e-12) == pytest.approx(160.0, rel=1e-3)
    twice = mb.preset_model_settle(320.0, 0.35, 6.8e3, 64e-12, 3.2e-12)
    assert mb.fit_preset_ohm(twice, 0.35, 6.8e3, 64e-12, 3.2e-12) == pytest.approx(320.0, rel=1e-3)
    with pytest.raises(mb.TableError):
        mb.fit_preset_ohm(0.0, 0.35, 6.8e3, 64e-12, 3.2e-12)
    with pytest.raises(mb.TableError):  # faster than any resistance could settle it
        mb.fit_preset_ohm(1e-15, 0.35, 6.8e3, 64e-12, 3.2e-12)


def drifting_tables(drifts):
    """Bands at 5.6 GHz x 0.87^band at -40 C, each drifting by drifts[band] to 125 C."""
    levels = [0.0, 0.35, 0.7]
    cold = [[5.6e9 * 0.87 ** band * (1 + 0.8 * (v - 0.35)) for v in levels] for band in range(8)]
    hot = [[f * (1 + drifts[band]) for f in row] for band, row in enumerate(cold)]
    return model.Tables(vdd_v=0.7, temps_c=[-40.0, 125.0], vco_vctrl_v=levels, vco_hz=[cold, hot],
                        dac_codes=[0, 127], dac_ratio=[[0.9, 1.1]] * 2, pump_vctrl_v=levels,
                        pump_up_a=[[22e-6] * 3] * 2, pump_dn_a=[[22e-6] * 3] * 2, r1_ohm=6.8e3, c1_f=64e-12,
                        c2_f=3.2e-12, dac_ref=64)


def test_ramp_choice_takes_the_band_of_the_largest_drift_either_sign():
    flat = drifting_tables([0.0] * 8)
    bands = [mb.nearest_band([flat.vco(b, 64, 0.35, -40.0)[0] for b in range(8)], n * 250e6) for n in range(12, 19)]
    assert bands[0] != bands[-1]
    drifts = [0.0] * 8
    drifts[bands[0]] = -0.03  # N = 12's band
    n, band, drift = mb.ramp_choice(drifting_tables(drifts), range(12, 19))
    assert (n, band, drift) == (bands.index(bands[0]) + 12, bands[0], pytest.approx(3.0, rel=1e-6))
    drifts[bands[-1]] = 0.05  # N = 18's band, the other sign
    n, band, drift = mb.ramp_choice(drifting_tables(drifts), range(12, 19))
    assert (n, band, drift) == (bands.index(bands[-1]) + 12, bands[-1], pytest.approx(5.0, rel=1e-6))


# ---- tables at the corner's temperature alone
def test_tables_at_one_temperature(signoff_env, monkeypatch):
    (signoff_env / "cells.spice").write_text(".subckt lf VCTRL NC1 VSS\nR1 VCTRL NC1 {6.8k*rscale}\n"
                                             "C1 NC1 VSS {64p*cscale}\nC2 VCTRL VSS {3.2p*cscale}\n.ends lf\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff_env / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_RSCALE", "1")
    monkeypatch.setenv("SIGNOFF_CSCALE", "1")
    bench = mb.Bench()
    temps = []
    monkeypatch.setattr(bench, "dac_vlb", lambda temp: temps.append(temp) or np.linspace(0.40, 0.30, 128))
    monkeypatch.setattr(bench, "reference_state", lambda *args: {})

    def table_run(points, temp, name, expected=None):
        temps.append(temp)
        return [5.6e9 * 0.87 ** band * (1 + 0.8 * (vctrl - 0.35)) * (1 - (vlb - 0.35)) for band, vlb, vctrl in points]

    monkeypatch.setattr(bench, "table_run", table_run)
    levels = np.linspace(0, 0.7, 29)
    monkeypatch.setattr(bench, "pump_tables", lambda temp: temps.append(temp) or
                        (levels, np.full(29, 22e-6), np.full(29, 22e-6), [(5 + k) / 8 * 22e-6 for k in range(8)]))
    monkeypatch.setattr(bench, "parameters", lambda temps_asked: temps.extend(temps_asked) or
                        {"preset_ohm": [165.0], "preset_settle_s": [40e-9], "pfd_reset_s": [38e-12], "vh": [0.430],
                         "vl": [0.270], "hysteresis_v": [0.0095], "tap_vpre": [0.350], "tap_vl": [0.2707], "tap_vh": [0.4295]})
    monkeypatch.setattr(bench, "divider_run", lambda: [12, 18])
    tables = bench.tables(temps=(25.0,))
    assert set(temps) == {25.0}
    assert tables.temps_c == [25.0]
    assert np.shape(tables.vco_hz) == (1, 8, len(mb.VCTRL_LEVELS))
    assert np.shape(tables.dac_ratio) == (1, 128) and tables.dac_ratio[0][64] == pytest.approx(1.0)
    assert tables.vco(3, 64, 0.35, 25.0)[0] == pytest.approx(5.6e9 * 0.87 ** 3, rel=1e-3)
    assert tables.icp_ratio[0][3] == pytest.approx(1.0)
    assert tables.threshold("vh", 25.0) == pytest.approx(0.430)
    assert tables.at(tables.preset_ohm, 25.0) == pytest.approx(165.0)
    with pytest.raises(model.TableRangeError):
        tables.vco(3, 64, 0.35, 26.0)


def test_edge_choice_goes_the_way_that_drives_vctrl_out():
    # band 0 slower when hot: VCTRL rises toward VH on the way up
    drifts = [-0.01] + [0.0] * 6 + [0.002]
    way, start, end, band, vctrl, drift = mb.edge_choice(drifting_tables(drifts))
    assert (way, start, end, band) == ("up", -40.0, 125.0, 0)
    assert vctrl == pytest.approx(0.43 - mb.EDGE_MARGIN) and drift == pytest.approx(1.0, rel=1e-6)
    # band 0 faster when hot: the way down; band 7 faster and larger: the way up at VL
    drifts = [0.01] + [0.0] * 6 + [0.02]
    way, start, end, band, vctrl, drift = mb.edge_choice(drifting_tables(drifts))
    assert (way, band) == ("up", 7) and vctrl == pytest.approx(0.27 + mb.EDGE_MARGIN)
    drifts = [0.03] + [0.0] * 6 + [0.02]
    way, start, end, band, vctrl, drift = mb.edge_choice(drifting_tables(drifts))
    assert (way, start, end, band) == ("down", 125.0, -40.0, 0)
    with pytest.raises(mb.TableError):
        mb.edge_choice(drifting_tables([0.0] * 8))


# ---- FBYP's fall
def stepped(step, fall=4e-9, stop=8e-9, dt=1e-12):
    """A node at 0.3 V with a 20 ps ramp of `step` at `fall`."""
    t = np.arange(0, stop, dt)
    return t, 0.3 + step * np.clip((t - fall) / 20e-12, 0, 1)


@pytest.mark.parametrize("step", [+7e-6, -7e-6])
def test_node_step_known_answer_both_signs(step):
    assert mb.node_step(*stepped(step), 4e-9) == pytest.approx(step, rel=1e-3)


def test_node_step_fails_on_a_cut_wave():
    with pytest.raises(measure.MeasureError):
        mb.node_step(*stepped(7e-6, stop=6.5e-9), 4e-9)


def test_kick_share_known_answer_sign_and_gain():
    # f falls 2 % as the node falls 20 mV: a 10 uV rise of the node raises f by 1e-5
    assert mb.kick_share(10e-6, 0.40, 0.38, 4.0e9, 3.92e9) == pytest.approx(1e-5, rel=1e-9)
    assert mb.kick_share(-10e-6, 0.40, 0.38, 4.0e9, 3.92e9) == pytest.approx(-1e-5, rel=1e-9)
    assert mb.kick_share(10e-6, 0.40, 0.39, 4.0e9, 3.92e9) == pytest.approx(2e-5, rel=1e-9)  # half the span
    assert mb.kick_share(10e-6, 0.40, 0.38, 4.0e9, 4.08e9) == pytest.approx(-1e-5, rel=1e-9)  # f rises as it falls


@pytest.mark.parametrize("args", [(10e-6, 0.40, 0.4005, 4.0e9, 3.92e9), (float("nan"), 0.40, 0.38, 4.0e9, 3.92e9),
                                  (10e-6, 0.40, 0.38, 0.0, 3.92e9)])
def test_kick_share_fails_without_a_gain(args):
    with pytest.raises(mb.TableError):
        mb.kick_share(*args)


def test_node_drift_known_answer_and_a_cut_wave():
    t = np.arange(0, 40e-9, 1e-12)
    v = 0.3 + 1e6 * t  # 1 mV a ns
    assert mb.node_drift(t, v, 30e-9, 10e-9) == pytest.approx(10e-3, rel=1e-4)
    assert mb.node_drift(t, -v, 30e-9, 10e-9) == pytest.approx(-10e-3, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        mb.node_drift(t, v, 45e-9, 10e-9)


def test_table_run_gives_each_other_vlb_its_own_run(signoff_env, oscillator, monkeypatch):
    bench = mb.Bench()
    monkeypatch.setattr(bench, "reference_state", lambda *args: {})
    monkeypatch.setattr(mb.dacbench, "filter_points", lambda bench, levels, temp: [(0.37, 0.35)] * len(levels))
    made = oscillator(bench, 4.0e9)
    points = [(3, 0.30, 0.35), (3, 0.30, 0.43), (3, 0.33, 0.35), (3, 0.27, 0.35), (3, 0.33, 0.43)]
    assert bench.table_run(points, 25.0, "vco_t25") == pytest.approx([4.0e9] * 5, rel=1e-3)
    assert sorted(name for name, _ in made.runs) == ["vco_t25", "vco_t25_vlb1", "vco_t25_vlb2"]  # side by side


def test_far_ramp_goes_the_way_the_band_slows():
    flat = drifting_tables([0.0] * 8)
    band = mb.nearest_band([flat.vco(b, 64, 0.35, -40.0)[0] for b in range(8)], mb.RAMP_N * 250e6)
    drifts = [0.0] * 8
    drifts[band] = -0.02  # slower when hot
    assert mb.far_ramp_choice(drifting_tables(drifts)) == ("from_490mv_up", -40.0, 125.0)
    drifts[band] = +0.02
    assert mb.far_ramp_choice(drifting_tables(drifts)) == ("from_490mv_down", 125.0, -40.0)
