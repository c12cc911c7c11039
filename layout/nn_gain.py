"""nn_gain layout, drawn with gdstk: python3 layout/nn_gain.py OUT.gds"""
import sys

from kit import *  # noqa: F401,F403 (layers, straps, the transistor row and the rhigh body)

WIDTH = 20.5    # one half of a divider unit
LENGTH = 19.1
PITCH_X = WIDTH + 3.0
PITCH_Y = LENGTH + 3.0
ROWS, COLUMNS = 4, 10

cell = begin("nn_gain")
pads = {}


def x_of(column):
    return column * PITCH_X


def middle(row, column, side):
    return sum(pads[row, column][side]) / 2


def half(row, column):
    """One half with a Metal2 strap over each pad, alike for every half and dummy."""
    x = x_of(column)
    bottom, top = rhigh(x, row * PITCH_Y, WIDTH, LENGTH)
    pads[row, column] = {"b": bottom, "t": top}
    for y0, y1 in (bottom, top):
        rect(METAL2, x, y0, x + WIDTH, y1)
        for k in range(20):
            via1(x + 0.75 + k, (y0 + y1) / 2)


def hop(row, left, side):
    """Metal1 across the gap from a column's pad to the same pad of the next column."""
    y0, y1 = pads[row, left][side]
    rect(METAL1, x_of(left) + WIDTH - 0.5, y0, x_of(left + 1) + 0.5, y1)


# array: four rows of ten halves, a dummy column at each side
for row in range(ROWS):
    for column in range(-1, COLUMNS + 1):
        half(row, column)

# R1 to R18 as a meander from OUT, at the bottom left, to TAP10
# The four halves of R19 and R20 sit at the corners of the two middle columns, each unit's pair
# point-symmetric about the centre. The meander fills the rest, which is symmetric as a whole, so
# the top string, R19 + R20 and R20 alone share the array's centroid and a linear gradient cancels.
# A quadratic gradient does not. The rows lie 0.5 and 1.5 pitches from the centre, so the tap
# halves, all in the outer rows, see 2.25 pitches squared against the array's mean of 1.25, and
# the middle columns see 0.25 against 8.25. With a sheet resistance of r0 (1 + ky y^2 + kx x^2),
# y and x in pitches, both gains read low by ky and high by 8 kx. Two halves a unit cannot cancel
# a quadratic term in either direction: that needs halves 1.118 row pitches from the centre.
STRING = [(0, 0), (1, 0), (2, 0), (3, 0), (3, 1), (2, 1), (1, 1), (0, 1), (0, 2), (1, 2), (2, 2), (3, 2),
          (3, 3), (2, 3), (2, 4), (2, 5), (2, 6), (3, 6), (3, 7), (2, 7), (1, 7), (1, 8), (2, 8), (3, 8),
          (3, 9), (2, 9), (1, 9), (0, 9), (0, 8), (0, 7), (0, 6), (1, 6), (1, 5), (1, 4), (1, 3), (0, 3)]
side = "t"
for a, b in zip(STRING, STRING[1:]):
    if a[1] == b[1]:
        low, high = sorted((a, b))
        rect(METAL1, x_of(a[1]), pads[low]["t"][0], x_of(a[1]) + WIDTH, pads[high]["b"][1])
    else:
        hop(a[0], min(a[1], b[1]), side)
        side = "b" if side == "t" else "t"
assert side == "b"

# TAP10 to R19's lower half, R20's upper half to TAP20
hop(0, 3, "b")
hop(3, 4, "t")

# middle nodes of R19 and R20 on Metal3 risers in the centre gap, TAP20 between them
CENTRE = x_of(4) + WIDTH + 1.5
R19_RISER, R20_RISER = CENTRE - 0.8, CENTRE + 0.8
lower, upper = pads[0, 4]["t"], pads[3, 5]["b"]
rect(METAL2, x_of(4) + WIDTH - 0.5, lower[0], R19_RISER + 0.145, lower[1])
rect(METAL2, R19_RISER - 0.145, upper[0], x_of(5) + 0.5, upper[1])
trunk(R19_RISER, [middle(0, 4, "t"), middle(3, 5, "b")])

# R20's upper strap crosses R19's, so it drops to Metal1 below the pad first
lower = pads[0, 5]["t"]
rect(METAL2, R20_RISER - 0.145, lower[0], x_of(5) + 0.5, lower[1])
jog = pads[3, 4]["b"][0] - 0.75
rect(METAL1, x_of(4) + WIDTH - 0.5, jog - 0.15, x_of(4) + WIDTH + 0.2, pads[3, 4]["b"][1])
rect(METAL1, x_of(4) + WIDTH - 0.5, jog - 0.15, R20_RISER + 0.145, jog + 0.15)
via1(R20_RISER, jog)
rect(METAL2, R20_RISER - 0.145, jog - 0.3, R20_RISER + 0.145, jog + 0.3)
trunk(R20_RISER, [middle(0, 5, "t"), jog])

# tap switches XS10 and XS20 below the centre gap, sharing FB, and the hold switch XSH
switches = Mos(CENTRE - 1.81, -12.0, 8, 0.45, ["TAP10", "FB", "TAP20"], [("G10", "b"), ("G20", "b")])
hold = Mos(CENTRE + 2.5, -12.0, 2, 0.45, ["FB", "SENSE_P"], [("HOLD", "b")])
tap10, tap20 = switches.at("TAP10")[0], switches.at("TAP20")[0]
stack(tap10, -5.0)
stack(tap20, -5.0)
trunk(tap10, [-5.0, middle(0, 4, "b")])
via1(tap20, middle(3, 4, "t"))
rect(METAL2, tap20 - 0.145, middle(3, 4, "t") - 0.3, tap20 + 0.145, middle(3, 4, "t") + 0.3)
trunk(tap20, [-5.0, middle(3, 4, "t")])
track(-11.0, switches.at("FB") + hold.at("FB"))
track(-11.0, hold.at("SENSE_P"), reach=(CENTRE + 6,))

# gate lines out to the left (G10, G20) and right (HOLD)
heads = switches.head_y("b")
for x, y, end in ((switches.gate("G10")[0], -13.2, CENTRE - 8), (switches.gate("G20")[0], -13.9, CENTRE - 8),
                  (hold.gate("HOLD")[0], -13.2, CENTRE + 6)):
    via1(x, heads)
    rect(METAL2, x - 0.15, y, x + 0.15, heads)
    hline(y, x, end)

# substrate tie under the whole block, with the dummies' pads strapped down to it at both sides
TIE = -16.0
left_strap, right_strap = x_of(-1) - 1.25, x_of(COLUMNS) + WIDTH + 0.75
ptap(TIE, left_strap - 1.0, right_strap + 1.5, (left_strap - 0.5, right_strap))
for x in (left_strap - 0.5, right_strap):
    rect(METAL3, x - 0.15, TIE, x + 0.15, TIE + 0.6)
for column, strap in ((-1, left_strap), (COLUMNS, right_strap)):
    rect(METAL1, strap - 0.25, TIE + 0.1, strap + 0.25, pads[ROWS - 1, column]["t"][1])
    for row in range(ROWS):
        for y0, y1 in pads[row, column].values():
            rect(METAL1, min(strap, x_of(column)), y0, max(strap, x_of(column) + WIDTH), y1)

# ports
label(METAL2, "OUT", x_of(0) + WIDTH / 2, middle(0, 0, "b"))
label(METAL2, "SENSE_N", x_of(5) + WIDTH / 2, middle(0, 5, "b"))
label(METAL2, "FB", switches.at("FB")[0], -11.0)
label(METAL2, "SENSE_P", CENTRE + 6, -11.0)
label(METAL2, "G10", CENTRE - 8, -13.2)
label(METAL2, "G20", CENTRE - 8, -13.9)
label(METAL2, "HOLD", CENTRE + 6, -13.2)
label(METAL2, "VSS", left_strap, TIE + 0.3)

# every device is 3.3 V, so one thick-oxide marker covers the block
rect(THICKOX, left_strap - 2.0, TIE - 1.0, right_strap + 2.5, pads[ROWS - 1, 0]["t"][1] + 1.5)

write(sys.argv[1], cell)
