#!/usr/bin/env python3
"""Clocks after ready at which the overload flag olf was set, from olf.dat (clk ready olf)."""
import os

from waveforms import flagged_clocks, print_flagged, read_wrdata, run_folder

COLUMNS = ["clk", "ready", "olf"]


def read_clocks(path):
    return flagged_clocks(read_wrdata(path, COLUMNS))


def main(run_dir):
    print_flagged("olf", read_clocks(os.path.join(run_dir, "olf.dat")))


if __name__ == "__main__":
    main(run_folder("olf_clocks"))
