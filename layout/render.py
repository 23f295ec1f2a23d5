#!/usr/bin/env python3
"""Layout pictures of the drawn core"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("bg_pnp_array", "bg_res", "bg_inpair")

# colours of the drawn layers, (layer, datatype): (fill, frame)
STYLE = {
    (64, 20): (0x9fd5ff, 0x3070b0),
    (65, 20): (0x60c060, 0x207020),
    (65, 44): (0xc0a060, 0x705020),
    (66, 20): (0xff6060, 0xa02020),
    (67, 20): (0xd080ff, 0x7030a0),
    (68, 20): (0x6080ff, 0x2040a0),
    (69, 20): (0xff80c0, 0xa03070),
    (70, 20): (0xffd040, 0xa08010),
    (86, 20): (0xffffff, 0x808080),
}
WIDTH = 640


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()

    # show only the layers that carry the design
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        key = (info.layer, info.datatype)
        if key not in STYLE:
            continue
        fill, frame = STYLE[key]
        node = lay.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@{index + 1}"
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = 5
        node.transparent = True
        view.insert_layer(view.end_layers(), node)

    # fit the top cell into a picture of fixed width
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(120, int(WIDTH * box.height() / box.width()))
    view.save_image(str(png), WIDTH, min(height, 900))
    print(f"render: {gds.name} -> {png}")


def main(argv):
    gds_dir = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "gds"
    out_dir = Path(argv[2]) if len(argv) > 2 else ROOT / "doc" / "figures"
    out_dir.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        gds = gds_dir / f"{cell}.gds"
        if not gds.is_file():
            print(f"render: {gds} not found, run make layout first", file=sys.stderr)
            return 1
        render(gds, out_dir / f"layout_{cell}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
