"""Every committed view against what its source gives now.

CI regenerates the whole library from source into a staging folder
(``estrel.build.build_library(commit=False)``: GDS, CDL, LEF, pictures, extraction,
characterization, Liberty, Verilog, the style's figures, datasheets, the library files) and
compares each file a build would commit with the committed one, in both directions: every
staged file must be committed and every committed file in ``cells/<cell>/`` and ``lib/`` must
come out of the build; ``cells/`` holds a folder for each library cell and for nothing else.

How each kind of file is compared (:data:`COMPARATORS`):

* ``.cdl``, ``.lef``: equal, byte for byte (pure functions of the circuit and the GDS);
* ``.lib``: every group and attribute (:func:`estrel.views.libcheck.liberty_differences`):
  strings equal, timing tables within 1 % or 0.5 ps, other numbers within 1 %;
* ``.v`` and ``.md``: the text equal with the numbers taken out, and each number within
  :func:`number_tolerance`: a number written without a decimal point (counts such as
  "0 of 240", bisection margins on a fixed grid, sizes) equal; others within 1 % or one unit
  of their last printed digit, and within 0.5 ps where the number is a time in ps (a
  datasheet row whose unit is ps) or in ns (a Verilog specify number), as the Liberty;
* ``.png``: the same size and at most :data:`PICTURE_PIXELS` of the pixels different
  (:func:`picture_differences`); a layout picture is a pure function of the GDS and comes
  out pixel for pixel equal, a delay plot is drawn from figures compared above.
"""
from __future__ import annotations

import re
from pathlib import Path
from typing import Callable, Mapping

REL_TOL = 0.01
PS_FLOOR = 0.5            # ps: a datasheet time
NS_FLOOR = 0.0005         # ns: a Verilog specify number, as the Liberty's 0.5 ps
# Largest fraction of a picture's pixels that may differ: a line of the delay plot moved by
# a figure within its 1 % tolerance moves a few hundred pixels of 300 000; a missing
# label, curve or cell region changes thousands.
PICTURE_PIXELS = 0.002

_NUMBER = re.compile(r"(?<![\w.])-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?(?![\w.])")


def number_tolerance(text: str, floor: float) -> float:
    """How far a regenerated number may lie from the committed ``text``: 0 for a number
    without a decimal point, else max(1 %, one unit of the last printed digit, floor)."""
    if "." not in text and "e" not in text.lower():
        return 0.0
    mant = text.lower().split("e")[0]
    digits = len(mant.split(".")[1]) if "." in mant else 0
    exp = int(text.lower().split("e")[1]) if "e" in text.lower() else 0
    unit = 10.0 ** (exp - digits)
    return max(REL_TOL * abs(float(text)), unit, floor)


def _datasheet_floor(line: str) -> float:
    cells = [c.strip() for c in line.strip().strip("|").split("|")]
    return PS_FLOOR if line.lstrip().startswith("|") and len(cells) > 2 and cells[1] == "ps" else 0.0


def _verilog_floor(line: str) -> float:
    return NS_FLOOR if ("$setuphold" in line or "=>" in line) else 0.0


def text_differences(committed: Path, regenerated: Path,
                     floor: Callable[[str], float] = lambda line: 0.0) -> list[str]:
    """Line by line: the words equal, the numbers within :func:`number_tolerance`."""
    return line_differences(Path(committed).read_text().splitlines(),
                            Path(regenerated).read_text().splitlines(),
                            Path(committed).name, floor)


def line_differences(a: list[str], b: list[str], name: str,
                     floor: Callable[[str], float] = lambda line: 0.0) -> list[str]:
    """:func:`text_differences` of two texts' lines (``a`` committed, ``b`` regenerated),
    ``name`` the file's name in the messages."""
    if len(a) != len(b):
        return [f"{name}: {len(a)} lines committed, {len(b)} regenerated"]
    out = []
    for k, (la, lb) in enumerate(zip(a, b), 1):
        if _NUMBER.sub("#", la) != _NUMBER.sub("#", lb):
            out.append(f"{name}:{k}: committed {la.strip()!r}, regenerated {lb.strip()!r}")
            continue
        for x, y in zip(_NUMBER.findall(la), _NUMBER.findall(lb)):
            if abs(float(x) - float(y)) > number_tolerance(y, floor(lb)) + 1e-12:
                out.append(f"{name}:{k}: committed {x}, regenerated {y} in {lb.strip()!r}")
    return out


def exact_differences(committed: Path, regenerated: Path) -> list[str]:
    if Path(committed).read_bytes() == Path(regenerated).read_bytes():
        return []
    a = Path(committed).read_text().splitlines()
    b = Path(regenerated).read_text().splitlines()
    first = next((k for k, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
    return [f"{Path(committed).name}: differs from line {first + 1} on"]


def picture_differences(committed: Path, regenerated: Path,
                        max_fraction: float = PICTURE_PIXELS) -> list[str]:
    """Decoded pixels compared: same size, at most ``max_fraction`` of them different."""
    import matplotlib.image as mpimg
    import numpy as np
    a, b = mpimg.imread(committed), mpimg.imread(regenerated)
    name = Path(committed).name
    if a.shape != b.shape:
        return [f"{name}: {a.shape} pixels committed, {b.shape} regenerated"]
    diff = np.any(np.abs(a.astype(float) - b.astype(float)) > 1.5 / 255, axis=-1)
    frac = float(diff.mean())
    if frac > max_fraction:
        return [f"{name}: {frac:.2%} of the pixels differ (at most {max_fraction:.2%})"]
    return []


def liberty_file_differences(committed: Path, regenerated: Path) -> list[str]:
    from estrel.views.libcheck import liberty_differences
    return liberty_differences(committed, regenerated)


COMPARATORS: Mapping[str, Callable[[Path, Path], list[str]]] = {
    ".cdl": exact_differences,
    ".lef": exact_differences,
    ".lib": liberty_file_differences,
    ".v": lambda a, b: text_differences(a, b, _verilog_floor),
    ".md": lambda a, b: text_differences(a, b, _datasheet_floor),
    ".png": picture_differences,
}


def committed_files(folder: Path) -> set[str]:
    return {f.name for f in Path(folder).iterdir() if f.is_file()} if Path(folder).is_dir() else set()


def staged_files(folder: Path) -> set[str]:
    """What a build commits from a staging folder (its characterization JSON stays)."""
    return {n for n in committed_files(folder) if not n.endswith(".char.json")}


def folder_differences(committed: Path, staged: Path) -> list[str]:
    """Both directions: each staged file committed and equal, no committed file the build
    does not make."""
    have, want = committed_files(committed), staged_files(staged)
    out = [f"{committed.name}/{n}: made by the build, not committed" for n in sorted(want - have)]
    out += [f"{committed.name}/{n}: committed, not made by the build" for n in sorted(have - want)]
    for n in sorted(have & want):
        cmp = COMPARATORS.get(Path(n).suffix)
        if cmp is None:
            out.append(f"{committed.name}/{n}: no comparison for {Path(n).suffix} files")
            continue
        out += [f"{committed.name}/{d}" for d in cmp(committed / n, staged / n)]
    return out


def library_differences(cells_root: Path, lib_root: Path, stages: Mapping[str, Path]) -> list[str]:
    """Every committed view of the library (``cells_root/<cell>/`` and ``lib_root``) against
    a regeneration (``stages``: {cell: staging folder, "lib": the library's, "reports": the
    cost report's, which is a report of the run and no view})."""
    out = []
    names = set(stages) - {"lib", "reports"}
    extra = {d.name for d in Path(cells_root).iterdir() if d.is_dir()} - names
    out += [f"cells/{n}: committed folder of no library cell" for n in sorted(extra)]
    for n in sorted(names):
        out += folder_differences(Path(cells_root) / n, stages[n])
    if "lib" not in stages:
        out.append("no regenerated lib/: only a build of the whole library makes it")
    else:
        out += folder_differences(Path(lib_root), stages["lib"])
    return out
