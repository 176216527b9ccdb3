"""The vco bench: every band over the control window at DAC mid code, at one temperature end."""

import math
import os
import tomllib

from . import blocks, measure, spice
from .blocks import (CK_LOADS, DAC_MID, PIN_LOAD, ROOT, VC_C, VC_R, BlockError, Blocks, bias, dac7, dcc, ic_lines,
                     junctions, obuf, routes, vco, vctrl_pwl)

VCTRLS = (0.20, 0.50)  # the control window's ends
VPRE = 0.35  # the DAC range's VCTRL
BANDS = range(8)  # code 0 is the highest band
TEMPS = (-40.0, 125.0)
DRIFT_TARGET_HZ = 4.0e9
DAC_ENDS = (0, 127)

# Largest step and options. No model or loop figure comes from this bench, and the rows need f
# to about 0.1 %. Each process takes about 40 steps a period of its fastest point (band 0 at
# 0.50 V: ss 4.9, tt 6.5, ff 8.6 GHz). chgtol stays at its default: 1e-16 (blocks.OPTIONS)
# rejected 30 % as many points as it accepted here. At tt a 5 ps step then put band 0 at
# 0.50 V 0.15 % low and 4 ps 0.002 %; at ff 3.3 ps 0.14 % and 3 ps 0.09 %. A run that stops
# with 'timestep too small' is tried once more at half its step.
STEP_BY_PROCESS = {"ss": 5e-12, "tt": 4e-12, "ff": 3e-12}
STEP_OTHERS = 3e-12
OPTIONS = ".options method=trap"

# settling before each window, by what changed (dac7 takes 17 to 35 ns after a code step, so
# each DAC code gets its own run)
SETTLE_FIRST = 7e-9  # power-up with the N-path filters preset to the ring's common mode
SETTLE_BAND = 1.0e-9  # one band up in frequency
SETTLE_STEP = 2.5e-9  # VCTRL through 1 kOhm and 0.3 pF
SETTLE_RESET = 6e-9  # from band 0 at the bottom of the window to band 7 at its top
SETTLE_DAC = 12e-9  # power-up at an end code: ff at -40 C moved 0.22 % within 7..9 ns at code 0

# The first plan gives each window PERIODS periods at the lowest frequency its band and level
# reached at the corner's process: floors about 12 % under the junction runs at either
# temperature end (band 0 at 0.20 V ss 3.97, tt 5.13, ff 6.72 GHz, doc/notes/vco.md), each band
# a process's ratio under the one above, 0.50 V above 0.20 V by less than the least Kvco/f
# (0.68 /V) gives, and the slow process's floors for an unknown one. When a window then holds
# too few edges, the run is repeated up to it with windows sized from the rates it measured
# (blocks.sized_frequencies). Later runs take their windows from the band table.
PERIODS = blocks.WINDOW_PERIODS
WINDOW_MIN = 1e-9
FLOOR_TOP_HZ = {"ss": 3.55e9, "tt": 4.6e9, "ff": 6.05e9}
FLOOR_RATIO = {"ss": 1.165, "tt": 1.155, "ff": 1.145}
FLOOR_SLOPE = 0.6  # 1/V
GUARD = blocks.RATE_GUARD

# the locked rows whose margins the bench prints: (row, figure it judges, margin's name, in % of the limit)
LIMITS = ROOT / "signoff/pennant.limits.toml"
MARGINS = (("fout_low", "vco.fmin_ghz", "fmin_margin_pct", True),
           ("fout_high", "vco.fmax_ghz", "fmax_margin_pct", True),
           ("band_overlap", "vco.overlap_pct", "overlap_margin_pts", False))

ROUTED = {"ck", "ckb", "vlb", "nbias", "pbias", "icpref", "trim", "vctrl"}

# the N-path filters' capacitors and outputs in ip/top/vco.sp
FILTER_NODES = ([f"xvco.{filt}.{side}{k}" for filt in ("xfa", "xfb") for side in ("cp", "cn") for k in range(3)]
                + ["xvco.fap", "xvco.fan", "xvco.fbp", "xvco.fbn"])


class TableError(Exception):
    """A band table that the bench's figures can't be taken from."""


# ---- measurement code ------------------------------------------------------------------------
def centre(row):
    """A band's centre: the middle of its range."""
    return (row[0] + row[-1]) / 2


def band_table(found, bands=BANDS, levels=VCTRLS):
    """{band: [f at each level]} checked: every band there, every frequency positive and finite,
    and the centres falling as the code rises (band 0 highest)."""
    table = {}
    for band in bands:
        if band not in found:
            raise TableError(f"band {band} is missing from the table")
        try:
            row = [float(f) for f in found[band]]
        except (TypeError, ValueError):
            raise TableError(f"band {band} holds a frequency that is not a number: {found[band]}") from None
        if len(row) != len(levels):
            raise TableError(f"band {band} has {len(row)} frequencies for {len(levels)} VCTRL levels")
        if not all(math.isfinite(f) and f > 0 for f in row):
            raise TableError(f"band {band} holds a frequency that is not a positive number: {row}")
        table[band] = row
    for band in list(bands)[:-1]:
        if not centre(table[band]) > centre(table[band + 1]):
            raise TableError(f"band {band + 1}'s centre is not below band {band}'s: the band order is broken")
    return table


def overlap_pct(higher, lower):
    """Overlap of two adjacent bands as a share of the step between their centres, in percent:
    (top of the lower band - bottom of the higher band) / (higher centre - lower centre)."""
    step = centre(higher) - centre(lower)
    if not step > 0:
        raise TableError(f"the higher band's centre {centre(higher):g} is not above the lower's {centre(lower):g}")
    return 100.0 * (max(lower) - min(higher)) / step


def output_range(table):
    """(lowest f of the lowest band, highest f of the highest band) over the window."""
    return min(table[max(table)]), max(table[min(table)])


def kvco_over_f(row, levels=VCTRLS):
    """Kvco/f (1/V) across the window: ln(f_top / f_bottom) / (V_top - V_bottom)."""
    if not (row[0] > 0 and row[-1] > 0) or levels[-1] <= levels[0]:
        raise TableError(f"no Kvco/f from {row} over {levels}")
    return math.log(row[-1] / row[0]) / (levels[-1] - levels[0])


def change_pct(before, after):
    """after over before, in percent: the drift (cold, hot) or the DAC's range (mid code, end code)."""
    if not (before > 0 and after > 0):
        raise TableError(f"no change from {before:g} to {after:g} Hz")
    return 100.0 * (after / before - 1)


def nearest_band(table, target_hz=DRIFT_TARGET_HZ):
    """The band whose centre lies nearest the target, by ratio."""
    return min(table, key=lambda band: abs(math.log(centre(table[band]) / target_hz)))


def window(lowest_hz):
    """Window length for a level whose frequency is lowest_hz or more."""
    if not lowest_hz > 0:
        raise TableError(f"no window for a frequency of {lowest_hz:g} Hz")
    return max(WINDOW_MIN, PERIODS / lowest_hz)


def floor_hz(band, process="ss", level=VCTRLS[0]):
    """The lowest frequency a band may reach at a process and VCTRL level, at either temperature."""
    if process not in FLOOR_TOP_HZ:
        process = "ss"
    return FLOOR_TOP_HZ[process] / FLOOR_RATIO[process] ** band * math.exp(FLOOR_SLOPE * (level - VCTRLS[0]))


def settles(points, first=SETTLE_FIRST):
    """Settling before each (band, dac, vctrl) point of one transient, by what changed before it
    (the first from power-up for `first`)."""
    if not points:
        raise TableError("no points to run")
    if len({dac for _, dac, _ in points}) > 1:
        raise TableError("one DAC code a run: dac7 settles too slowly for a step inside one")
    found = [first]
    for before, now in zip(points, points[1:]):
        band, level = now[0] != before[0], now[2] != before[2]
        found.append(SETTLE_RESET if band and level else SETTLE_BAND if band else SETTLE_STEP)
    return found


def limit_rows(names, path=LIMITS):
    """{name: row} of the named [[spec]] rows of a limits file; a row missing there fails."""
    try:
        with open(path, "rb") as file:
            rows = tomllib.load(file).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read the limits {path}: {error}") from None
    found = {row.get("name"): row for row in rows if isinstance(row, dict)}
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError(f"{path} has no row {', '.join(missing)}")
    return {name: found[name] for name in names}


def margin(row, figure, value, relative=True):
    """How far value lies inside the row's limit, positive when met: in % of the limit
    (relative) or in the figure's own unit. The row must judge that figure; with both a min and
    a max the nearer one counts."""
    if row.get("figure") != figure:
        raise TableError(f"row {row.get('name')} judges {row.get('figure')}, not {figure}")
    if not math.isfinite(value):
        raise TableError(f"no margin for {figure} = {value}")
    inside = [(value - row["min"], row["min"])] if "min" in row else []
    inside += [(row["max"] - value, row["max"])] if "max" in row else []
    if not inside:
        raise TableError(f"row {row.get('name')} has neither min nor max")
    if relative and any(limit == 0 for _, limit in inside):
        raise TableError(f"row {row.get('name')}'s limit is 0: no margin in % of it")
    return min(100 * room / abs(limit) if relative else room for room, limit in inside)


def sweep(bands=BANDS, levels=VCTRLS):
    """Every band at each level in turn, from the lowest band up. A band entered from the band
    above it still runs 0.1 % fast 4 ns later, one entered from below is within 0.03 % after
    2 ns, so only the jump between the levels comes from above."""
    return [(band, DAC_MID, level) for level in levels for band in reversed(bands)]


# ---- the oscillator ----------------------------------------------------------------------------
class Bench(Blocks):
    """The VCO with the bias, dac7 and its loads, stepped through (band, dac, vctrl) points."""

    retries = 0

    def __init__(self):
        super().__init__()
        self.step = STEP_BY_PROCESS.get(os.environ.get("SIGNOFF_PROCESS", ""), STEP_OTHERS)
        self.states = {}  # (dac, temp): operating point under the bench's loads

    def state(self, dac=DAC_MID, temp=None):
        """Operating point of bias, dac7, vlbf and one vco_cell with its inputs on its outputs,
        under the bench's own loads (VCTRL at the window's bottom): {node: V}, with the rings'
        balanced level as "m", the filtered VLB as "vlbf" and the cell's NB as "xcell.nb"."""
        key = (dac, temp)
        if key in self.states:
            return self.states[key]
        name = f"state_d{dac}" + (f"_t{temp:g}" if temp is not None else "")
        deck = "\n".join([
            "Vdd vdd 0 {vdd}", self.pins(0, dac), bias(self.use("bias")),
            f"Npr icpref icpref vdd vdd pmos_lvt l=40n nfin=8 {junctions(8)}", dac7(self.use("dac7")),
            "Xvf vlb vlbf fbyp vdd 0 vlbf", "Xcell m m m m vctrl vlbf m m fbyp vdd 0 vco_cell", f"Vc vctrl 0 {VCTRLS[0]}",
            ".control", "op", "set filetype=ascii", f"write {name}.raw", f"echo {spice.DONE}", ".endc"])
        self.run(deck, name, 10, temp)
        nodes = blocks.node_voltages(spice.last_point(self.folder / f"{name}.raw"))
        found = {node: value for node, value in nodes.items()
                 if "#" not in node and (node.split(".")[0] in ("xbias", "xdac") and "." in node
                                         or node in ("nbias", "pbias", "icpref", "vlb", "m", "vlbf", "xcell.nb"))}
        missing = {"nbias", "pbias", "icpref", "vlb", "m", "vlbf", "xcell.nb"} - set(found)
        if missing or not all(math.isfinite(value) and -0.1 < value < self.vdd + 0.1 for value in found.values()):
            raise BlockError(f"{name}: no usable operating point (missing {sorted(missing)})")
        self.states[key] = found
        return found

    def state_ic(self, dac=DAC_MID, temp=None):
        """.ic lines for bias and dac7 at their operating point, the N-path filters at the
        rings' balanced level and the bias filters at their settled voltages. From zero the
        N-path filters charge through 45 kOhm into 3 x 18 fF (2.4 ns), the bias filters take
        tens of ns even bypassed, and from the shared reference point (the pump's input in place
        of the bench's diode) NBIAS stepped 3 mV at the start."""
        nodes = self.state(dac, temp)
        pairs = [f"v({node})={value:.9g}" for node, value in sorted(nodes.items())
                 if node not in ("m", "vlbf", "xcell.nb")]
        pairs += [f"v(xvco.vlbf)={nodes['vlbf']:.9g}"]
        pairs += [f"v(xvco.{cell}.{node})={nodes['xcell.nb']:.9g}" for cell in blocks.VCO_CELLS for node in ("nb", "nbf")]
        return ic_lines(pairs + [f"v({node})={nodes['m']:.6g}" for node in FILTER_NODES])

    def deck(self, points, steps, stop, name, temp=None):
        """Band pins, DAC pins and VCTRL follow PWL sources through the points. CK drives the
        divider's first cell (CK_LOADS) and the output buffer with its corrector into the pin;
        CKB its route."""
        first_band, first_dac, _ = points[0]
        lines, start = ["Vdd vdd 0 {vdd}"], [f"v(vdd)={self.vdd}"]
        for pin, level in self.levels(first_band, first_dac).items():
            if pin in ("en", "fbyp"):
                source = f"{{vdd*{level}}}"
            elif pin[0] in "bd" and pin[1:].isdigit():
                code = 0 if pin[0] == "b" else 1
                source = f"PWL({vctrl_pwl([self.vdd * (point[code] >> int(pin[1:]) & 1) for point in points], steps)})"
            else:
                continue
            lines += [f"V{pin} {pin}_s 0 {source}", f"R{pin} {pin}_s {pin} 10"]
            start += [f"v({pin})={self.vdd * level}", f"v({pin}_s)={self.vdd * level}"]
        lines += [f"Vc vc_s 0 PWL({vctrl_pwl([point[2] for point in points], steps)})", f"Rc vc_s vctrl {VC_R}",
                  f"Cc vctrl 0 {VC_C}",
                  bias(self.use("bias")), "Npr icpref icpref vdd vdd pmos_lvt l=40n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}",
                  dac7(self.use("dac7")), vco("vctrl", self.use("vco")), CK_LOADS,
                  obuf(self.use("obuf")), dcc(self.use("dcc")), f"Cpin clk_out 0 {PIN_LOAD}", routes(ROUTED),
                  self.kick("xvco"), self.state_ic(first_dac, temp),
                  self.dcc_ic(""), ic_lines(start), OPTIONS,
                  ".control", "save v(ck)", f"tran 1p {stop:.6g} 0 {self.step:g} uic", f"wrdata {name}.txt v(ck)",
                  f"echo {spice.DONE}", ".endc"]
        return "\n".join(lines)

    def run(self, deck, name, minutes=60, temp=None):
        # A run that stops with 'timestep too small' gets one more try at half the step: the
        # stops at ff/-40 C fall on different edges at different steps (doc/notes/vco.md).
        try:
            return super().run(deck, name, minutes, temp)
        except spice.SpiceError as error:
            step = f" 0 {self.step:g} uic"
            if "Timestep too small" not in str(error) or step not in deck:
                raise
            (self.folder / f"{name}.log").rename(self.folder / f"{name}_first.log")
            self.retries += 1
            return super().run(deck.replace(step, f" 0 {self.step / 2:g} uic"), name, minutes, temp)

    def frequencies(self, points, lengths, name, temp=None, first=SETTLE_FIRST):
        """Frequency (Hz) at each point from one transient (its first points again if a window was short)."""
        labels = [f"{name}, band {band}, DAC {dac}, VCTRL {level:.2f} V" for band, dac, level in points]
        try:
            return self.sized_run(lambda steps, stop, run: self.deck(points, steps, stop, run, temp),
                                  name, settles(points, first), lengths, labels, temp=temp).freqs
        except blocks.BlockError as error:
            if "has not settled" not in str(error):
                raise
        # A ring slower to settle than the schedule allows (a band's capacitor off its value) is
        # run once more with every settle doubled; it must settle then.
        self.unsettled_reruns = getattr(self, "unsettled_reruns", 0) + 1
        return self.sized_run(lambda steps, stop, run: self.deck(points, steps, stop, run, temp),
                              f"{name}_slow", [2 * settle for settle in settles(points, first)], lengths, labels,
                              temp=temp).freqs


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise BlockError("$SIGNOFF_TEMP is not set: run this bench through signoff")
    return float(value)


def main():
    bench = Bench()
    temp = temperature()
    limits = limit_rows([row for row, _, _, _ in MARGINS])

    # every band, one transient
    points = sweep()
    process = os.environ.get("SIGNOFF_PROCESS", "")
    found = bench.frequencies(points, [window(floor_hz(band, process, level)) for band, _, level in points], "bands")
    print(f"cpu_bands_s = {bench.cpu():.1f}")
    rows = {band: [None] * len(VCTRLS) for band in BANDS}
    for (band, _, level), freq in zip(points, found):
        rows[band][VCTRLS.index(level)] = freq
    table = band_table(rows)

    for band in BANDS:
        for level, freq in zip(VCTRLS, table[band]):
            print(f"band{band}_f{level * 100:03.0f}_ghz = {freq / 1e9:.5f}")
        print(f"band{band}_kvco_per_v = {kvco_over_f(table[band]):.4f}")
    fmin, fmax = output_range(table)
    print(f"fmin_ghz = {fmin / 1e9:.5f}")
    print(f"fmax_ghz = {fmax / 1e9:.5f}")
    overlaps = []
    for band in list(BANDS)[:-1]:
        step = 100 * (centre(table[band]) / centre(table[band + 1]) - 1)
        overlaps.append(overlap_pct(table[band], table[band + 1]))
        print(f"band{band}_{band + 1}_step_pct = {step:.3f}")
        print(f"overlap_pct = {overlaps[-1]:.3f}")
    for (row, figure, label, relative), value in zip(MARGINS, (fmin / 1e9, fmax / 1e9, min(overlaps))):
        print(f"{label} = {margin(limits[row], figure, value, relative):.3f}")

    # drift at fixed codes: the band nearest 4 GHz at the other temperature end, one level a run
    # (0.20 V from the cold run, 0.50 V from the hot one), so that each run pays one power-up
    near = nearest_band(table)
    if temp in TEMPS:
        other, level = (TEMPS[1], VCTRLS[0]) if temp == TEMPS[0] else (TEMPS[0], VCTRLS[1])
        own = table[near][VCTRLS.index(level)]
        before = bench.cpu()
        found = bench.frequencies([(near, DAC_MID, level)], [window(GUARD * own)], f"drift_t{other:g}", other)[0]
        cold, hot = (own, found) if temp == TEMPS[0] else (found, own)
        print(f"cpu_drift_s = {bench.cpu() - before:.1f}")
        print(f"drift_band = {near}")
        print(f"drift_f{level * 100:03.0f}_pct = {change_pct(cold, hot):.3f}")

    # the DAC's range in f at its end codes, asked for with --at dac_range=1
    if float(os.environ.get("SIGNOFF_DAC_RANGE", "0")):
        length, before = window(GUARD * min(table[near])), bench.cpu()
        middle, *ends = [bench.frequencies([(near, code, VPRE)], [length], f"dac_d{code}", first=SETTLE_DAC)[0]
                         for code in (DAC_MID, *DAC_ENDS)]
        print(f"cpu_dac_s = {bench.cpu() - before:.1f}")
        print(f"dac_band = {near}")
        print(f"dac_f035_ghz = {middle / 1e9:.5f}")
        for code, freq in zip(DAC_ENDS, ends):
            print(f"dac{code}_pct = {change_pct(middle, freq):.3f}")

    print(f"retries = {bench.retries}")
    print(f"resized_runs = {bench.resized_runs}")
    print(f"unsettled_reruns = {getattr(bench, 'unsettled_reruns', 0)}")
    print(f"cpu_s = {bench.cpu():.1f}")


if __name__ == "__main__":
    blocks.run_bench(main, "vco", TableError)
