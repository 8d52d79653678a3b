"""The independent bench's pulse-window figures of a pulsed-latch cell (style "pl").

Written apart from estrel.signoff.pulsed_latch (none of its measuring functions is used):
every experiment is a whole deck run with ``ngspice -b`` (tests/independent/spice.py: one
thread, its own folder), with its own PWL stimuli and its own ``.meas`` lines.  Only the
kit's model file and the extracted netlists are shared with the characterizer.

* :func:`pulse_widths`: P (the cell's inner net, ``v(xdut.p)``) at 50 % VDD, rise to fall,
  after each of several rising CLK edges; CLK a PWL with a 10 ps 20-80 % slew, the first
  input toggling a quarter period before each edge (the others at a sensitizing
  assignment) so that Q rises and falls, 0.5 fF on Q.  An edge whose P never reaches
  50 % gives width 0.
* :func:`write_time`: "the chain varied", a different method from the characterizer's
  (which removes the NAND and drives PB).  Here the NAND and the P driver stay; in a copy
  of the netlist only the NAND's CLKDB gates are moved to a new port driven by an ideal
  source that falls a delay ``d`` after CLK's 50 % point, so PB and P are made by the
  cell's own gates from the real CLK edge.  Per input vector: a first CLK edge with a long
  ``d`` and a vector of the opposite result sets the latch the other way, then the vector,
  then a CLK edge with delay ``d``; ``d`` is bisected (a fixed number of steps, inside one
  ngspice run) to the shortest that leaves Q right; the vector's write time is P's 50 %
  width in that run.  The figure is the largest over the vectors.  The vector is applied
  ``VECTOR_LEAD`` (0.5 ns) before the edge under test: the figure moves by a few ps with
  that time (the networks' floating inner nodes), and 0.5 ns is also the characterizer's.
  All vectors' cells sit in one or a few decks, bisected together (the models load once
  per deck).
* :func:`clock_to_q_runs`: clock-to-Q (CLK 50 % to Q 50 %) of Q rising and Q falling at
  10 ps CLK slew, 0.5 fF, through each input at each sensitizing assignment, one instance
  of the cell per run in one deck; :func:`fastest_of` the fastest of each edge.
"""
from __future__ import annotations

import re
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path
from typing import Callable, Mapping, Sequence

from estrel import BUILD
from estrel.signoff.extract import subckt_ports

from . import spice as S

VDD = S.VDD
HALF = S.HALF
CLK_SLEW = 10e-12              # 20-80 %
CLK_RAMP = CLK_SLEW / 0.6      # the full linear ramp 0-100 %
LOAD = 0.5e-15                 # on Q
DATA_RAMP = 20e-12             # full ramp of the data inputs (set long before each edge)
TSTEP = 1e-12                  # largest time step of every transient here
SUPPLIES = {"VPWR": "vdd_s", "VPB": "vdd_s", "VGND": "0", "VNB": "0"}
FIXED = {"CLK", "Q", *SUPPLIES}
PULSE_NET = "P"                # the pulse, an inner net named by the cell's probes
CHAIN_END = "CLKDB"            # the delay chain's output, the NAND's second input
IDEAL = "CLKDB_IDEAL"          # the new port the NAND's CLKDB gates are moved to
# write-time runs: bisection bracket of d (CLKDB_IDEAL's fall after CLK's 50 % point)
# (the esmaj3pl_1 cell as drawn writes at d near 400 ps at ss: P rises some 150 ps after CLK)
D_RANGE = (0.0, 1.0e-9)
WRITE_STEPS = 11               # -> 0.5 ps in d
WRITE_SETTLE = 0.6e-9          # Q is read this long after the bracket's longest d
SET_DELAY = 1.0e-9             # d of the setting edge (the opposite result): a long pulse
VECTOR_LEAD = 0.5e-9           # the vector under test settles this long before its edge
WRITE_TSTEP = 2e-12            # largest time step of the write-time runs
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


_SLOTS = threading.BoundedSemaphore(3)


def set_parallel(n: int) -> None:
    """At most ``n`` ngspice processes of this module at once, whatever the threads."""
    global _SLOTS
    _SLOTS = threading.BoundedSemaphore(max(1, n))


def _run(folder: Path, deck: str, name: str) -> dict[str, float | None]:
    with _SLOTS:
        return S.run(folder, deck, name)


def default_folder(*parts: str) -> Path:
    d = (BUILD / "ci" / "independent_pl").joinpath(*parts).resolve()
    d.mkdir(parents=True, exist_ok=True)
    return d


def inputs_of(netlist: Path, subckt: str) -> list[str]:
    """The data inputs: every port but CLK, Q and the supplies, in port order."""
    return [p for p in subckt_ports(netlist, subckt) if p.upper() not in FIXED]


def majority(*bits: int) -> int:
    return int(2 * sum(bits) > len(bits))


def _inst(netlist: Path, subckt: str, nets: Mapping[str, str], name: str = "xdut") -> str:
    return S.instance(name, netlist, subckt, {**SUPPLIES, **nets})


def _check_toggle(subckt: str, ins: Sequence[str], toggle: str, levels: Mapping[str, int]) -> None:
    """A run toggles one data input of ``ins`` and sets every other one, no more: a missing
    level would leave an input floating, an extra one names no port."""
    if toggle not in ins or set(levels) != set(ins) - {toggle}:
        raise ValueError(f"{subckt}: inputs {ins}, toggling {toggle} with levels {dict(levels)}")


def _clock(edges: Sequence[float], falls: Sequence[float]) -> str:
    """CLK as PWL: low, rising with its 50 % at each of ``edges``, falling at ``falls``."""
    pts = [(0.0, 0.0)]
    for r, f in zip(edges, falls):
        h = CLK_RAMP / 2
        pts += [(r - h, 0.0), (r + h, VDD), (f - h, VDD), (f + h, 0.0)]
    return S.pwl(pts)


def _level_src(net: str, levels: Sequence[int], times: Sequence[float], ramp: float) -> str:
    return f"v{net} {net} 0 " + S.steps([VDD * b for b in levels], times, ramp)


# ----------------------------------------------------------------------------- pulse width
def pulse_widths(netlist: Path, subckt: str, corner: str, temp: float,
                 folder: Path | None = None, edges: int = 4, period: float = 2e-9, *,
                 toggle: str, levels: Mapping[str, int]) -> list[float]:
    """P's 50 % width (s) after each of ``edges`` rising CLK edges; ``toggle`` changes
    (rising first) a quarter period before each edge, the other inputs sit at ``levels``."""
    folder = Path(folder) if folder else default_folder(subckt, f"pulse_{corner}{temp:g}")
    t0 = 0.5e-9
    rises = [t0 + k * period for k in range(edges)]
    falls = [r + period / 2 for r in rises]
    ins = inputs_of(netlist, subckt)
    _check_toggle(subckt, ins, toggle, levels)
    body = [f"vdd_s vdd_s 0 {VDD}", f"vclk clk 0 {_clock(rises, falls)}"]
    flips = [r - period / 4 for r in rises]            # toggle: 1, 0, 1, ... at the edges
    body.append(_level_src("in_" + toggle.lower(), [0] + [(k + 1) % 2 for k in range(edges)],
                           flips, DATA_RAMP))
    for p, b in levels.items():
        body.append(f"vin_{p.lower()} in_{p.lower()} 0 {VDD * b:g}")
    nets = {"CLK": "clk", "Q": "q", **{p: f"in_{p.lower()}" for p in ins}}
    body += [_inst(netlist, subckt, nets), f"cq q 0 {LOAD:g}"]
    node = f"v(xdut.{PULSE_NET.lower()})"
    control = [f"tran {TSTEP:g} {rises[-1] + period / 2:.6g}"]
    for k, r in enumerate(rises):
        td = r - CLK_RAMP
        control += [f"meas tran top{k} max {node} from={td:.6g} to={r + period / 2 - CLK_RAMP:.6g}",
                    f"meas tran w{k} trig {node} val={HALF:g} td={td:.6g} rise=1 "
                    f"targ {node} val={HALF:g} td={td:.6g} fall=1"]
    deck = S.deck(f"independent pulse width of {subckt}, {corner} {temp:g} C", [Path(netlist)],
                  corner, temp, body, control)
    m = _run(folder, deck, "pulse")
    out = []
    for k in range(edges):
        top, w = m.get(f"top{k}"), m.get(f"w{k}")
        if top is None:
            raise RuntimeError(f"{subckt} pulse run, edge {k}: no P; see {folder}/pulse.out")
        if top < HALF:
            out.append(0.0)
        elif w is None or not 0 < w < period / 2:
            raise RuntimeError(f"{subckt} pulse run, edge {k}: width {w}; see {folder}/pulse.out")
        else:
            out.append(w)
    return out


# ----------------------------------------------------------------------------- write time
def _devices(lines: Sequence[str]):
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 6 and tok[0][:1] in "Xx" and "sky130_fd_pr__" in tok[5]:
            yield i, tok


def chain_ideal(netlist: Path, subckt: str, out: Path) -> Path:
    """A copy of ``netlist`` whose devices gated by CLKDB (the NAND's two) take their gate
    from a new last port CLKDB_IDEAL; everything else (the chain, the NAND's other devices,
    the P driver, the parasitics) is untouched."""
    lines = Path(netlist).read_text().splitlines()
    moved = 0
    for i, tok in _devices(lines):
        if tok[2].upper() == CHAIN_END:
            tok[2] = IDEAL
            lines[i] = " ".join(tok)
            moved += 1
    if moved != 2:
        raise RuntimeError(f"{netlist}: {moved} devices gated by {CHAIN_END}, expected the "
                           f"NAND's two (the cell's probes must name the net)")
    head = next((i for i, l in enumerate(lines)
                 if re.match(rf"\.subckt\s+{re.escape(subckt)}(\s|$)", l.strip(), re.I)), None)
    if head is None:
        raise RuntimeError(f"{netlist}: no .subckt {subckt}")
    end = head + 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        end += 1
    lines.insert(end, f"+ {IDEAL}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


@dataclass(frozen=True)
class WriteTime:
    width: float                         # s, the slowest vector's write time (P at 50 %)
    vector: str                          # that vector, input bits in the function's pin order
    per_vector: dict[str, float] = field(default_factory=dict)   # every vector's
    delay: dict[str, float] = field(default_factory=dict)        # its shortest d


def _opposite(bits: tuple[int, ...], fn: Callable[..., int]) -> tuple[int, ...]:
    """A vector of the other result: the bits inverted when that is one (self-dual
    functions such as the majority), else the first such vector."""
    inv = tuple(1 - b for b in bits)
    if fn(*inv) != fn(*bits):
        return inv
    return next(v for v in product((0, 1), repeat=len(bits)) if fn(*v) != fn(*bits))


def _write_deck(net: Path, subckt: str, ins: Sequence[str], vectors, fn, corner: str,
                temp: float, steps: int) -> str:
    """One deck, one cell instance per vector, all bisected together by the control
    script (unrolled: ``steps`` + 1 transients; the first runs every vector at the bracket's
    long end).  Prints ``STEP k n d q_before q_after pw`` per vector and run."""
    t1 = 0.05e-9                    # setting edge
    d_init = SET_DELAY              # its CLKDB_IDEAL delay: a long pulse
    c1_fall = t1 + d_init + 0.1e-9
    t_in = c1_fall + 0.15e-9        # the vector under test
    t2 = t_in + VECTOR_LEAD         # the edge under test
    t_q = t2 + D_RANGE[1] + WRITE_SETTLE
    c2_fall = t_q + 0.1e-9
    tstop = t_q + 0.05e-9
    h = CLK_RAMP / 2
    body = [f"vdd_s vdd_s 0 {VDD}", f"vclk clk 0 {_clock([t1, t2], [c1_fall, c2_fall])}"]
    lo, hi = D_RANGE

    def ideal_pts(d: str) -> str:
        # high; falls d_init after the setting edge, rises after CLK fell; falls d after t2
        return (f"0 {VDD:g} {t1 + d_init - h:.6g} {VDD:g} {t1 + d_init + h:.6g} 0 "
                f"{c1_fall + 0.1e-9 - h:.6g} 0 {c1_fall + 0.1e-9 + h:.6g} {VDD:g} "
                f"{d} {VDD:g}")

    control = []
    for k, bits in enumerate(vectors):
        pre = _opposite(bits, fn)
        for p, a, b in zip(ins, pre, bits):
            body.append(_level_src(f"in{k}_{p.lower()}", [a, b], [t_in], DATA_RAMP))
        body.append(f"vid{k} cdbi{k} 0 pwl({ideal_pts(f'{t2 + hi - h:.6g}')} "
                    f"{t2 + hi + h:.6g} 0)")
        nets = {"CLK": "clk", "Q": f"q{k}", IDEAL: f"cdbi{k}",
                **{p: f"in{k}_{p.lower()}" for p in ins}}
        body += [_inst(net, subckt, nets, f"xdut{k}"), f"cq{k} q{k} 0 {LOAD:g}"]
        control += [f"let lo{k} = {lo:.6g}", f"let hi{k} = {hi:.6g}"]
    for n in range(steps + 1):
        for k in range(len(vectors)):
            d = f"hi{k}" if n == 0 else f"(lo{k} + hi{k}) / 2"
            control += [f"let d{k} = {d}", f"let ta{k} = {t2 - h:.6g} + d{k}",
                        f"let tb{k} = {t2 + h:.6g} + d{k}",
                        f"alter @vid{k}[pwl] = [ {ideal_pts(f'$&ta{k}')} $&tb{k} 0 ]"]
        control.append(f"tran {WRITE_TSTEP:g} {tstop:.6g}")
        for k, bits in enumerate(vectors):
            node = f"v(xdut{k}.{PULSE_NET.lower()})"
            right = ">" if fn(*bits) else "<"
            control += [f"meas tran q{k}pre find v(q{k}) at={t2 - 0.05e-9:.6g}",
                        f"meas tran q{k}end find v(q{k}) at={t_q:.6g}",
                        f"meas tran top{k} max {node} from={t2 - h:.6g} to={t_q:.6g}",
                        f"let pw{k} = 0",
                        f"if top{k} > {HALF:g}",
                        f"  meas tran wid{k} trig {node} val={HALF:g} td={t2 - h:.6g} rise=1 "
                        f"targ {node} val={HALF:g} td={t2 - h:.6g} fall=1",
                        f"  let pw{k} = wid{k}",
                        "end",
                        f'echo "STEP {k} {n} $&d{k} $&q{k}pre $&q{k}end $&pw{k}"',
                        f"if q{k}end {right} {HALF:g}",
                        f"  let hi{k} = d{k}",
                        "else",
                        f"  let lo{k} = d{k}",
                        "end"]
        control.append("destroy all")
    return S.deck(f"independent write time of {subckt} (the chain varied), {corner} {temp:g} C",
                  [net], corner, temp, body, control)


def write_time(netlist: Path, subckt: str, corner: str, temp: float,
               folder: Path | None = None, fn: Callable[..., int] | None = None,
               steps: int = WRITE_STEPS, groups: int = 2,
               vectors: Sequence[tuple[int, ...]] | None = None) -> WriteTime:
    """The slowest input vector's write time (see the module doc); ``groups`` decks (the
    vectors shared among them) run in parallel.  ``fn``: Q of the input bits, in the order
    of ``fn.inputs`` (a ThresholdFunction; default the majority of the inputs in name
    order), which is also the order of the vectors' bits in the result."""
    folder = Path(folder) if folder else default_folder(subckt, f"write_{corner}{temp:g}")
    fn = fn or majority
    net = chain_ideal(netlist, subckt, folder / f"{subckt}.ideal_clkdb.spice")
    ports = inputs_of(netlist, subckt)
    # the bits of a vector in the function's pin order (the datasheet's), not the port order
    ins = list(getattr(fn, "inputs", None) or sorted(ports))
    if {p.upper() for p in ins} != {p.upper() for p in ports}:
        raise ValueError(f"{subckt}: inputs {ports}, function of {ins}")
    vectors = list(vectors or product((0, 1), repeat=len(ins)))
    groups = max(1, min(groups, len(vectors)))
    parts = [vectors[g::groups] for g in range(groups)]

    def one(g: int) -> dict[tuple[int, ...], tuple[float, float]]:
        sub = folder / f"group{g}"
        deck = _write_deck(net, subckt, ins, parts[g], fn, corner, temp, steps)
        _run(sub, deck, "write")
        out_text = (sub / "write.out").read_text()
        runs: dict[int, list[tuple[int, float, float, float, float]]] = {}
        for line in out_text.splitlines():
            m = re.match(rf"^STEP (\d+) (\d+) ({_NUM}) ({_NUM}) ({_NUM}) ({_NUM})\s*$",
                         line.strip())
            if m:
                k, n = int(m.group(1)), int(m.group(2))
                runs.setdefault(k, []).append((n, *map(float, m.groups()[2:])))
        got = {}
        for k, bits in enumerate(parts[g]):
            r = runs.get(k, [])
            if len(r) != steps + 1:
                raise RuntimeError(f"{subckt} write run, vector {bits}: {len(r)} of {steps + 1} "
                                   f"runs reported; see {sub}/write.out")
            want = fn(*bits)
            ok = [(qe > HALF) == bool(want) for _, _, _, qe, _ in r]
            if any((qp > HALF) == bool(want) for _, _, qp, _, _ in r):
                raise RuntimeError(f"{subckt} write run, vector {bits}: the latch did not hold "
                                   f"the opposite result before the edge; see {sub}/write.out")
            if not ok[0]:
                raise RuntimeError(f"{subckt}: d = {D_RANGE[1]:g} s does not write vector {bits} "
                                   f"at {corner} {temp:g} C; see {sub}/write.out")
            if all(ok):
                raise RuntimeError(f"{subckt}: every d down to the bracket's short end writes "
                                   f"vector {bits}; see {sub}/write.out")
            best = min((x for x, good in zip(r, ok) if good), key=lambda x: x[1])
            if best[4] <= 0:
                raise RuntimeError(f"{subckt} write run, vector {bits}: written with no P "
                                   f"pulse at 50 %; see {sub}/write.out")
            got[bits] = (best[4], best[1])
        return got

    with ThreadPoolExecutor(max_workers=groups) as pool:
        found = {}
        for part in pool.map(one, range(groups)):
            found.update(part)
    key = {bits: "".join(map(str, bits)) for bits in vectors}
    worst = max(vectors, key=lambda b: found[b][0])
    return WriteTime(found[worst][0], key[worst], {key[b]: found[b][0] for b in vectors},
                     {key[b]: found[b][1] for b in vectors})


# ----------------------------------------------------------------------------- clock-to-Q
@dataclass(frozen=True)
class ClockToQ:
    rise: float        # s, CLK 50 % to Q 50 %, Q rising
    fall: float

    @property
    def fastest(self) -> float:
        return min(self.rise, self.fall)

    @property
    def edge(self) -> str:
        return "Q rise" if self.rise <= self.fall else "Q fall"


def fastest_of(runs: Sequence[ClockToQ]) -> ClockToQ:
    """A driver's clock-to-Q for the hold budget: the fastest Q rise and the fastest Q fall
    over its runs (every input, each sensitizing assignment), each edge on its own."""
    if not runs:
        raise ValueError("no clock-to-Q run")
    return ClockToQ(min(r.rise for r in runs), min(r.fall for r in runs))


def clock_to_q_runs(netlist: Path, subckt: str, corner: str, temp: float,
                    runs: Sequence[tuple[str, Mapping[str, int]]],
                    folder: Path | None = None, period: float = 2e-9) -> list[ClockToQ]:
    """Clock-to-Q of Q rising and falling (10 ps CLK, 0.5 fF) for each run (``toggle``, the
    other inputs' ``levels``), one instance of the cell per run in one deck (the models
    load once; the instances share only CLK and the supplies, each has its own inputs and
    its own 0.5 fF): three rising CLK edges, the first sets Q low (``toggle`` low),
    ``toggle`` rises a quarter period before the second and falls a quarter period before
    the third."""
    folder = Path(folder) if folder else default_folder(subckt, f"c2q_{corner}{temp:g}")
    ins = inputs_of(netlist, subckt)
    if not runs:
        raise ValueError(f"{subckt}: no clock-to-Q run")
    for toggle, levels in runs:
        _check_toggle(subckt, ins, toggle, levels)
    t0 = 0.3e-9
    rises = [t0 + k * period for k in range(3)]
    falls = [r + period / 2 for r in rises]
    body = [f"vdd_s vdd_s 0 {VDD}", f"vclk clk 0 {_clock(rises, falls)}"]
    control = [f"tran {TSTEP:g} {rises[2] + period / 2:.6g}"]
    for k, (toggle, levels) in enumerate(runs):
        net = {p: f"in{k}_{p.lower()}" for p in ins}
        body.append(_level_src(net[toggle], [0, 1, 0],
                               [rises[1] - period / 4, rises[2] - period / 4], DATA_RAMP))
        for p, b in levels.items():
            body.append(f"v{net[p]} {net[p]} 0 {VDD * b:g}")
        body.append(_inst(netlist, subckt, {"CLK": "clk", "Q": f"q{k}", **net}, f"xdut{k}"))
        body.append(f"cq{k} q{k} 0 {LOAD:g}")
        for name, r, edge in ((f"dr{k}", rises[1], "rise"), (f"df{k}", rises[2], "fall")):
            td = r - CLK_RAMP
            control.append(f"meas tran {name} trig v(clk) val={HALF:g} td={td:.6g} rise=1 "
                           f"targ v(q{k}) val={HALF:g} td={td:.6g} {edge}=1")
        control.append(f"meas tran qset{k} find v(q{k}) at={rises[1] - period / 4:.6g}")
    deck = S.deck(f"independent clock-to-Q of {subckt}, {corner} {temp:g} C, {len(runs)} runs",
                  [Path(netlist)], corner, temp, body, control)
    m = _run(folder, deck, "c2q")
    out = []
    for k, (toggle, levels) in enumerate(runs):
        what = f"{subckt} run {k} ({toggle} toggling, {dict(levels)})"
        if m.get(f"qset{k}") is None or m[f"qset{k}"] > HALF:
            raise RuntimeError(f"{what}: Q not low after the first edge; see {folder}/c2q.out")
        dr, df = m.get(f"dr{k}"), m.get(f"df{k}")
        if dr is None or df is None or not (0 < dr < period / 2 and 0 < df < period / 2):
            raise RuntimeError(f"{what}: clock-to-Q {dr}, {df}; see {folder}/c2q.out")
        out.append(ClockToQ(dr, df))
    return out
