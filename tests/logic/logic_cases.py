"""The logic bench's cases: pennant_ctrl closed around the sampled plant (cocotb on Icarus)."""

import math
import random
from pathlib import Path

import cocotb

from pennant import model
from pennant.closedloop import move_lock
from pennant.cosim import (BUSY, CAL_FAIL, CTRL, DAC, ENABLE, GAINREF, ICP, LOCK, LOCKWIN, LOL, MANUAL, NDIV,
                           NDIV_REFUSED, REFUSED, RESTART, STATE, STATUS, TRACK, TRACKDWELL, BAND, Harness)
from pennant.plant import Cycle, Plant

CASES = Path(__file__).resolve().parent.parent / "cases"
COLD_START_S = 5e-6


def tables(name):
    return model.Tables.from_json(CASES / f"model_{name}.json")


async def enable(dut, plant, test, n=16, lockwin=None, track=False):
    """Reset, then NDIV, LOCKWIN and CTRL written; returns the bench."""
    bench = await Harness.start(dut, plant, test)
    if n != 16:
        await bench.write(NDIV, n)
    if lockwin is not None:
        await bench.write(LOCKWIN, lockwin)
    await bench.write(CTRL, ENABLE | (TRACK if track else 0))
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


@cocotb.test()
async def cold_start_second_cut(dut):
    """N = 12, 16, 18 at -40 and 125 C on the VCO's second cut at tt (model_ramp)."""
    table, misses = tables("ramp"), []
    for temp in table.temps_c:
        for n in (12, 16, 18):
            plant = Plant(table, temp=temp)
            bench = await enable(dut, plant, "cold_start_second_cut", n)
            taken = await lock_or_fail(bench, int(COLD_START_S / plant.tref))
            label = f"n{n}_t{temp:g}"
            if taken is None or bench.status & CAL_FAIL:
                misses.append(f"{label}: no lock")
                continue
            bench.figure(f"coldstart_us_{label}", round(taken * plant.tref * 1e6, 4))
            bench.figure(f"band_{label}", bench.controls.band)
            bench.figure(f"icp_{label}", bench.controls.icp)
            good, worst = await true_lock(bench)
            bench.figure(f"vctrl_at_lock_v_{label}", round(plant.v2, 4))
            if not good:
                misses.append(f"{label}: the plant's error reaches {worst * 100:.1f} % of Tref after the flag")
    assert not misses, "; ".join(misses)


# ---- R3: the target across one band step --------------------------------------------------------
def band_step(table, n=16):
    """f ratio of the band nearest N x fref at VPRE to its slower neighbour, both at VPRE."""
    temp, vpre = table.temps_c[0], table.tap(0)
    freqs = [table.vco(band, 64, vpre, temp)[0] for band in range(8)]
    band = min(range(7), key=lambda b: abs(freqs[b] - n * table.fref_hz))
    return freqs[band] / freqs[band + 1]


@cocotb.test()
async def band_step_sweep(dut):
    """Every VCO frequency scaled over one band step at N = 16: lock inside 0.21..0.49 V."""
    misses = []
    step = band_step(tables("nominal"))
    for k in range(6):
        scale = step ** (k / 5)
        bench, taken = await cold_start(dut, "band_step_sweep", scale=scale)
        where = f"scale {scale:.4f}"
        vctrl = bench.plant.v2
        bench.figure(f"scale_{k}", round(scale, 5))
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
        plant.phase = k  # VCO cycles into the divider's period at enable
        plant.cell = k / 16  # and a share of a first-cell pulse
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


# ---- R1: the gain count on the lock's side of VPRE ---------------------------------------------
BEND = 0.25  # /V; ff's curve at -40 C is 0.15 /V steeper below VPRE than above (build/model/ff2)
SIDE_OFFSET = 0.04  # V from VPRE to the lock point


def bent(table, bend=BEND):
    """The tables with Kvco/f raised by `bend` below VPRE and unchanged above it."""
    vpre = table.tap(0)
    factors = [1 - bend * max(vpre - v, 0.0) for v in table.vco_vctrl_v]
    values = table.to_dict()
    values["vco_hz"] = [[[f * k for f, k in zip(band, factors)] for band in row] for row in table.vco_hz]
    return model.Tables.from_dict(values)


def far_taps(plant):
    """PSEL of every fast count taken away from VPRE, in order."""
    return [window.psel for window in plant.windows if window.hold2 and window.psel]


def bandwidth_at_lock(table, bench, n, temp):
    vlock, kvco = table.lock_point(bench.controls.band, bench.controls.dac, n * table.fref_hz, temp)
    view = model.linear_view(table.icp(bench.controls.icp, vlock, temp), table.r1_ohm, table.c1_f, table.c2_f,
                             kvco, n, 1 / table.fref_hz)
    return view["bw_hz"], vlock


@cocotb.test()
async def gain_cal_lock_side(dut):
    """Tuning curves bent steeper below VPRE, N = 16 with the lock 40 mV below and above VPRE:
    the gain count is taken at VL and at VH, and the ICP code gives 4..7 MHz at the lock point."""
    table = bent(tables("nominal"))
    temp, vpre, target = table.temps_c[0], table.tap(0), 16 * table.fref_hz
    band = min(range(8), key=lambda b: abs(table.vco(b, 64, vpre, temp)[0] - target))
    misses = []
    for side, offset, tap in (("below", -SIDE_OFFSET, 1), ("above", SIDE_OFFSET, 2)):
        scaled = table.scaled(target / table.vco(band, 64, vpre + offset, temp)[0])
        plant = Plant(scaled)
        bench = await enable(dut, plant, "gain_cal_lock_side")
        taken = await bench.until(lambda b: b.controls.pdrst == 0 or b.status & CAL_FAIL, 800, every=8)
        if taken is None or bench.status & CAL_FAIL:
            misses.append(f"{side}: no release")
            continue
        bw, vlock = bandwidth_at_lock(scaled, bench, 16, temp)
        bench.figure(f"icp_{side}", bench.controls.icp)
        bench.figure(f"vctrl_lock_v_{side}", round(vlock, 4))
        bench.figure(f"bw_mhz_{side}", round(bw / 1e6, 3))
        if far_taps(plant) != [tap]:
            misses.append(f"{side}: gain counted at PSEL {far_taps(plant)}, not {tap}")
        if not 4e6 <= bw <= 7e6:
            misses.append(f"{side}: ICP {bench.controls.icp} gives {bw / 1e6:.2f} MHz")
    assert not misses, "; ".join(misses)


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


async def stepped_lock(bench, plant, table, n, temp, expected_taps, expected_dac):
    """Lock, its figures, and the misses of a case that expects far counts at `expected_taps`
    with the DAC at `expected_dac`. Returns (bandwidth, VCTRL at lock, far taps, misses)."""
    taken = await lock_or_fail(bench, int(COLD_START_S / plant.tref))
    assert taken is not None and bench.status & LOCK, "no lock"
    bw, vlock = bandwidth_at_lock(table, bench, n, temp)
    taps = far_taps(plant)
    for name, value in (("cycles", taken), ("dac", bench.controls.dac), ("icp", bench.controls.icp),
                        ("vctrl_lock_v", round(vlock, 4)), ("bw_mhz", round(bw / 1e6, 3))):
        bench.figure(name, value)
    good, worst = await true_lock(bench)
    misses = [] if good else [f"the flag says lock but the plant's error reaches {worst * 100:.1f} % of Tref"]
    if taps != expected_taps or bench.controls.dac != expected_dac:
        misses.append(f"far counts at PSEL {taps} with DAC {bench.controls.dac}, not {expected_taps} with {expected_dac}")
    return bw, vlock, taps, misses


async def end_band_over(dut, counts, expected_taps, expected_dac):
    """Band 7 at VPRE counts 64 + counts of 64 at N = 12, so it is checked at VL. Over by 2 it
    passes there and locks below VPRE on that count; over by 6 it needs the DAC's half step to 32
    and still locks below VPRE."""
    table = tables("nominal")
    temp = table.temps_c[0]
    target = 12 * table.fref_hz
    f_bottom, _ = table.vco(7, 64, table.tap(0), temp)
    scaled = table.scaled(target * (64 + counts) / 64 / f_bottom)
    plant = Plant(scaled)
    bench = await enable(dut, plant, f"end_band_over_{counts}", 12)
    bw, vlock, taps, misses = await stepped_lock(bench, plant, scaled, 12, temp, expected_taps, expected_dac)
    if taps[-1] != (1 if vlock < table.tap(0) else 2):
        misses.append(f"lock at {vlock:.3f} V but the gain counted at PSEL {taps[-1]}")
    if not 4e6 <= bw <= 7e6:
        misses.append(f"ICP {bench.controls.icp} gives {bw / 1e6:.2f} MHz")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def end_band_over_2(dut):
    await end_band_over(dut, 2, [1], 64)


@cocotb.test()
async def end_band_over_6(dut):
    await end_band_over(dut, 6, [1, 1], 32)


# ---- the DAC's steps at ff and 125 C ------------------------------------------------------------
def over_at_vl(table, n, low_code, high_code, share=0.5):
    """The scale that puts N x fref `share` of the way (in log) from band 7's f at VL with the DAC
    at low_code to its f with high_code: the far count at VL misses at high_code and passes at
    low_code."""
    temp, vl = table.temps_c[0], table.tap(1)
    low, _ = table.vco(7, low_code, vl, temp)
    high, _ = table.vco(7, high_code, vl, temp)
    return n * table.fref_hz / (low ** (1 - share) * high ** share)


FIRST_CUT_DAC_END = 0.823  # f at code 0 over code 64 at ff and 125 C (build/gaincal/ff1)


def wider_dac(table, end=FIRST_CUT_DAC_END):
    """The tables with every DAC ratio raised to the power that puts code 0 at `end`."""
    power = math.log(end) / math.log(table.dac_ratio[0][0])
    values = table.to_dict()
    values["dac_ratio"] = [[ratio ** power for ratio in row] for row in table.dac_ratio]
    return model.Tables.from_dict(values)


async def dac_step(dut, test, table, codes, n, expected_taps, expected_dac, share=0.5):
    """`table` scaled so that band 7 at VL lies over the target at the higher of `codes` and
    under it at the lower, at N = n: lock inside VL..VH with the far counts at `expected_taps`,
    the DAC at `expected_dac` and 4..7 MHz at the lock point."""
    scale = over_at_vl(table, n, *codes, share)
    table = table.scaled(scale)
    temp = table.temps_c[0]
    plant = Plant(table)
    bench = await enable(dut, plant, test, n)
    bench.figure("scale", round(scale, 4))
    bw, vlock, taps, misses = await stepped_lock(bench, plant, table, n, temp, expected_taps, expected_dac)
    if not table.tap(1) <= vlock <= table.tap(2):
        misses.append(f"lock at {vlock:.3f} V, outside VL..VH")
    if not 4e6 <= bw <= 7e6:
        misses.append(f"ICP {bench.controls.icp} gives {bw / 1e6:.2f} MHz")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def dac_half_step(dut):
    """Band 7 at ff and 125 C over the target at VL with DAC 64 and under it with 32 (N = 12): the
    half step is enough, and the lock stays below VPRE."""
    await dac_step(dut, "dac_half_step", tables("ff_hot"), (32, 64), 12, [1, 1], 32)


@cocotb.test()
async def dac_full_step(dut):
    """Band 7 over the target at VL with DAC 32 and under it with 0, on a DAC as wide as the
    first cut's at ff and 125 C: the step from 32 to 0 (10 % of f) moves the lock above VPRE, so
    the gain is counted again at VH. The model bench's DAC at ff steps 32 to 0 by 5 %, less than
    VL to VPRE, and can't take this path."""
    await dac_step(dut, "dac_full_step", wider_dac(tables("ff_hot")), (0, 32), 12, [1, 1, 1, 2], 0, share=0.8)


@cocotb.test()
async def band_gaps_ff_hot(dut):
    """N = 12..18 on the ff_hot tables, whose bands leave gaps inside VL..VH at DAC 64: every lock
    inside VL..VH with 4..7 MHz at the lock point."""
    table = tables("ff_hot")
    temp, misses = table.temps_c[0], []
    for n in range(12, 19):
        plant = Plant(table)
        bench = await enable(dut, plant, "band_gaps_ff_hot", n)
        taken = await lock_or_fail(bench, int(COLD_START_S / plant.tref))
        if taken is None or not bench.status & LOCK:
            misses.append(f"N = {n}: no lock")
            continue
        bw, vlock = bandwidth_at_lock(table, bench, n, temp)
        bench.figure(f"dac_n{n}", bench.controls.dac)
        bench.figure(f"vctrl_lock_v_n{n}", round(vlock, 4))
        bench.figure(f"bw_mhz_n{n}", round(bw / 1e6, 3))
        bench.figure(f"cycles_n{n}", taken)
        good, worst = await true_lock(bench)
        if not good:
            misses.append(f"N = {n}: the plant's error reaches {worst * 100:.1f} % of Tref after the flag")
        if not table.tap(1) <= vlock <= table.tap(2):
            misses.append(f"N = {n}: lock at {vlock:.3f} V, outside VL..VH")
        if not 4e6 <= bw <= 7e6:
            misses.append(f"N = {n}: ICP {bench.controls.icp} gives {bw / 1e6:.2f} MHz")
    assert not misses, "; ".join(misses)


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


async def watch_lock(bench, cycles, every=16):
    """STATUS every `every` cycles for `cycles`: (times the lock flag rose, reads with loss of lock,
    cycles to the first read without lock or None)."""
    rises, lol_reads, dropped_at = 0, 0, None
    locked = bool(bench.status & LOCK)
    start = bench.count
    for _ in range(cycles // every):
        status = await bench.read_status()
        if status & LOCK and not locked:
            rises += 1
        if not status & LOCK and dropped_at is None:
            dropped_at = bench.count - start
        lol_reads += bool(status & LOL)
        locked = bool(status & LOCK)
        await bench.cycles(every - 1)
    return rises, lol_reads, dropped_at


async def pinned_no_relock(dut, test, offset, windows=200):
    """After lock at N = 16 the oscillator is pinned `offset` off the target for `windows`
    windows: lock drops and the flag never rises again."""
    bench, taken = await cold_start(dut, test)
    assert taken is not None and bench.status & LOCK, "no lock before the pinning"
    bench.plant.pin_hz = 16 * bench.plant.tables.fref_hz * (1 + offset)
    rises, _, dropped_at = await watch_lock(bench, windows * 64)
    bench.figure("lock_rises", rises)
    bench.figure("cycles_to_drop", -1 if dropped_at is None else dropped_at)
    assert dropped_at is not None, f"lock held through {windows} windows of a {offset * 100:+.1f} % error"
    assert rises == 0, f"the lock flag rose {rises} times on a {offset * 100:+.1f} % slip"


@cocotb.test()
async def pinned_0p3_no_relock(dut):
    await pinned_no_relock(dut, "pinned_0p3_no_relock", +0.003)


@cocotb.test()
async def pinned_0p5_no_relock(dut):
    await pinned_no_relock(dut, "pinned_0p5_no_relock", -0.005)


@cocotb.test()
async def slip_after_calibration(dut):
    """The oscillator pinned 0.5 % slow from the release at N = 16: no lock flag, and the
    acquisition's time-out ends in cal_fail."""
    plant = Plant(tables("nominal"))
    bench = await enable(dut, plant, "slip_after_calibration")
    taken = await bench.until(lambda b: b.controls.pdrst == 0 or b.status & CAL_FAIL, 1000)
    assert taken is not None and not bench.status & CAL_FAIL, "no release"
    plant.pin_hz = 16 * plant.tables.fref_hz * (1 - 0.005)
    rises, seen = 0, 0
    while not bench.status & CAL_FAIL and seen < 1200:
        status = await bench.read_status()
        rises += bool(status & LOCK)
        await bench.cycles(7)
        seen += 8
    bench.figure("lock_reads", rises)
    bench.figure("cycles_to_cal_fail", seen if bench.status & CAL_FAIL else -1)
    assert rises == 0, f"lock read {rises} times on a loop slipping 0.5 %"
    assert bench.status & CAL_FAIL, "no cal_fail after the acquisition's time-out"


# ---- R7: FB on REF's edge ---------------------------------------------------------------------
@cocotb.test()
async def fb_on_ref_edge(dut):
    """10^4 windows of 64 (the shortest LOCKWIN taken) with FB at fref, each edge 1 ps before or
    after its REF edge at random: no false loss of lock. The Gray count changes one bit an FB edge, so the synchroniser takes that
    bit old or new at random."""
    windows, lockwin = 10_000, LOCKWIN_LOWEST
    bench, taken = await cold_start(dut, "fb_on_ref_edge")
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
    # MANUAL straight from IDLE starts the oscillator with VLB coming from VDD behind the
    # unbypassed filters, which the tables don't hold, so this case runs without them.
    table = model.Tables.from_dict(tables("nominal").to_dict() | {"bias_filters": None, "fbyp_step": None})
    bench = await Harness.start(dut, Plant(table), "registers")
    misses = []

    async def expect(addr, value, what):
        got = await bench.read(addr)
        if got != value:
            misses.append(f"{what}: read {got}, expected {value}")

    if bench.controls.fbyp != 1:
        misses.append("FBYP low after reset")
    await expect(NDIV, 16, "NDIV after reset")
    await expect(LOCKWIN, 64, "LOCKWIN after reset")
    await expect(TRACKDWELL, 64, "TRACKDWELL after reset")
    for addr, value in ((LOCKWIN, 80), (TRACKDWELL, 100), (GAINREF, 77), (NDIV, 12), (NDIV, 31), (NDIV, 8)):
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
    if bench.controls.fbyp != 0:
        misses.append("FBYP high in manual")
    assert not misses, "; ".join(misses)


# ---- R20: register writes while the logic runs --------------------------------------------------
async def wait_for(bench, condition, limit):
    """REF cycles until condition(dut) holds just after an edge; then the port can be driven."""
    from cocotb.triggers import ReadOnly, RisingEdge, Timer

    for taken in range(limit):
        await RisingEdge(bench.dut.clk)
        await ReadOnly()
        if condition(bench.dut):
            await Timer(1, unit="step")
            return taken
    raise AssertionError(f"the condition never held in {limit} cycles")


@cocotb.test()
async def lockwin_write_locked(dut):
    """LOCKWIN 80 to 64 while locked with the window timer at 72: lock held, no loss of lock."""
    plant = Plant(tables("nominal"))
    bench = await enable(dut, plant, "lockwin_write_locked", lockwin=LOCKWIN_HIGHEST)
    taken = await lock_or_fail(bench, int(COLD_START_S / plant.tref))
    assert taken is not None and bench.status & LOCK, "no lock before the write"
    await wait_for(bench, lambda d: int(d.lock_detect.timer.value) == 72, 200)
    await bench.write(LOCKWIN, 64)
    rises, lol_reads, dropped_at = await watch_lock(bench, 100 * 64)
    good, worst = await true_lock(bench)
    bench.figure("lol_reads", lol_reads)
    bench.figure("err_pct", round(worst * 100, 3))
    assert dropped_at is None and lol_reads == 0, f"lock dropped after {dropped_at} cycles, {lol_reads} reads of loss of lock"
    assert good, f"the plant's error reaches {worst * 100:.1f} % of Tref"


async def ndiv_refused(bench, n_before, n_written):
    """The write is refused with its status bit, and the loop locks at the first N."""
    await bench.write(NDIV, n_written)
    misses = []
    if await bench.read(NDIV) != n_before:
        misses.append(f"NDIV took {n_written} during the calibration")
    if not await bench.read_status() & NDIV_REFUSED:
        misses.append("no refusal flag")
    taken = await lock_or_fail(bench, int(COLD_START_S / bench.tref))
    bench.figure("cycles", -1 if taken is None else taken)
    bench.figure("dac", bench.controls.dac)
    if taken is None or not bench.status & LOCK:
        misses.append("no lock")
    else:
        good, worst = await true_lock(bench)
        if not good or bench.controls.n != n_before:
            misses.append(f"N = {bench.controls.n}, error {worst * 100:.1f} % of Tref after the flag")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def ndiv_write_fast_count(dut):
    """NDIV 18 to 20 during the first fast count, its timer at 40."""
    bench = await enable(dut, Plant(tables("nominal")), "ndiv_write_fast_count", 18)
    await wait_for(bench, lambda d: int(d.fine_count.phase.value) == 3 and int(d.fine_count.timer.value) == 40, 1000)
    await ndiv_refused(bench, 18, 20)


@cocotb.test()
async def ndiv_write_search(dut):
    """NDIV 12 to 18 during the band search."""
    bench = await enable(dut, Plant(tables("nominal")), "ndiv_write_search", 12)
    await wait_for(bench, lambda d: int(d.state.value) == 3, 200)
    await bench.cycles(20)
    await ndiv_refused(bench, 12, 18)


# ---- R21: a target beyond every band and the DAC's reach ------------------------------------------
@cocotb.test()
async def cal_fail_beyond_reach(dut):
    """Band 0 with the DAC at 127 and VCTRL at VDD 10 % short of the target at N = 18: cal_fail
    within 5 us, then the loop held at VPRE with the detector reset, for 1000 cycles."""
    table = tables("nominal")
    temp = table.temps_c[0]
    top, _ = table.vco(0, 127, table.vdd_v, temp)
    plant = Plant(table.scaled(0.9 * 18 * table.fref_hz / top))
    bench = await enable(dut, plant, "cal_fail_beyond_reach", 18)
    taken = await lock_or_fail(bench, int(COLD_START_S / plant.tref))
    assert taken is not None, f"neither lock nor cal_fail within {COLD_START_S * 1e6} us"
    bench.figure("cycles", taken)
    bench.figure("band", bench.controls.band)
    bench.figure("dac", bench.controls.dac)
    assert bench.status & CAL_FAIL and not bench.status & LOCK, f"STATUS {bench.status:#04x}"
    misses = []
    for _ in range(20):
        await bench.cycles(49)
        state = await bench.read(STATE)
        c = bench.controls
        held = (c.en, c.preset, c.pdrst, c.psel, c.hold2, state)
        if held != (1, 1, 1, 0, 0, 12):
            misses.append(f"EN, PRESET, PDRST, PSEL, HOLD2, STATE = {held}")
            break
    status = await bench.read_status()
    if status & (LOCK | CAL_FAIL) != CAL_FAIL:
        misses.append(f"STATUS {status:#04x} after the hold")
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
    errors, offsets = [], []
    for window in plant.windows:
        if not window.hold2:
            continue
        tap = plant.tables.tap(window.psel)
        errors.append(window.count - plant.ideal_count(window, tap))
        offsets.append(window.vctrl - tap)
    return bench, errors, offsets


@cocotb.test()
async def pump_in_preset(dut):
    """Counts against VCTRL held at the tap: within 1.5 counts, and VCTRL within 0.5 mV of the tap,
    with PDRST honoured. With the detector not held, the pump's current through the preset's
    resistance pulls VCTRL off the tap (3.7 mV at 23 uA and 160 Ohm): at least 1 mV in some count.
    A count moves less than that shows, about 0.4 count a mV at Kvco/f 0.8 /V and 512 counts."""
    bench, right, right_v = await count_errors(dut, "pump_in_preset", True)
    icp_right = bench.controls.icp
    bench, wrong, wrong_v = await count_errors(dut, "pump_in_preset", False)
    assert right and wrong, "no count windows"
    bench.figure("vctrl_off_mv_pdrst", round(max(abs(v) for v in right_v) * 1e3, 3))
    bench.figure("vctrl_off_mv_no_pdrst", round(max(abs(v) for v in wrong_v) * 1e3, 3))
    bench.figure("count_err_pdrst", round(max(abs(e) for e in right), 2))
    bench.figure("count_err_no_pdrst", round(max(abs(e) for e in wrong), 2))
    bench.figure("icp_pdrst", icp_right)
    bench.figure("icp_no_pdrst", bench.controls.icp)
    misses = []
    if max(abs(e) for e in right) > 1.5:
        misses.append(f"counts off by up to {max(abs(e) for e in right):.1f} with PDRST")
    if max(abs(v) for v in right_v) > 0.5e-3:
        misses.append(f"VCTRL up to {max(abs(v) for v in right_v) * 1e3:.2f} mV off the tap with PDRST")
    if max(abs(v) for v in wrong_v) < 1e-3:
        misses.append("the pump during the preset moved VCTRL less than 1 mV: the case shows nothing")
    assert not misses, "; ".join(misses)


# ---- drift tracking ---------------------------------------------------------------------------
TRACK_CODES = 16  # DAC codes the drift asks beyond the window's edge
DRIFT_CYCLES = 20000  # 80 us, so the drift outruns one DAC code a dwell and hold-off
TRACK_SETTLE = 12000
TRACK_OVER = 5  # DAC codes past the need that the filters' lag may add (about 3..4 at 2 us a step)


def drifting(table, drift):
    """The tables with a second temperature row in which every VCO frequency is `drift` higher:
    temperatures 0 and 1 stand for the drift's start and end, so that plant.temp sweeps it."""
    values = table.to_dict()
    values["temps_c"] = [0.0, 1.0]
    values["vco_hz"] = [table.vco_hz[0], [[f * (1 + drift) for f in band] for band in table.vco_hz[0]]]
    for key in ("dac_ratio", "pump_up_a", "pump_dn_a", "icp_ratio", "preset_ohm", "hysteresis_v", "pfd_reset_s", "fbyp_step"):
        if isinstance(values.get(key), list):
            values[key] = [values[key][0]] * 2
    for key in ("tap_v", "thresholds_v"):
        if values.get(key) is not None:
            values[key] = {name: [row[0]] * 2 for name, row in values[key].items()}
    return model.Tables.from_dict(values)


def drift_past_edge(plant, controls, faster, codes=TRACK_CODES):
    """The drift that takes VCTRL from its lock point past the window's edge (VL when the VCO
    runs faster, VH when slower) and then asks `codes` DAC codes, from the tables there."""
    table, temp = plant.tables, plant.temp
    f, slope = table.vco(controls.band, controls.dac, plant.v2, temp)
    half = table.at(table.hysteresis_v, temp) / 2
    edge = table.threshold("vl", temp) - half if faster else table.threshold("vh", temp) + half
    code = controls.dac - 1 if faster else controls.dac + 1  # the way tracking steps
    f_code, _ = table.vco(controls.band, code, plant.v2, temp)
    return slope / f * abs(plant.v2 - edge) + codes * abs(f_code / f - 1)


def codes_needed(plant, band, dac_at_lock, faster):
    """DAC codes from dac_at_lock after which the settled lock point lies inside the comparator's
    release level (VH less half the hysteresis when the VCO runs slower, VL plus it when faster)."""
    table, temp = plant.tables, plant.temp
    half = table.at(table.hysteresis_v, temp) / 2
    way = -1 if faster else +1
    for k in range(128):
        code = dac_at_lock + way * k
        if not 0 <= code <= 127:
            break
        try:
            vctrl, _ = table.lock_point(band, code, 16 * table.fref_hz, temp, plant.dac_gain)
        except model.TableRangeError:
            continue
        if (vctrl >= table.threshold("vl", temp) + half) if faster else (vctrl <= table.threshold("vh", temp) - half):
            return k
    raise AssertionError("no DAC code brings the lock point inside the window")


async def tracking(dut, test, drift):
    """After lock, the VCO drifts over 80 us (sign of `drift`) past the window's edge and on by
    TRACK_CODES DAC codes, on the plant with the bias filters: the DAC steps against it, never
    back, and ends no more than TRACK_OVER codes past what the drift needs; VCTRL ends inside
    VL..VH, and lock holds with no loss-of-lock flag and the error under 10 % of Tref."""
    plant = Plant(lagged("nominal"))
    bench = await enable(dut, plant, test, track=True)
    taken = await lock_or_fail(bench, int(COLD_START_S / plant.tref))
    assert taken is not None and bench.status & LOCK, "no lock before the drift"
    drift = math.copysign(drift_past_edge(plant, bench.controls, drift > 0), drift)
    plant.tables, plant.temp = drifting(plant.tables, drift), 0.0
    bench.figure("drift_pct", round(drift * 100, 3))
    await bench.write(STATUS, LOL)
    dac_at_lock, first = bench.controls.dac, len(plant.errors)
    words, volts, codes = [], [], [dac_at_lock]
    for k in range(0, DRIFT_CYCLES + TRACK_SETTLE, 64):
        plant.temp = min(k / DRIFT_CYCLES, 1.0)
        words.append(await bench.read_status())
        volts.append(plant.v2)
        if bench.controls.dac != codes[-1]:
            codes.append(bench.controls.dac)
        await bench.cycles(63)
    need = codes_needed(plant, bench.controls.band, dac_at_lock, drift > 0)
    steps = abs(bench.controls.dac - dac_at_lock)
    backs = sum(1 for a, b in zip(codes, codes[1:]) if (b - a) * (codes[-1] - codes[0]) < 0)
    worst = max(abs(e) for e in plant.errors[first:]) / plant.tref
    vl, vh = plant.tables.threshold("vl", plant.temp), plant.tables.threshold("vh", plant.temp)
    bench.figure("dac_at_lock", dac_at_lock)
    bench.figure("dac_end", bench.controls.dac)
    bench.figure("vctrl_min_v", round(min(volts), 4))
    bench.figure("vctrl_max_v", round(max(volts), 4))
    bench.figure("vctrl_end_v", round(plant.v2, 4))
    bench.figure("peak_err_pct", round(worst * 100, 3))
    bench.figure("codes_needed", need)
    bench.figure("codes_past_need", steps - need)
    bench.figure("steps_back", backs)
    misses = []
    if (bench.controls.dac - dac_at_lock) * drift >= 0:
        misses.append(f"DAC {dac_at_lock} to {bench.controls.dac} against a drift of {drift * 100:+.0f} %")
    if steps - need > TRACK_OVER:
        misses.append(f"{steps} DAC steps where {need} bring the lock inside the window")
    if backs:
        misses.append(f"{backs} DAC steps back: tracking hunts")
    if not vl <= plant.v2 <= vh:
        misses.append(f"VCTRL {plant.v2:.3f} V outside VL..VH at the end")
    if any(word & LOL for word in words) or not words[-1] & LOCK:
        misses.append("loss of lock")
    if worst >= 0.10:
        misses.append(f"error {worst * 100:.1f} % of Tref")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def tracking_faster(dut):
    await tracking(dut, "tracking_faster", +1)


@cocotb.test()
async def tracking_slower(dut):
    await tracking(dut, "tracking_slower", -1)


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


# ---- R35, R40: the LOCKWIN range -----------------------------------------------------------------
LOCKWIN_LOWEST, LOCKWIN_HIGHEST = 64, 80  # pennant_ctrl's LOCKWIN_MIN and LOCKWIN_MAX
SLIP = 0.002
FAR_LOCK = 0.140  # V from VPRE: the first window is lost and lock needs windows 2 to 8


async def lockwin_refused(dut, value):
    """LOCKWIN `value` written after reset: refused with the status bit and LOCKWIN still 64. The
    cold start then locks truly, and a 0.2 % slip after lock drops it with no new flag in 200
    windows."""
    plant = Plant(tables("nominal"))
    bench = await Harness.start(dut, plant, f"lockwin_{value}")
    await bench.write(LOCKWIN, value)
    misses = []
    held = await bench.read(LOCKWIN)
    if held != 64:
        misses.append(f"LOCKWIN reads {held} after {value} was written")
    if not await bench.read_status() & REFUSED:
        misses.append("no refused bit")
    await bench.write(STATUS, REFUSED)
    await bench.write(CTRL, ENABLE)
    bench.enabled_at = bench.count
    taken = await lock_or_fail(bench, int(COLD_START_S / plant.tref))
    assert taken is not None and bench.status & LOCK, "; ".join(misses + ["no lock"])
    bench.figure("coldstart_us", round(taken * plant.tref * 1e6, 4))
    good, worst = await true_lock(bench)
    if not good:
        misses.append(f"false lock ({worst * 100:.1f} % of Tref)")
    plant.pin_hz = 16 * plant.tables.fref_hz * (1 - SLIP)
    rises, _, dropped_at = await watch_lock(bench, 200 * 64)
    bench.figure("slip_lock_rises", rises)
    bench.figure("slip_cycles_to_drop", -1 if dropped_at is None else dropped_at)
    if dropped_at is None or rises:
        misses.append(f"on a {SLIP * 100:g} % slip lock dropped after {dropped_at} cycles and rose {rises} times")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def lockwin_8(dut):
    await lockwin_refused(dut, 8)


@cocotb.test()
async def lockwin_32(dut):
    await lockwin_refused(dut, 32)


@cocotb.test()
async def lockwin_255(dut):
    await lockwin_refused(dut, 255)


@cocotb.test()
async def far_start_lockwin_highest(dut):
    """LOCKWIN one over the highest is refused and the highest is taken. With it, a lock 140 mV
    from VPRE (the oscillator scaled at the release, since the calibration's window check leaves
    no lock that far) raises the lock flag before the acquisition's time-out, and truly."""
    plant = Plant(tables("nominal"))
    bench = await Harness.start(dut, plant, "far_start_lockwin_highest")
    misses = []
    await bench.write(LOCKWIN, LOCKWIN_HIGHEST + 1)
    if await bench.read(LOCKWIN) != 64 or not await bench.read_status() & REFUSED:
        misses.append(f"LOCKWIN {LOCKWIN_HIGHEST + 1} not refused")
    await bench.write(STATUS, REFUSED)
    await bench.write(LOCKWIN, LOCKWIN_HIGHEST)
    if await bench.read(LOCKWIN) != LOCKWIN_HIGHEST:
        misses.append(f"LOCKWIN {LOCKWIN_HIGHEST} not taken")
    await bench.write(CTRL, ENABLE)
    await bench.until(lambda b: b.controls.pdrst == 0 or b.status & CAL_FAIL, 1500)
    released = bench.count
    lock_v = plant.tables.tap(0, plant.temp) + FAR_LOCK
    move_lock(plant, bench.controls, 16, lock_v)
    await bench.until(lambda b: b.status & (LOCK | CAL_FAIL), 1500)
    bench.figure("release_to_flag_cycles", bench.count - released)
    bench.figure("lock_v", round(lock_v, 4))
    if not bench.status & LOCK:
        misses.append(f"STATUS {bench.status:#04x} {bench.count - released} cycles after the release")
    else:
        good, worst = await true_lock(bench)
        bench.figure("vctrl_after_flag_v", round(plant.v2, 4))
        if not good:
            misses.append(f"false lock ({worst * 100:.1f} % of Tref)")
    assert not misses, "; ".join(misses)


# ---- R33, R39: FBYP and the bias filters' lag ------------------------------------------------------
SEARCH_STATE, RUN_STATE, MANUAL_STATE = 3, 11, 13
COUNT_LAG_PCT = 0.05  # of f in a fast count: a quarter of its step at N = 16 (1/512)
SEARCH_LAG_PCT = 0.5  # of f in the band search: a sixth of its FB count's step (1/32)
STEADY_FROM, STEADY_TO = 500, 5000  # REF cycles after the flag
STEADY_MV = 5.0  # the lag of a restart from DAC 90 would move VCTRL 24..64 mV after lock


def lagged(name):
    table = tables(name)
    assert table.bias_filters is not None, (f"model_{name}.json carries no bias filters: the cases must come "
                                            "from model bench runs that read them")
    return table


async def watch_bias(bench, record):
    """Every REF edge: (state, FBYP, counting, |f with the code the oscillator sees over f with
    the DAC's code - 1| in %). Counting is the band search's state or a fast count."""
    from cocotb.triggers import ReadOnly, RisingEdge

    dut, plant = bench.dut, bench.plant
    while True:
        await RisingEdge(dut.clk)
        await ReadOnly()
        state, seen, lag = int(dut.state.value), plant.bias_code(), 0.0
        if seen is not None and int(dut.en.value):
            table, band = plant.tables, int(dut.b.value)
            code = table.dac_equivalent(int(dut.d.value), plant.dac_gain)
            vctrl = min(max(plant.v2, table.vco_vctrl_v[0]), table.vco_vctrl_v[-1])
            lag = abs(table.vco_at(band, seen, vctrl, plant.temp)[0] / table.vco_at(band, code, vctrl, plant.temp)[0] - 1) * 100
        counting = "search" if state == SEARCH_STATE else "fast" if int(dut.cnten.value) else ""
        record.append((state, int(dut.fbyp.value), counting, lag))


def bias_misses(record, bench):
    """FBYP high in every state but RUN and MANUAL and low there; the filters' lag under
    SEARCH_LAG_PCT of f in the band search and COUNT_LAG_PCT in every fast count of the calibration."""
    wrong = sorted({state for state, fbyp, _, _ in record if fbyp != (state not in (RUN_STATE, MANUAL_STATE))})
    bench.figure("states_seen", sorted({state for state, _, _, _ in record}))
    misses = [f"FBYP wrong in states {wrong}"] if wrong else []
    for kind, limit in (("search", SEARCH_LAG_PCT), ("fast", COUNT_LAG_PCT)):
        lag = max((lag for state, _, counting, lag in record if counting == kind and state != RUN_STATE), default=math.inf)
        bench.figure(f"{kind}_lag_pct", round(lag, 4))
        if lag > limit:
            misses.append(f"the {kind} counts saw f {lag:.3f} % off the DAC's code through the filters' lag")
    return misses


async def steady_after_lock(bench, taken):
    """True lock inside VL..VH, and VCTRL's move from STEADY_FROM to STEADY_TO cycles after the flag."""
    misses = []
    if taken is None or not bench.status & LOCK:
        return [f"no lock (STATUS {bench.status:#04x})"]
    plant = bench.plant
    good, worst = await true_lock(bench)
    if not good:
        misses.append(f"false lock ({worst * 100:.1f} % of Tref)")
    await bench.cycles(STEADY_FROM - 64)
    start = plant.v2
    await bench.cycles(STEADY_TO - STEADY_FROM)
    move = (plant.v2 - start) * 1e3
    bench.figure("vctrl_at_lock_v", round(start, 4))
    bench.figure("vctrl_move_mv", round(move, 3))
    vl, vh = plant.tables.threshold("vl", plant.temp), plant.tables.threshold("vh", plant.temp)
    if not vl <= start <= vh:
        misses.append(f"lock at {start:.3f} V, outside VL..VH")
    if abs(move) > STEADY_MV:
        misses.append(f"VCTRL moved {move:.1f} mV after lock")
    return misses


@cocotb.test()
async def restart_from_run_dac90(dut):
    """Lock at N = 16 with tracking on; the VCO drifts slow until tracking has left the DAC at 90;
    then NDIV 17 and a restart, the filters still lagging the DAC. FBYP rises with the restart and
    stays high through the calibration, every count sees f near the DAC's code, and the loop
    locks truly inside VL..VH with VCTRL steady after the flag."""
    plant = Plant(lagged("nominal"))
    bench = await enable(dut, plant, "restart_from_run_dac90", track=True)
    taken = await lock_or_fail(bench, int(COLD_START_S / plant.tref))
    assert taken is not None and bench.status & LOCK, "no first lock"
    start_code = bench.controls.dac
    drift = -drift_past_edge(plant, bench.controls, False, 90 - start_code + 4)
    plant.tables, plant.temp = drifting(plant.tables, drift), 0.0
    for k in range(0, 3 * DRIFT_CYCLES, 64):
        plant.temp = min(k / DRIFT_CYCLES, 1.0)
        await bench.cycles(64)
        if bench.controls.dac >= 90:
            break
    assert bench.controls.dac == 90, f"tracking left the DAC at {bench.controls.dac}"
    bench.figure("oscillator_sees_code", round(plant.bias_code(), 2))
    record = []
    watcher = cocotb.start_soon(watch_bias(bench, record))
    await bench.write(NDIV, 17)
    await bench.write(CTRL, ENABLE | TRACK | RESTART)
    bench.enabled_at = bench.count
    await bench.cycles(2)
    taken = await lock_or_fail(bench, int(COLD_START_S / plant.tref))
    bench.figure("relock_us", -1 if taken is None else round(taken * plant.tref * 1e6, 4))
    misses = await steady_after_lock(bench, taken)
    watcher.cancel()
    misses += bias_misses(record, bench)
    assert not misses, "; ".join(misses)


IDLE_CYCLES = 12500  # 50 us: VLB has reached VDD through the filters


@cocotb.test()
async def reenable_after_idle(dut):
    """Lock, then CTRL 0 for 50 us and enable again. FBYP stays high through IDLE and the
    calibration (the plant stops the case if EN rises with the filters unbypassed, VLB coming from
    VDD), every count sees f near the DAC's code, and the loop locks truly with VCTRL
    steady."""
    plant = Plant(lagged("nominal"))
    bench = await enable(dut, plant, "reenable_after_idle")
    taken = await lock_or_fail(bench, int(COLD_START_S / plant.tref))
    assert taken is not None and bench.status & LOCK, "no first lock"
    record = []
    watcher = cocotb.start_soon(watch_bias(bench, record))
    await bench.write(CTRL, 0)
    await bench.cycles(IDLE_CYCLES)
    await bench.write(CTRL, ENABLE)
    bench.enabled_at = bench.count
    taken = await lock_or_fail(bench, int(COLD_START_S / plant.tref))
    bench.figure("relock_us", -1 if taken is None else round(taken * plant.tref * 1e6, 4))
    misses = await steady_after_lock(bench, taken)
    watcher.cancel()
    misses += bias_misses(record, bench)
    assert not misses, "; ".join(misses)
