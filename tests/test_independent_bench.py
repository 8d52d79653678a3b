"""Stage 3: every Liberty entry and every datasheet figure against the independent bench.

The bench (tests/independent/) is written apart from estrel.signoff.characterize: its own
decks and stimuli (kit dfxtp_1 flops launching the data of a clock-to-Q walk over the
vector file and through each input and edge alone; setup and hold trials just inside and
just outside each claimed value at every sensitizing assignment, at the datasheet's point
and at points of every setup and hold table read from its own indices (3 x 3: the largest
data slew at the first CLK slew, the middle of both, the slowest CLK slew at the first data
slew); settled pin charge in every state; supply energy of a running clock per input
vector and per toggling input), its own windows and its own reading of the results.  What
a cell claims is read as a library user reads it: timing and power totals through OpenSTA
on a small chain (kit dfxtp_1 -> the cell -> a load), plain numbers with liberty-parser
(estrel.views.libread.figures), datasheet figures from the table.  Tolerances:
tests/independent/judge.py.

Damaged copies each caught here: Liberty cell_rise and cell_fall swapped; a setup table
replaced by the hold table; a pin capacitance doubled; the datasheet's clock-only energy
replaced by the mean of its two cases; rise_power and fall_power swapped; Q transitions
swapped; and planted faults (tests/planted/constraint_data_ramp_*.patch, deliberate test
bugs applied to a copy of estrel/): a constraint bench whose data ramp is 0.6 x and
1 / 0.6 x as long as the slew says, its setup at the largest data slew searched by the copy
and compared as the committed tables are (the unpatched copy passes).  Each tolerance is
tried just inside and just past its limit, on both sides, in its pure form and on the real
figures (capacitance, energy, OpenSTA's power, the setup/hold step, the datasheet's printed
constraints); each coverage and consistency check is shown failing.
"""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import pytest

from conftest import workdir
from estrel import CELLS
from estrel.cells import library
from estrel.kit import hd_dir
from estrel.pending import INDEPENDENT_SHORT, independent_short_id
from estrel.pending import rows as read_pending_rows
from estrel.signoff.characterize import CharConfig
from estrel.signoff.characterize_cell import LIBRARY_TT
from estrel.signoff.extract import extract
from estrel.signoff.sim import clean_netlist, vectors_file
from estrel.views.datasheet import REF
from estrel.views.libread import figures

import independent as ind
from independent import bench as B
from independent import judge as J
from independent import liberty as L
from independent import sheet as SH
from independent import sta as STA
from independent.spice import VDD

NAMES = [c.name for c in library()]
CELL = {c.name: c for c in library()}
CFG = CharConfig()          # the conditions the datasheet states (slews, loads, windows)
KIT_MAJ3, KIT_DFF = "sky130_fd_sc_hd__maj3_1", "sky130_fd_sc_hd__dfxtp_1"
DATASHEET_LOADS = (0.5e-15, 5e-15)


def cell_lib(name: str) -> Path:
    return CELLS / name / f"{name}__{LIBRARY_TT}.lib"


def sheet(name: str) -> Path:
    return CELLS / name / "datasheet.md"


def clean(netlist: Path) -> Path:
    """Magic's netlist without the **FLOATING remarks ngspice refuses."""
    return clean_netlist(netlist, netlist.with_suffix(".clean.spice"))


def liberty_points(name: str) -> list[tuple[float, float]]:
    """The datasheet's two clock-to-Q points and the table's far corner (largest CLK slew,
    Q's max_capacitance)."""
    cmax = L.max_capacitance(cell_lib(name), name)
    s0 = min(CFG.clk_slews)
    return [(s0, DATASHEET_LOADS[0]), (s0, DATASHEET_LOADS[1]), (max(CFG.clk_slews), cmax)]


DATASHEET_POINT = (CFG.constraint_clk_slews[0], CFG.data_slews[0])


def same_point(a: tuple[float, float], b: tuple[float, float]) -> bool:
    """Two (CLK slew, data slew) points alike to 1 fs (the Liberty's ns to 6 decimals)."""
    return all(abs(x - y) < 1e-15 for x, y in zip(a, b))


def table_points(name: str, liberty: Path | None = None) -> list[tuple[float, float]]:
    """Where the setup and hold tables of ``name`` are compared with the bench besides the
    datasheet's point (whose trials are those of the datasheet's conditions): the points
    independent/liberty.py:constraint_points reads from the Liberty's own indices (3 x 3:
    the largest data slew at the first CLK slew, the middle of both, the slowest CLK slew
    at the first data slew: a slow CLK ramp is where a bench's frame goes wrong first, a
    characterizer that read Q before its first pulse had settled claimed 1.27 ns setups
    there; a data ramp made 0.6 x as long moved values by up to 313 ps at the largest data
    slew and by 3.3 ps at the first)."""
    return [pt for pt in L.constraint_points(liberty or cell_lib(name), name)
            if not same_point(pt, DATASHEET_POINT)]


def conditions(period: float) -> dict[str, float]:
    return {"constraint_clk_slew": DATASHEET_POINT[0],
            "constraint_data_slew": DATASHEET_POINT[1], "constraint_load": CFG.constraint_load,
            "watch": CFG.watch, "pushout": CFG.pushout, "energy_period": period,
            "energy_clk_slew": CFG.energy_clk_slew, "energy_data_slew": CFG.energy_data_slew,
            "energy_load": CFG.energy_load}


def column(name: str, col: str, path: Path | None = None) -> dict[str, str]:
    """{figure: text} of column ``col`` in ``name``'s datasheet (or the one at ``path``)."""
    _, rows, _ = SH.table(path or sheet(name))
    return {fig: vals[col] for fig, vals in rows.items() if col in vals}


def units_of(name: str) -> dict[str, str]:
    return SH.table(sheet(name))[2]


def period_of(name: str, col: str) -> float:
    return float(column(name, col)["Energy: clock period of the cycle"]) * 1e-9


def predict(name: str, liberty: Path, folder: Path,
            constraint_point: tuple[float, float] = DATASHEET_POINT) -> STA.Predictions:
    return STA.predict(name, CELL[name].inputs, liberty, folder, liberty_points(name),
                       *constraint_point, CFG.constraint_load,
                       period_of(name, name), CFG.energy_clk_slew, CFG.energy_load)


def constraint_row(pin: str, kind: str, edge: str) -> str:
    return f"{kind.capitalize()}, {pin} {edge}"


# ------------------------------------------------------------------ the bench, once
@pytest.fixture(scope="module")
def netlists(rebuilt) -> dict[str, Path]:
    """Extracted netlists (parasitic capacitance) of every cell, rebuilt from source (the
    layout generator's GDS, as stage 1 has it: the bench runs while stage 3's rebuild of the
    library is still characterizing), and of the kit's maj3_1 and dfxtp_1."""
    out = {}
    for name in NAMES:
        gds = rebuilt[name][1]
        out[name] = clean(extract(gds, name, workdir("independent", "extract", name),
                                  parasitics=True, probes=CELL[name].probes))
    kit = hd_dir() / "gds" / "sky130_fd_sc_hd.gds"
    for cell in (KIT_MAJ3, KIT_DFF):
        out[cell] = clean(extract(kit, cell, workdir("independent", "extract", cell),
                                  parasitics=True))
    return out


@pytest.fixture(scope="module")
def predictions() -> dict[str, STA.Predictions]:
    return {n: predict(n, cell_lib(n), workdir("independent", "sta", n)) for n in NAMES}


def point_folder(pt: tuple[float, float]) -> str:
    return f"clk{pt[0] * 1e12:.0f}ps_data{pt[1] * 1e12:.0f}ps"


@pytest.fixture(scope="module")
def table_predictions() -> dict[str, dict[tuple[float, float], STA.Predictions]]:
    """OpenSTA's reading of each cell's Liberty at each of its table points."""
    return {n: {pt: predict(n, cell_lib(n), workdir("independent", "sta_table", n,
                                                    point_folder(pt)), pt)
                for pt in table_points(n)} for n in NAMES}


def kit_pair_claims() -> dict[tuple[str, str, str], float]:
    ref = column(NAMES[0], REF)
    return {(p, kind, edge): float(ref[constraint_row(p, kind, edge)]) * 1e-12
            for p in ("A", "B", "C") for kind in ("setup", "hold") for edge in ("rise", "fall")}


@pytest.fixture(scope="module")
def duts(netlists) -> dict[str, B.Dut]:
    out = {n: B.cell_dut(n, netlists[n], CELL[n].fn)
           for n in NAMES}
    out[REF] = B.kit_pair_dut(netlists[KIT_MAJ3], netlists[KIT_DFF])
    return out


@pytest.fixture(scope="module")
def measured(duts, netlists, predictions, table_predictions) -> dict[str, ind.Measured]:
    specs = []
    for n in NAMES:
        cell = CELL[n]
        vectors = ind.walk_vectors(duts[n], ind.read_vectors(vectors_file(cell.fn), len(cell.inputs)))
        specs.append(ind.Spec(duts[n], vectors, liberty_points(n), predictions[n].constraint,
                              conditions(period_of(n, n)), workdir("independent", "bench", n),
                              {pt: pr.constraint for pt, pr in table_predictions[n].items()}))
    specs.append(ind.Spec(duts[REF], ind.walk_vectors(duts[REF], ind.read_vectors(
                              vectors_file(CELL[NAMES[0]].fn), 3)),
                          [(min(CFG.clk_slews), c) for c in DATASHEET_LOADS], kit_pair_claims(),
                          conditions(period_of(NAMES[0], REF)), workdir("independent", "bench", "ref")))
    return ind.measure_all(specs, netlists[KIT_DFF], workers=len(os.sched_getaffinity(0)))


# ------------------------------------------------------------------ comparisons
def delay_findings(m: ind.Measured, pred: STA.Predictions, log: bool = False) -> list:
    """OpenSTA's clock-to-Q and Q slew at each point against the walk's worst edge."""
    out, use = [], {"delay": 0.0, "slew": 0.0}
    for pt, edges in pred.delay.items():
        for edge, (delay, slew) in edges.items():
            rising = edge == "rise"
            what = f"{m.dut.name} Q {edge} at CLK slew {pt[0]:.3g} s, load {pt[1]:.3g} F"
            edge_at = m.worst_edge(pt, rising)
            worst = edge_at.delay
            out += J.compare(f"{what}: delay", worst, delay, J.DELAY)
            out += J.compare(f"{what}: slew", m.worst_slew(pt, rising), slew, J.SLEW)
            use["delay"] = max(use["delay"], J.used(worst, delay, J.DELAY))
            use["slew"] = max(use["slew"], J.used(m.worst_slew(pt, rising), slew, J.SLEW))
            if log:
                print(f"{what}: OpenSTA {delay * 1e12:.1f} ps / {slew * 1e12:.1f} ps, bench "
                      f"{worst * 1e12:.1f} ps (slowest at {edge_at.prev} -> {edge_at.vec}) / "
                      f"{m.worst_slew(pt, rising) * 1e12:.1f} ps")
    if log:
        print(f"{m.dut.name}: largest share of the allowance used: delay {use['delay']:.0%}, "
              f"slew {use['slew']:.0%}")
    return out


def constraint_findings(results) -> list[str]:
    return [f"{k}: inside {ins}, outside {outs}"
            for k, (ins, outs) in ind.claim_verdicts(results).items()
            if not J.constraint_claim_holds(ins, outs)]


def scalar(figs: dict, key: tuple, unit: float) -> float:
    """A scalar of libread.figures in SI units."""
    return figs[key].values[0][0] * unit


def capacitance_findings(m: ind.Measured, liberty: Path, cell: str, log: bool = False) -> list:
    out, use = [], 0.0
    figs = figures(liberty)
    for pin in (*m.dut.inputs, "CLK"):
        nums = {a: scalar(figs, (cell, pin, a), 1e-12)
                for a in ("rise_capacitance", "fall_capacitance", "capacitance")}
        got = m.cap(pin)
        for attr, key in (("rise_capacitance", "rise"), ("fall_capacitance", "fall"),
                          ("capacitance", "worst")):
            out += J.compare(f"{cell} {pin} {attr}", got[key], nums[attr], J.CAPACITANCE)
            use = max(use, J.used(got[key], nums[attr], J.CAPACITANCE))
        if log:
            print(f"{cell} {pin}: Liberty {nums['rise_capacitance'] * 1e15:.3f} / "
                  f"{nums['fall_capacitance'] * 1e15:.3f} fF, bench {got['rise'] * 1e15:.3f} / "
                  f"{got['fall'] * 1e15:.3f} fF (rise / fall, worst state)")
    if log:
        print(f"{cell}: largest share of the allowance used: capacitance {use:.0%}")
    return out


def near_worst(cases: dict, total) -> list:
    """The cases whose total lies within the energy tolerance of the largest."""
    top = max(total(v) for v in cases.values())
    return [k for k, v in cases.items() if total(v) >= top - J.ENERGY.allowed(top)]


def power_findings(m: ind.Measured, liberty: Path, cell: str) -> list[str]:
    """Liberty CLK internal power: the two parts of a worst clock-only cycle; Q internal
    power: a worst toggling input's Q-rise cycle less C VDD^2 and the clock-only cycle, its
    Q-fall cycle less the clock-only cycle (any case within the tolerance of the worst)."""
    figs, e = figures(liberty), m.energy
    p = {(pin, edge): scalar(figs, (cell, pin, rel, "internal_power", f"{edge}"), 1e-12)
         for pin, rel in (("CLK", ""), ("Q", "CLK")) for edge in ("rise_power", "fall_power")}
    cl = e.load * VDD ** 2
    print(f"{cell}: Liberty internal power (fJ) " + ", ".join(
        f"{pin} {edge} {v * 1e15:.2f}" for (pin, edge), v in sorted(p.items())))
    statics = {v: (e.static_rise[v], e.static[v] - e.static_rise[v]) for v in e.static}
    worst_static = max(e.static.values())
    out = []
    clk_ok = any(J.power_holds(r, p[("CLK", "rise_power")], e.static[v]) and
                 J.power_holds(f, p[("CLK", "fall_power")], e.static[v])
                 for v in near_worst(statics, sum) for r, f in [statics[v]])
    if not clk_ok:
        out.append(f"{cell} CLK internal power {p[('CLK', 'rise_power')]:.4g} / "
                   f"{p[('CLK', 'fall_power')]:.4g} J: no worst clock-only cycle splits so "
                   f"({ {v: statics[v] for v in near_worst(statics, sum)} })")
    q_ok = any(J.power_holds(r - cl - worst_static, p[("Q", "rise_power")], r + worst_static) and
               J.power_holds(f - worst_static, p[("Q", "fall_power")], f + worst_static)
               for k in near_worst(e.toggle, sum) for r, f in [e.toggle[k]])
    if not q_ok:
        out.append(f"{cell} Q internal power {p[('Q', 'rise_power')]:.4g} / "
                   f"{p[('Q', 'fall_power')]:.4g} J: no worst toggling cycle pair gives it "
                   f"({ {k: e.toggle[k] for k in near_worst(e.toggle, sum)} }, clock only "
                   f"{worst_static:.4g} J)")
    return out


def opensta_power_findings(m: ind.Measured, pred: STA.Predictions) -> list:
    e = m.energy
    toggle = max((r + f) / 2 for r, f in e.toggle.values())
    print(f"{m.dut.name}: OpenSTA energy per cycle {pred.energy_clock_only * 1e15:.2f} fJ clock "
          f"only, {pred.energy_toggle * 1e15:.2f} fJ Q toggling; bench "
          f"{max(e.static.values()) * 1e15:.2f} / {toggle * 1e15:.2f} fJ")
    return (J.compare(f"{m.dut.name} OpenSTA energy per cycle, clock only", max(e.static.values()),
                      pred.energy_clock_only, J.ENERGY)
            + J.compare(f"{m.dut.name} OpenSTA energy per cycle, Q toggling (load included)",
                        toggle, pred.energy_toggle, J.ENERGY))


def measured_figure(m: ind.Measured, figure: str) -> tuple[float, J.Tolerance] | None:
    """The bench's measurement of a datasheet figure of DUT ``m`` (SI units), None for a
    figure of another kind (geometry, setup and hold, a style's own rows)."""
    e, cl, f = m.energy, m.energy.load * VDD ** 2, m.dut.f
    if (mm := re.match(r"Clock-to-Q, Q (rise|fall) \((\d+) ps CLK, ([\d.]+) fF\)", figure)):
        pt = (float(mm.group(2)) * 1e-12, float(mm.group(3)) * 1e-15)
        pt = next(p for p in m.walk if abs(p[0] - pt[0]) < 1e-15 and abs(p[1] - pt[1]) < 1e-19)
        return m.worst_edge(pt, mm.group(1) == "rise").delay, J.DELAY
    if (mm := re.match(r"(\w+) capacitance \(worst state\)", figure)):
        return m.cap(mm.group(1))["worst"], J.CAPACITANCE
    if figure.startswith("Energy per cycle, Q toggling, worst input"):
        return max((r + f_ - cl) / 2 for r, f_ in e.toggle.values()), J.ENERGY
    if figure.startswith("Energy per cycle, clock only, Q = 0"):
        return max(v for k, v in e.static.items() if not f(k)), J.ENERGY
    if figure.startswith("Energy per cycle, clock only, Q = 1"):
        return max(v for k, v in e.static.items() if f(k)), J.ENERGY
    if figure.startswith("Energy per cycle, clock only, worst"):
        return max(e.static.values()), J.ENERGY
    return None


UNITS = {"ps": 1e-12, "fF": 1e-15, "fJ": 1e-15}


def datasheet_findings(m: ind.Measured, values: dict[str, str], units: dict[str, str],
                       log: bool = False) -> list:
    """Each measured figure of a column against its printed value (the tolerance plus half a
    unit of the last printed digit); a measured figure printed as no plain number is a
    finding, never skipped."""
    out = []
    for figure, text in values.items():
        got = measured_figure(m, figure)
        if got is None:
            continue
        num = SH.number(text)
        if num is None:
            out.append(f"{m.dut.name}: {figure}: datasheet {text!r} is no number")
            continue
        measured, tol = got
        scale = UNITS[units[figure]]
        claimed, half = num[0] * scale, num[1] * scale
        allowed = tol.allowed(measured) + half
        if abs(claimed - measured) > allowed:
            out.append(J.Finding(f"{m.dut.name}: {figure}", measured, claimed, allowed))
        if log:
            print(f"{m.dut.name}: {figure}: datasheet {text} {units[figure]}, bench "
                  f"{measured / scale:.4g} ({abs(claimed - measured) / allowed:.0%} of the allowance)")
    return out


# ------------------------------------------------------------------ Liberty entries
@pytest.mark.parametrize("name", NAMES)
def test_every_liberty_entry_kind_has_an_independent_check(name):
    kinds = L.entry_kinds(cell_lib(name))
    assert kinds - set(L.CHECKED) == set(), f"no independent check for {kinds - set(L.CHECKED)}"


def test_an_unchecked_liberty_entry_kind_is_noticed(tmp_path):
    """A Liberty file with a kind the bench does not measure (leakage, a min_pulse_width
    arc) is reported, so a new view cannot land without its independent check."""
    name = NAMES[0]
    text = cell_lib(name).read_text()
    bad = tmp_path / "leak.lib"
    bad.write_text(text.replace("        area : ", "        cell_leakage_power : 1.0;\n        area : ", 1))
    assert "cell:cell_leakage_power" in L.entry_kinds(bad) - set(L.CHECKED)
    bad.write_text(text.replace('timing_type : "setup_rising";', 'timing_type : "min_pulse_width";', 1))
    assert any(k.startswith("timing:min_pulse_width") for k in L.entry_kinds(bad) - set(L.CHECKED))


@pytest.mark.parametrize("name", NAMES)
def test_clock_to_q_and_slew_match_opensta(name, measured, predictions):
    """cell_rise, cell_fall, rise_transition, fall_transition as OpenSTA reads them at the
    datasheet's points and the table's far corner, against the worst Q edge of the walk."""
    assert [str(f) for f in delay_findings(measured[name], predictions[name], log=True)] == []


def point_label(pt: tuple[float, float]) -> str:
    return f"CLK slew {pt[0] * 1e12:.0f} ps, data slew {pt[1] * 1e12:.0f} ps"


def table_findings(trials: dict, claims: dict) -> list[str]:
    """The claims at each table point (point -> (pin, kind, edge) -> s) against the trials
    run there (point -> [TrialResult]): a claim that does not hold, a point not tried and a
    claim not tried are each a finding."""
    out = []
    for pt, cl in claims.items():
        if pt not in trials:
            out.append(f"{point_label(pt)}: not tried")
            continue
        verdicts = ind.claim_verdicts(trials[pt])
        out += [f"{point_label(pt)}: {k} not tried" for k in cl if k not in verdicts]
        out += [f"{point_label(pt)}: {f}" for f in constraint_findings(trials[pt])]
    return out


@pytest.mark.parametrize("name", NAMES)
def test_setup_and_hold_claims_hold_across_the_table(name, measured, table_predictions):
    """Every setup and hold table (each input, setup and hold, data rising and falling) at
    the points read from the Liberty's own indices besides the datasheet's (3 x 3: the largest
    data slew at the first CLK slew, the middle of both axes, the slowest CLK slew at the
    first data slew): every value OpenSTA takes from the Liberty there, 5 ps inside passes at
    every assignment, 5 ps outside fails at one."""
    claims = {pt: pr.constraint for pt, pr in table_predictions[name].items()}
    for pt, res in measured[name].table_trials.items():
        for k, (ins, outs) in ind.claim_verdicts(res).items():
            print(f"{name} {k} at {point_label(pt)}: claim {claims[pt][k] * 1e12:.2f} ps, "
                  f"5 ps inside {ins}, 5 ps outside {outs}")
    index = L.constraint_tables(cell_lib(name), name)
    largest_data = {tab.index_2[-1] * 1e-9 for tab in index.values()}
    middle_clk = {x * 1e-9 for tab in index.values() for x in tab.index_1[1:-1]}
    assert any(pt[1] in largest_data for pt in claims) and any(pt[0] in middle_clk for pt in claims)
    # claims PENDING.md lists as short (estrel.pending.INDEPENDENT_SHORT, each a row with the
    # measured value) must still be found short, and nothing else may be
    listed = {f"{point_label((clk * 1e-9, data * 1e-9))}: {(pin, kind, edge)}:"
              for (cell, pin, kind, edge, clk, data) in INDEPENDENT_SHORT if cell == name}
    rows = {r["id"] for r in read_pending_rows()}
    assert {independent_short_id(k) for k in INDEPENDENT_SHORT} <= rows, "a listed claim has no row"
    found = table_findings(measured[name].table_trials, claims)
    unlisted = [f for f in found if not any(f.startswith(p) for p in listed)]
    met = [p for p in listed if not any(f.startswith(p) for f in found)]
    assert unlisted == [], unlisted
    assert met == [], f"now met, remove from INDEPENDENT_SHORT and PENDING.md: {met}"


def slowest_point(name: str) -> tuple[float, float]:
    """The table point with the slowest CLK slew (at the first data slew)."""
    return max(table_points(name), key=lambda pt: (pt[0], -pt[1]))


def test_slow_clock_trials_catch_a_value_read_off_the_first_pulse(duts, table_predictions,
                                                                  tmp_path):
    """esmaj3tspc_1's setup of A with D falling at the slowest CLK slew, claimed at what a
    characterizer that read Q before its first pulse had settled gave (1265.6 ps, against
    the committed value's few hundred): 5 ps outside that claim fails nowhere, so the trials
    report it; at the committed value they do not."""
    name, key = "esmaj3tspc_1", ("A", "setup", "fall")
    pt = slowest_point(name)
    good = table_predictions[name][pt].constraint[key]
    assert good < 1.0e-9
    for claim, caught in ((good, False), (1265.6e-12, True)):
        res = B.constraint_trials(duts[name], ind.claim_trials(duts[name], {key: claim}),
                                  tmp_path / f"c{claim * 1e12:.0f}", *pt,
                                  CFG.constraint_load, CFG.watch, CFG.pushout)
        assert bool(constraint_findings(res)) is caught, (claim, res)


@pytest.mark.parametrize("name", NAMES)
def test_setup_and_hold_claims_hold(name, measured, predictions):
    """Every setup_rising and hold_rising value OpenSTA takes from the Liberty (each input,
    data rising and falling, at the datasheet's slews): 5 ps inside it every sensitizing
    assignment passes, 5 ps outside one fails."""
    for k, (ins, outs) in ind.claim_verdicts(measured[name].trials).items():
        print(f"{name} {k}: claim {predictions[name].constraint[k] * 1e12:.1f} ps, 5 ps inside "
              f"{ins}, 5 ps outside {outs} (one verdict per sensitizing assignment)")
    assert constraint_findings(measured[name].trials) == []
    assert {k for k in ind.claim_verdicts(measured[name].trials)} == set(predictions[name].constraint)


@pytest.mark.parametrize("name", NAMES)
def test_pin_capacitance_matches_liberty(name, measured):
    assert [str(f) for f in capacitance_findings(measured[name], cell_lib(name), name, log=True)] == []


@pytest.mark.parametrize("name", NAMES)
def test_internal_power_matches_liberty(name, measured):
    assert power_findings(measured[name], cell_lib(name), name) == []


@pytest.mark.parametrize("name", NAMES)
def test_opensta_power_matches_the_bench(name, measured, predictions):
    """OpenSTA's report_power from the Liberty (clock running, Q still; Q toggling every
    cycle) as energy per cycle, against the worst clock-only and toggling cycles."""
    assert [str(f) for f in opensta_power_findings(measured[name], predictions[name])] == []


def drawn_size(name: str, rebuilt) -> tuple[float, float]:
    """Width and height (um) of the cell's prBoundary in the GDS rebuilt from source."""
    import klayout.db as db
    from estrel.signoff.harness import cell_boundary
    ly = db.Layout()
    ly.read(str(rebuilt[name][1]))
    box = cell_boundary(ly, ly.cell(name))
    return box.width() * ly.dbu, box.height() * ly.dbu


def geometry_findings(name: str, liberty: Path, values: dict[str, str], w: float, h: float) -> list[str]:
    """Liberty area, datasheet area and size against a drawn w x h (um)."""
    out = []
    lib_area = figures(liberty)[(name, "area")].values[0][0]
    if abs(lib_area - w * h) > 1e-4:
        out.append(f"{name} Liberty area {lib_area} um2, drawn {w * h:.4f}")
    if abs(float(values["Area"]) - w * h) > 0.005:
        out.append(f"{name} datasheet area {values['Area']} um2, drawn {w * h:.4f}")
    if values["Size"] != f"{w:.2f} x {h:.2f}":
        out.append(f"{name} datasheet size {values['Size']}, drawn {w:.2f} x {h:.2f}")
    return out


@pytest.mark.parametrize("name", NAMES)
def test_area_is_the_drawn_boundary(name, rebuilt):
    w, h = drawn_size(name, rebuilt)
    assert geometry_findings(name, cell_lib(name), column(name, name), w, h) == []
    # one placement site wider than drawn: all three are caught
    assert len(geometry_findings(name, cell_lib(name), column(name, name), w + 0.46, h)) == 3


def kit_pair_size() -> tuple[str, float]:
    from estrel.block.flow import lef_macro
    lef = (hd_dir() / "lef" / "sky130_fd_sc_hd.lef").read_text()
    (wm, hm), (wd, hd) = lef_macro(lef, KIT_MAJ3)["size"], lef_macro(lef, KIT_DFF)["size"]
    assert hm == hd, "the kit pair sits in one row"
    return f"{wm:.2f} + {wd:.2f} x {hm:.2f}", wm * hm + wd * hd


def kit_pair_findings(values: dict[str, str]) -> list[str]:
    size, area = kit_pair_size()
    return ([f"area {values['Area']}, kit LEF {area:.4f}"] if abs(float(values["Area"]) - area) > 0.005
            else []) + ([f"size {values['Size']}, kit LEF {size}"] if values["Size"] != size else [])


def test_kit_pair_area_is_the_kit_lef():
    for name in NAMES:
        assert kit_pair_findings(column(name, REF)) == []
    col = column(NAMES[0], REF)
    assert len(kit_pair_findings({"Area": f"{float(col['Area']) + 0.01:.2f}", "Size": "3.68 x 2.72"})) == 2


# ------------------------------------------------------------------ datasheet figures
# Every datasheet row and where it is checked against the independent bench: a prefix of
# the figure, and the test.  A row without an entry fails test_every_datasheet_row_is_checked.
ROW_CHECKS = {
    "Area": "test_area_is_the_drawn_boundary, test_kit_pair_area_is_the_kit_lef",
    "Size": "test_area_is_the_drawn_boundary, test_kit_pair_area_is_the_kit_lef",
    "Clock-to-Q, Q ": "test_datasheet_figures_match_the_bench (walk, worst edge)",
    "Setup, ": "test_datasheet_constraints (trials at the claim)",
    "Hold, ": "test_datasheet_constraints (trials at the claim)",
    "CLK capacitance (worst state)": "test_datasheet_figures_match_the_bench",
    "capacitance (worst state)": "test_datasheet_figures_match_the_bench",
    "Energy: clock period of the cycle": "the bench runs at it (conditions)",
    "Energy per cycle, ": "test_datasheet_figures_match_the_bench",
    "Sense node that fell": "test_central_cells::test_sense_node_levels_on_an_independent_bench",
    "Other sense node": "test_central_cells::test_sense_node_levels_on_an_independent_bench",
    "Tie margin, ": "test_central_cells::test_tie_margins_on_an_independent_bench",
    "Mismatch Monte Carlo ": "test_central_cells::test_montecarlo_on_an_independent_bench",
    "Pulse P, ": "test_pl_independent (pulse widths, own deck)",
    "Latch write time, ": "test_pl_independent (the chain varied, own deck)",
    "Pulse window margin, ": "test_pl_independent (difference of the printed figures)",
    "Hold budget, ": "test_pl_independent (clock-to-Q of every driver, own deck)",
    "Hold margin, ": "test_pl_independent (difference of the printed figures)",
}


def unchecked_rows(figures_: list[str]) -> list[str]:
    return [f for f in figures_ if not any(f.startswith(k) or k in f for k in ROW_CHECKS)]


@pytest.mark.parametrize("name", NAMES)
def test_every_datasheet_row_is_checked(name):
    _, rows, _ = SH.table(sheet(name))
    assert unchecked_rows(list(rows)) == []
    assert unchecked_rows([*rows, "Leakage power, worst input vector"]) == ["Leakage power, worst input vector"]


def column_mismatches(name: str, path: Path) -> list[str]:
    """Columns of another cell (or of the kit pair) in the datasheet at ``path`` that do not
    hold what that cell's own datasheet (or the first cell's) holds for it."""
    cols, rows, _ = SH.table(path)
    out = []
    for col in cols:
        if col == name:
            continue
        own = column(col, col) if col in CELL else column(NAMES[0], REF)
        theirs = {f: v[col] for f, v in rows.items() if f in own}
        out += [f"{col}: {f} {theirs[f]} here, {own[f]} in its own" for f in theirs if theirs[f] != own[f]]
    return out


@pytest.mark.parametrize("name", NAMES)
def test_peer_and_reference_columns_are_their_own(name, tmp_path):
    assert column_mismatches(name, sheet(name)) == []
    # the kit pair's clock-to-Q moved by one printed digit in this datasheet: caught
    text = sheet(name).read_text()
    row = next(l for l in text.splitlines() if l.startswith("| Clock-to-Q, Q rise (10 ps CLK, 5 fF)"))
    cells = row.split("|")
    cells[-2] = f" {float(cells[-2]) + 0.1:.1f} "
    bad = tmp_path / "datasheet.md"
    bad.write_text(text.replace(row, "|".join(cells)))
    assert [m for m in column_mismatches(name, bad) if m.startswith(REF)], "a changed kit-pair column went unnoticed"


@pytest.mark.parametrize("col", [*NAMES, REF])
def test_datasheet_figures_match_the_bench(col, measured):
    """Each column's clock-to-Q, capacitances and energies, measured once by the bench,
    against its datasheet (a cell's own datasheet; the kit pair's in the first one)."""
    name = col if col in CELL else NAMES[0]
    values = column(name, col)
    found = datasheet_findings(measured[col], values, units_of(name), log=True)
    assert [str(f) for f in found] == []
    checked = [f for f in values if measured_figure(measured[col], f)]
    # 4 clock-to-Q rows, CLK's and each input's capacitance, 4 energy rows
    assert len(checked) == 4 + 1 + len(measured[col].dut.inputs) + 4, checked


@pytest.mark.parametrize("name", NAMES[:1])
@pytest.mark.parametrize("k,ok", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("sign", [+1, -1])
def test_datasheet_comparison_turns_at_its_limit(name, k, ok, sign, measured, tmp_path):
    """The worst clock-only energy written k x its allowance above or below the bench's
    (to 6 decimals, so the printing allowance is nil): inside passes, just past fails."""
    m = measured[name]
    value = max(m.energy.static.values())
    claimed = value + sign * k * J.ENERGY.allowed(value)
    found = datasheet_findings(m, {"Energy per cycle, clock only, worst": f"{claimed * 1e15:.6f}"},
                               {"Energy per cycle, clock only, worst": "fJ"})
    assert (found == []) is ok


# OpenSTA's JSON gives 4 significant digits: a setup or hold of 100-999 ps to 0.05 ps
STA_JSON_PS = 0.06e-12


def sheet_constraint_findings(values: dict[str, str], constraint: dict) -> list[str]:
    """The datasheet's setup and hold rows against the Liberty's values as OpenSTA gives
    them (half a unit of the printed digit and OpenSTA's printing allowed)."""
    out = []
    for (pin, kind, edge), v in constraint.items():
        text = values[constraint_row(pin, kind, edge)]
        value, half = SH.number(text)
        if abs(value * 1e-12 - v) > half * 1e-12 + STA_JSON_PS:
            out.append(f"{constraint_row(pin, kind, edge)}: datasheet {text} ps, Liberty {v * 1e12:.2f} ps")
    return out


@pytest.mark.parametrize("col", [*NAMES, REF])
def test_datasheet_constraints(col, measured, predictions):
    """The datasheet's setup and hold rows: a cell's are its Liberty's (which the trials
    tried); the kit pair's were themselves the claims tried."""
    if col in CELL:
        assert sheet_constraint_findings(column(col, col), predictions[col].constraint) == []
    else:
        assert constraint_findings(measured[REF].trials) == []
        assert len(ind.claim_verdicts(measured[REF].trials)) == 12


@pytest.mark.parametrize("text,ok", [("100.1", True), ("99.9", True), ("100.2", False), ("99.8", False)])
def test_datasheet_constraint_rows_turn_at_their_limit(text, ok):
    """A row printed to 0.1 ps may lie 0.05 ps + OpenSTA's 0.06 ps from the Liberty's
    100 ps: 0.1 ps off passes, 0.2 ps off fails, either side."""
    found = sheet_constraint_findings({"Setup, A rise": text}, {("A", "setup", "rise"): 100e-12})
    assert (found == []) is ok


# ------------------------------------------------------------------ damaged copies
@pytest.mark.parametrize("tables,kind", [(("cell_rise", "cell_fall"), "delay"),
                                         (("rise_transition", "fall_transition"), "slew")])
@pytest.mark.parametrize("name", NAMES)
def test_swapped_cell_rise_and_fall_are_caught(name, tables, kind, measured, tmp_path):
    """cell_rise and cell_fall swapped (the damage the issue names), and the transitions."""
    from damage import swap_liberty_tables
    bad = swap_liberty_tables(cell_lib(name), *tables, tmp_path / "swap.lib")
    found = delay_findings(measured[name], predict(name, bad, tmp_path / "sta"))
    assert any(f.what.endswith(kind) for f in found), f"{tables} swapped went unnoticed"


@pytest.mark.parametrize("name", NAMES)
def test_swapped_internal_power_edges_are_caught(name, measured, tmp_path):
    """rise_power and fall_power swapped in every internal_power group (CLK's and Q's)."""
    from damage import swap_liberty_tables
    bad = swap_liberty_tables(cell_lib(name), "rise_power", "fall_power", tmp_path / "swap.lib",
                              group="internal_power")
    found = power_findings(measured[name], bad, name)
    assert any("CLK internal power" in f for f in found) and any("Q internal power" in f for f in found)


@pytest.mark.parametrize("name", NAMES)
def test_setup_replaced_by_hold_is_caught(name, duts, tmp_path):
    """The first input's setup tables replaced by its hold tables: the trials at the
    damaged claims fail."""
    from damage import replace_setup_with_hold
    pin = CELL[name].inputs[0]
    bad = replace_setup_with_hold(cell_lib(name), pin, tmp_path / "setup_hold.lib")
    claims = {k: v for k, v in predict(name, bad, tmp_path / "sta").constraint.items()
              if k[0] == pin and k[1] == "setup"}
    res = B.constraint_trials(duts[name], ind.claim_trials(duts[name], claims), tmp_path / "trials",
                              CFG.constraint_clk_slews[0], CFG.data_slews[0], CFG.constraint_load,
                              CFG.watch, CFG.pushout)
    assert len(constraint_findings(res)) == 2, "a setup table replaced by the hold table went unnoticed"


@pytest.mark.parametrize("name", NAMES)
def test_doubled_pin_capacitance_is_caught(name, measured, tmp_path):
    from damage import scale_pin_capacitance
    pin = CELL[name].inputs[0]
    bad = scale_pin_capacitance(cell_lib(name), pin, 2.0, tmp_path / "cap.lib")
    found = capacitance_findings(measured[name], bad, name)
    assert {f.what for f in found} == {f"{name} {pin} {a}" for a in
                                       ("capacitance", "rise_capacitance", "fall_capacitance")}


@pytest.mark.parametrize("k,ok", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("sign", [+1, -1])
def test_liberty_capacitance_turns_at_its_limit(k, ok, sign, measured, tmp_path):
    """The first cell's first input with each capacitance attribute written k x its
    allowance above or below the bench's worst state: inside passes, just past fails."""
    name = NAMES[0]
    pin = CELL[name].inputs[0]
    got = measured[name].cap(pin)
    text = cell_lib(name).read_text()
    m = re.search(rf'pin \("{pin}"\) \{{(.*?)related_power_pin', text, re.S)
    body = m.group(1)
    for attr, key in (("rise_capacitance", "rise"), ("fall_capacitance", "fall"),
                      ("capacitance", "worst")):
        v = got[key] + sign * k * J.CAPACITANCE.allowed(got[key])
        body = re.sub(rf"(\b{attr} : )[\d.]+;", rf"\g<1>{v * 1e12:.12f};", body, count=1)
    bad = tmp_path / "cap.lib"
    bad.write_text(text[:m.start(1)] + body + text[m.end(1):])
    found = [f for f in capacitance_findings(measured[name], bad, name) if f" {pin} " in f.what]
    assert (found == []) is ok, [str(f) for f in found]


@pytest.mark.parametrize("k,ok", [(0.9, True), (1.1, False)])
@pytest.mark.parametrize("sign", [+1, -1])
def test_opensta_power_turns_at_its_limit(k, ok, sign, measured, predictions, tmp_path):
    """CLK's internal power of the first cell scaled so that OpenSTA's clock-only energy
    (CLK's power alone) lies k x its allowance above or below the bench's worst clock-only
    cycle: inside passes, just past fails."""
    from damage import scale_internal_power
    name = NAMES[0]
    bench = max(measured[name].energy.static.values())
    factor = (bench + sign * k * J.ENERGY.allowed(bench)) / predictions[name].energy_clock_only
    bad = scale_internal_power(cell_lib(name), "CLK", factor, tmp_path / "power.lib")
    found = opensta_power_findings(measured[name], predict(name, bad, tmp_path / "sta"))
    assert ([f for f in found if "clock only" in f.what] == []) is ok


@pytest.mark.parametrize("name", NAMES)
def test_clock_only_energy_replaced_by_the_mean_is_caught(name, measured, tmp_path):
    from damage import datasheet_clock_only_mean
    bad = datasheet_clock_only_mean(sheet(name), name, tmp_path / "datasheet.md")
    found = datasheet_findings(measured[name], column(name, name, bad), units_of(name))
    assert any("clock only" in f.what for f in found), "the mean in place of the worst went unnoticed"


# ------------------------------------------------------------------ tolerances at their limits
@pytest.mark.parametrize("tol", [J.DELAY, J.SLEW, J.CAPACITANCE, J.ENERGY, J.PULSE, J.WRITE,
                                 J.BUDGET],
                         ids=["delay", "slew", "capacitance", "energy", "pulse", "write", "budget"])
@pytest.mark.parametrize("regime", ["relative", "floor"])
def test_tolerance_turns_at_its_limit(tol, regime):
    """Just inside the allowance passes and just past it fails, above and below, where the
    relative part decides and where the floor does."""
    measured = tol.abs / tol.rel * (10 if regime == "relative" else 0.1)
    allowed = tol.allowed(measured)
    assert allowed == pytest.approx(tol.rel * measured if regime == "relative" else tol.abs, rel=1e-9, abs=0)
    for sign in (+1, -1):
        assert tol.holds(measured, measured + sign * allowed * 0.999)
        assert not tol.holds(measured, measured + sign * allowed * 1.001)


def test_power_tolerance_turns_at_its_limit():
    for parts in (100e-15, 1e-15):          # relative part decides / floor decides
        allowed = J.POWER.allowed(parts)
        assert allowed == (J.POWER.rel * parts if parts > 50e-15 else J.POWER.abs)
        for sign in (+1, -1):
            assert J.power_holds(5e-15, 5e-15 + sign * allowed * 0.999, parts)
            assert not J.power_holds(5e-15, 5e-15 + sign * allowed * 1.001, parts)


def test_constraint_verdict_logic():
    assert J.constraint_claim_holds([True, True], [True, False])
    assert not J.constraint_claim_holds([True, False], [False, False])    # inside fails once
    assert not J.constraint_claim_holds([True, True], [True, True])       # outside never fails
    assert not J.constraint_claim_holds([], [])


def test_constraint_step_turns_at_its_limit(duts, predictions):
    """One real claim (the first cell's first input, setup, data rising): single runs 0.5 ps
    apart within 6 ps of it find where the runs start to pass (t), and runs 10 ps either
    side of t add the far ends; judged from these runs, claims at t - 5 ps and t + 4.5 ps
    hold, claims at t - 5.5 ps and t + 5 ps do not."""
    name = NAMES[0]
    pin = CELL[name].inputs[0]
    dut = duts[name]
    step, n = 0.5e-12, round(J.CONSTRAINT_STEP / 0.5e-12)
    c0 = round(predictions[name].constraint[(pin, "setup", "rise")] / step) * step
    near = list(range(-12, 13))
    offsets = {k: c0 + k * step for k in near}

    def run(ks) -> dict[int, bool]:
        trials = [B.Trial(pin, "setup", "rise", tuple(sorted(lv.items())), offsets[k], str(k))
                  for k in ks for lv in dut.fn.sensitizations(pin)]
        res = B.constraint_trials(dut, trials, workdir("independent", "step_sweep", name, str(len(ks))),
                                  CFG.constraint_clk_slews[0], CFG.data_slews[0],
                                  CFG.constraint_load, CFG.watch, CFG.pushout)
        out: dict[int, bool] = {}
        for r in res:
            out[int(r.trial.tag)] = out.get(int(r.trial.tag), True) and r.passed
        return out
    v = run(near)
    seq = [v[k] for k in near]
    assert not all(seq) and any(seq), f"the turn lies outside 6 ps of the claim: {seq}"
    first = near[seq.index(True)]
    assert all(seq[near.index(first):]) and not any(seq[:near.index(first)]), seq
    far = [first - 2 * n - 1, first - 2 * n, first + 2 * n - 1, first + 2 * n]
    offsets.update({k: c0 + k * step for k in far})
    v.update(run(far))

    def holds(k: int) -> bool:       # a claim at offset k: inside = k + n, outside = k - n
        return J.constraint_claim_holds([v[k + n]], [v[k - n]])
    assert holds(first - n) and holds(first + n - 1)
    assert not holds(first - n - 1) and not holds(first + n)


# ------------------------------------------------------------------ setup/hold across the table
def test_table_points_are_read_from_the_liberty(tmp_path):
    """The points come from each table's own index_1 (CLK slew) and index_2 (data slew): on
    the committed Liberty files the largest data slew at the first CLK slew, the middle of
    both and the slowest CLK slew at the first data slew; a cell whose one table has other
    indices adds that table's points; an index removed, the values cut, the template's axes
    swapped, the tables gone or another cell's name are errors, never fewer points."""
    for name in NAMES:
        tabs = L.constraint_tables(cell_lib(name), name)
        assert len(tabs) == 4 * len(CELL[name].inputs)
        t = next(iter(tabs.values()))
        ns = [(t.index_1[i] * 1e-9, t.index_2[j] * 1e-9) for i, j in ((0, 2), (1, 1), (2, 0))]
        assert table_points(name) == ns
    name = NAMES[0]
    text = cell_lib(name).read_text()
    first = re.search(r'(rise_constraint \("\w+"\) \{\s*)index_1 \(("[^"]*")\);(\s*)'
                      r'index_2 \(("[^"]*")\);(\s*)values \(([^;]*)\);', text)

    def bad(new: str) -> Path:
        path = tmp_path / f"bad{len(list(tmp_path.iterdir()))}.lib"
        path.write_text(new)
        return path

    def with_table(index_1: str | None, index_2: str, values: str) -> Path:
        g = first.group
        i1 = f"index_1 ({index_1});{g(3)}" if index_1 is not None else ""
        return bad(text[:first.start()] + f"{g(1)}{i1}index_2 ({index_2});{g(5)}values ({values});"
                   + text[first.end():])
    # one table with a fourth data slew: its points join the others'
    four = ", ".join(['"0.1, 0.2, 0.3, 0.4"'] * 3)
    wide = with_table(first.group(2), '"0.010000, 0.050000, 1.500000, 3.000000"', four)
    assert (1e-11, 3e-9) in [(round(x, 15), round(y, 15)) for x, y in table_points(name, wide)]
    assert L.constraint_tables(wide, name)[("A", "setup", "rise")].index_2[-1] == 3.0
    for garbled in (with_table(None, first.group(4), first.group(6)),          # index_1 gone
                    with_table(first.group(2), first.group(4), '"0.1, 0.2, 0.3"'),   # values cut
                    bad(text.replace('"constrained_pin_transition"', '"related_pin_transition"', 1)
                        .replace('variable_1 : "related_pin_transition";',
                                 'variable_1 : "constrained_pin_transition";', 1)),  # axes swapped
                    bad(text.replace('"setup_rising"', '"combinational"')
                        .replace('"hold_rising"', '"combinational"'))):            # no tables
        with pytest.raises(ValueError):
            table_points(name, garbled)
    with pytest.raises(ValueError):
        L.constraint_points(cell_lib(name), "no_such_cell")
    with pytest.raises(Exception):
        L.constraint_points(bad(text[:len(text) // 2]), name)                   # cut short


def test_grid_points_cover_every_index():
    """Any table size: the first point and an anti-diagonal that tries every CLK slew and
    every data slew."""
    for n1 in range(1, 6):
        for n2 in range(1, 6):
            pts = L.grid_points(n1, n2)
            assert pts[0] == (0, 0) and len(set(pts)) == len(pts)
            assert {i for i, _ in pts} == set(range(n1)) and {j for _, j in pts} == set(range(n2))
            assert (0, n2 - 1) in pts and (n1 - 1, 0) in pts
    assert L.grid_points(3, 3) == [(0, 0), (0, 2), (1, 1), (2, 0)]


def synthetic_results(claims: dict, bounds: dict) -> list[B.TrialResult]:
    """The trials of ``claims`` judged by a pass mark with a known boundary per (pin, kind,
    edge) and assignment (bounds: key -> [boundary of each sensitizing assignment]): a run
    passes at an offset at or above its boundary."""
    dut = B.Dut("synthetic", (), CELL[NAMES[0]].fn)
    out = []
    for t in ind.claim_trials(dut, claims):
        k = [tuple(sorted(lv.items())) for lv in dut.fn.sensitizations(t.pin)].index(t.levels)
        ok = t.offset >= bounds[(t.pin, t.kind, t.edge)][k] - 1e-18
        out.append(B.TrialResult(t, 1e-10, False, None, 1.1e-10, ok))
    return out


@pytest.mark.parametrize("moved,ok", [(-4.99, True), (4.99, True), (0.0, True),
                                      (-5.01, False), (5.01, False)])
def test_table_tolerance_turns_at_its_limit(moved, ok):
    """The tolerance of a setup or hold claim is 5 ps of its boundary, either way: a claim
    4.99 ps below the worst assignment's boundary (run 5 ps inside, just passes) or above it
    (5 ps outside just fails) holds, 5.01 ps either way does not; the other assignment's
    boundary lies 20 ps lower (its easier value, a min for the max, is caught)."""
    ps = 1e-12
    key = ("A", "hold", "rise")
    bounds = {key: [400 * ps, 420 * ps]}
    res = synthetic_results({key: (420 + moved) * ps}, bounds)
    assert (constraint_findings(res) == []) is ok
    assert constraint_findings(synthetic_results({key: 400 * ps}, bounds)) != []


def test_table_findings_name_the_one_failing_point():
    """Two points of two claims each: one claim at one point off by 6 ps is the one finding;
    a point or a claim not tried is a finding too."""
    ps = 1e-12
    keys = [("A", "setup", "rise"), ("B", "hold", "fall")]
    bounds = {k: [100 * ps, 90 * ps] for k in keys}
    pts = [(1e-11, 1.5e-9), (5e-10, 5e-11)]
    claims = {pt: {k: 100 * ps for k in keys} for pt in pts}
    trials = {pt: synthetic_results(claims[pt], bounds) for pt in pts}
    assert table_findings(trials, claims) == []
    off = {pt: dict(c) for pt, c in claims.items()}
    off[pts[1]][keys[1]] = 94 * ps
    trials_off = {**trials, pts[1]: synthetic_results(off[pts[1]], bounds)}
    found = table_findings(trials_off, off)
    assert len(found) == 1 and found[0].startswith(point_label(pts[1])) and "'B'" in found[0]
    assert table_findings({pts[0]: trials[pts[0]]}, claims) == [f"{point_label(pts[1])}: not tried"]
    part = {pts[0]: synthetic_results({keys[0]: 100 * ps}, bounds), pts[1]: trials[pts[1]]}
    assert table_findings(part, claims) == [f"{point_label(pts[0])}: {keys[1]} not tried"]


FORBIDDEN_IN_THE_BENCH = ("estrel.signoff.constraint", "estrel.signoff.characterize",
                          "estrel.signoff.characterize_cell", "estrel.signoff.sim")


def characterizer_imports(source: str) -> list[str]:
    """The modules of the characterizer (its search, bench and session) a source imports."""
    import ast
    found = []
    for node in ast.walk(ast.parse(source)):
        names = ([a.name for a in node.names] if isinstance(node, ast.Import) else
                 [node.module or ""] if isinstance(node, ast.ImportFrom) else [])
        found += [n for n in names if n.startswith(FORBIDDEN_IN_THE_BENCH)]
    return found


def test_the_bench_imports_no_characterizer():
    """tests/independent/ is written apart from the characterizer: none of its modules
    imports the constraint search or bench, the characterization bench or its session (a
    module that did would be found)."""
    bench = Path(ind.__file__).parent
    for path in sorted(bench.glob("*.py")):
        assert characterizer_imports(path.read_text()) == [], path
    assert characterizer_imports("from estrel.signoff.constraint import Arc\n") == \
        ["estrel.signoff.constraint"]
    assert characterizer_imports("import estrel.signoff.sim as s\n") == ["estrel.signoff.sim"]


# ------------------------------------------------------------------ planted data-ramp faults
PLANTED = Path(__file__).parent / "planted"
# the characterizer's search of one setup value, run by a copy of estrel/
SEARCH_SCRIPT = (
    "import json, sys\n"
    "from pathlib import Path\n"
    "from estrel.cells import library\n"
    "from estrel.signoff.characterize import CharConfig, constraint_brackets\n"
    "from estrel.signoff.constraint import SearchPlan\n"
    "from estrel.signoff.sim import Dut\n"
    "netlist, name, pin, timing_type, table, clk_slew, data_slew, folder = sys.argv[1:]\n"
    "cell = next(c for c in library() if c.name == name)\n"
    "cfg = CharConfig()\n"
    "i = [abs(s - float(clk_slew)) < 1e-15 for s in cfg.constraint_clk_slews].index(True)\n"
    "j = [abs(s - float(data_slew)) < 1e-15 for s in cfg.data_slews].index(True)\n"
    "dut = Dut.from_netlist(Path(netlist), name, cell.inputs)\n"
    "br, = constraint_brackets(dut, cell.fn, [(pin, timing_type, table, i, j, 0.0)],\n"
    "                          folder=Path(folder), plan=SearchPlan())\n"
    "print(json.dumps({'value': br.value, 'ok': br.ok}))\n")


def data_ramp_arc(name: str) -> tuple[tuple[str, str, str], tuple[float, float], tuple[int, int]]:
    """Where a fault of the characterizer's data ramp shows most: the table point of the
    largest data slew among those tried, and the setup table that moves most between the
    first and that data slew at its CLK slew (key, point, (i, j))."""
    tabs = L.constraint_tables(cell_lib(name), name)
    pts = table_points(name)
    pt = max(pts, key=lambda p: (p[1], -p[0]))
    best = None
    for key, t in tabs.items():
        if key[1] != "setup":
            continue
        i = [abs(x * 1e-9 - pt[0]) < 1e-15 for x in t.index_1].index(True)
        j = [abs(x * 1e-9 - pt[1]) < 1e-15 for x in t.index_2].index(True)
        move = abs(t.values[i][j] - t.values[i][0])
        if best is None or move > best[0]:
            best = (move, key, (i, j))
    return best[1], pt, best[2]


def searched_by_a_copy(patch: Path | None, netlist: Path, name: str, key: tuple[str, str, str],
                       pt: tuple[float, float], out: Path) -> float:
    """The setup value at ``pt`` of ``key`` as a copy of estrel/ with ``patch`` applied
    (None: unpatched) searches it (estrel.signoff.constraint's search and bracket check in a
    process of its own), in s."""
    import json
    import subprocess
    import sys
    from estrel import REPO
    copy = out / "src"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(REPO / "estrel", copy / "estrel", ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        assert patch.read_text().startswith("Deliberate test bug"), patch
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                              cwd=copy, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    pin, kind, edge = key
    env = dict(os.environ, PYTHONPATH=str(copy), PYTHONDONTWRITEBYTECODE="1",
               ESTREL_BUILD=str(out / "build"))
    done = subprocess.run([sys.executable, "-c", SEARCH_SCRIPT, str(netlist), name, pin,
                           f"{kind}_rising", f"{edge}_constraint", repr(pt[0]), repr(pt[1]),
                           str(out / "search")], env=env, capture_output=True, text=True, cwd=out)
    assert done.returncode == 0, done.stderr[-2000:]
    got = json.loads(done.stdout.strip().splitlines()[-1])
    assert got["ok"], got            # the copy's own bracket check holds its value
    return got["value"]


@pytest.mark.parametrize("patch,caught", [(None, False), ("constraint_data_ramp_short", True),
                                          ("constraint_data_ramp_long", True)],
                         ids=["unpatched", "ramp 0.6 x", "ramp 1 / 0.6 x"])
def test_planted_data_ramp_fault_is_caught(patch, caught, duts, netlists, tmp_path):
    """A copy of estrel/ whose constraint bench drives the data pin with 0.6 x (or 1 / 0.6 x)
    the tabled slew (tests/planted/constraint_data_ramp_*.patch, deliberate test bugs)
    searches the first cell's setup at the table point of the largest data slew, where its
    data ramp's fault shows most; the value, written into a copy of the committed Liberty, is
    read by OpenSTA and tried as every committed value is: the comparison fails.  The copy
    unpatched gives the committed value again (within the bracket check's 0.5 ps) and passes."""
    from damage import set_constraint_value
    name = NAMES[0]
    key, pt, (i, j) = data_ramp_arc(name)
    value = searched_by_a_copy(PLANTED / f"{patch}.patch" if patch else None, netlists[name],
                               name, key, pt, tmp_path)
    committed = L.constraint_tables(cell_lib(name), name)[key].values[i][j] * 1e-9
    print(f"{name} {key} at {point_label(pt)}: committed {committed * 1e12:.2f} ps, "
          f"{patch or 'unpatched'} copy {value * 1e12:.2f} ps")
    if not caught:
        assert abs(value - committed) <= CFG.check_bracket
    pin, kind, edge = key
    lib = set_constraint_value(cell_lib(name), pin, f"{kind}_rising", f"{edge}_constraint", i, j,
                               value * 1e9, tmp_path / "copy.lib")
    claim = predict(name, lib, tmp_path / "sta", pt).constraint[key]
    res = B.constraint_trials(duts[name], ind.claim_trials(duts[name], {key: claim}),
                              tmp_path / "trials", *pt, CFG.constraint_load, CFG.watch, CFG.pushout)
    for k, (ins, outs) in ind.claim_verdicts(res).items():
        print(f"  claim {claim * 1e12:.2f} ps: 5 ps inside {ins}, 5 ps outside {outs}")
    assert bool(table_findings({pt: res}, {pt: {key: claim}})) is caught
