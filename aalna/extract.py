import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

from aalna import AalnaError
from aalna import kit

# sheet resistance (ohm/sq), area capacitance (aF/um2), perimeter capacitance (aF/um) to substrate and
# thickness (um), typical values of the kit's Magic extraction rules
METALS = {
    "Metal1": {"layer": (8, 0), "label": (8, 25), "sheet": 0.110, "area": 35.015, "fringe": 39.585, "t": 0.42},
    "Metal2": {"layer": (10, 0), "label": (10, 25), "sheet": 0.088, "area": 18.180, "fringe": 34.798, "t": 0.49},
    "Metal3": {"layer": (30, 0), "label": (30, 25), "sheet": 0.088, "area": 11.994, "fringe": 31.352, "t": 0.49},
    "Metal4": {"layer": (50, 0), "label": (50, 25), "sheet": 0.088, "area": 8.948, "fringe": 29.083, "t": 0.49},
    "Metal5": {"layer": (67, 0), "label": (67, 25), "sheet": 0.088, "area": 7.136, "fringe": 27.527, "t": 0.49},
    "TopMetal1": {"layer": (126, 0), "label": (126, 25), "sheet": 0.018, "area": 5.649, "fringe": 37.383, "t": 2.0},
    "TopMetal2": {"layer": (134, 0), "label": (134, 25), "sheet": 0.011, "area": 3.233, "fringe": 31.175, "t": 3.0},
}
# cut layers between the metals above, with the resistance of one cut (ohm)
VIAS = [("Via1", (19, 0), 9.0), ("Via2", (29, 0), 9.0), ("Via3", (49, 0), 9.0), ("Via4", (66, 0), 9.0),
        ("TopVia1", (125, 0), 2.2), ("TopVia2", (133, 0), 1.1)]
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# sidewall coupling between nets on one metal, aF per um of parallel run: c / (gap + offset)
SIDEWALL = {"Metal1": (28.735, -0.057), "Metal2": (40.981, -0.033), "Metal3": (37.679, -0.045),
            "Metal4": (49.526, 0.004), "Metal5": (53.129, 0.021), "TopMetal1": (162.172, 0.343),
            "TopMetal2": (227.323, 1.893)}
SIDEWALL_TM2 = SIDEWALL["TopMetal2"]
SIDEWALL_REACH_UM = 3.0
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
MIM = (36, 0)
MU0 = 4e-7 * math.pi


def bar_inductance_h(length_um, width_um, thickness_um):
    """Self inductance of a straight rectangular bar (Greenhouse), lengths in um."""
    if length_um <= 0:
        return 0.0
    l, wt = length_um * 1e-6, (width_um + thickness_um) * 1e-6
    return MU0 / (2 * math.pi) * l * (math.log(2 * l / wt) + 0.50049 + wt / (3 * l))


def squares(polygon):
    # a rectangle of L by W gives L/W + W/L + 2 from (P/2)^2 / A; the extra terms are dropped
    area, half = polygon.area(), polygon.perimeter() / 2
    return max(half * half / area - 2.0, 0.0) if area else 0.0


def read_schematic(path):
    """Inductors of a SPICE subcircuit: instance name, pins and w, s, d, nr_r."""
    devices, ports = {}, []
    for line in kit.input_file(path, "schematic netlist").read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "xX" and len(words) >= 5 and words[4].lower() == "inductor":
            parameters = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            devices[words[0]] = {"pins": words[1:4], "parameters": parameters}
    if not ports:
        raise AalnaError(f"{path}: no .subckt line")
    return ports, devices


def open_cell(gds, cell_name):
    kit.input_file(gds, "GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise AalnaError(f"{gds}: cannot read ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise AalnaError(f"{gds}: no cell {cell_name}")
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


def extract(gds, cell_name, schematic):
    layout, cell = open_cell(gds, cell_name)
    um = layout.dbu

    def shapes(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    markers = shapes(IND)
    if markers.is_empty():
        raise AalnaError(f"{gds}: {cell_name} has no IND marker, so it holds no coil")

    # wires: every metal, less the coil core that lies inside a marker on the top metals
    l2n, wires, cuts = connect_stack(layout, cell, IND)

    def net_at(point_um):
        for name in ("TopMetal2", "TopMetal1", "Metal5"):
            net = l2n.probe_net(wires[name], db.DPoint(*point_um))
            if net is not None:
                return net
        return None

    ports, wanted = read_schematic(schematic)
    port_nets = {}
    for net in l2n.netlist().top_circuit().each_net():
        if net.name:
            for name in net.name.split(","):
                port_nets[name] = net
    missing = [port for port in ports if port not in port_nets]
    if missing:
        raise AalnaError(f"{gds}: no label for port {', '.join(missing)} on a wire of {cell_name}")

    # devices: one per marker, terminals where its pins leave the marker
    pins = shapes(IND_PIN)
    texts = db.Texts(cell.begin_shapes_rec(layout.layer(*DEVICE_TEXT)))
    core_tm2 = shapes(METALS["TopMetal2"]["layer"]) & markers
    found = []
    for marker in markers.each():
        marker_region = db.Region(marker)
        if not any(marker_region.interacting(db.Region(t.bbox().enlarged(1, 1))).count() for t in texts.each()
                   if t.string.startswith("inductor2")):
            raise AalnaError(f"{gds}: IND marker at {marker.bbox().to_dtype(um)} carries no inductor2 text")
        marker_pins = [p for p in pins.each() if db.Region(p).interacting(db.Region(marker).edges()).count()]
        if len(marker_pins) != 2:
            raise AalnaError(f"{gds}: IND marker at {marker.bbox().to_dtype(um)} has {len(marker_pins)} pins, not 2")
        terminals = []
        for pin in sorted(marker_pins, key=lambda p: (p.bbox().center().x, p.bbox().center().y)):
            outside = db.Region(pin) - marker_region
            if outside.is_empty():
                raise AalnaError(f"{gds}: a pin at {pin.bbox().to_dtype(um)} does not leave its marker")
            point = outside.bbox().center().to_dtype(um)
            net = net_at((point.x, point.y))
            if net is None:
                raise AalnaError(f"{gds}: no wire at the pin {pin.bbox().to_dtype(um)}")
            terminals.append(net)
        core = core_tm2 & marker_region
        box = core.bbox()
        left_edge = [e for e in core.edges().each() if e.x1 == box.left and e.x2 == box.left]
        y_mid = (left_edge[0].y1 + left_edge[0].y2) / 2 if left_edge else box.center().y
        strip = core & db.Region(db.Box(box.left, int(y_mid) - 500, box.center().x, int(y_mid) + 500))
        width = strip.bbox().width() * um
        diameter = box.width() * um - 2 * width
        found.append({"marker": marker, "terminals": terminals, "w": width, "d": diameter,
                      "turns": core.count(), "core": core})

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
    if len(names) != len(found) or len(found) != len(wanted):
        raise AalnaError(f"{gds}: {len(found)} coils in the layout, {len(wanted)} in {schematic}, "
                         f"{len(names)} matched by their nets")
    return l2n, found, names, wanted, ports, wires, cuts, um


def net_parasitics(l2n, net, wires, cuts, um):
    """Resistance, inductance and capacitance to substrate of one wire net, by area, fringe and squares."""
    resistance = inductance = capacitance_af = 0.0
    for name in STACK:
        region = l2n.shapes_of_net(net, wires[name], True)
        metal = METALS[name]
        for polygon in region.merged().each():
            box = polygon.bbox()
            long_side, short_side = max(box.width(), box.height()) * um, min(box.width(), box.height()) * um
            resistance += metal["sheet"] * squares(polygon)
            inductance += bar_inductance_h(long_side, short_side, metal["t"])
            capacitance_af += metal["area"] * polygon.area() * um * um + metal["fringe"] * polygon.perimeter() * um
    for name, _, cut_ohm in VIAS:
        count = l2n.shapes_of_net(net, cuts[name], True).count()
        if count:
            resistance += cut_ohm / count
    return resistance, inductance, capacitance_af * 1e-18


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


def gap_um(core_a, core_b, um, limit_um=200.0):
    low, high = 0.0, limit_um
    for _ in range(30):
        middle = (low + high) / 2
        if core_a.sized(round(middle / 2 / um)).interacting(core_b.sized(round(middle / 2 / um))).is_empty():
            low = middle
        else:
            high = middle
    return high


def write(path, cell_name, gds, schematic):
    l2n, found, names, wanted, ports, wires, cuts, um = extract(gds, cell_name, schematic)
    ground = "gnd" if "gnd" in ports else "0"
    lines = [f"* {cell_name}, extracted by aalna/extract.py from {gds}: the kit-style coils of the layout with",
             "* the series resistance and inductance of their leads, and the capacitance of leads and coil metal",
             f".subckt {cell_name} {' '.join(ports)}"]
    device_node = {}
    lead_inductance = {}
    for net in sorted({id(t): t for item in found for t in item["terminals"]}.values(), key=lambda n: n.name):
        r, l, c = net_parasitics(l2n, net, wires, cuts, um)
        node = f"{net.name}__coil"
        device_node[net.name] = node
        lead_inductance[net.name] = l
        lines.append(f"Rw_{net.name} {net.name} {node} {max(r, 1e-3):.6g}")
        if net.name != ground:
            lines.append(f"Cw_{net.name}_port {net.name} {ground} {c / 2:.6g}")
        lines.append(f"Cw_{net.name}_coil {node} {ground} {c / 2:.6g}")
    wire_nets = sorted({id(t): t for item in found for t in item["terminals"]}.values(), key=lambda n: n.name)
    for (net_a, net_b), value in net_coupling(l2n, wire_nets, wires, um).items():
        lines.append(f"Cw_{net_a.name}_{net_b.name} {net_a.name} {net_b.name} {value:.6g}")
    for index, item in enumerate(found):
        name = names[index]
        parameters = wanted[name]["parameters"]
        area = item["core"].area() * um * um
        perimeter = item["core"].perimeter() * um
        core_c = (METALS["TopMetal2"]["area"] * area + METALS["TopMetal2"]["fringe"] * perimeter) * 1e-18
        a, b = (device_node[t.name] for t in item["terminals"])
        # signoff takes only kit devices, resistors and capacitors in an extracted netlist, so the
        # inductance of the two leads rides on the coil model as its lead parameter
        lead = sum(lead_inductance[t.name] for t in item["terminals"])
        lines += [f"{name} {a} {b} {wanted[name]['pins'][2]} inductor w={item['w']:.5g}e-6 "
                  f"s={parameters.get('s', '2.1e-6')} d={item['d']:.5g}e-6 nr_r={item['turns']} lead={lead:.4g}",
                  f"Cw_{name}_core_a {a} {ground} {core_c / 2:.6g}",
                  f"Cw_{name}_core_b {b} {ground} {core_c / 2:.6g}"]
    for first in range(len(found)):
        for second in range(first + 1, len(found)):
            core_a, core_b = found[first]["core"], found[second]["core"]
            gap = gap_um(core_a, core_b, um)
            run = min(core_a.perimeter(), core_b.perimeter()) * um / 2
            coupling = SIDEWALL_TM2[0] / (gap + SIDEWALL_TM2[1]) * run * 1e-18
            name_a, name_b = names[first], names[second]
            for end in (0, 1):
                node_a = device_node[found[first]["terminals"][end].name]
                node_b = device_node[found[second]["terminals"][end].name]
                lines.append(f"Cw_{name_a}_{name_b}_{end} {node_a} {node_b} {coupling / 2:.6g}")
    lines += [f".ends {cell_name}", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    return path


def net_summary(gds, cell_name):
    """Capacitance (fF, to substrate and to the other labelled nets) and resistance (ohm) of every labelled net,
    by the same rules as write()."""
    layout, cell = open_cell(gds, cell_name)
    l2n, wires, cuts = connect_stack(layout, cell)
    summary = {}
    nets = [net for net in l2n.netlist().top_circuit().each_net() if net.name]
    for net in nets:
        r, _, c = net_parasitics(l2n, net, wires, cuts, layout.dbu)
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
        write(arguments.out, arguments.cell, arguments.gds, arguments.schematic)
    except AalnaError as error:
        print(f"extract: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
