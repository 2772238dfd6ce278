import numpy as np
import pytest

import olf_clocks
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


UNIT = "sky130_fd_pr__cap_mim_m3_1 w=4.74 l=4.74"
DECK = "".join(f"xcf{n} cf_test 0 {UNIT}\n" for n in range(1, 9))


def cells(wiring="Cw1 pdin va 4.0e-14", unit=UNIT, units=8):
    lines = [f"X{n} pdin va {unit}" for n in range(units)]
    return "\n".join([".subckt other a b", "C1 pdin va 1p", ".ends other",
                      ".subckt core vdda vss pdin va", *lines, wiring, "Cw2 pdin vss 2.0e-14",
                      "Cw3 va vss 3f", ".ends core"]) + "\n"


def run_folder_with(tmp_path, trace, cf_ff, cells_text, olf=None):
    write_wrdata(tmp_path / "ramp.dat", trace, ramp_figures.COLUMNS)
    flag = {"time": trace["time"], "clk": trace["clk"], "ready": trace["ready"],
            "olf": np.zeros_like(trace["time"]) if olf is None else olf}
    write_wrdata(tmp_path / "olf.dat", flag, olf_clocks.COLUMNS)
    (tmp_path / "run.log").write_text(f"cf_ff = {cf_ff}\n")
    (tmp_path / "cells.spice").write_text(cells_text)
    (tmp_path / "run.sp").write_text(DECK)


def test_feedback_wiring_in_either_order_and_unit():
    assert ramp_figures.feedback(cells(), DECK) == pytest.approx(40e-15)
    assert ramp_figures.feedback(cells("Cw1 va pdin 40f"), DECK) == pytest.approx(40e-15)
    assert ramp_figures.feedback(cells("Cw1 va pdin 0.04p"), DECK) == pytest.approx(40e-15)


def test_unreadable_feedback_capacitor_fails():
    with pytest.raises(ValueError):
        ramp_figures.feedback(cells("Cw1 pdin va {cwire}"), DECK)
    with pytest.raises(ValueError):
        ramp_figures.feedback(cells("Cw1 pdin va 40f m=2"), DECK)


def test_feedback_needs_the_replica_units():
    with pytest.raises(ValueError):
        ramp_figures.feedback(cells(unit="sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85"), DECK)
    with pytest.raises(ValueError):
        ramp_figures.feedback(cells(units=7), DECK)
    with pytest.raises(ValueError):
        ramp_figures.feedback(cells(), "")
    with pytest.raises(ValueError):
        ramp_figures.feedback(cells().replace(".subckt core", ".subckt cure"), DECK)


def test_main_reads_run_folder(tmp_path, capsys):
    # 360 fF of units and 40 fF of wiring make the 400 fF of the synthetic column
    run_folder_with(tmp_path, macro_trace(ramp), 360, cells())
    ramp_figures.main(str(tmp_path))
    printed = capsys.readouterr().out
    assert "miscount = 0\n" in printed and "miscount_step = 0\n" in printed
    assert "cf_wiring_ff = 40.000\n" in printed


def test_main_without_the_wiring_miscounts(tmp_path, capsys):
    # the same column read with the units alone is 10% off, which the count check must see
    run_folder_with(tmp_path, macro_trace(ramp), 360, cells(wiring=""))
    ramp_figures.main(str(tmp_path))
    assert "miscount = 0\n" not in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path):
    run_folder_with(tmp_path, macro_trace(ramp), 360, cells())
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(OSError):
        ramp_figures.main(str(tmp_path))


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


def test_main_prints_the_clocks_with_olf_set(tmp_path, capsys):
    trace = macro_trace(ramp)
    ready = trace["time"][np.nonzero(trace["ready"] > 0.5)[0][0]]
    # set just after the third falling edge after ready, so that the samples from the fourth
    # clock on (index 3, of 102 in the record) see it
    olf = (trace["time"] > ready + 3 * 500e-9 + 2e-9).astype(float)
    run_folder_with(tmp_path, trace, 360, cells(), olf=olf)
    ramp_figures.main(str(tmp_path))
    printed = capsys.readouterr().out
    assert "olf_clocks = 99\n" in printed
    assert "olf_clocks_list: 3 4 5 " in printed


def test_main_prints_no_olf_clock_on_a_clear_flag(tmp_path, capsys):
    run_folder_with(tmp_path, macro_trace(ramp), 360, cells())
    ramp_figures.main(str(tmp_path))
    printed = capsys.readouterr().out
    assert "olf_clocks = 0\n" in printed and "olf_clocks_list: none" in printed


def test_missing_olf_record_fails(tmp_path):
    run_folder_with(tmp_path, macro_trace(ramp), 360, cells())
    (tmp_path / "olf.dat").unlink()
    with pytest.raises(OSError):
        ramp_figures.main(str(tmp_path))
