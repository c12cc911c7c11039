"""nn_integrator layout, drawn with gdstk: python3 layout/nn_integrator.py OUT.gds"""
import sys

from kit import *  # noqa: F401,F403 (layers, straps, transistor row and the MIM)

UNIT_W = 40.75   # each 81.5 um square of the schematic is two units (MIM.g)
UNIT_L = 81.5
GAP = 2.0
CHANNEL = 12.0
BUS = 10.0
TAB = 10.0
COLUMNS = 8
CLEAR = 1.25     # bus to MIM edge, for TM1.b to the plates inside

cell = begin("nn_integrator")

# MIM array: two rows of eight units in a checkerboard
# VI holds the upper row's even columns and the lower row's odd ones, half the rest, so both
# groups have their centroid at the middle of the array in x and in y.
rows = (0.0, UNIT_L + CHANNEL)
channel = (UNIT_L + CLEAR, UNIT_L + CHANNEL - CLEAR)
top_bus = (rows[1] + UNIT_L + CLEAR, rows[1] + UNIT_L + CLEAR + BUS)
bottom_bus = (-CLEAR - BUS, -CLEAR)
right = COLUMNS * (UNIT_W + GAP) - GAP

for row, y in enumerate(rows):
    for column in range(COLUMNS):
        x = column * (UNIT_W + GAP)
        x0, y0, x1, y1 = mim(x, y, UNIT_W, UNIT_L)
        middle = x + UNIT_W / 2
        on_vi = (row + column) % 2 == 1

        # one tab for every unit, across the MIM edge into its bus
        if on_vi:
            reach = (y1 - 1.0, channel[0] + 1.0) if row == 0 else (channel[1] - 1.0, y0 + 1.0)
        else:
            reach = (bottom_bus[1] - 1.0, y0 + 1.0) if row == 0 else (y1 - 1.0, top_bus[0] + 1.0)
        rect(TOPMETAL1, middle - TAB / 2, reach[0], middle + TAB / 2, reach[1])

# bottom plates: one Metal5 sheet
rect(METAL5, -MIM_BOTTOM, -MIM_BOTTOM, right + MIM_BOTTOM, rows[1] + UNIT_L + MIM_BOTTOM)

# top plate buses: VI along the channel, half above and below, joined by a spine on the left
SPINE = (-42.0, -32.0)
VI_X = -8.0
rect(TOPMETAL1, VI_X - 1.2, channel[0], right, channel[1])
rect(TOPMETAL1, SPINE[0], top_bus[0], right, top_bus[1])
rect(TOPMETAL1, SPINE[0], bottom_bus[0], right, bottom_bus[1])
rect(TOPMETAL1, SPINE[0], bottom_bus[0], SPINE[1], top_bus[1])

# transmission gate, left of the channel
NMOS_Y = 70.0
PMOS_Y = 90.0
HALF_X = -24.0
VSS_X = -21.5
VDDA_X = -21.5
DEVICE_X = -20.0

nmos = Mos(DEVICE_X, NMOS_Y, 10, 0.45, ["half", "VI"], [("G20B", "t")])
pmos = Mos(DEVICE_X, PMOS_Y, 10, 0.45, ["half", "VI", "half"], [("G20", "t")] * 2, pmos=True)
track(NMOS_Y + 2.0, nmos.at("half"), reach=(HALF_X,))
track(NMOS_Y + 6.0, nmos.at("VI"), reach=(VI_X,))
track(PMOS_Y + 2.0, pmos.at("half"), reach=(HALF_X,))
track(PMOS_Y + 6.0, pmos.at("VI"), reach=(VI_X,))
track(nmos.head_y("t"), nmos.gate("G20B"), reach=(DEVICE_X - 2.0,))
track(pmos.head_y("t"), pmos.gate("G20"), reach=(DEVICE_X - 2.0,))
label(METAL2, "G20B", DEVICE_X - 1.5, nmos.head_y("t"))
label(METAL2, "G20", DEVICE_X - 1.5, pmos.head_y("t"))

# substrate tie under the NMOS, n-well and its tie over the PMOS
ptap(NMOS_Y - 3.0, VSS_X - 0.5, VSS_X + 4.0, (VSS_X,))
rect(NWELL, DEVICE_X - 4.0, PMOS_Y - 2.0, DEVICE_X + 6.0, PMOS_Y + 14.5)
ntap(PMOS_Y + 12.0, VDDA_X - 0.5, VDDA_X + 4.0, (VDDA_X,))
rect(THICKOX, HALF_X - 2.0, NMOS_Y - 5.0, VI_X - 2.0, PMOS_Y + 16.0)

# switch risers: VI up to its bus, half over to the spine
trunk(VI_X, [NMOS_Y + 6.0, PMOS_Y + 6.0])
riser(VI_X, sum(channel) / 2)
trunk(HALF_X, [NMOS_Y + 2.0, PMOS_Y + 2.0])
riser(sum(SPINE) / 2, sum(channel) / 2)
rect(METAL3, sum(SPINE) / 2, sum(channel) / 2 - 0.5, HALF_X + 0.15, sum(channel) / 2 + 0.5)

# supplies: VSS to the bottom plates, VDDA to the n-well tie
rect(METAL3, VSS_X - 0.5, NMOS_Y - 12.0, VSS_X + 0.5, NMOS_Y - 2.4)
riser(VSS_X, NMOS_Y - 11.0, top=METAL5)
rect(METAL5, VSS_X, NMOS_Y - 12.0, 0.0, NMOS_Y - 10.0)
rect(METAL3, VDDA_X - 0.5, PMOS_Y + 12.0, VDDA_X + 0.5, PMOS_Y + 16.0)
label(METAL3, "VSS", VSS_X, NMOS_Y - 6.0)
label(METAL3, "VDDA", VDDA_X, PMOS_Y + 15.0)
label(METAL3, "VI", VI_X, NMOS_Y + 12.0)

write(sys.argv[1], cell)
