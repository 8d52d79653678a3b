"""Datasheets: cells/<cell>/datasheet.md with the layout picture and a delay-versus-load
plot.  Every figure stands in columns: the cell, every other library cell with the same
function, and sky130_fd_sc_hd__maj3_1 driving sky130_fd_sc_hd__dfxtp_1, all measured on the
same ngspice bench (extracted netlists with parasitic capacitance, tt, 27 C, 1.8 V).

Where data or state changes a figure the datasheet gives each case (clock-only energy with
D = 0 and with D = 1), not their mean.  A style adds rows and sections of its own through
``extra`` and ``sections`` of :func:`write_datasheet`.
"""
from __future__ import annotations

import textwrap
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping, Sequence

from estrel.cells import Cell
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
    rows.append(("CLK capacitance", "fF", [_ff(c.char.pin_cap["CLK"]["mean"]) for c in columns]))
    for pin in cell.inputs:
        rows.append((f"{pin} capacitance", "fF", [_ff(c.char.pin_cap[pin]["mean"])
                                                   if pin in c.char.pin_cap else NONE
                                                   for c in columns]))
    rows += [
        ("Energy per cycle, Q toggling (load energy removed)", "fJ",
         [_fj(c.char.energy["toggle_internal_cycle"]) for c in columns]),
        ("Energy per cycle, clock only, D = 0 (Q = 0)", "fJ",
         [_fj(c.char.energy["static_low_cycle"]) for c in columns]),
        ("Energy per cycle, clock only, D = 1 (Q = 1)", "fJ",
         [_fj(c.char.energy["static_high_cycle"]) for c in columns]),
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
    periods = {c.name: c.char.energy["period"] for c in columns}
    if len(set(periods.values())) == 1:
        period_text = "every column at that period"
    else:
        period_text = "each column at its own bench period: " + ", ".join(
            f"{n} {p * 1e9:.2f} ns" for n, p in periods.items())
    tail = "\n\n".join(s.strip() for s in (sections, STYLE_SECTIONS.get(cell.style, "")) if s.strip())
    method = textwrap.fill(
        "Measured with ngspice on the Magic-extracted netlist (parasitic capacitance), sky130 "
        "tt models, 27 C, 1.8 V, on the bench of `estrel/signoff/characterize.py`."
        f"{peer_text} The last column is sky130_fd_sc_hd__maj3_1 driving "
        "sky130_fd_sc_hd__dfxtp_1, extracted the same way and run on the same bench "
        f"({NONE}: a pin it does not have). Each input is driven with the others at the levels "
        "where it alone decides Q, nearest the tie. Delays 50 %-50 %, slews 20 %-80 %; setup "
        "and hold at a 10 % clock-to-Q push-out (as the kit's Liberty) with Q still right at "
        f"the next rising CLK edge, at least {cfg.get('watch', 0) * 1e9:g} ns later, at "
        f"{cfg['constraint_clk_slews'][0] * 1e12:.0f} ps CLK and data slew and "
        f"{cfg['constraint_load'] * 1e15:g} fF; energy (drawn from VPWR and VPB) over a "
        f"{ch.energy['period'] * 1e9:.2f} ns cycle with {ch.energy['load'] * 1e15:g} fF on Q "
        f"({period_text}). Clock-only energy is given with the input at 0 (D = 0, Q = 0) and "
        "at 1 (D = 1, Q = 1), not their mean; the larger of the two is the one to quote.",
        width=92, break_on_hyphens=False)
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
"""
    if tail:
        text += "\n" + tail + "\n"
    out = stage / "datasheet.md"
    out.write_text(text)
    return out
