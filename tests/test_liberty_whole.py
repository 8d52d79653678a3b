"""Liberty files checked whole (estrel.views.libcheck), on the committed files and on damaged
copies of them; fast, no simulation.

* liberty_differences: a committed file equals itself (comments and layout aside); every
  planted fault (next_state, timing_sense, timing_type, time_unit, a table value or a
  capacitance just over 1 %, a time just over the 0.5 ps floor, related_pin, direction, an
  attribute removed, a group added) is reported by its path, and a number just inside its
  tolerance is not;
* function_faults: every committed cell registers its threshold function; a wrong
  next_state, clocked_on or output function, and a cell missing from either side, are
  faults; next_state in any Liberty syntax of the same function is no fault;
* library_file_faults: lib/ holds exactly the cells' files; a cell dropped, a cell added, one
  number changed (even well inside 1 %) and another time_unit are faults.
"""
from __future__ import annotations

import re
from itertools import product
from pathlib import Path

import pytest

from estrel import CELLS, LIB
from estrel.cells import library
from estrel.signoff.characterize_cell import LIBRARY_TT
from damage import (change_next_state, change_time_unit, change_timing_sense,
                                   copy_liberty_cell, drop_liberty_cell)
from estrel.views.libcheck import (TIME_TABLES, function_faults, liberty_differences,
                                   library_file_faults)
from estrel.views.libread import parse

CELL = {c.name: c for c in library()}
NAMES = list(CELL)
LIBRARY_FILE = LIB / f"{LIBRARY_TT}.lib"
REL = 0.01              # liberty_differences' defaults
FLOOR_NS = 0.0005


def committed_lib(name: str) -> Path:
    return CELLS / name / f"{name}__{LIBRARY_TT}.lib"


def all_cell_libs() -> list[Path]:
    return [committed_lib(n) for n in NAMES]


# ------------------------------------------------------------------------------ text edits
def edit(src: Path, out: Path, pattern: str, repl) -> Path:
    """``src`` with the first match of ``pattern`` replaced, written to ``out``."""
    text = src.read_text()
    new, n = re.subn(pattern, repl, text, count=1, flags=re.S)
    assert n == 1 and new != text, f"{pattern!r} changed nothing in {src}"
    out.write_text(new)
    return out


_TIME_VALUES = re.compile(rf"\b({'|'.join(TIME_TABLES)})\s*\([^)]*\)\s*\{{[^}}]*?\bvalues\s*\("
                          r"([^;]*);", re.S)
_NUMBER = re.compile(r"-?\d+\.\d+")


def time_values(text: str) -> list[tuple[int, int, float]]:
    """(start, end, value) of every number in the values of a time table."""
    out = []
    for m in _TIME_VALUES.finditer(text):
        for n in _NUMBER.finditer(m.group(2)):
            out.append((m.start(2) + n.start(), m.start(2) + n.end(), float(n.group(0))))
    return out


def set_number(src: Path, out: Path, at: tuple[int, int, float], new: float) -> Path:
    text = src.read_text()
    start, end, _old = at
    out.write_text(text[:start] + f"{new:.9f}" + text[end:])
    return out


def first_large_time(src: Path) -> tuple[int, int, float]:
    """A time value large enough that its 1 % exceeds the 0.5 ps floor (the 1 % decides)."""
    big = [v for v in time_values(src.read_text()) if REL * abs(v[2]) > 2 * FLOOR_NS]
    assert big, f"no time value above {2 * FLOOR_NS / REL} ns in {src}"
    return big[0]


def smallest_time(src: Path) -> tuple[int, int, float]:
    """The time value nearest zero: there the 0.5 ps floor, not the 1 %, decides."""
    v = min(time_values(src.read_text()), key=lambda v: abs(v[2]))
    assert REL * abs(v[2]) < 0.0004 - 1e-5, f"{v[2]} ns: 1 % of it is no smaller than 0.4 ps"
    return v


def first_capacitance(src: Path) -> tuple[int, int, float]:
    text = src.read_text()
    m = re.search(r"\bcapacitance\s*:\s*(-?\d+\.\d+)", text)
    assert m, f"no capacitance in {src}"
    return m.start(1), m.end(1), float(m.group(1))


def wrong_next_state(cell) -> str:
    """A Liberty expression over the cell's pins that is not its function (for A + B + C >= 2:
    "(A & B)")."""
    a, b = (cell.inputs + cell.inputs)[:2]
    candidates = [(f"({a} & {b})", lambda v: v[0] & v[1 % len(v)]),
                  (f"({a} | {b})", lambda v: v[0] | v[1 % len(v)]),
                  (f"!{a}", lambda v: 1 - v[0])]
    for text, fn in candidates:
        if any(fn(bits) != cell.fn(*bits) for bits in product((0, 1), repeat=len(cell.inputs))):
            return text
    raise AssertionError(f"{cell.name}: every candidate is its function")


def state_variables(lib: Path, name: str) -> list[str]:
    cell = next(g for g in parse(lib).get_groups("cell") if g.args[0].value == name)
    return [a.value for a in cell.get_group("ff").args]


# ------------------------------------------------------------------------------ liberty_differences
@pytest.mark.parametrize("name", NAMES)
def test_committed_liberty_equals_itself(name):
    assert liberty_differences(committed_lib(name), committed_lib(name)) == []


def test_library_liberty_equals_itself():
    assert liberty_differences(LIBRARY_FILE, LIBRARY_FILE) == []


@pytest.mark.parametrize("name", NAMES)
def test_comments_and_layout_are_not_compared(name, tmp_path):
    src = committed_lib(name)
    text = src.read_text()
    text = re.sub(r"^/\*.*?\*/\n", "", text, flags=re.S)           # header comment gone
    text = text.replace("{\n", "{ /* a reviewer's note */\n", 3)      # comments added
    text = re.sub(r"\n {4,}", "\n  ", text)                          # indentation changed
    out = tmp_path / "reflowed.lib"
    out.write_text(text)
    assert out.read_text() != src.read_text()
    assert liberty_differences(out, src) == []


def damage_next_state(name, src, out):
    return change_next_state(src, name, wrong_next_state(CELL[name]), out), "/next_state"


def damage_timing_sense(name, src, out):
    return change_timing_sense(src, out, "positive_unate"), "/timing_sense"


def damage_timing_type(name, src, out):
    """The first timing_type set to another one of the same file: a check that keyed timing
    groups by timing_type would match the group elsewhere and see nothing."""
    types = re.findall(r'timing_type\s*:\s*"([^"]*)"', src.read_text())
    other = next(t for t in types if t != types[0])
    return edit(src, out, r'(timing_type\s*:\s*)"[^"]*"', rf'\1"{other}"'), "/timing_type"


def damage_time_unit(name, src, out):
    return change_time_unit(src, out, "1ps"), "/time_unit"


def damage_table_value_over(name, src, out):
    v = first_large_time(src)
    return set_number(src, out, v, v[2] * (1 + REL * 1.1)), "/values["


def damage_capacitance_over(name, src, out):
    v = first_capacitance(src)
    return set_number(src, out, v, v[2] * (1 + REL * 1.1)), "/capacitance:"


def damage_time_over_floor(name, src, out):
    v = smallest_time(src)
    return set_number(src, out, v, v[2] + 0.0006), "/values["


def damage_table_value_under(name, src, out):
    v = first_large_time(src)
    return set_number(src, out, v, v[2] * (1 - REL * 1.1)), "/values["


def damage_capacitance_under(name, src, out):
    v = first_capacitance(src)
    return set_number(src, out, v, v[2] * (1 - REL * 1.1)), "/capacitance:"


def damage_time_under_floor(name, src, out):
    v = smallest_time(src)
    return set_number(src, out, v, v[2] - 0.0006), "/values["


def damage_related_pin(name, src, out):
    old = re.search(r'related_pin\s*:\s*"([^"]*)"', src.read_text()).group(1)
    new = next(p for p in CELL[name].inputs if p != old)
    return edit(src, out, r'(related_pin\s*:\s*)"[^"]*"', rf'\1"{new}"'), "/related_pin"


def damage_direction(name, src, out):
    old = re.search(r'direction\s*:\s*"([^"]*)"', src.read_text()).group(1)
    new = "output" if old == "input" else "input"
    return edit(src, out, r'(direction\s*:\s*)"[^"]*"', rf'\1"{new}"'), "/direction"


def damage_attribute_removed(name, src, out):
    return (edit(src, out, r"\n[ \t]*max_transition\s*:[^;]*;", ""),
            "/max_transition: only in regenerated")


def damage_group_added(name, src, out):
    extra = f"{CELL[name].inputs[0]}_extra"
    pin = f'pin ("{extra}") {{\n direction : "input";\n capacitance : 0.001;\n }}\n'
    return (edit(src, out, r'(\n[ \t]*pin\s*\()', "\n" + pin.replace("\\", r"\\") + r"\1"),
            f"/pin({extra}): only in committed")


OVER = [damage_next_state, damage_timing_sense, damage_timing_type, damage_time_unit,
        damage_table_value_over, damage_capacitance_over, damage_time_over_floor,
        damage_table_value_under, damage_capacitance_under, damage_time_under_floor,
        damage_related_pin, damage_direction, damage_attribute_removed, damage_group_added]


@pytest.mark.parametrize("damage", OVER, ids=[d.__name__.removeprefix("damage_") for d in OVER])
@pytest.mark.parametrize("name", NAMES)
def test_liberty_differences_reports_damage(name, damage, tmp_path):
    src = committed_lib(name)
    bad, where = damage(name, src, tmp_path / "damaged.lib")
    found = liberty_differences(bad, src)
    assert any(where in m for m in found), f"{where} not reported: {found}"


def inside_table_value(src, out):
    v = first_large_time(src)
    return set_number(src, out, v, v[2] * (1 + REL * 0.9))


def inside_capacitance(src, out):
    v = first_capacitance(src)
    return set_number(src, out, v, v[2] * (1 + REL * 0.9))


def inside_time_floor(src, out):
    return set_number(src, out, (v := smallest_time(src)), v[2] + 0.0004)


def inside_table_value_under(src, out):
    v = first_large_time(src)
    return set_number(src, out, v, v[2] * (1 - REL * 0.9))


def inside_capacitance_under(src, out):
    v = first_capacitance(src)
    return set_number(src, out, v, v[2] * (1 - REL * 0.9))


def inside_time_floor_under(src, out):
    return set_number(src, out, (v := smallest_time(src)), v[2] - 0.0004)


INSIDE = [inside_table_value, inside_capacitance, inside_time_floor,
          inside_table_value_under, inside_capacitance_under, inside_time_floor_under]


@pytest.mark.parametrize("move", INSIDE, ids=[m.__name__.removeprefix("inside_") for m in INSIDE])
@pytest.mark.parametrize("name", NAMES)
def test_liberty_differences_passes_numbers_inside_tolerance(name, move, tmp_path):
    src = committed_lib(name)
    moved = move(src, tmp_path / "moved.lib")
    assert moved.read_text() != src.read_text()
    assert liberty_differences(moved, src) == []


@pytest.mark.parametrize("name", NAMES)
def test_time_floor_is_what_passes_a_small_time(name, tmp_path):
    """The 0.4 ps move passes by the 0.5 ps floor alone: without the floor it is reported."""
    moved = inside_time_floor(committed_lib(name), tmp_path / "moved.lib")
    assert liberty_differences(moved, committed_lib(name), time_abs_tol_ns=0.0)


@pytest.mark.parametrize("name", NAMES)
def test_library_level_numbers_must_be_equal(name, tmp_path):
    """Outside the cells numbers are set by the flow, not measured: nom_voltage moved by
    0.5 % is reported although a cell's number may move by 1 %."""
    src = committed_lib(name)
    m = re.search(r"\bnom_voltage\s*:\s*([\d.]+)", src.read_text())
    bad = set_number(src, tmp_path / "nom_voltage.lib", (m.start(1), m.end(1), 0.0),
                     float(m.group(1)) * 1.005)
    found = liberty_differences(bad, src)
    assert any("/nom_voltage:" in m for m in found), found


@pytest.mark.parametrize("name", NAMES)
def test_unreadable_table_value_is_reported(name, tmp_path):
    v = first_large_time(committed_lib(name))
    text = committed_lib(name).read_text()
    bad = tmp_path / "nan.lib"
    bad.write_text(text[:v[0]] + "nan" + text[v[1]:])
    found = liberty_differences(bad, committed_lib(name))
    assert any("/values[" in m for m in found), found


# ------------------------------------------------------------------------------ function_faults
@pytest.mark.parametrize("name", NAMES)
def test_committed_cell_registers_its_function(name):
    assert function_faults(committed_lib(name), [CELL[name]]) == []


def test_committed_library_registers_every_function():
    assert function_faults(LIBRARY_FILE, library()) == []


def minterm_form(cell) -> str:
    """The function as a sum of its true minterms, written with | * and !."""
    ones = [b for b in product((0, 1), repeat=len(cell.inputs)) if cell.fn(*b)]
    return " | ".join("(" + " * ".join(p if x else f"!{p}" for p, x in zip(cell.inputs, b))
                      + ")" for b in ones)


def complement_form(cell) -> str:
    """The function as the complement of its false minterms, written with ! + ' and
    juxtaposition."""
    zeros = [b for b in product((0, 1), repeat=len(cell.inputs)) if not cell.fn(*b)]
    return "!(" + " + ".join("(" + " ".join(p if x else f"{p}'" for p, x in zip(cell.inputs, b))
                             + ")" for b in zeros) + ")"


@pytest.mark.parametrize("form", [minterm_form, complement_form], ids=["minterms", "complement"])
@pytest.mark.parametrize("name", NAMES)
def test_next_state_in_other_syntax_is_no_fault(name, form, tmp_path):
    expr = form(CELL[name])
    lib = change_next_state(committed_lib(name), name, expr, tmp_path / "rewritten.lib")
    assert function_faults(lib, [CELL[name]]) == []


@pytest.mark.parametrize("name", NAMES)
def test_function_faults_reports_wrong_next_state(name, tmp_path):
    lib = change_next_state(committed_lib(name), name, wrong_next_state(CELL[name]),
                            tmp_path / "next_state.lib")
    found = function_faults(lib, [CELL[name]])
    assert any("/next_state" in m and "input vectors" in m for m in found), found


@pytest.mark.parametrize("name", NAMES)
def test_function_faults_reports_unreadable_next_state(name, tmp_path):
    lib = change_next_state(committed_lib(name), name, f"({CELL[name].inputs[0]} & ",
                            tmp_path / "next_state.lib")
    found = function_faults(lib, [CELL[name]])
    assert any("no Liberty boolean expression" in m for m in found), found


@pytest.mark.parametrize("name", NAMES)
def test_function_faults_reports_changed_clocked_on(name, tmp_path):
    lib = edit(committed_lib(name), tmp_path / "clocked_on.lib", r'(clocked_on\s*:\s*)"[^"]*"',
               rf'\1"{CELL[name].inputs[0]}"')
    found = function_faults(lib, [CELL[name]])
    assert any("/clocked_on" in m for m in found), found


@pytest.mark.parametrize("name", NAMES)
def test_function_faults_reports_output_of_the_inverted_state(name, tmp_path):
    state, inverted = state_variables(committed_lib(name), name)[:2]
    lib = edit(committed_lib(name), tmp_path / "function.lib",
               rf'(function\s*:\s*)"{re.escape(state)}"', rf'\1"{inverted}"')
    found = function_faults(lib, [CELL[name]])
    assert any("/function" in m and inverted in m for m in found), found


@pytest.mark.parametrize("name", NAMES)
def test_function_faults_reports_cell_outside_the_table(name):
    others = [c for c in library() if c.name != name]
    found = function_faults(LIBRARY_FILE, others)
    assert f"cell({name}): in the Liberty, not in the library table" in found


@pytest.mark.parametrize("name", NAMES)
def test_function_faults_reports_table_cell_missing(name, tmp_path):
    lib = drop_liberty_cell(LIBRARY_FILE, name, tmp_path / "dropped.lib")
    found = function_faults(lib, library())
    assert any(m.startswith(f"cell({name}): in the library table, not in") for m in found), found


# ------------------------------------------------------------------------------ library file
def test_library_file_holds_the_cell_files():
    assert library_file_faults(LIBRARY_FILE, all_cell_libs()) == []


@pytest.mark.parametrize("name", NAMES)
def test_library_file_faults_reports_dropped_cell(name, tmp_path):
    lib = drop_liberty_cell(LIBRARY_FILE, name, tmp_path / LIBRARY_FILE.name)
    found = library_file_faults(lib, all_cell_libs())
    assert any(m.startswith(f"cell({name}): in {committed_lib(name).name}, not in")
               for m in found), found


@pytest.mark.parametrize("name", NAMES)
def test_library_file_faults_reports_extra_cell(name, tmp_path):
    lib = copy_liberty_cell(LIBRARY_FILE, name, f"{name}_extra", tmp_path / LIBRARY_FILE.name)
    found = library_file_faults(lib, all_cell_libs())
    assert f"cell({name}_extra): in {LIBRARY_FILE.name}, in no cell file" in found


@pytest.mark.parametrize("name", NAMES)
def test_library_file_faults_reports_one_number_changed(name, tmp_path):
    """A capacitance moved by 0.1 %: inside the characterization tolerance, yet the library
    file must copy its cells' files exactly."""
    text = LIBRARY_FILE.read_text()
    cell_at = re.search(rf'cell\s*\(\s*"{re.escape(name)}"\s*\)', text).end()
    m = re.compile(r"\bcapacitance\s*:\s*(-?\d+\.\d+)").search(text, cell_at)
    lib = set_number(LIBRARY_FILE, tmp_path / LIBRARY_FILE.name,
                     (m.start(1), m.end(1), float(m.group(1))), float(m.group(1)) * 1.001)
    assert liberty_differences(lib, LIBRARY_FILE) == []
    found = library_file_faults(lib, all_cell_libs())
    assert any(m.startswith(f"library({LIBRARY_TT})/cell({name})/") and "/capacitance:" in m
               for m in found), found


def test_library_file_faults_reports_other_time_unit(tmp_path):
    lib = change_time_unit(LIBRARY_FILE, tmp_path / LIBRARY_FILE.name, "1ps")
    found = library_file_faults(lib, all_cell_libs())
    assert sum("/time_unit:" in m for m in found) == len(NAMES), found
