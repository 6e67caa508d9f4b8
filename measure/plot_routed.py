"""Draw the routed logic block (build/flow/.../6_final.gds, from flow/run.sh) as
docs/sca_ctrl_routed.png with the kit's layer colours. Run with the Python that has the klayout
module: $PYTHON_EXE -m measure.plot_routed
"""
import os
import sys

import klayout.lay as lay

GDS = "build/flow/results/ihp-sg13g2/sca_ctrl/base/6_final.gds"
OUT = "docs/sca_ctrl_routed.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run flow/run.sh first")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(OUT, 800, 800)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
