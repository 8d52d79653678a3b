"""Stage 1: library cells in neighbouring estrel_dbl rows (issue 29), DRC clean wherever
the rows and the LEF let a placer put them.

Two estrel_dbl rows next to each other share a VGND rail; the placer may put the upper cell
any number of sites to either side of the lower one and flip either cell left-right.  The
abutment arrays of test_central_cells put a cell only against its exact mirror image, so
they cannot see two cells' shapes at the shared rail meeting when the cells do not line up.

* ``test_row_stack_drc``: the VGND edge check (every cell's every VGND edge holds, within
  half of each layer's largest spacing rule, the same site-periodic, left-right symmetric
  shapes: estrel.signoff.row_stack.library_edge_faults), then Magic drc(full) and the kit's
  KLayout deck (feol, beol, offgrid) on every line of the case c-row-stack
  (tests/fixtures/c-row-stack/, ../shared/cases/c-row-stack/ as it came) and on the
  placements made from the cell table (every ordered pair of cells, both row orders, every
  orientation, the shifts of row_stack.edge_shifts), all in one GDS, one slot per line;
  every marker given to its line, and every line must be clean.
* Damage: the layout as it was before the fix (tests/planted/vgnd_strip_removed.patch,
  applied to a copy of estrel/) fails the edge check for esmaj3tspc_1 and esmaj3pl_1 and
  fails the case on exactly the 14 lines the issue reports, the other 34 passing; the edge
  check turns where each band ends, on one edge of one cell; garbled placements files,
  missing tools, markers that cannot be placed and a marker just outside a slot fail.
"""
from __future__ import annotations

import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from conftest import workdir
from estrel import REPO
from estrel.cells import library
from estrel.kit import NoKit
from estrel.run import ToolError
from estrel.signoff import drc as DRC
from estrel.signoff import row_stack as RS
from estrel.signoff.drc import DrcResult, Marker

SHARED_CASE = REPO.parent / "shared" / "cases" / "c-row-stack"
CASE = REPO / "tests" / "fixtures" / "c-row-stack"
PLACEMENTS = CASE / "placements.csv"
PLANTED = REPO / "tests" / "planted" / "vgnd_strip_removed.patch"
# the lines issue 29 reports failing in both tools on the layout before the fix
TSPC = "esmaj3tspc_1"
ISSUE_LINES = {"s02", "s03", "s05", "s06", "s19", "s20", "s21", "s22", "s23",
               "s26", "s27", "s29", "s30", "s31"}


def test_case_fixture_is_the_shared_case():
    """tests/fixtures/c-row-stack/ holds ../shared/cases/c-row-stack/ byte for byte."""
    assert SHARED_CASE.is_dir(), f"no case at {SHARED_CASE}: ../shared must lie beside the repository"
    shared = sorted(p.name for p in SHARED_CASE.iterdir())
    assert shared == sorted(p.name for p in CASE.iterdir())
    for name in shared:
        assert (SHARED_CASE / name).read_bytes() == (CASE / name).read_bytes(), name


def cell_gds(rebuilt) -> dict[str, Path]:
    return {name: gds for name, (_, gds, _) in rebuilt.items()}


def widths_in_sites() -> dict[str, int]:
    return {c.name: round(c.width / RS.SITE) for c in library()}


def test_row_stack_drc(rebuilt):
    """Every line of the case and of the generated placements clean in both tools."""
    gds = cell_gds(rebuilt)
    assert RS.library_edge_faults(gds) == []
    reach = RS.end_reach()
    case = RS.read_placements(PLACEMENTS)
    assert len(case) == 48
    generated = RS.generated_placements(widths_in_sites(), reach)
    stack, res = RS.check_stack(case + generated, gds, workdir("row_stack", "all"))
    assert [s.case for s in stack.slots] == [p.case for p in case + generated]
    print(f"{len(case)} case lines, {len(generated)} generated (end reach {reach} sites)")
    bad = [res.lines[c].summary() for c in res.failing]
    assert not bad, "\n".join(bad[:20])
    assert not res.stray, res.stray[:5]
    assert res.clean


# ------------------------------------------------------------------ the layout before the fix
def planted_cells(out: Path) -> dict[str, Path]:
    """Every cell's GDS written by a copy of estrel/ with the planted patch applied."""
    copy = out / "src"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(REPO / "estrel", copy / "estrel", ignore=shutil.ignore_patterns("__pycache__"))
    assert PLANTED.read_text().startswith("Deliberate test bug"), PLANTED
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PLANTED)],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    cells = out / "cells"
    script = ("import sys\nfrom pathlib import Path\n"
              "from estrel.cells import library\nfrom estrel.layout.gds import write_gds\n"
              "for c in library():\n"
              "    write_gds(c, Path(sys.argv[1]) / f'{c.name}.gds')\n")
    env = dict(os.environ, PYTHONPATH=str(copy), PYTHONDONTWRITEBYTECODE="1")
    done = subprocess.run([sys.executable, "-c", script, str(cells)], env=env,
                          capture_output=True, text=True, cwd=out)
    assert done.returncode == 0, done.stderr
    return {c.name: cells / f"{c.name}.gds" for c in library()}


def test_layout_before_the_fix_fails_the_issue_lines():
    """The cells without the template's VGND strip: the edge check names esmaj3tspc_1 and
    esmaj3pl_1 (their li1 and mcon at the VGND edges) and not esmaj3sa_1, and the two tools
    fail the case on exactly the issue's 14 lines, each line judged on its own."""
    out = workdir("row_stack", "planted")
    gds = planted_cells(out)
    faults = RS.library_edge_faults(gds)
    assert {f.split()[0] for f in faults} == {"esmaj3tspc_1", "esmaj3pl_1"}, faults
    assert all(" li1 " in f or " mcon " in f for f in faults), faults
    for name in ("esmaj3tspc_1", "esmaj3pl_1"):
        assert any(f.startswith(f"{name} top") for f in faults)
        assert any(f.startswith(f"{name} bottom") for f in faults)
    _, res = RS.check_stack(RS.read_placements(PLACEMENTS), gds, out / "stack")
    for case in sorted(res.lines):
        print(res.lines[case].summary())
    assert set(res.failing) == ISSUE_LINES
    for case in ISSUE_LINES:        # both tools see each, under li.3
        r = res.lines[case]
        assert sum(r.magic.values()) and sum(r.klayout.values()), r.summary()
        assert any("(li.3)" in rule for rule in r.magic) and "li.3" in r.klayout, r.summary()
    assert not res.stray


def test_an_error_inside_a_cell_fails_every_line_that_places_it(rebuilt):
    """esmaj3tspc_1 with one li1 gap 0.02 um under li.3 (tests/damage.py spacing_cut):
    both tools fail the two lines that place it (s01, s04), at both of its placements in
    each (KLayout's deep mode reports the error once, in the cell: it is placed at every
    instance), and pass the lines of the other cells (s17, s33)."""
    from damage import spacing_cut
    out = workdir("row_stack", "li1_cut")
    gds = cell_gds(rebuilt)
    gds[TSPC] = spacing_cut(gds[TSPC], TSPC, "li1", out / f"{TSPC}.gds", 0.15).gds
    lines = [p for p in RS.read_placements(PLACEMENTS) if p.case in ("s01", "s04", "s17", "s33")]
    _, res = RS.check_stack(lines, gds, out / "stack")
    print(*(r.summary() for r in res.lines.values()), sep="\n")
    assert sorted(res.failing) == ["s01", "s04"] and not res.stray
    for case in ("s01", "s04"):
        r = res.lines[case]
        assert r.klayout == {"li.3": 2}, r.summary()
        assert r.magic and all("(li.3)" in rule for rule in r.magic), r.summary()


# ------------------------------------------------------------------ the VGND edge check
def damaged(rebuilt, tmp_path: Path, name: str, shapes=(), remove=None) -> Path:
    """A copy of the rebuilt cell ``name`` with ``shapes`` [(layer, datatype, x0, y0, x1, y1)]
    added and the polygons for which ``remove`` is true taken out."""
    _, gds, _ = rebuilt[name]
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == name)
    if remove is not None:
        top.remove(*[p for p in top.polygons if remove(p)])
    for layer, dt, x0, y0, x1, y1 in shapes:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=dt))
    tmp_path.mkdir(parents=True, exist_ok=True)
    out = tmp_path / f"{name}.gds"
    lib.write_gds(str(out))
    return out


def with_copy(rebuilt, name: str, path: Path) -> dict[str, Path]:
    gds = cell_gds(rebuilt)
    gds[name] = path
    return gds


H = 5.44
# A shape at its layer's band end (half the layer's largest spacing from a VGND edge) and
# the same shape grown one grid step (5 nm) into the band; above the edge (in the cell) and
# past it (in the neighbour's row), at the bottom and the top edge.
EDGE_LIMITS = [   # what, (layer, datatype), band half-depth, at the end, one step in, edge
    ("poly in the cell", (66, 20), 0.105,
     (2.5, 0.105, 2.65, 0.3), (2.5, 0.100, 2.65, 0.3), "bottom"),
    ("poly past the edge", (66, 20), 0.105,
     (2.5, -0.3, 2.65, -0.105), (2.5, -0.3, 2.65, -0.100), "bottom"),
    ("diff in the cell", (65, 20), 0.17,
     (1.2, H - 0.3, 1.5, H - 0.17), (1.2, H - 0.3, 1.5, H - 0.165), "top"),
    ("npc past the edge", (95, 20), 0.135,
     (1.2, H + 0.135, 1.6, H + 0.5), (1.2, H + 0.130, 1.6, H + 0.5), "top"),
]


@pytest.mark.parametrize("what,ld,half,at,into,edge", EDGE_LIMITS)
def test_edge_check_turns_at_the_band(what, ld, half, at, into, edge, rebuilt, tmp_path):
    """A shape at its layer's band end passes; grown one grid step into the band it fails,
    for that cell, edge and layer alone: every other cell and edge passes."""
    layer, band = RS.edge_bands()[ld]
    assert band == pytest.approx(half)
    ok = damaged(rebuilt, tmp_path / "at", TSPC, [(*ld, *at)])
    assert RS.library_edge_faults(with_copy(rebuilt, TSPC, ok)) == [], what
    bad = damaged(rebuilt, tmp_path / "into", TSPC, [(*ld, *into)])
    faults = RS.library_edge_faults(with_copy(rebuilt, TSPC, bad))
    assert faults and all(f.startswith(f"{TSPC} {edge} edge: {layer} ") for f in faults), (what, faults)


def test_edge_check_sees_the_strip_cut_and_a_shape_past_the_side(rebuilt, tmp_path):
    """The li1 strip cut under one site of the top rail; an mcon of the strip off its site
    grid point by one grid step; a nsdm shape 0.1 um past the cell's left side at the
    bottom edge: each fails for that edge alone."""
    cut = damaged(rebuilt, tmp_path / "cut", TSPC,
                  remove=lambda p: (p.layer, p.datatype) == (67, 20)
                  and abs(p.bounding_box()[0][1] - (H - 0.085)) < 1e-6
                  and abs(p.bounding_box()[1][1] - (H + 0.085)) < 1e-6
                  and p.bounding_box()[1][0] - p.bounding_box()[0][0] > 1.0,
                  shapes=[(67, 20, 0.0, H - 0.085, 1.84, H + 0.085),
                          (67, 20, 2.30, H - 0.085, 5.52, H + 0.085)])
    faults = RS.library_edge_faults(with_copy(rebuilt, TSPC, cut))
    assert faults and all(f.startswith(f"{TSPC} top edge: li1 ") for f in faults), faults

    def rail_mcon(p):
        (x0, y0), (x1, y1) = p.bounding_box()
        return (p.layer, p.datatype) == (67, 44) and abs(y0 + 0.085) < 1e-6 and abs(x0 - 2.445) < 1e-6
    off = damaged(rebuilt, tmp_path / "off", TSPC, remove=rail_mcon,
                  shapes=[(67, 44, 2.45, -0.085, 2.62, 0.085)])
    faults = RS.library_edge_faults(with_copy(rebuilt, TSPC, off))
    assert faults and all(f.startswith(f"{TSPC} bottom edge: mcon ") for f in faults), faults
    side = damaged(rebuilt, tmp_path / "side", TSPC, shapes=[(93, 44, -0.1, -0.19, 0.0, 0.19)])
    faults = RS.library_edge_faults(with_copy(rebuilt, TSPC, side))
    assert faults and all(f.startswith(f"{TSPC} bottom edge: nsdm ") for f in faults), faults
    assert any("past the cell's side" in f for f in faults), faults


def test_edge_check_of_an_unknown_layer_or_a_missing_file_fails(rebuilt, tmp_path):
    """A drawn layer the check has no rule for (tap, 65/44) is a fault, not ignored; a
    missing or garbled GDS, or a cell it does not hold, raises."""
    tap = damaged(rebuilt, tmp_path / "tap", TSPC, shapes=[(65, 44, 2.0, 1.0, 2.3, 1.3)])
    faults = RS.library_edge_faults(with_copy(rebuilt, TSPC, tap))
    assert faults == [f"{TSPC}: layer (65, 44) is not one the edge check knows"]
    with pytest.raises(RuntimeError):
        RS.library_edge_faults(with_copy(rebuilt, TSPC, tmp_path / "none.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02 not a GDS stream")
    with pytest.raises(RuntimeError):
        RS.library_edge_faults(with_copy(rebuilt, TSPC, garbled))
    other = cell_gds(rebuilt)
    other[TSPC] = other["esmaj3sa_1"]
    with pytest.raises(RS.HarnessError, match="has no cell"):
        RS.library_edge_faults(other)
    assert RS.library_edge_faults({}) == ["no cell to check"]


def test_end_reach_and_shifts():
    """Offsets of ends within the pattern's largest spacing are each tried, those beyond it
    once on each side: with nothing reaching a whole site, -1, 0, +1 around the left ends
    and around the right ends, and each cell ending where the other begins."""
    assert RS.edge_shifts(12, 12, 0) == [-12, -1, 0, 1, 12]
    assert RS.edge_shifts(32, 12, 0) == [-12, -1, 0, 1, 19, 20, 21, 32]
    assert RS.edge_shifts(12, 32, 1) == [-32, -22, -21, -20, -19, -18, -2, -1, 0, 1, 2, 12]
    with pytest.raises(ValueError):
        RS.edge_shifts(12, 0, 0)
    with pytest.raises(ValueError):
        RS.edge_shifts(12, 12, -1)
    # the generated lines: 3 x 3 ordered pairs x 2 row orders x 2 x 2 orientations
    widths = widths_in_sites()
    lines = RS.generated_placements(widths, 0)
    assert len(lines) == sum(8 * len(RS.edge_shifts(a, b, 0))
                             for a in widths.values() for b in widths.values())
    assert {(p.lower_row, p.lower.orient, p.upper_row, p.upper.orient) for p in lines} == {
        ("N", "N", "FS", "FS"), ("N", "N", "FS", "S"), ("N", "FN", "FS", "FS"),
        ("N", "FN", "FS", "S"), ("FS", "FS", "N", "N"), ("FS", "FS", "N", "FN"),
        ("FS", "S", "N", "N"), ("FS", "S", "N", "FN")}
    assert {(p.lower.cell, p.upper.cell) for p in lines} == {(a, b) for a in widths for b in widths}


@pytest.mark.parametrize("spacing,reach", [(0.38, 0), (0.46, 0), (0.465, 1), (0.92, 1), (0.925, 2)])
def test_end_reach_turns_at_whole_sites(monkeypatch, spacing, reach):
    """An offset of k whole sites is its own case while k sites lie under the largest
    spacing of the pattern's layers; at the spacing it is one case with all beyond."""
    real = RS.edge_spacings()
    monkeypatch.setattr(RS, "edge_spacings", lambda: {**real, "nsdm": spacing})
    assert RS.end_reach() == reach


# ------------------------------------------------------------------ the layout of a line
def test_line_is_laid_out_as_the_case_readme_says(rebuilt, tmp_path):
    """s06 (esmaj3tspc_1 N at site 1 below esmaj3tspc_1 S at site 3): both cells where DEF
    puts them, taps at site 0 and at site 15 in each of the four hd rows, fill_1 in every
    other empty site, every kit cell in its hd row's orientation (N, FS, N, FS)."""
    import klayout.db as db
    R0, R180, M0 = (db.Trans(code, 0, 0).rot for code in (db.Trans.R0, db.Trans.R180, db.Trans.M0))
    line = next(p for p in RS.read_placements(PLACEMENTS) if p.case == "s06")
    stack = RS.stack_layout([line], cell_gds(rebuilt), tmp_path / "s06.gds")
    ly = db.Layout()
    ly.read(str(stack.gds))
    placed = {}
    for inst in ly.cell(stack.top).each_inst():
        t = inst.trans
        placed.setdefault(inst.cell.name, []).append((t.disp.x, t.disp.y, t.rot))
    # esmaj3tspc_1 5.52 um wide: N at (0.46, 0); S (turned 180 degrees) at (1.38, 5.44),
    # so its origin lands on the upper right corner of its box
    assert sorted(placed[TSPC]) == sorted([(460, 0, R0), (1380 + 5520, 2 * 5440, R180)])
    row = 2720
    taps = placed[RS.TAP]
    for x in (0, 15 * 460):     # an FS hd row: mirrored about x, its origin on its top edge
        assert sorted(t for t in taps if t[0] == x) == sorted([
            (x, 0, R0), (x, 2 * row, M0), (x, 2 * row, R0), (x, 4 * row, M0)])
    assert len(taps) == 8
    # lower rows: sites 13, 14 empty; upper rows: sites 1, 2 empty (the cell at 3 .. 14)
    want = [(k * 460, 0, R0) for k in (13, 14)] + [(k * 460, 2 * row, M0) for k in (13, 14)]
    want += [(k * 460, 2 * row, R0) for k in (1, 2)] + [(k * 460, 4 * row, M0) for k in (1, 2)]
    assert sorted(placed[RS.FILL]) == sorted(want)


# ------------------------------------------------------------------ the placements file
def write_csv(path: Path, rows) -> Path:
    with path.open("w", newline="") as f:
        csv.writer(f).writerows(rows)
    return path


def case_rows() -> list[list[str]]:
    with PLACEMENTS.open(newline="") as f:
        return list(csv.reader(f))


GARBLED = {
    "header changed": lambda r: [r[0][:-1] + ["expected"]] + r[1:],
    "no lines": lambda r: r[:1],
    "short line": lambda r: r[:5] + [r[5][:-1]] + r[6:],
    "long line": lambda r: r[:5] + [r[5] + ["x"]] + r[6:],
    "x not an integer": lambda r: r[:5] + [r[5][:4] + ["1.5"] + r[5][5:]] + r[6:],
    "x at the tap's site": lambda r: r[:5] + [r[5][:8] + ["0"] + r[5][9:]] + r[6:],
    "orientation the row does not allow": lambda r: r[:5] + [r[5][:3] + ["FS"] + r[5][4:]] + r[6:],
    "rows both N": lambda r: r[:5] + [r[5][:5] + ["N", r[5][6], "N"] + r[5][8:]] + r[6:],
    "case given twice": lambda r: r[:5] + [["s01"] + r[5][1:]] + r[6:],
    "expect other than clean": lambda r: r[:5] + [r[5][:9] + ["dirty"]] + r[6:],
}


@pytest.mark.parametrize("damage", sorted(GARBLED))
def test_garbled_placements_fail(damage, tmp_path):
    """A placements file with one line (or its header) garbled is refused as a whole."""
    rows = case_rows()
    path = write_csv(tmp_path / "p.csv", GARBLED[damage](rows))
    with pytest.raises(RS.PlacementError):
        RS.read_placements(path)


def test_missing_or_empty_or_cut_placements_fail(tmp_path):
    with pytest.raises(RS.PlacementError, match="no placements file"):
        RS.read_placements(tmp_path / "none.csv")
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(RS.PlacementError):
        RS.read_placements(tmp_path / "empty.csv")
    data = PLACEMENTS.read_text()
    (tmp_path / "cut.csv").write_text(data[: len(data) // 2])    # the last line cut mid-way
    with pytest.raises(RS.PlacementError):
        RS.read_placements(tmp_path / "cut.csv")
    with pytest.raises(RS.PlacementError, match="no GDS for cell"):
        RS.stack_layout(RS.read_placements(PLACEMENTS)[:1], {}, tmp_path / "s.gds")


@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_row_stack_without_a_tool_fails(tool, rebuilt, tmp_path, monkeypatch):
    """Magic, or KLayout, not on PATH: the check stops (nokit), it never passes."""
    real = shutil.which
    monkeypatch.setattr(shutil, "which", lambda name, *a, **k: None if name == tool
                        else real(name, *a, **k))
    with pytest.raises(NoKit, match=f"missing tool: '{tool}'"):
        RS.check_stack(RS.read_placements(PLACEMENTS)[:1], cell_gds(rebuilt), tmp_path / "w")


# ------------------------------------------------------------------ markers to lines
def two_slots() -> RS.Stack:
    return RS.Stack(Path("stack.gds"), "row_stack",
                    (RS.Slot("a", (0.0, 0.0, 6.9, 10.88)), RS.Slot("b", (26.9, 0.0, 33.8, 10.88))))


def result(tool: str, markers, total=None, top="row_stack") -> DrcResult:
    markers = tuple(markers)
    by_rule: dict[str, int] = {}
    for m in markers:
        by_rule[m.rule] = by_rule.get(m.rule, 0) + 1
    return DrcResult(tool, Path("stack.gds"), top, len(markers) if total is None else total,
                     by_rule, None, markers)


def box_at(x: float, y: float, rule="li.3") -> Marker:
    return Marker(rule, x - 0.01, y - 0.01, x + 0.01, y + 0.01)


def test_judge_gives_each_marker_to_its_line():
    """No marker: every line clean.  One marker of one tool in line b: b alone fails.
    A marker centred SLOT_MARGIN past a slot's side belongs to it; 0.01 um farther it
    belongs to no line and the stack is not clean."""
    st = two_slots()
    clean = RS.judge(st, result("magic", []), result("klayout", []))
    assert clean.clean and clean.failing == []
    for tool in ("magic", "klayout"):
        one = [box_at(30.0, 5.44)]
        res = RS.judge(st, result("magic", one if tool == "magic" else []),
                       result("klayout", one if tool == "klayout" else []))
        assert res.failing == ["b"] and not res.clean and not res.stray
    inside = RS.judge(st, result("magic", [box_at(6.9 + RS.SLOT_MARGIN, 5.0)]), result("klayout", []))
    assert inside.failing == ["a"] and not inside.stray
    outside = RS.judge(st, result("magic", [box_at(6.9 + RS.SLOT_MARGIN + 0.01, 5.0)]),
                       result("klayout", []))
    assert outside.failing == [] and outside.stray and not outside.clean
    below = RS.judge(st, result("klayout", [box_at(30.0, -RS.SLOT_MARGIN - 0.01)]),
                     result("magic", []))
    assert below.stray and not below.clean


def test_judge_of_markers_it_cannot_place_fails():
    """A marker without geometry, a tool count without markers, a report of another cell:
    none of them can be given to a line, so the stack is not clean (or the judge stops)."""
    st = two_slots()
    nan = Marker("li.3", *(math.nan,) * 4)
    res = RS.judge(st, result("magic", []), result("klayout", [nan]))
    assert res.stray and not res.clean
    res = RS.judge(st, result("magic", [], total=2), result("klayout", []))
    assert res.stray and not res.clean
    with pytest.raises(RS.HarnessError):
        RS.judge(st, result("magic", [], top="other"), result("klayout", []))


MAGIC_OUT = ("ESTREL_TOTAL 1\nESTREL_SCALE 0.001\n"
             "ESTREL_RULE 1\tLocal interconnect spacing < 0.17um (li.3)\n"
             "ESTREL_BOX {box}\tLocal interconnect spacing < 0.17um (li.3)\nESTREL_DONE\n")


@pytest.mark.parametrize("stdout,message", [
    (MAGIC_OUT.format(box="100 200 300 400"), None),
    (MAGIC_OUT.format(box="100 200 300"), "unreadable error box"),
    (MAGIC_OUT.format(box="100 200 three 400"), "unreadable error box"),
    (MAGIC_OUT.format(box="100 200 300 400").replace("ESTREL_SCALE 0.001\n", ""), "no unit scale"),
    (MAGIC_OUT.format(box="100 200 300 400").replace("ESTREL_SCALE 0.001", "ESTREL_SCALE x"),
     "no unit scale"),
    (MAGIC_OUT.format(box="100 200 300 400").replace("ESTREL_RULE 1", "ESTREL_RULE 2"),
     "do not add up"),
])
def test_magic_markers_read_or_refused(monkeypatch, tmp_path, stdout, message):
    """Magic's error boxes in um (its internal units times ``cif scale out``); a box that
    is not four numbers, boxes without the scale, or boxes that do not add up to the
    count per rule stop the check."""
    monkeypatch.setattr(DRC, "run_magic", lambda script, workdir, name: subprocess.CompletedProcess(
        ["magic"], 0, stdout=stdout, stderr=""))
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")
    if message is None:
        res = DRC.magic_drc(gds, "top", tmp_path)
        assert res.markers == (Marker("Local interconnect spacing < 0.17um (li.3)",
                                      0.1, 0.2, 0.3, 0.4),)
    else:
        with pytest.raises(ToolError, match=message):
            DRC.magic_drc(gds, "top", tmp_path)


def test_klayout_markers_carry_their_place(monkeypatch, tmp_path):
    """An item with a box value gives that box in um; one without a value gives a marker
    that cannot be placed."""
    import klayout.db as kdb
    import klayout.rdb as rdb
    report = rdb.ReportDatabase("drc")
    report.top_cell_name = "top"
    cell = report.create_cell("top")
    cat = report.create_category("li.3")
    item = report.create_item(cell.rdb_id(), cat.rdb_id())
    item.add_value(kdb.DBox(1.0, 2.0, 1.5, 2.25))
    report.create_item(cell.rdb_id(), cat.rdb_id())
    saved = tmp_path / "r.lyrdb"
    report.save(str(saved))

    def fake(cmd, wd, log, **kw):
        out = next(Path(a.split("=", 1)[1]) for a in cmd if str(a).startswith("report="))
        out.write_bytes(saved.read_bytes())
        return subprocess.CompletedProcess(cmd, 0, "", "")
    monkeypatch.setattr(DRC, "run", fake)
    lib = gdstk.Library()
    lib.new_cell("top").add(gdstk.rectangle((0, 0), (1, 1), layer=67, datatype=20))
    lib.write_gds(str(tmp_path / "top.gds"))
    res = DRC.klayout_drc(tmp_path / "top.gds", "top", tmp_path / "k")
    assert res.total == 2
    assert res.markers[0] == Marker("li.3", 1.0, 2.0, 1.5, 2.25) and res.markers[0].placed
    assert not res.markers[1].placed
