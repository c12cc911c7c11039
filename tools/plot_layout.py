"""Render drawn blocks to one PNG with the kit's layer colours: python3 tools/plot_layout.py PNG GDS [GDS ...]"""
import os
import sys
import tempfile

import gdstk
import klayout.lay as lay

GAP = 20.0  # um between blocks on the sheet


def sheet(paths, out):
    """One top cell with each GDS's top cell placed left to right, bottoms aligned, names below."""
    library = gdstk.Library("sheet", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("sheet")
    x = 0.0
    for path in paths:
        source = gdstk.read_gds(path)
        cell, = source.top_level()
        names = {each.name for each in library.cells}
        library.add(*[each for each in [cell, *cell.dependencies(True)] if each.name not in names])
        (left, bottom), (right, _) = cell.bounding_box()
        top.add(gdstk.Reference(cell, (x - left, -bottom)))
        top.add(*gdstk.text(cell.name, 4.0, (x, -10.0), layer=63, datatype=0))
        x += right - left + GAP
    library.add(top)
    library.write_gds(out)


def main(png, *paths, width=1600, height=700):
    view = lay.LayoutView()
    if len(paths) == 1:
        view.load_layout(paths[0], True)
    else:
        with tempfile.TemporaryDirectory() as folder:
            combined = os.path.join(folder, "sheet.gds")
            sheet(paths, combined)
            view.load_layout(combined, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:])
