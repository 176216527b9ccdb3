"""Cold starts and the temperature ramp: pennant_ctrl in Icarus around the plant on a corner's tables."""

import json
import os
from pathlib import Path

import cocotb
import numpy as np

from pennant import cosim, model
from pennant.plant import Plant

TABLES_ENV = "PENNANT_TABLES"
COLD_ENV = "PENNANT_COLD"
RAMP_ENV = "PENNANT_RAMP_CYCLES"
COLD_N = (12, 16, 18)
RAMP_N = 16
LOCK_LIMIT = 2500  # REF cycles (10 us) from power-up
LOCK_SETTLE = 500  # REF cycles after the flag before VCTRL is taken as the lock point
RAMP_CYCLES = 250000  # 1 ms each way
RAMP_HOLD = 2500  # REF cycles locked, tracking on, before the ramp
RAMP_READ = 64  # REF cycles between STATUS reads (LOL is sticky, and four windows apart at least)
ERRORS_FILE = "ramp_errors.npy"
STATUS_FILE = "ramp_status.npy"


def run(tables, out, cold=None, ramp=True, ramp_cycles=RAMP_CYCLES):
    """Cold starts and (with ramp) the ramp on `tables` (a path to their JSON, or model.Tables).

    Returns {"cold": {label: case}, "ramp": figures or None, "cpu_s": seconds}. Raises
    cosim.CosimError when the simulation can't run or a test of it fails (the tables left, a
    crash); a loop that never locks is a figure (locked False), not an error."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if isinstance(tables, model.Tables):
        path = out / "tables.json"
        tables.to_json(path)
    else:
        path = Path(tables).resolve()
        model.Tables.from_json(path)  # fails here on a file that isn't tables
    env = {TABLES_ENV: str(path), RAMP_ENV: str(int(ramp_cycles))}
    if cold is not None:
        env[COLD_ENV] = json.dumps(list(cold))
    wanted = ["cold_starts", "temperature_ramp"] if ramp else ["cold_starts"]
    result = cosim.run(Path(__file__), out / "cosim", testcase=wanted, env=env)

    failed = [name for name, passed in result.tests.items() if not passed]
    if failed:
        raise cosim.CosimError(f"the cocotb tests {failed} failed; see {result.log}")
    found = {value["label"]: value for test, name, value in result.figures if name == "case"}
    asked = [case["label"] for case in cold_cases(model.Tables.from_json(path), cold)]
    missing = [label for label in asked if label not in found]
    if missing:
        raise cosim.CosimError(f"cold starts {missing} gave no result; see {result.log}")
    ramps = [value for test, name, value in result.figures if name == "ramp"]
    if ramp and len(ramps) != 1:
        raise cosim.CosimError(f"the ramp gave {len(ramps)} results; see {result.log}")
    return {"cold": {label: found[label] for label in asked}, "ramp": ramps[0] if ramp else None,
            "cpu_s": result.cpu_s}


def cold_cases(tables, cold=None):
    """The cold starts asked for, each {"label", "n", "temp", "scale", "dac_gain"}; by default
    N = 12, 16, 18 at every temperature of the tables."""
    if cold is None:
        cold = [{"label": f"n{n}_t{temp:g}", "n": n, "temp": temp} for temp in tables.temps_c for n in COLD_N]
    cases = []
    for case in cold:
        unknown = set(case) - {"label", "n", "temp", "scale", "dac_gain"}
        if unknown or not {"label", "n", "temp"} <= set(case):
            raise ValueError(f"a cold start needs label, n and temp (and may give scale, dac_gain): {case}")
        cases.append({"scale": 1.0, "dac_gain": 1.0, **case})
    labels = [case["label"] for case in cases]
    if len(set(labels)) != len(labels):
        raise ValueError("two cold starts share a label")
    return cases


# ---- cocotb tests ------------------------------------------------------------------------------
def inputs():
    tables = model.Tables.from_json(os.environ[TABLES_ENV])
    cold = json.loads(os.environ[COLD_ENV]) if os.environ.get(COLD_ENV) else None
    return tables, cold_cases(tables, cold), int(os.environ.get(RAMP_ENV, RAMP_CYCLES))


async def power_up(bench, n, track=False):
    """NDIV and CTRL written after the reset; REF cycles from rst_n's rise to lock or cal_fail."""
    await bench.write(cosim.NDIV, n)
    await bench.write(cosim.CTRL, cosim.ENABLE | (cosim.TRACK if track else 0))
    await bench.until(lambda b: b.status & (cosim.LOCK | cosim.CAL_FAIL), LOCK_LIMIT)
    status = bench.status
    return {"cycles": bench.count - bench.released_at, "locked": bool(status & cosim.LOCK),
            "cal_fail": bool(status & cosim.CAL_FAIL)}


def codes(bench):
    return {"band": bench.controls.band, "dac": bench.controls.dac, "icp": bench.controls.icp}


@cocotb.test()
async def cold_starts(dut):
    tables, cases, _ = inputs()
    for case in cases:
        table = tables if case["scale"] == 1.0 else tables.scaled(case["scale"])
        plant = Plant(table, temp=case["temp"], dac_gain=case["dac_gain"])
        bench = await cosim.Harness.start(dut, plant, "cold_starts")
        found = await power_up(bench, case["n"])
        found["coldstart_us"] = found["cycles"] * plant.tref * 1e6
        if found["locked"]:
            await bench.cycles(LOCK_SETTLE)
        bench.figure("case", case | found | codes(bench) | {"vctrl": plant.v2})


@cocotb.test()
async def temperature_ramp(dut):
    tables, _, half = inputs()
    if len(tables.temps_c) != 2:
        raise ValueError(f"the ramp needs tables at two temperatures, not {tables.temps_c}")
    low, high = tables.temps_c
    plant = Plant(tables, temp=low)
    bench = await cosim.Harness.start(dut, plant, "temperature_ramp")
    found = await power_up(bench, RAMP_N, track=True)
    if not found["locked"]:
        bench.figure("ramp", found | codes(bench))
        return
    await bench.cycles(RAMP_HOLD)
    await bench.write(cosim.STATUS, cosim.LOL)
    first = len(plant.errors)
    band = bench.controls.band
    words, dacs, volts = [], [], []
    start = bench.count
    while bench.count - start < 2 * half:
        done = bench.count - start
        plant.temp = low + (high - low) * (done / half if done < half else 2 - done / half)
        word = await bench.read_status()
        words.append(word)
        dacs.append(bench.controls.dac)
        volts.append(plant.v2)
        if word & cosim.LOL:  # sticky: cleared so that each event is counted once
            await bench.write(cosim.STATUS, cosim.LOL)
            await bench.cycles(RAMP_READ - 2)
        else:
            await bench.cycles(RAMP_READ - 1)

    errors = np.array(plant.errors[first:])
    folder = Path(os.environ[cosim.FIGURES_ENV]).parent
    np.save(folder / ERRORS_FILE, errors)
    np.save(folder / STATUS_FILE, np.array(words, dtype=np.int64))
    bench.figure("ramp", found | {
        "band": band, "cycles_ramped": bench.count - start, "reads": len(words),
        "lol_reads": sum(1 for word in words if word & cosim.LOL),
        "err_min_s": float(errors.min()) if errors.size else None,
        "err_max_s": float(errors.max()) if errors.size else None,
        "errors_file": str(folder / ERRORS_FILE), "status_file": str(folder / STATUS_FILE),
        "dac_min": min(dacs), "dac_max": max(dacs), "dac_end": bench.controls.dac,
        "vctrl_min": min(volts), "vctrl_max": max(volts)})
