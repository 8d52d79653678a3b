"""Sign-off of the pulsed-latch style (estrel.circuits.esmaj3pl): the pulse window.

A pulsed latch works only if its pulse P is wide enough to write the latch where the latch
is slowest (ss, at -40 C and at 125 C: the chain and the latch do not slow alike with
temperature, so both ends are checked) and narrow enough that data launched by the fastest register on the same clock
edge cannot race through it.  On the extracted netlist (parasitic capacitance), at 1.8 V:

* **pulse width**: P at 50 % of VDD, rising to falling, after each rising CLK edge (10 ps
  CLK slew, 0.5 fF on Q, one input toggling so that Q rises and falls); at ss -40 C and
  ss 125 C the narrowest, at ff 125 C the widest of the edges.
* **write time** (ss -40 C and ss 125 C): the shortest pulse that still writes the latch.  The NAND that
  makes PB is taken out of the extracted netlist and PB is driven by an ideal source, so P
  comes from the cell's own P driver with its real edges and load; for every input vector
  the latch first holds the opposite result (a 1 ns pulse with the inputs inverted), then
  the vector is applied and PB pulses low once; the PB width is bisected (``WRITE_STEPS``
  steps) to the shortest that leaves Q right 0.6 ns later.  The write time is P's 50 %
  width in that run, the largest over the vectors (Q 0 -> 1 and 1 -> 0 both among them).
* **hold budget** (ff 125 C): the fastest clock-to-Q, at minimum load (0.5 fF, 10 ps CLK),
  of every cell that may drive this one directly: the kit's sky130_fd_sc_hd__dfxtp_1 (the
  datasheet's kit pair, whose clock-to-Q is the dfxtp_1's) and every cell of the library,
  this one included, each on the characterization bench (estrel.signoff.characterize).
* **the proof**: pulse > write time at ss -40 C and at ss 125 C, and pulse(ff 125 C) < hold
  budget(ff 125 C), each with its margin.

Damaged copies that must fail the proof (test machinery: tests/damage.py, tried by
tests/test_pulsed_latch.py): the delay chain cut to one stage (the NAND takes C1, the first
inverter's output, instead of CLKDB), and the chain lengthened by ``LONG_EXTRA`` inverters
(past the budget).
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from estrel.cells import Cell, ThresholdFunction, library
from estrel.signoff.extract import subckt_ports
from estrel.signoff.sim import (VDD, Dut, Session, SimError, deck_header, pulse, ramp,
                                run_folder, supplies)

SLOW = (("ss", -40.0), ("ss", 125.0))    # where the latch is slowest to write
FAST = ("ff", 125.0)          # where the pulse is checked against the hold budget
CLK_SLEW = 0.01e-9            # 20-80 %, the tables' smallest
MIN_LOAD = 0.5e-15            # the tables' smallest
PULSE_PERIOD = 4e-9           # clock period of the pulse-width runs
WRITE_RANGE = (10e-12, 400e-12)   # bisection bracket of PB's low width
WRITE_STEPS = 9               # -> 0.8 ps
# inverters the damaged copy of tests/damage.py adds to the chain; the datasheet states it
LONG_EXTRA = 4
# nets of the pulse generator, named in the extracted netlist by the cell's probes
P, PB, CK, CLKDB = "P", "PB", "CK", "CLKDB"
H = VDD / 2


def corner_name(corner: str, temp: float) -> str:
    return f"{corner} {temp:g} C"


@dataclass(frozen=True)
class WriteSide:
    """The write side of the window at one slow corner."""
    corner: str                # e.g. "ss -40 C"
    pulse: float               # s, narrowest P
    write: float               # s, the slowest vector's write time
    vector: str                # that vector (input bits in pin order)

    @property
    def margin(self) -> float:
        return self.pulse - self.write


@dataclass(frozen=True)
class PulseWindow:
    slow: tuple[WriteSide, ...]   # one per corner of SLOW
    pulse_fast: float          # s, widest P at FAST
    budget_fast: float         # s, fastest clock-to-Q at FAST, minimum load
    budget_driver: str         # the cell (and Q edge) that sets it

    @property
    def write_margin(self) -> float:
        """The smaller of the slow corners' margins."""
        return min(w.margin for w in self.slow)

    @property
    def hold_margin(self) -> float:
        return self.budget_fast - self.pulse_fast

    @property
    def proven(self) -> bool:
        return self.write_margin > 0 and self.hold_margin > 0

    def summary(self) -> str:
        sides = "; ".join(f"pulse {w.pulse * 1e12:.1f} ps vs write {w.write * 1e12:.1f} ps at "
                          f"{w.corner} (margin {w.margin * 1e12:+.1f} ps)" for w in self.slow)
        return (f"{sides}; pulse {self.pulse_fast * 1e12:.1f} ps vs hold budget "
                f"{self.budget_fast * 1e12:.1f} ps ({self.budget_driver}) at ff 125 C (margin "
                f"{self.hold_margin * 1e12:+.1f} ps)")


# ----------------------------------------------------------------------------- netlists
def _devices(text: str):
    """(line index, tokens) of every device line X... d g s b model ... of a Magic netlist."""
    for i, line in enumerate(text.splitlines()):
        tok = line.split()
        if len(tok) >= 6 and tok[0][0] in "Xx" and "sky130_fd_pr__" in tok[5]:
            yield i, tok


def _check_nets(text: str, nets) -> None:
    missing = [n for n in nets if not re.search(rf"(?<![\w#]){n}(?![\w#])", text)]
    if missing:
        raise SimError(f"extracted netlist has no net {missing}: the cell's probes must name them")


def nand_removed(netlist: Path, subckt: str, out: Path) -> Path:
    """A copy whose PB is a port (last) and whose devices gated by CK (the buffered clock)
    or CLKDB with a terminal on PB are gone (the NAND's pull-ups and its top nfet): PB can then be driven
    by an ideal source, and P still comes from the cell's own driver."""
    text = Path(netlist).read_text()
    _check_nets(text, (PB, CK, CLKDB))
    lines = text.splitlines()
    drop = {i for i, t in _devices(text) if t[2] in (CK, CLKDB) and PB in (t[1], t[3])}
    if len(drop) != 3:
        raise SimError(f"{netlist}: expected the NAND's 3 devices on PB gated by CK/CLKDB, "
                       f"found {len(drop)}")
    kept = [l for i, l in enumerate(lines) if i not in drop]
    kept = [re.sub(rf"^(\.subckt {subckt} .*)$", rf"\1 {PB}", l, flags=re.I) for l in kept]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(kept) + "\n")
    return out


# ----------------------------------------------------------------------------- benches
def pulse_width(dut: Dut, fn: ThresholdFunction, corner: str, temp: float, folder: Path
                ) -> list[float]:
    """P's 50 % width (s) after each of four rising CLK edges, the function's first input
    toggling at its first sensitizing assignment (as the characterization's clock-to-Q
    runs), so that Q rises and falls."""
    lines = [deck_header(dut, corner, f"pulse width of {dut.subckt}"), supplies()]
    lead = fn.inputs[0]
    r = ramp(CLK_SLEW)
    t0 = 0.5e-9
    # the lead input changes a quarter period before every rising edge
    lines.append(f"v{lead.lower()} {lead.lower()} 0 "
                 f"{pulse(0, VDD, t0 + PULSE_PERIOD * 0.75, r, r, PULSE_PERIOD - r, 2 * PULSE_PERIOD)}")
    for pin, level in fn.sensitization(lead).items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {VDD * level:g}")
    lines.append(f"vclk clk 0 {pulse(0, VDD, t0 + PULSE_PERIOD - r / 2, r, r, PULSE_PERIOD / 2 - r, PULSE_PERIOD)}")
    lines.append(dut.instance())
    lines.append(f"cload q 0 {MIN_LOAD:g}")
    s = Session(folder, "\n".join(lines), "pulse")
    edges = 4
    node = f"v(xdut.{P.lower()})"
    try:
        s.temp(temp)
        s.tran(t0 + (edges + 1) * PULSE_PERIOD, 2e-12)
        specs = []
        for k in range(edges):
            e = t0 + (k + 1) * PULSE_PERIOD - r
            specs += [f"w{k} trig {node} val={H:g} td={e:.6g} rise=1 targ {node} val={H:g} td={e:.6g} fall=1",
                      f"top{k} max {node} from={e:.6g} to={e + PULSE_PERIOD / 2:.6g}"]
        m = s.meas(specs)
    finally:
        s.close()
    out = []
    for k in range(edges):
        if m[f"top{k}"] is not None and m[f"top{k}"] < H:
            out.append(0.0)        # P never reached 50 %: no pulse at all
        elif m[f"w{k}"] is None or m[f"w{k}"] > PULSE_PERIOD / 2:
            raise SimError(f"pulse width of {dut.subckt} at {corner} {temp:g} C, edge {k}: {m}; "
                           f"see {folder}")
        else:
            out.append(m[f"w{k}"])
    return out


def write_time(dut: Dut, fn: ThresholdFunction, corner: str, temp: float, folder: Path) -> tuple[float, str]:
    """(the largest over the input vectors of the shortest P width that writes the latch,
    that vector): see the module doc."""
    from itertools import product
    folder = Path(folder)
    net = nand_removed(dut.netlist, dut.subckt, folder / f"{dut.subckt}.nopb.spice")
    ins = [p.lower() for p in fn.inputs]
    bench_dut = Dut(net, dut.subckt, tuple(subckt_ports(net, dut.subckt)))
    lines = [deck_header(bench_dut, corner, f"write time of {dut.subckt}"), supplies()]
    for p in ins:
        lines.append(f"v{p} {p} 0 {pulse(0, 0, 0, 1e-11, 1e-11, 1, 2)}")
    lines.append("vclk clk 0 0")        # CLK low: the chain is still, PB is the source's
    r = 20e-12
    t_init, w_init, t_vec, t_write = 0.1e-9, 1e-9, 1.3e-9, 1.8e-9
    # PB = vpbi + vpbw: the 1 ns setting pulse, then the pulse under test (both low-going)
    lines.append(f"vpbi pb pbw {pulse(0, -VDD, t_init, r, r, w_init - r, 10)}")
    lines.append(f"vpbw pbw 0 {pulse(VDD, VDD, 0, r, r, 1e-9, 10)}")
    lines.append(bench_dut.instance())          # PB is a port now, on the bench's net pb
    lines.append(f"cload q 0 {MIN_LOAD:g}")
    s = Session(folder, "\n".join(lines), "write")
    worst, which = 0.0, ""
    try:
        s.temp(temp)
        for bits in product((0, 1), repeat=len(ins)):
            want = fn(*bits)
            for p, b in zip(ins, bits):
                s.alter_pulse(f"v{p}", VDD * (1 - b), VDD * b, t_vec, r, r, 5e-9, 10)

            def writes(w: float) -> tuple[bool, float | None]:
                s.alter_pulse("vpbw", VDD, 0, t_write - r / 2, r, r, w - r, 10)
                t_end = t_write + w + 0.6e-9
                s.tran(t_end + 0.05e-9, 2e-12)
                # no Q sample is no verdict, never "not written"; pw may fail (checked below)
                m = s.meas([f"q find v(q) at={t_end:.6g}",
                            f"pw trig v(xdut.{P.lower()}) val={H:g} td={t_write - 0.1e-9:.6g} rise=1 "
                            f"targ v(xdut.{P.lower()}) val={H:g} td={t_write - 0.1e-9:.6g} fall=1"],
                           required=("q",), what=f"{dut.subckt} write time, vector {bits}")
                return (m["q"] > H) == bool(want), m["pw"]
            lo, hi = WRITE_RANGE
            ok, pw_hi = writes(hi)
            if not ok:
                raise SimError(f"{dut.subckt}: a {hi * 1e12:.0f} ps PB pulse does not write "
                               f"vector {bits} at {corner} {temp:g} C; see {s.logpath}")
            for _ in range(WRITE_STEPS):
                mid = (lo + hi) / 2
                ok, pw = writes(mid)
                if ok:
                    hi, pw_hi = mid, pw
                else:
                    lo = mid
            if pw_hi is None:
                raise SimError(f"{dut.subckt}: no P pulse measured for vector {bits}; see {s.logpath}")
            if pw_hi > worst:
                worst, which = pw_hi, "".join(map(str, bits))
    finally:
        s.close()
    return worst, which


def fastest_clock_to_q(drivers: dict[str, tuple[Dut, ThresholdFunction]], corner: str, temp: float,
                       folder: Path, workers: int = 2) -> dict[str, tuple[float, float]]:
    """{driver: its fastest (Q rise, Q fall) clock-to-Q at 10 ps CLK, 0.5 fF over every input
    and each of its sensitizing assignments} at one corner, each driver on the
    characterization bench in its own session.  Which input brings Q changes the delay, and
    for the hold budget the fastest is the worst case."""
    from estrel.signoff.characterize import Bench

    def one(item):
        name, (dut, fn) = item
        with Bench(dut, fn, corner, Path(folder) / name) as b:
            b.s.temp(temp)
            runs = b.clk_to_q_runs(CLK_SLEW, MIN_LOAD, b.plan_period())
        return name, (min(r[0] for r in runs), min(r[1] for r in runs))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        got = dict(pool.map(one, drivers.items()))
    return got


def drivers(folder: Path) -> dict[str, tuple[Dut, ThresholdFunction]]:
    """Every cell that may drive a library cell directly: the kit pair (its clock-to-Q is
    the kit dfxtp_1's) and every library cell, extracted into ``folder``."""
    from estrel.cells import MAJ3
    from estrel.layout.gds import write_gds
    from estrel.signoff.sim import extracted_dut, reference_dut
    out: dict[str, tuple[Dut, ThresholdFunction]] = {"sky130_fd_sc_hd__dfxtp_1": (reference_dut(), MAJ3)}
    for cell in library():
        wd = Path(folder) / cell.name
        out[cell.name] = (extracted_dut(cell, write_gds(cell, wd / f"{cell.name}.gds"), wd), cell.fn)
    return out


def narrowest_pulse(dut: Dut, fn: ThresholdFunction, corner: str, temp: float, folder: Path
                    ) -> float:
    """The write side's pulse at a slow corner: the narrowest of :func:`pulse_width`'s edges
    (every edge must write the latch)."""
    return min(pulse_width(dut, fn, corner, temp, folder))


def widest_pulse(dut: Dut, fn: ThresholdFunction, corner: str, temp: float, folder: Path
                 ) -> float:
    """The hold side's pulse at the fast corner: the widest of :func:`pulse_width`'s edges
    (the widest lets the next stage's data through soonest)."""
    return max(pulse_width(dut, fn, corner, temp, folder))


def pulse_window(cell: Cell, dut: Dut, folder: Path, budget: tuple[float, str] | None = None
                 ) -> PulseWindow:
    """The proof's figures on ``dut`` (the cell's extracted netlist or a damaged copy).
    ``budget``: (s, driver) when already measured (it does not depend on the copy)."""
    folder = Path(folder)
    sides = []
    for corner, temp in SLOW:
        tag = f"{corner}_{temp:g}"
        pulse = narrowest_pulse(dut, cell.fn, corner, temp, folder / f"pulse_{tag}")
        write, vec = write_time(dut, cell.fn, corner, temp, folder / f"write_{tag}")
        sides.append(WriteSide(corner_name(corner, temp), pulse, write, vec))
    fast = widest_pulse(dut, cell.fn, *FAST, folder / "pulse_fast")
    if budget is None:
        budget = hold_budget(folder / "budget")
    return PulseWindow(tuple(sides), fast, *budget)


def hold_budget(folder: Path) -> tuple[float, str]:
    got = fastest_clock_to_q(drivers(Path(folder) / "extract"), *FAST, Path(folder) / "bench")
    name, (dr, df) = min(got.items(), key=lambda kv: min(kv[1]))
    edge = "Q rise" if dr <= df else "Q fall"
    return min(dr, df), f"{name}, {edge}"


# ----------------------------------------------------------------------------- datasheet
def _ps(x: float) -> str:
    return f"{x * 1e12:.1f}"


def _chain_l() -> str:
    from estrel.circuits.esmaj3pl import SIZES
    ls = sorted({SIZES.chain_ln, SIZES.chain_lp})
    return " / ".join(f"{l:.2f}" for l in ls)


def datasheet_hook(cell: Cell, dut: Dut, stage: Path) -> tuple[list, str]:
    """Rows and the pulse-window section of a pulsed-latch cell's datasheet."""
    work = run_folder(dut, "pl_window", "all")
    slow = " and ".join(corner_name(*c) for c in SLOW)
    print(f"  [{cell.name} pulse window] pulse and write time at {slow}, pulse and hold "
          f"budget at {corner_name(*FAST)}", flush=True)
    w = pulse_window(cell, dut, work)
    print(f"  [{cell.name} pulse window] {w.summary()}", flush=True)
    name = cell.name
    rows = []
    for side in w.slow:
        rows += [
            (f"Pulse P, {side.corner} (narrowest)", "ps", {name: _ps(side.pulse)}),
            (f"Latch write time, {side.corner} (slowest vector, {side.vector})", "ps",
             {name: _ps(side.write)}),
            (f"Pulse window margin, {side.corner} (pulse - write time)", "ps", {name: _ps(side.margin)}),
        ]
    rows += [
        ("Pulse P, ff 125 C (widest)", "ps", {name: _ps(w.pulse_fast)}),
        (f"Hold budget, ff 125 C (fastest clock-to-Q, 0.5 fF: {w.budget_driver})", "ps",
         {name: _ps(w.budget_fast)}),
        ("Hold margin, ff 125 C (budget - pulse)", "ps", {name: _ps(w.hold_margin)}),
    ]
    verdict = ("Every margin is positive: the window is proven." if w.proven else
               "A margin is negative: the window is not met, and PENDING.md lists it.")
    lines = "\n".join(f"| {x.corner} | {_ps(x.pulse)} ps (narrowest edge) | {_ps(x.write)} ps "
                      f"({x.vector}) | | pulse - write = {_ps(x.margin)} ps |" for x in w.slow)
    section = SECTION.format(lines=lines, fast=_ps(w.pulse_fast), budget=_ps(w.budget_fast),
                             driver=w.budget_driver, hm=_ps(w.hold_margin), verdict=verdict,
                             steps=WRITE_STEPS, extra=LONG_EXTRA, chain_l=_chain_l())
    return rows, section


SECTION = """## Pulse window

The latch is transparent while P is high. P must be wide enough to write the latch where it
is slowest (the ss corner, cold and hot: the delay chain and the latch do not slow alike with
temperature) and narrow enough that new data launched on the same CLK edge by the fastest
register that may drive this cell cannot race through it (ff 125 C). On the extracted
netlist, 1.8 V, 10 ps CLK, 0.5 fF on Q:

| corner | pulse P at 50 % VDD | latch write time (slowest vector) | hold budget | margin |
|---|---|---|---|---|
{lines}
| ff 125 C | {fast} ps (widest edge) | | {budget} ps ({driver}) | budget - pulse = {hm} ps |

{verdict}

* Pulse: set by the delay chain after the clock buffer, three inverters of gate length
  {chain_l} um (`Sizes` in estrel/circuits/esmaj3pl.py).
* Write time: the NAND that makes PB is taken out of the extracted netlist and PB is driven
  by an ideal source, so P comes from the cell's own driver with its real edges and load.
  For every input vector the latch first holds the opposite result, then PB pulses low once;
  the shortest pulse that leaves Q right ({steps} bisection steps) is the vector's write
  time, P measured at 50 %; the slowest vector is the figure.
* Hold budget: clock-to-Q of the kit's dfxtp_1 (through the kit pair) and of every library
  cell, this one included, each on the characterization bench at ff 125 C through every
  input at each of its sensitizing assignments; the fastest edge of them all.
* CI (stage 1) proves the write side on the cell rebuilt from source, holds the window to
  PENDING.md, and shows that two damaged copies fail: the delay chain cut to one stage
  (pulse below the write time at ss -40 C) and the chain lengthened by {extra} inverters
  (pulse wider at ff 125 C, past the budget).
"""
