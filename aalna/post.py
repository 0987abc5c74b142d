import argparse
import os
import re
import sys
from pathlib import Path

from aalna import AalnaError
from aalna import kit
from aalna import noise
from aalna import rf
from aalna import spec as specification

RAW = {"stage1-sp": "stage1_sp.raw", "stage1-noise": "stage1_noise.raw", "twostage-sp": "twostage_sp.raw",
       "lna-sp": "lna_sp.raw", "lna-noise": "lna_noise.raw"}
# the whole-LNA sp bench also writes its sweep below 1 GHz to a file of its own
LNA_LOW_RAW = "lna_sp_low.raw"
S_TRACES = ["s_1_1", "s_2_1", "s_1_2", "s_2_2"]
SOURCE_OHM = 50.0


def sp_figures(path, band):
    return rf.stage1_sp_figures(rf.read_raw(path, S_TRACES), band, str(path))


def noise_figures(path, band):
    traces = rf.read_raw(path, ["inoise_spectrum"])
    points = rf.band_points(traces["frequency"], band["low_ghz"], band["high_ghz"], str(path))
    return noise.band_noise_figures(traces["frequency"], traces["inoise_spectrum"], points, SOURCE_OHM)


# ngspice's output noise of the RBP thermal noise of stage 1's Q1, one trace for each instance in lna_q1core:
# xq1 alone, or xq1_0 to xq1_N as the schematic names two or more
Q1_RBP = re.compile(r"onoise_q\.xdut\.xstage1\.xcore1\.xq1(?:_([0-9]+))?\.qnpn13g2_rbp")


def q1_rbp_traces(names, source="raw file"):
    """The RBP traces of stage 1's Q1 among the names; a set that the schematic's naming cannot give (xq1 beside
    numbered instances, a lone xq1_0, a gap in the numbers) means a garbled file."""
    found = {name: Q1_RBP.fullmatch(name) for name in names}
    found = {name: match.group(1) for name, match in found.items() if match}
    numbers = sorted(int(number) for number in found.values() if number is not None)
    if list(found.values()) == [None] or (None not in found.values() and len(numbers) >= 2 and
                                          numbers == list(range(len(numbers)))):
        return list(found)
    raise AalnaError(f"{source}: the RBP traces of stage 1's Q1 are {', '.join(found) or 'none'}, not xq1 alone or "
                     f"xq1_0 to xq1_N")


def lna_noise_figures(path, band):
    """Highest NF of the whole LNA over the band, where it lies, and the share of F - 1 that the RBP noise of
    stage 1's Q1 holds there."""
    traces = rf.read_raw(path, ["inoise_spectrum", "onoise_spectrum"], matching=Q1_RBP)
    points = rf.band_points(traces["frequency"], band["low_ghz"], band["high_ghz"], str(path))
    picked, nf_db = noise.band_worst(traces["inoise_spectrum"], points, SOURCE_OHM)
    parts = [abs(traces[name][picked]) for name in q1_rbp_traces(traces, str(path))]
    try:
        share = noise.output_share(abs(traces["onoise_spectrum"][picked]), parts)
    except AalnaError as error:
        raise AalnaError(f"{path}: {error}") from None
    return {"nf_max_db": nf_db, "nf_max_ghz": float(traces["frequency"][picked] / 1e9), "nf_rbp_share": share}


def twostage_figures(path, spec, with_notch=True):
    traces = rf.read_raw(path, S_TRACES)
    return rf.twostage_sp_figures(traces, spec["band"], spec["stop_band"], str(path), with_notch)


def lna_traces(folder):
    """Both raw files of the whole-LNA sp bench in a folder, joined into one sweep, and the name of the pair."""
    low_path, high_path = Path(folder) / LNA_LOW_RAW, Path(folder) / RAW["lna-sp"]
    low, high = rf.read_raw(low_path, S_TRACES), rf.read_raw(high_path, S_TRACES)
    return rf.join_sweeps(low, high, str(low_path), str(high_path)), f"{low_path} and {high_path.name}"


def figures(bench, folder, spec_path):
    spec = specification.load(spec_path)
    path = Path(folder) / RAW[bench]
    if bench == "twostage-sp":
        return twostage_figures(path, spec)
    if bench == "lna-noise":
        return lna_noise_figures(path, spec["band"])
    if bench == "lna-sp":
        traces, source = lna_traces(folder)
        return rf.lna_sp_figures(traces, spec["band"], spec["stop_band"], source)
    return sp_figures(path, spec["band"]) if bench == "stage1-sp" else noise_figures(path, spec["band"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aalna.post",
                                     description="figures of a bench from the raw files that its deck wrote")
    parser.add_argument("bench", choices=sorted(RAW))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder of the raw files (default: $SIGNOFF_DIR)")
    parser.add_argument("--spec", default="specs/lna.toml")
    arguments = parser.parse_args(argv)
    try:
        kit.check_pdk_setting()
        values = figures(arguments.bench, arguments.dir, arguments.spec)
    except AalnaError as error:
        print(f"post: error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
