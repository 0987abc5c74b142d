import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

from aalna import AalnaError
from aalna import kit
from aalna import passives
from aalna.kit import CROSSING_S, CROSSING_W, METALS, SIDEWALL, STACK, TRACK_PER_APOTHEM, VIAS

SIDEWALL_REACH_UM = 3.0
# facing edges of two coils further apart than this are taken as uncoupled; the widest gap of the drawn
# pairs is 15 um
WINDING_REACH_UM = 20.0
# overlap capacitance between an upper and a lower metal, aF/um2
OVERLAP = {
    ("Metal2", "Metal1"): 67.225, ("Metal3", "Metal1"): 23.122, ("Metal3", "Metal2"): 67.225,
    ("Metal4", "Metal1"): 13.962, ("Metal4", "Metal2"): 23.122, ("Metal4", "Metal3"): 67.225,
    ("Metal5", "Metal1"): 10.000, ("Metal5", "Metal2"): 13.962, ("Metal5", "Metal3"): 23.122,
    ("Metal5", "Metal4"): 67.225, ("TopMetal1", "Metal1"): 7.304, ("TopMetal1", "Metal2"): 9.214,
    ("TopMetal1", "Metal3"): 12.475, ("TopMetal1", "Metal4"): 19.309, ("TopMetal1", "Metal5"): 42.708,
    ("TopMetal2", "Metal1"): 3.716, ("TopMetal2", "Metal2"): 4.154, ("TopMetal2", "Metal3"): 4.708,
    ("TopMetal2", "Metal4"): 5.434, ("TopMetal2", "Metal5"): 6.425, ("TopMetal2", "TopMetal1"): 12.965,
}
IND, IND_PIN, DEVICE_TEXT = (27, 0), (27, 2), (63, 0)
MIM, VMIM = (36, 0), (129, 0)
ACTIV, PSD = (1, 0), (14, 0)
GATPOLY, SALBLOCK, POLYRES = (5, 0), (28, 0), (128, 0)
# the Metal5 plate of a cap_cmim stands this far outside its MIM
PLATE_UM = 0.6



def coil_turn_runs_um(d_um, w_um, s_um, turns):
    """Centre-line length of every turn, and the run along which neighbouring turns face each other."""
    turns = int(turns)
    track = TRACK_PER_APOTHEM * (turns * (d_um + w_um) / 2 + (w_um + s_um) * turns * (turns - 1) / 2)
    facing = (turns - 1) * (TRACK_PER_APOTHEM * ((d_um + w_um) / 2 + (w_um + s_um) * (turns - 1) / 2)
                            - 2 * (CROSSING_S * s_um + CROSSING_W * w_um))
    return track, facing


def coil_capacitance_f(d_um, w_um, s_um, turns):
    """Capacitance of a coil's own TopMetal2 track (F): to the substrate, and between its two ends.

    The substrate term is the area and fringe of every turn less the slot that the leads leave by. Neighbouring
    turns face each other across s with the sidewall figure, and with the voltage falling evenly along the
    track each pair sees 1/turns of the coil's voltage, so their share between the ends is 1/turns^2.
    """
    metal = METALS["TopMetal2"]
    side, offset = SIDEWALL["TopMetal2"]
    track, facing = coil_turn_runs_um(d_um, w_um, s_um, turns)
    per_um = w_um * metal["area"] + 2 * metal["fringe"]
    substrate = (track - s_um) * per_um + 2 * w_um * metal["fringe"]
    ends = side * facing / (s_um + offset) / int(turns) ** 2
    return substrate * 1e-18, ends * 1e-18


def squares(polygon):
    # a rectangle of L by W gives L/W + W/L + 2 from (P/2)^2 / A; the extra terms are dropped
    area, half = polygon.area(), polygon.perimeter() / 2
    return max(half * half / area - 2.0, 0.0) if area else 0.0


def read_schematic(path, cell=None):
    """Inductors, cap_cmim and rppd of a SPICE subcircuit: instance name, pins and parameters.

    With cell, only that subcircuit of a hierarchical netlist is read; otherwise the first.
    """
    devices, caps, resistors, ports = {}, {}, {}, []
    inside = done = False
    for line in kit.input_file(path, "schematic netlist").read_text().splitlines():
        words = line.split()
        if not words or done:
            continue
        if words[0].lower() == ".subckt":
            inside = cell is None or (len(words) > 1 and words[1] == cell)
            if inside:
                ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            done = inside
            inside = False
            continue
        if not inside:
            continue
        if words[0][0] in "xX" and len(words) >= 5 and words[4].lower() == "inductor":
            parameters = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            devices[words[0]] = {"pins": words[1:4], "parameters": parameters}
        elif words[0][0] in "xX" and len(words) >= 4 and words[3].lower() == "cap_cmim":
            parameters = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            caps[words[0]] = {"pins": words[1:3], "parameters": parameters}
        elif words[0][0] in "xX" and len(words) >= 5 and words[4].lower() == "rppd":
            parameters = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            resistors[words[0]] = {"pins": words[1:4], "parameters": parameters}
    if not ports:
        raise AalnaError(f"{path}: no .subckt line" + (f" for {cell}" if cell else ""))
    return ports, devices, caps, resistors


def open_cell(gds, cell_name, drop=()):
    """The cell of a GDS file; with drop, the instances of those cells are taken out of it."""
    kit.input_file(gds, "GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise AalnaError(f"{gds}: cannot read ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise AalnaError(f"{gds}: no cell {cell_name}")
    for name in drop:
        instances = [instance for instance in cell.each_inst() if instance.cell.name == name]
        if not instances:
            raise AalnaError(f"{gds}: {cell_name} holds no instance of {name} to leave out")
        for instance in instances:
            instance.delete()
    return layout, cell


def connect_stack(layout, cell, core_marker=None):
    """Nets of every metal, cut and label; with core_marker, top metal inside it is coil core, not wire."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    wires = {name: l2n.make_polygon_layer(layout.layer(*METALS[name]["layer"]), name) for name in STACK}
    cuts = {name: l2n.make_polygon_layer(layout.layer(*layer), name) for name, layer, _ in VIAS}
    labels = {name: l2n.make_text_layer(layout.layer(*METALS[name]["label"]), name + "_label") for name in STACK}
    if core_marker is not None:
        marker_layer = l2n.make_polygon_layer(layout.layer(*core_marker), "ind")
        for name in ("TopMetal1", "TopMetal2"):
            wires[name] = wires[name] - marker_layer
            l2n.register(wires[name], name + "_wire")
    for index, (cut, _, _) in enumerate(VIAS):
        l2n.connect(wires[STACK[index]], cuts[cut])
        l2n.connect(cuts[cut], wires[STACK[index + 1]])
    for name in STACK:
        l2n.connect(wires[name])
        l2n.connect(wires[name], labels[name])
    l2n.extract_netlist()
    return l2n, wires, cuts


def find_coils(layout, cell, source):
    """Wire nets and coils of a cell, one coil for each IND marker with its inductor2 text and two pins."""
    um = layout.dbu

    def shapes(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    markers = shapes(IND)
    if markers.is_empty():
        raise AalnaError(f"{source}: {cell.name} has no IND marker, so it holds no coil")

    # wires: every metal, less the coil core that lies inside a marker on the top metals
    l2n, wires, cuts = connect_stack(layout, cell, IND)

    def net_at(point_um):
        for name in ("TopMetal2", "TopMetal1", "Metal5"):
            net = l2n.probe_net(wires[name], db.DPoint(*point_um))
            if net is not None:
                return net, name
        return None, None

    # devices: one per marker, terminals where its pins leave the marker
    pins = shapes(IND_PIN)
    texts = db.Texts(cell.begin_shapes_rec(layout.layer(*DEVICE_TEXT)))
    top_metal = shapes(METALS["TopMetal2"]["layer"])
    core_tm2 = top_metal & markers
    found = []
    for marker in markers.each():
        marker_region = db.Region(marker)
        if not any(marker_region.interacting(db.Region(t.bbox().enlarged(1, 1))).count() for t in texts.each()
                   if t.string.startswith("inductor2")):
            raise AalnaError(f"{source}: IND marker at {marker.bbox().to_dtype(um)} carries no inductor2 text")
        marker_pins = [p for p in pins.each() if db.Region(p).interacting(db.Region(marker).edges()).count()]
        if len(marker_pins) != 2:
            raise AalnaError(f"{source}: IND marker at {marker.bbox().to_dtype(um)} has {len(marker_pins)} pins, not 2")
        terminals, starts = [], []
        for pin in sorted(marker_pins, key=lambda p: (p.bbox().center().x, p.bbox().center().y)):
            outside = db.Region(pin) - marker_region
            if outside.is_empty():
                raise AalnaError(f"{source}: a pin at {pin.bbox().to_dtype(um)} does not leave its marker")
            point = outside.bbox().center().to_dtype(um)
            net, metal = net_at((point.x, point.y))
            if net is None:
                raise AalnaError(f"{source}: no wire at the pin {pin.bbox().to_dtype(um)}")
            terminals.append(net)
            starts.append((metal, point))
        core = core_tm2 & marker_region
        box = core.bbox()
        left_edge = [e for e in core.edges().each() if e.x1 == box.left and e.x2 == box.left]
        y_mid = (left_edge[0].y1 + left_edge[0].y2) / 2 if left_edge else box.center().y
        strip = core & db.Region(db.Box(box.left, int(y_mid) - 500, box.center().x, int(y_mid) + 500))
        # one piece of the strip for each turn, outermost first
        pieces = sorted((piece.bbox() for piece in strip.each()), key=lambda piece: piece.left)
        width = pieces[0].width() * um
        spacing = (pieces[1].left - pieces[0].right) * um if len(pieces) > 1 else None
        turns = core.count()
        diameter = box.width() * um - 2 * turns * width - 2 * (turns - 1) * (spacing or 0.0)
        # edges cut by the marker are no metal sidewall, so the winding capacitance takes the drawn edges only
        found.append({"marker": marker, "terminals": terminals, "starts": starts, "w": width, "d": diameter,
                      "s": spacing,
                      "turns": turns, "core": core, "edges": top_metal.edges() & marker_region,
                      "sides": list(terminals)})
    return l2n, found, wires, cuts


def plates(layout, cell):
    """Region of every cap_cmim with its Metal5 plate, where a lead ends."""
    mim = db.Region(cell.begin_shapes_rec(layout.layer(*MIM))).merged()
    return mim.sized(round(PLATE_UM / layout.dbu))


def ties(layout, cell):
    """Region of every substrate tie (ptap), whose via stack stands exactly over it and carries none of a coil's
    current."""
    def shapes(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    return shapes(ACTIV) & shapes(PSD)


def find_caps(layout, cell, l2n, wires, source):
    """cap_cmim devices: w and l of each MIM box, the top plate's net through Vmim on TopMetal1, the bottom's
    on Metal5."""
    um = layout.dbu
    vmim = db.Region(cell.begin_shapes_rec(layout.layer(*VMIM)))
    found = []
    for mim in db.Region(cell.begin_shapes_rec(layout.layer(*MIM))).merged().each():
        box = mim.bbox().to_dtype(um)
        if not mim.is_box():
            raise AalnaError(f"{source}: MIM at {box} is not a rectangle")
        cuts = vmim & db.Region(mim)
        if cuts.is_empty():
            raise AalnaError(f"{source}: MIM at {box} has no Vmim, so its top plate is open")
        top = l2n.probe_net(wires["TopMetal1"], cuts.bbox().center().to_dtype(um))
        bottom = l2n.probe_net(wires["Metal5"], box.center())
        if top is None or bottom is None:
            raise AalnaError(f"{source}: MIM at {box} has no {'TopMetal1' if top is None else 'Metal5'} plate")
        found.append({"w": box.width(), "l": box.height(), "terminals": [top, bottom], "box": box})
    return found


def find_resistors(layout, cell, l2n, wires, source):
    """rppd devices: the body (PolyRes with pSD and SalBlock) with its w across and l along the current, and the
    nets of the Metal1 over the two GatPoly heads that end it."""
    um = layout.dbu

    def shapes(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    bodies = shapes(POLYRES) & shapes(PSD) & shapes(SALBLOCK)
    heads = shapes(GATPOLY)
    found = []
    for body in bodies.each():
        area = body.bbox().to_dtype(um)
        if not body.is_box():
            raise AalnaError(f"{source}: rppd body at {area} is not a rectangle")
        ends = list(heads.interacting(db.Region(body)).each())
        if len(ends) != 2:
            raise AalnaError(f"{source}: rppd body at {area} has {len(ends)} heads, not 2")
        centres = [end.bbox().center().to_dtype(um) for end in ends]
        along_y = abs(centres[0].y - centres[1].y) > abs(centres[0].x - centres[1].x)
        w, l = (area.width(), area.height()) if along_y else (area.height(), area.width())
        nets = []
        for centre in sorted(centres, key=lambda point: (point.y, point.x) if along_y else (point.x, point.y)):
            net = l2n.probe_net(wires["Metal1"], centre)
            if net is None:
                raise AalnaError(f"{source}: the rppd at {area} has no Metal1 on its head at {centre}")
            nets.append(net)
        found.append({"w": w, "l": l, "terminals": nets, "box": area})
    return found


def name_resistors(resistors, wanted, gds, schematic):
    """Name each rppd after the schematic rppd on the same two nets, in the schematic's pin order."""
    names = {}
    for name, device in wanted.items():
        for index, item in enumerate(resistors):
            nets = [net.name for net in item["terminals"]]
            if set(nets) == set(device["pins"][:2]) and index not in names:
                if nets != device["pins"][:2]:
                    item["terminals"].reverse()
                names[index] = name
                break
    if len(names) != len(resistors) or len(resistors) != len(wanted):
        raise AalnaError(f"{gds}: {len(resistors)} rppd in the layout, {len(wanted)} in {schematic}, {len(names)} "
                         "matched by their nets")
    return names


def name_caps(caps, wanted, gds, schematic):
    """Name each cap after the schematic cap_cmim on the same two nets, top plate first."""
    names = {}
    for name, device in wanted.items():
        for index, item in enumerate(caps):
            nets = [net.name for net in item["terminals"]]
            if set(nets) == set(device["pins"]):
                if nets != device["pins"]:
                    raise AalnaError(f"{gds}: the top plate of {name} at {item['box']} is on {nets[0]}, where "
                                     f"{schematic} puts {device['pins'][0]}")
                names[index] = name
    if len(names) != len(caps) or len(caps) != len(wanted):
        raise AalnaError(f"{gds}: {len(caps)} cap_cmim in the layout, {len(wanted)} in {schematic}, {len(names)} "
                         "matched by their nets")
    return names


def extract(gds, cell_name, schematic, drop=(), absent=()):
    """The coils, caps and rppd of a cell with their nets; drop leaves subcells out, and absent names ports that
    only such subcells carry."""
    layout, cell = open_cell(gds, cell_name, drop)
    l2n, found, wires, cuts = find_coils(layout, cell, gds)

    ports, wanted, wanted_caps, wanted_resistors = read_schematic(schematic, cell_name)
    port_nets = {}
    for net in l2n.netlist().top_circuit().each_net():
        if net.name:
            for name in net.name.split(","):
                port_nets[name] = net
    missing = [port for port in ports if port not in port_nets and port not in absent]
    if missing:
        raise AalnaError(f"{gds}: no label for port {', '.join(missing)} on a wire of {cell_name}")

    # name each device after the schematic inductor on the same two nets
    names = {}
    for name, device in wanted.items():
        pair = {device["pins"][0], device["pins"][1]}
        for index, item in enumerate(found):
            nets = {n.name for n in item["terminals"]}
            if nets == pair:
                names[index] = name
                if item["terminals"][0].name != device["pins"][0]:
                    item["terminals"].reverse()
                    item["starts"].reverse()
    if len(names) != len(found) or len(found) != len(wanted):
        raise AalnaError(f"{gds}: {len(found)} coils in the layout, {len(wanted)} in {schematic}, "
                         f"{len(names)} matched by their nets")
    caps = find_caps(layout, cell, l2n, wires, gds)
    for item, name in name_caps(caps, wanted_caps, gds, schematic).items():
        caps[item]["name"] = name
    resistors = find_resistors(layout, cell, l2n, wires, gds)
    for item, name in name_resistors(resistors, wanted_resistors, gds, schematic).items():
        resistors[item]["name"] = name
    return (l2n, found, names, wanted, ports, wires, cuts, layout.dbu, caps, plates(layout, cell), ties(layout, cell),
            resistors)


def lead_polygons(l2n, net, wires, cuts, start, stop, um, tied=None):
    """Merged polygons of a net, per metal, that its coil's pin reaches without passing through a cap's plate.

    The plates (TopMetal1 and Metal5 inside stop) are cut out, so a lead ends where it lands on a cap. The
    substrate ties (every metal inside tied) are cut out too.
    """
    tied = tied if tied is not None else db.Region()
    polygons = {}
    for name in STACK:
        shapes = l2n.shapes_of_net(net, wires[name], True) - tied
        polygons[name] = list((shapes - stop if name in ("TopMetal1", "Metal5") else shapes).merged().each())
    metal, point = start
    probe = db.Region(db.Box(point.to_itype(um), point.to_itype(um)).enlarged(1, 1))
    reached = {(metal, index) for index, polygon in enumerate(polygons[metal])
               if db.Region(polygon).interacting(probe).count()}
    queue = list(reached)
    while queue:
        metal, index = queue.pop()
        level = STACK.index(metal)
        here = db.Region(polygons[metal][index])
        for other in (level - 1, level + 1):
            if not 0 <= other < len(STACK):
                continue
            through = l2n.shapes_of_net(net, cuts[VIAS[min(level, other)][0]], True) & here
            for index_other, polygon in enumerate(polygons[STACK[other]]):
                node = (STACK[other], index_other)
                if node not in reached and not (through & db.Region(polygon)).is_empty():
                    reached.add(node)
                    queue.append(node)
    return {name: [polygon for index, polygon in enumerate(polygons[name]) if (name, index) in reached]
            for name in STACK}


def net_bars(l2n, net, wires, um, polygons=None):
    """Every merged polygon of a wire net as a straight bar along the longer side of its box, or a pad if square."""
    bars = []
    for name in STACK:
        pieces = []
        for polygon in (l2n.shapes_of_net(net, wires[name], True).merged().each() if polygons is None
                        else polygons[name]):
            # a bent wire is cut into horizontal slabs, each a bar of its own
            pieces += [polygon] if polygon.is_box() else \
                list(db.Region(polygon).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each())
        for polygon in pieces:
            box = polygon.bbox()
            if box.width() == box.height():
                axis = None
            else:
                axis = "x" if box.width() > box.height() else "y"
            box = box.to_dtype(um)
            if axis == "y":
                bars.append(passives.bar(axis, box.center().x, box.bottom, box.top, box.width(), METALS[name]["t"]))
            else:
                bars.append(passives.bar(axis, box.center().y, box.left, box.right, box.height(), METALS[name]["t"]))
    return bars


def lead_figures(l2n, terminals, wires, um, starts=None, cuts=None, stop=None, tied=None):
    """Inductance of each lead of a coil, their mutual, and the pair in series with opposite currents.

    A lead is the whole net, or with stop (the cap plates of the cell) or tied (its substrate ties) what the pin
    reaches before a plate or a tie.
    """
    if (stop is None or stop.is_empty()) and (tied is None or tied.is_empty()):
        first, second = (net_bars(l2n, net, wires, um) for net in terminals)
    else:
        stop = stop if stop is not None else db.Region()
        first, second = (net_bars(l2n, net, wires, um, lead_polygons(l2n, net, wires, cuts, start, stop, um, tied))
                         for net, start in zip(terminals, starts))
    own = [sum(passives.bar_inductance_h(b.end_um - b.start_um, b.w_um, b.t_um) for b in bars)
           for bars in (first, second)]
    return {"own": own, "mutual": passives.bars_mutual_h(first, second),
            "lead": passives.lead_pair_inductance_h(first, second)}


def lead_inductances(layout, cell, source):
    """Lead inductance of every coil of a drawn cell, keyed by the names of its two terminal nets."""
    return {nets: figures["lead"] for nets, figures in lead_parasitics(layout, cell, source).items()}


def winding_pairs(found, um):
    """TopMetal2 capacitance between every two coils (F), with the pairs of ends that face each other.

    The left lead of one coil faces the left lead of the other, whatever their schematic order, so each pair
    holds (value, [(left end of a, left end of b), (right end of a, right end of b)]) with the ends as nets.
    """
    pairs = {}
    for first in range(len(found)):
        for second in range(first + 1, len(found)):
            value = winding_capacitance_f(found[first]["edges"], found[second]["edges"], um)
            if value > 0:
                pairs[(first, second)] = (value, [(found[first]["sides"][end], found[second]["sides"][end])
                                                  for end in (0, 1)])
    return pairs


def winding_capacitances(layout, cell, source):
    """Capacitance between the coils of a drawn cell, keyed by the terminal nets of both coils."""
    # the nets belong to l2n, which must stay bound while their names are read
    l2n, found, _, _ = find_coils(layout, cell, source)
    pairs = {}
    for (a, b), (value, ends) in winding_pairs(found, layout.dbu).items():
        key = tuple(frozenset(net.name for net in found[index]["terminals"]) for index in (a, b))
        pairs[key] = (value, [(net_a.name, net_b.name) for net_a, net_b in ends])
    return pairs


PAD_ASPECT = 1.5


def lead_resistance(l2n, net, cuts, leads):
    """Series resistance of the leads of a net (lead_polygons of each coil end on it), by squares and cuts."""
    resistance = 0.0
    reached = {}
    for name in STACK:
        reached[name] = db.Region()
        for lead in leads:
            for polygon in lead[name]:
                reached[name].insert(polygon)
        for polygon in reached[name].merged().each():
            # a pad of a via stack, a box within PAD_ASPECT of square, passes its current through its face
            box = polygon.bbox()
            if polygon.is_box() and max(box.width(), box.height()) < PAD_ASPECT * min(box.width(), box.height()):
                continue
            resistance += METALS[name]["sheet"] * squares(polygon)
    for index, (name, _, cut_ohm) in enumerate(VIAS):
        ends = reached[STACK[index]] + reached[STACK[index + 1]]
        count = l2n.shapes_of_net(net, cuts[name], True).interacting(ends).count()
        if count:
            resistance += cut_ohm / count
    return resistance


def lead_capacitance_f(lead, um):
    """Capacitance to substrate of one lead (lead_polygons of a coil end), by area and fringe."""
    total = 0.0
    for name in STACK:
        for polygon in lead[name]:
            total += METALS[name]["area"] * polygon.area() * um * um + METALS[name]["fringe"] * polygon.perimeter() * um
    return total * 1e-18


def lead_parasitics(layout, cell, source):
    """Inductance and resistance of both leads of every coil of a drawn cell in series, and the capacitance of
    each, keyed by the terminal nets; the capacitance is a dict of net name to farad."""
    l2n, found, wires, cuts = find_coils(layout, cell, source)
    stop, tied = plates(layout, cell), ties(layout, cell)
    parasitics = {}
    for item in found:
        leads = [lead_polygons(l2n, net, wires, cuts, start, stop, layout.dbu, tied)
                 for net, start in zip(item["terminals"], item["starts"])]
        figures = lead_figures(l2n, item["terminals"], wires, layout.dbu, item["starts"], cuts, stop, tied)
        parasitics[frozenset(net.name for net in item["terminals"])] = {
            "lead": figures["lead"],
            "r": sum(lead_resistance(l2n, net, cuts, [lead]) for net, lead in zip(item["terminals"], leads)),
            "c": {net.name: lead_capacitance_f(lead, layout.dbu) for net, lead in zip(item["terminals"], leads)},
        }
    return parasitics


def net_parasitics(l2n, net, wires, cuts, um, devices=None):
    """Resistance and capacitance to substrate of one wire net, by squares, area and fringe.

    A cap's top plate (the TopMetal1 inside devices) faces its own bottom plate, so it adds no capacitance.
    """
    resistance = capacitance_af = 0.0
    for name in STACK:
        region = l2n.shapes_of_net(net, wires[name], True)
        metal = METALS[name]
        for polygon in region.merged().each():
            resistance += metal["sheet"] * squares(polygon)
            if devices is not None and name == "TopMetal1":
                continue
            capacitance_af += metal["area"] * polygon.area() * um * um + metal["fringe"] * polygon.perimeter() * um
        if devices is not None and name == "TopMetal1":
            for polygon in (region - devices).merged().each():
                capacitance_af += metal["area"] * polygon.area() * um * um + metal["fringe"] * polygon.perimeter() * um
    for name, _, cut_ohm in VIAS:
        count = l2n.shapes_of_net(net, cuts[name], True).count()
        if count:
            resistance += cut_ohm / count
    return resistance, capacitance_af * 1e-18


def net_coupling(l2n, nets, wires, um, devices=None):
    """Capacitance (F) between every two nets: overlap of metals one above the other, and sidewall.

    Overlap inside devices (the plates of a MIM) belongs to the device and is left out. The substrate
    capacitance under an overlap is kept, so the total errs high there.
    """
    devices = devices if devices is not None else db.Region()
    shapes = {net: {name: l2n.shapes_of_net(net, wires[name], True).merged() for name in STACK} for net in nets}
    coupling = {}
    for first in range(len(nets)):
        for second in range(first + 1, len(nets)):
            a, b = shapes[nets[first]], shapes[nets[second]]
            total = 0.0
            for (upper, lower), value in OVERLAP.items():
                overlap = ((a[upper] & b[lower]) - devices).area() + ((b[upper] & a[lower]) - devices).area()
                total += value * overlap * um * um
            for name, (side, offset) in SIDEWALL.items():
                if a[name].is_empty() or b[name].is_empty():
                    continue
                for pair in a[name].separation_check(b[name], round(SIDEWALL_REACH_UM / um)).each():
                    run = min(pair.first.length(), pair.second.length()) * um
                    total += side / (pair.distance() * um + offset) * run
            if total > 0:
                coupling[(nets[first], nets[second])] = total * 1e-18
    return coupling


def winding_capacitance_f(edges_a, edges_b, um):
    """TopMetal2 sidewall capacitance of two coils, from the local gap of every stretch of facing edges."""
    side, offset = SIDEWALL["TopMetal2"]
    total = 0.0
    reach = round(WINDING_REACH_UM / um)
    for pair in edges_a.separation_check(edges_b, reach, False, db.Metrics.Projection).each():
        run = min(pair.first.length(), pair.second.length()) * um
        total += side / (pair.distance() * um + offset) * run
    return total * 1e-18


def under_coil_capacitance_f(l2n, net, wires, core, um):
    """Overlap capacitance of a wire net's metal under the TopMetal2 of a coil."""
    total = 0.0
    for (upper, lower), value in OVERLAP.items():
        if upper == "TopMetal2":
            total += value * (l2n.shapes_of_net(net, wires[lower], True).merged() & core).area() * um * um
    return total * 1e-18


def capacitance_f(path):
    """Sum of every capacitor of a netlist."""
    total = 0.0
    for line in kit.input_file(path, "extracted netlist").read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        try:
            total += float(words[3])
        except (IndexError, ValueError):
            raise AalnaError(f"{path}: '{line}' does not end in a number") from None
    return total


def write(path, cell_name, gds, schematic, drop=(), absent=()):
    l2n, found, names, wanted, ports, wires, cuts, um, caps, stop, tied, resistors = \
        extract(gds, cell_name, schematic, drop, absent)
    ground = "gnd" if "gnd" in ports else "0"
    figures = []
    lines = [f".subckt {cell_name} {' '.join(ports)}"]
    device_node = {}
    devices = stop if caps else None
    wire_nets = sorted({t.cluster_id: t for item in found + caps for t in item["terminals"]}.values(),
                       key=lambda n: n.name)
    # with caps or ties in the cell, a net's resistance is that of its coils' leads up to the plates, because a
    # net such as gnd also holds plates and buses that carry none of a coil's current
    ends_on = {net.cluster_id: [] for net in wire_nets}
    for index, item in enumerate(found):
        for net, start in zip(item["terminals"], item["starts"]):
            lead = lead_polygons(l2n, net, wires, cuts, start, stop, um, tied) if caps or not tied.is_empty() else None
            ends_on[net.cluster_id].append((index, lead))
    node_of = {}
    for net in wire_nets:
        r, c = net_parasitics(l2n, net, wires, cuts, um, devices)
        coil_ends = ends_on[net.cluster_id]
        # the leads of several coils on one net each run from the port to their own coil, with half of their
        # capacitance at the coil and the rest of the net's at the port
        if len(coil_ends) > 1 and all(lead is not None for _, lead in coil_ends):
            device_node[net.name] = net.name
            at_coils = 0.0
            for index, lead in coil_ends:
                node = f"{net.name}__{names[index]}"
                node_of[(net.name, index)] = node
                half = lead_capacitance_f(lead, um) / 2
                at_coils += half
                lines.append(f"Rw_{net.name}_{names[index]} {net.name} {node} "
                             f"{max(lead_resistance(l2n, net, cuts, [lead]), 1e-3):.6g}")
                lines.append(f"Cw_{net.name}_{names[index]} {node} {ground} {half:.6g}")
            if net.name != ground:
                lines.append(f"Cw_{net.name}_port {net.name} {ground} {max(c - at_coils, 0.0):.6g}")
            continue
        if net.name != ground:
            lines.append(f"Cw_{net.name}_port {net.name} {ground} {c / 2:.6g}")
        leads = [lead for _, lead in coil_ends if lead is not None]
        if leads:
            r = lead_resistance(l2n, net, cuts, leads)
        node = f"{net.name}__coil"
        device_node[net.name] = node
        node_of.update({(net.name, index): node for index, _ in coil_ends})
        lines.append(f"Rw_{net.name} {net.name} {node} {max(r, 1e-3):.6g}")
        lines.append(f"Cw_{net.name}_coil {node} {ground} {c / 2:.6g}")
    for (net_a, net_b), value in net_coupling(l2n, wire_nets, wires, um, devices).items():
        lines.append(f"Cw_{net_a.name}_{net_b.name} {net_a.name} {net_b.name} {value:.6g}")

    for index, item in enumerate(found):
        name = names[index]
        parameters = wanted[name]["parameters"]
        # ends in the order of the schematic's pins, because the sign of every K line follows it
        terminals = sorted(item["terminals"], key=lambda t: wanted[name]["pins"][:2].index(t.name)
                           if t.name in wanted[name]["pins"][:2] else 0)
        ends = [node_of[(t.name, index)] for t in terminals]
        spacing = float(parameters.get("s", "2.1e-6")) * 1e6 if item["s"] is None else item["s"]

        # the model holds the capacitance of the turns; the leads inside the marker hold what the drawn track
        # has beyond it, half at each end
        area = item["core"].area() * um * um
        perimeter = item["core"].perimeter() * um
        drawn = (METALS["TopMetal2"]["area"] * area + METALS["TopMetal2"]["fringe"] * perimeter) * 1e-18
        model, _ = coil_capacitance_f(item["d"], item["w"], spacing, item["turns"])
        figures.append(f"* {name} track {drawn * 1e15:.2f} fF to substrate, {model * 1e15:.2f} fF of it in the "
                       f"model, {drawn * 1e15 - model * 1e15:.2f} fF on the leads inside the marker"
                       + ("" if drawn > model else ", so none written"))

        # signoff takes only kit devices, resistors and capacitors in an extracted netlist, so the
        # inductance of the two leads rides on the coil model as its lead parameter
        leads = lead_figures(l2n, item["terminals"], wires, um, item["starts"], cuts, stop, tied)
        own_a, own_b = (value * 1e12 for value in leads["own"])
        figures.append(f"* {name} leads {own_a:.2f} and {own_b:.2f} pH, less twice their mutual of "
                       f"{leads['mutual'] * 1e12:.2f} pH, {leads['lead'] * 1e12:.2f} pH in series")
        lines.append(f"{name} {ends[0]} {ends[1]} {ground} inductor w={item['w']:.5g}e-6 "
                     f"s={spacing:.5g}e-6 d={item['d']:.5g}e-6 nr_r={item['turns']} "
                     f"lead={leads['lead']:.4g}")
        if drawn > model:
            lines += [f"Cw_{name}_lead_a {ends[0]} {ground} {(drawn - model) / 2:.6g}",
                      f"Cw_{name}_lead_b {ends[1]} {ground} {(drawn - model) / 2:.6g}"]

        # wires under the coil couple to it, half at each end
        for net in wire_nets:
            under = under_coil_capacitance_f(l2n, net, wires, item["core"], um)
            if under == 0:
                continue
            figures.append(f"* {net.name} under {name}: {under * 1e15:.3f} fF")
            for end, node in enumerate(ends):
                if node != device_node[net.name]:
                    lines.append(f"Cw_{name}_{net.name}_{end} {device_node[net.name]} {node} {under / 2:.6g}")

    for (first, second), (coupling, facing) in winding_pairs(found, um).items():
        name_a, name_b = names[first], names[second]
        figures.append(f"* winding {name_a} to {name_b}: {coupling * 1e15:.2f} fF")
        for end, (net_a, net_b) in enumerate(facing):
            lines.append(f"Cw_{name_a}_{name_b}_{end} {node_of[(net_a.name, first)]} {node_of[(net_b.name, second)]} "
                         f"{coupling / 2:.6g}")

    # caps sit at the far end of their nets' wires from the coils
    for item in sorted(caps, key=lambda item: item["name"]):
        top, bottom = (net.name for net in item["terminals"])
        lines.append(f"{item['name']} {top} {bottom} cap_cmim w={item['w']:.5g}e-6 l={item['l']:.5g}e-6")
    for item in sorted(resistors, key=lambda item: item["name"]):
        first, second = (net.name for net in item["terminals"])
        lines.append(f"{item['name']} {first} {second} {ground} rppd w={item['w']:.5g}e-6 l={item['l']:.5g}e-6 b=0 m=1")
    lines += [f".ends {cell_name}", ""]

    header = [f"* {cell_name}, extracted by aalna/extract.py from {gds}: the kit-style coils of the layout with",
              "* the series resistance, inductance and capacitance of their leads, and the capacitance between",
              "* coils; each coil's model holds the capacitance of its own turns"]
    if caps:
        header.append("* and the cap_cmim of its MIM boxes; a lead ends where it lands on a cap's plate")
    with kit.staged(path) as (temporary,):
        temporary.write_text("\n".join(header + figures + lines))
        capacitance_f(temporary)
    return path


def net_summary(gds, cell_name):
    """Capacitance (fF, to substrate and to the other labelled nets) and resistance (ohm) of every labelled net,
    by the same rules as write()."""
    layout, cell = open_cell(gds, cell_name)
    l2n, wires, cuts = connect_stack(layout, cell)
    summary = {}
    nets = [net for net in l2n.netlist().top_circuit().each_net() if net.name]
    for net in nets:
        r, c = net_parasitics(l2n, net, wires, cuts, layout.dbu)
        summary[net.name] = [c * 1e15, r]
    mim = db.Region(cell.begin_shapes_rec(layout.layer(*MIM))).merged().sized(round(1.0 / layout.dbu))
    for (net_a, net_b), value in net_coupling(l2n, nets, wires, layout.dbu, mim).items():
        summary[net_a.name][0] += value * 1e15
        summary[net_b.name][0] += value * 1e15
    return summary


def magic_summary(path):
    """Capacitance (fF, every capacitor on the net) and series resistance (ohm) per net of a Magic netlist."""
    capacitance, resistance = {}, {}
    base = lambda node: re.sub(r"__.*$", "", node)
    for line in kit.input_file(path, "Magic netlist").read_text().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0][:2].lower() in ("cw", "rw"):
            continue
        try:
            value = float(words[3])
        except ValueError:
            raise AalnaError(f"{path}: '{line}' does not end in a number") from None
        nets = {base(words[1]), base(words[2])}
        table = capacitance if words[0][0] in "cC" else resistance
        for net in nets:
            table[net] = table.get(net, 0.0) + (value * 1e15 if table is capacitance else value)
    return capacitance, resistance


def main(argv=None):
    parser = argparse.ArgumentParser(prog="extract", description="own extraction of cells that hold coils")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--schematic")
    parser.add_argument("--out")
    parser.add_argument("--compare-magic", metavar="NETLIST", help="print capacitance and resistance per net "
                        "beside those of a Magic extraction of the same cell, and write nothing")
    arguments = parser.parse_args(argv)
    try:
        # the metal table is the kit's own
        kit.check_pdk_setting()
        kit.kit_dir()
        if arguments.compare_magic:
            own = net_summary(arguments.gds, arguments.cell)
            magic_c, magic_r = magic_summary(arguments.compare_magic)
            print("net  own_c_ff  magic_c_ff  own_r_ohm  magic_r_ohm")
            for net in sorted(own):
                c, r = own[net]
                print(f"{net}  {c:.2f}  {magic_c.get(net, 0.0):.2f}  {r:.3f}  {magic_r.get(net, 0.0):.3f}")
            return 0
        if not (arguments.schematic and arguments.out):
            parser.error("--schematic and --out are needed to write an extraction")
        if Path(arguments.out).is_dir():
            raise AalnaError(f"--out {arguments.out} is a folder; give the netlist file to write")
        write(arguments.out, arguments.cell, arguments.gds, arguments.schematic)
        text = Path(arguments.out).read_text()
        total = capacitance_f(arguments.out)
    except AalnaError as error:
        print(f"extract: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    for line in text.splitlines()[2:]:
        if not line.startswith("*"):
            break
        print(line[2:])
    print(f"capacitance in all: {total * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
