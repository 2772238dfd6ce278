#!/usr/bin/env python3
"""Integrator core: Cp and Cf as one common-centroid MIM array in a ring of dummy units, the
packet switches with plate A's dummy, the reset and park switches, and the OTA of ota.py.
Writes the GDS named on the command line, top cell core.

Cp and Cf are drawn from the same unit with the same wiring, since extracted wiring is a
fixed capacitance at every corner while the MIM units move with the cap skew. Each top
plate's wire runs on met4 over its bottom plate's met3 wire (plate_a over plate_b, pdin over
va), and the reset switch's wiring across Cf is repeated, without devices, across Cp.

Plate A's capacitance to still nodes, the summing node among them, enters up packets alone,
and the dummy cancels it only if its own load is the same kind of capacitance. Its trim is
therefore wire. Plate B sits on S during a down dump, so vss lines keep every plate_b wire
and plate away from va.
"""

import math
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

# grid: A is a Cp unit (plate_a over plate_b), B a Cf unit (pdin over va), R a ring dummy
# with both plates on vss
ROWS = ["RRRRRR", "RABBAR", "RBAABR", "RBAABR", "RABBAR", "RRRRRR"]
ROLES = {"A": "cp", "B": "cf", "R": "ring"}
PITCH = 10.8
WIRE = 0.5
STUB = 1.0
# met4 of a track or stub, narrower than the met3 under it, so that the top plate's fringe
# lands on its own bottom plate
TOP_WIRE = 0.3
TOP_STUB = 0.6
SPINE = 1.0
SPINE_GAP = 1.6
# Magic's capm.11: capm to unrelated met3
CAPM_CLEAR = 1.34
SHIELD = 0.4
# vss line between a track and the other role's units that it passes
SIDE = 0.3
SPACE = 0.3
# vss frame on met2, its centre line this far outside the grid's capm edges
FRAME = 0.7

# switch row, left to right; each dummy switch sits one cell left of its twin
ROW = ["dummy_am", "am", "dummy_pre", "pre", "dummy_as", "as", "bm", "bs", "park"]
SWITCH_WIDTH = 6.4
BUS_PITCH = 1.2
BUS_TOP = -5.0
ROW_TOP = -10.0
PHASE_Y = -17.6
RESET_GAP = 2.0
OTA_GAP = 5.0
# the dummy's trim: its met4 run under the row's buses, then a met4 plate over a met3 plate
# on vss, below the OTA. Plate A's wiring to still nodes exceeds the dummy's by the array's
# tracks and the reset switch's wire copy; wire of the same layers follows it at every skew.
TRIM_Y = -9.6
TRIM_X = 85.0
TRIM_PLATE = (16.2, 14.0)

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
# front-end layers that the reset switch's wire copy leaves out
DEVICE_LAYERS = [dev.NWELL, dev.DIFF, dev.TAP, dev.NSDM, dev.PSDM, dev.LVTN]


def array_units(rows=ROWS, sizes=None):
    """Each site's row, column, role, size and lower-left capm corner; row 0 is the top row.

    sizes maps a role to another unit size, which is centred on its site.
    """
    sizes = sizes or {}
    units = []
    for r, row in enumerate(rows):
        for c, letter in enumerate(row):
            role = ROLES[letter]
            w, l = sizes.get(role, MIM)
            units.append({"row": r, "col": c, "role": role, "size": (w, l),
                          "x": c * PITCH + (MIM[0] - w) / 2,
                          "y": (len(rows) - 1 - r) * PITCH + (MIM[1] - l) / 2})
    return units


def grid_size(rows=ROWS):
    return (len(rows[0]) - 1) * PITCH + MIM[0], (len(rows) - 1) * PITCH + MIM[1]


def track_x(role, gap):
    """Centre of a role's track in the gap left of column gap: cp keeps to the gap's left
    side, cf to its right, with room for a shield line between it and the units beside it."""
    offset = CAPM_CLEAR + SIDE + SPACE + WIRE / 2
    if role == "cp":
        return (gap - 1) * PITCH + MIM[0] + offset
    return gap * PITCH - offset


def unit_gap(unit):
    """Cp units take the gap on their right, Cf units the one on their left."""
    return unit["col"] + 1 if unit["role"] == "cp" else unit["col"]


def spines(rows=ROWS):
    """y ranges of the cp spine below the grid and the cf spine above it."""
    _, height = grid_size(rows)
    return {"cp": (-SPINE_GAP - SPINE, -SPINE_GAP),
            "cf": (height + SPINE_GAP, height + SPINE_GAP + SPINE)}


def array_wires(units=None, rows=ROWS):
    """Each role's stubs, tracks and spine as drawn: {role: [(layer, box), ...]}.

    A stub joins a unit's plates to its role's track at the unit's centre height. Every cp
    track runs from the top active row down into the cp spine, every cf track from the
    bottom active row up into the cf spine. Each role has eight equal stubs, and its four
    tracks and spine are the other role's turned through 180 degrees about the grid's centre.
    """
    units = units or array_units(rows)
    active = [u for u in units if u["role"] != "ring"]
    centres = [u["y"] + u["size"][1] / 2 for u in active]
    top_end, bottom_end = max(centres) + STUB / 2, min(centres) - STUB / 2
    wires = {"cp": [], "cf": []}
    for u in active:
        x, y = u["x"], u["y"]
        w, l = u["size"]
        xc, yc = track_x(u["role"], unit_gap(u)), y + l / 2
        if u["role"] == "cp":
            wires["cp"] += [(MET3, (x + w, yc - STUB / 2, xc + WIRE / 2, yc + STUB / 2)),
                            (MET4, (x + w - 0.1, yc - TOP_STUB / 2, xc + TOP_WIRE / 2,
                                    yc + TOP_STUB / 2))]
        else:
            wires["cf"] += [(MET3, (xc - WIRE / 2, yc - STUB / 2, x, yc + STUB / 2)),
                            (MET4, (xc - TOP_WIRE / 2, yc - TOP_STUB / 2, x + 0.1,
                                    yc + TOP_STUB / 2))]
    for role, (low, high) in spines(rows).items():
        xs = [track_x(role, g) for g in sorted({unit_gap(u) for u in active if u["role"] == role})]
        y0, y1 = (low, top_end) if role == "cp" else (bottom_end, high)
        for layer, half in ((MET3, WIRE / 2), (MET4, TOP_WIRE / 2)):
            for xc in xs:
                wires[role].append((layer, (xc - half, y0, xc + half, y1)))
        for layer in (MET3, MET4):
            wires[role].append((layer, (xs[0] - WIRE / 2, low, xs[-1] + WIRE / 2, high)))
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


def shield_via(cell, x, y):
    """via2 from a shield line down to the met2 under it, inside the line's own width."""
    pad(cell, dev.VIA2, x, y, 0.2)
    pad(cell, MET2, x, y, 0.37)


def draw_array(lib, top, units):
    """Units, their wiring and the vss shield and frame. Returns the spines' y ranges."""
    unit, _ = dev.mim_unit(*MIM, name="mim_unit", margin=0.14)
    lib.add(unit)
    for u in units:
        top.add(gdstk.Reference(unit, (u["x"], u["y"])))
    for wires in array_wires(units).values():
        for layer, box in wires:
            rect(top, layer, *box)
    draw_shield(top, units)
    return spines()


def draw_shield(top, units):
    """vss around the bottom plates: a met2 frame round the grid, met2 straps along the row
    gaps, a met3 line down the middle of every gap between columns (between a cp track and a
    cf track), met3 lines between a track and the other role's units beside it, and met3
    lines between the rows of active units. Each ring unit is tied, both plates, to the
    frame on its outer side."""
    width, height = grid_size()
    columns, rows = len(ROWS[0]), len(ROWS)
    gap = PITCH - MIM[0]

    # frame and row straps
    left, right, bottom, up = -FRAME, width + FRAME, -FRAME, height + FRAME
    for y in (bottom, up):
        rect(top, MET2, left - 0.25, y - 0.25, right + 0.25, y + 0.25)
    for x in (left, right):
        rect(top, MET2, x - 0.25, bottom - 0.25, x + 0.25, up + 0.25)
    straps = [j * PITCH - gap / 2 for j in range(1, rows)]
    for y in straps:
        rect(top, MET2, left, y - 0.25, right, y + 0.25)

    # lines down the gaps
    for g in range(1, columns):
        x = g * PITCH - gap / 2
        rect(top, MET3, x - SHIELD / 2, bottom - 0.25, x + SHIELD / 2, up + 0.25)
        for y in [bottom, up] + straps:
            shield_via(top, x, y)

    # lines beside each active unit where the other role's track passes it
    for u in units:
        if u["role"] == "ring":
            continue
        if u["role"] == "cp":
            x1 = u["x"] - CAPM_CLEAR
            x0 = x1 - SIDE
        else:
            x0 = u["x"] + u["size"][0] + CAPM_CLEAR
            x1 = x0 + SIDE
        rect(top, MET3, x0, u["y"] - gap / 2, x1, u["y"] + u["size"][1] + gap / 2)

    # lines between rows, from the cf track on the left to the cp track on the right
    for c in range(1, columns - 1):
        x0 = track_x("cf", c) + WIRE / 2 + SPACE
        x1 = track_x("cp", c + 1) - WIRE / 2 - SPACE
        for y in straps:
            rect(top, MET3, x0, y - 0.25, x1, y + 0.25)
            shield_via(top, (x0 + x1) / 2, y)

    # ring ties
    for u in units:
        if u["role"] != "ring":
            continue
        x, y = u["x"], u["y"]
        w, l = u["size"]
        xc, yc = x + w / 2, y + l / 2
        if u["row"] in (0, rows - 1):
            if u["row"] == 0:
                y0, y1, end = y + l - 0.2, up + 0.25, up
            else:
                y0, y1, end = bottom - 0.25, y + 0.2, bottom
            for layer in (MET3, MET4):
                rect(top, layer, xc - 0.5, y0, xc + 0.5, y1)
            via_stack(top, xc, end, MET2, MET4)
        else:
            if u["col"] == 0:
                x0, x1, end = left - 0.25, x + 0.2, left
            else:
                x0, x1, end = x + w - 0.2, right + 0.25, right
            for layer in (MET3, MET4):
                rect(top, layer, x0, yc - 0.5, x1, yc + 0.5)
            via_stack(top, end, yc, MET2, MET4)


def x_column():
    """Centre of a packet switch's x column."""
    _, pins = switch(gdstk.Library(), "packet_switch", PACKET_SWITCH, SWITCH_WIDTH)
    return centre(pins["x"])[0]


def row_origin():
    """Left edge of the switch row, which puts am's x column under the first cp track."""
    return track_x("cp", 2) - ROW.index("am") * SWITCH_WIDTH - x_column()


def plate_wires():
    """Plate A's wire and the dummy's, as drawn: {net: [(layer, (x0, y0, x1, y1)), ...]}.

    Plate A's wire is its met4 bus over its three switches and the riser from the bus to
    the cp spine. The dummy's is the same pair one bus pitch lower, the bus one switch to
    the left and the riser beside plate A's.
    """
    x0 = row_origin()
    column = x_column()
    riser = track_x("cp", 2)
    spine = spines()["cp"][0]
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


def draw_trim(top, bus, vss_riser):
    """The dummy's trim: from the dummy bus's left end, down left of the buses below it, along
    under them to the right, and into its plate; the plate's met3 goes to the vss riser."""
    x = bus[0] - 3.0
    rect(top, MET4, x - 0.25, bus[1], bus[0] + 0.01, bus[3])
    rect(top, MET4, x - 0.25, TRIM_Y - 0.25, x + 0.25, bus[3])
    rect(top, MET4, x - 0.25, TRIM_Y - 0.25, TRIM_X + 0.01, TRIM_Y + 0.25)
    w, l = TRIM_PLATE
    plate = rect(top, MET4, TRIM_X, TRIM_Y - 0.25, TRIM_X + w, TRIM_Y - 0.25 + l)
    rect(top, MET3, TRIM_X - 1.0, plate[1] - 1.0, TRIM_X + w + 1.0, plate[3] + 1.0)
    y = plate[1] - 0.5
    rect(top, MET3, vss_riser - 0.25, y - 0.25, TRIM_X - 0.99, y + 0.25)
    via2(top, vss_riser, y)
    return plate


def draw_reset_wiring(top, column_x, column_y, start, spine, turn=None):
    """The reset switch's columns into the cf spine, which runs on to its va column: va on
    met3 under pdin on met4. With turn=(cx, cy), the same shapes turned through 180 degrees
    about that point, for the wire copy across Cp. Returns the met3 and met4 extensions."""
    def put(layer, x0, y0, x1, y1):
        if turn:
            x0, y0, x1, y1 = 2 * turn[0] - x1, 2 * turn[1] - y1, 2 * turn[0] - x0, 2 * turn[1] - y0
        return rect(top, layer, x0, y0, x1, y1)

    low, high = spine
    put(MET3, column_x[0], column_x[3] - 0.01, column_x[2], high)
    y = low - 0.6
    xc = centre(column_y)[0]
    put(MET3, column_y[0], column_y[3] - 0.01, column_y[2], y + 0.25)
    put(dev.VIA3, xc - 0.1, y - 0.1, xc + 0.1, y + 0.1)
    put(MET3, xc - 0.25, y - 0.25, xc + 0.25, y + 0.25)
    put(MET4, column_y[0], y - 0.25, column_y[2], high)
    lower = put(MET3, start, low, column_x[2], high)
    upper = put(MET4, start, low, column_x[2], high)
    return lower, upper


def wires_of(device, finger):
    """A device's source and drain wiring alone: no front-end layers, gate or gate contact."""
    copy = device.copy(f"{device.name}_wires")
    for p in list(copy.polygons):
        kind = (p.layer, p.datatype)
        if kind in DEVICE_LAYERS + [POLY, dev.LICON, dev.NPC] or p.bounding_box()[0][1] > finger:
            copy.remove(p)
    return copy


def place_device(cell, sizes, name, x, y, mirror=False, draw=True, wires_only=False):
    device, pins = dev.mosfet(*sizes, name=name, drain="below")
    drawn = wires_of(device, sizes[1] / sizes[3]) if wires_only else device
    if draw:
        cell.add(gdstk.Reference(drawn, (x, y), x_reflection=mirror))

    def move(box):
        x0, y0, x1, y1 = box
        if mirror:
            return (x + x0, y - y1, x + x1, y - y0)
        return (x + x0, y + y0, x + x1, y + y1)

    out = {k: (v[0], v[1], move(v[2])) for k, v in pins.items() if k != "strips"}
    out["strips"] = [move(s) for s in pins["strips"]]
    out["box"] = move(tuple(v for corner in device.bounding_box() for v in corner))
    out["cell"] = drawn
    return out


def switch(lib, name, sizes, width=None, wires_only=False):
    """Transmission gate and its inverter: nfets below, pfets mirrored above, gates facing.

    x is the drain side of the gate and y the source side; both leave on met3 columns at the
    top edge. on enters on a met2 column at the bottom edge. Wide devices take their drains
    below their sources (devices.split_drains) to keep the gate's own x-y coupling low.

    wires_only draws the gate's source and drain wiring and its x and y columns alone, in
    the same places: the wiring that couples x to y, without devices.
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
    n = place_device(cell, sizes["n"], f"{name}_n", xt, yn - finger["n"] - 0.435,
                     wires_only=wires_only)
    dn = place_device(cell, sizes["dn"], f"{name}_dn", xi, yn - finger["dn"] - 0.435,
                      draw=not wires_only)
    p = place_device(cell, sizes["p"], f"{name}_p", xt, yp + finger["p"] + 0.435, mirror=True,
                     wires_only=wires_only)
    dp = place_device(cell, sizes["dp"], f"{name}_dp", xi, yp + finger["dp"] + 0.435,
                      mirror=True, draw=not wires_only)
    for part in (n, p) if wires_only else (n, dn, p, dp):
        lib.add(part["cell"])
    xx = max(n["box"][2], p["box"][2]) + 0.6
    width = width or round(xx + 1.0, 1)
    devices_top = max(p["box"][3], dp["box"][3])
    vdd_low = devices_top + 0.25
    height = vdd_low + rail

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
    pins = {"x": x_column, "y": y_column, "width": width, "height": height}
    if wires_only:
        return cell, pins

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

    pins.update({"on": on, "onb": onb, "vss": vss, "vdda": vdda})
    return cell, pins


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
    width, height = grid_size()
    spine = draw_array(lib, top, array_units())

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

    # frame down to the first switch's vss rail
    rail = cells[ROW[0]]["vss"]
    rail_y = centre(rail)[1]
    rect(top, MET2, -FRAME - 0.25, rail_y - 0.2, -FRAME + 0.25, -FRAME)
    rect(top, MET2, -FRAME - 0.25, rail_y - 0.2, rail[0] + 0.45, rail_y + 0.2)
    via1(top, rail[0] + 0.3, rail_y)

    # reset switch below the cf spine's right end, and its wire copy turned about the
    # grid's centre, below-left of the cp spine
    reset_x = width + RESET_GAP
    reset_y = spine["cf"][0] - 2.0 - reset[1]["height"]
    top.add(gdstk.Reference(reset[0], (reset_x, reset_y)))
    cells["reset"] = {k: shifted(v, reset_x, reset_y) if isinstance(v, tuple) else v
                      for k, v in reset[1].items()}
    copy, _ = switch(lib, "reset_switch_wires", RESET_SWITCH, wires_only=True)
    turn = (width / 2, height / 2)
    copy_x, copy_y = 2 * turn[0] - reset_x, 2 * turn[1] - reset_y
    top.add(gdstk.Reference(copy, (copy_x, copy_y), rotation=math.pi))
    start = track_x("cf", len(ROWS[0]) - 2) - WIRE / 2
    va, pdin = draw_reset_wiring(top, cells["reset"]["x"], cells["reset"]["y"], start, spine["cf"])
    draw_reset_wiring(top, cells["reset"]["x"], cells["reset"]["y"], start, spine["cf"], turn)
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
    s_riser = width + FRAME + 0.9
    taps["pdin"].append(s_riser)
    for net in ("pdin", "vmid"):
        y = bus_y[net]
        rect(top, MET4, min(taps[net]) - 0.25, y - 0.25, max(taps[net]) + 0.25, y + 0.25)

    # pdin up the grid's right side to its spine; plate_b's switches up to the cp spine
    rect(top, MET4, s_riser - WIRE / 2, bus_y["pdin"], s_riser + WIRE / 2, spine["cf"][0] + 0.01)
    b_columns = [cells[s]["x"] for s in ROW if SWITCHES[s][0] == "plate_b"]
    cp_low, cp_high = spine["cp"]
    for column in b_columns:
        rect(top, MET3, column[0], column[3] - 0.01, column[2], cp_high)
    rect(top, MET3, track_x("cp", 2) - WIRE / 2, cp_low, b_columns[-1][2], cp_high)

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

    draw_trim(top, wires["dummy"][0][1], risers["vss"])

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
        ("va", MET3, va),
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
