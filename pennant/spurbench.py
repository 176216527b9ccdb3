"""The spur bench: the locked detector, pump, filter and comparators on transistors, with the oscillator's gain."""

import math
import os
import resource

import numpy as np

from . import blocks, measure, spice, vcobench
from .blocks import DAC_MID, ICP_CODE, BlockError, ic_lines, junctions
from .modelbench import TAPS, VCTRL_LOAD

FREF = 250e6
TREF = 1 / FREF
HARMONICS = (1, 2, 3)

# Oscillator levels about VPRE, in V at 0.7 V (scaled with VDD). A band step is about 0.2 V of
# VCTRL, so fout between two bands locks about 0.1 V from VPRE in either (ss at 3.0 GHz: 0.23 V
# in band 2, 0.43 V in band 3). The cubic through four levels gives Kvco at the lock voltage:
# the quadratic through VPRE and 0.15 V either side read 6 % under the one through 0.1 V either
# side at ss (runs g_ss_4.5e9 and b_ss45), since the curve bends the other way above 0.43 V.
LEVELS = (-0.15, -0.05, 0.05, 0.15)
FIRST_SETTLE = 6e-9  # from power-up, the filters preset: the start's 1 % swing dies in about 5 ns
STEP_SETTLE = 1.0e-9  # after a VCTRL step through 1 kOhm and 0.3 pF: 3 time constants
# Band plan: the vco bench's floors lie about 12 to 16 % under the runs here, and each band is
# the floor's ratio above the next. It names the first band to try; the measured frequency at
# VPRE then has a neighbour measured too if that one should lie nearer fout. Of the bands
# measured, the one whose lock voltage lies nearest VPRE is kept.
PLAN_SHARE = {"tt": 0.86, "ss": 0.88, "ff": 0.84}  # runs a4, a5, b_ss45, b_ff45 (doc/notes/spur.md)
PLAN_SHARE_OTHERS = 0.86
BAND_TRIES = 3

# The spur needs Kvco to a few %, not f to 0.1 %: twice the vco bench's step moved Kvco by 1.6 %
# and f by 0.35 % at tt, for half the CPU (runs a2 and a5).
VCO_STEP_SCALE = 2
# The halves of a frequency window must agree within 1 %, where the vco bench asks 0.2 %: the
# rate still wobbles by about 0.2 % 7 ns after power-up at ss, and 1 % of f moves the lock
# voltage by about 10 mV and the spur by well under 1 dB.
RATE_AGREE = 0.01

# the loop run
SETTLE_CYCLES = 16  # every run settled within 0.3 ps of its offset by cycle 16
WINDOW_CYCLES = 8  # judged: whole reference periods, two halves of four
TMAX_LOOP = 200e-12  # no 4 GHz waveform: the steps follow REF's and FB's edges
FB_SHARPNESS = 100  # tanh(K sin): 10..90 % in 0.35/K of a period, 14 ps at 250 MHz
FB_R = 200  # the divider's output stage
REF_R = 100
REF_EDGE = 15e-12
START = 1e-9  # REF's first edge
START_OFFSET = -12e-12  # FB less REF at the start, near where the runs settle
# Step marks: breakpoints every MARK_STEP from MARK_EARLY before each REF edge to MARK_LATE after
# it, where FB's edges fall. FB is a B-source with no breakpoints of its own, and a 100 ps step
# that jumps across its edge moved single phase errors by up to 7 ps.
MARK_EARLY = 40e-12
MARK_LATE = 20e-12
MARK_STEP = 10e-12
MARK_GUARD = 10e-12  # FB's crossing this far inside the marked span: its whole edge is marked

# settledness: the two halves of the window must agree this closely
OFFSET_AGREE = 0.5e-12  # s, static phase offset
VCTRL_AGREE = 0.1e-3  # V, VCTRL's mean over each half

PULSE_REACH = 60e-12  # either side of the reset pulse: the switches' whole on-time

PROBES = ("ref", "fb", "vctrl", "up", "dn", "iup", "idn")
CURRENTS = {"iup": "@n.xcp.nsu1[ids]", "idn": "@n.xcp.nsd1[ids]"}


class SpurError(Exception):
    """A waveform from which no spur can be established."""


# ---- measurement code ------------------------------------------------------------------------
def checked(t, v):
    """t and v as float arrays, failing on anything but matching, finite, rising samples."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise SpurError(f"time and value arrays of {t.shape} and {v.shape}: need matching arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SpurError("a sample is not a finite number")
    if np.any(np.diff(t) <= 0):
        raise SpurError("time does not rise at every sample")
    return t, v


def window_grid(t, v, start, end):
    """The samples inside [start, end] with both ends interpolated; the waveform must cover it."""
    tolerance = 1e-6 * (end - start)
    if t[0] > start + tolerance or t[-1] < end - tolerance:
        raise SpurError(f"the waveform covers {t[0] * 1e9:.3f}..{t[-1] * 1e9:.3f} ns, not the window "
                        f"{start * 1e9:.3f}..{end * 1e9:.3f} ns: truncated")
    inside = (t > start) & (t < end)
    grid = np.concatenate(([start], t[inside], [end]))
    return grid, np.interp(grid, t, v)


def whole_periods(cycles):
    if isinstance(cycles, bool) or not float(cycles).is_integer() or cycles < 2:
        raise SpurError(f"{cycles} periods: the window must be a whole number of reference periods, two or more")
    return int(cycles)


def fourier(grid, values, omega):
    """The integral of v e^(-j omega t) over the grid, v taken as straight between samples (exact
    for that line, so a constant over whole periods gives exactly nothing)."""
    turn = np.exp(-1j * omega * grid)
    slopes = np.diff(values) / np.diff(grid)
    ends = values * turn
    return complex(np.sum(1j * np.diff(ends) / omega + slopes * np.diff(turn) / omega ** 2))


def tones(t, v, fref, start, cycles, harmonics=HARMONICS):
    """Peak amplitude (V) of v at each harmonic k fref, by a Fourier sum over `cycles` whole
    reference periods from start. A drift (the line through each period's mean) is taken off
    first: a ramp left in would read as a tone of its rise a period over pi k."""
    t, v = checked(t, v)
    cycles = whole_periods(cycles)
    if not fref > 0 or not math.isfinite(fref):
        raise SpurError(f"no tones at a reference of {fref} Hz")
    period = 1 / fref
    grid, values = window_grid(t, v, start, start + cycles * period)
    bounds = start + period * np.arange(cycles + 1)
    means = [np.trapezoid(*window_grid(grid, values, a, b)[::-1]) / period for a, b in zip(bounds, bounds[1:])]
    slope, mean = np.polyfit(bounds[:-1] + period / 2 - (start + cycles * period / 2), means, 1)
    values = values - mean - slope * (grid - (start + cycles * period / 2))
    found = []
    for k in harmonics:
        if int(k) != k or k < 1:
            raise SpurError(f"harmonic {k}: must be a whole number, one or more")
        found.append(abs(2 * fourier(grid - start, values, 2 * np.pi * k * fref) / (cycles * period)))
    return found


def sideband_dbc(amplitude, kvco, harmonic, fref=FREF):
    """The sideband at harmonic x fref offset from a VCTRL tone of `amplitude` peak volts, by
    narrowband FM: beta = Kvco A / (k fref), sideband 20 log10(beta / 2) dBc."""
    values = (amplitude, kvco, harmonic, fref)
    if not all(isinstance(value, (int, float, np.floating)) and math.isfinite(value) for value in values):
        raise SpurError(f"a tone of {amplitude} V at harmonic {harmonic}, Kvco {kvco} Hz/V, fref {fref} Hz: not numbers")
    if not (amplitude > 0 and kvco > 0 and fref > 0) or int(harmonic) != harmonic or harmonic < 1:
        raise SpurError(f"a tone of {amplitude} V at harmonic {harmonic}, Kvco {kvco} Hz/V, fref {fref} Hz: "
                        "need a positive tone, gain and reference and a whole harmonic")
    beta = kvco * amplitude / (harmonic * fref)
    if beta > 0.2:
        raise SpurError(f"beta {beta:.3g} at harmonic {harmonic}: too large for the narrowband form")
    return 20 * math.log10(beta / 2)


def half_figures(t, v, ref_edges, fb_edges, start, cycles, fref=FREF):
    """(static phase offset in s, VCTRL's mean) over each half of the window, early then late.
    The offset is FB less REF, as measure.phase_errors pairs them, over the REF edges inside."""
    t, v = checked(t, v)
    cycles = whole_periods(cycles)
    if cycles % 2:
        raise SpurError(f"{cycles} periods do not split into two equal halves")
    period = 1 / fref
    half = cycles // 2 * period
    ref = np.asarray(ref_edges, float)
    found = []
    for begin in (start, start + half):
        grid, values = window_grid(t, v, begin, begin + half)
        inside = ref[(ref >= begin) & (ref < begin + half)]
        if inside.size != cycles // 2:
            raise SpurError(f"{inside.size} REF edges in the half from {begin * 1e9:.3f} ns, not {cycles // 2}")
        try:
            errors = measure.phase_errors(inside, fb_edges, period)
        except measure.MeasureError as error:
            raise SpurError(str(error)) from None
        found.append((float(np.mean(errors)), float(np.trapezoid(values, grid) / half)))
    return found


def check_settled(halves, offset_agree=OFFSET_AGREE, vctrl_agree=VCTRL_AGREE):
    """The halves' offsets and means must agree, or the loop has not settled."""
    (offset_a, mean_a), (offset_b, mean_b) = halves
    if not abs(offset_b - offset_a) <= offset_agree:
        raise SpurError(f"the static phase offset moves from {offset_a * 1e12:.3f} to {offset_b * 1e12:.3f} ps across the "
                        f"window, more than {offset_agree * 1e12:g} ps: not settled")
    if not abs(mean_b - mean_a) <= vctrl_agree:
        raise SpurError(f"VCTRL's mean moves from {mean_a * 1e3:.4f} to {mean_b * 1e3:.4f} mV across the window, more "
                        f"than {vctrl_agree * 1e3:g} mV: not settled")


def reset_pulses(t, up, dn, level, start, end):
    """(begin, end) of each stretch inside [start, end] where UP and DN are both above level."""
    t, up = checked(t, up)
    _, dn = checked(t, dn)
    both = (up > level) & (dn > level) & (t >= start) & (t <= end)
    edges = np.flatnonzero(np.diff(both.astype(int)))
    rises, falls = edges[both[edges + 1]], edges[~both[edges + 1]]
    pulses = [(t[a + 1], t[b]) for a, b in zip(rises, falls[falls > rises[0]])] if rises.size else []
    if not pulses:
        raise SpurError(f"no reset pulse (UP and DN both high) in {start * 1e9:.3f}..{end * 1e9:.3f} ns")
    return pulses


def pulse_current(t, current, pulses, reach=PULSE_REACH):
    """(largest |current| inside the pulse, charge of the whole pulse as a width) of the weakest
    of the pulses: the charge is |current| integrated from `reach` before each pulse to `reach`
    after it, in A s. A pulse with no sample inside fails."""
    t, current = checked(t, current)
    peaks, charges = [], []
    for begin, end in pulses:
        inside = (t >= begin) & (t <= end)
        if not np.any(inside):
            raise SpurError(f"no current sample inside the pulse at {begin * 1e9:.4f} ns")
        peaks.append(float(np.max(np.abs(current[inside]))))
        grid, values = window_grid(t, np.abs(current), begin - reach, end + reach)
        charges.append(float(np.trapezoid(values, grid)))
    return min(peaks), min(charges)


def marks(stop, start=START, period=TREF):
    """PWL points of the step marks up to stop: 0 V, and 1 mV at every other mark, in the span of
    each REF edge, rising and falling (FB falls with REF, and a step across its falling edge
    stopped a run at ff with 'timestep too small')."""
    points = [(0.0, 0.0)]
    count = int(round((MARK_EARLY + MARK_LATE) / MARK_STEP))
    begin = start - MARK_EARLY
    while begin + MARK_EARLY + MARK_LATE < stop:
        points += [(begin + k * MARK_STEP, 1e-3 * (k % 2)) for k in range(count + 1)]
        begin += period / 2
    return " ".join(f"{t:.6g} {v:g}" for t, v in points)


def check_marked(ref_edges, fb_edges, period=TREF, early=MARK_EARLY, late=MARK_LATE, guard=MARK_GUARD):
    """Every FB edge must fall inside its REF edge's marked span, by guard: FB less REF within
    (guard - early, late - guard)."""
    try:
        errors = measure.phase_errors(ref_edges, fb_edges, period)
    except measure.MeasureError as error:
        raise SpurError(str(error)) from None
    outside = errors[(errors < guard - early) | (errors > late - guard)]
    if outside.size:
        raise SpurError(f"{outside.size} FB edges fell outside the step marks (FB less REF {outside[0] * 1e12:.2f} ps, "
                        f"marks from {-early * 1e12:g} to {late * 1e12:g} ps)")


def rate(t, v, level, start, end, name=""):
    """Frequency over [start, end], failing if its two halves differ by more than RATE_AGREE."""
    try:
        return blocks.window_frequency(t, v, level, start, end, name, settled=RATE_AGREE)
    except BlockError as error:
        raise SpurError(str(error)) from None


# ---- the oscillator ----------------------------------------------------------------------------
def band_guess(fout, process, vpre):
    """The band whose VPRE frequency by the band plan lies nearest fout (band 0 highest)."""
    share = PLAN_SHARE.get(process, PLAN_SHARE_OTHERS)
    return min(vcobench.BANDS, key=lambda band: abs(vcobench.floor_hz(band, process, vpre) / share - fout))


def lock_point(levels, freqs, fout):
    """(lock voltage, Kvco there) from the polynomial through three or more (VCTRL, f) points;
    the lock voltage must lie within the measured levels."""
    levels, freqs = np.asarray(levels, float), np.asarray(freqs, float)
    if levels.size < 3 or freqs.size != levels.size or not np.all(np.isfinite(freqs)) or np.any(np.diff(freqs) <= 0):
        raise SpurError(f"{freqs.size} frequencies at {levels.size} levels that do not rise with VCTRL: no lock point")
    curve = np.polyfit(levels, freqs, levels.size - 1)
    roots = [float(root.real) for root in np.roots(curve - np.eye(levels.size)[-1] * fout) if abs(root.imag) < 1e-9]
    inside = sorted(root for root in roots if levels[0] - 1e-9 <= root <= levels[-1] + 1e-9)
    if not inside:
        raise SpurError(f"{fout / 1e9:g} GHz lies outside {freqs[0] / 1e9:.4f}..{freqs[-1] / 1e9:.4f} GHz of the band")
    vlock = inside[0]
    return vlock, float(np.polyval(np.polyder(curve), vlock))


class Bench(vcobench.Bench):
    """The oscillator as the vco bench runs it, and the locked loop around it."""

    def __init__(self):
        super().__init__()
        self.process = os.environ.get("SIGNOFF_PROCESS", "")
        self.step *= VCO_STEP_SCALE
        self.vpre = TAPS["vpre"] * self.vdd
        self.levels_v = [self.vpre + offset * self.vdd / 0.7 for offset in LEVELS]

    def oscillator(self, fout):
        """Band, frequencies at the levels, lock voltage and Kvco at fout."""
        band = band_guess(fout, self.process, self.vpre)
        ratio = vcobench.FLOOR_RATIO.get(self.process, vcobench.FLOOR_RATIO["ss"])
        tried = {}
        while len(tried) < BAND_TRIES:
            tried[band] = self.sweep(band, fout)
            at_vpre = float(np.polyval(np.polyfit(self.levels_v, tried[band], len(LEVELS) - 1), self.vpre))
            nearest = min((band - 1, band, band + 1), key=lambda code: abs(at_vpre * ratio ** (band - code) - fout))
            if nearest == band or nearest not in vcobench.BANDS or nearest in tried:
                break
            band = nearest
        found = {}
        for code, freqs in tried.items():
            try:
                found[code] = lock_point(self.levels_v, freqs, fout)
            except SpurError:
                continue
        if not found:
            raise SpurError(f"{fout / 1e9:g} GHz lies outside every band measured: " + ", ".join(
                f"band {code} {freqs[0] / 1e9:.4f}..{freqs[-1] / 1e9:.4f} GHz" for code, freqs in sorted(tried.items())))
        band = min(found, key=lambda code: abs(found[code][0] - self.vpre))
        vlock, kvco = found[band]
        return {"band": band, "freqs": tried[band], "vlock": vlock, "kvco": kvco, "runs": len(tried)}

    def sweep(self, band, fout):
        """Frequency at each level in a band, from one transient."""
        points = [(band, DAC_MID, level) for level in self.levels_v]
        name = f"vco_b{band}"
        labels = [f"{name} at {level:.3f} V" for level in self.levels_v]
        return self.sized_run(lambda steps, stop, run: self.deck(points, steps, stop, run), name,
                              [FIRST_SETTLE] + [STEP_SETTLE] * (len(points) - 1),
                              [vcobench.window(0.8 * fout)] * len(points), labels,
                              measure_window=rate).freqs

    # ---- the locked loop ---------------------------------------------------------------------
    def loop_deck(self, n, vlock, kvco, stop, name):
        """Detector, pump, bias, filter and comparators on transistors; the oscillator and divider
        as FB's phase, integrated from VCTRL (cycles of FB in V(dph)). REF's first edge comes at
        START and FB's START_OFFSET from it. The run starts from an operating point
        with VCTRL and C1 held at the lock voltage and the references at Blocks.reference_state.
        (With uic every node without a linear capacitor started wrong, and the devices' charges
        took 0.62 mV off VCTRL in the first step at ss.) The detector's and comparators' latches
        are held at their idle state for it, since the detector's operating point can lie at the
        middle of its reset loop."""
        pins = {"en": 1, "preset": 0, "psel0": 0, "psel1": 0, "pdrst": 0} | {f"icp{k}": ICP_CODE >> k & 1 for k in range(3)}
        state = {node: value for node, value in self.reference_state().items()
                 if node.startswith("xbias.") or node in ("nbias", "pbias", "icpref")}
        start = [f"v({node})={value:.9g}" for node, value in sorted(state.items())]
        start += [f"v(vctrl)={vlock:.9g}", f"v(nc1)={vlock:.9g}", "v(dph)=0",
                  "v(vc_hi)=0", f"v(xwc.hb)={self.vdd}", "v(vc_lo)=0", f"v(xwc.lb)={self.vdd}",
                  f"v(xpfd.yu)={self.vdd}", "v(xpfd.u1)=0", f"v(xpfd.yd)={self.vdd}", "v(xpfd.d1)=0"]
        phase = f"{FREF:.9g}*(time-{START + START_OFFSET:g})+V(dph)"
        saved = " ".join([f"v({net})" for net in PROBES[:5]] + [CURRENTS[key] for key in PROBES[5:]])
        return "\n".join([
            "Vdd vdd 0 {vdd}",
            *[f"V{pin} {pin}_s 0 {{vdd*{level}}}\nR{pin} {pin}_s {pin} 10" for pin, level in pins.items()],
            f"Vref ref_s 0 PULSE(0 {{vdd}} {START - REF_EDGE / 2:g} {REF_EDGE:g} {REF_EDGE:g} {TREF / 2 - REF_EDGE:g} {TREF:g})",
            f"Rref ref_s ref {REF_R}",
            blocks.bias(self.use("bias")), blocks.pfd("ref", "fb", self.use("pfd")),
            blocks.cp("vctrl", "nc1", self.use("cp")), blocks.lf("vctrl", "nc1"),
            "Xwc vctrl ref vc_hi vc_lo vdd 0 wcomp", "Xin_hi vc_hi vdd 0 logic_input", "Xin_lo vc_lo vdd 0 logic_input",
            blocks.LOGIC_INPUT,
            *[f"Xvl{k} vctrl vdd 0 vco_vctrl_load" for k in range(6)], VCTRL_LOAD,
            f"Nnb 0 nbias 0 0 nmos_lvt l=40n nfin=2 {junctions(2)}",
            "* oscillator and divider in the phase domain (bench only)",
            f"Bph 0 dph I = {kvco / n:.9g}*(V(vctrl)-{vlock:.9g})",
            "Cph dph 0 1",
            "Rph dph 0 1e15",
            f"Bfb fb_s 0 V = {{vdd}}/2*(1+tanh({FB_SHARPNESS}*sin(2*pi*({phase}))))",
            f"Rfb fb_s fb {FB_R}",
            f"Vmark mark 0 PWL({marks(stop)})",
            "Rmark mark 0 1k",
            blocks.routes({"vctrl", "nc1", "icpref", "nbias", "pbias", "up", "upb", "dn", "dnb", "ref", "fb", "pdrst"}),
            ic_lines(start), blocks.OPTIONS, ".control", f"save {saved}",
            f"tran 1p {stop:.6g} 0 {TMAX_LOOP:g}", f"wrdata {name}.txt {saved}", f"echo {spice.DONE}", ".endc"])

    def loop(self, n, vlock, kvco):
        name = "loop"
        stop = START + (SETTLE_CYCLES + WINDOW_CYCLES) * TREF + TREF / 4
        self.run(self.loop_deck(n, vlock, kvco, stop, name), name, 20)
        waves = measure.read_columns(self.folder / f"{name}.txt", list(PROBES))
        t = waves["vctrl"][0]
        if t[-1] < stop - 1e-12:
            raise SpurError(f"the loop run ends at {t[-1] * 1e9:.3f} ns, short of {stop * 1e9:.3f} ns")
        return waves, START + SETTLE_CYCLES * TREF - TREF / 4


def point():
    try:
        fout = float(os.environ["SIGNOFF_FOUT"])
    except KeyError:
        raise BlockError("$SIGNOFF_FOUT is not set: run this bench through signoff with the row's at values") from None
    n = round(fout / FREF)
    if abs(n * FREF - fout) > 1e-6 * fout:
        raise BlockError(f"{fout / 1e9:g} GHz is no whole multiple of {FREF / 1e6:g} MHz")
    return fout, n


def main():
    fout, n = point()
    bench = Bench()
    osc = bench.oscillator(fout)
    cpu_vco = bench.cpu()
    (iup_dc,), (idn_dc,) = bench.pump_iv([osc["vlock"]], ICP_CODE)
    waves, start = bench.loop(n, osc["vlock"], osc["kvco"])
    cpu_loop = bench.cpu() - cpu_vco
    half = bench.vdd / 2

    ref = measure.crossings(*waves["ref"], half)
    fb = measure.crossings(*waves["fb"], half)
    t, vctrl = waves["vctrl"]
    check_marked(ref[ref < t[-1] - TREF / 2], fb)
    halves = half_figures(t, vctrl, ref, fb, start, WINDOW_CYCLES)
    end = start + WINDOW_CYCLES * TREF
    amplitudes = tones(t, vctrl, FREF, start, WINDOW_CYCLES)
    grid, values = window_grid(t, vctrl, start, end)
    pulses = reset_pulses(t, waves["up"][1], waves["dn"][1], half, start, end)
    iup, qup = pulse_current(t, waves["iup"][1], pulses)
    idn, qdn = pulse_current(t, waves["idn"][1], pulses)
    width = np.mean([b - a for a, b in pulses])

    print(f"n = {n}")
    print(f"band = {osc['band']}")
    print(f"band_runs = {osc['runs']}")
    print(f"resized_runs = {bench.resized_runs}")
    for level, freq in zip(bench.levels_v, osc["freqs"]):
        print(f"f_ghz_at_{level * 1000:.0f}mv = {freq / 1e9:.5f}")
    print(f"vlock = {osc['vlock']:.5f}")
    print(f"kvco_ghz_per_v = {osc['kvco'] / 1e9:.5f}")
    print(f"offset_early_ps = {halves[0][0] * 1e12:.4f}")
    print(f"offset_ps = {halves[1][0] * 1e12:.4f}")
    print(f"vctrl_early_mv = {halves[0][1] * 1e3:.4f}")
    print(f"vctrl_mean_mv = {halves[1][1] * 1e3:.4f}")
    print(f"ripple_pp_mv = {np.ptp(values) * 1e3:.5f}")
    for k, amplitude in zip(HARMONICS, amplitudes):
        print(f"ripple_k{k}_mv = {amplitude * 1e3:.6f}")
    print(f"reset_pulse_ps = {width * 1e12:.2f}")
    print(f"iup_dc_ua = {iup_dc * 1e6:.4f}")
    print(f"idn_dc_ua = {idn_dc * 1e6:.4f}")
    print(f"iup_pulse_ua = {iup * 1e6:.4f}")
    print(f"idn_pulse_ua = {idn * 1e6:.4f}")
    print(f"iup_pulse_pct = {100 * iup / iup_dc:.2f}")
    print(f"idn_pulse_pct = {100 * idn / idn_dc:.2f}")
    print(f"up_on_ps = {qup / iup_dc * 1e12:.2f}")
    print(f"dn_on_ps = {qdn / idn_dc * 1e12:.2f}")
    print(f"cpu_vco_s = {cpu_vco:.1f}")
    print(f"cpu_loop_s = {cpu_loop:.1f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_python_s = {own.ru_utime + own.ru_stime:.1f}")
    print(f"cpu_s = {bench.cpu() + own.ru_utime + own.ru_stime:.1f}")
    check_settled(halves)
    for k, amplitude in zip(HARMONICS, amplitudes):
        print(f"ref_spur_dbc = {sideband_dbc(amplitude, osc['kvco'], k):.3f}")


if __name__ == "__main__":
    blocks.run_bench(main, "spur", SpurError, vcobench.TableError)
