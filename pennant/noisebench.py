"""The noise bench: phase noise and jitter at 4.0 GHz by source, an estimate from the ISF and .noise."""

import argparse
import math
import re
import sys

import numpy as np

from . import blocks, measure, model, modelbench, netlist, spice
from .blocks import CK_LOADS, DAC_MID, PIN_LOAD, ROOT, BlockError, bias, dac7, dcc, junctions, obuf, routes

F_TARGET = 4.0e9
N = 16
FREF = modelbench.FREF
TREF = 1 / FREF
BAND = (1e4, 1e8)  # integration band, Hz
BOLTZMANN = 1.380649e-23

# .noise grid: ten points a decade up to 1 GHz; the white part is read at the top point, well
# above every device's flicker corner, and the spectra are judged on 10 kHz..100 MHz
NOISE_START, NOISE_STOP, NOISE_POINTS = 1e4, 1e9, 10

# band search from a first guess by process; a band is kept when 4.0 GHz lies within half a
# band step (about 15 %) of its frequency at VPRE
BAND_GUESS = {"ss": 0, "tt": 3, "ff": 5}
HALF_STEP = 1.075
SWEEP_SETTLE = 12e-9  # band 1 at ss moved 0.22 % within 8..11 ns from power-up

# fast counts of the logic's loop-gain step (doc/logic.md): the first cell's output, f/2,
# counted over 64 REF cycles for N up to 18
COUNT_WINDOW = 64
GAINREF = 98

# ISF run
STEPS_A_CYCLE = 200
SETTLE = blocks.SETTLE + 1e-9
KICK_CLASSES = ("a1p", "a2p", "a3p")  # stage 1 (npf and nocg taps), stage 2 (injected), stage 3 (vco_out)
KICK_PHASES = 8  # a class
KICK_CHARGE = 1e-15  # C: a few % of a ring node's charge swing
KICK_RISE, KICK_FLAT = 2e-12, 6e-12
LINEAR_PAIRS = ((0, 2), (1, 4), (2, 6), (2, 1))  # (class, phase) kicked again at twice the charge
SLOT = 8  # periods from one kick to the next
STEADY = 10  # periods from the settling to the first kick
BEFORE = (3.0, 0.25)  # periods before a kick: the edges the line is fitted to
AFTER = (5.0, 7.5)  # periods after a kick: the rings' relative phase has settled to about 2 %
VLB_STEP = 2e-6  # A into VLB at the end of the run, for the oscillator's VLB gain
VLB_BEFORE, VLB_SETTLE, VLB_WINDOW = 2.5e-9, 4e-9, 3e-9

# node classes and how many ring nodes each stands for. With the coupling, ring B's cells are
# loaded as ring A's and driven alike, so b1 and b2 take a1 and a2's ISF and noise, and b3
# takes a3's (b3 lacks only the output stage's input gates). Each differential node's n side
# is its p side half a cycle later, and the sums below average over the whole cycle.
COUNTS = {"a1p": 4, "a2p": 4, "a3p": 4}
# without the coupling ring B never reaches CK: only ring A's six nodes count
COUNTS_NOINJ = {"a1p": 2, "a2p": 2, "a3p": 2}
INSTANTS = 8  # bias points a cycle
# The AC-coupled squarers (nocg, vco_out) and the output stage's cross-coupled pair leave
# gmin and source stepping without a solution at most held bias points; 1 GOhm from every
# node gives them one. ngspice adds no noise for rshunt (10 kOhm of it left a .noise output unchanged).
SHUNT = ".options rshunt=1e9"
RING_NODES = [f"{ring}{stage}{side}" for ring in "ab" for stage in "123" for side in "pn"]
INJECTION_NODES = ["iap", "ian", "ibp", "ibn"]  # the injection pairs' gates
HELD = RING_NODES + INJECTION_NODES
CLOCK_NODES = ["ck", "ckb"]  # held too: the MOS capacitors on CK's loads are singular in DC

# study on bench copies: the VCO's cells scaled, a filter on VLB
SCALED_CELLS = ("vco_cell", "capbank", "nocg", "npf", "injbuf")
JUNCTION = re.compile(r"\b(asej|adej|psej|pdej)=\{([^{}]*)\}")
# With the filter the step goes into its capacitor on the VCO's side, which ramps (2 mV/ns at
# 20 uA into 10 pF), and each window's rate is paired with that window's mean VLB.
VLB_STEP_FILTERED = 20e-6

# the other sources
REF_FLOOR_DBC = -150.0  # assumed reference phase noise at 250 MHz, flat (not simulated)
EDGE_NODE_C = 1e-15  # F: a logic gate's output node in the divider, detector and output path
EDGE_TIME = 15e-12  # s for a full VDD swing at such a node
FB_GATES = 12  # divider cells, extension and detector on the FB path, detector on REF's
OUT_GATES = 6  # vco_out, obuf and dcc stages between the ring and CLK_OUT


class NoiseError(Exception):
    """A spectrum or a waveform that the estimate can't be taken from."""


# ---- measurement code ------------------------------------------------------------------------
def integrate_power_law(f, s):
    """Integral of s over f, exact for a power law between each pair of points."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    total = 0.0
    for f0, f1, s0, s1 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s0 <= 0 or s1 <= 0:
            total += (s0 + s1) / 2 * (f1 - f0)
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def check_spectrum(f, l_dbc, band=BAND):
    """(f, L in dBc/Hz) as arrays, failing when empty, garbled, unsorted or short of the band."""
    try:
        f, l_dbc = np.asarray(f, float), np.asarray(l_dbc, float)
    except (TypeError, ValueError):
        raise NoiseError("a spectrum that is not numbers") from None
    if f.ndim != 1 or f.shape != l_dbc.shape or f.size < 2:
        raise NoiseError(f"a spectrum needs two points or more of f and L, got {f.shape} and {l_dbc.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(l_dbc))):
        raise NoiseError("a spectrum with non-finite values")
    if not np.all(np.diff(f) > 0):
        raise NoiseError("a spectrum's frequencies must rise")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"the spectrum covers {f[0]:g}..{f[-1]:g} Hz, not {band[0]:g}..{band[1]:g} Hz: truncated")
    return f, l_dbc


def jitter_s(f, l_dbc, f0, band=BAND):
    """rms jitter (s) over the band: sqrt(2 int L df) / (2 pi f0), L single-sideband in dBc/Hz."""
    f, l_dbc = check_spectrum(f, l_dbc, band)
    if not f0 > 0:
        raise NoiseError(f"no jitter at a carrier of {f0:g} Hz")
    # band edges between grid points: L read on the power law through its neighbours
    inside = (f > band[0]) & (f < band[1])
    ends = np.interp(np.log10(band), np.log10(f), l_dbc)
    f = np.concatenate([[band[0]], f[inside], [band[1]]])
    l_dbc = np.concatenate([[ends[0]], l_dbc[inside], [ends[1]]])
    power = integrate_power_law(f, 10 ** (l_dbc / 10))
    return math.sqrt(2 * power) / (2 * math.pi * f0)


def edge_lines(edges, period):
    """Half-period index of every edge (rising and falling crossings of a differential wave,
    sorted), counted from the first; failing when an edge is missing or extra."""
    edges = np.asarray(edges, float)
    if edges.size < 2:
        raise NoiseError(f"{edges.size} edge(s): no line to fit")
    index = np.round((edges - edges[0]) / (period / 2))
    steps = np.diff(index)
    if np.any(steps != 1):
        raise NoiseError(f"an edge is missing or extra near {edges[1:][steps != 1][0] * 1e9:.4f} ns")
    return index


def phase_step(rising, falling, t_kick, period, before=BEFORE, after=AFTER):
    """(phase step in rad, kick phase in cycles 0..1) at t_kick. The edges in a window before the
    kick and one after it are fitted together: a line for the rising and one for the falling
    edges with a common slope and curvature (the oscillator's slow drift), and one shift of every
    edge after the kick. The step is positive when those edges come early (the phase advanced).
    The phase is 0 at a rising edge."""
    rising, falling = np.asarray(rising, float), np.asarray(falling, float)
    windows = {"before": (t_kick - before[0] * period, t_kick - before[1] * period),
               "after": (t_kick + after[0] * period, t_kick + after[1] * period)}
    picked = {}
    for key, (start, end) in windows.items():
        r = rising[(rising >= start) & (rising <= end)]
        f = falling[(falling >= start) & (falling <= end)]
        if r.size < 2 or f.size < 2:
            raise NoiseError(f"kick at {t_kick * 1e9:.4f} ns: {r.size} rising and {f.size} falling edges "
                             f"{key} it, two of each needed")
        picked[key] = (r, f)
    origin = picked["before"][0][0]
    edges = np.sort(np.concatenate([*picked["before"], *picked["after"]]))
    index = np.round((edges - origin) / (period / 2))
    later = edges > t_kick
    for part in (~later, later):
        if np.any(np.diff(index[part]) != 1):
            raise NoiseError(f"kick at {t_kick * 1e9:.4f} ns: an edge is missing or extra near it")
    is_rising = np.isin(edges, rising)
    centre = index - index.mean()
    design = np.column_stack([is_rising, ~is_rising, centre, centre ** 2, later]).astype(float)
    fit, *_ = np.linalg.lstsq(design, edges, rcond=None)
    half = fit[2] + 2 * fit[3] * (np.interp(t_kick, edges, centre))
    step = -2 * math.pi * float(fit[4]) / (2 * half)
    # rising edges sit at even or odd indices; the phase counts from the rising line
    kick_index = float(np.interp(t_kick, edges[~later], centre[~later], right=np.nan))
    if not math.isfinite(kick_index):
        kick_index = centre[~later][-1] + (t_kick - edges[~later][-1]) / half
    rising_index = centre[is_rising][0]
    phase = (kick_index - rising_index) / 2
    return step, float(phase % 1.0)


def periodic_interp(theta, phases, values):
    """Values at theta (cycles) by linear interpolation on a periodic grid of phases (cycles)."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    return np.interp(np.mod(theta, 1.0), np.concatenate([phases - 1, phases, phases + 1]), np.tile(values, 3))


def vco_spectrum(f, classes):
    """One-sided phase noise S_phi (rad^2/Hz) of the free-running oscillator at f from its node
    classes, each {'count', 'phases', 'h' (rad/C at each phase), 'instants' (phases of the bias
    points), 'psd' (A^2/Hz, instants x len(f)), 'white' (A^2/Hz at each instant)}. White part:
    count mean[h^2 S_w] / w^2; flicker part, correlated over the cycle: count (mean[h sqrt(S_f)])^2 / w^2.
    Returns (white, flicker)."""
    f = np.asarray(f, float)
    omega2 = (2 * math.pi * f) ** 2
    white, flicker = np.zeros(f.size), np.zeros(f.size)
    for name, cls in classes.items():
        h = periodic_interp(cls["instants"], cls["phases"], cls["h"])
        psd = np.asarray(cls["psd"], float)
        floor = np.asarray(cls["white"], float)
        if psd.shape != (len(cls["instants"]), f.size) or np.any(~np.isfinite(psd)) or np.any(psd < 0):
            raise NoiseError(f"class {name}: noise spectra of shape {psd.shape} for {len(cls['instants'])} "
                             f"instants and {f.size} frequencies, or not finite and positive")
        white += cls["count"] * np.mean(h ** 2 * floor) / omega2
        excess = np.sqrt(np.clip(psd - floor[:, None], 0, None))
        flicker += cls["count"] * np.mean(h[:, None] * excess, axis=0) ** 2 / omega2
    return white, flicker


def linearity(isf, pairs):
    """Worst |h(2q) - h(q)| over the class's rms h, h(q) read off the class's curve at the
    pair's own phase (a pair lands about 0.015 cycles apart, where h can move by a tenth of
    its rms). isf: {class: {'phases', 'h'}}; pairs: [(class, phase, h(2q))]."""
    if not pairs:
        raise NoiseError("no kick pairs to judge linearity by")
    worst = 0.0
    for name, theta, h in pairs:
        curve = np.asarray(isf[name]["h"], float)
        if curve.size < 2 or not np.all(np.isfinite(curve)) or not np.any(curve):
            raise NoiseError(f"class {name}: no ISF to judge its pair by")
        single = float(periodic_interp(theta, isf[name]["phases"], curve))
        worst = max(worst, abs(h - single) / math.sqrt(np.mean(curve ** 2)))
    return worst


def fast_count(freq):
    """The logic's fast count of the first divider cell (f/2) over COUNT_WINDOW REF cycles."""
    return math.floor(freq / 2 * COUNT_WINDOW * TREF)


def icp_code(f_vpre, f_vl, f_vh, n=N, gainref=GAINREF):
    """ICP code by the logic's loop-gain step: C at VPRE, the far count on the lock's side (VH
    when C is at most the target 32 N, else VL), k minimising |(5 + k) D 256 - GAINREF C|."""
    count = fast_count(f_vpre)
    far = fast_count(f_vh if count <= COUNT_WINDOW // 2 * n else f_vl)
    difference = abs(far - count)
    if difference == 0:
        raise NoiseError("the far count equals the count at VPRE: no loop gain to calibrate")
    errors = [abs((5 + k) * difference * 256 - gainref * count) for k in range(8)]
    return errors.index(min(errors))


def loop_shapes(f, icp, r1, c1, c2, kvco, n=N, tref=TREF):
    """|1/(1+G)|^2, |G/(1+G)|^2, |phi_vco / i_pump|^2 (rad/A) and |phi_vco / v_R1|^2 (rad/V) in the
    closed loop at f, G from model.open_loop."""
    s = 2j * math.pi * np.asarray(f, float)
    g = model.open_loop(icp, r1, c1, c2, kvco, n, tref)(s)
    g = np.asarray(g, complex).reshape(s.shape)
    cs = c1 * c2 / (c1 + c2)
    z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * cs))
    vco_gain = 2 * math.pi * kvco / s  # rad at the oscillator a volt of VCTRL
    rest = 1 / (1 + g)
    r1_to_vctrl = c1 / (c1 + c2 + s * r1 * c1 * c2)
    return (np.abs(rest) ** 2, np.abs(g * rest) ** 2, np.abs(vco_gain * z * rest) ** 2,
            np.abs(vco_gain * r1_to_vctrl * rest) ** 2)


def edge_jitter(temp_c, vdd, gates, node_c=EDGE_NODE_C, edge_time=EDGE_TIME):
    """rms jitter (s) of an edge through `gates` logic gates: each sqrt(kT/C) over its slew."""
    sigma_v = math.sqrt(BOLTZMANN * (temp_c + 273.15) / node_c)
    return math.sqrt(gates) * sigma_v / (vdd / edge_time)


def read_spectrum(path):
    """(f, S) from a wrdata file of one .noise output: S in (unit)^2/Hz."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"cannot read noise spectrum {path}: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != 2 or not np.all(np.isfinite(rows)):
        raise NoiseError(f"{path}: not a noise spectrum (shape {rows.shape})")
    return rows[:, 0], rows[:, 1] ** 2


def db(x):
    return 10 * np.log10(np.maximum(x, 1e-300))


def scale_cell(text, factor, name):
    """One cell's netlist as subcircuit NAME with every transistor's nfin and junctions times
    factor, every capacitor times factor and every resistor over it; wire loads (Cw_) stay."""
    lines, scaled = [], 0
    for line in text.split("\n"):
        body = line.split(" $")[0].strip()
        words = body.split()
        if not words or body.startswith("*"):
            lines.append(line)
            continue
        head = words[0].lower()
        if head == ".include":
            continue
        if head in (".subckt", ".ends") and len(words) >= 2:
            lines.append(" ".join([words[0], name, *words[2:]]))
            continue
        if head.startswith("cw_"):
            lines.append(body)
            continue
        if head[0] == "n" and len(re.findall(r"\bnfin=\d+\b", body)) == 1 and len(JUNCTION.findall(body)) == 4:
            body = re.sub(r"\bnfin=(\d+)\b", lambda m: f"nfin={int(m[1]) * factor}", body)
            lines.append(JUNCTION.sub(lambda m: f"{m[1]}={{{factor}*({m[2]})}}", body))
        elif head[0] in "cr" and len(words) == 4 and "=" not in words[3]:
            value = words[3][1:-1] if words[3].startswith("{") and words[3].endswith("}") else words[3]
            if not value or "{" in value or "}" in value:
                raise BlockError(f"cannot scale the value of {body!r}")
            words[3] = f"{{{factor}*({value})}}" if head[0] == "c" else f"{{({value})/{factor}}}"
            lines.append(" ".join(words))
        else:
            raise BlockError(f"cannot scale the line {body!r} of {name}")
        scaled += 1
    if not scaled:
        raise BlockError(f"no device to scale in {name}")
    return "\n".join(lines)


def scaled_cells(factor):
    """The VCO's own cells scaled by factor, each renamed CELL_kFACTOR."""
    return "\n".join(scale_cell((ROOT / f"ip/{cell}.sp").read_text(), factor, f"{cell}_k{factor}")
                     for cell in SCALED_CELLS)


def parse_filter(text):
    """(R in Ohm, C in F) from 'R,C' with SPICE suffixes (160k,10p)."""
    parts = text.split(",")
    try:
        r, c = (netlist.spice_value(part, {}) for part in parts) if len(parts) == 2 else (0, 0)
    except netlist.NetlistError:
        r = c = 0
    if not (r > 0 and c > 0):
        raise argparse.ArgumentTypeError(f"--vlb-filter takes R,C (as 160k,10p), not {text!r}")
    return r, c


# ---- the bench -----------------------------------------------------------------------------
def vco_copy(injection=True, scale=1):
    """ip/top/vco.sp as subcircuit vco, and again as vco_probe with the twelve ring nodes as
    ports; without injection each injection buffer takes one filter output on both inputs, so
    its outputs carry the common mode and no signal."""
    text = (ROOT / "ip/top/vco.sp").read_text()
    if not injection:
        text, count = re.subn(r"(?m)^(XI[AB] )(f[ab]p) f[ab]n ", r"\1\2 \2 ", text)
        if count != 2:
            raise BlockError(f"found {count} injection buffers in ip/top/vco.sp, not 2")
    cells = ""
    if scale != 1:
        text, count = re.subn(rf"(?m)^(X\S+ .* )({'|'.join(SCALED_CELLS)})$", rf"\1\2_k{scale}", text)
        if count != 24:
            raise BlockError(f"found {count} instances of {', '.join(SCALED_CELLS)} in ip/top/vco.sp, not 24")
        cells = scaled_cells(scale) + "\n"
    head = ".subckt vco VCTRL VLB FBYP B0 B1 B2 CK CKB VDD VSS"
    if head not in text or ".ends vco" not in text:
        raise BlockError("ip/top/vco.sp no longer opens with its known port list")
    probe = text.replace(head, head.replace("vco", "vco_probe") + " " + " ".join(HELD))
    probe = probe.replace(".ends vco", ".ends vco_probe")
    note = "* the bench's copy of ip/top/vco.sp" + ("" if injection else ", injection buffers' inputs joined")
    if scale != 1:
        note += f", its cells scaled by {scale}"
    return f"{note}\n{cells}{text}\n{probe}\n"


class Bench(modelbench.Bench):
    def __init__(self, injection=True, scale=1, vlb_filter=None):
        super().__init__()
        self.injection = injection
        self.scale = scale
        self.vlb_filter = vlb_filter
        self.vlb = "vlbf" if vlb_filter else "vlb"  # the VCO's VLB pin
        # The kicks follow the ring nodes' capacitance: at 1 fC on the copy scaled by 2 the null
        # step was 7 % of the kicks' rms step, against 2.3 % unscaled.
        self.kick_charge = KICK_CHARGE * scale
        self.temp = float(blocks.environment("SIGNOFF_TEMP"))
        self.process = blocks.environment("SIGNOFF_PROCESS")
        self.copy = self.folder / ("vco_noinj.sp" if not injection else "vco_copy.sp" if scale == 1 else f"vco_k{scale}.sp")
        self.copy.write_text(vco_copy(injection, scale))
        self.parts = {}

    def includes(self):
        return "\n".join([f'.include "{self.cells}"', f'.include "{ROOT / "ip/top/divider.sp"}"',
                          f'.include "{self.copy}"'])

    def timed(self, key, work, *args):
        before = self.cpu()
        found = work(*args)
        self.parts[key] = self.parts.get(key, 0.0) + self.cpu() - before
        return found

    # tuning to 4.0 GHz
    def tune(self):
        levels = [self.volts(name) for name in ("vl", "vpre", "vh")]
        band, seen = BAND_GUESS.get(self.process, 3), {}
        while band not in seen:
            seen[band] = self.sweep(band, levels)
            ratio = seen[band][1] / F_TARGET
            if ratio > HALF_STEP and band < 7:
                band += 1
            elif ratio < 1 / HALF_STEP and band > 0:
                band -= 1
        band = min(seen, key=lambda b: abs(math.log(seen[b][1] / F_TARGET)))
        freqs = seen[band]
        fit = np.polyfit(levels, freqs, 2)
        roots = [r.real for r in np.roots(fit - np.array([0, 0, F_TARGET])) if abs(r.imag) < 1e-9]
        roots = [r for r in roots if levels[0] - 0.1 <= r <= levels[-1] + 0.1]
        if not roots:
            raise NoiseError(f"band {band} does not reach {F_TARGET / 1e9:g} GHz near the window: "
                             f"{[round(x / 1e9, 4) for x in freqs]} GHz at {levels} V")
        vctrl = min(roots, key=lambda r: abs(r - levels[1]))
        kvco = float(np.polyval(np.polyder(fit), vctrl))
        return band, vctrl, kvco, levels, freqs

    def sweep(self, band, levels):
        """Frequency at each VCTRL level of one transient, as Blocks.vco_sweep with a longer start."""
        name = f"vco_b{band}_" + "_".join(f"{v * 1000:.0f}" for v in levels)
        settles = [SWEEP_SETTLE] + [blocks.STEP_SETTLE] * (len(levels) - 1)
        return self.sized_run(lambda steps, stop, run: self.vco_deck(band, DAC_MID, levels, steps, stop, run,
                                                                     whole_divider=False), name,
                              settles, [blocks.WINDOW] * len(levels), [f"{name} at {v:.3f} V" for v in levels]).freqs

    def deck_common(self, band, probe=True):
        """Supply, pins, references and the VCO with CK's loads; VCO on its own supply."""
        cell = "vco_probe" if probe else "vco"
        ports = " " + " ".join(HELD) if probe else ""
        return f"""Vdd vdd 0 {{vdd}}
Vvco vdd vddv 0
{self.pins(self.band)}
{bias(self.use("bias"))}
Npr icpref icpref vdd vdd pmos_lvt l=40n nfin=8 {junctions(8)}
{dac7(self.use("dac7"))}
{self.filter_lines()}
Xvco vctrl {self.vlb} fbyp b0 b1 b2 ck ckb vddv 0{ports} {cell}
{CK_LOADS}
{obuf(self.use("obuf"))}
{dcc(self.use("dcc"))}
Cpin clk_out 0 {PIN_LOAD}
{routes({"ck", "ckb", "vlb", "nbias", "pbias", "icpref", "trim", "vctrl"})}"""

    def filter_lines(self):
        """The study's RC on VLB: R from dac7's output, C to VDD on the VCO's side."""
        if not self.vlb_filter:
            return ""
        r, c = self.vlb_filter
        return f"""Rflt vlb vlbf {{{r:g}*rscale}}
Cflt vlbf vdd {{{c:g}*cscale}}
Cw_vlbf vlbf 0 {{(0.15f+0.4f)*wire_scale}}"""

    def kicks(self, period):
        """[(class, phase, charge factor, nominal time)] of the ISF run."""
        plan = []
        for phase in range(KICK_PHASES):
            for index, name in enumerate(KICK_CLASSES):
                plan.append((name, phase, 1))
                if (index, phase) in LINEAR_PAIRS:
                    plan.append((name, phase, 2))
        start = SETTLE + STEADY * period
        return [(name, phase, size, start + k * SLOT * period + phase / KICK_PHASES * period)
                for k, (name, phase, size) in enumerate(plan)]

    def isf_run(self, period):
        kicks = self.kicks(period)
        vlb_at = kicks[-1][3] + SLOT * period + VLB_BEFORE
        stop = vlb_at + VLB_SETTLE + VLB_WINDOW
        current = self.kick_charge / (KICK_FLAT + KICK_RISE)
        sources = []
        for name in KICK_CLASSES:
            points = ["0 0"]
            for _, _, size, t in (k for k in kicks if k[0] == name):
                points += [f"{t:.6e} 0", f"{t + KICK_RISE:.6e} {size * current:.6e}",
                           f"{t + KICK_RISE + KICK_FLAT:.6e} {size * current:.6e}",
                           f"{t + 2 * KICK_RISE + KICK_FLAT:.6e} 0"]
            sources.append(f"Ik_{name} 0 {name} PWL({' '.join(points)})")
        name = "isf" if self.injection else "isf_noinj"
        step = VLB_STEP_FILTERED if self.vlb_filter else VLB_STEP
        # the filter's node starts at dac7's settled output; its time constant is microseconds
        start_filter = f".ic v(vlbf)={self.reference_state()['vlb']:.9g}" if self.vlb_filter else ""
        saved = (["v(a3p)", "v(a3n)", f"v({self.vlb})", "i(vvco)"] + [f"v({node})" for node in HELD if node not in ("a3p", "a3n")]
                 + [f"v({node})" for node in CLOCK_NODES])
        kick = ".ic v(a1p)=0.52 v(a1n)=0.48 v(b2p)=0.48 v(b2n)=0.52"
        deck = f"""{self.deck_common(self.band)}
Vc vc_s 0 {self.vctrl:.6g}
Rc vc_s vctrl {blocks.VC_R}
Cc vctrl 0 {blocks.VC_C}
{chr(10).join(sources)}
Ivlb 0 {self.vlb} PWL(0 0 {vlb_at:.6e} 0 {vlb_at + 100e-12:.6e} {step:.3e})
{kick}
{self.filter_ic("xvco")}
{self.reference_ic("", with_pump=False)}
{start_filter}
{self.dcc_ic("")}
{self.supplies_ic(self.band)}
.ic v(vctrl)={self.vctrl:.6g} v(vc_s)={self.vctrl:.6g}
.options method=trap
.control
save {" ".join(saved)}
tran 0.1p {stop:.6e} 0 {period / STEPS_A_CYCLE:.4e} uic
wrdata {name}.txt {" ".join(saved)}
echo {spice.DONE}
.endc"""
        self.run(deck, name, 60)
        columns = measure.read_columns(self.folder / f"{name}.txt", [s[2:-1] for s in saved])
        return kicks, vlb_at, stop, columns

    def noise_run(self, instants, values, vlb):
        """Short-circuit noise current (A^2/Hz) into each kicked class at each instant, with the
        ring nodes held at their values, VCTRL and VLB held; and VLB's noise voltage (V^2/Hz)
        with VLB free at the first instant."""
        name = "noise_ops" if self.injection else "noise_ops_noinj"
        held = "\n".join(f"Vh_{node} {node} 0 {values[node][0]:.6g} ac 1" for node in HELD + CLOCK_NODES)
        senses = "\n".join(f"Hs_{node} ns_{node} 0 Vh_{node} 1" for node in KICK_CLASSES)
        grid = f"dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}"
        lines, plot = [], 0
        for j in range(len(instants)):
            lines += [f"alter vh_{node} dc = {values[node][j]:.6g}" for node in HELD + CLOCK_NODES]
            for node in KICK_CLASSES:
                plot += 2
                lines += [f"noise v(ns_{node}) vh_{node} {grid}", f"setplot noise{plot - 1}",
                          f"wrdata {name}_i{j}_{node}.txt onoise_spectrum"]
        lines += [f"alter vh_{node} dc = {values[node][0]:.6g}" for node in HELD + CLOCK_NODES]
        plot += 2
        lines += ["alter rh_vlb = 1e12", f"noise v({self.vlb}) vh_vlb {grid}", f"setplot noise{plot - 1}",
                  f"wrdata {name}_vlb.txt onoise_spectrum"]
        deck = f"""{self.deck_common(self.band)}
Vhc vctrl 0 {self.vctrl:.6g}
{held}
{senses}
Vh_vlb vlb_h 0 {vlb:.6g} ac 1
Rh_vlb {self.vlb} vlb_h 1m
{SHUNT}
.control
{chr(10).join(lines)}
echo {spice.DONE}
.endc"""
        self.run(deck, name, 30)
        found = {}
        for node in KICK_CLASSES:
            spectra = [read_spectrum(self.folder / f"{name}_i{j}_{node}.txt") for j in range(len(instants))]
            found[node] = (spectra[0][0], np.array([s for _, s in spectra]))
        return found, read_spectrum(self.folder / f"{name}_vlb.txt")

    def pump_noise(self, code):
        """Noise current (A^2/Hz) of the pump into VCTRL held at the lock point, UP and DN both on
        (the detector's reset pulse)."""
        name = f"pump_noise_i{code}"
        deck = f"""Vdd vdd 0 {{vdd}}
{self.pins(0, icp=code)}
Vup up_s 0 {{vdd}}
Rup up_s up 200
Vupb upb_s 0 0
Rupb upb_s upb 200
Vdn dn_s 0 {{vdd}}
Rdn dn_s dn 200
Vdnb dnb_s 0 0
Rdnb dnb_s dnb 200
{bias(self.use("bias"))}
{blocks.cp("vctrl", "nc1", self.use("cp"))}
{blocks.lf("vctrl", "nc1")}
Vhc vctrl 0 {self.vctrl:.6g} ac 1
Hs ns 0 Vhc 1
.control
noise v(ns) vhc dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}
setplot noise1
wrdata {name}.txt onoise_spectrum
echo {spice.DONE}
.endc"""
        self.run(deck, name, 10)
        return read_spectrum(self.folder / f"{name}.txt")

    def main(self):
        label = "" if self.injection else "_noinj"
        self.band, self.vctrl, kvco, levels, freqs = self.timed("tune", self.tune)
        period = 1 / F_TARGET
        kicks, vlb_at, stop, waves = self.timed("isf", self.isf_run, period)

        # edges of the output's differential phase
        t, vp = waves["a3p"]
        vn = np.interp(t, *waves["a3n"])
        diff = vp - vn
        rising, falling = measure.crossings(t, diff, 0.0), measure.crossings(t, diff, 0.0, rising=False)
        first = kicks[0][3]
        steady = rising[(rising > SETTLE) & (rising < first - period)]
        if steady.size < 3:
            raise NoiseError(f"{steady.size} rising edges between {SETTLE * 1e9:.1f} ns and the first kick")
        f0 = float((steady.size - 1) / (steady[-1] - steady[0]))
        period = 1 / f0

        # ISF: h = dphi/dq at each kick
        isf = {name: {"phases": [], "h": []} for name in KICK_CLASSES}
        linear = []
        for name, _, size, t_kick in kicks:
            step, theta = phase_step(rising, falling, t_kick + KICK_RISE + KICK_FLAT / 2, period)
            h = step / (size * self.kick_charge)
            if size == 1:
                isf[name]["phases"].append(theta)
                isf[name]["h"].append(h)
            else:
                linear.append((name, theta, h))

        # bias points: INSTANTS phases of one steady cycle, before the first kick
        t0 = steady[-2]
        instants = np.arange(INSTANTS) / INSTANTS
        times = t0 + instants * period
        values = {node: np.interp(times, *waves[node]) for node in HELD + CLOCK_NODES}
        window = (t >= steady[0]) & (t <= steady[-1])
        vlb_mean = float(np.mean(waves[self.vlb][1][window]))
        current = waves["vvco"][1][window]
        power = self.vdd * float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(t[window])) / (t[window][-1] - t[window][0]))
        (spectra, (f_vlb, s_vlb)) = self.timed("noise", self.noise_run, instants, values, vlb_mean)

        # the oscillator's VLB gain from the step at the end
        def window_rate(start, end):
            edges = rising[(rising >= start) & (rising <= end)]
            if edges.size < 5:
                raise NoiseError(f"{edges.size} rising edges in {start * 1e9:.2f}..{end * 1e9:.2f} ns")
            return (edges.size - 1) / (edges[-1] - edges[0])

        def window_mean(start, end):
            tv, v = waves[self.vlb]
            inside = (tv >= start) & (tv <= end)
            return float(np.mean(v[inside]))

        before = (vlb_at - VLB_BEFORE, vlb_at)
        after = (vlb_at + VLB_SETTLE, vlb_at + VLB_SETTLE + VLB_WINDOW)
        dv = window_mean(*after) - window_mean(*before)
        k_vlb = (window_rate(*after) - window_rate(*before)) / dv

        # the loop at this corner
        f_vpre = freqs[1]
        code = icp_code(f_vpre, freqs[0], freqs[2])
        up, dn = self.timed("pump", self.pump_iv, [self.vctrl], code)
        icp = (up[0] + dn[0]) / 2
        r1 = 6.8e3 * self.params.get("rscale", 1.0)
        c1 = 64e-12 * self.params.get("cscale", 1.0)
        c2 = 3.2e-12 * self.params.get("cscale", 1.0)
        widths = self.timed("pump", self.pfd_run, self.temp)
        on_time = float(np.mean(widths))
        f_pump, s_pump = self.timed("pump", self.pump_noise, code)

        # spectra by source at the output, one-sided S_phi in rad^2/Hz
        f = f_vlb
        classes = {}
        counts = COUNTS if self.injection else COUNTS_NOINJ
        for name in KICK_CLASSES:
            fn, psd = spectra[name]
            if fn.shape != f.shape or not np.allclose(fn, f):
                raise NoiseError(f"class {name}: its .noise grid differs from VLB's")
            classes[name] = {"count": counts[name], "phases": isf[name]["phases"], "h": isf[name]["h"],
                             "instants": instants, "psd": psd, "white": psd[:, -1]}
        white, flicker = vco_spectrum(f, classes)
        vco_free = white + flicker
        dac_free = (2 * math.pi * k_vlb) ** 2 * s_vlb / (2 * math.pi * f) ** 2
        rest, passed, pump_gain, r1_gain = loop_shapes(f, icp, r1, c1, c2, kvco)
        temp_k = self.temp + 273.15
        s_ref = 2 * 10 ** (REF_FLOOR_DBC / 10) * N ** 2 * np.ones(f.size)
        sigma_fb = edge_jitter(self.temp, self.vdd, FB_GATES)
        sigma_out = edge_jitter(self.temp, self.vdd, OUT_GATES)
        carrier = 2 * math.pi * f0
        if not np.allclose(f_pump, f):
            raise NoiseError("the pump's .noise grid differs from the oscillator's")
        sources = {
            "vco": vco_free * rest,
            "dac_bias": dac_free * rest,
            "pump": s_pump * on_time / TREF * pump_gain,
            "r1": 4 * BOLTZMANN * temp_k * r1 * np.ones(f.size) * r1_gain,
            "reference": s_ref * passed,
            "divider_pfd": carrier ** 2 * 2 * sigma_fb ** 2 * TREF * passed,
            "buffer": carrier ** 2 * 2 * sigma_out ** 2 / f0 * np.ones(f.size),
        }
        total = sum(sources.values())
        judged = (f >= BAND[0] * (1 - 1e-9)) & (f <= BAND[1] * (1 + 1e-9))
        fj = f[judged]
        jitter = {key: jitter_s(fj, db(value[judged] / 2), f0) for key, value in sources.items()}
        jitter_total = jitter_s(fj, db(total[judged] / 2), f0)
        free = jitter_s(fj, db(vco_free[judged] / 2), f0)
        l_1mhz = float(np.interp(6.0, np.log10(f), db(vco_free / 2)))
        fom = l_1mhz - 20 * math.log10(f0 / 1e6) + 10 * math.log10(power / 1e-3)

        # spectra by source
        header = "f_hz,l_vco_free_dbc," + ",".join(f"l_{key}_dbc" for key in sources) + ",l_total_dbc"
        rows = [",".join(f"{x:.6g}" for x in [fj[k], db(vco_free[judged][k] / 2),
                                             *[db(value[judged][k] / 2) for value in sources.values()],
                                             db(total[judged][k] / 2)]) for k in range(fj.size)]
        (self.folder / f"noise_spectra{label}.csv").write_text(
            "# phase noise by source (estimate: ISF and .noise, written by pennant.noisebench)\n"
            + header + "\n" + "\n".join(rows) + "\n")

        print("# noise bench: every figure is an estimate (ISF from charge kicks in one transient, device")
        print("# noise from .noise at the cycle's bias points, loop from the linear model), not a simulated jitter")
        print(f"# oscillator {'with' if self.injection else 'without'} the N-path coupling, band {self.band}, "
              f"DAC {DAC_MID}, VCTRL {self.vctrl:.4f} V, ICP code {code}")
        print(f"f0_ghz = {f0 / 1e9:.5f}")
        print(f"band = {self.band}")
        print(f"vctrl_v = {self.vctrl:.5f}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
        print(f"kvlb_mhz_per_v = {k_vlb / 1e6:.2f}")
        print(f"icp_code = {code}")
        print(f"icp_ua = {icp * 1e6:.3f}")
        print(f"pump_on_ps = {on_time * 1e12:.2f}")
        print(f"# estimate: jitter 10 kHz..100 MHz at {f0 / 1e9:.4f} GHz, in the loop, by source")
        print(f"jitter_ps = {jitter_total * 1e12:.4f}")
        for key, value in jitter.items():
            print(f"jitter_ps_{key} = {value * 1e12:.4f}")
            print(f"share_pct_{key} = {100 * value ** 2 / jitter_total ** 2:.2f}")
        print(f"jitter_free_vco_ps = {free * 1e12:.4f}")
        print(f"vlb_noise_nv_rthz_10khz = {1e9 * math.sqrt(np.interp(4.0, np.log10(f), s_vlb)):.2f}")
        print(f"vlb_noise_nv_rthz_1mhz = {1e9 * math.sqrt(np.interp(6.0, np.log10(f), s_vlb)):.2f}")
        if self.vlb_filter:
            # the filter's resistor alone: 4kTR through its RC, dac7's own output resistance left out
            r = self.vlb_filter[0] * self.params.get("rscale", 1.0)
            c = self.vlb_filter[1] * self.params.get("cscale", 1.0)
            s_r = 4 * BOLTZMANN * temp_k * r / (1 + (2 * math.pi * f * r * c) ** 2)
            part = (2 * math.pi * k_vlb) ** 2 * s_r / (2 * math.pi * f) ** 2 * rest
            print(f"# study: VLB through {r / 1e3:.1f} kOhm and {c * 1e12:.2f} pF (pole {1e-3 / (2 * math.pi * r * c):.1f} kHz); "
                  "the resistor's part below is inside jitter_ps_dac_bias")
            print(f"vlb_filter_pole_khz = {1e-3 / (2 * math.pi * r * c):.2f}")
            print(f"jitter_ps_vlb_filter_r = {jitter_s(fj, db(part[judged] / 2), f0) * 1e12:.4f}")
        print(f"vco_scale = {self.scale}")
        print("# estimate: the free-running oscillator; P_vco is the vco subcircuit's own supply "
              "(rings, capbanks, N-path coupling and its output stage vco_out)")
        print(f"l_1mhz_dbc = {l_1mhz:.2f}")
        print(f"p_vco_mw = {power * 1e3:.4f}")
        print(f"vco_fom_db = {fom:.2f}")
        flicker_share = float(np.interp(6.0, np.log10(f), flicker / vco_free))
        print(f"flicker_share_1mhz_pct = {100 * flicker_share:.1f}")
        for name in KICK_CLASSES:
            h = np.array(isf[name]["h"]) * 1e-15
            print(f"isf_rms_rad_per_fc_{name} = {math.sqrt(np.mean(h ** 2)):.5g}")
            print(f"isf_dc_rad_per_fc_{name} = {np.mean(h):.5g}")
        for name, theta, h in linear:
            single = float(periodic_interp(theta, isf[name]["phases"], isf[name]["h"]))
            print(f"# linearity: {name} at phase {theta:.3f}, h(2q) {h * 1e-15:.5f} and h(q) {single * 1e-15:.5f} rad/fC")
        worst = linearity(isf, linear)

        # the extraction's own floor: a step read where no kick was, after the last kick's slot
        null, _ = phase_step(rising, falling, kicks[-1][3] + SLOT * period, period)
        print(f"isf_linearity_pct_of_rms = {100 * worst:.2f}")
        print(f"isf_null_step_mrad = {1e3 * null:.4f}")
        print(f"isf_kick_step_rms_mrad = {1e3 * self.kick_charge * math.sqrt(np.mean(np.concatenate([isf[n]['h'] for n in KICK_CLASSES]) ** 2)):.4f}")
        for key, value in self.parts.items():
            print(f"cpu_{key}_s = {value:.1f}")
        print(f"cpu_s = {self.cpu():.1f}")
        return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-injection", action="store_true", help="the bench's copy of the VCO with its coupling off")
    parser.add_argument("--vco-scale", type=int, default=1, metavar="K",
                        help="study: the bench's copy of the VCO's cells with K times the fins and capacitance")
    parser.add_argument("--vlb-filter", type=parse_filter, metavar="R,C",
                        help="study: R from dac7's VLB output to the VCO's VLB pin, C from that pin to VDD")
    args = parser.parse_args(argv)
    if args.vco_scale < 1:
        parser.error("--vco-scale takes a whole number from 1")
    blocks.run_bench(lambda: Bench(injection=not args.no_injection, scale=args.vco_scale, vlb_filter=args.vlb_filter).main(),
                     "noise", NoiseError, modelbench.TableError)


if __name__ == "__main__":
    main(sys.argv[1:])
