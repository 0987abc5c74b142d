# geometry of single-turn octagonal coils in the kit inductor2 style, shared by the layout scripts and the
# coupling estimate; plain Python, so that klayout and the sizer can both import it
import math

TAN_22_5 = math.tan(math.pi / 8)
LEAD_GAP_UM = 2.1
# Lb and Le of lna_stage1: lead lengths and marker margin, shared by the unit's layout and its coupling estimate
TIN_LB_LEAD_UM = 3.0
TIN_LE_LEAD_UM = 2.0
TIN_MARGIN_UM = 0.5
# lna_itx: lead length and marker margin of its coils. A lead that drops to Metal5 ends in 2.9 um of
# TopMetal2 (coil_draw.lead_to_metal5), and that end must keep the 2 um TopMetal2 space to the coil around
# it, so two concentric coils stand at least the lead, the end and the space apart.
ITX_LEAD_UM = 2.0
ITX_MARGIN_UM = 0.5
ITX_LEAST_GAP_UM = 6.9
ITX_LEAST_TANK_GAP_UM = 2.0


def itx_l1_lead_gap_um(inner_w_um, inner_s_um):
    """Gap between L1's leads, wide enough for the two 2.2 um Metal5 leads of the coil inside it with 1 um to
    spare each side."""
    return round(inner_s_um + inner_w_um + 2 * (1.1 + 1.0), 2)


def snap(value, grid=0.005):
    return round(value / grid) * grid


def octagon(apothem, xc, yc):
    """Vertices of a regular octagon with flat sides facing the axes, counter-clockwise from the bottom flat.

    The half side is put on the 5 nm drawing grid, so the corners stay on it and every edge stays at
    0, 45 or 90 degrees.
    """
    half = snap(apothem * TAN_22_5)
    return [(xc + half, yc - apothem), (xc + apothem, yc - half), (xc + apothem, yc + half),
            (xc + half, yc + apothem), (xc - half, yc + apothem), (xc - apothem, yc + half),
            (xc - apothem, yc - half), (xc - half, yc - apothem)]


def centre_line(d_um, w_um, xc, yc, gap_um, lead_bottom):
    """Track centre line from the left lead end (LA) round the octagon to the right lead end (LB).

    Going up the left lead and round counter-clockwise seen from above would meet the right lead first,
    so the path runs clockwise: up the left lead, along the bottom flat to the left, up the left side, over
    the top, down the right side, and back along the bottom flat to the right lead.
    """
    apothem = d_um / 2 + w_um / 2
    corners = octagon(apothem, xc, yc)
    lead_x = gap_um / 2 + w_um / 2
    bottom = yc - apothem
    clockwise = [corners[7], corners[6], corners[5], corners[4], corners[3], corners[2], corners[1], corners[0]]
    return ([(xc - lead_x, lead_bottom), (xc - lead_x, bottom)] + clockwise
            + [(xc + lead_x, bottom), (xc + lead_x, lead_bottom)])


def coil_shapes(d_um, w_um, xc, yc, gap_um, lead_length_um, leads="down", margin_um=1.0):
    """Polygons (lists of points) of a single-turn kit-style coil.

    Returns the track (TopMetal2), the IND marker that follows it and is cut at the pin centre line, the
    two pin boxes straddling that cut, and the centre line from LA to LB. With leads="up" the coil is the
    mirror image about its centre, leads pointing up.
    """
    sign = -1 if leads == "down" else 1
    inner, outer = d_um / 2, d_um / 2 + w_um
    lead_inner, lead_outer = gap_um / 2, gap_um / 2 + w_um
    flat = yc + sign * inner
    lead_end = yc + sign * (outer + lead_length_um)
    pin_centre = lead_end - sign * 1.0

    def mirror(points):
        return [(x, 2 * yc - y) for x, y in points] if sign > 0 else points

    shapes = {
        "outer": octagon(outer, xc, yc),
        "inner": octagon(inner, xc, yc),
        "slot": [(xc - lead_inner, yc - outer - 0.5), (xc + lead_inner, yc - outer - 0.5),
                 (xc + lead_inner, yc - inner + 0.5), (xc - lead_inner, yc - inner + 0.5)],
        "lead_la": [(xc - lead_outer, lead_end), (xc - lead_inner, lead_end), (xc - lead_inner, flat),
                    (xc - lead_outer, flat)],
        "lead_lb": [(xc + lead_inner, lead_end), (xc + lead_outer, lead_end), (xc + lead_outer, flat),
                    (xc + lead_inner, flat)],
        "pin_la": [(xc - lead_outer, pin_centre - 1.0), (xc - lead_inner, pin_centre + 1.0)],
        "pin_lb": [(xc + lead_inner, pin_centre - 1.0), (xc + lead_outer, pin_centre + 1.0)],
    }
    if sign > 0:
        shapes["outer"] = mirror(shapes["outer"])
        shapes["inner"] = mirror(shapes["inner"])
        shapes["slot"] = mirror(shapes["slot"])
    path = centre_line(d_um, w_um, xc, yc, gap_um, lead_end)
    if sign > 0:
        path = [(x, 2 * yc - y) for x, y in centre_line(d_um, w_um, xc, yc, gap_um, 2 * yc - lead_end)]
    return shapes, path, pin_centre, margin_um


# multi-turn spirals
# TM2.a and TM2.b are 2.0 um, but a 45 degree edge whose corners are put on the 5 nm grid can come up to
# 4 nm closer, so w and s must be at least 2.01 um
TOPMETAL2_MIN_UM = 2.01
# TopVia2 cut, space and enclosure (TV2.a to TV2.d)
TOPVIA2_UM = 0.9
TOPVIA2_SPACE_UM = 1.06
TOPVIA2_ENCLOSURE_UM = 0.5
MAX_TURNS = 3


def snap_up(value, grid=0.005):
    return round(math.ceil(round(value / grid, 6)) * grid, 6)


def check_spiral(d_um, w_um, s_um, turns):
    """Checked turns as an int; a bad size raises ValueError."""
    for name, value in (("diameter", d_um), ("width", w_um), ("spacing", s_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"coil {name} {value!r} um must be a positive number")
    if isinstance(turns, bool) or not isinstance(turns, (int, float)) or turns != int(turns) \
            or not 1 <= turns <= MAX_TURNS:
        raise ValueError(f"coil turns {turns!r} must be a whole number from 1 to {MAX_TURNS}")
    turns = int(turns)
    if w_um < TOPMETAL2_MIN_UM or s_um < TOPMETAL2_MIN_UM:
        raise ValueError(f"coil w {w_um} um and s {s_um} um must both be at least {TOPMETAL2_MIN_UM} um")

    # every half size must land on the 5 nm grid, or DRC finds the whole coil off grid
    for name, value in (("diameter", d_um), ("width", w_um), ("spacing", s_um)):
        if abs(value / 0.01 - round(value / 0.01)) > 1e-6:
            raise ValueError(f"coil {name} {value} um must be a multiple of 0.01 um")
    least = least_diameter_um(w_um, s_um, turns)
    if d_um < least - 1e-6:
        raise ValueError(f"coil diameter {d_um} um is below {least:.3f} um, the least that {turns} turn(s) of "
                         f"w {w_um} um and s {s_um} um leave room for")
    return turns


def crossing_reach_um(w_um, s_um):
    """Half length of the window where one turn hands over to the next.

    Each track stops this far from the crossing centre, so that its end keeps s from the 45 degree bridge
    that passes it.
    """
    rise = snap(w_um / math.sqrt(2))
    return snap_up(s_um * (math.sqrt(2) - 0.5) + rise)


def grid_fix(value_um):
    return math.floor(value_um / 0.005 + 0.001) * 0.005


def kit_least_diameter_um(w_um, s_um, turns):
    """Least d the kit PCell draws for these turns, its inductor_minD rounded the same way."""
    root = 1 + math.sqrt(2)
    crossing = grid_fix(w_um / math.sqrt(2) + s_um / 2) + grid_fix(s_um * 0.4143)
    if turns == 1:
        return grid_fix((s_um + 2 * w_um) * root / 2 + 0.02) * 2
    if turns == 2:
        return grid_fix((crossing + 0.02 + w_um) * 2 * root + 0.01)
    return grid_fix((2 * crossing + 2 * s_um + 4 * w_um) * root)


def least_diameter_um(w_um, s_um, turns):
    """Least d whose innermost flat holds the leads (one turn) or a crossing with its via landing."""
    if turns == 1:
        need = s_um / 2 + w_um
    else:
        need = crossing_reach_um(w_um, s_um) + w_um
    return snap_up(2 * need / TAN_22_5, 0.01)


def spiral_apothems(d_um, w_um, s_um, turns):
    """Centre-line apothem of every turn, outermost first."""
    return [d_um / 2 + w_um / 2 + (turns - 1 - k) * (w_um + s_um) for k in range(turns)]


def via_array(x1, y1, x2, y2):
    """TopVia2 cuts, as many as fit, centred in a landing box."""
    pitch = TOPVIA2_UM + TOPVIA2_SPACE_UM
    cuts = []
    starts = []
    counts = []
    for low, high in ((x1, x2), (y1, y2)):
        count = max(1, int((high - low - 2 * TOPVIA2_ENCLOSURE_UM + TOPVIA2_SPACE_UM) / pitch + 1e-9))
        counts.append(count)
        starts.append(snap((low + high - count * pitch + TOPVIA2_SPACE_UM) / 2))
    for i in range(counts[0]):
        for j in range(counts[1]):
            x, y = starts[0] + i * pitch, starts[1] + j * pitch
            cuts.append((x, y, x + TOPVIA2_UM, y + TOPVIA2_UM))
    return cuts


def crossing_shapes(outer, inner, w_um, s_um, xc, yc, top):
    """Shapes where the turn of centre-line apothem outer hands over to the turn of apothem inner.

    The inward track stays on TopMetal2 as a 45 degree bridge, and the outward track dips under it on a
    TopMetal1 crossunder that lands under each TopMetal2 end on a TopVia2 array. A crossing at the bottom
    is the one at the top turned by 180 degrees about the centre.
    """
    half = w_um / 2
    rise = snap(w_um / math.sqrt(2))
    reach = crossing_reach_um(w_um, s_um)
    end = reach + w_um
    middle = (outer + inner) / 2
    x1 = middle + rise - outer - half
    x2 = middle + rise - inner - half
    x3 = middle - rise - inner + half
    x4 = middle - rise - outer + half
    bridge = [(-reach, outer + half), (x1, outer + half), (x2, inner + half), (reach, inner + half),
              (reach, inner - half), (x3, inner - half), (x4, outer - half), (-reach, outer - half)]
    crossunder = [(end, outer + half), (-x1, outer + half), (-x2, inner + half), (-end, inner + half),
                  (-end, inner - half), (-x3, inner - half), (-x4, outer - half), (end, outer - half)]
    windows = [(-reach, outer - half, reach, outer + half), (-reach, inner - half, reach, inner + half)]
    landings = [(-end, inner - half, -reach, inner + half), (reach, outer - half, end, outer + half)]
    vias = [cut for landing in landings for cut in via_array(*landing)]

    sign = 1 if top else -1

    def place(points):
        return [(xc + sign * x, yc + sign * y) for x, y in points]

    def place_box(box):
        (ax, ay), (bx, by) = place([box[:2], box[2:]])
        return (min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))

    return {"bridge": place(bridge), "crossunder": place(crossunder),
            "windows": [place_box(box) for box in windows], "vias": [place_box(box) for box in vias]}


def spiral_centre_line(d_um, w_um, s_um, turns, xc, yc, lead_end):
    """Track centre line of a spiral with its leads down, from the left lead end (LA) to the right one (LB).

    The walk is clockwise seen from above, as for one turn. It goes in by half turns, the left half of the
    outer turn, the right half of the next and so on, crossing to the next turn at the top after an even
    turn and at the bottom after an odd one. It goes once round the innermost turn and comes back out over
    the halves it left.
    """
    turns = check_spiral(d_um, w_um, s_um, turns)
    apothems = spiral_apothems(d_um, w_um, s_um, turns)
    pitch = w_um + s_um
    lead_x = s_um / 2 + w_um / 2
    corners = [octagon(apothem, xc, yc) for apothem in apothems]
    left = [7, 6, 5, 4]
    right = [3, 2, 1, 0]

    def crossing(k, inward):
        outer, inner = apothems[k], apothems[k + 1]
        start, finish = (outer, inner) if inward else (inner, outer)
        if k % 2 == 0:
            return [(xc - pitch / 2, yc + start), (xc + pitch / 2, yc + finish)]
        return [(xc + pitch / 2, yc - start), (xc - pitch / 2, yc - finish)]

    path = [(xc - lead_x, lead_end), (xc - lead_x, yc - apothems[0])]
    for k in range(turns - 1):
        path += [corners[k][i] for i in (left if k % 2 == 0 else right)] + crossing(k, True)
    innermost = turns - 1
    path += [corners[innermost][i] for i in (left + right if innermost % 2 == 0 else right + left)]
    for k in reversed(range(turns - 1)):
        path += crossing(k, False) + [corners[k][i] for i in (right if k % 2 == 0 else left)]
    return path + [(xc + lead_x, yc - apothems[0]), (xc + lead_x, lead_end)]


def spiral_shapes(d_um, w_um, s_um, turns, xc, yc, lead_length_um=3.0, leads="down", margin_um=1.0):
    """Shapes of a kit-style coil of one to three turns, and its centre line from LA to LB.

    Boxes are (x1, y1, x2, y2) and polygons lists of points. The TopMetal2 is the rings less the cuts, plus
    the bridges and the leads. The leads leave the outer turn s apart, and the IND marker covers every turn
    and both leads and is cut at the pin centre line. With leads="up" the coil is the mirror image about its
    centre.
    """
    turns = check_spiral(d_um, w_um, s_um, turns)
    if leads not in ("up", "down"):
        raise ValueError(f"coil leads {leads!r} must be \"up\" or \"down\"")
    apothems = spiral_apothems(d_um, w_um, s_um, turns)
    half = w_um / 2
    bottom = yc - apothems[0]
    lead_end = bottom - half - lead_length_um
    pin_centre = lead_end + 1.0
    lead_inner, lead_outer = s_um / 2, s_um / 2 + w_um

    shapes = {
        "rings": [(octagon(apothem + half, xc, yc), octagon(apothem - half, xc, yc)) for apothem in apothems],
        "cuts": [(xc - lead_inner, bottom - half, xc + lead_inner, bottom + half)],
        "bridges": [],
        "crossunders": [],
        "vias": [],
        "leads": [(xc - lead_outer, lead_end, xc - lead_inner, bottom + half),
                  (xc + lead_inner, lead_end, xc + lead_outer, bottom + half)],
        "pins": [(xc - lead_outer, pin_centre - 1.0, xc - lead_inner, pin_centre + 1.0),
                 (xc + lead_inner, pin_centre - 1.0, xc + lead_outer, pin_centre + 1.0)],
        "marker": (octagon(apothems[0] + half + margin_um, xc, yc), octagon(d_um / 2 - margin_um, xc, yc),
                   (xc - lead_outer - margin_um, pin_centre, xc + lead_outer + margin_um, yc - d_um / 2 + margin_um)),
        "text": (xc, yc + apothems[0]),
    }
    for k in range(turns - 1):
        crossing = crossing_shapes(apothems[k], apothems[k + 1], w_um, s_um, xc, yc, top=k % 2 == 0)
        shapes["cuts"] += crossing["windows"]
        shapes["bridges"].append(crossing["bridge"])
        shapes["crossunders"].append(crossing["crossunder"])
        shapes["vias"] += crossing["vias"]
    path = spiral_centre_line(d_um, w_um, s_um, turns, xc, yc, lead_end)
    if leads == "down":
        return shapes, path

    def mirror(points):
        return [(x, 2 * yc - y) for x, y in points]

    def mirror_box(box):
        x1, y1, x2, y2 = box
        return (x1, 2 * yc - y2, x2, 2 * yc - y1)

    up = {
        "rings": [(mirror(outer), mirror(inner)) for outer, inner in shapes["rings"]],
        "bridges": [mirror(points) for points in shapes["bridges"]],
        "crossunders": [mirror(points) for points in shapes["crossunders"]],
        "marker": (mirror(shapes["marker"][0]), mirror(shapes["marker"][1]), mirror_box(shapes["marker"][2])),
        "text": (xc, 2 * yc - shapes["text"][1]),
    }
    for name in ("cuts", "vias", "leads", "pins"):
        up[name] = [mirror_box(box) for box in shapes[name]]
    return up, mirror(path)
