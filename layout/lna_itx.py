# klayout -zz -r layout/lna_itx.py -rd sizes=design/lna.sizes.toml -rd gds=build/gds/lna_itx.gds
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import coil_draw  # noqa: E402
import coils  # noqa: E402
import inputs  # noqa: E402
from aalna import AalnaError  # noqa: E402

MIM, VMIM = (36, 0), (129, 0)

# cmim PCell
VMIM_UM = 0.42
VMIM_SPACE_UM = 0.84
VMIM_ENCLOSURE_UM = 0.36
PLATE_UM = 0.6
TOPVIA1_UM = 0.42
TOPVIA1_ENCLOSURE_UM = 0.42

# via stacks and wires
STACK_UM = 4.0
DROP_UM = 3.0
METAL5_LEAD_UM = 2.2
LANDING_UM = 6.0
BUS_UM = 8.0

# placement
# a cap hangs this far below its coil's lead ends, clear of the via stack of the other lead
CAP_DROP_UM = 6.0
CLEAR_UM = 3.0
PORT_REACH_UM = 6.0
L3_RISE_UM = 6.0
BUS_GAP_UM = 10.0


def snap(value):
    return coils.snap(value)


def l2_outer_um(size):
    return coils.spiral_apothems(size["l2_d_um"], size["l2_w_um"], size["l2_s_um"], size["l2_turns"])[0] + \
        size["l2_w_um"] / 2


def centres(size):
    """Centre of L1, L2 and L3, and of LT, whose left flat faces L2's right flat tank_gap_um away."""
    return (0.0, 0.0), (snap(l2_outer_um(size) + size["tank_gap_um"] + size["lt_d_um"] / 2 + size["lt_w_um"]), 0.0)


def centre_lines(size):
    """Centre line of each coil as drawn, walked from its first schematic pin to its second.

    L1 runs from out1 to vdd, L2 from base2 to cold, L3 from n3 to gnd and LT from emit2 to gnd. Each drawn
    line runs from the left lead to the right one.
    """
    _, (xt, yt) = centres(size)
    _, l1, _, _ = coils.coil_shapes(size["l1_d_um"], size["l1_w_um"], 0, 0, size["l1_lead_gap_um"],
                                    coils.ITX_LEAD_UM, "up", coils.ITX_MARGIN_UM)
    _, l2 = coils.spiral_shapes(size["l2_d_um"], size["l2_w_um"], size["l2_s_um"], size["l2_turns"], 0, 0,
                                coils.ITX_LEAD_UM, "down", coils.ITX_MARGIN_UM)
    _, l3, _, _ = coils.coil_shapes(size["l3_d_um"], size["l3_w_um"], 0, 0, coils.LEAD_GAP_UM, coils.ITX_LEAD_UM,
                                    "up", coils.ITX_MARGIN_UM)
    _, lt, _, _ = coils.coil_shapes(size["lt_d_um"], size["lt_w_um"], xt, yt, coils.LEAD_GAP_UM, coils.ITX_LEAD_UM,
                                    "down", coils.ITX_MARGIN_UM)
    paths = {"XL1": (l1, "l1_out_lead"), "XL2": (l2, "l2_base_lead"), "XL3": (l3, "l3_cap_lead"),
             "XLT": (lt, "lt_emit_lead")}
    return {name: path if size[side] == "left" else path[::-1] for name, (path, side) in paths.items()}


def cuts(low, high, cut, space, enclosure):
    """Start and count of a row of cuts centred between low and high."""
    count = max(1, int((high - low - 2 * enclosure + space) / (cut + space) + 1e-9))
    return snap((low + high - count * (cut + space) + space) / 2), count


def cmim_shapes(x0, y0, w_um, l_um):
    """Boxes of a cap_cmim with its MIM's lower left corner at (x0, y0), as the kit's cmim PCell draws it."""
    pitch = VMIM_UM + VMIM_SPACE_UM
    vias, spans = [], []
    for side in (w_um, l_um):
        count = math.floor((side - 2 * VMIM_ENCLOSURE_UM + VMIM_SPACE_UM) / pitch + 0.001)
        span = count * pitch - VMIM_SPACE_UM + 2 * VMIM_ENCLOSURE_UM
        offset = math.floor((side - span) / 2 * 200 + 0.001) * 0.005
        spans.append((VMIM_ENCLOSURE_UM + offset, count))
    (first_x, count_x), (first_y, count_y) = spans
    for i in range(count_x):
        for j in range(count_y):
            x, y = x0 + first_x + i * pitch, y0 + first_y + j * pitch
            vias.append((x, y, x + VMIM_UM, y + VMIM_UM))
    plate = (x0 + first_x - TOPVIA1_ENCLOSURE_UM, y0 + first_y - TOPVIA1_ENCLOSURE_UM,
             x0 + first_x + (count_x - 1) * pitch + VMIM_UM + TOPVIA1_ENCLOSURE_UM,
             y0 + first_y + (count_y - 1) * pitch + VMIM_UM + TOPVIA1_ENCLOSURE_UM)
    return {"mim": (x0, y0, x0 + w_um, y0 + l_um),
            "metal5": (x0 - PLATE_UM, y0 - PLATE_UM, x0 + w_um + PLATE_UM, y0 + l_um + PLATE_UM),
            "topmetal1": plate, "vmim": vias}


def box(cell, layer, x1, y1, x2, y2):
    coil_draw.insert(cell, layer, coil_draw.box_region(cell.layout(), snap(x1), snap(y1), snap(x2), snap(y2)))


def draw_cmim(cell, x0, y0, w_um, l_um):
    shapes = cmim_shapes(x0, y0, w_um, l_um)
    box(cell, MIM, *shapes["mim"])
    box(cell, coil_draw.METAL5, *shapes["metal5"])
    box(cell, coil_draw.TOPMETAL1, *shapes["topmetal1"])
    for via in shapes["vmim"]:
        box(cell, VMIM, *via)
    return shapes


def landing(cell, x1, y1, x2, y2):
    """TopVia2 cuts from a TopMetal2 wire down to the TopMetal1 under it, over their common box."""
    for via in coils.via_array(snap(x1), snap(y1), snap(x2), snap(y2)):
        box(cell, coil_draw.TOPVIA2, *via)


def via_stack(cell, xc, yc, width=STACK_UM, height=STACK_UM):
    """Metal5 up to TopMetal2 in one box, with as many TopVia1 and TopVia2 cuts as fit."""
    x1, y1, x2, y2 = xc - width / 2, yc - height / 2, xc + width / 2, yc + height / 2
    for layer in (coil_draw.METAL5, coil_draw.TOPMETAL1, coil_draw.TOPMETAL2):
        box(cell, layer, x1, y1, x2, y2)
    (x0, nx), (y0, ny) = (cuts(low, high, TOPVIA1_UM, TOPVIA1_UM, TOPVIA1_ENCLOSURE_UM) for low, high in
                          ((x1, x2), (y1, y2)))
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * 2 * TOPVIA1_UM, y0 + j * 2 * TOPVIA1_UM
            box(cell, coil_draw.TOPVIA1, x, y, x + TOPVIA1_UM, y + TOPVIA1_UM)
    landing(cell, x1, y1, x2, y2)
    return x1, y1, x2, y2


def label(cell, layer, name, x, y):
    box(cell, (layer[0], 0), x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    coil_draw.text(cell, layer, name, snap(x), snap(y))


def draw_tank(cell, pins, cap_side, cap_w, cap_l, cap_net, rightwards=False):
    """A cap hung below the leads of a coil whose leads point down; returns the cap's shapes.

    The cap is centred under its lead, or with rightwards reaches out to the right once it is wider than the
    lead. The cap lead runs on over the top plate and lands on it, and the other lead drops to Metal5 and
    joins the bottom plate.
    """
    cap_pin, ground_pin = (pins[0], pins[1]) if cap_side == "left" else (pins[1], pins[0])
    lead_end = cap_pin[1]
    x_cap = (cap_pin[0] + cap_pin[2]) / 2
    mim_top = lead_end - CAP_DROP_UM
    mim_left = max(x_cap - cap_w / 2, cap_pin[0] - 1.0) if rightwards else x_cap - cap_w / 2
    shapes = draw_cmim(cell, snap(mim_left), mim_top - cap_l, cap_w, cap_l)
    plate = shapes["topmetal1"]

    land_bottom = max(plate[1], plate[3] - LANDING_UM)
    box(cell, coil_draw.TOPMETAL2, cap_pin[0], land_bottom, cap_pin[2], lead_end)
    landing(cell, max(cap_pin[0], plate[0]), land_bottom, min(cap_pin[2], plate[2]), plate[3])
    label(cell, coil_draw.TOPMETAL2_LABEL, cap_net, x_cap, lead_end - CAP_DROP_UM / 2)

    # the ground lead drops to Metal5 through a stack as wide as the lead, and joins the bottom plate
    x1, _, x2, _ = ground_pin
    stack_top = lead_end - 0.5
    box(cell, coil_draw.TOPMETAL2, x1, stack_top, x2, lead_end)
    via_stack(cell, (x1 + x2) / 2, stack_top - DROP_UM / 2, x2 - x1, DROP_UM)
    join_top = shapes["metal5"][3]
    join_bottom = join_top - METAL5_LEAD_UM
    box(cell, coil_draw.METAL5, x1, join_bottom, x2, stack_top - DROP_UM)
    box(cell, coil_draw.METAL5, min(x1, shapes["metal5"][0]), join_bottom, max(x2, shapes["metal5"][2]), join_top)
    return shapes


def ground_drop(cell, shapes):
    """A via stack under a cap's bottom plate, joined to it on Metal5; returns the stack's box."""
    plate = shapes["metal5"]
    xc = (plate[0] + plate[2]) / 2
    yc = plate[1] - 2.0 - STACK_UM / 2
    box(cell, coil_draw.METAL5, xc - METAL5_LEAD_UM / 2, yc, xc + METAL5_LEAD_UM / 2, plate[1])
    return via_stack(cell, xc, yc)


def check_clear(layout, pieces, markers, apart=True):
    """Refuse parts that come near a coil's marker or, with apart, each other, which sizes alone do not rule out."""
    grow = round(CLEAR_UM / 2 / layout.dbu)
    grown = {}
    for name, boxes in pieces.items():
        region = db.Region()
        for item in boxes:
            region += coil_draw.box_region(layout, *item)
        grown[name] = region.merged().sized(grow)
    near = markers.sized(grow)
    names = list(grown)
    for index, name in enumerate(names):
        if not (grown[name] & near).is_empty():
            raise AalnaError(f"[lna_itx] {name} comes within {CLEAR_UM} um of a coil; move it with tank_gap_um "
                             "or make it smaller")
        for other in names[index + 1:] if apart else []:
            if not (grown[name] & grown[other]).is_empty():
                raise AalnaError(f"[lna_itx] {name} and {other} come within {CLEAR_UM} um of each other; move them "
                                 "apart with tank_gap_um or make them smaller")


def draw_decoupling(cell, pins, base_side, cap_w, cap_l):
    """CDEC hung below L2's cold lead, which lands on its top plate; the base2 lead ends in its port."""
    base_pin, cold_pin = (pins[0], pins[1]) if base_side == "left" else (pins[1], pins[0])
    lead_end = cold_pin[1]
    x_cap = (cold_pin[0] + cold_pin[2]) / 2
    shapes = draw_cmim(cell, snap(x_cap - cap_w / 2), lead_end - CAP_DROP_UM - cap_l, cap_w, cap_l)
    plate = shapes["topmetal1"]
    land_bottom = max(plate[1], plate[3] - LANDING_UM)
    box(cell, coil_draw.TOPMETAL2, cold_pin[0], land_bottom, cold_pin[2], lead_end)
    landing(cell, max(cold_pin[0], plate[0]), land_bottom, min(cold_pin[2], plate[2]), plate[3])
    label(cell, coil_draw.TOPMETAL2_LABEL, "cold", x_cap, lead_end - CAP_DROP_UM / 2)
    label(cell, coil_draw.TOPMETAL2_LABEL, "base2", (base_pin[0] + base_pin[2]) / 2, (base_pin[1] + base_pin[3]) / 2)
    return shapes


def draw(size):
    """lna_itx in a new layout from its checked sizes; aalna views draws it too, for the lead inductance."""
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("lna_itx")
    lead, margin = coils.ITX_LEAD_UM, coils.ITX_MARGIN_UM
    _, (xt, yt) = centres(size)
    outer = l2_outer_um(size)
    port_y = snap(outer + margin + PORT_REACH_UM)

    # L3 innermost, L1 round it and L2 round both, so L3 never lies between L1 and L2
    l1_pins, _ = coil_draw.draw_coil(top, size["l1_d_um"], size["l1_w_um"], 0, 0, size["l1_lead_gap_um"], lead,
                                     "up", margin)
    l3_pins, _ = coil_draw.draw_coil(top, size["l3_d_um"], size["l3_w_um"], 0, 0, coils.LEAD_GAP_UM, lead, "up",
                                     margin)
    l2_pins, _ = coil_draw.draw_spiral(top, size["l2_d_um"], size["l2_w_um"], size["l2_s_um"], size["l2_turns"],
                                       0, 0, lead, "down", margin)
    lt_pins, _ = coil_draw.draw_coil(top, size["lt_d_um"], size["lt_w_um"], xt, yt, coils.LEAD_GAP_UM, lead, "down",
                                     margin)

    # L1's leads up on Metal5 across L2 to the ports, and L3's between them, on past the ports to C3
    names = ("out1", "vdd") if size["l1_out_lead"] == "left" else ("vdd", "out1")
    for pin, name in zip(l1_pins, names):
        x, _ = coil_draw.lead_to_metal5(top, pin, +1, port_y - (pin[3] + 1.6))
        label(top, coil_draw.METAL5_LABEL, name, x, port_y - 1.0)
    rise_y = port_y + L3_RISE_UM
    ends = {}
    for pin, name in zip(l3_pins, ("n3", "gnd") if size["l3_cap_lead"] == "left" else ("gnd", "n3")):
        ends[name], _ = coil_draw.lead_to_metal5(top, pin, +1, rise_y - (pin[3] + 1.6))
    label(top, coil_draw.METAL5_LABEL, "n3", ends["n3"], port_y - 1.0)

    # C3 above L3's leads: n3 climbs a via stack and lands on the top plate, the gnd lead runs on into the
    # bottom plate on Metal5
    stack = via_stack(top, ends["n3"], rise_y - STACK_UM / 2)
    c3_bottom = rise_y + CLEAR_UM + PLATE_UM
    c3 = draw_cmim(top, snap(ends["gnd"] - size["c3_w_um"] / 2), snap(c3_bottom), size["c3_w_um"], size["c3_l_um"])
    plate = c3["topmetal1"]
    half = METAL5_LEAD_UM / 2
    box(top, coil_draw.METAL5, ends["gnd"] - half, rise_y - 1.0, ends["gnd"] + half, c3["metal5"][1] + 0.5)
    wire_x1, wire_x2 = min(stack[0], plate[0]), max(stack[2], plate[2])
    box(top, coil_draw.TOPMETAL2, stack[0], stack[1], stack[2], plate[1] + LANDING_UM / 2)
    box(top, coil_draw.TOPMETAL2, wire_x1, plate[1], wire_x2, plate[1] + LANDING_UM / 2)
    landing(top, plate[0], plate[1], plate[2], plate[1] + LANDING_UM / 2)

    # L2's cold end on CDEC, and LT with CT, each cap hung below its coil's leads
    cdec = draw_decoupling(top, l2_pins, size["l2_base_lead"], size["cdec_w_um"], size["cdec_l_um"])
    ct = draw_tank(top, lt_pins, size["lt_emit_lead"], size["ct_w_um"], size["ct_l_um"], "emit2", rightwards=True)

    # gnd: a TopMetal2 bus under CDEC and CT, up the left side and over to C3's bottom plate
    drops = [ground_drop(top, cdec), ground_drop(top, ct)]
    bus_top = min(drop[1] for drop in drops)
    bus_bottom = bus_top - BUS_UM
    for drop in drops:
        box(top, coil_draw.TOPMETAL2, drop[0], bus_top, drop[2], drop[1])
    # C3's bottom plate climbs to the bus above it, clear of the n3 wire that lands from below
    c3_plate = c3["metal5"]
    c3_x = (c3_plate[0] + c3_plate[2]) / 2
    c3_stack_y = c3_plate[3] + 2.0 + STACK_UM / 2
    box(top, coil_draw.METAL5, c3_x - METAL5_LEAD_UM / 2, c3_plate[3], c3_x + METAL5_LEAD_UM / 2, c3_stack_y)
    c3_stack = via_stack(top, c3_x, c3_stack_y)
    bus_x = -(outer + margin + BUS_GAP_UM + BUS_UM / 2)
    top_bus = (bus_x - BUS_UM / 2, c3_stack[1], c3_stack[2], c3_stack[3])
    left_bus = (bus_x - BUS_UM / 2, bus_bottom, bus_x + BUS_UM / 2, c3_stack[3])
    low_bus = (bus_x - BUS_UM / 2, bus_bottom, max(drop[2] for drop in drops), bus_top)
    for item in (top_bus, left_bus, low_bus):
        box(top, coil_draw.TOPMETAL2, *item)
    label(top, coil_draw.TOPMETAL2_LABEL, "gnd", bus_x, bus_bottom + BUS_UM / 2)
    coil_draw.substrate_tie(top, bus_x - coil_draw.TIE_UM / 2, bus_bottom + (BUS_UM - coil_draw.TIE_UM) / 2)

    markers = db.Region(top.begin_shapes_rec(layout.layer(*coil_draw.IND))).merged()
    check_clear(layout, {"C3": [c3["metal5"], c3_stack], "CT": [ct["metal5"], drops[1], (drops[1][0], bus_top,
                                                                                       drops[1][2], drops[1][1])],
                         "CDEC": [cdec["metal5"], drops[0]]}, markers)
    check_clear(layout, {"the gnd bus": [left_bus, low_bus]}, markers, apart=False)
    return layout, top


if __name__ == "__main__":
    size = inputs.read(sizes, "itx")  # noqa: F821
    try:
        layout, _ = draw(size)
    except (AalnaError, ValueError) as error:
        inputs.stop(f"{sizes}: {error}")  # noqa: F821
    layout.write(gds)  # noqa: F821
