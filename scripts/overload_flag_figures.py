#!/usr/bin/env python3
"""False and missed overload flags of the overload bench.

Each instance holds 75 nA (ordinary operation at 1.25 times full scale) and then 450 nA
(beyond the column's rate of one packet a clock). At every read instant, 5 ns before a
falling edge, s is compared with its value at the first read instant of the 75 nA part.
The detector decides on va just after that edge and the controller registers the decision
at the next falling edge, so the flag that answers a read is olf 10 ns after the falling
edge that follows the read's own.

false_clocks counts the reads of the 75 nA part that are answered with olf set.
missed_reads counts the reads of either part at which s had moved by more than 3 mV and
that are answered with olf clear.
"""
import os

import numpy as np

from waveforms import SAMPLE_BEFORE_EDGE, edges_after_ready, read_wrdata, run_folder

COLUMNS = ["clk", "ready", "olf", "over", "s", "residue", "photo"]
ORDINARY = 75e-9
OVERLOAD = 450e-9
# a programmed current within this fraction of a part's level belongs to that part
CURRENT_TOLERANCE = 0.1
# s moved by more than 1% of vs
MOVED = 3e-3
# the controller's output settles within a few ns of the edge that registers the decision
ANSWER_AFTER_EDGE = 10e-9
ORDINARY_READS = 4


def level(value, name):
    """A 0/1 V logic trace sampled at points, as booleans."""
    value = np.asarray(value, dtype=float)
    if np.any((value > 0.2) & (value < 0.8)):
        raise ValueError(f"{name} between levels at a sample")
    return value > 0.5


def reads(trace):
    """Read instants after ready with the falling edge that answers each, and the part that
    each read belongs to: 'ordinary', 'overload' or None."""
    time = trace["time"]
    swing = np.max(trace["clk"]) - np.min(trace["clk"])
    if not swing > 0.5:
        raise ValueError(f"clock swings only {swing:.3g} V")
    falling = edges_after_ready(trace)
    # a read is judged only where the record holds the answer to it
    answered = [index for index in range(len(falling) - 1)
                if falling[index + 1] + ANSWER_AFTER_EDGE <= time[-1]]
    instants = falling[answered] - SAMPLE_BEFORE_EDGE
    answers = falling[np.array(answered, dtype=int) + 1] + ANSWER_AFTER_EDGE
    current = np.abs(np.interp(instants, time, trace["photo"]))
    parts = np.full(len(instants), None, dtype=object)
    parts[np.abs(current - ORDINARY) <= CURRENT_TOLERANCE * ORDINARY] = "ordinary"
    parts[np.abs(current - OVERLOAD) <= CURRENT_TOLERANCE * OVERLOAD] = "overload"
    return instants, answers, parts


def flags(trace):
    """false_clocks and missed_reads of one instance, and the per-read detail."""
    time = trace["time"]
    instants, answers, parts = reads(trace)
    ordinary = np.nonzero(parts == "ordinary")[0]
    overload = np.nonzero(parts == "overload")[0]
    if len(ordinary) < ORDINARY_READS:
        raise ValueError(f"{len(ordinary)} answered reads at 75 nA, {ORDINARY_READS} needed")
    if len(overload) < 1:
        raise ValueError("no answered read at 450 nA")
    if ordinary[-1] > overload[0]:
        raise ValueError("the 75 nA part does not come before the 450 nA part")
    s = np.interp(instants, time, trace["s"])
    moved = s - s[ordinary[0]]
    # olf is held from the last point at or before each answer instant
    held = np.searchsorted(time, answers, side="right") - 1
    answered_set = level(trace["olf"][held], "olf")
    judged = np.concatenate([ordinary, overload])
    false_clocks = int(np.count_nonzero(answered_set[ordinary]))
    missed = [index for index in judged if abs(moved[index]) > MOVED and not answered_set[index]]
    detail = [(instants[index], parts[index], moved[index], bool(answered_set[index])) for index in judged]
    return false_clocks, len(missed), detail


def instance(path):
    return flags(read_wrdata(path, COLUMNS))


def main(run_dir):
    total_false, total_missed = 0, 0
    for name in ("up", "dn"):
        false_clocks, missed, detail = instance(os.path.join(run_dir, f"overload_{name}.dat"))
        for instant, part, moved, answered in detail:
            print(f"{name} read at {instant * 1e6:.3f} us ({part}): s moved {moved * 1e3:+.2f} mV, "
                  f"olf {'set' if answered else 'clear'} one clock later")
        print(f"false_clocks_{name} = {false_clocks}")
        print(f"missed_reads_{name} = {missed}")
        total_false += false_clocks
        total_missed += missed
    print(f"false_clocks = {total_false}")
    print(f"missed_reads = {total_missed}")


if __name__ == "__main__":
    main(run_folder("overload_flag_figures"))
