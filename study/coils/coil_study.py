# klayout -zz -r study/coils/coil_study.py -rd out=build/study/coils
# the attempts of the coupled-coil study, one GDS and one SPICE schematic each
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "layout"))
import coil_draw  # noqa: E402

os.makedirs(out, exist_ok=True)


def new(name):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def kit_coil(layout, top, d, w, x, y, turns=1, name="inductor2"):
    cell = layout.create_cell(name, "SG13_dev", {"w": f"{w}u", "s": "2.1u", "d": f"{d}u", "nr_r": turns})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    return cell


def label(top, layer, name, x, y):
    # a small pad of the label's metal in the top cell, because labels must sit on top-cell shapes
    metal = (layer[0], 0)
    coil_draw.insert(top, metal, coil_draw.box_region(top.layout(), x - 0.5, y - 0.5, x + 0.5, y + 0.5))
    coil_draw.text(top, layer, name, x, y)


def octagon_centre(cell, d, w):
    tm2 = db.Region(cell.begin_shapes_rec(cell.layout().layer(134, 0))).bbox().to_dtype(cell.layout().dbu)
    return tm2.top - d / 2 - w


def write(layout, top, spice):
    layout.write(os.path.join(out, f"{top.name}.gds"))
    with open(os.path.join(out, f"{top.name}.spice"), "w") as handle:
        handle.write(spice)


# attempt 1: kit inductor2 cells side by side
layout, top = new("coil_a1")
kit_coil(layout, top, 100, 5, 0, 0)
kit_coil(layout, top, 60, 5, 200, 0)
for name, x in (("l1_p", -3.55), ("l1_m", 3.55), ("l2_p", 196.45), ("l2_m", 203.55)):
    label(top, coil_draw.TOPMETAL2_LABEL, name, x, 0)
write(layout, top, """* attempt 1 of the coupled-coil study: kit inductor2 cells side by side
.subckt coil_a1 l1_p l1_m l2_p l2_m
XL1 l1_p l1_m sub inductor w=5e-6 s=2.1e-6 d=100e-6 nr_r=1
XL2 l2_p l2_m sub inductor w=5e-6 s=2.1e-6 d=60e-6 nr_r=1
.ends
""")

# attempt 2: one kit inductor3, its two halves as the windings
layout, top = new("coil_a2")
cell = kit_coil(layout, top, 100, 5, 0, 0, turns=2, name="inductor3")
pins = db.Region(cell.begin_shapes_rec(layout.layer(27, 2)))
texts = {t.string: t for t in db.Texts(cell.begin_shapes_rec(layout.layer(27, 25))).each()}
for kit_name, port in (("LA", "la"), ("LB", "lb"), ("LC", "lc")):
    if kit_name in texts:
        t = texts[kit_name]
        label(top, coil_draw.TOPMETAL2_LABEL if kit_name == "LC" else (126, 25), port, t.x * layout.dbu, t.y * layout.dbu)
write(layout, top, """* attempt 2 of the coupled-coil study: one kit inductor3
.subckt coil_a2 la lc lb
XL1 la lc lb sub inductor3 w=5e-6 s=2.1e-6 d=100e-6 nr_r=2
.ends
""")

# attempt 3: kit inductor2 cells placed concentric
layout, top = new("coil_a3")
outer = kit_coil(layout, top, 100, 5, 0, 0)
inner_cell = layout.create_cell("inductor2", "SG13_dev", {"w": "5u", "s": "2.1u", "d": "60u", "nr_r": 1})
shift = octagon_centre(outer, 100, 5) - octagon_centre(inner_cell, 60, 5)
top.insert(db.DCellInstArray(inner_cell.cell_index(), db.DTrans(db.DVector(0, shift))))
for name, x, y in (("l1_p", -3.55, 0), ("l1_m", 3.55, 0), ("l2_p", -3.55, shift), ("l2_m", 3.55, shift)):
    label(top, coil_draw.TOPMETAL2_LABEL, name, x, y)
write(layout, top, """* attempt 3 of the coupled-coil study: kit inductor2 cells placed concentric
.subckt coil_a3 l1_p l1_m l2_p l2_m
XL1 l1_p l1_m sub inductor w=5e-6 s=2.1e-6 d=100e-6 nr_r=1
XL2 l2_p l2_m sub inductor w=5e-6 s=2.1e-6 d=60e-6 nr_r=1
.ends
""")

# attempt 4: kit-style coils drawn by the project, concentric, each marker following its own track
layout, top = new("coil_a4")
outer_pins, _ = coil_draw.draw_coil(top, 100, 5, 0, 0, leads="down")
inner_pins, _ = coil_draw.draw_coil(top, 40, 5, 0, 0, leads="up", lead_length_um=4.0)
for (x1, y1, x2, y2), name in zip(outer_pins, ("l1_p", "l1_m")):
    label(top, coil_draw.TOPMETAL2_LABEL, name, (x1 + x2) / 2, (y1 + y2) / 2)
for pin, name in zip(inner_pins, ("l2_p", "l2_m")):
    x, y = coil_draw.lead_to_metal5(top, pin, +1, 35.0)
    label(top, coil_draw.METAL5_LABEL, name, x, y - 1.0)
write(layout, top, """* attempt 4 of the coupled-coil study: project-drawn concentric coils with own markers
.subckt coil_a4 l1_p l1_m l2_p l2_m
XL1 l1_p l1_m sub inductor w=5e-6 s=2.1e-6 d=100e-6 nr_r=1
XL2 l2_p l2_m sub inductor w=5e-6 s=2.1e-6 d=40e-6 nr_r=1
.ends
""")
