"""Stage 3: the committed timing and physical views against the sources, arc by arc.

(tests/test_committed_views.py compares every committed file with the regenerated library.)

* every LEF pin lies on the GDS shape of its net; a pin moved off its shape is caught;
* the committed Liberty equals the regenerated one in every group and attribute (numbers
  within 1 %, timing tables within 1 % or 0.5 ps); OpenSTA reads it; a halved delay is caught;
* the Verilog specify numbers equal the Liberty's;
* one arc re-simulates within 5 % or 2 ps of its table, whichever is larger.
"""
from __future__ import annotations

import re

import pytest

from conftest import workdir
from estrel import CELLS, LIB
from estrel.cells import SUPPLIES, library
from estrel.signoff.characterize import arc_resim
from estrel.signoff.characterize_cell import LIBRARY_TT
from estrel.signoff.sim import extracted_dut
from estrel.views.libcheck import liberty_differences
from estrel.views.libread import figures
from estrel.views.liberty import sta_check
from estrel.views.verilog import read_specify, specify_numbers

NAMES = [c.name for c in library()]


def committed_lib(name: str):
    return CELLS / name / f"{name}__{LIBRARY_TT}.lib"


# ------------------------------------------------------------------------------ LEF
def lef_pin_rects(lef_text: str, pin: str) -> list[tuple[str, tuple[float, ...]]]:
    m = re.search(rf"  PIN {pin}\n(.*?)  END {pin}\n", lef_text, re.S)
    assert m, f"no PIN {pin}"
    out, layer = [], None
    for line in m.group(1).splitlines():
        if (lm := re.match(r"\s*LAYER (\S+) ;", line)):
            layer = lm.group(1)
        if (rm := re.match(r"\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", line)):
            out.append((layer, tuple(float(x) for x in rm.groups())))
    return out


def pins_off_their_shapes(lef_text: str, cell, gds) -> list[str]:
    """Signal pins of a LEF whose rectangles are not covered by the net's li1 in the GDS; a
    signal pin the GDS draws no li1 for, or the LEF gives no rectangle, is one too (never
    skipped)."""
    import klayout.db as db
    from estrel.views.lef import pin_shapes
    drawn = pin_shapes(gds, cell.name)
    bad = []
    for pin in (p for p in cell.circuit.pins if p not in SUPPLIES):
        if not drawn.get(pin, {}).get("li1"):
            bad.append(f"{pin}: no li1 drawn for it in {gds}")
            continue
        li = db.Region([db.Box(*(round(v * 1000) for v in r)) for r in drawn[pin]["li1"]])
        rects = lef_pin_rects(lef_text, pin)
        if not rects:
            bad.append(f"{pin}: no RECT in the LEF")
        for layer, r in rects:
            box = db.Region(db.Box(*(round(v * 1000) for v in r)))
            if layer != "li1" or not (box - li).is_empty():
                bad.append(f"{pin} {layer} {r}")
    return bad


@pytest.mark.parametrize("name", NAMES)
def test_lef_pins_lie_on_their_shapes(name, rebuilt):
    cell, gds, _ = rebuilt[name]
    assert pins_off_their_shapes((CELLS / name / f"{name}.lef").read_text(), cell, gds) == []


@pytest.mark.parametrize("name", NAMES)
def test_lef_check_catches_moved_pin(name, rebuilt):
    from damage import move_lef_pin
    cell, gds, _ = rebuilt[name]
    bad = move_lef_pin(CELLS / name / f"{name}.lef", cell.inputs[0], 1.0,
                       workdir(name, "dmg_lef") / f"{name}.lef").read_text()
    assert bad != (CELLS / name / f"{name}.lef").read_text()
    assert pins_off_their_shapes(bad, cell, gds), "a pin moved off its shape went unnoticed"


# ------------------------------------------------------------------------------ Liberty
@pytest.fixture(scope="module")
def regenerated(regenerated_library):
    """The Liberty of every cell as the library regenerated from source has it."""
    return {name: regenerated_library[name] / committed_lib(name).name for name in NAMES}


@pytest.mark.parametrize("name", NAMES)
def test_committed_liberty_matches_regenerated(name, regenerated):
    assert liberty_differences(committed_lib(name), regenerated[name]) == []


def test_library_liberty_reads_clean_in_opensta():
    assert sta_check(LIB / f"{LIBRARY_TT}.lib", workdir("sta_lib")) == []


@pytest.mark.parametrize("name", NAMES)
def test_liberty_check_catches_halved_delay(name, regenerated):
    from damage import halve_delay
    bad = halve_delay(committed_lib(name), "cell_rise", workdir(name, "dmg_lib") / "half.lib")
    assert liberty_differences(bad, regenerated[name]), "a halved delay went unnoticed"


@pytest.mark.parametrize("name", NAMES)
def test_verilog_specify_equals_liberty(name):
    cell = next(c for c in library() if c.name == name)
    want = {k: round(v, 4) for k, v in specify_numbers(committed_lib(name), cell).items()}
    assert read_specify(CELLS / name / f"{name}.v") == want


# ------------------------------------------------------------------------------ one arc again
ARC = ("Q", "rising_edge", "cell_rise", 1, 1)       # CLK slew index 1, load index 1


ARC_REL, ARC_FLOOR_NS = 0.05, 0.002


def arc_within(resim: float, table: float) -> bool:
    return abs(resim - table) <= max(ARC_REL * abs(table), ARC_FLOOR_NS)


@pytest.mark.parametrize("table", [0.4, 0.01], ids=["relative", "floor"])
def test_arc_tolerance_turns_at_its_limit(table):
    """5 % of the table decides at 0.4 ns, the 2 ps floor at 0.01 ns: a re-simulation just
    inside passes, just past fails, above and below the table."""
    allowed = max(ARC_REL * table, ARC_FLOOR_NS)
    for sign in (+1, -1):
        assert arc_within(table + sign * allowed * 0.999, table)
        assert not arc_within(table + sign * allowed * 1.001, table)


@pytest.fixture(scope="module")
def resimulated(rebuilt):
    out = {}
    for name in NAMES:
        cell, gds, _ = rebuilt[name]
        pin, _tt, table, i, j = ARC
        out[name] = arc_resim(extracted_dut(cell, gds), cell.fn, pin, table, i, j,
                              folder=workdir(name, "arc"))
    return out


@pytest.mark.parametrize("name", NAMES)
def test_one_arc_resimulates(name, resimulated):
    pin, tt, table, i, j = ARC
    want = figures(committed_lib(name))[(name, pin, "CLK", tt, table)].values[i][j]
    assert arc_within(resimulated[name], want), f"re-simulated {resimulated[name]} ns, table {want} ns"


@pytest.mark.parametrize("name", NAMES)
def test_resim_catches_halved_delay(name, resimulated):
    from damage import halve_delay
    pin, tt, table, i, j = ARC
    bad = halve_delay(committed_lib(name), table, workdir(name, "dmg_arc") / "half.lib")
    want = figures(bad)[(name, pin, "CLK", tt, table)].values[i][j]
    assert not arc_within(resimulated[name], want)
