"""The loop bench: the whole transistor loop at N = 16 against the sampled model.

Run by signoff as a command bench at each corner (it reads $SIGNOFF_HEADER for the models,
temperature and corner parameters, and $SIGNOFF_NETLIST for the leaf cells, and works in
$SIGNOFF_DIR). Steps:
  1. the oscillator with its real loads (pennant.blocks): band chosen as the start-up
     sequencer's binary search and neighbour step would choose it at VPRE = 0.35 V, then one
     run stepping VCTRL through three levels: the lock voltage and Kvco there;
  2. the pump's UP and DN currents at the lock voltage;
  3. a short run of the whole loop with REF held low, which gives the first FB edge; REF is then
     placed 10 % of Tref ahead of it (FB lags: the pump pushes UP);
  4. the whole loop for 300 ns from VCTRL and C1's node at the lock voltage (design review R5);
  5. the model from the same state, and the comparison.
It prints settled_err_pct, agree_err_pct and power_mw (the rows' figures) with the operating
point behind them and the CPU time. Any failed simulation or measurement exits non-zero.

Where the whole loop takes over 30 CPU-minutes at a process (TWO_RUNS), two runs take its place:
the settling run (steps 3 to 5 with the oscillator and divider as stand-ins fitted at the corner)
gives settled_err_pct and agree_err_pct, and ten reference cycles of the whole transistor loop,
started in lock with REF a little ahead of FB, give the count, the correction's sign and
power_mw. A wrong count or sign exits non-zero.

--whole runs the whole loop at any process (make lock). --behav NAMES swaps the named blocks
for the bench-only stand-ins in benches/behav/ (the
swap study behind the first loop; no row reads those runs). --r10 BAND runs design review R10
instead: ten reference cycles from VCTRL and C1's node at 0.56 V against the model (a one-off
run at ss, recorded in doc/notes/loop-corners.md; no row reads it).
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import blocks, measure, model, netlist, spice
from .blocks import DAC_MID, ICP_CODE, ROOT, SETTLE, TMAX, BlockError, environment, ic_lines, node_voltages

FREF, N, TREF = 250e6, 16, 4e-9
F_LOCK = N * FREF
VPRE = 0.35
STEP = 0.10  # the phase step, as a share of Tref
STOP = 300e-9  # length of the loop run after the first REF edge
LAST = 20  # reference cycles judged for settling
R10_START = 0.56  # review R10: where the UP source has least headroom at ss
R10_CYCLES = 10
R10_SLOW = 0.01  # the oscillator 1 % slow at R10_START, so that UP does the correcting
BAND_CODES = range(8)
BenchError = BlockError

# CPU of the whole-loop bench by process in the clean-clone CI runs (doc/notes/cpu.md; ss on
# junction areas): where it passes 30 minutes the corner takes the two-run form.
WHOLE_LOOP_CPU_S = {"tt": 2253, "ss": 1844, "ff": 2933}
TWO_RUNS = {process for process, seconds in WHOLE_LOOP_CPU_S.items() if seconds > 30 * 60}
# VLB, CK's loads and the comparators' sampling don't reach the stand-in's phase; the comparators
# (a quarter of the settling run's devices) stay transistors in the ten cycles.
SETTLE_STANDINS = ["vco", "divider", "dac7", "wcomp", "obuf", "dcc"]
TEN_CYCLES = 10
TEN_STEP = 0.05  # REF ahead of FB in the ten cycles, as a share of Tref
TEN_POWER_CYCLES = 5
SNAP_AT = SETTLE + 5e-9  # the ten cycles' start state
LEAST_ERROR = 0.002 * TREF  # smallest trend of the error that counts as a correction
LEAST_VCTRL = 0.2e-3  # V, the same for VCTRL
STANDIN_OVERHEAD = 11.7e-12  # CK to FB of the stand-in divider at tff = 0 (8 tff on top)


def two_runs(process):
    """True where the corner's process takes the two-run form; a process not in the table fails."""
    if process not in WHOLE_LOOP_CPU_S:
        raise BenchError(f"process {process!r} has no CPU figure in the loop bench's table {sorted(WHOLE_LOOP_CPU_S)}")
    return process in TWO_RUNS


class Bench(blocks.Blocks):
    def __init__(self, behav=()):
        super().__init__(behav)
        self.dac = DAC_MID
        self.state = {}  # node voltages of the settled open loop, the closed run's start

    def levels(self, band, dac=DAC_MID, ndiv=16, icp=ICP_CODE):
        """As Blocks.levels, with any pin the bench holds otherwise (pin_override)."""
        return blocks.Blocks.levels(band, dac, ndiv, icp) | getattr(self, "pin_override", {})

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

    # 1. the oscillator at the lock band -------------------------------------------------
    def frequency(self, band, vctrl):
        return self.vco_sweep(band, DAC_MID, [vctrl])[0]

    def lock_band(self):
        """Band as the sequencer picks it: a 3-step binary search at VPRE, then the neighbour."""
        seen = {}

        def f(band):
            if band not in seen:
                seen[band] = self.frequency(band, VPRE)
            return seen[band]

        rising = self.band_rises_with_code
        code = 0
        for bit in (4, 2, 1):
            trial = code | bit
            if (f(trial) <= F_LOCK) == rising:
                code = trial
        other = code + 1 if (f(code) < F_LOCK) == rising else code - 1
        if other in BAND_CODES and abs(f(other) - F_LOCK) < abs(f(code) - F_LOCK):
            code = other
        return code, seen

    def lock_curve(self, band, volts, freqs):
        """The quadratic through three levels, the lock voltage nearest VPRE and Kvco there."""
        if not (freqs[0] < freqs[1] < freqs[2]):
            raise BenchError(f"the oscillator's frequency does not rise with VCTRL in band {band}: {freqs}")
        fit = np.polyfit(volts, freqs, 2)
        roots = [r.real for r in np.roots(fit - np.array([0, 0, F_LOCK])) if abs(r.imag) < 1e-12 and 0 <= r.real <= self.vdd]
        if not roots:
            raise BenchError(f"4.0 GHz is not reached in band {band} over VCTRL 0..VDD (fit {freqs})")
        vlock = min(roots, key=lambda r: abs(r - VPRE))
        return fit, vlock, np.polyval(np.polyder(fit), vlock)

    def lock_point(self, band):
        """Lock voltage and Kvco from one run at VPRE and 50 mV to either side."""
        volts = [VPRE - 0.05, VPRE, VPRE + 0.05]
        freqs = self.vco_sweep(band, DAC_MID, volts)
        _, vlock, kvco = self.lock_curve(band, volts, freqs)
        return vlock, kvco, dict(zip(volts, freqs))

    # 2. the pump -----------------------------------------------------------------------
    def pump(self, vlock):
        """UP and DN currents (A, magnitudes) into VCTRL held at the lock voltage."""
        (iup,), (idn,) = self.pump_iv([vlock], ICP_CODE)
        if not (iup > 0 and idn > 0):
            raise BenchError(f"the pump's currents have the wrong sign: UP {iup:.3g} A into VCTRL, DN {idn:.3g} A out of it")
        return iup, idn

    # 3, 4. the whole loop ----------------------------------------------------------------
    def loop_deck(self, band, vlock, tdref, stop, name, mode):
        """The whole loop. mode "pre": from power-up with VCTRL held at the lock voltage by a
        bench source (open loop) and REF free-running, saving REF and FB; "snap": the same run up
        to `stop`, writing every node's voltage; "run": the closed loop from the snapshot `state`
        with VCTRL and C1's node at the lock voltage, REF's first edge at tdref; "quiet": as
        "snap", with FB written too (on the coarse grid of the snapshot's points)."""
        held = mode in ("pre", "snap", "quiet")
        lines = [self.pll_text(), "Vdd vdd 0 {vdd}", self.pins(band, self.dac),
                 f"Vref ref_s 0 PULSE(0 {{vdd}} {tdref} 15p 15p {TREF / 2 - 15e-12} {TREF})", "Rref ref_s ref 100",
                 self.pll_instance()]
        start = [self.kick("xpll.xvco"), self.reference_ic("xpll.", dac=self.dac), self.dcc_ic("xpll."),
                 self.supplies_ic(band, self.dac)]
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
        if mode == "snap":
            control = [f"tran {stop / 200} {stop} 0 {TMAX} uic", "set filetype=ascii", f"write {name}.raw"]
        elif mode == "quiet":
            control = [f"tran {stop / 400} {stop} 0 {TMAX} uic", "set filetype=ascii", f"write {name}.raw",
                       f"wrdata {name}.txt v(xpll.fb)"]
        else:
            control = ["save v(ref) v(xpll.fb) v(vctrl) i(vdd)", f"tran 1p {stop} 0 {TMAX} uic",
                       f"wrdata {name}.txt v(ref) v(xpll.fb) v(vctrl) i(vdd)"]
        options = blocks.OPTIONS + " interp" * (mode in ("snap", "quiet"))
        return "\n".join([*lines, options, ".control", *control, f"echo {spice.DONE}", ".endc"])

    def start_state(self, band, vlock):
        """Settle the oscillator and divider in the open loop, then take every node's voltage at
        a moment when the PFD is idle. Returns the time of the first FB edge of the closed loop
        started from that state."""
        if {"pfd", "divider"} & set(self.behav):
            # XSPICE flip-flops restart their state in every run, so no snapshot can hold them:
            # these stand-in runs start from power-up (the stand-in VCO needs no settling).
            return self.first_edge(band, vlock)
        # FB's phase against REF is whatever the rings' start-up leaves, so the first pair within
        # half a period can come after a 6 ns window: the open loop runs 10 ns past SETTLE.
        length = SETTLE + 10e-9
        self.run(self.loop_deck(band, vlock, 2e-9, length, "loop_pre", "pre"), "loop_pre")
        waves = measure.read_columns(self.folder / "loop_pre.txt", ["ref", "fb", "vctrl", "idd"])
        ref = measure.crossings(*waves["ref"], self.vdd / 2)
        fb = measure.crossings(*waves["fb"], self.vdd / 2)
        ref, fb = ref[ref > SETTLE], fb[fb > SETTLE]
        pairs = [(r, f) for r in ref for f in fb if abs(f - r) < TREF / 2]
        if not pairs:
            raise BenchError(f"the open loop gave no REF and FB edge within half a period of each other "
                             f"from {SETTLE * 1e9:.0f} to {length * 1e9:.0f} ns ({ref.size} REF, {fb.size} FB)")
        moment = max(pairs[0]) + 0.3e-9  # after both edges of one comparison and the PFD's reset
        self.run(self.loop_deck(band, vlock, 2e-9, moment, "loop_snap", "snap"), "loop_snap")
        last = spice.last_point(self.folder / "loop_snap.raw")
        self.state = {name: value for name, value in node_voltages(last).items() if "#" not in name}
        if len(self.state) < 10:
            raise BenchError(f"the snapshot holds only {len(self.state)} of the loop's nodes")
        return self.first_edge(band, vlock)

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

    def main(self, whole=False):
        if not whole and not self.behav and two_runs(environment("SIGNOFF_PROCESS")):
            return self.two_run_form()
        return self.whole_loop()

    def whole_loop(self):
        if "vco" in self.behav:  # the stand-in takes its gain from the transistor VCO's bench where it exists
            self.standin |= {"fnom": F_LOCK, "v0": VPRE, "kvco": 0.6 * F_LOCK}
        if "cp" in self.behav:
            self.standin |= {"icp": 22.5e-6}
        self.reference_state()
        band, seen = self.lock_band()
        vlock, kvco, table = self.lock_point(band)
        iup, idn = self.pump(vlock)
        cpu_blocks = self.cpu()
        t_fb = self.start_state(band, vlock)
        cpu_start = self.cpu() - cpu_blocks
        tdref = t_fb - STEP * TREF
        if tdref < 0.05e-9:
            raise BenchError(f"the first FB edge comes at {t_fb * 1e9:.3f} ns, too early to place REF ahead of it")
        stop = tdref + STOP
        name = "loop"
        before = self.cpu()
        self.run(self.loop_deck(band, vlock, tdref, stop, name, "run"), name, 70)
        cpu_loop = self.cpu() - before
        waves = measure.read_columns(self.folder / f"{name}.txt", ["ref", "fb", "vctrl", "idd"])
        ref = measure.crossings(*waves["ref"], self.vdd / 2)
        fb = measure.crossings(*waves["fb"], self.vdd / 2)
        errors = measure.phase_errors(ref, fb[fb > ref[0] - TREF / 2], TREF, stop)
        expected = int(round(STOP / TREF))
        settled = measure.settled_error_pct(errors, TREF, LAST, expected)
        t, idd = waves["idd"]
        if t[-1] < stop - 1e-12:
            raise BenchError(f"the loop run ends at {t[-1] * 1e9:.3f} ns, short of {stop * 1e9:.3f} ns")
        power = measure.average_power(t, idd, self.vdd, t[-1] - 100e-9, t[-1])
        t_v, v = waves["vctrl"]
        vctrl_at_ref = np.interp(ref[:errors.size], t_v, v)

        r1, c1, c2 = netlist.loop_filter(Path(self.cells).read_text(), self.params)
        if "lf" in self.behav:
            raise BenchError("the loop filter has no stand-in")
        loop = model.Loop(r1=r1, c1=c1, c2=c2, iup=iup, idn=idn, f0=F_LOCK, v0=vlock, kvco=kvco, n=N, tref=TREF)
        modelled = loop.run(errors.size, errors[0], vlock, vlock)
        agree = measure.agreement_pct(errors, modelled, errors[0])
        bw, peaking = model.bandwidth(loop)

        np.savetxt(self.folder / "loop_cycles.csv", np.column_stack([ref[:errors.size], errors, modelled, vctrl_at_ref]),
                   delimiter=",", header="t_ref_s,err_s,model_err_s,vctrl_v", comments="")
        operating_point(seen, band, table, vlock, kvco, (iup, idn), (r1, c1, c2), bw)
        print(f"start_err_pct = {errors[0] / TREF * 100:.4f}")
        print(f"cycles = {errors.size}")
        print(f"vctrl_drift_mv = {(vctrl_at_ref[-1] - vctrl_at_ref[0]) * 1000:.4f}")
        print(f"resized_runs = {self.resized_runs}")
        print(f"cpu_blocks_s = {cpu_blocks:.1f}")
        print(f"cpu_start_s = {cpu_start:.1f}")
        print(f"cpu_loop_s = {cpu_loop:.1f}")
        print(f"cpu_total_s = {self.cpu():.1f}")
        print(f"settled_err_pct = {settled:.5f}")
        print(f"agree_err_pct = {agree:.5f}")
        print(f"power_mw = {power * 1e3:.5f}")

    # the two-run form ---------------------------------------------------------------------
    def lock_fit(self, band):
        """As lock_point, with the quadratic itself and the divider's CK-to-FB delay from the same
        run: FB's rising edge less the last rising CK edge before it, median and spread."""
        volts = [VPRE - 0.05, VPRE, VPRE + 0.05]
        name = f"vco_fit_b{band}"
        probes = ("ck", "fb")
        found = self.sized_run(lambda steps, stop, run: self.vco_deck(band, DAC_MID, volts, steps, stop, run, probes=probes),
                               name, blocks.sweep_settles(len(volts)), [blocks.WINDOW] * len(volts),
                               [f"{name} at {level:.3f} V" for level in volts], probes=probes)
        windows, freqs = found.windows, found.freqs
        waves = measure.read_columns(self.folder / f"{name}.txt", list(probes))  # the first run covers every level
        t, v = waves["ck"]
        fit, vlock, kvco = self.lock_curve(band, volts, freqs)

        # The same delay at every level (each its own CK period) shows that no period is hidden in it.
        ck = measure.crossings(t, v, self.vdd / 2)
        fb = measure.crossings(*waves["fb"], self.vdd / 2)
        fb = fb[(fb > windows[0][0]) & (fb > ck[0])]
        if fb.size < 2:
            raise BenchError(f"{name}: only {fb.size} FB edges after {windows[0][0] * 1e9:.1f} ns")
        delays = [edge - ck[ck <= edge][-1] for edge in fb]
        return vlock, kvco, fit, dict(zip(volts, freqs)), (float(np.median(delays)), float(np.ptp(delays)))

    def settling_run(self, band, vlock, kvco, fit, iup, idn):
        """Steps 3 to 5 with the oscillator and divider as stand-ins: phase errors, model and VCTRL."""
        self.behav = list(SETTLE_STANDINS)
        self.references = {}  # the stand-in DAC has none of the transistor DAC's nodes
        self.reference_state()
        t_fb = self.start_state(band, vlock)
        tdref = t_fb - STEP * TREF
        if tdref < 0.05e-9:
            raise BenchError(f"the first FB edge of the settling run comes at {t_fb * 1e9:.3f} ns, too early to place REF ahead of it")
        stop = tdref + STOP
        name = "settle"
        deck = self.loop_deck(band, vlock, tdref, stop, name, "run")
        deck = deck.replace("save v(ref) v(xpll.fb) v(vctrl) i(vdd)", "save v(ref) v(xpll.fb) v(vctrl) v(xpll.ck)")
        deck = deck.replace(f"wrdata {name}.txt v(ref) v(xpll.fb) v(vctrl) i(vdd)", f"wrdata {name}.txt v(ref) v(xpll.fb) v(vctrl) v(xpll.ck)")
        if "v(xpll.ck)" not in deck:
            raise BenchError("the settling run's deck does not write CK")
        self.run(deck, name, 30)
        waves = measure.read_columns(self.folder / f"{name}.txt", ["ref", "fb", "vctrl", "ck"])
        ref = measure.crossings(*waves["ref"], self.vdd / 2)
        fb = measure.crossings(*waves["fb"], self.vdd / 2)
        if waves["ref"][0][-1] < stop - 1e-12:
            raise BenchError(f"the settling run ends at {waves['ref'][0][-1] * 1e9:.3f} ns, short of {stop * 1e9:.3f} ns")
        errors = measure.phase_errors(ref, fb[fb > ref[0] - TREF / 2], TREF, stop)
        settled = measure.settled_error_pct(errors, TREF, LAST, int(round(STOP / TREF)))
        ck = measure.crossings(*waves["ck"], self.vdd / 2)
        late = fb[fb > ref[0]]
        delay = float(np.median([edge - ck[ck <= edge][-1] for edge in late]))

        r1, c1, c2 = netlist.loop_filter(Path(self.cells).read_text(), self.params)
        loop = model.Loop(r1=r1, c1=c1, c2=c2, iup=iup, idn=idn, f0=F_LOCK, v0=vlock, kvco=kvco, n=N, tref=TREF)
        modelled = loop.run(errors.size, errors[0], vlock, vlock)
        agree = measure.agreement_pct(errors, modelled, errors[0])
        t_v, v = waves["vctrl"]
        vctrl_at_ref = np.interp(ref[:errors.size], t_v, v)
        np.savetxt(self.folder / "settle_cycles.csv", np.column_stack([ref[:errors.size], errors, modelled, vctrl_at_ref]),
                   delimiter=",", header="t_ref_s,err_s,model_err_s,vctrl_v", comments="")
        self.behav = []
        self.references = {}
        return errors, settled, agree, vctrl_at_ref, delay, (r1, c1, c2, loop)

    def ten_start(self, band, vlock):
        """The open loop with REF held low and the detector held in reset (PDRST high), so that
        it is idle at any moment, settled for SNAP_AT and taken as the start state in one run.
        Returns the time of the closed run's first FB edge: the open loop's last FB edge plus
        one reference period (the oscillator at 4.0 GHz at the lock voltage), within one point
        of the snapshot's grid."""
        self.pin_override = {"pdrst": 1}
        try:
            self.run(self.loop_deck(band, vlock, 1e-6, SNAP_AT, "ten_snap", "quiet"), "ten_snap")
        finally:
            self.pin_override = {}
        last = spice.last_point(self.folder / "ten_snap.raw")
        self.state = {name: value for name, value in node_voltages(last).items() if "#" not in name}
        if len(self.state) < 10:
            raise BenchError(f"the snapshot holds only {len(self.state)} of the loop's nodes")
        self.state |= {"pdrst": 0.0, "pdrst_s": 0.0}
        fb = measure.crossings(*measure.read_columns(self.folder / "ten_snap.txt", ["fb"])["fb"], self.vdd / 2)
        fb = fb[fb > SETTLE]
        if fb.size == 0:
            raise BenchError(f"no FB edge in the open loop from {SETTLE * 1e9:.0f} to {SNAP_AT * 1e9:.0f} ns")
        t_fb = float(fb[-1] + TREF - SNAP_AT)
        return t_fb + TREF if t_fb < TEN_STEP * TREF + 0.1e-9 else t_fb

    def ten_cycles(self, band, vlock):
        """The whole transistor loop from the settled snapshot, REF TEN_STEP of Tref ahead of FB,
        for TEN_CYCLES reference cycles: the count, the correction's sign and the power."""
        t_fb = self.ten_start(band, vlock)
        tdref = t_fb - TEN_STEP * TREF
        if tdref < 0.05e-9:
            raise BenchError(f"the first FB edge comes at {t_fb * 1e9:.3f} ns, too early to place REF ahead of it")
        stop = tdref + TEN_CYCLES * TREF + 0.2e-9  # to REF's edge after the last cycle, which ends the power window
        name = "ten"
        self.run(self.loop_deck(band, vlock, tdref, stop, name, "run"), name, 30)
        waves = measure.read_columns(self.folder / f"{name}.txt", ["ref", "fb", "vctrl", "idd"])
        t, idd = waves["idd"]
        if t[-1] < stop - 1e-12:
            raise BenchError(f"the ten-cycle run ends at {t[-1] * 1e9:.3f} ns, short of {stop * 1e9:.3f} ns")
        ref = measure.crossings(*waves["ref"], self.vdd / 2)
        fb = measure.crossings(*waves["fb"], self.vdd / 2)
        if ref.size < TEN_CYCLES + 1:
            raise BenchError(f"only {ref.size} REF edges in the ten-cycle run")
        slips = measure.cycle_slips(ref, fb, TREF, TEN_CYCLES)
        result = {"slips": slips, "t_fb": t_fb}
        power = measure.average_power(t, idd, self.vdd, ref[TEN_CYCLES - TEN_POWER_CYCLES], ref[TEN_CYCLES])
        result["power"] = power
        if slips:
            return result
        errors = measure.phase_errors(ref[:TEN_CYCLES], fb, TREF)
        t_v, v = waves["vctrl"]
        vctrl = np.interp(ref[:TEN_CYCLES] + TREF / 2, t_v, v)  # half a period on: the pump idle
        wrong, error_change, vctrl_change = measure.correction_signs(errors, vctrl, LEAST_ERROR, LEAST_VCTRL)
        np.savetxt(self.folder / "ten_cycles.csv", np.column_stack([ref[:TEN_CYCLES], errors, vctrl]),
                   delimiter=",", header="t_ref_s,err_s,vctrl_mid_v", comments="")
        result |= {"errors": errors, "vctrl": vctrl, "wrong": wrong, "error_change": error_change, "vctrl_change": vctrl_change}
        return result

    def two_run_form(self):
        self.reference_state()
        band, seen = self.lock_band()
        vlock, kvco, fit, table, (div_delay, div_spread) = self.lock_fit(band)
        iup, idn = self.pump(vlock)
        cpu_blocks = self.cpu()

        # stand-ins fitted at this corner: the quadratic's value, slope and curvature at VPRE
        slope = np.polyval(np.polyder(fit), VPRE)
        self.standin |= {"fnom": float(np.polyval(fit, VPRE)), "v0": VPRE, "kvco": float(slope), "kcurve": float(fit[0])}
        self.standin["tff"] = max(0.5e-12, (div_delay - STANDIN_OVERHEAD) / 8)
        errors, settled, agree, vctrl_at_ref, standin_delay, (r1, c1, c2, loop) = self.settling_run(band, vlock, kvco, fit, iup, idn)
        cpu_settle = self.cpu() - cpu_blocks
        bw, _ = model.bandwidth(loop)

        ten = self.ten_cycles(band, vlock)
        cpu_ten = self.cpu() - cpu_blocks - cpu_settle

        print("form: two runs (settling run with stand-in oscillator and divider, then ten reference cycles on transistors)")
        operating_point(seen, band, table, vlock, kvco, (iup, idn), (r1, c1, c2), bw)
        print(f"standin_f_ghz_at_vpre = {self.standin['fnom'] / 1e9:.5f}")
        print(f"standin_kvco_ghz_per_v_at_vpre = {self.standin['kvco'] / 1e9:.5f}")
        print(f"standin_kcurve_ghz_per_v2 = {self.standin['kcurve'] / 1e9:.5f}")
        print(f"div_delay_ps = {div_delay * 1e12:.2f}")
        print(f"div_delay_spread_ps = {div_spread * 1e12:.2f}")
        print(f"standin_tff_ps = {self.standin['tff'] * 1e12:.3f}")
        print("settling run (stand-in oscillator and divider, every other block transistors):")
        print(f"settle_div_delay_ps = {standin_delay * 1e12:.2f}")
        print(f"settle_start_err_pct = {errors[0] / TREF * 100:.4f}")
        print(f"settle_cycles = {errors.size}")
        print(f"settle_vctrl_drift_mv = {(vctrl_at_ref[-1] - vctrl_at_ref[0]) * 1000:.4f}")
        print(f"settled_err_pct = {settled:.5f}")
        print(f"agree_err_pct = {agree:.5f}")
        print("ten cycles (the whole loop on transistors, started in lock):")
        print(f"ten_first_fb_ns = {ten['t_fb'] * 1e9:.4f}")
        print(f"ten_slips = {ten['slips']}")
        if "errors" in ten:
            for k, (error, volts) in enumerate(zip(ten["errors"], ten["vctrl"])):
                print(f"ten_cycle{k}: err_pct {error / TREF * 100:.4f} vctrl_mv {volts * 1000:.3f}")
            print(f"ten_start_err_pct = {ten['errors'][0] / TREF * 100:.4f}")
            print(f"ten_err_change_pct = {ten['error_change'] / TREF * 100:.4f}")
            print(f"ten_vctrl_change_mv = {ten['vctrl_change'] * 1000:.4f}")
            print(f"ten_wrong_sign = {ten['wrong']}")
        print(f"power_mw = {ten['power'] * 1e3:.5f}")
        print(f"resized_runs = {self.resized_runs}")
        print(f"cpu_blocks_s = {cpu_blocks:.1f}")
        print(f"cpu_settle_s = {cpu_settle:.1f}")
        print(f"cpu_ten_s = {cpu_ten:.1f}")
        print(f"cpu_total_s = {self.cpu():.1f}")
        if ten["slips"]:
            raise BenchError(f"the ten cycles on transistors slipped: {ten['slips']} FB edges unpaired with REF")
        if ten["errors"][0] <= 0:
            raise BenchError(f"FB did not lag REF at the start of the ten cycles ({ten['errors'][0] / TREF * 100:.3f} % of Tref)")
        if ten["wrong"]:
            raise BenchError(f"the ten cycles on transistors corrected the wrong way: error moved {ten['error_change'] / TREF * 100:.3f} % "
                             f"of Tref, VCTRL {ten['vctrl_change'] * 1000:.3f} mV")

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
        tdref = self.start_state(band, R10_START) - STEP * TREF
        stop = tdref + (R10_CYCLES + 0.5) * TREF
        self.run(self.loop_deck(band, R10_START, tdref, stop, "r10", "run"), "r10", 30)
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


def operating_point(seen, band, table, vlock, kvco, pump, filter_values, bw):
    """Print the lock point that both forms of the bench share."""
    for code, freq in sorted(seen.items()):
        print(f"f_ghz_band{code}_at_vpre = {freq / 1e9:.5f}")
    print(f"band = {band}")
    for volts, freq in sorted(table.items()):
        print(f"f_ghz_at_{volts * 1000:.0f}mv = {freq / 1e9:.5f}")
    print(f"vlock = {vlock:.5f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.5f}")
    print(f"kvco_over_f = {kvco / F_LOCK:.5f}")
    print(f"icp_up_ua = {pump[0] * 1e6:.4f}")
    print(f"icp_dn_ua = {pump[1] * 1e6:.4f}")
    r1, c1, c2 = filter_values
    print(f"r1_ohm = {r1:.6g}")
    print(f"c1_pf = {c1 * 1e12:.6g}")
    print(f"c2_pf = {c2 * 1e12:.6g}")
    print(f"model_bw_mhz = {bw / 1e6:.4f}")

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
    except (BlockError, spice.SpiceError, measure.MeasureError, netlist.NetlistError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
