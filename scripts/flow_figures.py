#!/usr/bin/env python3
"""Figures of the flow bench from its routing DRC count and one OpenSTA log a corner.

Corners whose names start with slow make slack_slow_ns, those that start with fast make
slack_fast_ns; each is the worst setup, hold, recovery or removal slack over its corners.
Recovery and removal come from the worst paths of the asynchronous group that the log's
report_checks printed. Slew, capacitance and antenna violations of every corner count in
violations with the routing DRC markers.
"""
import re
import sys

FIGURE = re.compile(r"^(\w+) = (-?[0-9]+(?:\.[0-9]+)?)\s*$", re.MULTILINE)
ANTENNA = re.compile(r"ANT-0002\] Found ([0-9]+) net violations")
PATH_GROUP = re.compile(r"^Path Group: (\S+)\s*$", re.MULTILINE)
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$", re.MULTILINE)
PATH_SLACK = re.compile(r"^\s*(-?[0-9]+\.[0-9]+)\s+slack \((?:MET|VIOLATED)\)\s*$", re.MULTILINE)
ASYNC_CHECKS = {"max": "recovery", "min": "removal"}
PER_CORNER = ("setup_ns", "hold_ns", "slew_violations", "cap_violations", "cells",
              "die_width_um", "die_height_um")
SLACKS = ("setup_ns", "hold_ns", "recovery_ns", "removal_ns")


class FlowError(Exception):
    pass


def read_corner(path):
    """The figures that one corner's session printed; each must be there exactly once."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise FlowError(f"{path}: {name} printed twice")
        found[name] = float(value)
    missing = [name for name in PER_CORNER if name not in found]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    antennas = ANTENNA.findall(text)
    if len(antennas) != 1:
        raise FlowError(f"{path}: {len(antennas)} antenna counts, one expected")
    found["antenna_nets"] = int(antennas[0])
    found.update(async_slacks(path, text))
    return found


def async_slacks(path, text):
    """Recovery and removal slack: the one max and the one min path of the asynchronous group."""
    found = {}
    for block in text.split("Startpoint:")[1:]:
        groups = PATH_GROUP.findall(block)
        if groups != ["asynchronous"]:
            continue
        kinds = PATH_TYPE.findall(block)
        slacks = PATH_SLACK.findall(block)
        if len(kinds) != 1 or len(slacks) != 1:
            raise FlowError(f"{path}: an asynchronous path without one type and one slack")
        check = ASYNC_CHECKS[kinds[0]]
        if f"library {check} time" not in block:
            raise FlowError(f"{path}: the asynchronous {kinds[0]} path is not a {check} check")
        name = f"{check}_ns"
        if name in found:
            raise FlowError(f"{path}: two {check} paths")
        found[name] = float(slacks[0])
    missing = [f"{check}_ns" for check in ASYNC_CHECKS.values() if f"{check}_ns" not in found]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)} path reported")
    return found


def figures(drc, corners):
    """corners: {name: figures of read_corner}. Returns the bench's figures in print order."""
    if drc < 0:
        raise FlowError(f"routing DRC count {drc} is negative")
    slow = [name for name in corners if name.startswith("slow")]
    fast = [name for name in corners if name.startswith("fast")]
    if not slow or not fast:
        raise FlowError(f"corners {sorted(corners)} lack a slow or a fast one")

    def worst(names):
        return min(corners[name][slack] for name in names for slack in SLACKS)

    electrical = sum(int(corners[name]["slew_violations"] + corners[name]["cap_violations"])
                     for name in corners)
    antennas = max(corners[name]["antenna_nets"] for name in corners)
    out = {
        "violations": drc + antennas + electrical,
        "slack_slow_ns": worst(slow),
        "slack_fast_ns": worst(fast),
    }
    for name in corners:
        for slack in SLACKS:
            out[f"{slack[:-3]}_{name}_ns"] = corners[name][slack]
    out["drc_errors"] = drc
    out["antenna_nets"] = antennas
    out["electrical_violations"] = electrical
    last = corners[list(corners)[-1]]
    for name in ("cells", "die_width_um", "die_height_um"):
        out[name] = last[name]
    return out


def main(arguments):
    if len(arguments) < 3:
        raise FlowError("usage: flow_figures.py DRC_COUNT CORNER=LOG CORNER=LOG ...")
    try:
        drc = int(arguments[0])
    except ValueError as error:
        raise FlowError(f"routing DRC count {arguments[0]!r} is not a whole number") from error
    corners = {}
    for argument in arguments[1:]:
        name, _, path = argument.partition("=")
        if not name or not path or name in corners:
            raise FlowError(f"cannot read the corner {argument!r}")
        corners[name] = read_corner(path)
    for name, value in figures(drc, corners).items():
        if name.endswith("_ns"):
            print(f"{name} = {value:.3f}")
        elif name.endswith("_um"):
            print(f"{name} = {value:.2f}")
        else:
            print(f"{name} = {int(value)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        sys.exit(f"flow_figures: {error}")
