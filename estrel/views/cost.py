"""The characterization's cost report: transients and CPU-s by figure, per DUT and
corner-temperature, for the characterization and for the bracket check of its setup/hold
values, naming the run that made it (command, commit, cores).

CPU-s are the ngspice process's user + system time plus the Python thread's that drove it
(estrel.signoff.sim.Ledger); a transient is one ngspice ``tran`` (a run stopped at its
first sign of failure counts as one).  A build (``make library``) characterizes and then
checks every searched setup/hold value by its bracket, as CI checks committed ones: both
columns are its own runs.  In CI's check of the committed views (``--check-committed``) a
cell has only the check column, with every other figure measured again in it; the kit pair
(no committed Liberty of ours) is searched and checked there too.
"""
from __future__ import annotations

import os
import subprocess
import time
from pathlib import Path
from typing import Sequence

from estrel import REPO
from estrel.kit import models_named
from estrel.signoff.characterize import CellChar

# the figures in the order of a characterization
FIGURES = ("clock-to-Q and transition", "setup/hold reference", "setup", "hold",
           "capacitance", "energy")
COLUMNS = ("characterization", "check")


def commit() -> str:
    """The commit the run was made from and the tracked files that differed from it then
    (views and reports excepted: a build rewrites those)."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=REPO,
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "diff", "--name-only", "HEAD", "--", ".", ":!cells",
                                  ":!lib", ":!reports"], cwd=REPO, capture_output=True,
                                 text=True, check=True).stdout.split()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise RuntimeError(f"cost report: cannot read the commit ({exc})") from exc
    return head + (f" with {', '.join(changed)} changed" if changed else "")


def run_line(command: Sequence[str]) -> str:
    """The run a report names: its command, commit and cores, and when."""
    cmd = " ".join(command)
    return (f"Made by `{cmd}` at commit {commit()} on {len(os.sched_getaffinity(0))} cores, "
            f"{time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}.")


def values_count(ch: CellChar) -> int:
    return sum(len(t.values) * len(t.values[0]) for kind in (ch.setup, ch.hold)
               for edges in kind.values() for t in edges.values())


def _total(figs: dict) -> tuple[int, float]:
    return (sum(int(r["transients"]) for r in figs.values()),
            sum(float(r["cpu_s"]) for r in figs.values()))


def cost_report(chars: Sequence[CellChar], run: str, title: str = "Characterization cost"
                ) -> str:
    """The report of ``chars`` (each a DUT at one corner and temperature with its ``cost``)."""
    if not chars:
        raise ValueError("cost report: no characterization")
    for ch in chars:
        if not ch.cost or set(ch.cost) - set(COLUMNS):
            raise ValueError(f"cost report: {ch.cell} {ch.corner} {ch.temp:g} C has no cost "
                             f"by {' / '.join(COLUMNS)} ({sorted(ch.cost)})")
    cols = [c for c in COLUMNS if any(c in ch.cost for ch in chars)]
    corners = " and ".join(sorted({ch.corner for ch in chars}))
    lines = [f"# {title}", "", run, "",
             f"Simulations: ngspice, {models_named(corners)}.", "",
             "CPU-s: the ngspice process's user + system time plus the Python thread's that "
             "drove it. Transients: ngspice `tran` runs (a run stopped at its first sign of "
             "failure counts as one). Wall: the DUT's session from start to end, its "
             "characterization and its check together, beside the other DUTs' sessions. "
             "\"check\": every setup/hold value checked by its "
             "bracket (passes at the value at every sensitizing assignment, fails 0.5 ps to "
             "the unsafe side at one), as CI checks committed values.", "",
             "| DUT | corner | setup/hold values | "
             + " | ".join(f"{c}: transients | {c}: CPU-s" for c in cols) + " | wall (s) |",
             "|" + "---|" * (4 + 2 * len(cols))]
    for ch in chars:
        cells = []
        for c in cols:
            n, cpu = _total(ch.cost[c]) if c in ch.cost else (None, None)
            cells += ["–", "–"] if n is None else [str(n), f"{cpu:.0f}"]
        lines.append(f"| {ch.cell} | {ch.corner} {ch.temp:g} C | {values_count(ch)} | "
                     + " | ".join(cells) + f" | {ch.seconds:.0f} |")
    for ch in chars:
        lines += ["", f"## {ch.cell}, {ch.corner} {ch.temp:g} C", "",
                  "| figure | " + " | ".join(f"{c}: transients | {c}: CPU-s" for c in cols) + " |",
                  "|" + "---|" * (1 + 2 * len(cols))]
        names = [f for f in FIGURES if any(f in ch.cost.get(c, {}) for c in cols)]
        names += sorted({f for c in cols for f in ch.cost.get(c, {})} - set(names))
        for f in [*names, "total"]:
            cells = []
            for c in cols:
                figs = ch.cost.get(c)
                if figs is None or (f != "total" and f not in figs):
                    cells += ["–", "–"]
                    continue
                n, cpu = _total(figs) if f == "total" else (int(figs[f]["transients"]),
                                                            float(figs[f]["cpu_s"]))
                cells += [str(n), f"{cpu:.1f}"]
            lines.append(f"| {f} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def write_cost_report(chars: Sequence[CellChar], out: Path, run: str,
                      title: str = "Characterization cost") -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(cost_report(chars, run, title))
    return out
