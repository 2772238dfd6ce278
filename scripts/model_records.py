#!/usr/bin/env python3
"""Full-record linearity and dynamic range of the Mimtally model at each corner."""
import io
import math
import sys
from pathlib import Path

import numpy as np
from PIL import Image

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import mimtally  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SEEDS = {"tt": 101, "ss_cold": 102, "ss_hot": 103, "ff_hot": 104}
END_CURRENT_A = 60e-9

# half a packet past the 511th, so the count reaches +511 a clock or two before the end
TARGET_PACKETS = 511.5


def ramp_clocks(parameters):
    """Samples of the 0 to 60 nA linear ramp whose charge with the dark current is 511.5 up packets."""
    p = parameters
    # each packet near the end also carries off 60 nA times carry_s, and va lags the charge
    packet = p.packet_up_v + p.g_v_per_c * END_CURRENT_A * p.carry_s
    charge = TARGET_PACKETS * packet / p.g_v_per_c + END_CURRENT_A * p.lag_s
    mean_current = END_CURRENT_A / 2 + p.i_dark_a
    return math.ceil(charge / (mean_current * p.period_s)) + 1


def ramp_current(clocks, period_s):
    end = (clocks - 1) * period_s
    return lambda t: END_CURRENT_A * min(max(t / end, 0.0), 1.0)


def mean_packet(record, parameters):
    """Mean of the packets that the record moved, in spans."""
    moved = record.up[:-1] != record.down[:-1]
    ups = int(np.count_nonzero(moved & record.up[:-1]))
    downs = int(np.count_nonzero(moved & record.down[:-1]))
    if ups + downs == 0:
        raise ValueError("the record moved no packet")
    p = parameters
    return (ups * p.packet_up_v + downs * p.packet_down_v) / ((ups + downs) * p.vs_v)


def transfer(record, parameters):
    """x = m + λ against the charge in spans, g·ΔQ/Vs, from the first sample."""
    steps = record.count - record.count[0]
    x = steps + record.residue - record.residue[0]
    return parameters.g_v_per_c * record.charge / parameters.vs_v, x


def end_error_pct(record, parameters):
    """x less the charge at the end of the record, in % of a span: the gain that the packet
    ratio sets, accumulated over the record."""
    charge, x = transfer(record, parameters)
    return 100 * float(x[-1] - charge[-1])


def nonlinearity_pct(record, parameters, line=None):
    """Integral nonlinearity: x less its best straight line against the charge, in % of a
    span, with the line's gain error in %. A given line (gain, offset) is used as it is."""
    charge, x = transfer(record, parameters)
    if line is None:
        line = np.polyfit(charge, x, 1)
    return 100 * (x - np.polyval(line, charge)), line


def linearity(parameters, seed, residue0=0.0):
    clocks = ramp_clocks(parameters)
    current = ramp_current(clocks, parameters.period_s)
    quiet = mimtally.simulate(parameters, clocks, residue0, current=current)
    noisy = mimtally.simulate(parameters, clocks, residue0, current=current, noise=True, seed=seed)
    inl, line = nonlinearity_pct(quiet, parameters)
    # the noisy record against the quiet record's line, so that noise cannot bend the line
    inl_noisy, _ = nonlinearity_pct(noisy, parameters, line)
    return {
        "clocks": clocks,
        "count": int(quiet.count[-1]),
        "ovf": bool(quiet.ovf[-1] or noisy.ovf[-1]),
        "packet_pct": 100 * mean_packet(quiet, parameters),
        "gain_error_pct": 100 * float(line[0] - 1),
        "end_pct": end_error_pct(quiet, parameters),
        "worst_pct": float(np.max(np.abs(inl))),
        "rms_pct": float(np.sqrt(np.mean(inl_noisy ** 2))),
        "charge_pc": quiet.charge * 1e12,
        "inl": inl,
        "inl_noisy": inl_noisy,
    }


def dynamic_range(parameters, seed=mimtally.DARK_SEED):
    """The noise terms, and q_read and dr_db from the model's own dark readings."""
    terms = mimtally.noise_terms_e(parameters)
    q_read = mimtally.read_noise_e(parameters, seed=seed)
    return {**terms, "packets_ktc": terms["ktc"] * math.sqrt(terms["dark_packets"]),
            "record_ms": mimtally.record_length_s(parameters) * 1e3, "q_read": q_read,
            "dr_db": mimtally.dynamic_range_db(parameters, q_read)}


def csv_table(header, rows):
    quoted = lambda cells: ", ".join(f'"{cell}"' for cell in cells)  # noqa: E731
    lines = [".. csv-table::", "   :header: " + quoted(header), ""]
    lines += ["   " + quoted(row) for row in rows]
    return lines + [""]


def write_page(path, parameter_files, sources, lines_of_linearity, lines_of_range):
    files = [f"``{parameter_files[corner]}`` ({sources[corner]}), linearity seed {SEEDS[corner]}"
             for corner in CORNERS]
    text = [
        "Model records",
        "=============",
        "",
        "These records are too long for the transistor benches and run on the behavioural model",
        "(model/mimtally.py) alone, with the residue noise on where stated. This page is generated",
        "by ``python3 scripts/model_records.py``, which reads one parameter file per corner:",
        "",
        *[f"* {corner}: {line}" for corner, line in zip(CORNERS, files)],
        "",
        "Linearity",
        "---------",
        "",
        "The photocurrent rises linearly from 0 to 60 nA over the record, with the corner's dark",
        "current added, and the record length is set so that the charge comes to 511.5 up packets.",
        "The count therefore reaches +511 a few clocks before the end without overflow. The first",
        "residue is 0 and the count starts at 0. x = m + λ is compared with the charge in spans,",
        "g·ΔQ/Vs, as the counter reads it. Its error at the end holds the packet ratio accumulated",
        "over 511 packets, a gain error that one calibration of the column removes. The integral",
        "nonlinearity is x less its best straight line against the charge, in % of a span. Its bow",
        "comes from the charge that each packet carries off in proportion to the current (carry_s),",
        "which grows along the ramp, with the loop's lag behind the rising current. On it lie the",
        "sawtooth of the packet ratio at each count step and, with noise on, the read noise of each",
        "sample with the kT/C of every packet moved, which walks x away from the noiseless record",
        "by √n packets' worth after n packets (the noisy record is shown against the line of the",
        "noiseless one). A full scale is 511 spans, so 1 % of a span is about 20 ppm of it.",
        "",
        *lines_of_linearity,
        ".. image:: model_linearity.png",
        "",
        "Dynamic range",
        "-------------",
        "",
        "A reading is the difference of two samples, x at the end of an integration less x at its",
        "start. The read noise q_read is the rms, about their mean, of 2000 dark readings of the",
        "model with its noise on, each over the time that 511 up packets take at 60 nA. They use",
        "the model bench's seed, so dr_db here is the figure that the bench prints at each corner. The",
        "model's noise holds the .noise estimate qn and the noise below its band on each sample,",
        "the dark current's shot noise over the record, and the kT/C of every packet moved,",
        "√(2·k·T·Cp) with Cp = r_up/g. At 125 C the dark current moves tens of packets during a",
        "dark record, so their kT/C enters the floor there. The mean of the readings is the dark",
        "charge, which dark subtraction removes. The dynamic range is",
        "20·log10(511·r_up·Vs/(g·q_read)). Where the band below 100 kHz holds no more than the",
        "dark current's shot noise, its own term is zero and the record's shot noise stands for it.",
        "",
        *lines_of_range,
        ".. image:: model_dr.png",
        "",
    ]
    Path(path).write_text("\n".join(text))


def save_small(figure, path):
    """Save as a 128-colour palette PNG, which keeps a noisy plot near a third of its RGBA size."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)


def plot_linearity(path, results):
    figure, axis = plt.subplots(figsize=(9, 5), dpi=100)
    for corner, result in results.items():
        line, = axis.plot(result["charge_pc"][::4], result["inl_noisy"][::4], ".", markersize=1)
        axis.plot(result["charge_pc"], result["inl"], linewidth=1.2, color=line.get_color(),
                  label=f"{corner}, gain error {result['gain_error_pct']:.2f} %")
    axis.set_title("integral nonlinearity of x = m + λ, noise off (lines) and on (dots)", fontsize=10)
    axis.set_xlabel("charge since the first sample (pC)")
    axis.set_ylabel("error from the best line (% of a span)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.suptitle("model, 0 to 60 nA ramp to +511", fontsize=10)
    figure.tight_layout()
    save_small(figure, path)


def plot_range(path, ranges):
    figure, axes = plt.subplots(1, 2, figsize=(9, 5), dpi=100)
    positions = np.arange(len(ranges))
    terms = [("qn", ".noise band, a sample"), ("q_low", "below the band, a sample"),
             ("dark", "dark shot noise"), ("packets_ktc", "kT/C of dark packets"),
             ("q_read", "q_read, a reading")]
    width = 0.16
    for index, (key, label) in enumerate(terms):
        heights = [max(r[key], 1.0) for r in ranges.values()]
        axes[0].bar(positions + (index - 2) * width, heights, width, label=label)
    axes[0].set_yscale("log")
    axes[0].set_ylim(10, axes[0].get_ylim()[1] * 10)
    axes[0].set_ylabel("rms charge (e-)")
    axes[0].legend(fontsize=8, ncol=2, loc="upper center")
    values = [r["dr_db"] for r in ranges.values()]
    axes[1].bar(positions, values, 0.5)
    for position, value in zip(positions, values):
        axes[1].annotate(f"{value:.1f}", (position, value), ha="center", va="bottom", fontsize=9)
    axes[1].set_ylim(min(values) - 10, max(values) + 5)
    axes[1].set_ylabel("dynamic range (dB)")
    for axis in axes:
        axis.set_xticks(positions, list(ranges))
        axis.grid(True, axis="y", linewidth=0.3)
    figure.suptitle(f"model, {mimtally.DARK_READINGS} dark readings a corner: read noise and dynamic range",
                    fontsize=10)
    figure.tight_layout()
    save_small(figure, path)


def main(parameter_dir, doc_dir):
    parameter_files = {corner: Path(parameter_dir) / f"{corner}.toml" for corner in CORNERS}
    parameters = {corner: mimtally.load_parameters(path) for corner, path in parameter_files.items()}
    results = {corner: linearity(p, SEEDS[corner]) for corner, p in parameters.items()}
    ranges = {corner: dynamic_range(p) for corner, p in parameters.items()}

    for corner, result in results.items():
        if result["ovf"] or result["count"] != mimtally.COUNT_MAX:
            raise RuntimeError(f"{corner}: the ramp ended at count {result['count']}"
                               f" (ovf {result['ovf']}), not at {mimtally.COUNT_MAX} without overflow")

    header = ["corner", "clocks", "count at end", "packet (% of Vs)", "x less charge, end (%)",
              "gain error (%)", "INL, worst (%)", "INL, rms with noise (%)"]
    rows = [[corner, str(r["clocks"]), str(r["count"]), f"{r['packet_pct']:.3f}",
             f"{r['end_pct']:.1f}", f"{r['gain_error_pct']:.3f}", f"{r['worst_pct']:.3f}",
             f"{r['rms_pct']:.3f}"]
            for corner, r in results.items()]
    range_header = ["corner", "record (ms)", "qn (e-)", "below band (e-)", "dark shot (e-)",
                    "dark packets", "kT/C a packet (e-)", "q_read (e-)", "dr_db"]
    range_rows = [[corner, f"{r['record_ms']:.3f}", f"{r['qn']:.0f}", f"{r['q_low']:.0f}",
                   f"{r['dark']:.0f}", f"{r['dark_packets']:.1f}", f"{r['ktc']:.0f}",
                   f"{r['q_read']:.0f}", f"{r['dr_db']:.2f}"]
                  for corner, r in ranges.items()]
    for table_header, table_rows in ((header, rows), (range_header, range_rows)):
        print(" | ".join(table_header))
        for row in table_rows:
            print(" | ".join(row))
        print()

    doc = Path(doc_dir)
    doc.mkdir(parents=True, exist_ok=True)
    sources = {corner: p.run for corner, p in parameters.items()}
    write_page(doc / "model_records.rst", parameter_files, sources,
               csv_table(header, rows), csv_table(range_header, range_rows))
    plot_linearity(doc / "model_linearity.png", results)
    plot_range(doc / "model_dr.png", ranges)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: model_records.py PARAM_DIR DOC_DIR")
    main(sys.argv[1], sys.argv[2])
