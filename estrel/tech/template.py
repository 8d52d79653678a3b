"""The double-height template: two sky130_fd_sc_hd rows, the upper one mirrored.

    y = 5.44  VGND met1 rail (0.48 wide), nsdm band        row 1 (mirrored):
              nfet diffusion                                 local y = 5.44 - y
              poly-contact channel (npc)
              pfet diffusion (psdm, hvtp)
    y = 2.72  VPWR met1 rail, nwell spans both pfet rows
              pfet diffusion
              poly-contact channel (npc)
              nfet diffusion                                 row 0: local y = y
    y = 0     VGND met1 rail

Cell layouts are written in row-local coordinates (nfets near local y = 0, pfets near
local y = 2.72); ``Row.y`` maps them to the cell. Rails, wells, implants, areaid.standardc
and prBoundary are drawn by ``estrel.layout.draw.draw_frame`` from the bands here, so every
cell of the library shares them.
"""
from __future__ import annotations

from dataclasses import dataclass

from .technology import canvas

ROW_HEIGHT = 2.72
HEIGHT = 2 * ROW_HEIGHT
SITE_WIDTH = 0.46
SITE_NAME = "estrel_dbl"
RAIL_WIDTH = 0.48

# hd routing grid (the kit's tracks.info for li1/met1): pins must cover a crossing.
TRACK_X_PITCH, TRACK_X_OFFSET = 0.46, 0.23
TRACK_Y_PITCH, TRACK_Y_OFFSET = 0.34, 0.17

# Row-local bands (um). Chosen with the kit's hd rows as the model: wells and implant
# edges are where the hd cells have them, so our cells abut hd cells row by row.
NDIFF = (0.235, 0.655)          # nfet diffusion, W = 0.42
PDIFF = (1.845, 2.485)          # pfet diffusion, W = 0.64
# Diffusion contacts: one licon each, placed so their li1 landings keep li.3 from the
# poly-contact landings of the channel rows.
NCONTACT_Y = 0.43
PCONTACT_Y = 2.165
NSDM_TOP = 0.78                 # NDIFF top + 0.125 (nsd.5a)
PSDM_BOTTOM = 1.72              # PDIFF bottom - 0.125 (psd.5a)
NWELL_BOTTOM = 1.305            # as hd; encloses pdiff by 0.54, 0.65 from ndiff
HVTP_BOTTOM = 1.25              # as hd
NPC = (0.745, 1.71)             # encloses every channel poly contact by 0.10 (licon.15)
CHANNEL_LO, CHANNEL_MID, CHANNEL_HI = 0.93, 1.19, 1.525   # poly-contact rows


@dataclass(frozen=True)
class Row:
    """Row 0 is upright, row 1 is mirrored about the VPWR rail."""
    index: int

    def y(self, local: float) -> float:
        return round(local if self.index == 0 else HEIGHT - local, 4)

    def span(self, lo: float, hi: float) -> tuple[float, float]:
        a, b = self.y(lo), self.y(hi)
        return (min(a, b), max(a, b))


ROWS = (Row(0), Row(1))


def check_canvas_matches() -> None:
    """Our frame is flexcell's hd canvas stacked twice; fail loudly if they drift apart."""
    cv = canvas()
    assert abs(cv._cell_height - ROW_HEIGHT) < 1e-9
    assert abs(cv._cell_horplacement_grid - SITE_WIDTH) < 1e-9
    assert abs(cv._m1_vssrail_width - RAIL_WIDTH) < 1e-9
