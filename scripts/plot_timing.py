#!/usr/bin/env python3
"""Plot of the phases run: clock, packet phases and strobe over an up dump and a down dump."""
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from waveforms import SAMPLE_BEFORE_EDGE, edges, read_wrdata  # noqa: E402

SIGNALS = ["clk", "p_pre", "p_as", "p_am", "p_bm", "p_bs", "strobe"]
MARGIN = 50e-9


def span(trace, half):
    """From before the clock that holds the first up dump to after the first down dump."""
    time = trace["time"]
    clock_rising = edges(time, trace["clk"], half, rising=True)
    clock_falling = edges(time, trace["clk"], half, rising=False)
    up_dump = edges(time, trace["p_as"], half, rising=True)
    down_end = edges(time, trace["p_am"], half, rising=False)
    if len(up_dump) == 0 or len(down_end) == 0:
        raise ValueError("the run holds no up dump or no down dump")
    before = clock_rising[clock_rising < up_dump[0]]
    after = clock_falling[clock_falling > down_end[down_end > up_dump[0]][0]]
    if len(before) == 0 or len(after) == 0:
        raise ValueError("no clock edge around the dumps")
    return before[-1] - MARGIN, after[0] + MARGIN


# the bench's own control block, 10 ps over 5.2 us, would write over 100 MB; this one keeps the
# first three clocks on a 0.1 ns grid
CONTROL = """.control
set num_threads=1
tran 0.1n 3000n 0 0.2n
linearize v(clk) v(p_pre) v(p_as) v(p_am) v(p_bm) v(p_bs) v(strobe)
wrdata phases.dat v(clk) v(p_pre) v(p_as) v(p_am) v(p_bm) v(p_bs) v(strobe)
.endc
"""


def rerun(run_dir):
    """The phases run's deck, as signoff composed it, again with the short control block."""
    with open(os.path.join(run_dir, "run.sp")) as handle:
        deck = handle.read()
    deck, count = re.subn(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n", CONTROL, deck)
    if count != 1:
        sys.exit(f"plot_timing: {run_dir}/run.sp holds no single control block")
    cells = os.path.abspath(os.path.join(run_dir, "cells.spice"))
    deck, count = re.subn(r"(?im)^\.include\s+cells\.spice\s*$", f".include {cells}", deck)
    if count != 1:
        sys.exit(f"plot_timing: {run_dir}/run.sp does not include cells.spice once")
    folder = os.path.join(run_dir, "timing")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"plot_timing: ngspice failed, see {folder}/run.log")
    return folder


def main(run_dir, output, netlist):
    trace = read_wrdata(os.path.join(rerun(run_dir), "phases.dat"), SIGNALS)
    # supply from the clock's high level, as the deck writes no supply
    high = trace["clk"] > 0.5 * np.max(trace["clk"])
    vdd = float(np.median(trace["clk"][high]))
    half = vdd / 2
    start, end = span(trace, half)
    inside = (trace["time"] >= start) & (trace["time"] <= end)
    time_ns = trace["time"][inside] * 1e9

    # residue sample instants and strobe edges inside the span
    falling = edges(trace["time"], trace["clk"], half, rising=False)
    falling = falling[(falling > start) & (falling < end)]
    samples_ns = (falling - SAMPLE_BEFORE_EDGE) * 1e9
    strobe_rising = edges(trace["time"], trace["strobe"], half, rising=True)
    strobe_rising = strobe_rising[(strobe_rising > start) & (strobe_rising < end)] * 1e9
    clock_rising = edges(trace["time"], trace["clk"], half, rising=True)
    clock_rising = clock_rising[(clock_rising > start) & (clock_rising < end)] * 1e9

    figure, axes = plt.subplots(len(SIGNALS), 1, sharex=True, figsize=(9, 6), dpi=100)
    for axis, name in zip(axes, SIGNALS):
        axis.plot(time_ns, trace[name][inside], linewidth=0.8, color="tab:blue")
        axis.set_ylim(-0.25 * vdd, 1.35 * vdd)
        axis.set_yticks([0, vdd])
        axis.set_yticklabels(["0", f"{vdd:.1f}"], fontsize=7)
        axis.set_ylabel(name, rotation=0, ha="right", va="center", fontsize=9)
        axis.grid(True, axis="x", linewidth=0.3)
        for instant in samples_ns:
            axis.axvline(instant, color="tab:red", linestyle="--", linewidth=0.7)
        for instant in strobe_rising:
            axis.axvline(instant, color="tab:green", linestyle=":", linewidth=0.7)

    # labels of the dumps and markers
    labels = {"p_as": ("up dump", trace["p_as"]), "p_am": ("down dump", trace["p_am"])}
    for axis, name in zip(axes, SIGNALS):
        if name in labels:
            text, signal = labels[name]
            rise = edges(trace["time"], signal, half, rising=True) * 1e9
            rise = rise[(rise > start * 1e9) & (rise < end * 1e9)]
            if len(rise):
                edge = falling[falling * 1e9 < rise[0]] * 1e9
                if len(edge):
                    text += f", fall + {rise[0] - edge[-1]:.0f} ns"
                axis.text(rise[0] + 8, 0.55 * vdd, text, fontsize=7, va="center")
    for instant in samples_ns:
        axes[0].annotate("λ sampled, fall - 5 ns", xy=(instant, 1.1 * vdd),
                         xytext=(instant - 12, 1.1 * vdd), ha="right", va="center",
                         fontsize=7, color="tab:red")
    if len(strobe_rising) and len(clock_rising):
        delay = strobe_rising[0] - clock_rising[clock_rising < strobe_rising[0]][-1]
        axes[-1].annotate(f"strobe, rise + {delay:.0f} ns", xy=(strobe_rising[0], 0.55 * vdd),
                          xytext=(strobe_rising[0] + 12, 0.55 * vdd), va="center",
                          fontsize=7, color="tab:green")

    axes[-1].set_xlim(time_ns[0], time_ns[-1])
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle(f"phases bench, {netlist}, tt: up dump, down dump, strobe and residue sample",
                    fontsize=10)
    figure.tight_layout(h_pad=0.2)
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_timing.py RUN_FOLDER OUTPUT.png NETLIST_LABEL")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
