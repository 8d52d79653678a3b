"""The independent bench's measurements: each a batch of copies of the DUT in one deck.

Written apart from estrel.signoff.characterize: its own stimuli (PWL sources, a kit dfxtp_1
per input launching the data of the clock-to-Q runs), its own search (none: a claimed
setup or hold value is tried just inside and just outside, every sensitizing assignment of
the other inputs), its own windows (capacitance integrated over 2 ns, energy over whole
periods of a clock that runs on) and its own reading of the results.  What it shares with
the characterizer are the definitions the datasheet states (thresholds, slews, loads, the
10 % push-out, the clock period of the energy figures), the kit's models and the extracted
netlists.

An experiment puts independent copies of the DUT (each with its own sources and nets, names
prefixed ``k<n>_``) into one deck where their events fall together (the walk's points, the
capacitance states), so the models load once per batch; where each copy has events of its
own (a setup/hold trial's data edge, an energy case's toggling input), every copy would set
the time step of all the others, and the decks are split (a deck per reference of the
trials, a deck per energy case).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping, Sequence

from estrel.cells import MAJ3, ThresholdFunction
from estrel.signoff.extract import subckt_ports

from . import spice as S
from .spice import HALF, VDD

SUPPLY_PINS = ("VPWR", "VGND", "VPB", "VNB")
RAMP_FRACTION = 0.6          # a 20-80 % slew s is an ideal ramp of s / 0.6 (datasheet)
KIT_DFF = "sky130_fd_sc_hd__dfxtp_1"
# Time step of the setup and hold trials: a trial's verdict turns on a 10 % push-out of a
# clock-to-Q of 80-500 ps, judged 5 ps from the claim; 5 ps steps move clock-to-Q by < 0.2 ps.
TRIAL_STEP = 5e-12
# The datasheet's setup and hold runs ("How each figure is measured"): after the Q-setting
# pulse nothing moves for QUIET; the reference's data settles REF_SETTLE before the CLK ramp
# begins; a hold run's data sits at the captured value HOLD_SETTLE before the CLK ramp and
# its own leaving ramp begin.
QUIET = 1e-9
REF_SETTLE = 2e-9
HOLD_SETTLE = 1e-9


def ramp(slew: float) -> float:
    return slew / RAMP_FRACTION


# ----------------------------------------------------------------------------- the DUT
@dataclass(frozen=True)
class Part:
    netlist: Path
    subckt: str
    nets: Mapping[str, str]       # port -> DUT pin (A, CLK, Q, VPWR ...) or an inner net


@dataclass(frozen=True)
class Dut:
    """Something with the inputs of a threshold function (estrel.cells.ThresholdFunction: the
    function's definition, shared with every check), CLK, Q and supplies: one extracted cell,
    or the kit pair (maj3_1 driving dfxtp_1)."""
    name: str
    parts: tuple[Part, ...]
    fn: ThresholdFunction

    @property
    def inputs(self) -> tuple[str, ...]:
        return self.fn.inputs

    def f(self, bits: Sequence[int]) -> int:
        return self.fn(*bits)

    @property
    def includes(self) -> list[Path]:
        return sorted({p.netlist for p in self.parts})

    def cards(self, prefix: str, nets: Mapping[str, str]) -> list[str]:
        """X cards of one copy: DUT pins on ``nets``; inner nets prefixed."""
        pins = {*self.inputs, "CLK", "Q", *SUPPLY_PINS}
        out = []
        for k, part in enumerate(self.parts):
            conn = {port: (nets[n] if n in pins else f"{prefix}{n}") for port, n in part.nets.items()}
            out.append(S.instance(f"x{prefix}d{k}", part.netlist, part.subckt, conn))
        return out


def cell_dut(name: str, netlist: Path, fn: ThresholdFunction) -> Dut:
    ports = subckt_ports(netlist, name)
    return Dut(name, (Part(Path(netlist), name, {p: p.upper() for p in ports}),), fn)


def kit_pair_dut(maj3: Path, dff: Path) -> Dut:
    """sky130_fd_sc_hd__maj3_1 (A B C -> X) driving sky130_fd_sc_hd__dfxtp_1 (D -> Q)."""
    m, d = "sky130_fd_sc_hd__maj3_1", KIT_DFF
    sup = {p: p for p in SUPPLY_PINS}
    return Dut("maj3_1 + dfxtp_1",
               (Part(Path(maj3), m, {"A": "A", "B": "B", "C": "C", "X": "mx", **sup}),
                Part(Path(dff), d, {"D": "mx", "CLK": "CLK", "Q": "Q", **sup})), MAJ3)


def supplies() -> list[str]:
    return ["vdd_dut vdd_dut 0 {:g}".format(VDD), "vss_dut vss_dut 0 0",
            "vdd_aux vdd_aux 0 {:g}".format(VDD)]


DUT_SUPPLY = {"VPWR": "vdd_dut", "VPB": "vdd_dut", "VGND": "vss_dut", "VNB": "vss_dut"}


# ----------------------------------------------------------------------------- clock-to-Q
@dataclass
class Edge:
    prev: tuple[int, ...]
    vec: tuple[int, ...]
    q_rising: bool
    delay: float
    slew: float


def walk_clock_to_q(dut: Dut, dff: Path, vectors: Sequence[tuple[int, ...]],
                    points: Sequence[tuple[float, float]], folder: Path, corner: str = "tt",
                    temp: float = 27.0, period: float = 3e-9) -> dict[tuple[float, float], list[Edge]]:
    """Clock-to-Q of every Q change along ``vectors`` (each vector launched by a kit dfxtp_1
    per input one cycle before the DUT captures it), for each (CLK slew, load) point: one
    DUT copy per point, each on its own clock source, all fed by the same launch flops.

    Launch flops are clocked 1 ns after the DUT edges (20 ps ramps), so the data change
    lies 1.3 ns after one DUT edge and ~1.7 ns before the next: far from any setup (0.7 ns
    at most, the tspc cell's at a 0.5 ns CLK slew) or hold (0.6 ns, the pl cell's) window at
    every point.  The period (3 ns) is the bench's cost: the walk runs every vector at a
    time step of 2 ps at most.
    """
    n = len(vectors)
    first = 1.0e-9
    edges = [first + k * period for k in range(n + 2)]
    body = supplies()
    lclk = S.clock(first + 1e-9, period, 20e-12, n + 1)
    body.append(f"vclkl clkl 0 {lclk}")
    for i, p in enumerate(dut.inputs):
        # flop i captures vectors[k][i] at launch edge k (1 ns after DUT edge k); the DUT
        # takes it at DUT edge k + 1.  The first launch edge sets the first vector.
        lv = [VDD * vectors[0][i]] + [VDD * v[i] for v in vectors]
        times = [edges[k] + 1e-9 - period / 2 for k in range(n)]
        body.append(f"vdl_{p} dl_{p} 0 {S.steps(lv, times, 50e-12)}")
        body.append(S.instance(f"xl_{p}", dff, KIT_DFF, {"CLK": "clkl", "D": f"dl_{p}", "Q": f"in_{p}",
                                                       "VPWR": "vdd_aux", "VPB": "vdd_aux",
                                                       "VGND": "vss_dut", "VNB": "vss_dut"}))
    ctl = [f"tran {S.TSTEP:g} {edges[n + 1] + 0.2e-9:.6g} 0 {S.TSTEP:g}"]
    qs = [dut.f(v) for v in vectors]
    changes = [k for k in range(1, n) if qs[k] != qs[k - 1]]
    for j, (cslew, load) in enumerate(points):
        pre = f"k{j}_"
        r = ramp(cslew)
        body.append(f"v{pre}clk {pre}clk 0 {S.clock(first, period, r, n + 2)}")
        nets = {**DUT_SUPPLY, "CLK": f"{pre}clk", "Q": f"{pre}q",
                **{p: f"in_{p}" for p in dut.inputs}}
        body += dut.cards(pre, nets)
        body.append(f"c{pre}q {pre}q 0 {load:g}")
        for k in changes:
            e = edges[k + 1]                  # DUT edge that captures vectors[k]
            d = "rise" if qs[k] else "fall"
            lo, hi = (0.2 * VDD, 0.8 * VDD) if qs[k] else (0.8 * VDD, 0.2 * VDD)
            t0 = e - r
            ctl.append(f"meas tran {pre}d{k} trig v({pre}clk) val={HALF:g} td={t0:.6g} rise=1 "
                       f"targ v({pre}q) val={HALF:g} td={t0:.6g} {d}=1")
            ctl.append(f"meas tran {pre}s{k} trig v({pre}q) val={lo:g} td={t0:.6g} {d}=1 "
                       f"targ v({pre}q) val={hi:g} td={t0:.6g} {d}=1")
    v = S.run(folder, S.deck(f"clock-to-Q walk of {dut.name}", [*dut.includes, dff], corner, temp,
                             body, ctl), "walk")
    out = {}
    for j, pt in enumerate(points):
        got = []
        for k in changes:
            d, s = v.get(f"k{j}_d{k}"), v.get(f"k{j}_s{k}")
            if d is None or s is None:
                raise RuntimeError(f"{dut.name}: no Q change at vector {k} {vectors[k]} "
                                   f"(point {pt}); see {folder}/walk.out")
            got.append(Edge(tuple(vectors[k - 1]), tuple(vectors[k]), bool(qs[k]), d, s))
        out[pt] = got
    return out


# ----------------------------------------------------------------------------- setup and hold
@dataclass(frozen=True)
class Trial:
    """One setup or hold run: ``pin`` changes ``edge`` ("rise": data rising) ``offset``
    seconds before (setup) or after (hold) the CLK edge, the others at ``levels``."""
    pin: str
    kind: str                   # setup | hold
    edge: str                   # rise | fall (of the data)
    levels: tuple[tuple[str, int], ...]
    offset: float
    tag: str = ""

    @property
    def captured(self) -> int:
        """The value Q must take at the edge under test."""
        rising = self.edge == "rise"
        return int(rising) if self.kind == "setup" else int(not rising)


@dataclass
class TrialResult:
    trial: Trial
    delay: float | None         # CLK 50 % -> Q 50 % at the edge under test
    went_back: bool             # Q crossed 50 % back before the next rising edge
    q_end: float | None         # Q just before the next rising edge
    limit: float                # 1.1 x the reference clock-to-Q
    passed: bool


def trial_groups(trials: Sequence[Trial]) -> list[list[int]]:
    """Indices of the trials grouped by what their reference copy is (pin, levels of the
    others, the value captured), in order of first appearance."""
    groups: dict[tuple, list[int]] = {}
    for i, t in enumerate(trials):
        groups.setdefault((t.pin, t.levels, t.captured), []).append(i)
    return list(groups.values())


def constraint_trials(dut: Dut, trials: Sequence[Trial], folder: Path, clk_slew: float,
                      data_slew: float, load: float, watch: float = 5e-9, pushout: float = 0.10,
                      corner: str = "tt", temp: float = 27.0) -> list[TrialResult]:
    """Every trial against a reference copy (the same pin and levels, the data settled 2 ns
    before the edge), in the order given: one deck per reference (:func:`trial_groups`,
    folders g0, g1, ...), each trial a DUT copy in it.  One deck of every trial costs far
    more: each copy's data edge sets the time step of all the others."""
    out: list[TrialResult | None] = [None] * len(trials)
    for g, group in enumerate(trial_groups(trials)):
        res = trial_deck(dut, [trials[i] for i in group], Path(folder) / f"g{g}", clk_slew,
                         data_slew, load, watch, pushout, corner, temp)
        for i, r in zip(group, res):
            out[i] = r
    return out


def trial_deck(dut: Dut, trials: Sequence[Trial], folder: Path, clk_slew: float,
               data_slew: float, load: float, watch: float, pushout: float,
               corner: str, temp: float) -> list[TrialResult]:
    """Run every trial as its own DUT copy in one deck, each against a reference copy
    (the same pin and levels, the data settled 2 ns before the edge): a trial passes when Q
    reaches the captured value within (1 + pushout) x the reference clock-to-Q and stays on
    that side (never crossing 50 % back) until the next rising CLK edge ``watch`` later.

    Each copy has a CLK of its own and is framed as the datasheet defines its runs ("How
    each figure is measured", Setup, Hold), times being 50 % points and rc, rd the full CLK
    and data ramps (a 20-80 % slew s is a ramp of s / 0.6):

    * CLK, at the CLK slew given: a first rising edge at e1 (1 ns, later for a slow ramp)
      that sets Q to the opposite value, high 1 ns (a ramp and 0.2 ns for a slow one), then
      :data:`QUIET` with nothing moving (the sa cell's precharge); the edge under test at e2,
      CLK falling half-way to the next rising edge ``watch`` later;
    * the reference: the data's ramp ends :data:`REF_SETTLE` before the CLK ramp under test
      begins;
    * setup: the data changes to the value Q must take at e2 - offset;
    * hold: the data's ramp to the captured value ends :data:`HOLD_SETTLE` before the CLK
      ramp and before its own leaving ramp begin, and it leaves at e2 + offset;
    * e2 as early as that allows with no data ramp beginning before the quiet time has
      passed ("placed as early as they can be"): the time from the first pulse to the edge
      follows the copy's own offset and data slew, as in the datasheet's runs.  A CLK shared
      by the deck, placed for its reference, gave the hold copies at a 1.5 ns data slew a
      longer quiet time, and the pl cell's holds there grow with it (B, D rising: 415.9 ps
      at 1 ns, 420 to 424 ps at 2 ns, 428 to 432 ps at 5 ns; runs of the characterizer's
      ConstraintBench with its quiet time changed, outside CI, on the tree of 631b0f6 with
      this bench's changes, 1 core).

    Q is read from the start of the edge's ramp or later, once the first pulse has settled.
    """
    rc, rd = ramp(clk_slew), ramp(data_slew)
    e1 = max(1e-9, rc / 2 + 0.2e-9)
    high = max(1e-9, rc + 0.2e-9)
    free = e1 + high + rc / 2 + QUIET          # the first data ramp may begin here
    watch = max(watch, 2 * rc + 1e-9)

    def edge_under_test(t: Trial | None) -> float:
        if t is None:                           # the reference's ramp after the quiet time
            return free + rd + REF_SETTLE + rc / 2
        if t.kind == "setup":
            return free + max(rc / 2, rd / 2 + t.offset)
        return free + rd + HOLD_SETTLE + max(rc / 2, rd / 2 - t.offset)

    body = supplies()
    refs: dict[tuple, int] = {}
    copies: list[tuple[str, Trial | None, tuple]] = []
    for t in trials:
        key = (t.pin, t.levels, t.captured)
        if key not in refs:
            refs[key] = len(copies)
            copies.append(("ref", None, key))
        copies.append(("trial", t, key))
    tstop = max(edge_under_test(t) for _, t, _ in copies) + watch + 0.02e-9
    # where each copy's next rising edge begins: Q crossing back counts before it only (the
    # deck runs on to the latest copy's next edge)
    next_edge: list[float] = []
    ctl = [f"tran {TRIAL_STEP:g} {tstop:.6g} 0 {TRIAL_STEP:g}"]
    for j, (kind, t, key) in enumerate(copies):
        pin, levels, cap = key
        pre = f"k{j}_"
        old = 1 - cap
        e2 = edge_under_test(t)
        e3 = e2 + watch
        next_edge.append(e3 - rc / 2)
        body.append(f"v{pre}clk {pre}clk 0 " + S.pwl(
            [(0, 0), (e1 - rc / 2, 0), (e1 + rc / 2, VDD), (e1 + high - rc / 2, VDD),
             (e1 + high + rc / 2, 0), (e2 - rc / 2, 0), (e2 + rc / 2, VDD),
             (e2 + watch / 2 - rc / 2, VDD), (e2 + watch / 2 + rc / 2, 0),
             (e3 - rc / 2, 0), (e3 + rc / 2, VDD)]))
        if kind == "ref":
            seq = [(old, None), (cap, e2 - rc / 2 - REF_SETTLE - rd / 2)]
        elif t.kind == "setup":
            seq = [(old, None), (cap, e2 - t.offset)]
        else:
            leave = e2 + t.offset
            arrive = min(e2 - rc / 2, leave - rd / 2) - HOLD_SETTLE - rd / 2
            seq = [(old, None), (cap, arrive), (old, leave)]
        if seq[1][1] - rd / 2 < free - 1e-15:
            raise ValueError(f"{dut.name}: trial {t} does not fit the bench's clock")
        nets = {**DUT_SUPPLY, "CLK": f"{pre}clk", "Q": f"{pre}q"}
        lv = dict(levels)
        for p in dut.inputs:
            nets[p] = f"{pre}in_{p}"
            if p == pin:
                src = S.steps([VDD * v for v, _ in seq], [tt for _, tt in seq[1:]], rd)
            else:
                src = f"{VDD * lv[p]:g}"
            body.append(f"v{pre}{p} {pre}in_{p} 0 {src}")
        body += dut.cards(pre, nets)
        body.append(f"c{pre}q {pre}q 0 {load:g}")
        d, back = ("rise", "fall") if cap else ("fall", "rise")
        t0 = max(e2 - rc, e1 + high + rc / 2 + 0.2e-9)
        ctl += [f"meas tran {pre}d trig v({pre}clk) val={HALF:g} td={t0:.6g} rise=1 "
                f"targ v({pre}q) val={HALF:g} td={t0:.6g} {d}=1",
                f"meas tran {pre}b when v({pre}q)={HALF:g} td={t0:.6g} {back}=1",
                f"meas tran {pre}e find v({pre}q) at={e3 - rc / 2 - 2e-12:.6g}"]
    v = S.run(folder, S.deck(f"setup and hold trials of {dut.name}", dut.includes, corner, temp,
                             body, ctl), "trials")
    def went_back(j: int) -> bool:
        b = v.get(f"k{j}_b")
        return b is not None and b < next_edge[j]

    out = []
    for j, (kind, t, key) in enumerate(copies):
        if kind != "trial":
            continue
        ref = v.get(f"k{refs[key]}_d")
        if ref is None or went_back(refs[key]):
            raise RuntimeError(f"{dut.name}: reference run of {key} fails; see {folder}/trials.out")
        d, qe = v.get(f"k{j}_d"), v.get(f"k{j}_e")
        back = went_back(j)
        limit = (1 + pushout) * ref
        right = qe is not None and ((qe > HALF) if t.captured else (qe < HALF))
        out.append(TrialResult(t, d, back, qe, limit,
                               d is not None and d <= limit and not back and right))
    return out


# ----------------------------------------------------------------------------- capacitance
@dataclass(frozen=True)
class CapState:
    pin: str
    clk: int | None                       # CLK level held (data pins); None for CLK itself
    levels: tuple[tuple[str, int], ...]   # the other inputs (all inputs for CLK)


@dataclass
class CapResult:
    state: CapState
    rise: float                 # F: charge into the pin over its rise, / VDD
    fall: float                 # F: charge out of the pin over its fall, / VDD


def cap_states(dut: Dut) -> list[CapState]:
    """Every state of the cell a pin can be driven in: a data pin with CLK low and high and
    the other inputs at every level; CLK with the inputs at every vector."""
    out = []
    for pin in dut.inputs:
        others = [p for p in dut.inputs if p != pin]
        for clk in (0, 1):
            for bits in itertools.product((0, 1), repeat=len(others)):
                out.append(CapState(pin, clk, tuple(zip(others, bits))))
    for bits in itertools.product((0, 1), repeat=len(dut.inputs)):
        out.append(CapState("CLK", None, tuple(zip(dut.inputs, bits))))
    return out


def capacitances(dut: Dut, folder: Path, slew: float = 50e-12, window: float = 2e-9,
                 load: float = 5e-15, corner: str = "tt", temp: float = 27.0) -> list[CapResult]:
    """Charge each pin draws from its ideal source over a whole transition: from the start
    of the ramp to ``window`` after it (the charge has settled there: the figure is the
    settled charge / VDD, as the datasheet defines it), rise and fall, every state of
    :func:`cap_states`, each state a DUT copy in one deck.

    Before the measured pair of edges the cell is clocked once (CLK pulse 0.2-0.7 ns) so
    Q holds the function of the levels; a data pin's "CLK high" states raise CLK again at
    1.0 ns and keep it there."""
    r = ramp(slew)
    t1 = 1.5e-9
    t2 = t1 + r + window + 0.2e-9
    tstop = t2 + r + window + 0.05e-9
    body = supplies()
    ctl = [f"tran {S.TSTEP:g} {tstop:.6g} 0 {S.TSTEP:g}"]
    states = cap_states(dut)
    for j, st in enumerate(states):
        pre = f"k{j}_"
        nets = {**DUT_SUPPLY, "Q": f"{pre}q", "CLK": f"{pre}clk",
                **{p: f"{pre}in_{p}" for p in dut.inputs}}
        lv = dict(st.levels)
        init = [(0, 0), (0.2e-9, 0), (0.2e-9 + 20e-12, VDD), (0.7e-9, VDD), (0.7e-9 + 20e-12, 0)]
        if st.pin == "CLK":
            clk = S.pwl(init + [(t1 - r / 2, 0), (t1 + r / 2, VDD), (t2 - r / 2, VDD), (t2 + r / 2, 0)])
        elif st.clk:
            clk = S.pwl(init + [(1.0e-9, 0), (1.0e-9 + 20e-12, VDD)])
        else:
            clk = S.pwl(init)
        body.append(f"v{pre}clk {pre}clk 0 {clk}")
        for p in dut.inputs:
            if p == st.pin:
                src = S.pwl([(0, 0), (t1 - r / 2, 0), (t1 + r / 2, VDD), (t2 - r / 2, VDD),
                             (t2 + r / 2, 0)])
            else:
                src = f"{VDD * lv[p]:g}"
            body.append(f"v{pre}{p} {pre}in_{p} 0 {src}")
        body += dut.cards(pre, nets)
        body.append(f"c{pre}q {pre}q 0 {load:g}")
        src = f"v{pre}{'clk' if st.pin == 'CLK' else st.pin}"
        ctl += [f"meas tran {pre}qr integ i({src}) from={t1 - r / 2:.6g} to={t1 + r / 2 + window:.6g}",
                f"meas tran {pre}qf integ i({src}) from={t2 - r / 2:.6g} to={t2 + r / 2 + window:.6g}"]
    v = S.run(folder, S.deck(f"pin capacitances of {dut.name}", dut.includes, corner, temp, body,
                             ctl), "caps")
    out = []
    for j, st in enumerate(states):
        qr, qf = v.get(f"k{j}_qr"), v.get(f"k{j}_qf")
        if qr is None or qf is None:
            raise RuntimeError(f"{dut.name}: no charge for {st}; see {folder}/caps.out")
        # a source's current is positive flowing in at +: delivering charge is negative
        out.append(CapResult(st, -qr / VDD, qf / VDD))
    return out


# ----------------------------------------------------------------------------- energy
@dataclass
class EnergyResult:
    period: float
    load: float
    static: dict                # vector -> supply energy of one clock-only cycle (J)
    static_rise: dict           # vector -> its part from CLK low to the middle of CLK high
    toggle: dict                # (pin, levels) -> (Q-rise cycle, Q-fall cycle) supply energy (J)


def energies(dut: Dut, folder: Path, period: float, clk_slew: float, data_slew: float,
             load: float, corner: str = "tt", temp: float = 27.0, settle_cycles: int = 2) -> EnergyResult:
    """Supply energy (VPWR and VPB) per clock period, each case a deck of its own (folders
    c0, c1, ...: one deck of all cases costs far more, each copy's events setting the time
    step of all the others):

    * clock only, every input vector held: the last of ``settle_cycles + 1`` cycles,
      window from 3/8 period before a rising edge to 5/8 period after it, split at the
      middle of CLK high (the CLK-rise part before, the CLK-fall part after);
    * Q toggling through each input in turn, the others at each assignment where it decides
      Q: the pin changes a quarter period before every rising edge, so Q rises and falls on
      alternate edges; a Q-rise cycle and a Q-fall cycle (same windows), the load's C VDD^2
      included."""
    r, rdat = ramp(clk_slew), ramp(data_slew)
    first = 1.0e-9
    ncyc = settle_cycles + 3
    edges = [first + k * period for k in range(ncyc)]
    tstop = edges[-1] + 0.8 * period
    clk = S.clock(first, period, r, ncyc)
    cases = []
    for bits in itertools.product((0, 1), repeat=len(dut.inputs)):
        cases.append(("static", bits))
    for pin in dut.inputs:
        for levels in dut.fn.sensitizations(pin):
            cases.append(("toggle", (pin, tuple(sorted(levels.items())))))
    v: dict[str, float | None] = {}
    for j, (kind, what) in enumerate(cases):
        pre = f"k{j}_"
        body = [f"vss_dut vss_dut 0 0", f"vclk clk 0 {clk}", f"v{pre}dd {pre}vdd 0 {VDD:g}"]
        ctl = [f"tran {S.TSTEP:g} {tstop:.6g} 0 {S.TSTEP:g}"]
        nets = {"VPWR": f"{pre}vdd", "VPB": f"{pre}vdd", "VGND": "vss_dut", "VNB": "vss_dut",
                "CLK": "clk", "Q": f"{pre}q", **{p: f"{pre}in_{p}" for p in dut.inputs}}
        if kind == "static":
            lv = dict(zip(dut.inputs, what))
            for p in dut.inputs:
                body.append(f"v{pre}{p} {pre}in_{p} 0 {VDD * lv[p]:g}")
        else:
            pin, lv = what[0], dict(what[1])
            for p in dut.inputs:
                if p == pin:
                    # 0 before edge 0; then 1, 0, 1, ... from a quarter period before edge 1
                    levels = [0.0] + [VDD * ((k + 1) % 2) for k in range(ncyc - 1)]
                    times = [edges[k] - period / 4 for k in range(1, ncyc)]
                    body.append(f"v{pre}{p} {pre}in_{p} 0 {S.steps(levels, times, rdat)}")
                else:
                    body.append(f"v{pre}{p} {pre}in_{p} 0 {VDD * lv[p]:g}")
        body += dut.cards(pre, nets)
        body.append(f"c{pre}q {pre}q 0 {load:g}")
        # the last two cycles: [e - 3T/8, e + 5T/8) around the last two edges, split at
        # e + T/4; each boundary lies 1/8 period from the nearest data or CLK change
        for m, e in (("a", edges[-2]), ("b", edges[-1])):
            a, mid, b = e - 3 * period / 8, e + period / 4, e + 5 * period / 8
            ctl += [f"meas tran {pre}{m}1 integ i(v{pre}dd) from={a:.6g} to={mid:.6g}",
                    f"meas tran {pre}{m}2 integ i(v{pre}dd) from={mid:.6g} to={b:.6g}"]
        v |= S.run(Path(folder) / f"c{j}", S.deck(f"energy of {dut.name}, case {j}",
                                                  dut.includes, corner, temp, body, ctl), "energy")

    def e(j: int, m: str, part: str) -> float:
        x = v.get(f"k{j}_{m}{part}")
        if x is None:
            raise RuntimeError(f"{dut.name}: no energy for case {cases[j]}; see {folder}/c{j}/energy.out")
        return -VDD * x

    static, static_rise, toggle = {}, {}, {}
    for j, (kind, what) in enumerate(cases):
        if kind == "static":
            static[what] = e(j, "b", "1") + e(j, "b", "2")
            static_rise[what] = e(j, "b", "1")
        else:
            # edge ncyc-2 (window a) and ncyc-1 (window b): which one Q rises at
            qa = (ncyc - 2) % 2 == 1          # data is 1 before odd edges
            ea = e(j, "a", "1") + e(j, "a", "2")
            eb = e(j, "b", "1") + e(j, "b", "2")
            toggle[what] = (ea, eb) if qa else (eb, ea)
    return EnergyResult(period, load, static, static_rise, toggle)
