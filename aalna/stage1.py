"""Stage 1 as layout/lna_stage1.py draws it: the coil lines, leads and feeds of the drawing, and the composed
extraction, one flat netlist of the own extraction of the unit's coils, caps and wires and signoff's RC extraction
of the core."""
import argparse
import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

from aalna import AalnaError
from aalna import extract
from aalna import kit
from aalna import passives
from aalna import sizes as checked

sys.path.insert(0, str(kit.ROOT / "layout"))
import coils  # noqa: E402
import lna_stage1  # noqa: E402

CELL = lna_stage1.CELL
CORE = lna_stage1.CORE
CORE_INSTANCE = "xcore1"
CORE_GDS = kit.ROOT / "build" / "gds" / "lna_q1core.gds"
CORE_SCHEMATIC = kit.ROOT / "build" / "netlist" / "lna_q1core.spice"
# the core's ports in its netlist order, and the unit's nets on them
CORE_NETS = {"in": "base", "emit": "emit", "out": "out1", "vcas": "vcas", "vbias": "vbias", "gnd": "gnd"}
# terminal nets of Lb and Le in the unit, in the order of their schematic pins
COILS = {"XLB": ("rfin", "base"), "XLE": ("emit", "gnd")}
# ports of the unit that only the core's metal carries, so that the own extraction, which leaves the core out,
# finds no wire on them
CORE_ONLY_PORTS = ("out1", "vcas", "vbias")
FEED_LIMIT_UM = 20.0


def draw(sizes, source="design/lna.sizes.toml", core_gds=None):
    """The unit drawn in memory from the sizes, around the core's GDS of the last make layout."""
    core_gds = Path(core_gds or CORE_GDS)
    kit.input_file(core_gds, "GDS of lna_q1core (make layout draws it)")
    return lna_stage1.draw(checked.tin(sizes, source), checked.match(sizes, source), core_gds, source=source)


def without_core(layout, cell):
    """The unit with its core instance taken out, in place, so that only the unit's own shapes are left."""
    for instance in list(cell.each_inst()):
        if instance.cell.name == CORE:
            instance.delete()
    return layout, cell


def coils_only(sizes, source="design/lna.sizes.toml", core_gds=None):
    layout, cell, drawn = draw(sizes, source, core_gds)
    without_core(layout, cell)
    return layout, cell, drawn


def filaments(tin, drawn):
    """Centre lines of Lb (rfin to base) and Le (emit to gnd) as the unit draws them, and their mutual."""
    lb_x, lb_y = drawn["lb_centre"]
    le_x, le_y = drawn["le_centre"]
    _, lb_path = coils.spiral_shapes(tin["lb_d_um"], tin["lb_w_um"], tin["lb_s_um"], tin["lb_turns"], lb_x, lb_y,
                                     coils.TIN_LB_LEAD_UM, "down", coils.TIN_MARGIN_UM)
    # Le's emitter lead is its left one, LA, where the drawn line starts
    _, le_path, _, _ = coils.coil_shapes(tin["le_d_um"], tin["le_w_um"], le_x, le_y, coils.LEAD_GAP_UM,
                                         drawn["le_lead_um"], "down")
    return lb_path, le_path, passives.mutual_inductance_h(lb_path, le_path)


def feed_figures(feeds):
    """Length (um), R (ohm), L (H) and C to substrate (F) of each feed, from its drawn pieces and its via stack.

    A piece is a bar of its metal along the axis that it carries current on; its R is sheet times squares, its L the bar formula and
    its C area and fringe from the kit's Magic table (aalna/kit.py, METALS). Each cut level of the stack adds
    the resistance of one cut over the number of cuts that its box holds.
    """
    figures = {}
    for name, feed in feeds.items():
        length = r = inductance = c = 0.0
        for metal, (x1, y1, x2, y2), axis in feed["pieces"]:
            layer = kit.METALS[metal]
            along, across = (x2 - x1, y2 - y1) if axis == "x" else (y2 - y1, x2 - x1)
            if along <= 0 or across <= 0:
                continue
            length += along
            r += layer["sheet"] * along / across
            inductance += passives.bar_inductance_h(along, across, layer["t"])
            c += (layer["area"] * along * across + layer["fringe"] * 2 * (along + across)) * 1e-18
        for via, (x1, y1, x2, y2) in feed["vias"]:
            r += CUT_OHM[via] / cut_count(via, x2 - x1, y2 - y1)
        figures[name] = {"coil": feed["coil"], "length_um": length, "r_ohm": r, "l_h": inductance, "c_f": c}
    return figures


CUT_OHM = {name: ohm for name, _, ohm in kit.VIAS}


def cut_count(via, width_um, height_um):
    """Cuts that the layout scripts draw over a box: coils.via_array for TopVia2, the cut arrays of
    layout/coil_draw.py for the others."""
    if via == "TopVia2":
        cut, space, enclosure = coils.TOPVIA2_UM, coils.TOPVIA2_SPACE_UM, coils.TOPVIA2_ENCLOSURE_UM
    elif via == "TopVia1":
        cut, space, enclosure = lna_stage1.TOPVIA1_CUT
    else:
        cut, space, enclosure = lna_stage1.VIA_CUT
    count = 1
    for side in (width_um, height_um):
        count *= max(1, int((side - 2 * enclosure + space) / (cut + space) + 1e-9))
    return count


def feed_lines(figures):
    lines = ["feed  coil  length_um  r_ohm  l_ph  c_ff"]
    for name, item in figures.items():
        lines.append(f"{name}  {item['coil']}  {item['length_um']:.2f}  {item['r_ohm']:.4f}  {item['l_h'] * 1e12:.2f}  "
                     f"{item['c_f'] * 1e15:.3f}")
    return lines


# the composed extraction
def subckt_body(path, cell):
    """Ports and element lines of one subcircuit of a netlist, with continuation lines joined."""
    lines, ports, inside = [], None, False
    text = kit.input_file(path, "netlist").read_text()
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            if inside:
                ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            if inside:
                return ports, lines
            continue
        if inside:
            lines.append(line)
    raise AalnaError(f"{path}: no complete .subckt {cell}")


TERMINALS = {"npn13g2": 4, "rppd": 3, "cap_cmim": 2, "inductor": 3}


def split_element(line, source):
    """Name, nodes, model (or value) and parameters of an element line."""
    words = line.split()
    name = words[0]
    kind = name[0].lower()
    if kind in "rc":
        if len(words) < 4:
            raise AalnaError(f"{source}: '{line}' is not a two-node element with a value")
        return name, words[1:3], words[3], {}
    if kind == "x":
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise AalnaError(f"{source}: '{line}' names no subcircuit")
        model = positional[-1]
        count = TERMINALS.get(model.lower())
        if count is None or len(positional) - 1 != count:
            raise AalnaError(f"{source}: '{line}' is no kit device with its terminals")
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        return name, positional[:-1], model, {key.lower(): value for key, value in parameters.items()}
    raise AalnaError(f"{source}: cannot read the element '{line}'")


def compose(own_path, core_path, out_path, cell=CELL, own_name=None):
    """One flat netlist: the own extraction of the unit without its core, and signoff's extraction of the core
    with its nodes and elements under the instance name; own_name is the own extraction's name in the header."""
    own_ports, own_lines = subckt_body(own_path, cell)
    core_ports, core_lines = subckt_body(core_path, CORE)
    if core_ports != list(CORE_NETS):
        raise AalnaError(f"{core_path}: the ports of {CORE} are {' '.join(core_ports)}, not {' '.join(CORE_NETS)}")
    prefix = CORE_INSTANCE + "_"
    lines = [f"* {cell}, composed by aalna/stage1.py: {own_name or own_path}, the own extraction of the unit's "
             "coils, caps and",
             f"* wires with the core left out, and {core_path}, signoff's RC extraction of {CORE}, whose nodes",
             f"* and elements carry the prefix {prefix} and whose ports take the unit's nets",
             f".subckt {cell} {' '.join(own_ports)}", *own_lines]
    for line in core_lines:
        name, nodes, model, _ = split_element(line, core_path)
        words = line.split()
        # node 0 is ngspice's ground, which signoff's Rfloat lines tie floating metal to
        mapped = [CORE_NETS[node] if node in CORE_NETS else node if node == "0" else prefix + node for node in nodes]
        lines.append(" ".join([name[0] + prefix + name[1:], *mapped, *words[1 + len(nodes):]]))
    lines += [f".ends {cell}", ""]
    with kit.staged(out_path) as (temporary,):
        temporary.write_text("\n".join(lines))
    return out_path


def number(text, source):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scale = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}
    if not match or match.group(2).lower() not in scale:
        raise AalnaError(f"{source}: '{text}' is not a number")
    return float(match.group(1)) * scale[match.group(2).lower()]


# the sizes compared for each kit device, and how close
SIZES = {"npn13g2": ("nx",), "rppd": ("w", "l"), "cap_cmim": ("w", "l"), "inductor": ("w", "d", "nr_r")}
SIZE_TOLERANCE = 0.01


def devices(lines, source):
    """Kit devices of a flat netlist with their terminals on nets: nodes joined by wiring resistors are one net,
    named after its node with no '__' in it, the shortest of them."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    elements = [split_element(line, source) for line in lines]
    for name, nodes, _, _ in elements:
        if name[0] in "rR":
            a, b = find(nodes[0]), find(nodes[1])
            if a != b:
                parent[a] = b
    members = {}
    for node in list(parent):
        members.setdefault(find(node), []).append(node)
    names = {root: min(nodes, key=lambda n: ("__" in n, len(n), n)) for root, nodes in members.items()}
    found = []
    for name, nodes, model, parameters in elements:
        if name[0] in "xX":
            found.append((model.lower(), tuple(names.get(find(node), node) for node in nodes), parameters, name))
    return found


def schematic_devices(path, cell=CELL):
    """The unit's schematic devices, the core's flattened under its instance with the unit's nets on its ports."""
    _, lines = subckt_body(path, cell)
    own, flat = [], []
    for line in lines:
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        if positional and positional[-1] == CORE:
            if positional[:-1] != list(CORE_NETS.values()):
                raise AalnaError(f"{path}: {words[0]} takes {' '.join(positional[:-1])}, not "
                                 f"{' '.join(CORE_NETS.values())}")
            _, core_lines = subckt_body(path, CORE)
            for core_line in core_lines:
                name, nodes, model, parameters = split_element(core_line, path)
                nets = tuple(CORE_NETS.get(node, CORE_INSTANCE + "_" + node) for node in nodes)
                flat.append((model.lower(), nets, parameters, f"{CORE_INSTANCE}.{name}"))
        else:
            own.append(line)
    return devices(own, path) + flat


def subckt_lines(path, cell, ports, what="netlist"):
    """Element lines of the subcircuit cell of a netlist, which must take exactly the given ports."""
    kit.input_file(path, what)
    found, lines = subckt_body(path, cell)
    if found != list(ports):
        raise AalnaError(f"{path}: the ports of {cell} are {' '.join(found)}, not {' '.join(ports)}")
    return lines


def check_extracted(path, schematic, cell=CORE, what="extracted netlist"):
    """Refuse an extraction of cell whose ports, or kit devices with their nets and sizes, are not those of the
    schematic's netlist; returns the number of devices."""
    kit.input_file(schematic, f"schematic netlist of {cell} (make netlist)")
    ports, schematic_lines = subckt_body(schematic, cell)
    lines = subckt_lines(path, cell, ports, what)
    return compare(devices(schematic_lines, schematic), devices(lines, path), path)


def compare(schematic, extracted, source, core_source=None):
    """Refuse an extraction whose kit devices, with their nets and sizes, are not the schematic's. The refusal
    names source, or core_source where the devices at fault are the core's."""
    core_prefix = CORE_INSTANCE + "_"

    def key(device):
        # a resistor's two ends are alike, and Magic writes them in either order
        model, nets, _, _ = device
        return model, (tuple(sorted(nets[:2])) + nets[2:] if model == "rppd" else nets)

    def in_core(device):
        # the composer puts the core's elements under the instance, and the schematic its devices
        name = device[3]
        return name.startswith(CORE_INSTANCE + ".") or name[1:].startswith(core_prefix)

    def at_fault(devices):
        if core_source is None:
            return str(source)
        files = {str(core_source) if in_core(device) else str(source) for device in devices}
        return " and ".join(sorted(files))

    wanted, got = Counter(key(item) for item in schematic), Counter(key(item) for item in extracted)
    missing, extra = wanted - got, got - wanted
    if missing or extra:
        parts = []
        if missing:
            parts.append("missing " + "; ".join(f"{model} on {' '.join(nets)}" for model, nets in sorted(missing)))
        if extra:
            parts.append("not in the schematic " + "; ".join(f"{model} on {' '.join(nets)}"
                                                             for model, nets in sorted(extra)))
        blamed = [item for item in schematic if key(item) in missing] + \
            [item for item in extracted if key(item) in extra]
        files = at_fault(blamed)
        raise AalnaError(f"{files} {'do' if ' and ' in files else 'does'} not match the schematic: "
                         f"{', '.join(parts)}")
    paired = set()
    for item in schematic:
        model, nets, parameters, name = item
        # an extracted device stands for one schematic device only, so one of two parallel devices that is
        # off in size is not hidden by its twin
        partners = [other for other in extracted if key(other) == key(item) and id(other) not in paired]
        for size in SIZES.get(model, ()):
            want = number(parameters[size], name) if size in parameters else None
            close = [other for other in partners if want is None or (size in other[2] and
                     abs(number(other[2][size], other[3]) - want) <= SIZE_TOLERANCE * abs(want))]
            if not close:
                other = partners[0]
                # the name that the element has in the core's own netlist
                written = other[3][0] + other[3][1 + len(core_prefix):] if in_core(other) and core_source else \
                    other[3]
                raise AalnaError(f"{at_fault([other])}: no {model} on {' '.join(nets)} has the schematic's {size} = "
                                 f"{parameters.get(size)} of {name} ({written} has {size} = "
                                 f"{other[2].get(size, 'none')})")
            partners = close
        paired.add(id(partners[0]))
    return len(schematic)


def write(gds, schematic, core_netlist, out, cell=CELL):
    """Own extraction of the unit without its core, composed with the core's netlist and checked against the
    schematic. Both files are written beside out under temporary names and take their own names only once
    every check has passed; a refusal leaves the earlier files as they were."""
    out = Path(out)
    own = out.with_suffix(".own.spice")
    with kit.staged(own, out) as (own_written, out_written):
        extract.write(own_written, cell, gds, schematic, drop=(CORE,), absent=CORE_ONLY_PORTS)
        compose(own_written, core_netlist, out_written, cell, own_name=own)
        _, lines = subckt_body(out_written, cell)
        count = compare(schematic_devices(schematic, cell), devices(lines, out), gds, core_netlist)
        total = extract.capacitance_f(out_written)
    return out, count, total


def long_feeds(figures, limit_um=FEED_LIMIT_UM):
    """The feeds longer than the limit, as lines; none is the pass."""
    # a feed drawn exactly at the limit sums its pieces to a few 1e-15 um over it
    return [f"feed {name} of {item['coil']} is {item['length_um']:.2f} um long, over {limit_um:g} um"
            for name, item in figures.items() if item["length_um"] > limit_um + 1e-6]


def feed_refusal(drawn, figures, tin, source, core_gds=None, limit_um=FEED_LIMIT_UM):
    """One line for the feeds over the limit, each under what sets its length: the sizes file and its key of
    [lna_tin], the core's GDS or the layout script; None when every feed is within the limit."""
    groups = {}
    for name, item in figures.items():
        for line in long_feeds({name: item}, limit_um):
            set_by = drawn["feeds"][name].get("set_by")
            if set_by == "core":
                where = str(core_gds or CORE_GDS)
            elif set_by in tin:
                where = f"{source}: [lna_tin] {set_by} = {tin[set_by]!r}"
            else:
                where = "layout/lna_stage1.py"
            groups.setdefault(where, []).append(line)
    return "; ".join(f"{where}: {'; '.join(lines)}" for where, lines in groups.items()) or None


def check_feeds(sizes, source="design/lna.sizes.toml", core_gds=None):
    """Refuse a unit with a feed over the limit; returns the drawing and the figures of its feeds."""
    _, _, drawn = draw(sizes, source, core_gds)
    figures = feed_figures(drawn["feeds"])
    refusal = feed_refusal(drawn, figures, checked.tin(sizes, source), source, core_gds)
    if refusal:
        raise AalnaError(refusal)
    return drawn, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stage1", description="the composed extraction of lna_stage1, and its feeds")
    commands = parser.add_subparsers(dest="command", required=True)
    composed = commands.add_parser("extract", help="write the composed extraction and check it against the schematic")
    composed.add_argument("gds")
    composed.add_argument("--schematic", required=True)
    composed.add_argument("--core", required=True, help="signoff's extraction of lna_q1core (signoff extract)")
    composed.add_argument("--out", required=True)
    feeds = commands.add_parser("feeds", help="print the length, R, L and C of every feed of the unit as drawn")
    feeds.add_argument("--sizes", default="design/lna.sizes.toml")
    feeds.add_argument("--core-gds", default=str(CORE_GDS))
    arguments = parser.parse_args(argv)
    try:
        # the feeds and the extraction take the kit's metal table
        kit.check_pdk_setting()
        kit.kit_dir()
        if arguments.command == "feeds":
            sizes = kit.load_toml(arguments.sizes)
            _, _, drawn = draw(sizes, arguments.sizes, arguments.core_gds)
            figures = feed_figures(drawn["feeds"])
            print("\n".join(feed_lines(figures)))
            print(f"Lb's base lead {drawn['base_lead_um']:.2f} um and input lead {drawn['rfin_lead_um']:.2f} um, "
                  f"Le's leads {drawn['le_lead_um']:.2f} um, each carried in its coil's lead")
            refusal = feed_refusal(drawn, figures, checked.tin(sizes, arguments.sizes), arguments.sizes,
                                   arguments.core_gds)
            if refusal:
                raise AalnaError(refusal)
            return 0
        if Path(arguments.out).is_dir():
            raise AalnaError(f"--out {arguments.out} is a folder; give the netlist file to write")
        out, count, total = write(arguments.gds, arguments.schematic, arguments.core, arguments.out)
    except AalnaError as error:
        print(f"stage1: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}: {count} devices as in {arguments.schematic}, {total * 1e15:.2f} fF in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
