"""Pin access: every signal pin of a cell lands a via on the sky130_fd_sc_hd routing grid.

The router reaches an li1 pin through an mcon on a track crossing (x = 0.23 + 0.46 i,
y = 0.17 + 0.34 j, the kit's tracks.info for li1/met1). A pin is accessible when one of its
li1 rectangles holds a crossing with the mcon's half side (0.085 um) of li1 around it on every
side (li1 encloses mcon by 0), so the via fits wholly on the pin, and when the via clears the
cell's own metal there: its met1 (the tech LEF's L1M1_PR, 0.29 x 0.23 um, in either
orientation) keeps met1 spacing from every met1 shape of the cell (the LEF gives them to the
router as OBS or power pins, whatever their net) and its mcon keeps mcon spacing from every
mcon of the cell.
"""
from __future__ import annotations

import math
from pathlib import Path

from estrel.tech import template as T
from estrel.tech.technology import rules

EPS = 1e-6


def _tracks(lo: float, hi: float, pitch: float, offset: float) -> list[float]:
    first = math.ceil((lo - offset) / pitch - EPS)
    last = math.floor((hi - offset) / pitch + EPS)
    return [round(offset + k * pitch, 4) for k in range(first, last + 1)]


def crossings(rect: tuple[float, float, float, float], margin: float) -> list[tuple[float, float]]:
    """Track crossings inside ``rect`` (um) with ``margin`` to every edge."""
    x0, y0, x1, y1 = rect
    xs = _tracks(x0 + margin, x1 - margin, T.TRACK_X_PITCH, T.TRACK_X_OFFSET)
    ys = _tracks(y0 + margin, y1 - margin, T.TRACK_Y_PITCH, T.TRACK_Y_OFFSET)
    return [(x, y) for x in xs for y in ys]


# L1M1_PR's met1 in $FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef (half sides, um)
VIA_MET1_HALF = (0.145, 0.115)


def _clears(shape, others, space: int) -> bool:
    """``shape`` neither touches ``others`` nor comes closer than ``space`` (dbu) to them,
    measured as the DRC decks do (euclidean)."""
    return (others & shape).is_empty() and shape.separation_check(others, space).is_empty()


def via_fits(x: float, y: float, met1, mcon, dbu: float) -> bool:
    """An L1M1 via at (x, y) clears the cell's met1 and mcon (either met1 orientation)."""
    import klayout.db as db
    r = rules()
    um = lambda v: round(v / dbu)
    h = r.mcon / 2
    cut = db.Region(db.Box(um(x - h), um(y - h), um(x + h), um(y + h)))
    if not _clears(cut, mcon, um(r.mcon_s)):
        return False
    for hx, hy in (VIA_MET1_HALF, VIA_MET1_HALF[::-1]):
        land = db.Region(db.Box(um(x - hx), um(y - hy), um(x + hx), um(y + hy)))
        if _clears(land, met1, um(r.met1_s)):
            return True
    return False


def pins_off_track(gds: Path, top: str, pins: tuple[str, ...]) -> list[str]:
    """Signal pins of ``top`` (li1) with no accessible track crossing; empty when all are.

    A crossing counts when the via's li1 square lies inside the pin's li1 (its rectangles
    merged, so a crossing on the seam of two rectangles counts) and the via clears the
    cell's met1 and mcon (:func:`via_fits`)."""
    import klayout.db as db
    from estrel.views.lef import layer_region, load_cell, pin_shapes
    margin = rules().mcon / 2
    shapes = pin_shapes(gds, top)
    ly, cell = load_cell(gds, top)
    met1, mcon, dbu = layer_region(ly, cell, "met1"), layer_region(ly, cell, "mcon"), ly.dbu
    um = lambda v: round(v / dbu)
    bad = []
    for pin in pins:
        rects = shapes.get(pin, {}).get("li1", [])
        li = db.Region([db.Box(*(um(v) for v in r)) for r in rects]).merged()
        box = li.bbox()
        points = [(x, y) for x, y in crossings((box.left * dbu, box.bottom * dbu, box.right * dbu,
                                                box.top * dbu), margin)
                  if (db.Region(db.Box(um(x - margin), um(y - margin), um(x + margin),
                                       um(y + margin))) - li).is_empty()]
        if not points:
            bad.append(f"{pin}: no hd track crossing on {rects}")
        elif not any(via_fits(x, y, met1, mcon, dbu) for x, y in points):
            bad.append(f"{pin}: every track crossing {points} is blocked by the cell's met1/mcon")
    return bad
