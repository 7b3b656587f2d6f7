#==============================================================================
# plot_layout.py    Picture of a GDS layout
#==============================================================================

import argparse

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Write a PNG picture of a GDS layout with KLayout's own renderer.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400, help="pixels; the height follows the layout")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.max_hier()
    view.add_missing_layers()

    # Frame the layout with a 3% margin
    box = view.active_cellview().cell.dbbox()
    margin = 0.03 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = round(args.width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
