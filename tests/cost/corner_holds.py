"""Setup and hold of every cell at the timed stimuli's slews, at tt 27 C and at the ss and ff
corners, measured (not a test: a measurement quoted in the README and in
estrel/signoff/stimulus.py; run outside CI by the command below, it writes
reports/corner_holds.md, which names its run).

    .venv/bin/python tests/cost/corner_holds.py             # measure, then write the report
    .venv/bin/python tests/cost/corner_holds.py --report    # the report again from the last run

The timed stimuli (estrel.signoff.stimulus) move a cell's inputs no sooner after a rising CLK
edge than the cell's own hold allows, and no later before it than its setup.  The committed
Liberty has tt 27 C only; the post-layout check also runs at ss -40 C and ss 125 C.  This
measures, with the characterizer's own search (estrel.signoff.constraint: the 10 % push-out
pass mark, every sensitizing assignment, 0.14 ps on the safe side), each pin's setup and hold,
data rising and falling, at the ngspice stimulus' slews (CLK and data 50 ps, 20-80 %, 5 fF on
Q) at tt 27 C, ss -40 C, ss 125 C, ff -40 C and ff 125 C, from the cell rebuilt from source
and extracted; and sets each beside the cell's Liberty figure the stimuli take
(estrel.signoff.stimulus.liberty_window), to size the corner margin (CORNER_MARGIN).
One process per cell and corner (one ngspice session each).
"""
from __future__ import annotations

import dataclasses
import json
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor

from estrel import BUILD, CELLS, REPO
from estrel.cells import library
from estrel.kit import models_named
from estrel.layout.gds import write_gds
from estrel.signoff.characterize import CharConfig, constraint_brackets
from estrel.signoff.constraint import SearchPlan
from estrel.signoff.sim import Dut, extracted_dut
from estrel.views.cost import run_line

CORNERS = (("tt", 27.0), ("ss", -40.0), ("ss", 125.0), ("ff", -40.0), ("ff", 125.0))
SLEW = 50e-12            # estrel.signoff.sim.stimulus_check's CLK and data slew
REPORT = REPO / "reports" / "corner_holds.md"
WORK = BUILD / "cost" / "corner_holds"


def _cpu_s() -> float:
    return sum(r.ru_utime + r.ru_stime for r in (resource.getrusage(resource.RUSAGE_SELF),
                                                  resource.getrusage(resource.RUSAGE_CHILDREN)))


def extract_cell(name: str) -> None:
    """The cell rebuilt from source and extracted (once, before the workers read it)."""
    cell = next(c for c in library() if c.name == name)
    d = WORK / name
    d.mkdir(parents=True, exist_ok=True)
    extracted_dut(cell, write_gds(cell, d / f"{name}.gds"), folder=d / "extract")


def dut_of(name: str):
    cell = next(c for c in library() if c.name == name)
    net = WORK / name / "extract" / f"{name}.pex.spice"
    return cell, Dut.from_netlist(net, name, cell.inputs)


def measure(name: str, corner: str, temp: float) -> dict:
    """Every setup and hold value of ``name`` at ``corner``/``temp`` at the stimulus slews,
    searched (one session)."""
    cell, dut = dut_of(name)
    cfg = dataclasses.replace(CharConfig(), constraint_clk_slews=(SLEW,), data_slews=(SLEW,))
    runs = [(pin, f"{kind}_rising", f"{edge}_constraint", 0, 0, 0.0)
            for kind in ("setup", "hold") for pin in cell.inputs for edge in ("rise", "fall")]
    t0, c0 = time.monotonic(), _cpu_s()
    found = constraint_brackets(dut, cell.fn, runs, corner=corner, temp=temp, cfg=cfg,
                                folder=WORK / name / f"{corner}_{temp:g}", plan=SearchPlan())
    values = {(r[1].split("_")[0], r[0], r[2].split("_")[0]): b.value for r, b in zip(runs, found)}
    bad = [r for r, b in zip(runs, found) if not b.ok]
    print(f"{name} {corner} {temp:g} C: " + ", ".join(
        f"{k[0]} {k[1]} {k[2]} {v * 1e12:.1f}" for k, v in values.items()), flush=True)
    return {"cell": name, "corner": corner, "temp": temp, "values": values, "bad": bad,
            "wall": time.monotonic() - t0, "cpu_s": _cpu_s() - c0}


def main(argv: list[str]) -> int:
    if argv == ["--report"]:
        return report(json.loads((WORK / "results.json").read_text()))
    run = run_line(["python tests/cost/corner_holds.py"])
    jobs = [(c.name, corner, temp) for c in library() for corner, temp in CORNERS]
    for c in library():           # extract once, before the workers share the folders
        extract_cell(c.name)
    with ProcessPoolExecutor(max_workers=min(len(jobs), len(os.sched_getaffinity(0)))) as pool:
        results = list(pool.map(measure, *zip(*jobs)))
    (WORK / "results.json").write_text(json.dumps(
        {"run": run, "results": [r | {"values": [[*k, v] for k, v in r["values"].items()],
                                      "bad": [list(map(str, b)) for b in r["bad"]]}
                                 for r in results]}, indent=1))
    return report(json.loads((WORK / "results.json").read_text()))


def report(measured: dict) -> int:
    """reports/corner_holds.md from a run's results (results.json)."""
    from estrel.signoff.stimulus import CORNER_SCALE, liberty_worst
    results = [r | {"values": {tuple(v[:3]): v[3] for v in r["values"]}}
               for r in measured["results"]]
    lines = ["# Setup and hold at the timed stimuli's slews, at tt and at the ss and ff corners",
             "", measured["run"], "",
             f"Simulations: ngspice, {models_named('tt, ss and ff')}.", "",
             "Each pin's setup and hold, data rising and falling, searched by the characterizer "
             "(estrel.signoff.constraint: 10 % push-out, Q still right at the next edge, every "
             "sensitizing assignment) at CLK and data slew 50 ps (20-80 %), 5 fF on Q: the "
             "slews of the post-layout timed stimuli (estrel.signoff.sim.stimulus_check), on "
             "each cell rebuilt from source and extracted by Magic.  \"Liberty\" is the "
             "figure the stimuli take from the committed tt 27 C Liberty "
             "(estrel.signoff.stimulus.liberty_worst: the worst over the table points around "
             "the stimulus' slews, which the window takes as at least 0); \"worst\" the worst over "
             "pins and edges; \"/ Liberty\": the worst over the Liberty figure where that is "
             "positive; ps.", "",
             "| cell | corner | worst setup | worst hold | Liberty setup | Liberty hold | "
             "setup / Liberty | hold / Liberty | CPU-s |",
             "|---|---|---|---|---|---|---|---|---|"]
    ratios, clamped = [], []
    for r in results:
        cell = next(c for c in library() if c.name == r["cell"])
        worst = liberty_worst(cell, CELLS / cell.name / f"{cell.name}__estrel_tt_027C_1v80.lib")
        setup = max(v for k, v in r["values"].items() if k[0] == "setup") * 1e12
        hold = max(v for k, v in r["values"].items() if k[0] == "hold") * 1e12
        lib_setup, lib_hold = worst["setup"][0] * 1e3, worst["hold"][0] * 1e3
        ratio = [v / lib if lib > 0 else None for v, lib in ((setup, lib_setup), (hold, lib_hold))]
        ratios += [(x, r["cell"], r["corner"], r["temp"], k)
                   for x, k in zip(ratio, ("setup", "hold")) if x is not None]
        clamped += [(v, r["cell"], r["corner"], r["temp"], k)
                    for v, lib, k in ((setup, lib_setup, "setup"), (hold, lib_hold, "hold"))
                    if lib <= 0]
        lines.append(f"| {r['cell']} | {r['corner']} {r['temp']:g} C | {setup:.1f} | "
                     f"{hold:.1f} | {lib_setup:.1f} | {lib_hold:.1f} | "
                     + " | ".join("-" if x is None else f"{x:.3f}" for x in ratio)
                     + f" | {r['cpu_s']:.0f} |")
    top = max(ratios)
    lines += ["", f"The largest ratio: {top[0]:.3f} ({top[1]} {top[4]}, {top[2]} "
              f"{top[3]:g} C)."]
    if clamped:
        hi = max(clamped)
        lines[-1] += (f"  Where the Liberty figure is at most 0 (the window takes 0), the largest "
                      f"measured is {hi[0]:.1f} ps ({hi[1]} {hi[4]}, {hi[2]} {hi[3]:g} C).")
    lines[-1] += (f"  estrel.signoff.stimulus.CORNER_SCALE, the widening of every cell's "
                  f"window for the post-layout check, is {CORNER_SCALE:g}.")
    lines += ["", "Every value (ps):", "", "| cell | corner | " + " | ".join(
        f"{k[0]} {k[1]} {k[2]}" for k in results[0]["values"]) + " |",
        "|---|---|" + "---|" * len(results[0]["values"])]
    for r in results:
        lines.append(f"| {r['cell']} | {r['corner']} {r['temp']:g} C | " + " | ".join(
            f"{v * 1e12:.1f}" for v in r["values"].values()) + " |")
    bad = [(r["cell"], r["corner"], r["temp"], b) for r in results for b in r["bad"]]
    if bad:
        lines += ["", "Values whose bracket did not hold: " + "; ".join(map(str, bad))]
    lines += ["", f"CPU-s in all: {sum(r['cpu_s'] for r in results):.0f}."]
    REPORT.write_text("\n".join(lines) + "\n")
    print(REPORT.read_text())
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
