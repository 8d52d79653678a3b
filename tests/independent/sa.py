"""The independent bench's sense-amplifier figures, written apart from estrel.signoff.

Its own decks (two clock cycles: a vector, then the vector under test; or a vector
sequence), its own sources (inputs as plain PWL at a given high level, a 50 ps linear ramp
everywhere), its own .meas lines and its own reading of ngspice's output; only the kit's
model file and the extracted netlist are shared with the characterizer.  Used by tests/test_central_cells.py
to check the datasheet's tie margins, sense-node levels and Monte Carlo.
"""
from __future__ import annotations

from pathlib import Path
from typing import Sequence

from estrel.kit import spice_lib
from estrel.signoff.extract import subckt_ports

from . import spice as S

VDD = 1.8
PERIOD = 4e-9
RAMP = 50e-12
LOAD = 5e-15


def _deck(netlist: Path, subckt: str, inputs: Sequence[str], corner: str, temp: float,
          sources: Sequence[str], control: str) -> str:
    """The cell on its supplies, CLK rising (50 %) at 0.5 PERIOD + RAMP / 2 each period,
    ``LOAD`` on Q, the inputs on nets in_<pin> driven by ``sources``."""
    lines = [f"* independent bench of {subckt}", f".lib {spice_lib()} {corner}",
             f".include {netlist}", f".temp {temp:g}",
             f"Vdd_s vdd_s 0 {VDD}", "Vss_s vss_s 0 0", *sources]
    lines.append(f"Vck ck 0 PULSE(0 {VDD} {0.5 * PERIOD:.6g} {RAMP:.6g} {RAMP:.6g} "
                 f"{0.5 * PERIOD - RAMP:.6g} {PERIOD:.6g})")
    net = {"VPWR": "vdd_s", "VPB": "vdd_s", "VGND": "vss_s", "VNB": "vss_s", "CLK": "ck",
           "Q": "qq", **{p: f"in_{p}" for p in inputs}}
    lines.append("Xcell " + " ".join(net[p.upper()] for p in subckt_ports(netlist, subckt)) + f" {subckt}")
    lines += [f"Cq qq 0 {LOAD:g}", ".control", control, "quit", ".endc", ".end"]
    return "\n".join(lines)


def _two_cycles(inputs: Sequence[str], prev: Sequence[int], vec: Sequence[int],
                high: float) -> list[str]:
    """Input sources: ``prev`` for the first cycle, then ``vec`` (its "1" inputs at
    ``high``) from 0.2 period into the second."""
    t_in = PERIOD + 0.2 * PERIOD
    return [f"Vin_{pin} in_{pin} 0 PWL(0 {a * VDD} {t_in:.6g} {a * VDD} {t_in + RAMP:.6g} {b * high})"
            for pin, a, b in zip(inputs, prev, vec)]


def _ngspice(folder: Path, deck: str) -> dict[str, float]:
    return {k: v for k, v in S.run(folder, deck).items() if v is not None}


def pair(netlist: Path, subckt: str, inputs: Sequence[str], corner: str, temp: float,
         prev: Sequence[int], vec: Sequence[int], high: float, folder: Path,
         probes: Sequence[str] = ()) -> dict[str, float]:
    """Q after the second edge (``q``), and per probe its level just before CLK falls
    (``<p>_end``) and its minimum while CLK is high (``<p>_min``)."""
    edge = 1.5 * PERIOD
    fall = 2 * PERIOD - 0.02e-9
    meas = [f"tran {2e-12:g} {2 * PERIOD + 0.1e-9:.6g}",
            f"meas tran q find v(qq) at={fall:.6g}"]
    for p in probes:
        meas += [f"meas tran {p}_end find v(xcell.{p.lower()}) at={fall:.6g}",
                 f"meas tran {p}_min min v(xcell.{p.lower()}) from={edge:.6g} to={fall:.6g}"]
    return _ngspice(folder, _deck(netlist, subckt, inputs, corner, temp,
                                  _two_cycles(inputs, prev, vec, high),
                                  "\n".join(meas)))


def mismatch_pair(netlist: Path, subckt: str, inputs: Sequence[str], corner: str, temp: float,
                  prev: Sequence[int], vec: Sequence[int], seeds: Sequence[int],
                  folder: Path) -> list[tuple[float, float]]:
    """(Q at the end, time of Q's crossing VDD/2 after the edge, or -1) per mismatch draw,
    each drawn by ``setseed``/``reset`` in a control loop of one ngspice run."""
    fall = 2 * PERIOD - 0.02e-9
    body = []
    for s in seeds:
        body += [f"setseed {s}", "reset", f"tran {2e-12:g} {2 * PERIOD + 0.1e-9:.6g}",
                 f"meas tran q{s} find v(qq) at={fall:.6g}",
                 f"meas tran t{s} when v(qq)={VDD / 2} cross=last"]
    v = _ngspice(folder, _deck(netlist, subckt, inputs, corner, temp,
                               _two_cycles(inputs, prev, vec, VDD),
                               "\n".join(body)))
    return [(v[f"q{s}"], v.get(f"t{s}", -1.0)) for s in seeds]


def sense_levels(netlist: Path, subckt: str, inputs: Sequence[str], corner: str, temp: float,
                 vectors: Sequence[Sequence[int]], folder: Path,
                 nodes: tuple[str, str] = ("SNL", "SNR")) -> dict[str, float]:
    """Worst sense-node levels over a vector sequence (one vector a clock period, the inputs
    changing a quarter period before each rising edge): of the node lower at the end of
    evaluation (when CLK starts to fall) its highest end level (``fallen_end``); of the
    other its lowest end level (``held_end``) and its lowest level from the start of the
    CLK rise to then (``held_dip``)."""
    n = len(vectors)
    changes = [i * PERIOD + 0.25 * PERIOD for i in range(1, n)]
    sources = [f"Vin_{pin} in_{pin} 0 {S.steps([VDD * v[k] for v in vectors], changes, RAMP)}"
               for k, pin in enumerate(inputs)]
    # 1 ps steps: at 2 ps ngspice gave up ("timestep too small") where three inputs of the
    # sa cell change at once
    meas = [f"tran {1e-12:g} {(n + 0.1) * PERIOD:.6g} 0 {1e-12:g}"]
    for i in range(n):
        rise = i * PERIOD + 0.5 * PERIOD - RAMP / 2
        end = (i + 1) * PERIOD - RAMP / 2
        for node in nodes:
            v = f"v(xcell.{node.lower()})"
            meas += [f"meas tran {node}_e{i} find {v} at={end:.6g}",
                     f"meas tran {node}_m{i} min {v} from={rise:.6g} to={end:.6g}"]
    v = _ngspice(folder, _deck(netlist, subckt, inputs, corner, temp, sources, "\n".join(meas)))
    per_vector = []
    for i in range(n):
        a, b = nodes
        ends = {x: v[f"{x.lower()}_e{i}"] for x in nodes}
        down, up = (a, b) if ends[a] < ends[b] else (b, a)
        per_vector.append({"fallen_end": ends[down], "held_end": ends[up],
                           "held_dip": v[f"{up.lower()}_m{i}"]})
    return worst_levels(per_vector)


def worst_levels(runs: Sequence[dict[str, float]]) -> dict[str, float]:
    """The worst of several levels (the vectors of :func:`sense_levels`, or its results at
    several corners and temperatures): the highest fallen-node end level, the lowest
    other-node end level and the lowest dip."""
    return {"fallen_end": max(r["fallen_end"] for r in runs),
            "held_end": min(r["held_end"] for r in runs),
            "held_dip": min(r["held_dip"] for r in runs)}
