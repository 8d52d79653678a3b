"""LEF views, read off the cell's GDS with klayout.db.

Pins are the li1 pin shapes (67/16) labelled with the net name; VPWR/VGND are the met1
rails; VPB/VNB are the nwell and pwell pin shapes, as in the sky130_fd_sc_hd LEF. OBS
holds every other li1, mcon and met1 shape, so the router sees the cell exactly as drawn.
ANTENNAGATEAREA comes from the cell's circuit (sum of W*L of the gates on the pin).
"""
from __future__ import annotations

from pathlib import Path

from estrel.circuits.netlist import CellCircuit
from estrel.tech import template as T
from estrel.tech.technology import GDS

SIGNAL_DIRECTION = {"Q": "OUTPUT"}
SUPPLY = {"VPWR": ("met1", "POWER"), "VGND": ("met1", "GROUND"),
          "VPB": ("nwell", "POWER"), "VNB": ("pwell", "GROUND")}
# label layer -> (pin layer, LEF layer)
PIN_LAYERS = {
    "li1.label": ("li1.pin", "li1"),
    "met1.label": ("met1.pin", "met1"),
    "nwell.label": ("nwell", "nwell"),
    "pwell.label": ("pwell.pin", "pwell"),
}
OBS_LAYERS = (("li1", "li1"), ("mcon", "mcon"), ("met1", "met1"))


def _f(v: float) -> str:
    return f"{v:.6f}"


def _rects(region, dbu: float) -> list[tuple[float, float, float, float]]:
    """Manhattan region -> sorted non-overlapping rectangles in um."""
    import klayout.db as db
    out = []
    for poly in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        b = poly.bbox()
        if poly.num_points() != 4 or poly.area() != b.area():
            raise ValueError(f"non-rectangular piece {poly} in LEF geometry")
        out.append((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    return sorted(out)


def load_cell(gds: Path, top: str):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds} has no cell {top}")
    return ly, cell


def layer_region(ly, cell, layer: str):
    import klayout.db as db
    return db.Region(cell.begin_shapes_rec(ly.layer(*GDS[layer]))).merged()


def _pin_regions(ly, cell) -> dict[str, dict[str, object]]:
    """{net: {lef_layer: Region}}: for each label, the whole connected shape it marks.

    A li1/met1 pin is every polygon of that layer touching the labelled pin shape, so the
    LEF pin is the full li1 of the net inside the cell and OBS never abuts a pin.
    """
    import klayout.db as db
    top = cell.name
    pins: dict[str, dict[str, object]] = {}
    for lab_layer, (pin_layer, lef_layer) in PIN_LAYERS.items():
        markers = layer_region(ly, cell, pin_layer)
        drawn = markers if lef_layer in ("nwell", "pwell") else layer_region(ly, cell, lef_layer)
        for s in cell.each_shape(ly.layer(*GDS[lab_layer])):
            if not s.is_text():
                continue
            t = s.text
            spot = db.Region(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))
            marker = markers.interacting(spot)
            if marker.is_empty():
                raise ValueError(f"{top}: label {t.string} on {lab_layer} lies on no {pin_layer} shape")
            if lef_layer == "nwell":      # VPB: the whole nwell, as the kit LEFs
                hit = layer_region(ly, cell, "nwell")
            elif lef_layer == "pwell":
                hit = marker
            else:
                hit = drawn.interacting(marker)
            slot = pins.setdefault(t.string, {})
            slot[lef_layer] = (slot[lef_layer] + hit) if lef_layer in slot else hit
    return pins


def pin_shapes(gds: Path, top: str) -> dict[str, dict[str, list]]:
    """{net: {lef_layer: [rects]}} from the labelled pin shapes of the GDS."""
    ly, cell = load_cell(gds, top)
    return {net: {layer: _rects(reg, ly.dbu) for layer, reg in layers.items()}
            for net, layers in _pin_regions(ly, cell).items()}


def obstructions(gds: Path, top: str) -> dict[str, list]:
    """Every li1/mcon/met1 shape that is not part of a pin."""
    ly, cell = load_cell(gds, top)
    pins = _pin_regions(ly, cell)
    out = {}
    for gds_layer, lef_layer in OBS_LAYERS:
        reg = layer_region(ly, cell, gds_layer)
        for layers in pins.values():
            if lef_layer in layers:
                reg -= layers[lef_layer]
        out[lef_layer] = _rects(reg, ly.dbu)
    return out


def site_lef() -> str:
    return (f"SITE {T.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {T.SITE_WIDTH:.2f} BY {T.HEIGHT:.2f} ;\nEND {T.SITE_NAME}\n")


def header() -> str:
    return 'VERSION 5.7 ;\nNOWIREEXTENSIONATPIN ON ;\nDIVIDERCHAR "/" ;\nBUSBITCHARS "[]" ;\n'


def macro_lef(gds: Path, circuit: CellCircuit, width: float) -> str:
    top = circuit.name
    pins = pin_shapes(gds, top)
    missing = set(circuit.pins) - set(pins)
    if missing:
        raise ValueError(f"{top}: pins {sorted(missing)} have no labelled shape in {gds}")
    gate_area: dict[str, float] = {}
    for f in circuit.fets:
        gate_area[f.g] = gate_area.get(f.g, 0.0) + f.w * f.l
    lines = [f"MACRO {top}", "  CLASS CORE ;", f"  FOREIGN {top} ;", "  ORIGIN 0.000000 0.000000 ;",
             f"  SIZE {_f(width)} BY {_f(T.HEIGHT)} ;", "  SYMMETRY X Y ;", f"  SITE {T.SITE_NAME} ;"]
    for net in circuit.pins:
        lines.append(f"  PIN {net}")
        if net in SUPPLY:
            _, use = SUPPLY[net]
            lines.append("    DIRECTION INOUT ;")
            if net in ("VPWR", "VGND"):
                lines.append("    SHAPE ABUTMENT ;")
            lines.append(f"    USE {use} ;")
        else:
            if net in gate_area:
                lines.append(f"    ANTENNAGATEAREA {_f(gate_area[net])} ;")
            lines.append(f"    DIRECTION {SIGNAL_DIRECTION.get(net, 'INPUT')} ;")
            lines.append("    USE CLOCK ;" if net == "CLK" else "    USE SIGNAL ;")
        lines.append("    PORT")
        for layer, rects in sorted(pins[net].items()):
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        RECT {_f(a)} {_f(b)} {_f(c)} {_f(d)} ;" for a, b, c, d in rects]
        lines.append("    END")
        lines.append(f"  END {net}")
    lines.append("  OBS")
    for layer, rects in obstructions(gds, top).items():
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      RECT {_f(a)} {_f(b)} {_f(c)} {_f(d)} ;" for a, b, c, d in rects]
    lines.append("  END")
    lines.append(f"END {top}")
    return "\n".join(lines) + "\n"


def cell_lef(gds: Path, circuit: CellCircuit, width: float) -> str:
    """A stand-alone LEF of one cell: its SITE and its MACRO."""
    return header() + "\n" + site_lef() + "\n" + macro_lef(gds, circuit, width) + "\nEND LIBRARY\n"


def library_lef(macros: list[str]) -> str:
    """The library LEF: the SITE once and every MACRO."""
    return header() + "\n" + site_lef() + "\n" + "\n".join(macros) + "\nEND LIBRARY\n"
