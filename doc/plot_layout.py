# ----------------------------------------------------------------------------
# plot_layout.py  picture of the drawn core
# ----------------------------------------------------------------------------
import sys

import klayout.lay as lay


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.add_missing_layers()
    view.zoom_fit()
    view.save_image(png, 600, 1100)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
