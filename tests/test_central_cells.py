"""Stage 1: the central cells, rebuilt from source, through every sign-off check.

Each check is also run on a damaged copy and must fail there.
"""
from __future__ import annotations

import pytest

from conftest import CENTRAL, workdir
from estrel.cells import library
from estrel.signoff.drc import klayout_drc, magic_drc
from estrel.signoff.extract import extract
from estrel.signoff.harness import abutment_array, between_taps
from estrel.signoff.lvs import netgen_lvs
from estrel.signoff.sim import VDD, Dut, clean_netlist, functional_check, read_vectors
from estrel.signoff.verilog_model import model_q
from estrel.signoff.tracks import pins_off_track
from estrel.signoff.xor import kit_twins
from estrel import CELLS, REPO

NAMES = [c.name for c in library() if c.name in CENTRAL]
VECTORS = {"esmaj3": REPO / "tests" / "cases" / "esmaj3_vectors.txt"}
# Full-swing outputs: Q must sit within 10 % of the rails in every sampled cycle.
SWING = 0.10 * VDD


def vectors_for(cell):
    return VECTORS[cell.name.split("tspc")[0].split("pl")[0].split("sa")[0]]


def drc_both(gds, top, where):
    return magic_drc(gds, top, workdir(where, "magic")), klayout_drc(gds, top, workdir(where, "klayout"))


@pytest.mark.parametrize("name", NAMES)
def test_drc_between_taps(name, rebuilt):
    cell, gds, _ = rebuilt[name]
    h = between_taps(gds, name, workdir(name, "taps") / "taps.gds")
    m, k = drc_both(h.gds, h.top, f"{name}/taps")
    assert m.total == 0, m.summary()
    assert k.total == 0, k.summary()


@pytest.mark.parametrize("name", NAMES)
def test_drc_abutment_array(name, rebuilt):
    cell, gds, _ = rebuilt[name]
    h = abutment_array(gds, name, workdir(name, "array") / "array.gds", cols=3, rows=2)
    m, k = drc_both(h.gds, h.top, f"{name}/array")
    assert m.total == 0, m.summary()
    assert k.total == 0, k.summary()


@pytest.mark.parametrize("layer,rule", [("li1", "li.3"), ("met1", "m1.2")])
@pytest.mark.parametrize("name", NAMES)
def test_drc_catches_spacing_cut(name, layer, rule, rebuilt):
    from estrel.signoff.damage import spacing_cut
    cell, gds, _ = rebuilt[name]
    bad = spacing_cut(gds, name, layer, workdir(name, f"dmg_{layer}") / "cell.gds")
    h = between_taps(bad, name, workdir(name, f"dmg_{layer}") / "taps.gds")
    m, k = drc_both(h.gds, h.top, f"{name}/dmg_{layer}")
    assert m.total > 0, f"Magic missed the {layer} spacing cut"
    assert k.by_rule.get(rule, 0) > 0, f"KLayout missed the {layer} spacing cut: {k.summary()}"


@pytest.mark.parametrize("name", NAMES)
def test_lvs_matches_schematic(name, rebuilt):
    cell, gds, cdl = rebuilt[name]
    wd = workdir(name, "lvs")
    lay = extract(gds, name, wd, parasitics=False)
    r = netgen_lvs(lay, name, cdl, name, wd)
    assert r.match, r.reasons


@pytest.mark.parametrize("name", NAMES)
def test_lvs_catches_removed_contact(name, rebuilt):
    from estrel.signoff.damage import remove_contact
    cell, gds, cdl = rebuilt[name]
    wd = workdir(name, "dmg_contact")
    bad = remove_contact(gds, name, cell.only_contact, wd / "cell.gds")
    r = netgen_lvs(extract(bad, name, wd, parasitics=False), name, cdl, name, wd)
    assert not r.match


@pytest.fixture(scope="module")
def sim_dut(rebuilt):
    """The extracted netlist with parasitic capacitance of each central cell."""
    out = {}
    for name in NAMES:
        cell, gds, _ = rebuilt[name]
        wd = workdir(name, "pex")
        out[name] = Dut.from_netlist(clean_netlist(extract(gds, name, wd, parasitics=True),
                                                   wd / f"{name}.pex.spice"), name)
    return out


def expected_q(cell, vectors):
    """What the committed Verilog model of the cell says Q is after each vector."""
    return model_q(CELLS / cell.name / f"{cell.name}.v", cell.name, cell.inputs, vectors,
                   workdir(cell.name, "model"))


@pytest.mark.parametrize("corner,temps", [("tt", (27,)), ("ss", (-40, 125))])
@pytest.mark.parametrize("name", NAMES)
def test_postlayout_matches_verilog_model(name, corner, temps, rebuilt, sim_dut):
    cell = rebuilt[name][0]
    vectors = read_vectors(vectors_for(cell), cell.function)
    want = expected_q(cell, vectors)
    assert want == [cell.function(*v) for v in vectors], "Verilog model disagrees with the cell's function"
    q_moves = {(a, b) for a, b in zip(want, want[1:]) if a != b}
    assert q_moves == {(0, 1), (1, 0)}, "vectors must make Q rise and fall"
    for res in functional_check(sim_dut[name], corner, temps, vectors, fn=cell.fn,
                                folder=workdir(name, f"func_{corner}")):
        got = [v.got for v in res.vectors]
        assert got == want, f"{corner} {res.temp} C: Q {got}, model {want}"
        assert res.min_high >= VDD - SWING and res.max_low <= SWING, (
            f"{corner} {res.temp} C: Q swing {res.max_low:.3f}..{res.min_high:.3f} V")


@pytest.mark.parametrize("name", [n for n in NAMES if "tspc" in n])
def test_sim_catches_cut_dynamic_node(name, rebuilt, sim_dut):
    from estrel.signoff.damage import cut_precharge
    cell = rebuilt[name][0]
    wd = workdir(name, "dmg_node")
    bad = Dut.from_netlist(cut_precharge(sim_dut[name].netlist, wd / "cut.spice"), name)
    vectors = read_vectors(vectors_for(cell), cell.function)
    res = functional_check(bad, "tt", (27,), vectors, fn=cell.fn, folder=wd / "func")[0]
    assert not res.passed, "cutting the TSPC precharge node went unnoticed"


@pytest.mark.parametrize("name", NAMES)
def test_no_kit_twin(name, rebuilt):
    cell, gds, _ = rebuilt[name]
    assert kit_twins(gds, name) == []


def test_kit_twin_search_finds_a_kit_cell():
    """The twin search can fail: a kit cell is its own twin."""
    from estrel.signoff.harness import kit_cell_gds
    gds = kit_cell_gds("sky130_fd_sc_hd__dfxtp_1", workdir("twin") / "dfxtp_1.gds")
    assert "sky130_fd_sc_hd__dfxtp_1" in kit_twins(gds, "sky130_fd_sc_hd__dfxtp_1")


@pytest.mark.parametrize("name", NAMES)
def test_signal_pins_on_hd_tracks(name, rebuilt):
    cell, gds, _ = rebuilt[name]
    signals = tuple(p for p in cell.circuit.pins if p not in ("VPWR", "VGND", "VPB", "VNB"))
    assert pins_off_track(gds, name, signals) == []


def test_track_check_catches_a_pin_between_tracks(tmp_path):
    """A pin that holds no whole mcon on a crossing is reported; one that does is not."""
    import gdstk
    from estrel.layout.draw import label, rect
    c = gdstk.Cell("pins")
    rect(c, "li1", 0.30, 0.30, 0.60, 0.47)      # between x tracks 0.23 and 0.69
    rect(c, "li1.pin", 0.30, 0.30, 0.60, 0.47)
    label(c, "li1.label", "A", 0.45, 0.38)
    rect(c, "li1", 1.06, 0.74, 1.24, 0.96)      # holds (1.15, 0.85) with 0.085 around it
    rect(c, "li1.pin", 1.06, 0.74, 1.24, 0.96)
    label(c, "li1.label", "B", 1.15, 0.85)
    lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
    lib.add(c)
    lib.write_gds(str(tmp_path / "pins.gds"))
    bad = pins_off_track(tmp_path / "pins.gds", "pins", ("A", "B"))
    assert len(bad) == 1 and bad[0].startswith("A:")
