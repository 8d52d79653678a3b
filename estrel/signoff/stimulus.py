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
"""
from __future__ import annotations

import csv
from dataclasses import dataclass
from itertools import product
from pathlib import Path
from typing import Sequence

from ..cells import ThresholdFunction

# No input changes within this time of a rising CLK edge (either side), so that what an edge
# captures is never in doubt: the library's largest hold is esmaj3pl_1's (0.45 ns in its tt
# 27 C Liberty at 10 ps slews; its pulse is 0.31 ns at ss against 0.22 ns at ff 125 C, its
# datasheet), and the post-layout check passes at ss -40 C and ss 125 C with the edge
# stimulus' first change 0.8 ns after the edge.
EDGE_GUARD_NS = 0.75
# No sample within this time after a rising CLK edge, so that Q has settled: the slowest
# clock-to-Q under these stimuli (50 ps edges, 5 fF on Q) is esmaj3pl_1's, 0.83 ns at ss
# -40 C and ss 125 C (its extraction under the edge stimulus, ngspice, at commit 84da072 on
# 8 cores).
Q_SETTLE_NS = 1.0

# Where edge_stimulus places its events, in periods after the rising edge that captures a
# vector (the edge at half a period into each cycle, as the functional bench's):
#   0.2  CLK high: a step to other inputs, where one is needed (below); 0.8 ns after the
#        edge at 4 ns, past every hold (see EDGE_GUARD_NS)
#   0.3  inputs of the other result while CLK is high
#   0.4  sample, CLK high
#   0.5  CLK falls
#   0.55 CLK low: a step to other inputs, where one is needed
#   0.6  inputs of the other result again
#   0.65 sample, CLK low
#   0.7  the next vector (0.3 periods of setup: 1.2 ns at 4 ns)
#   0.95 sample, just before the next rising edge
HIGH_STEP, HIGH_DECOY, HIGH_SAMPLE, FALL, LOW_STEP, LOW_DECOY, LOW_SAMPLE, NEXT_VECTOR, \
    LAST_SAMPLE = 0.2, 0.3, 0.4, 0.5, 0.55, 0.6, 0.65, 0.7, 0.95


class StimulusError(ValueError):
    """A stimulus file or list that cannot be read or judged."""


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
    pins: tuple[str, ...]
    events: tuple[Event, ...]
    source: str = ""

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
        for t in changes:
            near = [e for e in edges if abs(t - e) < EDGE_GUARD_NS]
            if near:
                raise StimulusError(f"{self.source}: inputs change at {t:g} ns, within "
                                    f"{EDGE_GUARD_NS} ns of the rising CLK edge at {near[0]:g} ns")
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
        before it (they are steady there: no input changes within EDGE_GUARD_NS of an edge).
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


# ----------------------------------------------------------------------------- files
def read_stimulus(path: Path | str, fn: ThresholdFunction) -> Stimulus:
    """A stimulus CSV: header ``time_ns,CLK,<the function's inputs in order>,expect_Q``, one
    row per event; the levels hold from that time on; ``expect_Q`` is 0, 1 or '-' (not
    sampled).  The expected column is documentation and the function the judge: a row whose
    ``expect_Q`` disagrees with :meth:`Stimulus.expected` is an error, as is a file that
    samples nothing."""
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
    stim = Stimulus(tuple(fn.inputs), tuple(events), str(path))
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
                  period_ns: float = 4.0) -> Stimulus:
    """Each vector captured by a rising CLK edge in turn (edges at (i + 1/2) periods, CLK
    high for half a period), and between the edges inputs of the other result: a decoy
    while CLK is high (``HIGH_DECOY``), another after CLK falls (``LOW_DECOY``), then the
    next vector; Q sampled with CLK high, with CLK low after the second decoy, and just
    before the next edge, so a latch open on either level or a register that also captures
    on the falling edge shows a wrong Q after every edge.

    Each decoy, with a step to other inputs before it where that helps (``HIGH_STEP``,
    ``LOW_STEP``), is chosen to make the most kinds of change not yet made
    (:func:`_moves`: each pin rising and falling, with CLK high and low, with Q held at 0
    and at 1, to inputs of the other result; the low decoy counted with the next vector's
    change after it): no step before a step, the nearest decoy first among equals.  So a
    cell or model that reacts to one input's edge between clock edges fails too
    (:func:`change_faults`)."""
    vectors = [tuple(v) for v in vectors]
    if not vectors:
        raise StimulusError("edge_stimulus: no vectors")
    T = period_ns
    n = len(fn.inputs)
    events = [Event(0.0, 0, vectors[0])]
    covered: set[tuple[str, str, int, int]] = set()

    def at(frac: float, i: int, clk: int, inputs, sample: bool = False) -> None:
        if events[-1].inputs != tuple(inputs) or events[-1].clk != clk or sample:
            events.append(Event(round((i + 0.5 + frac) * T, 6), clk, tuple(inputs), sample))

    every = list(product((0, 1), repeat=n))

    def plan(cur, clk: int, q: int, then=None):
        """(step, decoy) from ``cur`` with CLK at ``clk`` and Q held at ``q``: the step any
        inputs (``cur`` itself: none), the decoy inputs of the other result."""
        steps = [cur, *_nearest([u for u in every if u != cur], cur)]

        def gain(step, decoy):
            out = _moves(cur, step, clk, q, fn) | _moves(step, decoy, clk, q, fn)
            return out | (_moves(decoy, then, 0, q, fn) if then is not None else set())
        # max() keeps the first of equals: no step first, then the nearest decoy
        return max(((st, d) for st in steps
                    for d in _nearest([u for u in every if fn(*u) != q and u != st], st)),
                   key=lambda sd: len(gain(*sd) - covered)), gain

    for i, v in enumerate(vectors):
        q = fn(*v)
        nxt = vectors[i + 1] if i + 1 < len(vectors) else None
        (hstep, high), gain = plan(v, 1, q)
        covered |= gain(hstep, high)
        (lstep, low), gain = plan(high, 0, q, nxt)
        covered |= gain(lstep, low)
        at(0.0, i, 1, v)                              # the rising edge that captures v
        at(HIGH_STEP, i, 1, hstep)
        at(HIGH_DECOY, i, 1, high)
        at(HIGH_SAMPLE, i, 1, high, True)
        at(FALL, i, 0, high)
        at(LOW_STEP, i, 0, lstep)
        at(LOW_DECOY, i, 0, low)
        at(LOW_SAMPLE, i, 0, low, True)
        if nxt is not None:
            at(NEXT_VECTOR, i, 0, nxt)
            at(LAST_SAMPLE, i, 0, nxt, True)
    return Stimulus(tuple(fn.inputs), tuple(events),
                    f"edge stimulus of {len(vectors)} vectors of {fn}, period {T:g} ns")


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
