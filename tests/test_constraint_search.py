"""Stage 3: the setup/hold search and the bracket check (estrel.signoff.constraint).

On synthetic benches (a pass mark with a known boundary per assignment, a clock-to-Q that
grows as 1 / (offset - a critical offset) near it, a late flip) the logic is checked where
the answer is known:

* the boundary search ends with a bracket at most the resolution wide around the true
  boundary from any guess, regula falsi on the push-out takes fewer runs than bisection,
  and a range with no pass or no fail is an error;
* the value is the worst (largest) over the assignments whichever is tried first, with the
  assignments' boundaries in both orders; a late flip is searched in the long form;
* the bracket check passes a value up to 0.5 ps to the safe side of the boundary and fails one
  below it or 0.5 ps or more above it.

On the extracted cells: the search gives the same value as a plain bisection on a fixed set
of table points (within 0.5 ps), the worst assignment is found in both orders, and the
committed values of pin A at the first and at the slowest table point of every central
cell pass the bracket check moved 0.3 ps to the safe side (the boundary lies 0.1 to 0.14 ps
below a value, so 0.3 ps is just inside the check's 0.5 ps) and fail it moved 0.6 ps to
the unsafe side, for setup and hold, rise and fall.
"""
from __future__ import annotations

import pytest

from conftest import CENTRAL, workdir
from estrel.cells import library
from estrel.signoff.characterize import CharConfig, constraint_brackets
from estrel.signoff.characterize_cell import committed_liberty
from estrel.signoff.constraint import (GRID, Arc, ConstraintBench, Point, Run, SearchPlan, Warm,
                                       boundary, on_grid, search_point, warm_guess)
from estrel.signoff.sim import SimError
from estrel.views.libread import figures

CFG = CharConfig()
RES, GUARD, BRACKET = CFG.constraint_resolution, CFG.constraint_guard, CFG.check_bracket
PS = 1e-12
CELL = {c.name: c for c in library()}


# ------------------------------------------------------------------ synthetic benches
def pushout_run(offset: float, bound: float, long: bool, d0: float = 100 * PS,
                late: float = 0.0) -> Run:
    """A run of a cell whose clock-to-Q is d0 + k / (offset - vc), k and vc set so that it
    reaches the 10 % limit exactly at ``bound``; below vc Q is never captured.  ``late``: in
    the long form Q also flips back below bound + late."""
    limit = (1 + CFG.pushout) * d0
    vc = bound - 5 * PS
    k = CFG.pushout * d0 * (bound - vc)
    if offset <= vc:
        return Run(offset, long, None, False, limit, False)
    d = d0 + k / (offset - vc)
    flips = long and d <= limit and offset < bound + late
    ok = d <= limit and not flips
    return Run(offset, long, d, not flips, limit, ok, late=flips)


class FakeBench(ConstraintBench):
    """A ConstraintBench whose runs come from :func:`pushout_run`, one boundary (and late
    flip) per assignment; it counts its runs."""

    def __init__(self, bounds, lates=None):
        self.cfg = CFG
        self.bounds = list(bounds)
        self.lates = list(lates or [0.0] * len(self.bounds))
        self.runs: list[tuple[int, float, bool]] = []

    def levels(self, pin):
        return [{"X": k} for k in range(len(self.bounds))]

    def cold_bracket(self, arc, pt):
        return -1e-9, 1e-9

    def run(self, arc, pt, levels, offset, long):
        k = levels["X"]
        self.runs.append((k, offset, long))
        return pushout_run(offset, self.bounds[k], long, late=self.lates[k])


ARC, PT = Arc("A", "setup", True), Point(10 * PS, 10 * PS)


@pytest.mark.parametrize("guess, step", [(0.0, 2 * PS), (-300 * PS, 2 * PS), (400 * PS, 1 * PS),
                                         (123.45 * PS, 0.5 * PS), (125 * PS, 50 * PS)])
def test_boundary_brackets_the_true_boundary(guess, step):
    b = 123.456 * PS
    for pushout in (CFG.pushout, None):
        p = boundary(lambda v: pushout_run(v, b, False), guess, step, RES, -1e-9, 1e-9,
                     pushout, 60)
        assert pushout_run(p, b, False).ok and not pushout_run(p - RES, b, False).ok
        assert b - GRID <= p <= b + RES + GRID, (guess, step, pushout, p)


def test_regula_falsi_takes_fewer_runs_than_bisection():
    b = 77.777 * PS
    counts = {}
    for name, pushout in (("regula falsi", CFG.pushout), ("bisection", None)):
        n = []
        boundary(lambda v: (n.append(v), pushout_run(v, b, False))[1], 60 * PS, 2 * PS, RES,
                 -1e-9, 1e-9, pushout, 60)
        counts[name] = len(n)
    assert counts["regula falsi"] < counts["bisection"], counts


def test_boundary_without_a_pass_or_a_fail_is_an_error():
    always = lambda ok: (lambda v: Run(v, False, 1e-10 if ok else None, ok, 1.1e-10, ok))
    with pytest.raises(SimError, match="passes"):
        boundary(always(True), 0.0, 1e-10, RES, -1e-9, 1e-9, CFG.pushout, 60)
    with pytest.raises(SimError, match="fails"):
        boundary(always(False), 0.0, 1e-10, RES, -1e-9, 1e-9, CFG.pushout, 60)
    with pytest.raises(SimError, match="no bracket after 5 runs"):
        boundary(lambda v: pushout_run(v, 0.0, False), 300 * PS, 1 * PS, RES, -1e-9, 1e-9,
                 None, 5)


@pytest.mark.parametrize("bounds", [(50 * PS, 60 * PS), (60 * PS, 50 * PS)],
                         ids=["second worst", "first worst"])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["0 first", "1 first"])
def test_worst_assignment_whichever_comes_first(bounds, order):
    """The value is the larger boundary plus the guard, and its assignment the worst, with the
    boundaries in both orders and either assignment tried first; every assignment's long
    run at the value was made (the bracket check's runs)."""
    fb = FakeBench(bounds)
    found = search_point(fb, ARC, PT, order, SearchPlan(), Warm(short={k: (40 * PS, 2 * PS) for k in range(2)}))
    worst = max(range(2), key=lambda k: bounds[k])
    assert found.worst == worst
    assert max(bounds) + GUARD - GRID <= found.value <= max(bounds) + GUARD + RES + GRID
    for k in range(2):
        assert (k, on_grid(found.value), True) in {(a, on_grid(v), lg) for a, v, lg in fb.runs}


def test_a_failure_that_runs_below_do_not_repeat_is_searched_past():
    """Clock-to-Q noise can fail one run above the boundary (0.5 ps of jitter on the
    self-test's behavioural five-input DUT): a value found above such a run would pass 0.5 ps
    below itself at every assignment.  The search confirms the failure 0.5 ps below and
    searches again below where there is none, so its value passes its bracket check."""
    b = 66.3 * PS
    spurious = on_grid(66.75 * PS)

    class Flicker(FakeBench):
        def run(self, arc, pt, levels, offset, long):
            r = super().run(arc, pt, levels, offset, long)
            if on_grid(offset) == spurious:      # one flickering failure above the boundary
                return Run(offset, long, r.d, r.held, r.limit, False)
            return r
    fb = Flicker([b, b - 2 * PS])
    found = search_point(fb, ARC, PT, [0, 1], SearchPlan(), Warm(short={0: (66.80 * PS, 0.05 * PS)}))
    assert b - GRID <= found.value <= b + GUARD + RES + GRID, found.value
    assert fb.bracket(ARC, PT, found.value).ok


def test_late_flip_is_searched_in_the_long_form():
    fb = FakeBench([80 * PS], lates=[6 * PS])
    found = search_point(fb, ARC, PT, [0], SearchPlan(), Warm(short={0: (70 * PS, 2 * PS)}))
    assert found.late
    assert 86 * PS + GUARD - GRID <= found.value <= 86 * PS + GUARD + RES + GRID


def test_plain_bisection_finds_the_same_value():
    values = []
    for plan in (SearchPlan(), SearchPlan.plain()):
        fb = FakeBench([-12.3 * PS, 31.4 * PS], lates=[0.0, 3 * PS])
        values.append(search_point(fb, ARC, PT, [0, 1], plan, Warm(short={k: (0.0, 2 * PS) for k in range(2)})).value)
    assert abs(values[0] - values[1]) <= RES + GRID, values


@pytest.mark.parametrize("moved, ok", [(0.0, True), (0.4, True), (0.49, True), (-0.01, False),
                                       (-0.6, False), (0.51, False), (0.6, False)])
def test_bracket_turns_at_its_limits(moved, ok):
    """A value ``moved`` ps from the true boundary b (the worst of two assignments): the check
    passes from b to just under 0.5 ps above it, fails below b (the value too optimistic:
    one assignment fails at it) and 0.5 ps or more above (too pessimistic: nothing fails
    0.5 ps below it)."""
    b = 100 * PS
    fb = FakeBench([b - 3 * PS, b])
    br = fb.bracket(ARC, PT, on_grid(b + moved * PS))
    assert br.ok is ok, (moved, br)
    if ok:
        assert br.passes == [True, True] and br.fails_below == 1


def test_warm_guess_moves_a_template_onto_the_arc():
    from estrel.signoff.sim import ramp
    cs, ds = CFG.constraint_clk_slews, CFG.data_slews
    done = {(0, 0): 100 * PS}
    template = {(0, 0): 50 * PS, (0, 1): 70 * PS, (1, 0): 20 * PS, (1, 1): 45 * PS}
    # with a template: its move from the point above (small first step), else from the left
    assert warm_guess(done, 1, 0, cs, ds, template) == pytest.approx((70 * PS, 0.5 * PS), rel=1e-9, abs=0)
    assert warm_guess(done, 0, 1, cs, ds, template) == pytest.approx((120 * PS, 1 * PS), rel=1e-9, abs=0)
    done.update({(0, 1): 130 * PS, (1, 0): 60 * PS})
    assert warm_guess(done, 1, 1, cs, ds, template)[0] == pytest.approx(105 * PS, rel=1e-9, abs=0)   # from above
    # without one: bilinear where three neighbours are known, else the nearest point with a
    # twentieth of the ramp change as the first step
    assert warm_guess(done, 1, 1, cs, ds, None) == pytest.approx((90 * PS, 0.5 * PS), rel=1e-9, abs=0)
    g, step = warm_guess(done, 0, 2, cs, ds, None)
    assert g == 130 * PS and step == pytest.approx((ramp(ds[2]) - ramp(ds[1])) / 20, rel=1e-9, abs=0)
    assert warm_guess({}, 0, 0, cs, ds, template) is None


# ------------------------------------------------------------------ the extracted cells
# Table points where the two searches are compared on esmaj3tspc_1: a push-out boundary, a
# late flip (hold with D falling), the slowest slews, the middle point.
PLAIN_POINTS = [("A", "setup_rising", "rise_constraint", 0, 0),
                ("A", "hold_rising", "fall_constraint", 0, 1),
                ("B", "setup_rising", "fall_constraint", 2, 2),
                ("C", "hold_rising", "rise_constraint", 1, 1)]


@pytest.fixture(scope="module")
def searched(extracted):
    """esmaj3tspc_1 at the fixed points: the bracket of the value of the characterizer's
    search and of a plain bisection (long form, cold bracket, no economy)."""
    name = "esmaj3tspc_1"
    cell = CELL[name]
    runs = [(*p, 0.0) for p in PLAIN_POINTS]
    return {plan: constraint_brackets(extracted[name], cell.fn, runs,
                                      folder=workdir(name, f"search_{plan}"),
                                      plan=SearchPlan() if plan == "search" else SearchPlan.plain())
            for plan in ("search", "plain")}


def agree(a: float, b: float, tol: float) -> bool:
    """Two values of one table point agree: at most ``tol`` apart (on the 0.01 ps grid)."""
    return abs(a - b) <= tol + GRID / 2


@pytest.mark.parametrize("tol", [BRACKET, RES + GRID], ids=["search vs bisection", "orders"])
def test_agreement_turns_at_its_limit(tol):
    """Just inside the tolerance agrees, one grid step past it does not, either way round."""
    for sign in (+1, -1):
        assert agree(100 * PS, 100 * PS + sign * tol, tol)
        assert not agree(100 * PS, 100 * PS + sign * (tol + GRID), tol)


def test_search_equals_plain_bisection(searched):
    for point, a, b in zip(PLAIN_POINTS, searched["search"], searched["plain"]):
        assert a.ok and b.ok, point
        assert agree(a.value, b.value, BRACKET), (point, a.value, b.value)


def test_worst_assignment_in_both_orders_on_a_cell(extracted):
    """esmaj3tspc_1 setup of A with D falling: its worst assignment is the second (B = 0,
    C = 1); searched with either tried first, the same value and the same worst."""
    from estrel.signoff.characterize import Bench
    name = "esmaj3tspc_1"
    cell = CELL[name]
    arc, pt = Arc("A", "setup", False), Point(CFG.constraint_clk_slews[0], CFG.data_slews[0])
    with Bench(extracted[name], cell.fn, "tt", workdir(name, "worst_orders")) as b:
        b.s.temp(27)
        cons = b.constraints(b.plan_period())
        found = [search_point(cons, arc, pt, order, SearchPlan()) for order in ([0, 1], [1, 0])]
    assert found[0].worst == found[1].worst == 1
    assert agree(found[0].value, found[1].value, RES + GRID)


MOVES = {"safe +0.3 ps": (0.3, True), "unsafe -0.6 ps": (-0.6, False)}


@pytest.fixture(scope="module")
def moved_brackets(extracted):
    """Every central cell's committed values of pin A at the first and the slowest table
    point (setup and hold, D rising and falling), moved 0.3 ps to the safe side and 0.6 ps
    to the unsafe side, each checked by its bracket."""
    out = {}
    for name in CENTRAL:
        figs = figures(committed_liberty(CELL[name]))
        runs, keys = [], []
        for tt in ("setup_rising", "hold_rising"):
            for table in ("rise_constraint", "fall_constraint"):
                t = figs[(name, "A", "CLK", tt, table)]
                for i, j in ((0, 0), (len(t.index_1) - 1, len(t.index_2) - 1)):
                    for label, (moved, _) in MOVES.items():
                        runs.append(("A", tt, table, i, j, round(t.values[i][j] + moved * 1e-3, 6)))
                        keys.append((tt, table, i, j, label))
        out[name] = dict(zip(keys, constraint_brackets(extracted[name], CELL[name].fn, runs,
                                                       folder=workdir(name, "moved_brackets"))))
    return out


@pytest.mark.parametrize("name", CENTRAL)
def test_bracket_check_turns_on_committed_values(name, moved_brackets):
    for (tt, table, i, j, label), br in moved_brackets[name].items():
        assert br.ok is MOVES[label][1], (tt, table, i, j, label, br)


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_q_is_watched_only_after_the_quiet_time(kind):
    """Every run's frame, at every table point and offsets from -3 to +3 ns: the CLK ramp
    under test, the data's ramps and the window in which Q is read all begin after the
    Q-setting pulse and the quiet time, and Q has settled from that pulse (d after its
    edge) before the window opens (a window opened from e2 - rc read that settling as Q
    crossing back, at the 1.5 ns CLK slew)."""
    from estrel.signoff.constraint import INIT_RAMP
    from estrel.signoff.sim import ramp
    fb = FakeBench([0.0])
    for d in (80 * PS, 320 * PS, 800 * PS):
        fb.d_guess = {cs: d for cs in CFG.constraint_clk_slews}
        for cs in CFG.constraint_clk_slews:
            for ds in CFG.data_slews:
                for offset in (-3e-9, -0.5e-9, -10 * PS, 0.0, 10 * PS, 0.5e-9, 3e-9):
                    fr = fb.frame(Arc("A", kind, True), Point(cs, ds), offset)
                    rc, rd = ramp(cs), ramp(ds)
                    settled = fr["e1"] + d
                    assert fr["width"] >= INIT_RAMP / 2 + rc / 2     # room for both ramps
                    assert fr["free"] >= fr["e1"] + fr["width"] + rc / 2   # the pulse fell
                    assert fr["watch"] == pytest.approx(fr["e2"] - rc / 2, rel=1e-9, abs=0)
                    assert fr["watch"] >= fr["free"] - GRID > settled
                    data = fr["e2"] - offset if kind == "setup" else fr["arrive"]
                    assert data - rd / 2 >= fr["free"] - GRID
