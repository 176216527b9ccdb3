"""The loop bench: its form, run length, plant start, the count and the correction's sign."""

import numpy as np
import pytest

from pennant import blocks, loopbench, measure, model

TREF = 4e-9
REF = 1e-9 + TREF * np.arange(12)
BANDS_HZ = [5.8e9, 5.0e9, 4.4e9, 3.85e9, 3.37e9, 2.93e9, 2.55e9, 2.2e9]  # at 0.35 V, code 0 the highest
GAIN = 0.8  # Kvco/f at 0.35 V, per volt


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
    tables = synthetic_tables()
    point = {"band": 3, "seen": {3: 3.86e9}, "vpre": 0.35, "vlock": 0.395, "kvco": 3.1e9, "iup": 22.5e-6, "idn": 22.5e-6,
             "fit": {"fnom": 4e9, "v0": 0.395, "kvco": 3.1e9, "kcurve": -0.8e9}}
    errors = np.concatenate([np.linspace(0.1, 0.005, 40), np.full(46, 0.005)]) * TREF
    run = {"errors": errors, "settled": 0.5, "vctrl": np.full(86, 0.395), "ref": REF[0] + TREF * np.arange(86),
           "delay": (80e-12, 0.1e-12), "spread": 0.0}
    monkeypatch.setattr(bench, "tables", lambda: (tables, 25.0))
    monkeypatch.setattr(bench, "lock_point", lambda tables, temp: point)
    monkeypatch.setattr(bench, "plan", lambda tables, temp, point: (60, 86))
    monkeypatch.setattr(bench, "reference_state", lambda *args: {})
    monkeypatch.setattr(bench, "closed_run", lambda *args: run)
    monkeypatch.setattr(bench, "compare", lambda *args: {"agree": 2.0, "loop_agree": 3.0, "bw": 6e6, "settling": 40})
    monkeypatch.setattr(bench, "ten_cycles", lambda band, vlock: ten)
    monkeypatch.setattr(loopbench, "plant_errors", lambda tables, temp, band, vlock, e0, cycles: ten["errors"] * 1.01)
    return bench


RIGHT = {"slips": 0, "t_fb": 2e-9, "power": 4.7e-3, "errors": FALLING, "vctrl": RISING_V, "wrong": 0,
         "error_change": -0.025 * TREF, "vctrl_change": 2e-3, "delay": (81e-12, 0.1e-12)}


def test_a_right_count_and_sign_pass(monkeypatch, tmp_path, capsys):
    two_run_bench(monkeypatch, tmp_path, RIGHT).main()
    out = capsys.readouterr().out
    assert "ten_slips = 0" in out and "ten_wrong_sign = 0" in out and "power_mw = 4.70000" in out
    assert "settled_err_pct = 0.50000" in out and "agree_err_pct = 2.00000" in out and "cpu_ten_s = " in out
    assert "stand-ins for vco and divider alone" in out and "loop_model_agree_pct = 3.00000" in out
    assert "ten_plant_diff_pct = 1.0000" in out


@pytest.mark.parametrize("ten, figure", [
    ({"slips": 1, "t_fb": 2e-9, "power": 4.7e-3, "delay": (81e-12, 0.1e-12)}, "ten_slips = 1"),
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
    point = bench.lock_point(synthetic_tables(), 25.0)
    vlock = 0.35 + (4e9 / 3.85e9 - 1) / GAIN
    assert point["band"] == 3 and point["vpre"] == pytest.approx(0.35)
    assert point["vlock"] == pytest.approx(vlock, abs=1e-4)
    assert point["kvco"] == pytest.approx(3.85e9 * GAIN, rel=1e-3)
    assert point["iup"] == pytest.approx(22.5e-6) and point["idn"] == pytest.approx(22.5e-6)
    fit = point["fit"]
    assert fit["v0"] == point["vlock"] and fit["fnom"] == pytest.approx(4e9, rel=1e-4)
    assert fit["kvco"] == pytest.approx(3.85e9 * GAIN, rel=1e-3) and abs(fit["kcurve"]) < 1e6


def test_a_lock_point_beyond_the_band_fails(signoff_env):
    with pytest.raises(blocks.BlockError):
        loopbench.Bench().lock_point(synthetic_tables(bands=[f / 2 for f in BANDS_HZ]), 25.0)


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


# ---- the divider's delay -------------------------------------------------------------------------
def test_the_ck_to_fb_delay():
    ck = 0.1e-9 + 250e-12 * np.arange(80)
    fb = ck[16::16] + 80e-12
    assert loopbench.ck_to_fb(ck, fb) == pytest.approx((80e-12, 0.0), abs=1e-16)
    fb = np.sort(np.append(fb[:-1], ck[-1] + 160e-12))  # one late edge
    assert loopbench.ck_to_fb(ck, fb)[1] == pytest.approx(80e-12)


@pytest.mark.parametrize("ck, fb", [(np.array([]), np.array([1e-9, 2e-9])), (np.array([1e-9]), np.array([0.5e-9, 2e-9]))])
def test_a_missing_delay_fails(ck, fb):
    with pytest.raises(measure.MeasureError):
        loopbench.ck_to_fb(ck, fb)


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
    point = bench.lock_point(tables, 25.0)
    settling, cycles = bench.plan(tables, 25.0, point)
    errors = loopbench.plant_errors(tables, 25.0, 3, point["vlock"], 0.1 * TREF, loopbench.PLANT_CYCLES)
    assert 20 < settling < 150 and cycles == settling + loopbench.LAST + loopbench.MARGIN
    assert loopbench.spread_pct(errors[settling:settling + 20], TREF) <= loopbench.SETTLED_SPREAD
    assert loopbench.spread_pct(errors[settling - 1:settling + 19], TREF) > loopbench.SETTLED_SPREAD


def test_the_plant_is_the_rows_comparison(signoff_env):
    bench = loopbench.Bench()
    tables = synthetic_tables()
    point = bench.lock_point(tables, 25.0)
    errors = loopbench.plant_errors(tables, 25.0, 3, point["vlock"], 0.1 * TREF, 80)
    run = {"errors": errors, "ref": REF[0] + TREF * np.arange(80), "vctrl": np.full(80, point["vlock"]), "spread": 0.05}
    found = bench.compare(tables, 25.0, point, run, "settle")
    assert found["agree"] == pytest.approx(0.0, abs=1e-4) and 0 < found["loop_agree"] < 5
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
    point = {"band": 3, "seen": {3: 3.86e9}, "vpre": 0.35, "vlock": 0.395, "kvco": 3.1e9, "iup": 22.5e-6, "idn": 22.5e-6,
             "fit": {}}
    t = np.linspace(0, 400e-9, 4001)
    ref = 1e-9 + TREF * np.arange(90)
    run = {"errors": np.full(90, 0.005 * TREF), "settled": 0.5, "vctrl": np.full(90, 0.395), "ref": ref,
           "delay": (80e-12, 0.1e-12), "spread": 0.05, "waves": {"idd": (t, np.where(t > ref[68] + 2e-9, -5e-3, -1.0))}}
    monkeypatch.setattr(bench, "tables", lambda: (synthetic_tables(), 25.0))
    monkeypatch.setattr(bench, "lock_point", lambda tables, temp: point)
    monkeypatch.setattr(bench, "plan", lambda tables, temp, point: (64, 90))
    monkeypatch.setattr(bench, "reference_state", lambda *args: {})
    monkeypatch.setattr(bench, "closed_run", lambda *args: run)
    monkeypatch.setattr(bench, "compare", lambda *args: {"agree": 2.0, "loop_agree": 3.0, "bw": 6e6, "settling": 40})
    bench.main(whole=True)
    out = capsys.readouterr().out
    assert "power_mw = 3.50000" in out and "run_cycles = 90" in out and "form: the whole loop on transistors" in out
    run["spread"] = 0.3
    with pytest.raises(blocks.BlockError):
        bench.main(whole=True)
    assert "judged_spread_pct = 0.3000" in capsys.readouterr().out
