"""Plot the loop bench's lock transient: phase error (transistors and model) and VCTRL per
reference cycle, from the loop_cycles.csv that the loop bench writes. Usage: CSV PNG."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

TREF = 4e-9


def main(source, target):
    data = np.genfromtxt(source, delimiter=",", names=True)
    if data.size < 2:
        raise SystemExit(f"{source}: no cycles to plot")
    t = (data["t_ref_s"] - data["t_ref_s"][0]) * 1e9
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=90)
    top.plot(t, data["err_s"] / TREF * 100, "o-", ms=2.5, lw=1, label="transistors (schematic)")
    top.plot(t, data["plant_err_s"] / TREF * 100, "--", lw=1, label="sampled model (plant) from the run's start")
    top.axhspan(-2, 2, color="0.9", zorder=0, label="lock rows' limit, +-2 %")
    top.set_ylabel("phase error, % of Tref")
    top.legend(fontsize=7)
    top.set_title("Pennant-clock lock transient at 4.0 GHz (N = 16), 10 % phase step, whole loop", fontsize=9)
    bottom.plot(t, data["vctrl_v"] * 1000, "-", lw=1)
    bottom.set_ylabel("VCTRL at REF edges, mV")
    bottom.set_xlabel("time after the first REF edge, ns")
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
