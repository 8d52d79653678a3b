"""ngspice benches for registered threshold cells: the session, the DUT, the functional check.

Rules kept here (see shared/TOOLNOTES.md):

* One ngspice process per corner.  :class:`Session` starts ``ngspice -p`` (pipe mode) on a
  deck that loads ``.lib <kit>/combined/sky130.lib.spice <corner>`` once; every later
  experiment at that corner (temperatures, stimuli, loads) is an ``alter`` / ``option temp``
  / ``tran`` sent down the pipe.  Python holds the loop (bisection, temperature sweep) and
  reads ``meas`` results back, so the models are never loaded twice.
* Each session runs in its own folder under ``build/char/...`` with a ``.spiceinit``
  (``ngbehavior=hsa``, ``ng_nomodcheck``, ``num_threads=1``) and keeps a transcript
  ``<name>.log`` of every command and answer.
* Nothing is limited by wall-clock time: loops run a fixed number of steps.  The same
  inputs give the same commands and therefore the same numbers.

The DUT is any netlist with a ``.subckt`` whose ports are the inputs of its threshold function
(A B C for the majority cells) and CLK Q VPWR VGND VPB VNB (any order; read from the
``.subckt`` line).  Benches drive the inputs of a :class:`estrel.cells.ThresholdFunction` and
judge Q against it.  :func:`reference_dut` builds the datasheet reference ``ref_maj3_dfxtp``
(kit maj3_1 driving kit dfxtp_1, both extracted by Magic with coupling capacitances);
:func:`extracted_dut` makes the DUT of a library cell from its GDS.
"""
from __future__ import annotations

import os
import re
import subprocess
import time
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Iterable, Sequence

from .. import BUILD, REPO
from ..cells import MAJ3, SUPPLIES, Cell, ThresholdFunction
from ..kit import NGSPICE_SETTINGS, hd_dir, spice_lib, tool
from ..run import ToolError
from .extract import extract, subckt_ports
from .stimulus import (STIMULUS_SLEW_NS, EdgeWindow, InsideWindow, Stimulus, StimulusResult,
                       edge_stimulus, read_stimulus)

VDD = 1.8
CORNERS = ("tt", "ss", "ff")
# the same corners with per-device mismatch drawn (MC_MM_SWITCH=1): Monte Carlo benches
MISMATCH_CORNERS = ("tt_mm", "ss_mm", "ff_mm")
# Ports of every DUT besides the inputs of its function
FIXED_PORTS = ("CLK", "Q", *SUPPLIES)
# Nets and (without the leading v) sources of the benches, never an input's name
BENCH_NAMES = {*FIXED_PORTS, "CLKI", "PWR", "PB", "GND", "NB", "WATCH"}
SPICEINIT = "".join(f"{line}\n" for line in (*NGSPICE_SETTINGS, "set num_threads=1"))
CHAR_DIR = BUILD / "char"
EXTRACT_DIR = BUILD / "extract"
# Slews in this package are 20 %-80 % times (as the kit Liberty: slew thresholds 20/80,
# slew_derate_from_library 1).  An ideal linear ramp of full length T has a 20-80 time 0.6 T.
SLEW_FRACTION = 0.6
# Largest internal time step of every transient (ngspice TMAX).  5 ps changes a 320 ps
# clock-to-Q by < 0.05 ps against 1 ps (measured), at a third of the run time.
TMAX = 5e-12


class SimError(ToolError):
    pass


def ramp(slew: float) -> float:
    """Full 0-100 % ramp time of an ideal source with the given 20-80 % slew."""
    return slew / SLEW_FRACTION


# ----------------------------------------------------------------------------- the DUT
@dataclass(frozen=True)
class Dut:
    """A device under test: a netlist file and the subckt in it with its named ports (the
    inputs, CLK, Q and the four supplies)."""
    netlist: Path
    subckt: str
    ports: tuple[str, ...]

    @classmethod
    def from_netlist(cls, netlist: Path | str, subckt: str, inputs: Sequence[str]) -> "Dut":
        """Read the port order from the ``.subckt`` line; the ports must be exactly
        ``inputs`` (the pins of the cell's own threshold function: no pins are assumed) +
        CLK Q VPWR VGND VPB VNB (any order, any case).  A Magic netlist with
        ``**FLOATING`` remarks (ngspice refuses them) is used through a cleaned copy in
        build/char/<subckt>/."""
        netlist = Path(netlist).resolve()
        if "**FLOATING" in netlist.read_text():
            netlist = clean_netlist(netlist, CHAR_DIR / subckt / f"{netlist.stem}.clean.spice")
        ports = tuple(subckt_ports(netlist, subckt))
        want = [p.upper() for p in (*inputs, *FIXED_PORTS)]
        upper = [p.upper() for p in ports]
        missing = [p for p in want if p not in upper]
        extra = [p for p in ports if p.upper() not in want]
        if missing or extra:
            raise SimError(f"{subckt} in {netlist}: ports {ports}; missing {missing}, unknown {extra}")
        return cls(netlist, subckt, ports)

    def check_inputs(self, fn: ThresholdFunction) -> None:
        """A bench for ``fn`` drives its inputs: each must be a port of the DUT."""
        upper = {p.upper() for p in self.ports}
        missing = [p for p in fn.inputs if p.upper() not in upper]
        if missing:
            raise SimError(f"{self.subckt}: no port for input(s) {missing} of {fn}")
        # an input's source is v<pin> on net <pin>: it must not be a bench source or net
        clash = [p for p in fn.inputs if p.upper() in BENCH_NAMES]
        if clash:
            raise SimError(f"{self.subckt}: input(s) {clash} clash with the bench's own nets")

    def instance(self, name: str = "xdut", nets: dict[str, str] | None = None) -> str:
        """An X line connecting each port to the bench net of the same (lower-case) name."""
        nets = nets or {}
        conns = [nets.get(p.upper(), p.lower()) for p in self.ports]
        return f"{name} {' '.join(conns)} {self.subckt}"


def clean_netlist(src: Path, dst: Path) -> Path:
    """Copy a Magic netlist for ngspice: drop the ``**FLOATING`` remarks Magic appends."""
    text = Path(src).read_text()
    text = re.sub(r"[ \t]+\*\*FLOATING", "", text)
    dst.parent.mkdir(parents=True, exist_ok=True)
    if not dst.is_file() or dst.read_text() != text:
        dst.write_text(text)
    return dst


REF_NAME = "ref_maj3_dfxtp"
REF_CELLS = ("sky130_fd_sc_hd__maj3_1", "sky130_fd_sc_hd__dfxtp_1")


def _extract_sim(cell: str, folder: Path) -> Path:
    """Magic extraction with coupling caps of a kit hd cell from the kit GDS.

    Uses estrel.signoff.extract (``extract do local; extract all; ext2spice cthresh 0;
    ext2spice rthresh 0; ext2spice``, every label a port).  Replaceable: only the path of a
    netlist holding ``.subckt <cell>`` with named ports is needed here.
    """
    return extract(hd_dir() / "gds" / "sky130_fd_sc_hd.gds", cell, folder, parasitics=True)


def reference_dut(folder: Path | None = None) -> Dut:
    """The datasheet reference: kit maj3_1 (X) driving kit dfxtp_1 (D), Magic-extracted.

    ``.subckt ref_maj3_dfxtp A B C CLK Q VPWR VGND VPB VNB``.  The extraction is redone only
    when the netlist is missing (it is a build product, never committed).
    """
    folder = Path(folder or CHAR_DIR / "ref").resolve()
    out = folder / f"{REF_NAME}.spice"
    if out.is_file():
        return Dut.from_netlist(out, REF_NAME, MAJ3.inputs)
    folder.mkdir(parents=True, exist_ok=True)
    parts = [f"* {REF_NAME}: kit maj3_1 driving kit dfxtp_1, both extracted by Magic (C only)\n"]
    insts = []
    for cell in REF_CELLS:
        net = clean_netlist(_extract_sim(cell, folder / "extract"), folder / f"{cell}.sim.spice")
        parts.append(net.read_text())
        ports = subckt_ports(net, cell)
        # maj3 output X is the flop input D: one inner net "d".
        conn = {"X": "d", "D": "d"}
        insts.append(f"x{cell.rsplit('__', 1)[1]} " + " ".join(conn.get(p, p) for p in ports) + f" {cell}")
    parts.append(f".subckt {REF_NAME} A B C CLK Q VPWR VGND VPB VNB\n" + "\n".join(insts) + "\n.ends\n")
    tmp = out.with_suffix(".tmp")
    tmp.write_text("\n".join(parts))
    tmp.replace(out)
    return Dut.from_netlist(out, REF_NAME, MAJ3.inputs)


def extracted_dut(cell: Cell, gds: Path, folder: Path | None = None) -> Dut:
    """The cell's Magic extraction with parasitic capacitance and its probes, as a DUT
    (in ``folder``, default build/extract/<cell>)."""
    wd = Path(folder or EXTRACT_DIR / cell.name).resolve()
    net = extract(gds.resolve(), cell.name, wd, parasitics=True, probes=cell.probes)
    return Dut.from_netlist(clean_netlist(net, wd / f"{cell.name}.pex.spice"), cell.name,
                            cell.inputs)


# ----------------------------------------------------------------------------- the session
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEAS_RE = re.compile(rf"^\s*(\w+)\s*=\s*({_NUM})")
_DONE = "@@ESTREL_DONE@@"


def deck_header(dut: Dut, corner: str, title: str) -> str:
    if corner not in CORNERS + MISMATCH_CORNERS:
        raise ValueError(f"corner {corner!r} not in {CORNERS + MISMATCH_CORNERS}")
    return (f"* {title}\n.lib {spice_lib()} {corner}\n.include {dut.netlist}\n"
            f".option temp=27\n")


def supplies() -> str:
    return (f"vpwr vpwr 0 {VDD}\nvpb vpb 0 {VDD}\nvgnd vgnd 0 0\nvnb vnb 0 0\n")


def pulse(v1: float, v2: float, td: float, tr: float, tf: float, pw: float, per: float) -> str:
    return f"pulse({v1:g} {v2:g} {td:.6g} {tr:.6g} {tf:.6g} {pw:.6g} {per:.6g})"


class Session:
    """One ngspice process (pipe mode) in its own folder, with its deck loaded once.

    ``cmd`` sends control-language lines and returns ngspice's answer; ``meas`` parses
    ``meas`` results.  Use as a context manager.
    """

    def __init__(self, folder: Path, deck: str, name: str = "session"):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.deck = self.folder / f"{name}.cir"
        self.deck.write_text(deck.rstrip() + "\n.end\n")
        self.logpath = self.folder / f"{name}.log"
        self._log = open(self.logpath, "w")
        self.ntran = 0
        self._cpu = 0.0
        self.proc = subprocess.Popen([tool("ngspice"), "-p", self.deck.name], cwd=self.folder,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        out = self.cmd("echo loaded")
        bad = [l for l in out if re.search(r"\berror\b|could not find|cannot", l, re.I)]
        if bad:
            self.close()
            raise SimError(f"ngspice could not load {self.deck}: {bad[:3]}; see {self.logpath}")

    def cmd(self, text: str) -> list[str]:
        if self.proc.poll() is not None:
            raise SimError(f"ngspice ended (rc {self.proc.returncode}); see {self.logpath}")
        self._log.write(f">>> {text}\n")
        self.proc.stdin.write(f"{text}\necho {_DONE}\n")
        self.proc.stdin.flush()
        out: list[str] = []
        for line in self.proc.stdout:
            line = line.rstrip("\n")
            if line.strip() == _DONE:
                break
            if line.startswith("ngspice ") and "->" in line:
                continue  # prompt echo
            out.append(line)
            self._log.write(line + "\n")
        else:
            self._log.flush()
            raise SimError(f"ngspice died during {text!r}; see {self.logpath}")
        return out

    def cpu_seconds(self) -> float:
        """CPU time (user + system) the ngspice process has used so far, read from
        /proc/<pid>/stat; after it ended, the last reading."""
        if self.proc.poll() is None:
            try:
                fields = Path(f"/proc/{self.proc.pid}/stat").read_text().rsplit(")", 1)[1].split()
                self._cpu = (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
            except (OSError, IndexError, ValueError) as exc:
                raise SimError(f"cannot read the CPU time of ngspice (pid {self.proc.pid}): {exc}")
        return self._cpu

    def temp(self, t: float) -> None:
        self.cmd(f"option temp={t:g}")

    def alter(self, dev: str, value: str) -> None:
        self.cmd(f"alter {dev} {value}")

    def alter_pulse(self, src: str, v1, v2, td, tr, tf, pw, per) -> None:
        # 6 significant digits: times below 10 ns to 0.01 ps (0.005 ps rounding, monotone in
        # the time given).  More digits make corners of two sources that are meant to meet
        # (a data edge on the CLK fall) agree to 1e-22 s, and ngspice 45 then stops with
        # "timestep too small"; 6 digits keep such corners 1e-15 s apart, which it handles.
        self.cmd(f"alter @{src}[pulse] = [ {v1:g} {v2:g} {td:.6g} {tr:.6g} {tf:.6g} {pw:.6g} "
                 f"{per:.6g} ]")

    def alter_dc(self, src: str, v: float) -> None:
        self.cmd(f"alter @{src}[pulse] = [ {v:g} {v:g} 0 1e-11 1e-11 1 2 ]")

    # A transient that stops with "timestep too small" at a source's corner (ngspice 45: the
    # 2 ps steps land a hair from a breakpoint, e.g. a clock edge at 6.95919 ns in one
    # setup/hold run; a 1 fs shift of the edge or a 0.05 % smaller step runs) is run again
    # with the step this much smaller, at most ``RETRIES`` times; each retry is logged.
    RETRY_STEP = 5e-4
    RETRIES = 2

    def tran(self, tstop: float, tmax: float = TMAX, stop_when: str | None = None) -> bool:
        """A transient to ``tstop``; with ``stop_when`` (ngspice ``stop`` conditions, e.g.
        ``when time > 2n when v(q) < 0.9``, all of them met at once) it ends where they are
        first met.  Returns whether it ended there."""
        attempt = spurious = 0
        while True:
            step = tmax * (1 - self.RETRY_STEP * attempt)
            self.cmd("destroy all")
            if stop_when:
                self.cmd(f"stop {stop_when}")
            out = self.cmd(f"tran {step:.9g} {tstop:.6g} 0 {step:.9g}")
            self.ntran += 1
            stopped = False
            if stop_when:
                self.cmd("delete all")
            paused = any(re.search(r"pause requested", l) for l in out)
            met = any(re.search(r"condition met: stop", l) for l in out)
            if paused and not met:
                # a stop met right at the end of a run can leave a pause pending that stops
                # the next transient at its first point (ngspice 45): run it again
                spurious += 1
                if spurious > 1:
                    raise SimError(f"transient paused twice with no stop condition met; see "
                                   f"{self.logpath}")
                self._log.write("(paused at once with no stop condition met: tran again)\n")
                continue
            if met:
                stopped = True
                out = [l for l in out if not re.search(
                    r"condition met: stop|pause requested|tran simulation interrupted", l)]
            bad = [l for l in out if re.search(r"timestep too small|singular|simulation interrupted|"
                                                 r"error", l, re.I)]
            stuck = [float(m.group(1)) for l in bad
                     if (m := re.search(rf"timestep too small; time = ({_NUM})", l, re.I))]
            only_timestep = bool(stuck) and all(
                re.search(r"timestep too small|tran simulation\(s\) aborted", l, re.I) for l in bad)
            # ngspice 45 sometimes gives up on the very last point (time == tstop, "Timestep
            # too small") for some tstop/tmax pairs; every earlier point is there: kept.
            if only_timestep and all(abs(t - tstop) <= step for t in stuck):
                self._log.write(f"(last point of tran {tstop:.6g} dropped by ngspice; data kept)\n")
                return stopped
            if not bad:
                return stopped
            if not only_timestep or attempt == self.RETRIES:
                raise SimError(f"transient failed: {bad[:2]}; see {self.logpath}")
            self._log.write(f"(timestep too small before the end: tran again with a "
                            f"{self.RETRY_STEP:g} smaller step)\n")
            attempt += 1

    def meas(self, specs: Sequence[str], required: Sequence[str] = (),
             what: str = "measure") -> dict[str, float | None]:
        """Run ``meas tran <spec>`` lines; {name: value or None when the measure failed}.
        A name of ``required`` that failed raises SimError (``what`` says whose measure),
        naming those measures and the log: a failed measure is no value, never a zero or a
        verdict, and each caller used to repeat this check."""
        names = [s.split()[0].lower() for s in specs]
        out = self.cmd("\n".join(f"meas tran {s}" for s in specs))
        vals: dict[str, float | None] = {n: None for n in names}
        for line in out:
            m = _MEAS_RE.match(line)
            if m and m.group(1).lower() in vals:
                vals[m.group(1).lower()] = float(m.group(2))
        need = {r.lower() for r in required}
        failed = [s for s, n in zip(specs, names) if n in need and vals[n] is None]
        failed += sorted(need - vals.keys())     # a required name with no spec: never measured
        if failed:
            raise SimError(f"{what}: no value from meas tran {'; '.join(failed)}; see {self.logpath}")
        return vals

    def close(self) -> None:
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
            except OSError:
                pass
            self.proc.wait()
        self._log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


class Ledger:
    """What a bench spent, by figure: transients and CPU-s (the ngspice process's user +
    system time, and the Python thread's that drove it), for the cost report.

    ``with ledger.account("setup"):`` books everything its session does inside the block to
    "setup"; blocks do not nest (an inner block books to its own figure, the outer keeps the
    rest)."""

    def __init__(self, session: "Session"):
        self.s = session
        self.figures: dict[str, dict[str, float]] = {}
        self._open: list[tuple[str, int, float, float]] = []

    def _now(self) -> tuple[int, float, float]:
        return self.s.ntran, self.s.cpu_seconds(), time.thread_time()

    def _book(self, figure: str, n: int, cpu: float) -> None:
        row = self.figures.setdefault(figure, {"transients": 0, "cpu_s": 0.0})
        row["transients"] += n
        row["cpu_s"] += cpu

    @contextmanager
    def account(self, figure: str):
        n0, c0, p0 = self._now()
        if self._open:      # the outer block's share so far is booked, and it restarts after
            name, m, c, p = self._open[-1]
            self._book(name, n0 - m, (c0 - c) + (p0 - p))
        self._open.append((figure, n0, c0, p0))
        try:
            yield
        finally:
            n1, c1, p1 = self._now()
            _, m, c, p = self._open.pop()
            self._book(figure, n1 - m, (c1 - c) + (p1 - p))
            if self._open:
                name, *_ = self._open[-1]
                self._open[-1] = (name, n1, c1, p1)

    def total(self) -> dict[str, float]:
        return {"transients": sum(r["transients"] for r in self.figures.values()),
                "cpu_s": sum(r["cpu_s"] for r in self.figures.values())}


def run_folder(dut: Dut, kind: str, corner: str, folder: Path | None = None) -> Path:
    """One run folder per worker: build/char/<subckt>/<kind>_<corner>."""
    return Path(folder) if folder else CHAR_DIR / dut.subckt / f"{kind}_{corner}"


# ----------------------------------------------------------------------------- vectors
CASES = REPO / "tests" / "cases"
# The vector file each function is checked with, columns in the function's input order.  Keyed
# by the whole function (pins, weights, threshold): cells of one function in different styles
# share their vectors, and a cell whose function has no file here is an error, not a skip.
VECTOR_FILES: dict[ThresholdFunction, Path] = {
    MAJ3: CASES / "esmaj3_vectors.txt",
}


def vectors_file(fn: ThresholdFunction) -> Path:
    """The vector file of ``fn`` (see :data:`VECTOR_FILES`)."""
    try:
        return VECTOR_FILES[fn]
    except KeyError:
        raise KeyError(f"no vector file for {fn} (pins {', '.join(fn.inputs)}): write one in "
                       f"tests/cases/ and list it in estrel.signoff.sim.VECTOR_FILES") from None


def read_vectors(path: Path | str, fn: ThresholdFunction) -> list[tuple[int, ...]]:
    """Vector file: one vector a line, ``x1 .. xn`` (0/1, in the order of ``fn.inputs``) and
    optionally the expected ``Q``.

    ``#`` starts a comment.  A Q column, when present, must agree with ``fn``: the file is
    documentation, the function is the judge.
    """
    n = len(fn.inputs)
    vecs = []
    for k, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        bits = [int(x) for x in line]
        if any(b not in (0, 1) for b in bits) or len(bits) not in (n, n + 1):
            raise ValueError(f"{path}:{k}: want '{' '.join(fn.inputs)} [Q]' of 0/1, got {raw!r}")
        if len(bits) == n + 1 and bits[n] != fn(*bits[:n]):
            raise ValueError(f"{path}:{k}: Q column {bits[n]} disagrees with {fn}")
        vecs.append(tuple(bits[:n]))
    return vecs


def vector_faults(vectors: Sequence[tuple[int, ...]], fn: ThresholdFunction) -> list[str]:
    """What keeps ``vectors`` from being a complete functional check of ``fn`` (empty: none).

    * every one of the 2^n input combinations is applied;
    * Q rises (a vector of result 0 followed by one of result 1) and falls;
    * every tie-boundary combination (weighted sum T or T - 1: the smallest margin, where a
      sense-amplifier cell decides by half a unit) is applied at least once right after a
      vector of the opposite result, so a cell that fails to decide there cannot pass by
      keeping its previous Q.
    """
    from itertools import product
    n = len(fn.inputs)
    out = [f"vector {i} {v}: {len(v)} bits for {n} inputs" for i, v in enumerate(vectors)
           if len(v) != n]
    if out:
        return out
    vectors = [tuple(v) for v in vectors]
    missing = sorted(set(product((0, 1), repeat=n)) - set(vectors))
    if missing:
        out.append(f"{len(missing)} of {2 ** n} input combinations never applied, e.g. {missing[:4]}")
    q = [fn(*v) for v in vectors]
    moves = set(zip(q, q[1:]))
    for move, what in (((0, 1), "rises"), ((1, 0), "falls")):
        if move not in moves:
            out.append(f"Q never {what}")
    ties = [v for v in product((0, 1), repeat=n)
            if fn.weighted_sum(*v) in (fn.threshold, fn.threshold - 1)]
    after_opposite = {v for prev, v in zip(vectors, vectors[1:]) if fn(*prev) != fn(*v)}
    for v in ties:
        if v not in after_opposite:
            out.append(f"tie-boundary vector {v} (sum {fn.weighted_sum(*v)}) never follows a "
                       f"vector of the opposite result")
    return out


@dataclass
class VectorResult:
    index: int
    inputs: tuple[int, ...]
    expected: int
    got: int | None        # None: Q did not stay on one side of VDD/2 in the window
    level: float           # min(Q) in the window when expected 1, max(Q) when expected 0
    ok: bool
    input_high: float = VDD                                   # level of the "1" inputs
    # only when probes were asked for: internal node -> V at the end of the evaluation phase
    # (just before CLK falls) and its minimum from the start of the CLK rise to then
    probe_end: dict[str, float] = field(default_factory=dict)
    probe_min: dict[str, float] = field(default_factory=dict)


@dataclass
class FunctionalResult:
    corner: str
    temp: float
    vectors: list[VectorResult]
    min_high: float | None  # lowest Q level while Q should be 1
    max_low: float | None   # highest Q level while Q should be 0

    @property
    def passed(self) -> bool:
        return all(v.ok for v in self.vectors)

    @property
    def failures(self) -> list[int]:
        return [v.index for v in self.vectors if not v.ok]


InputHigh = Callable[[tuple[int, ...]], float] | Sequence[float] | None


def input_levels(vectors: Sequence[tuple[int, ...]], input_high: InputHigh) -> list[float]:
    """The high level of the inputs at each vector: VDD, or what ``input_high`` says (a
    function of the vector, or one level per vector)."""
    if input_high is None:
        return [VDD] * len(vectors)
    if callable(input_high):
        return [float(input_high(tuple(v))) for v in vectors]
    levels = [float(x) for x in input_high]
    if len(levels) != len(vectors):
        raise ValueError(f"input_high: {len(levels)} levels for {len(vectors)} vectors")
    return levels


def _pwl(levels: Sequence[float], period: float, r: float) -> str:
    """A PWL holding levels[i] through cycle i, each change a ramp centred at i T + 0.15 T."""
    pts = [(0.0, levels[0])]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            t = i * period + 0.15 * period
            pts += [(t - r / 2, levels[i - 1]), (t + r / 2, levels[i])]
    return " ".join(f"{t:.6g} {v:g}" for t, v in pts)


def functional_deck(dut: Dut, corner: str, vectors: Sequence[tuple[int, ...]], period: float,
                    slew: float, load: float, fn: ThresholdFunction,
                    highs: Sequence[float] | None = None,
                    handicap: Sequence[int] | None = None
                    ) -> tuple[str, list[tuple[float, float]]]:
    """Deck with a PWL source per input of ``fn`` and a clock; returns (deck, Q sample window
    per vector).

    Cycle i spans [i T, (i+1) T): inputs switch (50 %) at i T + 0.15 T, CLK rises (50 %) at
    i T + 0.5 T and falls at (i+1) T.  Q of vector i is watched from 0.4 T after its edge to
    one ramp before the next edge.  An input at 1 sits at ``highs[i]`` (default VDD) during
    cycle i; a change of that level is a ramp like a change of the bit.

    ``handicap``: a sign per vector (-1, 0, +1) instead of fixed levels: each input is then
    a behavioural source v(bits) * (VDD + v(hsgn) * v(hdelta)) and one DC source ``vdelta``
    (0 V in the deck) moves the high level of every signed vector by sign x delta, so one
    session can try many handicaps (:class:`FunctionalBench`).
    """
    T, r = period, ramp(slew)
    n = len(vectors)
    if highs is not None and handicap is not None:
        raise ValueError("functional_deck: give fixed highs or a handicap, not both")
    highs = list(highs) if highs is not None else [VDD] * n
    dut.check_inputs(fn)
    lines = [deck_header(dut, corner, f"functional check of {dut.subckt}"), supplies()]
    if handicap is not None:
        lines += ["vdelta hdelta 0 0", f"vsgn hsgn 0 pwl({_pwl(list(handicap), T, r)})"]
    for k, pin in enumerate(p.lower() for p in fn.inputs):
        if handicap is None:
            lines.append(f"v{pin} {pin} 0 pwl({_pwl([highs[i] * vectors[i][k] for i in range(n)], T, r)})")
        else:
            lines.append(f"vbit{pin} bit{pin} 0 pwl({_pwl([v[k] for v in vectors], T, r)})")
            lines.append(f"bin{pin} {pin} 0 v = v(bit{pin}) * ({VDD:g} + v(hsgn) * v(hdelta))")
    lines.append(f"vclk clk 0 {pulse(0, VDD, 0.5 * T - r / 2, r, r, 0.5 * T - r, T)}")
    lines.append(dut.instance())
    lines.append(f"cload q 0 {load:g}")
    windows = [(i * T + 0.9 * T, i * T + 1.5 * T - r) for i in range(n)]
    return "\n".join(lines), windows


class FunctionalBench:
    """The functional bench of one corner in one ngspice session (models loaded once):
    :meth:`run` simulates the vectors at a temperature and judges Q against ``fn``.

    ``handicap`` (signs per vector) makes the high level of the signed vectors' inputs an
    argument of :meth:`run`; :meth:`reseed` draws new mismatch in a ``*_mm`` corner.
    """

    def __init__(self, dut: Dut, corner: str, vectors: Sequence[tuple[int, ...]],
                 fn: ThresholdFunction, period: float = 4e-9, slew: float = 40e-12,
                 load: float = 5e-15, folder: Path | None = None, probes: Sequence[str] = (),
                 input_high: InputHigh = None, handicap: Sequence[int] | None = None,
                 name: str = "func"):
        self.vectors = [tuple(v) for v in vectors]
        self.fn, self.corner, self.period, self.probes = fn, corner, period, tuple(probes)
        self.highs = input_levels(self.vectors, input_high)
        self.handicap = handicap
        deck, self.windows = functional_deck(dut, corner, self.vectors, period, slew, load, fn,
                                             None if input_high is None else self.highs, handicap)
        self.tstop = (len(self.vectors) + 0.25) * period
        self.r = ramp(slew)
        self.s = Session(run_folder(dut, name, corner, folder), deck, name)

    def close(self) -> None:
        self.s.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def reseed(self, seed: int) -> None:
        """A new mismatch draw, fixed by ``seed`` (``setseed`` then ``reset``)."""
        self.s.cmd(f"setseed {seed}")
        self.s.cmd("reset")

    def run(self, temp: float, delta: float = 0.0) -> FunctionalResult:
        if delta and self.handicap is None:
            raise ValueError("FunctionalBench.run: a handicap needs a bench built with one")
        s, T, r = self.s, self.period, self.r
        if self.handicap is not None:
            s.cmd(f"alter vdelta dc = {delta:.6g}")
        s.temp(temp)
        s.tran(self.tstop)
        specs = []
        for i, (t0, t1) in enumerate(self.windows):
            t1 = min(t1, self.tstop - 0.05 * T)
            specs += [f"qmin{i} min v(q) from={t0:.6g} to={t1:.6g}",
                      f"qmax{i} max v(q) from={t0:.6g} to={t1:.6g}"]
            edge = i * T + 0.5 * T
            rise, end = edge - r / 2, edge + 0.5 * T - r / 2
            for k, node in enumerate(self.probes):
                v = f"v(xdut.{node.lower()})"
                specs += [f"pend{k}_{i} find {v} at={end:.6g}",
                          f"pmin{k}_{i} min {v} from={rise:.6g} to={end:.6g}"]
        m = s.meas(specs)
        vres = []
        for i, vec in enumerate(self.vectors):
            lo, hi = m[f"qmin{i}"], m[f"qmax{i}"]
            if lo is None or hi is None:
                raise SimError(f"functional: no Q samples for vector {i}; see {s.logpath}")
            got = 1 if lo > VDD / 2 else 0 if hi < VDD / 2 else None
            exp = int(self.fn(*vec))
            pend, pmin = {}, {}
            for k, node in enumerate(self.probes):
                pend[node], pmin[node] = m[f"pend{k}_{i}"], m[f"pmin{k}_{i}"]
                if pend[node] is None or pmin[node] is None:
                    raise SimError(f"functional: no samples of probe {node} "
                                   f"(v(xdut.{node.lower()})) at vector {i}; see {s.logpath}")
            high = self.highs[i] if self.handicap is None else VDD + self.handicap[i] * delta
            vres.append(VectorResult(i, vec, exp, got, lo if exp else hi, got == exp,
                                     high, pend, pmin))
        highs_q = [v.level for v in vres if v.expected == 1]
        lows_q = [v.level for v in vres if v.expected == 0]
        return FunctionalResult(self.corner, temp, vres, min(highs_q) if highs_q else None,
                                max(lows_q) if lows_q else None)


def functional_check(dut: Dut, corner: str, temps: Iterable[float],
                     vectors: Sequence[tuple[int, ...]] | Path | str,
                     fn: ThresholdFunction, period: float = 4e-9, slew: float = 40e-12,
                     load: float = 5e-15, folder: Path | None = None,
                     probes: Sequence[str] = (), input_high: InputHigh = None
                     ) -> list[FunctionalResult]:
    """Simulate the vectors at one corner (one ngspice session), each temperature in turn.

    1.8 V, ``load`` on Q, ideal ramps of 20-80 % ``slew`` on every input of ``fn`` and on CLK.
    Each vector is applied, then a rising CLK edge; Q is watched over the rest of that cycle
    and judged against ``fn`` at VDD/2.  Returns one :class:`FunctionalResult` per
    temperature with the per-vector verdicts and Q's swing (lowest high level, highest low
    level).

    ``probes``: internal nodes of the DUT instance (``v(xdut.<name>)``); each vector then
    reports each node's voltage at the end of the evaluation phase (when the CLK fall ramp
    starts, half a ramp before its 50 % point) and its minimum from the start of the CLK
    rise ramp to then.  ``input_high``: the level of the "1" inputs per vector (a function
    of the vector or a list), e.g. a handicap of +-0.1 V at chosen vectors; "0" stays 0 V.
    Neither changes the verdicts' rule, and without them the deck is the plain one.
    """
    if not isinstance(vectors, (list, tuple)):
        vectors = read_vectors(vectors, fn)
    with FunctionalBench(dut, corner, vectors, fn, period, slew, load, folder, probes,
                         input_high) as bench:
        return [bench.run(t) for t in temps]


# ----------------------------------------------------------------------------- timed stimuli
# Q's band: within 10 % of VDD of the rail it should sit on (0.18 V), at every sample and
# over every held window of a stimulus (estrel.signoff.stimulus).
Q_BAND = 0.10 * VDD


def q_read(v: float) -> int | None:
    """Q's value from its level: 1 at or above VDD - Q_BAND, 0 at or below Q_BAND, else
    None (between the bands: neither)."""
    return 1 if v >= VDD - Q_BAND else 0 if v <= Q_BAND else None


def stimulus_pwl(times_ns: Sequence[float], levels: Sequence[float], r: float) -> str:
    """A PWL that takes each level from its time on: a change is a ramp of full length ``r``
    centred on its time (its 50 % point there)."""
    pts = [(0.0, levels[0])]
    for t_ns, prev, lev in zip(times_ns[1:], levels, levels[1:]):
        if lev == prev:
            continue
        t = t_ns * 1e-9
        if t - r / 2 <= pts[-1][0]:
            raise SimError(f"stimulus: changes {pts[-1][0] * 1e9:g} and {t_ns:g} ns closer than "
                           f"one ramp ({r * 1e9:g} ns)")
        pts += [(t - r / 2, prev), (t + r / 2, lev)]
    return " ".join(f"{t:.6g} {v:g}" for t, v in pts)


def stimulus_deck(dut: Dut, corner: str, stim: Stimulus, fn: ThresholdFunction, slew: float,
                  load: float) -> str:
    """Deck of a timed stimulus (:class:`estrel.signoff.stimulus.Stimulus`): a PWL source on
    CLK and on each input of ``fn``, every change a ramp of 20-80 % ``slew`` centred on the
    event's time; ``load`` on Q."""
    if tuple(stim.pins) != tuple(fn.inputs):
        raise SimError(f"stimulus pins {stim.pins}, the function's inputs {fn.inputs}")
    dut.check_inputs(fn)
    r = ramp(slew)
    times = [e.time_ns for e in stim.events]
    lines = [deck_header(dut, corner, f"timed stimulus on {dut.subckt}: {stim.source}"),
             supplies(),
             f"vclk clk 0 pwl({stimulus_pwl(times, [VDD * e.clk for e in stim.events], r)})"]
    for k, pin in enumerate(p.lower() for p in fn.inputs):
        levels = [VDD * e.inputs[k] for e in stim.events]
        lines.append(f"v{pin} {pin} 0 pwl({stimulus_pwl(times, levels, r)})")
    lines += [dut.instance(), f"cload q 0 {load:g}"]
    return "\n".join(lines)


def stimulus_check(dut: Dut, corner: str, temps: Iterable[float], stim: Stimulus,
                   fn: ThresholdFunction, slew: float = STIMULUS_SLEW_NS * 1e-9,
                   load: float = 5e-15,
                   folder: Path | None = None, name: str = "stimulus") -> list[StimulusResult]:
    """ngspice on ``dut`` under a timed stimulus at one corner (one session), each
    temperature in turn: Q at every sample (1 at or above VDD - Q_BAND, 0 at or below
    Q_BAND, else unknown) and, over every held window, Q's lowest level while it must be 1
    and its highest while 0, which must stay in the band.  One
    :class:`~estrel.signoff.stimulus.StimulusResult` per temperature."""
    samples = stim.expected(fn)
    windows = stim.held_windows(fn)
    deck = stimulus_deck(dut, corner, stim, fn, slew, load)
    tstop = (stim.end_ns + 0.1) * 1e-9
    specs = [f"qs{k} find v(q) at={s.time_ns * 1e-9:.9g}" for k, s in enumerate(samples)]
    for k, (a, b, q) in enumerate(windows):
        specs.append(f"qw{k} {'min' if q else 'max'} v(q) from={a * 1e-9:.9g} to={b * 1e-9:.9g}")
    out = []
    with Session(run_folder(dut, name, corner, folder), deck, name) as s:
        for temp in temps:
            s.temp(temp)
            s.tran(tstop)
            m = s.meas(specs, required=[sp.split()[0] for sp in specs],
                       what=f"{name} {corner} {temp:g} C")
            got = [q_read(m[f"qs{k}"]) for k in range(len(samples))]
            levels = [m[f"qw{k}"] for k in range(len(windows))]
            held = [q_read(v) == q for (_, _, q), v in zip(windows, levels)]
            out.append(StimulusResult(f"{dut.subckt} {corner} {temp:g} C", samples, got,
                                      windows, held, levels, corner, temp))
    return out


# The timed stimulus files each function is also checked with (estrel.signoff.stimulus CSVs),
# beside the edge stimulus made from its vector file: cases from outside the project, kept in
# tests/fixtures/ as they came.  Each runs on every cell of the function whose window it keeps
# out of (stimuli); a function without one is checked with its edge stimulus alone.
FIXTURES = REPO / "tests" / "fixtures"
STIMULUS_FILES: dict[ThresholdFunction, tuple[Path, ...]] = {
    MAJ3: (FIXTURES / "c-model-edge" / "stimulus.csv", FIXTURES / "c-late-edge" / "stimulus.csv"),
}


def stimuli(cell: Cell, window: EdgeWindow) -> list[Stimulus]:
    """Every timed stimulus ``cell`` is checked with, in post-layout simulation and in its
    Verilog model, under its ``window`` (estrel.signoff.stimulus.liberty_window, and
    corner_window for ngspice): the edge stimulus of its function's vector file (every
    vector captured in turn, inputs of the other result from just past the hold, while CLK
    is high and while it is low), then each file of :data:`STIMULUS_FILES` that keeps out of
    the window.  A file that moves an input inside the window is not for this cell
    (:func:`stimulus_refusals` says which and why); any other fault of a file is an error."""
    fn = cell.fn
    out = [edge_stimulus(read_vectors(vectors_file(fn), fn), fn, window)]
    for path in STIMULUS_FILES.get(fn, ()):
        try:
            out.append(read_stimulus(path, fn, window))
        except InsideWindow:
            continue
    return out


def stimulus_refusals(cell: Cell, window: EdgeWindow) -> dict[Path, str]:
    """{file: why} for each file of :data:`STIMULUS_FILES` that :func:`stimuli` leaves out
    for ``cell`` under ``window`` (it moves an input inside the window)."""
    out = {}
    for path in STIMULUS_FILES.get(cell.fn, ()):
        try:
            read_stimulus(path, cell.fn, window)
        except InsideWindow as exc:
            out[path] = str(exc)
    return out
