#!/usr/bin/env python3
"""Layout of offset_loop on IHP SG13G2, from the kit's PCells.

Floor plan, bottom to top: the analog NMOS row, the logic row (NMOS and PMOS wells side by side),
the analog PMOS row, the resistor row. Each MOS row has a channel above it with one Metal3 track for
each of its nets, quiet nets nearest the row, then vdd, vbn and vss, the logic farthest; terminals
rise to their tracks in Metal2, vbn's from the middle of its long gates. The resistors' ends and
the capacitors' plates come down in Metal4 to the channel below them: the capacitors sit over the
rows, the 3 pF pair over the resistors, vdd plates over the logic, the Miller capacitor over the
follower and the amplifier's loads. Nets that reach more than one channel, and the slow ports, run
on Metal4 spines at the left edge, in the tracks' order.
The TIA's nets out, in, inr and outr each end at one device at the right edge, which faces the
TIA's core, on a short Metal2 stub with no track or spine: XRI1's head, and the drains of XMS, XPA
and XMST, each alone in its well and clear of the capacitors. From the bottom: outr, inr, in, out.

Run: python3 layout/offset_loop.py --out build/gds [--png doc]
"""
import kit
from kit import (METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4,
                 Block, extend, gate_bar)

# Devices of circuit/offset_loop.spice: name, PCell, w, l (um), fingers, drain, gate, source
SENSE_UNIT = (6, 6, 1)     # XMA and XMB, each two units: D A B B A D
DUMMY = ("dummy", "nmos", *SENSE_UNIT, "vss", "vss", "vss")
XMA = ("XMA", "nmos", *SENSE_UNIT, "da", "x", "tail")
XMB = ("XMB", "nmos", *SENSE_UNIT, "o1", "sense", "tail")
ANALOG_N = [("vss", [("XL2", "nmos", 2, 2, 1, "g", "vbn", "l2"), ("XL2E", "nmos", 1, 0.13, 1, "l2", "drive", "vss"),
                     ("XMBN", "nmos", 4, 2, 1, "e", "vbn", "vss"), ("XSEN", "nmos", 40, 0.13, 4, "e", "drive", "e2"),
                     DUMMY, XMA, XMB, XMB, XMA, DUMMY,
                     ("XMT", "nmos", 2, 2, 1, "tail0", "vbn", "vss"), ("XMTE", "nmos", 1, 0.13, 1, "tail", "drive", "tail0"),
                     ("XME", "nmos", 8, 1, 2, "e2", "e2", "vss"), ("XMF", "nmos", 8, 1, 2, "d", "e2", "vss"),
                     ("XMLB", "nmos", 1, 2, 1, "lb", "vbn", "vss"), ("XMLE", "nmos", 1, 0.13, 1, "pb", "lon", "lb")])]
LOGIC = [("vss", [("XSON", "nmos", 0.5, 0.13, 1, "outb", "lon", "rs0"), ("XSGN", "nmos", 0.5, 0.13, 1, "rs0", "lonb", "vss"),
                  ("XTON", "nmos", 0.5, 0.13, 1, "ri1", "run", "ri"), ("XRSN", "nmos", 2, 0.13, 1, "x", "hold", "sense"),
                  ("XHGN", "nmos", 1, 0.13, 1, "g", "driveb", "e"), ("XTS", "nmos", 0.5, 16, 1, "t", "vbn", "td"),
                  ("XTE", "nmos", 0.5, 0.13, 1, "td", "lon", "vss"), ("XI1N", "nmos", 0.5, 1, 1, "run", "t", "vss"),
                  ("XI2N", "nmos", 0.5, 0.13, 1, "hold", "run", "vss"), ("XN1N", "nmos", 0.5, 0.13, 1, "driveb", "run", "nd"),
                  ("XN2N", "nmos", 0.5, 0.13, 1, "nd", "rd", "vss"), ("XI5N", "nmos", 0.5, 0.13, 1, "drive", "driveb", "vss"),
                  ("XO1N", "nmos", 0.5, 0.13, 1, "openb", "drive", "no"), ("XO2N", "nmos", 0.5, 0.13, 1, "no", "od", "vss"),
                  ("XI6N", "nmos", 0.5, 0.13, 1, "open", "openb", "vss")]),
         ("vdd", [("XTP", "pmos", 0.5, 0.13, 1, "t", "lon", "vdd"), ("XI1P", "pmos", 0.5, 1, 1, "run", "t", "vdd"),
                  ("XI2P", "pmos", 1, 0.13, 1, "hold", "run", "vdd"), ("XN1P", "pmos", 0.5, 0.13, 1, "driveb", "run", "vdd"),
                  ("XN2P", "pmos", 0.5, 0.13, 1, "driveb", "rd", "vdd"), ("XI5P", "pmos", 1, 0.13, 1, "drive", "driveb", "vdd"),
                  ("XO1P", "pmos", 0.5, 0.13, 1, "openb", "drive", "vdd"), ("XO2P", "pmos", 0.5, 0.13, 1, "openb", "od", "vdd"),
                  ("XI6P", "pmos", 1, 0.13, 1, "open", "openb", "vdd"),
                  ("XHS", "pmos", 0.5, 0.13, 1, "gs", "open", "vdd"), ("XHM", "pmos", 0.5, 0.13, 1, "m1", "open", "vdd")])]
ANALOG_P = [("s", [("XMV", "pmos", 48, 0.5, 8, "e", "g", "s")]),  # the follower in its own well on s
            ("vdd", [("XLA", "pmos", 8, 4, 1, "da", "da", "vdd"), ("XLB", "pmos", 8, 4, 1, "o1", "da", "vdd"),
                     ("XM2", "pmos", 8, 2, 1, "g", "o1", "vdd"), ("XO1", "pmos", 0.5, 0.13, 1, "o1", "drive", "vdd"),
                     ("XTOP", "pmos", 0.5, 0.13, 1, "ri1", "hold", "ri"), ("XSOP", "pmos", 0.5, 0.13, 1, "outb", "lonb", "rs0"),
                     ("XHGP", "pmos", 1, 0.13, 1, "g", "drive", "e"), ("XHB2", "pmos", 1, 0.13, 1, "e", "drive", "hb"),
                     ("XHB1", "pmos", 2, 2, 1, "hb", "pb", "vdd"), ("XSEP", "pmos", 40, 0.13, 4, "e", "driveb", "e2"),
                     ("XMD", "pmos", 4, 0.3, 2, "d", "d", "vdd"), ("XMLD", "pmos", 4, 2, 1, "pb", "pb", "vdd"),
                     ("XMLU", "pmos", 0.5, 0.13, 1, "pb", "lon", "vdd"),
                     ("XPB", "pmos", 8, 0.13, 1, "pa", "run", "sense"), ("XRSP", "pmos", 2, 0.13, 1, "x", "run", "sense")])]
# MOS rows bottom to top, as lists of wells or tap strips: (tap net, devices); the resistor row on top
FLOOR = [ANALOG_N, LOGIC, ANALOG_P]
# the devices whose drains are the TIA's nets, at the right end of their rows
EDGE = {0: ("XPA", "pmos", 8, 0.13, 1, "outr", "lonb", "pa"), 1: ("XMST", "pmos", 5.2, 2, 1, "inr", "pb", "vdd"),
        2: ("XMS", "pmos", 32, 0.3, 16, "in", "gs", "vdd")}
XRI1 = ("rhigh", 0.5, 46, "out", "ri1")  # at the right end of the resistor row, out on its bottom head
PORT_DEVICES = {spec[0] for spec in EDGE.values()}
# Resistor strings as series units of one width: name, PCell, w, unit l (um), units, first net, last net
# The sense string first, its head rs0 nearest its spine; the logic's and the supplies' strings under XCS's vss plate
RESISTORS = [
    ("XRS", "rhigh", 0.5, 46, 18, "rs0", "sense"), ("XRI2 to XRI18", "rhigh", 0.5, 46, 17, "ri", "x"),
    ("XRZ", "rppd", 0.5, 40, 1, "g", "gz"), ("XRV3", "rppd", 1, 4.5, 1, "rv2", "s"),
    ("XRV1 XRV2", "rsil", 0.5, 37.5, 4, "vdd", "rv2"), ("XRM1", "rhigh", 0.5, 29.5, 1, "d", "m1"),
    ("XRM2", "rhigh", 0.5, 47.2, 5, "m1", "gs"), ("XRO", "rhigh", 0.5, 46, 4, "drive", "od"),
    ("XRD", "rhigh", 0.5, 46, 4, "run", "rd"),
]
# cap_cmim rows, each over the channel that its plates come down into: name, side (um), top plate, bottom plate
CAPS = {0: [("XCM1", 25.8, "m1", "vdd"), ("XTC", 25.8, "t", "vdd"), ("XCM2", 10.7, "gs", "vdd")],
        1: [("XCM", 28.3, "gz", "o1"), ("XCD", 18.3, "rd", "vss"), ("XCO", 18.3, "od", "vss")],
        2: [("XCI", 44.7, "x", "s"), ("XCS", 44.7, "sense", "vss")]}
PORTS = ["outb", "lon", "lonb", "vbn", "vdd", "vss"]  # on spines
# nets whose wiring the loops feel: tracks and spines nearest the rows, the supplies between them and the logic
QUIET = ["g", "e", "s", "x", "o1", "gz", "sense", "da", "outb", "rs0"]
LOGIC_NETS = ["hold", "run", "drive", "lon", "driveb", "open", "openb", "rd", "od", "t", "nd", "no", "td", "lonb"]
SHIELDED = ["vdd", "vbn", "vss"]  # the bias line, shared with the offset DAC, between the supplies
TRACK, SPINE, GAP, R_PITCH = 0.9, 0.7, 1.8, 1.4  # Metal3 track, Metal4 spine, device and resistor pitches
STUB = 1.2  # port stub past a device's edge
RIGHT = 97.5  # the stubs' ends: the resistor row and XRI1


def rank(net):
    """Quiet nets first, then vbn between the supplies, the rest, the logic last."""
    if net in QUIET:
        return (0, QUIET.index(net))
    if net in SHIELDED:
        return (1, SHIELDED.index(net))
    return (3 if net in LOGIC_NETS else 2, net)


def draw():
    """offset_loop: the automatic offset loop, rows of devices and resistors under the caps."""
    block = Block("offset_loop")
    channels = []  # {net: track y}, bottom first
    tops = []      # each channel's top edge
    rising = []    # (channel, net, x, y, layer): Metal2 up, or Metal4 down

    def channel(base, nets):
        nets = nets | {net for cap in CAPS.get(len(channels), []) for net in cap[2:]}
        if len(channels) == len(FLOOR) - 1:  # the last also takes the resistor row's ends
            nets |= {net for string in RESISTORS for net in string[5:]} | {XRI1[4]}
        channels.append({net: base + 0.5 + i * TRACK for i, net in enumerate(sorted(nets, key=rank))})
        tops.append(base + len(nets) * TRACK + 0.6)
        return tops[-1]

    def pin(net, x, y, across=False, via=True):
        if via:
            block.via(VIA1, x, y, across)
        rising.append((len(channels), net, x, y, METAL2))

    def device(spec, x, y0):
        """Sources on a Metal1 bar below, drains joined in Metal2, gate on a bar above; a port's
        drains run on in Metal2 to the right edge instead of rising to a track. Returns the
        device and the nets that rise."""
        name, kind, w, l, ng, d, g, s = spec
        m = block.mos(kind, w, l, ng, x, y0)
        extend(block, m, m.sources, y0 - 0.3)
        block.rect(METAL1, m.x0 - 0.55, y0 - 0.56, m.strips[m.sources[-1]][1], y0 - 0.3)
        pin(s, m.x0 - 0.4, y0 - 0.43)
        ym = min((m.y0 + m.y1) / 2, m.y1 - 0.27)  # via pad 0.18 under the gate bar
        drains = [m.centre(k) for k in m.drains]
        for xd in drains:
            block.via(VIA1, xd, ym)
        if name in PORT_DEVICES:
            block.rect(METAL2, drains[0] - 0.13, ym - 0.13, RIGHT, ym + 0.13)  # narrow over the sources
            block.label(METAL2, d, RIGHT - 0.6, ym - 0.13, RIGHT, ym + 0.13)
            d = None
        else:
            block.rect(METAL2, drains[0] - 0.13, ym - 0.3, drains[-1] + 0.13, ym + 0.3)
            pin(d, drains[0], ym, via=False)
        bar = gate_bar(block, m, +1)
        if g == "vbn":  # up from the gate's middle, a micron or more from the drain's rise
            pin(g, (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
        else:
            block.rect(METAL1, bar[2] - 0.01, bar[1], m.x1 + 0.58, bar[3])
            pin(g, m.x1 + 0.45, (bar[1] + bar[3]) / 2)
        return m, {d, g, s} - {None}

    def well(tap, x0, x1, y0, top):
        if tap == "vss":
            block.ptap(x0 - 1.3, y0 - 2.2, x1, y0 - 1.2)
        else:  # an ntap 1 um wide (NBL.a) in the well of the group
            block.ntap(x0 - 1.3, y0 - 2.2, x1, y0 - 1.2)
            block.rect(NWELL, x0 - 1.7, y0 - 2.6, x1 + 0.6, top)
        pin(tap, x0 - 1.0, y0 - 1.7)

    def mos_row(index, row, y0):
        """Wells left to right; a row with a port device ends in it, alone in a well at the right edge."""
        x, top, nets = 0.0, y0, set()
        for tap, devices in row + ([("vdd", [EDGE[index]])] if index in EDGE else []):
            if devices[0][0] in PORT_DEVICES:
                name, kind, w, l, ng = devices[0][:5]
                shape = kit.Mos(block.kit_cell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}), 0.0, 0.0, w / ng)
                x, left = RIGHT - STUB - shape.x1, x
                if x < left:
                    raise SystemExit(f"{name} meets its row's other wells: move RIGHT out")
            gx0 = x
            for spec in devices:
                m, rising_nets = device(spec, x, y0)
                nets |= rising_nets
                top = max(top, m.y1 + 0.7)
                x = m.x1 + GAP
            well(tap, gx0, x - GAP, y0, top)
            nets.add(tap)
            x += 3.0  # well spacing
        return top, nets

    def resistor_row(yr):
        """Each string a serpentine of units joined head to head; XRI1 alone at the right edge.
        Ends down in Metal4, since the channel below takes Metal2 from its own row."""
        def down(net, x, y):
            block.stack(x, y, (VIA1, VIA2, VIA3), across=True)
            rising.append((len(FLOOR) - 1, net, x, y, METAL4))

        x = -0.9  # every end 0.7 um or more from the caps' tabs
        for name, kind, w, l, units, first, last in RESISTORS:
            heads = [kit.resistor(block, kind, w, l, x + i * R_PITCH, yr) for i in range(units)]
            for i in range(units - 1):
                a, b = heads[i][1 - i % 2], heads[i + 1][1 - i % 2]  # top joins first
                block.rect(METAL1, a[0], a[1], b[2], b[3])
            start, end = heads[0][0], heads[-1][units % 2]
            if units == 1:  # both ends in one column: the first rises beside it
                xs = start[2] + 0.6
                block.rect(METAL1, start[0], start[1], xs + 0.29, start[3])
                down(first, xs, (start[1] + start[3]) / 2)
                x += R_PITCH
            else:
                down(first, (start[0] + start[2]) / 2, (start[1] + start[3]) / 2)
            down(last, (end[0] + end[2]) / 2, (end[1] + end[3]) / 2)
            x += units * R_PITCH + R_PITCH
        # out on a stub from XRI1's bottom head to the right, ri1 down from its top head on the left
        kind, w, l, first, last = XRI1
        cell = block.kit_cell(kind, {"w": f"{w:g}u", "l": f"{l:g}u"})
        xr = RIGHT - STUB - cell.bounding_box()[1][0]
        if xr < x:
            raise SystemExit("XRI1 meets the resistor row: move RIGHT out")
        bottom, upper = kit.resistor(block, kind, w, l, xr, yr)
        yo = (bottom[1] + bottom[3]) / 2
        block.via(VIA1, (bottom[0] + bottom[2]) / 2, yo, across=True)
        block.rect(METAL2, (bottom[0] + bottom[2]) / 2, yo - 0.15, RIGHT, yo + 0.15)
        block.label(METAL2, first, RIGHT - 0.6, yo - 0.15, RIGHT, yo + 0.15)
        block.rect(METAL1, upper[0] - 0.74, upper[1], upper[2], upper[3])
        down(last, upper[0] - 0.45, (upper[1] + upper[3]) / 2)

    y0 = 0.0
    for index, row in enumerate(FLOOR):
        top, nets = mos_row(index, row, y0)
        y0 = channel(top + 0.3, nets) + 3.0
    resistor_row(y0 - 1.0)

    # Capacitors over the rows above their channel: both plates come down in Metal4 from tabs
    # under the cap, the top plate through TopMetal1 onto a Metal5 island
    y_free = 0.0  # 4.5 um over the row of caps below: TopMetal1 1.64 um from its tabs
    for index, row in CAPS.items():
        x, y_caps = 0.0, max(tops[index] + 3.5, y_free)
        for name, side, top_net, bottom_net in row:
            block.place(block.kit_cell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}), x, y_caps)
            y_tab, y_island = y_caps - 3.0, y_caps - 2.0
            x_bottom, x_top = x + 0.6, x + side - 1.2
            block.rect(METAL5, x_bottom - 0.3, y_tab - 0.3, x_bottom + 0.3, y_caps - 0.5)
            block.rect(METAL5, x_top - 0.45, y_tab - 0.3, x_top + 0.45, y_island + 0.45)
            block.rect(TOPVIA1, x_top - 0.21, y_island - 0.21, x_top + 0.21, y_island + 0.21)
            block.rect(TOPMETAL1, x_top - 0.82, y_island - 0.82, x_top + 0.82, y_caps + 1.0)
            for net, xt in ((bottom_net, x_bottom), (top_net, x_top)):
                block.via(VIA4, xt, y_tab)
                rising.append((index, net, xt, y_tab, METAL4))
            x += side + 4.0
        y_free = y_caps + max(cap[1] for cap in row) + 4.5

    # Tracks, rises and spines
    drops = sorted((c, x) for c, _, x, _, layer in rising if layer == METAL4)
    if any(a[0] == b[0] and b[1] - a[1] < 0.7 for a, b in zip(drops, drops[1:])):
        raise SystemExit("Metal4 drops into one channel closer than 0.7 um")
    reach = {}
    for index, tracks in enumerate(channels):
        for net in tracks:
            reach.setdefault(net, []).append(index)
    spined = sorted((net for net, found in reach.items() if len(found) > 1 or net in PORTS), key=rank)
    spine_x = {net: -2.5 - i * SPINE for i, net in enumerate(spined)}
    for index, tracks in enumerate(channels):
        for net, y in tracks.items():
            xs = [x for c, n, x, _, _ in rising if c == index and n == net] + ([spine_x[net]] if net in spine_x else [])
            block.rect(METAL3, min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
    for index, net, x, y, layer in rising:
        y_track = channels[index][net]
        block.rect(layer, x - 0.13, min(y, y_track), x + 0.13, max(y, y_track))
        block.via(VIA2 if layer == METAL2 else VIA3, x, y_track)
    for net, x in spine_x.items():
        ys = [channels[index][net] for index in reach[net]]
        block.rect(METAL4, x - 0.13, min(ys) - 0.3, x + 0.13, max(ys) + 0.3)
        for y in ys:
            block.via(VIA3, x, y)
        if net in PORTS:
            block.label(METAL4, net, x - 0.13, max(ys) - 0.3, x + 0.13, max(ys) + 0.3)
    right = block.top.bounding_box()[1][0]
    if abs(right - RIGHT) > 0.01:
        raise SystemExit(f"right edge at {right:.3f} um, not at the port stubs' ends ({RIGHT:.3f} um)")
    return block


if __name__ == "__main__":
    kit.run(draw)
