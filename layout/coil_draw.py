# klayout.db drawing of the kit-style coils of layout/coils.py
import klayout.db as db

import coils

TOPMETAL2, TOPMETAL2_LABEL = (134, 0), (134, 25)
TOPMETAL1 = (126, 0)
TOPVIA2, TOPVIA1 = (133, 0), (125, 0)
METAL5, METAL5_LABEL = (67, 0), (67, 25)
IND, IND_PIN, IND_TEXT = (27, 0), (27, 2), (27, 25)
TEXT = (63, 0)
PWELL_BLOCK = (46, 21)
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]


def region(layout, points):
    dbu = layout.dbu
    return db.Region(db.Polygon([db.Point(round(x / dbu), round(y / dbu)) for x, y in points]))


def box_region(layout, x1, y1, x2, y2):
    dbu = layout.dbu
    return db.Region(db.Box(round(min(x1, x2) / dbu), round(min(y1, y2) / dbu),
                            round(max(x1, x2) / dbu), round(max(y1, y2) / dbu)))


def insert(cell, layer, shapes):
    cell.shapes(cell.layout().layer(*layer)).insert(shapes)


def text(cell, layer, string, x, y):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DText(string, db.DTrans(db.DVector(x, y))))


def draw_coil(cell, d_um, w_um, xc, yc, gap_um=coils.LEAD_GAP_UM, lead_length_um=3.0, leads="down", margin_um=1.0):
    """Draw one coil; returns the pin boxes (LA, LB) as (x1, y1, x2, y2) and the centre line."""
    layout = cell.layout()
    shapes, path, pin_centre, margin = coils.coil_shapes(d_um, w_um, xc, yc, gap_um, lead_length_um, leads,
                                                          margin_um)
    ring = region(layout, shapes["outer"]) - region(layout, shapes["inner"]) - region(layout, shapes["slot"])
    pins = []
    for name in ("lead_la", "lead_lb"):
        xs = [x for x, _ in shapes[name]]
        ys = [y for _, y in shapes[name]]
        ring += box_region(layout, min(xs), min(ys), max(xs), max(ys))
    ring.merge()
    insert(cell, TOPMETAL2, ring)

    # marker follows the track, covers both leads and the gap between them, and stops at the pin centre line
    outer, inner = d_um / 2 + w_um, d_um / 2
    marker = region(layout, coils.octagon(outer + margin, xc, yc)) - region(layout, coils.octagon(inner - margin, xc, yc))
    lead_half = gap_um / 2 + w_um + margin
    flat = yc + (inner - margin) * (1 if leads == "up" else -1)
    marker += box_region(layout, xc - lead_half, pin_centre, xc + lead_half, flat)
    marker.merge()
    insert(cell, IND, marker)
    insert(cell, PWELL_BLOCK, marker)
    for layer in NOFILL:
        insert(cell, layer, marker)

    for name, label in (("pin_la", "LA"), ("pin_lb", "LB")):
        (x1, y1), (x2, y2) = shapes[name]
        insert(cell, IND_PIN, box_region(layout, x1, y1, x2, y2))
        text(cell, IND_TEXT, label, (x1 + x2) / 2, (y1 + y2) / 2)
        pins.append((x1, y1, x2, y2))
    top_flat = yc + (d_um / 2 + w_um / 2) * (1 if leads == "down" else -1)
    text(cell, TEXT, "inductor2", xc, top_flat)
    return pins, path


def draw_spiral(cell, d_um, w_um, s_um, turns, xc, yc, lead_length_um=3.0, leads="down", margin_um=1.0):
    """Draw one coil of one to three turns; returns the pin boxes (LA, LB) and the centre line."""
    layout = cell.layout()
    shapes, path = coils.spiral_shapes(d_um, w_um, s_um, turns, xc, yc, lead_length_um, leads, margin_um)

    track = db.Region()
    for outer, inner in shapes["rings"]:
        track += region(layout, outer) - region(layout, inner)
    for box in shapes["cuts"]:
        track = track - box_region(layout, *box)
    for points in shapes["bridges"]:
        track += region(layout, points)
    for box in shapes["leads"]:
        track += box_region(layout, *box)
    track.merge()
    insert(cell, TOPMETAL2, track)

    crossunders = db.Region()
    for points in shapes["crossunders"]:
        crossunders += region(layout, points)
    insert(cell, TOPMETAL1, crossunders.merged())
    for box in shapes["vias"]:
        insert(cell, TOPVIA2, box_region(layout, *box))

    outer, inner, lead_box = shapes["marker"]
    marker = region(layout, outer) - region(layout, inner) + box_region(layout, *lead_box)
    marker.merge()
    insert(cell, IND, marker)
    insert(cell, PWELL_BLOCK, marker)
    for layer in NOFILL:
        insert(cell, layer, marker)

    for box, label in zip(shapes["pins"], ("LA", "LB")):
        insert(cell, IND_PIN, box_region(layout, *box))
        text(cell, IND_TEXT, label, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    text(cell, TEXT, "inductor2", *shapes["text"])
    return shapes["pins"], path


def lead_to_metal5(cell, pin, direction, reach_um, width_um=2.2):
    """Carry a coil lead from its pin down to Metal5 just past the marker and run it reach_um further.

    TopMetal1 and TopMetal2 inside any IND marker are taken as coil core, so a lead that must cross
    another coil leaves on Metal5. Returns the far end of the Metal5 run.
    """
    layout = cell.layout()
    x1, y1, x2, y2 = pin
    xc = (x1 + x2) / 2
    start = y2 if direction > 0 else y1
    pad_centre = start + direction * 1.6
    half = width_um / 2
    insert(cell, TOPMETAL2, box_region(layout, x1, start, x2, pad_centre + direction * 1.3))
    insert(cell, TOPVIA2, box_region(layout, xc - 0.45, pad_centre - 0.45, xc + 0.45, pad_centre + 0.45))
    insert(cell, TOPMETAL1, box_region(layout, xc - half, pad_centre - half, xc + half, pad_centre + half))
    for dx in (-0.42, 0.42):
        for dy in (-0.42, 0.42):
            insert(cell, TOPVIA1, box_region(layout, xc + dx - 0.21, pad_centre + dy - 0.21,
                                             xc + dx + 0.21, pad_centre + dy + 0.21))
    end = pad_centre + direction * reach_um
    insert(cell, METAL5, box_region(layout, xc - half, pad_centre - direction * half, xc + half, end))
    return xc, end


# substrate tie: ptap with a via stack from Metal1 to TopMetal2
ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)
METALS_UP = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS_UP = [(19, 0), (29, 0), (49, 0), (66, 0)]
PSD_ENCLOSURE_UM = 0.03
TIE_UM = 4.0
# cut, space and enclosure of Cont, Via1 to Via4 and TopVia1 in the tie
CONT_CUT = (0.16, 0.2, 0.3)
VIA_CUT = (0.19, 0.29, 0.3)
TOPVIA1_CUT = (0.42, 0.42, 0.42)


def cut_array(cell, layer, x1, y1, x2, y2, cut, space, enclosure):
    layout = cell.layout()
    starts = []
    for low, high in ((x1, x2), (y1, y2)):
        count = max(1, int((high - low - 2 * enclosure + space) / (cut + space) + 1e-9))
        starts.append((coils.snap((low + high - count * (cut + space) + space) / 2), count))
    (x0, nx), (y0, ny) = starts
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (cut + space), y0 + j * (cut + space)
            insert(cell, layer, box_region(layout, x, y, x + cut, y + cut))


def substrate_tie(cell, x1, y1):
    """A ptap of TIE_UM square with its lower left corner at (x1, y1), tied up to a TopMetal2 pad.

    The substrate under a coil's marker is the coil's third terminal, so the tie puts it on the net of the
    TopMetal2 that the pad touches.
    """
    layout = cell.layout()
    x2, y2 = x1 + TIE_UM, y1 + TIE_UM
    square = box_region(layout, x1, y1, x2, y2)
    insert(cell, ACTIV, square)
    insert(cell, PSD, box_region(layout, x1 - PSD_ENCLOSURE_UM, y1 - PSD_ENCLOSURE_UM, x2 + PSD_ENCLOSURE_UM,
                                 y2 + PSD_ENCLOSURE_UM))
    cut_array(cell, CONT, x1, y1, x2, y2, *CONT_CUT)
    for metal in METALS_UP + [TOPMETAL1, TOPMETAL2]:
        insert(cell, metal, square)
    for via in VIAS_UP:
        cut_array(cell, via, x1, y1, x2, y2, *VIA_CUT)
    cut_array(cell, TOPVIA1, x1, y1, x2, y2, *TOPVIA1_CUT)
    for via in coils.via_array(x1, y1, x2, y2):
        insert(cell, TOPVIA2, box_region(layout, *via))
    return x1, y1, x2, y2
