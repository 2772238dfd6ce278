import numpy as np
import pytest

import overload_figures
from synthetic import write_wrdata

PERIOD = 500e-9
RISE = 50e-9
FALL = 300e-9
LEVELS = [1.40, 1.50, 1.55, 1.575, 1.60, 1.625, 1.65, 1.70, 1.80]


def ramp_edges(time, ups, downs, width, high=1.8):
    """A signal that rises over width from each time in ups and falls from each in downs."""
    level = np.zeros_like(time)
    for up in ups:
        level += np.clip((time - up) / width, 0, 1)
    for down in downs:
        level -= np.clip((time - down) / width, 0, 1)
    return high * level


def threshold_trace(k_up=1.61, k_dn=1.53, delay_up=7e-9, delay_dn=7e-9, vmid=0.9, vs=0.3,
                    levels=LEVELS, flag_delay=1e-9, glitch=None, half_level=None):
    """The deck's output for detectors that trip exactly at k_up and k_dn, va a staircase of
    levels in k changed at each rising edge of clk, and the enable rising delay after each
    falling edge. glitch drops over_up for 20 ns at that time; half_level leaves over_up at
    mid-rail over the clock of that decision."""
    clocks = len(levels)
    time = np.arange(0, FALL + clocks * PERIOD + 10e-9, 0.25e-9)
    rises = RISE + PERIOD * np.arange(clocks + 1)
    falls = FALL + PERIOD * np.arange(clocks + 1)
    clk = ramp_edges(time, rises, falls, 1e-9)
    index = np.clip(np.searchsorted(rises, time, side="right") - 1, 0, clocks - 1)
    trace = {"time": time, "clk": clk, "vdda": np.full_like(time, 1.8), "vmid": np.full_like(time, vmid),
             "vrefp": np.full_like(time, vmid + vs), "vrefn": np.full_like(time, vmid - vs)}
    trace["va_up"] = vmid + vs * np.asarray(levels)[index]
    trace["va_dn"] = vmid - vs * np.asarray(levels)[index]
    for name, trip, delay in (("up", k_up, delay_up), ("dn", k_dn, delay_dn)):
        instants = falls[:clocks] + 0.5e-9 + delay - 0.1e-9
        trace[f"en_{name}"] = ramp_edges(time, instants, rises[1:clocks + 1] + 11e-9, 0.2e-9)
        over = np.zeros_like(time)
        for decision, level in zip(instants, levels):
            later = time >= decision + flag_delay
            over[later] = 1.8 if level > trip else 0.0
        trace[f"over_{name}"] = over
    if glitch is not None:
        trace["over_up"] = np.where((time > glitch) & (time < glitch + 20e-9), 1.8 - trace["over_up"], trace["over_up"])
    if half_level is not None:
        start = falls[half_level] + 0.5e-9 + delay_up
        trace["over_up"] = np.where((time > start + flag_delay) & (time < start + PERIOD), 0.9, trace["over_up"])
    return trace


def run(tmp_path, **options):
    write_wrdata(tmp_path / "overload_threshold.dat", threshold_trace(**options), overload_figures.COLUMNS)
    overload_figures.main(str(tmp_path))


def printed(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_trip_points_of_both_instances(tmp_path, capsys):
    run(tmp_path, k_up=1.61, k_dn=1.53)
    values = printed(capsys)
    assert values["overload_k_up"] == pytest.approx(1.6125, abs=1e-4)
    assert values["overload_k_dn"] == pytest.approx(1.525, abs=1e-4)
    assert values["overload_k"] == pytest.approx(1.525, abs=1e-4)


def test_trip_points_swapped(tmp_path, capsys):
    run(tmp_path, k_up=1.53, k_dn=1.61)
    values = printed(capsys)
    assert values["overload_k_up"] == pytest.approx(1.525, abs=1e-4)
    assert values["overload_k_dn"] == pytest.approx(1.6125, abs=1e-4)
    assert values["overload_k"] == pytest.approx(1.525, abs=1e-4)


def test_trip_outside_the_band_reads_outside(tmp_path, capsys):
    run(tmp_path, k_up=1.75, k_dn=1.45)
    values = printed(capsys)
    assert values["overload_k_up"] == pytest.approx(1.75, abs=1e-4)
    assert values["overload_k_dn"] == pytest.approx(1.45, abs=1e-4)


def test_vs_read_at_the_references(tmp_path, capsys):
    # the same va levels in volts, with vrefp and vrefn twice as far from vmid, halve k
    trace = threshold_trace(k_up=1.61, k_dn=1.53)
    trace["vrefp"] = trace["vmid"] + 0.6
    trace["vrefn"] = trace["vmid"] - 0.6
    write_wrdata(tmp_path / "overload_threshold.dat", trace, overload_figures.COLUMNS)
    overload_figures.main(str(tmp_path))
    values = printed(capsys)
    assert values["overload_k_up"] == pytest.approx(1.6125 / 2, abs=1e-4)
    assert values["overload_k_dn"] == pytest.approx(1.525 / 2, abs=1e-4)


def test_vmid_read_at_its_node(tmp_path, capsys):
    # vmid 10 mV high with va and the references unchanged: k = (va - vmid)/(vrefp - vmid)
    trace = threshold_trace(k_up=1.61, k_dn=1.53)
    trace["vmid"] = trace["vmid"] + 0.01
    write_wrdata(tmp_path / "overload_threshold.dat", trace, overload_figures.COLUMNS)
    overload_figures.main(str(tmp_path))
    values = printed(capsys)
    up = ((0.9 + 0.3 * 1.6 - 0.91) / 0.29 + (0.9 + 0.3 * 1.625 - 0.91) / 0.29) / 2
    down = ((0.91 - 0.9 + 0.3 * 1.50) / 0.31 + (0.91 - 0.9 + 0.3 * 1.55) / 0.31) / 2
    assert values["overload_k_up"] == pytest.approx(up, abs=1e-4)
    assert values["overload_k_dn"] == pytest.approx(down, abs=1e-4)


def test_strobe_is_the_earlier_instance(tmp_path, capsys):
    run(tmp_path, delay_up=7e-9, delay_dn=6e-9)
    assert printed(capsys)["overload_strobe_ns"] == pytest.approx(6.0, abs=0.01)
    run(tmp_path, delay_up=6e-9, delay_dn=7e-9)
    assert printed(capsys)["overload_strobe_ns"] == pytest.approx(6.0, abs=0.01)


def test_short_strobe(tmp_path, capsys):
    run(tmp_path, delay_up=3e-9, delay_dn=3e-9)
    values = printed(capsys)
    assert values["overload_strobe_ns"] == pytest.approx(3.0, abs=0.01)
    assert values["overload_strobe_late_ns"] == pytest.approx(3.0, abs=0.01)


def test_registered_at_the_next_falling_edge():
    # over settles 4 ns after the decision, still before the controller's edge
    trace = threshold_trace(k_up=1.61, flag_delay=4e-9)
    instants, flagged = overload_figures.flags(trace, "up")
    assert list(flagged) == [level > 1.61 for level in LEVELS[:len(flagged)]]
    assert len(flagged) == len(LEVELS)


def test_farther_in_both_orders():
    assert overload_figures.farther(1.52, 1.65) == 1.52
    assert overload_figures.farther(1.65, 1.52) == 1.52
    assert overload_figures.farther(1.58, 1.69) == 1.69
    assert overload_figures.farther(1.69, 1.58) == 1.69


def test_never_flagged_fails(tmp_path):
    with pytest.raises(ValueError):
        run(tmp_path, k_up=1.9)


def test_flagged_from_the_start_fails(tmp_path):
    with pytest.raises(ValueError):
        run(tmp_path, k_dn=1.3)


def test_flag_that_clears_fails():
    with pytest.raises(ValueError):
        overload_figures.trip([1.4, 1.5, 1.55, 1.6, 1.65], [False, False, True, False, True])


def test_sweep_toward_vmid_fails():
    with pytest.raises(ValueError):
        overload_figures.trip([1.8, 1.7, 1.6, 1.5], [False, False, True, True])


def test_over_that_changes_between_decisions_fails(tmp_path):
    with pytest.raises(ValueError):
        run(tmp_path, glitch=RISE + 3 * PERIOD + 100e-9)


def test_over_between_levels_fails(tmp_path):
    with pytest.raises(ValueError):
        run(tmp_path, half_level=4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        overload_figures.main(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    trace = threshold_trace()
    write_wrdata(tmp_path / "overload_threshold.dat", trace, overload_figures.COLUMNS[:-1])
    with pytest.raises(ValueError):
        overload_figures.main(str(tmp_path))
