# geometry of single-turn octagonal coils in the kit inductor2 style, shared by the layout scripts and the
# coupling estimate; plain Python, so that klayout and the sizer can both import it
import math

TAN_22_5 = math.tan(math.pi / 8)
LEAD_GAP_UM = 2.1
# lna_tin: lead lengths and marker margin, shared by its layout and its coupling estimate
TIN_LB_LEAD_UM = 3.0
TIN_LE_LEAD_UM = 2.0
TIN_MARGIN_UM = 0.5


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
