"""The loop bench: the whole transistor loop at N = 16 against the sampled model.

Run by signoff as a command bench at each corner (it reads $SIGNOFF_HEADER for the models,
temperature and corner parameters, and $SIGNOFF_NETLIST for the leaf cells, and works in
$SIGNOFF_DIR). Steps:
  1. the oscillator with its real loads (divider, output buffer): band chosen as the start-up
     sequencer's binary search and neighbour step would choose it at VPRE = 0.35 V, then the
     frequency at two more control voltages: the lock voltage and Kvco there;
  2. the pump's UP and DN currents at the lock voltage;
  3. a short run of the whole loop with REF held low, which gives the first FB edge; REF is then
     placed 10 % of Tref ahead of it (FB lags: the pump pushes UP);
  4. the whole loop for 300 ns from VCTRL and C1's node at the lock voltage (design review R5);
  5. the model from the same state, and the comparison.
It prints settled_err_pct, agree_err_pct and power_mw (the rows' figures) with the operating
point behind them and the CPU time. Any failed simulation or measurement exits non-zero.

--behav NAMES swaps the named blocks for the bench-only stand-ins in benches/behav/ (the
swap study behind the first loop; no row reads those runs).
"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import measure, model, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
FREF, N, TREF = 250e6, 16, 4e-9
F_LOCK = N * FREF
VPRE = 0.35
STEP = 0.10  # the phase step, as a share of Tref
STOP = 300e-9  # length of the loop run after the first REF edge
SETTLE = 8e-9  # from power-up until the coupled rings run steadily (the VCO bench's own wait)
TMAX = 2e-12  # largest time step: more than 100 steps a cycle at 4 GHz
LAST = 20  # reference cycles judged for settling
BAND_CODES = range(8)
DAC_MID = 64
ICP_CODE = 3
STANDINS = {"pfd": "pfd.sp", "cp": "cp.sp", "vco": "vco.sp", "divider": "divider.sp",
            "bias": "others.sp", "dac7": "others.sp", "wcomp": "others.sp", "obuf": "others.sp", "dcc": "others.sp"}


def ic_lines(pairs):
    """.ic cards of eight initial conditions each, from 'v(node)=value' strings."""
    return "\n".join(".ic " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))


def node_voltages(point):
    """{node: volts} from a raw file's point, its v(...) names unwrapped; currents left out."""
    return {re.sub(r"^v\((.*)\)$", r"\1", name): value for name, value in point.items() if name.startswith("v(")}


class BenchError(Exception):
    """The bench can't establish its figures."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff (signoff sim CONFIG loop)")
    return value


class Bench:
    def __init__(self, behav):
        self.header = environment("SIGNOFF_HEADER")
        self.cells = environment("SIGNOFF_NETLIST")
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.params = {"vdd": self.vdd, **{key[8:].lower(): float(value) for key, value in os.environ.items()
                                           if key.startswith("SIGNOFF_") and key[8:].lower() in ("rscale", "cscale", "wire_scale")}}
        unknown = set(behav) - set(STANDINS)
        if unknown:
            raise BenchError(f"no stand-in for {sorted(unknown)}; there are {sorted(STANDINS)}")
        self.behav = behav
        self.standin = {}  # stand-in parameters, fitted as the bench measures
        self.state = {}  # node voltages of the settled open loop, the closed run's start
        self.references = {}  # operating point of bias, DAC and pump

    def use(self, block):
        """The subcircuit that stands for a block in a deck: its own, or its stand-in with its fitted values."""
        if block not in self.behav:
            return block
        extra = {"vco": "fnom={fnom} v0={v0} kvco={kvco}", "cp": "icp={icp}"}.get(block, "")
        return f"{block}_behav {extra.format(**self.standin)}".strip()

    def includes(self):
        lines = [f'.include "{self.header}"', f'.include "{self.cells}"']
        lines += [f'.include "{ROOT / "ip/top" / (top + ".sp")}"' for top in ("vco", "divider") if top not in self.behav]
        lines += [f'.include "{ROOT / "benches/behav" / name}"' for name in dict.fromkeys(STANDINS[block] for block in self.behav)]
        return "\n".join(lines)

    def pll_text(self):
        """ip/top/pll.sp as pll_bench, with VCTRL brought out as a last port (the open-loop start
        holds it) and the instances of the swapped blocks pointing at their stand-ins."""
        text = (ROOT / "ip/top/pll.sp").read_text()
        text = re.sub(r"(?im)^\.subckt pll ((?:.*\n\+)*.*)$", lambda m: ".subckt pll_bench " + m[1] + " VCTRL", text, count=1)
        if "pll_bench" not in text:
            raise BenchError("ip/top/pll.sp has no .subckt pll")
        lines = []
        for line in text.split("\n"):
            words = line.split()
            if words and words[0][0] in "Xx" and words[-1] in self.behav:
                line = " ".join(words[:-1] + [self.use(words[-1])])
            lines.append(line)
        return "\n".join(lines)

    @staticmethod
    def levels(band, dac=DAC_MID, ndiv=N, icp=ICP_CODE):
        bits = {"en": 1, "preset": 0, "psel0": 0, "psel1": 0}
        bits |= {f"n{k}": ndiv >> k & 1 for k in range(5)} | {f"b{k}": band >> k & 1 for k in range(3)}
        return bits | {f"d{k}": dac >> k & 1 for k in range(7)} | {f"icp{k}": icp >> k & 1 for k in range(3)}

    def pins(self, band):
        """Static control levels, each through a 10 Ohm source impedance. (Through 1 kOhm, or
        100 Ohm, ngspice stopped at ff/-40 C with 'timestep too small' on a pin node a few ns
        into the run; the pins are static, so their impedance changes nothing else.)"""
        return "\n".join(f"V{name} {name}_s 0 {{vdd*{level}}}\nR{name} {name}_s {name} 10" for name, level in self.levels(band).items())

    def supplies_ic(self, band):
        """The supply and the control pins at their levels for a run with uic: a node left out
        starts at zero, and every capacitor to it would start charged to the wrong voltage."""
        pairs = [f"v(vdd)={self.vdd}"] + [f"v({name}{end})={self.vdd * level}" for name, level in self.levels(band).items()
                                           for end in ("", "_s")]
        return ic_lines(pairs)

    def run(self, deck, name, minutes=60):
        body = f"* Pennant-clock loop bench: {name}\n{self.includes()}\n{deck}\n.end\n"
        return spice.run(body, self.folder, name, minutes)

    # 0. the references' operating point ------------------------------------------------
    def reference_state(self):
        """Operating point of bias, DAC and pump (VCTRL held at VPRE, UP and DN off). The runs
        that start with uic take these nodes from it: from zero the DAC's regulation loop can
        settle into its off state (VLB at VDD), and the references' RC settling is slow."""
        deck = f"""Vdd vdd 0 {{vdd}}
{self.pins(0)}
Vup up 0 0
Vupb upb 0 {{vdd}}
Vdn dn 0 0
Vdnb dnb 0 {{vdd}}
Xbias en nbias pbias icpref vdd 0 {self.use("bias")}
Xdac d0 d1 d2 d3 d4 d5 d6 nbias vlb vdd 0 {self.use("dac7")}
Xcp up upb dn dnb vctrl icpref icp0 icp1 icp2 preset psel0 psel1 vdd 0 {self.use("cp")}
Vc vctrl 0 {VPRE}
Cvlb vlb 0 1f
.control
op
set filetype=ascii
write reference_op.raw
echo {spice.DONE}
.endc"""
        self.run(deck, "reference_op", 10)
        point = spice.last_point(self.folder / "reference_op.raw")
        nodes = node_voltages(point)
        self.references = {name: value for name, value in nodes.items()
                           if "#" not in name and (name.split(".")[0] in ("xbias", "xdac", "xcp") and "." in name
                                                   or name in ("nbias", "pbias", "icpref", "vlb"))}

    def reference_ic(self, prefix, with_pump=True):
        """.ic lines for the references' nodes inside an instance path (prefix "" or "xpll.")."""
        pairs = [f"v({prefix}{name})={value:.9g}" for name, value in sorted(self.references.items())
                 if with_pump or not (name.startswith("xcp.") or name == "icpref")]
        return ic_lines(pairs)

    # 1. the oscillator at the lock band -------------------------------------------------
    def frequency(self, band, vctrl):
        """The oscillator's frequency with its real loads, VCTRL held through 1 kOhm."""
        name = f"vco_b{band}_v{vctrl:.3f}"
        settle, length = SETTLE, 4e-9
        deck = f"""Vdd vdd 0 {{vdd}}
{self.pins(band)}
Vc vc_s 0 {vctrl}
Rc vc_s vctrl 1k
Cc vctrl 0 1p
Xbias en nbias pbias icpref vdd 0 {self.use("bias")}
Xdac d0 d1 d2 d3 d4 d5 d6 nbias vlb vdd 0 {self.use("dac7")}
Xvco vctrl vlb b0 b1 b2 ck ckb vdd 0 {self.use("vco")}
Xdiv ck fb n0 n1 n2 n3 n4 vdd 0 {self.use("divider")}
Xobuf ck trim clk_out vdd 0 {self.use("obuf")}
Xdcc clk_out trim vdd 0 {self.use("dcc")}
Cpin clk_out 0 50f
{self.kick("xvco")}
{self.reference_ic("", with_pump=False)}
{self.dcc_ic("")}
{self.supplies_ic(band)}
.options method=trap
.control
save v(ck)
tran 1p {settle + length} 0 {TMAX} uic
wrdata {name}.txt v(ck)
echo {spice.DONE}
.endc"""
        self.run(deck, name)
        t, v = measure.read_columns(self.folder / f"{name}.txt", ["ck"])["ck"]
        early = measure.frequency(t[t <= settle + length / 2], v[t <= settle + length / 2], self.vdd / 2, settle, 3)
        late = measure.frequency(t, v, self.vdd / 2, settle + length / 2, 3)
        if abs(late / early - 1) > 2e-3:
            raise BenchError(f"{name}: the oscillator has not settled by {settle * 1e9:.0f} ns "
                             f"({early / 1e9:.4f} then {late / 1e9:.4f} GHz)")
        return measure.frequency(t, v, self.vdd / 2, settle)

    def dcc_ic(self, prefix):
        """The duty-cycle corrector's integrator near its settled state at 4 GHz and 50 % input
        duty (tt, doc/notes/obuf.md): from cold it takes about 145 ns, half the loop run."""
        if "dcc" in self.behav:
            return ""
        return f".ic v({prefix}trim)=0.247 v({prefix}xdcc.o1)=0.341 v({prefix}xdcc.sp)=0.42"

    def kick(self, prefix):
        """An initial difference on one ring node so the rings leave their balanced point."""
        if "vco" in self.behav:  # the stand-in's phase integrator starts at zero
            return f".ic v({prefix}.dph)=0"
        # both rings kicked, in different stages (as the VCO's own bench starts them)
        return f".ic v({prefix}.a1p)=0.52 v({prefix}.a1n)=0.48 v({prefix}.b2p)=0.48 v({prefix}.b2n)=0.52"

    def lock_band(self):
        """Band as the sequencer picks it: a 3-step binary search at VPRE, then the neighbour."""
        seen = {}

        def f(band):
            if band not in seen:
                seen[band] = self.frequency(band, VPRE)
            return seen[band]

        rising = self.band_rises_with_code
        code = 0
        for bit in (4, 2, 1):
            trial = code | bit
            if (f(trial) <= F_LOCK) == rising:
                code = trial
        other = code + 1 if (f(code) < F_LOCK) == rising else code - 1
        if other in BAND_CODES and abs(f(other) - F_LOCK) < abs(f(code) - F_LOCK):
            code = other
        return code, seen

    band_rises_with_code = False  # band code 0 is the highest band (ip/capbank.sp)

    def lock_point(self, band, at_vpre):
        """Lock voltage and Kvco from the frequency at VPRE and 50 mV to either side."""
        volts = [VPRE - 0.05, VPRE, VPRE + 0.05]
        freqs = [self.frequency(band, volts[0]), at_vpre, self.frequency(band, volts[2])]
        if not (freqs[0] < freqs[1] < freqs[2]):
            raise BenchError(f"the oscillator's frequency does not rise with VCTRL in band {band}: {freqs}")
        fit = np.polyfit(volts, freqs, 2)
        roots = [r.real for r in np.roots(fit - np.array([0, 0, F_LOCK])) if abs(r.imag) < 1e-12 and 0 <= r.real <= self.vdd]
        if not roots:
            raise BenchError(f"4.0 GHz is not reached in band {band} over VCTRL 0..VDD (fit {freqs})")
        vlock = min(roots, key=lambda r: abs(r - VPRE))
        kvco = np.polyval(np.polyder(fit), vlock)
        return vlock, kvco, dict(zip(volts, freqs))

    # 2. the pump -----------------------------------------------------------------------
    def pump(self, vlock):
        """UP and DN currents (A, magnitudes) into VCTRL held at the lock voltage."""
        found = {}
        for side, up in (("up", 1), ("dn", 0)):
            name = f"pump_{side}"
            cp = self.use("cp")
            deck = f"""Vdd vdd 0 {{vdd}}
{self.pins(0)}
Vup up_s 0 {{vdd*{up}}}
Rup up_s up 200
Vupb upb_s 0 {{vdd*{1 - up}}}
Rupb upb_s upb 200
Vdn dn_s 0 {{vdd*{1 - up}}}
Rdn dn_s dn 200
Vdnb dnb_s 0 {{vdd*{up}}}
Rdnb dnb_s dnb 200
Xbias en nbias pbias icpref vdd 0 {self.use("bias")}
Xcp up upb dn dnb vctrl icpref icp0 icp1 icp2 preset psel0 psel1 vdd 0 {cp}
Vc vctrl 0 {vlock}
.control
op
print i(vc)
echo {spice.DONE}
.endc"""
            log = self.run(deck, name, 10)
            current = spice.values(log).get("i(vc)")
            if current is None:
                raise BenchError(f"{name}: no current printed")
            found[side] = current
        # ngspice's i(vc) is the current into the source's + node: the pump's UP current, pushed into
        # VCTRL, enters it there (positive); DN draws it out (negative).
        if not (found["up"] > 0 > found["dn"]):
            raise BenchError(f"the pump's currents have the wrong sign: UP {found['up']:.3g} A, DN {found['dn']:.3g} A into VCTRL's source")
        return found["up"], -found["dn"]

    # 3, 4. the whole loop ----------------------------------------------------------------
    def loop_deck(self, band, vlock, tdref, stop, name, mode):
        """The whole loop. mode "pre": from power-up with VCTRL held at the lock voltage by a
        bench source (open loop) and REF free-running, saving REF and FB; "snap": the same run up
        to `stop`, writing every node's voltage; "run": the closed loop from the snapshot `state`
        with VCTRL and C1's node at the lock voltage, REF's first edge at tdref."""
        held = mode in ("pre", "snap")
        lines = [self.pll_text(), "Vdd vdd 0 {vdd}", self.pins(band),
                 f"Vref ref_s 0 PULSE(0 {{vdd}} {tdref} 15p 15p {TREF / 2 - 15e-12} {TREF})", "Rref ref_s ref 100",
                 "Xpll ref clk_out en n0 n1 n2 n3 n4 b0 b1 b2 d0 d1 d2 d3 d4 d5 d6 icp0 icp1 icp2 preset psel0 psel1 "
                 "vc_hi vc_lo vdd 0 vctrl pll_bench",
                 "Cpin clk_out 0 50f", "Chi vc_hi 0 1f", "Clo vc_lo 0 1f"]
        start = [self.kick("xpll.xvco"), self.reference_ic("xpll."), self.dcc_ic("xpll."), self.supplies_ic(band)]
        if held:
            lines += [f"Vhold vctrl 0 {vlock}", f".ic v(xpll.xlf.nc1)={vlock}", *start]
        elif not self.state:  # from the references' operating point, everything else at zero
            lines += [f".ic v(vctrl)={vlock} v(xpll.xlf.nc1)={vlock}", *start]
        else:
            # every node of the snapshot (the supply and pins too), REF low as its source starts
            state = dict(self.state) | {"vctrl": vlock, "xpll.xlf.nc1": vlock, "ref": 0.0, "ref_s": 0.0}
            pairs = [f"v({node})={value:.9g}" for node, value in sorted(state.items())]
            lines.append(ic_lines(pairs))
        if mode == "snap":
            control = [f"tran {stop / 200} {stop} 0 {TMAX} uic", "set filetype=ascii", f"write {name}.raw"]
        else:
            control = ["save v(ref) v(xpll.fb) v(vctrl) i(vdd)", f"tran 1p {stop} 0 {TMAX} uic",
                       f"wrdata {name}.txt v(ref) v(xpll.fb) v(vctrl) i(vdd)"]
        options = ".options method=trap" + " interp" * (mode == "snap")
        return "\n".join([*lines, options, ".control", *control, f"echo {spice.DONE}", ".endc"])

    def start_state(self, band, vlock):
        """Settle the oscillator and divider in the open loop, then take every node's voltage at
        a moment when the PFD is idle. Returns the time of the first FB edge of the closed loop
        started from that state."""
        if {"pfd", "divider"} & set(self.behav):
            # XSPICE flip-flops restart their state in every run, so no snapshot can hold them:
            # these stand-in runs start from power-up (the stand-in VCO needs no settling).
            return self.first_edge(band, vlock)
        length = SETTLE + 6e-9
        self.run(self.loop_deck(band, vlock, 2e-9, length, "loop_pre", "pre"), "loop_pre")
        waves = measure.read_columns(self.folder / "loop_pre.txt", ["ref", "fb", "vctrl", "idd"])
        ref = measure.crossings(*waves["ref"], self.vdd / 2)
        fb = measure.crossings(*waves["fb"], self.vdd / 2)
        ref, fb = ref[ref > SETTLE], fb[fb > SETTLE]
        pairs = [(r, f) for r in ref for f in fb if abs(f - r) < TREF / 2]
        if not pairs:
            raise BenchError(f"the open loop gave no REF and FB edge within half a period of each other "
                             f"from {SETTLE * 1e9:.0f} to {length * 1e9:.0f} ns ({ref.size} REF, {fb.size} FB)")
        moment = max(pairs[0]) + 0.3e-9  # after both edges of one comparison and the PFD's reset
        self.run(self.loop_deck(band, vlock, 2e-9, moment, "loop_snap", "snap"), "loop_snap")
        last = spice.last_point(self.folder / "loop_snap.raw")
        self.state = {name: value for name, value in node_voltages(last).items() if "#" not in name}
        if len(self.state) < 10:
            raise BenchError(f"the snapshot holds only {len(self.state)} of the loop's nodes")
        return self.first_edge(band, vlock)

    def first_edge(self, band, vlock):
        """The first FB edge of the closed loop from its start state with REF held back: the same
        deck as the run up to REF's first edge."""
        self.run(self.loop_deck(band, vlock, 1e-6, 6e-9, "loop_probe", "run"), "loop_probe")
        waves = measure.read_columns(self.folder / "loop_probe.txt", ["ref", "fb", "vctrl", "idd"])
        fb = measure.crossings(*waves["fb"], self.vdd / 2)
        fb = fb[fb > 0.2e-9] if not self.state else fb
        if fb.size == 0:
            raise BenchError("no FB edge in the first 6 ns of the closed loop")
        return float(fb[0])

    def main(self):
        if "vco" in self.behav:  # the stand-in takes its gain from the transistor VCO's bench where it exists
            self.standin |= {"fnom": F_LOCK, "v0": VPRE, "kvco": 0.6 * F_LOCK}
        if "cp" in self.behav:
            self.standin |= {"icp": 22.5e-6}
        self.reference_state()
        band, seen = self.lock_band()
        vlock, kvco, table = self.lock_point(band, seen[band])
        iup, idn = self.pump(vlock)
        cpu_blocks = self.cpu()
        t_fb = self.start_state(band, vlock)
        tdref = t_fb - STEP * TREF
        if tdref < 0.05e-9:
            raise BenchError(f"the first FB edge comes at {t_fb * 1e9:.3f} ns, too early to place REF ahead of it")
        stop = tdref + STOP
        name = "loop"
        before = self.cpu()
        self.run(self.loop_deck(band, vlock, tdref, stop, name, "run"), name, 70)
        cpu_loop = self.cpu() - before
        waves = measure.read_columns(self.folder / f"{name}.txt", ["ref", "fb", "vctrl", "idd"])
        ref = measure.crossings(*waves["ref"], self.vdd / 2)
        fb = measure.crossings(*waves["fb"], self.vdd / 2)
        errors = measure.phase_errors(ref, fb[fb > ref[0] - TREF / 2], TREF, stop)
        expected = int(round(STOP / TREF))
        settled = measure.settled_error_pct(errors, TREF, LAST, expected)
        t, idd = waves["idd"]
        if t[-1] < stop - 1e-12:
            raise BenchError(f"the loop run ends at {t[-1] * 1e9:.3f} ns, short of {stop * 1e9:.3f} ns")
        power = measure.average_power(t, idd, self.vdd, t[-1] - 100e-9, t[-1])
        t_v, v = waves["vctrl"]
        vctrl_at_ref = np.interp(ref[:errors.size], t_v, v)

        r1, c1, c2 = netlist.loop_filter(Path(self.cells).read_text(), self.params)
        if "lf" in self.behav:
            raise BenchError("the loop filter has no stand-in")
        loop = model.Loop(r1=r1, c1=c1, c2=c2, iup=iup, idn=idn, f0=F_LOCK, v0=vlock, kvco=kvco, n=N, tref=TREF)
        modelled = loop.run(errors.size, errors[0], vlock, vlock)
        agree = measure.agreement_pct(errors, modelled, errors[0])
        bw, peaking = model.bandwidth(loop)

        np.savetxt(self.folder / "loop_cycles.csv", np.column_stack([ref[:errors.size], errors, modelled, vctrl_at_ref]),
                   delimiter=",", header="t_ref_s,err_s,model_err_s,vctrl_v", comments="")
        print(f"band = {band}")
        for volts, freq in sorted(table.items()):
            print(f"f_ghz_at_{volts * 1000:.0f}mv = {freq / 1e9:.5f}")
        print(f"vlock = {vlock:.5f}")
        print(f"kvco_ghz_per_v = {kvco / 1e9:.5f}")
        print(f"kvco_over_f = {kvco / F_LOCK:.5f}")
        print(f"icp_up_ua = {iup * 1e6:.4f}")
        print(f"icp_dn_ua = {idn * 1e6:.4f}")
        print(f"r1_ohm = {r1:.6g}")
        print(f"c1_pf = {c1 * 1e12:.6g}")
        print(f"c2_pf = {c2 * 1e12:.6g}")
        print(f"model_bw_mhz = {bw / 1e6:.4f}")
        print(f"start_err_pct = {errors[0] / TREF * 100:.4f}")
        print(f"cycles = {errors.size}")
        print(f"vctrl_drift_mv = {(vctrl_at_ref[-1] - vctrl_at_ref[0]) * 1000:.4f}")
        print(f"cpu_blocks_s = {cpu_blocks:.1f}")
        print(f"cpu_loop_s = {cpu_loop:.1f}")
        print(f"settled_err_pct = {settled:.5f}")
        print(f"agree_err_pct = {agree:.5f}")
        print(f"power_mw = {power * 1e3:.5f}")

    @staticmethod
    def cpu():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--behav", default="", help="blocks to swap for their bench-only stand-ins, with commas")
    args = parser.parse_args(argv)
    try:
        Bench([name for name in args.behav.split(",") if name]).main()
    except (BenchError, spice.SpiceError, measure.MeasureError, netlist.NetlistError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
