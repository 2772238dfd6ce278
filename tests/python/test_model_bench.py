import numpy as np
import pytest

import model_bench


def test_listed_cells_leave_the_deck_and_others_stay():
    lines = [".subckt core a b", "m1 a b", ".ends core", ".subckt column a", "x1 a core",
             ".ends column", ".SUBCKT Comparator x y", ".ends"]
    assert model_bench.without_cells(lines) == [".subckt column a", "x1 a core", ".ends column"]


def test_includes_are_inlined_and_the_kit_stays_included(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "inner.spice").write_text("r1 a b 1k\n")
    (tmp_path / "deck.sp").write_text(f"title\n.include cells/inner.spice\n.include {kit}/lib.spice\n")
    lines = model_bench.expand(str(tmp_path / "deck.sp"), str(kit))
    assert lines == ["title", "r1 a b 1k", f".include {kit}/lib.spice"]


def test_an_unresolved_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include $NOSUCHVARIABLE/x.spice\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.expand(str(tmp_path / "deck.sp"), str(tmp_path))


def test_programmed_charge_is_exact_on_the_pwl(tmp_path):
    (tmp_path / "deck.sp").write_text("t\niphoto photodiode 0 pwl(0 0 2.75u 0 52.75u 60n 60u 60n)\n")
    charge, current = model_bench.programmed(str(tmp_path / "deck.sp"))
    assert charge(52.75e-6) == pytest.approx(0.5 * 60e-9 * 50e-6, rel=1e-12)
    assert charge(60e-6) == pytest.approx(1.5e-12 + 60e-9 * 7.25e-6, rel=1e-12)
    assert current(27.75e-6) == pytest.approx(30e-9)
    assert np.all(np.diff([charge(t) for t in np.linspace(0, 60e-6, 50)]) >= 0)


@pytest.mark.parametrize("text, value", [("2.75u", 2.75e-6), ("60n", 60e-9), ("1meg", 1e6),
                                         ("-100n", -100e-9), ("0", 0.0), ("1e-3", 1e-3)])
def test_spice_numbers(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value)


def test_a_garbled_number_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("six")


def test_a_file_under_root_is_copied_beside_the_deck(tmp_path, monkeypatch):
    # ngspice lowercases a quoted path, so a project under /tmp/tmp.AbC would lose its file
    root = tmp_path / "Project.AbC"
    (root / "build").mkdir(parents=True)
    (root / "build" / "Controller.vvp").write_text("image")
    (root / "deck.sp").write_text('title\n.model c d_cosim sim_args=["$ROOT/build/Controller.vvp"]\n')
    (root / "header.spice").write_text("* header\n")
    kit = tmp_path / "kit"
    kit.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(kit))
    environment = {"root": str(root), "header": str(root / "header.spice"), "netlist": "cells.spice"}
    folder = model_bench.compose(str(root / "deck.sp"), str(tmp_path / "Run"), environment)
    deck = (tmp_path / "Run" / "run.sp").read_text()
    assert 'sim_args=["./controller.vvp"]' in deck and "$ROOT" not in deck
    assert (tmp_path / "Run" / "controller.vvp").read_text() == "image"
    (root / "build" / "Controller.vvp").unlink()
    with pytest.raises(model_bench.BenchError):
        model_bench.compose(str(root / "deck.sp"), folder, environment)


def test_an_icarus_image_that_cannot_open_fails_the_run():
    log = "Circuit: t\n/tmp/x/controller.vvp: Unable to open input file.\n"
    assert model_bench.FAILED.search(log)
