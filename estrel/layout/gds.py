"""A cell's layout written as GDS: one library, one top cell named as the cell."""
from __future__ import annotations

from pathlib import Path
from typing import Callable, Protocol

import gdstk

from estrel import LIB_NAME


class Generated(Protocol):
    """What a GDS is written from (an estrel.cells.Cell): a name and the generator of the
    layout that must carry it.  A protocol, so that this layer needs nothing of estrel.cells."""
    name: str
    layout: Callable[[], gdstk.Cell]


def write_gds(cell: Generated, out: Path) -> Path:
    """Run the cell's layout generator and write its GDS (one top cell, the cell's name)."""
    top = cell.layout()
    if top.name != cell.name:
        raise ValueError(f"generator of {cell.name} made a cell named {top.name}")
    lib = gdstk.Library(LIB_NAME, unit=1e-6, precision=1e-9)
    lib.add(top)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out
