"""The noise bench: phase noise and jitter at 4.0 GHz by source, an estimate from the ISF and .noise."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import blocks, measure, model, modelbench, spice
from .blocks import CK_LOADS, DAC_MID, PIN_LOAD, ROOT, BlockError, bias, dac7, dcc, junctions, obuf, routes

F_TARGET = 4.0e9
N = 16
FREF = modelbench.FREF
TREF = 1 / FREF
BAND = (1e4, 1e8)  # integration band, Hz
BOLTZMANN = 1.380649e-23

# .noise grid: ten points a decade up to 1 GHz; the spectra are judged on 10 kHz..100 MHz
NOISE_START, NOISE_STOP, NOISE_POINTS = 1e4, 1e9, 10

# band search from a first guess by process; a band is kept when 4.0 GHz lies within half a
# band step (about 15 %) of its frequency at VPRE
BAND_GUESS = {"ss": 0, "tt": 3, "ff": 5}
HALF_STEP = 1.075
SWEEP_SETTLE = 12e-9  # band 1 at ss moved 0.22 % within 8..11 ns from power-up

# fast counts of the logic's loop-gain step (doc/logic.md): the first cell's output, f/2,
# counted over 64 REF cycles for N up to 18
COUNT_WINDOW = 64
GAINREF = 135

# ISF run
STEPS_A_CYCLE = 200
SETTLE = blocks.SETTLE + 1e-9
KICK_CLASSES = ("a1p", "a2p", "a3p")  # stage 1 (npf and nocg taps), stage 2 (injected), stage 3 (vco_out)
KICK_PHASES = 8  # a class
KICK_CHARGE = 3e-15  # C: a few % of a ring node's charge swing (the cells at 3x)
KICK_RISE, KICK_FLAT = 2e-12, 6e-12
MAX_GAP = 2 / 8  # cycles between a class's neighbouring kicks at most
LINEAR_PAIRS = ((0, 2), (1, 4), (2, 6), (2, 1))  # (class, phase) kicked again at twice the charge
SLOT = 8  # periods from one kick to the next
STEADY = 10  # periods from the settling to the first kick
BEFORE = (3.0, 0.25)  # periods before a kick: the edges the line is fitted to
AFTER = (5.0, 7.5)  # periods after a kick: the rings' relative phase has settled to about 2 %
STEP_BEFORE, STEP_SETTLE, STEP_WINDOW = 2.5e-9, 1e-9, 3e-9  # nbf's gain: windows around the ramp's start

# Every ring node takes its stage's ISF: an n side is its p side half a cycle later, and ring
# B's stages take ring A's at B's own measured lag. Without the coupling ring B never reaches
# CK, so its nodes weigh nothing.
INSTANTS = 8  # bias points a cycle
# The AC-coupled squarers (nocg, vco_out) and the output stage's cross-coupled pair leave
# gmin and source stepping without a solution at most held bias points; 1 GOhm from every
# node gives them one. ngspice adds no noise for rshunt (10 kOhm of it left a .noise output unchanged).
SHUNT = ".options rshunt=1e9"
RING_NODES = [f"{ring}{stage}{side}" for ring in "ab" for stage in "123" for side in "pn"]
INJECTION_NODES = ["iap", "ian", "ibp", "ibn"]  # the injection pairs' gates
HELD = RING_NODES + INJECTION_NODES
CLOCK_NODES = ["ck", "ckb"]  # held: the MOS capacitors on CK's loads are singular in DC
# The injection gates reach their instant's voltage through 1 kH (63 MOhm at 10 kHz), so the
# filters' resistors and the buffers' noise reach the injection pairs.
GATE_CHOKE = 1e3
GAIN_UNIT = 1e-15  # the sums' gains are h in rad/fC
COUPLING = ("xga", "xgb", "xfa", "xfb", "xia", "xib")  # nocg, npf, injbuf inside the vco
FLICKER_PARTS = ("1overf",)  # ngspice's name for every device's flicker part
NB_STEP = 20e-6  # A into each cell's nbf, which ramps about 1 mV/ns
NBF_NODES = [f"xvco.x{ring}{stage}.nbf" for ring in "ab" for stage in "123"]  # the mirror gates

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


def node_isf(isf, theta, lags=None):
    """h (rad/C) of every ring node at phase theta (cycles). A p side takes its stage's curve
    (isf['a1p'], ...), an n side the same curve half a cycle later, and ring B's stage s ring A's
    at B's lag lags[s] (cycles behind A); without lags ring B weighs nothing."""
    found = {}
    for ring in "ab":
        for stage in "123":
            curve = isf[f"a{stage}p"]
            for side, half in (("p", 0.0), ("n", 0.5)):
                node = f"{ring}{stage}{side}"
                if ring == "b" and lags is None:
                    found[node] = 0.0
                    continue
                shift = 0.0 if ring == "a" else lags[stage]
                found[node] = float(periodic_interp(theta - shift + half, curve["phases"], curve["h"]))
    return found


def isf_parts(phases, h, points=64):
    """rms of a stage's common part (h(theta) + h(theta + 1/2)) / 2, which common-mode noise
    (both sides of a node in phase) sees, and of its difference part (h(theta) - h(theta + 1/2)) / 2."""
    theta = np.arange(points) / points
    here, half = periodic_interp(theta, phases, h), periodic_interp(theta + 0.5, phases, h)
    return float(np.sqrt(np.mean(((here + half) / 2) ** 2))), float(np.sqrt(np.mean(((here - half) / 2) ** 2)))


def lag_cycles(reference, edges, period):
    """Circular mean lag (cycles, 0..1) of each edge behind the last reference edge before it."""
    reference, edges = np.asarray(reference, float), np.asarray(edges, float)
    angles = []
    for t in edges:
        before = reference[reference <= t]
        if before.size and t - before[-1] < 1.5 * period:
            angles.append(2 * math.pi * (t - before[-1]) / period)
    if len(angles) < 3:
        raise NoiseError(f"{len(angles)} edges to take a lag from, three or more needed")
    mean = np.mean(np.exp(1j * np.array(angles)))
    if abs(mean) < 0.95:
        raise NoiseError(f"the lag spreads over the cycle (circular mean {abs(mean):.3f}): the rings are not locked together")
    return float((np.angle(mean) / (2 * math.pi)) % 1.0)


def sum_lines(tag, sources, gains, scale=GAIN_UNIT):
    """Netlist lines making v(TAG) the sum of gains[k] times the current in each holding source
    (through a CCVS each, ns_SOURCE) or, for a source name starting with 'v(', its voltage:
    a chain of linear E sources, so the correlation between the terms is kept."""
    if len(sources) != len(gains) or not sources:
        raise NoiseError(f"{len(sources)} terms and {len(gains)} gains for the sum {tag}")
    lines, previous = [], "0"
    for k, (source, gain) in enumerate(zip(sources, gains)):
        if not math.isfinite(gain):
            raise NoiseError(f"the sum {tag}: gain of {source} is not finite")
        node = tag if k == len(sources) - 1 else f"{tag}_{k}"
        sense = source[2:-1] if source.startswith("v(") else f"ns_{source}"
        lines.append(f"E{tag}_{k} {node} {previous} {sense} 0 {gain * scale:.9g}")
        previous = node
    return lines


def sense_lines(sources):
    """A CCVS on each holding source Vh_NAME: v(ns_NAME) = i(Vh_NAME), the current the circuit pushes into the node."""
    return [f"Hs_{name} ns_{name} 0 Vh_{name} 1" for name in sources]


def ring_group(device):
    """Part of a device in the ring's sums: the coupling path (nocg, npf and injbuf inside the
    vco) or the oscillator."""
    path = device.lower().split(".")
    if "xvco" in path[:-1] and path[path.index("xvco") + 1] in COUPLING:
        return "coupling"
    return "vco"


def slow_group(device):
    """Part of a device in the slow node's noise: the NB filters' resistors, the VLB filter's
    resistor (vlbf's Rf), the vco's own devices, or VLB's source (DAC, bias and the rest)."""
    path = device.lower().split(".")
    inside = "xvco" in path[:-1]
    if inside and path[-1] == "rnb":
        return "nb_filter_r"
    if inside and path[-1] == "rf" and "xvf" in path:
        return "vlb_filter_r"
    return "vco" if inside else "dac_bias"


def read_noise_raw(path):
    """(f, {vector: density}) from an ngspice ASCII raw file of a .noise spectrum plot."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"cannot read noise spectra {path}: {error}") from None
    head, _, body = text.partition("\nValues:\n")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", head)
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+[^\n]*$", head.partition("\nVariables:\n")[2])
    if not (count and points and body) or len(names) != int(count[1]) or names[0].lower() != "frequency":
        raise NoiseError(f"{path} is not an ASCII raw file of a noise spectrum")
    width = len(names) + 1
    try:
        numbers = np.fromstring(body, sep=" ")
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if numbers.size != len(body.split()):
        raise NoiseError(f"{path}: a value is not a number")
    if numbers.size != width * int(points[1]) or int(points[1]) < 2:
        raise NoiseError(f"{path}: {numbers.size} numbers for {points[1]} points of {len(names)} variables: cut short or garbled")
    table = numbers.reshape(int(points[1]), width)
    if not np.all(np.isfinite(table)) or np.any(table[:, 1:] < 0):
        raise NoiseError(f"{path}: non-finite or negative densities")
    if not np.array_equal(table[:, 0], np.arange(int(points[1]))):
        raise NoiseError(f"{path}: the points are not numbered in order")
    # a device can list one part twice (BSIM-CMG's id, igd and igs): each copy is kept, as NAME#2
    vectors, seen = {}, {}
    for k, name in enumerate(names[1:]):
        name = name.lower()
        seen[name] = seen.get(name, 0) + 1
        vectors[name if seen[name] == 1 else f"{name}#{seen[name]}"] = table[:, k + 2]
    return table[:, 1], vectors


def device_parts(vectors, rel=1e-3):
    """(total PSD, {device: (white PSD, flicker PSD)}) from a .noise plot's vectors (densities):
    onoise_spectrum and each device's components (DEVICE_thermal, DEVICE_id, DEVICE_1overf, ...).
    The components, not the devices' own totals, must add up to onoise_spectrum."""
    if "onoise_spectrum" not in vectors:
        raise NoiseError("no onoise_spectrum in the noise plot")
    total = vectors["onoise_spectrum"] ** 2
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    prefixes = {name.rsplit("_", k)[0] for name in names for k in range(1, name.count("_") + 1)}
    devices = prefixes.intersection(names)
    parts = {}
    for name in names:
        if name in devices:
            continue
        owner = next((name.rsplit("_", k)[0] for k in range(1, name.count("_") + 1)
                      if name.rsplit("_", k)[0] in devices), None)
        if owner is None:
            raise NoiseError(f"noise vector {name} belongs to no device")
        white, flicker = parts.setdefault(owner[7:], [np.zeros(total.size), np.zeros(total.size)])
        (flicker if name[len(owner) + 1:].split("#")[0] in FLICKER_PARTS else white)[:] += vectors[name] ** 2
    if not parts:
        raise NoiseError("no device's noise in the noise plot: ptspersum missing")
    summed = sum(w + fl for w, fl in parts.values())
    if not np.allclose(summed, total, rtol=rel, atol=0):
        worst = float(np.max(np.abs(summed / np.maximum(total, 1e-300) - 1)))
        raise NoiseError(f"the devices' noise components add up to the total only within {100 * worst:.2f} %")
    return total, {device: (white, flicker) for device, (white, flicker) in parts.items()}


def cyclo_spectrum(f, instants, group):
    """One-sided S (unit^2/Hz, over (2 pi f)^2: rad^2/Hz for a phase rate) by group from the
    weighted sum's device parts at each instant of the cycle, [{device: (white, flicker)}].
    White noise is cyclostationary: its power averages over the cycle. A slow source (flicker)
    sees the cycle's mean of its transfer, (mean h)^2, which the magnitudes alone bound from
    above: (mean |h|)^2, taken here, exact when a device's transfer keeps its sign. Returns
    {group: (white, flicker)}."""
    f = np.asarray(f, float)
    omega2 = (2 * math.pi * f) ** 2
    if not instants:
        raise NoiseError("no instants")
    devices = set(instants[0])
    found = {}
    for parts in instants:
        if set(parts) != devices:
            raise NoiseError("the instants' noise plots list different devices")
    for device in devices:
        key = group(device)
        white = np.mean([parts[device][0] for parts in instants], axis=0)
        flicker = np.mean([np.sqrt(parts[device][1]) for parts in instants], axis=0) ** 2
        if white.shape != f.shape:
            raise NoiseError(f"{device}: {white.size} noise points for {f.size} frequencies")
        sums = found.setdefault(key, [np.zeros(f.size), np.zeros(f.size)])
        sums[0] += white / omega2
        sums[1] += flicker / omega2
    return {key: (white, flicker) for key, (white, flicker) in found.items()}


def widest_gap(phases):
    """The widest gap (cycles) between neighbouring phases on the cycle."""
    phases = np.sort(np.mod(np.asarray(phases, float), 1.0))
    if phases.size < 2:
        raise NoiseError(f"{phases.size} phase(s): no gap to judge")
    return float(np.max(np.diff(np.concatenate([phases, [phases[0] + 1.0]]))))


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


# ---- the bench -----------------------------------------------------------------------------
def vco_ports(text):
    """The vco subcircuit's ports (upper case) as ip/top/vco.sp lists them."""
    found = re.search(r"(?mi)^\.subckt vco ([^\n]+)$", text)
    if not found:
        raise BlockError("ip/top/vco.sp holds no .subckt vco line")
    return found[1].upper().split()


def vco_copy(injection=True):
    """ip/top/vco.sp as subcircuit vco, and again as vco_probe with the twelve ring nodes and
    the four injection gates as ports; without injection each injection buffer takes one filter
    output on both inputs, so its outputs carry the common mode and no signal."""
    text = (ROOT / "ip/top/vco.sp").read_text()
    if not injection:
        text, count = re.subn(r"(?m)^(XI[AB] )(f[ab]p) f[ab]n ", r"\1\2 \2 ", text)
        if count != 2:
            raise BlockError(f"found {count} injection buffers in ip/top/vco.sp, not 2")
    head = re.search(r"(?mi)^\.subckt vco [^\n]+$", text)
    if not head or ".ends vco" not in text:
        raise BlockError("ip/top/vco.sp holds no .subckt vco ... .ends vco")
    probe = text.replace(head[0], head[0].replace(" vco ", " vco_probe ", 1) + " " + " ".join(HELD))
    probe = probe.replace(".ends vco", ".ends vco_probe")
    note = "* the bench's copy of ip/top/vco.sp" + ("" if injection else ", injection buffers' inputs joined")
    return f"{note}\n{text}\n{probe}\n"


class Bench(modelbench.Bench):
    def __init__(self, injection=True):
        super().__init__()
        self.injection = injection
        self.kick_charge = KICK_CHARGE
        self.temp = float(blocks.environment("SIGNOFF_TEMP"))
        self.process = blocks.environment("SIGNOFF_PROCESS")
        self.copy = self.folder / ("vco_noinj.sp" if not injection else "vco_copy.sp")
        self.copy.write_text(vco_copy(injection))
        self.ports = vco_ports((ROOT / "ip/top/vco.sp").read_text())
        if "nbf" not in (ROOT / "ip/vco_cell.sp").read_text() or "Xvf " not in (ROOT / "ip/top/vco.sp").read_text():
            raise BlockError("the bench takes the VCO's bias filters (nbf in vco_cell, Xvf in vco): not found")
        self.parts = {}

    @staticmethod
    def levels(band, dac=DAC_MID, ndiv=16, icp=blocks.ICP_CODE):
        """The lock state's control levels: FBYP low, the VCO's bias filters active."""
        bits = modelbench.Bench.levels(band, dac, ndiv, icp)
        if "fbyp" in bits:
            bits["fbyp"] = 0
        return bits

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
Xvco {self.vco_nets()}{ports} {cell}
{CK_LOADS}
{obuf(self.use("obuf"))}
{dcc(self.use("dcc"))}
Cpin clk_out 0 {PIN_LOAD}
{routes({"ck", "ckb", "vlb", "nbias", "pbias", "icpref", "trim", "vctrl"})}"""

    def vco_nets(self):
        """The deck's nets on the vco's ports, in its own order."""
        nets = {"VCTRL": "vctrl", "VLB": "vlb", "FBYP": "fbyp", "B0": "b0", "B1": "b1", "B2": "b2", "CK": "ck",
                "CKB": "ckb", "VDD": "vddv", "VSS": "0"}
        unknown = [port for port in self.ports if port not in nets]
        if unknown:
            raise BlockError(f"the vco's ports {unknown} have no net in the noise bench")
        return " ".join(nets[port] for port in self.ports)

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
        step_at = kicks[-1][3] + SLOT * period + STEP_BEFORE
        stop = step_at + STEP_SETTLE + STEP_WINDOW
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
        saved = (["v(a3p)", "v(a3n)", "v(vlb)", "i(vvco)"] + [f"v({node})" for node in HELD if node not in ("a3p", "a3n")]
                 + [f"v({node})" for node in CLOCK_NODES + NBF_NODES])
        # the gain step goes into every cell's nbf at once
        steps = "\n".join(f"Inb{k} 0 {node} PWL(0 0 {step_at:.6e} 0 {step_at + 100e-12:.6e} {NB_STEP:.3e})"
                          for k, node in enumerate(NBF_NODES))
        kick = ".ic v(a1p)=0.52 v(a1n)=0.48 v(b2p)=0.48 v(b2n)=0.52"
        deck = f"""{self.deck_common(self.band)}
Vc vc_s 0 {self.vctrl:.6g}
Rc vc_s vctrl {blocks.VC_R}
Cc vctrl 0 {blocks.VC_C}
{chr(10).join(sources)}
{steps}
{kick}
{self.filter_ic("xvco")}
{self.reference_ic("", with_pump=False)}
{self.dcc_ic("")}
{self.supplies_ic(self.band)}
.ic v(vctrl)={self.vctrl:.6g} v(vc_s)={self.vctrl:.6g} v(vddv)={self.vdd:.6g}
.options method=trap
.control
save {" ".join(saved)}
tran 0.1p {stop:.6e} 0 {period / STEPS_A_CYCLE:.4e} uic
wrdata {name}.txt {" ".join(saved)}
echo {spice.DONE}
.endc"""
        self.run(deck, name, 60)
        columns = measure.read_columns(self.folder / f"{name}.txt", [s[2:-1] for s in saved])
        columns["nbf"] = (columns[NBF_NODES[0]][0], np.mean([columns[node][1] for node in NBF_NODES], axis=0))
        return kicks, step_at, stop, columns

    def noise_run(self, values, gains):
        """.noise at each instant of the weighted sum of the ring nodes' held currents (gains: one
        {node: h in rad/C} an instant), with the injection gates free on the grid; then, at the
        first instant, of the slow node (v(slow), the sum of the six cells' nbf) with the holds on
        nbf and VLB released. Every plot keeps each device's part. Returns ([{device: (white, flicker)}]
        an instant, f, {device: (white, flicker)} of the slow node); densities squared."""
        name = "noise_ops" if self.injection else "noise_ops_noinj"
        fixed = RING_NODES + CLOCK_NODES
        held = [f"Vh_{node} {node} 0 {values[node][0]:.6g} ac 1" for node in fixed]
        held += [f"Vh_{node} {node}_h 0 {values[node][0]:.6g}\nLh_{node} {node}_h {node} {GATE_CHOKE:g}"
                 for node in INJECTION_NODES]
        # VLB and the mirror gates held in the ring's sums: their noise is the slow node's
        held += [f"Vh_vlb vlb_h 0 {values['vlb'][0]:.6g}", "Rh_vlb vlb vlb_h 1m"]
        held += [f"Vh_nbf{k} nbf{k}_h 0 {values[node][0]:.6g}\nRh_nbf{k} {node} nbf{k}_h 1m"
                 for k, node in enumerate(NBF_NODES)]
        release = ["alter rh_vlb = 1e12"] + [f"alter rh_nbf{k} = 1e12" for k in range(len(NBF_NODES))]
        slow_lines = sum_lines("slow", [f"v({node})" for node in NBF_NODES], [1.0] * len(NBF_NODES), scale=1.0)
        sums = []
        for j, gain in enumerate(gains):
            sums += sum_lines(f"ph{j}", RING_NODES, [gain[node] for node in RING_NODES])
        grid = f"dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1"  # 1: each device's part kept
        lines, plot = ["set filetype=ascii"], 0
        for j in range(len(gains)):
            lines += [f"alter vh_{node} dc = {values[node][j]:.6g}" for node in fixed + INJECTION_NODES]
            plot += 2
            lines += [f"noise v(ph{j}) vh_a1p {grid}", f"setplot noise{plot - 1}", f"write {name}_i{j}.raw"]
        lines += [f"alter vh_{node} dc = {values[node][0]:.6g}" for node in fixed + INJECTION_NODES]
        plot += 2
        lines += release + [f"noise v(slow) vh_a1p {grid}", f"setplot noise{plot - 1}", f"write {name}_slow.raw"]
        deck = f"""{self.deck_common(self.band)}
Vhc vctrl 0 {self.vctrl:.6g}
{chr(10).join(held)}
{chr(10).join(sense_lines(RING_NODES))}
{chr(10).join(sums)}
{chr(10).join(slow_lines)}
{SHUNT}
.control
{chr(10).join(lines)}
echo {spice.DONE}
.endc"""
        self.run(deck, name, 30)
        instants, f = [], None
        for j in range(len(gains)):
            fj, vectors = read_noise_raw(self.folder / f"{name}_i{j}.raw")
            if f is not None and (fj.shape != f.shape or not np.allclose(fj, f)):
                raise NoiseError(f"instant {j}: its .noise grid differs from the first's")
            f = fj
            instants.append(device_parts(vectors)[1])
        fs, vectors = read_noise_raw(self.folder / f"{name}_slow.raw")
        if fs.shape != f.shape or not np.allclose(fs, f):
            raise NoiseError("the slow node's .noise grid differs from the ring's")
        return instants, f, device_parts(vectors)[1]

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
        kicks, step_at, stop, waves = self.timed("isf", self.isf_run, period)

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

        # A drift bunches the kicks in phase and leaves the curve unsampled between them (a run
        # whose VLB filter started 0.29 V above VDD drifted 1.8 % and left a gap of 0.31 cycles).
        for name in KICK_CLASSES:
            gap = widest_gap(isf[name]["phases"])
            if gap > MAX_GAP:
                raise NoiseError(f"class {name}: its kicks leave {gap:.3f} cycles unsampled, more than {MAX_GAP}")

        # ring B's lag behind ring A, stage by stage, in the steady cycles
        lags = None
        if self.injection:
            lags = {}
            for stage in "123":
                edges = {}
                for ring in "ab":
                    tr, vr = waves[f"{ring}{stage}p"]
                    edges[ring] = measure.crossings(tr, vr - np.interp(tr, *waves[f"{ring}{stage}n"]), 0.0)
                    edges[ring] = edges[ring][(edges[ring] > SETTLE) & (edges[ring] < first - period)]
                lags[stage] = lag_cycles(edges["a"], edges["b"], period)

        # bias points: INSTANTS phases of one steady cycle, before the first kick
        t0 = steady[-2]
        instants = np.arange(INSTANTS) / INSTANTS
        times = t0 + instants * period
        values = {node: np.interp(times, *waves[node]) for node in HELD + CLOCK_NODES}
        window = (t >= steady[0]) & (t <= steady[-1])
        values |= {node: [float(np.mean(waves[node][1][window]))] for node in ["vlb"] + NBF_NODES}
        gains = [node_isf(isf, theta, lags) for theta in instants]
        current = waves["vvco"][1][window]
        power = self.vdd * float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(t[window])) / (t[window][-1] - t[window][0]))
        ring_parts, f, slow_parts = self.timed("noise", self.noise_run, values, gains)

        # the oscillator's gain from the cells' nbf, from the step at the end
        def window_rate(start, end):
            edges = rising[(rising >= start) & (rising <= end)]
            if edges.size < 5:
                raise NoiseError(f"{edges.size} rising edges in {start * 1e9:.2f}..{end * 1e9:.2f} ns")
            return (edges.size - 1) / (edges[-1] - edges[0])

        def window_mean(start, end):
            tv, v = waves["nbf"]
            inside = (tv >= start) & (tv <= end)
            return float(np.mean(v[inside]))

        before = (step_at - STEP_BEFORE, step_at)
        after = (step_at + STEP_SETTLE, step_at + STEP_SETTLE + STEP_WINDOW)
        dv = window_mean(*after) - window_mean(*before)
        k_slow = (window_rate(*after) - window_rate(*before)) / dv
        # all six nbf moved together: one cell's gain is a sixth (the cells' resistors are independent)
        k_cell = k_slow / len(NBF_NODES)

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

        # free-running oscillator by part, one-sided S_phi in rad^2/Hz
        ring = cyclo_spectrum(f, ring_parts, ring_group)
        ring = {key: (white / GAIN_UNIT ** 2, flicker / GAIN_UNIT ** 2) for key, (white, flicker) in ring.items()}
        slow = {key: ((2 * math.pi * k_cell) ** 2 * white, (2 * math.pi * k_cell) ** 2 * flicker)
                for key, (white, flicker) in cyclo_spectrum(f, [slow_parts], slow_group).items()}
        zero = (np.zeros(f.size), np.zeros(f.size))
        free = {"vco": tuple(ring.get("vco", zero)[k] + slow.get("vco", zero)[k] for k in (0, 1)),
                "coupling": ring.get("coupling", zero)}
        extra = set(ring) - {"vco", "coupling"}
        if extra:
            raise NoiseError(f"ring parts {sorted(extra)} have no source")
        for key in ("nb_filter_r", "vlb_filter_r", "dac_bias"):
            if key in slow:
                free[key] = slow[key]
        vco_keys = [key for key in free if key != "dac_bias"]  # the vco subcircuit's own
        vco_free = sum(free[key][0] + free[key][1] for key in vco_keys)
        flicker_free = sum(free[key][1] for key in vco_keys)
        if not np.all(vco_free > 0):
            raise NoiseError("the oscillator's estimate is not positive at every frequency")

        rest, passed, pump_gain, r1_gain = loop_shapes(f, icp, r1, c1, c2, kvco)
        temp_k = self.temp + 273.15
        s_ref = 2 * 10 ** (REF_FLOOR_DBC / 10) * N ** 2 * np.ones(f.size)
        sigma_fb = edge_jitter(self.temp, self.vdd, FB_GATES)
        sigma_out = edge_jitter(self.temp, self.vdd, OUT_GATES)
        carrier = 2 * math.pi * f0
        if not np.allclose(f_pump, f):
            raise NoiseError("the pump's .noise grid differs from the oscillator's")
        sources = {key: (white + flicker) * rest for key, (white, flicker) in free.items()}
        sources |= {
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
        free_jitter = jitter_s(fj, db(vco_free[judged] / 2), f0)
        l_1mhz = float(np.interp(6.0, np.log10(f), db(vco_free / 2)))
        with_vlb = vco_free + sum(free["dac_bias"]) if "dac_bias" in free else vco_free
        l_1mhz_vlb = float(np.interp(6.0, np.log10(f), db(with_vlb / 2)))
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
              f"DAC {DAC_MID}, VCTRL {self.vctrl:.4f} V, ICP code {code}"
              + ", bias filters active (FBYP low)")
        print(f"f0_ghz = {f0 / 1e9:.5f}")
        print(f"band = {self.band}")
        print(f"vctrl_v = {self.vctrl:.5f}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
        print(f"knbf_mhz_per_v = {k_slow / 1e6:.2f}")
        if lags:
            print("# ring B's lag behind ring A by stage (cycles): " + ", ".join(f"{lags[s]:.4f}" for s in "123"))
        print(f"icp_code = {code}")
        print(f"icp_ua = {icp * 1e6:.3f}")
        print(f"pump_on_ps = {on_time * 1e12:.2f}")
        print(f"# estimate: jitter 10 kHz..100 MHz at {f0 / 1e9:.4f} GHz, in the loop, by source")
        print(f"jitter_ps = {jitter_total * 1e12:.4f}")
        for key, value in jitter.items():
            print(f"jitter_ps_{key} = {value * 1e12:.4f}")
            print(f"share_pct_{key} = {100 * value ** 2 / jitter_total ** 2:.2f}")
        print(f"jitter_free_vco_ps = {free_jitter * 1e12:.4f}")
        slow_psd = sum(white + flicker for white, flicker in slow_parts.values())
        for decade, label in ((4.0, "10khz"), (6.0, "1mhz")):
            density = math.sqrt(np.interp(decade, np.log10(f), slow_psd))
            print(f"nbf_sum_noise_nv_rthz_{label} = {1e9 * density:.2f}")
        print("# estimate: the free-running oscillator; P_vco is the vco subcircuit's own supply "
              "(rings, capbanks, N-path coupling and its output stage vco_out)")
        print(f"l_1mhz_dbc = {l_1mhz:.2f}")
        print(f"l_1mhz_with_vlb_dbc = {l_1mhz_vlb:.2f}")
        print(f"p_vco_mw = {power * 1e3:.4f}")
        print(f"vco_fom_db = {fom:.2f}")
        print("# flicker: each device's part bounded from above by the cycle's mean of its magnitude")
        print(f"flicker_share_1mhz_pct = {100 * float(np.interp(6.0, np.log10(f), flicker_free / vco_free)):.1f}")
        bounded = sum(flicker for _, flicker in ring.values())  # the ring's; the slow node's is exact
        low = total - bounded * rest
        white_l = float(np.interp(6.0, np.log10(f), db((vco_free - bounded) / 2)))
        print(f"# the oscillator's flicker at its lower bound (none): jitter {jitter_s(fj, db(low[judged] / 2), f0) * 1e12:.4f} ps, "
              f"L(1 MHz) {white_l:.2f} dBc/Hz")
        coupling_1mhz = float(np.interp(6.0, np.log10(f), sum(free["coupling"]) / vco_free))
        print(f"coupling_share_l_1mhz_pct = {100 * coupling_1mhz:.1f}")
        for name in KICK_CLASSES:
            common, difference = isf_parts(isf[name]["phases"], isf[name]["h"])
            print(f"isf_common_pct_of_difference_{name[:2]} = {100 * common / difference:.1f}")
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
    args = parser.parse_args(argv)
    blocks.run_bench(lambda: Bench(injection=not args.no_injection).main(),
                     "noise", NoiseError, modelbench.TableError)


if __name__ == "__main__":
    main(sys.argv[1:])
