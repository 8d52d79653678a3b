"""Stage 3: every committed view equals what its source gives now, checked whole.

The whole library is built again from source (the build that `make library` runs, without
the copy into cells/ and lib/: under estrel.ci started with the run, in the background, into
build/ci-regeneration/staged; else by the fixture into build/ci/regenerated), and every file
it would commit is compared with the committed one (estrel.signoff.committed: CDL and LEF
byte for byte, Liberty group by group and attribute by attribute, Verilog and datasheets
with numbers within their tolerance, pictures pixel by pixel), in both directions.  Besides:

* (tests/test_liberty_whole.py: the Liberty functions evaluated on every input vector, the
  library Liberty holding exactly the cells' files);
* lib/estrel.v simulated like each cell's model: Q of every vector of tests/cases is the
  threshold function's;
* every committed setup and hold value holds: a run at it passes at every sensitizing
  assignment of the other inputs (Q captured and held to the next clock edge), the same
  value moved 5 ps to the unsafe side fails at one.

Damaged copies caught here: next_state changed, timing_sense changed, time_unit changed, the
library Verilog's function changed, a committed CDL's W changed, a datasheet figure and a
picture changed, a stray and a missing committed file, a hold value moved 5 ps; and a
background rebuild that failed or staged no folder for a cell.
"""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from conftest import workdir
from estrel import CELLS, LIB
from estrel.cells import library
from estrel.signoff.characterize_cell import LIBRARY_TT
from estrel.signoff.committed import (COMPARATORS, folder_differences, library_differences,
                                      number_tolerance, picture_differences, text_differences)

NAMES = [c.name for c in library()]
CELL = {c.name: c for c in library()}


def cell_lib(name: str) -> Path:
    return CELLS / name / f"{name}__{LIBRARY_TT}.lib"


def copy_of(folder: Path, into: Path) -> Path:
    """A copy of a committed folder to damage."""
    if into.exists():
        shutil.rmtree(into)
    shutil.copytree(folder, into)
    return into


# ------------------------------------------------------------------ the whole library again
def test_every_committed_view_equals_the_regenerated_one(regenerated_library):
    assert library_differences(CELLS, LIB, regenerated_library) == []


def test_failed_background_rebuild_fails_the_stage(tmp_path):
    """estrel.ci builds the library again in the background: a build that ended badly, or
    that staged no folder for a cell, is an error naming it, never an empty comparison."""
    from estrel.ci import regeneration_result, staged
    (tmp_path / "build.log").write_text("estrel.build: error: corrupt GDS x.gds\n")
    (tmp_path / "rc").write_text("1\n")
    with pytest.raises(RuntimeError, match="exit 1.*\n.*corrupt GDS"):
        regeneration_result(tmp_path)
    (tmp_path / "rc").write_text("0\n")
    for name in NAMES[1:]:
        (staged(tmp_path) / name).mkdir(parents=True)
    (staged(tmp_path) / "lib").mkdir()
    with pytest.raises(RuntimeError, match=f"has no .*{NAMES[0]}"):
        regeneration_result(tmp_path)
    (staged(tmp_path) / NAMES[0]).mkdir()
    assert regeneration_result(tmp_path)["lib"] == staged(tmp_path) / "lib"


def test_stray_and_missing_committed_files_are_caught(regenerated_library, tmp_path):
    name = NAMES[0]
    bad = copy_of(CELLS / name, tmp_path / name)
    (bad / "old_layout.png").write_bytes((bad / "layout.png").read_bytes())
    (bad / f"{name}.lef").unlink()
    found = folder_differences(bad, regenerated_library[name])
    assert any("old_layout.png: committed, not made by the build" in d for d in found), found
    assert any(f"{name}.lef: made by the build, not committed" in d for d in found), found


def test_a_folder_of_no_library_cell_is_caught(regenerated_library, tmp_path):
    cells = tmp_path / "cells"
    for n in NAMES:
        copy_of(CELLS / n, cells / n)
    copy_of(CELLS / NAMES[0], cells / "esold_1")
    found = library_differences(cells, LIB, regenerated_library)
    assert found == ["cells/esold_1: committed folder of no library cell"]


# ------------------------------------------------------------------ damaged views
@pytest.mark.parametrize("name", NAMES)
def test_changed_cdl_w_is_caught(name, regenerated_library, tmp_path):
    from estrel.signoff.damage import change_cdl_w
    bad = change_cdl_w(CELLS / name / f"{name}.cdl", tmp_path / f"{name}.cdl")
    assert bad.read_text() != (CELLS / name / f"{name}.cdl").read_text()
    assert COMPARATORS[".cdl"](bad, regenerated_library[name] / f"{name}.cdl")


@pytest.mark.parametrize("name", NAMES)
def test_changed_liberty_attributes_are_caught(name, regenerated_library, tmp_path):
    from estrel.signoff.damage import change_next_state, change_time_unit, change_timing_sense
    fresh = regenerated_library[name] / cell_lib(name).name
    for bad in (change_next_state(cell_lib(name), name, "(A & B)", tmp_path / "ns.lib"),
                change_timing_sense(cell_lib(name), tmp_path / "sense.lib"),
                change_time_unit(cell_lib(name), tmp_path / "unit.lib")):
        assert COMPARATORS[".lib"](bad, fresh), f"{bad.name} went unnoticed"


@pytest.mark.parametrize("factor,caught", [(1.03, True), (1.005, False)])
@pytest.mark.parametrize("name", NAMES)
def test_changed_datasheet_figure_is_caught(name, factor, caught, regenerated_library, tmp_path):
    """The toggling energy moved by 3 % is caught, by 0.5 % (inside the 1 %) not."""
    sheet = (CELLS / name / "datasheet.md").read_text()
    row = next(l for l in sheet.splitlines() if l.startswith("| Energy per cycle, Q toggling"))
    cells = row.split("|")
    cells[3] = f" {float(cells[3]) * factor:.1f} "
    bad = tmp_path / "datasheet.md"
    bad.write_text(sheet.replace(row, "|".join(cells)))
    assert bool(text_differences(bad, regenerated_library[name] / "datasheet.md")) is caught


@pytest.mark.parametrize("name", NAMES)
def test_changed_picture_is_caught(name, regenerated_library, tmp_path):
    """The layout picture with the pin labels' corner blanked (about 1 % of the pixels)."""
    import matplotlib.image as mpimg
    img = mpimg.imread(CELLS / name / "layout.png").copy()
    h, w = img.shape[:2]
    img[: h // 10, : w // 10] = 1.0 - img[: h // 10, : w // 10]
    bad = tmp_path / "layout.png"
    mpimg.imsave(bad, img)
    assert picture_differences(bad, regenerated_library[name] / "layout.png")
    # the other cell's picture is no stand-in either
    other = next((n for n in NAMES if n != name), None)
    if other is not None:
        assert picture_differences(CELLS / other / "layout.png", regenerated_library[name] / "layout.png")


# ------------------------------------------------------------------ tolerances at their limits
@pytest.mark.parametrize("unit,text,value,ok", [
    ("fJ", "100.0", 100.99, True), ("fJ", "100.0", 101.01, False),   # 1 % of the regenerated
    ("fJ", "100.0", 99.01, True), ("fJ", "100.0", 98.99, False),
    ("fF", "1.2", 1.29, True), ("fF", "1.2", 1.31, False),           # one unit of the last digit
    ("fF", "1.2", 1.11, True), ("fF", "1.2", 1.09, False),
    ("decisions", "240", 240, True), ("decisions", "0", 1, False),   # integers (counts) exact
    ("decisions", "240", 239, False),
    ("ps", "-11.1", -11.59, True), ("ps", "-11.1", -11.61, False),   # 0.5 ps floor on a ps row
    ("ps", "-11.1", -10.61, True), ("ps", "-11.1", -10.59, False),
])
def test_number_tolerance_at_its_limits(unit, text, value, ok, tmp_path):
    a, b = tmp_path / "a.md", tmp_path / "b.md"
    a.write_text(f"| Figure | {unit} | {value} |\n")
    b.write_text(f"| Figure | {unit} | {text} |\n")
    assert (COMPARATORS[".md"](a, b) == []) is ok


def test_picture_tolerance_at_its_limit(tmp_path):
    import numpy as np
    import matplotlib.image as mpimg
    from estrel.signoff.committed import PICTURE_PIXELS
    img = np.ones((100, 100, 3))
    mpimg.imsave(tmp_path / "a.png", img)
    n_in = int(PICTURE_PIXELS * img.shape[0] * img.shape[1])     # just inside: passes
    for n, ok in ((n_in, True), (n_in + 1, False)):
        bad = img.copy()
        bad.reshape(-1, 3)[:n] = 0.0
        mpimg.imsave(tmp_path / "b.png", bad)
        assert (picture_differences(tmp_path / "a.png", tmp_path / "b.png") == []) is ok, n


# ------------------------------------------------------------------ the library Verilog
def lib_verilog_q(verilog: Path, name: str, folder: Path) -> tuple[list[int], list[int]]:
    """(Q of the model in ``verilog``, Q of the threshold function) for the cell's vectors."""
    from estrel.signoff.sim import read_vectors, vectors_file
    from estrel.signoff.verilog_model import model_q
    cell = CELL[name]
    vectors = read_vectors(vectors_file(cell.fn), cell.fn)
    return (model_q(verilog, name, cell.inputs, vectors, folder),
            [cell.function(*v) for v in vectors])


@pytest.mark.parametrize("name", NAMES)
def test_library_verilog_simulates_the_function(name):
    for verilog in (LIB / "estrel.v", CELLS / name / f"{name}.v"):
        got, want = lib_verilog_q(verilog, name, workdir(name, "model_" + verilog.parent.name))
        assert got == want, verilog


@pytest.mark.parametrize("name", NAMES)
def test_changed_library_verilog_function_is_caught(name, regenerated_library, tmp_path):
    from estrel.signoff.damage import change_verilog_function
    bad = change_verilog_function(LIB / "estrel.v", name, "(A & B)", tmp_path / "estrel.v")
    got, want = lib_verilog_q(bad, name, tmp_path / "model")
    assert got != want, "the simulation missed a changed function"
    assert COMPARATORS[".v"](bad, regenerated_library["lib"] / "estrel.v")


# ------------------------------------------------------------------ constraints that hold
UNSAFE_PS = 5.0


@pytest.fixture(scope="module")
def constraint_runs(regenerated_library):
    """For every cell, pin, setup/hold and edge (first table point): the run at the
    committed value and at the value moved 5 ps to the unsafe side (smaller)."""
    from estrel.signoff.characterize import constraint_verdicts
    from estrel.signoff.characterize_cell import extracted_dut
    from estrel.views.libread import figures
    out = {}
    for name in NAMES:
        cell = CELL[name]
        figs = figures(cell_lib(name))
        runs, keys = [], []
        for pin in cell.inputs:
            for tt in ("setup_rising", "hold_rising"):
                for table in ("rise_constraint", "fall_constraint"):
                    v = figs[(name, pin, "CLK", tt, table)].values[0][0]
                    for moved in (0.0, -UNSAFE_PS * 1e-3):
                        runs.append((pin, tt, table, 0, 0, v + moved))
                        keys.append((pin, tt, table, moved))
        gds = regenerated_library[name].parent / "gds" / f"{name}.gds"
        verdicts = constraint_verdicts(extracted_dut(cell, gds), cell.fn, runs,
                                       folder=workdir(name, "verdicts"))
        out[name] = dict(zip(keys, verdicts))
    return out


@pytest.mark.parametrize("name", NAMES)
def test_committed_constraints_hold_and_5ps_less_fails(name, constraint_runs):
    """At its value every sensitizing assignment of the other inputs passes (the value is
    the worst case over them); 5 ps to the unsafe side one of them fails."""
    runs = constraint_runs[name]
    at_value = {k[:3]: v for k, v in runs.items() if k[3] == 0.0}
    moved = {k[:3]: v for k, v in runs.items() if k[3] != 0.0}
    assert all(all(v) for v in at_value.values()), [k for k, v in at_value.items() if not all(v)]
    assert not any(all(v) for v in moved.values()), [k for k, v in moved.items() if all(v)]
