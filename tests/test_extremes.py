"""Stage 1: every worst, least or greatest value that is judged, reported or written to
Liberty, picked right on unequal inputs in both orders (a min where a max belongs fails).

Each test below feeds a reduction unequal values, then the same values in the other order
(reversed, or the extreme moved from first to last), and asserts the extreme and which
item set it.  No ngspice: the benches are given a stand-in session (or the bench call they
reduce over is replaced), so the reduction itself runs as in a real run; the one tool run
is tclsh on block/sta.tcl's ``worst`` proc.  Every min/max (and <=/>= of a named edge)
listed below was swapped in turn in a scratch edit of the worktree, restored after, and
this file then failed (runs outside CI, while this file was written; CI runs it unswapped).

The reductions (file:function; what it picks and why; the test that covers it):

Sign-off and views (estrel/)

| reduction | picks | covered by |
|---|---|---|
| signoff/characterize.py:Bench.clk_to_q_worst | max Q-rise and max Q-fall delay over inputs x sensitizing assignments (slowest is worst), each with its own run's transition | test_clock_to_q_is_the_slowest_run |
| signoff/characterize.py:Bench.pin_cap | max rise and max fall charge over states, ``worst`` = max(rise, fall) (more load is worse) | test_pin_capacitance_is_the_largest_state |
| signoff/characterize.py:Bench.energy | clock-only cycle: max over vectors (all, Q = 0, Q = 1); toggling: max internal energy over inputs x assignments; Liberty powers from those | test_energy_is_the_largest_vector_and_input |
| signoff/constraint.py:search_point | setup and hold: the largest value over the assignments (a later data edge/longer hold is worse) | test_constraint_search.py::test_worst_assignment_whichever_comes_first (setup, both orders, both first); test_hold_takes_the_largest_assignment (hold) |
| signoff/constraint.py:_Seen.ends | least passing offset, greatest failing offset below it (the bracket) | test_bracket_ends_are_least_pass_greatest_fail |
| signoff/sim.py:FunctionalBench.run | per vector min(Q) when Q should be 1, max(Q) when 0; ``min_high`` = min, ``max_low`` = max over vectors (the swing gate) | test_functional_swing_is_the_worst_vector |
| signoff/sim.py:stimulus_check | per held window of a timed stimulus, Q's min (ngspice meas) while it must be 1, max while 0 (the post-layout band) | test_stimulus_window_level_is_the_worst_point |
| signoff/sense_amp.py:sense_swing | fallen node's highest end level, other node's lowest end level and lowest dip | test_sense_swing_is_the_worst_vector |
| signoff/sense_amp.py:tie_margin | the largest handicap that still passes (bisection's passing end) | test_tie_margin_is_the_passing_end |
| signoff/pulsed_latch.py:write_time | the largest write time over the input vectors (the slowest vector must be written) | test_write_time_is_the_slowest_vector |
| signoff/pulsed_latch.py:pulse_window (narrowest_pulse, widest_pulse) | narrowest pulse of the edges at ss (write side), widest at ff (hold side) | test_pulse_window_takes_narrowest_slow_widest_fast |
| signoff/pulsed_latch.py:PulseWindow.write_margin | the smaller of the two slow corners' margins | test_pulsed_latch.py::test_proof_turns_at_zero_margin (cold/hot each at zero with the other 5 ps); test_write_margin_is_the_smaller |
| signoff/pulsed_latch.py:hold_budget | fastest clock-to-Q over the drivers and their two edges (min: a faster driver races sooner) | test_hold_budget_is_the_fastest_edge |
| signoff/pulsed_latch.py:fastest_clock_to_q | a driver's clock-to-Q: the fastest Q rise and Q fall over its inputs and sensitizing assignments (it was the first input's first assignment only until this test) | test_driver_clock_to_q_is_the_fastest_input |
| pending.py:_pulse_window | the worse (smaller) of the two printed write margins | test_pending_window_takes_the_worse_corner |
| views/liberty.py:_cell | max_transition = the largest CLK or data slew of the tables; max_capacitance = the largest load | test_liberty_limits_are_the_largest_index |
| views/liberty.py:_input_pin_body | capacitance = pin_cap "worst" (Bench.pin_cap's max) | test_pin_capacitance_is_the_largest_state |
| views/datasheet.py:_rows | clock-to-Q rows at the smallest CLK slew of the table | test_datasheet_delay_rows_at_the_smallest_clk_slew |
| block/flow.py:apply_sta | Estrel setup / hold slack = min over the cell types (worst slack) | test_block_estrel_slack_is_the_least |
| block/report.py:derate_rows | worst stage deviation of each derate path = max over its stages of abs(derated - plain x derate) (reported in reports/block.md) | test_block_report_stage_deviation_is_the_largest |
| block/sta.tcl:worst | per cell type, min slack over its pins (pins without a number skipped) | test_sta_tcl_worst_is_the_least_slack |

Independent bench (tests/independent/ and the stage-1/3 tests that judge with it)

| reduction | picks | covered by |
|---|---|---|
| independent/__init__.py:Measured.worst_edge, worst_slew | slowest delay / largest slew over the walk's edges of one Q direction | test_independent_walk_takes_the_slowest_edge |
| independent/__init__.py:Measured.cap | max rise, max fall over states, worst = max | test_independent_cap_is_the_largest_state |
| independent/pl.py:write_time | per vector the shortest passing d (min), then the slowest vector (max) | test_independent_write_time_shortest_pass_slowest_vector |
| independent/pl.py:ClockToQ.fastest, edge | the faster of Q rise / Q fall and its name | test_independent_clock_to_q_fastest_edge |
| independent/pl.py:fastest_of | a driver's fastest Q rise and Q fall over its inputs and assignments | test_independent_driver_is_its_fastest_input |
| independent/sa.py:sense_levels | fallen node: max end level; other: min end level and min dip (through worst_levels) | test_independent_sense_levels_are_the_worst |
| test_pl_independent.py:Bench.budget | the fastest driver's faster edge | test_independent_budget_is_the_fastest_driver |
| test_independent_bench.py:measured_figure | energy rows: max over toggling inputs, over Q = 0 / Q = 1 / all vectors; capacitance and clock-to-Q through Measured | test_independent_energy_rows_are_the_largest |
| test_independent_bench.py:near_worst | the cases within the energy tolerance of the largest | test_independent_near_worst_is_near_the_largest |
| test_independent_bench.py:power_findings, opensta_power_findings | Liberty / OpenSTA power judged against the largest clock-only cycle and toggling input | test_independent_power_is_judged_against_the_largest |
| test_pl_independent.py:Window.narrowest, widest | narrowest edge at each slow corner, widest at ff 125 C | test_independent_window_narrowest_slow_widest_fast |
| independent/sa.py:worst_levels (test_central_cells' sense levels over corners) | fallen: max; other: min end, min dip | test_independent_worst_levels_over_corners |

test_pulsed_latch.py's damaged chains take their pulses through the same narrowest_pulse /
widest_pulse as pulse_window.  Compared, not
reduced: test_block.py checks estrel_setup / estrel_hold against min over cell_timing on the
routed block; test_characterize_selftest.py checks static_worst_cycle = max(low, high).

Not reductions of a figure (left alone): run sizing, where the larger value gives the longer
window (characterize.py d_guess and plan_period, constraint.py's windows, the independent
bench's timings); the allowances max(relative, floor) of
independent/judge.py:Tolerance.allowed (tried in both regimes by
test_independent_bench.py::test_tolerance_turns_at_its_limit), committed.py:number_tolerance
(test_committed_views.py::test_number_tolerance_at_its_limits) and views/libcheck.py
_Tolerance.allowed (test_liberty_whole.py's inside_* moves and
test_time_floor_is_what_passes_a_small_time); the search's inner steps (constraint.py
boundary, warm_guess); sorted() used for stable messages; views/verilog.py's specify point
(the first index, which is the smallest because the tables are written ascending); OpenSTA's
own worst_slack (wns) and the setup max / hold min check types of independent/sta.py
(OpenSTA's analysis, not ours).
"""
from __future__ import annotations

import re
import subprocess
from itertools import product
from pathlib import Path
from types import SimpleNamespace

import pytest

from estrel.cells import MAJ3, library
from estrel.signoff import pulsed_latch as PLS
from estrel.signoff import sense_amp as SA
from estrel.signoff.characterize import Bench, CellChar, CharConfig, Table
from estrel.signoff.sim import VDD, FunctionalBench, FunctionalResult, VectorResult

PS, FF, FJ = 1e-12, 1e-15, 1e-15
TSPC = next(c for c in library() if c.name == "esmaj3tspc_1")
# every input vector of the majority in product order, and the same reversed
VECTORS = list(product((0, 1), repeat=3))
# every (input, sorted sensitizing assignment) of the majority, in Bench.clk_to_q_runs' order
RUN_KEYS = [(p, tuple(sorted(lv.items()))) for p in MAJ3.inputs for lv in MAJ3.sensitizations(p)]


def near(x, rel: float = 1e-9):
    """Equal within ``rel`` and no absolute floor (pytest's 1e-12 would pass any two fF)."""
    return pytest.approx(x, rel=rel, abs=0)


def spread(n: int, base: float, step: float) -> list[float]:
    """n unequal values, the largest last (base + k step)."""
    return [base + k * step for k in range(n)]


class StandIn:
    """A session that accepts every stimulus call and answers ``meas`` from ``answer``."""

    def __init__(self, answer=None):
        self.answer = answer
        self.logpath = Path("stand-in.log")
        self.ntran = 0

    def meas(self, specs, required=(), what=""):     # answers every measure: none fails
        return self.answer(specs)

    def __getattr__(self, name):
        return lambda *args, **kw: None


def bare_bench(answer=None) -> Bench:
    """A characterization Bench of the majority without ngspice: its session a StandIn."""
    b = object.__new__(Bench)
    b.fn, b.cfg, b.lead = MAJ3, CharConfig(), MAJ3.inputs[0]
    b.s = StandIn(answer)
    return b


def runs_bench(runs) -> Bench:
    """bare_bench whose clock-to-Q through (pin, assignment) answers
    ``runs[(pin, sorted assignment)]`` and whose table period is fixed (no probe run);
    clk_to_q_runs and what reduces over it stay real."""
    b = bare_bench()
    b.clk_to_q = lambda slew, load, period, pin, levels: runs[(pin, tuple(sorted(levels.items())))]
    b.plan_period = lambda: 2e-9
    return b


# ------------------------------------------------------------------ characterization
@pytest.mark.parametrize("reverse", [False, True], ids=["largest last", "largest first"])
def test_clock_to_q_is_the_slowest_run(reverse):
    """The slowest Q rise and the slowest Q fall come from different runs; each keeps its own
    run's transition."""
    keys = RUN_KEYS
    n = len(keys)
    rises = spread(n, 100 * PS, 3 * PS)
    falls = spread(n, 120 * PS, 2 * PS)[::-1]      # the slowest fall where the rise is fastest
    if reverse:
        rises, falls = rises[::-1], falls[::-1]
    runs = {k: (rises[i], falls[i], 10 * PS + i * PS, 50 * PS + i * PS) for i, k in enumerate(keys)}
    dr, df, sr, sf = runs_bench(runs).clk_to_q_worst(10 * PS, 1 * FF, 2e-9)
    ir, jf = rises.index(max(rises)), falls.index(max(falls))
    assert ir != jf
    assert (dr, df) == (max(rises), max(falls))
    assert (sr, sf) == (runs[keys[ir]][2], runs[keys[jf]][3])


def cap_answers(values: list[tuple[float, float]]):
    """meas answers of pin_cap: (rise, fall) charge / VDD per state, in run order."""
    it = iter(values)

    def answer(specs):
        r, f = next(it)
        return {"qr": -r * VDD, "qf": f * VDD}    # the source delivers: negative current
    return answer


@pytest.mark.parametrize("pin", ["A", "CLK"])
@pytest.mark.parametrize("reverse", [False, True], ids=["largest last", "largest first"])
@pytest.mark.parametrize("bigger", ["rise", "fall"])
def test_pin_capacitance_is_the_largest_state(pin, reverse, bigger):
    """Rise and fall are the largest over the states (the largest rise and the largest fall
    in different states); worst the larger of the two, with either side bigger.  The Liberty
    writer puts worst, rise and fall on the pin as given."""
    n = 8                          # A: CLK low/high x B, C; CLK: every vector of A, B, C
    rise = spread(n, 1.0 * FF, 0.1 * FF)
    fall = spread(n, 1.2 * FF, 0.05 * FF)[::-1]
    if bigger == "fall":
        fall = [x + 1 * FF for x in fall]
    if reverse:
        rise, fall = rise[::-1], fall[::-1]
    b = bare_bench(cap_answers(list(zip(rise, fall))))
    got = b.pin_cap(pin, 20 * PS, 0.1e-9)
    assert len(got["states"]) == n
    assert got["rise"] == near(max(rise))
    assert got["fall"] == near(max(fall))
    want = max(max(rise), max(fall))
    assert got["worst"] == near(want)
    assert got["worst"] == got[bigger]


def energy_answers(pairs: list[tuple[float, float]]):
    """meas answers of energy(): each cycle measured (one window edge e: names r<e>, f<e>)
    takes the next (CLK-rise part, CLK-fall part) in J, in run order, cycles of one run in
    time order."""
    it = iter(pairs)

    def answer(specs):
        names = [s.split()[0] for s in specs]
        out = {}
        for e in sorted({int(n[1:-1]) for n in names}):
            r, f = next(it)
            out.update({f"r{e}p": -r / VDD, f"r{e}b": 0.0, f"f{e}p": -f / VDD, f"f{e}b": 0.0})
        return {n: out[n] for n in names}
    return answer


@pytest.mark.parametrize("reverse", [False, True], ids=["largest last", "largest first"])
def test_energy_is_the_largest_vector_and_input(reverse):
    """Clock-only: the worst vector overall, with Q = 0 and with Q = 1, are the largest
    cycles; toggling: the input and assignment with the largest internal energy; the Liberty
    powers are taken from those two."""
    statics = [(10 * FJ + k * FJ, 5 * FJ + 0.5 * k * FJ) for k in range(8)]   # rise, fall part
    toggles = []                   # (Q-rise cycle, Q-fall cycle) per input and assignment
    for k in range(6):
        toggles.append((40 * FJ + 3 * k * FJ, 30 * FJ + 2 * k * FJ))
    if reverse:
        statics, toggles = statics[::-1], toggles[::-1]
    pairs = list(statics)
    for r, f in toggles:           # each toggling run: the Q-rise cycle, then the Q-fall one
        pairs += [(r / 2, r / 2), (f / 2, f / 2)]
    b = bare_bench(energy_answers(pairs))
    e = b.energy(2e-9)
    bits = ["".join(map(str, v)) for v in VECTORS]
    total = {k: sum(v) for k, v in zip(bits, statics)}
    worst = max(total, key=total.get)
    low = max((k for k in total if not MAJ3(*map(int, k))), key=total.get)
    high = max((k for k in total if MAJ3(*map(int, k))), key=total.get)
    assert (e["static_worst_vector"], e["static_low_vector"], e["static_high_vector"]) == (worst, low, high)
    assert e["static_worst_cycle"] == near(total[worst])
    assert e["static_low_cycle"] == near(total[low])
    assert e["static_high_cycle"] == near(total[high])
    assert low != high and total[low] != total[high]
    assert (e["static_clk_rise"], e["static_clk_fall"]) == near(statics[bits.index(worst)])
    cl = e["load"] * VDD ** 2
    labels = list(e["toggle_by_pin"])
    internal = [(r + f - cl) / 2 for r, f in toggles]
    top = internal.index(max(internal))
    assert e["toggle_pin"] == labels[top]
    assert e["toggle_internal_cycle"] == near(max(internal))
    assert e["q_rise_internal"] == near(toggles[top][0] - cl - total[worst])
    assert e["q_fall_internal"] == near(toggles[top][1] - total[worst])


# ------------------------------------------------------------------ setup / hold search
@pytest.mark.parametrize("bounds", [(30 * PS, 50 * PS), (50 * PS, 30 * PS)],
                         ids=["second worst", "first worst"])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["0 first", "1 first"])
def test_hold_takes_the_largest_assignment(bounds, order):
    """The hold arc as the setup arc of test_constraint_search: the larger boundary wins,
    whichever assignment holds it and whichever is tried first."""
    from test_constraint_search import GUARD, GRID, PT, RES, FakeBench
    from estrel.signoff.constraint import Arc, SearchPlan, Warm, search_point
    found = search_point(FakeBench(bounds), Arc("A", "hold", False), PT, order, SearchPlan(),
                         Warm(short={k: (40 * PS, 2 * PS) for k in range(2)}))
    assert found.worst == bounds.index(max(bounds))
    assert max(bounds) + GUARD - GRID <= found.value <= max(bounds) + GUARD + RES + GRID


@pytest.mark.parametrize("reverse", [False, True])
def test_bracket_ends_are_least_pass_greatest_fail(reverse):
    """The bracket: the least passing offset, and the greatest failing one below it (a
    failure above the least pass is not an end)."""
    from estrel.signoff.constraint import Run, _Seen
    runs = [Run(x * PS, True, None, True, 0.0, ok) for x, ok in
            ((-20, False), (-10, False), (5, True), (12, True), (30, False), (40, True))]
    seen = _Seen(lambda v: None, -1e-9, 1e-9, 10, runs[::-1] if reverse else runs)
    assert seen.ends() == (5 * PS, -10 * PS)


# ------------------------------------------------------------------ functional and sense nodes
def functional_bench(qmin: list[float], qmax: list[float], probes=()) -> FunctionalBench:
    fb = object.__new__(FunctionalBench)
    fb.vectors, fb.fn, fb.corner, fb.period, fb.probes = list(VECTORS), MAJ3, "tt", 4e-9, tuple(probes)
    fb.highs, fb.handicap = [VDD] * len(VECTORS), None
    fb.windows = [(i * 4e-9, (i + 1) * 4e-9) for i in range(len(VECTORS))]
    fb.tstop, fb.r = 40e-9, 50 * PS
    fb.s = StandIn(lambda specs: {**{f"qmin{i}": v for i, v in enumerate(qmin)},
                                  **{f"qmax{i}": v for i, v in enumerate(qmax)}})
    return fb


@pytest.mark.parametrize("reverse", [False, True], ids=["worst last", "worst first"])
def test_functional_swing_is_the_worst_vector(reverse):
    """Each vector's level is Q's min while Q should be 1 and its max while 0; the result's
    min_high is the lowest such level, max_low the highest."""
    want = [MAJ3(*v) for v in VECTORS]
    # Q right at every vector, the levels unequal; min and max of one window apart
    qmin = [1.70 - 0.01 * k if w else 0.00 + 0.001 * k for k, w in enumerate(want)]
    qmax = [1.80 - 0.001 * k if w else 0.05 + 0.01 * k for k, w in enumerate(want)]
    if reverse:
        # the same levels, the extremes moved to the other vectors of each result
        ones = [k for k, w in enumerate(want) if w]
        zeros = [k for k, w in enumerate(want) if not w]
        for group, arr in ((ones, qmin), (zeros, qmax), (ones, qmax), (zeros, qmin)):
            vals = [arr[k] for k in group][::-1]
            for k, v in zip(group, vals):
                arr[k] = v
    res = functional_bench(qmin, qmax).run(27)
    assert res.passed
    assert [v.level for v in res.vectors] == [qmin[k] if w else qmax[k] for k, w in enumerate(want)]
    assert res.min_high == min(qmin[k] for k, w in enumerate(want) if w)
    assert res.max_low == max(qmax[k] for k, w in enumerate(want) if not w)


class StandInSession(StandIn):
    """A StandIn opened as ``Session(folder, deck, name)`` in a ``with`` block."""

    def __init__(self, answer, *args):
        super().__init__(answer)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False


@pytest.mark.parametrize("reverse", [False, True], ids=["excursion last", "excursion first"])
def test_stimulus_window_level_is_the_worst_point(monkeypatch, reverse):
    """A held window's level is Q's lowest point while Q must be 1 and its highest while 0
    (ngspice's min / max over the window, asked for by the window's Q): each window holds
    the rail and one point 0.3 V out of the band, in either order, so a swapped min and max
    reads the rail and passes where the window must fail."""
    from estrel.signoff import sim as SIM
    from estrel.signoff.stimulus import EdgeWindow, edge_stimulus
    st = edge_stimulus(list(VECTORS), MAJ3, EdgeWindow(0.5, 0.5, "a window of 0.5 ns"))
    samples, windows = st.expected(MAJ3), st.held_windows(MAJ3)

    def answer(specs):
        out = {}
        for spec in specs:
            name, kind = spec.split()[:2]
            if name.startswith("qs"):
                out[name] = VDD * samples[int(name[2:])].expect
                continue
            q = windows[int(name[2:])][2]
            points = [VDD * q, VDD * q + (-0.3 if q else 0.3)]
            points = points[::-1] if reverse else points
            out[name] = {"min": min, "max": max}[kind](points)
        return out
    monkeypatch.setattr(SIM, "Session", lambda *a: StandInSession(answer, *a))
    dut = SIM.Dut(Path("stand-in.spice"), "stand_in",
                  (*MAJ3.inputs, "CLK", "Q", "VPWR", "VGND", "VPB", "VNB"))
    r = SIM.stimulus_check(dut, "tt", (27,), st, MAJ3)[0]
    assert r.wrong == [] and r.held == [False] * len(windows)
    assert r.levels == [near(VDD - 0.3) if q else near(0.3) for _, _, q in windows]


def swing_result(levels: list[tuple[float, float, float]], expected: list[int]) -> FunctionalResult:
    """A result whose vector k has the fallen node's end level, the other node's end level
    and its dip from ``levels[k]``; the node that fell is SNL when Q = 1."""
    vres = []
    for k, ((fallen, held, dip), q) in enumerate(zip(levels, expected)):
        down, up = ("SNL", "SNR") if q else ("SNR", "SNL")
        vres.append(VectorResult(k, (0,) * 3, q, q, VDD * q, True, VDD,
                                 {down: fallen, up: held}, {down: 0.0, up: dip}))
    return FunctionalResult("tt", 27, vres, None, None)


@pytest.mark.parametrize("reverse", [False, True], ids=["worst last", "worst first"])
def test_sense_swing_is_the_worst_vector(reverse):
    """The fallen node's highest end level, the other node's lowest end level and lowest
    dip, over every vector of every result, with Q = 1 and Q = 0 both among them."""
    levels = [(0.01 * k, 1.79 - 0.02 * k, 1.5 - 0.05 * k) for k in range(6)]
    expected = [1, 0, 1, 0, 0, 1]
    if reverse:
        levels = levels[::-1]
    results = [swing_result(levels[:3], expected[:3]), swing_result(levels[3:], expected[3:])]
    sw = SA.sense_swing(results)
    assert sw == SA.Swing(max(l[0] for l in levels), min(l[1] for l in levels),
                          min(l[2] for l in levels))


class TieStandIn:
    """tie_bench's stand-in: a run at handicap d passes when ``passes(d)``; each d tried is
    appended to ``tried``."""

    def __init__(self, passes, tried=None):
        self.passes, self.tried = passes, [] if tried is None else tried

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def run(self, temp, d):
        self.tried.append(d)
        return SimpleNamespace(passed=self.passes(d))


@pytest.mark.parametrize("margin", [-0.2, 0.13, 0.45])
def test_tie_margin_is_the_passing_end(margin, monkeypatch):
    """The largest handicap every tie vector survives: the bisection's passing end, within
    one step below the true margin (the failing end would lie above it)."""
    tried = []
    monkeypatch.setattr(SA, "tie_bench", lambda *a, **kw: TieStandIn(lambda d: d <= margin, tried))
    got = SA.tie_margin(None, MAJ3, "T")
    step = (SA.MARGIN_RANGE[1] - SA.MARGIN_RANGE[0]) / 2 ** SA.MARGIN_STEPS
    assert margin - step <= got <= margin
    assert got in tried


def test_tie_margin_at_the_bracket_ends(monkeypatch):
    for passes, want in ((lambda d: True, SA.MARGIN_RANGE[1]), (lambda d: False, SA.MARGIN_RANGE[0])):
        monkeypatch.setattr(SA, "tie_bench", lambda *a, passes=passes, **kw: TieStandIn(passes))
        assert SA.tie_margin(None, MAJ3, "T-1") == want


# ------------------------------------------------------------------ pulse window
def write_session(thresholds: dict[tuple[int, ...], float]):
    """A stand-in for the write-time session: vector bits from the input sources, PB's width
    from vpbw; the latch is written when PB is at least the vector's threshold wide, and P
    is 5 ps wider than PB."""
    class Session(StandIn):
        def __init__(self, folder, deck, name):
            super().__init__()
            self.bits: dict[str, int] = {}
            self.width = 0.0

        def alter_pulse(self, name, v1, v2, td, tr, tf, pw, per):
            if name == "vpbw":
                self.width = pw + tr
            else:
                self.bits[name[1:]] = int(round(v2 / VDD))

        def meas(self, specs, required=(), what=""):     # answers every measure: none fails
            bits = tuple(self.bits[p.lower()] for p in MAJ3.inputs)
            q = MAJ3(*bits) if self.width >= thresholds[bits] else 1 - MAJ3(*bits)
            return {"q": VDD * q, "pw": self.width + 5 * PS}
    return Session


@pytest.mark.parametrize("reverse", [False, True], ids=["slowest last", "slowest first"])
def test_write_time_is_the_slowest_vector(reverse, monkeypatch, tmp_path):
    """The write time is the largest over the vectors of each vector's shortest writing pulse
    (P's width there), and names that vector."""
    need = spread(8, 100 * PS, 15 * PS)
    if reverse:
        need = need[::-1]
    thresholds = dict(zip(VECTORS, need))
    monkeypatch.setattr(PLS, "Session", write_session(thresholds))
    monkeypatch.setattr(PLS, "nand_removed", lambda net, sub, out: out)
    monkeypatch.setattr(PLS, "subckt_ports", lambda net, sub: ["A", "B", "C", "CLK", "PB", "Q"])
    monkeypatch.setattr(PLS, "deck_header", lambda *a: "")
    dut = SimpleNamespace(netlist=tmp_path / "x.spice", subckt="x")
    width, vector = PLS.write_time(dut, MAJ3, "ss", -40, tmp_path)
    slowest = max(thresholds, key=thresholds.get)
    step = (PLS.WRITE_RANGE[1] - PLS.WRITE_RANGE[0]) / 2 ** PLS.WRITE_STEPS
    assert vector == "".join(map(str, slowest))
    assert thresholds[slowest] + 5 * PS <= width <= thresholds[slowest] + 5 * PS + step


@pytest.mark.parametrize("reverse", [False, True], ids=["extreme last", "extreme first"])
def test_pulse_window_takes_narrowest_slow_widest_fast(reverse, monkeypatch, tmp_path):
    """At ss the narrowest of the edges' pulses (against the write time), at ff the widest
    (against the hold budget)."""
    pulses = {("ss", -40.0): [210 * PS, 200 * PS, 205 * PS, 215 * PS],
              ("ss", 125.0): [190 * PS, 195 * PS, 185 * PS, 199 * PS],
              ("ff", 125.0): [90 * PS, 97 * PS, 93 * PS, 91 * PS]}
    if reverse:
        pulses = {k: v[::-1] for k, v in pulses.items()}
    monkeypatch.setattr(PLS, "pulse_width", lambda dut, fn, c, t, folder: list(pulses[(c, t)]))
    monkeypatch.setattr(PLS, "write_time", lambda dut, fn, c, t, folder: (150 * PS, "010"))
    w = PLS.pulse_window(SimpleNamespace(fn=MAJ3), None, tmp_path, budget=(120 * PS, "kit"))
    assert [s.pulse for s in w.slow] == [min(pulses[c]) for c in PLS.SLOW]
    assert w.pulse_fast == max(pulses[PLS.FAST])


@pytest.mark.parametrize("margins", [(-1 * PS, 12 * PS), (12 * PS, -1 * PS), (3 * PS, 12 * PS),
                                     (12 * PS, 3 * PS)])
def test_write_margin_is_the_smaller(margins):
    sides = tuple(PLS.WriteSide(c, 100 * PS + m, 100 * PS, "001")
                  for c, m in zip(("ss -40 C", "ss 125 C"), margins))
    w = PLS.PulseWindow(sides, pulse_fast=50 * PS, budget_fast=60 * PS, budget_driver="x")
    assert w.write_margin == pytest.approx(min(margins), abs=1e-18)


@pytest.mark.parametrize("reverse", [False, True], ids=["fastest last", "fastest first"])
@pytest.mark.parametrize("edge", ["Q rise", "Q fall"])
def test_hold_budget_is_the_fastest_edge(reverse, edge, monkeypatch, tmp_path):
    """The fastest clock-to-Q over every driver and both its edges, with that driver and edge
    named."""
    got = {"kit": (217 * PS, 230 * PS), "tspc": (64 * PS, 119 * PS), "sa": (330 * PS, 325 * PS),
           "pl": (80 * PS, 70 * PS)}
    if edge == "Q fall":
        got["tspc"] = got["tspc"][::-1]
    if reverse:
        got = dict(reversed(got.items()))
    monkeypatch.setattr(PLS, "drivers", lambda folder: {})
    monkeypatch.setattr(PLS, "fastest_clock_to_q", lambda drivers, c, t, folder: dict(got))
    assert PLS.hold_budget(tmp_path) == (64 * PS, f"tspc, {edge}")


@pytest.mark.parametrize("cold,hot", [("-1.0", "12.0"), ("12.0", "-1.0"), ("3.0", "12.0"),
                                      ("12.0", "3.0")])
def test_pending_window_takes_the_worse_corner(cold, hot, monkeypatch):
    """PENDING.md's pulse-window row: the worse (smaller) of the two printed write margins."""
    from estrel import pending
    text = "\n".join(["| Figure | Unit | esmaj3pl_1 |", "|---|---|---|",
                      f"| {pending.WRITE_ROWS[0]} (pulse - write time) | ps | {cold} |",
                      f"| {pending.WRITE_ROWS[1]} (pulse - write time) | ps | {hot} |",
                      f"| {pending.HOLD_ROW} (budget - pulse) | ps | 20.0 |"])
    monkeypatch.setattr(pending, "_cell_built", lambda name: pending.Status(True, "built"))
    monkeypatch.setattr(pending, "_sheet", lambda name: text)
    st = pending._pulse_window("esmaj3pl_1")
    worse = min(float(cold), float(hot))
    assert st.met is (worse > 0)
    assert st.measured.startswith(f"margin {worse:+.1f} ps at ss")


# ------------------------------------------------------------------ Liberty and datasheet
def synthetic_char(clk_slews, loads, data_slews, name: str = TSPC.name) -> CellChar:
    """A CellChar of the majority with tables on the given indices (in the order given):
    clock-to-Q 100 ps + 20 ps per ns of CLK slew + 1 ps per fF of load."""
    def delay(extra: float) -> Table:
        return Table(list(clk_slews), list(loads),
                     [[(100 + extra) * PS + 20 * PS * s * 1e9 + 1 * PS * c / FF for c in loads]
                      for s in clk_slews])

    def cons() -> dict:
        t = Table(list(clk_slews), list(data_slews),
                  [[10 * PS for _ in data_slews] for _ in clk_slews])
        return {p: {"rise": t, "fall": t} for p in MAJ3.inputs}
    cap = {"rise": 1 * FF, "fall": 1.5 * FF, "worst": 1.5 * FF, "states": {}}
    energy = {"period": 4e-9, "toggle_internal_cycle": 30 * FJ, "static_low_cycle": 10 * FJ,
              "static_high_cycle": 11 * FJ, "static_worst_cycle": 11 * FJ,
              "static_clk_rise": 6 * FJ, "static_clk_fall": 5 * FJ, "q_rise_internal": 3 * FJ,
              "q_fall_internal": 2 * FJ}
    cfg = {"clk_slews": list(clk_slews), "data_slews": list(data_slews),
           "constraint_clk_slews": list(clk_slews)}
    return CellChar(name, "tt", 27.0, VDD, cfg, delay(0), delay(5), delay(-50), delay(-60),
                    cons(), cons(), {p: dict(cap) for p in (*MAJ3.inputs, "CLK")}, energy)


SLEWS = [0.01e-9, 0.1e-9, 1.5e-9]
LOADS = [0.5 * FF, 5 * FF, 30 * FF]


@pytest.mark.parametrize("largest", ["clk", "data"])
@pytest.mark.parametrize("reverse", [False, True], ids=["ascending", "descending"])
def test_liberty_limits_are_the_largest_index(largest, reverse, tmp_path):
    """max_transition: the largest slew of the CLK and data indices, whichever holds it;
    max_capacitance on Q: the largest load of the tables."""
    from estrel.views.liberty import write_liberty
    clk = SLEWS if largest == "clk" else SLEWS[:2]
    data = SLEWS if largest == "data" else SLEWS[:2]
    loads = LOADS
    if reverse:
        clk, data, loads = clk[::-1], data[::-1], loads[::-1]
    ch = synthetic_char(clk, loads, data)
    text = write_liberty(tmp_path / "x.lib", [ch], {ch.cell: 10.0},
                         next_state={ch.cell: TSPC.verilog_expr}).read_text()
    trans = [float(x) for x in re.findall(r"(?<!_)max_transition : ([\d.]+);", text)]
    caps = [float(x) for x in re.findall(r"max_capacitance : ([\d.]+);", text)]
    assert len(trans) == 4 and set(trans) == {1.5}    # ns, on A, B, C and CLK
    assert caps == [pytest.approx(0.03)]          # pF


@pytest.mark.parametrize("reverse", [False, True], ids=["ascending", "descending"])
def test_datasheet_delay_rows_at_the_smallest_clk_slew(reverse):
    """The clock-to-Q rows are read at the table's smallest CLK slew, wherever it sits."""
    from estrel.views.datasheet import DELAY_LOADS, Column, _rows
    slews = SLEWS[::-1] if reverse else SLEWS
    ch = synthetic_char(slews, LOADS, SLEWS)
    rows = {f: v for f, _, v in _rows(TSPC, [Column(TSPC.name, ch, 10.0, "1 x 1")])}
    s0 = min(SLEWS)
    for load in DELAY_LOADS:
        want = 100 * PS + 20 * PS * s0 * 1e9 + 1 * PS * load / FF
        fig = f"Clock-to-Q, Q rise ({s0 * 1e12:.0f} ps CLK, {load * 1e15:g} fF)"
        assert rows[fig] == [f"{want * 1e12:.1f}"], (fig, rows.get(fig))


# ------------------------------------------------------------------ block slack
@pytest.mark.parametrize("reverse", [False, True], ids=["least last", "least first"])
def test_block_estrel_slack_is_the_least(reverse):
    """The block's Estrel setup and hold slack: the least over the cell types."""
    from estrel.block.flow import BlockResult, apply_sta
    timing = {"esmaj3tspc_1": {"setup": 1.20, "hold": 0.05},
              "esmaj3pl_1": {"setup": 0.40, "hold": 0.30},
              "esmaj3sa_1": {"setup": 2.00, "hold": 0.11}}
    if reverse:
        timing = dict(reversed(timing.items()))
    sta = SimpleNamespace(signoff=None, wns_max=0.4, wns_min=0.05, tns_max=0.0, tns_min=0.0,
                          violators={}, held_differences=[], derate_differences=[],
                          derate_paths={}, cell_timing=timing,
                          report=Path("r"), sdc=Path("s"), held_sdc=Path("h"))
    res = apply_sta(BlockResult(workdir=Path("b"), width=8), sta)
    assert (res.estrel_setup, res.estrel_hold) == (0.40, 0.05)


@pytest.mark.parametrize("reverse", [False, True], ids=["worst last", "worst first"])
def test_block_report_stage_deviation_is_the_largest(reverse):
    """reports/block.md's worst stage deviation of each derate path: the largest |derated -
    plain x derate| over the path's stages, whichever stage holds it."""
    from estrel.block.constraints import SPEC_SIGNOFF
    from estrel.block.report import derate_rows
    s = SPEC_SIGNOFF

    def path(factor: float, devs: list[float]) -> list[dict]:
        # stages of 100 ps plain each, derated by ``factor`` plus the stage's deviation
        pts, plain, derated = [], 0.0, 0.0
        for k, dev in enumerate([0.0, *devs]):
            if k:
                plain += 100 * PS
                derated += factor * 100 * PS + dev
            pts.append({"pin": f"p{k}", "plain_pin": f"p{k}", "driver": k % 2 == 1,
                        "derated_s": derated, "plain_s": plain})
        return pts
    late = [0.3e-15, 1.7e-15, -0.9e-15]
    early = [-1.1e-15, 0.2e-15, 0.6e-15]
    if reverse:
        late, early = late[::-1], early[::-1]
    res = SimpleNamespace(signoff=s, derate_paths={"max": path(s.derate_late, late),
                                                   "min": path(s.derate_early, early)})
    row = next(r for r in derate_rows(res) if r.startswith("| worst stage deviation |"))
    assert row == "| worst stage deviation | 1.7 fs | 1.1 fs |"


def test_sta_tcl_worst_is_the_least_slack(tmp_path):
    """block/sta.tcl's ``worst``: the least slack over the pins, in either order, a pin
    without a number (no constrained path) left out; none at all gives 1e30."""
    from estrel import REPO
    tcl = (REPO / "block" / "sta.tcl").read_text()
    proc = re.search(r"^proc worst \{pins prop\} \{\n.*?^\}\n", tcl, re.S | re.M)
    assert proc, "block/sta.tcl: no proc worst"
    script = tmp_path / "worst.tcl"
    script.write_text(proc.group(0) + "\n".join([
        "array set slack {p1 0.52 p2 -0.031 p3 {} p4 0.2}",
        "proc get_property {p prop} { global slack; return $slack($p) }",
        "puts [worst {p1 p2 p3 p4} slack_max]",
        "puts [worst {p4 p3 p2 p1} slack_max]",
        "puts [worst {p3} slack_max]"]) + "\n")
    out = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, check=True).stdout
    assert [float(x) for x in out.split()] == [-0.031, -0.031, 1e30]


# ------------------------------------------------------------------ the independent bench
def measured(edges=(), caps=(), static=None, static_rise=None, toggle=None, load=1 * FF):
    """An independent bench's measurements of the majority (tests/independent)."""
    import independent as ind
    from independent import bench as B
    dut = B.Dut("x", (), MAJ3)
    energy = B.EnergyResult(4e-9, load, static or {}, static_rise or {}, toggle or {})
    return ind.Measured(dut, {(10 * PS, 1 * FF): list(edges)}, [], list(caps), energy)


@pytest.mark.parametrize("reverse", [False, True], ids=["slowest last", "slowest first"])
def test_independent_walk_takes_the_slowest_edge(reverse):
    """Per Q direction, the slowest edge of the walk (its delay and where it came from) and
    the largest slew, the slowest and the slowest-slew edge being different ones."""
    from independent import bench as B
    pt = (10 * PS, 1 * FF)
    edges = []
    for k, v in enumerate(VECTORS):
        for rising in (True, False):
            edges.append(B.Edge((0, 0, 0), v, rising, 100 * PS + k * PS * (2 if rising else 3),
                                60 * PS - k * PS))
    if reverse:
        edges = edges[::-1]
    m = measured(edges)
    for rising in (True, False):
        mine = [e for e in edges if e.q_rising == rising]
        slow = max(mine, key=lambda e: e.delay)
        assert m.worst_edge(pt, rising) == slow
        assert m.worst_slew(pt, rising) == max(e.slew for e in mine) != slow.slew


@pytest.mark.parametrize("reverse", [False, True], ids=["largest last", "largest first"])
@pytest.mark.parametrize("bigger", ["rise", "fall"])
def test_independent_cap_is_the_largest_state(reverse, bigger):
    from independent import bench as B
    caps = [B.CapResult(B.CapState("A", clk, (("B", b), ("C", c))), (1 + 0.1 * k) * FF,
                        (1.2 - 0.05 * k + (1 if bigger == "fall" else 0)) * FF)
            for k, (clk, b, c) in enumerate(product((0, 1), repeat=3))]
    caps.append(B.CapResult(B.CapState("B", 0, (("A", 0), ("C", 0))), 9 * FF, 9 * FF))  # another pin
    if reverse:
        caps = caps[::-1]
    got = measured(caps=caps).cap("A")
    mine = [c for c in caps if c.state.pin == "A"]
    rise, fall = max(c.rise for c in mine), max(c.fall for c in mine)
    assert got == {"rise": rise, "fall": fall, "worst": max(rise, fall)}
    assert got["worst"] == got[bigger]


@pytest.mark.parametrize("reverse", [False, True], ids=["slowest last", "slowest first"])
def test_independent_write_time_shortest_pass_slowest_vector(reverse, monkeypatch, tmp_path):
    """Per vector the shortest d that still writes (its P width the vector's figure), the
    runs in either order after the first; the figure the slowest vector's."""
    import json
    from independent import pl as PL
    need = dict(zip(VECTORS, spread(8, 200 * PS, 30 * PS)[::-1 if reverse else 1]))
    steps = 5

    def ds(bits):                 # the first run at the bracket's long end, then both sides
        rest = [need[bits] + x * PS for x in (40, -20, 10, -5, 3)]
        return [PL.D_RANGE[1], *(rest[::-1] if reverse else rest)]

    def run(sub, deck, name):
        sub.mkdir(parents=True, exist_ok=True)
        lines = []
        for k, bits in enumerate(map(tuple, json.loads(deck))):
            want = MAJ3(*bits)
            for n, d in enumerate(ds(bits)):
                q = want if d >= need[bits] else 1 - want
                lines.append(f"STEP {k} {n} {d:.6e} {VDD * (1 - want):g} {VDD * q:g} {d + 50 * PS:.6e}")
        (sub / "write.out").write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(PL, "chain_ideal", lambda net, sub, out: out)
    monkeypatch.setattr(PL, "inputs_of", lambda net, sub: list(MAJ3.inputs))
    monkeypatch.setattr(PL, "_write_deck", lambda net, sub, ins, vectors, *a: json.dumps(vectors))
    monkeypatch.setattr(PL, "_run", run)
    w = PL.write_time(tmp_path / "x.spice", "x", "ss", -40, tmp_path, MAJ3, steps=steps)
    slowest = max(need, key=need.get)
    assert w.vector == "".join(map(str, slowest))
    assert w.width == near(need[slowest] + 3 * PS + 50 * PS, rel=1e-6)
    assert w.delay["".join(map(str, slowest))] == near(need[slowest] + 3 * PS, rel=1e-6)


@pytest.mark.parametrize("rise,fall,edge", [(60 * PS, 80 * PS, "Q rise"), (80 * PS, 60 * PS, "Q fall")])
def test_independent_clock_to_q_fastest_edge(rise, fall, edge):
    from independent.pl import ClockToQ
    c = ClockToQ(rise, fall)
    assert (c.fastest, c.edge) == (60 * PS, edge)


@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
def test_independent_driver_is_its_fastest_input(reverse):
    """The independent bench's clock-to-Q of a driver in the hold budget: the fastest Q rise
    and the fastest Q fall over its inputs and assignments, each edge on its own."""
    from independent.pl import ClockToQ, fastest_of
    runs = [ClockToQ(70 * PS, 76 * PS), ClockToQ(61 * PS, 80 * PS), ClockToQ(66 * PS, 74 * PS)]
    assert fastest_of(runs[::-1] if reverse else runs) == ClockToQ(61 * PS, 74 * PS)
    with pytest.raises(ValueError):
        fastest_of([])


@pytest.mark.parametrize("reverse", [False, True], ids=["fastest last", "fastest first"])
def test_independent_budget_is_the_fastest_driver(reverse):
    """test_pl_independent's hold budget: the fastest driver's faster edge."""
    from independent.pl import ClockToQ
    from test_pl_independent import Bench as PlBench
    c2q = {"kit": ClockToQ(217 * PS, 230 * PS), "tspc": ClockToQ(119 * PS, 64 * PS),
           "sa": ClockToQ(330 * PS, 325 * PS), "pl": ClockToQ(70 * PS, 80 * PS)}
    if reverse:
        c2q = dict(reversed(c2q.items()))
    assert PlBench({}, c2q).budget == (64 * PS, "tspc", "Q fall")


@pytest.mark.parametrize("reverse", [False, True], ids=["worst last", "worst first"])
def test_independent_sense_levels_are_the_worst(reverse, monkeypatch, tmp_path):
    """The node lower at the end of evaluation fell: its highest end level; the other's
    lowest end level and lowest dip; SNL and SNR each the fallen node at some vector."""
    from independent import sa as ISA
    n = 6
    levels = [(0.01 * k, 1.79 - 0.02 * k, 1.5 - 0.05 * k) for k in range(n)]
    if reverse:
        levels = levels[::-1]
    v = {}
    for i, (fallen, held, dip) in enumerate(levels):
        down, up = ("snl", "snr") if i % 2 else ("snr", "snl")
        v.update({f"{down}_e{i}": fallen, f"{up}_e{i}": held, f"{down}_m{i}": 0.0, f"{up}_m{i}": dip})
    monkeypatch.setattr(ISA, "_deck", lambda *a: "")
    monkeypatch.setattr(ISA, "_ngspice", lambda folder, deck: dict(v))
    got = ISA.sense_levels(tmp_path / "x.spice", "x", MAJ3.inputs, "tt", 27, [(0, 0, 0)] * n, tmp_path)
    assert got == {"fallen_end": max(l[0] for l in levels), "held_end": min(l[1] for l in levels),
                   "held_dip": min(l[2] for l in levels)}


def independent_energy(reverse: bool):
    """Clock-only energy per vector and toggling cycles per input, unequal, the largest last
    (or first); with Q = 0 and Q = 1 each holding its own largest."""
    keys = list(VECTORS)
    static = dict(zip(keys, spread(8, 10 * FJ, 1 * FJ)[::-1 if reverse else 1]))
    static_rise = {k: 0.6 * x for k, x in static.items()}
    tkeys = RUN_KEYS
    vals = [(40 * FJ + 3 * k * FJ, 30 * FJ + 2 * k * FJ) for k in range(len(tkeys))]
    toggle = dict(zip(tkeys, vals[::-1] if reverse else vals))
    return static, static_rise, toggle


@pytest.mark.parametrize("reverse", [False, True], ids=["largest last", "largest first"])
def test_independent_energy_rows_are_the_largest(reverse):
    """test_independent_bench's reading of the datasheet's energy rows: the largest
    toggling input, the largest clock-only vector with Q = 0, Q = 1 and of all."""
    from test_independent_bench import measured_figure
    static, static_rise, toggle = independent_energy(reverse)
    m = measured(static=static, static_rise=static_rise, toggle=toggle)
    cl = 1 * FF * VDD ** 2
    rows = {"Energy per cycle, Q toggling, worst input (load energy removed)":
            max((r + f - cl) / 2 for r, f in toggle.values()),
            "Energy per cycle, clock only, Q = 0 (worst input vector)":
            max(x for k, x in static.items() if not MAJ3(*k)),
            "Energy per cycle, clock only, Q = 1 (worst input vector)":
            max(x for k, x in static.items() if MAJ3(*k)),
            "Energy per cycle, clock only, worst": max(static.values())}
    assert len(set(rows.values())) == 3           # the worst of all is Q = 0's or Q = 1's
    for figure, want in rows.items():
        assert measured_figure(m, figure)[0] == want, figure


@pytest.mark.parametrize("reverse", [False, True], ids=["largest last", "largest first"])
def test_independent_near_worst_is_near_the_largest(reverse):
    from independent import judge as J
    from test_independent_bench import near_worst
    top = 50 * FJ
    cases = {"a": (top, 0.0), "b": (top - 0.5 * J.ENERGY.allowed(top), 0.0),
             "c": (top - 2 * J.ENERGY.allowed(top), 0.0), "d": (10 * FJ, 0.0)}
    if reverse:
        cases = dict(reversed(cases.items()))
    assert sorted(near_worst(cases, sum)) == ["a", "b"]


@pytest.mark.parametrize("reverse", [False, True], ids=["largest last", "largest first"])
def test_independent_power_is_judged_against_the_largest(reverse, tmp_path):
    """test_independent_bench's Liberty power check: a Liberty whose CLK power splits the
    largest clock-only cycle and whose Q power comes from the largest toggling input passes;
    one taken from the smallest fails; so does OpenSTA's energy check."""
    from estrel.views.liberty import write_liberty
    from test_independent_bench import opensta_power_findings, power_findings
    static, static_rise, toggle = independent_energy(reverse)
    m = measured(static=static, static_rise=static_rise, toggle=toggle)
    cl = m.energy.load * VDD ** 2
    for pick, ok in ((max, True), (min, False)):
        v = pick(static, key=static.get)
        t = pick(toggle, key=lambda k: sum(toggle[k]))
        ch = synthetic_char(SLEWS, LOADS, SLEWS)
        ch.energy.update(static_clk_rise=static_rise[v], static_clk_fall=static[v] - static_rise[v],
                         q_rise_internal=toggle[t][0] - cl - static[v],
                         q_fall_internal=toggle[t][1] - static[v])
        lib = write_liberty(tmp_path / f"{pick.__name__}.lib", [ch], {ch.cell: 10.0},
                            next_state={ch.cell: TSPC.verilog_expr})
        assert (power_findings(m, lib, ch.cell) == []) is ok, pick
        pred = SimpleNamespace(energy_clock_only=static[v],
                               energy_toggle=pick((r + f) / 2 for r, f in toggle.values()))
        assert (opensta_power_findings(m, pred) == []) is ok, pick


@pytest.mark.parametrize("reverse", [False, True], ids=["extreme last", "extreme first"])
def test_independent_window_narrowest_slow_widest_fast(reverse):
    """test_pl_independent's pulses: the narrowest edge at each slow corner, the widest at
    ff 125 C, as the datasheet's rows say."""
    from test_pl_independent import Window
    slow = {"ss -40 C": [210 * PS, 200 * PS, 205 * PS, 215 * PS],
            "ss 125 C": [190 * PS, 195 * PS, 185 * PS, 199 * PS]}
    fast = [90 * PS, 97 * PS, 93 * PS, 91 * PS]
    if reverse:
        slow, fast = {k: v[::-1] for k, v in slow.items()}, fast[::-1]
    w = Window(slow, fast, {})
    assert (w.narrowest("ss -40 C"), w.narrowest("ss 125 C"), w.widest) == (200 * PS, 185 * PS, 97 * PS)


@pytest.mark.parametrize("reverse", [False, True], ids=["worst last", "worst first"])
def test_independent_worst_levels_over_corners(reverse):
    """test_central_cells' sense levels over tt 27 C, ss -40 C and ss 125 C: each figure's
    worst from a different corner."""
    from independent.sa import worst_levels
    runs = [{"fallen_end": 0.02, "held_end": 1.70, "held_dip": 1.40},
            {"fallen_end": 0.09, "held_end": 1.76, "held_dip": 1.30},
            {"fallen_end": 0.05, "held_end": 1.60, "held_dip": 1.45}]
    assert worst_levels(runs[::-1] if reverse else runs) == {
        "fallen_end": 0.09, "held_end": 1.60, "held_dip": 1.30}


@pytest.mark.parametrize("reverse", [False, True],
                         ids=["rise fastest 3rd, fall 5th", "rise fastest 4th, fall 2nd"])
def test_driver_clock_to_q_is_the_fastest_input(reverse, monkeypatch, tmp_path):
    """A driver's clock-to-Q in the hold budget: the fastest Q rise and Q fall over every
    input and sensitizing assignment (which input brings Q changes the delay; the datasheet
    states the worst case wherever data changes a figure, and for the budget the fastest is
    the worst).  The fastest rise and the fastest fall are in different runs, so taking
    the fastest-rise run's fall fails."""
    import estrel.signoff.characterize as CH
    rises = [70 * PS, 68 * PS, 61 * PS, 66 * PS, 69 * PS, 67 * PS]
    falls = [80 * PS, 79 * PS, 77 * PS, 76 * PS, 74 * PS, 78 * PS]
    if reverse:
        rises, falls = rises[::-1], falls[::-1]
    assert rises.index(min(rises)) != falls.index(min(falls))
    runs = {k: (rises[i], falls[i], 20 * PS, 20 * PS) for i, k in enumerate(RUN_KEYS)}
    # only the bench is replaced; Bench.clk_to_q_runs, the loop that is judged, stays real
    monkeypatch.setattr(CH, "Bench", lambda *a, **kw: runs_bench(runs))
    got = PLS.fastest_clock_to_q({"tspc": (None, MAJ3)}, "ff", 125.0, tmp_path, workers=1)
    assert got["tspc"] == (min(rises), min(falls)), (got, runs)
