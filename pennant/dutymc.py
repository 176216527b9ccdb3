"""The duty_mc bench: the duty bench over fixed-seed threshold draws on vco_out, obuf and dcc."""

import math
import os
import re
from pathlib import Path

import numpy as np

from . import blocks, measure
from .blocks import BlockError, Blocks
from .dutybench import PROBES, DutyError, deck, duty_pct, settled_duty

# The kit has no mismatch models and signoff draws no samples, so every transistor of the three
# cells gets its own delvtrand (a BSIM-CMG instance parameter) from numpy's generator seeded with
# the seed: sigma 10 mV at 2 fins, scaled by sqrt(2/nfin). Nothing else of the deck is drawn.
SIGMA_2FIN = 0.010
CELLS = ("vco_out", "obuf", "dcc")
SEEDS = tuple(range(1, 21))
DUTYIN = 0.5  # the corrector's own offset is the question here; 40 and 60 % are row duty's

# Each seed starts with the corrector near its nominal settled state (Blocks.dcc_ic: TRIM, the
# first stage's output, CZ and SP held by .ic in the operating point), so only the seed's own
# offset and vco_out's start are left to settle. vco_out's AC-coupled inputs run CK near 58 %
# for the first 2.5 ns, which pushes SP about 20 mV off. The nominal duty is back within
# 0.05 % of its settled figure by 25 ns at 3.0 GHz and by 20 ns at 4.5 GHz (doc/notes/obuf.md),
# and the run judges the 15 ns after that. A seed that settles more slowly fails the drift
# check rather than giving a figure.
STOP = {3.0e9: 40e-9, 4.5e9: 35e-9}
WINDOW = 15e-9
STEP = {3.0e9: 6e-12, 4.5e9: 5e-12}  # 55 and 44 steps a cycle
SENSE = ("xdcc.sp", "xdcc.ref")


class MismatchError(Exception):
    """A netlist whose devices can't all be given a draw, or a run whose offset can't be read."""


# ---- the draw --------------------------------------------------------------------------------
def sigma(nfin):
    """Threshold sigma (V) of a device of nfin fins."""
    return SIGMA_2FIN * math.sqrt(2 / nfin)


def cell_lines(text, cell):
    """(first, last) line index of the body of .subckt cell."""
    lines = text.split("\n")
    heads = [k for k, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}\s", line.strip() + " ")]
    if len(heads) != 1:
        raise MismatchError(f"the netlist holds {len(heads)} definitions of .subckt {cell}, not one")
    end = next((k for k in range(heads[0] + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[k].strip())), None)
    if end is None:
        raise MismatchError(f".subckt {cell} has no .ends")
    return heads[0] + 1, end


DEVICE = re.compile(r"(?i)^(N\w+)(\s+\S+){4}\s+[a-z]\w*\s+(.*\s)?nfin=(\d+)(\s|$)")


def devices(text, cells=CELLS):
    """Every transistor of the cells as (cell, name, nfin, line index), in the netlist's order.
    A line of a drawn cell that is neither a plain transistor, R, C nor a comment fails: its
    device would go without a draw."""
    found = []
    lines = text.split("\n")
    for cell in cells:
        first, last = cell_lines(text, cell)
        count = 0
        for index in range(first, last):
            line = lines[index].partition("$")[0].strip()
            if not line or line[0] == "*" or line[0].upper() in "RC":
                continue
            match = DEVICE.match(line)
            if not match or "delvtrand" in line.lower():
                raise MismatchError(f"{cell}: can't give a draw to the line {line!r}")
            found.append((cell, match[1], int(match[4]), index))
            count += 1
        if count == 0:
            raise MismatchError(f"{cell} has no transistor")
    return found


def draw(text, seed, cells=CELLS):
    """{(cell, device): delvtrand in V} for one seed."""
    found = devices(text, cells)
    values = np.random.default_rng(seed).standard_normal(len(found))
    return {(cell, name): float(value) * sigma(nfin) for (cell, name, nfin, _), value in zip(found, values)}


def with_draws(text, draws, cells=CELLS):
    """The netlist with delvtrand on every drawn device's line; a draw for no device fails."""
    lines = text.split("\n")
    left = dict(draws)
    for cell, name, _, index in devices(text, cells):
        if (cell, name) in left:
            body, mark, comment = lines[index].partition("$")
            lines[index] = f"{body.rstrip()} delvtrand={left.pop((cell, name)):.6e}" + (f"  {mark}{comment}" if mark else "")
    if left:
        raise MismatchError(f"draws for devices the netlist doesn't hold: {sorted(left)}")
    return "\n".join(lines)


# ---- the corrector's offset ------------------------------------------------------------------
def mean_between(t, v, t_from, t_to):
    """Time-weighted mean of v over [t_from, t_to] (the simulator's steps are uneven)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 2 or t.shape != v.shape or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise MismatchError("a waveform needs rising times and finite values, two or more")
    if t_to <= t_from or t[0] > t_from or t[-1] < t_to - 1e-15:
        raise MismatchError(f"the waveform covers {t[0] * 1e9:.3f}..{t[-1] * 1e9:.3f} ns, "
                            f"not {t_from * 1e9:.3f}..{t_to * 1e9:.3f} ns")
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate([[t_from], t[inside], [t_to]])
    values = np.interp(times, t, v)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (t_to - t_from))


def offset_mv(sense, reference, t_from, t_to):
    """SP minus REF (mV) over the window: the corrector's input offset once it has settled."""
    return 1e3 * (mean_between(*sense, t_from, t_to) - mean_between(*reference, t_from, t_to))


# ---- the bench -------------------------------------------------------------------------------
def seed_run(bench, cells_text, draws, fout, name):
    """(duty %, offset mV, settling time) of one run with the given draws."""
    cells = bench.folder / f"{name}_cells.spice"
    cells.write_text(with_draws(cells_text, draws))
    bench.cells = str(cells)
    probes = PROBES + SENSE
    stop = STOP[fout]
    bench.run(deck(fout, DUTYIN, stop, name, STEP[fout], probes, bench.dcc_ic("")), name, 15)
    waves = measure.read_columns(bench.folder / f"{name}.txt", list(probes))

    tin, vin = waves["inp_s"][0], waves["inp_s"][1] - waves["inn_s"][1]
    duty_in = duty_pct(tin, vin, 0.0, stop - WINDOW, stop)
    if abs(duty_in - 100 * DUTYIN) > 0.2:
        raise DutyError(f"{name}: the input reads {duty_in:.3f} %, given {100 * DUTYIN:g} %: the measurement is off")
    duty, settle = settled_duty(*waves["clk_out"], bench.vdd / 2, stop, WINDOW)
    offset = offset_mv(waves["xdcc.sp"], waves["xdcc.ref"], stop - WINDOW, stop)
    return duty, offset, settle


def main():
    bench = Blocks()
    try:
        fout = float(os.environ["SIGNOFF_FOUT"])
    except KeyError:
        raise BlockError("$SIGNOFF_FOUT is not set: run this bench through signoff with the row's at values") from None
    if fout not in STEP or fout not in STOP:
        raise BlockError(f"fout {fout:g} Hz has no time step or run length here; there are {sorted(STEP)}")
    cells_text = Path(bench.cells).read_text()
    print(f"mismatch_sigma_2fin_mv = {SIGMA_2FIN * 1e3:g}    (delvtrand on {len(devices(cells_text))} devices "
          f"of {', '.join(CELLS)}, x sqrt(2/nfin), seeds {SEEDS[0]}..{SEEDS[-1]})")

    duties, offsets = [], []
    for seed in SEEDS:
        duty, offset, settle = seed_run(bench, cells_text, draw(cells_text, seed), fout, f"seed{seed}")
        duties.append(duty)
        offsets.append(offset)
        print(f"offset_mv = {offset:.3f}    (seed {seed})")
        print(f"settle_ns = {settle * 1e9:.1f}    (seed {seed})")
        print(f"duty_pct = {duty:.3f}    (seed {seed})")

    print(f"duty_sigma_pct = {np.std(duties, ddof=1):.3f}")
    print(f"offset_sigma_mv = {np.std(offsets, ddof=1):.3f}")
    print(f"cpu_s = {bench.cpu():.1f}")


if __name__ == "__main__":
    blocks.run_bench(main, "duty_mc", DutyError, MismatchError)
