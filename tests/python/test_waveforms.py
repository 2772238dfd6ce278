import numpy as np
import pytest

import waveforms


def test_edges_direction_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert waveforms.edges(time, signal, 0.5, rising=True) == pytest.approx([0.5])
    assert waveforms.edges(time, signal, 0.5, rising=False) == pytest.approx([2.5])


def test_decode_count_twos_complement():
    def bits(value):
        unsigned = value + 1024 if value < 0 else value
        return [float((unsigned >> bit) & 1) for bit in range(10)]

    values = [0, 1, 511, -1, -512, 37, -200]
    decoded = waveforms.decode_count(np.array([bits(value) for value in values]))
    assert list(decoded) == values


def test_decode_count_rejects_a_bit_between_levels():
    with pytest.raises(ValueError):
        waveforms.decode_count(np.array([[0.5] + [0.0] * 9]))


def test_sample_is_before_the_falling_edge():
    # va steps at each falling edge; the sample must see the value before it
    period = 500e-9
    time = np.arange(0.0, 10 * period, 1e-9)
    clk = np.where((time % period) < period / 2, 1.8, 0.0)
    edges_passed = np.floor((time - period / 2) / period) + 1
    trace = {"time": time, "clk": clk, "ready": (time > 0.75 * period).astype(float),
             "va": 0.9 + 0.01 * edges_passed, "vmid": np.full_like(time, 0.9), "vs": np.full_like(time, 0.3)}
    for bit in range(10):
        trace[f"count{bit}"] = np.zeros_like(time)
    sampled = waveforms.sample_clocks(trace, 3, ["va", "vmid", "vs"])
    # falling edges after ready are at 1.5, 2.5, 3.5, 4.5 periods; before each, 1, 2, 3, 4 edges had passed
    assert sampled["va"] == pytest.approx([0.91, 0.92, 0.93, 0.94], abs=1e-9)
    assert sampled["time"][0] == pytest.approx(1.5 * period - 5e-9, abs=1e-9)


def test_read_figure_takes_last_value_and_fails_when_absent(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("cf_ff = 390\nother = 1\ncf_ff = 401.5\n")
    assert waveforms.read_figure(log, "cf_ff") == 401.5
    with pytest.raises(ValueError):
        waveforms.read_figure(log, "missing")


def test_read_wrdata_checks_columns(tmp_path):
    path = tmp_path / "data.dat"
    np.savetxt(path, np.array([[0, 1, 0, 2], [1, 1, 1, 2]]))
    assert list(waveforms.read_wrdata(path, ["a", "b"])["b"]) == [2, 2]
    with pytest.raises(ValueError):
        waveforms.read_wrdata(path, ["a", "b", "c"])
    path.write_text("0 nan 0 1\n1 1 1 1\n")
    with pytest.raises(ValueError):
        waveforms.read_wrdata(path, ["a", "b"])
