"""The model bench: block tables at the corner and both temperature ends, and the loop model on them."""

import argparse
import json
import math
import os
import resource
import sys
from pathlib import Path

import cocotb
import numpy as np

# Absolute imports: cocotb loads this file as a top-level module for the tests at its end.
from pennant import blocks, cosim, measure, model, netlist, spice
from pennant.blocks import DAC_MID, TMAX, BlockError

FREF = 250e6
TREF = 1 / FREF
TEMPS = (-40.0, 125.0)
TAPS = {"vl": 0.27 / 0.7, "vpre": 0.35 / 0.7, "vh": 0.43 / 0.7}  # cp's ladder, ratios of VDD
VCTRL_LEVELS = (0.0, 0.2, "vl", "vpre", "vh", 0.5, "vdd")
SHAPE_ORDER = ("vpre", "vh", 0.5, "vdd", "vl", 0.2, 0.0)  # run order: small steps first
DAC_ENDS = (0, 127)
PUMP_STEP = 0.025  # V, 0..VDD
PUMP_CODE = 3
COLD_N = (12, 16, 18)
N_ROWS = range(12, 19)
ICP_CODES = range(8)
RAMP_N = 16
R3_POINTS = 5  # cold starts across one band step

# table runs: settling before each window, by what changed
SETTLE_FIRST = 7e-9
SETTLE_BAND = 3.5e-9
SETTLE_STEP = 2.5e-9
WINDOW = 2e-9
WINDOW_SLOW = 3.5e-9  # bands 4..7 at the band run: eight periods down to 2.3 GHz
DRIFT_LIMIT = 4e-3  # largest change of frequency between the halves of a window
VLB_R, VLB_C = "200", "1p"  # VLB drive in place of dac7, whose output node has 1 pF to VDD

# cosim
LOCK_LIMIT = 5000  # REF cycles (20 us) a cold start may take
LOCK_SETTLE = 500  # REF cycles after the lock flag before VCTRL is taken as the lock point
RAMP_CYCLES = 250000  # 1 ms each way
RAMP_HOLD = 2500  # REF cycles locked before the ramp starts
RAMP_READ = 16  # REF cycles between STATUS reads in the ramp
CASES_ENV, TABLES_ENV = "MODELBENCH_CASES", "MODELBENCH_TABLES"


class TableError(Exception):
    """A table measurement or a case that can't give its figure."""


# ---- measurement code ------------------------------------------------------------------------
def settled_frequency(t, v, level, start, end, limit=DRIFT_LIMIT):
    """(frequency over [start, end], relative change between its halves); fails past `limit`."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    inside = (t >= start) & (t <= end)
    middle = (start + end) / 2
    whole = measure.frequency(t[inside], v[inside], level, start, 4)
    early = measure.frequency(t[inside & (t <= middle)], v[inside & (t <= middle)], level, start, 3)
    late = measure.frequency(t[inside & (t >= middle)], v[inside & (t >= middle)], level, middle, 3)
    drift = late / early - 1
    if abs(drift) > limit:
        raise TableError(f"not settled in {start * 1e9:.2f}..{end * 1e9:.2f} ns: {early / 1e9:.4f} then {late / 1e9:.4f} GHz")
    return whole, drift


def schedule(settles, window=WINDOW):
    """Windows (start, end) and step times of levels each settling settles[k] after its step;
    window is one length for all or a length a level."""
    lengths = window if np.ndim(window) else [window] * len(settles)
    if len(lengths) != len(settles):
        raise TableError(f"{len(lengths)} windows for {len(settles)} levels")
    windows, steps, end = [], [], 0.0
    for k, settle in enumerate(settles):
        if k:
            steps.append(end)
        start = end + settle
        end = start + lengths[k]
        windows.append((start, end))
    return windows, steps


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

    def volts(self, level):
        """A VCTRL level: volts, a preset tap's name, or 'vdd'."""
        if level == "vdd":
            return self.vdd
        if isinstance(level, str):
            return TAPS[level] * self.vdd
        return float(level)

    # the DAC's VLB at every code (DC)
    def dac_vlb(self, temp):
        name = f"dac_vlb_t{temp:g}"
        bits = "\n".join(f"Bd{k} s{k} 0 V = {{vdd}}*(floor((v(vc)+0.5)/{2 ** k}) - 2*floor((v(vc)+0.5)/{2 ** (k + 1)}))\n"
                         f"Rd{k} s{k} d{k} 1k" for k in range(7))
        deck = f"""Vdd vdd 0 {{vdd}}
Ven en_s 0 {{vdd}}
Ren en_s en 10
Vc vc 0 0
{bits}
{blocks.bias(self.use("bias"))}
Npr icpref icpref vdd vdd pmos_lvt l=40n nfin=8
{blocks.dac7(self.use("dac7"))}
Cvlb vlb 0 1f
.control
dc vc 0 127 1
wrdata {name}.txt v(vlb)
echo {spice.DONE}
.endc"""
        self.run(deck, name, 10, temp)
        code, vlb = measure.read_columns(self.folder / f"{name}.txt", ["vlb"])["vlb"]
        if code.size != 128 or np.any(np.abs(code - np.arange(128)) > 1e-6):
            raise TableError(f"{name}: the sweep gave {code.size} codes, not 0..127")
        if not np.all(np.diff(vlb) < 0):
            raise TableError(f"{name}: VLB does not fall with every code (the DAC's current must rise)")
        return vlb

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
        lines += [f"Vc vc_s 0 PWL({pwl([v for _, _, v in points], steps)})", f"Rc vc_s vctrl {blocks.VC_R}",
                  f"Cc vctrl 0 {blocks.VC_C}",
                  f"Vlb vlb_s 0 PWL({pwl([vlb for _, vlb, _ in points], steps)})", f"Rlb vlb_s vlb {VLB_R}",
                  f"Clb vlb vdd {VLB_C}",
                  blocks.bias(self.use("bias")), "Npr icpref icpref vdd vdd pmos_lvt l=40n nfin=8",
                  blocks.vco("vctrl", self.use("vco")),
                  "Xc0 ck ck1 0 md0 vdd vdd vdd 0 div_tspc23", "Xin_ck1 ck1 vdd 0 logic_input",
                  "Cw_md0 md0 0 {(0.15f+0.1f)*wire_scale}", blocks.LOGIC_INPUT,
                  blocks.obuf(self.use("obuf")), blocks.dcc(self.use("dcc")), f"Cpin clk_out 0 {blocks.PIN_LOAD}",
                  blocks.routes(nets), self.kick("xvco"), blocks.ic_lines(start), self.dcc_ic(""),
                  ".options method=trap", ".control", "save v(ck)", f"tran 1p {stop:.6g} 0 {TMAX} uic",
                  f"wrdata {name}.txt v(ck)", f"echo {spice.DONE}", ".endc"]
        return "\n".join(lines)

    def table_run(self, points, temp, name, lengths=None):
        """Frequency (Hz) and drift at each (band, vlb, vctrl) point, from one transient."""
        settles = [SETTLE_FIRST] + [SETTLE_BAND if now[0] != before[0] else SETTLE_STEP
                                    for before, now in zip(points, points[1:])]
        windows, steps = schedule(settles, WINDOW if lengths is None else lengths)
        self.run(self.table_deck(points, steps, windows[-1][1], name, temp), name, 30, temp)
        t, v = measure.read_columns(self.folder / f"{name}.txt", ["ck"])["ck"]
        if t[-1] < windows[-1][1] - 1e-12:
            raise TableError(f"{name}: the run ends at {t[-1] * 1e9:.3f} ns, short of {windows[-1][1] * 1e9:.3f} ns")
        found = []
        for (start, end), point in zip(windows, points):
            try:
                found.append(settled_frequency(t, v, self.vdd / 2, start, end))
            except (TableError, measure.MeasureError) as error:
                raise TableError(f"{name}, band {point[0]}, VLB {point[1]:.4f} V, VCTRL {point[2]:.4f} V: {error}") from None
        return found

    # the whole set of tables
    def tables(self):
        """model.Tables at this corner, with the separability and repeat checks and the CPU of each part."""
        cpu, checks, vlb, band_hz, shape_hz, dac_points = {}, {}, {}, {}, {}, {}
        vpre, vh = self.volts("vpre"), self.volts("vh")
        shape_band = None
        for temp in TEMPS:
            before = self.cpu()
            vlb[temp] = self.dac_vlb(temp)
            self.reference_state(DAC_MID, temp)
            cpu[f"dac_dc_t{temp:g}"] = self.cpu() - before
            v64 = vlb[temp][DAC_MID]

            before = self.cpu()
            found = self.table_run([(band, v64, vpre) for band in range(8)], temp, f"bands_t{temp:g}",
                                   [WINDOW if band < 4 else WINDOW_SLOW for band in range(8)])
            band_hz[temp] = [f for f, _ in found]
            cpu[f"vco_bands_t{temp:g}"] = self.cpu() - before
            if shape_band is None:  # the ramp's band, measured whole at both ends
                shape_band = nearest_band(band_hz[temp], RAMP_N * FREF)
            ends = sorted({nearest_band(band_hz[temp], n * FREF) for n in (min(N_ROWS), max(N_ROWS))} - {shape_band})

            before = self.cpu()
            points = [(shape_band, v64, self.volts(level)) for level in SHAPE_ORDER]
            points += [(shape_band, vlb[temp][code], vpre) for code in DAC_ENDS]
            points += [(shape_band, vlb[temp][DAC_ENDS[0]], vh)] + [(band, v64, vh) for band in ends]
            found = [f for f, _ in self.table_run(points, temp, f"shape_t{temp:g}")]
            cpu[f"vco_shape_t{temp:g}"] = self.cpu() - before
            by_level = dict(zip(SHAPE_ORDER, found))
            shape_hz[temp] = [by_level[level] for level in VCTRL_LEVELS]
            dac_points[temp] = ([vlb[temp][DAC_ENDS[0]], v64, vlb[temp][DAC_ENDS[1]]],
                                [found[len(SHAPE_ORDER)], by_level["vpre"], found[len(SHAPE_ORDER) + 1]])
            checks[temp] = {"repeat": (shape_band, by_level["vpre"], band_hz[temp][shape_band]),
                            "dac": (shape_band, DAC_ENDS[0], found[len(SHAPE_ORDER) + 2]),
                            "bands": [(band, f) for band, f in zip(ends, found[len(SHAPE_ORDER) + 3:])]}

        before = self.cpu()
        levels = np.linspace(0.0, self.vdd, int(round(self.vdd / PUMP_STEP)) + 1)
        pump = {temp: self.pump_iv(levels, PUMP_CODE, temp) for temp in TEMPS}
        codes = {code: self.pump_iv([vpre], code, TEMPS[0]) for code in (min(ICP_CODES), max(ICP_CODES))}
        cpu["pump"] = self.cpu() - before

        r1, c1, c2 = netlist.loop_filter(Path(self.cells).read_text(), self.params)
        vctrl = [self.volts(level) for level in VCTRL_LEVELS]
        ref = VCTRL_LEVELS.index("vpre")
        corner = os.environ.get("SIGNOFF_CORNER", "")
        tables = model.Tables(
            vdd_v=self.vdd, temps_c=list(TEMPS), vco_vctrl_v=vctrl,
            vco_hz=[separable_vco(band_hz[temp], shape_hz[temp], ref) for temp in TEMPS],
            dac_codes=list(range(128)),
            dac_ratio=[dac_ratio(vlb[temp], *dac_points[temp]) for temp in TEMPS],
            pump_vctrl_v=levels.tolist(), pump_up_a=[list(pump[temp][0]) for temp in TEMPS],
            pump_dn_a=[list(pump[temp][1]) for temp in TEMPS], r1_ohm=r1, c1_f=c1, c2_f=c2,
            dac_ref=DAC_MID, pump_code=PUMP_CODE, preset_ohm=700.0 * self.params.get("rscale", 1.0),
            taps=dict(TAPS), fref_hz=FREF, name=f"model bench at {corner}",
            source={"vco": f"bands_t*, shape_t* (this run, schematic, TMAX {TMAX:g} s)",
                    "dac": "dac_vlb_t* (DC sweep of dac7) and shape_t* (f at VLB of codes 0, 64, 127)",
                    "pump": f"pump_up/dn_i{PUMP_CODE}_t* (DC, {levels.size} levels 0..VDD)",
                    "filter": "lf's R1, C1, C2 from the simulated netlist at this corner's rscale and cscale",
                    "divider": "N exactly: func_div counts N at every N 8..31 (doc/notes/divider.md)"},
            derived=[f"Every band's curve is its VPRE frequency times band {shape_band}'s curve over VCTRL, "
                     "normalised at VPRE (errors at the check points are printed by the bench).",
                     "The DAC's ratio f(code)/f(64) is measured in the same band at VPRE and taken for every band and VCTRL.",
                     f"ICP code k scales the code-{PUMP_CODE} currents by (5 + k)/8 (code 0 and 7 checked at VPRE).",
                     "Preset resistance 700 ohm x rscale, detector reset 30 ps and comparator hysteresis 10 mV are "
                     "the model's defaults, not measured here."])

        # checks of the separable form, through the tables themselves
        for temp in TEMPS:
            band, measured, again = checks[temp]["repeat"]
            self.report[f"table_repeat_pct_t{temp:g}"] = error_pct(measured, again)
            band, code, measured = checks[temp]["dac"]
            self.report[f"sep_dac_err_pct_t{temp:g}"] = error_pct(measured, tables.vco(band, code, vh, temp)[0])
            for band, measured in checks[temp]["bands"]:
                self.report[f"sep_band{band}_err_pct_t{temp:g}"] = error_pct(measured, tables.vco(band, DAC_MID, vh, temp)[0])
                step_measured = measured / band_hz[temp][band] - 1
                step_model = tables.vco(band, DAC_MID, vh, temp)[0] / tables.vco(band, DAC_MID, vpre, temp)[0] - 1
                self.report[f"sep_band{band}_kvco_err_pct_t{temp:g}"] = (step_model / step_measured - 1) * 100
        for code, (up, dn) in codes.items():
            expected = tables.icp(code, vpre, TEMPS[0])
            self.report[f"icp_code{code}_ratio_err_pct"] = ((up[0] + dn[0]) / 2 / expected - 1) * 100
        self.report |= {f"cpu_{key}_s": value for key, value in cpu.items()}
        self.report["shape_band"] = shape_band
        for temp in TEMPS:
            for band, f in enumerate(band_hz[temp]):
                self.report[f"f_ghz_band{band}_vpre_t{temp:g}"] = f / 1e9
            for level, f in zip(VCTRL_LEVELS, shape_hz[temp]):
                self.report[f"f_ghz_shape_{level}_t{temp:g}"] = f / 1e9
        return tables

    # the logic around the model
    def cases(self, tables, corner_temp):
        """Cold starts: N = 12, 16, 18 at both ends; every N at the corner's temperature (the
        bandwidth rows' ICP code); N = 16 with the oscillator scaled across one band step (R3)."""
        cold = [{"label": f"n{n}_t{temp:g}", "n": n, "temp": temp, "scale": 1.0} for temp in TEMPS for n in COLD_N]
        cold += [{"label": f"n{n}_t{corner_temp:g}", "n": n, "temp": corner_temp, "scale": 1.0} for n in N_ROWS
                 if not (corner_temp in TEMPS and n in COLD_N)]
        band = nearest_band([tables.vco(b, DAC_MID, self.volts("vpre"), corner_temp)[0] for b in range(8)], RAMP_N * FREF)
        lower = min(band + 1, 7) if band < 7 else band - 1
        step = tables.vco(min(band, lower), DAC_MID, self.volts("vpre"), corner_temp)[0] / \
            tables.vco(max(band, lower), DAC_MID, self.volts("vpre"), corner_temp)[0]
        cold += [{"label": f"r3_{k}", "n": RAMP_N, "temp": corner_temp, "scale": step ** (k / R3_POINTS)}
                 for k in range(1, R3_POINTS + 1)]
        return cold

    def logic(self, tables, cold, ramp=True):
        """Run the cold starts and the ramp through cocotb; {label: case} and the ramp's figures."""
        path = (self.folder / "tables.json").resolve()
        tables.to_json(path)
        (self.folder / "cases.json").write_text(json.dumps({"cold": cold, "ramp_cycles": RAMP_CYCLES}))
        env = {TABLES_ENV: str(path), CASES_ENV: str((self.folder / "cases.json").resolve())}
        wanted = ["cold_starts", "temperature_ramp"] if ramp else ["cold_starts"]
        # cocotb's runner gives the simulator this process's sys.path as its PYTHONPATH
        for folder in (str(blocks.ROOT), str(Path(__file__).parent)):
            if folder not in sys.path:
                sys.path.append(folder)
        result = cosim.run(Path(__file__), self.folder / "cosim", testcase=wanted, env=env,
                           sources=sorted((blocks.ROOT / "rtl").glob("*.sv")))
        self.report["cpu_cosim_s"] = result.cpu_s
        for name, passed in result.tests.items():
            if not passed:
                raise TableError(f"the cocotb test {name} failed; see {result.log}")
        found = {value["label"]: value for test, name, value in result.figures if name == "case"}
        missing = [case["label"] for case in cold if case["label"] not in found]
        if missing:
            raise TableError(f"cold starts {missing} gave no result; see {result.log}")
        ramps = [value for test, name, value in result.figures if name == "ramp"]
        if ramp and len(ramps) != 1:
            raise TableError(f"the ramp gave {len(ramps)} results; see {result.log}")
        return found, (ramps[0] if ramp else None)

    def main(self):
        corner_temp = float(blocks.environment("SIGNOFF_TEMP"))
        tables = self.tables()
        cold = self.cases(tables, corner_temp)
        found, ramp = self.logic(tables, cold)
        problems = []

        print(f"r1_ohm = {tables.r1_ohm:.6g}")
        print(f"c1_pf = {tables.c1_f * 1e12:.6g}")
        print(f"c2_pf = {tables.c2_f * 1e12:.6g}")
        for key, value in self.report.items():
            print(f"{key} = {value:.6g}")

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
                print(f"-- cold start N {n}, {temp:g} C: {state}, band {case['band']}, DAC {case['dac']}, ICP code {case['icp']}")
                print(f"coldstart_us = {case['cycles'] * TREF * 1e6:.4f}")

        # R3: the target across one band step
        for k in range(1, R3_POINTS + 1):
            case = found[f"r3_{k}"]
            print(f"-- R3 case {k}: oscillator x {case['scale']:.5f}, band {case['band']}, locked {case['locked']}")
            print(f"r3_vctrl_lock_{k} = {case['vctrl']:.4f}")
            print(f"r3_coldstart_us_{k} = {case['cycles'] * TREF * 1e6:.4f}")

        # the ramp
        if not ramp["locked"]:
            problems.append(f"the ramp's cold start at N = {RAMP_N}, {TEMPS[0]:g} C did not lock")
        else:
            print(f"-- ramp N {RAMP_N}: band {ramp['band']}, DAC {ramp['dac_min']}..{ramp['dac_max']}, "
                  f"VCTRL {ramp['vctrl_min']:.3f}..{ramp['vctrl_max']:.3f} V, {ramp['reads']} STATUS reads")
            print(f"ramp_dac_min = {ramp['dac_min']}")
            print(f"ramp_dac_max = {ramp['dac_max']}")
            print(f"ramp_peak_err_pct = {ramp['peak_err_pct']:.4f}")
            print(f"ramp_lol_flags = {ramp['lol_flags']}")

        own = resource.getrusage(resource.RUSAGE_SELF)
        print(f"cpu_s = {self.cpu() + own.ru_utime + own.ru_stime:.1f}")
        if problems:
            raise TableError("; ".join(problems))


# ---- cocotb tests (run by Bench.logic through pennant.cosim) -----------------------------------
def bench_inputs():
    tables = model.Tables.from_json(os.environ[TABLES_ENV])
    return tables, json.loads(Path(os.environ[CASES_ENV]).read_text())


async def cold_start(bench, plant_now, n, track=False):
    """Enable at ratio n; REF cycles from the reset's release to the lock flag or cal_fail."""
    start = bench.count
    await bench.cycles(3)  # the logic leaves reset two REF cycles after rst_n rises
    await bench.write(cosim.NDIV, n)
    await bench.write(cosim.CTRL, cosim.ENABLE | (cosim.TRACK if track else 0))
    taken = await bench.until(lambda b: b.status & (cosim.LOCK | cosim.CAL_FAIL), LOCK_LIMIT)
    status = bench.status
    return {"cycles": bench.count - start, "locked": bool(taken and status & cosim.LOCK),
            "cal_fail": bool(status & cosim.CAL_FAIL)}


async def codes(bench):
    return {"band": await bench.read(cosim.BAND), "dac": await bench.read(cosim.DAC), "icp": await bench.read(cosim.ICP)}


@cocotb.test()
async def cold_starts(dut):
    from pennant.plant import Plant

    tables, cases = bench_inputs()
    bench = None
    for case in cases["cold"]:
        plant_now = Plant(tables if case["scale"] == 1.0 else tables.scaled(case["scale"]), temp=case["temp"])
        if bench is None:
            bench = await cosim.Harness.start(dut, plant_now, "cold_starts")
        else:  # a fresh cold plant under reset
            dut.rst_n.value = 0
            await bench.cycles(2)
            bench.plant = plant_now
            await bench.cycles(4)
            dut.rst_n.value = 1
        found = await cold_start(bench, plant_now, case["n"])
        if found["locked"]:
            await bench.cycles(LOCK_SETTLE)
        found |= await codes(bench)
        bench.figure("case", case | found | {"vctrl": plant_now.v2})


@cocotb.test()
async def temperature_ramp(dut):
    from pennant.plant import Plant

    tables, cases = bench_inputs()
    low, high = tables.temps_c
    half = cases["ramp_cycles"]
    plant_now = Plant(tables, temp=low)
    bench = await cosim.Harness.start(dut, plant_now, "temperature_ramp")
    found = await cold_start(bench, plant_now, RAMP_N, track=True)
    if not found["locked"]:
        bench.figure("ramp", found)
        return
    await bench.cycles(RAMP_HOLD)
    await bench.write(cosim.STATUS, cosim.LOL)
    first = len(plant_now.errors)
    band = (await codes(bench))["band"]
    words, dacs, volts = [], [], []
    for k in range(0, 2 * half, RAMP_READ):
        share = k / half if k < half else 2 - k / half
        plant_now.temp = low + (high - low) * share
        word = await bench.read_status()
        words.append(word)
        dacs.append(bench.controls.dac)
        volts.append(plant_now.v2)
        if word & cosim.LOL:
            await bench.write(cosim.STATUS, cosim.LOL)
            await bench.cycles(RAMP_READ - 2)
        else:
            await bench.cycles(RAMP_READ - 1)
    bench.figure("ramp", found | {"band": band, "reads": len(words), "lol_flags": flags_raised(words),
                                  "peak_err_pct": peak_error_pct(plant_now.errors[first:], plant_now.tref),
                                  "dac_min": min(dacs), "dac_max": max(dacs),
                                  "vctrl_min": min(volts), "vctrl_max": max(volts)})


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
