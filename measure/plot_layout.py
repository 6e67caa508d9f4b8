"""Draw the array's layout (build/layout/sca_array.gds, from layout/sca_array.tcl) as
docs/sca_array_layout.png with the kit's layer colours: the left dummy and cells 0 to 2. Run with the Python that has the klayout module: $PYTHON_EXE -m measure.plot_layout
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/sca_array.gds"
OUT = "docs/sca_array_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def render(view, box, width, height, path):
    view.zoom_box(box)
    view.save_image(path, width, height)


def open_view(gds, how):
    """A view of a GDS in the kit's layer colours on white, every level of its hierarchy shown."""
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing: {how}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    return view


def main():
    view = open_view(GDS, "run make layout first")
    # cells 0 to 2 with the left dummy: each 28 um tile is one cell, the capacitor at the bottom
    render(view, db.DBox(-1, -1, 4 * 28 + 1, 75), 1200, 780, OUT)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
