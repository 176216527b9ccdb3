"""Shared block measurements: deck pieces, sweep timing and the settling check (no simulator)."""

import re

import numpy as np
import pytest

from pennant import blocks, loopbench

ROOT = blocks.ROOT


def ports(path, cell):
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    assert match, f"{path} has no .subckt {cell}"
    return [word for word in match[1].split() if "=" not in word]


@pytest.mark.parametrize("line, path, cell", [
    (blocks.bias(), "ip/bias.sp", "bias"),
    (blocks.pfd("ref", "fb"), "ip/pfd.sp", "pfd"),
    (blocks.cp("vctrl", "nc1"), "ip/cp.sp", "cp"),
    (blocks.lf("vctrl", "nc1"), "ip/lf.sp", "lf"),
    (blocks.dac7(), "ip/dac7.sp", "dac7"),
    (blocks.vco("vctrl"), "ip/top/vco.sp", "vco"),
    (blocks.divider("ck", "fb"), "ip/top/divider.sp", "divider"),
    (blocks.obuf(), "ip/obuf.sp", "obuf"),
    (blocks.dcc(), "ip/dcc.sp", "dcc"),
])
def test_instance_lines_match_the_ports(line, path, cell):
    words = line.split()
    assert words[-1] == cell
    assert len(words) - 2 == len(ports(ROOT / path, cell))


def test_timeline_steps_then_settles():
    windows, steps = blocks.timeline(blocks.sweep_settles(3, settle=8e-9, step_settle=3e-9), [2e-9] * 3)
    assert windows == [pytest.approx((8e-9, 10e-9)), pytest.approx((13e-9, 15e-9)), pytest.approx((18e-9, 20e-9))]
    assert steps == pytest.approx([10e-9, 15e-9])
    assert blocks.timeline(blocks.sweep_settles(1, settle=8e-9), [2e-9]) == ([pytest.approx((8e-9, 10e-9))], [])


def test_timeline_of_unequal_lengths():
    windows, steps = blocks.timeline([7e-9, 2e-9, 3e-9], [1e-9, 2e-9, 1e-9])
    assert windows == [pytest.approx((7e-9, 8e-9)), pytest.approx((10e-9, 12e-9)), pytest.approx((15e-9, 16e-9))]
    assert steps == pytest.approx([8e-9, 12e-9])


@pytest.mark.parametrize("settles, lengths", [([8e-9, 3e-9], [2e-9]), ([], [])])
def test_timeline_with_missing_windows_fails(settles, lengths):
    with pytest.raises(blocks.BlockError):
        blocks.timeline(settles, lengths)


def test_vctrl_pwl_holds_then_steps():
    text = blocks.vctrl_pwl([0.3, 0.4, 0.2], [10e-9, 15e-9], edge=1e-10)
    numbers = [float(x) for x in text.split()]
    assert numbers == pytest.approx([0, 0.3, 10e-9, 0.3, 10.1e-9, 0.4, 15e-9, 0.4, 15.1e-9, 0.2])


def clock(f_early, f_late, t_switch, stop, step=1e-12, start=0.0):
    t = np.arange(0, stop, step)
    phase = start + np.where(t < t_switch, f_early * t, f_early * t_switch + f_late * (t - t_switch))
    return t, 0.35 + 0.35 * np.sin(2 * np.pi * phase)


def test_window_frequency_of_a_steady_clock():
    t, v = clock(4e9, 4e9, 1, 6e-9)
    assert blocks.window_frequency(t, v, 0.35, 2e-9, 5e-9) == pytest.approx(4e9, rel=1e-4)


@pytest.mark.parametrize("early, late", [(4.0e9, 4.1e9), (4.1e9, 4.0e9)])
def test_window_frequency_fails_while_the_clock_still_moves(early, late):
    t, v = clock(early, late, 3.5e-9, 6e-9)
    with pytest.raises(blocks.BlockError):
        blocks.window_frequency(t, v, 0.35, 2e-9, 5e-9)


def test_window_frequency_fails_on_a_stopped_clock():
    t = np.arange(0, 6e-9, 1e-12)
    with pytest.raises(Exception):
        blocks.window_frequency(t, np.zeros_like(t), 0.35, 2e-9, 5e-9)


# ---- windows sized from the run's own rate
def test_span_rate_known_answer_and_a_stopped_span():
    t, v = clock(2.8e9, 2.8e9, 1, 10e-9)
    assert blocks.span_rate(t, v, 0.35, 1e-9, 9e-9) == pytest.approx(2.8e9, rel=1e-3)
    t, v = clock(2.8e9, 0.0, 3e-9, 10e-9)
    with pytest.raises(blocks.BlockError, match="point 2: 0 rising edge"):
        blocks.span_rate(t, v, 0.35, 4e-9, 9e-9, "point 2")


class Runs:
    """A run for sized_frequencies: a clock of rate(run number) Hz that stops at `stops` (a share of the run)
    and is cut to `cut` of the run."""

    def __init__(self, rate, stops=None, cut=1.0):
        self.rate, self.stops, self.cut = rate, stops, cut
        self.calls = []

    def __call__(self, windows, steps, name):
        self.calls.append((name, windows))
        stop = windows[-1][1]
        rate = self.rate(len(self.calls)) if callable(self.rate) else self.rate
        late = rate if self.stops is None else 0.0
        return clock(rate, late, stop * (self.stops or 1), stop * self.cut + 1e-12, 2e-12, 0.123)


def sized(runs, points=3, planned=4e9):
    """Points of one transient, each window planned for six periods at `planned` Hz."""
    return blocks.sized_frequencies(runs, "run", blocks.sweep_settles(points, 8e-9, 2.5e-9), [6 / planned] * points,
                                    [f"point {k}" for k in range(points)], 0.35)


def test_a_clock_at_the_planned_rate_runs_once():
    runs = Runs(4e9)
    found = sized(runs)
    assert found.freqs == pytest.approx([4e9] * 3, rel=1e-4)
    assert not found.resized and [name for name, _ in runs.calls] == ["run"]


@pytest.mark.parametrize("rate", [2.8e9, 1.3e9])
def test_a_window_planned_for_4ghz_that_meets_a_slower_clock_is_resized(rate):
    runs = Runs(rate)
    found = sized(runs)
    assert found.resized and [name for name, _ in runs.calls] == ["run", "run_resized"]
    assert found.freqs == pytest.approx([rate] * 3, rel=1e-3)
    assert found.windows == runs.calls[-1][1]
    for start, end in found.windows:
        assert (end - start) * rate >= blocks.WINDOW_PERIODS


def test_the_repeat_runs_only_as_far_as_the_last_short_window():
    """2.8 GHz until the first step and 4 GHz after it: only the first point runs again."""
    calls = []

    def run(windows, steps, name):
        calls.append(windows)
        return clock(2.8e9, 4e9, steps[0] if steps else 1.0, windows[-1][1] + 1e-12, 2e-12, 0.123)

    found = sized(run)
    assert found.freqs == pytest.approx([2.8e9, 4e9, 4e9], rel=1e-3) and found.resized
    assert [len(windows) for windows in calls] == [3, 1]
    assert found.windows == calls[1] + calls[0][1:]


def test_a_faster_clock_keeps_the_plan():
    runs = Runs(5.6e9)
    assert sized(runs).freqs == pytest.approx([5.6e9] * 3, rel=1e-4) and len(runs.calls) == 1


def test_a_clock_that_stops_halfway_fails():
    runs = Runs(4e9, stops=0.5)
    with pytest.raises(blocks.BlockError, match="point"):
        sized(runs)
    assert len(runs.calls) <= 2


def test_a_clock_stopped_over_a_whole_span_fails_and_names_the_point():
    runs = Runs(4e9, stops=0.6)  # stops at 10.5 ns: no edge in the third point's span
    with pytest.raises(blocks.BlockError, match="point 2: 0 rising edge.*not running"):
        sized(runs)
    assert len(runs.calls) == 1


def test_a_window_still_short_after_resizing_fails_after_two_runs():
    runs = Runs(lambda run: 2.8e9 if run == 1 else 1.0e9)
    with pytest.raises(blocks.BlockError, match="sized from the first run"):
        sized(runs)
    assert len(runs.calls) == 2


@pytest.mark.parametrize("rate", [4e9, 2.8e9])
def test_a_truncated_waveform_fails(rate):
    with pytest.raises(blocks.BlockError, match="the run ends at"):
        sized(Runs(rate, cut=0.9))


def test_an_unsettled_window_fails_without_a_second_run():
    calls = []

    def moving(windows, steps, name):
        calls.append(name)
        return clock(4.0e9, 4.1e9, windows[0][0] + 1e-9, windows[-1][1] + 1e-12)

    with pytest.raises(blocks.BlockError, match="point 0.*has not settled"):
        sized(moving)
    assert calls == ["run"]


def test_vco_sweep_sizes_its_windows(signoff_env, oscillator):
    bench = blocks.Blocks()
    made = oscillator(bench, 1.2e9)
    assert bench.vco_sweep(7, 64, [0.3, 0.4]) == pytest.approx([1.2e9] * 2, rel=1e-3)
    assert [name for name, _ in made.runs] == ["vco_b7_d64_300_400", "vco_b7_d64_300_400_resized"]
    assert bench.resized_runs == 1


def test_routes_copy_the_pll_loads():
    lines = blocks.routes({"fb", "ck"}).split("\n")
    assert sorted(line.split()[1] for line in lines) == ["ck", "fb"]
    assert all(line.split()[2] == "0" and "wire_scale" in line for line in lines)


def test_levels_of_a_lock_run():
    levels = blocks.Blocks.levels(band=5, dac=64, ndiv=16, icp=3)
    assert [levels[f"b{k}"] for k in range(3)] == [1, 0, 1]
    assert [levels[f"n{k}"] for k in range(5)] == [0, 0, 0, 0, 1]
    assert [levels[f"d{k}"] for k in range(7)] == [0, 0, 0, 0, 0, 0, 1]
    assert [levels[f"icp{k}"] for k in range(3)] == [1, 1, 0]
    assert (levels["preset"], levels["pdrst"], levels["hold2"], levels["cnten"], levels["cntclr"]) == (0, 0, 0, 0, 1)


def test_ic_lines_and_node_voltages():
    text = blocks.ic_lines([f"v(n{k})={k}" for k in range(10)])
    assert text.split("\n") == [".ic " + " ".join(f"v(n{k})={k}" for k in range(8)), ".ic v(n8)=8 v(n9)=9"]
    assert blocks.node_voltages({"v(xpll.a)": 0.1, "vdd#branch": 2e-3, "v(b)": 0.2}) == {"xpll.a": 0.1, "b": 0.2}


def test_pll_ports_and_the_c1_node():
    text = ".subckt pll REF CLK_OUT EN\n+ VDD VSS\nXlf VCTRL VSS lf\n.ends pll\n"
    assert loopbench.pll_ports(text) == ["REF", "CLK_OUT", "EN", "VDD", "VSS"]
    assert loopbench.c1_node(text) == "xpll.xlf.nc1"
    assert loopbench.c1_node(text.replace("Xlf VCTRL VSS lf", "Xlf VCTRL NC1 VSS lf")) == "xpll.nc1"
    with pytest.raises(blocks.BlockError):
        loopbench.c1_node(".subckt pll A\n.ends pll\n")


def test_the_pll_instance_places_every_port(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7"}.items():
        monkeypatch.setenv(name, value)
    bench = loopbench.Bench()
    text = bench.pll_instance()
    words = text.split("\n")[0].split()
    assert words[0] == "Xpll" and words[-2:] == ["vctrl", "pll_bench"]
    assert len(words) - 3 == len(loopbench.pll_ports((ROOT / "ip/top/pll.sp").read_text()))
    assert "Cpin clk_out 0 50f" in text and "Xin_vc_hi vc_hi vdd 0 logic_input" in text



def bench_with_oscillator(monkeypatch, tmp_path, hz_per_code):
    """A loop bench whose oscillator runs at 4 GHz at DAC 64 and moves hz_per_code a code."""
    for name, value in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7"}.items():
        monkeypatch.setenv(name, value)
    bench = loopbench.Bench()
    monkeypatch.setattr(bench, "vco_sweep", lambda band, dac, vctrls: [4e9 + hz_per_code * (dac - 64) for _ in vctrls])
    return bench


@pytest.mark.parametrize("hz_per_code, code", [(2e6, 44), (-2e6, 84)])
def test_dac_for_finds_the_code_either_way_round(monkeypatch, tmp_path, hz_per_code, code):
    bench = bench_with_oscillator(monkeypatch, tmp_path, hz_per_code)
    assert bench.dac_for(1, 0.56, 3.96e9) == code


@pytest.mark.parametrize("hz_per_code", [0.0, 2e5])
def test_dac_for_fails_without_gain_or_range(monkeypatch, tmp_path, hz_per_code):
    bench = bench_with_oscillator(monkeypatch, tmp_path, hz_per_code)
    with pytest.raises(blocks.BlockError):
        bench.dac_for(1, 0.56, 3.96e9)


def test_ff_takes_the_shorter_step():
    assert blocks.tmax("ff") == 2.5e-12
    assert blocks.tmax("tt") == 5e-12 and blocks.tmax("ss") == 5e-12


def test_step_follows_the_run_process(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    assert blocks.tmax() == 2.5e-12
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    assert blocks.tmax() == 5e-12


def test_run_bench_exits_one_on_a_known_failure(capsys):
    def failing():
        raise blocks.BlockError("no edge")

    with pytest.raises(SystemExit) as stop:
        blocks.run_bench(failing, "dac")
    assert stop.value.code == 1
    assert "dac bench failed: no edge" in capsys.readouterr().err


def test_run_bench_passes_other_errors_and_exits_zero_on_success():
    with pytest.raises(SystemExit) as stop:
        blocks.run_bench(lambda: None, "vco")
    assert stop.value.code is None
    with pytest.raises(KeyError):
        blocks.run_bench(lambda: {}["missing"], "vco")


def test_sized_frequencies_needs_a_label_a_point():
    with pytest.raises(blocks.BlockError):
        blocks.sized_frequencies(Runs(4e9), "run", [8e-9, 2.5e-9], [1.5e-9] * 2, ["point 0"], 0.35)
