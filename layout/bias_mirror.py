#!/usr/bin/env python3
"""Layout of bias_mirror on IHP SG13G2, from the kit's PCells.

Run: python3 layout/bias_mirror.py --out build/gds [--png doc]
"""
import kit
from kit import (ACTIV, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TOPMETAL1, TOPVIA1, VIA1, VIA2,
                 VIA3, VIA4, Block, extend, gate_bar, resistor)

# Channel tracks in Metal2 between the NMOS and PMOS rows, bottom to top; no filtered
# bias beside its own unfiltered source (vbn and ibias, vcas and cb, vbp and pd), and vbp
# between vbn and vcas. The switched en and enb run below the vss rail, off the channel.
TRACKS = ["ibias", "m", "x", "pd", "vbn", "vbp", "vcas", "la", "pr", "cb"]
SWITCHED = {"enb": -2.05, "en": -2.85}
PORTS = ["ibias", "en", "enb", "vbp", "vcas", "vbn"]


def draw():
    """bias_mirror: the bias mirrors, their low-passes and power-down switches."""
    block = Block("bias_mirror")
    risers = []  # Metal3 (net, x, y) down or up to the net's track
    drops = []   # Metal4 (net, x, y) down to the net's track
    m3_pads = []

    def mid(box):
        return (box[1] + box[3]) / 2

    def link(box, mos, k):
        """Metal1 from a gate bar to strip k, which is carried to the bar: a diode or a dummy."""
        a, b = mos.strips[k]
        block.rect(METAL1, a, min(box[1], mos.y0), b, max(box[3], mos.y1))
        block.rect(METAL1, min(a, box[0]), box[1], max(b, box[2]), box[3])

    def riser(net, x, y, from_m1=True, across=False):
        block.stack(x, y, (VIA1, VIA2) if from_m1 else (VIA2,), across)
        risers.append((net, x, y, across))

    def pad_y(mos, top_gate):
        """Via height on a strip, clear of a gate bar 0.2 um off the device."""
        h = max(mos.y1 - mos.y0, 0.3)
        return mos.y0 + (h / 2 if top_gate else max(h / 2, 0.27))

    # NMOS row: sources to the vss rail below, gates at the top
    y_rail = (-1.2, -0.5)
    x_right = 90.5

    # XMB1, the input diode (a), and XMB2 (b): 3 um units interdigitated, dummies at the ends
    units = [(kind, block.mos("nmos", 3, 2, 1, 3.2 * i, 0.0)) for i, kind in enumerate("DbababababD")]
    y_ibias, y_pd = 0.9, 2.1
    for kind, u in units:
        box = gate_bar(block, u, +1, [0])
        extend(block, u, [0] if kind != "D" else [0, 1], y_rail[1])
        if kind == "D":
            link(box, u, 0)
        elif kind == "a":
            link(box, u, 1)
            block.via(VIA1, u.centre(1), y_ibias)
        else:
            block.via(VIA1, u.centre(1), y_pd)
            block.via(VIA1, (box[0] + box[2]) / 2, mid(box), across=True)
    y_vbn = mid(box)
    row = (units[0][1].x0, units[-1][1].x1)
    block.rect(METAL2, row[0], y_ibias - 0.3, row[1], y_ibias + 0.3)
    block.rect(METAL2, row[0], y_pd - 0.3, row[1], y_pd + 0.3)
    block.rect(METAL2, row[0], y_vbn - 0.25, row[1], y_vbn + 0.25)
    riser("ibias", units[0][1].centre(1) - 0.8, y_ibias, from_m1=False)
    riser("pd", units[-1][1].centre(0) + 0.8, y_pd, from_m1=False)
    riser("vbn", units[5][1].centre(1) - 0.6, y_vbn, from_m1=False)

    # XMA (a, three fingers) and its mirror XMAN (n), which holds the copy's drain
    units = [(kind, block.mos("nmos", 4, 4, 1, 36.5 + 5.2 * i, 0.0)) for i, kind in enumerate("DanaaD")]
    for kind, u in units:
        box = gate_bar(block, u, +1, [0])
        extend(block, u, [0] if kind != "D" else [0, 1], y_rail[1])
        if kind == "D":
            link(box, u, 0)
        elif kind == "a":
            extend(block, u, [1], box[1] + 0.01)
        else:
            riser("pr", u.centre(1), pad_y(u, True))
    first, last = units[1][1], units[4][1]
    block.rect(METAL1, first.gates[0][0] - 0.16, box[1], last.strips[1][1], box[3])
    riser("la", sum(first.gates[0]) / 2, mid(box))

    # XMC2, the cascode copy, over XMC1A and XMC1B, the copy of M1 in triode; dummies at the ends
    x = 69.0
    dummy_l = block.mos("nmos", 0.4, 0.13, 2, x, 0.0)
    c1b = block.mos("nmos", 0.4, 0.13, 2, x + 2.0, 0.0)
    c1a = block.mos("nmos", 0.4, 0.13, 2, x + 4.0, 0.0)
    c2 = block.mos("nmos", 1, 0.13, 1, x + 6.0, 0.0)
    dummy_r = block.mos("nmos", 0.4, 0.13, 2, x + 7.5, 0.0)
    for d in (dummy_l, dummy_r):
        box = gate_bar(block, d, +1, [0, 1], edge=1.0)
        extend(block, d, [0, 1, 2], y_rail[1])
        link(box, d, 0)
    b1 = gate_bar(block, c1b, +1, [0, 1], edge=1.0)
    gate_bar(block, c1a, +1, [0, 1], edge=1.0)
    b2 = gate_bar(block, c2, +1, [0], edge=1.0)
    link((b1[0], b1[1], b2[2], b1[3]), c2, 1)  # C2 a diode; one gate bar for the three
    extend(block, c1b, [0, 2], y_rail[1])
    riser("m", c1b.centre(1), pad_y(c1b, True))
    for k, net in enumerate(("x", "m", "x")):
        riser(net, c1a.centre(k), pad_y(c1a, True))
    riser("x", c2.centre(0), pad_y(c2, True))
    riser("cb", c2.centre(1), pad_y(c2, True))

    # Power-down switches XMD1, XMD2, XMD4 on ibias, vbn and vcas, gates on enb
    switches = [(block.mos("nmos", w, 0.13, 1, 78.5 + 1.6 * i, 0.0), net)
                for i, (w, net) in enumerate(((1, "ibias"), (0.5, "vbn"), (0.5, "vcas")))]
    for s, net in switches:
        box = gate_bar(block, s, +1, [0], edge=1.0)
        extend(block, s, [0], y_rail[1])
        riser(net, s.centre(1), pad_y(s, True))
    block.rect(METAL1, switches[0][0].x0 + 0.2, box[1], box[2] + 1.0, box[3])
    riser("enb", box[2] + 0.75, mid(box))  # down to its track below the rail

    block.ptap(-1.5, -1.10, x_right, -0.60)
    block.rect(METAL1, -1.5, y_rail[0], x_right, y_rail[1])
    block.rect(METAL2, -1.5, y_rail[0], x_right, y_rail[1])  # shields enb's track from the row
    y = sum(y_rail) / 2
    for x in range(-1, int(x_right), 4):
        block.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    block.label(METAL1, "vss", -1.5, y_rail[0], -0.9, y_rail[1])

    # PMOS row above the channel: gates at the bottom, sources to the vdd rail above
    y_channel = 5.6
    track = {net: y_channel + 0.8 * i for i, net in enumerate(TRACKS)} | SWITCHED
    yp = y_channel + 0.8 * len(TRACKS) + 0.6
    finger = 16
    y_vdd = (yp + finger + 0.6, yp + finger + 1.6)

    # XMPR (r) and XMPF (f): one 15-finger device of 16 um fingers, drains shared by finger
    # pairs, the last alone; 2 of the 8 drains on pr, near the middle. Its ends are a source
    # and a drain, so the dummies (all on vdd) are two-finger devices of their own.
    dummy_l = block.mos("pmos", 2 * finger, 2, 2, 0.0, yp)
    pf = block.mos("pmos", 15 * finger, 2, 15, dummy_l.x1 + 0.3, yp)
    dummy_r = block.mos("pmos", 2 * finger, 2, 2, pf.x1 + 0.3, yp)
    y_cb, y_pr = yp + 2.5, yp + 5.5
    for k, kind in enumerate("ffrfrfff"):
        block.via(VIA1, pf.centre(1 + 2 * k), y_pr if kind == "r" else y_cb)
    extend(block, pf, pf.sources, y_vdd[0])
    for d in (dummy_l, dummy_r):  # gates on vdd
        extend(block, d, [0, 1, 2], y_vdd[0])
        box = gate_bar(block, d, +1)
        block.rect(METAL1, box[0], box[1], box[2], y_vdd[0])
    box = gate_bar(block, pf, -1)
    block.rect(METAL2, pf.x0, y_cb - 0.3, pf.x1, y_cb + 0.3)
    block.rect(METAL2, pf.x0, y_pr - 0.3, pf.x1, y_pr + 0.3)
    riser("cb", pf.centre(6), y_cb, from_m1=False)
    riser("pr", pf.centre(10), y_pr, from_m1=False)
    riser("pr", sum(pf.gates[7]) / 2, mid(box))

    # XMBP, the PMOS diode (one load finger); XMLC, the load copy; XMD3 and XMDP on en
    xbp = block.mos("pmos", 5, 0.2, 1, 82.6, yp)
    xlc = block.mos("pmos", 2.5, 0.2, 1, 84.6, yp)
    xd3 = block.mos("pmos", 1, 0.13, 1, 86.6, yp)
    xdp = block.mos("pmos", 0.5, 0.13, 1, 88.1, yp)
    for dev in (xbp, xlc, xd3, xdp):
        extend(block, dev, [0], y_vdd[0])
    box = gate_bar(block, xbp, -1, [0])
    link(box, xbp, 1)
    riser("pd", xbp.centre(1), pad_y(xbp, False))
    box = gate_bar(block, xlc, -1, [0])
    block.rect(METAL1, xlc.x0 - 0.75, box[1], box[2], box[3])
    riser("vbp", xlc.x0 - 0.45, mid(box), across=True)
    riser("la", xlc.centre(1), pad_y(xlc, False))
    gate_bar(block, xd3, -1, [0])
    box = gate_bar(block, xdp, -1, [0])
    block.rect(METAL1, xd3.x0 + 0.2, box[1], x_right - 0.4, box[3])
    riser("en", x_right - 0.6, mid(box))  # down the right edge to its track below the rail
    riser("vbp", xd3.centre(1), pad_y(xd3, False))
    riser("pr", xdp.centre(1), pad_y(xdp, False))

    # vdd rail and XCM above it: 40 fingers of 40 um, every strip on vdd
    x_well = x_right - 0.3
    block.ntap(-1.6, y_vdd[0], x_well - 0.3, y_vdd[1])
    block.label(METAL1, "vdd", -1.6, y_vdd[0], -1.0, y_vdd[1])
    cm = block.mos("pmos", 1600, 0.5, 40, 0.0, y_vdd[1] + 0.6)
    extend(block, cm, range(len(cm.strips)), y_vdd[1])
    cm_bar = gate_bar(block, cm, +1, list(range(40)))
    for x in (-1.6, cm.x1 + 0.6):  # well ties up both sides, for LU.a
        block.rect(ACTIV, x, y_vdd[0], x + 1.0, cm.y1)
        block.rect(METAL1, x, y_vdd[0], x + 1.0, cm.y1)
        for k in range(int((cm.y1 - y_vdd[1] - 0.7) / 2.0) + 1):
            block.contacts_row(x + 0.07, x + 0.93, y_vdd[1] + 0.5 + 2.0 * k)
    block.rect(NWELL, -1.9, yp - 0.9, x_well, y_vdd[1] + 0.3)
    block.rect(NWELL, -1.9, y_vdd[1], cm.x1 + 1.9, cm_bar[3] + 0.4)

    # Metal4 from the top plates, resistors and the vbp bar down to the channel
    def drop(net, x, y, cuts, across=False):
        block.stack(x, y, cuts, across)
        drops.append((net, x, y))

    drop("vbp", cm.x1 - 1.0, mid(cm_bar), (VIA1, VIA2, VIA3), across=True)

    # Resistors right of the capacitor, each end brought to the bottom and down in Metal4
    y_res = y_vdd[1] + 3.0
    for x, l, bottom, top in ((56.0, 39, "ibias", "vbn"), (59.0, 17.5, "cb", "vcas"), (62.0, 1, "pd", "vbp")):
        heads = resistor(block, "rppd", 0.5, l, x, y_res)  # XRN, XRCF, XRP
        hx, hy = (heads[0][0] + heads[0][2]) / 2, mid(heads[0])
        top_y = mid(heads[1])
        block.rect(METAL1, hx, top_y - 0.15, hx + 1.2, top_y + 0.15)
        block.rect(METAL1, hx + 0.9, hy - 1.0, hx + 1.2, top_y + 0.15)
        drop(bottom, hx, hy, (VIA1, VIA2, VIA3))
        drop(top, hx + 1.05, hy - 0.8, (VIA1, VIA2, VIA3))

    # XCP (vbp over vdd) over XCM; XCN (vbn over vss) and XCCF (vcas over vss) beside it
    def mim(side, x0, y0, top_net):
        """cap_cmim with a Metal5 tab off its bottom plate; the top plate's tap drops to top_net."""
        cap = block.kit_cell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"})
        block.place(cap, x0, y0)
        tab_x = x0 + side / 2
        block.rect(METAL5, tab_x - 0.3, y0 - 2.0, tab_x + 0.3, y0 - 0.5)
        block.via(VIA4, tab_x, y0 - 1.7)
        top_x, top_y = x0 + side + 2.0, y0 + side / 2
        block.rect(METAL5, top_x - 0.45, top_y - 0.45, top_x + 0.45, top_y + 0.45)
        block.rect(TOPVIA1, top_x - 0.21, top_y - 0.21, top_x + 0.21, top_y + 0.21)
        block.rect(TOPMETAL1, x0 + side / 2, top_y - 0.82, top_x + 0.82, top_y + 0.82)
        block.via(VIA4, top_x, top_y)
        drops.append((top_net, top_x, top_y))
        return tab_x, y0 - 1.7

    tab = mim(25.8, 3.0, y_vdd[1] + 8.0, "vbp")  # bottom plate to the vdd rail
    block.stack(tab[0], y_vdd[0] + 0.5, (VIA1, VIA2, VIA3))
    block.rect(METAL4, tab[0] - 0.15, y_vdd[0] + 0.2, tab[0] + 0.15, tab[1] + 0.3)
    for side, x0, net in ((25.8, 36.5, "vbn"), (10.0, 66.5, "vcas")):  # bottom plates to the vss rail
        x, y = mim(side, x0, y_vdd[1] + 6.0, net)
        block.stack(x, sum(y_rail) / 2, (VIA1, VIA2, VIA3))
        block.rect(METAL4, x - 0.15, y_rail[0], x + 0.15, y + 0.3)

    # Channel: risers in Metal3, drops in Metal4, tracks in Metal2
    reach = {net: [] for net in track}
    for net, x, y, across in risers:
        t = track[net]
        block.rect(METAL3, x - 0.13, min(y, t), x + 0.13, max(y, t))
        block.via(VIA2, x, t)
        m3_pads.append((x, min(y, t) - 0.29, max(y, t) + 0.29, 0.29 if across else 0.13))
        reach[net].append(x)
    for net, x, y in drops:
        t = track[net]
        block.rect(METAL4, x - 0.15, t, x + 0.15, y)
        block.stack(x, t, (VIA3, VIA2))
        m3_pads.append((x, t - 0.29, t + 0.29, 0.13))
        reach[net].append(x)
    for (xa, ya0, ya1, ha), (xb, yb0, yb1, hb) in ((a, b) for i, a in enumerate(m3_pads) for b in m3_pads[i + 1:]):
        if abs(xa - xb) < ha + hb + 0.21 and ya0 < yb1 + 0.21 and yb0 < ya1 + 0.21:
            raise SystemExit(f"Metal3 too close: x {xa:.2f} and {xb:.2f}")
    for net in track:
        t = track[net]
        x0 = -1.5 if net in PORTS else min(reach[net]) - 0.3
        block.rect(METAL2, x0, t - 0.25, max(reach[net]) + 0.3, t + 0.25)
        if net in PORTS:
            block.label(METAL2, net, x0, t - 0.25, x0 + 0.6, t + 0.25)
    return block


if __name__ == "__main__":
    kit.run(draw)
