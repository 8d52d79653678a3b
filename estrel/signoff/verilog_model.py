"""Run a cell's Verilog model in Icarus Verilog on a timed stimulus
(:mod:`estrel.signoff.stimulus`): the reference the post-layout simulation is judged
against, itself judged against the cell's function and edge triggering.

The bench applies every event of the stimulus at its time (CLK and the inputs together),
prints Q at every sample, and prints every change of Q with its time, so a model whose Q
moves between two rising edges is seen even where the samples happen to agree.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..cells import ThresholdFunction
from ..run import ToolError, run
from .stimulus import Stimulus, StimulusResult, held_over

_SAMPLE = re.compile(r"^SAMPLE (\d+) (\S+)$")
_CHANGE = re.compile(r"^QCHANGE ([-\d.]+) (\S+)$")


def _ps(t_ns: float) -> int:
    return round(t_ns * 1000)


def stimulus_bench(cell: str, stim: Stimulus) -> str:
    """The Icarus bench of ``stim`` on module ``cell`` (ports by name: the stimulus' pins,
    CLK, Q; the supplies are left to `USE_POWER_PINS`, undefined here)."""
    pins = stim.pins
    steps, now = [], 0
    for k, e in enumerate(stim.events):
        dt = _ps(e.time_ns) - now
        now += dt
        sets = " ".join(f"{p} = 1'b{b};" for p, b in zip(("CLK", *pins), (e.clk, *e.inputs)))
        show = f' $display("SAMPLE {k} %b", Q);' if e.sample else ""
        steps.append(f"    #{dt} {sets}{show}" if k else f"    {sets}")
    conns = ", ".join(f".{p}({p})" for p in (*pins, "CLK", "Q"))
    return f"""`timescale 1ps / 1ps
module tb;
  reg {", ".join(pins)}, CLK;
  wire Q;
  {cell} dut ({conns});
  // every change of Q, in ns
  always @(Q) $display("QCHANGE %0.3f %b", $realtime / 1000.0, Q);
  initial begin
{chr(10).join(steps)}
    #1 $finish;
  end
endmodule
"""


def model_trace(verilog: Path, cell: str, stim: Stimulus, fn: ThresholdFunction,
                workdir: Path) -> StimulusResult:
    """Q of the model of ``cell`` in ``verilog`` under ``stim``, judged against
    :meth:`Stimulus.expected` of ``fn``: Q at each sample, and whether Q stayed put over
    each held window (a change of Q strictly after its first sample and up to its last is
    a fault).  A model that does not compile, or prints no Q for a sample, is an error."""
    workdir.mkdir(parents=True, exist_ok=True)
    samples = stim.expected(fn)
    (workdir / "tb.v").write_text(stimulus_bench(cell, stim))
    # the bench's timescale is 1 ps; the model's own (1 ns, with its specify delays) applies
    # inside it
    run(["iverilog", "-g2012", "-gspecify", "-o", "tb.vvp", "tb.v", Path(verilog).resolve()],
        workdir, "iverilog.log")
    out = run(["vvp", "-n", "tb.vvp"], workdir, "vvp.log").stdout
    read: dict[int, str] = {}
    changes: list[tuple[float, str]] = []
    for line in out.splitlines():
        if m := _SAMPLE.match(line.strip()):
            read[int(m.group(1))] = m.group(2)
        elif m := _CHANGE.match(line.strip()):
            changes.append((float(m.group(1)), m.group(2)))
    missing = [s.index for s in samples if s.index not in read]
    if missing:
        raise ToolError(f"Verilog model of {cell} printed no Q at event(s) {missing[:5]} of "
                        f"{stim.source}; see {workdir / 'vvp.log'}")
    got = [int(read[s.index]) if read[s.index] in ("0", "1") else None for s in samples]
    windows = stim.held_windows(fn)
    held = held_over(windows, [t for t, _ in changes])
    return StimulusResult(f"model {Path(verilog).name} ({cell})", samples, got, windows, held,
                          [None] * len(windows))
