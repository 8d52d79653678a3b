"""Test layouts for DRC (and the interface LVS) sign-off: a cell between kit taps, and an
abutment array.

A lone cell is not a fair DRC object: Magic reports the tap / latch-up rules (LU.2, LU.3,
nwell.4) on it, and abutment faults (poly or well too close to the cell edge) only show
next to a neighbour.  So sign-off checks the cell the way a placer uses it:

* :func:`between_taps`: the cell with a kit ``sky130_fd_sc_hd__tapvpwrvgnd_1`` column on
  each side, one tap per 2.72 um row (odd rows mirrored about the x-axis, as in a placed
  hd row: VGND at y = 0, VPWR at 2.72, VGND again at 5.44 for a double-height cell).
* :func:`abutment_array`: ``cols`` x ``rows`` copies, odd columns mirrored left-right,
  odd rows mirrored top-bottom (rows share rails), with a tap column at both ends.

The kit tap cell is read from the kit GDS at run time and only placed; it is never
copied into the repository.  Cell size comes from the cell's prBoundary (235/4); the kit
GDS itself carries its boundary on 236/0, which is accepted as a fallback, then
areaid.standardc (81/4).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..kit import hd_dir
from .extract import pin_texts

ROW_H = 2.72  # um, one sky130_fd_sc_hd row
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
TAP_W = 0.46  # um
BOUNDARY_LAYERS = ((235, 4), (236, 0), (81, 4))


@dataclass(frozen=True)
class Harness:
    gds: Path     # written test layout
    top: str      # its top cell
    cell: str     # the cell under test
    width: float  # um, cell width from its boundary
    height: float  # um, cell height from its boundary
    rows: int     # 2.72-um rows per cell (1 or 2)


class HarnessError(ValueError):
    pass


def kit_gds() -> Path:
    return hd_dir() / "gds" / "sky130_fd_sc_hd.gds"


def cell_boundary(layout: db.Layout, cell: db.Cell) -> db.Box:
    """Boundary box (dbu) of a cell: prBoundary 235/4, else 236/0, else areaid.standardc."""
    for ld in BOUNDARY_LAYERS:
        li = layout.find_layer(*ld)
        if li is None:
            continue
        box = cell.bbox_per_layer(li)
        if not box.empty():
            return box
    raise HarnessError(f"cell {cell.name} has no prBoundary (235/4), 236/0 or areaid.standardc (81/4)")


def _load_cell(gds: Path, top: str) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    if c is None:
        raise HarnessError(f"{gds} has no cell {top}")
    return ly, c


def _copy_into(target: db.Layout, src_ly: db.Layout, src: db.Cell) -> int:
    """Copy cell `src` (with its hierarchy) into `target`, return the new cell index."""
    existing = target.cell(src.name)
    if existing is not None:
        return existing.cell_index()
    new = target.create_cell(src.name)
    new.copy_tree(src)
    return new.cell_index()


def _setup(cell_gds: Path, top: str, suffix: str, out: Path):
    kit_ly, tap = _load_cell(kit_gds(), TAP)  # kit first: an unknown kit says nokit
    src_ly, src = _load_cell(Path(cell_gds).resolve(), top)
    if abs(src_ly.dbu - 0.001) > 1e-12:
        raise HarnessError(f"{cell_gds}: dbu {src_ly.dbu}, expected 0.001")
    box = cell_boundary(src_ly, src)
    dbu = src_ly.dbu
    w, h = box.width() * dbu, box.height() * dbu
    rows = round(h / ROW_H)
    if rows < 1 or abs(rows * ROW_H - h) > 1e-6:
        raise HarnessError(f"{top}: height {h:.3f} um is not a multiple of {ROW_H} um")
    out_ly = db.Layout()
    out_ly.dbu = dbu
    ci = _copy_into(out_ly, src_ly, src)
    ti = _copy_into(out_ly, kit_ly, tap)
    harness = out_ly.create_cell(f"{top}__{suffix}")
    # Cell instances are placed so that the boundary's lower-left sits at the origin.
    return out_ly, harness, ci, ti, box, w, h, rows


def _um(x: float) -> int:
    return round(x * 1000)


def _place_taps(top: db.Cell, ti: int, x_um: float, hd_rows: int, y_um: float = 0.0) -> None:
    tap_h = _um(ROW_H)
    y = _um(y_um)
    for r in range(hd_rows):
        if r % 2 == 0:
            t = db.Trans(0, False, _um(x_um), y + r * tap_h)
        else:  # mirrored about the x-axis: VGND on top of the row
            t = db.Trans(0, True, _um(x_um), y + (r + 1) * tap_h)
        top.insert(db.CellInstArray(ti, t))


def _copy_labels(ly: db.Layout, harness: db.Cell, ci: int, trans: db.Trans,
                 pins: tuple[str, ...]) -> None:
    """Copy the texts of ``pins`` from the cell (index ``ci``, placed with ``trans``) into
    the harness top, on their own layers: Magic makes them ports of the extracted top (its
    labels name the paint of the cell below), so an LVS of the harness can compare the
    top's pins by name."""
    cell = ly.cell(ci)
    found = set()
    for li, text in pin_texts(ly, cell):
        if text.string in pins:
            harness.shapes(li).insert(text.transformed(trans))
            found.add(text.string)
    missing = [p for p in pins if p not in found]
    if missing:
        raise HarnessError(f"{cell.name} has no pin text for {missing}")


def between_taps(cell_gds: Path, top: str, out: Path, pins: tuple[str, ...] = ()) -> Harness:
    """Write `out` (GDS): cell `top` with a kit tap column on its left and right.

    ``pins``: the cell's pin texts copied into the harness top (see :func:`_copy_labels`),
    for an LVS of the cell as placed (estrel.signoff.interface); DRC takes none.  The taps
    tie VPB to VPWR and VNB to VGND, so those are one net each in the harness."""
    ly, harness, ci, ti, box, w, h, rows = _setup(cell_gds, top, "between_taps", out)
    place = db.Trans(-box.left, -box.bottom)
    harness.insert(db.CellInstArray(ci, place))
    _copy_labels(ly, harness, ci, place, tuple(pins))
    _place_taps(harness, ti, -TAP_W, rows)
    _place_taps(harness, ti, w, rows)
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return Harness(out, harness.name, top, w, h, rows)


def between_hd_rows(cell_gds: Path, top: str, out: Path) -> Harness:
    """Write `out` (GDS): cell `top` between kit tap columns (as :func:`between_taps`) and
    between two hd rows tiled with kit taps, the one below mirrored so that both share the
    cell's outer VGND rails.  Kit cells put their rail mcons on the site grid
    (x = 0.23 + 0.46 k); a tap on every site shows any rail mcon of the cell that is not,
    which an array of the cell alone (its neighbours' mcons where its own are) cannot."""
    ly, harness, ci, ti, box, w, h, rows = _setup(cell_gds, top, "between_hd_rows", out)
    harness.insert(db.CellInstArray(ci, db.Trans(-box.left, -box.bottom)))
    _place_taps(harness, ti, -TAP_W, rows)
    _place_taps(harness, ti, w, rows)
    for k in range(-1, round(w / TAP_W) + 1):
        x = _um(k * TAP_W)
        harness.insert(db.CellInstArray(ti, db.Trans(0, True, x, 0)))           # below
        harness.insert(db.CellInstArray(ti, db.Trans(0, False, x, _um(h))))     # above
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return Harness(out, harness.name, top, w, h, rows)


# Magic's latch-up rules (LU.2, LU.3): every diffusion lies within 15 um of a tap.
TAP_REACH = 15.0


def abutment_array(cell_gds: Path, top: str, out: Path, cols: int = 3, rows: int = 2,
                   first_mirrored: bool = False) -> Harness:
    """Write `out` (GDS): a cols x rows array of `top`, neighbours mirrored, taps at both ends.

    Column j is mirrored left-right when j is odd (even with ``first_mirrored``); row i is
    mirrored about the x-axis when i is odd, so neighbouring rows share their rail (VPWR
    for hd rows, VGND for double height).
    """
    if cols < 1 or rows < 1:
        raise HarnessError("cols and rows must be >= 1")
    suffix = f"array_{cols}x{rows}" + ("_m" if first_mirrored else "")
    ly, harness, ci, ti, box, w, h, cell_rows = _setup(cell_gds, top, suffix, out)
    W, H = box.width(), box.height()
    for i in range(rows):
        for j in range(cols):
            mirror_y = i % 2 == 1  # flip top-bottom
            mirror_x = (j % 2 == 1) != first_mirrored  # flip left-right
            # Normalise boundary to the origin, then mirror, then move into the slot.
            t0 = db.Trans(-box.left, -box.bottom)
            if mirror_x and mirror_y:
                t1 = db.Trans(db.Trans.R180, (j + 1) * W, (i + 1) * H)
            elif mirror_x:
                t1 = db.Trans(db.Trans.M90, (j + 1) * W, i * H)
            elif mirror_y:
                t1 = db.Trans(db.Trans.M0, j * W, (i + 1) * H)
            else:
                t1 = db.Trans(db.Trans.R0, j * W, i * H)
            harness.insert(db.CellInstArray(ci, t1 * t0))
    _place_taps(harness, ti, -TAP_W, rows * cell_rows)
    _place_taps(harness, ti, cols * w, rows * cell_rows)
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return Harness(out, harness.name, top, w, h, cell_rows)


def kit_cell_gds(cell: str, out: Path) -> Path:
    """Write one kit hd cell (with its hierarchy) to its own GDS, for tests and references.

    The output is a build product (kept under build/), never a repository file.
    """
    kit_ly, c = _load_cell(kit_gds(), cell)
    ly = db.Layout()
    ly.dbu = kit_ly.dbu
    _copy_into(ly, kit_ly, c)
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def abutment_arrays(cell_gds: Path, top: str, out_dir: Path, rows: int = 2) -> list[Harness]:
    """Arrays that put every pair of facing cell edges side by side (right against
    mirrored right, mirrored left against left) and every row boundary, each a legal
    placement: no diffusion farther than TAP_REACH from the taps at the array's ends.

    Three columns (both vertical seams in one array) when they fit in the taps' reach;
    for wider cells two arrays of two columns, the second starting mirrored.
    """
    ly, c = _load_cell(Path(cell_gds).resolve(), top)
    w = cell_boundary(ly, c).width() * ly.dbu
    out_dir = Path(out_dir)
    if 3 * w / 2 < TAP_REACH:
        return [abutment_array(cell_gds, top, out_dir / "array.gds", cols=3, rows=rows)]
    if w >= TAP_REACH:
        raise HarnessError(f"{top}: {w:.2f} um wide, beyond the taps' reach of {TAP_REACH} um")
    return [abutment_array(cell_gds, top, out_dir / "array.gds", cols=2, rows=rows),
            abutment_array(cell_gds, top, out_dir / "array_m.gds", cols=2, rows=rows,
                           first_mirrored=True)]
