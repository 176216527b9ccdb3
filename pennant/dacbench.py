"""dac bench: frequency step of every load-bias DAC code, nominal and over fixed mismatch seeds."""

import argparse
import math
import re
from pathlib import Path

import numpy as np

from . import blocks, measure, spice
from .blocks import BlockError, Blocks

CODES = 128
MID = 64
VCTRL = 0.35
TARGET = 4e9
FIRST_BAND = {"tt": 3, "ss": 1, "ff": 5}  # nearest 4 GHz at VCTRL 0.35 V in the vco bench's tables (doc/notes/vco.md)
BAND_STEP = 0.145  # about one band step of f, to guess the nearest band from a first run
LEVELS = 4  # VLB points of the transient (a cubic through them)
VLB_MARGIN = 0.003  # V beyond the lowest and highest VLB of every sweep
VLB_R, VLB_C = 100, "1p"  # VLB's source: 100 Ohm and the DAC's own 1 pF to VDD (0.1 ns)
VLB_POWER_UP = 6e-9  # rings settled (at 5 ns the first window's halves differ 0.18 %, ss/125 C)
VLB_WINDOW = 2e-9  # three periods a half at the lowest level (3.2 GHz)
CELLS = 6  # vco_cells on VLB
NPATH_NODES = ([f"xvco.{filt}.{side}{k}" for filt in ("xfa", "xfb") for side in ("cp", "cn") for k in range(3)]
               + ["xvco.fap", "xvco.fan", "xvco.fbp", "xvco.fbn"])  # N-path filters' capacitors and outputs
# Looser tolerances let single codes land off the curve: 0.04 uA at the default 1e-3, and at
# 1e-4 code 100 by 0.6 uA at tt/125 C (doc/notes/dac7.md).
SWEEP_OPTIONS = "reltol=1e-5"
# Some seeds' sweeps stop on a singular matrix at an inner device node. 1 nS on every node
# runs them through but moved VLB by up to 0.3 mV at single codes (ss, -40 C, seed 3), so it
# serves only to retry a sweep that stopped at every pivrel.
RETRY_OPTIONS = "reltol=1e-5 rshunt=1e9"
# The linear solve's error stays in ngspice's solution. With weak pivots VDD's grid node came
# out 60..120 uV off at single points and VLB with it (0.05 % of f), at a pivrel that changes
# from sweep to sweep. Through SUPPLY_R that moves the supply current by 0.6 mA or more
# (13 uA between good points), so such a sweep runs again at the next pivrel (failure 16).
PIVRELS = (0.01, 0.1, 0.5)
SUPPLY_JUMP = 50e-6  # A, largest change of I(Vdd) between neighbouring sweep points
# The supply comes through its grid. Straight from an ideal source VDD itself came out 49 uV
# low for a whole sweep (tt/-40 C, default pivrel), and a sweep stopped on a singular matrix at
# the source's branch (ff/-40 C, seed 3, code 31.6, pivrel 0.1).
SUPPLY_R = 0.1  # Ohm
SUPPLY_TOLERANCE = 1e-6  # V, of the source, every point of a sweep
# A switch that turns on within one sweep point (D0's and D1's 1-fin rvt, behind 6.2 and
# 3.1 MOhm) sends Newton's first step on its drain below VSS, into the drain junction, and the
# point ends in gmin stepping. The colder, the sharper the turn-on and the finer the ramp must
# be (failure 15).
STEPS_BY_TEMPERATURE = ((0, 1 / 16), (60, 1 / 8), (math.inf, 1 / 4))  # (below C, codes a point)


# Mismatch: delvtrand on every transistor of the sweep deck (bias, dac7 and the VCO's devices
# on VLB), drawn from numpy's default_rng(seed), sigma 10 mV x sqrt(2 / nfin). The VCO of the
# f(VLB) transient stays nominal.
SEEDS = tuple(range(1, 11))
SIGMA_2FIN = 0.010


class DacError(Exception):
    """The DAC's figures can't be established from what was measured."""


# ---- measurement --------------------------------------------------------------------------
def code_frequencies(vlb_levels, freqs, vlb_codes):
    """f of every code from f measured at a few VLB levels, interpolated through all of them."""
    x, y, codes = (np.asarray(a, float) for a in (vlb_levels, freqs, vlb_codes))
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise DacError(f"need matching VLB levels and frequencies, three or more; got {x.shape} and {y.shape}")
    if codes.shape != (CODES,):
        raise DacError(f"need VLB at all {CODES} codes, got {codes.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.all(np.isfinite(codes))):
        raise DacError("a VLB level, frequency or code voltage is not a number")
    if np.any(y <= 0):
        raise DacError("a measured frequency is not positive")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise DacError("two VLB levels are equal")
    if codes.min() < x[0] or codes.max() > x[-1]:
        raise DacError(f"VLB of the codes spans {codes.min():.4f}..{codes.max():.4f} V, outside the measured "
                       f"{x[0]:.4f}..{x[-1]:.4f} V")
    # one polynomial through every point (degree = points - 1): its slope is smooth, so each
    # code step sees the local df/dVLB rather than a chord between two levels
    curve = np.polynomial.Polynomial.fit(x, y, x.size - 1)
    return curve(codes)


def steps_pct(f_codes):
    """Step of every code transition in % of f, positive when f rises with the code."""
    f = np.asarray(f_codes, float)
    if f.shape != (CODES,) or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise DacError(f"need {CODES} positive frequencies, got shape {f.shape}")
    return 100 * np.diff(f) / f[:-1]


def span_pct(f_codes):
    """f at code 0 and at code 127 against code 64, in %."""
    f = np.asarray(f_codes, float)
    if f.shape != (CODES,) or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise DacError(f"need {CODES} positive frequencies, got shape {f.shape}")
    return 100 * (f[0] / f[MID] - 1), 100 * (f[-1] / f[MID] - 1)


def vlb_levels(sweeps, count=LEVELS, margin=VLB_MARGIN):
    """count VLB levels from just below the lowest to just above the highest VLB of the sweeps."""
    values = np.concatenate([np.asarray(s, float) for s in sweeps])
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise DacError("no VLB values to place the levels")
    return np.linspace(values.min() - margin, values.max() + margin, count)


class SolveError(DacError):
    """A sweep's solution breaks the supply's own equations: the linear solve was not exact."""


def read_sweep(path, vdd):
    """(vlb, idac) at every code of a sweep written by wrdata (columns code, VLB, code, I(Nlb),
    code, VDD's source, code, VDD's grid node, code, I(Vdd)), from its points at whole codes.
    The source must sit at vdd and deliver current at every point, and the current must not
    jump between points, or the solution is not trusted."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DacError(f"cannot read sweep {path}: {error}") from None
    if rows.shape[1:] != (10,) or rows.shape[0] < 2 or not np.all(np.isfinite(rows)):
        raise DacError(f"{path}: expected rows of 10 numbers, found shape {rows.shape}")
    codes, source, current = rows[:, 0], rows[:, 5], rows[:, 9]
    worst = int(np.argmax(np.abs(source - vdd)))
    if abs(source[worst] - vdd) > SUPPLY_TOLERANCE:
        raise SolveError(f"{path}: VDD's source at {source[worst]:.9g} V at code {codes[worst]:g}, not {vdd:g} V")
    if current.max() >= 0:
        raise SolveError(f"{path}: VDD's source takes {current.max() * 1e6:.4g} uA in at code {codes[np.argmax(current)]:g}")
    jumps = np.abs(np.diff(current))
    worst = int(np.argmax(jumps))
    if jumps[worst] > SUPPLY_JUMP:
        raise SolveError(f"{path}: the supply current jumps {jumps[worst] * 1e6:.4g} uA from code {codes[worst]:g} "
                         f"to {codes[worst + 1]:g}")
    rows = rows[np.abs(codes - np.round(codes)) < 1e-6]
    if rows.shape[0] != CODES or not np.allclose(rows[:, 0], np.arange(CODES)):
        raise DacError(f"{path}: the sweep's whole codes are not 0..{CODES - 1}")
    return rows[:, 1], -rows[:, 3]


def nearest_band(band, f, rising=False):
    """The band to measure: this one while f lies within one band step of TARGET, else the band
    nearest TARGET, guessed from f and about BAND_STEP a band."""
    shift = math.log(f / TARGET) / math.log(1 + BAND_STEP)
    if abs(shift) <= 1:
        return band
    return min(7, max(0, band - round(shift) if rising else band + round(shift)))


# ---- decks --------------------------------------------------------------------------------
def devices(netlist_text, cell):
    """(name, nfin) of every transistor of a subcircuit."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", netlist_text)
    if not found:
        raise DacError(f"no subcircuit {cell} in the netlist")
    pairs = re.findall(r"(?im)^(N\w+)\s.*\bnfin=(\d+)", found[1])
    if not pairs:
        raise DacError(f"no transistors found in {cell}")
    return [(name.lower(), int(nfin)) for name, nfin in pairs]


def vlb_gates(netlist_text):
    """The vco_cell's devices whose gate is VLB, as (name, model, l, nfin)."""
    found = re.search(r"(?ims)^\.subckt\s+vco_cell\b(.*?)^\.ends", netlist_text)
    if not found:
        raise DacError("no subcircuit vco_cell in the netlist")
    gates = re.findall(r"(?im)^(N\w+)\s+\S+\s+VLB\s+\S+\s+\S+\s+(\w+)\s+l=(\S+)\s+nfin=(\d+)", found[1])
    if not gates:
        raise DacError("no device of vco_cell has its gate on VLB")
    return gates


def instances(netlist_text):
    """Every transistor of the sweep deck as (alter path, nfin)."""
    found = [(f"n.xbias.{name}", nfin) for name, nfin in devices(netlist_text, "bias")]
    found += [(f"n.xdac.{name}", nfin) for name, nfin in devices(netlist_text, "dac7")]
    found += [("npr", 8)]
    found += [(f"nload{k}_{name.lower()}", int(nfin)) for k in range(CELLS) for name, _, _, nfin in vlb_gates(netlist_text)]
    return found


def mismatch_lines(paths, seed):
    """delvtrand of every device from the seed's own draw."""
    rng = np.random.default_rng(seed)
    return [f"alter @{path}[delvtrand] = {SIGMA_2FIN * math.sqrt(2 / nfin) * rng.standard_normal():.6g}"
            for path, nfin in paths]


def code_bits():
    """The code as a bench voltage vc split into D0..D6, each through 1 kOhm. Between codes
    every bit ramps from its value at floor(vc) to that at the next code, so a sweep in steps
    under one code passes the switches through their states continuously and each point
    starts from its neighbour."""
    lines = ["Vc vc 0 0"]
    n, f = "floor(v(vc))", "(v(vc)-floor(v(vc)))"
    for k in range(7):
        low = f"(floor({n}/{2 ** k}) - 2*floor({n}/{2 ** (k + 1)}))"
        high = f"(floor(({n}+1)/{2 ** k}) - 2*floor(({n}+1)/{2 ** (k + 1)}))"
        lines.append(f"Bd{k} d{k}_s 0 V = {{vdd}}*((1-{f})*{low} + {f}*{high})")
        lines.append(f"Rd{k} d{k}_s d{k} 1k")
    return "\n".join(lines)


def vlb_loads(netlist_text):
    """VLB's DC load: the gates on VLB of the rings' six vco_cells, with the route."""
    lines = []
    for k in range(CELLS):
        for name, model, length, nfin in vlb_gates(netlist_text):
            lines.append(f"Nload{k}_{name.lower()} ld{k} vlb vdd vdd {model} l={length} nfin={nfin} {blocks.junctions(nfin)}")
        lines.append(f"Rld{k} ld{k} 0 10k")
    return "\n".join(lines + [blocks.routes({"vlb"})])


def runs(netlist_text):
    """(tag, alter lines) of the nominal sweep and of every seed."""
    paths = instances(netlist_text)
    return [("nominal", [])] + [(f"seed{seed}", mismatch_lines(paths, seed)) for seed in SEEDS]


def sweep_step(temp):
    """Codes a sweep point at temp (C)."""
    return next(step for below, step in STEPS_BY_TEMPERATURE if temp < below)


def sweep_deck(netlist_text, name, alters, step, options):
    """One DC sweep over every code, written to NAME.txt."""
    return f"""Vdd vdd_s 0 {{vdd}}
Rvdd vdd_s vdd {SUPPLY_R:g}
Ven en_s 0 {{vdd}}
Ren en_s en 10
{blocks.bias()}
Npr icpref icpref vdd vdd pmos_lvt l=40n nfin=8 {blocks.junctions(8)}
{code_bits()}
{blocks.dac7()}
{vlb_loads(netlist_text)}
.nodeset v(vlb)=0.3 v(xdac.y)=0.38 v(xdac.o2)=0.35
.options {options}
.control
save v(vlb) @n.xdac.nlb[ids] v(vdd_s) v(vdd) i(vdd)
{chr(10).join(alters)}
dc vc 0 {CODES - 1} {step:g}
wrdata {name}.txt v(vlb) @n.xdac.nlb[ids] v(vdd_s) v(vdd) i(vdd)
echo {spice.DONE}
.endc"""


def gmin_steppings(log):
    """Points of a run that ngspice solved only through gmin stepping."""
    return len(re.findall(r"(?m)^Note: Starting dynamic gmin stepping", log))


def sweep(bench, netlist_text, tag, alters, step, temp=None):
    """VLB and I_DAC of every code. A sweep that stops, or whose supply shows an inexact solve,
    runs again at the next of PIVRELS, and after the last once more with RETRY_OPTIONS.
    Returns (vlb, idac, the runs' names that failed, gmin steppings of the run that passed)."""
    tries = [(f"dac_{tag}" + (f"_p{k}" if k else ""), f"{SWEEP_OPTIONS} pivrel={pivrel:g}")
             for k, pivrel in enumerate(PIVRELS)]
    tries.append((f"dac_{tag}_retry", f"{RETRY_OPTIONS} pivrel={PIVRELS[-1]:g}"))
    failed = []
    for name, options in tries:
        try:
            log = bench.run(sweep_deck(netlist_text, name, alters, step, options), name, 5, temp)
            vlb, idac = read_sweep(bench.folder / f"{name}.txt", bench.vdd)
        except (spice.SpiceError, SolveError) as error:
            failed.append(name)
            last = error
            continue
        return vlb, idac, failed, gmin_steppings(log)
    raise DacError(f"every sweep of {tag} failed; the last: {last}")


def filter_points(bench, levels, temp=None):
    """(NB, the rings' balanced level) of a vco_cell at each VLB level, its filters bypassed
    (DC), at temp (else the run's own): where each level's run starts the bias filters and the
    N-path filters."""
    points = " ".join(f"{level:.6g}" for level in levels)
    deck = f"""Vdd vdd 0 {{vdd}}
{bench.pins(0, MID)}
Vlb vlb 0 {levels[0]:.6g}
Xvf vlb vlbf fbyp vdd 0 vlbf
Xcell m m m m vctrl vlbf m m fbyp vdd 0 vco_cell
Vc vctrl 0 {VCTRL}
.control
foreach level {points}
alter vlb dc = $level
op
let found = v(xcell.nb)
let middle = v(m)
echo filter_point $level $&found $&middle
end
echo {spice.DONE}
.endc"""
    name = "filter_points" + (f"_t{temp:g}" if temp is not None else "")
    log = bench.run(deck, name, 10, temp)
    found = [(float(nb), float(middle)) for nb, middle in re.findall(r"(?m)^filter_point\s+\S+\s+(\S+)\s+(\S+)\s*$", log)]
    if len(found) != len(levels) or not all(0 < value < bench.vdd for point in found for value in point):
        raise DacError(f"filter_points: {len(found)} usable NB values for {len(levels)} VLB levels")
    return found


def vlb_deck(bench, band, level, start, stop, name):
    """The VCO deck of pennant.blocks (the divider's first cell as CK's load) with VLB from a DC
    source in place of the DAC, the bias filters started at VLB and at the cell's NB, and the
    N-path filters at the rings' balanced level (start = (NB, level)). From zero the N-path
    filters moved f by 0.5 % over 6..12 ns (ss/-40 C)."""
    nb, middle = start
    text = bench.vco_deck(band, MID, [VCTRL], [], stop, name, whole_divider=False)
    kept = []
    for line in text.split("\n"):
        if line.lower().startswith("xdac "):
            kept += [f"Vlb vlb_s 0 {level:.6g}", f"Rlb vlb_s vlb {VLB_R}", f"Clb vlb vdd {VLB_C}"]
            continue
        if line.lower().startswith(".ic "):
            pairs = [p for p in line.split()[1:] if not (p.lower().startswith(("v(xdac.", "v(vlb)", "v(xvco.vlbf)"))
                                                         or re.match(r"(?i)v\(xvco\.x[ab]\d\.nbf?\)", p))]
            line = ".ic " + " ".join(pairs) if pairs else ""
        kept.append(line)
    if not any(line.startswith("Vlb ") for line in kept):
        raise DacError("the VCO deck of pennant.blocks has no DAC instance to replace")
    pairs = [f"v(vlb)={level:.6g}", f"v(vlb_s)={level:.6g}", f"v(xvco.vlbf)={level:.6g}"]
    pairs += [f"v(xvco.{cell}.{node})={nb:.6g}" for cell in blocks.VCO_CELLS for node in ("nb", "nbf")]
    pairs += [f"v({node})={middle:.6g}" for node in NPATH_NODES]
    kept.insert(0, blocks.ic_lines(pairs))
    return "\n".join(kept)


def vlb_sweep(bench, band, levels, starts):
    """f at each VLB level, one run a level: the bias filters' 20 pF would take tens of ns to
    follow a step within one run, even bypassed. A level still settling after power-up runs
    once more with twice the time; it must settle then."""
    freqs = []
    for k, (level, start) in enumerate(zip(levels, starts)):
        name = f"vco_vlb_b{band}_l{k}"
        deck = lambda steps, stop, run: vlb_deck(bench, band, level, start, stop, run)
        label = [f"{name} at VLB {level:.4f} V"]
        try:
            freqs += bench.sized_run(deck, name, [VLB_POWER_UP], [VLB_WINDOW], label, 30).freqs
        except BlockError as error:
            if "has not settled" not in str(error):
                raise
            bench.unsettled_reruns = getattr(bench, "unsettled_reruns", 0) + 1
            freqs += bench.sized_run(deck, f"{name}_slow", [2 * VLB_POWER_UP], [VLB_WINDOW], label, 30).freqs
    return freqs


# ---- the bench ----------------------------------------------------------------------------
def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    bench = Blocks()
    netlist = Path(bench.cells).read_text()

    step = sweep_step(float(blocks.environment("SIGNOFF_TEMP")))
    sweeps, retried, steppings = {}, [], []
    for tag, alters in runs(netlist):
        vlb, idac, failed, stepped = sweep(bench, netlist, tag, alters, step)
        sweeps[tag] = (vlb, idac)
        retried += failed
        steppings.append(stepped)
    sweeps_cpu = bench.cpu()

    levels = vlb_levels([vlb for vlb, _ in sweeps.values()])
    process = blocks.environment("SIGNOFF_PROCESS")
    if process not in FIRST_BAND:
        raise DacError(f"no first band for process {process}")
    band = FIRST_BAND[process]
    # VLB falls as the code rises, so the levels run from the highest f down
    starts = filter_points(bench, levels)
    freqs = vlb_sweep(bench, band, levels, starts)
    f_mid = np.interp(sweeps["nominal"][0][MID], levels, freqs)
    better = nearest_band(band, f_mid, bench.band_rises_with_code)
    if better != band:
        band = better
        freqs = vlb_sweep(bench, band, levels, starts)

    print(f"band = {band}")
    print(f"resized_runs = {bench.resized_runs}")
    print(f"unsettled_reruns = {getattr(bench, 'unsettled_reruns', 0)}")
    print(f"sweep_points_a_code = {round(1 / step)}")
    print(f"sweeps_retried = {len(retried)}    (failed: {', '.join(retried) or 'none'})")
    # the first point of each sweep, an operating point from nothing, counts too
    print(f"sweep_gmin_steppings = {sum(steppings)}    ({len(steppings)} sweeps, most {max(steppings)})")
    print(f"mismatch_sigma_2fin_mv = {SIGMA_2FIN * 1e3:g}    (delvtrand, x sqrt(2/nfin), seeds {SEEDS[0]}..{SEEDS[-1]})")
    for level, f in zip(levels, freqs):
        print(f"f_vlb_ghz = {f / 1e9:.6g}    (VLB {level:.4f} V)")

    nominal_fs = None
    for tag, (vlb, idac) in sweeps.items():
        f = code_frequencies(levels, freqs, vlb)
        for code, step in enumerate(steps_pct(f)):
            print(f"step_pct = {step:.6g}    ({tag}, code {code} to {code + 1})")
        low, high = span_pct(f)
        full = f[-1] - f[0]
        if tag == "nominal":
            nominal_fs, nominal_i64 = full, idac[MID]
            print(f"span_low_pct = {low:.6g}")
            print(f"span_high_pct = {high:.6g}")
            print(f"f_code64_ghz = {f[MID] / 1e9:.6g}")
            print(f"idac0_ua = {idac[0] * 1e6:.6g}")
            print(f"idac64_ua = {idac[MID] * 1e6:.6g}")
            print(f"idac127_ua = {idac[-1] * 1e6:.6g}")
        else:
            print(f"seed_span_low_pct = {low:.6g}    ({tag})")
            print(f"seed_span_high_pct = {high:.6g}    ({tag})")
            print(f"fullscale_err_pct = {100 * (full / nominal_fs - 1):.6g}    ({tag})")
            print(f"idac64_err_pct = {100 * (idac[MID] / nominal_i64 - 1):.6g}    ({tag})")
    print(f"cpu_sweeps_s = {sweeps_cpu:.1f}")
    print(f"cpu_s = {bench.cpu():.1f}")
    return 0


if __name__ == "__main__":
    blocks.run_bench(main, "dac", DacError)
