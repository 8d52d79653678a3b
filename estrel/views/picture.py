"""Layout pictures for datasheets: a PNG of a cell drawn with the kit's layer colours."""
from __future__ import annotations

from pathlib import Path

from estrel.kit import tech_dir

# Layers shown, bottom to top, with (fill colour, frame colour, dither pattern index).
SHOWN = [
    ((64, 20), 0xd0e0ff, 0x4060c0, 1),    # nwell
    ((65, 20), 0x40c040, 0x208020, 0),    # diff
    ((66, 20), 0xe04040, 0xa00000, 0),    # poly
    ((66, 44), 0x202020, 0x000000, 0),    # licon1
    ((67, 20), 0xa060e0, 0x6020a0, 9),    # li1
    ((67, 44), 0x404040, 0x000000, 0),    # mcon
    ((68, 20), 0x60a0ff, 0x2040c0, 5),    # met1
    ((235, 4), 0xffffff, 0x000000, 1),    # prBoundary (frame only)
]
# Pin names: the label texts of li1 and met1, drawn over everything
LABELS = ((67, 5), (68, 5))


def layout_png(gds: Path, top: str, out: Path, width_px: int = 1200) -> Path:
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    view.set_config("text-font", "0")
    idx = view.load_layout(str(gds), True)
    view.clear_layers()
    for (l, d), fill, frame, dither in SHOWN:
        p = lay.LayerPropertiesNode()
        p.source = f"{l}/{d}@{idx + 1}"
        p.fill_color, p.frame_color = fill, frame
        p.dither_pattern = dither if (l, d) != (235, 4) else 1
        p.transparent = (l, d) == (235, 4)
        view.insert_layer(view.end_layers(), p)
    for l, d in LABELS:
        p = lay.LayerPropertiesNode()
        p.source = f"{l}/{d}@{idx + 1}"
        p.frame_color = p.fill_color = 0x000000
        view.insert_layer(view.end_layers(), p)
    ly = view.cellview(idx).layout()
    view.select_cell(ly.cell(top).cell_index(), idx)
    view.max_hier()
    box = ly.cell(top).dbbox()
    view.zoom_box(box.enlarged(0.3, 0.3))
    h = int(width_px * (box.height() + 0.6) / (box.width() + 0.6))
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width_px, h)
    return out
