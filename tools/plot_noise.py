"""Plot the noise bench's phase noise by source (estimate) from its noise_spectra.csv. Usage: CSV PNG."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {"vco": "oscillator (ISF, .noise)", "coupling": "N-path coupling path", "nb_filter_r": "NB filters' resistors",
          "vlb_filter_r": "VLB filter's resistor", "dac_bias": "DAC and bias (VLB)", "pump": "charge pump", "r1": "R1",
          "reference": "reference (assumed floor)", "divider_pfd": "divider and detector (est.)",
          "buffer": "output buffer (est.)"}


def main(source, target):
    data = np.genfromtxt(source, delimiter=",", names=True, skip_header=1)
    if data.size < 2:
        raise SystemExit(f"{source}: no spectrum to plot")
    f = data["f_hz"]
    fig, axis = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    axis.semilogx(f, data["l_vco_free_dbc"], ":", color="0.4", lw=1, label="oscillator, free-running")
    sources = [name[2:-4] for name in data.dtype.names if name.startswith("l_") and name not in ("l_vco_free_dbc", "l_total_dbc")]
    unknown = [key for key in sources if key not in LABELS]
    if unknown or not sources:
        raise SystemExit(f"{source}: sources {unknown or 'none'} have no label")
    for key in sources:
        axis.semilogx(f, data[f"l_{key}_dbc"], lw=1, label=LABELS[key])
    axis.semilogx(f, data["l_total_dbc"], "k", lw=2, label="total, in the loop")
    axis.set_xlim(f[0], f[-1])
    axis.set_ylim(max(np.min(data["l_total_dbc"]) - 40, -180), np.max(data["l_vco_free_dbc"]) + 5)
    axis.set_xlabel("offset from 4.0 GHz, Hz")
    axis.set_ylabel("L(f), dBc/Hz")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=6.5, loc="lower left")
    axis.set_title("Pennant-clock phase noise by source (estimate)", fontsize=9)
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
