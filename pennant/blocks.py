"""Block measurements shared by the command benches: the oscillator with its real loads, the pump's I(V)."""

import os
import re
import resource
import sys
import threading
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import measure, spice

ROOT = Path(__file__).resolve().parent.parent
# Every run that feeds the model or the loop at a corner takes the same largest step. At ff a
# 5 ps step crosses whole logic edges at -40 C, Newton fails on one of them and ngspice never
# recovers (doc/notes/loop-corners.md), so ff takes 2.5 ps; elsewhere 2.5 ps costs 1.3..1.6x.
TMAX_BY_PROCESS = {"ff": 2.5e-12}
TMAX_OTHERS = 5e-12


def tmax(process=None):
    """Largest step at a process, the run's own ($SIGNOFF_PROCESS) by default."""
    if process is None:
        process = os.environ.get("SIGNOFF_PROCESS", "")
    return TMAX_BY_PROCESS.get(process, TMAX_OTHERS)


TMAX = tmax()
OPTIONS = ".options method=trap chgtol=1e-16"  # chgtol: shorter steps at the edges, fewer retries
SETTLE = 8e-9  # power-up until the coupled rings run steadily
STEP_SETTLE = 3e-9  # after a VCTRL step
WINDOW = 3e-9  # frequency window at each level
SETTLED = 2e-3  # largest change of frequency between the halves of a window
WINDOW_PERIODS = 6  # a window sized from a measured rate: three periods a half
RATE_GUARD = 0.8  # the rate a sized window is planned for, as a share of the rate measured
VC_EDGE = 100e-12
VC_R, VC_C = "1k", "0.3p"  # VCTRL source impedance and pin capacitance in the oscillator deck
DAC_MID = 64
ICP_CODE = 3
STANDINS = {"pfd": "pfd.sp", "cp": "cp.sp", "vco": "vco.sp", "divider": "divider.sp",
            "bias": "others.sp", "dac7": "others.sp", "wcomp": "others.sp", "obuf": "others.sp", "dcc": "others.sp"}


COUNT_LOCK = threading.Lock()  # counters that runs side by side add to


class BlockError(Exception):
    """A block measurement can't establish its figures."""


def run_bench(main, name, *errors):
    """A bench's entry: a failure it knows prints its reason and exits 1."""
    try:
        sys.exit(main())
    except (BlockError, measure.MeasureError, spice.SpiceError, *errors) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BlockError(f"${name} is not set: run this bench through signoff (signoff sim CONFIG BENCH)")
    return value


def ic_lines(pairs):
    """.ic cards of eight initial conditions each, from 'v(node)=value' strings."""
    return "\n".join(".ic " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))


def node_voltages(point):
    """{node: volts} from a raw file's point, its v(...) names unwrapped; currents left out."""
    return {re.sub(r"^v\((.*)\)$", r"\1", name): value for name, value in point.items() if name.startswith("v(")}


def timeline(settles, lengths):
    """Windows (start, end) and step times of points run in one transient: point k settles for
    settles[k] after its step (the first from power-up), then is measured for lengths[k]."""
    if len(lengths) != len(settles) or not settles:
        raise BlockError(f"{len(lengths)} windows for {len(settles)} points")
    windows, steps, end = [], [], 0.0
    for k, settle in enumerate(settles):
        if k:
            steps.append(end)
        start = end + settle
        end = start + lengths[k]
        windows.append((start, end))
    return windows, steps


def sweep_settles(count, settle=SETTLE, step_settle=STEP_SETTLE):
    """Settling of each of `count` VCTRL levels: level 0 from power-up, each later one after its step."""
    return [settle] + [step_settle] * (count - 1)


def vctrl_pwl(levels, steps, edge=VC_EDGE):
    """PWL points of a VCTRL source that holds levels[0] and steps to each next level at `steps`."""
    points = [(0.0, levels[0])]
    for time, before, after in zip(steps, levels, levels[1:]):
        points += [(time, before), (time + edge, after)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def window_frequency(t, v, level, start, end, name="", settled=SETTLED):
    """Frequency over [start, end], failing if its two halves differ by more than `settled`."""
    inside = (t >= start) & (t <= end)
    middle = (start + end) / 2
    whole = measure.frequency(t[inside], v[inside], level, start, 3)
    early = measure.frequency(t[inside & (t <= middle)], v[inside & (t <= middle)], level, start, 3)
    late = measure.frequency(t[inside & (t >= middle)], v[inside & (t >= middle)], level, middle, 3)
    if abs(late / early - 1) > settled:
        raise BlockError(f"{name}: the oscillator has not settled in {start * 1e9:.1f}..{end * 1e9:.1f} ns "
                         f"({early / 1e9:.4f} then {late / 1e9:.4f} GHz)")
    return whole


def span_rate(t, v, level, begin, end, name=""):
    """Mean rate of rising edges over [begin, end]; fewer than two edges there fail."""
    inside = (t >= begin) & (t <= end)
    edges = measure.crossings(t[inside], v[inside], level) if np.count_nonzero(inside) > 1 else np.array([])
    if edges.size < 2:
        raise BlockError(f"{name}: {edges.size} rising edge(s) in its whole span {begin * 1e9:.2f}..{end * 1e9:.2f} ns "
                         "(settling and window): the clock is not running")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


class Sized(NamedTuple):
    freqs: list  # Hz, a point
    windows: list  # (start, end) of each point in the run that measured it
    resized: bool  # the first points were measured again in name_resized


def sized_frequencies(run, name, settles, lengths, labels, level, measure_window=window_frequency,
                      periods=WINDOW_PERIODS):
    """Frequency at each point of one transient, with its windows checked against the rate the
    run itself shows. run(windows, steps, name) simulates the first len(windows) points and
    returns the clock (t, v). When a window is too short for measure_window, the points up to
    the last short one run once more as name_resized, each window at least `periods` periods at
    RATE_GUARD of the rate over its point's whole span (settling and window). The later points
    keep their first measurement, because nothing before them changes their own settling. A span
    with fewer than two rising edges fails, and so does a window still too short in the repeat."""
    if len(labels) != len(settles):
        raise BlockError(f"{len(labels)} labels for {len(settles)} points")

    def clock(windows, steps, run_name):
        t, v = run(windows, steps, run_name)
        if t[-1] < windows[-1][1] - 1e-12:
            raise BlockError(f"{run_name}: the run ends at {t[-1] * 1e9:.3f} ns, "
                             f"short of {windows[-1][1] * 1e9:.3f} ns")
        return t, v

    windows, steps = timeline(settles, lengths)
    t, v = clock(windows, steps, name)
    found, short = [], []
    for k, ((start, end), label) in enumerate(zip(windows, labels)):
        try:
            found.append(measure_window(t, v, level, start, end, label))
        except measure.MeasureError:
            found.append(None)
            short.append(k)
    if not short:
        return Sized(found, windows, False)

    # Every window of the repeat is sized, not only the short ones: the repeat moves each later
    # window against the clock's phase, and one that was just long enough can come out short.
    count = short[-1] + 1
    spans = [0.0, *steps]
    lengths = [max(lengths[k], periods / (RATE_GUARD * span_rate(t, v, level, spans[k], windows[k][1], labels[k])))
               for k in range(count)]
    windows[:count], steps = timeline(settles[:count], lengths)
    t, v = clock(windows[:count], steps, f"{name}_resized")
    for k in range(count):
        start, end = windows[k]
        try:
            found[k] = measure_window(t, v, level, start, end, labels[k])
        except measure.MeasureError as error:
            raise BlockError(f"{labels[k]}: {error} (window {(end - start) * 1e9:.2f} ns, "
                             "sized from the first run's rate)") from None
    return Sized(found, windows, True)


# ---- instance lines, in the port order of ip/*.sp and ip/top/*.sp (one place each) --------
def bias(cell="bias"):
    return f"Xbias en nbias pbias icpref vdd 0 {cell}"


def pfd(ref, fb, cell="pfd"):
    return f"Xpfd {ref} {fb} pdrst up upb dn dnb vdd 0 {cell}"


def cp(vctrl, nc1, cell="cp"):
    """The pump on up/upb/dn/dnb; nc1 is C1's node (lf's NC1)."""
    return f"Xcp up upb dn dnb {vctrl} {nc1} icpref icp0 icp1 icp2 preset psel0 psel1 vdd 0 {cell}"


def lf(vctrl, nc1, cell="lf"):
    return f"Xlf {vctrl} {nc1} 0 {cell}"


def dac7(cell="dac7"):
    return f"Xdac d0 d1 d2 d3 d4 d5 d6 nbias vlb vdd 0 {cell}"


def vco(vctrl, cell="vco"):
    return f"Xvco {vctrl} vlb fbyp b0 b1 b2 ck ckb vdd 0 {cell}"


# the VCO's bias filters (ip/vlbf.sp, and NB to nbf in each ip/vco_cell.sp)
VCO_CELLS = [f"x{ring}{stage}" for ring in "ab" for stage in "123"]


def divider(ckin, fb, cell="divider"):
    """The divider with the first-cell counter's pins: hold2, cnten, cntclr in, cnt0..cnt9 out."""
    counts = " ".join(f"cnt{k}" for k in range(10))
    return f"Xdiv {ckin} {fb} n0 n1 n2 n3 n4 hold2 cnten cntclr {counts} vdd 0 {cell}"


def count_loads():
    """A logic input on each of the counter's outputs cnt0..cnt9."""
    return "\n".join(f"Xin_cnt{k} cnt{k} vdd 0 logic_input" for k in range(10))


def obuf(cell="obuf"):
    return f"Xobuf ck trim clk_out vdd 0 {cell}"


def junctions(nfin):
    """A bench transistor's source and drain junctions: nfin fins of ip/junction.sp's aj and pj."""
    return f"asej={{{nfin}*aj}} adej={{{nfin}*aj}} psej={{{nfin}*pj}} pdej={{{nfin}*pj}}"


def dcc(cell="dcc"):
    return f"Xdcc clk_out trim vdd 0 {cell}"


# A logic input as a load on an analog output (VC_HI, VC_LO, CNTk): an inverter of 2 + 2 fins
# and 5 um of route.
LOGIC_INPUT = """.subckt logic_input A VDD VSS
Np y A VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nn y A VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Cw_a A VSS {(0.15f+1f)*wire_scale}
Cw_y y VSS {(0.15f+0.2f)*wire_scale}
.ends logic_input"""
PIN_LOAD = "50f"  # CLK_OUT: the ADC's sampling pin

# CK's loads past the output buffer: the divider's first cell itself, held at /2, and on its
# output the gates of the second cell's clock pins (12 fins) and the counter's tap (2 fins) with
# the route. The gates are MOS capacitors: an inverter there, 7 fins into its own drains only,
# stopped trap at 4 and 5 ps with 'timestep too small' (doc/notes/vco.md).
CK_LOADS = """Xc0 ck ck1 0 md0 vdd vdd vdd 0 div_tspc23
Xck1 ck1 vdd 0 clock_pins
Cw_ck1 ck1 0 {(0.15f+0.6f)*wire_scale}
Cw_md0 md0 0 {(0.15f+0.1f)*wire_scale}
.subckt clock_pins A VDD VSS
Np VDD A VDD VDD pmos_lvt l=20n nfin=7 asej={7*aj} adej={7*aj} psej={7*pj} pdej={7*pj}
Nn VSS A VSS VSS nmos_lvt l=20n nfin=7 asej={7*aj} adej={7*aj} psej={7*pj} pdej={7*pj}
.ends clock_pins"""


def routes(nets):
    """ip/top/pll.sp's route loads on the given nets, as bench lines (VSS as 0)."""
    text = (ROOT / "ip/top/pll.sp").read_text()
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("cw_") and words[1].lower() in nets and words[2].upper() == "VSS":
            lines.append(" ".join([words[0], words[1].lower(), "0", *words[3:]]))
    return "\n".join(lines)


class Blocks:
    """Block decks at one corner, from signoff's environment; results stay in the run folder."""

    band_rises_with_code = False  # band code 0 is the highest band (ip/capbank.sp)
    resized_runs = 0  # oscillator runs repeated with windows sized from their own rate

    def __init__(self, behav=()):
        self.header = environment("SIGNOFF_HEADER")
        self.cells = environment("SIGNOFF_NETLIST")
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.params = {"vdd": self.vdd, **{key[8:].lower(): float(value) for key, value in os.environ.items()
                                           if key.startswith("SIGNOFF_") and key[8:].lower() in ("rscale", "cscale", "wire_scale")}}
        unknown = set(behav) - set(STANDINS)
        if unknown:
            raise BlockError(f"no stand-in for {sorted(unknown)}; there are {sorted(STANDINS)}")
        self.behav = list(behav)
        self.standin = {}  # stand-in parameters, fitted as a bench measures
        self.references = {}  # (dac, temp): operating point of bias, DAC and pump

    def use(self, block):
        """The subcircuit that stands for a block in a deck: its own, or its stand-in with its fitted values."""
        if block not in self.behav:
            return block
        extra = {"vco": "fnom={fnom} v0={v0} kvco={kvco}", "cp": "icp={icp}"}.get(block, "")
        return f"{block}_behav {extra.format(**self.standin)}".strip()

    def includes(self):
        lines = [f'.include "{self.cells}"']
        lines += [f'.include "{ROOT / "ip/top" / (top + ".sp")}"' for top in ("vco", "divider") if top not in self.behav]
        lines += [f'.include "{ROOT / "benches/behav" / name}"' for name in dict.fromkeys(STANDINS[block] for block in self.behav)]
        return "\n".join(lines)

    @staticmethod
    def levels(band, dac=DAC_MID, ndiv=16, icp=ICP_CODE, fbyp=1):
        """Static control levels (0 or 1). FBYP is high (the VCO's bias filters bypassed) as in
        every calibration state; a lock-state run sets it low and starts the filters with
        filter_ic."""
        bits = {"en": 1, "preset": 0, "psel0": 0, "psel1": 0, "fbyp": fbyp, "pdrst": 0, "hold2": 0, "cnten": 0,
                "cntclr": 1}
        bits |= {f"n{k}": ndiv >> k & 1 for k in range(5)} | {f"b{k}": band >> k & 1 for k in range(3)}
        return bits | {f"d{k}": dac >> k & 1 for k in range(7)} | {f"icp{k}": icp >> k & 1 for k in range(3)}

    def pins(self, band, dac=DAC_MID, icp=ICP_CODE):
        """Static control levels, each through a 10 Ohm source impedance. (Through 1 kOhm, or
        100 Ohm, ngspice stopped at ff/-40 C with 'timestep too small' on a pin node a few ns
        into the run; the pins are static, so their impedance changes nothing else.)"""
        return "\n".join(f"V{name} {name}_s 0 {{vdd*{level}}}\nR{name} {name}_s {name} 10"
                         for name, level in self.levels(band, dac, icp=icp).items())

    def supplies_ic(self, band, dac=DAC_MID):
        """The supply and the control pins at their levels for a run with uic: a node left out
        starts at zero, and every capacitor to it would start charged to the wrong voltage."""
        pairs = [f"v(vdd)={self.vdd}"] + [f"v({name}{end})={self.vdd * level}" for name, level in self.levels(band, dac).items()
                                           for end in ("", "_s")]
        return ic_lines(pairs)

    def run(self, deck, name, minutes=60, temp=None):
        """Run a deck (its body: no title, includes or .end); temp writes `.temp` after the header."""
        at = f"\n.temp {temp:g}" if temp is not None else ""
        body = f"* Pennant-clock block bench: {name}\n.include \"{self.header}\"{at}\n{self.includes()}\n{deck}\n.end\n"
        return spice.run(body, self.folder, name, minutes)

    @staticmethod
    def cpu():
        """CPU seconds of every simulator run so far (the bench's children)."""
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    # ---- the references' operating point ------------------------------------------------
    def reference_state(self, dac=DAC_MID, temp=None):
        """Operating point of bias, DAC and pump (VCTRL held at 0.35 V, UP and DN off). Runs that
        start with uic take these nodes from it: from zero the DAC's regulation loop can settle
        into its off state (VLB at VDD), and the references' RC settling is slow."""
        key = (dac, temp)
        if key in self.references:
            return self.references[key]
        name = f"reference_op_d{dac}" + (f"_t{temp:g}" if temp is not None else "")
        deck = f"""Vdd vdd 0 {{vdd}}
{self.pins(0, dac)}
Vup up 0 0
Vupb upb 0 {{vdd}}
Vdn dn 0 0
Vdnb dnb 0 {{vdd}}
{bias(self.use("bias"))}
{dac7(self.use("dac7"))}
{cp("vctrl", "nc1", self.use("cp"))}
{lf("vctrl", "nc1")}
Vc vctrl 0 0.35
Cvlb vlb 0 1f
.control
op
set filetype=ascii
write {name}.raw
echo {spice.DONE}
.endc"""
        self.run(deck, name, 10, temp)
        nodes = node_voltages(spice.last_point(self.folder / f"{name}.raw"))
        # to 1 uV: a change elsewhere that moves the point by less, or only the solver's last
        # digits, then leaves the decks that start from it as they were (spice's kept runs)
        self.references[key] = {node: round(value, 6) for node, value in nodes.items()
                                if "#" not in node and (node.split(".")[0] in ("xbias", "xdac", "xcp") and "." in node
                                                        or node in ("nbias", "pbias", "icpref", "vlb"))}
        return self.references[key]

    def reference_ic(self, prefix, with_pump=True, dac=DAC_MID, temp=None):
        """.ic lines for the references' nodes inside an instance path (prefix "" or "xpll.")."""
        pairs = [f"v({prefix}{node})={value:.9g}" for node, value in sorted(self.reference_state(dac, temp).items())
                 if with_pump or not (node.startswith("xcp.") or node == "icpref")]
        return ic_lines(pairs)

    def filter_state(self, dac=DAC_MID, temp=None):
        """Settled voltages of the VCO's bias filters, {"vlbf": V, "nb": V}: an operating point
        of bias, dac7, vlbf and one vco_cell with its inputs on its outputs. At DC no current
        flows in the filter resistors, so each filtered node sits at its source's voltage."""
        key = ("filters", dac, temp)
        if key in self.references:
            return self.references[key]
        name = f"filter_op_d{dac}" + (f"_t{temp:g}" if temp is not None else "")
        deck = f"""Vdd vdd 0 {{vdd}}
{self.pins(0, dac)}
{bias(self.use("bias"))}
Npr icpref icpref vdd vdd pmos_lvt l=40n nfin=8 {junctions(8)}
{dac7(self.use("dac7"))}
Xvf vlb vlbf fbyp vdd 0 vlbf
Xcell m m m m vctrl vlbf m m fbyp vdd 0 vco_cell
Vc vctrl 0 0.35
.control
op
set filetype=ascii
write {name}.raw
echo {spice.DONE}
.endc"""
        self.run(deck, name, 10, temp)
        nodes = node_voltages(spice.last_point(self.folder / f"{name}.raw"))
        found = {"vlbf": nodes.get("vlbf"), "nb": nodes.get("xcell.nb")}
        if any(value is None or not -0.1 < value < self.vdd + 0.1 for value in found.values()):
            raise BlockError(f"{name}: no usable operating point of the VCO's bias filters ({found})")
        self.references[key] = found
        return found

    def filter_ic(self, prefix, dac=DAC_MID, temp=None):
        """.ic lines for the VCO's bias filters inside the instance prefix ("xvco", "xpll.xvco"):
        with uic their 20 pF would start at zero and take microseconds to charge (bypassed, tens
        of ns), so every run starts them at their settled voltages."""
        if "vco" in self.behav:
            return ""
        state = self.filter_state(dac, temp)
        pairs = [f"v({prefix}.vlbf)={state['vlbf']:.9g}"]
        pairs += [f"v({prefix}.{cell}.{node})={state['nb']:.9g}" for cell in VCO_CELLS for node in ("nb", "nbf")]
        return ic_lines(pairs)

    def kick(self, prefix):
        """An initial difference on one ring node so the rings leave their balanced point."""
        if "vco" in self.behav:  # the stand-in's phase integrator starts at zero
            return f".ic v({prefix}.dph)=0"
        # both rings kicked, in different stages (as the VCO's own bench starts them)
        return f".ic v({prefix}.a1p)=0.52 v({prefix}.a1n)=0.48 v({prefix}.b2p)=0.48 v({prefix}.b2n)=0.52"

    def dcc_ic(self, prefix):
        """The duty-cycle corrector's integrator near its settled state at tt and 50 % input duty
        (3.0..4.5 GHz, doc/notes/obuf.md). The duty benches hold it in their operating point:
        with the integrator free, the operating point of its loop through obuf failed at ff."""
        if "dcc" in self.behav:
            return ""
        # CZ too: with uic a node left out starts at zero, and CC would start charged 0.5 V wrong
        return (f".ic v({prefix}trim)=0.246 v({prefix}xdcc.o1)=0.507 v({prefix}xdcc.cz)=0.507 "
                f"v({prefix}xdcc.sp)={self.vdd / 2:.4g}")

    # ---- the oscillator with its real loads ------------------------------------------------
    def vco_deck(self, band, dac, levels, steps, stop, name, temp=None, probes=("ck",), whole_divider=True):
        """VCO with bias and DAC; CK into the divider (FB into the detector's input, REF held
        low) and the output buffer with its corrector into the pin; CKB into its route. The
        detector's outputs carry their routes. VCTRL follows a PWL source through 1 kOhm.
        probes: the nets written to name.txt, in order. For a frequency alone, whole_divider=False
        keeps only the divider's first cell with its output's loads (CK_LOADS), as the vco bench
        does: 0.011 % from the whole divider at tt for less than half the CPU (doc/notes/vco.md)."""
        saved = " ".join(f"v({net})" for net in probes)
        nets = {"ck", "ckb", "vlb", "nbias", "pbias", "icpref", "trim", "vctrl"}
        if whole_divider:
            nets |= {"fb", "up", "upb", "dn", "dnb", "ref"}
            loads = "\n".join([divider("ck", "fb", self.use("divider")), LOGIC_INPUT, count_loads(),
                               "Vref ref_s 0 0", "Rref ref_s ref 100", pfd("ref", "fb", self.use("pfd"))])
        else:
            loads = CK_LOADS
        return f"""Vdd vdd 0 {{vdd}}
{self.pins(band, dac)}
Vc vc_s 0 PWL({vctrl_pwl(levels, steps)})
Rc vc_s vctrl {VC_R}
Cc vctrl 0 {VC_C}
{bias(self.use("bias"))}
Npr icpref icpref vdd vdd pmos_lvt l=40n nfin=8 {junctions(8)}
{dac7(self.use("dac7"))}
{vco("vctrl", self.use("vco"))}
{loads}
{obuf(self.use("obuf"))}
{dcc(self.use("dcc"))}
Cpin clk_out 0 {PIN_LOAD}
{routes(nets)}
{self.kick("xvco")}
{self.filter_ic("xvco", dac, temp)}
{self.reference_ic("", with_pump=False, dac=dac, temp=temp)}
{self.dcc_ic("")}
{self.supplies_ic(band, dac)}
{OPTIONS}
.control
save {saved}
tran 1p {stop:.6g} 0 {TMAX} uic
wrdata {name}.txt {saved}
echo {spice.DONE}
.endc"""

    def vco_sweep(self, band, dac, vctrls, temp=None):
        """Frequency (Hz) at each VCTRL level, from one transient that steps VCTRL through them."""
        vctrls = [float(v) for v in vctrls]
        if not vctrls:
            raise BlockError("vco_sweep needs one VCTRL level or more")
        name = f"vco_b{band}_d{dac}_" + "_".join(f"{v * 1000:.0f}" for v in vctrls) + (f"_t{temp:g}" if temp is not None else "")
        if len(name) > 80:
            name = f"vco_b{band}_d{dac}_{len(vctrls)}lv_{vctrls[0] * 1000:.0f}_{vctrls[-1] * 1000:.0f}" + (f"_t{temp:g}" if temp is not None else "")
        return self.sized_run(lambda steps, stop, run: self.vco_deck(band, dac, vctrls, steps, stop, run, temp,
                                                                     whole_divider=False), name,
                              sweep_settles(len(vctrls)), [WINDOW] * len(vctrls),
                              [f"{name} at {level:.3f} V" for level in vctrls], temp=temp).freqs

    def sized_run(self, deck, name, settles, lengths, labels, minutes=60, temp=None, probes=("ck",), **options):
        """sized_frequencies on this bench's runs: deck(steps, stop, run_name) is each run's deck,
        whose wrdata file holds the probes, the clock first."""

        def run(windows, steps, run_name):
            self.run(deck(steps, windows[-1][1], run_name), run_name, minutes, temp)
            return measure.read_columns(self.folder / f"{run_name}.txt", list(probes))[probes[0]]

        found = sized_frequencies(run, name, settles, lengths, labels, self.vdd / 2, **options)
        with COUNT_LOCK:
            self.resized_runs += int(found.resized)
        return found

    # ---- the pump --------------------------------------------------------------------------
    def pump_iv(self, vctrls, icp=ICP_CODE, temp=None):
        """UP and DN currents (A) into and out of VCTRL held at each level (DC): each positive
        when it flows the way it should (UP into VCTRL, DN out of it)."""
        vctrls = [float(v) for v in vctrls]
        found = {}
        for side, up in (("up", 1), ("dn", 0)):
            name = f"pump_{side}_i{icp}" + (f"_t{temp:g}" if temp is not None else "")
            points = " ".join(f"{v:.6g}" for v in vctrls)
            deck = f"""Vdd vdd 0 {{vdd}}
{self.pins(0, icp=icp)}
Vup up_s 0 {{vdd*{up}}}
Rup up_s up 200
Vupb upb_s 0 {{vdd*{1 - up}}}
Rupb upb_s upb 200
Vdn dn_s 0 {{vdd*{1 - up}}}
Rdn dn_s dn 200
Vdnb dnb_s 0 {{vdd*{up}}}
Rdnb dnb_s dnb 200
{bias(self.use("bias"))}
{cp("vctrl", "nc1", self.use("cp"))}
{lf("vctrl", "nc1")}
Vc vctrl 0 0.35
.control
foreach level {points}
alter vc dc = $level
op
let current = i(vc)
echo pump_point $level $&current
end
echo {spice.DONE}
.endc"""
            log = self.run(deck, name, 10, temp)
            currents = [float(value) for value in re.findall(r"(?m)^pump_point\s+\S+\s+(\S+)\s*$", log)]
            if len(currents) != len(vctrls):
                raise BlockError(f"{name}: {len(currents)} currents printed for {len(vctrls)} levels")
            found[side] = currents
        # ngspice's i(vc) is the current into the source's + node: UP's current, pushed into VCTRL,
        # enters it there (positive); DN draws it out (negative).
        return [i for i in found["up"]], [-i for i in found["dn"]]
