"""What the independent bench needs of a Liberty file beyond OpenSTA's reading and
estrel.views.libread.figures (the plain numbers): the kinds of entries it holds, so that a
new kind without an independent check is noticed, and Q's max_capacitance."""
from __future__ import annotations

from pathlib import Path

from estrel.views.libread import parse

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
