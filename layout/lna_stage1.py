# klayout -zz -r layout/lna_stage1.py -rd sizes=design/lna.sizes.toml -rd core=build/gds/lna_q1core.gds -rd gds=build/gds/lna_stage1.gds
# Stage 1 drawn as one unit: the drawn lna_q1core as a subcell, turned so that its base and emitter face the coils,
# Lb and Le of the input transformer beside them, CIN and RIN at the input port, and the via stacks that take each
# coil lead down to its terminal. klayout.db only, with no kit PCell, so that the sizer draws candidates too.
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import coil_draw  # noqa: E402
import coils  # noqa: E402
import inputs  # noqa: E402
import lna_itx  # noqa: E402
from aalna import AalnaError  # noqa: E402

CELL = "lna_stage1"
CORE = "lna_q1core"
# the core turned by 180 degrees: the base feed and the emitter strap point up to the coils, the collector bus down
CORE_ROTATION = 2
ACTIV, METAL1, METAL2 = (1, 0), (8, 0), (10, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
LABEL = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "TopMetal2": (134, 25)}
CORE_LABELS = {"out": (8, 25), "vcas": (30, 25), "vbias": (8, 25), "in": (10, 25), "emit": (10, 25)}
# the unit's port nets for the core's ports that the unit passes straight out
CORE_PORTS = {"out": "out1", "vcas": "vcas", "vbias": "vbias"}
# the guard ring of layout/cascode.py: its gap to the Q1 row and its width
RING_GAP_UM, RING_WIDTH_UM = 0.5, 0.62

# via cuts: cut, space and enclosure (Via1 to Via4, TopVia1)
VIA_CUT = coil_draw.VIA_CUT
TOPVIA1_CUT = coil_draw.TOPVIA1_CUT
# the emitter strap of the core is widened on Metal2 to this length past the guard ring, and this tall
EMIT_PAD_UM = 4.5
EMIT_PAD_RISE_UM = 2.5
EMIT_PAD_DROP_UM = 0.4
# the upper metals of the base stack stand this tall over the core's 3 um landing
BASE_STACK_UM = 6.0
# the rfin wire runs this far above the core, and this tall, from Lb's input lead to the stack over CIN
RFIN_CLEAR_UM = 1.0
RFIN_UM = 4.0
# the stack from the rfin wire down to CIN's bottom plate, square, with nine TopVia2 cuts
RFIN_STACK_UM = 6.0
# Le's track keeps this far above the guard ring of Q1
LE_RING_CLEAR_UM = 1.5
# TopMetal2 space (TM2.b)
TM2_SPACE_UM = 2.0
# CIN stands this far left of the core, RIN this far left of CIN; the gnd bus runs this far below the core
CIN_GAP_UM = 3.0
RIN_GAP_UM = 4.0
BUS_UM = 5.0
BUS_GAP_UM = 2.5
STACK_UM = 3.0
# rppd, as the kit's PCell draws one of w 0.5 um (heads, contacts and blocking layers)
GATPOLY, CONT, PSD, SALBLOCK, POLYRES, EXTBLOCK, HEATRES = (5, 0), (6, 0), (14, 0), (28, 0), (128, 0), (111, 0), \
    (52, 0)
METAL1_PIN = (8, 2)
RPPD_W_UM = 0.5


def snap(value):
    return coils.snap(value)


def box(cell, layer, x1, y1, x2, y2):
    lna_itx.box(cell, layer, x1, y1, x2, y2)


def stack(cell, low, x1, y1, x2, y2):
    """Metals from Metal<low> up to TopMetal2 over one box, with as many cuts as fit between each pair."""
    for level in range(low, 6):
        box(cell, METAL[level], x1, y1, x2, y2)
        if level < 5:
            coil_draw.cut_array(cell, VIA[level], x1, y1, x2, y2, *VIA_CUT)
    for layer in (coil_draw.TOPMETAL1, coil_draw.TOPMETAL2):
        box(cell, layer, x1, y1, x2, y2)
    coil_draw.cut_array(cell, coil_draw.TOPVIA1, x1, y1, x2, y2, *TOPVIA1_CUT)
    for via in coils.via_array(x1, y1, x2, y2):
        box(cell, coil_draw.TOPVIA2, *via)
    return (x1, y1, x2, y2)


VIA_NAMES = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1", 6: "TopVia2"}


def vias_over(low, area):
    """The cut levels of a stack from Metal<low> up to TopMetal2 over one box, as (name, box)."""
    return [(VIA_NAMES[level], tuple(area)) for level in range(low, 7)]


def label(cell, layer, name, x, y):
    coil_draw.text(cell, layer, name, snap(x), snap(y))


def core_pins(layout, core):
    """The guard ring, the Metal2 landings of the base feed and the emitter strap outside the ring, and the labels
    of the core, in the core's own frame."""
    um = layout.dbu
    texts = {}
    for name, layer in CORE_LABELS.items():
        for shape in core.shapes(layout.layer(*layer)).each():
            if shape.is_text() and shape.text_string == name:
                texts[name] = (shape.dtext.trans.disp.x, shape.dtext.trans.disp.y, layer)
    missing = [name for name in CORE_LABELS if name not in texts]
    if missing:
        raise AalnaError(f"{CORE} has no label {', '.join(missing)} in its top cell")
    activ = [shape.dbbox() for shape in core.shapes(layout.layer(*ACTIV)).each()]
    ring = max(activ, key=lambda item: item.area()) if activ else None

    if ring is None:
        # a core drawn without its guard ring: the unit is still drawn, at the ring's place round the Q1 row,
        # and the guard-ring check refuses it
        devices = [instance for instance in core.each_inst() if instance.cell.name.startswith("npn13G2")]
        if not devices:
            raise AalnaError(f"{CORE} has neither a guard ring (Activ) nor an npn13G2 in its top cell")
        lowest = min(instance.dbbox().bottom for instance in devices)
        row = db.DBox()
        for instance in devices:
            if abs(instance.dbbox().bottom - lowest) < 1e-6:
                row += instance.dbbox()
        ring = row.enlarged(RING_GAP_UM + RING_WIDTH_UM, RING_GAP_UM + RING_WIDTH_UM)

    def landing(name, side):
        x, y, _ = texts[name]
        found = [shape.dbbox() for shape in core.shapes(layout.layer(*METAL2)).each()
                 if shape.dbbox().contains(db.DPoint(x, y))]
        if not found:
            raise AalnaError(f"{CORE}: no Metal2 under its {name} label")
        piece = found[0]
        if side == "below":
            return db.DBox(piece.left, piece.bottom, piece.right, ring.bottom)
        return db.DBox(piece.left, piece.bottom, ring.left, piece.top)

    return {"ring": ring, "base": landing("in", "below"), "emit": landing("emit", "left"), "texts": texts,
            "bbox": core.dbbox()}


def rppd(cell, x0, y0, l_um):
    """An rppd of w 0.5 um standing on y, its body from (x0, y0) up l_um; returns its bottom and top heads."""
    w = RPPD_W_UM
    box(cell, POLYRES, x0, y0, x0 + w, y0 + l_um)
    box(cell, HEATRES, x0, y0, x0 + w, y0 + l_um)
    box(cell, SALBLOCK, x0 - 0.2, y0, x0 + w + 0.2, y0 + l_um)
    box(cell, PSD, x0 - 0.18, y0 - 0.61, x0 + w + 0.18, y0 + l_um + 0.61)
    box(cell, EXTBLOCK, x0 - 0.2, y0 - 0.61, x0 + w + 0.2, y0 + l_um + 0.61)
    heads = []
    for low, high in ((y0 - 0.43, y0), (y0 + l_um, y0 + l_um + 0.43)):
        box(cell, GATPOLY, x0, low, x0 + w, high)
        inner = (low + 0.07, high - 0.2) if high == y0 else (low + 0.2, high - 0.07)
        box(cell, CONT, x0 + 0.07, inner[0], x0 + w - 0.07, inner[1])
        metal = (x0 + 0.02, low + (0.0 if high == y0 else 0.13), x0 + w - 0.02, high - (0.13 if high == y0 else 0.0))
        box(cell, METAL1, *metal)
        box(cell, METAL1_PIN, *metal)
        heads.append(metal)
    coil_draw.text(cell, coil_draw.TEXT, "rppd", snap(x0 + w / 2), snap(y0 + l_um / 2))
    return heads


def lb_pins(tin, xc, yc):
    shapes, _ = coils.spiral_shapes(tin["lb_d_um"], tin["lb_w_um"], tin["lb_s_um"], tin["lb_turns"], xc, yc,
                                    coils.TIN_LB_LEAD_UM, "down", coils.TIN_MARGIN_UM)
    return shapes["pins"]


def lb_bottom_um(tin):
    """Distance from Lb's centre down to the outer edge of its bottom flat."""
    return coils.spiral_apothems(tin["lb_d_um"], tin["lb_w_um"], tin["lb_s_um"], tin["lb_turns"])[0] + \
        tin["lb_w_um"] / 2


def draw(tin, match, core_gds, name=CELL, source=None):
    """lna_stage1 in a new layout from the checked sizes of the transformer and the match, around the core's GDS;
    source, the sizes file, heads the refusals of a size.

    Returns the layout, the unit's cell and the feeds: for each coil end the pieces that take its TopMetal2 lead
    down to the terminal it serves, with their metal and box, and what sets its length (set_by): a key of
    [lna_tin], the core, or this script.
    """
    where = f"{source}: " if source else ""
    if tin["placement"] != "under" or tin["le_leads"] != "down" or tin["le_emit_lead"] != "left":
        raise AalnaError(f"{where}[lna_tin] lna_stage1 draws Le under Lb with its leads down and its emitter lead "
                         f"on the left, not placement = {tin['placement']!r}, le_leads = {tin['le_leads']!r}, "
                         f"le_emit_lead = {tin['le_emit_lead']!r}")
    if abs(match["pad_w_um"] - RPPD_W_UM) > 1e-9:
        raise AalnaError(f"{where}[lna_match] pad_w_um = {match['pad_w_um']!r}: lna_stage1 draws RIN at w "
                         f"{RPPD_W_UM} um only")
    layout = db.Layout()
    try:
        layout.read(str(core_gds))
    except RuntimeError as error:
        raise AalnaError(f"{core_gds}: cannot read ({error})") from None
    core = layout.cell(CORE)
    if core is None:
        raise AalnaError(f"{core_gds}: no cell {CORE}")
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    turn = db.DTrans(CORE_ROTATION, False, 0, 0)
    top.insert(db.DCellInstArray(core.cell_index(), turn))
    pins = core_pins(layout, core)
    ring, base_land, emit_land, core_box = (turn * pins[key] for key in ("ring", "base", "emit", "bbox"))
    feeds = {}

    # base: a stack from the Metal2 landing of the core's base feed up to TopMetal2, its upper metals as wide as
    # Lb's lead and BASE_STACK_UM tall, so that they hold more cuts than the landing
    bx, by = base_land.center().x, base_land.center().y
    lb_w = tin["lb_w_um"]
    half = max(lb_w, base_land.width()) / 2
    landing2 = (bx - half, base_land.bottom, bx + half, base_land.top)
    box(top, METAL2, *landing2)
    label(top, LABEL["Metal2"], "base", bx, (landing2[1] + landing2[3]) / 2)
    coil_draw.cut_array(top, VIA[2], *landing2, *VIA_CUT)
    upper = (bx - half, base_land.bottom, bx + half, base_land.bottom + max(BASE_STACK_UM, base_land.height()))
    base_stack = stack(top, 3, *upper)
    feeds["base"] = {"coil": "XLB", "pieces": [("Metal2", (landing2[0], ring.top, landing2[2], by), "y")],
                     "vias": [("Via2", landing2)] + vias_over(3, base_stack), "set_by": "core"}

    # emitter: the strap widened on Metal2 right of the ring, a stack at its end as wide as Le's lead
    le_w = tin["le_w_um"]
    # the strap runs on right until Le, whose emitter lead ends on its stack, clears Lb's base lead
    le_outer = tin["le_d_um"] / 2 + le_w
    clear_x = base_land.center().x + max(tin["lb_w_um"], base_land.width()) / 2 + TM2_SPACE_UM + \
        coils.TIN_MARGIN_UM + le_outer - coils.LEAD_GAP_UM / 2
    pad_right = snap(max(emit_land.left + max(EMIT_PAD_UM, le_w + 1.0), clear_x))
    ey = emit_land.center().y
    # the pad reaches back over the ring's arm to its inner edge, and down to the cascode's Metal3 plate less its
    # space, so that the stack holds many cuts
    pad = (snap(ring.right - RING_WIDTH_UM), snap(ring.bottom + EMIT_PAD_DROP_UM), pad_right,
           snap(ey + EMIT_PAD_RISE_UM))
    box(top, METAL2, *pad)
    emit_stack = stack(top, 2, *pad)
    ex = pad_right - le_w / 2
    # the strap grows by half of every um of le_d_um once Le sets its end
    feeds["emit"] = {"coil": "XLE", "pieces": [("Metal2", (ring.right, ey - 0.75, ex, ey + 0.75), "x")],
                     "vias": vias_over(2, emit_stack), "set_by": "le_d_um"}

    # Le under Lb, leads down: the emitter lead on the stack, the gnd lead on a substrate tie strapped to the ring
    le_d = tin["le_d_um"]
    le_outer = le_d / 2 + le_w
    le_xc = snap(ex + coils.LEAD_GAP_UM / 2 + le_w / 2)
    # Le's leads end where the stack and the tie end, so that neither reaches into Le's marker
    lead_end = snap(pad[3])

    # Lb: its base lead straight above the base stack; its bottom above Le and above the rfin wire
    pins0 = lb_pins(tin, 0.0, 0.0)
    lb_xc = snap(bx - (pins0[1][0] + pins0[1][2]) / 2)
    rfin_y = snap(core_box.top + RFIN_CLEAR_UM)
    le_bottom = max(lead_end + coils.TIN_LE_LEAD_UM, ring.top + LE_RING_CLEAR_UM)
    # Lb's input lead ends on the top edge of the rfin wire, which so stays out of Lb's marker
    lb_bottom = snap(max(rfin_y + RFIN_UM + coils.TIN_LB_LEAD_UM,
                         le_bottom + 2 * le_outer + tin["le_gap_um"]))
    le_yc = snap(lb_bottom - tin["le_gap_um"] - le_outer)
    le_lead = round(le_yc - le_outer - lead_end, 6)
    lb_yc = snap(lb_bottom + lb_bottom_um(tin))

    le_left = le_xc - le_outer - coils.TIN_MARGIN_UM
    base_right = bx + lb_w / 2
    if le_left < base_right + TM2_SPACE_UM - 1e-6:
        raise AalnaError(f"{where}[lna_tin] Le (le_d_um = {le_d}, le_w_um = {le_w}) reaches "
                         f"{base_right + TM2_SPACE_UM - le_left:.2f} um too far left: its marker must stay 2 um clear "
                         "of Lb's base lead")

    lb_pin_boxes, _ = coil_draw.draw_spiral(top, tin["lb_d_um"], lb_w, tin["lb_s_um"], tin["lb_turns"], lb_xc, lb_yc,
                                            coils.TIN_LB_LEAD_UM, "down", coils.TIN_MARGIN_UM)
    le_pin_boxes, _ = coil_draw.draw_coil(top, le_d, le_w, le_xc, le_yc, coils.LEAD_GAP_UM, le_lead, "down",
                                          coils.TIN_MARGIN_UM)

    # Lb's base lead runs on down to the base stack
    in_pin, base_pin = lb_pin_boxes
    box(top, coil_draw.TOPMETAL2, base_pin[0], by, base_pin[2], base_pin[1])
    label(top, LABEL["TopMetal2"], "base", bx, by)

    # Le's emitter lead ends on its stack; its gnd lead on a substrate tie flush with the lead's inner edge
    emit_pin, gnd_pin = le_pin_boxes
    label(top, LABEL["TopMetal2"], "emit", ex, ey)
    tie_x = gnd_pin[0]
    tie = coil_draw.substrate_tie(top, tie_x, lead_end - coil_draw.TIE_UM)
    label(top, LABEL["TopMetal2"], "gnd", (gnd_pin[0] + gnd_pin[2]) / 2, lead_end - 1.0)
    strap = (ring.right - 0.62, tie[1], tie[0] + 0.5, tie[1] + 1.5)
    box(top, METAL1, *strap)
    label(top, LABEL["Metal1"], "gnd", (strap[0] + strap[2]) / 2 + 0.3, (strap[1] + strap[3]) / 2)
    feeds["gnd"] = {"coil": "XLE", "pieces": [("Metal1", (ring.right, strap[1], tie[0], strap[3]), "x")],
                    "vias": vias_over(1, tie), "set_by": "le_d_um"}

    # CIN left of the core, its bottom plate on rfin through a stack above it, its top plate on the input port
    cin = match["cin_um"]
    mim_right = snap(core_box.left - CIN_GAP_UM - lna_itx.PLATE_UM)
    mim_top = snap(rfin_y - 2.0 - lna_itx.PLATE_UM)
    cap = lna_itx.draw_cmim(top, mim_right - cin, mim_top - cin, cin, cin)
    plate5, plate1 = cap["metal5"], cap["topmetal1"]
    rfin_stack = lna_itx.via_stack(top, mim_right - RFIN_STACK_UM / 2, rfin_y + RFIN_STACK_UM / 2, RFIN_STACK_UM,
                                   RFIN_STACK_UM)
    bridge = lna_itx.METAL5_LEAD_UM / 2
    box(top, coil_draw.METAL5, (rfin_stack[0] + rfin_stack[2]) / 2 - bridge, plate5[3],
        (rfin_stack[0] + rfin_stack[2]) / 2 + bridge, rfin_stack[1] + 0.5)
    # the rfin wire from the stack to Lb's input lead, which runs on down to it
    box(top, coil_draw.TOPMETAL2, rfin_stack[0], rfin_y, in_pin[2], rfin_y + RFIN_UM)
    box(top, coil_draw.TOPMETAL2, in_pin[0], rfin_y, in_pin[2], in_pin[1])
    label(top, LABEL["TopMetal2"], "rfin", (rfin_stack[2] + in_pin[0]) / 2, rfin_y + RFIN_UM / 2)
    feeds["rfin"] = {"coil": "XLB", "pieces": [("Metal5", ((rfin_stack[0] + rfin_stack[2]) / 2 - bridge, plate5[3],
                                                           (rfin_stack[0] + rfin_stack[2]) / 2 + bridge,
                                                           rfin_stack[1]), "y")],
                     "vias": vias_over(5, rfin_stack), "set_by": "layout"}

    # the input port on a TopMetal2 pad over the lower left of CIN's top plate
    port = (plate1[0], plate1[1], plate1[0] + 10.0, plate1[1] + 10.0)
    box(top, coil_draw.TOPMETAL2, *port)
    lna_itx.landing(top, *port)
    label(top, LABEL["TopMetal2"], "in", port[0] + 5.0, port[1] + 5.0)

    # RIN left of CIN: its top head up a stack to the port pad, its bottom head down to the gnd bus
    rin_l = match["pad_l_um"]
    rin_x = snap(plate5[0] - RIN_GAP_UM - RPPD_W_UM)
    top_stack_y = snap(port[1] + 2.0)
    rin_y = snap(top_stack_y - 1.5 - rin_l - 0.43)
    bottom_head, top_head = rppd(top, rin_x, rin_y, rin_l)
    up = stack(top, 1, rin_x - 1.25, top_stack_y, rin_x + 1.75, top_stack_y + STACK_UM)
    box(top, METAL1, top_head[0], top_head[1], top_head[2], up[1] + 0.5)
    box(top, coil_draw.TOPMETAL2, up[0], up[1], port[0] + 1.0, up[3])
    bus_top = snap(core_box.bottom - BUS_GAP_UM)
    bus_bottom = bus_top - BUS_UM
    down = stack(top, 1, rin_x - 1.25, bus_bottom + 1.0, rin_x + 1.75, bus_bottom + 1.0 + STACK_UM)
    box(top, METAL1, bottom_head[0], down[3] - 0.5, bottom_head[2], bottom_head[3])

    # the gnd bus under the core, from RIN's stack to the tie under Le's gnd lead
    box(top, coil_draw.TOPMETAL2, down[0], bus_bottom, tie[2], bus_top)
    box(top, coil_draw.TOPMETAL2, tie[0], bus_top - 1.0, tie[2], tie[1])

    # the core's other ports, labelled on its own metal in the unit's top cell
    for pin, net in CORE_PORTS.items():
        x, y, layer = pins["texts"][pin]
        point = turn * db.DPoint(x, y)
        label(top, layer, net, point.x, point.y)

    check_clear(layout, top, where)
    drawn = {"feeds": feeds, "lb_centre": (lb_xc, lb_yc), "le_centre": (le_xc, le_yc), "le_lead_um": le_lead,
             "base_lead_um": base_pin[1] - by, "rfin_lead_um": in_pin[2] - rfin_stack[0] + in_pin[1] - rfin_y}
    return layout, top, drawn


def check_clear(layout, top, where=""):
    """Refuse a unit whose coil markers overlap each other or any metal of the core."""
    markers = db.Region(top.begin_shapes_rec(layout.layer(*coil_draw.IND)))
    if markers.merged().count() != 2:
        raise AalnaError(f"{where}[lna_tin] the markers of Lb and Le touch ({markers.merged().count()} marker "
                         "pieces, not 2); widen le_gap_um")
    core = [inst for inst in top.each_inst() if inst.cell.name == CORE][0]
    for metal in list(METAL.values()) + [coil_draw.TOPMETAL1, coil_draw.TOPMETAL2]:
        shapes = db.Region(core.cell.begin_shapes_rec(layout.layer(*metal))).transformed(core.cplx_trans)
        if not (shapes & markers).is_empty():
            raise AalnaError(f"{where}[lna_tin] a coil's marker covers metal of {CORE} on "
                             f"{layout.get_info(layout.layer(*metal))}")


if __name__ == "__main__":
    tin_size = inputs.read(sizes, "tin")  # noqa: F821
    match_size = inputs.read(sizes, "match")  # noqa: F821
    try:
        unit, _, _ = draw(tin_size, match_size, core, source=sizes)  # noqa: F821
    except AalnaError as error:
        inputs.stop(str(error))
    except ValueError as error:
        inputs.stop(f"{sizes}: {error}")  # noqa: F821
    unit.write(gds)  # noqa: F821
