#!/usr/bin/env python3
"""Packet discontinuity and settling of the step bench.

x = m + lambda is sampled at every clock after ready. Across a clock that holds a count step,
the increment of x is compared with the mean of the increments just before and just after it,
so the photodiode current and any dark current drop out. The figure is the worst such step of
the up instance and of the down instance, in percent of a packet.

The settling residual is read on s against vmid when the dump switch that joins the packet to
s opens, less the value that s has settled to at the next sample instant. A packet leaves
Cp·(s - vmid) on Cp when it is cut off, so that difference is the part of the packet's charge
still untransferred, in packets once divided by Vs. The photocurrent's tracking error on s is
the same at both instants and drops out.
"""
import os

import numpy as np

from olf_clocks import read_clocks
from waveforms import SAMPLE_BEFORE_EDGE, edges, print_flagged, read_wrdata, run_folder, sample_clocks, sample_instants

COLUMNS = ["clk", "va", "vmid", "vs", "ready"] + [f"count{bit}" for bit in range(10)]
SETTLE_COLUMNS = ["clk", "ready", "vdda", "gate", "gate_b", "s", "vs"]
CLOCKS = 6
# s is read this long before the switch's gate crosses half the rail, ahead of the clock
# edge's feedthrough into s; the loop has had 2 ns less to settle there, so the figure errs high
SETTLE_LEAD = 2e-9
# the nmos and pmos gates of one switch move within this of each other
GATE_PAIR = 5e-9


def step_errors(count, residue, sign):
    """Increment of x across each step of the given sign whose neighbouring clocks hold no
    step, less the mean of the neighbouring increments, in packets."""
    x = count + residue
    increments = np.diff(x)
    counted = np.diff(count)
    if np.any((counted != 0) & (counted != sign)):
        raise ValueError(f"count stepped by {counted[counted != 0]}, expected only {sign}")
    steps = [index for index in np.nonzero(counted)[0]
             if 0 < index < len(increments) - 1 and counted[index - 1] == 0 and counted[index + 1] == 0]
    if not steps:
        raise ValueError(f"no count step with a clean neighbouring clock on both sides in {counted}")
    return [increments[index] - (increments[index - 1] + increments[index + 1]) / 2 for index in steps]


def largest(values):
    """The value of largest magnitude, with its sign; the first of equal ones."""
    values = list(values)
    if not values:
        raise ValueError("no value to choose from")
    return max(values, key=abs)


def signed_discontinuity(count, residue, sign):
    """The step error of largest magnitude, signed, in packets."""
    return largest(step_errors(count, residue, sign))


def discontinuity(count, residue, sign):
    """Worst |increment across a step - mean of its neighbours| in packets."""
    return abs(signed_discontinuity(count, residue, sign))


def worst_disc(up, down):
    """The worse of the two instances, in percent of a packet."""
    return 100 * max(abs(up), abs(down))


def worse_signed(up, down):
    """The signed figure of whichever instance has the larger magnitude, in percent."""
    return 100 * largest([up, down])


def openings(trace):
    """Instants at which the dump switch opens: the earlier of its nmos gate falling and its
    pmos gate rising through half the rail."""
    time = trace["time"]
    rail = np.median(trace["vdda"])
    if not rail > 0:
        raise ValueError(f"supply reads {rail} V")
    falling = edges(time, trace["gate"], rail / 2, rising=False)
    rising = edges(time, trace["gate_b"], rail / 2, rising=True)
    if len(falling) != len(rising):
        raise ValueError(f"{len(falling)} nmos gate edges against {len(rising)} pmos gate edges")
    if np.any(np.abs(falling - rising) > GATE_PAIR):
        raise ValueError("the two gates of the switch do not move together")
    return np.minimum(falling, rising)


def settling(trace, clocks):
    """Residual on s at each opening of the dump switch between the first and the last sample
    instant, less s at the next sample instant, in packets."""
    instants = sample_instants(trace, clocks)
    time = trace["time"]
    residuals = []
    for opened in openings(trace):
        if not instants[0] < opened < instants[-1]:
            continue
        settled = instants[instants > opened][0]
        unsettled = np.interp(opened - SETTLE_LEAD, time, trace["s"]) - np.interp(settled, time, trace["s"])
        residuals.append(unsettled / np.interp(settled, time, trace["vs"]))
    if not residuals:
        raise ValueError("no dump between the first and the last sample instant")
    return largest(residuals)


def instance(path, sign):
    trace = read_wrdata(path, COLUMNS)
    sampled = sample_clocks(trace, CLOCKS, ["va", "vmid", "vs"])
    return signed_discontinuity(sampled["count"], sampled["residue"], sign)


def instance_settling(path):
    return settling(read_wrdata(path, SETTLE_COLUMNS), CLOCKS)


def main(run_dir):
    up = instance(os.path.join(run_dir, "step_up.dat"), +1)
    down = instance(os.path.join(run_dir, "step_dn.dat"), -1)
    settle_up = instance_settling(os.path.join(run_dir, "settle_up.dat"))
    settle_down = instance_settling(os.path.join(run_dir, "settle_dn.dat"))
    print(f"disc_up_pct = {100 * abs(up):.4f}")
    print(f"disc_dn_pct = {100 * abs(down):.4f}")
    print(f"disc_pct = {worst_disc(up, down):.4f}")
    print(f"disc_up_signed_pct = {100 * up:.4f}")
    print(f"disc_dn_signed_pct = {100 * down:.4f}")
    print(f"disc_signed_pct = {worse_signed(up, down):.4f}")
    print(f"settle_up_pct = {100 * settle_up:.6f}")
    print(f"settle_dn_pct = {100 * settle_down:.6f}")
    print(f"settle_pct = {100 * max(abs(settle_up), abs(settle_down)):.6f}")
    olf_up = read_clocks(os.path.join(run_dir, "olf_up.dat"))
    olf_down = read_clocks(os.path.join(run_dir, "olf_dn.dat"))
    print_flagged("olf_up", olf_up)
    print_flagged("olf_dn", olf_down)
    print(f"olf_clocks = {len(olf_up) + len(olf_down)}")


if __name__ == "__main__":
    main(run_folder("step_figures"))
