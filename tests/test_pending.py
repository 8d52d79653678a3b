"""PENDING.md: every row has a check, every check runs, a met figure fails until removed."""
import pytest

from estrel import REPO, pending


def test_every_row_runs_and_is_still_unmet():
    results = pending.evaluate()
    assert results, "PENDING.md has no rows; if everything is met, delete this test's premise"
    for row, status in results:
        assert status is not None, f"PENDING.md row {row['id']!r} has no check in estrel/pending.py"
        # the row's what and target are the check's own (pending.ABOUT), word for word
        assert (row["what"], row["target"]) == pending.ABOUT[row["id"]], row["id"]
        print(f"{row['id']:32s} target {row['target']:28s} measured {status.measured}")
        assert not status.met, f"{row['id']} is now met ({status.measured}): remove its row from PENDING.md"
        assert status.measured == row["measured"], (
            f"{row['id']}: PENDING.md says {row['measured']!r}, the check measures {status.measured!r}")


def test_every_check_has_a_row():
    ids = {r["id"] for r in pending.rows()}
    for cid, check in pending.CHECKS.items():
        if cid not in ids:
            assert check().met, f"{cid} is not met but has no row in PENDING.md"


def test_tiebreak_gate_turns_below_the_handicap():
    """Caught only below the 100 mV handicap CI drives, in the datasheet's value forms."""
    assert pending.tiebreak_caught("99.9") and pending.tiebreak_caught("-80")
    assert pending.tiebreak_caught("< -400")
    assert not pending.tiebreak_caught("100") and not pending.tiebreak_caught("> 600")
    # a lower end of the bisection above zero is no value below the handicap
    assert not pending.tiebreak_caught("> 50")
    assert not pending.tiebreak_caught(None) and not pending.tiebreak_caught("–")


def test_montecarlo_gate():
    row = "| Mismatch Monte Carlo {c} {t} C: wrong tie decisions | decisions | {w} of {n} | – | – |"
    good = "\n".join(row.format(c="tt_mm", t=t, w=0, n=240) for t in (-40, 27, 125))
    assert pending.montecarlo_clean(good)
    assert not pending.montecarlo_clean(good.replace("| 0 of 240 |", "| 1 of 240 |", 1))
    assert not pending.montecarlo_clean(good.replace("| 0 of 240 |", "| 0 of 0 |", 1))
    assert not pending.montecarlo_clean("\n".join(good.splitlines()[:2]))    # no 125 C
    assert not pending.montecarlo_clean("")


def test_sheet_value_reads_the_cells_column_past_the_unit():
    text = "| Figure | Unit | a | b |\n|---|---|---|---|\n| Tie margin, sum = T (x) | mV | 311 | – |"
    assert pending.sheet_value(text, "Tie margin, sum = T") == "311"
    assert pending.sheet_value(text, "Clock") is None


def test_pulse_window_gate_turns_at_zero_margin():
    """The pulse window is met only with both margins above zero, each side tried."""
    assert pending.window_met(0.1, 0.1)
    assert not pending.window_met(0.0, 5.0) and not pending.window_met(-0.1, 5.0)
    assert not pending.window_met(5.0, 0.0) and not pending.window_met(5.0, -0.1)


# ------------------------------------------------------------------ gates of the new checks
def test_state_limit_turns_at_half_the_minimum_period():
    """10 MHz stated: the clock must be held 50 ns with the state kept."""
    assert pending.state_limit_met(10.0, 50.0) and pending.state_limit_met(10.0, 50.1)
    assert not pending.state_limit_met(10.0, 49.9)
    assert not pending.state_limit_met(None, 50.0) and not pending.state_limit_met(10.0, None)
    assert not pending.state_limit_met(0.0, 1e9)
    assert pending.state_limit_ns(10.0) == 50.0
    assert pending.state_limit_ns(0.0) is None and pending.state_limit_ns(-1.0) is None


def _tspc_sheet(monkeypatch, mhz: str, held: str = "5000"):
    text = (f"| Figure | Unit | x |\n|---|---|---|\n| {pending.MIN_CLOCK_ROW} | MHz | {mhz} |\n"
            f"| {pending.STATE_ROW} (clock held) | ns | {held} |\n")
    monkeypatch.setattr(pending, "_sheet", lambda name: text)
    monkeypatch.setattr(pending, "_library_names", lambda: ("x",))


def test_min_clock_and_state_limit_of_a_zero_frequency(monkeypatch):
    """0 MHz stated is no minimum clock and no limit (it divided by zero); 0.1 MHz is one,
    with a limit of 5000 ns, met by 5000 ns held and not by 4999."""
    _tspc_sheet(monkeypatch, "0")
    assert pending._min_clock("x") == pending.Status(False, "0.0 MHz")
    assert pending._state_limit("x") == pending.Status(False, "limit: no positive minimum clock")
    _tspc_sheet(monkeypatch, "0.1")
    assert pending._min_clock("x") == pending.Status(True, "0.1 MHz")
    assert pending._state_limit("x") == pending.Status(True, "kept 5000 ns held, limit 5e+03 ns")
    _tspc_sheet(monkeypatch, "0.1", "4999")
    assert not pending._state_limit("x").met


def test_liberty_hold_must_cover_the_pulse():
    assert pending.hold_covers_pulse(219.2, 219.2) and pending.hold_covers_pulse(219.3, 219.2)
    assert not pending.hold_covers_pulse(219.1, 219.2)


def _axis(a, b, n=7):
    return tuple(a * (b / a) ** (k / (n - 1)) for k in range(n))


def _table(n1=7, n2=7, slew=(0.01, 1.5), load=(0.0005, 0.16)):
    from estrel.views.libread import LibTable
    return LibTable(_axis(*slew, n1), _axis(*load, n2), tuple((0.1,) * n2 for _ in range(n1)))


def test_delay_table_as_the_kits():
    kit = 0.162
    assert pending.delay_table_faults(_table(load=(0.0005, 0.16)), 0.16, kit) == []
    # the size of the load axis against the kit's, each side of the 10 %, just inside and past
    for top, ok in ((kit * 1.099, True), (kit * 0.901, True), (kit * 1.101, False), (kit * 0.899, False)):
        assert (pending.delay_table_faults(_table(load=(0.0005, top)), top, kit) == []) is ok, top
    assert pending.delay_table_faults(_table(n1=3, n2=3), 0.16, kit) == ["3x3"]
    assert pending.delay_table_faults(_table(n2=6), 0.16, kit) == ["7x6"]
    assert pending.delay_table_faults(_table(slew=(0.01, 0.5)), 0.16, kit) == ["slew 0.01..0.5 ns"]
    assert pending.delay_table_faults(_table(slew=(0.02, 1.5)), 0.16, kit) == ["slew 0.02..1.5 ns"]
    # each end of the slew axis and the load's end against max_capacitance, at rel_tol 1e-3:
    # 0.09 % off either way passes, 0.11 % fails
    for k in (1 - 0.0009, 1 + 0.0009, 1 - 0.0011, 1 + 0.0011):
        ok = abs(k - 1) < 1e-3
        assert (pending.delay_table_faults(_table(slew=(0.01 * k, 1.5)), 0.16, kit) == []) is ok, k
        assert (pending.delay_table_faults(_table(slew=(0.01, 1.5 * k)), 0.16, kit) == []) is ok, k
        assert (pending.delay_table_faults(_table(load=(0.0005, 0.16 * k)), 0.16, kit) == []) is ok, k
    assert pending.delay_table_faults(_table(load=(0.0005, 0.15)), 0.16, kit) == [
        "load to 0.15 pF, max_capacitance 0.16"]
    assert pending.delay_table_faults(_table(), None, kit) == ["no max_capacitance"]
    assert pending.delay_table_faults(_table(), 0.16, None) == ["no kit flip-flop of its drive"]


def test_kit_flip_flop_sizes_are_read_from_the_kit():
    """dfxtp_1 and dfxtp_2 of the kit's tt Liberty (0.162 and 0.303 pF there)."""
    assert abs(pending.kit_max_capacitance(1) - 0.162058) < 1e-6
    assert abs(pending.kit_max_capacitance(2) - 0.303049) < 1e-6


def test_power_tables_as_the_kits():
    from estrel.views.libread import LibTable
    slews = LibTable(_axis(0.01, 1.5), (), ((0.1,) * 7,))
    scalar = LibTable((), (), ((0.1,),))
    good_clk = [("rise_power", slews), ("fall_power", slews)]
    good_q = [("rise_power", _table()), ("fall_power", _table())]
    assert pending.power_table_faults(good_clk, good_q) == []
    assert pending.power_table_faults([("rise_power", slews), ("fall_power", scalar)], good_q) == [
        "CLK fall_power: scalar"]
    assert pending.power_table_faults(good_clk, [("rise_power", _table()), ("fall_power", _table(n2=6))]) == [
        "Q fall_power: 7x6"]
    assert pending.power_table_faults(good_clk[:1], good_q) == ["CLK: no fall_power"]
    assert pending.power_table_faults(good_clk, []) == ["Q: no rise_power", "Q: no fall_power"]


def test_leakage_covers_every_input_state():
    whens = ["!A&!CLK", "!A&CLK&Q", "!A&CLK&!Q", "A&!CLK", "A&CLK"]
    assert pending.leakage_faults(["A", "CLK"], whens, True) == []
    # one state of four without a leakage_power, the other three still there
    assert pending.leakage_faults(["A", "CLK"], [w for w in whens if w != "A&CLK"], True) == [
        "1 of 4 input states without leakage_power"]
    assert pending.leakage_faults(["A", "CLK"], whens, False) == ["no cell_leakage_power"]
    assert pending.leakage_faults(["A", "CLK"], [], True) == ["4 of 4 input states without leakage_power"]


SHEET = """| Figure | Unit | c | other | maj3_1 + dfxtp_1 |
|---|---|---|---|---|
| CLK capacitance (worst state) | fF | 3.71 | 1.96 | 2.04 |
| A capacitance (worst state) | fF | 3.60 | 3.69 | 2.97 |
| Energy per cycle, clock only, Q = 0 (worst input vector) | fJ | 20.1 | 156.4 | 41.4 |
| Energy per cycle, clock only, Q = 1 (worst input vector) | fJ | 0.0 | 156.9 | 41.4 |
| Energy per cycle, clock only, worst | fJ | 20.1 | 156.9 | 41.4 |
"""


def test_worst_case_rule_on_the_clock_only_energy():
    assert pending.worst_case_faults(SHEET) == []
    # one column of three wrong each way: the mean, the smaller, 0.1 fJ under the larger
    mean = SHEET.replace("| fJ | 20.1 | 156.9 | 41.4 |", "| fJ | 20.1 | 156.7 | 41.4 |")
    assert pending.worst_case_faults(mean) == ["column 2: worst 156.7, Q = 0 156.4, Q = 1 156.9"]
    least = SHEET.replace("| fJ | 20.1 | 156.9 | 41.4 |", "| fJ | 0.0 | 156.9 | 41.4 |")
    assert pending.worst_case_faults(least) == ["column 1: worst 0.0, Q = 0 20.1, Q = 1 0.0"]
    under = SHEET.replace("| fJ | 20.1 | 156.9 | 41.4 |", "| fJ | 20.1 | 156.8 | 41.4 |")
    assert len(pending.worst_case_faults(under)) == 1
    over = SHEET.replace("| fJ | 20.1 | 156.9 | 41.4 |", "| fJ | 20.1 | 157.0 | 41.4 |")
    assert pending.worst_case_faults(over) == ["column 2: worst 157.0, Q = 0 156.4, Q = 1 156.9"]
    assert pending.worst_case_faults(SHEET.replace("A capacitance (worst state)", "A capacitance")) == [
        "'A capacitance' is no worst state"]
    assert pending.worst_case_faults("\n".join(SHEET.splitlines()[:-1])) == [
        "no row 'Energy per cycle, clock only, worst'"]


def test_worst_case_wants_numbers_in_the_cells_own_column():
    """The cell's column with "–" in the clock-only energy rows is a fault (it was skipped),
    one row or all three; another column without the figure (a cell that lacks it) is not."""
    dash = SHEET.replace("| fJ | 20.1 | 156.9 | 41.4 |", "| fJ | – | 156.9 | 41.4 |")
    assert pending.worst_case_faults(dash) == [
        "column 1 (the cell): worst –, Q = 0 20.1, Q = 1 0.0 are not all numbers"]
    all_dash = "\n".join(l.replace("| fJ | 20.1 |", "| fJ | – |").replace("| fJ | 0.0 |", "| fJ | – |")
                         for l in SHEET.splitlines())
    assert pending.worst_case_faults(all_dash) == [
        "column 1 (the cell): worst –, Q = 0 –, Q = 1 – are not all numbers"]
    other = "\n".join(l.replace("| 41.4 |", "| – |") for l in SHEET.splitlines())
    assert pending.worst_case_faults(other) == []


def test_verilog_specify_block():
    from estrel import CELLS
    text = (CELLS / "esmaj3tspc_1" / "esmaj3tspc_1.v").read_text()
    assert pending.verilog_faults(text, ["A", "B", "C"]) == []
    one = "\n".join(l for l in text.splitlines() if "negedge B" not in l)
    assert pending.verilog_faults(one, ["A", "B", "C"]) == [
        "no setup_B_fall in the specify block", "no hold_B_fall in the specify block"]
    assert pending.verilog_faults(text.replace("=> (Q", "=> (QN"), ["A", "B", "C"]) == [
        "no clk_q_rise in the specify block", "no clk_q_fall in the specify block"]
    # an input the model has no check of
    assert pending.verilog_faults(text, ["A", "B", "C", "D"])[0] == "no setup_D_rise in the specify block"
    bare = text.split("specify")[0] + "endmodule\n"
    assert pending.verilog_faults(bare, ["A"]) == ["no specify block"]


def test_constraint_tables_one_cut_is_found(tmp_path):
    """The committed library Liberty with one table of one pin cut to two rows: only that
    table is a fault."""
    from estrel.views.libread import parse, unquote
    bad = _cut_library(tmp_path)
    cells = {unquote(c.args[0]): c for c in parse(bad).get_groups("cell")}
    assert pending._constraint_faults(cells["esmaj3tspc_1"], "esmaj3tspc_1") == [
        "A setup_rising rise_constraint: 2x3"]
    assert pending._constraint_faults(cells["esmaj3sa_1"], "esmaj3sa_1") == []


def test_liberty_checks_want_a_file(monkeypatch):
    monkeypatch.setattr(pending, "committed_liberty", lambda: [])
    assert pending._liberty_cells(pending._pin_limit_faults) == pending.Status(False, "no committed Liberty")


def test_corners_of_a_cell_found_nowhere(tmp_path, monkeypatch):
    """All nine corners whole for one cell: "9 of 9 corners"; another cell with none of the
    three parts anywhere: "0 of 9" (tests/test_gate_inputs.py::test_pending_corners_one_missing
    takes each part away at each corner)."""
    cells, lib, reports = tmp_path / "cells", tmp_path / "lib", tmp_path / "reports"
    for d in (cells / "x", lib, reports):
        d.mkdir(parents=True)
    for k, v in (("CELLS", cells), ("LIB", lib), ("REPORTS", reports)):
        monkeypatch.setattr(pending, k, v)
    jobs = []
    for c in pending.CORNERS:
        pending.library_liberty(c).write_text("library (estrel) { cell (x) { } }\n")
        pending.cell_liberty("x", c).write_text("")
        p, t = c.split("_")
        jobs.append(f"| x | {p} {int(t[:-1].replace('n', '-'))} C | 108 | 1 |")
    (reports / "characterization_cost.md").write_text("\n".join(jobs))
    assert pending._corners("x") == pending.Status(True, "9 of 9 corners")
    assert pending._corners("y") == pending.Status(False, "0 of 9 corners")


def test_le_fit_report_form():
    good = ("tau = 4.1 ps, p_inv = 1.05\n\n| cell | fan-in | measured (ps) | fit (ps) |\n|---|---|---|---|\n"
            "| esmaj3sa_1 | 3 | 421.0 | 398.2 |\n| esmaj5sa_1 | 5 | 480.3 | 470.1 |\n")
    assert pending.le_fit_reported(good)
    assert not pending.le_fit_reported(good.replace("| esmaj5sa_1 | 5 | 480.3 | 470.1 |", ""))
    assert not pending.le_fit_reported(good.replace("p_inv = 1.05", "p_inv: not measured"))
    assert not pending.le_fit_reported(good.replace("tau = 4.1 ps, ", ""))


def test_decision_report_form():
    rows = "\n".join(f"| {s} | {t} C | 1.0 |" for s in pending.STYLES for t in pending.TEMPERATURES)
    good = "# Decision\n\nDecision: tspc\n\n| style | temperature | figure |\n|---|---|---|\n" + rows
    assert pending.decision_faults(good) == []
    assert pending.decision_faults(good.replace("| sa | 125 C | 1.0 |", "")) == ["no row of sa at 125 C"]
    assert pending.decision_faults(good.replace("Decision: tspc", "Decision: later")) == [
        "no line 'Decision: <style>'"]


def test_dask_client_is_found_by_its_import_and_call():
    use = "from dask.distributed import Client, LocalCluster\nc = Client(LocalCluster())\n"
    assert pending.uses_dask_client([("a.py", use)]) == ["a.py"]
    assert pending.uses_dask_client([("b.py", "import distributed\ndistributed.Client('tcp://x')\n")]) == ["b.py"]
    assert pending.uses_dask_client([("c.py", "from dask.distributed import Client\n")]) == []
    assert pending.uses_dask_client([("d.py", "from concurrent.futures import Client\nClient()\n")]) == []


def test_check_all_report_names_every_liberty_with_its_hash():
    libs = {"lib/estrel_tt_027C_1v80.lib": "a" * 64, "cells/x/x__estrel_tt_027C_1v80.lib": "b" * 64}
    make = "check-all: $(STAMP)\n\t$(PY) -m estrel.build check-all\n"
    report = ("Made by `make check-all` ...\nfigures checked: 100, largest difference 0.2 ps\n"
              + "".join(f"| {p} | {h} |\n" for p, h in libs.items()))
    assert pending.check_all_faults(make, report, libs) == []
    stale = dict(libs, **{"lib/estrel_tt_027C_1v80.lib": "c" * 64})
    assert pending.check_all_faults(make, report, stale) == ["1 of 2 Liberty files with their sha256"]
    assert pending.check_all_faults("test:\n", report, libs) == ["no check-all target"]
    assert pending.check_all_faults(make, None, libs) == ["no report"]


def test_ci_test_ids_name_the_cell():
    ids = ["tests/t.py::test_x[esmaj3tspc_1]", "tests/t.py::test_y[tt-esmaj3sa_1]",
           "tests/t.py::test_z[esmaj3tspc_10]"]
    assert pending.ci_runs_test(ids, "test_x", "esmaj3tspc_1")
    assert pending.ci_runs_test(ids, "test_y", "esmaj3sa_1")
    assert not pending.ci_runs_test(ids, "test_x", "esmaj3sa_1")
    assert not pending.ci_runs_test(ids, "test_z", "esmaj3tspc_1")
    assert not pending.ci_runs_test(ids, "test_xx", "esmaj3tspc_1")


def test_block_testbench_is_an_instance_of_the_block():
    assert pending.testbench_of("module tb;\n  vote_pipeline #(.WIDTH(8)) dut (.clk(clk));\nendmodule\n")
    assert pending.testbench_of("module tb; vote_pipeline dut (.clk(clk)); endmodule")
    assert not pending.testbench_of("// vote_pipeline dut (.clk(clk));\nmodule tb; endmodule\n")
    assert not pending.testbench_of("module vote_pipeline (input clk); endmodule\n")


def test_block_sim_wants_a_testbench_ci_runs(tmp_path, monkeypatch):
    """A testbench of the block in block/ that no test CI runs names: unmet; named by one:
    met (with the block using every cell)."""
    # the files CI runs are read (this one among them)
    assert any("def test_block_sim_wants_a_testbench_ci_runs" in t for t in pending.ci_test_texts())
    (tmp_path / "vote_pipeline.v").write_text("module vote_pipeline (input clk); endmodule\n")
    (tmp_path / "tb.v").write_text("module tb; vote_pipeline dut (.clk(clk)); endmodule\n")
    monkeypatch.setattr(pending, "BLOCK", tmp_path)
    monkeypatch.setattr(pending, "_block_uses_all", lambda: pending.Status(True, "uses 16 of 16 cells"))
    monkeypatch.setattr(pending, "ci_test_texts", lambda: ['run("xtb.v")', "tb.vh"])
    assert pending._block_sim() == pending.Status(False, "tb.v: no test CI runs names it")
    monkeypatch.setattr(pending, "ci_test_texts", lambda: ['BENCH = BLOCK / "tb.v"'])
    assert pending._block_sim() == pending.Status(True, "tb.v in CI; block uses 16 of 16 cells")


def test_cost_report_corners():
    text = "| DUT | corner |\n|---|---|\n| esmaj3tspc_1 | tt 27 C | 1 |\n| esmaj3pl_1 | ss -40 C | 2 |"
    assert pending._cost_corners(text) == {("esmaj3tspc_1", "tt_027C"), ("esmaj3pl_1", "ss_n40C")}


def test_spec_cells_are_sixteen_with_their_styles():
    assert pending.N_CELLS == 16 and len(set(pending.SPEC_CELLS)) == 16
    assert [pending.style(c) for c in pending.SPEC_CELLS].count("tspc") == 6
    assert [pending.style(c) for c in pending.SPEC_CELLS].count("pl") == 4
    assert [pending.style(c) for c in pending.SPEC_CELLS].count("sa") == 6
    assert pending.CORNERS[:3] == ["tt_n40C", "tt_027C", "tt_125C"]
    assert not pending.testbench_of((REPO / "block" / "vote_pipeline.v").read_text())


def _cut_library(tmp_path):
    """The committed library Liberty with one row of one table (esmaj3tspc_1, pin A, setup,
    rise) removed."""
    from estrel import LIB
    import re
    text = (LIB / "estrel_tt_027C_1v80.lib").read_text()
    # the file's first table of values is that one (cells, pins and arcs in their order)
    cut, n = re.subn(r'(values \("[^"]*", \\\n)\s*"[^"]*", \\\n', r"\1", text, count=1)
    assert n == 1 and text.index('cell ("esmaj3tspc_1")') < text.index("values (") < text.index('pin ("B")')
    bad = tmp_path / "cut.lib"
    bad.write_text(cut)
    return bad


def test_liberty_check_counts_the_one_bad_cell(tmp_path, monkeypatch):
    """Of the three cells of a library file, one with one table cut: 2 of 3, that one named."""
    bad = _cut_library(tmp_path)
    monkeypatch.setattr(pending, "committed_liberty", lambda: [bad])
    assert pending._liberty_cells(pending._constraint_faults) == pending.Status(
        False, "2 of 3 cells (first: esmaj3tspc_1 in cut.lib: A setup_rising rise_constraint: 2x3)")
    from estrel import LIB
    monkeypatch.setattr(pending, "committed_liberty", lambda: [LIB / "estrel_tt_027C_1v80.lib"])
    assert pending._liberty_cells(pending._constraint_faults) == pending.Status(True, "3 of 3 cells")


def test_unparsable_liberty_is_no_pass(tmp_path, monkeypatch):
    bad = tmp_path / "garbled.lib"
    bad.write_text('library ("x") {\n    cell ("esmaj3tspc_1") {\n        area : ;\n')
    monkeypatch.setattr(pending, "committed_liberty", lambda: [bad])
    from liberty.parser import LibertyParserError
    with pytest.raises(LibertyParserError):
        pending._liberty_cells(pending._pin_limit_faults)


@pytest.mark.parametrize("tool", ["sta", "openroad"])
def test_tools_read_a_library_with_no_cell_as_unclean(tmp_path, tool):
    """Both tools of liberty:tools-read run through sta_check: the committed library file is
    clean, a library with no cell is not (OpenROAD reads it without a word)."""
    from estrel import LIB
    from estrel.views.liberty import sta_check
    assert sta_check(LIB / "estrel_tt_027C_1v80.lib", tmp_path / "ok", tool) == []
    empty = tmp_path / "empty.lib"
    empty.write_text("library (x) { }\n")
    assert sta_check(empty, tmp_path / "empty", tool) == [f"{tool} read no cell from {empty.resolve()}"]


@pytest.mark.parametrize("value_ps,met", [(417.0, True), (416.99, False), (430.0, True), (None, False)])
def test_independent_short_turns_at_the_bench_boundary(monkeypatch, value_ps, met):
    """A committed value the independent bench found short is met once 5 ps on its safe side
    reaches the bench's upper boundary (422 ps: 417 ps met, 416.99 ps not); no committed
    value is never met."""
    key = next(iter(pending.INDEPENDENT_SHORT))
    monkeypatch.setattr(pending, "committed_constraint_ps", lambda *k: value_ps)
    assert pending.INDEPENDENT_SHORT[key][1] == 422.0
    assert pending._independent_short(key).met is met


def test_independent_short_reads_the_committed_value():
    """The check reads the committed Liberty at the listed point (the pl hold of B, data
    rising, CLK 10 ps, data 1.5 ns: the table's first row, last column); a point off the
    table's indices is no value."""
    assert pending.committed_constraint_ps("esmaj3pl_1", "B", "hold", "rise", 0.01, 1.5) is not None
    assert pending.committed_constraint_ps("esmaj3pl_1", "B", "hold", "rise", 0.02, 1.5) is None
    assert pending.committed_constraint_ps("esmaj3pl_1", "Z", "hold", "rise", 0.01, 1.5) is None
