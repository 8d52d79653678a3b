"""A datasheet's figures table as the independent bench reads it: {figure: {column: text}},
and a printed number with the half unit of its last digit (what printing may have moved it)."""
from __future__ import annotations

import re
from pathlib import Path


def table(path: Path) -> tuple[list[str], dict[str, dict[str, str]], dict[str, str]]:
    """(column names, {figure: {column: text}}, {figure: unit}) of the table headed
    ``| Figure | Unit |``."""
    lines = Path(path).read_text().splitlines()
    head = next(i for i, l in enumerate(lines) if l.startswith("| Figure | Unit |"))
    cols = [c.strip() for c in lines[head].strip().strip("|").split("|")][2:]
    rows: dict[str, dict[str, str]] = {}
    units: dict[str, str] = {}
    for line in lines[head + 2:]:
        if not line.startswith("|"):
            break
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        rows[cells[0]] = dict(zip(cols, cells[2:]))
        units[cells[0]] = cells[1]
    return cols, rows, units


def number(text: str) -> tuple[float, float] | None:
    """(value, half a unit of its last printed digit) of a plain number, None otherwise."""
    if not re.fullmatch(r"-?\d+(?:\.\d+)?", text.strip()):
        return None
    digits = len(text.split(".")[1]) if "." in text else 0
    return float(text), 0.5 * 10.0 ** -digits
