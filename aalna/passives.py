import collections
import math
import numbers
import sys

import numpy as np
from scipy.special import ellipe, ellipk

from aalna import AalnaError
from aalna import kit

sys.path.insert(0, str(kit.ROOT / "layout"))
from coils import kit_least_diameter_um as minimum_diameter_um  # noqa: E402

MU0 = 4e-7 * math.pi
Q_AT_20GHZ = 12.0
Q_FREQUENCY_HZ = 20e9

# octagon coefficients of the modified Wheeler formula, from Mohan et al.,
# "Simple Accurate Expressions for Planar Spiral Inductances", IEEE JSSC 1999
K1_OCTAGON = 2.25
K2_OCTAGON = 3.55

# inductor3 halves, see model_text
K_HALVES = 0.6

GAUSS_ORDER = 24
GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(GAUSS_ORDER)
CLOSE_UM = 1e-3


def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def positive(name, value):
    if not is_number(value) or value <= 0:
        raise AalnaError(f"{name} {value!r} must be a positive number")
    return float(value)


def not_negative(name, value):
    if not is_number(value) or value < 0:
        raise AalnaError(f"{name} {value!r} must be a number of at least 0")
    return float(value)


# coil geometry
# d of the kit inductor2 and inductor3 PCells is the inner diameter of the innermost turn,
# measured across flats of the octagon on the inner edge of the TopMetal2 track.

def check_coil(d_um, w_um, s_um, turns):
    for name, value in (("coil diameter (um)", d_um), ("coil width (um)", w_um), ("coil spacing (um)", s_um)):
        positive(name, value)
    if not is_number(turns) or turns < 1 or int(turns) != turns:
        raise AalnaError(f"coil turns {turns!r} must be a whole number of at least 1")
    turns = int(turns)

    # the kit PCell quietly raises d to its minimum; fail instead, so that a netlist value
    # never differs from the drawn coil
    smallest = minimum_diameter_um(w_um, s_um, turns)
    if d_um < smallest - 1e-6:
        raise AalnaError(
            f"coil diameter {d_um} um is below {smallest:.2f} um, the least that {turns} turns of "
            f"w={w_um} um and s={s_um} um need")
    return turns


def outer_diameter_um(d_um, w_um, s_um, turns):
    turns = check_coil(d_um, w_um, s_um, turns)
    return d_um + 2 * turns * w_um + 2 * (turns - 1) * s_um


def octagon_um(flats_um):
    """Corners of a regular octagon with flats at top and bottom, counter-clockwise from the bottom centre."""
    radius = flats_um / (2 * math.cos(math.pi / 8))
    points = [(0.0, -flats_um / 2)]
    for i in range(8):
        angle = math.radians(-67.5 + 45 * i)
        points.append((radius * math.cos(angle), radius * math.sin(angle)))
    points.append((0.0, -flats_um / 2))
    return points


def octagon_outline_um(d_um, w_um, s_um, turns):
    """Centre line of the track, terminal 1 on the outer turn to terminal 2 on the inner turn.

    Multi-turn coils are drawn as concentric octagons, each walked once counter-clockwise from
    the bottom centre and joined by a radial step of one pitch. The lead from the inner turn
    back out to the kit's second terminal is left out, because it crosses the turns at right
    angles and adds little.
    """
    turns = check_coil(d_um, w_um, s_um, turns)
    outer = outer_diameter_um(d_um, w_um, s_um, turns)
    path = []
    for i in range(turns):
        path += octagon_um(outer - w_um - 2 * i * (w_um + s_um))
    return path


# inductance

def wheeler_inductance_h(d_um, w_um, s_um, turns):
    turns = check_coil(d_um, w_um, s_um, turns)
    inner = d_um
    outer = outer_diameter_um(d_um, w_um, s_um, turns)
    average = (outer + inner) / 2 * 1e-6
    fill = (outer - inner) / (outer + inner)
    return K1_OCTAGON * MU0 * turns**2 * average / (1 + K2_OCTAGON * fill)


def path_points(path_um, closed=False, name="path"):
    try:
        points = [tuple(float(v) for v in point) for point in path_um]
    except (TypeError, ValueError):
        raise AalnaError(f"{name} holds a point that is not a pair or triple of numbers") from None
    if len(points) < 2:
        raise AalnaError(f"{name} has {len(points)} point(s), at least 2 are needed")
    for point in points:
        if len(point) not in (2, 3) or not all(math.isfinite(v) for v in point):
            raise AalnaError(f"{name} point {point} is not an (x, y) or (x, y, z) in um")
    array = np.array([point + (0.0,) * (3 - len(point)) for point in points]) * 1e-6
    if closed and np.linalg.norm(array[-1] - array[0]) * 1e6 > CLOSE_UM:
        raise AalnaError(f"{name} is not closed: it starts at {points[0]} and ends at {points[-1]} um")
    return array


def segments(points):
    starts, ends = points[:-1], points[1:]
    lengths = np.linalg.norm(ends - starts, axis=1)
    keep = lengths > 1e-12
    if not keep.any():
        raise AalnaError("path has no length")
    return starts[keep], ends[keep], lengths[keep]


def neumann_matrix(a_points, b_points, same=False):
    """Filament mutual inductance of every segment of path a with every segment of path b, in H.

    The integral along each b segment is done in closed form and the one along each a segment
    by Gauss-Legendre, which keeps the log singularity of segments that share a corner finite.
    """
    a_start, a_end, a_length = segments(a_points)
    b_start, b_end, b_length = segments(b_points)
    a_unit = (a_end - a_start) / a_length[:, None]
    b_unit = (b_end - b_start) / b_length[:, None]

    # nodes on a, shape (segments of a, nodes, 3)
    t = (GAUSS_NODES + 1) / 2
    nodes = a_start[:, None, :] + t[None, :, None] * (a_end - a_start)[:, None, :]
    offset = nodes[:, :, None, :] - b_start[None, None, :, :]
    along = np.einsum("ijkl,kl->ijk", offset, b_unit)
    r_start = np.linalg.norm(offset, axis=3)
    r_end = np.linalg.norm(nodes[:, :, None, :] - b_end[None, None, :, :], axis=3)
    length = b_length[None, None, :]

    # pick the form of the log that does not cancel for nodes on the line of the b segment
    with np.errstate(divide="ignore", invalid="ignore"):
        near_start = np.log((r_end + length - along) / (r_start - along))
        near_end = np.log((r_start + along) / (r_end - length + along))
    potential = np.where(along < length / 2, near_start, near_end)
    if same:
        potential[np.arange(len(a_length)), :, np.arange(len(a_length))] = 0.0
    if not np.all(np.isfinite(potential)):
        raise AalnaError("two path segments touch or overlap, so their mutual inductance is infinite")

    line_integral = np.einsum("ijk,j->ik", potential, GAUSS_WEIGHTS / 2) * a_length[:, None]
    return MU0 / (4 * math.pi) * (a_unit @ b_unit.T) * line_integral


def mutual_inductance_h(path_a_um, path_b_um, closed=False):
    """Signed mutual inductance of two filament paths, each walked from terminal 1 to terminal 2."""
    a_points = path_points(path_a_um, closed, "path a")
    b_points = path_points(path_b_um, closed, "path b")
    return float(neumann_matrix(a_points, b_points).sum())


def bar_inductance_h(length_um, w_um, t_um):
    """Self inductance of a straight bar of rectangular section (Greenhouse, IEEE Trans. PHP 1974, after Grover)."""
    not_negative("bar length (um)", length_um)
    positive("bar width (um)", w_um)
    positive("bar thickness (um)", t_um)
    if length_um == 0:
        return 0.0
    length, section = length_um * 1e-6, (w_um + t_um) * 1e-6
    return MU0 / (2 * math.pi) * length * (math.log(2 * length / section) + 0.50049 + section / (3 * length))


def greenhouse_inductance_h(path_um, w_um, t_um=3.0, closed=False):
    """Self inductance of a track along a polygonal path: bar self terms plus signed filament mutuals."""
    positive("track width (um)", w_um)
    positive("track thickness (um)", t_um)
    points = path_points(path_um, closed, "path")
    _, _, lengths = segments(points)
    mutual = neumann_matrix(points, points, same=True)
    return sum(bar_inductance_h(length * 1e6, w_um, t_um) for length in lengths) + float(mutual.sum())


def coupling(path_a_um, path_b_um, la_h, lb_h):
    positive("self inductance La (H)", la_h)
    positive("self inductance Lb (H)", lb_h)
    return mutual_inductance_h(path_a_um, path_b_um) / math.sqrt(la_h * lb_h)


def model_coupling(mutual_h, la_h, lead_a_h, lb_h, lead_b_h):
    """K of a SPICE K line between two model coils whose inductors hold L plus the leads, so that the
    simulated mutual is exactly mutual_h."""
    if not is_number(mutual_h):
        raise AalnaError(f"mutual inductance {mutual_h!r} H is not a number")
    total_a = positive("self inductance La (H)", la_h) + not_negative("lead inductance of a (H)", lead_a_h)
    total_b = positive("self inductance Lb (H)", lb_h) + not_negative("lead inductance of b (H)", lead_b_h)
    k = mutual_h / math.sqrt(total_a * total_b)
    if abs(k) >= 1:
        raise AalnaError(f"mutual inductance {mutual_h * 1e12:.2f} pH of coils of {total_a * 1e12:.2f} and "
                         f"{total_b * 1e12:.2f} pH gives a coupling of {k:.4f}, which a K line cannot hold")
    return k


# leads

Bar = collections.namedtuple("Bar", "axis across_um start_um end_um w_um t_um")
# Grover's series for the geometric mean distance of two equal strips side by side, d/w from 1 up
GMD_SERIES = (12, 60, 168, 360, 660)


def bar(axis, across_um, start_um, end_um, w_um, t_um):
    """A straight bar along axis x or y, its centre line at across_um on the other axis.

    A bar of axis None is a square pad, whose current runs through the via stack rather than along it,
    so it has self inductance but no mutual.
    """
    if axis not in ("x", "y", None):
        raise AalnaError(f"bar axis {axis!r} must be 'x', 'y' or None")
    for name, value in (("bar position (um)", across_um), ("bar start (um)", start_um), ("bar end (um)", end_um)):
        if not is_number(value):
            raise AalnaError(f"{name} {value!r} is not a number")
    if end_um <= start_um:
        raise AalnaError(f"bar from {start_um} to {end_um} um has no length")
    return Bar(axis, float(across_um), float(start_um), float(end_um), positive("bar width (um)", w_um),
               positive("bar thickness (um)", t_um))


def filament_mutual_h(length_a_um, length_b_um, offset_um, distance_um):
    """Mutual inductance of two parallel filaments distance_um apart with currents the same way (Grover),
    b starting offset_um along the axis from the start of a."""
    length_a = positive("filament length a (um)", length_a_um)
    length_b = positive("filament length b (um)", length_b_um)
    distance = positive("filament distance (um)", distance_um)
    if not is_number(offset_um):
        raise AalnaError(f"filament offset {offset_um!r} um is not a number")

    def term(x):
        return x * math.asinh(x / distance) - math.hypot(x, distance)

    total = term(offset_um + length_b) - term(offset_um + length_b - length_a) - term(offset_um) \
        + term(offset_um - length_a)
    return MU0 / (4 * math.pi) * total * 1e-6


def strips_gmd_um(distance_um, w_um):
    ratio = positive("strip distance (um)", distance_um) / positive("strip width (um)", w_um)
    if ratio < 1:
        raise AalnaError(f"strips of {w_um} um with centres {distance_um} um apart overlap")
    return distance_um * math.exp(-sum(1 / (c * ratio ** (2 * n)) for n, c in enumerate(GMD_SERIES, 1)))


def bars_mutual_h(bars_a, bars_b):
    """Mutual inductance of two groups of bars, currents the same way along each axis.

    Bars at right angles and pads have none. Bars whose plans overlap across their axis (end to end on
    one line, or stacked) are left out. In an extraction these are lead ends, whose current does not run
    along the longer side that names their axis.
    """
    total = 0.0
    for a in bars_a:
        for b in bars_b:
            if a.axis is None or a.axis != b.axis:
                continue
            distance = abs(a.across_um - b.across_um)
            width = (a.w_um + b.w_um) / 2
            if distance < width:
                continue
            total += filament_mutual_h(a.end_um - a.start_um, b.end_um - b.start_um, b.start_um - a.start_um,
                                       strips_gmd_um(distance, width))
    return total


def lead_pair_inductance_h(bars_a, bars_b):
    """Inductance of a coil's two leads, which carry opposite currents: La + Lb - 2 Mab."""
    own = sum(bar_inductance_h(b.end_um - b.start_um, b.w_um, b.t_um) for b in list(bars_a) + list(bars_b))
    return own - 2 * bars_mutual_h(bars_a, bars_b)


def circle_loop_um(radius_um, sides=128, z_um=0.0):
    """Closed polygon of a circular loop in the plane z, counter-clockwise seen from +z."""
    positive("loop radius (um)", radius_um)
    if not is_number(sides) or sides < 3 or int(sides) != sides:
        raise AalnaError(f"loop sides {sides!r} must be a whole number of at least 3")
    angles = np.linspace(0.0, 2 * math.pi, int(sides) + 1)
    points = [(radius_um * math.cos(a), radius_um * math.sin(a), z_um) for a in angles]
    points[-1] = points[0]
    return points


def coaxial_loops_mutual_h(a_um, b_um, z_um):
    """Mutual inductance of two coaxial circular filaments of radii a and b, z apart."""
    positive("loop radius a (um)", a_um)
    positive("loop radius b (um)", b_um)
    if not is_number(z_um):
        raise AalnaError(f"loop distance {z_um!r} um is not a number")
    if a_um == b_um and z_um == 0:
        raise AalnaError(f"loops of radius {a_um} um at z=0 coincide, so their mutual inductance is infinite")
    a, b, z = a_um * 1e-6, b_um * 1e-6, z_um * 1e-6
    m = 4 * a * b / ((a + b) ** 2 + z**2)
    k = math.sqrt(m)

    # scipy takes the parameter m = k^2, not the modulus k
    return MU0 * math.sqrt(a * b) * ((2 / k - k) * ellipk(m) - 2 / k * ellipe(m))


# loss

def series_resistance_ohm(l_h, q=Q_AT_20GHZ, f_hz=Q_FREQUENCY_HZ):
    positive("inductance (H)", l_h)
    positive("Q", q)
    positive("frequency (Hz)", f_hz)
    return 2 * math.pi * f_hz * l_h / q


# spice model

def wheeler_lines():
    # ngspice numparam has no pi, so the constants are written out as numbers
    return [
        ".param dout={d+2*nr_r*w+2*(nr_r-1)*s}",
        f".param mu0={MU0:.10e}",
        f".param lcoil={{{K1_OCTAGON}*mu0*nr_r*nr_r*(dout+d)/2/(1+{K2_OCTAGON}*(dout-d)/(dout+d))}}",
    ]


def capacitance_lines():
    """.param lines of a coil's own capacitance, the formulas of extract.coil_capacitance_f in metres."""
    metal = kit.METALS["TopMetal2"]
    side, offset = kit.SIDEWALL["TopMetal2"]
    apothem = f"{kit.TRACK_PER_APOTHEM:.9f}"
    return [
        f".param track={{{apothem}*(nr_r*(d+w)/2+(w+s)*nr_r*(nr_r-1)/2)}}",
        f".param facing={{(nr_r-1)*({apothem}*((d+w)/2+(w+s)*(nr_r-1)/2)"
        f"-2*({kit.CROSSING_S:.9f}*s+{kit.CROSSING_W:.9f}*w))}}",
        f".param csub={{(track-s)*(w*{metal['area'] * 1e-6:.6g}+2*{metal['fringe'] * 1e-12:.6g})"
        f"+2*w*{metal['fringe'] * 1e-12:.6g}}}",
        f".param cends={{{side * 1e-18:.6g}*facing/(s+{offset * 1e-6:.6g})/(nr_r*nr_r)}}",
    ]


def model_text():
    """Text of models/inductors.spice: L, R and the track's own capacitance of the kit inductor2 symbol, and
    L and R of the inductor3 symbol."""
    loss = f"{2 * math.pi:.10f}*{Q_FREQUENCY_HZ / 1e9:g}e9/{Q_AT_20GHZ:g}"
    metal = kit.METALS["TopMetal2"]
    side, offset = kit.SIDEWALL["TopMetal2"]
    return "\n".join([
        "* written by aalna/passives.py (model_text), lumped coils for the SG13G2 inductor and inductor3",
        "* symbols. L is the modified Wheeler value of an octagonal spiral (Mohan et al., IEEE JSSC 1999)",
        f"* with d the inner diameter across flats, and R = 2 pi {Q_FREQUENCY_HZ / 1e9:g} GHz L / {Q_AT_20GHZ:g}.",
        "* The track's own capacitance follows aalna/extract.py (coil_capacitance_f). csub is the TopMetal2",
        f"* area ({metal['area']:g} aF/um2) and fringe ({metal['fringe']:g} aF/um) of every turn less the lead slot,",
        "* half at each end to the substrate pin b. cends joins the ends: neighbouring turns face each other",
        f"* across s at {side:g} aF / (s + {offset:g} um) per um of run, and each pair sees 1/nr_r of the",
        "* coil's voltage. The own extraction writes only what lies outside this model (leads, wiring and the",
        "* capacitance between coils). lead and rlead are the inductance and resistance of the coil's two",
        "* leads in series as drawn, and clead_p and clead_m the capacitance of each lead. The extraction sets",
        "* lead only, because its own elements hold the leads' resistance and capacitance, and a schematic sets",
        "* all four from the drawn cell.",
        "",
        ".subckt inductor p m b w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1 lead=0 rlead=0 clead_p=0 clead_m=0",
        *wheeler_lines(),
        f".param rcoil={{{loss}*lcoil}}",
        *capacitance_lines(),
        "l1 p mid {lcoil+lead}",
        "r1 mid m {rcoil+rlead}",
        "csub_p p b {csub/2+clead_p}",
        "csub_m m b {csub/2+clead_m}",
        "cends p m {cends}",
".ends inductor",
        "",
        "* The halves LA-LC and LC-LB share the Wheeler total between LA and LB, so each is",
        f"* L/(2(1+k)) with k={K_HALVES:g}. The filament model of aalna/passives.py gives 0.52 to 0.67",
        "* for two-turn coils of d 26 to 150 um, and only the centre-tap inductances depend on k.",
        ".subckt inductor3 LA LC LB B w=2e-6 s=2.1e-6 d=25.84e-6 nr_r=2",
        *wheeler_lines(),
        f".param lhalf={{lcoil/(2*(1+{K_HALVES:g}))}}",
        f".param rhalf={{{loss}*lcoil/2}}",
        "l1 LA mid1 {lhalf}",
        "r1 mid1 LC {rhalf}",
        "l2 LC mid2 {lhalf}",
        "r2 mid2 LB {rhalf}",
        f"k12 l1 l2 {K_HALVES:g}",
        ".ends inductor3",
        "",
    ])
