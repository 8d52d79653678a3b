"""The block report (reports/block.md) and the checks that keep the block's documents to it.

:func:`block_report` writes, from one flow run's :class:`~estrel.block.flow.BlockResult`
alone, every figure the documents may quote of the block: verdict, slack, violators, the
derate proof's two paths, per Estrel cell type its instances and slack, the floorplan, the
instance counts of the routed netlist, DRC and LVS.  ``make block`` (estrel.build) writes it
with the run line of :func:`estrel.views.cost.run_line` (command, commit, cores, date) when
the block is clean; CI makes it again from its own run and compares it with the committed
file (:func:`report_differences`) like every other committed view: the run line left out,
words equal, integers exact, other numbers within 1 % or one unit of their last printed
digit (:func:`estrel.signoff.committed.text_differences`).

block/README.md quotes no figure of a run but through this report: :func:`doc_figure_faults`
finds every number with a unit of a measured quantity in a document that is neither a
constant of the code (:func:`code_quantities`: the sign-off constants, the derate
tolerance, the template's dimensions, the flow's least tap distance, the committed views'
tolerance) nor on a line that is a whole row of the report.
"""
from __future__ import annotations

import math
import re
from dataclasses import fields
from pathlib import Path
from typing import TYPE_CHECKING

from .. import REPO
from .constraints import RUN_CORNER, SPEC_SIGNOFF
from .sta import DERATE_ABS_TOL_S, VIOLATOR_KINDS, derate_stages

if TYPE_CHECKING:
    from .flow import BlockResult

BLOCK_REPORT = REPO / "reports" / "block.md"
COMMAND = "python -m estrel.build block"          # the command that writes the report
PNR_TCL = REPO / "block" / "floorplan_place_route.tcl"

# the line run_line writes: command, commit (and the files changed from it), cores, date
RUN_LINE = re.compile(r"Made by `(?P<command>[^`]+)` at commit (?P<commit>[0-9a-f]{7,40})"
                      r"(?: with \S.* changed)? on (?P<cores>[1-9]\d*) cores, "
                      r"\d{4}-\d\d-\d\d \d\d:\d\d UTC\.")


class ReportError(ValueError):
    """A figure the report needs is missing from the result: no report is written."""


def _ns(x: float, what: str) -> str:
    if not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ReportError(f"block report: {what} is {x!r}, not a number")
    return f"{x:.4f}"


def _count(x, what: str) -> str:
    if not isinstance(x, int) or isinstance(x, bool) or x < 0:
        raise ReportError(f"block report: {what} is {x!r}, not a count (a check not run?)")
    return str(x)


def derate_rows(result: "BlockResult") -> list[str]:
    """The derate proof's setup (late) and hold (early) paths: start and end pins, points,
    stages and cell arcs, arrival at the end derated and plain, their ratio, the worst
    stage's deviation from plain x derate."""
    s = result.signoff
    cols = []
    for mm, factor in (("max", s.derate_late), ("min", s.derate_early)):
        pts = (result.derate_paths or {}).get(mm) or []
        if len(pts) < 2:
            raise ReportError(f"block report: the derate proof has no {mm} path of two points")
        stages = derate_stages(pts)
        end = pts[-1]
        if not end["plain_s"] > 0:
            raise ReportError(f"block report: the {mm} path's plain arrival is {end['plain_s']}")
        worst = max(abs(st["derated_s"] - factor * st["plain_s"]) for st in stages)
        cols.append([f"{pts[0]['pin']} -> {end['pin']}", str(len(pts)), str(len(stages)),
                     str(sum(st["arc"] == "cell" for st in stages)),
                     f"{end['derated_s'] * 1e9:.4f} ns", f"{end['plain_s'] * 1e9:.4f} ns",
                     f"{end['derated_s'] / end['plain_s']:.6f}", f"{factor}",
                     f"{worst * 1e15:.1f} fs", f"{DERATE_ABS_TOL_S * 1e15:.1f} fs"])
    labels = ["path", "points", "stages", "cell arcs among them", "arrival at the end, derated",
              "arrival at the end, plain", "derated / plain", "derate", "worst stage deviation",
              "tolerance per stage"]
    return ["| item | setup (late) | hold (early) |", "|---|---|---|",
            *(f"| {k} | {a} | {b} |" for k, a, b in zip(labels, *cols))]


def instance_rows(result: "BlockResult") -> list[str]:
    """Counts of the routed netlist by kind, and one row per master."""
    inst = result.instances or {}
    need = ("routed", "elaborated", "inserted", "removed", "remastered", "estrel", "kit_flip_flops")
    missing = [k for k in need if k not in inst]
    if missing or not inst["routed"]:
        raise ReportError(f"block report: no instance counts ({', '.join(missing) or 'routed empty'})")
    routed, elab, ins = inst["routed"], inst["elaborated"], inst["inserted"]
    estrel, ffs = set(inst["estrel"]), set(inst["kit_flip_flops"])

    def total(counts, keep) -> int:
        return sum(n for m, n in counts.items() if keep(m))
    rows = [("instances (taps and fill left out)", total(routed, lambda m: True)),
            ("Estrel cells", total(routed, lambda m: m in estrel)),
            ("kit flip-flops (an ff group in the kit Liberty)", total(routed, lambda m: m in ffs)),
            ("other kit cells of the Verilog", sum(routed[m] - ins.get(m, 0) for m in routed
                                                   if m not in estrel and m not in ffs)),
            ("inserted by the flow (not in the elaborated netlist)", total(ins, lambda m: True)),
            ("of the Verilog, removed by the flow", total(inst["removed"], lambda m: True)),
            ("of the Verilog, with another master", len(inst["remastered"])),
            ("elaborated netlist", total(elab, lambda m: True))]
    out = ["| item | instances |", "|---|---|", *(f"| {k} | {n} |" for k, n in rows), "",
           "| master | kind | elaborated | routed | inserted by the flow |", "|---|---|---|---|---|"]
    for m in sorted(set(routed) | set(elab)):
        kind = "Estrel" if m in estrel else "kit flip-flop" if m in ffs else "kit"
        out.append(f"| {m} | {kind} | {elab.get(m, 0)} | {routed.get(m, 0)} | {ins.get(m, 0)} |")
    return out


def block_report(result: "BlockResult", run_line: str) -> str:
    """reports/block.md of one flow run (``result``), naming the run (``run_line``, as
    :func:`estrel.views.cost.run_line` writes it).  Numbers with the digits the tools give
    (ns with 4 decimals, um with 2).  A figure missing from ``result`` (a step not run, a
    slack not read) raises :class:`ReportError`: the report is never written with a gap."""
    if not RUN_LINE.fullmatch(run_line):
        raise ReportError(f"block report: {run_line!r} names no run (command, commit, cores)")
    r, s = result, result.signoff
    if set(r.violators) != set(VIOLATOR_KINDS):
        raise ReportError(f"block report: violator counts {r.violators}, want {VIOLATOR_KINDS}")
    if not r.cell_timing:
        raise ReportError("block report: no timing per Estrel cell type")
    fp = r.floorplan or {}
    if not {"cell_area", "core", "die", "widest"} <= set(fp):
        raise ReportError(f"block report: floorplan {fp} lacks cell_area, core, die or widest")
    if not r.lvs_circuits:
        raise ReportError("block report: LVS compared no circuit")
    estrel_total = sum(r.estrel_instances.values())
    lines = [
        "# Block report: vote_pipeline", "", run_line, "",
        f"Written by `{COMMAND}` (`estrel/block/report.py`) from the flow's own result "
        "(`build/block/result.json`, the derate proof of `build/block/sta.log`), only when the "
        "block is clean. CI (`tests/test_block.py`, stage 2) makes it again from its own run "
        "and compares it with this file line by line, the run line left out: words equal, "
        "integers exact, other numbers within 1 % or one unit of their last printed digit.", "",
        "## Verdict and timing", "",
        "| item | value |", "|---|---|",
        f"| verdict | {'clean' if r.clean else 'NOT clean'} |",
        f"| block | vote_pipeline, WIDTH={r.width} |",
        f"| constraints | {'SPEC.md Block sign-off' if s == SPEC_SIGNOFF else 'NOT the spec'}"
        f" (estrel.block.constraints), corner {RUN_CORNER.name}, RC rules "
        f"{Path(r.rcx_rules).name if r.rcx_rules else 'none'} |",
        f"| clock period | {_ns(s.period_ns, 'period')} ns |",
        f"| setup WNS | {_ns(r.wns_max, 'setup WNS')} ns |",
        f"| shortest period met (period - setup WNS) | {_ns(s.period_ns - r.wns_max, 'period')} ns |",
        f"| setup TNS | {_ns(r.tns_max, 'setup TNS')} ns |",
        f"| hold WNS | {_ns(r.wns_min, 'hold WNS')} ns |",
        f"| hold TNS | {_ns(r.tns_min, 'hold TNS')} ns |",
        *(f"| {k} violators | {_count(r.violators[k], k)} |" for k in VIOLATOR_KINDS),
        f"| constraints OpenSTA does not hold as written | {len(r.sta_held_differences)} |",
        f"| derate proof stages off | {len(r.derate_differences)} |",
        f"| Estrel instances on estrel_dbl rows | {sum(r.dbl_row_instances.values())} of "
        f"{estrel_total} |",
        "", "## Derate proof", "", *derate_rows(r),
        "", "## Estrel cells (worst slack, ns)", "",
        "| cell | instances | setup at its data pins | hold at its data pins "
        "| setup through its outputs | hold through its outputs |",
        "|---|---|---|---|---|---|",
        *(f"| {c} | {_count(t['instances'], c + ' instances')} | {_ns(t['setup'], c)} "
          f"| {_ns(t['hold'], c)} | {_ns(t['out_setup'], c)} | {_ns(t['out_hold'], c)} |"
          for c, t in r.cell_timing.items()),
        "", "## Floorplan", "", "| item | value |", "|---|---|",
        f"| cell area | {fp['cell_area']:.2f} um2 |",
        f"| core | {fp['core'][0]:.2f} x {fp['core'][1]:.2f} um |",
        f"| die | {fp['die'][0]:.2f} x {fp['die'][1]:.2f} um |",
        f"| widest cell | {fp['widest']:.2f} um |",
        "", "## Instances (routed netlist against the elaborated one)", "", *instance_rows(r),
        "", "## DRC and LVS", "", "| item | value |", "|---|---|",
        f"| DRC, detailed router | {_count(r.route_drc, 'router DRC')} |",
        f"| DRC, Magic drc(full) | {_count(r.drc_magic, 'Magic DRC')} |",
        f"| DRC, KLayout (feol, beol, offgrid) | {_count(r.drc_klayout, 'KLayout DRC')} |",
        f"| LVS | {'match' if r.lvs_match else 'MISMATCH'} |",
        f"| LVS top-level instances | {_count(r.lvs_devices, 'LVS instances')} |",
        f"| LVS circuits compared | {len(r.lvs_circuits)} |",
        f"| LVS circuit pairs | {', '.join(r.lvs_circuits)} |",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ the committed report
def run_line_faults(text: str, command: str = COMMAND) -> list[str]:
    """One run line (a line starting "Made by") naming the command, commit and cores."""
    runs = [ln for ln in text.splitlines() if ln.startswith("Made by")]
    if not runs:
        return ["no run line (Made by `command` at commit ... on N cores, date)"]
    if len(runs) > 1:
        return [f"{len(runs)} run lines, want one"]
    m = RUN_LINE.fullmatch(runs[0])
    if not m:
        return [f"run line without command, commit, cores and date: {runs[0]!r}"]
    if m["command"] != command:
        return [f"made by {m['command']!r}, not {command!r}"]
    return []


def report_differences(committed: Path, regenerated: Path, command: str = COMMAND) -> list[str]:
    """The committed report against one made again: the committed one must exist and name
    its run (:func:`run_line_faults`); then, the run lines left out of both, line by line
    through :func:`~estrel.signoff.committed.line_differences` (the rule of
    :func:`~estrel.signoff.committed.text_differences`)."""
    from estrel.signoff.committed import line_differences
    committed, regenerated = Path(committed), Path(regenerated)
    for p in (committed, regenerated):
        if not p.is_file():
            return [f"{p}: missing"]
    faults = [f"{committed.name}: {f}" for f in run_line_faults(committed.read_text(), command)]
    a, b = ([ln for ln in p.read_text().splitlines() if not ln.startswith("Made by")]
            for p in (committed, regenerated))
    return faults + line_differences(a, b, committed.name)


# ------------------------------------------------------------------ figures in documents
# units of measured quantities: unit -> (dimension, factor to SI)
UNITS = {
    "CPU-s": ("CPU time", 1.0),
    "um2": ("area", 1e-12), "µm2": ("area", 1e-12),
    "um": ("length", 1e-6), "µm": ("length", 1e-6), "nm": ("length", 1e-9), "mm": ("length", 1e-3),
    "fs": ("time", 1e-15), "ps": ("time", 1e-12), "ns": ("time", 1e-9), "us": ("time", 1e-6),
    "ms": ("time", 1e-3), "s": ("time", 1.0),
    "aF": ("capacitance", 1e-18), "fF": ("capacitance", 1e-15), "pF": ("capacitance", 1e-12),
    "nF": ("capacitance", 1e-9),
    "mV": ("voltage", 1e-3), "V": ("voltage", 1.0),
    "nA": ("current", 1e-9), "uA": ("current", 1e-6), "mA": ("current", 1e-3),
    "fJ": ("energy", 1e-15), "pJ": ("energy", 1e-12),
    "uW": ("power", 1e-6), "mW": ("power", 1e-3),
    "kHz": ("frequency", 1e3), "MHz": ("frequency", 1e6), "GHz": ("frequency", 1e9),
    "ohm": ("resistance", 1.0), "kohm": ("resistance", 1e3),
    "C": ("temperature", 1.0), "%": ("ratio", 1e-2),
}
_NUM = r"-?\d[\d.]*(?:[eE][-+]?\d+)?"
_SEP = r"\s*(?:x|vs\.?|/|–|to|and)\s*|(?<=\d)-(?=\d)"
QUANTITY = re.compile(rf"(?<![\w.])(?P<nums>{_NUM}(?:(?:{_SEP}){_NUM})*)\s?"
                      rf"(?P<unit>{'|'.join(re.escape(u) for u in sorted(UNITS, key=len, reverse=True))})"
                      r"(?![\w])")


def tap_distance_um(tcl: Path = PNR_TCL) -> float:
    """The least tap distance floorplan_place_route.tcl uses (``max(<um>, ...)``)."""
    m = re.search(r"set tap_distance \[expr \{max\((\d+(?:\.\d+)?),", Path(tcl).read_text())
    if not m:
        raise ValueError(f"{tcl}: no `set tap_distance [expr {{max(<um>, ...` to read")
    return float(m.group(1))


def code_quantities() -> list[tuple[str, float, str]]:
    """(where, value, unit) of every constant of the code a block document may state: the
    sign-off constants (SPEC_SIGNOFF, in ns, pF and its corners' C), the derate tolerance
    per stage, the template's row height, double height, site and rail width, the flow's
    least tap distance, the committed views' relative tolerance (in %)."""
    from estrel.signoff import committed
    from estrel.tech import template
    s = SPEC_SIGNOFF
    out = []
    for f in fields(s):
        v = getattr(s, f.name)
        for suffix, unit in (("_ns", "ns"), ("_pf", "pF")):
            if f.name.endswith(suffix) and v is not None:
                out.append((f"SPEC_SIGNOFF.{f.name}", float(v), unit))
    out += [(f"SPEC_SIGNOFF.corners ({c.name})", c.temperature_c, "C") for c in s.corners]
    out += [("estrel.block.sta.DERATE_ABS_TOL_S", DERATE_ABS_TOL_S, "s")]
    out += [(f"estrel.tech.template.{k}", getattr(template, k), "um")
            for k in ("ROW_HEIGHT", "HEIGHT", "SITE_WIDTH", "RAIL_WIDTH")]
    out += [(f"{PNR_TCL.name}: least tap distance", tap_distance_um(), "um")]
    out += [("estrel.signoff.committed.REL_TOL", committed.REL_TOL * 100, "%")]
    return out


def doc_figure_faults(doc: Path, report: Path = BLOCK_REPORT,
                      allowed: list[tuple[str, float, str]] | None = None) -> list[str]:
    """Every number with a unit of a measured quantity (:data:`UNITS`; "a x b um", "a / b
    C" and the like count each number) in ``doc`` that is neither one of ``allowed``
    (default :func:`code_quantities`; same dimension, relative 1e-9) nor on a line that,
    a leading ``>`` taken off, is a whole line of ``report`` (a quoted row).  A figure
    that is no number, a missing document or report, is a fault too."""
    doc, report = Path(doc), Path(report)
    for p in (doc, report):
        if not p.is_file():
            return [f"{p}: missing"]
    allowed = code_quantities() if allowed is None else allowed
    consts = [(where, v * UNITS[u][1], UNITS[u][0]) for where, v, u in allowed]
    rows = {ln.strip() for ln in report.read_text().splitlines() if ln.strip()}
    faults = []
    for k, line in enumerate(doc.read_text().splitlines(), 1):
        quoted = line.strip().lstrip(">").strip() in rows
        for m in QUANTITY.finditer(line):
            dim, scale = UNITS[m["unit"]]
            for num in re.split(_SEP, m["nums"]):
                try:
                    v = float(num) * scale
                except ValueError:
                    faults.append(f"{doc.name}:{k}: {num} {m['unit']} is no number: {line.strip()!r}")
                    continue
                if quoted or any(d == dim and math.isclose(v, c, rel_tol=1e-9, abs_tol=0.0)
                                 for _, c, d in consts):
                    continue
                faults.append(f"{doc.name}:{k}: {num} {m['unit']} names no run: neither a "
                              f"constant of the code nor a row of {report.name} quoted whole: "
                              f"{line.strip()!r}")
    return faults
