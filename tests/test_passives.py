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
        "lumped coil model at 1 GHz, where the track's own capacitance takes under 0.1 % of the impedance",
        ".include inductors.spice",
        f"vin {node} 0 dc 0 ac 1",
        instance,
        ".control",
        "set num_threads=1",
        "op",
        "ac lin 1 1e9 1e9",
        f"let z = -v({node})/i(vin)",
        "let l_h = imag(z)/(2*pi*1e9)",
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


# leads

def grover_mutual_h(length_um, distance_um):
    # two equal parallel filaments side by side: (mu0 l / 2 pi) (asinh(l/d) - sqrt(1 + (d/l)^2) + d/l)
    ratio = distance_um / length_um
    return 2e-7 * length_um * 1e-6 * (math.asinh(1 / ratio) - math.sqrt(1 + ratio ** 2) + ratio)


def test_bar_inductance_by_hand():
    # 30 um of 2.2 um Metal5: 2e-7 * 30e-6 * (ln(60 / 2.69) + 0.50049 + 2.69 / 90)
    expected = 2e-7 * 30e-6 * (math.log(60 / 2.69) + 0.50049 + 2.69 / 90)
    assert passives.bar_inductance_h(30, 2.2, 0.49) == pytest.approx(expected)
    assert passives.bar_inductance_h(0, 2.2, 0.49) == 0


@pytest.mark.parametrize("arguments, message", [
    ((-0.001, 2.2, 0.49), "bar length"),
    ((30, 0, 0.49), "bar width"),
    ((30, 2.2, "thick"), "bar thickness"),
    ((float("nan"), 2.2, 0.49), "bar length"),
])
def test_bar_inductance_limits(arguments, message):
    with pytest.raises(AalnaError, match=message):
        passives.bar_inductance_h(*arguments)


def test_opposite_bars_against_grover():
    # 20 um bars, centres 5 um apart, one walked against the other
    hand = grover_mutual_h(20, 5)
    assert hand == pytest.approx(5.2557e-12, rel=1e-4)
    neumann = passives.mutual_inductance_h([(0, 0), (20, 0)], [(20, 5), (0, 5)])
    assert neumann == pytest.approx(-hand, rel=1e-6)
    assert passives.filament_mutual_h(20, 20, 0, 5) == pytest.approx(hand, rel=1e-9)

    # narrow bars: the geometric mean distance is within 0.1 % of the centre distance
    a = passives.bar("x", 0, 0, 20, 0.5, 0.49)
    b = passives.bar("x", 5, 0, 20, 0.5, 0.49)
    assert passives.bars_mutual_h([a], [b]) == pytest.approx(hand, rel=2e-3)
    own = 2 * passives.bar_inductance_h(20, 0.5, 0.49)
    assert passives.lead_pair_inductance_h([a], [b]) == pytest.approx(own - 2 * passives.bars_mutual_h([a], [b]))
    assert passives.lead_pair_inductance_h([a], [b]) == pytest.approx(own - 2 * hand, rel=1e-3)


def test_offset_filaments_against_neumann():
    for offset in (7, -12, 30):
        closed_form = passives.filament_mutual_h(10, 30, offset, 3)
        neumann = passives.mutual_inductance_h([(0, 0), (10, 0)], [(offset, 3), (offset + 30, 3)])
        assert closed_form == pytest.approx(neumann, rel=1e-6)


def test_strips_gmd():
    series = 1 / 12 + 1 / 60 + 1 / 168 + 1 / 360 + 1 / 660
    assert passives.strips_gmd_um(2.2, 2.2) == pytest.approx(2.2 * math.exp(-series))
    assert passives.strips_gmd_um(22, 2.2) == pytest.approx(22, rel=1e-3)
    with pytest.raises(AalnaError, match="overlap"):
        passives.strips_gmd_um(2.19, 2.2)


def test_bars_without_mutual():
    a = passives.bar("y", 0, 0, 20, 2.2, 0.49)
    across = passives.bar("x", 10, -5, 5, 2.2, 0.49)
    end_to_end = passives.bar("y", 0, 25, 45, 2.2, 0.49)
    stacked = passives.bar("y", 1.0, 0, 20, 2.2, 2.0)
    pad = passives.bar(None, 7.1, 0, 2.2, 2.2, 2.0)
    assert passives.bars_mutual_h([a], [across, end_to_end, stacked, pad]) == 0
    # side by side at exactly one mean width counts
    touching = passives.bar("y", 2.2, 0, 20, 2.2, 0.49)
    assert passives.bars_mutual_h([a], [touching]) > 0


@pytest.mark.parametrize("arguments, message", [
    (("z", 0, 0, 20, 2.2, 0.49), "bar axis"),
    (("y", "left", 0, 20, 2.2, 0.49), "bar position"),
    (("y", 0, 20, 20, 2.2, 0.49), "has no length"),
    (("y", 0, 0, 20, 0, 0.49), "bar width"),
    (("y", 0, 0, float("inf"), 2.2, 0.49), "bar end"),
])
def test_bar_limits(arguments, message):
    with pytest.raises(AalnaError, match=message):
        passives.bar(*arguments)


@pytest.mark.parametrize("arguments, message", [
    ((0, 20, 0, 5), "length a"),
    ((20, -1, 0, 5), "length b"),
    ((20, 20, 0, 0), "filament distance"),
    ((20, 20, None, 5), "filament offset"),
])
def test_filament_limits(arguments, message):
    passives.filament_mutual_h(20, 20, 0, 1e-6)
    with pytest.raises(AalnaError, match=message):
        passives.filament_mutual_h(*arguments)


# K line with leads

def test_k_rescaled_by_lead():
    # L 200 pH and a 20 pH lead on each coil, M 90 pH
    k = passives.model_coupling(90e-12, 200e-12, 20e-12, 200e-12, 20e-12)
    assert k == pytest.approx(90 / 220)
    assert k * math.sqrt(220e-12 * 220e-12) == pytest.approx(90e-12)
    assert passives.model_coupling(-90e-12, 200e-12, 0, 200e-12, 0) == pytest.approx(-0.45)


def test_k_limits():
    assert passives.model_coupling(219.9e-12, 200e-12, 20e-12, 200e-12, 20e-12) < 1
    with pytest.raises(AalnaError, match="which a K line cannot hold"):
        passives.model_coupling(220.1e-12, 200e-12, 20e-12, 200e-12, 20e-12)
    with pytest.raises(AalnaError, match="which a K line cannot hold"):
        passives.model_coupling(-220.1e-12, 200e-12, 20e-12, 200e-12, 20e-12)
    with pytest.raises(AalnaError, match="lead inductance of a"):
        passives.model_coupling(90e-12, 200e-12, -1e-15, 200e-12, 20e-12)
    with pytest.raises(AalnaError, match="lead inductance of b"):
        passives.model_coupling(90e-12, 200e-12, 20e-12, 200e-12, "20p")
    with pytest.raises(AalnaError, match="mutual inductance None"):
        passives.model_coupling(None, 200e-12, 20e-12, 200e-12, 20e-12)


def two_coil_deck(k, leads):
    return "\n".join([
        "two model coils with leads and a K line, mutual from the open-circuit voltage at 1 GHz",
        ".include inductors.spice",
        f"xla a 0 0 inductor w=5e-6 s=2.1e-6 d=99e-6 nr_r=1 lead={leads[0]:.6g}",
        f"xlb b 0 0 inductor w=5e-6 s=2.1e-6 d=80e-6 nr_r=1 lead={leads[1]:.6g}",
        f"kab l.xla.l1 l.xlb.l1 {k:.6f}",
        "iin 0 a dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 1 1e9 1e9",
        "let m_h = imag(v(b)) / (2 * pi * 1e9)",
        "print m_h",
        ".endc",
        ".end",
        "",
    ])


def test_k_with_leads_simulates_mutual(tmp_path):
    (tmp_path / "inductors.spice").write_text(passives.model_text())
    la = passives.wheeler_inductance_h(99, 5, 2.1, 1)
    lb = passives.wheeler_inductance_h(80, 5, 2.1, 1)
    mutual = -100e-12
    leads = (3.4e-12, 20.3e-12)
    k = passives.model_coupling(mutual, la, leads[0], lb, leads[1])
    figures = spice.run_deck(two_coil_deck(k, leads), tmp_path, expect=["m_h"])
    assert figures["m_h"] == pytest.approx(mutual, rel=0.01)

    # the K of the coils without their leads overstates the mutual
    plain = passives.model_coupling(mutual, la, 0, lb, 0)
    figures = spice.run_deck(two_coil_deck(plain, leads), tmp_path, name="plain", expect=["m_h"])
    assert figures["m_h"] / mutual > 1.04
