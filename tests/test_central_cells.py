"""Stage 1: the central cells, rebuilt from source, through every sign-off check.

Each check is also run on a damaged copy and must fail there.
"""
from __future__ import annotations

import re

import pytest

from conftest import CENTRAL, postlayout_window, workdir
from estrel.cells import library
from estrel.signoff.drc import klayout_drc, magic_drc
from estrel.signoff.extract import extract
from estrel.signoff.harness import TAP_REACH, abutment_arrays, between_taps
from estrel.signoff.lvs import netgen_lvs
from estrel.signoff.sim import (VDD, Q_BAND, Dut, functional_check, q_read, read_vectors,
                                stimuli, stimulus_check, vectors_file)
from estrel.signoff.verilog_model import model_trace
from estrel.signoff.tracks import pins_off_track
from estrel.signoff.xor import kit_twins
from estrel import CELLS, REPO

NAMES = [c.name for c in library() if c.name in CENTRAL]
STYLE = {c.name: c.style for c in library()}


@pytest.mark.parametrize("v,q", [
    (VDD - Q_BAND, 1), (Q_BAND, 0),                       # at both limits
    (VDD - Q_BAND - 0.005, None), (Q_BAND + 0.005, None),  # just past, each side
    (VDD - Q_BAND + 0.005, 1), (Q_BAND - 0.005, 0),        # just inside
])
def test_q_band_turns_at_its_limit(v, q):
    """Full-swing Q: within 10 % of VDD of a rail it reads as that rail's value, at every
    sample and over every held window of the post-layout check; between the bands as
    neither."""
    assert q_read(v) == q


def vectors_for(cell):
    return vectors_file(cell.fn)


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
    """Both vertical seams (right against right, left against left) and the row seam."""
    cell, gds, _ = rebuilt[name]
    arrays = abutment_arrays(gds, name, workdir(name, "array"), rows=2)
    for h in arrays:
        m, k = drc_both(h.gds, h.top, f"{name}/{h.top}")
        assert m.total == 0, m.summary()
        assert k.total == 0, k.summary()


@pytest.mark.parametrize("name", NAMES)
def test_drc_between_hd_rows(name, rebuilt):
    """Kit cells above and below share the outer rails: every rail mcon on the kit grid."""
    from estrel.signoff.harness import between_hd_rows
    cell, gds, _ = rebuilt[name]
    h = between_hd_rows(gds, name, workdir(name, "hd_rows") / "hd_rows.gds")
    m, k = drc_both(h.gds, h.top, f"{name}/hd_rows")
    assert m.total == 0, m.summary()
    assert k.total == 0, k.summary()


@pytest.mark.parametrize("shift", [0.005, 0.23])
def test_drc_between_hd_rows_catches_a_rail_mcon_off_the_grid(shift, rebuilt):
    """A copy of a central cell with one VGND rail mcon moved off the kit grid (by one grid
    step, and by half a site) fails where the cell itself, on the grid, passes (above):
    the sign-off wants both tools at 0, so one tool's report is the catch (one grid step is
    below Magic's contact grid; KLayout's ct.1 sees the merged cut)."""
    import gdstk
    from estrel.signoff.harness import between_hd_rows
    name = NAMES[0]
    cell, gds, _ = rebuilt[name]
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == name)
    rail = next(p for p in top.polygons if (p.layer, p.datatype) == (67, 44)
                and abs(sum(p.bounding_box()[i][1] for i in (0, 1)) / 2) < 1e-6)
    rail.translate(shift, 0)
    wd = workdir(name, f"hd_rows_off_{shift:g}")
    bad = wd / "cell.gds"
    lib.write_gds(str(bad))
    h = between_hd_rows(bad, name, wd / "hd_rows.gds")
    m, k = drc_both(h.gds, h.top, f"{name}/hd_rows_off_{shift:g}")
    print(m.summary(), k.summary())
    assert m.total + k.total > 0


@pytest.mark.parametrize("name", [c.name for c in library()
                                  if c.name in CENTRAL and 3 * c.width / 2 >= TAP_REACH])
def test_three_columns_beyond_the_taps_reach_fail_latchup(name, rebuilt):
    """Why wide cells get two-column arrays: three of them in a row put diffusion beyond the
    taps' 15 um reach, which Magic reports (LU.2 / LU.3)."""
    from estrel.signoff.harness import abutment_array
    cell, gds, _ = rebuilt[name]
    h = abutment_array(gds, name, workdir(name, "array3") / "array3.gds", cols=3, rows=2)
    m = magic_drc(h.gds, h.top, workdir(name, "array3", "magic"))
    assert any("LU." in rule for rule in m.by_rule), m.summary()


def test_drc_gate_turns_at_one_error():
    """The gate every DRC check here goes through, at its limit: no error and no marker is
    clean; one error, counted by the tool or as one marker under a rule (alone or among
    rules with none), is not."""
    from pathlib import Path
    from estrel.signoff.drc import DrcResult
    gds = Path("cell.gds")
    assert DrcResult("klayout", gds, "c", 0, {}).clean
    assert DrcResult("klayout", gds, "c", 0, {"li.3": 0}).clean
    assert not DrcResult("klayout", gds, "c", 1, {}).clean
    assert not DrcResult("magic", gds, "c", 0, {"Local interconnect spacing < 0.17um (li.3)": 1}).clean
    assert not DrcResult("klayout", gds, "c", 1, {"li.3": 1}).clean
    several = {"li.3": 0, "m1.2": 0, "poly.2": 0}
    assert DrcResult("klayout", gds, "c", 0, several).clean
    for total in (0, 1):        # one rule's marker, the tool's count missing it or not
        assert not DrcResult("klayout", gds, "c", total, {**several, "m1.2": 1}).clean, total


# A spacing rule of each layer a cell draws at its minima, as each deck names it:
# (layer, KLayout sky130A_mr.drc category, name inside Magic's rule text).
SPACING = [("li1", "li.3", "li.3"), ("met1", "m1.2", "met1.2"),
           ("poly", "poly.2", "poly.2"), ("diff", "difftap.3", "diff/tap.3")]
UNDER = 0.02   # um under the rule: the damaged copy


@pytest.mark.parametrize("layer,klayout_rule,magic_rule", SPACING)
@pytest.mark.parametrize("name", NAMES)
def test_drc_spacing_turns_at_the_rule(name, layer, klayout_rule, magic_rule, rebuilt):
    """One gap of ``layer`` set exactly at the rule (rules(), what the generators draw to) is
    clean in both tools, and the same gap 0.02 um under it is caught by both, under that
    rule and nothing else: the DRC gate turns between the two, where rules() says, and a
    copy with one real spacing error (not a layer grown everywhere) cannot pass."""
    from damage import spacing_cut, spacing_rules
    cell, gds, _ = rebuilt[name]
    rule = spacing_rules()[layer].space
    runs = {}
    for tag, gap in (("at_rule", rule), ("under", round(rule - UNDER, 3))):
        wd = workdir(name, f"dmg_{layer}_{tag}")
        cut = spacing_cut(gds, name, layer, wd / "cell.gds", gap)
        h = between_taps(cut.gds, name, wd / "taps.gds")
        runs[tag] = (cut, *drc_both(h.gds, h.top, f"{name}/dmg_{layer}_{tag}"))
    (at, m_at, k_at), (under, m_un, k_un) = runs["at_rule"], runs["under"]
    # one place, moved: the copy at the rule is not the cell as drawn
    assert at.facing == under.facing and at.drawn == under.drawn > rule, (at.where(), under.where())
    assert m_at.total == 0 and m_at.clean, f"{at.where()}: {m_at.summary()}"
    assert k_at.total == 0 and k_at.clean, f"{at.where()}: {k_at.summary()}"
    assert m_un.total > 0 and m_un.by_rule, f"Magic missed {under.where()}"
    assert all(f"({magic_rule})" in r for r in m_un.by_rule), f"{under.where()}: {m_un.summary()}"
    assert k_un.by_rule.get(klayout_rule, 0) > 0, f"KLayout missed {under.where()}: {k_un.summary()}"
    assert set(k_un.by_rule) == {klayout_rule}, f"{under.where()}: {k_un.summary()}"


@pytest.fixture(scope="module")
def lvs_netlist(rebuilt):
    """lvs_netlist(name): the cell's Magic LVS netlist, extracted once for this module's
    LVS tests (in build/ci/<cell>/lvs), when a test first asks for it."""
    done = {}

    def get(name: str):
        if name not in done:
            _, gds, _ = rebuilt[name]
            done[name] = extract(gds, name, workdir(name, "lvs"), parasitics=False)
        return done[name]
    return get


@pytest.mark.parametrize("name", NAMES)
def test_lvs_matches_schematic(name, rebuilt, lvs_netlist):
    cell, gds, cdl = rebuilt[name]
    r = netgen_lvs(lvs_netlist(name), name, cdl, name, workdir(name, "lvs", "netgen"))
    assert r.match, r.reasons


def test_cell_pins_are_its_ports():
    """A Cell's CDL pins are its inputs, CLK, Q and the supplies, each once (every view writes
    them, the Verilog module's ports among them): the library's cells are built; a copy
    with one pin dropped, one added or one twice is refused."""
    import dataclasses
    cell = library()[0]
    assert dataclasses.replace(cell).circuit.pins == cell.circuit.pins
    pins = cell.circuit.pins
    for bad in (pins[1:], (*pins, "D"), (*pins, pins[0])):
        with pytest.raises(ValueError, match="CDL pins"):
            dataclasses.replace(cell, circuit=dataclasses.replace(cell.circuit, pins=bad))


@pytest.mark.parametrize("name", NAMES)
def test_committed_cdl_is_the_circuit(name, rebuilt, lvs_netlist):
    """The committed CDL (what the block's LVS reads) is the one the circuit gives; one with a
    W changed differs from it and fails LVS on a property error."""
    from damage import change_cdl_w
    cell, gds, cdl = rebuilt[name]
    committed = CELLS / name / f"{name}.cdl"
    assert committed.read_text() == cdl.read_text()
    wd = workdir(name, "dmg_cdl_w")
    bad = change_cdl_w(committed, wd / f"{name}.cdl")
    assert bad.read_text() != cdl.read_text()
    r = netgen_lvs(lvs_netlist(name), name, bad, name, wd)
    assert not r.match and any("propert" in x for x in r.reasons), r.reasons


@pytest.mark.parametrize("name", NAMES)
def test_lvs_catches_removed_contact(name, rebuilt):
    """A contact that is the only link between two parts of its net LVS tells apart, found
    from the drawn shapes (damage.sole_contacts: the first licon1 and the first mcon),
    removed from a copy: LVS fails on each copy (the cell itself passes,
    test_lvs_matches_schematic)."""
    from damage import remove_contact, sole_contacts
    cell, gds, cdl = rebuilt[name]
    found = sole_contacts(gds, name)
    for layer in ("licon1", "mcon"):
        picks = [c for c in found if c.layer == layer]
        assert picks, f"{name}: no {layer} is the only link of its net"
        wd = workdir(name, f"dmg_contact_{layer}")
        bad = remove_contact(gds, name, picks[0], wd / "cell.gds")
        r = netgen_lvs(extract(bad, name, wd, parasitics=False), name, cdl, name, wd)
        assert not r.match, f"LVS missed the removed {picks[0].where()}"


# the damaged W or L, in multiples of netgen's tolerance off the drawn value: just past it
# (must fail) and just inside it (must pass)
PAST_INSIDE = (1.1, 0.9)


@pytest.mark.parametrize("prop", ["w", "l"])
@pytest.mark.parametrize("name", NAMES)
def test_lvs_turns_at_netgen_tolerance(name, prop, rebuilt, lvs_netlist, monkeypatch):
    """One transistor's W (or L) in a copy of the CDL set just past netgen's relative
    tolerance (the kit's setup file: 0.01), 1.1 times it off (+1.1 %, and -1.1 %), fails LVS
    on a property error; 0.9 times it (+0.9 %, -0.9 %) passes.  So the test pins the limit
    where the setup puts it: a judge whose tolerance had become 1.15 %, or one that looked
    only at larger changes, fails here.  The pass is netgen's tolerance at work: the copy
    holds the value to 1e-9 (not rounded back by printing), and the same copy fails under a
    copy of the setup whose tolerance is 0.8 times the kit's; the failing copy passes under
    one 1.2 times the kit's (so it fails on the tolerance, not on some other difference).
    The device is one netgen compares on its own (damage.unmerged_device: parallel fingers
    are compared by their summed W)."""
    import estrel.signoff.lvs as lvs
    from damage import (change_cdl_size, netgen_setup_with_tolerance, netgen_tolerance,
                        unmerged_device)
    from estrel.kit import netgen_setup
    cell, gds, cdl = rebuilt[name]
    wd = workdir(name, f"dmg_{prop}_tolerance")
    lay = lvs_netlist(name)
    device = unmerged_device(cdl)
    tol = netgen_tolerance(netgen_setup(), device.model)[prop]
    tight = netgen_setup_with_tolerance(netgen_setup(), device.model, 0.8 * tol,
                                        wd / "tight" / "setup.tcl")
    loose = netgen_setup_with_tolerance(netgen_setup(), device.model, 1.2 * tol,
                                        wd / "loose" / "setup.tcl")
    for side in (1, -1):
        runs = {}
        for tag, k in zip(("past", "inside"), PAST_INSIDE):
            factor = 1 + side * k * tol
            change = change_cdl_size(cdl, wd / f"{tag}{side:+d}" / f"{name}.cdl", prop, factor,
                                     device.name)
            assert change.factor == pytest.approx(factor, rel=1e-9, abs=0), change
            runs[tag] = (change, netgen_lvs(lay, name, change.cdl, name, wd / f"{tag}{side:+d}"))
        (past, r_past), (inside, r_inside) = runs["past"], runs["inside"]
        assert not r_past.match, f"{past}: {r_past.summary()}"
        assert any("property errors" in r and f": {prop} " in r for r in r_past.reasons), r_past.reasons
        assert r_inside.match, f"{inside}: {r_inside.reasons}"
        with monkeypatch.context() as m:
            m.setattr(lvs, "netgen_setup", lambda: tight)
            r_tight = lvs.netgen_lvs(lay, name, inside.cdl, name, wd / f"tight{side:+d}")
        assert any("property errors" in r and f": {prop} " in r for r in r_tight.reasons), (
            f"{inside} under a tighter tolerance: {r_tight.summary()}")
        with monkeypatch.context() as m:
            m.setattr(lvs, "netgen_setup", lambda: loose)
            r_loose = lvs.netgen_lvs(lay, name, past.cdl, name, wd / f"loose{side:+d}")
        assert r_loose.match, f"{past} under a looser tolerance: {r_loose.reasons}"


def _wrapper_call(wrapper) -> list[str]:
    """The terminals of the one cell call in a wrapper netlist, in order."""
    calls = [line.split() for line in wrapper.read_text().splitlines() if line[:1] in "Xx"]
    assert len(calls) == 1, calls
    return calls[0][1:-1]


@pytest.fixture(scope="module")
def interface_order():
    """interface_order(name): the committed Verilog module's port order (yosys), once per cell."""
    from estrel.signoff.interface import verilog_ports
    done = {}

    def get(name: str) -> list[str]:
        if name not in done:
            done[name] = verilog_ports(CELLS / name / f"{name}.v", name,
                                       workdir(name, "interface"))
        return done[name]
    return get


@pytest.fixture(scope="module")
def harness_netlist(rebuilt, interface_order):
    """harness_netlist(name): the cell between kit taps, its pins labelled in the harness
    top, extracted by Magic once per cell (estrel.signoff.interface.extract_harness): every
    interface LVS of the cell, whatever CDL or order it judges, compares against it."""
    from estrel.signoff.interface import extract_harness
    done = {}

    def get(name: str):
        if name not in done:
            _, gds, _ = rebuilt[name]
            done[name] = extract_harness(gds, name, interface_order(name),
                                         workdir(name, "interface", "harness"))
        return done[name]
    return get


@pytest.mark.parametrize("name", NAMES)
def test_interface_lvs_catches_two_swapped_ports(name, rebuilt, lvs_netlist, interface_order,
                                                 harness_netlist):
    """netgen pairs a top cell's pins by name, so a CDL with two ports swapped in its
    .subckt line passes the cell's own LVS (checked here: why the interface LVS exists).
    Judged through the harness that calls the CDL by position in the Verilog module's port
    order (estrel.signoff.interface), the copy fails, on netgen's harness LVS itself and on
    the port order; so does a Verilog copy with the two ports swapped; the CDL and Verilog
    as they are pass.  The two ports are the cell's first two inputs, alike for a majority
    (only the pins tell them apart).  A swap of VNB with VGND, which the taps join, is left
    to the port order, and it is caught there.  The harness is extracted once: only the
    wrapper (CDL and order) changes between the cases."""
    from damage import swap_subckt_ports, swap_verilog_ports
    from estrel.signoff.interface import TIES, interface_lvs, verilog_ports
    cell, gds, cdl = rebuilt[name]
    verilog = CELLS / name / f"{name}.v"
    wd = workdir(name, "interface")
    order = interface_order(name)
    harness = harness_netlist(name)
    good = interface_lvs(harness, cdl, order, wd / "good")
    assert good.match, good.reasons
    # the wrapper calls the cell in the Verilog module's port order
    wrapper = wd / "good" / f"{name}__between_taps.wrapper.spice"
    assert _wrapper_call(wrapper) == [TIES.get(p, p) for p in order]

    a, b = cell.inputs[:2]
    bad_cdl = swap_subckt_ports(cdl, name, a, b, wd / "swapped_cdl" / f"{name}.cdl")
    flat = netgen_lvs(lvs_netlist(name), name, bad_cdl, name, wd / "flat")
    assert flat.match, flat.reasons
    bad_verilog = swap_verilog_ports(verilog, name, a, b, wd / "swapped_v" / f"{name}.v")
    bad_order = verilog_ports(bad_verilog, name, wd / "swapped_v")
    for tag, c, o in (("swapped_cdl", bad_cdl, order), ("swapped_v", cdl, bad_order)):
        r = interface_lvs(harness, c, o, wd / tag)
        assert not r.match, f"{tag}: {a} and {b} swapped went unnoticed"
        assert any("port order" in x for x in r.reasons), (tag, r.reasons)
        assert any("pins differ" in x for x in r.reasons), (tag, r.reasons)

    tied = swap_subckt_ports(cdl, name, "VNB", "VGND", wd / "swapped_tied" / f"{name}.cdl")
    r = interface_lvs(harness, tied, order, wd / "swapped_tied")
    assert not r.match and any("port order" in x for x in r.reasons), r.reasons


@pytest.fixture(scope="module")
def sim_dut(extracted):
    """The central cells' extracted netlists (conftest.extracted)."""
    return {name: extracted[name] for name in NAMES}


def model_runs(cell) -> list:
    """The committed Verilog model of the cell (Icarus) on every timed stimulus of the cell
    under its post-layout window (its Liberty window widened for the corners: the edge
    stimulus moves the inputs first just past it, and each case that keeps out of it, for
    tspc and sa c-late-edge too): the reference the post-layout simulation is judged
    against.  Each run must itself follow the function and the rising edge
    (test_edge_stimulus checks it too)."""
    out = []
    for k, st in enumerate(stimuli(cell, postlayout_window(cell))):
        m = model_trace(CELLS / cell.name / f"{cell.name}.v", cell.name, st, cell.fn,
                        workdir(cell.name, f"model_{k}"))
        assert m.faults() == [], m.faults()[:4]
        out.append((st, m))
    return out


@pytest.mark.parametrize("corner,temps", [("tt", (27,)), ("ss", (-40, 125))])
@pytest.mark.parametrize("name", NAMES)
def test_postlayout_matches_verilog_model(name, corner, temps, rebuilt, sim_dut):
    """ngspice on the extraction under every timed stimulus of the cell (model_runs: the edge
    stimulus of its vector file, inputs first moved just past the cell's hold widened for
    the corners, and each case that keeps out of that window: inputs changed while CLK is
    high and while it is low), against the Verilog model's Q at every sample and over every
    held window."""
    cell = rebuilt[name][0]
    runs = model_runs(cell)
    moves = {(a.expect, b.expect) for st, _ in runs
             for a, b in zip(st.expected(cell.fn), st.expected(cell.fn)[1:])}
    assert {(0, 1), (1, 0)} <= moves, "stimuli must make Q rise and fall"
    for k, (st, model) in enumerate(runs):
        results = stimulus_check(sim_dut[name], corner, temps, st, cell.fn,
                                 folder=workdir(name, f"stimulus_{k}_{corner}"))
        assert postlayout_faults(results, model, temps) == [], st.source


def postlayout_faults(results, model, temps) -> list[str]:
    """What fails the post-layout check of one corner under one stimulus (a StimulusResult
    per temperature, against the model's StimulusResult): a temperature asked for and not
    simulated, Q at a sample other than the model's (or unknown), Q out of its band in a held
    window (a level not measured is never a result: stimulus_check raises); empty when it
    passes."""
    out = []
    if [r.temp for r in results] != list(temps):
        out.append(f"simulated at {[r.temp for r in results]} C, asked for {list(temps)} C")
    for res in results:
        where = f"{res.corner} {res.temp:g} C"
        if res.samples != model.samples:
            out.append(f"{where}: other samples than the model's")
            continue
        out += [f"{where}: Q {g} at {s.time_ns:g} ns, model {m}"
                for s, g, m in zip(res.samples, res.got, model.got) if g != m]
        out += [f"{where}: Q left {q} between {a:g} and {b:g} ns (worst {v} V)"
                for (a, b, q), ok, v in zip(res.windows, res.held, res.levels) if not ok]
    return out


def damaged(name: str, damage, tag: str, rebuilt, sim_dut):
    """(cell, the extracted netlist of ``name`` with ``damage`` applied, its run folder)."""
    cell = rebuilt[name][0]
    wd = workdir(name, tag)
    bad = Dut.from_netlist(damage(sim_dut[name].netlist, wd / f"{tag}.spice"), name, cell.inputs)
    return cell, bad, wd


def test_postlayout_check_sees_a_latch(rebuilt, sim_dut):
    """Why the stimuli change the inputs while CLK is high: the pulsed latch with its delay
    chain's end tied high (damage.chain_tied_high: the pulse lasts as long as CLK is high, a
    latch open while CLK is high) passes the functional bench, whose inputs change only while
    CLK is low, and fails the timed stimuli at tt 27 C (tspc and sa have no such damage)."""
    from damage import chain_tied_high
    name = next(n for n in NAMES if STYLE[n] == "pl")
    cell, bad, wd = damaged(name, chain_tied_high, "dmg_latch", rebuilt, sim_dut)
    vectors = read_vectors(vectors_for(cell), cell.function)
    old = functional_check(bad, "tt", (27,), vectors, fn=cell.fn, folder=wd / "func")[0]
    assert old.passed, "the damaged cell was meant to pass the functional bench"
    for k, (st, model) in enumerate(model_runs(cell)):
        res = stimulus_check(bad, "tt", (27,), st, cell.fn, folder=wd / f"stimulus_{k}")
        assert postlayout_faults(res, model, (27,)), \
            f"{st.source}: a latch open while CLK is high went unnoticed"
        assert any("CLK 1" in f for f in res[0].faults()), res[0].faults()


@pytest.mark.parametrize("name", [n for n in NAMES if STYLE[n] == "tspc"])
def test_sim_catches_cut_dynamic_node(name, rebuilt, sim_dut):
    """The TSPC's dynamic node cut from its precharge fails the post-layout check (the
    vector file's edge stimulus at tt 27 C)."""
    from damage import cut_precharge
    cell, bad, wd = damaged(name, cut_precharge, "dmg_node", rebuilt, sim_dut)
    st, model = model_runs(cell)[0]
    res = stimulus_check(bad, "tt", (27,), st, cell.fn, folder=wd / "stimulus")
    assert postlayout_faults(res, model, (27,)), "cutting the TSPC precharge node went unnoticed"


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


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
@pytest.mark.parametrize("short,ok", [(0.0, True), (0.005, False)])
def test_track_check_wants_the_whole_via_on_the_pin(tmp_path, side, short, ok):
    """The pin must hold the mcon's half side (0.085 um) of li1 around a track crossing on
    every side: exactly that passes, 0.005 um less on any one side does not."""
    import gdstk
    from estrel.layout.draw import label, rect
    x, y, m = 1.15, 0.85, 0.085
    box = {"left": x - m, "bottom": y - m, "right": x + m, "top": y + m}
    box[side] += short if side in ("left", "bottom") else -short
    c = gdstk.Cell("pins")
    rect(c, "li1", box["left"], box["bottom"], box["right"], box["top"])
    rect(c, "li1.pin", box["left"], box["bottom"], box["right"], box["top"])
    label(c, "li1.label", "B", x, y)
    lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
    lib.add(c)
    lib.write_gds(str(tmp_path / "pins.gds"))
    assert (pins_off_track(tmp_path / "pins.gds", "pins", ("B",)) == []) is ok


@pytest.mark.parametrize("gap,blocked", [(0.14, False), (0.135, True)])
def test_track_check_wants_the_via_clear_of_the_cells_met1(tmp_path, gap, blocked):
    """A pin on a track crossing whose via (met1 0.29 x 0.23, either way) comes closer than
    met1.2 (0.14) to the cell's own met1 is blocked; at exactly 0.14 it is not."""
    import gdstk
    from estrel.layout.draw import label, rect
    c = gdstk.Cell("pins")
    rect(c, "li1", 1.06, 0.74, 1.24, 0.96)      # holds (1.15, 0.85)
    rect(c, "li1.pin", 1.06, 0.74, 1.24, 0.96)
    label(c, "li1.label", "B", 1.15, 0.85)
    # met1 above the crossing: the via's short side (0.115) up, plus the gap
    rect(c, "met1", 0.5, 0.85 + 0.115 + gap, 1.8, 0.85 + 0.115 + gap + 0.14)
    # and below it, the same distance from the via's long side turned (0.145)
    rect(c, "met1", 0.5, 0.85 - 0.145 - gap - 0.14, 1.8, 0.85 - 0.145 - gap)
    lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
    lib.add(c)
    lib.write_gds(str(tmp_path / "pins.gds"))
    bad = pins_off_track(tmp_path / "pins.gds", "pins", ("B",))
    assert bool(bad) == blocked, bad


# ------------------------------------------------------------------ sense-amplifier cells
SA = [n for n in NAMES if STYLE[n] == "sa"]


@pytest.mark.parametrize("corner,temps", [("tt", (27,)), ("ss", (-40, 125))])
@pytest.mark.parametrize("name", SA)
def test_sense_nodes_reach_their_swing(name, corner, temps, rebuilt, sim_dut):
    """End of evaluation: the node that fell <= 0.18 V, the other >= 1.62 V, and that
    other never below 0.90 V on the way, at every vector."""
    from estrel.signoff.sense_amp import SENSE_NODES, sense_swing
    cell = rebuilt[name][0]
    res = functional_check(sim_dut[name], corner, temps, read_vectors(vectors_for(cell), cell.fn),
                           fn=cell.fn, probes=SENSE_NODES, folder=workdir(name, f"swing_{corner}"))
    assert all(r.passed for r in res)
    sw = sense_swing(res)
    assert sw.ok, sw


def test_swing_limits_can_fail():
    from estrel.signoff.sense_amp import DIP_MIN, SWING_HIGH, SWING_LOW, Swing
    assert Swing(SWING_LOW, SWING_HIGH, DIP_MIN).ok                  # at every limit
    assert Swing(SWING_LOW - 0.005, SWING_HIGH + 0.005, DIP_MIN + 0.005).ok   # just inside
    assert not Swing(SWING_LOW + 0.005, SWING_HIGH, DIP_MIN).ok      # just past, each limit
    assert not Swing(SWING_LOW, SWING_HIGH - 0.005, DIP_MIN).ok
    assert not Swing(SWING_LOW, SWING_HIGH, DIP_MIN - 0.005).ok


@pytest.mark.parametrize("corner,temps", [("tt", (27,)), ("ss", (-40, 125))])
@pytest.mark.parametrize("name", SA)
def test_tie_vectors_survive_the_handicap(name, corner, temps, rebuilt, sim_dut):
    from estrel.signoff.sense_amp import tie_check
    cell = rebuilt[name][0]
    assert tie_check(sim_dut[name], cell.fn, corner, temps, folder=workdir(name, f"tie_{corner}")) == []


@pytest.mark.parametrize("name", SA)
def test_dropped_tiebreak_is_caught_by_the_margin(name, rebuilt, sim_dut):
    """Planted fault: the tie-breaker's two fingers removed from the extracted netlist.  The
    same handicap the healthy cell survives must flip the sum = T - 1 tie vectors."""
    from estrel.signoff.sense_amp import drop_tiebreak
    from estrel.signoff.sense_amp import tie_check, tie_class
    cell = rebuilt[name][0]
    wd = workdir(name, "dmg_tiebreak")
    dut = sim_dut[name]
    broken = Dut(drop_tiebreak(dut.netlist, wd / "no_tiebreak.spice"), dut.subckt, dut.ports)
    fails = tie_check(broken, cell.fn, "tt", (27,), folder=wd / "tie")
    vectors = read_vectors(vectors_for(cell), cell.fn)
    t_minus_1 = [v for v in vectors if tie_class(cell.fn, v) == "T-1"]
    assert len(fails) == len(t_minus_1) and all("(T-1)" in f for f in fails), fails


@pytest.mark.parametrize("name", SA)
def test_bank_finger_moved_is_caught(name, rebuilt, sim_dut):
    """Damaged copy: one input finger moved from the input bank (XL) to the reference bank
    (XR), every device still there: LVS and the post-layout simulation both catch it."""
    from damage import move_bank_finger
    cell, gds, cdl = rebuilt[name]
    wd = workdir(name, "dmg_bank")
    lay = extract(gds, name, wd / "lvs", parasitics=False, probes=cell.probes)
    pin = cell.inputs[0]
    bad_lay = move_bank_finger(lay, wd / "moved.lvs.spice", pin, "XL", "XR")
    assert not netgen_lvs(bad_lay, name, cdl, name, wd / "lvs").match
    bad = Dut(move_bank_finger(sim_dut[name].netlist, wd / "moved.pex.spice", pin, "XL", "XR"),
              name, sim_dut[name].ports)
    res = functional_check(bad, "tt", (27,), read_vectors(vectors_for(cell), cell.fn),
                           fn=cell.fn, folder=wd / "func")[0]
    assert not res.passed, "a bank finger on the wrong side went unnoticed"


def montecarlo_table(sheet: str) -> list[tuple[str, float, int, int, int, int]]:
    """(section, temperature, samples, tie decisions, wrong, wrong elsewhere) of each row
    of a datasheet's "Mismatch Monte Carlo" table."""
    part = sheet.split("## Mismatch Monte Carlo", 1)[1].split("\n## ", 1)[0]
    out = []
    for line in part.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 6 and re.fullmatch(r"\w+_mm", cells[0]):
            out.append((cells[0], float(cells[1]), *(int(c) for c in cells[2:])))
    return out


@pytest.mark.parametrize("name", SA)
def test_montecarlo_no_wrong_tie_decision(name):
    """The datasheet's mismatch Monte Carlo: every run of MC_RUNS with all its samples, no
    wrong decision at the tie vectors or elsewhere.  The figures are the build's: stage 3
    makes them again from source and compares, and
    test_montecarlo_on_an_independent_bench draws samples of its own."""
    from estrel.signoff.sense_amp import MC_RUNS, MC_SAMPLES
    runs = montecarlo_table((CELLS / name / "datasheet.md").read_text())
    assert [(c, t) for c, t, *_ in runs] == list(MC_RUNS)
    assert all(n == MC_SAMPLES and ties > 0 for _, _, n, ties, _, _ in runs)
    assert [r for r in runs if r[4] or r[5]] == []


def test_montecarlo_table_reads_a_wrong_decision():
    """The reading above can fail: a wrong decision in the table, at a tie or elsewhere, is
    read as one."""
    from estrel.signoff.sense_amp import MC_SAMPLES
    sheet = (CELLS / SA[0] / "datasheet.md").read_text()
    row = next(l for l in sheet.splitlines() if re.match(r"\| tt_mm \| 27 \|", l))
    for bad in (row[:row.rindex("| 0 | 0 |")] + "| 1 | 0 |",
                row[:row.rindex("| 0 | 0 |")] + "| 0 | 2 |"):
        runs = montecarlo_table(sheet.replace(row, bad))
        assert [(c, t, w, o) for c, t, n, _, w, o in runs if w or o] == [
            ("tt_mm", 27.0, *(int(x) for x in bad.strip(" |").split("|")[-2:]))]
        assert all(n == MC_SAMPLES for _, _, n, *_ in runs)


@pytest.mark.parametrize("name", SA)
def test_montecarlo_counts_wrong_decisions(name, rebuilt, sim_dut):
    """The Monte Carlo can fail: the cell without its tie-breaker decides the T - 1 ties
    wrong in every sample."""
    from estrel.signoff.sense_amp import drop_tiebreak
    from estrel.signoff.sense_amp import montecarlo
    cell = rebuilt[name][0]
    wd = workdir(name, "dmg_mc")
    dut = sim_dut[name]
    broken = Dut(drop_tiebreak(dut.netlist, wd / "no_tiebreak.spice"), dut.subckt, dut.ports)
    r = montecarlo(broken, cell.fn, "tt_mm", 27.0, samples=4, folder=wd / "mc")
    assert r.wrong > 0, r


@pytest.mark.parametrize("name", SA)
def test_tie_check_turns_at_the_datasheet_margin(name, rebuilt, sim_dut):
    """The handicap check is as sharp as the datasheet says: 20 mV inside the stated margin
    of the sum = T ties every vector is right, 20 mV past it a sum = T tie fails."""
    from estrel.signoff.sense_amp import tie_check
    cell = rebuilt[name][0]
    margin = _sheet_number(name, "Tie margin, sum = T (") * 1e-3
    wd = workdir(name, "tie_edge")
    assert tie_check(sim_dut[name], cell.fn, "tt", (27,), margin - 0.02, wd / "inside") == []
    past = tie_check(sim_dut[name], cell.fn, "tt", (27,), margin + 0.02, wd / "past")
    assert past and all("(T)" in f for f in past), past


# ------------------------------------------------------------ sa figures on a second bench
def _sheet_number(name: str, figure: str) -> float:
    from estrel.pending import sheet_value
    v = sheet_value((CELLS / name / "datasheet.md").read_text(), figure)
    assert v is not None and re.match(r"^-?[\d.]+$", v), f"{name}: no number for {figure!r}: {v!r}"
    return float(v)


@pytest.mark.parametrize("name", SA)
def test_tie_margins_on_an_independent_bench(name, rebuilt, sim_dut):
    """tests/independent/sa.py, its own two-cycle decks: 25 mV inside the datasheet's tie
    margin the tie vector is decided right, 25 mV past it wrong, for the healthy cell at
    sum = T and for the cell without its tie-breaker at sum = T - 1; the healthy cell
    survives the "> 600 mV" it is credited with at sum = T - 1."""
    from independent import sa as ind
    from estrel.signoff.sense_amp import drop_tiebreak
    cell = rebuilt[name][0]
    wd = workdir(name, "indep_tie")
    net, ins = sim_dut[name].netlist, cell.inputs
    m_t = _sheet_number(name, "Tie margin, sum = T (") * 1e-3
    m_b = _sheet_number(name, "Tie margin, sum = T - 1, tie-breaker dropped") * 1e-3
    broken = drop_tiebreak(net, wd / "no_tiebreak.spice")
    t_vec, t1_vec = (1, 1, 0), (0, 0, 1)          # sum T after 000, sum T - 1 after 110
    q = lambda n, prev, vec, high, tag: ind.pair(n, name, ins, "tt", 27, prev, vec, high, wd / tag)["q"]
    assert q(net, (0, 0, 0), t_vec, VDD - (m_t - 0.025), "t_in") > VDD / 2
    assert q(net, (0, 0, 0), t_vec, VDD - (m_t + 0.025), "t_past") < VDD / 2
    assert q(broken, (1, 1, 0), t1_vec, VDD + (m_b - 0.025), "b_in") < VDD / 2
    assert q(broken, (1, 1, 0), t1_vec, VDD + (m_b + 0.025), "b_past") > VDD / 2
    assert q(net, (1, 1, 0), t1_vec, VDD + 0.6, "t1_600") < VDD / 2


SENSE_TOL = 0.025      # V: the sense-node figures on the second bench


def sense_levels_differ(bench: dict[str, float], sheet: dict[str, float]) -> dict[str, float]:
    """The sense-node figures where the second bench and the datasheet differ by more than
    SENSE_TOL (empty: they agree)."""
    return {k: round(abs(bench[k] - sheet[k]), 4) for k in bench
            if abs(bench[k] - sheet[k]) > SENSE_TOL}


@pytest.mark.parametrize("delta,agree", [(SENSE_TOL - 0.001, True), (SENSE_TOL + 0.001, False)])
@pytest.mark.parametrize("sign", [+1, -1])
def test_sense_level_tolerance_turns_at_its_limit(delta, agree, sign):
    sheet = {"fallen_end": 0.05, "held_end": 1.75, "held_dip": 1.2}
    for k in sheet:
        bench = dict(sheet, **{k: sheet[k] + sign * delta})
        assert (sense_levels_differ(bench, sheet) == {}) is agree


@pytest.mark.parametrize("name", SA)
def test_sense_node_levels_on_an_independent_bench(name, rebuilt, sim_dut):
    """The datasheet's worst sense-node levels (worst of every vector at tt 27 C, ss -40 C
    and ss 125 C), met again on the second bench within 25 mV: the fallen node's highest end
    level, the other node's lowest end level and its deepest dip.  A level of one corner or
    vector reported for the worst of all would differ by more."""
    from independent import sa as ind
    cell = rebuilt[name][0]
    vectors = read_vectors(vectors_for(cell), cell.fn)
    runs = [ind.sense_levels(sim_dut[name].netlist, name, cell.inputs, corner, temp, vectors,
                             workdir(name, "indep_swing", f"{corner}_{temp:g}"))
            for corner, temp in (("tt", 27), ("ss", -40), ("ss", 125))]
    worst = ind.worst_levels(runs)
    sheet = {"fallen_end": _sheet_number(name, "Sense node that fell"),
             "held_end": _sheet_number(name, "Other sense node, end of evaluation"),
             "held_dip": _sheet_number(name, "Other sense node, deepest dip")}
    assert sense_levels_differ(worst, sheet) == {}, (worst, sheet, runs)


@pytest.mark.parametrize("name", SA)
def test_montecarlo_on_an_independent_bench(name, rebuilt, sim_dut):
    """Six mismatch draws in a control loop of the second bench: the healthy cell decides
    the sum = T tie right in each, with clock-to-Q spread over the draws (the draws differ),
    and the cell without its tie-breaker decides the sum = T - 1 tie wrong in some."""
    from independent import sa as ind
    from estrel.signoff.sense_amp import drop_tiebreak
    cell = rebuilt[name][0]
    wd = workdir(name, "indep_mc")
    net = sim_dut[name].netlist
    good = ind.mismatch_pair(net, name, cell.inputs, "tt_mm", 27, (0, 0, 0), (1, 1, 0),
                             range(1, 7), wd / "good")
    assert all(q > VDD / 2 for q, _ in good), good
    times = [t for _, t in good]
    assert max(times) - min(times) > 5e-12, times
    bad = ind.mismatch_pair(drop_tiebreak(net, wd / "no_tiebreak.spice"), name, cell.inputs,
                            "tt_mm", 27, (1, 1, 0), (0, 0, 1), range(1, 7), wd / "bad")
    assert any(q > VDD / 2 for q, _ in bad), bad
