"""The Estrel block: a voting pipeline placed and routed by OpenROAD and checked like a cell.

run_block(workdir) does, in order (at most two tool processes at a time):
  1. Yosys elaborates block/vote_pipeline.v (hierarchy/flatten only) to a flat netlist, with
     the Estrel cells' ports from lib/estrel.v; the Estrel cells the block uses are the
     masters of that netlist that are cells of estrel.cells.library() (:func:`estrel_cells`),
     never a list kept here;
  2. OpenROAD: floorplan with hybrid rows (unithd + estrel_dbl), taps, PDN, place, route,
     RC extraction, fill, DEF + Verilog (block/floorplan_place_route.tcl);
  3. Magic merges DEF, kit GDS and our cell GDS into one GDS (block/merge_gds.tcl);
  4. DRC with estrel.signoff.drc: KLayout kit deck (feol/beol/offgrid) in parallel with
     Magic drc(full), then the Magic LVS extraction (estrel.signoff.extract);
  5. LVS with estrel.signoff.lvs.netgen_lvs: extraction vs. a SPICE netlist made of the
     routed Verilog, the kit CDL and our CDL (both through estrel.signoff.lvs.cdl_to_spice);
  6. OpenSTA (:func:`run_sta`, block/sta.tcl) with the kit tt Liberty and ours, SPEF from
     OpenRCX, and the SDC written from the sign-off constraints (estrel.block.constraints:
     SPEC.md "Block sign-off" in one place); it can be re-run alone on a routed block's files.

The cell views are the real ones, checked for every Estrel cell of the netlist: lib/estrel.lef
(SITE estrel_dbl + MACROs), the cells' GDS written from source into the work folder,
cells/<cell>/<cell>.cdl and lib/estrel_tt_027C_1v80.lib (see :func:`cell_views`). Downstream
nothing names a cell or a pin: the dbl-row check takes every library cell, STA finds each
cell's data pins in the Liberty (inputs that are not clocks) and reports per cell type.
"""
from __future__ import annotations

import json
import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, is_dataclass
from pathlib import Path

from .. import kit
from ..run import ToolError, run
from ..signoff.drc import klayout_drc, magic_drc
from ..signoff.extract import extract, subckt_ports
from ..signoff.lvs import cdl_to_spice, netgen_lvs
from .constraints import RUN_CORNER, SPEC_SIGNOFF, BlockSignoff, write_sdc

REPO = Path(__file__).resolve().parents[2]
BLOCK_SRC = REPO / "block"
TOP = "vote_pipeline"
VERILOG = BLOCK_SRC / "vote_pipeline.v"
LEF = REPO / "lib" / "estrel.lef"
LIBERTY = REPO / "lib" / "estrel_tt_027C_1v80.lib"
LIB_VERILOG = REPO / "lib" / "estrel.v"      # the Estrel cells' ports, read by Yosys with -lib
CELL_DIR = REPO / "cells"                     # cells/<cell>/<cell>.cdl
KIT_PREFIX = "sky130_fd_sc_hd__"
DBL_SITE = "estrel_dbl"
KIT_LIB = "platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
# the design-rule checks STA counts violators of (report_check_types -violators)
VIOLATOR_KINDS = ("max_slew", "max_capacitance", "max_fanout")


@dataclass
class BlockResult:
    workdir: Path
    width: int
    verilog: str = ""
    views: dict = field(default_factory=dict)
    floorplan: dict = field(default_factory=dict)   # cell_area um2, core/die [w, h] um, widest um
    route_drc: int = -1
    drc_magic: int = -1
    drc_magic_why: dict = field(default_factory=dict)
    drc_klayout: int = -1
    drc_klayout_why: dict = field(default_factory=dict)
    lvs_match: bool = False
    lvs_notes: list = field(default_factory=list)
    lvs_devices: int = 0          # instances in the top cell, as netgen counts them
    lvs_circuits: list = field(default_factory=list)  # circuit pairs netgen compared (cells, top)
    signoff: BlockSignoff = SPEC_SIGNOFF   # the constraints STA timed with and the pass mark
    rcx_rules: str = ""                   # the OpenRCX rules file OpenROAD extracted with
    wns_max: float = float("nan")
    wns_min: float = float("nan")
    violators: dict = field(default_factory=dict)    # VIOLATOR_KINDS -> pins/nets over the limit
    sta_held_differences: list = field(default_factory=list)  # SDC values OpenSTA does not hold
    derate_differences: list = field(default_factory=list)    # path stages not scaled by the derate
    estrel_instances: dict = field(default_factory=dict)   # Estrel cell -> instances in the netlist
    dbl_row_instances: dict = field(default_factory=dict)  # Estrel cell -> instances on estrel_dbl rows
    off_dbl_rows: list = field(default_factory=list)       # Estrel instances not on an estrel_dbl row
    # Estrel cell -> {instances, data, clock, out (pins from the Liberty), setup, hold (worst
    # slack at its data pins), out_setup, out_hold (worst slack through its outputs)}
    cell_timing: dict = field(default_factory=dict)
    estrel_setup: float = float("nan")   # worst setup slack at any Estrel data pin
    estrel_hold: float = float("nan")    # worst hold slack at any Estrel data pin
    rails: dict = field(default_factory=dict)  # rail y (DEF units) -> nets on it
    times: dict = field(default_factory=dict)
    files: dict = field(default_factory=dict)

    @property
    def estrel_on_dbl_rows(self) -> bool:
        return bool(self.estrel_instances) and not self.off_dbl_rows \
            and self.dbl_row_instances == self.estrel_instances

    @property
    def timing_clean(self) -> bool:
        """Setup and hold worst slack at the pass mark, no slew, capacitance or fanout violator
        beyond the pass mark (none), STA timed with exactly the SDC's values, derates applied."""
        s = self.signoff
        return (self.wns_max >= s.min_slack_ns and self.wns_min >= s.min_slack_ns
                and set(self.violators) == set(VIOLATOR_KINDS)
                and all(n <= s.max_violators for n in self.violators.values())
                and not self.sta_held_differences and not self.derate_differences)

    @property
    def clean(self) -> bool:
        return (self.drc_magic == 0 and self.drc_klayout == 0 and self.route_drc == 0
                and self.lvs_match and self.timing_clean
                and self.estrel_on_dbl_rows and rails_alternate(self.rails))

    def summary(self) -> str:
        fp = self.floorplan
        cells = "; ".join(f"{c} x{t['instances']} setup {t['setup']:.3f} hold {t['hold']:.3f}"
                          for c, t in self.cell_timing.items())
        return (f"block {TOP} WIDTH={self.width}: die {fp.get('die', ['?', '?'])[0]} x "
                f"{fp.get('die', ['?', '?'])[1]} um, route DRC {self.route_drc}, Magic {self.drc_magic}, "
                f"KLayout {self.drc_klayout}, LVS {'match' if self.lvs_match else 'MISMATCH'} "
                f"({self.lvs_devices} top-level instances), setup WNS {self.wns_max:.3f} ns, hold WNS "
                f"{self.wns_min:.3f} ns, violators {self.violators}, Estrel data pins [{cells}], "
                f"{sum(self.times.values()):.0f} s -> {'clean' if self.clean else 'NOT clean'}")


# ------------------------------------------------------------------ cell views
def _group(text: str, kind: str, name: str) -> str | None:
    """The text of the Liberty group ``kind ("name") { ... }`` (braces matched), or None."""
    m = re.search(rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    if not m:
        return None
    depth, i = 1, m.end()
    while depth and i < len(text):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return text[m.start():i]


def liberty_pins(lib_text: str, cell: str) -> dict[str, str] | None:
    """{pin: direction} of a Liberty cell (pg_pins left out), or None without the cell."""
    body = _group(lib_text, "cell", cell)
    if body is None:
        return None
    out = {}
    for name in re.findall(r'(?<![\w_])pin\s*\(\s*"?([\w\[\]]+)"?\s*\)\s*\{', body):
        d = re.search(r'\bdirection\s*:\s*"?(\w+)"?', _group(body, "pin", name) or "")
        out[name] = d.group(1) if d else "?"
    return out


def lef_macro(lef_text: str, cell: str) -> dict | None:
    """SITE, SIZE and PIN names of a LEF MACRO, or None without the macro."""
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", lef_text, re.M | re.S)
    if not m:
        return None
    site = re.search(r"^\s*SITE (\S+) ;", m.group(1), re.M)
    size = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", m.group(1), re.M)
    return {"site": site.group(1) if site else None,
            "size": (float(size.group(1)), float(size.group(2))) if size else None,
            "pins": re.findall(r"^\s*PIN (\S+)", m.group(1), re.M)}


def cdl_path(cell: str) -> Path:
    return CELL_DIR / cell / f"{cell}.cdl"


def cell_views(workdir: Path, cells, pins: dict[str, set[str]] | None = None) -> dict:
    """The views of the given Estrel cells (those of the block's netlist) the flow reads.

    GDS: written from source into ``workdir/gds`` (the generators are pure and take a second),
    so the block never depends on a stale build product. LEF, CDL and Liberty: the committed
    files (stage 3 of CI checks that they equal what the sources give now). For every cell:
    a generator in estrel.cells, its CDL, a LEF MACRO on SITE estrel_dbl, a Liberty cell; with
    ``pins`` ({cell: pins the netlist connects}) each of those pins must be in the Liberty cell,
    the LEF MACRO and the CDL subckt. A missing view is an error, never a stand-in.
    """
    from estrel.build import write_gds
    from estrel.cells import by_name, library

    cells = list(cells)
    if not cells:
        raise ToolError("block: the netlist uses no Estrel cell")
    names = [c.name for c in library()]
    unknown = [c for c in cells if c not in names]
    if unknown:
        raise ToolError(f"block: {unknown} not in estrel.cells.library() ({names})")
    cdls = [cdl_path(c) for c in cells]
    missing = [str(p) for p in [LEF, LIBERTY] + cdls if not p.is_file()]
    if missing:
        raise ToolError(f"block: cell views missing ({', '.join(missing)}); run `make library`")
    lef = LEF.read_text()
    if not re.search(rf"^SITE {DBL_SITE}\s*$", lef, re.M):
        raise ToolError(f"{LEF} defines no SITE {DBL_SITE}; run `make library`")
    macros = {c: lef_macro(lef, c) for c in cells}
    bad = [c for c, m in macros.items() if m is None or m["site"] != DBL_SITE]
    if bad:
        raise ToolError(f"{LEF} has no MACRO on SITE {DBL_SITE} for {bad}; run `make library`")
    lib = LIBERTY.read_text()
    lib_pins = {c: liberty_pins(lib, c) for c in cells}
    absent = [c for c, p in lib_pins.items() if p is None]
    if absent:
        raise ToolError(f"{LIBERTY} has no cell {absent}; run `make library`")
    problems = []
    for c, used in (pins or {}).items():
        try:
            cdl_ports = set(subckt_ports(cdl_path(c), c))
        except Exception as exc:          # ExtractError: no .subckt of that name
            raise ToolError(f"block: {exc}") from exc
        for view, have in (("Liberty", set(lib_pins[c])), ("LEF", set(macros[c]["pins"])),
                           ("CDL", cdl_ports)):
            if set(used) - have:
                problems.append(f"{c}: pins {sorted(set(used) - have)} of the netlist not in its {view}")
    if problems:
        raise ToolError("block: " + "; ".join(problems))
    gdss = [write_gds(by_name(c), workdir / "gds" / f"{c}.gds") for c in cells]
    return {"lef": LEF, "gds": gdss, "cdl": cdls, "lib": LIBERTY, "verilog": LIB_VERILOG}


# ------------------------------------------------------------------ netlists
def _vname(tok: str) -> str:
    tok = tok.strip()
    if tok.startswith("\\"):
        tok = tok[1:].split()[0]
    return tok.replace(" ", "")


def _module(vfile: Path) -> tuple[str, str, str]:
    """(top name, port list text, body) of the first module of a structural Verilog file."""
    text = re.sub(r"//.*", "", Path(vfile).read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    m = re.search(r"module\s+(\S+)\s*\((.*?)\);", text, re.S)
    if not m:
        raise ToolError(f"{vfile}: no module")
    return m.group(1), m.group(2), text[m.end(): text.index("endmodule", m.end())]


def netlist_instances(vfile: Path) -> list[tuple[str, str, dict[str, str]]]:
    """(master, instance, {pin: net}) of every cell instance of a flat structural Verilog
    netlist (Yosys write_verilog or OpenROAD write_verilog)."""
    _, _, body = _module(vfile)
    out = []
    for cell, inst, conns in re.findall(r"^\s*(\S+)\s+(\\\S+\s|\S+)\s*\((.*?)\);", body, re.S | re.M):
        if cell in ("input", "output", "inout", "wire", "assign"):
            continue
        cmap = {p: _vname(n) for p, n in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]+)\s*\)", conns)}
        out.append((cell, _vname(inst), cmap))
    return out


def estrel_cells(vfile: Path) -> dict[str, dict]:
    """The Estrel cells of a flat netlist: {cell: {"instances": n, "pins": set of pins the
    netlist connects}} for every master that is a cell of estrel.cells.library(), in the order
    of first use. A master that is neither a kit cell nor a library cell is an error."""
    from estrel.cells import library

    names = {c.name for c in library()}
    out: dict[str, dict] = {}
    strangers = []
    for master, inst, cmap in netlist_instances(vfile):
        if master in names:
            e = out.setdefault(master, {"instances": 0, "pins": set()})
            e["instances"] += 1
            e["pins"] |= set(cmap)
        elif not master.startswith(KIT_PREFIX):
            strangers.append(f"{inst} ({master})")
    if strangers:
        raise ToolError(f"{vfile}: instances of cells that are neither kit cells ({KIT_PREFIX}*) nor in "
                        f"estrel.cells.library() {sorted(names)}: {', '.join(strangers[:5])}")
    if not out:
        raise ToolError(f"{vfile}: no instance of an Estrel cell (library: {sorted(names)})")
    return out


def module_ports(vfile: Path) -> dict[str, str]:
    """{port bit: "input" / "output" / "inout"} of the first module of a structural Verilog
    file, in the order of its port list (a bus a[7:0] as a[7] ... a[0])."""
    _, header, body = _module(vfile)
    decl = {}
    for kind, rng, names in re.findall(r"\b(input|output|inout)\s*(\[\d+:\d+\])?\s*([^;]+);", body):
        for n in names.split(","):
            decl[_vname(n)] = (kind, rng)
    out = {}
    for n in (_vname(x) for x in header.split(",")):
        if n not in decl:
            raise ToolError(f"{vfile}: port {n} has no input/output/inout declaration")
        kind, rng = decl[n]
        if rng:
            hi, lo = map(int, rng[1:-1].split(":"))
            step = -1 if hi >= lo else 1
            out.update({f"{n}[{i}]": kind for i in range(hi, lo + step, step)})
        else:
            out[n] = kind
    return out


def verilog_to_spice(vfile: Path, ports: dict[str, list[str]]) -> str:
    """Flat structural Verilog (OpenROAD write_verilog -include_pwr_gnd) to a SPICE subckt."""
    top, _, body = _module(vfile)
    pins = list(module_ports(vfile))
    if re.search(r"\bassign\b", body):
        raise ToolError(f"{vfile}: assign statements are not supported in the LVS netlist")
    out = [f".SUBCKT {top} {' '.join(pins)}"]
    for cell, inst, cmap in netlist_instances(vfile):
        if cell not in ports:
            raise ToolError(f"no CDL subckt for {cell}")
        nodes = []
        for p in ports[cell]:
            if p not in cmap:
                raise ToolError(f"{inst}: pin {p} of {cell} unconnected")
            if re.fullmatch(r"\d+'[bh][01]", cmap[p]):
                raise ToolError(f"{inst}: constant on {p}")
            nodes.append(cmap[p])
        out.append(f"X{inst} {' '.join(nodes)} {cell}")
    out.append(".ENDS")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ checks
def check_dbl_rows(deffile: Path, cells=None) -> tuple[dict[str, int], list[str]]:
    """Every instance of an Estrel cell (any cell of estrel.cells.library(), or ``cells``) sits
    on an estrel_dbl row: its origin at a dbl row's y, on that row's site grid, inside it.
    Returns ({cell: instances on dbl rows}, [instances that are not])."""
    if cells is None:
        from estrel.cells import library
        cells = [c.name for c in library()]
    cells = set(cells)
    text = Path(deffile).read_text()
    rows: dict[int, list[tuple[int, int, int]]] = {}
    for x, y, n, step in re.findall(rf"^ROW \S+ {DBL_SITE} (-?\d+) (-?\d+) \w+ DO (\d+) BY 1 STEP (\d+) 0",
                                    text, re.M):
        rows.setdefault(int(y), []).append((int(x), int(n), int(step)))
    sec = text[text.index("COMPONENTS"):text.index("END COMPONENTS")]
    on: dict[str, int] = {}
    off: list[str] = []
    for inst, master, x, y in re.findall(
            r"^\s*- (\S+) (\S+) .*?(?:PLACED|FIXED) \( (-?\d+) (-?\d+) \)", sec, re.M):
        if master not in cells:
            continue
        x, y = int(x), int(y)
        if any(x0 <= x < x0 + n * st and (x - x0) % st == 0 for x0, n, st in rows.get(y, [])):
            on[master] = on.get(master, 0) + 1
        else:
            off.append(inst)
    return on, off


def rail_nets(deffile: Path) -> dict[int, set[str]]:
    """met1 followpin rails of the DEF: y -> the nets drawn there."""
    text = deffile.read_text()
    sec = text[text.index("SPECIALNETS"):text.index("END SPECIALNETS")]
    rails: dict[int, set[str]] = {}
    net = None
    for ln in sec.splitlines():
        m = re.match(r"\s+- (\S+)", ln)
        if m:
            net = m.group(1)
        m = re.search(r"met1 \d+ \+ SHAPE FOLLOWPIN \( -?\d+ (-?\d+) \)", ln)
        if m:
            rails.setdefault(int(m.group(1)), set()).add(net)
    return rails


def rails_alternate(rails: dict) -> bool:
    """One net per rail, VGND on the first (core bottom) and then VPWR/VGND alternating
    every hd row (the estrel_dbl cells need VGND|VPWR|VGND at 0/2.72/5.44 um)."""
    ys = sorted(rails)
    if len(ys) < 4:
        return False
    return all(set(rails[y]) == ({"VGND"} if i % 2 == 0 else {"VPWR"}) for i, y in enumerate(ys)) \
        and len({b - a for a, b in zip(ys, ys[1:])}) == 1


def _tagged(log: Path, key: str) -> list[str]:
    return [ln.split(key, 1)[1].strip() for ln in log.read_text().splitlines() if key in ln]


def lvs_reference(workdir: Path, pg_verilog: Path, cdls: list[Path], out: Path) -> Path:
    """SPICE reference for LVS: the kit cells the routed netlist uses and our cells, each from
    its CDL through cdl_to_spice, plus the routed netlist as the top subckt."""
    sub = workdir / "lvs_ref"
    used = {m for m, _, _ in netlist_instances(pg_verilog) if m.startswith(KIT_PREFIX)}
    kit_cdl = kit.hd_dir() / "cdl" / "sky130_fd_sc_hd.cdl"
    parts = [cdl_to_spice(kit_cdl, c, sub / f"{c}.spice") for c in sorted(used)]
    parts += [cdl_to_spice(p, p.stem, sub / f"{p.stem}.spice") for p in cdls]
    ports = {p.stem: subckt_ports(p, p.stem) for p in parts}
    out.write_text(f"* {TOP}: routed netlist + kit CDL + Estrel CDL (generated)\n"
                   + "".join(p.read_text() for p in parts) + verilog_to_spice(pg_verilog, ports))
    return out


# ------------------------------------------------------------------ flow
def elaborate(verilog: Path, width: int, workdir: Path) -> Path:
    """Yosys: hierarchy/flatten only (no mapping), the Estrel cells' ports from lib/estrel.v.
    Generate-block names (\\bit[3].chain.orx) become orx_3: plain names for DEF, Magic, netgen."""
    if not LIB_VERILOG.is_file():
        raise ToolError(f"block: cell views missing ({LIB_VERILOG}); run `make library`")
    net = workdir / f"{TOP}.elab.v"
    run(["yosys", "-q", "-p",
         f"read_verilog -lib {LIB_VERILOG}; read_verilog {verilog}; chparam -set WIDTH {width} {TOP}; "
         f"hierarchy -top {TOP}; proc; flatten; opt_clean -purge; write_verilog -noattr -noexpr {net}"],
        workdir, "yosys.log")
    net.write_text(re.sub(r"\\bit\[(\d+)\]\.(?:\w+\.)?(\w+) ", r"\2_\1 ", net.read_text()))
    return net


def _floats(line: str) -> dict[str, list[float]]:
    """'key v1 v2 key2 v3' -> {key: [v1, v2], key2: [v3]}"""
    out: dict[str, list[float]] = {}
    key = None
    for tok in line.split():
        try:
            out[key].append(float(tok))
        except (ValueError, KeyError):
            key = tok
            out.setdefault(key, [])
    return out


def read_sta_cells(slog: Path) -> dict[str, dict]:
    """Per Estrel cell type, the line sta.tcl writes:
    ESTREL cell <cell> instances <n> data <p,..> clock <p,..> out <p,..> setup <s> hold <h>
    out_setup <s> out_hold <h>"""
    out = {}
    for ln in _tagged(slog, "ESTREL cell "):
        tok = ln.split()
        kv = dict(zip(tok[1::2], tok[2::2]))
        out[tok[0]] = {"instances": int(kv["instances"]),
                       **{k: [p for p in kv[k].split(",") if p] for k in ("data", "clock", "out")},
                       **{k: float(kv[k]) for k in ("setup", "hold", "out_setup", "out_hold")}}
    return out


# ------------------------------------------------------------------ STA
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
    for ln in _tagged(slog, "ESTREL held_clock "):
        tok = ln.split()
        kv = dict(zip(tok[1::2], tok[2::2]))
        clocks[tok[0]] = {"period_ns": float(kv.pop("period_s")) * 1e9,
                          "propagated": kv.pop("propagated") == "1",
                          "sources": [p for p in kv.pop("sources", "").split(",") if p],
                          **{k[:-2] + "_ns": float(v) * 1e9 for k, v in kv.items()}}
    direction, load = {}, {}
    for ln in _tagged(slog, "ESTREL held_port "):
        port, d, _, f = ln.split()
        direction[port], load[port] = d, float(f) * 1e12
    return {"clocks": clocks, "port_direction": direction, "port_load_pf": load}


def read_derate_paths(slog: Path) -> dict[str, list[dict]]:
    """sta.tcl's derate lines (ESTREL derate <max|min> <pin> <driver> <derated s> <plain pin>
    <plain s>): {"max"/"min": [{pin, plain_pin, driver, derated_s, plain_s}, ...]} along the path."""
    out: dict[str, list[dict]] = {"max": [], "min": []}
    for ln in _tagged(slog, "ESTREL derate "):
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
    violators: dict           # VIOLATOR_KINDS -> count
    cell_timing: dict
    held: dict                # read_held_sdc(held_sdc)
    getters: dict             # read_sta_held(log)
    held_differences: list
    derate_paths: dict        # read_derate_paths(log)
    derate_differences: list


def run_sta(workdir: Path, verilog: Path, spef: Path | None, estrel_instances: dict[str, int],
            signoff: BlockSignoff = SPEC_SIGNOFF, libs: list[Path] | None = None,
            top: str = TOP) -> StaResult:
    """OpenSTA on a routed block (block/sta.tcl) into ``workdir``: writes the SDC from ``signoff``
    on the ports of ``verilog``, times with ``spef``, and reads back slack, violators, what
    OpenSTA holds, the per-cell timing and the derate proof. ``estrel_instances``: {Estrel cell:
    instances} of the netlist (STA must link each). Re-runnable on any routed block's files."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if libs is None:
        libs = [kit.flow_home() / KIT_LIB, LIBERTY]
    sdc = write_sdc(signoff, module_ports(verilog), top, workdir / f"{top}.sdc")
    held_sdc, report, slog = workdir / f"{top}.held.sdc", workdir / "sta.rpt", workdir / "sta.log"
    held_sdc.unlink(missing_ok=True)
    env = dict(os.environ, BLOCK_LIBS=" ".join(map(str, libs)), BLOCK_VERILOG=str(verilog), BLOCK_TOP=top,
               BLOCK_SPEF=str(spef or ""), BLOCK_SDC=str(sdc), BLOCK_HELD_SDC=str(held_sdc),
               BLOCK_REPORT=str(report), BLOCK_ESTREL_CELLS=" ".join(estrel_instances))
    run(["sta", "-no_init", "-exit", BLOCK_SRC / "sta.tcl"], workdir, "sta.log", env=env)
    counts = _tagged(slog, "ESTREL violators")
    if len(counts) != 1 or not held_sdc.is_file():
        raise ToolError(f"STA printed no violator counts or wrote no held SDC; see {slog}")
    kv = counts[0].split()
    violators = {k: int(v) for k, v in zip(kv[::2], kv[1::2])}
    if set(violators) != set(VIOLATOR_KINDS):
        raise ToolError(f"STA violator kinds {sorted(violators)}, want {VIOLATOR_KINDS}; see {slog}")
    cell_timing = read_sta_cells(slog)
    _check_sta_cells(estrel_instances, cell_timing, slog)
    held, getters = read_held_sdc(held_sdc), read_sta_held(slog)
    paths = read_derate_paths(slog)
    return StaResult(workdir=workdir, signoff=signoff, sdc=sdc, held_sdc=held_sdc, report=report, log=slog,
                     wns_max=float(_tagged(slog, "ESTREL wns_max")[0]),
                     wns_min=float(_tagged(slog, "ESTREL wns_min")[0]),
                     tns_max=float(_tagged(slog, "ESTREL tns_max")[0]),
                     violators=violators, cell_timing=cell_timing, held=held, getters=getters,
                     held_differences=held_differences(signoff, held, getters),
                     derate_paths=paths, derate_differences=derate_differences(signoff, paths))


def apply_sta(res: BlockResult, sta: StaResult) -> BlockResult:
    """Put an STA run's figures into a block result (its timing verdict follows them)."""
    res.signoff = sta.signoff
    res.wns_max, res.wns_min = sta.wns_max, sta.wns_min
    res.violators = dict(sta.violators)
    res.sta_held_differences = list(sta.held_differences)
    res.derate_differences = list(sta.derate_differences)
    res.cell_timing = sta.cell_timing
    res.estrel_setup = min(t["setup"] for t in sta.cell_timing.values())
    res.estrel_hold = min(t["hold"] for t in sta.cell_timing.values())
    res.files.update(sta=sta.report, sdc=sta.sdc, held_sdc=sta.held_sdc)
    return res


def run_block(workdir: Path, width: int = 8, util: float = 0.35,
              signoff: BlockSignoff = SPEC_SIGNOFF, verilog: Path | None = None) -> BlockResult:
    """The whole block flow; ``verilog`` replaces block/vote_pipeline.v (same top, WIDTH).
    ``signoff``: the constraints STA times with and the pass mark (SPEC.md's by default); its
    RC rules file for RUN_CORNER is what OpenRCX extracts with."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    kit.pdk_root()  # nokit stops here, before anything is written
    flow = kit.flow_home()
    plat = flow / "platforms" / "sky130hd"
    verilog = Path(verilog or VERILOG).resolve()
    env = dict(os.environ)
    times = {}
    t0 = time.time()

    def lap(step):
        nonlocal t0
        t = time.time()
        times[step] = round(t - t0, 2)
        t0 = t

    # 1. elaborate; the Estrel cells and their views come from the netlist
    net = elaborate(verilog, width, workdir)
    used = estrel_cells(net)
    views = cell_views(workdir, used, {c: u["pins"] for c, u in used.items()})
    res = BlockResult(workdir=workdir, width=width, verilog=str(verilog), times=times, signoff=signoff,
                      views={k: (str(v) if isinstance(v, Path) else [str(x) for x in v])
                             for k, v in views.items()},
                      estrel_instances={c: u["instances"] for c, u in used.items()})
    lap("elaborate")

    # 2. place and route
    deffile = workdir / f"{TOP}.def"
    rcx_rules = signoff.rc_rules_file(RUN_CORNER)
    if not rcx_rules.is_file():
        raise ToolError(f"block: no OpenRCX rules {rcx_rules} for corner {RUN_CORNER.name}")
    env.update(BLOCK_NETLIST=str(net), BLOCK_TOP=TOP, BLOCK_LEF=str(views["lef"]),
               BLOCK_OUT=str(workdir), BLOCK_UTIL=str(util), BLOCK_STRAP="13.8", FLOW_HOME=str(flow),
               BLOCK_RCX_RULES=str(rcx_rules))
    run(["openroad", "-exit", "-no_init", "-threads", "2", BLOCK_SRC / "floorplan_place_route.tcl"],
        workdir, "openroad.log", env=env)
    used_rules = _tagged(workdir / "openroad.log", "ESTREL rcx_rules")
    if used_rules != [str(rcx_rules)]:
        raise ToolError(f"OpenRCX extracted with {used_rules}, the corner table says {rcx_rules}")
    res.rcx_rules = used_rules[0]
    fp = _floats(_tagged(workdir / "openroad.log", "ESTREL floorplan")[0])
    res.floorplan = {"cell_area": fp["cell_area"][0], "core": fp["core"], "die": fp["die"],
                     "widest": fp["widest"][0], "util": util}
    rpt = workdir / "route_drc.rpt"
    res.route_drc = rpt.read_text().count("violation type") if rpt.exists() else 0
    res.dbl_row_instances, res.off_dbl_rows = check_dbl_rows(deffile)
    res.rails = {y: sorted(n) for y, n in rail_nets(deffile).items()}
    lap("openroad")

    # 3. merge
    merged = workdir / f"{TOP}.gds"
    env.update(BLOCK_KIT_GDS=str(kit.hd_dir() / "gds" / "sky130_fd_sc_hd.gds"),
               BLOCK_GDS=" ".join(map(str, views["gds"])),
               BLOCK_TLEF=str(plat / "lef" / "sky130_fd_sc_hd.tlef"),
               BLOCK_DEF=str(deffile), BLOCK_MERGED=str(merged))
    run(["magic", "-dnull", "-noconsole", "-rcfile", kit.magicrc(), BLOCK_SRC / "merge_gds.tcl"],
        workdir, "merge.log", env=env, stdin="")
    if not merged.is_file():
        raise ToolError(f"merge wrote no GDS; see {workdir / 'merge.log'}")
    lap("merge")

    # 4. DRC (KLayout beside Magic DRC + extraction: two processes at a time)
    def magic_side():
        d = magic_drc(merged, TOP, workdir / "drc_magic")
        return d, extract(merged, TOP, workdir / "ext", parasitics=False)

    with ThreadPoolExecutor(2) as pool:
        fk = pool.submit(klayout_drc, merged, TOP, workdir / "drc_klayout", 1)
        fm = pool.submit(magic_side)
        dm, lay = fm.result()
        dk = fk.result()
    res.drc_magic, res.drc_magic_why = dm.total, dm.by_rule
    res.drc_klayout, res.drc_klayout_why = dk.total, dk.by_rule
    lap("drc_extract")

    # 5. LVS
    sch = lvs_reference(workdir, workdir / f"{TOP}.pg.v", views["cdl"], workdir / f"{TOP}.lvs.spice")
    lv = netgen_lvs(lay, TOP, sch, TOP, workdir / "lvs")
    res.lvs_match, res.lvs_notes, res.lvs_devices = lv.match, lv.reasons, lv.devices
    res.lvs_circuits = list(lv.circuits)
    lap("lvs")

    # 6. STA: the SDC from ``signoff``; sta.tcl finds each Estrel cell's data pins in the Liberty
    sta = run_sta(workdir, workdir / f"{TOP}.v", workdir / f"{TOP}.spef", res.estrel_instances, signoff,
                  [plat.parent.parent / KIT_LIB, Path(views["lib"])])
    lap("sta")

    res.files = {"gds": merged, "def": deffile, "layout_spice": lay, "lvs_ref": sch,
                 "lvs": lv.report, "lvs_json": lv.json, "drc_magic": dm.report,
                 "drc_klayout": dk.report, "netlist": net, "spef": workdir / f"{TOP}.spef",
                 "sta_verilog": workdir / f"{TOP}.v"}
    apply_sta(res, sta)
    (workdir / "result.json").write_text(json.dumps(
        {k: (str(v) if isinstance(v, Path) else asdict(v) if is_dataclass(v) else v)
         for k, v in res.__dict__.items()}, indent=1, default=str))
    return res


def _check_sta_cells(estrel_instances: dict[str, int], cell_timing: dict, slog: Path) -> None:
    """STA linked every Estrel instance to its Liberty cell and found data pins that are the
    library table's inputs (a Liberty that lost a `clock : true` or a pin shows up here)."""
    from estrel.cells import by_name

    linked = {}
    for ln in _tagged(slog, "ESTREL inst "):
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
                            f"in {LIBERTY.name}; estrel.cells says inputs {sorted(want)}")
        if not all(map(math.isfinite, (t["setup"], t["hold"]))):
            raise ToolError(f"STA: no setup/hold check at the data pins of {c}; see {slog}")


if __name__ == "__main__":
    import sys

    r = run_block(Path(sys.argv[1] if len(sys.argv) > 1 else REPO / "build" / "block"),
                  width=int(sys.argv[2]) if len(sys.argv) > 2 else 8,
                  verilog=Path(sys.argv[3]) if len(sys.argv) > 3 else None)
    print(r.summary())
