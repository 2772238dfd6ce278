"""The OTA of cells/ota.spice (subckt ota), drawn with gdstk for the core.

draw_ota(library) returns (cell, pins). The cell is about 94 x 44 um. Its vss rail runs
across the top and its vdda rail across the bottom, both met1 and 1 um wide over the cell's
full width. The pins inn and inp (over the input pair), pd and nbias (over the bias block)
and out (over xm7c) are met2 rectangles in the top 2 um. The cell carries no labels.

From the bottom up: the load mirror and the bias pfets in one n-well on the vdda rail, the
pair cascodes, the input pair with the tail on its right, then the vss rail. The bias block
lies between the tail and xm7, and Cc, Rz and xm6 fill the lower right under the second stage.
"""

import math

import gdstk

from devices import (MET1, MET2, MET3, MET4, NSDM, NWELL, mim_unit, mosfet, ntap,
                     poly_resistor, ptap, rect, via_stack)

# subckt ota's devices: kind, total w, l, fingers drawn
SIZES = {
    "xm1": ("nfet_01v8_lvt", 100, 1, 8),
    "xm2": ("nfet_01v8_lvt", 100, 1, 8),
    "xm1c": ("nfet_01v8_lvt", 10, 0.5, 2),
    "xm2c": ("nfet_01v8_lvt", 10, 0.5, 2),
    "xm3": ("pfet_01v8_lvt", 70, 4, 4),
    "xm4": ("pfet_01v8_lvt", 70, 4, 4),
    "xm5": ("nfet_01v8", 56, 2, 5),
    "xm6": ("pfet_01v8_lvt", 28, 0.8, 2),
    "xm7c": ("nfet_01v8", 44, 0.5, 5),
    "xm7": ("nfet_01v8", 88, 2, 10),
    "xmb3": ("nfet_01v8", 4, 2, 1),
    "xmb4": ("pfet_01v8", 4, 2, 1),
    "xmb1": ("pfet_01v8", 2, 2, 1),
    "xmb5": ("pfet_01v8", 2, 2, 1),
    "xmb2": ("nfet_01v8_lvt", 0.42, 4, 1),
    "xmb6": ("nfet_01v8", 0.42, 4, 1),
    "xmi1": ("pfet_01v8", 0.42, 0.5, 1),
    "xmi2": ("nfet_01v8", 0.42, 0.5, 1),
    "xms1": ("pfet_01v8", 1, 0.5, 1),
    "xms2": ("pfet_01v8", 1, 0.5, 1),
    "xms4": ("nfet_01v8", 1, 0.5, 1),
    "xms5": ("nfet_01v8", 1, 0.5, 1),
}
CC = 23.8       # Cc, a square cap_mim_m3_1
RZ = 8          # Rz body length, res_high_po_0p35

# pitches
RAIL = 1.0
GAP = 0.5       # diffusion gap between the pair's units
TAP = 0.41
TAP_GAP = 0.4   # diffusion to tap
TRACK = 0.3
LANE = 0.7      # the bias block's met2 lanes
PIN = 0.5

# rows and columns
PAIR_X = 8.6
TOP = 44.0
MIRROR_Y = 1.6
N2_Y = 20.1
VCAS_Y = 20.765
PAIR_Y = 28.2
D1_Y = PAIR_Y - 0.8
D2_Y = D1_Y - 0.6
INP_Y = 41.65
INN_Y = 42.25
DEVICE_TOP = TOP - RAIL - 0.7    # diffusion top of the turned nfets under the vss rail
PIN_LOW = TOP - 1.9
PIN_HIGH = TOP - 0.2


def device(name, w=None, nf=None, tag=""):
    kind, total, l, fingers = SIZES[name]
    return mosfet(kind, total if w is None else w, l, fingers if nf is None else nf,
                  name=f"ota_{name}{tag}")


def unit_of(name):
    """A two-finger unit of an interdigitated device."""
    kind, total, l, fingers = SIZES[name]
    return device(name, w=2 * total / fingers, nf=2, tag="_unit")


def dummy_of(name):
    kind, total, l, fingers = SIZES[name]
    return device(name, w=total / fingers, nf=1, tag="_dummy")


def extent(dev):
    (x0, y0), (x1, y1) = dev[0].get_polygons(layer=65, datatype=20)[0].bounding_box()
    return x0, y0, x1, y1


def moved(b, x, y, turn):
    x0, y0, x1, y1 = b
    if turn == "flip":
        return (x + x0, y - y1, x + x1, y - y0)
    if turn == "half":
        return (x - x1, y - y1, x - x0, y - y0)
    return (x + x0, y + y0, x + x1, y + y1)


def place(top, dev, x, y, turn=None):
    """Place a device by its origin; "flip" puts the gate below, "half" turns it over."""
    cell, pins = dev
    top.add(gdstk.Reference(cell, (x, y), rotation=math.pi if turn == "half" else 0,
                            x_reflection=turn == "flip"))
    placed = {key: moved(pin[2], x, y, turn) for key, pin in pins.items() if key != "strips"}
    placed["strips"] = [moved(strip, x, y, turn) for strip in pins.get("strips", [])]
    if "g" in pins:
        placed["diff"] = moved(extent(dev), x, y, turn)
    return placed


def place_half(top, dev, left, diff_top):
    """A device turned over, source bus up, with its diffusion's left and top edges given."""
    x0, y0, x1, y1 = extent(dev)
    return place(top, dev, left + x1, diff_top + y0, "half")


def box(cell, layer, x0, y0, x1, y1):
    return rect(cell, layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def hwire(cell, layer, x0, x1, y, width=TRACK):
    return box(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vwire(cell, layer, x, y0, y1, width=TRACK):
    return box(cell, layer, x - width / 2, y0, x + width / 2, y1)


def via(cell, x, y, bottom=MET1, top=MET2):
    return via_stack(cell, x, y, bottom, top)


def mid(b):
    return ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)


def draw_ota(library):
    top = gdstk.Cell("ota")

    # input pair: two-finger units ABBAABBA (xm1 A, xm2 B), a vss dummy at each end
    assert SIZES["xm1"][1:] == SIZES["xm2"][1:] and SIZES["xm1"][3] == 8
    pair_unit = unit_of("xm1")
    pair_dummy = dummy_of("xm1")
    left_dummy = place(top, pair_dummy, PAIR_X, PAIR_Y)
    x = left_dummy["diff"][2] + GAP
    units = []
    for side in "ABBAABBA":
        unit = place(top, pair_unit, x, PAIR_Y)
        units.append((side, unit))
        x = unit["diff"][2] + GAP
    right_dummy = place(top, pair_dummy, x, PAIR_Y)
    pair_left, pair_right = left_dummy["diff"][0], right_dummy["diff"][2]
    # one implant over the row: the units' own come closer than nsdm.1 allows
    box(top, NSDM, pair_left - 0.125, PAIR_Y - 0.125, pair_right + 0.125,
        left_dummy["diff"][3] + 0.125)

    # dummies: gate, source and drain to the vss rail
    for dummy in (left_dummy, right_dummy):
        box(top, MET1, dummy["s"][0], dummy["s"][3] - 0.3, dummy["d"][2], dummy["g"][3])
        vwire(top, MET1, mid(dummy["g"])[0], dummy["g"][1], TOP - RAIL / 2)

    # gates up to the inn (A) and inp (B) buses
    gate_y = mid(units[0][1]["g"])[1]
    gates = {"A": [], "B": []}
    for side, unit in units:
        xc = mid(unit["g"])[0]
        y = INN_Y if side == "A" else INP_Y
        vwire(top, MET1, xc, gate_y, y + 0.17, 0.32)
        via(top, xc, y)
        gates[side].append(xc)
    inn_x = (gates["A"][1] + gates["A"][2]) / 2
    inp_x = pair_right + TAP_GAP + TAP + 0.9
    hwire(top, MET2, gates["A"][0] - 0.2, gates["A"][-1] + 0.2, INN_Y)
    hwire(top, MET2, gates["B"][0] - 0.2, inp_x + TRACK / 2, INP_Y)
    vwire(top, MET2, inn_x, INN_Y - TRACK / 2, PIN_LOW, PIN)
    vwire(top, MET2, inp_x, INP_Y - TRACK / 2, PIN_LOW, PIN)
    pins = {
        "inn": (*MET2, vwire(top, MET2, inn_x, PIN_LOW, PIN_HIGH, PIN)),
        "inp": (*MET2, vwire(top, MET2, inp_x, PIN_LOW, PIN_HIGH, PIN)),
    }

    # drains down to the d1 (A) and d2 (B) buses; the tail bar joins the sources
    drains = {"A": [], "B": []}
    for side, unit in units:
        xc = mid(unit["d"])[0]
        y = D1_Y if side == "A" else D2_Y
        vwire(top, MET2, xc, y, unit["diff"][1] + 1.0, 0.26)
        via(top, xc, y)
        drains[side].append(xc)
    tail_low, tail_high = units[0][1]["s"][1], units[0][1]["s"][3]

    # p-taps beside the dummies
    left_tap = pair_left - TAP_GAP - TAP / 2
    right_tap = pair_right + TAP_GAP + TAP / 2
    for y in (30.0, 33.0, 36.0, 39.0):
        ptap(top, left_tap, y)
        hwire(top, MET1, left_tap, mid(left_dummy["s"])[0], y)
        ptap(top, right_tap, y)
        hwire(top, MET1, mid(right_dummy["d"])[0], right_tap, y)

    # cascodes past the pair's last B drain, gates down; sources up to d2 and d1
    cascode = device("xm1c")
    cascode_y = VCAS_Y + mid(cascode[1]["g"][2])[1]
    xm2c = place(top, cascode, drains["B"][-1] + 1.2, cascode_y, "flip")
    xm1c = place(top, cascode, xm2c["diff"][2] + 0.8, cascode_y, "flip")
    box(top, MET1, xm2c["s"][0], xm2c["s"][1], xm2c["s"][2], D2_Y + TRACK / 2)
    box(top, MET1, xm1c["s"][0], xm1c["s"][1], xm1c["s"][2], D1_Y + TRACK / 2)
    hwire(top, MET1, drains["B"][0] - 0.2, xm2c["s"][2], D2_Y)
    hwire(top, MET1, drains["A"][0] - 0.2, xm1c["s"][2], D1_Y)

    # a vss line with p-taps under the pair, fed from the left tap column
    tap_line = 23.75
    vwire(top, MET1, left_tap, tap_line, 39.0, 0.23)
    hwire(top, MET1, left_tap, xm2c["diff"][0] - 0.8, tap_line)
    for xc in (left_tap, 15.0, 21.0, 27.0, xm2c["diff"][0] - 1.0):
        ptap(top, xc, tap_line)

    # load mirror: two-finger units ABBA (xm3 A, xm4 B) with the drain inside, vdda dummies,
    # n-taps between all of them
    assert SIZES["xm3"][1:] == SIZES["xm4"][1:] and SIZES["xm3"][3] == 4
    mirror_unit = unit_of("xm3")
    mirror_dummy = dummy_of("xm3")
    x = 0.395
    columns = []
    mirror = []
    for part in "DABBAD":
        columns.append(x + TAP / 2)
        dev = mirror_dummy if part == "D" else mirror_unit
        placed = place(top, dev, x + TAP + TAP_GAP, MIRROR_Y)
        mirror.append((part, placed))
        x = placed["diff"][2] + TAP_GAP
    columns.append(x + TAP / 2)
    mirror_right = x + TAP

    # sources and dummies down to the vdda rail
    box(top, MET1, mirror[0][1]["s"][0], RAIL - 0.1, mirror[-1][1]["d"][2], RAIL + 0.3)
    for part, unit in mirror:
        if part == "D":
            for strip in unit["strips"]:
                box(top, MET1, strip[0], RAIL - 0.1, strip[2], strip[1] + 0.1)
            box(top, MET1, unit["s"][0], unit["s"][3] - 0.3, unit["d"][2], unit["g"][3])
        else:
            box(top, MET1, unit["s"][0], RAIL - 0.1, unit["s"][2], unit["s"][3])

    # n-taps between the units, tied to the source strips either side
    for i, xc in enumerate(columns):
        ntap(top, xc, 0.55, well=False)
        left = mirror[i - 1][1]["strips"][-1][0] if i > 0 else xc
        right = mirror[i][1]["strips"][0][2] if i < len(mirror) else xc
        for y in (4.0, 8.0, 12.0, 16.0):
            ntap(top, xc, y, well=False)
            box(top, MET1, left, y - 0.15, right, y + 0.15)

    # n1 joins the gates and the xm3 drains; the xm4 drains go up to the n2 bus
    active = [unit for part, unit in mirror if part != "D"]
    n1_bar = box(top, MET1, active[0]["g"][0], active[0]["g"][1], active[-1]["g"][2],
                 active[0]["g"][3])
    n1_y = mid(n1_bar)[1]
    n2_drains = []
    for part, unit in mirror:
        xc = mid(unit["d"])[0]
        if part == "A":
            vwire(top, MET2, xc, unit["diff"][3] - 1.0, n1_y, 0.26)
            via(top, xc, n1_y)
        elif part == "B":
            vwire(top, MET2, xc, unit["diff"][3] - 1.0, N2_Y + TRACK / 2, 0.26)
            n2_drains.append(xc)

    # cascode drains: xm1c to n1, xm2c to n2
    vwire(top, MET2, mid(xm1c["d"])[0], n1_y, xm1c["diff"][1] + 1.0, 0.26)
    via(top, mid(xm1c["d"])[0], n1_y)
    vwire(top, MET2, mid(xm2c["d"])[0], N2_Y - TRACK / 2, xm2c["diff"][1] + 1.0, 0.26)
    hwire(top, MET2, n2_drains[0] - 0.13, mid(xm2c["d"])[0] + 0.13, N2_Y)
    n2_x = (n2_drains[1] + mid(xm2c["d"])[0]) / 2
    via(top, n2_x, N2_Y, MET2, MET3)

    # tail, turned over: source bus up to the vss rail, drains down to the tail bar
    xm5 = place_half(top, device("xm5"), inp_x + 0.9, DEVICE_TOP)
    box(top, MET1, xm5["s"][0], xm5["s"][1], xm5["s"][2], TOP - RAIL / 2)
    tail_y = (tail_low + tail_high) / 2
    for strip in xm5["strips"][1::2]:
        vwire(top, MET2, mid(strip)[0], tail_y, xm5["diff"][1] + 1.0, 0.26)
        via(top, mid(strip)[0], tail_y)

    # bias block: nfets under the vss rail, pfets in the well, met2 lanes on their right
    column_x = xm5["diff"][2] + 1.8
    lanes = {net: column_x + 5.28 + i * LANE
             for i, net in enumerate(("pd", "pdb", "pb", "vcas", "n2", "vcn"))}
    lanes["nbias"] = lanes["n2"]

    spine = column_x - 0.55
    vwire(top, MET1, spine, 28.7, TOP - RAIL / 2, 0.26)
    ptap(top, spine, 29.0)
    nfets = {name: place(top, device(name), column_x, y)
             for name, y in (("xmb3", 37.4), ("xmb6", 35.6), ("xms5", 33.4), ("xms4", 31.4),
                             ("xmi2", 29.6))}
    for fet in nfets.values():
        hwire(top, MET1, spine, mid(fet["s"])[0], mid(fet["s"])[1])
    nfets["xmb2"] = place(top, device("xmb2"), column_x, tail_high - 0.375)
    box(top, MET1, units[0][1]["s"][0], tail_low, nfets["xmb2"]["s"][2], tail_high)

    pfets = {name: place(top, device(name), column_x, y)
             for name, y in (("xmb4", 14.3), ("xmb1", 11.2), ("xmb5", 8.1), ("xms2", 5.9),
                             ("xms1", 3.9), ("xmi1", 2.0))}
    well_spine = mirror_right + 0.3
    vwire(top, MET1, well_spine, RAIL - 0.1, 19.0, 0.26)
    for fet in pfets.values():
        hwire(top, MET1, well_spine, mid(fet["s"])[0], mid(fet["s"])[1])
    for y in (4.0, 8.0, 12.0, 16.0):
        hwire(top, MET1, columns[-1], well_spine, y)
    ntap(top, column_x + 1.0, 0.55, well=False)

    connections = [
        ("xmb3", "d", "pb"), ("xmb3", "g", "nbias"),
        ("xmb6", "d", "vcn"), ("xmb6", "g", "vcn"),
        ("xms5", "d", "vcn"), ("xms5", "g", "pd"),
        ("xms4", "d", "vcas"), ("xms4", "g", "pd"),
        ("xmi2", "d", "pdb"), ("xmi2", "g", "pd"),
        ("xmb2", "d", "vcas"), ("xmb2", "g", "vcas"),
        ("xmb4", "d", "pb"), ("xmb4", "g", "pb"),
        ("xmb1", "d", "vcas"), ("xmb1", "g", "pb"),
        ("xmb5", "d", "vcn"), ("xmb5", "g", "pb"),
        ("xms2", "d", "pb"), ("xms2", "g", "pdb"),
        ("xms1", "d", "n2"), ("xms1", "g", "pdb"),
        ("xmi1", "d", "pdb"), ("xmi1", "g", "pd"),
    ]
    taps = {}
    for name, key, net in connections:
        b = {**nfets, **pfets}[name][key]
        y = mid(b)[1]
        hwire(top, MET1, mid(b)[0], lanes[net], y)
        via(top, lanes[net], y)
        taps.setdefault(net, []).append(y)

    # lanes: vcas meets the cascode gates, n2 the bus over Cc; pd and nbias rise to their
    # pins at full width from their last via, which leaves no notch under the pin
    vcn_y = TOP - RAIL - 0.45
    nbias_y = mid(xm5["g"])[1]
    spans = {net: (min(ys), max(ys)) for net, ys in taps.items()}
    spans["vcas"] = (spans["vcas"][0], max(spans["vcas"][1], VCAS_Y))
    spans["n2"] = (spans["n2"][0], N2_Y)
    spans["vcn"] = (spans["vcn"][0], vcn_y)
    spans["nbias"] = (nbias_y, spans["nbias"][1])
    for net, (low, high) in spans.items():
        if net in ("pd", "nbias"):
            vwire(top, MET2, lanes[net], low - 0.185, high, TRACK)
            vwire(top, MET2, lanes[net], high - 0.185, PIN_LOW, PIN)
            pins[net] = (*MET2, vwire(top, MET2, lanes[net], PIN_LOW, PIN_HIGH, PIN))
        else:
            vwire(top, MET2, lanes[net], low - 0.185, high + 0.185, TRACK)
    hwire(top, MET1, xm2c["g"][0], lanes["vcas"], VCAS_Y, 0.32)
    via(top, lanes["vcas"], VCAS_Y)
    via(top, lanes["n2"], N2_Y, MET2, MET3)

    # second stage: xm7 turned over right of the lanes, xm7c beside it
    xm7 = place_half(top, device("xm7"), lanes["vcn"] + 0.8, DEVICE_TOP)
    box(top, MET1, xm7["s"][0], xm7["s"][1], xm7["s"][2], TOP - RAIL / 2)
    xm7c_dev = device("xm7c")
    xm7c = place(top, xm7c_dev, xm7["diff"][2] + 1.6, TOP - RAIL - 0.4 - xm7c_dev[1]["g"][2][3])
    d7_y = min(xm7["g"][1], xm7c["s"][1]) - 0.5
    for strip in xm7["strips"][1::2]:
        vwire(top, MET2, mid(strip)[0], d7_y, xm7["diff"][1] + 1.0, 0.26)
        via(top, mid(strip)[0], d7_y)
    hwire(top, MET1, mid(xm7["strips"][-2])[0], xm7c["s"][2], d7_y)
    box(top, MET1, xm7c["s"][0], d7_y, xm7c["s"][2], xm7c["s"][3])

    # p-tap between xm7 and xm7c on xm7's outer source strip. None goes on xm7's left,
    # because there it would meet the met1 stubs of the vcn lane.
    tap_y = xm7c["diff"][1] + 1.0
    tap_x = xm7["diff"][2] + TAP_GAP + TAP / 2 + 0.1
    ptap(top, tap_x, tap_y)
    hwire(top, MET1, mid(xm7["strips"][0])[0], tap_x, tap_y)

    # nbias on met3 from the tail's gate past its lane to xm7's gate
    nbias_left = xm5["g"][2] - 0.7
    xm7_gate = xm7["g"][0] + 0.7
    via(top, nbias_left, nbias_y, MET1, MET3)
    via(top, lanes["nbias"], nbias_y, MET2, MET3)
    via(top, xm7_gate, mid(xm7["g"])[1], MET1, MET3)
    hwire(top, MET3, nbias_left, xm7_gate, nbias_y, 0.5)
    vwire(top, MET3, xm7_gate, mid(xm7["g"])[1], nbias_y, 0.5)

    # vcn on met3 over xm7 to a stub of xm7c's gate
    stub = xm7c["g"][0] - 0.6
    box(top, MET1, stub - 0.2, xm7c["g"][1], xm7c["g"][2], xm7c["g"][3])
    via(top, stub, mid(xm7c["g"])[1], MET1, MET3)
    via(top, lanes["vcn"], vcn_y, MET2, MET3)
    hwire(top, MET3, lanes["vcn"], stub, vcn_y, 0.5)
    vwire(top, MET3, stub, vcn_y, mid(xm7c["g"])[1], 0.5)

    # out: xm7c's drains up to the pin
    out_drains = xm7c["strips"][1::2]
    box(top, MET2, out_drains[0][0], xm7c["diff"][3] - 1.0, out_drains[-1][2], PIN_LOW)
    pins["out"] = (*MET2, box(top, MET2, out_drains[0][0], PIN_LOW, out_drains[-1][2],
                              PIN_HIGH))

    # Cc under the second stage: top plate cz, bottom plate n2
    cc_cell, cc_pins = mim_unit(CC, CC, name="ota_cc")
    top.add(gdstk.Reference(cc_cell, (lanes["vcn"] + 1.14, MIRROR_Y)))
    cc_top = moved(cc_pins["top"][2], lanes["vcn"] + 1.14, MIRROR_Y, None)
    cc_bottom = moved(cc_pins["bottom"][2], lanes["vcn"] + 1.14, MIRROR_Y, None)
    hwire(top, MET3, n2_x, cc_bottom[0] + 0.5, N2_Y, 0.5)

    # xm6 right of Cc in its own well, out rising from its drain into xm7c's drain bus
    xm6 = place(top, device("xm6"), cc_bottom[2] + 0.9, MIRROR_Y)
    out_x = mid(xm6["d"])[0]
    assert out_drains[0][0] < out_x < out_drains[-1][2]
    box(top, MET1, xm6["s"][0], RAIL - 0.1, xm6["s"][2], xm6["s"][3])
    xm6_tap = xm6["diff"][2] + TAP_GAP + TAP / 2
    ntap(top, xm6_tap, 0.55, well=False)

    # n-taps at most 4 um apart up xm6's height
    span = xm6["diff"][3] - 0.6 - 4.0
    count = math.ceil(span / 4.0) + 1
    for i in range(count):
        y = 4.0 + i * span / (count - 1)
        ntap(top, xm6_tap, y, well=False)
        hwire(top, MET1, mid(xm6["strips"][-1])[0], xm6_tap, y)
    box(top, NWELL, xm6["diff"][0] - 0.6, 0, xm6_tap + 0.6, xm6["diff"][3] + 0.2)
    vwire(top, MET2, out_x, xm6["diff"][3] - 1.0, xm7c["diff"][1] + 1.0, 0.4)
    xm6_gate = xm6["g"][0] + 0.2
    via(top, xm6_gate, mid(xm6["g"])[1], MET1, MET3)
    box(top, MET3, cc_bottom[2] - 0.5, mid(xm6["g"])[1] - 0.25, xm6_gate + 0.25,
        mid(xm6["g"])[1] + 0.25)

    # Rz standing above xm6, right of out: head b to out, head a down to a via stack onto
    # Cc's top plate; the stack keeps 1.2 um of met3 clearance from the bottom plate
    # (capm.2b_a)
    rz_cell, rz_pins = poly_resistor(RZ, name="ota_rz")
    cz_y = mid(xm6["g"])[1] + 2.0
    rz_x = out_x + 0.7
    top.add(gdstk.Reference(rz_cell, (rz_x, cz_y + 0.6)))
    head_a = moved(rz_pins["a"][2], rz_x, cz_y + 0.6, None)
    head_b = moved(rz_pins["b"][2], rz_x, cz_y + 0.6, None)
    hwire(top, MET1, mid(head_b)[0], out_x, mid(head_b)[1])
    via(top, out_x, mid(head_b)[1])
    vwire(top, MET1, mid(head_a)[0], cz_y, head_a[3], 0.29)
    via(top, mid(head_a)[0], cz_y, MET1, MET4)
    hwire(top, MET4, cc_top[2] - 1.0, mid(head_a)[0], cz_y, 0.5)

    # one n-well for the mirror and the bias pfets
    well_right = column_x + 3.08
    box(top, NWELL, 0, 0, well_right, 19.3)

    # rails, with p-taps under the vss rail
    right = xm6_tap + 0.6
    pins["vdda"] = (*MET1, box(top, MET1, 0, 0, right, RAIL))
    pins["vss"] = (*MET1, box(top, MET1, 0, TOP - RAIL, right, TOP))
    for i in range(int(right // 4)):
        ptap(top, 2.0 + 4 * i, TOP - RAIL / 2)

    for cell in top.dependencies(True):
        if cell not in library.cells:
            library.add(cell)
    library.add(top)
    return top, pins
