"""Reading ngspice output and sampling the macro at its clocks."""
import os
import re
import sys

import numpy as np

# the residue is read 5 ns before the falling edge, with the count as it stood before that edge
SAMPLE_BEFORE_EDGE = 5e-9


def read_wrdata(path, columns):
    """Return a dict of arrays from an ngspice wrdata file, time under 'time'."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise ValueError(f"{path}: expected {2 * len(columns)} columns, got {data.shape[1]}")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: too few rows or non-finite values")
    result = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        result[name] = data[:, 2 * index + 1]
    return result


def read_figure(log_path, name):
    """The last value printed as 'name = number' in an ngspice log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$")
    value = None
    with open(log_path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                value = float(match.group(1))
    if value is None:
        raise ValueError(f"{log_path}: no value for {name}")
    return value


def edges(time, signal, threshold, rising):
    """Times where signal crosses threshold in the given direction, linearly interpolated."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decode_count(bits):
    """Two's complement value of ten bits given as 0/1 V levels, bit 0 in the first column."""
    bits = np.asarray(bits, dtype=float)
    if np.any((bits > 0.2) & (bits < 0.8)):
        raise ValueError("count bit between levels at a sample")
    value = sum((bits[..., bit] > 0.5).astype(int) << bit for bit in range(10))
    return np.where(value >= 512, value - 1024, value)


def edges_after_ready(trace):
    """The falling edges of clk after ready rises."""
    time = trace["time"]
    low, high = np.min(trace["clk"]), np.max(trace["clk"])
    falling = edges(time, trace["clk"], (low + high) / 2, rising=False)
    ready = edges(time, trace["ready"], 0.5, rising=True)
    if len(ready) == 0:
        raise ValueError("ready never rises")
    return falling[falling > ready[0] + 1e-9]


def sample_instants(trace, clocks):
    """The first clocks + 1 sample instants after ready, 5 ns before each falling edge."""
    falling = edges_after_ready(trace)
    if len(falling) < clocks + 1:
        raise ValueError(f"only {len(falling)} falling edges after ready, {clocks + 1} needed")
    return falling[:clocks + 1] - SAMPLE_BEFORE_EDGE


def sample_clocks(trace, clocks, names):
    """Values of names at the first clocks + 1 sample instants after ready, with the count."""
    time = trace["time"]
    instants = sample_instants(trace, clocks)
    result = {"time": instants}
    for name in names:
        result[name] = np.interp(instants, time, trace[name])
    # the count steps just after the falling edge, so its bits are held from the last point
    # at or before the instant rather than interpolated across the step
    held = np.searchsorted(time, instants, side="right") - 1
    bits = np.column_stack([trace[f"count{bit}"][held] for bit in range(10)])
    result["count"] = decode_count(bits)
    result["residue"] = (result["va"] - result["vmid"]) / result["vs"]
    return result


def run_folder(script):
    """The run folder that signoff names in SIGNOFF_DIR, or the first argument."""
    directory = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not directory:
        sys.exit(f"{script}: no run folder (SIGNOFF_DIR or an argument)")
    return directory


def flagged_clocks(trace, name="olf"):
    """Indices (from 0, the first after ready) of the sample instants at which a 0/1 V flag
    was set, over every clock after ready that the record holds."""
    time = trace["time"]
    instants = edges_after_ready(trace) - SAMPLE_BEFORE_EDGE
    if len(instants) == 0:
        raise ValueError("no clock after ready")
    held = np.searchsorted(time, instants, side="right") - 1
    flag = np.asarray(trace[name], dtype=float)[held]
    if np.any((flag > 0.2) & (flag < 0.8)):
        raise ValueError(f"{name} between levels at a sample")
    return [int(index) for index in np.nonzero(flag > 0.5)[0]]


def print_flagged(prefix, clocks):
    """The flag's clocks as the benches print them: a count figure and the list."""
    listed = " ".join(str(clock) for clock in clocks) if clocks else "none"
    print(f"{prefix}_clocks_list: {listed}")
    print(f"{prefix}_clocks = {len(clocks)}")
