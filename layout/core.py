import os
import pya

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"

LAYER = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
    "m2pin": (10, 2), "m3pin": (30, 2), "m4pin": (50, 2),
}
LAYER = {name: ly.layer(*pair) for name, pair in LAYER.items()}
METALS = ["m1", "m2", "m3", "m4", "m5"]
PITCH = 0.8


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, x, y, lower, upper):
    for level in range(METALS.index(lower), METALS.index(upper)):
        box(cell, METALS[level], x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        box(cell, "via%d" % (level + 1), x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(cell, METALS[level + 1], x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def label(cell, layer, text, x, y):
    box(cell, layer, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cell.shapes(LAYER[layer]).insert(pya.DText(text, pya.DTrans(x, y)))


def pcell(cell, name, params, x, y):
    variant = ly.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, y)))


# row of fingers
# each entry is ("n" or "p", w, l, drain, gate, source) or ("tap", net); every
# finger is its own PCell with one gate, so the gate contact is drawn here.
# Taps run the row's full height, since a 16 um finger beside a 1 um tap
# leaves its far corner more than 20 um away (LU.a, LU.b).
def row(cell, kind, y, entries):
    pins = []
    x = 0.0
    top = max(entry[1] for entry in entries if entry[0] != "tap")
    for entry in entries:
        if entry[0] == "tap":
            x += 0.8
            pcell(cell, "ntap1" if kind == "p" else "ptap1", {"w": "1u", "l": "%gu" % max(top, 1.0)}, x, y)
            via(cell, x + 0.5, y + 0.5, "m1", "m2")
            pins.append((entry[1], x + 0.5, y + 0.5))
            x += 1.0 + 1.8
            continue
        _, w, l, drain, gate, source = entry
        device = "pmosHV" if kind == "p" else "nmosHV"
        pcell(cell, device, {"w": "%gu" % w, "l": "%gu" % l, "ng": "1"}, x, y)
        left, right, middle = x + 0.15, x + l + 0.53, x + 0.34 + l / 2
        for net, px in ((source, left), (drain, right)):
            box(cell, "m1", px - 0.15, y + w - 0.4, px + 0.15, y + w - 0.1)
            via(cell, px, y + w - 0.25, "m1", "m2")
            pins.append((net, px, y + w - 0.25))
        box(cell, "poly", x + 0.34, y + w, x + 0.34 + l, y + w + 0.74)
        box(cell, "cont", middle - 0.08, y + w + 0.42, middle + 0.08, y + w + 0.58)
        via(cell, middle, y + w + 0.5, "m1", "m2")
        pins.append((gate, middle, y + w + 0.5))
        x += l + 0.68 + 1.2
    width = x - 1.2
    if kind == "p":
        box(cell, "nwell", -0.62, y - 0.62, width + 0.62, y + top + 0.62)
    box(cell, "tgo", -0.62, y - 0.62, width + 0.62, y + top + 1.0)
    return pins, y + top + 1.0, width


# straight wires: a track for each net above the row, stubs up to it
def channel(cell, pins, y, tracks):
    order = sorted({net for net, _, _ in pins})
    for net in order:
        track = y + 1.0 + PITCH * order.index(net)
        xs = [px for n, px, _ in pins if n == net]
        for n, px, py in pins:
            if n == net:
                box(cell, "m2", px - 0.15, py - 0.15, px + 0.15, track + 0.15)
                via(cell, px, track, "m2", "m3")
        tracks.setdefault(net, []).append((track, min(xs), max(xs)))
    return y + 1.0 + PITCH * len(order) + 1.0


def spines(cell, tracks, order, bottom, extra):
    place = {}
    for index, net in enumerate(order):
        x = -1.5 - PITCH * index
        ys = [t for t, _, _ in tracks.get(net, [])] + extra.get(net, [])
        place[net] = (x, min(ys))
        for track, _, right in tracks.get(net, []):
            box(cell, "m3", x - 0.15, track - 0.15, right + 0.15, track + 0.15)
            via(cell, x, track, "m3", "m4")
        if net in extra or len(tracks.get(net, [])) > 1:
            low = min(ys + ([bottom[net]] if net in bottom else []))
            box(cell, "m4", x - 0.15, low - 0.5, x + 0.15, max(ys) + 0.5)
            if net in bottom:
                via(cell, x, bottom[net], "m3", "m4")
    for net, entries in tracks.items():
        if net not in place:
            for track, left, right in entries:
                box(cell, "m3", left - 0.15, track - 0.15, right + 0.15, track + 0.15)
    return place


def repeat(count, entry):
    return [entry] * count


# rhigh strips side by side, 100 kOhm each
# each entry is (net at the top, net at the bottom); two strips that share a
# bottom net are joined there, and a strip with one net on both ends is a dummy
RESISTOR_PITCH = 3.0


def resistors(cell, x, y, entries):
    pins = []
    low, high = y - 0.28, y + 67.6 + 0.28
    centres = [x + 0.5 + RESISTOR_PITCH * index for index in range(len(entries))]
    for centre, (upper, lower) in zip(centres, entries):
        pcell(cell, "rhigh", {"w": "1u", "l": "67.6u", "b": "0"}, centre - 0.5, y)
        via(cell, centre, high, "m1", "m2")
        pins.append((upper, centre, high))
        if upper == lower:
            via(cell, centre, low, "m1", "m2")
            box(cell, "m2", centre - 0.15, low - 0.15, centre + 0.15, high + 0.15)

    joints = {}
    for index, (upper, lower) in enumerate(entries):
        if upper != lower:
            joints.setdefault(lower, []).append(index)
    for first, second in joints.values():
        if second == first + 1:
            box(cell, "m1", centres[first] - 0.48, low - 0.13, centres[second] + 0.48, low + 0.13)
        else:
            via(cell, centres[first], low, "m1", "m2")
            via(cell, centres[second], low, "m1", "m2")
            box(cell, "m2", centres[first] - 0.15, low - 0.15, centres[second] + 0.15, low + 0.15)
    return pins, high + 0.5


# one conveyor; the second is its mirror image
SHARED = ["vss", "vdd", "vbp", "vbpc", "vbn", "vbnc", "vb34"]
PORTS = ["y", "x", "xfb", "zp", "zm1", "zm2"]

# mn1 and mn2 in 5/14 units, mn3 and mn4 in 8/8 units, one palindrome
mn1 = ("n", 5, 14, "x", "g", "s")
mn2 = ("n", 5, 14, "zp", "g", "s")
mn3 = ("n", 8, 8, "zm1", "vb34", "s")
mn4 = ("n", 8, 8, "zm2", "vb34", "s")
mn_dummy = ("n", 5, 14, "vss", "vss", "vss")
half_mirror = [("tap", "vss"), mn_dummy, mn1, ("tap", "vss"), mn2, mn3, ("tap", "vss"),
               mn1, mn2, ("tap", "vss"), mn4]
# tail cascode in 8/2 units at both ends of the row
cascode = repeat(3, ("n", 8, 2, "s", "vbnc", "ctail"))
mirror_row = [("tap", "vss")] + cascode + half_mirror + half_mirror[::-1] + cascode + [("tap", "vss")]

# 4 i_b tail as four series devices in 13/4 units, abcd dcba repeated, so
# the four share one centroid
tail1 = ("n", 13, 4, "ctail", "vbn", "t1")
tail2 = ("n", 13, 4, "t1", "vbn", "t2")
tail3 = ("n", 13, 4, "t2", "vbn", "t3")
tail4 = ("n", 13, 4, "t3", "vbn", "vss")
tail_group = [tail1, tail2, tail3, tail4]
tail_row = [("tap", "vss")]
for group in 4 * [tail_group, tail_group[::-1]]:
    tail_row += group + [("tap", "vss")]

# op-amp load and its cascodes, each in 4 um units
load1 = ("n", 4, 16, "low", "mir", "l1")
load2 = ("n", 4, 16, "comp", "mir", "l2")
load_dummy = ("n", 4, 16, "vss", "vss", "vss")
cas1 = ("n", 4, 1, "mir", "vbnc", "low")
cas2 = ("n", 4, 1, "g", "vbnc", "comp")
cas_dummy = ("n", 4, 1, "vss", "vss", "vss")
load_row = [("tap", "vss"), load_dummy, load1, ("tap", "vss"), load2, load2, ("tap", "vss"),
            load1, load_dummy, ("tap", "vss"), cas_dummy, cas1, cas2, cas2, cas1, cas_dummy, ("tap", "vss")]

# i_b sources in 2.5/10 units, the x branch as two series halves of four
x1 = ("p", 2.5, 10, "sxm", "vbp", "vdd")
x2 = ("p", 2.5, 10, "sx", "vbp", "sxm")
sp = ("p", 2.5, 10, "sp", "vbp", "vdd")
sm1 = ("p", 2.5, 10, "sm1", "vbp", "vdd")
sm2 = ("p", 2.5, 10, "sm2", "vbp", "vdd")
source_dummy = ("p", 2.5, 10, "vdd", "vdd", "vdd")
half_sources = [("tap", "vdd"), source_dummy, x1, ("tap", "vdd"), sp, x2, ("tap", "vdd"),
                sm1, x1, ("tap", "vdd"), sm2, x2]
source_row = half_sources + [("tap", "vdd")] + half_sources[::-1]

cascode_row = [("tap", "vdd"), ("p", 8, 2, "x", "vbpc", "sx"), ("p", 8, 2, "zp", "vbpc", "sp"),
               ("p", 8, 2, "zm1", "vbpc", "sm1"), ("p", 8, 2, "zm2", "vbpc", "sm2"), ("tap", "vdd"),
               ("p", 1, 6, "otail", "vbp", "vdd"), ("tap", "vdd")]

in1 = ("p", 10, 2, "mir", "xfb", "s1")
in2 = ("p", 10, 2, "g", "y", "s2")
pair_dummy = ("p", 10, 2, "otail", "otail", "otail")
pair_row = [("tap", "otail"), pair_dummy, in1, in2, in2, in1, ("tap", "otail"),
            in1, in2, in2, in1, pair_dummy, ("tap", "otail")]

# pair and load degeneration, each pair of sides abba between dummies
degeneration = [("vss", "vss"), ("s1", "d1"), ("s2", "d2"), ("otail", "d2"), ("otail", "d1"),
                ("l1", "e1"), ("l2", "e2"), ("vss", "e2"), ("vss", "e1"), ("vss", "vss")]


def stack(cell, rows, y, tracks, widths):
    for kind, entries in rows:
        y += 3.0 if kind == "p" else 1.5
        pins, top, width = row(cell, kind, y, entries)
        widths.append(width)
        y = channel(cell, pins, top, tracks)
    return y


def conveyor(cell, bus):
    tracks = {}
    widths = []
    lower = (("n", mirror_row), ("n", tail_row), ("n", load_row), ("p", source_row))
    y = stack(cell, lower, 0.0, tracks, widths)
    base = y + 3.0
    y = stack(cell, (("p", cascode_row), ("p", pair_row)), y, tracks, widths)

    # miller capacitor beside the pair, x on the top plate
    # Both plates are reached above the pair's channel, so the x and comp
    # links pass over none of the op-amp's tracks.
    cap_left = max(widths[-2:]) + 4.0
    pcell(cell, "cmim", {"w": "66u", "l": "66u"}, cap_left, base + 0.6)
    cap_comp, cap_x = y + 2.0, y + 6.0
    assert cap_x + 1.0 < base + 66.6
    box(cell, "topmetal1", -6.0, cap_x - 1.0, cap_left + 1.4, cap_x + 1.0)
    box(cell, "topvia1", -5.21, cap_x - 0.21, -4.79, cap_x + 0.21)
    box(cell, "m5", -5.5, cap_x - 0.5, -4.5, cap_x + 0.5)
    box(cell, "m5", -2.0, cap_comp - 1.0, cap_left + 0.4, cap_comp + 1.0)

    # degeneration strips right of the capacitor
    pins, top = resistors(cell, cap_left + 71.0, base + 2.0, degeneration)
    y = channel(cell, pins, top, tracks)

    order = [net for net in SHARED + PORTS + ["comp"] if net in tracks or net == "comp"]
    order += sorted(net for net in tracks if net not in order and len(tracks[net]) > 1)
    extra = {net: [] for net in SHARED + PORTS}
    extra["x"] = [cap_x]
    extra["comp"] = [cap_comp]
    place = spines(cell, tracks, order, bus, extra)
    box(cell, "m5", place["x"][0] - 0.15, cap_x - 0.15, -4.5, cap_x + 0.15)
    via(cell, place["x"][0], cap_x, "m4", "m5")
    box(cell, "m5", place["comp"][0] - 0.15, cap_comp - 0.15, -2.0, cap_comp + 0.15)
    via(cell, place["comp"][0], cap_comp, "m4", "m5")
    return place, max(widths)


# floorplan: conveyor b mirrors conveyor a about the axis through r_x
top = ly.create_cell("core")
half = ly.create_cell("core_conveyor")
bus = {net: -2.0 - PITCH * index for index, net in enumerate(SHARED)}
place, width = conveyor(half, bus)
axis = width + 14.0
top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(0, False, 0, 0)))
top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(2, True, 2 * axis, 0)))

gutter = min(x for x, _ in place.values())
left, right = gutter - 1.0, 2 * axis - gutter + 1.0
for net, track in bus.items():
    box(top, "m3", left, track - 0.15, right, track + 0.15)
    label(top, "m3pin", net, left + 0.5, track)
for net in PORTS:
    x, y = place[net]
    label(top, "m4pin", net + "a", x, y)
    label(top, "m4pin", net + "b", 2 * axis - x, y)

# r_x: four segments between two dummies, bottom pads at y = 2
rx_pitch = 3.0
rx_left = axis - 2.5 * rx_pitch - 0.5
for index in range(6):
    x = rx_left + rx_pitch * index
    pcell(top, "rhigh", {"w": "1u", "l": "67.6u", "b": "0"}, x, 2.0)
bottom, upper = 2.0 - 0.28, 2.0 + 67.6 + 0.28
for first, second, y in ((1, 2, upper), (2, 3, bottom), (3, 4, upper)):
    box(top, "m1", rx_left + rx_pitch * first + 0.02, y - 0.13, rx_left + rx_pitch * second + 0.98, y + 0.13)
for index in (0, 5):
    x = rx_left + rx_pitch * index + 0.5
    via(top, x, bottom, "m1", "m2")
    via(top, x, upper, "m1", "m2")
    box(top, "m2", x - 0.15, bus["vss"] - 0.15, x + 0.15, upper + 0.15)
    via(top, x, bus["vss"], "m2", "m3")
for index, name in ((1, "ra"), (4, "rb")):
    x = rx_left + rx_pitch * index + 0.5
    via(top, x, bottom, "m1", "m2")
    box(top, "m2", x - 0.15, bottom - 1.5, x + 0.15, bottom + 0.15)
    label(top, "m2pin", name, x, bottom - 1.35)

os.makedirs("build/layout", exist_ok=True)
ly.write("build/layout/core.gds")
