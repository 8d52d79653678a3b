"""Stage 1: the pulsed latch's pulse window (estrel.signoff.pulsed_latch).

pulse > write time at ss -40 C and ss 125 C, and pulse(ff 125 C) < hold budget(ff 125 C).
The datasheet carries the figures and margins, measured on the extracted netlist by the
build; stage 3 makes them again from source and compares, and tests/test_pl_independent.py
measures them on a second bench.  Here: the write side must hold (the latch must write
where it is slowest), the window as a whole must agree with PENDING.md, and two damaged
copies of the cell rebuilt from source must fail the proof: the delay chain cut to one
stage (its pulse at ss -40 C against the datasheet's write time there) and the chain
lengthened by LONG_EXTRA inverters (its pulse at ff 125 C against the budget), both made by
tests/damage.py.
"""
from __future__ import annotations

from dataclasses import replace

import pytest

from conftest import CENTRAL, workdir
from damage import chain_cut, chain_lengthened
from estrel import CELLS, pending
from estrel.cells import by_name as library_cell, library
from estrel.signoff import pulsed_latch as pl
from estrel.signoff.sim import Dut

NAMES = [c.name for c in library() if c.style == "pl" and c.name in CENTRAL]


def _ps(text: str, figure: str) -> float:
    v = pending.sheet_value(text, figure)
    assert v is not None, f"datasheet has no row {figure!r}"
    return float(v) * 1e-12


def committed_window(name: str) -> pl.PulseWindow:
    """The window as the committed datasheet states it."""
    text = (CELLS / name / "datasheet.md").read_text()
    sides = []
    for corner, temp in pl.SLOW:
        c = pl.corner_name(corner, temp)
        vec = next(l for l in text.splitlines() if l.startswith(f"| Latch write time, {c}"))
        sides.append(pl.WriteSide(c, _ps(text, f"Pulse P, {c}"), _ps(text, f"Latch write time, {c}"),
                                  vec.split("slowest vector, ")[1].split(")")[0]))
    budget_row = next(l for l in text.splitlines() if l.startswith("| Hold budget, ff 125 C"))
    return pl.PulseWindow(tuple(sides), _ps(text, "Pulse P, ff 125 C"),
                          _ps(text, "Hold budget, ff 125 C"),
                          budget_row.split("0.5 fF: ")[1].split(")")[0])


def test_there_is_a_pulsed_latch():
    assert NAMES, "no central cell of the pl style in the library"


@pytest.mark.parametrize("name", NAMES)
def test_pulse_window(name):
    w = committed_window(name)
    print(w.summary())
    for side in w.slow:
        assert side.margin > 0, f"the pulse does not write the latch at {side.corner}: {w.summary()}"
    listed = f"pl-pulse:{name}" in {r["id"] for r in pending.rows()}
    assert w.proven is not listed, (
        f"PENDING.md {'lists' if listed else 'does not list'} the window, the proof says "
        f"{'proven' if w.proven else 'not proven'}: {w.summary()}")


@pytest.mark.parametrize("name", NAMES)
def test_chain_cut_to_one_stage_fails_the_proof(name, extracted):
    cell, dut = library_cell(name), extracted[name]
    w = committed_window(name)
    wd = workdir(name, "pl_cut")
    cut = Dut(chain_cut(dut.netlist, wd / "cut.spice"), dut.subckt, dut.ports)
    cold = w.slow[0]                  # ss -40 C
    pulse = pl.narrowest_pulse(cut, cell.fn, *pl.SLOW[0], wd / "pulse_slow")
    bad = replace(w, slow=(replace(cold, pulse=pulse), *w.slow[1:]))
    print(bad.summary())
    assert bad.write_margin < 0 and not bad.proven


@pytest.mark.parametrize("name", NAMES)
def test_chain_lengthened_fails_the_proof(name, extracted):
    cell, dut = library_cell(name), extracted[name]
    w = committed_window(name)
    wd = workdir(name, "pl_long")
    long = Dut(chain_lengthened(dut.netlist, wd / "long.spice"), dut.subckt, dut.ports)
    bad = replace(w, pulse_fast=pl.widest_pulse(long, cell.fn, *pl.FAST, wd / "pulse_fast"))
    print(bad.summary())
    assert bad.pulse_fast > w.pulse_fast
    assert bad.hold_margin < 0 and not bad.proven


@pytest.mark.parametrize("cold,hot,hold,ok", [
    (0.1e-12, 0.1e-12, 0.1e-12, True),
    (0.0, 5e-12, 5e-12, False), (-0.1e-12, 5e-12, 5e-12, False),
    (5e-12, 0.0, 5e-12, False), (5e-12, -0.1e-12, 5e-12, False),
    (5e-12, 5e-12, 0.0, False), (5e-12, 5e-12, -0.1e-12, False)])
def test_proof_turns_at_zero_margin(cold, hot, hold, ok):
    """The proof holds only with every margin above zero; each tried at and past zero."""
    sides = tuple(pl.WriteSide(c, 100e-12 + m, 100e-12, "001")
                  for c, m in (("ss -40 C", cold), ("ss 125 C", hot)))
    w = pl.PulseWindow(sides, pulse_fast=50e-12, budget_fast=50e-12 + hold, budget_driver="x")
    assert w.proven is ok
    assert (w.write_margin > 0) is (cold > 0 and hot > 0)
