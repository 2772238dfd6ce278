#!/usr/bin/env python3
"""Integrator core: Cp and Cf as one common-centroid MIM array, the packet switches with plate
A's dummy, the reset and park switches, and the OTA of ota.py. Writes the GDS named on the
command line, top cell core.

Each top plate's wire runs on met4 straight over its bottom plate's met3 wire (plate_a over
plate_b, pdin over va), so the wiring adds to Cp and Cf alike and little to plate A's or
the summing node's capacitance to anything else. Plate A's capacitance to the summing node
counts as much as its capacitance to ground, because plate A swings by Vs whenever it
leaves S.

A grounded met3 shield runs between the bottom plates and wires of Cp and those of Cf.
Plate B sits on S during a down dump, so any plate_b to va capacitance acts as feedback
capacitance for down packets alone.
"""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev  # noqa: E402
from devices import (MET1, MET2, MET3, MET4, NWELL, POLY, centre, label, pad, rect,  # noqa: E402
                     via_stack)

# device sizes, from cells/core.spice and cells/packet.spice: (kind, w, l, nf)
PACKET_SWITCH = {
    "n": ("nfet_01v8_lvt", 1, 0.15, 1),
    "p": ("pfet_01v8_lvt", 1, 0.35, 1),
    "dn": ("nfet_01v8", 0.42, 0.15, 1),
    "dp": ("pfet_01v8", 0.84, 0.15, 1),
}
PARK_SWITCH = {
    "n": ("nfet_01v8_lvt", 1, 0.15, 1),
    "p": ("pfet_01v8_lvt", 1, 0.35, 1),
    "dn": ("nfet_01v8", 0.42, 0.15, 1),
    "dp": ("pfet_01v8", 0.84, 0.25, 1),
}
RESET_SWITCH = {
    "n": ("nfet_01v8_lvt", 48, 0.15, 8),
    "p": ("pfet_01v8_lvt", 96, 0.35, 8),
    "dn": ("nfet_01v8", 2, 0.15, 1),
    "dp": ("pfet_01v8", 4, 0.25, 1),
}
MIM = (4.85, 4.85)
# cf units on cp's sites, smaller by the extracted wiring and reset switch across cf. Steps
# of 0.01 keep them centred on the grid.
CF_MIM = (4.74, 4.74)
SIZES = {"cp": MIM, "cf": CF_MIM}
# dummy's trim to vss, sized from the extracted plate A and dummy loads
TRIM = (2.05, 2.05)
TRIM_GAP = 0.5

# array: A is a Cp unit (plate_a over plate_b), B a Cf unit (pdin over va)
ROWS = ["ABBA", "BAAB", "BAAB", "ABBA"]
ROLES = {"A": "cp", "B": "cf"}
PITCH = 9.4
WIRE = 0.5
SPINE = 1.0
SPINE_GAP = 2.5
# bottom plate past the capm
MARGIN = 0.14
# grounded met3 between bottom plates and wires of the two roles
SHIELD = 0.3
SHIELD_SPACE = 0.3
# Magic's capm.11: capm to unrelated met3
CAPM_CLEAR = 1.34
SHIELD_RISER = 0.8

# switch row, left to right; each dummy switch sits one cell left of its twin
ROW = ["dummy_am", "am", "dummy_pre", "pre", "dummy_as", "as", "bm", "bs", "park"]
SWITCH_WIDTH = 6.4
BUS_PITCH = 1.2
BUS_TOP = -5.0
ROW_TOP = -10.0
PHASE_Y = -17.6
RESET_GAP = 2.5
OTA_GAP = 5.0

# (net on the drain side x, net on the source side y, gate)
SWITCHES = {
    "pre": ("plate_a", "vrefp", "p_pre"),
    "as": ("plate_a", "pdin", "p_as"),
    "am": ("plate_a", "vmid", "p_am"),
    "bm": ("plate_b", "vmid", "p_bm"),
    "bs": ("plate_b", "pdin", "p_bs"),
    "dummy_pre": ("dummy", "vrefn", "p_pre"),
    "dummy_as": ("dummy", "pdin", "p_as"),
    "dummy_am": ("dummy", "vmid", "vss"),
    "park": ("pdin", "vmid", "pd"),
    "reset": ("va", "pdin", "rst"),
}
BUSES = ["plate_a", "dummy", "pdin", "vmid"]
# probed inverter outputs: net, switch
PROBED = {"as_b": "as", "bs_b": "bs"}


def array_units(rows=ROWS):
    """Each unit's row, column, role, size and lower-left capm corner; row 0 is the top row.

    Every unit is centred on a site of cp's size, whatever its own size.
    """
    units = []
    for r, row in enumerate(rows):
        for c, letter in enumerate(row):
            role = ROLES[letter]
            w, l = SIZES[role]
            units.append({"row": r, "col": c, "role": role, "size": (w, l),
                          "x": c * PITCH + (MIM[0] - w) / 2,
                          "y": (len(rows) - 1 - r) * PITCH + (MIM[1] - l) / 2})
    return units


def array_size():
    return (len(ROWS[0]) - 1) * PITCH + MIM[0], (len(ROWS) - 1) * PITCH + MIM[1]


def channel(k):
    """Centre of the wiring channel left of column k; odd channels carry cp, even ones cf."""
    return k * PITCH - (PITCH - MIM[0]) / 2


def x_column():
    """Centre of a packet switch's x column."""
    _, pins = switch(gdstk.Library(), "packet_switch", PACKET_SWITCH, SWITCH_WIDTH)
    return centre(pins["x"])[0]


def row_origin():
    """Left edge of the switch row, which puts am's x column under channel 1."""
    return channel(1) - ROW.index("am") * SWITCH_WIDTH - x_column()


def plate_wires():
    """Plate A's wire and the dummy's, as drawn: {net: [(layer, (x0, y0, x1, y1)), ...]}.

    Plate A's wire is its met4 bus over its three switches and the riser from the bus to
    the array's plate_a spine. The dummy's is the same pair one bus pitch lower, the bus
    one switch to the left and the riser beside plate A's.
    """
    x0 = row_origin()
    column = x_column()
    riser = channel(1)
    spine = -SPINE_GAP - SPINE
    wires = {}
    for net, shift in (("plate_a", 0), ("dummy", 1)):
        taps = [x0 + ROW.index(s) * SWITCH_WIDTH + column for s in ROW if SWITCHES[s][0] == net]
        y = BUS_TOP - shift * BUS_PITCH
        x = riser - shift * 2 * WIRE
        wires[net] = [
            (MET4, (taps[0] - 0.25, y - 0.25, taps[-1] + 0.25, y + 0.25)),
            (MET4, (x - 0.25, y + 0.25, x + 0.25, spine - shift * BUS_PITCH)),
        ]
    return wires


def wire_length(rects):
    return sum(max(x1 - x0, y1 - y0) for _, (x0, y0, x1, y1) in rects)


def shifted(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def via1(cell, x, y):
    pad(cell, dev.VIA1, x, y, 0.15)
    rect(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(cell, x, y):
    pad(cell, dev.VIA2, x, y, 0.2)
    pad(cell, MET2, x, y, 0.37)
    pad(cell, MET3, x, y, 0.5)


def via3(cell, x, y):
    pad(cell, dev.VIA3, x, y, 0.2)
    pad(cell, MET3, x, y, 0.5)
    pad(cell, MET4, x, y, 0.5)


def draw_array(lib, top, units):
    """Units, their channel wires and the spines: plate_a over plate_b below the array,
    pdin over va above it. Returns the spines' y ranges and the shield's entry."""
    cells = {role: dev.mim_unit(*size, name=f"mim_{role}", margin=MARGIN)[0]
             for role, size in SIZES.items()}
    for cell in cells.values():
        lib.add(cell)
    width, height = array_size()
    below = (-SPINE_GAP - SPINE, -SPINE_GAP)
    above = (height + SPINE_GAP, height + SPINE_GAP + SPINE)

    # each unit to the channel of its role beside it, bottom plate on met3, top on met4
    for u in units:
        x, y = u["x"], u["y"]
        w, l = u["size"]
        top.add(gdstk.Reference(cells[u["role"]], (x, y)))
        parity = 1 if u["role"] == "cp" else 0
        k = u["col"] if u["col"] % 2 == parity else u["col"] + 1
        xc, yc = channel(k), y + l / 2
        if xc < x:
            rect(top, MET3, xc - WIRE / 2, yc - 0.5, x, yc + 0.5)
            rect(top, MET4, xc - WIRE / 2, yc - 0.5, x + 0.1, yc + 0.5)
        else:
            rect(top, MET3, x + w, yc - 0.5, xc + WIRE / 2, yc + 0.5)
            rect(top, MET4, x + w - 0.1, yc - 0.5, xc + WIRE / 2, yc + 0.5)

    # channels: cp down to the spines below, cf up to the spines above
    columns = len(ROWS[0])
    for k in range(columns + 1):
        xc = channel(k)
        low, high = (below[0], height) if k % 2 else (0, above[1])
        for layer in (MET3, MET4):
            rect(top, layer, xc - WIRE / 2, low, xc + WIRE / 2, high)
    odd = [channel(k) for k in range(1, columns + 1, 2)]
    even = [channel(k) for k in range(0, columns + 1, 2)]
    for layer in (MET3, MET4):
        rect(top, layer, odd[0] - WIRE / 2, below[0], odd[-1] + WIRE / 2, below[1])
        rect(top, layer, even[0] - WIRE / 2, above[0], even[-1] + WIRE / 2, above[1])
    shield = draw_shield(top, units)
    return {"below": below, "above": above, "shield": shield}


def shield_lines():
    """Centres of the shield's horizontal lines: under the bottom row, between rows and over
    the top row."""
    rows = len(ROWS)
    lines = [-CAPM_CLEAR - SHIELD / 2]
    lines += [j * PITCH - (PITCH - MIM[1]) / 2 for j in range(1, rows)]
    lines.append(array_size()[1] + CAPM_CLEAR + SHIELD / 2)
    return lines


def draw_shield(top, units):
    """vss on met3 around the bottom plates, so that no plate_b wire or plate faces a va one.

    Each unit has a vertical line on the side that faces the other role's channel. The
    horizontal lines stop short of the channels, except where a channel ends: the odd
    channels stop under the top line and the even ones over the bottom line, which joins
    the whole shield. Returns the left end of the bottom line.
    """
    w = MIM[0]
    half = SHIELD / 2
    columns = len(ROWS[0])
    clear = WIRE / 2 + SHIELD_SPACE
    lines = shield_lines()

    # vertical lines beside each unit
    for u in units:
        parity = 1 if u["role"] == "cp" else 0
        level = len(ROWS) - 1 - u["row"]
        y0, y1 = lines[level] - half, lines[level + 1] + half
        site = u["col"] * PITCH
        if u["col"] % 2 == parity:
            x0 = site + w + CAPM_CLEAR
        else:
            x0 = site - CAPM_CLEAR - SHIELD
        rect(top, MET3, x0, y0, x0 + SHIELD, y1)

    # horizontal lines, broken at the channels that cross them
    start = channel(0) - clear
    for index, y in enumerate(lines):
        if index == 0:
            breaks = range(1, columns + 1, 2)
        elif index == len(lines) - 1:
            breaks = range(0, columns + 1, 2)
        else:
            breaks = range(columns + 1)
        # only the bottom line runs on left of channel 0, towards the riser
        first = start if index == 0 else channel(0) + clear
        edges = [first] + [v for k in breaks for v in (channel(k) - clear, channel(k) + clear)]
        edges.append(channel(columns) + clear)
        for x0, x1 in zip(edges[::2], edges[1::2]):
            if x1 - x0 > SHIELD:
                rect(top, MET3, x0, y - half, x1, y + half)
    return (start, lines[0])


def draw_trim(lib, top, riser, shield_y):
    """The dummy's trim capacitor left of the dummy's riser: top plate joined to the riser's
    upper end on met4, bottom plate up to the shield's bottom line on met3."""
    w, l = TRIM
    cell, _ = dev.mim_unit(w, l, name="mim_trim", margin=MARGIN)
    lib.add(cell)
    x, y = riser[0] - TRIM_GAP - w, riser[1] + 0.45
    top.add(gdstk.Reference(cell, (x, y)))
    rect(top, MET4, x + w - 0.1, riser[3] - 0.5, riser[0] + 0.01, riser[3])
    rect(top, MET3, x + w / 2 - 0.25, y + l + MARGIN - 0.01, x + w / 2 + 0.25, shield_y)


def place_device(cell, sizes, name, x, y, mirror=False):
    device, pins = dev.mosfet(*sizes, name=name, drain="below")
    cell.add(gdstk.Reference(device, (x, y), x_reflection=mirror))

    def move(box):
        x0, y0, x1, y1 = box
        if mirror:
            return (x + x0, y - y1, x + x1, y - y0)
        return (x + x0, y + y0, x + x1, y + y1)

    out = {k: (v[0], v[1], move(v[2])) for k, v in pins.items() if k != "strips"}
    out["strips"] = [move(s) for s in pins["strips"]]
    out["box"] = move(tuple(v for corner in device.bounding_box() for v in corner))
    out["cell"] = device
    return out


def switch(lib, name, sizes, width=None):
    """Transmission gate and its inverter: nfets below, pfets mirrored above, gates facing.

    x is the drain side of the gate and y the source side; both leave on met3 columns at the
    top edge. on enters on a met2 column at the bottom edge. Wide devices take their drains
    below their sources (devices.split_drains) to keep the gate's own x-y coupling low.
    """
    cell = gdstk.Cell(name)
    lib.add(cell)
    rail = 0.48
    xi = 1.3
    xo = xi + 1.3
    xy = xo + 0.8
    xt = xy + 0.7

    # rows: gate bars at yn (nfets) and yp (pfets), the inverter output at ym between
    finger = {k: sizes[k][1] / sizes[k][3] for k in sizes}
    below = {k: dev.mosfet(*sizes[k], name="probe", drain="below")[0].bounding_box()[0][1]
             for k in ("n", "dn")}
    yn = rail + 0.25 + max(finger[k] + 0.435 - below[k] for k in below)
    ym = yn + 0.6
    yp = yn + 1.2
    n = place_device(cell, sizes["n"], f"{name}_n", xt, yn - finger["n"] - 0.435)
    dn = place_device(cell, sizes["dn"], f"{name}_dn", xi, yn - finger["dn"] - 0.435)
    p = place_device(cell, sizes["p"], f"{name}_p", xt, yp + finger["p"] + 0.435, mirror=True)
    dp = place_device(cell, sizes["dp"], f"{name}_dp", xi, yp + finger["dp"] + 0.435, mirror=True)
    for part in (n, dn, p, dp):
        lib.add(part["cell"])
    xx = max(n["box"][2], p["box"][2]) + 0.6
    width = width or round(xx + 1.0, 1)
    devices_top = max(p["box"][3], dp["box"][3])
    vdd_low = devices_top + 0.25
    height = vdd_low + rail

    # rails, taps and well
    vss = rect(cell, MET1, 0, 0, width, rail)
    vdda = rect(cell, MET1, 0, vdd_low, width, height)
    tap = dev.ptap(cell, 0.6, max(rail + 0.6, (rail + yn - 0.435) / 2))
    rect(cell, MET1, tap[0], rail - 0.01, tap[2], tap[1])
    tap = dev.ntap(cell, 0.6, yp + 0.935, well=False)
    rect(cell, MET1, tap[0], tap[3], tap[2], vdd_low + 0.01)
    rect(cell, NWELL, 0, yp - 0.045, width, devices_top)

    # inverter: gates joined in poly, output on a met2 column, then met1 to the pmos gate
    dn_s, dn_d = dn["strips"][0], dn["strips"][1]
    dp_s, dp_d = dp["strips"][0], dp["strips"][1]
    rect(cell, MET1, dn_s[0], rail - 0.01, dn_s[2], dn_s[1])
    rect(cell, MET1, dp_s[0], dp_s[3], dp_s[2], vdd_low + 0.01)
    rect(cell, POLY, xi + 0.29, yn + 0.1, xi + 0.44, yp - 0.1)
    onb_x = [centre(dn_d)[0], centre(dp_d)[0]]
    for box in (dn_d, dp_d):
        via1(cell, *centre(box))
    onb = rect(cell, MET2, min(onb_x) - 0.13, centre(dn_d)[1] - 0.16,
               max(onb_x) + 0.13, centre(dp_d)[1] + 0.16)
    via1(cell, onb_x[0], ym)
    gate_x = p["g"][2][0] + 0.165
    rect(cell, MET1, onb_x[0] - 0.16, ym - 0.16, gate_x + 0.13, ym + 0.16)
    rect(cell, MET1, gate_x - 0.13, ym - 0.13, gate_x + 0.13, yp)

    # on: inverter gate to the nmos gate, and down to the bottom edge on met2
    gate_n, gate_dn = n["g"][2], dn["g"][2]
    rect(cell, MET1, gate_dn[0], gate_dn[1], gate_n[0] + 0.33, gate_dn[3])
    via1(cell, xo, yn)
    on = rect(cell, MET2, xo - 0.13, 0, xo + 0.13, yn + 0.16)

    # x and y columns; a stub as tall as the via2 pad, since a narrower one leaves a notch
    def tie(pin, column):
        layer, _, box = pin
        x, y = centre(box)
        if layer == MET1[0]:
            if box[2] - box[0] > 1.0:
                x = box[0] + 0.2 if column < box[0] else box[2] - 0.2
            via1(cell, x, y)
        else:
            x = box[0] if column < box[0] else box[2]
        rect(cell, MET2, min(x, column), y - 0.185, max(x, column), y + 0.185)
        via2(cell, column, y)
        return y

    ys = [tie(n["s"], xy), tie(p["s"], xy)]
    xs = [tie(n["d"], xx), tie(p["d"], xx)]
    y_column = rect(cell, MET3, xy - 0.25, min(ys) - 0.25, xy + 0.25, height)
    x_column = rect(cell, MET3, xx - 0.25, min(xs) - 0.25, xx + 0.25, height)
    return cell, {"x": x_column, "y": y_column, "on": on, "onb": onb, "vss": vss, "vdda": vdda,
                  "width": width, "height": height}


def load_ota(lib):
    try:
        import ota
    except ImportError:
        return None, None
    return ota.draw_ota(lib)


def build(with_ota=True):
    lib = gdstk.Library()
    ota_cell, ota_pins = load_ota(lib) if with_ota else (None, None)
    top = gdstk.Cell("core")
    lib.add(top)
    spines = draw_array(lib, top, array_units())

    # switch row below the array, reset switch right of the array
    packet = switch(lib, "packet_switch", PACKET_SWITCH, SWITCH_WIDTH)
    park = switch(lib, "park_switch", PARK_SWITCH, SWITCH_WIDTH)
    reset = switch(lib, "reset_switch", RESET_SWITCH)
    row_bottom = ROW_TOP - packet[1]["height"]
    x = row_origin()
    cells = {}
    for name in ROW:
        cell, pins = park if name == "park" else packet
        top.add(gdstk.Reference(cell, (x, row_bottom)))
        cells[name] = {k: shifted(v, x, row_bottom) if isinstance(v, tuple) else v
                       for k, v in pins.items()}
        x += pins["width"]
    row_right = x

    # shield down to the first switch's vss rail, left of the row
    start, shield_y = spines["shield"]
    rail = cells[ROW[0]]["vss"]
    riser = rail[0] - SHIELD_RISER
    rail_y = centre(rail)[1]
    rect(top, MET3, riser - SHIELD / 2, shield_y - SHIELD / 2, start, shield_y + SHIELD / 2)
    rect(top, MET3, riser - SHIELD / 2, rail_y, riser + SHIELD / 2, shield_y + SHIELD / 2)
    via_stack(top, riser, rail_y, MET1, MET3)
    rect(top, MET1, riser - 0.17, rail[1], rail[0] + 0.01, rail[3])

    reset_x = channel(len(ROWS[0])) + RESET_GAP
    reset_y = spines["above"][0] - 2.0 - reset[1]["height"]
    top.add(gdstk.Reference(reset[0], (reset_x, reset_y)))
    cells["reset"] = {k: shifted(v, reset_x, reset_y) if isinstance(v, tuple) else v
                      for k, v in reset[1].items()}
    corridor = max(row_right, reset_x + reset[1]["width"]) + 0.6

    # buses over the row
    bus_y = {net: BUS_TOP - i * BUS_PITCH for i, net in enumerate(BUSES)}
    taps = {net: [] for net in BUSES}
    for name in ROW:
        x_net, y_net, _ = SWITCHES[name]
        for net, column in ((x_net, cells[name]["x"]), (y_net, cells[name]["y"])):
            if net in bus_y:
                rect(top, MET3, column[0], column[3] - 0.01, column[2], bus_y[net] + 0.25)
                via3(top, centre(column)[0], bus_y[net])
                taps[net].append(centre(column)[0])
    wires = plate_wires()
    for net in ("plate_a", "dummy"):
        for layer, box in wires[net]:
            rect(top, layer, *box)
    draw_trim(lib, top, wires["dummy"][1][1], spines["shield"][1])
    s_riser = channel(len(ROWS[0]))
    taps["pdin"].append(s_riser)
    for net in ("pdin", "vmid"):
        y = bus_y[net]
        rect(top, MET4, min(taps[net]) - 0.25, y - 0.25, max(taps[net]) + 0.25, y + 0.25)

    # pdin down from the last cf channel to its bus; plate_b's switches up to its spine
    rect(top, MET4, s_riser - WIRE / 2, bus_y["pdin"], s_riser + WIRE / 2, 0.01)
    b_columns = [cells[s]["x"] for s in ROW if SWITCHES[s][0] == "plate_b"]
    for column in b_columns:
        rect(top, MET3, column[0], column[3] - 0.01, column[2], spines["below"][1])
    rect(top, MET3, channel(1), spines["below"][0], b_columns[-1][2], spines["below"][1])

    # reset switch: x column up into va's spine, y column over it to pdin's
    va_column, s_column = cells["reset"]["x"], cells["reset"]["y"]
    above = spines["above"]
    rect(top, MET3, va_column[0], va_column[3] - 0.01, va_column[2], above[1])
    rect(top, MET3, channel(0), above[0], va_column[2], above[1])
    y = above[0] - 0.6
    rect(top, MET3, s_column[0], s_column[3] - 0.01, s_column[2], y + 0.25)
    via3(top, centre(s_column)[0], y)
    rect(top, MET4, s_column[0], y, s_column[2], above[1])
    pdin = rect(top, MET4, channel(0), above[0], s_column[2], above[1])

    # supplies: the row's and the reset switch's rails to met2 risers right of both
    risers = {"vss": corridor, "vdda": corridor + 1.0}
    for net, x in risers.items():
        ys = []
        for name in ("park", "reset"):
            rail = cells[name][net]
            rect(top, MET1, rail[2] - 0.1, rail[1], x + 0.16, rail[3])
            via1(top, x, centre(rail)[1])
            ys.append(centre(rail)[1])
        rect(top, MET2, x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)

    # gates, below the row
    gate_columns = {}
    for name in ROW + ["reset"]:
        gate = SWITCHES[name][2]
        on = cells[name]["on"]
        if gate == "vss":
            via1(top, centre(on)[0], centre(cells[name]["vss"])[1])
            continue
        low = PHASE_Y - 0.3 if name != "reset" else on[1] - 0.6
        rect(top, MET2, on[0], low, on[2], on[1] + 0.01)
        gate_columns.setdefault(gate, []).append((centre(on)[0], low))
    labels = []
    for gate, ends in gate_columns.items():
        if len(ends) > 1:
            for x, _ in ends:
                via1(top, x, PHASE_Y)
            box = rect(top, MET1, ends[0][0] - 0.16, PHASE_Y - 0.16, ends[-1][0] + 0.16,
                       PHASE_Y + 0.16)
            labels.append((gate, MET1, box))
        else:
            x, low = ends[0]
            labels.append((gate, MET2, (x - 0.13, low, x + 0.13, low + 0.3)))

    if ota_cell is not None:
        labels += draw_ota(top, ota_cell, ota_pins, cells, taps, bus_y, pdin, corridor, risers)

    # ports and probed nets
    vmid_x = min(taps["vmid"])
    labels += [
        ("vss", MET1, cells["pre"]["vss"]),
        ("vdda", MET1, cells["pre"]["vdda"]),
        ("vmid", MET4, (vmid_x - 0.25, bus_y["vmid"] - 0.25, vmid_x + 0.25, bus_y["vmid"] + 0.25)),
        ("vrefp", MET3, cells["pre"]["y"]),
        ("vrefn", MET3, cells["dummy_pre"]["y"]),
        ("pdin", MET4, pdin),
        ("va", MET3, (channel(0), above[0], channel(0) + 1.0, above[1])),
        ("plate_a", MET4, wires["plate_a"][1][1]),
        ("plate_b", MET3, b_columns[0]),
        ("dummy", MET4, wires["dummy"][0][1]),
    ]
    labels += [(net, MET2, cells[name]["onb"]) for net, name in PROBED.items()]
    for text, layer, box in labels:
        label(top, layer, text, *centre(box))
    return lib


def draw_ota(top, ota_cell, ota_pins, cells, taps, bus_y, pdin, corridor, risers):
    """Place the OTA right of the corridor, its top edge just under pdin's spine, and wire
    inn, inp, pd and the supplies to it over its top edge; returns its labels."""
    (bx0, _), (_, by1) = ota_cell.bounding_box()
    ox, oy = corridor - 0.6 + OTA_GAP - bx0, pdin[1] - 0.5 - by1
    top.add(gdstk.Reference(ota_cell, (ox, oy)))
    pin = {k: shifted(v[2], ox, oy) for k, v in ota_pins.items()}

    # inn from pdin's spine, on a met4 wire along its lower edge
    x, y = centre(pin["inn"])
    rect(top, MET4, pdin[2] - 0.01, pdin[1], x + 0.25, pdin[1] + WIRE)
    rect(top, MET4, x - 0.25, y, x + 0.25, pdin[1] + 0.01)
    via_stack(top, x, y, MET2, MET4)

    # inp from the vmid bus, on met3 up the corridor
    x, y = centre(pin["inp"])
    track = pdin[3] + 1.5
    riser = corridor + 3.0
    rect(top, MET4, min(taps["vmid"]), bus_y["vmid"] - 0.25, riser + 0.25, bus_y["vmid"] + 0.25)
    via3(top, riser, bus_y["vmid"])
    rect(top, MET3, riser - 0.25, bus_y["vmid"], riser + 0.25, track + 0.25)
    rect(top, MET3, riser - 0.25, track - 0.25, x + 0.25, track + 0.25)
    rect(top, MET3, x - 0.25, y, x + 0.25, track)
    via_stack(top, x, y, MET2, MET3)

    # pd from the park switch's inverter, on met1 up the corridor
    x, y = centre(pin["pd"])
    track = pdin[3] + 3.0
    riser = corridor + 2.0
    park = centre(cells["park"]["on"])[0]
    via1(top, park, PHASE_Y)
    rect(top, MET1, park - 0.16, PHASE_Y - 0.16, riser + 0.15, PHASE_Y + 0.16)
    rect(top, MET1, riser - 0.15, PHASE_Y, riser + 0.15, track + 0.16)
    rect(top, MET1, riser - 0.15, track - 0.16, x + 0.16, track + 0.16)
    via1(top, x, track)
    rect(top, MET2, x - 0.13, y, x + 0.13, track)

    # supplies from the corridor's risers
    for net, x in risers.items():
        rail = pin[net]
        y = centre(rail)[1]
        rect(top, MET2, x - 0.2, min(y, centre(cells["park"][net])[1]) - 0.2, x + 0.2,
             max(y, centre(cells["park"][net])[1]) + 0.2)
        rect(top, MET2, x - 0.2, y - 0.2, rail[0] + 1.0, y + 0.2)
        via1(top, rail[0] + 0.8, y)

    for name in ("nbias", "out"):
        rect(top, MET2, *pin[name])
    return [("nbias", MET2, pin["nbias"]), ("ota_out", MET2, pin["out"]),
            ("pd", MET1, (corridor + 1.85, PHASE_Y, corridor + 2.15, PHASE_Y + 1.0))]


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
    lib = build()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    lib.write_gds(out)


if __name__ == "__main__":
    main()
