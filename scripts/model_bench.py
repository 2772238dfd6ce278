#!/usr/bin/env python3
"""The model against the transistors at one corner.

Short noiseless block benches give the model its parameters, the transistor ramp gives the
charge record and the counts, and the model, driven by that record with its noise off, is
compared with the ramp clock by clock. Every deck is composed here from the bench decks with
the corner's header and the cells that signoff netlisted (the extracted core among them).
"""
import math
import os
import re
import resource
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
    """Run ngspice in folder; a non-zero exit or an error in the log fails the bench."""
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(log_path, errors="replace") as log:
        text = log.read()
    failed = FAILED.search(text)
    if result.returncode != 0 or failed:
        reason = failed[0].strip() if failed else f"exit {result.returncode}"
        raise BenchError(f"{folder}: ngspice failed ({reason})")
    return log_path


def at(record, names, instants):
    return {name: np.interp(instants, record["time"], record[name]) for name in names}


def charge_parameters(folder):
    """Charge gain, loop lag, core leakage, both packet ratios and the charge that a packet
    carries off with a current flowing, from the charge run's thirteen residue samples."""
    record = read_wrdata(os.path.join(folder, "charge.dat"),
                         ["clk", "va", "pdin", "vmid", "vs", "charge"])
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
    _, programmed_current = programmed(os.path.join(folder, "run.sp"))
    current_at = programmed_current(instants)
    # each dump window closes at the rising edge after the sample that opens its clock
    closing = programmed_current(instants + PERIOD - HIGH + SAMPLE_BEFORE_EDGE)
    vs = float(np.mean(sample["vs"]))
    vmid = float(np.mean(sample["vmid"]))

    def drawn(a, b, leak):
        return charge[b] - charge[a] + leak * (instants[b] - instants[a])

    leak, g = 0.0, 0.0
    for _ in range(3):
        gain_up = (va[3] - va[2]) / drawn(2, 3, leak)
        gain_dn = (va[10] - va[9]) / drawn(9, 10, leak)
        g = 0.5 * (gain_up + gain_dn)
        leaks = [((va[b] - va[a]) / g - (charge[b] - charge[a])) / (instants[b] - instants[a])
                 for a, b in ((0, 1), (6, 7))]
        leak = float(np.mean(leaks))
    lag_up = ((va[5] - va[4]) / g - drawn(4, 5, leak)) / current_at[4]
    lag_dn = ((va[12] - va[11]) / g - drawn(11, 12, leak)) / current_at[11]
    r_up = (g * drawn(7, 8, leak) - (va[8] - va[7])) / vs
    r_dn = ((va[6] - va[5]) - g * drawn(5, 6, leak)) / vs
    carry_up = (g * drawn(3, 4, leak) - r_up * vs - (va[4] - va[3])) / (g * closing[3])
    carry_dn = (g * drawn(10, 11, leak) + r_dn * vs - (va[11] - va[10])) / (g * closing[10])
    return {"g": g, "gain_up": gain_up, "gain_dn": gain_dn, "leak": leak, "leaks": leaks,
            "lag_up": lag_up, "lag_dn": lag_dn, "r_up": r_up, "r_dn": r_dn,
            "carry_up": carry_up, "carry_dn": carry_dn, "vs": vs, "vmid": vmid, "va": va}


def threshold_parameters(folder):
    """Strobe instant and thresholds, the strobe moved by the comparator's decision delay."""
    log = os.path.join(folder, "run.log")
    slope = read_figure(log, "slope_v_per_s")
    strobe = read_figure(log, "strobe_ns") * 1e-9
    rising, still = read_figure(log, "threshold_1"), read_figure(log, "threshold_2")
    delay = (still - rising) / slope
    return {"strobe_s": strobe + delay, "strobe_edge_s": strobe, "decision_delay_s": delay,
            "up_threshold_v": still, "dn_threshold_v": read_figure(log, "threshold_3")}


def low_band_electrons(folder, dark):
    """Charge noise below the .noise band: the input-referred current density over 2πf, less
    the dark current's shot noise in that band, which the floor takes over the whole record."""
    from plot_noise import integrated_electrons
    data = np.loadtxt(os.path.join(folder, "noise.dat"), ndmin=2)
    if data.shape[1] != 4 or not np.all(np.isfinite(data)) or np.any(data[:, 3] <= 0):
        raise BenchError(f"{folder}: noise.dat does not hold two positive spectra")
    frequency, current = data[:, 0], data[:, 3]
    band = float(integrated_electrons(frequency, current / (2 * np.pi * frequency), 1.0)[-1])
    shot = 2 * ELEMENTARY_CHARGE * dark / (2 * np.pi) ** 2 * (1 / frequency[0] - 1 / frequency[-1])
    return math.sqrt(max(band ** 2 - shot / ELEMENTARY_CHARGE ** 2, 0.0)), band


def ramp_record(folder):
    from ramp_figures import COLUMNS, CLOCKS
    trace = read_wrdata(os.path.join(folder, "ramp.dat"), COLUMNS)
    return trace, sample_clocks(trace, CLOCKS, ["va", "vmid", "vs", "charge"])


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

    def charge(t):
        t = np.clip(t, times[0], times[-1])
        index = np.clip(np.searchsorted(times, t, side="right") - 1, 0, len(times) - 2)
        return cumulative[index] + (t - times[index]) * (currents[index] + current(t)) / 2

    return charge, current


def write_parameters(path, corner, values):
    lines = [f"# the model's parameters at {corner}, generated by scripts/model_bench.py from its block",
             "# benches on the extracted core; make model-params copies them into model/params", ""]
    for section, names in mimtally.SECTIONS.items():
        lines.append(f"[{section}]")
        for name in names:
            value = values[name]
            lines.append(f'{name} = "{value}"' if isinstance(value, str) else f"{name} = {float(value)!r}")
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
    except KeyError as missing:
        sys.exit(f"model_bench: {missing} is not set")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    benches = os.path.join(environment["root"], "benches")

    def run(deck, name, **options):
        folder = compose(os.path.join(benches, deck), os.path.join(directory, name), environment, **options)
        return simulate(folder) and folder

    # the ramp beside the block benches, one after another
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            ramp = pool.submit(run, "ramp.sp", "ramp")

            def blocks():
                return {
                    "charge": run("model/charge.sp", "charge"),
                    "threshold": run("model/threshold.sp", "threshold"),
                    "ota": run("ota.sp", "ota"),
                    "noise": run("noise.sp", "noise"),
                    "noise_low": run("noise.sp", "noise_low", replace={
                        "noise v(va) iphoto dec 20 100k 1g": "noise v(va) iphoto dec 20 1k 100k",
                        "wrdata noise.dat onoise_spectrum": "wrdata noise.dat onoise_spectrum inoise_spectrum"}),
                }
            folders = pool.submit(blocks).result()
            folders["ramp"] = ramp.result()
    except (BenchError, OSError) as error:
        sys.exit(f"model_bench: {error}")
    report(directory, folders, corner)


def report(directory, folders, corner):
    """Parameters from the block benches, then the model against the ramp."""
    try:
        charge = charge_parameters(folders["charge"])
        threshold = threshold_parameters(folders["threshold"])
        gain_db = read_figure(os.path.join(folders["ota"], "run.log"), "ota_gain_db")
        qn = read_figure(os.path.join(folders["noise"], "run.log"), "qn_e")
        i_junction = read_figure(os.path.join(folders["charge"], "run.log"), "i_dark_a")
        q_low, q_low_band = low_band_electrons(folders["noise_low"], i_junction + max(charge["leak"], 0.0))
        trace, sampled = ramp_record(folders["ramp"])
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"model_bench: {error}")

    lag = 0.5 * (charge["lag_up"] + charge["lag_dn"])
    values = {
        "corner": corner,
        "run": f"signoff model bench at {corner}, extracted core",
        "period_s": PERIOD, "high_s": HIGH, "sample_s": SAMPLE_BEFORE_EDGE,
        "strobe_s": threshold["strobe_s"],
        # the plan's least window opening; with f_u near 20 MHz it moves nothing
        "window_open_s": 10e-9,
        "vmid_v": charge["vmid"], "vs_v": charge["vs"],
        "g_v_per_c": charge["g"], "f_u_hz": 1 / (2 * math.pi * lag),
        "a": 10 ** (gain_db / 20),
        # the plan's feedback factor with cp on s; only 1/(a·beta), about 1e-4, rests on it
        "beta": 0.26,
        "r_up": 1.0, "r_dn": 1.0, "carry_s": 0.5 * (charge["carry_up"] + charge["carry_dn"]),
        "vos_up_v": threshold["up_threshold_v"] - (charge["vmid"] + charge["vs"]),
        "vos_dn_v": threshold["dn_threshold_v"] - (charge["vmid"] - charge["vs"]),
        "i_dark_a": i_junction + max(charge["leak"], 0.0),
        "qn_e": qn, "q_low_e": q_low,
    }
    # the ratios as measured hold the window's settling and the loop gain; the model applies both
    fraction = mimtally.Parameters(**values).packet_fraction
    values["r_up"] = charge["r_up"] / fraction
    values["r_dn"] = charge["r_dn"] / fraction
    path = os.path.join(directory, "parameters.toml")
    write_parameters(path, corner, values)
    try:
        parameters = mimtally.load_parameters(path)
    except mimtally.ParameterError as error:
        sys.exit(f"model_bench: {error}")

    # the model driven by the ramp's programmed photocurrent with the dark current of its
    # junction and the core's own leakage, both measured at this corner, and its noise off
    start = sampled["time"][0]
    dark = i_junction + charge["leak"]
    photocurrent, _ = programmed(os.path.join(folders["ramp"], "run.sp"))
    clocks = len(sampled["time"])

    def charge_at(t):
        return photocurrent(start + t) + dark * t

    model = mimtally.simulate(parameters, clocks, float(sampled["residue"][0]), charge=charge_at,
                              count0=int(sampled["count"][0]))

    # the same driven by the sense source's record, which reltol 1e-3 leaves noisy by a few
    # tenths of a femtocoulomb a clock; printed beside the figures, not judged
    def record_at(t):
        return np.interp(start + t, trace["time"], trace["charge"]) + charge["leak"] * t

    recorded = mimtally.simulate(parameters, clocks, float(sampled["residue"][0]), charge=record_at,
                                 count0=int(sampled["count"][0]))
    transistors_x = sampled["count"] + sampled["residue"]
    error = np.abs(model.x - transistors_x)
    differ = np.nonzero(model.count != sampled["count"])[0]
    with open(os.path.join(directory, "comparison.csv"), "w") as handle:
        handle.write("clock,time_s,charge_c,count_transistors,residue_transistors,count_model,residue_model\n")
        for k in range(clocks):
            handle.write(f"{k},{sampled['time'][k]:.9e},{sampled['charge'][k] - sampled['charge'][0]:.6e},"
                         f"{sampled['count'][k]},{sampled['residue'][k]:.6f},{model.count[k]},{model.residue[k]:.6f}\n")

    print(f"g_v_per_pc = {parameters.g_v_per_c * 1e-12:.6f}")
    print(f"gain_up_dn_pct = {100 * (charge['gain_up'] / charge['gain_dn'] - 1):.4f}")
    print(f"r_up = {parameters.r_up:.6f}")
    print(f"r_dn = {parameters.r_dn:.6f}")
    print(f"lag_ns = {lag * 1e9:.3f}")
    print(f"carry_up_ns = {charge['carry_up'] * 1e9:.3f}")
    print(f"carry_dn_ns = {charge['carry_dn'] * 1e9:.3f}")
    print(f"core_leak_pa = {charge['leak'] * 1e12:.3f}")
    print(f"i_dark_pa = {parameters.i_dark_a * 1e12:.3f}")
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
    print(f"q_low_band_e = {q_low_band:.1f}")
    floor = mimtally.noise_floor_e(parameters)
    print(f"q_dark_e = {floor['dark']:.1f}")
    print(f"count_end = {sampled['count'][-1]}")
    print(f"residue_err_pct = {100 * float(np.max(error)):.4f}")
    print(f"residue_err_end_pct = {100 * float(error[-1]):.4f}")
    print(f"record_residue_err_pct = {100 * float(np.max(np.abs(recorded.x - transistors_x))):.4f}")
    print(f"count_diff = {abs(int(model.count[-1]) - int(sampled['count'][-1]))}")
    print(f"count_clocks_differ = {len(differ)}")
    if len(differ):
        print("clocks where the counts differ: " + " ".join(str(k) for k in differ))
    print(f"dr_db = {mimtally.dynamic_range_db(parameters):.2f}")
    print(f"simulation_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")


if __name__ == "__main__":
    main()
