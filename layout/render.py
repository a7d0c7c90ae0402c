"""A small PNG of a block's layout, in the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

KIT_TECH = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--width", type=int, default=480)
    arguments = parser.parse_args(argv)
    properties = KIT_TECH / "sg13g2.lyp"
    if not arguments.gds.is_file() or not properties.is_file():
        print(f"render: missing {arguments.gds if not arguments.gds.is_file() else properties}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = max(int(arguments.width * box.height() / box.width()), 1)
    view.resize(arguments.width, height)
    view.zoom_box(box)
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.out), arguments.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
