import math
from types import SimpleNamespace

import numpy as np
import pytest

import model_bench
import synthetic

ELECTRON = 1.602176634e-19


def test_listed_cells_leave_the_deck_and_others_stay():
    lines = [".subckt core a b", "m1 a b", ".ends core", ".subckt column a", "x1 a core",
             ".ends column", ".SUBCKT Comparator x y", ".ends"]
    assert model_bench.without_cells(lines) == [".subckt column a", "x1 a core", ".ends column"]


def test_includes_are_inlined_and_the_kit_stays_included(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "inner.spice").write_text("r1 a b 1k\n")
    (tmp_path / "deck.sp").write_text(f"title\n.include cells/inner.spice\n.include {kit}/lib.spice\n")
    lines = model_bench.expand(str(tmp_path / "deck.sp"), str(kit))
    assert lines == ["title", "r1 a b 1k", f".include {kit}/lib.spice"]


def test_an_unresolved_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include $NOSUCHVARIABLE/x.spice\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.expand(str(tmp_path / "deck.sp"), str(tmp_path))


def test_programmed_charge_is_exact_on_the_pwl(tmp_path):
    (tmp_path / "deck.sp").write_text("t\niphoto photodiode 0 pwl(0 0 2.75u 0 52.75u 60n 60u 60n)\n")
    charge, current = model_bench.programmed(str(tmp_path / "deck.sp"))
    assert charge(52.75e-6) == pytest.approx(0.5 * 60e-9 * 50e-6, rel=1e-12)
    assert charge(60e-6) == pytest.approx(1.5e-12 + 60e-9 * 7.25e-6, rel=1e-12)
    assert current(27.75e-6) == pytest.approx(30e-9)
    assert np.all(np.diff([charge(t) for t in np.linspace(0, 60e-6, 50)]) >= 0)


def test_programmed_current_holds_after_the_last_point(tmp_path):
    (tmp_path / "deck.sp").write_text("t\niphoto photodiode 0 pwl(0 0 1u 10n)\n")
    charge, _ = model_bench.programmed(str(tmp_path / "deck.sp"))
    assert charge(3e-6) == pytest.approx(5e-15 + 10e-9 * 2e-6, rel=1e-12)


@pytest.mark.parametrize("text, value", [("2.75u", 2.75e-6), ("60n", 60e-9), ("1meg", 1e6),
                                         ("-100n", -100e-9), ("0", 0.0), ("1e-3", 1e-3)])
def test_spice_numbers(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value)


def test_a_garbled_number_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("six")


def test_a_file_under_root_is_copied_beside_the_deck(tmp_path, monkeypatch):
    # ngspice lowercases a quoted path, so a project under /tmp/tmp.AbC would lose its file
    root = tmp_path / "Project.AbC"
    (root / "build").mkdir(parents=True)
    (root / "build" / "Controller.vvp").write_text("image")
    (root / "deck.sp").write_text('title\n.model c d_cosim sim_args=["$ROOT/build/Controller.vvp"]\n')
    (root / "header.spice").write_text("* header\n")
    kit = tmp_path / "kit"
    kit.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(kit))
    environment = {"root": str(root), "header": str(root / "header.spice"), "netlist": "cells.spice"}
    folder = model_bench.compose(str(root / "deck.sp"), str(tmp_path / "Run"), environment)
    deck = (tmp_path / "Run" / "run.sp").read_text()
    assert 'sim_args=["./controller.vvp"]' in deck and "$ROOT" not in deck
    assert (tmp_path / "Run" / "controller.vvp").read_text() == "image"
    (root / "build" / "Controller.vvp").unlink()
    with pytest.raises(model_bench.BenchError):
        model_bench.compose(str(root / "deck.sp"), folder, environment)


def test_an_icarus_image_that_cannot_open_fails_the_run():
    log = "Circuit: t\n/tmp/x/controller.vvp: Unable to open input file.\n"
    assert model_bench.FAILED.search(log)


# charge run

def test_charge_parameters_of_a_known_record(tmp_path):
    folder = synthetic.charge_run(tmp_path / "charge")
    found = model_bench.charge_parameters(str(folder))
    assert found["g"] == pytest.approx(2.4e12, rel=1e-6)
    assert found["gain_up"] == pytest.approx(2.4e12, rel=1e-6)
    assert found["gain_dn"] == pytest.approx(2.4e12, rel=1e-6)
    assert found["leak"] == pytest.approx(3e-12, rel=1e-3)
    assert found["lag_up"] == pytest.approx(7e-9, rel=1e-3)
    assert found["lag_dn"] == pytest.approx(7e-9, rel=1e-3)
    assert found["r_up"] == pytest.approx(0.995, abs=1e-6)
    assert found["r_dn"] == pytest.approx(1.004, abs=1e-6)
    assert found["carry_up"] == pytest.approx(4e-9, rel=1e-3)
    assert found["carry_dn"] == pytest.approx(4e-9, rel=1e-3)
    assert found["window_open_up"] == pytest.approx(15e-9, abs=0.01e-9)
    assert found["window_open_dn"] == pytest.approx(15e-9, abs=0.01e-9)
    assert found["vs"] == pytest.approx(0.3) and found["vmid"] == pytest.approx(0.9)


@pytest.mark.parametrize("displaced", [4e-9, -2e-9])
def test_lag_is_taken_against_the_programmed_current(tmp_path, displaced):
    # the junction's displacement charge is in the sense record and not in the model's drive,
    # so the lag must hold it; every other figure sees the same current at both ends
    folder = synthetic.charge_run(tmp_path / "charge", displaced=displaced)
    found = model_bench.charge_parameters(str(folder))
    assert (found["lag_up"], found["lag_dn"]) == pytest.approx((7e-9, 7e-9), rel=1e-3)
    assert found["g"] == pytest.approx(2.4e12, rel=1e-6)
    assert found["leak"] == pytest.approx(3e-12, rel=1e-3)
    assert (found["r_up"], found["r_dn"]) == pytest.approx((0.995, 1.004), abs=1e-6)
    assert (found["carry_up"], found["carry_dn"]) == pytest.approx((4e-9, 4e-9), rel=1e-3)


@pytest.mark.parametrize("error", [1e-12, -4e-12])
def test_core_leak_is_taken_from_va_and_not_from_the_sense_record(tmp_path, error):
    # the sense record off by a picoampere, as abstol leaves it: the leak still reads 3 pA
    folder = synthetic.charge_run(tmp_path / "charge", sense_error=error)
    found = model_bench.charge_parameters(str(folder))
    assert found["leak"] == pytest.approx(3e-12, abs=0.01e-12)
    assert (found["lag_up"], found["lag_dn"]) == pytest.approx((7e-9, 7e-9), rel=1e-3)
    assert found["g"] == pytest.approx(2.4e12, rel=1e-4)


@pytest.mark.parametrize("logged", [0.0, 2e-12])
def test_leak_is_what_the_junction_does_not_carry(tmp_path, logged):
    # 5 pA of junction and 3 pA of core: the leak is the drift of va less the logged junction,
    # so the dark current that drives the model is 8 pA whatever the log says
    folder = synthetic.charge_run(tmp_path / "charge", junction=5e-12, leak=3e-12)
    (folder / "run.log").write_text(f"i_dark_a = {logged!r}\n")
    found = model_bench.charge_parameters(str(folder))
    assert found["leak"] + logged == pytest.approx(8e-12, abs=0.01e-12)
    assert (found["lag_up"], found["lag_dn"]) == pytest.approx((7e-9, 7e-9), rel=1e-3)


def test_ratios_are_taken_without_the_dark_current_carry(tmp_path):
    # 5 nA of junction, as at 125 C, carries 0.016 % of a packet off with each dump; the model
    # adds that itself, so the ratios must not hold it
    folder = synthetic.charge_run(tmp_path / "charge", junction=5e-9, leak=0.2e-9)
    (folder / "run.log").write_text("i_dark_a = 5e-09\n")
    found = model_bench.charge_parameters(str(folder))
    assert (found["r_up"], found["r_dn"]) == pytest.approx((0.995, 1.004), abs=1e-6)
    assert (found["carry_up"], found["carry_dn"]) == pytest.approx((4e-9, 4e-9), rel=1e-3)
    assert found["leak"] == pytest.approx(0.2e-9, rel=1e-3)


@pytest.mark.parametrize("r_up, r_dn", [(1.006, 0.997), (0.997, 1.006)])
def test_charge_parameters_tell_the_two_ratios_apart(tmp_path, r_up, r_dn):
    folder = synthetic.charge_run(tmp_path / "charge", r_up=r_up, r_dn=r_dn, carry=2e-9, lag=3e-9)
    found = model_bench.charge_parameters(str(folder))
    assert (found["r_up"], found["r_dn"]) == pytest.approx((r_up, r_dn), abs=1e-6)
    assert (found["carry_up"], found["carry_dn"]) == pytest.approx((2e-9, 2e-9), rel=1e-3)
    assert (found["lag_up"], found["lag_dn"]) == pytest.approx((3e-9, 3e-9), rel=1e-3)


def test_charge_parameters_fail_without_their_record(tmp_path):
    folder = synthetic.charge_run(tmp_path / "charge")
    (folder / "charge.dat").unlink()
    with pytest.raises(OSError):
        model_bench.charge_parameters(str(folder))


def test_charge_parameters_fail_on_a_garbled_record(tmp_path):
    folder = synthetic.charge_run(tmp_path / "charge")
    lines = (folder / "charge.dat").read_text().splitlines()
    (folder / "charge.dat").write_text("\n".join(line.rsplit(" ", 2)[0] for line in lines) + "\n")
    with pytest.raises(ValueError):
        model_bench.charge_parameters(str(folder))


def test_charge_parameters_fail_on_a_short_record(tmp_path):
    folder = synthetic.charge_run(tmp_path / "charge")
    lines = (folder / "charge.dat").read_text().splitlines()
    (folder / "charge.dat").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.charge_parameters(str(folder))


def test_a_dump_gate_that_never_moves_fails(tmp_path):
    folder = synthetic.charge_run(tmp_path / "charge")
    data = np.loadtxt(folder / "charge.dat")
    data[:, 15] = 0.0
    np.savetxt(folder / "charge.dat", data, fmt="%.9e")
    with pytest.raises(model_bench.BenchError):
        model_bench.charge_parameters(str(folder))


# threshold run

@pytest.mark.parametrize("delay", [-12.6e-9, 8e-9])
def test_threshold_parameters_move_the_strobe_by_the_decision_delay(tmp_path, delay):
    folder = synthetic.threshold_run(tmp_path / "threshold", slope=0.15e6, strobe_ns=10.8, delay=delay,
                                     up=1.2012, down=0.5991)
    found = model_bench.threshold_parameters(str(folder))
    assert found["decision_delay_s"] == pytest.approx(delay, rel=1e-6)
    assert found["strobe_s"] == pytest.approx(10.8e-9 + delay, rel=1e-6)
    assert found["strobe_edge_s"] == pytest.approx(10.8e-9)
    assert found["up_threshold_v"] == pytest.approx(1.2012)
    assert found["dn_threshold_v"] == pytest.approx(0.5991)
    assert found["slope_v_per_s"] == pytest.approx(0.15e6)


@pytest.mark.parametrize("missing", ["strobe_ns", "threshold_1", "threshold_3", "slope_v_per_s"])
def test_threshold_parameters_fail_on_a_missing_figure(tmp_path, missing):
    folder = synthetic.threshold_run(tmp_path / "threshold")
    text = (folder / "run.log").read_text()
    (folder / "run.log").write_text("\n".join(line for line in text.splitlines()
                                              if not line.startswith(missing)))
    with pytest.raises(ValueError):
        model_bench.threshold_parameters(str(folder))


def test_threshold_parameters_fail_without_a_log(tmp_path):
    with pytest.raises(OSError):
        model_bench.threshold_parameters(str(tmp_path))


def test_threshold_parameters_fail_on_a_zero_slope(tmp_path):
    folder = synthetic.threshold_run(tmp_path / "threshold", slope=0.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.threshold_parameters(str(folder))


# noise below the band

# (1/1e3 - 1/1e5)/(2π)² = 2.508e-5 s²; 1e-28 A²/Hz then gives 5.008e-17 C, 312.6 e-
BAND = (1 / 1e3 - 1 / 1e5) / (2 * np.pi) ** 2


def test_low_band_noise_of_a_white_current(tmp_path):
    folder = synthetic.noise_low_run(tmp_path / "noise_low", white=1e-28)
    found = model_bench.low_band_electrons(str(folder), 0.0)
    assert found["q_low_e"] == pytest.approx(math.sqrt(1e-28 * BAND) / ELECTRON, rel=1e-6)
    assert found["q_low_e"] == pytest.approx(312.6, abs=0.1)
    assert found["shot_e"] == 0


def test_low_band_noise_less_the_dark_shot_noise(tmp_path):
    # the dark current's shot noise is half the band's power: 2·e·156 pA = 5e-29 A²/Hz
    dark = 5e-29 / (2 * ELECTRON)
    folder = synthetic.noise_low_run(tmp_path / "noise_low", white=5e-29, dark=dark)
    found = model_bench.low_band_electrons(str(folder), dark)
    assert found["band_e"] == pytest.approx(312.6, abs=0.1)
    assert found["shot_e"] == pytest.approx(312.6 / math.sqrt(2), abs=0.1)
    assert found["q_low_e"] == pytest.approx(312.6 / math.sqrt(2), abs=0.1)
    assert found["rest_e2"] == pytest.approx(312.6 ** 2 / 2, rel=1e-3)


def test_low_band_noise_below_the_shot_noise_is_reported(tmp_path):
    # the band holds the shot noise of 100 pA, and the dark current measured is 150 pA
    folder = synthetic.noise_low_run(tmp_path / "noise_low", white=0.0, dark=100e-12)
    found = model_bench.low_band_electrons(str(folder), 150e-12)
    shot = 2 * ELECTRON * BAND / ELECTRON ** 2
    assert found["rest_e2"] == pytest.approx(-50e-12 * shot, rel=1e-6)
    assert found["q_low_e"] == 0


@pytest.mark.parametrize("spoil", ["missing", "columns", "negative", "nan"])
def test_low_band_noise_fails_on_a_bad_spectrum(tmp_path, spoil):
    folder = synthetic.noise_low_run(tmp_path / "noise_low")
    data = np.loadtxt(folder / "noise.dat")
    if spoil == "missing":
        (folder / "noise.dat").unlink()
    else:
        if spoil == "columns":
            data = data[:, :2]
        elif spoil == "negative":
            data[3, 3] = -1e-15
        else:
            data[3, 3] = np.nan
        np.savetxt(folder / "noise.dat", data)
    with pytest.raises((model_bench.BenchError, OSError)):
        model_bench.low_band_electrons(str(folder), 0.0)


# the model against the transistors

UP, DOWN = 1.2, 0.6


def record(count, residue):
    count = np.array(count)
    residue = np.array(residue, dtype=float)
    return SimpleNamespace(count=count, residue=residue, x=count + residue)


def test_equal_records_agree():
    transistors = record([0, 0, 1, 1, -1], [0.2, 0.9, 0.1, 0.5, 0.3])
    result = model_bench.compare(transistors, transistors.count, transistors.residue,
                                 np.full(5, 0.9), UP, DOWN)
    assert result["count_diff"] == 0 and result["residue_err_pct"] == 0
    assert len(result["differ"]) == 0 and len(result["marginal"]) == 0


@pytest.mark.parametrize("errors, worst", [([0, 0.007, 0, 0, -0.003, 0], 0.7),
                                           ([0, -0.003, 0, 0, 0.007, 0], 0.7)])
def test_the_worst_residue_error_in_either_order(errors, worst):
    count = [0, 0, 1, 1, 1, 1]
    residue = np.array([0.3, 0.8, 0.2, 0.6, 0.9, 0.4])
    model = record(count, residue + np.array(errors))
    result = model_bench.compare(model, count, residue, np.full(6, 0.9), UP, DOWN)
    assert result["residue_err_pct"] == pytest.approx(worst, abs=1e-9)
    assert result["count_diff"] == 0


def late_up_decision(margin):
    """The transistors decide up at the strobe before sample 1 and count after it, the model a
    clock later; the transistors' va at the model's decision instant of that strobe lay margin
    from the up threshold."""
    count = [0, 0, 1, 1, 1, 1]
    residue = np.array([0.5, 0.9, 0.2, 0.4, 0.6, 0.8])
    model = record([0, 0, 0, 1, 1, 1], [0.5, 0.9, 1.203, 0.4, 0.6, 0.8])
    va_decision = np.array([0.95, UP + margin, 1.3, 0.96, 1.02, 1.08])
    return model_bench.compare(model, count, residue, va_decision, UP, DOWN)


def test_a_late_decision_is_a_count_difference():
    result = late_up_decision(2.5e-3)
    assert result["count_diff"] == 1
    assert result["differ"].tolist() == [2] and len(result["marginal"]) == 0
    assert result["residue_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_a_marginal_decision_is_excused_and_its_x_compared():
    result = late_up_decision(-1.5e-3)
    assert result["count_diff"] == 0
    assert result["marginal"].tolist() == [2]
    # x: 0 + 1.203 against 1 + 0.2
    assert result["residue_err_pct"] == pytest.approx(0.3, abs=1e-9)


def test_a_down_decision_is_judged_against_the_down_threshold():
    count = [0, 0, -1, -1]
    residue = np.array([-0.5, -0.9, -0.2, -0.4])
    model = record([0, 0, 0, -1], [-0.5, -0.9, -1.2, -0.4])
    near_down = np.array([0.8, DOWN + 1e-3, 0.5, 0.8])
    near_up = np.array([0.8, UP + 1e-3, 0.5, 0.8])
    assert model_bench.compare(model, count, residue, near_down, UP, DOWN)["count_diff"] == 0
    assert model_bench.compare(model, count, residue, near_up, UP, DOWN)["count_diff"] == 1


@pytest.mark.parametrize("spoil", ["short", "nan residue", "nan va"])
def test_a_garbled_comparison_fails(spoil):
    count = np.array([0, 0, 1, 1])
    residue = np.array([0.5, 0.9, 0.2, 0.4])
    va = np.full(4, 0.9)
    if spoil == "short":
        count, residue, va = count[:3], residue[:3], va[:3]
    elif spoil == "nan residue":
        residue = np.array([0.5, np.nan, 0.2, 0.4])
    else:
        va = np.array([0.9, np.nan, 0.9, 0.9])
    with pytest.raises(model_bench.BenchError):
        model_bench.compare(record([0, 0, 1, 1], [0.5, 0.9, 0.2, 0.4]), count, residue, va, UP, DOWN)


@pytest.mark.parametrize("first, second", [(0.4, 0.1), (0.1, 0.4)])
def test_records_combine_to_their_worst(first, second):
    results = {"ramp": {"residue_err_pct": first, "count_diff": 1, "differ": [3, 4], "marginal": [4]},
               "fall": {"residue_err_pct": second, "count_diff": 2, "differ": [5, 6], "marginal": []}}
    figures = model_bench.combined(results)
    assert figures == {"residue_err_pct": 0.4, "count_diff": 3, "count_clocks_marginal": 1,
                       "count_clocks_differ": 4}
    results["fall"]["residue_err_pct"] = math.nan
    with pytest.raises(model_bench.BenchError):
        model_bench.combined(results)


# synthetic column records: the ideal macro decides at the rising edge and moves exact packets,
# and at 56 nA va climbs 70 mV a clock, so the decisions fall at phases 10 mV apart

def macro_parameters(**changes):
    import mimtally
    values = dict(corner="synthetic", run="test", period_s=500e-9, high_s=250e-9,
                  strobe_s=1.25e-9, sample_s=5e-9, window_open_s=15e-9, vmid_v=0.9, vs_v=0.3,
                  g_v_per_c=2.5e12, f_u_hz=math.inf, a=math.inf, beta=0.25, r_up=1.0, r_dn=1.0,
                  carry_s=0.0, vos_up_v=0.0, vos_dn_v=0.0, temperature_c=27.0, i_dark_a=0.0,
                  qn_e=0.0, q_low_e=0.0)
    return mimtally.Parameters(**{**values, **changes})


def column_against_model(tmp_path, sign, **changes):
    pwl = f"0 0 2.75u 0 2.7525u {sign * 56}n 60u {sign * 56}n"
    folder, _ = synthetic.column_run(tmp_path / "run", "run", pwl, clocks=40)
    trace, sampled = model_bench.clock_record(str(folder), "run", 40)
    photocharge, _ = model_bench.programmed(str(folder / "run.sp"))
    return model_bench.model_record(macro_parameters(**changes), trace, sampled, photocharge, 0.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_the_right_model_matches_the_synthetic_column(tmp_path, sign):
    result = column_against_model(tmp_path, sign)
    assert abs(result["model"].count[-1]) >= 8
    assert result["count_diff"] == 0 and len(result["differ"]) == 0
    assert result["residue_err_pct"] < 0.01


@pytest.mark.parametrize("sign, changes", [
    (1, {"vos_up_v": 0.02}), (1, {"vos_up_v": -0.02}),
    (-1, {"vos_dn_v": 0.02}), (-1, {"vos_dn_v": -0.02}),
    (1, {"strobe_s": 1.25e-9 + 125e-9}), (1, {"strobe_s": 1.25e-9 - 125e-9}),
    (-1, {"strobe_s": 1.25e-9 + 125e-9}), (-1, {"strobe_s": 1.25e-9 - 125e-9}),
])
def test_a_moved_threshold_or_decision_instant_moves_a_count(tmp_path, sign, changes):
    result = column_against_model(tmp_path, sign, **changes)
    assert result["count_diff"] >= 1
    assert len(result["marginal"]) == 0


@pytest.mark.parametrize("sign, changes", [(1, {"r_up": 1.01}), (-1, {"r_dn": 1.01}), (-1, {"r_dn": 0.99})])
def test_a_wrong_packet_ratio_shows_in_the_residue(tmp_path, sign, changes):
    result = column_against_model(tmp_path, sign, **changes)
    assert result["residue_err_pct"] > 5


# the printed figures, from synthetic block benches and column runs

def bench_folders(tmp_path, r_up=1.0, r_dn=1.0):
    """Block bench outputs of an ideal column (g 2.5e12, no dark current, decisions at the
    rising edge on 1.2 and 0.6 V), with the given packet ratios, beside its ideal ramp and fall."""
    folders = {
        "charge": synthetic.charge_run(tmp_path / "charge", g=2.5e12, leak=0.0, junction=0.0, lag=0.1e-9,
                                       r_up=r_up, r_dn=r_dn, carry=0.01e-9, window_open=15e-9),
        "threshold": synthetic.threshold_run(tmp_path / "threshold", slope=0.15e6, strobe_ns=1.25,
                                             delay=0.0, up=1.2, down=0.6),
        # 100 e- below the band
        "noise_low": synthetic.noise_low_run(tmp_path / "noise_low", white=(100 * ELECTRON) ** 2 / BAND),
    }
    for name, text in (("beta", "beta = 0.25\n"), ("ota", "ota_gain_db = 200.0\n"), ("noise", "qn_e = 1000.0\n")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text(text)
        folders[name] = tmp_path / name
    folders["ramp"], ramp = synthetic.column_run(tmp_path / "ramp", "ramp", "0 0 2.75u 0 52.75u 60n 60u 60n", 100)
    folders["fall"], fall = synthetic.column_run(tmp_path / "fall", "fall", "0 0 2.75u 0 3.25u -56n 20u -56n", 20)
    return {name: str(folder) for name, folder in folders.items()}, ramp, fall


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


def packets(trace, clocks):
    sampled = model_bench.sample_clocks(trace, clocks, ["va", "vmid", "vs", "charge"])
    return abs(int(sampled["count"][-1] - sampled["count"][0]))


@pytest.mark.parametrize("r_up, r_dn, worst", [(1.0, 1.002, "fall"), (1.0005, 1.0, "ramp")])
def test_printed_figures_of_known_benches(tmp_path, capsys, r_up, r_dn, worst):
    folders, ramp, fall = bench_folders(tmp_path, r_up, r_dn)
    model_bench.report(str(tmp_path), folders, "synthetic", 27.0)
    figures = printed(capsys)

    assert figures["g_v_per_pc"] == pytest.approx(2.5, rel=1e-6)
    assert figures["r_up"] == pytest.approx(r_up, abs=2e-6)
    assert figures["r_dn"] == pytest.approx(r_dn, abs=2e-6)
    assert figures["beta"] == 0.25
    assert figures["lag_ns"] == pytest.approx(0.1, abs=1e-3)
    assert figures["window_open_up_ns"] == pytest.approx(15, abs=0.01)
    assert figures["decision_ns"] == pytest.approx(1.25, abs=1e-6)
    assert figures["vos_up_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["vos_dn_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["qn_e"] == 1000 and figures["q_low_e"] == pytest.approx(100, abs=0.1)

    # each packet of the wrong ratio leaves its error on the residue, and no decision moves
    counted = {"ramp": packets(ramp, 100), "fall": packets(fall, 20)}
    assert counted["ramp"] >= 10 and counted["fall"] >= 3
    expected = {"ramp": 100 * (r_up - 1) * counted["ramp"], "fall": 100 * (r_dn - 1) * counted["fall"]}
    assert figures["ramp_residue_err_pct"] == pytest.approx(expected["ramp"], abs=0.01)
    assert figures["fall_residue_err_pct"] == pytest.approx(expected["fall"], abs=0.01)
    assert figures["residue_err_pct"] == pytest.approx(expected[worst], abs=0.01)
    assert figures["residue_err_pct"] > 0.5
    assert figures["count_diff"] == 0 and figures["count_clocks_differ"] == 0
    assert figures["count_clocks_marginal"] == 0

    # two samples of √(1000² + 100²) e-, 1421 e-, against 511 packets of 120 fC
    assert figures["q_read_e"] == pytest.approx(1421.3, rel=0.05)
    assert figures["dr_db"] == pytest.approx(
        20 * math.log10(511 * r_up * 0.3 / 2.5e12 / (figures["q_read_e"] * ELECTRON)), abs=0.01)

    written = (tmp_path / "parameters.toml").read_text()
    assert "beta = 0.25\n" in written and "temperature_c = 27.0\n" in written
    assert "period_s = 5e-07  # typed" in written


def test_printed_count_difference_of_a_moved_threshold(tmp_path, capsys):
    folders, _, _ = bench_folders(tmp_path)
    synthetic.threshold_run(tmp_path / "threshold", slope=0.15e6, strobe_ns=1.25, delay=0.0, up=1.22,
                            down=0.6)
    model_bench.report(str(tmp_path), folders, "synthetic", 27.0)
    figures = printed(capsys)
    assert figures["vos_up_mv"] == pytest.approx(20, abs=1e-6)
    assert figures["count_diff"] >= 1
    assert figures["count_clocks_differ"] == figures["count_diff"] + figures["count_clocks_marginal"]


@pytest.mark.parametrize("name, file", [("fall", "fall.dat"), ("ramp", "run.sp"), ("beta", "run.log"),
                                        ("noise_low", "noise.dat"), ("charge", "charge.dat")])
def test_the_report_fails_without_an_input(tmp_path, name, file):
    folders, _, _ = bench_folders(tmp_path)
    (tmp_path / name / file).unlink()
    with pytest.raises(SystemExit) as stopped:
        model_bench.report(str(tmp_path), folders, "synthetic", 27.0)
    assert stopped.value.code != 0


def test_the_report_fails_on_a_garbled_count(tmp_path):
    folders, _, _ = bench_folders(tmp_path)
    data = np.loadtxt(tmp_path / "fall" / "fall.dat")
    data[len(data) // 2:, 15] = 0.5
    np.savetxt(tmp_path / "fall" / "fall.dat", data)
    with pytest.raises(SystemExit):
        model_bench.report(str(tmp_path), folders, "synthetic", 27.0)


# a decision that the transistors made on va within a millivolt of the threshold, where the
# model's threshold lies 1.5 mV beyond it: the clock is excused where va is read at the model's
# strobe, 243.75 ns before the sample, and never at the mirrored instant 243.75 ns after it,
# when the packet has already moved va by a span

@pytest.mark.parametrize("sign, changes", [(1, {"vos_up_v": 1.5e-3}), (-1, {"vos_dn_v": -1.5e-3})])
def test_a_marginal_clock_is_excused_at_the_decision_instant(tmp_path, sign, changes):
    # 96.25 nA from 2.75 us brings va 0.5 mV past the threshold at the strobe of 4.0 us
    current = f"{sign * 96.25}n"
    folder, _ = synthetic.column_run(tmp_path / "run", "run", f"0 0 2.75u 0 2.7525u {current} 30u {current}", 12)
    trace, sampled = model_bench.clock_record(str(folder), "run", 12)
    photocharge, _ = model_bench.programmed(str(folder / "run.sp"))
    parameters = macro_parameters(**changes)
    result = model_bench.model_record(parameters, trace, sampled, photocharge, 0.0)
    assert result["differ"].tolist() == [3]
    assert result["marginal"].tolist() == [3] and result["count_diff"] == 0

    # the decision that set them apart came at the strobe before sample 2
    threshold = 0.9 + sign * 0.3
    decision = sampled["time"][2] + parameters.strobe_offset_s
    assert parameters.strobe_offset_s == pytest.approx(-243.75e-9)
    assert decision == pytest.approx(4.0e-6, abs=1e-12)
    assert result["va_decision"][2] == pytest.approx(np.interp(decision, trace["time"], trace["va"]), abs=1e-9)
    assert sign * (result["va_decision"][2] - threshold) == pytest.approx(0.5e-3, abs=0.2e-3)
    mirrored = sampled["time"][2] - parameters.strobe_offset_s
    assert abs(np.interp(mirrored, trace["time"], trace["va"]) - threshold) > 0.1
