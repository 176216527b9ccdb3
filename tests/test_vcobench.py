"""Known answers for the vco bench's measurements, and inputs that must fail."""

import math
import re

import numpy as np
import pytest

from conftest import Oscillator
from pennant import blocks, measure, spice, vcobench


def sine(freq, stop, dt=2e-12, vdd=0.7, delay=0.0):
    t = np.arange(0.0, stop, dt)
    return t, vdd / 2 * (1 + np.sin(2 * math.pi * freq * (t - delay)))


def chirp(f_start, f_end, stop, dt=2e-12, vdd=0.7):
    t = np.arange(0.0, stop, dt)
    phase = 2 * math.pi * (f_start * t + (f_end - f_start) * t ** 2 / (2 * stop))
    return t, vdd / 2 * (1 + np.sin(phase))


def table(centres, tuning=0.2):
    """Bands with the given centres (Hz), each spanning +-tuning/2 around its centre."""
    return {band: [f * (1 - tuning / 2), f * (1 + tuning / 2)] for band, f in enumerate(centres)}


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
def test_centre_is_the_middle_of_the_range():
    assert vcobench.centre([3.6e9, 4.4e9]) == pytest.approx(4.0e9)


def test_overlap_known_answer():
    assert vcobench.overlap_pct([4.0e9, 4.8e9], [3.6e9, 4.4e9]) == pytest.approx(100.0)
    assert vcobench.overlap_pct([4.0e9, 4.8e9], [3.7e9, 4.1e9]) == pytest.approx(100 * 0.1 / 0.5)


def test_gap_between_bands_is_negative():
    assert vcobench.overlap_pct([4.0e9, 4.8e9], [3.5e9, 3.9e9]) == pytest.approx(-100 * 0.1 / 0.7)


def test_overlap_with_bands_swapped_fails():
    with pytest.raises(vcobench.TableError):
        vcobench.overlap_pct([3.6e9, 4.4e9], [4.0e9, 4.8e9])


def test_table_known_answer():
    found = table([5e9, 4.5e9, 4e9, 3.6e9, 3.2e9, 2.9e9, 2.6e9, 2.3e9])
    checked = vcobench.band_table(found)
    assert checked[7] == pytest.approx([2.07e9, 2.53e9])
    assert checked[0] == pytest.approx([4.5e9, 5.5e9])


def test_table_with_a_missing_band_fails():
    found = table([5e9, 4.5e9, 4e9, 3.6e9, 3.2e9, 2.9e9, 2.6e9, 2.3e9])
    del found[5]
    with pytest.raises(vcobench.TableError):
        vcobench.band_table(found)


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -3e9, None])
def test_table_with_a_garbled_frequency_fails(bad):
    found = table([5e9, 4.5e9, 4e9, 3.6e9, 3.2e9, 2.9e9, 2.6e9, 2.3e9])
    found[3][1] = bad
    with pytest.raises(vcobench.TableError):
        vcobench.band_table(found)


def test_table_with_a_short_row_fails():
    found = table([5e9, 4.5e9, 4e9, 3.6e9, 3.2e9, 2.9e9, 2.6e9, 2.3e9])
    found[2] = found[2][:1]
    with pytest.raises(vcobench.TableError):
        vcobench.band_table(found)


def test_table_out_of_band_order_fails():
    found = table([5e9, 4.5e9, 3.6e9, 4e9, 3.2e9, 2.9e9, 2.6e9, 2.3e9])
    with pytest.raises(vcobench.TableError):
        vcobench.band_table(found)


def test_output_range_known_answer_either_slope():
    found = table([5e9, 4.5e9, 4e9, 3.6e9, 3.2e9, 2.9e9, 2.6e9, 2.3e9])
    assert vcobench.output_range(vcobench.band_table(found)) == pytest.approx((2.07e9, 5.5e9))
    falling = {band: row[::-1] for band, row in found.items()}
    assert vcobench.output_range(falling) == pytest.approx((2.07e9, 5.5e9))


# ---- Kvco/f, drift and DAC range, the drift band
def test_kvco_over_f_known_answer():
    assert vcobench.kvco_over_f([4e9, 4e9 * math.exp(0.18)]) == pytest.approx(0.6)


def test_kvco_over_f_sign():
    assert vcobench.kvco_over_f([4.4e9, 4.0e9]) < 0


def test_change_known_answer_and_sign():
    assert vcobench.change_pct(4.0e9, 4.1e9) == pytest.approx(2.5)
    assert vcobench.change_pct(4.1e9, 4.0e9) == pytest.approx(-100 * 0.1 / 4.1)
    assert vcobench.change_pct(4.0e9, 3.4e9) == pytest.approx(-15.0)


@pytest.mark.parametrize("before, after", [(0.0, 4.0e9), (4.0e9, 0.0), (-4.0e9, 4.0e9)])
def test_change_of_a_missing_frequency_fails(before, after):
    with pytest.raises(vcobench.TableError):
        vcobench.change_pct(before, after)


def test_nearest_band_either_order():
    assert vcobench.nearest_band(table([4.3e9, 3.9e9])) == 1
    assert vcobench.nearest_band(table([3.9e9, 3.5e9])) == 0
    assert vcobench.nearest_band(table([4.5e9, 4.1e9, 3.7e9])) == 1


# ---- windows and the schedule
def test_window_holds_its_periods():
    assert vcobench.window(1.2e9) == pytest.approx(vcobench.PERIODS / 1.2e9)
    assert vcobench.window(1.2e9) * 1.2e9 / 2 >= 3 * (1 - 1e-9)
    assert vcobench.window(8e9) == vcobench.WINDOW_MIN


def test_window_of_no_frequency_fails():
    with pytest.raises(vcobench.TableError):
        vcobench.window(0.0)


def test_every_band_floor_gets_three_edges_a_half():
    for process in ("ss", "tt", "ff"):
        for band in vcobench.BANDS:
            lowest = vcobench.floor_hz(band, process)
            assert vcobench.window(lowest) * lowest / 2 >= 3 * (1 - 1e-9)
    assert vcobench.floor_hz(7) < vcobench.floor_hz(0) / 2


def test_floors_fall_from_fast_to_slow_and_unknown_is_slow():
    assert vcobench.floor_hz(7, "ff") > vcobench.floor_hz(7, "tt") > vcobench.floor_hz(7, "ss")
    assert vcobench.floor_hz(3, "nokit") == vcobench.floor_hz(3, "ss") == vcobench.floor_hz(3)


@pytest.mark.parametrize("process, band, level, measured", [
    ("ss", 7, 0.2, 1.412e9), ("tt", 7, 0.2, 1.951e9), ("ff", 7, 0.2, 2.744e9),
    ("ss", 0, 0.5, 4.894e9), ("tt", 0, 0.5, 6.402e9), ("ff", 0, 0.5, 8.404e9)])
def test_floor_lies_under_the_measured_band(process, band, level, measured):
    """bands 7 and 0 at their window's ends, the lowest of either temperature end on junctions
    (clean-clone CI run of 6b49582, doc/notes/vco.md)"""
    assert vcobench.floor_hz(band, process, level) < 0.9 * measured


def test_floor_rises_with_vctrl():
    assert vcobench.floor_hz(3, "tt", 0.5) == pytest.approx(vcobench.floor_hz(3, "tt", 0.2) * math.exp(0.6 * 0.3))


def test_slow_clock_in_its_window_is_measured():
    """Band 7 at its floor: the 3 ns window of the first cut held too few edges here."""
    freq = vcobench.floor_hz(7)
    length = vcobench.window(freq)
    t, v = sine(freq, 2e-9 + length, dt=5e-12, delay=0.123e-9)
    assert blocks.window_frequency(t, v, 0.35, 2e-9, 2e-9 + length) == pytest.approx(freq, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        blocks.window_frequency(t, v, 0.35, 2e-9, 5e-9)


def test_sweep_enters_every_band_from_below_but_one():
    points = vcobench.sweep()
    assert len(points) == 2 * len(vcobench.BANDS)
    assert points[:2] == [(7, 64, 0.2), (6, 64, 0.2)] and points[7:10] == [(0, 64, 0.2), (7, 64, 0.5), (6, 64, 0.5)]
    assert sorted(points) == sorted((band, 64, level) for band in vcobench.BANDS for level in vcobench.VCTRLS)
    steps = list(zip(points, points[1:]))
    assert sum(after[0] == before[0] - 1 and after[2] == before[2] for before, after in steps) == len(steps) - 1
    assert vcobench.settles(points)[1:] == [vcobench.SETTLE_BAND] * 7 + [vcobench.SETTLE_RESET] + [vcobench.SETTLE_BAND] * 7


def test_schedule_known_answer():
    points = [(0, 64, 0.2), (0, 64, 0.5), (1, 64, 0.5)]
    windows, steps = blocks.timeline(vcobench.settles(points), [2e-9, 3e-9, 4e-9])
    first = vcobench.SETTLE_FIRST
    second = first + 2e-9 + vcobench.SETTLE_STEP
    third = second + 3e-9 + vcobench.SETTLE_BAND
    assert windows == [pytest.approx((first, first + 2e-9)), pytest.approx((second, second + 3e-9)),
                       pytest.approx((third, third + 4e-9))]
    assert steps == pytest.approx([first + 2e-9, second + 3e-9])


def test_settle_by_what_changed():
    points = [(3, 64, 0.2), (2, 64, 0.2), (2, 64, 0.5), (7, 64, 0.2)]
    assert vcobench.settles(points, first=1e-9) == [1e-9, vcobench.SETTLE_BAND, vcobench.SETTLE_STEP,
                                                    vcobench.SETTLE_RESET]
    assert vcobench.SETTLE_BAND < vcobench.SETTLE_STEP < vcobench.SETTLE_RESET < vcobench.SETTLE_FIRST + 1e-12


def test_schedule_with_a_dac_step_fails():
    with pytest.raises(vcobench.TableError):
        vcobench.settles([(3, 64, 0.35), (3, 0, 0.35)])


def test_schedule_of_no_points_fails():
    with pytest.raises(vcobench.TableError):
        vcobench.settles([])


# ---- the deck's pins and step
@pytest.fixture
def bench(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_VDD": "0.7", "SIGNOFF_PROCESS": "tt"}.items():
        monkeypatch.setenv(name, value)
    made = vcobench.Bench()
    monkeypatch.setattr(made, "reference_ic", lambda *args, **kwargs: "")
    monkeypatch.setattr(made, "state", lambda dac=64, temp=None: {"nbias": 0.36, "vlb": 0.28, "m": 0.45,
                                                                      "vlbf": 0.281, "xcell.nb": 0.31})
    return made


def pwl_levels(deck, pin, source=None):
    """The levels a pin's PWL source holds at each window, from the deck's text."""
    words = re.search(rf"(?m)^V{source or pin} {pin}_s 0 PWL\(([^)]*)\)", deck)[1].split()
    values = [float(word) for word in words[1::2]]
    return [values[0]] + values[2::2]


def test_deck_pins_follow_the_points(bench):
    points = [(5, 64, 0.2), (5, 64, 0.5), (6, 64, 0.5)]
    windows, steps = blocks.timeline(vcobench.settles(points), [2e-9] * 3)
    deck = bench.deck(points, steps, windows[-1][1], "x")
    assert pwl_levels(deck, "b0") == [0.7, 0.7, 0.0]
    assert pwl_levels(deck, "b1") == [0.0, 0.0, 0.7]
    assert pwl_levels(deck, "b2") == [0.7, 0.7, 0.7]
    assert pwl_levels(deck, "d6") == [0.7] * 3 and pwl_levels(deck, "d0") == [0.0] * 3
    assert pwl_levels(deck, "vc", "c") == [0.2, 0.5, 0.5]
    assert " 0 4e-12 uic" in deck and "\n.options method=trap\n" in deck
    preset = re.findall(r"v\((xvco\.\S+)\)=0\.45\b", deck)
    assert sorted(preset) == sorted(vcobench.FILTER_NODES) and len(preset) == 16
    assert "v(nbias)=0.36 " in deck and "v(vlb)=0.28" in deck and "v(m)" not in deck
    assert "v(xvco.vlbf)=0.281" in deck and "v(xvco.xb3.nbf)=0.31" in deck and "v(fbyp_s)=0.7" in deck
    assert "Vfbyp fbyp_s 0 {vdd*1}" in deck


# ---- the operating point under the bench's loads
def raw_file(path, values, points=1):
    """An ngspice ASCII raw file of an operating point."""
    names = "".join(f"\t{k}\tv({name})\tvoltage\n" for k, name in enumerate(values))
    rows = "".join(f" {n}" + "".join(f"\t{value}\n" for value in values.values()) for n in range(points))
    path.write_text(f"Title: x\nPlotname: Operating Point\nFlags: real\nNo. Variables: {len(values)}\n"
                    f"No. Points: {points}\nVariables:\n{names}Values:\n{rows}")


STATE = {"vdd": 0.7, "nbias": 0.3595, "pbias": 0.3305, "icpref": 0.41, "vlb": 0.317, "m": 0.4617, "vlbf": 0.3171,
         "xcell.nb": 0.301, "xcell.nbf": 0.3011,
         "xdac.x1": 0.2, "xbias.nc": 0.5, "xcell.ca": 0.22, "n.xbias.np#dbody": 0.1, "vctrl": 0.2}


def state_bench(folder, monkeypatch, values):
    made = vcobench.Bench()
    asked = []

    def run(deck, name, minutes, temp):
        asked.append((deck, name, temp))
        raw_file(folder / f"{name}.raw", values)
        return ""

    monkeypatch.setattr(made, "run", run)
    return made, asked


def test_state_known_answer(signoff_env, monkeypatch):
    made, asked = state_bench(signoff_env, monkeypatch, STATE)
    found = made.state(0, 125.0)
    assert found == {"nbias": 0.3595, "pbias": 0.3305, "icpref": 0.41, "vlb": 0.317, "m": 0.4617, "vlbf": 0.3171,
                     "xcell.nb": 0.301, "xdac.x1": 0.2, "xbias.nc": 0.5}
    assert made.state(0, 125.0) is found and len(asked) == 1 and asked[0][1:] == ("state_d0_t125", 125.0)
    assert "Xcell m m m m vctrl vlbf m m fbyp vdd 0 vco_cell" in asked[0][0] and "Vd6 d6_s 0 {vdd*0}" in asked[0][0]
    assert "Xvf vlb vlbf fbyp vdd 0 vlbf" in asked[0][0] and "Vfbyp fbyp_s 0 {vdd*1}" in asked[0][0]
    lines = made.state_ic(0, 125.0)
    assert "v(xvco.xfb.cn2)=0.4617" in lines and "v(xdac.x1)=0.2 " in lines and "v(m)" not in lines
    assert "v(xvco.vlbf)=0.3171" in lines and "v(xvco.xa1.nb)=0.301" in lines and "v(xvco.xa2.nbf)=0.301" in lines


@pytest.mark.parametrize("change", [{"m": None}, {"vlb": None}, {"vlbf": None}, {"xcell.nb": None}, {"nbias": "nan"}, {"m": 0.9}, {"pbias": -0.5}])
def test_a_missing_or_garbled_state_fails(signoff_env, monkeypatch, change):
    values = {name: value for name, value in {**STATE, **change}.items() if value is not None}
    made, _ = state_bench(signoff_env, monkeypatch, values)
    with pytest.raises(blocks.BlockError):
        made.state()


def test_a_state_cut_short_fails(signoff_env, monkeypatch):
    raw_file(signoff_env / "state_d64.raw", STATE)
    path = signoff_env / "state_d64.raw"
    path.write_text(path.read_text().rsplit("\t", 3)[0])
    made = vcobench.Bench()
    monkeypatch.setattr(made, "run", lambda *args: "")
    with pytest.raises(spice.SpiceError):
        made.state()


# ---- windows sized from the run's own rate (a synthetic clock in ngspice's place)
POINTS = [(3, 64, 0.2), (3, 64, 0.5)]
PLANNED = [vcobench.window(4e9)] * 2


def test_windows_planned_for_4ghz_that_meet_2p8ghz_are_resized(bench, oscillator):
    made = oscillator(bench, 2.8e9)
    assert bench.frequencies(POINTS, PLANNED, "bands") == pytest.approx([2.8e9] * 2, rel=1e-3)
    assert [name for name, _ in made.runs] == ["bands", "bands_resized"]
    assert bench.resized_runs == 1
    assert made.runs[1][1] > made.runs[0][1] + 2 * (vcobench.PERIODS / 2.8e9 - PLANNED[0])


def test_a_clock_at_the_plan_runs_once(bench, oscillator):
    made = oscillator(bench, 4.3e9)
    assert bench.frequencies(POINTS, PLANNED, "bands") == pytest.approx([4.3e9] * 2, rel=1e-3)
    assert len(made.runs) == 1 and bench.resized_runs == 0


def test_the_rate_follows_vctrl_through_a_resized_run(bench, oscillator):
    oscillator(bench, lambda level, run: 2.0e9 + 2.0e9 * (level("Vc") - 0.2))
    assert bench.frequencies(POINTS, PLANNED, "bands") == pytest.approx([2.0e9, 2.6e9], rel=1e-3)


@pytest.mark.parametrize("stops", [0.5, 0.9])
def test_a_clock_that_stops_halfway_fails(bench, oscillator, stops):
    made = oscillator(bench, 4.3e9, stops=stops)
    with pytest.raises(blocks.BlockError, match="bands(_resized)?, band 3, DAC 64, VCTRL"):
        bench.frequencies(POINTS, PLANNED, "bands")
    assert len(made.runs) <= 2


def test_a_truncated_waveform_fails(bench, oscillator):
    oscillator(bench, 4.3e9, cut=0.95)
    with pytest.raises(blocks.BlockError, match="the run ends at"):
        bench.frequencies(POINTS, PLANNED, "bands")


# ---- margins against the locked rows
def limits_file(path, rows):
    path.write_text("".join(f'[[spec]]\nname = "{name}"\nfigure = "{figure}"\n{bound} = {value}\n\n'
                            for name, figure, bound, value in rows))
    return path


def test_the_project_limits_hold_the_three_rows():
    rows = vcobench.limit_rows([row for row, _, _, _ in vcobench.MARGINS])
    assert (rows["fout_low"]["max"], rows["fout_high"]["min"], rows["band_overlap"]["min"]) == (3.0, 4.5, 30)


@pytest.mark.parametrize("value, expected", [(2.9, 100 * 0.1 / 3.0), (3.15, -100 * 0.15 / 3.0)])
def test_fmin_margin_under_the_fout_low_limit(value, expected):
    row = {"name": "fout_low", "figure": "vco.fmin_ghz", "max": 3.0}
    assert vcobench.margin(row, "vco.fmin_ghz", value) == pytest.approx(expected)


@pytest.mark.parametrize("value, expected", [(4.95, 10.0), (4.05, -10.0)])
def test_fmax_margin_over_the_fout_high_limit(value, expected):
    row = {"name": "fout_high", "figure": "vco.fmax_ghz", "min": 4.5}
    assert vcobench.margin(row, "vco.fmax_ghz", value) == pytest.approx(expected)


@pytest.mark.parametrize("value, expected", [(39.6, 9.6), (24.0, -6.0)])
def test_overlap_margin_in_points(value, expected):
    row = {"name": "band_overlap", "figure": "vco.overlap_pct", "min": 30}
    assert vcobench.margin(row, "vco.overlap_pct", value, relative=False) == pytest.approx(expected)


def test_a_two_sided_row_takes_the_nearer_limit():
    row = {"name": "duty", "figure": "duty.duty_pct", "min": 47.5, "max": 52.5}
    assert vcobench.margin(row, "duty.duty_pct", 48.0, relative=False) == pytest.approx(0.5)
    assert vcobench.margin(row, "duty.duty_pct", 52.0, relative=False) == pytest.approx(0.5)


@pytest.mark.parametrize("row, figure", [
    ({"name": "fout_low", "figure": "vco.fmax_ghz", "max": 3.0}, "vco.fmin_ghz"),
    ({"name": "fout_low", "figure": "vco.fmin_ghz"}, "vco.fmin_ghz"),
    ({"name": "fout_low", "figure": "vco.fmin_ghz", "max": 0}, "vco.fmin_ghz"),
])
def test_a_margin_from_a_wrong_row_fails(row, figure):
    with pytest.raises(vcobench.TableError):
        vcobench.margin(row, figure, 2.9)


def test_a_margin_of_no_number_fails():
    with pytest.raises(vcobench.TableError):
        vcobench.margin({"name": "fout_low", "figure": "vco.fmin_ghz", "max": 3.0}, "vco.fmin_ghz", float("nan"))


def test_limits_from_a_file(tmp_path):
    path = limits_file(tmp_path / "limits.toml", [("fout_low", "vco.fmin_ghz", "max", 3.0),
                                                 ("band_overlap", "vco.overlap_pct", "min", 30)])
    assert vcobench.limit_rows(["fout_low"], path)["fout_low"]["max"] == 3.0


def test_a_limits_file_without_the_row_fails(tmp_path):
    path = limits_file(tmp_path / "limits.toml", [("fout_low", "vco.fmin_ghz", "max", 3.0),
                                                 ("band_overlap", "vco.overlap_pct", "min", 30)])
    with pytest.raises(vcobench.TableError, match="no row fout_high"):
        vcobench.limit_rows(["fout_low", "fout_high", "band_overlap"], path)


@pytest.mark.parametrize("text", [None, "[[spec]\nname = ", ""])
def test_a_missing_or_garbled_limits_file_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(vcobench.TableError):
        vcobench.limit_rows(["fout_low"], path)


def test_the_bench_sizes_its_windows_and_prints_its_margins(bench, oscillator, monkeypatch, capsys):
    """Every band under the first plan's floors: one resized run, and margins from the figures."""
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setattr(vcobench, "Bench", lambda: bench)

    def rate(level, run):
        band = sum((level(f"Vb{bit}") > 0.35) << bit for bit in range(3))
        return 0.75 * 5.2e9 / 1.15 ** band * (1 + 0.75 * (level("Vc") - 0.2))

    made = oscillator(bench, rate)
    vcobench.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    fmin, fmax = 0.75 * 5.2 / 1.15 ** 7, 0.75 * 5.2 * 1.225
    assert float(figures["fmin_ghz"]) == pytest.approx(fmin, rel=1e-4)
    assert float(figures["fmax_ghz"]) == pytest.approx(fmax, rel=1e-4)
    assert float(figures["fmin_margin_pct"]) == pytest.approx(100 * (3.0 - fmin) / 3.0, abs=2e-3)
    assert float(figures["fmax_margin_pct"]) == pytest.approx(100 * (fmax - 4.5) / 4.5, abs=2e-3)
    overlap = 100 * (1.225 / 1.15 - 1) / (2.225 / 2 * (1 - 1 / 1.15))  # 44.94 % at every pair
    assert float(figures["overlap_margin_pts"]) == pytest.approx(overlap - 30, abs=0.05)
    assert figures["resized_runs"] == "1" and [name for name, _ in made.runs] == ["bands", "bands_resized", "drift_t-40"]
    assert "drift_f020_pct" not in figures and float(figures["drift_f050_pct"]) == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("temp, other, level", [("-40", 125.0, 0.2), ("125", -40.0, 0.5)])
def test_drift_from_the_other_end_known_answer_and_sign(bench, oscillator, monkeypatch, capsys, temp, other, level):
    """The band nearest 4 GHz (band 4, 3.82 GHz at its centre) runs 2 % faster hot than cold:
    +2 % from either end's run."""
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    monkeypatch.setattr(vcobench, "Bench", lambda: bench)
    asked = []
    cold = {"drift_t125": 1.02, "drift_t-40": 1 / 1.02}  # the other end's rate over this run's

    def rate(level_of, run):
        band = sum((level_of(f"Vb{bit}") > 0.35) << bit for bit in range(3))
        return 6.0e9 / 1.15 ** band * (1 + 0.75 * (level_of("Vc") - 0.2))

    oscillator(bench, rate)
    run = bench.run

    def counted(deck, name, minutes=60, temp=None):
        asked.append((name, temp))
        if name.startswith("drift"):
            return Oscillator(bench.folder, lambda level_of, count: cold[name] * rate(level_of, count))(deck, name)
        return run(deck, name, minutes, temp)

    monkeypatch.setattr(bench, "run", counted)
    vcobench.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert asked[-1] == (f"drift_t{other:g}", other)
    assert figures["drift_band"] == "4"
    assert float(figures[f"drift_f{level * 100:03.0f}_pct"]) == pytest.approx(2.0, abs=0.02)
    assert len([key for key in figures if key.startswith("drift_f")]) == 1
