"""Two library cells in neighbouring estrel_dbl rows: the row stack DRC harness.

OpenROAD's ``initialize_floorplan -site unithd -additional_sites estrel_dbl`` makes
estrel_dbl rows of alternating orientation, N and FS, so two neighbouring double rows share
a VGND rail, and the LEF (``SYMMETRY X Y``) lets the placer put a cell flipped left-right in
either, at any site.  A placement line names the two cells, their DEF orientations and
their x in sites (the format of ../shared/cases/c-row-stack/placements.csv, :data:`HEADER`).

:func:`stack_layout` writes one GDS holding every line of a list, each in a slot of its
own, :data:`SLOT_GAP` from the next (beyond every spacing rule and the taps' latch-up
reach), laid out as the case's README says: the lower double row at y = 0 and the upper
one at 5.44 um, each cell placed as DEF places it (its boundary's lower left at its site),
and in each of the four hd rows the two double rows cover a kit
``sky130_fd_sc_hd__tapvpwrvgnd_1`` at site 0 and one right after the rightmost of the two
cells' right edges, a ``sky130_fd_sc_hd__fill_1`` in every other empty site, in that hd
row's orientation.  :func:`judge` gives every marker of Magic and KLayout to the line
whose slot holds it, so each line is judged on its own; a marker in no slot, or one
without a place, fails the stack.

Which placements the tools must see: :func:`library_edge_faults` checks, on the cells'
shapes alone, that within half of each layer's largest spacing rule of a VGND edge
(:func:`edge_spacings`) every cell holds the template frame's pattern: inside the cell's
width, the same from site to site and its own mirror image.  Then a neighbour shifted by
whole sites or flipped meets, near the edge, what the aligned neighbour meets, and two
shapes outside the bands on either side lie at least the sum of the half-spacings apart,
more than any rule between their layers.  What is left to try with the tools is where the
cells' ends fall against each other: :func:`generated_placements` makes, from the cell
table, every ordered pair of cells, both row orders and every orientation, at the shifts
of :func:`edge_shifts` (ends aligned, one site apart either way, each cell ending where
the other begins), :func:`end_reach` telling how many whole sites an end offset stays
within the pattern's rules (none today: 0.38 um, nsdm, is under one site).
"""
from __future__ import annotations

import csv
import math
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Mapping

import klayout.db as db

from .drc import DrcResult, Marker
from .harness import (ROW_H, TAP, TAP_REACH, TAP_W, HarnessError, _copy_into, _load_cell,
                      _place_taps, _um, cell_boundary, kit_gds)

FILL = "sky130_fd_sc_hd__fill_1"
DBL_H = 2 * ROW_H          # um, one estrel_dbl row
SITE = TAP_W               # um, the unithd / estrel_dbl site width
HEADER = ("case", "lower_row", "lower_cell", "lower_orient", "lower_x_sites",
          "upper_row", "upper_cell", "upper_orient", "upper_x_sites", "expect")
# the orientations DEF allows a cell in a row of each orientation (LEF SYMMETRY X Y)
ROW_ORIENTS = {"N": ("N", "FN"), "FS": ("FS", "S")}
# Between two slots: beyond every spacing rule and beyond the taps' 15 um latch-up reach
# (LU.2, LU.3), so that no slot's tap serves another's diffusion and no marker is shared.
SLOT_GAP = TAP_REACH + 5.0     # um
SLOTS_WIDE = 300.0         # um: a new row of slots starts past this x
# A marker belongs to the slot whose box, grown by this much, holds its centre (shapes
# such as nwell reach 0.19 um past a row's end).
SLOT_MARGIN = 1.0          # um


class PlacementError(ValueError):
    """A placements file or line that cannot be laid out as its format says."""


@dataclass(frozen=True)
class Placed:
    cell: str
    orient: str
    x_sites: int


@dataclass(frozen=True)
class Placement:
    case: str
    lower_row: str
    lower: Placed
    upper_row: str
    upper: Placed

    def cells(self) -> tuple[Placed, Placed]:
        return (self.lower, self.upper)


def _placement(case: str, lower_row: str, lower: Placed, upper_row: str, upper: Placed) -> Placement:
    """A checked placement: rows of opposite orientation, each cell in an orientation its
    row allows, at a site right of the tap at site 0."""
    if {lower_row, upper_row} != set(ROW_ORIENTS):
        raise PlacementError(f"{case}: rows {lower_row} and {upper_row}: neighbouring estrel_dbl "
                             f"rows are one N and one FS")
    for row, p in ((lower_row, lower), (upper_row, upper)):
        if p.orient not in ROW_ORIENTS[row]:
            raise PlacementError(f"{case}: {p.cell} {p.orient} in an {row} row (allowed: "
                                 f"{', '.join(ROW_ORIENTS[row])})")
        if p.x_sites < 1:
            raise PlacementError(f"{case}: {p.cell} at site {p.x_sites}: site 0 holds the tap")
    return Placement(case, lower_row, lower, upper_row, upper)


def read_placements(path: Path) -> list[Placement]:
    """Every line of a placements file (``HEADER``'s columns, ``expect`` = clean), checked:
    a missing or empty file, another header, a short, long or unreadable line, a name given
    twice all raise :class:`PlacementError`."""
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"no placements file {path}")
    with path.open(newline="") as f:
        rows = list(csv.reader(f))
    if not rows or tuple(rows[0]) != HEADER:
        raise PlacementError(f"{path}: header {rows[0] if rows else None}, expected {','.join(HEADER)}")
    out, seen = [], set()
    for n, row in enumerate(rows[1:], start=2):
        if len(row) != len(HEADER):
            raise PlacementError(f"{path} line {n}: {len(row)} fields, expected {len(HEADER)}")
        f = dict(zip(HEADER, (v.strip() for v in row)))
        if f["expect"] != "clean":
            raise PlacementError(f"{path} line {n}: expect {f['expect']!r} (only clean is known)")
        try:
            lx, ux = int(f["lower_x_sites"]), int(f["upper_x_sites"])
        except ValueError:
            raise PlacementError(f"{path} line {n}: x in sites must be integers") from None
        if not f["case"] or f["case"] in seen:
            raise PlacementError(f"{path} line {n}: case name {f['case']!r} empty or given twice")
        seen.add(f["case"])
        out.append(_placement(f["case"], f["lower_row"],
                              Placed(f["lower_cell"], f["lower_orient"], lx),
                              f["upper_row"], Placed(f["upper_cell"], f["upper_orient"], ux)))
    if not out:
        raise PlacementError(f"{path}: no placement")
    return out


def generated_placements(widths: Mapping[str, int], reach: int) -> list[Placement]:
    """Lines from the cell table: ``widths`` {cell: width in sites}.  Every ordered pair of
    cells (a cell with itself too), both row orders (lower N, upper FS and lower FS, upper
    N), every orientation of each cell, at the shifts of :func:`edge_shifts`."""
    out = []
    for lo_cell, wl in widths.items():
        for up_cell, wu in widths.items():
            for lower_row, upper_row in (("N", "FS"), ("FS", "N")):
                for lo_or in ROW_ORIENTS[lower_row]:
                    for up_or in ROW_ORIENTS[upper_row]:
                        for s in edge_shifts(wl, wu, reach):
                            x_lo = 1 + max(0, -s)
                            name = f"{lo_cell}.{lo_or}/{up_cell}.{up_or}@{s:+d}"
                            out.append(_placement(name, lower_row, Placed(lo_cell, lo_or, x_lo),
                                                  upper_row, Placed(up_cell, up_or, x_lo + s)))
    return out


def edge_shifts(w_lower: int, w_upper: int, reach: int) -> list[int]:
    """Shifts s (upper left edge - lower left edge, in sites) for two cells of these widths
    that try every relation of their ends, given that each cell holds the same site-periodic
    pattern near the shared edge (:func:`edge_band_faults`) and that pattern's rules reach
    no farther than ``reach`` whole sites (:func:`end_reach`).  Near an end of one cell an
    end of the other then sits at an offset within ``reach`` (each its own case), or
    beyond it on one side or the other (the same case however far); so: the left ends at
    every offset within reach + 1 of each other, the right ends likewise, and each cell
    ending where the other begins (diagonal neighbours)."""
    if w_lower < 1 or w_upper < 1 or reach < 0:
        raise ValueError(f"widths {w_lower}, {w_upper} and reach {reach}")
    offsets = range(-reach - 1, reach + 2)
    shifts = {d for d in offsets} | {w_lower - w_upper + d for d in offsets}
    shifts |= {w_lower, -w_upper}
    return sorted(shifts)


@dataclass(frozen=True)
class Slot:
    case: str
    box: tuple[float, float, float, float]     # um, the line's rows from the left tap to the right one


@dataclass(frozen=True)
class Stack:
    gds: Path
    top: str
    slots: tuple[Slot, ...]


# DEF orientation -> klayout transformation of a cell whose boundary is normalised to the
# origin, before it is moved to its site: (rotation/mirror code, x of the width, y of the height)
_ORIENT = {"N": (db.Trans.R0, 0, 0), "FN": (db.Trans.M90, 1, 0),
           "FS": (db.Trans.M0, 0, 1), "S": (db.Trans.R180, 1, 1)}


def stack_layout(placements: Iterable[Placement], gds: Mapping[str, Path], out: Path,
                 top: str = "row_stack") -> Stack:
    """Write ``out`` (GDS): every placement in a slot of its own (see the module's
    docstring); ``gds`` {cell: its GDS, top cell named as the cell}."""
    placements = list(placements)
    if not placements:
        raise PlacementError("no placement to lay out")
    out_ly = db.Layout()
    out_ly.dbu = 0.001
    kit_ly, _ = _load_cell(kit_gds(), TAP)      # kit first: an unknown kit says nokit
    ti = _copy_into(out_ly, kit_ly, kit_ly.cell(TAP))
    fill = kit_ly.cell(FILL)
    if fill is None:
        raise HarnessError(f"{kit_gds()} has no cell {FILL}")
    fi = _copy_into(out_ly, kit_ly, fill)
    cells: dict[str, tuple[int, db.Box, int]] = {}     # name -> (index, boundary, width in sites)
    for name in sorted({p.cell for pl in placements for p in pl.cells()}):
        if name not in gds:
            raise PlacementError(f"no GDS for cell {name}")
        ly, c = _load_cell(Path(gds[name]).resolve(), name)
        if abs(ly.dbu - out_ly.dbu) > 1e-12:
            raise HarnessError(f"{gds[name]}: dbu {ly.dbu}, expected {out_ly.dbu}")
        box = cell_boundary(ly, c)
        w, h = box.width() * ly.dbu, box.height() * ly.dbu
        sites = round(w / SITE)
        if abs(sites * SITE - w) > 1e-6 or abs(h - DBL_H) > 1e-6:
            raise HarnessError(f"{name}: {w:.3f} x {h:.3f} um is no estrel_dbl cell "
                               f"(a multiple of {SITE} x {DBL_H} um)")
        cells[name] = (_copy_into(out_ly, ly, c), box, sites)
    harness = out_ly.create_cell(top)
    slots = []
    x0 = y0 = 0.0
    for pl in placements:
        if x0 > SLOTS_WIDE:         # next row of slots (one very long row costs Magic more)
            x0, y0 = 0.0, round(y0 + 2 * DBL_H + SLOT_GAP, 3)
        right = max(p.x_sites + cells[p.cell][2] for p in pl.cells())   # the right tap's site
        filled = [[False] * right for _ in range(4)]                   # hd row -> site
        for row0, p in ((0, pl.lower), (2, pl.upper)):
            ci, box, sites = cells[p.cell]
            code, fx, fy = _ORIENT[p.orient]
            t0 = db.Trans(-box.left, -box.bottom)
            t1 = db.Trans(code, _um(x0 + p.x_sites * SITE) + fx * box.width(),
                          _um(y0 + row0 * ROW_H) + fy * box.height())
            harness.insert(db.CellInstArray(ci, t1 * t0))
            for r in (row0, row0 + 1):
                for k in range(p.x_sites, p.x_sites + sites):
                    if filled[r][k]:
                        raise PlacementError(f"{pl.case}: the cells overlap at site {k}")
                    filled[r][k] = True
        for x in (0, right):
            _place_taps(harness, ti, x0 + x * SITE, 4, y0)
        for r in range(4):
            for k in range(1, right):
                if not filled[r][k]:
                    y = _um(y0 + r * ROW_H)
                    t = (db.Trans(0, False, _um(x0 + k * SITE), y) if r % 2 == 0
                         else db.Trans(0, True, _um(x0 + k * SITE), y + _um(ROW_H)))
                    harness.insert(db.CellInstArray(fi, t))
        w = (right + 1) * SITE
        slots.append(Slot(pl.case, (round(x0, 3), y0, round(x0 + w, 3), round(y0 + 2 * DBL_H, 3))))
        x0 = round(x0 + w + SLOT_GAP, 3)
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    out_ly.write(str(out))
    return Stack(out, top, tuple(slots))


@dataclass(frozen=True)
class LineResult:
    case: str
    magic: Counter = field(default_factory=Counter)      # rule -> markers
    klayout: Counter = field(default_factory=Counter)

    @property
    def clean(self) -> bool:
        return not sum(self.magic.values()) and not sum(self.klayout.values())

    def summary(self) -> str:
        def rules(c: Counter) -> str:
            return ", ".join(f"{k}: {v}" for k, v in sorted(c.items()))
        return (f"{self.case}: Magic {sum(self.magic.values())} ({rules(self.magic)}), "
                f"KLayout {sum(self.klayout.values())} ({rules(self.klayout)})")


@dataclass(frozen=True)
class StackResult:
    lines: dict[str, LineResult]
    stray: tuple[tuple[str, Marker], ...]       # (tool, marker) in no slot

    @property
    def failing(self) -> list[str]:
        return [c for c, r in self.lines.items() if not r.clean]

    @property
    def clean(self) -> bool:
        return not self.failing and not self.stray


def _slot_of(m: Marker, slots: tuple[Slot, ...]) -> str | None:
    cx, cy = (m.x0 + m.x1) / 2, (m.y0 + m.y1) / 2
    for s in slots:
        x0, y0, x1, y1 = s.box
        if x0 - SLOT_MARGIN <= cx <= x1 + SLOT_MARGIN and y0 - SLOT_MARGIN <= cy <= y1 + SLOT_MARGIN:
            return s.case
    return None


def judge(stack: Stack, magic: DrcResult, klayout: DrcResult) -> StackResult:
    """Every marker of both tools given to the slot that holds it.  A tool that counted
    errors it gave no marker for, or a marker in no slot, cannot be attributed: the stack
    is then not clean."""
    lines = {s.case: LineResult(s.case) for s in stack.slots}
    stray = []
    for tool, res in (("magic", magic), ("klayout", klayout)):
        if res.top != stack.top:
            raise HarnessError(f"{tool} checked {res.top}, not {stack.top}")
        if res.total and not res.markers:
            stray.append((tool, Marker(f"{res.total} errors without a marker", *(math.nan,) * 4)))
        for m in res.markers:
            case = _slot_of(m, stack.slots) if m.placed else None
            if case is None:
                stray.append((tool, m))
            else:
                getattr(lines[case], tool)[m.rule] += 1
    return StackResult(lines, tuple(stray))


def check_stack(placements: Iterable[Placement], gds: Mapping[str, Path], workdir: Path,
                top: str = "row_stack") -> tuple[Stack, StackResult]:
    """Lay ``placements`` out in one GDS and run Magic drc(full) and the kit KLayout deck
    (feol, beol, offgrid) on it, each marker given to its line."""
    from .drc import klayout_drc, magic_drc
    workdir = Path(workdir)
    stack = stack_layout(placements, gds, workdir / f"{top}.gds", top)
    m = magic_drc(stack.gds, stack.top, workdir / "magic")
    k = klayout_drc(stack.gds, stack.top, workdir / "klayout")
    return stack, judge(stack, m, k)


# ------------------------------------------------------------------ the VGND edge bands
# npc.2 (um): the c4m tech has no npc layer (README, "Where flexcell draws"), so the kit
# rule is stated here.
NPC_SPACE = 0.27


def edge_spacings() -> dict[str, float]:
    """{kit layer name: the largest spacing rule (um) that names the layer, against itself
    or another layer} for every layer a cell may draw as a shape the DRC decks check.

    Half of it is the layer's band at a VGND edge (:func:`edge_band_faults`): two shapes
    on opposite sides of the edge, each outside its layer's band, lie at least the sum of
    the two halves apart, which is at least any rule between the two layers.  Values are
    the generators' rules (estrel.tech.technology.rules()) and PDKMaster's, as drawn."""
    from estrel.tech.technology import rules, technology
    r = rules()
    p = technology().primitives
    m1 = max([r.met1_s, *(space for _, space in (p["m1"].space_table or ()))])  # m1.2, m1.3b
    return {
        "nwell": max(p["nwm"].min_space, r.nwell_ndiff_s),                      # nwell.2a, difftap.9
        "diff": max(r.diff_s, r.nwell_ndiff_s, r.poly_diff_s, r.polylicon_diff_s),
        "poly": max(r.poly_s, r.poly_diff_s, r.licon_gate_s),                   # poly.2, poly.4
        "licon1": max(r.licon_s, r.polylicon_diff_s, r.licon_gate_s, r.polylicon_psdm_s),
        "li1": r.li_s,                                                          # li.3
        "mcon": r.mcon_s,                                                       # ct.2
        "met1": m1,
        "nsdm": p["nsdm"].min_space,                                            # nsd.2
        "psdm": max(p["psdm"].min_space, r.polylicon_psdm_s),                   # psd.2, licon.9
        "hvtp": p["hvtp"].min_space,                                            # hvtp.2
        "npc": NPC_SPACE,
    }


# Marker layers that change which rules apply: looked at over the deepest band of all.
MARKER_LAYERS = ("areaid.standardc", "prBoundary")


def edge_bands() -> dict[tuple[int, int], tuple[str, float]]:
    """{GDS (layer, datatype): (name, band half-depth in um)} of every layer the band check
    reads; pin and label purposes (read by LVS and the LEF writer, not by either deck) are
    not among them."""
    from estrel.tech.technology import GDS
    spacing = edge_spacings()
    deepest = max(spacing.values()) / 2
    out = {GDS[name]: (name, s / 2) for name, s in spacing.items()}
    out.update({GDS[name]: (name, deepest) for name in MARKER_LAYERS})
    return out


def _ignored() -> set[tuple[int, int]]:
    from estrel.tech.technology import GDS
    return {ld for name, ld in GDS.items() if name.endswith((".pin", ".label"))}


@dataclass(frozen=True)
class EdgePattern:
    """One cell edge's band, in edge coordinates (the edge on y = 0, the cell above it), per
    layer name: the merged shapes of one site, x in [0, SITE], in dbu."""
    layers: dict[str, db.Region]


def edge_band_faults(gds: Path, top: str) -> tuple[list[str], dict[str, EdgePattern]]:
    """What keeps the cell's VGND edges from being the same for every neighbour: for each
    edge (bottom, top) and each layer, the shapes within the layer's band (half its largest
    spacing, :func:`edge_bands`) on both sides of the edge must lie within the cell's width,
    repeat from site to site and equal their mirror image left-right.  Returns (faults,
    {edge: its one-site pattern}); a layer the check does not know is a fault."""
    ly, cell = _load_cell(Path(gds).resolve(), top)
    return _edge_bands_of(ly, cell, top)


def _edge_bands_of(ly: db.Layout, cell: db.Cell, top: str) -> tuple[list[str], dict[str, EdgePattern]]:
    box = cell_boundary(ly, cell)
    bands = edge_bands()
    ignored = _ignored()
    site = round(SITE / ly.dbu)
    W, H = box.width(), box.height()
    faults: list[str] = []
    if W % site:
        faults.append(f"{top}: width {W * ly.dbu:.3f} um is not a whole number of sites")
    if abs(H * ly.dbu - DBL_H) > 1e-6:
        faults.append(f"{top}: height {H * ly.dbu:.3f} um, not {DBL_H}")
    if faults:
        return faults, {}
    far = 10 * W + 10 * H
    # edge coordinates: the cell's lower left at the origin; the top edge mirrored onto y = 0
    to_edge = {"bottom": db.Trans(-box.left, -box.bottom),
               "top": db.Trans(db.Trans.M0, db.Vector(-box.left, box.top))}
    patterns: dict[str, EdgePattern] = {e: EdgePattern({}) for e in to_edge}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        ld = (info.layer, info.datatype)
        if ld in ignored:
            continue
        region = db.Region(cell.begin_shapes_rec(li)).merged()
        if region.is_empty():
            continue
        if ld not in bands:
            faults.append(f"{top}: layer {ld} is not one the edge check knows")
            continue
        name, half = bands[ld]
        d = round(half / ly.dbu)
        um = ly.dbu
        for edge, t in to_edge.items():
            what = f"{top} {edge} edge: {name} within {half:.3f} um of the edge"
            band = region.transformed(t) & db.Region(db.Box(-far, -d, far, d))
            outside = band - db.Region(db.Box(0, -d, W, d))
            if not outside.is_empty():
                faults.append(f"{what} reaches past the cell's side at {outside.bbox().to_dtype(um)} um")
            inner = db.Region(db.Box(site, -d, W, d))
            periodic = (band.moved(site, 0) & inner) ^ (band & inner)
            if not periodic.is_empty():
                faults.append(f"{what} differs from one site to the next at "
                              f"{periodic.bbox().to_dtype(um)} um")
            mirrored = band.transformed(db.Trans(db.Trans.M90, db.Vector(W, 0))) ^ band
            if not mirrored.is_empty():
                faults.append(f"{what} is not its own mirror image at {mirrored.bbox().to_dtype(um)} um")
            patterns[edge].layers[name] = band & db.Region(db.Box(0, -d, site, d))
    return faults, patterns


def frame_pattern() -> EdgePattern:
    """The template's own edge pattern: the frame (estrel.layout.draw.draw_frame) of a cell
    one site wide, its bottom edge."""
    import gdstk
    from estrel.layout.draw import draw_frame
    frame = gdstk.Cell("frame")
    draw_frame(frame, SITE)
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("frame")
    for poly in frame.polygons:
        pts = [db.Point(round(x / ly.dbu), round(y / ly.dbu)) for x, y in poly.points]
        cell.shapes(ly.layer(poly.layer, poly.datatype)).insert(db.Polygon(pts))
    faults, patterns = _edge_bands_of(ly, cell, "frame")
    if faults:
        raise HarnessError(f"the template's frame: {faults}")
    return patterns["bottom"]


def pattern_differences(a: EdgePattern, b: EdgePattern) -> list[str]:
    """The layers on which two edge patterns differ (a layer one of them lacks counts)."""
    out = []
    for name in sorted(set(a.layers) | set(b.layers)):
        ra, rb = a.layers.get(name, db.Region()), b.layers.get(name, db.Region())
        if not (ra ^ rb).is_empty():
            out.append(name)
    return out


def library_edge_faults(gds: Mapping[str, Path]) -> list[str]:
    """:func:`edge_band_faults` of every cell, and every cell's every VGND edge equal to the
    template's frame (:func:`frame_pattern`), layer by layer: then each edge of each cell
    meets, within each layer's band, the same shapes whatever cell sits in the next row,
    shifted by any number of sites or flipped."""
    if not gds:
        return ["no cell to check"]
    reference = frame_pattern()
    faults: list[str] = []
    for name, path in gds.items():
        f, patterns = edge_band_faults(path, name)
        faults += f
        for edge, pat in patterns.items():
            for layer in pattern_differences(reference, pat):
                faults.append(f"{name} {edge} edge: {layer} near the edge differs from the "
                              f"template's frame")
    return faults


def end_reach() -> int:
    """Whole sites by which two cell ends may be offset and still lie within a spacing rule
    of a layer the edge pattern holds (the template's frame; every cell's edges equal it
    when :func:`library_edge_faults` is empty): offsets beyond it are all one case."""
    spacing = edge_spacings()
    held = [spacing[layer] for layer, r in frame_pattern().layers.items()
            if not r.is_empty() and layer in spacing]
    if not held:
        raise HarnessError("the template's frame holds nothing near its VGND edge")
    return math.ceil(max(held) / SITE - 1e-9) - 1
