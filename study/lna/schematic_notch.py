"""Attempts at the rows of the lna schematic: a grid of the notch caps C3 (lna_itx) and CT (the stage-2 emitter
tank) run on the schematic and on the cells view (python -m aalna.lna_cells) at every corner.

This study asks whether any C3 and CT meet the rejection, S21 and S11 rows in both views. Only the caps' sizes
change, so the cells view keeps the wiring of the drawn lna_itx. Run from the project's root after make signoff:

    .venv/bin/python study/lna/schematic_notch.py --out build/study/lna_schematic_notch \
        --c3 7.5 7.75 8.0 8.25 8.5 9.0 --ct 11.5 12.0 12.605 13.0 13.5
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from aalna import AalnaError  # noqa: E402
from aalna import hbt  # noqa: E402
from aalna import kit  # noqa: E402
from aalna import lna_cells  # noqa: E402

C3_UM = (7.0, 7.5, 8.0, 8.5, 9.0, 9.5, 10.0, 10.5, 11.0)
CT_UM = (12.5, 13.5, 14.5, 15.5, 16.5)
COLUMNS = ["c3_um", "ct_um", "rejection_schematic_db", "s21_schematic_db", "s11_schematic_db", "mu_schematic",
           "rejection_cells_db", "s21_cells_db", "s11_cells_db", "mu_cells"]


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
    try:
        kit.check_ngspice()
        schematic = kit.input_file(kit.ROOT / lna_cells.SCHEMATIC, "lna schematic netlist (make netlist)").read_text()
        cells = lna_cells.read_cells()
        blocks = [kit.input_file(kit.ROOT / path, "extracted cell (run make signoff first)")
                  for path in lna_cells.BLOCK_NETLISTS]
    except AalnaError as error:
        print(f"schematic_notch: error: {error}", file=sys.stderr)
        return 1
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
                jobs.append((lna_cells.run_corner, (corner, [folder / "lna_schematic.spice"], folder / "sch" / corner,
                                                    "schematic")))
                jobs.append((lna_cells.run_corner, (corner, [*blocks, folder / "lna_cells.spice"],
                                                    folder / "cells" / corner, "cells")))
    results = hbt.run_points(jobs, arguments.workers, "schematic notch")
    step = 2 * len(lna_cells.CORNERS)
    for index, point in enumerate(points):
        mine = results[index * step:(index + 1) * step]
        schematic_rows, cells_rows = mine[0::2], mine[1::2]
        for view, rows in (("schematic", schematic_rows), ("cells", cells_rows)):
            point.update({f"rejection_{view}_db": min(row["rejection_db"] for row in rows),
                          f"s21_{view}_db": min(row["s21_min_db"] for row in rows),
                          f"s11_{view}_db": max(row["s11_max_db"] for row in rows),
                          f"mu_{view}": lna_cells.least_mu(rows)})
    hbt.write_csv(points, out / "grid.csv", "study/lna/schematic_notch.py", COLUMNS)
    best = max(points, key=lambda point: point["rejection_schematic_db"])
    both = max(points, key=lambda point: margin(point))
    for label, point in (("best on the schematic", best), ("best of both views", both)):
        print(f"{label}: C3 {point['c3_um']:g} um, CT {point['ct_um']:g} um, least margin {margin(point):.2f} dB")
        for view in ("schematic", "cells"):
            print(f"  {view}: rejection {point[f'rejection_{view}_db']:.2f} dB, S21 {point[f's21_{view}_db']:.2f} dB, "
                  f"S11 {point[f's11_{view}_db']:.2f} dB, mu {point[f'mu_{view}']:.4f}")
    return 0


def margin(point):
    """Least margin of the rejection, S21 and S11 rows over both views (dB)."""
    return min(min(point[f"rejection_{view}_db"] - 20.0, point[f"s21_{view}_db"] - 20.0,
                   -10.0 - point[f"s11_{view}_db"]) for view in ("schematic", "cells"))


if __name__ == "__main__":
    sys.exit(main())
