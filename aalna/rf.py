import math
from pathlib import Path

import numpy as np

from aalna import AalnaError

GRID_MAX_GHZ = 0.25
EDGE_TOLERANCE_GHZ = 1e-6
# mu and mu' are held over this span, with points at least this dense below the split
STABILITY_GHZ = (0.1, 60.0)
DENSE_BELOW_GHZ = 1.0
DECADE_POINTS_MIN = 50
SHARED_POINT_TOLERANCE = 1e-6


def read_raw(path, names, matching=None):
    """Traces of an ngspice raw file by name, as complex arrays, with the frequency axis first.

    With matching (a compiled pattern), every trace whose whole name it matches is read too, and at least one
    must.
    """
    from spicelib import RawRead

    path = Path(path)
    if path.is_dir():
        raise AalnaError(f"{path}: is a folder, not a raw file")
    if not path.is_file():
        raise AalnaError(f"{path}: raw file not found")
    check_binary_size(path)
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        found = raw.get_trace_names()
    except Exception as error:
        raise AalnaError(f"{path}: cannot read the raw file ({error})") from None
    if not found:
        raise AalnaError(f"{path}: holds no trace, so it is no raw file or is cut short in its header")
    wanted = ["frequency", *names]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise AalnaError(f"{path}: no trace {', '.join(missing)} (it holds {', '.join(found)})")
    if matching is not None:
        matched = [name for name in found if matching.fullmatch(name) and name not in wanted]
        if not matched:
            raise AalnaError(f"{path}: no trace matches {matching.pattern} (it holds {', '.join(found)})")
        wanted += matched
    # spicelib reads the data only here, so a file cut short fails here and not when it is opened
    try:
        traces = {name: np.asarray(raw.get_trace(name).get_wave(), dtype=complex) for name in wanted}
    except Exception as error:
        raise AalnaError(f"{path}: cannot read the raw file ({error})") from None
    for name, values in traces.items():
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise AalnaError(f"{path}: trace {name} is empty or not finite")
    traces["frequency"] = traces["frequency"].real
    return traces


def check_binary_size(path):
    """The data of a binary raw file must fill its points times its variables exactly, and its header must list
    as many variables as it counts. spicelib reads a file whose header counts fewer points or more variables
    than it holds without a word, so a garbled count could pass as a shorter sweep. An ASCII or unrecognised
    file is left to spicelib."""
    data = path.read_bytes()
    marker = data.find(b"\nBinary:\n")
    if marker < 0:
        return
    fields, listed, in_variables = {}, 0, False
    for line in data[:marker].decode("latin-1").split("\n"):
        if in_variables and line.startswith("\t"):
            listed += 1
            continue
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip().lower()] = value.strip()
            in_variables = key.strip().lower() == "variables"
    try:
        variables, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise AalnaError(f"{path}: cannot read the raw file (its header has no whole No. Variables and "
                         f"No. Points)") from None
    if listed != variables:
        raise AalnaError(f"{path}: cannot read the raw file (its header counts {variables} variables and lists "
                         f"{listed})")
    width = 16 if "complex" in fields.get("flags", "").lower() else 8
    size = len(data) - marker - len(b"\nBinary:\n")
    if size != variables * points * width:
        raise AalnaError(f"{path}: cannot read the raw file ({size} bytes of data, where {points} points of "
                         f"{variables} variables take {variables * points * width})")


def band_points(frequency_hz, low_ghz, high_ghz, source="raw file"):
    """Indices of the points in the band; the sweep must reach both edges and step at most 0.25 GHz there."""
    ghz = np.asarray(frequency_hz) / 1e9
    if np.any(np.diff(ghz) <= 0):
        raise AalnaError(f"{source}: the frequencies do not rise")
    inside = np.flatnonzero((ghz >= low_ghz - EDGE_TOLERANCE_GHZ) & (ghz <= high_ghz + EDGE_TOLERANCE_GHZ))
    if inside.size < 2 or ghz[inside[0]] > low_ghz + EDGE_TOLERANCE_GHZ or \
            ghz[inside[-1]] < high_ghz - EDGE_TOLERANCE_GHZ:
        raise AalnaError(f"{source}: the sweep does not cover {low_ghz} to {high_ghz} GHz")
    step = np.max(np.diff(ghz[inside]))
    if step > GRID_MAX_GHZ + EDGE_TOLERANCE_GHZ:
        raise AalnaError(f"{source}: the sweep steps {step:.3g} GHz in the band, more than {GRID_MAX_GHZ} GHz")
    return inside


def network(traces, z0_ohm=50.0):
    import skrf

    frequency = skrf.Frequency.from_f(traces["frequency"], unit="Hz")
    s = np.empty((len(traces["frequency"]), 2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            s[:, i, j] = traces[f"s_{i + 1}_{j + 1}"]
    return skrf.Network(frequency=frequency, s=s, z0=z0_ohm)


def worst(values_db, frequency_hz, points, highest):
    """The highest (or lowest) value over the points, with its frequency in GHz."""
    picked = points[np.argmax(values_db[points])] if highest else points[np.argmin(values_db[points])]
    return float(values_db[picked]), float(frequency_hz[picked] / 1e9)


def notch(s21_db, frequency_hz, band, source="raw file"):
    """Depth (dB) and frequency (GHz) of the deepest dip of S21 above the band."""
    # a response that only falls away towards the sweep's end has no dip, so no notch
    inner = np.arange(1, len(s21_db) - 1)
    dips = inner[(s21_db[inner] < s21_db[inner - 1]) & (s21_db[inner] < s21_db[inner + 1]) &
                 (frequency_hz[inner] > band["high_ghz"] * 1e9)]
    if dips.size == 0:
        raise AalnaError(f"{source}: S21 has no dip above the band, so there is no notch")
    return worst(s21_db, frequency_hz, dips, highest=False)


def notch_ratio(traces, open_traces, band, source="raw file"):
    """Depth (dB) and frequency (GHz) of the deepest dip above the band of S21 over S21 with the notch's
    capacitor taken out; both sweeps must share their frequencies."""
    if len(traces["frequency"]) != len(open_traces["frequency"]) or \
            np.any(np.abs(traces["frequency"] - open_traces["frequency"]) > 1.0):
        raise AalnaError(f"{source}: the sweeps with and without the notch's capacitor are not on one grid")
    ratio_db = 20 * np.log10(np.abs(traces["s_2_1"]) / np.abs(open_traces["s_2_1"]))
    return notch(ratio_db, np.asarray(traces["frequency"]), band, source)


def twostage_sp_figures(traces, band, stop_band, source="raw file", with_notch=True):
    """Least S21 in the band, highest S21 in the stop band, their difference, and the deepest dip above the band;
    without with_notch, a response with no dip above the band is taken and the notch left out."""
    points = band_points(traces["frequency"], band["low_ghz"], band["high_ghz"], source)
    stop = band_points(traces["frequency"], stop_band["low_ghz"], stop_band["high_ghz"], source)
    net = network(traces)
    s21_db = net.s_db[:, 1, 0]
    s11_db = net.s_db[:, 0, 0]
    s21_min, s21_at = worst(s21_db, net.f, points, highest=False)
    stop_max, stop_at = worst(s21_db, net.f, stop, highest=True)
    s11_max, _ = worst(s11_db, net.f, points, highest=True)
    figures = {"s21_min_db": s21_min, "s21_min_ghz": s21_at, "s21_stop_max_db": stop_max, "s21_stop_max_ghz": stop_at,
               "rejection_db": s21_min - stop_max, "s11_max_db": s11_max}
    if with_notch:
        figures["notch_db"], figures["notch_ghz"] = notch(s21_db, net.f, band, source)
    if not all(math.isfinite(value) for value in figures.values()):
        raise AalnaError(f"{source}: a two-stage figure is not finite")
    return figures


def stage1_sp_figures(traces, band, source="raw file"):
    points = band_points(traces["frequency"], band["low_ghz"], band["high_ghz"], source)
    net = network(traces)
    s11_db = net.s_db[:, 0, 0]
    s21_db = net.s_db[:, 1, 0]
    s11_max, s11_at = worst(s11_db, net.f, points, highest=True)
    s21_min, s21_at = worst(s21_db, net.f, points, highest=False)
    if not math.isfinite(s11_max) or not math.isfinite(s21_min):
        raise AalnaError(f"{source}: S11 or S21 in the band is not finite")
    return {"s11_max_db": s11_max, "s11_max_ghz": s11_at, "s21_min_db": s21_min, "s21_min_ghz": s21_at}


def edwards_sinsky(s):
    """mu (load side) and mu' (source side) of an array of 2x2 S matrices."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    mu_prime = (1 - abs(s22) ** 2) / (abs(s11 - delta * np.conj(s22)) + abs(s12 * s21))
    return mu, mu_prime


def join_sweeps(low, high, low_source="low raw file", high_source="raw file"):
    """One rising sweep from two, the first ending on the first point of the second, which is kept once."""
    for traces, source in ((low, low_source), (high, high_source)):
        if np.any(np.diff(traces["frequency"]) <= 0):
            raise AalnaError(f"{source}: the frequencies do not rise")
    end, start = low["frequency"][-1] / 1e9, high["frequency"][0] / 1e9
    if end > start + EDGE_TOLERANCE_GHZ:
        raise AalnaError(f"{low_source}: runs to {end:g} GHz, past the start of {high_source} at {start:g} GHz, "
                         f"so the sweeps overlap")
    if end < start - EDGE_TOLERANCE_GHZ:
        raise AalnaError(f"{low_source}: ends at {end:g} GHz, short of the start of {high_source} at {start:g} GHz, "
                         f"so the sweeps leave a gap")
    # both sweeps hold the shared point, and a stale file of another run differs there
    for name in high:
        if name != "frequency" and abs(low[name][-1] - high[name][0]) > SHARED_POINT_TOLERANCE:
            raise AalnaError(f"{low_source}: {name} at {start:g} GHz differs from {high_source} by "
                             f"{abs(low[name][-1] - high[name][0]):.3g}, so the files are not of one run")
    return {name: np.concatenate([low[name][:-1], high[name]]) for name in high}


def check_dense(frequency_hz, source="raw file"):
    """Every step that starts below DENSE_BELOW_GHZ must be at most one DECADE_POINTS_MIN-th of a decade."""
    ghz = np.asarray(frequency_hz) / 1e9
    steps = np.flatnonzero(ghz[:-1] < DENSE_BELOW_GHZ - EDGE_TOLERANCE_GHZ)
    if steps.size == 0:
        raise AalnaError(f"{source}: no points below {DENSE_BELOW_GHZ:g} GHz")
    ratios = ghz[steps + 1] / ghz[steps]
    widest = steps[np.argmax(ratios)]
    if ratios.max() > 10 ** (1 / DECADE_POINTS_MIN) * (1 + 1e-9):
        raise AalnaError(f"{source}: the sweep steps from {ghz[widest]:.4g} to {ghz[widest + 1]:.4g} GHz, "
                         f"{1 / np.log10(ratios.max()):.3g} points a decade, and mu needs {DECADE_POINTS_MIN} "
                         f"a decade up to {DENSE_BELOW_GHZ:g} GHz")


def lna_sp_figures(traces, band, stop_band, source="raw file"):
    """The figures of the whole LNA's sp bench: band and stop-band S-parameters, gain slope, and mu and mu'
    over the whole sweep."""
    points = band_points(traces["frequency"], band["low_ghz"], band["high_ghz"], source)
    stop = band_points(traces["frequency"], stop_band["low_ghz"], stop_band["high_ghz"], source)
    ghz = traces["frequency"] / 1e9
    if ghz[0] > STABILITY_GHZ[0] + EDGE_TOLERANCE_GHZ or ghz[-1] < STABILITY_GHZ[1] - EDGE_TOLERANCE_GHZ:
        raise AalnaError(f"{source}: the sweep runs from {ghz[0]:g} to {ghz[-1]:g} GHz, and mu needs "
                         f"{STABILITY_GHZ[0]:g} to {STABILITY_GHZ[1]:g} GHz")
    check_dense(traces["frequency"], source)
    net = network(traces)
    s21_db = net.s_db[:, 1, 0]
    s21_min, s21_at = worst(s21_db, net.f, points, highest=False)
    stop_max, stop_at = worst(s21_db, net.f, stop, highest=True)
    s11_max, s11_at = worst(net.s_db[:, 0, 0], net.f, points, highest=True)
    s22_max, s22_at = worst(net.s_db[:, 1, 1], net.f, points, highest=True)
    slope = np.abs(np.diff(s21_db[points]) / np.diff(net.f[points] / 1e9))
    mu, mu_prime = edwards_sinsky(net.s)
    mu_at, mu_prime_at = int(np.argmin(mu)), int(np.argmin(mu_prime))
    figures = {"s21_min_db": s21_min, "s21_min_ghz": s21_at, "s21_stop_max_db": stop_max,
               "s21_stop_max_ghz": stop_at, "rejection_db": s21_min - stop_max, "s11_max_db": s11_max,
               "s11_max_ghz": s11_at, "s22_max_db": s22_max, "s22_max_ghz": s22_at,
               "slope_max_db_per_ghz": float(np.max(slope)), "mu_min": float(mu[mu_at]),
               "mu_min_ghz": float(net.f[mu_at] / 1e9), "mu_prime_min": float(mu_prime[mu_prime_at]),
               "mu_prime_min_ghz": float(net.f[mu_prime_at] / 1e9)}
    if not all(math.isfinite(value) for value in figures.values()):
        raise AalnaError(f"{source}: a figure of the LNA is not finite")
    return figures
