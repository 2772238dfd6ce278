#!/usr/bin/env python3
"""The model against the transistors at one corner.

Short noiseless block benches give the model its parameters. The whole column then counts the
0 to 60 nA ramp up and a -60 nA current down, and the model, driven by the same programmed
currents with its noise off, is compared with both runs clock by clock. The read noise and the
dynamic range come from the model's own dark readings. Every deck is composed here from the
bench decks with the corner's header and the cells that signoff netlisted (the extracted core
among them).
"""
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import mimtally  # noqa: E402
from waveforms import edges, read_figure, read_wrdata, sample_clocks  # noqa: E402

CELLS = ("core", "comparator", "bias", "phases")
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
INCLUDE = re.compile(r"(?i)^\s*\.include\s+\"?([^\"\s]+)\"?\s*$")
SUBCKT = re.compile(r"(?i)^\s*\.subckt\s+(\S+)")
ENDS = re.compile(r"(?i)^\s*\.ends\b")
# ngspice reports a failed run in these words, and a batch run still exits 0
FAILED = re.compile(r"(?im)^\s*(error\b|.*\btimestep too small\b|.*simulation\(s\) aborted|"
                    r".*\bno such vector\b|.*\bcould not find\b|.*\bunknown subckt\b|"
                    r".*\bunable to open\b|.*\bmismatched xspice/co-simulator\b)")

PERIOD = 500e-9
HIGH = 250e-9
SAMPLE_BEFORE_EDGE = 5e-9
RAMP_CLOCKS = 100
FALL_CLOCKS = 20
# the end current of the ramp, which sets the threshold runs' slope and the dr record
END_CURRENT = 60e-9
ELEMENTARY_CHARGE = 1.602176634e-19


class BenchError(Exception):
    pass


def expand(path, kit):
    """The lines of a deck with its own includes inlined; the kit's libraries stay included."""
    lines = []
    with open(path) as handle:
        text = handle.read().splitlines()
    for line in text:
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = os.path.expandvars(match[1])
        if "$" in target:
            raise BenchError(f"{path}: cannot resolve {match[1]}")
        if not os.path.isabs(target):
            target = os.path.normpath(os.path.join(os.path.dirname(path), target))
        if target.startswith(kit):
            lines.append(f".include {target}")
        else:
            lines.extend(expand(target, kit))
    return lines


def without_cells(lines):
    """The lines less the subcircuits that signoff's netlist brings."""
    kept, skipping = [], False
    for line in lines:
        match = SUBCKT.match(line)
        if match and match[1].lower() in CELLS:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and ENDS.match(line):
            skipping = False
    return kept


def compose(deck, folder, environment, parameters=None, replace=None):
    """Write folder/run.sp: the deck's title, the corner's header, signoff's cells, the deck."""
    kit = os.path.realpath(os.environ.get("PDK_ROOT", "/nonexistent"))
    if not os.path.isdir(kit):
        raise BenchError("PDK_ROOT is not a folder")
    lines = expand(deck, kit)
    title, body = lines[0], without_cells(lines[1:])
    text = "\n".join(body)
    os.makedirs(folder, exist_ok=True)
    # ngspice lowercases the netlist, a quoted path too, so a file that the deck names under
    # $ROOT is copied into the run folder and named there
    for name in sorted(set(re.findall(r"\$ROOT/([^\"\s\]]+)", text))):
        source = os.path.join(environment["root"], name)
        if not os.path.isfile(source):
            raise BenchError(f"{deck}: {source} is missing")
        local = os.path.basename(name).lower()
        shutil.copyfile(source, os.path.join(folder, local))
        text = text.replace(f"$ROOT/{name}", f"./{local}")
    for name, value in (parameters or {}).items():
        text, count = re.subn(rf"(?im)^\.param\s+{name}\s*=\s*\S+\s*$", f".param {name}={value!r}", text)
        if count != 1:
            raise BenchError(f"{deck}: no single .param {name}")
    for old, new in (replace or {}).items():
        if text.count(old) != 1:
            raise BenchError(f"{deck}: '{old}' is not there once")
        text = text.replace(old, new)
    with open(environment["header"]) as handle:
        header = handle.read()
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"{title}\n{header}\n.include {environment['netlist']}\n{text}\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    return folder


def simulate(folder):
    """Run ngspice in folder; a non-zero exit or an error in the log fails the bench. Returns
    the CPU seconds of the run."""
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log_path, errors="replace") as log:
        text = log.read()
    failed = FAILED.search(text)
    if process.returncode != 0 or failed:
        reason = failed[0].strip() if failed else f"exit {process.returncode}"
        raise BenchError(f"{folder}: ngspice failed ({reason})")
    return usage.ru_utime + usage.ru_stime


def at(record, names, instants):
    return {name: np.interp(instants, record["time"], record[name]) for name in names}


def charge_parameters(folder):
    """Charge gain, loop lag, core leakage, both packet ratios, the charge that a packet
    carries off with a current flowing and the dump window's opening, from the charge run's
    thirteen residue samples and its four dumps. The charge gain, the ratios and the carry are
    taken against the sense source's record, over windows whose ends see the same current."""
    record = read_wrdata(os.path.join(folder, "charge.dat"),
                         ["clk", "va", "pdin", "vmid", "vs", "charge", "p_as", "p_am"])
    middle = 0.5 * (np.min(record["clk"]) + np.max(record["clk"]))
    falling = edges(record["time"], record["clk"], middle, rising=False)
    falling = falling[falling > 1.2e-6]
    if len(falling) < 13:
        raise BenchError(f"{folder}: {len(falling)} falling edges, 13 needed")
    instants = falling[:13] - SAMPLE_BEFORE_EDGE
    sample = at(record, ["va", "vmid", "vs", "charge"], instants)
    va, charge = sample["va"], sample["charge"]
    # the programmed current: the sense source's own current spikes where a plate meets s,
    # at each window's end among other instants
    programmed_charge, programmed_current = programmed(os.path.join(folder, "run.sp"))
    current_at = programmed_current(instants)
    # each dump window closes at the rising edge after the sample that opens its clock
    closing = programmed_current(instants + PERIOD - HIGH + SAMPLE_BEFORE_EDGE)
    vs = float(np.mean(sample["vs"]))
    vmid = float(np.mean(sample["vmid"]))

    def drawn(a, b, leak):
        return charge[b] - charge[a] + leak * (instants[b] - instants[a])

    # the core's leak is the drift of va in the quiet clocks less the junction's current from
    # the operating point. The sense source's record is no use there: its current is good
    # only to the simulator's abstol of 1 pA, the size of the junction's current at tt
    junction = read_figure(os.path.join(folder, "run.log"), "i_dark_a")
    leak, g = 0.0, 0.0
    for _ in range(3):
        gain_up = (va[3] - va[2]) / drawn(2, 3, leak)
        gain_dn = (va[10] - va[9]) / drawn(9, 10, leak)
        g = 0.5 * (gain_up + gain_dn)
        leaks = [(va[b] - va[a]) / g / (instants[b] - instants[a]) - junction for a, b in ((0, 1), (6, 7))]
        leak = float(np.mean(leaks))

    # the lag against the programmed current and the dark current, which drive the model. The
    # sense source also carries the photodiode junction's displacement charge as s moves with
    # the current (0.4 fC at 100 nA at tt), so a lag taken against it misses that part
    driven = programmed_charge(instants) + (junction + leak) * instants
    lag_up = ((va[5] - va[4]) / g - (driven[5] - driven[4])) / current_at[4]
    lag_dn = ((va[12] - va[11]) / g - (driven[12] - driven[11])) / current_at[11]
    r_up = (g * drawn(7, 8, leak) - (va[8] - va[7])) / vs
    r_dn = ((va[6] - va[5]) - g * drawn(5, 6, leak)) / vs
    carry_up = (g * drawn(3, 4, leak) - r_up * vs - (va[4] - va[3])) / (g * closing[3])
    carry_dn = (g * drawn(10, 11, leak) + r_dn * vs - (va[11] - va[10])) / (g * closing[10])

    # the dark current flows through the dumps that give the ratios, and the model carries it
    # off with each packet as it does the photocurrent, so the ratios are taken without it
    r_up -= g * (junction + leak) * carry_up / vs
    r_dn += g * (junction + leak) * carry_dn / vs
    opening = {name: window_opening(record["time"], record[name], falling) for name in ("p_as", "p_am")}
    return {"g": g, "gain_up": gain_up, "gain_dn": gain_dn, "leak": leak, "leaks": leaks,
            "lag_up": lag_up, "lag_dn": lag_dn, "r_up": r_up, "r_dn": r_dn,
            "carry_up": carry_up, "carry_dn": carry_dn, "vs": vs, "vmid": vmid, "va": va,
            "window_open_up": opening["p_as"], "window_open_dn": opening["p_am"]}


def window_opening(time, gate, falling):
    """Mean delay from a falling clock edge to the dump switch's gate rising in that clock,
    over the charge run's two dumps in each direction."""
    middle = 0.5 * (np.min(gate) + np.max(gate))
    rising = edges(time, gate, middle, rising=True)
    if len(rising) != 2 or np.max(gate) - np.min(gate) < 0.5:
        raise BenchError(f"{len(rising)} dumps on a dump switch's gate, 2 expected")
    delays = []
    for instant in rising:
        before = falling[falling < instant]
        if not len(before) or instant - before[-1] > PERIOD - HIGH:
            raise BenchError(f"a dump switch closes at {instant:.4g} s, outside a low clock")
        delays.append(instant - before[-1])
    return float(np.mean(delays))


def threshold_parameters(folder):
    """Strobe instant and thresholds, the strobe moved by the comparator's decision delay."""
    log = os.path.join(folder, "run.log")
    slope = read_figure(log, "slope_v_per_s")
    if not slope > 0:
        raise BenchError(f"{log}: the slope of va is {slope:g} V/s, not positive")
    strobe = read_figure(log, "strobe_ns") * 1e-9
    rising, still = read_figure(log, "threshold_1"), read_figure(log, "threshold_2")
    delay = (still - rising) / slope
    return {"strobe_s": strobe + delay, "strobe_edge_s": strobe, "decision_delay_s": delay,
            "slope_v_per_s": slope, "up_threshold_v": still,
            "dn_threshold_v": read_figure(log, "threshold_3")}


def low_band_electrons(folder, dark):
    """Charge noise below the .noise band, less the dark current's shot noise in that band,
    which the model takes over the whole record instead.

    rest_e2 is what remains of the band's power once the shot noise is taken out. It is
    negative where the band holds less than the shot noise of the dark current as measured;
    q_low_e is then zero, since the noise of the band below 100 kHz is all the dark current's
    shot noise, which the record holds.
    """
    from plot_noise import ELECTRON, integrated_electrons
    data = np.loadtxt(os.path.join(folder, "noise.dat"), ndmin=2)
    if data.shape[1] != 4 or len(data) < 2 or not np.all(np.isfinite(data)) or np.any(data[:, 3] <= 0):
        raise BenchError(f"{folder}: noise.dat does not hold two positive spectra")
    frequency, current = data[:, 0], data[:, 3]
    # the plot's integral counts electrons of 1.602e-19 C
    band = float(integrated_electrons(frequency, current / (2 * np.pi * frequency), 1.0)[-1]) * ELECTRON / ELEMENTARY_CHARGE
    shot = 2 * ELEMENTARY_CHARGE * dark / (2 * np.pi) ** 2 * (1 / frequency[0] - 1 / frequency[-1])
    shot_e = math.sqrt(shot) / ELEMENTARY_CHARGE
    rest = band ** 2 - shot_e ** 2
    return {"q_low_e": math.sqrt(max(rest, 0.0)), "band_e": band, "shot_e": shot_e, "rest_e2": rest}


def clock_record(folder, name, clocks):
    """The trace of a whole-column run and its samples at the clocks after ready."""
    from ramp_figures import COLUMNS
    trace = read_wrdata(os.path.join(folder, f"{name}.dat"), COLUMNS)
    return trace, sample_clocks(trace, clocks, ["va", "vmid", "vs", "charge"])


# a differing count is excused only where the decision lay this close to the threshold
MARGIN_V = 2e-3


def compare(model, count, residue, va_decision, up_threshold, dn_threshold):
    """The model's record against the transistors' counts and residues, clock by clock.

    va_decision[j] is the transistors' va at the model's decision instant of the strobe
    before sample j. Where the counts differ at sample k, the strobe that made them differ is
    the last one before k at which the two decided differently. The clock is excused only
    where the transistors' va there lay within MARGIN_V of the threshold of that decision.
    The residue error is the worst |λ_model - λ_transistors| where the counts agree and the
    worst |x_model - x_transistors| at an excused clock, in packets.
    """
    count = np.asarray(count)
    residue = np.asarray(residue, dtype=float)
    va_decision = np.asarray(va_decision, dtype=float)
    clocks = len(count)
    if clocks < 2 or any(np.shape(array) != (clocks,) for array in
                         (model.count, model.residue, residue, va_decision)):
        raise BenchError("the model's record and the transistors' differ in length")
    if not (np.all(np.isfinite(residue)) and np.all(np.isfinite(va_decision))
            and np.all(np.isfinite(model.residue))):
        raise BenchError("a residue or a decision level is not a number")

    step_model, step_transistors = np.diff(model.count), np.diff(count)
    decided_apart = np.nonzero(step_model != step_transistors)[0]
    differ = np.nonzero(model.count != count)[0]
    excused = np.zeros(clocks, dtype=bool)
    for k in differ:
        causes = decided_apart[decided_apart < k]
        if not len(causes):
            continue
        j = causes[-1]
        up = max(step_model[j], step_transistors[j]) > 0
        threshold = up_threshold if up else dn_threshold
        excused[k] = abs(va_decision[j] - threshold) <= MARGIN_V

    agree = model.count == count
    errors = np.concatenate((np.abs(model.residue - residue)[agree],
                             np.abs(model.x - (count + residue))[excused]))
    return {"differ": differ, "marginal": np.nonzero(excused)[0],
            "count_diff": int(len(differ) - np.count_nonzero(excused)),
            "residue_err_pct": 100 * float(np.max(errors)) if len(errors) else math.nan}


def model_record(parameters, trace, sampled, photocharge, dark):
    """The model driven by a whole-column run's programmed photocharge and the dark current
    into s (the junction's and the core's leakage), against that run."""
    start = sampled["time"][0]
    clocks = len(sampled["time"])

    def charge_at(t):
        return photocharge(start + t) - photocharge(start) + dark * t

    model = mimtally.simulate(parameters, clocks, float(sampled["residue"][0]), charge=charge_at,
                              count0=int(sampled["count"][0]))
    decision = start + model.time + parameters.strobe_offset_s
    if decision[0] < trace["time"][0]:
        raise BenchError("the first decision instant lies before the run's trace")
    va_decision = np.interp(decision, trace["time"], trace["va"])
    result = compare(model, sampled["count"], sampled["residue"], va_decision,
                     parameters.vrefp_v + parameters.vos_up_v, parameters.vrefn_v + parameters.vos_dn_v)
    return {**result, "model": model, "va_decision": va_decision}


def combined(results):
    """Figures over every record: counts summed, the worst residue error."""
    errors = [result["residue_err_pct"] for result in results.values()]
    if any(math.isnan(error) for error in errors):
        raise BenchError("a record has no clock whose counts agree")
    return {"residue_err_pct": max(errors),
            "count_diff": sum(result["count_diff"] for result in results.values()),
            "count_clocks_marginal": sum(len(result["marginal"]) for result in results.values()),
            "count_clocks_differ": sum(len(result["differ"]) for result in results.values())}


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"(?i)([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text)
    if not match:
        raise BenchError(f"cannot read the number {text!r}")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def programmed(deck_path):
    """Q(t) and i(t) of the photocurrent that a deck programs into iphoto, exact on its PWL."""
    with open(deck_path) as handle:
        text = handle.read()
    found = re.findall(r"(?im)^iphoto\s+\S+\s+\S+\s+pwl\(([^)]*)\)", text)
    if len(found) != 1:
        raise BenchError(f"{deck_path}: no single iphoto pwl")
    values = [spice_number(token) for token in found[0].split()]
    if len(values) < 4 or len(values) % 2:
        raise BenchError(f"{deck_path}: cannot read the iphoto pwl")
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    if np.any(np.diff(times) <= 0):
        raise BenchError(f"{deck_path}: iphoto pwl times do not rise")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(times) * (currents[1:] + currents[:-1]) / 2)))

    def current(t):
        return np.interp(t, times, currents)

    # ngspice holds the last value of a pwl after its last point
    def charge(t):
        past = np.maximum(np.asarray(t, dtype=float) - times[-1], 0.0)
        t = np.clip(t, times[0], times[-1])
        index = np.clip(np.searchsorted(times, t, side="right") - 1, 0, len(times) - 2)
        return cumulative[index] + (t - times[index]) * (currents[index] + current(t)) / 2 + past * currents[-1]

    return charge, current


# values that no bench measures, with the reason each holds
TYPED = {
    "period_s": "typed: the benches' 2 MHz clock",
    "high_s": "typed: the clock's high half",
    "sample_s": "typed: the residue sample, 5 ns before the falling edge",
}


def write_parameters(path, corner, values):
    lines = [f"# the model's parameters at {corner}, generated by scripts/model_bench.py; every",
             "# value is measured by its block benches at this corner on the extracted core, except",
             "# those marked typed and the corner's own temperature. make model-params copies them",
             "# into model/params", ""]
    for section, names in mimtally.SECTIONS.items():
        lines.append(f"[{section}]")
        for name in names:
            value = values[name]
            line = f'{name} = "{value}"' if isinstance(value, str) else f"{name} = {float(value)!r}"
            if name in TYPED:
                line += f"  # {TYPED[name]}"
            lines.append(line)
        lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main():
    directory = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not directory:
        sys.exit("model_bench: no run folder (SIGNOFF_DIR or an argument)")
    try:
        environment = {"root": os.getcwd(), "header": os.environ["SIGNOFF_HEADER"],
                       "netlist": os.environ["SIGNOFF_NETLIST"]}
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        sys.exit(f"model_bench: {missing} is not set")
    except ValueError:
        sys.exit(f"model_bench: SIGNOFF_TEMP = {os.environ['SIGNOFF_TEMP']!r} is not a number")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    benches = os.path.join(environment["root"], "benches")
    cpu = {}

    def run(deck, name, **options):
        folder = compose(os.path.join(benches, deck), os.path.join(directory, name), environment, **options)
        cpu[name] = simulate(folder)
        return folder

    # the ramp beside the block benches and the fall; the threshold runs at the slope that
    # the corner's own charge gain gives at the ramp's end current
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            ramp = pool.submit(run, "ramp.sp", "ramp")

            def blocks():
                folders = {"charge": run("model/charge.sp", "charge")}
                slope = charge_parameters(folders["charge"])["g"] * END_CURRENT
                folders["threshold"] = run("model/threshold.sp", "threshold",
                                           parameters={"slope": float(f"{slope:.6g}")})
                folders["beta"] = run("model/beta.sp", "beta")
                folders["ota"] = run("ota.sp", "ota")
                folders["noise"] = run("noise.sp", "noise")
                folders["noise_low"] = run("noise.sp", "noise_low", replace={
                    "noise v(va) iphoto dec 20 100k 1g": "noise v(va) iphoto dec 20 1k 100k",
                    "wrdata noise.dat onoise_spectrum": "wrdata noise.dat onoise_spectrum inoise_spectrum"})
                folders["fall"] = run("model/fall.sp", "fall")
                return folders
            folders = pool.submit(blocks).result()
            folders["ramp"] = ramp.result()
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"model_bench: {error}")
    report(directory, folders, corner, temperature)
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"simulation_cpu_s = {sum(cpu.values()):.0f}")


def report(directory, folders, corner, temperature):
    """Parameters from the block benches, then the model against the ramp and the fall."""
    try:
        charge = charge_parameters(folders["charge"])
        threshold = threshold_parameters(folders["threshold"])
        beta = read_figure(os.path.join(folders["beta"], "run.log"), "beta")
        gain_db = read_figure(os.path.join(folders["ota"], "run.log"), "ota_gain_db")
        qn = read_figure(os.path.join(folders["noise"], "run.log"), "qn_e")
        i_junction = read_figure(os.path.join(folders["charge"], "run.log"), "i_dark_a")
        low = low_band_electrons(folders["noise_low"], i_junction + max(charge["leak"], 0.0))
        records = {"ramp": clock_record(folders["ramp"], "ramp", RAMP_CLOCKS),
                   "fall": clock_record(folders["fall"], "fall", FALL_CLOCKS)}
        photocharge = {name: programmed(os.path.join(folders[name], "run.sp"))[0] for name in records}
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"model_bench: {error}")

    lag = 0.5 * (charge["lag_up"] + charge["lag_dn"])
    values = {
        "corner": corner,
        "run": f"signoff model bench at {corner}, extracted core",
        "period_s": PERIOD, "high_s": HIGH, "sample_s": SAMPLE_BEFORE_EDGE,
        "strobe_s": threshold["strobe_s"],
        "window_open_s": 0.5 * (charge["window_open_up"] + charge["window_open_dn"]),
        "vmid_v": charge["vmid"], "vs_v": charge["vs"],
        "g_v_per_c": charge["g"], "f_u_hz": 1 / (2 * math.pi * lag),
        "a": 10 ** (gain_db / 20), "beta": beta,
        "r_up": 1.0, "r_dn": 1.0, "carry_s": 0.5 * (charge["carry_up"] + charge["carry_dn"]),
        "vos_up_v": threshold["up_threshold_v"] - (charge["vmid"] + charge["vs"]),
        "vos_dn_v": threshold["dn_threshold_v"] - (charge["vmid"] - charge["vs"]),
        "temperature_c": temperature,
        "i_dark_a": i_junction + max(charge["leak"], 0.0),
        "qn_e": qn, "q_low_e": low["q_low_e"],
    }
    # the ratios as measured hold the window's settling and the loop gain; the model applies both
    try:
        fraction = mimtally.Parameters(**values).packet_fraction
    except mimtally.ParameterError as error:
        sys.exit(f"model_bench: {error}")
    values["r_up"] = charge["r_up"] / fraction
    values["r_dn"] = charge["r_dn"] / fraction
    path = os.path.join(directory, "parameters.toml")
    write_parameters(path, corner, values)
    try:
        parameters = mimtally.load_parameters(path)
    except mimtally.ParameterError as error:
        sys.exit(f"model_bench: {error}")

    # the model, noise off, driven by each run's programmed photocurrent with the dark current
    # of its junction and the core's own leakage, both measured at this corner
    dark = i_junction + charge["leak"]
    try:
        results = {name: model_record(parameters, trace, sampled, photocharge[name], dark)
                   for name, (trace, sampled) in records.items()}
        figures = combined(results)
    except BenchError as error:
        sys.exit(f"model_bench: {error}")
    for name, (trace, sampled) in records.items():
        write_comparison(os.path.join(directory, f"{name}_comparison.csv"), sampled, results[name])
    shutil.copyfile(os.path.join(directory, "ramp_comparison.csv"), os.path.join(directory, "comparison.csv"))

    # the same driven by the ramp's sense record, which reltol 1e-3 leaves noisy by a few
    # tenths of a femtocoulomb a clock; printed beside the figures, not judged
    trace, sampled = records["ramp"]
    start = sampled["time"][0]

    def record_at(t):
        return np.interp(start + t, trace["time"], trace["charge"]) + charge["leak"] * t

    recorded = mimtally.simulate(parameters, len(sampled["time"]), float(sampled["residue"][0]),
                                 charge=record_at, count0=int(sampled["count"][0]))
    recorded_error = np.max(np.abs(recorded.x - (sampled["count"] + sampled["residue"])))

    q_read = mimtally.read_noise_e(parameters)
    terms = mimtally.noise_terms_e(parameters)

    print(f"g_v_per_pc = {parameters.g_v_per_c * 1e-12:.6f}")
    print(f"gain_up_dn_pct = {100 * (charge['gain_up'] / charge['gain_dn'] - 1):.4f}")
    print(f"r_up = {parameters.r_up:.6f}")
    print(f"r_dn = {parameters.r_dn:.6f}")
    print(f"beta = {parameters.beta:.4f}")
    print(f"lag_ns = {lag * 1e9:.3f}")
    print(f"carry_up_ns = {charge['carry_up'] * 1e9:.3f}")
    print(f"carry_dn_ns = {charge['carry_dn'] * 1e9:.3f}")
    print(f"window_open_up_ns = {charge['window_open_up'] * 1e9:.3f}")
    print(f"window_open_dn_ns = {charge['window_open_dn'] * 1e9:.3f}")
    print(f"core_leak_pa = {charge['leak'] * 1e12:.3f}")
    print(f"i_dark_pa = {parameters.i_dark_a * 1e12:.3f}")
    print(f"slope_v_per_us = {threshold['slope_v_per_s'] * 1e-6:.4f}")
    print(f"strobe_ns = {threshold['strobe_edge_s'] * 1e9:.3f}")
    print(f"decision_delay_ns = {threshold['decision_delay_s'] * 1e9:.3f}")
    print(f"decision_ns = {parameters.strobe_s * 1e9:.3f}")
    carried = parameters.g_v_per_c * END_CURRENT * parameters.carry_s / parameters.vs_v
    print(f"carry_at_60na_pct = {100 * carried:.4f}")
    print(f"vos_up_mv = {parameters.vos_up_v * 1e3:.4f}")
    print(f"vos_dn_mv = {parameters.vos_dn_v * 1e3:.4f}")
    print(f"ota_gain_db = {gain_db:.2f}")
    print(f"qn_e = {parameters.qn_e:.1f}")
    print(f"q_low_e = {parameters.q_low_e:.1f}")
    print(f"q_low_band_e = {low['band_e']:.1f}")
    print(f"q_low_shot_e = {low['shot_e']:.1f}")
    print(f"q_low_rest_e2 = {low['rest_e2']:.4g}")
    if low["rest_e2"] < 0:
        print("the band below 100 kHz holds less than the dark current's shot noise, so q_low_e is 0 "
              "and the record's shot noise stands for the whole band")
    print(f"q_dark_e = {terms['dark']:.1f}")
    print(f"q_ktc_packet_e = {terms['ktc']:.1f}")
    print(f"dark_packets = {terms['dark_packets']:.2f}")
    for name, (trace, sampled) in records.items():
        result = results[name]
        print(f"{name}_count_end = {sampled['count'][-1]}")
        print(f"{name}_residue_err_pct = {result['residue_err_pct']:.4f}")
        print(f"{name}_count_diff = {result['count_diff']}")
        for label, clocks in (("differ", result["differ"]), ("are marginal", result["marginal"])):
            if len(clocks):
                print(f"{name}: clocks where the counts {label}: " + " ".join(str(k) for k in clocks))
    print(f"record_residue_err_pct = {100 * float(recorded_error):.4f}")
    print(f"residue_err_pct = {figures['residue_err_pct']:.4f}")
    print(f"count_diff = {figures['count_diff']}")
    print(f"count_clocks_marginal = {figures['count_clocks_marginal']}")
    print(f"count_clocks_differ = {figures['count_clocks_differ']}")
    print(f"q_read_e = {q_read:.1f}")
    print(f"dr_db = {mimtally.dynamic_range_db(parameters, q_read):.2f}")


def write_comparison(path, sampled, result):
    model = result["model"]
    excused = np.isin(np.arange(len(model.count)), result["marginal"])
    with open(path, "w") as handle:
        handle.write("clock,time_s,charge_c,count_transistors,residue_transistors,count_model,"
                     "residue_model,va_decision_v,excused\n")
        for k in range(len(model.count)):
            handle.write(f"{k},{sampled['time'][k]:.9e},{sampled['charge'][k] - sampled['charge'][0]:.6e},"
                         f"{sampled['count'][k]},{sampled['residue'][k]:.6f},{model.count[k]},"
                         f"{model.residue[k]:.6f},{result['va_decision'][k]:.6f},{int(excused[k])}\n")


if __name__ == "__main__":
    main()
