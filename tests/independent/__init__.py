"""The independent bench: a second measurement path for every Liberty entry and every
datasheet figure, written apart from estrel.signoff.characterize.

* :mod:`.spice`  whole ngspice decks run in batch (no session, no ``alter``);
* :mod:`.bench`  the measurements: a clock-to-Q walk through kit dfxtp_1 launch flops,
  setup/hold trials just inside and outside a claim at every sensitizing assignment,
  settled pin charge in every state, supply energy of a running clock per input vector and
  per toggling input;
* :mod:`.sta`    OpenSTA's reading of a cell's Liberty for a small chain (the predictions);
* :mod:`.liberty` the kinds of entries a Liberty file holds (each must have a check here);
* :mod:`.judge`  the tolerances and verdicts;
* :mod:`.sa`     the sense-amplifier figures (tie margins, sense nodes, Monte Carlo).

:func:`measure_all` runs every measurement of the DUTs, their decks spread over worker
threads (each an ngspice process with one thread).
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Mapping, Sequence

from . import bench as B
from .judge import CONSTRAINT_STEP


@dataclass
class Measured:
    dut: B.Dut
    walk: dict                  # (clk slew, load) -> [Edge]
    trials: list                # [TrialResult] at the claims
    caps: list                  # [CapResult]
    energy: B.EnergyResult
    # (CLK slew, data slew) -> [TrialResult] at the claims at the tables' other points
    table_trials: dict = field(default_factory=dict)

    def worst_edge(self, point, q_rising: bool) -> B.Edge:
        return max((e for e in self.walk[point] if e.q_rising == q_rising), key=lambda e: e.delay)

    def worst_slew(self, point, q_rising: bool) -> float:
        return max(e.slew for e in self.walk[point] if e.q_rising == q_rising)

    def cap(self, pin: str) -> dict[str, float]:
        """Worst settled charge / VDD of ``pin`` over its states: rise, fall, worst."""
        rs = [c for c in self.caps if c.state.pin == pin]
        rise, fall = max(c.rise for c in rs), max(c.fall for c in rs)
        return {"rise": rise, "fall": fall, "worst": max(rise, fall)}


def claim_trials(dut: B.Dut, claims: Mapping[tuple[str, str, str], float],
                 step: float = CONSTRAINT_STEP) -> list[B.Trial]:
    """For each claimed (pin, setup|hold, rise|fall) time: a trial ``step`` inside it (tag
    "in") and one ``step`` outside (tag "out"), at every sensitizing assignment."""
    out = []
    for (pin, kind, edge), value in claims.items():
        for lv in dut.fn.sensitizations(pin):
            levels = tuple(sorted(lv.items()))
            out.append(B.Trial(pin, kind, edge, levels, value + step, "in"))
            out.append(B.Trial(pin, kind, edge, levels, value - step, "out"))
    return out


def claim_verdicts(results: Sequence[B.TrialResult]) -> dict[tuple[str, str, str], tuple[list, list]]:
    """(pin, kind, edge) -> (verdicts of the "in" trials, of the "out" trials)."""
    out: dict = {}
    for r in results:
        t = r.trial
        ins, outs = out.setdefault((t.pin, t.kind, t.edge), ([], []))
        (ins if t.tag == "in" else outs).append(r.passed)
    return out


def walk_vectors(dut: B.Dut, file_vectors: Sequence[tuple[int, ...]]) -> list[tuple[int, ...]]:
    """The clock-to-Q walk's sequence: the vector file (every input combination, each tie
    vector after one of the opposite result), then through each input and edge alone: for
    every sensitizing assignment of the others, the input low, high, low (Q rises and falls
    through that input)."""
    seq = list(file_vectors)
    for pin in dut.inputs:
        for lv in dut.fn.sensitizations(pin):
            off = tuple(0 if p == pin else lv[p] for p in dut.inputs)
            on = tuple(1 if p == pin else lv[p] for p in dut.inputs)
            seq += [off, on, off]
    return seq


def read_vectors(path: Path, n: int) -> list[tuple[int, ...]]:
    """A vector file of tests/cases: n bits (and optionally Q) a line, # comments."""
    out = []
    for raw in Path(path).read_text().splitlines():
        bits = raw.split("#", 1)[0].split()
        if bits:
            out.append(tuple(int(b) for b in bits[:n]))
    return out


@dataclass
class Spec:
    """What to measure of one DUT: the walk's vectors and (CLK slew, load) points, the
    claimed setup/hold times to try, the datasheet's conditions (constraint CLK and data
    slew and load, watch, push-out; energy period, slews and load), a folder; and the claims
    at the setup/hold tables' other points, by (CLK slew, data slew)."""
    dut: B.Dut
    vectors: Sequence[tuple[int, ...]]
    points: Sequence[tuple[float, float]]
    claims: Mapping[tuple[str, str, str], float]
    cond: Mapping[str, float]
    folder: Path
    table_claims: Mapping[tuple[float, float], Mapping[tuple[str, str, str], float]] = \
        field(default_factory=dict)


def measure_all(specs: Sequence[Spec], dff: Path, workers: int = 2, corner: str = "tt",
                temp: float = 27.0) -> dict[str, Measured]:
    """Every measurement of every DUT, all decks in one pool of ``workers`` threads (each
    deck one single-threaded ngspice), the longest first; one progress line per deck."""
    t0 = time.monotonic()

    def job(spec: Spec, what: str, fn: Callable):
        def run():
            r = fn()
            print(f"  [independent bench] {spec.dut.name}: {what} done, {time.monotonic() - t0:.0f} s",
                  flush=True)
            return r
        return run

    jobs = []
    for sp in specs:
        c, f = sp.cond, Path(sp.folder)
        jobs += [
            (sp, "trials", job(sp, "setup and hold trials", lambda sp=sp, c=c, f=f: B.constraint_trials(
                sp.dut, claim_trials(sp.dut, sp.claims), f / "trials", c["constraint_clk_slew"],
                c["constraint_data_slew"], c["constraint_load"], c["watch"], c["pushout"],
                corner, temp))),
            *[(sp, ("table trials", pt), job(
                sp, f"setup and hold trials at CLK slew {pt[0]:.3g} s, data slew {pt[1]:.3g} s",
                lambda sp=sp, c=c, f=f, pt=pt, k=k: B.constraint_trials(
                    sp.dut, claim_trials(sp.dut, sp.table_claims[pt]), f / f"table_trials_{k}",
                    pt[0], pt[1], c["constraint_load"], c["watch"], c["pushout"], corner, temp)))
              for k, pt in enumerate(sp.table_claims)],
            (sp, "walk", job(sp, "clock-to-Q walk", lambda sp=sp, f=f: B.walk_clock_to_q(
                sp.dut, dff, sp.vectors, sp.points, f / "walk", corner, temp))),
            (sp, "caps", job(sp, "capacitances", lambda sp=sp, f=f: B.capacitances(
                sp.dut, f / "caps", corner=corner, temp=temp))),
            (sp, "energy", job(sp, "energies", lambda sp=sp, c=c, f=f: B.energies(
                sp.dut, f / "energy", c["energy_period"], c["energy_clk_slew"],
                c["energy_data_slew"], c["energy_load"], corner, temp))),
        ]
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [(sp, what, pool.submit(fn)) for sp, what, fn in jobs]
        res: dict[str, dict] = {}
        for sp, what, fut in futures:
            res.setdefault(sp.dut.name, {})[what] = fut.result()
    return {sp.dut.name: Measured(sp.dut, res[sp.dut.name]["walk"], res[sp.dut.name]["trials"],
                                  res[sp.dut.name]["caps"], res[sp.dut.name]["energy"],
                                  {pt: res[sp.dut.name][("table trials", pt)]
                                   for pt in sp.table_claims})
            for sp in specs}
