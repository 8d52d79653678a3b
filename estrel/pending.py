"""PENDING.md: the one list of figures not yet met, and a check for every row.

Each row of the table in PENDING.md names a check here by its id. CI runs every check and
prints what it measures. A row whose check now passes fails CI until the row is removed,
and a row without a check (or a check without a row that is unmet) is an error too, so the
list can neither go stale nor hide anything.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from estrel import CELLS, REPO

PENDING = REPO / "PENDING.md"
CORNERS = [f"{c}_{t}" for c in ("tt", "ss", "ff") for t in ("n40C", "027C", "125C")]

# The spec's cells (SPEC.md, "Core, in build order"): eight _1 cells, then six _2 drives.
SPEC_CELLS_1 = ["esmaj3tspc_1", "esmaj3pl_1", "esmaj3sa_1", "esth211tspc_1", "esth211sa_1",
                "esmaj5tspc_1", "esmaj5pl_1", "esmaj5sa_1"]
N_DRIVE_2 = 6
N_CELLS = len(SPEC_CELLS_1) + N_DRIVE_2


@dataclass(frozen=True)
class Status:
    met: bool
    measured: str


def _library_names() -> list[str]:
    from estrel.cells import library
    return [c.name for c in library()]


def _cell_built(name: str) -> Status:
    built = name in _library_names() and (CELLS / name / f"{name}.lef").is_file()
    return Status(built, "built" if built else "not built")


def _corners(name: str) -> Status:
    have = [c for c in CORNERS if any((CELLS / name).glob(f"{name}__estrel_{c}_*.lib"))]
    return Status(len(have) == len(CORNERS), f"{len(have)} of {len(CORNERS)} corners")


def _datasheet_line(name: str, key: str) -> Status:
    """Reported when the cell's column of the row ``key`` holds a number (past the unit), or
    a bound ("> 600"); a value that only starts like one ("8x3.O") is not."""
    v = _sheet_value(name, key)
    hit = v is not None and re.fullmatch(r"[<>]?\s*-?\d+(?:\.\d+)?", v) is not None
    return Status(hit, "reported" if hit else "not measured")


def _sheet(name: str) -> str:
    sheet = CELLS / name / "datasheet.md"
    return sheet.read_text() if sheet.is_file() else ""


def sheet_value(text: str, figure: str) -> str | None:
    """The cell's own column (the first after the unit) of the datasheet row whose figure
    starts with ``figure``."""
    for line in text.splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) >= 3 and cols[0].startswith(figure):
            return cols[2]
    return None


def _sheet_value(name: str, figure: str) -> str | None:
    return sheet_value(_sheet(name), figure)


TIEBREAK_ROW = "Tie margin, sum = T - 1, tie-breaker dropped"


def tiebreak_caught(value: str | None) -> bool:
    """The tie-break fault is caught when the margin of the cell without its tie-breaker (a
    datasheet value in mV, "< x" / "> x" at the ends of the bisection) lies below the
    handicap CI drives, so that CI's check fails on it."""
    from estrel.signoff.sense_amp import TIE_HANDICAP
    m = re.match(r"^([<>]?)\s*(-?[\d.]+)$", value or "")
    return bool(m) and m.group(1) != ">" and float(m.group(2)) < TIE_HANDICAP * 1e3


def montecarlo_clean(text: str) -> bool:
    """The datasheet reports the Monte Carlo at -40, 27 and 125 C, every run with decisions
    and none wrong."""
    rows = re.findall(r"^\|\s*Mismatch Monte Carlo \S+ (-?\d+) C: wrong tie decisions\s*\|[^|]*\|"
                      r"\s*(\d+) of (\d+)\s*\|", text, re.M)
    temps = {int(t) for t, _, _ in rows}
    return bool(rows) and all(int(w) == 0 and int(n) > 0 for _, w, n in rows) and \
        {-40, 27, 125} <= temps


def _tiebreak_fault(name: str) -> Status:
    if not _cell_built(name).met:
        return Status(False, f"{name} not built")
    v = _sheet_value(name, TIEBREAK_ROW)
    if v is None:
        return Status(False, "not measured")
    caught = tiebreak_caught(v)
    return Status(caught, "reported" if caught else f"margin {v} mV: not caught")


def _montecarlo(name: str) -> Status:
    if not _cell_built(name).met:
        return Status(False, f"{name} not built")
    met = montecarlo_clean(_sheet(name))
    return Status(met, "reported" if met else "not measured")


def _report(name: str, report: str) -> Status:
    cell = _cell_built(name)
    if not cell.met:
        return Status(False, f"{name} not built")
    f = REPO / "reports" / report
    return Status(f.is_file(), "reported" if f.is_file() else "no report")


WRITE_ROWS = ("Pulse window margin, ss -40 C", "Pulse window margin, ss 125 C")
HOLD_ROW = "Hold margin, ff 125 C"


def window_met(write_margin: float, hold_margin: float) -> bool:
    """Both margins strictly positive (ps as printed)."""
    return write_margin > 0 and hold_margin > 0


def _pulse_window(name: str) -> Status:
    """Met when the datasheet's pulse-window margins (estrel.signoff.pulsed_latch) are all
    positive: pulse above the write time at ss -40 C and ss 125 C, below the hold budget at
    ff 125 C."""
    if not _cell_built(name).met:
        return Status(False, f"{name} not built")
    vals = [_sheet_value(name, row) for row in (*WRITE_ROWS, HOLD_ROW)]
    if any(v is None or not re.match(r"^-?[\d.]+$", v) for v in vals):
        return Status(False, "not measured")
    *writes, hold = (float(v) for v in vals)
    write = min(writes)
    return Status(window_met(write, hold),
                  f"margin {write:+.1f} ps at ss (pulse - write, worse corner), {hold:+.1f} ps at "
                  f"ff 125 C (budget - pulse)")


def _drives_2() -> Status:
    n = len([c for c in _library_names() if c.endswith("_2")])
    return Status(n >= N_DRIVE_2, f"{n} of {N_DRIVE_2} _2 cells")


def _block_uses_all() -> Status:
    v = REPO / "block" / "vote_pipeline.v"
    text = v.read_text() if v.is_file() else ""
    used = {m for m in re.findall(r"\b(es\w+_[12])\b", text)}
    return Status(len(used) >= N_CELLS, f"uses {len(used)} of {N_CELLS} cells")


CHECKS: dict[str, Callable[[], Status]] = {}
for _c in SPEC_CELLS_1:
    CHECKS[f"cell:{_c}"] = (lambda c=_c: _cell_built(c))
CHECKS["cells:_2-drives"] = _drives_2
CHECKS["corners:esmaj3tspc_1"] = lambda: _corners("esmaj3tspc_1")
CHECKS["corners:esmaj3sa_1"] = lambda: _corners("esmaj3sa_1")
CHECKS["tspc-min-clock:esmaj3tspc_1"] = lambda: _datasheet_line("esmaj3tspc_1", "Minimum clock frequency")
CHECKS["tspc-hold-ff125:esmaj3tspc_1"] = lambda: _datasheet_line("esmaj3tspc_1", "State kept at ff 125 C")
CHECKS["pl-pulse:esmaj3pl_1"] = lambda: _pulse_window("esmaj3pl_1")
CHECKS["sa-mc:esmaj3sa_1"] = lambda: _montecarlo("esmaj3sa_1")
CHECKS["le-fit:sa"] = lambda: _report("esmaj5sa_1", "logical_effort_fit.md")
CHECKS["fault-swap:esth211sa_1"] = lambda: _report("esth211sa_1", "fault_ab_swap.md")
CHECKS["fault-tiebreak:esmaj3sa_1"] = lambda: _tiebreak_fault("esmaj3sa_1")
CHECKS["block:all-cells"] = _block_uses_all


def rows() -> list[dict[str, str]]:
    """Rows of the PENDING.md table: id, what, target, measured."""
    out = []
    for line in PENDING.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 4 and cells[0] and cells[0] not in ("id",) and not set(cells[0]) <= set("-: "):
            out.append(dict(zip(("id", "what", "target", "measured"), cells)))
    return out


def evaluate() -> list[tuple[dict[str, str], Status | None]]:
    return [(r, CHECKS[r["id"]]() if r["id"] in CHECKS else None) for r in rows()]
