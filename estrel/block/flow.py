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
  6. OpenSTA (estrel.block.sta.run_sta, block/sta.tcl) with the kit tt Liberty and ours, SPEF from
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
from collections import Counter
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, is_dataclass
from pathlib import Path

from .. import kit
from ..layout.gds import write_gds
from ..run import ToolError, run
from ..signoff.drc import klayout_drc, magic_drc
from ..signoff.extract import extract, subckt_ports
from ..signoff.lvs import cdl_to_spice, netgen_lvs
from ..views.libread import group_text
from .constraints import RUN_CORNER, SPEC_SIGNOFF, BlockSignoff, write_sdc
from .netlist import module_ports, netlist_instances, verilog_to_spice
from .sta import VIOLATOR_KINDS, StaResult, run_sta, tagged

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
    tns_max: float = float("nan")     # total negative slack, setup
    tns_min: float = float("nan")     # total negative slack, hold
    violators: dict = field(default_factory=dict)    # VIOLATOR_KINDS -> pins/nets over the limit
    sta_held_differences: list = field(default_factory=list)  # SDC values OpenSTA does not hold
    derate_differences: list = field(default_factory=list)    # path stages not scaled by the derate
    derate_paths: dict = field(default_factory=dict)  # the derate proof's points (sta.read_derate_paths)
    estrel_instances: dict = field(default_factory=dict)   # Estrel cell -> instances in the netlist
    dbl_row_instances: dict = field(default_factory=dict)  # Estrel cell -> instances on estrel_dbl rows
    off_dbl_rows: list = field(default_factory=list)       # Estrel instances not on an estrel_dbl row
    # Estrel cell -> {instances, data, clock, out (pins from the Liberty), setup, hold (worst
    # slack at its data pins), out_setup, out_hold (worst slack through its outputs)}
    cell_timing: dict = field(default_factory=dict)
    estrel_setup: float = float("nan")   # worst setup slack at any Estrel data pin
    estrel_hold: float = float("nan")    # worst hold slack at any Estrel data pin
    rails: dict = field(default_factory=dict)  # rail y (DEF units) -> nets on it
    # instances of the routed netlist (taps and fill left out) against the elaborated one:
    # see :func:`instance_counts`
    instances: dict = field(default_factory=dict)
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
def liberty_pins(lib_text: str, cell: str) -> dict[str, str] | None:
    """{pin: direction} of a Liberty cell (pg_pins left out), or None without the cell."""
    body = group_text(lib_text, "cell", cell)
    if body is None:
        return None
    out = {}
    for name in re.findall(r'(?<![\w_])pin\s*\(\s*"?([\w\[\]]+)"?\s*\)\s*\{', body):
        d = re.search(r'\bdirection\s*:\s*"?(\w+)"?', group_text(body, "pin", name) or "")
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


def flip_flops(liberty: Path, masters) -> set[str]:
    """The masters (of ``masters``) whose cell in the Liberty file ``liberty`` has an ``ff``
    group. A master the file lacks is an error: a kind is read, never assumed from a name."""
    text = Path(liberty).read_text()
    # where each cell starts, in one pass over the file (the kit's is 12.8 MB): group_text
    # then reads one cell from there
    starts = {m.group(1): m.start()
              for m in re.finditer(r'\bcell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{', text)}
    out = set()
    for m in sorted(set(masters)):
        body = group_text(text[starts[m]:], "cell", m) if m in starts else None
        if body is None:
            raise ToolError(f"{liberty} has no cell {m}")
        if re.search(r"\bff\s*\(", body):
            out.add(m)
    return out


def instance_counts(elaborated: Path, routed: Path, kit_liberty: Path) -> dict:
    """The instances of the routed netlist (``routed``: OpenROAD's, taps and fill left out)
    against the elaborated one (``elaborated``: what the Verilog instantiates), by master:
    {"routed": {master: n}, "elaborated": {master: n}, "inserted": {master: n} (instances
    the routed netlist has and the elaborated lacks: buffers and delay cells of the flow's
    repairs), "removed": {master: n} (the other way), "remastered": {instance: [elaborated
    master, routed master]}, "estrel": [library cells among the masters], "kit_flip_flops":
    [kit masters with an ff group in ``kit_liberty``]}."""
    from estrel.cells import library

    elab = {i: m for m, i, _ in netlist_instances(elaborated)}
    done = {i: m for m, i, _ in netlist_instances(routed)}
    if not done:
        raise ToolError(f"{routed}: no instance")

    def count(insts) -> dict[str, int]:
        return dict(sorted(Counter(insts).items()))
    names = {c.name for c in library()}
    masters = set(done.values()) | set(elab.values())
    return {"routed": count(done.values()), "elaborated": count(elab.values()),
            "inserted": count(m for i, m in done.items() if i not in elab),
            "removed": count(m for i, m in elab.items() if i not in done),
            "remastered": {i: [elab[i], done[i]] for i in sorted(set(elab) & set(done))
                           if elab[i] != done[i]},
            "estrel": sorted(masters & names),
            "kit_flip_flops": sorted(flip_flops(kit_liberty, {m for m in masters
                                                               if m.startswith(KIT_PREFIX)}))}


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


def route_drc_count(rpt: Path) -> int:
    """Violations in the detailed router's DRC report (``-output_drc``; an empty file when the
    route is clean): a route that wrote no report was not checked, which is an error."""
    if not Path(rpt).is_file():
        raise ToolError(f"the detailed router wrote no DRC report {rpt}")
    return Path(rpt).read_text().count("violation type")


def rails_alternate(rails: dict) -> bool:
    """One net per rail, VGND on the first (core bottom) and then VPWR/VGND alternating
    every hd row (the estrel_dbl cells need VGND|VPWR|VGND at 0/2.72/5.44 um)."""
    ys = sorted(rails)
    if len(ys) < 4:
        return False
    return all(set(rails[y]) == ({"VGND"} if i % 2 == 0 else {"VPWR"}) for i, y in enumerate(ys)) \
        and len({b - a for a, b in zip(ys, ys[1:])}) == 1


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


def sta_libs(liberty: Path = LIBERTY) -> list[Path]:
    """The Liberty files STA reads: the kit's tt (for the kit cells) and ours."""
    return [kit.flow_home() / KIT_LIB, Path(liberty)]


def apply_sta(res: BlockResult, sta: StaResult) -> BlockResult:
    """Put an STA run's figures into a block result (its timing verdict follows them)."""
    res.signoff = sta.signoff
    res.wns_max, res.wns_min = sta.wns_max, sta.wns_min
    res.tns_max, res.tns_min = sta.tns_max, sta.tns_min
    res.violators = dict(sta.violators)
    res.sta_held_differences = list(sta.held_differences)
    res.derate_differences = list(sta.derate_differences)
    res.derate_paths = {mm: [dict(p) for p in pts] for mm, pts in sta.derate_paths.items()}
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
    pnr_sdc = write_sdc(signoff, module_ports(net), TOP, workdir / f"{TOP}.pnr.sdc")
    env.update(BLOCK_NETLIST=str(net), BLOCK_TOP=TOP, BLOCK_LEF=str(views["lef"]),
               BLOCK_OUT=str(workdir), BLOCK_UTIL=str(util), BLOCK_STRAP="13.8", FLOW_HOME=str(flow),
               BLOCK_RCX_RULES=str(rcx_rules), BLOCK_SDC=str(pnr_sdc),
               BLOCK_LIBS=" ".join(map(str, sta_libs(Path(views["lib"])))))
    run(["openroad", "-exit", "-no_init", "-threads", "2", BLOCK_SRC / "floorplan_place_route.tcl"],
        workdir, "openroad.log", env=env)
    used_rules = tagged(workdir / "openroad.log", "ESTREL rcx_rules")
    if used_rules != [str(rcx_rules)]:
        raise ToolError(f"OpenRCX extracted with {used_rules}, the corner table says {rcx_rules}")
    res.rcx_rules = used_rules[0]
    fp = _floats(tagged(workdir / "openroad.log", "ESTREL floorplan")[0])
    res.floorplan = {"cell_area": fp["cell_area"][0], "core": fp["core"], "die": fp["die"],
                     "widest": fp["widest"][0], "util": util}
    rpt = workdir / "route_drc.rpt"
    res.route_drc = route_drc_count(rpt)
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
    sta = run_sta(workdir, workdir / f"{TOP}.v", workdir / f"{TOP}.spef", res.estrel_instances,
                  sta_libs(Path(views["lib"])), signoff, TOP)
    lap("sta")

    res.files = {"gds": merged, "def": deffile, "layout_spice": lay, "lvs_ref": sch,
                 "lvs": lv.report, "lvs_json": lv.json, "drc_magic": dm.report,
                 "drc_klayout": dk.report, "netlist": net, "spef": workdir / f"{TOP}.spef",
                 "sta_verilog": workdir / f"{TOP}.v"}
    apply_sta(res, sta)
    res.instances = instance_counts(net, workdir / f"{TOP}.v", flow / KIT_LIB)
    (workdir / "result.json").write_text(json.dumps(
        {k: (str(v) if isinstance(v, Path) else asdict(v) if is_dataclass(v) else v)
         for k, v in res.__dict__.items()}, indent=1, default=str))
    return res


if __name__ == "__main__":
    import sys

    r = run_block(Path(sys.argv[1] if len(sys.argv) > 1 else REPO / "build" / "block"),
                  width=int(sys.argv[2]) if len(sys.argv) > 2 else 8,
                  verilog=Path(sys.argv[3]) if len(sys.argv) > 3 else None)
    print(r.summary())
