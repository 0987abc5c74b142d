import csv
import math
from pathlib import Path

import pytest

from aalna import AalnaError
from aalna import passives
from aalna import spice

FIXTURE = Path(__file__).resolve().parent / "fixtures" / "inductor_lestim.csv"


def kit_rows():
    with open(FIXTURE) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = []
    for row in csv.DictReader(lines):
        rows.append({
            "cell": row["cell"],
            "geometry": (float(row["d_um"]), float(row["w_um"]), float(row["s_um"]), int(row["nr_r"])),
            "lestim_h": float(row["lestim_ph"]) * 1e-12,
            "default": row["default_geometry"] == "1",
            "inner_um": float(row["tm2_inner_flats_um"]),
            "outer_um": float(row["tm2_outer_flats_um"]),
        })
    return rows


def row_id(row):
    d, w, s, turns = row["geometry"]
    return f"{row['cell']}-d{d:g}-w{w:g}-n{turns}"


ROWS = kit_rows()
# this kit's lEstim is a fixed parameter default, so it speaks only for the default geometry
DEFAULT_ROWS = [row for row in ROWS if row["default"]]
LARGE_ROWS = [row for row in ROWS if row["geometry"][0] >= 40]


# geometry

@pytest.mark.parametrize("row", ROWS, ids=row_id)
def test_diameter_is_inner_flats(row):
    d, w, s, turns = row["geometry"]
    assert row["inner_um"] == pytest.approx(d, abs=0.01)
    # the kit draws its turn pitch 0.01 um wider than w + s
    assert row["outer_um"] == pytest.approx(passives.outer_diameter_um(d, w, s, turns), abs=0.02 * turns)


def test_outline_turns():
    path = passives.octagon_outline_um(60, 5, 2.1, 2)
    assert len(path) == 20
    assert path[0] == pytest.approx((0.0, -(84.2 - 5) / 2))
    assert path[-1] == pytest.approx((0.0, -(60 + 5) / 2))


# inductance

@pytest.mark.parametrize("row", DEFAULT_ROWS, ids=row_id)
def test_wheeler_against_lestim(row):
    wheeler = passives.wheeler_inductance_h(*row["geometry"])
    print(f"{row_id(row)}: lEstim {row['lestim_h'] * 1e12:.2f} pH, Wheeler {wheeler * 1e12:.2f} pH")
    assert wheeler == pytest.approx(row["lestim_h"], rel=0.15)


@pytest.mark.parametrize("row", LARGE_ROWS, ids=row_id)
def test_greenhouse_against_wheeler(row):
    d, w, s, turns = row["geometry"]
    wheeler = passives.wheeler_inductance_h(d, w, s, turns)
    greenhouse = passives.greenhouse_inductance_h(passives.octagon_outline_um(d, w, s, turns), w)
    print(f"{row_id(row)}: Wheeler {wheeler * 1e12:.1f} pH, Greenhouse {greenhouse * 1e12:.1f} pH")
    assert greenhouse == pytest.approx(wheeler, rel=0.15)


@pytest.mark.parametrize("z_um", [0.0, 5.0])
def test_coaxial_loops(z_um):
    outer = passives.circle_loop_um(50.0, 128)
    inner = passives.circle_loop_um(40.0, 128, z_um)
    neumann = passives.mutual_inductance_h(outer, inner, closed=True)
    closed_form = passives.coaxial_loops_mutual_h(50.0, 40.0, z_um)
    print(f"z={z_um} um: Neumann {neumann * 1e12:.3f} pH, closed form {closed_form * 1e12:.3f} pH")
    assert neumann == pytest.approx(closed_form, rel=0.02)


def test_mutual_sign():
    outer = passives.circle_loop_um(50.0, 64)
    inner = passives.circle_loop_um(40.0, 64, 5.0)
    forward = passives.mutual_inductance_h(outer, inner)
    assert forward > 0
    assert passives.mutual_inductance_h(outer, inner[::-1]) == pytest.approx(-forward)

    spiral = passives.octagon_outline_um(60, 5, 2.1, 2)
    loop = passives.octagon_um(120)
    forward = passives.mutual_inductance_h(spiral, loop)
    assert forward > 0
    assert passives.mutual_inductance_h(spiral[::-1], loop) == pytest.approx(-forward)


def test_concentric_octagon_coupling():
    outer, inner = passives.octagon_um(100), passives.octagon_um(80)
    l_outer = passives.greenhouse_inductance_h(outer, 5, closed=True)
    l_inner = passives.greenhouse_inductance_h(inner, 5, closed=True)
    k = passives.coupling(outer, inner, l_outer, l_inner)
    print(f"k of octagons with flats 100 and 80 um: {k:.3f}")
    assert 0.4 < k < 0.6


def test_series_resistance():
    assert passives.series_resistance_ohm(1e-9) == pytest.approx(2 * math.pi * 20e9 * 1e-9 / 12)


# limits

def test_turns_limit():
    passives.wheeler_inductance_h(100, 5, 2.1, 1)
    with pytest.raises(AalnaError, match="turns 0"):
        passives.wheeler_inductance_h(100, 5, 2.1, 0)
    with pytest.raises(AalnaError, match="turns 1.5"):
        passives.wheeler_inductance_h(100, 5, 2.1, 1.5)


@pytest.mark.parametrize("argument", [0, 1, 2])
def test_zero_size_fails(argument):
    values = [100, 5, 2.1]
    values[argument] = 0
    with pytest.raises(AalnaError, match=" 0 must be"):
        passives.wheeler_inductance_h(*values, 1)


def test_diameter_limit():
    smallest = passives.minimum_diameter_um(2, 2.1, 2)
    assert smallest == pytest.approx(25.84)
    passives.wheeler_inductance_h(smallest, 2, 2.1, 2)
    with pytest.raises(AalnaError, match="25.83"):
        passives.wheeler_inductance_h(25.83, 2, 2.1, 2)


def test_path_limits():
    loop = passives.octagon_um(100)
    passives.greenhouse_inductance_h(loop, 5, closed=True)
    with pytest.raises(AalnaError, match="not closed"):
        passives.greenhouse_inductance_h(loop[:-1], 5, closed=True)
    with pytest.raises(AalnaError, match="not closed"):
        passives.mutual_inductance_h(loop, loop[:-1], closed=True)
    with pytest.raises(AalnaError, match="1 point"):
        passives.mutual_inductance_h([(0, 0)], loop)


# spice model

def deck(instance, node):
    return "\n".join([
        "lumped coil model at 20 GHz",
        ".include inductors.spice",
        f"vin {node} 0 dc 0 ac 1",
        instance,
        ".control",
        "set num_threads=1",
        "op",
        "ac lin 1 20e9 20e9",
        f"let z = -v({node})/i(vin)",
        "let l_h = imag(z)/(2*pi*20e9)",
        "let r_ohm = real(z)",
        "print l_h r_ohm",
        ".endc",
        ".end",
        "",
    ])


def test_inductor_deck(tmp_path):
    (tmp_path / "inductors.spice").write_text(passives.model_text())
    figures = spice.run_deck(
        deck("xl1 a 0 0 inductor w=5e-6 s=2.1e-6 d=100e-6 nr_r=1", "a"), tmp_path, expect=["l_h", "r_ohm"])
    wheeler = passives.wheeler_inductance_h(100, 5, 2.1, 1)
    assert figures["l_h"] == pytest.approx(wheeler, rel=0.01)
    assert figures["r_ohm"] == pytest.approx(passives.series_resistance_ohm(wheeler), rel=0.01)


def test_inductor3_deck(tmp_path):
    (tmp_path / "inductors.spice").write_text(passives.model_text())
    figures = spice.run_deck(
        deck("xl3 a tap 0 0 inductor3 w=5e-6 s=2.1e-6 d=100e-6 nr_r=2", "a"), tmp_path,
        expect=["l_h", "r_ohm"])
    wheeler = passives.wheeler_inductance_h(100, 5, 2.1, 2)
    assert figures["l_h"] == pytest.approx(wheeler, rel=0.01)
    assert figures["r_ohm"] == pytest.approx(passives.series_resistance_ohm(wheeler), rel=0.01)
