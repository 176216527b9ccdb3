"""The model bench: block tables at the corner and both temperature ends, and the loop model on them."""

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from pennant import blocks, closedloop, cosim, dacbench, measure, model, netlist, spice
from pennant.blocks import DAC_MID, TMAX, BlockError

FREF = 250e6
TREF = 1 / FREF
TEMPS = (-40.0, 125.0)
TAPS = {"vl": 0.27 / 0.7, "vpre": 0.35 / 0.7, "vh": 0.43 / 0.7}  # cp's ladder, ratios of VDD
VCTRL_LEVELS = (0.0, 0.2, "vl", "vpre", "vh", 0.5, "vdd")
DAC_ENDS = (0, 127)
PUMP_STEP = 0.025  # V, 0..VDD
PUMP_CODE = 3
# preset, detector and comparator runs
PRESET_STOP = 150e-9  # C1 settles through the preset in about 50 ns at ss
PRESET_TMAX = 200e-12  # an RC transient with static gates: no edge to resolve
PRESET_SHARE = 0.02  # settled within this share of the start's distance from the final level
PFD_SKEW = 50e-12  # REF leads in the first cycle, FB in the second
TRIP_SPAN = 0.009  # V past the ideal threshold, where a trip must have come
TRIP_START = 0.001  # V short of the ideal threshold, where a ramp starts
TRIP_STEP = 0.0005  # V a REF cycle: each trip is good to a quarter of it
TRIP_HOLD = 2  # REF cycles at the start of each ramp
# 5 ps gave the same trips to 1 uV at tt for 2.5x the CPU. 50 ps stopped on REF's edge at tt,
# and 20 ps at ff/-40 C near a trip, unless every node has 1 fF (cshunt, as func_wcomp has it).
TRIP_TMAX = 20e-12
ICP_CODES = range(8)
DIVIDER_N = (12, 18)  # the rows' ends
TABLE_JOBS = 4  # oscillator runs of a table side by side
DIVIDER_FIN = 4.5e9
COLD_N = (12, 16, 18)
N_ROWS = range(12, 19)
RAMP_N = 16
R3_POINTS = 5  # cold starts across one band step
FAR_LOCK = 0.140  # V from VPRE of the far starts (far_lock takes what the window check lets)
EDGE_MARGIN = 0.003  # V inside the preset's tap: about 1.5 counts of the window check at N = 16
RAMP_LOCK_V = 0.49  # V, 140 mV above VPRE: a lock that tracking must pull inside VH (22..50 codes)

# FBYP's fall: vlbf and one vco_cell from their bypassed operating point, FBYP falling, each
# filter node's step from before to after. The pair of oscillator transients this replaces (FBYP
# held and falling) took 700..1000 CPU-s a corner (doc/notes/model.md).
FBYP_FALL = 4e-9
FBYP_GAP = 1e-9  # from FBYP's fall to the window after it
FBYP_WINDOW = 2e-9  # each node's mean before and after the fall
FBYP_SETTLED_V = 1e-6  # largest change of a node's mean between the two windows before the fall
FBYP_EDGE = 20e-12
FBYP_SPAN_V = 1e-3  # least DC change of a node between DAC 64 and BYPASS_CODE for a gain
# the filters bypassed: VLB stepped from DAC 64's level to the half step's (code 32)
BYPASS_CODE = 32
BYPASS_AT = 10e-9
BYPASS_STOP = 2.5e-6  # over ten of NB's bypassed time constants at ss

# table runs
SETTLE_FIRST = 7e-9  # the coupled rings' start rings for about 8 ns at ss (doc/notes/model.md)
SETTLE_VCTRL = 0.8e-9  # after a step of VCTRL alone
SETTLE_STEP = 1.3e-9  # after a step of VLB or band
PERIODS = 4.5  # a window's length, in periods of the frequency expected there
WINDOW = 1.5e-9  # bands 0..2 while no frequency is known: 4.5 periods down to 3 GHz
WINDOW_SLOW = 2.65e-9  # bands 3..7: 4.5 periods down to 1.7 GHz
DRIFT_LIMIT = 4e-3  # largest change of frequency from the first to the last periods of a window
VC_DRIVE = "100"  # VCTRL source resistance: C2 holds VCTRL far more firmly in the loop
VLB_R, VLB_C = "200", "1p"  # VLB drive in place of dac7, whose output node has 1 pF to VDD


class TableError(Exception):
    """A table measurement or a case that can't give its figure."""


LOOP_ERRORS = (BlockError, spice.SpiceError, measure.MeasureError, netlist.NetlistError)


# ---- measurement code ------------------------------------------------------------------------
def settled_frequency(t, v, level, start, end, limit=DRIFT_LIMIT):
    """(frequency over [start, end], relative change from its first to its last periods); fails
    past `limit`, and on fewer than four rising edges or a waveform that stops short of end."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 2 or t[-1] < end - 1e-12:
        raise measure.MeasureError(f"the waveform ends before {end * 1e9:.3f} ns")
    inside = (t >= start) & (t <= end)
    edges = measure.crossings(t[inside], v[inside], level)
    if edges.size < 4:
        raise measure.MeasureError(f"only {edges.size} rising edges in {start * 1e9:.2f}..{end * 1e9:.2f} ns: "
                                   "the clock is not running or the window is too short")
    periods = np.diff(edges)
    half = periods.size // 2
    drift = periods[:half].mean() / periods[-half:].mean() - 1
    if abs(drift) > limit:
        raise TableError(f"not settled in {start * 1e9:.2f}..{end * 1e9:.2f} ns: "
                         f"{1 / periods[:half].mean() / 1e9:.4f} then {1 / periods[-half:].mean() / 1e9:.4f} GHz")
    return float(periods.size / (edges[-1] - edges[0])), float(drift)


def node_step(t, v, fall, gap=FBYP_GAP, window=FBYP_WINDOW):
    """Mean of v over the window from `gap` after the fall less its mean over the window just
    before it (V)."""
    return window_mean(t, v, fall + gap, fall + gap + window) - window_mean(t, v, fall - window, fall)


def window_mean(t, v, start, end):
    t, v = np.asarray(t, float), np.asarray(v, float)
    inside = (t >= start) & (t <= end)
    if t.size < 2 or t[0] > start + 1e-12 or t[-1] < end - 1e-12 or np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"no waveform over {start * 1e9:.2f}..{end * 1e9:.2f} ns")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def kick_share(kick, level_from, level_to, f_from, f_to, least=FBYP_SPAN_V):
    """Relative step of f from a filter node's step `kick` (V), by the node's DC levels and f at
    two DAC codes (from, to): (f_to / f_from - 1) * kick / (level_to - level_from)."""
    values = np.array([kick, level_from, level_to, f_from, f_to], float)
    if not np.all(np.isfinite(values)) or f_from <= 0 or f_to <= 0:
        raise TableError(f"FBYP's step: a level or frequency is missing or not positive ({values})")
    span = level_to - level_from
    if abs(span) < least:
        raise TableError(f"FBYP's step: the node moves {span * 1e3:+.3f} mV between the two codes, "
                         f"under {least * 1e3:g} mV, too little for a gain")
    return (f_to / f_from - 1) * kick / span


def node_drift(t, v, fall, window=FBYP_WINDOW):
    """Mean of v over the window before the fall less its mean over the window before that (V)."""
    return window_mean(t, v, fall - window, fall) - window_mean(t, v, fall - 2 * window, fall - window)


def filters_ic(prefix, vlb, nb, middle):
    """.ic lines that start the VCO's bias filters at VLB and at a cell's NB, and the N-path
    filters at the rings' balanced level."""
    pairs = [f"v({prefix}.vlbf)={vlb:.9g}"]
    pairs += [f"v({prefix}.{cell}.{node})={nb:.9g}" for cell in blocks.VCO_CELLS for node in ("nb", "nbf")]
    pairs += [f"v({node.replace('xvco', prefix, 1)})={middle:.9g}" for node in dacbench.NPATH_NODES]
    return blocks.ic_lines(pairs)


def table_frequency(t, v, level, start, end, label):
    """A table point's settled frequency, for blocks.sized_frequencies."""
    try:
        return settled_frequency(t, v, level, start, end)[0]
    except TableError as error:
        raise TableError(f"{label}: {error}") from None


def pulse_width(t, v, level, start, end):
    """Width (s) of the first pulse above level that rises and falls inside [start, end]."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise TableError(f"no waveform in {start * 1e9:.2f}..{end * 1e9:.2f} ns")
    rises = measure.crossings(t[inside], v[inside], level)
    falls = measure.crossings(t[inside], v[inside], level, rising=False)
    if rises.size == 0 or not np.any(falls > rises[0]):
        raise TableError(f"no whole pulse in {start * 1e9:.2f}..{end * 1e9:.2f} ns")
    return float(falls[falls > rises[0]][0] - rises[0])


def reset_width(up, dn, skew):
    """The detector's reset pulse from one comparison: the shorter of UP and DN. The leading
    input's pulse must be the longer one by the skew (within a quarter and 5 ps), or the
    detector is phase-blind and the figure means nothing; skew > 0 when REF leads."""
    difference = up - dn
    if np.sign(difference) != np.sign(skew) or abs(difference - skew) > 0.25 * abs(skew) + 5e-12:
        raise TableError(f"UP {up * 1e12:.1f} ps and DN {dn * 1e12:.1f} ps do not differ by the "
                         f"{skew * 1e12:+.0f} ps of the inputs")
    return min(up, dn)


def trip_level(vin, decided, rising):
    """Input level at which a clocked comparator's output first changes from its start state:
    the mean of the inputs at the last edge before the change and the first after it. vin is
    the input at each clock edge, decided the output after it (0/1); rising says which way the
    output goes. Fails when it starts in the wrong state or never changes."""
    vin, decided = np.asarray(vin, float), np.asarray(decided, int)
    if vin.size < 2 or vin.shape != decided.shape:
        raise TableError("a trip needs two or more matching samples")
    start, end = (0, 1) if rising else (1, 0)
    if decided[0] != start:
        raise TableError(f"the output starts at {decided[0]}, not {start}: the ramp starts past the trip")
    changed = np.flatnonzero(decided == end)
    if changed.size == 0:
        raise TableError(f"the output never changed over {vin.min():.4f}..{vin.max():.4f} V")
    k = changed[0]
    return float((vin[k - 1] + vin[k]) / 2)


def comparator_figures(hi_up, hi_down, lo_down, lo_up):
    """(VH centre, VL centre, hysteresis of HI, hysteresis of LO) from the four trips: HI rises
    at VH + h/2 and falls at VH - h/2, LO rises (VCTRL falling) at VL - h/2 and falls at VL + h/2."""
    hyst_hi, hyst_lo = hi_up - hi_down, lo_up - lo_down
    if not (hyst_hi > 0 and hyst_lo > 0):
        raise TableError(f"hysteresis {hyst_hi * 1e3:.2f} mV (HI) and {hyst_lo * 1e3:.2f} mV (LO): "
                         "a trip that comes before its return is not a hysteresis")
    return (hi_up + hi_down) / 2, (lo_up + lo_down) / 2, hyst_hi, hyst_lo


def settle_time(t, v, share):
    """Time after which v stays within share of its start's distance from its last value."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 3 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise TableError("a settling waveform needs three or more finite points")
    band = share * abs(v[0] - v[-1])
    if band <= 0:
        raise TableError("the waveform does not move")
    outside = np.flatnonzero(np.abs(v - v[-1]) > band)
    if outside.size == 0:
        return float(t[0])
    k = outside[-1]
    if k + 1 >= t.size:
        raise TableError("the waveform has not settled by its end")
    # interpolate the last exit from the band
    d0, d1 = abs(v[k] - v[-1]) - band, abs(v[k + 1] - v[-1]) - band
    return float(t[k] + d0 / (d0 - d1) * (t[k + 1] - t[k]))


def preset_model_settle(rpre, tap, r1, c1, c2, share=PRESET_SHARE, stop=None):
    """Settling time of model.Filter's preset from 0 V on both nodes: the later of C2's node
    (VCTRL) and C1's node, with settle_time's rule."""
    network = model.Filter(r1, c1, c2, rpre)
    stop = stop or 20 * rpre * (c1 + c2)
    t = np.linspace(0, stop, 4001)
    nodes = np.array([network.propagate(0.0, 0.0, 0.0, dt, tap)[:2] for dt in t])
    return max(settle_time(t, nodes[:, 1], share), settle_time(t, nodes[:, 0], share))


def fit_preset_ohm(measured_s, tap, r1, c1, c2, share=PRESET_SHARE):
    """The preset resistance (ohm) for which the model settles in measured_s."""
    if not measured_s > 0:
        raise TableError(f"a preset settling time of {measured_s} s can't be fitted")
    low, high = 1.0, 1e5
    gap = [preset_model_settle(r, tap, r1, c1, c2, share) - measured_s for r in (low, high)]
    if gap[0] > 0 or gap[1] < 0:
        raise TableError(f"no preset resistance in {low:g}..{high:g} ohm settles in {measured_s * 1e9:.2f} ns")
    return float(brentq(lambda r: preset_model_settle(r, tap, r1, c1, c2, share) - measured_s, low, high, rtol=1e-4))


def drift_pct(tables, band, n, low, high):
    """|f(high)/f(low) - 1| in % at DAC 64 and the VCTRL where N locks at the low end (or VPRE)."""
    target = n * tables.fref_hz
    try:
        vctrl, _ = tables.lock_point(band, tables.dac_ref, target, low)
    except model.TableRangeError:
        vctrl = tables.tap(0, low)
    return abs(tables.vco(band, tables.dac_ref, vctrl, high)[0] / tables.vco(band, tables.dac_ref, vctrl, low)[0] - 1) * 100


def edge_choice(tables):
    """(label, from, to, band, lock VCTRL, drift %) of the ramp that drives VCTRL out of its
    window fastest from a lock at the window's edge. Only an end band can hold a lock at an
    edge (band 0 near VH with its target above it at VPRE, band 7 near VL); the ramp goes the
    way in which its drift moves VCTRL toward that edge."""
    low, high = tables.temps_c[0], tables.temps_c[-1]
    best = None
    for label, start, end in (("up", low, high), ("down", high, low)):
        for band, tap, toward in ((0, 2, -1), (7, 1, +1)):
            vctrl = tables.tap(tap, start) + toward * EDGE_MARGIN
            drift = tables.vco(band, tables.dac_ref, vctrl, end)[0] / tables.vco(band, tables.dac_ref, vctrl, start)[0] - 1
            # band 0 needs f to fall (VCTRL rises toward VH), band 7 to rise
            if drift * toward > 0 and (best is None or abs(drift) > abs(best[5]) / 100):
                best = (label, start, end, band, vctrl, abs(drift) * 100)
    if best is None:
        raise TableError("no end band drifts toward its window edge either way")
    return best


def far_ramp_choice(tables, lock_v=RAMP_LOCK_V):
    """(label, from, to) of the ramp from a lock at lock_v: the way in which the band nearest
    RAMP_N's target at VPRE slows at fixed codes, so that the drift pushes VCTRL further up."""
    low, high = tables.temps_c[0], tables.temps_c[-1]
    vpre = tables.tap(0, low)
    band = nearest_band([tables.vco(b, tables.dac_ref, vpre, low)[0] for b in range(8)], RAMP_N * tables.fref_hz)
    drift = tables.vco(band, tables.dac_ref, lock_v, high)[0] / tables.vco(band, tables.dac_ref, lock_v, low)[0] - 1
    tag = f"from_{lock_v * 1000:.0f}mv"
    return (f"{tag}_up", low, high) if drift < 0 else (f"{tag}_down", high, low)


def ramp_choice(tables, n_rows):
    """(N, band) of the largest drift at fixed codes: each N with the band nearest its target
    at VPRE at the cold end."""
    low, high = tables.temps_c[0], tables.temps_c[-1]
    vpre = tables.tap(0, low)
    best = None
    for n in n_rows:
        band = nearest_band([tables.vco(b, tables.dac_ref, vpre, low)[0] for b in range(8)], n * tables.fref_hz)
        drift = drift_pct(tables, band, n, low, high)
        if best is None or drift > best[2] + 1e-9:
            best = (n, band, drift)
    return best


def nearest_band(band_hz, target):
    """The band whose frequency lies nearest the target."""
    if len(band_hz) != 8:
        raise TableError(f"{len(band_hz)} band frequencies, not 8")
    return int(np.argmin([abs(f - target) for f in band_hz]))


def separable_vco(band_hz, shape_hz, ref_index):
    """f[band][level] = f_band(ref) x shape(level) / shape(ref): one band's tuning curve, scaled."""
    band_hz, shape_hz = np.asarray(band_hz, float), np.asarray(shape_hz, float)
    if band_hz.shape != (8,) or shape_hz.ndim != 1 or not np.all(band_hz > 0) or not np.all(shape_hz > 0):
        raise TableError("separable_vco needs 8 positive band frequencies and a positive tuning curve")
    if np.any(np.diff(shape_hz) <= 0):
        raise TableError("the tuning curve does not rise with VCTRL")
    return (band_hz[:, None] * shape_hz[None, :] / shape_hz[ref_index]).tolist()


def dac_ratio(vlb_by_code, vlb_points, f_points, ref_code=DAC_MID, ref_vlb=None):
    """f(code) / f(ref_code) for every code: f(VLB) through the measured points (a parabola
    through three), VLB of each code from the DAC's own sweep. With ref_vlb the ratio is taken
    to f at that VLB instead (a mismatched DAC against the nominal one's reference code). A code
    whose VLB lies outside the measured points fails."""
    vlb_by_code = np.asarray(vlb_by_code, float)
    vlb_points, f_points = np.asarray(vlb_points, float), np.asarray(f_points, float)
    if vlb_points.shape != (3,) or f_points.shape != (3,) or not np.all(f_points > 0):
        raise TableError("dac_ratio needs three VLB points with positive frequencies")
    if not np.all(np.isfinite(vlb_by_code)) or vlb_by_code.size <= ref_code:
        raise TableError("the DAC's VLB sweep is missing codes")
    low, high = vlb_points.min() - 1e-6, vlb_points.max() + 1e-6
    outside = np.flatnonzero((vlb_by_code < low) | (vlb_by_code > high))
    if outside.size:
        raise TableError(f"code {outside[0]}'s VLB {vlb_by_code[outside[0]]:.4f} V lies outside the measured "
                         f"{low:.4f}..{high:.4f} V")
    fit = np.polyfit(vlb_points, f_points, 2)
    f = np.polyval(fit, vlb_by_code)
    return (f / (f[ref_code] if ref_vlb is None else np.polyval(fit, ref_vlb))).tolist()


def divider_counts(ck_edges, fb_edges, segments):
    """The count of the last whole FB period inside each segment (start, end): CK rising edges
    after its first FB edge up to and including its second. The ratio changes at a segment's
    start, so the period that ends at its first FB edge may mix the old and the new ratio; a
    segment with no whole period after that edge fails."""
    ck_edges, fb_edges = np.asarray(ck_edges, float), np.asarray(fb_edges, float)
    counts = []
    for start, end in segments:
        inside = fb_edges[(fb_edges > start) & (fb_edges <= end)]
        if inside.size < 2:
            raise TableError(f"only {inside.size} FB edges in {start * 1e9:.2f}..{end * 1e9:.2f} ns: the divider "
                             "does not run, or the segment holds no whole period after the change")
        first, second = inside[-2], inside[-1]
        counts.append(int(np.count_nonzero((ck_edges > first) & (ck_edges <= second))))
    return counts


def error_pct(measured, modelled):
    """(modelled - measured) / measured in percent."""
    if not measured > 0:
        raise TableError(f"a measured frequency of {measured} can't be compared")
    return (modelled / measured - 1) * 100


def peak_error_pct(errors, tref=TREF):
    """Largest |phase error| over a run, in % of Tref."""
    errors = np.asarray(errors, float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise TableError("no phase errors, or errors that are not numbers")
    return float(np.max(np.abs(errors)) / tref * 100)


def flags_raised(status_words, bit=cosim.LOL):
    """STATUS reads showing the loss-of-lock bit (cleared after each read that shows it)."""
    words = list(status_words)
    if not words:
        raise TableError("no STATUS reads")
    return sum(1 for word in words if int(word) & bit)


def loop_figures(tables, case):
    """Bandwidth (MHz), peaking (dB) and Kvco/f at a locked case's band, DAC, ICP code and VCTRL."""
    f, kvco = tables.vco(case["band"], case["dac"], case["vctrl"], case["temp"])
    icp = tables.icp(case["icp"], case["vctrl"], case["temp"])
    view = model.linear_view(icp, tables.r1_ohm, tables.c1_f, tables.c2_f, kvco, case["n"], 1 / tables.fref_hz)
    return view["bw_hz"] / 1e6, view["peaking_db"], kvco / f


# ---- block tables ----------------------------------------------------------------------------
# The VCTRL devices of ip/vco_cell.sp with their drains at the cell's operating nodes (the tail
# T and the load bias G): what VCTRL sees of the oscillator, without the rings.
VCTRL_LOAD = """.subckt vco_vctrl_load VCTRL VDD VSS
NTV T VCTRL VSS VSS nmos_slvt l=40n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
NPV T VCTRL VDD VDD pmos_lvt l=40n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
NGV G VCTRL gv VSS nmos_slvt l=40n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
RGV gv VSS {1.6k*rscale}
NGP G VCTRL gp VDD pmos_lvt l=40n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
RGP VDD gp {1.6k*rscale}
NGD G G VDD VDD pmos_lvt l=40n nfin=44 asej={44*aj} adej={44*aj} psej={44*pj} pdej={44*pj}
RG G VSS {5k*rscale}
Vt ts VSS 0.28
Rt ts T 100
Cw_T T VSS {(0.15f+0.4f)*wire_scale}
Cw_G G VSS {(0.15f+0.4f)*wire_scale}
.ends vco_vctrl_load"""


def pwl(values, steps):
    return blocks.vctrl_pwl(values, steps)


class Bench(blocks.Blocks):
    """Block tables at one corner at both temperature ends, and the rows from the model on them."""

    def __init__(self):
        super().__init__()
        self.report = {}  # extra figures, printed after the rows
        self.cpu_parts = {}

    def volts(self, level):
        """A VCTRL level: volts, a preset tap's name, or 'vdd'."""
        if level == "vdd":
            return self.vdd
        if isinstance(level, str):
            return TAPS[level] * self.vdd
        return float(level)

    def timed(self, key, work, *args):
        before = self.cpu()
        found = work(*args)
        self.cpu_parts[key] = self.cpu_parts.get(key, 0.0) + self.cpu() - before
        return found

    # the DAC's VLB at every code (DC)
    def dac_vlb(self, temp, tag="nominal"):
        """VLB at every code from the dac bench's own sweep at temp, of the nominal DAC or a seed."""
        text = Path(self.cells).read_text()
        alters = dict(dacbench.runs(text))[tag]
        vlb, _, failed, stepped = dacbench.sweep(self, text, f"{tag}_t{temp:g}", alters, dacbench.sweep_step(temp), temp)
        self.report[f"dac_sweep_retries_{tag}_t{temp:g}"] = len(failed)
        self.report[f"dac_sweep_gmin_points_{tag}_t{temp:g}"] = stepped
        if not np.all(np.diff(vlb) < 0):
            raise TableError(f"the DAC sweep of {tag} at {temp:g} C: VLB does not fall with every code (the DAC's current must rise)")
        return vlb

    # the pump: I(VCTRL) over 0..VDD at PUMP_CODE, and every code at VPRE (DC)
    def pump_tables(self, temp):
        """(levels, UP, DN over the levels at PUMP_CODE, mean of UP and DN of each code at VPRE);
        each current positive when it flows the way it should (UP into VCTRL, DN out of it)."""
        name = f"pump_t{temp:g}"
        count = int(round(self.vdd / PUMP_STEP)) + 1
        step = self.vdd / (count - 1)
        vpre = self.volts("vpre")
        drive = {"up": (1, 0), "dn": (0, 1)}
        control = []
        for side, (up, dn) in drive.items():
            control += [f"alter vup dc = {self.vdd * up}", f"alter vupb dc = {self.vdd * (1 - up)}",
                        f"alter vdn dc = {self.vdd * dn}", f"alter vdnb dc = {self.vdd * (1 - dn)}",
                        f"dc vc 0 {self.vdd + step / 4:.9g} {step:.9g}", f"wrdata {name}_{side}.txt i(vc)",
                        f"alter vc dc = {vpre:.9g}"]
            for code in ICP_CODES:
                control += [f"alter vicp{bit} dc = {self.vdd * (code >> bit & 1)}" for bit in range(3)]
                control += ["op", "let current = i(vc)", f"echo pump_code {side} {code} $&current"]
            control += [f"alter vicp{bit} dc = {self.vdd * (PUMP_CODE >> bit & 1)}" for bit in range(3)]
        deck = "\n".join([
            "Vdd vdd 0 {vdd}", self.pins(0, icp=PUMP_CODE),
            "Vup up_s 0 0", "Rup up_s up 200", "Vupb upb_s 0 {vdd}", "Rupb upb_s upb 200",
            "Vdn dn_s 0 0", "Rdn dn_s dn 200", "Vdnb dnb_s 0 {vdd}", "Rdnb dnb_s dnb 200",
            blocks.bias(self.use("bias")), blocks.cp("vctrl", "nc1", self.use("cp")), blocks.lf("vctrl", "nc1"),
            f"Vc vctrl 0 {vpre:.9g}", ".control", *control, f"echo {spice.DONE}", ".endc"])
        log = self.run(deck, name, 10, temp)
        sweeps = {}
        for side in drive:
            levels, current = measure.read_columns(self.folder / f"{name}_{side}.txt", ["i"])["i"]
            if levels.size != count or np.any(np.abs(levels - np.linspace(0, self.vdd, count)) > 1e-6):
                raise TableError(f"{name}: the {side} sweep gave {levels.size} levels, not {count} over 0..VDD")
            sweeps[side] = current if side == "up" else -current
        found = {(side, int(code)): float(value) for side, code, value in
                 re.findall(r"(?m)^pump_code (up|dn) (\d) (\S+)\s*$", log)}
        if len(found) != 2 * len(ICP_CODES):
            raise TableError(f"{name}: {len(found)} code currents printed, not {2 * len(ICP_CODES)}")
        codes = [(found[("up", code)] - found[("dn", code)]) / 2 for code in ICP_CODES]
        return np.linspace(0, self.vdd, count), sweeps["up"], sweeps["dn"], codes

    # the divider's count at the rows' ends
    def divider_run(self):
        """The count of one whole FB period at each of DIVIDER_N, the ratio stepped in one
        transient with CK from a kit inverter at DIVIDER_FIN, at the corner's temperature."""
        name = "divider_count"
        tck = 1 / DIVIDER_FIN
        lengths = [2.6 * n * tck for n in DIVIDER_N]  # a period to take the new ratio (or to start), then a whole one
        starts = np.concatenate(([0.3e-9], 0.3e-9 + np.cumsum(lengths)[:-1]))
        segments = [(start, start + length) for start, length in zip(starts, lengths)]
        stop = segments[-1][1]
        lines = ["Vdd vdd 0 PWL(0 0 100p {vdd})", f"Vck ckd 0 PULSE(0 {{vdd}} 150p 12p 12p {tck / 2 - 12e-12:.6g} {tck:.6g})",
                 "Npd ck ckd vdd vdd pmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}", "Nnd ck ckd 0 0 nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}"]
        for bit in range(5):
            levels = [self.vdd * (n >> bit & 1) for n in DIVIDER_N]
            lines += [f"Vn{bit} n{bit}_s 0 PWL({pwl(levels, starts[1:])})", f"Rn{bit} n{bit}_s n{bit} 10"]
        lines += ["Vhold hold2_s 0 0", "Rhold hold2_s hold2 10", "Vcnten cnten_s 0 0", "Rcnten cnten_s cnten 10",
                  "Vcntclr cntclr_s 0 PWL(0 0 100p {vdd})", "Rcntclr cntclr_s cntclr 10",
                  blocks.divider("ck", "fb", self.use("divider")), blocks.LOGIC_INPUT, blocks.count_loads(),
                  "Xin_fb fb vdd 0 logic_input", blocks.routes({"ck", "fb"}), blocks.OPTIONS, ".control",
                  "save v(ck) v(fb)", f"tran 1p {stop:.6g} 0 {TMAX} uic", f"wrdata {name}.txt v(ck) v(fb)",
                  f"echo {spice.DONE}", ".endc"]
        self.run("\n".join(lines), name, 10)
        waves = measure.read_columns(self.folder / f"{name}.txt", ["ck", "fb"])
        (t, ck), (_, fb) = waves["ck"], waves["fb"]
        if t[-1] < stop - 1e-12:
            raise TableError(f"{name}: the run ends at {t[-1] * 1e9:.3f} ns, short of {stop * 1e9:.3f} ns")
        level = self.vdd / 2
        ck_edges, fb_edges = measure.crossings(t, ck, level), measure.crossings(t, fb, level)
        self.report["divider_ck_to_fb_ps"] = measure.ck_to_fb(ck_edges, fb_edges)[0] * 1e12  # the loop's stand-in
        return divider_counts(ck_edges, fb_edges, segments)


    # the preset onto VCTRL and C1 through cp, and its taps
    def static_pins(self, **levels):
        bits = self.levels(0, icp=PUMP_CODE) | levels
        return "\n".join(f"V{name} {name}_s 0 {{vdd*{level}}}\nR{name} {name}_s {name} 10" for name, level in bits.items())

    def preset_run(self, temp):
        """(preset resistance fitted to the settling, settling time, {tap: V}, label) at temp:
        PRESET high with PSEL 00 and the detector's outputs off, VCTRL and C1's node from 0 V."""
        name = f"preset_t{temp:g}"
        deck = "\n".join([
            "Vdd vdd 0 {vdd}", self.static_pins(preset=1, pdrst=1),
            "Vup up_s 0 0", "Rup up_s up 200", "Vupb upb_s 0 {vdd}", "Rupb upb_s upb 200",
            "Vdn dn_s 0 0", "Rdn dn_s dn 200", "Vdnb dnb_s 0 {vdd}", "Rdnb dnb_s dnb 200",
            "Vclk clk_s 0 0", "Rclk clk_s ref 100",
            blocks.bias(self.use("bias")), blocks.cp("vctrl", "nc1", self.use("cp")), blocks.lf("vctrl", "nc1"),
            "Xwc vctrl ref vc_hi vc_lo vdd 0 wcomp", "Xin_hi vc_hi vdd 0 logic_input", "Xin_lo vc_lo vdd 0 logic_input",
            *[f"Xvl{k} vctrl vdd 0 vco_vctrl_load" for k in range(6)], VCTRL_LOAD, blocks.LOGIC_INPUT,
            blocks.routes({"vctrl", "nc1", "icpref", "nbias", "pbias", "up", "upb", "dn", "dnb", "ref"}),
            ".ic v(vctrl)=0 v(nc1)=0 v(vc_lo)={vdd} v(xwc.lb)=0 v(vc_hi)=0 v(xwc.hb)={vdd}",
            blocks.OPTIONS, ".control", "save v(vctrl) v(nc1) v(xcp.vpre) v(xcp.vl) v(xcp.vh)",
            f"tran 0.1n {PRESET_STOP:g} 0 {PRESET_TMAX:g}",
            f"wrdata {name}.txt v(vctrl) v(nc1) v(xcp.vpre) v(xcp.vl) v(xcp.vh)", f"echo {spice.DONE}", ".endc"])
        self.run(deck, name, 10, temp)
        waves = measure.read_columns(self.folder / f"{name}.txt", ["vctrl", "nc1", "vpre", "vl", "vh"])
        (t, vctrl), (_, nc1) = waves["vctrl"], waves["nc1"]
        if t[-1] < PRESET_STOP * 0.999:
            raise TableError(f"{name}: the run ends at {t[-1] * 1e9:.1f} ns")
        tail = t > 0.8 * PRESET_STOP
        for node, v in (("VCTRL", vctrl), ("C1's node", nc1)):
            if np.ptp(v[tail]) > 1e-3:
                raise TableError(f"{name}: {node} still moves {np.ptp(v[tail]) * 1e3:.2f} mV over the last fifth")
        settle = max(settle_time(t, vctrl, PRESET_SHARE), settle_time(t, nc1, PRESET_SHARE))
        taps = {key: float(waves[key][1][-1]) for key in ("vpre", "vl", "vh")}
        r1, c1, c2 = netlist.loop_filter(Path(self.cells).read_text(), self.params)
        rpre = fit_preset_ohm(settle, taps["vpre"], r1, c1, c2)
        return rpre, settle, taps

    # the detector's reset pulse into the pump
    def pfd_run(self, temp):
        """(reset pulse with REF leading, with FB leading) in s, from one comparison each way."""
        name = f"pfd_t{temp:g}"
        period, edge, first = TREF, 20e-12, 1e-9
        second = first + period
        fb = [(0, 0), (first + PFD_SKEW, 0), (first + PFD_SKEW + edge, 1), (first + PFD_SKEW + period / 2, 1),
              (first + PFD_SKEW + period / 2 + edge, 0), (second - PFD_SKEW, 0), (second - PFD_SKEW + edge, 1),
              (second - PFD_SKEW + period / 2, 1), (second - PFD_SKEW + period / 2 + edge, 0)]
        stop = second + period * 0.6
        vpre = self.volts("vpre")
        deck = "\n".join([
            "Vdd vdd 0 {vdd}", self.static_pins(),
            f"Vref ref_s 0 PULSE(0 {{vdd}} {first:g} {edge:g} {edge:g} {period / 2 - edge:g} {period:g})", "Rref ref_s ref 500",
            "Vfb fb_s 0 PWL(" + " ".join(f"{t:.6g} {{vdd*{v}}}" for t, v in fb) + ")", "Rfb fb_s fb 500",
            blocks.pfd("ref", "fb", self.use("pfd")), blocks.bias(self.use("bias")),
            blocks.cp("vctrl", "nc1", self.use("cp")), blocks.lf("vctrl", "nc1"),
            *[f"Xvl{k} vctrl vdd 0 vco_vctrl_load" for k in range(6)], VCTRL_LOAD,
            blocks.routes({"vctrl", "nc1", "icpref", "nbias", "pbias", "up", "upb", "dn", "dnb", "ref", "fb", "pdrst"}),
            f".ic v(vctrl)={vpre:.6g} v(nc1)={vpre:.6g}", blocks.OPTIONS, ".control", "save v(up) v(dn)",
            f"tran 1p {stop:.6g} 0 {TMAX}", f"wrdata {name}.txt v(up) v(dn)", f"echo {spice.DONE}", ".endc"])
        self.run(deck, name, 10, temp)
        waves = measure.read_columns(self.folder / f"{name}.txt", ["up", "dn"])
        (t, up), (_, dn) = waves["up"], waves["dn"]
        level = self.vdd / 2
        found = []
        for start, skew in ((first - 0.2e-9, PFD_SKEW), (second - 0.2e-9 - PFD_SKEW, -PFD_SKEW)):
            end = start + period / 2
            found.append(reset_width(pulse_width(t, up, level, start, end), pulse_width(t, dn, level, start, end), skew))
        return found

    # the window comparators' trips from a slow ramp
    def wcomp_run(self, temp):
        """The four trips (HI up, HI down, LO down, LO up) in V: VCTRL ramps TRIP_STEP a REF cycle
        across each ideal threshold and back, through 100 ohm onto C2."""
        name = f"wcomp_t{temp:g}"
        vh, vl = self.volts("vh"), self.volts("vl")
        cycles = int(round((TRIP_SPAN + TRIP_START) / TRIP_STEP))
        # Each ramp starts TRIP_START short of its threshold, on the side the output then holds:
        # the hysteresis keeps it there, and a trip before the start fails the measure.
        ramps = [(vh - TRIP_START, vh + TRIP_SPAN), (vh + TRIP_START, vh - TRIP_SPAN),
                 (vl + TRIP_START, vl - TRIP_SPAN), (vl - TRIP_START, vl + TRIP_SPAN)]
        levels, segments = [], []
        for begin, end in ramps:
            levels += [begin] * TRIP_HOLD
            first = len(levels)
            levels += list(np.linspace(begin, end, cycles + 1))[1:]
            segments.append((first - 1, len(levels)))
        period, edge, delay = TREF, 20e-12, 2e-9
        edges = delay + period * np.arange(len(levels))
        # the input moves between edges, half a period before each
        points = [(0.0, levels[0])]
        for k in range(1, len(levels)):
            points += [(edges[k] - period / 2, levels[k - 1]), (edges[k] - period / 2 + 0.2e-9, levels[k])]
        stop = edges[-1] + period * 0.75
        lines = [
            "Vdd vdd 0 {vdd}",
            f"Vck ck_s 0 PULSE(0 {{vdd}} {delay:g} {edge:g} {edge:g} {period / 2 - edge:g} {period:g})", "Rck ck_s ref 100",
            "Vin vin_s 0 PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")", "Rin vin_s vctrl 100",
            "Cin vctrl 0 {3.2p*cscale}", "Xwc vctrl ref vc_hi vc_lo vdd 0 wcomp",
            "Xin_hi vc_hi vdd 0 logic_input", "Xin_lo vc_lo vdd 0 logic_input", blocks.LOGIC_INPUT,
            blocks.routes({"vctrl", "ref"}),
            ".ic v(vc_hi)=0 v(xwc.hb)={vdd} v(vc_lo)=0 v(xwc.lb)={vdd}", blocks.OPTIONS + " cshunt=1e-15", ".control",
            "save v(vctrl) v(vc_hi) v(vc_lo)"]

        def deck(step):
            return "\n".join([*lines, f"tran 1p {stop:.6g} 0 {step:g}", f"wrdata {name}.txt v(vctrl) v(vc_hi) v(vc_lo)",
                              f"echo {spice.DONE}", ".endc"])

        # a run that stops is repeated once at the corner's own largest step
        try:
            self.run(deck(TRIP_TMAX), name, 15, temp)
        except spice.SpiceError:
            self.run(deck(TMAX), name, 30, temp)
            self.report[f"wcomp_retried_t{temp:g}"] = 1
        waves = measure.read_columns(self.folder / f"{name}.txt", ["vctrl", "hi", "lo"])
        t = waves["vctrl"][0]
        if t[-1] < stop - 1e-12:
            raise TableError(f"{name}: the run ends at {t[-1] * 1e9:.1f} ns")
        vin = np.interp(edges + edge / 2, t, waves["vctrl"][1])
        after = edges + period / 2
        hi = (np.interp(after, t, waves["hi"][1]) > self.vdd / 2).astype(int)
        lo = (np.interp(after, t, waves["lo"][1]) > self.vdd / 2).astype(int)
        trips = []
        for (a, b), out, rising in zip(segments, (hi, hi, lo, lo), (True, False, True, False)):
            try:
                trips.append(trip_level(vin[a:b], out[a:b], rising))
            except TableError as error:
                raise TableError(f"{name}: {error}") from None
        return trips

    # the parameters around the tables, at each temperature
    def parameters(self, temps):
        found = {key: [] for key in ("preset_ohm", "preset_settle_s", "pfd_reset_s", "vh", "vl", "hysteresis_v",
                                     "tap_vpre", "tap_vl", "tap_vh")}
        for temp in temps:
            rpre, settle, taps = self.timed("preset", self.preset_run, temp)
            widths = self.timed("pfd", self.pfd_run, temp)
            hi_up, hi_down, lo_down, lo_up = self.timed("wcomp", self.wcomp_run, temp)
            vh, vl, hyst_hi, hyst_lo = comparator_figures(hi_up, hi_down, lo_down, lo_up)
            tag = f"t{temp:g}"
            self.report |= {f"preset_ohm_{tag}": rpre, f"preset_settle_ns_{tag}": settle * 1e9,
                            f"tap_vpre_v_{tag}": taps["vpre"], f"tap_vl_v_{tag}": taps["vl"], f"tap_vh_v_{tag}": taps["vh"],
                            f"pfd_reset_ps_ref_leads_{tag}": widths[0] * 1e12, f"pfd_reset_ps_fb_leads_{tag}": widths[1] * 1e12,
                            f"wcomp_vh_v_{tag}": vh, f"wcomp_vl_v_{tag}": vl,
                            f"wcomp_hyst_hi_mv_{tag}": hyst_hi * 1e3, f"wcomp_hyst_lo_mv_{tag}": hyst_lo * 1e3}
            found["preset_ohm"].append(rpre)
            found["preset_settle_s"].append(settle)
            found["pfd_reset_s"].append(float(np.mean(widths)))
            found["vh"].append(vh)
            found["vl"].append(vl)
            found["hysteresis_v"].append((hyst_hi + hyst_lo) / 2)
            for key in ("vpre", "vl", "vh"):
                found[f"tap_{key}"].append(taps[key])
        return found

    # the oscillator
    def table_deck(self, points, steps, stop, name, temp, fbyp=None, probes=("ck",), filters=None):
        """The oscillator stepped through (band, vlb, vctrl) points by PWL sources on the band
        pins, VLB and VCTRL. CK drives the divider's first cell (held at /2: the cells behind it
        load only that cell) and the output buffer with its corrector into the pin. VLB is
        driven in place of dac7, through VLB_R with VLB_C to VDD as dac7's output node has.
        FBYP stays high (the bias filters bypassed, as in calibration) unless fbyp gives its
        levels as (time, level a share of VDD) points. The bias filters start at DAC 64's state,
        or with filters = (VLB, NB, the rings' balanced level) at that VLB's, the N-path filters
        there too."""
        bands = [band for band, _, _ in points]
        saved = " ".join(f"v({net})" for net in probes)
        fbyp = " ".join(f"{time:.6g} {level * self.vdd:.6g}" for time, level in (fbyp or [(0.0, 1)]))
        lines = ["Vdd vdd 0 {vdd}", "Ven en_s 0 {vdd}", "Ren en_s en 10", f"Vfbyp fbyp_s 0 PWL({fbyp})",
                 "Rfbyp fbyp_s fbyp 10"]
        for bit in range(3):
            levels = [self.vdd * (band >> bit & 1) for band in bands]
            lines += [f"Vb{bit} b{bit}_s 0 PWL({pwl(levels, steps)})", f"Rb{bit} b{bit}_s b{bit} 10"]
        nets = {"ck", "ckb", "vlb", "nbias", "pbias", "icpref", "trim", "vctrl"}
        state = self.reference_state(DAC_MID, temp)
        start = [f"v({node})={value:.9g}" for node, value in sorted(state.items())
                 if not (node.startswith(("xdac.", "xcp.")) or node in ("vlb", "icpref"))]
        start += [f"v(vlb)={points[0][1]:.9g}", f"v(vlb_s)={points[0][1]:.9g}", f"v(vdd)={self.vdd}",
                  f"v(en)={self.vdd}", f"v(en_s)={self.vdd}", f"v(fbyp)={self.vdd}", f"v(fbyp_s)={self.vdd}"]
        start += [f"v(b{bit}{end})={self.vdd * (bands[0] >> bit & 1)}" for bit in range(3) for end in ("", "_s")]
        lines += [f"Vc vc_s 0 PWL({pwl([v for _, _, v in points], steps)})", f"Rc vc_s vctrl {VC_DRIVE}",
                  f"Cc vctrl 0 {blocks.VC_C}",
                  f"Vlb vlb_s 0 PWL({pwl([vlb for _, vlb, _ in points], steps)})", f"Rlb vlb_s vlb {VLB_R}",
                  f"Clb vlb vdd {VLB_C}",
                  blocks.bias(self.use("bias")), "Npr icpref icpref vdd vdd pmos_lvt l=40n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}",
                  blocks.vco("vctrl", self.use("vco")),
                  "Xc0 ck ck1 0 md0 vdd vdd vdd 0 div_tspc23", "Xin_ck1 ck1 vdd 0 logic_input",
                  "Cw_md0 md0 0 {(0.15f+0.1f)*wire_scale}", blocks.LOGIC_INPUT,
                  blocks.obuf(self.use("obuf")), blocks.dcc(self.use("dcc")), f"Cpin clk_out 0 {blocks.PIN_LOAD}",
                  blocks.routes(nets), self.kick("xvco"),
                  self.filter_ic("xvco", DAC_MID, temp) if filters is None else filters_ic("xvco", *filters), blocks.ic_lines(start),
                  self.dcc_ic(""), blocks.OPTIONS, ".control", f"save {saved}", f"tran 1p {stop:.6g} 0 {TMAX} uic",
                  f"wrdata {name}.txt {saved}", f"echo {spice.DONE}", ".endc"]
        return "\n".join(lines)

    def table_run(self, points, temp, name, expected=None):
        """Frequency (Hz) at each (band, vlb, vctrl) point. Points at the first point's VLB share
        one transient; each other VLB takes its own, since a VLB step inside a run reaches the
        mirror gates only after hundreds of ns even bypassed. Every run starts its bias filters
        and the N-path filters at that VLB's operating point (dacbench.filter_points)."""
        expected = expected or [None] * len(points)
        groups = {}
        for index, point in enumerate(points):
            groups.setdefault(point[1], []).append(index)
        reference = points[0][1]
        found = [None] * len(points)
        starts = dict(zip(groups, dacbench.filter_points(self, list(groups), temp)))

        def group(k, vlb, indices):
            part = [points[i] for i in indices]
            rates = None if expected[0] is None else [expected[i] for i in indices]
            run = name if vlb == reference else f"{name}_vlb{k}"
            return indices, self.table_part(part, temp, run, rates, filters=(vlb, *starts[vlb]))

        # the VLB groups' transients are independent: side by side
        with ThreadPoolExecutor(max_workers=TABLE_JOBS) as pool:
            parts = [pool.submit(group, k, vlb, indices) for k, (vlb, indices) in enumerate(groups.items())]
            for part in parts:
                indices, freqs = part.result()
                for i, f in zip(indices, freqs):
                    found[i] = f
        return found

    def table_part(self, points, temp, name, expected=None, filters=None):
        """Frequency (Hz) at each (band, vlb, vctrl) point, from one transient; expected (Hz a
        point) sets each window to PERIODS periods, else bands 0..2 take WINDOW and 3..7 WINDOW_SLOW.
        A window too short for the rate the run shows is sized from it and the run repeated once."""
        settles = [SETTLE_FIRST] + [SETTLE_VCTRL if now[:2] == before[:2] else SETTLE_STEP
                                    for before, now in zip(points, points[1:])]
        if expected is None:
            lengths = [WINDOW if band < 3 else WINDOW_SLOW for band, _, _ in points]
        else:
            lengths = [PERIODS / f for f in expected]
        labels = [f"{name}, band {band}, VLB {vlb:.4f} V, VCTRL {vctrl:.4f} V" for band, vlb, vctrl in points]
        found = self.sized_run(lambda steps, stop, run: self.table_deck(points, steps, stop, run, temp, filters=filters), name,
                               settles, lengths, labels, 30, temp, measure_window=table_frequency, periods=PERIODS)
        self.report["resized_runs"] = self.resized_runs
        return found.freqs

    def vco_points(self, vlb, shape_band, bands, check_band=None, ends=None):
        """Labelled points of one transient: the given bands at VPRE, first, since the rings'
        start leaves a tail of about 0.3 % that only the search could see; then shape_band over
        VCTRL from 0 to VDD, each step small, because a large one leaves a tail of the same
        size for nanoseconds and Kvco comes from neighbouring levels; the DAC's ends at VPRE;
        with check_band, the check points of the separable form (DAC code 0 and that band at VH)."""
        v64, vpre, vh = vlb[DAC_MID], self.volts("vpre"), self.volts("vh")
        points = [(("band", band), (band, v64, vpre)) for band in bands]
        if shape_band is None:
            return points
        points += [(("level", level), (shape_band, v64, self.volts(level))) for level in VCTRL_LEVELS]
        ends = ends or (vlb[DAC_ENDS[0]], vlb[DAC_ENDS[1]])
        points += [(("dac", code), (shape_band, end, vpre)) for code, end in zip(DAC_ENDS, ends)]
        if check_band is not None:
            points += [(("check_dac", DAC_ENDS[0]), (shape_band, vlb[DAC_ENDS[0]], vh))]
            points += [(("check_band", check_band), (check_band, v64, vh))]
        return points

    def expected(self, first, labels, shape_band, check_band):
        """Each point's frequency as the first temperature gave it (or its band at VPRE) for
        the windows; below VL, three quarters of it (band 3 runs 0.82..0.84 of VPRE at 0 V)."""
        vl = self.volts("vl")
        found = []
        for kind, key in labels:
            if (kind, key) in first:
                found.append(first[(kind, key)])
            elif kind == "level":
                found.append(first[("band", shape_band)] * (0.75 if self.volts(key) < vl else 1.0))
            elif kind in ("dac", "check_dac"):
                found.append(first[("band", shape_band)] * 0.75)
            else:
                found.append(first[("band", check_band)])
        return found

    # the bias filters and FBYP's fall
    def filter_deck(self, name, vlb, stop, fbyp=None, step=None):
        """vlbf and one vco_cell with its signal ports tied, as filter_state has them, VLB at
        `vlb` through dac7's output stand-in: stepped to step = (time, V), or FBYP falling at
        fbyp (s) from its bypassed operating point."""
        pins = self.pins(0, DAC_MID)
        if fbyp is not None:
            held = re.compile(r"(?m)^Vfbyp fbyp_s 0 \S+$")
            if len(held.findall(pins)) != 1:
                raise TableError("no single FBYP pin to let fall")
            pins = held.sub(f"Vfbyp fbyp_s 0 PWL(0 {{vdd}} {fbyp:.6g} {{vdd}} {fbyp + FBYP_EDGE:.6g} 0)", pins)
        source = f"{vlb:.6g}" if step is None else \
            f"PWL(0 {vlb:.6g} {step[0]:.6g} {vlb:.6g} {step[0] + 0.1e-9:.6g} {step[1]:.6g})"
        analysis = f"tran 0.1n {stop:.6g}" if fbyp is None else f"tran 1p {stop:.6g} 0 {TMAX}"
        return f"""Vdd vdd 0 {{vdd}}
{pins}
Vlb vlb_s 0 {source}
Rlb vlb_s vlb {VLB_R}
Clb vlb vdd {VLB_C}
Xvf vlb vlbf fbyp vdd 0 vlbf
Xcell m m m m vctrl vlbf m m fbyp vdd 0 vco_cell
Vc vctrl 0 {self.volts("vpre"):.6g}
.control
{analysis}
wrdata {name}.txt v(vlbf) v(xcell.nbf)
echo {spice.DONE}
.endc"""

    def fbyp_run(self, temp):
        """(VLB's filter node, NB's) steps (V) at FBYP's fall, VLB at DAC 64's level, and the
        larger change of either node's mean between the two windows before the fall."""
        name = f"fbyp_t{temp:g}"
        vlb = self.reference_state(DAC_MID, temp)["vlb"]
        self.run(self.filter_deck(name, vlb, FBYP_FALL + FBYP_GAP + FBYP_WINDOW + 1e-9, fbyp=FBYP_FALL), name, 10, temp)
        waves = measure.read_columns(self.folder / f"{name}.txt", ["vlbf", "nbf"])
        drift = max((node_drift(*waves[node], FBYP_FALL) for node in ("vlbf", "nbf")), key=abs)
        if abs(drift) > FBYP_SETTLED_V:
            raise TableError(f"FBYP's fall: a filter node moves {drift * 1e6:+.2f} uV before the fall")
        return node_step(*waves["vlbf"], FBYP_FALL), node_step(*waves["nbf"], FBYP_FALL), drift

    def bypass_run(self, temp):
        """(VLB's, NB's) settling with the filters bypassed: the time (s) each filter node takes to
        come within 1/e of a VLB step from DAC 64's level to code BYPASS_CODE's, and NB's time to
        within 1 %; then each node's level before the step and at the run's end, {node: (V, V)}."""
        start, end = (self.reference_state(code, temp)["vlb"] for code in (DAC_MID, BYPASS_CODE))
        name = f"bypass_t{temp:g}"
        self.run(self.filter_deck(name, start, BYPASS_STOP, step=(BYPASS_AT, end)), name, 10, temp)
        waves = measure.read_columns(self.folder / f"{name}.txt", ["vlbf", "nbf"])
        found, levels = [], {}
        for node in ("vlbf", "nbf"):
            t, v = waves[node]
            after = t >= BYPASS_AT
            found.append(settle_time(t[after], v[after], 1 / np.e) - BYPASS_AT)
            levels[node] = (float(np.interp(BYPASS_AT, t, v)), float(v[-1]))
        t, v = waves["nbf"]
        after = t >= BYPASS_AT
        return found[0], found[1], settle_time(t[after], v[after], 0.01) - BYPASS_AT, levels

    def with_bias_filters(self, tables, corner_temp):
        """The tables with the bias filters read from the netlist and FBYP's step measured at the
        corner's temperature (one number for both ends): each filter node's step at the fall
        taken to f through its own DC change and f's between DAC 64 and BYPASS_CODE (the band
        nearest 4 GHz at VPRE), the larger of the two put on both nodes."""
        filters = model.bias_filters(Path(self.cells).read_text(), self.params)
        vlbf_s, nbf_s, nb_settle_s, levels = self.timed("bypass", self.bypass_run, corner_temp)
        filters |= {"vlb_bypass_s": vlbf_s, "nb_bypass_s": max(nbf_s - vlbf_s, vlbf_s)}
        vpre = tables.tap(0, corner_temp)
        band = nearest_band([tables.vco(b, DAC_MID, vpre, corner_temp)[0] for b in range(8)], RAMP_N * FREF)
        f_from, f_to = (tables.vco(band, code, vpre, corner_temp)[0] for code in (DAC_MID, BYPASS_CODE))
        kicks = self.timed("fbyp", self.fbyp_run, corner_temp)
        shares = {node: kick_share(kick, *levels[node], f_from, f_to) for node, kick in zip(("vlbf", "nbf"), kicks)}
        step = max(shares.values(), key=abs)
        self.report |= {"fbyp_step_pct": step * 100, "fbyp_step_vlb_pct": shares["vlbf"] * 100,
                        "fbyp_step_nb_pct": shares["nbf"] * 100, "fbyp_kick_vlb_uv": kicks[0] * 1e6,
                        "fbyp_kick_nb_uv": kicks[1] * 1e6, "fbyp_node_drift_uv": kicks[2] * 1e6,
                        "cpu_fbyp_s": self.cpu_parts["fbyp"], "cpu_bypass_s": self.cpu_parts["bypass"],
                        "bypass_vlbf_ns": vlbf_s * 1e9, "bypass_nbf_ns": nbf_s * 1e9,
                        "bypass_nbf_1pct_ns": nb_settle_s * 1e9,
                        "fbyp_band": band, "bias_tau_vlb_us": filters["vlb_r_ohm"] * filters["vlb_c_f"] * 1e6,
                        "bias_tau_nb_us": filters["nb_r_ohm"] * filters["nb_c_f"] * 1e6}
        source = {"bias_filters": "vlbf's Rf, Cf and vco_cell's Rnb, Cnb from the simulated netlist at this corner's "
                                  f"rscale and cscale; bypassed, bypass_t{corner_temp:g} (VLB stepped from DAC 64's "
                                  f"level to code {BYPASS_CODE}'s, FBYP high): vlbf's time to 1/e, and NB's time to 1/e "
                                  "less vlbf's",
                  "fbyp_step": f"fbyp_t{corner_temp:g} (vlbf and one vco_cell, DAC 64, VPRE, FBYP falling at "
                               f"{FBYP_FALL * 1e9:g} ns): each filter node's step, taken to f through its DC change "
                               f"and f's between DAC 64 and {BYPASS_CODE} in band {band} (bypass_t{corner_temp:g}, "
                               "the oscillator tables), the larger of the two, for both temperatures"}
        return model.Tables.from_dict(tables.to_dict() | {"bias_filters": filters, "fbyp_step": step,
                                                           "source": tables.source | source})

    # a mismatched DAC: the dac bench's own sweep deck and seeds
    def seed_vlb_mid(self, temp):
        """VLB (V) at the reference code of the nominal DAC and of every seed of the dac bench.
        A run whose point fails is run again at the dac bench's next pivrel, then with rshunt
        (each setting fails a different seed's point at -40 C somewhere)."""
        text = Path(self.cells).read_text()
        paths = dacbench.instances(text)
        control = [f"alter vc dc = {DAC_MID}"]
        for tag, alters in [("nominal", [f"alter @{path}[delvtrand] = 0" for path, _ in paths])] + \
                [(f"seed{seed}", dacbench.mismatch_lines(paths, seed)) for seed in dacbench.SEEDS]:
            control += [*alters, "op", "let found = v(vlb)", f"echo seed_vlb {tag} $&found"]
        tries = [f"{dacbench.SWEEP_OPTIONS} pivrel={pivrel:g}" for pivrel in dacbench.PIVRELS]
        tries.append(f"{dacbench.RETRY_OPTIONS} pivrel={dacbench.PIVRELS[-1]:g}")
        failed = []
        for k, options in enumerate(tries):
            name = f"seed_vlb_t{temp:g}" + (f"_p{k}" if k else "")
            head, _, _ = dacbench.sweep_deck(text, "unused", [], 1, options).partition(".control\n")
            try:
                log = self.run(head + ".control\n" + "\n".join(control) + f"\necho {spice.DONE}\n.endc", name, 5, temp)
            except spice.SpiceError as error:
                failed.append(f"{name}: {error}")
                continue
            found = {tag: float(value) for tag, value in re.findall(r"(?m)^seed_vlb (\w+) (\S+)\s*$", log)}
            if len(found) != len(dacbench.SEEDS) + 1:
                raise TableError(f"{name}: {len(found)} VLB values printed, not {len(dacbench.SEEDS) + 1}")
            self.report[f"seed_vlb_retries_t{temp:g}"] = k
            return found
        raise TableError("every run of the seeds' VLB failed: " + "; ".join(failed))

    def worst_seed(self, temps):
        """The seed whose VLB at the reference code moves most over temperature against the
        nominal DAC's own move, and its VLB at every code at each temperature (the dac bench's sweep)."""
        mid = {temp: self.seed_vlb_mid(temp) for temp in temps}
        low, high = temps[0], temps[-1]
        moves = {tag: (mid[high][tag] - mid[low][tag]) - (mid[high]["nominal"] - mid[low]["nominal"])
                 for tag in mid[low] if tag != "nominal"}
        for tag, move in moves.items():
            self.report[f"seed_vlb64_move_mv_{tag}"] = move * 1e3
        tag = max(moves, key=lambda key: abs(moves[key]))
        sweeps = {temp: self.dac_vlb(temp, tag) for temp in temps}
        return tag, sweeps

    # the whole set of tables
    def tables(self, temps=TEMPS, seed=None):
        """model.Tables at this corner at each of temps (one or two), with the separability
        checks and the CPU of each part. At the first temperature a transient finds the bands,
        and the band nearest 4 GHz is then measured over VCTRL and DAC; a second temperature
        takes one transient. With seed (a dict) and two temperatures, seed["tables"] gets the same
        tables with the DAC ratio of the dac bench's worst mismatch seed."""
        temps = tuple(float(temp) for temp in temps)
        if len(temps) not in (1, 2):
            raise TableError(f"tables at {len(temps)} temperatures: one or two")
        vlb, found = {}, {}
        for temp in temps:
            vlb[temp] = self.timed("dac_dc", self.dac_vlb, temp)
            self.timed("dac_dc", self.reference_state, DAC_MID, temp)
        seed_tag, seed_vlb = (None, None)
        if seed is not None and len(temps) == 2:
            seed_tag, seed_vlb = self.timed("dac_seed", self.worst_seed, temps)
        # VCO points at the DAC's ends, widened to hold the seed's codes too
        ends = {temp: (vlb[temp][DAC_ENDS[0]] if seed_vlb is None else max(vlb[temp][0], seed_vlb[temp][0]),
                       vlb[temp][DAC_ENDS[1]] if seed_vlb is None else min(vlb[temp][-1], seed_vlb[temp][-1]))
                for temp in temps}

        shape_band = check_band = None
        for temp in temps:
            found[temp] = {}
            if shape_band is None:
                points = self.vco_points(vlb[temp], None, range(8))
                freqs = self.timed("vco", self.table_run, [point for _, point in points], temp, f"bands_t{temp:g}")
                found[temp] = dict(zip([label for label, _ in points], freqs))
                band_hz = [found[temp][("band", band)] for band in range(8)]
                shape_band = nearest_band(band_hz, RAMP_N * FREF)
                check_band = nearest_band(band_hz, min(N_ROWS) * FREF)
                points = self.vco_points(vlb[temp], shape_band, [], ends=ends[temp])
            else:
                points = self.vco_points(vlb[temp], shape_band, [b for b in range(8) if b != shape_band], check_band,
                                         ends=ends[temp])
            labels = [label for label, _ in points]
            expected = self.expected(found[temps[0]], labels, shape_band, check_band)
            freqs = self.timed("vco", self.table_run, [point for _, point in points], temp, f"vco_t{temp:g}", expected)
            found[temp] |= dict(zip(labels, freqs))
            if ("band", shape_band) in found[temp]:
                self.report[f"table_repeat_pct_t{temp:g}"] = error_pct(found[temp][("band", shape_band)],
                                                                       found[temp][("level", "vpre")])
            found[temp].setdefault(("band", shape_band), found[temp][("level", "vpre")])
            if any(("band", band) not in found[temp] for band in range(8)):
                raise TableError(f"the table at {temp:g} C misses a band")

        pump = {temp: self.timed("pump", self.pump_tables, temp) for temp in temps}
        measured = self.parameters(temps)
        # The model takes N exactly; a wrong count is printed here and listed as a miss of the
        # divider, since no row of the model reads it.
        counts = self.timed("divider", self.divider_run)
        for n, count in zip(DIVIDER_N, counts):
            self.report[f"divider_count_n{n}"] = count

        vpre, vh = self.volts("vpre"), self.volts("vh")
        r1, c1, c2 = netlist.loop_filter(Path(self.cells).read_text(), self.params)
        vctrl = [self.volts(level) for level in VCTRL_LEVELS]
        ref = VCTRL_LEVELS.index("vpre")
        levels = pump[temps[0]][0]
        corner = os.environ.get("SIGNOFF_CORNER", "")

        def shape(temp):
            return [found[temp][("level", level)] for level in VCTRL_LEVELS]

        def dac_points(temp):
            return ([ends[temp][0], vlb[temp][DAC_MID], ends[temp][1]],
                    [found[temp][("dac", DAC_ENDS[0])], found[temp][("level", "vpre")], found[temp][("dac", DAC_ENDS[1])]])

        ramp = "tables hold one temperature" if len(temps) == 1 else f"{temps[0]:g} and {temps[1]:g} C"
        tables = model.Tables(
            vdd_v=self.vdd, temps_c=list(temps), vco_vctrl_v=vctrl,
            vco_hz=[separable_vco([found[temp][("band", band)] for band in range(8)], shape(temp), ref) for temp in temps],
            dac_codes=list(range(128)),
            dac_ratio=[dac_ratio(vlb[temp], *dac_points(temp)) for temp in temps],
            pump_vctrl_v=levels.tolist(), pump_up_a=[pump[temp][1].tolist() for temp in temps],
            pump_dn_a=[pump[temp][2].tolist() for temp in temps], r1_ohm=r1, c1_f=c1, c2_f=c2,
            dac_ref=DAC_MID, pump_code=PUMP_CODE, preset_ohm=measured["preset_ohm"],
            pfd_reset_s=measured["pfd_reset_s"], hysteresis_v=measured["hysteresis_v"],
            tap_v={key: measured[f"tap_{key}"] for key in ("vpre", "vl", "vh")},
            thresholds_v={"vh": measured["vh"], "vl": measured["vl"]},
            taps=dict(TAPS), fref_hz=FREF,
            icp_ratio=[(np.array(pump[temp][3]) / pump[temp][3][PUMP_CODE]).tolist() for temp in temps],
            name=f"model bench at {corner}",
            source={"vco": f"bands_t*, vco_t* (this run, schematic, TMAX {TMAX:g} s)",
                    "dac": "dac_vlb_t* (DC sweep of dac7) and vco_t* (f at VLB of codes 0, 64, 127, or the seed's ends)",
                    "pump": f"pump_t* (DC, code {PUMP_CODE} over {levels.size} levels 0..VDD, every code at VPRE)",
                    "filter": "lf's R1, C1, C2 from the simulated netlist at this corner's rscale and cscale",
                    "preset": f"preset_t* (cp and lf from 0 V, PSEL 00): the taps, and the resistance that settles "
                              f"the model to {PRESET_SHARE:g} of the step in the same time",
                    "detector": f"pfd_t* (pfd into cp, {PFD_SKEW * 1e12:g} ps each way): the mean of the two shorter pulses",
                    "comparators": f"wcomp_t* (VCTRL ramped {TRIP_STEP * 1e3:g} mV a REF cycle): centres and the mean "
                                   "hysteresis of HI and LO",
                    "divider": f"N exactly; divider_count measured {counts} at N = {DIVIDER_N} "
                               f"({DIVIDER_FIN / 1e9:g} GHz, the corner's temperature)"},
            derived=[f"Every band's curve is its VPRE frequency times band {shape_band}'s curve over VCTRL, "
                     "normalised at VPRE (errors at the check points are printed by the bench).",
                     "The DAC's ratio f(code)/f(64) is measured in the same band at VPRE and taken for every band and VCTRL.",
                     f"Temperatures: {ramp}; the model is linear in temperature between two."])
        if seed_vlb is not None:
            values = tables.to_dict() | {
                "dac_ratio": [dac_ratio(seed_vlb[temp], *dac_points(temp), ref_vlb=vlb[temp][DAC_MID]) for temp in temps],
                "name": f"model bench at {corner}, dac bench {seed_tag}",
                "derived": tables.derived + [f"The DAC's VLB is that of the dac bench's {seed_tag} (dac_{seed_tag}_t*), "
                                             "its ratio taken to the nominal DAC's code 64."]}
            seed["tables"], seed["tag"] = model.Tables.from_dict(values), seed_tag

        # checks of the separable form at the hot end, through the tables themselves
        if len(temps) == 2:
            temp = temps[-1]
            measured_f = found[temp][("check_dac", DAC_ENDS[0])]
            self.report[f"sep_dac_err_pct_t{temp:g}"] = error_pct(measured_f, tables.vco(shape_band, DAC_ENDS[0], vh, temp)[0])
            band = check_band
            measured_f = found[temp][("check_band", band)]
            self.report[f"sep_band{band}_err_pct_t{temp:g}"] = error_pct(measured_f, tables.vco(band, DAC_MID, vh, temp)[0])
            step_measured = measured_f / found[temp][("band", band)] - 1
            step_model = tables.vco(band, DAC_MID, vh, temp)[0] / tables.vco(band, DAC_MID, vpre, temp)[0] - 1
            self.report[f"sep_band{band}_kvco_err_pct_t{temp:g}"] = (step_model / step_measured - 1) * 100
        for temp in temps:
            for code in ICP_CODES:
                self.report[f"icp_ua_code{code}_t{temp:g}"] = pump[temp][3][code] * 1e6
        self.report |= {f"cpu_{key}_s": value for key, value in self.cpu_parts.items()}
        for temp in temps:
            for band in range(8):
                self.report[f"f_ghz_band{band}_vpre_t{temp:g}"] = found[temp][("band", band)] / 1e9
            for level, f in zip(VCTRL_LEVELS, shape(temp)):
                self.report[f"f_ghz_shape_{level}_t{temp:g}"] = f / 1e9
        return tables

    # the logic around the model
    def cases(self, tables, corner_temp):
        """Cold starts: N = 12, 16, 18 at both ends; every N at the corner's temperature (the
        bandwidth rows' ICP code and lock point); N = 16 with the oscillator scaled across one
        band step (R3); N = 18 with band 0 scaled so that the lock lies as far from VPRE as the
        window check lets it; and N = 16 with the oscillator scaled at the release so that the
        loop locks FAR_LOCK from VPRE, which no calibration leaves."""
        cold = [{"label": f"n{n}_t{temp:g}", "n": n, "temp": temp} for temp in TEMPS for n in COLD_N]
        cold += [{"label": f"n{n}_t{corner_temp:g}", "n": n, "temp": corner_temp} for n in N_ROWS
                 if not (corner_temp in TEMPS and n in COLD_N)]
        vpre = tables.tap(0, corner_temp)
        band = nearest_band([tables.vco(b, DAC_MID, vpre, corner_temp)[0] for b in range(8)], RAMP_N * FREF)
        slower = band + 1 if band < 7 else band - 1  # band codes count down in frequency
        step = tables.vco(min(band, slower), DAC_MID, vpre, corner_temp)[0] / \
            tables.vco(max(band, slower), DAC_MID, vpre, corner_temp)[0]
        cold += [{"label": f"r3_{k}", "n": RAMP_N, "temp": corner_temp, "scale": step ** (k / R3_POINTS)}
                 for k in range(1, R3_POINTS + 1)]
        far = min(FAR_LOCK, tables.threshold("vh", corner_temp) - vpre - 0.002)
        scale = max(N_ROWS) * FREF / tables.vco(0, DAC_MID, vpre + far, corner_temp)[0]
        cold.append({"label": "far_lock", "n": max(N_ROWS), "temp": corner_temp, "scale": scale})
        cold.append({"label": "far_140mv", "n": RAMP_N, "temp": corner_temp, "lock_v": vpre + FAR_LOCK})
        return cold, far

    def ramps(self, tables, seed):
        """The ramps: both ways at the N and band of the largest drift at fixed codes, and the
        first way again on the worst mismatch seed's tables."""
        n, band, drift = ramp_choice(tables, N_ROWS)
        low, high = tables.temps_c
        self.report |= {"ramp_n": n, "ramp_band": band, "ramp_drift_pct": drift}
        items = [{"label": "up", "n": n, "from": low, "to": high}, {"label": "down", "n": n, "from": high, "to": low}]
        if seed.get("tables") is not None:
            items.append({"label": f"up_{seed['tag']}", "n": n, "from": low, "to": high, "tables": seed["tables"]})
        # The compensated oscillator drifts too little for a lock near VPRE to leave the
        # window, so one more ramp starts from a lock at the window's edge.
        way, start, end, band, vctrl, drift = edge_choice(tables)
        scale = RAMP_N * FREF / tables.vco(band, DAC_MID, vctrl, start)[0]
        self.report |= {"ramp_edge_band": band, "ramp_edge_vctrl": vctrl, "ramp_edge_scale": scale,
                        "ramp_edge_drift_pct": drift}
        items.append({"label": f"edge_{way}", "n": RAMP_N, "from": start, "to": end,
                      "tables": tables.scaled(scale, f"{tables.name}, band {band} locked at the window's edge")})
        label, start, end = far_ramp_choice(tables)
        items.append({"label": label, "n": RAMP_N, "from": start, "to": end, "lock_v": RAMP_LOCK_V})
        return items

    def main(self):
        corner_temp = float(blocks.environment("SIGNOFF_TEMP"))
        seed = {}
        tables = self.with_bias_filters(self.tables(TEMPS, seed=seed), corner_temp)
        if seed.get("tables") is not None:
            seed["tables"] = model.Tables.from_dict(seed["tables"].to_dict() | {
                "bias_filters": tables.bias_filters, "fbyp_step": tables.fbyp_step})
        tables.to_json(self.folder / "tables.json")
        print(f"r1_ohm = {tables.r1_ohm:.6g}")
        print(f"c1_pf = {tables.c1_f * 1e12:.6g}")
        print(f"c2_pf = {tables.c2_f * 1e12:.6g}")
        ramps = self.ramps(tables, seed)
        for key, value in self.report.items():
            print(f"{key} = {value:.6g}")
        sys.stdout.flush()

        cold, far = self.cases(tables, corner_temp)
        result = closedloop.run(self.folder / "tables.json", self.folder / "closedloop", cold=cold, ramp=True, ramps=ramps)
        found = result["cold"]
        print(f"cpu_closedloop_s = {result['cpu_s']:.1f}")
        problems = []

        # bandwidth and peaking from the calibrated ICP code at the corner's temperature
        for n in N_ROWS:
            case = found[f"n{n}_t{corner_temp:g}"]
            if not case["locked"]:
                problems.append(f"N = {n} at {corner_temp:g} C did not lock, so it has no ICP code or lock point")
                continue
            bw, peaking, kvco_f = loop_figures(tables, case)
            print(f"-- N {n}, {corner_temp:g} C: band {case['band']}, DAC {case['dac']}, ICP code {case['icp']}")
            print(f"icp_code_n{n} = {case['icp']}")
            print(f"kvco_over_f_n{n} = {kvco_f:.4f}")
            print(f"vctrl_lock_n{n} = {case['vctrl']:.4f}")
            print(f"bw_mhz = {bw:.4f}")
            print(f"peaking_db = {peaking:.4f}")

        # cold start at 3.0, 4.0 and 4.5 GHz at both ends, and with the lock far from VPRE
        starts = [(f"n{n}_t{temp:g}", f"cold start N {n}, {temp:g} C") for temp in TEMPS for n in COLD_N]
        starts.append(("far_lock", f"cold start N {max(N_ROWS)}, band 0 scaled for a lock {far * 1e3:.0f} mV from VPRE"))
        starts.append(("far_140mv", f"cold start N {RAMP_N}, the oscillator scaled at the release for a lock "
                                    f"{FAR_LOCK * 1e3:.0f} mV from VPRE"))
        for label, title in starts:
            case = found[label]
            state = "lock" if case["locked"] else "cal_fail" if case["cal_fail"] else "no lock flag"
            print(f"-- {title}: {state}, band {case['band']}, DAC {case['dac']}, "
                  f"ICP code {case['icp']}, VCTRL {case['vctrl']:.4f} V")
            if case["locked"]:
                print(f"coldstart_us = {case['coldstart_us']:.4f}")
            else:
                problems.append(f"the {title} ended in {state} after {case['coldstart_us']:.3f} us")
        vpre = tables.tap(0, corner_temp)
        print(f"far_lock_from_vpre_mv = {(found['far_lock']['vctrl'] - vpre) * 1e3:.2f}")
        print(f"far_140mv_from_vpre_mv = {(found['far_140mv']['vctrl'] - vpre) * 1e3:.2f}")

        # R3: the target across one band step
        for k in range(1, R3_POINTS + 1):
            case = found[f"r3_{k}"]
            print(f"-- R3 case {k}: oscillator x {case['scale']:.5f}, band {case['band']}, locked {case['locked']}")
            print(f"r3_vctrl_lock_{k} = {case['vctrl']:.4f}")
            print(f"r3_coldstart_us_{k} = {case['coldstart_us']:.4f}")
            if not case["locked"]:
                state = "cal_fail" if case["cal_fail"] else "no lock flag"
                problems.append(f"R3 case {k} (oscillator x {case['scale']:.5f}) ended in {state}")

        # the ramps
        for label, ramp in result["ramps"].items():
            if not ramp["locked"]:
                problems.append(f"the ramp {label}'s cold start at N = {ramp['n']} did not lock")
                continue
            print(f"-- ramp {label}, N {ramp['n']}, {ramp['from']:g} to {ramp['to']:g} C: band {ramp['band']}, "
                  f"DAC {ramp['dac_min']}..{ramp['dac_max']}, VCTRL {ramp['vctrl_min']:.3f}..{ramp['vctrl_max']:.3f} V, "
                  f"{ramp['reads']} STATUS reads")
            print(f"ramp_dac_steps_{label} = {ramp['dac_max'] - ramp['dac_min']}")
            print(f"ramp_vctrl_at_lock_{label} = {ramp['vctrl_at_lock']:.4f}")
            if ramp.get("inside_cycles") is not None:
                print(f"ramp_inside_us_{label} = {ramp['inside_cycles'] / tables.fref_hz * 1e6:.3f}")
            print(f"ramp_vctrl_min_{label} = {ramp['vctrl_min']:.4f}")
            print(f"ramp_vctrl_max_{label} = {ramp['vctrl_max']:.4f}")
            print(f"ramp_peak_err_pct = {peak_error_pct(np.load(ramp['errors_file']), 1 / tables.fref_hz):.4f}")
            print(f"ramp_lol_flags = {flags_raised(np.load(ramp['status_file']))}")

        own = resource.getrusage(resource.RUSAGE_SELF)
        print(f"cpu_s = {self.cpu() + own.ru_utime + own.ru_stime:.1f}")
        if problems:
            raise TableError("; ".join(problems))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.parse_args(argv)
    try:
        Bench().main()
    except (BlockError, TableError, dacbench.DacError, spice.SpiceError, measure.MeasureError, netlist.NetlistError,
            model.TableRangeError, cosim.CosimError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
