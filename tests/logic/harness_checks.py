"""Known answers for the co-simulation harness itself (run by tests/test_cosim.py)."""

from pathlib import Path

import cocotb

from pennant import model
from pennant.cosim import CTRL, ENABLE, LOCKWIN, NDIV, Harness
from pennant.plant import Cycle, Plant

CASES = Path(__file__).resolve().parent.parent / "cases"


def plant():
    return Plant(model.Tables.from_json(CASES / "model_nominal.json"))


@cocotb.test()
async def first_write_is_taken(dut):
    bench = await Harness.start(dut, plant(), "first_write_is_taken")
    await bench.write(NDIV, 12)
    await bench.write(LOCKWIN, 80)
    bench.figure("ndiv", await bench.read(NDIV))
    bench.figure("lockwin", await bench.read(LOCKWIN))
    bench.figure("released_after", bench.count - bench.released_at)


@cocotb.test()
async def fb_edges_counted(dut):
    """FB driven directly, one edge a REF cycle for 200 cycles, as the FB counter sees it."""
    bench = await Harness.start(dut, plant(), "fb_edges_counted")
    bench.override = lambda controls: Cycle([1e-9], 0, 0, 0)
    await bench.write(CTRL, ENABLE)  # the FB domain is held in reset while EN is low
    await bench.cycles(10)
    start = int(dut.fb_counter.count.value)
    await bench.cycles(200)
    bench.figure("edges", int(dut.fb_counter.count.value) - start)


@cocotb.test()
async def runs_a_while(dut):
    bench = await Harness.start(dut, plant(), "runs_a_while")
    await bench.cycles(20)
    bench.figure("cycles", bench.count)


@cocotb.test()
async def fails_on_purpose(dut):
    bench = await Harness.start(dut, plant(), "fails_on_purpose")
    bench.figure("reached", 1)
    assert False, "this test fails on purpose"
