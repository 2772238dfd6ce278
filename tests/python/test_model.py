import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
import mimtally  # noqa: E402
import model_records  # noqa: E402

PERIOD = 500e-9
CF = 400e-15

EXAMPLE = """\
[source]
corner = "tt"
run = "test parameters"

[clock]
period_s = 500e-9
high_s = 250e-9
strobe_s = 9.0e-9
sample_s = 5e-9
window_open_s = 12e-9

[references]
vmid_v = 0.9
vs_v = 0.3

[integrator]
g_v_per_c = 2.35e12
f_u_hz = 9.0e6
a = 27000.0
beta = 0.26

[packet]
r_up = 0.995
r_dn = 1.004
carry_s = 4e-9

[comparators]
vos_up_v = 0.002
vos_dn_v = -0.001

[noise]
temperature_c = 125.0
i_dark_a = 3.8e-9
qn_e = 1135.0
q_low_e = 60.0
"""


def ideal(**changes):
    values = dict(corner="ideal", run="test", period_s=PERIOD, high_s=250e-9, strobe_s=9e-9,
                  sample_s=5e-9, window_open_s=12e-9, vmid_v=0.9, vs_v=0.3, g_v_per_c=1 / CF,
                  f_u_hz=math.inf, a=math.inf, beta=0.26, r_up=1.0, r_dn=1.0, carry_s=0.0, vos_up_v=0.0,
                  vos_dn_v=0.0, temperature_c=27.0, i_dark_a=0.0, qn_e=0.0, q_low_e=0.0)
    return mimtally.Parameters(**{**values, **changes})


def piecewise_charge(currents, clocks_each):
    """Q(t) of a current held for clocks_each clocks at each value, flat before t = 0."""
    edges = np.arange(len(currents) + 1) * clocks_each * PERIOD
    charges = np.concatenate(([0.0], np.cumsum(np.asarray(currents) * clocks_each * PERIOD)))
    return lambda t: np.interp(t, edges, charges)


def random_charge(seed, sign, clocks_each=20, pieces=15):
    rng = np.random.default_rng(seed)
    return piecewise_charge(sign * rng.uniform(0, 60e-9, pieces), clocks_each)


def charge_error(record, parameters, residue0):
    """Worst |x - λ0 - g·ΔQ/Vs| over the record."""
    expected = residue0 + parameters.g_v_per_c * record.charge / parameters.vs_v
    return float(np.max(np.abs(record.x - expected)))


# ideal column

@pytest.mark.parametrize("seed", [1, 2, 3])
@pytest.mark.parametrize("sign", [1, -1])
def test_ideal_column_tracks_the_charge(seed, sign):
    parameters = ideal()
    residue0 = 0.37 * sign
    record = mimtally.simulate(parameters, 300, residue0, charge=random_charge(seed, sign))
    assert charge_error(record, parameters, residue0) < 1e-11
    assert abs(record.count[-1]) > 20
    assert not record.ovf.any()
    assert np.all(np.abs(record.residue) < 2)


def test_ideal_column_with_both_signs_in_one_record():
    parameters = ideal()
    charge = piecewise_charge([50e-9, -45e-9, 30e-9, -60e-9, 10e-9], 60)
    record = mimtally.simulate(parameters, 300, -0.2, charge=charge)
    assert charge_error(record, parameters, -0.2) < 1e-11
    assert record.up.any() and record.down.any()


def test_count_steps_at_the_falling_edge_after_the_strobe():
    record = mimtally.simulate(ideal(), 300, 0.0, charge=random_charge(4, 1))
    step = np.diff(record.count)
    assert np.array_equal(step, record.up[:-1].astype(int) - record.down[:-1].astype(int))


def test_dark_current_enters_the_built_charge():
    parameters = ideal(i_dark_a=4e-9)
    record = mimtally.simulate(parameters, 400, 0.0, current=lambda t: 20e-9)
    expected = 24e-9 * record.time
    assert record.charge == pytest.approx(expected, rel=1e-9, abs=1e-24)
    assert charge_error(record, parameters, 0.0) < 1e-11


def test_charge_and_current_give_the_same_record():
    parameters = ideal(f_u_hz=3e6, i_dark_a=2e-9)
    ramp = lambda t: 40e-9 * max(t, 0.0) / (200 * PERIOD)  # noqa: E731
    from_current = mimtally.simulate(parameters, 200, 0.1, current=ramp)
    charge = lambda t: 20e-9 * max(t, 0.0) ** 2 / (200 * PERIOD) + 2e-9 * t  # noqa: E731
    from_charge = mimtally.simulate(parameters, 200, 0.1, charge=charge)
    assert from_current.x == pytest.approx(from_charge.x, abs=1e-9)
    assert np.array_equal(from_current.count, from_charge.count)


# the check catches a wrong packet

def test_packet_ratio_of_two_is_caught():
    parameters = ideal(r_up=2.0, r_dn=2.0)
    for sign in (1, -1):
        record = mimtally.simulate(parameters, 300, 0.0, charge=random_charge(5, sign))
        assert charge_error(record, parameters, 0.0) > 5


def test_swapped_packet_sign_is_caught(monkeypatch):
    right = mimtally.packet
    monkeypatch.setattr(mimtally, "packet", lambda p, up, down, current: -right(p, up, down, current))
    record = mimtally.simulate(ideal(), 300, 0.0, charge=random_charge(6, 1))
    assert charge_error(record, ideal(), 0.0) > 5


def test_one_packet_with_finite_bandwidth_and_gain():
    # high_s is not half the period, so a window timed from the wrong edge would show
    parameters = ideal(f_u_hz=1e6, a=1000.0, beta=0.25, high_s=200e-9, r_up=0.99, r_dn=1.01)
    window = PERIOD - 200e-9 - 12e-9
    fraction = (1 - math.exp(-2 * math.pi * 1e6 * window)) / (1 + 1 / 250)
    no_charge = lambda t: 0.0  # noqa: E731
    up = mimtally.simulate(parameters, 3, 1.2, charge=no_charge, pending=(True, False))
    down = mimtally.simulate(parameters, 3, -1.2, charge=no_charge, pending=(False, True))
    assert up.residue[1] == pytest.approx(1.2 - 0.99 * fraction, abs=1e-12)
    assert down.residue[1] == pytest.approx(-1.2 + 1.01 * fraction, abs=1e-12)
    assert up.count.tolist() == [0, 1, 1] and down.count.tolist() == [0, -1, -1]


def test_packet_carries_off_charge_in_proportion_to_the_current():
    parameters = ideal(carry_s=4e-9)
    current = 50e-9
    steady = lambda t: current * t  # noqa: E731
    record = mimtally.simulate(parameters, 3, 1.2, charge=steady, pending=(True, False))
    expected = 1.2 + current * PERIOD / (CF * 0.3) - 1.0 - current * 4e-9 / (CF * 0.3)
    assert record.residue[1] == pytest.approx(expected, abs=1e-9)
    still = mimtally.simulate(parameters, 3, 1.2, charge=lambda t: 0.0, pending=(True, False))
    assert still.residue[1] == pytest.approx(0.2, abs=1e-12)


def test_residue_lags_the_charge():
    parameters = ideal(f_u_hz=1e6)
    lag = 1 / (2 * math.pi * 1e6)
    charge = lambda t: 1e-3 * max(t + 1e-6, 0.0) ** 2  # noqa: E731
    record = mimtally.simulate(parameters, 4, 0.0, charge=charge)
    lagged = np.array([charge(t - lag) - charge(-lag) for t in record.time])
    assert record.residue == pytest.approx(lagged / CF / 0.3, abs=1e-12)


# unequal thresholds

def first_decision_clock(parameters, residue0, current, threshold):
    """Index of the first strobe at which the unpacketed va is past the threshold."""
    strobes = np.arange(1, 400) * PERIOD + parameters.strobe_offset_s
    va = parameters.vmid_v + residue0 * parameters.vs_v + parameters.g_v_per_c * current * strobes
    past = va > threshold if current > 0 else va < threshold
    return int(np.argmax(past)) + 1


@pytest.mark.parametrize("vos_up, vos_dn", [(0.008, -0.005), (-0.006, 0.007)])
def test_unequal_thresholds_keep_x_exact(vos_up, vos_dn):
    parameters = ideal(vos_up_v=vos_up, vos_dn_v=vos_dn)
    # 2.4 nA moves va 3 mV a clock
    for current, residue0 in ((2.4e-9, 0.5), (-2.4e-9, -0.5)):
        record = mimtally.simulate(parameters, 400, residue0, charge=lambda t: current * t)
        assert charge_error(record, parameters, residue0) < 1e-11
        if current > 0:
            threshold, decisions = parameters.vrefp_v + vos_up, record.up
        else:
            threshold, decisions = parameters.vrefn_v + vos_dn, record.down
        first = int(np.argmax(decisions))
        assert first == first_decision_clock(parameters, residue0, current, threshold)
        if current > 0:
            assert record.va_strobe[first] > threshold >= record.va_strobe[first - 1]
        else:
            assert record.va_strobe[first] < threshold <= record.va_strobe[first - 1]


def test_thresholds_move_the_decision_instant():
    high_up, low_up = ideal(vos_up_v=0.008), ideal(vos_up_v=-0.006)
    low_dn, high_dn = ideal(vos_dn_v=-0.005), ideal(vos_dn_v=0.007)
    up_late = mimtally.simulate(high_up, 200, 0.5, charge=lambda t: 2.4e-9 * t).up
    up_early = mimtally.simulate(low_up, 200, 0.5, charge=lambda t: 2.4e-9 * t).up
    dn_late = mimtally.simulate(low_dn, 200, -0.5, charge=lambda t: -2.4e-9 * t).down
    dn_early = mimtally.simulate(high_dn, 200, -0.5, charge=lambda t: -2.4e-9 * t).down
    # 14 mV and 12 mV of threshold at 3 mV a clock
    assert np.argmax(up_late) - np.argmax(up_early) in (4, 5)
    assert np.argmax(dn_late) - np.argmax(dn_early) in (4, 5)


def test_up_and_down_together_move_nothing():
    parameters = ideal(vos_up_v=-0.35, vos_dn_v=0.35)
    record = mimtally.simulate(parameters, 20, 0.0, charge=lambda t: 0.0)
    assert record.up[1:].all() and record.down[1:].all()
    assert not record.count.any()
    assert record.residue == pytest.approx(0.0, abs=1e-15)


# residue noise

def test_residue_noise_has_the_charge_noise_sigma():
    parameters = ideal(qn_e=1000.0)
    sigma = 1000 * 1.602176634e-19 / CF / 0.3
    quiet = mimtally.simulate(parameters, 4000, 0.2, charge=lambda t: 0.0)
    noisy = mimtally.simulate(parameters, 4000, 0.2, charge=lambda t: 0.0, noise=True, seed=7)
    again = mimtally.simulate(parameters, 4000, 0.2, charge=lambda t: 0.0, noise=True, seed=7)
    other = mimtally.simulate(parameters, 4000, 0.2, charge=lambda t: 0.0, noise=True, seed=8)
    assert quiet.residue == pytest.approx(0.2, abs=1e-14)
    assert np.std(noisy.residue) == pytest.approx(sigma, rel=0.05)
    assert np.mean(noisy.residue) == pytest.approx(0.2, abs=4 * sigma / math.sqrt(4000))
    assert np.array_equal(noisy.residue, again.residue)
    assert not np.array_equal(noisy.residue, other.residue)


# saturation

@pytest.mark.parametrize("sign, end", [(1, 511), (-1, -512)])
def test_count_saturates_with_sticky_overflow(sign, end):
    parameters = ideal()
    # 120 nA is half a span a clock; reversed for the last 100 clocks
    charge = piecewise_charge([sign * 120e-9, -sign * 120e-9], 1150)
    record = mimtally.simulate(parameters, 1250, 0.0, charge=charge)
    assert record.count.max() <= 511 and record.count.min() >= -512
    reached = int(np.argmax(record.count == end))
    assert reached > 0
    overflow = int(np.argmax(record.ovf))
    assert overflow > reached
    assert not record.ovf[:overflow].any() and record.ovf[overflow:].all()
    assert np.all(record.count[overflow:1150] == end)

    # packets keep moving, so va stays in range while x leaves the charge
    assert np.all(np.abs(record.residue) < 2)
    assert charge_error(record, parameters, 0.0) > 20

    # reversed current counts away from the end, overflow stays set
    assert abs(record.count[-1]) < abs(end) - 20
    assert record.ovf[-1]


def test_start_count_outside_the_range_is_refused():
    with pytest.raises(ValueError):
        mimtally.simulate(ideal(), 10, 0.0, charge=lambda t: 0.0, count0=512)


# parameter file

def write(tmp_path, text):
    path = tmp_path / "tt.toml"
    path.write_text(text)
    return path


def test_parameter_file_loads(tmp_path):
    parameters = mimtally.load_parameters(write(tmp_path, EXAMPLE))
    assert parameters.corner == "tt"
    assert parameters.g_v_per_c == 2.35e12
    assert parameters.vrefp_v == pytest.approx(1.2)
    assert parameters.vrefn_v == pytest.approx(0.6)
    assert parameters.packet_up_v == pytest.approx(0.995 * 0.3 / (1 + 1 / (27000 * 0.26)), rel=1e-5)


def test_infinite_bandwidth_and_gain_are_allowed(tmp_path):
    text = EXAMPLE.replace("f_u_hz = 9.0e6", "f_u_hz = inf").replace("a = 27000.0", "a = inf")
    parameters = mimtally.load_parameters(write(tmp_path, text))
    assert parameters.lag_s == 0 and parameters.packet_fraction == 1


def test_missing_parameter_file(tmp_path):
    path = tmp_path / "ss_hot.toml"
    with pytest.raises(mimtally.ParameterError, match="ss_hot.toml"):
        mimtally.load_parameters(path)


@pytest.mark.parametrize("old, new, key", [
    ("beta = 0.26\n", "", "integrator.beta"),
    ('run = "test parameters"\n', "", "source.run"),
    ("[noise]\n", "[noise]\ngain_db = 88.0\n", "noise.gain_db"),
    ("[packet]\n", "[packets]\n", "packets"),
    ("g_v_per_c = 2.35e12", 'g_v_per_c = "2.35e12"', "integrator.g_v_per_c"),
    ("qn_e = 1135.0", "qn_e = nan", "noise.qn_e"),
    ("vs_v = 0.3", "vs_v = inf", "references.vs_v"),
    ("beta = 0.26", "beta = true", "integrator.beta"),
    ('corner = "tt"', "corner = 27", "source.corner"),
    ("r_up = 0.995", "r_up = 0.99 5", "packet.r_up"),
    ("r_dn = 1.004", "r_dn = 1.004e", "packet.r_dn"),
    ("g_v_per_c = 2.35e12", "g_v_per_c = -2.35e12", "integrator.g_v_per_c"),
    ("f_u_hz = 9.0e6", "f_u_hz = 0.0", "integrator.f_u_hz"),
    ("r_up = 0.995", "r_up = 0.0", "packet.r_up"),
    ("qn_e = 1135.0", "qn_e = -1.0", "noise.qn_e"),
    ("beta = 0.26", "beta = 1.3", "integrator.beta"),
    ("strobe_s = 9.0e-9", "strobe_s = 260e-9", "clock.strobe_s"),
    ("window_open_s = 12e-9", "window_open_s = 300e-9", "clock.window_open_s"),
])
def test_bad_parameter_names_file_and_key(tmp_path, old, new, key):
    assert old in EXAMPLE
    path = write(tmp_path, EXAMPLE.replace(old, new))
    with pytest.raises(mimtally.ParameterError) as caught:
        mimtally.load_parameters(path)
    assert str(path) in str(caught.value)
    assert key in str(caught.value)


# read noise and dynamic range

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23


def test_a_reading_holds_the_sample_noise_twice():
    # qn and the band below it on each of the two samples: √2·√(600² + 800²) = 1414 e-
    parameters = ideal(qn_e=600.0, q_low_e=800.0)
    assert mimtally.read_noise_e(parameters, seed=3) == pytest.approx(1414.2, rel=0.05)


def test_dark_shot_noise_over_the_record():
    # T = 511·0.3 V/(2.5e12·60 nA) = 1.022 ms; 20 pA gives 20.4 fC, no packet, √(i·T/e) = 357 e-
    parameters = ideal(i_dark_a=20e-12)
    assert mimtally.record_length_s(parameters) == pytest.approx(1.022e-3, rel=1e-9)
    readings = mimtally.dark_readings(parameters, seed=4)
    assert len(readings) == 2000
    assert np.std(readings) == pytest.approx(357.2, rel=0.05)
    assert np.mean(readings) == pytest.approx(20e-12 * 1.022e-3 / ELECTRON, rel=0.01)


def test_each_packet_moved_carries_its_ktc():
    # about 50 up packets at 125 C and no other noise: √(2·k·T·Cp) = 413.9 e- a packet
    parameters = ideal(temperature_c=125.0)
    record = mimtally.simulate(parameters, 201, 0.0, current=lambda t: 60e-9, noise=True, seed=5,
                               records=2000)
    assert np.all(record.count[:, -1] == record.count[0, -1])
    packets = int(record.count[0, -1])
    assert packets in (49, 50)
    spread = np.std(record.x[:, -1] - record.x[:, 0]) * 0.3 * CF / ELECTRON
    per_packet = math.sqrt(2 * BOLTZMANN * 398.15 * CF) / ELECTRON
    assert per_packet == pytest.approx(413.9, abs=0.1)
    assert spread == pytest.approx(per_packet * math.sqrt(packets), rel=0.05)
    quiet = mimtally.simulate(parameters, 201, 0.0, current=lambda t: 60e-9)
    assert record.x.mean(axis=0) == pytest.approx(quiet.x, abs=4 * spread / math.sqrt(2000) * ELECTRON / (0.3 * CF))


def test_dark_packets_add_their_ktc_to_the_shot_noise():
    # 2 nA at 125 C moves 17 packets over the record: shot 3571 e-, kT/C 413.9·√17.03 = 1708 e-
    parameters = ideal(i_dark_a=2e-9, temperature_c=125.0)
    terms = mimtally.noise_terms_e(parameters)
    assert terms["dark"] == pytest.approx(3571.6, abs=1)
    assert terms["ktc"] == pytest.approx(413.9, abs=0.1)
    assert terms["dark_packets"] == pytest.approx(17.03, abs=0.01)
    q_read = mimtally.read_noise_e(parameters, seed=6)
    assert q_read == pytest.approx(math.hypot(3571.6, 1708.1), rel=0.04)


def test_dark_readings_are_seeded():
    parameters = ideal(qn_e=1000.0, i_dark_a=1e-9)
    first = mimtally.dark_readings(parameters, readings=50, seed=7)
    assert np.array_equal(first, mimtally.dark_readings(parameters, readings=50, seed=7))
    assert not np.array_equal(first, mimtally.dark_readings(parameters, readings=50, seed=8))


def test_dynamic_range_from_the_read_noise():
    # 511·0.3 V/2.5e12 = 61.32 pC = 3.8273e8 e- over 1000 e-
    parameters = ideal()
    assert mimtally.dynamic_range_db(parameters, 1000.0) == pytest.approx(111.66, abs=0.01)
    assert mimtally.dynamic_range_db(parameters, 2000.0) == pytest.approx(105.64, abs=0.01)
    halved = replace(parameters, g_v_per_c=2 / CF)
    assert mimtally.dynamic_range_db(parameters, 1000.0) - mimtally.dynamic_range_db(halved, 1000.0) == \
        pytest.approx(6.02, abs=0.01)


def test_dynamic_range_of_the_example(tmp_path):
    # T = 511·0.995·0.3/(2.35e12·60e-9) = 1.0818 ms; dark √(3.8e-9·T/e) = 5065 e-, 32.4 packets
    # of kT/C 426 e- at 125 C; two samples of √(1135² + 60²); q_read about 5840 e-, 96.8 dB
    parameters = mimtally.load_parameters(write(tmp_path, EXAMPLE))
    assert mimtally.record_length_s(parameters) == pytest.approx(1.0818e-3, rel=1e-4)
    terms = mimtally.noise_terms_e(parameters)
    assert terms["dark"] == pytest.approx(5065, abs=1)
    expected = math.sqrt(2 * (1135 ** 2 + 60 ** 2) + 5065 ** 2 + terms["dark_packets"] * terms["ktc"] ** 2)
    q_read = mimtally.read_noise_e(parameters, seed=9)
    assert q_read == pytest.approx(expected, rel=0.04)
    assert mimtally.dynamic_range_db(parameters, q_read) == pytest.approx(
        20 * math.log10(511 * 0.995 * 0.3 / 2.35e12 / (expected * ELECTRON)), abs=0.4)


# full-record linearity

def test_linearity_of_an_ideal_ramp_is_exact():
    parameters = ideal(i_dark_a=3e-9)
    result = model_records.linearity(parameters, seed=1, residue0=0.4)
    assert result["count"] == 511 and not result["ovf"]
    assert result["worst_pct"] < 1e-8 and abs(result["end_pct"]) < 1e-8
    assert abs(result["gain_error_pct"]) < 1e-8


def test_linearity_shows_the_packet_ratio_as_gain_and_sawtooth():
    parameters = ideal(f_u_hz=9e6, r_up=0.995)
    result = model_records.linearity(parameters, seed=1)
    # 511 packets short of a span by 0.5% and the unsettled 1.4e-6 count over, less the lag at 60 nA
    packet = 0.995 * (1 - math.exp(-2 * math.pi * 9e6 * 238e-9))
    lag = 60e-9 / (2 * math.pi * 9e6) / CF / 0.3
    assert result["end_pct"] == pytest.approx(100 * (511 * (1 - packet) - lag), abs=1e-3)
    # a packet 0.5% short of a span makes x read 0.5% high; each step leaves a sawtooth of that size
    assert result["gain_error_pct"] == pytest.approx(0.5, abs=0.01)
    assert 0.2 < result["worst_pct"] < 1.5


def test_records_fail_without_a_corner_file(tmp_path):
    (tmp_path / "tt.toml").write_text(EXAMPLE)
    with pytest.raises(mimtally.ParameterError, match="ss_cold.toml"):
        model_records.main(tmp_path, tmp_path / "doc")


def test_records_take_the_dynamic_range_from_dark_readings():
    # two samples of 1000 e- against 511 packets of 120 fC: about 108.6 dB
    result = model_records.dynamic_range(ideal(qn_e=1000.0), seed=11)
    assert result["q_read"] == pytest.approx(1414.2, rel=0.05)
    assert result["dr_db"] == pytest.approx(mimtally.dynamic_range_db(ideal(), result["q_read"]), abs=1e-9)
    assert result["dr_db"] == pytest.approx(108.65, abs=0.45)
    assert result["packets_ktc"] == 0 and result["record_ms"] == pytest.approx(1.022)
