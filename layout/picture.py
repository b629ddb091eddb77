# ----------------------------------------------------------------------
# picture.py    PNG of a drawn layout for the documents
# ----------------------------------------------------------------------
# $PYTHON_EXE layout/picture.py LAYOUT.gds PICTURE.png

import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 900


def main(layout, picture):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(layout, 0)
    view.max_hier()
    view.zoom_fit()

    top = view.cellview(0).layout().top_cell()
    box = top.dbbox()
    height = round(WIDTH_PX * box.height() / box.width())
    view.save_image(picture, WIDTH_PX, height)
    print(f"{picture}: {top.name}, {box.width():.1f} by {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    main(*sys.argv[1:])
