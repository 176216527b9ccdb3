"""Known answers for the dac bench's measurements, and inputs that must fail."""

import math
import re

import numpy as np
import pytest

from pennant import dacbench

CODES = dacbench.CODES


def geometric(step_pct, f0=3.5e9):
    """f of every code rising by exactly step_pct a code."""
    return f0 * (1 + step_pct / 100) ** np.arange(CODES)


VDD = 0.7


def write_sweep(path, vlb, idac, vdd=VDD, supply=-250e-6, codes=None):
    """A sweep file as ngspice's wrdata writes it: code, VLB, code, I(Nlb) (negative: out of the
    drain), code, VDD's source, code, VDD's grid node, code, I(Vdd) (negative: delivered)."""
    codes = np.arange(CODES) if codes is None else codes
    supply = np.broadcast_to(supply, codes.shape)
    np.savetxt(path, np.column_stack([codes, vlb, codes, -np.asarray(idac), codes, np.broadcast_to(vdd, codes.shape),
                                      codes, vdd + dacbench.SUPPLY_R * supply, codes, supply]))
    return path


# ---- steps
def test_steps_known_answer():
    steps = dacbench.steps_pct(geometric(0.22))
    assert steps.shape == (CODES - 1,)
    assert np.allclose(steps, 0.22, rtol=1e-9)


def test_falling_frequency_gives_negative_steps():
    steps = dacbench.steps_pct(geometric(0.22)[::-1])
    assert np.all(steps < 0)
    assert steps[0] == pytest.approx(100 * (1 / 1.0022 - 1), rel=1e-9)


def test_one_large_step_is_found_in_place():
    f = geometric(0.2)
    f[80:] *= 1.004
    steps = dacbench.steps_pct(f)
    assert int(np.argmax(steps)) == 79
    assert steps[79] == pytest.approx(100 * (1.002 * 1.004 - 1), rel=1e-9)
    assert np.allclose(np.delete(steps, 79), 0.2, rtol=1e-9)


@pytest.mark.parametrize("bad", [np.full(CODES - 1, 4e9), np.full(CODES, np.nan), -geometric(0.2)])
def test_steps_of_garbled_frequencies_fail(bad):
    with pytest.raises(dacbench.DacError):
        dacbench.steps_pct(bad)


# ---- span
def test_span_known_answer():
    f = 4e9 * (1 + 0.002 * (np.arange(CODES) - 64))
    low, high = dacbench.span_pct(f)
    assert low == pytest.approx(-12.8, rel=1e-9)
    assert high == pytest.approx(12.6, rel=1e-9)


def test_span_of_a_falling_dac_is_reversed():
    f = 4e9 * (1 - 0.002 * (np.arange(CODES) - 64))
    low, high = dacbench.span_pct(f)
    assert low == pytest.approx(12.8, rel=1e-9) and high == pytest.approx(-12.6, rel=1e-9)


def test_span_of_a_short_table_fails():
    with pytest.raises(dacbench.DacError):
        dacbench.span_pct(geometric(0.2)[:100])


# ---- f of every code from f(VLB)
def curve(v):
    """A smooth f(VLB) of degree 3: falls as VLB rises."""
    return 4e9 * (1 - 2.0 * (v - 0.3) + 3.0 * (v - 0.3) ** 2 - 4.0 * (v - 0.3) ** 3)


def test_code_frequencies_known_answer():
    levels = np.linspace(0.25, 0.35, 5)
    vlb = np.linspace(0.34, 0.26, CODES)
    found = dacbench.code_frequencies(levels, curve(levels), vlb)
    assert np.allclose(found, curve(vlb), rtol=1e-9)


def test_code_frequencies_take_levels_in_any_order():
    levels = np.array([0.35, 0.25, 0.30, 0.275, 0.325])
    vlb = np.linspace(0.34, 0.26, CODES)
    assert np.allclose(dacbench.code_frequencies(levels, curve(levels), vlb), curve(vlb), rtol=1e-9)


def test_steps_through_code_frequencies():
    # VLB falls 0.5 mV a code on a slope of -2 /V around 0.3 V: steps of about 0.1 % of f
    levels = np.linspace(0.25, 0.35, 5)
    vlb = 0.332 - 0.0005 * np.arange(CODES)
    steps = dacbench.steps_pct(dacbench.code_frequencies(levels, 4e9 * (1 - 2.0 * (levels - 0.3)), vlb))
    assert steps[64] == pytest.approx(100 * 0.001 / (1 - 2.0 * (vlb[64] - 0.3)), rel=1e-6)
    assert np.all(steps > 0)


def test_codes_outside_the_levels_fail():
    levels = np.linspace(0.27, 0.33, 5)
    with pytest.raises(dacbench.DacError):
        dacbench.code_frequencies(levels, curve(levels), np.linspace(0.34, 0.26, CODES))


@pytest.mark.parametrize("levels, freqs", [
    ([0.25, 0.35], [4e9, 3.6e9]),
    ([0.25, 0.30, 0.30, 0.35], [4.2e9, 4e9, 4e9, 3.8e9]),
    ([0.25, 0.30, 0.35], [4.2e9, float("nan"), 3.8e9]),
    ([0.25, 0.30, 0.35], [4.2e9, 0.0, 3.8e9]),
    ([0.25, 0.30, 0.35], [4.2e9, 4e9]),
])
def test_bad_level_tables_fail(levels, freqs):
    with pytest.raises(dacbench.DacError):
        dacbench.code_frequencies(levels, freqs, np.linspace(0.34, 0.26, CODES))


# ---- sweep files and levels
def test_read_sweep_known_answer(tmp_path):
    vlb = np.linspace(0.33, 0.27, CODES)
    idac = 24e-6 + 0.25e-6 * np.arange(CODES)
    found_vlb, found_idac = dacbench.read_sweep(write_sweep(tmp_path / "s.txt", vlb, idac), VDD)
    assert np.allclose(found_vlb, vlb) and np.allclose(found_idac, idac)
    assert found_idac[64] == pytest.approx(40e-6)


def test_read_sweep_cut_short_fails(tmp_path):
    path = write_sweep(tmp_path / "s.txt", np.linspace(0.33, 0.27, CODES), np.full(CODES, 3e-5))
    path.write_text("\n".join(path.read_text().split("\n")[:100]))
    with pytest.raises(dacbench.DacError):
        dacbench.read_sweep(path, VDD)


def test_read_sweep_missing_or_garbled_fails(tmp_path):
    with pytest.raises(dacbench.DacError):
        dacbench.read_sweep(tmp_path / "none.txt", VDD)
    (tmp_path / "g.txt").write_text("0 0.3 0 -3e-5 0 0.7 0 0.69997 0 -2.5e-4\nnot numbers\n")
    with pytest.raises(dacbench.DacError):
        dacbench.read_sweep(tmp_path / "g.txt", VDD)
    (tmp_path / "four.txt").write_text("0 0.3 0 -3e-5\n1 0.3 1 -3e-5\n")
    with pytest.raises(dacbench.DacError):
        dacbench.read_sweep(tmp_path / "four.txt", VDD)


def test_read_sweep_keeps_the_whole_codes(tmp_path):
    codes = np.arange(0, CODES - 0.9, 0.25)
    vlb = 0.33 - 0.0005 * codes
    write_sweep(tmp_path / "s.txt", vlb, 24e-6 + 0.25e-6 * codes, codes=codes)
    found_vlb, found_idac = dacbench.read_sweep(tmp_path / "s.txt", VDD)
    assert found_vlb.shape == (CODES,)
    assert found_vlb[100] == pytest.approx(0.33 - 0.05) and found_idac[1] == pytest.approx(24.25e-6)


@pytest.mark.parametrize("error", [-4.9e-5, 4.9e-5, 1.1e-6])
def test_read_sweep_with_the_source_off_fails(tmp_path, error):
    # as met at tt/-40 C: VDD's source solved 49 uV low
    source = np.full(CODES, VDD)
    source[41] += error
    path = write_sweep(tmp_path / "s.txt", np.linspace(0.33, 0.27, CODES), np.full(CODES, 3e-5), source)
    with pytest.raises(dacbench.SolveError, match="code 41"):
        dacbench.read_sweep(path, VDD)


def test_read_sweep_with_a_supply_current_taken_in_fails(tmp_path):
    # as met at ss/-40 C, seed 9: the grid node 39 uV above the source
    supply = np.full(CODES, -250e-6)
    supply[2] = 390e-6
    path = write_sweep(tmp_path / "s.txt", np.linspace(0.33, 0.27, CODES), np.full(CODES, 3e-5), supply=supply)
    with pytest.raises(dacbench.SolveError, match="code 2"):
        dacbench.read_sweep(path, VDD)


@pytest.mark.parametrize("jump", [-60e-6, 60e-6])
def test_read_sweep_with_a_supply_jump_fails(tmp_path, jump):
    supply = np.full(CODES, -250e-6)
    supply[41] += jump
    path = write_sweep(tmp_path / "s.txt", np.linspace(0.33, 0.27, CODES), np.full(CODES, 3e-5), supply=supply)
    with pytest.raises(dacbench.SolveError, match="jumps 60 uA from code 40 to 41"):
        dacbench.read_sweep(path, VDD)


def test_read_sweep_takes_real_supply_changes(tmp_path):
    # 0.5 uV on the source, and 40 uA between two points (13 uA seen at code 63.4)
    source = np.full(CODES, VDD)
    source[41] += 0.5e-6
    supply = np.full(CODES, -250e-6)
    supply[64:] -= 40e-6
    path = write_sweep(tmp_path / "s.txt", np.linspace(0.33, 0.27, CODES), np.full(CODES, 3e-5), source, supply)
    assert dacbench.read_sweep(path, VDD)[0].shape == (CODES,)


def test_read_sweep_with_wrong_codes_fails(tmp_path):
    path = tmp_path / "s.txt"
    codes = np.arange(CODES) * 2
    write_sweep(path, np.full(CODES, 0.3), np.full(CODES, 3e-5), codes=codes)
    with pytest.raises(dacbench.DacError):
        dacbench.read_sweep(path, VDD)


def test_levels_cover_every_sweep():
    levels = dacbench.vlb_levels([[0.30, 0.27], [0.33, 0.29]], count=5, margin=0.003)
    assert levels[0] == pytest.approx(0.267) and levels[-1] == pytest.approx(0.333)
    assert len(levels) == 5 and np.all(np.diff(levels) > 0)


def test_levels_of_nothing_fail():
    with pytest.raises(dacbench.DacError):
        dacbench.vlb_levels([[]])


# ---- band guess
def test_nearest_band():
    # band 0 is the highest: a band running two steps fast is two bands too high, so go to band + 2
    step = 1 + dacbench.BAND_STEP
    assert dacbench.nearest_band(3, 4e9) == 3
    assert dacbench.nearest_band(3, 4e9 * step ** 0.9) == 3 and dacbench.nearest_band(3, 4e9 / step ** 0.9) == 3
    assert dacbench.nearest_band(3, 4e9 * step ** 1.2) == 4
    assert dacbench.nearest_band(3, 4e9 * step ** 2) == 5
    assert dacbench.nearest_band(3, 4e9 / step ** 2) == 1
    assert dacbench.nearest_band(3, 4e9 * step ** 2, rising=True) == 1
    assert dacbench.nearest_band(0, 2e9) == 0 and dacbench.nearest_band(7, 9e9) == 7


# ---- mismatch draws
def test_mismatch_sigma_scales_with_fins():
    paths = [(f"n.xdac.n{k}", 8) for k in range(4000)]
    values = np.array([float(line.split("=")[1]) for line in dacbench.mismatch_lines(paths, 3)])
    assert np.std(values) == pytest.approx(0.005, rel=0.05)
    two = np.array([float(line.split("=")[1]) for line in dacbench.mismatch_lines([(p, 2) for p, _ in paths], 3)])
    assert np.std(two) == pytest.approx(0.010, rel=0.05)


def test_mismatch_draws_are_fixed_by_the_seed():
    paths = [("n.xdac.nm1", 2), ("npr", 8)]
    assert dacbench.mismatch_lines(paths, 4) == dacbench.mismatch_lines(paths, 4)
    assert dacbench.mismatch_lines(paths, 4) != dacbench.mismatch_lines(paths, 5)
    assert dacbench.mismatch_lines(paths, 4)[1].startswith("alter @npr[delvtrand] = ")


NETLIST = """.subckt dac7 D0 NBIAS VLB VDD VSS
Nm1  pd   NBIAS VSS VSS nmos_lvt l=40n nfin=2   $ copy
Nlb  VLB  VLB   VDD VDD pmos_lvt l=40n nfin=8
R0   y    s0    {31.58k*rscale}
.ends dac7
.subckt vco_cell INP INN OUTP OUTN VCTRL VLB INJP INJN VDD VSS
NBP NB VLB VDD VDD pmos_lvt l=40n nfin=3
NBN NB NB VSS VSS nmos_lvt l=40n nfin=4
.ends vco_cell
"""


def test_devices_and_vlb_gates_from_a_netlist():
    assert dacbench.devices(NETLIST, "dac7") == [("nm1", 2), ("nlb", 8)]
    assert dacbench.vlb_gates(NETLIST) == [("NBP", "pmos_lvt", "40n", "3")]
    with pytest.raises(dacbench.DacError):
        dacbench.devices(NETLIST, "bias")
    with pytest.raises(dacbench.DacError):
        dacbench.vlb_gates(NETLIST.replace("VLB VDD VDD", "VG VDD VDD"))


def bit_values(c):
    """Each bit source's value (in units of vdd) at bench voltage c."""
    values = []
    for line in [line for line in dacbench.code_bits().split("\n") if line.startswith("Bd")]:
        expression = line.split("= {vdd}*", 1)[1].replace("v(vc)", "c").replace("floor", "math.floor")
        values.append(eval(expression, {"math": math, "c": c}))
    return values


def test_code_bits_split_the_code():
    for c in (0, 1, 63, 64, 100, 127):
        assert bit_values(float(c)) == pytest.approx([(c >> k) & 1 for k in range(7)])


def test_code_bits_ramp_between_codes():
    # 63 -> 64: bits 0..5 fall and bit 6 rises, all halfway at 63.5
    assert bit_values(63.5) == pytest.approx([0.5] * 7)
    assert bit_values(100.25) == pytest.approx([0.25, 0, 1, 0, 0, 1, 1])
    assert bit_values(63.999999999) == pytest.approx([0, 0, 0, 0, 0, 0, 1], abs=1e-6)


# ---- a sweep that stops is run once more, with the retry options
class FakeBench:
    """Stands for Blocks: the first `stops` runs stop, the next `inexact` runs write a sweep
    whose supply takes current in, and the rest write a good sweep."""

    vdd = VDD

    def __init__(self, folder, stops=0, inexact=0):
        self.folder, self.stops, self.inexact, self.decks = folder, stops, inexact, []

    def run(self, deck, name, minutes, temp=None):
        self.decks.append((name, deck))
        if len(self.decks) <= self.stops:
            raise dacbench.spice.SpiceError(f"{name}: singular matrix")
        output = re.search(r"(?m)^wrdata (\S+) ", deck)[1]
        supply = 1e-3 if len(self.decks) <= self.stops + self.inexact else -250e-6
        write_sweep(self.folder / output, np.linspace(0.33, 0.27, CODES), 24e-6 + 0.25e-6 * np.arange(CODES), supply=supply)
        return "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def test_sweep_runs_once_when_it_succeeds(tmp_path):
    bench = FakeBench(tmp_path)
    vlb, idac, failed, stepped = dacbench.sweep(bench, NETLIST, "seed1", ["alter @npr[delvtrand] = 0.001"], 1 / 16)
    assert failed == [] and len(bench.decks) == 1 and idac[64] == pytest.approx(40e-6) and stepped == 1
    assert f".options {dacbench.SWEEP_OPTIONS} pivrel=0.01\n" in bench.decks[0][1]
    assert "alter @npr[delvtrand] = 0.001" in bench.decks[0][1]


def test_sweep_that_stops_runs_at_the_next_pivrel(tmp_path):
    bench = FakeBench(tmp_path, stops=1)
    _, _, failed, _ = dacbench.sweep(bench, NETLIST, "seed1", [], 1 / 16)
    assert failed == ["dac_seed1"] and [name for name, _ in bench.decks] == ["dac_seed1", "dac_seed1_p1"]
    assert f".options {dacbench.SWEEP_OPTIONS} pivrel=0.1\n" in bench.decks[1][1]
    assert "wrdata dac_seed1_p1.txt " in bench.decks[1][1]


def test_inexact_sweeps_run_again_down_to_the_retry(tmp_path):
    bench = FakeBench(tmp_path, stops=1, inexact=2)
    _, _, failed, _ = dacbench.sweep(bench, NETLIST, "seed1", [], 1 / 16)
    assert failed == ["dac_seed1", "dac_seed1_p1", "dac_seed1_p2"]
    assert bench.decks[-1][0] == "dac_seed1_retry"
    assert f".options {dacbench.RETRY_OPTIONS} pivrel=0.5\n" in bench.decks[-1][1]


def test_sweep_that_never_passes_fails(tmp_path):
    with pytest.raises(dacbench.DacError, match="every sweep of seed1 failed"):
        dacbench.sweep(FakeBench(tmp_path, stops=2, inexact=2), NETLIST, "seed1", [], 1 / 16)


def test_sweep_deck_steps_and_supply(tmp_path):
    bench = FakeBench(tmp_path)
    dacbench.sweep(bench, NETLIST, "seed1", [], 1 / 16)
    deck = bench.decks[0][1]
    assert f"dc vc 0 {CODES - 1} 0.0625\n" in deck
    assert "Vdd vdd_s 0 {vdd}\nRvdd vdd_s vdd 0.1\n" in deck
    assert "wrdata dac_seed1.txt v(vlb) @n.xdac.nlb[ids] v(vdd_s) v(vdd) i(vdd)\n" in deck


@pytest.mark.parametrize("temp, points", [(-40, 16), (-0.1, 16), (0, 8), (25, 8), (59.9, 8), (60, 4), (125, 4)])
def test_sweep_step_by_temperature(temp, points):
    assert dacbench.sweep_step(temp) == 1 / points


def test_gmin_steppings_are_counted():
    log = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
           "No. of Data Rows : 2033\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert dacbench.gmin_steppings(log) == 2
    assert dacbench.gmin_steppings("No. of Data Rows : 2033\n") == 0


# ---- f(VLB): windows sized from the run's own rate
def test_vlb_windows_are_resized_for_a_slow_clock(signoff_env, oscillator):
    bench = dacbench.Blocks()
    made = oscillator(bench, 1.3e9)
    levels = [0.28, 0.30, 0.32, 0.34]
    assert dacbench.vlb_sweep(bench, 3, levels, [(0.4, 0.46)] * 4) == pytest.approx([1.3e9] * 4, rel=1e-3)
    assert [name for name, _ in made.runs] == [name for k in range(4) for name in (f"vco_vlb_b3_l{k}", f"vco_vlb_b3_l{k}_resized")]
    assert bench.resized_runs == 4


def test_vlb_windows_of_the_plan_run_once(signoff_env, oscillator):
    bench = dacbench.Blocks()
    made = oscillator(bench, 3.3e9)
    assert dacbench.vlb_sweep(bench, 3, [0.28, 0.30, 0.32, 0.34], [(0.4, 0.46)] * 4) == pytest.approx([3.3e9] * 4, rel=1e-3)
    assert len(made.runs) == 4 and bench.resized_runs == 0


def test_an_unsettled_level_runs_once_more_slowly(signoff_env, oscillator):
    bench = dacbench.Blocks()
    made = oscillator(bench, lambda level, run: np.where(level("Vc") > 0, 3.3e9 * (1 + 0.01 * (run == 1)
                      * (np.arange(level("Vc").size) > level("Vc").size * 0.85)), 0))
    assert dacbench.vlb_sweep(bench, 3, [0.28], [(0.4, 0.46)]) == pytest.approx([3.3e9], rel=1e-3)
    assert [name for name, _ in made.runs] == ["vco_vlb_b3_l0", "vco_vlb_b3_l0_slow"] and bench.unsettled_reruns == 1


def test_vlb_sweep_of_a_stopped_clock_fails(signoff_env, oscillator):
    bench = dacbench.Blocks()
    oscillator(bench, 3.3e9, stops=0.5)
    with pytest.raises(dacbench.BlockError, match="vco_vlb_b3_l0(_resized)? at VLB"):
        dacbench.vlb_sweep(bench, 3, [0.28, 0.30, 0.32, 0.34], [(0.4, 0.46)] * 4)


def test_each_vlb_level_starts_its_filters_there(signoff_env, oscillator):
    bench = dacbench.Blocks()
    oscillator(bench, 3.3e9)
    deck = dacbench.vlb_deck(bench, 3, 0.3125, (0.41, 0.47), 8e-9, "x")
    assert "Vlb vlb_s 0 0.3125" in deck and "Xdac" not in deck
    assert "v(xvco.vlbf)=0.3125" in deck and "v(xvco.xb3.nbf)=0.41" in deck and "v(vlb_s)=0.3125" in deck
    assert "v(xvco.xfb.cn2)=0.47" in deck and "v(xvco.fan)=0.47" in deck


def test_filter_points_known_answer_and_missing_values(signoff_env, monkeypatch):
    bench = dacbench.Blocks()
    calls = []

    def run(deck, name, minutes, temp=None):
        calls.append((name, temp))
        return "filter_point 0.28 0.401 0.46\nfilter_point 0.3 0.395 0.47\n"

    monkeypatch.setattr(bench, "run", run)
    assert dacbench.filter_points(bench, [0.28, 0.30]) == [(0.401, 0.46), (0.395, 0.47)]
    assert dacbench.filter_points(bench, [0.28, 0.30], -40.0) == [(0.401, 0.46), (0.395, 0.47)]
    # at the table's own temperature, in a run named for it
    assert calls == [("filter_points", None), ("filter_points_t-40", -40.0)]
    with pytest.raises(dacbench.DacError):
        dacbench.filter_points(bench, [0.28, 0.30, 0.32])
