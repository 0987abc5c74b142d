import math

import numpy as np

from aalna import AalnaError

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19
T0_K = 290.0

# the four source impedances of a noise-parameter extraction, spread around 50 ohm
SOURCE_IMPEDANCES = (50 + 0j, 100 + 0j, 25 + 25j, 25 - 25j)


def source_element_values(zs, frequency_hz):
    """Series R, L and C that give zs at one frequency; the unused reactance is made negligible."""
    if zs.real <= 0:
        raise AalnaError(f"source impedance {zs} has no positive real part")
    omega = 2 * math.pi * frequency_hz
    if zs.imag >= 0:
        return zs.real, max(zs.imag / omega, 1e-15), 1e-6
    return zs.real, 1e-15, -1 / (omega * zs.imag)


def source_lines(frequency_hz, node="in"):
    """Source EMF with a noiseless series R, L and C (a DC block) into node.

    The source resistor is noiseless and 4kT0 Re(Zs) is added when the noise figure is formed, because
    ngspice 45 does not give a resistor with temp=16.85 a noise temperature of 290 K.
    """
    r, l, c = source_element_values(SOURCE_IMPEDANCES[0], frequency_hz)
    return "\n".join([
        "vin src 0 dc 0 ac 1",
        f"rsrc src srcr {r} noisy=0",
        f"lsrc srcr srcl {l}",
        f"csrc srcl {node} {c}",
    ])


def noise_commands(frequency_hz, output="out", impedances=SOURCE_IMPEDANCES, generators=()):
    """Control lines: one .noise run per source impedance, each printing inoise_K.

    generators are ngspice's names of single noise sources (the vector name without onoise_). With them,
    each run also prints the total output noise as onoise_K and each source's output noise as onoise_K_J.
    """
    summary = " 1" if generators else ""
    lines = []
    for index, zs in enumerate(impedances):
        r, l, c = source_element_values(complex(zs), frequency_hz)
        lines += [
            f"alter rsrc = {r!r}",
            f"alter lsrc = {l!r}",
            f"alter csrc = {c!r}",
            f"noise v({output}) vin lin 1 {frequency_hz!r} {frequency_hz!r}{summary}",
            f"let inoise_{index} = inoise_spectrum",
            f"print inoise_{index}",
        ]
        if generators:
            lines += [f"let onoise_{index} = onoise_spectrum", f"print onoise_{index}"]
        for number, name in enumerate(generators):
            lines += [f"let onoise_{index}_{number} = onoise_{name}", f"print onoise_{index}_{number}"]
    return "\n".join(lines)


def noise_factor(inoise_v, zs):
    """F from the input-referred noise of a noiseless source, referred to 4kT0 Re(Zs)."""
    zs = complex(zs)
    if zs.real <= 0:
        raise AalnaError(f"source impedance {zs} has no positive real part")
    if not math.isfinite(inoise_v) or inoise_v < 0:
        raise AalnaError(f"input-referred noise {inoise_v} V/rtHz is not a finite positive number")
    return 1 + inoise_v ** 2 / (4 * K_BOLTZMANN * T0_K * zs.real)


def db(factor):
    return 10 * math.log10(factor)


def noise_parameters(impedances, factors):
    """Fmin, Yopt and Rn from four noise factors at four source impedances.

    F = A + B (Gs + Bs^2/Gs) + C/Gs + D Bs/Gs with A = Fmin - 2 Rn Gopt, B = Rn,
    C = Rn |Yopt|^2 and D = -2 Rn Bopt.
    """
    if len(impedances) != 4 or len(factors) != 4:
        raise AalnaError("noise parameters need exactly four source impedances and four noise factors")
    rows = []
    for zs in impedances:
        ys = 1 / complex(zs)
        g, b = ys.real, ys.imag
        rows.append([1.0, g + b * b / g, 1 / g, b / g])
    matrix = np.array(rows)
    if abs(np.linalg.det(matrix)) < 1e-12 * np.abs(matrix).max() ** 4:
        raise AalnaError("the four source impedances do not determine the noise parameters")
    a, rn, c, d = np.linalg.solve(matrix, np.array(factors, dtype=float))
    if rn <= 0:
        raise AalnaError(f"noise parameters are not physical: Rn = {rn:.4g} ohm")
    b_opt = -d / (2 * rn)
    g_opt_squared = c / rn - b_opt ** 2
    if g_opt_squared <= 0:
        raise AalnaError(f"noise parameters are not physical: Gopt^2 = {g_opt_squared:.4g} S^2")
    g_opt = math.sqrt(g_opt_squared)
    f_min = a + 2 * rn * g_opt
    if f_min < 1:
        raise AalnaError(f"noise parameters are not physical: Fmin = {f_min:.4g}")
    return f_min, complex(g_opt, b_opt), rn


def noise_factor_at(zs, f_min, y_opt, rn):
    ys = 1 / complex(zs)
    return f_min + rn / ys.real * abs(ys - y_opt) ** 2


def input_share(inoise_v, onoise_v, part_v, zs):
    """One noise source's share of F: its output noise referred to the input by the stage's gain, over 4kT0 Re(Zs)."""
    zs = complex(zs)
    if zs.real <= 0:
        raise AalnaError(f"source impedance {zs} has no positive real part")
    for name, value in (("input-referred", inoise_v), ("output", onoise_v), ("source output", part_v)):
        if not math.isfinite(value) or value < 0:
            raise AalnaError(f"{name} noise {value} V/rtHz is not a finite positive number")
    if onoise_v == 0 or part_v > onoise_v:
        raise AalnaError(f"source output noise {part_v} V/rtHz does not fit in the total of {onoise_v} V/rtHz")
    return (inoise_v * part_v / onoise_v) ** 2 / (4 * K_BOLTZMANN * T0_K * zs.real)


def inoise_without(inoise_v, onoise_v, parts_v):
    """Input-referred noise with some sources taken out; ngspice adds uncorrelated powers, so they subtract."""
    if not math.isfinite(onoise_v) or onoise_v <= 0:
        raise AalnaError(f"output noise {onoise_v} V/rtHz is not a finite positive number")
    if any(not math.isfinite(part) or part < 0 for part in parts_v):
        raise AalnaError(f"source output noise {list(parts_v)} V/rtHz holds a value that is not a finite positive number")
    remaining = 1 - sum((part / onoise_v) ** 2 for part in parts_v)
    if remaining <= 0:
        raise AalnaError(f"the sources taken out hold {1 - remaining:.4g} of the output noise power, not less than all")
    return inoise_v * math.sqrt(remaining)


def band_worst(inoise_v, points, source_ohm=50.0):
    """Index in the sweep of the point of highest NF among the band points, and that NF in dB, from the
    input-referred noise of a noiseless source."""
    points = np.asarray(points)
    nf_db = np.array([db(noise_factor(abs(value), source_ohm)) for value in np.asarray(inoise_v)[points]])
    worst = int(np.argmax(nf_db))
    return int(points[worst]), float(nf_db[worst])


def band_noise_figures(frequency_hz, inoise_v, points, source_ohm=50.0):
    """Highest NF over the band points, from the input-referred noise of a noiseless source."""
    picked, nf_db = band_worst(inoise_v, points, source_ohm)
    return {"nf_max_db": nf_db, "nf_max_ghz": float(np.asarray(frequency_hz)[picked] / 1e9)}


def output_share(onoise_v, parts_v):
    """Share of the output noise power that some of the noise generators hold.

    ngspice adds the generators' powers, uncorrelated, into the total, so the share is the sum of their squares
    over its square. With a noiseless source the total is the circuit's own noise, and the share is that of F - 1.
    """
    if not math.isfinite(onoise_v) or onoise_v <= 0:
        raise AalnaError(f"output noise {onoise_v} V/rtHz is not a finite positive number")
    parts = list(parts_v)
    if not parts:
        raise AalnaError("no noise generator to take a share of the output noise")
    if any(not math.isfinite(part) or part < 0 for part in parts):
        raise AalnaError(f"generator output noise {parts} V/rtHz holds a value that is not a finite positive number")
    share = sum((part / onoise_v) ** 2 for part in parts)
    # the generators' powers add up to the total, so a share past 1 means traces of different runs or points
    if share > 1 + 1e-9:
        raise AalnaError(f"the generators hold {share:.4g} of the output noise power, more than all of it")
    return float(share)
