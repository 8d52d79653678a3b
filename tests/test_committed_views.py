"""Stage 3: every committed view equals what its source gives now, checked whole.

The whole library is built again from source (the build that `make library` runs, without
the copy into cells/ and lib/: under estrel.ci started with the run, in the background, into
build/ci-regeneration/staged; else by the fixture into build/ci/regenerated), and every file
it would commit is compared with the committed one (estrel.signoff.committed: CDL and LEF
byte for byte, Liberty group by group and attribute by attribute, Verilog and datasheets
with numbers within their tolerance, pictures pixel by pixel), in both directions.  Besides:

* (tests/test_liberty_whole.py: the Liberty functions evaluated on every input vector, the
  library Liberty holding exactly the cells' files);
* lib/estrel.v and each cell's model simulated on every timed stimulus of the cell's
  function (inputs changed while CLK is high and while it is low): in stage 1,
  tests/test_edge_stimulus.py; here a library file with a changed function must fail them;
* every committed setup and hold value holds its bracket (the regeneration checked each, see
  estrel.signoff.constraint): at it every sensitizing assignment of the other inputs passes
  (Q captured and held to the next clock edge), 0.5 ps to the unsafe side one fails
  (tests/test_constraint_search.py: the same check on committed values moved 0.3 ps safe
  passes, moved 0.6 ps unsafe fails).

Damaged copies caught here: next_state changed, timing_sense changed, time_unit changed, the
library Verilog's function changed, a committed CDL's W changed, a datasheet figure and a
picture changed, a stray and a missing committed file; a check of the committed setup/hold
values that misses one, fails one or checked another value; and a background rebuild that
failed or staged no folder for a cell.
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
    (staged(tmp_path) / "reports").mkdir()
    with pytest.raises(RuntimeError, match=f"has no .*{NAMES[0]}"):
        regeneration_result(tmp_path)
    (staged(tmp_path) / NAMES[0]).mkdir()
    (staged(tmp_path) / "reports").rmdir()
    with pytest.raises(RuntimeError, match="has no .*reports"):
        regeneration_result(tmp_path)
    (staged(tmp_path) / "reports").mkdir()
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
    from damage import change_cdl_w
    bad = change_cdl_w(CELLS / name / f"{name}.cdl", tmp_path / f"{name}.cdl")
    assert bad.read_text() != (CELLS / name / f"{name}.cdl").read_text()
    assert COMPARATORS[".cdl"](bad, regenerated_library[name] / f"{name}.cdl")


@pytest.mark.parametrize("name", NAMES)
def test_changed_liberty_attributes_are_caught(name, regenerated_library, tmp_path):
    from damage import change_next_state, change_time_unit, change_timing_sense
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
@pytest.mark.parametrize("name", NAMES)
def test_changed_library_verilog_function_is_caught(name, regenerated_library, tmp_path):
    """lib/estrel.v with the cell's function changed: its model fails a timed stimulus of the
    cell's function (the committed files pass them: test_edge_stimulus, stage 1) and differs
    from the regenerated library file."""
    from conftest import model_window
    from damage import change_verilog_function
    from estrel.signoff.sim import stimuli
    from estrel.signoff.verilog_model import model_trace
    cell = CELL[name]
    bad = change_verilog_function(LIB / "estrel.v", name, "(A & B)", tmp_path / "estrel.v")
    runs = [model_trace(bad, name, st, cell.fn, tmp_path / f"model_{k}")
            for k, st in enumerate(stimuli(cell, model_window(cell)))]
    assert all(not r.passed for r in runs), "the simulation missed a changed function"
    assert COMPARATORS[".v"](bad, regenerated_library["lib"] / "estrel.v")


# ------------------------------------------------------------------ constraints by their bracket
def bracket_faults(records: list[dict], committed: dict) -> list[str]:
    """What keeps a check of the committed views from showing that every committed setup/hold
    value holds its bracket: a value with no record, a record of another value, a bracket
    that failed (at the value at some assignment, or nothing failing 0.5 ps to the unsafe
    side)."""
    faults = []
    got = {(r["pin"], r["kind"], r["edge"], r["i"], r["j"]): r for r in records}
    for (pin, kind, edge), table in committed.items():
        for i, row in enumerate(table):
            for j, v in enumerate(row):
                r = got.pop((pin, kind, edge, i, j), None)
                where = f"{kind} {pin} {edge} [{i}][{j}]"
                if r is None:
                    faults.append(f"{where}: not checked")
                elif abs(r["value"] - v) > 1e-18:
                    faults.append(f"{where}: checked {r['value']:.6g} s, committed {v:.6g} s")
                elif not r["ok"]:
                    faults.append(f"{where} = {v * 1e12:.2f} ps: passes {r['passes']}, fails "
                                  f"0.5 ps below at {r['fails_below']} (searched again: "
                                  f"{r.get('searched', 0) * 1e12:.2f} ps)")
    faults += [f"{k}: checked, not committed" for k in got]
    return faults


def check_records(stage: Path, name: str) -> list[dict]:
    from estrel.signoff.characterize import CellChar
    return CellChar.from_json(stage / f"{name}__{LIBRARY_TT}.char.json").brackets


@pytest.mark.parametrize("name", NAMES)
def test_every_committed_constraint_holds_its_bracket(name, regenerated_library):
    """The regeneration checked every committed setup/hold value (every pin, edge and table
    point) by its bracket: at the value every sensitizing assignment passes (Q captured within
    the 10 % push-out and held to the next clock edge), 0.5 ps to the unsafe side one fails."""
    from estrel.signoff.characterize_cell import committed_constraints
    committed = committed_constraints(CELL[name])
    records = check_records(regenerated_library[name], name)
    # every pin x setup/hold x rise/fall x the 3 x 3 table (108 for a 3-input cell)
    assert len(committed) == len(CELL[name].inputs) * 4
    assert len(records) == sum(len(t) * len(t[0]) for t in committed.values()) == len(committed) * 9
    assert bracket_faults(records, committed) == []


def test_bracket_faults_are_found():
    """A missing, a failed, a foreign and an extra record, and no records at all, each
    reported."""
    committed = {("A", "setup", "rise"): [[1e-10, 2e-10]]}
    ok = [{"pin": "A", "kind": "setup", "edge": "rise", "i": 0, "j": j, "value": v,
           "passes": [True, True], "fails_below": 0, "ok": True}
          for j, v in enumerate((1e-10, 2e-10))]
    assert bracket_faults(ok, committed) == []
    assert len(bracket_faults([], committed)) == 2
    assert "not checked" in bracket_faults(ok[:1], committed)[0]
    bad = [dict(ok[0], ok=False, fails_below=None), ok[1]]
    assert "fails 0.5 ps below at None" in bracket_faults(bad, committed)[0]
    moved = [dict(ok[0], value=1.006e-10), ok[1]]
    assert "checked 1.006e-10 s" in bracket_faults(moved, committed)[0]
    extra = [*ok, dict(ok[0], pin="B")]
    assert "checked, not committed" in bracket_faults(extra, committed)[0]


def test_check_records_of_a_garbled_json_fail(tmp_path):
    (tmp_path / f"x__{LIBRARY_TT}.char.json").write_text('{"cell": "x", "corner": "tt"')
    with pytest.raises(Exception):
        check_records(tmp_path, "x")


# ------------------------------------------------------------------ the cost reports
# what each column of a cost report holds: a build characterizes every figure and then
# checks its setup/hold values; a check of the committed views measures every figure again
BUILD_COLUMNS = {"characterization": None, "check": ("setup/hold reference", "setup", "hold")}
CHECK_COLUMNS = {"check": None}


def cost_report_faults(text: str, duts: list[str], columns: dict[str, tuple | None],
                       command: str) -> list[str]:
    """What a cost report lacks: the run it names (command, commit, cores), a summary row and
    a section per DUT with a number of transients and CPU-s in each column asked for, in each
    of that column's figures (None: every figure of a characterization) and its total."""
    import re
    from estrel.views.cost import FIGURES
    faults = []
    run = re.search(r"Made by `([^`]*)` at commit ([0-9a-f]{7,40})( with \S.* changed| \+changes)?"
                    r" on (\d+) cores", text)
    if not run:
        faults.append("no run line (command, commit, cores)")
    elif not run.group(1).startswith(command):
        faults.append(f"made by {run.group(1)!r}, not {command!r}")
    for dut in duts:
        row = re.search(rf"^\| {dut} \| tt 27 C \| (\d+) \|(.*)\|$", text, re.M)
        if not row:
            faults.append(f"{dut}: no summary row")
            continue
        cells = [c.strip() for c in row.group(2).split("|")]
        header = re.search(r"^\| DUT \| corner \| setup/hold values \|(.*)\|$", text, re.M)
        names = [c.strip() for c in header.group(1).split("|")] if header else []
        if "wall (s)" not in names or not re.fullmatch(r"\d+", cells[names.index("wall (s)")]):
            faults.append(f"{dut}: no wall time")
        for col in columns:
            for unit in ("transients", "CPU-s"):
                k = f"{col}: {unit}"
                if k not in names or not re.fullmatch(r"\d+(\.\d+)?", cells[names.index(k)]):
                    faults.append(f"{dut}: no {k}")
        sec = text.split(f"## {dut}, tt 27 C", 1)
        if len(sec) < 2:
            faults.append(f"{dut}: no section")
            continue
        body = sec[1].split("\n## ", 1)[0]
        head = re.search(r"^\| figure \|(.*)\|$", body, re.M)
        heads = [c.strip() for c in head.group(1).split("|")] if head else []
        for col, figs in columns.items():
            for f in (*(figs or FIGURES), "total"):
                row = re.search(rf"^\| {re.escape(f)} \|(.*)\|$", body, re.M)
                vals = [c.strip() for c in row.group(1).split("|")] if row else []
                k = heads.index(f"{col}: transients") if f"{col}: transients" in heads else None
                if k is None or k + 1 >= len(vals) or not (
                        re.fullmatch(r"\d+", vals[k]) and re.fullmatch(r"\d+(\.\d+)?", vals[k + 1])):
                    faults.append(f"{dut}: no {col} figures in row {f!r}")
    return faults


def test_committed_cost_report_names_its_run_and_every_dut():
    from estrel.build import COST_REPORT
    from estrel.signoff.sim import REF_NAME
    text = COST_REPORT.read_text()
    print(text)
    assert cost_report_faults(text, [*NAMES, REF_NAME], BUILD_COLUMNS,
                              "python -m estrel.build library") == []


def test_check_cost_report_of_the_regeneration(regenerated_library):
    """The check of the committed views reports its own cost (printed: the CI machine's)."""
    from estrel.build import COST_REPORT
    text = (regenerated_library["reports"] / COST_REPORT.name).read_text()
    print(text)
    assert "# Check of the committed views: cost" in text
    assert cost_report_faults(text, NAMES, CHECK_COLUMNS,
                              "python -m estrel.build library --no-commit --check-committed") == []


def test_cost_report_faults_are_found():
    from estrel.build import COST_REPORT
    from estrel.signoff.sim import REF_NAME
    good = COST_REPORT.read_text()
    duts = [*NAMES, REF_NAME]
    cols = BUILD_COLUMNS
    cmd = "python -m estrel.build library"
    assert cost_report_faults(good, duts, cols, cmd) == []
    assert cost_report_faults(good.replace("Made by", "Written by"), duts, cols, cmd)
    assert cost_report_faults(good, duts, cols, "python -m estrel.build check")
    cut = good.split(f"## {NAMES[0]}, tt 27 C")[0]
    assert any("no section" in f for f in cost_report_faults(cut, duts, cols, cmd))
    assert cost_report_faults(good.replace("| energy |", "| energies |"), duts, cols, cmd)
    assert any("no wall time" in f for f in
               cost_report_faults(good.replace("| wall (s) |", "| wall |"), duts, cols, cmd))
    assert cost_report_faults("", duts, cols, cmd)
