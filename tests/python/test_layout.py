import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "layout"))
import core  # noqa: E402

RINGLESS = ["ABBA", "BAAB", "BAAB", "ABBA"]


def unit_centre(u):
    w, l = u["size"]
    return u["x"] + w / 2, u["y"] + l / 2


def centre_of(units):
    centres = [unit_centre(u) for u in units]
    return (sum(x for x, _ in centres) / len(centres),
            sum(y for _, y in centres) / len(centres))


def active(units):
    return [u for u in units if u["role"] in ("cp", "cf")]


def centroid_errors(units):
    """Groups whose Cp and Cf centroids differ: the whole array, each row, each column."""
    units = active(units)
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
    for u in active(units):
        x, y = unit_centre(u)
        for dx, dy in steps:
            if (round(x + dx, 6), round(y + dy, 6)) not in sites:
                count[u["role"]] += 1
    return count


def placement_errors(units):
    errors = centroid_errors(units)
    sizes = {u["size"] for u in units}
    if len(sizes) != 1:
        errors.append(f"unit sizes {sorted(sizes)}")
    edges = exposed_edges(units)
    if edges["cp"] or edges["cf"]:
        errors.append(f"exposed edges {edges}")
    return errors


def shapes(wires):
    """Each shape's layer, width and height, sorted, so that two roles' wiring compares as a
    set of equal pieces wherever they lie."""
    return sorted((layer, round(x1 - x0, 4), round(y1 - y0, 4))
                  for layer, (x0, y0, x1, y1) in wires)


def wiring_errors(units):
    wires = core.array_wires(units)
    return [] if shapes(wires["cp"]) == shapes(wires["cf"]) else ["cp and cf wiring differ"]


def test_drawn_array_has_eight_units_of_each_and_a_ring():
    roles = [u["role"] for u in core.array_units()]
    assert roles.count("cp") == 8 and roles.count("cf") == 8 and roles.count("ring") == 20


def test_units_are_on_the_grid():
    for u in core.array_units():
        for value in (u["x"], u["y"], *u["size"]):
            assert value / 0.005 == pytest.approx(round(value / 0.005), abs=1e-6)


def test_drawn_array_is_common_centroid():
    assert centroid_errors(core.array_units()) == []


def test_drawn_placement_passes():
    assert placement_errors(core.array_units()) == []


def test_drawn_units_face_units_on_every_side():
    assert exposed_edges(core.array_units()) == {"cp": 0, "cf": 0}


def test_drawn_roles_have_identical_wiring():
    assert wiring_errors(core.array_units()) == []
    wires = core.array_wires()
    assert len(wires["cp"]) == len(wires["cf"]) > 0


def test_ringless_placement_is_rejected():
    units = core.array_units(RINGLESS)
    assert any(error.startswith("exposed edges") for error in placement_errors(units))


def test_mixed_size_placement_is_rejected():
    units = core.array_units(sizes={"cf": (4.74, 4.74)})
    assert any(error.startswith("unit sizes") for error in placement_errors(units))
    assert wiring_errors(units)


def test_ring_of_smaller_units_is_rejected():
    units = core.array_units(sizes={"ring": (4.5, 4.5)})
    assert placement_errors(units)


@pytest.mark.parametrize("rows", [
    ["RRRRRR", "RAABBR", "RAABBR", "RBBAAR", "RBBAAR", "RRRRRR"],
    ["RRRRRR", "RAABBR", "RAABBR", "RAABBR", "RAABBR", "RRRRRR"],
])
def test_split_placement_is_rejected(rows):
    assert placement_errors(core.array_units(rows))


def test_mistyped_row_gives_unequal_wiring():
    rows = ["RRRRRR", "RABBAR", "RBAABR", "RBAABR", "RABBBR", "RRRRRR"]
    assert wiring_errors(core.array_units(rows))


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


def test_only_the_array_holds_capacitor_units():
    """The dummy's trim is wire: the core holds the 36 array units and the OTA's Cc, and no
    other MIM."""
    lib = core.build()
    top = [cell for cell in lib.cells if cell.name == "core"][0]
    flat = top.copy("flat", deep_copy=True)
    flat.flatten()
    capm = [p for p in flat.polygons if (p.layer, p.datatype) == core.dev.CAPM]
    assert len(capm) == 37
