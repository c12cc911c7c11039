"""What every layout script of narrow-null shares: the kit's layers (SG13G2), contacts and via stacks,
a transistor row with its contact columns, ties, and Metal2 and Metal3 straps.

A script calls begin(name), draws, and calls write(path, cell). Coordinates are in um and snap to
the 5 nm grid.
"""
import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
TEXT = {METAL2: (10, 25), METAL3: (30, 25)}

GRID = 0.005
SD = 0.38     # contact column with its gate spacings
HEAD = 0.37   # gate contact centre beyond the Activ edge

cell = None  # the cell being drawn, set by begin()


def begin(name):
    """Start drawing a new cell; every shape below goes into it."""
    global cell
    cell = gdstk.Cell(name)
    return cell


def write(path, *cells):
    """Write the cells into one GDS library."""
    library = gdstk.Library("narrow_null", unit=1e-6, precision=1e-9)
    for each in cells:
        library.add(each)
    library.write_gds(path)


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def via1(x, y):
    square(VIA1, x, y, 0.095)
    square(METAL1, x, y, 0.145)
    square(METAL2, x, y, 0.145)


def via2(x, y):
    square(VIA2, x, y, 0.095)
    square(METAL2, x, y, 0.145)
    square(METAL3, x, y, 0.145)


def hline(y, x0, x1, layer=METAL2):
    rect(layer, min(x0, x1) - 0.2, y - 0.15, max(x0, x1) + 0.2, y + 0.15)


def track(y, xs, reach=()):
    """Metal2 strap at y with a Via1 down at each x, stretched over the points in reach."""
    hline(y, min([*xs, *reach]), max([*xs, *reach]))
    for x in xs:
        via1(x, y)


def trunk(x, ys):
    """Metal3 riser at x with a Via2 at each y."""
    rect(METAL3, x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)
    for y in ys:
        via2(x, y)


def stack(x, y):
    """Contact column up to Metal3; the wider pads meet M1.d and M2.d on the short columns."""
    via1(x, y)
    rect(METAL1, x - 0.155, y - 0.15, x + 0.155, y + 0.15)
    rect(METAL2, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
    via2(x, y)


class Mos:
    """One Activ with contact columns; nets[i] names column i, gates[i] is (net, 't' or 'b') of finger i."""

    def __init__(self, x, y, w, l, nets, gates, pmos=False):
        self.y, self.w = y, w
        self.nets, self.gates = nets, gates
        pitch = l + SD
        width = (len(nets) - 1) * pitch + 0.3
        rect(ACTIV, x, y, x + width, y + w)

        count = int((w - 0.3) / 0.36 + 1e-6) + 1
        first = y + w / 2 - (count - 1) * 0.18
        self.cols = []
        for i in range(len(nets)):
            cx = x + i * pitch + 0.15
            self.cols.append(cx)
            rect(METAL1, cx - 0.08, y, cx + 0.08, y + w)
            for k in range(count):
                square(CONT, cx, first + k * 0.36, 0.08)

        self.heads = []
        for i, (net, side) in enumerate(gates):
            gx = x + i * pitch + 0.34
            hy = y + w + HEAD if side == "t" else y - HEAD
            rect(GATPOLY, gx, y - 0.18 if side == "t" else y - 0.52, gx + l, y + w + 0.52 if side == "t" else y + w + 0.18)
            square(CONT, gx + l / 2, hy, 0.08)
            square(METAL1, gx + l / 2, hy, 0.155)
            self.heads.append((gx + l / 2, hy))

        sides = {side for _, side in gates}
        if pmos:
            rect(PSD, x - 0.18, y - (0.62 if "b" in sides else 0.4), x + width + 0.18, y + w + (0.62 if "t" in sides else 0.4))

    def at(self, net):
        return [cx for cx, name in zip(self.cols, self.nets) if name == net]

    def gate(self, net):
        return [hx for (hx, _), (name, _) in zip(self.heads, self.gates) if name == net]

    def head_y(self, side):
        return self.y + self.w + HEAD if side == "t" else self.y - HEAD

    def tie_up(self, index, finger=None):
        """Column up to the gate row on top, and over to a finger's head, for diodes and dummies."""
        cx, hy = self.cols[index], self.head_y("t")
        rect(METAL1, cx - 0.08, self.y + self.w - 0.1, cx + 0.08, hy + 0.155)
        if finger is not None:
            rect(METAL1, cx - 0.08, hy - 0.155, self.heads[finger][0], hy + 0.155)


def ptap(y, x0, x1, rails):
    """Substrate tie at VSS: a row of contacts under Metal1 and a Metal2 strap out to the Metal3 rails at x in rails."""
    rect(ACTIV, x0, y, x1, y + 0.6)
    rect(PSD, x0 - 0.18, y - 0.18, x1 + 0.18, y + 0.78)
    tie_row(y + 0.3, x0, x1, rails)


def ntap(y, x0, x1, rails):
    """Well tie at VDDA, 1 um wide for NBL.a."""
    rect(ACTIV, x0, y, x1, y + 1.0)
    tie_row(y + 0.5, x0, x1, rails)


def tie_row(yc, x0, x1, rails):
    count = int((x1 - x0 - 0.4) / 0.36)
    for k in range(count):
        square(CONT, x0 + 0.28 + k * 0.36, yc, 0.08)
    rect(METAL1, x0 + 0.1, yc - 0.18, x1 - 0.1, yc + 0.18)
    for k in range(int((x1 - x0 - 1) / 4) + 1):
        via1(x0 + 0.5 + k * 4, yc)
    # a lone rail still gets a strap long enough for M2.d
    hline(yc, min(rails), max(max(rails), min(rails) + 1.0))
    for x in rails:
        via2(x, yc)


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# rhigh resistor

POLYRES = (128, 0)
SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

RHIGH_PAD = 0.6   # Metal1 pad over each head, tall enough for a Via1 row


def rhigh(x, y, w, l):
    """Straight rhigh body from (x, y) up by l, with a contacted GatPoly head at each end, on the
    layers of the kit's PCell with b = 0 but single contacts in place of a bar. Returns the bottom
    and top Metal1 pads as (y0, y1)."""
    rect(POLYRES, x, y, x + w, y + l)
    rect(SALBLOCK, x - 0.2, y, x + w + 0.2, y + l)
    rect(EXTBLOCK, x - 0.2, y - 0.61, x + w + 0.2, y + l + 0.61)
    rect(PSD, x - 0.18, y - 0.61, x + w + 0.18, y + l + 0.61)
    rect(NSD, x - 0.18, y - 0.61, x + w + 0.18, y + l + 0.61)

    # Rhi.d wants the contacts exactly 0.2 um from the SalBlock edge
    count = int((w - 0.14 + 0.18) / 0.34 + 1e-6)
    first = x + 0.07 + (w - 0.14 - count * 0.34 + 0.18) / 2
    pads = []
    for edge, out in ((y, -1), (y + l, 1)):
        rect(GATPOLY, x, edge, x + w, edge + out * 0.43)
        for k in range(count):
            rect(CONT, first + k * 0.34, edge + out * 0.2, first + k * 0.34 + 0.16, edge + out * 0.36)
        pad = tuple(sorted((edge + out * 0.15, edge + out * (0.15 + RHIGH_PAD))))
        rect(METAL1, x, pad[0], x + w, pad[1])
        pads.append(pad)
    return pads


# MIM capacitor

VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
MIM = (36, 0)
VMIM = (129, 0)
TEXT.update({METAL5: (67, 25), TOPMETAL1: (126, 25)})

VMIM_SIDE = 0.42
VMIM_PITCH = 1.26
MIM_ENCLOSURE = 0.36   # MIM over Vmim (MIM.d)
MIM_BOTTOM = 0.6       # Metal5 beyond the MIM (MIM.c)


def mim_vias(start, length):
    """Vmim positions along one side, centred as the kit's cmim PCell places them, and the
    TopMetal1 plate's extent on that side."""
    count = int((length - 2 * MIM_ENCLOSURE + VMIM_PITCH - VMIM_SIDE) / VMIM_PITCH + 1e-6)
    span = count * VMIM_PITCH - (VMIM_PITCH - VMIM_SIDE) + 2 * MIM_ENCLOSURE
    first = start + snap((length - span) / 2) + MIM_ENCLOSURE
    last = first + (count - 1) * VMIM_PITCH + VMIM_SIDE
    return [first + k * VMIM_PITCH for k in range(count)], (first - 0.42, last + 0.42)


def mim(x, y, w, l):
    """cap_cmim with its lower left corner at (x, y): MIM, Vmim array, TopMetal1 plate and Metal5
    bottom plate. Returns the TopMetal1 plate as (x0, y0, x1, y1)."""
    rect(MIM, x, y, x + w, y + l)
    rect(METAL5, x - MIM_BOTTOM, y - MIM_BOTTOM, x + w + MIM_BOTTOM, y + l + MIM_BOTTOM)
    columns, (x0, x1) = mim_vias(x, w)
    rows, (y0, y1) = mim_vias(y, l)
    for vx in columns:
        for vy in rows:
            rect(VMIM, vx, vy, vx + VMIM_SIDE, vy + VMIM_SIDE)
    rect(TOPMETAL1, x0, y0, x1, y1)
    return x0, y0, x1, y1


def riser(x, y, top=TOPMETAL1):
    """Via stack from Metal3 up to Metal5, and on to TopMetal1 unless top is METAL5."""
    for layer in (METAL3, METAL4, METAL5):
        square(layer, x, y, 1.0)
    for dx in (-0.3, 0.3):
        for dy in (-0.3, 0.3):
            square(VIA3, x + dx, y + dy, 0.095)
            square(VIA4, x + dx, y + dy, 0.095)
    if top == TOPMETAL1:
        square(TOPVIA1, x, y, 0.21)
        square(TOPMETAL1, x, y, 0.9)
