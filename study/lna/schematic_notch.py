"""Attempts at rejection_db on the lna schematic: a grid of the notch caps C3 (lna_itx) and CT (the stage-2
emitter tank) run on the schematic and on the cells view (python -m aalna.lna_cells) at every corner.

The schematic's coils hold L and R only (design review R10), and the interstage was tuned on the cells' own
extraction, so the schematic's notches lie higher. This study asks whether any C3 and CT meet the row in both
views. Run from the project's root after make signoff; the first grid, then a finer one round its best point:

    .venv/bin/python study/lna/schematic_notch.py --out build/study/lna_schematic_notch
    .venv/bin/python study/lna/schematic_notch.py --out build/study/lna_schematic_notch_fine \
        --c3 9.0 9.25 9.5 9.75 10.0 --ct 12.75 13.0 13.25 13.5 13.75 14.0 14.25
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from aalna import hbt  # noqa: E402
from aalna import kit  # noqa: E402
from aalna import lna_cells  # noqa: E402

C3_UM = (7.0, 7.5, 8.0, 8.5, 9.0, 9.5, 10.0, 10.5, 11.0)
CT_UM = (12.5, 13.5, 14.5, 15.5, 16.5)
COLUMNS = ["c3_um", "ct_um", "rejection_schematic_db", "mu_schematic", "rejection_cells_db", "s21_cells_db",
           "mu_cells"]


def with_caps(text, c3_um, ct_um):
    """A netlist with C3 and CT drawn at the given square sides; each must be found exactly once."""
    for name, node, side in (("XC3", "n3", c3_um), ("XCT", "emit2", ct_um)):
        text, count = re.subn(rf"^{name} (\S+) (\S+) cap_cmim w=\S+ l=\S+",
                              rf"{name} \1 \2 cap_cmim w={side:g}e-6 l={side:g}e-6", text, flags=re.MULTILINE)
        if count != 1:
            raise SystemExit(f"schematic_notch: {count} lines of {name}, not one")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/study/lna_schematic_notch")
    parser.add_argument("--workers", type=int, default=kit.usable_cores())
    parser.add_argument("--c3", type=float, nargs="+", default=C3_UM, help="square sides of C3 (um)")
    parser.add_argument("--ct", type=float, nargs="+", default=CT_UM, help="square sides of CT (um)")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    schematic = (kit.ROOT / lna_cells.SCHEMATIC).read_text()
    cells = lna_cells.read_cells()
    blocks = [kit.ROOT / path for path in lna_cells.BLOCK_NETLISTS]
    points, jobs = [], []
    for c3 in arguments.c3:
        for ct in arguments.ct:
            folder = out / f"c3_{c3:g}_ct_{ct:g}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "lna_schematic.spice").write_text(with_caps(schematic, c3, ct))
            composed = with_caps(lna_cells.compose(schematic, cells), c3, ct)
            (folder / "lna_cells.spice").write_text(composed)
            points.append({"c3_um": c3, "ct_um": ct})
            for corner in lna_cells.CORNERS:
                jobs.append((lna_cells.run_corner, (corner, [folder / "lna_schematic.spice"], folder / "sch" / corner)))
                jobs.append((lna_cells.run_corner, (corner, [*blocks, folder / "lna_cells.spice"],
                                                    folder / "cells" / corner)))
    results = hbt.run_points(jobs, arguments.workers, "schematic notch")
    step = 2 * len(lna_cells.CORNERS)
    for index, point in enumerate(points):
        mine = results[index * step:(index + 1) * step]
        schematic_rows, cells_rows = mine[0::2], mine[1::2]
        point.update({"rejection_schematic_db": min(row["rejection_db"] for row in schematic_rows),
                      "mu_schematic": lna_cells.least_mu(schematic_rows),
                      "rejection_cells_db": min(row["rejection_db"] for row in cells_rows),
                      "s21_cells_db": min(row["s21_min_db"] for row in cells_rows),
                      "mu_cells": lna_cells.least_mu(cells_rows)})
    hbt.write_csv(points, out / "grid.csv", "study/lna/schematic_notch.py", COLUMNS)
    best = max(points, key=lambda point: point["rejection_schematic_db"])
    both = max(points, key=lambda point: min(point["rejection_schematic_db"], point["rejection_cells_db"]))
    for label, point in (("best on the schematic", best), ("best of both views", both)):
        print(f"{label}: C3 {point['c3_um']:g} um, CT {point['ct_um']:g} um: rejection {point['rejection_schematic_db']:.2f} dB "
              f"on the schematic (mu {point['mu_schematic']:.4f}), {point['rejection_cells_db']:.2f} dB in the cells "
              f"view (S21 {point['s21_cells_db']:.2f} dB, mu {point['mu_cells']:.4f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
