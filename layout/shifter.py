"""The half-cells that both level shifters are drawn from: input pair, pull-downs, latch and rails."""
from kit import *  # noqa: F401,F403 (layers, straps and the transistor row)

SHIFTER_HALF = 3.7  # the shifter cells are drawn about x = 0 and abut side by side


def mirrored_pair(x, y, w, l, nets, gates, other, pmos=False, flip=False):
    """A row left of x = 0 and its mirror image on the right; other maps each left net to its
    partner, and flip puts the right row's gate heads on the other side."""
    width = (len(nets) - 1) * (l + SD) + 0.3
    side = {"t": "b", "b": "t"} if flip else {"t": "t", "b": "b"}
    left = Mos(x, y, w, l, nets, gates, pmos)
    right = Mos(-x - width, y, w, l, [other.get(net, net) for net in reversed(nets)],
                [(other.get(net, net), side[s]) for net, s in reversed(gates)], pmos)
    return left, right


def shifter_tie(y, height, nwell=False):
    """Tie across the cell under a 0.4 um Metal2 rail; P+ on the substrate, N+ in the n-well (NW.e1)."""
    inset = 0.65 if nwell else 0.3
    x0, x1 = -SHIFTER_HALF + inset, SHIFTER_HALF - inset
    middle = y + height / 2
    rect(ACTIV, x0, y, x1, y + height)
    if not nwell:
        rect(PSD, x0 - 0.18, y - 0.18, x1 + 0.18, y + height + 0.18)
    count = int((x1 - x0 - 0.56) / 0.36) + 1
    for k in range(count):
        square(CONT, (k - (count - 1) / 2) * 0.36, middle, 0.08)
    rect(METAL1, x0 + 0.1, middle - 0.18, x1 - 0.1, middle + 0.18)
    for k in range(7):
        via1(-2.4 + k * 0.8, middle)
    rect(METAL2, -SHIFTER_HALF, middle - 0.2, SHIFTER_HALF, middle + 0.2)


def shifter(x, xb, well, load_y, top):
    """Rails, input pair, pull-downs and cross-coupled load of a level shifter with latch nodes x
    (left) and xb (right); returns the pull-down pair."""
    other = {x: xb, xb: x, "IN": "VSS", "VDDL": "IN", "FL": "FH"}

    # rails: VDDL and VSS on the bottom edge, VDDA on the top edge
    rect(METAL2, -SHIFTER_HALF, 0.0, SHIFTER_HALF, 0.4)
    shifter_tie(0.7, 0.6)
    shifter_tie(top - 1.65, 1.0, nwell=True)
    rect(NWELL, -SHIFTER_HALF, well, SHIFTER_HALF, top)
    rect(THICKOX, -SHIFTER_HALF, 0.0, SHIFTER_HALF, top)
    label(METAL2, "VDDL", 0, 0.2)
    label(METAL2, "VSS", 0, 1.0)
    label(METAL2, "VDDA", 0, top - 1.15)

    # input pair: XNB driven at its source (left), XNA (right)
    pair = mirrored_pair(-2.36, 2.3, 4, 0.5, ["IN", x, "IN"], [("VDDL", "b")] * 2, other)
    track(1.93, pair[0].gate("VDDL"))
    track(1.93, pair[1].gate("IN"), reach=(0,))
    track(3.3, pair[0].at("IN"), reach=(0,))
    trunk(-1.33, [0.2, 1.93])
    trunk(0, [1.93, 3.3])
    label(METAL3, "IN", 0, 2.6)
    for column in pair[1].at("VSS"):
        rect(METAL1, column - 0.08, 1.0, column + 0.08, 2.4)

    # pull-downs XFL and XFH, sources straight down to the substrate tie
    pulls = mirrored_pair(-3.06, 7.0, 1, 0.5, ["VSS", x], [("FL", "t")], other)
    for sign, half, node, pin in ((-1, pulls[0], x, "FL"), (1, pulls[1], xb, "FH")):
        column = half.at("VSS")[0]
        rect(METAL1, column - 0.08, 1.0, column + 0.08, 7.1)
        track(7.75, half.at(node), reach=(1.33 * sign,))
        hx, hy = half.heads[0]
        stack(hx, hy)
        rect(METAL3, hx - 0.15, hy - 0.4, hx + 0.15, hy + 0.4)
        label(METAL3, pin, hx, hy)

    # cross-coupled load XPB (left) and XPA (right)
    # The left gate is contacted below and the right one above, so the two crossing straps are
    # equally long.
    load = mirrored_pair(-2.98, load_y, 0.5, 2, ["VDDA", x], [(xb, "b")], other, pmos=True, flip=True)
    # one pSD over both halves, since the 0.24 um gap between their own would break pSD.b
    rect(PSD, -3.16, load_y - 0.62, 3.16, load_y + 1.12)
    track(load_y + 0.25, load[0].at(x), reach=(-1.33,))
    track(load_y + 0.25, load[1].at(xb), reach=(1.33,))
    track(load[0].head_y("b"), load[0].gate(xb), reach=(1.33,))
    track(load[1].head_y("t"), load[1].gate(x), reach=(-1.33,))
    for half in load:
        column = half.at("VDDA")[0]
        rect(METAL1, column - 0.08, load_y + 0.4, column + 0.08, top - 1.15)

    # latch node risers, both as long as the longer one
    for sign, ys in ((-1, [5.3, 7.75, load_y + 0.25, load_y + 0.87]), (1, [5.3, 7.75, load_y - 0.37, load_y + 0.25])):
        rect(METAL3, 1.33 * sign - 0.15, 5.1, 1.33 * sign + 0.15, load_y + 1.07)
        stack(1.33 * sign, 5.3)
        for y in ys[1:]:
            via2(1.33 * sign, y)
    return pulls
