"""The plant that the logic is closed around: FB timing, errors, counts, preset and comparators."""

import math
from pathlib import Path

import pytest

from pennant import model, netlist
from pennant.plant import Controls, Plant, PlantError

CASES = Path(__file__).resolve().parent / "cases"
FREF = 250e6
TREF = 1 / FREF
PRESET = dict(en=1, n=16, band=3, preset=1, psel=0, pdrst=1)


@pytest.fixture(scope="module")
def tables():
    return model.Tables.from_json(CASES / "model_nominal.json")


def fb_times(plant, controls, cycles):
    times = []
    for k in range(cycles):
        times += [k * TREF + t for t in plant.step(controls).fb]
    return times


@pytest.mark.parametrize("n", [12, 16, 18])
def test_pinned_oscillator_gives_fb_every_n_cycles(tables, n):
    plant = Plant(tables)
    plant.pin_hz = n * FREF * 1.013
    times = fb_times(plant, Controls(**PRESET | {"n": n}), 40)
    assert len(times) == 40  # one more edge than cycles only after 77 cycles
    for k, t in enumerate(times, start=1):
        assert t == pytest.approx(k * n / plant.pin_hz, abs=1e-15)


@pytest.mark.parametrize("offset", [+0.01, -0.01])
def test_error_is_positive_when_fb_lags(tables, offset):
    plant = Plant(tables)
    plant.pin_hz = 16 * FREF * (1 + offset)
    fb_times(plant, Controls(**PRESET), 3)
    first = 16 / plant.pin_hz - TREF  # FB's first edge against REF's edge at one Tref
    assert plant.errors[0] == pytest.approx(first, abs=1e-15)
    assert (plant.errors[0] > 0) == (offset < 0)
    assert plant.errors[1] == pytest.approx(2 * first, abs=1e-15)


@pytest.mark.parametrize("hold2, expected", [(1, 512), (0, 4e9 * 9 / 18 * 64 * TREF)])
def test_fast_count_of_the_first_cell(tables, hold2, expected):
    """4 GHz over 64 REF cycles at N = 18: f/2 held at /2, else 9 (N/2) first-cell pulses a FB period."""
    plant = Plant(tables)
    plant.pin_hz = 4e9
    settle = Controls(**PRESET | {"n": 18, "hold2": hold2, "cntclr": 1, "cnten": 0})
    for _ in range(5):
        assert plant.step(settle).cnt == 0
    count = Controls(**PRESET | {"n": 18, "hold2": hold2, "cntclr": 0, "cnten": 1})
    for _ in range(64):
        plant.step(count)
    held = Controls(**PRESET | {"n": 18, "hold2": hold2, "cntclr": 0, "cnten": 0})
    last = plant.step(held).cnt
    assert abs(last - expected) <= 1
    assert plant.step(held).cnt == last  # static once CNTEN is low
    assert plant.windows[-1].cycles == 64 and plant.windows[-1].count == last


def test_detector_reset_keeps_vctrl_at_the_tap(tables):
    """FB 4 % slow during the preset: VCTRL stays on VPRE only while PDRST holds the detector."""
    offsets = {}
    tables = model.Tables.from_dict(tables.to_dict() | {"preset_ohm": 700.0})  # a fixed preset, not the case's
    for honoured in (True, False):
        plant = Plant(tables, pdrst_honoured=honoured)
        plant.pin_hz = 16 * FREF * 0.96
        for _ in range(120):
            plant.step(Controls(**PRESET))
        offsets[honoured] = plant.v2 - tables.tap(0)
    assert abs(offsets[True]) < 1e-3
    assert offsets[False] > 2e-3  # UP wins while FB lags, so VCTRL rises


@pytest.mark.parametrize("volts, hi, lo", [(0.45, 1, 0), (0.25, 0, 1), (0.35, 0, 0)])
def test_window_comparators(tables, volts, hi, lo):
    plant = Plant(tables)
    plant.v1 = plant.v2 = volts
    out = plant.step(Controls(en=0, preset=0, pdrst=1))
    assert (out.vc_hi, out.vc_lo) == (hi, lo)


def test_comparator_hysteresis(tables):
    plant = Plant(tables)
    vh, half = tables.threshold("vh", plant.temp), tables.at(tables.hysteresis_v, plant.temp) / 2
    off = Controls(en=0, preset=0, pdrst=1)
    for volts, expected in ((vh + 0.6 * half, 0), (vh + 1.4 * half, 1), (vh - 0.6 * half, 1), (vh - 1.4 * half, 0)):
        plant.v1 = plant.v2 = volts
        assert plant.step(off).vc_hi == expected, f"{volts:.4f} V"


def test_temperature_outside_the_tables_fails(tables):
    plant = Plant(tables, temp=tables.temps_c[0] + 50)
    with pytest.raises(model.TableRangeError):
        plant.step(Controls(**PRESET))


def test_ratio_under_eight_fails(tables):
    with pytest.raises(PlantError):
        Plant(tables).step(Controls(**PRESET | {"n": 7}))


def test_disabled_oscillator_gives_no_fb(tables):
    plant = Plant(tables)
    assert fb_times(plant, Controls(**PRESET | {"en": 0}), 20) == []


def test_comparators_at_their_measured_thresholds(tables):
    hot = tables.temps_c[-1]
    values = tables.to_dict() | {"thresholds_v": {"vh": [0.440] * len(tables.temps_c), "vl": [0.260] * len(tables.temps_c)},
                                 "hysteresis_v": [0.004] * len(tables.temps_c)}
    measured = model.Tables.from_dict(values)
    plant = Plant(measured, temp=hot)
    off = Controls(en=0, preset=0, pdrst=1)
    for volts, hi, lo in ((0.441, 0, 0), (0.443, 1, 0), (0.439, 1, 0), (0.437, 0, 0), (0.259, 0, 0), (0.257, 0, 1)):
        plant.v1 = plant.v2 = volts
        out = plant.step(off)
        assert (out.vc_hi, out.vc_lo) == (hi, lo), f"{volts:.3f} V"


def test_preset_resistance_at_the_plant_temperature(tables):
    slow = model.Tables.from_dict(tables.to_dict() | {"preset_ohm": [2 * tables.at(tables.preset_ohm, t) for t in tables.temps_c]})
    moved = []
    for table in (tables, slow):
        plant = Plant(table)
        for _ in range(3):
            plant.step(Controls(**PRESET))
        moved.append(plant.v1)
    assert 0 < moved[1] < moved[0]


# ---- the bias filters --------------------------------------------------------------------------
LAG = {"vlb_r_ohm": 320e3, "vlb_c_f": 20e-12, "nb_r_ohm": 100e3, "nb_c_f": 20e-12, "vlb_bypass_s": 10e-9,
       "nb_bypass_s": 180e-9}
FBYP_STEP = 1e-4
RUN = dict(en=1, n=16, band=3)


@pytest.fixture(scope="module")
def lagged(tables):
    return model.Tables.from_dict(tables.to_dict() | {"bias_filters": LAG, "fbyp_step": FBYP_STEP})


def two_poles(t, tau_a, tau_b):
    """Unit step through two RCs in series."""
    return 1 - (tau_a * math.exp(-t / tau_a) - tau_b * math.exp(-t / tau_b)) / (tau_a - tau_b)


def test_dac_step_passes_both_filters(lagged):
    """64 to 74 with FBYP low: NB's node follows the two-pole step (6.4 and 2 us)."""
    plant = Plant(lagged)
    plant.pin_hz = 16 * FREF
    plant.step(Controls(**RUN, dac=64))
    seen = {}
    for k in range(1, 2501):
        plant.step(Controls(**RUN, dac=74))
        if k in (250, 1250, 2500):
            seen[k] = plant.bias_code()
    for k, code in seen.items():
        assert code - 64 == pytest.approx(10 * two_poles(k * TREF, 6.4e-6, 2e-6), rel=1e-6)
    assert 64 < seen[250] < 65.5  # 1 us: under 15 % of the step


def test_bypass_leaves_its_own_time_constants(lagged):
    """64 to 90 with FBYP high: NB's node follows the two-pole step of 10 and 180 ns."""
    plant = Plant(lagged)
    plant.pin_hz = 16 * FREF
    plant.step(Controls(**RUN, dac=64, fbyp=1))
    seen = {}
    for k in range(1, 201):
        plant.step(Controls(**RUN, dac=90, fbyp=1))
        if k in (25, 50, 200):
            seen[k] = plant.bias_code()
    for k, code in seen.items():
        assert code - 64 == pytest.approx(26 * two_poles(k * TREF, 180e-9, 10e-9), rel=1e-6)
    assert 70 < seen[25] < 80  # 100 ns: about 40 % of the step


@pytest.mark.parametrize("step", [+FBYP_STEP, -FBYP_STEP])
def test_fbyp_fall_steps_f_and_decays(lagged, step):
    table = model.Tables.from_dict(lagged.to_dict() | {"fbyp_step": step})
    plant = Plant(table)
    plant.v2 = plant.v1 = 0.35
    controls = dict(RUN, dac=64, preset=1, pdrst=1)
    plant.step(Controls(**controls, fbyp=1))
    before, _ = plant.frequency(Controls(**controls, fbyp=1), 0.35)
    plant.step(Controls(**controls, fbyp=0))
    after, _ = plant.frequency(Controls(**controls, fbyp=0), 0.35)
    assert after / before - 1 == pytest.approx(step, rel=1e-3)
    for _ in range(5000):  # 20 us
        plant.step(Controls(**controls, fbyp=0))
    later, _ = plant.frequency(Controls(**controls, fbyp=0), 0.35)
    assert abs(later / before - 1) < 0.1 * abs(step)


def test_enable_with_filters_unbypassed_fails(lagged):
    plant = Plant(lagged)
    plant.step(Controls(**RUN, dac=64, fbyp=1))
    plant.step(Controls(en=0, fbyp=1))
    plant.step(Controls(en=0, fbyp=0))
    with pytest.raises(PlantError, match="VDD"):
        plant.step(Controls(**RUN, dac=64, fbyp=0, preset=1, pdrst=1))


def test_bias_filters_from_the_netlist():
    text = (CASES / "bias_filters.sp").read_text()
    found = model.bias_filters(text, {"rscale": 1.1, "cscale": 0.9})
    assert found == pytest.approx({"vlb_r_ohm": 352e3, "vlb_c_f": 18e-12, "nb_r_ohm": 110e3, "nb_c_f": 18e-12})


@pytest.mark.parametrize("missing", ["Rf", "Cnb", ".subckt vlbf"])
def test_bias_filters_missing_name_fails(missing):
    text = (CASES / "bias_filters.sp").read_text().replace(missing, missing.replace("f", "x").replace("b", "q"))
    with pytest.raises(netlist.NetlistError):
        model.bias_filters(text, {"rscale": 1.0, "cscale": 1.0})


def test_filters_without_fbyp_step_are_refused(tables):
    with pytest.raises(ValueError, match="fbyp_step"):
        model.Tables.from_dict(tables.to_dict() | {"bias_filters": LAG, "fbyp_step": None})
