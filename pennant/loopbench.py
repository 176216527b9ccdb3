"""The loop bench: the loop at N = 16 on transistors against the plant on the model bench's tables."""

import argparse
import copy
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import blocks, closedloop, cosim, measure, model, modelbench, netlist, plant, spice, spurbench
from .blocks import DAC_MID, ICP_CODE, ROOT, TMAX, BlockError, environment, ic_lines, node_voltages

FREF, N, TREF = 250e6, 16, 4e-9
F_LOCK = N * FREF
STEP = 0.10  # the phase step, as a share of Tref
LAST = 20  # reference cycles judged for settling
R10_START = 0.56  # review R10: where the UP source has least headroom at ss
R10_CYCLES = 10
R10_SLOW = 0.01  # the oscillator 1 % slow at R10_START, so that UP does the correcting
BAND_CODES = range(8)
BenchError = BlockError

# run length
SETTLED_SPREAD = 0.1  # % of Tref: the most that settled cycles' errors may spread
PLANT_CYCLES = 250  # plant cycles searched for the settling cycle
MARGIN = 6  # cycles run past the plant's settling and the judged cycles
RIPPLE_CYCLES = 8  # the spur bench's window

# The form is fixed: every corner takes two runs. The whole loop on junction areas took 1844
# CPU-s at ss in CI run 6b49582, the cheapest process, over the 30 minutes a corner past which
# the specification lets two runs serve. --whole (make lock) still runs it.
SETTLE_STANDINS = ["vco", "divider"]
TEN_CYCLES = 10
TEN_STEP = STEP  # REF ahead of FB in the ten cycles, as a share of Tref
TEN_POWER_CYCLES = 5
# The snapshot of the settled open loop. From power-up the rings' rate swings +0.22 % at 4 ns,
# -0.14 % at 8 ns and -0.12 % at 16 ns, and stays within 0.01 % of its end from 19 ns on (tt,
# run x2 in doc/notes/loop-corners.md).
SNAP_AT = 20e-9
# The runs from the snapshot hold the detector in reset for PRE_WINDOW or more, and CK's rate
# over the last RATE_PERIODS before PDRST falls is the start state's. Whole divider periods,
# since CK's periods alternate by about 0.1 % and the divider's load repeats every 16.
PRE_WINDOW = 4.5e-9
RATE_PERIODS = 16
RELEASE_LEAD = 0.5e-9  # PDRST falls this long before REF's first edge
CAL_N = 16
LEAST_ERROR = 0.002 * TREF  # smallest trend of the error that counts as a correction
LEAST_VCTRL = 0.2e-3  # V, the same for VCTRL
STANDIN_OVERHEAD = 11.7e-12  # CK to FB of the stand-in divider at tff = 0 (8 tff on top)
FIT_SPAN = 0.05  # V either side of the lock voltage for the stand-in's quadratic
# The stand-in oscillator's phase is the integral of VCTRL, which the step at the transistors'
# edges does not reach: chgtol 1e-15 costs 0.59x of 1e-16 there and moved ten cycles' errors by
# 0.02 % of Tref at tt. On the transistor ring the same change moved them by up to 0.34 %.
STANDIN_OPTIONS = ".options method=trap chgtol=1e-15"


# ---- measurement code ------------------------------------------------------------------------
def sequencer_band(frequency):
    """Band as the start-up sequencer picks it: a 3-step binary search on frequency(band) against
    4.0 GHz (band code 0 is the highest), then the neighbour if it lies nearer. Returns the code
    and {band: Hz} of the bands looked at."""
    seen = {}

    def f(band):
        if band not in seen:
            seen[band] = float(frequency(band))
            if not seen[band] > 0:
                raise BenchError(f"band {band} gives {seen[band]} Hz")
        return seen[band]

    code = 0
    for bit in (4, 2, 1):
        if f(code | bit) > F_LOCK:
            code |= bit
    other = code + 1 if f(code) >= F_LOCK else code - 1
    if other in BAND_CODES and abs(f(other) - F_LOCK) < abs(f(code) - F_LOCK):
        code = other
    return code, seen


def spread_pct(errors, tref):
    """Largest less smallest phase error, in % of Tref."""
    errors = np.asarray(errors, float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"{errors.size} phase errors, or errors that are not numbers: no spread")
    return float((errors.max() - errors.min()) / tref * 100)


def settling_cycle(errors, tref, last=LAST, spread=SETTLED_SPREAD):
    """First cycle k from which every window of `last` cycles spreads by at most `spread` % of
    Tref. The last window must be settled, else the errors have not settled and it fails."""
    errors = np.asarray(errors, float)
    if errors.size < last:
        raise measure.MeasureError(f"only {errors.size} cycles, fewer than the {last} of a window")
    windows = [spread_pct(errors[k:k + last], tref) for k in range(errors.size - last + 1)]
    unsettled = [k for k, value in enumerate(windows) if value > spread]
    if unsettled and unsettled[-1] == len(windows) - 1:
        raise measure.MeasureError(f"the errors have not settled in {errors.size} cycles: the last {last} "
                                   f"spread {windows[-1]:.3f} % of Tref")
    return unsettled[-1] + 1 if unsettled else 0


def start_rate(ck_edges, t_to, periods=RATE_PERIODS):
    """(rate in Hz over the last `periods` whole periods of a clock's rising edges before t_to,
    the second half's rate over the first half's less one, in %)."""
    edges = np.asarray(ck_edges, float)
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("the clock's edge times are not rising numbers")
    if periods < 2 or periods % 2:
        raise measure.MeasureError(f"a rate over {periods} periods: an even number of two or more")
    edges = edges[edges <= t_to]
    if edges.size < periods + 1:
        raise measure.MeasureError(f"{edges.size} clock edges before {t_to * 1e9:.3f} ns: too few for {periods} periods")
    edges = edges[-(periods + 1):]
    half = periods // 2
    first, second = half / (edges[half] - edges[0]), half / (edges[-1] - edges[half])
    return float(periods / (edges[-1] - edges[0])), float((second / first - 1) * 100)


def standin_fit(tables, band, vlock, temp, span=FIT_SPAN, dac=DAC_MID):
    """The stand-in oscillator's quadratic about the lock voltage, from the tables: fnom, v0,
    kvco, kcurve as benches/behav/vco.sp takes them."""
    volts = np.linspace(vlock - span, vlock + span, 21)
    freqs = [tables.vco(band, dac, v, temp)[0] for v in volts]
    curve, slope, value = np.polyfit(volts - vlock, freqs, 2)
    if not (value > 0 and slope > 0):
        raise BenchError(f"the tables' band {band} gives {value:.4g} Hz and {slope:.4g} Hz/V at {vlock:.4f} V")
    return {"fnom": float(value), "v0": float(vlock), "kvco": float(slope), "kcurve": float(curve)}


def plant_errors(tables, temp, band, vlock, e0, cycles, dac=DAC_MID, icp=ICP_CODE):
    """Phase errors (s) of the plant over `cycles` reference cycles: VCTRL and C1's node at
    vlock, the controls of the run, and the first FB edge e0 after the first REF edge (FB
    lagging). The start phase is found by stepping the first cycle until its FB edge lands there."""
    if not 0 < e0 < TREF / 2:
        raise BenchError(f"the plant starts with FB lagging by under half a period, not {e0 / TREF * 100:.3f} % of Tref")
    controls = plant.Controls(n=N, band=band, dac=dac, icp=icp)
    try:
        f = tables.vco(band, dac, vlock, temp)[0]
        phase = N - f * e0
        for _ in range(30):
            trial = plant.Plant(tables, temp=temp).start(vlock, vlock, phase)
            edges = trial.step(controls).fb
            if not edges:
                raise BenchError("the plant's first cycle has no FB edge")
            miss = edges[0] - e0
            if abs(miss) < 1e-16:
                break
            phase += f * miss  # a late edge wants more of the period behind it
        else:
            raise BenchError(f"the plant's first FB edge did not land on {e0 * 1e12:.3f} ps")
        run = plant.Plant(tables, temp=temp).start(vlock, vlock, phase)
        for _ in range(cycles):
            run.step(controls)
    except (plant.PlantError, model.TableRangeError) as error:
        raise BenchError(f"the plant from {vlock:.4f} V: {error}") from None
    errors = np.array(run.errors[:cycles])
    if errors.size < cycles:
        raise BenchError(f"the plant gave {errors.size} FB edges in {cycles} cycles")
    return errors


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


class Bench(blocks.Blocks):
    def __init__(self, behav=()):
        super().__init__(behav)
        self.table_report = {}
        self.dac = DAC_MID
        self.icp = ICP_CODE
        self.state = {}  # node voltages of the settled open loop, the closed run's start
        self.release = None  # PDRST's fall in a run from the snapshot (held high until then)

    def levels(self, band, dac=DAC_MID, ndiv=16, icp=None, fbyp=0):
        """As Blocks.levels at the bench's ICP code in RUN (FBYP low: the VCO's bias filters in,
        started settled by filter_ic), with any pin the bench holds otherwise (pin_override)."""
        return blocks.Blocks.levels(band, dac, ndiv, self.icp if icp is None else icp, fbyp) | getattr(self, "pin_override", {})

    def pins(self, band, dac=DAC_MID, icp=None):
        """As Blocks.pins at the bench's ICP code; PDRST falls at `release` where one is set."""
        text = super().pins(band, dac, self.icp if icp is None else icp)
        if self.release is None:
            return text
        held = re.compile(r"(?m)^Vpdrst pdrst_s 0 \S+$")
        if len(held.findall(text)) != 1:
            raise BenchError("no single PDRST pin to hold and release")
        return held.sub(f"Vpdrst pdrst_s 0 PWL(0 {{vdd}} {self.release:.6g} {{vdd}} {self.release + 20e-12:.6g} 0)", text)

    def use(self, block):
        """As Blocks.use, with the fitted curvature of the oscillator and delay of the divider."""
        if block == "vco" and "vco" in self.behav and "kcurve" in self.standin:
            return f"{super().use(block)} kcurve={self.standin['kcurve']}"
        if block == "divider" and "divider" in self.behav and "tff" in self.standin:
            return f"divider_behav tff={self.standin['tff']}"
        return super().use(block)

    def pll_text(self):
        """ip/top/pll.sp as pll_bench, with VCTRL brought out as a last port (the open-loop start
        holds it) and the instances of the swapped blocks pointing at their stand-ins."""
        text = (ROOT / "ip/top/pll.sp").read_text()
        text = re.sub(r"(?im)^\.subckt pll ((?:.*\n\+)*.*)$", lambda m: ".subckt pll_bench " + m[1] + " VCTRL", text, count=1)
        if "pll_bench" not in text:
            raise BenchError("ip/top/pll.sp has no .subckt pll")
        lines = []
        for line in text.split("\n"):
            words = line.split()
            if words and words[0][0] in "Xx" and words[-1] in self.behav:
                line = " ".join(words[:-1] + [self.use(words[-1])])
            lines.append(line)
        return "\n".join(lines)

    def pll_instance(self):
        """Xpll with its ports joined by name: control pins to their levels, REF and VCTRL to the
        bench, CLK_OUT to the pin, every logic-bound output to a logic input."""
        ports = pll_ports((ROOT / "ip/top/pll.sp").read_text())
        levels = self.levels(0)
        nets, loads = [], []
        for port in ports:
            name = port.lower()
            if name in levels or name in ("ref", "clk_out", "vdd"):
                nets.append(name)
            elif name == "vss":
                nets.append("0")
            elif name in ("vc_hi", "vc_lo") or re.fullmatch(r"cnt\d+", name):
                nets.append(name)
                loads.append(f"Xin_{name} {name} vdd 0 logic_input")
            else:
                raise BenchError(f"ip/top/pll.sp's port {port} has no place in the loop bench")
        return "\n".join([f"Xpll {' '.join(nets)} vctrl pll_bench", f"Cpin clk_out 0 {blocks.PIN_LOAD}",
                          blocks.LOGIC_INPUT, *loads])


    # tables and lock point ---------------------------------------------------------------
    def tables(self):
        """The model bench's tables at the corner's own temperature, and that temperature."""
        temp = float(environment("SIGNOFF_TEMP"))
        source = modelbench.Bench()
        tables = source.tables(temps=(temp,))
        tables.to_json(self.folder / "tables.json")
        self.table_report = dict(source.report)
        return tables, temp

    def calibrate(self, tables, temp):
        """The codes the logic leaves at N = 16: pennant_ctrl's cold start around the plant on
        these tables at this temperature, as the model bench runs it (closedloop)."""
        before = self.cpu()
        try:
            found = closedloop.run(tables, self.folder / "calibration", cold=[{"label": "cal", "n": CAL_N, "temp": temp}],
                                   ramp=False)["cold"]["cal"]
        except (cosim.CosimError, ValueError) as error:
            raise BenchError(f"the logic's cold start on the tables: {error}") from None
        if not found["locked"]:
            state = "cal_fail" if found["cal_fail"] else "no lock flag"
            raise BenchError(f"the logic's cold start at N = {CAL_N}, {temp:g} C ended in {state}: no codes to run at")
        return {key: found[key] for key in ("band", "dac", "icp", "vctrl", "coldstart_us")} | {"cpu": self.cpu() - before}

    def lock_point(self, tables, temp, codes):
        """Lock voltage, Kvco, pump currents and the stand-in oscillator's fit at the logic's
        codes, all from the tables; the sequencer's first band pick at DAC 64 beside them."""
        vpre = tables.tap(0)
        band, dac, icp = codes["band"], codes["dac"], codes["icp"]
        try:
            first, seen = sequencer_band(lambda code: tables.vco(code, DAC_MID, vpre, temp)[0])
            vlock, kvco = tables.lock_point(band, dac, F_LOCK, temp)
            iup, idn = tables.pump(vlock, temp, icp)
            fit = standin_fit(tables, band, vlock, temp, dac=dac)
        except model.TableRangeError as error:
            raise BenchError(f"the tables at {temp:g} C: {error}") from None
        if not (iup > 0 and idn > 0):
            raise BenchError(f"the tables' pump currents have the wrong sign: UP {iup:.3g} A, DN {idn:.3g} A")
        return {"band": band, "dac": dac, "icp": icp, "first_band": first, "seen": seen, "vpre": vpre, "vlock": vlock,
                "kvco": kvco, "iup": iup, "idn": idn, "fit": fit, "cal": codes}

    def plant_run(self, tables, temp, point, e0, cycles):
        """The plant at the point's codes from the lock voltage and a first FB edge e0."""
        return plant_errors(tables, temp, point["band"], point["vlock"], e0, cycles, point["dac"], point["icp"])

    def plan(self, tables, temp, point):
        """Cycles of the closed run: the plant's settling cycle from the nominal step, then the
        judged cycles and a margin. The whole loop passes tables scaled to CK's rate at its start."""
        errors = self.plant_run(tables, temp, point, STEP * TREF, PLANT_CYCLES)
        settling = settling_cycle(errors, TREF)
        return settling, settling + LAST + MARGIN

    def pump(self, vlock):
        """UP and DN currents (A, magnitudes) into VCTRL held at the lock voltage."""
        (iup,), (idn,) = self.pump_iv([vlock], self.icp)
        if not (iup > 0 and idn > 0):
            raise BenchError(f"the pump's currents have the wrong sign: UP {iup:.3g} A into VCTRL, DN {idn:.3g} A out of it")
        return iup, idn

    # 3, 4. the whole loop ----------------------------------------------------------------
    def loop_deck(self, band, vlock, tdref, stop, name, mode):
        """The whole loop. mode "quiet": from power-up with VCTRL held at the lock voltage by a
        bench source (open loop) up to `stop`, writing every node's voltage and FB (on the
        coarse grid of the snapshot's points); "run": the closed loop from the snapshot `state`
        (or from power-up without one) with VCTRL and C1's node at the lock voltage, REF's first
        edge at tdref."""
        if mode not in ("quiet", "run"):
            raise BenchError(f"no loop deck of mode {mode}")
        held = mode == "quiet"
        lines = [self.pll_text(), "Vdd vdd 0 {vdd}", self.pins(band, self.dac),
                 f"Vref ref_s 0 PULSE(0 {{vdd}} {tdref} 15p 15p {TREF / 2 - 15e-12} {TREF})", "Rref ref_s ref 100",
                 self.pll_instance()]
        start = [self.kick("xpll.xvco"), self.filter_ic("xpll.xvco", self.dac), self.reference_ic("xpll.", dac=self.dac),
                 self.dcc_ic("xpll."), self.supplies_ic(band, self.dac)]
        c1 = c1_node((ROOT / "ip/top/pll.sp").read_text())
        if held:
            lines += [f"Vhold vctrl 0 {vlock}", f".ic v({c1})={vlock}", *start]
        elif not self.state:  # from the references' operating point, everything else at zero
            lines += [f".ic v(vctrl)={vlock} v({c1})={vlock}", *start]
        else:
            # every node of the snapshot (the supply and pins too), REF low as its source starts
            state = dict(self.state) | {"vctrl": vlock, c1: vlock, "ref": 0.0, "ref_s": 0.0}
            pairs = [f"v({node})={value:.9g}" for node, value in sorted(state.items())]
            lines.append(ic_lines(pairs))
        if mode == "quiet":
            control = [f"tran {stop / 400} {stop} 0 {TMAX} uic", "set filetype=ascii", f"write {name}.raw",
                       f"wrdata {name}.txt v(xpll.fb)"]
        else:
            # From a snapshot the run starts from an operating point with every node held at it, so
            # that the devices' inner nodes (no .ic reaches them) start where they were: with uic
            # they start at zero, and the kick swung the rings' rate by +-0.3 % for 10 ns at tt.
            start = "" if self.state else " uic"
            control = ["save v(ref) v(xpll.fb) v(vctrl) i(vdd)", f"tran 1p {stop} 0 {TMAX}{start}",
                       f"wrdata {name}.txt v(ref) v(xpll.fb) v(vctrl) i(vdd)"]
        options = (STANDIN_OPTIONS if "vco" in self.behav else blocks.OPTIONS) + " interp" * (mode == "quiet")
        return "\n".join([*lines, options, ".control", *control, f"echo {spice.DONE}", ".endc"])

    def start_state(self, band, vlock):
        """The settled snapshot (snapshot()), then a probe from it with the detector still held
        and REF off, which gives the closed run's first FB edge: the first that leaves PRE_WINDOW
        before PDRST falls. Returns that edge and CK's rate and drift up to PDRST's fall (None
        with the stand-in oscillator, which is the tables' own)."""
        if {"pfd", "divider"} & set(self.behav):
            # XSPICE flip-flops restart their state in every run, so no snapshot can hold them:
            # these stand-in runs start from power-up (the stand-in VCO needs no settling).
            return self.first_edge(band, vlock), None
        self.snapshot(band, vlock)
        stop = PRE_WINDOW + STEP * TREF + RELEASE_LEAD + TREF
        self.pin_override = {"pdrst": 1}
        try:
            deck = self.loop_deck(band, vlock, 1e-6, stop, "loop_probe", "run")
        finally:
            self.pin_override = {}
        if deck.count("v(ref) v(xpll.fb) v(vctrl) i(vdd)") != 2:
            raise BenchError("the loop deck's save and wrdata lines have changed")
        self.run(deck.replace("v(ref) v(xpll.fb) v(vctrl) i(vdd)", "v(ref) v(xpll.fb) v(vctrl) i(vdd) v(xpll.ck)"), "loop_probe")
        waves = measure.read_columns(self.folder / "loop_probe.txt", ["ref", "fb", "vctrl", "idd", "ck"])
        fb = measure.crossings(*waves["fb"], self.vdd / 2)
        fb = fb[fb - STEP * TREF - RELEASE_LEAD >= PRE_WINDOW]
        if fb.size == 0:
            raise BenchError(f"no FB edge in the probe from {PRE_WINDOW * 1e9:.1f} to {stop * 1e9:.1f} ns")
        t_fb = float(fb[0])
        rate = None
        if "vco" not in self.behav:
            rate = start_rate(measure.crossings(*waves["ck"], self.vdd / 2), t_fb - STEP * TREF - RELEASE_LEAD)
        return t_fb, rate

    def snapshot(self, band, vlock):
        """The open loop with VCTRL held at the lock voltage, REF held low and the detector held
        in reset (PDRST high), so that it is idle at any moment, run for SNAP_AT and taken as
        the start state (every node but the devices' inner ones, PDRST high). Returns FB's last
        rising edge, on the snapshot's grid."""
        self.pin_override = {"pdrst": 1}
        try:
            self.run(self.loop_deck(band, vlock, 1e-6, SNAP_AT, "snap", "quiet"), "snap")
        finally:
            self.pin_override = {}
        last = spice.last_point(self.folder / "snap.raw")
        self.state = {name: value for name, value in node_voltages(last).items() if "#" not in name}
        if len(self.state) < 10:
            raise BenchError(f"the snapshot holds only {len(self.state)} of the loop's nodes")
        self.state |= {"pdrst": self.vdd, "pdrst_s": self.vdd}
        fb = measure.crossings(*measure.read_columns(self.folder / "snap.txt", ["fb"])["fb"], self.vdd / 2)
        fb = fb[fb > SNAP_AT - 2 * TREF]
        if fb.size == 0:
            raise BenchError(f"no FB edge in the open loop from {(SNAP_AT - 2 * TREF) * 1e9:.0f} to {SNAP_AT * 1e9:.0f} ns")
        return float(fb[-1])

    def first_edge(self, band, vlock):
        """The first FB edge of the closed loop from its start state with REF held back: the same
        deck as the run up to REF's first edge."""
        self.run(self.loop_deck(band, vlock, 1e-6, 6e-9, "loop_probe", "run"), "loop_probe")
        waves = measure.read_columns(self.folder / "loop_probe.txt", ["ref", "fb", "vctrl", "idd"])
        fb = measure.crossings(*waves["fb"], self.vdd / 2)
        fb = fb[fb > 0.2e-9] if not self.state else fb
        if fb.size == 0:
            raise BenchError("no FB edge in the first 6 ns of the closed loop")
        return float(fb[0])


    # the closed loop from the phase step -----------------------------------------------------
    def closed_run(self, band, vlock, cycles, name, minutes, t_fb=None):
        """The loop from its start state, REF STEP of Tref ahead of the first FB edge, for
        `cycles` reference cycles; t_fb where start_state has already run."""
        if t_fb is None:
            t_fb, _ = self.start_state(band, vlock)
        tdref = t_fb - STEP * TREF
        if tdref < 0.05e-9:
            raise BenchError(f"the first FB edge of run {name} comes at {t_fb * 1e9:.3f} ns, too early to place REF ahead of it")
        stop = tdref + cycles * TREF
        self.release = tdref - RELEASE_LEAD if self.state else None
        try:
            deck = self.loop_deck(band, vlock, tdref, stop, name, "run")
        finally:
            self.release = None
        if deck.count("v(ref) v(xpll.fb) v(vctrl) i(vdd)") != 2:
            raise BenchError("the loop deck's save and wrdata lines have changed")
        deck = deck.replace("v(ref) v(xpll.fb) v(vctrl) i(vdd)", "v(ref) v(xpll.fb) v(vctrl) i(vdd) v(xpll.ck)")
        self.run(deck, name, minutes)
        waves = measure.read_columns(self.folder / f"{name}.txt", ["ref", "fb", "vctrl", "idd", "ck"])
        if waves["ref"][0][-1] < stop - 1e-12:
            raise BenchError(f"run {name} ends at {waves['ref'][0][-1] * 1e9:.3f} ns, short of {stop * 1e9:.3f} ns")
        ref = measure.crossings(*waves["ref"], self.vdd / 2)
        fb = measure.crossings(*waves["fb"], self.vdd / 2)
        errors = measure.phase_errors(ref, fb[fb > ref[0] - TREF / 2], TREF, stop)
        settled = measure.settled_error_pct(errors, TREF, LAST, cycles)
        vctrl = np.interp(ref[:errors.size], *waves["vctrl"])
        delay = measure.ck_to_fb(measure.crossings(*waves["ck"], self.vdd / 2), fb[fb > ref[0]])
        # the settled loop's ripple over the last whole periods, as the spur bench reads its own
        ripple = spurbench.tones(*waves["vctrl"], FREF, ref[errors.size - RIPPLE_CYCLES - 1], RIPPLE_CYCLES)
        return {"errors": errors, "settled": settled, "vctrl": vctrl, "ref": ref, "delay": delay, "waves": waves,
                "spread": spread_pct(errors[-LAST:], TREF), "offset": float(np.mean(errors[-LAST:])), "ripple": ripple}

    def compare(self, tables, temp, point, run, name):
        """The plant on the tables from the run's own start (the row's figure), and model.Loop
        at the lock point (a second figure)."""
        errors, vlock = run["errors"], point["vlock"]
        modelled = self.plant_run(tables, temp, point, errors[0], errors.size)
        loop = model.Loop(r1=tables.r1_ohm, c1=tables.c1_f, c2=tables.c2_f, iup=point["iup"], idn=point["idn"],
                          f0=F_LOCK, v0=vlock, kvco=point["kvco"], n=N, tref=TREF)
        linear = loop.run(errors.size, errors[0], vlock, vlock)
        np.savetxt(self.folder / f"{name}_cycles.csv",
                   np.column_stack([run["ref"][:errors.size], errors, modelled, linear, run["vctrl"]]),
                   delimiter=",", header="t_ref_s,err_s,plant_err_s,loop_model_err_s,vctrl_v", comments="")
        return {"agree": measure.agreement_pct(errors, modelled, errors[0]), "plant_offset": float(np.mean(modelled[-LAST:])),
                "loop_agree": measure.agreement_pct(errors, linear, errors[0]),
                "bw": model.bandwidth(loop)[0], "settling": settling_cycle(errors, TREF) if run["spread"] <= SETTLED_SPREAD else None}

    def main(self, whole=False):
        if whole or self.behav:
            return self.whole_loop()
        return self.two_run_form()

    def whole_loop(self):
        tables, temp = self.tables()
        cpu_tables = self.cpu()
        point = self.lock_point(tables, temp, self.calibrate(tables, temp))
        band, vlock = point["band"], point["vlock"]
        self.dac, self.icp = point["dac"], point["icp"]
        cpu_cal = self.cpu() - cpu_tables
        if "vco" in self.behav:
            self.standin |= point["fit"]
        if "cp" in self.behav:
            self.standin |= {"icp": (point["iup"] + point["idn"]) / 2}
        self.reference_state(self.dac)
        t_fb, rate = self.start_state(band, vlock)
        # the plant from the run's own start: the tables scaled to the rate CK had there
        scale = 1.0 if rate is None else rate[0] / tables.vco(band, self.dac, vlock, temp)[0]
        started = tables.scaled(scale)
        predicted, cycles = self.plan(started, temp, point)
        # 919 ns at ss on the 3x VCO: about two hours of one core (doc/notes/loop-corners.md)
        run = self.closed_run(band, vlock, cycles, "loop", 200, t_fb)
        cpu_loop = self.cpu() - cpu_tables - cpu_cal
        t, idd = run["waves"]["idd"]
        ref = run["ref"]
        power = measure.average_power(t, idd, self.vdd, ref[cycles - LAST - 1], ref[cycles - 1])
        found = self.compare(started, temp, point, run, "loop")
        as_listed = self.plant_run(tables, temp, point, run["errors"][0], run["errors"].size)

        print("form: the whole loop" + (f" with stand-ins for {', '.join(self.behav)}" if self.behav else " on transistors"))
        operating_point(point, tables, found["bw"], self.table_report)
        if rate is not None:
            print(f"start_rate_ghz = {rate[0] / 1e9:.6f}")
            print(f"start_rate_drift_pct = {rate[1]:.4f}")
        print(f"rate_over_tables_pct = {(scale - 1) * 100:.4f}")
        print(f"agree_tables_pct = {measure.agreement_pct(run['errors'], as_listed, run['errors'][0]):.5f}")
        print_settling(predicted, cycles, run, found, point["kvco"])
        print(f"power_mw = {power * 1e3:.5f}")
        print(f"cpu_tables_s = {cpu_tables:.1f}")
        print(f"cpu_calibration_s = {cpu_cal:.1f}")
        print(f"cpu_loop_s = {cpu_loop:.1f}")
        print(f"cpu_python_s = {own_cpu():.1f}")
        print(f"cpu_total_s = {self.cpu() + own_cpu():.1f}")
        check_settled(run)

    def ten_start(self, band, vlock):
        """The settled snapshot; returns the time of the ten-cycle run's first FB edge: the open
        loop's last FB edge plus whole reference periods (the oscillator at 4.0 GHz at the lock
        voltage), the first that leaves PRE_WINDOW before PDRST falls, within one point of the
        snapshot's grid."""
        t_fb = self.snapshot(band, vlock) - SNAP_AT
        while t_fb - TEN_STEP * TREF - RELEASE_LEAD < PRE_WINDOW:
            t_fb += TREF
        return t_fb

    def ten_cycles(self, band, vlock):
        """The whole transistor loop from the settled snapshot, the detector held in reset for
        PRE_WINDOW or more while CK's rate is measured, then REF TEN_STEP of Tref ahead of FB for
        TEN_CYCLES reference cycles: the count, the correction's sign, the power, the
        divider's CK-to-FB delay and the oscillator's rate at the start state."""
        t_fb = self.ten_start(band, vlock)
        tdref = t_fb - TEN_STEP * TREF
        stop = tdref + TEN_CYCLES * TREF + 0.2e-9  # to REF's edge after the last cycle, which ends the power window
        name = "ten"
        self.release = tdref - RELEASE_LEAD
        try:
            deck = self.loop_deck(band, vlock, tdref, stop, name, "run")
        finally:
            self.release = None
        if deck.count("v(ref) v(xpll.fb) v(vctrl) i(vdd)") != 2:
            raise BenchError("the loop deck's save and wrdata lines have changed")
        deck = deck.replace("v(ref) v(xpll.fb) v(vctrl) i(vdd)", "v(ref) v(xpll.fb) v(vctrl) i(vdd) v(xpll.ck)")
        self.run(deck, name, 60)
        waves = measure.read_columns(self.folder / f"{name}.txt", ["ref", "fb", "vctrl", "idd", "ck"])
        t, idd = waves["idd"]
        if t[-1] < stop - 1e-12:
            raise BenchError(f"the ten-cycle run ends at {t[-1] * 1e9:.3f} ns, short of {stop * 1e9:.3f} ns")
        ref = measure.crossings(*waves["ref"], self.vdd / 2)
        fb = measure.crossings(*waves["fb"], self.vdd / 2)
        ck = measure.crossings(*waves["ck"], self.vdd / 2)
        if ref.size < TEN_CYCLES + 1:
            raise BenchError(f"only {ref.size} REF edges in the ten-cycle run")
        slips = measure.cycle_slips(ref, fb, TREF, TEN_CYCLES)
        rate, drift = start_rate(ck, tdref - RELEASE_LEAD)
        result = {"slips": slips, "t_fb": t_fb, "rate": rate, "rate_drift": drift,
                  "vctrl_start": float(np.interp(tdref - RELEASE_LEAD, *waves["vctrl"]))}
        result["power"] = measure.average_power(t, idd, self.vdd, ref[TEN_CYCLES - TEN_POWER_CYCLES], ref[TEN_CYCLES])
        result["delay"] = measure.ck_to_fb(ck, fb[fb > ref[0]])
        if slips:
            return result
        errors = measure.phase_errors(ref[:TEN_CYCLES], fb, TREF)
        t_v, v = waves["vctrl"]
        vctrl = np.interp(ref[:TEN_CYCLES] + TREF / 2, t_v, v)  # half a period on: the pump idle
        wrong, error_change, vctrl_change = measure.correction_signs(errors, vctrl, LEAST_ERROR, LEAST_VCTRL)
        result |= {"errors": errors, "vctrl": vctrl, "ref": ref[:TEN_CYCLES], "wrong": wrong, "error_change": error_change,
                   "vctrl_change": vctrl_change}
        return result

    def ten_compare(self, tables, temp, point, ten):
        """The plant against the ten cycles from their own start: the lock voltage, the first
        FB edge, and the tables scaled to the rate CK had there (the row's figure); the tables
        as they are beside it."""
        vlock = point["vlock"]
        if abs(ten["vctrl_start"] - vlock) > 1e-3:
            raise BenchError(f"VCTRL drifted to {ten['vctrl_start']:.4f} V from {vlock:.4f} V while the detector was held")
        listed = tables.vco(point["band"], point["dac"], vlock, temp)[0]
        scale = ten["rate"] / listed
        errors = ten["errors"]
        modelled = self.plant_run(tables.scaled(scale), temp, point, errors[0], TEN_CYCLES)
        as_listed = self.plant_run(tables, temp, point, errors[0], TEN_CYCLES)
        np.savetxt(self.folder / "ten_cycles.csv", np.column_stack([ten["ref"], errors, modelled, as_listed, ten["vctrl"]]),
                   delimiter=",", header="t_ref_s,err_s,plant_err_s,plant_tables_err_s,vctrl_mid_v", comments="")
        return {"scale": scale, "agree": measure.agreement_pct(errors, modelled, errors[0]),
                "agree_tables": measure.agreement_pct(errors, as_listed, errors[0])}

    def two_run_form(self):
        tables, temp = self.tables()
        cpu_tables = self.cpu()
        point = self.lock_point(tables, temp, self.calibrate(tables, temp))
        band, vlock = point["band"], point["vlock"]
        self.dac, self.icp = point["dac"], point["icp"]
        predicted, cycles = self.plan(tables, temp, point)
        cpu_cal = self.cpu() - cpu_tables

        # settling run: the oscillator and the divider as stand-ins, every other block
        # transistors, the divider's from its own bench (divider_count of the tables); it runs
        # beside the ten cycles, which share no run with it
        delay = self.table_report.get("divider_ck_to_fb_ps")
        if delay is None:
            raise BenchError("the tables give no CK-to-FB delay of the divider for its stand-in")
        self.standin |= point["fit"]
        self.standin["tff"] = max(0.5e-12, (delay * 1e-12 - STANDIN_OVERHEAD) / 8)
        self.reference_state(self.dac)
        cpu_reference = self.cpu() - cpu_tables - cpu_cal
        settler = copy.copy(self)
        settler.behav, settler.state, settler.standin = list(SETTLE_STANDINS), {}, dict(self.standin)
        with ThreadPoolExecutor(max_workers=1) as pool:
            settling = pool.submit(settler.closed_run, band, vlock, cycles, "settle", 90)
            ten = self.ten_cycles(band, vlock)
            run = settling.result()
        cpu_ten = cpu_reference + spice.run_cpu(self.folder, {"snap", "ten"})
        cpu_settle = spice.run_cpu(self.folder, {"loop_probe", "settle"})
        ten_found = self.ten_compare(tables, temp, point, ten) if "errors" in ten and ten["errors"][0] > 0 else None
        found = self.compare(tables, temp, point, run, "settle")

        print(f"form: two runs (settling run with stand-ins for {' and '.join(SETTLE_STANDINS)} alone, "
              "then ten reference cycles on transistors)")
        operating_point(point, tables, found["bw"], self.table_report)
        print(f"standin_f_ghz = {self.standin['fnom'] / 1e9:.5f}")
        print(f"standin_kvco_ghz_per_v = {self.standin['kvco'] / 1e9:.5f}")
        print(f"standin_kcurve_ghz_per_v2 = {self.standin['kcurve'] / 1e9:.5f}")
        print("ten cycles (the whole loop on transistors, started in lock with a phase error):")
        print(f"ten_first_fb_ns = {ten['t_fb'] * 1e9:.4f}")
        print(f"ten_start_rate_ghz = {ten['rate'] / 1e9:.6f}")
        print(f"ten_rate_drift_pct = {ten['rate_drift']:.4f}")
        print(f"ten_vctrl_held_mv = {(ten['vctrl_start'] - vlock) * 1000:.4f}")
        print(f"ten_div_delay_ps = {ten['delay'][0] * 1e12:.2f}")
        print(f"ten_div_delay_spread_ps = {ten['delay'][1] * 1e12:.2f}")
        print(f"ten_slips = {ten['slips']}")
        if "errors" in ten:
            for k, (error, volts) in enumerate(zip(ten["errors"], ten["vctrl"])):
                print(f"ten_cycle{k}: err_pct {error / TREF * 100:.4f} vctrl_mv {volts * 1000:.3f}")
            print(f"ten_start_err_pct = {ten['errors'][0] / TREF * 100:.4f}")
            print(f"ten_err_change_pct = {ten['error_change'] / TREF * 100:.4f}")
            print(f"ten_vctrl_change_mv = {ten['vctrl_change'] * 1000:.4f}")
            print(f"ten_wrong_sign = {ten['wrong']}")
        if ten_found is not None:
            print(f"ten_rate_over_tables_pct = {(ten_found['scale'] - 1) * 100:.4f}")
            print(f"ten_agree_tables_pct = {ten_found['agree_tables']:.5f}")
            print(f"agree_err_pct = {ten_found['agree']:.5f}")
        print(f"power_mw = {ten['power'] * 1e3:.5f}")
        print(f"settling run (stand-ins for {' and '.join(SETTLE_STANDINS)}, every other block transistors):")
        print(f"standin_tff_ps = {self.standin['tff'] * 1e12:.3f}")
        print(f"settle_div_delay_ps = {run['delay'][0] * 1e12:.2f}")
        print_settling(predicted, cycles, run, found, point["kvco"], "settle_agree_err_pct")
        print(f"cpu_tables_s = {cpu_tables:.1f}")
        print(f"cpu_calibration_s = {cpu_cal:.1f}")
        print(f"cpu_ten_s = {cpu_ten:.1f}")
        print(f"cpu_settle_s = {cpu_settle:.1f}")
        print(f"cpu_python_s = {own_cpu():.1f}")
        print(f"cpu_total_s = {self.cpu() + own_cpu():.1f}")
        if ten["slips"]:
            raise BenchError(f"the ten cycles on transistors slipped: {ten['slips']} FB edges unpaired with REF")
        if ten["errors"][0] <= 0:
            raise BenchError(f"FB did not lag REF at the start of the ten cycles ({ten['errors'][0] / TREF * 100:.3f} % of Tref)")
        if ten["wrong"]:
            raise BenchError(f"the ten cycles on transistors corrected the wrong way: error moved {ten['error_change'] / TREF * 100:.3f} % "
                             f"of Tref, VCTRL {ten['vctrl_change'] * 1000:.3f} mV")
        check_settled(run)

    # review R10 --------------------------------------------------------------------------
    def dac_for(self, band, vctrl, target):
        """DAC code that puts the oscillator at `target` (Hz) at `vctrl`: two runs, codes 64 and 32,
        and a straight line through them."""
        (f_mid,), (f_low,) = self.vco_sweep(band, DAC_MID, [vctrl]), self.vco_sweep(band, DAC_MID - 32, [vctrl])
        if f_mid == f_low:
            raise BenchError(f"the DAC does not move the oscillator in band {band} at {vctrl:.3f} V")
        code = int(round(DAC_MID - 32 * (f_mid - target) / (f_mid - f_low)))
        if not 0 <= code <= 127:
            raise BenchError(f"band {band} needs DAC code {code} for {target / 1e9:.4f} GHz at {vctrl:.3f} V "
                             f"({f_low / 1e9:.4f} GHz at 32, {f_mid / 1e9:.4f} GHz at 64): choose another band")
        return code

    def start_high(self, band):
        """Ten reference cycles from VCTRL and C1's node at R10_START, the oscillator set 1 % slow
        there by the DAC and REF 10 % of Tref ahead of FB, against the model fed with the pump's
        currents and the oscillator's gain measured at R10_START."""
        self.reference_state()
        self.dac = self.dac_for(band, R10_START, F_LOCK * (1 - R10_SLOW))
        volts = [R10_START - 0.05, R10_START, R10_START + 0.05]
        fit = np.polyfit(volts, self.vco_sweep(band, self.dac, volts), 2)
        f_start, kvco = np.polyval(fit, R10_START), np.polyval(np.polyder(fit), R10_START)
        iup, idn = self.pump(R10_START)
        tdref = self.start_state(band, R10_START)[0] - STEP * TREF
        stop = tdref + (R10_CYCLES + 0.5) * TREF
        self.release = tdref - RELEASE_LEAD
        try:
            deck = self.loop_deck(band, R10_START, tdref, stop, "r10", "run")
        finally:
            self.release = None
        self.run(deck, "r10", 30)
        waves = measure.read_columns(self.folder / "r10.txt", ["ref", "fb", "vctrl", "idd"])
        ref = measure.crossings(*waves["ref"], self.vdd / 2)
        fb = measure.crossings(*waves["fb"], self.vdd / 2)
        errors = measure.phase_errors(ref, fb[fb > ref[0] - TREF / 2], TREF, stop)
        if errors.size < R10_CYCLES:
            raise BenchError(f"only {errors.size} of {R10_CYCLES} reference cycles in the R10 run")
        r1, c1, c2 = netlist.loop_filter(Path(self.cells).read_text(), self.params)
        loop = model.Loop(r1=r1, c1=c1, c2=c2, iup=iup, idn=idn, f0=f_start, v0=R10_START, kvco=kvco, n=N, tref=TREF)
        modelled = loop.run(errors.size, errors[0], R10_START, R10_START)
        t_v, v = waves["vctrl"]
        vctrl_at_ref = np.interp(ref[:errors.size], t_v, v)
        print(f"band = {band}")
        print(f"dac = {self.dac}")
        print(f"f_ghz_at_start = {f_start / 1e9:.5f}")
        print(f"kvco_ghz_per_v = {kvco / 1e9:.5f}")
        print(f"icp_up_ua = {iup * 1e6:.4f}")
        print(f"icp_dn_ua = {idn * 1e6:.4f}")
        for k, (measured, modelled_k, volts_k) in enumerate(zip(errors, modelled, vctrl_at_ref)):
            print(f"cycle{k}: err_pct {measured / TREF * 100:.4f} model_pct {modelled_k / TREF * 100:.4f} vctrl_mv {volts_k * 1000:.3f}")
        print(f"r10_agree_pct = {measure.agreement_pct(errors, modelled, errors[0]):.4f}")
        print(f"r10_cpu_s = {self.cpu():.1f}")




def operating_point(point, tables, bw, table_report):
    """Print the lock point that both forms of the bench share, from the tables."""
    print(f"tables_vpre_v = {point['vpre']:.4f}")
    for code, freq in sorted(point["seen"].items()):
        print(f"f_ghz_band{code}_at_vpre = {freq / 1e9:.5f}")
    cal = point["cal"]
    print(f"codes: band {point['band']}, DAC {point['dac']}, ICP code {point['icp']}, from pennant_ctrl's cold start at "
          f"N = {CAL_N} on these tables (the model bench's calibration; its VCTRL {cal['vctrl']:.4f} V after "
          f"{cal['coldstart_us']:.3f} us)")
    print(f"first_band_at_dac64 = {point['first_band']}")
    print(f"band = {point['band']}")
    print(f"dac = {point['dac']}")
    print(f"icp_code = {point['icp']}")
    print(f"cal_vctrl = {cal['vctrl']:.5f}")
    print(f"vlock = {point['vlock']:.5f}")
    print(f"kvco_ghz_per_v = {point['kvco'] / 1e9:.5f}")
    print(f"kvco_over_f = {point['kvco'] / F_LOCK:.5f}")
    print(f"icp_up_ua = {point['iup'] * 1e6:.4f}")
    print(f"icp_dn_ua = {point['idn'] * 1e6:.4f}")
    print(f"r1_ohm = {tables.r1_ohm:.6g}")
    print(f"c1_pf = {tables.c1_f * 1e12:.6g}")
    print(f"c2_pf = {tables.c2_f * 1e12:.6g}")
    print(f"pfd_reset_ps = {tables.at(tables.pfd_reset_s, tables.temps_c[0]) * 1e12:.2f}")
    print(f"model_bw_mhz = {bw / 1e6:.4f}")
    for key, value in table_report.items():
        print(f"tables_{key} = {value:.6g}")


def print_settling(predicted, cycles, run, found, kvco, agree_name="agree_err_pct"):
    """Print the closed run's length, its settling and the rows' figures; the agreement under
    agree_name (the settling run's is not the row's). The static offset and the ripple's
    sidebands at Kvco are the settled loop's own, for the spur bench's note."""
    errors = run["errors"]
    print(f"plant_settling_cycle = {predicted}")
    print(f"run_cycles = {cycles}")
    print(f"start_err_pct = {errors[0] / TREF * 100:.4f}")
    print(f"vctrl_drift_mv = {(run['vctrl'][-1] - run['vctrl'][0]) * 1000:.4f}")
    print(f"judged_spread_pct = {run['spread']:.4f}")
    if found["settling"] is not None:
        print(f"settling_cycle = {found['settling']}")
    print(f"settled_err_pct = {run['settled']:.5f}")
    print(f"settled_offset_ps = {run['offset'] * 1e12:.3f}")
    print(f"plant_offset_ps = {found['plant_offset'] * 1e12:.3f}")
    for k, amplitude in zip(spurbench.HARMONICS, run["ripple"]):
        print(f"settled_ripple_k{k}_uv = {amplitude * 1e6:.4f}")
        print(f"settled_spur_k{k}_dbc = {spurbench.sideband_dbc(amplitude, kvco, k):.3f}")
    print(f"{agree_name} = {found['agree']:.5f}")
    print(f"loop_model_agree_pct = {found['loop_agree']:.5f}")


def check_settled(run):
    """The judged cycles must have settled: a run cut short of settling fails."""
    if run["spread"] > SETTLED_SPREAD:
        raise BenchError(f"the last {LAST} cycles had not settled: their errors spread {run['spread']:.3f} % of Tref, "
                         f"over {SETTLED_SPREAD} %")


def pll_ports(text):
    """The port names of .subckt pll, continuation lines joined."""
    match = re.search(r"(?im)^\.subckt\s+pll\s+((?:.*\n\+)*.*)$", text)
    if not match:
        raise BenchError("ip/top/pll.sp has no .subckt pll")
    return [word for word in match[1].replace("\n+", " ").split() if "=" not in word]


def c1_node(text):
    """C1's node in the loop deck: lf's NC1 port where the pll brings it out, else lf's own node."""
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == "xlf":
            return f"xpll.{words[2].lower()}" if len(words) >= 5 else "xpll.xlf.nc1"
    raise BenchError("ip/top/pll.sp has no instance Xlf")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--behav", default="", help="blocks to swap for their bench-only stand-ins, with commas")
    parser.add_argument("--r10", type=int, metavar="BAND", help="review R10's run in this band instead of the loop")
    parser.add_argument("--whole", action="store_true", help="the whole transistor loop at any process")
    args = parser.parse_args(argv)
    try:
        bench = Bench([name for name in args.behav.split(",") if name])
        if args.r10 is None:
            bench.main(args.whole)
        else:
            bench.start_high(args.r10)
    except (BlockError, spice.SpiceError, measure.MeasureError, netlist.NetlistError, modelbench.TableError,
            spurbench.SpurError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
