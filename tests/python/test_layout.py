import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "layout"))
import core  # noqa: E402


def unit_centre(u):
    w, l = u["size"]
    return u["x"] + w / 2, u["y"] + l / 2


def centre_of(units):
    centres = [unit_centre(u) for u in units]
    return (sum(x for x, _ in centres) / len(centres),
            sum(y for _, y in centres) / len(centres))


def centroid_errors(units):
    """Groups whose Cp and Cf centroids differ: the whole array, each row, each column."""
    groups = {"array": units}
    for key in ("row", "col"):
        for value in sorted({u[key] for u in units}):
            groups[f"{key} {value}"] = [u for u in units if u[key] == value]
    errors = []
    for name, group in groups.items():
        cp = [u for u in group if u["role"] == "cp"]
        cf = [u for u in group if u["role"] == "cf"]
        if not cp or not cf:
            errors.append(name)
            continue
        if max(abs(a - b) for a, b in zip(centre_of(cp), centre_of(cf))) > 1e-6:
            errors.append(name)
    return errors


def exposed_edges(units):
    """Edges of each role's units that face no other unit."""
    sites = {tuple(round(v, 6) for v in unit_centre(u)) for u in units}
    steps = [(core.PITCH, 0), (-core.PITCH, 0), (0, core.PITCH), (0, -core.PITCH)]
    count = {"cp": 0, "cf": 0}
    for u in units:
        x, y = unit_centre(u)
        for dx, dy in steps:
            if (round(x + dx, 6), round(y + dy, 6)) not in sites:
                count[u["role"]] += 1
    return count


def placement_errors(units):
    errors = centroid_errors(units)
    edges = exposed_edges(units)
    if edges["cp"] != edges["cf"]:
        errors.append(f"exposed edges {edges}")
    return errors


def test_drawn_array_has_eight_units_of_each():
    roles = [u["role"] for u in core.array_units()]
    assert roles.count("cp") == 8 and roles.count("cf") == 8


def test_units_are_on_the_grid():
    for u in core.array_units():
        for value in (u["x"], u["y"], *u["size"]):
            assert value / 0.005 == pytest.approx(round(value / 0.005), abs=1e-6)


def test_drawn_array_is_common_centroid():
    assert centroid_errors(core.array_units()) == []


def test_drawn_array_exposes_equal_edges():
    edges = exposed_edges(core.array_units())
    assert edges["cp"] == edges["cf"] == 8


@pytest.mark.parametrize("rows", [
    ["AABB", "AABB", "BBAA", "BBAA"],
    ["AABB", "AABB", "AABB", "AABB"],
])
def test_split_placement_is_rejected(rows):
    assert placement_errors(core.array_units(rows))


def test_plate_wires_are_equal():
    wires = core.plate_wires()
    plate, dummy = wires["plate_a"], wires["dummy"]
    assert [layer for layer, _ in plate] == [layer for layer, _ in dummy]
    assert core.wire_length(plate) == pytest.approx(core.wire_length(dummy), abs=1e-6)


def test_plate_wires_run_side_by_side():
    wires = core.plate_wires()
    for (_, a), (_, b) in zip(wires["plate_a"], wires["dummy"]):
        horizontal = a[2] - a[0] > a[3] - a[1]
        across = (a[1], a[3], b[1], b[3]) if horizontal else (a[0], a[2], b[0], b[2])
        along = (a[0], a[2], b[0], b[2]) if horizontal else (a[1], a[3], b[1], b[3])
        gap = max(across[2] - across[1], across[0] - across[3])
        overlap = min(along[1], along[3]) - max(along[0], along[2])
        assert 0 < gap <= core.BUS_PITCH
        assert overlap > 0
