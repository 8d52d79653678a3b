"""What the independent bench needs of a Liberty file beyond OpenSTA's reading and
estrel.views.libread.figures (the plain numbers): the kinds of entries it holds, so that a
new kind without an independent check is noticed, Q's max_capacitance, and the points of
the setup and hold tables at which the bench tries them (read from each table's own
index_1 and index_2)."""
from __future__ import annotations

from pathlib import Path

from estrel.views.libread import LibTable, parse, table

# Entry kinds and what checks them (tests/test_independent_bench.py); a Liberty file with
# a kind outside this table fails the coverage test until the bench measures it.
CHECKED = {
    "timing:rising_edge:cell_rise": "clock-to-Q walk against OpenSTA's delay",
    "timing:rising_edge:cell_fall": "clock-to-Q walk against OpenSTA's delay",
    "timing:rising_edge:rise_transition": "Q slew of the walk against OpenSTA's slew",
    "timing:rising_edge:fall_transition": "Q slew of the walk against OpenSTA's slew",
    "timing:setup_rising:rise_constraint":
        "trials 5 ps inside and outside OpenSTA's setup, at the datasheet's point and "
        "at each of constraint_points",
    "timing:setup_rising:fall_constraint":
        "trials 5 ps inside and outside OpenSTA's setup, at the datasheet's point and "
        "at each of constraint_points",
    "timing:hold_rising:rise_constraint":
        "trials 5 ps inside and outside OpenSTA's hold, at the datasheet's point and "
        "at each of constraint_points",
    "timing:hold_rising:fall_constraint":
        "trials 5 ps inside and outside OpenSTA's hold, at the datasheet's point and "
        "at each of constraint_points",
    "pin:capacitance": "settled charge, worst state",
    "pin:rise_capacitance": "settled charge, worst state",
    "pin:fall_capacitance": "settled charge, worst state",
    "internal_power:CLK:rise_power": "worst clock-only cycle, CLK-rise part",
    "internal_power:CLK:fall_power": "worst clock-only cycle, CLK-fall part",
    "internal_power:Q:rise_power": "worst toggling Q-rise cycle less C VDD^2 and the clock-only cycle",
    "internal_power:Q:fall_power": "worst toggling Q-fall cycle less the clock-only cycle",
    "pin:max_capacitance": "the walk drives it: clock-to-Q and slew at the largest CLK slew and it",
    "pin:max_transition": "a limit: the largest slew the tables hold",
    "cell:area": "GDS prBoundary",
}


def max_capacitance(path: Path, cell: str, pin: str = "Q") -> float:
    """The pin's max_capacitance (F; the file's pf)."""
    c = next(c for c in parse(path).get_groups("cell") if _name(c.args[0]) == cell)
    p = next(p for p in c.get_groups("pin") if _name(p.args[0]) == pin)
    return float(p["max_capacitance"]) * 1e-12


def _name(v) -> str:
    return str(v).strip('"')


def entry_kinds(path: Path) -> set[str]:
    """The kinds of figures the file's cells carry, named as in :data:`CHECKED`."""
    kinds = set()
    for c in parse(path).get_groups("cell"):
        if c["area"] is not None:
            kinds.add("cell:area")
        for attr in c.attributes:
            if "leakage" in attr.name:
                kinds.add(f"cell:{attr.name}")
        for g in c.groups:
            if g.group_name == "leakage_power":
                kinds.add("cell:leakage_power")
        for pin in c.get_groups("pin"):
            pname = _name(pin.args[0])
            for attr in pin.attributes:
                if "capacitance" in attr.name or attr.name.startswith("max_") or \
                        attr.name.startswith("min_"):
                    kinds.add(f"pin:{attr.name}")
            for t in pin.get_groups("timing"):
                tt = _name(t["timing_type"] or "combinational")
                for g in t.groups:
                    kinds.add(f"timing:{tt}:{g.group_name}")
            for ip in pin.get_groups("internal_power"):
                role = "CLK" if pname == "CLK" else "Q" if pname == "Q" else "input"
                for g in ip.groups:
                    kinds.add(f"internal_power:{role}:{g.group_name}")
    return kinds


# A setup/hold table's axes, as OpenSTA reads them: index_1 the CLK slew, index_2 the data's
CONSTRAINT_AXES = ("related_pin_transition", "constrained_pin_transition")
CONSTRAINT_KINDS = {"setup_rising": "setup", "hold_rising": "hold"}
CONSTRAINT_EDGES = {"rise_constraint": "rise", "fall_constraint": "fall"}


def constraint_tables(path: Path, cell: str) -> dict[tuple[str, str, str], LibTable]:
    """Every setup and hold table of ``cell``: (pin, "setup"|"hold", D's "rise"|"fall") ->
    its table, indices in ns.  A file without such a table, a table without both indices or
    with values that do not fill them, or one whose template does not put the CLK slew on
    index_1 and the data slew on index_2, is an error (the points tried are read from it)."""
    lib = parse(path)
    axes = {_name(t.args[0]): (_name(t["variable_1"]), _name(t["variable_2"]))
            for t in lib.get_groups("lu_table_template")}
    c = next((c for c in lib.get_groups("cell") if _name(c.args[0]) == cell), None)
    if c is None:
        raise ValueError(f"{path}: no cell {cell}")
    out = {}
    for pin in c.get_groups("pin"):
        for t in pin.get_groups("timing"):
            kind = CONSTRAINT_KINDS.get(_name(t["timing_type"] or ""))
            if kind is None:
                continue
            for g in t.groups:
                edge = CONSTRAINT_EDGES.get(g.group_name)
                if edge is None:
                    continue
                what = f"{path}: {cell} {_name(pin.args[0])} {kind} {edge}"
                if axes.get(_name(g.args[0])) != CONSTRAINT_AXES:
                    raise ValueError(f"{what}: template {_name(g.args[0])} has axes "
                                     f"{axes.get(_name(g.args[0]))}, want {CONSTRAINT_AXES}")
                tab = table(g)
                if not tab.index_1 or not tab.index_2 or len(tab.values) != len(tab.index_1) \
                        or any(len(row) != len(tab.index_2) for row in tab.values):
                    raise ValueError(f"{what}: indices {tab.index_1} x {tab.index_2} and "
                                     f"values {tab.values} do not make a table")
                out[(_name(pin.args[0]), kind, edge)] = tab
    if not out:
        raise ValueError(f"{path}: {cell} has no setup or hold table")
    return out


def grid_points(n1: int, n2: int) -> list[tuple[int, int]]:
    """The (CLK slew index, data slew index) points a table of n1 x n2 is tried at: the first
    point (the datasheet's) and the anti-diagonal from (first CLK slew, largest data slew) to
    (largest CLK slew, first data slew), so every CLK slew and every data slew of the table
    is tried once at least (3 x 3: (0, 0), (0, 2), (1, 1), (2, 0))."""
    n = max(n1, n2)
    diagonal = [(round(k * (n1 - 1) / (n - 1)), n2 - 1 - round(k * (n2 - 1) / (n - 1)))
                for k in range(n)] if n > 1 else []
    return list(dict.fromkeys([(0, 0), *diagonal]))


def constraint_points(path: Path, cell: str) -> list[tuple[float, float]]:
    """(CLK slew, data slew) in s at which every setup and hold table of ``cell`` is
    compared with the independent bench: :func:`grid_points` of each table, read from its own
    index_1 and index_2; the union over the tables, in the order first met."""
    out: dict[tuple[float, float], None] = {}
    for tab in constraint_tables(path, cell).values():
        for i, j in grid_points(len(tab.index_1), len(tab.index_2)):
            out[(tab.index_1[i] * 1e-9, tab.index_2[j] * 1e-9)] = None
    return list(out)
