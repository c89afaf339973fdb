# Layout plot

import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers and their colours, bottom to top
STYLE = [
    ((64, 18), 0x808080, 9),   # deep n-well
    ((64, 20), 0x40a040, 9),   # n-well
    ((65, 20), 0x20c020, 2),   # diffusion
    ((65, 44), 0x20c0c0, 2),   # tap
    ((66, 20), 0xd02020, 2),   # poly
    ((67, 20), 0xa060ff, 5),   # li
    ((68, 20), 0x2060ff, 5),   # met1
    ((69, 20), 0xe08000, 5),   # met2
    ((70, 20), 0x00a0a0, 7),   # met3
    ((89, 44), 0x804000, 1),   # capm
    ((71, 20), 0xc000c0, 7),   # met4
]


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py LAYOUT.gds OUTPUT.png")
    source, target = sys.argv[1:]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.3")
    view.load_layout(source, False)
    view.clear_layers()

    # one layer entry each, with its colour and stipple
    for (layer, datatype), colour, stipple in STYLE:
        entry = lay.LayerPropertiesNode()
        entry.source = f"{layer}/{datatype}@1"
        entry.fill_color = colour
        entry.frame_color = colour
        entry.dither_pattern = stipple
        view.insert_layer(view.end_layers(), entry)
    label = lay.LayerPropertiesNode()
    label.source = "69/5@1"
    label.fill_color = 0x000000
    label.frame_color = 0x000000
    view.insert_layer(view.end_layers(), label)

    view.max_hier()
    view.zoom_fit()
    print(f"writing {target}")
    view.save_image_with_options(target, 1400, 640, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
