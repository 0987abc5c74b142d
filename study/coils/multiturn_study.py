# klayout -zz -r study/coils/multiturn_study.py -rd out=build/study/multiturn
# multi-turn kit-style coils, each as a cell of its own, one GDS and one SPICE schematic each
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "layout"))
import coil_draw  # noqa: E402

# cell, d, w, s, turns, leads
COILS = [
    ("coil_t2", 60.0, 5.0, 2.1, 2, "down"),
    ("coil_t3", 85.0, 5.0, 2.1, 3, "down"),
    ("coil_t3_up", 100.0, 5.0, 2.1, 3, "up"),
]

os.makedirs(out, exist_ok=True)  # noqa: F821

for name, d, w, s, turns, leads in COILS:
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(name)
    pins, _ = coil_draw.draw_spiral(top, d, w, s, turns, 0, 0, leads=leads)

    # a small pad of the label's metal under each label, because labels must sit on top-cell shapes
    for (x1, y1, x2, y2), port in zip(pins, ("p", "m")):
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        coil_draw.insert(top, coil_draw.TOPMETAL2, coil_draw.box_region(layout, x - 0.5, y - 0.5, x + 0.5, y + 0.5))
        coil_draw.text(top, coil_draw.TOPMETAL2_LABEL, port, x, y)
    layout.write(os.path.join(out, f"{name}.gds"))  # noqa: F821

    with open(os.path.join(out, f"{name}.spice"), "w") as handle:  # noqa: F821
        handle.write(f"* written by study/coils/multiturn_study.py: {turns}-turn coil, leads {leads}\n"
                     f".subckt {name} p m\n"
                     f"XL1 p m sub inductor w={w:g}e-6 s={s:g}e-6 d={d:g}e-6 nr_r={turns}\n"
                     ".ends\n")
