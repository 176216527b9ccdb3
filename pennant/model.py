"""Sampled model of Pennant-clock's charge-pump loop.

The loop is advanced from one detector event to the next (a REF edge, an FB edge, the end of
the detector's reset), and is exact in between, since every piece is linear there:

  loop filter (lf)   C2 dv2/dt = i - (v2 - v1)/R1 + (vtap - v2)/Rpre     v2 = VCTRL
                     C1 dv1/dt = (v2 - v1)/R1 + (vtap - v1)/Rpre         v1 = C1's node (NC1)
                     (the Rpre terms only while PRESET is high)
  pump (cp)          i = +Iup(v2) while only UP is set, -Idn(v2) while only DN is set,
                     Iup - Idn during the detector's reset, else 0
  detector (pfd)     a REF edge sets UP, an FB edge sets DN, both set resets both after
                     the reset delay; PDRST high holds both reset
  oscillator (vco)   dphi/dt = f(band, dac, v2, T)                (cycles; phi = N gives an FB edge)
  divider            N oscillator cycles from one FB edge to the next

The phase error of reference cycle k is e_k = t_FB,k - t_REF,k, positive when FB lags (the
oscillator is slow and the pump pushes UP). Loop is the small-signal form used by the loop
bench (constant Kvco and pump currents about one lock point); Tables holds the measured
f(band, dac, vctrl, T) and I(vctrl) that the plant (pennant.plant) steps the whole loop with.
"""

import bisect
import dataclasses
import json
import math
from pathlib import Path

import control
import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.linalg import expm
from scipy.optimize import brentq

from .netlist import element_value

GRID_V = 1e-3  # tables resampled at this VCTRL step
PADE_ORDER = 6  # the half-period sampling delay in the linear view


class TableRangeError(ValueError):
    """A model run left the range of its measured tables."""


@dataclasses.dataclass
class Loop:
    r1: float  # ohm
    c1: float  # F
    c2: float  # F
    iup: float  # A, pump current while UP alone is on
    idn: float  # A, pump current while DN alone is on (magnitude)
    f0: float  # Hz, oscillator frequency at v0
    v0: float  # V
    kvco: float  # Hz/V
    n: int  # divide ratio
    tref: float  # s

    def _flow(self, current, dt):
        """Exact propagation over dt of z = [v1, v2, phi] under a constant pump current."""
        a = np.zeros((4, 4))
        a[0, 0], a[0, 1] = -1 / (self.r1 * self.c1), 1 / (self.r1 * self.c1)
        a[1, 0], a[1, 1], a[1, 3] = 1 / (self.r1 * self.c2), -1 / (self.r1 * self.c2), current / self.c2
        a[2, 1], a[2, 3] = self.kvco, self.f0 - self.kvco * self.v0
        return expm(a * dt)

    def run(self, cycles, e0, v1=None, v2=None):
        """Phase errors (s) of `cycles` reference cycles, starting at the first REF edge (t = 0)
        with FB due e0 seconds later (e0 > 0: FB lags) and the filter at v1, v2 (default v0)."""
        if not abs(e0) < self.tref / 2:
            raise ValueError("the start error must lie within half a reference period")
        v1 = self.v0 if v1 is None else v1
        v2 = self.v0 if v2 is None else v2
        f_start = self.f0 + self.kvco * (v2 - self.v0)
        if f_start <= 0:
            raise ValueError("the oscillator does not run at the start voltage")
        # phi counts cycles since the last FB edge; the first FB edge is due at t = e0.
        up, dn = False, False
        t, next_ref, ref_edges, fb_edges = 0.0, 0.0, [], []
        if e0 < 0:  # FB comes first: start at its edge, with DN set
            t, phi, dn = e0, 0.0, True
            fb_edges.append(e0)
        else:  # the UP pulse from t = 0 already speeds the oscillator before FB's edge
            phi = self.n - (self._flow(self.iup, e0) @ np.array([v1, v2, 0.0, 1.0]))[2]
        z = np.array([v1, v2, phi, 1.0])
        while len(ref_edges) < cycles or len(fb_edges) < cycles:
            current = self.iup if up and not dn else -self.idn if dn and not up else 0.0
            dt = next_ref - t
            if dt > 0:
                step = self._flow(current, dt)
                ahead = step @ z
                if ahead[2] >= self.n:  # FB comes before the next REF edge
                    hit = brentq(lambda s: (self._flow(current, s) @ z)[2] - self.n, 0.0, dt, xtol=1e-16)
                    z, t = self._flow(current, hit) @ z, t + hit
                    z[2] -= self.n
                    fb_edges.append(t)
                    dn = True
                    up, dn = (False, False) if up else (up, dn)
                    continue
                z, t = ahead, next_ref
            ref_edges.append(t)
            next_ref = t + self.tref
            up = True
            up, dn = (False, False) if dn else (up, dn)
            if z[1] != z[1] or self.f0 + self.kvco * (z[1] - self.v0) <= 0:
                raise ValueError("the oscillator stopped: VCTRL left the range the model holds")
        ref, fb = np.array(ref_edges[:cycles]), np.array(fb_edges[:cycles])
        return fb - ref


# ---- linear view ----------------------------------------------------------------------------
def open_loop(icp, r1, c1, c2, kvco, n, tref):
    """G(s) = Icp Z(s) Kvco / (N s) exp(-s Tref/2), phase in seconds of the reference, with
    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 Cs)), Cs = C1 C2 / (C1 + C2). The sampling
    delay is a Pade approximant (order 6: exact to 1e-9 in phase below 50 MHz)."""
    s = control.tf("s")
    cs = c1 * c2 / (c1 + c2)
    z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * cs))
    delay = control.tf(*control.pade(tref / 2, PADE_ORDER))
    return icp * z * kvco / (n * s) * delay


def linear_view(icp, r1, c1, c2, kvco, n, tref):
    """{'bw_hz', 'peaking_db', 'phase_margin_deg', 'crossover_hz'} of the loop closed around
    open_loop(): bandwidth is the closed loop's -3 dB point, peaking its largest gain."""
    g = open_loop(icp, r1, c1, c2, kvco, n, tref)
    h = control.feedback(g, 1)
    omega = 2 * np.pi * np.logspace(4, 9, 4000)
    peak = float(np.max(control.frequency_response(h, omega).magnitude))
    _, margin, _, crossover = control.margin(g)
    return {"bw_hz": float(control.bandwidth(h)) / (2 * np.pi), "peaking_db": 20 * math.log10(peak),
            "phase_margin_deg": float(margin), "crossover_hz": float(crossover) / (2 * np.pi)}


def bandwidth(loop):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB) of Loop's linear view, with the mean
    of its UP and DN currents."""
    view = linear_view((loop.iup + loop.idn) / 2, loop.r1, loop.c1, loop.c2, loop.kvco, loop.n, loop.tref)
    return view["bw_hz"], view["peaking_db"]


# ---- loop filter in closed form ----------------------------------------------------------
class Filter:
    """R1 + C1 in parallel with C2, and the preset's resistance Rpre from the tap to each node.

    propagate() returns v1, v2 and the area of v2 (V s) after dt under a constant pump current,
    from the exact solution, so the oscillator's phase is integral f dt = f_a dt + K (area - v_a dt).
    Free (no preset): the charge Q = C1 v1 + C2 v2 grows as i t, and the difference d = v2 - v1
    relaxes with tau = R1 Cs toward i R1 C1 / (C1 + C2). Preset: two real modes of the 2 x 2
    system about its equilibrium, diagonalised once here."""

    def __init__(self, r1, c1, c2, rpre):
        self.r1, self.c1, self.c2, self.rpre = r1, c1, c2, rpre
        self.ctot = c1 + c2
        self.tau = r1 * c1 * c2 / self.ctot
        g1, gp = 1 / r1, 1 / rpre
        a = np.array([[-(g1 + gp) / c1, g1 / c1], [g1 / c2, -(g1 + gp) / c2]])
        lam, vec = np.linalg.eig(a)
        if np.any(np.abs(lam.imag) > 0) or np.any(lam.real >= 0):
            raise ValueError("the preset network's modes are not real and decaying")
        self.lam = [float(x) for x in lam.real]
        self.vec = vec.real.tolist()
        self.vinv = np.linalg.inv(vec.real).tolist()
        self.ainv = np.linalg.inv(a).tolist()

    def propagate(self, v1, v2, current, dt, tap=None):
        if tap is None:
            return self._free(v1, v2, current, dt)
        return self._preset(v1, v2, current, tap, dt)

    def _free(self, v1, v2, current, dt):
        c1, ctot, tau = self.c1, self.ctot, self.tau
        q0 = self.c1 * v1 + self.c2 * v2
        d0 = v2 - v1
        d_end = current * self.r1 * c1 / ctot
        decay = math.exp(-dt / tau)
        q = q0 + current * dt
        d = d_end + (d0 - d_end) * decay
        q_area = q0 * dt + current * dt * dt / 2
        d_area = d_end * dt + (d0 - d_end) * tau * (1 - decay)
        return (q - self.c2 * d) / ctot, (q + c1 * d) / ctot, (q_area + c1 * d_area) / ctot

    def _preset(self, v1, v2, current, tap, dt):
        gp = 1 / self.rpre
        b1, b2 = gp * tap / self.c1, (current + gp * tap) / self.c2
        (a11, a12), (a21, a22) = self.ainv
        x1, x2 = -(a11 * b1 + a12 * b2), -(a21 * b1 + a22 * b2)  # equilibrium
        (u11, u12), (u21, u22) = self.vinv
        y1, y2 = u11 * (v1 - x1) + u12 * (v2 - x2), u21 * (v1 - x1) + u22 * (v2 - x2)
        l1, l2 = self.lam
        e1, e2 = math.exp(l1 * dt), math.exp(l2 * dt)
        (w11, w12), (w21, w22) = self.vec
        v1_end = x1 + w11 * y1 * e1 + w12 * y2 * e2
        v2_end = x2 + w21 * y1 * e1 + w22 * y2 * e2
        area = x2 * dt + w21 * y1 * (e1 - 1) / l1 + w22 * y2 * (e2 - 1) / l2
        return v1_end, v2_end, area


# ---- the load-bias DAC's law ---------------------------------------------------------------
DAC_CODES = 128


def dac_law_ua(mid_ua=40.18, ratio=1.529):
    """I_DAC (uA) at every code as dac7 is trimmed: linear, I_DAC(127) = ratio x I_DAC(0), and
    I_DAC(64) = mid_ua (the dac bench's deck at tt/125 C)."""
    law = 1 + (ratio - 1) * np.arange(DAC_CODES) / (DAC_CODES - 1)
    return (law * mid_ua / law[64]).tolist()


# ---- the bias filters ----------------------------------------------------------------------
BIAS_FILTER_KEYS = ("vlb_r_ohm", "vlb_c_f", "nb_r_ohm", "nb_c_f", "vlb_bypass_s", "nb_bypass_s")
BIAS_FILTER_ELEMENTS = {"vlb_r_ohm": ("vlbf", "Rf"), "vlb_c_f": ("vlbf", "Cf"),
                        "nb_r_ohm": ("vco_cell", "Rnb"), "nb_c_f": ("vco_cell", "Cnb")}


def bias_filters(text, params):
    """VLB's filter (vlbf: Rf, Cf) and NB's inside each cell (vco_cell: Rnb, Cnb) at the corner's
    parameters, from the netlist text; a missing cell or element raises netlist.NetlistError."""
    return {key: element_value(text, cell, element, params)
            for key, (cell, element) in BIAS_FILTER_ELEMENTS.items()}


# ---- measured tables -----------------------------------------------------------------------
def _resample(x, y, step=GRID_V):
    """y(x) on a uniform grid from x[0] to x[-1] by monotone cubic (PCHIP) interpolation."""
    count = int(round((x[-1] - x[0]) / step)) + 1
    grid = np.linspace(x[0], x[-1], count)
    return PchipInterpolator(x, y)(grid).tolist()


class _Grid:
    """Uniform-grid lookup with its local slope; out of range raises TableRangeError."""

    def __init__(self, x0, x1, values_by_temp, what):
        self.x0, self.x1, self.what = x0, x1, what
        self.rows = values_by_temp
        self.last = len(values_by_temp[0]) - 1
        self.step = (x1 - x0) / self.last

    def __call__(self, x, blend):
        """(value, slope) at x, blend = (index, weight) over the temperature rows."""
        pos = (x - self.x0) / self.step
        if not (-1e-9 <= pos <= self.last + 1e-9):
            raise TableRangeError(f"{self.what} at {x:.6g} lies outside the measured {self.x0:.6g}..{self.x1:.6g}")
        k = min(max(int(pos), 0), self.last - 1)
        frac = pos - k
        (row, weight) = blend
        a = self.rows[row]
        value = a[k] + frac * (a[k + 1] - a[k])
        slope = (a[k + 1] - a[k]) / self.step
        if weight:
            b = self.rows[row + 1]
            value += weight * (b[k] + frac * (b[k + 1] - b[k]) - value)
            slope += weight * ((b[k + 1] - b[k]) / self.step - slope)
        return value, slope


@dataclasses.dataclass
class Tables:
    """The measured blocks and the loop's constants, as held in a case file (JSON, keys as the
    fields below; lists indexed [temperature][band][vctrl] and so on).

    vdd_v, temps_c (one or two temperatures; linear in T between two, exactly the one if one),
    vco_vctrl_v (VCTRL levels, 0..VDD), vco_hz [temp][band][level] at DAC code dac_ref,
    dac_codes, dac_ratio [temp][code point] = f(code) / f(dac_ref) (one band's measurement, taken
    for every band), pump_vctrl_v, pump_up_a and pump_dn_a [temp][level] (magnitudes at ICP code
    pump_code; code k scales them by (5 + k)/(5 + pump_code)), r1_ohm, c1_f, c2_f, preset_ohm
    (the preset's resistance from the tap to each filter node), taps (VPRE, VL, VH as ratios of
    VDD), tap_v (measured preset taps in V, {name: [temp]}, in place of taps), thresholds_v (the
    window comparators' centres in V, {"vh": [temp], "vl": [temp]}; the taps when absent),
    hysteresis_v (window comparators), pfd_reset_s (detector reset delay), fref_hz, idac_ua
    (I_DAC in uA at every code 0..127, for a DAC gain error), icp_ratio [temp][code] (the pump's
    current at each ICP code over its current at pump_code, measured at VPRE; when absent,
    (5 + k)/(5 + pump_code)), name and source (the runs the figures come from) and derived (how
    values no run gave were made). preset_ohm, hysteresis_v and pfd_reset_s are one number, or
    one a temperature. bias_filters ({vlb_r_ohm, vlb_c_f, nb_r_ohm, nb_c_f, vlb_bypass_s,
    nb_bypass_s}) are VLB's RC and the RC on NB inside each cell, in series between the DAC and
    the oscillator, and the time constants left while FBYP bypasses them; fbyp_step is the
    relative step in f at FBYP's fall (one number, or one a temperature). Without bias_filters
    the DAC's code reaches f at once."""

    vdd_v: float
    temps_c: list
    vco_vctrl_v: list
    vco_hz: list
    dac_codes: list
    dac_ratio: list
    pump_vctrl_v: list
    pump_up_a: list
    pump_dn_a: list
    r1_ohm: float
    c1_f: float
    c2_f: float
    dac_ref: int = 64
    pump_code: int = 3
    preset_ohm: float = 700.0
    taps: dict = dataclasses.field(default_factory=lambda: {"vpre": 0.5, "vl": 0.27 / 0.7, "vh": 0.43 / 0.7})
    hysteresis_v: float = 0.010
    pfd_reset_s: float = 30e-12
    tap_v: dict = None
    thresholds_v: dict = None
    fref_hz: float = 250e6
    idac_ua: list = dataclasses.field(default_factory=lambda: dac_law_ua())
    icp_ratio: list = None
    bias_filters: dict = None
    fbyp_step: float = None
    name: str = ""
    source: dict = dataclasses.field(default_factory=dict)
    derived: list = dataclasses.field(default_factory=list)

    def __post_init__(self):
        temps = len(self.temps_c)
        if temps not in (1, 2) or (temps == 2 and not self.temps_c[0] < self.temps_c[1]):
            raise ValueError("temps_c must hold one temperature or two in rising order")
        shapes = {"vco_hz": (temps, 8, len(self.vco_vctrl_v)), "dac_ratio": (temps, len(self.dac_codes)),
                  "pump_up_a": (temps, len(self.pump_vctrl_v)), "pump_dn_a": (temps, len(self.pump_vctrl_v))}
        if self.icp_ratio is not None:
            shapes["icp_ratio"] = (temps, 8)
        for key, shape in shapes.items():
            if np.shape(getattr(self, key)) != shape:
                raise ValueError(f"{key} has the shape {np.shape(getattr(self, key))}, not {shape}")
        for key in ("preset_ohm", "hysteresis_v", "pfd_reset_s"):
            value = getattr(self, key)
            if isinstance(value, (list, tuple)) and np.shape(value) != (temps,):
                raise ValueError(f"{key} holds {len(value)} values for {temps} temperatures")
            if not np.all(np.asarray(value, float) > 0):
                raise ValueError(f"{key} must be positive")
        if self.bias_filters is not None:
            if set(self.bias_filters) != set(BIAS_FILTER_KEYS) or \
                    not all(float(self.bias_filters[key]) > 0 for key in BIAS_FILTER_KEYS):
                raise ValueError(f"bias_filters must hold {BIAS_FILTER_KEYS}, each positive")
            if self.fbyp_step is None or np.shape(self.fbyp_step) not in ((), (temps,)):
                raise ValueError("bias_filters need fbyp_step, one number or one a temperature")
        for key, names in (("tap_v", ("vpre", "vl", "vh")), ("thresholds_v", ("vl", "vh"))):
            value = getattr(self, key)
            if value is not None and (set(value) != set(names) or
                                      any(np.shape(value[name]) != (temps,) for name in names)):
                raise ValueError(f"{key} must hold {names}, each with one value a temperature")
        for key in ("vco_vctrl_v", "pump_vctrl_v", "dac_codes"):
            if np.any(np.diff(getattr(self, key)) <= 0):
                raise ValueError(f"{key} must rise")
        vctrl = self.vco_vctrl_v
        self._vco = [_Grid(vctrl[0], vctrl[-1], [_resample(vctrl, self.vco_hz[t][b]) for t in range(temps)],
                           f"VCTRL (band {b})") for b in range(8)]
        pump = self.pump_vctrl_v
        self._up = _Grid(pump[0], pump[-1], [_resample(pump, row) for row in self.pump_up_a], "VCTRL (pump)")
        self._dn = _Grid(pump[0], pump[-1], [_resample(pump, row) for row in self.pump_dn_a], "VCTRL (pump)")
        self._idac = np.asarray(self.idac_ua, float)
        idac = self._idac
        if idac.shape != (DAC_CODES,) or not np.all(np.isfinite(idac)) or idac[0] <= 0 or np.any(np.diff(idac) <= 0):
            raise ValueError(f"idac_ua must hold a positive, rising I_DAC for each of the {DAC_CODES} codes")
        codes = self.dac_codes
        self._dac = _Grid(codes[0], codes[-1], [_resample(codes, row, 1.0) for row in self.dac_ratio], "DAC code")
        self._equivalent = {}

    # lookups
    def blend(self, temp):
        """(row, weight) of temperature temp between the measured ends."""
        t = self.temps_c
        if len(t) == 1:
            if abs(temp - t[0]) > 1e-9:
                raise TableRangeError(f"temperature {temp} C: the tables hold {t[0]} C only")
            return 0, 0.0
        if not t[0] - 1e-9 <= temp <= t[1] + 1e-9:
            raise TableRangeError(f"temperature {temp} C lies outside the measured {t[0]}..{t[1]} C")
        return 0, (temp - t[0]) / (t[1] - t[0])

    def dac_equivalent(self, code, gain=1.0):
        """The nominal code whose current a DAC of this gain gives at `code`, interpolated in
        idac_ua (and beyond its ends along the end step, for the range check to catch)."""
        key = (code, gain)
        if key not in self._equivalent:
            self._equivalent[key] = self._dac_equivalent(code, gain)
        return self._equivalent[key]

    def _dac_equivalent(self, code, gain):
        idac = self._idac
        if not 0 <= code <= DAC_CODES - 1:
            raise TableRangeError(f"DAC code {code} is not one of 0..{DAC_CODES - 1}")
        current = gain * np.interp(code, np.arange(DAC_CODES), idac)
        if current < idac[0]:
            return float((current - idac[0]) / (idac[1] - idac[0]))
        if current > idac[-1]:
            return float(DAC_CODES - 1 + (current - idac[-1]) / (idac[-1] - idac[-2]))
        return float(np.interp(current, idac, np.arange(DAC_CODES)))

    def vco(self, band, dac, vctrl, temp, dac_gain=1.0):
        """(f in Hz, df/dVCTRL in Hz/V)."""
        return self.vco_at(band, self.dac_equivalent(dac, dac_gain), vctrl, temp)

    def vco_at(self, band, equivalent, vctrl, temp):
        """(f, df/dVCTRL) with the DAC at a nominal code, which may lie between codes."""
        if band not in range(8):
            raise TableRangeError(f"band {band} is not one of 0..7")
        blend = self.blend(temp)
        f, k = self._vco[band](vctrl, blend)
        ratio, _ = self._dac(equivalent, blend)
        return f * ratio, k * ratio

    def pump(self, vctrl, temp, code):
        """(Iup, Idn) magnitudes in A at ICP code `code`."""
        blend = self.blend(temp)
        if code not in range(8):
            raise TableRangeError(f"ICP code {code} is not one of 0..7")
        if self.icp_ratio is None:
            scale = (5 + code) / (5 + self.pump_code)
        else:
            row, weight = blend
            scale = self.icp_ratio[row][code]
            if weight:
                scale += weight * (self.icp_ratio[row + 1][code] - scale)
        return self._up(vctrl, blend)[0] * scale, self._dn(vctrl, blend)[0] * scale

    def at(self, value, temp):
        """A constant at temp: the number itself, or linear between the temperatures' values."""
        if not isinstance(value, (list, tuple)):
            return value
        row, weight = self.blend(temp)
        return value[row] + weight * (value[row + 1] - value[row]) if weight else value[row]

    def tap(self, psel, temp=None):
        """Preset tap (V) for PSEL[1:0]: 00 VPRE, 01 VL, 10 and 11 VH; measured where tap_v holds it."""
        key = "vpre" if psel == 0 else "vl" if psel == 1 else "vh"
        if self.tap_v is None:
            return self.taps[key] * self.vdd_v
        return self.at(self.tap_v[key], self.temps_c[0] if temp is None else temp)

    def threshold(self, name, temp):
        """Centre (V) of window comparator "vh" or "vl"; the preset's tap when none was measured."""
        if self.thresholds_v is None:
            return self.tap(2 if name == "vh" else 1, temp)
        return self.at(self.thresholds_v[name], temp)

    def icp(self, code, vctrl, temp):
        """Mean of the UP and DN currents (A) at an ICP code."""
        up, dn = self.pump(vctrl, temp, code)
        return (up + dn) / 2

    # serialisation
    def to_dict(self):
        return {field.name: getattr(self, field.name) for field in dataclasses.fields(self)}

    def to_json(self, path=None):
        text = json.dumps(self.to_dict(), indent=1)
        if path is not None:
            Path(path).write_text(text + "\n")
        return text

    @classmethod
    def from_dict(cls, values):
        known = {field.name for field in dataclasses.fields(cls)}
        unknown = set(values) - known
        if unknown:
            raise ValueError(f"unknown keys in the tables: {sorted(unknown)}")
        return cls(**values)

    @classmethod
    def from_json(cls, path):
        return cls.from_dict(json.loads(Path(path).read_text()))

    def scaled(self, factor, name=None):
        """The same tables with every VCO frequency multiplied by factor (a shifted process)."""
        values = self.to_dict() | {"vco_hz": (np.array(self.vco_hz) * factor).tolist()}
        if name:
            values["name"] = name
        return Tables.from_dict(values)

    def lock_point(self, band, dac, target, temp, dac_gain=1.0):
        """VCTRL (V) where the band gives `target` Hz, and Kvco there; TableRangeError if the
        band does not reach it over the table."""
        grid = self._vco[band]
        volts = [grid.x0 + k * grid.step for k in range(grid.last + 1)]
        freqs = [self.vco(band, dac, v, temp, dac_gain)[0] for v in volts]
        k = bisect.bisect_left(freqs, target)
        if k == 0 or k > grid.last:
            raise TableRangeError(f"band {band} does not reach {target / 1e9:.4f} GHz over the table")
        v = volts[k - 1] + (target - freqs[k - 1]) / (freqs[k] - freqs[k - 1]) * grid.step
        return v, self.vco(band, dac, v, temp, dac_gain)[1]
