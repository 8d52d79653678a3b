"""Reading the block's flat structural Verilog (Yosys or OpenROAD write_verilog): instances,
ports, and the SPICE form of the routed netlist for LVS."""
from __future__ import annotations

import re
from pathlib import Path

from ..run import ToolError


def _vname(tok: str) -> str:
    tok = tok.strip()
    if tok.startswith("\\"):
        tok = tok[1:].split()[0]
    return tok.replace(" ", "")


def _module(vfile: Path) -> tuple[str, str, str]:
    """(top name, port list text, body) of the first module of a structural Verilog file."""
    text = re.sub(r"//.*", "", Path(vfile).read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    m = re.search(r"module\s+(\S+)\s*\((.*?)\);", text, re.S)
    if not m:
        raise ToolError(f"{vfile}: no module")
    return m.group(1), m.group(2), text[m.end(): text.index("endmodule", m.end())]


def netlist_instances(vfile: Path) -> list[tuple[str, str, dict[str, str]]]:
    """(master, instance, {pin: net}) of every cell instance of a flat structural Verilog
    netlist (Yosys write_verilog or OpenROAD write_verilog)."""
    _, _, body = _module(vfile)
    out = []
    for cell, inst, conns in re.findall(r"^\s*(\S+)\s+(\\\S+\s|\S+)\s*\((.*?)\);", body, re.S | re.M):
        if cell in ("input", "output", "inout", "wire", "assign"):
            continue
        cmap = {p: _vname(n) for p, n in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]+)\s*\)", conns)}
        out.append((cell, _vname(inst), cmap))
    return out


def module_ports(vfile: Path) -> dict[str, str]:
    """{port bit: "input" / "output" / "inout"} of the first module of a structural Verilog
    file, in the order of its port list (a bus a[7:0] as a[7] ... a[0])."""
    _, header, body = _module(vfile)
    decl = {}
    for kind, rng, names in re.findall(r"\b(input|output|inout)\s*(\[\d+:\d+\])?\s*([^;]+);", body):
        for n in names.split(","):
            decl[_vname(n)] = (kind, rng)
    out = {}
    for n in (_vname(x) for x in header.split(",")):
        if n not in decl:
            raise ToolError(f"{vfile}: port {n} has no input/output/inout declaration")
        kind, rng = decl[n]
        if rng:
            hi, lo = map(int, rng[1:-1].split(":"))
            step = -1 if hi >= lo else 1
            out.update({f"{n}[{i}]": kind for i in range(hi, lo + step, step)})
        else:
            out[n] = kind
    return out


def verilog_to_spice(vfile: Path, ports: dict[str, list[str]]) -> str:
    """Flat structural Verilog (OpenROAD write_verilog -include_pwr_gnd) to a SPICE subckt."""
    top, _, body = _module(vfile)
    pins = list(module_ports(vfile))
    if re.search(r"\bassign\b", body):
        raise ToolError(f"{vfile}: assign statements are not supported in the LVS netlist")
    out = [f".SUBCKT {top} {' '.join(pins)}"]
    for cell, inst, cmap in netlist_instances(vfile):
        if cell not in ports:
            raise ToolError(f"no CDL subckt for {cell}")
        nodes = []
        for p in ports[cell]:
            if p not in cmap:
                raise ToolError(f"{inst}: pin {p} of {cell} unconnected")
            if re.fullmatch(r"\d+'[bh][01]", cmap[p]):
                raise ToolError(f"{inst}: constant on {p}")
            nodes.append(cmap[p])
        out.append(f"X{inst} {' '.join(nodes)} {cell}")
    out.append(".ENDS")
    return "\n".join(out) + "\n"
