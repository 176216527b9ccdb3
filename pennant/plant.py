"""The analog loop as the logic sees it, stepped one reference cycle at a time."""

import dataclasses
import math

import numpy as np
from scipy.linalg import expm

from .model import Filter, Tables, TableRangeError

COUNT_BITS = 10
NEWTON_TOL = 1e-16  # s
PUMP_PIECE = 0.5e-9  # a pump pulse is split into pieces this long, so I(VCTRL) follows VCTRL


class PlantError(Exception):
    """The logic drove the plant into a state it does not model (a ratio under 8)."""


@dataclasses.dataclass
class Controls:
    """pennant_ctrl's outputs to the analog top; defaults are those of a lock run."""

    en: int = 1
    n: int = 16
    band: int = 3
    dac: int = 64
    icp: int = 3
    preset: int = 0
    psel: int = 0
    pdrst: int = 0
    hold2: int = 0
    cnten: int = 0
    cntclr: int = 1
    fbyp: int = 0


@dataclasses.dataclass
class Cycle:
    fb: list
    vc_hi: int
    vc_lo: int
    cnt: int


@dataclasses.dataclass
class Window:
    """One counting interval: REF cycles with CNTEN high, the count gained, mean VCTRL."""

    start: int
    cycles: int = 0
    count: int = 0
    vctrl_sum: float = 0.0
    band: int = 0
    dac: int = 0
    psel: int = 0
    hold2: int = 0

    @property
    def vctrl(self):
        return self.vctrl_sum / self.cycles if self.cycles else float("nan")


class Plant:
    """Starts cold (VCTRL, C1's node and the counter at 0). Between steps temp, pin_hz (the
    oscillator held at a frequency, None for the tables), pdrst_honoured and dac_gain may change;
    a step that leaves the measured tables raises TableRangeError."""

    def __init__(self, tables: Tables, temp=None, dac_gain=1.0, pdrst_honoured=True, record=True):
        self.tables = tables
        self.temp = tables.temps_c[0] if temp is None else temp
        self.dac_gain = dac_gain
        self.pdrst_honoured = pdrst_honoured
        self.record = record
        self.pin_hz = None
        self.tref = 1 / tables.fref_hz
        self._filters = {}
        self.v1 = self.v2 = 0.0
        self.phase = 0.0  # oscillator cycles since the last FB edge
        self.cell = 0.0  # first-cell pulses not yet counted (fraction)
        self.up = self.dn = False
        self.reset_left = 0.0
        self.count = 0
        self.vc_hi = self.vc_lo = 0
        self.time = 0.0
        self.cycles = 0
        self.fb_edges = 0
        self.errors = []
        self.windows = []
        self._window = None
        self._bias_setup()

    @property
    def filter(self):
        """The loop filter with the preset's resistance at the present temperature."""
        rpre = self.tables.at(self.tables.preset_ohm, self.temp)
        if rpre not in self._filters:
            tables = self.tables
            self._filters[rpre] = Filter(tables.r1_ohm, tables.c1_f, tables.c2_f, rpre)
        return self._filters[rpre]

    # oscillator and pump at the present state
    def frequency(self, c, v2):
        """(f, df/dv) of the oscillator; (0, 0) while EN is low."""
        if not c.en:
            return 0.0, 0.0
        if self.pin_hz is not None:
            self.tables.vco(c.band, c.dac, v2, self.temp, self.dac_gain)  # range check only
            return self.pin_hz, 0.0
        return self.biased_frequency(c, v2)

    def current(self, c):
        if not c.en or not (self.up or self.dn):
            return 0.0
        iup, idn = self.tables.pump(self.v2, self.temp, c.icp)
        return (iup if self.up else 0.0) - (idn if self.dn else 0.0)

    def ratio(self, c):
        if c.n < 8:
            raise PlantError(f"divide ratio {c.n} is under the divider's 8")
        return c.n & ~1 if c.hold2 else c.n

    def cell_rate(self, c, ratio):
        """First-cell pulses a VCO cycle: /2 while HOLD2 holds it, else N/2 rounded down a FB period
        (the cell divides by 3 once a period when N is odd)."""
        if c.hold2:
            return 0.5
        return (ratio // 2) / ratio

    # one reference cycle
    def step(self, c: Controls) -> Cycle:
        """The comparators and the counter as clocked at this REF edge; then the loop to the next one."""
        tables = self.tables
        vh, vl = tables.threshold("vh", self.temp), tables.threshold("vl", self.temp)
        half = tables.at(tables.hysteresis_v, self.temp) / 2
        reset = tables.at(tables.pfd_reset_s, self.temp)
        self.vc_hi = int(self.v2 > (vh - half if self.vc_hi else vh + half))
        self.vc_lo = int(self.v2 < (vl + half if self.vc_lo else vl - half))
        out = Cycle([], self.vc_hi, self.vc_lo, self.count)
        self.bias_edge(c)

        held = bool(c.pdrst) and self.pdrst_honoured
        tap = tables.tap(c.psel, self.temp) if c.preset else None
        network = self.filter
        if held:
            self.up = self.dn = False
            self.reset_left = 0.0
        else:
            self.up = True
            if self.dn:
                self.reset_left = reset
        ratio = self.ratio(c)
        rate = self.cell_rate(c, ratio)
        gained = 0.0
        vctrl_start = self.v2

        t = 0.0
        while t < self.tref:
            current = self.current(c)
            span = self.tref - t
            if self.up and self.dn:
                span = min(span, self.reset_left)
            if current:
                span = min(span, PUMP_PIECE)
            f, k = self.frequency(c, self.v2)
            v1, v2, v_start = self.v1, self.v2, self.v2

            def advance(dt):
                a1, a2, area = network.propagate(v1, v2, current, dt, tap)
                return a1, a2, f * dt + k * (area - v_start * dt)

            a1, a2, turns = advance(span)
            if f and self.phase + turns >= ratio:  # an FB edge inside the span
                dt = min(span, (ratio - self.phase) / f)
                for _ in range(30):
                    a1, a2, turns = advance(dt)
                    slope = f + k * (a2 - v_start)
                    move = (self.phase + turns - ratio) / slope
                    dt = min(max(dt - move, 0.0), span)
                    if abs(move) < NEWTON_TOL:
                        break
                else:
                    raise PlantError("the FB edge's time did not converge")
                a1, a2, turns = advance(dt)
                self.v1, self.v2, t = a1, a2, t + dt
                self.phase = 0.0
                gained += turns
                self.fb_edges += 1
                out.fb.append(t)
                if self.record:
                    self.errors.append(t if t < self.tref / 2 else t - self.tref)
                if self.up and self.dn:
                    self.reset_left -= dt
                if not held:
                    if self.up and not self.dn:
                        self.reset_left = reset
                    self.dn = True
                ratio = self.ratio(c)
                rate = self.cell_rate(c, ratio)
            else:
                self.v1, self.v2, t = a1, a2, t + span
                self.phase += turns
                gained += turns
                if self.up and self.dn:
                    self.reset_left -= span
                    if self.reset_left <= 1e-18:
                        self.up = self.dn = False
        tables.vco(c.band, c.dac, self.v2, self.temp, self.dac_gain)  # VCTRL inside the tables
        self.bias_advance(c)

        # frequency counter
        self.cell += gained * rate
        pulses = math.floor(self.cell)
        self.cell -= pulses
        if c.cntclr:
            self.count = 0
        elif c.cnten:
            self.count = (self.count + pulses) % (1 << COUNT_BITS)
        if c.cnten and not c.cntclr:
            if self._window is None:
                self._window = Window(self.cycles, band=c.band, dac=c.dac, psel=c.psel, hold2=c.hold2)
                self.windows.append(self._window)
            self._window.cycles += 1
            self._window.count += pulses
            self._window.vctrl_sum += (vctrl_start + self.v2) / 2
        else:
            self._window = None

        self.time += self.tref
        self.cycles += 1
        return out

    # the bias filters: VLB's RC and NB's in every cell, in series, bypassed while FBYP is high
    def _bias_setup(self):
        """The filters' state in nominal DAC codes (VLB's node, then NB's) and FBYP's step as a
        relative offset of f through the same two nodes; None while VLB sits at VDD (EN low)."""
        filters = self.tables.bias_filters
        self.bias = None
        self.bias_kick = [0.0, 0.0]
        self.bias_fbyp = 1
        self.bias_flow = self.bias_bypassed = None
        if filters is not None:
            self.bias_flow = self._bias_cycle(filters["vlb_r_ohm"] * filters["vlb_c_f"], filters["nb_r_ohm"] * filters["nb_c_f"])
            self.bias_bypassed = self._bias_cycle(filters["vlb_bypass_s"], filters["nb_bypass_s"])

    def _bias_cycle(self, tau_vlb, tau_nb):
        """One REF cycle of two RCs in series, as a 2 x 2 matrix on the nodes' distances from the code."""
        return expm(np.array([[-1 / tau_vlb, 0.0], [1 / tau_nb, -1 / tau_nb]]) * self.tref).tolist()

    def bias_edge(self, c):
        """The filters at a REF edge. Without filters they stand at the DAC's code at once, and
        so do they when EN rises with FBYP high: the bias's own start from off is not modelled.
        Bypassed they keep their measured time constants. FBYP's fall puts its step on both
        nodes. With EN low the DAC is off and VLB goes to VDD, which the tables don't hold, so the
        oscillator must not start from there unbypassed. A plant whose first cycle has EN high
        (a lock run) finds them settled."""
        code = self.tables.dac_equivalent(c.dac, self.dac_gain)
        if self.bias_flow is None or (self.cycles == 0 and c.en):
            self.bias = [code, code]
        elif not c.en:
            self.bias = None
            self.bias_kick = [0.0, 0.0]
        elif c.fbyp:
            if self.bias is None:
                self.bias = [code, code]
            self.bias_kick = [0.0, 0.0]
        elif self.bias is None:
            raise PlantError("EN rose with FBYP low: VLB comes from VDD through the filters, "
                             "which the tables don't hold")
        elif self.bias_fbyp:
            step = self.tables.at(self.tables.fbyp_step, self.temp)
            self.bias_kick = [step, step]
        self.bias_fbyp = c.fbyp

    def bias_advance(self, c):
        """One REF cycle of the two RCs toward the DAC's code (the kick toward 0)."""
        if self.bias_flow is None or self.bias is None:
            return
        code = self.tables.dac_equivalent(c.dac, self.dac_gain)
        (a, b), (d, e) = self.bias_bypassed if c.fbyp else self.bias_flow
        x, y = self.bias[0] - code, self.bias[1] - code
        self.bias = [code + a * x + b * y, code + d * x + e * y]
        k, m = self.bias_kick
        self.bias_kick = [a * k + b * m, d * k + e * m]

    def biased_frequency(self, c, v2):
        """(f, df/dv) with the DAC's code as the filters pass it this cycle."""
        if self.bias is None:
            return self.tables.vco(c.band, c.dac, v2, self.temp, self.dac_gain)
        f, k = self.tables.vco_at(c.band, self.bias[1], v2, self.temp)
        scale = 1 + self.bias_kick[1]
        return f * scale, k * scale

    def bias_code(self):
        """The nominal DAC code the oscillator sees now (NB's node), None with VLB at VDD."""
        return None if self.bias is None else self.bias[1]

    def start(self, v1, v2, phase=0.0):
        """In place of the cold start: C1's node at v1, VCTRL at v2 and `phase` oscillator
        cycles since the last FB edge."""
        self.v1, self.v2, self.phase = float(v1), float(v2), float(phase)
        return self

    # truth for the checks
    def ideal_count(self, window: Window, vctrl):
        """The count a HOLD2 window would give with VCTRL held at vctrl (no phase quantisation)."""
        if not window.hold2:
            raise ValueError("ideal counts are kept for windows with the first cell at /2")
        f, _ = self.tables.vco(window.band, window.dac, vctrl, self.temp, self.dac_gain)
        return f / 2 * window.cycles * self.tref


__all__ = ["Controls", "Cycle", "Plant", "PlantError", "TableRangeError", "Window"]
