"""pennant_ctrl in Icarus through cocotb, closed around the sampled plant; also the logic bench."""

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
LOCK, LOL, CAL_FAIL, BUSY, REFUSED, DAC_END, TRACKING = 1, 2, 4, 8, 16, 32, 64
NDIV_REFUSED = REFUSED

OUTPUTS = ("en", "n", "b", "d", "icp", "preset", "psel", "pdrst", "hold2", "cnten", "cntclr", "fbyp")
FIELDS = ("en", "n", "band", "dac", "icp", "preset", "psel", "pdrst", "hold2", "cnten", "cntclr", "fbyp")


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

    # The runner replaces PYTHONPATH by this process's sys.path, so the test module's folder and
    # the project's root go there for the run only.
    saved_path = list(sys.path)
    sys.path[:0] = [folder for folder in (str(module.parent), str(ROOT)) if folder not in sys.path]
    # Under pytest the runner exits on a failed test; without this a failed case would look
    # like a crash there and nowhere else.
    pytest_test = os.environ.pop("PYTEST_CURRENT_TEST", None)
    before = _children_cpu()
    try:
        runner = get_runner("icarus")
        runner.build(sources=[str(s) for s in sources], hdl_toplevel=toplevel, build_dir=str(out / "sim_build"),
                     timescale=("1ps", "1fs"), always=True, log_file=str(out / "build.log"))
        runner.test(test_module=module.stem, hdl_toplevel=toplevel, build_dir=str(out / "sim_build"),
                    test_dir=str(out), testcase=expected if testcase else None, seed=seed, extra_env=extra,
                    results_xml=str(results), log_file=str(log))
    except SystemExit as error:
        raise CosimError(f"the simulation stopped (exit {error.code}); see {log}") from None
    except Exception as error:  # a failed build raises from the runner
        raise CosimError(f"the co-simulation could not run: {error}") from None
    finally:
        sys.path[:] = saved_path
        if pytest_test is not None:
            os.environ["PYTEST_CURRENT_TEST"] = pytest_test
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
        self.released_at = 0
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
        bench.released_at = bench.count

        # The REF domain leaves reset through two flops: a write before that is lost.
        for _ in range(2):
            await RisingEdge(dut.clk)
        return bench

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    def _read_controls(self):
        from .plant import Controls

        # The simulator's bit strings are read directly, since building cocotb's LogicArray for
        # eleven ports took a third of each cycle (cocotb 2.1, pinned in requirements.txt).
        values = {}
        for field, handle in self._outputs:
            bits = handle._handle.get_signal_val_binstr()
            if bits.strip("01"):
                raise AssertionError(f"output {handle._name} is {bits} at cycle {self.count}")
            values[field] = int(bits, 2)
        return Controls(**values)

    async def _drive(self):
        from cocotb.triggers import ReadOnly, RisingEdge, Timer
        from cocotb.utils import get_sim_time

        dut = self.dut
        self._outputs = [(field, getattr(dut, port)) for port, field in zip(OUTPUTS, FIELDS)]
        inputs = {name: getattr(dut, name) for name in ("vc_hi", "vc_lo", "cnt", "fb")}
        written = {"vc_hi": 0, "vc_lo": 0, "cnt": 0}  # as start() left them
        pending = []  # (step, order, signal, value)
        period = self.steps(self.tref)
        out_delay, fb_high = self.steps(OUT_DELAY), self.steps(FB_HIGH)
        edge, settled = RisingEdge(dut.clk), ReadOnly()
        while True:
            await edge
            await settled
            now = get_sim_time("step")
            self.controls = self._read_controls()
            cycle = self.override(self.controls) if self.override else self.plant.step(self.controls)
            self.count += 1

            # Only changes are written: most cycles of a lock run carry one FB pulse and nothing else.
            for order, (name, value) in enumerate((("vc_hi", cycle.vc_hi), ("vc_lo", cycle.vc_lo), ("cnt", cycle.cnt))):
                if written[name] != value:
                    pending.append((now + out_delay, order, name, value))
                    written[name] = value
            for t in cycle.fb:
                rise = now + max(1, int(round(t / self.precision)))
                pending += [(rise, 3, "fb", 1), (rise + fb_high, 4, "fb", 0)]
            pending.sort()
            at = now  # still in ReadOnly: a Timer must come before any write
            while pending and pending[0][0] < now + period:
                step, _, name, value = pending.pop(0)
                step = max(step, now + 1)
                if step > at:
                    await Timer(step - at, unit="step")
                    at = step
                inputs[name].value = value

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


def main(cases=LOGIC_CASES):
    """The logic bench: every case of tests/logic/logic_cases.py; prints failures and one line a case."""
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    try:
        result = run(cases, out / "cosim")
    except CosimError as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1
    for test, name, value in result.figures:
        print(f"{test}_{name} = {value}")
    for name, passed in result.tests.items():
        print(f"fail_{name} = {0 if passed else 1}")
    missed = [name for name, passed in result.tests.items() if not passed]
    if missed:
        print(f"failed cases: {', '.join(missed)} (see {result.log})")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {result.cpu_s + own.ru_utime + own.ru_stime:.1f}")
    print(f"failures = {result.failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
