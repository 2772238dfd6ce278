#!/usr/bin/env python3
"""Plot of the ramp run: va, the count and x = m + lambda at every clock."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ramp_figures import COLUMNS, CLOCKS  # noqa: E402
from waveforms import read_wrdata, sample_clocks  # noqa: E402


def main(run_dir, output, netlist):
    trace = read_wrdata(os.path.join(run_dir, "ramp.dat"), COLUMNS)
    sampled = sample_clocks(trace, CLOCKS, ["va", "vmid", "vs", "charge"])
    x = sampled["count"] - sampled["count"][0] + sampled["residue"] - sampled["residue"][0]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.6), dpi=80)
    axes[0].plot(trace["time"] * 1e6, trace["va"], linewidth=0.6)
    axes[0].set_ylabel("va (V)")
    axes[1].step(sampled["time"] * 1e6, sampled["count"], where="post")
    axes[1].set_ylabel("count m")
    axes[2].plot(sampled["time"] * 1e6, x, ".", markersize=3)
    axes[2].set_ylabel("x = m + λ - λ0")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"ramp 0 to 60 nA over 100 clocks, {netlist}, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_ramp.py RUN_FOLDER OUTPUT.png NETLIST_LABEL")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
