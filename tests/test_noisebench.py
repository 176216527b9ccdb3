"""Known answers for the noise bench's integration, ISF and loop-gain code, and inputs that must fail."""

import math
import re
import subprocess

import numpy as np
import pytest

from pennant import noisebench
from pennant.noisebench import NoiseError

F0 = 4.0e9


def grid(start=1e3, stop=1e9, per_decade=10):
    return np.logspace(math.log10(start), math.log10(stop), int(round(per_decade * math.log10(stop / start))) + 1)


# ---- integration ---------------------------------------------------------------------------
def test_flat_spectrum():
    f = grid()
    found = noisebench.jitter_s(f, np.full(f.size, -100.0), F0)
    expected = math.sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 * math.pi * F0)
    assert found == pytest.approx(expected, rel=1e-9)


def test_one_over_f_squared():
    f = grid()
    level = -90.0  # dBc/Hz at 1 MHz
    l_dbc = level + 20 * np.log10(1e6 / f)
    power = 10 ** (level / 10) * 1e12 * (1 / 1e4 - 1 / 1e8)
    found = noisebench.jitter_s(f, l_dbc, F0)
    assert found == pytest.approx(math.sqrt(2 * power) / (2 * math.pi * F0), rel=1e-9)


def test_band_edge_factor_of_two_shows():
    f = grid()
    flat = np.full(f.size, -100.0)
    whole = noisebench.jitter_s(f, flat, F0)
    half = noisebench.jitter_s(f, flat, F0, band=(1e4, 5e7))
    assert whole / half == pytest.approx(math.sqrt((1e8 - 1e4) / (5e7 - 1e4)), rel=1e-9)
    # 1/f^2: the low edge carries it
    steep = -90 + 20 * np.log10(1e6 / f)
    low = noisebench.jitter_s(f, steep, F0)
    doubled = noisebench.jitter_s(f, steep, F0, band=(2e4, 1e8))
    assert (low / doubled) ** 2 == pytest.approx((1 / 1e4 - 1 / 1e8) / (1 / 2e4 - 1 / 1e8), rel=1e-9)


def test_carrier_scales_jitter():
    f = grid()
    flat = np.full(f.size, -100.0)
    assert noisebench.jitter_s(f, flat, 2e9) == pytest.approx(2 * noisebench.jitter_s(f, flat, 4e9), rel=1e-12)


@pytest.mark.parametrize("f, l_dbc", [
    (grid(1e4, 5e7), np.full(grid(1e4, 5e7).size, -100.0)),  # short of 100 MHz
    (grid(2e4, 1e9), np.full(grid(2e4, 1e9).size, -100.0)),  # starts above 10 kHz
    ([], []),
    ([1e4], [-100.0]),
    (grid()[::-1], np.full(grid().size, -100.0)),
    (grid(), np.where(grid() > 1e6, np.nan, -100.0)),
    (grid(), np.full(grid().size - 1, -100.0)),
    ("garbled", "spectrum"),
])
def test_bad_spectrum_fails(f, l_dbc):
    with pytest.raises(NoiseError):
        noisebench.jitter_s(f, l_dbc, F0)


def test_power_law_integral_exact():
    f = np.array([1e4, 1e5, 1e6])
    s = 1e-6 / f  # 1/f
    assert noisebench.integrate_power_law(f, s) == pytest.approx(1e-6 * math.log(100), rel=1e-12)


# ---- phase step of a kick ---------------------------------------------------------------------
def wave(step, t_kick, period=250e-12, stop=8e-9, dt=0.5e-12, offset=0.0):
    """Differential sine of a ring, its phase stepped by `step` rad at t_kick."""
    t = np.arange(0.0, stop, dt)
    phase = 2 * math.pi * t / period + np.where(t >= t_kick, step, 0.0)
    return t, 0.15 * np.sin(phase) + offset


def edges(t, v):
    from pennant import measure
    return measure.crossings(t, v, 0.0), measure.crossings(t, v, 0.0, rising=False)


@pytest.mark.parametrize("step", [0.01, -0.01, 0.003])
def test_phase_step_known(step):
    period = 250e-12
    t_kick = 16 * period + 0.3 * period
    rising, falling = edges(*wave(step, t_kick))
    found, theta = noisebench.phase_step(rising, falling, t_kick, period)
    assert found == pytest.approx(step, abs=2e-5)
    assert theta == pytest.approx(0.3, abs=1e-3)


def test_phase_step_sign_and_offset():
    # a sine with an offset has unequal half cycles; the separate lines for rising and falling
    # edges keep the step exact
    period = 250e-12
    t_kick = 16 * period + 0.7 * period
    rising, falling = edges(*wave(0.02, t_kick, offset=0.03))
    found, theta = noisebench.phase_step(rising, falling, t_kick, period)
    assert found == pytest.approx(0.02, abs=3e-5)
    assert found > 0
    # the offset moves the rising zero crossing a little earlier: asin(0.2) of a cycle
    assert theta == pytest.approx(0.7 + math.asin(0.2) / (2 * math.pi), abs=1e-3)


def test_phase_step_missing_edges_fail():
    period = 250e-12
    t_kick = 16 * period
    rising, falling = edges(*wave(0.01, t_kick))
    with pytest.raises(NoiseError):
        noisebench.phase_step(rising[rising < t_kick], falling[falling < t_kick], t_kick, period)
    gap = (rising < t_kick - 2 * period) | (rising > t_kick - 1 * period)
    with pytest.raises(NoiseError):
        noisebench.phase_step(rising[gap], falling, t_kick, period)


# ---- held nodes summed with their ISF -----------------------------------------------------
KT = 1.380649e-23 * 300.15  # ngspice's default 27 C


def held_pair_noise(folder, topology, gains):
    """Output PSD (V^2/Hz) of the bench's weighted sum over two held nodes x and y, by ngspice."""
    deck = "\n".join(["* two held nodes", topology, "Vh_x x 0 0 ac 1", "Vh_y y 0 0",
                      *noisebench.sense_lines(["x", "y"]), *noisebench.sum_lines("ph", ["x", "y"], gains, scale=1.0),
                      ".control", "set filetype=ascii", "noise v(ph) vh_x dec 1 1e4 1e6 1", "setplot noise1",
                      "write pair.raw", ".endc", ".end"])
    (folder / "pair.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "pair.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    f, vectors = noisebench.read_noise_raw(folder / "pair.raw")
    total, parts = noisebench.device_parts(vectors)
    assert f.size == 3 and set(parts) == {"rm"}
    return total


# Rm's noise current splits evenly into x and y (in phase); across x and y it goes into one and out of the other
CORRELATED = "Rm m 0 10k\nRxm x m 1 noisy=0\nRym y m 1 noisy=0"
ANTICORRELATED = "Rm x y 10k"


@pytest.mark.parametrize("topology, gains, expected", [
    (CORRELATED, (1.0, 1.0), 1.0),  # i/2 + i/2; powers would give 0.5
    (CORRELATED, (1.0, -1.0), 0.0),  # powers would give 0.5
    (CORRELATED, (2.0, 2.0), 4.0),  # h twice: four times the power
    (CORRELATED, (3.0, 1.0), 4.0),
    (ANTICORRELATED, (1.0, 1.0), 0.0),  # powers would give 2
    (ANTICORRELATED, (1.0, -1.0), 4.0),  # powers would give 2
    (ANTICORRELATED, (2.0, -2.0), 16.0),
])
def test_held_nodes_summed_as_currents(tmp_path, topology, gains, expected):
    total = held_pair_noise(tmp_path, topology, gains)
    assert total == pytest.approx(np.full(3, expected * 4 * KT / 1e4), rel=1e-3, abs=1e-6 * 4 * KT / 1e4)


def test_sum_lines_checks():
    lines = noisebench.sum_lines("ph0", ["a1p", "v(xvco.xa1.nbf)"], [2e12, -1e12])
    assert lines == ["Eph0_0 ph0_0 0 ns_a1p 0 0.002", "Eph0_1 ph0 ph0_0 xvco.xa1.nbf 0 -0.001"]
    with pytest.raises(NoiseError):
        noisebench.sum_lines("ph0", ["a1p"], [1.0, 2.0])
    with pytest.raises(NoiseError):
        noisebench.sum_lines("ph0", ["a1p"], [math.nan])


def test_node_isf_sides_and_rings():
    phases = np.arange(16) / 16
    isf = {f"a{s}p": {"phases": phases, "h": k * np.cos(2 * np.pi * phases)} for k, s in zip((1.0, 2.0, 3.0), "123")}
    found = noisebench.node_isf(isf, 0.0, {"1": 0.25, "2": 0.25, "3": 0.5})
    assert found["a1p"] == pytest.approx(1.0) and found["a1n"] == pytest.approx(-1.0)
    assert found["a3p"] == pytest.approx(3.0)
    # ring B a quarter cycle behind: its p side at theta takes A's curve at theta - 0.25
    assert found["b1p"] == pytest.approx(0.0, abs=1e-12) and found["b3p"] == pytest.approx(-3.0)
    at = noisebench.node_isf(isf, 0.25, {"1": 0.25, "2": 0.25, "3": 0.5})
    assert at["b2p"] == pytest.approx(2.0) and at["b2n"] == pytest.approx(-2.0)
    alone = noisebench.node_isf(isf, 0.0)
    assert all(alone[f"b{s}{side}"] == 0.0 for s in "123" for side in "pn") and alone["a2p"] == pytest.approx(2.0)


def test_isf_parts_known():
    phases = np.arange(16) / 16
    h = 0.5 + np.cos(2 * np.pi * phases) + 0.25 * np.cos(4 * np.pi * phases)
    common, difference = noisebench.isf_parts(phases, h)
    assert common == pytest.approx(math.sqrt(0.25 + 0.25 ** 2 / 2), rel=2e-2)
    assert difference == pytest.approx(math.sqrt(0.5), rel=2e-2)


def test_lag_cycles_known():
    period = 250e-12
    reference = np.arange(20) * period
    assert noisebench.lag_cycles(reference, reference + 0.3 * period, period) == pytest.approx(0.3)
    assert noisebench.lag_cycles(reference, reference + 0.95 * period, period) == pytest.approx(0.95)
    wobble = reference + period * np.where(np.arange(20) % 2, 0.98, 0.02)  # about the wrap
    assert noisebench.lag_cycles(reference, wobble, period) == pytest.approx(0.0, abs=1e-9) or \
        noisebench.lag_cycles(reference, wobble, period) == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(NoiseError):
        noisebench.lag_cycles(reference, reference + period * np.random.default_rng(1).random(20), period)
    with pytest.raises(NoiseError):
        noisebench.lag_cycles(reference, reference[:2], period)


def test_cyclo_spectrum_white_and_flicker():
    f = grid(1e4, 1e9)
    omega2 = (2 * np.pi * f) ** 2
    white = [1e-22, 3e-22]  # two instants
    flicker = [4e-16 / f, 1e-16 / f]  # magnitudes 2 and 1 (times sqrt(1e-16 / f))
    instants = [{"n.xvco.xa1.nn1": (np.full(f.size, w), fl), "r.xvco.xfa.rp": (np.full(f.size, w / 2), 0 * f)}
                for w, fl in zip(white, flicker)]
    found = noisebench.cyclo_spectrum(f, instants, noisebench.ring_group)
    assert found["vco"][0] == pytest.approx(2e-22 / omega2, rel=1e-12)
    assert found["vco"][1] == pytest.approx(1.5 ** 2 * 1e-16 / f / omega2, rel=1e-12)
    assert found["coupling"][0] == pytest.approx(1e-22 / omega2, rel=1e-12)
    assert np.all(found["coupling"][1] == 0)
    with pytest.raises(NoiseError):
        noisebench.cyclo_spectrum(f, [instants[0], {"n.xvco.xa1.nn1": instants[1]["n.xvco.xa1.nn1"]}], noisebench.ring_group)
    with pytest.raises(NoiseError):
        noisebench.cyclo_spectrum(f[:-1], instants, noisebench.ring_group)


def test_device_parts_add_up():
    vectors = {"onoise_spectrum": np.array([5.0, 5.0]), "onoise_rm": np.array([3.0, 3.0]),
               "onoise_rm_thermal": np.array([3.0, 3.0]), "onoise_rm_1overf": np.array([0.0, 0.0]),
               "onoise_n.x1.m1": np.array([4.0, 4.0]), "onoise_n.x1.m1_id": np.array([0.0, 4.0]),
               "onoise_n.x1.m1_1overf": np.array([4.0, 0.0])}
    total, parts = noisebench.device_parts(vectors)
    assert total == pytest.approx([25.0, 25.0])
    assert parts["n.x1.m1"][1] == pytest.approx([16.0, 0.0]) and parts["n.x1.m1"][0] == pytest.approx([0.0, 16.0])
    assert parts["rm"][0] == pytest.approx([9.0, 9.0])
    with pytest.raises(NoiseError):
        noisebench.device_parts({**vectors, "onoise_spectrum": np.array([5.0, 6.0])})
    with pytest.raises(NoiseError):
        noisebench.device_parts({key: value for key, value in vectors.items() if key != "onoise_spectrum"})
    with pytest.raises(NoiseError):
        noisebench.device_parts({"onoise_spectrum": np.array([5.0, 5.0])})


def test_read_noise_raw_garbled(tmp_path):
    good = """Title: t
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_r1\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
Values:
 0\t1e4
\t2e-9
\t2e-9

 1\t1e5
\t2e-9
\t2e-9
"""
    path = tmp_path / "n.raw"
    path.write_text(good)
    f, vectors = noisebench.read_noise_raw(path)
    assert f == pytest.approx([1e4, 1e5]) and vectors["onoise_spectrum"] == pytest.approx([2e-9, 2e-9])
    for bad in (good.replace("\t2e-9\n\n", "\tx\n\n"), good[:-8], good.replace("No. Points: 2", "No. Points: 3"),
                good.replace("frequency\tfrequency", "time\ttime"), good.replace(" 1\t1e5\n\t2e-9", " 1\t1e5\n\t-2e-9")):
        path.write_text(bad)
        with pytest.raises(NoiseError):
            noisebench.read_noise_raw(path)
    with pytest.raises(NoiseError):
        noisebench.read_noise_raw(tmp_path / "missing.raw")


@pytest.mark.parametrize("device, ring, slow", [
    ("n.xvco.xa1.nn1", "vco", "vco"), ("r.xvco.xfa.rp", "coupling", "vco"), ("n.xvco.xib.nm1", "coupling", "vco"),
    ("r.xvco.xb3.rnb", "vco", "nb_filter_r"), ("r.xvco.xvf.rf", "vco", "vlb_filter_r"), ("r.xdac.rf", "vco", "dac_bias"),
    ("n.xdac.m1", "vco", "dac_bias"), ("rvlb", "vco", "dac_bias"),
])
def test_device_groups(device, ring, slow):
    assert noisebench.ring_group(device) == ring and noisebench.slow_group(device) == slow


def test_periodic_interp_wraps():
    assert noisebench.periodic_interp(0.95, [0.1, 0.5, 0.9], [1.0, 2.0, 3.0]) == pytest.approx(3.0 - 2.0 * 0.05 / 0.2)


# ---- the logic's loop-gain rule -------------------------------------------------------------
# D/C = 0.08 V x Kvco/f: Kvco/f 0.82 (tt), 0.98 (ff), 0.68 (ss), 0.60 and 1.2 (ends)
@pytest.mark.parametrize("ratio, code", [(0.0656, 3), (0.0784, 2), (0.0544, 5), (0.0480, 6), (0.0960, 0)])
def test_icp_code_table(ratio, code):
    # slow at VPRE (count under 32 N), so the far count is taken at VH
    f_vpre = 3.9e9
    assert noisebench.icp_code(f_vpre, 0.0, f_vpre * (1 + ratio)) == code


def test_icp_code_lock_side():
    # fast at VPRE: the far count comes from VL; VH equal to VPRE would give no difference
    f_vpre = 4.2e9
    assert noisebench.icp_code(f_vpre, f_vpre * (1 - 0.0656), f_vpre) == 3
    with pytest.raises(NoiseError):
        noisebench.icp_code(3.9e9, 0.0, 3.9e9)


# ---- loop shapes and edge estimates ---------------------------------------------------------
def test_loop_shapes_ends():
    f = np.array([1e4, 1e9])
    rest, passed, _, _ = noisebench.loop_shapes(f, 50e-6, 6.8e3, 64e-12, 3.2e-12, 3e9)
    assert rest[0] < 1e-3 and passed[0] == pytest.approx(1, rel=1e-2)
    assert rest[1] == pytest.approx(1, rel=1e-2) and passed[1] < 1e-3


def test_edge_jitter_known():
    # sqrt(kT/C) at 300 K and 1 fF is 2.035 mV; over 0.7 V / 15 ps that is 43.6 fs a gate
    assert noisebench.edge_jitter(26.85, 0.7, 1) == pytest.approx(2.0352e-3 / (0.7 / 15e-12), rel=1e-3)
    assert noisebench.edge_jitter(26.85, 0.7, 4) == pytest.approx(2 * noisebench.edge_jitter(26.85, 0.7, 1))


def test_read_spectrum_garbled(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("1e4 1e-12\n1e5 oops\n")
    with pytest.raises(NoiseError):
        noisebench.read_spectrum(path)
    with pytest.raises(NoiseError):
        noisebench.read_spectrum(tmp_path / "missing.txt")
    path.write_text("1e4 1e-12\n1e5 2e-12\n")
    f, s = noisebench.read_spectrum(path)
    assert s[1] == pytest.approx(4e-24)


def test_vco_copy_without_injection():
    text = noisebench.vco_copy(injection=False)
    assert "XIA fap fap iap ian" in text and "XIB fbp fbp ibp ibn" in text
    assert re.search(r"(?m)^\.subckt vco_probe VCTRL VLB FBYP B0 B1 B2 CK CKB VDD VSS a1p a1n .* iap ian ibp ibn$", text)
    assert "XIA fap fan iap ian" in noisebench.vco_copy(injection=True)


def test_phase_step_under_drift():
    # the rate rising by 0.2 % in 3 ns moves an edge 6 periods on by about 0.9 ps against a
    # straight line; the fitted curvature takes it out
    period, stop, dt = 250e-12, 8e-9, 0.5e-12
    t = np.arange(0.0, stop, dt)
    t_kick = 16 * period + 0.45 * period
    rate = 1 / period * (1 + 2e-3 * t / 3e-9)
    phase = 2 * math.pi * np.cumsum(rate) * dt + np.where(t >= t_kick, 0.005, 0.0)
    rising, falling = edges(t, 0.15 * np.sin(phase))
    found, _ = noisebench.phase_step(rising, falling, t_kick, period)
    assert found == pytest.approx(0.005, abs=2e-4)


def test_linearity_worst_in_both_orders():
    phases = np.arange(8) / 8
    isf = {"a": {"phases": phases, "h": np.cos(2 * np.pi * phases)}}
    rms = math.sqrt(0.5)
    near = ("a", 0.0, 1.05)  # 5 % of h off at a peak
    far = ("a", 0.25, 0.2)  # 0.2 off where h crosses zero
    for pairs in ([near, far], [far, near]):
        assert noisebench.linearity(isf, pairs) == pytest.approx(0.2 / rms, rel=1e-9)
    assert noisebench.linearity(isf, [near]) == pytest.approx(0.05 / rms, rel=1e-9)
    with pytest.raises(NoiseError):
        noisebench.linearity(isf, [])
    with pytest.raises(NoiseError):
        noisebench.linearity({"a": {"phases": phases, "h": np.zeros(8)}}, [near])


def test_vco_ports():
    assert noisebench.vco_ports(".subckt vco VCTRL VLB FBYP B0 B1 B2 CK CKB VDD VSS\n.ends vco") == \
        ["VCTRL", "VLB", "FBYP", "B0", "B1", "B2", "CK", "CKB", "VDD", "VSS"]
    with pytest.raises(noisebench.BlockError):
        noisebench.vco_ports(".subckt vco_cell INP INN\n.ends vco_cell")


def test_widest_gap():
    assert noisebench.widest_gap([0.1, 0.3, 0.9]) == pytest.approx(0.6)
    assert noisebench.widest_gap([0.9, 0.1, 0.3]) == pytest.approx(0.6)
    assert noisebench.widest_gap([0.95, 0.05, 0.5]) == pytest.approx(0.45)
    assert noisebench.widest_gap(np.arange(8) / 8 + 0.01) == pytest.approx(0.125)
    with pytest.raises(NoiseError):
        noisebench.widest_gap([0.2])
