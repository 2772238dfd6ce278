import numpy as np
import pytest

import overload_flag_figures as figures
from synthetic import write_wrdata

STEP = 1e-9
END = 6.07e-6


def instance_trace(s_ordinary=0.7e-3, s_overload=8e-3, olf_from=None, sign=+1, end=END):
    """One instance as the bench writes it: clock falling at 50 ns and every 500 ns, ready at
    2.05 us, 75 nA from 2.78 us and 450 nA from 4.78 us, s at s_ordinary in the 75 nA part
    and s_overload in the 450 nA part (signed by the instance), olf set from olf_from."""
    time = np.arange(0, end, STEP)
    phase = np.mod(time - 50e-9, 500e-9)
    clk = np.where(phase < 250e-9, 0.0, 1.8)
    ready = (time > 2.0505e-6).astype(float)
    photo = sign * np.where(time < 2.78e-6, 0.0, np.where(time < 4.78e-6, 75e-9, 450e-9))
    s = sign * np.where(time < 2.78e-6, 0.0, np.where(time < 4.78e-6, s_ordinary, s_overload))
    olf = np.zeros_like(time) if olf_from is None else (time >= olf_from).astype(float)
    return {"time": time, "clk": clk, "ready": ready, "olf": olf, "over": olf,
            "s": s, "residue": np.zeros_like(time), "photo": photo}


def test_flag_one_clock_after_the_first_overload_read():
    # the first 450 nA read is at 5.045 us, answered at 5.56 us; olf rises at 5.551 us
    false_clocks, missed, _ = figures.flags(instance_trace(olf_from=5.551e-6))
    assert (false_clocks, missed) == (0, 0)


def test_detector_held_low_misses_every_overload_read():
    false_clocks, missed, detail = figures.flags(instance_trace(olf_from=None))
    overload_reads = sum(1 for _, part, _, _ in detail if part == "overload")
    assert overload_reads == 2
    assert (false_clocks, missed) == (0, 2)


def test_flag_a_clock_late_misses_one_read():
    false_clocks, missed, _ = figures.flags(instance_trace(olf_from=6.051e-6))
    assert (false_clocks, missed) == (0, 1)


def test_false_flag_in_the_ordinary_part():
    # set after the second 75 nA read (3.545 us) is answered at 4.06 us: reads two to four
    false_clocks, missed, _ = figures.flags(instance_trace(olf_from=4.051e-6))
    assert (false_clocks, missed) == (3, 0)


def test_moved_threshold_is_three_millivolts():
    relative = 0.7e-3
    assert figures.flags(instance_trace(s_overload=relative + 2.9e-3))[1] == 0
    assert figures.flags(instance_trace(s_overload=relative + 3.1e-3))[1] == 2


def test_down_instance_moves_the_other_way():
    assert figures.flags(instance_trace(sign=-1))[1] == 2
    assert figures.flags(instance_trace(sign=-1, olf_from=5.551e-6))[1] == 0


def test_ordinary_part_moved_and_unflagged_is_missed():
    trace = instance_trace(olf_from=5.551e-6)
    later = trace["time"] >= 3.3e-6
    trace["s"] = np.where(later & (trace["time"] < 4.78e-6), 4.5e-3, trace["s"])
    assert figures.flags(trace)[1] == 3


def test_record_without_an_answered_overload_read_fails():
    with pytest.raises(ValueError):
        figures.flags(instance_trace(end=5.5e-6))


def test_olf_between_levels_fails():
    trace = instance_trace(olf_from=5.551e-6)
    trace["olf"] = trace["olf"] * 0.5
    with pytest.raises(ValueError):
        figures.flags(trace)


def test_no_ready_fails():
    trace = instance_trace()
    trace["ready"] = np.zeros_like(trace["time"])
    with pytest.raises(ValueError):
        figures.flags(trace)


def test_main_adds_both_instances(tmp_path, capsys):
    write_wrdata(tmp_path / "overload_up.dat", instance_trace(olf_from=5.551e-6), figures.COLUMNS)
    write_wrdata(tmp_path / "overload_dn.dat", instance_trace(sign=-1), figures.COLUMNS)
    figures.main(str(tmp_path))
    printed = capsys.readouterr().out
    assert "false_clocks = 0" in printed
    assert "missed_reads = 2" in printed
    assert "missed_reads_up = 0" in printed


def test_missing_or_garbled_record_fails(tmp_path):
    write_wrdata(tmp_path / "overload_up.dat", instance_trace(), figures.COLUMNS)
    with pytest.raises(OSError):
        figures.main(str(tmp_path))
    (tmp_path / "overload_dn.dat").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(ValueError):
        figures.main(str(tmp_path))
