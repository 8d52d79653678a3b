"""The bracket check of every committed setup/hold value with ngspice's step moved, measured
(not a test: a measurement quoted in the README; run outside CI by the command below, it
writes reports/step_perturbation.md, which names its run).

    .venv/bin/python tests/cost/step_perturbation.py

Another host's floating point takes another path through ngspice's step control (the
project's CI host ran through a deck at which the development host's ngspice stopped,
tests/test_characterize_selftest.py), and a committed value must still pass its bracket
check there.  The nearest thing on one host: the largest step (``tmax`` and
``tmax_constraint``, 2 ps) moved 0.05 % down and up, which changes every step the run takes.
Every committed value of every cell of the library is checked by its bracket at both steps
(one session per cell and step, in parallel), and the report says how many hold.
"""
from __future__ import annotations

import dataclasses
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor

from estrel import BUILD, REPO
from estrel.cells import library
from estrel.kit import models_named
from estrel.signoff.characterize import CharConfig, constraint_brackets
from estrel.signoff.characterize_cell import committed_constraints
from estrel.signoff.sim import extracted_dut
from estrel.views.cost import run_line

FACTORS = (1 - 5e-4, 1 + 5e-4)
REPORT = REPO / "reports" / "step_perturbation.md"


def _cpu_s() -> float:
    """CPU-s of this process and of its ended children (the ngspice sessions it ran)."""
    return sum(r.ru_utime + r.ru_stime for r in (resource.getrusage(resource.RUSAGE_SELF),
                                                  resource.getrusage(resource.RUSAGE_CHILDREN)))


def check(name: str, factor: float) -> dict:
    """One job, in a process of its own (so that its CPU-s are its own)."""
    cell = next(c for c in library() if c.name == name)
    work = BUILD / "cost" / "step_perturbation" / f"{cell.name}_{factor:g}"
    dut = extracted_dut(cell, BUILD / "gds" / f"{cell.name}.gds", folder=work / "extract")
    base = CharConfig()
    cfg = dataclasses.replace(base, tmax=base.tmax * factor,
                              tmax_constraint=base.tmax_constraint * factor)
    committed = committed_constraints(cell)
    runs = [(pin, f"{kind}_rising", f"{edge}_constraint", i, j, round(v * 1e9, 6))
            for (pin, kind, edge), grid in committed.items()
            for i, row in enumerate(grid) for j, v in enumerate(row)]
    t0, c0 = time.monotonic(), _cpu_s()
    brackets = constraint_brackets(dut, cell.fn, runs, cfg=cfg, folder=work / "bracket")
    bad = [(r, b) for r, b in zip(runs, brackets) if not b.ok]
    print(f"{cell.name} x{factor:g}: {len(runs) - len(bad)} of {len(runs)} hold", flush=True)
    return {"cell": cell.name, "factor": factor, "values": len(runs),
            "hold": len(runs) - len(bad), "bad": bad, "wall": time.monotonic() - t0,
            "cpu_s": _cpu_s() - c0}


def main() -> int:
    for cell in library():
        if not (BUILD / "gds" / f"{cell.name}.gds").is_file():
            raise FileNotFoundError(f"{cell.name}: no GDS in {BUILD / 'gds'}; run `make library`")
    jobs = [(c.name, f) for c in library() for f in FACTORS]
    with ProcessPoolExecutor(max_workers=min(len(jobs), len(os.sched_getaffinity(0)))) as pool:
        results = list(pool.map(check, *zip(*jobs)))
    lines = ["# Committed setup/hold values checked with the transient step moved", "",
             run_line(["python tests/cost/step_perturbation.py"]), "",
             f"Simulations: ngspice, {models_named('tt')}.", "",
             "Every committed setup/hold value checked by its bracket (passes at the value at "
             "every sensitizing assignment, fails 0.5 ps to the unsafe side at one) with the "
             "largest transient step (2 ps) moved 0.05 % down and up: a proxy for another "
             "host's floating point, which takes another path through ngspice's step control.",
             "", "| cell | step | values | hold their bracket | CPU-s | wall (s) |",
             "|---|---|---|---|---|---|"]
    for r in results:
        lines.append(f"| {r['cell']} | x {r['factor']:g} | {r['values']} | {r['hold']} | "
                     f"{r['cpu_s']:.0f} | {r['wall']:.0f} |")
    fails = [(r["cell"], r["factor"], run, b) for r in results for run, b in r["bad"]]
    if fails:
        lines += ["", "Values that do not hold:", ""]
        lines += [f"- {c} x {f:g}: {run[0]} {run[1]} {run[2]} at ({run[3]}, {run[4]}) "
                  f"{run[5]} ns: passes {b.passes}, fails below at {b.fails_below}"
                  for c, f, run, b in fails]
    REPORT.write_text("\n".join(lines) + "\n")
    print(REPORT.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
