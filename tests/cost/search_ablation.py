"""What each economy of the setup/hold search saves, measured (not a test: a measurement
quoted in the README; run outside CI by the command below, it writes
reports/search_ablation.md, which names its run).

    .venv/bin/python tests/cost/search_ablation.py [cell]

Every setup/hold value of the cell (default esmaj3tspc_1) at tt 27 C, once per search plan:
the characterizer's (every economy), each economy left out in turn, and the plain bisection
(long runs over the cold bracket, no economy).  One ngspice session per plan, the plans
side by side, one per core.  Reports transients and CPU-s of the search (the bench's
clock-to-Q for the run sizes and the reference runs included) and the largest difference of
a value from the characterizer's.
"""
from __future__ import annotations

import dataclasses
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from estrel import BUILD, REPO
from estrel.cells import by_name
from estrel.kit import models_named
from estrel.layout.gds import write_gds
from estrel.signoff.characterize import Bench, CharConfig, constraint_tables
from estrel.signoff.constraint import SearchPlan
from estrel.signoff.sim import extracted_dut
from estrel.views.cost import run_line

PLANS = {
    "every economy (the characterizer)": SearchPlan(),
    "without warm starts": dataclasses.replace(SearchPlan(), warm_start=False),
    "without the worst assignment first": dataclasses.replace(SearchPlan(), worst_first=False),
    "without short windows (long runs only)": dataclasses.replace(SearchPlan(), short_window=False),
    "without regula falsi (bisection)": dataclasses.replace(SearchPlan(), regula_falsi=False),
    "plain bisection (no economy)": SearchPlan.plain(),
}


def measure(cell_name: str, label: str, plan: SearchPlan) -> dict:
    cell = by_name(cell_name)
    work = BUILD / "cost" / "ablation" / cell_name / label.split(" (")[0].replace(" ", "_")
    dut = extracted_dut(cell, write_gds(cell, work / f"{cell_name}.gds"), work / "extract")
    t0 = time.monotonic()
    with Bench(dut, cell.fn, "tt", work / "char", CharConfig()) as b:
        b.s.temp(27)
        period = b.plan_period()
        n0, c0 = b.s.ntran, b.s.cpu_seconds()
        cons = b.constraints(period)
        setup, hold, _ = constraint_tables(b, cons, cell.inputs, None, plan,
                                           lambda step: print(f"  [{label}] {step}", flush=True))
        tot = b.ledger.total()
    values = {(k, p, e, i, j): v for k, tabs in (("setup", setup), ("hold", hold))
              for p, edges in tabs.items() for e, t in edges.items()
              for i, row in enumerate(t.values) for j, v in enumerate(row)}
    return {"transients": tot["transients"], "cpu_s": tot["cpu_s"],
            "wall_s": time.monotonic() - t0, "values": values}


def main(argv: list[str]) -> int:
    cell_name = argv[0] if argv else "esmaj3tspc_1"
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        got = dict(zip(PLANS, pool.map(lambda kv: measure(cell_name, *kv), PLANS.items())))
    base = got[next(iter(PLANS))]
    lines = ["# What each economy of the setup/hold search saves", "",
             run_line(["python tests/cost/search_ablation.py", *argv]), "",
             f"Simulations: ngspice, {models_named('tt')}.", "",
             f"Every setup/hold value of {cell_name} (every input, setup and hold, D rising and "
             f"falling, the 3 x 3 table: {len(base['values'])} values) at tt 27 C, searched "
             "once per plan in its own ngspice session, the plans side by side. Transients and "
             "CPU-s of the search (with its clock-to-Q sizing runs and reference runs), and the wall "
             "time of its ngspice session. "
             "\"largest difference\": of a value from the characterizer's.", "",
             "| plan | transients | CPU-s | wall (s) | x the characterizer's CPU-s | largest difference (ps) |",
             "|---|---|---|---|---|---|"]
    for label, r in got.items():
        diff = max(abs(r["values"][k] - base["values"][k]) for k in base["values"]) * 1e12
        lines.append(f"| {label} | {r['transients']} | {r['cpu_s']:.0f} | {r['wall_s']:.0f} | "
                     f"{r['cpu_s'] / base['cpu_s']:.2f} | {diff:.2f} |")
    out = REPO / "reports" / "search_ablation.md"
    out.parent.mkdir(exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(out.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
