"""The loop bench's two-run form: which corners take it, the count and the correction's sign."""

import numpy as np
import pytest

from pennant import blocks, loopbench, measure

TREF = 4e-9
REF = 1e-9 + TREF * np.arange(12)


def test_the_form_follows_the_cpu_table(monkeypatch):
    assert loopbench.two_runs("tt") and loopbench.two_runs("ff") and loopbench.two_runs("ss")
    monkeypatch.setattr(loopbench, "TWO_RUNS", {"tt", "ff"})
    assert not loopbench.two_runs("ss")
    with pytest.raises(blocks.BlockError):
        loopbench.two_runs("sf")


def test_the_table_chooses_by_thirty_minutes():
    assert loopbench.TWO_RUNS == {p for p, s in loopbench.WHOLE_LOOP_CPU_S.items() if s > 1800}


def test_the_swap_study_and_make_lock_keep_the_whole_loop(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7",
                        "SIGNOFF_PROCESS": "tt"}.items():
        monkeypatch.setenv(name, value)
    called = []
    bench = loopbench.Bench(["vco"])
    monkeypatch.setattr(bench, "whole_loop", lambda: called.append("whole"))
    monkeypatch.setattr(bench, "two_run_form", lambda: called.append("two"))
    bench.main()
    bench = loopbench.Bench()
    monkeypatch.setattr(bench, "whole_loop", lambda: called.append("whole"))
    monkeypatch.setattr(bench, "two_run_form", lambda: called.append("two"))
    bench.main()
    bench.main(whole=True)
    assert called == ["whole", "two", "whole"]


def test_fitted_standins_carry_curvature_and_delay(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7"}.items():
        monkeypatch.setenv(name, value)
    bench = loopbench.Bench(["vco", "divider"])
    bench.standin |= {"fnom": 4e9, "v0": 0.35, "kvco": 2.5e9, "kcurve": -1e9, "tff": 3e-12}
    assert bench.use("vco") == "vco_behav fnom=4000000000.0 v0=0.35 kvco=2500000000.0 kcurve=-1000000000.0"
    assert bench.use("divider") == "divider_behav tff=3e-12"
    assert bench.use("pfd") == "pfd"


def test_the_quiet_start_holds_the_detector_in_reset_and_ref_low(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7"}.items():
        monkeypatch.setenv(name, value)
    bench = loopbench.Bench()
    bench.references[(64, None)] = {"xbias.nb": 0.3}
    bench.pin_override = {"pdrst": 1}
    deck = bench.loop_deck(3, 0.4, 1e-6, 13e-9, "ten_snap", "quiet")
    assert "Vpdrst pdrst_s 0 {vdd*1}" in deck and "v(pdrst)=0.7" in deck
    assert "PULSE(0 {vdd} 1e-06" in deck and "Vhold vctrl 0 0.4" in deck
    assert "wrdata ten_snap.txt v(xpll.fb)" in deck and "write ten_snap.raw" in deck
    bench.pin_override = {}
    assert "Vpdrst pdrst_s 0 {vdd*0}" in bench.loop_deck(3, 0.4, 2e-9, 13e-9, "loop_pre", "pre")


# ---- the count -------------------------------------------------------------------------------
def test_a_clean_count_is_zero():
    assert measure.cycle_slips(REF, REF + 0.05 * TREF, TREF, 10) == 0


@pytest.mark.parametrize("where", [1, 8])
def test_a_slip_of_one_cycle_counts_one_either_way_and_anywhere(where):
    fast = np.sort(np.append(REF + 0.05 * TREF, REF[where] + 0.3 * TREF))  # one FB edge too many
    slow = np.delete(REF + 0.05 * TREF, where)  # one too few
    assert measure.cycle_slips(REF, fast, TREF, 10) == 1
    assert measure.cycle_slips(REF, slow, TREF, 10) == 1


def test_a_divider_a_count_off_slips():
    fb = REF[0] + 0.05 * TREF + np.arange(12) * TREF * 17 / 16  # FB at fref * 16/17
    assert measure.cycle_slips(REF, fb, TREF, 10) >= 1


@pytest.mark.parametrize("ref, fb, cycles", [
    (REF[:5], REF, 10),  # too few REF edges
    (REF, REF[::-1], 10),  # edges out of order
    (REF, np.append(REF[:-1], np.nan), 10),  # garbled
    (REF * 1.5, REF, 10),  # REF not at the reference period
    (REF, REF, 0),
])
def test_a_missing_or_garbled_count_fails(ref, fb, cycles):
    with pytest.raises(measure.MeasureError):
        measure.cycle_slips(ref, fb, TREF, cycles)


# ---- the correction's sign -------------------------------------------------------------------
FALLING = np.linspace(0.05, 0.025, 10) * TREF  # FB lags, the error halves over ten cycles
RISING_V = 0.40 + np.linspace(0, 2e-3, 10)
LEAST = (0.002 * TREF, 0.2e-3)


def test_a_correction_toward_lock_is_right_with_its_size():
    wrong, error_change, vctrl_change = measure.correction_signs(FALLING, RISING_V, *LEAST)
    assert wrong == 0
    assert error_change == pytest.approx(-0.025 * TREF, rel=1e-6)
    assert vctrl_change == pytest.approx(2e-3, rel=1e-6)


def test_wrong_signs_show_one_or_both():
    assert measure.correction_signs(FALLING[::-1], RISING_V, *LEAST)[0] == 1  # the error grows
    assert measure.correction_signs(FALLING, RISING_V[::-1], *LEAST)[0] == 1  # VCTRL falls
    assert measure.correction_signs(FALLING[::-1], RISING_V[::-1], *LEAST)[0] == 2
    # FB leading: the error rises toward zero and VCTRL must fall
    assert measure.correction_signs(-FALLING, RISING_V[::-1], *LEAST)[0] == 0
    assert measure.correction_signs(-FALLING, RISING_V, *LEAST)[0] == 1
    # an oscillator that slows with VCTRL turns the expected move of VCTRL round
    assert measure.correction_signs(FALLING, RISING_V[::-1], *LEAST, rises=False)[0] == 0


def test_an_undecided_trend_counts_as_wrong():
    flat = np.full(10, 0.05 * TREF)
    assert measure.correction_signs(flat, RISING_V, *LEAST)[0] == 1
    assert measure.correction_signs(FALLING, np.full(10, 0.4), *LEAST)[0] == 1


@pytest.mark.parametrize("errors, vctrl", [
    (FALLING[:2], RISING_V[:2]),
    (FALLING, RISING_V[:9]),
    (np.append(FALLING[:-1], np.nan), RISING_V),
    (np.zeros(10), RISING_V),
])
def test_missing_or_garbled_input_to_the_sign_fails(errors, vctrl):
    with pytest.raises(measure.MeasureError):
        measure.correction_signs(errors, vctrl, *LEAST)


# ---- the bench fails on a wrong count or sign, after printing its figures ---------------------
def two_run_bench(monkeypatch, tmp_path, ten):
    for name, value in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7",
                        "SIGNOFF_PROCESS": "tt"}.items():
        monkeypatch.setenv(name, value)
    bench = loopbench.Bench()
    fit = np.array([-0.8e9, 3.7e9, 2.8e9])
    loop = loopbench.model.Loop(r1=6.8e3, c1=64e-12, c2=3.2e-12, iup=22.5e-6, idn=22.5e-6, f0=4e9, v0=0.395, kvco=3.1e9,
                                n=16, tref=TREF)
    monkeypatch.setattr(bench, "reference_state", lambda *args: {})
    monkeypatch.setattr(bench, "lock_band", lambda: (3, {3: 3.86e9}))
    monkeypatch.setattr(bench, "lock_fit", lambda band: (0.395, 3.1e9, fit, {0.35: 3.86e9}, (81e-12, 0.1e-12)))
    monkeypatch.setattr(bench, "pump", lambda vlock: (22.5e-6, 22.5e-6))
    monkeypatch.setattr(bench, "settling_run", lambda *args: (np.full(75, 0.004 * TREF), 0.5, 2.0, np.full(75, 0.395), 80e-12,
                                                              (6.8e3, 64e-12, 3.2e-12, loop)))
    monkeypatch.setattr(bench, "ten_cycles", lambda band, vlock: ten)
    return bench


RIGHT = {"slips": 0, "t_fb": 2e-9, "power": 4.7e-3, "errors": FALLING, "vctrl": RISING_V, "wrong": 0,
         "error_change": -0.025 * TREF, "vctrl_change": 2e-3}


def test_a_right_count_and_sign_pass(monkeypatch, tmp_path, capsys):
    two_run_bench(monkeypatch, tmp_path, RIGHT).main()
    out = capsys.readouterr().out
    assert "ten_slips = 0" in out and "ten_wrong_sign = 0" in out and "power_mw = 4.70000" in out
    assert "settled_err_pct = 0.50000" in out and "cpu_ten_s = " in out


@pytest.mark.parametrize("ten, figure", [
    ({"slips": 1, "t_fb": 2e-9, "power": 4.7e-3}, "ten_slips = 1"),
    (RIGHT | {"wrong": 1}, "ten_wrong_sign = 1"),
    (RIGHT | {"errors": -FALLING}, "ten_start_err_pct = -5.0000"),
])
def test_a_wrong_count_or_sign_fails_after_printing(monkeypatch, tmp_path, capsys, ten, figure):
    with pytest.raises(blocks.BlockError):
        two_run_bench(monkeypatch, tmp_path, ten).main()
    assert figure in capsys.readouterr().out


# ---- the oscillator's fit: windows sized from the run's own rate ------------------------------
def test_the_fit_of_a_slow_oscillator_is_resized_and_measured_right(signoff_env, oscillator):
    bench = loopbench.Bench()
    made = oscillator(bench, lambda level, run: 1.5e9 + 10e9 * (level("Vc") - 0.35))
    vlock, kvco, _, freqs, (delay, _) = bench.lock_fit(3)
    assert list(freqs.values()) == pytest.approx([1.0e9, 1.5e9, 2.0e9], rel=1e-3)
    assert vlock == pytest.approx(0.60, abs=1e-3) and kvco == pytest.approx(10e9, rel=1e-2)
    assert [name for name, _ in made.runs] == ["vco_fit_b3", "vco_fit_b3_resized"] and bench.resized_runs == 1
    assert 0 <= delay < 1 / 1.0e9
