# ----------------------------------------------------------------------------------------------------
# png.py  Layout plot of a GDS with the kit's layer colours
# ----------------------------------------------------------------------------------------------------
# $PYTHON_EXE layout/png.py LAYOUT.gds OUT.png [WIDTH]
import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: png.py LAYOUT.gds OUT.png [WIDTH]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 900
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(lyp):
        raise SystemExit(f"png: the kit's layer properties are missing ({lyp})")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(lyp)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = max(1, int(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    print(f"png: {png} ({width} x {height})")


if __name__ == "__main__":
    main()
