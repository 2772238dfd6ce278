"""Ideal charge-packet integrator, sampled like the benches write their data."""
import numpy as np

PERIOD = 500e-9
STEP = 2.5e-9


def macro_trace(current, clocks=100, cf=400e-15, packet_ratio=1.0, vs=0.3, vmid=0.9,
                leak=0.0, dead_up=False, count_sign=+1, ready_clock=5, residue0=0.0):
    """Trace dict as read_wrdata returns it, for a photocurrent function current(t).

    Decisions are taken at each rising edge and counted at the falling edge, the packet
    moves 20 ns later, as in the macro. leak is a current into the core that the
    photodiode charge does not see; dead_up stops the up comparator.
    """
    per_period = int(round(PERIOD / STEP))
    index_all = np.arange((ready_clock + clocks + 3) * per_period)
    time = index_all * STEP
    phase_index = index_all % per_period
    clk = np.where(phase_index < per_period // 2, 1.8, 0.0)
    ready_time = ready_clock * PERIOD + PERIOD / 2
    ready = (time >= ready_time + 1e-10).astype(float)
    photo = np.array([current(t) for t in time])
    charge = np.concatenate([[0.0], np.cumsum((photo[1:] + photo[:-1]) / 2 * STEP)])
    span = cf * vs

    residue = np.empty_like(time)
    count = np.zeros_like(time, dtype=int)
    level = residue0
    steps = 0
    pending = 0
    packet_time = None
    for index, now in enumerate(time):
        if index:
            level += (photo[index] + leak) * STEP / span
        if now >= ready_time and phase_index[index] == 0:
            if level > 1 and not dead_up:
                pending = +1
            elif level < -1:
                pending = -1
            else:
                pending = 0
        if now >= ready_time and phase_index[index] == per_period // 2 and pending:
            steps += count_sign * pending
            packet_time = now + 20e-9 - STEP / 2
            packet_sign = pending
            pending = 0
        if packet_time is not None and now >= packet_time:
            level -= packet_sign * packet_ratio
            packet_time = None
        level = min(level, (1.8 - vmid) / vs)
        residue[index] = level
        count[index] = steps
    count = np.where(time < ready_time, 0, count)

    trace = {"time": time, "clk": clk, "va": vmid + vs * residue, "vmid": np.full_like(time, vmid),
             "vs": np.full_like(time, vs), "charge": charge, "ready": ready,
             "ovf": np.zeros_like(time)}
    unsigned = np.where(count < 0, count + 1024, count)
    for bit in range(10):
        trace[f"count{bit}"] = ((unsigned >> bit) & 1).astype(float)
    return trace


def write_wrdata(path, trace, columns):
    """Write trace in ngspice wrdata layout: time before every column."""
    table = []
    for name in columns:
        table.append(trace["time"])
        table.append(trace[name])
    np.savetxt(path, np.column_stack(table), fmt="%.9e")


def ramp(t, start=2.75e-6, length=50e-6, top=60e-9):
    return min(max((t - start) / length, 0.0), 1.0) * top
