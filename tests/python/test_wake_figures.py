import numpy as np
import pytest

import olf_clocks
import wake_figures
from synthetic import write_wrdata

PERIOD = 500e-9
STEP = 1e-9
END = 10.1e-6
# pd as the deck drives it: the long run released 100 ns after a rising edge, the short run
# 4 ns before a falling edge
POWER_DOWN = [(6e-9, 3.1e-6), (6.1e-6, 7.7465e-6)]
NBIAS = 0.6355
IREF = 0.6408
RAIL = 1.8
RESET_EDGES = 5


def falling_edges():
    return np.arange(PERIOD / 2, END, PERIOD) + 0.5e-9


def settled_va(time, falling):
    """va at vmid, kicked for 10 ns just after every edge, by a different step each clock."""
    va = np.full_like(time, 0.9)
    for index, edge in enumerate(falling):
        va[(time > edge) & (time < edge + 10e-9)] += 1e-3 * (2 + index % 5)
        rising = edge - PERIOD / 2
        va[(time > rising) & (time < rising + 10e-9)] -= 1e-3 * (3 + index % 4)
    return va


def wake_trace(va=None, nbias_tau=(100e-9, 100e-9), short_hold=None, ready_edges=RESET_EDGES):
    """A record of the deck's two releases; va(time, runs) is added to the settled va, runs
    holding each release and the end of its run."""
    time = np.arange(0, END, STEP)
    falling = falling_edges()
    clk = np.where((time % PERIOD) < PERIOD / 2, RAIL, 0.0)
    down = list(POWER_DOWN)
    if short_hold is not None:
        down[1] = (down[1][1] - short_hold, down[1][1])
    pd = np.zeros_like(time)
    rst = np.zeros_like(time)
    ready = np.zeros_like(time)
    nbias = np.zeros_like(time)
    iref = np.full_like(time, RAIL)
    runs = []
    for index, (start, release) in enumerate(down):
        pd[(time >= start) & (time < release)] = RAIL
        reset_end = falling[falling > release][ready_edges - 1]
        stop = down[index + 1][0] if index + 1 < len(down) else END
        rst[(time >= start) & (time < reset_end)] = RAIL
        ready[(time >= reset_end) & (time < stop)] = 1.0
        after = (time >= release) & (time < stop)
        rise = 1 - np.exp(-(time[after] - release) / nbias_tau[index])
        nbias[after] = NBIAS * rise
        iref[after] = RAIL + (IREF - RAIL) * rise
        # power-down pulls nbias to vss and lets the iref pin rise to the mirror's supply
        off = (time >= stop) & (time < stop + 1e-6)
        if index + 1 < len(down):
            fall = np.exp(-(time[off] - stop) / 50e-9)
            nbias[off] = NBIAS * fall
            iref[off] = RAIL + (IREF - RAIL) * fall
            nbias[time >= stop + 1e-6] = 0.0
            iref[time >= stop + 1e-6] = RAIL
        runs.append((release, stop))
    values = settled_va(time, falling)
    if va is not None:
        values = values + va(time, runs)
    return {"time": time, "clk": clk, "pd": pd, "rst": rst, "ready": ready, "va": values,
            "nbias": nbias, "iref": iref}


def after_release(function, run=None):
    """A disturbance of va through each run from its release, or through one run only."""
    def disturbance(time, runs):
        total = np.zeros_like(time)
        for index, (release, stop) in enumerate(runs):
            if run is not None and wake_figures.RUNS[index] != run:
                continue
            later = (time >= release) & (time < stop)
            total[later] += function(time[later] - release)
        return total
    return disturbance


def ring(elapsed):
    return 5e-3 * np.exp(-elapsed / 1e-6) * np.cos(2 * np.pi * 1.3e6 * elapsed)


def drift(rate):
    return lambda elapsed: rate * elapsed


def test_settled_va_with_kicks_passes():
    results = wake_figures.figures(wake_trace())
    for run in wake_figures.RUNS:
        assert results[run]["va_spread_mv"] == pytest.approx(0.0, abs=1e-9)
        assert results[run]["wake_us"] < 5
    # va just after the falling edge that drops rst differs from the sample instants by the kick
    trace = wake_trace()
    assert np.max(trace["va"]) - 0.9 >= 2e-3


def test_ready_at_the_fifth_falling_edge():
    results = wake_figures.figures(wake_trace())
    assert results["long"]["ready_us"] == pytest.approx(2.1505, abs=1e-3)
    assert results["short"]["ready_us"] == pytest.approx(2.0040, abs=1e-3)
    assert results["long"]["wake_us"] == pytest.approx(results["long"]["ready_us"], abs=1e-6)
    assert results["short"]["wake_us"] == pytest.approx(results["short"]["ready_us"], abs=1e-6)


def test_bias_settling_time():
    # 1 mV of 0.6355 V after a single-pole rise: tau ln(635.5)
    expected = 100e-9 * np.log(NBIAS / 1e-3) * 1e6
    results = wake_figures.figures(wake_trace())
    assert results["long"]["bias_settle_us"] == pytest.approx(expected, abs=2e-3)
    assert results["short"]["bias_settle_us"] == pytest.approx(expected, abs=2e-3)
    iref_expected = 100e-9 * np.log((RAIL - IREF) / 1e-3) * 1e6
    assert results["long"]["iref_settle_us"] == pytest.approx(iref_expected, abs=2e-3)
    assert results["final"]["nbias_final_v"] == pytest.approx(NBIAS, abs=1e-6)


def test_slow_bias_sets_the_wake():
    # nbias with a 400 ns pole settles at about 2.45 us, after ready; its final value is taken
    # 2.95 us after the release, still 0.4 mV short
    tau = 400e-9
    results = wake_figures.figures(wake_trace(nbias_tau=(tau, 100e-9)))
    short_of_final = NBIAS * np.exp(-2.95e-6 / tau)
    expected = tau * np.log(NBIAS / (1e-3 + short_of_final)) * 1e6
    assert results["long"]["wake_us"] == pytest.approx(expected, abs=3e-3)
    assert results["long"]["wake_us"] == pytest.approx(results["long"]["bias_settle_us"], abs=1e-9)
    assert results["long"]["wake_us"] > results["long"]["ready_us"] + 0.2


def test_decaying_ring_fails():
    results = wake_figures.figures(wake_trace(after_release(ring)))
    for run in wake_figures.RUNS:
        assert results[run]["va_spread_mv"] > 1
        assert results[run]["wake_us"] > 5


def test_drift_fails():
    # the three sample instants span two clocks, 1 us: a drift of 1 mV/us spreads them by
    # exactly the 1 mV of the criterion, so the drifts are taken 10% either side of it
    results = wake_figures.figures(wake_trace(after_release(drift(1.1e3))))
    for run in wake_figures.RUNS:
        assert results[run]["va_spread_mv"] == pytest.approx(1.1, abs=1e-6)
        assert results[run]["wake_us"] > 5
    results = wake_figures.figures(wake_trace(after_release(drift(0.9e3))))
    for run in wake_figures.RUNS:
        assert results[run]["va_spread_mv"] == pytest.approx(0.9, abs=1e-6)
        assert results[run]["wake_us"] < 5


def test_criterion_is_one_millivolt():
    # a factor of 2 either way in the criterion moves one of these
    for spread, awake in ((0.6e-3, True), (1.5e-3, False)):
        results = wake_figures.figures(wake_trace(after_release(drift(spread / 1e-6))))
        assert bool(results["long"]["wake_us"] < 5) is awake


def test_unsettled_wake_grows_with_the_spread():
    low = wake_figures.figures(wake_trace(after_release(drift(1.2e3))))["long"]
    high = wake_figures.figures(wake_trace(after_release(drift(2.4e3))))["long"]
    assert low["wake_us"] == pytest.approx(low["ready_us"] + 5 * 1.2, abs=1e-3)
    assert high["wake_us"] == pytest.approx(high["ready_us"] + 5 * 2.4, abs=1e-3)


def test_moved_sample_instant_fails():
    # va holds vmid only from 8 to 2 ns before each falling edge, and elsewhere steps by 3 mV
    # a clock, so a sample instant moved by more than 3 ns, or to the other side of the edge,
    # reads a spread of at least 3 mV
    def stepped(time, releases):
        falling = falling_edges()
        index = np.searchsorted(falling, time + 8e-9)
        quiet = np.zeros_like(time, dtype=bool)
        for edge in falling:
            quiet |= (time >= edge - 8e-9) & (time <= edge - 2e-9)
        return np.where(quiet, 0.0, 3e-3 * index)

    trace = wake_trace(stepped)
    results = wake_figures.figures(trace)
    assert results["long"]["va_spread_mv"] == pytest.approx(0.0, abs=1e-6)
    for moved in (0.0, -5e-9, 15e-9, 250e-9):
        original = wake_figures.SAMPLE_BEFORE_EDGE
        try:
            wake_figures.SAMPLE_BEFORE_EDGE = moved
            assert wake_figures.figures(trace)["long"]["va_spread_mv"] >= 3 - 1e-6
        finally:
            wake_figures.SAMPLE_BEFORE_EDGE = original


def test_last_three_clocks_in_reset():
    # a settling transient that is over only at the third sample instant of the long run's
    # five in reset: the last three read it settled, while four would not
    def transient(elapsed):
        return np.where(elapsed < 0.7e-6, 10e-3, 0.0)

    results = wake_figures.figures(wake_trace(after_release(transient, run="long")))
    assert results["long"]["va_spread_mv"] == pytest.approx(0.0, abs=1e-6)

    def late(elapsed):
        return np.where(elapsed < 1.2e-6, 10e-3, 0.0)

    results = wake_figures.figures(wake_trace(after_release(late, run="long")))
    assert results["long"]["va_spread_mv"] == pytest.approx(10.0, abs=1e-6)


def test_worse_run_in_both_orders(tmp_path, capsys):
    for run, other in (("long", "short"), ("short", "long")):
        trace = wake_trace(after_release(drift(2e3), run=run))
        results = wake_figures.figures(trace)
        assert results[run]["va_spread_mv"] == pytest.approx(2.0, abs=1e-6)
        assert results[other]["va_spread_mv"] == pytest.approx(0.0, abs=1e-6)
        write_wrdata(tmp_path / "wake.dat", trace, wake_figures.COLUMNS)
        write_wrdata(tmp_path / "olf.dat", {**trace, "olf": np.zeros_like(trace["time"])}, olf_clocks.COLUMNS)
        wake_figures.main(str(tmp_path))
        printed = capsys.readouterr().out
        assert "olf_clocks = 0" in printed
        assert "wake_va_spread_mv = 2.0000" in printed
        assert f"wake_us = {results[run]['wake_us']:.4f}" in printed
        assert f"wake_{run}_us = {results[run]['wake_us']:.4f}" in printed


def test_short_second_power_down_fails():
    with pytest.raises(ValueError, match="second power-down"):
        wake_figures.figures(wake_trace(short_hold=30e-9))


def test_reset_of_two_clocks_fails():
    with pytest.raises(ValueError, match="sample instants in reset"):
        wake_figures.figures(wake_trace(ready_edges=2))


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        wake_figures.main(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    trace = wake_trace()
    write_wrdata(tmp_path / "wake.dat", trace, wake_figures.COLUMNS[:-1])
    with pytest.raises(ValueError):
        wake_figures.main(str(tmp_path))
    (tmp_path / "wake.dat").write_text("0 0.9 nan\n")
    with pytest.raises(ValueError):
        wake_figures.main(str(tmp_path))


def test_one_release_fails():
    trace = wake_trace()
    trace["pd"] = np.where(trace["time"] < POWER_DOWN[0][1], trace["pd"], 0.0)
    with pytest.raises(ValueError, match="pd falls 1 times"):
        wake_figures.figures(trace)


def test_ready_that_never_rises_fails():
    trace = wake_trace()
    trace["ready"] = np.zeros_like(trace["time"])
    with pytest.raises(ValueError):
        wake_figures.figures(trace)
