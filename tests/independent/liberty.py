"""Numbers of a Liberty file as the independent bench compares them, read with liberty-parser
(not through estrel.views): pin capacitances, internal power, and the kinds of entries a
file holds (so that a new kind without an independent check is noticed)."""
from __future__ import annotations

from pathlib import Path

# Entry kinds and what checks them (tests/test_independent_bench.py); a Liberty file with
# a kind outside this table fails the coverage test until the bench measures it.
CHECKED = {
    "timing:rising_edge:cell_rise": "clock-to-Q walk against OpenSTA's delay",
    "timing:rising_edge:cell_fall": "clock-to-Q walk against OpenSTA's delay",
    "timing:rising_edge:rise_transition": "Q slew of the walk against OpenSTA's slew",
    "timing:rising_edge:fall_transition": "Q slew of the walk against OpenSTA's slew",
    "timing:setup_rising:rise_constraint": "trials 5 ps inside and outside OpenSTA's setup",
    "timing:setup_rising:fall_constraint": "trials 5 ps inside and outside OpenSTA's setup",
    "timing:hold_rising:rise_constraint": "trials 5 ps inside and outside OpenSTA's hold",
    "timing:hold_rising:fall_constraint": "trials 5 ps inside and outside OpenSTA's hold",
    "pin:capacitance": "settled charge, worst state",
    "pin:rise_capacitance": "settled charge, worst state",
    "pin:fall_capacitance": "settled charge, worst state",
    "internal_power:CLK:rise_power": "worst clock-only cycle, CLK-rise part",
    "internal_power:CLK:fall_power": "worst clock-only cycle, CLK-fall part",
    "internal_power:Q:rise_power": "worst toggling Q-rise cycle less C VDD^2 and the clock-only cycle",
    "internal_power:Q:fall_power": "worst toggling Q-fall cycle less the clock-only cycle",
    "pin:max_capacitance": "the walk drives it (its slew against the table's)",
    "pin:max_transition": "a limit: the largest slew the tables hold",
    "cell:area": "GDS prBoundary",
}


def _name(v) -> str:
    return str(v).strip('"')


def _parse(path: Path):
    from liberty.parser import parse_liberty
    return parse_liberty(Path(path).read_text())


def _cell(lib, cell: str):
    for c in lib.get_groups("cell"):
        if _name(c.args[0]) == cell:
            return c
    raise KeyError(f"no cell {cell}")


def pin_numbers(path: Path, cell: str) -> dict[str, dict[str, float]]:
    """pin -> {capacitance, rise_capacitance, fall_capacitance (F), max_capacitance (F),
    max_transition (s)} as far as the file gives them, in SI units (the file's pf and ns)."""
    c = _cell(_parse(path), cell)
    out = {}
    for pin in c.get_groups("pin"):
        d = {}
        for k, unit in (("capacitance", 1e-12), ("rise_capacitance", 1e-12),
                        ("fall_capacitance", 1e-12), ("max_capacitance", 1e-12),
                        ("max_transition", 1e-9)):
            if pin[k] is not None:
                d[k] = float(pin[k]) * unit
        out[_name(pin.args[0])] = d
    return out


def internal_power(path: Path, cell: str) -> dict[tuple[str, str], float]:
    """(pin, rise_power|fall_power) -> J per event (the file's scalar pJ)."""
    c = _cell(_parse(path), cell)
    out = {}
    for pin in c.get_groups("pin"):
        for ip in pin.get_groups("internal_power"):
            for g in ip.groups:
                vals = g.get_array("values")
                if vals.size != 1:
                    raise ValueError(f"{path}: {cell}/{_name(pin.args[0])} {g.group_name} is a "
                                     "table; the bench compares scalars")
                out[(_name(pin.args[0]), g.group_name)] = float(vals.flat[0]) * 1e-12
    return out


def area(path: Path, cell: str) -> float:
    return float(_cell(_parse(path), cell)["area"]) * 1e-12


def entry_kinds(path: Path) -> set[str]:
    """The kinds of figures the file's cells carry, named as in :data:`CHECKED`."""
    kinds = set()
    for c in _parse(path).get_groups("cell"):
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
