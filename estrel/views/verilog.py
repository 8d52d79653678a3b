"""Verilog functional models with specify blocks whose numbers are read from the Liberty.

The numbers are taken at one fixed point of each Liberty table (``SPECIFY_POINT``): the
smallest CLK slew and the middle load for clock-to-Q, the smallest CLK and data slews for
setup and hold. ``specify_numbers`` is the single place that reads them, so the CI check
that the specify block equals the Liberty calls the same function on the committed files.
"""
from __future__ import annotations

import re
from itertools import groupby
from pathlib import Path

from estrel.cells import SUPPLIES, Cell
from estrel.views.libread import figures

SPECIFY_POINT = {"delay": ("first", "middle"), "constraint": ("first", "first")}
# The model's own names besides the pins: the threshold function's value and the notifier.
# Lower case, so no input pin (upper case, e.g. A..E of a 5-input cell) can take them.
NEXT_Q = "next_q"
NOTIFIER = "notifier"


def _pick(table, which: tuple[str, str]) -> float:
    def idx(n: int, how: str) -> int:
        return 0 if how == "first" else n // 2
    i = idx(len(table.values), which[0])
    j = idx(len(table.values[0]), which[1])
    return table.values[i][j]


def specify_numbers(liberty: Path, cell: Cell) -> dict[str, float]:
    """{name: ns} for the specify block of ``cell`` from ``liberty``."""
    figs = figures(liberty)
    n = cell.name
    out = {
        "clk_q_rise": _pick(figs[(n, "Q", "CLK", "rising_edge", "cell_rise")], SPECIFY_POINT["delay"]),
        "clk_q_fall": _pick(figs[(n, "Q", "CLK", "rising_edge", "cell_fall")], SPECIFY_POINT["delay"]),
    }
    for pin in cell.inputs:
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                t = figs[(n, pin, "CLK", f"{kind}_rising", f"{edge}_constraint")]
                out[f"{kind}_{pin}_{edge}"] = _pick(t, SPECIFY_POINT["constraint"])
    return out


def _v(x: float) -> str:
    return f"{x:.4f}"


def port_list(cell: Cell) -> str:
    """The module's port declarations in the order of the cell's CDL ``.subckt`` line
    (``cell.circuit.pins``, hd order: inputs, supplies, output; which pins, Cell checks),
    the supplies under ```ifdef USE_POWER_PINS``: one interface order for every netlist that
    connects the cell by position (estrel.signoff.interface checks the committed views
    against each other)."""
    pins = cell.circuit.pins
    if pins[-1] in SUPPLIES:
        # the comma after the last port outside the `ifdef would be wrong without power pins
        raise ValueError(f"{cell.name}: the last pin {pins[-1]} is a supply")
    # runs of neighbouring supplies and of neighbouring signals, in pin order
    runs = [list(run) for _, run in groupby(pins, key=lambda p: p in SUPPLIES)]
    kind = {p: "input" for p in (*cell.inputs, "CLK")} | {"Q": "output reg"} \
        | {p: "inout" for p in SUPPLIES}
    lines = []
    for k, run in enumerate(runs):
        text = "    " + ", ".join(f"{kind[p]} {p}" for p in run) + ("," if k < len(runs) - 1 else "")
        lines += ["`ifdef USE_POWER_PINS", text, "`endif"] if run[0] in SUPPLIES else [text]
    return "\n".join(lines)


def cell_verilog(cell: Cell, liberty: Path) -> str:
    """The model of ``cell``: Q <= its threshold function on rising CLK, a specify block with
    the clock-to-Q path and one $setuphold pair per input, numbers from ``liberty``."""
    clash = [p for p in cell.inputs if p in (NEXT_Q, NOTIFIER, "CLK", "Q")]
    if clash:
        raise ValueError(f"{cell.name}: input(s) {clash} clash with the model's own names")
    s = specify_numbers(liberty, cell)
    checks = []
    for pin in cell.inputs:
        checks.append(f"    $setuphold(posedge CLK, posedge {pin}, {_v(s[f'setup_{pin}_rise'])}, "
                      f"{_v(s[f'hold_{pin}_rise'])}, {NOTIFIER});")
        checks.append(f"    $setuphold(posedge CLK, negedge {pin}, {_v(s[f'setup_{pin}_fall'])}, "
                      f"{_v(s[f'hold_{pin}_fall'])}, {NOTIFIER});")
    weights = " + ".join(f"{w}*{p}" for w, p in zip(cell.weights, cell.inputs))
    return f"""// {cell.name}: registered threshold gate, Q <= ({weights} >= {cell.threshold}) on rising CLK.
// Written by estrel.views.verilog; the specify numbers (ns) are read from
// {liberty.name} (clock-to-Q at the smallest CLK slew and the middle load,
// setup/hold at the smallest CLK and data slews).
`timescale 1ns / 1ps
`celldefine
module {cell.name} (
{port_list(cell)}
);
  wire {NEXT_Q} = {cell.verilog_expr};
  reg {NOTIFIER};
  always @(posedge CLK) Q <= {NEXT_Q};
  // a setup or hold violation makes the stored value unknown
  always @({NOTIFIER}) Q <= 1'bx;
  specify
    (posedge CLK => (Q : {NEXT_Q})) = ({_v(s['clk_q_rise'])}, {_v(s['clk_q_fall'])});
{chr(10).join(checks)}
  endspecify
endmodule
`endcelldefine
"""


def specify_values(text: str) -> dict[str, float] | None:
    """The numbers of the specify block of a model written by :func:`cell_verilog` (the keys
    of :func:`specify_numbers` it holds; a path or check it lacks is no key), or None
    without a specify block."""
    # the keyword on a line of its own: the header comment says "specify" too
    block = re.search(r"^\s*specify\s*$(.*?)^\s*endspecify\b", text, re.M | re.S)
    if not block:
        return None
    body, out = block.group(1), {}
    # the data source is the function's wire (named D by models written before NEXT_Q)
    m = re.search(r"\(posedge CLK => \(Q : \w+\)\) = \(([-\d.]+), ([-\d.]+)\)", body)
    if m:
        out["clk_q_rise"], out["clk_q_fall"] = float(m.group(1)), float(m.group(2))
    for m in re.finditer(r"\$setuphold\(posedge CLK, (posedge|negedge) (\w+), ([-\d.]+), ([-\d.]+), notifier\)", body):
        edge = "rise" if m.group(1) == "posedge" else "fall"
        out[f"setup_{m.group(2)}_{edge}"] = float(m.group(3))
        out[f"hold_{m.group(2)}_{edge}"] = float(m.group(4))
    return out


def read_specify(verilog: Path) -> dict[str, float]:
    """The numbers of a specify block written by :func:`cell_verilog`, same keys."""
    out = specify_values(Path(verilog).read_text())
    if not out or "clk_q_rise" not in out:
        raise ValueError(f"{verilog}: no clock-to-Q path in the specify block")
    return out


def library_verilog(files: list[Path]) -> str:
    return "// Estrel cell models (concatenated from cells/<cell>/<cell>.v)\n" + "\n".join(
        Path(f).read_text() for f in files)
