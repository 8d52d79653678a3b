"""Build the library (``python -m estrel.build library``) and the block (``... block``,
which also writes reports/block.md when the block is clean).

Every view is first written into a staging folder under build/; only when every view of
every cell has been made do the committed views (cells/<cell>/, lib/) get replaced. A bad
input (a corrupt GDS, a missing tool, a weight vector that is no threshold function)
therefore stops the build with an error and leaves the committed views as they were.

Datasheets compare a cell with every other library cell of its function, so they are written
once every cell of the build is characterized, and a build of chosen cells (``--cell``) also
builds the cells of the same function.  The library views (lib/) hold every cell: only a build
of the whole library writes them.
"""
from __future__ import annotations

import argparse
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk

from estrel import BUILD, CELLS, LIB, LIB_NAME, REPO
from estrel.cells import Cell, library
from estrel.layout.gds import write_gds

GDS_DIR = BUILD / "gds"
STAGING = BUILD / "staging"
# transients and CPU-s by figure of the last whole-library build (estrel.views.cost)
COST_REPORT = REPO / "reports" / "characterization_cost.md"
CORNER_TT = ("tt", 27.0, "estrel_tt_027C_1v80")


def log(msg: str) -> None:
    print(f"[{time.strftime('%H:%M:%S')}] {msg}", flush=True)


def read_gds_checked(gds: Path, top: str) -> None:
    """A GDS we are about to derive views from must load and hold the named cell."""
    try:
        lib = gdstk.read_gds(str(gds))
    except Exception as exc:            # gdstk raises plain RuntimeError on garbage
        raise ValueError(f"corrupt GDS {gds}: {exc}") from exc
    if top not in {c.name for c in lib.cells}:
        raise ValueError(f"GDS {gds} has no cell {top}")


def geometry_views(cell: Cell, stage: Path, gds: Path) -> None:
    """CDL (from the circuit), LEF (from the GDS) and the layout picture."""
    from estrel.circuits.netlist import to_cdl
    from estrel.views.lef import cell_lef
    from estrel.views.picture import layout_png

    read_gds_checked(gds, cell.name)
    (stage / f"{cell.name}.cdl").write_text(to_cdl(cell.circuit))
    (stage / f"{cell.name}.lef").write_text(cell_lef(gds, cell.circuit, cell.width))
    layout_png(gds, cell.name, stage / "layout.png")


def timing_views(cell: Cell, stage: Path, gds: Path, check_committed: bool = False
                 ) -> tuple[tuple, str]:
    """Extraction, characterization at tt 27 C, Liberty and Verilog; returns the style's
    datasheet rows and sections (the datasheet waits for every cell of the build)."""
    from estrel.signoff.characterize_cell import characterize_cell_views
    return characterize_cell_views(cell, stage, gds, check_committed)


def with_same_function(cells: list[Cell], everything: list[Cell]) -> list[Cell]:
    """``cells`` and, after them, the cells of ``everything`` that share a function (weights
    and threshold) with one of them: a datasheet needs their figures."""
    names = {c.name for c in cells}
    functions = {(c.weights, c.threshold) for c in cells}
    return [*cells, *(c for c in everything
                      if c.name not in names and (c.weights, c.threshold) in functions)]


def build_library(cells: list[Cell] | None = None, with_timing: bool = True,
                  staging: Path = STAGING, commit: bool = True,
                  check_committed: bool = False) -> dict[str, Path]:
    """Every view of ``cells`` (default: the library) staged under ``staging``
    (``<cell>/`` per cell, ``lib/`` for a whole-library build, ``gds/``), then, with
    ``commit``, copied into cells/ and lib/.  ``commit=False`` is CI's regeneration: the
    views a build would commit, made from source, for comparison with the committed ones;
    with ``check_committed`` each committed setup/hold value is checked by its bracket
    instead of searched (every other figure measured again).  A whole-library build with
    timing also writes the cost report (``reports/`` in the staging folder, then
    reports/).  Returns {cell name: its staging folder, "lib": the library's (whole builds
    only), "reports": the report's folder (whole builds with timing)}."""
    if check_committed and commit:
        raise ValueError("a check of the committed views commits nothing (commit=False)")
    from estrel.views.lef import library_lef, macro_lef

    gds_dir = GDS_DIR if staging == STAGING else staging / "gds"
    everything = library()
    cells = cells or everything
    if with_timing:
        more = with_same_function(cells, everything)[len(cells):]
        if more:
            log(f"also building {', '.join(c.name for c in more)}: same function, datasheet columns")
            cells = [*cells, *more]
    whole = {c.name for c in cells} == {c.name for c in everything}
    t0 = time.time()
    extra: dict[str, tuple] = {}
    sections: dict[str, str] = {}
    gds_of = {}
    for cell in cells:
        stage = staging / cell.name
        if stage.exists():
            shutil.rmtree(stage)
        stage.mkdir(parents=True)
        gds_of[cell.name] = write_gds(cell, gds_dir / f"{cell.name}.gds")
        log(f"{cell.name}: GDS {gds_of[cell.name]}")
        geometry_views(cell, stage, gds_of[cell.name])
        log(f"{cell.name}: CDL, LEF, picture")
    if with_timing:
        # cells (and the kit pair of the datasheets) characterized side by side, one worker
        # per core; each worker's ngspice runs one thread
        from estrel.signoff.characterize_cell import reference_tt, write_datasheets

        def timed(cell: Cell):
            out = timing_views(cell, staging / cell.name, gds_of[cell.name], check_committed)
            log(f"{cell.name}: extracted, characterized, Liberty/Verilog")
            return out
        with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
            ref = pool.submit(reference_tt)
            futures = {c.name: pool.submit(timed, c) for c in cells}
            for name, fut in futures.items():
                extra[name], sections[name] = fut.result()
            ref_char = ref.result()
        write_datasheets(cells, {c.name: staging / c.name for c in cells}, extra, sections)
        log(f"datasheets of {len(cells)} cell(s)")
    lib_stage = staging / "lib"
    if lib_stage.exists():
        shutil.rmtree(lib_stage)
    if whole:
        lib_stage.mkdir(parents=True)
        (lib_stage / f"{LIB_NAME}.lef").write_text(
            library_lef([macro_lef(gds_dir / f"{c.name}.gds", c.circuit, c.width) for c in cells]))
    if whole and with_timing:
        from estrel.signoff.characterize import CellChar
        from estrel.signoff.characterize_cell import char_path, write_cell_liberty
        from estrel.views.verilog import library_verilog
        chars = [CellChar.from_json(char_path(staging / c.name, c)) for c in cells]
        write_cell_liberty(chars, cells, lib_stage / f"{CORNER_TT[2]}.lib")
        (lib_stage / f"{LIB_NAME}.v").write_text(
            library_verilog([staging / c.name / f"{c.name}.v" for c in cells]))
    report_stage = staging / "reports"
    if report_stage.exists():
        shutil.rmtree(report_stage)
    if whole and with_timing:
        from estrel.signoff.characterize import CellChar
        from estrel.signoff.characterize_cell import char_path
        from estrel.views.cost import run_line, write_cost_report
        # the run named by the build's own arguments (a test may call it from pytest)
        command = ["python -m estrel.build library", *(["--no-commit"] if not commit else []),
                   *(["--check-committed"] if check_committed else [])]
        write_cost_report([*(CellChar.from_json(char_path(staging / c.name, c)) for c in cells),
                           ref_char], report_stage / COST_REPORT.name, run_line(command),
                          title="Check of the committed views: cost" if check_committed else
                          "Characterization cost")
    stages = ({c.name: staging / c.name for c in cells} | ({"lib": lib_stage} if whole else {})
              | ({"reports": report_stage} if whole and with_timing else {}))
    if not commit:
        log(f"library: {len(cells)} cell(s) staged in {staging} in {time.time() - t0:.0f} s "
            "(nothing committed)")
        return stages
    # every cell staged: now replace the committed views
    for cell in cells:
        dest = CELLS / cell.name
        dest.mkdir(parents=True, exist_ok=True)
        for f in sorted((staging / cell.name).iterdir()):
            if f.is_file() and not f.name.endswith(".char.json"):
                shutil.copy2(f, dest / f.name)
    if whole:
        LIB.mkdir(exist_ok=True)
        for f in sorted(lib_stage.iterdir()):
            shutil.copy2(f, LIB / f.name)
    else:
        log("lib/ kept as it was: only a build of the whole library writes the library views")
    if whole and with_timing:
        COST_REPORT.parent.mkdir(exist_ok=True)
        shutil.copy2(report_stage / COST_REPORT.name, COST_REPORT)
    log(f"library: {len(cells)} cell(s) in {time.time() - t0:.0f} s")
    return stages


def build_block(workdir: Path = BUILD / "block", report: Path | None = None):
    """The block flow in ``workdir``; when the block is clean, its report (reports/block.md,
    or ``report``) staged in ``workdir`` and then copied over the committed one, naming this
    run.  A block that is not clean, or a report that cannot be made, leaves the committed
    report as it was.  Returns the flow's result."""
    from estrel.block import flow
    from estrel.block.report import BLOCK_REPORT, COMMAND, block_report
    from estrel.views.cost import run_line
    report = Path(report or BLOCK_REPORT)
    res = flow.run_block(workdir)
    log(res.summary())
    if not res.clean:
        raise RuntimeError(f"block is not clean; see {res.workdir} ({report} kept as it was)")
    staged = Path(res.workdir) / "report" / report.name
    staged.parent.mkdir(parents=True, exist_ok=True)
    staged.write_text(block_report(res, run_line([COMMAND])))
    report.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy2(staged, report)
    log(f"block report {report}")
    return res


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m estrel.build", description=__doc__)
    ap.add_argument("what", choices=("library", "block", "geometry"))
    ap.add_argument("--cell", action="append", help="only this cell (repeatable)")
    ap.add_argument("--staging", type=Path, default=STAGING,
                    help="folder the views are staged in (default build/staging)")
    ap.add_argument("--no-commit", action="store_true",
                    help="stage the views only; cells/ and lib/ stay as they are (CI's rebuild)")
    ap.add_argument("--check-committed", action="store_true",
                    help="with --no-commit: check each committed setup/hold value by its "
                         "bracket instead of searching it (CI's check of the committed views)")
    a = ap.parse_args(argv)
    try:
        unknown = sorted(set(a.cell or ()) - {c.name for c in library()})
        if unknown:
            raise KeyError(f"no cell {', '.join(unknown)} in the library")
        cells = [c for c in library() if not a.cell or c.name in a.cell]
        if a.check_committed and not a.no_commit:
            raise ValueError("--check-committed needs --no-commit: a check commits nothing")
        if a.what == "library":
            build_library(cells, staging=a.staging, commit=not a.no_commit,
                          check_committed=a.check_committed)
        elif a.what == "geometry":
            build_library(cells, with_timing=False, staging=a.staging, commit=not a.no_commit)
        else:
            build_block()
    except Exception as exc:
        print(f"estrel.build: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
