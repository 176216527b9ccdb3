"""A synthetic oscillator in ngspice's place, for the benches' window code."""

import re

import numpy as np
import pytest

STEP = 2e-12
VDD = 0.7
FB_RATIO = 16


def pwl_level(deck, source, t):
    """A deck's PWL source over t."""
    found = re.search(rf"(?m)^{source} \S+ 0 PWL\(([^)]*)\)", deck)
    assert found, f"the deck has no PWL source {source}"
    values = [float(word) for word in found[1].split()]
    return np.interp(t, values[0::2], values[1::2])


class Oscillator:
    """Stands for Blocks.run: writes the clock a deck asks for (CK, and FB at CK/16) to its
    wrdata file. rate is in Hz, or rate(level, run), where level(source) is a PWL source of the
    deck over the run (level("Vc") is VCTRL's) and run counts from 1; the clock stops at stops
    (a share of each run), and the waveform keeps only `cut` of the run."""

    def __init__(self, folder, rate, stops=None, cut=1.0):
        self.folder, self.rate, self.stops, self.cut = folder, rate, stops, cut
        self.runs = []  # (name, stop time) of each run

    def __call__(self, deck, name, *args, **kwargs):
        stop = float(re.search(r"(?m)^tran 1p (\S+)", deck)[1])
        self.runs.append((name, stop))
        end = stop * self.cut
        t = np.append(np.arange(0.0, end - STEP / 2, STEP), end)  # as ngspice, the last point at the stop
        if callable(self.rate):
            rate = self.rate(lambda source: pwl_level(deck, source, t), len(self.runs))
        else:
            rate = np.full_like(t, self.rate)
        if self.stops is not None:
            rate = np.where(t < self.stops * stop, rate, 0.0)
        phase = 0.123 + np.cumsum(rate) * STEP
        columns = [t, VDD / 2 * (1 + np.sin(2 * np.pi * phase))]
        output, probes = re.search(r"(?m)^wrdata (\S+) (.*)$", deck).groups()
        if "v(fb)" in probes.split():
            columns += [t, VDD / 2 * (1 + np.sin(2 * np.pi * phase / FB_RATIO))]
        np.savetxt(self.folder / output, np.column_stack(columns), fmt="%.12e")
        return ""


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    """signoff's environment for a bench built without a simulator: tt, 0.7 V, its folder tmp_path."""
    for name, value in {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_VDD": str(VDD), "SIGNOFF_PROCESS": "tt"}.items():
        monkeypatch.setenv(name, value)
    return tmp_path


@pytest.fixture
def oscillator(monkeypatch):
    """oscillator(bench, rate, ...) puts an Oscillator in place of the bench's runs and returns it."""

    def install(bench, rate, **options):
        made = Oscillator(bench.folder, rate, **options)
        monkeypatch.setattr(bench, "run", made)
        monkeypatch.setattr(bench, "reference_ic", lambda *args, **kwargs: "")
        monkeypatch.setattr(bench, "filter_ic", lambda *args, **kwargs: "")
        return made

    return install
