"""Known answers through the measurements of the block decks' functional benches, and inputs that must fail."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7


def deck(bench):
    return (ROOT / "benches/func" / bench).read_text()


def control(bench):
    """The deck's own .control section, verbatim."""
    found = re.search(r"(?ims)^\.control\s*$.*?^\.endc\s*$", deck(bench))
    assert found, f"benches/func/{bench} has no .control section"
    return found[0]


def lines_of(bench, pattern):
    """The deck's own lines that match `pattern` (its measurement sources and control parameters)."""
    found = [line for line in deck(bench).splitlines() if re.match(pattern, line)]
    assert found, f"benches/func/{bench} has no line matching {pattern}"
    return "\n".join(found)


def run(tmp_path, bench, circuit, measures=""):
    """ngspice on a known-answer circuit with the bench's measurement lines and .control section.
    Returns every printed `name = number` (a list a name, in order) and the output's lines."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")
    # the start-up file signoff writes for the kit's benches
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                         f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")
    case = tmp_path / "case.sp"
    case.write_text(f"* known answer for {bench}\n{circuit}\n{measures}\n{control(bench)}\n.end\n")
    done = subprocess.run([ngspice, "-b", str(case)], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)}, timeout=120)
    lines = (done.stdout + done.stderr).splitlines()
    values = {}
    for line in lines:
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if found:
            try:
                values.setdefault(found[1], []).append(float(found[2]))
            except ValueError:
                values.setdefault(found[1], []).append(found[2])
    return values, lines


def one(values, name):
    assert len(values.get(name, [])) == 1, f"{name} printed {values.get(name)}"
    return values[name][0]


def passed(values):
    return values.get("func_ok") == [1.0]


def failed(values, lines, message=None):
    """The deck ran to its verdict, func_ok = 0, with `message` among the lines."""
    if message is not None and not any(message in line for line in lines):
        return False
    return values.get("func_ok") == [0.0]


def pwl(points):
    return "PWL(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def pulses(rises, width, edge, vdd=VDD, low=0.0):
    """PWL points of pulses whose VDD/2 crossings are at each rise and rise + width."""
    points = [(0.0, low)]
    for rise in rises:
        points += [(rise - edge / 2, low), (rise + edge / 2, vdd), (rise + width - edge / 2, vdd),
                   (rise + width + edge / 2, low)]
    return points


# ---- func_div: CKIN rising edges counted between FB rising edges, FB width, divider power ----
FIN = 4e9
TCK = 1 / FIN


def div_case(ndiv, periods, clock=True, width=500e-12):
    """CKIN from an ideal pulse; FB rises half a clock period after CKIN, then after each of `periods`
    (in clock periods). The divider's supply carries 100 uA."""
    rises = [150e-12 + TCK / 2]
    for period in periods:
        rises.append(rises[-1] + period * TCK)
    tstop = rises[-1] + 2 * TCK + 1e-9
    ck = f"PULSE(0 {VDD} 150p 12p 12p {TCK / 2 - 12e-12} {TCK})" if clock else "0"
    return f"""Vdd VDD 0 {VDD}
Rdd VDD 0 7k
Vck CKIN 0 {ck}
Vfb FB 0 {pwl(pulses(rises, width, 12e-12))}
Vpn pn 0 {ndiv}
Vpf pf 0 {FIN}
Vpv pv 0 {VDD}
Vpp pp 0 3
Vps ps 0 3
Vpt pt 0 {tstop}
.options method=trap
.tran 0.5p {tstop} 0 1p"""


@pytest.mark.parametrize("ndiv", [8, 31])
def test_div_counts_width_and_power(tmp_path, ndiv):
    values, _ = run(tmp_path, "div.sp", div_case(ndiv, [ndiv] * 6))
    assert values["count"] == [ndiv] * 3
    assert one(values, "fb_width_ps") == pytest.approx(500, abs=0.5)
    assert one(values, "power_uw") == pytest.approx(70, rel=1e-3)
    assert passed(values)


@pytest.mark.parametrize("periods, counts", [
    ([12, 12, 12, 13, 12, 12], [13, 12, 12]),  # the first judged period one long
    ([12, 12, 12, 12, 12, 11], [12, 12, 11]),  # the last one short
    ([12, 12, 12, 12, 24, 12], [12, 24, 12]),  # a missed FB pulse
])
def test_div_wrong_period_fails(tmp_path, periods, counts):
    values, lines = run(tmp_path, "div.sp", div_case(12, periods))
    assert values["count"] == counts
    assert failed(values, lines)


@pytest.mark.parametrize("case, message", [
    ({"periods": [12] * 4}, "error: FB edge 6 not found"),
    ({"periods": []}, "error: FB edge 4 not found"),
    ({"periods": [7] * 6, "ndiv": 7}, "error: ndiv out of 8..31 or probe not read"),
    ({"periods": [32] * 6, "ndiv": 32}, "error: ndiv out of 8..31"),
])
def test_div_missing_edges_or_ratio_fail(tmp_path, case, message):
    values, lines = run(tmp_path, "div.sp", div_case(**{"ndiv": 12, **case}))
    assert failed(values, lines, message)
    assert "power_uw" not in values


def test_div_flat_clock_fails(tmp_path):
    values, lines = run(tmp_path, "div.sp", div_case(12, [12] * 6, clock=False))
    assert values["count"] == [0, 0, 0]
    assert failed(values, lines)


# ---- func_fcnt: the count bits read twice, against twin fin / 2 (hold) or the first cell's mean rate
def fcnt_case(count, ndiv=17, hold=1, fb_period=16, late=None, level=None, read=40e-9, flat_fb=False):
    """CNTk at bit k of `count` as a static level; `late` is the count after 42 ns, `level` puts
    bit 0 at that voltage. The probes say twin = 256 ns at 4 GHz; FB rises every
    fb_period clock periods from 5 ns on."""
    bits = []
    for bit in range(10):
        high = VDD * (count >> bit & 1)
        points = [(0, high)]
        if late is not None:
            points += [(42e-9, high), (42.02e-9, VDD * (late >> bit & 1))]
        if bit == 0 and level is not None:
            points = [(0, level)]
        bits.append(f"Vq{bit} cnt{bit} 0 {pwl(points)}")
    rises = [5e-9 + 150e-12 + TCK / 2 + k * fb_period * TCK for k in range(6)]
    fb = "0" if flat_fb else pwl(pulses(rises, 2 * TCK, 12e-12))
    return "\n".join(bits) + f"""
Vck CKIN 0 PULSE(0 {VDD} 150p 12p 12p {TCK / 2 - 12e-12} {TCK})
Vfb FB 0 {fb}
Vpn pn 0 {ndiv}
Vpf pf 0 {FIN}
Vpv pv 0 {VDD}
Vph ph 0 {hold}
Vpw pw 0 256n
Vpa pa 0 {read}
Vpe pe 0 46n
Vpo po 0 5.0137n
.options method=trap
.tran 1p 46.05n 0 1p"""


@pytest.mark.parametrize("count, ndiv, hold, fb_period, expected", [
    (512, 17, 1, 16, 512),
    (513, 17, 1, 16, 512),  # +1 of metastability at an EN edge
    (482, 17, 0, 17, 482),  # 256 ns x 4 GHz x 8 / 17 = 481.9
    (480, 17, 0, 17, 482),
    (512, 16, 0, 16, 512),
])
def test_fcnt_count_expected_and_fb_period(tmp_path, count, ndiv, hold, fb_period, expected):
    values, _ = run(tmp_path, "fcnt.sp", fcnt_case(count, ndiv, hold, fb_period))
    assert one(values, "count") == count
    assert one(values, "count_late") == count
    assert one(values, "expected") == expected
    assert values["fb_period"] == [fb_period] * 3
    assert one(values, "fb_expected") == fb_period
    assert passed(values)


@pytest.mark.parametrize("count, ndiv, hold, fb_period", [
    (514, 17, 1, 16),  # two over
    (510, 17, 1, 16),  # two under
    (256, 17, 1, 16),  # half
    (1, 17, 1, 16),  # 512 with its bits in the wrong order
    (484, 17, 0, 17),
    (479, 17, 0, 17),
    (512, 17, 1, 17),  # FB not held at N - N0
    (482, 17, 0, 16),  # FB held although HOLD2 is low
])
def test_fcnt_wrong_count_or_fb_period_fails(tmp_path, count, ndiv, hold, fb_period):
    values, lines = run(tmp_path, "fcnt.sp", fcnt_case(count, ndiv, hold, fb_period))
    assert one(values, "count") == count
    assert failed(values, lines)


@pytest.mark.parametrize("case, message", [
    ({"late": 513}, "error: the count moved while CNTEN was low"),
    ({"level": 0.5}, "error: a count bit is not at a full level"),
    ({"read": 50e-9}, "error: bit 0 not read"),
    ({"flat_fb": True}, "error: no FB edge in the window"),
    ({"ndiv": 33}, "error: ndiv out of 8..31"),
])
def test_fcnt_moved_half_level_unread_or_missing_fb_fails(tmp_path, case, message):
    values, lines = run(tmp_path, "fcnt.sp", fcnt_case(512, **case))
    assert failed(values, lines, message)


# ---- func_vco: ring frequencies from 6 periods, ring A against ring B, the sign of df/dVCTRL ----
def vco_case(fa, fa2, fb=None, shift_deg=60.0, vctrl=0.35, ck=True, flat_a=False, swing=0.3, b_steps=False):
    """Ring A's stage 1 at fa until VCTRL steps at 12 ns and at fa2 after, ring B's at fb (fa by
    default, or stepping with A) lagging A by shift_deg; `swing` peak to peak about 0.5 V. The supply
    carries 2 mA."""
    fb = fa if fb is None else fb
    phase_a = f"6.283185307179586*({fa}*min(time,12n) + {fa2}*max(time-12n,0))"
    phase_b = f"6.283185307179586*{fb}*time - {math.radians(shift_deg)}"
    if b_steps:
        phase_b = f"{phase_a} - {math.radians(shift_deg)}"
    swing_a = "0" if flat_a else swing / 2
    clock = f"PULSE(0 {VDD} 0 10p 10p 115p 250p)" if ck else "0.35"
    return f""".param vdd={VDD} vctrl={vctrl} dv=0.05
.subckt ringtaps ck vdd vss
Ba1p a1p vss V = 0.5 + {swing_a}*sin({phase_a})
Ba1n a1n vss V = 0.5 - {swing_a}*sin({phase_a})
Bb1p b1p vss V = 0.5 + {swing / 2}*sin({phase_b})
Bb1n b1n vss V = 0.5 - {swing / 2}*sin({phase_b})
Rdd vdd vss 350
Vck ck vss {clock}
.ends ringtaps
Vdd vdd 0 {VDD}
XV ck vdd 0 ringtaps
.tran 1p 20n 0 1p"""


def vco_measures():
    return lines_of("vco.sp", r"\.param dvc=|\.csparam ")


@pytest.mark.parametrize("fa, fa2, vctrl", [
    (4.0e9, 4.2e9, 0.35),  # VCTRL steps up by 50 mV, f rises
    (4.2e9, 4.0e9, 0.68),  # near VDD the step is down, f falls
])
def test_vco_frequency_phase_sign_swing_and_power(tmp_path, fa, fa2, vctrl):
    values, _ = run(tmp_path, "vco.sp", vco_case(fa, fa2, vctrl=vctrl), vco_measures())
    assert one(values, "fa_ghz") == pytest.approx(fa / 1e9, rel=1e-4)
    assert one(values, "fb_ghz") == pytest.approx(fa / 1e9, rel=1e-4)
    assert one(values, "fa2_ghz") == pytest.approx(fa2 / 1e9, rel=1e-4)
    assert one(values, "vctrl2_v") == pytest.approx(vctrl + (0.05 if fa2 > fa else -0.05))
    assert one(values, "fab_err_pct") == pytest.approx(0, abs=0.01)
    assert one(values, "ab_deg") == pytest.approx(60, abs=0.2)
    assert one(values, "ab_drift_deg") == pytest.approx(0, abs=0.2)
    assert one(values, "dfdv_sign") == 1
    assert one(values, "swing_v") == pytest.approx(0.3, abs=1e-3)
    assert one(values, "ring_max_v") == pytest.approx(0.65, abs=1e-3)
    assert one(values, "ring_min_v") == pytest.approx(0.35, abs=1e-3)
    assert one(values, "ck_pp_v") == pytest.approx(VDD, abs=1e-3)
    assert one(values, "idd_ma") == pytest.approx(2, rel=1e-3)
    assert one(values, "power_mw") == pytest.approx(1.4, rel=1e-3)
    assert passed(values)


def test_vco_ring_b_leading(tmp_path):
    values, _ = run(tmp_path, "vco.sp", vco_case(4e9, 4.2e9, shift_deg=-100), vco_measures())
    assert one(values, "ab_deg") == pytest.approx(-100, abs=0.2)
    assert passed(values)


@pytest.mark.parametrize("fa, fa2, vctrl, fb", [
    (4.2e9, 4.0e9, 0.35, None),  # f falls as VCTRL rises
    (4.0e9, 4.2e9, 0.68, None),  # f rises as VCTRL falls
    (4.0e9, 4.2e9, 0.35, 4.01e9),  # the rings 0.25 % apart
])
def test_vco_wrong_sign_or_unlocked_rings_fail(tmp_path, fa, fa2, vctrl, fb):
    values, lines = run(tmp_path, "vco.sp", vco_case(fa, fa2, fb=fb, vctrl=vctrl), vco_measures())
    if fb is None:
        assert one(values, "dfdv_sign") == -1
    else:
        assert one(values, "fab_err_pct") == pytest.approx(0.25, rel=1e-2)
        assert abs(one(values, "ab_drift_deg")) == pytest.approx(360 * 6 * 0.01 / 4.01, abs=0.2)
    assert failed(values, lines)


def test_vco_slow_ring_or_small_swing_fails(tmp_path):
    values, lines = run(tmp_path, "vco.sp", vco_case(1.4e9, 1.5e9, b_steps=True), vco_measures())
    assert 1.4 < one(values, "fa_ghz") < 1.5  # 6 periods run past the step at 12 ns
    assert one(values, "fab_err_pct") < 0.2 and abs(one(values, "ab_drift_deg")) < 5
    assert failed(values, lines)
    values, lines = run(tmp_path, "vco.sp", vco_case(4e9, 4.2e9, swing=0.18), vco_measures())
    assert one(values, "swing_v") == pytest.approx(0.18, abs=1e-3)
    assert failed(values, lines)


@pytest.mark.parametrize("case", [{"ck": False}, {"flat_a": True}])
def test_vco_flat_output_or_ring_fails(tmp_path, case):
    values, lines = run(tmp_path, "vco.sp", vco_case(4e9, 4.2e9, **case), vco_measures())
    assert failed(values, lines)
    if case.get("flat_a"):
        assert "fa_ghz" not in values


# ---- func_vcocell: f at each VCTRL step, the slopes ln(f)/V, monotonic, CK duty, swing, power ----
VLEVELS = [0, 0.1, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7]


def vcocell_freq(kf_lo=1.2, kf_hi=1.2):
    """f(VCTRL): 3 GHz at 0 V, ln f rising kf_lo per volt up to 0.35 V and kf_hi above."""
    return [3e9 * math.exp(kf_lo * min(v, 0.35) + kf_hi * max(v - 0.35, 0)) for v in VLEVELS]


def vcocell_case(freqs, duty=0.45, ck_low=0.0, flat_step=None):
    """Stage 1 at freqs[k] over VCTRL step k (2.5 ns each from 2.5 ns, the first from 0); CK at
    4 GHz with `duty`; the ring's supply carries 1 mA and vco_out's 0.5 mA."""
    windows = []
    for k, f in enumerate(freqs):
        start = 0 if k == 0 else 2.5e-9 * (k + 1)
        if k != flat_step:
            windows.append(f"(time >= {start})*(time < {2.5e-9 * (k + 2)})*{f}")
    freq = " + ".join(windows)
    high = duty * 250e-12
    return f""".param vdd={VDD}
Bp p1 0 V = 0.5 + 0.15*sin(6.283185307179586*({freq})*time)
Bn n1 0 V = 0.5 - 0.15*sin(6.283185307179586*({freq})*time)
Vck ck 0 PULSE({ck_low} {VDD} 0 10p 10p {high - 10e-12} 250p)
Vdd vdd 0 {VDD}
Rdd vdd 0 700
Vddo vddo 0 {VDD}
Rddo vddo 0 1.4k
.tran 1p 30n 0 1p"""


def vcocell_run(tmp_path, **case):
    return run(tmp_path, "vcocell.sp", vcocell_case(**case), lines_of("vcocell.sp", r"\.csparam "))


@pytest.mark.parametrize("kf_lo, kf_hi", [(0.8, 1.6), (1.6, 0.8)])
def test_vcocell_frequencies_slopes_duty_and_power(tmp_path, kf_lo, kf_hi):
    freqs = vcocell_freq(kf_lo, kf_hi)
    values, _ = vcocell_run(tmp_path, freqs=freqs)
    for v, f in zip(VLEVELS, freqs):
        assert one(values, f"f_ghz_v{round(v * 100)}") == pytest.approx(f / 1e9, rel=1e-4)
    assert one(values, "kf_lo") == pytest.approx(kf_lo, rel=1e-3)
    assert one(values, "kf_hi") == pytest.approx(kf_hi, rel=1e-3)
    assert one(values, "kf_per_v") == pytest.approx((kf_lo + kf_hi) / 2, rel=1e-3)
    assert one(values, "mono") == 1
    assert one(values, "swing_v") == pytest.approx(0.3, abs=1e-3)
    assert one(values, "ck_duty_pct") == pytest.approx(45, abs=0.05)
    assert one(values, "idd_ma") == pytest.approx(1, rel=1e-3)
    assert one(values, "ring_mw") == pytest.approx(0.7, rel=1e-3)
    assert one(values, "out_mw") == pytest.approx(0.35, rel=1e-3)
    assert passed(values)


@pytest.mark.parametrize("step", [1, 10])
def test_vcocell_step_down_fails(tmp_path, step):
    freqs = vcocell_freq()
    freqs[step] = freqs[step - 1] * 0.98  # f falls over one VCTRL step, at the start or the end
    values, lines = vcocell_run(tmp_path, freqs=freqs)
    assert one(values, "mono") == 0
    assert failed(values, lines)


@pytest.mark.parametrize("step", [4, 5])
def test_vcocell_stopped_ring_fails_without_a_figure(tmp_path, step):
    values, lines = vcocell_run(tmp_path, freqs=vcocell_freq(), flat_step=step)
    assert failed(values, lines, f"error: no four periods in the step to {VLEVELS[step]} V")
    assert one(values, "mono") == 0
    assert f"f_ghz_v{round(VLEVELS[step] * 100)}" not in values
    assert ("kf_lo" in values) == (step != 5)  # 0.35 V is a slope's end


def test_vcocell_weak_output_fails(tmp_path):
    values, lines = vcocell_run(tmp_path, freqs=vcocell_freq(), ck_low=0.2)
    assert one(values, "ck_min_v") == pytest.approx(0.2, abs=1e-6)
    assert failed(values, lines)


# ---- func_npf: single-bin Fourier gain from the filter's input to its output and to the buffer's ----
def npf_case(ratio, ftone=3e9, out_shift=0.0, inj_ratio=None, ain=0.3):
    """A differential tone of peak `ain` at the filter's input, ratio x ain at its output (shifted
    out_shift degrees) and inj_ratio x ain at the buffer's; supplies of 10, 20 and 30 uA."""
    inj_ratio = ratio if inj_ratio is None else inj_ratio
    def pair(name, peak, shift=0.0):
        return (f"V{name}p {name}p 0 SIN(0.5 {peak / 2} {ftone} 0 0 {-shift})\n"
                f"V{name}n {name}n 0 SIN(0.5 {peak / 2} {ftone} 0 0 {180 - shift})")
    return f""".param vdd={VDD} fclk=3e9 ftone={ftone} tsettle=2n tw={{20/fclk}}
Vref vref 0 {VDD}
Vdd_cg vdd_cg 0 {VDD}
Rcg vdd_cg 0 70k
Vdd_f vdd_f 0 {VDD}
Rf vdd_f 0 35k
Vdd_b vdd_b 0 {VDD}
Rb vdd_b 0 {70e3 / 3}
{pair("in", ain)}
{pair("out", ratio * ain, out_shift)}
{pair("inj", inj_ratio * ain)}
.tran 0.5p {{tsettle+tw}}"""


def npf_run(tmp_path, ratio, **case):
    measures = lines_of("npf.sp", r"\.csparam |B[ioj][cs] ")
    return run(tmp_path, "npf.sp", npf_case(ratio, **case), measures)


@pytest.mark.parametrize("ratio, inj_ratio, shift", [(0.6, 2.0, 0.0), (2.0, 0.6, 90.0)])
def test_npf_gains_levels_and_power(tmp_path, ratio, inj_ratio, shift):
    values, _ = npf_run(tmp_path, ratio, inj_ratio=inj_ratio, out_shift=shift)
    assert one(values, "gain_db") == pytest.approx(20 * math.log10(ratio), abs=0.01)
    assert one(values, "gain_inj_db") == pytest.approx(20 * math.log10(inj_ratio), abs=0.01)
    assert one(values, "vin_pk_mv") == pytest.approx(300, rel=1e-3)
    assert one(values, "vinj_pk_mv") == pytest.approx(300 * inj_ratio, rel=1e-3)
    assert one(values, "npf_cm_v") == pytest.approx(0.5, abs=1e-3)
    assert one(values, "inj_cm_v") == pytest.approx(0.5, abs=1e-3)
    assert one(values, "p_nocg_uw") == pytest.approx(7, rel=1e-3)
    assert one(values, "p_npf_uw") == pytest.approx(14, rel=1e-3)
    assert one(values, "p_injbuf_uw") == pytest.approx(21, rel=1e-3)
    assert passed(values)


@pytest.mark.parametrize("ratio, ftone, ok", [
    (0.56, 3e9, 1),  # -5.0 dB at the clock passes
    (0.45, 3e9, 0),  # -6.9 dB at the clock fails
    (0.2, 3.3e9, 1),  # -14 dB at 10 % off passes
    (0.3, 3.3e9, 0),  # -10.5 dB at 10 % off fails
    (0.2, 3.15e9, 0),  # 5 % off is neither
])
def test_npf_pass_and_reject_limits(tmp_path, ratio, ftone, ok):
    values, _ = npf_run(tmp_path, ratio, ftone=ftone)
    assert one(values, "gain_db") == pytest.approx(20 * math.log10(ratio), abs=0.01)
    assert one(values, "func_ok") == ok


@pytest.mark.parametrize("case", [{"ain": 0.0}, {"ain": 0.0, "ftone": 3.3e9}])
def test_npf_flat_input_fails(tmp_path, case):
    values, lines = npf_run(tmp_path, 0.5, **case)
    assert failed(values, lines, "error: no tone at the filter's input")
    assert "gain_db" not in values


@pytest.mark.parametrize("ftone", [3e9, 3.3e9])
def test_npf_dead_filter_fails_at_and_off_the_clock(tmp_path, ftone):
    values, lines = npf_run(tmp_path, 0.0, ftone=ftone, inj_ratio=0.5)
    assert failed(values, lines, "error: no tone at the filter's output")
    assert "gain_db" not in values
    values, lines = npf_run(tmp_path, 0.5, ftone=ftone, inj_ratio=0.0)
    assert failed(values, lines, "error: no tone at the buffer's output")
    assert "gain_db" not in values


# ---- func_nocg: duty of each pulse, gaps between gates at VDD/2 and at 20 %, pulse rate ----
FCLK = 3e9
TCLK = 1 / FCLK


def nocg_edges(gaps, off_lags, on_lags, width=100e-12):
    """VDD/2 crossings of gate k's pulse in one period: S rise r, S fall f, SB fall a, SB rise b.
    SB rises off_lags[k] after S falls and falls on_lags[k] after S rises; gate k+1 turns on
    gaps[k] after gate k turns off. Gates 0 and 1 are `width` wide; gate 2 closes the period."""
    t0 = 1.05e-9
    r, f = [t0], [t0 + width]
    for k in range(2):
        off = f[k] + max(0.0, off_lags[k])
        r.append(off + gaps[k] - min(0.0, on_lags[k + 1]))
        f.append(r[-1] + width)
    f[2] = t0 + TCLK + min(0.0, on_lags[0]) - gaps[2] - max(0.0, off_lags[2])
    a = [r[k] + on_lags[k] for k in range(3)]
    b = [f[k] + off_lags[k] for k in range(3)]
    return r, f, a, b


def nocg_case(r, f, a, b, s_edge=4e-12, sb_edge=6e-12, flat=None, half_rate=False):
    """Each S pulse and SB gap repeated over three periods; the nocg's supply carries 10 uA."""
    sources = []
    for k in range(3):
        periods = [n * TCLK for n in ((0, 2) if half_rate and k == 0 else range(-1, 4))]
        s_points = pulses([r[k] + p for p in periods], f[k] - r[k], s_edge)
        sb_points = pulses([a[k] + p for p in periods], b[k] - a[k], sb_edge, vdd=0.0, low=VDD)
        s_source = "0" if flat == k else pwl([(t, v) for t, v in s_points if t >= 0])
        sources.append(f"Vs{k} sc{k} 0 {s_source}")
        sources.append(f"Vb{k} sb{k} 0 {pwl([(t, v) for t, v in sb_points if t >= 0])}")
    return "\n".join(sources) + f"""
.param vdd={VDD} fclk={FCLK} tm=1n
Vref vref 0 {VDD}
Vdd_cg vdd_cg 0 {VDD}
Rcg vdd_cg 0 70k
.tran 0.25p {{tm+3/fclk+0.1n}}"""


def nocg_run(tmp_path, edges, **case):
    return run(tmp_path, "nocg.sp", nocg_case(*edges, **case), lines_of("nocg.sp", r"\.csparam "))


def nocg_expected(r, f, a, b, s_edge=4e-12, sb_edge=6e-12):
    """Gaps at VDD/2 and at 20 % of the drive: the later drive off to the earlier drive on."""
    gaps, novs = [], []
    for k in range(3):
        n = (k + 1) % 3
        wrap = TCLK if n == 0 else 0.0
        gaps.append(min(r[n], a[n]) + wrap - max(f[k], b[k]))
        novs.append(min(r[n] - 0.3 * s_edge, a[n] - 0.3 * sb_edge) + wrap
                    - max(f[k] + 0.3 * s_edge, b[k] + 0.3 * sb_edge))
    return [1e12 * g for g in gaps], [1e12 * n for n in novs]


@pytest.mark.parametrize("gaps, off_lags, on_lags", [
    ((6e-12, 7e-12, 8e-12), (3e-12, -2e-12, 1e-12), (-2e-12, 3e-12, -1e-12)),
    ((8e-12, 6e-12, 7e-12), (-3e-12, 2e-12, -1e-12), (2e-12, -3e-12, 1e-12)),
])
def test_nocg_duty_gaps_overlap_rate_and_power(tmp_path, gaps, off_lags, on_lags):
    edges = nocg_edges(gaps, off_lags, on_lags)
    values, _ = nocg_run(tmp_path, edges)
    r, f, a, b = edges
    gap_ps, nov_ps = nocg_expected(*edges)
    assert gap_ps == pytest.approx([g * 1e12 for g in gaps], abs=1e-6)
    for k in range(3):
        assert one(values, f"duty_s{k}") == pytest.approx((f[k] - r[k]) * FCLK, abs=2e-4)
        assert one(values, f"gap_{k}") == pytest.approx(gap_ps[k], abs=0.05)
        assert one(values, f"nov_{k}") == pytest.approx(nov_ps[k], abs=0.05)
    assert one(values, "sb_lag_ps") == pytest.approx(off_lags[0] * 1e12, abs=0.05)
    assert one(values, "fs_ghz") == pytest.approx(3, rel=1e-4)
    assert one(values, "p_nocg_uw") == pytest.approx(7, rel=1e-3)
    assert passed(values)


@pytest.mark.parametrize("gaps, width", [
    ((6e-12, 4e-12, 8e-12), 100e-12),  # a gap under 5 ps
    ((6e-12, 7e-12, 11e-12), 100e-12),  # a gap over 10 ps
    ((6e-12, 7e-12, 8e-12), 118e-12),  # duty over 0.345
])
def test_nocg_gap_or_duty_out_of_range_fails(tmp_path, gaps, width):
    edges = nocg_edges(gaps, (1e-12, 1e-12, 1e-12), (-1e-12, -1e-12, -1e-12), width)
    values, lines = nocg_run(tmp_path, edges)
    gap_ps, _ = nocg_expected(*edges)
    for k in range(3):
        assert one(values, f"gap_{k}") == pytest.approx(gap_ps[k], abs=0.05)
    assert failed(values, lines)


def test_nocg_overlap_at_slow_edges_fails(tmp_path):
    edges = nocg_edges((8e-12, 8e-12, 8e-12), (1e-12, 1e-12, 1e-12), (-1e-12, -1e-12, -1e-12))
    values, lines = nocg_run(tmp_path, edges, s_edge=40e-12, sb_edge=40e-12)
    _, nov_ps = nocg_expected(*edges, s_edge=40e-12, sb_edge=40e-12)
    assert one(values, "gap_0") == pytest.approx(8, abs=0.05)
    assert one(values, "nov_0") == pytest.approx(nov_ps[0], abs=0.05) and nov_ps[0] < 0
    assert failed(values, lines)


def test_nocg_half_rate_or_missing_pulse_fails(tmp_path):
    edges = nocg_edges((6e-12, 7e-12, 8e-12), (1e-12, 1e-12, 1e-12), (-1e-12, -1e-12, -1e-12))
    values, lines = nocg_run(tmp_path, edges, half_rate=True)
    assert one(values, "fs_ghz") == pytest.approx(1.5, rel=1e-4)
    assert failed(values, lines)
    values, lines = nocg_run(tmp_path, edges, flat=2)
    assert failed(values, lines, "edge measure failed")
    assert "gap_0" not in values


# ---- func_wcomp: trip points from VCTRL's ramp, hysteresis, centres against VH and VL, kickback ----
def wcomp_ramp(scale):
    """VCTRL as the bench's source shapes it (without its RC): slow ramps around each threshold."""
    return [(t * 1e-9, v * scale) for t, v in [
        (0, 0.20), (100, 0.20), (150, 0.25), (470, 0.29), (540, 0.41), (860, 0.45), (900, 0.50),
        (940, 0.50), (980, 0.45), (1300, 0.41), (1370, 0.29), (1690, 0.25), (1730, 0.20), (1800, 0.20)]]


def ramp_time(ramp, start, level):
    """When VCTRL crosses `level` on the slow ramp that starts at `start` (ns)."""
    for (t1, v1), (t2, v2) in zip(ramp, ramp[1:]):
        if abs(t1 - start * 1e-9) < 1e-12 and min(v1, v2) < level < max(v1, v2):
            return t1 + (level - v1) / (v2 - v1) * (t2 - t1)
    raise ValueError(f"{level} V is not on the ramp from {start} ns")


def ramp_level(ramp, at):
    for (t1, v1), (t2, v2) in zip(ramp, ramp[1:]):
        if t1 <= at <= t2:
            return v1 + (v2 - v1) * (at - t1) / (t2 - t1)
    raise ValueError(at)


def wcomp_case(trips, vdd=VDD, kicks=((2e-6, -1e-6), (0.5e-6, 0.0), (-1e-6, 3e-6)), flat_hi=False):
    """VC_LO falls and rises, VC_HI rises and falls at VCTRL = trips (lo_up, hi_up, hi_dn, lo_dn);
    a kick current of kicks[n] = (eval, reset) flows 1 ns into the pin in each half of the three
    measured periods; the comparators' supply carries 10 uA."""
    ramp = wcomp_ramp(vdd / 0.7)
    lo_up, hi_up, hi_dn, lo_dn = trips
    t_lo_fall = ramp_time(ramp, 150, lo_up)
    t_hi_rise = ramp_time(ramp, 540, hi_up)
    t_hi_fall = ramp_time(ramp, 980, hi_dn)
    t_lo_rise = ramp_time(ramp, 1370, lo_dn)
    edge = 20e-12
    lo = pwl([(0, vdd), (t_lo_fall - edge / 2, vdd), (t_lo_fall + edge / 2, 0),
              (t_lo_rise - edge / 2, 0), (t_lo_rise + edge / 2, vdd)])
    hi = "0" if flat_hi else pwl(pulses([t_hi_rise], t_hi_fall - t_hi_rise, edge, vdd=vdd))
    kick = [(0, 0)]
    for start, (evaluate, reset) in zip((202e-9, 802e-9, 922e-9), kicks):
        for at, current in ((start + 0.5e-9, evaluate), (start + 2.5e-9, reset)):
            kick += [(at, 0), (at + 1e-12, current), (at + 1e-9, current), (at + 1.001e-9, 0)]
    return f""".param vdd={vdd}
Vvc vctrl 0 {pwl(ramp)}
Vkick kick 0 {pwl(kick)}
Bpin vpin 0 V = v(vctrl) - 100*v(kick)
Vlo vc_lo 0 {lo}
Vhi vc_hi 0 {hi}
Vddw vddw 0 {vdd}
Rddw vddw 0 {vdd / 10e-6}"""


def wcomp_run(tmp_path, trips, **case):
    return run(tmp_path, "wcomp.sp", wcomp_case(trips, **case), lines_of("wcomp.sp", r"\.csparam "))


@pytest.mark.parametrize("trips, vdd", [
    ((0.273, 0.433, 0.427, 0.267), VDD),  # hysteresis 6 mV, centres on VL and VH
    ((0.280, 0.438, 0.424, 0.266), VDD),  # 14 mV high side, 14 mV low side, centres 2 and 1 mV off
    ((0.259, 0.414, 0.404, 0.252), 0.665),  # VL and VH at 0.95 of their 0.7 V levels
])
def test_wcomp_trips_hysteresis_kickback_and_power(tmp_path, trips, vdd):
    values, _ = wcomp_run(tmp_path, trips, vdd=vdd)
    lo_up, hi_up, hi_dn, lo_dn = trips
    assert one(values, "lo_trip_up_v") == pytest.approx(lo_up, abs=1e-5)
    assert one(values, "hi_trip_up_v") == pytest.approx(hi_up, abs=1e-5)
    assert one(values, "hi_trip_dn_v") == pytest.approx(hi_dn, abs=1e-5)
    assert one(values, "lo_trip_dn_v") == pytest.approx(lo_dn, abs=1e-5)
    assert one(values, "hyst_hi_mv") == pytest.approx(1000 * (hi_up - hi_dn), abs=0.01)
    assert one(values, "hyst_lo_mv") == pytest.approx(1000 * (lo_up - lo_dn), abs=0.01)
    assert values["kick_eval_fc"] == pytest.approx([2, 0.5, -1], abs=0.01)
    assert values["kick_reset_fc"] == pytest.approx([-1, 0, 3], abs=0.01)
    ramp = wcomp_ramp(vdd / 0.7)
    assert values["kick_vctrl_v"] == pytest.approx([ramp_level(ramp, at) for at in (202e-9, 802e-9, 922e-9)], abs=1e-5)
    assert one(values, "power_uw") == pytest.approx(vdd * 10, rel=1e-3)
    assert passed(values)


@pytest.mark.parametrize("trips, vdd", [
    ((0.273, 0.427, 0.433, 0.267), VDD),  # high side's trips swapped: hysteresis -6 mV
    ((0.267, 0.433, 0.427, 0.273), VDD),  # low side's trips swapped
    ((0.280, 0.440, 0.420, 0.260), VDD),  # 20 mV each
    ((0.272, 0.433, 0.429, 0.268), VDD),  # 4 mV each
    ((0.273, 0.445, 0.439, 0.267), VDD),  # VH's centre 12 mV high
    ((0.259, 0.3995, 0.3935, 0.252), 0.665),  # VH's centre 12 mV under 0.95 x 0.43 V
])
def test_wcomp_wrong_hysteresis_or_centre_fails(tmp_path, trips, vdd):
    values, lines = wcomp_run(tmp_path, trips, vdd=vdd)
    assert one(values, "hyst_hi_mv") == pytest.approx(1000 * (trips[1] - trips[2]), abs=0.01)
    assert failed(values, lines)


def test_wcomp_output_that_never_trips_fails(tmp_path):
    values, lines = wcomp_run(tmp_path, (0.273, 0.433, 0.427, 0.267), flat_hi=True)
    assert failed(values, lines, "error: a trip point was not found")
    assert "hi_trip_up_v" not in values and "hyst_hi_mv" not in values


# ---- func_obuf: mean duty of CLK_OUT over the last cycles, the same code on CK, settling, power ----
def obuf_case(final, first=None, change=30e-9, din=0.5, probe_din=None, tsim=80e-9, rate=1, flat=False):
    """CK at 4 GHz with duty din; CLK_OUT at 4 GHz / rate with duty `first` until the cycle at or
    after `change` and `final` after; TRIM at 0.25 V; the supply carries 50 uA."""
    first = final if first is None else first
    period = rate * TCK
    rises = [50e-12 + k * period for k in range(int(tsim / period) + 1)]
    points = [(0, 0.0)]
    for rise in rises:
        width = (first if rise < change else final) * period
        points += [(rise, 0.0), (rise + 20e-12, VDD), (rise + width, VDD), (rise + width + 20e-12, 0.0)]
    points = [(t, v) for t, v in points if t <= tsim]
    out = "0" if flat else pwl(points)
    return f"""Vck CK 0 PULSE(0 {VDD} 50p 20p 20p {din * TCK - 20e-12} {TCK})
Vout CLK_OUT 0 {out}
Vtrim TRIM 0 0.25
Vdd VDD 0 {VDD}
Rdd VDD 0 14k
Vpf pf 0 {FIN}
Vpd pd 0 {din if probe_din is None else probe_din}
Vpv pv 0 {VDD}
Vpt pt 0 {tsim}
Vpn pn 0 20
.tran 1p {tsim} 0 2p""", rises


@pytest.mark.parametrize("final, first, change, settle", [
    (0.51, 0.40, 31.37e-9, 35),  # from below; the 5 ns window at 30 ns still starts a 40 % cycle
    (0.49, 0.60, 47.63e-9, 50),  # from above, later
])
def test_obuf_duty_settle_power_and_trim(tmp_path, final, first, change, settle):
    circuit, _ = obuf_case(final, first, change)
    values, _ = run(tmp_path, "obuf.sp", circuit)
    assert one(values, "duty_pct") == pytest.approx(100 * final, abs=0.02)
    assert one(values, "duty_ck_pct") == pytest.approx(50, abs=0.02)
    assert one(values, "settle_ns") == pytest.approx(settle, abs=1e-6)
    assert one(values, "power_uw") == pytest.approx(35, rel=1e-3)
    assert one(values, "trim_v") == pytest.approx(0.25, abs=1e-6)
    assert one(values, "meas_ok") == 1
    assert passed(values)


@pytest.mark.parametrize("final", [0.53, 0.47])
def test_obuf_duty_off_either_side_fails(tmp_path, final):
    circuit, _ = obuf_case(final)
    values, lines = run(tmp_path, "obuf.sp", circuit)
    assert one(values, "duty_pct") == pytest.approx(100 * final, abs=0.02)
    assert one(values, "meas_ok") == 1
    assert failed(values, lines)


@pytest.mark.parametrize("case", [
    {"din": 0.4, "probe_din": 0.5},  # CK's duty read wrong
    {"rate": 2},  # CLK_OUT at half the clock's rate
    {"flat": True},
])
def test_obuf_wrong_rate_or_flat_output_fails(tmp_path, case):
    circuit, _ = obuf_case(0.5, **case)
    values, lines = run(tmp_path, "obuf.sp", circuit)
    assert failed(values, lines)
    assert one(values, "meas_ok") == 0
    if "din" not in case:
        assert any("error: an edge of CLK_OUT or CK was not found" in line for line in lines)
        assert "duty_pct" not in values and "settle_ns" not in values


# ---- func_bias: mirrored and reference currents through the ammeters, start time, power, EN off ----
def bias_case(a=(10e-6, 9e-6, 10e-6), b=(11e-6, 8e-6, 10.5e-6), supply=40e-6, vdd=0.665, rscale=1.1,
              start=(105e-9, 115e-9), off=0.05e-6, settled=False):
    """Copy A's NBIAS, PBIAS and reference currents `a` ramp in over `start` and fall to `off` at
    3.6 us; copy B's are `b` throughout (no copy B for None); A's supply carries `supply` while on."""
    copy_b = "" if b is None else f"""VnB dnB h 0
InB dnB 0 {b[0]}
VpB dpB h 0
IpB 0 dpB {b[1]}
Vicb icbp 0 0.35
VmB ICB icbp 0
ImB ICB 0 {b[2]}"""

    def ramp(value, rest):
        if settled:
            return f"{value}"
        return pwl([(0, 0), (start[0], 0), (start[1], value), (3.6e-6, value), (3.7e-6, rest)])
    return f"""Vsa sa 0 {vdd}
Isa sa 0 {ramp(supply, off)}
Vh h 0 0.35
VnA dnA h 0
InA dnA 0 {ramp(a[0], off)}
VpA dpA h 0
IpA 0 dpA {ramp(a[1], off)}
Vica icap 0 0.35
VmA ICA icap 0
ImA ICA 0 {ramp(a[2], off)}
{copy_b}
Vpv pv 0 {vdd}
Vpr pr 0 {rscale}
.tran 10p 5u 0 2n"""


def test_bias_currents_reference_start_power_and_off(tmp_path):
    values, _ = run(tmp_path, "bias.sp", bias_case())
    assert one(values, "inb_a_ua") == pytest.approx(10, abs=1e-3)
    assert one(values, "ipb_a_ua") == pytest.approx(9, abs=1e-3)
    assert one(values, "iref_a_ua") == pytest.approx(10, abs=1e-3)
    assert one(values, "iref_norm_a_ua") == pytest.approx(10 * 1.1 * 0.7 / 0.665, abs=1e-3)
    assert one(values, "inb_b_ua") == pytest.approx(11, abs=1e-3)
    assert one(values, "ipb_b_ua") == pytest.approx(8, abs=1e-3)
    assert one(values, "iref_b_ua") == pytest.approx(10.5, abs=1e-3)
    assert one(values, "iref_norm_b_ua") == pytest.approx(10.5 * 1.1 * 0.7 / 0.665, abs=1e-3)
    assert one(values, "bias_power_uw") == pytest.approx((40 - 9) * 0.665, rel=1e-3)
    assert one(values, "t_start_ns") == pytest.approx(109, abs=0.05)  # 90 % at 114 ns, the ramp from 5 ns
    for name in ("off_inb_ua", "off_ipb_ua", "off_iref_ua", "off_supply_ua"):
        assert one(values, name) == pytest.approx(0.05, abs=1e-4)
    assert passed(values)


@pytest.mark.parametrize("case, message", [
    ({"a": (20e-6, 9e-6, 10e-6)}, "A's NBIAS/PBIAS current out of 7..13 uA"),  # twice the current
    ({"a": (-10e-6, 9e-6, 10e-6)}, "A's NBIAS/PBIAS current out of 7..13 uA"),  # sourced, not sunk
    ({"b": (11e-6, 5e-6, 10.5e-6)}, "B's NBIAS/PBIAS current out of 7..13 uA"),
    ({"b": (11e-6, -8e-6, 10.5e-6)}, "B's NBIAS/PBIAS current out of 7..13 uA"),
    ({"a": (10e-6, 9e-6, 5e-6)}, "the V/R reference is off"),
    ({"b": (11e-6, 8e-6, 11.5e-6)}, "the V/R reference is off"),  # 12.7 uA with R and VDD taken off
    ({"off": 0.2e-6}, "EN low leaves a current"),
    ({"start": (600e-9, 610e-9)}, "A took over 500 ns to start"),
    ({"settled": True}, "A never reached 90 % of its current"),
    ({"b": None}, "error: func_bias: a current was not measured"),
])
def test_bias_wrong_current_slow_start_or_leak_fails(tmp_path, case, message):
    values, lines = run(tmp_path, "bias.sp", bias_case(**case))
    assert failed(values, lines, message)
    if case.get("settled"):
        assert "t_start_ns" not in values
    if "b" in case and case["b"] is None:
        assert "inb_a_ua" not in values


# ---- func_dac: I_DAC through the load-bias diode at every code, each step over the mean step ----
def law_steps():
    """Steps (A) of a law linear in I_DAC, from 32 uA at code 0 to 48 uA at code 127."""
    return [16e-6 / 127] * 127


def levels_of(steps):
    return [32e-6 + sum(steps[:code]) for code in range(128)]


def relative(steps):
    """Each step over the mean step of the sweep, in current."""
    levels = levels_of(steps)
    mean = (levels[127] - levels[0]) / 127
    return [step / mean for step in steps]


def dac_case(steps=None):
    """I_DAC = 32 uA + the sum of `steps` (the linear law by default) up to the code, forced
    through the load-bias diode nlb; VLB = 0.3 V + 1 mV a code; the DAC's supply carries
    I_DAC + 10 uA."""
    steps = law_steps() if steps is None else steps
    table = ", ".join(f"{code}, {level:.9g}" for code, level in enumerate(levels_of(steps)))
    names = re.findall(r"(?im)^\s*alter @n\.xdac\.(\w+)\[", control("dac.sp"))
    assert "nlb" in names
    others = "\n".join(f"{name} vss vss vss vss nmos_lvt l=20n nfin=2" for name in names if name != "nlb")
    return f""".include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.param vdd={VDD}
.subckt dac_known code vlb vddd vss
nlb x x vddd vddd pmos_lvt l=40n nfin=8
Bforce x vss I = pwl(v(code), {table})
Rq vddd vss 70k
Bvlb vlb vss V = 0.3 + 1m*v(code)
{others}
.ends dac_known
Vdd vdd 0 {VDD}
Vddd vddd 0 {VDD}
Vc vc 0 0
xdac vc vlb vddd 0 dac_known
Nref nref nref 0 0 nmos_lvt l=40n nfin=2
Iref vdd nref 10u
.nodeset v(xdac.x)=0.3 v(nref)=0.3"""


def dac_run(tmp_path, steps=None):
    return run(tmp_path, "dac.sp", dac_case(steps), lines_of("dac.sp", r"\.csparam |\.options "))


def test_dac_steps_levels_power_and_seeds(tmp_path):
    values, _ = dac_run(tmp_path)
    steps = law_steps()
    assert values["dac_step_ua"] == pytest.approx([step * 1e6 for step in steps], abs=2e-3)
    assert values["dac_step_rel"] == pytest.approx([1.0] * 127, abs=5e-3)
    levels = levels_of(steps)
    for name, code in (("idac0_ua", 0), ("idac63_ua", 63), ("idac64_ua", 64), ("idac127_ua", 127)):
        assert one(values, name) == pytest.approx(levels[code] * 1e6, abs=2e-3)
    for name, level in (("vlb0_v", 0.3), ("vlb64_v", 0.364), ("vlb127_v", 0.427)):
        assert one(values, name) == pytest.approx(level, abs=1e-6)
    assert one(values, "pdac64_uw") == pytest.approx((levels[64] + 10e-6) * 1e6 * VDD, rel=1e-3)
    assert values["mc_rel_min"] == pytest.approx([1.0] * 10, abs=5e-3)
    assert values["mc_rel_max"] == pytest.approx([1.0] * 10, abs=5e-3)
    assert values["mc_gain_pct"] == pytest.approx([0] * 10, abs=0.01)
    assert passed(values)


def test_dac_step_judged_against_the_mean_step(tmp_path):
    """A step of 1.4 mean steps fails the deck's bound of 1.36; one of 1.3 passes."""
    for scale, ok in ((1.4, False), (1.3, True)):
        steps = law_steps()
        steps[10] *= scale
        values, lines = dac_run(tmp_path, steps)
        assert values["dac_step_rel"][10] == pytest.approx(relative(steps)[10], abs=5e-3)
        assert (passed(values) if ok else failed(values, lines))


@pytest.mark.parametrize("code", [5, 120])
def test_dac_worst_step_found_at_either_end(tmp_path, code):
    steps = law_steps()
    steps[code - 1] *= 1.3
    steps[127 - code] *= 0.8
    values, _ = dac_run(tmp_path, steps)
    expected = relative(steps)
    assert values["dac_step_rel"][code - 1] == pytest.approx(expected[code - 1], abs=5e-3)
    assert values["dac_step_rel"][127 - code] == pytest.approx(expected[127 - code], abs=5e-3)
    assert values["mc_rel_max"] == pytest.approx([max(expected)] * 10, abs=5e-3)
    assert values["mc_rel_min"] == pytest.approx([min(expected)] * 10, abs=5e-3)
    assert passed(values)


@pytest.mark.parametrize("code, scale", [(64, 1.5), (64, -0.2), (1, 0.0), (127, 2.0)])
def test_dac_large_negative_or_missing_step_fails(tmp_path, code, scale):
    steps = law_steps()
    steps[code - 1] *= scale
    values, lines = dac_run(tmp_path, steps)
    assert values["dac_step_rel"][code - 1] == pytest.approx(relative(steps)[code - 1], abs=5e-3)
    assert failed(values, lines)
