"""The block report's figures read a second way, apart from estrel/block/report.py and the
tagged lines of sta.log it is made from: OpenSTA's own timing report (sta.rpt: the worst
setup and hold path of the block and, per Estrel cell type, its four paths, each with its
"Path Type" and "slack" line) and the routed DEF (DIEAREA, and the COMPONENTS by master,
taps and fill left out).

:func:`report_findings` compares a report's rows with them: the slacks to half a unit of
sta.rpt's third decimal (the report prints four), the die exactly to the DEF's database
units, the instance counts exactly.  A setup and a hold figure swapped, a figure doubled or
a count off by one is found; so is a row or a path the report or the files lack.
"""
from __future__ import annotations

import re

# sta.rpt prints slacks with 3 decimals (report_checks -digits 3), the report with 4
SLACK_TOL_NS = 0.0005
# masters the report leaves out of its instance counts: taps and fill
NOT_COUNTED = re.compile(r"^sky130_fd_sc_hd__(?:tapvpwrvgnd|fill|decap)_\d+$")


def sta_paths(rpt: str) -> dict[str, list[tuple[str, float]]]:
    """{"block" or an Estrel cell: [(path type max/min, slack ns), ...]} in report order:
    the paths before the first "==== <cell> " section belong to the block."""
    out: dict[str, list[tuple[str, float]]] = {}
    where, kind = "block", None
    for line in rpt.splitlines():
        if m := re.match(r"^==== (\S+) ", line):
            where = m.group(1)
        elif m := re.match(r"^Path Type: (max|min)\b", line):
            kind = m.group(1)
        elif m := re.match(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", line):
            if kind is None:
                raise ValueError(f"sta.rpt: a slack with no Path Type before it: {line!r}")
            out.setdefault(where, []).append((kind, float(m.group(1))))
            kind = None
    return out


def def_figures(text: str) -> tuple[tuple[float, float], dict[str, int]]:
    """((die width, height) in um, {master: instances}) of a DEF, taps and fill left out."""
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    comps = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not (units and die and comps):
        raise ValueError("DEF: no UNITS, DIEAREA or COMPONENTS")
    u = int(units.group(1))
    x0, y0, x1, y1 = (int(g) for g in die.groups())
    counts: dict[str, int] = {}
    for master in re.findall(r"^\s*- \S+ (\S+)", comps.group(1), re.M):
        if not NOT_COUNTED.match(master):
            counts[master] = counts.get(master, 0) + 1
    return ((x1 - x0) / u, (y1 - y0) / u), counts


def _rows(report: str, width: int | None = None) -> dict[str, list[str]]:
    """{first cell of a table row: the other cells}, for the table rows of the report (with
    ``width``: only rows of that many other cells; a name in two tables, e.g. a cell's
    slack row and its master row, is told apart so)."""
    out = {}
    for line in report.splitlines():
        if line.startswith("| ") and not line.startswith("|---"):
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if width is None or len(cells) - 1 == width:
                out.setdefault(cells[0], cells[1:])
    return out


def _ns(cell: str) -> float:
    return float(cell.split()[0])


def report_findings(report: str, rpt: str, deftext: str, cells: list[str]) -> list[str]:
    """Where the report disagrees with sta.rpt and the DEF (empty: nowhere)."""
    rows, paths = _rows(report), sta_paths(rpt)
    slacks, masters = _rows(report, 5), _rows(report, 4)
    found = []

    def slack(what: str, have: float, want: float) -> None:
        if abs(have - want) > SLACK_TOL_NS + 1e-9:
            found.append(f"{what}: report {have:.4f} ns, sta.rpt {want:.3f} ns")

    block = paths.get("block", [])
    if [k for k, _ in block] != ["max", "min"]:
        return [f"sta.rpt: block paths {block}, want one max and one min"]
    for label, (_, v) in zip(("setup WNS", "hold WNS"), block):
        if label not in rows:
            found.append(f"report: no row {label!r}")
        else:
            slack(label, _ns(rows[label][0]), v)
    for cell in cells:
        got = paths.get(cell, [])
        if [k for k, _ in got] != ["max", "min", "max", "min"]:
            found.append(f"sta.rpt: {cell} paths {got}, want max, min into its data pins and "
                         "through its outputs")
            continue
        if cell not in slacks:
            found.append(f"report: no row of {cell} with instances and four slacks")
            continue
        for label, have, (_, v) in zip(("setup at its data pins", "hold at its data pins",
                                        "setup through its outputs", "hold through its outputs"),
                                       slacks[cell][1:], got):
            slack(f"{cell} {label}", float(have), v)
    (w, h), counts = def_figures(deftext)
    die = rows.get("die", [""])[0]
    m = re.fullmatch(r"(\d+\.\d+) x (\d+\.\d+) um", die)
    if not m or (float(m.group(1)), float(m.group(2))) != (w, h):
        found.append(f"die: report {die!r}, DEF {w} x {h} um")
    routed = {name: int(r[2]) for name, r in masters.items()
              if r[0] in ("Estrel", "kit", "kit flip-flop") and int(r[2])}
    if routed != counts:
        diff = sorted(set(routed.items()) ^ set(counts.items()))
        found.append(f"instances by master: report and DEF differ in {diff}")
    total = rows.get("instances (taps and fill left out)", ["?"])[0]
    if total != str(sum(counts.values())):
        found.append(f"instances: report {total}, DEF {sum(counts.values())}")
    return found
