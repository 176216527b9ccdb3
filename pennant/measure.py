"""Measurements on simulated waveforms: edge times, the loop's phase error, supply power.

Every function raises MeasureError rather than return a number it could not establish:
a missing, truncated or garbled waveform is never a pass or a zero.
"""

import numpy as np


class MeasureError(Exception):
    """The waveform does not hold what the measurement needs."""


def read_columns(path, names):
    """Read an ngspice wrdata file (pairs of time and value columns) into {name: (t, v)}."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read waveform file {path}: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns of data, found shape {rows.shape}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite values in the waveform")
    found = {}
    for index, name in enumerate(names):
        t, v = rows[:, 2 * index], rows[:, 2 * index + 1]
        if np.any(np.diff(t) < 0):
            raise MeasureError(f"{path}: time of {name} runs backwards")
        found[name] = (t, v)
    return found


def crossings(t, v, level, rising=True):
    """Times where v crosses level in the given direction, by linear interpolation."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("a waveform needs matching time and value arrays of two points or more")
    above = v >= level
    hits = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = v[hits], v[hits + 1]
    return t[hits] + (level - v0) / (v1 - v0) * (t[hits + 1] - t[hits])


def phase_errors(ref_edges, fb_edges, tref, t_end=None):
    """Phase error of each reference cycle, in seconds: FB edge minus the REF edge it pairs with.

    Positive means FB lags REF (the oscillator is slow; the pump must push UP). Each REF edge is
    paired with the FB edge nearest to it; an error beyond half a period is no longer a phase
    error that the pairing can tell, so it fails. A REF edge within half a period of the run's
    end (t_end) has no FB edge to be seen yet, and is left out.
    """
    ref, fb = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if t_end is not None:
        ref = ref[ref < t_end - tref / 2]
    if ref.size == 0 or fb.size == 0:
        raise MeasureError("no REF or no FB edges")
    nearest = np.abs(fb[None, :] - ref[:, None]).argmin(axis=1)
    errors = fb[nearest] - ref
    if np.any(np.abs(errors) > tref / 2):
        raise MeasureError("a phase error exceeds half a reference period: the loop slipped a cycle or lost lock")
    if len(set(nearest)) != len(nearest):
        raise MeasureError("two REF edges paired with one FB edge: FB is missing edges")
    return errors


def settled_error_pct(errors, tref, last_cycles=20, expected_cycles=None):
    """Peak |phase error| over the last cycles, as a share of Tref in percent.

    expected_cycles: how many reference cycles the run should hold; fewer means it was cut short.
    """
    errors = np.asarray(errors, float)
    if expected_cycles is not None and errors.size < expected_cycles:
        raise MeasureError(f"only {errors.size} of {expected_cycles} reference cycles in the waveform: truncated run")
    if errors.size < last_cycles:
        raise MeasureError(f"only {errors.size} cycles, fewer than the {last_cycles} to be judged")
    return float(np.max(np.abs(errors[-last_cycles:])) / tref * 100)


def average_power(t, i_supply, vdd, t_from, t_to):
    """Average power drawn from a supply source over [t_from, t_to], in watts.

    i_supply is the current through the voltage source as ngspice gives it (negative when the
    source delivers power), so the power drawn is -vdd * mean(i).
    """
    t, i = np.asarray(t, float), np.asarray(i_supply, float)
    if t.size < 2 or t[0] > t_from or t[-1] < t_to or not t_to > t_from:
        raise MeasureError(f"the supply waveform does not cover {t_from:g}..{t_to:g} s")
    grid = np.concatenate(([t_from], t[(t > t_from) & (t < t_to)], [t_to]))
    current = np.interp(grid, t, i)
    charge = np.trapezoid(current, grid)
    return float(-vdd * charge / (t_to - t_from))


def agreement_pct(measured, modelled, step):
    """Largest difference between two phase-error sequences, as a share of the step, in percent."""
    measured, modelled = np.asarray(measured, float), np.asarray(modelled, float)
    if measured.size == 0 or measured.size != modelled.size:
        raise MeasureError(f"sequences of {measured.size} and {modelled.size} cycles can't be compared")
    if step == 0:
        raise MeasureError("a zero step gives no scale for the agreement")
    return float(np.max(np.abs(measured - modelled)) / abs(step) * 100)


def frequency(t, v, level, t_from, least_edges=5):
    """Mean frequency of a clock from its rising crossings after t_from, in Hz."""
    edges = crossings(t, v, level)
    edges = edges[edges >= t_from]
    if edges.size < least_edges:
        raise MeasureError(f"only {edges.size} rising edges after {t_from:g} s: the clock is not running")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def cycle_slips(ref_edges, fb_edges, tref, cycles):
    """FB edges that fail to pair one to one with the first `cycles` REF edges: 0 when right.

    Each REF edge owns the window of half a period either side of it, and every window must hold
    exactly one FB edge. A window with two edges (FB a cycle fast) or none (a cycle slow) adds
    one, so a slip of one cycle gives 1.
    """
    ref, fb = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if cycles < 1:
        raise MeasureError("the count needs one reference cycle or more")
    if ref.size < cycles:
        raise MeasureError(f"only {ref.size} REF edges for a count over {cycles} cycles")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(fb))):
        raise MeasureError("an edge time is not a number")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(fb) <= 0):
        raise MeasureError("edge times must rise")
    spacing = np.diff(ref[:cycles + 1])
    if spacing.size and np.any(np.abs(spacing / tref - 1) > 0.01):
        raise MeasureError("the REF edges are not one reference period apart")
    ref = ref[:cycles]
    inside = (fb[None, :] >= ref[:, None] - tref / 2) & (fb[None, :] < ref[:, None] + tref / 2)
    return int(np.sum(np.abs(inside.sum(axis=1) - 1)))


def correction_signs(errors, vctrl, least_error, least_vctrl, rises=True):
    """How many of the two corrections go the wrong way: 0 when both lead toward lock.

    errors: phase error of each reference cycle (s, positive when FB lags); vctrl: the control
    voltage once each cycle. With FB lagging, the error must fall and VCTRL must move the way
    that speeds the oscillator (up when the frequency rises with VCTRL). Each trend is the
    least-squares slope times the span; a trend smaller than least_error (s) or least_vctrl (V)
    is undecided and counts as wrong. Returns (wrong, error change, VCTRL change).
    """
    errors, vctrl = np.asarray(errors, float), np.asarray(vctrl, float)
    if errors.size < 3 or errors.size != vctrl.size:
        raise MeasureError(f"{errors.size} errors and {vctrl.size} VCTRL samples: need equal counts of three or more")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(vctrl))):
        raise MeasureError("a phase error or a VCTRL sample is not a number")
    if errors[0] == 0:
        raise MeasureError("a zero start error leaves no direction to correct")
    cycles = np.arange(errors.size)
    span = errors.size - 1
    error_change = float(np.polyfit(cycles, errors, 1)[0] * span)
    vctrl_change = float(np.polyfit(cycles, vctrl, 1)[0] * span)
    lag = np.sign(errors[0])
    speed = 1.0 if rises else -1.0
    wrong = int(-lag * error_change < least_error) + int(lag * speed * vctrl_change < least_vctrl)
    return wrong, error_change, vctrl_change


def ck_to_fb(ck_edges, fb_edges):
    """(median, spread) of FB's rising edge less the last rising CK edge before it (s)."""
    ck, fb = np.asarray(ck_edges, float), np.asarray(fb_edges, float)
    fb = fb[fb > ck[0]] if ck.size else fb[:0]
    if fb.size < 2:
        raise MeasureError(f"{fb.size} FB edges after the first CK edge: no CK-to-FB delay")
    delays = np.array([edge - ck[ck < edge][-1] for edge in fb])
    return float(np.median(delays)), float(np.ptp(delays))
