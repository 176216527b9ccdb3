"""Cold starts and the temperature ramp: pennant_ctrl in Icarus around the plant on a corner's tables."""

import json
import multiprocessing
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import cocotb
import numpy as np

from pennant import cosim, model
from pennant.plant import Plant

TABLES_ENV = "PENNANT_TABLES"
COLD_ENV = "PENNANT_COLD"
RAMP_ENV = "PENNANT_RAMP_CYCLES"
RAMPS_ENV = "PENNANT_RAMPS"
JOBS = 3  # co-simulations side by side
COLD_N = (12, 16, 18)
RAMP_N = 16
LOCK_LIMIT = 2500  # REF cycles (10 us) from power-up
LOCK_SETTLE = 500  # REF cycles after the flag before VCTRL is taken as the lock point
RAMP_CYCLES = 250000  # 1 ms each way
RAMP_HOLD = 2500  # REF cycles locked, tracking on, before the ramp
RAMP_READ = 64  # REF cycles between STATUS reads (LOL is sticky, and four windows apart at least)
ERRORS_FILE = "ramp_errors_{label}.npy"
STATUS_FILE = "ramp_status_{label}.npy"


def run(tables, out, cold=None, ramp=True, ramp_cycles=RAMP_CYCLES, ramps=None):
    """Cold starts and (with ramp) the ramps on `tables` (a path to their JSON, or model.Tables).
    ramps lists each ramp as {"label", "n", "from", "to"} and may name other "tables" (a path);
    by default one ramp at RAMP_N from the cold end to the hot end and back.

    Returns {"cold": {label: case}, "ramp": the first ramp's figures or None, "ramps": {label:
    figures}, "cpu_s": seconds}. Raises cosim.CosimError when the simulation can't run or a test
    of it fails (the tables left, a crash); a loop that never locks is a figure (locked False),
    not an error."""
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
    if ramps is not None:
        written = []
        for item in ramps:
            item = dict(item)
            if isinstance(item.get("tables"), model.Tables):
                item["tables"].to_json(out / f"tables_{item['label']}.json")
                item["tables"] = str(out / f"tables_{item['label']}.json")
            written.append(item)
        env[RAMPS_ENV] = json.dumps(written)
    # the cold starts in one simulation and each ramp in its own, side by side
    jobs = [(out / "cosim", "cold_starts", env)]
    if ramp:
        listed = ramp_cases(model.Tables.from_json(path), json.loads(env[RAMPS_ENV]) if ramps is not None else None)
        jobs += [(out / f"cosim_{item['label']}", "temperature_ramp", env | {RAMPS_ENV: json.dumps([item])}) for item in listed]
    if len(jobs) == 1:
        results = [cosim.run(Path(__file__), jobs[0][0], testcase=[jobs[0][1]], env=jobs[0][2])]
    else:
        with ProcessPoolExecutor(max_workers=min(JOBS, len(jobs)), mp_context=multiprocessing.get_context("fork")) as pool:
            results = list(pool.map(_simulate, jobs))

    for result in results:
        failed = [name for name, passed in result.tests.items() if not passed]
        if failed:
            raise cosim.CosimError(f"the cocotb tests {failed} failed; see {result.log}")
    figures = [figure for result in results for figure in result.figures]
    found = {value["label"]: value for test, name, value in figures if name == "case"}
    asked = [case["label"] for case in cold_cases(model.Tables.from_json(path), cold)]
    missing = [label for label in asked if label not in found]
    if missing:
        raise cosim.CosimError(f"cold starts {missing} gave no result; see {results[0].log}")
    asked_ramps = [item["label"] for item in listed] if ramp else []
    found_ramps = {value["label"]: value for test, name, value in figures if name == "ramp"}
    if ramp and sorted(found_ramps) != sorted(asked_ramps):
        raise cosim.CosimError(f"the ramps gave {sorted(found_ramps)}, not {sorted(asked_ramps)}; see {out}")
    return {"cold": {label: found[label] for label in asked},
            "ramp": found_ramps[asked_ramps[0]] if ramp else None,
            "ramps": {label: found_ramps[label] for label in asked_ramps} if ramp else {},
            "cpu_s": sum(result.cpu_s for result in results)}


def _simulate(job):
    folder, test, env = job
    return cosim.run(Path(__file__), folder, testcase=[test], env=env)


def ramp_cases(tables, ramps=None):
    """The ramps asked for, each {"label", "n", "from", "to", "back", "tables", "lock_v"}: by
    default one at RAMP_N from the tables' first temperature to the last and back."""
    if ramps is None:
        low, high = tables.temps_c[0], tables.temps_c[-1]
        return [{"label": "ramp", "n": RAMP_N, "from": low, "to": high, "back": True, "tables": None, "lock_v": None}]
    cases = []
    for item in ramps:
        unknown = set(item) - {"label", "n", "from", "to", "back", "tables", "lock_v"}
        if unknown or not {"label", "n", "from", "to"} <= set(item):
            raise ValueError(f"a ramp needs label, n, from and to (and may give back, tables, lock_v): {item}")
        cases.append({"back": False, "tables": None, "lock_v": None, **item})
    labels = [item["label"] for item in cases]
    if len(set(labels)) != len(labels):
        raise ValueError("two ramps share a label")
    return cases


def cold_cases(tables, cold=None):
    """The cold starts asked for, each {"label", "n", "temp", "scale", "dac_gain", "lock_v"}; by
    default N = 12, 16, 18 at every temperature of the tables."""
    if cold is None:
        cold = [{"label": f"n{n}_t{temp:g}", "n": n, "temp": temp} for temp in tables.temps_c for n in COLD_N]
    cases = []
    for case in cold:
        unknown = set(case) - {"label", "n", "temp", "scale", "dac_gain", "lock_v"}
        if unknown or not {"label", "n", "temp"} <= set(case):
            raise ValueError(f"a cold start needs label, n and temp (and may give scale, dac_gain, lock_v): {case}")
        cases.append({"scale": 1.0, "dac_gain": 1.0, "lock_v": None, **case})
    labels = [case["label"] for case in cases]
    if len(set(labels)) != len(labels):
        raise ValueError("two cold starts share a label")
    return cases


# ---- cocotb tests ------------------------------------------------------------------------------
def inputs():
    tables = model.Tables.from_json(os.environ[TABLES_ENV])
    cold = json.loads(os.environ[COLD_ENV]) if os.environ.get(COLD_ENV) else None
    return tables, cold_cases(tables, cold), int(os.environ.get(RAMP_ENV, RAMP_CYCLES))


def move_lock(plant, controls, n, lock_v):
    """Every VCO frequency scaled so that N locks at lock_v on the present band and DAC code."""
    f, _ = plant.tables.vco(controls.band, controls.dac, lock_v, plant.temp, plant.dac_gain)
    scale = n * plant.tables.fref_hz / f
    plant.tables = plant.tables.scaled(scale, f"{plant.tables.name}, locking at {lock_v:g} V")
    return scale


async def power_up(bench, n, track=False, lock_v=None):
    """NDIV and CTRL written after the reset; REF cycles from rst_n's rise to lock or cal_fail.
    With lock_v the oscillator is scaled at the release so that the loop locks at lock_v, which
    the calibration's window check would not leave (a lock 140 mV from VPRE)."""
    await bench.write(cosim.NDIV, n)
    await bench.write(cosim.CTRL, cosim.ENABLE | (cosim.TRACK if track else 0))
    if lock_v is not None:
        await bench.until(lambda b: b.controls.pdrst == 0 or b.status & cosim.CAL_FAIL, LOCK_LIMIT)
        move_lock(bench.plant, bench.controls, n, lock_v)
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
        found = await power_up(bench, case["n"], lock_v=case["lock_v"])
        found["coldstart_us"] = found["cycles"] * plant.tref * 1e6
        if found["locked"]:
            await bench.cycles(LOCK_SETTLE)
        bench.figure("case", case | found | codes(bench) | {"vctrl": plant.v2})


@cocotb.test()
async def temperature_ramp(dut):
    tables, _, half = inputs()
    ramps = json.loads(os.environ[RAMPS_ENV]) if os.environ.get(RAMPS_ENV) else None
    for item in ramp_cases(tables, ramps):
        table = tables if not item["tables"] else model.Tables.from_json(item["tables"])
        if len(table.temps_c) != 2:
            raise ValueError(f"a ramp needs tables at two temperatures, not {table.temps_c}")
        await one_ramp(dut, table, item, half)


async def one_ramp(dut, tables, item, half):
    """Lock at item["from"] with tracking on, hold, then move the temperature to item["to"] over
    `half` REF cycles (and back over as many with item["back"]), reading STATUS every RAMP_READ."""
    label, low, high = item["label"], item["from"], item["to"]
    plant = Plant(tables, temp=low)
    bench = await cosim.Harness.start(dut, plant, f"temperature_ramp_{label}")
    found = await power_up(bench, item["n"], track=True, lock_v=item.get("lock_v"))
    found["vctrl_at_lock"] = plant.v2
    if not found["locked"]:
        bench.figure("ramp", found | codes(bench) | {"label": label, "n": item["n"]})
        return
    flagged, inside = bench.count, None

    def look():
        """Cycles from the lock flag to the first read with VCTRL inside VL..VH."""
        nonlocal inside
        if inside is None and plant.tables.threshold("vl", plant.temp) <= plant.v2 <= plant.tables.threshold("vh", plant.temp):
            inside = bench.count - flagged

    for _ in range(RAMP_HOLD // RAMP_READ):
        look()
        await bench.cycles(RAMP_READ)
    await bench.cycles(RAMP_HOLD % RAMP_READ)
    await bench.write(cosim.STATUS, cosim.LOL)
    first = len(plant.errors)
    band = bench.controls.band
    words, dacs, volts = [], [], []
    start = bench.count
    length = 2 * half if item["back"] else half
    while bench.count - start < length:
        done = bench.count - start
        plant.temp = low + (high - low) * (done / half if done < half else 2 - done / half)
        look()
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
    errors_file, status_file = folder / ERRORS_FILE.format(label=label), folder / STATUS_FILE.format(label=label)
    np.save(errors_file, errors)
    np.save(status_file, np.array(words, dtype=np.int64))
    bench.figure("ramp", found | {
        "label": label, "n": item["n"], "from": low, "to": high,
        "band": band, "cycles_ramped": bench.count - start, "reads": len(words),
        "lol_reads": sum(1 for word in words if word & cosim.LOL),
        "err_min_s": float(errors.min()) if errors.size else None,
        "err_max_s": float(errors.max()) if errors.size else None,
        "errors_file": str(errors_file), "status_file": str(status_file),
        "dac_min": min(dacs), "dac_max": max(dacs), "dac_end": bench.controls.dac, "inside_cycles": inside,
        "vctrl_min": min(volts), "vctrl_max": max(volts)})
