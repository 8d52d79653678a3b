"""Stage 1: the Verilog models hold Q between rising CLK edges, and the timed stimuli that show
it can fail.

A registered cell takes its function at the rising CLK edge and keeps it until the next one.
Every stimulus of a cell (``estrel.signoff.sim.stimuli``: the edge stimulus of its
function's vector file and each case of tests/fixtures/ that keeps out of the cell's window:
c-model-edge and c-late-edge, ../shared/cases/ as they came) changes the inputs while CLK is
high and while it is low; each cell's committed ``.v`` and ``lib/estrel.v`` run it in Icarus
(``model_trace``) and must give the expected Q at every sample and keep Q still over every
held window.  ngspice runs the same stimuli, made for the cell's window widened for the
corners, on the extracted cells in test_central_cells.py (post-layout function).

The window is the cell's own (``liberty_window``: its committed Liberty's worst hold and
setup at the table points around the stimuli's slews), and the edge stimulus moves the
inputs first one time step past its hold: a model that loads Q again at any time from just
past the hold to the next vector fails, for every cell.  c-late-edge moves the inputs 0.3
ns after each edge: it runs on the cells whose hold is shorter (tspc, sa) and is refused,
naming the hold, for esmaj3pl_1.  The window turns at its limits (a change at the hold and
at the setup taken, 1 ps inside refused) and a missing or garbled Liberty fails it.

Planted faults (tests/planted/*.patch, each a deliberate test bug applied to a copy of
estrel/, never to the product): the Verilog writer emitting a latch open while CLK is high,
a register that also captures on the falling edge, a latch open while CLK is low, a second
load of Q 0.6 ns after the edge (issue 31), and one a time step past the edge stimulus'
first move (just past the hold).  Each cell's ``.v`` and the library file written by the
patched copy must fail the cell's edge stimulus, and give the wrong-sample counts stated in
WRONG_MODELS on each case the cell runs; a second load one step before the first move
(inside the hold) passes every stimulus, as does the unpatched copy.

The stimulus reader and the completeness check (``stimulus_faults``) are tried on garbled
and incomplete inputs.  Icarus only, no ngspice.
"""
from __future__ import annotations

import os
import shutil
from itertools import product
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import model_window, postlayout_window, workdir
from estrel import CELLS, LIB, REPO
from estrel.cells import MAJ3, ThresholdFunction, library
from estrel.run import ToolError
from estrel.signoff.sim import (STIMULUS_FILES, read_vectors, stimuli, stimulus_refusals,
                                vector_faults, vectors_file)
from estrel.signoff.stimulus import (HIGH_SAMPLE, LAST_SAMPLE, NEXT_VECTOR, Q_SETTLE_NS,
                                     TIME_STEP_NS, EdgeWindow, Event, InsideWindow, Stimulus,
                                     StimulusError, StimulusResult, change_faults,
                                     edge_stimulus, held_over, liberty_window, read_stimulus,
                                     stimulus_faults)
from estrel.signoff.verilog_model import model_trace

NAMES = [c.name for c in library()]
CELL = {c.name: c for c in library()}
SHARED_CASES = REPO.parent / "shared" / "cases"
FIXTURES = REPO / "tests" / "fixtures"
CASE = FIXTURES / "c-model-edge"
LATE = FIXTURES / "c-late-edge"
# the cases as they came, and their samples
CASE_SAMPLES = {"c-model-edge": 35, "c-late-edge": 63}
PLANTED = REPO / "tests" / "planted"
# The planted writers whose models must fail every cell's edge stimulus, and the wrong
# samples Icarus gives on each case, for every cell that runs the case (the READMEs of
# ../shared/cases state the latch's and the both-edge register's on c-model-edge, and the
# 0.6 ns reload's on both).  A case does not see a second load of Q earlier than its own
# moves (c-model-edge: 2.5 ns after the edge; c-late-edge: 0.3 ns): the edge stimulus,
# which moves the inputs one step past the cell's hold, does.
WRONG_MODELS = {
    "verilog_latch_open_high": {"c-model-edge": 18, "c-late-edge": 63},
    "verilog_both_edges": {"c-model-edge": 12, "c-late-edge": 31},
    "verilog_latch_open_low": {"c-model-edge": 16, "c-late-edge": 31},
    "verilog_reload_0p6": {"c-model-edge": 0, "c-late-edge": 63},
    "verilog_reload_past_hold": {"c-model-edge": 0, "c-late-edge": 0},
}
# the planted second loads after the hold: wrong at every sample of every cell's edge
# stimulus (its inputs are of the other result from the first move on)
RELOADS = ("verilog_reload_0p6", "verilog_reload_past_hold")
# the planted writer whose models must pass every stimulus: a second load inside the hold
RIGHT_MODELS = ("verilog_reload_inside_hold",)


def functions():
    return sorted({c.fn for c in library()}, key=str)


# ------------------------------------------------------------------ the cases, as they came
@pytest.mark.parametrize("case", sorted(CASE_SAMPLES))
def test_case_fixture_is_the_shared_case(case):
    """tests/fixtures/<case>/ holds ../shared/cases/<case>/ byte for byte (the cases must lie
    beside the repository, as SPEC.md does)."""
    shared_case = SHARED_CASES / case
    assert shared_case.is_dir(), f"no case at {shared_case}: ../shared must lie beside the repository"
    shared = sorted(p.name for p in shared_case.iterdir())
    assert shared == sorted(p.name for p in (FIXTURES / case).iterdir())
    for name in shared:
        assert (FIXTURES / case / name).read_bytes() == (shared_case / name).read_bytes(), name


def test_every_case_file_is_listed():
    """Every stimulus file under tests/fixtures/ (a CSV whose header starts time_ns,CLK; the
    other cases' CSVs, such as c-row-stack's placements, are run by their own tests) is run:
    it is listed for a function."""
    listed = {p for ps in STIMULUS_FILES.values() for p in ps}
    found = {p for p in FIXTURES.rglob("*.csv")
             if p.read_text().split("\n", 1)[0].startswith("time_ns,CLK,")}
    assert found == listed
    assert all(p.is_file() for p in listed)
    assert {p.parent.name for p in listed} == set(CASE_SAMPLES)


def windows_of(cell) -> dict[str, EdgeWindow]:
    """The cell's two windows: the Verilog model check's (its Liberty's) and the post-layout
    check's (widened for the corners)."""
    return {"model": model_window(cell), "postlayout": postlayout_window(cell)}


@pytest.mark.parametrize("which", ["model", "postlayout"])
@pytest.mark.parametrize("name", NAMES)
def test_a_case_runs_where_the_cells_hold_allows(name, which):
    """Which cases a cell runs follows from its own window, not from its name: a case runs
    on the cell when none of its input changes lies inside the window, and is refused,
    naming the cell and the part of its window (hold or setup) it enters, when one does.
    c-late-edge (inputs moved 0.3 ns after each edge) runs on every tspc and sa cell, in
    Icarus and in ngspice (their holds are shorter), and is refused for esmaj3pl_1 for its
    hold, in both; c-model-edge runs on every cell."""
    cell = CELL[name]
    window = windows_of(cell)[which]
    run = {st.source for st in stimuli(cell, window)[1:]}
    refused = stimulus_refusals(cell, window)
    for path in STIMULUS_FILES[cell.fn]:
        st_any = read_stimulus(path, cell.fn, EdgeWindow(0, 0, "no window"))
        edges = st_any.rising_edges()
        changes = [e.time_ns for k, e in enumerate(st_any.events)
                   if k and e.inputs != st_any.events[k - 1].inputs]
        after = min(t - max(x for x in edges if x < t) for t in changes
                    if any(x < t for x in edges))
        before = min(min(x for x in edges if x > t) - t for t in changes
                     if any(x > t for x in edges))
        fits = after >= window.hold_ns and before >= window.setup_ns
        assert (str(path) in run) == fits and (path in refused) == (not fits), (path, window)
        if not fits:
            why = refused[path]
            assert name in why and ("inside the hold" if after < window.hold_ns
                                    else "inside the setup") in why, why
    late = LATE / "stimulus.csv"
    if cell.style in ("tspc", "sa"):
        assert str(late) in run, f"{name}: c-late-edge must run ({which})"
    else:
        assert late in refused and "0.3 ns after the rising CLK edge" in refused[late] \
            and f"inside the hold of {window.hold_ns:.4g} ns" in refused[late], refused
    assert str(CASE / "stimulus.csv") in run


@pytest.mark.parametrize("which", ["model", "postlayout"])
@pytest.mark.parametrize("name", NAMES)
def test_every_stimulus_tells_a_register_from_latches(name, which):
    """Each stimulus of a cell: inputs of the other result while CLK is high, at the falling
    edge and while CLK is low, each sampled, with Q held at 0 and at 1; the vectors its
    edges capture are a complete functional check (test_vectors' rule).  The edge stimulus
    makes every kind of change (each pin rising and falling, CLK high and low, Q held at 0
    and 1, to inputs of the other result), and from one time step past the cell's hold to
    the next vector its inputs are of the other result after every edge."""
    cell = CELL[name]
    fn = cell.fn
    window = windows_of(cell)[which]
    stims = stimuli(cell, window)
    for st in stims:
        assert stimulus_faults(st, fn) == [], st.source
        captured = [st.levels_at(t).inputs for t in st.rising_edges()]
        assert vector_faults(captured, fn) == [], st.source
    gen = stims[0]
    assert change_faults(gen, fn) == []
    first = window.first_move_ns()
    assert window.hold_ns < first <= window.hold_ns + TIME_STEP_NS + 1e-9
    period = gen.rising_edges()[1] - gen.rising_edges()[0]
    for e in gen.rising_edges()[:-1]:
        q = fn(*gen.levels_at(e).inputs)
        assert gen.levels_at(e + first - TIME_STEP_NS).inputs == gen.levels_at(e).inputs
        inside = [x for x in gen.events if e + first - 1e-9 <= x.time_ns < e + NEXT_VECTOR * period]
        assert inside and abs(inside[0].time_ns - e - first) < 1e-9, (e, inside[:1])
        assert all(fn(*x.inputs) != q for x in inside), e


@pytest.mark.parametrize("fn,vectors", [
    (ThresholdFunction(("A", "B", "C"), (2, 1, 1), 3),
     [(0, 0, 0), (1, 1, 0), (0, 1, 1), (1, 0, 1), (1, 0, 0), (1, 1, 1), (0, 1, 0), (0, 0, 1)]),
    (ThresholdFunction(tuple("ABCDE"), (1,) * 5, 3), list(product((0, 1), repeat=5))),
], ids=["2A+B+C>=3", "maj5"])
@pytest.mark.parametrize("hold", [0.0, 0.3, 0.8])
def test_edge_stimulus_of_other_functions_is_complete(fn, vectors, hold):
    """Functions the library will hold (SPEC.md's weighted and five-input cells), under
    windows of several holds: the edge stimulus of their vectors tells a register from
    latches and makes every kind of change the function allows (for 2A + B + C >= 3, A
    falling never gives a 1)."""
    window = EdgeWindow(0.5, hold, f"a window of hold {hold} ns")
    st = edge_stimulus(vectors, fn, window)
    assert stimulus_faults(st, fn) == [] and change_faults(st, fn) == []
    if fn.weights == (2, 1, 1):
        every = change_faults(Stimulus(fn.inputs, (Event(0.0, 0, vectors[0]),
                                                   Event(2.0, 1, vectors[0]),
                                                   Event(4.0, 1, vectors[0], True)), "none",
                                       window=window), fn)
        assert len(every) == 3 * 2 * 2 * 2 - 2 and not any(f.startswith("A never falls") and
                                                          "held at 0" in f for f in every)


def test_edge_stimulus_refuses_a_hold_past_its_decoy():
    """A window whose first move would crowd the decoy at 0.3 periods is an error, not a
    stimulus with its events reordered."""
    with pytest.raises(StimulusError, match="leaves less than"):
        edge_stimulus([(0, 0, 0), (1, 1, 0)], MAJ3, EdgeWindow(0.5, 1.0, "a long hold"))


@pytest.mark.parametrize("case", sorted(CASE_SAMPLES))
def test_case_expected_column_is_the_function(case):
    """Each case's samples: its expect_Q column agrees with Q <= (A + B + C >= 2) on the
    rising edge (read_stimulus refuses a file where it does not)."""
    st = read_stimulus(FIXTURES / case / "stimulus.csv", MAJ3, EdgeWindow(0, 0, "no window"))
    samples = st.expected(MAJ3)
    assert len(samples) == CASE_SAMPLES[case]
    assert [s.expect for s in samples] == [e.expect for e in st.events if e.sample]
    assert {s.clk for s in samples} == {0, 1}


# ------------------------------------------------------------------ the models, as committed
@pytest.mark.parametrize("source", ["cell", "library"])
@pytest.mark.parametrize("name", NAMES)
def test_model_holds_q_between_rising_edges(name, source):
    """The committed model of the cell (its own .v, and its module in lib/estrel.v) on every
    stimulus of the cell under its Liberty window: Q right at every sample, still over every
    held window."""
    cell = CELL[name]
    verilog = CELLS / name / f"{name}.v" if source == "cell" else LIB / "estrel.v"
    for k, st in enumerate(stimuli(cell, model_window(cell))):
        r = model_trace(verilog, name, st, cell.fn, workdir(name, f"model_{source}_{k}"))
        assert r.faults() == [], (st.source, r.faults()[:4])


# ------------------------------------------------------------------ planted wrong models
def planted_models(patch: Path | None, out: Path) -> dict[str, Path]:
    """Every cell's model and the library file written from the committed Liberty files by a
    copy of estrel/ with ``patch`` applied (None: unpatched): {cell: its .v, "lib": estrel.v}."""
    copy = out / "src"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(REPO / "estrel", copy / "estrel",
                    ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        assert patch.read_text().startswith("Deliberate test bug"), patch
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                              cwd=copy, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    views = out / "views"
    views.mkdir(parents=True, exist_ok=True)
    script = (
        "import sys\nfrom pathlib import Path\n"
        "from estrel.cells import library\n"
        "from estrel.views.verilog import cell_verilog, library_verilog\n"
        "cells, out = Path(sys.argv[1]), Path(sys.argv[2])\n"
        "files = []\n"
        "for c in library():\n"
        "    f = out / f'{c.name}.v'\n"
        "    f.write_text(cell_verilog(c, cells / c.name / f'{c.name}__estrel_tt_027C_1v80.lib'))\n"
        "    files.append(f)\n"
        "(out / 'estrel.v').write_text(library_verilog(files))\n")
    env = dict(os.environ, PYTHONPATH=str(copy), PYTHONDONTWRITEBYTECODE="1")
    done = subprocess.run([sys.executable, "-c", script, str(CELLS), str(views)], env=env,
                          capture_output=True, text=True, cwd=out)
    assert done.returncode == 0, done.stderr
    return {c.name: views / f"{c.name}.v" for c in library()} | {"lib": views / "estrel.v"}


def test_unpatched_writer_copy_passes(tmp_path):
    """The control of the planted faults: the same copy without a patch writes the committed
    models again (same text), and they pass."""
    models = planted_models(None, tmp_path)
    for name in NAMES:
        assert models[name].read_text() == (CELLS / name / f"{name}.v").read_text()
    assert models["lib"].read_text() == (LIB / "estrel.v").read_text()


def _case_of(st: Stimulus) -> str | None:
    return next((c for c in CASE_SAMPLES if st.source.endswith(f"{c}/stimulus.csv")), None)


@pytest.mark.parametrize("patch", sorted(WRONG_MODELS))
def test_planted_wrong_model_fails(patch, tmp_path):
    """A writer with a planted wrong model: every cell's .v and the library file fail the
    cell's edge stimulus (a second load after the hold at every sample), and give on each
    case the cell runs as many wrong samples as WRONG_MODELS states."""
    models = planted_models(PLANTED / f"{patch}.patch", tmp_path)
    seen = set()
    for name in NAMES:
        cell = CELL[name]
        for source in (name, "lib"):
            for k, st in enumerate(stimuli(cell, model_window(cell))):
                r = model_trace(models[source], name, st, cell.fn, tmp_path / f"{name}_{source}_{k}")
                case = _case_of(st)
                if case is None:
                    assert not r.passed, (patch, name, source, st.source)
                    if patch in RELOADS:
                        assert r.wrong == r.samples, (patch, name, source, len(r.wrong))
                else:
                    seen.add(case)
                    assert len(r.wrong) == WRONG_MODELS[patch][case], (patch, name, source, case,
                                                                       len(r.wrong))
                    assert r.passed == (WRONG_MODELS[patch][case] == 0), r.faults()[:3]
    assert seen == set(CASE_SAMPLES)


@pytest.mark.parametrize("patch", RIGHT_MODELS)
def test_planted_reload_inside_the_hold_passes(patch, tmp_path):
    """The control of the reload just past the hold: a writer whose models load Q again one
    time step before the edge stimulus' first move (within the cell's hold, which the cell
    allows) writes models that pass every stimulus of every cell."""
    models = planted_models(PLANTED / f"{patch}.patch", tmp_path)
    for name in NAMES:
        cell = CELL[name]
        assert "#" in models[name].read_text().split("endspecify")[1], "no second load written"
        for source in (name, "lib"):
            for k, st in enumerate(stimuli(cell, model_window(cell))):
                r = model_trace(models[source], name, st, cell.fn, tmp_path / f"{name}_{source}_{k}")
                assert r.passed, (patch, name, source, st.source, r.faults()[:3])


def reloading(name: str, delay_ns: float, out: Path) -> Path:
    """The committed model of ``name`` with a second load of Q ``delay_ns`` after each rising
    edge, after endspecify (the issue's fault, at any delay)."""
    src = (CELLS / name / f"{name}.v").read_text()
    assert src.count("  endspecify\n") == 1
    out.write_text(src.replace("  endspecify\n", "  endspecify\n  always @(posedge CLK) "
                               f"#{delay_ns:.3f} Q <= next_q;\n"))
    return out


@pytest.mark.parametrize("name", NAMES)
def test_model_loading_q_again_after_the_hold_fails(name, tmp_path):
    """A model that loads Q again at any delay from one time step past the edge stimulus'
    first move (just past the cell's hold) to where the next vector is still read before the
    last sample fails the cell's edge stimulus; one step before the first move it passes.
    Delays every 0.1 ns between."""
    cell = CELL[name]
    st = stimuli(cell, model_window(cell))[0]
    first = model_window(cell).first_move_ns()
    period = st.rising_edges()[1] - st.rising_edges()[0]
    # the last delay whose load lands before the last sample with the specify block's
    # slowest clock-to-Q (the reload's Q change waits for it in Icarus)
    last = LAST_SAMPLE * period - 0.3
    delays = [first + TIME_STEP_NS, *[d / 10 for d in range(1, int(last * 10) + 1)
                                      if d / 10 > first + TIME_STEP_NS]]
    for d in delays:
        r = model_trace(reloading(name, d, tmp_path / f"r{d:.3f}.v"), name, st, cell.fn,
                        tmp_path / f"run{d:.3f}")
        assert not r.passed, f"{name}: a second load {d:.3f} ns after the edge passed"
    r = model_trace(reloading(name, first - TIME_STEP_NS, tmp_path / "inside.v"), name, st,
                    cell.fn, tmp_path / "inside")
    assert r.passed, r.faults()[:3]


def test_model_moving_q_between_samples_fails(tmp_path):
    """The held windows, not only the samples: a model whose Q flips for 0.1 ns right after
    the falling edge (every sample right) fails."""
    name = NAMES[0]
    cell = CELL[name]
    src = (CELLS / name / f"{name}.v").read_text()
    line = "  always @(posedge CLK) Q <= next_q;\n"
    assert src.count(line) == 1
    glitch = tmp_path / "glitch.v"
    glitch.write_text(src.replace(line, line + "  always @(negedge CLK) begin Q <= ~Q; #0.1 Q <= ~Q; end\n"))
    for k, st in enumerate(stimuli(cell, model_window(cell))):
        r = model_trace(glitch, name, st, cell.fn, tmp_path / f"g{k}")
        assert r.wrong == [] and not all(r.held) and not r.passed, r.faults()


@pytest.mark.parametrize("edge", ["posedge", "negedge"])
@pytest.mark.parametrize("pin", MAJ3.inputs)
def test_model_loading_on_one_input_edge_fails(tmp_path, pin, edge):
    """A model that also loads Q on one input's edge between clock edges (an asynchronous
    load): the vector file's edge stimulus makes that change with inputs of the other
    result, so it fails, whichever pin and edge."""
    name = NAMES[0]
    cell = CELL[name]
    src = (CELLS / name / f"{name}.v").read_text()
    line = "always @(posedge CLK) Q <= next_q;"
    bad = tmp_path / "async.v"
    bad.write_text(src.replace(line, f"always @(posedge CLK or {edge} {pin}) Q <= next_q;"))
    assert bad.read_text() != src
    r = model_trace(bad, name, stimuli(cell, model_window(cell))[0], cell.fn, tmp_path / "run")
    assert not r.passed, f"a load on {edge} {pin} went unnoticed"


def test_model_of_a_cut_or_garbled_file_fails(tmp_path):
    """A model cut short does not compile; one whose Q is never driven gives no 0/1; a
    module of another name is no model of the cell: all errors or failures."""
    name = NAMES[0]
    cell = CELL[name]
    st = stimuli(cell, model_window(cell))[0]
    src = CELLS / name / f"{name}.v"
    cut = tmp_path / "cut.v"
    cut.write_bytes(src.read_bytes()[: len(src.read_bytes()) // 2])
    with pytest.raises(ToolError):
        model_trace(cut, name, st, cell.fn, tmp_path / "cut")
    undriven = tmp_path / "undriven.v"
    undriven.write_text(src.read_text().replace("Q <= next_q;", "; // Q never driven"))
    r = model_trace(undriven, name, st, cell.fn, tmp_path / "undriven")
    assert r.wrong == r.samples and not r.passed
    with pytest.raises(ToolError):
        model_trace(src, "no_such_cell", st, cell.fn, tmp_path / "other")
    with pytest.raises(ToolError):
        model_trace(tmp_path / "missing.v", name, st, cell.fn, tmp_path / "missing")


# ------------------------------------------------------------------ the reader, garbled
# the window the reader's tests read the case with: 0.75 ns each side (the case keeps out)
GUARD = EdgeWindow(0.75, 0.75, "a window of 0.75 ns each side")


def _case_lines() -> list[str]:
    return (CASE / "stimulus.csv").read_text().splitlines()


def _write(tmp_path: Path, lines: list[str]) -> Path:
    p = tmp_path / "stimulus.csv"
    p.write_text("\n".join(lines) + "\n")
    return p


def _row(lines: list[str], time: str) -> int:
    return next(i for i, l in enumerate(lines) if l.split(",")[0] == time)


@pytest.mark.parametrize("garble,match", [
    ("missing", "no stimulus file"),
    ("empty", "header"),
    ("header without C", "header"),
    ("expect flipped at 16.5 ns", "disagrees .* at 16.5 ns"),
    ("expect flipped at 74.5 ns (CLK low)", "disagrees .* at 74.5 ns"),
    ("level not a number", "invalid literal"),
    ("level 2", "0 or 1"),
    ("expect 2", "not 0, 1 or -"),
    ("row cut short", "columns"),
    ("times out of order", "increase"),
    ("input change 0.4 ns before an edge", "0.4 ns before the rising CLK edge at 15 ns, inside "
                                           "the setup of 0.75 ns"),
    ("input change 0.4 ns after an edge", "0.4 ns after the rising CLK edge at 15 ns, inside "
                                          "the hold of 0.75 ns"),
    ("sample 0.9 ns after an edge", "settles"),
    ("sample at a change", "changes a level"),
    ("sample before the first edge", "before the first rising"),
    ("no sample", "no sample"),
])
def test_garbled_stimulus_is_refused(tmp_path, garble, match):
    lines = _case_lines()
    p = tmp_path / "stimulus.csv"
    if garble == "missing":
        p = tmp_path / "none.csv"
    elif garble == "empty":
        p.write_text("")
    else:
        if garble == "header without C":
            lines[0] = "time_ns,CLK,A,B,expect_Q"
        elif garble.startswith("expect flipped"):
            i = _row(lines, garble.split()[3])
            f = lines[i].split(",")
            f[-1] = str(1 - int(f[-1]))
            lines[i] = ",".join(f)
        elif garble == "level not a number":
            lines[3] = lines[3].replace(",0,0,0,", ",0,x,0,", 1)
        elif garble == "level 2":
            lines[3] = lines[3].replace(",0,0,0,", ",0,2,0,", 1)
        elif garble == "expect 2":
            lines[3] = lines[3].rsplit(",", 1)[0] + ",2"
        elif garble == "row cut short":
            lines[3] = lines[3].rsplit(",", 1)[0]
        elif garble == "times out of order":
            lines[3], lines[4] = lines[4], lines[3]
        elif garble == "input change 0.4 ns before an edge":
            lines.insert(_row(lines, "15.0"), "14.6,0,0,0,0,-")
        elif garble == "input change 0.4 ns after an edge":
            i = _row(lines, "15.0") + 1         # a glitch of C inside the guard, then back
            lines[i:i] = ["15.4,1,1,1,1,-", "15.45,1,1,1,0,-"]
        elif garble == "sample 0.9 ns after an edge":
            lines.insert(_row(lines, "15.0") + 1, "15.9,1,1,1,0,1")
        elif garble == "sample at a change":
            i = _row(lines, "17.5")
            lines[i] = lines[i].rsplit(",", 1)[0] + ",1"
        elif garble == "sample before the first edge":
            lines.insert(_row(lines, "5.0"), "4.0,0,0,0,0,0")
        elif garble == "no sample":
            lines = [lines[0]] + [l.rsplit(",", 1)[0] + ",-" for l in lines[1:]]
        p = _write(tmp_path, lines)
    with pytest.raises(StimulusError, match=match):
        read_stimulus(p, MAJ3, GUARD)


def _around_edges(window: EdgeWindow, before: float, after: float, sample: float) -> Stimulus:
    """Two captures: a change ``after`` ns after the first edge, a change ``before`` ns
    before the second, a sample ``sample`` ns after each (a change at 0 ns is made by the
    edge's own event)."""
    events = [Event(0.0, 0, (1, 1, 0))]
    if after > 0:
        events += [Event(5.0, 1, (1, 1, 0)), Event(5.0 + after, 1, (1, 1, 1))]
    else:
        events += [Event(5.0, 1, (1, 1, 1))]
    events += [Event(5.0 + max(after, sample) + 0.5, 1, (1, 1, 1), True),
               Event(10.0, 0, (1, 1, 1))]
    if before > 0:
        events += [Event(15.0 - before, 0, (0, 0, 0)), Event(15.0, 1, (0, 0, 0))]
    else:
        events += [Event(15.0, 1, (0, 0, 0))]
    events += [Event(15.0 + sample, 1, (0, 0, 0), True)]
    return Stimulus(("A", "B", "C"), tuple(events), "limits", window=window)


@pytest.mark.parametrize("name", NAMES)
def test_window_and_settle_turn_at_their_limits(name):
    """The cell's own window, on both sides of the edge: an input change at its hold after
    an edge and at its setup before one is taken, and one time step (1 ps) past either;
    1 ps inside either is refused, naming the side and the cell.  A change on the edge
    itself is refused whatever the window (a cell whose setup is 0 takes one 1 ps before).
    A sample Q_SETTLE_NS after an edge is taken, 0.01 ns sooner refused."""
    w = model_window(CELL[name])
    h, s_, q, step = w.hold_ns, w.setup_ns, Q_SETTLE_NS, TIME_STEP_NS
    for before in (s_, s_ + step):
        for after in (h, h + step):
            if before > 0 and after > 0:
                assert len(_around_edges(w, before, after, q).expected(MAJ3)) == 2
    if h > step:
        with pytest.raises(InsideWindow, match=f"after the rising CLK edge.*inside the hold.*{name}"):
            _around_edges(w, s_ + step, h - step, q)
    if s_ > step:
        with pytest.raises(InsideWindow, match=f"before the rising CLK edge.*inside the setup.*{name}"):
            _around_edges(w, s_ - step, h + step, q)
    else:
        assert _around_edges(w, step, h + step, q)
    with pytest.raises(InsideWindow):
        _around_edges(w, 0.0, h + step, q)
    with pytest.raises(StimulusError, match="settles"):
        _around_edges(w, s_ + step, h + step, q - 0.01)


@pytest.mark.parametrize("hold,setup", [(0.0, 0.0), (0.3, 0.2)])
def test_window_limits_of_a_plain_window(hold, setup):
    """The same limits on windows of no cell: with hold and setup 0 only a change on the
    edge is refused; with 0.3 / 0.2 ns, 0.299 and 0.199 ns are, 0.3 and 0.2 ns are not."""
    w = EdgeWindow(setup, hold, "a plain window")
    step = TIME_STEP_NS
    assert _around_edges(w, max(setup, step), max(hold, step), Q_SETTLE_NS)
    with pytest.raises(InsideWindow):
        _around_edges(w, setup + step, 0.0, Q_SETTLE_NS)
    if hold:
        with pytest.raises(InsideWindow, match="inside the hold of 0.3 ns"):
            _around_edges(w, setup, hold - step, Q_SETTLE_NS)
        with pytest.raises(InsideWindow, match="inside the setup of 0.2 ns"):
            _around_edges(w, setup - step, hold, Q_SETTLE_NS)


@pytest.mark.parametrize("value", [-0.1, float("nan"), float("inf")])
def test_window_of_no_time_is_refused(value):
    with pytest.raises(StimulusError, match="not a time"):
        EdgeWindow(value, 0.1, "bad")
    with pytest.raises(StimulusError, match="not a time"):
        EdgeWindow(0.1, value, "bad")


# ------------------------------------------------------------------ the window from the Liberty
def _liberty_copy(tmp_path: Path, name: str, edit) -> Path:
    src = CELLS / name / f"{name}__estrel_tt_027C_1v80.lib"
    out = tmp_path / src.name
    out.write_text(edit(src.read_text()))
    return out


@pytest.mark.parametrize("name", NAMES)
def test_liberty_window_follows_one_table_point(name, tmp_path):
    """The window spans every pin, data edge and the table points around the stimuli's
    slews: one hold value of one pin raised at the 10 ps point (the rest as committed)
    becomes the window's hold, naming that pin; raised at the 1.5 ns data slew, which no
    stimulus uses, it leaves the window as it was.  Setup likewise."""
    cell = CELL[name]
    base = model_window(cell)
    pin = cell.inputs[-1]
    for kind in ("hold", "setup"):
        for j, moves in ((0, True), (2, False)):
            def edit(text, kind=kind, j=j):
                import re
                m = re.search(rf'pin\s*\(\s*"?{pin}"?\s*\)', text)
                t = text.index(f"{kind}_rising", m.end())
                g = text.index("fall_constraint", t)
                v = text.index("values", g)
                row_start = text.index('"', v)
                row_end = text.index('"', row_start + 1)
                row = text[row_start + 1:row_end].split(",")
                row[j] = " 2.5000"
                return text[:row_start + 1] + ",".join(row) + text[row_end:]
            w = liberty_window(cell, _liberty_copy(tmp_path, name, edit))
            got = w.hold_ns if kind == "hold" else w.setup_ns
            want = base.hold_ns if kind == "hold" else base.setup_ns
            if moves:
                assert got == pytest.approx(2.5) and f"{kind} 2.5 ns ({pin} fall" in w.what, w
            else:
                assert got == pytest.approx(want), w


@pytest.mark.parametrize("garble,match", [
    ("missing", "no Liberty"),
    ("cut short", "not a readable Liberty"),
    ("empty", "not a readable Liberty|no hold table|no setup table"),
    ("hold table gone", "no hold table of .* pin B"),
    ("value not a number", "not a readable Liberty|could not convert|hold of"),
])
def test_liberty_window_of_a_bad_liberty_fails(garble, match, tmp_path):
    """A window never comes from a Liberty that cannot be read: missing, cut short, empty,
    one pin's hold arc removed, a hold value garbled: each an error naming what is wrong."""
    import re
    name = NAMES[0]
    cell = CELL[name]
    if garble == "missing":
        lib = tmp_path / "none.lib"
    elif garble == "cut short":
        lib = _liberty_copy(tmp_path, name, lambda t: t[: len(t) // 2])
    elif garble == "empty":
        lib = _liberty_copy(tmp_path, name, lambda t: "")
    elif garble == "hold table gone":
        def drop(t):
            m = re.search(r'pin\s*\(\s*"?B"?\s*\)', t)
            return t[:m.start()] + t[m.start():].replace("hold_rising", "recovery_rising", 1)
        lib = _liberty_copy(tmp_path, name, drop)
    else:
        def garble_value(t):
            m = re.search(r'pin\s*\(\s*"?B"?\s*\)', t)
            h = t.index("hold_rising", m.end())
            v = t.index("values", h)
            q = t.index('"', v)
            return t[:q + 1] + "x.y" + t[t.index(",", q):]
        lib = _liberty_copy(tmp_path, name, garble_value)
    with pytest.raises(StimulusError, match=match):
        liberty_window(cell, lib)


@pytest.mark.parametrize("at,held", [
    (2.0, True), (2.001, False),          # at the window's first sample: the edge's; just after
    (5.0, False), (5.001, True),          # at its last sample: inside; just after
    (1.999, True)])                       # before it
def test_held_window_turns_at_its_ends(at, held):
    """A change of Q inside a held window (after its first sample, up to its last) leaves it
    not held; at the first sample or outside, held."""
    assert held_over([(2.0, 5.0, 1)], [at]) == [held]
    assert held_over([(2.0, 5.0, 1), (6.0, 9.0, 0)], [at]) == [held, True]


# ------------------------------------------------------------------ completeness, incomplete
def _drop(st: Stimulus, keep) -> Stimulus:
    """A copy of ``st`` in which every change that ``keep(event, previous)`` refuses takes the
    previous inputs instead (CLK and samples stay)."""
    out, prev = [], None
    for e in st.events:
        inputs = e.inputs
        if prev is not None and inputs != prev.inputs and not keep(e, prev):
            inputs = prev.inputs
        e = Event(e.time_ns, e.clk, inputs, e.sample, e.expect)
        out.append(e)
        prev = e
    return Stimulus(st.pins, tuple(out), st.source + " (cut)", window=st.window)


def test_incomplete_stimuli_are_found():
    """The vector file's stimulus with the changes while CLK is high taken out: no decoy
    while high and none at the falling edge, for Q held at 0 and at 1.  The same stimulus
    with no sample while CLK is low: nothing seen after the falling edge or while CLK is low
    (the next vector, of the other result, is there while CLK is low, so a stimulus that
    samples there and makes Q rise and fall always has the last)."""
    fn = MAJ3
    gen = edge_stimulus(read_vectors(vectors_file(fn), fn), fn, GUARD)
    no_high = _drop(gen, lambda e, p: e.clk == p.clk == 0)
    assert sorted(stimulus_faults(no_high, fn)) == sorted(
        f"Q held at {q}: no inputs of the other result {w}" for q in (0, 1)
        for w in ("while CLK is high, sampled before CLK falls",
                  "at the falling CLK edge, sampled after it"))
    unseen_low = Stimulus(gen.pins, tuple(
        Event(e.time_ns, e.clk, e.inputs, e.sample and e.clk == 1) for e in gen.events),
        "no sample while CLK is low", window=GUARD)
    assert sorted(stimulus_faults(unseen_low, fn)) == sorted(
        f"Q held at {q}: no inputs of the other result {w}" for q in (0, 1)
        for w in ("at the falling CLK edge, sampled after it",
                  "while CLK is low, sampled before the next edge"))


def test_stimulus_result_counts_each_term():
    """The verdict of one run: a wrong sample, an unknown one, a window Q left, each alone."""
    st = edge_stimulus(read_vectors(vectors_file(MAJ3), MAJ3), MAJ3, GUARD)
    samples, windows = st.expected(MAJ3), st.held_windows(MAJ3)
    right = [s.expect for s in samples]

    def result(got, held):
        return StimulusResult("t", samples, got, windows, held, [None] * len(windows))
    assert result(right, [True] * len(windows)).passed
    for k in (0, len(samples) - 1):
        for bad in (1 - right[k], None):
            r = result([*right[:k], bad, *right[k + 1:]], [True] * len(windows))
            assert not r.passed and r.wrong == [samples[k]] and len(r.faults()) == 1
    r = result(right, [True] * (len(windows) - 1) + [False])
    assert not r.passed and r.wrong == [] and len(r.faults()) == 1
    with pytest.raises(StimulusError):
        result(right[:-1], [True] * len(windows))
