"""OpenSTA on a routed block (block/sta.tcl): slack, design-rule violators, what OpenSTA holds
after reading the SDC written from the sign-off constraints (estrel.block.constraints), the
derate shown on a path, and per Estrel cell type the slack at its data pins.

:func:`run_sta` can be re-run alone on a routed block's files (netlist, SPEF) in another
folder, e.g. with a damaged :class:`~estrel.block.constraints.BlockSignoff`.
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .. import REPO
from ..run import ToolError, run
from .constraints import SPEC_SIGNOFF, BlockSignoff, write_sdc
from .netlist import module_ports

STA_TCL = REPO / "block" / "sta.tcl"
# the design-rule checks STA counts violators of (report_check_types -violators)
VIOLATOR_KINDS = ("max_slew", "max_capacitance", "max_fanout")


def tagged(log: Path, key: str) -> list[str]:
    """The rest of every line of ``log`` that holds ``key`` (the tagged lines a Tcl script
    prints, e.g. "ESTREL wns_max")."""
    return [ln.split(key, 1)[1].strip() for ln in log.read_text().splitlines() if key in ln]


SLACK_KEYS = ("wns_max", "wns_min", "tns_max", "tns_min")


def read_slack(slog: Path) -> dict[str, float]:
    """sta.tcl's slack lines (ESTREL wns_max <ns>, wns_min, tns_max, tns_min: worst and total
    negative slack, setup and hold), each printed once as a number; a line missing, twice or
    not a number is an error (a slack is never assumed)."""
    out = {}
    for key in SLACK_KEYS:
        got = tagged(slog, f"ESTREL {key} ")
        try:
            if len(got) != 1:
                raise ValueError(f"{len(got)} lines")
            out[key] = float(got[0])
        except ValueError as exc:
            raise ToolError(f"STA: no one {key} in {slog} ({exc})") from exc
        if math.isnan(out[key]):
            raise ToolError(f"STA: {key} is not a number in {slog}")
    return out


def read_violators(slog: Path) -> dict[str, int]:
    """sta.tcl's line ESTREL violators <kind> <n> ..., once, with a count for each of
    :data:`VIOLATOR_KINDS` and nothing else."""
    counts = tagged(slog, "ESTREL violators")
    if len(counts) != 1:
        raise ToolError(f"STA printed {len(counts)} violator count lines, want 1; see {slog}")
    kv = counts[0].split()
    try:
        if len(kv) % 2:
            raise ValueError(f"{counts[0]!r} is not kind/count pairs")
        violators = {k: int(v) for k, v in zip(kv[::2], kv[1::2])}
    except ValueError as exc:
        raise ToolError(f"STA violator counts unreadable in {slog}: {exc}") from exc
    if set(violators) != set(VIOLATOR_KINDS):
        raise ToolError(f"STA violator kinds {sorted(violators)}, want {VIOLATOR_KINDS}; see {slog}")
    return violators


def read_sta_cells(slog: Path) -> dict[str, dict]:
    """Per Estrel cell type, the line sta.tcl writes:
    ESTREL cell <cell> instances <n> data <p,..> clock <p,..> out <p,..> setup <s> hold <h>
    out_setup <s> out_hold <h>"""
    out = {}
    for ln in tagged(slog, "ESTREL cell "):
        tok = ln.split()
        kv = dict(zip(tok[1::2], tok[2::2]))
        out[tok[0]] = {"instances": int(kv["instances"]),
                       **{k: [p for p in kv[k].split(",") if p] for k in ("data", "clock", "out")},
                       **{k: float(kv[k]) for k in ("setup", "hold", "out_setup", "out_hold")}}
    return out


def check_sta_cells(estrel_instances: dict[str, int], cell_timing: dict, slog: Path) -> None:
    """STA linked every Estrel instance to its Liberty cell and found data pins that are the
    library table's inputs (a Liberty that lost a `clock : true` or a pin shows up here)."""
    from estrel.cells import by_name

    linked = {}
    for ln in tagged(slog, "ESTREL inst "):
        linked[ln.split()[1]] = linked.get(ln.split()[1], 0) + 1
    if linked != dict(estrel_instances):
        raise ToolError(f"STA linked Estrel instances {linked}, the netlist has {dict(estrel_instances)}; "
                        f"see {slog}")
    if set(cell_timing) != set(estrel_instances):
        raise ToolError(f"STA reported cells {sorted(cell_timing)}, the netlist has "
                        f"{sorted(estrel_instances)}")
    for c, t in cell_timing.items():
        want = set(by_name(c).inputs)
        if set(t["data"]) != want or len(t["clock"]) != 1 or not t["out"]:
            raise ToolError(f"STA: {c} has data pins {t['data']}, clock {t['clock']}, outputs {t['out']} "
                            f"in its Liberty; estrel.cells says inputs {sorted(want)}")
        if not all(map(math.isfinite, (t["setup"], t["hold"]))):
            raise ToolError(f"STA: no setup/hold check at the data pins of {c}; see {slog}")


# What OpenSTA holds after reading the SDC: the file it writes back (write_sdc) and its getters.
# Values are floats in OpenSTA (written with 6 digits): compared with a relative tolerance.
HELD_REL_TOL = 1e-6
# Derated vs plain arrival of one path stage: OpenSTA keeps arrivals as 32-bit floats (about
# 2e-16 s at 3 ns), so a stage's delay is known to a few 1e-16 s; 2 fs leaves room for that.
DERATE_ABS_TOL_S = 2e-15

_SDC_TOKEN = re.compile(r"\[(\w+)(?:\s+\{([^}]*)\}|\s+([^\]\s]+))?\]|\{([^}]*)\}|(\S+)")


def _sdc_tokens(line: str) -> list:
    """Tokens of one SDC command as OpenSTA's write_sdc writes it: an object query
    ``[get_ports {a[0]}]`` becomes ("get_ports", ["a[0]"]), ``[current_design]`` ("current_design", [])."""
    out = []
    for q, braced, bare, group, word in _SDC_TOKEN.findall(line):
        if q:
            out.append((q, (braced or bare).split()))
        else:
            out.append(group if group else word)
    return out


def read_held_sdc(path: Path) -> dict:
    """The constraints of an SDC written by OpenSTA's write_sdc, by kind:
    clocks {name: period}, clock_sources {name: [ports]}, propagated [clocks],
    clock_transition {clock: v}, uncertainty {setup/hold: v}, input_delay / output_delay
    {port: v}, io_clock {port: clock}, input_transition {port: v}, load {port: v},
    derate {"cell_delay late": v, ...}, limits {max_transition/max_fanout/max_capacitance: v},
    other [lines of any form not listed here]. Without a -setup/-hold flag an uncertainty is
    both; without a delay type a derate is cell_delay and net_delay (OpenSTA writes it so when
    the two are equal and cell_check is 1)."""
    held = {k: {} for k in ("clocks", "clock_sources", "clock_transition", "uncertainty", "input_delay",
                            "output_delay", "io_clock", "input_transition", "load", "derate", "limits")}
    held["propagated"], held["other"] = [], []
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        tok = _sdc_tokens(line)
        cmd, args = tok[0], tok[1:]
        valued = {}
        flags, values, objects = set(), [], []
        i = 0
        while i < len(args):
            a = args[i]
            if isinstance(a, tuple):
                objects.append(a)
            elif a in ("-name", "-period", "-clock"):
                nxt = args[i + 1]
                valued[a] = nxt[1][0] if isinstance(nxt, tuple) else nxt
                i += 1
            elif a.startswith("-"):
                flags.add(a)
            else:
                values.append(a)
            i += 1
        names = [n for _, ns in objects for n in ns]

        def num(k=0):
            return float(values[k])
        if cmd == "current_design" and len(args) <= 1:
            continue
        if cmd == "create_clock" and not flags and set(valued) == {"-name", "-period"}:
            held["clocks"][valued["-name"]] = float(valued["-period"])
            held["clock_sources"][valued["-name"]] = names
        elif cmd == "set_propagated_clock" and not flags:
            held["propagated"] += names
        elif cmd == "set_clock_transition" and not flags and len(values) == 1:
            held["clock_transition"].update({c: num() for c in names})
        elif cmd == "set_clock_uncertainty" and flags <= {"-setup", "-hold"} and len(values) == 2:
            for f in (flags or {"-setup", "-hold"}):
                held["uncertainty"][f[1:]] = float(values[0])
        elif cmd in ("set_input_delay", "set_output_delay") and flags <= {"-add_delay"} \
                and set(valued) == {"-clock"} and len(values) == 1:
            held[cmd[4:]].update({p: num() for p in names})
            held["io_clock"].update({p: valued["-clock"] for p in names})
        elif cmd == "set_load" and flags == {"-pin_load"} and len(values) == 1:
            held["load"].update({p: num() for p in names})
        elif cmd == "set_input_transition" and not flags and len(values) == 1:
            held["input_transition"].update({p: num() for p in names})
        elif cmd == "set_timing_derate" and len(values) == 1 and len(flags & {"-early", "-late"}) == 1 \
                and flags <= {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check"} and not names:
            kinds = flags - {"-early", "-late"} or {"-cell_delay", "-net_delay"}
            when = (flags & {"-early", "-late"}).pop()[1:]
            for k in kinds:
                held["derate"][f"{k[1:]} {when}"] = num()
        elif cmd in ("set_max_transition", "set_max_fanout", "set_max_capacitance") and not flags \
                and objects == [("current_design", [])] and len(values) == 1:
            held["limits"][cmd[4:]] = num()
        else:
            held["other"].append(line)
    return held


def expected_held(signoff: BlockSignoff, ports: dict[str, str]) -> dict:
    """What OpenSTA must hold after reading the SDC of ``signoff``, in the form of
    :func:`read_held_sdc`. ``ports``: {port: direction as OpenSTA names it (input, output,
    bidirect)}; data inputs are the inputs but the clock, the supplies (bidirect) get nothing."""
    s = signoff
    data_in = sorted(p for p, d in ports.items() if d == "input" and p != s.clock_port)
    outs = sorted(p for p, d in ports.items() if d == "output")
    limits = {"max_transition": s.max_transition_ns, "max_fanout": float(s.max_fanout)}
    if s.max_capacitance_pf is not None:
        limits["max_capacitance"] = s.max_capacitance_pf
    return {
        "clocks": {s.clock_port: s.period_ns},
        "clock_sources": {s.clock_port: [s.clock_port]},
        "propagated": [] if s.clock_ideal else [s.clock_port],
        "clock_transition": {s.clock_port: s.clock_transition_ns},
        "uncertainty": {"setup": s.uncertainty_setup_ns, "hold": s.uncertainty_hold_ns},
        "input_delay": {p: s.input_delay_ns for p in data_in},
        "output_delay": {p: s.output_delay_ns for p in outs},
        "io_clock": {p: s.clock_port for p in data_in + outs},
        "input_transition": {p: s.input_transition_ns for p in data_in},
        "load": {p: s.output_load_pf for p in outs},
        "derate": {f"{k} {w}": v for k in ("cell_delay", "net_delay")
                   for w, v in (("late", s.derate_late), ("early", s.derate_early))},
        "limits": limits,
        "other": [],
    }


def _differences(want, have, where: str = "") -> list[str]:
    """Where two nested dict/list/number structures differ (numbers within HELD_REL_TOL)."""
    if isinstance(want, dict) and isinstance(have, dict):
        out = [f"{where}{k}: missing (want {want[k]})" for k in sorted(set(want) - set(have), key=str)]
        out += [f"{where}{k}: not in the SDC (held {have[k]})" for k in sorted(set(have) - set(want), key=str)]
        for k in sorted(set(want) & set(have), key=str):
            out += _differences(want[k], have[k], f"{where}{k}: ")
        return out
    if isinstance(want, (int, float)) and isinstance(have, (int, float)) \
            and not isinstance(want, bool) and not isinstance(have, bool):
        return [] if math.isclose(want, have, rel_tol=HELD_REL_TOL, abs_tol=1e-12) \
            else [f"{where}held {have}, want {want}"]
    return [] if want == have else [f"{where}held {have}, want {want}"]


def held_differences(signoff: BlockSignoff, held: dict, getters: dict) -> list[str]:
    """Every value of ``signoff`` that OpenSTA does not hold: its written-back SDC (``held``,
    :func:`read_held_sdc`) against :func:`expected_held`, and its getters (``getters``: SI
    values, see :func:`read_sta_held`) against the same numbers in ns and pF."""
    ports = getters["port_direction"]
    out = _differences(expected_held(signoff, ports), held, "held SDC ")
    s = signoff
    clocks = getters["clocks"]
    if set(clocks) != {s.clock_port}:
        out.append(f"OpenSTA clocks {sorted(clocks)}, want [{s.clock_port}]")
    for name, c in clocks.items():
        want = {"period_ns": s.period_ns, "propagated": not s.clock_ideal, "sources": [s.clock_port],
                **{k: s.clock_transition_ns for k in c if k.startswith("transition_")}}
        out += _differences(want, c, f"OpenSTA clock {name} ")
    loads = {p: (s.output_load_pf if d == "output" else 0.0) for p, d in ports.items()}
    out += _differences(loads, getters["port_load_pf"], "OpenSTA port load ")
    return out


def read_sta_held(slog: Path) -> dict:
    """sta.tcl's getter lines: ESTREL held_clock <name> period_s <s> transition_<rf>_<mm>_s <s>
    ... propagated <0|1> sources <p,..>; ESTREL held_port <port> <direction> load_f <F>.
    Returned in ns and pF: {clocks: {name: {...}}, port_direction: {...}, port_load_pf: {...}}."""
    clocks = {}
    for ln in tagged(slog, "ESTREL held_clock "):
        tok = ln.split()
        kv = dict(zip(tok[1::2], tok[2::2]))
        clocks[tok[0]] = {"period_ns": float(kv.pop("period_s")) * 1e9,
                          "propagated": kv.pop("propagated") == "1",
                          "sources": [p for p in kv.pop("sources", "").split(",") if p],
                          **{k[:-2] + "_ns": float(v) * 1e9 for k, v in kv.items()}}
    direction, load = {}, {}
    for ln in tagged(slog, "ESTREL held_port "):
        port, d, _, f = ln.split()
        direction[port], load[port] = d, float(f) * 1e12
    return {"clocks": clocks, "port_direction": direction, "port_load_pf": load}


def read_derate_paths(slog: Path) -> dict[str, list[dict]]:
    """sta.tcl's derate lines (ESTREL derate <max|min> <pin> <driver> <derated s> <plain pin>
    <plain s>): {"max"/"min": [{pin, plain_pin, driver, derated_s, plain_s}, ...]} along the path."""
    out: dict[str, list[dict]] = {"max": [], "min": []}
    for ln in tagged(slog, "ESTREL derate "):
        mm, pin, driver, derated, plain_pin, plain = ln.split()
        out[mm].append({"pin": pin, "plain_pin": plain_pin, "driver": driver == "1",
                        "derated_s": float(derated), "plain_s": float(plain)})
    return out


def derate_stages(points: list[dict]) -> list[dict]:
    """The stages of a path (point i-1 -> i): {to, arc: "cell" into a driver pin, else "net",
    derated_s, plain_s} (delays)."""
    return [{"to": b["pin"], "arc": "cell" if b["driver"] else "net",
             "derated_s": b["derated_s"] - a["derated_s"], "plain_s": b["plain_s"] - a["plain_s"]}
            for a, b in zip(points, points[1:])]


def derate_differences(signoff: BlockSignoff, paths: dict[str, list[dict]]) -> list[str]:
    """Each stage of the setup path sta.tcl picked (the worst with a cell arc after its
    startpoint) must be its plain delay x derate_late, each stage of the hold path x
    derate_early (cell and net arcs must both occur), within DERATE_ABS_TOL_S; the plain path
    must be the same pins."""
    out = []
    for mm, factor in (("max", signoff.derate_late), ("min", signoff.derate_early)):
        pts = paths.get(mm) or []
        if len(pts) < 2:
            out.append(f"{mm}: no path of two points or more to show the derate on")
            continue
        if [p["pin"] for p in pts] != [p["plain_pin"] for p in pts]:
            out.append(f"{mm}: the path without derates is not the same path")
        stages = derate_stages(pts)
        for kind in ("cell", "net"):
            if not any(st["arc"] == kind for st in stages):
                out.append(f"{mm}: no {kind} arc on the path")
        for st in stages:
            if abs(st["derated_s"] - factor * st["plain_s"]) > DERATE_ABS_TOL_S:
                out.append(f"{mm}: {st['arc']} arc to {st['to']}: {st['derated_s']:.4e} s derated, "
                           f"{st['plain_s']:.4e} s plain, not x{factor}")
    return out


@dataclass
class StaResult:
    """One OpenSTA run (:func:`run_sta`) on a routed block's netlist and parasitics."""
    workdir: Path
    signoff: BlockSignoff
    sdc: Path                 # written from ``signoff``
    held_sdc: Path            # written back by OpenSTA after reading ``sdc``
    report: Path
    log: Path
    wns_max: float
    wns_min: float
    tns_max: float
    tns_min: float
    violators: dict           # VIOLATOR_KINDS -> count
    cell_timing: dict
    held: dict                # read_held_sdc(held_sdc)
    getters: dict             # read_sta_held(log)
    held_differences: list
    derate_paths: dict        # read_derate_paths(log)
    derate_differences: list


def run_sta(workdir: Path, verilog: Path, spef: Path | None, estrel_instances: dict[str, int],
            libs: list[Path], signoff: BlockSignoff = SPEC_SIGNOFF, top: str = "vote_pipeline") -> StaResult:
    """OpenSTA on a routed block (block/sta.tcl) into ``workdir``: writes the SDC from ``signoff``
    on the ports of ``verilog``, times with ``spef``, and reads back slack, violators, what
    OpenSTA holds, the per-cell timing and the derate proof. ``estrel_instances``: {Estrel cell:
    instances} of the netlist (STA must link each). Re-runnable on any routed block's files."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    sdc = write_sdc(signoff, module_ports(verilog), top, workdir / f"{top}.sdc")
    held_sdc, report, slog = workdir / f"{top}.held.sdc", workdir / "sta.rpt", workdir / "sta.log"
    held_sdc.unlink(missing_ok=True)
    env = dict(os.environ, BLOCK_LIBS=" ".join(map(str, libs)), BLOCK_VERILOG=str(verilog), BLOCK_TOP=top,
               BLOCK_SPEF=str(spef or ""), BLOCK_SDC=str(sdc), BLOCK_HELD_SDC=str(held_sdc),
               BLOCK_REPORT=str(report), BLOCK_ESTREL_CELLS=" ".join(estrel_instances))
    run(["sta", "-no_init", "-exit", STA_TCL], workdir, "sta.log", env=env)
    if not held_sdc.is_file():
        raise ToolError(f"STA wrote no held SDC; see {slog}")
    slack, violators = read_slack(slog), read_violators(slog)
    cell_timing = read_sta_cells(slog)
    check_sta_cells(estrel_instances, cell_timing, slog)
    held, getters = read_held_sdc(held_sdc), read_sta_held(slog)
    paths = read_derate_paths(slog)
    return StaResult(workdir=workdir, signoff=signoff, sdc=sdc, held_sdc=held_sdc, report=report, log=slog,
                     wns_max=slack["wns_max"], wns_min=slack["wns_min"], tns_max=slack["tns_max"],
                     tns_min=slack["tns_min"],
                     violators=violators, cell_timing=cell_timing, held=held, getters=getters,
                     held_differences=held_differences(signoff, held, getters),
                     derate_paths=paths, derate_differences=derate_differences(signoff, paths))
