"""DRC sign-off with the kit's own decks: Magic (drc(full)) and KLayout (sky130A_mr.drc).

Both are needed: KLayout's deck has no licon.9 / tap / latch-up rules, Magic's is the
kit's reference for those.  Check a cell placed between taps (see :mod:`.harness`), not
alone: a lone cell always shows LU.2 / LU.3 / nwell.4.

Each function takes a GDS file and a top cell, works in its own folder (script, log and
report stay there) and returns a :class:`DrcResult`.  A tool that does not finish raises
:class:`estrel.run.ToolError`; it never yields a clean result.
"""
from __future__ import annotations

import math
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from ..kit import klayout_deck
from ..run import ToolError, run
from ._magic import gds_read_lines, load_top_lines, run_magic, tagged


class Marker(NamedTuple):
    """One error marker of a tool: its rule and its bounding box in um (top cell
    coordinates); a marker the tool gave no geometry has NaN for its box (it counts, but
    cannot be placed)."""
    rule: str
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def placed(self) -> bool:
        return not any(math.isnan(v) for v in (self.x0, self.y0, self.x1, self.y1))


@dataclass(frozen=True)
class DrcResult:
    tool: str                    # "magic" or "klayout"
    gds: Path
    top: str
    total: int                   # the tool's own error count
    by_rule: dict[str, int] = field(default_factory=dict)  # rule/category -> markers
    report: Path | None = None   # log (Magic) or .lyrdb (KLayout)
    # every marker with its place (Magic: each error box of the flattened top; KLayout:
    # each item at each placement of the cell it was reported in), so that a layout holding
    # several placements can be judged placement by placement
    markers: tuple[Marker, ...] = ()

    @property
    def clean(self) -> bool:
        return self.total == 0 and not any(self.by_rule.values())

    def summary(self) -> str:
        rules = ", ".join(f"{k}: {v}" for k, v in sorted(self.by_rule.items()))
        return f"{self.tool} DRC {self.top}: {self.total} errors" + (f" ({rules})" if rules else "")


def magic_drc(gds: Path, top: str, workdir: Path) -> DrcResult:
    """Magic DRC, style drc(full), of `top` in `gds` (flattened first).

    The top cell is flattened into a scratch cell before checking.  Magic checks hierarchy
    incrementally and keeps a subcell's context-free errors (e.g. its latch-up errors when
    seen alone) in the subcell; flattening gives one plain list for the placed layout.

    ``total`` is ``drc list count total``; ``by_rule`` counts the error boxes per rule text
    of ``drc listall why`` (Magic may split one error into several boxes, so the two
    figures can differ; both are zero exactly when the layout is clean).
    """
    workdir = Path(workdir).resolve()
    script = "\n".join([
        *gds_read_lines(gds),
        *load_top_lines(top),
        "flatten -nolabels estrel_drc_flat",
        "load estrel_drc_flat",
        "select top cell",
        "drc style drc(full)",
        "drc check",
        "drc catchup",
        "puts \"ESTREL_TOTAL [drc list count total]\"",
        "puts \"ESTREL_SCALE [cif scale out]\"",
        "foreach {msg boxes} [drc listall why] {",
        "    puts \"ESTREL_RULE [llength $boxes]\\t$msg\"",
        "    foreach box $boxes {",
        "        puts \"ESTREL_BOX [join $box { }]\\t$msg\"",
        "    }",
        "}",
        "puts ESTREL_DONE",
    ])
    proc = run_magic(script, workdir, "magic_drc")
    log = workdir / "magic_drc.log"
    if tagged(proc.stdout, "ERROR"):
        raise ToolError(f"magic DRC: {gds} has no cell {top}; see {log}")
    totals = tagged(proc.stdout, "TOTAL")
    if not totals or not totals[0].strip().isdigit():
        raise ToolError(f"magic DRC: no count in {log}")
    by_rule: Counter[str] = Counter()
    for line in tagged(proc.stdout, "RULE"):
        n, _, msg = line.partition("\t")
        by_rule[msg.strip()] += int(n)
    markers = _magic_markers(proc.stdout, log)
    if Counter(m.rule for m in markers) != by_rule:
        raise ToolError(f"magic DRC: the error boxes in {log} do not add up to the counts per rule")
    return DrcResult("magic", Path(gds).resolve(), top, int(totals[0]), dict(by_rule), log,
                     markers)


def _magic_markers(stdout: str, log: Path) -> tuple[Marker, ...]:
    """The boxes of ``drc listall why`` in um: Magic gives them in its internal units, which
    ``cif scale out`` (um per internal unit) converts.  A box that does not read as four
    numbers, or boxes without the scale, are an error, never left out."""
    boxes = tagged(stdout, "BOX")
    if not boxes:
        return ()
    scale = tagged(stdout, "SCALE")
    try:
        um = float(scale[0])
    except (IndexError, ValueError):
        raise ToolError(f"magic DRC: no unit scale in {log}") from None
    if not um > 0:
        raise ToolError(f"magic DRC: unit scale {um} in {log}")
    markers = []
    for line in boxes:
        coords, _, msg = line.partition("\t")
        try:
            x0, y0, x1, y1 = (float(v) * um for v in coords.split())
        except ValueError:
            raise ToolError(f"magic DRC: unreadable error box {coords!r} in {log}") from None
        markers.append(Marker(msg.strip(), x0, y0, x1, y1))
    return tuple(markers)


def klayout_drc(gds: Path, top: str, workdir: Path, threads: int = 1) -> DrcResult:
    """KLayout DRC with the kit deck sky130A_mr.drc (feol, beol and offgrid checks on).

    The report database is read with :mod:`klayout.rdb`; ``by_rule`` counts items per
    category, ``total`` is the number of items.  The deck's default is 4 threads; this
    runs it with `threads` (1 by default, the machine is shared).
    """
    import klayout.db as db
    import klayout.rdb as rdb

    deck = klayout_deck()  # kit first: an unknown kit says nokit
    gds = Path(gds).resolve()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if not gds.is_file():
        raise FileNotFoundError(gds)
    ly = db.Layout()
    ly.read(str(gds))
    if ly.cell(top) is None:  # the deck would silently check nothing
        raise ToolError(f"klayout DRC: {gds} has no cell {top}")
    report = workdir / "klayout_drc.lyrdb"
    report.unlink(missing_ok=True)
    run(["klayout", "-b", "-r", deck,
         "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
         "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={threads}"],
        workdir, "klayout_drc.log")
    if not report.is_file():
        raise ToolError(f"klayout DRC wrote no report; see {workdir / 'klayout_drc.log'}")
    db_ = rdb.ReportDatabase("")
    try:
        db_.load(str(report))       # an empty or cut-short report does not load
    except RuntimeError as exc:
        raise ToolError(f"klayout DRC: unreadable report {report}: {exc}") from exc
    # a report of another cell, or one in which the deck defined no rule, checked nothing here
    if db_.top_cell_name != top:
        raise ToolError(f"klayout DRC: report {report} is of cell {db_.top_cell_name!r}, not {top}")
    if not any(True for _ in db_.each_category()):
        raise ToolError(f"klayout DRC: report {report} holds no rule category; see "
                        f"{workdir / 'klayout_drc.log'}")
    by_rule: Counter[str] = Counter()
    total = 0
    markers = []
    placements = _instance_transforms(ly, top)
    for item in db_.each_item():
        cat = db_.category_by_id(item.category_id())
        rule = cat.name() if cat else "?"
        by_rule[rule] += 1
        total += 1
        cell = db_.cell_by_id(item.cell_id())
        markers += _klayout_markers(rule, item, placements.get(cell.name() if cell else None, []))
    return DrcResult("klayout", gds, top, total, dict(by_rule), report, tuple(markers))


def _instance_transforms(ly, top: str) -> dict:
    """{cell name: every transformation (um) that places it in ``top``}, ``top`` itself by
    the identity.  The deck runs in deep (hierarchical) mode and reports an error that lies
    within one cell once, in that cell's coordinates: it stands for every placement."""
    import klayout.db as db
    out = {top: [db.DCplxTrans()]}
    it = ly.cell(top).begin_instances_rec()
    while not it.at_end():
        t = it.trans() * it.inst_trans()
        out.setdefault(it.inst_cell().name, []).append(db.DCplxTrans(
            t.mag, t.angle, t.is_mirror(), db.DVector(t.disp.x * ly.dbu, t.disp.y * ly.dbu)))
        it.next()
    return out


def _klayout_markers(rule: str, item, placements) -> list[Marker]:
    """An item's places: the bounding box (um) of its geometry values at each placement of
    the cell it was reported in.  An item without geometry, or in a cell ``top`` does not
    place, keeps its rule with a NaN box (it still counts; a judge that needs its place
    fails)."""
    import klayout.db as db
    box = db.DBox()
    for value in item.each_value():
        for kind in ("box", "polygon", "edge_pair", "edge", "path", "text"):
            if getattr(value, f"is_{kind}")():
                shape = getattr(value, kind)()
                box += shape.bbox() if kind != "text" else db.DBox(shape.position(), shape.position())
                break
    if box.empty() or not placements:
        return [Marker(rule, *(math.nan,) * 4)]
    return [Marker(rule, b.left, b.bottom, b.right, b.top)
            for b in (box.transformed(t) for t in placements)]
