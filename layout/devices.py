"""SKY130 device primitives for the core, drawn with gdstk.

Sizes follow what the kit's KLayout deck and Magic's full rules accepted. Every function that
makes a cell returns (cell, pins); a pin is (layer, datatype, (x0, y0, x1, y1)) in the cell's
own coordinates.
"""

import math

import gdstk

# layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)

METALS = [LI, MET1, MET2, MET3, MET4]
LABEL_TYPE = 5

# contact rows
SD = 0.29          # source/drain strip between gates
CUT = 0.17         # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36

# via stack: cut, cut size, pad below, pad above; met3 and met4 pads are 0.5 square for
# the 0.24 um2 area rule
VIAS = {
    MET1: (MCON, 0.17, 0.33, 0.34),
    MET2: (VIA1, 0.15, 0.34, 0.37),
    MET3: (VIA2, 0.20, 0.37, 0.50),
    MET4: (VIA3, 0.20, 0.50, 0.50),
}

MOSFETS = {
    "nfet_01v8": {"well": False, "lvt": False},
    "nfet_01v8_lvt": {"well": False, "lvt": True},
    "pfet_01v8": {"well": True, "lvt": False},
    "pfet_01v8_lvt": {"well": True, "lvt": True},
}


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL_TYPE))


def cuts(start, stop, size, pitch, margin):
    """Centres of a row of cuts in [start, stop], centred, at least margin from the ends."""
    room = stop - start - 2 * margin
    count = max(1, int(math.floor((room - size) / pitch + 1e-6)) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + i * pitch for i in range(count)]


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def pad(cell, layer, x, y, size):
    return rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(cell, x, y, bottom, top):
    """Draw stacked vias at (x, y) from `bottom` to `top` (li to met4); returns the top pad."""
    low = METALS.index(bottom)
    high = METALS.index(top)
    shape = None
    for metal in METALS[low + 1:high + 1]:
        cut, size, below, above = VIAS[metal]
        pad(cell, cut, x, y, size)
        pad(cell, METALS[METALS.index(metal) - 1], x, y, below)
        shape = pad(cell, metal, x, y, above)
    return shape


def at_least(low, high, length):
    """The span [low, high] grown evenly at both ends to at least length."""
    grow = max(0.0, (length - (high - low)) / 2)
    return low - grow, high + grow


def contact_strip(cell, x0, x1, y0, y1, m1_width=0.23, pad_pitch=None):
    """Licons, li, mcons and met1 on a vertical strip of diffusion or tap [x0, x1] x [y0, y1].

    With pad_pitch, met1 is drawn only as pads of one mcon at that pitch, for a via1 each,
    and the pads are returned; otherwise the met1 strip is.
    """
    xc = (x0 + x1) / 2
    licons = cuts(y0, y1, CUT, LICON_PITCH, 0.06)
    for y in licons:
        pad(cell, LICON, xc, y, CUT)
    # li area rule, 0.0561 um2
    li_low, li_high = at_least(min(licons) - CUT / 2 - 0.08, max(licons) + CUT / 2 + 0.08, 0.5)
    rect(cell, LI, xc - CUT / 2, li_low, xc + CUT / 2, li_high)
    if pad_pitch:
        pads = []
        for y in cuts(li_low, li_high, CUT, pad_pitch, 0.0):
            pad(cell, MCON, xc, y, CUT)
            pads.append(rect(cell, MET1, xc - 0.13, y - 0.17, xc + 0.13, y + 0.17))
        return pads
    mcons = cuts(li_low, li_high, CUT, MCON_PITCH, 0.0)
    for y in mcons:
        pad(cell, MCON, xc, y, CUT)
    # met1 area rule, 0.083 um2 on a 0.23 strip
    m1_low, m1_high = at_least(min(mcons) - CUT / 2 - 0.06, max(mcons) + CUT / 2 + 0.06, 0.37)
    return rect(cell, MET1, xc - m1_width / 2, m1_low, xc + m1_width / 2, m1_high)


def mosfet(kind, w, l, nf=1, name=None, drain="across"):
    """A MOSFET of nf fingers and total width w, gates vertical.

    pins: "g" the gate's met1 strip on the poly bar above the diffusion, "s" and "d" the
    source and drain. With one finger they are the two met1 strips; with more, sources are
    joined by a met1 bus below the diffusion and drains by a met2 bus across it, or below
    the source bus with drain="below" (see split_drains). Strips are also listed under
    "strips" (source first, then alternating). A pfet gets its n-well but no n-tap.
    """
    spec = MOSFETS[kind]
    finger = snap(w / nf)
    cell = gdstk.Cell(name or f"{kind}_w{w:g}_l{l:g}_nf{nf}".replace(".", "p"))
    length = nf * l + (nf + 1) * SD

    # diffusion and implants
    rect(cell, DIFF, 0, 0, length, finger)
    implant = PSDM if spec["well"] else NSDM
    rect(cell, implant, -0.125, -0.125, length + 0.125, finger + 0.125)
    if spec["well"]:
        rect(cell, NWELL, -0.18, -0.18, length + 0.18, finger + 0.18)

    # gates and the bar that joins them
    gates = [SD + i * (l + SD) for i in range(nf)]
    for x in gates:
        rect(cell, POLY, x, -0.13, x + l, finger + 0.30)
    contacts = [x + l / 2 for x in gates]
    bar_low = finger + 0.30
    bar_high = bar_low + 0.27
    bar_y = (bar_low + bar_high) / 2
    bar_left = min(gates[0], contacts[0] - CUT / 2 - 0.08)
    bar_right = max(gates[-1] + l, contacts[-1] + CUT / 2 + 0.08)
    rect(cell, POLY, bar_left, bar_low, bar_right, bar_high)
    for x in contacts:
        pad(cell, LICON, x, bar_y, CUT)
        pad(cell, MCON, x, bar_y, CUT)
    rect(cell, NPC, contacts[0] - 0.2, bar_y - 0.2, contacts[-1] + 0.2, bar_y + 0.2)
    rect(cell, LI, contacts[0] - CUT / 2 - 0.08, bar_y - CUT / 2 - 0.08,
         contacts[-1] + CUT / 2 + 0.08, bar_y + CUT / 2 + 0.08)
    gate = rect(cell, MET1, min(contacts[0] - 0.15, bar_left), bar_y - 0.16,
                max(contacts[-1] + 0.15, bar_right), bar_y + 0.16)

    if spec["lvt"]:
        rect(cell, LVTN, gates[0] - 0.18, -0.31, gates[-1] + l + 0.18, finger + 0.31)

    # source and drain strips
    if nf == 1:
        strips = [contact_strip(cell, i * (l + SD), i * (l + SD) + SD, 0, finger)
                  for i in range(2)]
        return cell, {"g": (*MET1, gate), "s": (*MET1, strips[0]), "d": (*MET1, strips[1]),
                      "strips": strips}
    if drain == "below":
        return cell, split_drains(cell, nf, l, finger, gate)

    # source bus below, drain bus across; 0.26 met1 strips for the drains' via1s
    strips = [contact_strip(cell, i * (l + SD), i * (l + SD) + SD, 0, finger, 0.26)
              for i in range(nf + 1)]
    sources, drains = strips[0::2], strips[1::2]
    bus_high = min(s[1] for s in strips) - 0.14
    for s in sources:
        rect(cell, MET1, s[0], bus_high, s[2], s[3])
    source = rect(cell, MET1, sources[0][0], bus_high - 0.34, sources[-1][2], bus_high)
    for d in drains:
        xc = (d[0] + d[2]) / 2
        for y in cuts(d[1], d[3], 0.15, 0.32, 0.085):
            pad(cell, VIA1, xc, y, 0.15)
    drain = rect(cell, MET2, drains[0][0], strips[0][1], drains[-1][2], strips[0][3])
    return cell, {"g": (*MET1, gate), "s": (*MET1, source), "d": (*MET2, drain),
                  "strips": strips}


def split_drains(cell, nf, l, finger, gate):
    """Strips of a wide switch whose source-drain coupling matters.

    Sources are met1 strips down to a met1 bus below the diffusion, which runs 0.5 past the
    first strip for a via from the left. Drains carry met1 only as pads under their via1s,
    2 um apart (li carries the current between them), and go down on met2 strips to a met2
    bus below the source bus, so no met2 lies over a source.
    """
    sources, drains = [], []
    for i in range(nf + 1):
        x0 = i * (l + SD)
        if i % 2 == 0:
            sources.append(contact_strip(cell, x0, x0 + SD, 0, finger))
        else:
            drains.append(contact_strip(cell, x0, x0 + SD, 0, finger, pad_pitch=2.0))
    bus_high = min(min(s[1] for s in sources), min(p[1] for d in drains for p in d)) - 0.14
    for s in sources:
        rect(cell, MET1, s[0], bus_high, s[2], s[3])
    source = rect(cell, MET1, sources[0][0] - 0.5, bus_high - 0.34, sources[-1][2], bus_high)
    drain_high = bus_high - 0.34 - 0.14
    for pads in drains:
        for p in pads:
            pad(cell, VIA1, *centre(p), 0.15)
        rect(cell, MET2, pads[0][0], drain_high, pads[0][2], pads[-1][3])
    drain = rect(cell, MET2, drains[0][0][0], drain_high - 0.34, drains[-1][0][2], drain_high)
    strips = [sources[i // 2] if i % 2 == 0 else drains[i // 2][0] for i in range(nf + 1)]
    return {"g": (*MET1, gate), "s": (*MET1, source), "d": (*MET2, drain), "strips": strips}


def mim_unit(w, l, name=None, margin=0.14):
    """cap_mim_m3_1 of w x l; pins "top" (met4) and "bottom" (met3).

    margin is how far the bottom plate reaches past the capm; a wide one takes part of the
    top plate's fringe off the substrate.
    """
    cell = gdstk.Cell(name or f"mim_w{w:g}_l{l:g}".replace(".", "p"))
    rect(cell, CAPM, 0, 0, w, l)
    bottom = rect(cell, MET3, -margin, -margin, w + margin, l + margin)
    for x in cuts(0, w, 0.2, 0.8, 0.3):
        for y in cuts(0, l, 0.2, 0.8, 0.3):
            pad(cell, VIA3, x, y, 0.2)
    top = rect(cell, MET4, 0.1, 0.1, w - 0.1, l - 0.1)
    return cell, {"top": (*MET4, top), "bottom": (*MET3, bottom)}


def poly_resistor(l, name=None):
    """res_high_po_0p35 of body length l, along y; pins "a" (bottom head) and "b" (top head),
    both met1."""
    cell = gdstk.Cell(name or f"res_high_po_0p35_l{l:g}".replace(".", "p"))
    width, head = 0.35, 2.16
    total = l + 2 * head
    rect(cell, POLY, 0, 0, width, total)
    rect(cell, POLY_RES, 0, head, width, head + l)
    rect(cell, RPM, width / 2 - 0.635, -0.2, width / 2 + 0.635, total + 0.2)
    rect(cell, PSDM, -0.11, -0.11, width + 0.11, total + 0.11)
    rect(cell, NPC, -0.095, -0.095, width + 0.095, total + 0.095)
    pins = {}
    xc = width / 2
    for name_, y0 in (("a", 0), ("b", l + head)):
        rect(cell, LICON, xc - 0.095, y0 + 0.08, xc + 0.095, y0 + 2.08)
        rect(cell, LI, 0, y0, width, y0 + head)
        for y in cuts(y0 + 0.18, y0 + 1.98, CUT, MCON_PITCH, 0.06):
            pad(cell, MCON, xc, y, CUT)
        pins[name_] = (*MET1, rect(cell, MET1, xc - 0.145, y0 + 0.18, xc + 0.145, y0 + 1.98))
    return cell, pins


def tap(cell, x, y, kind="p", well=True):
    """A 0.41 x 0.68 tap centred at (x, y) with licons up to met1; kind "p" (substrate) or "n".

    An n-tap gets its own n-well (0.18 around) unless well is False. Returns the met1 strip.
    """
    x0, y0, x1, y1 = x - 0.205, y - 0.34, x + 0.205, y + 0.34
    rect(cell, TAP, x0, y0, x1, y1)
    if kind == "p":
        rect(cell, PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    else:
        rect(cell, NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if well:
            rect(cell, NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    return contact_strip(cell, x - 0.145, x + 0.145, y0, y1)


def ptap(cell, x, y):
    return tap(cell, x, y, "p")


def ntap(cell, x, y, well=True):
    return tap(cell, x, y, "n", well)
