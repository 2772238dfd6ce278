#!/usr/bin/env python3
"""Trip points of the overload detector from the overload_threshold bench.

Each detector instance decides once a clock, at the rising edge of its enable, and the
controller registers its output at the next falling edge of clk. va sweeps slowly across the
trip point, above vmid in one instance and below it in the other. At every decision k is the
distance of va from vmid in units of Vs, with vmid, vrefp and vrefn read at the references'
nodes at that instant. The trip point is the mean of k at the last decision that was not
flagged and at the first that was.
"""
import os

# numpy's blas would start a thread a core at import, which costs more cpu than the whole script
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from waveforms import edges, read_wrdata, run_folder  # noqa: E402

COLUMNS = ["clk", "vdda", "vmid", "vrefp", "vrefn", "va_up", "va_dn", "over_up", "over_dn", "en_up", "en_dn"]
K_CENTRE = 1.6
# over may still be moving this long after the enable's edge (comparator and or gate)
SETTLE = 5e-9
# a registered level must lie within this share of the rail from either rail
LOGIC_MARGIN = 0.2


def rail(trace):
    level = float(np.median(trace["vdda"]))
    if not level > 0:
        raise ValueError(f"supply reads {level} V")
    return level


def decisions(trace, name):
    """The decision instants: rising edges of the instance's enable after clk's first falling edge."""
    half = rail(trace) / 2
    falling = edges(trace["time"], trace["clk"], half, rising=False)
    if len(falling) == 0:
        raise ValueError("clk never falls")
    instants = edges(trace["time"], trace[f"en_{name}"], half, rising=True)
    instants = instants[instants > falling[0]]
    if len(instants) < 2:
        raise ValueError(f"{name}: {len(instants)} decisions after the first falling edge of clk")
    return instants


def strobe_delays(trace, name):
    """Time from each falling edge of clk to the enable's next rising edge, in seconds."""
    half = rail(trace) / 2
    falling = edges(trace["time"], trace["clk"], half, rising=False)
    instants = decisions(trace, name)
    latest = falling[np.searchsorted(falling, instants) - 1]
    return instants - latest


def flags(trace, name):
    """Whether each decision was flagged, as the controller registers it at the next falling
    edge of clk. over must hold one level from SETTLE after a decision until the next one, and
    the decisions without a later falling edge are left out."""
    time, over = trace["time"], trace[f"over_{name}"]
    level = rail(trace)
    falling = edges(time, trace["clk"], level / 2, rising=False)
    instants = decisions(trace, name)
    instants = instants[instants < falling[-1]]
    ends = np.append(instants[1:], time[-1])
    result = []
    for start, end in zip(instants, ends):
        registered = np.interp(falling[falling > start][0], time, over)
        if LOGIC_MARGIN * level < registered < (1 - LOGIC_MARGIN) * level:
            raise ValueError(f"{name}: over reads {registered:.3f} V when registered after {start:.4e} s")
        held = over[(time > start + SETTLE) & (time < end)] > level / 2
        if np.any(held) and not np.all(held):
            raise ValueError(f"{name}: over changes between the decisions at {start:.4e} s and {end:.4e} s")
        result.append(registered > level / 2)
    if not result:
        raise ValueError(f"{name}: no decision is registered")
    return instants, np.array(result)


def distances(trace, name, instants):
    """k = |va - vmid|/Vs at each instant, Vs from vmid to the reference on the instance's side."""
    time = trace["time"]
    va = np.interp(instants, time, trace[f"va_{name}"])
    vmid = np.interp(instants, time, trace["vmid"])
    if name == "up":
        return (va - vmid) / (np.interp(instants, time, trace["vrefp"]) - vmid)
    return (vmid - va) / (vmid - np.interp(instants, time, trace["vrefn"]))


def trip(k, flagged):
    """Mean k of the last unflagged and the first flagged decision of a monotonic sweep."""
    k, flagged = np.asarray(k, dtype=float), np.asarray(flagged, dtype=bool)
    if len(k) != len(flagged) or len(k) < 2:
        raise ValueError(f"{len(k)} distances against {len(flagged)} flags")
    if np.any(np.diff(k) <= 0):
        raise ValueError("va does not sweep away from vmid at every decision")
    if not np.any(flagged):
        raise ValueError(f"never flagged up to k = {k[-1]:.3f}")
    first = int(np.argmax(flagged))
    if first == 0:
        raise ValueError(f"flagged already at k = {k[0]:.3f}")
    if not np.all(flagged[first:]):
        raise ValueError(f"the flag clears again after k = {k[first]:.3f}")
    return (k[first - 1] + k[first]) / 2


def farther(up, down, centre=K_CENTRE):
    """The one of the two that lies farther from the centre; up where they tie."""
    return down if abs(down - centre) > abs(up - centre) else up


def instance(trace, name):
    instants, flagged = flags(trace, name)
    return trip(distances(trace, name, instants), flagged)


def main(run_dir):
    trace = read_wrdata(os.path.join(run_dir, "overload_threshold.dat"), COLUMNS)
    up = instance(trace, "up")
    down = instance(trace, "dn")
    strobe = min(np.min(strobe_delays(trace, "up")), np.min(strobe_delays(trace, "dn")))
    late = max(np.max(strobe_delays(trace, "up")), np.max(strobe_delays(trace, "dn")))
    print(f"overload_k_up = {up:.4f}")
    print(f"overload_k_dn = {down:.4f}")
    print(f"overload_k = {farther(up, down):.4f}")
    print(f"overload_strobe_ns = {strobe * 1e9:.3f}")
    print(f"overload_strobe_late_ns = {late * 1e9:.3f}")


if __name__ == "__main__":
    main(run_folder("overload_figures"))
