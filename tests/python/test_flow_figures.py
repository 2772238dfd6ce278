import pytest

import flow_figures


def path_report(group, kind, check, slack):
    status = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: released[1]$_DFF_NP0_\n"
            f"            (falling edge-triggered flip-flop clocked by clk)\n"
            f"Endpoint: count[3]$_DFFE_NN0P_ ({check} check against falling-edge clock clk)\n"
            f"Path Group: {group}\n"
            f"Path Type: {kind}\n\n"
            f"   0.101  750.703 ^ count[3]$_DFFE_NN0P_/CLK_N (sky130_fd_sc_hd__dfrtn_1)\n"
            f"   0.205  750.971   library {check} time\n"
            f"          750.971   data required time\n"
            f"-----------------------------------------------------------\n"
            f"{slack:16.3f}   slack ({status})\n\n\n")


def timing_log(tmp_path, name, setup, hold, slew=0, cap=0, antennas=0, extra="",
               recovery=497.831, removal=1.500):
    path = tmp_path / f"timing_{name}.log"
    path.write_text(
        "[INFO ORD-0030] Using 1 thread(s).\n"
        + path_report("asynchronous", "max", "recovery", recovery)
        + path_report("clk", "max", "setup", setup)
        + path_report("asynchronous", "min", "removal", removal)
        + path_report("clk", "min", "hold", hold)
        + f"setup_ns = {setup:.3f}\n"
        f"hold_ns = {hold:.3f}\n"
        f"slew_violations = {slew}\n"
        f"cap_violations = {cap}\n"
        f"[INFO ANT-0002] Found {antennas} net violations.\n"
        "[INFO ANT-0001] Found 0 pin violations.\n"
        "cells = 180\n"
        "die_width_um = 47.56\n"
        "die_height_um = 47.56\n" + extra)
    return str(path)


def run(tmp_path, drc, corners, asynchronous=None):
    asynchronous = asynchronous or {}
    read = {name: flow_figures.read_corner(timing_log(tmp_path, name, *values,
                                                      **asynchronous.get(name, {})))
            for name, values in corners.items()}
    return flow_figures.figures(drc, read)


@pytest.mark.parametrize("hot, cold, expected", [
    ((2.192, 0.749), (1.692, 0.762), 0.749),
    ((2.192, 0.749), (0.400, 0.762), 0.400),
    ((0.300, 0.749), (1.692, 0.762), 0.300),
    ((2.192, 0.749), (1.692, -0.050), -0.050),
])
def test_slack_slow_takes_every_slow_corner(tmp_path, hot, cold, expected):
    out = run(tmp_path, 0, {"slow": hot, "slow_cold": cold, "fast": (4.051, 0.235)})
    assert out["slack_slow_ns"] == pytest.approx(expected)
    assert out["slack_fast_ns"] == pytest.approx(0.235)


def test_slack_fast_is_not_taken_from_a_slow_corner(tmp_path):
    out = run(tmp_path, 0, {"slow": (2.0, 0.1), "slow_cold": (1.5, 0.2), "fast": (4.0, 0.9)})
    assert out["slack_fast_ns"] == pytest.approx(0.9)
    assert out["slack_slow_ns"] == pytest.approx(0.1)


def test_violations_count_slew_cap_antennas_and_drc(tmp_path):
    out = run(tmp_path, 2, {"slow": (2.0, 0.7, 1, 0), "slow_cold": (1.7, 0.7, 0, 3),
                            "fast": (4.0, 0.2, 0, 0, 1)})
    assert out["electrical_violations"] == 4
    assert out["antenna_nets"] == 1
    assert out["violations"] == 2 + 4 + 1


def test_clean_flow_has_no_violations(tmp_path):
    out = run(tmp_path, 0, {"slow": (2.0, 0.7), "fast": (4.0, 0.2)})
    assert out["violations"] == 0


def test_missing_fast_corner_fails(tmp_path):
    with pytest.raises(flow_figures.FlowError):
        run(tmp_path, 0, {"slow": (2.0, 0.7), "slow_cold": (1.7, 0.7)})


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "timing.log"
    path.write_text("setup_ns = 1.0\n[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(flow_figures.FlowError, match="hold_ns"):
        flow_figures.read_corner(str(path))


@pytest.mark.parametrize("line, garbled, message", [
    ("hold_ns = 0.700", "hold_ns = nan", "hold_ns"),
    ("[INFO ANT-0002] Found 0 net violations.\n", "", "antenna"),
])
def test_garbled_or_missing_line_fails(tmp_path, line, garbled, message):
    path = timing_log(tmp_path, "slow", 2.0, 0.7)
    text = open(path).read()
    assert line in text
    open(path, "w").write(text.replace(line, garbled))
    with pytest.raises(flow_figures.FlowError, match=message):
        flow_figures.read_corner(path)


def test_figure_printed_twice_fails(tmp_path):
    path = timing_log(tmp_path, "slow", 2.0, 0.7, extra="setup_ns = 5.000\n")
    with pytest.raises(flow_figures.FlowError, match="twice"):
        flow_figures.read_corner(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(flow_figures.FlowError):
        flow_figures.read_corner(str(tmp_path / "absent.log"))


def test_command_line(tmp_path, capsys):
    slow = timing_log(tmp_path, "slow", 2.192, 0.749)
    cold = timing_log(tmp_path, "slow_cold", 1.692, 0.762)
    fast = timing_log(tmp_path, "fast", 4.051, 0.235)
    flow_figures.main(["0", f"slow={slow}", f"slow_cold={cold}", f"fast={fast}"])
    printed = capsys.readouterr().out
    assert "slack_slow_ns = 0.749\n" in printed
    assert "setup_slow_cold_ns = 1.692\n" in printed
    assert "violations = 0\n" in printed
    with pytest.raises(flow_figures.FlowError):
        flow_figures.main(["x", f"slow={slow}", f"fast={fast}"])


def test_recovery_and_removal_are_read_per_corner(tmp_path):
    out = run(tmp_path, 0, {"slow": (2.343, 0.628), "fast": (4.101, 0.198)},
              {"slow": {"recovery": 497.947, "removal": 1.005},
               "fast": {"recovery": 499.281, "removal": 0.403}})
    assert out["recovery_slow_ns"] == pytest.approx(497.947)
    assert out["removal_slow_ns"] == pytest.approx(1.005)
    assert out["recovery_fast_ns"] == pytest.approx(499.281)
    assert out["removal_fast_ns"] == pytest.approx(0.403)
    assert out["slack_slow_ns"] == pytest.approx(0.628)
    assert out["slack_fast_ns"] == pytest.approx(0.198)


@pytest.mark.parametrize("removal, recovery, expected", [
    (0.150, 497.8, 0.150),
    (0.900, 497.8, 0.628),
    (0.900, 0.050, 0.050),
    (0.900, -0.300, -0.300),
    (-0.020, 497.8, -0.020),
])
def test_slack_slow_takes_recovery_and_removal(tmp_path, removal, recovery, expected):
    out = run(tmp_path, 0, {"slow": (2.343, 0.628), "slow_cold": (1.875, 0.700),
                            "fast": (4.101, 0.198)},
              {"slow_cold": {"recovery": recovery, "removal": removal}})
    assert out["slack_slow_ns"] == pytest.approx(expected)
    assert out["slack_fast_ns"] == pytest.approx(0.198)


def test_slack_fast_takes_its_removal(tmp_path):
    out = run(tmp_path, 0, {"slow": (2.0, 0.7), "fast": (4.0, 0.9)},
              {"fast": {"removal": 0.12}, "slow": {"removal": 0.95}})
    assert out["slack_fast_ns"] == pytest.approx(0.12)
    assert out["slack_slow_ns"] == pytest.approx(0.7)


@pytest.mark.parametrize("check", ["recovery", "removal"])
def test_missing_asynchronous_path_fails(tmp_path, check):
    path = timing_log(tmp_path, "slow", 2.0, 0.7)
    text = open(path).read()
    kind = "max" if check == "recovery" else "min"
    block = path_report("asynchronous", kind, check, 497.831 if kind == "max" else 1.500)
    assert block in text
    open(path, "w").write(text.replace(block, ""))
    with pytest.raises(flow_figures.FlowError, match=f"{check}_ns"):
        flow_figures.read_corner(path)


def test_asynchronous_path_of_the_wrong_check_fails(tmp_path):
    path = timing_log(tmp_path, "slow", 2.0, 0.7)
    text = open(path).read()
    open(path, "w").write(text.replace("library removal time", "library hold time"))
    with pytest.raises(flow_figures.FlowError, match="removal"):
        flow_figures.read_corner(path)


def test_two_recovery_paths_fail(tmp_path):
    path = timing_log(tmp_path, "slow", 2.0, 0.7,
                      extra=path_report("asynchronous", "max", "recovery", 480.0))
    with pytest.raises(flow_figures.FlowError, match="two recovery"):
        flow_figures.read_corner(path)


def test_asynchronous_path_without_slack_fails(tmp_path):
    path = timing_log(tmp_path, "slow", 2.0, 0.7)
    text = open(path).read()
    open(path, "w").write(text.replace("1.500   slack (MET)", "nan   slack (MET)"))
    with pytest.raises(flow_figures.FlowError, match="asynchronous"):
        flow_figures.read_corner(path)
