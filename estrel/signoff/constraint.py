"""Setup and hold of a registered threshold cell: the runs, the search and the bracket check.

A constraint value v of an arc (input pin, setup or hold, data rising or falling) at a table
point (CLK slew, data slew) lies on the safe side of the boundary of a pass mark, within
``constraint_resolution`` + ``constraint_guard`` (0.14 ps) of it: at v the cell passes at
every sensitizing assignment of the other inputs; 0.14 ps to the unsafe side it fails at
one (where the runs' verdicts turn once; where clock-to-Q noise makes them flicker near the
boundary, the value is still one that passes its bracket check, below).  The pass mark (the kit Liberty's, plus one of ours):

* Q takes the captured value with clock-to-Q <= (1 + ``pushout``) d0, d0 the clock-to-Q of
  the same edge with the data settled (:meth:`ConstraintBench.limit`), and
* Q holds it to the next rising CLK edge, one period of at least ``watch`` (5 ns) after the
  edge under test (CLK falls half-way): Q never crosses 50 % back and ends on the right side.

The bracket check (:meth:`ConstraintBench.bracket`) is how a committed value is checked
without a new search: it passes at v at every assignment and fails ``check_bracket``
(0.5 ps) to the unsafe side at one.  The guard (0.1 ps) keeps numerical noise from flipping
the check at v on another host: the transient step moved by 0.05 % either way (another path
through ngspice's step control, as another host's floating point takes) moved searched
boundaries of esmaj3tspc_1 by up to 0.03 ps, and two searches on one host differ as much.
The resolution and the guard keep a value moved 0.3 ps to the safe side failing at
v + 0.3 - 0.5 ps (the check's own test).

Runs (times are 50 % points; rc, rd the full CLK and data ramps)
----------------------------------------------------------------
Every run starts with a CLK pulse at e1 that sets Q to the old value (the operating point
leaves a TSPC's inner nodes undefined): rising fast (``INIT_RAMP``), falling at the tabled
CLK slew as a running clock would (a 20 ps fall made the tspc cell's clock-to-Q at the 1.5 ns
CLK slew 10 ps slower, seen by the independent bench); then ``quiet`` (1 ns) with nothing
moving (the sa cell's precharge: at 0.3 ns its setup came out 345 ps wrong), then:

* setup: D changes to the value Q must take at e2 - v;
* hold: D changes to the value Q must keep right after the quiet time, is settled for
  ``hold_settle`` (1 ns) before the CLK ramp and before its own leaving ramp begin, and
  changes away at e2 + v.  (The TSPC's hold with D falling keeps moving with that time,
  leakage-paced: -248.9, -250.9, -252.7, -254.3 ps at 1, 2, 4, 8 ns; 1 ns is the safe side.)

The edge under test e2 is placed as early as those allow, so a run's length follows its
offset (times printed to 6 digits: 0.01 ps below 10 ns, see Session.alter_pulse).  Two forms
of the same run: ``short`` ends ``short_tail`` after twice the limit, ``long`` one whole
period after the edge; both stop where they have surely failed (Q on the old side of 50 %
later than twice the limit after the edge).  A run that fails in the short form fails in
the long one; the search closes in with short runs and confirms with long ones.  Where the
long form fails and the short one passes (a late flip: the TSPC's hold with D falling, Q
falling back 0.3 to 2.2 ns after the edge the nearer the boundary) the arc is searched in
the long form.

The search (:func:`search_point`, :func:`search_arc`)
------------------------------------------------------
For the first assignment of the arc's order (the worst one found so far), a boundary search
from a guess (:func:`warm_guess`: the neighbouring table points, another pin's table):
steps out from the guess, doubling, until a pass and a fail bracket the boundary, then
closes the bracket to ``constraint_resolution``, by regula falsi on 1 / (d - d0) (about
linear in the offset where the push-out sets the boundary; Illinois weights, two runs
straddling each estimate) or by bisection.  v = the passing end + ``constraint_guard``,
confirmed in the long form at every assignment; an assignment that fails there gets its own
search from v upwards and becomes the arc's worst; and the failure ``check_bracket`` below v
confirmed (where everything passes there, the search met a failure that runs below it do not
repeat, and it searches again below).  :class:`SearchPlan` switches each
economy off, and its plain form (long runs, bisection over the cold bracket) is kept for
comparison.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable, Sequence

from .sim import VDD, SimError, ramp

H = VDD / 2
INIT_RAMP = 20e-12   # full ramp of the first, Q-setting clock pulse of every constraint run
GRID = 1e-14         # offsets lie on a 0.01 ps grid: the Liberty's 6 decimals of ns hold them


def on_grid(x: float) -> float:
    return round(x / GRID) * GRID


@dataclass(frozen=True)
class Arc:
    """A constraint arc: setup or hold of an input pin, for D rising or falling."""
    pin: str
    kind: str          # "setup" | "hold"
    d_rising: bool

    def __post_init__(self) -> None:
        if self.kind not in ("setup", "hold"):
            raise ValueError(f"constraint kind {self.kind!r}: setup or hold")

    @property
    def q_rising(self) -> bool:
        """Q's edge at the clock edge under test: setup captures D's new value, hold keeps
        the value D leaves after the edge."""
        return self.d_rising if self.kind == "setup" else not self.d_rising

    @property
    def edge(self) -> str:
        return "rise" if self.d_rising else "fall"

    def __str__(self) -> str:
        return f"{self.kind} {self.pin} {self.edge}"


@dataclass(frozen=True)
class Point:
    clk_slew: float
    data_slew: float


@dataclass
class Run:
    """What one constraint run read: clock-to-Q (None: Q never reached 50 %), whether Q held
    the captured value to the end of the run's window, and the verdict."""
    offset: float
    long: bool
    d: float | None
    held: bool
    limit: float
    ok: bool
    late: bool = False       # Q crossed back only after the short form's window: a late flip


@dataclass(frozen=True)
class SearchPlan:
    """Which of the search's economies are used (all: the characterizer's search; none: a
    plain bisection in the long form over the cold bracket, for comparison)."""
    warm_start: bool = True      # start from the neighbouring table points' values
    worst_first: bool = True     # the arc's worst assignment so far searched first
    short_window: bool = True    # close in with short runs, confirm with long ones
    regula_falsi: bool = True    # estimate the boundary from the clock-to-Q push-out

    @classmethod
    def plain(cls) -> "SearchPlan":
        return cls(False, False, False, False)


@dataclass
class Bracket:
    """The bracket check of one committed value: the long-form verdict at the value for every
    assignment, and the assignment (index) that fails ``check_bracket`` to the unsafe side
    (None: none does)."""
    value: float
    passes: list[bool]
    fails_below: int | None

    @property
    def ok(self) -> bool:
        return all(self.passes) and self.fails_below is not None


# ----------------------------------------------------------------------------- runs
class ConstraintBench:
    """Setup/hold runs on a characterization bench (:class:`estrel.signoff.characterize.
    Bench`): its session, sources and configuration.  ``d_guess``: a clock-to-Q per
    constraint CLK slew (the lead input's slower edge at the constraint load), which sizes
    the init pulse, the clock period after the edge and the cold bracket."""

    def __init__(self, bench, d_guess: dict[float, float]):
        self.b = bench
        self.cfg = bench.cfg
        self.fn = bench.fn
        self.d_guess = d_guess
        self._limits: dict[tuple, float] = {}

    def levels(self, pin: str) -> list[dict[str, int]]:
        return self.fn.sensitizations(pin)

    # --- the run's times
    def frame(self, arc: Arc, pt: Point, offset: float) -> dict:
        cfg = self.cfg
        d = self.d_guess[pt.clk_slew]
        rc, rd = ramp(pt.clk_slew), ramp(pt.data_slew)
        e1 = 0.02e-9 + INIT_RAMP
        # CLK high long enough for Q to follow and for the pulse's fall at the tabled slew
        width = max(d, 0.1e-9, INIT_RAMP / 2 + rc / 2 + 0.05e-9)
        free = e1 + width + rc / 2 + cfg.quiet
        if arc.kind == "setup":
            e2 = free + max(rc / 2, offset + rd / 2)
        else:
            e2 = free + rd + cfg.hold_settle + max(rc / 2, rd / 2 - offset)
        period = max(cfg.watch, 2 * (rc + d))
        # Q is watched from where the CLK ramp under test begins: after the quiet time, so
        # that Q's change after the Q-setting pulse is not read as crossing back
        return {"e1": e1, "width": width, "e2": e2, "arrive": free + rd / 2, "period": period,
                "free": free, "watch": e2 - rc / 2}

    def _stimulus(self, arc: Arc, pt: Point, levels: dict[str, int], offset: float) -> dict:
        b = self.b
        fr = self.frame(arc, pt, offset)
        e2 = fr["e2"]
        for other, lvl in levels.items():
            b.dc(other, lvl)
        if arc.kind == "setup":
            b.edge(arc.pin, e2 - offset, pt.data_slew, arc.d_rising)
        else:
            b.blip(arc.pin, fr["arrive"], e2 + offset, pt.data_slew, rising_first=not arc.d_rising)
        b.init_and_edge(fr["e1"], fr["width"], e2, pt.clk_slew, fr["period"])
        b.load(self.cfg.constraint_load)
        return fr

    def _read(self, q_rising: bool, start: float, tend: float | None
              ) -> tuple[float | None, bool, float | None]:
        """(clock-to-Q, Q held to ``tend``, when Q crossed back), Q watched from ``start``
        (the frame's "watch": where the CLK ramp under test begins, after the quiet time;
        from e2 - rc, Q's change after the Q-setting pulse counted as crossing back and made
        setups of 1.26 ns at a 1.5 ns CLK slew); ``tend`` None: a run that stopped (held is
        then False)."""
        b = self.b
        back = "fall" if q_rising else "rise"
        specs = [b.m_delay("d", start, q_rising),
                 f"back when v(q)={H:g} td={start:.9g} {back}=1"]
        if tend is not None:
            specs.append(f"qend find v(q) at={tend - 2e-12:.9g}")
        m = b.s.meas(specs, required=() if tend is None else ("qend",),
                     what="constraint run: no Q sample at its end")
        if tend is None:
            return m["d"], False, m["back"]
        held = m["back"] is None and ((m["qend"] > H) if q_rising else (m["qend"] < H))
        return m["d"], held, m["back"]

    def limit(self, arc: Arc, pt: Point, levels: dict[str, int]) -> float:
        """(1 + pushout) d0: d0 the clock-to-Q of Q's edge of ``arc`` at this CLK slew with
        the data changed (at the first table data slew) and settled ``ref_settle`` before the
        CLK ramp begins.  Setup and hold of one Q edge share it (a hold run captures the
        value D held, as a settled setup run does); one run per pin, Q edge, CLK slew and
        assignment."""
        key = (arc.pin, arc.q_rising, pt.clk_slew, tuple(sorted(levels.items())))
        if key not in self._limits:
            with self.b.ledger.account("setup/hold reference"):
                ref_arc = Arc(arc.pin, "setup", arc.q_rising)
                ref_pt = Point(pt.clk_slew, self.cfg.data_slews[0])
                rc, rd = ramp(ref_pt.clk_slew), ramp(ref_pt.data_slew)
                offset = self.cfg.ref_settle + rd / 2 + rc / 2
                fr = self._stimulus(ref_arc, ref_pt, levels, offset)
                tend = fr["e2"] + rc / 2 + 3 * self.d_guess[pt.clk_slew] + self.cfg.short_tail
                self.b.s.tran(tend, self.cfg.tmax_constraint)
                d0, held, _ = self._read(arc.q_rising, fr["watch"], tend)
            if d0 is None or not held:
                raise SimError(f"{arc} at CLK slew {pt.clk_slew:g} {levels}: Q does not take "
                               f"data settled {self.cfg.ref_settle:g} s before the edge; see "
                               f"{self.b.s.logpath}")
            self._limits[key] = (1 + self.cfg.pushout) * d0
        return self._limits[key]

    def run(self, arc: Arc, pt: Point, levels: dict[str, int], offset: float,
            long: bool) -> Run:
        """One run at ``offset`` (a setup or hold time as Liberty gives it), short or long.
        It stops where it has surely failed: Q on the old side of 50 % later than twice the
        limit after the edge (so that a clock-to-Q pushed out up to that is still read, for
        the search's estimates)."""
        limit = self.limit(arc, pt, levels)
        fr = self._stimulus(arc, pt, levels, offset)
        e2 = fr["e2"]
        short_end = e2 + 2 * limit + self.cfg.short_tail
        tend = e2 + fr["period"] if long else short_end
        wrong = "<" if arc.q_rising else ">"
        self.b.s.alter_pulse("vwatch", 0, 1, e2 + 2 * limit, 1e-12, 1e-12, 1.0, 2.0)
        stopped = self.b.s.tran(tend, self.cfg.tmax_constraint,
                                f"when v(watch) > 0.5 when v(q) {wrong} {H:g}")
        d, held, back = self._read(arc.q_rising, fr["watch"], None if stopped else tend)
        ok = held and not stopped and d is not None and d <= limit
        late = (not ok and d is not None and d <= limit and back is not None
                and back > short_end)
        return Run(offset, long, d, held and not stopped, limit, ok, late)

    def passes(self, arc: Arc, pt: Point, levels: dict[str, int], offset: float) -> bool:
        """The pass mark at ``offset``: the long form (a short run first where it is cheaper
        to see a failure: a short failure is a long one)."""
        if not self.run(arc, pt, levels, offset, long=False).ok:
            return False
        return self.run(arc, pt, levels, offset, long=True).ok

    # --- the bracket check of a committed value
    def bracket(self, arc: Arc, pt: Point, value: float) -> Bracket:
        """Pass at ``value`` at every assignment (long form), fail ``check_bracket`` to the
        unsafe side at one (assignments tried in order until one fails)."""
        lv = self.levels(arc.pin)
        passes = [self.run(arc, pt, l, value, long=True).ok for l in lv]
        below = value - self.cfg.check_bracket
        fails = next((k for k, l in enumerate(lv) if not self.passes(arc, pt, l, below)), None)
        return Bracket(value, passes, fails)

    def cold_bracket(self, arc: Arc, pt: Point) -> tuple[float, float]:
        """(failing end, passing end) that hold any cell of the library: setup
        [-(d/2 + rc/2), 2 d + rd + rc/2], hold [-(2 d + rd + rc/2), d + rc/2 + 0.1 ns]."""
        d = self.d_guess[pt.clk_slew]
        rc, rd = ramp(pt.clk_slew), ramp(pt.data_slew)
        far = 2 * d + rd + rc / 2
        if arc.kind == "setup":
            return -(d / 2 + rc / 2), far
        return -far, d + rc / 2 + 0.1e-9


# ----------------------------------------------------------------------------- the search
Probe = Callable[[float], Run]


class _Seen:
    """The runs of one boundary search, by offset, and their count."""

    def __init__(self, probe: Probe, lo: float, hi: float, max_runs: int,
                 known: Sequence[Run] = ()):
        self.probe, self.lo, self.hi, self.max_runs = probe, lo, hi, max_runs
        self.runs: dict[float, Run] = {on_grid(r.offset): r for r in known}
        self.n = 0

    def at(self, v: float) -> Run:
        v = on_grid(min(max(v, self.lo), self.hi))
        if v not in self.runs:
            self.n += 1
            if self.n > self.max_runs:
                raise SimError(f"constraint search: no bracket after {self.max_runs} runs "
                               f"({sorted((x, r.ok) for x, r in self.runs.items())})")
            self.runs[v] = self.probe(v)
        return self.runs[v]

    def ends(self) -> tuple[float | None, float | None]:
        """(least passing offset, greatest failing offset below it)."""
        ok = [v for v, r in self.runs.items() if r.ok]
        p = min(ok) if ok else None
        bad = [v for v, r in self.runs.items() if not r.ok and (p is None or v < p)]
        return p, (max(bad) if bad else None)


def _inverse_push(r: Run, pushout: float) -> float | None:
    """1 / (d - d0) - 1 / (pushout d0), d0 = the settled clock-to-Q: about linear in the
    offset near the boundary, where d itself grows as 1 / (offset - a critical offset);
    zero at the boundary, positive on the passing side.  None where Q was not captured."""
    if r.d is None or not r.held:
        return None
    d0 = r.limit / (1 + pushout)
    if r.d <= d0 * (1 + 1e-3):
        return None
    return 1 / (r.d - d0) - 1 / (pushout * d0)


def boundary(probe: Probe, guess: float, step: float, res: float, lo: float, hi: float,
             pushout: float | None, max_runs: int, known: Sequence[Run] = ()) -> float:
    """The passing end of a bracket of the pass mark ``probe`` at most ``res`` wide on the
    offset grid.  From ``guess`` (its verdict first), steps of ``step`` doubling away from it
    until the verdict turns (runs in ``known`` bound the walk); then closes in: where Q was
    captured at both ends, regula falsi on :func:`_inverse_push` (``pushout`` given) with
    Illinois weights, two runs straddling each estimate; else bisection.  An error when
    [lo, hi] holds no pass or no fail, or after ``max_runs`` runs."""
    s = _Seen(probe, lo, hi, max_runs, known)
    g = on_grid(min(max(guess, lo), hi))
    first = s.at(g)
    x, h = g, step
    while True:
        p, f = s.ends()
        nxt = on_grid(min(max(x - h if first.ok else x + h, lo), hi))
        if first.ok and f is not None and nxt <= f:
            break
        if not first.ok and (p is not None and nxt >= p):
            break
        if nxt == x:
            raise SimError(f"constraint search: {'passes' if first.ok else 'fails'} from "
                           f"{g:g} s to the end of [{lo:g}, {hi:g}] s")
        if s.at(nxt).ok != first.ok:
            break
        x, h = nxt, 2 * h
    weight = {True: 1.0, False: 1.0}      # Illinois weights of the passing / failing end
    last, width = None, None
    while True:
        p, f = s.ends()
        if p is None or f is None:
            raise SimError(f"constraint search lost its bracket ({p}, {f})")
        if p - f <= res + GRID / 2:
            return p
        yp = _inverse_push(s.runs[p], pushout) if pushout else None
        yf = _inverse_push(s.runs[f], pushout) if pushout else None
        # bisection where the push-out is not defined at both ends, and after a regula falsi
        # step that did not halve the bracket (the curve is not the shape it assumes)
        slow = width is not None and p - f > width / 2
        width = p - f
        if yp is None or yf is None or not yf < 0 <= yp or slow:
            m = on_grid((p + f) / 2)
            if m in (p, f):
                return p
            s.at(m)
            width = None
            continue
        wp, wf = yp * weight[True], yf * weight[False]
        est = p + (f - p) * wp / (wp - wf)
        close = p - f <= 10 * res
        a = min(max(on_grid(est + res / 2 if close else est), f + GRID), p - GRID)
        r = s.at(a)
        if last == r.ok:                  # the same end moved twice: weigh the other less
            weight[not r.ok] *= 0.5
        else:
            weight = {True: 1.0, False: 1.0}
        last = r.ok
        if close:                         # two runs straddling a good estimate close it
            b = on_grid(a - res if r.ok else a + res)
            p, f = s.ends()
            if f < b < p:
                s.at(b)


def bisection(probe: Probe, lo: float, hi: float, res: float) -> float:
    """The plain search kept for comparison: ``lo`` must fail and ``hi`` pass, then halving
    to ``res``; the passing end."""
    if probe(lo).ok:
        raise SimError(f"constraint bisection: passes at the bracket's failing end {lo:g} s")
    if not probe(hi).ok:
        raise SimError(f"constraint bisection: fails at the bracket's passing end {hi:g} s")
    while hi - lo > res + GRID / 2:
        m = on_grid((lo + hi) / 2)
        if m in (lo, hi):
            break
        if probe(m).ok:
            hi = m
        else:
            lo = m
    return hi


@dataclass
class Warm:
    """Where a point's search starts, per assignment (index in fn.sensitizations): a guess
    and the first step out, for the short form's boundary and for the value (the long
    form's); and whether the arc's last point was set by a late flip (then the long form is
    searched directly)."""
    short: dict[int, tuple[float, float]] = field(default_factory=dict)
    value: dict[int, tuple[float, float]] = field(default_factory=dict)
    late: bool = False


@dataclass
class Found:
    value: float
    worst: int                   # index in fn.sensitizations(pin) of the assignment that set it
    # per assignment searched: its short form's boundary, and its own value
    shorts: dict[int, float] = field(default_factory=dict)
    values: dict[int, float] = field(default_factory=dict)
    late: bool = False           # a late flip (Q back after the short window) set the value


def search_point(cb: ConstraintBench, arc: Arc, pt: Point, order: Sequence[int],
                 plan: SearchPlan, warm: Warm = Warm()) -> Found:
    """The value of ``arc`` at ``pt`` (see the module doc): the first assignment of
    ``order`` searched, the others confirmed at its value in the long form (a search only
    where one fails there, which then becomes the worst).  ``warm``: where to start (none:
    the cold bracket).  Every assignment's long run at the returned value has been made:
    the runs of the bracket check at the value."""
    cfg = cb.cfg
    res, guard, max_runs = cfg.constraint_resolution, cfg.constraint_guard, cfg.max_search_runs
    pushout = cfg.pushout if plan.regula_falsi else None
    lv = cb.levels(arc.pin)
    lo, hi = cb.cold_bracket(arc, pt)
    cold = ((lo + hi) / 2, (hi - lo) / 4)
    # a warm search may leave the cold bracket (it only bounds the library's cells loosely)
    lo_w, hi_w = lo - (hi - lo), hi + (hi - lo)
    memo: dict[tuple[int, float, bool], Run] = {}
    shorts: dict[int, float] = {}
    lates: list[bool] = []

    def probe(k: int, long: bool) -> Probe:
        def run(v: float) -> Run:
            key = (k, on_grid(v), long)
            if key not in memo:
                memo[key] = cb.run(arc, pt, lv[k], on_grid(v), long)
            return memo[key]
        return run

    def long_search(k: int, start: tuple[float, float], known: list[Run]) -> float:
        p = boundary(probe(k, True), *start, res, lo_w, hi_w, pushout, max_runs, known)
        f = max(v for (kk, v, lg), r in memo.items() if kk == k and lg and not r.ok and v < p)
        lates.append(memo[(k, f, True)].late)
        return on_grid(p + guard)

    def search(k: int, failed: Run | None) -> float:
        """Assignment k's value; ``failed``: its long run that failed at the current value
        (its value lies above)."""
        if plan == SearchPlan.plain() and failed is None:
            p = bisection(probe(k, True), lo, hi, res)
            lates.append(False)
            return on_grid(p + guard)
        if not plan.short_window:        # the long form alone, with the other economies
            if failed is not None:
                return long_search(k, (failed.offset + 1e-12, 1e-12), [failed])
            start = (warm.value.get(k) if plan.warm_start else None) or cold
            return long_search(k, start, [])

        def above(guess: tuple[float, float] | None, floor: float) -> tuple[float, float]:
            # its own warm guess where that lies above a known failure, else a small step
            return guess if guess and guess[0] > floor else (floor + 1e-12, 1e-12)
        own_short = warm.short.get(k) if plan.warm_start else None
        own_value = warm.value.get(k) if plan.warm_start else None
        start, known = own_short or cold, []
        if failed is not None and warm.late and plan.warm_start:
            # a late-flip arc: the long form sets the value, the short one would only be a
            # lower bound
            return long_search(k, above(own_value, failed.offset), [failed])
        if failed is not None:
            r = probe(k, False)(failed.offset)
            if r.ok:            # passes short, fails long: a late flip above it
                return long_search(k, above(own_value, failed.offset), [failed])
            start, known = above(own_short, failed.offset), [r]
        elif warm.late and own_value:
            return long_search(k, own_value, [])
        p = boundary(probe(k, False), *start, res, lo_w, hi_w, pushout, max_runs, known)
        shorts[k] = p
        v = on_grid(p + guard)
        r = probe(k, True)(v)
        if r.ok:
            lates.append(False)
            return v
        gap = (own_value[0] - own_short[0]) if (own_value and own_short) else 4e-12
        return long_search(k, (v + max(gap, 1e-12), max(gap / 16, 0.25e-12)), [r])

    def fails_below(v: float) -> bool:
        """The bracket check's other half: ``check_bracket`` to the unsafe side of v one
        assignment fails (the worst tried first; a short run first, as the check runs)."""
        below = on_grid(v - cfg.check_bracket)
        return any(not probe(k, False)(below).ok or not probe(k, True)(below).ok
                   for k in [worst, *(k for k in order if k != worst)])

    own: dict[int, float] = {}
    v = own[order[0]] = search(order[0], None)
    worst, changes, again = order[0], 0, 0
    while True:
        failing = next((k for k in order if not probe(k, True)(v).ok), None)
        if failing is None:
            if fails_below(v):
                return Found(v, worst, shorts, own, lates[-1] if lates else False)
            # every assignment passes check_bracket below v: the search met a failure the
            # runs below it do not repeat (clock-to-Q noise: 0.5 ps on the self-test's
            # behavioural five-input DUT), so the boundary lies lower: search below again
            again += 1
            if again > 2:
                raise SimError(f"{arc} at {pt}: the verdict does not turn within "
                               f"{cfg.check_bracket:g} s of {v:g} s (not monotone)")
            below = on_grid(v - cfg.check_bracket)
            form = bool(lates and lates[-1]) or not plan.short_window
            p = boundary(probe(worst, form), below - 1e-12, 1e-12, res, lo_w, hi_w, pushout,
                         max_runs, [probe(worst, form)(below)])
            v = own[worst] = on_grid(p + guard)
            continue
        changes += 1
        if changes > len(order):
            raise SimError(f"{arc} at {pt}: the worst assignment keeps changing")
        v = own[failing] = search(failing, probe(failing, True)(v))
        worst = failing


# ----------------------------------------------------------------------------- a whole arc
Grid = dict[tuple[int, int], float]


def warm_guess(done: Grid, i: int, j: int, clk_slews: Sequence[float],
               data_slews: Sequence[float], template: Grid | None) -> tuple[float, float] | None:
    """(guess, first step) for table point (i, j) (CLK slew i, data slew j) from the arc's
    points found so far (``done``) and, where given, another pin's table of the same kind and
    edge (``template``); None when nothing is known.  Measured on esmaj3tspc_1 (tt 27 C):

    * with a template, the pin's offset from it carries down a column (the guess from the
      point above missed by 0.5 ps or less) but not along a row (11 to 48 ps at the 1.5 ns
      data slew): the point above, else the one to the left, plus the template's move; the
      first step 0.5 ps, or a twentieth of the template's move along a row;
    * without one, the bilinear guess from the three points above and to the left (missed by
      2 ps or less); else the nearest point with a first step of a twentieth of the ramp
      change (a straight line through the first two data slews missed by 310 ps at 1.5 ns)."""
    above, left = (i - 1, j), (i, j - 1)
    if template is not None and (i, j) in template:
        for ref, along_row in ((above, False), (left, True)):
            if ref in done and ref in template:
                move = template[(i, j)] - template[ref]
                return done[ref] + move, max(0.5e-12, abs(move) / 20 if along_row else 0)
    if above in done and left in done and (i - 1, j - 1) in done:
        return done[left] + done[above] - done[(i - 1, j - 1)], 0.5e-12
    near = [ab for ab in done if ab != (i, j)]
    if not near:
        return None
    n = min(near, key=lambda ab: (abs(ab[0] - i) + abs(ab[1] - j), -ab[0], -ab[1]))
    dramp = abs(ramp(clk_slews[i]) - ramp(clk_slews[n[0]])) + abs(
        ramp(data_slews[j]) - ramp(data_slews[n[1]]))
    return done[n], max(1e-12, dramp / 20)


@dataclass
class ArcResult:
    values: list[list[float]]        # [CLK slew index][data slew index]
    worst: list[list[int]]           # the assignment that set each value
    late: list[list[bool]]           # set by a late flip
    shorts: Grid = field(default_factory=dict)   # the short form's boundaries where searched


def search_arc(cb: ConstraintBench, arc: Arc, clk_slews: Sequence[float],
               data_slews: Sequence[float], plan: SearchPlan = SearchPlan(),
               template: ArcResult | None = None) -> ArcResult:
    """Every table point of ``arc`` (CLK slew major), each warm-started from the points
    before it and from ``template`` (another pin's result of the same kind and edge), the
    arc's worst assignment so far tried first."""
    n_assign = len(cb.levels(arc.pin))
    shape = lambda r: {(i, j): v for i, row in enumerate(r.values) for j, v in enumerate(row)}
    t_values = shape(template) if template else None
    t_shorts = template.shorts if template else None
    values: Grid = {}
    shorts: Grid = {}                                   # the worst assignment's short boundary
    own_values: list[Grid] = [{} for _ in range(n_assign)]     # each assignment's own
    own_shorts: list[Grid] = [{} for _ in range(n_assign)]
    worst = [[0] * len(data_slews) for _ in clk_slews]
    late = [[False] * len(data_slews) for _ in clk_slews]
    arc_worst, last_late = 0, bool(template and template.late[0][0])
    for i, cs in enumerate(clk_slews):
        for j, ds in enumerate(data_slews):
            w = Warm()
            if plan.warm_start:
                for k in range(n_assign):
                    # an assignment's own earlier values where it was searched, else the arc's
                    # (and the template's)
                    mine = warm_guess(own_values[k], i, j, clk_slews, data_slews, None)
                    mine_s = warm_guess(own_shorts[k], i, j, clk_slews, data_slews, None)
                    arcs = warm_guess(values, i, j, clk_slews, data_slews, t_values)
                    arcs_s = warm_guess(shorts, i, j, clk_slews, data_slews, t_shorts)
                    if template and not values:
                        # the first point: the template's own value (pins of one cell
                        # differed by up to 33 ps there on esmaj3tspc_1)
                        arcs = (t_values[(i, j)], 4e-12)
                        arcs_s = (t_shorts[(i, j)], 4e-12) if (i, j) in t_shorts else None
                    if k == arc_worst or not mine:
                        mine, mine_s = arcs, arcs_s
                    if mine:
                        w.value[k] = mine
                    if mine_s or mine:
                        w.short[k] = mine_s or mine
                w.late = template.late[i][j] if template else last_late
            order = list(range(n_assign))
            if plan.worst_first:
                order = [arc_worst] + [k for k in order if k != arc_worst]
            found = search_point(cb, arc, Point(cs, ds), order, plan, w)
            values[(i, j)] = found.value
            if found.worst in found.shorts:
                shorts[(i, j)] = found.shorts[found.worst]
            for k, v in found.values.items():
                own_values[k][(i, j)] = v
            for k, v in found.shorts.items():
                own_shorts[k][(i, j)] = v
            worst[i][j], late[i][j] = found.worst, found.late
            arc_worst, last_late = found.worst, found.late
    grid = [[values[(i, j)] for j in range(len(data_slews))] for i in range(len(clk_slews))]
    return ArcResult(grid, worst, late, shorts)


def check_arc(cb: ConstraintBench, arc: Arc, clk_slews: Sequence[float],
              data_slews: Sequence[float], committed: Sequence[Sequence[float]]
              ) -> tuple[list[list[float]], list[dict]]:
    """The bracket check of every committed value of ``arc``; returns (the values as the
    check regenerates them: the committed one where its bracket holds, else a new search
    from it, so that the Liberty comparison shows how far it moved) and one record per
    value (point, value, verdicts)."""
    values, records = [], []
    for i, cs in enumerate(clk_slews):
        row = []
        for j, ds in enumerate(data_slews):
            pt = Point(cs, ds)
            v = committed[i][j]
            with cb.b.ledger.account(arc.kind):
                br = cb.bracket(arc, pt, v)
            rec = {"pin": arc.pin, "kind": arc.kind, "edge": arc.edge, "i": i, "j": j,
                   "clk_slew": cs, "data_slew": ds, "value": v, "passes": br.passes,
                   "fails_below": br.fails_below, "ok": br.ok}
            if not br.ok:
                with cb.b.ledger.account(f"{arc.kind} (search after a failed bracket)"):
                    order = list(range(len(cb.levels(arc.pin))))
                    start = {k: (v, 1e-12) for k in order}
                    found = search_point(cb, arc, pt, order, SearchPlan(), Warm(start, start))
                rec["searched"] = found.value
                v = found.value
            records.append(rec)
            row.append(v)
        values.append(row)
    return values, records
