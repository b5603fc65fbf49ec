"""Draw the channel's GDS to a small PNG with the kit's layer colours (KLayout's Python module).

The column is tall and narrow, so it is cut into slices that are drawn side by side, the lowest
slice on the left.
"""

import argparse
import os
import sys
import tempfile


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--slices", type=int, default=4)
    parser.add_argument("--height", type=int, default=900, help="picture height in pixels")
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_picture: no GDS at {args.gds}")
    layers = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"layout_picture: no layer properties at {layers}")
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        sys.exit("layout_picture: the klayout module is missing (run with $PYTHON_EXE)")

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    box = top.dbbox()
    slice_height = box.height() / args.slices
    gap = 0.25 * box.width()
    picture = layout.create_cell("picture")
    for index in range(args.slices):
        bottom = box.bottom + index * slice_height
        piece = layout.clip(top.cell_index(), db.DBox(box.left, bottom, box.right, bottom + slice_height))
        shift = db.DTrans(index * (box.width() + gap), -index * slice_height)
        picture.insert(db.DCellInstArray(piece, shift))

    with tempfile.TemporaryDirectory() as folder:
        sliced = os.path.join(folder, "picture.gds")
        options = db.SaveLayoutOptions()
        options.add_cell(picture.cell_index())
        layout.write(sliced, options)

        view = lay.LayoutView()
        view.load_layout(sliced)
        view.load_layer_props(layers)
        view.set_config("text-visible", "false")
        view.max_hier()
        extent = view.active_cellview().cell.dbbox()
        width = int(args.height * extent.width() / extent.height())
        view.resize(width, args.height)
        view.zoom_box(extent)
        view.save_image(args.png, width, args.height)
    print(f"layout_picture: {args.png}, {width} x {args.height} px, "
          f"{args.slices} slices of {box.width():.1f} x {slice_height:.1f} um")


if __name__ == "__main__":
    main()
