"""The model bench: block tables at the corner and both temperature ends, and the loop model on them."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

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
# preset resistance a unit of rscale, fitted to func_preset's settling (runs build/pump/pre_*_2)
PRESET_OHM = 160.0
# detector reset pulse by process: func_pfd's shorter pulse (runs build/pump/pfd_*_final)
PFD_RESET_S = {"tt": 32.3e-12, "ss": 38.0e-12, "ff": 27.4e-12}
ICP_CODES = range(8)
CODE_STEP = 0.25  # DAC sweep step, in codes
DIVIDER_N = (12, 18)  # the rows' ends
DIVIDER_FIN = 4.5e9
COLD_N = (12, 16, 18)
N_ROWS = range(12, 19)
RAMP_N = 16
R3_POINTS = 5  # cold starts across one band step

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


def table_frequency(t, v, level, start, end, label):
    """A table point's settled frequency, for blocks.sized_frequencies."""
    try:
        return settled_frequency(t, v, level, start, end)[0]
    except TableError as error:
        raise TableError(f"{label}: {error}") from None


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


def dac_ratio(vlb_by_code, vlb_points, f_points, ref_code=DAC_MID):
    """f(code) / f(ref_code) for every code: f(VLB) through the measured points (a parabola
    through three), VLB of each code from the DAC's own sweep. A code whose VLB lies outside the
    measured points fails."""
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
    return (f / f[ref_code]).tolist()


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
    def dac_vlb(self, temp):
        name = f"dac_vlb_t{temp:g}"

        def deck(options):
            return f"""Vdd vdd 0 {{vdd}}
Ven en_s 0 {{vdd}}
Ren en_s en 10
{dacbench.code_bits()}
{blocks.bias(self.use("bias"))}
Npr icpref icpref vdd vdd pmos_lvt l=40n nfin=8 {blocks.junctions(8)}
{blocks.dac7(self.use("dac7"))}
Cvlb vlb 0 1f
.options {options}
.control
dc vc 0 127 {CODE_STEP}
wrdata {name}.txt v(vlb)
echo {spice.DONE}
.endc"""

        # the dac bench's own sweep: bits ramp between codes, and a sweep that stops is run once
        # more with rshunt (at ss/-40 C the plain sweep stops at code 21)
        try:
            self.run(deck(dacbench.SWEEP_OPTIONS), name, 10, temp)
        except spice.SpiceError:
            self.run(deck(dacbench.RETRY_OPTIONS), f"{name}_retry", 10, temp)
            print(f"dac_sweep_retried_t{temp:g} = 1")
        code, vlb = measure.read_columns(self.folder / f"{name}.txt", ["vlb"])["vlb"]
        per_code = int(round(1 / CODE_STEP))
        code, vlb = code[::per_code], vlb[::per_code]
        if code.size != 128 or np.any(np.abs(code - np.arange(128)) > 1e-6):
            raise TableError(f"{name}: the sweep gave {code.size} codes, not 0..127")
        if not np.all(np.diff(vlb) < 0):
            raise TableError(f"{name}: VLB does not fall with every code (the DAC's current must rise)")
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
        return divider_counts(measure.crossings(t, ck, level), measure.crossings(t, fb, level), segments)

    # the oscillator
    def table_deck(self, points, steps, stop, name, temp):
        """The oscillator stepped through (band, vlb, vctrl) points by PWL sources on the band
        pins, VLB and VCTRL. CK drives the divider's first cell (held at /2: the cells behind it
        load only that cell) and the output buffer with its corrector into the pin. VLB is
        driven in place of dac7, through VLB_R with VLB_C to VDD as dac7's output node has."""
        bands = [band for band, _, _ in points]
        lines = ["Vdd vdd 0 {vdd}", "Ven en_s 0 {vdd}", "Ren en_s en 10"]
        for bit in range(3):
            levels = [self.vdd * (band >> bit & 1) for band in bands]
            lines += [f"Vb{bit} b{bit}_s 0 PWL({pwl(levels, steps)})", f"Rb{bit} b{bit}_s b{bit} 10"]
        nets = {"ck", "ckb", "vlb", "nbias", "pbias", "icpref", "trim", "vctrl"}
        state = self.reference_state(DAC_MID, temp)
        start = [f"v({node})={value:.9g}" for node, value in sorted(state.items())
                 if not (node.startswith(("xdac.", "xcp.")) or node in ("vlb", "icpref"))]
        start += [f"v(vlb)={points[0][1]:.9g}", f"v(vlb_s)={points[0][1]:.9g}", f"v(vdd)={self.vdd}",
                  f"v(en)={self.vdd}", f"v(en_s)={self.vdd}"]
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
                  blocks.routes(nets), self.kick("xvco"), blocks.ic_lines(start), self.dcc_ic(""),
                  blocks.OPTIONS, ".control", "save v(ck)", f"tran 1p {stop:.6g} 0 {TMAX} uic",
                  f"wrdata {name}.txt v(ck)", f"echo {spice.DONE}", ".endc"]
        return "\n".join(lines)

    def table_run(self, points, temp, name, expected=None):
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
        found = self.sized_run(lambda steps, stop, run: self.table_deck(points, steps, stop, run, temp), name,
                               settles, lengths, labels, 30, temp, measure_window=table_frequency, periods=PERIODS)
        self.report["resized_runs"] = self.resized_runs
        return found.freqs

    def vco_points(self, vlb, shape_band, bands, check_band=None):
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
        points += [(("dac", code), (shape_band, vlb[code], vpre)) for code in DAC_ENDS]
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

    # the whole set of tables
    def tables(self, temps=TEMPS):
        """model.Tables at this corner at the given temperatures (both ends by default), with the
        separability checks and the CPU of each part. At the first temperature a transient finds
        the bands, and the band nearest 4 GHz is then measured over VCTRL and DAC; a second
        temperature takes one transient, with the check points of the separable form."""
        vlb, found = {}, {}
        shape_band = check_band = None
        for temp in temps:
            vlb[temp] = self.timed("dac_dc", self.dac_vlb, temp)
            self.timed("dac_dc", self.reference_state, DAC_MID, temp)
            found[temp] = {}
            if shape_band is None:
                points = self.vco_points(vlb[temp], None, range(8))
                freqs = self.timed("vco", self.table_run, [point for _, point in points], temp, f"bands_t{temp:g}")
                found[temp] = dict(zip([label for label, _ in points], freqs))
                band_hz = [found[temp][("band", band)] for band in range(8)]
                shape_band = nearest_band(band_hz, RAMP_N * FREF)
                check_band = nearest_band(band_hz, min(N_ROWS) * FREF)
                points = self.vco_points(vlb[temp], shape_band, [])
            else:
                points = self.vco_points(vlb[temp], shape_band, [b for b in range(8) if b != shape_band], check_band)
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
        process = os.environ.get("SIGNOFF_PROCESS", "")
        if process not in PFD_RESET_S:
            raise BlockError(f"no detector reset pulse measured for process '{process}'")

        def shape(temp):
            return [found[temp][("level", level)] for level in VCTRL_LEVELS]

        def dac_points(temp):
            return ([vlb[temp][DAC_ENDS[0]], vlb[temp][DAC_MID], vlb[temp][DAC_ENDS[1]]],
                    [found[temp][("dac", DAC_ENDS[0])], found[temp][("level", "vpre")], found[temp][("dac", DAC_ENDS[1])]])

        tables = model.Tables(
            vdd_v=self.vdd, temps_c=list(temps), vco_vctrl_v=vctrl,
            vco_hz=[separable_vco([found[temp][("band", band)] for band in range(8)], shape(temp), ref) for temp in temps],
            dac_codes=list(range(128)),
            dac_ratio=[dac_ratio(vlb[temp], *dac_points(temp)) for temp in temps],
            pump_vctrl_v=levels.tolist(), pump_up_a=[pump[temp][1].tolist() for temp in temps],
            pump_dn_a=[pump[temp][2].tolist() for temp in temps], r1_ohm=r1, c1_f=c1, c2_f=c2,
            dac_ref=DAC_MID, pump_code=PUMP_CODE, preset_ohm=PRESET_OHM * self.params.get("rscale", 1.0),
            pfd_reset_s=PFD_RESET_S[process],
            taps=dict(TAPS), fref_hz=FREF,
            icp_ratio=[(np.array(pump[temp][3]) / pump[temp][3][PUMP_CODE]).tolist() for temp in temps],
            name=f"model bench at {corner}",
            source={"vco": f"vco_t* (this run, schematic, TMAX {TMAX:g} s)",
                    "dac": "dac_vlb_t* (DC sweep of dac7) and vco_t* (f at the VLB of codes 0, 64, 127)",
                    "pump": f"pump_t* (DC, code {PUMP_CODE} over {levels.size} levels 0..VDD, every code at VPRE)",
                    "filter": "lf's R1, C1, C2 from the simulated netlist at this corner's rscale and cscale",
                    "divider": f"N exactly; divider_count measured {counts} at N = {DIVIDER_N} "
                               f"({DIVIDER_FIN / 1e9:g} GHz, the corner's temperature)"},
            derived=[f"Every band's curve is its VPRE frequency times band {shape_band}'s curve over VCTRL, "
                     "normalised at VPRE (errors at the check points are printed by the bench).",
                     "The DAC's ratio f(code)/f(64) is measured in the same band at VPRE and taken for every band and VCTRL.",
                     f"Preset resistance {PRESET_OHM:g} ohm x rscale and detector reset {PFD_RESET_S[process] * 1e12:g} ps are "
                     "fitted to func_preset and func_pfd at this process; comparator hysteresis 10 mV is "
                     "the model's default, not measured here."])

        # checks of the separable form at the hot end, through the tables themselves
        temp = temps[-1]
        checked = len(temps) > 1
        measured = found[temp][("check_dac", DAC_ENDS[0])] if checked else None
        if checked:
            self.report[f"sep_dac_err_pct_t{temp:g}"] = error_pct(measured, tables.vco(shape_band, DAC_ENDS[0], vh, temp)[0])
            band = check_band
            measured = found[temp][("check_band", band)]
            self.report[f"sep_band{band}_err_pct_t{temp:g}"] = error_pct(measured, tables.vco(band, DAC_MID, vh, temp)[0])
            step_measured = measured / found[temp][("band", band)] - 1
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
        band step (R3)."""
        cold = [{"label": f"n{n}_t{temp:g}", "n": n, "temp": temp} for temp in TEMPS for n in COLD_N]
        cold += [{"label": f"n{n}_t{corner_temp:g}", "n": n, "temp": corner_temp} for n in N_ROWS
                 if not (corner_temp in TEMPS and n in COLD_N)]
        vpre = self.volts("vpre")
        band = nearest_band([tables.vco(b, DAC_MID, vpre, corner_temp)[0] for b in range(8)], RAMP_N * FREF)
        slower = band + 1 if band < 7 else band - 1  # band codes count down in frequency
        step = tables.vco(min(band, slower), DAC_MID, vpre, corner_temp)[0] / \
            tables.vco(max(band, slower), DAC_MID, vpre, corner_temp)[0]
        cold += [{"label": f"r3_{k}", "n": RAMP_N, "temp": corner_temp, "scale": step ** (k / R3_POINTS)}
                 for k in range(1, R3_POINTS + 1)]
        return cold

    def main(self):
        corner_temp = float(blocks.environment("SIGNOFF_TEMP"))
        tables = self.tables()
        tables.to_json(self.folder / "tables.json")
        print(f"r1_ohm = {tables.r1_ohm:.6g}")
        print(f"c1_pf = {tables.c1_f * 1e12:.6g}")
        print(f"c2_pf = {tables.c2_f * 1e12:.6g}")
        for key, value in self.report.items():
            print(f"{key} = {value:.6g}")
        sys.stdout.flush()

        cold = self.cases(tables, corner_temp)
        result = closedloop.run(self.folder / "tables.json", self.folder / "closedloop", cold=cold, ramp=True)
        found, ramp = result["cold"], result["ramp"]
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

        # cold start at 3.0, 4.0 and 4.5 GHz at both ends
        for temp in TEMPS:
            for n in COLD_N:
                case = found[f"n{n}_t{temp:g}"]
                state = "lock" if case["locked"] else "cal_fail" if case["cal_fail"] else "no lock flag"
                print(f"-- cold start N {n}, {temp:g} C: {state}, band {case['band']}, DAC {case['dac']}, "
                      f"ICP code {case['icp']}, VCTRL {case['vctrl']:.4f} V")
                if case["locked"]:
                    print(f"coldstart_us = {case['coldstart_us']:.4f}")
                else:
                    problems.append(f"the cold start at N = {n}, {temp:g} C ended in {state} "
                                    f"after {case['coldstart_us']:.3f} us")

        # R3: the target across one band step
        for k in range(1, R3_POINTS + 1):
            case = found[f"r3_{k}"]
            print(f"-- R3 case {k}: oscillator x {case['scale']:.5f}, band {case['band']}, locked {case['locked']}")
            print(f"r3_vctrl_lock_{k} = {case['vctrl']:.4f}")
            print(f"r3_coldstart_us_{k} = {case['coldstart_us']:.4f}")

        # the ramp
        if not ramp["locked"]:
            problems.append(f"the ramp's cold start at N = {RAMP_N}, {TEMPS[0]:g} C did not lock")
        else:
            print(f"-- ramp N {RAMP_N}: band {ramp['band']}, DAC {ramp['dac_min']}..{ramp['dac_max']}, "
                  f"VCTRL {ramp['vctrl_min']:.3f}..{ramp['vctrl_max']:.3f} V, {ramp['reads']} STATUS reads")
            print(f"ramp_dac_min = {ramp['dac_min']}")
            print(f"ramp_dac_max = {ramp['dac_max']}")
            print(f"ramp_vctrl_min = {ramp['vctrl_min']:.4f}")
            print(f"ramp_vctrl_max = {ramp['vctrl_max']:.4f}")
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
    except (BlockError, TableError, spice.SpiceError, measure.MeasureError, netlist.NetlistError,
            model.TableRangeError, cosim.CosimError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
