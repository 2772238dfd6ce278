#!/usr/bin/env python3
"""Wake-up of the wake bench, for each of its two releases of pd.

The macro is awake at the latest of three instants: ready rising, nbias within 1 mV of its
final value, and va settled. va is settled when the spread (max - min) of va over the sample
instants of the last three clocks in reset is at most 1 mV. A sample instant lies 5 ns before
clk's falling edge, about 230 ns after the strobe's kick. va at rst's fall is not used: the
reset switch's channel charge and the comparators' reset kicks land on it.

va is not judged after rst falls, where the dark current moves it, so an unsettled va has no
settling instant in the record. wake_us then reads the time to ready and nbias settled plus
5 us for each mV of spread, which exceeds the 5 us row wherever the spread exceeds 1 mV and
grows with it.

The final values of nbias and of the iref pin are their means over the last 100 ns before pd
rises again, 3 us after the first release. The second release follows a shorter power-down,
which must bring both back to the levels that they held before the first release.
"""
import os

import numpy as np

from olf_clocks import read_clocks
from waveforms import SAMPLE_BEFORE_EDGE, edges, print_flagged, read_wrdata, run_folder

COLUMNS = ["clk", "pd", "rst", "ready", "va", "nbias", "iref"]
RUNS = ("long", "short")
SPREAD_V = 1e-3
SETTLE_V = 1e-3
RESET_CLOCKS = 3
FINAL_SPAN = 100e-9
UNSETTLED_US_PER_MV = 5.0
DIGITS = {"us": 4, "mv": 4, "v": 5}


def levels(trace, name):
    """Half-rail threshold of a logic trace; ready is read at 0 and 1 V."""
    low, high = np.min(trace[name]), np.max(trace[name])
    if not high - low > 0.5:
        raise ValueError(f"{name} never switches")
    return (low + high) / 2


def releases(trace):
    """The instants at which pd falls, and the instant at which it rises again after each."""
    threshold = levels(trace, "pd")
    falling = edges(trace["time"], trace["pd"], threshold, rising=False)
    rising = edges(trace["time"], trace["pd"], threshold, rising=True)
    if len(falling) != len(RUNS):
        raise ValueError(f"pd falls {len(falling)} times, {len(RUNS)} expected")
    ends = []
    for instant in falling:
        later = rising[rising > instant]
        ends.append(later[0] if len(later) else trace["time"][-1])
    return falling, np.array(ends)


def first_after(instants, start, name):
    later = instants[instants > start]
    if not len(later):
        raise ValueError(f"{name} does not follow the release at {start:.4g} s")
    return later[0]


def reset_samples(trace, release, rst_fall):
    """Sample instants of the last three clocks in reset after the release."""
    falling = edges(trace["time"], trace["clk"], levels(trace, "clk"), rising=False)
    instants = falling - SAMPLE_BEFORE_EDGE
    inside = instants[(instants > release) & (instants < rst_fall)]
    if len(inside) < RESET_CLOCKS:
        raise ValueError(f"{len(inside)} sample instants in reset after the release at {release:.4g} s, "
                         f"{RESET_CLOCKS} needed")
    return inside[-RESET_CLOCKS:]


def spread(trace, instants):
    values = np.interp(instants, trace["time"], trace["va"])
    return float(np.max(values) - np.min(values))


def final_value(trace, name, end):
    window = (trace["time"] >= end - FINAL_SPAN) & (trace["time"] < end)
    if np.count_nonzero(window) < 2:
        raise ValueError(f"too few points of {name} before {end:.4g} s")
    return float(np.mean(trace[name][window]))


def settled(trace, name, final, start, end):
    """The last instant between start and end at which name lies more than 1 mV from final."""
    time = trace["time"]
    inside = (time >= start) & (time <= end)
    error = np.abs(trace[name][inside] - final) - SETTLE_V
    if error[-1] > 0:
        raise ValueError(f"{name} is not within 1 mV of its final value at {end:.4g} s")
    outside = np.nonzero(error > 0)[0]
    if not len(outside):
        return start
    index = outside[-1]
    times = time[inside]
    fraction = error[index] / (error[index] - error[index + 1])
    return times[index] + fraction * (times[index + 1] - times[index])


def wake(release, ready, nbias, last_sample, va_spread):
    """Release to the latest of ready, nbias settled and va settled, in us."""
    awake = (max(ready, nbias, last_sample) - release) * 1e6
    if va_spread > SPREAD_V:
        return awake + UNSETTLED_US_PER_MV * va_spread * 1e3
    return awake


def figures(trace):
    falling, ends = releases(trace)
    finals = {name: final_value(trace, name, ends[0]) for name in ("nbias", "iref")}
    ready_rise = edges(trace["time"], trace["ready"], levels(trace, "ready"), rising=True)
    rst_fall = edges(trace["time"], trace["rst"], levels(trace, "rst"), rising=False)
    results = {}
    for run, release, end in zip(RUNS, falling, ends):
        ready = first_after(ready_rise, release, "ready's rise")
        reset_end = first_after(rst_fall, release, "rst's fall")
        if ready > end or reset_end > end:
            raise ValueError(f"pd rises again before the {run} run is awake")
        instants = reset_samples(trace, release, reset_end)
        # the power-down levels at the last point before the release
        held = np.searchsorted(trace["time"], release, side="right") - 1
        va_spread = spread(trace, instants)
        nbias = settled(trace, "nbias", finals["nbias"], release, end)
        iref = settled(trace, "iref", finals["iref"], release, end)
        results[run] = {
            "ready_us": (ready - release) * 1e6,
            "bias_settle_us": (nbias - release) * 1e6,
            "iref_settle_us": (iref - release) * 1e6,
            "va_spread_mv": va_spread * 1e3,
            "nbias_pd_v": float(trace["nbias"][held]),
            "iref_pin_pd_v": float(trace["iref"][held]),
            "wake_us": wake(release, ready, nbias, instants[-1], va_spread),
        }
    long, short = results["long"], results["short"]
    if short["nbias_pd_v"] > long["nbias_pd_v"] + SETTLE_V or short["iref_pin_pd_v"] < long["iref_pin_pd_v"] - SETTLE_V:
        raise ValueError("the second power-down ends before nbias and the iref pin reach their power-down levels")
    results["final"] = {"nbias_final_v": finals["nbias"], "iref_pin_v": finals["iref"]}
    return results


def worst(results, name):
    return max(results[run][name] for run in RUNS)


def main(run_dir):
    results = figures(read_wrdata(os.path.join(run_dir, "wake.dat"), COLUMNS))
    for run in RUNS:
        for name, value in results[run].items():
            base, unit = name.rsplit("_", 1)
            print(f"{base}_{run}_{unit} = {value:.{DIGITS[unit]}f}")
    for name, value in results["final"].items():
        print(f"{name} = {value:.5f}")
    print(f"wake_va_spread_mv = {worst(results, 'va_spread_mv'):.4f}")
    print(f"wake_us = {worst(results, 'wake_us'):.4f}")
    print_flagged("olf", read_clocks(os.path.join(run_dir, "olf.dat")))


if __name__ == "__main__":
    main(run_folder("wake_figures"))
