"""The vco bench: every band over the control window at DAC mid code, at one temperature end."""

import math
import os
import sys

from . import measure, spice
from .blocks import DAC_MID, LOGIC_INPUT, TMAX, BlockError, Blocks

VCTRLS = (0.20, 0.35, 0.50)  # the control window's ends and its middle
BANDS = range(8)  # code 0 is the highest band
TEMPS = (-40.0, 125.0)
DRIFT_TARGET_HZ = 4.0e9
TMAX_RETRY = 4e-12
OLD_DIVIDER = "Xdiv ck fb n0 n1 n2 n3 n4 vdd 0 divider"
COUNTS = [f"cnt{k}" for k in range(10)]


class TableError(Exception):
    """A band table that the bench's figures can't be taken from."""


def band_table(found, bands=BANDS, levels=VCTRLS):
    """{band: [f at each level]} checked: every band there, every frequency positive and finite,
    and the centres falling as the code rises (band 0 highest)."""
    table = {}
    for band in bands:
        if band not in found:
            raise TableError(f"band {band} is missing from the table")
        row = [float(f) for f in found[band]]
        if len(row) != len(levels):
            raise TableError(f"band {band} has {len(row)} frequencies for {len(levels)} VCTRL levels")
        if not all(math.isfinite(f) and f > 0 for f in row):
            raise TableError(f"band {band} holds a frequency that is not a positive number: {row}")
        table[band] = row
    middle = len(levels) // 2
    for band in list(bands)[:-1]:
        if not table[band][middle] > table[band + 1][middle]:
            raise TableError(f"band {band + 1}'s centre is not below band {band}'s: the band order is broken")
    return table


def overlap_pct(higher, lower):
    """Overlap of two adjacent bands as a share of the step between their centres, in percent:
    (top of the lower band - bottom of the higher band) / (higher centre - lower centre)."""
    middle = len(higher) // 2
    step = higher[middle] - lower[middle]
    if not step > 0:
        raise TableError(f"the higher band's centre {higher[middle]:g} is not above the lower's {lower[middle]:g}")
    return 100.0 * (lower[-1] - higher[0]) / step


def kvco_over_f(row, levels=VCTRLS):
    """Kvco/f (1/V) across the window: ln(f_top / f_bottom) / (V_top - V_bottom)."""
    if not (row[0] > 0 and row[-1] > 0) or levels[-1] <= levels[0]:
        raise TableError(f"no Kvco/f from {row} over {levels}")
    return math.log(row[-1] / row[0]) / (levels[-1] - levels[0])


def drift_pct(f_cold, f_hot):
    """Frequency at the hot end over the cold end, in percent (positive: faster when hot)."""
    if not (f_cold > 0 and f_hot > 0):
        raise TableError(f"no drift from {f_cold:g} and {f_hot:g} Hz")
    return 100.0 * (f_hot / f_cold - 1)


def nearest_band(table, target_hz=DRIFT_TARGET_HZ):
    """The band whose centre lies nearest the target, by ratio."""
    middle = len(VCTRLS) // 2
    return min(table, key=lambda band: abs(math.log(table[band][middle] / target_hz)))


class Bench(Blocks):
    """Blocks whose oscillator runs get one more try at a shorter maximum step."""

    retries = 0

    def run(self, deck, name, minutes=60, temp=None):
        # ip/top/divider.sp carries HOLD2, CNTEN, CNTCLR and CNT0..9 while blocks' divider
        # instance still has the first cut's ports: join them here, counts into logic inputs
        if OLD_DIVIDER in deck:
            joined = f"Xdiv ck fb n0 n1 n2 n3 n4 hold2 cnten cntclr {' '.join(COUNTS)} vdd 0 divider"
            loads = "\n".join(f"Xin_{net} {net} vdd 0 logic_input" for net in COUNTS)
            deck = deck.replace(OLD_DIVIDER, f"{joined}\n{LOGIC_INPUT}\n{loads}")
        # trap at TMAX 5 ps stopped once with 'timestep too small' at tt/-40 C in band 1
        # (doc/notes/vco.md); the same deck at 4 ps runs through
        try:
            return super().run(deck, name, minutes, temp)
        except spice.SpiceError as error:
            step = f" 0 {TMAX:g} uic"
            if "Timestep too small" not in str(error) or step not in deck:
                raise
            (self.folder / f"{name}.log").rename(self.folder / f"{name}_tmax5ps.log")
            self.retries += 1
            return super().run(deck.replace(step, f" 0 {TMAX_RETRY:g} uic"), name, minutes, temp)


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise BlockError("$SIGNOFF_TEMP is not set: run this bench through signoff")
    return float(value)


def main():
    bench = Bench()
    temp = temperature()
    found = {band: bench.vco_sweep(band, DAC_MID, VCTRLS) for band in BANDS}
    table = band_table(found)

    for band in BANDS:
        for level, freq in zip(VCTRLS, table[band]):
            print(f"band{band}_f{level * 100:03.0f}_ghz = {freq / 1e9:.5f}")
        print(f"band{band}_kvco_per_v = {kvco_over_f(table[band]):.4f}")
    print(f"fmin_ghz = {table[max(BANDS)][0] / 1e9:.5f}")
    print(f"fmax_ghz = {table[min(BANDS)][-1] / 1e9:.5f}")
    for band in list(BANDS)[:-1]:
        pct = overlap_pct(table[band], table[band + 1])
        step = 100 * (table[band][1] / table[band + 1][1] - 1)
        print(f"band{band}_{band + 1}_step_pct = {step:.3f}")
        print(f"overlap_pct = {pct:.3f}")

    # drift at fixed codes: one more run at the hot end, from the cold end's run only
    if temp == TEMPS[0]:
        band = nearest_band(table)
        hot = bench.vco_sweep(band, DAC_MID, [VCTRLS[1]], temp=TEMPS[1])[0]
        print(f"drift_band = {band}")
        print(f"drift_pct = {drift_pct(table[band][1], hot):.3f}")
    print(f"retries_tmax4ps = {bench.retries}")
    print(f"cpu_s = {bench.cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BlockError, TableError, measure.MeasureError, spice.SpiceError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
