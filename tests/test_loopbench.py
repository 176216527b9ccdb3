"""The loop bench: its form, run length, plant start, the count and the correction's sign."""

import numpy as np
import pytest

from pennant import blocks, loopbench, measure, model

TREF = 4e-9
REF = 1e-9 + TREF * np.arange(12)
BANDS_HZ = [5.8e9, 5.0e9, 4.4e9, 3.85e9, 3.37e9, 2.93e9, 2.55e9, 2.2e9]  # at 0.35 V, code 0 the highest
GAIN = 0.8  # Kvco/f at 0.35 V, per volt


CODES = {"band": 3, "dac": 64, "icp": 3, "vctrl": 0.395, "coldstart_us": 3.46, "cpu": 12.0}


def synthetic_tables(bands=BANDS_HZ, iup=22.5e-6, idn=22.5e-6):
    """Tables at 25 C alone: every band linear in VCTRL, DAC and pump flat."""
    volts = np.linspace(0, 0.7, 15)
    return model.Tables(vdd_v=0.7, temps_c=[25.0], vco_vctrl_v=volts.tolist(),
                        vco_hz=[[(f * (1 + GAIN * (volts - 0.35))).tolist() for f in bands]],
                        dac_codes=list(range(128)), dac_ratio=[[1.0] * 128], pump_vctrl_v=volts.tolist(),
                        pump_up_a=[[iup] * 15], pump_dn_a=[[idn] * 15], r1_ohm=6.8e3, c1_f=64e-12, c2_f=3.2e-12,
                        preset_ohm=160.0, pfd_reset_s=30e-12)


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
    bench.references[("filters", 64, None)] = {"vlbf": 0.3, "nb": 0.3}
    bench.pin_override = {"pdrst": 1}
    deck = bench.loop_deck(3, 0.4, 1e-6, 20e-9, "snap", "quiet")
    assert "Vpdrst pdrst_s 0 {vdd*1}" in deck and "v(pdrst)=0.7" in deck
    assert "PULSE(0 {vdd} 1e-06" in deck and "Vhold vctrl 0 0.4" in deck
    assert "wrdata snap.txt v(xpll.fb)" in deck and "write snap.raw" in deck and " uic" in deck
    bench.pin_override = {}
    assert "Vpdrst pdrst_s 0 {vdd*0}" in bench.loop_deck(3, 0.4, 2e-9, 20e-9, "loop", "run")
    with pytest.raises(blocks.BlockError):
        bench.loop_deck(3, 0.4, 2e-9, 20e-9, "loop", "pre")


def test_a_run_from_the_snapshot_starts_from_an_operating_point(signoff_env):
    bench = loopbench.Bench()
    bench.references[(64, None)] = {"xbias.nb": 0.3}
    bench.references[("filters", 64, None)] = {"vlbf": 0.3, "nb": 0.3}
    assert "uic" in bench.loop_deck(3, 0.4, 2e-9, 40e-9, "loop", "run")  # from power-up
    bench.state = {"xpll.ck": 0.2, "pdrst": 0.7}
    deck = bench.loop_deck(3, 0.4, 2e-9, 40e-9, "loop", "run")
    assert "uic" not in deck and "v(xpll.ck)=0.2" in deck and "v(vctrl)=0.4" in deck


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
    tables = synthetic_tables()
    point = {"band": 3, "dac": 64, "icp": 3, "first_band": 3, "seen": {3: 3.86e9}, "vpre": 0.35, "vlock": 0.395,
             "kvco": 3.1e9, "iup": 22.5e-6, "idn": 22.5e-6, "fit": {"fnom": 4e9, "v0": 0.395, "kvco": 3.1e9, "kcurve": -0.8e9},
             "cal": CODES}
    errors = np.concatenate([np.linspace(0.1, 0.005, 40), np.full(46, 0.005)]) * TREF
    run = {"errors": errors, "settled": 0.5, "vctrl": np.full(86, 0.395), "ref": REF[0] + TREF * np.arange(86),
           "delay": (80e-12, 0.1e-12), "spread": 0.0, "offset": 0.005 * TREF, "ripple": [20e-6, 1e-6, 6e-6]}
    bench.table_report = {"divider_ck_to_fb_ps": 80.0}
    monkeypatch.setattr(bench, "tables", lambda: (tables, 25.0))
    monkeypatch.setattr(bench, "calibrate", lambda tables, temp: CODES)
    monkeypatch.setattr(bench, "lock_point", lambda tables, temp, codes: point)
    monkeypatch.setattr(bench, "plan", lambda tables, temp, point: (60, 86))
    monkeypatch.setattr(bench, "reference_state", lambda *args: {})
    monkeypatch.setattr(bench, "closed_run", lambda *args: run)
    monkeypatch.setattr(bench, "compare", lambda *args: {"agree": 2.0, "loop_agree": 3.0, "bw": 6e6, "settling": 40, "plant_offset": -2e-12})
    monkeypatch.setattr(bench, "ten_cycles", lambda band, vlock: ten)
    # the plant 1 % of the step off the ten cycles on the tables as listed, exact on the scaled ones
    monkeypatch.setattr(loopbench, "plant_errors", lambda tables, temp, band, vlock, e0, cycles, dac, icp:
                        ten["errors"] + (0.0 if tables.vco_hz[0][3][0] != BANDS_HZ[3] * (1 - GAIN * 0.35) else 0.01 * e0))
    return bench


RIGHT = {"slips": 0, "t_fb": 2e-9, "power": 4.7e-3, "errors": FALLING, "vctrl": RISING_V, "wrong": 0,
         "error_change": -0.025 * TREF, "vctrl_change": 2e-3, "delay": (81e-12, 0.1e-12), "rate": 4.004e9, "rate_drift": 0.01,
         "vctrl_start": 0.3952, "ref": REF[:10]}


def test_a_right_count_and_sign_pass(monkeypatch, tmp_path, capsys):
    two_run_bench(monkeypatch, tmp_path, RIGHT).main()
    out = capsys.readouterr().out
    assert "ten_slips = 0" in out and "ten_wrong_sign = 0" in out and "power_mw = 4.70000" in out
    assert "settled_err_pct = 0.50000" in out and "settle_agree_err_pct = 2.00000" in out and "cpu_ten_s = " in out
    assert "stand-ins for vco and divider alone" in out and "loop_model_agree_pct = 3.00000" in out
    assert "agree_err_pct = 0.00000" in out and "ten_agree_tables_pct = 1.00000" in out
    assert "band = 3" in out and "dac = 64" in out and "icp_code = 3" in out and "cpu_calibration_s = " in out
    assert (tmp_path / "ten_cycles.csv").exists()
    assert "standin_tff_ps = 8.537" in out  # (80 - 11.7) / 8 ps from the divider's own run


def test_the_settling_run_needs_the_dividers_delay(monkeypatch, tmp_path):
    bench = two_run_bench(monkeypatch, tmp_path, RIGHT)
    bench.table_report = {}
    with pytest.raises(loopbench.BenchError, match="CK-to-FB"):
        bench.main()


def test_the_row_reads_the_ten_cycles_not_the_settling_run(monkeypatch, tmp_path, capsys):
    two_run_bench(monkeypatch, tmp_path, RIGHT).main()
    rows = [line for line in capsys.readouterr().out.split("\n") if line.startswith("agree_err_pct = ")]
    assert rows == ["agree_err_pct = 0.00000"]


def test_a_vctrl_that_moves_while_held_fails(monkeypatch, tmp_path):
    with pytest.raises(blocks.BlockError):
        two_run_bench(monkeypatch, tmp_path, RIGHT | {"vctrl_start": 0.3965}).main()


@pytest.mark.parametrize("ten, figure", [
    ({"slips": 1, "t_fb": 2e-9, "power": 4.7e-3, "delay": (81e-12, 0.1e-12), "rate": 4e9, "rate_drift": 0.0,
      "vctrl_start": 0.395}, "ten_slips = 1"),
    (RIGHT | {"wrong": 1}, "ten_wrong_sign = 1"),
    (RIGHT | {"errors": -FALLING}, "ten_start_err_pct = -5.0000"),
])
def test_a_wrong_count_or_sign_fails_after_printing(monkeypatch, tmp_path, capsys, ten, figure):
    with pytest.raises(blocks.BlockError):
        two_run_bench(monkeypatch, tmp_path, ten).main()
    assert figure in capsys.readouterr().out




# ---- the band, the lock point and the stand-in's fit from the tables ---------------------------
def test_the_sequencer_keeps_the_nearer_neighbour():
    band, seen = loopbench.sequencer_band(lambda code: BANDS_HZ[code])
    assert band == 3 and set(seen) == {4, 2, 3}
    near_two = [5.8e9, 5.0e9, 4.1e9, 3.5e9, 3.2e9, 2.9e9, 2.5e9, 2.2e9]
    assert loopbench.sequencer_band(lambda code: near_two[code])[0] == 2


@pytest.mark.parametrize("scale", [0.7, 0.8, 0.9, 1.0, 1.1, 1.25, 1.5])
def test_the_sequencer_finds_the_nearest_band_of_a_falling_table(scale):
    bands = [f * scale for f in BANDS_HZ]
    assert loopbench.sequencer_band(lambda code: bands[code])[0] == int(np.argmin([abs(f - 4e9) for f in bands]))


def test_a_dead_band_fails_the_search():
    with pytest.raises(blocks.BlockError):
        loopbench.sequencer_band(lambda code: 0.0)


def test_the_lock_point_and_fit_come_from_the_tables(signoff_env):
    bench = loopbench.Bench()
    point = bench.lock_point(synthetic_tables(), 25.0, CODES)
    vlock = 0.35 + (4e9 / 3.85e9 - 1) / GAIN
    assert point["band"] == 3 and point["first_band"] == 3 and point["vpre"] == pytest.approx(0.35)
    assert point["vlock"] == pytest.approx(vlock, abs=1e-4)
    assert point["kvco"] == pytest.approx(3.85e9 * GAIN, rel=1e-3)
    assert point["iup"] == pytest.approx(22.5e-6) and point["idn"] == pytest.approx(22.5e-6)
    fit = point["fit"]
    assert fit["v0"] == point["vlock"] and fit["fnom"] == pytest.approx(4e9, rel=1e-4)
    assert fit["kvco"] == pytest.approx(3.85e9 * GAIN, rel=1e-3) and abs(fit["kcurve"]) < 1e6


def test_the_lock_point_takes_the_logics_codes(signoff_env):
    tables = synthetic_tables()
    tables.dac_ratio = [(1 + 0.002 * (np.arange(128) - 64)).tolist()]  # 0.2 % a code
    tables = model.Tables.from_dict(tables.to_dict())
    point = loopbench.Bench().lock_point(tables, 25.0, CODES | {"band": 2, "dac": 80, "icp": 0})
    f_vpre = 4.4e9 * (1 + 0.002 * 16)
    assert point["band"] == 2 and point["dac"] == 80 and point["icp"] == 0 and point["first_band"] == 3
    assert point["vlock"] == pytest.approx(0.35 + (4e9 / f_vpre - 1) / GAIN, abs=1e-4)
    assert point["kvco"] == pytest.approx(f_vpre * GAIN, rel=1e-3) and point["fit"]["fnom"] == pytest.approx(4e9, rel=1e-4)
    assert point["iup"] == pytest.approx(22.5e-6 * 5 / 8) and point["idn"] == pytest.approx(22.5e-6 * 5 / 8)


def test_a_lock_point_beyond_the_band_fails(signoff_env):
    with pytest.raises(blocks.BlockError):
        loopbench.Bench().lock_point(synthetic_tables(bands=[f / 2 for f in BANDS_HZ]), 25.0, CODES)


def test_the_codes_are_the_logics_cold_start_on_the_tables(signoff_env):
    codes = loopbench.Bench().calibrate(synthetic_tables(), 25.0)
    # band 3 holds 4.0 GHz at 0.399 V, inside the window; the loop-gain step picks the ICP code
    assert (codes["band"], codes["dac"]) == (3, 64) and codes["icp"] in range(8)
    assert codes["vctrl"] == pytest.approx(0.35 + (4e9 / 3.85e9 - 1) / GAIN, abs=2e-3)


@pytest.mark.parametrize("case", [{"locked": False, "cal_fail": True}, {"locked": False, "cal_fail": False}])
def test_a_cold_start_that_does_not_lock_fails(monkeypatch, signoff_env, case):
    found = {"band": 0, "dac": 127, "icp": 3, "vctrl": 0.6, "coldstart_us": 10.0} | case
    monkeypatch.setattr(loopbench.closedloop, "run", lambda *args, **kw: {"cold": {"cal": found}})
    with pytest.raises(blocks.BlockError):
        loopbench.Bench().calibrate(synthetic_tables(), 25.0)


# ---- settling: spread, settling cycle, the judged cycles -----------------------------------------
def test_the_spread_is_largest_less_smallest():
    assert loopbench.spread_pct(np.array([0.01, -0.01, 0.0]) * TREF, TREF) == pytest.approx(2.0)
    assert loopbench.spread_pct(np.array([0.0, -0.01, 0.01]) * TREF, TREF) == pytest.approx(2.0)


@pytest.mark.parametrize("errors", [np.array([0.01]) * TREF, np.array([0.01, np.nan]) * TREF, np.array([])])
def test_a_missing_or_garbled_spread_fails(errors):
    with pytest.raises(measure.MeasureError):
        loopbench.spread_pct(errors, TREF)


DECAY = 0.1 * np.exp(-np.arange(100) / 10) * TREF  # 10 % of Tref, 10 cycles a neper


@pytest.mark.parametrize("sign", [1, -1])
def test_the_settling_cycle_of_a_decay(sign):
    # window k spreads 10 % x exp(-k/10) x (1 - exp(-1.9)): under 0.1 % from k = 44.4 on, 0.2 % from 37.5
    assert loopbench.settling_cycle(sign * DECAY, TREF) == 45
    assert loopbench.settling_cycle(sign * DECAY, TREF, spread=0.2) == 38


def test_a_late_jump_moves_the_settling_cycle():
    errors = np.where(np.arange(100) < 60, 0.01, 0.0105) * TREF
    assert loopbench.settling_cycle(errors, TREF) == 0
    errors = np.where(np.arange(100) < 60, 0.01, 0.0125) * TREF
    assert loopbench.settling_cycle(errors, TREF) == 60


@pytest.mark.parametrize("errors", [np.linspace(0.1, 0.05, 100) * TREF, DECAY[:19], np.append(DECAY[:-1], np.nan)])
def test_unsettled_short_or_garbled_errors_fail(errors):
    with pytest.raises(measure.MeasureError):
        loopbench.settling_cycle(errors, TREF)


def test_judged_cycles_that_spread_fail():
    loopbench.check_settled({"spread": 0.1})
    with pytest.raises(blocks.BlockError):
        loopbench.check_settled({"spread": 0.11})


# ---- the oscillator's rate at the start state ------------------------------------------------------
def test_the_start_rate_is_over_the_last_whole_periods_with_its_drift():
    # alternate periods 249 and 251 ps (4.0 GHz on average), 8 periods at 4.0 GHz, then 8 at 4.008 GHz
    early = 0.3e-9 + np.cumsum(np.tile([249e-12, 251e-12], 10))
    slow = early[-1] + np.cumsum(np.tile([250e-12, 250e-12], 4))
    fast = slow[-1] + np.cumsum(np.tile([249.5e-12, 249.5e-12], 4))
    edges = np.concatenate([[0.3e-9], early, slow, fast, fast[-1] + [1e-9]])
    rate, drift = loopbench.start_rate(edges, fast[-1] + 1e-12)
    assert rate == pytest.approx(16 / (8 * 250e-12 + 8 * 249.5e-12), rel=1e-9)
    assert drift == pytest.approx((250 / 249.5 - 1) * 100, rel=1e-6)
    rate, drift = loopbench.start_rate(edges, slow[-1] + 1e-12)  # whole alternations: exactly 4.0 GHz
    assert rate == pytest.approx(4e9, rel=1e-9) and drift == pytest.approx(0.0, abs=1e-9)
    assert loopbench.start_rate(edges[::1], fast[-1] + 1e-12, periods=8)[1] == pytest.approx(0.0, abs=1e-9)
    rate, drift = loopbench.start_rate(edges[::-1][::-1], early[9] + 1e-12, periods=2)
    assert drift < 0  # 249 then 251 ps: the second half slower


@pytest.mark.parametrize("edges, periods", [
    (np.array([]), 16), (0.3e-9 + 250e-12 * np.arange(16), 16), (np.array([1e-9, 2e-9, np.nan, 3e-9]), 2),
    ((0.3e-9 + 250e-12 * np.arange(20))[::-1], 16), (0.3e-9 + 250e-12 * np.arange(20), 15), (0.3e-9 + 250e-12 * np.arange(20), 0)])
def test_too_few_or_garbled_edges_give_no_rate(edges, periods):
    with pytest.raises(measure.MeasureError):
        loopbench.start_rate(edges, 5e-9, periods)


def test_the_ten_cycles_release_the_detector_before_ref(signoff_env):
    bench = loopbench.Bench()
    bench.references[(64, None)] = {"xbias.nb": 0.3}
    bench.references[("filters", 64, None)] = {"vlbf": 0.3, "nb": 0.3}
    bench.state = {"xpll.ck": 0.2, "pdrst": 0.7}
    bench.release = 5.2e-9
    deck = bench.loop_deck(3, 0.4, 5.7e-9, 46e-9, "ten", "run")
    assert "Vpdrst pdrst_s 0 PWL(0 {vdd} 5.2e-09 {vdd} 5.22e-09 0)" in deck and "v(pdrst)=0.7" in deck
    assert "PULSE(0 {vdd} 5.7e-09" in deck
    bench.release = None
    assert "Vpdrst pdrst_s 0 {vdd*0}" in bench.loop_deck(3, 0.4, 5.7e-9, 46e-9, "ten", "run")


def test_the_bench_runs_at_its_icp_code(signoff_env):
    bench = loopbench.Bench()
    bench.icp = 5
    pins = bench.pins(3, 70)
    assert "Vicp0 icp0_s 0 {vdd*1}" in pins and "Vicp1 icp1_s 0 {vdd*0}" in pins and "Vicp2 icp2_s 0 {vdd*1}" in pins
    assert "Vd1 d1_s 0 {vdd*1}" in pins and "Vd6 d6_s 0 {vdd*1}" in pins and "Vd0 d0_s 0 {vdd*0}" in pins
    assert "v(icp2)=0.7" in bench.supplies_ic(3, 70)
    assert "Vfbyp fbyp_s 0 {vdd*0}" in pins and "v(fbyp)=0" in bench.supplies_ic(3, 70)  # RUN: the filters in


# ---- the divider's delay -------------------------------------------------------------------------
def test_the_ck_to_fb_delay():
    ck = 0.1e-9 + 250e-12 * np.arange(80)
    fb = ck[16::16] + 80e-12
    assert measure.ck_to_fb(ck, fb) == pytest.approx((80e-12, 0.0), abs=1e-16)
    fb = np.sort(np.append(fb[:-1], ck[-1] + 160e-12))  # one late edge
    assert measure.ck_to_fb(ck, fb)[1] == pytest.approx(80e-12)


@pytest.mark.parametrize("ck, fb", [(np.array([]), np.array([1e-9, 2e-9])), (np.array([1e-9]), np.array([0.5e-9, 2e-9]))])
def test_a_missing_delay_fails(ck, fb):
    with pytest.raises(measure.MeasureError):
        measure.ck_to_fb(ck, fb)


# ---- the plant from the run's start ----------------------------------------------------------------
def test_the_plant_starts_on_the_runs_first_edge_and_agrees_with_the_linear_model():
    tables = synthetic_tables()
    vlock, kvco = tables.lock_point(3, 64, 4e9, 25.0)
    e0 = 0.0973 * TREF
    errors = loopbench.plant_errors(tables, 25.0, 3, vlock, e0, 60)
    assert errors[0] == pytest.approx(e0, abs=1e-15)
    assert errors[5] < errors[0] and abs(errors[-1]) < 0.02 * TREF  # FB lagging: UP speeds it
    loop = model.Loop(r1=6.8e3, c1=64e-12, c2=3.2e-12, iup=22.5e-6, idn=22.5e-6, f0=4e9, v0=vlock, kvco=kvco, n=16, tref=TREF)
    assert measure.agreement_pct(errors, loop.run(60, e0, vlock, vlock), e0) < 2.0


def test_the_plant_follows_a_weaker_pump_more_slowly():
    tables, weak = synthetic_tables(), synthetic_tables(iup=11.25e-6, idn=11.25e-6)
    vlock, _ = tables.lock_point(3, 64, 4e9, 25.0)
    strong = loopbench.plant_errors(tables, 25.0, 3, vlock, 0.1 * TREF, 10)
    slow = loopbench.plant_errors(weak, 25.0, 3, vlock, 0.1 * TREF, 10)
    assert (0.1 * TREF - slow[9]) < 0.7 * (0.1 * TREF - strong[9])


@pytest.mark.parametrize("e0", [-0.05 * TREF, 0.0, 0.6 * TREF])
def test_the_plant_takes_a_lagging_start_only(e0):
    with pytest.raises(blocks.BlockError):
        loopbench.plant_errors(synthetic_tables(), 25.0, 3, 0.4, e0, 10)


def test_the_plan_runs_past_the_plants_settling(signoff_env):
    bench = loopbench.Bench()
    tables = synthetic_tables()
    point = bench.lock_point(tables, 25.0, CODES)
    settling, cycles = bench.plan(tables, 25.0, point)
    errors = loopbench.plant_errors(tables, 25.0, 3, point["vlock"], 0.1 * TREF, loopbench.PLANT_CYCLES)
    assert 20 < settling < 150 and cycles == settling + loopbench.LAST + loopbench.MARGIN
    assert loopbench.spread_pct(errors[settling:settling + 20], TREF) <= loopbench.SETTLED_SPREAD
    assert loopbench.spread_pct(errors[settling - 1:settling + 19], TREF) > loopbench.SETTLED_SPREAD


def test_the_plant_is_the_rows_comparison(signoff_env):
    bench = loopbench.Bench()
    tables = synthetic_tables()
    point = bench.lock_point(tables, 25.0, CODES)
    errors = loopbench.plant_errors(tables, 25.0, 3, point["vlock"], 0.1 * TREF, 80)
    run = {"errors": errors, "ref": REF[0] + TREF * np.arange(80), "vctrl": np.full(80, point["vlock"]), "spread": 0.05}
    found = bench.compare(tables, 25.0, point, run, "settle")
    assert found["agree"] == pytest.approx(0.0, abs=1e-4) and 0 < found["loop_agree"] < 5
    assert found["plant_offset"] == pytest.approx(np.mean(errors[-20:]), rel=1e-9)
    shifted = run | {"errors": errors + 0.002 * TREF}
    assert bench.compare(tables, 25.0, point, shifted, "settle")["agree"] > 1.0
    assert (signoff_env / "settle_cycles.csv").exists()


# ---- the settling run's stand-ins ------------------------------------------------------------------
def test_the_settling_run_swaps_the_oscillator_and_divider_alone(signoff_env):
    bench = loopbench.Bench(loopbench.SETTLE_STANDINS)
    bench.standin |= {"fnom": 4e9, "v0": 0.4, "kvco": 3e9, "kcurve": -1e9, "tff": 9e-12}
    instances = {line.split()[0]: line.split()[-1] for line in bench.pll_text().split("\n") if line[:1] in ("X", "x")}
    assert instances["Xvco"].startswith("kcurve=") and "vco_behav" in bench.pll_text()
    assert instances["Xdiv"] == "tff=9e-12"
    assert {name: instances[name] for name in ("Xdac", "Xwc", "Xobuf", "Xdcc", "Xpfd", "Xcp", "Xbias")} == \
        {"Xdac": "dac7", "Xwc": "wcomp", "Xobuf": "obuf", "Xdcc": "dcc", "Xpfd": "pfd", "Xcp": "cp", "Xbias": "bias"}
    includes = bench.includes()
    assert "benches/behav/vco.sp" in includes and "benches/behav/divider.sp" in includes and "others.sp" not in includes


def test_only_the_standin_oscillator_relaxes_the_charge_tolerance(signoff_env):
    bench = loopbench.Bench(loopbench.SETTLE_STANDINS)
    bench.standin |= {"fnom": 4e9, "v0": 0.4, "kvco": 3e9, "kcurve": -1e9, "tff": 9e-12}
    bench.references[(64, None)] = {"xbias.nb": 0.3}
    assert loopbench.STANDIN_OPTIONS in bench.loop_deck(3, 0.4, 2e-9, 40e-9, "settle", "run")
    bench = loopbench.Bench()
    bench.references[(64, None)] = {"xbias.nb": 0.3}
    bench.references[("filters", 64, None)] = {"vlbf": 0.3, "nb": 0.3}
    assert blocks.OPTIONS in bench.loop_deck(3, 0.4, 2e-9, 40e-9, "ten", "run")


def test_the_whole_loop_judges_its_last_cycles_and_fails_unsettled(monkeypatch, signoff_env, capsys):
    bench = loopbench.Bench()
    tables = synthetic_tables()
    vlock = tables.lock_point(3, 64, 4e9, 25.0)[0]
    point = {"band": 3, "dac": 64, "icp": 3, "first_band": 3, "seen": {3: 3.86e9}, "vpre": 0.35, "vlock": vlock,
             "kvco": 3.1e9, "iup": 22.5e-6, "idn": 22.5e-6, "fit": {}, "cal": CODES}
    t = np.linspace(0, 400e-9, 4001)
    ref = 1e-9 + TREF * np.arange(90)
    run = {"errors": np.full(90, 0.005 * TREF), "settled": 0.5, "vctrl": np.full(90, 0.395), "ref": ref,
           "delay": (80e-12, 0.1e-12), "spread": 0.05, "waves": {"idd": (t, np.where(t > ref[68] + 2e-9, -5e-3, -1.0))},
           "offset": -0.003 * TREF, "ripple": [20e-6, 1e-6, 6e-6]}
    planned = []
    monkeypatch.setattr(bench, "tables", lambda: (tables, 25.0))
    monkeypatch.setattr(bench, "calibrate", lambda tables, temp: CODES)
    monkeypatch.setattr(bench, "lock_point", lambda tables, temp, codes: point)
    monkeypatch.setattr(bench, "plan", lambda tables, temp, point: planned.append(tables) or (64, 90))
    monkeypatch.setattr(bench, "reference_state", lambda *args: {})
    monkeypatch.setattr(bench, "start_state", lambda band, vlock: (2e-9, (4.002e9, 0.01)))
    monkeypatch.setattr(bench, "closed_run", lambda *args: run)
    monkeypatch.setattr(bench, "compare", lambda *args: {"agree": 2.0, "loop_agree": 3.0, "bw": 6e6, "settling": 40, "plant_offset": -2e-12})
    bench.main(whole=True)
    out = capsys.readouterr().out
    assert "power_mw = 3.50000" in out and "run_cycles = 90" in out and "form: the whole loop on transistors" in out
    assert "rate_over_tables_pct = 0.0500" in out and "agree_err_pct = 2.00000" in out and "agree_tables_pct = " in out
    # FB 12 ps ahead; 20 uV at 3.1 GHz/V: beta 2.48e-4, -78.13 dBc (20 log10 1.24e-4)
    assert "settled_offset_ps = -12.000" in out and "settled_spur_k1_dbc = -78.132" in out
    # the run is planned on the plant that starts at the rate CK had
    assert planned[0].vco(3, 64, vlock, 25.0)[0] == pytest.approx(4.002e9)
    run["spread"] = 0.3
    with pytest.raises(blocks.BlockError):
        bench.main(whole=True)
    assert "judged_spread_pct = 0.3000" in capsys.readouterr().out
