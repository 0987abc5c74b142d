import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

from aalna import AalnaError
from aalna import passives

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import coil_draw  # noqa: E402
import coils  # noqa: E402

# the cells of study/coils/multiturn_study.py: d, w, s, turns, leads
STUDY = [(60.0, 5.0, 2.1, 2, "down"), (85.0, 5.0, 2.1, 3, "down"), (100.0, 5.0, 2.1, 3, "up")]
TOPMETAL2_UM = 3.0


def study_id(coil):
    d, w, s, turns, leads = coil
    return f"d{d:g}-n{turns}-{leads}"


def length_um(path):
    return sum(math.dist(a, b) for a, b in zip(path, path[1:]))


# centre line

def test_two_turn_centre_line_length():
    _, path = coils.spiral_shapes(60, 5, 2.1, 2, 0, 0, lead_length_um=3.0)

    # centre-line apothems 39.6 and 32.5 um, half flats 16.405 and 13.46 um on the 5 nm grid
    root = math.sqrt(2)
    outer = 8 * 16.405 + 4 * root * (39.6 - 16.405)
    inner = 8 * 13.46 + 4 * root * (32.5 - 13.46)

    # the lead slot (s + w) leaves the outer bottom flat; the crossing takes a pitch of 7.1 um off the top
    # flat of both turns and adds two 45 degree steps across it; each lead runs from y -45.1 to -39.6
    expected = outer + inner - 7.1 - 2 * 7.1 + 2 * root * 7.1 + 2 * 5.5
    assert expected == pytest.approx(487.619, abs=1e-3)
    assert length_um(path) == pytest.approx(expected, abs=1e-9)
    assert path[0] == pytest.approx((-3.55, -45.1))
    assert path[-1] == pytest.approx((3.55, -45.1))


@pytest.mark.parametrize("coil", STUDY, ids=study_id)
def test_centre_line_turns_one_way(coil):
    d, w, s, turns, leads = coil
    _, path = coils.spiral_shapes(d, w, s, turns, 0, 0, leads=leads)
    centre = (0.0, 0.0)
    winding = 0.0
    for a, b in zip(path, path[1:]):
        angle = math.atan2(b[1] - centre[1], b[0] - centre[0]) - math.atan2(a[1] - centre[1], a[0] - centre[0])
        winding += (angle + math.pi) % (2 * math.pi) - math.pi
    # leads down walk clockwise, their mirror image counter-clockwise
    assert winding / (2 * math.pi) == pytest.approx(turns * (-1 if leads == "down" else 1), abs=0.05)


def test_one_turn_spiral_is_the_single_turn_coil():
    shapes, path, pin_centre, _ = coils.coil_shapes(60, 5, 0, 0, coils.LEAD_GAP_UM, 3.0, "down")
    spiral, spiral_path = coils.spiral_shapes(60, 5, coils.LEAD_GAP_UM, 1, 0, 0, lead_length_um=3.0)
    assert spiral_path == path
    assert spiral["rings"] == [(shapes["outer"], shapes["inner"])]
    assert spiral["pins"][0] == (*shapes["pin_la"][0], *shapes["pin_la"][1])
    assert spiral["pins"][1][1] == pytest.approx(pin_centre - 1.0)


# inductance

@pytest.mark.parametrize("coil", STUDY, ids=study_id)
def test_drawn_inductance(coil):
    d, w, s, turns, leads = coil
    _, path = coils.spiral_shapes(d, w, s, turns, 0, 0, leads=leads)
    drawn = passives.greenhouse_inductance_h(path, w, TOPMETAL2_UM)
    wheeler = passives.wheeler_inductance_h(d, w, s, turns)
    outline = passives.greenhouse_inductance_h(passives.octagon_outline_um(d, w, s, turns), w, TOPMETAL2_UM)
    print(f"{study_id(coil)}: drawn Greenhouse {drawn * 1e12:.1f} pH, Wheeler {wheeler * 1e12:.1f} pH "
          f"({drawn / wheeler - 1:+.1%}), concentric outline {outline * 1e12:.1f} pH")

    # Greenhouse runs 9 to 11 % below Wheeler for these coils
    assert 0.85 * wheeler < drawn < wheeler
    # the crossings and leads move it by little from concentric rings joined by radial steps
    assert drawn == pytest.approx(outline, rel=0.03)


def test_turns_add_inductance():
    single = passives.greenhouse_inductance_h(coils.spiral_shapes(60, 5, 2.1, 1, 0, 0)[1], 5, TOPMETAL2_UM)
    double = passives.greenhouse_inductance_h(coils.spiral_shapes(60, 5, 2.1, 2, 0, 0)[1], 5, TOPMETAL2_UM)
    # two turns of nearly the same size hold close to four times one turn, less the spread of their radii
    assert 3.0 < double / single < 4.0


# bad sizes

@pytest.mark.parametrize("turns", [0, 4, 1.5, -1, True, "2", None])
def test_bad_turns(turns):
    with pytest.raises(ValueError, match="turns"):
        coils.spiral_centre_line(60, 5, 2.1, turns, 0, 0, -45.1)
    with pytest.raises(ValueError, match="turns"):
        coils.spiral_shapes(60, 5, 2.1, turns, 0, 0)


@pytest.mark.parametrize("turns", [1, 2, 3])
def test_diameter_below_least(turns):
    least = coils.least_diameter_um(5, 2.1, turns)
    coils.spiral_shapes(least, 5, 2.1, turns, 0, 0)
    with pytest.raises(ValueError, match="below"):
        coils.spiral_shapes(least - 0.01, 5, 2.1, turns, 0, 0)


@pytest.mark.parametrize("d, w, s", [(60.005, 5, 2.1), (60, 5.005, 2.1), (60, 5, 2.105), (60, 2.0, 2.1), (60, 5, 2.0),
                                     (0, 5, 2.1), (60, -5, 2.1), (float("nan"), 5, 2.1)])
def test_bad_sizes(d, w, s):
    with pytest.raises(ValueError):
        coils.spiral_shapes(d, w, s, 2, 0, 0)


def test_bad_leads():
    with pytest.raises(ValueError, match="leads"):
        coils.spiral_shapes(60, 5, 2.1, 2, 0, 0, leads="left")


def test_model_sizes_can_be_drawn():
    # every d that the model takes can be drawn, so a sized coil never fails in layout alone
    for turns in (1, 2, 3):
        for w in (2.01, 3.0, 5.0, 8.0, 12.0):
            for s in (2.01, 2.1, 3.0):
                assert coils.least_diameter_um(w, s, turns) <= passives.minimum_diameter_um(w, s, turns)
    # the kit's 3-turn least d is larger, because its leads pass inside the crossing
    with pytest.raises(AalnaError, match="below"):
        passives.wheeler_inductance_h(60, 5, 2.1, 3)


# drawing, measured as the kit LVS deck measures it

def measure(d, w, s, turns, leads):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("coil")
    coil_draw.draw_spiral(cell, d, w, s, turns, 0, 0, leads=leads)

    def shapes(layer):
        return db.Region(cell.shapes(layout.layer(*layer)))

    marker = shapes(coil_draw.IND).merged()
    core = (shapes(coil_draw.TOPMETAL2) + shapes(coil_draw.TOPMETAL1)).merged() & marker
    track = (shapes(coil_draw.TOPMETAL2) & core).merged()
    limit = max(edge.length() for edge in marker.edges().each())
    widths = [pair.distance() for pair in track.width_check(limit, metrics=db.Metrics.Projection,
                                                              min_projection=10).each() if pair.distance() > 0]
    spaces = [pair.distance() for pair in track.space_check(limit, metrics=db.Metrics.Projection).each()]
    width, space = min(widths) * layout.dbu, min(spaces) * layout.dbu
    pieces = track.count()
    diameter = core.bbox().width() * layout.dbu - 2 * (pieces - 1) * space - 2 * pieces * width
    return layout, cell, {"w": width, "s": space, "d": diameter, "nr_r": pieces}


@pytest.mark.parametrize("coil", STUDY, ids=study_id)
def test_drawn_coil_measures_as_sized(coil):
    d, w, s, turns, leads = coil
    layout, cell, found = measure(d, w, s, turns, leads)
    print(f"{study_id(coil)}: {found}")
    assert found["nr_r"] == turns
    for name, value in (("w", w), ("s", s), ("d", d)):
        assert found[name] == pytest.approx(value, rel=0.001)

    # every corner on the 5 nm grid
    for layer in (coil_draw.TOPMETAL2, coil_draw.TOPMETAL1, coil_draw.TOPVIA2, coil_draw.IND, coil_draw.IND_PIN):
        for polygon in db.Region(cell.shapes(layout.layer(*layer))).each():
            assert all(point.x % 5 == 0 and point.y % 5 == 0 for point in polygon.each_point_hull())
