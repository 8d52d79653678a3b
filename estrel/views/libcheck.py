"""Liberty files checked whole: every attribute and group, the registered function of every
cell, and the library file against the cells' files.

The number-only comparison (estrel.views.libread.figures) lets a changed next_state, timing
sense or unit through; these checks walk the whole liberty-parser tree instead:

* :func:`liberty_differences`: two Liberty files (committed against regenerated) group by
  group and attribute by attribute; strings exactly, numbers within the characterization's
  tolerance;
* :func:`function_faults`: each cell's ff, clock pin, output function and next_state against
  the cell's threshold function in estrel.cells, on every input vector;
* :func:`library_file_faults`: the library Liberty holds exactly the cells of the per-cell
  files, equal to them, under the same library-level attributes.

Each returns a list of messages (empty = clean); a message names its place as a path,
``library(L)/cell(C)/pin(P)/timing[k]/attribute``.  Comments and layout are not compared:
liberty-parser's lexer drops them.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from itertools import product
from pathlib import Path
from typing import Iterable, Sequence

import sympy
from liberty.arrays import strings_to_array
from liberty.boolean_functions import parse_boolean_function
from liberty.types import (ArithExpression, EscapedString, Group, NameBitSelection,
                           WithUnit)

from .libread import parse

# Tables whose values are times (a delay, a slew or a constraint): the absolute floor applies
TIME_TABLES = frozenset({"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                         "rise_constraint", "fall_constraint"})
# Complex attributes holding quoted rows of numbers
INDEX_ARRAYS = frozenset({"index_1", "index_2", "index_3"})
VALUE_ARRAY = "values"
INDEX_ABS_TOL = 1e-9
# Slack for a number that went through float formatting on both sides
FLOAT_SLACK = 1e-12
# Groups that hold a cell's sequential behaviour besides its ff
OTHER_SEQUENTIAL = ("latch", "ff_bank", "latch_bank", "statetable")
_TIME_UNIT_NS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


@dataclass(frozen=True)
class _Tolerance:
    """How far numbers of the first file may lie from those of the second (``b``)."""
    rel: float              # of |b|, for every number inside a cell
    time_abs: float         # floor for time-table values, in the file's time unit
    slack: float            # float formatting
    index_abs: float        # table indices (index_1, index_2)

    def allowed(self, b: float, kind: str) -> float:
        if kind == "index":
            return self.index_abs
        if kind == "library":       # set by the flow, not measured: equal
            return self.slack
        tol = self.rel * abs(b)
        if kind == "time":
            tol = max(tol, self.time_abs)
        return tol + self.slack


EXACT = _Tolerance(rel=0.0, time_abs=0.0, slack=0.0, index_abs=0.0)


@dataclass
class _Walk:
    """One comparison: the two sides' names (for messages), the tolerance, the findings."""
    names: tuple[str, str]
    tol: _Tolerance
    out: list[str]

    def only(self, path: str, side: int) -> None:
        self.out.append(f"{path}: only in {self.names[side]}")

    def differ(self, path: str, a, b, note: str = "") -> None:
        self.out.append(f"{path}: {self.names[0]} {a}, {self.names[1]} {b}{note}")


# ----------------------------------------------------------------------------- values
def _text(v) -> str | None:
    """The text of a string-like value (quoted or bare alike: quoting is syntax), None for a
    number or a list."""
    if isinstance(v, EscapedString):
        return v.value
    if isinstance(v, str):
        return v
    if isinstance(v, (NameBitSelection, WithUnit)):
        return str(v)
    if isinstance(v, ArithExpression):
        return v.value
    return None


def _is_number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def _show(v) -> str:
    t = _text(v)
    return f'"{t}"' if t is not None else repr(v)


def _compare_scalar(w: _Walk, path: str, a, b, kind: str) -> None:
    if _is_number(a) and _is_number(b):
        allowed = w.tol.allowed(b, kind)
        if not abs(a - b) <= allowed:      # so written: a NaN is reported, never passed
            w.differ(path, a, b, f" (allowed {allowed:.3g})")
        return
    ta, tb = _text(a), _text(b)
    if ta is None or tb is None or type(a) is WithUnit or type(b) is WithUnit:
        # a number against a string, or a value with a unit: compared as written
        if (type(a), _show(a)) != (type(b), _show(b)):
            w.differ(path, _show(a), _show(b))
        return
    if ta != tb:
        w.differ(path, _show(a), _show(b))


def _array(rows: list) -> list[list[float]]:
    """Rows of numbers from a complex attribute's quoted rows, read by liberty-parser."""
    texts = [_text(r) for r in rows]
    if any(t is None for t in texts):
        raise ValueError(f"not quoted rows of numbers: {rows!r}")
    # numpy's reader takes an empty field for -1: refuse it rather than compare a made-up number
    if any(not f.strip() for t in texts for f in t.replace("\\\n", "").split(",")):
        raise ValueError(f"an empty field in {texts!r}")
    return strings_to_array(texts).tolist()


def _compare_array(w: _Walk, path: str, a: list, b: list, kind: str) -> None:
    try:
        xa, xb = _array(a), _array(b)
    except ValueError as exc:
        w.out.append(f"{path}: unreadable table: {exc}")
        return
    if [len(r) for r in xa] != [len(r) for r in xb]:
        w.differ(path, f"{len(xa)}x{[len(r) for r in xa]}", f"{len(xb)}x{[len(r) for r in xb]}",
                 " (shape)")
        return
    flat = len(xa) == 1
    for i, (ra, rb) in enumerate(zip(xa, xb)):
        for j, (x, y) in enumerate(zip(ra, rb)):
            _compare_scalar(w, f"{path}[{j}]" if flat else f"{path}[{i}][{j}]", x, y, kind)


def _compare_attribute(w: _Walk, path: str, name: str, a, b, group: str, in_cell: bool) -> None:
    number_kind = "cell" if in_cell else "library"
    if isinstance(a, list) and isinstance(b, list):
        if name in INDEX_ARRAYS:
            _compare_array(w, path, a, b, "index")
        elif name == VALUE_ARRAY:
            _compare_array(w, path, a, b, "time" if group in TIME_TABLES else number_kind)
        elif len(a) != len(b):
            w.differ(path, [_show(x) for x in a], [_show(x) for x in b])
        else:
            for k, (x, y) in enumerate(zip(a, b)):
                _compare_scalar(w, f"{path} argument {k + 1}", x, y, number_kind)
    elif isinstance(a, list) or isinstance(b, list):
        shown = [[_show(x) for x in v] if isinstance(v, list) else _show(v) for v in (a, b)]
        w.differ(path, *shown, " (simple against complex attribute)")
    else:
        _compare_scalar(w, path, a, b, number_kind)


# ----------------------------------------------------------------------------- groups
def _keyed(items: list, key) -> dict[tuple, object]:
    """Items by (key, position among the items with that key): unnamed siblings such as the
    timing () groups of a pin are told apart by their order, so a changed timing_type shows
    as that group's attribute differing, never as the group matched to another one."""
    count: dict = {}
    out: dict[tuple, object] = {}
    for it in items:
        k = key(it)
        out[(k, count.get(k, 0))] = it
        count[k] = count.get(k, 0) + 1
    return out


def _group_key(g: Group) -> tuple:
    return (g.group_name, tuple(_text(x) if _text(x) is not None else repr(x) for x in g.args))


def _group_label(key: tuple, n: int) -> str:
    (name, args), k = key
    head = f"{name}({', '.join(args)})" if args else name
    return f"{head}[{k}]" if (n > 1 or not args) else head


def _labels(*sides: dict) -> dict[tuple, str]:
    """A path element for every group key of the given sides: name(args), with the
    position among same-named siblings where there are several (or no args)."""
    most: dict = {}
    for side in sides:
        per: dict = {}
        for gk, _k in side:
            per[gk] = per.get(gk, 0) + 1
        for gk, n in per.items():
            most[gk] = max(most.get(gk, 0), n)
    return {key: _group_label(key, most[key[0]]) for side in sides for key in side}


def _union(ka: dict, kb: dict) -> list:
    return list(ka) + [k for k in kb if k not in ka]


def _compare_attributes(w: _Walk, a: Group, b: Group, path: str, in_cell: bool) -> None:
    ka = _keyed(a.attributes, lambda x: x.name)
    kb = _keyed(b.attributes, lambda x: x.name)
    for key in _union(ka, kb):
        name, k = key
        many = max(len(a.get_attributes(name)), len(b.get_attributes(name))) > 1
        p = f"{path}/{name}[{k}]" if many else f"{path}/{name}"
        if key not in kb:
            w.only(p, 0)
        elif key not in ka:
            w.only(p, 1)
        else:
            _compare_attribute(w, p, name, ka[key].value, kb[key].value, a.group_name, in_cell)
    da, db = {str(d) for d in a.defines}, {str(d) for d in b.defines}
    for d in sorted(da - db):
        w.only(f"{path}/{d}", 0)
    for d in sorted(db - da):
        w.only(f"{path}/{d}", 1)


def _compare_group(w: _Walk, a: Group, b: Group, path: str, in_cell: bool) -> None:
    """Attributes and subgroups of two groups, recursively."""
    _compare_attributes(w, a, b, path, in_cell)
    ka = _keyed(a.groups, _group_key)
    kb = _keyed(b.groups, _group_key)
    labels = _labels(ka, kb)
    for key in _union(ka, kb):
        p = f"{path}/{labels[key]}"
        if key not in kb:
            w.only(p, 0)
        elif key not in ka:
            w.only(p, 1)
        else:
            ga, gb = ka[key], kb[key]
            _compare_group(w, ga, gb, p, in_cell or ga.group_name == "cell")


def _time_unit_ns(lib: Group) -> float | None:
    m = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([munpf]?s)\s*", _text(lib.get("time_unit")) or "")
    return float(m.group(1)) * _TIME_UNIT_NS[m.group(2)] if m else None


def _read(path: Path) -> tuple[Group | None, str | None]:
    try:
        return parse(Path(path)), None
    except Exception as exc:            # liberty-parser raises its own and Python errors
        return None, f"{path}: unreadable Liberty: {exc}"


def _root_label(g: Group) -> str:
    return _group_label((_group_key(g), 0), 1)


def liberty_differences(committed: Path, regenerated: Path, rel_tol: float = 0.01,
                        time_abs_tol_ns: float = 0.0005) -> list[str]:
    """Every difference between two Liberty files, walked whole.

    Strings (units, directions, clocked_on, next_state, function, timing_type, timing_sense,
    related_pin, template variables, pg types ...) must be equal.  Numbers of a cell: the
    values of time tables (cell_rise, cell_fall, rise/fall_transition, rise/fall_constraint)
    within max(rel_tol * |regenerated|, time_abs_tol_ns), every other number of a cell
    (capacitances, power, area, max_capacitance ...) within rel_tol * |regenerated|; table
    indices within 1e-9; numbers outside cells (units, thresholds, operating conditions,
    voltage map) are set by the flow and must be equal.  Groups are matched by name and
    arguments, unnamed siblings (timing (), internal_power ()) by their order.  A group or
    attribute on one side only is a difference.
    """
    a, fault_a = _read(committed)
    b, fault_b = _read(regenerated)
    if fault_a or fault_b:
        return [f for f in (fault_a, fault_b) if f]
    out: list[str] = []
    unit = _time_unit_ns(b)
    if unit is None:
        out.append(f"{regenerated}: time_unit {_show(b.get('time_unit'))} is no time unit")
        unit = 1.0
    tol = _Tolerance(rel=rel_tol, time_abs=time_abs_tol_ns / unit, slack=FLOAT_SLACK,
                     index_abs=INDEX_ABS_TOL)
    w = _Walk(("committed", "regenerated"), tol, out)
    if _group_key(a) != _group_key(b):
        w.differ("library", _root_label(a), _root_label(b))
    _compare_group(w, a, b, _root_label(b), in_cell=False)
    return out


# ----------------------------------------------------------------------------- functions
def _expr(text: str | None, where: str, faults: list[str]):
    """A Liberty boolean expression as a sympy formula (liberty-parser's grammar), or None
    with a fault."""
    if text is None:
        faults.append(f"{where}: missing")
        return None
    try:
        return parse_boolean_function(text)
    except Exception as exc:            # lark's parse errors
        first_line = str(exc).splitlines()[0] if str(exc) else type(exc).__name__
        faults.append(f"{where}: {text!r} is no Liberty boolean expression: {first_line}")
        return None


def _single(g: Group, name: str, where: str, faults: list[str]):
    """The value of an attribute given at most once (None when absent); given twice is a
    fault, and neither value is taken."""
    values = g.get_attributes(name)
    if len(values) > 1:
        faults.append(f"{where}/{name}: given {len(values)} times")
        return None
    return values[0] if values else None


def _cell_function_faults(g: Group, cell) -> list[str]:
    at = f"cell({cell.name})"
    faults: list[str] = []
    ffs = g.get_groups("ff")
    if len(ffs) != 1:
        return [f"{at}: {len(ffs)} ff groups, a registered threshold cell has one"]
    for kind in OTHER_SEQUENTIAL:
        if g.get_groups(kind):
            faults.append(f"{at}: has a {kind} group besides its ff")
    ff = ffs[0]
    if not ff.args:
        return faults + [f"{at}/ff: no state variables"]
    state = _text(ff.args[0])
    fat = f"{at}/ff({', '.join(_text(x) or repr(x) for x in ff.args)})"

    pins = {_text(p.args[0]): p for p in g.get_groups("pin") if p.args}
    direction = {n: _text(_single(p, "direction", f"{at}/pin({n})", faults))
                 for n, p in pins.items()}
    clocks = [n for n, p in pins.items()
              if _text(_single(p, "clock", f"{at}/pin({n})", faults)) == "true"]
    inputs = {n for n, d in direction.items() if d == "input"} - set(clocks)
    outputs = [n for n, d in direction.items() if d == "output"]

    if len(clocks) != 1:
        faults.append(f"{at}: clock pins {clocks}, a registered cell has one")
    if inputs != set(cell.inputs):
        faults.append(f"{at}: data input pins {sorted(inputs)}, the cell's function has "
                      f"{list(cell.inputs)}")
    clocked_on_text = _text(_single(ff, "clocked_on", fat, faults))
    clocked_on = _expr(clocked_on_text, f"{fat}/clocked_on", faults)
    if clocked_on is not None and len(clocks) == 1 and clocked_on != sympy.Symbol(clocks[0]):
        faults.append(f"{fat}/clocked_on: {clocked_on_text!r}, the clock pin is {clocks[0]} "
                      "(registered on its rising edge)")
    if not outputs:
        faults.append(f"{at}: no output pin")
    for name in outputs:
        where = f"{at}/pin({name})"
        fn_text = _text(_single(pins[name], "function", where, faults))
        fn = _expr(fn_text, f"{where}/function", faults)
        if fn is not None and fn != sympy.Symbol(state):
            faults.append(f"{where}/function: {fn_text!r}, the ff's state is {state}")

    ns_text = _text(_single(ff, "next_state", fat, faults))
    ns = _expr(ns_text, f"{fat}/next_state", faults)
    if ns is None:
        return faults
    stray = sorted(str(s) for s in ns.free_symbols if str(s) not in cell.inputs)
    if stray:
        return faults + [f"{fat}/next_state: {ns_text!r} reads {stray}, not inputs of "
                         f"{cell.fn} over {list(cell.inputs)}"]
    wrong = []
    for bits in product((0, 1), repeat=len(cell.inputs)):
        got = ns.xreplace({sympy.Symbol(p): sympy.true if b else sympy.false
                           for p, b in zip(cell.inputs, bits)})
        if int(bool(got)) != cell.fn(*bits):
            wrong.append(" ".join(f"{p}={b}" for p, b in zip(cell.inputs, bits)))
    if wrong:
        faults.append(f"{fat}/next_state: {ns_text!r} differs from {cell.fn} on {len(wrong)} "
                      f"of {2 ** len(cell.inputs)} input vectors, e.g. {'; '.join(wrong[:3])}")
    return faults


def function_faults(lib: Path, cells: Iterable) -> list[str]:
    """The registered function of every cell of a Liberty against the library table.

    ``cells``: estrel.cells.Cell objects, the cells the file must hold (e.g. library()).
    Each must be in the Liberty once, with no cell beside them; each cell group has exactly
    one ff, clocked_on names the one input with ``clock : true``, every output's function is
    the ff's first state variable, its data inputs are the cell's inputs, and next_state
    gives ``cell.fn(*bits)`` on every one of the 2^n input vectors.  Expressions are read by
    liberty-parser's boolean grammar (!x, x', & * and juxtaposition, | +, ^, parentheses,
    0/1).
    """
    tree, fault = _read(lib)
    if fault:
        return [fault]
    table = {c.name: c for c in cells}
    groups = tree.get_groups("cell")
    names = [_text(g.args[0]) if g.args else None for g in groups]
    faults = [f"cell({n}): appears {names.count(n)} times" for n in sorted(
        {n for n in names if names.count(n) > 1}, key=str)]
    faults += [f"cell({n}): in the Liberty, not in the library table" for n in names
               if n not in table]
    faults += [f"cell({n}): in the library table, not in {Path(lib).name}" for n in table
               if n not in names]
    for g, n in zip(groups, names):
        if n in table:
            faults += _cell_function_faults(g, table[n])
    return faults


# ----------------------------------------------------------------------------- library file
def library_file_faults(library_lib: Path, cell_libs: Sequence[Path]) -> list[str]:
    """The library Liberty against the per-cell Liberty files it is made of.

    It holds exactly the cells of ``cell_libs`` (no extra cell, none missing, none twice),
    each cell group equal to the cell file's with no tolerance; its library-level attributes
    equal each cell file's, every other library-level group of a cell file (operating
    conditions, the templates its cells use) is in the library and equal, and the library
    has no such group that no cell file has.
    """
    lib, fault = _read(library_lib)
    if fault:
        return [fault]
    faults: list[str] = []
    files: list[tuple[Path, Group]] = []
    for p in cell_libs:
        tree, fault = _read(p)
        if fault:
            faults.append(fault)
        else:
            files.append((Path(p), tree))

    def cells_of(g: Group) -> list[tuple[str, Group]]:
        return [(_text(c.args[0]) if c.args else "", c) for c in g.get_groups("cell")]

    in_lib = cells_of(lib)
    lib_names = [n for n, _ in in_lib]
    faults += [f"{Path(library_lib).name}: cell({n}) appears {lib_names.count(n)} times"
               for n in sorted({n for n in lib_names if lib_names.count(n) > 1})]
    source: dict[str, tuple[Path, Group]] = {}
    for path, tree in files:
        for n, c in cells_of(tree):
            if n in source:
                faults.append(f"cell({n}): in {source[n][0].name} and in {path.name}")
            source.setdefault(n, (path, c))
    faults += [f"cell({n}): in {Path(library_lib).name}, in no cell file" for n in lib_names
               if n not in source]
    faults += [f"cell({n}): in {source[n][0].name}, not in {Path(library_lib).name}"
               for n in source if n not in lib_names]

    root = _root_label(lib)
    for n, c in in_lib:
        if n in source:
            path, fc = source[n]
            w = _Walk(("library", path.name), EXACT, faults)
            _compare_group(w, c, fc, f"{root}/cell({n})", in_cell=True)

    # library level: attributes both ways, groups of each cell file present in the library
    ka = _keyed([g for g in lib.groups if g.group_name != "cell"], _group_key)
    seen: set[tuple] = set()
    for path, tree in files:
        w = _Walk(("library", path.name), EXACT, faults)
        if _group_key(lib) != _group_key(tree):
            w.differ("library", _root_label(lib), _root_label(tree))
        _compare_attributes(w, lib, tree, root, in_cell=False)
        kb = _keyed([g for g in tree.groups if g.group_name != "cell"], _group_key)
        labels = _labels(ka, kb)
        for key, g in kb.items():
            p = f"{root}/{labels[key]}"
            if key not in ka:
                w.only(p, 1)
            else:
                seen.add(key)
                _compare_group(w, ka[key], g, p, in_cell=False)
    labels = _labels(ka)
    for key in ka:
        if key not in seen:
            faults.append(f"{root}/{labels[key]}: in {Path(library_lib).name}, in no "
                          "cell file")
    return faults
