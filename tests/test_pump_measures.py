"""Known answers through the measurements of the pump path's functional decks, and inputs that must fail."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7


def control(bench):
    """The deck's own .control section, verbatim."""
    text = (ROOT / "benches/func" / bench).read_text()
    found = re.search(r"(?ims)^\.control\s*$.*?^\.endc\s*$", text)
    assert found, f"benches/func/{bench} has no .control section"
    return found[0]


def run(tmp_path, bench, circuit):
    """ngspice on a known-answer circuit with the bench's .control section: its printed values and lines."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")
    deck = tmp_path / "case.sp"
    deck.write_text(f"* known answer for {bench}\n{circuit}\n{control(bench)}\n.end\n")
    done = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    lines = (done.stdout + done.stderr).splitlines()
    values = {}
    for line in lines:
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if found:
            values[found[1]] = float(found[2])
    assert "func_ok" in values, "the deck printed no func_ok:\n" + "\n".join(lines[-30:])
    return values, lines


def pulse(start, width, edge=10e-12, vdd=VDD):
    """PWL points of one pulse whose width at vdd/2 is `width`."""
    if width is None:
        return "0 0"
    return f"0 0 {start:.6g} 0 {start + edge:.6g} {vdd} {start + width:.6g} {vdd} {start + width + edge:.6g} 0"


# ---- func_pfd: pulse widths, their difference, the reset width (the shorter pulse), power ----
def pfd_case(skew, up, dn, rst=0, again=None):
    """UP and DN pulses (start, width) in the measured cycle; `again` adds a second UP rise."""
    up_points = pulse(*up)
    if again is not None:
        up_points += f" {again:.6g} 0 {again + 10e-12:.6g} {VDD} {again + 60e-12:.6g} {VDD} {again + 70e-12:.6g} 0"
    return f"""Vpv pv 0 {VDD}
Vpk pk 0 {skew}
Vprst prst 0 {rst}
Vup up 0 PWL({up_points})
Vdn dn 0 PWL({pulse(*dn)})
Vddp vddp 0 {VDD}
Ipfd vddp 0 3u
.tran 0.5p 13.5n 0 0.5p"""


@pytest.mark.parametrize("skew, up, dn, reset", [
    (50e-12, (9.50e-9, 80e-12), (9.55e-9, 30e-12), 30),  # REF leads: UP the longer pulse
    (-52e-12, (9.55e-9, 33e-12), (9.50e-9, 85e-12), 33),  # FB leads, the other widths
])
def test_pfd_widths_difference_and_reset(tmp_path, skew, up, dn, reset):
    values, _ = run(tmp_path, "pfd.sp", pfd_case(skew, up, dn))
    assert values["up_w_ps"] == pytest.approx(up[1] * 1e12, abs=0.5)
    assert values["dn_w_ps"] == pytest.approx(dn[1] * 1e12, abs=0.5)
    assert values["diff_ps"] == pytest.approx((up[1] - dn[1]) * 1e12, abs=0.5)
    assert values["reset_w_ps"] == pytest.approx(reset, abs=0.5)
    assert values["pfd_power_uw"] == pytest.approx(3e-6 * VDD * 1e6, rel=1e-3)
    assert values["func_ok"] == 1


@pytest.mark.parametrize("skew, up, dn, again, message", [
    (50e-12, (9.55e-9, 30e-12), (9.50e-9, 80e-12), None, "REF leads but UP is not the longer pulse"),
    (-50e-12, (9.50e-9, 80e-12), (9.55e-9, 30e-12), None, "FB leads but DN is not the longer pulse"),
    (50e-12, (9.50e-9, 130e-12), (9.55e-9, 30e-12), None, "pulse difference is off the skew"),
    (50e-12, (9.50e-9, 80e-12), (9.55e-9, None), None, "a pulse edge was not found"),
    (50e-12, (9.50e-9, 80e-12), (9.55e-9, 30e-12), 11e-9, "an output rose again after its pulse"),
    (50e-12, (9.50e-9, 95e-12), (9.55e-9, 45e-12), None, "reset width outside 25..40 ps"),
    (-50e-12, (9.55e-9, 20e-12), (9.50e-9, 70e-12), None, "reset width outside 25..40 ps"),
])
def test_pfd_wrong_or_missing_pulses_fail(tmp_path, skew, up, dn, again, message):
    values, lines = run(tmp_path, "pfd.sp", pfd_case(skew, up, dn, again=again))
    assert values["func_ok"] == 0
    assert any(message in line for line in lines)


def test_pfd_reset_input_holds_both_outputs(tmp_path):
    values, _ = run(tmp_path, "pfd.sp", pfd_case(50e-12, (0, None), (0, None), rst=1))
    assert values["func_ok"] == 1
    assert values["up_max_mv"] == pytest.approx(0, abs=0.01)
    assert values["dn_max_mv"] == pytest.approx(0, abs=0.01)
    values, lines = run(tmp_path, "pfd.sp", pfd_case(50e-12, (0, None), (5.0e-9, 30e-12), rst=1))
    assert values["dn_max_mv"] == pytest.approx(VDD * 1000, rel=1e-3)
    assert values["func_ok"] == 0
    assert any("an output pulsed while RST was high" in line for line in lines)


# ---- func_cp: mean currents, their mismatch and signs, static I(V), preset levels, power, leakage
def cp_case(up=(20e-6, 10e-6), dn=(24e-6, -5e-6), taps=(0.35, 0.27, 0.43), leak=0.5e-9):
    """A B-source pump: UP sources up[0] + up[1] V(VCTRL), DN sinks dn[0] + dn[1] V(VCTRL); PRESET
    pulls VCTRL to the tap chosen by PSEL through 100 Ohm; 50 uA idle and 0.5 mA presetting."""
    pre, low, high = taps
    return f"""Vpv pv 0 {VDD}
Vpc pc 0 0.35
Vpr1 pr1 0 6800
Vupt upt 0 PWL(0 0 3n 0 3.02n {VDD} 5n {VDD} 5.02n 0)
Vupd ups upt 0
Rup ups UP 500
Vupbt upbt 0 {VDD}
Vupbd upbs upbt 0
Rupb upbs UPB 500
Vdnt dnt 0 PWL(0 0 7n 0 7.02n {VDD} 9n {VDD} 9.02n 0)
Vdnd dns dnt 0
Rdn dns DN 500
Vdnbt dnbt 0 {VDD}
Vdnbd dnbs dnbt 0
Rdnb dnbs DNB 500
Vpr prs 0 0
Rpr prs PRESET 1k
Vps0 ps0s 0 0
Rps0 ps0s PSEL0 1k
Vps1 ps1s 0 0
Rps1 ps1s PSEL1 1k
Vddc vddc 0 {VDD}
Bload vddc 0 I = 50u + 500u*V(PRESET)/{VDD}
Vddb vddb 0 {VDD}
Ibias vddb 0 20u
Bpump 0 VCP I = ({up[0]} + {up[1]}*V(VCTRL))*V(UP)/{VDD} - ({dn[0]} + {dn[1]}*V(VCTRL))*V(DN)/{VDD}
Bpre 0 VCTRL I = V(PRESET)/{VDD}*({pre} + ({low} - {pre})*V(PSEL0)/{VDD}*(1 - V(PSEL1)/{VDD}) + ({high} - {pre})*V(PSEL1)/{VDD} - V(VCTRL))/100
Vm VCP VCTRL 0
R1 VCTRL NC1 6800
C1 NC1 0 64p
C2 VCTRL 0 3.2p
Ileak 0 NC1 {leak}
Vforce vf 0 0.35
Rforce vf VCTRL 1e12
.ic v(VCTRL)=0.35 v(NC1)=0.35
.tran 1p 10n 0 1p"""


def test_cp_currents_iv_levels_and_power(tmp_path):
    values, _ = run(tmp_path, "cp.sp", cp_case())
    assert values["iup_ua"] == pytest.approx(23.55, abs=0.1)  # 20 + 10 x V over 0.35..0.36 V
    assert values["idn_ua"] == pytest.approx(22.22, abs=0.1)  # 24 - 5 x V over 0.36..0.35 V
    assert values["mismatch_pct"] == pytest.approx(100 * (23.55 - 22.22) / 22.885, abs=0.5)
    assert values["dv_up_mv"] > 2 and values["dv_dn_mv"] < -2
    for mv in (0, 350, 700):
        assert values[f"iv_up_{mv}"] == pytest.approx(20 + 10 * mv / 1000, abs=0.01)
        assert values[f"iv_dn_{mv}"] == pytest.approx(24 - 5 * mv / 1000, abs=0.01)
    assert values["vpre_v"] == pytest.approx(0.35, abs=1e-4)
    assert values["vl_v"] == pytest.approx(0.27, abs=1e-4)
    assert values["vh_v"] == pytest.approx(0.43, abs=1e-4)
    assert values["cp_power_uw"] == pytest.approx(50e-6 * VDD * 1e6, rel=1e-3)
    assert values["bias_power_uw"] == pytest.approx(20e-6 * VDD * 1e6, rel=1e-3)
    assert values["preset_power_uw"] == pytest.approx(550e-6 * VDD * 1e6, rel=1e-3)
    assert values["preset_leak_na"] == pytest.approx(0.5, abs=0.01)
    assert values["func_ok"] == 1


@pytest.mark.parametrize("case, message", [
    ({"up": (-20e-6, -10e-6), "dn": (-24e-6, 5e-6)}, "a current has the wrong sign or is missing"),
    ({"up": (-20e-6, -10e-6), "dn": (-24e-6, 5e-6)}, "UP did not charge VCTRL"),
    ({"dn": (22e-6, -5e-6)}, "UP/DN mismatch over 10 % inside the window"),
    ({"taps": (0.35, 0.28, 0.43)}, "a preset level is more than 5 mV off its ratio of VDD"),
    ({"leak": -2e-9}, "the open preset switches leak more than 1 nA"),
])
def test_cp_wrong_pump_or_preset_fails(tmp_path, case, message):
    values, lines = run(tmp_path, "cp.sp", cp_case(**case))
    assert values["func_ok"] == 0
    assert any(message in line for line in lines)


# ---- func_preset: settling of VCTRL and C1's node to the selected tap, the error after it, ripple
def preset_case(tau_v=10e-9, tau_c=12e-9, psel=(0, 0), late_step=0.0, up_pulse=False, tap_time=0.0):
    """VCTRL and C1's node rise exponentially to the tap that PSEL selects, VCTRL with a 0.05 mV
    ripple at 250 MHz; late_step moves VCTRL off the tap from 450 ns on."""
    taps = {(0, 0): "vpre", (1, 0): "vl", (0, 1): "vh"}
    level = {"vpre": 0.35, "vl": 0.27, "vh": 0.43}[taps[psel]]
    up = f"PWL(0 0 200n 0 200.01n {VDD} 200.05n {VDD} 200.06n 0)" if up_pulse else "0"
    return f"""Vpv pv 0 {VDD}
Vpp0 pp0 0 {psel[0]}
Vpp1 pp1 0 {psel[1]}
Vpts pts 0 500n
.subckt taps VSS
Vpre vpre VSS 0.35
Vl vl VSS 0.27
Vh vh VSS 0.43
.ends taps
Xcp 0 taps
Bv VCTRL 0 V = {level}*(1 - exp(-time/{tau_v})) + 50u*sin(6.283185e9/4*time) + {late_step}*(time > 450n)
Bc NC1 0 V = {level}*(1 - exp(-time/{tau_c}))
Vup up 0 {up}
Vdn dn 0 0
.tran 1p 500n 0 0.2n""", level


@pytest.mark.parametrize("tau_v, tau_c, psel", [
    (10e-9, 12e-9, (0, 0)),  # C1's node the later one
    (14e-9, 9e-9, (0, 1)),  # VCTRL the later one, the VH tap
    (8e-9, 6e-9, (1, 0)),  # the VL tap
])
def test_preset_settling_error_and_ripple(tmp_path, tau_v, tau_c, psel):
    circuit, level = preset_case(tau_v, tau_c, psel)
    values, _ = run(tmp_path, "preset.sp", circuit)
    settle = max(tau_v * math.log(level / 2e-3), tau_c * math.log(level / 2e-3))
    assert values["preset_tap_v"] == pytest.approx(level, abs=1e-5)
    assert values["preset_settle_ns"] == pytest.approx(settle * 1e9, abs=0.3)
    assert values["preset_err_mv"] == pytest.approx(level * 1e3 * math.exp(-settle / tau_v), abs=0.1)
    assert values["preset_ripple_mv"] == pytest.approx(0.1, abs=0.005)
    assert values["func_ok"] == 1


@pytest.mark.parametrize("case, message", [
    ({"tau_v": 200e-9}, "VCTRL or C1's node never came within 2 mV of the tap"),
    ({"tau_c": 80e-9}, "less than 100 ns of the window left after settling"),
    ({"late_step": 3e-3}, "VCTRL left the tap by more than 2 mV after settling"),
    ({"up_pulse": True}, "the detector pulsed while its reset was high"),
])
def test_preset_slow_disturbed_or_pulsing_fails(tmp_path, case, message):
    circuit, _ = preset_case(**case)
    values, lines = run(tmp_path, "preset.sp", circuit)
    assert values["func_ok"] == 0
    assert any(message in line for line in lines)
