#!/usr/bin/env python3
"""The ramp's x = m + λ from the transistors and from the model, and their difference."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(comparison, output, title):
    data = np.genfromtxt(comparison, delimiter=",", names=True)
    if data.size < 2:
        sys.exit(f"plot_model: {comparison} holds no clocks")
    time_us = (data["time_s"] - data["time_s"][0]) * 1e6
    transistors = data["count_transistors"] + data["residue_transistors"]
    model = data["count_model"] + data["residue_model"]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(9, 5.5), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(time_us, transistors, "o", markersize=3, label="transistors, x = m + λ")
    upper.plot(time_us, model, linewidth=1.0, label="model, x = m + λ")
    upper.step(time_us, data["count_transistors"], where="post", linewidth=0.8, label="count m")
    upper.set_ylabel("x (packets)")
    upper.legend(fontsize=8)
    upper.grid(True, linewidth=0.3)
    lower.plot(time_us, 100 * (model - transistors), linewidth=1.0)
    lower.set_ylabel("model less transistors\n(% of a packet)")
    lower.set_xlabel("time from the first residue sample (us)")
    lower.grid(True, linewidth=0.3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_model.py COMPARISON_CSV OUTPUT_PNG TITLE")
    main(*sys.argv[1:])
