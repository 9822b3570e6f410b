import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# routing metals above M1 and the die outline; M1 and the device layers only grey the picture out at this scale
SHOWN = {(20, 0), (30, 0), (40, 0), (50, 0), (60, 0), (70, 0), (235, 5)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="run folder of the flow bench")
    parser.add_argument("output", type=Path)
    parser.add_argument("--size", type=int, default=900, help="image width and height in pixels")
    args = parser.parse_args()

    gds = args.run / "results" / "asap7" / "ctrl" / "base" / "6_final.gds"
    properties = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (gds, properties):
        if not path.is_file():
            sys.exit(f"plot_layout: missing {path}")

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()
    view.max_hier()
    view.zoom_fit()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.output), args.size, args.size)
    print(f"{args.output}: {gds}")


if __name__ == "__main__":
    main()
