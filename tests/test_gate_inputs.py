"""Every gate given a removed, empty, cut-short or garbled input fails (raises or reports a
fault, never passes or reads a zero), and every check over several items (corners, pins,
layers, circuit pairs, figures, terms of a verdict) fails when a single item fails while the
rest pass.  Synthetic inputs or copies of committed files, a few runs of Magic, KLayout's
report reader, netgen and OpenSTA on tiny inputs; no ngspice (a canned session stands in
for it, :class:`CannedSession`).

Gates (a function whose verdict decides pass or fail) in estrel/ and tests/, their test with
a removed or garbled input, and their test with one item failing among passing ones.  "here"
is this file; a test named without a file is in the file of the gate's row above it.

===================================================  ===========================================  ============================================
gate (file:function)                                 removed / garbled input                      one item fails, the rest pass
===================================================  ===========================================  ============================================
signoff/drc.py:magic_drc (_magic.run_magic)          here: empty GDS, GDS cut short (was clean),  DrcResult.clean below; test_central_cells:
                                                     no count, count not a number, no such cell   spacing per layer
signoff/drc.py:klayout_drc                           here: no report, empty, cut short, another   here: report with several rules, an item
                                                     cell's, no rule category (fixed), bad GDS    under one; test_central_cells as above
signoff/drc.py:markers (Magic boxes, KLayout         test_row_stack: a Magic box not four         test_row_stack::test_an_error_inside_a_
  items, each with its place)                        numbers, boxes without the scale or not      cell_fails_every_line_that_places_it
                                                     adding up to the counts; an item without
                                                     geometry is a marker with no place
signoff/row_stack.py:read_placements,                test_row_stack: file missing, empty, cut,    test_row_stack::test_layout_before_the_fix_
  stack_layout                                       header, a line short or long, x not an       fails_the_issue_lines: 14 lines of 48
                                                     integer or at site 0, orientation, rows,
                                                     a case twice, expect; no GDS for a cell
signoff/row_stack.py:judge, StackResult.clean        test_row_stack: a marker with no place, a    test_row_stack::test_judge_gives_each_
                                                     count without markers, another top cell, a   marker_to_its_line: one marker in one of
                                                     marker 0.01 um past a slot's margin;         two lines, each tool
                                                     check_stack without Magic or KLayout
signoff/row_stack.py:library_edge_faults             test_row_stack: a layer it has no rule for,  test_row_stack::test_edge_check_turns_at_
                                                     GDS missing, garbled, without the cell, no   the_band: one edge of one cell, each side
                                                     cell                                         of the edge, one grid step past the band
signoff/extract.py:extract (_magic.run_magic)        here: GDS cut short (fixed with Magic        -
                                                     DRC); test_signoff_tools: no VNB, probes
signoff/drc.py:DrcResult.clean                       test_central_cells::test_drc_gate_turns_at_  test_central_cells::test_drc_gate_turns_at_
                                                     one_error: tool count 0 but a marker         one_error: one rule of several
signoff/lvs.py:netgen_lvs, lvs_reasons               here: JSON cut short (ToolError), empty      here: every term (badnets, badelements,
                                                     list, not a list, entry without its fields   properties, pins, devices) in one circuit
                                                     (fixed), report without the final match,     pair of three; test_block::test_lvs_judge_
                                                     no JSON; test_signoff_tools: wrong W          reads_the_block_report: a cell's property
                                                                                                  errors in the block's real report
signoff/sim.py:Session.meas and every caller:        here (canned ngspice): a failed measure is   here: one vector's Q, one probe at one
  FunctionalBench.run, Bench.clk_to_q, pin_cap,      None, a failed required one raises, and      vector, one measure of many
  energy, ConstraintBench._read / limit,             each caller raises on it (write_time took
  pulsed_latch.pulse_width, write_time               it for "not written": fixed);
                                                     ConstraintBench.run: Q not crossing is a
                                                     failing run, never a zero
signoff/sim.py:FunctionalResult.passed               here                                          here: one vector wrong
signoff/sim.py:stimulus_check, StimulusResult        here (canned ngspice): a sample or a window  here: one sample wrong, one window;
                                                     not measured raises                          test_edge_stimulus: each term alone
signoff/stimulus.py:read_stimulus, Stimulus          test_edge_stimulus: missing, empty, header,  test_edge_stimulus: one row's expect_Q
                                                     row cut, levels garbled, out of order,       flipped among 35; one change inside the
                                                     inside the setup or the hold, settle, no     window of one edge (1 ps inside the hold
                                                     sample; a window of no time (negative,       or the setup, on the edge) of each cell
                                                     nan, inf)
signoff/stimulus.py:liberty_window                   test_edge_stimulus: Liberty missing, cut     test_edge_stimulus: one hold (and setup)
                                                     short, empty, one pin's hold arc gone, a     value of one pin at one table point
                                                     hold value garbled                           raised, the rest as committed
signoff/stimulus.py:stimulus_faults                  test_edge_stimulus: decoys taken out,        test_edge_stimulus: each kind for Q held
                                                     samples taken out                            at 0 and at 1
signoff/verilog_model.py:model_trace                 test_edge_stimulus: file cut short, Q never  test_edge_stimulus: one window left, the
                                                     driven, another module, missing file         samples right (a glitching model)
tests/test_central_cells.py:postlayout_faults        here: a temperature not simulated,           here: one of tt 27 C, ss -40 C, ss 125 C
  (post-layout simulation verdict)                   another stimulus' samples, no result         wrong, each term (Q, Q unknown, held
                                                                                                  high, held low)
tests/independent/block.py:report_findings           test_block: a slack with no Path Type, a     test_block: one slack of many just past
  (block report read a second way)                   DEF without DIEAREA, a row removed           half a unit each way, one count, the die
signoff/sense_amp.py:sense_swing, Swing.ok           here: no vectors, a probe missing            here: one vector at one temperature;
                                                                                                  test_central_cells::test_swing_limits_can_fail
views/libread.py:figures, parse                      here: missing, empty, cut, area or values    (numbers: test_liberty_whole)
                                                     removed
views/liberty.py:sta_check                           here: missing, empty, cut, no cell (fixed)   test_liberty_arcs (library file)
views/libcheck.py:liberty_differences                here: missing, empty, cut; test_liberty_     test_liberty_whole: one figure just past
                                                     whole: unreadable table value                1 % / 0.5 ps each side, just inside
views/libcheck.py:function_faults                    here: missing, cut; test_liberty_whole       test_liberty_whole: one cell missing
views/libcheck.py:library_file_faults                here: cut library file, cut cell file        test_liberty_whole: one cell dropped
signoff/characterize_cell.py:committed_constraints   test_bad_inputs: missing, cut, table gone    test_bad_inputs: one hold table
pending.py:sheet_value and the checks on it          here: row removed, value garbled (a value    here: one of nine corner files missing,
  (_min_clock, _pulse_window, _tiebreak_fault,       that only started like a number was          one row of eight; test_pending:
  _montecarlo, _corners)                             "reported": fixed), emptied, sheet missing   window_met, montecarlo_clean per term
tests/independent/sheet.py:table, number             here: no figures table, garbled number       -
tests/test_independent_bench.py:datasheet_findings   here: figure printed as no number (was       here: one of three figures off, each side;
                                                     skipped: fixed)                              test_datasheet_comparison_turns_at_its_limit
tests/test_pl_independent.py:printed                 here: row removed, value garbled, unit       test_printed_margin_rows_turn_at_their_limit
tests/independent/liberty.py:constraint_tables,      test_independent_bench::test_table_points_   test_independent_bench::test_table_points_
  constraint_points (where setup/hold are tried)     are_read_from_the_liberty: index_1 gone,     are_read_from_the_liberty: one table of
                                                     values cut, template axes swapped, no        twelve with a fourth data slew adds its
                                                     tables, no such cell, file cut short         points
tests/test_independent_bench.py:table_findings       test_independent_bench::test_table_          test_independent_bench::test_table_
  (setup/hold across the table)                      findings_name_the_one_failing_point: a       findings_name_the_one_failing_point: one
                                                     point not tried, a claim not tried           claim at one point of two; test_table_
                                                                                                  tolerance_turns_at_its_limit
tests/test_pulsed_latch.py:_ps, PulseWindow.proven   here: row removed                            test_proof_turns_at_zero_margin (each corner)
signoff/xor.py:kit_twins                             here: nothing on a compared layer (fixed),   here: dfxtp_1 with one layer moved 5 nm,
                                                     no such cell                                 for each layer, is no twin (as drawn it is:
                                                                                                  test_signoff_tools)
signoff/tracks.py:pins_off_track                     here: a pin not drawn                        test_central_cells: one pin between tracks
tests/test_liberty_arcs.py:pins_off_their_shapes     here: pin not drawn, LEF pin without RECT    here: one pin of two moved off its shape;
  (LEF against GDS)                                  (both were skipped: fixed), PIN missing      test_lef_check_catches_moved_pin
signoff/committed.py:text_differences,               here: row removed, number garbled, file      test_committed_views: one figure 1.03 x
  folder_differences, picture_differences            missing either way, garbled PNG
block/flow.py:route_drc_count                        here: report missing (was 0: fixed)          here (BlockResult terms)
block/flow.py:BlockResult.clean, timing_clean        here: violator kind missing                  here: each term alone (route, Magic,
                                                                                                  KLayout DRC, LVS, both slacks at the mark,
                                                                                                  each violator kind, held SDC, derate,
                                                                                                  one instance off the rows, rails)
block/sta.py:read_slack, read_violators              here: line missing, twice, not a number      -
  (in run_sta; were IndexError or a default)
block/sta.py:check_sta_cells                         here: an instance not linked                 here: one cell of two with a wrong pin
block/sta.py:derate_differences                      here: no path                                here: one stage of a path off, each side
block/flow.py:instance_counts, flip_flops            test_block::test_instance_counts_read_the_   test_block (same): one instance inserted,
                                                     netlists: a master the Liberty lacks         one removed, one remastered, the rest kept
block/report.py:block_report                         test_block::test_block_report_refuses_a_     -
                                                     gap: no derate path, a path of one point,
                                                     no floorplan, no instance counts, a slack
                                                     not read, a DRC not run, a violator kind
                                                     missing, no cell timing, no LVS circuit, a
                                                     run line without commit or cores
block/report.py:report_differences,                  test_block::test_committed_report_removed_   test_block::test_committed_report_figure_
  run_line_faults (reports/block.md)                 or_garbled_fails: missing, empty, cut        at_its_tolerance: one figure of many 1.1 x
                                                     short, a row removed or added, a figure      its tolerance off either way (0.9 x
                                                     garbled, the run line removed, without       passes); test_committed_report_one_count_
                                                     commit or cores, of another command, twice   off_fails
block/report.py:doc_figure_faults                    test_block::test_readme_check_without_its_   test_block::test_readme_check_finds_an_
  (block/README.md)                                  inputs_fails: README or report missing, tcl  unquoted_figure: one figure added to the
                                                     without its tap distance; test_readme_       README, one number of a list or range, a
                                                     check_finds_an_unquoted_figure: a figure     constant 3.7e-9 off (1.8e-10 passes);
                                                     that is no number                            test_readme_check_takes_a_row_quoted_whole
kit.py:models_faults (the models a view or           test_models_named: the name removed, the     test_models_named: one of the section, the
  report names)                                      text empty, a line break inside the name     file, either setting; each committed
                                                     (passes)                                     Liberty, datasheet and the cost report
tests/test_committed_views.py:cost_report_faults     test_cost_report_faults_are_found: empty,    here: one DUT's figure garbled
                                                     cut, header changed
tests/independent/spice.py:run                       here: a failed measure is no value; a        -
                                                     'timestep too small' run raises
===================================================  ===========================================  ============================================

Other gates with both kinds of test already: estrel/cells.py check_threshold, sim.vector_faults
(test_vectors), constraint bracket_faults and check_records (test_committed_views),
independent judge (test_independent_bench, test_pl_independent), flow.check_dbl_rows and
rails_alternate (test_block), extract's ExtractError and harness (test_signoff_tools).
"""
from __future__ import annotations

import dataclasses
import json
import re
import subprocess
from fnmatch import fnmatch
from pathlib import Path
from types import SimpleNamespace

import pytest

from estrel import CELLS
from estrel.cells import MAJ3, by_name
from estrel.layout import gds as GDS
from estrel.run import ToolError
from estrel.signoff import drc as DRC
from estrel.signoff import lvs as LVS
from estrel.signoff import sim as SIM
from estrel.signoff.extract import subckt_ports
from estrel.signoff.stimulus import StimulusResult
from test_liberty_whole import LIBRARY_FILE, all_cell_libs, committed_lib

TSPC = "esmaj3tspc_1"
PL = "esmaj3pl_1"


def write_gds(path: Path, top: str, shapes) -> Path:
    """A GDS of one cell ``top``: ``shapes(cell)`` draws into it (estrel.layout.draw),
    written as the build writes a cell's."""
    import gdstk
    c = gdstk.Cell(top)
    shapes(c)
    return GDS.write_gds(SimpleNamespace(name=top, layout=lambda: c), path)


def li1_pins(c, pins) -> None:
    """li1 pins drawn with their pin shape and label: {name: (x0, y0, x1, y1)}."""
    from estrel.layout.draw import label, rect
    for name, (x0, y0, x1, y1) in pins.items():
        rect(c, "li1", x0, y0, x1, y1)
        rect(c, "li1.pin", x0, y0, x1, y1)
        label(c, "li1.label", name, (x0 + x1) / 2, (y0 + y1) / 2)


def cut(src: Path, out: Path, fraction: float = 0.5) -> Path:
    data = Path(src).read_bytes()
    out.write_bytes(data[: int(len(data) * fraction)])
    return out


# ============================================================================ DRC
@pytest.fixture(scope="module")
def small_gds(tmp_path_factory) -> Path:
    """A cell ``top`` with two li1 pins (a GDS every tool reads)."""
    return write_gds(tmp_path_factory.mktemp("gds") / "top.gds", "top",
                     lambda c: li1_pins(c, {"A": (1.06, 0.74, 1.24, 0.96),
                                            "B": (1.98, 0.74, 2.16, 0.96)}))


def test_magic_drc_of_an_empty_or_cut_gds_fails(tmp_path):
    """Magic on an empty GDS finds no cell; on a GDS cut short it read part of the cell and
    its DRC of that part was clean (before _magic.run_magic looked for Magic's read errors)."""
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(ToolError, match="could not read the GDS|has no cell"):
        DRC.magic_drc(empty, TSPC, tmp_path / "m_empty")
    whole = GDS.write_gds(by_name(TSPC), tmp_path / f"{TSPC}.gds")
    with pytest.raises(ToolError, match="could not read the GDS"):
        DRC.magic_drc(cut(whole, tmp_path / "cut.gds", 0.3), TSPC, tmp_path / "m_cut")
    with pytest.raises(FileNotFoundError):
        DRC.magic_drc(tmp_path / "none.gds", TSPC, tmp_path / "m_none")
    # the extraction LVS and the benches read goes through the same Magic runner
    from estrel.signoff.extract import extract
    with pytest.raises(ToolError, match="could not read the GDS"):
        extract(tmp_path / "cut.gds", TSPC, tmp_path / "e_cut", parasitics=False)


@pytest.mark.parametrize("stdout,message", [
    ("ESTREL_DONE\n", "no count"),                                    # the count line removed
    ("ESTREL_TOTAL \nESTREL_DONE\n", "no count"),                      # emptied
    ("ESTREL_TOTAL many\nESTREL_DONE\n", "no count"),                  # garbled
    ("ESTREL_ERROR no such cell\nESTREL_DONE\n", "has no cell"),
])
def test_magic_drc_output_without_its_count_fails(monkeypatch, small_gds, tmp_path, stdout, message):
    monkeypatch.setattr(DRC, "run_magic", lambda script, workdir, name: subprocess.CompletedProcess(
        ["magic"], 0, stdout=stdout, stderr=""))
    with pytest.raises(ToolError, match=message):
        DRC.magic_drc(small_gds, "top", tmp_path)


def lyrdb(path: Path, top: str, rules: dict[str, int]) -> Path:
    """A KLayout report database of cell ``top``: categories ``rules``, that many items each."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("drc")
    db.top_cell_name = top
    cell = db.create_cell(top)
    for name, n in rules.items():
        cat = db.create_category(name)
        for _ in range(n):
            db.create_item(cell.rdb_id(), cat.rdb_id())
    db.save(str(path))
    return path


def replay_klayout(monkeypatch, report: bytes | None) -> None:
    """KLayout's run replaced by one that leaves ``report`` (None: none) where the deck writes."""
    def fake(cmd, workdir, log, **kw):
        out = next(Path(a.split("=", 1)[1]) for a in cmd if str(a).startswith("report="))
        if report is not None:
            out.write_bytes(report)
        return subprocess.CompletedProcess(cmd, 0, "", "")
    monkeypatch.setattr(DRC, "run", fake)


@pytest.fixture(scope="module")
def clean_report(tmp_path_factory) -> bytes:
    return lyrdb(tmp_path_factory.mktemp("rdb") / "r.lyrdb", "top",
                 {"li.3": 0, "m1.2": 0, "poly.2": 0}).read_bytes()


@pytest.mark.parametrize("damage,message", [
    ("none", "wrote no report"),
    ("empty", "unreadable report"),
    ("cut", "unreadable report"),
    ("other cell", "of cell 'other'"),
    ("no rule", "no rule category"),
])
def test_klayout_drc_report_removed_or_garbled_fails(monkeypatch, small_gds, clean_report, tmp_path,
                                                     damage, message):
    report = {"none": None, "empty": b"", "cut": clean_report[: len(clean_report) // 2],
              "other cell": lyrdb(tmp_path / "o.lyrdb", "other", {"li.3": 0}).read_bytes(),
              "no rule": lyrdb(tmp_path / "n.lyrdb", "top", {}).read_bytes()}[damage]
    replay_klayout(monkeypatch, report)
    with pytest.raises(ToolError, match=message):
        DRC.klayout_drc(small_gds, "top", tmp_path / "k")


def test_klayout_drc_of_a_garbled_gds_fails(tmp_path, small_gds):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02 not a GDS stream")
    with pytest.raises(RuntimeError):
        DRC.klayout_drc(bad, "top", tmp_path / "k")
    with pytest.raises(RuntimeError):
        DRC.klayout_drc(cut(small_gds, tmp_path / "cut.gds"), "top", tmp_path / "k2")
    with pytest.raises(ToolError, match="no cell nope"):
        DRC.klayout_drc(small_gds, "nope", tmp_path / "k3")


def test_klayout_drc_one_rule_of_several_fails(monkeypatch, small_gds, clean_report, tmp_path):
    """A report with an item under one rule only: not clean, and that rule is the one named;
    the same report with no item is clean."""
    replay_klayout(monkeypatch, clean_report)
    assert DRC.klayout_drc(small_gds, "top", tmp_path / "ok").clean
    replay_klayout(monkeypatch, lyrdb(tmp_path / "one.lyrdb", "top",
                                      {"li.3": 0, "m1.2": 1, "poly.2": 0}).read_bytes())
    res = DRC.klayout_drc(small_gds, "top", tmp_path / "one")
    assert not res.clean and res.total == 1
    assert {k: v for k, v in res.by_rule.items() if v} == {"m1.2": 1}


# ============================================================================ LVS
BUF2 = """.subckt inv A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
.subckt buf2 A Y VPWR VGND
X1 A M VPWR VGND inv
X2 M Y VPWR VGND inv
.ends
"""


@pytest.fixture(scope="module")
def netgen_run(tmp_path_factory) -> dict:
    """A real netgen run of a two-inverter buffer against itself (device black boxes, the
    inverter, the top): its comp.out and JSON, to garble."""
    d = tmp_path_factory.mktemp("lvs")
    (d / "lay.spice").write_text(BUF2)
    (d / "sch.spice").write_text(BUF2)
    res = LVS.netgen_lvs(d / "lay.spice", "buf2", d / "sch.spice", "buf2", d / "run")
    assert res.match, res.summary()
    assert res.circuits[-2:] == ("inv", "buf2")
    return {"dir": d, "report": res.report.read_text(), "json": res.json.read_text()}


def replay_netgen(monkeypatch, report: str | None, js: str | None) -> None:
    def fake(cmd, workdir, log, **kw):
        if report is not None:
            (Path(workdir) / "comp.out").write_text(report)
        if js is not None:
            (Path(workdir) / "comp.json").write_text(js)
        return subprocess.CompletedProcess(cmd, 0, "", "")
    monkeypatch.setattr(LVS, "run", fake)


def lvs_again(netgen_run, tmp_path) -> LVS.LvsResult:
    d = netgen_run["dir"]
    return LVS.netgen_lvs(d / "lay.spice", "buf2", d / "sch.spice", "buf2", tmp_path / "again")


def test_lvs_replay_of_the_real_run_matches(monkeypatch, netgen_run, tmp_path):
    replay_netgen(monkeypatch, netgen_run["report"], netgen_run["json"])
    assert lvs_again(netgen_run, tmp_path).match


@pytest.mark.parametrize("fraction", [0.0, 0.3, 0.9, 0.999])
def test_lvs_json_cut_short_fails(monkeypatch, netgen_run, tmp_path, fraction):
    js = netgen_run["json"]
    replay_netgen(monkeypatch, netgen_run["report"], js[: int(len(js.rstrip()) * fraction)])
    with pytest.raises(ToolError, match="does not parse"):
        lvs_again(netgen_run, tmp_path)


def test_lvs_without_json_or_report_fails(monkeypatch, netgen_run, tmp_path):
    replay_netgen(monkeypatch, netgen_run["report"], None)
    with pytest.raises(ToolError, match="no report/JSON"):
        lvs_again(netgen_run, tmp_path / "a")
    replay_netgen(monkeypatch, None, netgen_run["json"])
    with pytest.raises(ToolError, match="no report/JSON"):
        lvs_again(netgen_run, tmp_path / "b")


def _entries(netgen_run) -> list:
    return json.loads(netgen_run["json"])


@pytest.mark.parametrize("garble", ["empty list", "object", "entry not an object", "top removed",
                                    "pins removed", "devices removed", "badnets removed",
                                    "black box pins removed", "report cut", "report empty"])
def test_lvs_garbled_json_or_report_is_a_mismatch(netgen_run, garble):
    entries, report = _entries(netgen_run), netgen_run["report"]
    if garble == "empty list":
        entries = []
    elif garble == "object":
        entries = {"buf2": entries[-1]}
    elif garble == "entry not an object":
        entries[-2] = "inv"
    elif garble == "top removed":
        entries = entries[:-1]
    elif garble == "black box pins removed":
        del entries[0]["pins"]
    elif garble.endswith(" removed"):
        del entries[-1][garble.split()[0]]
    elif garble == "report cut":
        report = report[: report.index("Final result")]
    else:
        report = ""
    assert LVS.lvs_reasons(entries, report, "buf2", "buf2")


@pytest.mark.parametrize("term", ["badnets", "badelements", "properties", "pins", "devices"])
@pytest.mark.parametrize("pair", [-2, -1], ids=["inv", "top"])
def test_lvs_one_term_of_one_circuit_pair_fails(netgen_run, term, pair):
    """Each term of the verdict, failing in one circuit pair while the others match: a
    mismatch naming that pair only."""
    entries = _entries(netgen_run)
    assert LVS.lvs_reasons(entries, netgen_run["report"], "buf2", "buf2") == []
    e = entries[pair]
    if term in ("badnets", "badelements"):
        e[term] = [[["X"], []]]
    elif term == "properties":
        e[term] = [[["X0", [["w", 0.42]]], ["X0", [["w", 0.43]]]]]
    elif term == "pins":
        e["pins"][1] = [*e["pins"][1][:-1], "Q"]
    else:
        e["devices"][1][0][1] += 1
    reasons = [r for r in LVS.lvs_reasons(entries, netgen_run["report"], "buf2", "buf2")]
    name = e["name"][0]
    assert reasons and all(r.startswith(f"{name}:") for r in reasons), reasons


# ============================================================================ ngspice measures
class CannedSession(SIM.Session):
    """A Session with no ngspice behind it (test machinery): ``meas`` lines are answered as
    ngspice answers them, each name with ``value(name)``, except the names matching a
    pattern of ``missing``, which get ngspice's own failure line; other commands get no
    answer.  Set per test by :func:`canned`."""
    missing: tuple[str, ...] = ()
    value = staticmethod(lambda name: 1e-10)

    def __init__(self, folder, deck, name="session"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.deck = self.folder / f"{name}.cir"
        self.deck.write_text(deck)
        self.logpath = self.folder / f"{name}.log"
        self.ntran, self._cpu = 0, 0.0

    def cmd(self, text: str) -> list[str]:
        out = []
        for line in text.splitlines():
            tok = line.split()
            if tok[:2] != ["meas", "tran"]:
                continue
            name = tok[2]
            if any(fnmatch(name.lower(), m) for m in self.missing):
                out.append(f"Error: measure  {name}  trig(TARG) : out of interval")
            else:
                out.append(f"{name:<20}=  {self.value(name):.6e}")
        return out

    def cpu_seconds(self) -> float:
        return 0.0

    def close(self) -> None:
        pass


def canned(monkeypatch, missing=(), value=lambda name: 1e-10) -> type:
    """Every bench module's Session replaced by a CannedSession with these answers."""
    from estrel.signoff import characterize, pulsed_latch
    cls = type("Canned", (CannedSession,), {"missing": tuple(missing),
                                             "value": staticmethod(value)})
    for module in (SIM, characterize, pulsed_latch):
        monkeypatch.setattr(module, "Session", cls)
    return cls


def committed_dut(name: str) -> SIM.Dut:
    """A DUT of cell ``name``: its committed CDL (ports read from it)."""
    net = CELLS / name / f"{name}.cdl"
    return SIM.Dut(net, name, tuple(subckt_ports(net, name)))


def test_session_meas_gives_none_for_a_failed_measure(monkeypatch, tmp_path):
    cls = canned(monkeypatch, missing=("late",), value=lambda n: 3.5e-10)
    s = cls(tmp_path, "* deck", "s")
    assert s.meas(["d trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=1",
                   "late when v(q)=0.9 rise=1"]) == {"d": 3.5e-10, "late": None}


def test_session_meas_raises_on_a_failed_required_measure(monkeypatch, tmp_path):
    """Only the optional measure failing: its value is None; a required one failing (or
    required and never asked for): SimError naming that measure (not the others) and the log."""
    cls = canned(monkeypatch, missing=("late",), value=lambda n: 3.5e-10)
    s = cls(tmp_path, "* deck", "s")
    specs = ["d trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=1", "late when v(q)=0.9 rise=1"]
    assert s.meas(specs, required=("d",)) == {"d": 3.5e-10, "late": None}
    with pytest.raises(SIM.SimError, match=r"^bench x: no value from meas tran late when "
                                           r"v\(q\)=0\.9 rise=1; see .*s\.log$"):
        s.meas(specs, required=("d", "late"), what="bench x")
    with pytest.raises(SIM.SimError, match=r"no value from meas tran nope; see"):
        s.meas(specs, required=("d", "nope"))


@pytest.mark.parametrize("missing", ["qmin2", "qmax0", "pend0_1", "pmin0_3"])
def test_functional_bench_without_a_sample_fails(monkeypatch, tmp_path, missing):
    """A vector's Q (or a probe's level) not measured is an error, never a verdict."""
    canned(monkeypatch, missing=(missing,), value=lambda n: 1.8)
    dut = committed_dut(TSPC)
    vectors = [(0, 0, 0), (1, 1, 0), (0, 1, 0), (1, 1, 1)]
    with SIM.FunctionalBench(dut, "tt", vectors, fn=MAJ3, folder=tmp_path, probes=("X",)) as b:
        with pytest.raises(SIM.SimError, match="no Q samples|no samples of probe"):
            b.run(27)


def test_functional_bench_judges_each_vector(monkeypatch, tmp_path):
    """Q read high at every vector: the vectors whose majority is 0 fail, the others pass
    (one vector wrong among right ones fails the result)."""
    canned(monkeypatch, value=lambda n: 1.8)
    dut = committed_dut(TSPC)
    vectors = [(1, 1, 0), (1, 1, 1), (0, 1, 0), (0, 1, 1)]
    with SIM.FunctionalBench(dut, "tt", vectors, fn=MAJ3, folder=tmp_path) as b:
        res = b.run(27)
    assert res.failures == [2] and not res.passed


@pytest.mark.parametrize("missing", ["qs3", "qw1"])
def test_stimulus_check_without_a_sample_fails(monkeypatch, tmp_path, missing):
    """Q at a sample or a held window's level not measured is an error, never a verdict."""
    from estrel.signoff.stimulus import EdgeWindow, edge_stimulus
    canned(monkeypatch, missing=(missing,), value=lambda n: 1.8)
    st = edge_stimulus([(0, 0, 0), (1, 1, 0), (0, 1, 0), (1, 1, 1)], MAJ3,
                       EdgeWindow(0.5, 0.5, "a window of 0.5 ns"))
    with pytest.raises(SIM.SimError, match=f"no value from meas tran {missing} "):
        SIM.stimulus_check(committed_dut(TSPC), "tt", (27,), st, MAJ3, folder=tmp_path)


def test_stimulus_check_judges_each_sample(monkeypatch, tmp_path):
    """Q read high everywhere: the samples and windows where Q must be 0 fail, the others
    pass (one wrong among right ones fails the result)."""
    from estrel.signoff.stimulus import EdgeWindow, edge_stimulus
    canned(monkeypatch, value=lambda n: 1.8)
    st = edge_stimulus([(1, 1, 0), (1, 1, 1), (0, 1, 0), (0, 1, 1)], MAJ3,
                       EdgeWindow(0.5, 0.5, "a window of 0.5 ns"))
    r = SIM.stimulus_check(committed_dut(TSPC), "tt", (27,), st, MAJ3, folder=tmp_path)[0]
    assert r.wrong == [s for s in r.samples if s.expect == 0] and r.wrong
    assert r.held == [q == 1 for _, _, q in r.windows] and not r.passed


@pytest.mark.parametrize("experiment,missing", [
    ("clk_to_q", "sf"), ("clk_to_q", "dr"), ("pin_cap", "qf"), ("energy", "r*b"), ("energy", "f*p"),
])
def test_characterization_without_a_measure_fails(monkeypatch, tmp_path, experiment, missing):
    from estrel.signoff.characterize import Bench
    canned(monkeypatch, missing=(missing,))
    with Bench(committed_dut(TSPC), MAJ3, "tt", tmp_path) as b:
        call = {"clk_to_q": lambda: b.clk_to_q(10e-12, 5e-15, 2e-9),
                "pin_cap": lambda: b.pin_cap("A", 40e-12, 0.3e-9),
                "energy": lambda: b.energy(2e-9)}[experiment]
        with pytest.raises(SIM.SimError):
            call()


def test_constraint_runs_without_a_measure(monkeypatch, tmp_path):
    """Q's end level not measured is an error; the reference clock-to-Q not measured is an
    error; in a trial run Q not crossing 50 % (the clock-to-Q measure failing) makes a
    failing run, never a zero delay."""
    from estrel.signoff.characterize import Bench
    from estrel.signoff.constraint import Arc, ConstraintBench, Point
    canned(monkeypatch, missing=("qend",))
    arc, pt = Arc("A", "setup", True), Point(10e-12, 10e-12)
    with Bench(committed_dut(TSPC), MAJ3, "tt", tmp_path) as b:
        cb = ConstraintBench(b, {10e-12: 3e-10})
        with pytest.raises(SIM.SimError, match="no Q sample"):
            cb._read(True, 1e-9, 5e-9)
    canned(monkeypatch, missing=("d",))
    with Bench(committed_dut(TSPC), MAJ3, "tt", tmp_path) as b:
        cb = ConstraintBench(b, {10e-12: 3e-10})
        with pytest.raises(SIM.SimError, match="does not take"):
            cb.limit(arc, pt, MAJ3.sensitization("A"))
        key = ("A", True, pt.clk_slew, tuple(sorted(MAJ3.sensitization("A").items())))
        cb._limits[key] = 4e-10
        run = cb.run(arc, pt, MAJ3.sensitization("A"), 1e-10, long=False)
        assert run.d is None and not run.ok


def test_pulse_width_without_a_measure_fails(monkeypatch, tmp_path):
    from estrel.signoff import pulsed_latch as pl
    canned(monkeypatch, missing=("w2",), value=lambda n: 1.8 if n.startswith("top") else 1e-10)
    with pytest.raises(SIM.SimError, match="edge 2"):
        pl.pulse_width(committed_dut(PL), by_name(PL).fn, "ss", -40, tmp_path)
    canned(monkeypatch, missing=("w*", "top*"))
    with pytest.raises(SIM.SimError, match="edge 0"):
        pl.pulse_width(committed_dut(PL), by_name(PL).fn, "ss", -40, tmp_path)


def test_write_time_without_a_q_sample_fails(monkeypatch, tmp_path):
    """Q not sampled is an error (it was taken for "not written", and a bisection would have
    gone on with it); P's width not measured is an error too (write_time's own check)."""
    from estrel.signoff import pulsed_latch as pl
    canned(monkeypatch, missing=("q",))
    with pytest.raises(SIM.SimError, match=r"write time, vector \(0, 0, 0\): no value from meas tran q "):
        pl.write_time(committed_dut(PL), by_name(PL).fn, "ss", -40, tmp_path)
    canned(monkeypatch, missing=("pw",))       # Q low: vector 000 written at every width
    with pytest.raises(SIM.SimError, match=r"no P pulse measured for vector \(0, 0, 0\)"):
        pl.write_time(committed_dut(PL), by_name(PL).fn, "ss", -40, tmp_path / "pw")


def test_independent_bench_reads_no_value_for_a_failed_measure(monkeypatch, tmp_path):
    from independent import spice as S
    out = ("Circuit: independent\n"
           "q                   =  1.790000e+00\n"
           "Error: measure  t1  when(WHEN) : out of interval\n"
           "meas tran w0 trig v(p) val=0.9 rise=1 targ v(p) val=0.9 fall=1 failed!\n")
    monkeypatch.setattr(S.subprocess, "run", lambda *a, **k: subprocess.CompletedProcess(a, 0, out, ""))
    v = S.run(tmp_path, "* deck\n.end\n")
    assert v == {"q": 1.79, "w0": None} and v.get("t1") is None
    monkeypatch.setattr(S.subprocess, "run", lambda *a, **k: subprocess.CompletedProcess(
        a, 0, "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09\n", ""))
    with pytest.raises(RuntimeError, match="ngspice failed"):
        S.run(tmp_path, "* deck\n.end\n")


# ============================================================================ post-layout verdict
def stimulus_result(corner: str, temp: float, model: StimulusResult, term: str | None = None
                    ) -> StimulusResult:
    """An ngspice result of ``model``'s stimulus that agrees with the model, Q at the rails
    in every window, but for one ``term``: "Q" (one sample the other value), "Q unknown"
    (one sample between the bands), "held high" (a window of Q = 1 dipping just below its
    band), "held low" (a window of Q = 0 rising just above its band)."""
    got = list(model.got)
    levels = [SIM.VDD if q else 0.0 for _, _, q in model.windows]
    if term in ("Q", "Q unknown"):
        got[3] = (1 - got[3]) if term == "Q" else None
    elif term in ("held high", "held low"):
        k = next(i for i, (_, _, q) in enumerate(model.windows) if q == (term == "held high"))
        levels[k] = SIM.VDD - SIM.Q_BAND - 0.005 if term == "held high" else SIM.Q_BAND + 0.005
    held = [SIM.q_read(v) == q for (_, _, q), v in zip(model.windows, levels)]
    return StimulusResult(f"dut {corner} {temp:g} C", model.samples, got, model.windows, held,
                          levels, corner, temp)


def edge_model() -> StimulusResult:
    """The model's run of the vector file's edge stimulus as the stimulus says it must be."""
    from estrel.signoff.stimulus import EdgeWindow, edge_stimulus
    st = edge_stimulus(SIM.read_vectors(SIM.vectors_file(MAJ3), MAJ3), MAJ3,
                       EdgeWindow(0.5, 0.5, "a window of 0.5 ns"))
    samples, windows = st.expected(MAJ3), st.held_windows(MAJ3)
    return StimulusResult("model", samples, [s.expect for s in samples], windows,
                          [True] * len(windows), [None] * len(windows))


CORNERS = {("tt", (27,)), ("ss", (-40, 125))}


@pytest.mark.parametrize("bad_corner,bad_temp", [("tt", 27), ("ss", -40), ("ss", 125)])
@pytest.mark.parametrize("term", ["Q", "Q unknown", "held high", "held low", "not simulated"])
def test_postlayout_verdict_fails_one_corner(bad_corner, bad_temp, term):
    """The post-layout check at tt 27 C, ss -40 C and ss 125 C: one corner and temperature
    wrong in one term, the others right: that corner's check fails, naming it, and the other
    corners' pass."""
    from test_central_cells import postlayout_faults
    model = edge_model()
    for corner, temps in CORNERS:
        results = []
        for t in temps:
            bad = (corner, t) == (bad_corner, bad_temp)
            if bad and term == "not simulated":
                continue
            results.append(stimulus_result(corner, t, model, term if bad else None))
        faults = postlayout_faults(results, model, temps)
        if corner == bad_corner:
            assert len(faults) == 1, faults
            assert term == "not simulated" or faults[0].startswith(f"{corner} {bad_temp:g} C"), faults
        else:
            assert faults == [], faults


def test_postlayout_verdict_of_other_samples_fails():
    """A result of another stimulus' samples, no result at all: each fails (a level not
    measured raises in stimulus_check: test_stimulus_check_without_a_sample_fails)."""
    from test_central_cells import postlayout_faults
    model = edge_model()
    assert postlayout_faults([stimulus_result("tt", 27, model)], model, (27,)) == []
    other = stimulus_result("tt", 27, model)
    other.samples = other.samples[:-1] + [dataclasses.replace(other.samples[-1], time_ns=99.0)]
    assert postlayout_faults([other], model, (27,))
    assert postlayout_faults([], model, (27,))


WANT = [0, 1, 0, 1, 1, 0]      # Q of six vectors: the sense-amplifier results below


def sa_result(temp: float, fallen: float = 0.05, held: float = 1.75, dip: float = 1.6,
              at: int | None = None) -> SIM.FunctionalResult:
    """A sense-amplifier result whose vector ``at`` (None: none) has the given levels, every
    other vector sitting comfortably inside the swing limits."""
    vs = []
    for i, w in enumerate(WANT):
        f, h, d = (fallen, held, dip) if i == at else (0.05, 1.75, 1.6)
        down, up = ("SNL", "SNR") if w else ("SNR", "SNL")
        vs.append(SIM.VectorResult(i, (0, 0, 0), w, w, 1.8 if w else 0.0, True,
                                   probe_end={down: f, up: h}, probe_min={up: d, down: 0.0}))
    return SIM.FunctionalResult("ss", temp, vs, 1.8, 0.0)


@pytest.mark.parametrize("term", ["fallen", "held", "dip"])
def test_sense_swing_fails_on_one_vector_at_one_temperature(term):
    from estrel.signoff.sense_amp import DIP_MIN, SWING_HIGH, SWING_LOW, sense_swing
    assert sense_swing([sa_result(-40), sa_result(125)]).ok
    bad = {"fallen": {"fallen": SWING_LOW + 0.005}, "held": {"held": SWING_HIGH - 0.005},
           "dip": {"dip": DIP_MIN - 0.005}}[term]
    assert not sense_swing([sa_result(-40), sa_result(125, at=3, **bad)]).ok


def test_sense_swing_without_its_samples_fails():
    from estrel.signoff.sense_amp import sense_swing
    with pytest.raises(ValueError):
        sense_swing([])
    r = sa_result(27)
    del r.vectors[2].probe_end["SNL"]
    with pytest.raises(KeyError):
        sense_swing([r])


# ============================================================================ Liberty
def liberty_copies(tmp_path: Path) -> dict[str, Path]:
    """The committed Liberty of the tspc cell removed, emptied, cut short (at half, inside its
    first table), without its area, without a table's values, and with no cell."""
    from damage import drop_liberty_cell
    src = committed_lib(TSPC)
    text = src.read_text()
    first_values = text.index("values (") + len("values (") + 5
    area = re.search(r"\n\s*area\s*:[^;]*;", text)
    values = re.search(r"\n\s*values\s*\([^;]*;", text)
    out = {"missing": tmp_path / "missing.lib",
           "no cell": drop_liberty_cell(src, TSPC, tmp_path / "no_cell.lib")}
    for name, body in {"empty": "", "cut at half": text[: len(text) // 2],
                       "cut in a table": text[:first_values],
                       "area removed": text[: area.start()] + text[area.end():],
                       "values removed": text[: values.start()] + text[values.end():]}.items():
        p = tmp_path / (name.replace(" ", "_") + ".lib")
        p.write_text(body)
        out[name] = p
    return out


UNREADABLE = ["missing", "empty", "cut at half", "cut in a table"]


@pytest.mark.parametrize("which", [*UNREADABLE, "area removed", "values removed"])
def test_liberty_figures_of_a_garbled_file_fail(tmp_path, which):
    from liberty.parser import LibertyParserError
    from estrel.views.libread import figures
    assert figures(committed_lib(TSPC))
    with pytest.raises((OSError, LibertyParserError, TypeError)):   # a table without values
        figures(liberty_copies(tmp_path)[which])                   # or area reads None


@pytest.mark.parametrize("which", [*UNREADABLE, "no cell"])
def test_opensta_check_of_a_garbled_liberty_fails(tmp_path, which):
    """(The committed library file passes: test_liberty_arcs.)"""
    from estrel.views.liberty import sta_check
    assert sta_check(liberty_copies(tmp_path)[which], tmp_path / "sta")


@pytest.mark.parametrize("which", [*UNREADABLE, "area removed", "values removed", "no cell"])
def test_liberty_checks_of_a_garbled_file_fail(tmp_path, which):
    """(The committed files pass each check: test_liberty_whole.)"""
    from estrel.views.libcheck import function_faults, liberty_differences, library_file_faults
    bad = liberty_copies(tmp_path)[which]
    src = committed_lib(TSPC)
    assert liberty_differences(bad, src) and liberty_differences(src, bad)
    if which not in ("area removed", "values removed"):      # neither is the function
        assert function_faults(bad, [by_name(TSPC)])
    assert library_file_faults(LIBRARY_FILE, [bad if p == src else p for p in all_cell_libs()])
    assert library_file_faults(bad, [src])


# ============================================================================ datasheet rows
SHEET = """| Figure | Unit | x |
|---|---|---|
| Pulse window margin, ss -40 C (pulse - write time) | ps | 83.0 |
| Pulse window margin, ss 125 C (pulse - write time) | ps | 59.1 |
| Hold margin, ff 125 C (budget - pulse) | ps | 5.3 |
| Minimum clock frequency | MHz | 12.5 |
| Tie margin, sum = T - 1, tie-breaker dropped | mV | -80 |
| Mismatch Monte Carlo tt_mm -40 C: wrong tie decisions | decisions | 0 of 240 |
| Mismatch Monte Carlo tt_mm 27 C: wrong tie decisions | decisions | 0 of 240 |
| Mismatch Monte Carlo tt_mm 125 C: wrong tie decisions | decisions | 0 of 240 |
"""
SHEET_ROWS = [l for l in SHEET.splitlines()[2:]]


def pending_on(monkeypatch, text: str):
    """estrel.pending reading ``text`` as every cell's datasheet, cell x in the library."""
    from estrel import pending
    monkeypatch.setattr(pending, "_sheet", lambda name: text)
    monkeypatch.setattr(pending, "_library_names", lambda: ("x",))
    return pending


def pending_checks(p) -> dict[str, object]:
    return {"window": p._pulse_window("x"), "min clock": p._min_clock("x"),
            "tiebreak": p._tiebreak_fault("x"), "mc": p._montecarlo("x")}


# the checks a row feeds
FEEDS = {0: "window", 1: "window", 2: "window", 3: "min clock", 4: "tiebreak", 5: "mc", 6: "mc", 7: "mc"}


@pytest.mark.parametrize("row", sorted(FEEDS))
@pytest.mark.parametrize("damage", ["removed", "garbled", "emptied"])
def test_pending_check_of_a_removed_or_garbled_row_is_unmet(monkeypatch, row, damage):
    """Every check on the full sheet is met; one row removed, garbled or emptied makes the
    check it feeds unmet (the row stays pending), and no other check changes."""
    good = pending_checks(pending_on(monkeypatch, SHEET))
    assert all(s.met for s in good.values()), good
    line = SHEET_ROWS[row]
    cells = line.split("|")
    cells[3] = {"removed": "", "garbled": " 8x3.O ", "emptied": " "}[damage]
    text = SHEET.replace(line + "\n", "" if damage == "removed" else "|".join(cells) + "\n")
    got = pending_checks(pending_on(monkeypatch, text))
    assert {k for k, s in got.items() if not s.met} == {FEEDS[row]}, got


def test_pending_checks_of_no_sheet_are_unmet(monkeypatch):
    got = pending_checks(pending_on(monkeypatch, ""))
    assert not any(s.met for s in got.values()), got
    from estrel import pending
    assert pending.sheet_value("", "Minimum clock frequency") is None


def test_pending_corners_one_missing(monkeypatch, tmp_path):
    """Nine corners, each with the cell's Liberty file, the cell in the library's file and
    the cost report's job: met; any one term missing at any one corner: 8 of 9."""
    from estrel import pending
    cells, lib, reports = tmp_path / "cells", tmp_path / "lib", tmp_path / "reports"
    for d in (cells / "x", lib, reports):
        d.mkdir(parents=True)
    monkeypatch.setattr(pending, "CELLS", cells)
    monkeypatch.setattr(pending, "LIB", lib)
    monkeypatch.setattr(pending, "REPORTS", reports)

    def temp(c: str) -> str:
        t = c.split("_")[1]
        return "-40" if t == "n40C" else str(int(t[:-1]))
    jobs = {c: f"| x | {c.split('_')[0]} {temp(c)} C | 1 | 1 |" for c in pending.CORNERS}
    terms = {"cell file": (lambda c: pending.cell_liberty("x", c), "library (x) { cell (x) { } }\n"),
             "library file": (pending.library_liberty, "library (estrel) { cell (x) { } }\n")}

    def write_all() -> None:
        for path_of, text in terms.values():
            for c in pending.CORNERS:
                path_of(c).write_text(text)
        (reports / "characterization_cost.md").write_text(
            "| DUT | corner | transients | CPU-s |\n|---|---|---|---|\n" + "\n".join(jobs.values()) + "\n")
    write_all()
    assert pending._corners("x").met
    for c in pending.CORNERS:
        for term, (path_of, _) in terms.items():
            path_of(c).unlink()
            st = pending._corners("x")
            assert not st.met and st.measured == "8 of 9 corners", (term, c, st)
            write_all()
        # the cell missing from the library's file of that corner
        pending.library_liberty(c).write_text("library (estrel) { cell (y) { } }\n")
        st = pending._corners("x")
        assert not st.met and st.measured == "8 of 9 corners", ("not in library", c, st)
        # the cost report without that corner's job
        (reports / "characterization_cost.md").write_text(
            "| DUT | corner | transients | CPU-s |\n|---|---|---|---|\n"
            + "\n".join(v for k, v in jobs.items() if k != c) + "\n")
        st = pending._corners("x")
        assert not st.met and st.measured == "8 of 9 corners", ("no job", c, st)
        write_all()
    assert pending._corners("x").met


def test_datasheet_table_reader_refuses_garbled_sheets(tmp_path):
    from independent import sheet as SH
    p = tmp_path / "datasheet.md"
    p.write_text("# x\n\nno table here\n")
    with pytest.raises(StopIteration):
        SH.table(p)
    for text in ("", "–", "12.3.4", "8x3", "1e3", "> 600"):
        assert SH.number(text) is None, text
    assert SH.number("12.30") == (12.3, 0.005)


def measured_stub(static: dict[str, float]):
    """What datasheet_findings reads of a bench measurement: the clock-only energies by
    vector (majority function), nothing else."""
    return SimpleNamespace(energy=SimpleNamespace(load=5e-15, static=static, toggle={}),
                           dut=SimpleNamespace(name="x", f=lambda k: MAJ3(*map(int, k))))


ENERGY_ROWS = {"Energy per cycle, clock only, worst": "worst",
               "Energy per cycle, clock only, Q = 0": "q0", "Energy per cycle, clock only, Q = 1": "q1"}


@pytest.mark.parametrize("row", list(ENERGY_ROWS))
@pytest.mark.parametrize("k,sign", [(1.01, +1), (1.01, -1), ("garbled", 0), ("dash", 0)])
def test_datasheet_comparison_fails_on_one_figure_of_three(row, k, sign):
    """Three energy figures of a column against the bench: all within their allowance pass;
    one of them past it above or below, or printed as no number (was skipped), fails with
    that figure named, the others passing."""
    from independent import judge as J
    from test_independent_bench import datasheet_findings
    m = measured_stub({"000": 10e-15, "011": 12e-15, "111": 11e-15})
    value = {"worst": 12e-15, "q0": 10e-15, "q1": 12e-15}
    units = {r: "fJ" for r in ENERGY_ROWS}
    text = lambda v: f"{v * 1e15:.6f}"
    values = {r: text(value[key] + 0.99 * J.ENERGY.allowed(value[key])) for r, key in ENERGY_ROWS.items()}
    assert datasheet_findings(m, values, units) == []
    v = value[ENERGY_ROWS[row]]
    values[row] = {"garbled": "12.O", "dash": "–"}.get(k) or text(v + sign * k * J.ENERGY.allowed(v))
    found = datasheet_findings(m, values, units)
    assert len(found) == 1 and row in str(found[0]), found


@pytest.mark.parametrize("damage", ["removed", "garbled", "unit"])
def test_pl_datasheet_reader_refuses_a_removed_or_garbled_row(tmp_path, damage):
    from test_pl_independent import printed
    sheet = CELLS / PL / "datasheet.md"
    assert printed(PL, sheet)
    text = sheet.read_text()
    line = next(l for l in text.splitlines() if l.startswith("| Latch write time, ss 125 C"))
    cells = line.split("|")
    if damage == "garbled":
        cells[3] = " 25O.1 "
    elif damage == "unit":
        cells[2] = " ns "
    bad = tmp_path / "datasheet.md"
    bad.write_text(text.replace(line, "" if damage == "removed" else "|".join(cells)))
    with pytest.raises(AssertionError, match="Latch write time, ss 125 C|rows start with"):
        printed(PL, bad)


def test_pulse_window_reader_refuses_a_removed_row():
    from test_pulsed_latch import _ps
    text = (CELLS / PL / "datasheet.md").read_text()
    assert _ps(text, "Pulse P, ff 125 C") > 0
    line = next(l for l in text.splitlines() if l.startswith("| Pulse P, ff 125 C"))
    with pytest.raises(AssertionError, match="no row"):
        _ps(text.replace(line, ""), "Pulse P, ff 125 C")


# ============================================================================ committed views
def test_committed_text_comparison_of_a_removed_or_garbled_line(tmp_path):
    from estrel.signoff.committed import _datasheet_floor, folder_differences, text_differences
    src = CELLS / PL / "datasheet.md"
    text = src.read_text()
    line = next(l for l in text.splitlines() if l.startswith("| Pulse P, ff 125 C"))
    a = tmp_path / "a"
    a.mkdir()
    cells = line.split("|")
    cells[3] = f" {cells[3].strip()[0]}O{cells[3].strip()[1:]} "     # a letter O inside the number
    cases = {"removed": text.replace(line + "\n", ""), "garbled": text.replace(line, "|".join(cells)),
             "empty": ""}
    for name, body in cases.items():
        (a / "datasheet.md").write_text(body)
        assert text_differences(a / "datasheet.md", src, _datasheet_floor), name
        assert text_differences(src, a / "datasheet.md", _datasheet_floor), name
    b = tmp_path / "b"
    b.mkdir()
    (b / "datasheet.md").write_text(text)
    (a / "datasheet.md").write_text(text)
    assert folder_differences(a, b) == []
    (b / "layout.png").write_bytes((CELLS / PL / "layout.png").read_bytes())
    assert any("made by the build, not committed" in d for d in folder_differences(a, b))
    assert any("committed, not made by the build" in d for d in folder_differences(b, a))
    (a / "layout.png").write_bytes(b"\x89PNG\r\n\x1a\n garbled")
    with pytest.raises(OSError):            # a picture that does not decode
        folder_differences(a, b)


# ============================================================================ kit twins
@pytest.mark.parametrize("layer", [(65, 20), (66, 20), (67, 20), (68, 20)],
                         ids=["diff", "poly", "li1", "met1"])
def test_kit_twin_one_layer_differs(dff_gds, tmp_path, layer):
    """With one compared layer moved by 5 nm (the other three as drawn) the kit cell is not
    its own twin (as drawn it is: test_signoff_tools::test_xor_finds_self_not_modified)."""
    import klayout.db as db
    from estrel.signoff.xor import kit_twins
    from test_signoff_tools import DFF, _edit
    moved = _edit(dff_gds, tmp_path / "moved.gds",
                  lambda ly, c: c.shapes(ly.layer(*layer)).transform(db.Trans(5, 0)), flatten=True)
    assert DFF not in kit_twins(moved, DFF)


def test_kit_twin_search_of_a_cell_with_an_empty_layer_fails(dff_gds, tmp_path):
    """A cell with nothing on a compared layer is refused (the XOR compared nothing there and
    said "no twin"); a cell missing from its GDS is refused."""
    from estrel.signoff.xor import kit_twins
    from test_signoff_tools import DFF, _edit
    no_poly = _edit(dff_gds, tmp_path / "no_poly.gds",
                    lambda ly, c: c.shapes(ly.layer(66, 20)).clear(), flatten=True)
    with pytest.raises(ValueError, match="no shape on compared layer.*66/20"):
        kit_twins(no_poly, DFF)
    with pytest.raises(ValueError, match="has no cell"):
        kit_twins(dff_gds, "nope")
    with pytest.raises(RuntimeError):
        kit_twins(cut(dff_gds, tmp_path / "cut.gds"), DFF)


# ============================================================================ pins: tracks, LEF
PINS = {"A": (1.06, 0.74, 1.24, 0.96), "B": (1.98, 0.74, 2.16, 0.96)}


def test_track_check_of_a_pin_not_drawn_fails(small_gds):
    from estrel.signoff.tracks import pins_off_track
    assert pins_off_track(small_gds, "top", ("A", "B")) == []
    bad = pins_off_track(small_gds, "top", ("A", "B", "Z"))
    assert len(bad) == 1 and bad[0].startswith("Z:"), bad


def lef_of(pins: dict[str, tuple[float, ...] | None]) -> str:
    """A LEF macro's pins as the LEF writer gives them (a pin given None: no RECT)."""
    out = ["MACRO top"]
    for name, r in pins.items():
        out += [f"  PIN {name}", "    PORT", "      LAYER li1 ;"]
        if r is not None:
            out.append("        RECT " + " ".join(f"{v:.6f}" for v in r) + " ;")
        out += ["    END", f"  END {name}"]
    return "\n".join(out + ["END top", ""])


CELL_AB = SimpleNamespace(name="top", circuit=SimpleNamespace(pins=("A", "B", "VPWR", "VGND")))


@pytest.mark.parametrize("pin", ["A", "B"])
@pytest.mark.parametrize("dx,dy", [(0.5, 0), (-0.5, 0), (0, 0.01), (0, -0.01)])
def test_lef_pin_check_one_pin_of_two_off(small_gds, pin, dx, dy):
    """The LEF against the GDS over its pins: both on their shapes pass; one moved off its
    shape (either way, either axis, by as little as 0.01 um), the other as drawn, is that
    pin alone."""
    from test_liberty_arcs import pins_off_their_shapes
    assert pins_off_their_shapes(lef_of(PINS), CELL_AB, small_gds) == []
    x0, y0, x1, y1 = PINS[pin]
    moved = {**PINS, pin: (x0 + dx, y0 + dy, x1 + dx, y1 + dy)}
    bad = pins_off_their_shapes(lef_of(moved), CELL_AB, small_gds)
    assert len(bad) == 1 and bad[0].startswith(f"{pin} "), bad


def test_lef_pin_check_of_a_removed_pin_or_rect_fails(small_gds, tmp_path):
    """A LEF pin without its RECT, a pin the GDS does not draw (both skipped before), and a
    PIN missing from the LEF: each a fault or an error."""
    from test_liberty_arcs import pins_off_their_shapes
    bad = pins_off_their_shapes(lef_of({**PINS, "B": None}), CELL_AB, small_gds)
    assert bad == ["B: no RECT in the LEF"], bad
    only_a = write_gds(tmp_path / "a.gds", "top", lambda c: li1_pins(c, {"A": PINS["A"]}))
    bad = pins_off_their_shapes(lef_of(PINS), CELL_AB, only_a)
    assert len(bad) == 1 and bad[0].startswith("B: no li1 drawn"), bad
    with pytest.raises(AssertionError, match="no PIN B"):
        pins_off_their_shapes(lef_of({"A": PINS["A"]}), CELL_AB, small_gds)


# ============================================================================ the block
def test_route_drc_report_missing_fails(tmp_path):
    from estrel.block.flow import route_drc_count
    with pytest.raises(ToolError, match="no DRC report"):
        route_drc_count(tmp_path / "route_drc.rpt")
    (tmp_path / "route_drc.rpt").write_text("")        # what a clean route writes
    assert route_drc_count(tmp_path / "route_drc.rpt") == 0
    (tmp_path / "route_drc.rpt").write_text(
        "violation type: Short\n\tsrcs: a b\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n")
    assert route_drc_count(tmp_path / "route_drc.rpt") == 1


STA_LOG = """ESTREL wns_max 1.7775
ESTREL wns_min 0.1680
ESTREL tns_max 0.0000
ESTREL tns_min 0.0000
ESTREL violators max_slew 0 max_capacitance 0 max_fanout 0
"""


_STA = STA_LOG.splitlines()
STA_DAMAGE = {      # damage: (the log's text, the readers that must refuse it)
    "wns_max removed": ("\n".join(_STA[1:]), ["read_slack"]),
    "wns_min twice": (STA_LOG + _STA[1], ["read_slack"]),
    "tns_max garbled": (STA_LOG.replace("0.0000", "0.O000", 1), ["read_slack"]),
    "tns_min removed": (STA_LOG.replace(_STA[3] + "\n", ""), ["read_slack"]),
    "wns_min nan": (STA_LOG.replace("0.1680", "nan"), ["read_slack"]),
    "violators removed": ("\n".join(_STA[:4]), ["read_violators"]),
    "violators twice": (STA_LOG + _STA[4], ["read_violators"]),
    "max_fanout removed": (STA_LOG.replace(" max_fanout 0", ""), ["read_violators"]),
    "max_slew garbled": (STA_LOG.replace("max_slew 0", "max_slew none"), ["read_violators"]),
    "extra kind": (STA_LOG.replace("max_fanout 0", "max_fanout 0 max_length 0"), ["read_violators"]),
    "empty": ("", ["read_slack", "read_violators"]),
}


@pytest.mark.parametrize("damage", list(STA_DAMAGE))
def test_sta_log_without_its_figures_fails(tmp_path, damage):
    from estrel.block import sta
    log = tmp_path / "sta.log"
    log.write_text(STA_LOG)
    assert sta.read_slack(log) == {"wns_max": 1.7775, "wns_min": 0.168, "tns_max": 0.0, "tns_min": 0.0}
    assert sta.read_violators(log) == {k: 0 for k in sta.VIOLATOR_KINDS}
    text, readers = STA_DAMAGE[damage]
    log.write_text(text)
    for reader in readers:
        with pytest.raises(ToolError):
            getattr(sta, reader)(log)


def clean_block():
    from estrel.block.flow import BlockResult
    from estrel.block.sta import VIOLATOR_KINDS
    return BlockResult(workdir=Path("."), width=8, route_drc=0, drc_magic=0, drc_klayout=0,
                       lvs_match=True, wns_max=0.0, wns_min=0.0,
                       violators={k: 0 for k in VIOLATOR_KINDS},
                       estrel_instances={"c1": 8, "c2": 8}, dbl_row_instances={"c1": 8, "c2": 8},
                       rails={0: {"VGND"}, 2720: {"VPWR"}, 5440: {"VGND"}, 8160: {"VPWR"}})


BLOCK_TERMS = {
    "route DRC": {"route_drc": 1}, "Magic DRC": {"drc_magic": 1}, "KLayout DRC": {"drc_klayout": 1},
    "route DRC not run": {"route_drc": -1}, "LVS": {"lvs_match": False},
    "setup slack": {"wns_max": -0.001}, "hold slack": {"wns_min": -0.001},
    "setup slack unread": {"wns_max": float("nan")},
    "max_slew": {"violators": {"max_slew": 1, "max_capacitance": 0, "max_fanout": 0}},
    "max_capacitance": {"violators": {"max_slew": 0, "max_capacitance": 1, "max_fanout": 0}},
    "max_fanout": {"violators": {"max_slew": 0, "max_capacitance": 0, "max_fanout": 1}},
    "violator kind missing": {"violators": {"max_slew": 0, "max_capacitance": 0}},
    "held SDC": {"sta_held_differences": ["held SDC clocks: clk: held 10.1, want 10.0"]},
    "derate": {"derate_differences": ["max: cell arc to x: ..."]},
    "one instance off the rows": {"dbl_row_instances": {"c1": 8, "c2": 7}, "off_dbl_rows": ["v9"]},
    "rails": {"rails": {0: {"VGND"}, 2720: {"VPWR"}, 5440: {"VPWR"}, 8160: {"VPWR"}}},
}


@pytest.mark.parametrize("term", list(BLOCK_TERMS))
def test_block_verdict_fails_on_each_term_alone(term):
    """Every term of the block's verdict, failing alone (just past its limit) while all the
    others pass: the block is not clean; at the limits it is."""
    good = clean_block()
    assert good.clean and good.timing_clean
    bad = dataclasses.replace(good, **BLOCK_TERMS[term])
    assert not bad.clean, term


def test_sta_cell_check_one_cell_of_two_fails(tmp_path):
    from estrel.block.sta import check_sta_cells
    log = tmp_path / "sta.log"
    log.write_text(f"ESTREL inst x0 {TSPC}\nESTREL inst x1 {TSPC}\nESTREL inst y0 {PL}\n")
    good = {"instances": 1, "data": ["A", "B", "C"], "clock": ["CLK"], "out": ["Q"],
            "setup": 0.5, "hold": 0.1, "out_setup": 0.5, "out_hold": 0.1}
    timing = {TSPC: dict(good, instances=2), PL: dict(good)}
    check_sta_cells({TSPC: 2, PL: 1}, timing, log)
    for bad in ({"data": ["A", "B"]}, {"clock": []}, {"out": []}, {"hold": float("inf")}):
        with pytest.raises(ToolError):
            check_sta_cells({TSPC: 2, PL: 1}, {**timing, PL: dict(good, **bad)}, log)
    with pytest.raises(ToolError, match="linked"):
        check_sta_cells({TSPC: 3, PL: 1}, timing, log)       # an instance STA did not link


def derate_path(factor: float) -> list[dict]:
    """Four points of a path, a net and a cell arc, each stage scaled by ``factor``."""
    plain = [0.0, 20e-12, 120e-12, 140e-12]
    drivers = [False, False, True, False]
    return [{"pin": f"p{i}", "plain_pin": f"p{i}", "driver": d, "plain_s": t, "derated_s": factor * t}
            for i, (t, d) in enumerate(zip(plain, drivers))]


@pytest.mark.parametrize("mm", ["max", "min"])
@pytest.mark.parametrize("stage", [1, 2, 3])
@pytest.mark.parametrize("sign", [+1, -1])
def test_derate_check_one_stage_off(mm, stage, sign):
    """Every stage scaled by its derate passes; one stage 1.1 x the tolerance off, above or
    below, the others right, is that stage alone; a path of one point is a fault."""
    from estrel.block import sta
    from estrel.block.constraints import SPEC_SIGNOFF as s
    paths = {"max": derate_path(s.derate_late), "min": derate_path(s.derate_early)}
    assert sta.derate_differences(s, paths) == []
    moved = [dict(p) for p in paths[mm]]
    for p in moved[stage:]:     # this point and every later one: only the stage into it changes
        p["derated_s"] += sign * 1.1 * sta.DERATE_ABS_TOL_S
    found = sta.derate_differences(s, {**paths, mm: moved})
    assert len(found) == 1 and found[0].startswith(f"{mm}: ") and f"to p{stage}:" in found[0], found
    assert sta.derate_differences(s, {**paths, mm: paths[mm][:1]})


# ============================================================================ the cost report
@pytest.mark.parametrize("dut", [0, -1])
def test_cost_report_check_one_dut_garbled(dut):
    """One DUT's energy row garbled in its section, the other DUTs' whole: faults for that
    DUT only."""
    from estrel.build import COST_REPORT
    from estrel.signoff.sim import REF_NAME
    from test_committed_views import BUILD_COLUMNS, NAMES, cost_report_faults
    duts = [*NAMES, REF_NAME]
    cmd = "python -m estrel.build library"
    good = COST_REPORT.read_text()
    assert cost_report_faults(good, duts, BUILD_COLUMNS, cmd) == []
    name = duts[dut]
    head, sec = good.split(f"## {name}, tt 27 C", 1)
    row = next(l for l in sec.splitlines() if l.startswith("| energy |"))
    bad = head + f"## {name}, tt 27 C" + sec.replace(row, row.replace("| energy | ", "| energy | x ", 1), 1)
    found = cost_report_faults(bad, duts, BUILD_COLUMNS, cmd)
    assert found and all(f.startswith(f"{name}:") for f in found), found
