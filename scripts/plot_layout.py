"""Small PNG of a GDS layout: its top cell (or --cell), all levels, in the kit's layer colours."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--cell", help="cell to draw (default: the top cell)")
    ap.add_argument("--width", type=int, default=800, help="image width in pixels")
    a = ap.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    idx = view.load_layout(a.gds, True)
    cv = view.cellview(idx)
    ly = cv.layout()
    if a.cell:
        cell = ly.cell(a.cell)
        if cell is None:
            sys.exit(f"{a.gds} has no cell {a.cell}")
    else:
        tops = ly.top_cells()
        if len(tops) != 1:
            sys.exit(f"{a.gds} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    cv.cell = cell

    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
        view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()

    box = cell.dbbox()
    h = max(200, int(a.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(a.png, a.width, min(h, 4 * a.width))
    print(f"{a.png}: {cell.name}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
