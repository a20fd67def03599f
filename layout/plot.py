# Picture of a drawn cell
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 800

# drawn layers, bottom up, with fill colour and stipple
STYLE = [
    ((64, 18), 0x808080, 1, "dnwell"),
    ((64, 20), 0x9a9a40, 1, "nwell"),
    ((65, 44), 0x3f7f3f, 0, "tap"),
    ((65, 20), 0x00b000, 0, "diff"),
    ((66, 20), 0xd03030, 0, "poly"),
    ((67, 20), 0xb060ff, 2, "li"),
    ((68, 20), 0x3070ff, 3, "met1"),
    ((69, 20), 0xff60c0, 4, "met2"),
    ((66, 44), 0x101010, 0, "licon"),
    ((67, 44), 0x202060, 0, "mcon"),
    ((68, 44), 0x602020, 0, "via"),
]


def plot(gds, png):
    if not Path(gds).is_file():
        sys.exit(f"plot.py: no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    present = {(info.layer, info.datatype) for info in layout.layer_infos()}

    for (layer, datatype), colour, stipple, name in STYLE:
        if (layer, datatype) not in present:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = stipple != 0
        view.insert_layer(view.end_layers(), props)
    for layer, texttype in ((68, 5), (69, 5)):
        if (layer, texttype) in present:
            props = lay.LayerPropertiesNode()
            props.source = f"{layer}/{texttype}@{index + 1}"
            props.frame_color = 0x000000
            view.insert_layer(view.end_layers(), props)

    view.max_hier()
    box = view.cellview(index).cell.dbbox().enlarged(0.5, 0.5)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 1, 1, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py IN.gds OUT.png")
    plot(sys.argv[1], sys.argv[2])
