"""Drawing primitives on the kit's GDS layers (gdstk), on the 5 nm grid.

These are the shapes flexcell cannot give us at hd geometry (see README): transistors,
contacts, li1/met1 wiring and labels. Every contact helper draws the enclosures the
kit's Magic and KLayout decks ask for, with the rule values from estrel.tech.technology.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import gdstk

from estrel.tech import template as T
from estrel.tech.technology import GDS, rules

GRID = 0.005


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 4)


def rect(cell: gdstk.Cell, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
    l, d = GDS[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise ValueError(f"empty {layer} rectangle {(x0, y0, x1, y1)}")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=l, datatype=d))


def label(cell: gdstk.Cell, layer: str, text: str, x: float, y: float) -> None:
    l, d = GDS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=l, texttype=d))


def draw_frame(cell, width: float) -> None:
    """Rails, wells, implants, markers and the power labels of a cell ``width`` wide."""
    if abs(round(width / T.SITE_WIDTH) * T.SITE_WIDTH - width) > 1e-6:
        raise ValueError(f"cell width {width} is not a multiple of the {T.SITE_WIDTH} site")
    half = T.RAIL_WIDTH / 2
    # met1 rails: VGND at both outer edges, VPWR in the middle
    for y, _net in ((0.0, "VGND"), (T.ROW_HEIGHT, "VPWR"), (T.HEIGHT, "VGND")):
        rect(cell, "met1", 0, y - half, width, y + half)
    vgnd_rails_li(cell, width)
    # wells and implants
    rect(cell, "nwell", -0.19, T.NWELL_BOTTOM, width + 0.19, T.HEIGHT - T.NWELL_BOTTOM)
    rect(cell, "hvtp", 0, T.HVTP_BOTTOM, width, T.HEIGHT - T.HVTP_BOTTOM)
    rect(cell, "psdm", 0, T.PSDM_BOTTOM, width, T.HEIGHT - T.PSDM_BOTTOM)
    rect(cell, "nsdm", 0, -0.19, width, T.NSDM_TOP)
    rect(cell, "nsdm", 0, T.HEIGHT - T.NSDM_TOP, width, T.HEIGHT + 0.19)
    for row in T.ROWS:
        lo, hi = row.span(*T.NPC)
        rect(cell, "npc", 0, lo, width, hi)
    rect(cell, "areaid.standardc", 0, 0, width, T.HEIGHT)
    rect(cell, "prBoundary", 0, 0, width, T.HEIGHT)
    # power pins: text on the label purpose, pin shape on the pin purpose (as hd cells)
    x = T.TRACK_X_OFFSET
    for y, net in ((0.0, "VGND"), (T.ROW_HEIGHT, "VPWR"), (T.HEIGHT, "VGND")):
        rect(cell, "met1.pin", 0, y - half, width, y + half)
        label(cell, "met1.label", net, x, y)
    rect(cell, "nwell.pin", x - 0.085, T.ROW_HEIGHT - 0.085, x + 0.085, T.ROW_HEIGHT + 0.085)
    label(cell, "nwell.label", "VPB", x, T.ROW_HEIGHT)
    for y in (0.0, T.HEIGHT):
        rect(cell, "pwell.pin", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        label(cell, "pwell.label", "VNB", x, y)


def vgnd_rails_li(cell, width: float) -> None:
    """li1 under both VGND rails over the whole width, joined to the met1 rail by an mcon
    on every rail-contact grid point (x = 0.23 + 0.46 k), as the kit's hd cells have it.

    The VGND rails are the cell's top and bottom edges, shared with the cell in the
    neighbouring estrel_dbl row, which may sit any number of sites to either side and
    flipped.  Within half a li1 spacing (li.3) of the edge every cell then holds the same
    strip, a li1 stub of a cell merges into it, and no li1 of the cell ends near the edge
    where the neighbour's could come within li.3 of it: every shift and flip of the
    neighbour meets the same li1 as the aligned case.  The mcons sit on the site grid, so
    a shift by whole sites maps them onto themselves.  Every VGND source and VGND-tied gate
    only has to reach the strip (RowPen.supply).
    """
    h = rules().mcon / 2
    k_last = math.floor((width - T.TRACK_X_OFFSET) / T.TRACK_X_PITCH + 1e-6)
    for y in (0.0, T.HEIGHT):
        rect(cell, "li1", 0, y - h, width, y + h)
        for k in range(k_last + 1):
            mcon(cell, round(T.TRACK_X_OFFSET + T.TRACK_X_PITCH * k, 4), y)


def square(cell, layer: str, x: float, y: float, side: float) -> None:
    h = side / 2
    rect(cell, layer, x - h, y - h, x + h, y + h)


def licon(cell, x: float, y: float) -> None:
    square(cell, "licon1", x, y, rules().licon)


def mcon(cell, x: float, y: float, vertical: bool = False) -> None:
    """mcon with its met1 landing (met1.4 all round, met1.5 on one pair of sides)."""
    r = rules()
    square(cell, "mcon", x, y, r.mcon)
    h = r.mcon / 2
    ex, ey = (r.met1_mcon_enc, r.met1_mcon_enc2) if vertical else (r.met1_mcon_enc2, r.met1_mcon_enc)
    rect(cell, "met1", x - h - ex, y - h - ey, x + h + ex, y + h + ey)
    # li1 under it (li1 encloses mcon by 0)
    rect(cell, "li1", x - h, y - h, x + h, y + h)


def poly_contact(cell, x: float, y: float) -> None:
    """licon on a poly pad with a vertical li1 landing (li.5 on the top/bottom pair)."""
    r = rules()
    h = r.licon / 2
    licon(cell, x, y)
    rect(cell, "poly", x - h - r.licon_poly_enc, y - h - r.licon_poly_enc2,
         x + h + r.licon_poly_enc, y + h + r.licon_poly_enc2)
    rect(cell, "li1", x - h, y - h - r.li_licon_enc2, x + h, y + h + r.li_licon_enc2)


def diff_contact(cell, x: float, yc: float) -> tuple[float, float]:
    """One licon on diffusion at (x, yc) with a vertical li1 landing (li.5 top/bottom).

    Returns the li1 pad's y extent.
    """
    r = rules()
    h = r.licon / 2
    licon(cell, x, yc)
    lo, hi = snap(yc - h - r.li_licon_enc2), snap(yc + h + r.li_licon_enc2)
    rect(cell, "li1", x - h, lo, x + h, hi)
    return lo, hi


class RowPen:
    """Draws in one row's local coordinates (nfets low, pfets high) of a double-height cell."""

    def __init__(self, cell: gdstk.Cell, row, mirror_x: float | None = None) -> None:
        """``mirror_x``: draw mirrored about the vertical line x = mirror_x (so one
        function draws both halves of a symmetric circuit in its own coordinates)."""
        self.cell, self.row, self.mirror_x = cell, row, mirror_x

    def X(self, x: float) -> float:
        """Cell x of a pen x (the mirror is its own inverse)."""
        return x if self.mirror_x is None else round(2 * self.mirror_x - x, 4)

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        lo, hi = self.row.span(y0, y1)
        rect(self.cell, layer, self.X(x0), lo, self.X(x1), hi)

    def li(self, x0, y0, x1, y1):
        self.rect("li1", x0, y0, x1, y1)

    def met1(self, x0, y0, x1, y1):
        self.rect("met1", x0, y0, x1, y1)

    def li_column(self, x: float, y0: float, y1: float) -> None:
        """A minimum-width li1 wire running in y through x."""
        h = rules().li_w / 2
        self.li(x - h, y0, x + h, y1)

    def li_bar(self, x0: float, x1: float, y: float, half: float | None = None) -> None:
        """A li1 wire running in x at y (default minimum width)."""
        h = rules().li_w / 2 if half is None else half
        self.li(x0 - rules().li_w / 2, y - h, x1 + rules().li_w / 2, y + h)

    def li_bar_up(self, x0: float, x1: float, y: float, up: float) -> None:
        """A li1 wire in x at y, widened by ``up`` on the side away from the nfets."""
        h = rules().li_w / 2
        self.li(x0 - h, y - h, x1 + h, y + h + up)

    def met1_bar(self, x0: float, x1: float, y: float) -> None:
        h = rules().met1_w / 2
        self.met1(x0, y - h, x1, y + h)

    def met1_column(self, x: float, y0: float, y1: float) -> None:
        h = rules().met1_w / 2
        self.met1(x - h, y0, x + h, y1)

    def mcon(self, x: float, y: float, vertical: bool = False) -> None:
        mcon(self.cell, self.X(x), self.row.y(y), vertical)

    def poly_contact(self, x: float, y: float) -> None:
        poly_contact(self.cell, self.X(x), self.row.y(y))

    def diff_contact(self, x: float, yc: float) -> tuple[float, float]:
        plo, phi = diff_contact(self.cell, self.X(x), self.row.y(yc))
        # back to local coordinates
        a, b = self.row.y(plo), self.row.y(phi)
        return (min(a, b), max(a, b))

    def gate(self, x: float, y0: float, y1: float) -> None:
        """A poly line of gate length, local y0..y1."""
        h = rules().l / 2
        self.rect("poly", x - h, y0, x + h, y1)

    def diff(self, x0: float, x1: float, y0: float, y1: float) -> None:
        self.rect("diff", x0, y0, x1, y1)

    def cmos_gate(self, x: float, n: bool, p: bool, pad_y: float | None = None,
                  l: float | None = None) -> None:
        """A gate over the n and/or p band, its poly running to a contact at pad_y."""
        r = rules()
        pad_half = r.licon / 2 + r.licon_poly_enc2
        ys = []
        if n:
            ys += [T.NDIFF[0] - r.poly_ext, T.NDIFF[1]]
        if p:
            ys += [T.PDIFF[0], T.PDIFF[1] + r.poly_ext]
        if pad_y is not None:
            ys += [pad_y - pad_half, pad_y + pad_half]
            self.poly_contact(x, pad_y)
        h = (r.l if l is None else l) / 2
        self.rect("poly", x - h, min(ys), x + h, max(ys))

    def supply(self, x: float, kind: str, pad: tuple[float, float], toward: float | None = None) -> None:
        """li1 from a source contact to its rail.

        VGND (``kind`` "n"): a li1 column down into the frame's li1 strip under the rail
        (:func:`vgnd_rails_li`), whose mcons join it to the met1 rail.
        VPWR: a li1 column and an mcon onto the met1 rail.  The rail mcon sits on the kit's
        rail-contact grid (x = 0.23 + 0.46 k, as every hd cell has it) so it never clashes
        with a neighbour's rail mcons; a li1 jog along the rail joins it to the stub
        (``toward``: pick the grid point on that side of x).  Row 1's VPWR mcons sit 0.12
        above the rail centre and row 0's 0.12 below, so the li1 of the two rows keeps li.3
        where both meet the rail.
        """
        r = rules()
        h = r.mcon / 2
        if kind == "n":             # VGND at local y = 0: the strip spans -h .. h
            self.li_column(x, 0.0, pad[1])
            return
        xr = self.X(x)                      # the rail grid is in cell coordinates
        k = (xr - T.TRACK_X_OFFSET) / T.TRACK_X_PITCH
        if toward is None:
            k = round(k - 1e-6)
        else:
            k = math.floor(k + 1e-6) if self.X(toward) < xr else math.ceil(k - 1e-6)
        xm = self.X(round(T.TRACK_X_OFFSET + T.TRACK_X_PITCH * k, 4))
        yc = T.ROW_HEIGHT - 0.12    # VPWR at local y = 2.72
        self.li_column(x, pad[0], yc + h)
        self.li(min(x, xm) - h, yc - h, max(x, xm) + h, yc + h)
        self.mcon(xm, yc)


def contact_end(x: float) -> tuple[float, float]:
    """Diffusion extent around an end contact at x (licon.5c: 0.06 past the licon)."""
    r = rules()
    e = r.licon / 2 + r.licon_diff_enc2
    return x - e, x + e


@dataclass(frozen=True)
class Item:
    """One element of a diffusion strip: a contact ("c") or a gate ("g") on ``net``.

    ``key`` names it for the routing code; ``l`` is a gate's length; ``gap`` widens the
    distance to the previous element beyond the rule minimum (e.g. to run a li1 column
    between two neighbours).
    """
    kind: str
    net: str
    key: str
    l: float = 0.15
    gap: float = 0.0


def c(net: str, key: str, gap: float = 0.0) -> Item:
    return Item("c", net, key, gap=gap)


def g(net: str, key: str, l: float = 0.15, gap: float = 0.0) -> Item:
    return Item("g", net, key, l=l, gap=gap)


def _ceil_grid(v: float) -> float:
    return round(math.ceil(round(v / GRID, 6)) * GRID, 4)


def strip_positions(x0: float, items: list[Item]) -> dict[str, float]:
    """Centre x of every item of a strip whose first item sits at x0, at the rule minimum
    distances: contact to gate licon/2 + licon-to-gate + l/2, gate to gate (shared,
    uncontacted diffusion) l1/2 + poly spacing + l2/2."""
    r = rules()
    if items[0].kind != "c" or items[-1].kind != "c":
        raise ValueError("a strip starts and ends with a contact")
    pos: dict[str, float] = {}
    x = x0
    prev = None
    for it in items:
        if it.key in pos:
            raise ValueError(f"duplicate strip key {it.key}")
        if prev is not None:
            if prev.kind == "c" and it.kind == "c":
                raise ValueError(f"two contacts in a row at {it.key}")
            if prev.kind == "g" and it.kind == "g":
                d = prev.l / 2 + r.poly_s + it.l / 2
            else:
                gate = it if it.kind == "g" else prev
                d = r.licon / 2 + r.licon_gate_s + gate.l / 2
            x = round(x + _ceil_grid(d) + it.gap, 4)
        pos[it.key] = x
        prev = it
    return pos


def draw_strip(pen: RowPen, x0: float, items: list[Item], band: str) -> tuple[dict[str, float], dict[str, tuple[float, float]]]:
    """Diffusion, gates (over the band with their end caps) and contacts of one strip.

    band "n" or "p" (the template's nfet or pfet band). Returns (x of every item,
    row-local y extent of every contact's li1 pad).
    """
    r = rules()
    pos = strip_positions(x0, items)
    lo, hi = T.NDIFF if band == "n" else T.PDIFF
    yc = T.NCONTACT_Y if band == "n" else T.PCONTACT_Y
    pen.diff(contact_end(pos[items[0].key])[0], contact_end(pos[items[-1].key])[1], lo, hi)
    pads = {}
    for it in items:
        x = pos[it.key]
        if it.kind == "g":
            pen.rect("poly", x - it.l / 2, lo - r.poly_ext, x + it.l / 2, hi + r.poly_ext)
        else:
            pads[it.key] = pen.diff_contact(x, yc)
    return pos, pads
