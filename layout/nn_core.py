"""nn_core layout, drawn with gdstk: python3 layout/nn_core.py OUT.gds"""
import sys

from kit import *  # noqa: F401,F403 (layers, straps and the transistor row)
from kit import ntap as kit_ntap, ptap as kit_ptap

RAIL = 70.0   # supply rails on Metal3 at both sides

cell = begin("nn_core")


def ptap(y):
    kit_ptap(y, -69.0, 69.0, (-RAIL, RAIL))


def ntap(y):
    kit_ntap(y, -69.0, 69.0, (-RAIL, RAIL))


def every(units, net):
    return [x for unit in units for x in unit.at(net)]


# Each Metal3 riser keeps its own x over the whole height (F1/F2 at -6/6, D/VI at -9/9, S1/S2 at
# -3/3, C/CB at -1.5/1.5, T at 0, bias nets at 20 and above), so the Metal2 straps cross them freely.

# substrate ties between the NMOS rows, each within 20 um of all N+ (LU.b)
SUBSTRATE_TIES = (0.0, 21.0, 42.0, 48.6, 86.4)
for y in SUBSTRATE_TIES:
    ptap(y)

# NMOS mirror XMN1/XMN2: four rows AABB, BBAA, AABB, BBAA for a common centroid
# The 24 um fingers go four to a row, so the mirror is no wider than the cascodes.
mirror = []
for y, first, second in ((2.0, "F1", "F2"), (11.4, "F2", "F1"), (23.0, "F1", "F2"), (32.4, "F2", "F1")):
    row = Mos(-48.91, y, 8, 24, ["VSS", first, "VSS", second, "VSS"], [("D", "t")] * 4)
    track(y + 1.0, row.at("VSS"), reach=(-RAIL, RAIL))
    track(y + 3.5, row.at("F1"), reach=(-6,))
    track(y + 6.0, row.at("F2"), reach=(6,))
    track(row.head_y("t"), row.gate("D"), reach=(-9,))
    mirror.append(row)
for x in (-RAIL, RAIL):
    trunk(x, [row.y + 1.0 for row in mirror] + [y + 0.3 for y in SUBSTRATE_TIES])

# output chopper XSC1..4: two equal halves, S1 F1 S2 and S2 F2 S1, C gates on top and CB below
# Each of S1 and S2 gets one column in each half, and both straps span the same length.
outer = Mos(-6.98, 44.6, 2, 0.45, ["S1", "F1", "S2"], [("C", "t"), ("CB", "b")])
inner = Mos(5.02, 44.6, 2, 0.45, ["S2", "F2", "S1"], [("C", "t"), ("CB", "b")])
track(44.9, outer.at("S1") + inner.at("S1"))
track(46.3, outer.at("S2") + inner.at("S2"), reach=(-6.83, 6.83))
track(outer.head_y("t"), outer.gate("C") + inner.gate("C"), reach=(-1.5,))
track(outer.head_y("b"), outer.gate("CB") + inner.gate("CB"), reach=(1.5,))
stack(outer.at("F1")[0], 45.6)
stack(inner.at("F2")[0], 45.6)

# bias diodes XMNN (VBNC) and XMNV (VBPC)
diodes = Mos(20.0, 44.6, 1.4, 12, ["VBNC", "VSS", "VBPC"], [("VBNC", "t")] * 2)
diodes.tie_up(0)
track(diodes.head_y("t"), diodes.at("VBNC") + diodes.gate("VBNC"), reach=(40,))
track(44.95, diodes.at("VSS"), reach=(RAIL,))
via2(RAIL, 44.95)
track(45.65, diodes.at("VBPC"), reach=(47,))

# input chopper, NMOS half: INP G1 INN G2 INP with A and B alternating
choppers = [Mos(-33.62, 44.6, 0.3, 0.45, ["INP", "G1", "INN", "G2", "INP"], [("A", "t"), ("B", "b")] * 2)]
track(choppers[0].head_y("t"), choppers[0].gate("A"))
track(choppers[0].head_y("b"), choppers[0].gate("B"))
label(METAL2, "A", choppers[0].gate("A")[0], choppers[0].head_y("t"))
label(METAL2, "B", choppers[0].gate("B")[0], choppers[0].head_y("b"))

# NMOS cascodes XMNC1/XMNC2: units of two fingers, ABAB over BABA
cascodes = []
for y, order in ((50.6, "ABAB"), (68.5, "BABA")):
    units = []
    for k, kind in enumerate(order):
        nets = ["S1", "D", "S1"] if kind == "A" else ["S2", "VI", "S2"]
        units.append(Mos(-67.26 + k * 33.82, y, 16, 16, nets, [("VBNC", "t")] * 2))
    track(y + 1.0, every(units, "S1"), reach=(-3,))
    track(y + 3.0, every(units, "S2"), reach=(3,))
    track(y + 8.0, every(units, "D"), reach=(-9,))
    track(y + 10.0, every(units, "VI"), reach=(9,))
    track(units[0].head_y("t"), [x for unit in units for x in unit.gate("VBNC")], reach=(40,))
    cascodes.append(units[0])

# NMOS side risers
trunk(-3, [44.9, 51.6, 69.5])
trunk(3, [46.3, 53.6, 71.5])

# n-well over the PMOS half, with its ties
rect(NWELL, -69.7, 88.0, 69.7, 153.2)
for y in (88.7, 103.5, 125.0, 138.5, 151.5):
    ntap(y)
for x in (-RAIL, RAIL):
    trunk(x, [89.2, 104.0, 125.5, 139.0, 152.0])

# PMOS sources XMP3/XMP4, ABBAAB
# gate heads alternate top and bottom, so that P1 and P2 see alike IPB straps
sources = Mos(-25.29, 91.0, 4, 8, ["P1", "VDDA", "P2", "VDDA", "P1", "VDDA", "P2"], [("IPB", "t"), ("IPB", "b")] * 3, pmos=True)
# VDDA runs between P1 and P2 so that both see the same neighbours
track(92.2, sources.at("P1"), reach=(-4.5,))
track(93.0, sources.at("VDDA"), reach=(sources.cols[0], RAIL))
via2(RAIL, 93.0)
track(93.8, sources.at("P2"), reach=(4.5,))
for side in "tb":
    track(sources.head_y(side), [x for x, (_, s) in zip(sources.gate("IPB"), sources.gates) if s == side], reach=(28,))

# input chopper, PMOS half, straight above the NMOS half so that the columns share risers
choppers.append(Mos(-33.62, 91.0, 0.3, 0.45, ["INP", "G1", "INN", "G2", "INP"], [("AB", "t"), ("BB", "b")] * 2, pmos=True))
track(choppers[1].head_y("t"), choppers[1].gate("AB"))
track(choppers[1].head_y("b"), choppers[1].gate("BB"))
label(METAL2, "AB", choppers[1].gate("AB")[0], choppers[1].head_y("t"))
label(METAL2, "BB", choppers[1].gate("BB")[0], choppers[1].head_y("b"))
for half in choppers:
    for x in half.cols:
        stack(x, half.y + 0.15)
# INP has a column at each end; join them between the NMOS row and its tie
hline(47.8, choppers[0].cols[0], choppers[0].cols[4])
for x, name in zip(choppers[0].cols, ["INP", "G1", "INN", "G2", "INP"]):
    trunk(x, [44.75, 91.15] + ([47.8] if name == "INP" else []))
label(METAL3, "INP", choppers[0].cols[0], 70)
label(METAL3, "INN", choppers[0].cols[2], 70)

# source chopper XSD1..4: halves Q1 P1 Q2 and Q2 P2 Q1, CB gates on top and C below
left = Mos(-5.48, 97.0, 2, 0.45, ["Q1", "P1", "Q2"], [("CB", "t"), ("C", "b")], pmos=True)
right = Mos(3.52, 97.0, 2, 0.45, ["Q2", "P2", "Q1"], [("CB", "t"), ("C", "b")], pmos=True)
track(left.head_y("t"), left.gate("CB") + right.gate("CB"), reach=(1.5,))
track(left.head_y("b"), left.gate("C") + right.gate("C"), reach=(-1.5,))
stack(left.at("P1")[0], 98.0)
stack(right.at("P2")[0], 98.0)
trunk(-4.5, [92.2, 98.0])
trunk(4.5, [93.8, 98.0])

# PMOS cascodes XMPC3/XMPC4, mirrored about the chopper
upper = [Mos(-20.0, 97.0, 5, 2, ["Q1", "D", "Q1", "D"], [("VBPC", "t")] * 3, pmos=True),
         Mos(12.56, 97.0, 5, 2, ["VI", "Q2", "VI", "Q2"], [("VBPC", "t")] * 3, pmos=True)]
# The Q2 strap is stretched to mirror the Q1 strap, so both have the same length.
track(97.3, upper[0].at("Q1") + left.at("Q1") + right.at("Q1"))
track(98.7, upper[1].at("Q2") + left.at("Q2") + right.at("Q2"), reach=(-5.33,))
track(100.0, upper[0].at("D"), reach=(-9,))
track(100.0, upper[1].at("VI"), reach=(9,))
track(upper[0].head_y("t"), upper[0].gate("VBPC") + upper[1].gate("VBPC"), reach=(47,))

# chopper clocks and the folded outputs
trunk(-1.5, [outer.head_y("t"), left.head_y("b")])
trunk(1.5, [outer.head_y("b"), left.head_y("t")])
trunk(-9, [row.head_y("t") for row in mirror] + [58.6, 76.5, 100.0])
trunk(9, [60.6, 78.5, 100.0])
label(METAL3, "C", -1.5, 80)
label(METAL3, "CB", 1.5, 80)
label(METAL3, "VI", 9, 90)

# input pair XMP1/XMP2: units of four fingers, ABBA over BAAB, a dummy finger at each end
# G1 is contacted on top and G2 below, so one strap on each side serves a gate. The dummy fingers
# have gate, source and drain on T, so LVS drops them as shorted dummies.
pair = []
for y, outside, middle in ((106.0, ("F1", "G1"), ("F2", "G2")), (115.6, ("F2", "G2"), ("F1", "G1"))):
    nets, gates = ["T", "T"], [("T", "t")]
    for drain, gate in (outside, middle, middle, outside):
        nets += [drain, "T", drain, "T"]
        gates += [(gate, "t" if gate == "G1" else "b")] * 4
    row = Mos(-39.57, y, 8, 4, nets + ["T"], gates + [("T", "t")], pmos=True)
    row.tie_up(0, 0)
    row.tie_up(len(nets), -1)
    track(y + 1.0, row.at("T"))
    track(y + 3.5, row.at("F1"), reach=(-6,))
    track(y + 6.0, row.at("F2"), reach=(6,))
    track(row.head_y("t"), row.gate("G1"), reach=(-32.64,))
    track(row.head_y("b"), row.gate("G2"), reach=(-30.98,))
    pair.append(row)
trunk(-6, [row.y + 3.5 for row in mirror] + [45.6] + [row.y + 3.5 for row in pair])
trunk(6, [row.y + 6.0 for row in mirror] + [45.6] + [row.y + 6.0 for row in pair])
trunk(-32.64, [91.15] + [row.head_y("t") for row in pair])
trunk(-30.98, [91.15] + [row.head_y("b") for row in pair])

# bias cascodes: tail XMPTC, reference XMPRC, XMPNC for VBNC, diode XMPV for VBPC
tail = Mos(-23.95, 127.5, 5, 2, ["VT", "T"] * 10 + ["VT"], [("VBPC", "t")] * 20, pmos=True)
track(128.5, tail.at("T"))
track(131.0, tail.at("VT"))
reference = Mos(27.0, 127.5, 10, 1, ["VR", "IPB"] * 5 + ["VR"], [("IPB", "t")] * 10, pmos=True)
track(129.0, reference.at("VR"))
track(136.0, reference.at("IPB"), reach=(28,))
vbnc = Mos(43.0, 127.5, 10, 1, ["VN", "VBNC", "VN", "VBNC", "VN"], [("IPB", "t")] * 4, pmos=True)
track(131.5, vbnc.at("VN"), reach=(45,))
track(134.5, vbnc.at("VBNC"), reach=(40,))
track(reference.head_y("t"), reference.gate("IPB") + vbnc.gate("IPB"), reach=(28,))
vbpc = Mos(51.0, 127.5, 1, 6, ["VBPC", "VDDA"], [("VBPC", "t")], pmos=True)
vbpc.tie_up(0)
track(vbpc.head_y("t"), vbpc.at("VBPC") + vbpc.gate("VBPC"), reach=(47,))
track(128.0, vbpc.at("VDDA"), reach=(RAIL,))
via2(RAIL, 128.0)
track(tail.head_y("t"), tail.gate("VBPC"), reach=(47,))
trunk(0, [row.y + 1.0 for row in pair] + [128.5])

# bias mirror XMPT, XMPN, XMPR: 4u/8u fingers sharing VDDA columns
bias = [Mos(-54.62, 141.0, 4, 8, ["VDDA", "VT"] * 3 + ["VDDA", "VN"] + ["VDDA", "VR"] * 3, [("IPB", "t")] * 13, pmos=True),
        Mos(-58.81, 146.5, 4, 8, ["VDDA", "VT"] * 7 + ["VDDA"], [("IPB", "t")] * 14, pmos=True)]
for row in bias:
    track(row.y + 0.5, row.at("VDDA"), reach=(-RAIL, RAIL))
    for x in (-RAIL, RAIL):
        via2(x, row.y + 0.5)
    track(row.head_y("t"), row.gate("IPB"), reach=(28,))
track(142.5, bias[0].at("VT"), reach=(20,))
track(143.5, bias[0].at("VR"))
track(144.4, bias[0].at("VN"), reach=(45,))
track(148.5, bias[1].at("VT"), reach=(20,))

# bias risers
trunk(40, [diodes.head_y("t")] + [unit.head_y("t") for unit in cascodes] + [134.5])
trunk(47, [45.65, upper[0].head_y("t"), vbpc.head_y("t"), tail.head_y("t")])
trunk(28, [sources.head_y("b"), sources.head_y("t"), 136.0, reference.head_y("t")] + [row.head_y("t") for row in bias])
trunk(20, [131.0, 142.5, 148.5])
trunk(36, [129.0, 143.5])
trunk(45, [131.5, 144.4])
label(METAL3, "IPB", 28, 110)

# supplies: Metal3 rails at both sides
rect(METAL3, -RAIL - 0.5, -0.2, -RAIL + 0.5, 87.2)
rect(METAL3, RAIL - 0.5, -0.2, RAIL + 0.5, 87.2)
rect(METAL3, -RAIL - 0.5, 88.5, -RAIL + 0.5, 153.2)
rect(METAL3, RAIL - 0.5, 88.5, RAIL + 0.5, 153.2)
label(METAL3, "VSS", -RAIL, 40)
label(METAL3, "VDDA", -RAIL, 120)

# every device is 3.3 V, so one thick-oxide marker covers the block
rect(THICKOX, -71.5, -1.0, 71.5, 154.2)

write(sys.argv[1], cell)
