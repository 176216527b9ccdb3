"""Reading ngspice's output: the last point of a raw file, and the values a log prints."""

from pathlib import Path

import pytest

from pennant import spice

CASE = Path(__file__).parent / "cases" / "snap_raw.txt"  # an ngspice ASCII raw file (*.raw is ignored by git)


def test_last_point_of_a_raw_file():
    last = spice.last_point(CASE)
    assert last == {"time": pytest.approx(1e-9), "xpll.vctrl": pytest.approx(0.352), "vdd#branch": pytest.approx(-2e-3)}


def test_cut_or_missing_raw_file_fails(tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_text(CASE.read_text().rsplit(" 1\t", 1)[0])
    with pytest.raises(spice.SpiceError):
        spice.last_point(cut)
    with pytest.raises(spice.SpiceError):
        spice.last_point(tmp_path / "absent.raw")


def test_values_of_a_log():
    log = "Circuit: x\ni(vc) = 2.25e-05\nsettled_err_pct = 0.9\nnot a value line\n"
    assert spice.values(log) == {"i(vc)": 2.25e-05, "settled_err_pct": 0.9}
