"""Writes tests/cases/model_{nominal,slow,fast,ramp,ff_hot}.json from the block figures typed in below."""

import json
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# func_vco, tt/25 C, DAC 40 uA: f (GHz) of bands 0..7 at VCTRL 0.20, 0.35, 0.50 V (doc/notes/vco.md)
TT_BANDS = [[4.851, 5.379, 5.933], [4.398, 4.876, 5.379], [3.937, 4.365, 4.817], [3.584, 3.975, 4.388],
            [3.151, 3.496, 3.862], [2.864, 3.177, 3.509], [2.580, 2.862, 3.160], [2.353, 2.610, 2.882]]
# func_vco corner ends, bands 0 and 7 (the 0.35 V point is the mean of its two runs)
SS_ENDS = {0: [4.107, 4.4285, 4.762], 7: [1.941, 2.0975, 2.260]}
FF_ENDS = {0: [5.841, 6.751, 7.699], 7: [2.927, 3.372, 3.837]}
# func_vcocell, band 3, tt: one ring's f (GHz) over 0..VDD, the tuning curve's shape
CELL_V = [0, 0.1, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7]
CELL_F = [3.424, 3.556, 3.716, 3.829, 3.970, 4.126, 4.282, 4.427, 4.554, 4.756, 4.898]
# func_vco, band 3, 0.35 V, tt: f (GHz) at I_DAC 24, 32, 40, 48, 56 uA, codes 0, 32, 64, 96, 128
DAC_F = [3.504, 3.746, 3.965, 4.163, 4.339]
# the DAC law those ratios were measured under (the first dac7, linear): I_DAC of every code in uA
IDAC_FIRST = [24.0 + 0.25 * code for code in range(128)]
# func_cp: UP and DN (uA) at VCTRL 0.20, 0.35, 0.50 V, ICP code 3 (doc/notes/pump.md)
PUMP = {"tt": ([23.54, 22.98, 21.36], [23.46, 22.93, 21.52]),
        "ss": ([19.36, 18.59, 15.88], [19.31, 18.61, 16.87]),
        "ff": ([30.85, 30.32, 29.00], [30.68, 30.25, 28.99])}
CORNERS = {"nominal": ("tt", 0.7, 25.0, 1.0, 1.0), "slow": ("ss", 0.665, 125.0, 1.2, 1.1),
           "fast": ("ff", 0.735, -40.0, 0.8, 0.9)}
# func_pfd: reset width (ps), the mean of the corner's range (doc/notes/pump.md)
RESET_PS = {"tt": 30.0, "ss": 39.5, "ff": 23.4}
WINDOW = [0.2, 0.35, 0.5]

DERIVED_VCO = ("VCO below 0.20 V and above 0.50 V: no run of the whole VCO covers it; each band's "
               "0.20 V (0.50 V) figure is carried to 0 and 0.1 V (0.6 V and VDD) by the ratios of the "
               "func_vcocell tuning curve (band 3, tt) to its own 0.20 V (0.50 V) point.")
DERIVED_PUMP = ("Pump outside 0.20..0.50 V: not run; UP is taken to fall linearly from its 0.50 V figure "
                "to zero at VDD and DN from its 0.20 V figure to zero at 0 V (a source losing its "
                "headroom), each held at its window-edge figure toward the other rail.")
# vco bench, tt, -40 and 125 C, DAC 64: f (GHz) of bands 0..7 at VCTRL 0.20, 0.35, 0.50 V, with
# the VCO's second cut (doc/notes/vco.md, tuning table)
TT_COLD = [[5.191, 5.777, 6.292], [4.536, 5.043, 5.494], [3.963, 4.403, 4.799], [3.449, 3.834, 4.178],
           [3.018, 3.353, 3.653], [2.637, 2.931, 3.193], [2.302, 2.560, 2.788], [2.006, 2.232, 2.440]]
TT_HOT = [[5.244, 5.783, 6.285], [4.586, 5.055, 5.496], [4.013, 4.425, 4.813], [3.494, 3.853, 4.192],
          [3.071, 3.387, 3.686], [2.678, 2.955, 3.218], [2.338, 2.580, 2.812], [2.030, 2.242, 2.431]]
# func_vco, band 3, 0.35 V, tt, second cut: f (GHz) at I_DAC 24, 40, 56 uA (codes 0, 64, 128)
DAC_F_SECOND = [3.254, 3.801, 4.254]
RAMP_TEMPS = (-40.0, 125.0)
DERIVED_RAMP = ("Ramp case: the VCO's second cut at tt (vco bench, -40 and 125 C), with the first cut's "
                "pump, filter and detector figures at 25 C taken at both ends (not run there); the DAC "
                "ratio is the second cut's tt figure at band 3 and 0.35 V, taken for every band and both "
                "temperatures.")
DERIVED_DAC = ("DAC: the ratio f(code)/f(64) is the tt figure at band 3 and 0.35 V, taken for every "
               "band, temperature and corner (no other run of it).")

# model bench at ff (build/gaincal/ff1), 125 C, schematic tables: f (GHz) of bands 0..7 at DAC 64
# and VCTRL 0, 0.2, VL, VPRE, VH, 0.5 V and VDD; the DAC's f(code)/f(64) at codes 0, 32, 64, 96,
# 127; the pump's UP and DN (uA, code 3) at every fourth of its 30 levels from 0 to VDD; ICP ratios
FF_HOT_BANDS = [[6.7197, 7.2277, 7.6080, 8.0411, 8.4490, 8.6566, 9.1978],
                [5.9508, 6.4006, 6.7374, 7.1210, 7.4822, 7.6661, 8.1453],
                [5.2355, 5.6313, 5.9276, 6.2651, 6.5829, 6.7447, 7.1663],
                [4.6250, 4.9747, 5.2364, 5.5345, 5.8153, 5.9582, 6.3307],
                [4.0457, 4.3515, 4.5805, 4.8413, 5.0869, 5.2118, 5.5377],
                [3.5630, 3.8323, 4.0339, 4.2636, 4.4799, 4.5900, 4.8769],
                [3.1424, 3.3800, 3.5578, 3.7604, 3.9512, 4.0482, 4.3013],
                [2.7619, 2.9707, 3.1270, 3.3050, 3.4727, 3.5580, 3.7804]]
FF_HOT_DAC_CODES = [0, 32, 64, 96, 127]
FF_HOT_DAC = [0.8232, 0.9155, 1.0, 1.0782, 1.1491]
FF_HOT_PUMP_STEPS = [0, 4, 8, 12, 16, 20, 24, 26, 28, 29]  # of 29 steps over 0..VDD
FF_HOT_UP = [35.86, 30.19, 30.03, 30.39, 30.14, 28.42, 22.18, 13.73, -1.87, -12.85]
FF_HOT_DN = [-9.47, 25.73, 30.77, 30.17, 28.71, 26.98, 26.31, 27.21, 30.27, 32.93]
FF_HOT_ICP = [0.6196, 0.7484, 0.8747, 1.0, 1.1222, 1.2431, 1.3607, 1.4768]


def cell_ratio(v):
    return np.interp(v, CELL_V, CELL_F)


def extend(points, vdd):
    """Levels 0, 0.1, 0.2, 0.35, 0.5, 0.6, VDD (and 0.7 where VDD is above it) from f at 0.2/0.35/0.5."""
    low, mid, high = points
    levels = [0.0, 0.1, 0.2, 0.35, 0.5, 0.6] + ([0.7] if vdd > 0.7 + 1e-9 else []) + [vdd]
    out = []
    for v in levels:
        if v < 0.2:
            out.append(low * cell_ratio(v) / cell_ratio(0.2))
        elif v > 0.5:
            out.append(high * cell_ratio(min(v, 0.7)) / cell_ratio(0.5))
        else:
            out.append(float(np.interp(v, WINDOW, points)) if v not in WINDOW else points[WINDOW.index(v)])
    if vdd > 0.7:  # the cell curve ends at 0.7 V: carry its last slope to VDD
        slope = out[-2] - out[-3]
        out[-1] = out[-2] + slope * (vdd - 0.7) / 0.1
    return levels, [f * 1e9 for f in out]


def bands(corner):
    """f at 0.2/0.35/0.5 V of every band: tt as measured; ss and ff measured at bands 0 and 7, the
    bands between scaled from tt by the end bands' ratios to tt, geometric in band index."""
    if corner == "tt":
        return TT_BANDS, []
    ends = SS_ENDS if corner == "ss" else FF_ENDS
    r0 = np.array(ends[0]) / np.array(TT_BANDS[0])
    r7 = np.array(ends[7]) / np.array(TT_BANDS[7])
    table = []
    for band in range(8):
        if band in ends:
            table.append(ends[band])
        else:
            ratio = r0 ** (1 - band / 7) * r7 ** (band / 7)
            table.append((np.array(TT_BANDS[band]) * ratio).tolist())
    note = (f"Bands 1..6 at {corner}: not run; each is the tt figure times the {corner}/tt ratio of bands 0 "
            f"and 7 at the same VCTRL, interpolated geometrically in band index.")
    return table, [note]


def pump_table(corner, vdd):
    up, dn = PUMP[corner]
    levels = [0.0, 0.2, 0.35, 0.5, vdd]
    return levels, [u * 1e-6 for u in [up[0], *up, 0.0]], [d * 1e-6 for d in [0.0, *dn, dn[-1]]]


def case(name):
    corner, vdd, temp, rscale, cscale = CORNERS[name]
    table, notes = bands(corner)
    vco = [extend(row, vdd) for row in table]
    levels = vco[0][0]
    pump_v, up, dn = pump_table(corner, vdd)
    ratio = (np.array(DAC_F) / DAC_F[2]).tolist()
    source = {
        "vco": f"func_vco at {corner} (signoff sim signoff/pennant.toml func_vco --corner {corner}), doc/notes/vco.md"
               + "; shape outside the window from func_vcocell at tt",
        "dac": "func_vco at tt, band 3, 0.35 V, I_DAC 24..56 uA (doc/notes/vco.md)",
        "pump": f"func_cp at {corner}, ICP code 3, VCTRL 0.20/0.35/0.50 V (doc/notes/pump.md)",
        "detector": f"func_pfd at {corner}, reset width (doc/notes/pump.md)",
        "filter": f"ip/lf.sp's values with rscale {rscale} and cscale {cscale} of corner {corner}",
    }
    derived = [*notes, DERIVED_VCO, DERIVED_PUMP, DERIVED_DAC,
               f"Preset resistance: 700 ohm x rscale (the agreed ladder and switches, about 45 ns with C1 at tt), "
               f"not a measured figure."]
    return {
        "name": name, "source": source, "derived": derived,
        "vdd_v": vdd, "temps_c": [temp],
        "vco_vctrl_v": levels, "vco_hz": [[row[1] for row in vco]],
        "dac_ref": 64, "dac_codes": [0, 32, 64, 96, 128], "dac_ratio": [ratio],
        "pump_code": 3, "pump_vctrl_v": pump_v, "pump_up_a": [up], "pump_dn_a": [dn],
        "r1_ohm": 6.8e3 * rscale, "c1_f": 64e-12 * cscale, "c2_f": 3.2e-12 * cscale,
        "preset_ohm": 700.0 * rscale,
        "taps": {"vpre": 0.5, "vl": 0.27 / 0.7, "vh": 0.43 / 0.7},
        "hysteresis_v": 0.010 * vdd / 0.7, "pfd_reset_s": RESET_PS[corner] * 1e-12, "fref_hz": 250e6, "idac_ua": IDAC_FIRST,
    }


def ramp_case():
    """tt at -40 and 125 C with the VCO's second cut, for the temperature ramp around the logic."""
    values = case("nominal")
    values["name"] = "ramp"
    values["temps_c"] = list(RAMP_TEMPS)
    values["vco_hz"] = [[extend(row, 0.7)[1] for row in table] for table in (TT_COLD, TT_HOT)]
    values["dac_codes"] = [0, 64, 128]
    values["dac_ratio"] = [(np.array(DAC_F_SECOND) / DAC_F_SECOND[1]).tolist()] * 2
    for key in ("pump_up_a", "pump_dn_a"):
        values[key] = values[key] * 2
    values["source"]["vco"] = ("vco bench at tt, -40 and 125 C (signoff sim signoff/pennant.toml vco --corner tt "
                               "--at temp=-40, --at temp=125), doc/notes/vco.md; shape outside the window from "
                               "func_vcocell at tt")
    values["source"]["dac"] = "func_vco at tt, band 3, 0.35 V, I_DAC 24/40/56 uA, second cut (doc/notes/vco.md)"
    values["derived"] = [DERIVED_RAMP] + [line for line in values["derived"] if not line.startswith("DAC:")]
    return values


def ff_hot_case():
    """ff at 125 C from the model bench's tables, where the bands leave gaps inside VL..VH at DAC 64."""
    vdd = 0.735
    return {
        "name": "ff_hot",
        "source": {"vco": "model bench at ff (build/gaincal/ff1, schematic), vco_t125",
                   "dac": "model bench at ff (build/gaincal/ff1), dac_vlb_t125 and vco_t125",
                   "pump": "model bench at ff (build/gaincal/ff1), pump_t125, code 3 and every code at VPRE",
                   "filter": "lf's R1, C1, C2 at ff as in build/gaincal/ff1"},
        "derived": ["Typed in from build/gaincal/ff1's tables.json at 125 C: the pump at every fourth of its "
                    "levels and the DAC at five of its codes; the bench's own notes on band shape, DAC ratio, "
                    "preset resistance, detector reset and hysteresis hold here too."],
        "vdd_v": vdd, "temps_c": [125.0],
        "vco_vctrl_v": [0.0, 0.2, 0.3857142857142858 * vdd, 0.5 * vdd, 0.6142857142857143 * vdd, 0.5, vdd],
        "vco_hz": [[[f * 1e9 for f in band] for band in FF_HOT_BANDS]],
        "dac_ref": 64, "dac_codes": FF_HOT_DAC_CODES, "dac_ratio": [FF_HOT_DAC],
        "pump_code": 3, "pump_vctrl_v": [vdd * k / 29 for k in FF_HOT_PUMP_STEPS],
        "pump_up_a": [[i * 1e-6 for i in FF_HOT_UP]], "pump_dn_a": [[i * 1e-6 for i in FF_HOT_DN]],
        "icp_ratio": [FF_HOT_ICP],
        "r1_ohm": 5440.0, "c1_f": 57.6e-12, "c2_f": 2.88e-12, "preset_ohm": 560.0,
        "taps": {"vpre": 0.5, "vl": 0.27 / 0.7, "vh": 0.43 / 0.7},
        "hysteresis_v": 0.010, "pfd_reset_s": 30e-12, "fref_hz": 250e6, "idac_ua": IDAC_FIRST,
    }


def main():
    for name in CORNERS:
        values = case(name)
        values["derived"].insert(0, "Generated by tests/cases/model_cases.py from the figures typed in it.")
        (HERE / f"model_{name}.json").write_text(json.dumps(values, indent=1) + "\n")
    values = ramp_case()
    values["derived"].insert(0, "Generated by tests/cases/model_cases.py from the figures typed in it.")
    (HERE / "model_ramp.json").write_text(json.dumps(values, indent=1) + "\n")
    values = ff_hot_case()
    values["derived"].insert(0, "Generated by tests/cases/model_cases.py from the figures typed in it.")
    (HERE / "model_ff_hot.json").write_text(json.dumps(values, indent=1) + "\n")


if __name__ == "__main__":
    main()
