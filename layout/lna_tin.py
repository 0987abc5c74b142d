# klayout -zz -r layout/lna_tin.py -rd sizes=design/lna.sizes.toml -rd gds=build/gds/lna_tin.gds
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import coil_draw  # noqa: E402
import coils  # noqa: E402
import inputs  # noqa: E402
from aalna import AalnaError  # noqa: E402


def label(cell, layer, name, x, y):
    metal = (layer[0], 0)
    coil_draw.insert(cell, metal, coil_draw.box_region(cell.layout(), x - 0.5, y - 0.5, x + 0.5, y + 0.5))
    coil_draw.text(cell, layer, name, x, y)


def le_centre(size):
    """Centre of Le: inside Lb at its offset, or beside Lb at its gap from Lb's outer edge."""
    if size["placement"] == "inside":
        return 0.0, size["le_offset_um"]
    lb_outer = coils.spiral_apothems(size["lb_d_um"], size["lb_w_um"], size["lb_s_um"], size["lb_turns"])[0] + \
        size["lb_w_um"] / 2
    return coils.snap(lb_outer + size["le_gap_um"] + size["le_d_um"] / 2 + size["le_w_um"]), 0.0


def draw(size):
    """lna_tin in a new layout from its checked sizes; aalna views draws it too, for the lead inductance."""
    # inside Lb, only leads that go up leave room for the Metal5 exit under Lb
    if size["placement"] == "inside" and size["le_leads"] != "up":
        raise AalnaError(f"[lna_tin] le_leads = {size['le_leads']!r} cannot be drawn; only \"up\" leaves room for "
                         "the Metal5 exit")
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("lna_tin")

    # Lb, the primary in the base path; leads down to the input and the base
    lb_pins, _ = coil_draw.draw_spiral(top, size["lb_d_um"], size["lb_w_um"], size["lb_s_um"], size["lb_turns"], 0, 0,
                                       coils.TIN_LB_LEAD_UM, "down", coils.TIN_MARGIN_UM)
    for (x1, y1, x2, y2), name in zip(lb_pins, ("in", "base")):
        label(top, coil_draw.TOPMETAL2_LABEL, name, (x1 + x2) / 2, (y1 + y2) / 2)

    # Le, the degeneration; the lead on the emitter side sets the sign of the coupling
    names = ("emit", "gnd") if size["le_emit_lead"] == "left" else ("gnd", "emit")
    le_x, le_y = le_centre(size)
    if size["placement"] == "inside":
        le_pins, _ = coil_draw.draw_coil(top, size["le_d_um"], size["le_w_um"], le_x, le_y, coils.LEAD_GAP_UM,
                                          coils.TIN_LE_LEAD_UM, size["le_leads"], coils.TIN_MARGIN_UM)
        reach = coils.spiral_apothems(size["lb_d_um"], size["lb_w_um"], size["lb_s_um"], size["lb_turns"])[0] + \
            size["lb_w_um"] / 2 + 8.0 - le_pins[0][3]
        for pin, name in zip(le_pins, names):
            x, y = coil_draw.lead_to_metal5(top, pin, +1, reach)
            label(top, coil_draw.METAL5_LABEL, name, x, y - 1.0)
            if name == "gnd":
                coil_draw.substrate_tie(top, x - coil_draw.TIE_UM / 2, y - 1.0)
    else:
        le_pins, _ = coil_draw.draw_coil(top, size["le_d_um"], size["le_w_um"], le_x, le_y, coils.LEAD_GAP_UM,
                                          coils.TIN_LB_LEAD_UM, size["le_leads"], coils.TIN_MARGIN_UM)
        for (x1, y1, x2, y2), name in zip(le_pins, names):
            label(top, coil_draw.TOPMETAL2_LABEL, name, (x1 + x2) / 2, (y1 + y2) / 2)

        # substrate tie on gnd, beyond the end of Le's gnd lead and flush with its inner edge
        x1, y1, x2, y2 = le_pins[names.index("gnd")]
        other = le_pins[1 - names.index("gnd")]
        tie_x = x2 - coil_draw.TIE_UM if other[0] > x1 else x1
        tie_y = y1 - coil_draw.TIE_UM if size["le_leads"] == "down" else y2
        coil_draw.substrate_tie(top, tie_x, tie_y)
    return layout, top


if __name__ == "__main__":
    size = inputs.read(sizes, "tin")  # noqa: F821
    try:
        layout, _ = draw(size)
    except (AalnaError, ValueError) as error:
        inputs.stop(f"{sizes}: {error}")  # noqa: F821
    layout.write(gds)  # noqa: F821
