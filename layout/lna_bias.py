# klayout -zz -r layout/lna_bias.py -rd sizes=design/lna.sizes.toml -rd gds=build/gds/lna_bias.gds
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cascode  # noqa: E402
import inputs  # noqa: E402
from cascode import ACTIV, CONT, METAL, METAL1_PIN, PSD, VIA, snap  # noqa: E402

GATPOLY, NWELL, TGO = (5, 0), (31, 0), (44, 0)

# cut sizes and pitches, with the metal enclosure that every array keeps
VIA_UM, VIA_PITCH_UM = 0.19, 0.5
CONT_UM, CONT_PITCH_UM = 0.16, 0.4
TOPVIA_UM, TOPVIA_PITCH_UM = 0.42, 0.84
ENCLOSURE_UM = 0.06

# floorplan
CAP_GAP_UM = 4.0
TRUNK_UM = 1.0
WIRE_UM = 0.4
NPN_GAP_UM = 2.3
CHAIN_SPACE_UM = 1.0
PMOS_GAP_UM = 2.04


class Canvas(cascode.Canvas):
    """The cascode cores' canvas, with cut arrays, metal stacks and PCells placed by name."""

    def cuts(self, layer, x1, y1, x2, y2, size, pitch):
        # an array of square cuts centred in the box, at least one in each direction
        nx = max(1, int((x2 - x1 - size) // pitch) + 1)
        ny = max(1, int((y2 - y1 - size) // pitch) + 1)
        x0 = (x1 + x2) / 2 - (nx - 1) * pitch / 2
        y0 = (y1 + y2) / 2 - (ny - 1) * pitch / 2
        for i in range(nx):
            for j in range(ny):
                xc, yc = snap(x0 + i * pitch), snap(y0 + j * pitch)
                self.box(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)

    def stack(self, bottom, top, x1, y1, x2, y2):
        # the same box on every metal from bottom to top, with via arrays between them
        for metal in range(bottom, top + 1):
            self.box(METAL[metal], x1, y1, x2, y2)
        for level in range(bottom, top):
            self.cuts(VIA[level], x1 + ENCLOSURE_UM, y1 + ENCLOSURE_UM, x2 - ENCLOSURE_UM, y2 - ENCLOSURE_UM,
                      VIA_UM, VIA_PITCH_UM)

    def joint(self, bottom, top, xc, yc, side=0.8):
        self.stack(bottom, top, xc - side / 2, yc - side / 2, xc + side / 2, yc + side / 2)

    def insert(self, cell, x, y, rotation=0):
        trans = db.DTrans(rotation, False, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def place_pcell(self, name, params, x, y, rotation=0):
        return self.insert(inputs.pcell(self.layout, name, params), x, y, rotation)

    def shapes_of(self, cell, trans, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu).transformed(trans) for polygon in region.each()),
                      key=lambda item: (item.left, item.bottom))


def pmos_cell(canvas, fingers, size):
    width = size["finger_w_um"] * fingers
    return inputs.pcell(canvas.layout, "pmosHV", {"w": f"{width:g}u", "l": f"{size['mirror_l_um']:g}u", "ng": fingers})


def draw_pmos(canvas, cell, x, y):
    """An sg13_hv pmos PCell with its Activ from (x, y); returns its gates and its source and drain strips."""
    cell, trans = canvas.insert(cell, x, y)
    strips = canvas.shapes_of(cell, trans, METAL[1])
    gates = canvas.shapes_of(cell, trans, GATPOLY)
    return {"gates": gates, "sources": strips[0::2], "drains": strips[1::2]}


def draw_npn(canvas, nx, xc, yc):
    """An npn13G2 PCell centred on (xc, yc); returns its base and collector strips and its emitter pad."""
    cell, trans = canvas.place_pcell("npn13G2", {"Nx": nx}, xc, yc)
    metal1 = sorted(canvas.shapes_of(cell, trans, METAL1_PIN), key=lambda item: item.bottom)
    return {"B": metal1[0], "C": metal1[-1], "E": canvas.shapes_of(cell, trans, METAL[2])[0]}


def draw_rppd(canvas, w, l, x, yc):
    """An rppd PCell laid along x from x, centred on yc; returns its left and right contact heads."""
    cell, trans = canvas.place_pcell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0}, x, yc + w / 2, rotation=3)
    heads = canvas.shapes_of(cell, trans, METAL1_PIN)
    return heads[0], heads[-1]


def draw_cap(canvas, size, x):
    """A cap_cmim from (x, 0), its top plate brought out on TopMetal1 to a Metal5 strip above it, and a gnd column
    on its bottom plate; returns the strip."""
    side_w, side_l = size["cap_w_um"], size["cap_l_um"]
    canvas.place_pcell("cmim", {"w": f"{side_w:g}u", "l": f"{side_l:g}u"}, x, 0)

    # top plate to the strip
    strip = db.DBox(x, side_l + 1.4, x + side_w, side_l + 2.8)
    for metal in (4, 5):
        canvas.box(METAL[metal], strip.left, strip.bottom, strip.right, strip.top)
    canvas.cuts(VIA[4], strip.left + 0.3, strip.bottom + 0.2, strip.right - 0.3, strip.top - 0.2, VIA_UM, VIA_PITCH_UM)
    canvas.cuts(VIA[5], strip.left + 1.0, strip.bottom + 0.49, strip.right - 1.0, strip.bottom + 0.91, TOPVIA_UM,
                TOPVIA_PITCH_UM)
    canvas.box(METAL[6], x + 0.53, side_l - 2.0, x + side_w - 0.53, strip.top + 0.1)

    # gnd column on the bottom plate's left margin
    column = db.DBox(x - 1.5, -0.6, x - 0.5, side_l + 6.0)
    for metal in range(1, 6):
        canvas.box(METAL[metal], column.left, column.bottom, column.right, column.top)
    y = column.bottom + 0.2
    while y + 0.8 <= column.top:
        for level in range(1, 5):
            canvas.cuts(VIA[level], column.left + 0.1, y, column.right - 0.1, y + 0.6, VIA_UM, VIA_PITCH_UM)
        y += 1.2
    return strip


def common_x(net, spans):
    """The middle of the x range that every span shares, where the net's trunk can run straight."""
    low, high = max(span[0] for span in spans), min(span[1] for span in spans)
    if high - low < TRUNK_UM + 1.0:
        raise ValueError(f"the {net} trunk finds no straight path: its ends span " +
                         ", ".join(f"x {span[0]:.2f} to {span[1]:.2f} um" for span in spans))
    return snap((low + high) / 2)


def trunk(canvas, x, y1, y2):
    canvas.box(METAL[3], x - TRUNK_UM / 2, y1, x + TRUNK_UM / 2, y2)


def wire(canvas, metal, x1, x2, y, width=WIRE_UM):
    canvas.box(METAL[metal], x1, y - width / 2, x2, y + width / 2)


def draw(size):
    canvas = Canvas("lna_bias")
    box = canvas.box
    side_w, side_l = size["cap_w_um"], size["cap_l_um"]
    pitch = side_w + CAP_GAP_UM

    def cap_span(index):
        return (index * pitch + 1.0, index * pitch + side_w - 1.0)

    # caps along the bottom, each with its strip and gnd column
    caps = {}
    for index, net in enumerate(("vcas", "vbias1", "vbias2", "vdd")):
        caps[net] = draw_cap(canvas, size, index * pitch)
    right = 3 * pitch + side_w

    # gnd rail above the caps, joining the columns
    rail_y = side_l + 6.0
    box(METAL[1], -1.5, rail_y - 1.0, right, rail_y)
    canvas.label(1, "gnd", right - 2.0, rail_y - 0.5)

    # pmos row placed along x now, so that the reference trunk and the chains can use its gap
    cells = {net: pmos_cell(canvas, size[key], size) for net, key in (
        ("ref", "ref_fingers"), ("vcas", "cas_fingers"), ("vbias1", "bias1_fingers"), ("vbias2", "bias2_fingers"))}
    row_x, drains_x = {}, {}
    x = 0.0
    for net, cell in cells.items():
        activ = db.Region(cell.begin_shapes_rec(canvas.layout.layer(*ACTIV))).bbox().to_dtype(canvas.layout.dbu)
        row_x[net] = x - activ.left
        drains = canvas.shapes_of(cell, db.DTrans(db.DVector(row_x[net], 0)), METAL[1])[1::2]
        drains_x[net] = (drains[0].left, drains[-1].right)
        x += activ.width() + PMOS_GAP_UM
    row_right = x - PMOS_GAP_UM
    tap_right = max(row_right + 0.5, 3 * pitch + 4.0)
    x_ref = row_x["vbias2"] - PMOS_GAP_UM / 2

    # rppd chains, laid along x from one left edge, each entered and left on that side
    chains = [("rf1", size["feed_w_um"], size["feed1_l_um"], size["feed1_segments"]),
              ("rf2", size["feed_w_um"], size["feed2_l_um"], size["feed2_segments"]),
              ("ref", size["ref_w_um"], size["ref_l_um"], size["ref_segments"])]
    chain_x = x_ref + 3.0
    y = rail_y + 2.5
    ends = {}
    for name, w, l, segments in reversed(chains):
        heads = []
        for _ in range(segments):
            heads.append(draw_rppd(canvas, w, l, chain_x, y + w / 2))
            y += w + CHAIN_SPACE_UM
        heads.reverse()
        for index in range(segments - 1):
            # joints alternate from the right, so a chain of an even count ends on the left
            side = 1 if index % 2 == 0 else 0
            upper, lower = heads[index][side], heads[index + 1][side]
            box(METAL[1], upper.left, lower.bottom, upper.right, upper.top)
        ends[name] = (heads[0][0], heads[-1][0])
    block_top = y

    # npn row above the chains: the stack pair, then the two replicas
    npn_y = block_top + 3.33 + 2.5
    frames = {nx: inputs.pcell(canvas.layout, "npn13G2", {"Nx": nx}).dbbox().width() for nx in {1, size["stack_nx"]}}
    step = max(frames.values()) + NPN_GAP_UM
    x_vcas = common_x("vcas", [drains_x["vcas"], cap_span(0)])
    npn_x = [x_vcas + (index - 0.5) * step for index in range(4)]
    qc1 = draw_npn(canvas, size["stack_nx"], npn_x[0], npn_y)
    qc2 = draw_npn(canvas, size["stack_nx"], npn_x[1], npn_y)
    qr2 = draw_npn(canvas, 1, npn_x[2], npn_y)
    qr1 = draw_npn(canvas, 1, npn_x[3], npn_y)

    # the stack pair is diode-connected by a Metal1 loop on its right
    for device in (qc1, qc2):
        loop_x = max(device["C"].right, device["B"].right) + 0.5
        box(METAL[1], device["C"].right - 0.1, device["C"].bottom, loop_x + 0.3, device["C"].top)
        box(METAL[1], device["B"].right - 0.1, device["B"].bottom, loop_x + 0.3, device["B"].top)
        box(METAL[1], loop_x, device["B"].bottom, loop_x + 0.3, device["C"].top)

    # trunks on Metal3: x of each net
    x_vbias1 = snap(npn_x[3] + frames[1] / 2 + 1.6)
    common_x("vbias1", [drains_x["vbias1"], cap_span(1), (x_vbias1 - 1.0, x_vbias1 + 1.0)])
    x_gnd = x_vbias1 + 4.5
    if x_gnd + 2.0 > x_ref - 1.0:
        raise ValueError(f"the gnd trunk at x {x_gnd:.2f} um runs into the reference trunk at x {x_ref:.2f} um")
    x_vbias2 = common_x("vbias2", [drains_x["vbias2"], cap_span(2)])
    x_vdd = common_x("vdd", [(0.0, tap_right - 0.5), cap_span(3)])

    # gnd: the emitters of QC2, QR2 and QR1 on one Metal2 line, a ptap under its end, and a trunk to the rail
    emitter_y = qc2["E"].center().y
    wire(canvas, 2, qc2["E"].left, x_gnd + 0.5, emitter_y, 0.6)
    tap = db.DBox(x_gnd - 2.8, emitter_y - 0.5, x_gnd - 1.0, emitter_y + 0.5)
    box(ACTIV, tap.left, tap.bottom, tap.right, tap.top)
    box(PSD, tap.left - 0.1, tap.bottom - 0.1, tap.right + 0.1, tap.top + 0.1)
    canvas.cuts(CONT, tap.left + 0.1, tap.bottom + 0.1, tap.right - 0.1, tap.top - 0.1, CONT_UM, CONT_PITCH_UM)
    box(METAL[1], tap.left + 0.05, tap.bottom + 0.05, tap.right - 0.05, tap.top - 0.05)
    canvas.cuts(VIA[1], tap.left + 0.2, emitter_y - 0.25, tap.right - 0.2, emitter_y + 0.25, VIA_UM, VIA_PITCH_UM)
    canvas.joint(2, 3, x_gnd, emitter_y)
    trunk(canvas, x_gnd, rail_y - 1.0, emitter_y)
    canvas.joint(1, 3, x_gnd, rail_y - 0.5)

    # chain ends on the left: entries and the reference's gnd end on Metal2, replica bases on Metal1
    def left_end(head, x_to):
        yc = head.center().y
        canvas.cuts(VIA[1], head.left + 0.05, yc - 0.1, head.right - 0.05, yc + 0.1, VIA_UM, VIA_PITCH_UM)
        wire(canvas, 2, min(x_to, head.left), max(x_to, head.right), yc)
        canvas.joint(2, 3, x_to, yc)

    left_end(ends["rf1"][0], x_vbias1)
    left_end(ends["rf2"][0], x_vbias2)
    left_end(ends["ref"][0], x_ref)
    left_end(ends["ref"][1], x_gnd)
    for device, head in ((qr1, ends["rf1"][1]), (qr2, ends["rf2"][1])):
        xc = device["B"].center().x
        box(METAL[1], xc - 0.15, head.center().y - 0.15, xc + 0.15, device["B"].top)
        box(METAL[1], xc - 0.15, head.center().y - 0.15, head.right, head.center().y + 0.15)

    # channel above the npn row: collectors up on Metal1 stubs, across on Metal2
    levels = [npn_y + 5.0 + index for index in range(4)]
    qc1_e = qc1["E"]
    box(METAL[2], qc1_e.center().x - 0.4, qc1_e.center().y, qc1_e.center().x + 0.4, levels[0] + WIRE_UM / 2)
    for device, level, x_to in ((qc2, levels[0], qc1_e.center().x), (qc1, levels[1], x_vcas),
                                (qr2, levels[2], x_vbias2), (qr1, levels[3], x_vbias1)):
        xc = device["C"].center().x
        box(METAL[1], xc - 0.15, device["C"].bottom, xc + 0.15, level + 0.2)
        canvas.joint(1, 2, xc, level, 0.5)
        wire(canvas, 2, min(xc, x_to), max(xc, x_to), level)
        if device is not qc2:
            canvas.joint(2, 3, x_to, level)

    # pmos row: one NWell and one ThickGateOx over the ntap bus, the devices and the gate bar
    pmos_y = levels[-1] + 4.6
    devices = {net: draw_pmos(canvas, cell, row_x[net], pmos_y) for net, cell in cells.items()}
    finger_w = size["finger_w_um"]
    tap_top = pmos_y - 1.2
    box(NWELL, -1.3, tap_top - 1.5, tap_right + 0.8, pmos_y + finger_w + 1.4)
    box(TGO, -0.62, pmos_y - 0.62, row_right + 0.62, pmos_y + finger_w + 1.1)

    # ntap bus on vdd under the row, and every source strip down onto it
    box(ACTIV, -0.5, tap_top - 1.0, tap_right, tap_top)
    canvas.cuts(CONT, -0.4, tap_top - 0.9, tap_right - 0.1, tap_top - 0.1, CONT_UM, CONT_PITCH_UM)
    box(METAL[1], -0.5, tap_top - 0.95, tap_right, tap_top - 0.05)
    canvas.label(1, "vdd", tap_right - 2.0, tap_top - 0.5)
    for device in devices.values():
        for strip in device["sources"]:
            box(METAL[1], strip.left, tap_top - 0.5, strip.right, strip.bottom + 0.1)

    # gate bar and its Metal1 strap on ref, with the reference diode's drain up onto the strap
    gates = [gate for device in devices.values() for gate in device["gates"]]
    bar_y = pmos_y + finger_w
    box(GATPOLY, gates[0].left, bar_y + 0.1, gates[-1].right, bar_y + 0.7)
    for gate in gates:
        xc = gate.center().x
        box(CONT, xc - 0.08, bar_y + 0.32, xc + 0.08, bar_y + 0.48)
    box(METAL[1], gates[0].left, bar_y + 0.27, gates[-1].right, bar_y + 0.53)
    for strip in devices["ref"]["drains"]:
        box(METAL[1], strip.left, strip.top - 0.1, strip.right, bar_y + 0.53)

    # drain buses on Metal2 across the middle of each output device
    bus_y = pmos_y + finger_w / 2
    for net in ("vcas", "vbias1", "vbias2"):
        drains = devices[net]["drains"]
        for strip in drains:
            xc = strip.center().x
            box(METAL[1], xc - 0.145, bus_y - 0.2, xc + 0.145, bus_y + 0.2)
            box(VIA[1], xc - 0.095, bus_y - 0.095, xc + 0.095, bus_y + 0.095)
        wire(canvas, 2, drains[0].left - 0.1, drains[-1].right + 0.1, bus_y, 0.5)

    # trunks: each output down to its cap strip, ref from the strap to the reference chain, vdd up to the bus
    for net, x_trunk in (("vcas", x_vcas), ("vbias1", x_vbias1), ("vbias2", x_vbias2)):
        strip = caps[net]
        trunk(canvas, x_trunk, strip.bottom, bus_y + 0.4)
        canvas.joint(2, 3, x_trunk, bus_y, 0.6)
        canvas.cuts(VIA[3], x_trunk - 0.4, strip.bottom + 0.2, x_trunk + 0.4, strip.top - 0.2, VIA_UM, VIA_PITCH_UM)
        canvas.label(3, net, x_trunk, rail_y + 1.0)
    strap_y = bar_y + 0.4
    box(METAL[1], x_ref - 0.3, strap_y - 0.13, x_ref + 0.3, strap_y + 0.3)
    canvas.joint(1, 3, x_ref, strap_y + 0.1, 0.6)
    trunk(canvas, x_ref, ends["ref"][0].center().y - 0.4, strap_y + 0.4)
    strip = caps["vdd"]
    trunk(canvas, x_vdd, strip.bottom, tap_top - 0.1)
    canvas.cuts(VIA[3], x_vdd - 0.4, strip.bottom + 0.2, x_vdd + 0.4, strip.top - 0.2, VIA_UM, VIA_PITCH_UM)
    canvas.joint(1, 3, x_vdd, tap_top - 0.5, 0.8)
    return canvas.layout, canvas.top


if __name__ == "__main__":
    try:
        layout, _ = draw(inputs.read(sizes, "bias"))  # noqa: F821
    except ValueError as error:
        inputs.stop(f"{sizes}: [lna_bias] {error}")  # noqa: F821
    layout.write(gds)  # noqa: F821
