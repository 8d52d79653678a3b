"""PENDING.md: the one list of what ../shared/SPEC.md asks and is not yet built or met, and a
check for every row.

Each row of the table in PENDING.md names a check here by its id. CI runs every check and
prints what it measures. A row whose check now passes fails CI until the row is removed,
and a row without a check (or a check without a row that is unmet) is an error too, so the
list can neither go stale nor hide anything. Checks of items met today stay here without a
row: CI then fails the day one of them stops being met.

Every check reads what is committed (the cells' views, the library files, the datasheets,
reports/, block/, the build's and the flow's own tables) and nothing is assumed: a file, row
or table that is missing reads as not met, never as met. ``python -m estrel.pending`` prints
every check with what it measures; ``--table`` prints the PENDING.md rows of the unmet ones.
"""
from __future__ import annotations

import ast
import hashlib
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from functools import cache
from itertools import product
from pathlib import Path
from typing import Callable, Iterable

from estrel import CELLS, LIB, REPO
from estrel.block.constraints import Corner
from estrel.views.libread import parse, parse_cell, unquote
from estrel.views.libread import table as lib_table     # pending.table writes PENDING.md rows

PENDING = REPO / "PENDING.md"
REPORTS = REPO / "reports"
BLOCK = REPO / "block"

# SPEC.md "Proof": tt, ss and ff at -40, 27 and 125 C, 1.8 V, named as the kit names its
# Liberty files (SPEC.md: estrel_tt_027C_1v80.lib, estrel_ss_n40C_1v80.lib, ...)
TEMPERATURES = (-40, 27, 125)


def corner_name(process: str, temperature_c: float) -> str:
    """tt_027C, ss_n40C, ...: the block's sign-off corners are named so (Corner.name), and
    one naming serves both; the RC corner plays no part in the name."""
    return Corner(process, temperature_c, rc="").name


CORNERS = [corner_name(c, t) for c in ("tt", "ss", "ff") for t in TEMPERATURES]
STYLES = ("tspc", "pl", "sa")

# The spec's cells (SPEC.md, "Core, in build order"): the eight _1 cells, then a _2 drive of
# each of them ("a _2 of each of the eight _1 cells gives 16, and we build all 16").
SPEC_CELLS_1 = ["esmaj3tspc_1", "esmaj3pl_1", "esmaj3sa_1", "esth211tspc_1", "esth211sa_1",
                "esmaj5tspc_1", "esmaj5pl_1", "esmaj5sa_1"]
SPEC_CELLS_2 = [n[:-2] + "_2" for n in SPEC_CELLS_1]
SPEC_CELLS = SPEC_CELLS_1 + SPEC_CELLS_2
N_CELLS = len(SPEC_CELLS)
CENTRAL = SPEC_CELLS_1[:3]


def style(name: str) -> str:
    """tspc, pl or sa: the style a spec cell's name carries (es<function><style>_<drive>)."""
    m = re.fullmatch(r"es(?:maj3|maj5|th211)(tspc|pl|sa)_[12]", name)
    if not m:
        raise ValueError(f"{name!r} is not a cell of SPEC.md")
    return m.group(1)


def drive(name: str) -> int:
    return int(name.rsplit("_", 1)[1])


def cell_liberty(name: str, corner: str) -> Path:
    return CELLS / name / f"{name}__estrel_{corner}_1v80.lib"


def library_liberty(corner: str) -> Path:
    return LIB / f"estrel_{corner}_1v80.lib"


@dataclass(frozen=True)
class Status:
    met: bool
    measured: str


# ------------------------------------------------------------------ committed files
@cache
def _library_names() -> tuple[str, ...]:
    from estrel.cells import library
    return tuple(c.name for c in library())


def _text(path: Path) -> str:
    return path.read_text() if path.is_file() else ""


def _sheet(name: str) -> str:
    return _text(CELLS / name / "datasheet.md")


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


def _number(v: str | None) -> float | None:
    return float(v) if v is not None and re.fullmatch(r"-?\d+(\.\d+)?", v) else None


def committed_liberty() -> list[Path]:
    """Every committed Liberty file: the library's (lib/) and the cells' (cells/<cell>/)."""
    return sorted(LIB.glob("*.lib")) + sorted(CELLS.glob("*/*.lib"))


def _parsed(path: Path):
    return parse(path)


def _pins(cell) -> dict[str, object]:
    return {unquote(p.args[0]): p for p in cell.get_groups("pin")}


def _direction(pin) -> str:
    return unquote(pin["direction"])


def _tables(group) -> dict[str, object]:
    """{table name: LibTable} of a timing or internal_power group."""
    return {g.group_name: lib_table(g) for g in group.groups}


# ------------------------------------------------------------------ cells and their views
def verilog_faults(text: str, inputs: Iterable[str]) -> list[str]:
    """What a cell's Verilog lacks of a specify block: the clock-to-Q path and a $setuphold
    of each input's rising and falling edge, read as estrel.views.verilog reads them."""
    from estrel.views.verilog import specify_values
    found = specify_values(text)
    if found is None:
        return ["no specify block"]
    want = ["clk_q_rise", "clk_q_fall"] + [f"{k}_{pin}_{edge}" for pin in inputs
                                           for edge in ("rise", "fall") for k in ("setup", "hold")]
    return [f"no {k} in the specify block" for k in want if k not in found]


CONSTRAINTS = ("setup_rising", "hold_rising")      # the Liberty arcs of every data pin
SHEET_FIGURES = ("Area", "Clock-to-Q", "Setup", "Hold", "CLK capacitance", "Energy per cycle")


def _cell_faults(name: str) -> list[str]:
    """What of SPEC.md "Deliverables for every cell" is missing for a cell of the library:
    CDL, LEF, Verilog with specify blocks, Liberty with setup and hold arcs, a datasheet with
    the kit's maj3_1 + dfxtp_1 beside the cell and the figures "Proof" asks to report."""
    from estrel.cells import by_name
    from estrel.views.datasheet import REF
    cell, d = by_name(name), CELLS / name
    faults = [f"no {f}" for f in (f"{name}.cdl", f"{name}.lef") if not (d / f).is_file()]
    v = d / f"{name}.v"
    faults += verilog_faults(v.read_text(), cell.inputs) if v.is_file() else [f"no {v.name}"]
    lib = cell_liberty(name, "tt_027C")
    if lib.is_file():
        pins = _pins(_parsed(lib).get_groups("cell")[0])
        for pin in cell.inputs:
            kinds = {unquote(t["timing_type"]) for t in pins[pin].get_groups("timing")} if pin in pins else set()
            faults += [f"no {k} arc on {pin}" for k in CONSTRAINTS if k not in kinds]
    else:
        faults.append(f"no {lib.name}")
    sheet = _sheet(name)
    if not sheet:
        faults.append("no datasheet")
    else:
        if REF not in sheet:
            faults.append(f"datasheet without {REF}")
        faults += [f"datasheet without {f}" for f in SHEET_FIGURES if sheet_value(sheet, f) is None]
    return faults


def _cell_built(name: str) -> Status:
    if name not in _library_names():
        return Status(False, "not built")
    faults = _cell_faults(name)
    return Status(not faults, "built" if not faults else "built; " + ", ".join(faults[:3]))


def _cost_corners(text: str) -> set[tuple[str, str]]:
    """(DUT, corner as tt_027C) of every row of the cost report's first table."""
    out = set()
    for line in text.splitlines():
        m = re.match(r"^\|\s*(\w+)\s*\|\s*(tt|ss|ff) (-?\d+) C\s*\|", line)
        if m:
            out.add((m.group(1), corner_name(m.group(2), int(m.group(3)))))
    return out


def _corners(name: str) -> Status:
    """A corner counts when the cell has its Liberty file there, sits in the library's file
    of that corner, and the build's cost report has its job there."""
    cost = _cost_corners(_text(REPORTS / "characterization_cost.md"))
    have = []
    for c in CORNERS:
        lib = library_liberty(c)
        in_lib = lib.is_file() and name in {unquote(x.args[0]) for x in _parsed(lib).get_groups("cell")}
        if cell_liberty(name, c).is_file() and in_lib and (name, c) in cost:
            have.append(c)
    return Status(len(have) == len(CORNERS), f"{len(have)} of {len(CORNERS)} corners")


# ------------------------------------------------------------------ style proofs
def state_limit_ns(min_clock_mhz: float | None) -> float | None:
    """Half the period (ns) of the stated minimum clock frequency (MHz): a 50 % clock at that
    frequency holds each level that long. None without a positive frequency (0 MHz would
    be no limit at all)."""
    if min_clock_mhz is None or min_clock_mhz <= 0:
        return None
    return 1e3 / (2 * min_clock_mhz)


def state_limit_met(min_clock_mhz: float | None, held_ns: float | None) -> bool:
    """The stored state was kept with the clock held at least :func:`state_limit_ns`."""
    limit = state_limit_ns(min_clock_mhz)
    return limit is not None and held_ns is not None and held_ns >= limit


MIN_CLOCK_ROW = "Minimum clock frequency"
STATE_ROW = "State kept at ff 125 C"


def _min_clock(name: str) -> Status:
    if name not in _library_names():
        return Status(False, f"{name} not built")
    f = _number(_sheet_value(name, MIN_CLOCK_ROW))
    return Status(f is not None and f > 0, f"{f} MHz" if f is not None else "not measured")


def _state_limit(name: str) -> Status:
    """TSPC: at ff 125 C the state survives a clock held at the stated limit. The datasheet
    row gives the time the clock was held with the state kept (ns); CI proves it on every
    landing, since stage 3 measures every datasheet figure again from source."""
    if name not in _library_names():
        return Status(False, f"{name} not built")
    f = _number(_sheet_value(name, MIN_CLOCK_ROW))
    held = _number(_sheet_value(name, STATE_ROW))
    if f is None or held is None:
        return Status(False, "not measured")
    limit = state_limit_ns(f)
    if limit is None:
        return Status(False, "limit: no positive minimum clock")
    return Status(state_limit_met(f, held), f"kept {held:g} ns held, limit {limit:.3g} ns")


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
        set(TEMPERATURES) <= temps


TIEBREAK_ROW = "Tie margin, sum = T - 1, tie-breaker dropped"


def _tiebreak_fault(name: str) -> Status:
    if name not in _library_names():
        return Status(False, f"{name} not built")
    v = _sheet_value(name, TIEBREAK_ROW)
    if v is None:
        return Status(False, "not measured")
    caught = tiebreak_caught(v)
    return Status(caught, "reported" if caught else f"margin {v} mV: not caught")


def _montecarlo(name: str) -> Status:
    if name not in _library_names():
        return Status(False, f"{name} not built")
    met = montecarlo_clean(_sheet(name))
    return Status(met, "reported" if met else "not measured")


WRITE_ROWS = ("Pulse window margin, ss -40 C", "Pulse window margin, ss 125 C")
HOLD_ROW = "Hold margin, ff 125 C"
PULSE_FF_ROW = "Pulse P, ff 125 C"


def window_met(write_margin: float, hold_margin: float) -> bool:
    """Both margins strictly positive (ps as printed)."""
    return write_margin > 0 and hold_margin > 0


def _pulse_window(name: str) -> Status:
    """Met when the datasheet's pulse-window margins (estrel.signoff.pulsed_latch) are all
    positive: pulse above the write time at ss -40 C and ss 125 C, below the hold budget at
    ff 125 C."""
    if name not in _library_names():
        return Status(False, f"{name} not built")
    vals = [_number(_sheet_value(name, row)) for row in (*WRITE_ROWS, HOLD_ROW)]
    if any(v is None for v in vals):
        return Status(False, "not measured")
    *writes, hold = vals
    write = min(writes)
    return Status(window_met(write, hold),
                  f"margin {write:+.1f} ps at ss (pulse - write, worse corner), {hold:+.1f} ps at "
                  f"ff 125 C (budget - pulse)")


def hold_covers_pulse(hold_ps: float, pulse_ps: float) -> bool:
    """SPEC.md: the pulsed latch's own Liberty hold at ff 125 C covers its pulse (the
    smallest hold of its tables at least the widest pulse there), so STA guards the race."""
    return hold_ps >= pulse_ps


def _smallest_hold_ps(lib: Path, name: str) -> float | None:
    from estrel.views.libread import figures
    holds = [v for k, t in figures(lib).items()
             if k[0] == name and len(k) == 5 and k[3] == "hold_rising" for row in t.values for v in row]
    return min(holds) * 1e3 if holds else None


def _pl_liberty_hold(name: str) -> Status:
    if name not in _library_names():
        return Status(False, f"{name} not built")
    lib = cell_liberty(name, "ff_125C")
    pulse = _number(_sheet_value(name, PULSE_FF_ROW))
    if not lib.is_file():
        return Status(False, f"no ff 125 C Liberty (pulse {pulse} ps)")
    hold = _smallest_hold_ps(lib, name)
    if hold is None or pulse is None:
        return Status(False, "no hold arc" if hold is None else "pulse not measured")
    return Status(hold_covers_pulse(hold, pulse), f"smallest hold {hold:.1f} ps, pulse {pulse:.1f} ps")


# ------------------------------------------------------------------ independent bench findings
# Committed setup/hold values the independent bench (tests/test_independent_bench.py,
# stage 3) finds short: (cell, pin, "setup" or "hold", data edge, CLK slew ns, data slew ns)
# -> (the bench's boundary in ps, from its runs 2 ps apart: lower, upper).  Measured by
# tests/test_independent_bench.py at commit 957397d with the views of a26289f (2 cores): the
# pl cell's hold grows with the time CLK spent high and low before the edge, which the
# characterizer's frame (a 0.60 ns Q-setting pulse, 1 ns quiet) does not make its worst.
# Stage 3's test fails if the bench finds one of these met (remove it and its row then) or
# finds any claim short that is not listed here.
INDEPENDENT_SHORT = {
    ("esmaj3pl_1", "B", "hold", "rise", 0.01, 1.5): (420.0, 422.0),
}
INDEPENDENT_STEP_PS = 5.0        # the bench's trials: 5 ps inside must pass (its judge)


def independent_short_id(key: tuple) -> str:
    cell, pin, kind, edge, clk, data = key
    return f"indep-{kind}:{cell}:{pin}-{edge}:clk{clk * 1e3:g}ps-data{data * 1e3:g}ps"


def committed_constraint_ps(cell: str, pin: str, kind: str, edge: str, clk_ns: float,
                            data_ns: float) -> float | None:
    """A committed tt 27 C setup/hold value (ps) at a table point, None where there is none."""
    from estrel.views.libread import figures
    lib = cell_liberty(cell, corner_name("tt", 27))
    if not lib.is_file():
        return None
    t = figures(lib).get((cell, pin, "CLK", f"{kind}_rising", f"{edge}_constraint"))
    if t is None or clk_ns not in t.index_1 or data_ns not in t.index_2:
        return None
    return t.values[t.index_1.index(clk_ns)][t.index_2.index(data_ns)] * 1e3


def _independent_short(key: tuple) -> Status:
    lo, hi = INDEPENDENT_SHORT[key]
    v = committed_constraint_ps(*key)
    if v is None:
        return Status(False, "no committed value at that point")
    # the claim holds when 5 ps on its safe side (a larger setup or hold) lies past the
    # bench's boundary
    met = v + INDEPENDENT_STEP_PS >= hi
    return Status(met, f"committed {v:.2f} ps; the independent bench's runs turn between "
                       f"{lo:g} and {hi:g} ps (stage 3), so {INDEPENDENT_STEP_PS:g} ps inside "
                       f"the claim fails")


# ------------------------------------------------------------------ reports
def le_fit_reported(text: str) -> bool:
    """The logical-effort fit report: tau and p_inv measured (numbers), and a row of each
    sa cell of fan-in 3 and 5 with its measured and fitted delays (two numbers at least)."""
    tau = re.search(r"\btau\b[^\n|]*?=\s*-?\d", text)
    pinv = re.search(r"\bp_inv\b[^\n|]*?=\s*-?\d", text)
    rows = {n: any(n in ln and len(re.findall(r"(?<![\w.])-?\d+\.\d+", ln)) >= 2
                   for ln in text.splitlines() if ln.startswith("|"))
            for n in ("esmaj3sa_1", "esmaj5sa_1")}
    return bool(tau and pinv and all(rows.values()))


def _le_fit() -> Status:
    f = REPORTS / "logical_effort_fit.md"
    if not f.is_file():
        return Status(False, "no report" + ("" if "esmaj5sa_1" in _library_names() else
                                            ", esmaj5sa_1 not built"))
    met = le_fit_reported(f.read_text())
    return Status(met, "reported" if met else "report without tau, p_inv or a fan-in")


def decision_faults(text: str) -> list[str]:
    """The customer's comparison (SPEC.md, first paragraph): a decision naming one style,
    and a table row for every style at every temperature of the sweep."""
    faults = [] if re.search(rf"^\**Decision:?\**:?\s*\**({'|'.join(STYLES)})\b", text, re.M | re.I) \
        else ["no line 'Decision: <style>'"]
    rows = [ln for ln in text.splitlines() if ln.startswith("|")]
    for s, t in product(STYLES, TEMPERATURES):
        if not any(re.search(rf"\b{s}\b", r) and re.search(rf"(?<![\d.]){t} C\b", r) for r in rows):
            faults.append(f"no row of {s} at {t} C")
    return faults


def _decision() -> Status:
    f = REPORTS / "decision.md"
    if not f.is_file():
        return Status(False, "no report")
    faults = decision_faults(f.read_text())
    return Status(not faults, "reported" if not faults else "; ".join(faults[:2]))


# ------------------------------------------------------------------ planted faults
AB_SWAP_TEST = "test_ab_swap_is_caught"
TSPC_CUT_TEST = "test_sim_catches_cut_dynamic_node"


@cache
def ci_test_ids(test: str) -> frozenset[str]:
    """The ids of the tests named ``test`` that CI runs (estrel.ci.STAGES), as pytest
    collects them (with their parameters). Only the stage files that define such a function
    are collected: collecting every file costs seconds more."""
    from estrel.ci import STAGES
    files = [f for _, fs in STAGES for f in fs
             if any(isinstance(n, ast.FunctionDef) and n.name == test
                    for n in ast.walk(ast.parse((REPO / f).read_text())))]
    if not files:
        return frozenset()
    proc = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q",
                           "-p", "no:cacheprovider", *files], cwd=REPO, capture_output=True,
                          text=True)
    ids = [ln.strip() for ln in proc.stdout.splitlines() if "::" in ln]
    if proc.returncode != 0 or not ids:
        raise RuntimeError(f"cannot collect CI's tests in {files} (rc {proc.returncode}):\n"
                           + (proc.stdout + proc.stderr)[-2000:])
    return frozenset(ids)


def ci_runs_test(ids: Iterable[str], test: str, cell: str) -> bool:
    """A test function named ``test`` runs on ``cell`` (its id's parameters name it)."""
    return any(re.search(rf"::{test}\[(?:[^\]]*-)?{cell}(?:-[^\]]*)?\]$", i) for i in ids)


def _fault_in_ci(test: str, name: str) -> Status:
    if name not in _library_names():
        return Status(False, f"{name} not built")
    hit = ci_runs_test(ci_test_ids(test), test, name)
    return Status(hit, f"caught in CI ({test})" if hit else f"no CI test {test}[{name}]")


# ------------------------------------------------------------------ Liberty as the kit's
SLEW_AXIS = (0.01, 1.5)          # ns, SPEC.md: input slew 0.01..1.5 ns
KIT_SIZE_TOL = 0.10              # the largest load within 10 % of the kit's for the drive
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def delay_table_faults(t, max_cap: float | None, kit_cap: float | None) -> list[str]:
    """A delay or transition table as the kit's: 7 x 7, input slew from 0.01 to 1.5 ns,
    load up to the pin's max_capacitance, which lies within KIT_SIZE_TOL of ``kit_cap``
    (the kit's flip-flop of the same drive)."""
    out = []
    if len(t.values) != 7 or any(len(r) != 7 for r in t.values) or len(t.index_1) != 7 \
            or len(t.index_2) != 7:
        out.append(f"{len(t.values)}x{len(t.values[0]) if t.values else 0}")
    if not t.index_1 or not (math.isclose(t.index_1[0], SLEW_AXIS[0], rel_tol=1e-3)
                             and math.isclose(t.index_1[-1], SLEW_AXIS[1], rel_tol=1e-3)):
        out.append(f"slew {t.index_1[0] if t.index_1 else '?'}..{t.index_1[-1] if t.index_1 else '?'} ns")
    if max_cap is None:
        out.append("no max_capacitance")
    elif not t.index_2 or not math.isclose(t.index_2[-1], max_cap, rel_tol=1e-3):
        out.append(f"load to {t.index_2[-1] if t.index_2 else '?'} pF, max_capacitance {max_cap}")
    if kit_cap is None:
        out.append("no kit flip-flop of its drive")
    elif max_cap is not None and abs(max_cap / kit_cap - 1) > KIT_SIZE_TOL:
        out.append(f"max_capacitance {max_cap} pF, kit {kit_cap:.4g}")
    return out


@cache
def kit_max_capacitance(drive_strength: int) -> float:
    """Q's max_capacitance of the kit's flip-flop of that drive (sky130_fd_sc_hd__dfxtp_<d>,
    tt 25 C), read from the kit's Liberty."""
    from estrel.kit import hd_dir
    kit_lib = hd_dir() / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    name = f"sky130_fd_sc_hd__dfxtp_{drive_strength}"
    # only that cell's text is parsed: the whole file (12.8 MB) takes far longer
    cell = parse_cell(kit_lib.read_text(), name)
    if cell is None:
        raise RuntimeError(f"{kit_lib} has no {name}")
    return float(_pins(cell)["Q"]["max_capacitance"])


def _delay_faults(cell, name: str) -> list[str]:
    kit = kit_max_capacitance(drive(name)) if re.search(r"_[12]$", name) else None   # _1, _2
    out = []
    for pname, pin in _pins(cell).items():
        if _direction(pin) != "output":
            continue
        cap = float(pin["max_capacitance"]) if pin["max_capacitance"] is not None else None
        tables = [(k, t) for tm in pin.get_groups("timing") for k, t in _tables(tm).items()
                  if k in DELAY_TABLES]
        if not tables:
            out.append(f"{pname}: no delay table")
        for k, t in tables:
            out += [f"{pname} {k}: {f}" for f in delay_table_faults(t, cap, kit)]
    return out


def _constraint_faults(cell, name: str) -> list[str]:
    out = []
    for pname, pin in _pins(cell).items():
        if _direction(pin) != "input" or pname == "CLK":
            continue
        for tm in pin.get_groups("timing"):
            kind = unquote(tm["timing_type"])
            if kind in CONSTRAINTS:
                for k, t in _tables(tm).items():
                    if len(t.values) != 3 or any(len(r) != 3 for r in t.values):
                        out.append(f"{pname} {kind} {k}: {len(t.values)}x{len(t.values[0])}")
        kinds = {unquote(tm["timing_type"]) for tm in pin.get_groups("timing")}
        out += [f"{pname}: no {k}" for k in CONSTRAINTS if k not in kinds]
    return out


def power_table_faults(clk_tables: list, q_tables: list) -> list[str]:
    """internal_power as the kit's: on CLK rise and fall tables over the 7 input slews, on Q
    (related to CLK) 7 x 7 rise and fall tables."""
    out = []
    for k in ("rise_power", "fall_power"):
        if k not in {n for n, _ in clk_tables}:
            out.append("CLK: no " + k)
    out += [f"CLK {k}: " + (f"{len(t.index_1)} slews" if t.index_1 else "scalar")
            for k, t in clk_tables if len(t.index_1) != 7]
    for k in ("rise_power", "fall_power"):
        if k not in {n for n, _ in q_tables}:
            out.append("Q: no " + k)
    out += [f"Q {k}: " + (f"{len(t.index_1)}x{len(t.index_2)}" if t.index_1 else "scalar")
            for k, t in q_tables
            if len(t.index_1) != 7 or len(t.index_2) != 7]
    return out


def _power_faults(cell, name: str) -> list[str]:
    pins = _pins(cell)
    clk = [(k, t) for p in pins["CLK"].get_groups("internal_power") for k, t in _tables(p).items()] \
        if "CLK" in pins else []
    q = [(k, t) for p in pins["Q"].get_groups("internal_power")
         if unquote(p["related_pin"] or "") == "CLK" for k, t in _tables(p).items()] \
        if "Q" in pins else []
    return power_table_faults(clk, q)


def leakage_faults(inputs: list[str], whens: list[str], has_cell_leakage: bool) -> list[str]:
    """leakage_power per input state: every assignment of the inputs (CLK among them) makes
    some leakage_power's ``when`` true for some level of the other names it holds (Q, ...);
    and cell_leakage_power."""
    import sympy
    from liberty.boolean_functions import parse_boolean_function
    from sympy.logic.inference import satisfiable
    out = [] if has_cell_leakage else ["no cell_leakage_power"]
    exprs = [parse_boolean_function(w) for w in whens]
    missing = 0
    for bits in product((False, True), repeat=len(inputs)):
        subs = {sympy.Symbol(p): b for p, b in zip(inputs, bits)}
        if not any(satisfiable(e.subs(subs)) for e in exprs):
            missing += 1
    if missing:
        out.append(f"{missing} of {2 ** len(inputs)} input states without leakage_power")
    return out


def _leakage_faults(cell, name: str) -> list[str]:
    inputs = [p for p, pin in _pins(cell).items() if _direction(pin) == "input"]
    whens = [unquote(g["when"]) for g in cell.get_groups("leakage_power") if g["when"] is not None]
    return leakage_faults(inputs, whens, cell["cell_leakage_power"] is not None)


def _min_pulse_faults(cell, name: str) -> list[str]:
    clk = _pins(cell).get("CLK")
    if clk is None:
        return ["no CLK"]
    kinds = {unquote(t["timing_type"]) for t in clk.get_groups("timing")}
    both = clk["min_pulse_width_high"] is not None and clk["min_pulse_width_low"] is not None
    return [] if "min_pulse_width" in kinds or both else ["no min_pulse_width on CLK"]


def _pin_limit_faults(cell, name: str) -> list[str]:
    out = []
    for pname, pin in _pins(cell).items():
        need = ("max_transition",) if _direction(pin) == "input" else ("max_transition", "max_capacitance")
        out += [f"{pname}: no {a}" for a in need if pin[a] is None]
    return out


def _liberty_cells(faults: Callable) -> Status:
    """``faults(cell group, cell name)`` on every cell of every committed Liberty file:
    how many cells are clean in all of them, and the first fault."""
    files = committed_liberty()
    if not files:
        return Status(False, "no committed Liberty")
    bad: dict[str, str] = {}
    names: set[str] = set()
    for f in files:
        for cell in _parsed(f).get_groups("cell"):
            name = unquote(cell.args[0])
            names.add(name)
            found = faults(cell, name)
            if found and name not in bad:
                bad[name] = f"{name} in {f.name}: {found[0]}"
    ok = len(names) - len(bad)
    return Status(not bad, f"{ok} of {len(names)} cells" + (f" (first: {bad[min(bad)]})" if bad else ""))


def _corner_files() -> Status:
    have = [c for c in CORNERS if library_liberty(c).is_file()]
    return Status(len(have) == len(CORNERS), f"{len(have)} of {len(CORNERS)} files")


def _tools_read() -> Status:
    """OpenSTA and OpenROAD read every library Liberty file (lib/; the cells' files are held
    equal to it by CI's library-file check) without a warning, and find a cell in it."""
    import tempfile
    from estrel.views.liberty import STA_TOOLS, sta_check
    files = sorted(LIB.glob("*.lib"))
    if not files:
        return Status(False, "no library Liberty")
    bad = []
    for f in files:
        with tempfile.TemporaryDirectory() as d:
            found = [x for t in STA_TOOLS for x in sta_check(f, Path(d) / t, t)]
        if found:
            bad.append(f"{f.name}: {found[0]}")
    return Status(not bad, f"{len(files) - len(bad)} of {len(files)} files clean"
                  + (f" (first: {bad[0]})" if bad else ""))


# ------------------------------------------------------------------ datasheet worst case
ENERGY_Q0 = "Energy per cycle, clock only, Q = 0"
ENERGY_Q1 = "Energy per cycle, clock only, Q = 1"
ENERGY_WORST = "Energy per cycle, clock only, worst"


def worst_case_faults(text: str) -> list[str]:
    """SPEC.md: the datasheet states the worst case where data or state changes a figure:
    clock-only energy with Q = 0, with Q = 1 and the worst (their larger, to the printed
    0.1 fJ, in every column that has all three, and the cell's own column, the first, must
    have all three); every capacitance row a worst state."""
    rows = {}
    for line in text.splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        for key in (ENERGY_Q0, ENERGY_Q1, ENERGY_WORST):
            if cols and cols[0].startswith(key):
                rows[key] = cols[2:]
    faults = [f"no row {k!r}" for k in (ENERGY_Q0, ENERGY_Q1, ENERGY_WORST) if k not in rows]
    if not faults:
        for i, (q0, q1, w) in enumerate(zip(rows[ENERGY_Q0], rows[ENERGY_Q1], rows[ENERGY_WORST])):
            vals = [_number(x) for x in (q0, q1, w)]
            if i == 0 and None in vals:
                faults.append(f"column 1 (the cell): worst {w}, Q = 0 {q0}, Q = 1 {q1} are not all numbers")
            elif None not in vals and abs(vals[2] - max(vals[:2])) > 0.051:
                faults.append(f"column {i + 1}: worst {w}, Q = 0 {q0}, Q = 1 {q1}")
    caps = [ln.split("|")[1].strip() for ln in text.splitlines()
            if re.match(r"^\|\s*\w+ capacitance", ln)]
    faults += [f"{c!r} is no worst state" for c in caps if "worst" not in c]
    if not caps:
        faults.append("no capacitance row")
    return faults


def _worst_case() -> Status:
    sheets = sorted(CELLS.glob("*/datasheet.md"))
    if not sheets:
        return Status(False, "no datasheet")
    bad = [(s.parent.name, f) for s in sheets for f in worst_case_faults(s.read_text())[:1]]
    return Status(not bad, f"{len(sheets) - len(bad)} of {len(sheets)} datasheets"
                  + (f" (first: {bad[0][0]}: {bad[0][1]})" if bad else ""))


# ------------------------------------------------------------------ characterization at scale
def uses_dask_client(sources: Iterable[tuple[str, str]]) -> list[str]:
    """The modules (name, source) that import dask's ``distributed`` and call its Client
    (or a dask-jobqueue cluster)."""
    out = []
    for mod, src in sources:
        tree = ast.parse(src)
        imports = any((isinstance(n, ast.Import) and any(a.name.split(".")[0] in ("distributed", "dask")
                                                          and "distributed" in a.name for a in n.names))
                      or (isinstance(n, ast.ImportFrom) and n.module
                          and n.module.split(".")[0] in ("distributed", "dask")
                          and ("distributed" in n.module or any(a.name == "distributed" for a in n.names)))
                      for n in ast.walk(tree))
        calls = any(isinstance(n, ast.Call) and (
            (isinstance(n.func, ast.Name) and n.func.id == "Client")
            or (isinstance(n.func, ast.Attribute) and n.func.attr == "Client")) for n in ast.walk(tree))
        if imports and calls:
            out.append(mod)
    return out


def _engine() -> Status:
    pkg = REPO / "estrel"
    srcs = [(str(p.relative_to(REPO)), p.read_text()) for p in sorted(pkg.rglob("*.py"))]
    hits = uses_dask_client(srcs)
    return Status(bool(hits), f"distributed.Client in {', '.join(hits)}" if hits else
                  "no module of estrel/ runs jobs through distributed.Client")


SHA_RE = re.compile(r"\b([0-9a-f]{64})\b")


def check_all_faults(makefile: str, report: str | None, liberty: dict[str, str]) -> list[str]:
    """`make check-all` (a Makefile target) and its report (run, figures checked, largest
    difference, and the sha256 of every Liberty file checked): ``liberty`` is {path: its
    current sha256}; each must stand in one line of the report with its path."""
    out = [] if re.search(r"^check-all\s*:", makefile, re.M) else ["no check-all target"]
    if report is None:
        return out + ["no report"]
    for word in ("figures checked", "largest difference"):
        if word not in report.lower():
            out.append(f"report without {word!r}")
    lines = report.splitlines()
    stale = [p for p, h in liberty.items()
             if not any(p in ln and h in SHA_RE.findall(ln) for ln in lines)]
    if stale:
        out.append(f"{len(liberty) - len(stale)} of {len(liberty)} Liberty files with their sha256")
    return out


def _check_all() -> Status:
    report = REPORTS / "check_all.md"
    lib = {str(p.relative_to(REPO)): hashlib.sha256(p.read_bytes()).hexdigest()
           for p in committed_liberty()}
    faults = check_all_faults(_text(REPO / "Makefile"), report.read_text() if report.is_file() else None, lib)
    return Status(not faults, "; ".join(faults) if faults else f"{len(lib)} Liberty files in the report")


def ci_checked() -> dict[str, set[str]]:
    """{cell: corners} whose committed figures CI checks on every landing: stage 3 builds the
    library again from source (estrel.ci) at the build's corner(s) and compares every
    committed figure with it. The build characterizes at estrel.build.CORNER_TT only."""
    from estrel.build import CORNER_TT
    process, temp, _ = CORNER_TT
    return {n: {corner_name(process, temp)} for n in _library_names()}


def _ci_plan() -> Status:
    """SPEC.md: CI checks every committed figure at tt 27 C for every cell and at ss -40 C and
    ff 125 C for the central cells."""
    checked = ci_checked()
    want = {(n, "tt_027C") for n in SPEC_CELLS} | {(n, c) for n in CENTRAL for c in ("ss_n40C", "ff_125C")}
    have = {(n, c) for n, cs in checked.items() for c in cs}
    missing = sorted(want - have)
    return Status(not missing, f"{len(want & have)} of {len(want)} (cell, corner) pairs")


def _ci_share() -> Status:
    """"Until CI checks every figure on every landing, PENDING.md says so with the share it
    checks": (cell, corner) sets of the spec (16 cells x 9 corners) whose figures CI checks."""
    have = sum(len(cs & set(CORNERS)) for n, cs in ci_checked().items() if n in SPEC_CELLS)
    total = N_CELLS * len(CORNERS)
    return Status(have == total, f"{have} of {total} (cell, corner) sets ({100 * have / total:.1f} %)")


# ------------------------------------------------------------------ the block
def _block_text() -> str:
    """The block's Verilog without its comments."""
    text = _text(BLOCK / "vote_pipeline.v")
    return re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)


def _block_uses_all() -> Status:
    used = set(re.findall(r"\b(es\w+_[12])\b", _block_text())) & set(SPEC_CELLS)
    return Status(len(used) == N_CELLS, f"uses {len(used)} of {N_CELLS} cells")


def _block_corners() -> Status:
    """The corners the block is placed, extracted and timed at (estrel.block.constraints
    .RUN_CORNER is the one the flow runs), each with the library's Liberty of that corner.
    Not read yet: the setup and hold slack at each corner (the row's target asks for it);
    with one corner run the check cannot be met, so reading slack waits for the others."""
    from estrel.block import constraints
    run = [constraints.RUN_CORNER.name]
    signed = [c for c in run if library_liberty(c).is_file()]
    return Status(len(signed) == len(CORNERS), f"{len(signed)} of {len(CORNERS)} corners ({', '.join(signed)})")


def _block_kit_liberty() -> Status:
    """SPEC.md: kit cells in the block are timed with Liberty from our own bench at the same
    corners. Met when every Liberty file the block's STA reads is one of ours (under the
    repository)."""
    from estrel.block.flow import sta_libs
    libs = [Path(p).resolve() for p in sta_libs()]
    theirs = [p.name for p in libs if REPO not in p.parents]
    return Status(not theirs, "every Liberty ours" if not theirs else f"kit cells timed with {', '.join(theirs)}")


def testbench_of(text: str, top: str = "vote_pipeline") -> bool:
    """A Verilog file (comments dropped) that instantiates ``top``."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"\bmodule\s+\w+", "module", text)      # a declaration is no instance
    return re.search(rf"\b{top}\s*(#\s*\([^;]*?\)\s*)?\w+\s*\(", text) is not None


def ci_test_texts() -> list[str]:
    """The text of every test file CI runs (estrel.ci.STAGES); a file missing is an error."""
    from estrel.ci import STAGES
    return [(REPO / f).read_text() for _, fs in STAGES for f in fs]


def named_in(file_name: str, texts: Iterable[str]) -> bool:
    """``file_name`` (tb.v) stands in one of ``texts`` as a name of its own (not in xtb.v)."""
    pat = re.compile(rf"(?<![\w.-]){re.escape(file_name)}(?![\w.])")
    return any(pat.search(t) for t in texts)


def _block_sim() -> Status:
    """A gate-level simulation of the block exercises every cell's function: a testbench in
    block/ instantiating the block, named by a test file CI runs (a testbench no CI test
    runs proves nothing on a landing), and the block using every cell."""
    benches = [p.name for p in sorted(BLOCK.glob("*.v")) if p.name != "vote_pipeline.v"
               and testbench_of(p.read_text())]
    if not benches:
        return Status(False, "no testbench in block/ instantiates vote_pipeline")
    texts = ci_test_texts()
    run = [b for b in benches if named_in(b, texts)]
    if not run:
        return Status(False, f"{', '.join(benches)}: no test CI runs names it")
    uses = _block_uses_all()
    return Status(uses.met, f"{', '.join(run)} in CI; block {uses.measured}")


# ------------------------------------------------------------------ the table of checks
CHECKS: dict[str, Callable[[], Status]] = {}
ABOUT: dict[str, tuple[str, str]] = {}      # id -> (what, target) of its PENDING.md row


def _add(cid: str, check: Callable[[], Status], what: str, target: str) -> None:
    CHECKS[cid] = check
    ABOUT[cid] = (what, target)


_FUNCTION = {"maj3": "A+B+C>=2", "th211": "2A+B+C>=3", "maj5": "5-input majority (sum>=3)"}
_STYLE_NAME = {"tspc": "TSPC", "pl": "pulsed latch", "sa": "sense-amplifier"}

for _c in SPEC_CELLS:
    _fn = _FUNCTION[re.match(r"es(maj3|maj5|th211)", _c).group(1)]
    _add(f"cell:{_c}", lambda c=_c: _cell_built(c), f"{_fn}, {_STYLE_NAME[style(_c)]}, drive {drive(_c)}",
         "built; CDL, LEF, Verilog with specify, Liberty with setup/hold arcs, datasheet beside maj3_1 + dfxtp_1")
for _c in SPEC_CELLS:
    _add(f"corners:{_c}", lambda c=_c: _corners(c),
         "Liberty (cell file and library file) and cost-report job at tt/ss/ff x -40/27/125 C, 1.8 V",
         "9 of 9 corners")
for _c in [c for c in SPEC_CELLS if style(c) == "tspc"]:
    _add(f"tspc-min-clock:{_c}", lambda c=_c: _min_clock(c),
         "TSPC minimum clock frequency in the datasheet", "reported (MHz)")
    _add(f"tspc-hold-ff125:{_c}", lambda c=_c: _state_limit(c),
         "state kept at ff 125 C with the clock held at the stated limit (datasheet row "
         "'State kept at ff 125 C', ns held; CI measures it again)",
         "held >= half the period at the minimum clock frequency")
for _c in [c for c in SPEC_CELLS if style(c) == "pl"]:
    _add(f"pl-pulse:{_c}", lambda c=_c: _pulse_window(c),
         "pulse wider than the latch write time at ss -40 C and ss 125 C, narrower than the hold "
         "budget (fastest driver's clock-to-Q) at ff 125 C", "every margin > 0")
    _add(f"pl-liberty-hold:{_c}", lambda c=_c: _pl_liberty_hold(c),
         "the cell's own Liberty hold at ff 125 C covers its pulse (STA guards the race)",
         "smallest hold >= widest pulse at ff 125 C")
for _c in [c for c in SPEC_CELLS if style(c) == "sa"]:
    _add(f"sa-mc:{_c}", lambda c=_c: _montecarlo(c),
         "mismatch Monte Carlo at the tie boundary (sum T and T-1) at -40, 27 and 125 C",
         "no wrong decision in the stated sample count")
_add("le-fit:sa", _le_fit, "logical-effort fit d = (g h + p) tau of the sa cells at fan-in 3 and 5 "
     "(tau, p_inv from an inverter), reports/logical_effort_fit.md", "reported")
_add("fault-swap:esth211sa_1", lambda: _fault_in_ci(AB_SWAP_TEST, "esth211sa_1"),
     "planted fault: A and B swapped on esth211sa_1 caught (A=1,B=0,C=1 flips Q)",
     f"CI test {AB_SWAP_TEST}[esth211sa_1]")
_add("fault-tspc-cut:esmaj3tspc_1", lambda: _fault_in_ci(TSPC_CUT_TEST, "esmaj3tspc_1"),
     "planted fault: the TSPC dynamic inner node cut, caught", f"CI test {TSPC_CUT_TEST}[esmaj3tspc_1]")
_add("fault-tiebreak:esmaj3sa_1", lambda: _tiebreak_fault("esmaj3sa_1"),
     "planted fault: tie-break device dropped from esmaj3sa_1, caught at the tie vectors",
     "margin below the handicap CI drives")
_add("liberty:corner-files", _corner_files,
     "library Liberty per corner named as the kit's (lib/estrel_tt_027C_1v80.lib, estrel_ss_n40C_1v80.lib ...)",
     "9 of 9 files")
_add("liberty:delay-7x7", lambda: _liberty_cells(_delay_faults),
     "delay and transition tables 7x7, input slew 0.01..1.5 ns, load up to the pin's max_capacitance, "
     "sized as the kit's dfxtp of the same drive (within 10 %)", "every cell of every committed Liberty")
_add("liberty:setup-hold-3x3", lambda: _liberty_cells(_constraint_faults),
     "setup and hold tables 3x3 on every data pin", "every cell of every committed Liberty")
_add("liberty:internal-power", lambda: _liberty_cells(_power_faults),
     "internal_power tables on CLK (7 slews) and Q (7x7)", "every cell of every committed Liberty")
_add("liberty:leakage", lambda: _liberty_cells(_leakage_faults),
     "leakage_power per input state and cell_leakage_power", "every cell of every committed Liberty")
_add("liberty:min-pulse-width", lambda: _liberty_cells(_min_pulse_faults),
     "min_pulse_width on CLK", "every cell of every committed Liberty")
_add("liberty:pin-limits", lambda: _liberty_cells(_pin_limit_faults),
     "max_transition on every pin, max_capacitance on outputs", "every cell of every committed Liberty")
_add("liberty:tools-read", _tools_read, "OpenSTA and OpenROAD read every library Liberty file "
     "without a warning", "every file clean")
_add("datasheet:worst-case", _worst_case, "datasheets state the worst case where data or state "
     "changes a figure (clock-only energy Q = 0, Q = 1, worst; capacitance worst state)", "every datasheet")
_add("engine:dask", _engine, "one job per (cell, process corner) through Dask's distributed.Client "
     "(local cluster by default, a scheduler address or dask-jobqueue when named)",
     "estrel/ runs its jobs through distributed.Client")
_add("check-all", _check_all, "`make check-all`: every committed figure at every corner, report "
     "reports/check_all.md with run, figures checked, largest difference, sha256 of every Liberty",
     "every committed Liberty in the report with its current sha256")
for _k in INDEPENDENT_SHORT:
    _add(independent_short_id(_k), lambda k=_k: _independent_short(k),
         f"{_k[0]} {_k[2]} of {_k[1]}, data {'rising' if _k[3] == 'rise' else 'falling'}, at "
         f"CLK slew {_k[4] * 1e3:g} ps / data slew {_k[5] * 1e3:g} ps holds on the independent "
         f"bench (the characterizer's frame does not give the worst a running clock gives)",
         "5 ps inside the committed value passes at every assignment")
_add("ci:landing-corners", _ci_plan, "CI checks every committed figure at tt 27 C for every cell and "
     "at ss -40 C and ff 125 C for the central cells", "22 of 22 (cell, corner) pairs")
_add("ci:share", _ci_share, "share of the spec's figures (16 cells x 9 corners) CI checks on every "
     "landing", "144 of 144 (cell, corner) sets")
_add("block:all-cells", _block_uses_all, "block of three 8-bit registers with bitwise voting using "
     "every cell", f"uses {N_CELLS} of {N_CELLS} cells")
_add("block:sim", _block_sim, "gate-level simulation of the block exercising every cell's function",
     "a testbench in block/ that a CI test runs, the block using every cell")
_add("block:corners", _block_corners, "block placed, routed and timed at tt/ss/ff x -40/27/125 C with "
     "nom/max/min RC, setup and hold slack >= 0 at each", "9 of 9 corners (slack per corner not read yet)")
_add("block:kit-liberty", _block_kit_liberty, "kit cells in the block timed with Liberty from our own "
     "bench at the same corners", "every Liberty the block's STA reads is ours")
_add("report:decision", _decision, "the customer's decision: which style for all blocks from -40 to "
     "125 C, reports/decision.md ('Decision: <style>', every style at every temperature)", "reported")


# ------------------------------------------------------------------ PENDING.md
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


def table(results: dict[str, Status]) -> str:
    """The PENDING.md rows of the checks not met, in the order of CHECKS."""
    return "\n".join(f"| {cid} | {ABOUT[cid][0]} | {ABOUT[cid][1]} | {s.measured} |"
                     for cid, s in results.items() if not s.met)


def main(argv: list[str]) -> int:
    results = {cid: check() for cid, check in CHECKS.items()}
    if "--table" in argv:
        print(table(results))
        return 0
    for cid, s in results.items():
        print(f"{cid:34s} {'met    ' if s.met else 'NOT met'} {s.measured}")
    print(f"{sum(not s.met for s in results.values())} of {len(results)} not met")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
