"""Liberty (.lib) writer for Estrel's registered threshold cells, and a reader of what it wrote.

Units: time ns, capacitance pF, voltage V, energy pJ (internal power tables are energy per
event: voltage_unit x capacitive_load_unit).  Thresholds as the kit: 50 % delays, 20-80 %
slews, slew_derate_from_library 1.  The figures come from
:func:`estrel.signoff.characterize.characterize` (SI units), see its module doc for the
definitions.

Reading back is estrel.views.libread (liberty-parser); :func:`sta_check` lets OpenSTA read
a file and returns its warnings/errors.
"""
from __future__ import annotations

import re
from pathlib import Path
from typing import Sequence

from ..kit import models_named, tool
from ..run import run

NS, PF, PJ = 1e9, 1e12, 1e12


def _fmt(x: float) -> str:
    return f"{x:.6f}"


def _row(xs) -> str:
    return '"' + ", ".join(_fmt(x) for x in xs) + '"'


class _W:
    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def __call__(self, text: str):
        self.lines.append("    " * self.depth + text)

    def open(self, head: str):
        self(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self("}")

    def table(self, name: str, template: str, index_1, index_2, values, scale: float):
        self.open(f'{name} ("{template}")')
        self(f"index_1 ({_row(x * NS for x in index_1)});")
        if index_2 is not None:
            self(f"index_2 ({_row(index_2)});")
        rows = [_row(v * scale for v in r) for r in values]
        self("values (" + rows[0] + (", \\" if len(rows) > 1 else ");"))
        for k, r in enumerate(rows[1:], 1):
            self("        " + r + (", \\" if k < len(rows) - 1 else ");"))
        self.close()

    def scalar(self, name: str, value: float):
        self.open(f'{name} ("scalar")')
        self(f'values ("{_fmt(value)}");')
        self.close()


def write_liberty(path: Path | str, cells: Sequence, areas: dict[str, float], *,
                  next_state: dict[str, str], library: str = "estrel_tt_027C_1v80",
                  process: float = 1.0) -> Path:
    """Write a Liberty library with one cell per CellChar (all at the same corner/temp/VDD).

    ``areas``: um2 per cell; ``next_state``: Liberty next_state per cell, the cell's own
    threshold function (``Cell.verilog_expr``, ``ThresholdFunction.verilog_expr``).  A cell
    without one is an error: no function is assumed from its pins (esth211 has pins A B C
    like the majority).  Input pins are the inputs a CellChar has capacitances for.
    """
    if not cells:
        raise ValueError("no cells")
    c0 = cells[0]
    for c in cells:
        if (c.corner, c.temp, c.vdd) != (c0.corner, c0.temp, c0.vdd):
            raise ValueError("cells of one library must share corner, temperature and VDD")
    unnamed = [c.cell for c in cells if not next_state.get(c.cell)]
    if unnamed:
        raise ValueError(f"no next_state (the cell's threshold function) for cell(s) "
                         f"{', '.join(unnamed)}")
    vdd, temp = c0.vdd, c0.temp
    oc = f"{c0.corner}_{'n' if temp < 0 else ''}{abs(temp):03g}C_{vdd:.2f}".replace(".", "v")
    w = _W()
    w(f"/* Estrel {library}: from estrel.signoff.characterize (ngspice, "
      f"{models_named(c0.corner)}, {temp:g} C, {vdd:g} V). */")
    w.open(f'library ("{library}")')
    w('technology ("cmos");')
    w('delay_model : "table_lookup";')
    w('time_unit : "1ns";')
    w('voltage_unit : "1V";')
    w('current_unit : "1mA";')
    w('pulling_resistance_unit : "1kohm";')
    w('leakage_power_unit : "1nW";')
    w('capacitive_load_unit (1, "pf");')
    w(f"nom_process : {process:g};")
    w(f"nom_temperature : {temp:g};")
    w(f"nom_voltage : {vdd:g};")
    w.open(f'operating_conditions ("{oc}")')
    w(f"process : {process:g};")
    w(f"temperature : {temp:g};")
    w(f"voltage : {vdd:g};")
    w.close()
    w(f'default_operating_conditions : "{oc}";')
    for net, v in (("VPWR", vdd), ("VGND", 0.0), ("VPB", vdd), ("VNB", 0.0)):
        w(f'voltage_map ("{net}", {v:g});')
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall"):
        w(f"{k} : 50;")
    for k in ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"):
        w(f"{k} : 20;")
    for k in ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        w(f"{k} : 80;")
    w("slew_derate_from_library : 1;")
    w("default_max_transition : 1.5;")
    w("default_fanout_load : 1;")
    w("default_inout_pin_cap : 0;")
    w("default_input_pin_cap : 0;")
    w("default_output_pin_cap : 0;")
    w("default_cell_leakage_power : 0;")
    w("default_leakage_power_density : 0;")

    templates: dict[tuple, str] = {}

    def template(kind: str, n1: int, n2: int) -> str:
        key = (kind, n1, n2)
        if key not in templates:
            templates[key] = f"estrel_{kind}_{n1}x{n2}"
        return templates[key]

    for c in cells:
        template("del", len(c.cell_rise.index_1), len(c.cell_rise.index_2))
        t = next(iter(c.setup.values()))["rise"]
        template("vio", len(t.index_1), len(t.index_2))
    for (kind, n1, n2), name in templates.items():
        w.open(f'lu_table_template ("{name}")')
        if kind == "del":
            w('variable_1 : "input_net_transition";')
            w('variable_2 : "total_output_net_capacitance";')
        else:
            w('variable_1 : "related_pin_transition";')
            w('variable_2 : "constrained_pin_transition";')
        w(f'index_1 ("{", ".join(str(i + 1) for i in range(n1))}");')
        w(f'index_2 ("{", ".join(str(i + 1) for i in range(n2))}");')
        w.close()

    for c in cells:
        _cell(w, c, areas[c.cell], next_state[c.cell], template)
    w.close()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(w.lines) + "\n")
    return path


def _input_pins(c) -> list[str]:
    return sorted(p for p in c.pin_cap if p != "CLK")


def _input_pin_body(w: _W, cap: dict, max_slew: float) -> None:
    w(f"capacitance : {_fmt(cap['worst'] * PF)};")
    w(f"rise_capacitance : {_fmt(cap['rise'] * PF)};")
    w(f"fall_capacitance : {_fmt(cap['fall'] * PF)};")
    w(f"max_transition : {max_slew:g};")
    w('related_power_pin : "VPWR";')
    w('related_ground_pin : "VGND";')


def _cell(w: _W, c, area: float, ns: str, template):
    w.open(f'cell ("{c.cell}")')
    w(f"area : {area:.4f};")
    w.open('ff ("IQ", "IQ_N")')
    w('clocked_on : "CLK";')
    w(f'next_state : "{ns}";')
    w.close()
    for net, kind in (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"),
                      ("VNB", "pwell")):
        w.open(f'pg_pin ("{net}")')
        w(f'pg_type : "{kind}";')
        w(f'voltage_name : "{net}";')
        if kind in ("nwell", "pwell"):
            w('physical_connection : "device_layer";')
        w.close()
    cfg = c.config
    max_slew = max(max(cfg["clk_slews"]), max(cfg["data_slews"])) * NS
    vio = template("vio", len(cfg["constraint_clk_slews"]), len(cfg["data_slews"]))
    for pin in _input_pins(c):
        cap = c.pin_cap[pin]
        w.open(f'pin ("{pin}")')
        w('direction : "input";')
        _input_pin_body(w, cap, max_slew)
        for ttype, data in (("setup_rising", c.setup.get(pin)), ("hold_rising", c.hold.get(pin))):
            if data is None:      # setup and hold measured on some pins only
                continue
            w.open("timing ()")
            w('related_pin : "CLK";')
            w(f'timing_type : "{ttype}";')
            for edge in ("rise", "fall"):
                t = data[edge]
                w.table(f"{edge}_constraint", vio, t.index_1, [x * NS for x in t.index_2],
                        t.values, NS)
            w.close()
        w.close()
    cap = c.pin_cap["CLK"]
    e = c.energy
    w.open('pin ("CLK")')
    w('direction : "input";')
    w('clock : "true";')
    _input_pin_body(w, cap, max_slew)
    w.open("internal_power ()")
    w.scalar("rise_power", e["static_clk_rise"] * PJ)
    w.scalar("fall_power", e["static_clk_fall"] * PJ)
    w.close()
    w.close()
    dl = template("del", len(c.cell_rise.index_1), len(c.cell_rise.index_2))
    w.open('pin ("Q")')
    w('direction : "output";')
    w('function : "IQ";')
    w(f"max_capacitance : {_fmt(max(c.cell_rise.index_2) * PF)};")
    w('related_power_pin : "VPWR";')
    w('related_ground_pin : "VGND";')
    w.open("timing ()")
    w('related_pin : "CLK";')
    w('timing_type : "rising_edge";')
    w('timing_sense : "non_unate";')
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        t = getattr(c, name)
        w.table(name, dl, t.index_1, [x * PF for x in t.index_2], t.values, NS)
    w.close()
    w.open("internal_power ()")
    w('related_pin : "CLK";')
    w.scalar("rise_power", e["q_rise_internal"] * PJ)
    w.scalar("fall_power", e["q_fall_internal"] * PJ)
    w.close()
    w.close()
    w.close()


# how each tool runs a script and exits; OpenROAD holds OpenSTA and reads the same commands
STA_TOOLS = {"sta": ["sta", "-no_init", "-exit"],
             "openroad": ["openroad", "-exit", "-no_init", "-threads", "1"]}


def sta_check(lib: Path | str, folder: Path | None = None, tool_name: str = "sta") -> list[str]:
    """Let OpenSTA (or OpenROAD: ``tool_name``) read the Liberty; return its warning and error
    lines (empty = clean).  A file the tool reads without a word but finds no cell in
    (``library (x) { }``) is not clean either."""
    lib = Path(lib).resolve()
    folder = Path(folder or lib.parent / "sta_check")
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {lib}\n"
                      "puts \"ESTREL_STA_CELLS [llength [get_lib_cells -quiet */*]]\"\n"
                      "puts ESTREL_STA_READ\n")
    tool(tool_name)
    proc = run([*STA_TOOLS[tool_name], script], folder, f"{tool_name}.log", check=False)
    text = proc.stdout + proc.stderr
    bad = [l for l in text.splitlines() if re.search(r"warning|error", l, re.I)]
    if "ESTREL_STA_READ" not in proc.stdout and not bad:
        bad = [f"{tool_name} did not finish reading (rc {proc.returncode})"]
    cells = re.findall(r"^ESTREL_STA_CELLS (\d+)$", proc.stdout, re.M)
    if not bad and (len(cells) != 1 or int(cells[0]) == 0):
        bad = [f"{tool_name} read no cell from {lib}"]
    return bad
