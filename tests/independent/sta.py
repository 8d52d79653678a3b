"""What OpenSTA predicts from a cell's Liberty: the consumer's reading, not ours.

A small chain is timed: a kit sky130_fd_sc_hd__dfxtp_1 per input (timed with the kit's
tt Liberty) launching the data into the cell, the cell's Q on a load (``dut_walk``); and a
second copy of the cell whose inputs are primary inputs of a given transition
(``dut_table``), so its setup and hold checks look up the table at chosen slews.  OpenSTA
reports, in JSON:

* the cell's clock-to-Q delay and Q slew, rising and falling, at each (CLK slew, load);
* the library setup and hold time of each input, data rising and falling, at a
  (CLK slew, data slew);
* the cell's power with the clock running and Q still, and with Q toggling every cycle
  (``report_power``: internal and switching power, from which the energy per cycle).
"""
from __future__ import annotations

import json
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from estrel.kit import hd_dir, tool

KIT_DFF = "sky130_fd_sc_hd__dfxtp_1"


def kit_liberty() -> Path:
    return hd_dir() / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"


@dataclass
class Predictions:
    delay: dict         # (clk_slew s, load F) -> {"rise": (delay s, slew s), "fall": (...)}
    constraint: dict    # (pin, "setup"|"hold", "rise"|"fall") -> library time (s)
    energy_clock_only: float       # J per cycle: internal energy, Q still
    energy_toggle: float           # J per cycle: internal + switching, Q toggling every cycle
    period: float


def _verilog(cell: str, inputs: Sequence[str]) -> str:
    ins = ", ".join([*(f"dl_{p}" for p in inputs), *(f"in_{p}" for p in inputs)])
    wires = ", ".join(f"n_{p}" for p in inputs)
    lines = [f"module chain (clk, clk_t, {ins}, q_walk, q_tab);",
             f"  input clk, clk_t, {ins};", "  output q_walk, q_tab;", f"  wire {wires};"]
    for p in inputs:
        lines.append(f"  {KIT_DFF} launch_{p} (.CLK(clk), .D(dl_{p}), .Q(n_{p}));")
    walk = ", ".join(f".{p}(n_{p})" for p in inputs)
    tab = ", ".join(f".{p}(in_{p})" for p in inputs)
    lines.append(f"  {cell} dut_walk ({walk}, .CLK(clk), .Q(q_walk));")
    lines.append(f"  {cell} dut_table ({tab}, .CLK(clk_t), .Q(q_tab));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def predict(cell: str, inputs: Sequence[str], liberty: Path, folder: Path,
            points: Sequence[tuple[float, float]], clk_slew: float, data_slew: float,
            constraint_load: float, period: float, energy_clk_slew: float,
            energy_load: float) -> Predictions:
    """Run OpenSTA once on the chain and read its JSON reports (SI units back)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain.v").write_text(_verilog(cell, inputs))
    ns, pf = 1e9, 1e12
    out = lambda name: (folder / name).resolve()
    tcl = [f"read_liberty {kit_liberty()}", f"read_liberty {Path(liberty).resolve()}",
           f"read_verilog {out('chain.v')}", "link_design chain",
           f"create_clock -name clk -period {period * ns:g} [get_ports clk]",
           f"create_clock -name clk_t -period {period * ns:g} [get_ports clk_t]",
           f"set_input_delay 0 -clock clk [get_ports dl_*]",
           f"set_input_delay {0.3 * period * ns:g} -clock clk_t [get_ports in_*]",
           f"set_input_transition {data_slew * ns:g} [get_ports in_*]",
           f"set_clock_transition {clk_slew * ns:g} [get_clocks clk_t]",
           "set_output_delay 0 -clock clk [get_ports q_walk]",
           "set_output_delay 0 -clock clk_t [get_ports q_tab]",
           f"set_load {constraint_load * pf:g} [get_ports q_tab]"]
    for k, (cs, load) in enumerate(points):
        tcl += [f"set_clock_transition {cs * ns:g} [get_clocks clk]",
                f"set_load {load * pf:g} [get_ports q_walk]"]
        for edge in ("rise", "fall"):
            tcl.append(f"report_checks -{edge}_to [get_ports q_walk] -format json "
                       f"> {out(f'delay_{k}_{edge}.json')}")
    for p in inputs:
        for kind, mm in (("setup", "max"), ("hold", "min")):
            for edge in ("rise", "fall"):
                tcl.append(f"report_checks -{edge}_to [get_pins dut_table/{p}] -path_delay {mm} "
                           f"-format json > {out(f'{kind}_{p}_{edge}.json')}")
    # power of dut_table alone: its clock with the energy figures' slew, inputs still
    tcl += [f"set_clock_transition {energy_clk_slew * ns:g} [get_clocks clk_t]",
            f"set_load {energy_load * pf:g} [get_ports q_tab]",
            "set_power_activity -input -activity 0 -duty 0",
            "set_power_activity -pins [get_pins dut_table/Q] -activity 0 -duty 0",
            f"report_power -instances [get_cells dut_table] -digits 9 -format json > {out('power_still.json')}",
            "set_power_activity -pins [get_pins dut_table/Q] -activity 1 -duty 0.5",
            f"report_power -instances [get_cells dut_table] -digits 9 -format json > {out('power_toggle.json')}",
            "puts ESTREL_STA_DONE"]
    (folder / "predict.tcl").write_text("\n".join(tcl) + "\n")
    proc = subprocess.run([tool("sta"), "-no_init", "-exit", "predict.tcl"], cwd=folder,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / "predict.log").write_text(log)
    bad = [l for l in log.splitlines() if re.search(r"\b(warning|error)\b", l, re.I)]
    if "ESTREL_STA_DONE" not in proc.stdout or bad:
        raise RuntimeError(f"OpenSTA on {liberty}: {bad[:3] or 'did not finish'}; see {folder}/predict.log")

    def check(name: str) -> dict:
        checks = json.loads((folder / name).read_text())["checks"]
        if len(checks) != 1:
            raise RuntimeError(f"{folder / name}: {len(checks)} paths, want 1")
        return checks[0]

    delay = {}
    for k, pt in enumerate(points):
        delay[pt] = {}
        for edge in ("rise", "fall"):
            c = check(f"delay_{k}_{edge}.json")
            # an ideal clock rising at 0: the path starts at Q with the arc's delay
            if c["startpoint"] != "dut_walk/Q" or c.get("source_clock_edge") != "rise":
                raise RuntimeError(f"unexpected clock-to-Q path {c['startpoint']} in {folder}")
            q = next(s for s in c["source_path"] if s["pin"] == "dut_walk/Q")
            delay[pt][edge] = (q["arrival"], q["slew"])
    constraint = {}
    for p in inputs:
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                constraint[(p, kind, edge)] = check(f"{kind}_{p}_{edge}.json")["margin"]

    def power(name: str) -> dict:
        return json.loads((folder / name).read_text())[0]

    still, toggle = power("power_still.json"), power("power_toggle.json")
    return Predictions(delay, constraint, still["internal"] * period,
                       (toggle["internal"] + toggle["switching"]) * period, period)
