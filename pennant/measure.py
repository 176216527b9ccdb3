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
