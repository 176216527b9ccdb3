"""The Icarus reset test and the logic's directed checks."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESET = ROOT / "tests" / "reset" / "run_reset.py"
RTL = sorted((ROOT / "rtl").glob("*.sv"))


def run_reset(*args, env=None):
    return subprocess.run([sys.executable, str(RESET), *args], capture_output=True, text=True,
                          cwd=ROOT, env=env, timeout=300)


def test_logic_has_no_unknown_output():
    result = run_reset()
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "unknown_outputs = 0"


def test_undriven_output_and_unreset_flop_are_counted():
    result = run_reset("--top", "reset_undriven", str(ROOT / "tests" / "cases" / "reset_undriven.sv"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "unknown_outputs = 8"
    assert "unknown after reset: hold2" in result.stdout


def test_failed_compile_never_prints_a_count(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module pennant_ctrl (input logic clk;\nendmodule\n")
    result = run_reset(str(broken))
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_wrong_top_never_prints_a_count():
    result = run_reset("--top", "no_such_module", *[str(path) for path in RTL])
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_missing_simulator_never_prints_a_count(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    result = run_reset(env=env)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_directed_checks(tmp_path):
    image = tmp_path / "directed.vvp"
    bench = ROOT / "tests" / "reset" / "directed_tb.sv"
    subprocess.run(["iverilog", "-g2012", "-s", "directed_tb", "-o", str(image), str(bench),
                    *[str(path) for path in RTL]], check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "directed_failures = 0" in lines, result.stdout
    assert not [line for line in lines if line.startswith("FAIL")], result.stdout
