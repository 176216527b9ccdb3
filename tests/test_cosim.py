"""The co-simulation harness, the logic bench's entry and the closed-loop call of the model bench."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

from pennant import closedloop, cosim, model

ROOT = Path(__file__).resolve().parents[1]
CHECKS = ROOT / "tests" / "logic" / "harness_checks.py"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def checks(tmp_path_factory):
    before = list(sys.path)
    result = cosim.run(CHECKS, tmp_path_factory.mktemp("checks"))
    result.path_kept = sys.path == before
    return result


def figures(result, test):
    return {name: value for owner, name, value in result.figures if owner == test}


def test_first_write_after_start_is_taken(checks):
    assert checks.tests["first_write_is_taken"]
    assert figures(checks, "first_write_is_taken") == {"ndiv": 12, "lockwin": 80, "released_after": 7}


def test_every_fb_edge_reaches_the_counter(checks):
    assert figures(checks, "fb_edges_counted") == {"edges": 200}


def test_a_failed_test_is_a_failure_not_an_error(checks):
    assert list(checks.tests) == ["first_write_is_taken", "fb_edges_counted", "runs_a_while", "fails_on_purpose"]
    assert checks.tests["fails_on_purpose"] is False
    assert checks.failures == 1
    assert figures(checks, "fails_on_purpose") == {"reached": 1}


def test_run_leaves_sys_path_as_it_was(checks):
    assert checks.path_kept
    assert checks.tests["runs_a_while"] and checks.cpu_s > 0


def test_an_unknown_output_fails_the_test(tmp_path):
    result = cosim.run(CHECKS, tmp_path, testcase="runs_a_while", sources=[CASES / "reset_undriven.sv"],
                       toplevel="reset_undriven")
    assert result.tests == {"runs_a_while": False}
    assert "output d is XXXXXXX" in result.log.read_text()  # d comes from a flop with no reset


def test_missing_module_source_or_test_is_an_error(tmp_path):
    with pytest.raises(cosim.CosimError, match="missing"):
        cosim.run(tmp_path / "no_such_module.py", tmp_path)
    with pytest.raises(cosim.CosimError, match="missing"):
        cosim.run(CHECKS, tmp_path, sources=[tmp_path / "no_such.sv"])
    with pytest.raises(cosim.CosimError, match="no test"):
        cosim.run(CHECKS, tmp_path, testcase="no_such_test")


def test_broken_rtl_is_an_error(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module pennant_ctrl (input logic clk;\nendmodule\n")
    with pytest.raises(cosim.CosimError):
        cosim.run(CHECKS, tmp_path / "out", sources=[broken])


def test_missing_simulator_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(cosim.CosimError):
        cosim.run(CHECKS, tmp_path / "out", testcase="runs_a_while")


def test_every_rtl_file_is_compiled(tmp_path, monkeypatch):
    seen = {}

    class Runner:
        def build(self, sources, **options):
            seen["sources"] = sources
            raise RuntimeError("stop after the build's arguments")

    monkeypatch.setattr("cocotb_tools.runner.get_runner", lambda name: Runner())
    with pytest.raises(cosim.CosimError):
        cosim.run(CHECKS, tmp_path)
    assert sorted(Path(path).name for path in seen["sources"]) == sorted(path.name for path in (ROOT / "rtl").glob("*.sv"))


def test_logic_bench_prints_every_case_and_the_failures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cosim.main(CHECKS) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "fail_first_write_is_taken = 0" in lines and "fail_fails_on_purpose = 1" in lines
    assert "first_write_is_taken_ndiv = 12" in lines
    assert lines[-1] == "failures = 1"


def test_logic_bench_that_cannot_run_prints_no_failures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cosim.main(tmp_path / "no_such_cases.py") == 1
    assert "failures" not in capsys.readouterr().out


# ---- the model bench's call -------------------------------------------------------------------
def test_closed_loop_cold_start_and_short_ramp(tmp_path):
    cold = [{"label": "n16_cold", "n": 16, "temp": -40.0}]
    result = closedloop.run(CASES / "model_ramp.json", tmp_path, cold=cold, ramp_cycles=640)
    case = result["cold"]["n16_cold"]
    assert case["locked"] and not case["cal_fail"]
    assert case["coldstart_us"] == pytest.approx(case["cycles"] * 4e-3)
    assert 600 < case["cycles"] < 1250  # 474 sequencer cycles to the release, four windows to the flag
    assert 0.27 < case["vctrl"] < 0.43  # inside VL..VH at lock
    ramp = result["ramp"]
    assert ramp["locked"] and ramp["cycles_ramped"] == 1280 and ramp["lol_reads"] == 0
    assert json.loads(json.dumps(ramp)) == ramp  # every figure survives JSON
    assert ramp["err_min_s"] <= ramp["err_max_s"]
    assert np.load(ramp["errors_file"]).size >= 1270
    assert np.load(ramp["status_file"]).size == ramp["reads"] == 20


def test_closed_loop_ramp_needs_two_temperatures(tmp_path):
    with pytest.raises(cosim.CosimError, match="temperature_ramp"):
        closedloop.run(CASES / "model_nominal.json", tmp_path, cold=[], ramp_cycles=64)


def test_closed_loop_rejects_bad_cases(tmp_path):
    tables = model.Tables.from_json(CASES / "model_nominal.json")
    with pytest.raises(ValueError):
        closedloop.cold_cases(tables, [{"label": "a", "n": 16}])
    with pytest.raises(ValueError):
        closedloop.cold_cases(tables, [{"label": "a", "n": 16, "temp": 25.0}] * 2)
    assert [case["label"] for case in closedloop.cold_cases(tables)] == ["n12_t25", "n16_t25", "n18_t25"]
    with pytest.raises(OSError):
        closedloop.run(tmp_path / "missing.json", tmp_path)
