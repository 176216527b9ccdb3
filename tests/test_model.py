"""The sampled loop model against answers worked out independently."""

from pathlib import Path

import numpy as np
import pytest

from pennant import model

TREF = 4e-9


def loop(**changes):
    values = dict(r1=6.8e3, c1=64e-12, c2=3.2e-12, iup=22.5e-6, idn=22.5e-6, f0=4.0e9, v0=0.35,
                  kvco=0.6 * 4.0e9, n=16, tref=TREF)
    return model.Loop(**(values | changes))


def test_no_error_stays_no_error():
    errors = loop().run(40, 0.0)
    assert np.max(np.abs(errors)) < 1e-15


def test_first_cycle_matches_a_direct_integration():
    """One UP pulse of e0, then the phase moved over the next cycle, by fine Euler steps."""
    e0 = 0.1 * TREF
    m = loop()
    got = m.run(2, e0)
    dt, v1, v2, phase, t = 1e-14, 0.35, 0.35, 0.0, 0.0
    # From the REF edge at 0 to the next FB edge: the pump is on until the FB edge at e0.
    while True:
        current = m.iup if t < e0 else 0.0
        v2 += (current - (v2 - v1) / m.r1) / m.c2 * dt
        v1 += (v2 - v1) / m.r1 / m.c1 * dt
        t += dt
        if t >= e0:
            break
    while phase < m.n:  # cycles counted from the FB edge at e0; the next REF edge sets UP again
        f = m.f0 + m.kvco * (v2 - m.v0)
        phase += f * dt
        current = m.iup if t >= TREF else 0.0
        v2 += (current - (v2 - v1) / m.r1) / m.c2 * dt
        v1 += (v2 - v1) / m.r1 / m.c1 * dt
        t += dt
    expected = t - TREF
    assert got[0] == pytest.approx(e0, rel=1e-9)
    assert got[1] == pytest.approx(expected, abs=0.02e-12)
    assert got[1] < e0  # the UP pulse sped the oscillator: FB lags less


def test_phase_step_settles_with_the_right_sign_either_way():
    for sign in (1, -1):
        errors = loop().run(75, sign * 0.1 * TREF)
        assert np.sign(errors[1]) == sign
        assert abs(errors[-1]) < 0.02 * TREF
        assert abs(errors[10]) < abs(errors[0])


def test_a_frequency_offset_is_removed_by_the_type_two_loop():
    errors = loop(f0=4.0e9 * 1.002).run(600, 0.0)
    assert errors[5] < 0  # a fast oscillator makes FB lead
    assert abs(errors[-1]) < 0.05 * np.max(np.abs(errors))


def test_twice_the_pump_current_moves_the_first_correction_twice_as_far():
    e0 = 0.05 * TREF
    one = loop().run(2, e0)
    two = loop(iup=45e-6, idn=45e-6).run(2, e0)
    assert (e0 - two[1]) == pytest.approx(2 * (e0 - one[1]), rel=0.02)


def test_bandwidth_of_the_plan_values():
    bw, peaking = model.bandwidth(loop())
    assert 4.0e6 < bw < 7.0e6
    assert 0 < peaking < 1.5


def test_start_outside_half_a_period_is_refused():
    with pytest.raises(ValueError):
        loop().run(10, 0.6 * TREF)


def closed_loop_direct(icp, kvco_over_f, n=16, r1=6.8e3, c1=64e-12, c2=3.2e-12, tref=TREF):
    """-3 dB bandwidth (Hz) and peaking (dB) of the closed loop from the plain formula, with the
    exact half-period delay exp(-s Tref/2): no python-control."""
    kvco = kvco_over_f * n / tref

    def gain(f):
        s = 2j * np.pi * f
        cs = c1 * c2 / (c1 + c2)
        z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * cs))
        g = icp * z * kvco / (n * s) * np.exp(-s * tref / 2)
        return np.abs(g / (1 + g))

    f = np.logspace(5, 9, 40001)
    h = gain(f)
    top = np.argmax(h)
    above = top + np.flatnonzero(h[top:] < 2 ** -0.5)[0]
    low, high = f[above - 1], f[above]
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if gain(middle) > 2 ** -0.5 else (low, middle)
    return low, 20 * np.log10(h[top])


@pytest.mark.parametrize("kvco_over_f, expected_mhz", [(0.49, 4.5), (0.60, 5.5), (0.75, 6.7), (0.91, 7.9)])
def test_linear_view_against_the_plain_formula(kvco_over_f, expected_mhz):
    """python-control's figures against a direct evaluation, at the ends and middle of the
    first cut's Kvco/f spread with Icp 23 uA (the review's 4.5..7.9 MHz)."""
    bw, peaking = closed_loop_direct(23e-6, kvco_over_f)
    view = model.linear_view(23e-6, 6.8e3, 64e-12, 3.2e-12, kvco_over_f * 16 / TREF, 16, TREF)
    assert bw / 1e6 == pytest.approx(expected_mhz, abs=0.06)
    assert view["bw_hz"] == pytest.approx(bw, rel=2e-3)
    assert view["peaking_db"] == pytest.approx(peaking, abs=0.02)
    assert 0 < view["peaking_db"] < 1.5
    assert 45 < view["phase_margin_deg"] < 90


def test_linear_view_moves_with_the_loop_gain():
    """Twice the pump current widens the loop clearly, and the bandwidth does not move with N
    when Kvco scales with N (proportional tuning)."""
    one = model.linear_view(22.5e-6, 6.8e3, 64e-12, 3.2e-12, 0.6 * 4e9, 16, TREF)
    two = model.linear_view(45e-6, 6.8e3, 64e-12, 3.2e-12, 0.6 * 4e9, 16, TREF)
    assert two["bw_hz"] > 1.6 * one["bw_hz"]
    n12 = model.linear_view(22.5e-6, 6.8e3, 64e-12, 3.2e-12, 0.6 * 3e9, 12, TREF)
    assert n12["bw_hz"] == pytest.approx(one["bw_hz"], rel=1e-6)


def pump_tables(icp_ratio=None):
    levels = [0.0, 0.35, 0.7]
    curve = [4e9, 4.2e9, 4.4e9]
    return model.Tables(vdd_v=0.7, temps_c=[-40.0, 125.0], vco_vctrl_v=levels, vco_hz=[[curve] * 8] * 2,
                        dac_codes=[0, 127], dac_ratio=[[0.9, 1.1]] * 2, pump_vctrl_v=levels,
                        pump_up_a=[[20e-6] * 3, [24e-6] * 3], pump_dn_a=[[20e-6] * 3, [24e-6] * 3],
                        r1_ohm=6.8e3, c1_f=64e-12, c2_f=3.2e-12, icp_ratio=icp_ratio)


def test_pump_codes_from_the_measured_ratios():
    assert pump_tables().icp(7, 0.35, -40.0) == pytest.approx(20e-6 * 12 / 8)
    ratios = [[0.6 + 0.1 * k for k in range(8)], [0.5 + 0.1 * k for k in range(8)]]
    tables = pump_tables(ratios)
    assert tables.icp(7, 0.35, -40.0) == pytest.approx(20e-6 * 1.3)
    assert tables.icp(0, 0.35, 125.0) == pytest.approx(24e-6 * 0.5)
    assert tables.icp(3, 0.35, 42.5) == pytest.approx(22e-6 * 0.85)  # halfway in both
    with pytest.raises(model.TableRangeError):
        tables.icp(8, 0.35, 25.0)
    with pytest.raises(ValueError):
        pump_tables([[1.0] * 7] * 2)


def test_tables_keep_their_json_form(tmp_path):
    tables = pump_tables([[1.0] * 8] * 2)
    tables.to_json(tmp_path / "t.json")
    again = model.Tables.from_json(tmp_path / "t.json")
    assert again.icp_ratio == tables.icp_ratio
    old = model.Tables.from_dict({key: value for key, value in tables.to_dict().items() if key != "icp_ratio"})
    assert old.icp_ratio is None


# ---- the DAC law and a DAC gain error
LINEAR = [24.0 + 0.25 * code for code in range(128)]


def dac_tables(idac_ua):
    tables = pump_tables()
    return model.Tables.from_dict(tables.to_dict() | {"idac_ua": idac_ua})


def test_dac_law_known_answer():
    law = model.dac_law_ua(mid_ua=30.0, ratio=2.0)
    assert len(law) == 128 and law[64] == pytest.approx(30.0)
    assert law[127] / law[0] == pytest.approx(2.0)
    assert law[0] == pytest.approx(30.0 / (1 + 64 / 127))
    assert np.allclose(np.diff(law), law[0] / 127)


def test_dac_law_default_is_the_trimmed_dac():
    # the dac bench's nominal sweep at tt/125 C: 31.81 / 40.18 / 48.64 uA at codes 0, 64, 127
    law = np.array(model.dac_law_ua())
    assert law[0] / law[64] == pytest.approx(31.81 / 40.18, rel=3e-3)
    assert law[127] / law[64] == pytest.approx(48.64 / 40.18, rel=3e-3)
    assert np.all(np.diff(law) > 0)


def test_dac_gain_error_on_a_linear_law():
    tables = dac_tables(LINEAR)
    assert tables.dac_equivalent(64) == pytest.approx(64)
    assert tables.dac_equivalent(64, 0.89) == pytest.approx((0.89 * 40 - 24) / 0.25)
    assert tables.dac_equivalent(64, 1.1) == pytest.approx(80) and tables.dac_equivalent(64, 0.9) == pytest.approx(48)
    assert tables.dac_equivalent(0, 2.0) == pytest.approx(96)


def test_dac_gain_error_follows_the_table():
    law = model.dac_law_ua()
    tables = dac_tables(law)
    assert tables.dac_equivalent(64, law[80] / law[64]) == pytest.approx(80)
    assert tables.dac_equivalent(64, law[40] / law[64]) == pytest.approx(40)
    assert tables.dac_equivalent(100, (law[100] + law[101]) / 2 / law[100]) == pytest.approx(100.5)


def test_dac_gain_error_beyond_the_table():
    tables = dac_tables(LINEAR)
    assert tables.dac_equivalent(0, 0.5) == pytest.approx(-48)
    assert tables.dac_equivalent(127, 1.5) == pytest.approx(127 + 0.5 * 55.75 / 0.25)
    with pytest.raises(model.TableRangeError):
        tables.vco(3, 0, 0.35, -40.0, dac_gain=0.5)
    with pytest.raises(model.TableRangeError):
        tables.dac_equivalent(128)


@pytest.mark.parametrize("idac", [
    LINEAR[:100],
    LINEAR[:64] + [float("nan")] + LINEAR[65:],
    LINEAR[:10] + [LINEAR[11], LINEAR[10]] + LINEAR[12:],
    [0.0] + LINEAR[1:],
    [24.0, 0.25],
])
def test_bad_dac_tables_fail(idac):
    with pytest.raises(ValueError):
        dac_tables(idac)


# ---- constants measured at each temperature
def test_per_temperature_constants_blend_linearly():
    values = pump_tables().to_dict() | {"preset_ohm": [150.0, 190.0], "pfd_reset_s": [40e-12, 30e-12],
                                        "hysteresis_v": [0.011, 0.009]}
    tables = model.Tables.from_dict(values)
    assert tables.at(tables.preset_ohm, -40.0) == pytest.approx(150.0)
    assert tables.at(tables.preset_ohm, 42.5) == pytest.approx(170.0)
    assert tables.at(tables.pfd_reset_s, 125.0) == pytest.approx(30e-12)
    assert tables.at(tables.pfd_reset_s, 42.5) == pytest.approx(35e-12)
    assert pump_tables().at(pump_tables().preset_ohm, 42.5) == 700.0
    with pytest.raises(model.TableRangeError):
        tables.at(tables.preset_ohm, 130.0)
    with pytest.raises(ValueError):
        model.Tables.from_dict(values | {"preset_ohm": [150.0]})
    with pytest.raises(ValueError):
        model.Tables.from_dict(values | {"pfd_reset_s": [40e-12, -30e-12]})


def test_measured_taps_and_thresholds_in_place_of_the_ratios():
    tables = pump_tables()
    assert tables.tap(2) == pytest.approx(0.43)
    assert tables.threshold("vl", 25.0) == pytest.approx(0.27)
    values = tables.to_dict() | {"tap_v": {"vpre": [0.349, 0.351], "vl": [0.27, 0.272], "vh": [0.428, 0.432]},
                                 "thresholds_v": {"vh": [0.425, 0.435], "vl": [0.265, 0.275]}}
    measured = model.Tables.from_dict(values)
    assert measured.tap(0, -40.0) == pytest.approx(0.349)
    assert measured.tap(2, 125.0) == pytest.approx(0.432)
    assert measured.threshold("vh", 42.5) == pytest.approx(0.430)
    assert measured.threshold("vl", -40.0) == pytest.approx(0.265)
    with pytest.raises(ValueError):
        model.Tables.from_dict(values | {"thresholds_v": {"vh": [0.43, 0.43]}})
