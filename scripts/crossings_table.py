"""Write doc/crossings.rst from the per-crossing tables that `make crossings` leaves."""
import sys
import tomllib
from pathlib import Path

# the packet ratio must hold at every capacitor skew: disc with low and with high resistors
# and capacitors within this many points of the typical corner's
SKEW_REFERENCE = "tt"
SKEW_CROSSINGS = ("tt_low_rc", "tt_high_rc")
SKEW_POINTS = 0.3

CROSSINGS = {
    "ss_cold_low_rc": "ss, 1.62 V, -40 C, res and cap low",
    "ss_hot_low_rc": "ss, 1.62 V, 125 C, res and cap low",
    "ff_hot_low_vdd": "ff, 1.62 V, 125 C",
    "ff_cold": "ff, 1.98 V, -40 C",
    "ff_hot_high_rc": "ff, 1.98 V, 125 C, res and cap high",
    "tt_high_rc": "tt, 1.8 V, 27 C, res and cap high",
    "tt_low_rc": "tt, 1.8 V, 27 C, res and cap low",
}


def spec_rows(config):
    """{about: (name, bench)} of every row that a configuration and its includes hold."""
    rows, pending = {}, [Path(config)]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        includes = data.get("include", [])
        pending += [Path(name) for name in ([includes] if isinstance(includes, str) else includes)]
        for row in data.get("spec", []):
            rows[row["about"]] = (row["name"], row["figure"].split(".")[0])
    return rows


def read_table(path):
    """The rows of a signoff table.md as dictionaries keyed by its header."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise ValueError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{path}: cannot read {line!r}")
        rows.append(dict(zip(header, cells)))
    return rows


def disc_at(folder, corner):
    """The step bench's disc at one corner of the crossings run, in % of a packet."""
    table = Path(folder) / corner / "spec" / "table.md"
    if not table.exists():
        raise FileNotFoundError(f"{table}: the step bench did not run at {corner}")
    found = [row for row in read_table(table)
             if row["Row"].startswith("Packet discontinuity of m+lambda")]
    if len(found) != 1:
        raise ValueError(f"{table}: {len(found)} disc rows, one expected")
    return float(found[0]["Worst"])


def skew_lines(folder):
    """disc with the capacitors low and high against the typical corner, in points."""
    typical = disc_at(folder, SKEW_REFERENCE)
    lines = [f"   tt, {typical:.4f}, , "]
    for crossing in SKEW_CROSSINGS:
        value = disc_at(folder, crossing)
        difference = value - typical
        verdict = "within" if abs(difference) <= SKEW_POINTS else "outside"
        lines.append(f"   {crossing}, {value:.4f}, {difference:+.4f}, {verdict} {SKEW_POINTS}")
    return lines


def main(folder, output, config="crossings/crossings.toml"):
    names = spec_rows(config)
    lines = []
    for crossing, words in CROSSINGS.items():
        table = Path(folder) / crossing / "spec" / "table.md"
        if not table.exists():
            raise FileNotFoundError(f"{table}: the crossing {crossing} did not run")
        for row in read_table(table):
            if row["Row"] not in names:
                raise KeyError(f"{table}: row {row['Row']!r} is in no configuration")
            name, bench = names[row["Row"]]
            status = "met" if row["Status"].startswith("met") else row["Status"]
            value = f"{row['Worst']} {row['Unit']} ({row['Limit']})"
            lines.append(f'   {bench}, {name}, "{words}", "{value}", {status}')
    # a row that two included files name alike is printed once
    lines = list(dict.fromkeys(lines))
    missed = sum(1 for line in lines if not line.endswith(", met"))
    text = f"""Crossings
=========

The specification's corners leave out some combinations of its ranges. The shortest bench of
each block (ota, loop, comparator, phases, bias, step) was run once at each of the crossings
below, on the netlists that signoff/mimtally.toml simulates (the extracted core where it is
drawn), without mismatch samples. This file is written by scripts/crossings_table.py from
the tables of ``make crossings``; edit the script, not the file.

{len(lines)} row results, {missed} not met. Every row that is not met here stands in
signoff/pending with its reason.

.. csv-table::
   :header: bench, row, crossing, value (limit), status

""" + "\n".join(lines) + f"""

Capacitor skew
--------------

The packet ratio must hold at every capacitor skew. The step bench ran at tt in the same
``make crossings`` run, beside the two crossings that move only the resistors and
capacitors, and disc must stay within {SKEW_POINTS} points of its value at tt.

.. csv-table::
   :header: corner, disc (%), difference (points), status

""" + "\n".join(skew_lines(folder)) + "\n"
    Path(output).write_text(text)


if __name__ == "__main__":
    main(*sys.argv[1:])
