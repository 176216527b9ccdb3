"""The duty bench: vco_out, obuf and dcc into the 50 fF pin, from ring taps of known duty."""

import os

import numpy as np

from . import blocks, measure, spice
from .blocks import CK_LOADS, OPTIONS, PIN_LOAD, BlockError, Blocks, dcc, obuf, routes

# ring A's third stage as vco_out sees it (doc/notes/benches.md)
TAP_CM = 0.5
TAP_SWING = 0.3
TAP_R = "2k"
EDGE = 0.2  # of a period, 0 to 100 %: a ring tap is nearly a sine

# Every run starts from the operating point with the corrector's integrator held near its
# settled state at tt (Blocks.dcc_ic), as the loop and vco benches start it. With the integrator
# free, the operating point of the high-gain loop through obuf failed at ff. The settling time
# is counted from there.
# The judged window starts 10 ns after the 10 ns means of the duty have come within 0.02 % of
# their final figure at every point of the corner (by about 40 ns at ss, 22 ns at tt, 12 ns at
# ff, doc/notes/obuf.md).
STOP = {"ss": 80e-9, "tt": 65e-9, "ff": 55e-9}
STEP = 4e-12  # 55 steps a cycle at 4.5 GHz; reads up to 0.025 % low against 1 ps
WINDOW = 30e-9  # the judged duty: the mean over the run's last 30 ns
TOLERANCE = 0.5  # % of duty: settled once every later cycle lies this close to the final figure
DRIFT = 0.1  # % of duty between the window's halves
KNOWN = 0.2  # % of duty: the input's own reading against the duty it was given
SPREAD = 0.25  # largest share by which a cycle may differ from the median period
PROBES = ("inp_s", "inn_s", "inp", "inn", "ck", "clk_out", "trim")


class DutyError(Exception):
    """A waveform whose duty can't be established."""


# ---- measurement code ------------------------------------------------------------------------
def raw_cycles(t, v, level):
    """(start, duty in %, period) of every cycle, rising edge to the next rising edge; the duty
    is NaN where the cycle does not hold exactly one falling edge (as at power-up)."""
    rising = measure.crossings(t, v, level, rising=True)
    falling = measure.crossings(t, v, level, rising=False)
    if rising.size < 2:
        raise DutyError(f"only {rising.size} rising edges: the clock is not running")
    first = np.searchsorted(falling, rising)
    whole = np.diff(first) == 1
    period = np.diff(rising)
    high = falling[np.minimum(first[:-1], falling.size - 1)] - rising[:-1] if falling.size else np.zeros(period.size)
    return rising[:-1], np.where(whole, 100.0 * high / period, np.nan), period


def odd_cycles(duties, periods):
    """Cycles with no single falling edge, or whose period lies more than SPREAD from the median."""
    return np.isnan(duties) | (np.abs(periods / np.median(periods) - 1) > SPREAD)


def cycles(t, v, level):
    """(start, duty in %, period) of every whole cycle, rising edge to the next rising edge.

    Between two rising edges there must be exactly one falling edge, and every cycle must lie
    within SPREAD of the median period: a missing or extra edge fails rather than gives a duty."""
    starts, duties, periods = raw_cycles(t, v, level)
    odd = odd_cycles(duties, periods)
    if np.any(odd):
        bad = int(np.flatnonzero(odd)[0])
        raise DutyError(f"the cycle of {periods[bad] * 1e12:.1f} ps from {starts[bad] * 1e9:.4f} ns (median "
                        f"{np.median(periods) * 1e12:.1f} ps) has a missing or extra edge")
    return starts, duties, periods


def duty_pct(t, v, level, t_from, t_to, least_cycles=20):
    """Mean duty (%) of the whole cycles inside [t_from, t_to]: their high time over their span."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 2 or t[0] > t_from or t[-1] < t_to - 1e-15:
        raise DutyError(f"the waveform covers {t[0] * 1e9:.3f}..{t[-1] * 1e9:.3f} ns, "
                        f"not {t_from * 1e9:.3f}..{t_to * 1e9:.3f} ns: truncated")
    inside = (t >= t_from) & (t <= t_to)
    starts, duties, periods = cycles(t[inside], v[inside], level)
    inside = (starts >= t_from) & (starts + periods <= t_to)
    if np.count_nonzero(inside) < least_cycles:
        raise DutyError(f"{np.count_nonzero(inside)} whole cycles in the window, fewer than {least_cycles}")
    return float(np.sum(duties[inside] * periods[inside]) / np.sum(periods[inside]))


def settle_time(starts, duties, final, tolerance=TOLERANCE):
    """End of the last cycle whose duty lies more than tolerance (%) from the final figure or is
    NaN; the first cycle's start if none does. The last cycle itself off means never settled."""
    starts, duties = np.asarray(starts, float), np.asarray(duties, float)
    if starts.size < 2 or starts.size != duties.size:
        raise DutyError(f"{starts.size} cycle starts and {duties.size} duties: need equal counts of two or more")
    off = np.flatnonzero(~(np.abs(duties - final) <= tolerance))
    if off.size == 0:
        return float(starts[0])
    if off[-1] == starts.size - 1:
        raise DutyError(f"the last cycle's duty {duties[-1]:.2f} % lies {tolerance} % or more from {final:.2f} %: not settled")
    return float(starts[off[-1] + 1])


def settled_duty(t, v, level, t_to, window=WINDOW, tolerance=TOLERANCE, drift=DRIFT):
    """(duty %, settling time) of a corrected clock: the mean over the last `window` before t_to,
    held only if the settling ends before that window and its two halves agree within drift."""
    t_from = t_to - window
    final = duty_pct(t, v, level, t_from, t_to)
    early = duty_pct(t, v, level, t_from, t_from + window / 2, 10)
    late = duty_pct(t, v, level, t_from + window / 2, t_to, 10)
    if abs(late - early) > drift:
        raise DutyError(f"duty moves from {early:.3f} to {late:.3f} % across the last {window * 1e9:g} ns: not settled")
    starts, duties, periods = raw_cycles(t, v, level)
    duties = np.where(odd_cycles(duties, periods), np.nan, duties)
    settle = settle_time(starts[starts <= t_to], duties[starts <= t_to], final, tolerance)
    if settle > t_from:
        raise DutyError(f"settled at {settle * 1e9:.1f} ns, inside the window from {t_from * 1e9:.1f} ns")
    return final, settle


# ---- the bench -------------------------------------------------------------------------------
def source(name, fout, dutyin, inverted=False):
    """A ring tap of the given duty at its mid level, with ramps of EDGE periods, through TAP_R."""
    period = 1 / fout
    edge = EDGE * period
    width = dutyin * period - edge  # the mid-level crossings lie dutyin * period apart
    if width <= 0 or (1 - dutyin) * period - edge <= 0:
        raise BlockError(f"duty {dutyin} leaves no flat top or bottom with {EDGE} of a period per edge")
    low, high = TAP_CM - TAP_SWING / 2, TAP_CM + TAP_SWING / 2
    if inverted:
        low, high = high, low
    return (f"V{name} {name}_s 0 PULSE({low:g} {high:g} 0 {edge:.6g} {edge:.6g} {width:.6g} {period:.6g})\n"
            f"R{name} {name}_s {name} {TAP_R}\n"
            f"Cw_{name} {name} 0 {{(0.15f+0.8f)*wire_scale}}")


def deck(fout, dutyin, stop, name, step=STEP, probes=PROBES, start=""):
    """The output path from the two taps; start: .ic lines for the operating point."""
    saved = " ".join(f"v({net})" for net in probes)
    return f"""Vdd vdd 0 {{vdd}}
{source("inp", fout, dutyin)}
{source("inn", fout, dutyin, inverted=True)}
Xout inp inn ck ckb vdd 0 vco_out
{CK_LOADS}
{obuf()}
{dcc()}
Cpin clk_out 0 {PIN_LOAD}
Cw_out clk_out 0 {{(0.15f+4f)*wire_scale}}
{routes({"ck", "ckb", "trim"})}
{start}
{OPTIONS}
.control
save {saved}
tran 1p {stop:.6g} 0 {step:g}
wrdata {name}.txt {saved}
echo {spice.DONE}
.endc"""


def point():
    """fout (Hz) and dutyin (0..1) of this run, from signoff's `at` values."""
    try:
        return float(os.environ["SIGNOFF_FOUT"]), float(os.environ["SIGNOFF_DUTYIN"])
    except KeyError as missing:
        raise BlockError(f"${missing.args[0]} is not set: run this bench through signoff with the row's at values") from None


def main():
    bench = Blocks()
    fout, dutyin = point()
    process = os.environ.get("SIGNOFF_PROCESS", "")
    stop = STOP.get(process, max(STOP.values()))
    name = "duty"
    bench.run(deck(fout, dutyin, stop, name, start=bench.dcc_ic("")), name, 30)
    waves = measure.read_columns(bench.folder / f"{name}.txt", list(PROBES))
    t = waves["clk_out"][0]
    half = bench.vdd / 2

    # the sources' duty and rate: the known answer; then the taps' behind the source impedance
    tin, vin = waves["inp_s"][0], waves["inp_s"][1] - waves["inn_s"][1]
    duty_in = duty_pct(tin, vin, 0.0, stop - WINDOW, stop)
    _, _, periods = cycles(tin[tin >= stop - WINDOW], vin[tin >= stop - WINDOW], 0.0)
    rate = 1 / np.mean(periods)
    duty_tap = duty_pct(tin, waves["inp"][1] - waves["inn"][1], 0.0, stop - WINDOW, stop)

    duty, settle = settled_duty(t, waves["clk_out"][1], half, stop)
    duty_ck = duty_pct(*waves["ck"], half, stop - WINDOW, stop)
    inside = waves["trim"][0] >= stop - WINDOW
    trim = float(np.mean(waves["trim"][1][inside]))

    print(f"duty_in_pct = {duty_in:.3f}")
    print(f"duty_tap_pct = {duty_tap:.3f}")
    print(f"duty_ck_pct = {duty_ck:.3f}")
    print(f"settle_ns = {settle * 1e9:.1f}")
    print(f"trim_v = {trim:.4f}")
    print(f"cpu_s = {bench.cpu():.1f}")
    if abs(duty_in - 100 * dutyin) > KNOWN or abs(rate / fout - 1) > 1e-3:
        raise DutyError(f"the input reads {duty_in:.3f} % at {rate / 1e9:.4f} GHz, "
                        f"given {100 * dutyin:g} % at {fout / 1e9:g} GHz: the measurement is off")
    print(f"duty_pct = {duty:.3f}")


if __name__ == "__main__":
    blocks.run_bench(main, "duty", DutyError)
