"""From a cell's GDS to its timing views: extraction with parasitic capacitance, ngspice
characterization at tt 27 C, Liberty, Verilog model and, once every cell of a build is
characterized, the datasheets.

A datasheet sets beside the cell every other cell of the build with the same function and
the kit's sky130_fd_sc_hd__maj3_1 driving sky130_fd_sc_hd__dfxtp_1, all characterized on the
same bench (estrel.signoff.sim.reference_dut for the kit pair).  A style adds its own rows
and sections through :data:`DATASHEET_HOOKS`.
"""
from __future__ import annotations

import dataclasses
import json
from dataclasses import asdict
from pathlib import Path
from typing import Callable, Mapping, Sequence

from estrel import BUILD, CELLS
from estrel.cells import MAJ3, Cell
from estrel.signoff.characterize import CellChar, CharConfig, Committed, characterize
from estrel.signoff.sim import Dut, extracted_dut, reference_dut
from estrel.tech import template as T
from estrel.views.datasheet import ExtraRow

TT = ("tt", 27.0)
LIBRARY_TT = "estrel_tt_027C_1v80"
REFERENCE_JSON = BUILD / "char" / "reference" / "ref_tt_27.json"
# The kit pair has no Liberty of ours: its datasheet column gives setup and hold at the
# first table point only, so only that point is measured (the rest as the cells').
REFERENCE_CONFIG = dataclasses.replace(
    CharConfig(), constraint_clk_slews=CharConfig().constraint_clk_slews[:1],
    data_slews=CharConfig().data_slews[:1])

# Datasheet additions of a style, keyed by Cell.style: called once the cell is characterized
# with (cell, its extracted DUT, its staging folder) and returning rows for the figures table
# and markdown sections, e.g. a sense-amplifier cell's sense-node swing and tie margin.  A row
# is (figure, unit, values): values by column header ({cell name or REF: text}, a missing
# column shows a dash) or one text per column in the datasheet's column order.  Files the hook
# writes into the staging folder are committed with the cell's views.
DatasheetHook = Callable[[Cell, Dut, Path], tuple[Sequence[ExtraRow], str]]
DATASHEET_HOOKS: dict[str, DatasheetHook] = {}


def _register_hooks() -> None:
    from estrel.signoff import pulsed_latch, sense_amp
    DATASHEET_HOOKS["sa"] = sense_amp.datasheet_hook
    DATASHEET_HOOKS["pl"] = pulsed_latch.datasheet_hook


_register_hooks()


def char_path(stage: Path, cell: Cell) -> Path:
    return stage / f"{cell.name}__{LIBRARY_TT}.char.json"


def liberty_path(stage: Path, cell: Cell) -> Path:
    return stage / f"{cell.name}__{LIBRARY_TT}.lib"


def committed_liberty(cell: Cell) -> Path:
    return liberty_path(CELLS / cell.name, cell)


def committed_constraints(cell: Cell, liberty: Path | None = None) -> Committed:
    """The setup/hold tables of the cell's committed Liberty (s), for the check of committed
    views: (pin, kind, edge) -> values[i][j].  An error when the file or a table is missing,
    or a table's indices are not the characterizer's."""
    from estrel.views.libread import figures
    liberty = Path(liberty or committed_liberty(cell))
    if not liberty.is_file():
        raise FileNotFoundError(f"{cell.name}: no committed Liberty {liberty} to check")
    figs = figures(liberty)
    cfg = CharConfig()
    out: Committed = {}
    for pin in cell.inputs:
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                key = (cell.name, pin, "CLK", f"{kind}_rising", f"{edge}_constraint")
                if key not in figs:
                    raise KeyError(f"{liberty}: no {kind} {edge} table of {pin}")
                t = figs[key]
                want = [[round(x * 1e9, 6) for x in cfg.constraint_clk_slews],
                        [round(x * 1e9, 6) for x in cfg.data_slews]]
                if [[round(x, 6) for x in t.index_1], [round(x, 6) for x in t.index_2]] != want:
                    raise ValueError(f"{liberty}: {kind} {edge} of {pin} has indices "
                                     f"{t.index_1} x {t.index_2}, the characterizer {want}")
                out[(pin, kind, edge)] = [[v * 1e-9 for v in row] for row in t.values]
    return out


def characterize_tt(cell: Cell, gds: Path, folder: Path | None = None) -> CellChar:
    return characterize_dut_tt(cell, extracted_dut(cell, gds), folder)


def characterize_dut_tt(cell: Cell, dut: Dut, folder: Path | None = None,
                        committed: Committed | None = None) -> CellChar:
    """The cell's figures at tt 27 C: setup/hold searched and then checked by their
    bracket (the check's cost recorded), or with ``committed`` those values checked."""
    return characterize(dut, cell.fn, TT[0], (TT[1],), folder=folder,
                        committed=None if committed is None else {TT[1]: committed},
                        check=committed is None)[0]


def reference_tt() -> CellChar:
    """The reference pair's figures at tt 27 C, through the majority function of the kit
    maj3_1 (cached in build/: kit cells do not change; redone when the bench configuration
    is not the one the cache was made with)."""
    if REFERENCE_JSON.is_file():
        ch = CellChar.from_json(REFERENCE_JSON)
        # compared as JSON holds it (tuples come back as lists)
        if ch.config == json.loads(json.dumps(asdict(REFERENCE_CONFIG))):
            return ch
    ch = characterize(reference_dut(), MAJ3, TT[0], (TT[1],), cfg=REFERENCE_CONFIG, check=True)[0]
    ch.to_json(REFERENCE_JSON)
    return ch


def write_cell_liberty(chars: list[CellChar], cells: list[Cell], out: Path) -> Path:
    from estrel.views.liberty import sta_check, write_liberty
    write_liberty(out, chars, {c.name: round(c.width * T.HEIGHT, 4) for c in cells}, library=LIBRARY_TT,
                  next_state={c.name: c.verilog_expr for c in cells})
    problems = sta_check(out, BUILD / "sta_check" / out.stem)
    if problems:
        raise RuntimeError(f"OpenSTA complains about {out}: {problems[:3]}")
    return out


def characterize_cell_views(cell: Cell, stage: Path, gds: Path, check_committed: bool = False
                            ) -> tuple[Sequence[ExtraRow], str]:
    """Characterization (JSON in the staging folder), Liberty and Verilog of one cell; returns
    its style's datasheet rows and sections (empty when the style has no hook).  The datasheet
    itself waits for every cell of the build (:func:`write_datasheets`).  ``check_committed``:
    the committed setup/hold values are checked by their bracket instead of searched (CI's
    check of the committed views)."""
    from estrel.views.verilog import cell_verilog
    committed = committed_constraints(cell) if check_committed else None
    dut = extracted_dut(cell, gds)
    ch = characterize_dut_tt(cell, dut, committed=committed)
    ch.to_json(char_path(stage, cell))
    lib = write_cell_liberty([ch], [cell], liberty_path(stage, cell))
    (stage / f"{cell.name}.v").write_text(cell_verilog(cell, lib))
    hook = DATASHEET_HOOKS.get(cell.style)
    if hook is None:
        return (), ""
    rows, sections = hook(cell, dut, stage)
    return tuple(rows), sections


def same_function(cell: Cell, cells: Sequence[Cell]) -> list[Cell]:
    """The other cells of ``cells`` with the function of ``cell`` (same weights and
    threshold), in the order of ``cells``."""
    return [c for c in cells if c.name != cell.name
            and (c.weights, c.threshold) == (cell.weights, cell.threshold)]


def write_datasheets(cells: Sequence[Cell], stages: Mapping[str, Path],
                     extra: Mapping[str, Sequence[ExtraRow]] | None = None,
                     sections: Mapping[str, str] | None = None) -> list[Path]:
    """The datasheet of every cell of a build, each in its staging folder (``stages[name]``,
    which holds the cell's characterization JSON): columns the cell, the other cells of
    ``cells`` with its function, and the kit reference pair.  ``extra`` / ``sections``: rows
    and markdown sections per cell name (a style's hook output)."""
    from estrel.views.datasheet import cell_column, reference_column, write_datasheet
    extra, sections = extra or {}, sections or {}
    chars = {c.name: CellChar.from_json(char_path(stages[c.name], c)) for c in cells}
    ref = reference_column(reference_tt())
    out = []
    for cell in cells:
        cols = [cell_column(c, chars[c.name]) for c in (cell, *same_function(cell, cells))]
        out.append(write_datasheet(cell, [*cols, ref], stages[cell.name],
                                   extra.get(cell.name, ()), sections.get(cell.name, "")))
    return out
