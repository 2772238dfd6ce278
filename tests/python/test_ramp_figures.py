import numpy as np
import pytest

import ramp_figures
from synthetic import macro_trace, ramp, write_wrdata
from waveforms import sample_clocks


def figures(trace, cf=400e-15):
    sampled = sample_clocks(trace, ramp_figures.CLOCKS, ["va", "vmid", "vs", "charge"])
    return ramp_figures.miscount(sampled, cf), sampled


def test_ideal_ramp_counts_right():
    (total, step), sampled = figures(macro_trace(ramp))
    assert total == 0 and step == 0
    # 1.5 pC is 12.5 packets of 120 fC; the count trails by the residue
    assert 11 <= sampled["count"][-1] <= 13


def test_dead_up_comparator_is_a_miscount():
    (total, step), sampled = figures(macro_trace(ramp, dead_up=True))
    assert sampled["count"][-1] == 0
    assert total >= 40


def test_core_leak_is_a_miscount():
    # 5 nA that the photodiode does not carry: two false packets over the ramp
    (total, step), _ = figures(macro_trace(ramp, leak=5e-9))
    assert total > 0
    assert step <= 2


def test_wrong_cf_is_a_miscount():
    (total, _), _ = figures(macro_trace(ramp), cf=200e-15)
    assert total > 0


def test_swapped_count_sign_is_a_miscount():
    (total, step), _ = figures(macro_trace(ramp, count_sign=-1))
    assert total > 0 and step > 0


def test_main_reads_run_folder(tmp_path, capsys):
    write_wrdata(tmp_path / "ramp.dat", macro_trace(ramp), ramp_figures.COLUMNS)
    (tmp_path / "run.log").write_text("cf_ff = 400\n")
    ramp_figures.main(str(tmp_path))
    printed = capsys.readouterr().out
    assert "miscount = 0\n" in printed and "miscount_step = 0\n" in printed


def test_missing_cf_fails(tmp_path):
    write_wrdata(tmp_path / "ramp.dat", macro_trace(ramp), ramp_figures.COLUMNS)
    (tmp_path / "run.log").write_text("cf_ff = \n")
    with pytest.raises(ValueError):
        ramp_figures.main(str(tmp_path))


def test_missing_data_fails(tmp_path):
    (tmp_path / "run.log").write_text("cf_ff = 400\n")
    with pytest.raises(OSError):
        ramp_figures.main(str(tmp_path))


def test_garbled_data_fails(tmp_path):
    (tmp_path / "ramp.dat").write_text("1 2 3\n4 5 6\n")
    (tmp_path / "run.log").write_text("cf_ff = 400\n")
    with pytest.raises(ValueError):
        ramp_figures.main(str(tmp_path))


def test_short_run_fails():
    with pytest.raises(ValueError):
        figures(macro_trace(ramp, clocks=50))
