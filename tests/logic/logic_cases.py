"""The logic bench's cases: pennant_ctrl closed around the sampled plant (cocotb on Icarus)."""

import math
import random
from pathlib import Path

import cocotb

from pennant import model
from pennant.cosim import (BUSY, CAL_FAIL, CTRL, DAC, ENABLE, GAINREF, ICP, LOCK, LOCKWIN, LOL, MANUAL, NDIV,
                           NDIV_REFUSED, RESTART, STATE, STATUS, TRACKDWELL, BAND, Harness)
from pennant.plant import Cycle, Plant

CASES = Path(__file__).resolve().parent.parent / "cases"
COLD_START_S = 5e-6
ACQUIRE_STATE = 10
BAND_STEP = 1.105  # about one band step of the plan


def tables(name):
    return model.Tables.from_json(CASES / f"model_{name}.json")


async def enable(dut, plant, test, n=16, lockwin=None, track=False):
    """Reset, then NDIV, LOCKWIN and CTRL written; returns the bench."""
    bench = await Harness.start(dut, plant, test)
    await bench.cycles(3)  # the REF domain leaves reset two cycles after rst_n
    if n != 16:
        await bench.write(NDIV, n)
    if lockwin is not None:
        await bench.write(LOCKWIN, lockwin)
    await bench.write(CTRL, ENABLE | (4 if track else 0))
    bench.enabled_at = bench.count
    return bench


async def lock_or_fail(bench, limit):
    """REF cycles from enable until lock or cal_fail (None: neither within limit)."""
    taken = await bench.until(lambda b: b.status & (LOCK | CAL_FAIL), limit)
    return None if taken is None else bench.count - bench.enabled_at


async def true_lock(bench, cycles=64):
    """The plant over `cycles` after the flag: one FB edge a REF cycle and |error| under 10 % of Tref."""
    edges, errors = bench.plant.fb_edges, len(bench.plant.errors)
    await bench.cycles(cycles)
    new_edges = bench.plant.fb_edges - edges
    worst = max(abs(e) for e in bench.plant.errors[errors:]) / bench.tref if bench.plant.errors[errors:] else math.inf
    return abs(new_edges - cycles) <= 1 and worst < 0.10, worst


async def cold_start(dut, test, name="nominal", n=16, plant=None, scale=1.0):
    plant = plant or Plant(tables(name).scaled(scale) if scale != 1.0 else tables(name))
    bench = await enable(dut, plant, test, n)
    limit = int(COLD_START_S / plant.tref)
    taken = await lock_or_fail(bench, limit)
    return bench, taken


# ---- cold start ------------------------------------------------------------------------------
async def check_cold_start(dut, n):
    bench, taken = await cold_start(dut, f"cold_start_n{n}", n=n)
    assert taken is not None, f"neither lock nor cal_fail within {COLD_START_S * 1e6} us"
    assert not bench.status & CAL_FAIL, f"cal_fail after {taken} cycles"
    bench.figure("coldstart_us", round(taken * bench.tref * 1e6, 4))
    bench.figure("vctrl_at_lock_v", round(bench.plant.v2, 4))
    bench.figure("band", bench.controls.band)
    bench.figure("icp", bench.controls.icp)
    good, worst = await true_lock(bench)
    bench.figure("err_after_lock_pct", round(worst * 100, 3))
    assert good, f"the flag says lock but the plant's error reaches {worst * 100:.1f} % of Tref"


@cocotb.test()
async def cold_start_n12(dut):
    await check_cold_start(dut, 12)


@cocotb.test()
async def cold_start_n16(dut):
    await check_cold_start(dut, 16)


@cocotb.test()
async def cold_start_n18(dut):
    await check_cold_start(dut, 18)


# ---- R3: the target across one band step --------------------------------------------------------
@cocotb.test()
async def band_step_sweep(dut):
    """Every VCO frequency scaled over one band step at N = 16: lock inside 0.21..0.49 V."""
    misses = []
    for k in range(6):
        scale = BAND_STEP ** (k / 5)
        bench, taken = await cold_start(dut, "band_step_sweep", scale=scale)
        where = f"scale {scale:.4f}"
        vctrl = bench.plant.v2
        bench.figure(f"vctrl_at_lock_v_{k}", round(vctrl, 4))
        bench.figure(f"band_{k}", bench.controls.band)
        if taken is None or bench.status & CAL_FAIL:
            misses.append(f"{where}: no lock")
            continue
        good, _ = await true_lock(bench)
        if not good:
            misses.append(f"{where}: false lock")
        if not 0.21 <= vctrl <= 0.49:
            misses.append(f"{where}: VCTRL at lock {vctrl:.3f} V")
    assert not misses, "; ".join(misses)


# ---- R1, S1: loop-gain calibration from 16 starting phases ---------------------------------------
async def gain_calibration(dut, name):
    test = f"gain_cal_{name}"
    table = tables(name)
    temp = table.temps_c[0]
    codes, widths, misses = [], [], []
    for k in range(16):
        plant = Plant(table)
        plant.phase = 16 * k / 16
        plant.cell = k / 16
        bench = await enable(dut, plant, test)
        taken = await bench.until(lambda b: b.controls.pdrst == 0 or b.status & CAL_FAIL, 800, every=8)
        if taken is None or bench.status & CAL_FAIL:
            misses.append(f"phase {k}: no release")
            continue
        band, dac, code = bench.controls.band, bench.controls.dac, bench.controls.icp
        vlock, kvco = table.lock_point(band, dac, 16 * table.fref_hz, temp)
        view = model.linear_view(table.icp(code, vlock, temp), table.r1_ohm, table.c1_f, table.c2_f, kvco, 16,
                                 1 / table.fref_hz)
        codes.append(code)
        widths.append(view["bw_hz"])
        if not 4e6 <= view["bw_hz"] <= 7e6:
            misses.append(f"phase {k}: ICP {code} gives {view['bw_hz'] / 1e6:.2f} MHz")
    if codes:
        bench.figure("kvco_over_f", round(kvco / (16 * table.fref_hz), 4))
        bench.figure("icp_min", min(codes))
        bench.figure("icp_max", max(codes))
        bench.figure("bw_min_mhz", round(min(widths) / 1e6, 3))
        bench.figure("bw_max_mhz", round(max(widths) / 1e6, 3))
        if max(codes) - min(codes) > 1:
            misses.append(f"ICP codes {min(codes)}..{max(codes)} over the start phases")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def gain_cal_slow(dut):
    await gain_calibration(dut, "slow")


@cocotb.test()
async def gain_cal_fast(dut):
    await gain_calibration(dut, "fast")


# ---- R4: end band short of the target ---------------------------------------------------------
async def end_band_short(dut, counts):
    """Band 0 at VPRE counts 64 - counts of 64 at N = 18: lock or cal_fail within 5 us."""
    table = tables("nominal")
    temp = table.temps_c[0]
    target = 18 * table.fref_hz
    f_top, _ = table.vco(0, 64, table.tap(0), temp)
    plant = Plant(table.scaled(target * (64 - counts) / 64 / f_top))
    bench = await enable(dut, plant, f"end_band_short_{counts}", 18)
    taken = await lock_or_fail(bench, int(COLD_START_S / plant.tref))
    assert taken is not None, f"neither lock nor cal_fail within {COLD_START_S * 1e6} us"
    bench.figure("outcome_lock", int(bool(bench.status & LOCK)))
    bench.figure("cycles", taken)
    if bench.status & LOCK:
        good, worst = await true_lock(bench)
        assert good, f"the flag says lock but the plant's error reaches {worst * 100:.1f} % of Tref"
    else:
        await bench.cycles(4)
        assert bench.controls.preset == 1, "cal_fail does not hold the loop preset"


@cocotb.test()
async def end_band_short_3(dut):
    await end_band_short(dut, 3)


@cocotb.test()
async def end_band_short_6(dut):
    await end_band_short(dut, 6)


@cocotb.test()
async def end_band_short_9(dut):
    await end_band_short(dut, 9)


# ---- R4, S2: loss of lock ---------------------------------------------------------------------
async def pinned(dut, test, offset, windows):
    """After lock the oscillator is pinned `offset` off the target: loss of lock within `windows`."""
    bench, taken = await cold_start(dut, test)
    assert taken is not None and bench.status & LOCK, "no lock before the pinning"
    bench.plant.pin_hz = 16 * bench.plant.tables.fref_hz * (1 + offset)
    start = bench.count
    found = await bench.until(lambda b: b.status & LOL, windows * 64, every=16)
    assert found is not None, f"no loss of lock within {windows} windows of a {offset * 100:+.1f} % error"
    bench.figure("cycles_to_lol", bench.count - start)


@cocotb.test()
async def lol_pinned_1p2(dut):
    await pinned(dut, "lol_pinned_1p2", -0.012, 8)


@cocotb.test()
async def lol_slow_slip(dut):
    await pinned(dut, "lol_slow_slip", -0.005, 16)


# ---- R7: FB on REF's edge ---------------------------------------------------------------------
@cocotb.test()
async def fb_on_ref_edge(dut):
    """10^4 windows of 8 with FB at fref, each edge 1 ps before or after its REF edge at random: no
    false loss of lock. The Gray count changes one bit an FB edge, so the synchroniser takes that
    bit old or new at random."""
    windows, lockwin = 10_000, 8
    bench, taken = await cold_start(dut, "fb_on_ref_edge")
    await bench.write(LOCKWIN, lockwin)
    assert taken is not None and bench.status & LOCK, "no lock before the case"
    draw = random.Random(7)
    tref = bench.tref
    late = [False]  # REF edge k's FB edge comes 1 ps after it

    def direct(controls):
        edges = [1e-12] if late[0] else []
        early = draw.random() < 0.5  # REF edge k+1's FB edge 1 ps before it
        if early:
            edges.append(tref - 1e-12)
        late[0] = not early
        return Cycle(edges, 0, 0, 0)

    bench.override = direct
    await bench.write(STATUS, LOL)
    await bench.cycles(4 * lockwin)
    await bench.write(STATUS, LOL)
    await bench.cycles(windows * lockwin)
    status = await bench.read_status()
    bench.figure("windows", windows)
    assert status & LOCK, "lock dropped"
    assert not status & LOL, "loss of lock raised"


# ---- registers -------------------------------------------------------------------------------
@cocotb.test()
async def registers(dut):
    bench = await Harness.start(dut, Plant(tables("nominal")), "registers")
    await bench.cycles(3)
    misses = []

    async def expect(addr, value, what):
        got = await bench.read(addr)
        if got != value:
            misses.append(f"{what}: read {got}, expected {value}")

    await expect(NDIV, 16, "NDIV after reset")
    await expect(LOCKWIN, 64, "LOCKWIN after reset")
    await expect(TRACKDWELL, 64, "TRACKDWELL after reset")
    for addr, value in ((LOCKWIN, 40), (TRACKDWELL, 100), (GAINREF, 77), (NDIV, 12), (NDIV, 31), (NDIV, 8)):
        await bench.write(addr, value)
        await expect(addr, value, f"write {value} to {addr}")
    for refused in (7, 32, 0, 255):
        await bench.write(NDIV, refused)
        await expect(NDIV, 8, f"NDIV after the refused {refused}")
        status = await bench.read_status()
        if not status & NDIV_REFUSED:
            misses.append(f"no refusal flag for NDIV {refused}")
        await bench.write(STATUS, NDIV_REFUSED)
        if await bench.read_status() & NDIV_REFUSED:
            misses.append("the refusal flag does not clear")
    if bench.controls.n != 8:
        misses.append(f"divider output {bench.controls.n} after refusals")
    await bench.write(CTRL, ENABLE | MANUAL)
    for addr, value, port in ((BAND, 5, "band"), (DAC, 100, "dac"), (ICP, 6, "icp")):
        await bench.write(addr, value)
        await expect(addr, value, f"manual write to {port}")
        await bench.cycles(2)
        if getattr(bench.controls, port) != value:
            misses.append(f"output {port} is {getattr(bench.controls, port)} after a manual {value}")
    await expect(STATE, 13, "STATE in manual")
    assert not misses, "; ".join(misses)


# ---- restart from lock -------------------------------------------------------------------------
@cocotb.test()
async def restart_from_lock(dut):
    bench, taken = await cold_start(dut, "restart_from_lock")
    assert taken is not None and bench.status & LOCK, "no first lock"
    await bench.write(CTRL, ENABLE | RESTART)
    await bench.cycles(2)
    status = await bench.read_status()
    assert status & BUSY and not status & LOCK, f"STATUS {status:#04x} after the restart"
    bench.enabled_at = bench.count
    again = await lock_or_fail(bench, int(COLD_START_S / bench.tref))
    assert again is not None and bench.status & LOCK, "no lock after the restart"
    control = await bench.read(CTRL)
    assert not control & RESTART, "restart did not clear"
    bench.figure("relock_us", round(again * bench.tref * 1e6, 4))
    good, worst = await true_lock(bench)
    assert good, f"false lock after the restart ({worst * 100:.1f} % of Tref)"


# ---- R11: the pump during the preset ----------------------------------------------------------
async def count_errors(dut, test, honoured):
    plant = Plant(tables("nominal"), pdrst_honoured=honoured)
    bench = await enable(dut, plant, test)
    await bench.until(lambda b: b.controls.pdrst == 0 or b.status & CAL_FAIL, 800, every=8)
    errors = []
    for window in plant.windows:
        tap = plant.tables.tap(window.psel)
        errors.append(window.count - plant.ideal_count(window, tap))
    return bench, errors


@cocotb.test()
async def pump_in_preset(dut):
    """Counts against VCTRL held at the tap: within a count with PDRST honoured; the pump running
    during the preset (the detector not held reset) shows the error that PDRST prevents."""
    bench, right = await count_errors(dut, "pump_in_preset", True)
    icp_right = bench.controls.icp
    bench, wrong = await count_errors(dut, "pump_in_preset", False)
    assert right and wrong, "no count windows"
    bench.figure("count_err_pdrst", round(max(abs(e) for e in right), 2))
    bench.figure("count_err_no_pdrst", round(max(abs(e) for e in wrong), 2))
    bench.figure("icp_pdrst", icp_right)
    bench.figure("icp_no_pdrst", bench.controls.icp)
    assert max(abs(e) for e in right) <= 1.5, f"counts off by up to {max(abs(e) for e in right):.1f} with PDRST"
    assert max(abs(e) for e in wrong) >= 2, "the pump during the preset moved no count: the case shows nothing"


# ---- R14: slow tables, N = 18, DAC gain 11 % low ----------------------------------------------
@cocotb.test()
async def slow_n18_dac_low(dut):
    plant = Plant(tables("slow"), dac_gain=0.89)
    bench = await enable(dut, plant, "slow_n18_dac_low", 18)
    taken = await lock_or_fail(bench, 2600)
    assert taken is not None, "neither lock nor cal_fail"
    bench.figure("cycles", taken)
    bench.figure("dac", bench.controls.dac)
    assert not bench.status & CAL_FAIL, "cal_fail"
    good, worst = await true_lock(bench)
    assert good, f"false lock ({worst * 100:.1f} % of Tref)"
