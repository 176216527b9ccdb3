"""Sampled model of Pennant-clock's charge-pump loop.

The loop is advanced from one detector event to the next (a REF edge, an FB edge), and is
exact in between, since every piece is linear there:

  loop filter (lf)   C2 dv2/dt = i - (v2 - v1)/R1      v2 = VCTRL
                     C1 dv1/dt = (v2 - v1)/R1          v1 = C1's node
  pump (cp)          i = +Iup while only UP is set, -Idn while only DN is set, else 0
  detector (pfd)     a REF edge sets UP, an FB edge sets DN, both set resets both
  oscillator (vco)   dphi/dt = f0 + kvco * (v2 - v0)    (cycles; phi = N gives an FB edge)
  divider            N oscillator cycles from one FB edge to the next

The phase error of reference cycle k is e_k = t_FB,k - t_REF,k, positive when FB lags
(the oscillator is slow and the pump pushes UP). Parameters come from block measurements at
the same corner (Kvco and f0 from the VCO bench, Iup/Idn from the pump) and R1, C1, C2 from the
loop filter's netlist.
"""

import dataclasses

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq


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


def bandwidth(loop):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB) of the continuous-time linear view.

    Open loop G(s) = Icp Z(s) Kvco / (N s) (phase in seconds of the reference) with Z(s) = (1 + s R1 C1) / (s (C1 + C2)(1 + s R1 Cs)),
    Cs = C1 C2 / (C1 + C2), and the half-period sampling delay exp(-s Tref / 2).
    """
    icp = (loop.iup + loop.idn) / 2
    cs = loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    f = np.logspace(4, 9, 4000)
    s = 2j * np.pi * f
    z = (1 + s * loop.r1 * loop.c1) / (s * (loop.c1 + loop.c2) * (1 + s * loop.r1 * cs))
    g = icp * z * loop.kvco / (loop.n * s) * np.exp(-s * loop.tref / 2)
    h = np.abs(g / (1 + g))
    peak = 20 * np.log10(h.max())
    below = np.flatnonzero(h < 1 / np.sqrt(2))
    return float(f[below[0]]), float(peak)
