import argparse
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from aalna import AalnaError
from aalna import kit

CONTACT_REACH_UM = 0.5

ACTIV = (1, 0)
PSD = (14, 0)
NSD = (7, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
TRANS = (26, 0)

CONDUCTORS = {
    "cont": CONT,
    "metal1": METAL1,
    "via1": VIA1,
    "metal2": METAL2,
    "via2": VIA2,
    "metal3": METAL3,
}
CONNECTIONS = [
    ("cont", "metal1"),
    ("metal1", "via1"),
    ("via1", "metal2"),
    ("metal2", "via2"),
    ("via2", "metal3"),
]
LABEL_LAYERS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}


class GuardRingError(Exception):
    pass


@dataclass
class Result:
    passed: bool
    reason: str


def _region(layout, cell, layer):
    return db.Region(layout.begin_shapes(cell, layout.layer(*layer)))


def _um(box, dbu):
    return str(box.to_dtype(dbu))


def _load(gds_path, cell_name):
    path = Path(gds_path)
    if path.is_dir():
        raise GuardRingError(f"{path}: is a folder, not a GDS file")
    if not path.is_file():
        raise GuardRingError(f"{path}: file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        raise GuardRingError(f"{path}: cannot read layout ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise GuardRingError(f"{path}: cell '{cell_name}' not found")
    return layout, cell


def _grow(conductors, net):
    changed = True
    while changed:
        changed = False
        for a, b in CONNECTIONS + [(b, a) for a, b in CONNECTIONS]:
            grown = conductors[b].interacting(net[a]) | net[b]
            if grown.count() > net[b].count():
                net[b] = grown
                changed = True
    return net


def _label_net(layout, cell, conductors, label, path, cell_name):
    net = {name: db.Region() for name in conductors}
    found = False
    for metal, layer in LABEL_LAYERS.items():
        texts = db.Texts(layout.begin_shapes(cell, layout.layer(*layer)))
        texts = texts.with_text(label, False)
        if texts.is_empty():
            continue
        found = True
        under = conductors[metal].interacting(texts)
        if under.is_empty():
            raise GuardRingError(
                f"{path}: label '{label}' in cell '{cell_name}' is not over {metal}"
            )
        net[metal] += under
    if not found:
        raise GuardRingError(f"{path}: label '{label}' not found in cell '{cell_name}'")
    return _grow(conductors, net)


def _devices(layout, cell):
    boxes = []
    shapes = layout.begin_shapes(cell, layout.layer(*TRANS))
    while not shapes.at_end():
        polygon = shapes.shape().polygon
        if polygon is not None:
            boxes.append(db.Region(polygon.transformed(shapes.trans())))
        shapes.next()
    return boxes


def _by_size(region):
    box = region.bbox()
    return (region.area(), box.left, box.bottom)


def _rings_around(ptap, device):
    closed = []
    open_shapes = []
    for polygon in ptap.each_merged():
        shape = db.Region(polygon)
        holes = [polygon.each_point_hole(h) for h in range(polygon.holes())]
        if any((device - db.Region(db.Polygon(list(hole)))).is_empty() for hole in holes):
            closed.append(shape)
        elif device.bbox().inside(shape.bbox()) and device.interacting(shape).is_empty():
            open_shapes.append(shape)
    return sorted(closed, key=_by_size), sorted(open_shapes, key=_by_size)


def _judge_ring(ring, conductors, ground, reach, dbu):
    if not (ring - conductors["metal1"]).is_empty():
        return "is not fully covered by Metal1"

    contacts = conductors["cont"].inside(ring)
    if contacts.is_empty():
        return "has no Cont"
    far = ring - contacts.sized(reach)
    if not far.is_empty():
        return f"has no Cont within {CONTACT_REACH_UM} um at {_um(far.bbox(), dbu)}"

    if not contacts.not_interacting(ground["cont"]).is_empty():
        return "is not on the ground net"
    return None


def _good_ring(ptap, device, conductors, ground, reach, dbu):
    rings, open_shapes = _rings_around(ptap, device)
    faults = [f"ptap {_um(shape.bbox(), dbu)} around it is open" for shape in open_shapes]

    # smallest closed ring first
    for ring in rings:
        fault = _judge_ring(ring, conductors, ground, reach, dbu)
        if fault is None:
            return ring, []
        faults.append(f"ring {_um(ring.bbox(), dbu)} {fault}")
    return None, faults


def _plural(count, noun):
    return noun if count == 1 else noun + "s"


def check(gds_path, cell, input_label="in", ground_label="gnd"):
    path = Path(gds_path)
    layout, top = _load(path, cell)
    dbu = layout.dbu

    # conductors and label nets
    conductors = {name: _region(layout, top, layer) for name, layer in CONDUCTORS.items()}
    for region in conductors.values():
        region.merge()
    input_net = _label_net(layout, top, conductors, input_label, path, cell)
    ground = _label_net(layout, top, conductors, ground_label, path, cell)

    # input devices
    devices = _devices(layout, top)
    if not devices:
        raise GuardRingError(f"{path}: no TRANS device found in cell '{cell}'")
    inputs = [d for d in devices if not input_net["cont"].inside(d).is_empty()]
    if not inputs:
        return Result(False, f"no device on the input net '{input_label}'")
    inputs.sort(key=lambda d: (d.bbox().left, d.bbox().bottom))

    # a good ring for every input device
    ptap = (_region(layout, top, ACTIV) & _region(layout, top, PSD)) - _region(layout, top, NSD)
    reach = round(CONTACT_REACH_UM / dbu)
    good = {}
    failures = []
    for device in inputs:
        ring, faults = _good_ring(ptap, device, conductors, ground, reach, dbu)
        device_text = _um(device.bbox(), dbu)
        if ring is not None:
            good[_um(ring.bbox(), dbu)] = conductors["cont"].inside(ring).count()
        elif not faults:
            failures.append(f"no closed ptap ring around the input device {device_text}")
        else:
            reasons = "; ".join(faults)
            failures.append(f"no good ring around the input device {device_text}: {reasons}")
    if failures:
        return Result(False, " | ".join(failures))

    count = len(inputs)
    return Result(
        True,
        f"{count} {_plural(count, 'input device')}, {_plural(len(good), 'ring')} "
        f"{', '.join(good)} on '{ground_label}' with {sum(good.values())} contacts",
    )


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m aalna.checks.guard_ring",
        description="Check that every LNA input HBT sits inside a contacted, grounded ptap ring.",
    )
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--input", default="in")
    parser.add_argument("--ground", default="gnd")
    args = parser.parse_args(argv)

    try:
        # the layers are the kit's
        kit.check_pdk_setting()
        kit.kit_dir()
        result = check(args.gds, args.cell, args.input, args.ground)
    except (GuardRingError, AalnaError) as error:
        print(f"guard_ring: ERROR {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # a crash must not read as a layout failure, so it reports as an error
        traceback.print_exc()
        print(f"guard_ring: ERROR {args.gds}: check crashed ({error})", file=sys.stderr)
        return 2

    if result.passed:
        print(f"guard_ring: pass ({result.reason})")
        return 0
    print(f"guard_ring: FAIL {result.reason}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
