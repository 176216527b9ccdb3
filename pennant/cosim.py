"""pennant_ctrl in Icarus through cocotb, closed around the sampled plant; also the logic bench.

API outside the simulator (the logic bench, the model bench):

  result = run("tests/logic/logic_cases.py", out="build/x", testcase=None, env={"KEY": "text"}, seed=1)
  result.tests     {test name: True if it passed}, every test of the module, in order
  result.figures   [(test name, figure name, value)] as the tests recorded them
  result.cpu_s     CPU seconds of the build and the simulation
  CosimError       the simulation could not run (no RTL, no Icarus, a compile error, a crash, a
                   test of the module missing from the results): never a failed test

API inside a cocotb test (the test module imports pennant.cosim):

  bench = await Harness.start(dut, plant, "name")   REF at the plant's fref; reset held, then
                                               released; figures are recorded under the name
  await bench.write(ADDR, value)               one write on the register port
  value = await bench.read(ADDR)
  await bench.cycles(n)                        n REF cycles
  k = await bench.until(lambda b: b.status & LOCK, limit)   REF cycles taken, or None at the limit
  bench.controls                               the logic's outputs at the last REF edge (plant.Controls)
  bench.status                                 STATUS as read by the last read (see read_status)
  bench.override = callable(controls) -> plant.Cycle   replaces plant.step (FB driven directly)
  bench.figure(name, value)                    recorded for the caller, printed by the logic bench

Each REF edge the harness reads the logic's outputs (ReadOnly), steps the plant one reference
cycle, and places FB's rising edges at the times the plant gives, each high for FB_HIGH. VC_HI,
VC_LO and CNT change OUT_DELAY after the REF edge that clocks them. A logic output that is X or Z
after reset fails the test.
"""

import json
import os
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL_DIR = ROOT / "rtl"
TOP = "pennant_ctrl"
OUT_DELAY = 60e-12  # wcomp's and fcnt's clock-to-output
FB_HIGH = 0.4e-9  # below the shortest FB period (9 GHz / 8)
FIGURES_ENV = "PENNANT_COSIM_FIGURES"

# register map
CTRL, NDIV, BAND, DAC, ICP, STATUS, LOCKWIN, TRACKDWELL, GAINREF, STATE = range(10)
ENABLE, MANUAL, TRACK, RESTART = 1, 2, 4, 8
LOCK, LOL, CAL_FAIL, BUSY, NDIV_REFUSED, DAC_END, TRACKING = 1, 2, 4, 8, 16, 32, 64

OUTPUTS = ("en", "n", "b", "d", "icp", "preset", "psel", "pdrst", "hold2", "cnten", "cntclr")
FIELDS = ("en", "n", "band", "dac", "icp", "preset", "psel", "pdrst", "hold2", "cnten", "cntclr")


class CosimError(Exception):
    """The co-simulation could not run."""


class Result:
    def __init__(self, tests, figures, cpu_s, log):
        self.tests, self.figures, self.cpu_s, self.log = tests, figures, cpu_s, log

    @property
    def failures(self):
        return sum(1 for passed in self.tests.values() if not passed)


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _test_names(module_path):
    """Names of the module's cocotb tests, from its source (decorated async functions)."""
    lines = Path(module_path).read_text().split("\n")
    names = []
    for k, line in enumerate(lines):
        if line.startswith("async def ") and any(lines[j].startswith("@cocotb.test") for j in range(max(0, k - 3), k)):
            names.append(line[len("async def "):].split("(")[0])
    return names


def run(test_module, out, testcase=None, env=None, seed=1, sources=None, toplevel=TOP):
    """Build the RTL with Icarus and run the cocotb tests of test_module (a path) in out."""
    from cocotb_tools.runner import get_runner

    module = Path(test_module).resolve()
    sources = [Path(s) for s in sources] if sources else sorted(RTL_DIR.glob("*.sv"))
    if not sources:
        raise CosimError(f"no SystemVerilog source in {RTL_DIR}")
    for path in [module, *sources]:
        if not path.is_file():
            raise CosimError(f"{path} is missing")
    expected = _test_names(module)
    if testcase:
        wanted = [testcase] if isinstance(testcase, str) else list(testcase)
        unknown = set(wanted) - set(expected)
        if unknown:
            raise CosimError(f"no test {sorted(unknown)} in {module.name}")
        expected = [name for name in expected if name in wanted]
    if not expected:
        raise CosimError(f"{module.name} has no cocotb test")
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    figures_file = out / "figures.jsonl"
    figures_file.write_text("")
    results = out / "results.xml"
    if results.exists():
        results.unlink()
    log = out / "sim.log"
    extra = {FIGURES_ENV: str(figures_file), "COCOTB_ANSI_OUTPUT": "0", **(env or {})}
    # the runner hands the simulator its own sys.path as PYTHONPATH
    for folder in (str(module.parent), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)

    before = _children_cpu()
    runner = get_runner("icarus")
    try:
        runner.build(sources=[str(s) for s in sources], hdl_toplevel=toplevel, build_dir=str(out / "sim_build"),
                     timescale=("1ps", "1fs"), always=True, log_file=str(out / "build.log"))
        runner.test(test_module=module.stem, hdl_toplevel=toplevel, build_dir=str(out / "sim_build"),
                    test_dir=str(out), testcase=expected if testcase else None, seed=seed, extra_env=extra,
                    results_xml=str(results), log_file=str(log))
    except SystemExit as error:
        raise CosimError(f"the simulation stopped (exit {error.code}); see {log}") from None
    except Exception as error:  # a failed build raises from the runner
        raise CosimError(f"the co-simulation could not run: {error}") from None
    cpu = _children_cpu() - before

    if not results.is_file():
        raise CosimError(f"no results file from the simulation; see {log}")
    tests = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        tests[case.get("name")] = case.find("failure") is None and case.find("error") is None
    missing = [name for name in expected if name not in tests]
    if missing:
        raise CosimError(f"tests {missing} did not run; see {log}")
    figures = []
    for line in figures_file.read_text().split("\n"):
        if line.strip():
            test, name, value = json.loads(line)
            figures.append((test, name, value))
    return Result({name: tests[name] for name in expected}, figures, cpu, log)


# ---- inside the simulator ----------------------------------------------------------------------
class Harness:
    active = None  # the harness driving the DUT now; a new start() stops it

    def __init__(self, dut, plant):
        import cocotb.simulator

        self.dut, self.plant = dut, plant
        self.tref = plant.tref
        self.precision = 10.0 ** cocotb.simulator.get_precision()
        self.controls = None
        self.status = 0
        self.override = None
        self.tasks = []
        self.count = 0
        self.test = ""
        self._figures = os.environ.get(FIGURES_ENV)

    def steps(self, seconds):
        return max(1, int(round(seconds / self.precision)))

    @classmethod
    async def start(cls, dut, plant, test, reset_cycles=4):
        import cocotb
        from cocotb.clock import Clock
        from cocotb.triggers import RisingEdge

        if cls.active is not None:
            cls.active.stop()
        bench = cls(dut, plant)
        bench.test = test
        cls.active = bench
        dut.rst_n.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.fb.value = 0
        dut.vc_hi.value = 0
        dut.vc_lo.value = 0
        dut.cnt.value = 0
        bench.tasks = [cocotb.start_soon(Clock(dut.clk, bench.steps(bench.tref), unit="step").start())]
        for _ in range(reset_cycles):
            await RisingEdge(dut.clk)
        bench.tasks.append(cocotb.start_soon(bench._drive()))
        await RisingEdge(dut.clk)
        dut.rst_n.value = 1
        return bench

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    def _read_controls(self):
        from .plant import Controls

        values = {}
        for port, field in zip(OUTPUTS, FIELDS):
            value = getattr(self.dut, port).value
            if not value.is_resolvable:
                raise AssertionError(f"output {port} is {value} at cycle {self.count}")
            values[field] = int(value)
        return Controls(**values)

    async def _drive(self):
        from cocotb.triggers import ReadOnly, RisingEdge, Timer
        from cocotb.utils import get_sim_time

        dut = self.dut
        pending = []  # (step, order, signal, value)
        period = self.steps(self.tref)
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            now = get_sim_time("step")
            self.controls = self._read_controls()
            cycle = self.override(self.controls) if self.override else self.plant.step(self.controls)
            self.count += 1
            out = now + self.steps(OUT_DELAY)
            pending += [(out, 0, "vc_hi", cycle.vc_hi), (out, 1, "vc_lo", cycle.vc_lo), (out, 2, "cnt", cycle.cnt)]
            for t in cycle.fb:
                rise = now + max(1, int(round(t / self.precision)))
                pending += [(rise, 3, "fb", 1), (rise + self.steps(FB_HIGH), 4, "fb", 0)]
            pending.sort()
            at = now
            while pending and pending[0][0] < now + period:
                step, _, name, value = pending.pop(0)
                if step > at:
                    await Timer(step - at, unit="step")
                    at = step
                getattr(dut, name).value = value

    # register port
    async def write(self, addr, value):
        from cocotb.triggers import RisingEdge

        self.dut.addr.value = addr
        self.dut.wdata.value = value
        self.dut.we.value = 1
        await RisingEdge(self.dut.clk)
        self.dut.we.value = 0

    async def read(self, addr):
        from cocotb.triggers import ReadOnly, RisingEdge, Timer

        self.dut.addr.value = addr
        self.dut.we.value = 0
        await RisingEdge(self.dut.clk)
        await ReadOnly()
        value = self.dut.rdata.value
        if not value.is_resolvable:
            raise AssertionError(f"rdata is {value} reading address {addr}")
        await Timer(1, unit="step")
        return int(value)

    async def read_status(self):
        self.status = await self.read(STATUS)
        return self.status

    async def cycles(self, count):
        from cocotb.triggers import ClockCycles

        await ClockCycles(self.dut.clk, count)

    async def until(self, condition, limit, every=1):
        """REF cycles until condition(self) holds, reading STATUS each `every` cycles (None at limit)."""
        taken = 0
        while taken < limit:
            await self.read_status()
            taken += 1
            if condition(self):
                return taken
            if every > 1:
                await self.cycles(every - 1)
                taken += every - 1
        return None

    def figure(self, name, value):
        print(f"{self.test}: {name} = {value}")
        if self._figures:
            with open(self._figures, "a") as handle:
                handle.write(json.dumps([self.test, name, value]) + "\n")


# ---- the logic bench ---------------------------------------------------------------------------
LOGIC_CASES = ROOT / "tests/logic/logic_cases.py"


def main(argv=None):
    """The logic bench: every case of tests/logic/logic_cases.py; prints failures and one line a case."""
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    try:
        result = run(LOGIC_CASES, out / "cosim")
    except CosimError as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1
    for test, name, value in result.figures:
        print(f"{test}.{name} = {value}")
    for name, passed in result.tests.items():
        print(f"fail_{name} = {0 if passed else 1}")
    print(f"cpu_s = {result.cpu_s:.1f}")
    print(f"failures = {result.failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
