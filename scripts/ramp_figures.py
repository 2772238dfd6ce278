#!/usr/bin/env python3
"""Count check of the ramp bench.

At every clock the residue is sampled 5 ns before the falling edge, with the count as it
stood before that edge. A clock is miscounted when the count since ready differs from
round(Q / (Cf Vs) - (lambda - lambda0)), Q being the charge that the photodiode (source and
junction) has taken from the summing node since the first sample. A dead comparator or a
leak inside the core therefore shows up, where a clock-by-clock check would not see it.
"""
import os

import numpy as np

from waveforms import read_figure, read_wrdata, run_folder, sample_clocks

COLUMNS = ["clk", "va", "vmid", "vs", "charge", "ready", "ovf"] + [f"count{bit}" for bit in range(10)]
CLOCKS = 100


def miscount(sampled, cf):
    """Clocks whose count since the first sample disagrees with the charge, and the same per step."""
    packet = cf * np.mean(sampled["vs"])
    count = sampled["count"] - sampled["count"][0]
    expected = np.rint((sampled["charge"] - sampled["charge"][0]) / packet
                       - (sampled["residue"] - sampled["residue"][0])).astype(int)
    total_misses = int(np.count_nonzero(count[1:] != expected[1:]))
    step = np.diff(sampled["count"])
    expected_step = np.rint(np.diff(sampled["charge"]) / packet - np.diff(sampled["residue"])).astype(int)
    step_misses = int(np.count_nonzero(step != expected_step))
    return total_misses, step_misses


def main(run_dir):
    trace = read_wrdata(os.path.join(run_dir, "ramp.dat"), COLUMNS)
    cf = read_figure(os.path.join(run_dir, "run.log"), "cf_ff") * 1e-15
    if not 100e-15 < cf < 1e-12:
        raise ValueError(f"implausible cf of {cf:g} F")
    sampled = sample_clocks(trace, CLOCKS, ["va", "vmid", "vs", "charge"])
    total_misses, step_misses = miscount(sampled, cf)
    print(f"miscount = {total_misses}")
    print(f"miscount_step = {step_misses}")
    print(f"count_final = {sampled['count'][-1]}")
    print(f"residue_first = {sampled['residue'][0]:.4f}")
    print(f"ovf_end = {int(trace['ovf'][-1] > 0.5)}")


if __name__ == "__main__":
    main(run_folder("ramp_figures"))
