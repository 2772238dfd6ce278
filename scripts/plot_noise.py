#!/usr/bin/env python3
"""Plot of the noise run: density at va and the charge noise integrated from 100 kHz."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402
import numpy as np  # noqa: E402

from waveforms import read_figure, read_wrdata  # noqa: E402

ELECTRON = 1.602e-19


def integrated_electrons(frequency, density, cf):
    """Charge noise on cf (farads) in electrons rms from the lowest frequency up to each point.

    Each interval is integrated as a power law, as ngspice integrates its noise summary.
    """
    low, high = density[:-1] ** 2, density[1:] ** 2
    ratio = frequency[1:] / frequency[:-1]
    slope = np.log(high / low) / np.log(ratio)
    flat = np.abs(slope + 1) < 1e-9
    exponent = np.where(flat, 1.0, slope + 1)
    segment = np.where(flat, low * frequency[:-1] * np.log(ratio),
                       low * frequency[:-1] * (ratio ** exponent - 1) / exponent)
    return np.sqrt(np.concatenate(([0.0], np.cumsum(segment)))) * cf / ELECTRON


def main(run_dir, output, view):
    trace = read_wrdata(os.path.join(run_dir, "noise.dat"), ["density"])
    frequency = trace["time"]
    density = trace["density"]
    # the feedback capacitance that the noise bench measured and used for qn_e
    cf = read_figure(os.path.join(run_dir, "run.log"), "cf_ff") * 1e-15
    charge = integrated_electrons(frequency, density, cf)

    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=80)
    axes[0].loglog(frequency, density * 1e9)
    axes[0].set_yticks([1, 2, 5, 10, 20, 50])
    axes[0].yaxis.set_major_formatter(ticker.ScalarFormatter())
    axes[0].yaxis.set_minor_formatter(ticker.NullFormatter())
    axes[0].set_ylabel("va (nV/√Hz)")
    axes[1].semilogx(frequency, charge)
    axes[1].set_ylabel("integrated (e- rms)")
    axes[1].set_xlabel("frequency (Hz)")
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"noise at va, no packet events, {view}, tt: {charge[-1]:.0f} e- rms", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_noise.py RUN_FOLDER OUTPUT.png [schematic|extracted core]")
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else "schematic")
