"""Stage 1: a pulsed-latch cell's pulse window against an independent bench.

The datasheet's pulse-window rows (estrel.signoff.pulsed_latch: pulse P at ss -40 C, ss 125 C
and ff 125 C, the latch write time at ss -40 C and ss 125 C, the hold budget at ff 125 C,
the margins) are
measured again by tests/independent/pl.py: whole decks run with ``ngspice -b``, its own PWL
stimuli and ``.meas`` lines, on the cell's extracted netlist (parasitic capacitance) rebuilt
from source.  The write time is found by another method ("the chain varied": the cell's own
NAND and P driver make the pulse, only the NAND's CLKDB input comes from an ideal source
whose delay after CLK is bisected) than the characterizer's (NAND removed, PB driven).

Tolerances (of the independent measurement), how close the two benches came (on the cell
as drawn: pulse 311.63 / 311.60 ps at ss -40 C, 309.22 / 309.20 at ss 125 C, 219.19 /
219.20 at ff 125 C; write time 231.42 / 228.60 ps at ss -40 C and 255.30 / 250.10 at
ss 125 C, both vector 010; budget 63.87 / 63.80 ps; and, below, while the cell was drawn:
the schematic stand-in with 0.4 fF on every net and an earlier layout), and what each must
catch:

* pulse P: 3 % or 2 ps.  The benches agree within 0.03 ps (ss -40 C narrowest 101.05 /
  101.07 ps and 153.16 / 153.17 ps; ff 125 C widest 47.97 / 47.97 and 77.19 / 77.17 ps).  A
  swapped corner is a factor of 2; the narrowest and widest edges of one corner lie 0.4 to
  1.1 ps apart and need not be told apart.
* write time: 5 % or 3 ps.  The methods differ in how PB is made (here the cell's NAND from
  a real CLK edge, there an ideal 20 ps PB ramp): the slowest vector's figure agreed within
  1.5 ps (122.15 ps for 010 / 120.67 ps for 001, the two vectors 0.8 ps apart in both;
  202.24 / 202.08 ps, both 010), every other vector within 1.9 ps but the fastest (111,
  up to 7.6 ps).  The figure also moves by up to 4.5 ps with how long the vector has
  settled before the edge (0.25 to 1 ns: the networks' floating inner nodes); both
  benches use 0.5 ns.  The mean over the vectors lies 15-19 % below the slowest, the
  fastest vector 35-42 %, the write time at ff 125 C 31-35 % (83 / 131 ps against 122 /
  202 ps); a factor of 2 is 50 %.
* hold budget: 3 % or 2 ps (the fastest driver's faster clock-to-Q edge).  The benches
  agree within 0.25 ps on every driver (kit pair 217.31 / 217.28 ps, esmaj3tspc_1 Q rise
  63.87 / 63.81 ps, esmaj3sa_1 Q fall 324.74 / 324.73 ps); the fastest driver's other
  edge is 86 % slower.
* margins: the printed figures' differences within 0.2 ps (each figure is printed to
  0.1 ps, so the difference of three roundings is at most 0.15 ps off).

Each tolerance is tried just inside and just past its limit, above and below, where the
relative part decides and where the floor does; damaged figures (doubled or halved, the
fastest vector or the mean for the slowest, a swapped corner of the pulse, the slower
edge of the fastest driver) are shown failing on the real measurements.
"""
from __future__ import annotations

import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import workdir
from estrel import CELLS
from estrel.cells import MAJ3, library
from estrel.signoff.sim import reference_dut

from independent import pl as PL
from independent import sheet as SH
from independent.judge import BUDGET, PULSE, WRITE, Tolerance

LIB = library()
CELL = {c.name: c for c in LIB}
PL_CELLS = [c.name for c in LIB if c.style == "pl"]
KIT = "sky130_fd_sc_hd__dfxtp_1"     # the kit pair, named by its flop as the datasheet does
SLOW = (("ss", -40.0), ("ss", 125.0))     # the write side's corners
FAST = ("ff", 125.0)
CORNER = {c: f"{c[0]} {c[1]:g} C" for c in SLOW}
WORKERS = max(1, min(3, len(os.sched_getaffinity(0))))

MARGIN = 0.2e-12

ROWS = {
    **{f"pulse_slow {n}": f"Pulse P, {n} (narrowest)" for n in CORNER.values()},
    **{f"write {n}": f"Latch write time, {n} (slowest vector, " for n in CORNER.values()},
    **{f"write_margin {n}": f"Pulse window margin, {n}" for n in CORNER.values()},
    "pulse_fast": "Pulse P, ff 125 C (widest)",
    "budget": "Hold budget, ff 125 C (fastest clock-to-Q, 0.5 fF: ",
    "hold_margin": "Hold margin, ff 125 C",
}


# ------------------------------------------------------------------ the datasheet
@dataclass(frozen=True)
class Printed:
    figure: str          # the row's figure text
    value: float         # s


def printed(name: str, path: Path | None = None) -> dict[str, Printed]:
    """The pulse-window rows of ``name``'s datasheet, its own column, in seconds."""
    _, rows, units = SH.table(path or CELLS / name / "datasheet.md")
    out = {}
    for key, prefix in ROWS.items():
        hits = [f for f in rows if f.startswith(prefix)]
        if len(hits) != 1:
            raise AssertionError(f"{name} datasheet: {len(hits)} rows start with {prefix!r}")
        fig = hits[0]
        num = SH.number(rows[fig].get(name, ""))
        if units[fig] != "ps" or num is None:
            raise AssertionError(f"{name} datasheet: {fig!r} is {rows[fig].get(name)!r} "
                                 f"{units[fig]}")
        out[key] = Printed(fig, num[0] * 1e-12)
    return out


def write_vector(figure: str) -> str:
    m = re.search(r"\(slowest vector, ([01]+)\)", figure)
    if not m:
        raise AssertionError(f"no vector in {figure!r}")
    return m.group(1)


def budget_driver(figure: str) -> tuple[str, str]:
    m = re.search(r"0\.5 fF: (.+), (Q rise|Q fall)\)", figure)
    if not m:
        raise AssertionError(f"no driver in {figure!r}")
    return m.group(1), m.group(2)


# ------------------------------------------------------------------ the bench, once
@pytest.fixture(scope="module")
def netlists(extracted) -> dict[str, Path]:
    """Every library cell's extracted netlist (parasitic capacitance), rebuilt from source."""
    return {name: dut.netlist for name, dut in extracted.items()}


@dataclass(frozen=True)
class Window:
    pulse_slow: dict[str, list[float]]     # s, every edge, per slow corner name
    pulse_fast: list[float]                # s, every edge at ff 125 C
    write: dict[str, PL.WriteTime]         # per slow corner name

    def narrowest(self, corner: str) -> float:
        """The write side's pulse at a slow corner: the narrowest edge's."""
        return min(self.pulse_slow[corner])

    @property
    def widest(self) -> float:
        """The hold side's pulse at ff 125 C: the widest edge's."""
        return max(self.pulse_fast)


@dataclass(frozen=True)
class Bench:
    cells: dict[str, Window]
    c2q: dict[str, PL.ClockToQ]      # every driver at ff 125 C

    @property
    def budget(self) -> tuple[float, str, str]:
        name = min(self.c2q, key=lambda n: self.c2q[n].fastest)
        return self.c2q[name].fastest, name, self.c2q[name].edge


@pytest.fixture(scope="module")
def bench(netlists) -> Bench:
    PL.set_parallel(WORKERS)
    ref = reference_dut()
    drivers = {KIT: (ref.netlist, ref.subckt, MAJ3)}
    drivers |= {n: (netlists[n], n, CELL[n].fn) for n in CELL}
    with ThreadPoolExecutor(max_workers=4 * len(PL_CELLS) + len(drivers)) as pool:
        jobs = {}
        for n in PL_CELLS:     # the write times first: the longest
            for c in SLOW:
                jobs[(n, "write", c)] = pool.submit(
                    PL.write_time, netlists[n], n, *c,
                    workdir("independent_pl", n, f"write_{c[0]}_{c[1]:g}"), CELL[n].fn,
                    groups=WORKERS)
        for n in PL_CELLS:
            for c in (*SLOW, FAST):
                lead = CELL[n].fn.inputs[0]
                jobs[(n, "pulse", c)] = pool.submit(
                    PL.pulse_widths, netlists[n], n, *c,
                    workdir("independent_pl", n, f"pulse_{c[0]}_{c[1]:g}"), toggle=lead,
                    levels=CELL[n].fn.sensitization(lead))
        # every driver through every input at each of its sensitizing assignments (which
        # input brings Q changes the delay, and the budget is the fastest), one deck each
        for d, (net, sub, fn) in drivers.items():
            jobs[(d, "c2q")] = pool.submit(
                PL.clock_to_q_runs, net, sub, *FAST,
                [(pin, lv) for pin in fn.inputs for lv in fn.sensitizations(pin)],
                workdir("independent_pl", "c2q", d))
        got = {k: f.result() for k, f in jobs.items()}
        for d in drivers:
            got[(d, "c2q")] = PL.fastest_of(got[(d, "c2q")])
    cells = {n: Window({CORNER[c]: got[(n, "pulse", c)] for c in SLOW}, got[(n, "pulse", FAST)],
                       {CORNER[c]: got[(n, "write", c)] for c in SLOW}) for n in PL_CELLS}
    return Bench(cells, {d: got[(d, "c2q")] for d in drivers})


def compare(what: str, measured: float, claimed: float, tol: Tolerance,
            source: str = "datasheet") -> list[str]:
    """[] when ``claimed`` (from ``source``) lies within ``tol`` of ``measured``; the share
    of the allowance used is printed either way (the log shows how tight each tolerance is)."""
    allowed = tol.allowed(measured)
    used = abs(claimed - measured) / allowed
    text = (f"{what}: bench {measured * 1e12:.2f} ps, {source} {claimed * 1e12:.2f} ps")
    print(f"{text}, {used:.0%} of +-{allowed * 1e12:.2f} ps")
    return [] if tol.holds(measured, claimed) else [f"{text} (allowed +-{allowed * 1e12:.2f} ps)"]


def margin_holds(margin: float, minuend: float, subtrahend: float) -> bool:
    return abs(margin - (minuend - subtrahend)) <= MARGIN


# ------------------------------------------------------------------ comparisons
def test_library_has_a_pulsed_latch_cell():
    assert PL_CELLS, "no library cell of style pl: nothing here would be checked"


@pytest.mark.parametrize("corner", CORNER.values())
@pytest.mark.parametrize("name", PL_CELLS)
def test_pulse_slow_matches_the_datasheet(name, corner, bench):
    w = bench.cells[name]
    assert compare(f"{name} pulse {corner} (narrowest)", w.narrowest(corner),
                   printed(name)[f"pulse_slow {corner}"].value, PULSE) == []


@pytest.mark.parametrize("name", PL_CELLS)
def test_pulse_fast_matches_the_datasheet(name, bench):
    w = bench.cells[name]
    assert compare(f"{name} pulse ff 125 C (widest)", w.widest,
                   printed(name)["pulse_fast"].value, PULSE) == []


@pytest.mark.parametrize("corner", CORNER.values())
@pytest.mark.parametrize("name", PL_CELLS)
def test_write_time_matches_the_datasheet(name, corner, bench):
    w = bench.cells[name].write[corner]
    print(f"{name} write time at {corner} per vector (ps): "
          + ", ".join(f"{v} {x * 1e12:.2f}" for v, x in w.per_vector.items()))
    assert compare(f"{name} write time {corner} (slowest vector {w.vector})", w.width,
                   printed(name)[f"write {corner}"].value, WRITE) == []


@pytest.mark.parametrize("corner", CORNER.values())
@pytest.mark.parametrize("name", PL_CELLS)
def test_write_vector_is_among_the_slowest(name, corner, bench):
    """The vector the datasheet names is one of the slowest here: its write time lies
    within the tolerance of the slowest's (near-equal vectors may swap between methods)."""
    w = bench.cells[name].write[corner]
    vec = write_vector(printed(name)[f"write {corner}"].figure)
    assert vec in w.per_vector, f"{vec}: not an input vector of {name}"
    assert compare(f"{name} write time: the slowest vector against the named {vec}", w.width,
                   w.per_vector[vec], WRITE, f"bench's {vec}") == []


@pytest.mark.parametrize("name", PL_CELLS)
def test_hold_budget_matches_the_datasheet(name, bench):
    for d, c in bench.c2q.items():
        print(f"clock-to-Q at ff 125 C, 10 ps CLK, 0.5 fF: {d}: Q rise {c.rise * 1e12:.2f} ps, "
              f"Q fall {c.fall * 1e12:.2f} ps")
    fastest, driver, edge = bench.budget
    assert compare(f"{name} hold budget ff 125 C ({driver}, {edge})", fastest,
                   printed(name)["budget"].value, BUDGET) == []


@pytest.mark.parametrize("name", PL_CELLS)
def test_budget_driver_is_among_the_fastest(name, bench):
    """The driver and edge the datasheet names give, here, a clock-to-Q within the
    tolerance of the fastest."""
    driver, edge = budget_driver(printed(name)["budget"].figure)
    assert driver in bench.c2q, f"{driver}: not a driver ({sorted(bench.c2q)})"
    c = bench.c2q[driver]
    assert compare(f"{name} hold budget: the fastest driver against the named {driver}, {edge}",
                   bench.budget[0], c.rise if edge == "Q rise" else c.fall, BUDGET,
                   f"bench's {driver}, {edge}") == []


@pytest.mark.parametrize("name", PL_CELLS)
def test_margins_are_the_differences_of_the_printed_figures(name):
    p = printed(name)
    for c in CORNER.values():
        assert margin_holds(p[f"write_margin {c}"].value, p[f"pulse_slow {c}"].value,
                            p[f"write {c}"].value), p
    assert margin_holds(p["hold_margin"].value, p["budget"].value, p["pulse_fast"].value), p


# ------------------------------------------------------------------ what must be caught
@pytest.mark.parametrize("name", PL_CELLS)
def test_damaged_figures_are_caught(name, bench):
    """On the real measurements: a factor of 2 either way, a swapped corner (pulse), the
    fastest vector's or the mean write time for the slowest, the slower edge of the fastest
    driver (when the edges differ by more than the tolerance) all fail."""
    w = bench.cells[name]
    fast = w.widest
    budget = bench.budget[0]
    for c in CORNER.values():
        slow, write = w.narrowest(c), w.write[c]
        for measured, tol in ((slow, PULSE), (fast, PULSE), (write.width, WRITE), (budget, BUDGET)):
            for k in (2.0, 0.5):
                assert not tol.holds(measured, k * measured)
        assert not PULSE.holds(slow, fast) and not PULSE.holds(fast, slow)
        per = list(write.per_vector.values())
        assert not WRITE.holds(write.width, min(per))
        assert not WRITE.holds(write.width, sum(per) / len(per))
    c = bench.c2q[bench.budget[1]]
    slower = max(c.rise, c.fall)
    if abs(slower - budget) > 2 * BUDGET.allowed(budget):
        assert not BUDGET.holds(budget, slower)


def test_compare_turns_at_the_tolerance():
    """compare() reports exactly what the tolerance rejects (the tolerances themselves are
    tried at their limits with the others in test_independent_bench)."""
    measured = 100e-12
    allowed = WRITE.allowed(measured)
    for sign in (+1, -1):
        assert compare("limit", measured, measured + sign * allowed * 0.999, WRITE) == []
        assert compare("limit", measured, measured + sign * allowed * 1.001, WRITE) != []


def test_margin_check_turns_at_its_limit():
    a, b = 110e-12, 100e-12
    for sign in (+1, -1):
        assert margin_holds(a - b + sign * MARGIN * 0.999, a, b)
        assert not margin_holds(a - b + sign * MARGIN * 1.001, a, b)


@pytest.mark.parametrize("toggle,levels,ok", [
    ("A", {"B": 1, "C": 0}, True),              # the others set, exactly
    ("B", {"A": 0, "C": 1}, True),
    ("A", {"B": 1}, False),                     # one input left floating
    ("A", {"B": 1, "C": 0, "D": 1}, False),     # one level for no port
    ("A", {"A": 0, "B": 1, "C": 0}, False),     # the toggling input also held
    ("CLK", {"A": 0, "B": 1, "C": 0}, False),   # not a data input
])
def test_runs_must_set_every_other_input(toggle, levels, ok, tmp_path, monkeypatch):
    """pulse_widths and clock_to_q_runs refuse, before any deck is run, a run that does not
    toggle one data input with every other one set; a right run reaches ngspice (here a
    stand-in that stops there)."""
    class Ran(Exception):
        pass

    def stop(*a, **kw):
        raise Ran
    monkeypatch.setattr(PL, "_run", stop)
    net = tmp_path / "esx.spice"
    net.write_text(".subckt esx A B C CLK Q VGND VNB VPB VPWR\n.ends\n")
    calls = (lambda: PL.pulse_widths(net, "esx", *FAST, tmp_path, toggle=toggle, levels=levels),
             lambda: PL.clock_to_q_runs(net, "esx", *FAST, [(toggle, levels)], tmp_path))
    for call in calls:
        with pytest.raises(Ran if ok else ValueError):
            call()


@pytest.mark.parametrize("text,ok", [("10.1", True), ("9.9", True), ("10.3", False),
                                     ("9.7", False)])
def test_printed_margin_rows_turn_at_their_limit(text, ok, tmp_path):
    """A datasheet whose pulse window margin is printed 0.1 ps off the difference passes,
    0.3 ps off fails (read through the same table reader as the real datasheet)."""
    name = "esmaj3pl_1"
    cold, hot = CORNER.values()
    rows = {f"pulse_slow {cold}": "110.0", f"write {cold}": "100.0", f"write_margin {cold}": text,
            f"pulse_slow {hot}": "120.0", f"write {hot}": "100.0", f"write_margin {hot}": "20.0",
            "pulse_fast": "50.0", "budget": "80.0", "hold_margin": "30.0"}
    figs = {k: ROWS[k] + ("001)" if k.startswith("write ") else f"{KIT}, Q rise)"
                          if k == "budget" else "") for k in ROWS}
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("\n".join([f"| Figure | Unit | {name} |", "|---|---|---|",
                                *(f"| {figs[k]} | ps | {v} |" for k, v in rows.items())]) + "\n")
    p = printed(name, sheet)
    assert margin_holds(p[f"write_margin {cold}"].value, p[f"pulse_slow {cold}"].value,
                        p[f"write {cold}"].value) is ok
    assert margin_holds(p[f"write_margin {hot}"].value, p[f"pulse_slow {hot}"].value,
                        p[f"write {hot}"].value)
    assert margin_holds(p["hold_margin"].value, p["budget"].value, p["pulse_fast"].value)
    assert write_vector(p[f"write {cold}"].figure) == "001"
    assert budget_driver(p["budget"].figure) == (KIT, "Q rise")
