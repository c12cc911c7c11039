"""nn_level_shift layout, drawn with gdstk: python3 layout/nn_level_shift.py OUT.gds"""
import sys

from kit import *  # noqa: F401,F403 (layers, straps and the transistor row)
from shifter import mirrored_pair, shifter

cell = begin("nn_level_shift")
pulls = shifter("X", "XB", well=9.75, load_y=10.5, top=15.65)

# output inverters, NMOS beside the pull-downs and PMOS above the load
other = {"X": "XB", "QB": "Q"}
lows = mirrored_pair(-1.48, 7.0, 2, 0.5, ["VSS", "QB"], [("X", "t")], other)
highs = mirrored_pair(-1.48, 12.0, 1, 0.5, ["VDDA", "QB"], [("X", "t")], other, pmos=True)
# pSD joined to the load's, for pSD.b as there
rect(PSD, -1.66, 11.0, 1.66, 13.62)

for sign, low, high, pull, node, out in ((-1, lows[0], highs[0], pulls[0], "X", "QB"), (1, lows[1], highs[1], pulls[1], "XB", "Q")):
    track(7.15, low.at("VSS") + pull.at("VSS"))
    track(low.head_y("t"), low.gate(node), reach=(1.33 * sign,))
    track(high.head_y("t"), high.gate(node), reach=(1.33 * sign,))
    trunk(1.33 * sign, [low.head_y("t"), high.head_y("t")])
    column = high.at("VDDA")[0]
    rect(METAL1, column - 0.08, 12.9, column + 0.08, 14.5)

    # output riser from drain to drain
    drain = low.at(out)[0]
    stack(drain, 8.5)
    stack(drain, 12.5)
    trunk(drain, [8.5, 12.5])
    label(METAL3, out, drain, 10.5)

write(sys.argv[1], cell)
