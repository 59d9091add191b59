# ==============================================================================================
# ms_gcell_png.py: plot of the drawn gain cell for the datasheet
# ==============================================================================================
"""Plot the drawn layers of the gain cell's GDS as doc/ms_gcell_layout.png.

usage: $PYTHON_EXE layout/ms_gcell_png.py GDS PNG
"""
import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 760

# drawn layers only; implants, markers and cuts are left out for a readable plot
SHOWN = {"1/0", "5/0", "8/0", "10/0", "30/0", "50/0", "67/0", "36/0", "126/0", "128/0"}


def main(gds, png):
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    for layer in view.each_layer():
        source = f"{layer.source_layer}/{layer.source_datatype}"
        layer.visible = source in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"ms_gcell_png: wrote {png}")


if __name__ == "__main__":
    # also klayout -zz -r layout/ms_gcell_png.py -rd gds=GDS -rd png=PNG
    if "gds" in globals() and "png" in globals():
        main(gds, png)  # noqa: F821 (klayout -rd)
    elif len(sys.argv) == 3:
        main(sys.argv[1], sys.argv[2])
    else:
        sys.exit("usage: ms_gcell_png.py GDS PNG")
