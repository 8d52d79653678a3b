"""Reading Liberty files back (our own and the kit's) with liberty-parser.

Every figure a check compares (committed against regenerated Liberty, Verilog specify
against Liberty, a re-simulated arc against its table) is read through these functions.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path


@dataclass(frozen=True)
class LibTable:
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]      # values[i][j]

    def at(self, i: int, j: int) -> float:
        return self.values[i][j]


def unquote(v) -> str:
    """A Liberty attribute's value without its quotes (liberty-parser keeps them)."""
    return str(v).strip('"')


@lru_cache(maxsize=16)
def _parse(path: str, mtime: float):
    from liberty.parser import parse_liberty
    return parse_liberty(Path(path).read_text())


def parse(path: Path):
    path = Path(path)
    return _parse(str(path.resolve()), path.stat().st_mtime)


def table(group) -> LibTable:
    """The index_1, index_2 and values of a table group (lu_table, a power table ...)."""
    def arr(name):
        try:
            return group.get_array(name)
        except Exception:
            return None
    vals = arr("values")
    i1, i2 = arr("index_1"), arr("index_2")
    return LibTable(tuple(float(x) for x in i1[0]) if i1 is not None else (),
                    tuple(float(x) for x in i2[0]) if i2 is not None else (),
                    tuple(tuple(float(x) for x in row) for row in vals))


def group_text(text: str, kind: str, name: str) -> str | None:
    """The text of the Liberty group ``kind ("name") { ... }`` (braces matched), or None.
    For one cell of a large file (the kit's tt Liberty is 12.8 MB): cut its text out, then
    parse only that, instead of parsing the whole file."""
    m = re.search(rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    if not m:
        return None
    depth, i = 1, m.end()
    while depth and i < len(text):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return text[m.start():i]


def parse_cell(text: str, name: str):
    """The parsed group of cell ``name`` of the Liberty ``text`` (only its text is parsed:
    :func:`group_text`), or None without the cell."""
    body = group_text(text, "cell", name)
    if body is None:
        return None
    from liberty.parser import parse_liberty
    return parse_liberty(f"library (cell) {{ {body} }}").get_groups("cell")[0]


def figures(path: Path) -> dict[tuple, LibTable]:
    """Every number of every cell, keyed for comparison:

    (cell, "area") ; (cell, pin, "capacitance"|"rise_capacitance"|"fall_capacitance") ;
    (cell, pin, related_pin, timing_type, table) for timing tables ;
    (cell, pin, related_pin, "internal_power", rise_power|fall_power) .
    Scalars are 1x1 tables.
    """
    lib = parse(path)
    out: dict[tuple, LibTable] = {}
    one = lambda v: LibTable((), (), ((float(v),),))
    for cell in lib.get_groups("cell"):
        cname = unquote(cell.args[0])
        out[(cname, "area")] = one(cell["area"])
        for pin in cell.get_groups("pin"):
            pname = unquote(pin.args[0])
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if pin[k] is not None:
                    out[(cname, pname, k)] = one(pin[k])
            for t in pin.get_groups("timing"):
                rel = unquote(t["related_pin"])
                tt = unquote(t["timing_type"] or "combinational")
                for g in t.groups:
                    out[(cname, pname, rel, tt, g.group_name)] = table(g)
            for p in pin.get_groups("internal_power"):
                rel = unquote(p["related_pin"] or "")
                for g in p.groups:
                    out[(cname, pname, rel, "internal_power", g.group_name)] = table(g)
    return out
