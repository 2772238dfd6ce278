import numpy as np
import pytest

import step_figures
from synthetic import macro_trace, write_wrdata


def constant(t):
    return 60e-9 if t > 2.75e-6 else 0.0


def disc_of(trace, sign):
    from waveforms import sample_clocks
    sampled = sample_clocks(trace, step_figures.CLOCKS, ["va", "vmid", "vs"])
    return step_figures.discontinuity(sampled["count"], sampled["residue"], sign)


def test_matched_packet_has_no_discontinuity():
    assert disc_of(macro_trace(constant, clocks=6, residue0=0.1), +1) == pytest.approx(0.0, abs=1e-6)


def test_two_percent_large_packet():
    assert disc_of(macro_trace(constant, clocks=6, residue0=0.1, packet_ratio=1.02), +1) == pytest.approx(0.02, abs=1e-6)


def test_down_step_sign():
    trace = macro_trace(lambda t: -constant(t), clocks=6, residue0=-0.1, packet_ratio=0.97)
    assert disc_of(trace, -1) == pytest.approx(0.03, abs=1e-6)
    with pytest.raises(ValueError):
        disc_of(trace, +1)


def test_worst_in_both_orders():
    assert step_figures.worst_disc(0.01, 0.02) == pytest.approx(2.0)
    assert step_figures.worst_disc(0.02, 0.01) == pytest.approx(2.0)


def test_worst_of_two_steps():
    # two up steps with clean neighbours: packets of 1.01 and 1.03 spans
    count = np.array([0, 0, 1, 1, 2, 2, 2])
    residue = np.array([0.5, 0.9, 0.3 - 0.01, 0.7 - 0.01, 0.1 - 0.04, 0.5 - 0.04, 0.9 - 0.04])
    assert step_figures.discontinuity(count, residue, +1) == pytest.approx(0.03, abs=1e-9)
    reversed_order = np.array([0.5, 0.9, 0.3 - 0.03, 0.7 - 0.03, 0.1 - 0.04, 0.5 - 0.04, 0.9 - 0.04])
    assert step_figures.discontinuity(count, reversed_order, +1) == pytest.approx(0.03, abs=1e-9)


def test_no_step_or_no_neighbour_fails():
    with pytest.raises(ValueError):
        step_figures.discontinuity(np.zeros(7, dtype=int), np.linspace(0, 0.6, 7), +1)
    with pytest.raises(ValueError):
        step_figures.discontinuity(np.array([0, 1, 1, 1, 1, 1, 1]), np.linspace(0, 0.6, 7), +1)


def test_main_reads_both_instances(tmp_path, capsys):
    write_wrdata(tmp_path / "step_up.dat", macro_trace(constant, clocks=6, residue0=0.1, packet_ratio=1.01),
                 step_figures.COLUMNS)
    write_wrdata(tmp_path / "step_dn.dat", macro_trace(lambda t: -constant(t), clocks=6, residue0=-0.1,
                                                       packet_ratio=0.985), step_figures.COLUMNS)
    step_figures.main(str(tmp_path))
    printed = capsys.readouterr().out
    assert "disc_pct = 1.5000" in printed


def test_missing_instance_fails(tmp_path):
    write_wrdata(tmp_path / "step_up.dat", macro_trace(constant, clocks=6, residue0=0.1), step_figures.COLUMNS)
    with pytest.raises(OSError):
        step_figures.main(str(tmp_path))
