"""nn_level_shift_static layout, drawn with gdstk: python3 layout/nn_level_shift_static.py OUT.gds"""
import sys

from kit import *  # noqa: F401,F403 (layers, straps and the transistor row)
from shifter import mirrored_pair, shifter

cell = begin("nn_level_shift_static")
shifter("Q", "QB", well=8.65, load_y=9.3, top=12.45)
label(METAL3, "Q", -1.33, 6.5)
label(METAL3, "QB", 1.33, 6.5)

write(sys.argv[1], cell)
