# generator of the guard-ring test layouts
import sys
from pathlib import Path

import klayout.db as db

DBU = 0.001
PITCH = 0.36
CONT_SIZE = 0.16
RING_WIDTH = 0.48
TOP = "lna"

ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
TRANS = (26, 0)

Q1 = db.DTrans(0, 0)
Q2 = db.DTrans(db.DTrans.R90, 8.0, 0)
Q1B = db.DTrans(2.52, 0)
GOOD_RING = db.DBox(-1.8, -2.16, 1.8, 2.16)
SPLIT_RING = db.DBox(-1.8, -2.16, 4.32, 2.16)
OUTER_RING = db.DBox(-2.88, -3.24, 2.88, 3.24)
GND_BUS = db.DBox(-3.0, -4.2, 11.0, -3.6)
VCC_BUS = db.DBox(-3.0, 3.6, 11.0, 4.2)

CASES = {
    "good": {},
    "open": {"cut_um": 0.005},
    "contact_gap_inside": {"contact_gap_um": 0.99},
    "contact_gap_past": {"contact_gap_um": 1.01},
    "no_ring": {"ring": None},
    "ring_on_q2": {"ring": "q2"},
    "ring_on_vcc": {"strap": "vcc"},
    "ring_floating": {"strap": None},
    "bare_side": {"bare_side": True},
    "split_in_one_ring": {"split": True},
    "split_on_vcc": {"split": True, "strap": "vcc"},
    "input_on_both": {"input_on_both": True},
    "input_on_both_q2_first": {"input_on_both": True, "q2_first": True},
    "ring_each": {"input_on_both": True, "ring": "both"},
    "ground_on_metal3": {"ground_on_metal3": True},
    "no_input_label": {"input_label": False},
    "no_device": {"trans": False},
    "bad_ring_first": {"outer_ring_first": True},
    "bad_ring_last": {"outer_ring_first": False},
    "q2_drawn_first": {"q2_first": True},
}


def ring_boxes(center, grow, cut_um=None):
    outer = center.enlarged(grow, grow)
    inner = center.enlarged(-grow, -grow)
    boxes = [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
    ]
    if cut_um is None:
        boxes.append(db.DBox(inner.right, inner.bottom, outer.right, inner.top))
    else:
        # cut between the contacts at 0.72 and 1.08 um on the right side
        boxes.append(db.DBox(inner.right, inner.bottom, outer.right, 0.88))
        boxes.append(db.DBox(inner.right, 0.88 + cut_um, outer.right, inner.top))
    return boxes


def cont_centers(center, contact_gap_um=None):
    points = set()
    for i in range(round(center.height() / PITCH) + 1):
        y = center.bottom + i * PITCH
        points.add((center.left, y))
        points.add((center.right, y))
    for i in range(round(center.width() / PITCH) + 1):
        x = center.left + i * PITCH
        points.add((x, center.top))
        if contact_gap_um is None:
            points.add((x, center.bottom))

    if contact_gap_um is not None:
        x = center.left
        while x <= center.left + 2 * PITCH + 1e-9:
            points.add((x, center.bottom))
            x += PITCH
        x = center.left + 2 * PITCH + CONT_SIZE + contact_gap_um
        while x <= center.right - PITCH + 1e-9:
            points.add((x, center.bottom))
            x += PITCH
    return sorted(points)


def draw_ring(
    cell,
    layers,
    trans,
    center,
    metal=True,
    bare_side=False,
    cut_um=None,
    contact_gap_um=None,
):
    for box in ring_boxes(center, RING_WIDTH / 2, cut_um):
        cell.shapes(layers[ACTIV]).insert(trans * box)
    for box in ring_boxes(center, RING_WIDTH / 2 + 0.1, cut_um):
        cell.shapes(layers[PSD]).insert(trans * box)

    if metal:
        sides = ring_boxes(center, RING_WIDTH / 2, cut_um)
        if bare_side:
            sides = sides[:2] + sides[3:]
        for box in sides:
            cell.shapes(layers[METAL1]).insert(trans * box)

    half = CONT_SIZE / 2
    for x, y in cont_centers(center, contact_gap_um):
        cell.shapes(layers[CONT]).insert(trans * db.DBox(x - half, y - half, x + half, y + half))


def link_input(cell, layers, placement):
    # Metal2 from the base strap of Q1 to that of the other device
    for device in (Q1, placement):
        cell.shapes(layers[VIA1]).insert(device * db.DBox(-0.095, 0.305, 0.095, 0.495))
    end = (placement * db.DTrans(0, 0.4)).disp
    cell.shapes(layers[METAL2]).insert(db.DBox(-0.15, 0.25, end.x + 0.15, 0.55))
    cell.shapes(layers[METAL2]).insert(db.DBox(end.x - 0.15, end.y - 0.15, end.x + 0.15, 0.55))


def device_cell(layout, layers, trans=True):
    cell = layout.create_cell("npn13G2")
    if trans:
        cell.shapes(layers[TRANS]).insert(db.DBox(-0.5, -1.0, 0.5, 1.0))
    cell.shapes(layers[CONT]).insert(db.DBox(-0.08, -0.08, 0.08, 0.08))
    cell.shapes(layers[METAL1]).insert(db.DBox(-0.2, -0.6, 0.2, 0.6))

    # kit-style diffusion ring, no contacts and no metal
    for box in ring_boxes(db.DBox(-0.95, -1.45, 0.95, 1.45), 0.15):
        cell.shapes(layers[ACTIV]).insert(box)
        cell.shapes(layers[PSD]).insert(box.enlarged(0.05, 0.05))
    return cell


def write_layout(
    path,
    ring="q1",
    cut_um=None,
    contact_gap_um=None,
    bare_side=False,
    strap="gnd",
    input_on_both=False,
    split=False,
    ground_on_metal3=False,
    input_label=True,
    trans=True,
    outer_ring_first=None,
    q2_first=False,
):
    layout = db.Layout()
    layout.dbu = DBU
    specs = (ACTIV, PSD, CONT, METAL1, METAL1_TEXT, VIA1, METAL2, VIA2, METAL3, METAL3_TEXT, TRANS)
    layers = {spec: layout.layer(*spec) for spec in specs}
    top = layout.create_cell(TOP)
    device = device_cell(layout, layers, trans)

    # devices
    placements = [Q2, Q1] if q2_first else [Q1, Q2]
    if split:
        placements.append(Q1B)
    for placement in placements:
        top.insert(db.DCellInstArray(device.cell_index(), placement))

    label = db.DTrans(0, 0.4)
    if input_label:
        top.shapes(layers[METAL1_TEXT]).insert(db.DText("in", Q1 * label))
    if input_on_both:
        link_input(top, layers, Q2)
    else:
        top.shapes(layers[METAL1_TEXT]).insert(db.DText("vcas", Q2 * label))
    if split:
        link_input(top, layers, Q1B)

    # supply buses
    top.shapes(layers[METAL1]).insert(GND_BUS)
    top.shapes(layers[METAL1]).insert(VCC_BUS)
    top.shapes(layers[METAL1_TEXT]).insert(db.DText("vcc", db.DTrans(VCC_BUS.center())))
    if ground_on_metal3:
        pad = db.DBox(GND_BUS.left, GND_BUS.bottom, GND_BUS.left + 0.6, GND_BUS.top)
        top.shapes(layers[VIA1]).insert(pad.enlarged(-0.2, -0.2))
        top.shapes(layers[METAL2]).insert(pad)
        top.shapes(layers[VIA2]).insert(pad.enlarged(-0.2, -0.2))
        top.shapes(layers[METAL3]).insert(pad)
        top.shapes(layers[METAL3_TEXT]).insert(db.DText("gnd", db.DTrans(pad.center())))
    else:
        top.shapes(layers[METAL1_TEXT]).insert(db.DText("gnd", db.DTrans(GND_BUS.center())))

    # guard rings
    center = SPLIT_RING if split else GOOD_RING
    sites = {None: [], "q1": [Q1], "q2": [Q2], "both": [Q1, Q2]}[ring]
    for placement in sites:
        rings = [
            dict(center=center, bare_side=bare_side, cut_um=cut_um, contact_gap_um=contact_gap_um)
        ]
        if outer_ring_first is not None:
            rings.insert(0 if outer_ring_first else 1, dict(center=OUTER_RING, metal=False))
        for options in rings:
            draw_ring(top, layers, placement, **options)

        outer = placement * center.enlarged(RING_WIDTH / 2, RING_WIDTH / 2)
        x = outer.center().x
        if strap == "gnd":
            top.shapes(layers[METAL1]).insert(db.DBox(x - 0.2, GND_BUS.top, x + 0.2, outer.bottom))
        elif strap == "vcc":
            top.shapes(layers[METAL1]).insert(db.DBox(x - 0.2, outer.top, x + 0.2, VCC_BUS.bottom))

    layout.write(str(path))
    return Path(path)


def write_case(directory, name):
    return write_layout(Path(directory) / f"{name}.gds", **CASES[name])


if __name__ == "__main__":
    for name in CASES:
        print(write_case(sys.argv[1], name))
