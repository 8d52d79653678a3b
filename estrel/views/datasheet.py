"""Datasheets: cells/<cell>/datasheet.md with the layout picture and a delay-versus-load
plot.  Every figure stands in columns: the cell, every other library cell with the same
function, and sky130_fd_sc_hd__maj3_1 driving sky130_fd_sc_hd__dfxtp_1, all measured on the
same ngspice bench (extracted netlists with parasitic capacitance, tt, 27 C, 1.8 V).

Where data or state changes a figure the datasheet gives the worst case, never a mean
(clock-only energy over every input vector, with Q = 0, with Q = 1 and overall; each pin's
capacitance over every state), and one section (:func:`definitions`) says how each figure
is measured: window, slew, load, state.  A style adds rows and sections of its own through
``extra`` and ``sections`` of :func:`write_datasheet`.
"""
from __future__ import annotations

import textwrap
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping, Sequence

from estrel.cells import Cell
from estrel.kit import OTHER_NOT_USED, models_named
from estrel.signoff.characterize import CellChar
from estrel.tech import template as T

REF = "maj3_1 + dfxtp_1"
REF_AREA = 10.01 + 20.02          # um2, the two kit cells' LEF SIZE
REF_SIZE = "3.68 + 7.36 x 2.72"
NONE = "–"                        # a figure a column does not have (e.g. a pin the reference lacks)
DELAY_LOADS = (0.5e-15, 5e-15)    # clock-to-Q rows: at the smallest CLK slew and these loads

# (figure, unit, values): values by column header ({name: text}; a missing column shows
# NONE) or one text per column, in column order.
ExtraRow = tuple[str, str, Mapping[str, str] | Sequence[str]]


@dataclass(frozen=True)
class Column:
    """One column of a datasheet: a cell (or the kit pair) and its figures."""
    name: str
    char: CellChar
    area: float          # um2
    size: str            # "width x height" in um


def cell_column(cell: Cell, ch: CellChar) -> Column:
    return Column(cell.name, ch, cell.width * T.HEIGHT, f"{cell.width:.2f} x {T.HEIGHT:.2f}")


def reference_column(ref: CellChar) -> Column:
    return Column(REF, ref, REF_AREA, REF_SIZE)


def _ps(x: float) -> str:
    return f"{x * 1e12:.1f}"


def _ff(x: float) -> str:
    return f"{x * 1e15:.2f}"


def _fj(x: float) -> str:
    return f"{x * 1e15:.1f}"


def _load_index(loads: Sequence[float], load: float) -> int | None:
    """Index of ``load`` in a table's loads (within 1 %), None when the table lacks it."""
    hits = [j for j, x in enumerate(loads) if abs(x - load) <= 0.01 * load]
    return hits[0] if hits else None


def delay_plot(cell: Cell, columns: Sequence[Column], out: Path) -> Path:
    """Clock-to-Q against load of every column, at the smallest and largest CLK slew."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=110)
    styles = ["-", "-.", ":", (0, (5, 1)), (0, (3, 1, 1, 1, 1, 1))]
    for k, col in enumerate(columns):
        c = col.char
        style = "--" if col.name == REF else styles[min(k, len(styles) - 1)]
        color = f"C{k}"
        loads = [x * 1e15 for x in c.cell_rise.index_2]
        last = len(c.cell_rise.index_1) - 1
        for i, slew in enumerate(c.cell_rise.index_1):
            if i not in (0, last):
                continue
            shade = 1.0 if i == 0 else 0.5
            ax.plot(loads, [v * 1e12 for v in c.cell_rise.values[i]], linestyle=style, color=color,
                    alpha=shade, marker="o", label=f"{col.name} Q rise, CLK slew {slew * 1e12:.0f} ps")
            ax.plot(loads, [v * 1e12 for v in c.cell_fall.values[i]], linestyle=style, color=color,
                    alpha=shade, marker="s", label=f"{col.name} Q fall, CLK slew {slew * 1e12:.0f} ps")
    ax.set_xlabel("load on Q (fF)")
    ax.set_ylabel("clock-to-Q (ps)")
    ax.set_title(f"{' vs '.join(col.name for col in columns)}: tt, 27 C, 1.8 V", fontsize=8)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=5, loc="upper left")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return out


def _rows(cell: Cell, columns: Sequence[Column]) -> list[tuple[str, str, list[str]]]:
    """(figure, unit, one text per column) rows of the figures table."""
    rows = [("Area", "um2", [f"{c.area:.2f}" for c in columns]),
            ("Size", "um", [c.size for c in columns])]
    slew0 = min(columns[0].char.cell_rise.index_1)
    for name, attr in (("Clock-to-Q, Q rise", "cell_rise"), ("Clock-to-Q, Q fall", "cell_fall")):
        for load in DELAY_LOADS:
            vals = []
            for c in columns:
                t = getattr(c.char, attr)
                i = t.index_1.index(min(t.index_1))
                j = _load_index(t.index_2, load)
                vals.append(NONE if j is None else _ps(t.values[i][j]))
            rows.append((f"{name} ({slew0 * 1e12:.0f} ps CLK, {load * 1e15:g} fF)", "ps", vals))
    for kind in ("setup", "hold"):
        for pin in cell.inputs:
            for edge in ("rise", "fall"):
                vals = [_ps(getattr(c.char, kind)[pin][edge].values[0][0])
                        if pin in getattr(c.char, kind) else NONE for c in columns]
                rows.append((f"{kind.capitalize()}, {pin} {edge}", "ps", vals))
    rows.append(("CLK capacitance (worst state)", "fF",
                 [_ff(c.char.pin_cap["CLK"]["worst"]) for c in columns]))
    for pin in cell.inputs:
        rows.append((f"{pin} capacitance (worst state)", "fF",
                     [_ff(c.char.pin_cap[pin]["worst"]) if pin in c.char.pin_cap else NONE
                      for c in columns]))
    rows += [
        ("Energy: clock period of the cycle", "ns",
         [f"{c.char.energy['period'] * 1e9:.2f}" for c in columns]),
        ("Energy per cycle, Q toggling, worst input (load energy removed)", "fJ",
         [_fj(c.char.energy["toggle_internal_cycle"]) for c in columns]),
        ("Energy per cycle, clock only, Q = 0 (worst input vector)", "fJ",
         [_fj(c.char.energy["static_low_cycle"]) for c in columns]),
        ("Energy per cycle, clock only, Q = 1 (worst input vector)", "fJ",
         [_fj(c.char.energy["static_high_cycle"]) for c in columns]),
        ("Energy per cycle, clock only, worst", "fJ",
         [_fj(c.char.energy["static_worst_cycle"]) for c in columns]),
    ]
    return rows


def _extra_values(row: ExtraRow, columns: Sequence[Column]) -> list[str]:
    figure, _unit, values = row
    if isinstance(values, Mapping):
        unknown = set(values) - {c.name for c in columns}
        if unknown:
            raise ValueError(f"datasheet row {figure!r}: no column {sorted(unknown)}")
        return [str(values.get(c.name, NONE)) for c in columns]
    if len(values) != len(columns):
        raise ValueError(f"datasheet row {figure!r}: {len(values)} values for {len(columns)} columns")
    return [str(v) for v in values]


def definitions(cell: Cell, ch: CellChar) -> str:
    """The one place that says how each figure is measured (window, slew, load, state):
    a markdown table built from the characterization's own configuration and choices."""
    cfg, e = ch.config, ch.energy

    def levels(pin: str) -> str:
        return ", ".join(f"{p} = {v}" for p, v in cell.fn.sensitization(pin).items())
    sens = "; ".join(f"{p}: {levels(p)}" for p in cell.inputs)
    ps = lambda x: f"{x * 1e12:.0f} ps"
    ff = lambda x: f"{x * 1e15:g} fF"
    rows = [
        ("Thresholds", "delays from 50 % to 50 % of VDD, slews (transitions) 20 %-80 %; every "
         "source an ideal linear ramp, a 20-80 % slew s being a full ramp of s / 0.6"),
        ("Sensitizing levels", "an input is driven with the others at levels where it alone "
         f"decides Q (nearest the tie: {sens}); clock-to-Q, setup, hold and the toggling "
         "energy at every such assignment, the worst reported"),
        ("Clock-to-Q", "CLK 50 % to Q 50 %, CLK slew and load as the row says, the slowest Q "
         "rise and Q fall over every input and each assignment where it decides Q, the data "
         "settled half a period before the edge; the delay plot and Liberty tables likewise"),
        ("Setup, Hold", "the data offset at which clock-to-Q is pushed out by "
         f"{cfg['pushout'] * 100:g} % (as the kit's Liberty) over its value with the data settled "
         f"{cfg['ref_settle'] * 1e9:g} ns before the CLK ramp begins, Q also still on the right "
         f"side at the next rising CLK edge {cfg['watch'] * 1e9:g} ns later; setup = t(CLK) - "
         "t(D) for D changing to the value Q takes, hold = t(D) - t(CLK) for D changing away "
         f"after the edge; rise / fall is D's edge; CLK and data slew "
         f"{ps(cfg['constraint_clk_slews'][0])} (the Liberty tables: CLK "
         f"{', '.join(ps(x) for x in cfg['constraint_clk_slews'])} x data "
         f"{', '.join(ps(x) for x in cfg['data_slews'])}), {ff(cfg['constraint_load'])} on Q; "
         f"each run starts with a fast CLK pulse that sets Q, then {cfg['quiet'] * 1e9:g} ns "
         f"with nothing moving; in a hold run D sits at the captured value "
         f"{cfg['hold_settle'] * 1e9:g} ns before the CLK ramp and its own leaving ramp begin "
         "(longer makes a TSPC hold smaller: leakage-paced, about 1.8 ps per doubling at tt "
         "27 C, so this is the safe side); the value passes at every assignment of the other "
         "inputs where the input decides Q, and fails "
         f"{(cfg['constraint_resolution'] + cfg['constraint_guard']) * 1e12:.2f} ps to the "
         "unsafe side at one"),
        ("Capacitance", "charge the pin's ideal source delivers from the start of its "
         f"{ps(cfg['cap_slew'])} ramp to {cfg['cap_settle'] * 1e9:g} ns after its end (the charge "
         "has settled), divided by VDD, rise and fall; every state measured (a data pin with CLK "
         "low and high and the other inputs at every level; CLK with the inputs at every "
         f"vector, Q clocked first), {ff(cfg['constraint_load'])} on Q; the largest is the figure"),
        ("Energy per cycle", "supply energy from VPWR and VPB in one clock cycle, the window "
         "from 3/8 period before a rising CLK edge to 5/8 after it, at the clock period of the "
         f"row above, CLK and data slew {ps(e['clk_slew'])}, {ff(e['load'])} on Q; data changes a "
         "quarter period before a rising edge"),
        ("Energy, Q toggling", "one input toggling before every rising edge, the others at one "
         "of the levels where it decides Q, so Q rises and falls on alternate edges: the mean of "
         "a Q-rise and a Q-fall cycle of the running toggle minus the load's C VDD^2 / 2; every "
         f"input and every such assignment tried, the largest is the figure ({cell.name}: "
         f"{e['toggle_pin']})"),
        ("Energy, clock only", "every input vector held while the clock runs (Q and the inner "
         "nodes settled); the largest over the vectors with Q = 0, with Q = 1, and over all "
         f"({cell.name}: {e['static_low_vector']}, {e['static_high_vector']}, "
         f"{e['static_worst_vector']}, input bits in the order {', '.join(cell.inputs)})"),
    ]
    body = "\n".join(f"| {k} | {v} |" for k, v in rows)
    return f"| Figure | How it is measured |\n|---|---|\n{body}"


# Sections of a style that every cell of that style shares (a style's hook adds its own)
STYLE_SECTIONS = {
    "tspc": """## Device choice

Every pull-up is pfet_01v8_hvt and every pull-down nfet_01v8 (W 0.42 um, inside
areaid.standardc), as in sky130_fd_sc_hd. The spec allows standard-Vt pfet_01v8 on the clock
path; this cell does not use it: the clocked pfets (the first stage's series pfet and the
second stage's precharge pfet) meet the clock-to-Q above with hvt devices, and hvt keeps the
leakage of the dynamic nodes X, Y and QB lower, which is what sets a TSPC flip-flop's
minimum clock frequency.

## Circuit

Mirror majority gate (MB = !maj), inverter (D = maj), a 9-transistor true single-phase
clock flip-flop (stage 1: X = !D while CLK = 0; stage 2: Y precharged while CLK = 0,
Y = !X while CLK = 1; stage 3: QB = !Y while CLK = 1) and an output inverter. X, Y and QB
are dynamic while CLK holds one level; the minimum clock frequency is listed in PENDING.md
until it is measured.
""",
    "pl": """## Device choice

Every data-path pull-up is pfet_01v8_hvt and every pull-down nfet_01v8 (W 0.42 um, inside
areaid.standardc). The spec allows standard-Vt pfet_01v8 on the clock path, and this cell
uses it there only: the clock buffer's two pull-ups, the NAND's two pull-ups (gates CK and
CLKDB), the P driver's pull-up and the two precharge pfets (gate P). They set how early P rises after CLK (clock-to-Q) and
how fast PB returns high, which ends the pulse; with hvt devices there the pulse grew wider
at ff 125 C, against the hold budget. The delay chain is hvt with long channels: such
devices slow down with temperature as the latch's nfet writes do (a chain of short hvt
devices sped up at 125 C, where the write slows, and the pulse fell short at ss 125 C).

## Circuit

A local pulse generator: CLK is buffered by two inverters (CK: a sharp edge whatever CLK's
slew; without them a 0.2 ns CLK slew swallowed the pulse), CK through three long-channel
inverters (their gate length is in "Pulse window") gives CLKDB, PB = !(CK & CLKDB) is low
for about the chain's delay after each rising CLK edge, P = !PB is the pulse. The majority
function is the latch's input stage: two clocked nfet mirror-majority networks on a shared
foot switched by P pull SETB low when A + B + C >= 2 and RSTB low otherwise (the second
network sees the inputs inverted, as !maj(A, B, C) = maj(!A, !B, !C)); between pulses both
are held high by precharge pfets. SETB and RSTB set and reset a NAND latch (M, MB), which
keeps the state between pulses, and Q = !MB is the output driver. Every write goes through
nfets; a clocked CMOS mirror majority writing the storage node directly was tried first and
needed a pulse of about 300 ps at ss -40 C to write through its three series pfets.

Liberty times the cell as edge-triggered (setup_rising, hold_rising, rising_edge) on CLK,
as a flip-flop of the same function would be. Its hold time is positive: the latch listens
until P falls, which is P's delay after CLK (clock buffer, NAND, driver) plus the pulse
width, so a register driving it must not change its output before then (in the block the
kit flip-flops' clock-to-Q covers it; the hold slack at the pl instances is reported). Its setup time can be negative: data arriving just after the CLK edge,
while P is still high, is still written (its clock-to-Q is then pushed out, which is how
setup is defined).
""",
}


def write_datasheet(cell: Cell, columns: Sequence[Column], stage: Path,
                    extra: Sequence[ExtraRow] = (), sections: str = "") -> Path:
    """datasheet.md and delay_vs_load.png of ``cell`` in ``stage``.

    ``columns``: the cell first, then the other cells of its function, then the reference
    pair (:func:`cell_column`, :func:`reference_column`).  ``extra``: rows appended to the
    figures table; ``sections``: markdown placed after the delay plot, before the style's
    own sections.
    """
    if not columns or columns[0].name != cell.name:
        raise ValueError(f"datasheet of {cell.name}: the first column must be the cell")
    delay_plot(cell, columns, stage / "delay_vs_load.png")
    ch = columns[0].char
    cfg = ch.config
    rows = _rows(cell, columns) + [(f, u, _extra_values((f, u, v), columns)) for f, u, v in extra]
    table = "\n".join(f"| {f} | {u} | {' | '.join(vals)} |" for f, u, vals in rows)
    header = " | ".join(c.name for c in columns)
    rule = "|".join("---" for _ in range(len(columns) + 2))
    weights = " + ".join(f"{w}{p}" if w > 1 else p for w, p in zip(cell.weights, cell.inputs))
    peers = [c.name for c in columns[1:] if c.name != REF]
    peer_text = ("" if not peers else
                 f" The column {peers[0]} is the library's other cell with this function, on "
                 f"the same bench." if len(peers) == 1 else
                 f" The columns {', '.join(peers)} are the library's other cells with this "
                 f"function, on the same bench.")
    tail = "\n\n".join(s.strip() for s in (sections, STYLE_SECTIONS.get(cell.style, "")) if s.strip())
    method = textwrap.fill(
        "Measured with ngspice on the Magic-extracted netlist (parasitic capacitance), "
        f"{models_named('tt')}, 27 C, 1.8 V, on the bench of "
        "`estrel/signoff/characterize.py`; a row that names another corner used that section "
        f"of the same file. {OTHER_NOT_USED}"
        f"{peer_text} The last column is sky130_fd_sc_hd__maj3_1 driving "
        "sky130_fd_sc_hd__dfxtp_1, extracted the same way and run on the same bench "
        f"({NONE}: a pin it does not have). Where the inputs or the state change a figure, "
        "the figure is the worst case over them, never a mean; the next section says how each "
        "figure is measured. The run that made this sheet: `python -m estrel.build library` "
        "(`make library`), whose commit, cores and date reports/characterization_cost.md "
        "gives (the sheet and the report are written by the same run and committed "
        "together).", width=92, break_on_hyphens=False)
    text = f"""# {cell.name}

Registered threshold gate, {cell.style.upper()} style: on the rising edge of CLK,
Q <= ({weights} >= {cell.threshold}). Pins {", ".join(cell.inputs)}, CLK, Q; supplies VPWR, VGND,
bodies VPB, VNB. Double-height cell ({T.HEIGHT} um, two sky130_fd_sc_hd rows, VGND on both
outer rails, VPWR in the middle) on site `{T.SITE_NAME}`.

![layout](layout.png)

## Figures

{method}

| Figure | Unit | {header} |
|{rule}|
{table}

![delay versus load](delay_vs_load.png)

## How each figure is measured

{definitions(cell, ch)}
"""
    if tail:
        text += "\n" + tail + "\n"
    out = stage / "datasheet.md"
    out.write_text(text)
    return out
