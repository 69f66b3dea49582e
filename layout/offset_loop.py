#!/usr/bin/env python3
"""Layout of offset_loop on IHP SG13G2, from the kit's PCells.

Floor plan, bottom to top: two NMOS rows, two PMOS rows, the resistor row, the capacitors.
Each row has a channel above it with one Metal3 track for each of its nets; every terminal
rises to its track in Metal2 (the capacitors come down in Metal4). Nets that reach more than
one channel, and the slow ports, run on Metal4 spines at the left edge.
The TIA's nets out, in, inr and outr each end at one device at the right edge, which faces the
TIA's core, on a short Metal2 stub with no track or spine: XRI1's head, and the drains of XMS,
XMST and XPA, each alone in its well. in sits three rows above inr, out one row above in.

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
# rows bottom to top, each a list of wells or tap strips: (tap net, devices)
ROWS = [
    [("vss", [("XL2", "nmos", 2, 2, 1, "g", "vbn", "l2"), ("XL2E", "nmos", 1, 0.13, 1, "l2", "drive", "vss"),
              ("XMBN", "nmos", 4, 2, 1, "e", "vbn", "vss"), ("XSEN", "nmos", 40, 0.13, 4, "e", "drive", "e2"),
              DUMMY, XMA, XMB, XMB, XMA, DUMMY,
              ("XMT", "nmos", 2, 2, 1, "tail0", "vbn", "vss"), ("XMTE", "nmos", 1, 0.13, 1, "tail", "drive", "tail0"),
              ("XME", "nmos", 8, 1, 2, "e2", "e2", "vss"), ("XMF", "nmos", 8, 1, 2, "d", "e2", "vss"),
              ("XMLB", "nmos", 1, 2, 1, "lb", "vbn", "vss"), ("XMLE", "nmos", 1, 0.13, 1, "pb", "lon", "lb")])],
    [("vss", [("XTON", "nmos", 0.5, 0.13, 1, "ri1", "run", "ri"), ("XRSN", "nmos", 2, 0.13, 1, "x", "hold", "sense"),
              ("XHGN", "nmos", 1, 0.13, 1, "g", "driveb", "e"), ("XTS", "nmos", 0.5, 16, 1, "t", "vbn", "td"),
              ("XTE", "nmos", 0.5, 0.13, 1, "td", "lon", "vss"), ("XI1N", "nmos", 0.5, 1, 1, "run", "t", "vss"),
              ("XI2N", "nmos", 0.5, 0.13, 1, "hold", "run", "vss"), ("XN1N", "nmos", 0.5, 0.13, 1, "driveb", "run", "nd"),
              ("XN2N", "nmos", 0.5, 0.13, 1, "nd", "rd", "vss"), ("XI5N", "nmos", 0.5, 0.13, 1, "drive", "driveb", "vss"),
              ("XO1N", "nmos", 0.5, 0.13, 1, "openb", "drive", "no"), ("XO2N", "nmos", 0.5, 0.13, 1, "no", "od", "vss"),
              ("XI6N", "nmos", 0.5, 0.13, 1, "open", "openb", "vss")])],
    [("vdd", [("XTOP", "pmos", 0.5, 0.13, 1, "ri1", "hold", "ri"), ("XLA", "pmos", 8, 4, 1, "da", "da", "vdd"), ("XLB", "pmos", 8, 4, 1, "o1", "da", "vdd"),
              ("XM2", "pmos", 8, 2, 1, "g", "o1", "vdd"), ("XO1", "pmos", 0.5, 0.13, 1, "o1", "drive", "vdd"),
              ("XHGP", "pmos", 1, 0.13, 1, "g", "drive", "e"), ("XHB2", "pmos", 1, 0.13, 1, "e", "drive", "hb"),
              ("XHB1", "pmos", 2, 2, 1, "hb", "pb", "vdd"), ("XSEP", "pmos", 40, 0.13, 4, "e", "driveb", "e2"),
              ("XMD", "pmos", 4, 0.3, 2, "d", "d", "vdd"), ("XMLD", "pmos", 4, 2, 1, "pb", "pb", "vdd"),
              ("XMLU", "pmos", 0.5, 0.13, 1, "pb", "lon", "vdd"),
              ("XPB", "pmos", 8, 0.13, 1, "pa", "run", "sense"), ("XRSP", "pmos", 2, 0.13, 1, "x", "run", "sense")])],
    [("s", [("XMV", "pmos", 48, 0.5, 8, "e", "g", "s")]),  # the follower in its own well on s
     ("vdd", [("XTP", "pmos", 0.5, 0.13, 1, "t", "lon", "vdd"), ("XI1P", "pmos", 0.5, 1, 1, "run", "t", "vdd"),
              ("XI2P", "pmos", 1, 0.13, 1, "hold", "run", "vdd"), ("XN1P", "pmos", 0.5, 0.13, 1, "driveb", "run", "vdd"),
              ("XN2P", "pmos", 0.5, 0.13, 1, "driveb", "rd", "vdd"), ("XI5P", "pmos", 1, 0.13, 1, "drive", "driveb", "vdd"),
              ("XO1P", "pmos", 0.5, 0.13, 1, "openb", "drive", "vdd"), ("XO2P", "pmos", 0.5, 0.13, 1, "openb", "od", "vdd"),
              ("XI6P", "pmos", 1, 0.13, 1, "open", "openb", "vdd"),
              ("XHS", "pmos", 0.5, 0.13, 1, "gs", "open", "vdd"), ("XHM", "pmos", 0.5, 0.13, 1, "m1", "open", "vdd")])],
]
# the devices whose drains are the TIA's nets, at the right end of rows 1, 3 and 4
EDGE = {0: ("XMST", "pmos", 5.2, 2, 1, "inr", "pb", "vdd"), 2: ("XPA", "pmos", 8, 0.13, 1, "outr", "lonb", "pa"),
        3: ("XMS", "pmos", 32, 0.3, 16, "in", "gs", "vdd")}
XRI1 = ("rhigh", 0.5, 46, "out", "ri1")  # at the right end of the resistor row, out on its bottom head
PORT_DEVICES = {spec[0] for spec in EDGE.values()}
# Resistor strings as series units of one width: name, PCell, w, unit l (um), units, first net, last net
RESISTORS = [
    ("XRS", "rhigh", 0.5, 46, 18, "outb", "sense"), ("XRI2 to XRI18", "rhigh", 0.5, 46, 17, "ri", "x"),
    ("XRD", "rhigh", 0.5, 46, 4, "run", "rd"), ("XRO", "rhigh", 0.5, 46, 4, "drive", "od"),
    ("XRM2", "rhigh", 0.5, 47.2, 5, "m1", "gs"), ("XRM1", "rhigh", 0.5, 29.5, 1, "d", "m1"),
    ("XRV1 XRV2", "rsil", 0.5, 37.5, 4, "vdd", "rv2"), ("XRV3", "rppd", 1, 4.5, 1, "rv2", "s"),
    ("XRZ", "rppd", 0.5, 40, 1, "g", "gz"),
]
# cap_cmim in rows, bottom first: name, side (um), top plate, bottom plate
CAPS = [[("XCS", 44.7, "sense", "vss"), ("XCI", 44.7, "x", "s"), ("XCM2", 10.7, "gs", "vdd")],
        [("XCM", 28.3, "gz", "o1"), ("XCM1", 25.8, "m1", "vdd"), ("XTC", 25.8, "t", "vdd"),
         ("XCD", 18.3, "rd", "vss"), ("XCO", 18.3, "od", "vss")]]
PORTS = ["outb", "lon", "lonb", "vbn", "vdd", "vss"]  # on spines
# nets whose wiring the loops feel: their spines nearest the rows
QUIET = ["g", "e", "s", "x", "o1", "gz", "sense", "da", "outb"]
TRACK, SPINE, GAP, R_PITCH = 0.9, 0.7, 1.8, 1.4  # Metal3 track, Metal4 spine, device and resistor pitches
STUB = 1.2  # port stub past a device's edge
# the right edge: the wider row of capacitors, 4 um apart, and the stubs' ends
RIGHT = max(2.0 * i + sum(cap[1] + 4.0 for cap in row) - 4.0 for i, row in enumerate(CAPS)) + 1.0


def draw():
    """offset_loop: the automatic offset loop, rows of devices under the resistor row and the caps."""
    block = Block("offset_loop")
    channels = []  # {net: track y}, bottom first
    rising = []    # (channel, net, x, y, layer): Metal2 up, or Metal4 down from a cap

    def channel(base, nets):
        channels.append({net: base + 0.5 + i * TRACK for i, net in enumerate(sorted(nets))})
        return base + len(nets) * TRACK + 0.6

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

    # MOS rows; rows 1, 3 and 4 end in their port device, alone in a well at the right edge
    y0 = 0.0
    for index, row in enumerate(ROWS):
        x, top = 0.0, y0
        nets = set()
        groups = row + ([("vdd", [EDGE[index]])] if index in EDGE else [])
        for tap, devices in groups:
            if devices[0][0] in PORT_DEVICES:
                name, kind, w, l, ng = devices[0][:5]
                shape = kit.Mos(block.kit_cell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}), 0.0, 0.0, w / ng)
                x = RIGHT - STUB - shape.x1
            gx0 = x
            for spec in devices:
                m, rising_nets = device(spec, x, y0)
                nets |= rising_nets
                top = max(top, m.y1 + 0.7)
                x = m.x1 + GAP
            well(tap, gx0, x - GAP, y0, top)
            nets.add(tap)
            x += 3.0  # well spacing
        y0 = channel(top + 0.3, nets) + 3.0

    # Resistor row: each string a serpentine of units joined head to head
    x, yr = 0.0, y0 - 1.0
    nets = set()
    for name, kind, w, l, units, first, last in RESISTORS:
        heads = [kit.resistor(block, kind, w, l, x + i * R_PITCH, yr) for i in range(units)]
        for i in range(units - 1):
            a, b = heads[i][1 - i % 2], heads[i + 1][1 - i % 2]  # top joins first
            block.rect(METAL1, a[0], a[1], b[2], b[3])
        start, end = heads[0][0], heads[-1][units % 2]
        if units == 1:  # both ends in one column: the first rises beside it
            xs = start[2] + 0.45
            block.rect(METAL1, start[0], start[1], xs + 0.29, start[3])
            pin(first, xs, (start[1] + start[3]) / 2, across=True)
            x += R_PITCH
        else:
            pin(first, (start[0] + start[2]) / 2, (start[1] + start[3]) / 2, across=True)
        pin(last, (end[0] + end[2]) / 2, (end[1] + end[3]) / 2, across=True)
        nets |= {first, last}
        x += units * R_PITCH + R_PITCH
        top = max(top, yr + l + 0.8)
    # XRI1 alone at the right edge: out on a stub from its bottom head, ri1 up to the track
    kind, w, l, first, last = XRI1
    cell = block.kit_cell(kind, {"w": f"{w:g}u", "l": f"{l:g}u"})
    bottom, upper = kit.resistor(block, kind, w, l, RIGHT - STUB - cell.bounding_box()[1][0], yr)
    yo = (bottom[1] + bottom[3]) / 2
    block.via(VIA1, (bottom[0] + bottom[2]) / 2, yo, across=True)
    block.rect(METAL2, (bottom[0] + bottom[2]) / 2, yo - 0.15, RIGHT, yo + 0.15)
    block.label(METAL2, first, RIGHT - 0.6, yo - 0.15, RIGHT, yo + 0.15)
    pin(last, (upper[0] + upper[2]) / 2, (upper[1] + upper[3]) / 2, across=True)
    nets.add(last)
    nets |= {net for row in CAPS for cap in row for net in cap[2:]}
    y_caps = channel(top + 0.3, nets) + 3.5

    # Capacitors: both plates come down in Metal4 from tabs under the cap, the top plate
    # through TopMetal1 onto a Metal5 island
    tabs = []
    for offset, row in enumerate(CAPS):
        x = 2.0 * offset  # so that no two rows' tabs meet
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
                rising.append((len(channels) - 1, net, xt, y_tab, METAL4))
                tabs.append(xt)
            x += side + 4.0
        y_caps += max(cap[1] for cap in row) + 4.5
    tabs.sort()
    if any(b - a < 0.7 for a, b in zip(tabs, tabs[1:])):
        raise SystemExit("cap tabs closer than 0.7 um: their Metal4 lines would touch")

    # Tracks, rises and spines
    reach = {}
    for index, tracks in enumerate(channels):
        for net in tracks:
            reach.setdefault(net, []).append(index)
    spined = sorted((net for net, found in reach.items() if len(found) > 1 or net in PORTS),
                    key=lambda net: (QUIET.index(net) if net in QUIET else len(QUIET), net))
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
