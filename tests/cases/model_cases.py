"""Writes tests/cases/model_{nominal,slow,fast}.json from the first-cut block figures typed in below."""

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
DERIVED_DAC = ("DAC: the ratio f(code)/f(64) is the tt figure at band 3 and 0.35 V, taken for every "
               "band, temperature and corner (no other run of it).")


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
        "hysteresis_v": 0.010 * vdd / 0.7, "pfd_reset_s": RESET_PS[corner] * 1e-12, "fref_hz": 250e6, "idac_ua": [24.0, 0.25],
    }


def main():
    for name in CORNERS:
        values = case(name)
        values["derived"].insert(0, "Generated by tests/cases/model_cases.py from the figures typed in it.")
        (HERE / f"model_{name}.json").write_text(json.dumps(values, indent=1) + "\n")


if __name__ == "__main__":
    main()
