"""A cell's interface order, and an LVS that depends on it.

netgen matches a top cell's pins by name, so a CDL with two ports swapped in its ``.subckt``
line still passes the cell's own LVS, while every netlist that instantiates the cell by
position (``X1 n1 n2 ... cell``: a harness, the block written as SPICE) is miswired.  Two
checks close the gap:

* port order (:func:`port_order_reasons`): the CDL's ``.subckt`` order equals the Verilog
  module's port order with ``USE_POWER_PINS`` defined (read by yosys): that is the
  interface order.  It catches a swap in either view, whichever two ports.
* harness LVS (:func:`harness_lvs`): the cell placed between kit taps with its pin texts
  copied into the harness top (:func:`estrel.signoff.harness.between_taps`), extracted by
  Magic (:func:`extract_harness`: once per cell, whatever the order or CDL judged against
  it), against a wrapper netlist that includes the CDL and instantiates the cell by
  position in the interface order.  netgen first pairs the two subcircuits of the cell
  (their pins by name, whatever the order), then compares the harness tops, where the cell
  is one device whose pins are not interchangeable: a net the wrapper hands to the wrong
  position lands on another pin of the cell than in the layout, and the tops' pins no longer
  pair by name.  So a swap is caught even between inputs the function treats alike (A and B
  of a majority).  The taps tie VPB to VPWR and VNB to VGND, and so does the wrapper
  (``TIES``): a swap within one such pair changes nothing the harness can show and is left
  to the port order.

:func:`interface_lvs` is both: one verdict, the reasons of each.
"""
from __future__ import annotations

import dataclasses
import json
from dataclasses import dataclass
from pathlib import Path

from ..run import ToolError, run
from .extract import extract, subckt_ports
from .harness import between_taps
from .lvs import LvsResult, netgen_lvs

# Supplies the kit taps join to a rail in the harness: the wrapper joins them the same way.
TIES = {"VPB": "VPWR", "VNB": "VGND"}


def verilog_ports(verilog: Path, module: str, workdir: Path) -> list[str]:
    """Ports of ``module`` in a Verilog file, in their order, with ``USE_POWER_PINS`` defined
    (read by yosys, the module as a black box; its JSON lists a module's ports in the order
    of the module's port list, tried on headers whose order is not alphabetical)."""
    workdir = Path(workdir).resolve()
    out = workdir / f"{module}.ports.json"
    out.unlink(missing_ok=True)
    run(["yosys", "-q", "-p", f"read_verilog -DUSE_POWER_PINS -lib {Path(verilog).resolve()}; "
         f"write_json {out}"], workdir, f"{module}.ports.log")
    modules = json.loads(out.read_text()).get("modules", {})
    if module not in modules:
        raise ToolError(f"{verilog} has no module {module} (yosys read {sorted(modules)})")
    ports = list(modules[module].get("ports", {}))
    if not ports:
        raise ToolError(f"module {module} of {verilog} has no ports")
    return ports


def port_order_reasons(cdl: Path, cell: str, order: list[str]) -> list[str]:
    """Why the CDL's ``.subckt`` port order is not the interface order ``order`` (the
    Verilog module's, :func:`verilog_ports`); empty: it is."""
    sch = subckt_ports(cdl, cell)
    if sch == list(order):
        return []
    return [f"{cell}: port order of the CDL .subckt {sch} is not the Verilog module's {list(order)}"]


def _tied(order: list[str]) -> list[str]:
    """The harness's nets for the ports in ``order``: supplies tied as the taps tie them,
    each net once, in order."""
    return list(dict.fromkeys(TIES.get(p, p) for p in order))


def wrapper_netlist(cdl: Path, cell: str, order: list[str], top: str, out: Path) -> Path:
    """A SPICE netlist whose subckt ``top`` includes ``cdl`` and instantiates ``cell`` by
    position: the i-th terminal of the call is the net of the i-th port of ``order``
    (supplies tied as in the harness, ``TIES``)."""
    if len(set(order)) != len(order):
        raise ValueError(f"{cell}: interface order {order} names a port twice")
    conn = [TIES.get(p, p) for p in order]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {top}: {cell} called by position in its interface order (generated)\n"
                   f".include {Path(cdl).resolve()}\n"
                   f".subckt {top} {' '.join(_tied(order))}\n"
                   f"X{cell} {' '.join(conn)} {cell}\n"
                   f".ends {top}\n")
    return out


@dataclass(frozen=True)
class ExtractedHarness:
    """The cell between kit taps, its pin texts in the harness top, extracted by Magic."""
    spice: Path   # Magic's LVS netlist of the harness
    top: str      # the harness top cell
    cell: str     # the cell under test


def extract_harness(gds: Path, cell: str, ports: list[str], workdir: Path) -> ExtractedHarness:
    """``cell`` of ``gds`` between kit taps, the texts of ``ports`` (any order: only which
    pins the harness top has depends on them) copied into the harness top, extracted by
    Magic for LVS in ``workdir``."""
    workdir = Path(workdir).resolve()
    h = between_taps(gds, cell, workdir / f"{cell}__between_taps.gds", pins=tuple(_tied(ports)))
    return ExtractedHarness(extract(h.gds, h.top, workdir, parasitics=False), h.top, cell)


def harness_lvs(harness: ExtractedHarness, cdl: Path, order: list[str],
                workdir: Path) -> LvsResult:
    """LVS of the extracted harness against the wrapper that calls the CDL by position in
    ``order`` (see the module notes), netgen's files in ``workdir``."""
    workdir = Path(workdir).resolve()
    sch = wrapper_netlist(cdl, harness.cell, order, harness.top,
                          workdir / f"{harness.top}.wrapper.spice")
    return netgen_lvs(harness.spice, harness.top, sch, harness.top, workdir)


def interface_lvs(harness: ExtractedHarness, cdl: Path, order: list[str],
                  workdir: Path) -> LvsResult:
    """The port order of ``cdl`` against ``order`` (the Verilog module's,
    :func:`verilog_ports`), and the harness LVS with ``order`` as the interface order: it
    matches only if both hold; the reasons name each failure (the order's first)."""
    lvs = harness_lvs(harness, cdl, order, workdir)
    reasons = port_order_reasons(cdl, harness.cell, order) + lvs.reasons
    return dataclasses.replace(lvs, match=not reasons, reasons=reasons)
