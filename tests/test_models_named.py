"""Every view and report of ngspice figures names the model library they come from.

The kit holds two ngspice model libraries (libs.tech/combined/sky130.lib.spice and the older
libs.tech/ngspice/sky130.lib.spice) and they give other figures, so a Liberty file, a
datasheet or a report that says only "sky130 tt" leaves a reader to guess.  Every committed
Liberty file (cell and library), every datasheet, the characterization cost report and the
README must name the file (under $PDK_ROOT), its section and the ngspice settings it needs,
exactly as :func:`estrel.kit.models_named` writes them; and that must be the file and the
settings every simulation deck of the project loads.
"""
from pathlib import Path

import pytest

from estrel import CELLS, LIB, REPO
from estrel.kit import (NGSPICE_SETTINGS, OTHER_NOT_USED, OTHER_SPICE_LIB, SPICE_LIB,
                        models_faults, models_named, pdk_root, spice_lib)

# the corner of a Liberty file, from its library name (estrel_<corner>_<temp>C_<v>)
LIBERTY_FILES = sorted([*CELLS.glob("*/*.lib"), *LIB.glob("*.lib")])
DATASHEETS = sorted(CELLS.glob("*/datasheet.md"))
COST_REPORT = REPO / "reports" / "characterization_cost.md"


def _liberty_corner(path: Path) -> str:
    return path.stem.split("__")[-1].split("_")[1]


def test_every_view_is_found():
    """The globs see every cell's Liberty and datasheet and the library file: a check of an
    empty list passes without looking."""
    from estrel.cells import library
    names = {c.name for c in library()}
    assert {p.parent.name for p in DATASHEETS} == names
    assert {p.parent.name for p in LIBERTY_FILES if p.parent != LIB} == names
    assert any(p.parent == LIB for p in LIBERTY_FILES)


@pytest.mark.parametrize("path", LIBERTY_FILES, ids=lambda p: p.name)
def test_liberty_header_names_the_models(path):
    header = path.read_text().split("*/", 1)[0]
    assert header.startswith("/*"), f"{path}: no header comment"
    assert models_faults(header, _liberty_corner(path)) == []


@pytest.mark.parametrize("path", [*DATASHEETS, COST_REPORT], ids=lambda p: f"{p.parent.name}/{p.name}")
def test_datasheet_and_cost_report_name_the_models(path):
    assert models_faults(path.read_text(), "tt") == []


def test_readme_names_the_models():
    text = " ".join((REPO / "README.md").read_text().split())
    assert f"$PDK_ROOT/{SPICE_LIB}" in text
    assert all(f"`{s}`" in text for s in NGSPICE_SETTINGS), NGSPICE_SETTINGS


def test_the_named_file_is_what_the_decks_load(tmp_path):
    """The file the views name is the file the decks load, and the settings they name are
    in the .spiceinit every session writes (the characterizer's and the independent
    bench's)."""
    from estrel.signoff.sim import SPICEINIT, Dut, deck_header
    assert spice_lib() == pdk_root() / SPICE_LIB and spice_lib().is_file()
    assert (pdk_root() / OTHER_SPICE_LIB).is_file(), "the kit's other library moved: the check would name nothing"
    dut = Dut(netlist=tmp_path / "x.spice", subckt="x", ports=("A",))
    assert f".lib {pdk_root() / SPICE_LIB} tt\n" in deck_header(dut, "tt", "t")
    for line in NGSPICE_SETTINGS:
        assert line in SPICEINIT.splitlines()
    from independent import spice as independent
    independent.run(tmp_path / "ind", "* nothing\n.end\n")
    assert set(NGSPICE_SETTINGS) <= set((tmp_path / "ind" / ".spiceinit").read_text().splitlines())


GOOD = (f"/* Estrel estrel_tt_027C_1v80: from estrel.signoff.characterize (ngspice, "
        f"{models_named('tt')}, 27 C, 1.8 V). */")


@pytest.mark.parametrize("damage,say", [
    (lambda t: t.replace(models_named("tt"), "sky130 tt"), "does not name"),
    (lambda t: t.replace(SPICE_LIB, OTHER_SPICE_LIB), ("does not name", "other model library")),
    (lambda t: t.replace("section tt", "section ss"), "does not name"),
    (lambda t: t.replace(NGSPICE_SETTINGS[0], "set ngbehavior=ps"), "does not name"),
    (lambda t: t.replace("; set ng_nomodcheck", ""), "does not name"),
    (lambda t: t + f" see $PDK_ROOT/{OTHER_SPICE_LIB}", "other model library"),
    (lambda t: t.replace("$PDK_ROOT/", "\n$PDK_ROOT/"), None),
    (lambda t: t + " " + OTHER_NOT_USED, None),
    (lambda t: "", "does not name"),
])
def test_models_check_at_its_faults(damage, say):
    """A header naming the other library, another section, a setting changed or dropped, no
    models at all, or a second mention of the other library fails; a line break inside the
    name, or the datasheet's sentence that the other library is not used, passes."""
    assert models_faults(GOOD, "tt") == []
    found = models_faults(damage(GOOD), "tt")
    says = () if say is None else (say,) if isinstance(say, str) else say
    assert len(found) == len(says) and all(s in f for s, f in zip(says, found)), found
