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
  (rise_constraint) and D falling (fall_constraint), 3 x 3 tables as the kit's: index_1 =
  CLK slew (related_pin_transition), index_2 = data slew (constrained_pin_transition), load
  ``constraint_load``.  As in the kit Liberty, the constraint is where clock-to-Q is pushed
  out by 10 % over its value with the data settled (``ref_settle`` = 2 ns before the CLK
  ramp); a run passes only if Q takes the captured value within that AND still holds it at
  the next rising CLK edge one period of at least ``watch`` (5 ns) later.  Setup time s =
  t(CLK 50 %) - t(D 50 %); hold time h = t(D 50 %) - t(CLK 50 %) for D changing away from
  the captured value after the edge.  The runs, the search (warm starts across the table,
  the worst assignment first, short windows to close in and long ones to confirm, regula
  falsi on the push-out) and the bracket check of a committed value are
  :mod:`estrel.signoff.constraint`'s; each value is the worst over every assignment of the
  other inputs where the pin decides Q (``fn.sensitizations``), within 0.07 ps of its
  boundary on the safe side.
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
* Runs: 9 x (inputs x assignments) clock-to-Q runs + 1 probe (sets the period); a few
  short and long runs per setup/hold value (the cost report, reports/, counts them by
  figure); (n + 1) x 2^n pin-cap runs; 2^n + one energy run per input and sensitizing
  assignment.  The progress lines count transients and CPU-s.  The energy drawn by the
  input sources is not supply energy and is not counted.
"""
from __future__ import annotations

import json
import time
from itertools import product
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Iterable

from ..cells import ThresholdFunction
from .constraint import (INIT_RAMP, Arc, ArcResult, ConstraintBench, Point, SearchPlan,
                         check_arc, search_arc, search_point)
from .sim import (VDD, Dut, Ledger, Session, SimError, deck_header, pulse, ramp, run_folder,
                  supplies)

H = VDD / 2


@dataclass
class CharConfig:
    clk_slews: tuple[float, ...] = (0.01e-9, 0.1e-9, 0.5e-9)
    loads: tuple[float, ...] = (0.5e-15, 5e-15, 20e-15)
    # setup/hold tables 3 x 3 as the kit's (CLK slew x data slew, 0.01 .. 1.5 ns), the middle
    # data slew near the 0.05 ns at which a kit flop's Q (a library cell's data) arrives
    constraint_clk_slews: tuple[float, ...] = (0.01e-9, 0.5e-9, 1.5e-9)
    data_slews: tuple[float, ...] = (0.01e-9, 0.05e-9, 1.5e-9)
    constraint_load: float = 5e-15
    pushout: float = 0.10
    # a constraint run's long form follows Q for one clock period of at least this much
    watch: float = 5e-9
    # the reference clock-to-Q of a setup/hold search: the data settled this long before
    # the CLK ramp begins
    ref_settle: float = 2e-9
    # a constraint run: nothing moves for ``quiet`` after the Q-setting pulse (the sa
    # cell's precharge); a hold run's data sits at the captured value for ``hold_settle``
    # before the CLK ramp and its own leaving ramp begin; the short form ends ``short_tail``
    # after the latest passing clock-to-Q
    quiet: float = 1.0e-9
    hold_settle: float = 1.0e-9
    short_tail: float = 0.2e-9
    # a searched setup/hold value: its bracket's passing end (at most ``constraint_resolution``
    # above a fail) plus ``constraint_guard``; the check of a committed value: pass at it,
    # fail ``check_bracket`` to the unsafe side (estrel.signoff.constraint)
    constraint_resolution: float = 0.04e-12
    constraint_guard: float = 0.1e-12
    check_bracket: float = 0.5e-12
    max_search_runs: int = 40
    cap_slew: float = 0.1e-9
    cap_settle: float = 1.0e-9
    energy_clk_slew: float = 0.1e-9
    energy_data_slew: float = 0.1e-9
    energy_load: float = 5e-15
    probe_period: float = 8e-9
    # Largest transient step: 2 ps everywhere (a 0.5 fF Q edge is ~20 ps 20-80 %; a
    # setup/hold boundary moves up to 0.27 ps at 5 ps steps and 1.4 ps at 10 ps).
    tmax: float = 2e-12
    tmax_constraint: float = 2e-12

    @classmethod
    def from_dict(cls, d: dict) -> "CharConfig":
        return cls(**{k: tuple(v) if isinstance(v, list) else v for k, v in d.items()})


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
    # transients and CPU-s by figure ({figure: {"transients", "cpu_s"}}): "characterization"
    # (this run) and, where made, "check" (the bracket check of its setup/hold values)
    cost: dict = field(default_factory=dict)
    # the bracket check of committed setup/hold values (a check run), one record per value
    brackets: list = field(default_factory=list)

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
    # a step that arms a run's stop condition (ngspice drops a "time >" condition that lies
    # before the previous run's end, and the run then stops at once)
    lines.append(f"vwatch watch 0 {pulse(0, 0, 0, 1e-11, 1e-11, 1, 2)}")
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
        self.ledger = Ledger(self.s)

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
        """A CLK pulse that sets Q: rising fast (``INIT_RAMP``) at e1, falling at e1 + width
        with the slew under test, as a running clock's edge before the one under test would
        (a 20 ps fall left other charge on a TSPC's dynamic nodes: its clock-to-Q at a 1.5 ns
        CLK slew came out 10 ps slower); then one clock period with the slew under test:
        rising edge at e2, falling at e2 + period / 2 (50 % points); the next rising edge
        would be at e2 + period."""
        ri, r = INIT_RAMP, ramp(slew)
        if width < ri / 2 + r / 2:
            raise SimError(f"init clock pulse of {width:.3g} s too short for its ramps")
        if e1 + width + r / 2 > e2 - r / 2:
            raise SimError("init clock pulse overlaps the edge under test")
        if period / 2 < 1.1 * r:
            raise SimError(f"clock period {period:.3g} s too short for a ramp of {r:.3g} s")
        self.s.alter_pulse("vclki", 0, VDD, e1 - ri / 2, ri, r, width - ri / 2 - r / 2, 1.0)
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
                         self.m_slew("sr", e2 - rc, True), self.m_slew("sf", e3 - rc, False)],
                        required=("dr", "df", "sr", "sf"),
                        what=f"clock-to-Q at slew {clk_slew:g}, load {load:g}")
        return m["dr"], m["df"], m["sr"], m["sf"]

    def clk_to_q_runs(self, clk_slew: float, load: float, period: float
                      ) -> list[tuple[float, float, float, float]]:
        """:meth:`clk_to_q` through every input at each of its sensitizing assignments (which
        input brings Q can change the delay: 3.7 % in the pulsed latch)."""
        return [self.clk_to_q(clk_slew, load, period, pin, lv) for pin in self.fn.inputs
                for lv in self.fn.sensitizations(pin)]

    def clk_to_q_worst(self, clk_slew: float, load: float, period: float
                       ) -> tuple[float, float, float, float]:
        """(d_rise, d_fall, tr_rise, tr_fall): the slowest Q rise and Q fall of
        :meth:`clk_to_q_runs`, each with the transition of its own run."""
        runs = self.clk_to_q_runs(clk_slew, load, period)
        rise = max(runs, key=lambda r: r[0])
        fall = max(runs, key=lambda r: r[1])
        return rise[0], fall[1], rise[2], fall[3]

    def d_guess(self, clk_slew: float, period: float) -> float:
        """The clock-to-Q that sizes the setup/hold runs at this CLK slew (init pulse, clock
        period after the edge, cold bracket): the lead input's slower edge at the constraint
        load, the clock slowed where the slew needs it.  The check of a committed value
        measures it again the same way, so it is judged by the very runs that found it."""
        period = max(period, 2.4 * ramp(clk_slew))
        dr, df, _, _ = self.clk_to_q(clk_slew, self.cfg.constraint_load, period)
        return max(dr, df)

    def constraints(self, period: float) -> ConstraintBench:
        """The setup/hold runs of this bench at every constraint CLK slew of the table."""
        with self.ledger.account("setup/hold reference"):
            guess = {cs: self.d_guess(cs, period) for cs in self.cfg.constraint_clk_slews}
        return ConstraintBench(self, guess)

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
                             f"qf integ i({src}) from={t2 - r / 2:.6g} to={t2 + r / 2 + settle:.6g}"],
                            required=("qr", "qf"), what=f"pin cap {pin}")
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

        def measured(specs: list[str]) -> dict:
            return self.s.meas(specs, required=[sp.split()[0] for sp in specs], what="energy")

        def joules(m: dict, names: tuple[str, str]) -> tuple[float, float]:
            return tuple(-VDD * (m[f"{nm}p"] + m[f"{nm}b"]) for nm in names)

        static: dict[str, list[float]] = {}
        for bits in product((0, 1), repeat=len(self.fn.inputs)):
            for p, b in zip(self.fn.inputs, bits):
                self.dc(p, b)
            self.clock(e0, T, cfg.energy_clk_slew)
            self.s.tran(edges[2] + 0.625 * T + 1e-12, cfg.tmax)
            specs, names = cycle(edges[2])
            static["".join(map(str, bits))] = list(joules(measured(specs), names))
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
                m = measured(specs3 + specs4)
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


# committed setup/hold tables of one temperature: (pin, kind, edge) -> values[i][j] in s
Committed = dict[tuple[str, str, str], list[list[float]]]
ARCS = [(kind, d_rising) for kind in ("setup", "hold") for d_rising in (True, False)]


def constraint_tables(b: "Bench", cons: ConstraintBench, pins: Iterable[str],
                       committed: Committed | None, plan: SearchPlan,
                       progress) -> tuple[dict, dict, list[dict]]:
    """(setup, hold, bracket records) of ``pins``: searched, or with ``committed`` each
    committed value checked by its bracket."""
    cfg = b.cfg
    cs, ds = list(cfg.constraint_clk_slews), list(cfg.data_slews)
    tables: dict[str, dict] = {"setup": {}, "hold": {}}
    records: list[dict] = []
    templates: dict[tuple[str, bool], ArcResult] = {}
    for pin in pins:
        for kind, d_rising in ARCS:
            arc = Arc(pin, kind, d_rising)
            if committed is None:
                with b.ledger.account(kind):
                    res = search_arc(cons, arc, cs, ds, plan, templates.get((kind, d_rising)))
                values = res.values
                templates[(kind, d_rising)] = res
            else:
                key = (pin, kind, arc.edge)
                if key not in committed:
                    raise KeyError(f"no committed {kind} table for {pin} {arc.edge}")
                values, recs = check_arc(cons, arc, cs, ds, committed[key])
                records += recs
            tables[kind].setdefault(pin, {})[arc.edge] = Table(cs, ds, values)
        progress(f"setup and hold of {pin}")
    return tables["setup"], tables["hold"], records


def self_check(b: "Bench", period: float, setup: dict, hold: dict) -> tuple[list[dict], dict]:
    """The bracket check of freshly searched values, as CI runs it on committed ones (new
    reference runs, every value passes at itself and fails ``check_bracket`` below):
    (records, its cost by figure).  A value that fails its own check is an error."""
    values: Committed = {(pin, kind, edge): t.values
                         for kind, tables in (("setup", setup), ("hold", hold))
                         for pin, edges in tables.items() for edge, t in edges.items()}
    main = b.ledger
    b.ledger = Ledger(b.s)
    try:
        _, _, records = constraint_tables(b, b.constraints(period), list(setup), values,
                                          SearchPlan(), lambda step: None)
        cost = b.ledger.figures
    finally:
        b.ledger = main
    bad = [r for r in records if not r["ok"]]
    if bad:
        raise SimError(f"{b.dut.subckt}: {len(bad)} searched setup/hold value(s) fail their own "
                       f"bracket check, e.g. {bad[0]}; see {b.s.logpath}")
    return records, cost


def characterize(dut: Dut, fn: ThresholdFunction, corner: str = "tt",
                 temps: Iterable[float] = (27,), cfg: CharConfig | None = None,
                 folder: Path | None = None, pins: Iterable[str] | None = None,
                 committed: dict[float, Committed] | None = None,
                 plan: SearchPlan = SearchPlan(), check: bool = False) -> list[CellChar]:
    """All figures of a DUT with threshold function ``fn`` at one corner, one ngspice session,
    each temperature in turn.  ``pins``: the inputs whose setup and hold are measured (default
    every input of ``fn``); capacitance is measured on every input and CLK.

    ``committed`` ({temperature: committed setup/hold tables}): the check of committed views;
    every other figure is measured again, and each committed setup/hold value checked by its
    bracket (records in ``CellChar.brackets``; a value whose bracket fails is searched again
    from it).  Otherwise the values are searched (``plan``), and with ``check`` then checked
    by their bracket as CI will check them, the cost of that check recorded.  ``CellChar.cost``
    holds transients and CPU-s by figure: "characterization" or, for the check of committed
    views, "check"."""
    cfg = cfg or CharConfig()
    pins = tuple(fn.inputs if pins is None else pins)
    if not set(pins) <= set(fn.inputs):
        raise ValueError(f"pins {pins}: not all inputs of {fn}")
    out = []
    with Bench(dut, fn, corner, folder, cfg) as b:
        for temp in temps:
            t0 = time.monotonic()
            n0 = b.s.ntran
            b.ledger = Ledger(b.s)
            b.s.temp(temp)

            def progress(step: str) -> None:
                # long runs show progress: one line per finished group of arcs
                tot = b.ledger.total()
                print(f"  [{dut.subckt} {corner} {temp:g} C] {step}: {b.s.ntran - n0} transients, "
                      f"{time.monotonic() - t0:.0f} s, {tot['cpu_s']:.0f} CPU-s", flush=True)

            with b.ledger.account("clock-to-Q and transition"):
                period = b.plan_period()
                tabs = {k: [[0.0] * len(cfg.loads) for _ in cfg.clk_slews]
                        for k in ("dr", "df", "sr", "sf")}
                for i, sl in enumerate(cfg.clk_slews):
                    for j, cl in enumerate(cfg.loads):
                        for k, v in zip(("dr", "df", "sr", "sf"), b.clk_to_q_worst(sl, cl, period)):
                            tabs[k][i][j] = v
            progress(f"clock-to-Q and transition tables ({len(cfg.clk_slews)} x {len(cfg.loads)})")
            cons = b.constraints(period)
            setup, hold, brackets = constraint_tables(
                b, cons, pins, None if committed is None else committed[temp], plan, progress)
            with b.ledger.account("capacitance"):
                caps = {p: b.pin_cap(p, cfg.cap_slew, cfg.cap_settle) for p in (*fn.inputs, "CLK")}
            with b.ledger.account("energy"):
                energy = b.energy(period)
            progress("pin capacitances and energy")
            cost = {"characterization" if committed is None else "check": b.ledger.figures}
            if check and committed is None:
                brackets, cost["check"] = self_check(b, period, setup, hold)
                progress("bracket check of every setup/hold value")
            ix = (list(cfg.clk_slews), list(cfg.loads))
            out.append(CellChar(
                cell=dut.subckt, corner=corner, temp=temp, vdd=VDD, config=asdict(cfg),
                cell_rise=Table(*ix, tabs["dr"]), cell_fall=Table(*ix, tabs["df"]),
                rise_transition=Table(*ix, tabs["sr"]), fall_transition=Table(*ix, tabs["sf"]),
                setup=setup, hold=hold, pin_cap=caps, energy=energy,
                nsims=b.s.ntran - n0, seconds=time.monotonic() - t0, cost=cost,
                brackets=brackets))
    return out


# ----------------------------------------------------------------------------- one arc again
def _arc(pin: str, timing_type: str, table: str) -> Arc:
    kind = {"setup_rising": "setup", "hold_rising": "hold"}[timing_type]
    return Arc(pin, kind, {"rise_constraint": True, "fall_constraint": False}[table])


def arc_resim(dut: Dut, fn: ThresholdFunction, pin: str, table: str, i: int, j: int,
              corner: str = "tt", temp: float = 27, timing_type: str | None = None,
              cfg: CharConfig | None = None, folder: Path | None = None,
              char: CellChar | None = None) -> float:
    """Re-simulate one Liberty table point of a DUT with threshold function ``fn``, in Liberty
    units (ns).

    pin="Q", table in cell_rise/cell_fall/rise_transition/fall_transition: point
    (CLK slew index i, load index j).  pin an input of ``fn`` with timing_type
    setup_rising/hold_rising and table rise_constraint/fall_constraint: point (CLK slew
    index i, data slew index j), searched afresh (from the cold bracket, every assignment).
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
        cons = b.constraints(period)
        pt = Point(cfg.constraint_clk_slews[i], cfg.data_slews[j])
        order = list(range(len(fn.sensitizations(pin))))
        found = search_point(cons, _arc(pin, timing_type, table), pt, order, SearchPlan())
        return found.value * 1e9


def constraint_brackets(dut: Dut, fn: ThresholdFunction,
                        values: Iterable[tuple[str, str, str, int, int, float]],
                        corner: str = "tt", temp: float = 27, cfg: CharConfig | None = None,
                        folder: Path | None = None, plan: SearchPlan | None = None):
    """The bracket check (:meth:`ConstraintBench.bracket`) of setup/hold values, one per
    (pin, timing_type, table, i, j, value in ns) at table point (CLK slew index i, data slew
    index j), in one session: a :class:`estrel.signoff.constraint.Bracket` each.  With
    ``plan``, each value is searched instead (the value given is ignored) and the found
    value's bracket returned."""
    cfg = cfg or CharConfig()
    folder = run_folder(dut, "bracket", corner, folder)
    out = []
    with Bench(dut, fn, corner, folder, cfg) as b:
        b.s.temp(temp)
        cons = b.constraints(b.plan_period())
        for pin, timing_type, table, i, j, value_ns in values:
            if pin not in fn.inputs:
                raise ValueError(f"pin {pin}: not an input of {fn}")
            arc = _arc(pin, timing_type, table)
            pt = Point(cfg.constraint_clk_slews[i], cfg.data_slews[j])
            v = value_ns * 1e-9
            if plan is not None:
                order = list(range(len(fn.sensitizations(pin))))
                v = search_point(cons, arc, pt, order, plan).value
            out.append(cons.bracket(arc, pt, v))
    return out


def char_json(dut: Dut, corner: str, temp: float) -> Path:
    return run_folder(dut, "char", corner) / f"char_{corner}_{temp:g}.json"
