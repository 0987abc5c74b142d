# generator of the small coil layouts of tests/test_extract.py, drawn with layout/coil_draw.py
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))
import coil_draw  # noqa: E402


def label(cell, layer, name, x, y):
    layout = cell.layout()
    coil_draw.insert(cell, (layer[0], 0), coil_draw.box_region(layout, x - 0.5, y - 0.5, x + 0.5, y + 0.5))
    coil_draw.text(cell, layer, name, x, y)


def write_coils(path, pair=True, marker_text=True, label_m=True, inner_d=60, inner_y=0.0):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("coils")
    pins, _ = coil_draw.draw_coil(cell, 100 if pair else 60, 5, 0, 0, leads="down")
    for (x1, y1, x2, y2), name in zip(pins, ("a_p", "a_m")):
        if name == "a_m" and not label_m:
            continue
        label(cell, coil_draw.TOPMETAL2_LABEL, name, (x1 + x2) / 2, (y1 + y2) / 2)
    schematic = [".subckt coils a_p a_m" + (" b_p b_m" if pair else ""),
                 f"XLA a_p a_m sub inductor w=5e-6 s=2.1e-6 d={100 if pair else 60}e-6 nr_r=1"]
    if pair:
        inner, _ = coil_draw.draw_coil(cell, inner_d, 5, 0, inner_y, leads="up", lead_length_um=2.0)
        for pin, name in zip(inner, ("b_p", "b_m")):
            x, y = coil_draw.lead_to_metal5(cell, pin, +1, 25.0)
            label(cell, coil_draw.METAL5_LABEL, name, x, y - 1.0)
        schematic.append(f"XLB b_p b_m sub inductor w=5e-6 s=2.1e-6 d={inner_d}e-6 nr_r=1")
    if not marker_text:
        cell.shapes(layout.layer(*coil_draw.TEXT)).clear()
    layout.write(str(path))
    netlist = Path(path).with_suffix(".spice")
    netlist.write_text("\n".join(schematic + [".ends", ""]))
    return netlist


def write_lone_coil(path, d_um, w_um, s_um, turns):
    """One kit-style coil from p to gnd, with a substrate tie at the end of its gnd lead, and its schematic."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("coil")
    pins, _ = coil_draw.draw_spiral(cell, d_um, w_um, s_um, turns, 0, 0, lead_length_um=3.0, leads="down")
    for (x1, y1, x2, y2), name in zip(pins, ("p", "gnd")):
        label(cell, coil_draw.TOPMETAL2_LABEL, name, (x1 + x2) / 2, (y1 + y2) / 2)
    x1, y1, _, _ = pins[1]
    coil_draw.substrate_tie(cell, x1, y1 - coil_draw.TIE_UM)
    layout.write(str(path))
    netlist = Path(path).with_suffix(".spice")
    netlist.write_text("\n".join([".subckt coil p gnd",
                                  f"XL p gnd gnd inductor w={w_um}e-6 s={s_um}e-6 d={d_um}e-6 nr_r={turns}",
                                  ".ends", ""]))
    return layout, cell, netlist
