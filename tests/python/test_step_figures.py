import numpy as np
import pytest

import olf_clocks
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
    write_instances(tmp_path, 0.09, 0.09)
    step_figures.main(str(tmp_path))
    printed = capsys.readouterr().out
    assert "disc_pct = 1.5000" in printed


def test_missing_instance_fails(tmp_path):
    write_wrdata(tmp_path / "step_up.dat", macro_trace(constant, clocks=6, residue0=0.1), step_figures.COLUMNS)
    with pytest.raises(OSError):
        step_figures.main(str(tmp_path))


def test_signed_discontinuity_of_a_large_up_packet_is_negative():
    trace = macro_trace(constant, clocks=6, residue0=0.1, packet_ratio=1.02)
    from waveforms import sample_clocks
    sampled = sample_clocks(trace, step_figures.CLOCKS, ["va", "vmid", "vs"])
    assert step_figures.signed_discontinuity(sampled["count"], sampled["residue"], +1) == pytest.approx(-0.02, abs=1e-6)


def test_signed_discontinuity_of_a_small_down_packet():
    # a down packet 3% short gives x 3% less rise across the step than beside it
    trace = macro_trace(lambda t: -constant(t), clocks=6, residue0=-0.1, packet_ratio=0.97)
    from waveforms import sample_clocks
    sampled = sample_clocks(trace, step_figures.CLOCKS, ["va", "vmid", "vs"])
    assert step_figures.signed_discontinuity(sampled["count"], sampled["residue"], -1) == pytest.approx(-0.03, abs=1e-6)
    trace = macro_trace(lambda t: -constant(t), clocks=6, residue0=-0.1, packet_ratio=1.01)
    sampled = sample_clocks(trace, step_figures.CLOCKS, ["va", "vmid", "vs"])
    assert step_figures.signed_discontinuity(sampled["count"], sampled["residue"], -1) == pytest.approx(0.01, abs=1e-6)


def test_signed_worst_of_two_steps_keeps_its_sign():
    count = np.array([0, 0, 1, 1, 2, 2, 2])
    residue = np.array([0.5, 0.9, 0.3 + 0.01, 0.7 + 0.01, 0.1 - 0.02, 0.5 - 0.02, 0.9 - 0.02])
    # first step +0.01, second -0.03
    assert step_figures.signed_discontinuity(count, residue, +1) == pytest.approx(-0.03, abs=1e-9)
    residue = np.array([0.5, 0.9, 0.3 + 0.03, 0.7 + 0.03, 0.1 + 0.02, 0.5 + 0.02, 0.9 + 0.02])
    # first step +0.03, second -0.01
    assert step_figures.signed_discontinuity(count, residue, +1) == pytest.approx(0.03, abs=1e-9)


def test_worse_signed_in_both_orders():
    assert step_figures.worse_signed(-0.005, 0.003) == pytest.approx(-0.5)
    assert step_figures.worse_signed(0.003, -0.005) == pytest.approx(-0.5)
    assert step_figures.worse_signed(0.004, -0.001) == pytest.approx(0.4)
    assert step_figures.worse_signed(-0.001, 0.004) == pytest.approx(0.4)
    assert step_figures.worst_disc(-0.005, 0.003) == pytest.approx(0.5)


PERIOD = 500e-9
READY_CLOCK = 2
GATE_EDGE = 4e-9
TAU = 40e-9
VS = 0.3


def settle_trace(dumps, tracking=-0.5e-3, tau=TAU, vdd=1.8, spike=1e-3, pmos_lag=0.3e-9, step=0.1e-9):
    """Trace of the step bench's settle file. dumps maps a clock number to the kick on s in V
    when the switch closes, 20 ns after that clock's falling edge; the switch's gate crosses
    half the rail 1 ns after the next rising edge. s holds the tracking error, the decaying
    kick while the switch is closed, and a feedthrough spike that starts 1 ns before the gate
    crosses half the rail."""
    time = np.arange(0.0, (READY_CLOCK + 8.5) * PERIOD, step)
    phase = time % PERIOD
    clk = np.where(phase < PERIOD / 2, vdd, 0.0)
    ready = (time >= (READY_CLOCK + 0.5) * PERIOD).astype(float)
    gate = np.zeros_like(time)
    s = np.full_like(time, tracking)
    expected = {}
    for clock, kick in dumps.items():
        closed = (clock + 0.5) * PERIOD + 20e-9
        opened = (clock + 1) * PERIOD + 1e-9
        rise = np.clip((time - (closed - GATE_EDGE / 2)) / GATE_EDGE, 0, 1)
        fall = np.clip(((opened + GATE_EDGE / 2) - time) / GATE_EDGE, 0, 1)
        gate += vdd * np.minimum(rise, fall)
        left = kick * np.exp(-(opened - closed) / tau)
        s += np.where((time >= closed) & (time < opened), kick * np.exp(-np.clip(time - closed, 0, None) / tau), 0.0)
        s += np.where(time >= opened, left * np.exp(-np.clip(time - opened, 0, None) / 5e-9), 0.0)
        started = opened - 1e-9
        s += np.where(time >= started, spike * np.exp(-np.clip(time - started, 0, None) / 0.5e-9), 0.0)
        expected[clock] = kick * np.exp(-(opened - 2e-9 - closed) / tau) / VS
    gate_b = vdd - np.interp(time - pmos_lag, time, gate)
    trace = {"time": time, "clk": clk, "ready": ready, "vdda": np.full_like(time, vdd), "gate": gate,
             "gate_b": gate_b, "s": s, "vs": np.full_like(time, VS)}
    return trace, expected


def test_settling_reads_the_unsettled_part_of_the_packet():
    trace, expected = settle_trace({4: 0.09})
    assert expected[4] == pytest.approx(1e-3, rel=0.05)
    assert step_figures.settling(trace, step_figures.CLOCKS) == pytest.approx(expected[4], rel=2e-3)


def test_settling_sign_follows_the_residual():
    trace, expected = settle_trace({4: -0.09})
    assert step_figures.settling(trace, step_figures.CLOCKS) == pytest.approx(expected[4], rel=2e-3)
    assert expected[4] < 0


def test_settling_ignores_the_tracking_error():
    # a settled packet reads zero under 2 mV of tracking error (0.7% of a packet) and its spike
    trace, _ = settle_trace({4: 0.09}, tracking=2e-3, tau=5e-9)
    assert step_figures.settling(trace, step_figures.CLOCKS) == pytest.approx(0.0, abs=1e-7)


def test_settling_takes_the_next_sample_instant():
    # the photocurrent, and with it the tracking error, changes two clocks after the dump
    trace, expected = settle_trace({4: 0.09})
    later = trace["time"] > 6.7 * PERIOD
    trace["s"] = trace["s"] + np.where(later, 1e-3, 0.0)
    assert step_figures.settling(trace, step_figures.CLOCKS) == pytest.approx(expected[4], rel=2e-3)


def test_settling_is_read_at_the_half_rail_crossing():
    # slow gates at a 1.62 V rail: a threshold moved off half the rail, or a different lead,
    # reads the decaying residual at another instant
    trace, expected = settle_trace({4: 0.09}, vdd=1.62, tau=10e-9, spike=0.0)
    assert step_figures.settling(trace, step_figures.CLOCKS) == pytest.approx(expected[4], rel=2e-3)


def test_settling_picks_the_worse_dump_in_both_orders():
    trace, expected = settle_trace({3: 0.09, 5: -0.18})
    assert step_figures.settling(trace, step_figures.CLOCKS) == pytest.approx(expected[5], rel=2e-3)
    trace, expected = settle_trace({3: -0.18, 5: 0.09})
    assert step_figures.settling(trace, step_figures.CLOCKS) == pytest.approx(expected[3], rel=2e-3)


def test_settling_skips_a_dump_before_the_first_sample():
    trace, expected = settle_trace({READY_CLOCK: 0.9, 4: 0.09})
    assert step_figures.settling(trace, step_figures.CLOCKS) == pytest.approx(expected[4], rel=2e-3)


def test_settling_fails_without_a_dump_or_with_a_lone_gate():
    trace, _ = settle_trace({})
    with pytest.raises(ValueError):
        step_figures.settling(trace, step_figures.CLOCKS)
    trace, _ = settle_trace({4: 0.09})
    trace["gate_b"] = np.full_like(trace["time"], 1.8)
    with pytest.raises(ValueError):
        step_figures.settling(trace, step_figures.CLOCKS)
    trace, _ = settle_trace({4: 0.09}, pmos_lag=20e-9)
    with pytest.raises(ValueError):
        step_figures.settling(trace, step_figures.CLOCKS)
    trace, _ = settle_trace({4: 0.09})
    trace["vdda"] = np.zeros_like(trace["time"])
    with pytest.raises(ValueError):
        step_figures.settling(trace, step_figures.CLOCKS)


def write_instances(folder, settle_up, settle_down, olf_dn_from=None):
    write_wrdata(folder / "step_up.dat", macro_trace(constant, clocks=6, residue0=0.1, packet_ratio=1.01),
                 step_figures.COLUMNS)
    write_wrdata(folder / "step_dn.dat", macro_trace(lambda t: -constant(t), clocks=6, residue0=-0.1,
                                                     packet_ratio=0.985), step_figures.COLUMNS)
    for name, flag_from in (("olf_up.dat", None), ("olf_dn.dat", olf_dn_from)):
        trace = macro_trace(constant, clocks=6)
        trace["olf"] = np.zeros_like(trace["time"]) if flag_from is None else (trace["time"] > flag_from) * 1.0
        write_wrdata(folder / name, trace, olf_clocks.COLUMNS)
    for name, kick in (("settle_up.dat", settle_up), ("settle_dn.dat", settle_down)):
        trace, _ = settle_trace({4: kick}, step=0.25e-9)
        write_wrdata(folder / name, trace, step_figures.SETTLE_COLUMNS)


def test_main_prints_signed_and_settling_figures(tmp_path, capsys):
    write_instances(tmp_path, 0.09, -0.18)
    step_figures.main(str(tmp_path))
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.strip().splitlines() if " = " in line)
    assert float(figures["disc_pct"]) == pytest.approx(1.5)
    # the up packet 1% large and the down packet 1.5% short: x rises less across both steps
    assert float(figures["disc_up_signed_pct"]) == pytest.approx(-1.0)
    assert float(figures["disc_dn_signed_pct"]) == pytest.approx(-1.5)
    assert float(figures["disc_signed_pct"]) == pytest.approx(-1.5)
    assert float(figures["settle_up_pct"]) > 0 > float(figures["settle_dn_pct"])
    assert float(figures["settle_pct"]) == pytest.approx(-float(figures["settle_dn_pct"]))
    assert float(figures["settle_pct"]) == pytest.approx(0.2, rel=0.05)


def test_main_settling_worse_of_up_and_down_in_both_orders(tmp_path, capsys):
    write_instances(tmp_path, -0.18, 0.09)
    step_figures.main(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines() if " = " in line)
    assert float(figures["settle_pct"]) == pytest.approx(-float(figures["settle_up_pct"]))
    assert float(figures["settle_pct"]) == pytest.approx(0.2, rel=0.05)


def test_missing_or_garbled_settle_file_fails(tmp_path):
    write_instances(tmp_path, 0.09, 0.09)
    (tmp_path / "settle_dn.dat").unlink()
    with pytest.raises(OSError):
        step_figures.main(str(tmp_path))
    write_instances(tmp_path, 0.09, 0.09)
    text = (tmp_path / "settle_up.dat").read_text().splitlines()
    (tmp_path / "settle_up.dat").write_text("\n".join(line.rsplit(" ", 2)[0] for line in text) + "\n")
    with pytest.raises(ValueError):
        step_figures.main(str(tmp_path))


def test_main_counts_the_olf_clocks_of_either_instance(tmp_path, capsys):
    # ready at 2.75 us in the synthetic column: olf set after its second falling edge after
    # ready is seen at the samples from index 2 on, of 8 in the record
    write_instances(tmp_path, 0.09, 0.09, olf_dn_from=3.752e-6)
    step_figures.main(str(tmp_path))
    printed = capsys.readouterr().out
    assert "olf_up_clocks = 0\n" in printed
    assert "olf_dn_clocks = 6\n" in printed and "olf_dn_clocks_list: 2 3 4 5 6 7\n" in printed
    assert "olf_clocks = 6\n" in printed
