import concurrent.futures
import csv
import math
import sys
from pathlib import Path

from aalna import AalnaError
from aalna import noise
from aalna import spice
from aalna.sizes import MAX_NX
from aalna.spec import CURRENT_TOLERANCE_MA


def emitter_split(emitters):
    """Whole npn13G2 devices of at most Nx=10, repeated, for a number of emitters."""
    if emitters < 1 or int(emitters) != emitters:
        raise AalnaError(f"emitter count {emitters} must be a whole number of at least 1")
    devices = math.ceil(emitters / MAX_NX)
    if emitters % devices:
        raise AalnaError(f"{emitters} emitters do not split evenly into {devices} devices of at most Nx={MAX_NX}")
    return emitters // devices, devices


def devices(prefix, collector, base, emitter, emitters):
    nx, count = emitter_split(emitters)
    return "\n".join(f"x{prefix}_{i} {collector} {base} {emitter} 0 npn13G2 Nx={nx}" for i in range(count))


def bias_lines(ic_a, vcc=1.8):
    # the base bias is found by a DC sweep to the wanted collector current, then fixed
    return "\n".join([
        "dc vbias 0.6 1.05 0.5m",
        "let icol = i(vmeas)",
        f"meas dc vbx find v(bias) when icol={ic_a!r}",
        "alter vbias dc = $&vbx",
        "op",
        "let ic_a = i(vmeas)",
        "print ic_a",
    ])


def cascode_lines(emitters, sizing):
    """Q1 with ideal degeneration under a cascode Q2 of the same size, fed through a choke from vcc."""
    return "\n".join([
        devices("q1", "mid", "in", "e", emitters),
        f"le e 0 {sizing['degeneration_ph']}p",
        devices("q2", "c", "cas", "mid", emitters),
        f"vcas cas 0 {sizing['cascode_base_v']}",
        "vmeas vcc cc 0",
        "lc cc c 1",
    ])


def cascode_noise_deck(emitters, ic_a, spec, impedances=noise.SOURCE_IMPEDANCES, generators=()):
    sizing = spec["sizing"]
    frequency = sizing["frequency_ghz"] * 1e9
    return "\n".join([
        f"cascode pair noise, {emitters} emitters at {ic_a * 1e3:.4g} mA, written by aalna/hbt.py",
        ".lib cornerHBT.lib hbt_typ",
        f"vcc vcc 0 {spec['supply']['vdd_v']}",
        "vbias bias 0 0.85",
        "lchoke bias in 1",
        noise.source_lines(frequency, node="in"),
        cascode_lines(emitters, sizing),
        "cout c out 1u",
        "rload out 0 50 noisy=0",
        ".control",
        "set num_threads=1",
        bias_lines(ic_a),
        noise.noise_commands(frequency, impedances=impedances, generators=generators),
        ".endc",
        ".end",
        "",
    ])


def y21_deck(emitters, ic_a, spec, frequency_hz=0.5e9):
    sizing = spec["sizing"]
    return "\n".join([
        f"degenerated stage Y21, {emitters} emitters at {ic_a * 1e3:.4g} mA, written by aalna/hbt.py",
        ".lib cornerHBT.lib hbt_typ",
        f"vcc vcc 0 {spec['supply']['vdd_v']}",
        "vbias bias 0 0.85",
        "lchoke bias in 1",
        "vp1 p1 0 dc 0 ac 1 portnum 1 z0 50",
        "cin p1 in 1u",
        cascode_lines(emitters, sizing),
        "vp2 p2 0 dc 0 ac 1 portnum 2 z0 50",
        "cout c p2 1u",
        ".control",
        "set num_threads=1",
        bias_lines(ic_a),
        f"sp lin 1 {frequency_hz!r} {frequency_hz!r}",
        "let y21_re = real(y_2_1)",
        "let y21_im = imag(y_2_1)",
        "print y21_re",
        "print y21_im",
        ".endc",
        ".end",
        "",
    ])


def noise_point(emitters, ic_a, spec, folder):
    figures = spice.run_deck(cascode_noise_deck(emitters, ic_a, spec), folder,
                             expect=["ic_a"] + [f"inoise_{i}" for i in range(4)])
    factors = [noise.noise_factor(figures[f"inoise_{i}"], zs) for i, zs in enumerate(noise.SOURCE_IMPEDANCES)]
    f_min, y_opt, rn = noise.noise_parameters(noise.SOURCE_IMPEDANCES, factors)
    z_opt = 1 / y_opt
    if abs(figures["ic_a"] - ic_a) > 0.01 * ic_a:
        raise AalnaError(f"{folder}: the bias reached {figures['ic_a']:.4g} A, not {ic_a:.4g} A")
    return {
        "emitters": emitters,
        "ic_ma": ic_a * 1e3,
        "nf50_db": noise.db(factors[0]),
        "nfmin_db": noise.db(f_min),
        "zopt_re_ohm": z_opt.real,
        "zopt_im_ohm": z_opt.imag,
        "rn_ohm": rn,
    }


def run_points(jobs, workers, label, quiet=False):
    """Run (function, args, folder) jobs over a pool, one ngspice thread each, with progress."""
    results = [None] * len(jobs)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {pool.submit(function, *arguments): index for index, (function, arguments) in enumerate(jobs)}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            results[futures[future]] = future.result()
            if not quiet:
                print(f"{label}: {done}/{len(jobs)} points", file=sys.stderr, flush=True)
    return results


def nfmin_vs_jc(spec, emitters, currents_per_emitter_ma, out_dir, workers=1):
    area = spec["sizing"]["emitter_area_um2"]
    jobs = [(noise_point, (emitters, emitters * i_ma * 1e-3, spec, Path(out_dir) / f"jc_{k:02d}"))
            for k, i_ma in enumerate(currents_per_emitter_ma)]
    rows = run_points(jobs, workers, "nfmin-jc")
    for row, i_ma in zip(rows, currents_per_emitter_ma):
        row["ie_ma"] = i_ma
        row["jc_ma_per_um2"] = i_ma / area
    return rows


def zopt_vs_emitters(spec, emitter_counts, current_per_emitter_ma, out_dir, workers=1):
    jobs = [(noise_point, (n, n * current_per_emitter_ma * 1e-3, spec, Path(out_dir) / f"ne_{n:02d}"))
            for n in emitter_counts]
    rows = run_points(jobs, workers, "zopt-length")
    for row in rows:
        row["length_um"] = row["emitters"] * spec["sizing"]["emitter_length_um"]
    return rows


def y21_point(emitters, ic_a, spec, folder):
    figures = spice.run_deck(y21_deck(emitters, ic_a, spec), folder, expect=["ic_a", "y21_re", "y21_im"])
    return complex(figures["y21_re"], figures["y21_im"])


def pick_least_nfmin(rows):
    if not rows:
        raise AalnaError("no points to pick the least NFmin from")
    return min(rows, key=lambda row: (row["nfmin_db"], row["ie_ma"]))


def pick_zopt_nearest(rows, target_ohm, current_cap_ma, tolerance_ma=CURRENT_TOLERANCE_MA):
    allowed = [row for row in rows if row["ic_ma"] <= current_cap_ma + tolerance_ma]
    if not allowed:
        least = min(row["ic_ma"] for row in rows) if rows else math.nan
        raise AalnaError(f"no emitter length keeps stage 1 at or under {current_cap_ma:.4g} mA; the least point "
                         f"draws {least:.4g} mA")
    return min(allowed, key=lambda row: (abs(row["zopt_re_ohm"] - target_ohm), row["emitters"]))


def transformer_n_over_k(gm_s, zin_ohm):
    """n/k from Zin = (1/gm) (n/k)^2 / ((n/k) + 1), solved for the positive root."""
    if gm_s <= 0 or zin_ohm <= 0:
        raise AalnaError(f"gm {gm_s} S and Zin {zin_ohm} ohm must both be positive")
    product = gm_s * zin_ohm
    return (product + math.sqrt(product * product + 4 * product)) / 2


def write_csv(rows, path, generator, columns):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by {generator}\n")
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{row[key]:.6g}" if isinstance(row[key], float) else row[key]) for key in columns})
    return path


def read_csv(path):
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except FileNotFoundError:
        raise AalnaError(f"{path}: file not found") from None
    rows = []
    for number, row in enumerate(csv.DictReader(lines), 2):
        try:
            rows.append({key: float(value) for key, value in row.items()})
        except (TypeError, ValueError):
            raise AalnaError(f"{path}: line {number} does not hold numbers") from None
    return rows


def rbp_generator(instance):
    """ngspice 45's name for the RBP thermal noise of one npn13G2 instance of the kit subcircuit."""
    return f"q.{instance}.qnpn13g2_rbp"


def rbp_term(emitters, ic_a, spec, folder):
    """NFmin and NF at 50 ohm of the cascode pair with and without the RBP noise of its devices.

    The flow's figures count that noise, which ngspice 45 places across RE. Here it is also taken out of the
    input-referred noise of every source impedance before the noise parameters are solved.
    """
    count = emitter_split(emitters)[1]
    instances = [f"xq{stage}_{index}" for stage in (1, 2) for index in range(count)]
    generators = [rbp_generator(name) for name in instances]
    parts = [f"onoise_{k}_{j}" for k in range(4) for j in range(len(generators))]
    expect = ["ic_a"] + [f"{kind}_{k}" for kind in ("inoise", "onoise") for k in range(4)] + parts
    figures = spice.run_deck(cascode_noise_deck(emitters, ic_a, spec, generators=generators), folder,
                             name="rbp_term", expect=expect)
    if abs(figures["ic_a"] - ic_a) > 0.01 * ic_a:
        raise AalnaError(f"{folder}: the bias reached {figures['ic_a']:.4g} A, not {ic_a:.4g} A")

    with_rbp, without_rbp = [], []
    for k, zs in enumerate(noise.SOURCE_IMPEDANCES):
        inoise = figures[f"inoise_{k}"]
        rbp = [figures[f"onoise_{k}_{j}"] for j in range(len(generators))]
        with_rbp.append(noise.noise_factor(inoise, zs))
        without_rbp.append(noise.noise_factor(noise.inoise_without(inoise, figures[f"onoise_{k}"], rbp), zs))
    nfmin_with = noise.db(noise.noise_parameters(noise.SOURCE_IMPEDANCES, with_rbp)[0])
    nfmin_without = noise.db(noise.noise_parameters(noise.SOURCE_IMPEDANCES, without_rbp)[0])
    nf50_with, nf50_without = noise.db(with_rbp[0]), noise.db(without_rbp[0])
    return {
        "emitters": emitters,
        "devices": len(instances),
        "ic_ma": ic_a * 1e3,
        "nfmin_db": nfmin_with,
        "nfmin_without_rbp_db": nfmin_without,
        "nfmin_rbp_term_db": nfmin_with - nfmin_without,
        "nf50_db": nf50_with,
        "nf50_without_rbp_db": nf50_without,
        "nf50_rbp_term_db": nf50_with - nf50_without,
    }
