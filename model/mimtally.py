"""Behavioural model of the Mimtally column, stepped one clock at a time."""
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann, elementary_charge, zero_Celsius
from scipy.integrate import quad

COUNT_MIN = -512
COUNT_MAX = 511
FULL_SCALE_CURRENT_A = 60e-9
# half the span over which the current at a window's end is taken from the charge
CURRENT_STEP_S = 2e-9
DARK_READINGS = 2000
DARK_SEED = 2000

SECTIONS = {
    "source": ("corner", "run"),
    "clock": ("period_s", "high_s", "strobe_s", "sample_s", "window_open_s"),
    "references": ("vmid_v", "vs_v"),
    "integrator": ("g_v_per_c", "f_u_hz", "a", "beta"),
    "packet": ("r_up", "r_dn", "carry_s"),
    "comparators": ("vos_up_v", "vos_dn_v"),
    "noise": ("temperature_c", "i_dark_a", "qn_e", "q_low_e"),
}
SECTION_OF = {name: section for section, names in SECTIONS.items() for name in names}
TEXT = ("corner", "run")

# an ideal loop has f_u and a infinite
UNBOUNDED = ("f_u_hz", "a")


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    corner: str
    run: str
    period_s: float
    high_s: float
    strobe_s: float
    sample_s: float
    window_open_s: float
    vmid_v: float
    vs_v: float
    g_v_per_c: float
    f_u_hz: float
    a: float
    beta: float
    r_up: float
    r_dn: float
    carry_s: float
    vos_up_v: float
    vos_dn_v: float
    temperature_c: float
    i_dark_a: float
    qn_e: float
    q_low_e: float

    def __post_init__(self):
        for name in TEXT:
            if not isinstance(getattr(self, name), str):
                raise ParameterError(f"{SECTION_OF[name]}.{name} = {getattr(self, name)!r} is not a string")
        for section, names in SECTIONS.items():
            for name in names:
                if name in TEXT:
                    continue
                value = getattr(self, name)
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise ParameterError(f"{section}.{name} = {value!r} is not a number")
                if math.isnan(value) or (math.isinf(value) and name not in UNBOUNDED):
                    raise ParameterError(f"{section}.{name} = {value!r} is not a finite number")
                object.__setattr__(self, name, float(value))

        rules = [
            ("period_s", self.period_s > 0, "must be positive"),
            ("high_s", 0 < self.high_s < self.period_s, "must lie between 0 and period_s"),
            ("sample_s", self.sample_s >= 0, "must not be negative"),
            ("window_open_s", 0 <= self.window_open_s < self.period_s - self.high_s,
             "must open the dump window before the next rising edge"),
            ("strobe_s", -self.window_s < self.strobe_s < self.high_s - self.sample_s,
             "must put the decision after the dump window opens and before the residue sample"),
            ("vs_v", self.vs_v > 0, "must be positive"),
            ("g_v_per_c", self.g_v_per_c > 0, "must be positive"),
            ("f_u_hz", self.f_u_hz > 0, "must be positive"),
            ("a", self.a > 0, "must be positive"),
            ("beta", 0 < self.beta <= 1, "must lie in (0, 1]"),
            ("r_up", self.r_up > 0, "must be positive"),
            ("r_dn", self.r_dn > 0, "must be positive"),
            ("carry_s", self.carry_s >= 0, "must not be negative"),
            ("temperature_c", self.temperature_c > -zero_Celsius, "must lie above absolute zero"),
            ("i_dark_a", self.i_dark_a >= 0, "must not be negative"),
            ("qn_e", self.qn_e >= 0, "must not be negative"),
            ("q_low_e", self.q_low_e >= 0, "must not be negative"),
        ]
        for name, holds, requirement in rules:
            if not holds:
                raise ParameterError(f"{SECTION_OF[name]}.{name} = {getattr(self, name)!r} {requirement}")

    @property
    def vrefp_v(self):
        return self.vmid_v + self.vs_v

    @property
    def vrefn_v(self):
        return self.vmid_v - self.vs_v

    @property
    def lag_s(self):
        return 1 / (2 * math.pi * self.f_u_hz)

    @property
    def window_s(self):
        return self.period_s - self.high_s - self.window_open_s

    @property
    def strobe_offset_s(self):
        """Strobe instant of a clock, from the residue sample that ends it."""
        return self.sample_s - self.high_s + self.strobe_s

    @property
    def packet_fraction(self):
        """Part of a settled packet that reaches va: window settling and finite loop gain."""
        settled = 1 - math.exp(-2 * math.pi * self.f_u_hz * self.window_s)
        return settled / (1 + 1 / (self.a * self.beta))

    @property
    def packet_up_v(self):
        return self.r_up * self.vs_v * self.packet_fraction

    @property
    def packet_down_v(self):
        return self.r_dn * self.vs_v * self.packet_fraction

    @property
    def residue_sigma(self):
        """Noise of one residue sample in spans: the .noise band and the band below it."""
        return math.hypot(self.qn_e, self.q_low_e) * elementary_charge * self.g_v_per_c / self.vs_v

    def packet_sigma_v(self, ratio):
        """kT/C of a packet moved, √(2·k·T·Cp) with Cp = ratio/g, as a step of va."""
        kelvin = self.temperature_c + zero_Celsius
        return math.sqrt(2 * Boltzmann * kelvin * ratio * self.g_v_per_c)


def _syntax_location(text, error):
    """section.key on the line that a TOML syntax error points at, else the line number."""
    found = re.search(r"at line (\d+)", str(error))
    if not found:
        return "syntax"
    number = int(found.group(1))
    lines = text.splitlines()
    section = None
    for line in lines[:number - 1]:
        header = re.match(r"\s*\[([^\]]+)\]", line)
        if header:
            section = header.group(1).strip()
    if number <= len(lines):
        key = re.match(r"\s*([A-Za-z0-9_-]+)\s*=", lines[number - 1])
        if key:
            return f"{section}.{key.group(1)}" if section else key.group(1)
    return f"line {number}"


def load_parameters(path):
    """Parameters of one corner from its TOML file, in which every key is required."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read the parameter file ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: {_syntax_location(text, error)}: {error}") from None

    for section, table in data.items():
        if section not in SECTIONS:
            raise ParameterError(f"{path}: unknown key {section}")
        if not isinstance(table, dict):
            raise ParameterError(f"{path}: {section} must be a table")
        for name in table:
            if name not in SECTIONS[section]:
                raise ParameterError(f"{path}: unknown key {section}.{name}")
    values = {}
    for section, names in SECTIONS.items():
        for name in names:
            if name not in data.get(section, {}):
                raise ParameterError(f"{path}: missing key {section}.{name}")
            values[name] = data[section][name]

    try:
        return Parameters(**values)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


@dataclass
class Record:
    """Results per residue sample, one row a record where several noisy records run at once.

    count and ovf stand as they were before the falling edge after sample k, so x pairs the
    residue with that count. up, down and va_strobe belong to the strobe before sample k, whose
    decision is registered at that falling edge (row 0 holds the pending start decision).
    charge is Q(t_k) - Q(0), without the loop's lag or the dark current's shot noise.
    """
    time: np.ndarray
    count: np.ndarray
    residue: np.ndarray
    x: np.ndarray
    ovf: np.ndarray
    up: np.ndarray
    down: np.ndarray
    va_strobe: np.ndarray
    charge: np.ndarray


def decide(parameters, va):
    up = va > parameters.vrefp_v + parameters.vos_up_v
    down = va < parameters.vrefn_v + parameters.vos_dn_v
    return up, down


def count_step(count, ovf, up, down):
    """Falling edge: one step of the saturating count, with the sticky overflow."""
    step = np.where(up == down, 0, np.where(up, 1, -1))
    outside = (count + step > COUNT_MAX) | (count + step < COUNT_MIN)
    return np.where(outside, count, count + step), ovf | outside


def packet(parameters, up, down, current):
    """Dump window: the move of va, which happens even when the count saturates.

    The plate on S leaves with S's tracking error, which a current flowing at the window's
    end holds on it, so the charge current·carry_s leaves the integrator with the packet.
    """
    carried = parameters.g_v_per_c * current * parameters.carry_s
    moved = np.where(up, -parameters.packet_up_v, parameters.packet_down_v) - carried
    return np.where(up == down, 0.0, moved)


def integrated_charge(current, i_dark, instants):
    """Q(t) = ∫ from 0 to t of (i + i_dark) at each instant, taken piece by piece between them."""
    points = np.unique(np.concatenate(([0.0], instants)))
    pieces = [quad(lambda t: current(t) + i_dark, start, stop)[0]
              for start, stop in zip(points[:-1], points[1:])]
    cumulative = np.concatenate(([0.0], np.cumsum(pieces)))
    cumulative -= cumulative[np.searchsorted(points, 0.0)]
    return cumulative[np.searchsorted(points, instants)]


def simulate(parameters, clocks, residue0, charge=None, current=None, count0=0, ovf0=False,
             pending=(False, False), noise=False, seed=0, records=None):
    """Run the column for `clocks` residue samples, sample k at t = k·period_s.

    The input is either charge, a callable Q(t) in coulombs drawn out of S (valid down to
    -1/(2π f_u) and already holding the dark current), or current, a callable photocurrent
    i(t) in amperes to which the model adds i_dark. With noise on, each sample carries the
    read noise, the charge carries the dark current's shot noise and each packet moved its
    kT/C. records runs that many noisy copies at once, each a row of the Record's arrays;
    without it the arrays hold one record.
    """
    if (charge is None) == (current is None):
        raise ValueError("give either charge or current")
    if not COUNT_MIN <= count0 <= COUNT_MAX:
        raise ValueError(f"count0 = {count0} is outside {COUNT_MIN} to {COUNT_MAX}")
    p = parameters
    rows = 1 if records is None else records
    time = np.arange(clocks) * p.period_s
    strobe = time + p.strobe_offset_s

    # charge at the lagged instants, and on both sides of each window's end for its current
    closing = time - (p.high_s - p.sample_s)
    instants = np.concatenate(([-p.lag_s], time - p.lag_s, strobe - p.lag_s, time,
                               closing - CURRENT_STEP_S, closing + CURRENT_STEP_S))
    if charge is not None:
        values = np.array([float(charge(t)) for t in instants])
    else:
        values = integrated_charge(current, p.i_dark_a, instants)
    q_start = values[0]
    q_sample, q_strobe, q_now, q_before, q_after = np.split(values[1:], 5)
    closing_current = (q_after - q_before) / (2 * CURRENT_STEP_S)

    # noise: read noise on each sample, the dark current's shot noise as a walk through the
    # strobe and sample instants, and one kT/C draw for every packet that may move
    rng = np.random.default_rng(seed)
    residue_noise = np.zeros((rows, clocks))
    shot_strobe = np.zeros((rows, clocks))
    shot_sample = np.zeros((rows, clocks))
    packet_noise = np.zeros((rows, clocks))
    if noise:
        residue_noise = rng.normal(0.0, p.residue_sigma, (rows, clocks))
        walked = np.empty(2 * clocks - 1)
        walked[0::2], walked[1::2] = time, strobe[1:]
        spans = np.diff(walked, prepend=walked[0])
        walk = np.cumsum(rng.normal(0.0, 1.0, (rows, 2 * clocks - 1))
                         * np.sqrt(elementary_charge * p.i_dark_a * spans), axis=1)
        shot_sample = walk[:, 0::2]
        shot_strobe[:, 1:] = walk[:, 1::2]
        packet_noise = rng.normal(0.0, 1.0, (rows, clocks))

    record = Record(time=time, count=np.zeros((rows, clocks), dtype=int),
                    residue=np.zeros((rows, clocks)), x=np.zeros((rows, clocks)),
                    ovf=np.zeros((rows, clocks), dtype=bool), up=np.zeros((rows, clocks), dtype=bool),
                    down=np.zeros((rows, clocks), dtype=bool), va_strobe=np.full((rows, clocks), np.nan),
                    charge=q_now - q_now[0])

    va_start = p.vmid_v + residue0 * p.vs_v
    moved = np.zeros(rows)
    count = np.full(rows, count0)
    ovf = np.full(rows, bool(ovf0))
    up = np.full(rows, bool(pending[0]))
    down = np.full(rows, bool(pending[1]))
    sigma_up, sigma_down = p.packet_sigma_v(p.r_up), p.packet_sigma_v(p.r_dn)
    for k in range(clocks):
        if k > 0:
            # falling edge and dump window
            count, ovf = count_step(count, ovf, up, down)
            sigma = np.where(up == down, 0.0, np.where(up, sigma_up, sigma_down))
            moved = moved + packet(p, up, down, closing_current[k]) + sigma * packet_noise[:, k]

            # strobe
            va = va_start + p.g_v_per_c * (q_strobe[k] - q_start + shot_strobe[:, k]) + moved
            up, down = decide(p, va)
            record.va_strobe[:, k] = va

        # residue sample
        va = va_start + p.g_v_per_c * (q_sample[k] - q_start + shot_sample[:, k]) + moved
        record.residue[:, k] = (va - p.vmid_v) / p.vs_v + residue_noise[:, k]
        record.count[:, k] = count
        record.ovf[:, k] = ovf
        record.up[:, k], record.down[:, k] = up, down

    record.x = record.count + record.residue
    if records is None:
        for name in ("count", "residue", "x", "ovf", "up", "down", "va_strobe"):
            setattr(record, name, getattr(record, name)[0])
    return record


def record_length_s(parameters):
    """Time that 511 up packets take at 60 nA."""
    p = parameters
    return COUNT_MAX * p.r_up * p.vs_v / (p.g_v_per_c * FULL_SCALE_CURRENT_A)


def dark_readings(parameters, readings=DARK_READINGS, seed=DARK_SEED):
    """Readings of a dark full-scale record in electrons, with every noise term of the model.

    A reading is x at the end of the record less x at its start, two samples apart by the
    time that 511 packets take at 60 nA. The photocurrent is zero, so only the dark current
    moves charge, and where it moves packets their kT/C enters.
    """
    p = parameters
    clocks = round(record_length_s(p) / p.period_s) + 1
    dark = lambda t: p.i_dark_a * t  # noqa: E731
    record = simulate(p, clocks, 0.0, charge=dark, noise=True, seed=seed, records=readings)
    return (record.x[:, -1] - record.x[:, 0]) * p.vs_v / (p.g_v_per_c * elementary_charge)


def read_noise_e(parameters, readings=DARK_READINGS, seed=DARK_SEED):
    """q_read: the rms of the dark readings about their mean, which is the dark charge."""
    return float(np.std(dark_readings(parameters, readings, seed)))


def noise_terms_e(parameters):
    """Terms of the read noise in electrons, one sample or one packet each, with the dark
    current's shot noise and the number of packets that it moves over the record."""
    p = parameters
    length = record_length_s(p)
    packet_charge = p.r_up * p.vs_v / p.g_v_per_c
    return {"qn": p.qn_e, "q_low": p.q_low_e,
            "dark": math.sqrt(p.i_dark_a * length / elementary_charge),
            "ktc": p.packet_sigma_v(p.r_up) / p.g_v_per_c / elementary_charge,
            "dark_packets": p.i_dark_a * length / packet_charge}


def dynamic_range_db(parameters, q_read_e):
    p = parameters
    return 20 * math.log10(COUNT_MAX * p.r_up * p.vs_v / (p.g_v_per_c * q_read_e * elementary_charge))
