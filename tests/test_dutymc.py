"""The duty_mc bench's draw and its offset measurement: known answers and inputs that must fail."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from pennant import dutymc
from pennant.dutymc import MismatchError

ROOT = Path(__file__).resolve().parent.parent


def netlist():
    """The three drawn cells as the ip/ files hold them, and one cell that must get no draw."""
    return "\n".join((ROOT / f"ip/{cell}.sp").read_text() for cell in ("vco_out", "div_tspc23", "obuf", "dcc"))


def transistors(text, cell):
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b[^\n]*\n(.*?)^\.ends", text)[1]
    return [line.split()[0] for line in body.split("\n") if line[:1].upper() == "N"]


# ---- sigma and the draw ------------------------------------------------------------------------
def test_sigma_scales_with_fins():
    assert dutymc.sigma(2) == pytest.approx(0.010, rel=1e-12)
    assert dutymc.sigma(8) == pytest.approx(0.005, rel=1e-12)
    assert dutymc.sigma(64) == pytest.approx(0.010 / math.sqrt(32), rel=1e-12)
    assert dutymc.sigma(1) == pytest.approx(0.010 * math.sqrt(2), rel=1e-12)


def test_draw_is_the_seeds_normal_times_sigma():
    text = netlist()
    found = dutymc.devices(text)
    normal = np.random.default_rng(7).standard_normal(len(found))
    draws = dutymc.draw(text, 7)
    for (cell, name, nfin, _), value in zip(found, normal):
        assert draws[(cell, name)] == pytest.approx(value * 0.010 * math.sqrt(2 / nfin), rel=1e-12)


def test_draw_spread_follows_fins():
    text = netlist()
    draws = [dutymc.draw(text, seed) for seed in range(1, 401)]
    for key, nfin in ((("vco_out", "NPxa"), 1), (("dcc", "N1"), 64), (("dcc", "Np3"), 256)):
        spread = np.std([draw[key] for draw in draws])
        assert spread == pytest.approx(dutymc.sigma(nfin), rel=0.1), key


def test_seeds_reproducible_and_distinct():
    text = netlist()
    assert dutymc.draw(text, 3) == dutymc.draw(text, 3)
    assert dutymc.draw(text, 3) != dutymc.draw(text, 4)


def test_every_device_of_the_three_cells_and_no_other():
    text = netlist()
    draws = dutymc.draw(text, 1)
    expected = {(cell, name) for cell in dutymc.CELLS for name in transistors(text, cell)}
    assert set(draws) == expected
    assert len(expected) == 12 + 11 + 8

    drawn = dutymc.with_draws(text, draws)
    for cell in dutymc.CELLS:
        for line in re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", drawn)[0].split("\n"):
            if line[:1].upper() == "N":
                value = float(re.search(r"delvtrand=(\S+)", line.partition("$")[0])[1])
                assert value == pytest.approx(draws[(cell, line.split()[0])], rel=1e-6)
    other = re.search(r"(?ims)^\.subckt\s+div_tspc23\b.*?^\.ends", drawn)[0]
    assert "delvtrand" not in other
    assert drawn.count("delvtrand") == len(expected)


def test_draw_goes_before_a_comment():
    line = "N1    D1  SP  T   VSS nmos_lvt l=100n nfin=64 asej={64*aj}  $ pair"
    text = f".subckt dcc A B\n{line}\n.ends dcc"
    drawn = dutymc.with_draws(text, {("dcc", "N1"): 0.001}, cells=("dcc",))
    assert re.search(r"asej=\{64\*aj\} delvtrand=1\.0+e-03\s+\$ pair", drawn)


@pytest.mark.parametrize("line", [
    "N1 D1 SP T VSS nmos_lvt l=100n nfin={2*k}",  # nfin not a plain count
    "N1 D1 SP T nmos_lvt l=100n nfin=4",  # a node missing
    "N1 D1 SP T VSS nmos_lvt l=100n",  # no nfin
    "Xsub D1 SP VDD VSS inner",  # a subcircuit's devices would go without a draw
    "Eamp D1 0 SP 0 10",  # an element the draw doesn't know
    "+ nfin=4",  # a continuation line
    "N1 D1 SP T VSS nmos_lvt l=100n nfin=4 delvtrand=0.001",  # drawn already
])
def test_unreadable_device_line_fails(line):
    text = f".subckt dcc A B\nR1 A B 1k\n{line}\n.ends dcc"
    with pytest.raises(MismatchError):
        dutymc.devices(text, cells=("dcc",))


def test_missing_or_empty_cell_fails():
    with pytest.raises(MismatchError):
        dutymc.devices(".subckt obuf A B\nN1 A B 0 0 nmos_lvt l=20n nfin=2\n.ends obuf", cells=("obuf", "dcc"))
    with pytest.raises(MismatchError):
        dutymc.devices(".subckt dcc A B\nR1 A B 1k\n.ends dcc", cells=("dcc",))
    with pytest.raises(MismatchError):
        dutymc.devices(".subckt dcc A B\nN1 A B 0 0 nmos_lvt l=20n nfin=2\n", cells=("dcc",))


def test_draw_for_an_unknown_device_fails():
    text = ".subckt dcc A B\nN1 A B 0 0 nmos_lvt l=20n nfin=2\n.ends dcc"
    with pytest.raises(MismatchError):
        dutymc.with_draws(text, {("dcc", "N9"): 0.001}, cells=("dcc",))


# ---- the offset --------------------------------------------------------------------------------
def sense(offset, stop=40e-9, freq=3e9, ripple=0.015):
    """SP as VDD/2 + offset with a triangle ripple at freq, sampled densely near its peaks (as
    a simulator's steps crowd at the edges), and REF flat at VDD/2 on its own grid."""
    coarse = np.arange(0.0, stop, 20e-12)
    peaks = np.arange(0.0, stop, 1 / freq)
    fine = (peaks[:, None] + np.linspace(-5e-12, 5e-12, 21)[None, :]).ravel()
    tops = peaks + 0.5 / freq
    t = np.unique(np.clip(np.concatenate([coarse, fine, tops, [stop]]), 0.0, stop))
    phase = np.mod(t * freq, 1.0)
    triangle = ripple * (1 - 4 * np.abs(phase - 0.5))  # -ripple at the peaks' times, +ripple between
    reference = np.linspace(0.0, stop, 301)
    return (t, 0.35 + offset + triangle), (reference, np.full(reference.size, 0.35))


def test_offset_known_answer_both_signs():
    for offset in (2e-3, -2e-3):
        sp, ref = sense(offset)
        assert dutymc.offset_mv(sp, ref, 20e-9, 40e-9) == pytest.approx(offset * 1e3, abs=0.02)
        assert dutymc.offset_mv(ref, sp, 20e-9, 40e-9) == pytest.approx(-offset * 1e3, abs=0.02)


def test_offset_weights_by_time_not_by_point():
    sp, ref = sense(2e-3)
    inside = (sp[0] >= 20e-9) & (sp[0] <= 40e-9)
    plain = 1e3 * (np.mean(sp[1][inside]) - 0.35)
    assert abs(plain - 2.0) > 1.0  # the crowded points would pull a plain mean off
    assert dutymc.offset_mv(sp, ref, 20e-9, 40e-9) == pytest.approx(2.0, abs=0.02)


def test_offset_of_missing_or_garbled_input_fails():
    sp, ref = sense(2e-3)
    with pytest.raises(MismatchError):  # window beyond the run
        dutymc.offset_mv(sp, ref, 30e-9, 50e-9)
    with pytest.raises(MismatchError):
        dutymc.offset_mv((np.array([]), np.array([])), ref, 20e-9, 40e-9)
    garbled = (sp[0], np.where(sp[0] > 30e-9, np.nan, sp[1]))
    with pytest.raises(MismatchError):
        dutymc.offset_mv(garbled, ref, 20e-9, 40e-9)
    backwards = (sp[0][::-1], sp[1])
    with pytest.raises(MismatchError):
        dutymc.offset_mv(backwards, ref, 20e-9, 40e-9)
    with pytest.raises(MismatchError):  # empty window
        dutymc.offset_mv(sp, ref, 30e-9, 30e-9)
