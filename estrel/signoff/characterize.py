"""Characterize a registered threshold cell (its function's inputs, CLK, Q) at one corner:
Liberty figures.

Everything at one corner runs in ONE ngspice session (:class:`estrel.signoff.sim.Session`):
a single bench deck whose sources are all ``pulse`` sources and whose load is one capacitor;
each experiment ``alter``s them and runs a short transient; temperatures are looped inside.

Definitions (thresholds as the kit Liberty: delays 50 % -> 50 %, slews 20 %-80 %)
-------------------------------------------------------------------------------
* Inputs are ideal linear ramps; a slew s (20-80 %) is a full ramp of s/0.6.
* Sensitizing: each input is driven with the other inputs at the levels of
  :meth:`estrel.cells.ThresholdFunction.sensitization` (the deciding assignment nearest the
  tie: for A+B+C >= 2, pin A with B=1, C=0; pin B with A=1, C=0; pin C with A=1, B=0), so the
  driven pin decides Q.  Clock-to-Q tables are the slowest Q rise and Q fall over every
  input and each of its sensitizing assignments, energy through each input in turn.  The bench has one source per input.
* clock-to-Q (cell_rise / cell_fall): CLK rise 50 % to Q 50 %, data settled half a period
  before the edge; table index_1 = CLK slew, index_2 = load on Q.
* rise/fall_transition: 20-80 % time of Q in the same runs.
* setup (setup_rising) and hold (hold_rising) of each data pin, for D rising
  (rise_constraint) and D falling (fall_constraint), table index_1 = CLK slew
  (related_pin_transition), index_2 = data slew (constrained_pin_transition), load
  ``constraint_load``.  As in the kit Liberty, the constraint is where clock-to-Q is pushed
  out by 10 %: a reference run with the data settled (``ref_settle`` = 2 ns before the edge)
  gives d0.  A run passes only if Q takes the captured value with clock-to-Q <= 1.1 d0 AND
  still holds it at the next rising CLK edge: the edge under test is followed by one whole clock period (``watch``, at
  least 5 ns; CLK falls half-way) in which Q must never cross 50 % back and must end on the
  right side.  (Judging "kept" right after the edge passed hold offsets at which Q fell back
  0.4-2.5 ns later.)  Setup time s = t(CLK 50 %) - t(D 50 %); hold time
  h = t(D 50 %) - t(CLK 50 %) for D changing away from the captured value after the edge.
  A fast first CLK pulse (20 ps ramp, series source ``vclki``) sets Q to the old value; the
  edge under test has the tabled CLK slew.  Bisection with a fixed number of steps
  (``bisect_steps``) over a bracket sized by the clock-to-Q d of the table (setup
  [-(d/2 + rc/2), 2d + rd + rc/2], hold [-(2d + rd + rc/2), d + rc/2 + 0.1 ns], rc/rd the
  full CLK/data ramps).  The passing end is returned, so the figure is pessimistic by at
  most (bracket width) / 2**steps (about 1-2.5 ps at tt with 10 steps).  A bracket whose
  failing end is never reached is an error, not a figure.  The figure is the worst over
  every assignment of the other inputs where the pin decides Q (``fn.sensitizations``): the
  first bisected, each further one tried at the time found so far and bisected above it
  only where it fails there.
* Pin capacitance: the charge the ideal source delivers into the pin over one ramp (integral
  of its current from the ramp start to ``cap_settle`` = 1 ns after its end, where the
  charge has settled: a shorter window moved the figures by 7 to 24 %), divided by VDD;
  rise and fall separately (fall: the charge returned).  It includes the Miller charge of
  the gates the pin switches.  Every state the pin can see is measured (a data pin with CLK
  low and high and the other inputs at every level, CLK with the inputs at every vector,
  Q clocked to the function first) and the largest is the figure: ``rise`` and ``fall``
  are the worst over the states, ``worst`` the larger of the two (Liberty
  ``capacitance``), ``states`` every state's pair.
* Energy: supply energy VDD * integral(i(VPWR) + i(VPB)) per clock cycle, the window
  [edge - 0.375 T, edge + 0.625 T) with T = twice the table period (so the window edges
  fall where the supply current has died out), split at edge + 0.25 T into the CLK-rise
  and CLK-fall part; data changes at edge - 0.25 T.  ``static``: clock only, every input
  vector held (``static_by_vector``); ``static_low_cycle`` / ``static_high_cycle`` the
  worst vector with result 0 / 1, ``static_worst_cycle`` the worst of all.  ``toggle``:
  each input in turn toggling before every edge with the others at each of its sensitizing
  assignments (Q rises and falls on alternate edges), a Q-rise and a Q-fall cycle of the
  running toggle per input and assignment (``toggle_by_pin``); ``toggle_internal_cycle`` =
  their mean minus the load energy C_L VDD^2 / 2 per cycle, where that is largest.
  Liberty: CLK internal_power = the two parts of the worst clock-only cycle; Q internal_power (related
  CLK) = the worst toggling input's Q-rise cycle minus C_L VDD^2 minus the worst
  clock-only cycle, and its Q-fall cycle minus the worst clock-only cycle: a toggling
  sequence then adds up to what was measured, a clock-only cycle to its worst case.
* Runs: 9 clock-to-Q runs + 1 probe (sets the period); per pin, 4 constraints x 4 table
  points x (1 + bisect_steps) runs for the first assignment and 2 (or 2 + bisect_steps)
  for each further one; (n + 1) x 2^n pin-cap runs; 2^n + one energy run per input and
  sensitizing assignment: 680 to 900 transients at tt for 3 inputs (the progress lines
  count them).  The energy drawn by the input sources is not supply energy and is not
  counted.
"""
from __future__ import annotations

import json
import time
from itertools import product
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Iterable

from ..cells import ThresholdFunction
from .sim import (VDD, Dut, Session, SimError, deck_header, pulse, ramp, run_folder, supplies)

H = VDD / 2
INIT_RAMP = 20e-12   # full ramp of the first, Q-setting clock pulse of the constraint runs


@dataclass
class CharConfig:
    clk_slews: tuple[float, ...] = (0.01e-9, 0.1e-9, 0.5e-9)
    loads: tuple[float, ...] = (0.5e-15, 5e-15, 20e-15)
    constraint_clk_slews: tuple[float, ...] = (0.01e-9, 0.5e-9)
    data_slews: tuple[float, ...] = (0.01e-9, 0.5e-9)
    constraint_load: float = 5e-15
    pushout: float = 0.10
    bisect_steps: int = 10
    # a constraint run follows Q for one clock period of at least this much after the edge
    watch: float = 5e-9
    # the reference run of a setup/hold search has its data settled this long before the edge
    ref_settle: float = 2e-9
    cap_slew: float = 0.1e-9
    cap_settle: float = 1.0e-9
    energy_clk_slew: float = 0.1e-9
    energy_data_slew: float = 0.1e-9
    energy_load: float = 5e-15
    probe_period: float = 8e-9

    @classmethod
    def from_dict(cls, d: dict) -> "CharConfig":
        return cls(**{k: tuple(v) if isinstance(v, list) else v for k, v in d.items()})
    # Largest transient step: tables, caps and energy at 2 ps (a 0.5 fF Q edge is ~20 ps
    # 20-80 %); the many short bisection runs at 10 ps (clock-to-Q within 0.1 ps of 1 ps).
    tmax: float = 2e-12
    tmax_constraint: float = 10e-12


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]   # values[i][j] at index_1[i], index_2[j]


@dataclass
class CellChar:
    """Figures of one DUT at one corner and temperature, SI units (s, F, J)."""
    cell: str
    corner: str
    temp: float
    vdd: float
    config: dict
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    setup: dict          # pin -> {"rise": Table, "fall": Table}
    hold: dict           # pin -> {"rise": Table, "fall": Table}
    pin_cap: dict        # pin -> {"rise": F, "fall": F, "worst": F, "states": {state: [rise, fall]}}
    energy: dict         # see module doc
    nsims: int = 0
    seconds: float = 0.0

    def to_json(self, path: Path) -> None:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def from_json(cls, path: Path) -> "CellChar":
        d = json.loads(Path(path).read_text())
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            d[k] = Table(**d[k])
        for k in ("setup", "hold"):
            d[k] = {p: {e: Table(**t) for e, t in v.items()} for p, v in d[k].items()}
        return cls(**d)


# ----------------------------------------------------------------------------- the bench
def bench_deck(dut: Dut, corner: str, fn: ThresholdFunction) -> str:
    """Every source a ``pulse`` (one per input of ``fn``, CLK as two in series), one load."""
    dut.check_inputs(fn)
    lines = [deck_header(dut, corner, f"characterization bench of {dut.subckt}"), supplies()]
    for pin in (p.lower() for p in fn.inputs):
        lines.append(f"v{pin} {pin} 0 {pulse(0, 0, 0, 1e-11, 1e-11, 1, 2)}")
    # CLK = vclk (the edges under test) + vclki in series (a fast first edge that only sets Q)
    lines.append(f"vclki clk clki {pulse(0, 0, 0, 1e-11, 1e-11, 1, 2)}")
    lines.append(f"vclk clki 0 {pulse(0, 0, 0, 1e-11, 1e-11, 1, 2)}")
    lines.append(dut.instance())
    lines.append("cload q 0 5e-15")
    return "\n".join(lines)


class Bench:
    """The single characterization deck of a DUT with threshold function ``fn`` at one
    corner, driven through a Session."""

    def __init__(self, dut: Dut, fn: ThresholdFunction, corner: str, folder: Path | None = None,
                 cfg: CharConfig | None = None):
        self.dut, self.fn, self.corner = dut, fn, corner
        self.cfg = cfg or CharConfig()
        self.lead = fn.inputs[0]          # the input the clock-to-Q and energy runs go through
        self.folder = run_folder(dut, "char", corner, folder)
        self.s = Session(self.folder, bench_deck(dut, corner, fn), "char")

    def close(self):
        self.s.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    # --- stimulus helpers (times are 50 % points)
    def dc(self, pin: str, level: int):
        self.s.alter_dc(f"v{pin.lower()}", VDD * level)

    def edge(self, pin: str, t: float, slew: float, rising: bool):
        r = ramp(slew)
        v1, v2 = (0, VDD) if rising else (VDD, 0)
        self.s.alter_pulse(f"v{pin.lower()}", v1, v2, t - r / 2, r, r, 1.0, 2.0)

    def blip(self, pin: str, t1: float, t2: float, slew: float, rising_first: bool):
        """Change at t1, change back at t2 (50 % points)."""
        r = ramp(slew)
        v1, v2 = (0, VDD) if rising_first else (VDD, 0)
        pw = t2 - t1 - r
        if pw < 0:
            raise SimError(f"blip on {pin}: {t2 - t1:.3g} s is shorter than the ramp {r:.3g} s")
        self.s.alter_pulse(f"v{pin.lower()}", v1, v2, t1 - r / 2, r, r, pw, 1.0)

    def clock(self, e1: float, period: float, slew: float):
        """Rising CLK edges (50 %) at e1, e1+period, ...; 50 % duty."""
        r = ramp(slew)
        if period / 2 < r * 1.1:
            raise SimError(f"clock period {period:.3g} s too short for a ramp of {r:.3g} s")
        self.s.alter_dc("vclki", 0)
        self.s.alter_pulse("vclk", 0, VDD, e1 - r / 2, r, r, period / 2 - r, period)

    def init_and_edge(self, e1: float, width: float, e2: float, slew: float, period: float):
        """A fast CLK pulse at e1 (``INIT_RAMP``, ``width`` high) that only sets Q, then one
        clock period with the slew under test: rising edge at e2, falling at e2 + period / 2
        (50 % points); the next rising edge would be at e2 + period."""
        ri, r = INIT_RAMP, ramp(slew)
        if e1 + width + ri / 2 > e2 - r / 2:
            raise SimError("init clock pulse overlaps the edge under test")
        if period / 2 < 1.1 * r:
            raise SimError(f"clock period {period:.3g} s too short for a ramp of {r:.3g} s")
        self.s.alter_pulse("vclki", 0, VDD, e1 - ri / 2, ri, ri, width - ri, 1.0)
        self.s.alter_pulse("vclk", 0, VDD, e2 - r / 2, r, r, period / 2 - r, 2.0)

    def load(self, c: float):
        self.s.cmd(f"alter cload = {c:.6g}")

    def sensitize(self, pin: str):
        for other, lvl in self.fn.sensitization(pin).items():
            self.dc(other, lvl)

    # --- measures
    @staticmethod
    def m_delay(name: str, t_from: float, q_rising: bool) -> str:
        d = "rise" if q_rising else "fall"
        return (f"{name} trig v(clk) val={H:g} td={t_from:.6g} rise=1 "
                f"targ v(q) val={H:g} td={t_from:.6g} {d}=1")

    @staticmethod
    def m_slew(name: str, t_from: float, q_rising: bool) -> str:
        lo, hi = 0.2 * VDD, 0.8 * VDD
        if q_rising:
            return (f"{name} trig v(q) val={lo:g} td={t_from:.6g} rise=1 "
                    f"targ v(q) val={hi:g} td={t_from:.6g} rise=1")
        return (f"{name} trig v(q) val={hi:g} td={t_from:.6g} fall=1 "
                f"targ v(q) val={lo:g} td={t_from:.6g} fall=1")

    # --- experiments
    def clk_to_q(self, clk_slew: float, load: float, period: float, pin: str | None = None,
                 levels: dict[str, int] | None = None) -> tuple[float, float, float, float]:
        """(d_rise, d_fall, tr_rise, tr_fall) through ``pin`` (default the first input) with
        the others at ``levels`` (default its first sensitizing assignment): edges e1 (Q<-0),
        e2 (Q rises), e3."""
        pin = pin or self.lead
        rc = ramp(clk_slew)
        rd = ramp(self.cfg.energy_data_slew)
        e1 = 0.05e-9 + rc
        for other, lvl in (self.fn.sensitization(pin) if levels is None else levels).items():
            self.dc(other, lvl)
        self.blip(pin, e1 + period / 2, e1 + 1.5 * period, self.cfg.energy_data_slew, True)
        self.clock(e1, period, clk_slew)
        self.load(load)
        e2, e3 = e1 + period, e1 + 2 * period
        self.s.tran(e3 + period / 2 - rd, self.cfg.tmax)
        m = self.s.meas([self.m_delay("dr", e2 - rc, True), self.m_delay("df", e3 - rc, False),
                         self.m_slew("sr", e2 - rc, True), self.m_slew("sf", e3 - rc, False)])
        if None in m.values():
            raise SimError(f"clock-to-Q at slew {clk_slew:g}, load {load:g}: {m}; see {self.s.logpath}")
        return m["dr"], m["df"], m["sr"], m["sf"]

    def clk_to_q_worst(self, clk_slew: float, load: float, period: float
                       ) -> tuple[float, float, float, float]:
        """(d_rise, d_fall, tr_rise, tr_fall): the slowest Q rise and Q fall over every input
        and each of its sensitizing assignments, each with the transition of its own run
        (which input brings Q can change the delay: 3.7 % in the pulsed latch)."""
        runs = [self.clk_to_q(clk_slew, load, period, pin, lv) for pin in self.fn.inputs
                for lv in self.fn.sensitizations(pin)]
        rise = max(runs, key=lambda r: r[0])
        fall = max(runs, key=lambda r: r[1])
        return rise[0], fall[1], rise[2], fall[3]

    def d_guess(self, clk_slew: float, period: float) -> float:
        """The clock-to-Q that sizes a setup/hold search at this CLK slew (its bracket, its
        clock period): the lead input's slower edge at the constraint load.  Every search of
        a constraint (characterization, re-simulated arc, committed-value verdict) sizes its
        plan with it, so that a committed value is judged by the very runs that found it."""
        dr, df, _, _ = self.clk_to_q(clk_slew, self.cfg.constraint_load, period)
        return max(dr, df)

    def constraint_run(self, pin: str, kind: str, d_rising: bool, offset: float, clk_slew: float,
                       data_slew: float, plan: dict) -> tuple[float | None, bool]:
        """One run of a setup/hold check; returns (clock-to-Q at edge e2 or None, Q held).

        A fast CLK pulse at e1 sets Q to the old value; the edge under test is at e2, the
        next rising edge would be at e2 + plan["period"] (CLK falls half-way).
        setup: D changes (to the value Q must take) at e2 - offset.
        hold:  D takes the value Q must keep at tm (after e1), changes away at e2 + offset.
        The other inputs sit at ``plan["levels"]`` (an assignment where ``pin`` decides Q).
        Q held: after the edge Q never crosses 50 % back before the next rising edge, and
        ends on the captured side.
        """
        e2, period = plan["e2"], plan["period"]
        tstop = e2 + period
        rc = ramp(clk_slew)
        for other, lvl in plan["levels"].items():
            self.dc(other, lvl)
        if kind == "setup":
            self.edge(pin, e2 - offset, data_slew, d_rising)
            q_rising = d_rising
        else:
            self.blip(pin, plan["tm"], e2 + offset, data_slew, rising_first=not d_rising)
            q_rising = not d_rising
        self.init_and_edge(plan["e1"], plan["width"], e2, clk_slew, period)
        self.load(self.cfg.constraint_load)
        self.s.tran(tstop, self.cfg.tmax_constraint)
        back = "fall" if q_rising else "rise"
        m = self.s.meas([self.m_delay("d", e2 - rc, q_rising),
                         f"back when v(q)={H:g} td={e2 - rc:.6g} {back}=1",
                         f"qend find v(q) at={tstop - 2e-12:.6g}"])
        qend = m["qend"]
        held = (m["back"] is None and qend is not None
                and ((qend > H) if q_rising else (qend < H)))
        return m["d"], held

    def constraint_plan(self, kind: str, clk_slew: float, data_slew: float,
                        d_guess: float, levels: dict[str, int]) -> tuple[dict, float, float]:
        """(plan, failing end, passing end) of a setup or hold bisection with the other
        inputs at ``levels``.

        ``d_guess``: clock-to-Q at this CLK slew (from the table); it sizes the bracket and the
        run.  Brackets: setup [-(d/2 + rc/2) .. 2 d + rd + rc/2], hold
        [-(2 d + rd + rc/2) .. d + rc/2 + 0.1 ns], rd / rc the full data / CLK ramps.  In a
        hold run D has held the captured value for at least the setup bracket's passing end
        (2 d + rd + rc/2, plus a ramp) when it leaves, at every offset of the bracket: the
        hold found is that of settled data, not of a short pulse (a pulse made the tspc
        cell's hold up to 5 ps more pessimistic).  The clock period after the edge under
        test: ``watch``, or longer where the ramps and the clock-to-Q need it."""
        rc, rd = ramp(clk_slew), ramp(data_slew)
        far = 2 * d_guess + rd + rc / 2
        if kind == "setup":
            lo, hi = -(d_guess / 2 + rc / 2), far
        else:
            lo, hi = -far, d_guess + rc / 2 + 0.1e-9
        e1 = 0.02e-9 + INIT_RAMP
        width = max(d_guess, 0.1e-9)              # CLK high long enough for Q to follow
        tm = e1 + d_guess + rd / 2                # hold runs: first D change (50 %)
        e2 = max(tm + 2 * far + rd + 0.05e-9, e1 + width + INIT_RAMP / 2 + rc / 2 + 0.01e-9)
        period = max(self.cfg.watch, 4 * (d_guess + rc + rd))
        return {"e1": e1, "width": width, "e2": e2, "tm": tm, "period": period,
                "levels": dict(levels)}, lo, hi

    def constraint_limit(self, pin: str, kind: str, d_rising: bool, clk_slew: float,
                         data_slew: float, plan: dict, far: float) -> float:
        """The longest clock-to-Q a passing run may have: (1 + push-out) x d0, d0 measured with
        the data settled: setup, D changing ``ref_settle`` (at least ``far``, the bracket's
        passing end) before the edge; hold, D at the captured value for ``ref_settle`` before
        the edge and leaving ``far`` after it.  (At the bracket's end alone, 0.38 ns before
        the edge, the tspc cell's falling clock-to-Q was still 2 % slow, which made its
        setup 5 ps optimistic.)  An error when even that run fails."""
        lead = max(self.cfg.ref_settle, far)
        rd = ramp(data_slew)
        ref = dict(plan)
        if kind == "setup":
            ref["e2"] = max(plan["e2"], plan["e1"] + plan["width"] + INIT_RAMP + lead + rd)
            offset = lead
        else:
            ref["e2"] = max(plan["e2"], plan["tm"] + lead + rd)
            offset = far
        d0, held = self.constraint_run(pin, kind, d_rising, offset, clk_slew, data_slew, ref)
        if d0 is None or not held:
            raise SimError(f"{kind} {pin} {'rise' if d_rising else 'fall'}: reference run fails "
                           f"(offset {offset:.3g} s); see {self.s.logpath}")
        return (1 + self.cfg.pushout) * d0

    def constraint_ok(self, pin: str, kind: str, d_rising: bool, offset: float, clk_slew: float,
                      data_slew: float, plan: dict, limit: float) -> bool:
        """One run's verdict: Q captured within ``limit`` and held to the next clock edge."""
        d, held = self.constraint_run(pin, kind, d_rising, offset, clk_slew, data_slew, plan)
        return held and d is not None and d <= limit

    def constraint_judge(self, pin: str, kind: str, d_rising: bool, clk_slew: float,
                         data_slew: float, d_guess: float, levels: dict[str, int]
                         ) -> tuple[dict, float, float, float]:
        """(plan, failing end, passing end, limit) of a setup or hold search with the other
        inputs at ``levels``: the plan and its reference run, which judge every run of the
        search (:meth:`constraint_ok`) whatever its offset."""
        plan, lo, hi = self.constraint_plan(kind, clk_slew, data_slew, d_guess, levels)
        return plan, lo, hi, self.constraint_limit(pin, kind, d_rising, clk_slew, data_slew,
                                                   plan, hi)

    def constraint(self, pin: str, kind: str, d_rising: bool, clk_slew: float, data_slew: float,
                   d_guess: float, levels: dict[str, int] | None = None) -> float:
        """Setup or hold time by bisection on the 10 % clock-to-Q push-out (fixed step count),
        each run judged by :meth:`constraint_ok` (Q held to the next clock edge), with the
        other inputs at ``levels``.

        Default: the worst case over the data, every sensitizing assignment of ``pin``: the
        first (``fn.sensitization``) bisected over its bracket, each further one first run at
        the time found so far; where it passes there, its own time is no larger (the runs
        pass on one side of a time) and the time stands, else it is bisected between that
        failing time and its bracket's passing end."""
        if levels is not None:
            plan, lo, hi, limit = self.constraint_judge(pin, kind, d_rising, clk_slew, data_slew,
                                                        d_guess, levels)
            t, failed_once = self._bisect(pin, kind, d_rising, clk_slew, data_slew, plan, limit,
                                          lo, hi)
            if not failed_once:     # the bracket's failing end was never confirmed
                raise SimError(f"{kind} {pin}: passes over the whole bracket down to {lo:.3g} s; "
                               f"see {self.s.logpath}")
            return t
        first, *more = self.fn.sensitizations(pin)
        worst = self.constraint(pin, kind, d_rising, clk_slew, data_slew, d_guess, first)
        for lv in more:
            plan, _lo, hi, limit = self.constraint_judge(pin, kind, d_rising, clk_slew, data_slew,
                                                         d_guess, lv)
            if not self.constraint_ok(pin, kind, d_rising, worst, clk_slew, data_slew, plan, limit):
                worst, _ = self._bisect(pin, kind, d_rising, clk_slew, data_slew, plan, limit,
                                        worst, hi)
        return worst

    def _bisect(self, pin: str, kind: str, d_rising: bool, clk_slew: float, data_slew: float,
                plan: dict, limit: float, lo: float, hi: float) -> tuple[float, bool]:
        """(the passing end after ``bisect_steps`` halvings of [lo (failing), hi (passing)],
        whether any run failed)."""
        lo0 = lo
        for _ in range(self.cfg.bisect_steps):
            mid = (lo + hi) / 2
            if self.constraint_ok(pin, kind, d_rising, mid, clk_slew, data_slew, plan, limit):
                hi = mid
            else:
                lo = mid
        return hi, lo != lo0

    def pin_cap(self, pin: str, slew: float, settle: float) -> dict:
        """Settled charge / VDD of ``pin`` in every state of the cell, rise and fall, and the
        worst.  States: a data pin with CLK low and with CLK high and the other inputs at
        every level; CLK with the inputs at every vector.  Each run first clocks the cell
        once (Q = the function of the levels), then ramps the pin up at t1 and down at t2;
        the charge its source delivers is integrated from the start of a ramp to ``settle``
        after its end (the charge has settled there: the figure does not depend on the
        window)."""
        r = ramp(slew)
        t0 = 0.05e-9 + INIT_RAMP
        t1 = t0 + 0.8e-9 + r
        t2 = t1 + r + settle + 0.1e-9
        self.load(self.cfg.constraint_load)
        others = [p for p in self.fn.inputs if p != pin]
        states = []
        if pin == "CLK":
            for bits in product((0, 1), repeat=len(self.fn.inputs)):
                states.append((None, dict(zip(self.fn.inputs, bits))))
        else:
            for clk in (0, 1):
                for bits in product((0, 1), repeat=len(others)):
                    states.append((clk, dict(zip(others, bits))))
        src = f"v{pin.lower()}"
        out: dict[str, list[float]] = {}
        for clk, levels in states:
            for p, lvl in levels.items():
                self.dc(p, lvl)
            # one fast CLK pulse sets Q (vclki); CLK itself then stays low or high (vclk)
            self.s.alter_pulse("vclki", 0, VDD, t0 - INIT_RAMP / 2, INIT_RAMP, INIT_RAMP, 0.3e-9, 1.0)
            if pin == "CLK":
                self.blip("CLK", t1, t2, slew, True)
            else:
                self.s.alter_dc("vclk", 0)
                if clk:    # CLK high from after the init pulse through the measurement
                    self.s.alter_pulse("vclk", 0, VDD, t0 + 0.45e-9, INIT_RAMP, INIT_RAMP, 1.0, 2.0)
                self.blip(pin, t1, t2, slew, True)
            self.s.tran(t2 + r / 2 + settle + 0.05e-9, self.cfg.tmax)
            m = self.s.meas([f"qr integ i({src}) from={t1 - r / 2:.6g} to={t1 + r / 2 + settle:.6g}",
                             f"qf integ i({src}) from={t2 - r / 2:.6g} to={t2 + r / 2 + settle:.6g}"])
            if None in m.values():
                raise SimError(f"pin cap {pin}: {m}; see {self.s.logpath}")
            # ngspice source current flows + -> - through the source: delivering charge is negative.
            label = ("" if clk is None else f"CLK={clk} ") + " ".join(f"{p}={v}" for p, v in levels.items())
            out[label] = [-m["qr"] / VDD, m["qf"] / VDD]
        rise = max(v[0] for v in out.values())
        fall = max(v[1] for v in out.values())
        return {"rise": rise, "fall": fall, "worst": max(rise, fall), "states": out}

    def energy(self, period: float) -> dict:
        """Supply energy (VPWR and VPB) per clock cycle at clock period T = 2 x ``period``
        (the bench period: every window edge then lies where the supply current has died
        out), ``energy_load`` on Q.  A cycle is the window [e - 3T/8, e + 5T/8) around a
        rising CLK edge e, split at e + T/4 into its CLK-rise and CLK-fall parts; data
        changes a quarter period before a rising edge.

        * clock only: each input vector held, the third cycle of a running clock (Q and the
          inner nodes settled to the vector); per result the worst vector;
        * Q toggling: each input in turn with the others at each of its sensitizing
          assignments, changing before every rising edge (Q rises and falls on alternate
          edges); a Q-rise and a Q-fall cycle of the running toggle (the fourth and fifth
          edges), per input and assignment."""
        cfg = self.cfg
        T = 2 * period
        rd = ramp(cfg.energy_data_slew)
        e0 = 0.05e-9 + ramp(cfg.energy_clk_slew)
        edges = [e0 + k * T for k in range(5)]
        self.load(cfg.energy_load)

        def cycle(e: float) -> tuple[list[str], tuple[str, str]]:
            a, b, c = e - 0.375 * T, e + 0.25 * T, e + 0.625 * T
            names = (f"r{int(round(e * 1e12))}", f"f{int(round(e * 1e12))}")
            specs = []
            for nm, (x, y) in zip(names, ((a, b), (b, c))):
                specs += [f"{nm}p integ i(vpwr) from={x:.6g} to={y:.6g}",
                          f"{nm}b integ i(vpb) from={x:.6g} to={y:.6g}"]
            return specs, names

        def joules(m: dict, names: tuple[str, str]) -> tuple[float, float]:
            if None in m.values():
                raise SimError(f"energy: {m}; see {self.s.logpath}")
            return tuple(-VDD * (m[f"{nm}p"] + m[f"{nm}b"]) for nm in names)

        static: dict[str, list[float]] = {}
        for bits in product((0, 1), repeat=len(self.fn.inputs)):
            for p, b in zip(self.fn.inputs, bits):
                self.dc(p, b)
            self.clock(e0, T, cfg.energy_clk_slew)
            self.s.tran(edges[2] + 0.625 * T + 1e-12, cfg.tmax)
            specs, names = cycle(edges[2])
            static["".join(map(str, bits))] = list(joules(self.s.meas(specs), names))
        toggle: dict[str, list[float]] = {}
        for pin in self.fn.inputs:
            for levels in self.fn.sensitizations(pin):
                for p, lvl in levels.items():
                    self.dc(p, lvl)
                # 0, then 1 from a quarter period before edge 1, 0 before edge 2, ... (period 2T)
                self.s.alter_pulse(f"v{pin.lower()}", 0, VDD, edges[1] - 0.25 * T - rd / 2, rd,
                                   rd, T - rd, 2 * T)
                self.clock(e0, T, cfg.energy_clk_slew)
                self.s.tran(edges[4] + 0.625 * T + 1e-12, cfg.tmax)
                specs3, n3 = cycle(edges[3])     # Q rises at odd edges
                specs4, n4 = cycle(edges[4])
                m = self.s.meas(specs3 + specs4)
                label = f"{pin} ({' '.join(f'{p}={v}' for p, v in levels.items())})"
                toggle[label] = [sum(joules(m, n3)), sum(joules(m, n4))]
        cl = cfg.energy_load
        fn = self.fn

        def result(key: str) -> int:
            return fn(*(int(c) for c in key))

        worst = max(static, key=lambda k: sum(static[k]))
        low = max((k for k in static if not result(k)), key=lambda k: sum(static[k]))
        high = max((k for k in static if result(k)), key=lambda k: sum(static[k]))
        internal = {p: (r + f - cl * VDD ** 2) / 2 for p, (r, f) in toggle.items()}
        tpin = max(internal, key=internal.get)
        e_static = sum(static[worst])
        return {
            "period": T, "load": cl, "clk_slew": cfg.energy_clk_slew,
            "data_slew": cfg.energy_data_slew,
            "static_by_vector": static,
            "static_low_cycle": sum(static[low]), "static_low_vector": low,
            "static_high_cycle": sum(static[high]), "static_high_vector": high,
            "static_worst_cycle": e_static, "static_worst_vector": worst,
            # Liberty CLK internal_power: the worst clock-only cycle's two parts
            "static_clk_rise": static[worst][0], "static_clk_fall": static[worst][1],
            "toggle_by_pin": toggle,
            "toggle_internal_cycle": internal[tpin], "toggle_pin": tpin,
            # Liberty Q internal_power (related CLK): what a Q edge's cycle of the worst
            # toggling input adds to the worst clock-only cycle (the rise without the
            # C_L VDD^2 the supply puts into the load)
            "q_rise_internal": toggle[tpin][0] - cl * VDD ** 2 - e_static,
            "q_fall_internal": toggle[tpin][1] - e_static,
        }

    def plan_period(self) -> float:
        """Period of the table runs from one probe at the slowest point (largest slew, load)."""
        cfg = self.cfg
        dr, df, sr, sf = self.clk_to_q(max(cfg.clk_slews), max(cfg.loads), cfg.probe_period)
        dmax = max(dr, df) + max(sr, sf)
        rc = ramp(max(cfg.clk_slews))
        return max(2 * dmax + ramp(cfg.energy_data_slew) + 0.2e-9, 2.4 * rc)


def _nearest(xs, x):
    return min(range(len(xs)), key=lambda i: abs(xs[i] - x))


def characterize(dut: Dut, fn: ThresholdFunction, corner: str = "tt",
                 temps: Iterable[float] = (27,), cfg: CharConfig | None = None,
                 folder: Path | None = None, pins: Iterable[str] | None = None) -> list[CellChar]:
    """All figures of a DUT with threshold function ``fn`` at one corner, one ngspice session,
    each temperature in turn.  ``pins``: the inputs whose setup and hold are measured (default
    every input of ``fn``); capacitance is measured on every input and CLK."""
    cfg = cfg or CharConfig()
    pins = tuple(fn.inputs if pins is None else pins)
    if not set(pins) <= set(fn.inputs):
        raise ValueError(f"pins {pins}: not all inputs of {fn}")
    out = []
    with Bench(dut, fn, corner, folder, cfg) as b:
        for temp in temps:
            t0 = time.monotonic()
            n0 = b.s.ntran
            b.s.temp(temp)

            def progress(step: str) -> None:
                # long runs show progress: one line per finished group of arcs
                print(f"  [{dut.subckt} {corner} {temp:g} C] {step}: {b.s.ntran - n0} transients, "
                      f"{time.monotonic() - t0:.0f} s", flush=True)

            period = b.plan_period()
            tabs = {k: [[0.0] * len(cfg.loads) for _ in cfg.clk_slews] for k in ("dr", "df", "sr", "sf")}
            for i, sl in enumerate(cfg.clk_slews):
                for j, cl in enumerate(cfg.loads):
                    for k, v in zip(("dr", "df", "sr", "sf"), b.clk_to_q_worst(sl, cl, period)):
                        tabs[k][i][j] = v
            progress(f"clock-to-Q and transition tables ({len(cfg.clk_slews)} x {len(cfg.loads)})")
            guess = {cs: b.d_guess(cfg.clk_slews[_nearest(cfg.clk_slews, cs)], period)
                     for cs in cfg.constraint_clk_slews}
            setup, hold = {}, {}
            for pin in pins:
                setup[pin], hold[pin] = {}, {}
                for kind, dest in (("setup", setup), ("hold", hold)):
                    for d_rising in (True, False):
                        vals = []
                        for cs in cfg.constraint_clk_slews:
                            vals.append([b.constraint(pin, kind, d_rising, cs, ds, guess[cs])
                                         for ds in cfg.data_slews])
                        dest[pin]["rise" if d_rising else "fall"] = Table(
                            list(cfg.constraint_clk_slews), list(cfg.data_slews), vals)
                progress(f"setup and hold of {pin}")
            caps = {p: b.pin_cap(p, cfg.cap_slew, cfg.cap_settle) for p in (*fn.inputs, "CLK")}
            energy = b.energy(period)
            progress("pin capacitances and energy")
            ix = (list(cfg.clk_slews), list(cfg.loads))
            out.append(CellChar(
                cell=dut.subckt, corner=corner, temp=temp, vdd=VDD, config=asdict(cfg),
                cell_rise=Table(*ix, tabs["dr"]), cell_fall=Table(*ix, tabs["df"]),
                rise_transition=Table(*ix, tabs["sr"]), fall_transition=Table(*ix, tabs["sf"]),
                setup=setup, hold=hold, pin_cap=caps, energy=energy,
                nsims=b.s.ntran - n0, seconds=time.monotonic() - t0))
    return out


# ----------------------------------------------------------------------------- one arc again
def arc_resim(dut: Dut, fn: ThresholdFunction, pin: str, table: str, i: int, j: int,
              corner: str = "tt", temp: float = 27, timing_type: str | None = None,
              cfg: CharConfig | None = None, folder: Path | None = None,
              char: CellChar | None = None) -> float:
    """Re-simulate one Liberty table point of a DUT with threshold function ``fn``, in Liberty
    units (ns).

    pin="Q", table in cell_rise/cell_fall/rise_transition/fall_transition: point
    (CLK slew index i, load index j).  pin an input of ``fn`` with timing_type
    setup_rising/hold_rising and table rise_constraint/fall_constraint: point (CLK slew
    index i, data slew index j).
    Uses a fresh session in its own folder (``arc_<corner>``).  ``char``: take corner,
    temperature and configuration from an earlier characterization (e.g. its JSON).
    """
    if char is not None:
        corner, temp, cfg = char.corner, char.temp, CharConfig.from_dict(char.config)
    cfg = cfg or CharConfig()
    if pin.upper() != "Q" and pin not in fn.inputs:
        raise ValueError(f"pin {pin}: neither Q nor an input of {fn}")
    folder = run_folder(dut, "arc", corner, folder)
    with Bench(dut, fn, corner, folder, cfg) as b:
        b.s.temp(temp)
        period = b.plan_period()
        if pin.upper() == "Q":
            k = ("cell_rise", "cell_fall", "rise_transition", "fall_transition").index(table)
            return b.clk_to_q_worst(cfg.clk_slews[i], cfg.loads[j], period)[k] * 1e9
        kind = {"setup_rising": "setup", "hold_rising": "hold"}[timing_type]
        d_rising = {"rise_constraint": True, "fall_constraint": False}[table]
        cs, ds = cfg.constraint_clk_slews[i], cfg.data_slews[j]
        dg = b.d_guess(cfg.clk_slews[_nearest(cfg.clk_slews, cs)], period)
        return b.constraint(pin, kind, d_rising, cs, ds, dg) * 1e9


def constraint_verdicts(dut: Dut, fn: ThresholdFunction,
                        runs: Iterable[tuple[str, str, str, int, int, float]], corner: str = "tt",
                        temp: float = 27, cfg: CharConfig | None = None,
                        folder: Path | None = None) -> list[tuple[bool, ...]]:
    """Pass or fail of single setup/hold runs, one per (pin, timing_type, table, i, j,
    offset in ns): at table point (CLK slew index i, data slew index j) with the data change
    that far from the edge (a setup or hold time as Liberty gives it), each judged as the
    characterizer judges its bisection runs (Q takes the captured value within the 10 %
    push-out and holds it to the next clock edge), once per sensitizing assignment of the
    other inputs (a verdict per assignment, in the order of ``fn.sensitizations``).  A
    committed constraint must pass at every assignment; the same value moved to the unsafe
    side must fail at one.  One session for all runs."""
    cfg = cfg or CharConfig()
    folder = run_folder(dut, "verdict", corner, folder)
    out = []
    with Bench(dut, fn, corner, folder, cfg) as b:
        b.s.temp(temp)
        period = b.plan_period()
        d_at: dict[int, float] = {}
        judges: dict[tuple, tuple[dict, float, float, float]] = {}
        for pin, timing_type, table, i, j, offset_ns in runs:
            if pin not in fn.inputs:
                raise ValueError(f"pin {pin}: not an input of {fn}")
            kind = {"setup_rising": "setup", "hold_rising": "hold"}[timing_type]
            d_rising = {"rise_constraint": True, "fall_constraint": False}[table]
            cs, ds = cfg.constraint_clk_slews[i], cfg.data_slews[j]
            ic = _nearest(cfg.clk_slews, cs)
            if ic not in d_at:
                d_at[ic] = b.d_guess(cfg.clk_slews[ic], period)
            verdicts = []
            for lv in fn.sensitizations(pin):
                key = (pin, kind, d_rising, i, j, tuple(sorted(lv.items())))
                if key not in judges:       # one reference run per point and assignment
                    judges[key] = b.constraint_judge(pin, kind, d_rising, cs, ds, d_at[ic], lv)
                plan, _lo, _hi, limit = judges[key]
                verdicts.append(b.constraint_ok(pin, kind, d_rising, offset_ns * 1e-9, cs, ds,
                                                plan, limit))
            out.append(tuple(verdicts))
    return out


def char_json(dut: Dut, corner: str, temp: float) -> Path:
    return run_folder(dut, "char", corner) / f"char_{corner}_{temp:g}.json"
