"""Sign-off of the sense-amplifier style (estrel.circuits.sa) beyond the common checks.

* Sense-node swing: at the end of evaluation (when CLK starts to fall) the sense node that
  fell (the side with the larger conductance) is at most SWING_LOW and the other at least
  SWING_HIGH, and that other node never dipped below DIP_MIN on the way (the SR latch's
  NAND inputs stay on their side of the switching point), for every vector.
* Tie margin: a tie vector (weighted sum exactly T, or T - 1) is decided by half a unit of
  conductance.  The margin is measured as a handicap on the "1" inputs against the right
  result: their high level lowered by delta at sum = T (the input bank weakened), raised by
  delta at sum = T - 1 (strengthened).  The check drives TIE_HANDICAP at every tie vector
  and wants every Q right; a cell whose tie-breaker is missing ties dead even at T - 1, so
  it fails by the measured margin, not by the luck of its parasitic asymmetry.  The
  datasheet gives the largest handicap each tie class survives (bisection, fixed steps).
* Mismatch Monte Carlo: the vector sequence (every tie vector right after one of the
  opposite result) under the kit's mismatch sections (tt_mm, ss_mm, ff_mm), sample k drawn
  with ``setseed k`` then ``reset`` in one ngspice session per corner and temperature;
  the count of wrong decisions at the tie vectors.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from estrel.cells import Cell, ThresholdFunction
from estrel.signoff.netcards import cards, fets, node_key, read_for_edit, replace_card, write_lines
from estrel.signoff.sim import (VDD, Dut, FunctionalBench, FunctionalResult, functional_check,
                                read_vectors, run_folder, vectors_file)

SENSE_NODES = ("SNL", "SNR")
SWING_LOW = 0.10 * VDD
SWING_HIGH = 0.90 * VDD
DIP_MIN = 0.50 * VDD
TIE_HANDICAP = 0.10                  # V against the right result at every tie vector
MARGIN_RANGE = (-0.40, 0.60)         # bisection bracket of the tie margin (V)
MARGIN_STEPS = 8                     # -> 4 mV resolution
# Monte Carlo: (mismatch section, temperature) runs, samples each, first seed
MC_RUNS = (("tt_mm", -40.0), ("tt_mm", 27.0), ("tt_mm", 125.0), ("ss_mm", -40.0), ("ff_mm", 125.0))
MC_SAMPLES = 40
MC_SEED = 1
MC_PERIOD = 2e-9
TIE_PERIOD = 4e-9                    # the functional bench's clock (estrel.signoff.sim)


def drop_tiebreak(netlist: Path, out: Path, ref_node: str = "XR", ground: str = "VGND") -> Path:
    """The sense-amplifier cell without its half-unit tie-breaker: the netlist whose tie
    margin the datasheet gives beside the healthy one (and the spec's planted fault).

    In estrel.circuits.sa the half unit is two unit fingers in series, both gated by VPWR:
    the one on `ref_node` whose other terminal is an inner node (not `ground`, unlike the
    reference units), and the one from that inner node to `ground`.  Both are removed,
    after checking that exactly one such chain exists, so the reference bank keeps its
    T - 1 units only: a sum of T - 1 then ties dead even.
    """
    lines = read_for_edit(netlist, out)
    vpwr, ref, gnd = node_key("VPWR"), node_key(ref_node), node_key(ground)
    nfets = [f for f in fets(lines) if "nfet" in f.model.lower() and node_key(f.g) == vpwr]
    heads = []
    for f in nfets:
        ends = {node_key(f.d), node_key(f.s)}
        if ref in ends and (ends - {ref}) and gnd not in ends:
            heads.append(f)
    if len(heads) != 1:
        found = "; ".join(f.card() for f in heads) or "none"
        raise ValueError(f"{netlist}: expected one VPWR-gated chain from {ref_node}, found "
                         f"{len(heads)}: {found}")
    head = heads[0]
    inner = ({node_key(head.d), node_key(head.s)} - {ref}).pop()
    tails = [f for f in nfets if f is not head and inner in (node_key(f.d), node_key(f.s))]
    if len(tails) != 1 or gnd not in (node_key(tails[0].d), node_key(tails[0].s)):
        raise ValueError(f"{netlist}: the tie-break chain from {ref_node} does not end on "
                         f"{ground} in one finger: {[f.card() for f in tails]}")
    for f in sorted([head, tails[0]], key=lambda f: -f.first):
        lines = replace_card(lines, f, [f"* estrel: tie-breaker dropped: {f.card()}"])
    # the chain's inner diffusion goes with it: its parasitic capacitors would leave a node
    # held by capacitors alone, which ngspice cannot solve
    for first, last, tok in reversed(cards(lines)):
        if tok[0][0] in "Cc" and inner in (node_key(tok[1]), node_key(tok[2])):
            lines = lines[:first] + [f"* estrel: tie-breaker dropped: {' '.join(tok)}"] + lines[last + 1:]
    return write_lines(lines, out)


def tie_class(fn: ThresholdFunction, vec: Sequence[int]) -> str | None:
    """"T" for a weighted sum exactly at the threshold, "T-1" one below, else None."""
    s = fn.weighted_sum(*vec)
    return "T" if s == fn.threshold else "T-1" if s == fn.threshold - 1 else None


@dataclass(frozen=True)
class Swing:
    fallen_end: float     # highest end-of-evaluation level of the node that fell
    held_end: float       # lowest end-of-evaluation level of the other node
    held_dip: float       # lowest level the other node reached during evaluation

    @property
    def ok(self) -> bool:
        return (self.fallen_end <= SWING_LOW and self.held_end >= SWING_HIGH
                and self.held_dip >= DIP_MIN)


def sense_swing(results: Sequence[FunctionalResult]) -> Swing:
    """Worst sense-node levels over every vector of the results (probes SNL, SNR): Q = 1
    means SNL fell, Q = 0 that SNR fell."""
    fallen, held, dip = [], [], []
    for res in results:
        for v in res.vectors:
            down, up = ("SNL", "SNR") if v.expected else ("SNR", "SNL")
            fallen.append(v.probe_end[down])
            held.append(v.probe_end[up])
            dip.append(v.probe_min[up])
    return Swing(max(fallen), min(held), min(dip))


def tie_signs(fn: ThresholdFunction, vectors: Sequence[tuple[int, ...]],
              classes: Sequence[str] = ("T", "T-1")) -> list[int]:
    """The handicap's sign per vector: the "1" inputs lowered at sum = T (-1), raised at
    sum = T - 1 (+1), for the tie classes asked; 0 elsewhere."""
    signs = []
    for v in vectors:
        k = tie_class(fn, v)
        signs.append(0 if k not in classes else -1 if k == "T" else 1)
    return signs


def tie_bench(dut: Dut, fn: ThresholdFunction, corner: str, folder: Path | None = None,
              classes: Sequence[str] = ("T", "T-1")) -> FunctionalBench:
    """The functional bench over the cell's vector file with the handicap at its tie vectors."""
    vectors = read_vectors(vectors_file(fn), fn)
    return FunctionalBench(dut, corner, vectors, fn, TIE_PERIOD, folder=folder,
                           handicap=tie_signs(fn, vectors, classes), name="tie")


def tie_failures(res: FunctionalResult, fn: ThresholdFunction, delta: float) -> list[str]:
    return [f"{res.corner} {res.temp:g} C delta {delta * 1e3:.0f} mV vector {v.index} {v.inputs} "
            f"({tie_class(fn, v.inputs) or 'no tie'}): want Q = {v.expected}"
            for v in res.vectors if not v.ok]


def tie_check(dut: Dut, fn: ThresholdFunction, corner: str, temps: Sequence[float],
              delta: float = TIE_HANDICAP, folder: Path | None = None) -> list[str]:
    """Wrong decisions with the handicap ``delta`` at every tie vector (empty: passed)."""
    with tie_bench(dut, fn, corner, folder) as bench:
        return [f for t in temps for f in tie_failures(bench.run(t, delta), fn, delta)]


def tie_margin(dut: Dut, fn: ThresholdFunction, kind: str, corner: str = "tt",
               temp: float = 27.0, folder: Path | None = None) -> float:
    """The largest handicap (V) at which every tie vector of ``kind`` ("T" or "T-1") is
    still decided right, by bisection with MARGIN_STEPS steps in one session (the passing
    end is returned; MARGIN_RANGE's lower end when even that fails, its upper end when that
    passes)."""
    lo, hi = MARGIN_RANGE
    with tie_bench(dut, fn, corner, folder, classes=(kind,)) as bench:
        passes = lambda d: bench.run(temp, d).passed
        if passes(hi):
            return hi
        if not passes(lo):
            return lo
        for _ in range(MARGIN_STEPS):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if passes(mid) else (lo, mid)
        return lo


@dataclass(frozen=True)
class MonteCarlo:
    corner: str
    temp: float
    samples: int
    decisions: int        # tie-vector decisions simulated
    wrong: int            # of those, wrong
    wrong_other: int      # wrong decisions at the other vectors


def montecarlo(dut: Dut, fn: ThresholdFunction, corner: str, temp: float,
               samples: int = MC_SAMPLES, seed: int = MC_SEED, folder: Path | None = None,
               period: float = MC_PERIOD) -> MonteCarlo:
    """The vector sequence under mismatch: sample k is drawn with ``setseed seed + k`` and
    ``reset`` (one ngspice session, the models loaded once)."""
    vectors = read_vectors(vectors_file(fn), fn)
    wrong = wrong_other = 0
    folder = folder or run_folder(dut, f"mc_{corner}_{temp:g}", corner)
    with FunctionalBench(dut, corner, vectors, fn, period, folder=folder, name="mc") as bench:
        ties = [i for i, v in enumerate(bench.vectors) if tie_class(fn, v)]
        for k in range(samples):
            bench.reseed(seed + k)
            for v in bench.run(temp).vectors:
                if not v.ok:
                    wrong, wrong_other = (wrong + 1, wrong_other) if v.index in ties else (
                        wrong, wrong_other + 1)
    return MonteCarlo(corner, temp, samples, samples * len(ties), wrong, wrong_other)


def montecarlo_all(dut: Dut, fn: ThresholdFunction, folder: Path, workers: int = 2,
                   samples: int = MC_SAMPLES) -> list[MonteCarlo]:
    """Every run of MC_RUNS, one ngspice process each, ``workers`` at a time."""
    with ThreadPoolExecutor(workers) as pool:
        jobs = [pool.submit(montecarlo, dut, fn, c, t, samples, MC_SEED,
                            Path(folder) / f"mc_{c}_{t:g}") for c, t in MC_RUNS]
        return [j.result() for j in jobs]


# ----------------------------------------------------------------------------- datasheet
def _mv(x: float) -> str:
    lo, hi = MARGIN_RANGE
    if x >= hi:
        return f"> {hi * 1e3:.0f}"
    if x <= lo:
        return f"< {lo * 1e3:.0f}"
    return f"{x * 1e3:.0f}"


def datasheet_hook(cell: Cell, dut: Dut, stage: Path) -> tuple[list, str]:
    """Rows and sections of a sense-amplifier cell's datasheet (tt 27 C unless stated)."""
    work = run_folder(dut, "sa_sheet", "tt")
    fn = cell.fn

    def progress(step: str) -> None:
        print(f"  [{cell.name} sense amplifier] {step}", flush=True)
    vectors = read_vectors(vectors_file(fn), fn)
    swing_runs = []
    for corner, temps in (("tt", (27.0,)), ("ss", (-40.0, 125.0))):
        swing_runs += functional_check(dut, corner, temps, vectors, fn, probes=SENSE_NODES,
                                       folder=work / f"swing_{corner}")
    sw = sense_swing(swing_runs)
    progress("sense-node swing at tt 27 C, ss -40 C, ss 125 C")
    margins = {k: tie_margin(dut, fn, k, folder=work / f"margin_{k}") for k in ("T", "T-1")}
    broken = Dut(drop_tiebreak(dut.netlist, work / "no_tiebreak.spice"), dut.subckt, dut.ports)
    broken_margin = tie_margin(broken, fn, "T-1", folder=work / "margin_broken")
    progress("tie margins, with and without the tie-breaker")
    mc = montecarlo_all(dut, fn, work / "mc")
    progress(f"mismatch Monte Carlo, {len(MC_RUNS)} runs of {MC_SAMPLES} samples")
    name = cell.name
    rows = [
        ("Sense node that fell, end of evaluation (worst of tt 27 C, ss -40/125 C)", "V",
         {name: f"{sw.fallen_end:.3f}"}),
        ("Other sense node, end of evaluation (worst)", "V", {name: f"{sw.held_end:.3f}"}),
        ("Other sense node, deepest dip during evaluation (worst)", "V", {name: f"{sw.held_dip:.3f}"}),
        ("Tie margin, sum = T (input high level lowered)", "mV", {name: _mv(margins["T"])}),
        ("Tie margin, sum = T - 1 (input high level raised)", "mV", {name: _mv(margins["T-1"])}),
        ("Tie margin, sum = T - 1, tie-breaker dropped", "mV", {name: _mv(broken_margin)}),
    ]
    for r in mc:
        rows.append((f"Mismatch Monte Carlo {r.corner} {r.temp:g} C: wrong tie decisions", "decisions",
                     {name: f"{r.wrong} of {r.decisions}"}))
    mc_lines = "\n".join(f"| {r.corner} | {r.temp:g} | {r.samples} | {r.decisions} | {r.wrong} | "
                         f"{r.wrong_other} |" for r in mc)
    sections = SECTIONS.format(
        low=SWING_LOW, high=SWING_HIGH, dip=DIP_MIN, fallen=sw.fallen_end, held=sw.held_end,
        held_dip=sw.held_dip, delta=TIE_HANDICAP * 1e3, mT=_mv(margins["T"]),
        mT1=_mv(margins["T-1"]), mB=_mv(broken_margin), steps=MARGIN_STEPS,
        lo=MARGIN_RANGE[0] * 1e3, hi=MARGIN_RANGE[1] * 1e3, samples=MC_SAMPLES, seed=MC_SEED,
        seed_last=MC_SEED + MC_SAMPLES - 1, period=MC_PERIOD * 1e9, mc_lines=mc_lines)
    return rows, sections


SECTIONS = """
## Weights and the half unit

Every bank finger is one and the same device, nfet_01v8 W 0.42 um x L 0.40 um (the template's
nfet band; W >= 0.42 um, so Magic extracts what the CDL names, sky130_fd_pr__nfet_01v8). An
input of weight w is w fingers in parallel (weight by width). The reference bank holds T - 1
unit fingers gated by VPWR and the tie-breaker: two unit fingers in series, also gated by
VPWR, half a unit of conductance (the banks work in triode, where two equal fingers in series
conduct half as much as one). A narrower or longer single device would also make half a unit,
but a different device: its narrow-width and short-channel offsets, and the kit's mismatch,
which grows steeply below W 0.42 x L 0.40, would not track the unit's. A VGND-gated dummy
finger gives the reference node XR as many finger drains as the input node XL.

## The banks in the layout

Row 0 is one diffusion strip: the left switches (CLK), the banks, the right switches. The
bank fingers are interleaved input, reference, reference (the two tie-breaker fingers
sharing their inner diffusion), input, input, reference (dummy), all vertical and of one
length, each with a VGND source on one side and its bank node on the other and diffusion
continuing on both sides, so every finger has the same neighbours. The sense amplifier in
row 1 is drawn once and mirrored about the cell's centre line.

## Topology: why the banks sit at VGND

While CLK is low the sense nodes SNL/SNR and the switch nodes DL/DR are precharged to VPWR;
the bank nodes XL/XR sit at VGND through their own fingers (the reference bank is always on).
When CLK rises the switches join each bank to its side of the sense amplifier, and the banks
conduct in triode with their full gate drive: the decision follows the banks' conductance
ratio, not their threshold voltages. With the banks in the classic StrongARM place (under the
cross-coupled pair, above a clocked foot) they start at a small overdrive, where the kit's
mismatch of a minimum finger (about 55 mV of threshold) outweighs half a unit: a mismatch Monte
Carlo of that arrangement gave 2 to 5 % wrong tie decisions. The sizes (bank L 0.40; switches
and cross-coupled nfets four fingers of L 0.30 each) were chosen by such Monte Carlo runs at
the tie vectors, ss -40 C being the worst corner.

## Sense nodes

Checked on the extracted netlist at tt 27 C, ss -40 C and ss 125 C for every vector: at the end
of evaluation the node that fell is at most {low:.2f} V and the other at least {high:.2f} V,
and the other never dips below {dip:.2f} V during evaluation (the SR latch's NAND inputs stay on
their side of the switching point). Measured worst: {fallen:.3f} V, {held:.3f} V, dip {held_dip:.3f} V.

## Tie margin and the planted fault

A tie vector is decided by half a unit. Its margin is measured as a handicap on the "1" inputs
against the right result: their high level lowered at sum = T, raised at sum = T - 1, at every
tie vector of the vector file (each right after a vector of the opposite result). The margin
is the largest handicap every tie vector of the class still survives (bisection, {steps} steps
in {lo:.0f}..{hi:.0f} mV, tt 27 C): sum = T {mT} mV, sum = T - 1 {mT1} mV. With the tie-breaker
dropped (its two fingers removed from the extracted netlist) a sum of T - 1 ties dead even,
and its margin is {mB} mV. CI drives a handicap of {delta:.0f} mV at tt 27 C, ss -40 C and
ss 125 C: the cell must decide every tie vector right, the cell without its tie-breaker must
not, so the fault is caught by a measured margin, not by the luck of a parasitic asymmetry.

## Mismatch Monte Carlo

The vector sequence ({period:g} ns clock) on the extracted netlist under the kit's mismatch
sections, {samples} samples per run (seeds {seed}..{seed_last}, ``setseed`` and ``reset`` in
one ngspice session per run): the wrong decisions at the tie vectors (sum = T and T - 1) and
at the others.

| section | temperature (C) | samples | tie decisions | wrong | wrong elsewhere |
|---|---|---|---|---|---|
{mc_lines}

## Device choice

Every pull-up is pfet_01v8_hvt, the four precharge pfets on CLK included. The spec allows
pfet_01v8 on the clock path; this cell does not need it: with hvt precharge pfets the cell
works at the 1 ns CLK-low half period of the Monte Carlo runs (ss -40 C among them), and hvt
keeps the leakage onto a sense node that is held low while CLK stays high small.
"""
