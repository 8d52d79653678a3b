"""Kit-twin search: KLayout XOR of a cell against every sky130_fd_sc_hd cell of the kit.

The library must not contain copies of kit cells.  A cell is a twin of a kit cell when the
XOR of the merged shapes is empty on every compared layer (default diff, poly, li1, met1),
with both cells aligned at their boundary's lower-left corner.

Compared are the whole cell, and for a double-height cell each 2.72-um row on its own:
the bottom row as drawn and the top row mirrored back about the row line (a top row is
drawn mirrored, VGND on top).  A row is compared inside the row window -1.36 um <= y <= 2.72 um (so
the rail half below y = 0 is included), the kit cell clipped to the same window.

Speed: equal geometry implies equal per-layer bounding boxes, so kit cells are indexed by
their per-layer bboxes and only cells with the same key are XORed.
"""
from __future__ import annotations

from functools import cache
from pathlib import Path

import klayout.db as db

from .harness import ROW_H, cell_boundary, kit_gds

DEFAULT_LAYERS: tuple[tuple[int, int], ...] = ((65, 20), (66, 20), (67, 20), (68, 20))
_BIG = 10**8


def _regions(layout: db.Layout, cell: db.Cell, layers, trans: db.Trans) -> list[db.Region]:
    regs = []
    for ld in layers:
        li = layout.find_layer(*ld)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()
        regs.append(r.transformed(trans))
    return regs


def _clip_row(regs: list[db.Region], row_top: int) -> list[db.Region]:
    # window: the row plus half a row below it (rails hang 0.24 um under y = 0)
    window = db.Region(db.Box(-_BIG, -row_top // 2, _BIG, row_top))
    return [(r & window).merged() for r in regs]


def _key(regs: list[db.Region]) -> tuple:
    return tuple(str(r.bbox()) for r in regs)


@cache
def _kit_index(layers: tuple[tuple[int, int], ...]):
    """(index by whole-cell key, index by row-window key) -> {key: [(name, regions)]}."""
    ly = db.Layout()
    ly.read(str(kit_gds()))
    whole: dict[tuple, list] = {}
    row: dict[tuple, list] = {}
    row_top = round(ROW_H / ly.dbu)
    for cell in ly.each_cell():
        if not cell.name.startswith("sky130_fd_sc_hd__"):
            continue
        try:
            box = cell_boundary(ly, cell)
        except ValueError:
            box = cell.bbox()
        regs = _regions(ly, cell, layers, db.Trans(-box.left, -box.bottom))
        whole.setdefault(_key(regs), []).append((cell.name, regs))
        clipped = _clip_row(regs, row_top)
        row.setdefault(_key(clipped), []).append((cell.name, clipped))
    return whole, row


def _equal(a: list[db.Region], b: list[db.Region]) -> bool:
    return all((x ^ y).is_empty() for x, y in zip(a, b))


def _matches(index: dict, regs: list[db.Region]) -> list[str]:
    return [name for name, kregs in index.get(_key(regs), []) if _equal(regs, kregs)]


def kit_twins(gds: Path, top: str, layers: tuple[tuple[int, int], ...] = DEFAULT_LAYERS) -> list[str]:
    """Names of kit hd cells whose geometry equals `top` (whole cell or one of its rows)."""
    layers = tuple(tuple(ld) for ld in layers)
    kit_gds()  # kit first (not cached): an unknown kit says nokit
    whole_idx, row_idx = _kit_index(layers)
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds} has no cell {top}")
    if abs(ly.dbu - 0.001) > 1e-12:
        raise ValueError(f"{gds}: dbu {ly.dbu}, expected 0.001")
    box = cell_boundary(ly, cell)
    regs = _regions(ly, cell, layers, db.Trans(-box.left, -box.bottom))
    # a cell with nothing on a compared layer (a GDS written on other layer numbers, a cell
    # cut short) would be told "no twin" by an XOR that compared nothing there
    empty = [f"{l}/{d}" for (l, d), r in zip(layers, regs) if r.is_empty()]
    if empty:
        raise ValueError(f"{gds}: {top} has no shape on compared layer(s) {', '.join(empty)}")
    found = set(_matches(whole_idx, regs))
    row_h = round(ROW_H / ly.dbu)
    n_rows = round(box.height() / row_h)
    for r in range(n_rows):
        if r % 2 == 0:  # drawn upright: move row r to the origin
            t = db.Trans(0, False, 0, -r * row_h)
        else:           # drawn mirrored: mirror back about its top edge
            t = db.Trans(0, True, 0, (r + 1) * row_h)
        row_regs = _clip_row([x.transformed(t) for x in regs], row_h)
        found.update(_matches(row_idx, row_regs))
    return sorted(found)
