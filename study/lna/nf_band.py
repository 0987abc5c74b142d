"""NF of the whole LNA across the band at every corner, from the raw files that the noise bench left in the last
signoff run (build/signoff/lna/spec/noise/CORNER/lna_noise.raw), read by the bench's own post code.

Prints nf_max_db, nf_max_ghz and nf_rbp_share of each corner and draws NF against frequency with the row's
limit. Run from the project's root after `signoff run signoff/lna.toml` (`--only spec` is enough):

    .venv/bin/python study/lna/nf_band.py --plot doc/figures/lna_nf.png
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from aalna import AalnaError  # noqa: E402
from aalna import kit  # noqa: E402
from aalna import noise  # noqa: E402
from aalna import post  # noqa: E402
from aalna import rf  # noqa: E402
from aalna import spec as specification  # noqa: E402

RUNS = Path("build/signoff/lna/spec/noise")
LIMITS = kit.ROOT / "signoff" / "lna.limits.toml"


def corners():
    return [entry["name"] for entry in kit.load_toml(LIMITS)["corner"]]


def limit_db():
    rows = [row for row in kit.load_toml(LIMITS)["spec"] if row["name"] == "nf_max_db"]
    if len(rows) != 1:
        raise AalnaError(f"{LIMITS}: {len(rows)} rows nf_max_db, not one")
    return rows[0]["max"]


def band_nf(path, band):
    """Frequency in GHz and NF in dB at every band point of one raw file, as the post script forms them."""
    traces = rf.read_raw(path, ["inoise_spectrum"])
    points = rf.band_points(traces["frequency"], band["low_ghz"], band["high_ghz"], str(path))
    nf_db = [noise.db(noise.noise_factor(abs(value), post.SOURCE_OHM)) for value in traces["inoise_spectrum"][points]]
    return traces["frequency"][points] / 1e9, np.array(nf_db)


def plot(curves, figures, limit, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(figsize=(7.5, 4.5))
    for corner, (ghz, nf_db) in curves.items():
        line, = axes.plot(ghz, nf_db, label=corner)
        axes.plot(figures[corner]["nf_max_ghz"], figures[corner]["nf_max_db"], "o", color=line.get_color())
    axes.axhline(limit, color="gray", linestyle="--", label=f"limit {limit:g} dB")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("NF (dB)")
    axes.set_ylim(0, limit + 0.5)
    axes.set_title("Whole LNA on the schematic, benches/lna_noise.sp; dots at each corner's highest NF")
    axes.title.set_fontsize(9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=4, loc="lower right")
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=100)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default=str(RUNS), help="folder of the noise bench's runs, one folder a corner")
    parser.add_argument("--spec", default=str(kit.ROOT / "specs" / "lna.toml"))
    parser.add_argument("--plot", help="PNG to draw")
    arguments = parser.parse_args(argv)
    curves, figures = {}, {}
    try:
        kit.check_pdk_setting()
        band = specification.load(arguments.spec)["band"]
        for corner in corners():
            path = Path(arguments.runs) / corner / post.RAW["lna-noise"]
            figures[corner] = post.lna_noise_figures(path, band)
            curves[corner] = band_nf(path, band)
        limit = limit_db()
    except AalnaError as error:
        print(f"nf_band: error: {error}", file=sys.stderr)
        return 1
    print("corner,nf_max_db,nf_max_ghz,nf_rbp_share")
    for corner, values in figures.items():
        print(f"{corner},{values['nf_max_db']:.4f},{values['nf_max_ghz']:g},{values['nf_rbp_share']:.4f}")
    if arguments.plot:
        plot(curves, figures, limit, Path(arguments.plot))
        print(f"wrote {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
