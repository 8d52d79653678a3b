"""Stage 1: the Verilog models hold Q between rising CLK edges, and the timed stimuli that show
it can fail.

A registered cell takes its function at the rising CLK edge and keeps it until the next one.
Every stimulus of a cell's function (``estrel.signoff.sim.stimuli``: the edge stimulus of its
vector file and the case tests/fixtures/c-model-edge/, which is ../shared/cases/c-model-edge/
as it came) changes the inputs while CLK is high and while it is low; each cell's committed
``.v`` and ``lib/estrel.v`` run it in Icarus (``model_trace``) and must give the expected Q at
every sample and keep Q still over every held window.  ngspice runs the same stimuli on the
extracted cells in test_central_cells.py (post-layout function).

Planted faults (tests/planted/*.patch, each a deliberate test bug applied to a copy of
estrel/, never to the product): the Verilog writer emitting a latch open while CLK is high, a
register that also captures on the falling edge, and a latch open while CLK is low.  Each
cell's ``.v`` and the library file written by the patched copy must fail every stimulus; the
unpatched copy's must pass.  On the case, Icarus counts 18 wrong samples for the first, 12
for the second.

The stimulus reader and the completeness check (``stimulus_faults``) are tried on garbled
and incomplete inputs.  Icarus only, no ngspice: about 10 CPU-s in all.
"""
from __future__ import annotations

import os
import shutil
from itertools import product
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import workdir
from estrel import CELLS, LIB, REPO
from estrel.cells import MAJ3, ThresholdFunction, library
from estrel.run import ToolError
from estrel.signoff.sim import (STIMULUS_FILES, read_vectors, stimuli, vector_faults,
                                vectors_file)
from estrel.signoff.stimulus import (EDGE_GUARD_NS, Q_SETTLE_NS, Event, Stimulus, StimulusError,
                                     StimulusResult, change_faults, edge_stimulus, held_over,
                                     read_stimulus, stimulus_faults)
from estrel.signoff.verilog_model import model_trace

NAMES = [c.name for c in library()]
CELL = {c.name: c for c in library()}
SHARED_CASE = REPO.parent / "shared" / "cases" / "c-model-edge"
CASE = REPO / "tests" / "fixtures" / "c-model-edge"
PLANTED = REPO / "tests" / "planted"
# the wrong models of the planted writers and the wrong samples Icarus gives on the case
# (../shared/cases/c-model-edge/README.md states the first two)
WRONG_MODELS = {"verilog_latch_open_high": 18, "verilog_both_edges": 12,
                "verilog_latch_open_low": 16}


def functions():
    return sorted({c.fn for c in library()}, key=str)


# ------------------------------------------------------------------ the case, as it came
def test_case_fixture_is_the_shared_case():
    """tests/fixtures/c-model-edge/ holds ../shared/cases/c-model-edge/ byte for byte (the
    case must lie beside the repository, as SPEC.md does)."""
    assert SHARED_CASE.is_dir(), f"no case at {SHARED_CASE}: ../shared must lie beside the repository"
    shared = sorted(p.name for p in SHARED_CASE.iterdir())
    assert shared == sorted(p.name for p in CASE.iterdir())
    for name in shared:
        assert (CASE / name).read_bytes() == (SHARED_CASE / name).read_bytes(), name


def test_every_case_file_is_listed():
    """Every stimulus file under tests/fixtures/ is run: it is listed for a function."""
    listed = {p for ps in STIMULUS_FILES.values() for p in ps}
    assert set((REPO / "tests" / "fixtures").rglob("*.csv")) == listed
    assert all(p.is_file() for p in listed)


@pytest.mark.parametrize("fn", functions(), ids=str)
def test_every_stimulus_tells_a_register_from_latches(fn):
    """Each stimulus of a library function: inputs of the other result while CLK is high,
    at the falling edge and while CLK is low, each sampled, with Q held at 0 and at 1; the
    vectors its edges capture are a complete functional check (test_vectors' rule)."""
    stims = stimuli(fn)
    assert len(stims) == 1 + len(STIMULUS_FILES.get(fn, ()))
    for st in stims:
        assert stimulus_faults(st, fn) == [], st.source
        captured = [st.levels_at(t).inputs for t in st.rising_edges()]
        assert vector_faults(captured, fn) == [], st.source
    # the vector file's edge stimulus makes every kind of change (each pin rising and
    # falling, CLK high and low, Q held at 0 and 1, to inputs of the other result)
    assert change_faults(stims[0], fn) == []


@pytest.mark.parametrize("fn,vectors", [
    (ThresholdFunction(("A", "B", "C"), (2, 1, 1), 3),
     [(0, 0, 0), (1, 1, 0), (0, 1, 1), (1, 0, 1), (1, 0, 0), (1, 1, 1), (0, 1, 0), (0, 0, 1)]),
    (ThresholdFunction(tuple("ABCDE"), (1,) * 5, 3), list(product((0, 1), repeat=5))),
], ids=["2A+B+C>=3", "maj5"])
def test_edge_stimulus_of_other_functions_is_complete(fn, vectors):
    """Functions the library will hold (SPEC.md's weighted and five-input cells): the edge
    stimulus of their vectors tells a register from latches and makes every kind of change
    the function allows (for 2A + B + C >= 3, A falling never gives a 1)."""
    st = edge_stimulus(vectors, fn)
    assert stimulus_faults(st, fn) == [] and change_faults(st, fn) == []
    if fn.weights == (2, 1, 1):
        every = change_faults(Stimulus(fn.inputs, (Event(0.0, 0, vectors[0]),
                                                   Event(2.0, 1, vectors[0]),
                                                   Event(4.0, 1, vectors[0], True)), "none"), fn)
        assert len(every) == 3 * 2 * 2 * 2 - 2 and not any(f.startswith("A never falls") and
                                                          "held at 0" in f for f in every)


def test_case_expected_column_is_the_function():
    """The case's 35 samples: its expect_Q column agrees with Q <= (A + B + C >= 2) on the
    rising edge (read_stimulus refuses a file where it does not)."""
    st = read_stimulus(CASE / "stimulus.csv", MAJ3)
    samples = st.expected(MAJ3)
    assert len(samples) == 35
    assert [s.expect for s in samples] == [e.expect for e in st.events if e.sample]
    assert {s.clk for s in samples} == {0, 1}


# ------------------------------------------------------------------ the models, as committed
@pytest.mark.parametrize("source", ["cell", "library"])
@pytest.mark.parametrize("name", NAMES)
def test_model_holds_q_between_rising_edges(name, source):
    """The committed model of the cell (its own .v, and its module in lib/estrel.v) on every
    stimulus of its function: Q right at every sample, still over every held window."""
    cell = CELL[name]
    verilog = CELLS / name / f"{name}.v" if source == "cell" else LIB / "estrel.v"
    for k, st in enumerate(stimuli(cell.fn)):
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


@pytest.mark.parametrize("patch", sorted(WRONG_MODELS))
def test_planted_wrong_model_fails_every_stimulus(patch, tmp_path):
    """A writer with a planted wrong model: every cell's .v and the library file fail every
    stimulus of the cell's function; on the case, as many wrong samples as stated."""
    models = planted_models(PLANTED / f"{patch}.patch", tmp_path)
    for name in NAMES:
        cell = CELL[name]
        for source in (name, "lib"):
            for k, st in enumerate(stimuli(cell.fn)):
                r = model_trace(models[source], name, st, cell.fn, tmp_path / f"{name}_{source}_{k}")
                assert not r.passed, (patch, name, source, st.source)
                if st.source.endswith("c-model-edge/stimulus.csv"):
                    assert len(r.wrong) == WRONG_MODELS[patch], (patch, name, source, r.faults())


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
    for k, st in enumerate(stimuli(cell.fn)):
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
    r = model_trace(bad, name, stimuli(cell.fn)[0], cell.fn, tmp_path / "run")
    assert not r.passed, f"a load on {edge} {pin} went unnoticed"


def test_model_of_a_cut_or_garbled_file_fails(tmp_path):
    """A model cut short does not compile; one whose Q is never driven gives no 0/1; a
    module of another name is no model of the cell: all errors or failures."""
    name = NAMES[0]
    cell = CELL[name]
    st = stimuli(cell.fn)[0]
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
    ("input change 0.4 ns before an edge", "within"),
    ("input change 0.4 ns after an edge", "within"),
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
        read_stimulus(p, MAJ3)


def test_guard_and_settle_turn_at_their_limits(tmp_path):
    """An input change EDGE_GUARD_NS before an edge, another EDGE_GUARD_NS after one, and a
    sample Q_SETTLE_NS after one are taken; each 0.01 ns closer to its edge, refused."""
    def stim(before: float, after: float, sample: float) -> Stimulus:
        return Stimulus(("A", "B", "C"), (
            Event(0.0, 0, (1, 1, 0)), Event(5.0, 1, (1, 1, 0)),
            Event(5.0 + after, 1, (1, 1, 1)),
            Event(5.0 + max(after, sample) + 0.5, 1, (1, 1, 1), True),
            Event(10.0, 0, (1, 1, 1)),
            Event(15.0 - before, 0, (0, 0, 0)), Event(15.0, 1, (0, 0, 0)),
            Event(15.0 + sample, 1, (0, 0, 0), True)))
    g, q = EDGE_GUARD_NS, Q_SETTLE_NS
    assert len(stim(g, g, q).expected(MAJ3)) == 2
    for args in ((g - 0.01, g, q), (g, g - 0.01, q)):
        with pytest.raises(StimulusError, match="within"):
            stim(*args)
    with pytest.raises(StimulusError, match="settles"):
        stim(g, g, q - 0.01)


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
    return Stimulus(st.pins, tuple(out), st.source + " (cut)")


def test_incomplete_stimuli_are_found():
    """The vector file's stimulus with the changes while CLK is high taken out: no decoy
    while high and none at the falling edge, for Q held at 0 and at 1.  The same stimulus
    with no sample while CLK is low: nothing seen after the falling edge or while CLK is low
    (the next vector, of the other result, is there while CLK is low, so a stimulus that
    samples there and makes Q rise and fall always has the last)."""
    fn = MAJ3
    gen = edge_stimulus(read_vectors(vectors_file(fn), fn), fn)
    no_high = _drop(gen, lambda e, p: e.clk == p.clk == 0)
    assert sorted(stimulus_faults(no_high, fn)) == sorted(
        f"Q held at {q}: no inputs of the other result {w}" for q in (0, 1)
        for w in ("while CLK is high, sampled before CLK falls",
                  "at the falling CLK edge, sampled after it"))
    unseen_low = Stimulus(gen.pins, tuple(
        Event(e.time_ns, e.clk, e.inputs, e.sample and e.clk == 1) for e in gen.events),
        "no sample while CLK is low")
    assert sorted(stimulus_faults(unseen_low, fn)) == sorted(
        f"Q held at {q}: no inputs of the other result {w}" for q in (0, 1)
        for w in ("at the falling CLK edge, sampled after it",
                  "while CLK is low, sampled before the next edge"))


def test_stimulus_result_counts_each_term():
    """The verdict of one run: a wrong sample, an unknown one, a window Q left, each alone."""
    st = edge_stimulus(read_vectors(vectors_file(MAJ3), MAJ3), MAJ3)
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
