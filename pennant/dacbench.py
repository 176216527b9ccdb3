"""dac bench: frequency step of every load-bias DAC code, nominal and over fixed mismatch seeds."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import blocks, measure, spice
from .blocks import BlockError, Blocks, vctrl_pwl, sweep_times, window_frequency

CODES = 128
MID = 64
VCTRL = 0.35
TARGET = 4e9
FIRST_BAND = 3  # nearest 4 GHz at tt in the VCO's tuning table (doc/notes/vco.md)
BAND_STEP = 0.105  # about one band step of f, to guess the nearest band from a first run
LEVELS = 5  # VLB points of the transient
VLB_MARGIN = 0.003  # V beyond the lowest and highest VLB of every sweep
VLB_R, VLB_C = 500, "1p"  # VLB's source: 500 Ohm and the DAC's own 1 pF to VDD (settles in the step time)

# Mismatch: delvtrand on every transistor of dac7, drawn from numpy's default_rng(seed), sigma
# 10 mV x sqrt(2 / nfin). The bias block and the VCO's loads stay nominal (doc/notes/dac7.md).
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


def narrowest(spans):
    """The narrowest low and high span of several (low, high) pairs: the low end nearest code
    64 (largest) and the high end nearest it (smallest), each from its own case."""
    spans = list(spans)
    if not spans or any(len(pair) != 2 or not all(math.isfinite(v) for v in pair) for pair in spans):
        raise DacError("need one or more (low, high) spans of numbers")
    return max(low for low, _ in spans), min(high for _, high in spans)


def vlb_levels(sweeps, count=LEVELS, margin=VLB_MARGIN):
    """count VLB levels from just below the lowest to just above the highest VLB of the sweeps."""
    values = np.concatenate([np.asarray(s, float) for s in sweeps])
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise DacError("no VLB values to place the levels")
    return np.linspace(values.min() - margin, values.max() + margin, count)


def read_sweep(path):
    """(vlb, idac) of a 128-code sweep written by wrdata: columns code, VLB, code, I(Nlb)."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DacError(f"cannot read sweep {path}: {error}") from None
    if rows.shape != (CODES, 4) or not np.all(np.isfinite(rows)):
        raise DacError(f"{path}: expected {CODES} rows of 4 numbers, found shape {rows.shape}")
    if not np.allclose(rows[:, 0], np.arange(CODES)):
        raise DacError(f"{path}: the sweep's codes are not 0..{CODES - 1}")
    return rows[:, 1], -rows[:, 3]


def nearest_band(band, f, rising=False):
    """The band nearest TARGET, guessed from f in one band and about BAND_STEP a band."""
    shift = round(math.log(f / TARGET) / math.log(1 + BAND_STEP))
    return min(7, max(0, band - shift if rising else band + shift))


# ---- decks --------------------------------------------------------------------------------
def devices(netlist_text, cell="dac7"):
    """(name, nfin) of every transistor of a subcircuit."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", netlist_text)
    if not found:
        raise DacError(f"no subcircuit {cell} in the netlist")
    pairs = re.findall(r"(?im)^(N\w+)\s.*\bnfin=(\d+)", found[1])
    if not pairs:
        raise DacError(f"no transistors found in {cell}")
    return [(name.lower(), int(nfin)) for name, nfin in pairs]


def mismatch_lines(names, seed):
    rng = np.random.default_rng(seed)
    return [f"alter @n.xdac.{name}[delvtrand] = {SIGMA_2FIN * math.sqrt(2 / nfin) * rng.standard_normal():.6g}"
            for name, nfin in names]


def code_bits():
    """The code as a bench voltage vc split into D0..D6, each through 1 kOhm."""
    lines = ["Vc vc 0 0"]
    for k in range(7):
        lines.append(f"Bd{k} d{k}_s 0 V = {{vdd}}*(floor((v(vc)+0.5)/{2 ** k}) - 2*floor((v(vc)+0.5)/{2 ** (k + 1)}))")
        lines.append(f"Rd{k} d{k}_s d{k} 1k")
    return "\n".join(lines)


def vco_loads():
    """The six vco_cells of the two rings on VLB, inputs at the ring's common mode, VCTRL 0.35 V."""
    lines = [f"Vcl vctrl 0 {VCTRL}", "Vcm cm 0 0.47"]
    for k in range(6):
        lines.append(f"Xload{k} cm cm lp{k} ln{k} vctrl vlb cm cm vdd 0 vco_cell")
    return "\n".join(lines)


def sweep_deck(names):
    runs = [("nominal", [])] + [(f"seed{seed}", mismatch_lines(names, seed)) for seed in SEEDS]
    body = []
    for tag, alters in runs:
        body += alters
        body += ["dc vc 0 127 1", f"wrdata dac_{tag}.txt v(vlb) @n.xdac.nlb[ids]"]
    return f"""Vdd vdd 0 {{vdd}}
Ven en_s 0 {{vdd}}
Ren en_s en 10
{blocks.bias()}
Npr icpref icpref vdd vdd pmos_lvt l=40n nfin=8
{code_bits()}
{blocks.dac7()}
{vco_loads()}
.nodeset v(vlb)=0.3 v(xdac.y)=0.38 v(xdac.o2)=0.35
.options reltol=1e-5 itl1=500 itl2=500
.control
save v(vlb) @n.xdac.nlb[ids]
{chr(10).join(body)}
echo {spice.DONE}
.endc"""


def vlb_deck(bench, band, levels, steps, stop, name):
    """The VCO deck of pennant.blocks with VLB from a PWL source in place of the DAC."""
    text = bench.vco_deck(band, MID, [VCTRL] * len(levels), steps, stop, name)
    kept = []
    for line in text.split("\n"):
        if line.lower().startswith("xdac "):
            kept += [f"Vlb vlb_s 0 PWL({vctrl_pwl(levels, steps)})", f"Rlb vlb_s vlb {VLB_R}", f"Clb vlb vdd {VLB_C}"]
            continue
        if line.lower().startswith(".ic "):
            pairs = [p for p in line.split()[1:] if not (p.lower().startswith("v(xdac.") or p.lower().startswith("v(vlb)"))]
            line = ".ic " + " ".join(pairs) if pairs else ""
        kept.append(line)
    if not any(line.startswith("Vlb ") for line in kept):
        raise DacError("the VCO deck of pennant.blocks has no DAC instance to replace")
    kept.insert(0, blocks.ic_lines([f"v(vlb)={levels[0]:.6g}", f"v(vlb_s)={levels[0]:.6g}"]))
    return "\n".join(kept)


def vlb_sweep(bench, band, levels):
    windows, steps = sweep_times(len(levels))
    name = f"vco_vlb_b{band}"
    bench.run(vlb_deck(bench, band, levels, steps, windows[-1][1], name), name, 30)
    t, v = measure.read_columns(bench.folder / f"{name}.txt", ["ck"])["ck"]
    if t[-1] < windows[-1][1] - 1e-12:
        raise DacError(f"{name}: the run ends at {t[-1] * 1e9:.3f} ns, short of {windows[-1][1] * 1e9:.3f} ns")
    return [window_frequency(t, v, bench.vdd / 2, start, end, f"{name} at VLB {level:.4f} V")
            for (start, end), level in zip(windows, levels)]


# ---- the bench ----------------------------------------------------------------------------
def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    bench = Blocks()
    names = devices(Path(bench.cells).read_text())

    bench.run(sweep_deck(names), "dac_sweeps", 20)
    sweeps = {"nominal": read_sweep(bench.folder / "dac_nominal.txt")}
    sweeps |= {f"seed{seed}": read_sweep(bench.folder / f"dac_seed{seed}.txt") for seed in SEEDS}

    levels = vlb_levels([vlb for vlb, _ in sweeps.values()])
    band = FIRST_BAND
    # VLB falls as the code rises, so the levels run from the highest f down
    freqs = vlb_sweep(bench, band, levels)
    f_mid = np.interp(sweeps["nominal"][0][MID], levels, freqs)
    better = nearest_band(band, f_mid, bench.band_rises_with_code)
    if better != band:
        band = better
        freqs = vlb_sweep(bench, band, levels)

    print(f"band = {band}")
    for level, f in zip(levels, freqs):
        print(f"f_vlb_ghz = {f / 1e9:.6g}    (VLB {level:.4f} V)")

    spans = []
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
            spans.append((low, high))
            print(f"fullscale_err_pct = {100 * (full / nominal_fs - 1):.6g}    ({tag})")
            print(f"idac64_err_pct = {100 * (idac[MID] / nominal_i64 - 1):.6g}    ({tag})")
    low, high = narrowest(spans)
    print(f"seed_span_low_pct = {low:.6g}")
    print(f"seed_span_high_pct = {high:.6g}")
    print(f"cpu_s = {bench.cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockError, DacError, spice.SpiceError, measure.MeasureError) as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
