"""Ideal charge-packet integrator, sampled like the benches write their data."""
from pathlib import Path

import numpy as np

PERIOD = 500e-9
STEP = 2.5e-9
ELECTRON = 1.602176634e-19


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
            level += ((photo[index] + photo[index - 1]) / 2 + leak) * STEP / span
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


# block bench outputs for the model bench, with known parameters

DECKS = Path(__file__).resolve().parents[2] / "benches"


def deck_line(deck, start):
    """The line of a bench deck that starts with start, as the deck has it."""
    for line in (DECKS / deck).read_text().splitlines():
        if line.startswith(start):
            return line
    raise ValueError(f"{deck} has no line {start}")


def pwl_charge(line, step=0.05e-9):
    """Q(t) and i(t) of the pwl on a deck's iphoto line, Q summed numerically on a fine grid,
    the last value held after the last point as ngspice holds it."""
    values = [float(token.replace("u", "e-6").replace("n", "e-9")) for token in
              line[line.index("pwl(") + 4:line.index(")")].split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    grid = np.arange(times[0], times[-1] + step / 2, step)
    samples = np.interp(grid, times, currents)
    summed = np.concatenate(([0.0], np.cumsum(step * (samples[1:] + samples[:-1]) / 2)))

    def current(t):
        return np.interp(t, times, currents)

    def charge(t):
        t = np.asarray(t, dtype=float)
        return np.interp(t, grid, summed, left=0.0) + np.maximum(t - grid[-1], 0.0) * currents[-1]

    return charge, current


def clock(time, high=1.8):
    """The benches' 2 MHz clock: 1 ns edges, rising at 0, falling at 250 ns."""
    phase = np.mod(time, PERIOD)
    return high * np.interp(phase, [0, 1e-9, 250e-9, 251e-9, PERIOD], [0, 1, 1, 0, 0])


def gate(time, opens, closes, high=1.8):
    """A dump switch's gate, 1 ns edges centred on each opening and closing."""
    level = np.zeros_like(time)
    for start, stop in zip(opens, closes):
        level = np.maximum(level, np.interp(time, [start - 0.5e-9, start + 0.5e-9, stop - 0.5e-9,
                                                  stop + 0.5e-9], [0, 1, 1, 0], left=0, right=0))
    return high * level


def charge_run(folder, g=2.4e12, leak=3e-12, junction=5e-12, lag=7e-9, r_up=0.995, r_dn=1.004,
               carry=4e-9, window_open=15e-9, vs=0.3, vmid=0.9, displaced=0.0, sense_error=0.0):
    """The charge deck's outputs: charge.dat, run.sp (its iphoto line) and run.log.

    va follows the programmed charge and the junction's current through g, delayed by lag,
    with the core's leak added; each dump moves r·vs in its window, less g·i·carry for the
    current i at the window's end, the dark current with it. The sense record lacks displaced·i, the charge that the
    junction's capacitance gives up while s sits off vmid with the current flowing, and
    holds sense_error, a current that the simulator's abstol leaves in it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    line = deck_line("model/charge.sp", "iphoto ")
    (folder / "run.sp").write_text(f"charge deck\n{line}\n")
    (folder / "run.log").write_text(f"i_dark_a = {junction!r}\n")
    photocharge, current = pwl_charge(line)

    time = np.arange(0, 7.3e-6, 0.5e-9)
    sense = photocharge(time) + (junction + sense_error) * time - displaced * current(time)
    va = vmid + g * (photocharge(time - lag) + (junction + leak) * (time - lag))
    dumps = {"p_as": (2.75e-6, 4.75e-6), "p_am": (3.75e-6, 6.25e-6)}
    for name, falls in dumps.items():
        for fall in falls:
            edge = fall + 0.5e-9
            closing = edge + PERIOD - 250e-9
            size = r_up * vs if name == "p_as" else -r_dn * vs
            carried = g * (current(closing) + junction + leak) * carry
            va -= (size + carried) * np.interp(time, [edge + 30e-9, edge + 50e-9], [0, 1])
    columns = {"clk": clock(time), "va": va, "pdin": np.full_like(time, vmid), "vmid": np.full_like(time, vmid),
               "vs": np.full_like(time, vs), "charge": sense}
    for name, falls in dumps.items():
        opens = np.array(falls) + 0.5e-9 + window_open
        columns[name] = gate(time, opens, np.array(falls) + 0.5e-9 + PERIOD - 250e-9)
    write_wrdata(folder / "charge.dat", {"time": time, **columns}, list(columns))
    return folder


def threshold_run(folder, slope=0.141e6, strobe_ns=10.8, delay=-12.6e-9, up=1.1999, down=0.5998):
    """The threshold deck's log: the up threshold with va rising reads slope·delay lower."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(
        f"slope_v_per_s = {slope!r}\nstrobe_ns = {strobe_ns!r}\nthreshold_1 = {up - slope * delay!r}\n"
        f"bound_1 = 0.001\nthreshold_2 = {up!r}\nthreshold_3 = {down!r}\n")
    return folder


def noise_low_run(folder, white=1e-28, dark=0.0, low=1e3, high=1e5):
    """The low-band noise run: output and input-referred spectra, the input a white current
    density (A²/Hz) with the dark current's shot noise."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    frequency = np.logspace(np.log10(low), np.log10(high), 41)
    current = np.sqrt(white + 2 * ELECTRON * dark) * np.ones_like(frequency)
    np.savetxt(folder / "noise.dat", np.column_stack([frequency, current * 2.4e12 / (2 * np.pi * frequency),
                                                      frequency, current]), fmt="%.9e")
    return folder


def column_run(folder, name, pwl, clocks, packet_ratio=1.0):
    """A whole-column run (ramp.dat or fall.dat and run.sp) of the ideal macro for a pwl."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    line = f"iphoto photodiode 0 pwl({pwl})"
    (folder / "run.sp").write_text(f"{name} deck\n{line}\n")
    _, current = pwl_charge(line)
    trace = macro_trace(lambda t: float(current(t)), clocks=clocks, packet_ratio=packet_ratio)
    columns = ["clk", "va", "vmid", "vs", "charge", "ready", "ovf"] + [f"count{bit}" for bit in range(10)]
    write_wrdata(folder / f"{name}.dat", trace, columns)
    return folder, trace
