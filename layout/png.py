"""Generates layout/CELL.png, a small picture of a drawn block, from build/layout/CELL.gds (KLayout).

Usage, from the project's root: $PYTHON_EXE layout/png.py CELL [WIDTH_PX]   (default 800 px wide)
Layers are drawn in the kit's own KLayout colours (sky130A.lyp under PDK_ROOT); the picture is for
the datasheet and the README, not for checking: DRC and LVS are signoff's.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: png.py CELL [WIDTH_PX]")
    cell = sys.argv[1]
    width = int(sys.argv[2]) if len(sys.argv) > 2 else 800
    gds = os.path.join(ROOT, "build", "layout", cell + ".gds")
    out = os.path.join(ROOT, "layout", cell + ".png")
    if not os.path.isfile(gds):
        sys.exit(f"png.py: no {gds}; run `make -C layout {cell}` first")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                       "tech", "sky130A.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    # height from the cell's own aspect ratio, with the margin that zoom_fit leaves
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(100, int(round(width * box.height() / box.width() * 1.05)))
    view.save_image(out, width, height)
    print(f"wrote {os.path.relpath(out, ROOT)} ({width} x {height} px) from "
          f"{os.path.relpath(gds, ROOT)}")


if __name__ == "__main__":
    main()
