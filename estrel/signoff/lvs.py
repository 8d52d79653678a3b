"""LVS with netgen and the kit setup file, judged from every circuit of netgen's JSON and report.

netgen exits 0 on a mismatch, and a changed W still prints "Circuits match uniquely"; in a
hierarchical run (the block: each cell type is compared as a subcircuit before the top) a
property error inside a cell is only a line "Netlists match uniquely with property errors." in
that cell's section and "The following cells had property errors:" at the end, after the final
"Circuits match uniquely.". So the verdict needs all of:

* every JSON entry (one per circuit pair netgen compared: device black boxes, each
  subcircuit, the top) has empty ``badnets`` (unmatched nets), ``badelements`` (unmatched
  devices) and ``properties`` (property errors), equal device counts per class, and equal
  pin lists without ``(no matching pin)``; the reason names the circuit pair;
* the JSON has an entry for the top cell pair;
* the report says ``Circuits match uniquely.``, never ``Netlists do not match``, and none of
  ``Property errors were found.``, ``match uniquely with property errors`` or ``The following
  cells had property errors`` (reason ``property errors``, and the cells it names).

Schematic netlist form (checked on the kit dfxtp_1 against its Magic extraction)
-------------------------------------------------------------------------------
Devices as subcircuit calls with the full kit model name and W/L as bare numbers in um::

    XI656 net79 M1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

``w=0.42u l=0.15u`` or ``w=4.2e-07 l=1.5e-07`` still "match uniquely" but with property
errors (netgen compares 0.42 against 4.2e-07); ``M...`` lines with bare CDL model names
(``nfet_01v8``) do not match at all.  :func:`cdl_to_spice` converts kit-style CDL.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import netgen_setup
from ..run import ToolError, run


@dataclass(frozen=True)
class LvsResult:
    match: bool
    layout_top: str
    schematic_top: str
    reasons: list[str] = field(default_factory=list)  # why it does not match (empty if match)
    layout_pins: list[str] = field(default_factory=list)
    schematic_pins: list[str] = field(default_factory=list)
    devices: int = 0             # devices in the layout top cell
    report: Path | None = None   # netgen comp.out
    json: Path | None = None
    circuits: tuple[str, ...] = ()   # every circuit pair netgen compared (JSON entries), in order

    def summary(self) -> str:
        if self.match:
            return f"LVS {self.layout_top}: match ({self.devices} devices, {len(self.circuits)} circuit pairs)"
        return f"LVS {self.layout_top}: MISMATCH: " + "; ".join(self.reasons)


def _is_entry_list(entries) -> bool:
    """The shape netgen's JSON has: a list of circuit pairs, each an object."""
    return isinstance(entries, list) and all(isinstance(e, dict) for e in entries)


def _top_entry(entries: list[dict], layout_top: str, schematic_top: str) -> dict | None:
    for e in entries:
        if e.get("name") == [layout_top, schematic_top]:
            return e
    return None


def _pair_name(entry: dict, index: int) -> str:
    """"cell" (or "layout vs schematic" when the names differ); netgen's device black boxes
    carry no name in the JSON: "circuit pair <index>"."""
    name = entry.get("name")
    if not name:
        return f"circuit pair {index}"
    return name[0] if name[0] == name[1] else f"{name[0]} vs {name[1]}"


def _property_error(err) -> str:
    """One netgen JSON property error, [[device, [[prop, value]..]], [device, [[prop, value]..]]],
    as "device: prop value vs device: prop value"."""
    try:
        return " vs ".join(f"{dev}: " + ", ".join(f"{k} {v}" for k, v in props) for dev, props in err)
    except (TypeError, ValueError):
        return str(err)


# What every entry of netgen's JSON holds, and what an entry of a named circuit pair holds
# besides (netgen 1.5: a device black box has only its pins); "properties" appears only when
# there are property errors.  An entry without them is a JSON netgen did not write whole.
ENTRY_KEYS = ("pins",)
NAMED_ENTRY_KEYS = ("name", "pins", "devices", "nets", "badnets", "badelements")


def _entry_reasons(entry: dict, name: str) -> list[str]:
    """Why one circuit pair of netgen's JSON does not match (empty if it does)."""
    lacking = [k for k in (NAMED_ENTRY_KEYS if "name" in entry else ENTRY_KEYS) if k not in entry]
    if lacking:
        return [f"{name}: netgen JSON entry without {', '.join(lacking)}"]
    out = []
    if entry.get("badnets"):
        out.append(f"{name}: {len(entry['badnets'])} unmatched nets (badnets)")
    if entry.get("badelements"):
        out.append(f"{name}: {len(entry['badelements'])} unmatched devices (badelements)")
    if entry.get("properties"):
        errs = entry["properties"]
        out.append(f"{name}: {len(errs)} property errors: " + "; ".join(_property_error(e) for e in errs[:5])
                   + (" ..." if len(errs) > 5 else ""))
    pins = entry.get("pins") or [[], []]
    lay, sch = list(pins[0]), list(pins[1]) if len(pins) > 1 else []
    if lay != sch or any("no matching pin" in p for p in lay + sch):
        out.append(f"{name}: pins differ: layout {lay} vs schematic {sch}")
    devices = entry.get("devices")
    if devices:
        counts = [dict((c, n) for c, n in side) for side in devices]
        if len(counts) != 2 or counts[0] != counts[1]:
            out.append(f"{name}: device counts differ: layout {counts[0]} vs schematic "
                       f"{counts[1] if len(counts) > 1 else {}}")
    return out


def _report_reasons(text: str) -> list[str]:
    """Why netgen's report text (comp.out + stdout) does not show a match."""
    out = []
    if "Circuits match uniquely." not in text:
        out.append("no 'Circuits match uniquely.'")
    if "Netlists do not match" in text:
        out.append("a circuit pair: 'Netlists do not match'")
    if ("Property errors were found." in text or "with property errors" in text
            or "had property errors" in text):
        out.append("property errors")
        m = re.search(r"The following cells had property errors:\n((?:[ \t]+\S+.*\n?)+)", text)
        if m:
            out.append("property errors in " + ", ".join(m.group(1).split()))
    return out


def netgen_lvs(layout_spice: Path, layout_top: str, schematic_spice: Path, schematic_top: str,
               workdir: Path) -> LvsResult:
    """Compare `layout_top` in `layout_spice` against `schematic_top` in `schematic_spice`;
    every circuit pair netgen compares (subcircuits included) must match."""
    setup = netgen_setup()  # kit first: an unknown kit says nokit
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    lay, sch = Path(layout_spice).resolve(), Path(schematic_spice).resolve()
    for p in (lay, sch):
        if not p.is_file():
            raise FileNotFoundError(p)
    comp = workdir / "comp.out"
    js = workdir / "comp.json"
    comp.unlink(missing_ok=True)
    js.unlink(missing_ok=True)
    proc = run(["netgen", "-batch", "lvs", f"{lay} {layout_top}", f"{sch} {schematic_top}",
                setup, comp, "-json"], workdir, "netgen.log", check=False, stdin="")
    if not comp.is_file() or not js.is_file():
        raise ToolError(f"netgen wrote no report/JSON; see {workdir / 'netgen.log'}")
    try:
        entries = json.loads(js.read_text())
    except json.JSONDecodeError as exc:       # a JSON cut short: netgen did not finish it
        raise ToolError(f"netgen JSON {js} does not parse ({exc}); see {workdir / 'netgen.log'}") \
            from exc
    if not _is_entry_list(entries):            # parsed, but not what netgen writes
        raise ToolError(f"netgen JSON {js} does not parse (not a list of circuit pairs); "
                        f"see {workdir / 'netgen.log'}")
    reasons = lvs_reasons(entries, comp.read_text() + proc.stdout, layout_top, schematic_top)
    top = _top_entry(entries, layout_top, schematic_top) or {}
    pins = top.get("pins") or [[], []]
    devices = sum(n for _, n in (top.get("devices") or [[]])[0])
    return LvsResult(not reasons, layout_top, schematic_top, reasons, list(pins[0]), list(pins[1]),
                     devices, comp, js, tuple(_pair_name(e, k) for k, e in enumerate(entries)))


def lvs_reasons(entries: list[dict], report_text: str, layout_top: str, schematic_top: str) -> list[str]:
    """Why an LVS run does not match (empty: it matches), from netgen's JSON ``entries`` (every
    circuit pair) and its report text (comp.out and stdout)."""
    # the shape, checked once: every helper below takes a list of dicts
    if not _is_entry_list(entries):
        return ["netgen JSON is not a list of circuit pairs (objects)"]
    reasons: list[str] = []
    for k, e in enumerate(entries):
        reasons += _entry_reasons(e, _pair_name(e, k))
    if _top_entry(entries, layout_top, schematic_top) is None:
        reasons.append(f"no JSON entry for {layout_top} vs {schematic_top} (cell missing?)")
    return reasons + _report_reasons(report_text)


def cdl_to_spice(cdl: Path, cell: str, out: Path, prefix: str = "sky130_fd_pr__") -> Path:
    """Write `cell` of a kit-style CDL as a netgen-ready SPICE subckt.

    ``Mname d g s b model w=.. l=.. ...`` becomes ``Xname d g s b <prefix>model w=.. l=..``
    (W/L kept in um, other instance parameters dropped; ``m``/``mult`` > 1 kept as ``m``).
    """
    text = Path(cdl).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ToolError(f"{cdl} has no subckt {cell}")
    lines = re.sub(r"\n\+", " ", m.group(0)).splitlines()
    res = []
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        if line[0] in "Mm":
            tok = line.split()
            name, d, g, s, b, model = tok[:6]
            props = dict(p.split("=", 1) for p in tok[6:] if "=" in p)
            if not model.startswith(prefix):
                model = prefix + model
            mult = int(float(props.get("m", 1))) * int(float(props.get("mult", 1)))
            extra = f" m={mult}" if mult != 1 else ""
            res.append(f"X{name[1:]} {d} {g} {s} {b} {model} w={props['w']} l={props['l']}{extra}")
        else:
            res.append(line)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("* converted from " + str(cdl) + "\n" + "\n".join(res) + "\n")
    return out
