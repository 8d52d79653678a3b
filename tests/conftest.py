"""Shared fixtures: the kit (a run without one fails with 'nokit'), the rebuilt cells."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from estrel import BUILD
from estrel.kit import pdk_root

CI_DIR = BUILD / "ci"
CENTRAL = ("esmaj3tspc_1", "esmaj3pl_1", "esmaj3sa_1")


@pytest.fixture(scope="session", autouse=True)
def kit() -> Path:
    return pdk_root()     # raises NoKit("nokit: ...") when the kit is missing or unknown


def workdir(*parts: str) -> Path:
    d = (CI_DIR.joinpath(*parts)).resolve()
    d.mkdir(parents=True, exist_ok=True)
    return d


@pytest.fixture(scope="session")
def rebuilt():
    """{cell name: (Cell, GDS, CDL)} rebuilt from source into build/ci (never the committed views)."""
    from estrel.layout.gds import write_gds
    from estrel.cells import library
    from estrel.circuits.netlist import to_cdl
    out = {}
    for cell in library():
        d = workdir("cells", cell.name)
        gds = write_gds(cell, d / f"{cell.name}.gds")
        cdl = d / f"{cell.name}.cdl"
        cdl.write_text(to_cdl(cell.circuit))
        out[cell.name] = (cell, gds, cdl)
    return out


def model_window(cell):
    """The window around each rising CLK edge in which ``cell``'s inputs must not move, as
    its Verilog model is checked (Icarus): from its committed tt 27 C Liberty
    (estrel.signoff.stimulus.liberty_window)."""
    from estrel.signoff.characterize_cell import committed_liberty
    from estrel.signoff.stimulus import liberty_window
    return liberty_window(cell, committed_liberty(cell))


def postlayout_window(cell):
    """The same widened for the ss and ff corners (estrel.signoff.stimulus.corner_window): the
    window of the post-layout check's stimuli (ngspice at tt 27 C, ss -40 C and ss 125 C)."""
    from estrel.signoff.stimulus import corner_window
    return corner_window(model_window(cell))


# The kit cell the signoff tools' self-tests run on and damage (a known-good cell of the kit).
DFF = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture(scope="session")
def dff_gds() -> Path:
    """The kit's dfxtp_1 with its hierarchy, alone in a GDS under build/ci (read, never
    written to, by the tests: damaged copies go elsewhere)."""
    from estrel.signoff.harness import kit_cell_gds
    return kit_cell_gds(DFF, workdir("kit_cells") / f"{DFF}.gds")


@pytest.fixture(scope="session")
def extracted(rebuilt):
    """{cell name: Dut} of every rebuilt cell extracted by Magic with parasitic capacitance,
    its inner nets named by the cell's probes: what the post-layout benches run."""
    from estrel.signoff.extract import extract
    from estrel.signoff.sim import Dut, clean_netlist
    out = {}
    for name, (cell, gds, _) in rebuilt.items():
        wd = workdir(name, "pex")
        net = extract(gds, name, wd, parasitics=True, probes=cell.probes)
        out[name] = Dut.from_netlist(clean_netlist(net, wd / f"{name}.pex.spice"), name,
                                     cell.inputs)
    return out


@pytest.fixture(scope="session")
def regenerated_library() -> dict[str, Path]:
    """The whole library built again from source (what `make library` makes, each committed
    setup/hold value checked by its bracket instead of searched), staged in
    build/ci/regenerated and never copied into cells/ or lib/: {cell: its folder, "lib": the
    library's, "reports": the check's cost report}.  Stage 3 compares every committed view
    with it.  Under estrel.ci the build was started in the background with the run: this
    waits for it."""
    from estrel.build import build_library
    from estrel.ci import REGENERATION_ENV, regeneration_result
    if os.environ.get(REGENERATION_ENV):
        return regeneration_result(Path(os.environ[REGENERATION_ENV]))
    return build_library(staging=workdir("regenerated"), commit=False, check_committed=True)
