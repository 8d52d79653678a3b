"""Self-test of the simulation layer on the datasheet reference (kit maj3_1 -> kit dfxtp_1).

* threshold functions: the sensitizing assignment of each pin decides Q (the majority's is
  the table the committed Liberty was made with), a weight vector with an input that can
  never decide is refused;
* the functional check passes the reference and catches broken DUTs (an asymmetric function
  from a miswired input, an inverted Q);
* results are deterministic (same numbers from two separate ngspice sessions);
* probes report internal nodes, and a per-vector input level can flip a result;
* a 5-input DUT (a behavioural majority of five driving the kit dfxtp_1) passes its own
  functional check and characterizes with its own sensitization;
* no function is assumed: a behavioural 2A + B + C >= 3 DUT (esth211's function, pins A B C
  like the majority) passes judged as itself and fails judged as the majority at exactly the
  vector where the two differ; every bench, reader and writer called without the function
  (or the Liberty writer without a cell's next_state) is an error;
* a small characterization writes a Liberty that OpenSTA reads without warnings, our reader
  gives back the figures, and one arc re-simulates within 5 % or 2 ps;
* a datasheet sets the cell, a same-function peer and the kit pair in columns, with both
  clock-only energies and a style's own rows and sections.
"""
from __future__ import annotations

import dataclasses
import re
from itertools import product

import pytest

from estrel import BUILD
from estrel.cells import MAJ3, ThresholdFunction, check_threshold, library
from estrel.signoff.characterize import CharConfig, arc_resim, characterize
from estrel.signoff.extract import subckt_ports
from estrel.signoff.sim import (VDD, Dut, functional_check, functional_deck, Session, SimError,
                                read_vectors, reference_dut, vector_faults, vectors_file)
from estrel.views.libread import figures
from estrel.views.liberty import sta_check, write_liberty

WORK = BUILD / "char" / "selftest"


@pytest.fixture(scope="module")
def ref() -> Dut:
    return reference_dut()


def _wrapper(ref: Dut, name: str, body: str) -> Dut:
    """A broken DUT built around the reference: same ports, different insides."""
    WORK.mkdir(parents=True, exist_ok=True)
    path = WORK / f"{name}.spice"
    path.write_text(f".include {ref.netlist}\n.subckt {name} Q CLK VPWR VGND VPB VNB A B C\n"
                    f"{body}\n.ends\n")
    return Dut.from_netlist(path, name, MAJ3.inputs)


# ----------------------------------------------------------------------------- functions
W211 = ThresholdFunction(("A", "B", "C"), (2, 1, 1), 3)
MAJ5 = ThresholdFunction(("A", "B", "C", "D", "E"), (1, 1, 1, 1, 1), 3)


def deciding(fn: ThresholdFunction, pin: str) -> bool:
    """With the other inputs at fn.sensitization(pin), Q follows pin."""
    levels = fn.sensitization(pin)
    q = [fn(*(x if p == pin else levels[p] for p in fn.inputs)) for x in (0, 1)]
    return q == [0, 1]


def test_maj3_sensitization_is_the_committed_table():
    # the table esmaj3tspc_1's committed Liberty was characterized with
    assert {p: MAJ3.sensitization(p) for p in MAJ3.inputs} == {
        "A": {"B": 1, "C": 0}, "B": {"A": 1, "C": 0}, "C": {"A": 1, "B": 0}}
    cell = next(c for c in library() if c.name == "esmaj3tspc_1")
    assert cell.fn == MAJ3 and cell.function(1, 1, 0) == 1 and cell.function(0, 0, 1) == 0
    assert cell.verilog_expr == MAJ3.verilog_expr == "(A & B) | (A & C) | (B & C)"


def test_every_sensitizing_assignment_is_listed():
    """Where the assignment of the other inputs changes a figure (setup, hold, toggling
    energy) the benches try each: the choice of ``sensitization`` first, then the rest."""
    assert MAJ3.sensitizations("A") == [{"B": 1, "C": 0}, {"B": 0, "C": 1}]
    assert W211.sensitizations("A") == [{"B": 1, "C": 0}, {"B": 0, "C": 1}, {"B": 1, "C": 1}]
    assert W211.sensitizations("B") == [{"A": 1, "C": 0}]
    assert len(MAJ5.sensitizations("C")) == 6                   # two of the four others on
    for fn in (MAJ3, W211, MAJ5):
        for pin in fn.inputs:
            assert fn.sensitizations(pin)[0] == fn.sensitization(pin)
            for lv in fn.sensitizations(pin):
                q = [fn(*(x if p == pin else lv[p] for p in fn.inputs)) for x in (0, 1)]
                assert q == [0, 1], (fn, pin, lv)


def test_weighted_sensitization_decides_nearest_the_tie():
    assert all(deciding(W211, p) for p in W211.inputs)
    # A (weight 2) decides with B alone on (sum 1 + 2 = T) before B and C on (2 + 2 > T)
    assert W211.sensitization("A") == {"B": 1, "C": 0}
    assert W211.sensitization("B") == {"A": 1, "C": 0}
    assert W211.sensitization("C") == {"A": 1, "B": 0}
    for pin in W211.inputs:     # the on-side sum is exactly T: the smallest margin there is
        on = {**W211.sensitization(pin), pin: 1}
        assert W211.weighted_sum(*(on[p] for p in W211.inputs)) == W211.threshold
    assert W211.verilog_expr == "(A & B) | (A & C)"


def test_five_input_majority_function():
    assert all(deciding(MAJ5, p) for p in MAJ5.inputs)
    assert MAJ5.sensitization("E") == {"A": 1, "B": 1, "C": 0, "D": 0}
    assert MAJ5.sensitization("A") == {"B": 1, "C": 1, "D": 0, "E": 0}
    assert len(MAJ5.verilog_expr.split(" | ")) == 10        # C(5, 3) minimal true sets
    assert [MAJ5(*v) for v in ((1, 1, 0, 0, 1), (1, 1, 0, 0, 0))] == [1, 0]


def test_input_that_never_decides_is_refused():
    # 3A + B >= 2: A alone reaches T, so B never matters; 4A + B + C >= 3 likewise for B, C
    for w, t in (((3, 1), 2), ((4, 1, 1), 3)):
        with pytest.raises(ValueError, match="can never decide Q"):
            check_threshold(w, t)
        with pytest.raises(ValueError, match="can never decide Q"):
            ThresholdFunction(tuple("ABC"[:len(w)]), w, t)
    with pytest.raises(ValueError, match="input 2 \\(weight 1\\), input 3 \\(weight 1\\)"):
        check_threshold((4, 1, 1), 3)
    cell = library()[0]
    with pytest.raises(ValueError, match="can never decide Q"):
        dataclasses.replace(cell, weights=(4, 1, 1), threshold=3)
    check_threshold((2, 1, 1), 3)           # every input decides somewhere: accepted


# ----------------------------------------------------------------------------- functional
def test_vector_file_covers_everything():
    vecs = read_vectors(vectors_file(MAJ3), MAJ3)
    assert sorted(vecs) == sorted((a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1))
    q = [MAJ3(*v) for v in vecs]
    assert any(x == 0 and y == 1 for x, y in zip(q, q[1:]))
    assert any(x == 1 and y == 0 for x, y in zip(q, q[1:]))


def test_reference_passes_and_is_deterministic(ref):
    runs = [functional_check(ref, "tt", [27], vectors_file(MAJ3), MAJ3, folder=WORK / f"func_ok{k}")[0]
            for k in (1, 2)]
    assert runs[0].passed, runs[0].failures
    assert runs[0].min_high > 0.95 * 1.8 and runs[0].max_low < 0.05 * 1.8
    assert [v.level for v in runs[0].vectors] == [v.level for v in runs[1].vectors]


def test_catches_asymmetric_miswiring(ref):
    # B's net drives the majority gate's A input too: Q = maj(B, B, C) = B, not maj(A, B, C).
    bad = _wrapper(ref, "bad_ab", "x1 B B C CLK Q VPWR VGND VPB VNB ref_maj3_dfxtp")
    res = functional_check(bad, "tt", [27], vectors_file(MAJ3), MAJ3, folder=WORK / "func_ab")[0]
    assert not res.passed
    # exactly the vectors where A decides (A != B and C sides with A)
    want = [i for i, (a, b, c) in enumerate(read_vectors(vectors_file(MAJ3), MAJ3))
            if MAJ3(a, b, c) != b]
    assert res.failures == want


def test_catches_inverted_q(ref):
    bad = _wrapper(ref, "bad_inv", "x1 A B C CLK qi VPWR VGND VPB VNB ref_maj3_dfxtp\n"
                                   "bq Q VGND v = {1.8} - v(qi)")
    res = functional_check(bad, "tt", [27], vectors_file(MAJ3), MAJ3, folder=WORK / "func_inv")[0]
    assert not res.passed and len(res.failures) == len(res.vectors)


def test_plain_deck_when_levels_are_vdd(ref):
    vecs = read_vectors(vectors_file(MAJ3), MAJ3)
    plain = functional_deck(ref, "tt", vecs, 4e-9, 40e-12, 5e-15, MAJ3)
    assert functional_deck(ref, "tt", vecs, 4e-9, 40e-12, 5e-15, MAJ3, [VDD] * len(vecs)) == plain
    assert [l.split()[0] for l in plain[0].splitlines() if l.startswith("v")][4:7] == ["va", "vb", "vc"]


def test_probes_and_input_levels(ref):
    """Probe the kit pair's inner net d (maj3_1 X = dfxtp_1 D).  At one vector of result 1
    the "1" inputs sit at 0.5 V: maj3_1 does not switch, d stays low, Q stays 0 and only that
    vector fails; at another the inputs sit 0.1 V above VDD, which changes no verdict."""
    vecs = read_vectors(vectors_file(MAJ3), MAJ3)
    weak = vecs.index((1, 0, 1))
    strong = vecs.index((0, 1, 1))
    highs = [0.5 if i == weak else VDD + 0.1 if i == strong else VDD for i in range(len(vecs))]
    res = functional_check(ref, "tt", [27], vecs, MAJ3, folder=WORK / "func_probe",
                           probes=["d"], input_high=highs)[0]
    assert res.failures == [weak]
    assert res.vectors[weak].got == 0 and res.vectors[weak].input_high == 0.5
    assert res.vectors[strong].input_high == pytest.approx(VDD + 0.1)
    for v in res.vectors:
        d_end, d_min = v.probe_end["d"], v.probe_min["d"]
        assert d_min <= d_end + 1e-6
        if v.index == weak:
            assert d_end < 0.5 * VDD
        elif v.expected:
            assert d_end > 0.95 * VDD and d_min > 0.9 * VDD     # settled before the edge
        else:
            assert d_end < 0.05 * VDD
    # the same levels as a function of the vector
    again = functional_check(ref, "tt", [27], vecs, MAJ3, folder=WORK / "func_probe_fn",
                             input_high=lambda v: 0.5 if v == (1, 0, 1) else VDD)[0]
    assert again.failures == [weak] and again.vectors[0].probe_end == {}


def test_probe_minimum_spans_the_evaluation(ref):
    """A node that follows Q through an RC (inside a wrapper around the kit pair): where Q
    rises its minimum over the evaluation phase is the low level it started from, its end
    value the high one; a node that does not exist is an error."""
    dut = _wrapper(ref, "probe_rc", "x1 A B C CLK Q VPWR VGND VPB VNB ref_maj3_dfxtp\n"
                                    "rq Q qd 1k\ncq qd VGND 20f")
    res = functional_check(dut, "tt", [27], vectors_file(MAJ3), MAJ3, folder=WORK / "func_rc",
                           probes=["qd", "x1.d"])[0]
    assert res.passed
    rises = [v for prev, v in zip(res.vectors, res.vectors[1:]) if (prev.expected, v.expected) == (0, 1)]
    assert rises
    for v in rises:
        assert v.probe_min["qd"] < 0.05 * VDD and v.probe_end["qd"] > 0.95 * VDD
        assert v.probe_end["x1.d"] > 0.95 * VDD
    with pytest.raises(Exception, match="probe nosuch"):
        functional_check(dut, "tt", [27], [(0, 0, 0), (1, 1, 0)], MAJ3,
                         folder=WORK / "func_nosuch", probes=["nosuch"])


# ----------------------------------------------------------------------------- five inputs
def behavioural_dut(ref: Dut, name: str, fn: ThresholdFunction) -> Dut:
    """A registered threshold gate of ``fn``: a smooth behavioural threshold (the weighted sum
    of the inputs against threshold - 0.5, in units of VDD) driving the kit dfxtp_1 of the
    reference netlist."""
    ff = "sky130_fd_sc_hd__dfxtp_1"
    conn = {"D": "dd"}
    ports = " ".join(conn.get(p, p) for p in subckt_ports(ref.netlist, ff))
    total = " + ".join(f"v({p.lower()})" if w == 1 else f"{w} * v({p.lower()})"
                       for w, p in zip(fn.weights, fn.inputs))
    body = (f"bsum dd VGND v = {VDD:g} / (1 + exp(-40 * (({total}) "
            f"/ {VDD:g} - {fn.threshold - 0.5:g})))\nxff {ports} {ff}")
    WORK.mkdir(parents=True, exist_ok=True)
    path = WORK / f"{name}.spice"
    path.write_text(f".include {ref.netlist}\n.subckt {name} Q CLK VPWR VGND VPB VNB "
                    f"{' '.join(fn.inputs)}\n{body}\n.ends\n")
    return Dut.from_netlist(path, name, fn.inputs)


def maj5_dut(ref: Dut) -> Dut:
    """A 5-input registered majority (sum of the inputs against 2.5 VDD)."""
    return behavioural_dut(ref, "maj5_dfxtp", MAJ5)


def maj5_vectors() -> list[tuple[int, ...]]:
    """Every combination, results alternating from 00000 (so every later vector follows the
    opposite result)."""
    ones = sorted((v for v in product((0, 1), repeat=5) if MAJ5(*v)), key=lambda v: (sum(v), v))
    zeros = sorted((v for v in product((0, 1), repeat=5) if not MAJ5(*v)), key=lambda v: (sum(v), v))
    return [v for pair in zip(zeros, ones) for v in pair]


def test_five_input_dut_functional(ref):
    dut = maj5_dut(ref)
    vecs = maj5_vectors()
    assert vector_faults(vecs, MAJ5) == []
    path = WORK / "maj5_vectors.txt"
    path.write_text("# A B C D E Q\n" + "".join(f"{' '.join(map(str, v))} {MAJ5(*v)}\n" for v in vecs))
    assert read_vectors(path, MAJ5) == vecs
    with pytest.raises(ValueError, match="want 'A B C D E \\[Q\\]'"):
        read_vectors(vectors_file(MAJ3), MAJ5)            # 3 columns for 5 inputs
    with pytest.raises(SimError, match="unknown \\['D', 'E'\\]"):
        Dut.from_netlist(dut.netlist, dut.subckt, MAJ3.inputs)      # the majority's pins
    res = functional_check(dut, "tt", [27], path, MAJ5, folder=WORK / "func_maj5")[0]
    assert res.passed, res.failures
    # the bench drives all five: E stuck at 0 (a wrapper that ties it) is caught
    stuck = _wrapper_n(ref, dut, "maj5_stuck_e", "x1 Q CLK VPWR VGND VPB VNB A B C D VGND maj5_dfxtp")
    bad = functional_check(stuck, "tt", [27], vecs, MAJ5, folder=WORK / "func_maj5_stuck")[0]
    assert bad.failures == [i for i, v in enumerate(vecs) if MAJ5(*v) != MAJ5(*v[:4], 0)]


def _wrapper_n(ref: Dut, inner: Dut, name: str, body: str) -> Dut:
    path = WORK / f"{name}.spice"
    path.write_text(f".include {inner.netlist}\n.subckt {name} Q CLK VPWR VGND VPB VNB A B C D E\n"
                    f"{body}\n.ends\n")
    return Dut.from_netlist(path, name, MAJ5.inputs)


# ----------------------------------------------------------------------------- no default function
# esth211's function: pins A B C like the majority, but 2A + B + C >= 3
W211_VECTORS = [(0, 0, 0), (1, 1, 0), (1, 0, 0), (1, 0, 1), (0, 1, 1), (1, 1, 1), (0, 1, 0),
                (0, 0, 1)]


def test_weighted_dut_is_judged_as_itself(ref):
    """A behavioural 2A + B + C >= 3 gate around the kit flop passes its functional check
    judged with its own function, and judged as the majority fails at exactly the vector where
    the two differ (B = C = 1 without A: weighted sum 2 < 3, but two of three inputs on)."""
    assert vector_faults(W211_VECTORS, W211) == []
    differ = [i for i, v in enumerate(W211_VECTORS) if W211(*v) != MAJ3(*v)]
    assert [W211_VECTORS[i] for i in differ] == [(0, 1, 1)]
    dut = behavioural_dut(ref, "th211_dfxtp", W211)
    own = functional_check(dut, "tt", [27], W211_VECTORS, W211, folder=WORK / "func_th211")[0]
    assert own.passed, own.failures
    as_maj = functional_check(dut, "tt", [27], W211_VECTORS, MAJ3,
                              folder=WORK / "func_th211_as_maj3")[0]
    assert as_maj.failures == differ
    assert as_maj.vectors[differ[0]].got == 0 and as_maj.vectors[differ[0]].expected == 1


def _no_fn_calls():
    """Each public bench, reader and writer that once fell back to the majority, called
    without the function; the other arguments are stand-ins (the call fails on binding)."""
    from estrel.signoff.sim import FunctionalBench
    return {
        "Dut.from_netlist": (lambda: Dut.from_netlist(WORK / "none.spice", "none"), "'inputs'"),
        "read_vectors": (lambda: read_vectors(vectors_file(MAJ3)), "'fn'"),
        "functional_deck": (lambda: functional_deck(None, "tt", [(0, 0, 0)], 4e-9, 40e-12, 5e-15),
                            "'fn'"),
        "FunctionalBench": (lambda: FunctionalBench(None, "tt", [(0, 0, 0)]), "'fn'"),
        "functional_check": (lambda: functional_check(None, "tt", [27], [(0, 0, 0)]), "'fn'"),
        "write_liberty": (lambda: write_liberty(WORK / "none.lib", [None], {"none": 1.0}),
                          "'next_state'"),
    }


@pytest.mark.parametrize("name", sorted(_no_fn_calls()))
def test_no_function_is_assumed(name):
    call, missing = _no_fn_calls()[name]
    with pytest.raises(TypeError, match=f"missing 1 required .*argument: {missing}"):
        call()


TINY = CharConfig(clk_slews=(0.01e-9,), loads=(20e-15,),
                  constraint_clk_slews=(0.01e-9,), data_slews=(0.01e-9,), constraint_load=20e-15)


def test_five_input_dut_characterizes(ref):
    """One source per input, E's setup measured with A = B = 1, C = D = 0, a capacitance for
    each of the five inputs, and a Liberty with the function as next_state.  Its cost by
    figure is printed (transients, CPU-s), as the build's cost report gives it."""
    dut = maj5_dut(ref)
    ch = characterize(dut, MAJ5, "tt", [27], TINY, folder=WORK / "char_maj5", pins=["E"])[0]
    figs = ch.cost["characterization"]
    print("five-input DUT, tt 27 C, E's setup and hold at one table point, 6 assignments: "
          + "; ".join(f"{f} {r['transients']} transients {r['cpu_s']:.1f} CPU-s"
                      for f, r in figs.items()))
    assert {"clock-to-Q and transition", "setup", "hold", "capacitance", "energy"} <= set(figs)
    assert all(r["transients"] > 0 and r["cpu_s"] > 0 for r in figs.values())
    assert set(ch.pin_cap) == {"A", "B", "C", "D", "E", "CLK"} and set(ch.setup) == {"E"}
    deck = (WORK / "char_maj5" / "char.cir").read_text()
    sources = [l.split()[0] for l in deck.splitlines() if l.startswith("v")]
    assert [v for v in sources
            if v not in ("vpwr", "vpb", "vgnd", "vnb", "vclki", "vclk", "vwatch")] == [
        "va", "vb", "vc", "vd", "ve"]
    log = (WORK / "char_maj5" / "char.log").read_text()
    assert "alter @vd[pulse] = [ 0 0" in log and "alter @vb[pulse] = [ 1.8 1.8" in log
    # the behavioural gate has no input capacitance; the bench still measured each pin
    assert all(abs(ch.pin_cap[p]["worst"]) < 0.05e-15 for p in MAJ5.inputs)
    assert 0 < ch.setup["E"]["rise"].values[0][0] < 1e-9
    lib = write_liberty(WORK / "maj5.lib", [ch], {dut.subckt: 1.0},
                        next_state={dut.subckt: MAJ5.verilog_expr})
    assert sta_check(lib) == []
    t = figures(lib)
    assert (dut.subckt, "E", "CLK", "setup_rising", "rise_constraint") in t
    assert (dut.subckt, "D", "capacitance") in t
    # a cell left out of next_state is named, never given a function from its pins
    for given in ({}, {"other_cell": MAJ5.verilog_expr}):
        with pytest.raises(ValueError, match=f"no next_state .* for cell\\(s\\) {dut.subckt}$"):
            write_liberty(WORK / "maj5_bad.lib", [ch], {dut.subckt: 1.0}, next_state=given)


SMALL = CharConfig(clk_slews=(0.01e-9, 0.5e-9), loads=(0.5e-15, 20e-15),
                   constraint_clk_slews=(0.01e-9,), data_slews=(0.01e-9,), constraint_load=20e-15)


@pytest.fixture(scope="module")
def small_lib(ref):
    ch = characterize(ref, MAJ3, "tt", [27], SMALL, folder=WORK / "char_small")[0]
    lib = write_liberty(WORK / "small.lib", [ch], {ref.subckt: 30.03},
                        next_state={ref.subckt: MAJ3.verilog_expr})
    return ch, lib


def test_liberty_reads_clean_and_round_trips(small_lib):
    ch, lib = small_lib
    assert sta_check(lib) == []
    t = figures(lib)
    cr = t[(ch.cell, "Q", "CLK", "rising_edge", "cell_rise")]
    assert cr.values[0][0] == pytest.approx(ch.cell_rise.values[0][0] * 1e9, abs=1e-6)
    su = t[(ch.cell, "A", "CLK", "setup_rising", "rise_constraint")]
    assert su.values[0][0] == pytest.approx(ch.setup["A"]["rise"].values[0][0] * 1e9, abs=1e-6)
    cap = t[(ch.cell, "CLK", "capacitance")]
    assert cap.values[0][0] == pytest.approx(ch.pin_cap["CLK"]["worst"] * 1e12, abs=1e-6)


def test_arc_resim_matches_table(ref, small_lib):
    ch, lib = small_lib
    t = figures(lib)
    want = t[(ch.cell, "Q", "CLK", "rising_edge", "cell_fall")].values[1][1]
    got = arc_resim(ref, MAJ3, "Q", "cell_fall", 1, 1, cfg=SMALL, folder=WORK / "arc1")
    assert abs(got - want) <= max(0.05 * abs(want), 0.002)
    want = t[(ch.cell, "B", "CLK", "hold_rising", "fall_constraint")].values[0][0]
    got2 = arc_resim(ref, MAJ3, "B", "fall_constraint", 0, 0, timing_type="hold_rising", cfg=SMALL,
                     folder=WORK / "arc2")
    assert abs(got2 - want) <= max(0.05 * abs(want), 0.002)
    # deterministic: a second session gives the same number
    assert arc_resim(ref, MAJ3, "Q", "cell_fall", 1, 1, cfg=SMALL, folder=WORK / "arc3") == got


def test_datasheet_columns_and_style_hook(small_lib, tmp_path):
    """Columns: the cell, a same-function peer, the kit pair; both clock-only energies; a
    style's rows and sections; a figure a column lacks shows a dash."""
    from estrel.build import with_same_function
    from estrel.signoff.characterize_cell import same_function
    from estrel.views.datasheet import NONE, REF, cell_column, reference_column, write_datasheet
    ch, _ = small_lib
    cell = next(c for c in library() if c.name == "esmaj3tspc_1")
    peer = dataclasses.replace(cell, name="esmaj3zz_1", style="sa")
    other = dataclasses.replace(cell, name="esth211zz_1", weights=(2, 1, 1), threshold=3)
    assert same_function(cell, [cell, other, peer]) == [peer]
    assert [c.name for c in with_same_function([peer], [cell, other])] == ["esmaj3zz_1", "esmaj3tspc_1"]
    cols = [cell_column(cell, ch), cell_column(peer, ch), reference_column(ch)]
    sheet = write_datasheet(cell, cols, tmp_path, extra=[("Sense-node swing", "V", {peer.name: "1.79"}),
                                                         ("Tie margin", "mV", ["1", "2", "3"])],
                            sections="## From the hook\n\nText.").read_text()
    assert f"| Figure | Unit | esmaj3tspc_1 | esmaj3zz_1 | {REF} |" in sheet
    e = ch.energy
    low, high = f"{e['static_low_cycle'] * 1e15:.1f}", f"{e['static_high_cycle'] * 1e15:.1f}"
    worst = f"{e['static_worst_cycle'] * 1e15:.1f}"
    assert f"| Energy per cycle, clock only, Q = 0 (worst input vector) | fJ | {low} | {low} | {low} |" in sheet
    assert f"| Energy per cycle, clock only, Q = 1 (worst input vector) | fJ | {high} | {high} | {high} |" in sheet
    assert f"| Energy per cycle, clock only, worst | fJ | {worst} | {worst} | {worst} |" in sheet
    assert max(e["static_low_cycle"], e["static_high_cycle"]) == e["static_worst_cycle"]
    # the one table that says how each figure is measured
    assert sheet.count("## How each figure is measured") == 1
    assert f"| Energy, clock only | every input vector held" in sheet
    assert f"| Clock-to-Q, Q rise (10 ps CLK, 5 fF) | ps | {NONE} | {NONE} | {NONE} |" in sheet  # SMALL has no 5 fF
    assert f"| Sense-node swing | V | {NONE} | 1.79 | {NONE} |" in sheet
    assert "| Tie margin | mV | 1 | 2 | 3 |" in sheet
    assert sheet.index("## From the hook") < sheet.index("## Device choice")
    assert (tmp_path / "delay_vs_load.png").is_file()
    with pytest.raises(ValueError, match="first column must be the cell"):
        write_datasheet(cell, cols[1:], tmp_path)
    with pytest.raises(ValueError, match="no column"):
        write_datasheet(cell, cols, tmp_path, extra=[("x", "V", {"nosuch_1": "1"})])
    with pytest.raises(ValueError, match="2 values for 3 columns"):
        write_datasheet(cell, cols, tmp_path, extra=[("x", "V", ["1", "2"])])


# ----------------------------------------------------------------------------- the session
# What ngspice 45 printed on the development host (8 cores, 2026-12-17) when the run of
# _stuck_run below gave up at the CLK edge; the project's CI host ran the same deck through
# (its floating point lands the 2 ps steps elsewhere), so the retry is tried by replaying it.
NGSPICE_STUCK = ['doAnalyses: TRAN:  Timestep too small; time = 6.95919e-09, timestep = 2.5e-24: '
                 'trouble with node "vclk#branch"', "", "", "tran simulation(s) aborted"]


def _stuck_run(ref, folder: str, replays: int):
    """The setup/hold run of the kit pair that ngspice 45 gave up on at 6.95919 ns on one
    host, with its first ``replays`` transients answered by NGSPICE_STUCK after they ran."""
    from estrel.signoff.characterize import Bench
    with Bench(ref, MAJ3, "tt", WORK / folder) as b:
        real_cmd, seen = b.s.cmd, []

        def cmd(text: str) -> list[str]:
            out = real_cmd(text)
            if text.startswith("tran "):
                seen.append(text)
                if len(seen) <= replays:
                    return [l for l in out if not re.search(r"too small|aborted", l, re.I)] \
                        + NGSPICE_STUCK
            return out
        b.s.cmd = cmd
        b.s.temp(27)
        b.s.alter_dc("va", VDD)
        b.s.alter_dc("vc", 0)
        b.s.alter_pulse("vb", 0, VDD, 1.36019e-09, 2.5e-09, 2.5e-09, 1e-09, 1)
        b.s.alter_pulse("vclki", 0, VDD, 3e-11, 2e-11, 2e-11, 2.90194e-10, 1)
        b.s.alter_pulse("vclk", 0, VDD, 6.95919e-09, 1.66667e-11, 1.66667e-11, 2.48333e-09, 2)
        b.load(5e-15)
        b.s.tran(7.50655e-09, 2e-12)
        end = b.s.meas(["qend find v(q) at=7.5e-09"])["qend"]
    return end, seen, b.s.logpath.read_text()


def test_transient_at_the_recorded_breakpoint_reads_q_to_the_end(ref):
    """The recorded run, as it is: whether or not this host's ngspice gives up at the edge
    (and the session runs it again), Q is read at the end."""
    end, seen, _ = _stuck_run(ref, "stuck", replays=0)
    assert end is not None and end > VDD / 2, end
    assert 1 <= len(seen) <= 1 + Session.RETRIES


def test_transient_stuck_at_a_breakpoint_runs_again(ref):
    """ngspice's "timestep too small" before the end (replayed): the session runs the
    transient again with a 0.05 % smaller step, logs it, and Q is read to the end."""
    end, seen, log = _stuck_run(ref, "stuck_replay", replays=1)
    assert "tran again with a 0.0005 smaller step" in log
    assert [t.split()[1] for t in seen] == ["2e-12", "1.999e-12"]
    assert end is not None and end > VDD / 2, end


def test_transient_stuck_every_time_is_an_error(ref):
    """Stuck on every retry: after RETRIES smaller steps the session raises, naming the
    message; it never returns a run that did not reach its end."""
    with pytest.raises(SimError, match="(?i)timestep too small"):
        _stuck_run(ref, "stuck_always", replays=1 + Session.RETRIES)


def test_stopped_run_leaves_the_next_one_alone(ref):
    """A run stopped where its condition is met says so and ends there; runs after stopped
    ones give what a fresh session gives (ngspice 45 can leave a pause pending after a stop,
    which the session sees and runs again)."""
    from estrel.signoff.characterize import Bench
    from estrel.signoff.constraint import Arc, Point

    def runs(folder, offsets):
        with Bench(ref, MAJ3, "tt", WORK / folder) as b:
            b.s.temp(27)
            cons = b.constraints(b.plan_period())
            arc, pt = Arc("A", "setup", True), Point(10e-12, 10e-12)
            lv = MAJ3.sensitization("A")
            return [cons.run(arc, pt, lv, v, True) for v in offsets]
    near = [200e-12, 250e-12, 150e-12, 260e-12]     # fails (stopped) and passes in turn
    seq = runs("stop_seq", near)
    assert any(not r.ok for r in seq) and any(r.ok for r in seq)
    for v, r in zip(near, seq):
        fresh = runs(f"stop_fresh_{v * 1e12:.0f}", [v])[0]
        assert (r.ok, r.d, r.held) == (fresh.ok, fresh.d, fresh.held), v
