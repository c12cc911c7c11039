"""Small GDS layouts for the latch-up check, in um, with a single top cell TOP unless named."""
from pathlib import Path

import gdstk

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

TIE_RIGHT = 2.0


def rectangle(cell, layer, left, bottom, right, top):
    cell.add(gdstk.rectangle((left, bottom), (right, top), layer=layer[0], datatype=layer[1]))


def write_cells(folder, name, cells):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell_name, shapes in cells.items():
        cell = library.new_cell(cell_name)
        for layer, left, bottom, right, top in shapes:
            rectangle(cell, layer, left, bottom, right, top)
    path = Path(folder) / f"{name}.gds"
    library.write_gds(str(path))
    return path


def write(folder, name, *shapes):
    return write_cells(folder, name, {"TOP": shapes})


# building blocks

def tie(left=0.0):
    return [(ACTIV, left, 0.0, left + 2.0, 2.0), (PSD, left - 0.5, -0.5, left + 2.5, 2.5)]


def n_active(left, right, bottom=0.5, top=1.5):
    return [(ACTIV, left, bottom, right, top)]


# cases

def clean(folder):
    return write(folder, "clean", *tie(), *n_active(TIE_RIGHT + 5.0, TIE_RIGHT + 15.0, 0.0, 2.0))


def strip(folder):
    return write(folder, "strip", *tie(), *n_active(TIE_RIGHT + 5.0, TIE_RIGHT + 65.0))


def island(folder, gap=40.0, width=1.0):
    """N+ island whose near edge is `gap` from the tie, so its far edge is at gap + width."""
    return write(folder, f"island_{gap:g}", *tie(), *n_active(TIE_RIGHT + gap, TIE_RIGHT + gap + width))


def in_well(folder):
    return write(folder, "in_well", *tie(), (NWELL, 40.0, -10.0, 80.0, 10.0), *n_active(50.0, 70.0))


def p_active(folder):
    return write(folder, "p_active", *tie(), *tie(left=60.0))


def no_tie(folder):
    return write(folder, "no_tie", *n_active(0.0, 10.0))


def no_activ(folder):
    return write(folder, "no_activ", (NWELL, 0.0, 0.0, 10.0, 10.0))


def two_tops(folder):
    near = [*tie(), *n_active(TIE_RIGHT + 5.0, TIE_RIGHT + 6.0)]
    far = [*tie(), *n_active(TIE_RIGHT + 40.0, TIE_RIGHT + 41.0)]
    return write_cells(folder, "two_tops", {"NEAR": near, "FAR": far})


def hierarchy(folder):
    """One N+ island cell placed twice, 5 um and 40 um from a tie in the top cell."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    child = library.new_cell("ISLAND")
    rectangle(child, ACTIV, 0.0, 0.5, 1.0, 1.5)
    top = library.new_cell("TOP")
    for layer, *corners in tie():
        rectangle(top, layer, *corners)
    for gap in (5.0, 40.0):
        top.add(gdstk.Reference(child, (TIE_RIGHT + gap, 0.0)))
    path = Path(folder) / "hierarchy.gds"
    library.write_gds(str(path))
    return path
