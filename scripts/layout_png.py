#!/usr/bin/env python3
# layout_png.py: render the whole top cell of a GDS to a small PNG.
#
#   python3 scripts/layout_png.py IN.gds OUT.png [WIDTH]
#
# Needs the klayout Python module (klayout.lay.LayoutView); $PYTHON_EXE has it.
# Every layer is shown with KLayout's default colours and stipples.
import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: layout_png.py IN.gds OUT.png [WIDTH]", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 800

    print(f"reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()

    cell = view.active_cellview().cell
    box = cell.dbbox()
    print(f"top cell {cell.name}: {box.width():.2f} x {box.height():.2f} um, "
          f"{len(list(view.each_layer()))} layers")

    height = max(1, round(width * box.height() / max(box.width(), 1e-9)))
    height = min(height, 4 * width)
    print(f"drawing {width} x {height} px")
    view.save_image(png, width, height)
    print(f"wrote {png} ({os.path.getsize(png)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
