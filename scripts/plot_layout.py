# Layout plot

import os
import sys

import klayout.db
import klayout.lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    layer_file = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    # Load the layout with the kit's colours
    print(f"reading {gds}")
    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.load_layer_props(layer_file)
    view.max_hier()

    # Fit the cell with a small margin and save
    top = view.cellview(index).layout().top_cell()
    box = top.dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    width = 640
    height = int(width * box.height() / box.width()) + 1
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, width, height)
    print(f"wrote {png} ({box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2)")


if __name__ == "__main__":
    main()
