# ---------------------------------------------------------------------------
# picture.py  small PNG of a built layout
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay

WIDTH = 1400


class PictureError(Exception):
    pass


def draw(gds, png, width=WIDTH):
    """Write a PNG of the top cell of `gds`, its height from the cell's
    aspect, on a white ground with every level of the hierarchy shown."""
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise PictureError(f"{gds}: GDS not found")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PictureError(f"{gds}: GDS cannot be read ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError(f"{gds}: {len(tops)} top cells, expected one")
    box = tops[0].bbox()
    if box.empty() or box.width() == 0:
        raise PictureError(f"{gds}: the top cell is empty")
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    if not png.is_file() or png.stat().st_size == 0:
        raise PictureError(f"{png}: no image was written")
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m angtrim.picture")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--width", type=int, default=WIDTH)
    args = parser.parse_args(argv)
    try:
        width, height = draw(args.gds, args.out, args.width)
    except PictureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {width} by {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
