"""Known answers for the noise bench's integration, ISF and loop-gain code, and inputs that must fail."""

import argparse
import math
import re

import numpy as np
import pytest

from pennant import netlist, noisebench
from pennant.blocks import BlockError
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


# ---- oscillator spectrum from the ISF --------------------------------------------------------
def test_white_spectrum_known():
    f = grid(1e4, 1e9)
    h0, white = 2e12, 1e-22  # rad/C, A^2/Hz
    cls = {"count": 4, "phases": np.arange(8) / 8, "h": np.full(8, h0), "instants": np.arange(8) / 8,
           "psd": np.full((8, f.size), white), "white": np.full(8, white)}
    w, fl = noisebench.vco_spectrum(f, {"x": cls})
    assert w == pytest.approx(4 * h0 ** 2 * white / (2 * np.pi * f) ** 2, rel=1e-12)
    assert np.all(fl == 0)


def test_flicker_follows_isf_dc():
    f = grid(1e4, 1e9)
    phases = np.arange(16) / 16
    white = 1e-22
    psd = white + 1e-16 / f
    # an ISF without dc upconverts no flicker; a constant one does, as its square
    for h, dc in ((2e12 * np.cos(2 * np.pi * phases), 0.0), (np.full(16, 1e12), 1e12)):
        cls = {"count": 1, "phases": phases, "h": h, "instants": phases, "psd": np.tile(psd, (16, 1)),
               "white": np.full(16, white)}
        _, fl = noisebench.vco_spectrum(f, {"x": cls})
        assert fl == pytest.approx(dc ** 2 * (psd - white) / (2 * np.pi * f) ** 2, rel=1e-9, abs=1e-20)


def test_isf_sign_matters_for_flicker():
    f = grid(1e4, 1e9)
    phases = np.arange(8) / 8
    psd = 1e-22 + 1e-16 / f
    positive = np.full(8, 1e12)
    mixed = np.where(np.arange(8) < 4, 1e12, -1e12)
    found = []
    for h in (positive, mixed):
        cls = {"count": 1, "phases": phases, "h": h, "instants": phases, "psd": np.tile(psd, (8, 1)),
               "white": np.full(8, 1e-22)}
        found.append(noisebench.vco_spectrum(f, {"x": cls}))
    assert found[0][0] == pytest.approx(found[1][0])  # white part alike
    assert np.all(found[1][1] < 1e-6 * found[0][1])


def test_bad_noise_shape_fails():
    f = grid(1e4, 1e9)
    cls = {"count": 1, "phases": [0, 0.5], "h": [1, 1], "instants": [0, 0.5], "psd": np.ones((2, 3)),
           "white": [1, 1]}
    with pytest.raises(NoiseError):
        noisebench.vco_spectrum(f, {"x": cls})


def test_periodic_interp_wraps():
    assert noisebench.periodic_interp(0.95, [0.1, 0.5, 0.9], [1.0, 2.0, 3.0]) == pytest.approx(3.0 - 2.0 * 0.05 / 0.2)


# ---- the logic's loop-gain rule -------------------------------------------------------------
@pytest.mark.parametrize("ratio, code", [(0.0480, 3), (0.0728, 0), (0.0384, 5), (0.0576, 2)])
def test_icp_code_table(ratio, code):
    # slow at VPRE (count under 32 N), so the far count is taken at VH
    f_vpre = 3.9e9
    assert noisebench.icp_code(f_vpre, 0.0, f_vpre * (1 + ratio)) == code


def test_icp_code_lock_side():
    # fast at VPRE: the far count comes from VL; VH equal to VPRE would give no difference
    f_vpre = 4.2e9
    assert noisebench.icp_code(f_vpre, f_vpre * (1 - 0.048), f_vpre) == 3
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
    assert ".subckt vco_probe VCTRL VLB FBYP B0 B1 B2 CK CKB VDD VSS a1p a1n" in text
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


# ---- study copies: the VCO's cells scaled --------------------------------------------------
def test_scale_cell_known_lines():
    cell = """* test cell
.include ip/junction.sp
.subckt demo A B VDD VSS
NN1 B A VSS VSS nmos_lvt l=40n nfin=100 asej={100*aj} adej={100*aj} psej={100*pj} pdej={6*pj/2}
Cfix A VSS {19f*cscale}
Cg B VSS 0.18f
RCB VDD B {23k*rscale}             $ label
Cw_A A VSS {(0.15f+0.4f)*wire_scale}
.ends demo"""
    lines = noisebench.scale_cell(cell, 3, "demo_k3").split("\n")
    assert lines[1] == ".subckt demo_k3 A B VDD VSS"
    assert lines[2] == ("NN1 B A VSS VSS nmos_lvt l=40n nfin=300 asej={3*(100*aj)} adej={3*(100*aj)} "
                        "psej={3*(100*pj)} pdej={3*(6*pj/2)}")
    assert lines[3:7] == ["Cfix A VSS {3*(19f*cscale)}", "Cg B VSS {3*(0.18f)}", "RCB VDD B {(23k*rscale)/3}",
                          "Cw_A A VSS {(0.15f+0.4f)*wire_scale}"]
    assert lines[7] == ".ends demo_k3"


def test_scaled_cells_values():
    text = noisebench.scaled_cells(2)
    original = sum(int(n) for cell in noisebench.SCALED_CELLS
                   for n in re.findall(r"nfin=(\d+)", (noisebench.ROOT / f"ip/{cell}.sp").read_text()))
    assert sum(int(n) for n in re.findall(r"nfin=(\d+)", text)) == 2 * original
    params = {"aj": 1.0, "pj": 1.0, "cscale": 1.0, "rscale": 1.0}
    npf = netlist.subcircuit(text, "npf_k2")
    assert netlist.spice_value(next(l for l in npf if l.startswith("Rp ")).split()[3], params) == pytest.approx(22.5e3)
    assert netlist.spice_value(next(l for l in npf if l.startswith("Cp0 ")).split()[3], params) == pytest.approx(36e-15)


@pytest.mark.parametrize("line", ["NN1 B A VSS VSS nmos_lvt l=40n nfin=4",
                                  "NN1 B A VSS VSS nmos_lvt l=40n nf=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}",
                                  "Cc A B 1f m=2", "Xsub A B cell", "+ nfin=2", "Ll A B 1n"])
def test_scale_cell_unparsable_fails(line):
    with pytest.raises(BlockError):
        noisebench.scale_cell(f".subckt demo A B\n{line}\n.ends demo", 2, "demo_k2")


def test_vco_copy_scaled_instances():
    text = noisebench.vco_copy(True, 4)
    assert text.count("VSS vco_cell_k4\n") == 12 and text.count("VSS capbank_k4\n") == 24  # vco and vco_probe
    assert ".subckt injbuf_k4 " in text and " vco_out\n" in text


@pytest.mark.parametrize("text", ["160k", "160k,", "160k,10p,1", "abc,10p", "-1k,10p", "160k,0"])
def test_parse_filter_fails(text):
    with pytest.raises(argparse.ArgumentTypeError):
        noisebench.parse_filter(text)


def test_parse_filter_known():
    assert noisebench.parse_filter("160k,10p") == pytest.approx((160e3, 10e-12))
