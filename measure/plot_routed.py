"""Draw the routed logic block (build/flow/.../6_final.gds, from flow/run.sh) as
docs/sca_ctrl_routed.png with the kit's layer colours. Run with the Python that has the klayout
module: $PYTHON_EXE -m measure.plot_routed
"""
from measure.plot_layout import open_view

GDS = "build/flow/results/ihp-sg13g2/sca_ctrl/base/6_final.gds"
OUT = "docs/sca_ctrl_routed.png"


def main():
    view = open_view(GDS, "run flow/run.sh first")
    view.zoom_fit()
    view.save_image(OUT, 520, 520)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
