# Generates doc/core_layout.png and doc/clock_buffer_layout.png, small pictures of the drawn blocks, from build/gds
import sys

import klayout.lay as lay

# LAYERS SHOWN
# (layer, datatype, fill colour)
SHOWN = [
    (64, 20, 0xC8E6C9), (65, 20, 0x43A047), (65, 44, 0x8D6E63), (66, 20, 0xE53935),
    (86, 20, 0xFFB300), (67, 20, 0x8E24AA), (68, 20, 0x1E88E5), (69, 20, 0xF06292),
    (70, 20, 0x00ACC1),
]
# picture size in pixels, about the aspect of each block
SIZES = {"core": (900, 420), "clock_buffer": (720, 664)}


def picture(block):
    source = f"build/gds/{block}.gds"
    target = f"doc/{block}_layout.png"
    view = lay.LayoutView()
    view.load_layout(source, False)
    view.clear_layers()
    for layer, datatype, colour in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer in (64, 65) else 5
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, *SIZES[block])
    print(f"wrote {target}")


def main(argv):
    blocks = argv[1:] or list(SIZES)
    unknown = [block for block in blocks if block not in SIZES]
    if unknown:
        print(f"usage: plot_layout.py [{' '.join(SIZES)}]; unknown: {' '.join(unknown)}",
              file=sys.stderr)
        return 2
    for block in blocks:
        picture(block)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
