"""A second bench for the sense-amplifier figures, written apart from estrel.signoff.

Its own decks (two clock cycles: a vector, then the vector under test), its own sources
(inputs as plain PWL at a given high level, a 50 ps linear ramp everywhere), its own .meas
lines and its own reading of ngspice's output; only the kit's model file and the
extracted netlist are shared with the characterizer.  Used by tests/test_central_cells.py
to check the datasheet's tie margins, sense-node levels and Monte Carlo.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path
from typing import Sequence

VDD = 1.8
PERIOD = 4e-9
RAMP = 50e-12
LOAD = 5e-15


def _ports(netlist: Path, subckt: str) -> list[str]:
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    m = re.search(rf"^\.subckt\s+{subckt}\s+(.*)$", text, re.M | re.I)
    return [p for p in m.group(1).split() if "=" not in p]


def _deck(netlist: Path, subckt: str, inputs: Sequence[str], corner: str, temp: float,
          prev: Sequence[int], vec: Sequence[int], high: float, control: str) -> str:
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    t_in = PERIOD + 0.2 * PERIOD
    lines = [f"* independent two-cycle bench of {subckt}", f".lib {lib} {corner}",
             f".include {netlist}", f".temp {temp:g}",
             f"Vdd_s vdd_s 0 {VDD}", "Vss_s vss_s 0 0"]
    for pin, a, b in zip(inputs, prev, vec):
        va, vb = a * VDD, b * high
        lines.append(f"Vin_{pin} in_{pin} 0 PWL(0 {va} {t_in:.6g} {va} {t_in + RAMP:.6g} {vb})")
    lines.append(f"Vck ck 0 PULSE(0 {VDD} {0.5 * PERIOD:.6g} {RAMP:.6g} {RAMP:.6g} "
                 f"{0.5 * PERIOD - RAMP:.6g} {PERIOD:.6g})")
    net = {"VPWR": "vdd_s", "VPB": "vdd_s", "VGND": "vss_s", "VNB": "vss_s", "CLK": "ck",
           "Q": "qq", **{p: f"in_{p}" for p in inputs}}
    lines.append("Xcell " + " ".join(net[p.upper()] for p in _ports(netlist, subckt)) + f" {subckt}")
    lines += [f"Cq qq 0 {LOAD:g}", ".control", control, "quit", ".endc", ".end"]
    return "\n".join(lines)


def _ngspice(folder: Path, deck: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "bench.cir").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "bench.cir"], cwd=folder, capture_output=True,
                         text=True).stdout
    (folder / "bench.out").write_text(out)
    return out


def _values(out: str) -> dict[str, float]:
    return {k.lower(): float(v) for k, v in re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", out, re.M)}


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
    out = _ngspice(folder, _deck(netlist, subckt, inputs, corner, temp, prev, vec, high,
                                 "\n".join(meas)))
    return _values(out)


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
    out = _ngspice(folder, _deck(netlist, subckt, inputs, corner, temp, prev, vec, VDD,
                                 "\n".join(body)))
    v = _values(out)
    return [(v[f"q{s}"], v.get(f"t{s}", -1.0)) for s in seeds]
