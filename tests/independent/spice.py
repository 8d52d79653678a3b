"""ngspice for the independent bench: batch runs of whole decks, one thread, one folder each.

Written apart from estrel.signoff.sim (no pipe session, no ``alter``): every experiment is a
complete deck with its own sources and its own ``.meas`` lines, run with ``ngspice -b``.
Only the kit's model file (estrel.kit.spice_lib) and the extracted netlists (their ports read
by estrel.signoff.extract.subckt_ports) are shared with the characterizer.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path
from typing import Iterable, Sequence

from estrel.kit import spice_lib
from estrel.signoff.extract import subckt_ports

VDD = 1.8
HALF = VDD / 2
# Largest time step of every transient here: 1 ps (the characterizer uses 2 ps for its
# tables and 10 ps for its bisection runs), so that a figure both benches meet is not an
# artefact of one time step.
TSTEP = 2e-12

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def instance(name: str, netlist: Path, subckt: str, nets: dict[str, str]) -> str:
    """An X card connecting each port (by name, any case) to ``nets``."""
    want = {k.upper(): v for k, v in nets.items()}
    ps = subckt_ports(netlist, subckt)
    missing = [p for p in ps if p.upper() not in want]
    if missing:
        raise ValueError(f"{subckt}: no net given for port(s) {missing}")
    return f"{name} " + " ".join(want[p.upper()] for p in ps) + f" {subckt}"


def pwl(points: Sequence[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def steps(levels: Sequence[float], times: Sequence[float], ramp: float) -> str:
    """A PWL that holds levels[0] and moves to levels[k] with a linear ramp of full length
    ``ramp`` centred on times[k - 1] (50 % there)."""
    if len(times) != len(levels) - 1:
        raise ValueError("steps: one time per change")
    pts = [(0.0, levels[0])]
    for k, t in enumerate(times, 1):
        if levels[k] != levels[k - 1]:
            pts += [(t - ramp / 2, levels[k - 1]), (t + ramp / 2, levels[k])]
    return pwl(pts)


def clock(first_rise: float, period: float, ramp: float, cycles: int, high_first: bool = False) -> str:
    """A clock as PWL: rising 50 % points at first_rise + k * period, falling half a period
    later, full ramps of ``ramp``; ``cycles`` rising edges."""
    pts = [(0.0, 0.0)]
    for k in range(cycles):
        r = first_rise + k * period
        f = r + period / 2
        pts += [(r - ramp / 2, 0.0), (r + ramp / 2, VDD), (f - ramp / 2, VDD), (f + ramp / 2, 0.0)]
    return pwl(pts)


def deck(title: str, includes: Iterable[Path], corner: str, temp: float, body: Iterable[str],
         control: Iterable[str]) -> str:
    lines = [f"* {title}", f".lib {spice_lib()} {corner}"]
    lines += [f".include {p}" for p in includes]
    lines += [f".temp {temp:g}", *body, ".control", *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder: Path, text: str, name: str = "bench") -> dict[str, float | None]:
    """Run a deck in ``folder`` (its own .spiceinit: one thread); the value of every
    ``meas`` it printed, None for a measure that failed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / f"{name}.cir").write_text(text)
    proc = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True,
                          text=True)
    out = proc.stdout + proc.stderr
    (folder / f"{name}.out").write_text(out)
    if re.search(r"timestep too small|singular matrix|could not find|error on line", out, re.I):
        raise RuntimeError(f"ngspice failed on {folder / name}.cir; see {name}.out")
    vals: dict[str, float | None] = {}
    for line in out.splitlines():
        m = re.match(rf"^\s*(\w+)\s*=\s*({_NUM})(\s|$)", line)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
        elif f := re.match(r"^\s*meas\s+tran\s+(\w+)\b.*\bfailed!?\s*$", line, re.I):
            vals.setdefault(f.group(1).lower(), None)
    return vals
