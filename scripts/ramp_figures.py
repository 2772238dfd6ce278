#!/usr/bin/env python3
"""Count check of the ramp bench.

At every clock the residue is sampled 5 ns before the falling edge, with the count as it
stood before that edge. A clock is miscounted when the count since ready differs from
round(Q / (Cf Vs) - (lambda - lambda0)), Q being the charge that the photodiode (source and
junction) has taken from the summing node since the first sample. A dead comparator or a
leak inside the core therefore shows up, where a clock-by-clock check would not see it.

Cf is the feedback capacitance between the core's pdin and va: the MIM units, whose value at
the corner comes from a replica in the deck, plus the wiring capacitance that the extraction
puts between the two nets, read from the netlist that was simulated.
"""
import os
import re

import numpy as np

from olf_clocks import read_clocks
from waveforms import print_flagged, read_figure, read_wrdata, run_folder, sample_clocks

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


MIM = re.compile(r"(?i)^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$")
CAPACITOR = re.compile(r"(?i)^c\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([a-zA-Z]*)\s*$")
ANY_CAPACITOR = re.compile(r"(?i)^c\S*\s+(\S+)\s+(\S+)\b")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


def subcircuit(text, name):
    """The lines of one subcircuit, without its .subckt and .ends lines."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b[^\n]*\n(.*?)^\.ends\b", text)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    return match[1].splitlines()


def size(rest):
    values = dict(re.findall(r"(?i)\b([wl])\s*=\s*([0-9.]+)", rest))
    return float(values["w"]), float(values["l"])


def feedback(cells_text, deck_text):
    """The core's wiring capacitance between pdin and va in farads, and a check that its MIM
    units there are the size and number of the deck's cf_test replica."""
    wiring, units = 0.0, []
    for line in subcircuit(cells_text, "core"):
        line = line.strip()
        mim, capacitor, anything = MIM.match(line), CAPACITOR.match(line), ANY_CAPACITOR.match(line)
        if mim and {mim[1], mim[2]} == {"pdin", "va"}:
            units.append(size(mim[3]))
        elif anything and {anything[1], anything[2]} == {"pdin", "va"}:
            if not capacitor:
                raise ValueError(f"cannot read {line!r}")
            unit = capacitor[4].lower()[:1]
            if unit not in SCALE:
                raise ValueError(f"cannot read {line!r}")
            wiring += float(capacitor[3]) * SCALE[unit]
    replica = [size(mim[3]) for mim in map(MIM.match, deck_text.splitlines())
               if mim and mim[1] == "cf_test"]
    if not units or sorted(units) != sorted(replica):
        raise ValueError(f"cf units of the core {units} differ from the replica {replica}")
    return wiring


def main(run_dir):
    trace = read_wrdata(os.path.join(run_dir, "ramp.dat"), COLUMNS)
    cf = read_figure(os.path.join(run_dir, "run.log"), "cf_ff") * 1e-15
    if not 100e-15 < cf < 1e-12:
        raise ValueError(f"implausible cf of {cf:g} F")
    with open(os.path.join(run_dir, "cells.spice")) as cells, open(os.path.join(run_dir, "run.sp")) as deck:
        wiring = feedback(cells.read(), deck.read())
    cf += wiring
    print(f"cf_wiring_ff = {wiring * 1e15:.3f}")
    sampled = sample_clocks(trace, CLOCKS, ["va", "vmid", "vs", "charge"])
    total_misses, step_misses = miscount(sampled, cf)
    print(f"miscount = {total_misses}")
    print(f"miscount_step = {step_misses}")
    print(f"count_final = {sampled['count'][-1]}")
    print(f"residue_first = {sampled['residue'][0]:.4f}")
    print(f"ovf_end = {int(trace['ovf'][-1] > 0.5)}")
    print_flagged("olf", read_clocks(os.path.join(run_dir, "olf.dat")))


if __name__ == "__main__":
    main(run_folder("ramp_figures"))
