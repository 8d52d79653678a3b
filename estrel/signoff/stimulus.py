"""Timed stimuli of a registered cell: CLK and the inputs as events in time, Q sampled at
chosen times, and what Q must be at each sample.

A registered threshold cell takes its function of the inputs present at a rising CLK edge and
holds that value until the next rising edge, whatever the inputs do in between.  A bench that
changes the inputs only while CLK is low and samples Q only while CLK is high cannot tell such
a cell from a latch transparent while CLK is high, from a latch transparent while CLK is low
or from a register that also captures on the falling edge: all four give the same Q there.
The stimuli here change the inputs while CLK is high and while it is low, to inputs of the
other result, and watch Q across both phases.

One :class:`Stimulus` drives the Verilog model in Icarus
(:func:`estrel.signoff.verilog_model.model_trace`) and the extracted netlist in ngspice
(:func:`estrel.signoff.sim.stimulus_check`); both are judged against
:meth:`Stimulus.expected`, which follows from the cell's function and edge triggering alone.

Stimuli come from a file (:func:`read_stimulus`: a CSV of events with the expected Q, such as
the case tests/fixtures/c-model-edge/stimulus.csv) or from a cell's vector file
(:func:`edge_stimulus`: each vector captured in turn, with inputs of the other result applied
while CLK is high and again while it is low).  :func:`stimulus_faults` says what keeps a
stimulus from telling an edge-triggered cell from those three wrong ones.

A stimulus is made for one cell's :class:`EdgeWindow`: around each rising edge, the time
before it (setup) and after it (hold) in which that cell's inputs must not move, so that
what the edge captures is never in doubt.  The window is the cell's own, from its committed
Liberty (:func:`liberty_window`), widened for the slow and fast corners where ngspice runs
(:func:`corner_window`): a stimulus that moves an input inside it is refused
(:class:`InsideWindow`) for that cell, and may be right for another whose hold is shorter.
The edge stimulus moves the inputs first just past the hold (:meth:`EdgeWindow.first_move_ns`),
so that a model or cell that reads its inputs again any later after the edge fails.
"""
from __future__ import annotations

import csv
import math
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path
from typing import Sequence

from ..cells import ThresholdFunction

# The slews of the timed stimuli: ngspice ramps every change over a 20-80 % slew of
# STIMULUS_SLEW_NS (estrel.signoff.sim.stimulus_check); Icarus changes levels at once (slew 0).
STIMULUS_SLEW_NS = 0.05
# The grid of the stimuli's times in Icarus (the bench's timescale, 1 ps): the edge stimulus
# moves the inputs first one step past the window's hold.
TIME_STEP_NS = 0.001
# The widening of a cell's tt 27 C Liberty window for the corners the post-layout check runs
# at (ss -40 C and ss 125 C), which have no Liberty yet: CORNER_SCALE times its hold and its
# setup.  Measured (reports/corner_holds.md: python tests/cost/corner_holds.py, every pin's
# setup and hold searched by the characterizer at the stimulus' 50 ps slews on each cell
# rebuilt and extracted, at tt 27, ss -40, ss 125, ff -40 and ff 125 C; tree of commit
# 631b0f6, 2 cores): the largest corner figure over the Liberty one is 1.109 (esmaj3pl_1's
# hold at ss -40 C: 592.0 ps against 534.0 ps), and where a Liberty figure is at most 0 (the
# window's 0) every corner's is below 0 (the largest -176.0 ps, esmaj3pl_1's setup at ff
# -40 C).  1.25 leaves 0.14 of the Liberty figure on top of the worst measured.  So that a
# cell's own figures set where its inputs first move in ngspice (with the Liberty files of
# the build reports/characterization_cost.md names: tspc 26 ps, sa 172 ps, pl 670 ps after
# the edge).
CORNER_SCALE = 1.25
# No sample within this time after a rising CLK edge, so that Q has settled: the slowest
# clock-to-Q under these stimuli (50 ps edges, 5 fF on Q) is esmaj3pl_1's, 0.83 ns at ss
# -40 C and ss 125 C (its extraction under the edge stimulus, ngspice, at commit 84da072 on
# 8 cores).
Q_SETTLE_NS = 1.0

# Where edge_stimulus places its events, in periods after the rising edge that captures a
# vector (the edge at half a period into each cycle, as the functional bench's):
#   first the first move, one time step past the cell's hold (EdgeWindow.first_move_ns):
#        a step to other inputs of the other result where one is needed (below), else the
#        decoy itself
#   0.3  inputs of the other result while CLK is high (after a step)
#   0.4  sample, CLK high
#   0.5  CLK falls
#   0.55 CLK low: a step to other inputs (of the other result where that does as much),
#        where one is needed
#   0.6  inputs of the other result again
#   0.65 sample, CLK low
#   0.7  the next vector (0.3 periods of setup: 1.2 ns at 4 ns)
#   0.95 sample, just before the next rising edge
# From the first move to CLK's fall the inputs are of the other result in every cycle, and to
# the next vector in every cycle without a step of the captured result while CLK is low (one
# the function needs for a kind of change, e.g. A rising with CLK low to a 1 of 2A+B+C >= 3,
# which has A = 1 in every 1): so a reload of Q at any time in between shows a wrong Q.
HIGH_DECOY, HIGH_SAMPLE, FALL, LOW_STEP, LOW_DECOY, LOW_SAMPLE, NEXT_VECTOR, LAST_SAMPLE = \
    0.3, 0.4, 0.5, 0.55, 0.6, 0.65, 0.7, 0.95
# the first move lies this far before the high decoy at least (two ramps of ngspice's 50 ps
# slew, 83 ps each, must not overlap)
DECOY_GAP_NS = 0.2


class StimulusError(ValueError):
    """A stimulus file or list that cannot be read or judged."""


class InsideWindow(StimulusError):
    """A stimulus that moves an input inside the cell's window around a rising CLK edge:
    not a stimulus for that cell (what the edge captures is in doubt)."""


# comparisons of times at the window's ends: the stimuli's times are on a 1 fs grid at least
_EPS_NS = 1e-6


@dataclass(frozen=True)
class EdgeWindow:
    """Around each rising CLK edge, the time before it (``setup_ns``) and after it
    (``hold_ns``) in which one cell's inputs must not move: a change at the window's ends
    is outside it, and no change may fall on the edge itself.  ``what``: whose window and
    where it comes from, for the messages of a refused stimulus."""
    setup_ns: float
    hold_ns: float
    what: str

    def __post_init__(self) -> None:
        for name, v in (("setup", self.setup_ns), ("hold", self.hold_ns)):
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
                raise StimulusError(f"{self.what}: {name} {v!r} ns is not a time >= 0")

    def inside(self, t: float, edge: float) -> bool:
        """Whether a change at ``t`` lies inside the window of the edge at ``edge``."""
        return (edge - self.setup_ns + _EPS_NS < t < edge + self.hold_ns - _EPS_NS
                or abs(t - edge) <= _EPS_NS)

    def first_move_ns(self) -> float:
        """The earliest time after an edge on the TIME_STEP_NS grid that is past the hold:
        where the edge stimulus moves the inputs first."""
        return round((math.floor(self.hold_ns / TIME_STEP_NS + 1e-9) + 1) * TIME_STEP_NS, 6)


@dataclass(frozen=True)
class Event:
    """From ``time_ns`` on, CLK is ``clk`` and the inputs ``inputs`` (0/1 in the order of the
    stimulus' pins); ``sample``: Q is read at this time; ``expect``: the Q a file states
    there (None where it states none), which :func:`read_stimulus` checks against the
    function."""
    time_ns: float
    clk: int
    inputs: tuple[int, ...]
    sample: bool = False
    expect: int | None = None


@dataclass(frozen=True)
class Sample:
    """A sampled time, what Q must be there, and the rising edge that set it."""
    index: int            # the event's index
    time_ns: float
    expect: int
    edge_ns: float        # the rising CLK edge whose inputs decide it
    clk: int              # CLK's level at the sample


@dataclass(frozen=True)
class Stimulus:
    """CLK and the inputs as events, for the cell whose :class:`EdgeWindow` is ``window``:
    no input moves inside it (else :class:`InsideWindow`)."""
    pins: tuple[str, ...]
    events: tuple[Event, ...]
    source: str = ""
    window: EdgeWindow = field(kw_only=True)

    def __post_init__(self) -> None:
        if not self.events:
            raise StimulusError(f"{self.source}: no events")
        prev = None
        for k, e in enumerate(self.events):
            where = f"{self.source}: event {k} at {e.time_ns:g} ns"
            if e.clk not in (0, 1) or any(b not in (0, 1) for b in e.inputs):
                raise StimulusError(f"{where}: levels must be 0 or 1")
            if len(e.inputs) != len(self.pins):
                raise StimulusError(f"{where}: {len(e.inputs)} inputs for pins {self.pins}")
            if prev is not None and e.time_ns <= prev.time_ns:
                raise StimulusError(f"{where}: times must increase")
            if e.sample and prev is not None and (e.clk, e.inputs) != (prev.clk, prev.inputs):
                raise StimulusError(f"{where}: a sampled event changes a level (sample "
                                    "between changes, never at one)")
            if e.sample and prev is None:
                raise StimulusError(f"{where}: a sample at the first event")
            prev = e
        if self.events[0].time_ns != 0:
            raise StimulusError(f"{self.source}: the first event must be at 0 ns")
        edges = self.rising_edges()
        changes = [self.events[k].time_ns for k in range(1, len(self.events))
                   if self.events[k].inputs != self.events[k - 1].inputs]
        w = self.window
        for t in changes:
            near = [e for e in edges if w.inside(t, e)]
            if near:
                side = (f"{t - near[0]:.4g} ns after the rising CLK edge at {near[0]:g} ns, "
                        f"inside the hold of {w.hold_ns:.4g} ns" if t > near[0] else
                        f"{near[0] - t:.4g} ns before the rising CLK edge at {near[0]:g} ns, "
                        f"inside the setup of {w.setup_ns:.4g} ns")
                raise InsideWindow(f"{self.source}: inputs change at {t:g} ns, {side}: "
                                   f"{w.what}")
        for k, e in enumerate(self.events):
            if not e.sample:
                continue
            before = [x for x in edges if x < e.time_ns]
            if before and e.time_ns - before[-1] < Q_SETTLE_NS:
                raise StimulusError(f"{self.source}: sample at {e.time_ns:g} ns, "
                                    f"{e.time_ns - before[-1]:g} ns after the rising edge at "
                                    f"{before[-1]:g} ns (Q settles within {Q_SETTLE_NS} ns)")

    @property
    def end_ns(self) -> float:
        return self.events[-1].time_ns

    def rising_edges(self) -> list[float]:
        return [self.events[k].time_ns for k in range(1, len(self.events))
                if self.events[k].clk == 1 and self.events[k - 1].clk == 0]

    def levels_at(self, t: float) -> Event:
        """The event in force at ``t`` (the last at or before it)."""
        return [e for e in self.events if e.time_ns <= t][-1]

    def expected(self, fn: ThresholdFunction) -> list[Sample]:
        """What Q must be at each sample: ``fn`` of the inputs at the last rising CLK edge
        before it (they are steady there: no input changes inside the cell's window).
        A sample before the first rising edge has no expected value: an error."""
        if tuple(fn.inputs) != tuple(self.pins):
            raise StimulusError(f"{self.source}: pins {self.pins}, the function's inputs "
                                f"{fn.inputs}")
        edges = self.rising_edges()
        out = []
        for k, e in enumerate(self.events):
            if not e.sample:
                continue
            before = [x for x in edges if x < e.time_ns]
            if not before:
                raise StimulusError(f"{self.source}: sample at {e.time_ns:g} ns before the "
                                    "first rising CLK edge (Q is not yet defined)")
            out.append(Sample(k, e.time_ns, fn(*self.levels_at(before[-1]).inputs),
                              before[-1], e.clk))
        if not out:
            raise StimulusError(f"{self.source}: no sample")
        return out

    def held_windows(self, fn: ThresholdFunction) -> list[tuple[float, float, int]]:
        """(from, to, Q) for each rising edge: Q must stay at its value from the first
        sample after the edge to the last before the next one, whatever the inputs and CLK
        do there."""
        out: dict[float, list[Sample]] = {}
        for s in self.expected(fn):
            out.setdefault(s.edge_ns, []).append(s)
        return [(ss[0].time_ns, ss[-1].time_ns, ss[0].expect) for ss in out.values()]


# ----------------------------------------------------------------------------- windows
def _around(index: Sequence[float], lo: float, hi: float) -> list[int]:
    """The indices of the table points around [lo, hi]: from the last point at or below
    ``lo`` (the first point if none) to the first at or above ``hi`` (the last if none)."""
    if not index:
        return []
    start = max([k for k, x in enumerate(index) if x <= lo + 1e-12], default=0)
    end = min([k for k, x in enumerate(index) if x >= hi - 1e-12], default=len(index) - 1)
    return list(range(start, end + 1))


def liberty_worst(cell, liberty: Path | str) -> dict[str, tuple[float, str]]:
    """{"setup" / "hold": (ns, where)}: the worst setup and the worst hold of ``cell`` (a
    :class:`estrel.cells.Cell`) in its Liberty over every input, data rising and falling,
    taken over the table points around the stimuli's slews (CLK and data from 0, Icarus'
    ideal edges, to STIMULUS_SLEW_NS, ngspice's: the committed tables' 10 and 500 ps CLK
    and 10 and 50 ps data points).  Not the whole table: its 1.5 ns data slew, which no
    stimulus uses, gives esmaj3sa_1 a hold of 831 ps where it is 88 ps at 10 ps CLK and
    50 ps data slew.  A Liberty that cannot be read, or lacks a table, is an error."""
    from ..views.libread import figures
    liberty = Path(liberty)
    if not liberty.is_file():
        raise StimulusError(f"{cell.name}: no Liberty {liberty} for its window")
    try:
        figs = figures(liberty)
    except Exception as exc:          # liberty-parser's errors are of several kinds
        raise StimulusError(f"{liberty}: not a readable Liberty ({type(exc).__name__}: "
                            f"{str(exc)[:200]})") from None
    worst: dict[str, tuple[float, str]] = {}
    for kind in ("setup", "hold"):
        for pin in cell.inputs:
            for edge in ("rise", "fall"):
                key = (cell.name, pin, "CLK", f"{kind}_rising", f"{edge}_constraint")
                if key not in figs:
                    raise StimulusError(f"{liberty}: no {kind} table of {cell.name} pin {pin} "
                                        f"(data {edge})")
                t = figs[key]
                rows = _around(t.index_1, 0.0, STIMULUS_SLEW_NS)
                cols = _around(t.index_2, 0.0, STIMULUS_SLEW_NS)
                if not rows or not cols or len(t.values) != len(t.index_1) \
                        or any(len(r) != len(t.index_2) for r in t.values):
                    raise StimulusError(f"{liberty}: the {kind} table of {cell.name} pin {pin} "
                                        f"(data {edge}) does not match its indices")
                for i in rows:
                    for j in cols:
                        v = t.values[i][j]
                        if not math.isfinite(v):
                            raise StimulusError(f"{liberty}: {kind} of {pin} is {v}")
                        if kind not in worst or v > worst[kind][0]:
                            worst[kind] = (v, f"{pin} {edge} at CLK slew {t.index_1[i]:g} ns, "
                                              f"data slew {t.index_2[j]:g} ns")
    return worst


def liberty_window(cell, liberty: Path | str) -> EdgeWindow:
    """The window of ``cell`` from its Liberty: :func:`liberty_worst`'s setup and hold, each
    taken as at least 0 (a change is never taken on the edge itself, and
    :meth:`Stimulus.expected` reads the inputs there)."""
    worst = liberty_worst(cell, liberty)
    (setup, s_at), (hold, h_at) = worst["setup"], worst["hold"]
    liberty = Path(liberty)
    return EdgeWindow(max(setup, 0.0), max(hold, 0.0),
                      f"{cell.name}'s window from {liberty.name}: hold {hold:.4g} ns "
                      f"({h_at}), setup {setup:.4g} ns ({s_at})")


def corner_window(window: EdgeWindow) -> EdgeWindow:
    """``window`` (a cell's tt 27 C Liberty window) widened for the slow and fast corners
    where the post-layout check runs, which have no Liberty: its hold and setup times
    CORNER_SCALE (see there for the measurement that sizes it)."""
    return EdgeWindow(window.setup_ns * CORNER_SCALE, window.hold_ns * CORNER_SCALE,
                      f"{window.what}, times {CORNER_SCALE:g} for the ss and ff corners")


# ----------------------------------------------------------------------------- files
def read_stimulus(path: Path | str, fn: ThresholdFunction, window: EdgeWindow) -> Stimulus:
    """A stimulus CSV for a cell of function ``fn`` and window ``window``: header
    ``time_ns,CLK,<the function's inputs in order>,expect_Q``, one row per event; the levels
    hold from that time on; ``expect_Q`` is 0, 1 or '-' (not sampled).  The expected column
    is documentation and the function the judge: a row whose ``expect_Q`` disagrees with
    :meth:`Stimulus.expected` is an error, as is a file that samples nothing; a file that
    moves an input inside the window is refused for this cell (:class:`InsideWindow`)."""
    path = Path(path)
    if not path.is_file():
        raise StimulusError(f"no stimulus file {path}")
    rows = list(csv.reader(path.read_text().splitlines()))
    want = ["time_ns", "CLK", *fn.inputs, "expect_Q"]
    if not rows or [c.strip() for c in rows[0]] != want:
        raise StimulusError(f"{path}: header {rows[0] if rows else None}, want {want}")
    events = []
    for n, row in enumerate(rows[1:], 2):
        row = [c.strip() for c in row]
        if not any(row):
            continue
        if len(row) != len(want):
            raise StimulusError(f"{path}:{n}: {len(row)} columns, want {len(want)}")
        try:
            t = float(row[0])
            clk, *bits = (int(x) for x in row[1:-1])
            exp = None if row[-1] == "-" else int(row[-1])
        except ValueError as exc:
            raise StimulusError(f"{path}:{n}: {exc}") from None
        if exp not in (None, 0, 1):
            raise StimulusError(f"{path}:{n}: expect_Q {row[-1]!r} is not 0, 1 or -")
        events.append(Event(t, clk, tuple(bits), exp is not None, exp))
    stim = Stimulus(tuple(fn.inputs), tuple(events), str(path), window=window)
    wrong = [f"{s.time_ns:g} ns: file {stim.events[s.index].expect}, {fn} gives {s.expect}"
             for s in stim.expected(fn) if stim.events[s.index].expect != s.expect]
    if wrong:
        raise StimulusError(f"{path}: expect_Q disagrees with the cell's function and edge "
                            f"triggering at {'; '.join(wrong[:4])}")
    return stim


# ----------------------------------------------------------------------------- from vectors
def _nearest(vs, to: tuple[int, ...]) -> list[tuple[int, ...]]:
    """``vs`` nearest ``to`` first (fewest inputs changed), then in counting order."""
    return sorted(vs, key=lambda u: (sum(a != b for a, b in zip(u, to)), u))


def _moves(before: tuple[int, ...], after: tuple[int, ...], clk: int, held: int,
           fn: ThresholdFunction) -> set[tuple[str, str, int, int]]:
    """The kinds of input change of ``before`` -> ``after`` with CLK at ``clk`` and Q held
    at ``held``: (pin, "rise" / "fall", clk, held) for each pin that moves, when the new
    inputs' result is not the held Q (a cell that reacts to that pin's edge between clock
    edges then shows a wrong Q)."""
    if fn(*after) == held:
        return set()
    return {(p, "rise" if b else "fall", clk, held)
            for p, a, b in zip(fn.inputs, before, after) if a != b}


def edge_stimulus(vectors: Sequence[tuple[int, ...]], fn: ThresholdFunction,
                  window: EdgeWindow, period_ns: float = 4.0) -> Stimulus:
    """Each vector captured by a rising CLK edge in turn (edges at (i + 1/2) periods, CLK
    high for half a period), and between the edges inputs of the other result: the first
    one past the cell's hold (:meth:`EdgeWindow.first_move_ns` of ``window``), a decoy while
    CLK is high (``HIGH_DECOY``), another after CLK falls (``LOW_DECOY``), then the next
    vector (which must lie outside the window's setup); Q sampled with CLK high, with CLK
    low after the second decoy, and just before the next edge, so a latch open on either
    level, a register that also captures on the falling edge, or one that loads Q again at
    any time from just past the hold to the next vector shows a wrong Q.

    Each decoy, with a step to other inputs of the other result before it where that helps
    (at the first move while CLK is high, at ``LOW_STEP`` while it is low), is chosen to
    make the most kinds of change not yet made (:func:`_moves`: each pin rising and falling,
    with CLK high and low, with Q held at 0 and at 1, to inputs of the other result; the low
    decoy counted with the next vector's change after it): no step before a step, the
    nearest decoy first among equals.  So a cell or model that reacts to one input's edge
    between clock edges fails too (:func:`change_faults`)."""
    vectors = [tuple(v) for v in vectors]
    if not vectors:
        raise StimulusError("edge_stimulus: no vectors")
    T = period_ns
    first = window.first_move_ns()
    if first > HIGH_DECOY * T - DECOY_GAP_NS:
        raise StimulusError(f"edge stimulus of period {T:g} ns: the first move {first:g} ns "
                            f"after the edge, past the hold of {window.what}, leaves less "
                            f"than {DECOY_GAP_NS} ns before the decoy at {HIGH_DECOY * T:g} ns")
    n = len(fn.inputs)
    events = [Event(0.0, 0, vectors[0])]
    covered: set[tuple[str, str, int, int]] = set()

    def at(after_edge_ns: float, i: int, clk: int, inputs, sample: bool = False) -> None:
        if events[-1].inputs != tuple(inputs) or events[-1].clk != clk or sample:
            events.append(Event(round((i + 0.5) * T + after_edge_ns, 6), clk, tuple(inputs),
                                sample))

    every = list(product((0, 1), repeat=n))

    def plan(cur, clk: int, q: int, then=None):
        """(step, decoy) from ``cur`` with CLK at ``clk`` and Q held at ``q``: the step other
        inputs (``cur`` itself: none), of the other result while CLK is high (``cur`` is
        then the captured vector: every kind of change with CLK high starts from it), the
        decoy inputs of the other result."""
        steps = [cur, *_nearest([u for u in every if u != cur and (clk == 0 or fn(*u) != q)],
                                cur)]

        def gain(step, decoy):
            out = _moves(cur, step, clk, q, fn) | _moves(step, decoy, clk, q, fn)
            return out | (_moves(decoy, then, 0, q, fn) if then is not None else set())
        # max() keeps the first of equals: no step or one of the other result first (the
        # inputs then stay of the other result to the next vector), then the nearest decoy
        return max(((st, d) for st in steps
                    for d in _nearest([u for u in every if fn(*u) != q and u != st], st)),
                   key=lambda sd: (len(gain(*sd) - covered),
                                   sd[0] == cur or fn(*sd[0]) != q)), gain

    for i, v in enumerate(vectors):
        q = fn(*v)
        nxt = vectors[i + 1] if i + 1 < len(vectors) else None
        (hstep, high), gain = plan(v, 1, q)
        covered |= gain(hstep, high)
        (lstep, low), gain = plan(high, 0, q, nxt)
        covered |= gain(lstep, low)
        at(0.0, i, 1, v)                              # the rising edge that captures v
        if hstep != v:
            at(first, i, 1, hstep)                    # just past the hold: the step ...
            at(HIGH_DECOY * T, i, 1, high)
        else:
            at(first, i, 1, high)                     # ... or the decoy itself
        at(HIGH_SAMPLE * T, i, 1, high, True)
        at(FALL * T, i, 0, high)
        at(LOW_STEP * T, i, 0, lstep)
        at(LOW_DECOY * T, i, 0, low)
        at(LOW_SAMPLE * T, i, 0, low, True)
        if nxt is not None:
            at(NEXT_VECTOR * T, i, 0, nxt)
            at(LAST_SAMPLE * T, i, 0, nxt, True)
    return Stimulus(tuple(fn.inputs), tuple(events),
                    f"edge stimulus of {len(vectors)} vectors of {fn}, period {T:g} ns, first "
                    f"move {first:g} ns after each edge", window=window)


# ----------------------------------------------------------------------------- completeness
def stimulus_faults(stim: Stimulus, fn: ThresholdFunction) -> list[str]:
    """What keeps ``stim`` from telling a register on the rising edge from each of three
    wrong cells, for Q held at 0 and at 1 (empty: nothing):

    * a latch open while CLK is high: some edge is followed, with CLK still high, by inputs
      of the other result and then a sample before CLK falls;
    * a register that also captures on the falling edge: some edge whose falling edge sees
      inputs of the other result, followed by a sample before the next rising edge;
    * a latch open while CLK is low: some edge followed, with CLK low, by inputs of the
      other result and then a sample before the next rising edge.
    """
    out = []
    samples = stim.expected(fn)
    edges = stim.rising_edges()
    found = {(kind, q): False for kind in ("high", "fall", "low") for q in (0, 1)}
    for k, e0 in enumerate(edges):
        e1 = edges[k + 1] if k + 1 < len(edges) else float("inf")
        q = fn(*stim.levels_at(e0).inputs)
        inside = [e for e in stim.events if e0 < e.time_ns < e1]
        after = [s for s in samples if e0 < s.time_ns < e1]
        fall = next((e.time_ns for e in inside if e.clk == 0), None)
        for e in inside:
            if fn(*e.inputs) == q:
                continue
            later = [s for s in after if s.time_ns > e.time_ns]
            if e.clk == 1 and any(s.clk == 1 for s in later):
                found["high", q] = True
            if e.clk == 0 and later:
                found["low", q] = True
        if fall is not None and fn(*stim.levels_at(fall).inputs) != q \
                and any(s.time_ns > fall for s in after):
            found["fall", q] = True
    what = {"high": "inputs of the other result while CLK is high, sampled before CLK falls",
            "fall": "inputs of the other result at the falling CLK edge, sampled after it",
            "low": "inputs of the other result while CLK is low, sampled before the next edge"}
    for (kind, q), ok in found.items():
        if not ok:
            out.append(f"Q held at {q}: no {what[kind]}")
    return out


def change_faults(stim: Stimulus, fn: ThresholdFunction) -> list[str]:
    """The kinds of input change (:func:`_moves`) ``stim`` never makes between two rising
    edges followed by a sample before the next one: each pin rising and falling, with CLK
    high and with CLK low, with Q held at 0 and at 1, to inputs of the other result.  A cell
    or model that reacts to one input's edge (an asynchronous load, a latch on one input)
    shows a wrong Q only under a change of its kind.  Asked of the edge stimuli made from
    vector files (:func:`edge_stimulus`), not of outside cases."""
    samples = stim.expected(fn)
    edges = stim.rising_edges()
    made: set[tuple[str, str, int, int]] = set()
    for k in range(1, len(stim.events)):
        e, prev = stim.events[k], stim.events[k - 1]
        before = [x for x in edges if x < e.time_ns]
        if e.inputs == prev.inputs or not before:
            continue
        after = [x for x in edges if x > e.time_ns]
        end = after[0] if after else float("inf")
        if not any(e.time_ns < s.time_ns < end for s in samples):
            continue
        made |= _moves(prev.inputs, e.inputs, e.clk, fn(*stim.levels_at(before[-1]).inputs), fn)
    # the kinds the function allows: some inputs of the other result have the pin at its
    # new level (for 2A + B + C >= 3, A = 0 always gives 0: A never falls to a 1)
    every = list(product((0, 1), repeat=len(fn.inputs)))
    want = [(p, d, c, q) for k, p in enumerate(fn.inputs) for d in ("rise", "fall")
            for c in (1, 0) for q in (0, 1)
            if any(u[k] == (d == "rise") and fn(*u) != q for u in every)]
    return [f"{p} never {'rises' if d == 'rise' else 'falls'} with CLK {'high' if c else 'low'} "
            f"and Q held at {q} to inputs of the other result"
            for p, d, c, q in want if (p, d, c, q) not in made]


# ----------------------------------------------------------------------------- the verdict
def held_over(windows: Sequence[tuple[float, float, int]], changes: Sequence[float]
              ) -> list[bool]:
    """Per held window (from, to, Q), whether no change of Q (its times, ns) falls after its
    first sample and up to its last: a change at the first sample itself is the edge's (Q
    had settled by then or it is wrong there), one at the last sample is inside."""
    return [not any(a < t <= b for t in changes) for a, b, _ in windows]


@dataclass
class StimulusResult:
    """Q of one run of a stimulus (a Verilog model in Icarus, or a netlist in ngspice at one
    corner and temperature) against what the stimulus says Q must be.

    ``got``: Q read at each sample (None: unknown, X in Icarus or between the bands in
    ngspice).  ``windows``: :meth:`Stimulus.held_windows`; ``held``: per window, whether Q
    stayed at its value over all of it (Icarus: no change of Q inside it; ngspice: Q inside
    its band at every time point); ``levels``: per window Q's worst level (ngspice: its lowest
    while 1, its highest while 0, in V; Icarus: None)."""
    label: str
    samples: list[Sample]
    got: list[int | None]
    windows: list[tuple[float, float, int]]
    held: list[bool]
    levels: list[float | None]
    corner: str | None = None       # ngspice runs: the corner and temperature
    temp: float | None = None

    def __post_init__(self) -> None:
        if len(self.got) != len(self.samples):
            raise StimulusError(f"{self.label}: {len(self.got)} readings for "
                                f"{len(self.samples)} samples")
        if not (len(self.held) == len(self.levels) == len(self.windows)):
            raise StimulusError(f"{self.label}: {len(self.held)} verdicts and {len(self.levels)} "
                                f"levels for {len(self.windows)} windows")

    @property
    def wrong(self) -> list[Sample]:
        """The samples where Q is not what the stimulus says."""
        return [s for s, g in zip(self.samples, self.got) if g != s.expect]

    def faults(self) -> list[str]:
        out = [f"{self.label}: Q {g if g is not None else 'unknown'} at {s.time_ns:g} ns "
               f"(CLK {s.clk}), want {s.expect} (edge at {s.edge_ns:g} ns)"
               for s, g in zip(self.samples, self.got) if g != s.expect]
        out += [f"{self.label}: Q left {q} between {a:g} and {b:g} ns"
                + (f" (worst {v:.3f} V)" if v is not None else "")
                for (a, b, q), ok, v in zip(self.windows, self.held, self.levels) if not ok]
        return out

    @property
    def passed(self) -> bool:
        return not self.faults()
