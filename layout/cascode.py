import klayout.db as db

import inputs

GRID_UM = 0.005
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 6: (126, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
METAL1_PIN = (8, 2)


def snap(value):
    return round(value / GRID_UM) * GRID_UM


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer))

    def box(self, layer, x1, y1, x2, y2):
        # every edge on the 5 nm drawing grid
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        self.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, metal, text, x, y):
        self.shapes(LABEL[metal]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def via_row(self, level, x1, x2, yc, pitch=0.44):
        # a row of 0.19 um cuts (Via1..Via4) centred on yc between x1 and x2
        count = int((x2 - x1 - 0.19) // pitch) + 1
        start = snap((x1 + x2) / 2 - (count - 1) * pitch / 2)
        for i in range(count):
            xc = start + i * pitch
            self.box(VIA[level], xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)

    def via_stack(self, bottom, top_metal, xc, yc, side=1.0):
        # square pad on every metal from bottom to top_metal with 2x2 cuts between them
        half = side / 2
        for metal in range(bottom, top_metal + 1):
            self.box(METAL[metal], xc - half, yc - half, xc + half, yc + half)
        for level in range(bottom, top_metal):
            for dx in (-0.205, 0.205):
                for dy in (-0.205, 0.205):
                    self.box(VIA[level], xc + dx - 0.095, yc + dy - 0.095, xc + dx + 0.095, yc + dy + 0.095)

    def pcell(self, name, params):
        return inputs.pcell(self.layout, name, params)

    def place(self, cell, x, y, rotation=0):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, db.DVector(x, y))))

    def pins(self, cell, dx, dy):
        # base, collector and emitter straps of an npn13G2 PCell, moved to its placement
        metal1 = sorted(db.Region(cell.begin_shapes_rec(self.layout.layer(*METAL1_PIN))).each(),
                        key=lambda polygon: polygon.bbox().bottom)
        metal2 = list(db.Region(cell.begin_shapes_rec(self.layout.layer(*METAL[2]))).merged().each())
        shift = db.DVector(dx, dy)

        def to_um(polygon):
            return polygon.bbox().to_dtype(self.layout.dbu).moved(shift)

        return {"B": to_um(metal1[0]), "C": to_um(metal1[-1]), "E": to_um(metal2[0])}


def draw(size, name):
    """A cascode core drawn into a new layout as cell `name`, from the checked sizes of its table."""
    canvas = Canvas(name)
    layout = canvas.layout
    top = canvas.top
    box = canvas.box

    # Q1, the input device, as a row of PCells inside one guard ring
    q1_cell = canvas.pcell("npn13G2", {"Nx": size["q1_nx"]})
    frame = q1_cell.dbbox()
    q1_pitch = frame.width() + 0.4
    q1_pins = []
    for i in range(size["q1_instances"]):
        canvas.place(q1_cell, i * q1_pitch, 0)
        q1_pins.append(canvas.pins(q1_cell, i * q1_pitch, 0))
    group = db.DBox(frame.left, frame.bottom, frame.right + (size["q1_instances"] - 1) * q1_pitch, frame.top)
    xc = (q1_pins[0]["B"].left + q1_pins[-1]["B"].right) / 2
    band_x = [(pin["B"].left + pin["B"].right) / 2 for pin in q1_pins]

    # guard ring on gnd
    ring_gap = 0.5
    ring_width = 0.62
    inner = group.enlarged(ring_gap, ring_gap)
    outer = inner.enlarged(ring_width, ring_width)
    ring = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
    canvas.shapes(ACTIV).insert(ring)
    canvas.shapes(METAL[1]).insert(ring)
    canvas.shapes(PSD).insert(ring.sized(30))

    # one row of contacts along the middle of each side of the ring
    mid_ring = ring_width / 2
    for x1, y1, x2, y2 in (
        (outer.left, outer.bottom + mid_ring, outer.right, outer.bottom + mid_ring),
        (outer.left, outer.top - mid_ring, outer.right, outer.top - mid_ring),
    ):
        count = int((x2 - x1 - 0.5) // 0.36) + 1
        for i in range(count):
            x = x1 + 0.25 + 0.08 + i * 0.36
            box(CONT, x - 0.08, y1 - 0.08, x + 0.08, y1 + 0.08)
    for x in (outer.left + mid_ring, outer.right - mid_ring):
        y_low = outer.bottom + ring_width + 0.25
        count = int((outer.top - ring_width - 0.25 - y_low - 0.16) // 0.36) + 1
        for i in range(count):
            y = y_low + 0.08 + i * 0.36
            box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    # base, collector and emitter buses of Q1 across its devices
    b1 = db.DBox(q1_pins[0]["B"].left, q1_pins[0]["B"].bottom, q1_pins[-1]["B"].right, q1_pins[0]["B"].top)
    c1 = db.DBox(q1_pins[0]["C"].left, q1_pins[0]["C"].bottom, q1_pins[-1]["C"].right, q1_pins[0]["C"].top)
    e1 = db.DBox(q1_pins[0]["E"].left, q1_pins[0]["E"].bottom, q1_pins[-1]["E"].right, q1_pins[0]["E"].top)
    box(METAL[1], b1.left, b1.bottom, b1.right, b1.top)
    box(METAL[1], c1.left, c1.bottom, c1.right, c1.top)
    box(METAL[2], e1.left, e1.bottom, e1.right, e1.top)

    # Q2, a row of devices above Q1, centred on it, sharing emitter, base and collector buses
    q2_cell = canvas.pcell("npn13G2", {"Nx": size["q2_nx"]})
    frame2 = q2_cell.dbbox()
    q2_pitch = frame2.width() + 0.4
    strip2 = canvas.pins(q2_cell, 0, 0)["B"]
    q2_y = outer.top + 0.5 - frame2.bottom
    q2_count = size["q2_instances"]
    q2_left = xc - (strip2.left + strip2.right) / 2 - q2_pitch * (q2_count - 1) / 2
    q2_pins = []
    for i in range(q2_count):
        x = q2_left + i * q2_pitch
        canvas.place(q2_cell, x, q2_y)
        q2_pins.append(canvas.pins(q2_cell, x, q2_y))

    # emitter bus of Q2 on Metal2 meets the collector of Q1 through one band per Q1 device (net mid)
    e_left, e_right = q2_pins[0]["E"].left, q2_pins[-1]["E"].right
    box(METAL[2], e_left, q2_pins[0]["E"].bottom, e_right, q2_pins[0]["E"].top)
    canvas.via_row(1, c1.left + 0.1, c1.right - 0.1, c1.center().y)
    box(METAL[2], c1.left, c1.center().y - 0.1, c1.right, c1.center().y + 0.1)
    for x in band_x:
        box(METAL[2], x - 1.5, c1.center().y - 0.1, x + 1.5, q2_pins[0]["E"].bottom + 0.1)

    # collector bus of Q2 on Metal1 (net out)
    c2 = q2_pins[0]["C"]
    box(METAL[1], q2_pins[0]["C"].left, c2.bottom, q2_pins[-1]["C"].right, c2.top)
    canvas.label(1, "out", xc, c2.center().y)

    # base bus of Q2 on Metal3 through vias that keep clear of the mid band (net vcas)
    b2 = q2_pins[0]["B"]
    for pin in q2_pins:
        b = pin["B"]
        pieces = [(b.left + 0.1, b.right - 0.1)]
        for x in band_x:
            split = []
            for p1, p2 in pieces:
                if p1 < x + 1.5 and p2 > x - 1.5:
                    split += [(p1, x - 2.0), (x + 2.0, p2)]
                else:
                    split.append((p1, p2))
            pieces = [(p1, p2) for p1, p2 in split if p2 - p1 >= 0.4]
        for p1, p2 in pieces:
            # the Metal2 piece ends at p1 and p2, so the cuts stay 0.05 um inside them for the endcap rule
            canvas.via_row(1, p1 + 0.05, p2 - 0.05, b.center().y)
            canvas.via_row(2, p1 + 0.05, p2 - 0.05, b.center().y)
            box(METAL[2], p1, b.center().y - 0.1, p2, b.center().y + 0.1)

    # cascode base decoupling right of the ring and under the Q2 row, top plate on vcas, bottom plate on gnd
    cap_w, cap_l = size["ccas_w_um"], size["ccas_l_um"]
    cap_x = outer.right + 2.1
    cap_top = outer.top - 1.5
    canvas.place(canvas.pcell("cmim", {"w": f"{cap_w}u", "l": f"{cap_l}u"}), cap_x, cap_top - cap_l)

    # vcas: a Metal3 plate from the Q2 base vias down to a Metal5 strip above the cap, TopVia1 row up to TopMetal1
    plate_left = q2_pins[0]["B"].left
    plate_right = max(q2_pins[-1]["B"].right, cap_x + cap_w)
    strip_bottom = cap_top + 0.6 + 0.8
    strip_top = strip_bottom + 1.4
    box(METAL[3], plate_left, strip_bottom, plate_right, b2.center().y + 0.35)
    box(METAL[4], cap_x, strip_bottom, cap_x + cap_w, strip_top)
    box(METAL[5], cap_x, strip_bottom, cap_x + cap_w, strip_top)
    canvas.label(3, "vcas", xc, b2.center().y - 0.2)
    for level in (3, 4):
        for row in (strip_bottom + 0.35, strip_top - 0.35):
            canvas.via_row(level, cap_x + 0.3, cap_x + cap_w - 0.3, row, pitch=0.5)
    count = int((cap_w - 2.0 - 0.42) // 0.84) + 1
    for i in range(count):
        x = cap_x + 1.0 + i * 0.84
        box(VIA[5], x, strip_bottom + 0.49, x + 0.42, strip_bottom + 0.91)
    box(METAL[6], cap_x + 0.53, cap_top - 2.0, cap_x + cap_w - 0.53, strip_top + 0.1)

    # gnd: ring, a wide Metal1 pad on its right side, and via stacks up to the bottom plate
    pad_right = cap_x + 0.4
    box(METAL[1], outer.right - ring_width, outer.bottom, pad_right, outer.top)
    column_x = pad_right - 0.6
    column_top = cap_top
    for metal in range(2, 6):
        box(METAL[metal], column_x - 0.5, outer.bottom + 0.1, column_x + 0.5, column_top)
    for y in [outer.bottom + 0.7 + 1.2 * i for i in range(int((column_top - outer.bottom - 1.3) // 1.2) + 1)]:
        canvas.via_stack(1, 5, column_x, y)
    canvas.label(1, "gnd", (outer.right + pad_right) / 2, 0)

    # emitter of Q1 out to the left on Metal2 (net emit)
    box(METAL[2], outer.left - 2.5, e1.bottom, e1.left + 0.2, e1.top)
    canvas.label(2, "emit", outer.left - 1.5, e1.center().y)

    # base of Q1 down on Metal2 past the ring (net in)
    canvas.via_row(1, b1.left + 0.1, b1.right - 0.1, b1.center().y)
    box(METAL[2], b1.left, b1.center().y - 0.1, b1.right, b1.center().y + 0.1)
    feed_bottom = outer.bottom - 3.0
    box(METAL[2], xc - 1.5, feed_bottom, xc + 1.5, b1.center().y + 0.1)
    canvas.label(2, "in", xc, outer.bottom - 1.0)

    # base feed resistor below, top contact on in, bottom contact is the vbias port
    rb_w, rb_l = size["rb_w_um"], size["rb_l_um"]
    rb_y = feed_bottom - 0.2 - (rb_l + 0.43)
    canvas.place(canvas.pcell("rppd", {"w": f"{rb_w}u", "l": f"{rb_l}u", "b": 0}), xc - rb_w / 2, rb_y)
    top_pin_y = rb_y + rb_l + 0.28
    box(METAL[2], xc - 0.4, top_pin_y - 0.15, xc + 0.4, feed_bottom + 0.2)
    box(VIA[1], xc - 0.095, top_pin_y - 0.095, xc + 0.095, top_pin_y + 0.095)
    box(METAL[1], xc - 0.23, rb_y - 1.5, xc + 0.23, rb_y - 0.13)
    canvas.label(1, "vbias", xc, rb_y - 1.2)

    return layout, top
