"""Netlist extraction with Magic: an LVS netlist, or a simulation netlist with parasitics.

Pin convention (read off the kit: sky130_fd_sc_hd GDS and .mag, e.g. dfxtp_1 and inv_1)
-----------------------------------------------------------------------------------------
Every pin is a GDS text (label) plus a pin shape on the matching pin layer; the text point
lies inside the pin shape.  The kit hd cells use:

=========  ===========================  ===================  ==============================
pin        pin shape (datatype 16)      text (label)         where the kit puts it
=========  ===========================  ===================  ==============================
signals    li1 pin 67/16                li1 label 67/5       on the li1 shape of the net
VPWR/VGND  met1 pin 68/16               met1 label 68/5      on the met1 rail (y=2.72 / y=0)
VPB        nwell pin 64/16              nwell label 64/5     0.17x0.17 box at (0.23, 2.72)
VNB        pwell pin 122/16             pwell label 64/59    0.17x0.17 box at (0.23, 0)
=========  ===========================  ===================  ==============================

The kit's dfxtp_1: texts ``VPB`` on 64/5 at (0.23, 2.72) over 64/16 box
(0.145, 2.635)-(0.315, 2.805); ``VNB`` on 64/59 at (0.23, 0) over 122/16 box
(0.145, -0.085)-(0.315, 0.085); ``VPWR``/``VGND`` on 68/5 at (0.23, 2.72)/(0.23, 0).
In the .mag these are ``flabel nwell ... VPB`` and ``flabel pwell ... VNB`` ports.
There is no drawn pwell in the GDS: Magic's GDS input makes pwell from p-tap/n-diff outside
nwell and from the 64/59 text and 122/16 box, so the VNB label becomes the substrate net.
A double-height cell repeats VPB (nwell label on the middle rail, y=2.72) and puts VNB on
both VGND rails (y=0 and y=5.44); equal texts on connected geometry are one pin.

To keep the port list complete even when VNB is only the substrate (or a pin shape is
missing), every label of the top cell is made a port (Magic ``port makeall``) before
extraction, and :func:`extract` checks afterwards that every label text of the GDS top
cell is a port of the extracted subckt and that no device sits on an unlabelled
substrate (``VSUBS``).  The layout generator should therefore label pins only.

Probe labels (named internal nodes)
-----------------------------------
Magic names an unlabelled net after a point of it (``a_291_957#``), which moves whenever the
layout does.  Simulation checks that watch an inner node (``v(xdut.y)``) and netlist damage
that looks for a device by its nets need stable names, so :func:`extract` can place extra
*plain* labels (``probes``: name -> (x_um, y_um, GDS layer name)) after ``port makeall``:
they name their net in the netlist but are no ports, so the subckt's port list and LVS
against the CDL stay as they were.  In the Magic script (measured on Magic 8.3.629 with the
kit rc): ``units microns`` then ``box values 1.455um 4.785um 1.455um 4.785um`` puts a
zero-size box on the point (the ``um`` suffix makes the value independent of Magic's
internal grid, which after ``gds read`` is 0.005 um = half a lambda here; a value off that
grid is rounded silently, so the box is read back and compared), and
``label Y center locali`` attaches the text to the li1 paint there.  A label on no paint of
its layer is moved "to space" by Magic and names nothing, so each point is first checked
against the GDS (the top cell's own shapes, which is what Magic attaches labels to) and
afterwards the .ext file is read: a probe that shares its net with a pin or with another
probe loses its name to it (``equiv "Q" "QPROBE"``), which is refused as well.
"""
from __future__ import annotations

import re
from pathlib import Path
from typing import Mapping

from ..run import ToolError
from ._magic import gds_read_lines, load_top_lines, run_magic, tagged

# Text layers whose texts are pins (label datatype 5, pin datatype 16, pwell label 64/59).
PIN_TEXT_LAYERS = {(67, 5), (68, 5), (64, 5), (64, 59), (67, 16), (68, 16), (64, 16), (122, 16),
                   (69, 5), (69, 16)}


class ExtractError(ToolError):
    pass


# GDS drawing layers a probe may sit on (estrel.tech.technology.GDS names) -> Magic's paint
# type in the kit tech file (``tech layers li1`` answers ``locali``).
PROBE_LAYERS = {"li1": "locali", "met1": "metal1"}
# A probe name is a plain SPICE node name: ngspice reads it as v(xdut.<name>), and it can
# never be mistaken for Magic's generated names (a_<x>_<y>#) or hierarchical ones.
PROBE_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
# Probe: (x_um, y_um, GDS layer name) in the top cell's coordinates.
Probe = tuple[float, float, str]


def pin_texts(ly, cell):
    """(layer index, text) of every text of ``cell`` (a klayout Cell of the Layout ``ly``, its
    own shapes only) on the pin/label layers (PIN_TEXT_LAYERS)."""
    import klayout.db as db

    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if (info.layer, info.datatype) in PIN_TEXT_LAYERS:
            for s in cell.shapes(li).each(db.Shapes.STexts):
                yield li, s.text


def gds_pin_names(gds: Path, top: str) -> set[str]:
    """Label texts of `top` (own shapes only) on the pin/label layers."""
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ExtractError(f"{gds} has no cell {top}")
    return {text.string for _, text in pin_texts(ly, cell)}


def subckt_ports(spice: Path, top: str) -> list[str]:
    """Port list of `.subckt top` in a SPICE file (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", Path(spice).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ExtractError(f"{spice} has no .subckt {top}")
    return [p for p in m.group(1).split() if "=" not in p]


def netlist_nodes(spice: Path, top: str) -> set[str]:
    """Nets that device and parasitic cards of `.subckt top` connect (continuation lines
    joined): the terminals of X/M cards (all tokens but the name, the model and k=v
    parameters) and the two ends of C/R cards."""
    text = re.sub(r"\n\+", " ", Path(spice).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ExtractError(f"{spice} has no .subckt {top}")
    nodes: set[str] = set()
    for line in m.group(0).splitlines()[1:]:
        tok = [t for t in line.split("*", 1)[0].split() if "=" not in t]
        if not tok:
            continue
        kind = tok[0][0].upper()
        if kind in "XM" and len(tok) >= 3:
            nodes.update(tok[1:-1])
        elif kind in "CR" and len(tok) >= 3:
            nodes.update(tok[1:3])
    return nodes


def _check_probe_points(gds: Path, top: str, probes: Mapping[str, Probe]) -> None:
    """Refuse a probe whose name is not a plain node name or clashes with a pin label, or
    whose point lies on no shape of its layer in the top cell (Magic would move the label
    to space, and a moved layout would probe nothing or the wrong net)."""
    import klayout.db as db

    from estrel.tech.technology import GDS

    pins = {p.upper() for p in gds_pin_names(gds, top)}
    seen: dict[str, str] = {}
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    for name, (x, y, layer) in probes.items():
        if not PROBE_NAME.match(name):
            raise ExtractError(f"probe {name!r}: not a plain node name ({PROBE_NAME.pattern})")
        if name.upper() in pins:
            raise ExtractError(f"probe {name}: {top} already has a pin label {name}")
        if name.upper() in seen:   # ngspice folds case: xdut.y and xdut.Y are one name
            raise ExtractError(f"probes {seen[name.upper()]} and {name} differ only in case")
        seen[name.upper()] = name
        if layer not in PROBE_LAYERS:
            raise ExtractError(f"probe {name}: layer {layer!r} is not one of "
                               f"{sorted(PROBE_LAYERS)}")
        shapes = db.Region(cell.shapes(ly.layer(*GDS[layer]))).merged()
        pt = db.DPoint(x, y).to_itype(ly.dbu)
        # strictly inside: a point on an edge would leave Magic to pick a side
        probe_box = db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
        if shapes.is_empty() or not (probe_box - shapes).is_empty():
            raise ExtractError(f"probe {name}: ({x:g}, {y:g}) lies on no {layer} shape of {top} "
                               f"in {gds}")


def _probe_lines(probes: Mapping[str, Probe]) -> list[str]:
    """Tcl placing each probe as a plain label (run after ``port makeall``: no port)."""
    lines = ["units microns"]
    for name, (x, y, layer) in probes.items():
        lines += [
            f"box values {x:.6f}um {y:.6f}um {x:.6f}um {y:.6f}um",
            # read back: Magic rounds a point off its internal grid without a word
            f"puts \"ESTREL_PROBE {name} [box values]\"",
            f"label {name} center {PROBE_LAYERS[layer]}",
        ]
    return lines + ["units default"]


def _ext_groups(ext: Path) -> tuple[list[set[str]], set[str]]:
    """Net name groups of a Magic .ext file (``node`` names joined by ``equiv``) and the
    port names."""
    parent: dict[str, str] = {}

    def find(a: str) -> str:
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    ports: set[str] = set()
    for line in Path(ext).read_text().splitlines():
        names = re.findall(r'"([^"]*)"', line)
        if line.startswith("node ") and names:
            find(names[0])
        elif line.startswith("equiv ") and len(names) == 2:
            parent[find(names[0])] = find(names[1])
        elif line.startswith("port ") and names:
            ports.add(names[0])
            find(names[0])
    groups: dict[str, set[str]] = {}
    for a in list(parent):
        groups.setdefault(find(a), set()).add(a)
    return list(groups.values()), ports


def _check_probes_extracted(probes: Mapping[str, Probe], top: str, stdout: str, ext: Path,
                            out: Path, log: Path) -> None:
    """Each probe sits where it was asked to, names a net of its own, and that net is a
    node of the netlist under the probe's name."""
    at = {}
    for payload in tagged(stdout, "PROBE"):
        name, *vals = payload.split()
        at[name] = tuple(float(v) for v in vals[:2])
    for name, (x, y, layer) in probes.items():
        got = at.get(name)
        if got is None or abs(got[0] - x) > 1e-5 or abs(got[1] - y) > 1e-5:
            raise ExtractError(f"probe {name}: asked for ({x:g}, {y:g}), Magic placed it at "
                               f"{got} (off Magic's grid?); see {log}")
        if re.search(rf'^Moving label "{re.escape(name)}" .* to space', stdout, re.M):
            raise ExtractError(f"probe {name}: Magic found no {layer} at ({x:g}, {y:g}); see {log}")
    groups, ports = _ext_groups(ext)
    for name, (x, y, layer) in probes.items():
        group = next((g for g in groups if name in g), None)
        if group is None:
            raise ExtractError(f"probe {name}: no net of that name in {ext}")
        pins = sorted(group & ports)
        if pins:
            raise ExtractError(f"probe {name} at ({x:g}, {y:g}) lies on pin net {pins[0]}")
        others = sorted(group & set(probes) - {name})
        if others:
            raise ExtractError(f"probes {name} and {others[0]} lie on one net")
    nodes = netlist_nodes(out, top)
    missing = sorted(set(probes) - nodes)
    if missing:
        raise ExtractError(f"extract {top}: probes {missing} are no nodes of {out}")


def extract(gds: Path, top: str, workdir: Path, parasitics: bool,
            probes: Mapping[str, Probe] | None = None) -> Path:
    """Extract `top` from `gds` with Magic; return the SPICE netlist path.

    parasitics=False: LVS netlist ``<top>.lvs.spice`` (``ext2spice lvs``: devices only,
    no parasitics, for netgen).
    parasitics=True: simulation netlist ``<top>.sim.spice`` with all node capacitances and
    coupling capacitors (``ext2spice cthresh 0; ext2spice rthresh 0``, not lvs mode).
    Device W/L/AD/PD come out in um (the kit models carry ``.option scale=1.0u``).

    probes: name -> (x_um, y_um, layer) with layer "li1" or "met1": a plain label placed
    on that point names its internal net in the netlist (see the module notes).  Refused
    with ExtractError: a point on no shape of its layer, a probe on a pin net, two probes
    on one net, a name that is a pin or not a plain node name.
    """
    gds = Path(gds).resolve()
    workdir = Path(workdir).resolve()
    probes = dict(probes or {})
    kind = "sim" if parasitics else "lvs"
    out = workdir / f"{top}.{kind}.spice"
    out.unlink(missing_ok=True)
    opts = (["ext2spice cthresh 0", "ext2spice rthresh 0"] if parasitics else ["ext2spice lvs"])
    opts.append("ext2spice subcircuit top on")  # a .subckt with ports even outside lvs mode
    read_gds = gds_read_lines(gds)   # kit first: an unknown kit says nokit
    if probes:
        _check_probe_points(gds, top, probes)
        (workdir / f"{top}.ext").unlink(missing_ok=True)  # read back below: never a stale one
    script = "\n".join([
        *read_gds,
        *load_top_lines(top),
        "port makeall",
        *(_probe_lines(probes) if probes else []),
        f"extract path {{{workdir}}}",
        "extract do local",
        # LVS needs devices and connectivity only; skipping capacitance is 15x faster on a
        # block and gives the same netlist.
        *([] if parasitics else ["extract no all"]),
        "extract all",
        *opts,
        f"ext2spice -o {{{out}}}",
        "puts ESTREL_DONE",
    ])
    proc = run_magic(script, workdir, f"extract_{kind}")
    log = workdir / f"extract_{kind}.log"
    if tagged(proc.stdout, "ERROR"):
        raise ExtractError(f"extract: {gds} has no cell {top}; see {log}")
    if not out.is_file():
        raise ExtractError(f"extract: Magic wrote no {out.name}; see {log}")
    if probes:
        _check_probes_extracted(probes, top, proc.stdout, workdir / f"{top}.ext", out, log)
    ports = subckt_ports(out, top)
    missing = sorted(gds_pin_names(gds, top) - set(ports))
    if missing:
        raise ExtractError(f"extract {top}: labels {missing} are not ports of the netlist {out}")
    body = out.read_text()
    if "VSUBS" not in ports and re.search(r"\bVSUBS\b", body):
        raise ExtractError(f"extract {top}: devices on an unlabelled substrate (VSUBS) in {out}; "
                           "label VNB on 64/59 with a 122/16 pin box")
    return out
