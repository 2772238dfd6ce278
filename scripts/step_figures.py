#!/usr/bin/env python3
"""Packet discontinuity of the step bench.

x = m + lambda is sampled at every clock after ready. Across a clock that holds a count step,
the increment of x is compared with the mean of the increments just before and just after it,
so the photodiode current and any dark current drop out. The figure is the worst such step of
the up instance and of the down instance, in percent of a packet.
"""
import os

import numpy as np

from waveforms import read_wrdata, run_folder, sample_clocks

COLUMNS = ["clk", "va", "vmid", "vs", "ready"] + [f"count{bit}" for bit in range(10)]
CLOCKS = 6


def discontinuity(count, residue, sign):
    """Worst |increment across a step - mean of its neighbours| in packets, over the steps of
    the given sign whose neighbouring clocks hold no step."""
    x = count + residue
    increments = np.diff(x)
    counted = np.diff(count)
    if np.any((counted != 0) & (counted != sign)):
        raise ValueError(f"count stepped by {counted[counted != 0]}, expected only {sign}")
    steps = [index for index in np.nonzero(counted)[0]
             if 0 < index < len(increments) - 1 and counted[index - 1] == 0 and counted[index + 1] == 0]
    if not steps:
        raise ValueError(f"no count step with a clean neighbouring clock on both sides in {counted}")
    return max(abs(increments[index] - (increments[index - 1] + increments[index + 1]) / 2)
               for index in steps)


def worst_disc(up, down):
    """The worse of the two instances, in percent of a packet."""
    return 100 * max(up, down)


def instance(path, sign):
    trace = read_wrdata(path, COLUMNS)
    sampled = sample_clocks(trace, CLOCKS, ["va", "vmid", "vs"])
    return discontinuity(sampled["count"], sampled["residue"], sign)


def main(run_dir):
    up = instance(os.path.join(run_dir, "step_up.dat"), +1)
    down = instance(os.path.join(run_dir, "step_dn.dat"), -1)
    print(f"disc_up_pct = {100 * up:.4f}")
    print(f"disc_dn_pct = {100 * down:.4f}")
    print(f"disc_pct = {worst_disc(up, down):.4f}")


if __name__ == "__main__":
    main(run_folder("step_figures"))
